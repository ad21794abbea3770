# pacsi

pacsi is a current-mode track-and-hold for the inductor-current sense path of a multiphase buck controller, on SKY130. It samples the sensed phase current (100 uA plus or minus 50 uA from the sense mirror) at 10 MS/s and holds it for a current-sharing comparator and a telemetry converter. The cell is a second-generation switched-current memory with two-step clock-feedthrough compensation. Its memory is split into a coarse and a fine nfet_01v8_lvt that sample in parallel, three and two fifths of it. The coarse switch opens first, at the fall of p1c, and the fine transistor, still diode-connected, absorbs the coarse switch's error before p1 falls about 13 ns later. A dummy switch on the fine gate, driven by p2d, takes back the fine switch's charge. On phase 2 the held current leaves through a regulated-cascode PMOS mirror into the comparator.

The held value lags the input at the sampling instant by the fine loop's time constant, about 2.2 ns at tt and mid-scale, and that lag changes with the memory's current, so speed is what sets the distortion. The datasheet gives it as aperture delay, and `runs/speed_attempts.md` records how it was brought down from about 4.3 ns with the noise row kept.

The cell uses only the specification's devices. Every transistor is an nfet_01v8 or a pfet_01v8, except the memory, its cascode and the replicas of a memory finger (the `vref` replica and the dump diodes), which are nfet_01v8_lvt, and every capacitor is a cap_mim_m3_1. A unit test reads every cell and fails on any other model.

```
        vdd ─────────┬───────────────────────────────┬───────────────┐
  iref ─► pacsi_bias ┤ J = 30 uA            pacsi_outmirror          │
          vbn vbp vref ───────────────────► regulated input at vref, │
                     ▼                      regulated-cascode output ├─► out ─► diode + 0.5 pF
  in ─► S_in (p2b) ─► sum ◄── S_out (p2) ──► hold    keep-alive (p2b)│
  └► S_dump (p2d) ─► dump diode    Sc (p1c) ─► gc, Sf (p1) ─► gf + MIM + dummy (p2d)
                     ▼ pacsi_boost: lvt cascode, gate vcg from a common-source amplifier
                     ▼ drain
               coarse Mc, fine Mf (nfet_01v8_lvt) ─► vss
  clk ─► pacsi_clkgen ─► p1c p1 p2 p2b p2d
```

## Results

