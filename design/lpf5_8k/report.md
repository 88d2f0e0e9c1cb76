# Sizing of lpf5_8k

Written by `docladder size spec/lpf5_8k.toml --opt optuna --trials 60 --seed 7 --start design/gm_unit/hand_start.toml`, which ran 60 trials in 589 s.

2 of 60 trials met every constraint.
The first feasible trial was number 0. Trial 0 has the lowest filter noise at ff_cold, 44.81 uVrms from ngspice's cell noise through the ladder model.

## Design

| parameter | value |
|---|---|
| gm_target_us | 1.25 |
| input_w | 20 |
| input_l | 14 |
| degen_l | 20 |
| tail_w | 6 |
| tail_l | 60 |
| source_w | 8 |
| source_l | 20 |
| cascode_w | 16 |
| cascode_l | 4 |

The finger counts, the degeneration width, the segments, the V_TUNE range and cascode_head are those of design/gm_unit/hand_start.toml.

Predicted filter area 235547 um2, with a cell of 5399 um2.

## Predicted against ngspice

| corner | figure | predicted | ngspice |
|---|---|---|---|
| tt | idd_ua | 2.56 | 2.545 |
| tt | gm_us | 1.194 | 1.188 |
| tt | gm_tune_ratio | 2.485 | 2.502 |
| tt | band_v | 1 | 1 |
| tt | vtune_v | 2.45 | 2.456 |
| tt | tune_ok | 1 | 1 |
| tt | vn_in_uvrms | 24.78 | 24.36 |
| tt | vn_in_nv | 269.3 | 270.9 |
| tt | a_dc | 2315 | 2350 |
| tt | phase_deg_7k | 0.01708 | 0.02668 |
| tt | lead_ns | -7.242 | -3.206 |
| tt | thd_pct | 0.3723 | 0.07759 |
| tt | filter_noise_uvrms | 47.06 | 46.37 |
| ss_hot | idd_ua | 2.56 | 2.547 |
| ss_hot | gm_us | 0.8613 | 0.8517 |
| ss_hot | gm_tune_ratio | 2.401 | 2.431 |
| ss_hot | band_v | 1 | 2 |
| ss_hot | vtune_v | 2.947 | 2.46 |
| ss_hot | tune_ok | 1 | 1 |
| ss_hot | vn_in_uvrms | 25.48 | 25.03 |
| ss_hot | vn_in_nv | 275 | 275.9 |
| ss_hot | a_dc | 2042 | 2068 |
| ss_hot | phase_deg_7k | 0.01241 | 0.03199 |
| ss_hot | lead_ns | -10.97 | -2.975 |
| ss_hot | thd_pct | 0.4373 | 0.2019 |
| ss_hot | filter_noise_uvrms | 48.45 | 47.69 |
| ff_cold | idd_ua | 2.56 | 2.542 |
| ff_cold | gm_us | 1.836 | 1.836 |
| ff_cold | gm_tune_ratio | 2.495 | 2.504 |
| ff_cold | band_v | 0 | 0 |
| ff_cold | vtune_v | 2.631 | 2.633 |
| ff_cold | tune_ok | 1 | 1 |
| ff_cold | vn_in_uvrms | 24.06 | 23.59 |
| ff_cold | vn_in_nv | 264.9 | 266.2 |
| ff_cold | a_dc | 2611 | 2688 |
| ff_cold | phase_deg_7k | 0.01997 | 0.02296 |
| ff_cold | lead_ns | -4.499 | -2.947 |
| ff_cold | thd_pct | 0.4342 | 0.0115 |
| ff_cold | filter_noise_uvrms | 45.59 | 44.81 |
