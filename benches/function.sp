* pacsi function: full-range sine from a supply ramp, held samples and power
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8

* Supply ramps from 0 V, so start-up is part of the run
vsupply vdd 0 pwl(0 0 1u {vdd})

* Full-range sine, one cycle over 32 samples
.param input_mean=100u input_amplitude=50u
isense 0 sense sin({input_mean} {input_amplitude} 312.5k 1.6u)

xdut vdd 0 iref in out clk pacsi

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode) i(vsupply) v(vdd)
tran 0.1n 5.2u 0 0.2n uic
let supply_power = -i(vsupply)*v(vdd)
* One whole cycle of the sine, which starts after start-up
meas tran power_w avg supply_power from=1.6u to=4.8u
let power_mw = power_w*1e3
print power_mw
meas tran pin_mean avg i(vin) from=1.6u to=4.8u
let input_mean_ua = pin_mean*1e6
print input_mean_ua
wrdata function.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
