# ==============================================================================
# commonmode.py : hold common mode and start-up settling
# ==============================================================================
"""Common-mode error of the hold samples and cycles to settle after power-up."""

import numpy as np

DESIGN_CM      = 0.40                           # V
STARTUP_HOLDS  = 10                             # the start-up row allows ten cycles
CM_LEAST       = STARTUP_HOLDS + 10
STARTUP_LEAST  = 15
STARTUP_BAND   = 10e-3                          # V, around the final value


def hold_common_mode(waveform, least):
    return waveform.sample(waveform.common_mode(), waveform.hold_times(least))


def cm(waveform):
    error = hold_common_mode(waveform, CM_LEAST)[STARTUP_HOLDS:] - DESIGN_CM
    worst = error[np.argmax(np.abs(error))]
    return {
        "error_mv":  1e3 * worst,
        "cm_min_mv": 1e3 * error.min(),
        "cm_max_mv": 1e3 * error.max(),
    }


def settling_cycles(values, band=STARTUP_BAND):
    """Smallest 1-based k with values k .. last all within band of the last."""
    outside = np.flatnonzero(np.abs(values - values[-1]) > band)
    return int(outside[-1]) + 2 if outside.size else 1


def startup(vdd_waveform, vss_waveform):
    figures = {}
    for rail, waveform in (("vdd", vdd_waveform), ("vss", vss_waveform)):
        values = hold_common_mode(waveform, STARTUP_LEAST)
        figures[rail] = (settling_cycles(values), 1e3 * (values[-1] - DESIGN_CM))

    (cycles_vdd, final_vdd), (cycles_vss, final_vss) = figures["vdd"], figures["vss"]
    return {
        "cycles":             max(cycles_vdd, cycles_vss),
        "cycles_vdd":         cycles_vdd,
        "cycles_vss":         cycles_vss,
        "final_cm_error_mv":  max(final_vdd, final_vss, key=abs),
        "final_cm_vdd_mv":    final_vdd,
        "final_cm_vss_mv":    final_vss,
    }
