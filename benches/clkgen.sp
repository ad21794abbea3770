pacsi_clkgen phase edges and supply current

.include ../cells/pacsi_clkgen.spice

vsupply vdd 0 {vdd}

* The fixture's clock source and its 100 Ohm, without the rest of the fixture
.include clock.spice
rclk clk_src clk 100

* vbn as in the whole cell: the fixture's reference into a copy of the vbn master of pacsi_bias.
* The reference has its own supply so that idd_ua is the generator's alone.
vsupply_ref vdd_ref 0 {vdd}
iref vdd_ref iref_src 10u
rrefsrc vdd_ref iref_src 10meg
rref iref_src vbn 1k
xvbn_master vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_vbn vbn 0 20f

xdut vdd 0 clk p1c p1 p2 p2b p2d vbn pacsi_clkgen

* Each phase drives 60 fF of switch gates and 10 fF of wire
cgate_p1c p1c 0 60f
cwire_p1c p1c 0 10f
cgate_p1 p1 0 60f
cwire_p1 p1 0 10f
cgate_p2 p2 0 60f
cwire_p2 p2 0 10f
cgate_p2b p2b 0 60f
cwire_p2b p2b 0 10f
cgate_p2d p2d 0 60f
cwire_p2d p2d 0 10f

.tran 20p {3.6/fclk} 0 50p

* Edges at half supply around the third period, which starts with the clk rise at 2/fclk.
* Each edge is sought in its own half period, so a missing or misplaced edge fails its measure and voids the run.
.meas tran t_clk_rise when v(clk)={vdd/2} rise=1 td={2/fclk} to={2.5/fclk}
.meas tran t_clk_fall when v(clk)={vdd/2} fall=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p2_fall when v(p2)={vdd/2} fall=1 td={2/fclk} to={2.5/fclk}
.meas tran t_p2b_rise when v(p2b)={vdd/2} rise=1 td={2/fclk} to={2.5/fclk}
.meas tran t_p1_rise when v(p1)={vdd/2} rise=1 td={2/fclk} to={2.5/fclk}
.meas tran t_p1c_rise when v(p1c)={vdd/2} rise=1 td={2/fclk} to={2.5/fclk}
.meas tran t_p2d_fall when v(p2d)={vdd/2} fall=1 td={2/fclk} to={2.5/fclk}
.meas tran t_p1c_fall when v(p1c)={vdd/2} fall=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p1_fall when v(p1)={vdd/2} fall=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p2d_rise when v(p2d)={vdd/2} rise=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p2_rise when v(p2)={vdd/2} rise=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p2b_fall when v(p2b)={vdd/2} fall=1 td={2.5/fclk} to={3/fclk}
.meas tran t_p2_read when v(p2)={vdd/2} fall=1 td={3/fclk} to={3.5/fclk}
.meas tran t_p2b_rise2 when v(p2b)={vdd/2} rise=1 td={3/fclk} to={3.5/fclk}

.meas tran eps_ns param='(t_p1_fall-t_p1c_fall)*1e9'
.meas tran gap_p2fall_p1rise_ns param='(min(t_p1_rise,t_p1c_rise)-t_p2_fall)*1e9'
.meas tran gap_p1rise_p2dfall_ns param='(t_p2d_fall-t_p1_rise)*1e9'
.meas tran gap_p2dfall_p1cfall_ns param='(t_p1c_fall-t_p2d_fall)*1e9'
.meas tran gap_p1fall_p2drise_ns param='(t_p2d_rise-t_p1_fall)*1e9'
.meas tran gap_p2drise_p2rise_ns param='(t_p2_rise-t_p2d_rise)*1e9'
.meas tran gap_p2rise_p2bfall_ns param='(t_p2b_fall-t_p2_rise)*1e9'
.meas tran gap_p2fall_p2brise_ns param='(min(t_p2b_rise-t_p2_fall,t_p2b_rise2-t_p2_read))*1e9'
.meas tran p2_width_ns param='(t_p2_read-t_p2_rise)*1e9'
.meas tran p1c_width_ns param='(t_p1c_fall-t_p1c_rise)*1e9'
.meas tran read_margin_ns param='((t_p2_fall-t_clk_rise)-(t_p1_fall-t_clk_fall))*1e9'

* Sampling instant and the ends of the read window from the clk edges of the same period
.meas tran p1_fall_after_clk_fall_ns param='(t_p1_fall-t_clk_fall)*1e9'
.meas tran p2_rise_after_clk_fall_ns param='(t_p2_rise-t_clk_fall)*1e9'
.meas tran p2_fall_after_clk_rise_ns param='(t_p2_fall-t_clk_rise)*1e9'

* Whole periods after start-up
.meas tran i_vdd avg i(vsupply) from={1/fclk} to={3/fclk}
.meas tran idd_ua param='-i_vdd*1e6'
.meas tran vbn_max max v(vbn) from={1/fclk} to={3/fclk}
.meas tran vbn_min min v(vbn) from={1/fclk} to={3/fclk}
.meas tran vbn_ripple_mv param='(vbn_max-vbn_min)*1e3'

.end
