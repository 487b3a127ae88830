"""Per-cycle loop error from the detector's two inputs."""

import numpy as np

from mocrel import measure


def cycle_errors(refd, fbp, sel_rise, sel_fall):
    """e[k] = t(fbp rise) - t(refd rise) inside window k, positive when the ring is slow.

    Windows without both edges give NaN, so that a lost cycle stays visible."""
    for name, values in (("refd", refd), ("fbp", fbp), ("sel_rise", sel_rise), ("sel_fall", sel_fall)):
        if values is None or len(values) == 0:
            raise measure.MeasurementError(f"cycle_errors: no {name} edges")
    refd, fbp = np.asarray(refd, float), np.asarray(fbp, float)
    sel_rise, sel_fall = np.asarray(sel_rise, float), np.asarray(sel_fall, float)
    errors, times = [], []
    for opened in sel_rise:
        later = sel_fall[sel_fall > opened]
        if len(later) == 0:
            break
        closed = later[0]
        inside_ref = refd[(refd >= opened) & (refd <= closed)]
        inside_fb = fbp[(fbp >= opened) & (fbp <= closed)]
        times.append(opened)
        if len(inside_ref) and len(inside_fb):
            errors.append(inside_fb[0] - inside_ref[0])
        else:
            errors.append(np.nan)
    if not errors:
        raise measure.MeasurementError("cycle_errors: no complete window")
    return np.array(times), np.array(errors)


def window_errors(wave_time, refd, fbp, window, level=0.9):
    """cycle_errors from the sampled refd, fbp and window waveforms, crossing `level`."""
    return cycle_errors(
        measure.edges(wave_time, refd, level, "rise"),
        measure.edges(wave_time, fbp, level, "rise"),
        measure.edges(wave_time, window, level, "rise"),
        measure.edges(wave_time, window, level, "fall"),
    )
