# Noise row, recorded attempts

The noise row limits the output noise at 125 C to 100 nA rms, as an estimate from .noise. Each attempt below was run with `signoff sim signoff/pacsi.toml noise --corner tt` (at 125 C) and, where the change could move settling, `signoff sim signoff/pacsi.toml settling --corner ss_cold`, on the schematic.

| Attempt | Change | Sampled part | Read part | Total | Settling at ss_cold | Outcome |
|---|---|---|---|---|---|---|
| 1 | the first cut, CI run of commit 905dde2 (tt; other corners 281 to 301 nA) | 126 nA | 266 nA | 292 nA | 158 nA | missed |
| 2 | low-pass on the output devices' gates: an nfet_01v8 of W/L 10 with its gate at vdd, 10 pF of cap_mim_m3_1 to vdd | 121 nA | 117 nA | 168 nA | 1188 nA | missed, and settling broken, not kept |
| 3 | as attempt 2 with W/L 30 | 121 nA | 140 nA | 185 nA | 5291 nA | missed, and settling broken, not kept |
| 4a | the core sized against its sampled part: reference devices 8/8, J's cascode in its own well, the fine memory 7.5/1 with 0.58 pF, and 12 pF on `vbp` (hand run of the working tree before commit eb5db16) | 78.6 nA | 250.6 nA | 262.7 nA | 4.5 nA | missed; the function row missed by 7.06 uA at tt, because `vbp` came up too late, so not kept |
| 4 | as 4a with 6 pF on `vbp` and the fine memory 9/1 with 0.68 pF, on the extracted core (CI run of commit cd468d1; 77.7 nA and 244 nA at ss_cold and ss_hot, 87.2 nA and 259 nA at ff_hot) | 82.7 nA | 251.7 nA | 265.0 nA | 51 nA (149 nA at ss_hot, the worst corner) | missed, kept |

Most of the read part comes from the devices that drive the mirror gate `vmg` (the fold mirror, the current doubler, the level shift and the `vmg` diode). Above the gate loop's crossover their noise reaches the output device, and the load passes it up to its 220 MHz pole. Filtering the output gates alone removes half of it but lags the output behind the input side, which breaks settling. The sampled part alone, 115 to 126 nA, is over the limit too, and about half of it is the memory's flicker noise from 100 kHz up, which the integral of the plan counts in full. Neither part is shown out of reach: the next attempts are a lower-noise gate drive for the mirror and more capacitance on the fine gate.

Attempt 4 is the core's share, sized before the core was drawn. The sampled part fell from 115 to 126 nA to 78 to 87 nA but stays over its 55 nA share. In the breakdown of the CI run at tt, the ten memory fingers give 20.4 nA each, 65 nA together, nearly all of it channel thermal noise, then one switch with 17.4 nA and the fingers of the reference devices with 15 to 16 nA each (extraction renumbers the devices, so the breakdown names them x1, x2 and so on). For the white part the sampled noise goes as kT (gamma sum(g_m) + g_mf) / tau_f, and tau_f is already at about epsilon / 5. What is left is a lower g_m/I of the memory, which needs more Vgs, while `sum` already sits at 0.715 V against its 0.75 V row at ss_cold. In hand runs at tt on the schematic of the same working tree, with 0, 4 and 6 pF on `vbp`, the sampled part was 108.6, 88.4 and 85.7 nA. The read part is the next issue's.

## Attempts on the read path

From attempt 5 the noise bench reads the read part as the current that the comparator copies, v(load) over the diode's resistance with the real diode and 0.5 pF, and leaves out the diode's own noise device by device. A network that the cell puts on `out` is then seen. On the first cut's output mirror this measure gives a read part of 247.1 nA at tt, where the former one gave 251.7 nA (`signoff sim signoff/pacsi.toml noise --corner tt --out build/b_n_tt`, commit 2a21515 with the mirror of commit ceb9fe6). Attempts 5 to 9 are hand runs of the working tree on commit 2a21515, each with `signoff sim signoff/pacsi.toml BENCH --corner CORNER --out build/FOLDER`, or with a copy of the noise bench in build/scratch that swaps the mirror for a variant with ideal parts. The read part is given at tt, at ss (ss_cold and ss_hot run the row at the same 125 C and supply, so their figures are equal) and at ff_hot, settling at ss_hot, and the phase margin of the mirror's loops at ff_hot.

