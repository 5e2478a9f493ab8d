# ==============================================================================
# test_cli.py : command line of the post script
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_post(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "bhasel.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def offset_bench(path):
    # six holds of 100 ns cycles, the ADC holding 1 mV to 6 mV from the end of each
    time = np.arange(0, 600.0, 0.1)
    cycle, phase = np.divmod(time, 100.0)
    ph2 = np.interp(phase, [0, 50, 50.5, 95, 95.5, 100], [0, 0, 1.2, 1.2, 0, 0])
    differential = 1e-3 * np.where(phase >= 52, cycle + 1, cycle)
    data = np.column_stack([time * 1e-9, 0.4 + differential / 2, 0.4 - differential / 2, ph2])
    np.savetxt(path, data, fmt="%.12e", header="time v(adcp) v(adcn) v(xdut.ph2)", comments="")


def test_cli_prints_figures(tmp_path):
    offset_bench(tmp_path / "offset.dat")
    result = run_post("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["offset_mv = 4.5"]


def test_cli_fails_on_bad_file(tmp_path):
    shutil.copy(CASES / "short_row.txt", tmp_path / "offset.dat")
    result = run_post("offset", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "offset.dat: line 3 has 3 fields" in result.stderr


def test_cli_fails_on_too_few_holds(tmp_path):
    offset_bench(tmp_path / "cm.dat")
    result = run_post("cm", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cm.dat: 6 falling edges of v(xdut.ph2), the measurement needs at least 20" in result.stderr


def test_cli_fails_on_missing_file(tmp_path):
    result = run_post("cm", tmp_path)
    assert result.returncode != 0
    assert "cm.dat: missing file" in result.stderr


def test_cli_fails_without_run_folder():
    result = run_post("tone", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
