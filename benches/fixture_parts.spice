* Bench fixture without the clock source: sense mirror, reference, clock impedance and load

* Sense mirror, Norton form. The bench adds the ideal part (isense 0 sense ...).
* vin measures the current that really enters the cell.
rsense sense 0 100k
csense sense 0 0.5p
vin sense in 0

* Reference current, 10 uA from the supply with a 10 MOhm source impedance
iref vdd iref_src 10u
rrefsrc vdd iref_src 10meg
rref iref_src iref 1k

* Clock source impedance. The bench drives clk_src, see clock.spice.
rclk clk_src clk 100

* Comparator stand-in, diode-connected nfet_01v8 with 0.5 pF
* vdiode measures the current into the diode alone, the held current that every bench reads.
vout out load 0
vdiode load diode 0
xload diode diode 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cload load 0 0.5p
