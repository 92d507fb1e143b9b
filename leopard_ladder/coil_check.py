from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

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


class CoilCheckError(Exception):
    """A GDS, cell or label that the coil check cannot work from."""


@dataclass
class Ray:
    direction: str
    widths: list[int]
    gaps: list[int]
    inner: int                          # centre to the first crossing
    outer: int                          # centre to the far edge of the last crossing


@dataclass
class Conductor:
    top_metal2: db.Region = field(default_factory=db.Region)
    top_metal1: db.Region = field(default_factory=db.Region)
    vias: db.Region = field(default_factory=db.Region)


# READING
def _read(gds_path: str | Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(gds_path)
    if not path.is_file():
        raise CoilCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CoilCheckError(f"{path}: not a readable GDS file ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise CoilCheckError(f"{path}: no cell {cell_name}")
    return layout, cell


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
    return Ray(direction, widths, gaps, spans[0][0], spans[-1][1])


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

    # Both coil ends and the underpass sit on the bottom side, so the rays
    # there would cross the leads. The bottom ray runs halfway between the
    # centre and the innermost left turn, clear of the leads.
    left = _ray(coil, db.Point(centre_x, centre_y), (-1, 0), reach, "left")
    right = _ray(coil, db.Point(centre_x, centre_y), (1, 0), reach, "right")
    up = _ray(coil, db.Point(centre_x, centre_y), (0, 1), reach, "top")
    offset = max(left.inner // 2, 1)
    down = _ray(coil, db.Point(centre_x - offset, centre_y), (0, -1), reach, "bottom")

    failures = []
    for ray in (left, right, up, down):
        where = f"{name}: on the {ray.direction} side"
        if len(ray.widths) != turns:
            failures.append(f"{where} the coil has {len(ray.widths)} turns, the record {turns}")
        for k, value in enumerate(ray.widths):
            if abs(value - width) >= tolerance:
                failures.append(f"{where} turn {k + 1} is {um(value)} um wide, the record {um(width)}")
        for k, value in enumerate(ray.gaps):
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
    return failures


# CHECK
def check(gds_path: str | Path, record: dict, cell: str, spiral_key: str) -> list[str]:
    try:
        line = record["spiral"][spiral_key]
    except (KeyError, TypeError) as error:
        raise CoilCheckError(f"sizing record has no spiral.{spiral_key}") from error

    layout, top = _read(gds_path, cell)
    labels = _labels(layout, top)
    dbu = layout.dbu
    tolerance = int(round(TOLERANCE_UM / dbu))

    failures = []
    for name, points in labels.items():
        if len(points) > 1:
            failures.append(f"{cell}: {len(points)} {name} labels on TopMetal2, expected exactly one")
    trace_failures, conductors = _trace(layout, top, {name: points[0] for name, points in labels.items()})
    failures += trace_failures

    coil = Conductor()
    for conductor in conductors.values():
        coil.top_metal2 += conductor.top_metal2
        coil.top_metal1 += conductor.top_metal1
        coil.vias += conductor.vias
        failures += _loops(cell, conductor)

    # The inner end leaves through the underpass, so the two ends never share
    # a TopMetal2 piece. A bridge between the leads closes no hole.
    for polygon in coil.top_metal2.each():
        if all(polygon.inside(labels[name][0]) for name in PORTS):
            failures.append(f"{cell}: LA and LB sit on one TopMetal2 piece, so the coil is shorted end to end")

    lower = db.Region(top.begin_shapes_rec(layout.layer(*TOP_VIA1)))
    if not lower.interacting(coil.top_metal1).is_empty():
        failures.append(f"{cell}: the coil's TopMetal1 reaches down through TopVia1, which this check does not trace")

    marker = db.Region(top.begin_shapes_rec(layout.layer(*IND))).merged()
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
    failures += _strip(f"{cell}: the underpass TopMetal1", coil.top_metal1, width, None, tolerance, dbu)

    if line["shape"] != "square":
        failures.append(f"{cell}: {line['shape']} coil geometry not checked, only square coils are measured")
        return failures
    inside = coil.top_metal2 & marker
    if inside.is_empty():
        failures.append(f"{cell}: no coil TopMetal2 inside the IND marker")
        return failures
    failures += _square(cell, inside, line, dbu, tolerance)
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
    print(f"{args.cell}: coil matches spiral.{args.spiral} ({line['turns']} turns, width {line['width_um']} um, "
          f"space {line['space_um']} um, outer {line['outer_um']} um), LA joined to LB, no shorted turn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
