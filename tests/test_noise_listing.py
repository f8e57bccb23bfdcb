import math

import numpy as np
import pytest

from opal_strip import measure, post
from opal_strip.measure import MeasureError

ARRIVAL = 5e-6
TAU = 12.5e-9
CHARGE = 1e-15
PEAK = 0.02
PER_ELECTRON = PEAK / (CHARGE / post.ELECTRON)
FREQUENCY = 1e3 * 10 ** (np.arange(121) / 20)

# white densities ahead of a cr-rc^2 shaper: the input device carries 9 of the 16 parts of power
DEVICES = {
    "n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": 3e-8,
    "n.xchan.xpre.xcore.xm2.nsg13_lv_pmos": math.sqrt(3) * 1e-8,
    "n.xchan.xlp1.xr1.nr1": math.sqrt(2) * 1e-8,
    "r.xchan.xlp2.xc3.r1": 1e-8,
    "n.xchan.xbias.xmc1.nsg13_lv_nmos": 1e-8,
    "rsupply": 0.0,
}
PARTS = {"n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": ["flicker", "flicker", "idid", "igig"],
         "n.xchan.xpre.xcore.xm2.nsg13_lv_pmos": ["flicker", "flicker", "idid", "rgate"],
         "n.xchan.xlp1.xr1.nr1": ["body", "body", "end"],
         "r.xchan.xlp2.xc3.r1": ["1overf", "thermal"],
         "n.xchan.xbias.xmc1.nsg13_lv_nmos": ["idid"],
         "rsupply": ["1overf", "thermal"]}


def shaper(frequency):
    s = 2j * np.pi * frequency * TAU
    return np.abs(s / (1 + s) ** 3)


def listing(devices=DEVICES, parts=PARTS):
    """Variables of a noise1 plot with each device's total and, after it, its parts."""
    variables = [("frequency", FREQUENCY)]
    total = np.zeros_like(FREQUENCY)
    for name, white in devices.items():
        density = white * shaper(FREQUENCY)
        total += density ** 2
        variables.append((f"onoise_{name}", density))
        for part in parts.get(name, []):
            variables.append((f"onoise_{name}_{part}", density / 2))
    variables.insert(1, ("inoise_spectrum", np.sqrt(total) * 10))
    variables.append(("onoise_spectrum", np.sqrt(total)))
    return variables


def raw_text(variables, flags="real"):
    lines = ["Title: * noise listing", "Date: Thu Dec 24 00:00:00  2026",
             "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(variables)}", f"No. Points: {len(variables[0][1])}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(variables)]
    lines.append("Values:")
    for point in range(len(variables[0][1])):
        for index, (_, values) in enumerate(variables):
            value = values[point]
            text = (f"{value.real:.15e},{value.imag:.15e}" if np.iscomplexobj(values)
                    else f"{value:.15e}")
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    return "\n".join(lines) + "\n"


def write_bench(folder, variables=None):
    variables = listing() if variables is None else variables
    (folder / "noise_devices.raw").write_text(raw_text(variables))
    spectrum = dict(variables)["onoise_spectrum"]
    rows = [f" {f:.10e} {d:.10e}" for f, d in zip(FREQUENCY, spectrum)]
    (folder / "noise.txt").write_text(" frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    time = np.linspace(4.5e-6, 5.3e-6, 4001)
    x = np.clip((time - ARRIVAL) / TAU, 0, None)
    shaper_out = 0.45 + PEAK / (2 * np.exp(-2)) * x ** 2 / 2 * np.exp(-x)
    rows = [f"{t:.10e} {v:.10e} 0" for t, v in zip(time, shaper_out)]
    (folder / "tran.txt").write_text("time shaper st_pre\n" + "\n".join(rows) + "\n")
    (folder / "hits.txt").write_text(f"hit {ARRIVAL} {CHARGE}\n")


# raw files

def test_raw_reader_keeps_order_duplicates_and_values(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text(listing()))
    variables = measure.read_raw_ascii(path)
    names = [name for name, _ in variables]
    assert names[:3] == ["frequency", "inoise_spectrum", "onoise_n.xchan.xpre.xcore.xm1.nsg13_lv_nmos"]
    assert names.count("onoise_n.xchan.xpre.xcore.xm1.nsg13_lv_nmos_flicker") == 2
    values = dict(variables)
    assert values["frequency"][-1] == pytest.approx(1e9)
    density = values["onoise_n.xchan.xpre.xcore.xm1.nsg13_lv_nmos"]
    assert density == pytest.approx(3e-8 * shaper(FREQUENCY), rel=1e-12)


def test_raw_reader_reads_complex_values(tmp_path):
    path = tmp_path / "ac.raw"
    gain = np.array([1 + 2j, -3 - 0.5j])
    path.write_text(raw_text([("frequency", np.array([1e3, 1e4], dtype=complex)), ("v(out)", gain)],
                             flags="complex"))
    values = dict(measure.read_raw_ascii(path))
    assert values["v(out)"] == pytest.approx(gain)
    assert values["v(out)"].dtype.kind == "c"


def test_raw_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_raw_ascii(tmp_path / "absent.raw")


@pytest.mark.parametrize("cut", [-3, -40, -3000])
def test_raw_reader_refuses_truncated_file(tmp_path, cut):
    text = raw_text(listing())
    path = tmp_path / "cut.raw"
    path.write_text(text[:cut])
    with pytest.raises(MeasureError, match="cut short|truncated"):
        measure.read_raw_ascii(path)


def test_raw_reader_refuses_file_cut_at_a_point(tmp_path):
    text = raw_text(listing())
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("\n 60\t") + 1])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw_ascii(path)


