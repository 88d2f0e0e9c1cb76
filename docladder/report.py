from docladder.sensitivity import (PAPER_DC_GAIN, PAPER_POLE_RATIO, PAPER_SIGMA, PAPER_SIGMA_DB, PAPER_SPREAD,
                                   PAPER_SPREAD_DB, REVIEW_DC_GAIN, SYSTEMATIC_BUDGET_DB, fastest_integrator, study)


def prototype_lines(prototype):
    lines = [f"family = {prototype.family}", f"order = {prototype.order}"]
    if prototype.family == "cheby":
        lines.append(f"ripple_db = {prototype.ripple_db:g}")
    lines.append(f"fc_hz = {prototype.fc:g}")
    lines += [f"g{index} = {value:.6f}" for index, value in enumerate(prototype.g, 1)]
    lines.append(f"g{prototype.order + 1} = {prototype.load:.6f}")
    lines += [f"f{index}_khz = {value / 1e3:.4f}" for index, value in enumerate(prototype.unity_frequencies, 1)]
    lines += [f"f3db_ratio = {prototype.f3db_ratio:.6f}", f"f3db_hz = {prototype.f3db:.1f}"]
    if prototype.order % 2:
        lines.append("# terminations are equal, so every cell of the gm-C ladder is one unit cell")
    else:
        lines.append(f"# the load termination g{prototype.order + 1} = {prototype.load:.6f} is a conductance after the "
                     f"last series inductor; the gm-C mapping realises it with a termination cell of "
                     f"{prototype.termination:.6f} times the unit Gm at node {prototype.order} and takes the output "
                     f"as {prototype.output_scale:.6f} times that node's voltage")
    return lines


def study_lines(prototype, samples, seed):
    result = study(prototype, samples=samples, seed=seed)
    lines = [f"ripple_nominal_db = {result.nominal_ripple:.4f}"]
    for index, (up, down) in enumerate(result.integrators, 1):
        lines += [f"ripple_rise_i{index}_plus1pct_db = {up:.4f}", f"ripple_rise_i{index}_minus1pct_db = {down:.4f}"]
    lines += [
        f"systematic_budget_db = {SYSTEMATIC_BUDGET_DB}",
        f"dc_gain_for_budget = {result.dc_gain_alone:.0f}",
        f"dc_gain_for_half_budget = {result.dc_gain_half:.0f}",
        f"pole_ratio_for_budget = {result.pole_ratio_alone:.0f}",
        f"pole_ratio_for_half_budget = {result.pole_ratio_half:.0f}",
        f"# pole ratios are f1 over the fastest integrator's unity frequency, {fastest_integrator(prototype):.1f} Hz",
        f"ripple_rise_half_budget_pair_db = {result.combined_rise:.4f}",
        f"lead_ns_for_budget = {result.lead_alone_ns:.2f}",
        f"ripple_rise_lag_0p1deg_db = {result.ripple_rise_01deg:.4f}",
        f"paper_dc_gain = {PAPER_DC_GAIN}",
        f"ripple_rise_paper_dc_gain_db = {result.ripple_rise_paper_gain:.4f}",
        f"ripple_rise_dc_gain_{REVIEW_DC_GAIN}_db = {result.ripple_rise_review_gain:.4f}",
        f"paper_pole_ratio = {PAPER_POLE_RATIO}",
        f"ripple_rise_paper_pole_ratio_db = {result.ripple_rise_paper_ratio:.4f}",
        f"spread_pct = {100 * PAPER_SPREAD:g}",
        f"spread_cases = {result.spread_cases}",
        f"spread_worst_db = {result.spread_worst_db:.4f}",
        f"paper_spread_worst_db = {PAPER_SPREAD_DB}",
        f"mismatch_sigma_pct = {100 * PAPER_SIGMA:g}",
        f"mismatch_samples = {samples}",
        f"mismatch_seed = {seed}",
        f"mismatch_worst_db = {result.mismatch_max_db:.4f}",
        f"mismatch_p99_db = {result.mismatch_p99_db:.4f}",
        f"mismatch_median_db = {result.mismatch_median_db:.4f}",
        f"paper_mismatch_worst_db = {PAPER_SIGMA_DB}",
    ]
    return lines