| Attempt | Change | Read part tt / ss / ff_hot | Settling at ss_hot | Mirror phase margin | Outcome |
|---|---|---|---|---|---|
| 5 | low-pass on the output devices' gates from kit parts, a res_high_po of 410 Ohm and 10.1 pF of MIM to vdd (4.1 ns), and 1 pF on `out` | not run; with ideal parts and no capacitor on `out`, 125, 120 and 115 nA at tt for 3, 4 and 5 ns (build/scratch) | 6425 nA (its folder was reused by attempt 7) | not run | not kept |
| 6 | a capacitor on `out` alone | with an ideal capacitor, 181, 144 and 121 nA at tt for 1, 2 and 3 pF (build/scratch) | 333 nA with 2 pF of MIM (build/co2_s_sshot) | not run | not kept |
| 7 | the fold copied once into the `vmg` drive (fold 3/1.5, xmg 12/1.5, sense 7/1), the level shift at 20 uA, 1 pF on `out` | 144.8 nA at tt (build/a5_n_tt); 165.6 nA with 0.5 pF (build/a5h_n_tt) | 190 nA (build/a5_s_sshot); 176 nA with 0.5 pF (build/a5h_s_sshot) | 53.7 deg (build/a5_st_ffhot) | superseded |
| 8 | as 7 with 1.9 pF on `ain` and 1.5 pF on `out` | 134.5 / 124.7 / 144.5 nA (build/a7_n_*) | 168 nA (build/g_21.6_27.4_s_sshot) | 45.3 deg (build/a7_st_ffhot) | not kept, the margin within 1 % of its row |
| 9 | as 8 with a sense of 3.5/0.5, committed as 1439cf2 | 125.4 / 116.5 / 134.6 nA (build/a10_n_*) | 172 nA (build/a10_s_sshot) | 54.6 deg (build/a10_st_ffhot) | not kept: held minus input 2.40 uA at ss_cold (build/f_function_sscold) |
| 10 | the fold copied once at W/L 3.5 (3.5/1, xmg 14/1), a sense of 5/0.7, the level shift at 10 uA, 2.2 pF on `ain`, 1.5 pF on `out`, commit bd9d8d7 | 135.4 / 127.0 / 144.1 nA (build/final_noise_*) | 164.7 nA (build/final_settling_ss_hot) | 52.5 deg (build/final_stability_ff_hot) | missed, kept |

With attempt 10 the row reads 158.6 nA at tt, 148.9 nA at ss_cold and ss_hot and 168.4 nA at ff_hot, against 256 to 273 nA before. The sampled part is unchanged, 77.7 to 87.2 nA. In runs of the same commit, settling is 50.3 nA at ss_cold, 112.9 nA at ff_hot and 122.8 nA at ff_hot and 1.71 V, held minus input 1.00 uA at tt and 1.32 uA at ss_cold, power 1.164 mW at tt, THD -63.5 dBc at tt and -62.2 dBc at ss_cold, and the offset -3.47 uA at tt over 30 seeded samples (build/final_*).

