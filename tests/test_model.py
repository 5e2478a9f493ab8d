# ==============================================================================
# test_model.py : model terms and model bench against known answers
# ==============================================================================
import json

import numpy as np
import pytest

from bhasel import model
from bhasel.model import Model, ModelError, load_parameters
from bhasel.modelbench import (STEP_COLUMNS, BenchError, deck_text, echoed, read_table,
                               step_response)
from bhasel.spectrum import bin_powers
from bhasel.waveform import WaveformError, read_waveform


def parameters(**changes):
    """A plain S/H: linear opamp of 80 dB, flat S1, fast settling, no noise."""
    output = np.linspace(-0.6, 0.6, 25)
    values = {
        "sample_rate_hz":    10e6,
        "c1_pf":             4.0,
        "cf_pf":             4.0,
        "beta":              0.5,
        "beta_cm":           0.8,
        "v2_v":              0.40,
        "vgcm_reset_mv":     0.0,
        "vgcm_hold_mv":      0.0,
        "output_v":          output.tolist(),
        "gate_v":            (-output / 1e4).tolist(),
        "switch_input_v":    np.linspace(-0.2, 0.5, 15).tolist(),
        "switch_ohm":        [10.0] * 15,
        "slew_rate_v_per_s": [1e12, 1e12],
        "tau_s":             [1e-12, 1e-12],
        "hold_time_s":       40e-9,
        "noise_v":           0.0,
    }
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Finite gain
# ------------------------------------------------------------------------------

def test_gain_curve_third_harmonic_by_hand():
    # g(v) = -v/A - k v^3 gives v_o = v_s - k v_s^3/beta to first order, and
    # sin^3 = (3 sin - sin 3x)/4, so HD3 = k a^2 / (4 beta)
    amplitude, beta, k = 0.4, 0.5, 3.95e-3
    output = np.linspace(-0.6, 0.6, 49)
    gate = -output / 1e4 - k * output ** 3
    sh = Model(parameters(output_v=output.tolist(), gate_v=gate.tolist(), beta=beta))
    expected = 20 * np.log10(k * amplitude ** 2 / (4 * beta))
    assert sh.thd(amplitude, terms=("gain",)) == pytest.approx(expected, abs=0.1)


def test_gain_compresses_the_held_output():
    output = np.linspace(-0.6, 0.6, 49)
    gate = -output / 1e4 - 4e-3 * output ** 3
    sh = Model(parameters(output_v=output.tolist(), gate_v=gate.tolist()))
    held = model.finite_gain_output(np.array([0.4, -0.4]), sh.gate_curve, 1.0, 0.5)
    assert held[0] == pytest.approx(0.4 - 0.4 / (1e4 * 0.5) - 4e-3 * 0.4 ** 3 / 0.5, rel=1e-5)
    assert held[1] == pytest.approx(-held[0], rel=1e-9)


def test_gain_offset_is_not_distortion():
    output = np.linspace(-0.6, 0.6, 25)
    shifted = Model(parameters(gate_v=(-output / 1e4 + 2e-3).tolist()))
    assert shifted.gate_curve(0.0) == pytest.approx(0.0, abs=1e-15)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_linear_from_known_time_constant():
    error = model.settling_error(0.4, [1e12, 1e12], [5e-9, 5e-9], 40e-9)
    assert error == pytest.approx(0.4 * np.exp(-8), rel=1e-9)


def test_settling_slews_then_settles():
    # SR tau = 80 mV, so a 0.4 V step slews for 0.4/SR - tau = 16 ns
    error = model.settling_error(0.4, [2e7, 1e7], [4e-9, 8e-9], 40e-9)
    assert error == pytest.approx(0.08 * np.exp(-6), rel=1e-9)


def test_settling_negative_step_uses_its_own_figures():
    # SR tau = 80 mV, slewing 32 ns, error 80 mV exp(-1)
    error = model.settling_error(-0.4, [2e7, 1e7], [4e-9, 8e-9], 40e-9)
    assert error == pytest.approx(-0.08 * np.exp(-1), rel=1e-9)


# ------------------------------------------------------------------------------
# Input switch
# ------------------------------------------------------------------------------

def test_switch_error_of_known_resistance():
    error = model.switch_error(0.2, 1e6, lambda v: 100.0, 4e-12)
    assert error == pytest.approx(-(50 + 100) * 4e-12 * 1e6, rel=1e-12)


def test_switch_even_order_cancels_between_halves():
    # R rising linearly with the input gives second order on each side only
    levels = np.linspace(-0.2, 0.5, 15)
    sh = Model(parameters(switch_ohm=(10 + 200 * levels).tolist()))
    positive, negative = sh.record(64, 31, terms=("switch",))
    _, power = bin_powers(positive - negative)
    assert power[2] < 1e-12 * power[31]


