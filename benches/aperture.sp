* pacsi aperture delay: held samples of a 50 to 150 uA triangle, rising and falling at 10 uA a period
.include ../cells/pacsi.spice
.include fixture_parts.spice
.include clock.spice
.param vdd=1.8
.options reltol=1e-6 vntol=1e-7

* The corners fall 15 ns after a clk rise, half a period from every sampling instant,
* so each sample sees a straight ramp and the samples of both sides share their levels
.param period={1/fclk}
.param start={8*period+15n}
isense 0 sense pwl(0 50u {start} 50u {start+10*period} 150u {start+20*period} 50u)

vsupply vdd 0 {vdd}
xdut vdd 0 iref in out clk pacsi

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.p2) i(vin) i(vdiode)
tran 0.1n 2.85u 0 0.2n
wrdata aperture.dat v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.p2) i(vin) i(vdiode)
.endc
.end
