import numpy as np
import pytest

from opal_strip import kit, supply_budget
from opal_strip.kit import KitError
from opal_strip.measure import MeasureError

FIRST = 5e-6
SECOND = 8e-6
LEVEL = 2.5e-3
# a 2 ns capacitive pulse and a step of the channel current after each edge
KICK = 4e-6
STEP = 2e-6


def run_vectors(first=1.0, second=1.0, rising_first=True):
    time = np.linspace(4e-6, 11e-6, 70001)
    supply = 1.2 + (0.02 if rising_first else -0.02) * ((time >= FIRST) & (time < SECOND))
    branch = np.full_like(time, LEVEL)
    probe = np.full_like(time, LEVEL)
    for edge, gain in [(FIRST, first), (SECOND, -second)]:
        sign = gain if rising_first else -gain
        after = time >= edge
        branch = branch + sign * STEP * after
        probe = probe + sign * STEP * after + sign * KICK * (after & (time < edge + 2e-9))
    return time, probe, branch, supply


def expected(gain):
    # the pulse's 8 fC and the step's 20 fC over the 10 ns window
    return gain * (KICK * 2e-9 + STEP * 10e-9), gain * STEP * 10e-9


def test_window_integral_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert supply_budget.window_integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_fold_charges_at_each_edge(first, second):
    time, probe, branch, supply = run_vectors(first, second)
    charges = supply_budget.fold_charges(time, probe, branch, supply, [FIRST, SECOND])
    for (through_probe, channel, step), gain in zip(charges, [first, second]):
        assert through_probe == pytest.approx(expected(gain)[0], rel=2e-3)
        assert channel == pytest.approx(expected(gain)[1], rel=2e-3)
        assert step == pytest.approx(0.02, rel=1e-6)


def test_fold_charges_follow_the_edge_direction():
    time, probe, branch, supply = run_vectors(rising_first=False)
    charges = supply_budget.fold_charges(time, probe, branch, supply, [FIRST, SECOND])
    assert [charge[0] for charge in charges] == pytest.approx([expected(1.0)[0]] * 2, rel=2e-3)
    time, probe, branch, supply = run_vectors()
    falling = 2.4 - supply
    swapped = supply_budget.fold_charges(time, probe, branch, falling, [FIRST, SECOND])
    assert [charge[0] for charge in swapped] == pytest.approx([-expected(1.0)[0]] * 2, rel=2e-3)


def test_fold_charges_refuse_a_probe_of_the_wrong_sign():
    time, probe, branch, supply = run_vectors()
    with pytest.raises(MeasureError, match="fold probe"):
        supply_budget.fold_charges(time, -probe, branch, supply, [FIRST, SECOND])


# the replica's diode stands at 60 uA, and its dummy senses 0.5 pF as a 2 ns pulse after each edge
STANDING = 60e-6
SENSED = 0.5e-12 * 0.02 / 2e-9


def replica_currents(time, share=0.9):
    """Sensed current, and the diode's and mirror's currents that take share of the fold charge."""
    pulses = np.zeros_like(time)
    for edge in [FIRST, SECOND]:
        pulses = pulses + ((time >= edge) & (time < edge + 2e-9))
    rising = np.where(time < SECOND, 1.0, -1.0)
    sensed = rising * SENSED * pulses
    diode = STANDING + sensed
    # the mirror returns share of the 8 fC capacitive pulse of run_vectors
    mirror = STANDING + rising * share * KICK * pulses
    return sensed, diode, mirror


def write_whole(folder, drop=None, garble=False, share=0.9):
    time, probe, branch, supply = run_vectors()
    flat = np.full_like(time, 0.4)
    tran = {"shaper": flat, "fold": flat, "input": flat, "branch": branch, "sink": flat,
            "supply": supply, "st_pre": np.zeros_like(time)}
    sensed, diode, mirror = replica_currents(time, share)
    extra = {"budget_supply": supply, "budget_gate": supply - 0.7,
             "budget_source": supply - 0.2, "budget_output": flat - 0.06,
             "budget_fold": flat + 0.15, "budget_probe": probe, "budget_sensed": sensed,
             "budget_diode": diode, "budget_mirror": mirror}
    extra.pop(drop, None)
    for name, columns in [("tran.txt", tran), ("budget.txt", extra)]:
        rows = np.column_stack([time] + list(columns.values()))
        lines = [" ".join(["time"] + list(columns))]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
        if garble and name == "budget.txt":
            lines[100] = lines[100].replace("e", "x", 1)
        (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "hits.txt").write_text(f"hit {FIRST} 0\nhit {SECOND} 0\n")


