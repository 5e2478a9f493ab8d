# ==============================================================================
# test_figures.py : bench figures from synthetic waveforms
# ==============================================================================

import math
import shutil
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


def cycle_bench(path, holds, hold_vd, hold_vc=DESIGN_CM, reset_vd=0.0, pedestal=0.0):
    """Reset then hold in every cycle, with ph2 high for holds[k] ns.

    Hold and reset values are per cycle, a constant or a function of the time
    in ns since the ph2 rising edge (hold) or the cycle start (reset). The
    outputs leave the hold 0.5 ns after each ph2 falling edge starts and rest
    at reset_vd and the design common mode in reset, so a sample taken before
    a rising edge sees the reset value. The ADC tracks the outputs from the
    ph2 rising edge and opens 0.5 ns ahead of the falling edge, then holds
    until the next rising edge, less the pedestal share of its differential.
    """
    count = len(holds)
    hold_vd, hold_vc, reset_vd = (np.broadcast_to(np.array(values, dtype=object), count)
                                  for values in (hold_vd, hold_vc, reset_vd))
    starts = np.concatenate([[0.0], np.cumsum(np.asarray(holds) + 55.0)])
    time = np.arange(round(starts[-1] / STEP) + 1) * STEP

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
    closes = [start + 50 for start in starts[1:count]] + [time[-1] + STEP]
    for opened, closed in zip(opens, closes):
        index = np.searchsorted(time, opened - STEP / 2)
        frozen = (time >= opened) & (time < closed)
        adc_differential[frozen] = (1 - pedestal) * differential[index]
        adc_common[frozen] = common[index]

    write_dat(path, {
        "time":    time * 1e-9,
        "v(adcp)": adc_common + adc_differential / 2,
        "v(adcn)": adc_common - adc_differential / 2,
        "v(xdut.ph2)":  clock(time, [(start + 50, start + 50 + hold)
                                for start, hold in zip(starts, holds)]),
        "v(outp)": common + differential / 2,
        "v(outn)": common - differential / 2,
        "v(xdut.ph1e)": clock(time, [(start, start + 40) for start in starts[:-1]]),
    })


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

LONG      = 300.0                               # ns
SWING     = 50e-3                               # V, settling tail at the rising edge
DRIFT     = 10e-6                               # V, added by each ordinary hold after a step
REFERENCE = 0.2e-3                              # V, reset residue at zero input
SETTLED   = 4                                   # ordinary hold after the step that the error is read against


def creeping_reset(value, held=None):
    """Reset level that creeps 1 uV/ns through value at the ph1e falling edge.

    With held, the output keeps the previous hold value for the first 20 ns.
    """
    def level(since):
        creeping = value + 1e-6 * (since - 40.25)
        return creeping if held is None else np.where(since < 20, held, creeping)
    return level


def settle_bench(path, polarities, time_constants, residues=None, droops=None, tail_cycles=5,
                 origins=None, pedestal=0.0, ordinary=5):
    """For each polarity, a hold at origins[k] times its own full scale, the step hold,
    ordinary holds that drift by DRIFT each, and a long hold drooping at droops[p] V/ns."""
    residues = residues or {+1: 0.3e-3, -1: -0.5e-3}
    droops = droops or {+1: 1.4e-6, -1: 0.9e-6}
    origins = origins or [-1.0] * len(polarities)
    holds, hold_vd, reset_vd = [NORMAL] * 3, [0.0] * 3, [REFERENCE] * 3
    for polarity, tau, origin in zip(polarities, time_constants, origins):
        holds += [NORMAL, NORMAL] + [NORMAL] * ordinary + [LONG]
        hold_vd += [origin * polarity * 0.4,
                    lambda since, p=polarity, t=tau: p * (0.4 - SWING * np.exp(-since / t))]
        hold_vd += [polarity * (0.4 + DRIFT * count) for count in range(1, ordinary + 1)]
        hold_vd += [lambda since, p=polarity: p * (0.4 - droops[p] * since)]
        resets = [REFERENCE] * (ordinary + 3)
        if SETTLED + 2 < len(resets):
            resets[SETTLED + 2] = creeping_reset(REFERENCE + residues[polarity], held=polarity * 0.4)
        reset_vd += resets

    # the tail settles down to REFERENCE at its last reset
    holds += [NORMAL] * tail_cycles
    hold_vd += [0.0] * tail_cycles
    reset_vd += [creeping_reset(REFERENCE + 0.1e-3 * (tail_cycles - 1 - cycle))
                 for cycle in range(tail_cycles)]
    cycle_bench(path, holds, hold_vd, reset_vd=reset_vd, pedestal=pedestal)


