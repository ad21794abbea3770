* pacsi budget, stretched staircase: the staircase of budget_staircase.sp with every clock period stretched twofold
.include ../cells/pacsi.spice
.include fixture_parts.spice
.param vdd=1.8
.options reltol=1e-6 vntol=1e-7

vsupply vdd 0 {vdd}
xdut vdd 0 iref in out clk pacsi

* Period k holds the THD bench's sine where that bench reads its input, 13.5 ns after clk starts to
* fall at tt on the circuit of commit 68dbd7c. Each step takes 1 ns, 10 ns before clk rises, while in
* is on the dump diode.
.param nominal=100n
* Twice the period is enough. At tt on the circuit of commit 68dbd7c, four times took a further
* 0.43 nA of harmonics and 11 nA of mean off the staircase's error, against 30 nA of lag harmonics.
.param stretch=2
.param period={stretch*nominal}
.param lead=13.5n
.func level(k) {100u+25u*sin(2*3.14159265358979*1.09375e6*((k+0.5)*nominal+lead))}
.func index(t) {floor((t+10n)/period)}
bsense 0 sense i=level(index(time)-1)+(level(index(time))-level(index(time)-1))*min(1,(time+10n-index(time)*period)/1n)

* The edges keep their 0.5 ns, so only the time left to settle grows
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {0.5*period-0.5n} {period})

* Eight periods to settle, then 64 samples, with the time step of the THD bench
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.p1) i(vin) i(vdiode)
tran 0.1n 14.7u 0 0.2n
set numdgt=15
wrdata budget_stretched.dat v(clk) v(xdut.p1) i(vin) i(vdiode)
.endc
.end
