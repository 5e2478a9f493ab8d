# ==============================================================================
# test_figures.py : bench figures from synthetic waveforms
# ==============================================================================

import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bhasel.post import measure
from bhasel.waveform import WaveformError

CASES     = Path(__file__).parent / "cases"
STEP      = 0.1                                 # ns
VDD       = 1.2
DESIGN_CM = 0.40
STARTUP_HOLDS = 10                              # skipped by the cm measurement
NORMAL    = 45                                  # ns, ph2 high in a 100 ns cycle


def write_dat(path, columns):
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments="")


def clock(time, intervals):
    """0 to VDD clock, high over each (rise, fall) in ns, with 0.5 ns edges."""
    corners, levels = [time[0]], [0.0]
    for rise, fall in intervals:
        corners += [rise, rise + 0.5, fall, fall + 0.5]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def level(value, since):
    return value(since) if callable(value) else value


def cycle_bench(path, holds, hold_vd, hold_vc=DESIGN_CM, reset_vd=0.0, pedestal=0.0,
                extra=None, step=STEP):
    """Reset then hold in every cycle, with ph2 high for holds[k] ns.

    Hold and reset values are per cycle, a constant or a function of the time
    in ns since the ph2 rising edge (hold) or the cycle start (reset). The
    outputs leave the hold 0.5 ns after each ph2 falling edge starts and rest
    at reset_vd and the design common mode in reset, so a sample taken before
    a rising edge sees the reset value. The ADC tracks the outputs from the
    ph2 rising edge and opens 0.5 ns ahead of the falling edge, then holds
    until the next rising edge, less the pedestal share of its differential.
    Extra columns are functions of the time in ns.
    """
    count = len(holds)
    hold_vd, hold_vc, reset_vd = (np.broadcast_to(np.array(values, dtype=object), count)
                                  for values in (hold_vd, hold_vc, reset_vd))
    starts = np.concatenate([[0.0], np.cumsum(np.asarray(holds) + 55.0)])
    time = np.arange(round(starts[-1] / step) + 1) * step

    # outputs
    differential = np.zeros_like(time)
    common = np.full_like(time, DESIGN_CM)
    previous_end = 0.0
    for cycle, (start, hold) in enumerate(zip(starts, holds)):
        reset = (time >= previous_end) & (time < start + 50)
        inside = (time >= start + 50) & (time < start + 50.5 + hold)
        since = time[inside] - (start + 50.25)
        differential[reset] = level(reset_vd[cycle], time[reset] - start)
        differential[inside] = level(hold_vd[cycle], since)
        common[inside] = level(hold_vc[cycle], since)
        previous_end = start + 50.5 + hold

    # ADC capacitors
    adc_differential, adc_common = differential.copy(), common.copy()
    opens = [start + 50 + hold - 0.5 for start, hold in zip(starts, holds)]
    closes = [start + 50 for start in starts[1:count]] + [time[-1] + step]
    for opened, closed in zip(opens, closes):
        index = np.searchsorted(time, opened - step / 2)
        frozen = (time >= opened) & (time < closed)
        adc_differential[frozen] = (1 - pedestal) * differential[index]
        adc_common[frozen] = common[index]

    columns = {
        "time":    time * 1e-9,
        "v(adcp)": adc_common + adc_differential / 2,
        "v(adcn)": adc_common - adc_differential / 2,
        "v(xdut.ph2)":  clock(time, [(start + 50, start + 50 + hold)
                                for start, hold in zip(starts, holds)]),
        "v(outp)": common + differential / 2,
        "v(outn)": common - differential / 2,
        "v(xdut.ph1e)": clock(time, [(start, start + 40) for start in starts[:-1]]),
    }
    for name, value in (extra or {}).items():
        columns[name] = value(time)
    write_dat(path, columns)


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def tone_holds(amplitude, third=0.0, spur=0.0, nyquist=0.0, count=80):
    k = np.arange(count)
    phase = 2 * np.pi * 31 * k / 64 + 0.3
    values = (5e-3 + amplitude * np.sin(phase) + third * np.sin(3 * phase + 1.0)
              + spur * np.sin(2 * np.pi * 10 * k / 64 + 0.7) + nyquist * np.cos(np.pi * k))

    # settling cycles ahead of the record, spoiling it if they were used
    values[:count - 64] = 0.35
    return list(values)


@pytest.mark.parametrize("factor", [1, 2])
def test_tone_thd_is_tight(tmp_path, factor):
    third = factor * 0.4e-3
    cycle_bench(tmp_path / "tone.dat", [NORMAL] * 80, tone_holds(0.4, third))
    figures = measure("tone", tmp_path)

    expected = 20 * math.log10(third / 0.4)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.1)
    assert figures["sinad_db"] == pytest.approx(-expected, abs=0.1)
    assert figures["amplitude_v"] == pytest.approx(0.4, rel=1e-9)
    if factor == 2:
        assert abs(figures["thd_db"] - (-60.0)) > 5.9