Side runs explain the choices. In attempt 5 the 10 pF loads `vmg` through the 410 Ohm, well under the 1.2 kOhm of the `vmg` diode, so the gate loop's closed-loop response peaked by 1.34 at 16 MHz in a hand ac run. A resistor large enough to leave `vmg` alone, 4 kOhm with 1 pF for 4 ns, puts a kT/C of about 70 uV on the gates, which the output devices' 0.9 mS turn into about 60 nA. On `ain`, 3.7 and 5.0 pF gave read parts of 138 and 135 nA at tt in hand runs but settling of 373 and 1167 nA at ss_hot (build/ca30.6_s_sshot, build/ca35.4_s_sshot), and a 2 kOhm res_high_po in series with the `ain` capacitors gave 113.5 nA at tt (build/z1_n_tt) but 410 nA of settling (build/z1_s_sshot). Held minus input at ss_cold, whose row allows 2 uA and which read 1.19 uA on the first cut, took 1.19 uA with 1.5 pF on `out` alone (in a second copy of the working tree, since removed), 1.75 uA with the sizes of attempt 8 and no capacitor (build/fC_function_sscold), 1.24 uA with the fold at W/L 3.5, a 7/1 sense and the level shift back at 10 uA (build/fF1_function_sscold) and 1.32 uA in attempt 10 (build/final_function_ss_cold).

### The floor

In attempt 10 at tt the read part's devices add to 135 nA. The core's devices give 76 nA of it (82 nA at ff_hot), most of it the memory fingers' channel noise during the read, and the mirror's listed devices 111 nA: the level shift's bias 49 nA, the fold 45 nA, its copy xmg 44 nA, the level shift 43 nA, the output devices 34 nA, the `vmg` diode 30 nA, the input devices 29 nA and the sense 27 nA. Whatever current noise reaches `vmg` goes to the output above the gate loop's crossover at about the ratio of the output devices' g_m to the `vmg` diode's, which is fixed near one by their currents, so the drive's noise has a floor of about the diode's own noise over the band from the crossover to the `vmg` pole. Settling sets that band. A larger capacitance on `ain` lowers the crossover and slows the read past 200 nA at ss_hot, and a capacitance on `out` past 1.5 pF slows the diode at 50 uA and ss_hot.

The core's share alone is out of reach of the read path. In a hand run on the first cut (build/scratch), the core's density in the read part was about 10 pA per root hertz at 10 MHz, and its part from 100 kHz to 10 MHz, mostly flicker, 46 nA. We take 9.5 pA per root hertz for its white part. Two equal poles that settle a 50 uA step to 30 nA in the 45 ns of the read have 4.7 ns each and a noise bandwidth of 27 MHz, which passes 49 nA of the white part, so the core alone gives at least 67 nA of read part. With the sampled part at 87 nA at ff_hot, the row would read at least 110 nA there with a noiseless mirror. The row stays missed with its best figure, 168.4 nA at ff_hot. One fact bears on the estimate itself. The memory fingers give to both parts, and for noise well below the sample rate the noise that they leave on the held gates at sampling and the noise that they add during the read are nearly the same and cancel in the output, which two separate .noise states cannot show.

In the CI run of commit b385239 on a clean clone, attempt 10 read 158.6 nA at tt, 148.9 nA at ss_cold and ss_hot and 168.4 nA at ff_hot, as in the hand runs, but it cost the injection row (4.26 at ss_hot, 4.62 at ss_cold). The output cascode xmcout then became a pfet_01v8_lvt, which brought the ratio back without moving the noise (158.6 nA at tt in `signoff sim signoff/pacsi.toml noise --corner tt --out build/fix_noise_tt`, 168.4 nA at ff_hot in a copy of the working tree). The design failures explain it.

## Attempts on the cell's bias

From attempt 11 the settling bench reads the held current at the load's diode, as the noise bench does, and every figure below is read there. Attempt 11 was run at commit d68b5cb with the core drawn and extracted (`signoff sim signoff/pacsi.toml BENCH --corner CORNER --out build/x11_BENCH_CORNER`), and on the schematic of its parent 4345bae where the folder starts with a11 or w11. The sampled and read parts are given at tt, at ss (ss_cold and ss_hot run the row at the same 125 C and supply, so we ran ss_hot) and at ff_hot.

