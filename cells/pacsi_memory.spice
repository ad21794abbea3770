* pacsi memory: coarse and fine memory transistors, their switches, input, dump and output switches
.subckt pacsi_memory vss in sum drain hold p1c p1 p2 p2b p2d gc gf

* Coarse memory, three fifths of the W/L
xmc1 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2 $ W/L 25 with the fine; 1.5 um long for a low g_m/I at J = 30 uA, while sum stays under 0.75 V at 150 uA and 0.1 V over drain at 50 uA at ss_cold
xmc2 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmc3 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2

* Fine memory, two fifths. The held value lags the input by the fine loop's time constant,
* about (C_gf + C_sum) / g_mf with the sense mirror's 0.5 pF in C_sum, and the lag falls as the
* current rises, which distorts a sine. Two finger groups halve the lag against one, at 2.2 ns at tt
* and mid-scale, for about 19 nA more sampled noise at 125 C.
xmf drain gf vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmf2 drain gf vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xcf gf vss sky130_fd_pr__cap_mim_m3_1 w=21.25 l=21.25 $ 0.9 pF; with a 2 um dummy it left the injection ratio at ss_cold at 5.5 on the extracted core

* Memory switches, 0.5 um long, since at 0.15 um their threshold is 70 mV higher and at ss_cold
* with 150 uA of input, where sum is highest, Sf kept only 49 mV of overdrive
xsc gc p1c sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, least charge on gc, which the fine loop absorbs
xsf gf p1 sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ two fingers as drawn
xsfd gf p2d gf vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ dummy on p2d, which rises just after p1 falls and takes back Sf's charge from gf; a little over half size, since 2 um left the ratio at 5.5 and 2.5 um moved the held error by +0.6 uA at tt

* Input, dump and output switches, in fingers of 8 um as drawn, since 4 um fingers cost 6 dB of THD at ss_cold
xsin in p2b sum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ wide, since at ss_cold its drop moved in by 0.3 V and the sense mirror lost 3 uA nonlinearly
xsdump in p2d dump vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ matches S_in, so in stays put between phases
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2 $ four memory finger groups, W/L 20, so in sits near the level that sum sampled
xmdump2 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmdump3 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmdump4 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xsout sum p2 hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ under 25 mV at 150 uA at ss_cold, so sum stays near vref and the cascode keeps its Vds
.ends pacsi_memory
