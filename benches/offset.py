"""offset: input offset of the extracted hs_sense_amp, bisected on the bitline differential."""

import argparse
import csv
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hasp_strap import rowdeck  # noqa: E402

CELL = "hs_sense_amp"
PORTS = ("BL", "BLB", "SE", "PCHB", "SL", "SLB", "VDD", "VSS")

# Differential in mV, BLB less BL, and the halvings of the bracket. The bracket sits a quarter
# of the last step below zero, so that no trial lies at 0 mV, where a latch without mismatch is
# metastable and does not resolve.
BRACKET_MV = (-64.25, 63.75)
STEPS = 8

# Bench times in ps. An edge is the 10 to 90% time of a linear ramp.
EDGE_PS = 20
PCHB_RISE_PS = 100
BITLINE_FALL_PS = 200
BITLINE_RAMP_PS = 200
SE_RISE_PS = 500
END_PS = 1500
MAX_STEP_PS = 1

# A latch node counts as at its rail within this fraction of the supply
RAIL = 0.1

# Each bitline must sit this close to its set level when SE starts to rise
APPLIED_V = 1e-4

DEVICES_BEGIN = "offset_devices_begin"
DEVICES_END = "offset_devices_end"


def ramp_ps(edge_ps):
    return edge_ps / 0.8


def subckt_ports(text, name=CELL):
    """The ports of the .subckt line of name, continuation lines included."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port.upper() for port in ports if "=" not in port]
            if sorted(ports) != sorted(PORTS):
                raise rowdeck.BenchError(f".subckt {name} has ports {' '.join(ports)}, "
                                         f"not {' '.join(PORTS)}")
            return ports
    raise rowdeck.BenchError(f"the netlist holds no .subckt {name}")


def drops(differential_mv):
    """How far BL and BLB fall from VDD, in V, for a differential of BLB less BL."""
    if not math.isfinite(differential_mv):
        raise rowdeck.BenchError(f"differential {differential_mv} is not a number")
    drop = abs(differential_mv) * 1e-3
    return (drop, 0.0) if differential_mv >= 0 else (0.0, drop)


def deck(header, netlist, ports, differential_mv):
    """One read of the lone sense amplifier, with one bitline at VDD and the other lower."""
    drop_bl, drop_blb = drops(differential_mv)
    ramp = ramp_ps(EDGE_PS)
    fall_end = BITLINE_FALL_PS + BITLINE_RAMP_PS

    def bitline(drop):
        return (f"pwl(0 {{vdd}} {BITLINE_FALL_PS}p {{vdd}} {fall_end}p {{vdd-{drop:.9g}}})")

    lines = [f"* offset: BLB less BL = {differential_mv:+.4f} mV",
             f".include {header}", f".include {netlist}",
             "VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VPCHB pchb 0 pwl(0 0 {PCHB_RISE_PS}p 0 {PCHB_RISE_PS + ramp:.2f}p {{vdd}})",
             f"VSE se 0 pwl(0 0 {SE_RISE_PS}p 0 {SE_RISE_PS + ramp:.2f}p {{vdd}})",
             f"VBL bl 0 {bitline(drop_bl)}", f"VBLB blb 0 {bitline(drop_blb)}",
             "Xdut " + " ".join(port.lower() for port in ports) + f" {CELL}",
             ".control", "set num_threads=1",
             f"tran 1p {END_PS}p 0 {MAX_STEP_PS}p",
             f"meas tran bl_at_se find v(bl) at={SE_RISE_PS}p",
             f"meas tran blb_at_se find v(blb) at={SE_RISE_PS}p",
             f"meas tran supply_end find v(vdd) at={END_PS}p",
             f"meas tran sl_end find v(sl) at={END_PS}p",
             f"meas tran slb_end find v(slb) at={END_PS}p",
             f"echo {DEVICES_BEGIN}", "show all : delvto factuo w l", f"echo {DEVICES_END}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(text):
    """The measured values of one run, each finite."""
    names = ["bl_at_se", "blb_at_se", "supply_end", "sl_end", "slb_end"]
    result = rowdeck.printed(text, names)
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise rowdeck.BenchError(f"ngspice printed no finite value for {', '.join(bad)}")
    return result


def devices(text):
    """The listing of every device's mismatch parameters, which must be the same in each run."""
    lines = text.splitlines()
    marks = [line.strip() for line in lines]
    if marks.count(DEVICES_BEGIN) != 1 or marks.count(DEVICES_END) != 1:
        raise rowdeck.BenchError("ngspice printed no single device listing")
    begin, end = marks.index(DEVICES_BEGIN), marks.index(DEVICES_END)
    listing = [line.rstrip() for line in lines[begin + 1:end] if line.strip()]
    if not any(re.match(r"\s*delvto\s+-?\d", line) for line in listing):
        raise rowdeck.BenchError("the device listing holds no transistor's delvto")
    return "\n".join(listing)


