Design failures
===============

Each entry gives what failed while the first cut was built, its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - vbn at 0.07 V, nothing biased
     - The reference diode sat on the ``iref`` pin and nothing joined it to ``vbn``.
     - ``vbn`` is regenerated from ``vbp`` by a 10 uA copy into its own diode, so the reference pin stays a plain diode.
   * - Held current 2.5 uA low at tt with 0.2 pF on ``gf``
     - Sf's channel charge and overlap feedthrough move ``gf`` by about 5 mV when p1 falls, which the fine transconductance turns into 2.5 uA.
     - The fine gate carries 0.58 pF of cap_mim_m3_1, which brings the error near 1.2 uA.
   * - Held current read 11 uA low in the function bench, though a DC run at the same level was 1.7 uA low
     - The input was read at the middle of the p1 edge, where Sf's kick on ``sum`` draws a spike of several uA from the sense mirror's 0.5 pF.
     - The input is read 1 ns before p1 starts to fall. A unit test plants such a spike and checks that it is not read.
   * - i(vin) alternated by 2 uA at every time step while both switches were closed
     - Trapezoidal integration rings on the currents of capacitive nodes.
     - Every run integrates with gear.
   * - ``sum`` 83 mV lower on the read than on sampling at 150 uA
     - S_out (4/0.15) dropped 56 mV at 150 uA.
     - S_out is 8 um wide.
   * - Epsilon 26 ns at tt in the first generator
     - The starved discharge device was 8 um long.
     - It is 4 um long, and the capacitors were trimmed to centre epsilon at 13 ns, leaving 23.7 ns at ss_hot against the 25 ns allowed.
   * - Gaps of 0.27 and 0.71 ns at ff_hot in the generator
     - The delay inverters were too short (L of 0.5 to 1 um).
     - Lengthened to L = 3 and 2.2 um.
   * - No phase 1 at ss_hot and 20 MS/s
     - The rise ramp outlasts the 25 ns high half of the clock.
     - Not fixed. The 20 MS/s row is a stretch row at typical only.
   * - A tail-biased pair on ``hold`` and ``vref`` had no headroom, and one without a tail went from 3 to 10 times its transconductance over the range
     - An nfet_01v8 with its gate at ``vref`` (about 0.62 V) sits at threshold.
     - The mirror input is a common-gate nfet whose source holds ``hold``, and the loop integrates on ``ain``, the input device's drain.
   * - The mirror settled with its input device off
     - The first sense of ``ain`` closed the loop with positive feedback.
     - ``ain`` is sensed by a PMOS and its current folded into the ``vmg`` diode.
   * - Output gain error up to 6 uA
     - The output cascode's amplifier did not track the input side's, so ``aout`` sat up to 0.2 V from ``ain``.
     - The output amplifier is a one-finger copy of the input side's sense stage.
   * - 21 degrees of phase margin on ``vcout``
     - The cascode gate is bootstrapped by its source, so its node had almost no capacitance and crossed over at 240 MHz.
     - 0.2 pF of cap_mim_m3_1 on ``vcout``.
   * - Keep-alive at 114 uA
     - A single W = 20 um device does not copy the 2 um master exactly.
     - Ten copies of the master.
   * - The read part of the noise estimate read 1.4 uA
     - The current measured into the load carried the load diode's own channel noise, flat to 100 GHz.
     - The read part is the cell's output current into an ac ground, shaped by the load's diode resistance and 0.5 pF.
   * - Tian's return ratio read 75 to 82 degrees where the truth was 50 to 58
     - A sign slip in the current ratio of the formula.
     - The formula is checked against the exact return ratio of a network with one controlled source, in the unit tests.
   * - Settling at ss_cold went to 1.2 to 5.3 uA with a low-pass on the output mirror's gates
     - The filter, tried against the read noise, lags the output device behind the input side's gate loop.
     - Not kept. The noise row stays pending with its attempts recorded.
   * - THD at ss_cold was -28 dBc and settling 500 nA
     - S_in (4/0.15) had about 0.1 V of overdrive at ss_cold, so ``in`` swung by 0.3 V and the sense mirror's 100 kOhm lost up to 3 uA, nonlinearly.
     - S_in and S_dump are 16 um wide and S_out is too. THD at ss_cold is now -66 dBc.
   * - Memory cascode Vds of 0.04 to 0.07 V at ss_cold
     - ``drain`` sat at 0.575 V and ``sum`` fell 70 mV on the read.
     - The memory is narrower (W/L 45), the boost amplifier is twice as wide, and S_out is wider, which gives 0.11 V.
   * - The injection ratio read 3.19 at ss_cold after the headroom fix
     - The figure came from a run folder made before the cells changed.
     - Figures are taken only from a run of the committed cells, and the README names the CI run behind each one.
   * - ``make sim`` failed on a fresh clone, and in a used clone plotted an older run
     - ``signoff sim`` wrote its run to a folder of its own, while the plot read the folder of a whole ``signoff run``.
     - ``make sim`` names its run folder and plots from it, and CI runs ``make sim`` on every clean clone beside ``make test``.
   * - The hold amplifier's PMOS load left saturation at ss_cold and 150 uA, so ``hold`` sat 13 to 18 mV under ``vref`` and the hold loop's gain fell to 15.6 dB
     - The load pair was 2/1, so its overdrive took most of the 0.175 V left above ``vcin``.
     - The load pair is 8/1, which brings the hold loop's gain to 26.7 dB and ``hold`` within 9 mV of ``vref`` at ss_cold, in hand runs of the stability and op benches at commit 7e43ca4.
   * - The held samples at start-up missed by 7 uA at tt with 12 pF on ``vbp``
     - The filter capacitor sits from ``vbp`` to ``vdd``, so at power-up ``vbp`` follows the supply and only the 10 uA of the vbp master pulls it down, which took past the first held sample of the function bench.
     - 6 pF on ``vbp``. In hand runs on the schematic of the working tree before commit eb5db16 the start-up samples then met the row at all four corners, and the sampled part of the noise at tt and 125 C rose from 78.6 to 85.7 nA.
   * - The coarse and fine memories could not interdigitate
     - The fine memory was 7.5/1, whose fingers cannot match the coarse memory's 2.25 um fingers, and the ``vref`` replica's ratio of one tenth of 45 no longer held.
     - The fine memory is 9/1 again, and its capacitor is 0.68 pF so that C_gf / g_mf stays at 2.2 ns.
   * - Benches could not probe the core's inner nets once it was extracted
     - The extracted core is flat, so a net such as ``xboost.vcg`` became ``xboost_vcg`` and the schematic path was gone.
     - The nets that benches probe (``gc``, ``gf``, ``vcg``, ``aj``, ``vcb``) are ports of their blocks and nets of pacsi_core, labelled by those names in the layout, so one path serves both.
   * - Settling on the extracted core was 201 nA at tt against 16 nA on the schematic
     - The dump diodes shared the memory's row, and 0.57 fF from ``dump`` into ``gc`` carried every step of ``in`` during the read into the held coarse gate. ``dump`` also floats on phase 1 and sinks by an amount that depends on the period.
     - The dump diodes have a row of their own beside the memory's, and vss tracks guard the held gates' tracks across the riser field too. The coupling fell to 0.1 fF in the extraction of commit cd468d1.
   * - The injection ratio on the extracted core fell to 3.0 at ss_hot, with the two-step spread at 840 nA against 340 nA on the schematic
     - ``sum`` moves from the sampling level to ``vref`` on the read by an amount that depends on the input, and 1.2 fF from ``sum`` into ``gc`` carried that step into the held coarse gate. Most of it was the met1 of ``sum`` beside that of ``gc`` down through the switch row's channel.
     - Sc and Sf are the last island of their row, their strips are contacted at one end, and the held gates' tracks lie first in each channel, so that only the short stub of ``sum`` passes them. The coupling is 0.3 fF in the extraction of commit cd468d1, and the ratio is 5.81 at ss_cold and 6.37 at ss_hot in the CI run of commit cd468d1.
   * - Tracks of moving nets crossed the held gates' risers
     - Every track starts at its net's riser and runs right, so each one left of ``gc`` and ``gf`` passed under them on met2.
     - ``gc`` and ``gf`` rise on met4 over a vss sheet on met3, and the nets that run on met4 to their MIMs rise right of them.
   * - A first vss sheet under the held risers floated
     - The vias that were to join it to the vss tracks lay left of where those tracks start, and LVS passes a sheet with no device on it.
     - The vias sit where the vss tracks cross the sheet, and the script stops if none lands.
   * - Settling at ss_hot on the extracted core was 207 nA
     - The drawn ``vcg`` wiring adds about 50 fF to the boost amplifier's own 50 fF. In hand runs on the schematic of commit ceba18e, 57 fF more on ``vcg`` alone took settling at ss_hot from 92 to 157 nA.
     - The boost's own capacitor is 20 fF. Settling at ss_hot is 149 nA and the gain-boost phase margin 72.8 degrees on the extracted core, in the CI run of commit cd468d1.
   * - THD at ss_cold on the extracted core was -55 dBc against -67 dBc on the schematic
     - The schematic drew each wide device as one, while the layout splits it into fingers. In hand runs of commit 3cf88a5, the extracted netlist with no wiring capacitance at all gave -54 dBc, and schematic runs with the drawn fingers gave -59.4 dBc with the memory's 2.25 um fingers alone and -62.9 dBc with the switches' 4 um fingers alone.
     - The schematic now gives each device the fingers that are drawn, with w and m. The memory is drawn in 4.5 um fingers and the switches in 8 um fingers, which gives -65.8 dBc at ss_cold on the extracted core in the CI run of commit cd468d1.
   * - Power rose from 1.04 to 1.07 mW once the schematic took the drawn fingers
     - The vbn master was drawn as two 1 um fingers, while each of its copies in the keep-alive and the generator is one 2 um finger, so the copies ran above 10 uA.
     - The vbn master is one 2 um finger too, which gives 1.04 mW again.
   * - A 10 uA keeper on the dump diode made settling worse, 404 nA at tt, in a hand run on the schematic of commit eb5db16 with the keeper and the extracted ``dump`` couplings added
     - The keeper fixed the dump level on phase 1, but the larger part of the error was the step of ``in`` during the read, which reached ``gc`` through the same coupling.
     - Not kept. The coupling itself was removed in the layout, as the note on settling says.
   * - The coarse-phase fault patch no longer applied after a comment line was added to the memory cell
     - The patch has no context lines, so it names the line number of Sc, and the new line moved Sc down by one.
     - The hunk names the new line. The fault ran and was caught in CI.
   * - The model bench's staircase held 10 levels where it was driven with 9
     - The first held samples after the operating point differ from the first level by more than half a step, so they counted as a level of their own.
     - The fit skips the same start-up periods as the injection bench before it looks for levels.
   * - With the fine capacitor left out, the model's THD was -67.4 dBc against the transistors' -64.0 dBc, 3.4 dB apart, in a hand run of the model bench at commit 78e3957 with the fine-capacitor fault's patch applied
     - The fitted fine time constant halved (3.04 to 1.49 ns at 200 uA of memory current), and the part of the model's THD that the fall of this time constant with current adds went from -64.5 to -71.0 dBc, in hand runs of the fitted model with and without that fall, while the transistors' THD did not move. So the transistors hold a distortion that the model lacks, at least once the capacitor is gone. It changes with frequency: a hand run of the thd bench's deck at 156.25 kHz on the extracted core of commit e4a89a0 gave -79.8 dBc, where the model's record gives -74.5 dBc.
     - Not found yet. One candidate is that at the sampling instant the fine memory also carries the input's change over epsilon, which a static staircase does not hold, so that Sf's injection, about ten times larger without the capacitor, then follows the input's slope. On the design the model lies 0.22 dB from the transistors in the run of ``make model`` at commit e4a89a0, and most of the model's THD there is the fall of the fine time constant with current. A hand run of the thd bench's deck at 2.03 MHz on the same extracted core gave -58.0 dBc, where the model's record gives -59.0 dBc, so the model follows the transistors' rise with frequency on the design. The fault is caught by the model's injection row, and its THD row misses too.
   * - The read part taken as the current into the load diode read 399 nA at tt, in a hand run on the first cut's mirror
     - The diode's gate capacitance takes part of the cell's output current at high frequency, and the output cascode's noise from its body resistances rises towards 100 GHz, so the current into the diode carried noise that the comparator never copies.
     - The read part is v(load) over the diode's resistance, with the diode's own noise left out device by device. It reads 247.1 nA at tt on the first cut's mirror.
   * - Settling at ss_hot was 6.4 uA with a 4 ns low-pass on the output devices' gates from kit parts
     - The 10 pF loads ``vmg`` through the 410 Ohm of the filter, well under the 1.2 kOhm of the ``vmg`` diode, so the gate loop's response peaked by 1.34 at 16 MHz. A resistor large enough to leave ``vmg`` alone puts about 60 nA of kT/C noise on the output.
     - Not kept. The read's last pole is 1.5 pF of MIM on ``out``, and the gate drive's noise is cut at its devices.
   * - The mirror's phase margin at ff_hot fell to 45.3 degrees with 1.9 pF on ``ain``
     - The smaller capacitance raised the gate loop's crossover towards the pole of ``lsin``, which the sense's gates load.
     - The sense is 5/0.7 instead of 7/1 and ``ain`` carries 2.2 pF, which gives 52.5 degrees in the run of commit bd9d8d7.
   * - Held minus input at ss_cold reached 2.40 uA, against 1.19 uA before, with the level shift at 20 uA and a 3.5/0.5 sense (commit 1439cf2)
     - Runs that change one part at a time show that the 1.5 pF on ``out`` costs nothing and that the doubled level shift and the short sense each add to the error. With the fold copied once, a 7/1 sense and the level shift at 10 uA, it was 1.24 uA. What inside them moves the held current was not isolated further.
     - The level shift is back at 10 uA and the sense is 5/0.7, which gives 1.32 uA at ss_cold. The runs are listed in the noise row's record.
   * - The injection ratio fell to 4.26 at ss_hot and 4.62 at ss_cold, against 5, in the CI run of commit b385239 with the quieter read path
     - The two-step cell's error gained a slope of -4.6 to -6.9 nA per uA of input. The fold at its lower g_m/I raised the Vdsat of its one finger xmnout in the output cascode's amplifier, whose drain ``vcout`` sat 34 mV above it at ss_cold and 150 uA, so ``aout`` settled 24.5 mV away from ``ain`` and the output devices' Vds differed. The 1.5 pF on ``out`` added about 2 nA per uA of read settling at ss_hot.
     - The output cascode xmcout is a pfet_01v8_lvt, so ``vcout`` sits higher. In the CI run of commit b832fdc the ratio reads 7.61 at ss_hot and more at ss_cold and tt, settling 165 nA at ss_hot, and the noise is unchanged. The injection row's spread counts any gain error, so a change to the read path runs the injection bench too.
   * - The output-conductance share read about 1 uA per mV in the first budget run
     - The deck forced p2 low, and the phase generator then raised p2b, which closed S_in and the keep-alive onto ``sum``.
     - The budget's conductance deck forces p2b low as well, with S_in and S_out open.
   * - The injection share read -1.77 uA in the first budget run
     - It took the memory's small-signal g_m times the held gates' steps, but the fine gate steps by about 18.5 mV, over which the memory's curvature matters.
     - The share comes from operating points with the gates tied to the levels read before and after the switches open.
   * - ``make budget`` and the datasheet's tests failed after the noise bench's change
     - Both read the read part by the old shaping of the output current with the load's 0.5 pF, which the noise bench no longer used.
     - The noise bench's post script gives the sampled and read parts to both, so the three cannot drift apart.
   * - With J at 30 uA, fingers of 4/1.5 left the cascode 0.094 V at ss_cold and 50 uA, and fingers of 3.3/1.5 put ``sum`` at 0.745 V at 150 uA
     - A lower J makes the memory's current swing from 80 to 180 uA instead of 150 to 250 uA, so its Vgs step across the input range grows, while ``drain`` sits where the boost amplifier puts it.
     - Fingers of 3.8/1.5 and a boost amplifier of 24 fingers, which puts ``drain`` 7 mV lower. ``sum`` reads 0.728 V and the cascode 0.111 V at ss_cold.
   * - Settling at ss_hot read 202 nA on the extracted core with J at 30 uA (commit d68b5cb), against 177 nA on the schematic
     - A copy of the deck that saved the held gates showed the sample after the step down within about 12 nA, so the rest was the read's from the keep-alive level to 50 uA. Layout alone moved the figure by 20 nA or more either way. On the core of J = 100 uA, the drawing that keeps ``in`` away from the held gates read 222 nA where the one before it read 175 nA, and none of three drawings between them came back under 200 nA. A 26 fF boost capacitor had also slowed the step up, to 196 nA.
     - The output mirror of attempts 12 to 14 settles the read faster, and the boost capacitor is back at 20 fF. Settling reads 177 nA at ss_hot, now set by the step up.
   * - The injection ratio fell to 4.75 at ss_hot on the extracted core with 2.2 pF on ``out`` (commit c4a93a2)
     - The read from the keep-alive level leaves a residue that grows with the step, and both copies of the injection bench carry it, so it counts against the two-step cell's spread.
     - 1.8 pF on ``out`` and the fine capacitor at 1.0 pF, which takes a smaller step from Sf. The ratio is 6.92 at ss_hot and 5.82 at ss_cold in hand runs.
   * - The fine memory's fitted time constant at ss_cold is 10.9 ns at 180 uA against 6.6 ns at 130 uA (commit 3c7707f), where it should fall with current
     - At the top of the range ``sum`` is highest, and Sf and Sc, 2/0.15 with their sources on ``sum``, kept only 49 mV of overdrive at ss_cold and 150 uA, with R_on of Sf at 3.5 kOhm, because the body effect raises their threshold to 0.93 V. The row on ``sum`` did not show it.
     - Sc and Sf are 0.5 um long, where the threshold is 70 mV lower, and the op bench reads each switch's overdrive from a bench copy of it, with a row at 0.1 V at every corner. The least overdrive is 0.117 V in a hand run of the op bench at ss_cold on the circuit of commit cf45229.
   * - THD at tt fell from -64.0 to -56.1 dBc between the CI runs of commits b832fdc and 445629b, so the THD stretch row of -58 dBc was missed
     - The noise redesign doubled the fine loop's time constant. The held value lags the input by about that much, and the lag falls as the memory's current rises, so a sine's lag carries harmonics. The error budget then stretched the clock and the sine together and booked the lag as settling. Split apart at tt on the circuit of commit 68dbd7c, the lag gives -58.3 dBc and settling -86.5 dBc.
     - The fine memory takes two of five finger groups with 0.9 pF on ``gf`` and a dummy on ``gf``, and 2.2 pF on ``out`` pays for the extra sampled noise from the read part. THD at tt reads -59.07 dBc in a hand run on the circuit of commit cf45229. The attempts are in ``runs/speed_attempts.md``.
   * - On the extracted core a full-span input change on phase 2 moved the held current by about 80 nA at tt (commit 7c932c5), where the schematic shows well under 1 nA
     - Extraction coupled ``in`` and ``dump``, which follow the input while the value is held, to ``gc`` across one island gap in the switch row and between neighbouring rows, and 0.14 fF of that moved the held current by 50 nA.
     - The dump switch stands farthest from the held switches, the dump diodes a row away from the memory, and the tracks of ``in`` and ``dump`` farthest from the held tracks in each channel. The layout script asserts the separation. The shift is 2.6 to 5.0 nA at the four corners in the CI run of commit 445629b.
   * - The output cascode xmcout was a pfet_01v8_lvt, which the specification allows only for the memory and its cascode (commit b832fdc)
     - It had been made lvt so that ``vcout`` sat high enough to keep the one fold finger xmnout saturated at ss_cold, the cause of the injection ratio's fall to 4.26.
     - xmcout is a pfet_01v8 of 0.15 um, whose threshold is about 0.17 V lower than at 0.5 um, so xmnout stays saturated. The injection ratio is 5.82 at ss_cold, its worst corner, in the CI run of commit 445629b, and a unit test reads every cell for the device list.
   * - Power at ff, 125 C and 1.89 V with high passives reads 1.354 mW in the crossings of commit 3c7707f
     - The output mirror's gate drive of attempts 12 to 14 draws about 130 uA more, and power scales with the supply.
     - None. The specification states power at typical, where it reads 1.250 mW, so the crossing's figure is no row of it and is written down in the crossings and the README.
   * - CI took 1146 to 1556 s on a clean clone of the circuit of commit 3c7707f, over the 20 minutes of the budget in two of three runs
     - The model bench ran the transistors' THD deck whole, about 320 s at tt, and signoff starts it after the offset samples, once a THD run has ended, so it ended last. ``make sim`` and the unit tests ran one after the other before the sign-off runs.
     - The model bench runs the deck in four parts side by side, each with its sine advanced to its first sample, which gives the whole run's held samples within 0.05 nA. ``make sim`` runs beside ``make test``, and the unit tests beside the sign-off runs. CI took 759 s at commit 32461ee.
   * - The aperture bench refused its record at ss_cold, since ``i(vin)`` was no straight ramp before p1c fell (commit 1d5e462)
     - After phase 1 starts, the input still rings for about 16 ns at ss_cold and more at the top of the range, so a line fitted to the 10 ns before p1c falls bends by 25 to 67 nA. A steeper triangle made the bend grow with it.
     - The input is read as every bench reads it, 1 ns before p1 starts to fall, and its slope comes from the inputs of the neighbouring samples, a period apart, so the edges' kicks, which repeat each period at nearly the same level, fall out of both the slope and the rising-minus-falling difference.
   * - The model bench could not read the THD bench once its tone became a parameter
     - ``benches/model.py`` took the sine's frequency as a literal number from ``benches/thd.sp``.
     - It reads the deck's ``ftone`` parameter where the sine names it, and its unit test follows the deck.
   * - Settling at ss_hot read 283.8 nA and the injection ratio 3.38 at ss_hot in attempt 2 of the speed record
     - The boost amplifier at half its fingers and current slowed the cascode after a step, and 2.6 pF on ``out`` left a larger residue of the read from the keep-alive level, which counts against the two-step cell's spread.
     - Not kept. The boost amplifier keeps its 24 fingers at 1 uA, and ``out`` carries 2.2 pF.
   * - Held minus input read 2.07 uA at tt with a dummy of 2.5/0.5 on ``gf`` (attempt 3 of the speed record)
     - The dummy took back more charge than Sf left on ``gf``, which moved the mean held error by +0.6 uA, on top of the start-up tail of the first held sample.
     - The dummy is 2.25/0.5. The held error reads 1.77 uA at tt in a hand run on the circuit of commit cf45229, and a 1.5 um dummy, which under-cancels, left the injection ratio at ss_cold at 4.26.
   * - Power at tt read 1.5701 mW with 150.3 uA held into the pin, against 1.3 mW (commit a44b21c)
     - In phase 2 the output mirror drew about 5.9 times the held current, since its ``vmg`` diode and the fold each carried 1.74 times it, and in phase 1 as much again of its 100 uA keep-alive level. The function bench's sine put 93.4 uA into the pin on average, so the power row never saw it.
     - The keep-alive level is 50 uA and the output cascode's amplifier has three quarters of its width. Power reads 1.271 mW with 150.3 uA held at tt, and a row of the project's own holds it there. ``runs/top_of_range_attempts.md`` gives the attempts.
   * - A follower on ``ain`` driving the mirror gates at a fixed 160 uA missed settling (856 nA at ss_hot) and the injection ratio (1.81 at ss_hot) at W/L 40, and the injection ratio at ss_cold (2.35) at W/L 120
     - The follower's Vgs sets ``ain``. Hot and at 50 uA the input devices left saturation. At ss_cold and 150 uA the output cascode's gate reached its floor, so ``aout`` stayed 78 mV over ``ain``, a gain error that both copies of the injection bench carry. An nfet_01v8's Vgs spreads over the corners by about half as much as the mirror's Vsg.
     - Not kept. The gate drive stays the PMOS sense stage, whose threshold tracks the mirror's.
   * - The injection ratio at ss_hot fell to 3.11 with the output cascode's amplifier at a quarter of its width
     - The amplifier's lower current slows the output cascode's loop, and the read's residue grows with the step from the keep-alive level.
     - The amplifier has three quarters of its width, at the current density of the sense stage.
   * - Noise at 125 C read 116.3 nA at ff_hot with 151.2 uA into the pin, against 100 nA (commit a44b21c)
     - Both parts grow with the held current, the sampled part with g_mf to 73.4 nA and the read part with the mirror's and the memory's g_m to 89.9 nA. The noise bench held its source at 100 uA, which puts 93.8 uA into the pin.
     - None kept. The core's sampled part leaves the read part 67.8 nA, and a read path that narrow costs the injection ratio at ss_hot and settling. A row of the project's own holds the noise at the top of the range, and ``runs/top_of_range_attempts.md`` gives the attempts and the bound.
   * - The injection ratio at ss_hot fell to 3.30 with 3.2 pF on ``out``
     - A slower read leaves more of the step from the keep-alive level in the held value, and that residue grows with the step, which both copies of the injection bench carry.
     - Not kept. ``out`` carries 2.2 pF, where the ratio is 8.73 at ss_hot.
   * - Settling at ss_hot read 316 nA with 3.9 pF on ``out``
     - The step down from 150 to 50 uA relaxes through the load's diode at 50 uA, and its tail from phase 1 reaches the read.
     - Not kept, as above.
   * - The README and the datasheet gave power with 150.3 uA held as missed at 1.570 mW and settling as 133 nA at ff_hot after the output mirror's change
     - Both came from the CI run of commit ae83fbd, on the circuit of commit cf45229, and the change of commit c04e0ae moved power and settling with no whole run behind the documents.
     - Both take the CI run of commit 0393198, on the circuit of commit c04e0ae.
