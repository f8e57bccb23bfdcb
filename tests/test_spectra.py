import math

import numpy as np
import pytest

from opal_strip import kit, post, spectra
from opal_strip.measure import MeasureError

FREQUENCY = 10 ** (np.arange(201) / 20)
ARRIVAL = 5.0005e-6
TAU = 10e-9
PEAK = 0.02
PER_ELECTRON = PEAK / (1e-15 / post.ELECTRON)
OUTPUT = 1e-9
INPUT = 2e-6
# white densities: the input device carries 64 % of the power and lowpass 1's resistor 36 %
DEVICES = {"n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": 0.8 * OUTPUT, "n.xchan.xlp1.xr1.nr1": 0.6 * OUTPUT}
PARTS = {"n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": ["flicker", "idid"], "n.xchan.xlp1.xr1.nr1": ["body"]}
LIMIT = 1000.0


def raw_text(variables):
    lines = ["Title: * noise listing", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(variables[0][1])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(variables)]
    lines.append("Values:")
    for point in range(len(variables[0][1])):
        for index, (_, values) in enumerate(variables):
            lines.append(f" {point}\t{values[point]:.15e}" if index == 0 else f"\t{values[point]:.15e}")
        lines.append("")
    return "\n".join(lines) + "\n"


def write_bench(folder, devices=DEVICES, frequency=FREQUENCY, columns=("onoise_spectrum",
                                                                        "inoise_spectrum")):
    variables = [("frequency", frequency)]
    total = np.zeros_like(frequency)
    for name, white in devices.items():
        variables.append((f"onoise_{name}", np.full_like(frequency, white)))
        variables += [(f"onoise_{name}_{part}", np.full_like(frequency, white / 2))
                      for part in PARTS.get(name, [])]
        total += white ** 2
    variables.append(("onoise_spectrum", np.full_like(FREQUENCY, OUTPUT)))
    (folder / "noise_devices.raw").write_text(raw_text(variables))

    spectrum = {"onoise_spectrum": np.sqrt(total), "inoise_spectrum": np.full_like(frequency, INPUT)}
    rows = [" ".join(f"{value:.10e}" for value in [f] + [spectrum[key][i] for key in columns])
            for i, f in enumerate(frequency)]
    (folder / "noise.txt").write_text(" ".join(("frequency",) + tuple(columns)) + "\n"
                                      + "\n".join(rows) + "\n")

    time = np.linspace(4.5e-6, 5.3e-6, 1601)
    x = np.clip((time - ARRIVAL) / TAU, 0, None)
    shaper = 0.45 + PEAK / (2 * np.exp(-2)) * x ** 2 / 2 * np.exp(-x)
    rows = [f"{t:.10e} {v:.10e} 0" for t, v in zip(time, shaper)]
    (folder / "tran.txt").write_text("time shaper st_pre\n" + "\n".join(rows) + "\n")
    (folder / "hits.txt").write_text(f"hit {ARRIVAL} 1e-15\n")


def test_band_edges_of_white_noise():
    edges = spectra.band_edges(FREQUENCY, np.full_like(FREQUENCY, 3e-9), (1.0, 1e10))
    assert edges == pytest.approx([1 + f * (1e10 - 1) for f in spectra.FRACTIONS], rel=1e-9)


def test_band_edges_of_one_over_f_noise():
    density = 1e-6 / np.sqrt(FREQUENCY)
    edges = spectra.band_edges(FREQUENCY, density, (1.0, 1e10))
    assert edges == pytest.approx([10 ** (10 * f) for f in spectra.FRACTIONS], rel=1e-9)


def test_band_edges_refuse_a_short_spectrum_or_a_bad_fraction():
    with pytest.raises(MeasureError, match="short of the band"):
        spectra.band_edges(FREQUENCY[:150], np.ones(150), (1.0, 1e10))
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        spectra.band_edges(FREQUENCY, np.ones_like(FREQUENCY), (1.0, 1e10), (0.5, 1.0))
    with pytest.raises(MeasureError):
        spectra.band_edges(FREQUENCY, np.zeros_like(FREQUENCY), (1.0, 1e10))


def test_input_current_known_answer():
    current = spectra.input_current([1e6, 1e7], [1e-6, 2e-6])
    assert current == pytest.approx([2 * np.pi * 1e6 * 100e-15 * 1e-6, 2 * np.pi * 1e7 * 100e-15 * 2e-6])
    with pytest.raises(MeasureError):
        spectra.input_current([1e6, 1e7], [1e-6])
    with pytest.raises(MeasureError):
        spectra.input_current([0, 1e7], [1e-6, 1e-6])


def test_corner_spectrum_known_answer(tmp_path):
    write_bench(tmp_path)
    figures = spectra.corner_spectrum(tmp_path)
    assert figures["per_electron"] == pytest.approx(PER_ELECTRON, rel=1e-4)
    enc = OUTPUT * math.sqrt(1e10 - 1) / PER_ELECTRON
    assert figures["enc_band"] == pytest.approx(enc, rel=1e-4)
    assert figures["enc_row"] == pytest.approx(OUTPUT * math.sqrt(1e9 - 1e3) / PER_ELECTRON, rel=1e-4)
    assert figures["below_row"] == pytest.approx((1e3 - 1) / (1e10 - 1), rel=1e-6)
    assert figures["above_row"] == pytest.approx(0.9, rel=1e-6)
    assert figures["edges"][0] == pytest.approx(0.05 * (1e10 - 1) + 1, rel=1e-9)
    assert figures["input_share"] == pytest.approx(0.64, rel=1e-9)
    blocks = {name: (share, electrons) for name, share, electrons in figures["blocks"]}
    assert blocks["xpre.xcore"][0] == pytest.approx(0.64) and blocks["xlp1"][0] == pytest.approx(0.36)
    assert blocks["xpre.xcore"][1] == pytest.approx(0.8 * enc, rel=1e-4)
    assert blocks["xlp1"][1] == pytest.approx(0.6 * enc, rel=1e-4)
    assert blocks["xbias"][0] == 0
    assert figures["current"][100] == pytest.approx(2 * np.pi * FREQUENCY[100] * 100e-15 * INPUT)


