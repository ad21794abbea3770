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
* 1 Ohm on clk holds the sampling state, 1 Ohm on p1c lets the fine memory sample alone,
* and the coarse gate is then tied through 1 Ohm to its level with both switches closed.
vclk_high clk_high 0 dc {vdd}
rclk_high clk_high clk 1e15 noisy=0
vp1c_force p1c_force 0 dc 0
rp1c_force p1c_force xdut.p1c 1e15 noisy=0
vgc_force gc_force 0 dc 0
rgc_force gc_force xdut.xcore.gc 1e15 noisy=0

* Values carried from one analysis to the next, since each starts a new plot
vkeep_gm keep_gm 0 dc 0
rkeep_gm keep_gm 0 1e12 noisy=0
vkeep_gain keep_gain 0 dc 0
rkeep_gain keep_gain 0 1e12 noisy=0
vkeep_input keep_input 0 dc 0
rkeep_input keep_input 0 1e12 noisy=0
vkeep_p1c keep_p1c 0 dc 0
rkeep_p1c keep_p1c 0 1e12 noisy=0

* After the transient, one line a level, "gm LEVEL_UA INPUT_UA GM_COARSE_MS GM_FINE_MS P1C_FINE".
* Each transconductance is the input current's change over its gate's, from tf, both closed
* for the sum of the two and with the fine memory alone for the fine one.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.xcore.gc) v(xdut.xcore.gf) i(vin) i(vout)
tran 0.1n 4.16u 0 0.2n
wrdata budget_injection.dat v(clk) v(xdut.p1) v(xdut.p1c) v(xdut.xcore.gc) v(xdut.xcore.gf) i(vin) i(vout)

save all
alter rclk_high = 1
foreach level 50e-6 60e-6 70e-6 80e-6 90e-6 100e-6 110e-6 120e-6 130e-6 140e-6 150e-6
  alter isense dc = $level
  alter rp1c_force = 1e15
  alter rgc_force = 1e15

  * Both switches closed
  op
  let gc_level = v(xdut.xcore.gc)
  alter vgc_force dc = gc_level
  tf i(vin) isense
  let current_gain = transfer_function
  alter vkeep_gain dc = current_gain
  tf v(xdut.xcore.gf) isense
  let gm_both = @vkeep_gain[dc] / transfer_function
  alter vkeep_gm dc = gm_both

  * Fine memory alone, coarse gate held
  alter rgc_force = 1
  alter rp1c_force = 1
  op
  let input_a = i(vin)
  alter vkeep_input dc = input_a
  let p1c_fine = v(xdut.p1c)
  alter vkeep_p1c dc = p1c_fine
  tf i(vin) isense
  let current_gain = transfer_function
  alter vkeep_gain dc = current_gain
  tf v(xdut.xcore.gf) isense
  let gm_fine_ms = @vkeep_gain[dc] / transfer_function * 1e3
  let input_ua = @vkeep_input[dc] * 1e6
  let p1c_fine = @vkeep_p1c[dc]
  let gm_coarse_ms = @vkeep_gm[dc] * 1e3 - gm_fine_ms
  let level_ua = $level * 1e6
  echo "gm $&level_ua $&input_ua $&gm_coarse_ms $&gm_fine_ms $&p1c_fine"
end
.endc
.end
