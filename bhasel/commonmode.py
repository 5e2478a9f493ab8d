# ==============================================================================
# commonmode.py : hold common mode and start-up settling
# ==============================================================================
"""Common-mode error of the hold samples and cycles to settle after power-up."""

import numpy as np

DESIGN_CM      = 0.40                           # V
STARTUP_HOLDS  = 10                             # the start-up row allows ten cycles
CM_LEAST       = STARTUP_HOLDS + 10
FINAL_WINDOW   = 12                             # holds averaged for the final value
STARTUP_LEAST  = STARTUP_HOLDS + FINAL_WINDOW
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


def final_value(values, window=FINAL_WINDOW):
    """Mean hold CM over the last window holds.

    The hold CM moves with the sign of the held sample, and the tone's signs
    nearly alternate, so an even window holds as many of each and the mean
    does not depend on which hold is last.
    """
    return float(np.mean(values[-window:]))


def settling_cycles(values, final, band=STARTUP_BAND):
    """Smallest 1-based k with values k .. last all within band of final."""
    outside = np.flatnonzero(np.abs(values - final) > band)
    return int(outside[-1]) + 2 if outside.size else 1


def startup(vdd_waveform, vss_waveform):
    figures = {}
    for rail, waveform in (("vdd", vdd_waveform), ("vss", vss_waveform)):
        values = hold_common_mode(waveform, STARTUP_LEAST)
        final = final_value(values)
        figures[rail] = (settling_cycles(values, final), 1e3 * (final - DESIGN_CM))

    (cycles_vdd, final_vdd), (cycles_vss, final_vss) = figures["vdd"], figures["vss"]
    return {
        "cycles":             max(cycles_vdd, cycles_vss),
        "cycles_vdd":         cycles_vdd,
        "cycles_vss":         cycles_vss,
        "final_cm_error_mv":  max(final_vdd, final_vss, key=abs),
        "final_cm_vdd_mv":    final_vdd,
        "final_cm_vss_mv":    final_vss,
    }
