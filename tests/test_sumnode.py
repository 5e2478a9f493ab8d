# ==============================================================================
# test_sumnode.py : summing-node dips from synthetic waveforms
# ==============================================================================

import numpy as np
import pytest

from bhasel.post import measure
from bhasel.waveform import WaveformError
from test_figures import clock, write_dat

STEP   = 0.05                                   # ns
CYCLES = 20


def dip(time, at, depth, width=2.0):
    return -depth * np.exp(-0.5 * ((time - at) / width) ** 2)


def sumnode_bench(path, reset_dips, hold_dips, cycles=CYCLES, late=None):
    """100 ns cycles from 0: ph1 from 1 to 50 ns, ph2 from 51 to 99.5 ns.

    reset_dips and hold_dips give (depth on gp, depth on gn) in V for every
    cycle, placed 2 ns after ph1 and ph2 rise. late adds one dip on gp at
    that time in ns.
    """
    time = np.arange(round(cycles * 100 / STEP) + 1) * STEP
    gp, gn = np.zeros_like(time), np.zeros_like(time)
    for cycle in range(cycles):
        start = 100.0 * cycle
        (reset_p, reset_n), (hold_p, hold_n) = reset_dips[cycle], hold_dips[cycle]
        gp += dip(time, start + 3, reset_p) + dip(time, start + 53, hold_p)
        gn += dip(time, start + 3, reset_n) + dip(time, start + 53, hold_n)
    if late is not None:
        gp += dip(time, late, 0.5)
    write_dat(path, {
        "time":        time * 1e-9,
        "v(xdut.gp)":  gp,
        "v(xdut.gn)":  gn,
        "v(xdut.ph1)": clock(time, [(100.0 * k + 1, 100.0 * k + 50) for k in range(cycles)]),
        "v(xdut.ph2)": clock(time, [(100.0 * k + 51, 100.0 * k + 99.5) for k in range(cycles)]),
    })


def run(tmp_path):
    return measure("sumnode", tmp_path)


def flat(depth_p, depth_n):
    return [(depth_p, depth_n)] * CYCLES


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_dips(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(0.030, 0.080), flat(0.120, 0.040))
    figures = run(tmp_path)
    assert figures["reset_min_mv"] == pytest.approx(-80, abs=0.5)
    assert figures["hold_min_mv"] == pytest.approx(-120, abs=0.5)


@pytest.mark.parametrize("worse", ["gp", "gn"])
def test_worst_half_in_either_order(tmp_path, worse):
    pair = (0.150, 0.050) if worse == "gp" else (0.050, 0.150)
    sumnode_bench(tmp_path / "sumnode.dat", flat(*pair), flat(0.010, 0.010))
    assert run(tmp_path)["reset_min_mv"] == pytest.approx(-150, abs=0.5)


def test_worst_cycle_in_either_half_of_the_record(tmp_path):
    resets = flat(0.020, 0.020)
    resets[17] = (0.090, 0.020)
    resets[12] = (0.020, 0.060)
    sumnode_bench(tmp_path / "sumnode.dat", resets, flat(0.010, 0.010))
    figures = run(tmp_path)
    assert figures["reset_min_mv"] == pytest.approx(-90, abs=0.5)
    assert figures["reset_min_ns"] == pytest.approx(1703, abs=0.1)


@pytest.mark.parametrize("cycles", [20, 32])
def test_longer_record_same_figures(tmp_path, cycles):
    resets = flat(0.030, 0.070)[:1] * cycles
    holds = [(0.110, 0.050)] * cycles
    sumnode_bench(tmp_path / "sumnode.dat", resets, holds, cycles=cycles)
    figures = run(tmp_path)
    assert figures["reset_min_mv"] == pytest.approx(-70, abs=0.5)
    assert figures["hold_min_mv"] == pytest.approx(-110, abs=0.5)


def test_start_is_skipped(tmp_path):
    resets = flat(0.020, 0.020)
    resets[3] = (0.400, 0.400)
    sumnode_bench(tmp_path / "sumnode.dat", resets, flat(0.010, 0.010))
    assert run(tmp_path)["reset_min_mv"] == pytest.approx(-20, abs=0.5)


def test_dip_outside_every_window_is_not_counted(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(0.020, 0.020), flat(0.010, 0.010), late=1530)
    figures = run(tmp_path)
    assert figures["reset_min_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["hold_min_mv"] == pytest.approx(-10, abs=0.5)


def test_rise_is_no_dip(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(-0.200, 0.030), flat(0.010, 0.010))
    assert run(tmp_path)["reset_min_mv"] == pytest.approx(-30, abs=0.5)


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------
def test_needs_eight_changes_after_the_start(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(0.02, 0.02)[:17], flat(0.01, 0.01)[:17], cycles=17)
    with pytest.raises(WaveformError, match="needs at least 8"):
        run(tmp_path)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="missing file"):
        run(tmp_path)


def test_missing_column(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(0.02, 0.02), flat(0.01, 0.01))
    text = (tmp_path / "sumnode.dat").read_text().replace("v(xdut.gn)", "v(xdut.gx)", 1)
    (tmp_path / "sumnode.dat").write_text(text)
    with pytest.raises(WaveformError, match="missing column v\\(xdut.gn\\)"):
        run(tmp_path)


def test_garbled_value(tmp_path):
    sumnode_bench(tmp_path / "sumnode.dat", flat(0.02, 0.02), flat(0.01, 0.01))
    lines = (tmp_path / "sumnode.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "sumnode.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        run(tmp_path)
