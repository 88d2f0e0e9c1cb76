# Sizing of lpf5_8k

Written by `docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7 --start design/gm_unit/sizes.toml`, which ran 60 trials in 189 s.

2 of 60 trials met every constraint.
The first feasible trial was number 0. Trial 0 has the lowest filter noise at ff_cold, 60.37 uVrms from ngspice's cell noise through the ladder model.

## Design

| parameter | value |
|---|---|
| gm_target_us | 1.25 |
| input_w | 20 |
| input_l | 14 |
| degen_l | 10 |
| tail_w | 3 |
| tail_l | 20 |
| source_w | 4 |
| source_l | 20 |
| cascode_w | 16 |
| cascode_l | 4 |

Predicted filter area 211890 um2, with a cell of 3427 um2.

## Predicted against ngspice

| corner | figure | predicted | ngspice |
|---|---|---|---|
| tt | idd_ua | 2.5 | 2.477 |
| tt | gm_us | 1.433 | 1.422 |
| tt | gm_tune_ratio | 5.819 | 5.911 |
| tt | vtune_v | 1.932 | 1.937 |
| tt | tune_ok | 1 | 1 |
| tt | vn_in_uvrms | 31.36 | 31.13 |
| tt | vn_in_nv | 377.8 | 386.7 |
| tt | a_dc | 2333 | 2343 |
| tt | phase_deg_7k | -0.03574 | -0.02459 |
| tt | lead_ns | -28.15 | -23.65 |
| tt | thd_pct | 0.7061 | 0.3112 |
| tt | filter_noise_uvrms | 58.53 | 58.21 |
| ss_hot | idd_ua | 2.5 | 2.483 |
| ss_hot | gm_us | 1.089 | 1.073 |
| ss_hot | gm_tune_ratio | 5.463 | 5.642 |
| ss_hot | vtune_v | 2.085 | 2.094 |
| ss_hot | tune_ok | 1 | 1 |
| ss_hot | vn_in_uvrms | 30.59 | 30.39 |
| ss_hot | vn_in_nv | 361.2 | 370.2 |
| ss_hot | a_dc | 2043 | 2074 |
| ss_hot | phase_deg_7k | -0.04065 | -0.02994 |
| ss_hot | lead_ns | -32.08 | -27.57 |
| ss_hot | thd_pct | 0.3373 | 0.4289 |
| ss_hot | filter_noise_uvrms | 57.29 | 57.03 |
| ff_cold | idd_ua | 2.5 | 2.468 |
| ff_cold | gm_us | 2.081 | 2.076 |
| ff_cold | gm_tune_ratio | 6.131 | 6.148 |
| ff_cold | vtune_v | 1.805 | 1.806 |
| ff_cold | tune_ok | 1 | 1 |
| ff_cold | vn_in_uvrms | 32.79 | 32.44 |
| ff_cold | vn_in_nv | 406.1 | 413.7 |
| ff_cold | a_dc | 2644 | 2634 |
| ff_cold | phase_deg_7k | -0.02771 | -0.01599 |
| ff_cold | lead_ns | -23.31 | -18.7 |
| ff_cold | thd_pct | 0.4966 | 0.2368 |
| ff_cold | filter_noise_uvrms | 60.91 | 60.37 |
