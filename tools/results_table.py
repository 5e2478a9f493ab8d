#!/usr/bin/env python3
# ==============================================================================
# results_table.py : table of results from the last sign-off run
# ==============================================================================
"""Writes the table of results into README.md and doc/datasheet.rst.

The figures are read from build/signoff/bhasel/spec/values.csv and the
verdicts from build/signoff/bhasel/report.json, both left by `signoff run
signoff/bhasel.toml`, and from build/signoff/bhasel_core for the drawn core.
The table lies between marker lines in both files, and is replaced there.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
RUN     = ROOT / "build/signoff/bhasel"
CORE    = ROOT / "build/signoff/bhasel_core"
CORNERS = ("typical", "slow_cold", "fast_hot")

# Where each bench's figures come from
SOURCES = {
    "tone": "extracted core", "settle": "extracted core", "cm": "extracted core",
    "loop": "extracted core", "offset": "extracted core", "startup": "extracted core",
    "padread": "extracted core", "noise": "extracted core, estimate",
    "headroom": "schematic", "sumnode": "extracted core", "model": "model", "logic": "Icarus",
    "flow": "routed controller", "core_loop": "extracted core alone",
}
SAMPLED = {"hold_cm_mismatch": "worst of 20", "offset": "3 sigma of 20"}


def rows_of(path):
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for name in included:
        rows += rows_of(ROOT / name)
    return rows + data.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "printed"


def number(value):
    value = float(value)
    if abs(value) >= 100:
        return f"{value:.1f}"
    if value.is_integer():
        return f"{value:.0f}"
    if abs(value) >= 1:
        return f"{value:.3f}" if abs(value) < 10 else f"{value:.1f}"
    if abs(value) >= 0.1:
        return f"{value:.2f}".rstrip("0").rstrip(".")
    return f"{value:.2g}"


def status_of(item):
    """The table's word for a sign-off verdict; a failure on the pending list is pending."""
    if "pending" in item and item["status"] in ("fail", "error"):
        return "pending"
    return {"pass": "met", "fail": "missed", "error": "no value"}.get(item["status"], item["status"])


def read_run(folder):
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec/values.csv") as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"results_table: {error.filename}: {error.strerror}")
    items = {item["name"]: item for check in ("spec", "goals")
             for item in report["checks"].get(check, {}).get("items", [])}
    return values, items


def table():
    values, items = read_run(RUN)
    core_values, core_items = read_run(CORE)
    rows = rows_of(ROOT / "signoff/bhasel.toml") + rows_of(ROOT / "signoff/bhasel_core.toml")

    lines = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = [entry for entry in values + core_values if entry["row"] == name]
        item = items.get(name) or core_items.get(name)
        if item is None and not row.get("stretch"):
            sys.exit(f"results_table: the run has no verdict for {name}")

        cells = []
        for corner in CORNERS:
            at = [entry for entry in found if entry["where"].split()[0] == corner]
            if name in SAMPLED and item is not None:
                cells.append(number(re.match(r"\S+", item["text"]).group(0)) + f" ({SAMPLED[name]})"
                             if corner == "typical" else "")
            elif len(at) == 1:
                # the row's own parameters other than temperature are in its name
                own = {f"{key}={value}" for key, value in row.get("at", {}).items() if key != "temp"}
                suffix = " ".join(word for word in at[0]["where"].split()[1:] if word not in own)
                cells.append(number(at[0]["value"]) + (f" at {suffix.replace('temp=', '')} C"
                                                        if suffix else ""))
            else:
                cells.append("")
        if item is not None:
            status = status_of(item)
        elif not found:
            status = "not measured"
        else:
            held = all(row.get("min", -1e300) <= float(entry["value"]) <= row.get("max", 1e300)
                       for entry in found)
            status = "met" if held else "missed"
        if "min" not in row and "max" not in row:
            status = "printed"
        if row.get("stretch"):
            status += ", stretch"
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append([f"{name}{unit}", limit_text(row), *cells, SOURCES.get(bench, bench), status])

    for name, item in items.items():
        if name == "model_thd_agreement_db":
            value = re.match(r"\S+", item["text"]).group(0)
            lines.append([f"{name}, goal (dB)", "at most 3", number(value), "", "",
                          "model against transistors", status_of(item)])
    return lines


