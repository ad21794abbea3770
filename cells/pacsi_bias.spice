* pacsi bias source: reference diode, J with its regulated cascode, amplifier biases and vref
.subckt pacsi_bias vdd vss iref sum vbn vbp vref aj vcb

* Reference diode
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ takes the bench's 10 uA; 64 um2 for its flicker noise, which J copies threefold

* vbp master
xmpn vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ copies 10 uA, as large as the diode
xmpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 uA diode, about 0.26 V overdrive
xcbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 6 pF in all, a pole near 4 MHz with the diode's 1/gm that keeps the masters' noise out of J; 12 pF delayed start-up past the first held sample
xcbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbp3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vbn master, regenerated from vbp so the reference pin stays a plain diode
xmnp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ copies 10 uA
xmnref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, one finger like each of its copies

* J, three copies of the vbp master
xmj1 aj vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 uA each. 30 uA leaves the memory 80 uA at 50 uA of input, enough to settle, at less g_m and noise than 100 uA
xmj2 aj vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xmj3 aj vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

* Regulated cascode of J
xmjc sum vcb aj aj sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ own well at aj, so vcb clears 0.1 V at ff_hot without the body effect
xmjf vdd aj ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ follower, level shift of aj; wide like the amplifier, so aj regulates 0.3 V under vdd at ss_cold and J keeps 0.1 V over its Vdsat
xmjfb ls vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA follower bias
xmja vcb ls vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ common-source amplifier, weak inversion
xmjl vcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA load
xcjc vcb vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ dominant pole of the cascode loop, 0.34 pF, since the own well raised the loop gain

* vref, a replica of one memory finger at mid-scale
xmrp vref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 m=2 $ 13 uA, a tenth of J plus mid-scale input
xmr vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 $ one memory finger, a tenth of the memory
.ends pacsi_bias
