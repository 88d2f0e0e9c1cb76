# Sizing of lpf5_8k

Written by `docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7`, which ran 60 trials in 141 s.

21 of 60 trials met every constraint.
The first feasible trial was number 3. Trial 25 has the lowest filter noise at ff_cold, 66.33 uVrms from ngspice's cell noise through the ladder model.

## Design

| parameter | value |
|---|---|
| gm_target_us | 1.3 |
| input_w | 30.5 |
| input_l | 7.5 |
| degen_l | 17.5 |
| tail_w | 5 |
| tail_l | 20 |
| source_w | 10 |
| source_l | 17.5 |
| cascode_w | 13 |
| cascode_l | 1.5 |

Predicted filter area 221763 um2, with a cell of 3814 um2.

## Predicted against ngspice

| corner | figure | predicted | ngspice |
|---|---|---|---|
| tt | idd_ua | 2.5 | 2.479 |
| tt | gm_us | 0.7662 | 0.7538 |
| tt | gm_tune_ratio | 12 | 12.71 |
| tt | vtune_v | 2.297 | 2.303 |
| tt | tune_ok | 1 | 1 |
| tt | vn_in_uvrms | 35.6 | 34.76 |
| tt | vn_in_nv | 417.7 | 420.7 |
| tt | a_dc | 1805 | 1697 |
| tt | phase_deg_7k | 0.004775 | 0.0187 |
| tt | lead_ns | -16.82 | -12.47 |
| tt | thd_pct | 0.4162 | 0.452 |
| tt | filter_noise_uvrms | 66.74 | 65.29 |
| ss_hot | idd_ua | 2.5 | 2.486 |
| ss_hot | gm_us | 0.5562 | 0.5452 |
| ss_hot | gm_tune_ratio | 11.3 | 12.01 |
| ss_hot | vtune_v | 2.604 | 2.61 |
| ss_hot | tune_ok | 1 | 1 |
| ss_hot | vn_in_uvrms | 35.27 | 34.47 |
| ss_hot | vn_in_nv | 407.3 | 409.9 |
| ss_hot | a_dc | 1582 | 1490 |
| ss_hot | phase_deg_7k | 0.005115 | 0.01931 |
| ss_hot | lead_ns | -19.32 | -14.98 |
| ss_hot | thd_pct | 0.4041 | 0.4874 |
| ss_hot | filter_noise_uvrms | 66.3 | 64.93 |
| ff_cold | idd_ua | 2.5 | 2.466 |
| ff_cold | gm_us | 1.173 | 1.16 |
| ff_cold | gm_tune_ratio | 12.84 | 13.43 |
| ff_cold | vtune_v | 2.044 | 2.048 |
| ff_cold | tune_ok | 1 | 1 |
| ff_cold | vn_in_uvrms | 36.33 | 35.47 |
| ff_cold | vn_in_nv | 436.6 | 440.2 |
| ff_cold | a_dc | 2020 | 1946 |
| ff_cold | phase_deg_7k | 0.00689 | 0.02065 |
| ff_cold | lead_ns | -13.99 | -9.138 |
| ff_cold | thd_pct | 0.665 | 0.3382 |
| ff_cold | filter_noise_uvrms | 67.83 | 66.33 |
