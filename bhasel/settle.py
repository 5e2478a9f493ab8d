# ==============================================================================
# settle.py : hold settling error and reset residue
# ==============================================================================
"""Settle bench: two long holds after 0.8 V differential input steps.

The settling error is read on the ADC capacitors while the ADC tracks, 40 ns
into the long hold and again just before the ADC opens at its end. The step
that the ADC's own switch adds when it opens is printed as the pedestal, and
the reset residue is read on the S/H outputs. Errors, pedestals and residues
are signed and named after the polarity of the held output. A positive hold
that is still rising gives a negative error_pos_mv.
"""

import numpy as np

from bhasel.waveform import HOLD_CLOCK, HOLD_LAG, OUTN, OUTP, OUTPUT_COLUMNS

RESET_CLOCK     = "v(xdut.ph1e)"
LONG_HOLD       = 150e-9                        # s, ph2 high longer than this
SETTLE_DELAY    = 40e-9                         # s, after the ph2 rising edge
TRACK_LEAD      = 2e-9                          # s, settled value ahead of the ph2 falling edge
CLOSING_CYCLES  = 4                             # normal holds after the last long one
FULL_SCALE      = 0.4                           # V, differential
STEP_TOLERANCE  = 0.1                           # of full scale, on the hold before a long one

COLUMNS = OUTPUT_COLUMNS + (OUTP, OUTN, RESET_CLOCK)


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


def step_origin(waveform, differential, falls, start, final):
    """Held value before the long hold from start, checked to be the other full scale."""
    earlier = falls[falls < start]
    if earlier.size == 0:
        raise waveform.error(f"no hold before the long hold at {start:.6g} s")
    before = waveform.sample(differential, earlier[-1] + HOLD_LAG)

    low, high = (1 - STEP_TOLERANCE) * FULL_SCALE, (1 + STEP_TOLERANCE) * FULL_SCALE
    if not (np.sign(before) == -np.sign(final) and low <= abs(before) <= high):
        raise waveform.error(
            f"the hold before the long hold at {start:.6g} s holds {1e3 * before:+.1f} mV, "
            f"not the other full scale ({-np.sign(final) * 1e3 * FULL_SCALE:+.0f} mV "
            f"within {100 * STEP_TOLERANCE:.0f} %), so the long hold is no full-scale step")
    return before


def settle(waveform):
    differential = waveform.differential()
    outputs = waveform.output_differential()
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
    reference = waveform.sample(outputs, resets[-1])

    results = {}
    for start, end in holds:
        early, final, held = waveform.sample(
            differential, [start + SETTLE_DELAY, end - TRACK_LEAD, end + HOLD_LAG])
        step_origin(waveform, differential, falls, start, held)

        after = resets[resets > end]
        if after.size == 0 or after[0] >= resets[-1]:
            raise waveform.error(f"no {RESET_CLOCK} falling edge between the long hold "
                                 f"ending at {end:.6g} s and the last reset")
        residue = waveform.sample(outputs, after[0]) - reference
        polarity = "pos" if final > 0 else "neg" if final < 0 else "zero"
        if polarity in results or polarity == "zero":
            raise waveform.error("the two long holds must settle to opposite polarities")
        results[polarity] = (early - final, held - final, residue)

    error_pos, pedestal_pos, residue_pos = results["pos"]
    error_neg, pedestal_neg, residue_neg = results["neg"]
    return {
        "error_mv":        1e3 * max(abs(error_pos), abs(error_neg)),
        "error_pos_mv":    1e3 * error_pos,
        "error_neg_mv":    1e3 * error_neg,
        "pedestal_pos_mv": 1e3 * pedestal_pos,
        "pedestal_neg_mv": 1e3 * pedestal_neg,
        "residue_mv":      1e3 * max(abs(residue_pos), abs(residue_neg)),
        "residue_pos_mv":  1e3 * residue_pos,
        "residue_neg_mv":  1e3 * residue_neg,
    }
