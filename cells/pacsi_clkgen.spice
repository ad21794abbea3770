* Non-overlapping phase generator, epsilon from two ramps on copies of the 10 uA reference
.subckt pacsi_clkgen vdd vss clk p1c p1 p2 p2b p2d vbn

* Clock input buffer
xclk_bar_n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small load on clk
xclk_bar_p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the nfet for a mid-rail threshold
xclk_buf_n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the rise ramp and the p1c gate
xclk_buf_p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ twice the nfet

* Ramp bias, vbn through a low-pass filter
* The starved nfets take vbn through a filter, since each leaves triode when its ramp starts and its gate charge would kick the core's vbn by tens of mV.
xbias_filter vbn vdd vbn_ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 230 kOhm at tt, gate on vdd
xbias_cap vbn_ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, a time constant of about 50 ns at tt

* Fall ramp, marks the clk fall plus epsilon
* The ramp is reset high while clk is high and discharges through the starved nfet once clk falls.
xfall_reset ramp_fall clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the ramp within 2 ns
xfall_switch ramp_fall clk_bar starve_fall vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, in series with the starved nfet
xfall_starve starve_fall vbn_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the vbn master, 10 uA over the process
xfall_cap ramp_fall vss sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ about 108 fF, epsilon 14 ns at tt
xfall_sense_n sense_fall ramp_fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on the slow ramp
xfall_sense_p sense_fall ramp_fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on the slow ramp
xfall_out_n reset_bar sense_fall vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the sensed edge
xfall_out_p reset_bar sense_fall vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the sensed edge

* Rise ramp, marks the clk rise plus epsilon
* Its capacitor is larger than the fall ramp's, so p2 falls later after the clk rise than p1 does after the clk fall.
xrise_reset ramp_rise clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the fall ramp
xrise_switch ramp_rise clk_buf starve_rise vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the fall ramp
xrise_starve starve_rise vbn_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to the fall ramp
xrise_cap ramp_rise vss sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ 14 percent over the fall ramp, read margin
xrise_sense_n sense_rise ramp_rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the fall ramp
xrise_sense_p sense_rise ramp_rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the fall ramp
xrise_out_n set_bar sense_rise vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the fall ramp
xrise_out_p set_bar sense_rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the fall ramp

* NAND latch, d = NAND(set_bar, d_bar), d_bar = NAND(reset_bar, d)
xd_n1 d set_bar d_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nfet
xd_n2 d_stack d_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xd_p1 d set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light fanout
xd_p2 d d_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light fanout
xd_bar_n1 d_bar reset_bar d_bar_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter nfet
xd_bar_n2 d_bar_stack d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xd_bar_p1 d_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light fanout
xd_bar_p2 d_bar d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light fanout

* p1 start, NOR(d_bar, p2_busy)
xp1_start_n1 p1_start d_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
xp1_start_n2 p1_start p2_busy vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
xp1_start_p1 p1_start_stack d_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, four times the nfet
xp1_start_p2 p1_start p2_busy p1_start_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* p1 buffer
xp1_bar_n p1_bar p1_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout of about 4 into the driver
xp1_bar_p p1_bar p1_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xp1_n p1 p1_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into 70 fF
xp1_p p1 p1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* p1c = p1 and clk, so it is high only inside p1 and falls at the clk fall
xp1c_bar_n1 p1c_bar p1 p1c_bar_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xp1c_bar_n2 p1c_bar_stack clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xp1c_bar_p1 p1c_bar p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xp1c_bar_p2 p1c_bar clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
xp1c_n p1c p1c_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into 70 fF
xp1c_p p1c p1c_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* p2d, inverted p1 through a slow chain, so it falls 0.5 ns or more after p1 rises
xp2d_slow1_n p2d_slow1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, p2d falls 0.5 ns or more after p1 rises at ff and -40 C
xp2d_slow1_p p2d_slow1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, same delay on both edges
xp2d_slow2_n p2d_slow2 p2d_slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the slow edge
xp2d_slow2_p p2d_slow2 p2d_slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xp2d_n p2d p2d_slow2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into 70 fF
xp2d_p p2d p2d_slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* p2 waits for p2d
xp2d_bar_n p2d_bar p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, p2 rises 0.2 ns or more after p2d
xp2d_bar_p p2d_bar p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long

* p2 start, NOR(d, p2d_bar)
xp2_start_n1 p2_start d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
xp2_start_n2 p2_start p2d_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
xp2_start_p1 p2_start_stack d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, four times the nfet
xp2_start_p2 p2_start p2d_bar p2_start_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair

* p2 buffer
xp2_bar_n p2_bar p2_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout of about 4 into the driver
xp2_bar_p p2_bar p2_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xp2_n p2 p2_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into 70 fF
xp2_p p2 p2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* p2b, inverted p2 through a chain
xp2b_slow1_n p2b_slow1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 0.2 ns or more after each p2 edge
xp2b_slow1_p p2b_slow1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long
xp2b_slow2_n p2b_slow2 p2b_slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squares the slow edge
xp2b_slow2_p p2b_slow2 p2b_slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet
xp2b_n p2b p2b_slow2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into 70 fF
xp2b_p p2b p2b_slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

* p1 waits for p2b, which rises only after p2 falls
xp2_busy_n p2_busy p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, p1 rises 1 ns or more after p2 falls at ff and -40 C
xp2_busy_p p2_busy p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=3.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long

.ends pacsi_clkgen
