Design review
=============

The plan was reviewed once before design work began, by reviewers who had no part in it and worked only from the specification and the plan. A second set of cases came later from a reading of the plan. Each line below gives the failing case, its severity, the fix, and the bench or row that covers it. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold a diode-connected PMOS mirror input puts ``hold`` near 0.3 to 0.45 V, under ``drain``, so the memory cascode turns off and the held current moves by several uA.
     - serious
     - The mirror input is regulated. An amplifier drives the PMOS gates so that ``hold`` sits at ``vref``, an lvt replica of the sampling voltage.
     - op bench at every corner, function row at every corner, pm_mirror
   * - 2
     - A narrow minimum-length switch on ``sum`` has no gate drive at ss_cold, so the fine loop cannot settle within epsilon.
     - serious
     - ``sum`` stays under 0.75 V at ss_cold and no switch is narrower than 2 um.
     - op bench (switch_drive), settling at ss_cold
   * - 3
     - Closing S_in and the keep-alive before the read lets 100 uA and the 0.5 pF of ``in`` reach ``hold`` while it is read.
     - serious
     - The read is at the fall of p2. S_in and the keep-alive close after it, and p2d keeps the dump diode on ``in`` through both gaps.
     - clkgen bench (edge gaps), thd and settling at every corner
   * - 4
     - A settling bench that compares a step with a repeated level cannot see a tail that is the same in every period.
     - serious
     - The reference is the same input level held in a period stretched to 0.5 us.
     - settling row, and a unit test in which a synthetic slow tail is caught
   * - 5
     - A linear output-side error shared by both copies hides the injection ratio.
     - serious
     - The output side is budgeted at 20 nA, and errors shared by both copies must spread under 40 nA.
     - injection row at tt, ss_cold and ss_hot
   * - 6
     - Integrating ``v(sum)`` leaves out the sampled kT/C of Sf on the fine gate.
     - serious
     - ``v(gf)`` is integrated from 100 kHz to 100 GHz and scaled by g_mf, and cap_mim_m3_1 is added on ``gf``.
     - noise row at 125 C, and a unit test of the integral on an RC with a known kT/C
   * - 7
     - Mirror devices of 50 um2 miss the offset row.
     - serious
     - Each mirror main device has 110 um2 or more at about 0.2 V overdrive, and both sides are regulated to the same Vsd.
     - offset row, 30 seeded samples
   * - 8
     - The fine loop's tracking lag sets THD at tt, and a coarse simulator tolerance leaves a numerical floor.
     - serious
     - The model carries the fine time constant against current. thd and injection run at reltol = 1e-6 and vntol = 1e-7.
     - thd row, model_thd (pending until the model exists)
   * - 9
     - The first CPU estimate left out half of a CI run, and a core fault patched into the schematic is not seen once the core is drawn.
     - minor
     - The CPU table was restated, and core faults will patch the layout script once it exists.
     - CI run time in each landing's note, faults check
   * - 10
     - A full-span step in the gap before phase 1 left the sense mirror open.
     - minor
     - p2d keeps the dump diode on ``in`` until after p1 rises.
     - settling at every corner

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The noise row counted only the noise sampled on the fine gate. Noise added during the read by the output mirror, J and the memory reaches the load too, and at 125 C it can add 50 nA or more.
     - serious
     - A second .noise run in the read state, with the memory gates held, gives the output current noise into the load. It is added in rms to the sampled part.
     - noise row (noise bench, read part)
   * - 12
     - ``out`` is valid only until p2 falls, an edge that a following stage cannot see. A second cell on the inverted clock would sample after the first had let go.
     - serious
     - The generator keeps p2 high at least 1 ns past the p1 fall of a cell on the inverted clock, and every bench reads the held value at that instant, the next clock rise plus the delay from a clock fall to the p1 fall.
     - clkgen bench (read_margin_ns), function, thd and settling read at that instant

Changes since the plan
----------------------

The output mirror's input is not the amplifier-driven PMOS input of the plan. An nfet_01v8 of the plan's ``hold`` amplifier could not sit on a tail at ``vref``, so ``hold`` is now the source of a common-gate nfet_01v8 whose gate the hold amplifier drives, and the PMOS gate loop senses the input device's drain (``ain``) and integrates on it. The loops keep their names (``vmg``, ``vcin``, ``vcout``) and their phase margins are rows.

