* pacsi offset: DC input of 100 uA, held minus input after 6 periods
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8

vsupply vdd 0 {vdd}
isense 0 sense dc 100u
xdut vdd 0 iref in out clk pacsi

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode)
tran 0.1n 0.85u 0 0.2n
wrdata offset.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
