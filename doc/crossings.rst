Crossings of the specification's ranges
=======================================

The four sign-off corners pair slow process with typical passives and fast process with typical passives, and the fast corner is hot. We ran the whole cell once outside CI at the crossings that they leave out, with the drawn and extracted core. The corners are in ``runs/crossings.toml``, which includes ``signoff/pacsi.toml`` and adds them, and each bench ran as ``signoff sim runs/crossings.toml BENCH --corner CROSSING`` at commit cd468d1, in a run folder of its own. Injection has its row at typical and slow process only, so it did not run at fast and cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold_low_passives
     - ss, 1.71 V, -40 C, low resistors and capacitors
   * - ss_hot_low_passives
     - ss, 1.71 V, 125 C, low resistors and capacitors
   * - ff_hot_high_passives
     - ff, 1.89 V, 125 C, high resistors and capacitors
   * - ff_cold
     - ff, 1.89 V, -40 C, typical passives

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_low_passives
     - ss_hot_low_passives
     - ff_hot_high_passives
     - ff_cold
   * - Epsilon (10 to 25 ns)
     - 13.1 ns
     - 11.8 ns
     - 15.5 ns
     - 12.6 ns
   * - Held minus input, full-range sine (2 uA at most)
     - 1.36 uA
     - 0.83 uA
     - 0.86 uA
     - 1.45 uA
   * - Power (1.3 mW at most)
     - 0.93 mW
     - 1.02 mW
     - 1.17 mW
     - 1.08 mW
   * - Settling at 10 MS/s (200 nA at most)
     - 65 nA
     - 140 nA
     - 124 nA
     - 66 nA
   * - THD (-50 dBc at most)
     - -64.9 dBc
     - -66.2 dBc
     - -62.8 dBc
     - -64.9 dBc
   * - Injection ratio (5 at least)
     - 5.26
     - 7.31
     - 10.8
     - not run
   * - Headroom of ``sum`` and of the cascode
     - not run
     - not run
     - not run
     - 0.671 V and 0.106 V
   * - Phase margins, boost, bias and mirror
     - not run
     - not run
     - not run
     - 72.8, 76.3 and 52.6 deg

Every row is met at every crossing. Two are within 10 % of their limits, the injection ratio of 5.26 at slow process, cold and low passives, where the fine gate's MIM capacitor is at its low end, and the cascode's Vds of 0.106 V at fast and cold. Neither became a row of the project's own, because both hold. We did not look further into the causes. Settling at 20 MS/s is a stretch row and is missed at every crossing, as at the corners.

Before the generator took its ramp currents from the reference, a hand run of the first cut's generator alone at fast process, 1.89 V and -40 C gave an epsilon of 8.2 ns. That crossing is now the row generator_epsilon_fast_cold.