def settle_error(tau):
    """Magnitude of vd(40 ns) in the step hold less vd(end - 2 ns) of the settled hold, in mV."""
    return 1e3 * (SWING * math.exp(-40 / tau) + SETTLED * DRIFT)


@pytest.mark.parametrize("polarities", [(+1, -1), (-1, +1)])
@pytest.mark.parametrize("worse", [+1, -1])
def test_settle_picks_worst_in_either_order(tmp_path, polarities, worse):
    taus = {worse: 10.0, -worse: 8.0}
    residues = {worse: worse * 0.5e-3, -worse: -worse * 0.3e-3}
    settle_bench(tmp_path / "settle.dat", polarities, [taus[p] for p in polarities], residues)
    figures = measure("settle", tmp_path)

    # both step holds are still moving toward their settled value 40 ns in
    assert figures["error_pos_mv"] == pytest.approx(-settle_error(taus[+1]), abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(+settle_error(taus[-1]), abs=1e-4)
    assert figures["error_mv"] == pytest.approx(settle_error(10.0), abs=1e-4)

    assert figures["residue_pos_mv"] == pytest.approx(1e3 * residues[+1], abs=1e-9)
    assert figures["residue_neg_mv"] == pytest.approx(1e3 * residues[-1], abs=1e-9)
    assert figures["residue_mv"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("ordinary", [4, 5, 9])
def test_settle_does_not_move_with_longer_record(tmp_path, ordinary):
    # the settled value is read a fixed count of holds after the step, however many follow
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 8.0), ordinary=ordinary)
    figures = measure("settle", tmp_path)

    assert figures["error_pos_mv"] == pytest.approx(-settle_error(10.0), abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(+settle_error(8.0), abs=1e-4)


@pytest.mark.parametrize("droops", [{+1: 1.4e-6, -1: 0.9e-6}, {+1: 0.7e-6, -1: 2.8e-6},
                                    {+1: -0.5e-6, -1: 1.0e-6}])
def test_settle_droop_of_each_frozen_hold(tmp_path, droops):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 8.0), droops=droops)
    figures = measure("settle", tmp_path)

    # V/ns to mV/us, positive while the held value shrinks
    assert figures["droop_pos_mv_per_us"] == pytest.approx(1e6 * droops[+1], abs=1e-6)
    assert figures["droop_neg_mv_per_us"] == pytest.approx(1e6 * droops[-1], abs=1e-6)
    assert figures["error_mv"] == pytest.approx(settle_error(10.0), abs=1e-4)


@pytest.mark.parametrize("pedestal", [0.0025, -0.005])
def test_settle_keeps_adc_pedestal_apart(tmp_path, pedestal):
    # the ADC loses a share of the held value as it opens, which the error leaves out
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 8.0), pedestal=pedestal)
    figures = measure("settle", tmp_path)

    settled = 1e3 * (0.4 + SETTLED * DRIFT)
    assert figures["error_pos_mv"] == pytest.approx(-settle_error(10.0), abs=1e-4)
    assert figures["error_neg_mv"] == pytest.approx(+settle_error(8.0), abs=1e-4)
    assert figures["pedestal_pos_mv"] == pytest.approx(-pedestal * settled, abs=1e-6)
    assert figures["pedestal_neg_mv"] == pytest.approx(+pedestal * settled, abs=1e-6)


def test_settle_rejects_same_polarity(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, +1), (10.0, 10.0))
    with pytest.raises(WaveformError, match="opposite polarities"):
        measure("settle", tmp_path)


def test_settle_rejects_one_long_hold(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1,), (10.0,))
    with pytest.raises(WaveformError, match="1 long holds"):
        measure("settle", tmp_path)


def test_settle_rejects_short_tail(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 10.0), tail_cycles=3)
    with pytest.raises(WaveformError, match="3 holds after the last long hold"):
        measure("settle", tmp_path)


def test_settle_rejects_long_hold_before_settled(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 10.0), ordinary=SETTLED - 1)
    with pytest.raises(WaveformError, match=r"4 after the step, is a long hold"):
        measure("settle", tmp_path)


@pytest.mark.parametrize("origins, missing", [
    ((-0.5, -1.0), "pos"),                          # first step from half scale
    ((-1.0, -1.15), "neg"),                         # second step from over full scale
    ((0.0, -1.0), "pos"),                           # first step from a zero hold
    ((-1.0, 0.0), "neg"),                           # second step from a zero hold
])
def test_settle_rejects_step_not_full_scale(tmp_path, origins, missing):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 10.0), origins=origins)
    with pytest.raises(WaveformError, match=f"no ordinary hold at {missing} full scale "
                       "after a hold at the other full scale"):
        measure("settle", tmp_path)