This change then had a review of its own, by a reviewer who had no part in the design and read only the specification, the plan and the block's netlist. The reviewer worked by hand calculation and by runs of the block alone with an ideal sink for the memory at every corner and at ff at -40 C and at 1.71 V. Nothing was run at the level of the whole cell in that review, and noise from ``vref`` and ``vbn`` was not counted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - In the read state the mirror alone puts 240 to 330 nA rms into the load at 125 C, 90% of it at 100 MHz from the gate loop's fold, doubler and level shift, passed above the loop's crossover.
     - serious
     - None yet. A low-pass on the output gates halved the read part but broke settling, and a quieter gate drive is the next step.
     - noise row (pending, with its attempts recorded)
   * - 14
     - The output side takes 29 nA of the settling budget at ff_hot and ss_hot, against its 20 nA share, because the gate loop's crossover falls to 22 MHz at 50 uA.
     - minor
     - None. The settling row holds (158 nA at worst), since the budget keeps 100 nA of margin.
     - settling row at every corner
   * - 15
     - The mirror alone gives mean plus 3 sigma of 3.2 uA of offset in 30 seeded samples, against the plan's 2.4 uA share.
     - minor
     - None. The whole cell's offset row holds at 3.33 uA, with little margin.
     - offset row
   * - 16
     - A read after ``hold`` has been open for 200 ns misses by up to 250 nA, because the mirror has fallen to no current.
     - minor
     - The generator keeps ``hold`` open only for the 0.2 to 0.7 ns gaps between p2 and p2b, which the block recovers from.
     - generator rows generator_gap_p2_p2b and generator_gap_p2_p2b_rise
   * - 17
     - The block draws 184 to 233 uA beyond its main devices, against the plan's 60 uA for all amplifiers.
     - minor
     - None. The power row holds at 1.04 mW.
     - power row
   * - 18
     - At ss_cold and 150 uA the hold amplifier's load leaves saturation (vdd - vcin is 0.175 V), so ``hold`` sits 13 to 18 mV under ``vref``.
     - minor
     - The load pair is 8/1 (entry 23).
     - op bench, headroom rows

Corners, the core's noise share and the drawn core
--------------------------------------------------

The first cut met every binding row at the four corners except noise. Before the core was drawn we looked again at the generator over the specification's ranges, the core's share of the noise, the margins, the crossings that the corners leave out, the amplifiers near the edge of saturation and the README's first command. The figures below come from the CI run of commit cd468d1 on a clean clone, with the core drawn and extracted, unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Epsilon ran from 8.2 ns at ff, 1.89 V and -40 C to 23.7 ns at ss_hot, and at 20 MS/s there was no phase 1 at ss_hot, because a starved nfet set the ramp currents.
     - serious
     - The ramps take their current from copies of the vbn master, so from the 10 uA reference, through a low-pass filter. Epsilon is 11.9 to 16.8 ns over the corners and 12.6 ns at fast and cold, and every phase exists at 20 MS/s.
     - generator rows, generator_epsilon_fast_cold and the generator rows at 20 MS/s
   * - 20
     - The sampled part of the noise was 115 to 126 nA at 125 C, against a share of 55 nA.
     - serious
     - The reference devices are 8/8 for their flicker noise, 6 pF holds ``vbp``, J's cascode has its own well, and the fine memory keeps C_gf / g_mf at 2.2 ns. The sampled part is now 78 to 87 nA. Most of it is the memory's own channel noise, which only a lower g_m/I of the memory would reduce, and the headroom at ss_cold leaves no room for that (``sum`` at 0.715 V against 0.75 V).
     - noise row (pending), attempt 4 in the noise record under ``runs/``
   * - 21
     - The resizing and the drawn core could have eaten the margins of the binding rows.
     - serious
     - Settling is 149 nA (158 nA before), THD -63.2 dBc (-62.5 dBc before) and the injection ratio 5.81 at ss_cold and 6.37 at ss_hot (5.44 at ss_hot before). Offset is -3.46 uA (-3.33 uA before) and power 1.045 mW (1.04 mW before), so these two did not keep their margins exactly. The offset figure is a three-sigma estimate from 30 samples, whose sigma alone is uncertain by about 13 %.
     - every binding row at every corner, on the extracted core
   * - 22
     - Passives against transistors and the whole cell at fast and cold had not been run.
     - minor
     - Run once outside CI, with every row met (``doc/crossings.rst``). The injection ratio at ss, -40 C and low passives is 5.26.
     - ``runs/crossings.toml``
   * - 23
     - The hold amplifier's load left saturation at ss_cold (entry 18), and J's cascode amplifier output ``vcb`` sat at 0.106 V at ff_hot.
     - minor
     - The hold amplifier's load pair is 8/1, which gave a hold-loop gain of 26.7 dB and ``hold`` within 9 mV of ``vref`` at ss_cold in hand runs of the stability and op benches at commit 7e43ca4. J's cascode sits in its own well on ``aj``, with no body effect, and ``vcb`` is 0.265 V at ff_hot.
     - op bench, pm_mirror and pm_bias
   * - 24
     - ``make sim`` failed on a fresh clone and plotted an older run in a used one.
     - minor
     - ``make sim`` names its run folder and plots from it, and CI runs it on every clean clone beside ``make test``.
     - ``.ci/run``