def test_tone_sinad_with_spur_and_nyquist(tmp_path):
    amplitude, third, spur, nyquist = 0.4, 0.2e-3, 0.3e-3, 0.25e-3
    cycle_bench(tmp_path / "tone.dat", [NORMAL] * 80,
                tone_holds(amplitude, third, spur, nyquist))
    figures = measure("tone", tmp_path)

    # a Nyquist tone keeps its full power in one bin
    noise = third ** 2 / 2 + spur ** 2 / 2 + nyquist ** 2
    assert figures["sinad_db"] == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / noise),
                                                abs=0.01)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(third / amplitude), abs=0.01)


def test_tone_folds_second_and_ninth_harmonics(tmp_path):
    # orders 2 and 9 of bin 31 alias to bins 2 and 23
    k = np.arange(80)
    phase = 2 * np.pi * 31 * k / 64
    second, ninth = 0.3e-3, 0.1e-3
    values = 0.4 * np.sin(phase) + second * np.sin(2 * phase) + ninth * np.sin(9 * phase)
    cycle_bench(tmp_path / "tone.dat", [NORMAL] * 80, list(values))
    figures = measure("tone", tmp_path)

    expected = 10 * math.log10((second ** 2 + ninth ** 2) / 0.4 ** 2)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)
    assert figures["sinad_db"] == pytest.approx(-expected, abs=0.01)


def test_tone_rejects_dead_record(tmp_path):
    cycle_bench(tmp_path / "tone.dat", [NORMAL] * 80, 0.0)
    with pytest.raises(WaveformError, match="no tone in bin 31"):
        measure("tone", tmp_path)


def test_tone_needs_76_holds(tmp_path):
    cycle_bench(tmp_path / "tone.dat", [NORMAL] * 75, tone_holds(0.4, count=75))
    with pytest.raises(WaveformError, match="75 falling edges .* at least 76"):
        measure("tone", tmp_path)


# ------------------------------------------------------------------------------
# Settle
# ------------------------------------------------------------------------------

LONG      = 850.0                               # ns, ph2 high with the clock stopped
SWING     = 50e-3                               # V, fast settling at the rising edge
TAU_FAST  = 6.0                                 # ns
TAU_TAIL  = 30.0                                # ns, slow tail in every hold of the input
REFERENCE = 0.2e-3                              # V, reset residue at zero input
TAILS     = {+1: 4e-3, -1: -3e-3}               # V, slow tail at the rising edge


def creeping_reset(value, held=None):
    """Reset level that creeps 1 uV/ns through value at the ph1e falling edge.

    With held, the output keeps the previous hold value for the first 20 ns.
    """
    def level(since):
        creeping = value + 1e-6 * (since - 40.25)
        return creeping if held is None else np.where(since < 20, held, creeping)
    return level


def held_value(polarity, tail, tau_tail=TAU_TAIL, fast=0.0, droop=0.0):
    """Hold of full scale that settles fast, then along a slow tail and a droop."""
    def level(since):
        return polarity * (0.4 - fast * np.exp(-since / TAU_FAST)
                           - tail * np.exp(-since / tau_tail) - droop * since)
    return level


def settle_bench(path, polarities, tails=None, residues=None, droops=None, tail_cycles=5,
                 origins=None, pedestal=0.0, ordinary=4, long=LONG, long_tau=TAU_TAIL):
    """For each polarity, a hold at origins[k] times its own full scale, the step hold,
    ordinary holds and a long hold of the new input, each with the slow tail tails[p].
    The long hold droops by droops[p] V/ns and its tail has the time constant long_tau."""
    tails = tails or TAILS
    residues = residues or {+1: 0.3e-3, -1: -0.5e-3}
    droops = droops or {+1: 1.4e-6, -1: 0.9e-6}
    origins = origins or [-1.0] * len(polarities)
    holds, hold_vd, reset_vd = [NORMAL] * 3, [0.0] * 3, [REFERENCE] * 3
    for polarity, origin in zip(polarities, origins):
        holds += [NORMAL, NORMAL] + [NORMAL] * ordinary + [long]
        hold_vd += [origin * polarity * 0.4, held_value(polarity, tails[polarity], fast=SWING)]
        hold_vd += [held_value(polarity, tails[polarity])] * ordinary
        hold_vd += [held_value(polarity, tails[polarity], long_tau, droop=droops[polarity])]
        reset_vd += [REFERENCE] * (ordinary + 3)

    # the tail settles down to REFERENCE at its last reset
    holds += [NORMAL] * tail_cycles
    hold_vd += [0.0] * tail_cycles
    reset_vd += [creeping_reset(REFERENCE + 0.1e-3 * (tail_cycles - 1 - cycle))
                 for cycle in range(tail_cycles)]

    # each long hold is followed by a reset with its residue
    for block, polarity in enumerate(polarities, start=1):
        after = 3 + block * (ordinary + 3)
        reset_vd[after] = creeping_reset(REFERENCE + residues[polarity], held=polarity * 0.4)
    cycle_bench(path, holds, hold_vd, reset_vd=reset_vd, pedestal=pedestal)


