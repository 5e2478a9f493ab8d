# ==============================================================================
# spectrum.py : SINAD and THD of a coherent record
# ==============================================================================
"""Tone bench: a coherent tone in bin 31 of 64 hold samples, no window."""

import numpy as np

RECORD_LENGTH   = 64
SIGNAL_BIN      = 31
SETTLING_CYCLES = 12
HARMONICS       = range(2, 10)


def folded_bin(frequency_bin, length):
    """Bin of an alias folded into 0 .. length/2."""
    folded = frequency_bin % length
    return length - folded if folded > length // 2 else folded


def bin_powers(record):
    """Power of each rfft bin, as the mean square of its sine in the record."""
    length = record.size
    spectrum = np.fft.rfft(record)
    power = 2 * np.abs(spectrum) ** 2 / length ** 2

    # DC and Nyquist have no mirror image in the other half of the spectrum
    power[0] /= 2
    if length % 2 == 0:
        power[-1] /= 2
    return spectrum, power


def coherent_figures(record, signal_bin=SIGNAL_BIN, harmonics=HARMONICS):
    record = np.asarray(record, dtype=float)
    length = record.size
    spectrum, power = bin_powers(record)

    harmonic_bins = {folded_bin(order * signal_bin, length) for order in harmonics}
    harmonic_bins -= {0, signal_bin}

    signal = power[signal_bin]
    noise_and_distortion = power[1:].sum() - signal
    distortion = power[sorted(harmonic_bins)].sum()

    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "sinad_db":    10 * np.log10(signal / noise_and_distortion),
            "thd_db":      10 * np.log10(distortion / signal),
            "amplitude_v": 2 * np.abs(spectrum[signal_bin]) / length,
        }


def tone(waveform):
    holds = waveform.sample(waveform.differential(),
                            waveform.hold_times(SETTLING_CYCLES + RECORD_LENGTH))
    figures = coherent_figures(holds[-RECORD_LENGTH:])
    if figures["amplitude_v"] == 0:
        raise waveform.error(f"no tone in bin {SIGNAL_BIN} of the last {RECORD_LENGTH} holds")
    return figures
