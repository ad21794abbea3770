* Toy pacsi for the stability bench test: ideal elements, the real hierarchy and net names

* Each loop is an amplifier sourcing into R1 || C1 on the loop net, whose moved gates
* (1 mS and 10 fF each) sink from R2 || C2, the amplifier's input
.subckt toyfet d g s b gm=1m
g1 d s g s {gm}
cgate g s 10f
.ends toyfet

.subckt pacsi_bias vdd vss iref sum vbn vbp vref aj vcb
rref iref vss 10k
rbn vbn vss 1k
rbp vbp vss 1k
rvref vref vss 1k
* loop gain rises with the input through v(sum)
bja vcb vss i=-1m*v(nx)*v(sum)/0.1
r1 vcb vss 100k
c1 vcb vss 1p
xmjc nx vcb vss vss toyfet gm=1m $ the cascode, its gate on vcb
r2 nx vss 1k
c2 nx vss 0.1p
.ends pacsi_bias

.subckt pacsi_memory vss in sum drain hold p1c p1 p2 p2b p2d gc gf
rin in sum 10
rsum sum vss 1k
rgc gc sum 1k
rgf gf sum 1k
rgcs gc vss 1k
rgfs gf vss 1k
rdrain drain vss 1k
rhold hold vss 1k
.ends pacsi_memory

.subckt pacsi_boost vdd vss sum drain vbp vcg
xmamp vcg nx vss vss toyfet gm=-1m
r1 vcg vss 100k
c1 vcg vss 1p
xmcas nx vcg vss vss toyfet gm=1m
r2 nx vss 1k
c2 nx vss 0.2p
.ends pacsi_boost

.subckt pacsi_core vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref
xbias vdd vss iref sum vbn vbp vref aj vcb pacsi_bias
xmemory vss in sum drain hold p1c p1 p2 p2b p2d gc gf pacsi_memory
xboost vdd vss sum drain vbp vcg pacsi_boost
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
