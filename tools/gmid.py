#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py : gm/ID tables of the sg13_lv devices
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# ============================================================================
# Sweep settings
# ============================================================================

DEVICES   = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS   = (0.13, 0.25, 0.5, 1.0, 2.0)       # um
WIDTH     = 10.0                              # um
FINGERS   = 2
VDS       = 0.3                               # V
VGS_STOP  = 1.2                               # V
VGS_STEP  = 0.01                              # V
POINTS    = int(round(VGS_STOP / VGS_STEP)) + 1
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
COLUMNS   = ("L", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat")

REPOSITORY = Path(__file__).resolve().parent.parent


class TableError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def model_lines(pdk_root):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
    ]


def probe(index, device, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def write_deck(path, device, pdk_root):
    # PMOS is swept with source and bulk at ground and negative gate and drain
    sign = -1 if device.endswith("pmos") else 1
    lines = [f"* gm/ID sweep of {device}"]
    lines += model_lines(pdk_root)
    lines += [
        "",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS, start=1):
        lines.append(f"XM{index} d g 0 0 {device} w={WIDTH}u l={length}u ng={FINGERS}")

    probes = [probe(index, device, quantity)
              for index in range(1, len(LENGTHS) + 1) for quantity in QUANTITIES]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(probes),
        f"dc vg 0 {sign * VGS_STOP} {sign * VGS_STEP}",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Simulation
# ============================================================================

def start(run_dir, device, pdk_root):
    deck = run_dir / f"{device}.sp"
    write_deck(deck, device, pdk_root)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    log = open(run_dir / f"{device}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=run_dir,
                               stdout=log, stderr=subprocess.STDOUT, env=environment)
    return process, log


def read_sweep(run_dir, device):
    log_text = (run_dir / f"{device}.log").read_text(errors="replace")
    for line in log_text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise TableError(f"{device}: ngspice reported '{line.strip()}'")

    result = run_dir / "sweep.txt"
    if not result.exists() or result.stat().st_size == 0:
        raise TableError(f"{device}: ngspice wrote no values (see {run_dir / device}.log)")
    data = np.loadtxt(result, ndmin=2)

    expected = 1 + len(LENGTHS) * len(QUANTITIES)
    if data.shape != (POINTS, expected):
        raise TableError(f"{device}: expected {POINTS} x {expected} values, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{device}: ngspice printed a non-finite value")
    return data


# ============================================================================
# Tables
# ============================================================================

def build_table(data):
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        first = 1 + index * len(QUANTITIES)
        values = dict(zip(QUANTITIES, np.abs(data[:, first:first + len(QUANTITIES)].T)))
        if not np.any(values["ids"] > 0) or not np.any(values["gm"] > 0):
            raise TableError(f"L = {length} um: drain current or gm is zero everywhere")

        # Overlap is added because the gate driver and the loop see it too
        cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = values["gm"] / values["ids"]
            gm_gds = values["gm"] / values["gds"]
            ft_hz = values["gm"] / (2 * np.pi * cgg)

        rows.append(np.column_stack([
            np.full(POINTS, length), vgs, values["ids"] / WIDTH,
            gm_id, gm_gds, ft_hz, values["vth"], values["vdss"],
        ]))
    return np.vstack(rows)


def write_table(path, device, table):
    header = [
        "# Generated by tools/gmid.py, do not edit.",
        f"# {device}, tt, 27 C, W = {WIDTH:g} um (ng = {FINGERS}), |VDS| = {VDS} V, VSB = 0",
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{value:.6g}" for value in row) for row in table]
    path.write_text("\n".join(header + body) + "\n")


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of the sg13_lv devices.")
    parser.add_argument("run_dir", nargs="?", default="build/gmid", help="ngspice run folder")
    parser.add_argument("--output", default=str(REPOSITORY / "gmid"), help="table folder")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice not found")
    if not spiceinit.exists():
        sys.exit(f"gmid: {spiceinit} not found (check PDK_ROOT)")

    # One folder per device, because both runs write sweep.txt at the same time
    run_root = Path(arguments.run_dir).resolve()
    runs = {}
    for device in DEVICES:
        run_dir = run_root / device
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "sweep.txt").unlink(missing_ok=True)
        shutil.copy(spiceinit, run_dir / ".spiceinit")
        runs[device] = (run_dir, *start(run_dir, device, pdk_root))

    failures = []
    for device, (run_dir, process, log) in runs.items():
        code = process.wait()
        log.close()
        if code != 0:
            failures.append(f"{device}: ngspice exited with {code} (see {run_dir}/{device}.log)")
    if failures:
        sys.exit("gmid: " + "; ".join(failures))

    try:
        tables = {device: build_table(read_sweep(runs[device][0], device)) for device in DEVICES}
    except TableError as error:
        sys.exit(f"gmid: {error}")

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    for device, table in tables.items():
        write_table(output / f"{device}.csv", device, table)
        print(f"gmid: wrote {output / device}.csv ({len(table)} rows)")


if __name__ == "__main__":
    main()