def test_whole_channel_gives_the_operating_values(tmp_path):
    write_whole(tmp_path)
    operating, charges, _ = supply_budget.read_whole(tmp_path)
    assert operating.gate_drop == pytest.approx(0.7)
    assert operating.source_drop == pytest.approx(0.2)
    assert operating.output == pytest.approx(0.34)
    assert operating.supply == pytest.approx(1.2)
    # 8 fC of capacitive charge on a 20 mV step
    assert operating.fold_capacitance == pytest.approx(0.4e-12, rel=5e-3)
    assert operating.fold_level == pytest.approx(0.55)
    assert operating.mirror_current == pytest.approx(STANDING)


@pytest.mark.parametrize("share", [0.9, 0.5])
def test_whole_channel_gives_the_replica_figures(tmp_path, share):
    write_whole(tmp_path, share=share)
    _, _, replica = supply_budget.read_whole(tmp_path)
    assert replica.removed == pytest.approx((share, share), rel=5e-3)
    assert replica.capacitance == pytest.approx(0.5e-12, rel=5e-3)
    assert replica.standing == pytest.approx(STANDING)
    # 0.5 pF senses 10 uA at 20 mV/ns, a sixth of the standing current
    assert replica.sensed == pytest.approx(10e-6, rel=5e-3)


def test_replica_needs_a_standing_current(tmp_path):
    write_whole(tmp_path)
    path = tmp_path / "budget.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index("budget_diode")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="diode carries"):
        supply_budget.read_whole(tmp_path)

@pytest.mark.parametrize("drop, garble, match", [("budget_probe", False, "no vector budget_probe"),
                                                 (None, True, "non-numeric")])
def test_whole_channel_refuses_a_missing_or_garbled_record(tmp_path, drop, garble, match):
    write_whole(tmp_path, drop=drop, garble=garble)
    with pytest.raises(MeasureError, match=match):
        supply_budget.read_whole(tmp_path)


NETLIST = """.subckt core vdd fold src gcfilt
xm2 src g vdd vdd sg13_lv_pmos w=1u l=1u
xm2c fold gcfilt src vdd sg13_lv_pmos w=1u l=1u
cw1 fold src 1f
cw2 fold vss 1f
.ends core
"""


def test_rewire_renames_only_the_chosen_terminals():
    text = supply_budget.rewire(NETLIST, "core", lambda fields: fields[0] == "xm2c", "fold", "probe")
    assert "xm2c probe gcfilt src vdd sg13_lv_pmos" in text
    assert "cw1 fold src 1f" in text
    text = supply_budget.add_lines(text, "core", ["vprobe probe fold 0"])
    assert text.endswith("vprobe probe fold 0\n.ends core\n")


def test_rewire_refuses_a_missing_node_or_cell():
    with pytest.raises(KitError, match="no terminal"):
        supply_budget.rewire(NETLIST, "core", lambda fields: fields[0] == "xm2", "fold", "probe")
    with pytest.raises(KitError, match="defined 0 times"):
        supply_budget.add_lines(NETLIST, "preamp_core", ["vprobe probe fold 0"])


@pytest.mark.parametrize("key, _, mechanisms", supply_budget.MECHANISMS)
def test_every_copy_finds_its_names_in_the_cells(key, _, mechanisms):
    operating = supply_budget.Operating(0.7, 0.2, 0.34, 1.2, 0.8e-12, 0.55, 60e-6)
    texts = {name: path.read_text() for name, path in supply_budget.CELL_FILES.items()}
    cells, edited = supply_budget.edit(kit.leaf_cells(), texts, mechanisms, operating)
    assert "budget" in cells + "".join(edited.values())


def test_no_replica_copy_takes_the_mirror_off_fold():
    operating = supply_budget.Operating(0.7, 0.2, 0.34, 1.2, 0.8e-12, 0.55, 60e-6)
    texts = {name: path.read_text() for name, path in supply_budget.CELL_FILES.items()}
    cells, _ = supply_budget.edit(kit.leaf_cells(), texts, ["replica"], operating)
    mirror = [line for line in cells.splitlines() if line.lower().startswith("xmrm ")]
    assert len(mirror) == 1 and mirror[0].split()[1] == "budget_mirror"
    assert "vbudgetmirror budget_mirror vss 0.55" in cells
    assert "ibudgetmirror fold vss 6e-05" in cells


def test_whole_copy_probes_the_sensing_dummy():
    texts = {name: path.read_text() for name, path in supply_budget.CELL_FILES.items()}
    cells, _ = supply_budget.edit(kit.leaf_cells(), texts, [], None)
    dummy = [line for line in cells.splitlines() if line.lower().startswith("xm2d ")]
    assert len(dummy) == 1 and dummy[0].split()[1] == "budget_sensed"
    assert "vbudgetsensed budget_sensed sense 0" in cells
