* pacsi budget, injection: steps of the held gates as their switches open, over an 11-level staircase
.include ../cells/pacsi.spice
.include fixture.spice
.param vdd=1.8
.options reltol=1e-6 vntol=1e-7

vsupply vdd 0 {vdd}

* Staircase of 11 levels from 50 to 150 uA, 3 periods a level after 8 at the first,
* each step on phase 2, while in is on the dump diode, as in the injection bench
.param tstep=1n
isense 0 sense pwl(0 50u 1.1u 50u {1.1u+tstep} 60u 1.4u 60u {1.4u+tstep} 70u 1.7u 70u {1.7u+tstep} 80u
+ 2.0u 80u {2.0u+tstep} 90u 2.3u 90u {2.3u+tstep} 100u 2.6u 100u {2.6u+tstep} 110u 2.9u 110u {2.9u+tstep} 120u
+ 3.2u 120u {3.2u+tstep} 130u 3.5u 130u {3.5u+tstep} 140u 3.8u 140u {3.8u+tstep} 150u)
xdut vdd 0 iref in out clk pacsi

* Bench-only forcing for the operating points after the transient, each 1e15 Ohm until used.
* The gates are tied through 1 Ohm to levels read from the transient. 1 Ohm on p2 and on p2b
* opens S_out and S_in, so sum meets only J, the cascode and open switches, and 1 Ohm sets it.
vgc_force gc_force 0 dc 0
rgc_force gc_force xdut.xcore.gc 1e15 noisy=0
vgf_force gf_force 0 dc 0
rgf_force gf_force xdut.xcore.gf 1e15 noisy=0
vp2_force p2_force 0 dc 0
rp2_force p2_force xdut.p2 1e15 noisy=0
rp2b_force p2_force xdut.p2b 1e15 noisy=0
vsum_force sum_force 0 dc 0
rsum_force sum_force xdut.xcore.sum 1e15 noisy=0

* Values carried from one operating point to the next, since each starts a new plot
vkeep_memory keep_memory 0 dc 0
rkeep_memory keep_memory 0 1e12 noisy=0
vkeep_injection keep_injection 0 dc 0
rkeep_injection keep_injection 0 1e12 noisy=0

* After the transient, one line a level, "injection LEVEL_UA INPUT_UA GC_STEP_MV GF_STEP_MV
* ERROR_NA COUPLING_NA P1 P2 P2B". Each gate is read 1 ns before p1c starts to fall, 0.5 ns
* after p1 falls and at the read instant of the last sample of the level. ERROR_NA is the memory
* current with the gates at their levels after the p1 fall less that with them at their levels
* before, with sum at its sampling voltage, so the memory's own curvature is kept. COUPLING_NA
* is the same from the p1 fall to the read instant.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.xcore.gc) v(xdut.xcore.gf) v(xdut.xcore.sum) i(vin) i(vdiode)
tran 0.1n 4.16u 0 0.2n
wrdata budget_injection.dat v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.xcore.gc) v(xdut.xcore.gf) i(vin) i(vdiode)
set transient = $curplot
let high_level = 0.9 * vecmax(v(clk))
let half_level = 0.5 * vecmax(v(clk))
save all

alter rgc_force = 1
alter rgf_force = 1
alter rp2_force = 1
alter rp2b_force = 1
alter rsum_force = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10
  setplot $transient

  * Instants of the last sample of level k, in clk period 10 + 3k
  let start = (10 + 3 * $k) * 100e-9 + 25e-9
  meas tran p1c_fall when v(xdut.p1c)=$&high_level fall=1 td=$&start
  meas tran p1_fall when v(xdut.p1)=$&half_level fall=1 td=$&start
  meas tran clk_fall when v(clk)=$&half_level fall=1 td=$&start
  let opened = p1_fall + 0.5e-9
  meas tran clk_rise when v(clk)=$&half_level rise=1 td=$&opened
  let closed = p1c_fall - 1e-9
  let reading = clk_rise + p1_fall - clk_fall
  let sampled = p1_fall - 2e-9
  meas tran gc_closed find v(xdut.xcore.gc) at=$&closed
  meas tran gf_closed find v(xdut.xcore.gf) at=$&closed
  meas tran sum_closed find v(xdut.xcore.sum) at=$&closed
  meas tran gc_opened find v(xdut.xcore.gc) at=$&opened
  meas tran gf_opened find v(xdut.xcore.gf) at=$&opened
  meas tran gc_read find v(xdut.xcore.gc) at=$&reading
  meas tran gf_read find v(xdut.xcore.gf) at=$&reading
  meas tran input_sampled find i(vin) at=$&sampled
  let level = 50e-6 + 10e-6 * $k
  let level_ua = level * 1e6
  let input_ua = input_sampled * 1e6
  let gc_step_mv = (gc_opened - gc_closed) * 1e3
  let gf_step_mv = (gf_opened - gf_closed) * 1e3
  alter isense dc = level
  alter vsum_force dc = sum_closed
  alter vgc_force dc = gc_closed
  alter vgf_force dc = gf_closed
  op
  let memory_a = -i(vsum_force)
  alter vkeep_memory dc = memory_a

  setplot $transient
  alter vgc_force dc = gc_opened
  alter vgf_force dc = gf_opened
  op
  let memory_a = -i(vsum_force)
  alter vkeep_injection dc = memory_a

  setplot $transient
  alter vgc_force dc = gc_read
  alter vgf_force dc = gf_read
  op
  let error_na = (@vkeep_injection[dc] - @vkeep_memory[dc]) * 1e9
  let coupling_na = (-i(vsum_force) - @vkeep_injection[dc]) * 1e9
  let p1_level = v(xdut.p1)
  let p2_level = v(xdut.p2)
  let p2b_level = v(xdut.p2b)
  let level_ua = {$transient}.level_ua
  let input_ua = {$transient}.input_ua
  let gc_step_mv = {$transient}.gc_step_mv
  let gf_step_mv = {$transient}.gf_step_mv
  echo "injection $&level_ua $&input_ua $&gc_step_mv $&gf_step_mv $&error_na $&coupling_na $&p1_level $&p2_level $&p2b_level"
end
.endc
.end
