"""Transistor loop against the model after a phase step."""

import numpy as np


def model_error_pct(measured_phase_s, model_phase_s, step_s):
    """Largest difference of two phase-error records after the same phase step, in % of the step.

    Both records hold the phase error (divided edge minus reference edge, s) at the same
    reference edges, from the detector's release onwards, so element k of each belongs to
    the same edge. With e_t the transistor loop's and e_m the model's record,

        error = 100 max_k |e_t[k] - e_m[k]| / |step_s|

    The MASH pattern is in both records when the model replays the same sequence, so it
    cancels in the difference. Records of unequal length, an empty record, a value that is
    not finite or a zero step raise ValueError.
    """
    measured = np.asarray(measured_phase_s, dtype=float)
    model = np.asarray(model_phase_s, dtype=float)
    if measured.ndim != 1 or model.ndim != 1 or len(measured) == 0:
        raise ValueError("each phase record must be a non-empty sequence")
    if len(measured) != len(model):
        raise ValueError(f"the records differ in length ({len(measured)} and {len(model)} edges)")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise ValueError("a phase record holds a value that is not finite")
    if not np.isfinite(step_s) or step_s == 0:
        raise ValueError(f"the step must be finite and non-zero, not {step_s!r}")
    return float(100 * np.max(np.abs(measured - model)) / abs(step_s))
