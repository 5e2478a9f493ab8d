# ==============================================================================
# test_logic.py : controller benches on clean and damaged RTL
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "ctrl_hold_ungated.patch"


def copy_project(folder):
    for part in ("rtl", "bench", "tools"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_logic(project, folder):
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder)}
    return subprocess.run(["sh", "tools/logic.sh"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: int(value) for name, value in pairs}


def test_clean_rtl_passes(tmp_path):
    result = run_logic(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_is_caught(tmp_path):
    project = copy_project(tmp_path / "project")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project,
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    result = run_logic(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"failures", "unknown_outputs"}
    assert found["unknown_outputs"] > 0
    assert found["failures"] > 0


def test_missing_rtl_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "rtl" / "bhasel_ctrl.sv").unlink()

    result = run_logic(project, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_figure_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    bench = project / "bench" / "ctrl_reset_tb.sv"
    line = '$display("unknown_outputs = %0d", unknown_outputs);'
    text = bench.read_text()
    assert line in text
    bench.write_text(text.replace(line, ""))

    result = run_logic(project, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["failures = 0"]
    assert "unknown_outputs" in result.stderr