Every figure below comes from `signoff run signoff/pacsi.toml` and `signoff run signoff/pacsi_core.toml` in the CI run of commit 0393198 on a clean clone, whose circuit is that of commit c04e0ae, at the corners tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 125 C) and ff_hot (1.89 V, 125 C). The worst corner is given. Where a figure comes from the whole cell, the core is drawn and extracted and the output mirror and the phase generator are schematics. The generator rows come from the generator's schematic alone, and the model's rows from the model that the model bench fits at tt.

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| Held minus input, full-range sine, typical | 2 uA | 1.73 uA | tt | extracted core | met |
| Held minus input, full-range sine | 2 uA | 1.73 uA | tt | extracted core | met |
| Power, the function bench's sine, 93.4 uA mean into the pin | 1.3 mW | 0.975 mW | tt | extracted core | met |
| Power, 150.3 uA held into the pin (project row) | 1.3 mW | 1.271 mW | tt | extracted core | met, within 10 % |
| Settling after a full-span step at 10 MS/s | 200 nA | 174 nA | ff_hot | extracted core | met |
| Settling at ff_hot and 1.71 V | 200 nA | 168 nA | ff_hot | extracted core | met |
| THD, +/-25 uA at 1.094 MHz | -50 dBc | -58.87 dBc | ss_hot | extracted core | met |
| Injection ratio, one-step over two-step | 5 | 6.27 | ss_cold | extracted core | met |
| Sampled output noise at 125 C, an estimate, the noise bench's 100 uA source, 93.8 uA into the pin | 100 nA | 97.0 nA | ff_hot | extracted core | met, within 10 % |
| Sampled output noise at 125 C, an estimate, 151.2 uA into the pin (project row) | 100 nA | 116.3 nA | ff_hot | extracted core | missed, pending |
| Phase margin, gain boost | 60 deg | 67.6 deg | tt | extracted core | met |
| Phase margin, gain boost, core alone | 60 deg | 67.6 deg | tt | extracted core | met |
| Phase margin, bias regulated cascode | 45 deg | 65.2 deg | tt | extracted core | met |
| Phase margin, output mirror loops | 45 deg | 58.3 deg | ff_hot | extracted core | met |
| Offset, mean plus and minus 3 sigma, 30 seeded samples | 4 uA | 2.33 uA | tt | extracted core | met |
| Epsilon, and at fast and cold and at 20 MS/s | 10 to 25 ns | 11.9 to 16.9 ns | ff_hot, ss_cold | generator schematic | met |
| Headroom of `sum` at 150 uA | 0.75 V | 0.728 V | ss_cold | extracted core | met, within 10 % |
| Cascode Vds at 50 uA | 0.1 V | 0.111 V | ss_cold | extracted core | met |
| J's saturation margin (project row) | 0.05 V | 0.108 V | ss_cold | extracted core | met |
| Overdrive of Sc and Sf, 50 and 150 uA (project row) | 0.1 V | 0.117 V | ss_cold | extracted core | met |
| Hold feedthrough of a full-span step on phase 2 (project row) | 40 nA | 13.5 nA | ss_hot | extracted core | met |
| Aperture delay, greatest lag over the range (project row) | 3 ns | 3.79 ns | ss_hot | extracted core | missed, pending |
| Change of the lag from 75 to 125 uA (project row) | 0.5 ns | 0.513 ns | ss_hot | extracted core | missed, pending |
| THD, +/-25 uA at 156.25 kHz (project row) | -50 dBc | -73.7 dBc | tt | extracted core | met |
| Model THD against the transistors | 3 dB | 0.36 dB | tt | model | met |
| Model injection error over the range (project row) | 2 uA | 0.55 uA | tt | model | met |
| Settling at 20 MS/s (stretch) | 200 nA | 280 nA | tt | extracted core | missed, stretch |
| THD at typical (stretch) | -58 dBc | -59.05 dBc | tt | extracted core | met, stretch |

pacsi_core ends SIGNOFF PASS. pacsi ends SIGNOFF OPEN, because three rows of its pending list fail as listed: the aperture delay and its change at ss_hot, and the sampled noise with the input at the top of its range. Every row of the specification is met at the four corners with the input near mid-scale, where the benches hold it. At the top of the input range only the sampled noise fails. The function bench's sine puts 93.4 uA into the pin on average, and with 150.3 uA held there the cell draws 1.271 mW at tt, within its limit. The noise bench's 100 uA source puts 93.8 uA into the pin at ff_hot, and with 151.2 uA the noise reads 116.3 nA there. The aperture rows, 2.86 to 2.90 ns and 0.39 to 0.43 ns at the other three corners, miss at ss_hot alone, where g_mf is lowest. The planted faults mirror_finger, coarse_phase, dummy_phase and fine_capacitor and the layout fault of pacsi_core are caught. Without its capacitor the fine gate moves the model's injection error to 2.13 uA, just over its 2 uA row. That CI run took 1410 s on 8 cores, more than the 20 minutes that CI is allowed. Its spec check took 1240 s and its faults 143 s, and `make sim` and the unit tests ran beside them. The CI run of commit 609f3cf, whose circuit and benches are the same and whose figures match, took 814 s, its spec check 707 s.

The fine loop carries two fifths of the memory on 0.9 pF, its switches are 0.5 um long, and 2.2 pF on `out` pays for the faster loop's sampled noise from the read part. The output mirror keeps 50 uA alive through phase 1. Three rows lie within 10 % of their limits: power with 150.3 uA held at tt, noise at ff_hot and the headroom of `sum` at ss_cold. `runs/speed_attempts.md` gives the attempts that brought the lag down and what bounds a shorter one, and `runs/top_of_range_attempts.md` those on power and noise with the input at the top of its range. The datasheet `doc/datasheet.rst` collects every row with its least, typical and greatest figure, the aperture delay, the read window and its plots, and `doc/budget.rst` splits the distortion and the offset at typical, where the lag gives -61.7 dBc and settling -89.5 dBc. The held samples of the full-range sine at typical are plotted in `doc/function_tt.png`, from the run of `make sim` in the same CI run.

