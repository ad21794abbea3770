* pacsi THD: 64 coherent held samples of a +/-25 uA tone, 7 cycles at 1.09375 MHz unless ftone is set
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.param ftone=1.09375e6
.options reltol=1e-6 vntol=1e-7

vsupply vdd 0 {vdd}
isense 0 sense sin(100u 25u {ftone})
xdut vdd 0 iref in out clk pacsi

* Eight periods to settle, then 64 samples
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode)
tran 0.1n 7.35u 0 0.2n
wrdata thd.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
