# Speed attempts

The held value lags the input at the sampling instant by about the fine loop's time constant, (C_gf + C_sum) / g_mf, where C_sum holds the sense mirror's 0.5 pF. Since g_mf follows the square root of the memory's current, the lag falls as the input rises, and a sine's lag carries harmonics in proportion to its slope. The attempts below shorten the lag and flatten it over the range while the noise row stays met. Each gives THD at the four corners, the lag at the sampling instant and its change from 75 to 125 uA at tt and ss_cold, the sampled and read parts of the noise at ff_hot (125 C), settling at ss_hot, the injection ratio at ss_cold and ss_hot, Sf's overdrive at ss_cold and 150 uA, and power at tt.

Every run is `signoff sim signoff/pacsi.toml BENCH --corner CORNER -j1` in a copy of the working tree with the core drawn by its layout script and extracted, and with the output mirror and the phase generator as schematics. Power at tt was read over 2 to 5 us in every attempt, the window of the function bench before it took whole input cycles, so it compares with the starting point's 1.2502 mW on the same window. The lag is read by the aperture bench as committed at 18de469, from the input read 1 ns before p1 starts to fall.

## Starting point

The circuit of commit 68dbd7c: fine memory one of five finger groups, C_gf 1.0 pF, Sc and Sf 2/0.15, 1.8 pF on `out`.

| Figure | Value |
|---|---|
| THD at tt | -56.08 dBc |
| Lag, greatest over the range, at tt / ss_cold | 5.21 / 5.45 ns |
| Lag at 100 uA at tt | 4.27 ns |
| Lag's change from 75 to 125 uA at tt / ss_cold | 0.65 / 0.75 ns |
| Noise at ff_hot, sampled / read / total | 43.2 / 79.4 / 90.4 nA |
| Settling at ss_hot | 177.4 nA |
| Injection ratio at ss_cold / ss_hot | 5.82 / 6.92 |
| Sf's overdrive at ss_cold and 150 uA | 0.049 V |
| Power at tt | 1.2502 mW |

## Attempts

| Attempt | Change | THD tt / ss_cold / ss_hot / ff_hot | Lag tt / ss_cold, greatest and change | Noise at ff_hot, sampled / read / total | Settling at ss_hot | Injection ratio ss_cold / ss_hot | Sf's overdrive | Power at tt | Outcome |
|---|---|---|---|---|---|---|---|---|---|
| 1 | fine memory at two of five finger groups; Sc 1/0.5 and Sf 4/0.5 (two fingers of 2 um); a dummy of 2/0.5 on `gf`, driven by p2d, with source and drain on `gf`; 2.2 pF on `out` | -58.58 / -61.95 / -58.56 / -58.91 dBc | 3.15 and 0.47 ns / 3.13 and 0.44 ns | 60.4 / 74.3 / 95.7 nA | 116.0 nA | 5.83 / 6.64 | 0.117 V (Sc, 1/0.5, is the lower) | 1.2557 mW | meets the THD stretch row at tt and every binding row run; superseded by attempt 4 |
| 2 | as 1, with C_gf at 0.8 pF, the boost amplifier at half its fingers and current (12 fingers, 0.5 uA) and 2.6 pF on `out` | -59.48 / -62.11 / -59.27 / -59.52 dBc | 2.47 and 0.40 ns / 2.46 and 0.37 ns | 62.9 / 70.4 / 94.4 nA | 283.8 nA | 4.92 / 3.38 | 0.117 V | 1.2547 mW | misses settling and the injection ratio; not kept |
| 3 | as 1, with C_gf at 0.9 pF and a dummy of 2.5/0.5 | -59.06 / -61.41 / -59.08 / -59.20 dBc | 2.87 and 0.43 ns / 2.84 and 0.39 ns | 62.4 / 74.3 / 97.0 nA | 113.6 nA | 8.04 / 9.33 | 0.117 V | 1.2588 mW | misses the function row at tt, 2.07 uA, since the dummy over-cancels and moves the mean held error by +0.6 uA; not kept |
| 4 | as 1, with C_gf at 0.9 pF and a dummy of 2.25/0.5, committed as cf45229 | -59.07 / -61.74 / -59.05 / -59.25 dBc | 2.89 and 0.43 ns / 2.86 and 0.39 ns | 62.4 / 74.3 / 97.0 nA | 104.9 nA, on the settling bench with its references repaired | 6.60 / 6.91 | 0.117 V | 1.2573 mW | meets the THD stretch row at tt and the lag's rows at tt and ss_cold; kept |

Before attempt 1 we read the parts alone on the core's schematic at tt and ss_cold. The switches' threshold falls with their length, from 0.933 V at 0.15 um to 0.858 V at 0.5 um (2 um wide, ss_cold, 150 uA), so the overdrive rose from 0.049 to 0.124 V with `sum` unchanged, where a wider memory would have had to bring `sum` down by 46 mV and the boost amplifier `drain` by 25 mV. The fine memory at two groups gave -59.0 dBc at tt and 102.2 nA of noise on the schematic with 1.8 pF on `out`, and the dummy raised the schematic's injection ratio at ss_cold from 7.80 to 16.4. The dummy's size was read on the extracted core at ss_cold: with C_gf at 1.0 pF, dummies of 1.5, 2 and 2.5 um gave ratios of 4.26, 5.83 and 8.34, and with C_gf at 0.9 pF, 2 and 2.5 um gave 5.46 and 8.04.

## What bounds the speed

With attempt 4 THD meets the stretch row of -58 dBc at tt, by about 1 dB, but the aim of -60 dBc at every corner is met only at ss_cold. The lag meets 3 ns and its change 0.5 ns at tt, ss_cold and ff_hot (2.89 and 0.41 ns there), and misses both at ss_hot, 3.77 and 0.51 ns, where g_mf is lowest. The rows aperture_delay and aperture_change stay in the pending list for ss_hot.

The noise row bounds what is left. For a fixed total memory g_m, which J and the memory's g_m/I set and the headroom of `sum` bounds, the sampled part's power goes as the sum of the g_m that feed `sum` over the lag, so the product of the sampled part's power and the lag stays nearly fixed. The record bears this out. From the starting point to attempt 4 the sampled part at ff_hot went from 43.2 to 62.4 nA, a power 2.09 times larger, while the lag at tt and 100 uA went from 4.27 to 2.23 ns, 1.92 times shorter. The row then reads 97.0 nA at ff_hot with the read part at 74.3 nA. Halving the lag again would put the sampled part near 88 nA, and the row would need a read part under 48 nA, while the core's memory fingers alone give about 50 nA of it at the read's present noise bandwidth (the floor in the noise record). The read bandwidth is set by settling after a step from the keep-alive level, and attempt 2 showed that 2.6 pF on `out` already costs the injection ratio at ss_hot. A shorter lag at ss_hot therefore needs a quieter read path or less memory g_m at the same speed, which is the output mirror's redesign that the plan puts next.
