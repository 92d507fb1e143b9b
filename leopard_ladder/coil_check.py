from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import mutual
from . import record as record_module

# LAYERS
# GDS numbers of the kit's layer map (sg13g2.map and sg13g2.lyp)
TOP_METAL2 = (134, 0)
TOP_METAL2_TEXT = (134, 25)
TOP_VIA2 = (133, 0)
TOP_METAL1 = (126, 0)
TOP_VIA1 = (125, 0)
IND = (27, 0)

PORTS = ("LA", "LB")
TOLERANCE_UM = 0.01                     # a difference of this much or more fails
DEFAULT_RECORD = "sizing/twa.record.toml"

# DC RESISTANCE
# Typical values of the SG13G2 process specification (Section 2.13, sheet
# resistances, and Section 2.14, TopVia2), which the kit's Magic extraction
# rules (ihp-sg13g2-extract.tech, style ngspice) also hold.
TOP_METAL2_OHM_PER_SQUARE = 0.011
TOP_METAL1_OHM_PER_SQUARE = 0.018
TOP_VIA2_OHM_PER_CUT = 1.1
# A square corner of a strip conducts as 0.56 square, and its centreline
# gives it one square. The path is counted from the centre of each landing.
BEND_SQUARES = 1.0 - 0.56
LANDING_SQUARES = 0.5


class CoilCheckError(Exception):
    """A GDS, cell or label that the coil check cannot work from."""


@dataclass
class Ray:
    direction: str
    widths: list[int]
    gaps: list[int]
    inner: int                          # centre to the first crossing
    outer: int                          # centre to the far edge of the last crossing
    spans: list[tuple[int, int]] = field(default_factory=list)   # near and far edge of each crossing


@dataclass
class Conductor:
    top_metal2: db.Region = field(default_factory=db.Region)
    top_metal1: db.Region = field(default_factory=db.Region)
    vias: db.Region = field(default_factory=db.Region)


@dataclass
class Resistance:
    top_metal2_squares: float           # on the path inside the IND marker, leads included
    lead_squares: float                 # the part of top_metal2_squares between the coil's outline and the IND edge
    top_metal1_squares: float
    cuts: list[int]                     # TopVia2 cuts of each contact group, from LA to LB
    ohms: float


@dataclass
class Strip:
    bends: int
    ends: list[tuple[db.Edge, db.Box]]  # each end's edge and the square of strip behind it


# READING
def read_cell(gds_path: str | Path, cell_name: str, error=None) -> tuple[db.Layout, db.Cell]:
    """The layout and its named cell, or ``error`` (CoilCheckError unless given) saying why not."""
    error = error or CoilCheckError
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as reason:                                 # KLayout's reader raises RuntimeError and others
        raise error(f"{path}: not a readable GDS file ({reason})") from reason
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell


def _line(record: dict, spiral_key: str) -> dict:
    try:
        return record["spiral"][spiral_key]
    except (KeyError, TypeError) as error:
        raise CoilCheckError(f"sizing record has no spiral.{spiral_key}") from error


def _labels(layout: db.Layout, cell: db.Cell) -> dict[str, list[db.Point]]:
    found: dict[str, list[db.Point]] = {name: [] for name in PORTS}
    index = layout.find_layer(*TOP_METAL2_TEXT)
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in found:
                found[shape.text_string].append(shape.text_pos)
    for name, points in found.items():
        if not points:
            raise CoilCheckError(f"{cell.name}: no {name} label on TopMetal2 ({TOP_METAL2_TEXT[0]}/{TOP_METAL2_TEXT[1]})")
    return found


def _marker(layout: db.Layout, cell: db.Cell) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(*IND))).merged()


