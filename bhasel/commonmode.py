# ==============================================================================
# commonmode.py : hold common mode and start-up settling
# ==============================================================================
"""Common-mode error of the hold samples and cycles to settle after power-up.

The settled hold CM moves with the held sample, and the coherent 31/64 fs
tone repeats its samples every 64 holds. Each hold is therefore compared
with the hold at the same position of the pattern in the last 64 holds of
the record, and the final level is the mean of those 64. A CM that still
drifts by more than the band over one pattern counts late, and one that
drifts by less counts as settled. The measurement raises when the count
comes within STARTUP_GUARD holds of the settled window, where the record
is too short to show it.
"""

import numpy as np

from bhasel.waveform import OUTPUT_COLUMNS

DESIGN_CM      = 0.40                           # V
STARTUP_HOLDS  = 10                             # the start-up row allows ten cycles
CM_LEAST       = STARTUP_HOLDS + 10

PATTERN        = 64                             # holds, one period of the tone's samples
STARTUP_LEAST  = PATTERN + 16
STARTUP_GUARD  = 5                              # holds in band between the count and the window
STARTUP_BAND   = 10e-3                          # V, around the settled value
V2_CYCLES      = (3, 10)

V2              = "v(xdut.v2)"
STARTUP_COLUMNS = OUTPUT_COLUMNS + (V2,)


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


def settled_reference(values, period=PATTERN):
    """Value of the last period at the pattern position of every hold."""
    first = values.size - period
    return values[first + (np.arange(values.size) - first) % period]


def settling_cycles(values, band=STARTUP_BAND, period=PATTERN):
    """Smallest 1-based k with holds k .. last all within band of their settled value."""
    outside = np.flatnonzero(np.abs(values - settled_reference(values, period)) > band)
    return int(outside[-1]) + 2 if outside.size else 1


def startup_rail(waveform):
    times = waveform.hold_times(STARTUP_LEAST)
    values = waveform.sample(waveform.common_mode(), times)
    cycles = settling_cycles(values)

    # a count inside the guard leaves too few holds compared with the window
    window = values.size - PATTERN + 1
    if cycles > window - STARTUP_GUARD:
        raise waveform.error(
            f"the hold CM stays within {1e3 * STARTUP_BAND:.0f} mV only from hold {cycles}, "
            f"and the settled window of the {values.size}-hold record starts at hold {window}, "
            f"so the record cannot show the count (at least {STARTUP_GUARD} holds are needed "
            f"between them)")

    v2 = waveform.sample(waveform[V2], times)
    figures = {"cycles": cycles, "final_cm_mv": 1e3 * (np.mean(values[-PATTERN:]) - DESIGN_CM)}
    for cycle in V2_CYCLES:
        figures[f"v2_cycle{cycle}_mv"] = 1e3 * v2[cycle - 1]
    figures["v2_final_mv"] = 1e3 * np.mean(v2[-PATTERN:])
    return figures


def startup(vdd_waveform, vss_waveform):
    rails = {"vdd": startup_rail(vdd_waveform), "vss": startup_rail(vss_waveform)}

    figures = {
        "cycles":            max(rail["cycles"] for rail in rails.values()),
        "final_cm_error_mv": max((rail["final_cm_mv"] for rail in rails.values()), key=abs),
    }
    for name, rail in rails.items():
        figures[f"cycles_{name}"] = rail["cycles"]
    for name, rail in rails.items():
        figures[f"final_cm_{name}_mv"] = rail["final_cm_mv"]
    for name, rail in rails.items():
        for cycle in V2_CYCLES:
            figures[f"v2_cycle{cycle}_{name}_mv"] = rail[f"v2_cycle{cycle}_mv"]
        figures[f"v2_final_{name}_mv"] = rail["v2_final_mv"]
    return figures
