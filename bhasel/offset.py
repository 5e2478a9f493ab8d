# ==============================================================================
# offset.py : output offset and its reading through the pad
# ==============================================================================
"""Offset of the running S/H in input-short, and the tester's reading of it."""

import numpy as np

from bhasel.waveform import HOLD_CLOCK, HOLD_LAG, OUTPUT_COLUMNS

OFFSET_HOLDS = 4                                # averaged at the end
OFFSET_LEAST = 6
SPACING      = 1e-9                             # s, allowed inequality of the read gaps
SHORT        = "v(short)"
PAD          = "v(pad)"
READ_CLOCK   = "v(read)"

PADREAD_COLUMNS = OUTPUT_COLUMNS + (SHORT, PAD, READ_CLOCK)


def offset(waveform):
    holds = waveform.sample(waveform.differential(), waveform.hold_times(OFFSET_LEAST))
    return {"offset_mv": 1e3 * np.mean(holds[-OFFSET_HOLDS:])}


# ------------------------------------------------------------------------------
# Hold pulses
# ------------------------------------------------------------------------------

def hold_pulses(waveform):
    """Rising and falling edges of every whole ph2 pulse."""
    rises = waveform.edges(HOLD_CLOCK, falling=False)
    falls = waveform.edges(HOLD_CLOCK)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    if falls.size == 0:
        raise waveform.error(f"no whole pulse of {HOLD_CLOCK}")
    return rises, falls


def running_offset(waveform, before):
    """Mean differential on the ADC capacitors over the last holds before a time.

    A hold counts when input-short was already asserted as the S/H began to
    sample it, at the end of the previous hold.
    """
    _, falls = hold_pulses(waveform)
    clock = waveform[HOLD_CLOCK]
    threshold = 0.5 * (clock.min() + clock.max())
    previous_falls = np.concatenate([[waveform.time[0]], falls[:-1]])
    shorted = waveform.sample(waveform[SHORT], previous_falls) > threshold

    times = falls + HOLD_LAG
    chosen = times[shorted & (times < before)]
    if chosen.size < OFFSET_HOLDS:
        raise waveform.error(f"{chosen.size} running holds in input-short before "
                             f"{before:.6g} s, the measurement needs {OFFSET_HOLDS}")
    return float(np.mean(waveform.sample(waveform.differential(), chosen[-OFFSET_HOLDS:])))


# ------------------------------------------------------------------------------
# Pad reading
# ------------------------------------------------------------------------------

def check_reads(waveform, reads):
    """Three equally spaced reads in one ph2 pulse, which spans a freeze."""
    if reads.size != 3:
        raise waveform.error(f"{reads.size} falling edges of {READ_CLOCK}, exactly 3 are needed")
    gaps = np.diff(reads)
    if abs(gaps[1] - gaps[0]) > SPACING:
        raise waveform.error(f"the reads are not equally spaced ({gaps[0]:.6g} s "
                             f"and {gaps[1]:.6g} s)")

    rises, falls = hold_pulses(waveform)
    starts = rises[rises < reads[0]]
    if starts.size == 0 or np.any((falls > starts[-1]) & (falls < reads[-1])):
        raise waveform.error("the three reads do not lie in one frozen hold")


def padread(waveform):
    """outp, outn and outp again on the pad, against the running offset.

    Averaging the two outp reads places them at the time of the outn read,
    so a linear drift of the frozen output cancels.
    """
    reads = waveform.edges(READ_CLOCK)
    check_reads(waveform, reads)

    outp_first, outn, outp_again = waveform.sample(waveform[PAD], reads)
    reading = 0.5 * (outp_first + outp_again) - outn
    running = running_offset(waveform, reads[0])
    return {
        "error_mv":   1e3 * abs(reading - running),
        "reading_mv": 1e3 * reading,
        "offset_mv":  1e3 * running,
    }
