# ==============================================================================
# model.py : error and noise model of the S/H
# ==============================================================================
"""Held samples of the S/H as the sum of its error terms.

Each side samples its input through S1 onto C1, the opamp moves the charge
onto Cf in hold, and the ADC takes the output at the end of hold. The
differential held value is

    v_s  = v_in - tau(v_in) dv_in/dt                     (switch)
    v_o  = (C1/Cf) v_s + g(v_o)/beta                     (finite gain)
    v_h  = v_o - e_settle(v_o) + n                       (settling, noise)

and each output sits at its CM level plus or minus half of v_h. The
parameters come from block runs at one corner (python3 -m bhasel.modelbench).
"""

import json
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from bhasel.spectrum import coherent_figures

DESIGN_CM_V = 0.40              # output CM in hold
SOURCE_OHM  = 50                # input source resistance of each side

THD_LENGTH  = 64                # record of the transistor tone bench
THD_BIN     = 31
SNDR_LENGTH = 4096
SNDR_BIN    = 1983              # 31/64 fs less one bin, prime to the length
AMPLITUDE_V = 0.4               # differential peak, 0.8 Vpp
INPUT_CM_V  = 0.15
SEED        = 1

PARAMETERS = {
    "sample_rate_hz":    "clock frequency",
    "c1_pf":             "sampling capacitor C1",
    "cf_pf":             "feedback capacitor Cf",
    "beta":              "differential feedback factor in hold",
    "beta_cm":           "common-mode feedback factor in hold",
    "v2_v":              "V2 level-shift voltage",
    "vgcm_reset_mv":     "virtual-ground CM in reset",
    "vgcm_hold_mv":      "virtual-ground CM in hold",
    "output_v":          "output differences of the transfer sweep",
    "gate_v":            "opamp gate differences that hold them",
    "switch_input_v":    "input levels of the S1 sweep",
    "switch_ohm":        "S1 resistance at those levels",
    "slew_rate_v_per_s": "hold slew rate, positive and negative step",
    "tau_s":             "hold time constant, positive and negative step",
    "hold_time_s":       "time from the start of hold to the ADC's sampling edge",
    "noise_v":           "rms differential noise of one held sample",
}


class ModelError(Exception):
    """A parameter file that the model cannot use."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check_parameters(parameters, source="parameters"):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")

    checked = {}
    for name in PARAMETERS:
        try:
            value = np.asarray(parameters[name], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{source}: {name} is not a number or a list of numbers") from None
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{source}: {name} is not finite")
        checked[name] = value

    for name in ("sample_rate_hz", "c1_pf", "cf_pf", "beta", "beta_cm", "hold_time_s"):
        if checked[name].ndim != 0 or checked[name] <= 0:
            raise ModelError(f"{source}: {name} must be one positive number")
    for name in ("slew_rate_v_per_s", "tau_s"):
        if checked[name].shape != (2,) or np.any(checked[name] <= 0):
            raise ModelError(f"{source}: {name} must be two positive numbers")
    if checked["noise_v"].ndim != 0 or checked["noise_v"] < 0:
        raise ModelError(f"{source}: noise_v must be one number, zero or more")
    for first, second in (("output_v", "gate_v"), ("switch_input_v", "switch_ohm")):
        if checked[first].ndim != 1 or checked[first].shape != checked[second].shape \
                or checked[first].size < 4:
            raise ModelError(f"{source}: {first} and {second} must be equal lists of 4 or more")
        if np.any(np.diff(checked[first]) <= 0):
            raise ModelError(f"{source}: {first} must rise")
    return checked


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a table of parameters")
    return check_parameters(parameters, str(path))


# ------------------------------------------------------------------------------
# Error terms
# ------------------------------------------------------------------------------

def switch_error(v_in, slope, resistance, capacitance):
    """Tracking error of one side through its switch onto C1.

    e = -(R_source + R_S1(v_in)) C1 dv_in/dt, first order in omega tau.
    """
    return -(SOURCE_OHM + resistance(v_in)) * capacitance * slope


def finite_gain_output(v_sampled, gate_curve, gain, beta, iterations=8):
    """Held output with the opamp's own gate difference g(v_o) at that output.

    v_o = G v_s + g(v_o)/beta, solved by iteration, since |g'/beta| << 1.
    """
    v_out = gain * v_sampled
    for _ in range(iterations):
        v_out = gain * v_sampled + gate_curve(v_out) / beta
    return v_out


def settling_error(step, slew_rate, tau, hold_time):
    """Part of a step still missing at the end of hold, slewing then linear.

    The output slews while the step exceeds SR tau and then settles with tau:
        |step| <= SR tau:  e = step exp(-T/tau)
        |step| >  SR tau:  e = sign(step) SR tau exp(-(T - t_slew)/tau),
                           t_slew = |step|/SR - tau
    Positive and negative steps have their own SR and tau.
    """
    step = np.asarray(step, dtype=float)
    rising = step >= 0
    rate = np.where(rising, slew_rate[0], slew_rate[1])
    constant = np.where(rising, tau[0], tau[1])
    size = np.abs(step)

    linear = size * np.exp(-hold_time / constant)
    slewing_time = size / rate - constant
    slewed = rate * constant * np.exp(-(hold_time - slewing_time) / constant)
    return np.sign(step) * np.where(size <= rate * constant, linear, slewed)


def sampled_noise(count, sigma, seed=SEED):
    """kT/C and opamp noise of each held sample, Gaussian with the estimate's sigma."""
    return sigma * np.random.default_rng(seed).standard_normal(count)