| Attempt | Change | Sampled part tt / ss / ff_hot | Read part tt / ss / ff_hot | Total tt / ss / ff_hot | Settling at ss_hot | Mirror phase margin at ff_hot | Outcome |
|---|---|---|---|---|---|---|---|
| 11 | J at 30 uA in three fingers, the `vref` replica at 13 uA, the memory at W/L 25 in fingers of 3.8/1.5, the fine capacitor 0.83 pF, J's follower and amplifier four and three times wider, the boost amplifier at 24 fingers, the dump diodes four memory finger groups | 43.2 / 40.7 / 45.5 nA | 123.5 / 116.6 / 130.8 nA | 130.9 / 123.5 / 138.4 nA | 202.1 nA extracted, 176.6 nA on the schematic (build/a11_settling_ss_hot) | 52.6 deg (build/x11_stability_ff_hot) | missed; the sampled part met its share |

In attempt 11 `sum` reads 0.728 V at ss_cold and 150 uA, the cascode keeps 0.111 V at 50 uA and J keeps 0.108 V over its Vdsat (op runs at the four corners in a copy of the working tree with the same sizes), and the injection ratio is 7.9 at ss_cold and 8.1 at ss_hot on the schematic with memory fingers of 4/1.5 (build/w11b_injection_*). Power at tt fell from 1.167 to 1.02 mW. With J at 30 uA a wider memory would bring `sum` down, but the Vgs step from 80 to 180 uA grows as J falls, so `sum` at 150 uA and the cascode's Vds at 50 uA now bound the memory's W/L from both sides. Fingers of 4/1.5 put the cascode at 0.094 V, and fingers of 3.3/1.5 put `sum` at 0.745 V. The boost amplifier's four more fingers put `drain` 7 mV lower, which gives both rows their margin. The wider amplifier loads `drain`, and the boost's phase margin at ff_hot fell to 62.6 deg on the schematic. On the extracted core, whose `vcg` wiring adds to the 20 fF, it is 68.1 deg. A 26 fF capacitor gave 64.0 deg on the schematic, but on the extracted core it slowed the cascode after a step up, whose settling read 196 nA against 173 nA with 20 fF.

### The floor against J and the memory's g_m/I

The record's earlier floor took the core's part from 100 kHz to 10 MHz and then the white part over the read's whole noise bandwidth, so the white part below 10 MHz was counted twice. Counted once, the memory's parts follow from its total g_m, that is from g_m/I times the memory's current J + I_in. The read part of the memory goes as the square root of its g_m over a fixed read bandwidth. Its sampled part goes as kT gamma sum(g_m) / tau_f with tau_f = C_gf / g_mf, so as the g_m itself over the square root of C_gf. Runs on the schematic at tt and 125 C bear both laws out. At commit 3a021ec (J = 100 uA, g_m/I of the fine memory 8.4 per volt) the ten memory fingers gave 66.4 nA sampled and 58.7 nA read, and at commit 4345bae (J = 30 uA, 7.8 per volt, C_gf from 0.68 to 0.83 pF) 38.7 nA and 46.3 nA, where the laws predict 36.3 and 45.6 nA from the first point. The core's other devices, J, the reference chain, the boost and the switches, gave 53.3 and 50.0 nA at J = 100 uA and 22.4 and 30.0 nA at J = 30 uA.

The table scales the memory from the J = 30 uA point, and the core's other devices with the square root of J below it. The floor is the row with a noiseless output mirror, and the mirror's allowance is what the mirror's read part may then add within 100 nA.

| J | g_m/I of the memory | Sampled part | Core's read part | Floor | Mirror's allowance |
|---|---|---|---|---|---|
| 100 uA | 8.4 per volt | 88.7 nA | 77.8 nA | 117.9 nA | none |
| 30 uA | 7.8 per volt | 44.7 nA | 55.2 nA | 71.0 nA | 70.4 nA |
| 30 uA | 6.0 per volt | 37.3 nA | 50.5 nA | 62.7 nA | 77.9 nA |
| 10 uA | 7.8 per volt | 35.2 nA | 46.0 nA | 57.9 nA | 81.5 nA |
| 10 uA | 6.0 per volt | 28.3 nA | 41.2 nA | 50.0 nA | 86.6 nA |