def reading(result, differential_mv):
    """Which bitline the latch read as the low one, "BL" or "BLB"."""
    supply = result["supply_end"]
    drop_bl, drop_blb = drops(differential_mv)
    for name, drop in (("bl", drop_bl), ("blb", drop_blb)):
        level = result[f"{name}_at_se"]
        if abs(level - (supply - drop)) > APPLIED_V:
            raise rowdeck.BenchError(f"{name.upper()} sat at {level:.6f} V when SE rose, "
                                     f"not at {supply - drop:.6f} V")
    sl, slb = result["sl_end"], result["slb_end"]
    low, high = RAIL * supply, (1 - RAIL) * supply
    if sl < low and slb > high:
        return "BL"
    if slb < low and sl > high:
        return "BLB"
    raise rowdeck.BenchError(f"the latch did not resolve at {differential_mv:+.4f} mV: "
                             f"SL {sl:.3f} V, SLB {slb:.3f} V at {END_PS} ps")


@dataclass
class Bracket:
    """The differentials last read as BLB low and as BL low, and every trial in order."""

    low_mv: float
    high_mv: float
    trials: list = field(default_factory=list)

    @property
    def offset_mv(self):
        return (self.low_mv + self.high_mv) / 2


def bisect(read_at, low, high, steps):
    """The bracket of the flip after steps halvings, the two ends read first.

    read_at returns "BL" or "BLB" for a differential in mV. The low end must read BLB low and
    the high end BL low, otherwise the flip is not inside the bracket and the search fails."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise rowdeck.BenchError(f"bracket {low} to {high} mV is not ordered")
    if steps < 1:
        raise rowdeck.BenchError("the bisection needs at least one step")
    trials = []

    def tried(differential):
        side = read_at(differential)
        if side not in ("BL", "BLB"):
            raise rowdeck.BenchError(f"unknown reading {side!r} at {differential:+.4f} mV")
        trials.append((differential, side))
        return side

    if tried(low) != "BLB":
        raise rowdeck.BenchError(f"the latch reads BL low already at {low:+.4f} mV, so the flip "
                                 "lies below the bracket")
    if tried(high) != "BL":
        raise rowdeck.BenchError(f"the latch reads BLB low still at {high:+.4f} mV, so the flip "
                                 "lies above the bracket")
    for _ in range(steps):
        middle = (low + high) / 2
        if tried(middle) == "BL":
            high = middle
        else:
            low = middle
    return Bracket(low, high, trials)


def shifted(text, device, shift_mv):
    """A copy of the schematic whose device has its threshold magnitude raised by shift_mv.

    A source in series with the gate stands in for the threshold, negative for an NMOS and
    positive for a PMOS."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise rowdeck.BenchError(f"the schematic holds {len(found)} devices named {device}, "
                                 "not one")
    fields = lines[found[0]].split()
    if len(fields) < 6 or fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise rowdeck.BenchError(f"{device} is no sg13_lv_nmos or sg13_lv_pmos: "
                                 f"{lines[found[0]]!r}")
    if found[0] + 1 < len(lines) and lines[found[0] + 1].startswith("+"):
        raise rowdeck.BenchError(f"{device} continues on the next line")
    gate = fields[2]
    fields[2] = f"{gate}_shifted"
    sign = -1 if fields[5] == "sg13_lv_nmos" else 1
    lines[found[0]] = " ".join(fields)
    lines.insert(found[0] + 1, f"VSHIFT {gate}_shifted {gate} {sign * shift_mv * 1e-3:.9g}")
    return "\n".join(lines) + "\n"


def sample(header, netlist, folder, low, high, steps):
    """The bisection of one mismatch sample, one ngspice run a trial."""
    netlist = Path(netlist)
    ports = subckt_ports(netlist.read_text())
    listings = []

    def read_at(differential):
        name = f"offset_{len(listings):02d}"
        text = rowdeck.run(deck(header, netlist, ports, differential), folder, name)
        listing = devices(text)
        if listings and listing != listings[0]:
            raise rowdeck.BenchError(f"run {name} drew other devices than the first run; "
                                     "the header does not fix the mismatch")
        listings.append(listing)
        return reading(values(text), differential)

    return bisect(read_at, low, high, steps)


