"""Column slice, read-path decks and their figures, the study table and the hand split."""

import re
from pathlib import Path

import pytest

from hasp_strap import column, readpath, rowdeck
from hasp_strap.studies import read_path as study

CASES = Path(__file__).resolve().parent / "cases"
REPO = Path(__file__).resolve().parents[1]
TABLE = REPO / "doc" / "studies" / "read_path.csv"


def extracted(name="column_slice_tile.spice"):
    return column.parse((CASES / name).read_text())


# column slice

def test_slice_keeps_the_column_and_renames_its_bitline():
    text, count = column.slice_column(extracted(), 3, [0, 15])
    assert count == {"devices": 17, "gates": 1}
    assert "X0a BL3__label1xt0 WL0__label9xt0 xbit_r0_c3_q VSS__label2xt0" in text
    assert re.search(r"^Rw0 BL BL3__label1xt0 2.5$", text, re.M)
    assert text.splitlines()[0] == ".subckt hs_column BL BLB " + " ".join(
        f"WL{w}" for w in range(16)) + " VDD VSS"


def test_slice_loads_open_word_lines_with_the_other_columns_gates():
    text, _ = column.slice_column(extracted(), 3, [0, 15])
    assert re.search(r"^X101 VSS WL0__label9xt20 VSS VSS ", text, re.M)
    assert "X102" not in text
    assert "X103" not in text


def test_slice_sends_coupling_to_other_nets_to_vss_and_drops_their_wires():
    text, _ = column.slice_column(extracted(), 3, [0])
    assert re.search(r"^Cw1 BL3__label1xt0 VSS 0.5f$", text, re.M)
    assert "Cw3" not in text
    assert "Rw40" not in text
    assert re.search(r"^Cw4 BL3__label1xt5 xbit_r5_c3_q 0.2f$", text, re.M)


def test_slice_refuses_a_wire_that_joins_the_column_to_another_net():
    with pytest.raises(rowdeck.BenchError, match="joins the column"):
        column.slice_column(extracted("column_slice_joined.spice"), 3, [0])


def test_slice_refuses_a_column_outside_the_tile():
    with pytest.raises(rowdeck.BenchError, match="outside"):
        column.slice_column(extracted(), 16, [0])


def test_slice_refuses_a_column_without_devices():
    with pytest.raises(rowdeck.BenchError, match="no device of column 9"):
        column.slice_column(extracted(), 9, [0])