The crossings of passives against transistors and the whole cell at fast and cold are in `doc/crossings.rst`, every bench at each crossing at commit fd9b453, on the circuit of commit c04e0ae. Every row of the specification is met there. Power with 150.3 uA held reads 1.376 mW at ff, 125 C and 1.89 V with high passives and 1.327 mW at ff, -40 C and 1.89 V, and the aperture delay 3.10 ns at ss, 125 C with low passives and 3.55 ns at ff, 125 C with high passives. The specification states power at typical only, so the power with the input held high is a row of ours at tt alone. The operating points at every corner are in `doc/operating_points.rst`, from the op bench at commit 6739f75, whose circuit is that of commit c04e0ae.

## The drawn core

`layout/pacsi_core.py` draws pacsi_core with klayout.db, and `make layout` writes `build/gds/pacsi_core.gds` and its extracted netlist. DRC in KLayout and Magic, LVS with netgen and extraction pass in `signoff/pacsi_core.toml`. The core is 124.9 by 124.0 um, and signoff gives its area as 15,490 um² in the CI run of commit 0393198. Devices stand in rows with their tracks in channels beside them, and every net rises on met3 at the left, except the held gates `gc` and `gf`, which rise on met4 over a vss sheet. The memory fingers are interdigitated in one row between dummies, the two fine groups at the centre, with the `vref` replica beside them. The fine switch's dummy stands in an island of its own between Sc and Sf. The dump switch stands farthest from the held switches, and the dump diodes stand a row away from the memory, so that the input, which moves while the value is held, couples to no held gate. The three J fingers and the vbp master share one row between dummies. The MIMs for the fine gate, the bias cascode and the boost stand at the left, and the 6 pF that holds `vbp` above the rows. `doc/core_layout.png` is the picture that `layout/plot_core.py` makes of it.

![pacsi_core](doc/core_layout.png)

## Getting started

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which judges every figure. Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim     # the whole cell at typical with a full-range sine, held samples printed and plotted
make test    # unit tests beside signoff run on every configuration, then the pending list
```

`make corners` runs every bench at every corner, and `make mismatch` runs the offset bench over 30 seeded samples. `make layout` draws and extracts the core. `make model` fits the real-number model (`model/pacsi.sv`) from block runs at typical and compares its THD with the transistors' in Verilator, and `make records` writes the model's long records under `runs/model/`, labelled as the model's. `make budget` writes the error budget at typical to `doc/budget.rst`, and `make datasheet` writes `doc/datasheet.rst` from whole sign-off runs, the budget and the model's records, and runs whatever of them is missing. The model needs Verilator and a C++ compiler. CI runs `.ci/run`, which installs what is missing of these and the Python packages into `.venv`, and runs `make sim` and `make test` side by side.

The specification asks for no synthesisable logic, because the phase generator is transistor-level. The project therefore has no OpenROAD flow and no logic fault.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: pacsi, pacsi_core, pacsi_bias, pacsi_memory, pacsi_boost, pacsi_outmirror, pacsi_clkgen |
| `benches/` | plain ngspice decks, the shared fixture, and the stability command bench |
| `figures/` | the measurements that turn each run into figures, and the plots |
| `tests/` | unit tests of the measurements on synthetic records, and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the klayout.db script that draws pacsi_core, and the script of its picture |
| `runs/` | the recorded attempts of the noise row, of the speed and at the top of the input range, the crossings configuration run by hand outside CI, and the model's records |
| `doc/` | the datasheet, the error budget, the design review, the crossings, the operating points, the design failures and the core's picture |

## Open work

`signoff/pending`, which CI prints, holds the two aperture rows of the project's own, missed at ss_hot, the noise with the input at the top of its range, and the stretch row of settling at 20 MS/s. A shorter lag at ss_hot costs sampled noise, which the noise row, at 97.0 nA, no longer has room for, so it waits for a quieter read path. `runs/noise_attempts.md` records the noise row's attempts 1 to 14 and its floor against J and the memory's g_m/I. The error budget in `doc/budget.rst` comes from runs stamped a6dbee6-dirty, whose only uncommitted changes were to the README and the design documents, and the model's records under `runs/model/` from a run stamped fd9b453, both on the circuit of commit c04e0ae. `doc/datasheet.rst` takes the CI run named above, that budget and those records.
