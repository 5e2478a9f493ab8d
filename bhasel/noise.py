# ==============================================================================
# noise.py : noise estimate from the hold and reset .noise runs
# ==============================================================================
"""Noise bench: spectra written by ngspice .noise with a summary, as raw files."""

from pathlib import Path

import numpy as np

HOLD_FILE      = "noise_hold.raw"
RESET_FILE     = "noise_reset.raw"
CAPS_FILE      = "noise_caps.txt"
TOTAL          = "onoise_spectrum"
FREQUENCY      = "frequency"
EXCLUDED       = ("xadcp.", "xadcn.")           # the ADC's own sampler
FLICKER_LIMIT  = 1e6                            # Hz, correlated below
BANDS          = ((0, 50e6, "below_50mhz"), (50e6, 300e6, "50_300mhz"),
                  (300e6, np.inf, "above_300mhz"))
CONTRIBUTORS   = 10


class NoiseError(ValueError):
    """A noise file that cannot be measured."""


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the one real plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise NoiseError(f"{path}: no Binary: or Values: section")
        line = content[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        if key == "Variables":
            try:
                count = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise NoiseError(f"{path}: no variable count before the variables") from None
            for _ in range(count):
                end = content.find(b"\n", position)
                fields = content[position:end].decode("latin-1").split()
                position = end + 1
                if end < 0 or len(fields) < 2:
                    raise NoiseError(f"{path}: variable list ends early")
                names.append(fields[1])
            continue
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"{path}: complex data, a noise plot is real")
    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no point count") from None

    if key == "Binary":
        data = np.frombuffer(content, dtype="<f8", offset=position)
        if data.size != points * len(names):
            raise NoiseError(f"{path}: {data.size} values, the header gives "
                             f"{points} points of {len(names)} variables")
    else:
        fields = content[position:].decode("latin-1").split()
        try:
            rows = [fields[row * (len(names) + 1) + 1:(row + 1) * (len(names) + 1)]
                    for row in range(points)]
            data = np.array(rows, dtype=float)
        except ValueError:
            raise NoiseError(f"{path}: values are not numbers or rows are short") from None
    data = data.reshape(points, len(names))

    if len(set(names)) != len(names):
        # kit models repeat some component names; keep the first of each
        keep = [names.index(name) for name in dict.fromkeys(names)]
        names = [names[index] for index in keep]
        data = data[:, keep]
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def spectra(vectors, path):
    """Frequency, total density and each device's density, in V/sqrt(Hz)."""
    for name in (FREQUENCY, TOTAL):
        if name not in vectors:
            raise NoiseError(f"{path}: no vector {name}")
    frequency = vectors[FREQUENCY]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequency is not a rising positive sweep")

    # a device's total has no shorter device name as its prefix
    prefixed = [name for name in vectors if name.startswith("onoise_") and name != TOTAL]
    known = set(prefixed)
    devices = {}
    for name in prefixed:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            continue
        device = device_name(name[len("onoise_"):])
        devices[device] = np.hypot(devices.get(device, 0.0), vectors[name])
    if not devices:
        raise NoiseError(f"{path}: no device contributions, run .noise with a summary")
    return frequency, vectors[TOTAL], devices


def device_name(element):
    """Instance path of a kit device (n.xota.xm1p.nsg13_lv_pmos is xota.xm1p)."""
    parts = element.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else element


def integrate(frequency, density_squared, low=0.0, high=np.inf):
    """Integral over low to high, trapezoids on a logarithmic frequency axis."""
    inside = (frequency >= low) & (frequency <= high)
    grid = frequency[inside]
    values = density_squared[inside] * grid
    if grid.size < 2:
        return 0.0
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(np.log(grid))))


