"""Tests of hasp_strap.analysis.knees on hand-written netlists in tests/cases."""

import subprocess
import sys
from pathlib import Path

import pytest

from hasp_strap.analysis.knees import (
    KneeError, base_net, cell_nets, check_extracted_row, check_mirrored_row, find_knees,
    read_subckt, row_knees)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
ROW3 = CASES / "knees_row3.spice"

# Column 0 is mirrored: columns 0 and 1 share knee A, columns 1 and 2 knee B
ROW3_KNEES = {
    0: ("vss__label2xt9", "vss__label2xt4"),
    1: ("vss__label2xt9", "vss__label2xt12"),
    2: ("vss__label2xt15", "vss__label2xt12"),
}
CELL_KNEES = ("vss__label2xt9", "vss__label2xt4")


def cell_devices(case):
    _, devices = read_subckt(CASES / case, "cell1")
    return devices


def test_base_net():
    assert base_net("VSS__label48xt225") == "vss"
    assert base_net("xbit_r0_c1_q__a_1450_133t0") == "xbit_r0_c1_q"
    assert base_net("xbit_r0_c1_qb__a_1476_312t1") == "xbit_r0_c1_qb"
    assert base_net("WL0") == "wl0"


def test_cell_nets():
    assert cell_nets(0, 3) == ("xbit_r0_c3_q", "xbit_r0_c3_qb")
    assert cell_nets(12, 15) == ("xbit_r12_c15_q", "xbit_r12_c15_qb")


def test_read_subckt_ports_and_devices():
    # 18 cell devices and the tie; the instance of other_block is left out
    ports, devices = read_subckt(ROW3, "ROW3")
    assert ports == ["wl0", "bl0", "blb0", "bl1", "blb1", "bl2", "blb2", "vdd", "vss"]
    assert len(devices) == 19
    assert sum(device.model == "sg13_lv_pmos" for device in devices) == 6
    assert "X19" not in {device.name for device in devices}


def test_read_subckt_joins_continuation_lines():
    _, devices = read_subckt(ROW3, "row3")
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.bulk) == (
        "xbit_r0_c0_q__a_916_133t0", "xbit_r0_c0_qb", "vss__label2xt9", "vss__label2xt1")
    assert first.parameters["w"] == "0.3u"
    assert first.parameters["pre_layout"] == "0"
    assert first.line == 11


def test_row_of_three_cells():
    _, devices = read_subckt(ROW3, "row3")
    assert row_knees(devices, 0, range(3)) == ROW3_KNEES


def test_three_cell_row_shares_mirrored_knees():
    assert check_extracted_row(ROW3, "row3", 0, range(3), span=8) == ROW3_KNEES


@pytest.mark.parametrize("case", ["knees_cell_drain_first.spice",
                                  "knees_cell_source_first.spice"])
def test_drain_and_source_in_either_order(case):
    q, qb = cell_nets(0, 0)
    assert find_knees(cell_devices(case), q, qb) == CELL_KNEES


def test_net_names_are_case_insensitive():
    devices = cell_devices("knees_cell_drain_first.spice")
    assert find_knees(devices, "XBIT_R0_C0_Q", "Xbit_r0_c0_qb", ground="VSS") == CELL_KNEES


def test_missing_pull_down_raises():
    devices = cell_devices("knees_missing_pulldown.spice")
    with pytest.raises(KneeError, match="no NMOS with its gate on xbit_r0_c0_q "):
        find_knees(devices, *cell_nets(0, 0))


def test_two_pull_downs_on_one_side_raise():
    devices = cell_devices("knees_two_pulldowns.spice")
    with pytest.raises(KneeError, match=r"2 NMOS .*X0 \(line 3\), X6 \(line 4\)"):
        find_knees(devices, *cell_nets(0, 0))


def test_knee_off_ground_raises():
    devices = cell_devices("knees_knee_off_ground.spice")
    with pytest.raises(KneeError, match="knee foot__a_916_40t0 on foot, not on vss"):
        find_knees(devices, *cell_nets(0, 0))


def test_knee_on_another_ground_name_raises():
    devices = cell_devices("knees_cell_drain_first.spice")
    with pytest.raises(KneeError, match="not on gnd"):
        find_knees(devices, *cell_nets(0, 0), ground="gnd")


def test_cell_not_in_netlist_raises():
    with pytest.raises(KneeError, match="xbit_r0_c3_q"):
        row_knees(cell_devices("knees_cell_drain_first.spice"), 0, [0, 3])


def test_same_net_for_q_and_qb_raises():
    with pytest.raises(KneeError, match="same net"):
        find_knees(cell_devices("knees_cell_drain_first.spice"), "xbit_r0_c0_q", "XBIT_R0_C0_Q")


@pytest.mark.parametrize("case, message", [
    ("knees_truncated_line.spice", r"knees_truncated_line.spice:4: X line with 4 fields"),
    ("knees_three_terminals.spice", r"knees_three_terminals.spice:4: sg13_lv_nmos with 3 "),
    ("knees_field_after_parameters.spice", r"knees_field_after_parameters.spice:4: field 'VSS'"),
    ("knees_truncated_resistor.spice", r"knees_truncated_resistor.spice:5: R line with 3 "),
    ("knees_unknown_element.spice", r"knees_unknown_element.spice:4: unexpected line"),
    ("knees_missing_ends.spice", r"knees_missing_ends.spice:2: subcircuit cell1 has no .ends"),
    ("knees_leading_continuation.spice", r"knees_leading_continuation.spice:2: continuation"),
])
def test_garbled_netlist_raises(case, message):
    with pytest.raises(KneeError, match=message):
        read_subckt(CASES / case, "cell1")


