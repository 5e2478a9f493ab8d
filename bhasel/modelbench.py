# ==============================================================================
# modelbench.py : block runs of the model and its figures
# ==============================================================================
"""Model bench: the block runs that set the model's parameters at one corner.

Run by the sign-off tool as a command bench. Each block run is a deck of
bench/ with the corner's header and the cells' netlist included in place of
its own cells, run by ngspice in a folder of its own under $SIGNOFF_DIR.

    gain     opamp transfer across the hold swing, feedback factors, CM levels
    switch   S1 resistance over the input range, C1 and Cf
    settle   hold steps of either sign, slew rate and time constant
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
from bhasel.waveform import TIME, WaveformError, crossings, read_waveform

ROOT = Path(__file__).resolve().parents[1]

RUNS = {
    "gain":   "bench/model_gain.sp",
    "switch": "bench/model_switch.sp",
    "settle": "bench/model_settle.sp",
    "noise":  "bench/noise.sp",
}
PARAMETER_FILE = "model_parameters.json"

SETTLE_COLUMNS = (TIME, "v(outp)", "v(outn)", "v(xdut.ph2)", "v(clk)")
LONG_HOLD      = 200e-9             # s, a stretched hold is longer than this
FINAL_AFTER    = 250e-9             # s, its final value
SLEW_WINDOW    = 30e-9              # s, where the largest slope is found
SLEW_BAND      = (0.2, 0.8)         # of the final value, clear of the switching kick
SLEW_GRID      = 0.1e-9             # s
TAU_ERRORS     = (10e-3, 1e-3)      # V, error band of the exponential fit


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
    """Slew rate, time constant and hold time of the stretched holds.

    The largest slope of the output difference between 20 % and 80 % of its
    final value gives the slew rate, which leaves out the kick of the hold
    switches closing. The time constant is fitted to the log of the error as
    it falls from 10 mV to 1 mV. The hold time runs from a ph2 rising edge to the next clk
    rising edge, where the ADC's sampler opens.
    """
    time = waveform.time
    output = waveform["v(outp)"] - waveform["v(outn)"]
    starts = crossings(time, waveform["v(xdut.ph2)"], falling=False)
    ends = crossings(time, waveform["v(xdut.ph2)"], falling=True)
    clock = crossings(time, waveform["v(clk)"], falling=False)

    long_holds = [start for start in starts
                  if ends[ends > start].size and ends[ends > start][0] - start > LONG_HOLD]
    if len(long_holds) != 2:
        raise waveform.error(f"{len(long_holds)} stretched holds, 2 are needed")

    regular = [start for start in starts if start not in long_holds and start > time[0] + 200e-9]
    if not regular or not clock[clock > regular[-1]].size:
        raise waveform.error("no regular hold with a clock edge after it")
    hold_time = clock[clock > regular[-1]][0] - regular[-1]

    rates, constants = [], []
    for start in long_holds:
        after = time >= start
        final = waveform.sample(output, start + FINAL_AFTER)

        # slope on an even grid, since the simulator repeats time points
        grid = np.arange(start, start + SLEW_WINDOW, SLEW_GRID)
        stepped = waveform.sample(output, grid)
        covered = stepped / final
        inside = (covered >= SLEW_BAND[0]) & (covered <= SLEW_BAND[1])
        if inside.sum() < 3:
            raise waveform.error(f"the step after {start:.4g} s does not pass "
                                 f"{SLEW_BAND[0]:.0%} to {SLEW_BAND[1]:.0%} of its final value")
        rates.append(np.max(np.abs(np.gradient(stepped, grid)[inside])))

        # the fit stops where the error first falls below the band, ahead of
        # the clock feedthrough that the stretched hold sees every 50 ns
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

    # positive full scale comes first
    return {"slew_rate_v_per_s": rates, "tau_s": constants, "hold_time_s": hold_time}


# ------------------------------------------------------------------------------
# Parameters and figures
# ------------------------------------------------------------------------------

def parameters(folder, header, netlist):
    run, output = simulate("gain", folder, header, netlist)
    gain = echoed(output, ("vgcm_reset_mv", "vgcm_hold_mv", "v2_v", "beta", "beta_cm"), run)
    _, output_v, gate_v, _ = read_table(run / "model_gain.dat", 4)

    run, output = simulate("switch", folder, header, netlist)
    switch = echoed(output, ("c1_pf", "cf_pf"), run)
    switch_input_v, switch_ohm = read_table(run / "model_switch.txt", 2)

    run, _ = simulate("settle", folder, header, netlist)
    settle = step_response(read_waveform(run / "model_settle.dat", SETTLE_COLUMNS))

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
        **settle,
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
