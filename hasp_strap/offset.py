"""Pelgrom estimate of the input offset of hs_sense_amp from the kit's threshold mismatch."""

import argparse
import math
import re
import sys
from pathlib import Path

from hasp_strap import rowdeck

MISMATCH_LIB = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"

# Total width and length in um of one device of each pair, from cells/hs_sense_amp.spice
PAIRS = {"nmos": ("sg13g2_lv_nmos", 1.0, 0.26),
         "pmos": ("sg13g2_lv_pmos", 0.5, 0.13)}

# Offset per mV of threshold shift on one device of each pair, from the bench's --shift runs on
# the schematic at tt. The PMOS pair weighs less because its gates sit near VDD, so it is off
# until the latch nodes have fallen by a threshold and the NMOS pair has chosen.
WEIGHTS = {"nmos": 0.90, "pmos": 0.20}


def kit_avt_mv_um(device, path=None):
    """The kit's threshold mismatch of one device, in mV um.

    The kit draws delvto of each device with sigma delvto_mm / sqrt(W L), W L in um2, so
    delvto_mm in V is A_VT of a single device in V um."""
    path = Path(path) if path else rowdeck.kit_root() / MISMATCH_LIB
    if not path.is_file():
        raise rowdeck.BenchError(f"{path}: no such file")
    pattern = rf"^\s*\.param\s+{re.escape(device)}_delvto_mm\s*=\s*(\S+)\s*$"
    found = re.findall(pattern, path.read_text(), re.M | re.I)
    if len(found) != 1:
        raise rowdeck.BenchError(f"{path} sets {device}_delvto_mm {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise rowdeck.BenchError(f"{path}: {device}_delvto_mm = {found[0]!r} is not a number") \
            from None
    if not (math.isfinite(value) and value > 0):
        raise rowdeck.BenchError(f"{path}: {device}_delvto_mm = {value} is not above zero")
    return value * 1e3


def pair_sigma_mv(avt_mv_um, width_um, length_um):
    """Sigma of the threshold difference of two devices of width_um by length_um."""
    for name, value in (("A_VT", avt_mv_um), ("width", width_um), ("length", length_um)):
        if not (math.isfinite(value) and value > 0):
            raise rowdeck.BenchError(f"{name} {value} is not above zero")
    return avt_mv_um * math.sqrt(2 / (width_um * length_um))


def pair_sigmas_mv(path=None):
    """Sigma of the threshold difference of each pair of the latch."""
    return {pair: pair_sigma_mv(kit_avt_mv_um(device, path), width, length)
            for pair, (device, width, length) in PAIRS.items()}


def input_sigma_mv(sigmas, weights):
    """Input-referred sigma of independent pairs, each sigma times its weight."""
    missing = sorted(set(sigmas) - set(weights))
    if missing:
        raise rowdeck.BenchError(f"no weight for {', '.join(missing)}")
    return math.sqrt(sum((weights[pair] * sigma) ** 2 for pair, sigma in sigmas.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", help="the kit's sg13g2_moslv_mismatch.lib")
    args = parser.parse_args(argv)
    try:
        sigmas = pair_sigmas_mv(args.models)
        for pair, (device, _, _) in PAIRS.items():
            print(f"{pair}_avt_mv_um = {kit_avt_mv_um(device, args.models):.4f}")
        for pair, sigma in sigmas.items():
            print(f"{pair}_pair_sigma_mv = {sigma:.4f}")
        print(f"weighted_sigma_mv = {input_sigma_mv(sigmas, WEIGHTS):.4f}")
    except rowdeck.BenchError as err:
        print(f"offset: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
