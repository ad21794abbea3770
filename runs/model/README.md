# Records of the real-number model

These records come from the real-number model in Verilator, not from transistors. `make records` wrote them
with model/records.py from the parameters that `make model` fitted at typical in the run `build/model`,
made at commit fd9b453. In that run the model's THD lay 0.36 dB from the transistors' (row model_thd). Every record takes 100 uA of bias and 8 periods to settle, as the thd bench does.

| Record | Stimulus |
|---|---|
| thd_amplitude.csv | 64 samples of 7 cycles at 1.09375 MHz, 5 to 50 uA of amplitude |
| thd_frequency.csv | 64 samples of 1 to 31 cycles (156 kHz to 4.84 MHz), 25 uA of amplitude |
| spectrum_1024.csv | 1024 samples of 113 cycles at 1.1035 MHz, 25 uA; THD -58.62 dBc |

| Parameter | Value |
|---|---|
| static_0_ua | -0.072098 |
| static_1_ua | -0.0544258 |
| static_2_ua | -0.0121968 |
| injection_0_ua | 0.475802 |
| injection_1_ua | 0.162539 |
| injection_2_ua | -0.10653 |
| injection_3_ua | 0.0189472 |
| loss_0_ua | 6.80743 |
| loss_1_ua | 0.478667 |
| loss_2_ua | -0.0295408 |
| fine_tau_ns | 3.34992 |
| fine_exponent | 0.482195 |
| read_tau_ns | 8.72259 |
| read_slope_ns | -0.605558 |
| keep_alive_ua | 49.3165 |
| j_ua | 30 |