def split(frequency, density_squared):
    """Integrals over the bands, each edge point shared by its two bands."""
    edges = np.unique(np.concatenate([frequency,
                                      [edge for band in BANDS for edge in band[:2]
                                       if frequency[0] < edge < frequency[-1]]]))
    values = np.interp(np.log(edges), np.log(frequency), density_squared)
    return {label: integrate(edges, values, low, high) for low, high, label in BANDS}


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def read_caps(path):
    """C1, Cf, C2 in pF and kT in zJ, as the deck writes them."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise NoiseError(f"{path}: values are not numbers") from None
    if len(values) != 4 or not all(np.isfinite(values)) or min(values) <= 0:
        raise NoiseError(f"{path}: needs four positive values, C1 Cf C2 kT")
    return dict(zip(("c1_pf", "cf_pf", "c2_pf", "kt_zj"), values))


def estimate(hold, reset, caps):
    """Terms in V^2 and the contributor tables, from the two spectra sets."""
    hold_frequency, hold_total, hold_devices = hold
    reset_frequency, reset_total, reset_devices = reset
    if hold_frequency.shape != reset_frequency.shape or \
            not np.allclose(hold_frequency, reset_frequency):
        raise NoiseError("hold and reset use different frequency sweeps")
    frequency = hold_frequency

    excluded = {name: density for name, density in hold_devices.items()
                if name.startswith(EXCLUDED)}
    if not excluded:
        raise NoiseError(f"hold has no device under {' or '.join(EXCLUDED)}")
    own = {name: density for name, density in hold_devices.items() if name not in excluded}
    hold_squared = hold_total ** 2 - sum(density ** 2 for density in excluded.values())
    hold_squared = np.maximum(hold_squared, 0.0)

    correlation = 0.0
    for name, density in own.items():
        if name in reset_devices:
            correlation += 2 * integrate(frequency, density * reset_devices[name],
                                         high=FLICKER_LIMIT)

    kt = caps["kt_zj"] * 1e-21
    ktc = 2 * kt / (caps["c1_pf"] * 1e-12) + 2 * kt / (caps["c2_pf"] * 1e-12)

    terms = {
        "hold":        integrate(frequency, hold_squared),
        "reset":       integrate(frequency, reset_total ** 2),
        "ktc":         ktc,
        "correlation": correlation,
        "adc":         integrate(frequency, sum(d ** 2 for d in excluded.values())),
    }
    terms["total"] = terms["hold"] + terms["reset"] + terms["ktc"] + terms["correlation"]
    bands = split(frequency, hold_squared)

    tables = {}
    for phase, devices, total in (("hold", own, terms["hold"]),
                                  ("reset", reset_devices, terms["reset"])):
        shares = {name: integrate(frequency, density ** 2) for name, density in devices.items()}
        ranked = sorted(shares.items(), key=lambda item: (-item[1], item[0]))
        tables[phase] = [(name, value, 100 * value / total) for name, value in ranked[:CONTRIBUTORS]]
    return terms, bands, tables


def noise(folder):
    """Figures and table lines of the noise bench folder."""
    folder = Path(folder)
    hold = spectra(read_raw(folder / HOLD_FILE), folder / HOLD_FILE)
    reset = spectra(read_raw(folder / RESET_FILE), folder / RESET_FILE)
    caps = read_caps(folder / CAPS_FILE)
    terms, bands, tables = estimate(hold, reset, caps)

    figures = {
        "noise_uv":           1e6 * np.sqrt(terms["total"]),
        "hold_uv":            1e6 * np.sqrt(terms["hold"]),
        "reset_uv":           1e6 * np.sqrt(terms["reset"]),
        "ktc_uv":             1e6 * np.sqrt(terms["ktc"]),
        "correlation_uv2":    1e12 * terms["correlation"],
        "adc_sampler_uv":     1e6 * np.sqrt(terms["adc"]),
    }
    for label, value in bands.items():
        figures[f"hold_{label}_uv2"] = 1e12 * value

    lines = []
    for phase, rows in tables.items():
        for rank, (name, value, share) in enumerate(rows, 1):
            lines.append(f"{phase:<6} {rank:>2}  {name:<24} {1e12 * value:10.1f} uV2  {share:5.1f} %")
    return figures, lines