def common_mode_error(v2, vgcm_reset, vgcm_hold, beta_cm):
    """Output CM error in hold.

    The reset stores V2 plus the reset virtual-ground CM on Cf, and the hold
    adds the hold virtual-ground CM over the CM feedback factor:
        e_cm = (V2 - 0.40) + V_G,reset + V_G,hold/beta_cm
    """
    return (v2 - DESIGN_CM_V) + vgcm_reset + vgcm_hold / beta_cm


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Model:
    """The S/H at one corner, from its checked parameters."""

    def __init__(self, parameters):
        self.parameters = check_parameters(parameters)
        p = self.parameters

        # g(v_o) less its value at zero, which is the opamp's offset
        gate = CubicSpline(p["output_v"], p["gate_v"])
        self.gate_curve = lambda v: gate(v) - gate(0.0)
        self.resistance = CubicSpline(p["switch_input_v"], p["switch_ohm"])
        self.c1 = float(p["c1_pf"]) * 1e-12
        self.gain = float(p["c1_pf"] / p["cf_pf"])

    def check_range(self, v_out, v_in):
        p = self.parameters
        if np.max(np.abs(v_out)) > min(-p["output_v"][0], p["output_v"][-1]):
            raise ModelError("the held output leaves the transfer sweep")
        if np.min(v_in) < p["switch_input_v"][0] or np.max(v_in) > p["switch_input_v"][-1]:
            raise ModelError("the input leaves the S1 sweep")

    def record(self, length, signal_bin, amplitude=AMPLITUDE_V,
               terms=("switch", "gain", "settling", "noise")):
        """Held outputs (positive, negative) of a coherent tone, from the chosen terms."""
        p = self.parameters
        rate = float(p["sample_rate_hz"])
        time = np.arange(length) / rate
        omega = 2 * np.pi * signal_bin / length * rate

        differential = amplitude * np.sin(omega * time)
        slope = amplitude * omega * np.cos(omega * time)
        v_pos = INPUT_CM_V + differential / 2
        v_neg = INPUT_CM_V - differential / 2

        v_sampled = differential
        if "switch" in terms:
            self.check_range(np.zeros(1), np.concatenate([v_pos, v_neg]))
            v_sampled = (v_pos + switch_error(v_pos, slope / 2, self.resistance, self.c1)) \
                      - (v_neg + switch_error(v_neg, -slope / 2, self.resistance, self.c1))

        if "gain" in terms:
            v_out = finite_gain_output(v_sampled, self.gate_curve, self.gain, float(p["beta"]))
            self.check_range(v_out, np.array([INPUT_CM_V]))
        else:
            v_out = self.gain * v_sampled

        v_held = v_out
        if "settling" in terms:
            v_held = v_held - settling_error(v_out, p["slew_rate_v_per_s"], p["tau_s"],
                                             float(p["hold_time_s"]))
        if "noise" in terms:
            v_held = v_held + sampled_noise(length, float(p["noise_v"]))

        level = DESIGN_CM_V + self.cm_error()
        return level + v_held / 2, level - v_held / 2

    def cm_error(self):
        p = self.parameters
        return common_mode_error(float(p["v2_v"]), 1e-3 * float(p["vgcm_reset_mv"]),
                                 1e-3 * float(p["vgcm_hold_mv"]), float(p["beta_cm"]))

    def thd(self, amplitude=AMPLITUDE_V, terms=("switch", "gain", "settling")):
        """THD of the 64-sample record of the tone bench.

        Noise is left out by default, because the transistor record that it is
        compared with is a transient, whose devices are silent.
        """
        positive, negative = self.record(THD_LENGTH, THD_BIN, amplitude, terms)
        return coherent_figures(positive - negative, THD_BIN)["thd_db"]

    def sndr(self, amplitude=AMPLITUDE_V):
        """SNDR of a 4096-sample record with every term."""
        positive, negative = self.record(SNDR_LENGTH, SNDR_BIN, amplitude)
        return coherent_figures(positive - negative, SNDR_BIN)["sinad_db"]

    def figures(self):
        p = self.parameters
        swing = np.linspace(-AMPLITUDE_V, AMPLITUDE_V, 81)
        gain = np.gradient(swing, np.array([self.gate_curve(v) for v in swing]).ravel())
        return {
            "sndr_db":         self.sndr(),
            "thd_db":          self.thd(),
            "thd_switch_db":   self.thd(terms=("switch",)),
            "thd_gain_db":     self.thd(terms=("gain",)),
            "thd_settling_db": self.thd(terms=("settling",)),
            "gain_min_db":     20 * np.log10(np.min(np.abs(gain))),
            "s1_ohm":          float(self.resistance(0.35)),
            "cm_error_mv":     1e3 * self.cm_error(),
            "noise_uv":        1e6 * float(p["noise_v"]),
        }