def environment(args):
    """Header, netlist and run folder, from signoff or from the command line."""
    if os.environ.get("SIGNOFF_NETLIST"):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise rowdeck.BenchError(f"{name} is not set")
        if args.seeds or args.shift:
            raise rowdeck.BenchError("--seeds and --shift run outside signoff only")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        runs = [(None, header, folder)]
    else:
        if not (args.corner and args.netlist and args.out):
            raise rowdeck.BenchError("outside signoff give --corner, --netlist and --out")
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise rowdeck.BenchError(f"{netlist}: no such file")
        if args.shift:
            device, _, value = args.shift.partition("=")
            try:
                shift_mv = float(value)
            except ValueError:
                raise rowdeck.BenchError(f"shift {args.shift!r} is not DEVICE=MV") from None
            copy = folder / "shifted.spice"
            copy.write_text(shifted(netlist.read_text(), device, shift_mv))
            netlist = copy
        runs = []
        for seed in seed_list(args.seeds) if args.seeds else [None]:
            where = folder if seed is None else folder / f"seed{seed:02d}"
            where.mkdir(parents=True, exist_ok=True)
            header = where / "header.spice"
            header.write_text(rowdeck.corner_header(args.corner, seed=seed))
            runs.append((seed, header, where))
    for path in [netlist] + [header for _, header, _ in runs]:
        if not path.is_file():
            raise rowdeck.BenchError(f"{path}: no such file")
    return netlist, runs


def seed_list(text):
    """Seeds from FIRST-LAST or a comma-separated list."""
    try:
        if "-" in text:
            first, last = (int(part) for part in text.split("-"))
            seeds = list(range(first, last + 1))
        else:
            seeds = [int(part) for part in text.split(",")]
    except ValueError:
        raise rowdeck.BenchError(f"seeds {text!r} are not FIRST-LAST or whole numbers") from None
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise rowdeck.BenchError(f"seeds {text!r} must be distinct and at least 1")
    return seeds


def spread(offsets):
    """Mean, sample standard deviation and 3 sigma about the mean, in mV."""
    if len(offsets) < 2:
        raise rowdeck.BenchError("a spread needs at least two samples")
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    return mean, sigma, abs(mean) + 3 * sigma


def write_samples(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["seed", "offset_mv", "low_mv", "high_mv"])
        for seed, bracket in rows:
            writer.writerow([seed, f"{bracket.offset_mv:.4f}", f"{bracket.low_mv:.4f}",
                             f"{bracket.high_mv:.4f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the specification, outside signoff")
    parser.add_argument("--netlist", help="extracted or schematic hs_sense_amp, outside signoff")
    parser.add_argument("--out", help="run folder, outside signoff")
    parser.add_argument("--seeds", help="mismatch seeds outside signoff, FIRST-LAST or a list")
    parser.add_argument("--shift", help="DEVICE=MV: the threshold magnitude of one schematic "
                        "device raised, outside signoff")
    parser.add_argument("--bracket", default=",".join(map(str, BRACKET_MV)), help="low,high in mV")
    parser.add_argument("--steps", type=int, default=STEPS, help="halvings of the bracket")
    args = parser.parse_args(argv)
    try:
        low, high = (float(value) for value in args.bracket.split(","))
        netlist, runs = environment(args)
        rows = [(seed, sample(header, netlist, folder, low, high, args.steps))
                for seed, header, folder in runs]
        if len(rows) > 1:
            write_samples(Path(args.out).resolve() / "offset_samples.csv", rows)
            mean, sigma, three_sigma = spread([bracket.offset_mv for _, bracket in rows])
    except (rowdeck.BenchError, ValueError) as err:
        print(f"offset: error: {err}", file=sys.stderr)
        return 1
    for seed, bracket in rows:
        label = "" if seed is None else f"seed{seed:02d}_"
        print(f"{label}offset_mv = {bracket.offset_mv:.4f}")
        print(f"{label}offset_low_mv = {bracket.low_mv:.4f}")
        print(f"{label}offset_high_mv = {bracket.high_mv:.4f}")
    if len(rows) > 1:
        print(f"offset_mean_mv = {mean:.4f}")
        print(f"offset_sigma_mv = {sigma:.4f}")
        print(f"offset_3sigma_mv = {three_sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
