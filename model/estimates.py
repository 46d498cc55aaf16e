import dataclasses

from model import budget, frontend, link, loop, pda

LF_HZ = 0.5e6
HF_HZ = 50e6
LF_LIMIT_UIPP = 8.0
HF_LIMIT_UIPP = 1.0
RESOLUTION_UIPP = 0.01


def estimates(slice, depth=loop.DEPTH, update_bits=loop.UPDATE_BITS, seed=1):
    """The model's figures for one slice: pad eye, codes, jitter tolerance and the timing budget.

    jtol_lf_uipp runs at the slice's own rx_amp offset, jtol_hf_uipp at the worse of a threshold
    33 mV above and below the eye's vertical centre. Both carry 5 ps rms random jitter and pass at an
    estimated error rate of at most 1e-12, searched to 0.01 UIpp.
    """
    trim_a, trim_b, vref_code = frontend.chosen_codes(slice)
    slice = dataclasses.replace(slice, trim_a=trim_a, trim_b=trim_b, vref_code=vref_code)
    eye = pda.slice_eye(slice)
    front = frontend.FrontEnd(slice, link.prbs7(2 * link.PERIOD + 16), seed)
    lines, budget_uipp = budget.timing(slice, eye=eye)
    tracking = budget.tracking(slice, depth=depth, update_bits=update_bits)

    lf, lf_bound = loop.tolerance(slice, LF_HZ, seed, depth, update_bits, RESOLUTION_UIPP, 0.5, LF_LIMIT_UIPP)
    hf = [loop.tolerance(corner, HF_HZ, seed, depth, update_bits, RESOLUTION_UIPP, 0.125, HF_LIMIT_UIPP)[0]
          for corner in loop.slicing_corners(slice, eye)]
    return {
        "model_eye_height_mv": eye.height_v * 1e3,
        "model_eye_width_ui": eye.width_ui,
        "model_tap_c_eye_width_ui": float(front.tap_c_width_ui),
        "model_phase_code": loop.start_position(front),
        "jtol_lf_uipp": lf,
        "jtol_lf_at_limit": int(lf_bound),
        "jtol_hf_uipp": min(hf),
        "jtol_hf_threshold_up_uipp": hf[0],
        "jtol_hf_threshold_down_uipp": hf[1],
        "depth": depth,
        "update_bits": update_bits,
        "vref_code": vref_code,
        "trim_a": trim_a,
        "trim_b": trim_b,
        "budget_hf_uipp": budget_uipp,
        "budget": [(line.name, line.ui) for line in lines],
        "lf_closest_approach_ui": tracking["closest_approach_ui"],
        "lf_slew_ui_per_bit": tracking["slew_ui_per_bit"],
        "lf_slope_ui_per_bit": tracking["slope_ui_per_bit"],
    }