def settle_error(polarity, tail, droop):
    """vd 40 ns into the step hold less the long hold's line brought back to 40 ns, in mV."""
    return -1e3 * polarity * (SWING * math.exp(-40 / TAU_FAST) + tail * math.exp(-40 / TAU_TAIL)
                              - droop * 40)


def expected(tails=TAILS, droops=None):
    droops = droops or {+1: 1.4e-6, -1: 0.9e-6}
    return {p: settle_error(p, tails[p], droops[p]) for p in (+1, -1)}


@pytest.mark.parametrize("polarities", [(+1, -1), (-1, +1)])
@pytest.mark.parametrize("worse", [+1, -1])
def test_settle_picks_worst_in_either_order(tmp_path, polarities, worse):
    tails = {worse: worse * 4e-3, -worse: -worse * 2e-3}
    residues = {worse: worse * 0.5e-3, -worse: -worse * 0.3e-3}
    settle_bench(tmp_path / "settle.dat", polarities, tails, residues)
    figures = measure("settle", tmp_path)

    # both step holds are still on their tail 40 ns in
    errors = expected(tails)
    assert figures["error_pos_mv"] == pytest.approx(errors[+1], abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(errors[-1], abs=1e-4)
    assert figures["error_mv"] == pytest.approx(abs(errors[worse]), abs=1e-4)
    assert abs(errors[worse]) > 2 * abs(errors[-worse]) - 0.1

    assert figures["residue_pos_mv"] == pytest.approx(1e3 * residues[+1], abs=1e-9)
    assert figures["residue_neg_mv"] == pytest.approx(1e3 * residues[-1], abs=1e-9)
    assert figures["residue_mv"] == pytest.approx(0.5, abs=1e-9)


def test_settle_reads_whole_tail_not_its_last_move(tmp_path):
    # a 30 ns tail 1.6 mV high at 40 ns, of which 45 ns holds keep 1.2 mV at their end
    tail = 1.6e-3 * math.exp(40 / TAU_TAIL)
    settle_bench(tmp_path / "settle.dat", (+1, -1), {+1: tail, -1: tail}, droops={+1: 0, -1: 0})
    figures = measure("settle", tmp_path)

    at_40 = 1.6 + 1e3 * SWING * math.exp(-40 / TAU_FAST)
    assert figures["error_pos_mv"] == pytest.approx(-at_40, abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(+at_40, abs=1e-4)
    assert figures["error_mv"] > 1.0


@pytest.mark.parametrize("ordinary, long", [(4, LONG), (6, LONG), (9, LONG), (4, 1200.0),
                                            (6, 600.0)])
def test_settle_does_not_move_with_longer_record(tmp_path, ordinary, long):
    settle_bench(tmp_path / "settle.dat", (+1, -1), ordinary=ordinary, long=long)
    figures = measure("settle", tmp_path)

    errors = expected()
    assert figures["error_pos_mv"] == pytest.approx(errors[+1], abs=1e-3)
    assert figures["error_neg_mv"] == pytest.approx(errors[-1], abs=1e-3)


@pytest.mark.parametrize("droops", [{+1: 1.4e-6, -1: 0.9e-6}, {+1: 0.7e-6, -1: 2.8e-6},
                                    {+1: -0.5e-6, -1: 1.0e-6}])
def test_settle_removes_droop_of_each_long_hold(tmp_path, droops):
    settle_bench(tmp_path / "settle.dat", (+1, -1), droops=droops)
    figures = measure("settle", tmp_path)

    # V/ns to mV/us, positive while the held value shrinks
    assert figures["droop_pos_mv_per_us"] == pytest.approx(1e6 * droops[+1], abs=1e-3)
    assert figures["droop_neg_mv_per_us"] == pytest.approx(1e6 * droops[-1], abs=1e-3)
    errors = expected(droops=droops)
    assert figures["error_pos_mv"] == pytest.approx(errors[+1], abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(errors[-1], abs=1e-4)


@pytest.mark.parametrize("pedestal", [0.0025, -0.005])
def test_settle_keeps_adc_pedestal_apart(tmp_path, pedestal):
    # the ADC loses a share of the held value as it opens, which the error leaves out
    settle_bench(tmp_path / "settle.dat", (+1, -1), pedestal=pedestal)
    figures = measure("settle", tmp_path)

    errors = expected()
    assert figures["error_pos_mv"] == pytest.approx(errors[+1], abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(errors[-1], abs=1e-4)
    for polarity, name, droop in ((+1, "pos", 1.4e-6), (-1, "neg", 0.9e-6)):
        late = 1e3 * (0.4 - droop * LONG)
        assert figures[f"pedestal_{name}_mv"] == pytest.approx(-polarity * pedestal * late, abs=5e-3)


@pytest.mark.parametrize("settings, problem", [
    ({"long_tau": 300.0}, "is still moving after 300 ns"),
    ({"long": 300.0}, "lasts 300 ns, at least 500 ns are needed"),
    ({"polarities": (+1, +1)}, "two full-scale steps to pos"),
    ({"polarities": (+1,)}, "1 long holds"),
    ({"tail_cycles": 3}, "3 holds after the last long hold"),
    ({"ordinary": 3}, "after 3 ordinary holds, at least 4 are needed"),
])
def test_settle_rejects_bad_record(tmp_path, settings, problem):
    settings = {"polarities": (+1, -1), **settings}
    settle_bench(tmp_path / "settle.dat", **settings)
    with pytest.raises(WaveformError, match=problem):
        measure("settle", tmp_path)


@pytest.mark.parametrize("garble, problem", [
    (lambda value: f"{float(value) + 1e-3:.12e}", "is still moving"),
    (lambda value: value + "x", "non-numeric field"),
])
def test_settle_rejects_garbled_long_hold(tmp_path, garble, problem):
    # one ADC sample 1.5 us in, inside the flat part of the first long hold
    path = tmp_path / "settle.dat"
    settle_bench(path, (+1, -1))
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines[1:], start=1)
               if abs(float(line.split()[0]) - 1.5e-6) < 0.05e-9)
    fields = lines[row].split()
    fields[1] = garble(fields[1])
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=problem):
        measure("settle", tmp_path)


@pytest.mark.parametrize("origins, missing", [
    ((-0.5, -1.0), "pos"),                          # first step from half scale
    ((-1.0, -1.15), "neg"),                         # second step from over full scale
    ((0.0, -1.0), "pos"),                           # first step from a zero hold
    ((-1.0, 0.0), "neg"),                           # second step from a zero hold
])
def test_settle_rejects_step_not_full_scale(tmp_path, origins, missing):
    settle_bench(tmp_path / "settle.dat", (+1, -1), origins=origins)
    with pytest.raises(WaveformError, match=f"no ordinary hold at {missing} full scale "
                       "after a hold at the other full scale"):
        measure("settle", tmp_path)


def test_settle_accepts_step_within_tolerance(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1), origins=(-0.92, -1.08))
    assert measure("settle", tmp_path)["error_mv"] == pytest.approx(-expected()[+1], abs=1e-4)


