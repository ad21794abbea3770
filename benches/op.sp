* pacsi operating points: headroom at 50 and 150 uA in both phases
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.param iin=50u

vsupply vdd 0 {vdd}
isense 0 sense dc {iin}
xdut vdd 0 iref in out clk pacsi

* Phase 1 is read just before p1c falls (0.449 us), phase 2 just before p2 falls (0.408 us)
.control
save all

* Input 50 uA
alterparam iin = 50u
reset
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
let cascode_vds_p1_50 = sum_p1_50 - drain_p1_50
let switch_drive_p1_50 = vdd_level_50 - sum_p1_50
let switch_drive_p2_50 = vdd_level_50 - hold_p2_50
print cascode_vds_p1_50 switch_drive_p1_50 switch_drive_p2_50

* Input 150 uA
alterparam iin = 150u
reset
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
let cascode_vds_p1_150 = sum_p1_150 - drain_p1_150
let switch_drive_p1_150 = vdd_level_150 - sum_p1_150
let switch_drive_p2_150 = vdd_level_150 - hold_p2_150
print cascode_vds_p1_150 switch_drive_p1_150 switch_drive_p2_150
.endc
.end
