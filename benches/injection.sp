* pacsi injection: the two-step cell against the same netlist with both switches opened together
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.options reltol=1e-6 vntol=1e-7

* Second copy: the coarse switch takes p1, so Sc and Sf open together
.subckt pacsi_onestep vdd vss iref in out clk
xcore vdd vss iref in hold p1 p1 p2 p2b p2d vbn vbp vref pacsi_core
xmirror vdd vss hold out p2b vbn vbp vref pacsi_outmirror
xclk vdd vss clk p1c p1 p2 p2b p2d vbn pacsi_clkgen
chold hold vss 30f
cvbn vbn vss 20f
cvbp vbp vss 20f
cvref vref vss 20f
cp1c p1c vss 10f
cp1 p1 vss 10f
cp2 p2 vss 10f
cp2b p2b vss 20f
cp2d p2d vss 10f
.ends pacsi_onestep

vsupply vdd 0 {vdd}

* Staircase of 11 levels from 50 to 150 uA, 2 periods a level after 7 at the first,
* each step on phase 2, while in is on the dump diode
.param tstep=1n
isense 0 sense pwl(0 50u 0.7u 50u {0.7u+tstep} 60u 0.9u 60u {0.9u+tstep} 70u 1.1u 70u {1.1u+tstep} 80u 1.3u 80u
+ {1.3u+tstep} 90u 1.5u 90u {1.5u+tstep} 100u 1.7u 100u {1.7u+tstep} 110u 1.9u 110u {1.9u+tstep} 120u
+ 2.1u 120u {2.1u+tstep} 130u 2.3u 130u {2.3u+tstep} 140u 2.5u 140u {2.5u+tstep} 150u)
xdut vdd 0 iref in out clk pacsi

* Same source and load for the second copy
isense2 0 sense2 pwl(0 50u 0.7u 50u {0.7u+tstep} 60u 0.9u 60u {0.9u+tstep} 70u 1.1u 70u {1.1u+tstep} 80u 1.3u 80u
+ {1.3u+tstep} 90u 1.5u 90u {1.5u+tstep} 100u 1.7u 100u {1.7u+tstep} 110u 1.9u 110u {1.9u+tstep} 120u
+ 2.1u 120u {2.1u+tstep} 130u 2.3u 130u {2.3u+tstep} 140u 2.5u 140u {2.5u+tstep} 150u)
rsense2 sense2 0 100k
csense2 sense2 0 0.5p
vin2 sense2 in2 0
iref2 vdd iref2_src 10u
rrefsrc2 vdd iref2_src 10meg
rref2 iref2_src iref2 1k
vout2 out2 load2 0
vdiode2 load2 diode2 0
xload2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload2 load2 0 0.5p
xdut2 vdd 0 iref2 in2 out2 clk pacsi_onestep

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) i(vin) i(vdiode) i(vin2) i(vdiode2)
tran 0.1n 2.76u 0 0.2n
wrdata injection.dat v(clk) v(xdut.p1) i(vin) i(vdiode) i(vin2) i(vdiode2)
.endc
.end
