# ==============================================================================
# sumnode.py : summing-node dips at the phase changes
# ==============================================================================
"""Lowest voltage of the summing nodes gp and gn after each phase change.

The reset change runs from each ph2 falling edge to WINDOW after the next
ph1 rising edge, the hold change from each ph1 falling edge to WINDOW after
the next ph2 rising edge. Changes before SKIP are left to the start.
"""

import numpy as np

from bhasel.waveform import TIME

GP          = "v(xdut.gp)"
GN          = "v(xdut.gn)"
PH1         = "v(xdut.ph1)"
PH2         = "v(xdut.ph2)"
SKIP        = 1.0e-6                            # s
WINDOW      = 15e-9                             # s, after the closing edge
LEAST       = 8                                 # changes of each kind

COLUMNS = (TIME, GP, GN, PH1, PH2)


def change_windows(waveform, opening, closing):
    """(start, end) of every change from an opening edge to WINDOW past the next closing edge."""
    starts = waveform.edges(opening)
    ends = waveform.edges(closing, falling=False)
    windows = []
    for start in starts[starts > SKIP]:
        later = ends[ends > start]
        if later.size and later[0] + WINDOW <= waveform.time[-1]:
            windows.append((start, later[0] + WINDOW))
    if len(windows) < LEAST:
        raise waveform.error(f"{len(windows)} changes from {opening} to {closing} after "
                             f"{SKIP * 1e6:g} us, the measurement needs at least {LEAST}")
    return windows


def lowest(waveform, windows):
    """Lowest of gp and gn over the windows, with the time at which it falls."""
    nodes = np.minimum(waveform[GP], waveform[GN])
    worst, when = np.inf, None
    for start, end in windows:
        inside = (waveform.time >= start) & (waveform.time <= end)
        index = np.flatnonzero(inside)
        if index.size == 0:
            raise waveform.error(f"no sample between {start:.6g} s and {end:.6g} s")
        low = index[np.argmin(nodes[index])]
        if nodes[low] < worst:
            worst, when = nodes[low], waveform.time[low]
    return worst, when


def sumnode(waveform):
    reset, reset_time = lowest(waveform, change_windows(waveform, PH2, PH1))
    hold, hold_time = lowest(waveform, change_windows(waveform, PH1, PH2))
    return {
        "reset_min_mv":   1e3 * reset,
        "hold_min_mv":    1e3 * hold,
        "reset_min_ns":   1e9 * reset_time,
        "hold_min_ns":    1e9 * hold_time,
    }
