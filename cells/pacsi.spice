* pacsi current-mode track-and-hold, the whole cell
.include pacsi_core.spice
.include pacsi_outmirror.spice
.include pacsi_clkgen.spice

.subckt pacsi vdd vss iref in out clk
xcore vdd vss iref in hold p1c p1 p2 p2b p2d vbn vbp vref pacsi_core
xmirror vdd vss hold out p2b vbn vbp vref pacsi_outmirror
xclk vdd vss clk p1c p1 p2 p2b p2d vbn pacsi_clkgen

* Wire-load estimates between the blocks
chold hold vss 30f
cvbn vbn vss 20f
cvbp vbp vss 20f
cvref vref vss 20f
cp1c p1c vss 10f
cp1 p1 vss 10f
cp2 p2 vss 10f
cp2b p2b vss 20f
cp2d p2d vss 10f
.ends pacsi
