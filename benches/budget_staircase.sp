* pacsi budget, staircase: the THD bench's sample levels, each held still through its sampling instant, at the nominal clock
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.options reltol=1e-6 vntol=1e-7

vsupply vdd 0 {vdd}
xdut vdd 0 iref in out clk pacsi

* Period k holds the THD bench's sine where that bench reads its input, 13.5 ns after clk starts to
* fall at tt on the circuit of commit 68dbd7c. Each step takes 1 ns, 10 ns before clk rises, while in
* is on the dump diode.
.param nominal=100n
.param stretch=1
.param period={stretch*nominal}
.param lead=13.5n
.func level(k) {100u+25u*sin(2*3.14159265358979*1.09375e6*((k+0.5)*nominal+lead))}
.func index(t) {floor((t+10n)/period)}
bsense 0 sense i=level(index(time)-1)+(level(index(time))-level(index(time)-1))*min(1,(time+10n-index(time)*period)/1n)

* Eight periods to settle, then 64 samples, with the time step of the THD bench
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.p1) i(vin) i(vdiode)
tran 0.1n 7.35u 0 0.2n
set numdgt=15
wrdata budget_staircase.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
