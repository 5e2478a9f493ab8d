# ==============================================================================
# settle.py : hold settling error, reset residue and long-hold droop
# ==============================================================================
"""Settle bench: a full-scale step of each sign, ordinary holds of the new
input, then one long hold of it with the clock stopped.

The settling error is the value 40 ns into the first hold after a step from
the other full scale, less the settled value of the same input. The settled
value comes from the long hold that follows: a line is fitted over its flat
part, from 300 ns on, and brought back to 40 ns after its ph2 rising edge,
so the droop of the hold is removed. The long hold must have stopped moving
there, or the measurement fails. Both are read on the ADC capacitors while
the ADC tracks. The step that the ADC's own switch adds when it opens is
printed as the pedestal, and the reset residue is read on the S/H outputs at
the reset that follows the long hold. Errors, pedestals and residues are
signed and named after the polarity of the held output, so a positive hold
that is still rising gives a negative error_pos_mv. A droop is positive when
the held value shrinks.
"""

import numpy as np

from bhasel.waveform import HOLD_CLOCK, HOLD_LAG, OUTN, OUTP, OUTPUT_COLUMNS

RESET_CLOCK     = "v(xdut.ph1e)"
LONG_HOLD       = 150e-9                        # s, ph2 high longer than this
LEAST_LONG_HOLD = 500e-9                        # s
SETTLE_DELAY    = 40e-9                         # s, after the ph2 rising edge
TRACK_LEAD      = 2e-9                          # s, tracked value ahead of the ph2 falling edge
ORDINARY_HOLDS  = 4                             # least, between the step hold and the long hold
FLAT_START      = 300e-9                        # s, after the ph2 rising edge of a long hold
FLAT_TOLERANCE  = 20e-6                         # V, largest departure from the fitted line
CLOSING_CYCLES  = 4                             # holds after the last long one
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


def long_holds(waveform, holds):
    """Indices of the long holds, each checked to last long enough."""
    found = [index for index, (start, end) in enumerate(holds) if end - start > LONG_HOLD]
    for index in found:
        start, end = holds[index]
        if end - start < LEAST_LONG_HOLD:
            raise waveform.error(f"the long hold from {start:.6g} s lasts "
                                 f"{1e9 * (end - start):.0f} ns, at least "
                                 f"{1e9 * LEAST_LONG_HOLD:.0f} ns are needed")
    if len(found) != 2:
        raise waveform.error(f"{len(found)} long holds ({HOLD_CLOCK} high over "
                             f"{LONG_HOLD * 1e9:.0f} ns), exactly 2 are needed")
    return found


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
    """Index of the long hold after the step, reached through ordinary holds of the same input."""
    for index in range(step + 1, len(holds)):
        start, end = holds[index]
        if not (full_scale(tracked[index]) and np.sign(tracked[index]) == np.sign(tracked[step])):
            raise waveform.error(f"the hold from {start:.6g} s, {index - step} after the step, "
                                 f"holds {1e3 * tracked[index]:+.1f} mV, not the step's own input")
        if end - start > LONG_HOLD:
            if index - step - 1 < ORDINARY_HOLDS:
                raise waveform.error(f"the long hold from {start:.6g} s follows the step after "
                                     f"{index - step - 1} ordinary holds, at least "
                                     f"{ORDINARY_HOLDS} are needed")
            return index
    raise waveform.error(f"no long hold after the step at {holds[step][0]:.6g} s")


def settled_line(waveform, values, start, end):
    """Line fitted over the flat part of a long hold: its value 40 ns in, and its slope."""
    time = waveform.time
    flat = (time >= start + FLAT_START) & (time <= end - TRACK_LEAD)
    if np.count_nonzero(flat) < 10:
        raise waveform.error(f"too few points in the flat part of the long hold from {start:.6g} s")
    since = time[flat] - start
    slope, level = np.polyfit(since, values[flat], 1)
    departure = np.max(np.abs(values[flat] - (level + slope * since)))
    if departure > FLAT_TOLERANCE:
        raise waveform.error(f"the long hold from {start:.6g} s is still moving after "
                             f"{1e9 * FLAT_START:.0f} ns ({1e3 * departure:.3f} mV from a line, "
                             f"{1e3 * FLAT_TOLERANCE:.3f} mV allowed)")
    return level + slope * SETTLE_DELAY, slope


def settle(waveform):
    differential = waveform.differential()
    outputs = waveform.output_differential()
    holds = hold_intervals(waveform)
    if not holds:
        raise waveform.error(f"no whole {HOLD_CLOCK} interval in the record")
    tracked = waveform.sample(differential, [end - TRACK_LEAD for _, end in holds])
    long_indices = long_holds(waveform, holds)

    # reference residue from the last reset of the zero-input tail
    falls = waveform.edges(HOLD_CLOCK)
    closing = np.count_nonzero(falls > holds[long_indices[-1]][1])
    if closing < CLOSING_CYCLES:
        raise waveform.error(f"{closing} holds after the last long hold, "
                             f"at least {CLOSING_CYCLES} are needed")
    resets = waveform.edges(RESET_CLOCK)
    if resets.size == 0:
        raise waveform.error(f"no falling edge of {RESET_CLOCK}")
    reference = waveform.sample(outputs, resets[-1])

    # steps against the settled line of the long hold of the same input
    results = {}
    for polarity, step in step_holds(waveform, holds, tracked).items():
        settled = settled_hold(waveform, holds, tracked, step)
        start, end = holds[settled]
        level, slope = settled_line(waveform, differential, start, end)
        early = waveform.sample(differential, holds[step][0] + SETTLE_DELAY)
        held = waveform.sample(differential, end + HOLD_LAG)

        after = resets[resets > end]
        if after.size == 0 or after[0] >= resets[-1]:
            raise waveform.error(f"no {RESET_CLOCK} falling edge between the hold ending at "
                                 f"{end:.6g} s and the last reset")
        residue = waveform.sample(outputs, after[0]) - reference
        droop = -np.sign(level) * slope
        results[polarity] = (early - level, held - tracked[settled], residue, droop)

    error_pos, pedestal_pos, residue_pos, droop_pos = results["pos"]
    error_neg, pedestal_neg, residue_neg, droop_neg = results["neg"]
    return {
        "error_mv":            1e3 * max(abs(error_pos), abs(error_neg)),
        "error_pos_mv":        1e3 * error_pos,
        "error_neg_mv":        1e3 * error_neg,
        "pedestal_pos_mv":     1e3 * pedestal_pos,
        "pedestal_neg_mv":     1e3 * pedestal_neg,
        "residue_mv":          1e3 * max(abs(residue_pos), abs(residue_neg)),
        "residue_pos_mv":      1e3 * residue_pos,
        "residue_neg_mv":      1e3 * residue_neg,
        "droop_pos_mv_per_us": 1e-3 * droop_pos,
        "droop_neg_mv_per_us": 1e-3 * droop_neg,
    }
