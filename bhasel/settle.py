# ==============================================================================
# settle.py : hold settling error, reset residue and frozen-hold droop
# ==============================================================================
"""Settle bench: full-scale steps between runs of ordinary holds, then one
long frozen hold of each sign.

The settling error is the value 40 ns into the first hold after a step from
the other full scale, less the value at the end of a later ordinary hold of
the same input, both read on the ADC capacitors while the ADC tracks. The
step that the ADC's own switch adds when it opens is printed as the
pedestal, and the reset residue is read on the S/H outputs at the reset that
follows the settled hold. The long holds give the droop of a frozen hold.
Errors, pedestals and residues are signed and named after the polarity of
the held output, so a positive hold that is still rising gives a negative
error_pos_mv. A droop is positive when the held value shrinks.
"""

import numpy as np

from bhasel.waveform import HOLD_CLOCK, HOLD_LAG, OUTN, OUTP, OUTPUT_COLUMNS

RESET_CLOCK     = "v(xdut.ph1e)"
LONG_HOLD       = 150e-9                        # s, ph2 high longer than this
SETTLE_DELAY    = 40e-9                         # s, after the ph2 rising edge
TRACK_LEAD      = 2e-9                          # s, tracked value ahead of the ph2 falling edge
SETTLED_HOLD    = 4                             # ordinary holds after the step hold
DROOP_START     = 100e-9                        # s, after the ph2 rising edge of a long hold
CLOSING_CYCLES  = 4                             # normal holds after the last long one
FULL_SCALE      = 0.4                           # V, differential
STEP_TOLERANCE  = 0.1                           # of full scale

COLUMNS = OUTPUT_COLUMNS + (OUTP, OUTN, RESET_CLOCK)


def polarity_name(value):
    return "pos" if value > 0 else "neg"


def full_scale(value):
    return abs(abs(value) - FULL_SCALE) <= STEP_TOLERANCE * FULL_SCALE


def hold_intervals(waveform):
    """Rising and falling edge of every whole ph2 interval in the record."""
    rises = waveform.edges(HOLD_CLOCK, falling=False)
    falls = waveform.edges(HOLD_CLOCK)
    holds = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            holds.append((start, later[0]))
    return holds


def step_holds(waveform, holds, tracked):
    """Index of the first hold after a full-scale step, by polarity."""
    steps = {}
    for index in range(1, len(holds)):
        start, end = holds[index]
        if end - start > LONG_HOLD:
            continue
        before, value = tracked[index - 1], tracked[index]
        if not (full_scale(value) and full_scale(before) and np.sign(before) == -np.sign(value)):
            continue
        polarity = polarity_name(value)
        if polarity in steps:
            raise waveform.error(f"two full-scale steps to {polarity} "
                                 f"(holds from {holds[steps[polarity]][0]:.6g} s and {start:.6g} s)")
        steps[polarity] = index

    for polarity in ("pos", "neg"):
        if polarity not in steps:
            raise waveform.error(f"no ordinary hold at {polarity} full scale after a hold at "
                                 f"the other full scale (within {100 * STEP_TOLERANCE:.0f} % "
                                 f"of {1e3 * FULL_SCALE:.0f} mV)")
    return steps


def settled_hold(waveform, holds, tracked, step):
    """Index of the ordinary hold SETTLED_HOLD after the step hold, checked to hold the same input."""
    settled = step + SETTLED_HOLD
    if settled >= len(holds):
        raise waveform.error(f"the record ends {len(holds) - 1 - step} holds after the step "
                             f"at {holds[step][0]:.6g} s, {SETTLED_HOLD} are needed")
    for index in range(step + 1, settled + 1):
        start, end = holds[index]
        if end - start > LONG_HOLD:
            raise waveform.error(f"the hold from {start:.6g} s, {index - step} after the step, "
                                 f"is a long hold, not an ordinary one")
        if not (full_scale(tracked[index]) and np.sign(tracked[index]) == np.sign(tracked[step])):
            raise waveform.error(f"the hold from {start:.6g} s, {index - step} after the step, "
                                 f"holds {1e3 * tracked[index]:+.1f} mV, not the step's own input")
    return settled


def droops(waveform, holds, differential):
    """Shrinking of each long hold's value in V/s, by polarity."""
    long_holds = [(start, end) for start, end in holds if end - start > LONG_HOLD]
    if len(long_holds) != 2:
        raise waveform.error(f"{len(long_holds)} long holds ({HOLD_CLOCK} high over "
                             f"{LONG_HOLD * 1e9:.0f} ns), exactly 2 are needed")
    results = {}
    for start, end in long_holds:
        early, late = waveform.sample(differential, [start + DROOP_START, end - TRACK_LEAD])
        polarity = polarity_name(late)
        if polarity in results or not full_scale(late):
            raise waveform.error("the two long holds must hold full scale of opposite polarities")
        span = end - TRACK_LEAD - start - DROOP_START
        results[polarity] = np.sign(late) * (early - late) / span
    return results, long_holds[-1][1]


def settle(waveform):
    differential = waveform.differential()
    outputs = waveform.output_differential()
    holds = hold_intervals(waveform)
    if not holds:
        raise waveform.error(f"no whole {HOLD_CLOCK} interval in the record")
    tracked = waveform.sample(differential, [end - TRACK_LEAD for _, end in holds])

    # frozen holds, then the reference residue from the last reset of the zero-input tail
    droop, last_long = droops(waveform, holds, differential)
    falls = waveform.edges(HOLD_CLOCK)
    closing = np.count_nonzero(falls > last_long)
    if closing < CLOSING_CYCLES:
        raise waveform.error(f"{closing} holds after the last long hold, "
                             f"at least {CLOSING_CYCLES} are needed")
    resets = waveform.edges(RESET_CLOCK)
    if resets.size == 0:
        raise waveform.error(f"no falling edge of {RESET_CLOCK}")
    reference = waveform.sample(outputs, resets[-1])

    # steps against the end of a later ordinary hold
    results = {}
    for polarity, step in step_holds(waveform, holds, tracked).items():
        settled = settled_hold(waveform, holds, tracked, step)
        start, end = holds[settled]
        early = waveform.sample(differential, holds[step][0] + SETTLE_DELAY)
        final, held = tracked[settled], waveform.sample(differential, end + HOLD_LAG)

        after = resets[resets > end]
        if after.size == 0 or after[0] >= resets[-1]:
            raise waveform.error(f"no {RESET_CLOCK} falling edge between the hold ending at "
                                 f"{end:.6g} s and the last reset")
        residue = waveform.sample(outputs, after[0]) - reference
        results[polarity] = (early - final, held - final, residue)

    error_pos, pedestal_pos, residue_pos = results["pos"]
    error_neg, pedestal_neg, residue_neg = results["neg"]
    return {
        "error_mv":            1e3 * max(abs(error_pos), abs(error_neg)),
        "error_pos_mv":        1e3 * error_pos,
        "error_neg_mv":        1e3 * error_neg,
        "pedestal_pos_mv":     1e3 * pedestal_pos,
        "pedestal_neg_mv":     1e3 * pedestal_neg,
        "residue_mv":          1e3 * max(abs(residue_pos), abs(residue_neg)),
        "residue_pos_mv":      1e3 * residue_pos,
        "residue_neg_mv":      1e3 * residue_neg,
        "droop_pos_mv_per_us": 1e-3 * droop["pos"],
        "droop_neg_mv_per_us": 1e-3 * droop["neg"],
    }
