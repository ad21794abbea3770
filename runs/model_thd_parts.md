# The model bench's THD run in four parts

The model bench compares the model's THD with the transistors' on the thd bench's stimulus. It used to run the thd bench's deck whole, 7.35 us, which took 316 s of its 327 s at tt and made it the last run to end in `signoff run`. It now runs that deck in four parts side by side. Each part starts from the operating point, as the whole run does, settles for the same eight periods, and then takes 16 of the 64 samples. Its sine is advanced by the phase that the whole run's sine has reached at the part's first sample, 16 periods later for each part, and its run is shortened by the 48 periods that it does not take.

The held samples do not depend on where the run began once the eight periods have passed, so the four parts give the whole run's samples. We checked this at tt on commit da685ec with its working tree, which differed only in the model bench. `signoff sim signoff/pacsi.toml thd --corner tt --out /tmp/timing/thd` made the whole run, `signoff sim signoff/pacsi.toml model --corner tt --out /tmp/timing/model2` the four parts, and `runs/model_thd_parts.py` compared them.

| Record | THD | Largest difference of a held sample | rms difference |
|---|---|---|---|
| whole run of the thd bench | -56.0818 dBc | | |
| four parts of the model bench | -56.0819 dBc | 0.042 nA | 0.007 nA |

Two halves, made by hand in the same way from the model bench's deck of commit da685ec, gave -56.0816 dBc and differed by 0.044 nA at most. The model bench took 122 s at tt in that run, alone on the host. The whole run took 327 s beside six other benches on the 8 cores.
