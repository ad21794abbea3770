# Records of the real-number model

These records come from the real-number model in Verilator, not from transistors. `make records` wrote them
with model/records.py from the parameters that `make model` fitted at typical in the run `build/model`,
made at commit 3c7707f-dirty. In that run the model's THD lay 2.44 dB from the transistors' (row model_thd). Every record takes 100 uA of bias and 8 periods to settle, as the thd bench does.

| Record | Stimulus |
|---|---|
| thd_amplitude.csv | 64 samples of 7 cycles at 1.09375 MHz, 5 to 50 uA of amplitude |
| thd_frequency.csv | 64 samples of 1 to 31 cycles (156 kHz to 4.84 MHz), 25 uA of amplitude |
| spectrum_1024.csv | 1024 samples of 113 cycles at 1.1035 MHz, 25 uA; THD -53.57 dBc |

| Parameter | Value |
|---|---|
| static_0_ua | -0.0289133 |
| static_1_ua | -0.0451121 |
| static_2_ua | -0.0113306 |
| injection_0_ua | -0.73245 |
| injection_1_ua | 0.10141 |
| injection_2_ua | -0.138729 |
| injection_3_ua | 0.0471212 |
| loss_0_ua | 7.03539 |
| loss_1_ua | 0.455965 |
| loss_2_ua | -0.0346055 |
| fine_tau_ns | 6.41187 |
| fine_exponent | 0.437202 |
| read_tau_ns | 7.66029 |
| read_slope_ns | -1.38686 |
| keep_alive_ua | 98.7117 |
| j_ua | 30 |
