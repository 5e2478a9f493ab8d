# ==============================================================================
# waveform.py : wrdata reader, clock edges and hold samples
# ==============================================================================
"""Waveforms written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

TIME       = "time"
OUTP       = "v(outp)"
OUTN       = "v(outn)"
ADCP       = "v(adcp)"
ADCN       = "v(adcn)"
HOLD_CLOCK = "v(xdut.ph2)"
HOLD_LAG   = 1e-9                               # s, ADC sample after the ph2 falling edge

OUTPUT_COLUMNS = (TIME, ADCP, ADCN, HOLD_CLOCK)


class WaveformError(ValueError):
    """A waveform file that cannot be measured."""


def crossings(time, values, falling=True):
    """Times where values cross the midpoint of their range."""
    middle = 0.5 * (values.min() + values.max())
    above = values > middle
    if falling:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(~above[:-1] & above[1:])

    before, after = values[index], values[index + 1]
    fraction = (middle - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


class Waveform:
    """Named columns of one waveform file."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]

    @property
    def time(self):
        return self.columns[TIME]

    def error(self, problem):
        return WaveformError(f"{self.path}: {problem}")

    def edges(self, name, falling=True):
        return crossings(self.time, self[name], falling)

    def sample(self, values, times):
        """Linear interpolation of values at times inside the record."""
        times = np.asarray(times, dtype=float)
        outside = (times < self.time[0]) | (times > self.time[-1])
        if outside.any():
            raise self.error(f"sample time {times[outside][0]:.6g} s lies outside the record")
        return np.interp(times, self.time, values)

    def hold_times(self, least, clock=HOLD_CLOCK):
        """Sample times 1 ns after every falling edge of the hold clock.

        The ADC opens on the clk edge ahead of the ph2 falling edge, so its
        capacitors hold the sample from then until the next hold.
        """
        times = self.edges(clock) + HOLD_LAG
        if times.size < least:
            raise self.error(f"{times.size} falling edges of {clock}, "
                             f"the measurement needs at least {least}")
        return times

    def differential(self):
        return self[ADCP] - self[ADCN]

    def common_mode(self):
        return 0.5 * (self[ADCP] + self[ADCN])

    def output_differential(self):
        return self[OUTP] - self[OUTN]


def read_waveform(path, names):
    """Read the named columns (and time) of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    rows = lines[1:]

    # columns
    wanted = [TIME] + [name for name in names if name != TIME]
    for name in wanted:
        if name not in header:
            raise WaveformError(f"{path}: missing column {name} (header: {' '.join(header)})")
        if header.count(name) > 1:
            raise WaveformError(f"{path}: column {name} appears more than once")
    if not rows:
        raise WaveformError(f"{path}: no data rows after the header")

    # rows
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, "
                                f"the header has {len(header)}")
        for column, field in enumerate(fields):
            try:
                data[row, column] = float(field)
            except ValueError:
                raise WaveformError(f"{path}: line {number} has the non-numeric "
                                    f"field {field!r}") from None

    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveformError(f"{path}: line {rows[row][0]} has {data[row, column]} "
                            f"(NaN or inf) in {header[column]}")

    # equal times are kept because ngspice repeats a row at a breakpoint
    time = data[:, header.index(TIME)]
    falls = np.flatnonzero(np.diff(time) < 0)
    if falls.size:
        row = falls[0] + 1
        raise WaveformError(f"{path}: time decreases at line {rows[row][0]} "
                            f"({time[row]:.9g} s after {time[row - 1]:.9g} s)")

    return Waveform(path, {name: data[:, header.index(name)] for name in wanted})