@pytest.mark.parametrize("old, new, message", [
    ("e-08", "e-O8", "not a number"),
    ("\n 7\t", "\n 8\t", "out of order"),
    ("No. Points: 121", "No. Points: 120", "truncated"),
    ("No. Variables: ", "No. Vars: ", "variable or point count"),
    ("Flags: real", "Flags: binary", "neither real nor complex"),
    ("Values:\n", "Value:\n", "no 'Values:' line"),
    ("\t3\tonoise", "\t4\tonoise", "variable line 3"),
])
def test_raw_reader_refuses_garbled_file(tmp_path, old, new, message):
    path = tmp_path / "bad.raw"
    path.write_text(raw_text(listing()).replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        measure.read_raw_ascii(path)


def test_raw_reader_refuses_empty_and_non_finite(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_raw_ascii(path)
    variables = listing()
    variables[2] = (variables[2][0], np.where(FREQUENCY > 1e6, np.nan, variables[2][1]))
    path.write_text(raw_text(variables))
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_raw_ascii(path)


# device totals and shares

def test_device_noise_keeps_totals_only():
    frequency, spectrum, totals = measure.device_noise(listing())
    assert sorted(totals) == sorted(DEVICES)
    assert frequency[0] == pytest.approx(1e3)
    assert totals["rsupply"] == pytest.approx(0 * FREQUENCY)
    assert spectrum[60] ** 2 == pytest.approx(sum(totals[name][60] ** 2 for name in totals))


def test_device_noise_refuses_listings_without_spectrum_or_with_repeated_totals():
    variables = [item for item in listing() if item[0] != "onoise_spectrum"]
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        measure.device_noise(variables)
    twice = listing() + [("onoise_rsupply", FREQUENCY * 0)]
    with pytest.raises(MeasureError, match="twice"):
        measure.device_noise(twice)
    only = [item for item in listing() if not item[0].startswith("onoise_") or
            item[0] == "onoise_spectrum"]
    with pytest.raises(MeasureError, match="no device totals"):
        measure.device_noise(only)


def test_power_shares_known_answer_and_tolerance():
    shares = measure.power_shares({"a": 3.0, "b": 1.0}, 4.0, 0.005)
    assert shares == {"a": 0.75, "b": 0.25}
    assert measure.power_shares({"a": 3.0, "b": 1.0}, 4.0 * 1.004, 0.005)["a"] == pytest.approx(
        0.75 / 1.004)
    for total in [4.0 * 1.006, 4.0 / 1.006, 8.0, 2.0]:
        with pytest.raises(MeasureError, match="add up"):
            measure.power_shares({"a": 3.0, "b": 1.0}, total, 0.005)
    with pytest.raises(MeasureError, match="negative"):
        measure.power_shares({"a": 5.0, "b": -1.0}, 4.0, 0.005)
    with pytest.raises(MeasureError, match="positive"):
        measure.power_shares({"a": 0.0}, 0.0, 0.005)


def test_band_power_of_white_noise():
    density = np.full(FREQUENCY.size, 2e-9)
    assert measure.band_power(FREQUENCY, density, 1e3, 1e9) == pytest.approx(4e-18 * (1e9 - 1e3))


@pytest.mark.parametrize("stem, path", [
    ("n.xchan.xpre.xcore.xm1.nsg13_lv_nmos", "xchan.xpre.xcore.xm1"),
    ("n.xchan.xpre.xbias.xm2r.nsg13_lv_pmos", "xchan.xpre.xbias.xm2r"),
    ("n.xchan.xlp1.xr1.nr1", "xchan.xlp1.xr1"),
    ("r.xchan.xlp2.xc3.r1", "xchan.xlp2.xc3"),
    ("r.xdet.rshot", "xdet.rshot"),
    ("rsupply", "rsupply"),
])
def test_device_path(stem, path):
    assert post.device_path(stem) == path


# the noise bench's figures

def test_noise_bench_input_share_enc_and_table(tmp_path):
    write_bench(tmp_path)
    figures = dict(post.noise(tmp_path))
    total = sum(white ** 2 for white in DEVICES.values())
    assert figures["input_share_pct"] == pytest.approx(100 * 9 / 16, rel=1e-6)
    assert total == pytest.approx(16e-16)
    enc = measure.enc_electrons(FREQUENCY, 4e-8 * shaper(FREQUENCY), PER_ELECTRON, 1e3, 1e9)
    assert figures["enc_e"] == pytest.approx(enc, rel=1e-3)

    lines = (tmp_path / "noise_shares.txt").read_text().splitlines()
    devices = [line.split() for line in lines[1:lines.index("")]]
    assert [row[0] for row in devices[:2]] == ["xchan.xpre.xcore.xm1", "xchan.xpre.xcore.xm2"]
    assert float(devices[0][1]) == pytest.approx(56.25, abs=1e-3)
    assert float(devices[0][2]) == pytest.approx(enc * 3 / 4, rel=1e-3)
    assert float(devices[1][1]) == pytest.approx(18.75, abs=1e-3)
    header = lines.index("") + 1
    assert lines[header].split()[0] == "block"
    blocks = {row[0]: float(row[1]) for row in
              (line.split() for line in lines[header + 1:lines.index("", header)])}
    assert blocks == pytest.approx({"xpre.xcore": 75.0, "xpre.xbias": 0.0, "xbias": 6.25,
                                    "xlp1": 12.5, "xlp2": 6.25, "xfol": 0.0, "detector": 0.0,
                                    "testbench": 0.0}, abs=1e-3)
    assert list(blocks)[:2] == ["xpre.xcore", "xlp1"]
    assert lines[-1].split()[0] == "total"
    assert float(lines[-1].split()[2]) == pytest.approx(enc, rel=1e-3)


def test_noise_bench_sorts_shares_whatever_the_listing_order(tmp_path):
    reversed_devices = dict(reversed(list(DEVICES.items())))
    write_bench(tmp_path, listing(reversed_devices))
    assert dict(post.noise(tmp_path))["input_share_pct"] == pytest.approx(56.25, rel=1e-6)
    lines = (tmp_path / "noise_shares.txt").read_text().splitlines()
    assert lines[1].split()[0] == "xchan.xpre.xcore.xm1"
    assert lines[2].split()[0] == "xchan.xpre.xcore.xm2"


def test_noise_bench_refuses_a_listing_that_does_not_add_up(tmp_path):
    # a part counted as a device, as an unknown suffix would be
    parts = dict(PARTS, **{"n.xchan.xpre.xcore.xm1.nsg13_lv_nmos": ["noisy"]})
    write_bench(tmp_path, listing(parts=parts))
    with pytest.raises(MeasureError, match="add up"):
        post.noise(tmp_path)
    assert not (tmp_path / "noise_shares.txt").exists()


def test_noise_bench_needs_its_listing_and_input_device(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "noise_devices.raw").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.noise(tmp_path)
    devices = {("n.xchan.xpre.xcore.xm9.nsg13_lv_nmos" if "xm1" in name else name): white
               for name, white in DEVICES.items()}
    write_bench(tmp_path, listing(devices, {}))
    with pytest.raises(MeasureError, match="no xchan.xpre.xcore.xm1"):
        post.noise(tmp_path)