def test_settle_accepts_step_within_tolerance(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 10.0), origins=(-0.92, -1.08))
    assert measure("settle", tmp_path)["error_mv"] == pytest.approx(settle_error(10.0), abs=1e-4)


def test_settle_rejects_record_starting_at_the_step(tmp_path):
    settle_bench(tmp_path / "settle.dat", (+1, -1), (10.0, 10.0))
    text = (tmp_path / "settle.dat").read_text().splitlines()

    # cut the record to start in the ph1 before the first step hold, after its origin hold
    header, rows = text[0], text[1:]
    first = next(index for index, row in enumerate(rows) if float(row.split()[0]) >= 400.5e-9)
    (tmp_path / "settle.dat").write_text("\n".join([header] + rows[first:]) + "\n")
    with pytest.raises(WaveformError, match="no ordinary hold at pos full scale"):
        measure("settle", tmp_path)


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

HOLDS = 24                                      # 2.4 us of start-up record

# last excursion beyond 10 mV at hold 10, so 11 cycles, then 12 holds at the final value
SLOW = (0.405, [795, 500, 300, 150, 60, 25, 11, 9.5, 4, 15, 8, 2, 1, 0.5] + [0] * 12)

# last excursion at hold 5, so 6 cycles
FAST = (0.392, [-392, -200, -80, -30, -12, -9, 3, 1] + [0] * 16)


def sample_signs(count):
    """Signs of a 31/64 fs tone's samples, alternating strictly from sample 12 on."""
    return np.where(np.sin(2 * np.pi * 31 * np.arange(count) / 64 + 1.0) > 0, 1, -1)


def rippled(level, high, low, count=HOLDS):
    """Settled from hold 7 on, with a hold CM that follows the sign of the sample."""
    offsets = [300, 150, 60, 25, 20, 20] + [0] * (count - 6)
    ripple = np.where(sample_signs(count) > 0, high, low)
    return (level, list(np.asarray(offsets, dtype=float) + ripple))


def startup_bench(path, case):
    final, offsets = case
    cycle_bench(path, [NORMAL] * len(offsets), 0.0,
                hold_vc=[final + 1e-3 * offset for offset in offsets])


@pytest.mark.parametrize("slow_rail", ["vdd", "vss"])
def test_startup_worst_file(tmp_path, slow_rail):
    cases = {"vdd": SLOW, "vss": FAST} if slow_rail == "vdd" else {"vdd": FAST, "vss": SLOW}
    for rail, case in cases.items():
        startup_bench(tmp_path / f"startup_{rail}.dat", case)
    figures = measure("startup", tmp_path)

    cycles = {rail: 11 if case is SLOW else 6 for rail, case in cases.items()}
    finals = {rail: 5.0 if case is SLOW else -8.0 for rail, case in cases.items()}
    assert figures["cycles"] == 11
    assert figures["cycles_vdd"] == cycles["vdd"]
    assert figures["cycles_vss"] == cycles["vss"]
    assert figures["final_cm_error_mv"] == pytest.approx(-8.0, abs=1e-9)
    assert figures["final_cm_vdd_mv"] == pytest.approx(finals["vdd"], abs=1e-9)
    assert figures["final_cm_vss_mv"] == pytest.approx(finals["vss"], abs=1e-9)


# settles like FAST but 12 mV above the design value
HIGH = (0.412, FAST[1])