# CONNECTIVITY
def _trace(layout: db.Layout, cell: db.Cell, points: dict[str, db.Point]) -> tuple[list[str], dict[str, Conductor]]:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    top_metal2 = l2n.make_layer(layout.layer(*TOP_METAL2), "top_metal2")
    top_via2 = l2n.make_layer(layout.layer(*TOP_VIA2), "top_via2")
    top_metal1 = l2n.make_layer(layout.layer(*TOP_METAL1), "top_metal1")
    for layer in (top_metal2, top_via2, top_metal1):
        l2n.connect(layer)
    l2n.connect(top_metal2, top_via2)
    l2n.connect(top_via2, top_metal1)
    l2n.extract_netlist()

    failures = []
    nets = {}
    for name, point in points.items():
        net = l2n.probe_net(top_metal2, point)
        if net is None:
            failures.append(f"{cell.name}: label {name} at {point.to_dtype(layout.dbu)} is not on TopMetal2 metal")
            continue
        nets[name] = net
    if len(nets) == len(PORTS) and nets["LA"].cluster_id != nets["LB"].cluster_id:
        failures.append(f"{cell.name}: LA and LB are not joined through TopMetal2, TopVia2 and TopMetal1 (open coil)")

    conductors = {}
    for name, net in nets.items():
        if any(net.cluster_id == other.cluster_id for other in (nets[key] for key in conductors)):
            continue
        conductors[name] = Conductor(
            l2n.shapes_of_net(net, top_metal2, True).merged(),
            l2n.shapes_of_net(net, top_metal1, True).merged(),
            l2n.shapes_of_net(net, top_via2, True),
        )
    return failures, conductors


def _coil(conductors: dict[str, Conductor]) -> Conductor:
    coil = Conductor()
    for conductor in conductors.values():
        coil.top_metal2 += conductor.top_metal2
        coil.top_metal1 += conductor.top_metal1
        coil.vias += conductor.vias
    coil.top_metal2.merge()
    coil.top_metal1.merge()
    return coil


# A contact is one piece of overlap between a TopMetal2 piece and a TopMetal1
# piece with TopVia2 cuts in it.
@dataclass
class Contact:
    top_metal2: int                     # index of the TopMetal2 piece
    top_metal1: int                     # index of the TopMetal1 piece
    cuts: db.Region


def _contacts(top_metal2: list[db.Polygon], top_metal1: list[db.Polygon], vias: db.Region) -> list[Contact]:
    contacts = []
    for i, upper in enumerate(top_metal2):
        for j, lower in enumerate(top_metal1):
            overlap = (db.Region(upper) & db.Region(lower)).merged()
            for polygon in overlap.each():
                cuts = vias.interacting(db.Region(polygon)).merged()
                if not cuts.is_empty():
                    contacts.append(Contact(i, j, cuts))
    return contacts


# SHORTS
# A bridge between two points of one strip closes a loop. On one layer the
# loop is a hole in the merged polygon, and across layers it is a second
# TopVia2 contact between pieces that are already joined.
def _loops(name: str, conductor: Conductor) -> list[str]:
    failures = []
    for label, region in (("TopMetal2", conductor.top_metal2), ("TopMetal1", conductor.top_metal1)):
        holes = sum(polygon.holes() for polygon in region.each())
        if holes:
            failures.append(f"{name}: the {label} of the coil has {holes} hole(s), so a turn is shorted")

    contacts = (conductor.top_metal2 & conductor.top_metal1).merged().interacting(conductor.vias).count()
    pieces = conductor.top_metal2.count() + conductor.top_metal1.count()
    loops = contacts - pieces + 1
    if loops > 0:
        failures.append(f"{name}: the coil's TopVia2 contacts close {loops} loop(s) through TopMetal1, so a turn is shorted")
    return failures


def _strip(label: str, region: db.Region, width: int, space: int, tolerance: int, dbu: float) -> list[str]:
    failures = []

    # wider than the record
    # The erosion is done at twice the scale so that half a database unit can be used.
    doubled = region.transformed(db.ICplxTrans(2.0))
    wide = doubled.sized(-(width + tolerance - 1))
    if not wide.is_empty():
        where = wide.bbox().to_dtype(dbu / 2.0)
        failures.append(f"{label} is wider than {width * dbu:.3f} um near {where}")

    # narrower than the record
    narrow = region.width_check(width - tolerance + 1)
    if not narrow.is_empty():
        where = narrow.bbox().to_dtype(dbu)
        failures.append(f"{label} is narrower than {width * dbu:.3f} um near {where}")

    # closer than the record
    if space is not None:
        close = region.space_check(space - tolerance + 1)
        if not close.is_empty():
            where = close.bbox().to_dtype(dbu)
            failures.append(f"{label} has a space below {space * dbu:.3f} um near {where}")
    return failures


