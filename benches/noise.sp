* pacsi output noise estimate: .noise on the sampling state and on the read state
.include ../cells/pacsi.spice
.include fixture_parts.spice
.param vdd=1.8

* Static clock, high for sampling and low for the read
vclk clk_src 0 dc {vdd}
vsupply vdd 0 {vdd}
* The source's level, of which the sense mirror's 100 kOhm takes v(in)/100k
.param input_level=100u
isense 0 sense dc {input_level} ac 1
xdut vdd 0 iref in out clk pacsi

* Bench-only forcing through noiseless resistors. 1 Ohm overrides the generator's p1c driver,
* so the fine memory samples alone. A held gate is tied through 1 Ohm to the level it had on
* sampling; until then its resistor is 1e15 Ohm, which the closed switch outweighs.
vp1c_force p1c_force 0 dc {vdd}
rp1c_force p1c_force xdut.p1c 1 noisy=0
vgc_force gc_force 0 dc 0
rgc_force gc_force xdut.xcore.gc 1e15 noisy=0
vgf_force gf_force 0 dc 0
rgf_force gf_force xdut.xcore.gf 1e15 noisy=0

* The read part is the current that the comparator copies from its diode, v(load) over the
* diode's resistance, so the load's 0.5 pF and any network that the cell puts on out shape it.
* The diode's own noise is the comparator's, and the post script leaves it out device by device.
itest 0 load dc 0

.control
* Gates' levels with both switches closed, and the current that enters the pin
op
let input_ua = i(vin)*1e6
print input_ua
let gc_level = v(xdut.xcore.gc)
let gf_level = v(xdut.xcore.gf)
alter vgc_force dc = gc_level
alter vgf_force dc = gf_level

* Sampling, fine memory alone
alter rgc_force = 1
alter vp1c_force dc = 0
tf v(xdut.xcore.gf) isense
let gf_transimpedance = transfer_function
print gf_transimpedance
noise v(xdut.xcore.gf) isense dec 20 100k 100G 1
set wr_singlescale
set wr_vecnames
set numdgt=15
setplot noise1
wrdata noise_sample.dat onoise_spectrum

* Each device's integral of v(gf), for the breakdown that the post script prints
setplot noise2
echo sampled part by device
print all

* Read, memory gates held
alter rgf_force = 1
alter vclk dc = 0
tf v(load) itest
let load_resistance = transfer_function
print load_resistance
noise v(load) isense dec 20 100k 100G 1
echo read part by device
print all
setplot previous
wrdata noise_read.dat onoise_spectrum onoise.m.xload.msky130_fd_pr__nfet_01v8
.endc
.end