@pytest.mark.parametrize("high_rail", ["vdd", "vss"])
def test_startup_worst_final_keeps_sign(tmp_path, high_rail):
    for rail in ("vdd", "vss"):
        startup_bench(tmp_path / f"startup_{rail}.dat", HIGH if rail == high_rail else FAST)
    figures = measure("startup", tmp_path)

    assert figures["final_cm_error_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures[f"final_cm_{high_rail}_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures["cycles"] == 6


@pytest.mark.parametrize("ripple_rail", ["vdd", "vss"])
@pytest.mark.parametrize("high, low, final", [(+5, -5, -3.0), (+3, -7, -5.0)])
def test_startup_ripple_with_sample_sign(tmp_path, ripple_rail, high, low, final):
    # settled at 0.397 V from hold 7, the mean of the ripple is (high + low) / 2
    for rail in ("vdd", "vss"):
        case = rippled(0.397, high, low) if rail == ripple_rail else FAST
        startup_bench(tmp_path / f"startup_{rail}.dat", case)
    figures = measure("startup", tmp_path)

    assert figures[f"cycles_{ripple_rail}"] == 7
    assert figures["cycles"] == 7
    assert figures[f"final_cm_{ripple_rail}_mv"] == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("count", [HOLDS + 1, HOLDS + 2, HOLDS + 7])
def test_startup_final_keeps_when_hold_appended(tmp_path, count):
    figures = {}
    for length in (HOLDS, count):
        folder = tmp_path / str(length)
        folder.mkdir()
        for rail in ("vdd", "vss"):
            startup_bench(folder / f"startup_{rail}.dat", rippled(0.397, +5, -5, length))
        figures[length] = measure("startup", folder)

    assert figures[count]["final_cm_vdd_mv"] == pytest.approx(figures[HOLDS]["final_cm_vdd_mv"],
                                                              abs=1e-9)
    assert figures[count]["cycles"] == figures[HOLDS]["cycles"] == 7


@pytest.mark.parametrize("moving_rail", ["vdd", "vss"])
def test_startup_still_moving(tmp_path, moving_rail):
    # 15 mV a cycle to the end, the final value is the mean of holds 13 to 24
    moving = (0.6, [-15.0 * hold for hold in range(HOLDS)])
    for rail in ("vdd", "vss"):
        startup_bench(tmp_path / f"startup_{rail}.dat", moving if rail == moving_rail else FAST)
    figures = measure("startup", tmp_path)

    assert figures["cycles"] > 10
    assert figures[f"cycles_{moving_rail}"] == HOLDS + 1
    assert figures[f"final_cm_{moving_rail}_mv"] == pytest.approx(-62.5, abs=1e-9)
    assert figures["final_cm_error_mv"] == pytest.approx(-62.5, abs=1e-9)


def test_startup_already_settled_counts_one(tmp_path):
    for rail in ("vdd", "vss"):
        startup_bench(tmp_path / f"startup_{rail}.dat", (0.4, [3] + [0] * (HOLDS - 1)))
    figures = measure("startup", tmp_path)
    assert (figures["cycles"], figures["cycles_vdd"], figures["cycles_vss"]) == (1, 1, 1)


def test_startup_needs_both_files(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: missing file"):
        measure("startup", tmp_path)


def test_startup_needs_22_holds(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    startup_bench(tmp_path / "startup_vss.dat", (0.4, [0] * 21))
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: 21 falling edges.* at least 22"):
        measure("startup", tmp_path)


def test_startup_rejects_garbled_file(tmp_path):
    startup_bench(tmp_path / "startup_vdd.dat", SLOW)
    shutil.copy(CASES / "non_numeric.txt", tmp_path / "startup_vss.dat")
    with pytest.raises(WaveformError, match=r"startup_vss\.dat: line 3 has the non-numeric"):
        measure("startup", tmp_path)


# ------------------------------------------------------------------------------
# Pad reading
# ------------------------------------------------------------------------------

def padread_bench(path, reads, outp_shift=0.2e-3):
    """Outputs step at 300 ns, so vd differs at the two reads."""
    time = np.arange(0, 600.0 + STEP / 2, STEP)
    outp = np.where(time < 300, 0.4015, 0.4100)
    outn = np.where(time < 300, 0.3990, 0.3960)

    # pad floats until 150 ns, carries outp with a 1 uV/ns droop until 300 ns, then outn
    droop = 1e-6 * (time - 150.25)
    pad = np.select([time < 150, time < 300], [0.0, outp + outp_shift - droop], outn - 0.1e-3)
    write_dat(path, {"time": time * 1e-9, "v(outp)": outp, "v(outn)": outn,
                     "v(pad)": pad, "v(read)": clock(time, reads)})


@pytest.mark.parametrize("outp_shift, reading, error", [
    (+0.2e-3, 5.75, 0.25),
    (-0.4e-3, 5.15, 0.35),
])
def test_padread_known_answer(tmp_path, outp_shift, reading, error):
    # reads fall at 200.25 ns and 450.25 ns, rising edges see a floating pad
    padread_bench(tmp_path / "padread.dat", [(100, 200), (350, 450)], outp_shift)
    figures = measure("padread", tmp_path)

    # pad at 200.25 ns is 0.4015 V + shift - 50 uV, at 450.25 ns 0.3959 V
    assert figures["offset_mv"] == pytest.approx(5.5, abs=1e-9)
    assert figures["reading_mv"] == pytest.approx(reading, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(error, abs=1e-9)


def test_padread_needs_two_reads(tmp_path):
    padread_bench(tmp_path / "padread.dat", [(100, 200), (350, 450), (500, 550)])
    with pytest.raises(WaveformError, match=r"3 falling edges of v\(read\), exactly 2"):
        measure("padread", tmp_path)
