# ==============================================================================
# test_waveform.py : reader, edge and hold sample tests
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from bhasel.waveform import OUTPUT_COLUMNS, WaveformError, crossings, read_waveform

CASES = Path(__file__).parent / "cases"


def write_dat(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments="")
    return path


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, problem", [
    ("non_numeric.txt",     r"line 3 has the non-numeric field 'abc'"),
    ("short_row.txt",       r"line 3 has 3 fields, the header has 4"),
    ("missing_column.txt",  r"missing column v\(xdut\.ph2\)"),
    ("empty.txt",           r"empty file"),
    ("decreasing_time.txt", r"time decreases at line 5"),
    ("nan_value.txt",       r"line 3 has nan \(NaN or inf\) in v\(adcn\)"),
    ("inf_value.txt",       r"line 3 has inf \(NaN or inf\) in v\(adcp\)"),
])
def test_garbled_file_fails_clearly(case, problem):
    with pytest.raises(WaveformError, match=problem) as caught:
        read_waveform(CASES / case, OUTPUT_COLUMNS)
    assert case in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match=r"tone\.dat: missing file"):
        read_waveform(tmp_path / "tone.dat", OUTPUT_COLUMNS)


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "cm.dat"
    path.write_text("time v(adcp) v(adcn) v(xdut.ph2)\n")
    with pytest.raises(WaveformError, match="no data rows"):
        read_waveform(path, OUTPUT_COLUMNS)


# ------------------------------------------------------------------------------
# Columns by name and repeated breakpoint times
# ------------------------------------------------------------------------------

def test_columns_found_by_name_and_equal_times_kept(tmp_path):
    path = tmp_path / "offset.dat"
    path.write_text("v(xdut.ph2) time v(extra) v(adcn) v(adcp)\n"
                    "0.0 0.0    9.0 0.30 0.50\n"
                    "1.2 1e-9   9.0 0.31 0.51\n"
                    "0.0 1e-9   9.0 0.32 0.52\n"
                    "0.0 2e-9   9.0 0.33 0.53\n")
    waveform = read_waveform(path, OUTPUT_COLUMNS)
    assert list(waveform.time) == [0.0, 1e-9, 1e-9, 2e-9]
    assert list(waveform["v(adcp)"]) == [0.50, 0.51, 0.52, 0.53]
    assert list(waveform["v(xdut.ph2)"]) == [0.0, 1.2, 0.0, 0.0]
    assert "v(extra)" not in waveform.columns


# ------------------------------------------------------------------------------
# Edges and hold samples
# ------------------------------------------------------------------------------

def test_edges_interpolate_the_midpoint():
    # 0.2 V to 1.0 V clock with 2 ns edges, midpoint 0.6 V
    time = np.arange(0, 100.0, 0.3)
    clock = np.interp(time, [0, 10, 12, 30, 32, 60, 62, 80, 82],
                      [0.2, 0.2, 1.0, 1.0, 0.2, 0.2, 1.0, 1.0, 0.2])
    assert np.allclose(crossings(time, clock, falling=False), [11, 61])
    assert np.allclose(crossings(time, clock), [31, 81])
    assert crossings(time, np.full_like(time, 0.5)).size == 0


def test_hold_samples_follow_falling_edges(tmp_path):
    # the ADC holds from 0.5 ns ahead of each falling edge, the outputs drop to reset
    time = np.arange(0, 400.0, 0.1)
    ph2 = np.interp(time, [0, 50, 50.5, 95, 95.5, 250, 250.5, 295, 295.5],
                    [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])
    frozen = (time >= 94.5) & (time < 250) | (time >= 294.5)
    adcp = 0.4 + 1e-4 * np.where(frozen, np.where(time < 250, 94.5, 294.5), time)
    outp = 0.4 + 0.1 * (ph2 > 0.6) + 1e-4 * time
    path = write_dat(tmp_path / "hold.dat", {
        "time": time * 1e-9, "v(adcp)": adcp, "v(adcn)": np.full_like(time, 0.4),
        "v(xdut.ph2)": ph2, "v(outp)": outp, "v(outn)": np.full_like(time, 0.4)})

    waveform = read_waveform(path, OUTPUT_COLUMNS + ("v(outp)", "v(outn)"))
    times = waveform.hold_times(2)
    assert np.allclose(times, [96.25e-9, 296.25e-9], rtol=0, atol=1e-15)

    samples = waveform.sample(waveform.differential(), times)
    assert np.allclose(samples, [1e-4 * 94.5, 1e-4 * 294.5], rtol=0, atol=1e-12)
    assert np.allclose(waveform.sample(waveform.common_mode(), times),
                       [0.4 + 0.5e-4 * 94.5, 0.4 + 0.5e-4 * 294.5], rtol=0, atol=1e-12)

    with pytest.raises(WaveformError, match="2 falling edges of v\\(xdut\\.ph2\\), .* at least 3"):
        waveform.hold_times(3)


def test_hold_sample_past_record_end_fails(tmp_path):
    # the record ends 0.5 ns after the second falling edge, short of its sample
    time = np.arange(0, 296.0, 0.1)
    ph2 = np.interp(time, [0, 50, 50.5, 95, 95.5, 250, 250.5, 295, 295.5],
                    [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0])
    level = np.full_like(time, 0.4)
    path = write_dat(tmp_path / "hold.dat", {
        "time": time * 1e-9, "v(adcp)": level, "v(adcn)": level, "v(xdut.ph2)": ph2})

    waveform = read_waveform(path, OUTPUT_COLUMNS)
    with pytest.raises(WaveformError, match=r"sample time 2\.9625e-07 s lies outside the record"):
        waveform.sample(waveform.differential(), waveform.hold_times(2))