def test_settle_rejects_record_starting_at_the_step(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1))
    text = (tmp_path / "settle.dat").read_text().splitlines()

    # cut the record to start in the ph1 before the first step hold, after its origin hold
    header, rows = text[0], text[1:]
    first = next(index for index, row in enumerate(rows) if float(row.split()[0]) >= 400.5e-9)
    (tmp_path / "settle.dat").write_text("\n".join([header] + rows[first:]) + "\n")
    with pytest.raises(WaveformError, match="no ordinary hold at pos full scale"):
        measure("settle", tmp_path)


# The fast-edge settling row runs the settle deck with its steps' edge set by
# the configuration. Its steps must start 10 ns into a clk-high (reset) and
# last no more than 1 ns.

ROOT = Path(__file__).parent.parent


def spice_seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_fast_edge_row_steps_fast_and_inside_reset():
    config = tomllib.loads((ROOT / "signoff" / "bhasel.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "settling_fast_edge"]
    assert len(rows) == 1 and rows[0]["figure"] == "settle.error_mv" and rows[0]["max"] <= 1
    edge = spice_seconds(rows[0]["at"]["tedge"])
    assert 0 < edge <= 1e-9

    deck = (ROOT / "bench" / "settle.sp").read_text()
    source = re.search(r"^Vsp .*?pwl\((.*?)\)", deck, re.S | re.M).group(1)
    assert "{0.96u+tedge}" in source and "{2.76u+tedge}" in source
    clock = re.search(r"^Vclk\s+\S+\s+\S+\s+pulse\(0 \{vdd\} (\S+)", deck, re.M).group(1)
    first_rise, period = spice_seconds(clock), 100e-9
    for start in (0.96e-6, 2.76e-6):
        into_reset = (start - first_rise) % period
        assert into_reset == pytest.approx(10e-9, abs=1e-12)


# ------------------------------------------------------------------------------
# Offset and hold common mode
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
def test_offset_sign(tmp_path, sign):
    values = [0.1, -0.2, 0.05, 0.3, 2e-3, 3e-3, 4e-3, 5e-3]
    cycle_bench(tmp_path / "offset.dat", [NORMAL] * 8, [sign * v for v in values])
    assert measure("offset", tmp_path)["offset_mv"] == pytest.approx(sign * 3.5, abs=1e-9)


def test_offset_needs_6_holds(tmp_path):
    cycle_bench(tmp_path / "offset.dat", [NORMAL] * 5, 1e-3)
    with pytest.raises(WaveformError, match="at least 6"):
        measure("offset", tmp_path)


@pytest.mark.parametrize("sign", [+1, -1])
def test_cm_sign(tmp_path, sign):
    # worst at the first hold measured, highest at the last
    errors = [-30, 10, -25, 20, 5, 0, -3, 12, 7, 24]
    values = [1.0] * STARTUP_HOLDS + [DESIGN_CM + sign * 1e-3 * e for e in errors]
    cycle_bench(tmp_path / "cm.dat", [NORMAL] * len(values), 0.0, hold_vc=values)
    figures = measure("cm", tmp_path)

    assert figures["error_mv"] == pytest.approx(sign * -30, abs=1e-9)
    assert figures["cm_min_mv"] == pytest.approx(min(sign * e for e in errors), abs=1e-9)
    assert figures["cm_max_mv"] == pytest.approx(max(sign * e for e in errors), abs=1e-9)


def test_cm_needs_20_holds(tmp_path):
    cycle_bench(tmp_path / "cm.dat", [NORMAL] * 19, 0.0)
    with pytest.raises(WaveformError, match="at least 20"):
        measure("cm", tmp_path)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

HOLDS     = 80                                  # 8 us of start-up record
FAST_STEP = 0.5                                 # ns, coarse enough for 128 holds
V2        = "v(xdut.v2)"


def sample_signs(count):
    """Signs of the held samples of a 31/64 fs tone, 32 of each in every 64."""
    return np.where(np.sin(2 * np.pi * 31 * np.arange(count) / 64 + 1.0) > 0, 1, -1)


def decay(level, start, ratio, high=0.0, low=0.0, count=HOLDS):
    """Hold CM in V that falls from start mV by ratio a hold, with a ripple
    of high or low mV that follows the sign of the held sample."""
    ripple = np.where(sample_signs(count) > 0, high, low)
    return level + 1e-3 * (start * ratio ** np.arange(count) + ripple)


def offsets(level, values, high=0.0, low=0.0, count=HOLDS):
    """Hold CM in V from the listed offsets in mV, zero after them."""
    listed = np.zeros(count)
    listed[:len(values)] = values
    ripple = np.where(sample_signs(count) > 0, high, low)
    return level + 1e-3 * (listed + ripple)


def ramp(level, ramp_ns):
    return lambda time: level * np.minimum(1.0, time / ramp_ns)


def startup_bench(path, hold_cm, v2=ramp(0.4, 1000.0)):
    cycle_bench(path, [NORMAL] * len(hold_cm), 0.0, hold_vc=list(hold_cm),
                extra={V2: v2}, step=FAST_STEP)


def startup_figures(folder, vdd_case, vss_case):
    folder.mkdir(exist_ok=True)
    startup_bench(folder / "startup_vdd.dat", vdd_case)
    startup_bench(folder / "startup_vss.dat", vss_case)
    return measure("startup", folder)


# 10.7 mV out at hold 10 and 6.6 mV at hold 11, so 11 cycles, settled 4.5 mV high
SLOW = decay(0.405, 795, 0.62, high=3, low=-4)

# 21.5 mV out at hold 4 and 8.2 mV at hold 5, so 5 cycles, settled 8 mV low
FAST = decay(0.392, -392, 0.38)


@pytest.mark.parametrize("slow_rail", ["vdd", "vss"])
def test_startup_worst_rail(tmp_path, slow_rail):
    cases = {"vdd": SLOW, "vss": FAST} if slow_rail == "vdd" else {"vdd": FAST, "vss": SLOW}
    figures = startup_figures(tmp_path, cases["vdd"], cases["vss"])

    cycles = {rail: 11 if case is SLOW else 5 for rail, case in cases.items()}
    finals = {rail: 4.5 if case is SLOW else -8.0 for rail, case in cases.items()}
    assert figures["cycles"] == 11
    assert figures["cycles_vdd"] == cycles["vdd"]
    assert figures["cycles_vss"] == cycles["vss"]
    assert figures["final_cm_error_mv"] == pytest.approx(-8.0, abs=0.02)
    assert figures["final_cm_vdd_mv"] == pytest.approx(finals["vdd"], abs=0.02)
    assert figures["final_cm_vss_mv"] == pytest.approx(finals["vss"], abs=0.02)


@pytest.mark.parametrize("high_rail", ["vdd", "vss"])
def test_startup_worst_final_keeps_sign(tmp_path, high_rail):
    high = decay(0.412, -392, 0.38)
    cases = {rail: high if rail == high_rail else FAST for rail in ("vdd", "vss")}
    figures = startup_figures(tmp_path, cases["vdd"], cases["vss"])

    assert figures["final_cm_error_mv"] == pytest.approx(12.0, abs=0.02)
    assert figures[f"final_cm_{high_rail}_mv"] == pytest.approx(12.0, abs=0.02)
    assert figures["cycles"] == 5


@pytest.mark.parametrize("count", [80, 87, 96, 101, 128])
def test_startup_keeps_with_record_length(tmp_path, count):
    # each length starts the settled window at another hold of the pattern
    figures = startup_figures(tmp_path, decay(0.405, 795, 0.62, high=3, low=-4, count=count),
                              decay(0.392, -392, 0.38, high=6, low=-2, count=count))

    assert (figures["cycles_vdd"], figures["cycles_vss"]) == (11, 5)
    assert figures["final_cm_vdd_mv"] == pytest.approx(4.5, abs=0.02)
    assert figures["final_cm_vss_mv"] == pytest.approx(-6.0, abs=0.02)


@pytest.mark.parametrize("ripple_rail", ["vdd", "vss"])
@pytest.mark.parametrize("high, low, final", [(+6, -8, -4.0), (+9, -5, -1.0)])
def test_startup_ripple_counts_settled(tmp_path, ripple_rail, high, low, final):
    # 14 mV peak to peak from hold 7 on, against a 10 mV band
    rippled = offsets(0.397, [300, 150, 60, 25, 20, 20], high, low)
    cases = {rail: rippled if rail == ripple_rail else FAST for rail in ("vdd", "vss")}
    figures = startup_figures(tmp_path, cases["vdd"], cases["vss"])

    assert figures[f"cycles_{ripple_rail}"] == 7
    assert figures["cycles"] == 7
    assert figures[f"final_cm_{ripple_rail}_mv"] == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("hold, counts", [(11, True), (12, False)])
def test_startup_guard_before_window(tmp_path, hold, counts):
    # an 80-hold record shows counts up to 12, five holds ahead of its window
    late = offsets(0.4, [0] * (hold - 1) + [15])
    if counts:
        assert startup_figures(tmp_path, late, FAST)["cycles"] == hold + 1
    else:
        with pytest.raises(WaveformError, match=r"startup_vdd\.dat: .* from hold 13.* starts at hold 17"):
            startup_figures(tmp_path, late, FAST)


@pytest.mark.parametrize("moving_rail", ["vdd", "vss"])
def test_startup_still_moving_fails(tmp_path, moving_rail):
    # 32 mV over every pattern, to the end of the record
    moving = 0.38 + 0.5e-3 * np.arange(HOLDS)
    cases = {rail: moving if rail == moving_rail else FAST for rail in ("vdd", "vss")}
    with pytest.raises(WaveformError, match=rf"startup_{moving_rail}\.dat: .*cannot show the count"):
        startup_figures(tmp_path, cases["vdd"], cases["vss"])


def test_startup_slow_tail_counts_late(tmp_path):
    # 60 mV falling by 3 % a hold moves 10 mV in 64 holds only after hold 54
    assert startup_figures(tmp_path / "long", decay(0.4, 60, 0.97, count=128),
                           decay(0.4, 60, 0.97, count=128))["cycles"] == 55
    with pytest.raises(WaveformError, match=r"cannot show the count"):
        startup_figures(tmp_path / "short", decay(0.4, 60, 0.97), decay(0.4, 60, 0.97))


def test_startup_already_settled_counts_one(tmp_path):
    settled = offsets(0.4, [3])
    figures = startup_figures(tmp_path, settled, settled)
    assert (figures["cycles"], figures["cycles_vdd"], figures["cycles_vss"]) == (1, 1, 1)


def test_startup_v2_at_cycles_3_and_10(tmp_path):
    # holds are read at 96.25 ns into every 100 ns cycle
    startup_bench(tmp_path / "startup_vdd.dat", FAST, v2=ramp(0.4, 1000.0))
    startup_bench(tmp_path / "startup_vss.dat", FAST, v2=ramp(0.38, 500.0))
    figures = measure("startup", tmp_path)

    assert figures["v2_cycle3_vdd_mv"] == pytest.approx(118.5, abs=1e-6)
    assert figures["v2_cycle10_vdd_mv"] == pytest.approx(398.5, abs=1e-6)
    assert figures["v2_final_vdd_mv"] == pytest.approx(400.0, abs=1e-6)
    assert figures["v2_cycle3_vss_mv"] == pytest.approx(225.15, abs=1e-6)
    assert figures["v2_cycle10_vss_mv"] == pytest.approx(380.0, abs=1e-6)
    assert figures["v2_final_vss_mv"] == pytest.approx(380.0, abs=1e-6)


def test_startup_needs_both_files(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: missing file"):
        measure("startup", tmp_path)


def test_startup_needs_80_holds(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    startup_bench(tmp_path / "startup_vss.dat", offsets(0.4, [], count=79))
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: 79 falling edges.* at least 80"):
        measure("startup", tmp_path)


def test_startup_needs_v2(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    cycle_bench(tmp_path / "startup_vss.dat", [NORMAL] * HOLDS, 0.0, hold_vc=list(FAST),
                step=FAST_STEP)
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: missing column v\(xdut\.v2\)"):
        measure("startup", tmp_path)


def test_startup_rejects_garbled_file(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    shutil.copy(CASES / "startup_non_numeric.txt", tmp_path / "startup_vss.dat")
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: line 3 has the non-numeric"):
        measure("startup", tmp_path)


# ------------------------------------------------------------------------------
# Pad reading
# ------------------------------------------------------------------------------

PAD_CM     = 0.43
READ_GAP   = 400.0                              # ns between strobes
LAST_HOLDS = [0.3, -0.1, 0.1, -0.3]             # mV about the running offset


def padread_bench(path, offset=1.5e-3, frozen_vd=1.5e-3, droop=0.0, step=0.0,
                  step_at=None, runs=12, short_from=3, reads=3, after=0):
    """Running holds, then one frozen hold in which the pad is read.

    Cycles are 100 ns, with ph2 high from 50 ns to 95 ns, and short rises
    20 ns into cycle short_from. The ADC keeps 5 mV before input-short,
    offset + 0.8 mV after it, and offset plus LAST_HOLDS over the last four
    running holds. ph2 rises for the freeze at 100 runs + 50 ns. The pad
    carries outp, outn and outp again around strobes 400, 800 and 1200 ns
    into the freeze, at a common mode of PAD_CM plus droop (V/ns), and plus
    step from step_at ns into the freeze. The freeze ends 100 ns after the
    last strobe, and the after running holds that follow keep 9 mV.
    """
    freeze = 100.0 * runs + 50
    strobes = freeze + 400 + READ_GAP * np.arange(reads)
    release = strobes[-1] + 100
    time = np.arange(0, release + 100.0 * after + 100 + STEP / 2, STEP)

    # ADC capacitors, one value a running hold
    later = release + 100.0 * np.arange(after + 1)
    falls = np.concatenate([100.0 * np.arange(runs) + 95, later[:-1]]) + 0.25
    held = np.full(runs + after, 9e-3)
    held[:runs] = 5e-3
    held[short_from + 1:runs] = offset + 0.8e-3
    held[runs - 4:runs] = offset + 1e-3 * np.array(LAST_HOLDS)
    index = np.searchsorted(falls, time, side="right") - 1
    adc_differential = np.where(index >= 0, held[np.clip(index, 0, None)], 0.0)

    # pad
    common = PAD_CM + droop * (time - freeze)
    if step_at is not None:
        common = common + np.where(time < freeze + step_at, 0.0, step)
    selected = np.zeros_like(time)
    for number, strobe in enumerate(strobes):
        window = (time >= strobe - 150) & (time <= strobe + 50)
        selected[window] = +0.5 if number % 2 == 0 else -0.5
    pad = np.where(selected != 0, common + selected * frozen_vd, 0.0)

    write_dat(path, {
        "time":        time * 1e-9,
        "v(adcp)":     0.4 + adc_differential / 2,
        "v(adcn)":     0.4 - adc_differential / 2,
        "v(xdut.ph2)": clock(time, [(100.0 * k + 50, 100.0 * k + 95) for k in range(runs)]
                             + [(freeze, release)]
                             + [(start - 45, start) for start in later[1:]]),
        "v(short)":    np.where(time < 100.0 * short_from + 20, 0.0, VDD),
        "v(pad)":      pad,
        "v(read)":     VDD - clock(time, [(strobe - 50, strobe) for strobe in strobes]),
    })


@pytest.mark.parametrize("sign", [+1, -1])
def test_padread_known_answer(tmp_path, sign):
    padread_bench(tmp_path / "padread.dat", offset=sign * 1.5e-3, frozen_vd=sign * 1.8e-3)
    figures = measure("padread", tmp_path)

    assert figures["offset_mv"] == pytest.approx(sign * 1.5, abs=1e-9)
    assert figures["reading_mv"] == pytest.approx(sign * 1.8, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("step_at, sign", [(600, -1), (1000, +1)])
def test_padread_cm_step_between_reads(tmp_path, step_at, sign):
    # a CM step before the outn read lowers the reading by half, after it raises it
    padread_bench(tmp_path / "padread.dat", step=2e-3, step_at=step_at)
    figures = measure("padread", tmp_path)

    assert figures["offset_mv"] == pytest.approx(1.5, abs=1e-9)
    assert figures["reading_mv"] == pytest.approx(1.5 + sign * 1.0, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("droop", [+5e-6, -5e-6])
def test_padread_cancels_linear_droop(tmp_path, droop):
    # 5 mV/us shifts the outn read by 2 mV from either outp read
    padread_bench(tmp_path / "padread.dat", droop=droop)
    figures = measure("padread", tmp_path)
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_padread_ignores_holds_after_the_reads(tmp_path):
    padread_bench(tmp_path / "padread.dat", after=6)
    assert measure("padread", tmp_path)["offset_mv"] == pytest.approx(1.5, abs=1e-9)


def test_padread_same_on_longer_record(tmp_path):
    padread_bench(tmp_path / "padread.dat", runs=12)
    figures = measure("padread", tmp_path)
    padread_bench(tmp_path / "padread.dat", runs=40)
    assert measure("padread", tmp_path) == pytest.approx(figures, abs=1e-9)


@pytest.mark.parametrize("reads", [2, 4])
def test_padread_needs_three_reads(tmp_path, reads):
    padread_bench(tmp_path / "padread.dat", reads=reads)
    with pytest.raises(WaveformError, match=rf"{reads} falling edges of v\(read\), exactly 3"):
        measure("padread", tmp_path)


def test_padread_needs_equal_spacing(tmp_path):
    path = tmp_path / "padread.dat"
    padread_bench(path)
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0] * 1e9
    strobes = 1250 + 400 + READ_GAP * np.arange(3)
    strobes[2] += 20
    data[:, 6] = VDD - clock(time, [(strobe - 50, strobe) for strobe in strobes])
    np.savetxt(path, data, fmt="%.12e", header=path.read_text().splitlines()[0], comments="")
    with pytest.raises(WaveformError, match=r"reads are not equally spaced"):
        measure("padread", tmp_path)


def rewrite_hold_clock(path, intervals):
    data = np.loadtxt(path, skiprows=1)
    data[:, 3] = clock(data[:, 0] * 1e9, intervals)
    np.savetxt(path, data, fmt="%.12e", header=path.read_text().splitlines()[0], comments="")


def test_padread_needs_frozen_hold(tmp_path):
    path = tmp_path / "padread.dat"
    padread_bench(path)
    rewrite_hold_clock(path, [(100.0 * k + 50, 100.0 * k + 95) for k in range(30)])
    with pytest.raises(WaveformError, match=r"do not lie in one frozen hold"):
        measure("padread", tmp_path)


def test_padread_needs_one_freeze(tmp_path):
    # the S/H runs once between the outn read and the second outp read
    path = tmp_path / "padread.dat"
    padread_bench(path)
    running = [(100.0 * k + 50, 100.0 * k + 95) for k in range(12)]
    rewrite_hold_clock(path, running + [(1250, 2110), (2150, 2800)])
    with pytest.raises(WaveformError, match=r"do not lie in one frozen hold"):
        measure("padread", tmp_path)


def test_padread_needs_four_running_holds(tmp_path):
    padread_bench(tmp_path / "padread.dat", runs=12, short_from=8)
    with pytest.raises(WaveformError, match=r"3 running holds in input-short"):
        measure("padread", tmp_path)


def test_padread_rejects_old_format(tmp_path):
    shutil.copy(CASES / "padread_without_short.txt", tmp_path / "padread.dat")
    with pytest.raises(WaveformError, match=r"missing column v\(adcp\)"):
        measure("padread", tmp_path)


def test_padread_rejects_garbled_file(tmp_path):
    path = tmp_path / "padread.dat"
    padread_bench(path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[5] = "0.4x"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=r"line 6 has the non-numeric field '0.4x'"):
        measure("padread", tmp_path)