The quieter read path and the model
-----------------------------------

The read path was redesigned for the noise row, and the change had a review of its own by a reviewer who had no part in it and read only the specification, the plan and the output mirror's netlist with its fixture. The reviewer ran the op, settling, stability, function, THD and noise benches one at a time at the corners named below, on a clone of commit b385239. The injection and offset benches and any extraction of the mirror were not run in that review. The injection entry came from the CI run of commit b385239.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The read part stays at 127 to 144 nA against its share of 75 nA. At ss_hot the gate drive gives 94 nA of it, led by the level shift's bias (45.9 nA), the fold's copy xmg (41.7 nA) and the level shift (40.3 nA), since the sense fingers' g_m over the level shift's multiplies the bias noise by about three.
     - serious
     - None in this change. The 1.5 pF on ``out`` took the row at ss_hot from 216 to 149 nA, and a level shift at three times its current and width gave 143 nA. The floor analysis of the noise record puts the row at 110 nA or more at ff_hot with this core, so the row stays pending.
     - noise row (pending), attempts 5 to 10 under ``runs/``
   * - 26
     - With the fold at a lower g_m/I, the one fold finger xmnout in the output cascode's amplifier sat 34 mV above its Vdsat at ss_cold and 150 uA, so ``aout`` settled 24.5 mV above ``ain``. The two-step cell's error gained a slope, and the injection ratio fell to 4.26 at ss_hot and 4.62 at ss_cold.
     - serious
     - The output cascode is a pfet_01v8_lvt, so ``vcout`` sits higher. In the CI run of commit b832fdc the ratio is 7.61 at ss_hot, its worst corner, and held minus input at ss_cold fell from 1.32 to 0.74 uA in a hand run of the function bench on the same circuit.
     - injection row, function row at every corner
   * - 27
     - The 1.5 pF on ``out`` spends settling margin. At ss_hot a read of 50 uA leaves about 110 nA at the read instant, and the row reads 165 nA (CI run of commit b832fdc), against 141 nA without the capacitor in the review's hand run.
     - minor
     - Kept, since the row holds with 35 nA to spare and the capacitor buys 67 nA of noise at ss_hot. The margin must also cover the mirror's wiring once it is drawn.
     - settling row at every corner and at ff_hot and 1.71 V
   * - 28
     - With the fine capacitor left out, the model's THD moves 3.4 dB away from the transistors', while on the design the two agree within 1 dB at 1.09 and 2.03 MHz. The model misses a distortion mechanism that the fine memory's time constant hides.
     - minor
     - Open. It is a design failure note, and the model's row is judged on the design at typical.
     - model_thd, model_injection and the fine_capacitor fault

The quieter cell
----------------

