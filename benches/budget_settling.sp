* pacsi budget, settling: the THD stimulus with every clock period and the sine stretched fourfold
.include ../cells/pacsi.spice
.include fixture_parts.spice
.param vdd=1.8
.param fclk=10e6
.param stretch=4
.options reltol=1e-6 vntol=1e-7

* The edges keep their 0.5 ns, so only the time left to settle grows
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5*stretch/fclk-0.5n} {stretch/fclk})
vsupply vdd 0 {vdd}
isense 0 sense sin(100u 25u {1.09375e6/stretch})
xdut vdd 0 iref in out clk pacsi

* Eight periods to settle, then 64 samples, with the time step of the THD bench
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode)
tran 0.1n 29.4u 0 0.2n
wrdata budget_settling.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
