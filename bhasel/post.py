# ==============================================================================
# post.py : figures of one bench from its waveforms
# ==============================================================================
"""Usage: python3 -m bhasel.post BENCH, with the waveforms in $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

from bhasel.commonmode import STARTUP_COLUMNS, cm, startup
from bhasel.noise import NoiseError, noise
from bhasel.offset import PADREAD_COLUMNS, offset, padread
from bhasel.settle import COLUMNS as SETTLE_COLUMNS, settle
from bhasel.spectrum import tone
from bhasel.sumnode import COLUMNS as SUMNODE_COLUMNS, sumnode
from bhasel.waveform import OUTPUT_COLUMNS, WaveformError, read_waveform

# bench: (files, columns, measurement)
BENCHES = {
    "tone":    (("tone.dat",),                           OUTPUT_COLUMNS,  tone),
    "settle":  (("settle.dat",),                         SETTLE_COLUMNS,  settle),
    "offset":  (("offset.dat",),                         OUTPUT_COLUMNS,  offset),
    "cm":      (("cm.dat",),                             OUTPUT_COLUMNS,  cm),
    "startup": (("startup_vdd.dat", "startup_vss.dat"),  STARTUP_COLUMNS, startup),
    "padread": (("padread.dat",),                        PADREAD_COLUMNS, padread),
    "sumnode": (("sumnode.dat",),                        SUMNODE_COLUMNS, sumnode),
}


def measure(bench, folder):
    files, columns, measurement = BENCHES[bench]
    waveforms = [read_waveform(Path(folder) / name, columns) for name in files]
    return measurement(*waveforms)


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{float(value):.6g}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bhasel.post",
                                     description="Print the figures of one bench.")
    parser.add_argument("bench", choices=list(BENCHES) + ["noise"])
    bench = parser.parse_args(arguments).bench

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        if bench == "noise":
            figures, lines = noise(folder)
        else:
            figures, lines = measure(bench, folder), []
    except (WaveformError, NoiseError) as error:
        print(f"post: {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