A review of commit 7c932c5, by one reviewer who had no part in the design and worked by reading and hand calculation, gave findings 11 to 17 of the plan's review, and its issue asked for two more repairs, the hold-mode feedthrough and the fine memory's comments. Entries 29 to 37 answer them in that order. Figures named as hand runs come from ``signoff sim`` runs of the commit named, one bench at one corner, with the core drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The noise bench read the held current at the load's diode, and the other benches at ``out``, which also carries the load capacitance's current and settles first. At ss_hot settling read 175.6 nA at the diode against 165.4 nA at ``out``.
     - serious
     - Every bench, the model's fit and the datasheet's plots read ``i(vdiode)``, the current that the comparator copies.
     - every row at every corner
   * - 30
     - The output cascode xmcout was a pfet_01v8_lvt, outside the specification's device list, and hid that the one fold finger xmnout left saturation at ss_cold.
     - serious
     - xmcout is a pfet_01v8 of 0.15 um, whose threshold is about 0.17 V lower than at 0.5 um, so ``vcout`` keeps xmnout saturated. A unit test reads every cell and fails on a model outside the list, or on a low-threshold device that is not the memory, its cascode or a replica of a memory finger.
     - ``tests/test_devices.py``, injection row at every corner
   * - 31
     - J sat at the edge of triode at ss_cold, 0.185 V across it against about 0.2 V of overdrive.
     - serious
     - J's follower and amplifier are four and three times wider, so ``aj`` regulates lower. J keeps 0.108 V over its Vdsat at ss_cold and 50 uA (hand run of commit c4a93a2, build/x13_op), and the op bench prints the margin from a bench copy of one J finger.
     - row ``j_headroom`` at every corner, the operating points
   * - 32
     - On the extracted core a full-span input change on phase 2 moved the held current by about 80 nA at tt. Extraction coupled ``in`` and ``dump`` to ``gc`` across one island gap and between neighbouring rows, and 0.14 fF of it moved the held current by 50 nA.
     - serious
     - The dump switch stands farthest from the held switches, the dump diodes a row away from the memory, and the tracks of ``in`` and ``dump`` farthest from the held tracks. The layout script asserts the separation. The shift is 2.5 to 4.4 nA at the four corners (hand runs of commit d68b5cb, build/x11_feedthrough_*).
     - row ``hold_feedthrough`` from the feedthrough bench at every corner
   * - 33
     - The fine memory's comment gave C_gf / g_mf as 2.2 ns under epsilon / 5, while the model's fit gave 3.04 ns, and the plan's bound R_on(Sf) C_gf of 0.5 ns had grown to about 2 ns at ss_cold unrecorded.
     - minor
     - The comment now gives C_gf / g_mf (4.9 ns at mid-scale and 125 C) and the fit's whole loop, 6.4 ns at tt and 6.6 to 10.9 ns at ss_cold, with the sense mirror's capacitance and R_on(Sf) C_gf of about 3 ns inside it (hand runs of the model_fit bench on the working tree of commit 3c7707f, build/f_model_fit_tt and build/f_model_fit_ss_cold). The bound that holds is on the whole loop against epsilon, and the injection row is its check.
     - injection row at every corner, the model's injection row
   * - 34
     - The noise record's floor counted the white part below 10 MHz twice, and J = 100 uA, which the input never needs, doubled the memory's current, g_m and noise.
     - serious
     - J is 30 uA, the memory W/L 25 at 1.5 um, the fine capacitor 1.0 pF, and the output mirror's level shifts are bypassed above about 3 MHz with its ``vmg`` diode at 1.7 times the output current. The floor is redone against J and the memory's g_m/I in the noise record, which gives attempts 11 to 14. The row now meets at every corner, 78.4 to 90.4 nA in the CI run of commit 445629b.
     - noise row at every corner, ``runs/noise_attempts.md``
   * - 35
     - The crossings and the operating points described older circuits, and the mirror's phase margin at ff and -40 C had never run.
     - serious
     - Both are regenerated from the circuit of commit 3c7707f, every bench at every crossing.
     - ``doc/crossings.rst``, ``doc/operating_points.rst``
   * - 36
     - THD was judged without noise, while one record of 64 samples at 125 C carries noise in the harmonic bins.
     - minor
     - The datasheet gives THD with the noise of one such record beside the noiseless figure, and the budget takes its noise at 125 C.
     - the datasheet
   * - 37
     - CI took 2023 s, half of it in faults, since coarse_phase reran the injection bench at three corners.
     - minor
     - coarse_phase is judged by the typical function row, and fine_capacitor by the model's injection row from a fit-only bench. The injection bench and the model's staircase take two periods a level.
     - the CI wall time in the README

The faster fine loop
--------------------

