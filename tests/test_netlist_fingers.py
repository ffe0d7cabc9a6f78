import pytest

from bench.measure import netlist

FINGERS = """.subckt tails t u g vss
* two fingers of one tail, drawn in opposite directions
X1 t g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
X2 vss g t vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=4u l=0.5u pre_layout=0
X3 u g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
X4 t u vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
X5 t g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
C1 t vss 1f
.ends tails
.subckt other t g vss
X6 t g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u pre_layout=0
xm1 t g vss vss sg13_lv_nmos w=1u l=0.13u m=2   $ two units
xm2 t g vss vss sg13_lv_nmos w=1u
+ l=0.13u
.ends other
"""


def instance(lines, name):
    found = [line.split() for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1
    return dict(word.split("=") for word in found[0][6:]), found[0][1:5]


def junctions(parameters):
    return [netlist.spice_number(parameters[name]) for name in ("ad", "pd", "as", "ps")]


def test_parallel_fingers_merge_with_their_junctions_on_each_net():
    lines, folded = netlist.merged_fingers(FINGERS.splitlines())
    assert folded == 2
    parameters, nets = instance(lines, "X1")
    assert nets == ["t", "g", "vss", "vss"]
    assert junctions(parameters) == pytest.approx([3e-12, 7e-6, 2.5e-12, 7e-6])
    assert parameters["m"] == "2" and parameters["w"] == "4u" and parameters["pre_layout"] == "0"
    assert not any(line.startswith("X2 ") for line in lines)


def test_a_reversed_first_finger_keeps_each_net_its_own_junctions():
    text = FINGERS.replace("X1 t g vss vss", "X0 vss g t vss").replace("X2 vss g t vss", "X2 t g vss vss")
    lines, folded = netlist.merged_fingers(text.splitlines())
    assert folded == 2
    parameters, nets = instance(lines, "X0")
    assert nets == ["vss", "g", "t", "vss"]
    # X0 has 1p on vss and 2p on t, X2 has 3p on t and 5p on vss
    assert junctions(parameters) == pytest.approx([3e-12, 7e-6, 2.5e-12, 7e-6])


def test_junctions_are_a_mean_per_unit_over_multiplied_fingers():
    text = ".subckt pair d g s b\nxa d g s b sg13_lv_pmos w=2u l=1u ad=1p pd=1u as=2p ps=2u m=2\n" \
           "xb s g d b sg13_lv_pmos w=2u l=1u ad=4p pd=7u as=8p ps=5u\n.ends pair\n"
    lines, folded = netlist.merged_fingers(text.splitlines())
    assert folded == 1
    parameters, _ = instance(lines, "xa")
    assert parameters["m"] == "3"
    expected = [(2 + 8) / 3 * 1e-12, 7 / 3 * 1e-6, (4 + 4) / 3 * 1e-12, 11 / 3 * 1e-6]
    assert junctions(parameters) == pytest.approx(expected)


def test_fingers_on_other_nets_sizes_or_cells_stay_apart():
    lines, _ = netlist.merged_fingers(FINGERS.splitlines())
    for name in ("X3", "X4", "X5", "X6"):
        assert instance(lines, name)[0].get("m") is None
    assert "C1 t vss 1f" in lines
    assert "* two fingers of one tail, drawn in opposite directions" in lines


def test_multipliers_add_and_continued_lines_are_read():
    lines, _ = netlist.merged_fingers(FINGERS.splitlines())
    parameters, _ = instance(lines, "xm1")
    assert parameters["m"] == "3" and parameters["l"] == "0.13u"
    assert not any(line.startswith(("xm2", "+")) for line in lines)


def test_a_netlist_without_fingers_is_left_as_it_is():
    text = FINGERS.replace("X2 vss g t vss", "X2 vss g w vss").replace("xm2 t g", "xm2 u g")
    lines, folded = netlist.merged_fingers(text.splitlines())
    assert folded == 0
    assert lines == text.splitlines()


def test_an_unclosed_or_garbled_subcircuit_fails():
    with pytest.raises(SystemExit, match="no .ends"):
        netlist.merged_fingers(FINGERS.replace(".ends other\n", "").splitlines())
    with pytest.raises(SystemExit, match="no .subckt"):
        netlist.merged_fingers([".ends tails"])
    with pytest.raises(SystemExit, match="no name"):
        netlist.merged_fingers(FINGERS.replace(".subckt other t g vss", ".subckt").splitlines())
    with pytest.raises(SystemExit, match="closes subcircuit other"):
        netlist.merged_fingers(FINGERS.replace(".ends other", ".ends tails").splitlines())
    with pytest.raises(SystemExit, match="as a number"):
        netlist.merged_fingers(FINGERS.replace("ad=3p", "ad=3q").splitlines())


def test_includes_are_expanded_and_a_missing_one_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(".include parts/tails.spice\n")
    with pytest.raises(SystemExit, match="missing"):
        netlist.expanded_lines(top)
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "tails.spice").write_text(FINGERS)
    assert netlist.expanded_lines(top) == FINGERS.splitlines()
    (tmp_path / "parts" / "tails.spice").write_text(".include ../cells.spice\n")
    with pytest.raises(SystemExit, match="includes itself"):
        netlist.expanded_lines(top)


def test_folded_cells_are_written_beside_and_the_source_kept(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(FINGERS)
    assert netlist.folded_cells(source, tmp_path / "cells_folded.spice") == 2
    assert source.read_text() == FINGERS
    folded = (tmp_path / "cells_folded.spice").read_text()
    assert folded.endswith("\n") and "X2 " not in folded
    assert folded.splitlines() == netlist.merged_fingers(FINGERS.splitlines())[0]
    with pytest.raises(SystemExit, match="missing"):
        netlist.folded_cells(tmp_path / "none.spice", tmp_path / "out.spice")


def test_two_copies_of_a_cell_fold_each_on_its_own():
    copy = ".subckt shared a g vss\nxm1 a g vss vss sg13_lv_nmos w=4u l=0.5u\nxm2 a g vss vss sg13_lv_nmos w=4u l=0.5u\n.ends shared\n"
    lines, folded = netlist.merged_fingers((copy + copy).splitlines())
    assert folded == 2
    assert [line for line in lines if line.startswith("xm1")] == ["xm1 a g vss vss sg13_lv_nmos w=4u l=0.5u m=2"] * 2
    assert not any(line.startswith("xm2") for line in lines)
