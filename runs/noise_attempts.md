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
