# ==============================================================================
# offset.py : output offset and its reading through the pad
# ==============================================================================
"""Offset bench in input-short, and the tester reading of it at the pad.

The pad carries outp at the first falling edge of v(read) and outn at the
second. The S/H outputs are sampled at the same two instants, so hold droop
between the reads cancels from error_mv.
"""

import numpy as np

from bhasel.waveform import OUTN, OUTP, TIME

OFFSET_HOLDS = 4                                # averaged at the end
OFFSET_LEAST = 6
PAD          = "v(pad)"
READ_CLOCK   = "v(read)"

PADREAD_COLUMNS = (TIME, OUTP, OUTN, PAD, READ_CLOCK)


def offset(waveform):
    holds = waveform.sample(waveform.differential(), waveform.hold_times(OFFSET_LEAST))
    return {"offset_mv": 1e3 * np.mean(holds[-OFFSET_HOLDS:])}


def padread(waveform):
    reads = waveform.edges(READ_CLOCK)
    if reads.size != 2:
        raise waveform.error(f"{reads.size} falling edges of {READ_CLOCK}, exactly 2 are needed")
    first, second = reads

    pad_outp, pad_outn = waveform.sample(waveform[PAD], [first, second])
    reading = pad_outp - pad_outn
    true_offset = waveform.sample(waveform[OUTP], first) - waveform.sample(waveform[OUTN], second)
    return {
        "error_mv":   1e3 * abs(reading - true_offset),
        "reading_mv": 1e3 * reading,
        "offset_mv":  1e3 * true_offset,
    }
