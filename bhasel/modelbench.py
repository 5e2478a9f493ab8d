# ==============================================================================
# modelbench.py : block runs of the model and its figures
# ==============================================================================
"""Model bench: the block runs that set the model's parameters at one corner.

Run by the sign-off tool as a command bench. Each block run is a deck of
bench/ with the corner's header and the cells' netlist included in place of
its own cells, run by ngspice in a folder of its own under $SIGNOFF_DIR.

    gain     opamp transfer across the hold swing, hold step response of
             either sign, feedback factors, CM levels
    switch   S1 resistance over the input range, C1 and Cf
    clock    time from the start of hold to the ADC's sampling edge
    noise    the noise bench's estimate, whose total is one held sample's sigma
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bhasel.model import Model, ModelError, check_parameters
from bhasel.noise import NoiseError, noise
from bhasel.waveform import TIME, WaveformError, read_waveform

ROOT = Path(__file__).resolve().parents[1]

RUNS = {
    "gain":   "bench/model_gain.sp",
    "switch": "bench/model_switch.sp",
    "clock":  "bench/model_clock.sp",
    "noise":  "bench/noise.sp",
}
PARAMETER_FILE = "model_parameters.json"

STEP_COLUMNS   = (TIME, "outd")
STEP_STARTS    = (10e-9, 210e-9)    # s, rising and falling output steps
FINAL_AFTER    = 45e-9              # s, the settled value of each, near the end of hold
SETTLED_FOR    = 10e-9              # s, within 1 mV of it for this long
SETTLED_ERROR  = 1e-3               # V
SLEW_WINDOW    = 30e-9              # s, where the largest slope is found
SLEW_BAND      = (0.2, 0.8)         # of the final value, clear of the switching kick
SLEW_GRID      = 0.1e-9             # s
TAU_ERRORS     = (20e-3, 2e-3)      # V, error band of the exponential fit


class BenchError(Exception):
    """A block run that failed or printed less than the model needs."""


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def deck_text(source, header, netlist):
    """A bench deck with the corner's header and the cells' netlist.

    Includes of bench/ are read in place. An include of circuit/ is dropped
    where the netlist defines its block, since the netlist holds the cells
    as signed off, and made absolute where it does not (the top level).
    """
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(),
                           re.IGNORECASE | re.MULTILINE))
    lines = (ROOT / source).read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + included(lines[1:], cells)) + "\n"


def included(lines, cells):
    text = []
    for line in lines:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not found:
            text.append(line)
            continue
        path = found.group(1).strip("\"'")
        if path.startswith("bench/"):
            text += included((ROOT / path).read_text().splitlines(), cells)
        elif path.startswith("circuit/"):
            if Path(path).stem.lower() not in cells:
                text.append(f".include {ROOT / path}")
        else:
            text.append(line)
    return text


def simulate(name, folder, header, netlist):
    """Run one block deck in its own folder and return what it printed."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck_text(RUNS[name], header, netlist))
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    output = (run / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed (see {run / 'run.log'})")
    return run, output


def echoed(output, names, run):
    """Values of 'name = value' lines, each of which must be printed once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{run}: {name} printed {len(found)} times, once is needed")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{run}: {name} = {found[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{run}: {name} is not finite")
    return values


def read_table(path, columns):
    """Rows of numbers under one header line, as columns."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()[1:]
                 if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: rows of {columns} numbers are needed") from None
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 4:
        raise BenchError(f"{path}: rows of {columns} numbers are needed")
    return table.T


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def step_response(waveform):
    """Slew rate and time constant of the hold steps of either sign.

    The largest slope of the output difference between 20 % and 80 % of its
    final value gives the slew rate. The time constant is fitted to the log
    of the error as it falls from 20 mV to 2 mV, against the value 45 ns
    after the step, because the static hold loop creeps by about 2 mV over
    the next 50 ns at fast_hot, which the 48 ns hold never sees.
    """
    time = waveform.time
    output = waveform["outd"]

    rates, constants = [], []
    for start in STEP_STARTS:
        before = waveform.sample(output, start)
        final = waveform.sample(output, start + FINAL_AFTER)
        if abs(final - waveform.sample(output, start + FINAL_AFTER - SETTLED_FOR)) > SETTLED_ERROR:
            raise waveform.error(f"the step at {start:.4g} s has not settled "
                                 f"{FINAL_AFTER * 1e9:.0f} ns later")

        # slope on an even grid, since the simulator repeats time points
        grid = np.arange(start, start + SLEW_WINDOW, SLEW_GRID)
        stepped = waveform.sample(output, grid)
        covered = (stepped - before) / (final - before)
        inside = (covered >= SLEW_BAND[0]) & (covered <= SLEW_BAND[1])
        if inside.sum() < 3:
            raise waveform.error(f"the step at {start:.4g} s does not pass "
                                 f"{SLEW_BAND[0]:.0%} to {SLEW_BAND[1]:.0%} of its final value")
        rates.append(np.max(np.abs(np.gradient(stepped, grid)[inside])))

        after = time >= start
        error = np.abs(final - output)
        entry = np.flatnonzero(after & (error <= TAU_ERRORS[0]))
        leave = np.flatnonzero(after & (error <= TAU_ERRORS[1]))
        if not entry.size or not leave.size or leave[0] - entry[0] < 5:
            raise waveform.error(f"too few points between {TAU_ERRORS[0]} and "
                                 f"{TAU_ERRORS[1]} V of error after {start:.4g} s")
        window = slice(entry[0], leave[0])
        fit = np.polyfit(time[window], np.log(error[window]), 1)
        if fit[0] >= 0:
            raise waveform.error(f"the error after {start:.4g} s does not decay")
        constants.append(-1 / fit[0])

    return {"slew_rate_v_per_s": rates, "tau_s": constants}


# ------------------------------------------------------------------------------
# Parameters and figures
# ------------------------------------------------------------------------------

def parameters(folder, header, netlist):
    run, output = simulate("gain", folder, header, netlist)
    gain = echoed(output, ("vgcm_reset_mv", "vgcm_hold_mv", "v2_v", "beta", "beta_cm"), run)
    _, output_v, gate_v, _ = read_table(run / "model_gain.dat", 4)
    step = step_response(read_waveform(run / "model_step.dat", STEP_COLUMNS))

    run, output = simulate("switch", folder, header, netlist)
    switch = echoed(output, ("c1_pf", "cf_pf"), run)
    switch_input_v, switch_ohm = read_table(run / "model_switch.txt", 2)

    run, output = simulate("clock", folder, header, netlist)
    clock = echoed(output, ("hold_time_s",), run)

    run, _ = simulate("noise", folder, header, netlist)
    noise_figures, _ = noise(run)

    return {
        "sample_rate_hz":    10e6,
        **gain,
        **switch,
        "output_v":          output_v.tolist(),
        "gate_v":            gate_v.tolist(),
        "switch_input_v":    switch_input_v.tolist(),
        "switch_ohm":        switch_ohm.tolist(),
        **step,
        **clock,
        "noise_v":           1e-6 * noise_figures["noise_uv"],
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"modelbench: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        values = parameters(folder, header, netlist)
        check_parameters(values, PARAMETER_FILE)
        (folder / PARAMETER_FILE).write_text(json.dumps(values, indent=1) + "\n")
        figures = Model(values).figures()
    except (BenchError, ModelError, NoiseError, WaveformError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"modelbench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
