import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.sp"
SCHEMATIC = ROOT / "tests" / "cases" / "schematic_fingers.sp"


def devices(lines):
    return [line.split() for line in lines if line[:1] in "Xx"]


def test_parallel_fingers_become_one_device():
    merged, count = fingers.merge(CASE.read_text().splitlines())
    assert count == 3
    first = devices(merged)[0]
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    fields = dict(field.split("=") for field in first[6:])
    assert fields["w"] == "30u" and fields["ng"] == "3" and fields["l"] == "0.5u"


def test_swapped_finger_puts_its_junctions_on_the_right_side():
    merged, _ = fingers.merge(CASE.read_text().splitlines())
    fields = dict(field.split("=") for field in devices(merged)[0][6:])
    # X1 is drawn with b as drain, so its 3.4p drain area belongs to node b, the source here
    assert fields["ad"] == "5.7p"
    assert fields["as"] == "7.2p"


def test_other_gate_and_other_length_stay_apart_and_capacitors_stay():
    merged, _ = fingers.merge(CASE.read_text().splitlines())
    kept = devices(merged)
    assert [device[2] for device in kept] == ["g", "h", "g"]
    assert [dict(f.split("=") for f in device[6:])["l"] for device in kept] == ["0.5u", "0.5u", "1u"]
    assert "Cw0 a b 1.5e-15" in merged


def test_merged_devices_take_their_schematic_names():
    names = fingers.schematic_names(SCHEMATIC.read_text().splitlines())
    merged, _ = fingers.merge(CASE.read_text().splitlines(), names)
    # the 1 um finger has no schematic partner, so it keeps its extracted name
    assert [device[0] for device in devices(merged)] == ["xin", "xside", "X4"]


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    done = run(CASE, SCHEMATIC, tmp_path / "out.spice")
    assert done.returncode == 0, done.stderr
    assert "5 fingers into 3 devices, 2 named after the schematic" in done.stdout
    assert (tmp_path / "out.spice").read_text().count("sg13_lv_nmos") == 3


@pytest.mark.parametrize("text", [
    "* no subcircuit\nX0 a g b vss sg13_lv_nmos w=10u l=0.5u\n",
    ".subckt cell a b\n.ends cell\n",
    ".subckt cell a b g vss\nX0 a g b vss sg13_lv_nmos w=ten l=0.5u\n.ends cell\n",
    ".subckt cell a b g vss\nX0 a g b vss sg13_lv_nmos l=0.5u\n.ends cell\n",
])
def test_bad_netlists_fail(tmp_path, text):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    done = run(source, SCHEMATIC, tmp_path / "out.spice")
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.spice", SCHEMATIC, tmp_path / "out.spice").returncode == 1
    assert run(CASE, tmp_path / "none.spice", tmp_path / "out.spice").returncode == 1
