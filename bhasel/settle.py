# ==============================================================================
# settle.py : hold settling error and reset residue
# ==============================================================================
"""Settle bench: two long holds after 0.8 V differential input steps.

Errors and residues are signed and named after the polarity of the held
output. A positive hold that is still rising gives a negative error_pos_mv.
"""

import numpy as np

from bhasel.waveform import HOLD_CLOCK, HOLD_LEAD, OUTPUT_COLUMNS

RESET_CLOCK    = "v(xdut.ph1e)"
LONG_HOLD      = 150e-9                         # s, ph2 high longer than this
SETTLE_DELAY   = 40e-9                          # s, after the ph2 rising edge
CLOSING_CYCLES = 4                              # normal holds after the last long one

COLUMNS = OUTPUT_COLUMNS + (RESET_CLOCK,)


def long_holds(waveform):
    """Rising and falling edge of every ph2 interval longer than LONG_HOLD."""
    rises = waveform.edges(HOLD_CLOCK, falling=False)
    falls = waveform.edges(HOLD_CLOCK)
    holds = []
    for start in rises:
        later = falls[falls > start]
        if later.size and later[0] - start > LONG_HOLD:
            holds.append((start, later[0]))
    return holds, falls


def settle(waveform):
    differential = waveform.differential()
    holds, falls = long_holds(waveform)
    if len(holds) != 2:
        raise waveform.error(f"{len(holds)} long holds ({HOLD_CLOCK} high over "
                             f"{LONG_HOLD * 1e9:.0f} ns), exactly 2 are needed")

    # reference residue from the last reset of the zero-input tail
    closing = np.count_nonzero(falls > holds[-1][1])
    if closing < CLOSING_CYCLES:
        raise waveform.error(f"{closing} holds after the last long hold, "
                             f"at least {CLOSING_CYCLES} are needed")
    resets = waveform.edges(RESET_CLOCK)
    if resets.size == 0:
        raise waveform.error(f"no falling edge of {RESET_CLOCK}")
    reference = waveform.sample(differential, resets[-1])

    results = {}
    for start, end in holds:
        early, final = waveform.sample(differential, [start + SETTLE_DELAY, end - HOLD_LEAD])
        after = resets[resets > end]
        if after.size == 0 or after[0] >= resets[-1]:
            raise waveform.error(f"no {RESET_CLOCK} falling edge between the long hold "
                                 f"ending at {end:.6g} s and the last reset")
        residue = waveform.sample(differential, after[0]) - reference
        polarity = "pos" if final > 0 else "neg" if final < 0 else "zero"
        if polarity in results or polarity == "zero":
            raise waveform.error("the two long holds must settle to opposite polarities")
        results[polarity] = (early - final, residue)

    error_pos, residue_pos = results["pos"]
    error_neg, residue_neg = results["neg"]
    return {
        "error_mv":       1e3 * max(abs(error_pos), abs(error_neg)),
        "error_pos_mv":   1e3 * error_pos,
        "error_neg_mv":   1e3 * error_neg,
        "residue_mv":     1e3 * max(abs(residue_pos), abs(residue_neg)),
        "residue_pos_mv": 1e3 * residue_pos,
        "residue_neg_mv": 1e3 * residue_neg,
    }
