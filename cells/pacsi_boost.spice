* pacsi gain boost: lvt cascode at the memory drain and its common-source amplifier
.subckt pacsi_boost vdd vss sum drain vbp vcg

xmcas sum vcg drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 $ 0.1 V overdrive at 250 uA, less at the 180 uA of J = 30 uA
xmamp vcg drain vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ deep weak inversion, holds drain near 0.55 V at ss_cold, low enough that the cascode keeps 0.1 V at 50 uA
xmload vcg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA of amplifier current
xccomp vcg vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with about 60 fF of the drawn vcg wiring the dominant pole; more slows the cascode after a step up
.ends pacsi_boost