CELL1 = ".subckt cell1 A B VSS\n{}\n.ends cell1\n"


@pytest.mark.parametrize("parameter", ["w=", "=0.3u"])
def test_parameter_without_a_name_or_a_value_raises(tmp_path, parameter):
    path = tmp_path / "cell1.spice"
    path.write_text(CELL1.format(f"X0 A B VSS VSS sg13_lv_nmos {parameter} l=0.13u"))
    with pytest.raises(KneeError, match=f"cell1.spice:2: garbled parameter '{parameter}'"):
        read_subckt(path, "cell1")


def test_instance_of_another_subcircuit_is_skipped(tmp_path):
    path = tmp_path / "cell1.spice"
    devices = "X0 A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u\nX1 VSS tie a=1p p=4u"
    path.write_text(CELL1.format(devices))
    ports, devices = read_subckt(path, "cell1")
    assert ports == ["a", "b", "vss"]
    assert [device.name for device in devices] == ["X0"]


def test_subckt_card_without_a_name_outside_is_not_read(tmp_path):
    path = tmp_path / "cell1.spice"
    path.write_text(".subckt\n" + CELL1.format("X0 A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u"))
    assert [device.name for device in read_subckt(path, "cell1")[1]] == ["X0"]


def test_missing_file_raises():
    with pytest.raises(KneeError, match="no such file"):
        read_subckt(CASES / "knees_no_such_file.spice", "cell1")


def test_missing_subcircuit_raises():
    with pytest.raises(KneeError, match="no subcircuit hs_sram16x16"):
        read_subckt(ROW3, "hs_sram16x16")


def test_lines_outside_the_subcircuit_are_not_read():
    # other_block holds an M line, which fails only when other_block is the one read
    read_subckt(ROW3, "row3")
    with pytest.raises(KneeError, match=r"knees_row3.spice:5: unexpected line in subcircuit "
                                        "other_block"):
        read_subckt(ROW3, "other_block")


def test_strap_between_sharing_columns_raises():
    # With a span of 2, columns 1 and 2 sit across a strap but share knee B
    with pytest.raises(KneeError, match="columns 1 and 2 sit across a strap but share "
                                        "vss__label2xt12"):
        check_extracted_row(ROW3, "row3", 0, range(3), span=2)


def test_strap_between_separate_columns_passes():
    knees = {1: ("a1", "b1"), 2: ("a2", "b2")}
    check_mirrored_row(knees, span=2)


@pytest.mark.parametrize("knees, message", [
    ({0: ("a0", "b0"), 1: ("a1", "b1")}, "columns 0 and 1 do not share knee A"),
    ({1: ("a1", "b1"), 2: ("a2", "b2")}, "columns 1 and 2 do not share knee B"),
    ({0: ("a0", "b0"), 1: ("a0", "b0")}, "columns 0 and 1 share knee B b0"),
    ({1: ("a1", "b1"), 2: ("a1", "b1")}, "columns 1 and 2 share knee A a1"),
    ({0: ("a0", "b0"), 1: ("a0", "a0")}, "share a knee A with a knee B"),
    ({0: ("a0", "b0"), 1: ("b0", "b1")}, "columns 0 and 1 do not share knee A"),
])
def test_broken_mirror_sharing_raises(knees, message):
    with pytest.raises(KneeError, match=message):
        check_mirrored_row(knees, span=8)


@pytest.mark.parametrize("span", [0, 3])
def test_odd_or_zero_span_raises(span):
    with pytest.raises(KneeError, match="must be even"):
        check_mirrored_row(ROW3_KNEES, span)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hasp_strap.analysis.knees", *args],
                          cwd=REPO, capture_output=True, text=True, check=False)


def test_cli_prints_the_knees():
    result = run_cli(str(ROW3), "--subckt", "row3", "--columns", "0-2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["0", "vss__label2xt9", "vss__label2xt4"]
    assert lines[3].split() == ["2", "vss__label2xt15", "vss__label2xt12"]
    assert lines[-1] == "mirrored neighbours share their knees"


@pytest.mark.parametrize("args", [
    ["--subckt", "row3", "--columns", "0-3"],
    ["--subckt", "row3", "--columns", "0-2", "--span", "2"],
    ["--subckt", "hs_sram16x16"],
])
def test_cli_fails_on_a_bad_row(args):
    result = run_cli(str(ROW3), *args)
    assert result.returncode == 1
    assert result.stderr.startswith("knees: error:")


@pytest.mark.parametrize("columns, message", [
    ("-1-2", "not a column or range of columns: '-1-2'"),
    ("-1", "not a column or range of columns: '-1'"),
    ("5-3", "empty or negative range of columns: '5-3'"),
    ("1-0", "empty or negative range of columns: '1-0'"),
])
def test_cli_refuses_a_negative_or_backward_column_range(columns, message):
    result = run_cli(str(ROW3), "--subckt", "row3", f"--columns={columns}")
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("columns, shown", [("2", ["2"]), ("1-2", ["1", "2"])])
def test_cli_takes_a_single_column_or_a_range_from_above_0(columns, shown):
    result = run_cli(str(ROW3), "--subckt", "row3", "--columns", columns)
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in result.stdout.splitlines()[1:-1]] == shown
