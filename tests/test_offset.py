"""Pelgrom estimate and the offset bench's decks, readings and bisection, without ngspice."""

import math
import re
from pathlib import Path

import pytest

from bench_modules import load
from hasp_strap import offset, rowdeck

bench = load("offset")

REPO = Path(__file__).resolve().parents[1]
VDD = 1.2

KIT_LIB = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""

LISTING = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xnl.nsg13_lv_n n.xdut.xnr.nsg13_lv_n
      model xdut.xnl:sg13g2_lv_nm xdut.xnr:sg13g2_lv_nm
     delvto            0.00270694            0.00940795
     factuo              0.998726              1.00343
"""


def kit_file(tmp_path, text=KIT_LIB):
    path = tmp_path / "sg13g2_moslv_mismatch.lib"
    path.write_text(text)
    return path


# Pelgrom estimate

def test_pair_sigma_by_hand():
    # NMOS pair, the kit's 3.9 mV um, 1.0 um total width, 0.26 um:
    # 3.9 * sqrt(2 / (1.0 * 0.26)) = 3.9 * sqrt(7.6923) = 3.9 * 2.77350 = 10.817 mV
    assert offset.pair_sigma_mv(3.9, 1.0, 0.26) == pytest.approx(10.817, abs=1e-3)


def test_pair_sigmas_from_the_kit_file_by_hand(tmp_path):
    # PMOS pair, 2.2 mV um, 0.5 by 0.13 um: 2.2 * sqrt(2 / 0.065) = 2.2 * 5.5470 = 12.203 mV
    sigmas = offset.pair_sigmas_mv(kit_file(tmp_path))
    assert sigmas["nmos"] == pytest.approx(10.817, abs=1e-3)
    assert sigmas["pmos"] == pytest.approx(12.203, abs=1e-3)


def test_weighted_sigma_by_hand():
    # sqrt((0.90 * 10.817)^2 + (0.20 * 12.203)^2) = sqrt(94.774 + 5.957) = 10.036 mV
    sigma = offset.input_sigma_mv({"nmos": 10.817, "pmos": 12.203}, {"nmos": 0.90, "pmos": 0.20})
    assert sigma == pytest.approx(10.036, abs=1e-3)


def test_pairs_are_the_schematic_sizes():
    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    for pair, device in (("nmos", "XNL"), ("pmos", "XPL")):
        line = next(line for line in text.splitlines() if line.startswith(device + " "))
        width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
        assert offset.PAIRS[pair][1:] == (width, length)


def test_kit_figures_of_the_installed_kit():
    assert offset.kit_avt_mv_um("sg13g2_lv_nmos") == pytest.approx(3.9)
    assert offset.kit_avt_mv_um("sg13g2_lv_pmos") == pytest.approx(2.2)


@pytest.mark.parametrize("text, message", [
    ("* no parameters\n", "0 times"),
    (KIT_LIB + ".param sg13g2_lv_nmos_delvto_mm = 0.004\n", "2 times"),
    (KIT_LIB.replace("= 0.0039", "= 3.9m.x"), "not a number"),
    (KIT_LIB.replace("= 0.0039", "= -0.0039"), "not above zero"),
    (KIT_LIB.replace("= 0.0039", "= nan"), "not above zero"),
])
def test_garbled_kit_file_fails(tmp_path, text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        offset.kit_avt_mv_um("sg13g2_lv_nmos", kit_file(tmp_path, text))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(rowdeck.BenchError, match="no such file"):
        offset.kit_avt_mv_um("sg13g2_lv_nmos", tmp_path / "none.lib")


@pytest.mark.parametrize("args", [(0.0, 1.0, 0.26), (3.9, 0.0, 0.26), (3.9, 1.0, -0.26),
                                  (3.9, math.inf, 0.26)])
def test_bad_sizes_fail(args):
    with pytest.raises(rowdeck.BenchError):
        offset.pair_sigma_mv(*args)


def test_weight_missing_fails():
    with pytest.raises(rowdeck.BenchError, match="pmos"):
        offset.input_sigma_mv({"nmos": 10.8, "pmos": 12.2}, {"nmos": 0.9})


# Ports and decks

def test_ports_in_the_netlist_order():
    text = ".subckt hs_sense_amp VDD VSS BL BLB SE PCHB SL SLB\n.ends\n"
    assert bench.subckt_ports(text) == ["VDD", "VSS", "BL", "BLB", "SE", "PCHB", "SL", "SLB"]


def test_ports_on_continuation_lines():
    text = "* x\n.subckt hs_sense_amp BL BLB SE\n+ PCHB SL SLB\n+ VDD VSS\nX0 a b c d m\n"
    assert bench.subckt_ports(text) == list(bench.PORTS)


def test_ports_of_the_schematic():
    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    assert bench.subckt_ports(text) == list(bench.PORTS)


@pytest.mark.parametrize("text, message", [
    (".subckt hs_sense_amp BL BLB SE PCHB SL SLB VDD\n", "not BL"),
    (".subckt hs_sense_amp BL BLB SE PCHB SL SLB VDD VSS TAIL\n", "not BL"),
    (".subckt hs_sense_amp BL BL SE PCHB SL SLB VDD VSS\n", "not BL"),
    (".subckt hs_out_latch SL SLB SE WE DOUT VDD VSS\n", "no .subckt hs_sense_amp"),
    ("", "no .subckt hs_sense_amp"),
])
def test_wrong_ports_fail(text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.subckt_ports(text)


def test_positive_differential_lowers_bl():
    assert bench.drops(12.5) == pytest.approx((0.0125, 0.0))
    assert bench.drops(-12.5) == pytest.approx((0.0, 0.0125))


def test_deck_drives_a_read():
    ports = ["VDD", "VSS", "BL", "BLB", "SE", "PCHB", "SL", "SLB"]
    deck = bench.deck(Path("/h.spice"), Path("/c.spice"), ports, -20.0)
    assert ".include /h.spice" in deck and ".include /c.spice" in deck
    assert "Xdut vdd vss bl blb se pchb sl slb hs_sense_amp" in deck
    assert "VBL bl 0 pwl(0 {vdd} 200p {vdd} 400p {vdd-0})" in deck
    assert "VBLB blb 0 pwl(0 {vdd} 200p {vdd} 400p {vdd-0.02})" in deck
    assert "VPCHB pchb 0 pwl(0 0 100p 0 125.00p {vdd})" in deck
    assert "VSE se 0 pwl(0 0 500p 0 525.00p {vdd})" in deck
    assert "set num_threads=1" in deck
    assert "tran 1p 1500p 0 1p" in deck


def test_bracket_keeps_every_trial_off_zero():
    # the symmetric latch is metastable at exactly 0 mV; step n can try any odd multiple of
    # the bracket over 2^n
    low, high = bench.BRACKET_MV
    width = high - low
    trials = [low + k * width / 2 ** n for n in range(1, bench.STEPS + 1)
              for k in range(1, 2 ** n, 2)]
    assert len(trials) == 2 ** bench.STEPS - 1
    assert min(abs(trial) for trial in trials) == pytest.approx(0.25)
    assert width / 2 ** bench.STEPS == pytest.approx(0.5)
    assert -low > 3 * 12 and high > 3 * 12


# Outputs

def output(sl, slb, bl=VDD, blb=VDD, listing=LISTING, supply=VDD):
    lines = [f"bl_at_se            =  {bl:.6e}", f"blb_at_se           =  {blb:.6e}",
             f"supply_end          =  {supply:.6e}", f"sl_end              =  {sl:.6e}",
             f"slb_end             =  {slb:.6e}"]
    if listing is not None:
        lines += [bench.DEVICES_BEGIN, listing, bench.DEVICES_END]
    return "\n".join(lines) + "\n"


def test_reading_of_each_side():
    assert bench.reading(bench.values(output(0.0, VDD, bl=VDD - 0.01)), 10.0) == "BL"
    assert bench.reading(bench.values(output(VDD, 0.0, blb=VDD - 0.01)), -10.0) == "BLB"


def test_reading_just_past_the_rail_limits():
    low, high = 0.1 * VDD, 0.9 * VDD
    assert bench.reading(bench.values(output(low - 1e-4, high + 1e-4)), 0.0) == "BL"
    with pytest.raises(rowdeck.BenchError, match="did not resolve"):
        bench.reading(bench.values(output(low + 1e-4, high + 1e-4)), 0.0)
    with pytest.raises(rowdeck.BenchError, match="did not resolve"):
        bench.reading(bench.values(output(high + 1e-4, low + 1e-4)), 0.0)
    with pytest.raises(rowdeck.BenchError, match="did not resolve"):
        bench.reading(bench.values(output(low - 1e-4, high - 1e-4)), 0.0)


def test_unresolved_latch_fails():
    with pytest.raises(rowdeck.BenchError, match="did not resolve at \\+1.0000 mV"):
        bench.reading(bench.values(output(0.5, 0.55, bl=VDD - 0.001)), 1.0)


def test_bitline_not_at_its_level_fails():
    # 10 mV asked of BL, 9.8 mV given
    with pytest.raises(rowdeck.BenchError, match="BL sat at"):
        bench.reading(bench.values(output(0.0, VDD, bl=VDD - 0.0098)), 10.0)
    with pytest.raises(rowdeck.BenchError, match="BLB sat at"):
        bench.reading(bench.values(output(0.0, VDD, bl=VDD - 0.01, blb=VDD - 0.001)), 10.0)


@pytest.mark.parametrize("text, message", [
    ("", "no value"),
    (output(0.0, VDD).replace("sl_end ", "sl_stop "), "no value for sl_end"),
    (output(0.0, VDD).replace("1.200000e+00", "1.2O0000e+00", 1), "unreadable"),
    (output(0.0, VDD).replace("supply_end          =  1.200000e+00", "supply_end = nan"), "finite"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.values(text)


def test_device_listing():
    assert "delvto" in bench.devices(output(0.0, VDD))


@pytest.mark.parametrize("text, message", [
    (output(0.0, VDD, listing=None), "no single device listing"),
    (output(0.0, VDD) + bench.DEVICES_BEGIN + "\n", "no single device listing"),
    (output(0.0, VDD, listing=" Vsource: Independent voltage source\n     delvto ?????????"),
     "no transistor"),
])
def test_missing_device_listing_fails(text, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.devices(text)


# Bisection

def latch(flip_mv, record=None):
    """A fake latch that reads BL low above flip_mv, BLB low below, and does not resolve at it."""
    def read_at(differential):
        if record is not None:
            record.append(differential)
        if differential == flip_mv:
            raise rowdeck.BenchError(f"the latch did not resolve at {differential:+.4f} mV")
        return "BL" if differential > flip_mv else "BLB"
    return read_at


def test_bisection_by_hand():
    # ends -64.25 and 63.75, then -0.25 BLB, 31.75 BL, 15.75 BL, 7.75 BL, 3.75 BL, 1.75 BLB,
    # 2.75 BLB, 3.25 BL
    tried = []
    result = bench.bisect(latch(3.1, tried), -64.25, 63.75, 8)
    assert tried == pytest.approx([-64.25, 63.75, -0.25, 31.75, 15.75, 7.75, 3.75, 1.75, 2.75, 3.25])
    assert (result.low_mv, result.high_mv) == pytest.approx((2.75, 3.25))
    assert result.offset_mv == pytest.approx(3.0)
    assert [side for _, side in result.trials][:2] == ["BLB", "BL"]


def test_bisection_of_a_negative_offset():
    result = bench.bisect(latch(-20.6), -64.25, 63.75, 8)
    assert result.low_mv < -20.6 < result.high_mv
    assert result.high_mv - result.low_mv == pytest.approx(0.5)


@pytest.mark.parametrize("flip", [-64.2, 63.7])
def test_flip_just_inside_either_end_is_found(flip):
    result = bench.bisect(latch(flip), -64.25, 63.75, 8)
    assert result.low_mv < flip < result.high_mv


@pytest.mark.parametrize("flip", [-64.25, 63.75])
def test_flip_exactly_at_either_end_fails(flip):
    with pytest.raises(rowdeck.BenchError, match="did not resolve"):
        bench.bisect(latch(flip), -64.25, 63.75, 8)


@pytest.mark.parametrize("flip, message", [(-64.3, "below the bracket"), (63.8, "above the bracket")])
def test_flip_just_outside_either_end_fails(flip, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.bisect(latch(flip), -64.25, 63.75, 8)


@pytest.mark.parametrize("side, message", [("BL", "below the bracket"), ("BLB", "above the bracket")])
def test_no_flip_in_the_bracket_fails(side, message):
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.bisect(lambda differential: side, -64.25, 63.75, 8)


def test_unresolved_step_inside_the_bracket_fails():
    # the first middle, -0.25 mV, lands on the flip
    with pytest.raises(rowdeck.BenchError, match="did not resolve at -0.2500"):
        bench.bisect(latch(-0.25), -64.25, 63.75, 8)


def test_unknown_reading_fails():
    with pytest.raises(rowdeck.BenchError, match="unknown reading"):
        bench.bisect(lambda differential: "SL", -64.25, 63.75, 8)


@pytest.mark.parametrize("low, high, steps", [(64.0, -64.0, 8), (1.0, 1.0, 8), (-64.0, math.nan, 8),
                                              (-64.0, 64.0, 0)])
def test_bad_bracket_fails(low, high, steps):
    with pytest.raises(rowdeck.BenchError):
        bench.bisect(latch(0.1), low, high, steps)


# One sample through canned ngspice runs

def canned(monkeypatch, flip_mv, listings=None):
    """rowdeck.run replaced by a fake latch; listings gives the device listing of each run."""
    runs = []

    def run(deck_text, folder, name):
        differential = float(re.search(r"BLB less BL = ([-+\d.]+) mV", deck_text).group(1))
        listing = LISTING if listings is None else listings[len(runs)]
        runs.append(name)
        drop = abs(differential) * 1e-3
        bl, blb = (VDD - drop, VDD) if differential >= 0 else (VDD, VDD - drop)
        sl, slb = (0.0, VDD) if differential > flip_mv else (VDD, 0.0)
        return output(sl, slb, bl=bl, blb=blb, listing=listing)

    monkeypatch.setattr(rowdeck, "run", run)
    return runs


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((REPO / "cells" / "hs_sense_amp.spice").read_text())
    return path


def test_sample_runs_ten_decks(monkeypatch, tmp_path):
    runs = canned(monkeypatch, -7.3)
    result = bench.sample(tmp_path / "h.spice", netlist(tmp_path), tmp_path, -64.25, 63.75, 8)
    assert result.offset_mv == pytest.approx(-7.5)
    assert runs == [f"offset_{k:02d}" for k in range(10)]


def test_sample_with_other_devices_in_a_later_run_fails(monkeypatch, tmp_path):
    other = LISTING.replace("0.00270694", "0.00270695")
    canned(monkeypatch, -7.3, [LISTING, LISTING, other] + [LISTING] * 7)
    with pytest.raises(rowdeck.BenchError, match="offset_02 drew other devices"):
        bench.sample(tmp_path / "h.spice", netlist(tmp_path), tmp_path, -64.25, 63.75, 8)


# Spread of the samples

@pytest.mark.parametrize("offsets", [[-4.0, 14.5, 11.0], [11.0, 14.5, -4.0]])
def test_spread_of_a_positive_mean_by_hand(offsets):
    # mean 7.1667, sigma sqrt(((-11.1667)^2 + 7.3333^2 + 3.8333^2) / 2) = 9.8277
    mean, sigma, three_sigma = bench.spread(offsets)
    assert (mean, sigma) == pytest.approx((7.1667, 9.8277), abs=1e-4)
    assert three_sigma == pytest.approx(7.1667 + 3 * 9.8277, abs=1e-3)


@pytest.mark.parametrize("offsets", [[4.0, -14.5, -11.0], [-11.0, -14.5, 4.0]])
def test_spread_of_a_negative_mean_takes_the_lower_side(offsets):
    _, _, three_sigma = bench.spread(offsets)
    assert three_sigma == pytest.approx(7.1667 + 3 * 9.8277, abs=1e-3)


def test_spread_of_one_sample_fails():
    with pytest.raises(rowdeck.BenchError):
        bench.spread([3.0])


@pytest.mark.parametrize("text, seeds", [("1-3", [1, 2, 3]), ("4,7", [4, 7]), ("40", [40])])
def test_seed_list(text, seeds):
    assert bench.seed_list(text) == seeds


@pytest.mark.parametrize("text", ["0-3", "3-1", "1,1", "a-b", "", "1-"])
def test_bad_seed_list_fails(text):
    with pytest.raises(rowdeck.BenchError):
        bench.seed_list(text)


# Threshold shifts

def test_shift_of_an_nmos_and_a_pmos():
    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    nmos = bench.shifted(text, "XNL", 20.0)
    assert "XNL SL SLB_shifted TAIL VSS sg13_lv_nmos w=1u l=0.26u ng=2" in nmos
    assert "VSHIFT SLB_shifted SLB -0.02" in nmos
    pmos = bench.shifted(text, "XPL", 20.0)
    assert "VSHIFT SLB_shifted SLB 0.02" in pmos


@pytest.mark.parametrize("device, message", [("XNX", "0 devices"), ("XNL", "2 devices")])
def test_shift_of_a_missing_or_doubled_device_fails(device, message):
    text = (REPO / "cells" / "hs_sense_amp.spice").read_text()
    if message == "2 devices":
        text += "XNL a b c d sg13_lv_nmos w=1u l=0.26u\n"
    with pytest.raises(rowdeck.BenchError, match=message):
        bench.shifted(text, device, 20.0)


# Command line

def test_outside_signoff_without_options_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([]) == 1
    assert "give --corner, --netlist and --out" in capsys.readouterr().err


def test_under_signoff_without_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def under_signoff(monkeypatch, tmp_path):
    """The environment that signoff gives a bench command, with a header of one line."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))


def test_under_signoff_prints_the_offset_and_its_bracket(monkeypatch, tmp_path, capsys):
    under_signoff(monkeypatch, tmp_path)
    canned(monkeypatch, 12.2)
    assert bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "offset_mv = 12.0000", "offset_low_mv = 11.7500", "offset_high_mv = 12.2500"]


def test_failed_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    under_signoff(monkeypatch, tmp_path)

    def run(deck_text, folder, name):
        raise rowdeck.BenchError("ngspice failed on offset_00.sp: timestep too small")

    monkeypatch.setattr(rowdeck, "run", run)
    assert bench.main([]) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_unresolved_end_prints_no_figure(monkeypatch, tmp_path, capsys):
    under_signoff(monkeypatch, tmp_path)

    def run(deck_text, folder, name):
        return output(0.55, 0.60, bl=VDD, blb=VDD - 0.06425)

    monkeypatch.setattr(rowdeck, "run", run)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "did not resolve at -64.2500 mV" in captured.err
