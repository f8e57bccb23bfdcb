import pytest

from opal_strip import width
from opal_strip.measure import MeasureError

CORE = """.subckt preamp_core vdd vss in gate out
xm1c fold g1c src1 vss sg13_lv_nmos w=1000u l=1u ng=100 ad=190p pd=1038u as=196p ps=1079.2u
xm1 src1 gate vss vss sg13_lv_nmos w=1400u l=0.5u ng=140 ad=266p pd=1453.2u as=270p ps=1460.4u pre_layout=0
.ends preamp_core
"""
BIAS = """.subckt bias vdd vss ib
xm1 mirror gate vss vss sg13_lv_nmos w=36u l=0.5u ng=4
.ends bias
"""


def input_line(netlist):
    core = netlist[netlist.index(".subckt preamp_core"):]
    return next(line for line in core.splitlines() if line.startswith("xm1 "))


def test_doubled_width_doubles_the_junctions():
    netlist, new_width = width.scaled(BIAS + CORE, 2.0)
    assert new_width == pytest.approx(2800)
    assert input_line(netlist) == ("xm1 src1 gate vss vss sg13_lv_nmos w=2800u l=0.5u ng=280"
                                   " ad=532p pd=2906.4u as=540p ps=2920.8u pre_layout=0")
    assert "xm1 mirror gate vss vss sg13_lv_nmos w=36u l=0.5u ng=4\n" in netlist
    assert "xm1c fold g1c src1 vss sg13_lv_nmos w=1000u l=1u ng=100 ad=190p" in netlist


def test_quarter_width_keeps_whole_fingers():
    netlist, new_width = width.scaled(CORE, 0.25)
    assert new_width == pytest.approx(350)
    assert input_line(netlist) == ("xm1 src1 gate vss vss sg13_lv_nmos w=350u l=0.5u ng=35"
                                   " ad=66.5p pd=363.3u as=67.5p ps=365.1u pre_layout=0")


def test_schematic_line_leaves_the_junctions_to_the_kit():
    schematic = ".subckt preamp_core vdd vss in\nxm1 src1 gate vss vss sg13_lv_nmos w=1400u l=0.5u ng=140\n.ends\n"
    netlist, _ = width.scaled(schematic, 2.0)
    assert input_line(netlist) == "xm1 src1 gate vss vss sg13_lv_nmos w=2800u l=0.5u ng=280"


@pytest.mark.parametrize("netlist", [
    CORE.replace(" as=270p", ""),
    CORE.replace(" ps=1460.4u pre_layout=0", "\n+ ps=1460.4u pre_layout=0"),
    BIAS,
    CORE.replace("xm1 src1", "xm2 src1"),
])
def test_partial_or_missing_input_device_fails(netlist):
    with pytest.raises(MeasureError):
        width.scaled(netlist, 2.0)
