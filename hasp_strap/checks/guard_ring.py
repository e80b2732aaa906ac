"""Closed ring of substrate tap on ground around the NMOS of a matched pair."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hasp_strap import gds
from hasp_strap.tech import LAYERS

PAIR = ("SL", "SLB")
GROUND = "VSS"
LARGEST_GAP_UM = 2.0

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "Via1", "Metal2", "NWell")
LABELS = {"Metal1": ("Metal1.text", "Metal1"), "Metal2": ("Metal2.text", "Metal2")}

# Work at twice the size while closing, so that half of any closing distance is a whole unit
MAGNIFY = db.ICplxTrans(2.0, 0.0, False, 0, 0)


class GuardRingError(ValueError):
    """The layout cannot be read or does not name the pair, so no ring was judged."""


@dataclass
class Result:
    cell: str
    pair: tuple[str, str]
    ground: str
    devices: int
    passed: bool = False
    gap_um: float | None = None
    gap_at: tuple[float, float] | None = None
    outside: list[tuple[float, float]] = field(default_factory=list)
    ring_nets: list[frozenset[str]] = field(default_factory=list)
    findings: list[str] = field(default_factory=list)


@dataclass(eq=False)
class _Device:
    region: db.Region
    centre: tuple[float, float]


def read_layout(path) -> db.Layout:
    try:
        return gds.read(path)
    except gds.GdsError as exc:
        raise GuardRingError(f"{Path(path)}: guard ring not checked, {exc}") from None


def top_cell(layout: db.Layout, path, name: str | None = None) -> db.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise GuardRingError(f"{path}: guard ring not checked, no cell {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise GuardRingError(f"{path}: guard ring not checked, no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardRingError(f"{path}: guard ring not checked, {len(tops)} top cells ({names}), "
                             "name one with --cell")
    return tops[0]


def _index(layout, name):
    return layout.layer(*LAYERS[name])


def _centre(box, dbu, scale=1):
    """Centre of a box in um, the box drawn at scale times the size."""
    return (round((box.left + box.right) / 2 / scale * dbu, 6),
            round((box.bottom + box.top) / 2 / scale * dbu, 6))


def _inner_point(polygon) -> db.Point:
    """A point inside the polygon, the centroid of its largest trapezoid."""
    part = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(part.each_point())
    count = len(points)
    return db.Point(sum(p.x for p in points) // count, sum(p.y for p in points) // count)


def _holes(polygon) -> list[db.Region]:
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


class _Nets:
    """Connectivity of the flattened cell, and the labels on each net."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_polygon_layer(_index(layout, name), name)
                       for name in DRAWN}
        layer = self.layers

        # A tap is tied through its contacts. Source and drain Activ and the substrate are left
        # out, or every tap would join every net.
        ptap = (layer["Activ"] & layer["pSD"]) - layer["NWell"]
        self.l2n.register(ptap, "ptap")
        conductors = [layer[name] for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")]
        for conductor in conductors + [ptap]:
            self.l2n.connect(conductor)
        for lower, upper in (("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                             ("Via1", "Metal2")):
            self.l2n.connect(layer[lower], layer[upper])
        self.l2n.connect(ptap, layer["Cont"])
        self.l2n.extract_netlist()

        # Labels by net
        self.names: dict[int, set[str]] = {}
        self.seen: set[str] = set()
        for metal, text_layers in LABELS.items():
            for text_layer in text_layers:
                shapes = cell.begin_shapes_rec(_index(layout, text_layer))
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        text = shape.text.transformed(shapes.trans())
                        self.seen.add(text.string)
                        net = self.l2n.probe_net(self.layers[metal], db.Point(text.x, text.y))
                        if net is not None:
                            self.names.setdefault(net.cluster_id, set()).add(text.string)
                    shapes.next()
        self.labelled = set().union(*self.names.values()) if self.names else set()

    def labels(self, layer, point) -> frozenset[str] | None:
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return frozenset(self.names.get(net.cluster_id, ()))


def _closing(region: db.Region, distance: int) -> db.Region:
    """Region at twice the size, closed by distance of the original units."""
    if distance == 0:
        return region.dup()
    return region.sized(distance).sized(-distance)


def _enclosing(region: db.Region, devices: db.Region, carve: db.Region | None):
    """The polygon of region with a hole that holds every device untouched, or None.

    A carve, the box of the devices, is cut out first when it is given. Closing fills any hole
    narrower than the closing distance, and the carve keeps a hole around the devices when it
    does. The devices then may touch the filled region at the carve's edge.
    """
    if carve is not None:
        region = region - carve
    for polygon in region.each_merged():
        if carve is None and not devices.interacting(db.Region(polygon)).is_empty():
            continue
        for hole in _holes(polygon):
            if ((devices if carve is None else carve) - hole).is_empty():
                return polygon
    return None


def _largest_gap(layout, ring: db.Region, devices: db.Region):
    """(closing distance, gap polygon, enclosing polygon) at twice the size, or None.

    The ring is closed by sizing it out and back by half a distance, and the smallest distance
    at which a hole holds every device is the width of the largest gap.
    """
    ring2 = ring.transformed(MAGNIFY)
    devices2 = devices.transformed(MAGNIFY)
    carve = db.Region(devices2.bbox())
    if not (carve & ring2).is_empty():
        carve = None
    limit = int(round(LARGEST_GAP_UM / layout.dbu))
    if _enclosing(_closing(ring2, limit), devices2, carve) is None:
        return None

    # Bisection to one database unit
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if _enclosing(_closing(ring2, middle), devices2, carve) is None:
            low = middle
        else:
            high = middle

    # Gap that closed at the last unit
    before = _closing(ring2, high - 1)
    fills = sorted((_closing(ring2, high) - before).each_merged(),
                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    gap = next((polygon for polygon in fills
                if _enclosing(before + db.Region(polygon), devices2, carve) is not None),
               max(fills, key=lambda polygon: polygon.area()))
    return high, gap, _enclosing(_closing(ring2, high), devices2, carve)


def _ground_finding(cell, names, ground):
    if ground in names:
        return None
    if not names:
        return f"{cell}: guard ring Metal1 is on an unlabelled net, not {ground}"
    return f"{cell}: guard ring Metal1 is on net {', '.join(sorted(names))}, not {ground}"


def _devices_text(count, pair):
    return f"{count} device{'' if count == 1 else 's'} of {pair[0]}, {pair[1]}"


def _at(points):
    return " and ".join(f"({x:.3f}, {y:.3f})" for x, y in points)


def check(path, cell_name: str | None = None, pair=PAIR, ground: str = GROUND) -> Result:
    """The guard ring around the NMOS gates of pair in the GDS at path.

    Raises GuardRingError when the file cannot be read, the top cell is not clear, a pair net
    has no label on Metal1 or Metal2, or no NMOS gate sits on one of the pair nets.
    """
    layout = read_layout(path)
    cell = top_cell(layout, path, cell_name)
    name = cell.name
    pair = tuple(pair)
    layout.flatten(cell.cell_index(), -1, True)

    def drawn(layer):
        return db.Region(cell.begin_shapes_rec(_index(layout, layer))).merged()

    nets = _Nets(layout, cell)
    for net in pair:
        if net not in nets.labelled:
            where = "is on no Metal1 or Metal2 shape" if net in nets.seen else \
                "is not on Metal1 or Metal2"
            raise GuardRingError(f"{name}: guard ring not checked, the label {net} {where}")

    # NMOS gates of the pair
    activ, psd, nwell, cont = drawn("Activ"), drawn("pSD"), drawn("NWell"), drawn("Cont")
    # Select gates not wholly under pSD, rather than cut pSD away, so that a gate run into the
    # ring's implant keeps the part that touches the ring.
    gates = (drawn("GatPoly") & activ).merged().not_inside(psd).not_inside(nwell)
    devices: list[_Device] = []
    gate_nets: set[str] = set()
    for polygon in gates.each_merged():
        labels = nets.labels("GatPoly", _inner_point(polygon))
        if labels and labels & set(pair):
            gate_nets |= labels & set(pair)
            devices.append(_Device(db.Region(polygon), _centre(polygon.bbox(), layout.dbu)))
    missing = [net for net in pair if net not in gate_nets]
    if missing:
        raise GuardRingError(f"{name}: guard ring not checked, no NMOS gate on "
                             f"{' or '.join(missing)}")
    result = Result(name, pair, ground, len(devices))

    # Ring pieces with a contact
    closure = ((activ & psd & drawn("Metal1")) - nwell).merged()
    pieces = []
    for polygon in closure.each_merged():
        on_piece = cont.inside(db.Region(polygon))
        if not on_piece.is_empty():
            probe = next(on_piece.each()).bbox().center()
            pieces.append((polygon, nets.labels("Metal1", probe) or frozenset()))
    ring = db.Region()
    for polygon, _ in pieces:
        ring.insert(polygon)

    # Best hole as drawn
    best, best_piece = [], None
    for polygon, labels in pieces:
        piece = db.Region(polygon)
        for hole in _holes(polygon):
            held = [n for n, device in enumerate(devices)
                    if (device.region - hole).is_empty()
                    and device.region.interacting(piece).is_empty()]
            if len(held) > len(best):
                best, best_piece = held, (polygon, labels)

    findings = result.findings
    ring_pieces = []
    if best:
        ring_pieces = [best_piece]
        outside = [devices[n].centre for n in range(len(devices)) if n not in best]
        if outside:
            result.outside = outside
            findings.append(f"{name}: guard ring leaves {_devices_text(len(outside), pair)} "
                            f"outside at {_at(outside)}")
    else:
        touching = [device for device in devices if not device.region.interacting(ring).is_empty()]
        free = db.Region()
        for device in devices:
            if device not in touching:
                free += device.region
        gap = _largest_gap(layout, ring, free) if not free.is_empty() else None
        if gap is None:
            findings.append(f"{name}: no guard ring around the pair {pair[0]}, {pair[1]}")
        else:
            distance, polygon, enclosing = gap
            result.gap_um = round(distance * layout.dbu, 6)
            result.gap_at = _centre(polygon.bbox(), layout.dbu, scale=2)
            findings.append(f"{name}: guard ring open, largest gap {result.gap_um:.3f} um at "
                            f"{_at([result.gap_at])}")
            closed = db.Region(enclosing)
            ring_pieces = [(p, labels) for p, labels in pieces
                           if not db.Region(p).transformed(MAGNIFY).interacting(closed).is_empty()]
            if touching:
                result.outside = [device.centre for device in touching]
                findings.append(f"{name}: guard ring leaves "
                                f"{_devices_text(len(touching), pair)} outside at "
                                f"{_at(result.outside)}")

    # Ground
    for labels in dict.fromkeys(labels for _, labels in ring_pieces):
        result.ring_nets.append(labels)
        finding = _ground_finding(name, labels, ground)
        if finding:
            findings.append(finding)

    if not findings:
        result.passed = True
        findings.append(f"{name}: guard ring closed around {_devices_text(len(devices), pair)}, "
                        f"on {ground}")
    return result


def _pair(text):
    names = [name.strip() for name in text.split(",")]
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"two different net names are needed, not {text!r}")
    return tuple(names)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m hasp_strap.checks.guard_ring",
        description="Closed ring of ptap on ground around every NMOS gate of a matched pair.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check, default the only top cell")
    parser.add_argument("--pair", type=_pair, default=PAIR,
                        help=f"the pair's two gate nets, default {','.join(PAIR)}")
    parser.add_argument("--ground", default=GROUND, help=f"ground net, default {GROUND}")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.pair, args.ground)
    except GuardRingError as exc:
        print(exc, file=sys.stderr)
        return 2
    for finding in result.findings:
        print(finding)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
