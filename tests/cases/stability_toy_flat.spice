* Toy pacsi for the stability bench test, with its core flat as an extraction gives it

* Each loop is an amplifier sourcing into R1 || C1 on the loop net, whose moved gates
* (1 mS and 10 fF each) sink from R2 || C2, the amplifier's input
.subckt toyfet d g s b gm=1m
g1 d s g s {gm}
cgate g s 10f
.ends toyfet

.subckt pacsi_core vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref
r0 iref vss 10k
r1 vbn vss 1k
r2 vbp vss 1k
r3 vref vss 1k
b0 vcb vss i=-1m*v(xbias_nx)*v(sum)/0.1
r4 vcb vss 100k
c0 vcb vss 1p
x0 xbias_nx vcb vss vss toyfet gm=1m
r5 xbias_nx vss 1k
c1 xbias_nx vss 0.1p
r6 in sum 10
r7 sum vss 1k
r8 gc sum 1k
r9 gf sum 1k
r10 gc vss 1k
r11 gf vss 1k
r12 drain vss 1k
r13 hold vss 1k
x1 vcg xboost_nx vss vss toyfet gm=-1m
r14 vcg vss 100k
c2 vcg vss 1p
x2 xboost_nx vcg vss vss toyfet gm=1m
r15 xboost_nx vss 1k
c3 xboost_nx vss 0.2p
.ends pacsi_core

.subckt pacsi_outmirror vdd vss hold out p2b vbn vbp vref
iout vdd out dc 100u
* loop gains fall from the sampling state (p2b high) to the read state
bmg vmg vss i=-1m*v(nm)*(1+v(p2b))
r1m vmg vss 100k
c1m vmg vss 1p
xmin1 nm vmg vss vss toyfet gm=1m
xmout1 nmo vmg vss vss toyfet gm=1m
r2m nm vss 1k
c2m nm vss 0.1p
rmo nmo vss 1k
bcin vcin vss i=-1m*v(ncin)*(1+v(p2b))
r1cin vcin vss 100k
c1cin vcin vss 1p
xmcin ncin vcin vss vss toyfet gm=1m
r2cin ncin vss 1k
c2cin ncin vss 0.3p
bcout vcout vss i=-1m*v(ncout)*(1+v(p2b))
r1cout vcout vss 100k
c1cout vcout vss 1p
xmcout ncout vcout vss vss toyfet gm=1m
r2cout ncout vss 1k
c2cout ncout vss 0.2p
.ends pacsi_outmirror

.subckt pacsi_clkgen vdd vss clk p1c p1 p2 p2b p2d
ep1 p1 vss clk vss 1
ep1c p1c vss clk vss 1
ep2 p2 vss vdd clk 1
ep2b p2b vss clk vss 1
ep2d p2d vss clk vss 1
.ends pacsi_clkgen

.subckt pacsi vdd vss iref in out clk
xcore vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref pacsi_core
xmirror vdd vss hold out p2b vbn vbp vref pacsi_outmirror
xclk vdd vss clk p1c p1 p2 p2b p2d pacsi_clkgen
.ends pacsi
