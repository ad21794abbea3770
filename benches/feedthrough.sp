* pacsi hold feedthrough: the held value read after a full-span input step on phase 2, against the same read without it
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.param level=50u
.param step=0

* The input steps in 1 ns, 10 ns before the clk rise at six periods, so between the last sample and its read,
* while in is on the dump diode. Each step crosses the whole span, 50 to 150 uA or back, and each has a flat
* run at its starting level.
.param tstep={5.9/fclk}
isense 0 sense pwl(0 {level} {tstep} {level} {tstep+1n} {level+step})

vsupply vdd 0 {vdd}
xdut vdd 0 iref in out clk pacsi

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode)

alterparam level=50u
alterparam step=0
reset
tran 0.1n 0.64u 0 0.2n
wrdata feedthrough_flat_low.dat v(clk) v(xdut.p1) i(vin) i(vdiode)

alterparam step=100u
reset
tran 0.1n 0.64u 0 0.2n
wrdata feedthrough_up.dat v(clk) v(xdut.p1) i(vin) i(vdiode)

alterparam level=150u
alterparam step=0
reset
tran 0.1n 0.64u 0 0.2n
wrdata feedthrough_flat_high.dat v(clk) v(xdut.p1) i(vin) i(vdiode)

alterparam step=-100u
reset
tran 0.1n 0.64u 0 0.2n
wrdata feedthrough_down.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