# RINGS AND JUMPERS
# One TopMetal2 ring per turn and one TopMetal1 jumper between neighbouring
# rings. The kit's LVS deck merges the two layers and counts only TopMetal2
# pieces, so it can't see merged jumpers or a TopVia2 under the exit lead.
def _jumpers(name: str, coil: Conductor, exit_point: db.Point, turns: int, dbu: float) -> list[str]:
    # Rings from the outside in. The leads add no width, so the width of a
    # piece's bounding box is its ring's outer size.
    rings = sorted(coil.top_metal2.each(), key=lambda polygon: -polygon.bbox().width())
    jumpers = list(coil.top_metal1.each())

    failures = []
    if len(rings) != turns:
        failures.append(f"{name}: the coil has {len(rings)} TopMetal2 pieces, the record {turns} turns of one ring each")
    if len(jumpers) != turns - 1:
        reason = ", so jumpers are merged or missing" if len(jumpers) < turns - 1 else ""
        failures.append(f"{name}: the coil has {len(jumpers)} TopMetal1 jumpers, {turns} turns need {turns - 1}{reason}")

    # The exit lead leaves the innermost ring, the piece at LB, below the
    # ring's bottom side.
    exits = [k for k, ring in enumerate(rings) if ring.inside(exit_point)]
    innermost = rings[exits[0]].bbox() if exits else None

    joined: list[dict[int, int]] = [{} for _ in jumpers]
    for contact in _contacts(rings, jumpers, coil.vias):
        if (innermost is not None and contact.top_metal2 == exits[0]
                and any(cut.bbox().top <= innermost.top - innermost.width() for cut in contact.cuts.each())):
            where = contact.cuts.bbox().to_dtype(dbu)
            failures.append(f"{name}: a TopVia2 near {where} joins a jumper to the exit lead below the innermost turn")
            continue
        groups = joined[contact.top_metal1]
        groups[contact.top_metal2] = groups.get(contact.top_metal2, 0) + 1

    # With one piece per ring, each jumper must join two neighbouring rings.
    if len(rings) != turns:
        return failures
    for jumper, groups in zip(jumpers, joined):
        where = f"{name}: the jumper near {jumper.bbox().to_dtype(dbu)}"
        turns_joined = sorted(groups)
        numbers = ", ".join(str(k + 1) for k in turns_joined)
        if len(turns_joined) > 2:
            failures.append(f"{where} joins turns {numbers} on one TopMetal1 piece, so jumpers are merged")
        elif len(turns_joined) < 2:
            failures.append(f"{where} joins {len(turns_joined)} turn(s) ({numbers or 'none'}), expected two")
        elif turns_joined[1] - turns_joined[0] != 1:
            skipped = turns_joined[1] - turns_joined[0] - 1
            failures.append(f"{where} joins turns {numbers}, so it skips {skipped} ring(s) between them")
        for k, count in sorted(groups.items()):
            if count > 1:
                failures.append(f"{where} meets turn {k + 1} through {count} TopVia2 contact groups, expected one")
    return failures


# GEOMETRY
def _ray(region: db.Region, start: db.Point, step: tuple[int, int], reach: int, direction: str) -> Ray:
    end = db.Point(start.x + step[0] * reach, start.y + step[1] * reach)
    pieces = (db.Edges([db.Edge(start, end)]) & region).merged()
    spans = []
    for edge in pieces.each():
        distances = [(point.x - start.x) * step[0] + (point.y - start.y) * step[1] for point in (edge.p1, edge.p2)]
        spans.append((min(distances), max(distances)))
    spans.sort()
    if not spans:
        return Ray(direction, [], [], 0, 0)
    widths = [far - near for near, far in spans]
    gaps = [spans[i + 1][0] - spans[i][1] for i in range(len(spans) - 1)]
    return Ray(direction, widths, gaps, spans[0][0], spans[-1][1], spans)