# ------------------------------------------------------------------------------
# Noise and common mode
# ------------------------------------------------------------------------------

def test_noise_has_the_estimate_sigma_and_a_fixed_seed():
    samples = model.sampled_noise(200_000, 150e-6)
    assert np.std(samples) == pytest.approx(150e-6, rel=0.01)
    assert np.array_equal(samples, model.sampled_noise(200_000, 150e-6))


def test_noise_sets_the_sndr():
    # a full-scale sine of 0.4 V peak against 200 uV rms is 63.0 dB
    sh = Model(parameters(noise_v=200e-6))
    assert sh.sndr() == pytest.approx(20 * np.log10(0.4 / np.sqrt(2) / 200e-6), abs=0.2)


def test_common_mode_error_scales_hold_cm_by_beta():
    assert model.common_mode_error(0.41, 0.005, 0.010, 0.5) == pytest.approx(0.035, rel=1e-12)
    assert model.common_mode_error(0.40, 0.0, -0.010, 0.25) == pytest.approx(-0.040, rel=1e-12)


def test_common_mode_moves_both_outputs():
    sh = Model(parameters(vgcm_hold_mv=8.0))
    positive, negative = sh.record(64, 31, terms=())
    assert np.mean(positive + negative) / 2 == pytest.approx(0.40 + 0.008 / 0.8, abs=1e-12)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        load_parameters(tmp_path / "model_parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"beta": 0.5, "c1_pf": ')
    with pytest.raises(ModelError, match="not JSON"):
        load_parameters(path)


def test_parameter_file_missing_a_term_fails(tmp_path):
    values = parameters()
    del values["tau_s"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError, match="missing tau_s"):
        load_parameters(path)


def test_parameter_that_is_text_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters(beta="half")))
    with pytest.raises(ModelError, match="beta is not a number"):
        load_parameters(path)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters()))
    assert Model(load_parameters(path)).thd() < -150


# ------------------------------------------------------------------------------
# Block-run readers
# ------------------------------------------------------------------------------

def write_steps(path, rate, tau, final):
    """A rising step at 10 ns and a falling one at 210 ns, slewing then settling."""
    time = np.arange(0, 320e-9, 0.05e-9)
    output = np.zeros_like(time)
    for start, sign in ((10e-9, 1), (210e-9, -1)):
        after = time - start
        slew_end = final / rate - tau
        part = np.where(after < slew_end, rate * after,
                        final - rate * tau * np.exp(-(after - slew_end) / tau))
        inside = (after >= 0) & (after < 100e-9)
        output[inside] = sign * part[inside]
    np.savetxt(path, np.column_stack([time, output]), header="time outd", comments="")


def test_step_response_of_known_slew_and_time_constant(tmp_path):
    path = tmp_path / "model_step.dat"
    write_steps(path, 2e7, 4e-9, 0.4)
    figures = step_response(read_waveform(path, STEP_COLUMNS))
    assert figures["slew_rate_v_per_s"] == pytest.approx([2e7, 2e7], rel=0.02)
    assert figures["tau_s"] == pytest.approx([4e-9, 4e-9], rel=0.02)


def test_step_response_that_never_settles_fails(tmp_path):
    path = tmp_path / "model_step.dat"
    write_steps(path, 2e6, 4e-9, 0.4)
    with pytest.raises(WaveformError, match="has not settled"):
        step_response(read_waveform(path, STEP_COLUMNS))


def test_echoed_value_printed_twice_fails():
    with pytest.raises(BenchError, match="printed 2 times"):
        echoed("beta = 0.47\nbeta = 0.48\n", ("beta",), "gain")
    with pytest.raises(BenchError, match="printed 0 times"):
        echoed("beta_cm = 0.9\n", ("beta",), "gain")
    assert echoed("beta = 0.47\n", ("beta",), "gain") == {"beta": 0.47}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_switch.txt"
    path.write_text("* vin_v r_ohm\n0.0 10\n0.05 ten\n0.1 11\n0.15 12\n")
    with pytest.raises(BenchError, match="rows of 2 numbers"):
        read_table(path, 2)


def test_deck_takes_the_signed_off_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n.subckt switches a b\n.ends switches\n")
    text = deck_text("bench/tone.sp", "/run/header.spice", netlist)
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", f".include {netlist}"]
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith("circuit/core.spice") for line in includes)
    assert any(line.endswith("/circuit/bhasel.spice") and line.startswith(".include /")
               for line in includes)
    assert ".subckt adcsampler out adc track" in lines
    assert not any("bench/" in line for line in includes)
