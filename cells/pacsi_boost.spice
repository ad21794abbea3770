* pacsi gain boost: lvt cascode at the memory drain and its common-source amplifier
.subckt pacsi_boost vdd vss sum drain vbp vcg

xmcas sum vcg drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 $ 0.1 V overdrive at 250 uA, it has 0.1 V of Vds at ss_cold
xmamp vcg drain vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ deep weak inversion, keeps drain near 0.55 V at ss_cold
xmload vcg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 uA of amplifier current
xccomp vcg vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with about 50 fF of the drawn vcg wiring the dominant pole
.ends pacsi_boost
