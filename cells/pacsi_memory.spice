* pacsi memory: coarse and fine memory transistors, their switches, input, dump and output switches
.subckt pacsi_memory vss in sum drain hold p1c p1 p2 p2b p2d gc gf

* Coarse memory, four fifths of the W/L
xmc1 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2 $ W/L 20, 25 with the fine; 1.5 um long for a low g_m/I at J = 30 uA, while sum stays under 0.75 V at 150 uA and 0.1 V over drain at 50 uA at ss_cold
xmc2 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmc3 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmc4 drain gc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2

* Fine memory, one fifth, so its loop settles the coarse error within epsilon
* The fine loop is slower than C_gf / g_mf. The model's fit gives 6.4 ns at tt and 6.6 to 10.9 ns at ss_cold,
* since the sense mirror's capacitance at in and sum and R_on(Sf) C_gf, about 3 ns at ss_cold, lie inside it.
* The bound that holds is on the whole loop against epsilon, 16.9 ns at ss_cold, and the injection row checks it.
xmf drain gf vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2 $ one finger group of the coarse, so the two interdigitate
xcf gf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF, C_gf / g_mf 4.9 ns at mid-scale and 125 C; a larger C_gf takes a smaller step from Sf, and 0.83 and 0.68 pF left the injection ratio at ss_cold at 5.5 and 5.1, against 5.8

* Memory switches
xsc gc p1c sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ smallest allowed, least charge on gc
xsf gf p1 sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kOhm at ss_cold, so the fine loop keeps its margin

* Input, dump and output switches, in fingers of 8 um as drawn, since 4 um fingers cost 6 dB of THD at ss_cold
xsin in p2b sum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ wide, since at ss_cold its drop moved in by 0.3 V and the sense mirror lost 3 uA nonlinearly
xsdump in p2d dump vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ matches S_in, so in stays put between phases
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2 $ four memory finger groups, W/L 20, so in sits near the level that sum sampled
xmdump2 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmdump3 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xmdump4 dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=3.8 l=1.5 ad=1.102 as=1.102 pd=8.38 ps=8.38 m=2
xsout sum p2 hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ under 25 mV at 150 uA at ss_cold, so sum stays near vref and the cascode keeps its Vds
.ends pacsi_memory
