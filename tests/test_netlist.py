import pytest

from moiremodulator import netlist

FINGERS = """* extracted
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=6u pre_layout=0
X4 vss vss cap_cmim l=18.26u w=18.26u
X5 a b cap_cmim l=18.26u w=18.26u
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_merge_fingers_joins_parallel_fingers_in_either_orientation():
    merged, before, after = netlist.merge_fingers(FINGERS)
    assert (before, after) == (4, 2)
    rows = {row[0]: row for row in devices(merged)}
    first = dict(item.split("=") for item in rows["X0"][6:])
    assert rows["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert netlist.parse_value(first["w"]) == pytest.approx(10e-6)
    assert first["ng"] == "2"
    assert netlist.parse_value(first["ad"]) == pytest.approx(1.9e-12)
    assert netlist.parse_value(first["as"]) == pytest.approx(3.4e-12)
    assert netlist.parse_value(first["pd"]) == pytest.approx(10.76e-6)
    assert first["l"] == "1u"
    assert "X2" in rows


def test_merge_fingers_drops_shorted_dummies_and_keeps_the_rest():
    merged, _, _ = netlist.merge_fingers(FINGERS)
    names = [row[0] for row in devices(merged)]
    assert "X3" not in names and "X4" not in names
    assert "X5" in names
    assert "C0 a vss 1.5f" in merged
    assert merged.splitlines()[1].startswith(".subckt cell")
    assert merged.splitlines()[-1] == ".ends cell"


def test_merge_fingers_joins_continuation_lines():
    text = "X0 a g b vss sg13_lv_nmos w=5u\n+ l=1u\nX1 a g b vss sg13_lv_nmos w=5u l=1u\n"
    merged, before, after = netlist.merge_fingers(text)
    assert (before, after) == (2, 1)
    assert "ng=2" in merged


@pytest.mark.parametrize("text", ["X0 a g b vss sg13_lv_nmos w=5u\n", "X0 a g b vss sg13_lv_nmos w=5u l=1u junk\n",
                                  "+ l=1u\n", "X0 a g b vss sg13_lv_nmos w=5q l=1u\n",
                                  "X0 a g b vss sg13_lv_nmos w=5u l=1u m=2\nX1 a g b vss sg13_lv_nmos w=5u l=1u\n"])
def test_merge_fingers_refuses_garbled_devices(text):
    with pytest.raises(ValueError):
        netlist.merge_fingers(text)


SCHEMATIC = """.subckt amp vdd vss inp inn outp outn cmc
xmin1 fold inp tail tail sg13_lv_pmos w=10u l=0.5u
xmin2 foldb inn tail tail sg13_lv_pmos w=10u l=0.5u
xmtrim fold cmc vss vss sg13_lv_nmos w=2u l=8u
.ends amp
.subckt cell vdd vss in out
xamp vdd vss vg vgb out outb cm amp ; the amplifier
xs1 vg in cap_cmim w=10u l=10u
xs2 vgb in cap_cmim w=10u l=10u
.ends cell
"""

FLAT = """.subckt cell vdd vss in out
X7 xamp_tail vg xamp_fold xamp_tail sg13_lv_pmos w=1e-05 l=0.5u ng=2
X8 xamp_foldb vgb xamp_tail xamp_tail sg13_lv_pmos w=1e-05 l=0.5u ng=2
X9 vss cm xamp_fold vss sg13_lv_nmos w=2e-06 l=8u ng=1
X10 vg in cap_cmim w=10u l=10u
C1 vg vss 2f
.ends cell
"""


def test_probe_gates_in_the_schematic():
    text, paths = netlist.probe_gates(SCHEMATIC, "cell", ["vg", "vgb", "cm"], ota="amp")
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_probed vdd vss in out vg vgb cm vg_amp vgb_amp cm_amp"
    assert "xamp vdd vss vg_amp vgb_amp out outb cm_amp amp" in lines
    assert "xs1 vg in cap_cmim w=10u l=10u" in lines
    assert paths == {"xmin1": "xamp.xmin1", "xmin2": "xamp.xmin2", "xmtrim": "xamp.xmtrim"}


def test_probe_gates_in_a_flat_extraction():
    text, paths = netlist.probe_gates(FLAT, "cell", ["vg", "vgb", "cm"], ota="amp", schematic=SCHEMATIC)
    lines = text.splitlines()
    assert "xmin1 xamp_tail vg_amp xamp_fold xamp_tail sg13_lv_pmos w=1e-05 l=0.5u ng=2" in lines
    assert "xmtrim vss cm_amp xamp_fold vss sg13_lv_nmos w=2e-06 l=8u ng=1" in lines
    assert "C1 vg vss 2f" in lines and "X10 vg in cap_cmim w=10u l=10u" in lines
    assert paths == {"xmin1": "xmin1", "xmin2": "xmin2", "xmtrim": "xmtrim"}


def test_probe_gates_refuses_what_it_cannot_match():
    with pytest.raises(ValueError):
        netlist.probe_gates(FLAT, "cell", ["vg"], ota="amp")
    with pytest.raises(ValueError):
        netlist.probe_gates(FLAT.replace("l=8u", "l=4u"), "cell", ["vg"], ota="amp", schematic=SCHEMATIC)
    with pytest.raises(ValueError):
        netlist.probe_gates(SCHEMATIC, "cell", ["in"], ota="amp")
    with pytest.raises(ValueError):
        netlist.probe_gates(SCHEMATIC, "nocell", ["vg"], ota="amp")
