# Records of the real-number model

These records come from the real-number model in Verilator, not from transistors. `make records` wrote them
with model/records.py from the parameters that `make model` fitted at typical in the run `build/model`,
made at commit b0cfc18. In that run the model's THD lay 0.34 dB from the transistors' (row model_thd). Every record takes 100 uA of bias and 8 periods to settle, as the thd bench does.

| Record | Stimulus |
|---|---|
| thd_amplitude.csv | 64 samples of 7 cycles at 1.09375 MHz, 5 to 50 uA of amplitude |
| thd_frequency.csv | 64 samples of 1 to 31 cycles (156 kHz to 4.84 MHz), 25 uA of amplitude |
| spectrum_1024.csv | 1024 samples of 113 cycles at 1.1035 MHz, 25 uA; THD -64.26 dBc |

| Parameter | Value |
|---|---|
| static_0_ua | 0.0481039 |
| static_1_ua | -0.0435447 |
| static_2_ua | -0.00192725 |
| injection_0_ua | -0.625253 |
| injection_1_ua | -0.0461649 |
| injection_2_ua | -0.0610029 |
| injection_3_ua | 0.0151862 |
| loss_0_ua | 6.91126 |
| loss_1_ua | 0.299631 |
| loss_2_ua | -0.00540453 |
| fine_tau_ns | 3.05891 |
| fine_exponent | 0.437684 |
| read_tau_ns | 6.30139 |
| read_slope_ns | -1.28744 |
| keep_alive_ua | 98.899 |
| j_ua | 100 |