HEADER = ["Row", "Limit", "typical", "slow_cold", "fast_hot", "Source", "Status"]


def markdown(lines):
    text = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def restructured(lines, header=HEADER):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def replace(path, begin, end, body):
    text = path.read_text()
    pattern = re.compile(rf"({re.escape(begin)}\n).*?(\n{re.escape(end)})", re.DOTALL)
    if not pattern.search(text):
        sys.exit(f"results_table: {path} has no lines {begin} and {end}")
    path.write_text(pattern.sub(lambda match: match.group(1) + "\n" + body + "\n" + match.group(2), text))
    print(f"wrote the table into {path}")


PARAMETER_ROWS = (
    ("beta",              "feedback factor in hold",                  1,    "{:.3f}"),
    ("beta_cm",           "CM feedback factor in hold",               1,    "{:.3f}"),
    ("c1_pf",             "C1 (pF)",                                  1,    "{:.2f}"),
    ("slew_rate_v_per_s", "hold slew rate, rising step (V/us)",       1e-6, "{:.0f}"),
    ("tau_s",             "hold time constant, rising step (ns)",     1e9,  "{:.2f}"),
    ("hold_time_s",       "hold to ADC sampling edge (ns)",           1e9,  "{:.1f}"),
    ("noise_v",           "noise of one held sample (uV rms)",        1e6,  "{:.0f}"),
    ("vgcm_hold_mv",      "virtual-ground CM in hold (mV)",           1,    "{:.1f}"),
)
FIGURE_ROWS = (
    ("s1_ohm",          "S1 at a 0.35 V input (ohm)",            "{:.1f}"),
    ("gain_min_db",     "least open-loop gain over +/-0.4 V (dB)", "{:.1f}"),
    ("thd_switch_db",   "THD of the switch term (dBc)",          "{:.1f}"),
    ("thd_gain_db",     "THD of the finite-gain term (dBc)",     "{:.1f}"),
    ("thd_settling_db", "THD of the settling term (dBc)",        "{:.1f}"),
    ("thd_db",          "model THD, 64 samples (dBc)",           "{:.1f}"),
    ("sndr_db",         "model SNDR, 4096 samples (dB)",         "{:.1f}"),
    ("cm_error_mv",     "model hold CM error (mV)",              "{:+.1f}"),
)


def model_table():
    """Parameters and figures of the model bench at each corner.

    A corner where the model bench stopped before its parameters were
    written is given as stopped, so its column stays visibly empty.
    """
    lines = []
    figures, parameters = {}, {}
    for corner in CORNERS:
        folder = RUN / "spec/model" / corner
        try:
            text = (folder / "command.log").read_text()
            if not (folder / "model_parameters.json").exists():
                continue
            parameters[corner] = json.loads((folder / "model_parameters.json").read_text())
        except OSError as error:
            sys.exit(f"results_table: {error.filename}: {error.strerror}")
        figures[corner] = {name: float(value) for name, value in
                           re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}

    def cell(source, corner, name, form, scale=1):
        if corner not in parameters:
            return "stopped"
        value = source[corner][name]
        value = value[0] if isinstance(value, list) else value
        return form.format(scale * value)

    for name, text, scale, form in PARAMETER_ROWS:
        lines.append([text, *(cell(parameters, corner, name, form, scale) for corner in CORNERS)])
    for name, text, form in FIGURE_ROWS:
        lines.append([text, *(cell(figures, corner, name, form) for corner in CORNERS)])
    return lines


def main():
    replace(ROOT / "doc/datasheet.rst", ".. model table, generated by tools/results_table.py",
            ".. end of model table",
            restructured(model_table(), header=["Parameter or figure", *CORNERS]))

    lines = table()
    replace(ROOT / "README.md", "<!-- results table, generated by tools/results_table.py -->",
            "<!-- end of results table -->", markdown(lines))
    replace(ROOT / "doc/datasheet.rst", ".. results table, generated by tools/results_table.py",
            ".. end of results table", restructured(lines))


if __name__ == "__main__":
    main()