A reviewer who had no part in the design read the specification, the plan, every cell, bench and document of commit 68dbd7c and worked by reading and hand calculation. Findings 38 and 39 were then measured with copies of the THD bench and of the op bench, and findings 40 to 44 were checked by reading the decks. The figures of the fixes come from ``signoff sim`` hand runs of single benches on the circuit of commit cf45229, with the core drawn and extracted, and ``runs/speed_attempts.md`` holds every attempt on the way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - THD at tt read -56.1 dBc at 1.094 MHz and -72.8 dBc at 156.25 kHz with the same amplitude. The held value lags the input by about the fine loop's time constant, which had doubled to about 6 ns with the noise redesign, and the lag falls as the memory's current rises, so a sine's lag carries harmonics in proportion to its slope. The budget booked this as settling, since its deck stretched the clock and the sine together.
     - serious
     - The fine memory takes two of the five finger groups, C_gf is 0.9 pF, and a dummy of 2.25/0.5 on ``gf``, driven by p2d, takes back Sf's charge, so the injection ratio holds with the smaller capacitor. The lag at tt is 2.89 ns at most and changes by 0.43 ns from 75 to 125 uA, and THD at tt reads -59.07 dBc. The budget measures the lag apart from settling with a staircase of the THD bench's levels at the nominal clock and stretched twofold.
     - thd at every corner, thd_156khz at tt, aperture_delay and aperture_change at every corner, ``doc/budget.rst``
   * - 39
     - At ss_cold with 150 uA of input Sf and Sc kept 49 mV of overdrive (R_on of Sf 3.5 kOhm), against the 0.1 V of the headroom budget. The row on ``sum`` passed, because the body effect raises the switches' threshold to 0.93 V, and the op bench printed only vdd - ``sum``.
     - serious
     - The op bench reads each switch's Vgs - Vth from a bench copy whose gate is on the switch's phase and whose ends sit at ``sum``. Sc and Sf are 0.5 um long, where the threshold is 70 mV under that at 0.15 um, so the least overdrive is 0.117 V, with ``sum`` unchanged.
     - switch_overdrive at every corner, settling and injection at ss_cold
   * - 40
     - The settling bench's step down landed on phase 2 of the stretched period, about 113 ns before the reference of the step up was read, so hold feedthrough landed on that reference.
     - minor
     - The level of the step up is held for one more period at the bench clock, so no input change lies between a step's sample and the read of its reference, and the post checks this against the source's own current in the record.
     - settling at every corner
   * - 41
     - The failure note on the fine loop's slower time constant at ss_cold and 180 uA named the fixture's sense mirror near its headroom, but the fixture is a Norton source with no compliance.
     - minor
     - The note gives the cause of finding 39, the switches' lost overdrive at the top of the range, and its fix.
     - design failure notes
   * - 42
     - Power was averaged from 2 to 5 us while the sine starts at 1.6 us with a 3.2 us period, so part of its upper half was left out.
     - minor
     - The window runs from 1.6 to 4.8 us, one whole input cycle.
     - power at tt
   * - 43
     - The feedthrough bench stepped the input by 50 uA from mid-scale and called it a full span, while the span is 100 uA.
     - minor
     - The input steps from 50 to 150 uA and from 150 to 50 uA, each against a flat run at its starting level, and the post refuses a step short of the span.
     - hold_feedthrough at every corner
   * - 44
     - ngspice's wrdata printed time to 11 digits, so a record with steps closer than that near a breakpoint repeated a time, the reader rightly refused it, and a row read "not measured" for a sound circuit.
     - minor
     - Every deck sets numdgt to 15 before its wrdata, which prints 16 digits. The reader stays strict.
     - every bench that writes a record
   * - 45
     - Power was judged over a sine averaging 93.4 uA into the pin. With 150.3 uA held it read 1.570 mW at tt.
     - serious
     - Keep-alive at 50 uA, the output cascode's amplifier at three quarters: 1.271 mW.
     - power_top at tt
   * - 46
     - Noise was judged with 93.8 uA into the pin. With 151.2 uA it read 116.3 nA at ff_hot.
     - serious
     - None kept, since a narrower read path costs the injection ratio at ss_hot and settling.
     - noise_top, pending
   * - 47
     - The README and datasheet still gave the circuit before the output mirror's change, power held high as missed and settling 133 nA.
     - minor
     - Both take the CI run of commit 0393198.
     - make datasheet
