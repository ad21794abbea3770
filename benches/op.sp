* pacsi operating points: headroom at 50 and 150 uA in both phases
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.param iin=50u

vsupply vdd 0 {vdd}
isense 0 sense dc {iin}
xdut vdd 0 iref in out clk pacsi

* J's saturation margin, (vdd - aj) - |vdsat| of one J finger. Extraction renumbers J's own
* fingers, so a bench copy of one finger, gate on vbp and drain held at aj, gives the vdsat.
xjcopy jcopy xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
ejcopy jcopy 0 xdut.xcore.aj 0 1

* Overdrive of Sc and Sf while they close the memory loops. A bench copy of each switch, gate on its
* phase and both ends held at sum, gives Vgs - Vth with the body effect that the switch sees.
xsccopy swcopy xdut.p1c swcopy 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfcopy swcopy xdut.p1 swcopy 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
eswcopy swcopy 0 xdut.xcore.sum 0 1

* Phase 1 is read just before p1c falls (0.449 us), phase 2 just before p2 falls (0.408 us)
.control

* Input 50 uA
alterparam iin = 50u
reset
save all @m.xjcopy.msky130_fd_pr__pfet_01v8[vdsat] @m.xsccopy.msky130_fd_pr__nfet_01v8[vgs] @m.xsccopy.msky130_fd_pr__nfet_01v8[vth]
+ @m.xsfcopy.msky130_fd_pr__nfet_01v8[vgs] @m.xsfcopy.msky130_fd_pr__nfet_01v8[vth]
tran 0.2n 0.45u 0 0.2n
meas tran sum_p1_50 find v(xdut.xcore.sum) at=0.449u
meas tran sum_p2_50 find v(xdut.xcore.sum) at=0.408u
meas tran drain_p1_50 find v(xdut.xcore.drain) at=0.449u
meas tran drain_p2_50 find v(xdut.xcore.drain) at=0.408u
meas tran vcg_p1_50 find v(xdut.xcore.vcg) at=0.449u
meas tran vcg_p2_50 find v(xdut.xcore.vcg) at=0.408u
meas tran hold_p2_50 find v(xdut.hold) at=0.408u
meas tran vref_50 find v(xdut.vref) at=0.408u
meas tran in_p2_50 find v(in) at=0.408u
meas tran aj_50 find v(xdut.xcore.aj) at=0.408u
meas tran vcb_50 find v(xdut.xcore.vcb) at=0.408u
meas tran vmg_p2_50 find v(xdut.xmirror.vmg) at=0.408u
meas tran vcin_p2_50 find v(xdut.xmirror.vcin) at=0.408u
meas tran vcout_p2_50 find v(xdut.xmirror.vcout) at=0.408u
meas tran vdd_level_50 find v(vdd) at=0.408u
meas tran j_vdsat_50 find @m.xjcopy.msky130_fd_pr__pfet_01v8[vdsat] at=0.408u
meas tran sc_vgs_50 find @m.xsccopy.msky130_fd_pr__nfet_01v8[vgs] at=0.449u
meas tran sc_vth_50 find @m.xsccopy.msky130_fd_pr__nfet_01v8[vth] at=0.449u
meas tran sf_vgs_50 find @m.xsfcopy.msky130_fd_pr__nfet_01v8[vgs] at=0.449u
meas tran sf_vth_50 find @m.xsfcopy.msky130_fd_pr__nfet_01v8[vth] at=0.449u
let cascode_vds_p1_50 = sum_p1_50 - drain_p1_50
let switch_drive_p1_50 = vdd_level_50 - sum_p1_50
let switch_drive_p2_50 = vdd_level_50 - hold_p2_50
let j_margin_50 = vdd_level_50 - aj_50 - abs(j_vdsat_50)
let sc_overdrive_50 = sc_vgs_50 - sc_vth_50
let sf_overdrive_50 = sf_vgs_50 - sf_vth_50
print cascode_vds_p1_50 switch_drive_p1_50 switch_drive_p2_50 j_margin_50 sc_overdrive_50 sf_overdrive_50
set j_margin_first = "$&j_margin_50"
set sc_overdrive_first = "$&sc_overdrive_50"
set sf_overdrive_first = "$&sf_overdrive_50"