At J = 100 uA the core alone was over the row, which the earlier floor hid by putting the sampled part at 87 nA and the read part at 67 nA or more. At J = 30 uA the core leaves the output mirror 70 nA, where its read part is 110 nA at tt in attempt 11. A lower J or g_m/I gains little more, since settling after a step down to 50 uA already sets the row's margin, and `sum` at ss_cold bounds the g_m/I. The output mirror's gate drive is the lever left.

## Attempts on the output mirror's gate drive

Attempts 12 and 13 change the output mirror alone, on top of attempt 11. They are hand runs on the schematic of a copy of the working tree at commit 4345bae (`signoff sim ... --schematic --out build/NAME`), and attempt 13 was committed as ac2764c. Attempt 14 is attempt 13 with two capacitors changed. Its figures come from the CI run of commit 445629b on a clean clone, whose circuit is that of commit 3c7707f, with the core drawn and extracted, and the side runs named below from copies of the working tree with the core extracted, since removed.

| Attempt | Change | Sampled part tt / ss / ff_hot | Read part tt / ss / ff_hot | Total tt / ss / ff_hot | Settling at ss_hot | Mirror phase margin at ff_hot | Outcome |
|---|---|---|---|---|---|---|---|
| 12 | a 2 pF MIM from `ain` to `lsin` and from `aout` to `lsout` across each level shift, the level shifts at 2.3 uA, the `vmg` diode 125/1.6 at about 176 uA with its fold and sense scaled with it, the main devices 18/1.6, 1.6 pF on `ain` and 2.0 pF on `out` | 44.7 / 42.0 / 47.4 nA | 71.1 / 65.9 / 76.9 nA | 84.0 / 78.1 / 90.3 nA (x_v1_n_*) | 121.2 nA (x_v1_settling_ss_hot) | 58.2 deg (a12_stability_ff_hot) | met on the schematic |
| 13 | as 12 with 2.2 pF on `out` | 44.7 / 42.0 / 47.4 nA | 68.7 / 63.6 / 74.3 nA | 82.0 / 76.2 / 88.1 nA (x_v6_n_*) | 118.5 nA (x_v6_settling_ss_hot) | 58.2 deg (a13_stability_ff_hot) | met on the schematic. On the extracted core at commit c4a93a2 the row read 81.1 / 75.5 / 87.1 nA and settling 163.9 nA (build/x13_*), but the injection ratio fell to 4.75 at ss_hot (build/x13_injection_ss_hot), so not kept |
| 14 | as 13 with 1.8 pF on `out` and the fine capacitor at 1.0 pF, commit 3c7707f | 40.9 / 38.6 / 43.2 nA | 73.6 / 68.2 / 79.4 nA | 84.2 / 78.4 / 90.4 nA | 177.4 nA | 58.2 deg | met, kept |

The bypass capacitors do most of the work. Above the level shift's g_m/C corner, near 3 MHz, neither the shift nor its bias moves the sense devices' gates, and the read part at tt fell from 123.8 to 99.9 nA with them alone. The `vmg` diode at 1.7 times the output current passes the drive's noise to the output devices at a gain of about 0.6 instead of 1.1, and the longer main devices lower their own g_m/I. Power at tt rose to 1.25 mW against the row's 1.3 mW. In attempt 13 the read after a step from the keep-alive level left a residue that grows with the step, which both copies of the injection bench carry, so the ratio fell under 5 at ss_hot. With 1.8 pF on `out` and 0.83 pF on `gf` it read 6.48 at ss_hot and 5.54 at ss_cold, and the fine capacitor at 1.0 pF, which takes a smaller step from Sf, raised them to 6.92 and 5.82 (copies of the working tree named vB1 and vB2). With 0.68 pF the ratio at ss_cold fell to 5.13. Settling at ss_hot is 177.4 nA, now set by the step up, whose sampling at 180 uA waits on the fine loop.
