# Power and noise at the top of the input range, recorded attempts

The output mirror and the memory are class A, so both the supply current and the noise grow with the held current. Two rows of the project's own judge them with the input at the top of its range: power at tt with 150 uA held into the pin (1.3 mW), and the sampled noise at 125 C with 150 uA into the pin at every corner (100 nA). The sense mirror's 100 kOhm returns to ground in the benches, so the function bench holds its source at 157.5 uA (150.3 uA into the pin at tt) and the noise bench at 158 uA (150.5 to 151.2 uA).

Every attempt changes the output mirror alone, so the core stays as drawn. Every attempt starts from commit eda56e2. A run named `run` is a whole `signoff run signoff/pacsi.toml` of the working tree, and the other names are folders of `signoff sim signoff/pacsi.toml BENCH --corner CORNER` in copies of the working tree, since removed. In all of them the core is extracted and the output mirror and the phase generator are schematics.

## Starting point

The circuit of commit a44b21c, whose output mirror drives its gates from a `vmg` diode at 1.74 times the output current, fed by a fold that carries as much, with a keep-alive level of 100 uA.

| Figure | Value |
|---|---|
| Power at tt, the function bench's sine / 150.3 uA held | 1.2675 / 1.5701 mW |
| Supply current per uA of held input at tt | 2.96 uA |
| Noise row at ff_hot, the 100 uA source | 97.0 nA |
| Noise at ff_hot, 151.2 uA, sampled / read / total | 73.4 / 89.9 / 116.3 nA |
| Settling, worst corner | 133 nA at ff_hot |
| Injection ratio at ss_cold / ss_hot | 6.60 / 17.3 |

## Power with 150 uA held

| Attempt | Change | Power at tt, sine / 150 uA held | What else moved | Outcome |
|---|---|---|---|---|
| 1 | an nfet_01v8 follower from `ain` drives the mirror gates at a fixed 160 uA (W/L 40); the fold, xmg and the `vmg` diode go; one sense and one fold finger stay, at a quarter width, for the output cascode's amplifier (run) | 0.917 / 1.028 mW | settling 856 nA at ss_hot and 678 nA at ff_hot, injection ratio 3.64 at ss_cold and 1.81 at ss_hot, held minus input 2.01 uA at ff_hot | not kept |
| 2 | as 1 with the follower at W/L 120 (run) | 0.935 / 1.048 mW | every binding row met but the injection ratio at ss_cold, 2.35; noise row 94.1 nA and the top of the range 114.6 nA at ff_hot | not kept |
| 3 | the drive as at the starting point; the output cascode's amplifier at a quarter width and the keep-alive at 50 uA (o1) | 0.946 / 1.230 mW | injection ratio 3.79 at ss_hot; the quarter-width amplifier alone gave 3.11 there (p1c), the keep-alive alone 15.5 with 1.290 mW (p1d), and a half-width amplifier with it 5.69 with 1.251 mW (p2) | not kept |
| 4 | the keep-alive at 50 uA and the amplifier at three quarters of its width (run; injection from `signoff sim ... injection` of the same tree) | 0.975 / 1.271 mW | settling 174 nA at ff_hot; injection ratio 6.27 at ss_cold and 8.73 at ss_hot; the noise rows as at the starting point, THD and the lag within 0.2 dB and 0.02 ns of it | met, kept |

In attempts 1 and 2 the follower's Vgs sets `ain`, which has to satisfy two corners at once. At ss_cold and 150 uA the output cascode's gate is at its floor (0.15 V), so `aout` cannot come down to an `ain` lower than about 1.17 V. At ff_hot and 50 uA the input devices need `ain` low enough to stay saturated. The mirror's Vsg spreads by 0.36 V between those corners and an nfet_01v8's Vgs by about half as much, so at W/L 40 the input devices left saturation when hot (Vds 0.175 V against a Vdsat of 0.207 V at ff_hot) and at W/L 120 `aout` stayed 78 mV over `ain` at ss_cold. That gain error moves the held value from +95 nA at 50 uA to -780 nA at 150 uA, which both copies of the injection bench carry. Input devices twice as wide brought `aout` within 30 mV and left the ratio at 4.53, the noise row at 102.0 nA and the mirror's phase margin at 38.5 deg (x3). The drive of the starting point sets `ain` through a PMOS sense device, whose threshold tracks the mirror's.

Attempt 4 meets the row through the mirror's current in phase 1, when it carries the keep-alive level and no signal. The supply current per uA of held input falls only from 2.96 to 2.89 uA.

## Noise with 150 uA into the pin

The starting point here is power attempt 4, whose noise is that of the circuit of commit a44b21c.

| Attempt | Change | Noise at ff_hot, 151.2 uA: sampled / read / total | Noise row at ff_hot | What else moved | Outcome |
|---|---|---|---|---|---|
| 1 | the follower drive of power attempt 2 (run) | 73.5 / 88.0 / 114.6 nA | 94.1 nA | injection ratio 2.35 at ss_cold | not kept, with power attempt 2 |
| 2 | 3.2 pF on `ain` instead of 1.6 pF, a slower gate loop (n2, with the amplifier at full width) | 111.2 nA | 92.8 nA | settling 379 nA at ff_hot | not kept |
| 3 | 2.6 pF on `out` instead of 2.2 pF (n3), or 3.2 pF (run, and `signoff sim ... injection`) | 73.5 / 84.2 / 111.7 nA (2.6 pF); 73.5 / 78.4 / 107.5 nA (3.2 pF) | 93.3 nA (2.6 pF); 89.8 nA (3.2 pF) | injection ratio at ss_hot 5.38 (2.6 pF) and 3.30 (3.2 pF), from 8.73; settling at 20 MS/s at tt 1804 nA with 3.2 pF, from 280 nA | not kept; the row stays unmet at 116.3 nA |

A larger capacitance on `out` narrows the read's noise bandwidth, and with the keep-alive at 50 uA the read no longer steps down from mid-scale. It leaves more of the read from the keep-alive level unsettled, which both copies of the injection bench carry, so the injection ratio at ss_hot falls. 2.6 pF keeps every binding row but leaves that ratio within 8 % of its limit for 4.6 nA less noise, and the row stays missed, so we kept 2.2 pF. With the amplifier at full width, 3.9 pF gave 103.3 nA but 316 nA of settling at ss_hot (c44), and 4.6 pF gave 99.7 nA and 888 nA (c48), where the step down from 150 to 50 uA leaves its tail from phase 1 in the read.

The row is out of reach of the output mirror. The sampled part, 73.5 nA, is the core's, set by the memory's g_m at 180 uA and by C_gf, which the lag's rows hold, so the read part may be 67.8 nA. With 3.2 pF on `out` the read part is 78.4 nA, of which the core gives 51.4 nA and the mirror 57.4 nA, most of it the input and output devices. The mirror would have to fall to 44 nA at that read bandwidth, and the bandwidth cannot fall further without the injection ratio at ss_hot and settling. A smaller sampled part needs less memory g_m, which lengthens the lag, as the speed record shows.