def _square(name: str, coil: db.Region, line: dict, dbu: float, tolerance: int) -> list[str]:
    def units(value: float) -> int:
        return int(round(value / dbu))

    def um(value: int) -> str:
        return f"{value * dbu:.3f}"

    turns = line["turns"]
    width = units(line["width_um"])
    space = units(line["space_um"])
    outer = units(line["outer_um"])
    inner = units(record_module.inner_diameter_um(line))

    box = coil.bbox()
    centre_x = (box.left + box.right) // 2
    centre_y = box.top - box.width() // 2
    reach = 2 * max(box.width(), box.height())

    left = _ray(coil, db.Point(centre_x, centre_y), (-1, 0), reach, "left")
    right = _ray(coil, db.Point(centre_x, centre_y), (1, 0), reach, "right")
    up = _ray(coil, db.Point(centre_x, centre_y), (0, 1), reach, "top")

    # The openings, both leads and the jumpers' landings sit on the bottom
    # side, all to the right of the record's leftmost ring end. The bottom
    # ray runs halfway between that end's left edge and the innermost
    # ring's inner edge.
    failures = []
    ends = mutual.ring_ends(turns, line["width_um"] + line["space_um"])
    leftmost = units(min(left_end for left_end, _ in ends)) - width // 2
    inner_edge = -left.inner
    if not left.widths or leftmost - inner_edge < 2:
        failures.append(f"{name}: the ring ends leave no room to measure the bottom side")
        down_x = centre_x - max(left.inner // 2, 1)
    else:
        down_x = centre_x + (leftmost + inner_edge) // 2
    down = _ray(coil, db.Point(down_x, centre_y), (0, -1), reach, "bottom")

    # Turns are numbered from the outside in, as the rings are.
    for ray in (left, right, up, down):
        where = f"{name}: on the {ray.direction} side"
        if len(ray.widths) != turns:
            failures.append(f"{where} the coil has {len(ray.widths)} turns, the record {turns}")
        for k, value in enumerate(reversed(ray.widths)):
            if abs(value - width) >= tolerance:
                failures.append(f"{where} turn {k + 1} is {um(value)} um wide, the record {um(width)}")
        for k, value in enumerate(reversed(ray.gaps)):
            if abs(value - space) >= tolerance:
                failures.append(f"{where} the space after turn {k + 1} is {um(value)} um, the record {um(space)}")

    sizes = {
        "outer size across": box.width(),
        "outer size up": up.outer + down.outer,
        "inner diameter across": left.inner + right.inner,
        "inner diameter up": up.inner + down.inner,
    }
    expected = {"outer": outer, "inner": inner}
    for label, value in sizes.items():
        target = expected[label.split()[0]]
        if abs(value - target) >= tolerance:
            failures.append(f"{name}: the {label} is {um(value)} um, the record {um(target)}")

    # OPENINGS
    # Along each ring's bottom band, within the ring's outer size. The exit
    # lead runs through the opening of every ring but the innermost, with
    # the record's space on both sides, and the innermost ring's left end
    # stops the record's space short of the exit lead.
    if len(down.spans) != turns:
        return failures
    for k, (near, far) in enumerate(reversed(down.spans)):
        y = centre_y - (near + far) // 2
        band = _ray(coil, db.Point(centre_x - far, y), (1, 0), 2 * far, "band")
        where = f"{name}: on the bottom side"
        if len(band.spans) < 2:
            failures.append(f"{where} turn {k + 1} has no opening")
        elif k < turns - 1:
            opening = band.spans[-1][0] - band.spans[0][1]
            left_end, right_end = ends[k]
            target = units(right_end - left_end) - width
            if abs(opening - target) >= tolerance:
                failures.append(f"{where} the opening of turn {k + 1} is {um(opening)} um, "
                                f"the ring form's {um(target)} at the record's sizes")
        else:
            gap = band.gaps[0]
            if abs(gap - space) >= tolerance:
                failures.append(f"{where} the gap between turn {k + 1}'s left end and the exit lead is {um(gap)} um, "
                                f"the record {um(space)}")
    return failures


# STRIPS
# A piece of the path must be one Manhattan strip of the record's width with
# two ends and no branch. The bends of such a strip are (vertices - 4) / 2.
# Coordinates within the tolerance are first taken as one, so that a step
# that the width check lets pass adds no bend.
def _snapped(polygon: db.Polygon, tolerance: int) -> db.Polygon:
    points = list(polygon.each_point_hull())
    edges = list(zip(points, points[1:] + points[:1]))

    def representatives(values_and_lengths: list[tuple[int, int]]) -> dict[int, int]:
        lengths: dict[int, int] = {}
        for value, length in values_and_lengths:
            lengths[value] = lengths.get(value, 0) + length
        mapping: dict[int, int] = {}
        group: list[int] = []
        for value in sorted(lengths) + [None]:
            if group and (value is None or value - group[-1] >= tolerance):
                chosen = max(group, key=lambda member: lengths[member])
                mapping.update({member: chosen for member in group})
                group = []
            if value is not None:
                group.append(value)
        return mapping

    xs = representatives([(p.x, abs(q.y - p.y)) for p, q in edges] + [(p.x, 0) for p in points])
    ys = representatives([(p.y, abs(q.x - p.x)) for p, q in edges] + [(p.y, 0) for p in points])
    return db.Polygon([db.Point(xs[p.x], ys[p.y]) for p in points])


def _strip_shape(polygon: db.Polygon, width: int, tolerance: int, label: str, dbu: float) -> Strip:
    where = f"{label} near {polygon.bbox().to_dtype(dbu)}"
    if polygon.holes():
        raise CoilCheckError(f"{where} has a hole, so its squares are not counted")
    shape = _snapped(polygon, tolerance)
    points = list(shape.each_point_hull())
    count = len(points)
    edges = [(points[i], points[(i + 1) % count]) for i in range(count)]
    if any(p.x != q.x and p.y != q.y for p, q in edges):
        raise CoilCheckError(f"{where} is not Manhattan, so its squares are not counted")

    def cross(i: int) -> int:
        before = points[i] - points[i - 1]
        after = points[(i + 1) % count] - points[i]
        return before.x * after.y - before.y * after.x

    orientation = 1 if sum(p.x * q.y - q.x * p.y for p, q in edges) > 0 else -1
    convex = [cross(i) * orientation > 0 for i in range(count)]
    ends = [i for i, (p, q) in enumerate(edges)
            if convex[i] and convex[(i + 1) % count] and abs(p.distance(q) - width) < tolerance]
    if len(ends) != 2 or count % 2:
        raise CoilCheckError(f"{where} is not a simple strip of width {width * dbu:.3f} um "
                             f"({len(ends)} ends), so its squares are not counted")

    # Walk both sides from one end to the other and pair their corners. The
    # centreline runs through the middle of each pair.
    first, second = ends
    side = [points[(first + 1 + m) % count] for m in range((second - first) % count)]
    other = [points[(first - m) % count] for m in range((first - second) % count)]
    if len(side) != len(other):
        raise CoilCheckError(f"{where} is not a simple strip of width {width * dbu:.3f} um "
                             f"(its sides have {len(side)} and {len(other)} corners), so its squares are not counted")
    centre = [db.Point(p.x + q.x, p.y + q.y) for p, q in zip(side, other)]   # at twice the scale
    rebuilt = db.Region(db.Path(centre, 2 * width).polygon())
    mismatch = (rebuilt ^ db.Region(shape.transformed(db.ICplxTrans(2.0)))).sized(-(tolerance - 1))
    if not mismatch.is_empty():
        raise CoilCheckError(f"{where} is not a simple strip of width {width * dbu:.3f} um, so its squares are not counted")

    squares = []
    for index, step in ((first, centre[1] - centre[0]), (second, centre[-2] - centre[-1])):
        p, q = edges[index]
        length = max(abs(step.x), abs(step.y))
        inward = db.Vector(step.x * width // length, step.y * width // length)
        squares.append((db.Edge(p, q), db.Box(p, q + inward)))
    return Strip((count - 4) // 2, squares)


def _resistance(name: str, dbu: float, labels: dict[str, list[db.Point]], coil: Conductor, marker: db.Region,
                line: dict) -> Resistance:
    tolerance = int(round(TOLERANCE_UM / dbu))
    width = int(round(line["width_um"] / dbu))
    upper = list((coil.top_metal2 & marker).merged().each())
    lower = list((coil.top_metal1 & marker).merged().each())
    contacts = _contacts(upper, lower, coil.vias & marker)

    # the TopMetal2 piece inside IND that each lead's label is on
    ends = {}
    for port in PORTS:
        point = db.Box(labels[port][0], labels[port][0]).enlarged(1, 1)
        pad = coil.top_metal2.interacting(db.Region(point))
        found = [i for i, piece in enumerate(upper) if not (db.Region(piece) & pad).is_empty()]
        if len(found) != 1:
            raise CoilCheckError(f"{name}: {port} reaches {len(found)} TopMetal2 pieces inside IND, so the path is not counted")
        ends[port] = found[0]
    if ends["LA"] == ends["LB"]:
        raise CoilCheckError(f"{name}: LA and LB sit on one TopMetal2 piece, so the path is not counted")

    # From LA to LB, each piece must lead on through exactly one contact.
    path = [("TopMetal2", ends["LA"], [])]
    through = []
    previous = None
    while True:
        layer, index, landings = path[-1]
        own = [c for c in contacts if (c.top_metal2 if layer == "TopMetal2" else c.top_metal1) == index]
        landings.extend(own)
        if layer == "TopMetal2" and index == ends["LB"]:
            if len(own) != 1:
                raise CoilCheckError(f"{name}: the TopMetal2 piece at LB has {len(own)} TopVia2 contacts, "
                                     "expected one, so the path is not counted")
            break
        onward = [c for c in own if c is not previous]
        if len(onward) != 1 or len(own) != (1 if previous is None else 2):
            piece = (upper if layer == "TopMetal2" else lower)[index]
            raise CoilCheckError(f"{name}: the {layer} piece near {piece.bbox().to_dtype(dbu)} has {len(own)} TopVia2 "
                                 "contacts, so the path from LA to LB is not one chain and is not counted")
        previous = onward[0]
        through.append(previous)
        step = ("TopMetal1", previous.top_metal1) if layer == "TopMetal2" else ("TopMetal2", previous.top_metal2)
        if any(step == (seen[0], seen[1]) for seen in path):
            raise CoilCheckError(f"{name}: the path from LA to LB comes back to a piece, so it is not counted")
        path.append((step[0], step[1], []))

    squares = {"TopMetal2": 0.0, "TopMetal1": 0.0}
    cuts = [contact.cuts.count() for contact in through]
    marker_edges = marker.edges()
    for layer, index, landings in path:
        piece = (upper if layer == "TopMetal2" else lower)[index]
        label = f"{name}: the {layer} piece"
        strip = _strip_shape(piece, width, tolerance, label, dbu)
        where = f"{label} near {piece.bbox().to_dtype(dbu)}"

        # Each end is one landing or, on a lead, the IND edge.
        used = [0, 0]
        for contact in landings:
            at = [k for k, (_, square) in enumerate(strip.ends)
                  if contact.cuts.inside(db.Region(square.enlarged(tolerance, tolerance))).count() == contact.cuts.count()]
            if len(at) != 1:
                raise CoilCheckError(f"{where} has a TopVia2 contact near {contact.cuts.bbox().to_dtype(dbu)} "
                                     "away from its ends, so its squares are not counted")
            used[at[0]] += 1
        for k, (edge, _) in enumerate(strip.ends):
            if (db.Edges([edge]) & marker_edges).length() == edge.length():
                used[k] += 1
        if used != [1, 1]:
            raise CoilCheckError(f"{where} does not run from one landing or lead to the next, so its squares are not counted")

        squares[layer] += piece.area() / width**2 - BEND_SQUARES * strip.bends - LANDING_SQUARES * len(landings)

    inside = db.Region()
    for layer, index, _ in path:
        if layer == "TopMetal2":
            inside.insert(upper[index])
    box = inside.bbox()
    centre_y = box.top - box.width() // 2
    outline = db.Box(box.left, centre_y - box.width() // 2, box.right, box.top)
    leads = (inside - db.Region(outline)).area() / width**2

    ohms = (squares["TopMetal2"] * TOP_METAL2_OHM_PER_SQUARE + squares["TopMetal1"] * TOP_METAL1_OHM_PER_SQUARE
            + sum(TOP_VIA2_OHM_PER_CUT / count for count in cuts))
    return Resistance(squares["TopMetal2"], leads, squares["TopMetal1"], cuts, ohms)


def resistance(gds_path: str | Path, record: dict, cell: str, spiral_key: str) -> Resistance:
    """The DC resistance of the drawn path from LA to LB inside the IND marker, at typical sheet resistances."""
    line = _line(record, spiral_key)
    layout, top = read_cell(gds_path, cell)
    labels = _labels(layout, top)
    failures, conductors = _trace(layout, top, {name: points[0] for name, points in labels.items()})
    if failures:
        raise CoilCheckError(f"{failures[0]}, so the path is not counted")
    marker = _marker(layout, top)
    if marker.is_empty():
        raise CoilCheckError(f"{cell}: no IND marker ({IND[0]}/{IND[1]}), so the path is not counted")
    return _resistance(cell, layout.dbu, labels, _coil(conductors), marker, line)


# CHECK
def check(gds_path: str | Path, record: dict, cell: str, spiral_key: str) -> list[str]:
    line = _line(record, spiral_key)
    layout, top = read_cell(gds_path, cell)
    labels = _labels(layout, top)
    dbu = layout.dbu
    tolerance = int(round(TOLERANCE_UM / dbu))

    failures = []
    for name, points in labels.items():
        if len(points) > 1:
            failures.append(f"{cell}: {len(points)} {name} labels on TopMetal2, expected exactly one")
    trace_failures, conductors = _trace(layout, top, {name: points[0] for name, points in labels.items()})
    failures += trace_failures

    for conductor in conductors.values():
        failures += _loops(cell, conductor)
    coil = _coil(conductors)

    # The inner end leaves on its own TopMetal2 piece through the openings, so
    # the two ends never share one. A bridge between the leads closes no hole.
    for polygon in coil.top_metal2.each():
        if all(polygon.inside(labels[name][0]) for name in PORTS):
            failures.append(f"{cell}: LA and LB sit on one TopMetal2 piece, so the coil is shorted end to end")

    failures += _jumpers(cell, coil, labels["LB"][0], line["turns"], dbu)

    lower = db.Region(top.begin_shapes_rec(layout.layer(*TOP_VIA1)))
    if not lower.interacting(coil.top_metal1).is_empty():
        failures.append(f"{cell}: the coil's TopMetal1 reaches down through TopVia1, which this check does not trace")

    marker = _marker(layout, top)
    if marker.is_empty():
        failures.append(f"{cell}: no IND marker ({IND[0]}/{IND[1]})")
        return failures
    stray = db.Region(top.begin_shapes_rec(layout.layer(*TOP_METAL2))).merged() - coil.top_metal2
    stray &= marker
    if not stray.is_empty():
        failures.append(f"{cell}: TopMetal2 inside IND that is not on the coil near {stray.bbox().to_dtype(dbu)}")

    width = int(round(line["width_um"] / dbu))
    space = int(round(line["space_um"] / dbu))
    failures += _strip(f"{cell}: the coil's TopMetal2", coil.top_metal2, width, space, tolerance, dbu)
    failures += _strip(f"{cell}: the jumpers' TopMetal1", coil.top_metal1, width, None, tolerance, dbu)

    if line["shape"] != "square":
        failures.append(f"{cell}: {line['shape']} coil geometry not checked, only square coils are measured")
        return failures
    inside = coil.top_metal2 & marker
    if inside.is_empty():
        failures.append(f"{cell}: no coil TopMetal2 inside the IND marker")
        return failures
    failures += _square(cell, inside, line, dbu, tolerance)

    # A coil that passes everything else must also be countable.
    if not failures:
        try:
            _resistance(cell, dbu, labels, coil, marker, line)
        except CoilCheckError as error:
            failures.append(str(error))
    return failures


# COMMAND LINE
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leopard-ladder coils")
    parser.add_argument("gds")
    parser.add_argument("--record", default=DEFAULT_RECORD)
    parser.add_argument("--cell", default="line_spiral")
    parser.add_argument("--spiral", default="line", help="table under [spiral] in the sizing record")
    args = parser.parse_args(argv)

    try:
        record = record_module.load(args.record)
        failures = check(args.gds, record, args.cell, args.spiral)
        counted = None if failures else resistance(args.gds, record, args.cell, args.spiral)
    except (CoilCheckError, record_module.RecordError) as error:
        print(f"coil check: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"coil check: {args.gds}: failed to run ({type(error).__name__}: {error})", file=sys.stderr)
        return 2

    for failure in failures:
        print(failure)
    if failures:
        return 1
    line = record["spiral"][args.spiral]
    arrays = ", ".join(str(count) for count in counted.cuts)
    print(f"{args.cell}: coil matches spiral.{args.spiral} ({line['turns']} turns, width {line['width_um']} um, "
          f"space {line['space_um']} um, outer {line['outer_um']} um), LA joined to LB, no shorted turn; "
          f"path {counted.top_metal2_squares:.2f} squares of TopMetal2 ({counted.lead_squares:.2f} of leads), "
          f"{counted.top_metal1_squares:.2f} of TopMetal1, TopVia2 arrays of {arrays} cuts, "
          f"{counted.ohms:.3f} ohm DC at typical sheet resistances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