@pytest.mark.parametrize("text, message", [
    ("+ X0 a b c d m\n", "continuation"),
    ("* no subcircuit\nX0 a b c d m\n", "exactly one complete"),
    (".subckt t BL0\nX0 a b c m\n.ends t\n", "four nodes"),
    (".subckt t BL0\nR1 a b\n.ends t\n", "two nodes and a value"),
    (".subckt t BL0\nL1 a b 1n\n.ends t\n", "unexpected element"),
    (".subckt t BL0\n.ends t\n", "no port"),
])
def test_garbled_extraction_fails(text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        column.parse(text)


# replica column

def test_replica_column_hangs_cells_on_the_access_taps():
    text = column.replica_column(extracted(), 3, 6)
    assert text.splitlines()[0] == ".subckt hs_replica_column RBL RBLB RWL VDD VSS"
    cells = [line for line in text.splitlines() if line.startswith("Xreplica")]
    assert len(cells) == 16
    assert sum(" RWL " in line for line in cells) == 6
    assert cells[0].startswith("Xreplica0 rbl__label1xt0 RBLB RWL ")
    assert cells[15].startswith("Xreplica15 rbl__label1xt15 RBLB RWL ")
    assert re.search(r"^Rw0 RBL rbl__label1xt0 2.5$", text, re.M)
    assert re.search(r"^Cw1 rbl__label1xt0 VSS 0.5f$", text, re.M)


def test_halved_replica_column_has_eight_cells_and_half_the_wire():
    text = column.replica_column(extracted(), 3, 6, cells=8, scale=0.5)
    cells = [line for line in text.splitlines() if line.startswith("Xreplica")]
    assert len(cells) == 8
    assert sum(" RWL " in line for line in cells) == 6
    assert re.search(r"^Rw0 RBL rbl__label1xt0 1.25$", text, re.M)
    assert re.search(r"^Cw2 rbl__label1xt3 VSS 6.25e-16$", text, re.M)


def test_replica_column_needs_a_tap_on_every_row():
    with pytest.raises(rowdeck.BenchError, match="not on every row"):
        column.replica_column(extracted("column_slice_missing_row.spice"), 3, 6)


@pytest.mark.parametrize("active, cells", [(0, 16), (9, 8), (6, 17)])
def test_replica_column_refuses_counts_that_do_not_fit(active, cells):
    with pytest.raises(rowdeck.BenchError, match="do not fit"):
        column.replica_column(extracted(), 3, active, cells=cells)


DRAWN_PORTS = " ".join([f"WL{w}" for w in range(16)] + ["BL", "BLB", "RBL", "RBLB", "RWL", "VDD", "VSS"])


def test_drawn_replica_column_idles_its_bit_column():
    text = readpath.drawn_replica_column(f".subckt hs_replica2x16 {DRAWN_PORTS}\n.ends\n")
    lines = text.splitlines()
    assert lines[0] == ".subckt hs_replica_column RBL RBLB RWL VDD VSS"
    assert lines[1] == "Xdrawn " + " ".join(["VSS"] * 16 + ["VDD", "VDD", "RBL", "RBLB", "RWL",
                                                           "VDD", "VSS"]) + " hs_replica2x16"


@pytest.mark.parametrize("text, message", [
    (".subckt hs_replica_column RBL RBLB RWL VDD VSS\n", "no .subckt hs_replica2x16"),
    (f".subckt hs_replica2x16 {DRAWN_PORTS} EXTRA\n", "unknown port EXTRA"),
    (".subckt hs_replica2x16 WL0 BL BLB RBL RWL VDD VSS\n", "no port RBLB")])
def test_garbled_drawn_replica_column_fails(text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        readpath.drawn_replica_column(text)


@pytest.mark.parametrize("variant", [readpath.Variant(load="halved"), readpath.Variant(active=6),
                                     readpath.Variant(pad_scale=1.25)])
def test_drawn_path_runs_only_at_the_designs_load(tmp_path, variant):
    with pytest.raises(rowdeck.BenchError, match="design's own load"):
        readpath.load_netlists(extracted(), variant, tmp_path, drawn=tmp_path)


def test_drawn_path_needs_every_netlist(tmp_path):
    (tmp_path / "hs_replica2x16.spice").write_text(f".subckt hs_replica2x16 {DRAWN_PORTS}\n")
    (tmp_path / "hs_rbl_detect.spice").write_text("")
    with pytest.raises(rowdeck.BenchError, match="hs_replica_trim.spice: no such file"):
        readpath.load_netlists(extracted(), readpath.Variant(), tmp_path, drawn=tmp_path)


def test_drawn_path_replaces_the_schematics(tmp_path, monkeypatch):
    # ngspice runs in the run folder, so a drawn folder given relative must be included absolute
    (tmp_path / "drawn").mkdir()
    for name in readpath.DRAWN:
        (tmp_path / "drawn" / f"{name}.spice").write_text(f".subckt hs_replica2x16 {DRAWN_PORTS}\n")
    monkeypatch.chdir(tmp_path)
    includes, _ = readpath.load_netlists(extracted(), readpath.Variant(), tmp_path, drawn="drawn")
    for name in readpath.DRAWN:
        assert f".include {tmp_path / 'drawn' / name}.spice" in includes
    assert not any(line.endswith(("cells/hs_replica_trim.spice", "cells/hs_rbl_detect.spice"))
                   for line in includes)
    assert "Xdrawn " in (tmp_path / "column.spice").read_text()


def test_drawn_cells_replace_only_their_own_schematics(tmp_path):
    (tmp_path / "hs_row_driver.spice").write_text(".subckt hs_row_driver\n")
    includes, _ = readpath.load_netlists(extracted(), readpath.Variant(), tmp_path, drawn=tmp_path,
                                         drawn_cells=("hs_row_driver",))
    assert f".include {tmp_path / 'hs_row_driver.spice'}" in includes
    assert any(line.endswith("cells/hs_wlen_buffer.spice") for line in includes)
    assert not any(line.endswith("cells/hs_row_driver.spice") for line in includes)
    assert "Xdrawn " not in (tmp_path / "column.spice").read_text()


@pytest.mark.parametrize("cells, message", [(("hs_row_drivers",), "hs_row_drivers"),
                                            ((), "at all")])
def test_drawn_cells_must_be_drawn_cells(tmp_path, cells, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        readpath.load_netlists(extracted(), readpath.Variant(), tmp_path, drawn=tmp_path,
                               drawn_cells=cells)


def test_spread_keeps_both_ends():
    assert column.spread(16, 7) == [0, 2, 5, 8, 10, 12, 15]
    assert column.spread(16, 1) == [0]
    assert column.spread(8, 8) == list(range(8))


@pytest.mark.parametrize("text, value", [("2.5", 2.5), ("0.5f", 0.5e-15), ("1.2meg", 1.2e6),
                                         ("3e-3", 3e-3)])
def test_values(text, value):
    assert column.value_of(text) == pytest.approx(value)


def test_unreadable_value_fails():
    with pytest.raises(rowdeck.BenchError):
        column.value_of("2.5x")


# decks

def test_a_ramp_runs_over_the_full_edge():
    assert readpath.ramp_ps(20) == pytest.approx(25)


def test_scaled_capacitors_scales_only_the_capacitors_and_renames():
    text = (REPO / "cells" / "hs_replica_trim.spice").read_text()
    half = readpath.scaled_capacitors(text, "trim_half", 0.5)
    assert ".subckt trim_half " in half and ".ends trim_half" in half
    assert "hs_replica_trim" not in half
    widths = re.findall(r"^XC\S+ .* w=([\d.]+)u", half, re.M)
    assert widths and all(float(w) == 0.5 for w in widths)
    switches = re.findall(r"^XS\S+ .* w=([\d.]+)u", half, re.M)
    assert switches == re.findall(r"^XS\S+ .* w=([\d.]+)u", text, re.M)
    # the fault halves the fixed load on RBL with the switched units
    assert re.search(r"^XCF VSS RBL .* w=0.5u l=0.3u", half, re.M)


@pytest.mark.parametrize("text", [
    ".subckt pad BL VDD VSS\nXC0 VSS BL VSS VSS sg13_lv_nmos l=1u\n.ends pad\n",
    ".subckt pad BL VDD VSS\nXC0 VSS BL VSS VSS sg13_lv_nmos w=1u l=1u\n",
])
def test_scaled_capacitors_refuses_garbled_schematics(text):
    with pytest.raises(rowdeck.BenchError):
        readpath.scaled_capacitors(text, "pad_half", 0.5)


def test_header_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.08\n")
    assert readpath.header_supply(header) == 1.08
    header.write_text(".temp 25\n")
    with pytest.raises(rowdeck.BenchError, match="no .param vdd"):
        readpath.header_supply(header)


@pytest.mark.parametrize("variant", [readpath.Variant(code=8), readpath.Variant(load="quarter"),
                                     readpath.Variant(pad_scale=0)])
def test_variant_limits(variant):
    with pytest.raises(rowdeck.BenchError):
        variant.check()


CELLS = {"bitline_pad": "hs_bl_pad", "replica_pad": "hs_bl_pad", "trim": "hs_replica_trim"}


def test_deck_sets_code_edges_and_stored_data():
    text = readpath.deck("header.spice", [], CELLS, 1.2, readpath.Variant(code=5), 100, 1)
    assert "VTRIM0 trim0 0 1.2" in text and "VTRIM1 trim1 0 0" in text and "VTRIM2 trim2 0 1.2" in text
    wlen = re.search(r"^\.model ctl_dac_wlen dac_bridge .*t_rise=([\d.]+)p t_fall=([\d.]+)p$", text, re.M)
    assert float(wlen.group(1)) == pytest.approx(125) == float(wlen.group(2))
    assert "+ v(xcolumn.xbit_r0_c3_q)=1.2 v(xcolumn.xbit_r0_c3_qb)=0" in text
    assert "+ v(xcolumn.xbit_r15_c3_q)=0 v(xcolumn.xbit_r15_c3_qb)=1.2" in text
    assert "VD d 0 1.2" in text
    assert not re.search(r"^X\S+ .*\bhs_\w+ .*\bm=", text, re.M)


def test_controller_waits_the_minimum_precharge_time_after_done():
    text = readpath.deck("header.spice", [], CELLS, 1.2, readpath.Variant(), 20, 1)
    delay = re.search(r"^\.model ctl_precharge d_buffer rise_delay=(\d+)p", text, re.M)
    assert int(delay.group(1)) == readpath.PRECHARGE_CYCLES * readpath.CLOCK_PS
    assert "Arestart one done_n NULL restart_clear restart NULL ctl_flop" in text
    assert "Awlen_end done_d wlen_end ctl_response" in text


def test_address_moves_only_on_lines_that_differ():
    text = readpath.deck("header.spice", [], CELLS, 1.2, readpath.Variant(), 20, 1)
    assert "Aout_pa0 [row_a] [pa0] ctl_dac" in text and "Aout_pa3 [row_b] [pa3] ctl_dac" in text
    assert "VPA1 pa1 0 0" in text and "VPB2 pb2 0 0" in text


def test_deck_without_the_write_holds_we_low_and_idles_in_the_third_cycle():
    text = readpath.deck("header.spice", [], CELLS, 1.2, readpath.Variant(), 20, 1, write=False)
    assert "VWE we 0 0" in text and "Awe " not in text
    assert "Awlen c3n wlen_due" in text and "Afinish c3 finish_d" in text
    assert "t_flip" not in text and "rise=4" not in text


@pytest.mark.parametrize("edge", [0, 1500])
def test_deck_refuses_a_wlen_edge_out_of_range(edge):
    with pytest.raises(rowdeck.BenchError, match="WLEN edge"):
        readpath.deck("header.spice", [], CELLS, 1.2, readpath.Variant(), edge, 1)


# figures

def raw(**changes):
    values = {"t_finished": 9e-9, "t_wl": 2.5e-9, "t_rwl": 2.33e-9, "t_det": 2.67e-9, "t_se": 2.8e-9,
              "t_dout": 3.1e-9, "v_high_se": 1.2, "v_low_se": 1.1, "v_low_before": 1.115,
              "v_rbl_det": 0.5,
              "t_rise_1": 2.0e-9, "rbl_1": 1.19, "bl_1": 1.197, "blb_1": 1.195, "rbl_end_1": 1.22,
              "dout_1": 1.2,
              "t_rise_2": 4.7e-9, "rbl_2": 1.21, "bl_2": 1.18, "blb_2": 1.19, "rbl_end_2": 1.225,
              "dout_2": 0.0,
              "t_rise_3": 7.4e-9, "rbl_3": 1.2, "bl_3": 1.16, "blb_3": 1.17, "rbl_end_3": 1.23,
              "dout_3": 0.0,
              "t_wlen_rise": 5.0e-9, "t_wlen_fall": 5.6e-9, "t_flip": 5.45e-9, "t_pchb_fall": 5.65e-9,
              "t_done_fall": 5.95e-9, "t_back_bl": 6.3e-9, "t_back_blb": 6.4e-9, "t_back_rbl": 6.2e-9,
              "q_written": 1.2}
    values.update(changes)
    assert set(values) == set(readpath.raw_names())
    return values


def test_figures_of_a_read():
    result = readpath.figures(raw(), 1.2, 1)
    assert result["split_mv"] == pytest.approx(100)
    assert result["lead_ps"] == pytest.approx(170)
    assert result["untracked_ps"] == pytest.approx(130)
    assert result["detector_mv"] == pytest.approx(700)
    assert result["slew_mv_per_ps"] == pytest.approx(0.3)
    assert result["rbl_low_mv_1"] == pytest.approx(10)
    assert result["rbl_low_mv_2"] == pytest.approx(-10)
    assert result["rbl_kick_mv_1"] == pytest.approx(30)
    assert result["rbl_kick_mv_2"] == pytest.approx(15)
    assert result["cycle_ps"] == pytest.approx(2700)


def test_figures_of_the_write_and_its_precharge():
    result = readpath.figures(raw(), 1.2, 1)
    assert result["write_pulse_ps"] == pytest.approx(600)
    assert result["write_done_ps"] == pytest.approx(450)
    assert result["precharge_ps"] == pytest.approx(750)
    assert result["precharge_after_done_ps"] == pytest.approx(450)
    assert result["bitline_low_mv_3"] == pytest.approx(40)


@pytest.mark.parametrize("late", ["t_back_bl", "t_back_blb", "t_back_rbl"])
def test_precharge_ends_with_the_last_node_back_whichever_it_is(late):
    result = readpath.figures(raw(**{late: 6.6e-9}), 1.2, 1)
    assert result["precharge_ps"] == pytest.approx(950)


def test_a_write_that_leaves_the_cell_fails():
    with pytest.raises(rowdeck.BenchError, match="the write left row 15"):
        readpath.figures(raw(q_written=0.1), 1.2, 1)


@pytest.mark.parametrize("node", ["bl_3", "blb_3", "rbl_3"])
def test_a_node_not_back_at_the_next_pchb_rise_fails(node):
    with pytest.raises(rowdeck.BenchError, match="not back within 50 mV"):
        readpath.figures(raw(**{node: 1.2 - 0.0501}), 1.2, 1)
    readpath.figures(raw(**{node: 1.2 - 0.0499}), 1.2, 1)


def test_a_write_that_loads_dout_fails():
    with pytest.raises(rowdeck.BenchError, match="the write left DOUT"):
        readpath.figures(raw(dout_3=1.2), 1.2, 1)


def test_figures_without_the_write_are_nan():
    values = {name: value for name, value in raw().items() if name in readpath.raw_names(False)}
    result = readpath.figures(values, 1.2, 1, write=False)
    assert result["split_mv"] == pytest.approx(100)
    assert all(result[name] != result[name] for name in readpath.WRITE_FIGURES + ["rbl_low_mv_3"])


def test_bitline_low_takes_the_lower_bitline_in_either_order():
    first = readpath.figures(raw(bl_1=1.15, blb_1=1.19), 1.2, 1)
    second = readpath.figures(raw(bl_1=1.19, blb_1=1.15), 1.2, 1)
    assert first["bitline_low_mv_1"] == pytest.approx(50) == second["bitline_low_mv_1"]
    assert first["bitline_diff_mv_1"] == pytest.approx(40) == second["bitline_diff_mv_1"]


@pytest.mark.parametrize("changes", [{"dout_1": 0.0}, {"dout_2": 1.2}, {"dout_1": 1.07}])
def test_a_read_that_leaves_the_wrong_data_fails(changes):
    with pytest.raises(rowdeck.BenchError, match="left DOUT"):
        readpath.figures(raw(**changes), 1.2, 1)


def test_a_dout_just_inside_the_band_passes():
    readpath.figures(raw(dout_1=1.09), 1.2, 1)


def test_a_split_of_the_wrong_sign_fails():
    with pytest.raises(rowdeck.BenchError, match="wrong sign"):
        readpath.figures(raw(v_high_se=1.05), 1.2, 1)


def test_detector_threshold_is_the_drop_from_vdd():
    result = readpath.capacitances({"c_bl_ff": 140, "c_rbl_ff": 150, "v_switch": 0.7}, 1.2)
    assert result["detector_threshold_mv"] == pytest.approx(500)


@pytest.mark.parametrize("values", [{"c_bl_ff": 0.5, "c_rbl_ff": 150, "v_switch": 0.7},
                                    {"c_bl_ff": 140, "c_rbl_ff": 2500, "v_switch": 0.7},
                                    {"c_bl_ff": 140, "c_rbl_ff": 150, "v_switch": 1.2},
                                    {"c_bl_ff": 140, "c_rbl_ff": 150, "v_switch": -0.01}])
def test_capacitance_or_threshold_out_of_range_fails(values):
    with pytest.raises(rowdeck.BenchError):
        readpath.capacitances(values, 1.2)


# study table

def test_study_table_round_trip(tmp_path):
    case = study.Case("typical", 20, 0, "normal")
    figures = {name: float(k) for k, name in enumerate(study.FIGURES)}
    path = tmp_path / "table.csv"
    study.write_table(path, "test", [(case, figures)])
    rows = study.read_table(path)
    assert rows[0]["corner"] == "typical" and rows[0]["code"] == "0"
    assert rows[0][study.FIGURES[-1]] == float(len(study.FIGURES) - 1)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("corner,code\ntypical,0\n", "header"),
    (",".join(study.KEYS + study.FIGURES) + "\n", "no rows"),
    (",".join(study.KEYS + study.FIGURES) + "\n" + ",".join(["x"] * 6 + ["1"] * (len(study.FIGURES) - 1)) + "\n", "missing"),
    (",".join(study.KEYS + study.FIGURES) + "\n" + ",".join(["x"] * 6 + ["1"] * (len(study.FIGURES) - 1) + ["a"]) + "\n",
     "not a number"),
])
def test_garbled_study_table_fails(tmp_path, text, message):
    path = tmp_path / "table.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        study.read_table(path)


def test_bench_output_without_a_figure_fails():
    case = study.Case("typical", 20, 0, "normal")
    with pytest.raises(RuntimeError, match="no split_mv"):
        study.parse_figures("lead_ps = 170.0\n", case)
    with pytest.raises(RuntimeError, match="unreadable"):
        study.parse_figures("split_mv = ninety\n", case)


def test_levers_change_one_thing_at_a_time():
    todo = study.cases(["typical"], [20.0], [0], ["normal"], levers=True)
    design = [c for c in todo if c.active == readpath.REPLICA_ACTIVE and c.pad_scale == 1]
    assert len(design) == 1
    assert all(c.active == readpath.REPLICA_ACTIVE or c.pad_scale == 1 for c in todo)


# hand split

def design_runs():
    rows = study.read_table(TABLE)
    chosen = [row for row in rows if row["corner"] == "tt" and row["code"] == "0"
              and row["load"] == "normal" and row["active"] == str(readpath.REPLICA_ACTIVE)
              and row["pad_scale"] == "1"]
    assert {row["wlen_edge_ps"] for row in chosen} == {"20", "100"}
    return chosen


def test_hand_split_matches_the_typical_run_at_code_0():
    for row in design_runs():
        hand, simulated, passed = readpath.hand_check(row, readpath.REPLICA_ACTIVE)
        assert passed, f"hand {hand:.1f} mV against {simulated:.1f} mV at {row['wlen_edge_ps']} ps"


def test_hand_split_catches_a_lead_of_the_wrong_sign():
    for row in design_runs():
        wrong = dict(row, lead_ps=-row["lead_ps"])
        assert not readpath.hand_check(wrong, readpath.REPLICA_ACTIVE)[2]


def test_hand_split_catches_a_factor_of_two():
    for row in design_runs():
        assert not readpath.hand_check(row, 2 * readpath.REPLICA_ACTIVE)[2]
        assert not readpath.hand_check(dict(row, c_rbl_ff=2 * row["c_rbl_ff"]),
                                       readpath.REPLICA_ACTIVE)[2]


def test_hand_split_limit():
    row = {"split_mv": 100.0, "detector_mv": 700.0, "c_rbl_ff": 150.0, "c_bl_ff": 150.0,
           "slew_mv_per_ps": 0.5, "untracked_ps": 100.0, "lead_ps": 100.0}
    assert readpath.hand_check(dict(row, split_mv=80.0), 7)[2]
    assert not readpath.hand_check(dict(row, split_mv=79.5), 7)[2]
    assert readpath.hand_check(dict(row, split_mv=133.2), 7)[2]
    assert not readpath.hand_check(dict(row, split_mv=133.5), 7)[2]


@pytest.mark.parametrize("change", [{"c_bl_ff": None}, {"split_mv": 0.0}, {"slew_mv_per_ps": -0.3}])
def test_hand_split_refuses_missing_or_unphysical_terms(change):
    row = {"split_mv": 100.0, "detector_mv": 700.0, "c_rbl_ff": 150.0, "c_bl_ff": 150.0,
           "slew_mv_per_ps": 0.5, "untracked_ps": 100.0, "lead_ps": 100.0}
    row.update(change)
    with pytest.raises(ValueError):
        readpath.hand_check(row, 7)


def test_own_schematics_have_no_multiplier():
    for path in (REPO / "cells").glob("hs_*.spice"):
        assert not re.search(r"\bm=", path.read_text()), path.name


# Split budget

def budget_rows():
    """A design table at one corner and edge that meets every target."""
    rows = []
    for load in readpath.LOADS:
        for code in readpath.CODES:
            split = 95.0 + 9.0 * code
            row = {"corner": "ss", "wlen_edge_ps": "20", "code": str(code), "load": load,
                   "active": str(readpath.REPLICA_ACTIVE), "pad_scale": "1"}
            row.update({name: 1.0 for name in study.FIGURES})
            row.update({"write_pulse_ps": 600.0, "write_done_ps": 500.0})
            row["split_mv"] = {"normal": split, "halved": split / 2 + 10, "column_halved": split - 4}[load]
            rows.append(row)
    return rows


def test_a_table_that_meets_the_budget_has_nothing_unmet():
    result = study.budget(budget_rows(), "ss", 20)
    assert result["unmet"] == ""
    assert result["code"] == 2 and result["halved_at_code_mv"] == pytest.approx(66.5)
    assert result["untracked_mv"] == pytest.approx(20)
    assert result["write_margin_ps"] == pytest.approx(100)


@pytest.mark.parametrize("changes, unmet", [
    ({("normal", 0): {"split_mv": 84.9}}, "code 0"),
    ({("normal", 0): {"split_mv": 110.1}}, "code 0"),
    ({("normal", 7): {"split_mv": 139.9}}, "code 7"),
    ({("normal", 7): {"split_mv": 164.1}}, "step"),
    ({("normal", 4): {"split_mv": 122.9}}, "step"),
    ({("halved", 0): {"split_mv": 62.55}}, "untracked"),
    ({("halved", 2): {"split_mv": 70.0}}, "halved load"),
    ({("normal", 3): {"rbl_low_mv_2": 50.1}}, "replica precharge"),
    ({("halved", 5): {"rbl_low_mv_1": -50.1}}, "replica precharge"),
    ({("normal", 6): {"bitline_low_mv_3": 50.1}}, "bitline precharge"),
    ({("column_halved", 1): {"bitline_diff_mv_1": 10.1}}, "bitline difference"),
    ({("normal", 5): {"write_pulse_ps": 600.0, "write_done_ps": 600.1}}, "write"),
    ({("normal", 5): {"write_pulse_ps": 600.0, "write_done_ps": 600.0}}, "write"),
])
def test_a_figure_just_past_its_target_is_unmet(changes, unmet):
    assert unmet in study.budget(apply(changes), "ss", 20)["unmet"]


def apply(changes):
    rows = budget_rows()
    for row in rows:
        row.update(changes.get((row["load"], int(row["code"])), {}))
    return rows


@pytest.mark.parametrize("changes", [{("normal", 0): {"split_mv": 85.0}, ("normal", 1): {"split_mv": 99.0}},
                                     {("halved", 2): {"split_mv": 69.9}},
                                     {("halved", 0): {"split_mv": 62.45}},
                                     {("normal", 3): {"rbl_low_mv_2": 50.0}},
                                     {("normal", 5): {"write_pulse_ps": 600.0, "write_done_ps": 599.9}}])
def test_a_figure_at_its_target_is_met(changes):
    assert study.budget(apply(changes), "ss", 20)["unmet"] == ""


def test_no_calibration_code_is_unmet():
    rows = apply({("normal", code): {"split_mv": 60.0 + 4 * code} for code in readpath.CODES})
    assert "calibration code" in study.budget(rows, "ss", 20)["unmet"]


def test_a_missing_code_fails():
    rows = [row for row in budget_rows() if not (row["load"] == "halved" and row["code"] == "4")]
    with pytest.raises(ValueError, match="halved has no code 4"):
        study.budget(rows, "ss", 20)


@pytest.mark.parametrize("values", [[1.0, 5.0, float("nan")], [float("nan"), 5.0, 1.0], [-5.0, 1.0]])
def test_worst_takes_the_largest_measured_magnitude_wherever_it_stands(values):
    assert study.worst(values) == 5.0


def test_worst_of_nothing_measured_fails():
    with pytest.raises(ValueError):
        study.worst([float("nan")])


# precharge against a lumped pair

def slow_design_row():
    rows = [row for row in study.read_table(TABLE) if row["corner"] == "ss" and row["code"] == "0"
            and row["load"] == "normal" and row["wlen_edge_ps"] == "20"
            and row["active"] == str(readpath.REPLICA_ACTIVE) and row["pad_scale"] == "1"]
    assert len(rows) == 1
    return rows[0]


def test_precharge_matches_a_lumped_pair_at_the_slow_corner(tmp_path):
    row = slow_design_row()
    header = tmp_path / "header.spice"
    header.write_text(rowdeck.corner_header("slow"))
    lumped = readpath.lumped_precharge_ps(tmp_path, header, readpath.header_supply(header),
                                          row["c_bl_ff"])
    assert abs(lumped / row["precharge_ps"] - 1) <= readpath.LUMPED_TOLERANCE, (
        f"lumped {lumped:.0f} ps against {row['precharge_ps']:.0f} ps")


def test_lumped_precharge_refuses_a_bitline_smaller_than_its_pad(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="cannot hold a pad"):
        readpath.lumped_precharge_ps(tmp_path, tmp_path / "header.spice", 1.08, 100)


def test_only_the_design_at_full_load_writes():
    assert study.Case("ss", 20, 0, "normal").write
    assert not study.Case("ss", 20, 0, "halved").write
    assert not study.Case("ss", 20, 0, "normal", active=6).write
    assert not study.Case("ss", 20, 0, "normal", pad_scale=0.75).write


def test_budget_from_the_committed_table_matches_the_committed_budget(tmp_path):
    path = tmp_path / "budget.csv"
    assert study.main(["--budget-from", str(TABLE), "--budget", str(path)]) == 0
    body = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    committed = (REPO / "doc" / "studies" / "read_path_budget.csv").read_text().splitlines()
    assert body == [line for line in committed if not line.startswith("#")]


def test_budget_from_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        study.main(["--budget-from", str(tmp_path / "none.csv"), "--budget", str(tmp_path / "b.csv")])