def test_largest_device_comes_first_in_both_orders(tmp_path):
    swapped = {"n.xchan.xlp1.xr1.nr1": 0.8 * OUTPUT, "n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": 0.6 * OUTPUT}
    for devices in [swapped, dict(reversed(list(swapped.items())))]:
        write_bench(tmp_path, devices)
        figures = spectra.corner_spectrum(tmp_path)
        assert [name for name, _, _ in figures["devices"]] == ["xchan.xlp1.xr1",
                                                                "xchan.xpre.xcore.xm1"]
        assert figures["blocks"][0][0] == "xlp1"
        assert figures["input_share"] == pytest.approx(0.36)


def test_devices_that_do_not_add_up_fail(tmp_path):
    write_bench(tmp_path, {"n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": 0.8 * OUTPUT})
    with pytest.raises(MeasureError, match="add up"):
        spectra.corner_spectrum(tmp_path)


def test_missing_truncated_or_garbled_inputs_fail(tmp_path):
    write_bench(tmp_path, columns=("onoise_spectrum",))
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        spectra.corner_spectrum(tmp_path)

    write_bench(tmp_path)
    raw = (tmp_path / "noise_devices.raw").read_text()
    (tmp_path / "noise_devices.raw").write_text(raw[:len(raw) * 2 // 3] + "\n")
    with pytest.raises(MeasureError, match="truncated or garbled"):
        spectra.corner_spectrum(tmp_path)

    write_bench(tmp_path)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(lines[:120]) + "\n")
    with pytest.raises(MeasureError, match="different frequencies"):
        spectra.corner_spectrum(tmp_path)

    write_bench(tmp_path)
    (tmp_path / "noise.txt").write_text(
        (tmp_path / "noise.txt").read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(MeasureError, match="non-numeric"):
        spectra.corner_spectrum(tmp_path)

    write_bench(tmp_path)
    (tmp_path / "tran.txt").unlink()
    with pytest.raises(MeasureError, match="tran.txt"):
        spectra.corner_spectrum(tmp_path)


def fake(enc_row):
    return {"per_electron": 3.2e-6, "enc_band": enc_row + 5, "enc_row": enc_row,
            "edges": [2e6, 1.5e7, 4.5e7], "below_row": 0.01, "above_row": 0.002,
            "input_share": 0.26, "frequency": FREQUENCY, "output": np.full_like(FREQUENCY, 1e-8),
            "current": np.full_like(FREQUENCY, 1e-13),
            "blocks": [("xpre.xcore", 0.7, 0.7 * enc_row), ("xlp1", 0.3, 0.3 * enc_row)],
            "devices": [(f"xchan.xpre.xcore.xm{index}", 0.1, 100.0) for index in range(1, 8)]}


def test_summary_keeps_crashes_and_misses():
    results = {corner: (fake(600.0), None) for corner in kit.CORNERS}
    results["ss_hot"] = (fake(1000.5), None)
    results["ff_cold"] = (None, "no figure: noise.txt: no such file")
    lines, failures = spectra.summary(results, LIMIT)
    text = "\n".join(lines)
    assert "| tt | 3.200 | 605.0 | 600.0 | 2e+06 | 1.5e+07 | 4.5e+07 | 1.00 | 0.20 | 26.0 |" in text
    assert "| ss_hot | 3.200 | 1005.5 | 1000.5 missed |" in text
    assert "| ff_cold | no figure | no figure |" in text
    assert failures == ["ss_hot: ENC 1000.5 e rms over 1 kHz to 1 GHz against at most 1000 e rms",
                        "ff_cold: no figure: noise.txt: no such file"]


def test_block_device_and_decade_tables():
    results = {corner: (fake(600.0), None) for corner in kit.CORNERS}
    results["tt"] = (None, "crashed: ngspice failed")
    blocks = spectra.block_table(results)
    assert blocks[2] == "| xpre.xcore | none | 420.0 (70.0 %) | 420.0 (70.0 %) | 420.0 (70.0 %)" \
                        " | 420.0 (70.0 %) |"
    assert "| xbias | none | none | none | none | none |" in blocks
    devices = spectra.device_table(results)
    assert "| tt | none | | | |" in devices
    assert sum(line.startswith("| ss_cold |") for line in devices) == spectra.LARGEST
    decades = spectra.decade_table(results, "current", 1e15)
    assert decades[2] == "| 1e+00 | none | 100 | 100 | 100 | 100 |"
    assert len(decades) == 2 + len(spectra.DECADES)


def test_detector_still_injects_through_the_assumed_capacitor():
    spectra.check_injection()
    assert spectra.INJECTION == pytest.approx(100e-15)
