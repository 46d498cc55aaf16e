import dataclasses

from model import budget, frontend, link, loop, pda

LF_HZ = 0.5e6
HF_HZ = 50e6
LF_ROW_UIPP = 2.0
HF_ROW_UIPP = 0.15
LF_LIMIT_UIPP = 8.0
HF_LIMIT_UIPP = 1.0
LF_STEP_UIPP = 0.05
HF_STEP_UIPP = 0.01
DEPTHS = (1, 2, 3)


def tolerances(slice, eye, depth, update_bits, seeds=loop.SEEDS, ckb_pair=False, latency_periods=None):
    """jtol at 0.5 MHz at the slice's own threshold, whether that scan reached its limit, jtol at
    50 MHz with the threshold 42.5 mV above and below the eye centre, and the three searches. The
    loop latency is the slice corner's unless given."""
    options = {"ckb_pair": ckb_pair, "latency_periods": latency_periods}
    lf = loop.tolerance(slice, LF_HZ, LF_STEP_UIPP, LF_LIMIT_UIPP, seeds, depth, update_bits, **options)
    hf = [loop.tolerance(corner, HF_HZ, HF_STEP_UIPP, HF_LIMIT_UIPP, seeds, depth, update_bits, **options)
          for corner in loop.slicing_corners(slice, eye)]
    return lf.uipp, lf.at_limit, [each.uipp for each in hf], [lf, *hf]


def margin(lf, hf):
    """The smaller of the two tolerances over their rows; both rows are met at 1 or more."""
    return min(lf / LF_ROW_UIPP, min(hf) / HF_ROW_UIPP)


def choose_depth(found):
    """The depth with the largest smaller margin, 2 on a tie, then the lower one."""
    return max(found, key=lambda depth: (round(margin(found[depth][0], found[depth][2]), 9), depth == 2, -depth))


def estimates(slice, depths=DEPTHS, update_bits=loop.UPDATE_BITS, seeds=loop.SEEDS):
    """The model's figures for one slice: pad eye, codes, filter depth, jitter tolerance and the timing budget.

    jtol_lf_uipp runs at the slice's own threshold, jtol_hf_uipp at the worse of a threshold 42.5 mV above
    and below the eye's vertical centre. Both carry 5 ps rms random jitter and pass at an estimated
    error rate of at most 1e-12 for every seed, scanned from zero in 0.05 UIpp at 0.5 MHz and 0.01 UIpp
    at 50 MHz to the first failure, with its last step bisected three times. Each depth in depths is
    run, and the depth is the slice's where it holds one, else the model's choice among them.
    """
    trim_a, trim_b, vref_code = frontend.chosen_codes(slice)
    slice = dataclasses.replace(slice, trim_a=trim_a, trim_b=trim_b, vref_code=vref_code)
    eye = pda.slice_eye(slice)
    front = frontend.FrontEnd(slice, link.prbs7(2 * link.PERIOD + 16), seeds[0])
    lines, budget_uipp = budget.timing(slice, eye=eye)

    found = {depth: tolerances(slice, eye, depth, update_bits, seeds) for depth in depths}
    depth = choose_depth(found) if slice.depth is None else slice.depth
    if depth not in found:
        found[depth] = tolerances(slice, eye, depth, update_bits, seeds)
    lf, lf_bound, hf, searches = found[depth]
    hf_worse = searches[1] if hf[0] <= hf[1] else searches[2]
    tracking = budget.tracking(slice, depth=depth, update_bits=update_bits)

    figures = {
        "model_eye_height_mv": eye.height_v * 1e3,
        "model_eye_width_ui": eye.width_ui,
        "model_tap_c_eye_width_ui": float(front.tap_c_width_ui),
        "model_phase_code": loop.start_position(front),
        "jtol_lf_uipp": lf,
        "jtol_lf_at_limit": int(lf_bound),
        "jtol_lf_worst_seed": searches[0].worst_seed,
        "jtol_hf_uipp": min(hf),
        "jtol_hf_at_limit": int(hf_worse.at_limit),
        "jtol_hf_worst_seed": hf_worse.worst_seed,
        "jtol_seeds": len(seeds),
        "jtol_hf_threshold_up_uipp": hf[0],
        "jtol_hf_threshold_down_uipp": hf[1],
        "depth": depth,
        "update_bits": update_bits,
        "loop_latency_bits": budget.latency_bits(slice.corner),
        "vref_code": vref_code,
        "trim_a": trim_a,
        "trim_b": trim_b,
        "budget_hf_uipp": budget_uipp,
        "budget": [(line.name, line.ui) for line in lines],
        "phase_inl_ui": budget.inl_ui(slice),
        "lf_closest_approach_ui": tracking["closest_approach_ui"],
        "lf_even_bound_ui": tracking["even_bound_ui"],
        "lf_slew_ui_per_bit": tracking["slew_ui_per_bit"],
        "lf_slope_ui_per_bit": tracking["slope_ui_per_bit"],
    }
    for each in sorted(found):
        figures[f"jtol_lf_d{each}_uipp"] = found[each][0]
        figures[f"jtol_hf_d{each}_uipp"] = min(found[each][2])
    return figures
