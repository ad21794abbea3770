* pacsi budget, output conductance: memory current at the sampling and at the read voltage of sum, gates held
.include ../cells/pacsi.spice
.include fixture_parts.spice
.param vdd=1.8

* Static clock, high for sampling. rclk_low pulls clk low for the read.
vclk clk_src 0 dc {vdd}
vsupply vdd 0 {vdd}
isense 0 sense dc 100u
xdut vdd 0 iref in out clk pacsi

* Bench-only forcing through noiseless resistors, each 1e15 Ohm until it is used.
* The gates are tied through 1 Ohm to their levels on sampling, as in the noise bench.
* 1 Ohm on p2 and on p2b overrides the generator's drivers and opens S_out and S_in, so sum
* then meets only J, the cascode and open switches, and 1 Ohm sets its voltage. p2b must be
* forced too, since the generator raises it when p2 falls.
vclk_low clk_low 0 dc 0
rclk_low clk_low clk 1e15 noisy=0
vgc_force gc_force 0 dc 0
rgc_force gc_force xdut.xcore.gc 1e15 noisy=0
vgf_force gf_force 0 dc 0
rgf_force gf_force xdut.xcore.gf 1e15 noisy=0
vp2_force p2_force 0 dc 0
rp2_force p2_force xdut.p2 1e15 noisy=0
rp2b_force p2_force xdut.p2b 1e15 noisy=0
vsum_force sum_force 0 dc 0
rsum_force sum_force xdut.xcore.sum 1e15 noisy=0

* Values carried from one operating point to the next, since each op starts a new plot
vkeep_input keep_input 0 dc 0
rkeep_input keep_input 0 1e12 noisy=0
vkeep_sum_read keep_sum_read 0 dc 0
rkeep_sum_read keep_sum_read 0 1e12 noisy=0
vkeep_memory keep_memory 0 dc 0
rkeep_memory keep_memory 0 1e12 noisy=0
vkeep_sum_sample keep_sum_sample 0 dc 0
rkeep_sum_sample keep_sum_sample 0 1e12 noisy=0

* Each level prints three lines. "sample LEVEL_UA INPUT_UA GC GF SUM P1 P2" with both switches
* closed, "read LEVEL_UA SUM HOLD OUTPUT_ERROR_NA P1 P2" with the gates held, where the error is
* the output current less the sampled input, and "forced LEVEL_UA SUM_SAMPLE SUM_READ P2 P2B ERROR_NA",
* where the error is the memory current with sum at its read voltage less that at its sampling voltage.
.control
foreach level 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6 110e-6 120e-6 130e-6 140e-6 150e-6
  alter isense dc = $level
  alter rclk_low = 1e15
  alter rgc_force = 1e15
  alter rgf_force = 1e15
  alter rp2_force = 1e15
  alter rp2b_force = 1e15
  alter rsum_force = 1e15

  * Sampling, both switches closed
  op
  let level_ua = $level * 1e6
  let input_ua = i(vin) * 1e6
  let gc_level = v(xdut.xcore.gc)
  let gf_level = v(xdut.xcore.gf)
  let sum_level = v(xdut.xcore.sum)
  let p1_level = v(xdut.p1)
  let p2_level = v(xdut.p2)
  alter vgc_force dc = gc_level
  alter vgf_force dc = gf_level
  alter vsum_force dc = sum_level
  let input_a = i(vin)
  alter vkeep_input dc = input_a
  echo "sample $&level_ua $&input_ua $&gc_level $&gf_level $&sum_level $&p1_level $&p2_level"

  * Read, gates held
  alter rgc_force = 1
  alter rgf_force = 1
  alter rclk_low = 1
  op
  let level_ua = $level * 1e6
  let sum_level = v(xdut.xcore.sum)
  let hold_level = v(xdut.hold)
  let output_error_na = (i(vdiode) - @vkeep_input[dc]) * 1e9
  let p1_level = v(xdut.p1)
  let p2_level = v(xdut.p2)
  alter vkeep_sum_read dc = sum_level
  echo "read $&level_ua $&sum_level $&hold_level $&output_error_na $&p1_level $&p2_level"

  * S_out open, sum forced at its sampling voltage, then at its read voltage
  alter rp2_force = 1
  alter rp2b_force = 1
  alter rsum_force = 1
  op
  let memory_a = -i(vsum_force)
  alter vkeep_memory dc = memory_a
  let sum_sample = v(xdut.xcore.sum)
  alter vkeep_sum_sample dc = sum_sample
  alter vsum_force dc = @vkeep_sum_read[dc]
  op
  let level_ua = $level * 1e6
  let sum_sample = @vkeep_sum_sample[dc]
  let sum_read = v(xdut.xcore.sum)
  let p2_level = v(xdut.p2)
  let p2b_level = v(xdut.p2b)
  let error_na = (-i(vsum_force) - @vkeep_memory[dc]) * 1e9
  echo "forced $&level_ua $&sum_sample $&sum_read $&p2_level $&p2b_level $&error_na"
end
.endc
.end
