# ==============================================================================
# test_noise.py : noise estimate from hold and reset spectra
# ==============================================================================

import numpy as np
import pytest

from bhasel.noise import NoiseError, integrate, noise, read_raw

FREQUENCY = np.logspace(3, 10, 141)
KT_ZJ     = 4.94479


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() +
                         data.astype("<f8").tobytes())
    else:
        rows = [f" {row}\t" + "\n\t".join(f"{value:.15e}" for value in data[row])
                for row in range(data.shape[0])]
        path.write_text("\n".join(lines + ["Values:"] + rows) + "\n")


def flat(total_v2, low=1e3, high=1e10):
    """Density in V/sqrt(Hz) that integrates to total_v2 between low and high."""
    density = np.where((FREQUENCY >= low) & (FREQUENCY <= high), 1.0, 0.0)
    return density * np.sqrt(total_v2 / integrate(FREQUENCY, density))


def bench(folder, hold_devices, reset_devices, caps=(4.0, 4.0, 8.0, KT_ZJ), binary=True):
    for name, devices in (("noise_hold.raw", hold_devices), ("noise_reset.raw", reset_devices)):
        vectors = {"frequency": FREQUENCY}
        total = np.sqrt(sum(density ** 2 for density in devices.values()))
        vectors["onoise_spectrum"] = total
        for device, density in devices.items():
            vectors[f"onoise_{device}"] = density
            vectors[f"onoise_{device}_flicker"] = 0.5 * density
        write_raw(folder / name, vectors, binary)
    (folder / "noise_caps.txt").write_text(" ".join(str(value) for value in caps) + "\n")


PAIR   = "n.xota.xm1p.nsg13_lv_pmos"
SWITCH = "n.xsw.xs8p.nsg13_lv_nmos"
ADC    = "n.xadcp.xms.nsg13_lv_nmos"
S3     = "n.xsw.xs3p.nsg13_lv_nmos"


def test_terms_and_tables(tmp_path):
    # white noise above 1 MHz only, so no correlation term
    hold = {PAIR: flat(4e-9, 2e6, 4e7), SWITCH: flat(1e-9, 4e8), ADC: flat(9e-9)}
    reset = {S3: flat(2e-9, 2e6), PAIR: flat(1e-9, 2e6, 4e7)}
    bench(tmp_path, hold, reset)
    figures, lines = noise(tmp_path)

    ktc = 2 * KT_ZJ * 1e-21 / 4e-12 + 2 * KT_ZJ * 1e-21 / 8e-12
    assert figures["hold_uv"] == pytest.approx(1e6 * np.sqrt(5e-9), rel=1e-3)
    assert figures["reset_uv"] == pytest.approx(1e6 * np.sqrt(3e-9), rel=1e-3)
    assert figures["ktc_uv"] == pytest.approx(1e6 * np.sqrt(ktc), rel=1e-6)
    assert figures["adc_sampler_uv"] == pytest.approx(1e6 * np.sqrt(9e-9), rel=1e-3)
    assert figures["correlation_uv2"] == pytest.approx(0, abs=1e-6)
    assert figures["noise_uv"] == pytest.approx(1e6 * np.sqrt(8e-9 + ktc), rel=1e-3)

    assert figures["hold_below_50mhz_uv2"] == pytest.approx(4e3, rel=0.02)
    assert figures["hold_50_300mhz_uv2"] == pytest.approx(0, abs=1)
    assert figures["hold_above_300mhz_uv2"] == pytest.approx(1e3, rel=0.02)

    assert lines[0].split()[:3] == ["hold", "1", "xota.xm1p"]
    assert lines[0].split()[-2] == "80.0"
    assert lines[1].split()[:3] == ["hold", "2", "xsw.xs8p"]
    assert not any("xadcp" in line for line in lines)
    assert lines[2].split()[:3] == ["reset", "1", "xsw.xs3p"]
    assert lines[2].split()[-2] == "66.7"


def test_ascii_raw_reads_as_binary(tmp_path):
    hold = {PAIR: flat(4e-9), ADC: flat(1e-9)}
    reset = {S3: flat(2e-9)}
    bench(tmp_path, hold, reset, binary=False)
    ascii_figures, _ = noise(tmp_path)
    bench(tmp_path, hold, reset)
    binary_figures, _ = noise(tmp_path)
    assert ascii_figures == pytest.approx(binary_figures, rel=1e-9)


def test_flicker_adds_linearly(tmp_path):
    # one device, 1/f in both phases, hold twice the reset in amplitude
    flicker = np.sqrt(1e-12 / FREQUENCY)
    bench(tmp_path, {PAIR: 2 * flicker, ADC: flat(1e-9)}, {PAIR: flicker})
    figures, _ = noise(tmp_path)
    low = 1e-12 * np.log(1e6 / 1e3)
    assert figures["correlation_uv2"] == pytest.approx(1e12 * 2 * 2 * low, rel=1e-3)


def test_contributors_rank_unequal_values_either_order(tmp_path):
    for first, second in ((1e-9, 3e-9), (3e-9, 1e-9)):
        bench(tmp_path, {PAIR: flat(first), SWITCH: flat(second), ADC: flat(1e-9)}, {S3: flat(1e-9)})
        _, lines = noise(tmp_path)
        expected = "xota.xm1p" if first > second else "xsw.xs8p"
        assert lines[0].split()[2] == expected


def test_missing_file_fails(tmp_path):
    bench(tmp_path, {PAIR: flat(1e-9), ADC: flat(1e-9)}, {S3: flat(1e-9)})
    (tmp_path / "noise_reset.raw").unlink()
    with pytest.raises(NoiseError, match="noise_reset.raw"):
        noise(tmp_path)


def test_truncated_raw_fails(tmp_path):
    bench(tmp_path, {PAIR: flat(1e-9), ADC: flat(1e-9)}, {S3: flat(1e-9)})
    path = tmp_path / "noise_hold.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(NoiseError, match="values, the header gives"):
        read_raw(path)


def test_garbled_caps_fail(tmp_path):
    bench(tmp_path, {PAIR: flat(1e-9), ADC: flat(1e-9)}, {S3: flat(1e-9)})
    (tmp_path / "noise_caps.txt").write_text("4.4 4.4 nan\n")
    with pytest.raises(NoiseError, match="noise_caps.txt"):
        noise(tmp_path)


def test_hold_without_adc_sampler_fails(tmp_path):
    bench(tmp_path, {PAIR: flat(1e-9)}, {S3: flat(1e-9)})
    with pytest.raises(NoiseError, match="xadcp"):
        noise(tmp_path)


def test_integrated_plot_fails(tmp_path):
    path = tmp_path / "noise_hold.raw"
    write_raw(path, {"onoise_total": np.array([1e-4]), "inoise_total": np.array([1.0])})
    (tmp_path / "noise_caps.txt").write_text("4 4 8 4.9\n")
    write_raw(tmp_path / "noise_reset.raw", {"frequency": FREQUENCY,
                                             "onoise_spectrum": flat(1e-9),
                                             f"onoise_{S3}": flat(1e-9)})
    with pytest.raises(NoiseError, match="no vector frequency"):
        noise(tmp_path)