* Input 150 uA
alterparam iin = 150u
reset
save all @m.xjcopy.msky130_fd_pr__pfet_01v8[vdsat] @m.xsccopy.msky130_fd_pr__nfet_01v8[vgs] @m.xsccopy.msky130_fd_pr__nfet_01v8[vth]
+ @m.xsfcopy.msky130_fd_pr__nfet_01v8[vgs] @m.xsfcopy.msky130_fd_pr__nfet_01v8[vth]
tran 0.2n 0.45u 0 0.2n
meas tran sum_p1_150 find v(xdut.xcore.sum) at=0.449u
meas tran sum_p2_150 find v(xdut.xcore.sum) at=0.408u
meas tran drain_p1_150 find v(xdut.xcore.drain) at=0.449u
meas tran drain_p2_150 find v(xdut.xcore.drain) at=0.408u
meas tran vcg_p1_150 find v(xdut.xcore.vcg) at=0.449u
meas tran vcg_p2_150 find v(xdut.xcore.vcg) at=0.408u
meas tran hold_p2_150 find v(xdut.hold) at=0.408u
meas tran vref_150 find v(xdut.vref) at=0.408u
meas tran in_p2_150 find v(in) at=0.408u
meas tran aj_150 find v(xdut.xcore.aj) at=0.408u
meas tran vcb_150 find v(xdut.xcore.vcb) at=0.408u
meas tran vmg_p2_150 find v(xdut.xmirror.vmg) at=0.408u
meas tran vcin_p2_150 find v(xdut.xmirror.vcin) at=0.408u
meas tran vcout_p2_150 find v(xdut.xmirror.vcout) at=0.408u
meas tran vdd_level_150 find v(vdd) at=0.408u
meas tran j_vdsat_150 find @m.xjcopy.msky130_fd_pr__pfet_01v8[vdsat] at=0.408u
meas tran sc_vgs_150 find @m.xsccopy.msky130_fd_pr__nfet_01v8[vgs] at=0.449u
meas tran sc_vth_150 find @m.xsccopy.msky130_fd_pr__nfet_01v8[vth] at=0.449u
meas tran sf_vgs_150 find @m.xsfcopy.msky130_fd_pr__nfet_01v8[vgs] at=0.449u
meas tran sf_vth_150 find @m.xsfcopy.msky130_fd_pr__nfet_01v8[vth] at=0.449u
let cascode_vds_p1_150 = sum_p1_150 - drain_p1_150
let switch_drive_p1_150 = vdd_level_150 - sum_p1_150
let switch_drive_p2_150 = vdd_level_150 - hold_p2_150
let j_margin_150 = vdd_level_150 - aj_150 - abs(j_vdsat_150)
let sc_overdrive_150 = sc_vgs_150 - sc_vth_150
let sf_overdrive_150 = sf_vgs_150 - sf_vth_150
print cascode_vds_p1_150 switch_drive_p1_150 switch_drive_p2_150 j_margin_150 sc_overdrive_150 sf_overdrive_150

* J's margin, the smaller of both inputs
let j_saturation_margin = (j_margin_150 + $j_margin_first - abs(j_margin_150 - $j_margin_first)) / 2
print j_saturation_margin

* Switch overdrive, the least of Sc and Sf at both inputs
let sc_overdrive = (sc_overdrive_150 + $sc_overdrive_first - abs(sc_overdrive_150 - $sc_overdrive_first)) / 2
let sf_overdrive = (sf_overdrive_150 + $sf_overdrive_first - abs(sf_overdrive_150 - $sf_overdrive_first)) / 2
let switch_overdrive = (sc_overdrive + sf_overdrive - abs(sc_overdrive - sf_overdrive)) / 2
print switch_overdrive
.endc
.end
