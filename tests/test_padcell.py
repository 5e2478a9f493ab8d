# ==============================================================================
# test_padcell.py : kit pad cell against the benches' stand-in
# ==============================================================================
# The benches load the mux with a lumped stand-in for sg13g2_IOPadAnalog,
# because ngspice stalls on the kit's cell when the mux first drives it. This
# test runs bench/padcell.sp in ngspice at every locked corner and holds the
# stand-in to the kit's own cell.

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CELLS  = ["ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
          "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"]

DC_TOLERANCE_V   = 20e-6
GAIN_TOLERANCE   = 0.01
PHASE_TOLERANCE  = 0.01


def corners():
    limits = tomllib.loads((ROOT / "signoff/bhasel.limits.toml").read_text())
    return limits["corner"]


def header(corner, kit):
    models = Path(kit) / MODELS
    resistor = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(corner.get("res"), "res_typ")
    capacitor = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(corner.get("cap"), "cap_typ")
    lines = [
        f"* padcell at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib {resistor}",
        f".lib {models}/cornerCAP.lib {capacitor}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        *[f".include {Path(kit) / cell}" for cell in CELLS],
        ".option seed=1 method=gear",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vddio={corner['params']['vddio']}",
    ]
    return "\n".join(lines) + "\n"


def run_deck(corner, folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice is not on PATH")
    deck = (ROOT / "bench/padcell.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {ROOT / match[1]}", deck)
    (folder / "padcell.sp").write_text(header(corner, kit) + deck)
    shutil.copy(Path(kit) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([ngspice, "-b", "padcell.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner['name']}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", result.stdout):
        values[name] = float(value)
    return values


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner["name"])
def test_stand_in_matches_kit_pad(corner, tmp_path):
    values = run_deck(corner, tmp_path)

    for selection in range(4):
        kit, stand = values[f"v(padk{selection})"], values[f"v(pads{selection})"]
        assert abs(kit - stand) < DC_TOLERANCE_V, (selection, kit, stand)

    assert abs(values["stand_mag"] / values["kit_mag"] - 1) < GAIN_TOLERANCE
    assert abs(values["stand_ph"] - values["kit_ph"]) < PHASE_TOLERANCE
