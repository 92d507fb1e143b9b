from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import record as record_module
from .coil_check import IND, TOP_METAL2, read_cell

# LAYERS
# GDS numbers of the kit's layer map (sg13g2.map and sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
RES = (24, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICK_GATE_OX = (44, 0)
EXTBLOCK = (111, 0)
POLY_RES = (128, 0)
VMIM = (129, 0)

# GUARD RING BOUNDS
# SG13G2 Layout Rules, section 3.1 (grid), 5.14 (Cont) and 5.19 (Via1).
# layout/gain_cell.tcl draws 0.50 um of diffusion under a 2.0 um strap.
RING_DIFFUSION_MIN_UM = 0.30            # one contact row: Cnt.a 0.16 and Cnt.c 0.07 on both sides
RING_STRAP_MIN_UM = 0.25                # one Via1 row: V1.a 0.19, V1.c 0.01 and the endcap V1.c1 0.05
DEVICE_TOLERANCE_UM = 0.005             # the drawing grid; a difference of this much or more fails


@dataclass(frozen=True)
class Metal:
    name: str
    drawing: tuple[int, int]
    via_above: tuple[int, int] | None   # the via to the next metal up

    @property
    def text(self) -> tuple[int, int]:
        return (self.drawing[0], 25)

    @property
    def resistor(self) -> tuple[int, int]:
        return (self.drawing[0], 29)

    def label(self) -> str:
        return f"{self.name} ({self.drawing[0]}/{self.drawing[1]})"


# The kit's LVS connectivity from Metal1 up
METALS = (
    Metal("Metal1", (8, 0), (19, 0)),
    Metal("Metal2", (10, 0), (29, 0)),
    Metal("Metal3", (30, 0), (49, 0)),
    Metal("Metal4", (50, 0), (66, 0)),
    Metal("Metal5", (67, 0), (125, 0)),
    Metal("TopMetal1", (126, 0), (133, 0)),
    Metal("TopMetal2", (134, 0), None),
)
METAL1 = METALS[0]

GROUND = "VSS"
SIDES = ("bottom", "right", "top", "left")
DEFAULT_RECORD = "sizing/twa.record.toml"
GAIN_CELL = "gain_cell"

REPLICA = "replica_bias"
RING_CELLS = {GAIN_CELL: "gain cell", REPLICA: "replica bias"}

# TERMINATIONS AND DC BLOCKS
# Each cell's table of the sizing record. A termination's rppd needs the
# substrate tied, so it has a guard ring, and a DC block has its plates alone.
PASSIVES = {
    "gate_termination": "termination.gate",
    "drain_termination": "termination.drain",
    "dc_block_in": "block.input",
    "dc_block_out": "block.output",
}


class LayoutCheckError(Exception):
    """A GDS, cell, layer or record entry that the layout check cannot work from."""


@dataclass
class Result:
    failures: list[str]
    summary: str                        # the measured figures, printed on a pass


# READING
def _read(gds_path: str | Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    return read_cell(gds_path, cell_name, LayoutCheckError)


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _where(region_or_box, dbu: float) -> str:
    box = region_or_box if isinstance(region_or_box, db.Box) else region_or_box.bbox()
    return str(box.to_dtype(dbu))


def _hull(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon([point for point in polygon.each_point_hull()]))


def _encloses(polygon: db.Polygon, devices: db.Region) -> bool:
    """Whether the devices lie in the polygon's holes, so that the polygon is a loop around them."""
    if polygon.holes() == 0:
        return False
    inside = devices.inside(_hull(polygon))
    return inside.count() == devices.count() and (devices & db.Region(polygon)).is_empty()


def _sectors(box: db.Box) -> dict[str, db.Region]:
    """Four triangles from a box's centre to its corners, one under each side."""
    centre = box.center()
    corners = {
        "bottom": (box.p1, db.Point(box.right, box.bottom)),
        "right": (db.Point(box.right, box.bottom), box.p2),
        "top": (box.p2, db.Point(box.left, box.top)),
        "left": (db.Point(box.left, box.top), box.p1),
    }
    return {side: db.Region(db.Polygon([centre, a, b])) for side, (a, b) in corners.items()}


def _side(box: db.Box, point: db.Point) -> str:
    """The side of a box whose triangle from the centre holds a point."""
    centre = box.center()
    across = (point.x - centre.x) * box.height()
    up = (point.y - centre.y) * box.width()
    if abs(up) >= abs(across):
        return "top" if up > 0 else "bottom"
    return "right" if across > 0 else "left"


# CONNECTIVITY
# Metal only, so that a path through the substrate or a well does not join
# anything. As in the kit's LVS deck, TopMetal1 and TopMetal2 inside the IND
# marker belong to the inductor, a metal resistor marker cuts its metal, and
# TopVia1 over MIM lands on the capacitor's top plate, not on Metal5.
class Ground:
    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        marker = self._layer(IND, "ind")
        mim = self._layer(MIM, "mim") + self._layer(VMIM, "vmim")

        self.metals: dict[str, db.Region] = {}
        vias = []
        for metal in METALS:
            region = self._layer(metal.drawing, metal.name) - self._layer(metal.resistor, metal.name + "_res")
            if metal.name.startswith("TopMetal"):
                region -= marker
            self.l2n.register(region, metal.name + "_con")
            self.metals[metal.name] = region
            if metal.via_above is not None:
                via = self._layer(metal.via_above, metal.name + "_via")
                if metal.name == "Metal5":
                    via -= mim
                    self.l2n.register(via, "topvia1_n_cap")
                vias.append(via)

        for region in list(self.metals.values()) + vias:
            self.l2n.connect(region)
        regions = list(self.metals.values())
        for lower, via, upper in zip(regions, vias, regions[1:]):
            self.l2n.connect(lower, via)
            self.l2n.connect(via, upper)
        self.l2n.extract_netlist()

        self.failures: list[str] = []
        self.nets = self._ground_nets()

    def _layer(self, layer: tuple[int, int], name: str) -> db.Region:
        return self.l2n.make_layer(self.layout.layer(*layer), name)

    def _ground_nets(self) -> list[db.Net]:
        found = []
        dbu = self.layout.dbu
        for metal in METALS:
            index = self.layout.find_layer(*metal.text)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == GROUND:
                    point = shapes.trans() * shape.text_pos
                    net = self.l2n.probe_net(self.metals[metal.name], point)
                    if net is None:
                        self.failures.append(f"{self.cell.name}: the {GROUND} label at {point.to_dtype(dbu)} "
                                             f"is not on {metal.label()} metal")
                    elif all(net.cluster_id != other.cluster_id for other in found):
                        found.append(net)
                shapes.next()
        if not found and not self.failures:
            self.failures.append(f"{self.cell.name}: no {GROUND} label on any metal, Metal1 to TopMetal2")
        if len(found) > 1:
            self.failures.append(f"{self.cell.name}: the {GROUND} labels sit on {len(found)} nets that are not "
                                 "joined in metal")
        return found

    def metal(self, name: str) -> db.Region:
        """The metal of a layer that is joined to a VSS label."""
        joined = db.Region()
        for net in self.nets:
            joined += self.l2n.shapes_of_net(net, self.metals[name], True)
        return joined.merged()

    def nets_of(self, name: str, region: db.Region) -> set[int]:
        """The nets of the pieces of a region on one metal."""
        found = set()
        for polygon in region.each():
            piece = polygon.decompose_convex()[0]
            points = list(piece.each_point())
            inside = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
            net = self.l2n.probe_net(self.metals[name], inside)
            if net is not None:
                found.add(net.cluster_id)
        return found

    def floating(self, name: str, region: db.Region) -> db.Region:
        """The part of a region on one metal that is not joined to a VSS label."""
        return region - self.metal(name)


# SHIELD
def _spiral_key(record: dict, cell: str) -> str:
    key = cell.removesuffix("_spiral")
    spirals = record.get("spiral") if isinstance(record, dict) else None
    if key == cell or not isinstance(spirals, dict) or key not in spirals:
        raise LayoutCheckError(f"sizing record has no spiral.{key}, so {cell} has no shield to check")
    line = spirals[key]
    for field in ("outer_um", "lead_um", "shield_width_um", "shield_slot_um"):
        if field not in line:
            raise LayoutCheckError(f"sizing record has no spiral.{key}.{field}")
    return key


def strips_per_side(line: dict) -> int:
    """Shield strips under each side of the coil, as the record's strip width and slot give them."""
    # The shield fills the square of the coil and its leads, inside a frame
    # one strip wide. Strip k lies s/2 + k p to s/2 + k p + w off the axis,
    # with p = w + s, and runs from one slot past its far edge out to the
    # frame, so it is drawn while it is at least as long as it is wide.
    width = line["shield_width_um"]
    slot = line["shield_slot_um"]
    inner = line["outer_um"] / 2.0 + line["lead_um"] - width
    count = 0
    near = slot / 2.0
    while inner - (near + width + slot) >= width - 1e-6:
        count += 1
        near += width + slot
    return 2 * count


def coverage_bound(line: dict, half_um: float) -> float:
    """The least part of the coil's square that the shield's Metal1 must cover."""
    # Away from the diagonals the strips and slots alternate at pitch
    # p = w + s, so Metal1 covers w / p of the area. Within one pitch of a
    # diagonal the strips of two sides meet and stop a slot apart, so that
    # band may be open. The part of a square of half-size a farther than p
    # from both diagonals, along x or y, is (1 - p / a)^2.
    width = line["shield_width_um"]
    pitch = width + line["shield_slot_um"]
    if half_um <= pitch:
        return 0.0
    return width / pitch * (1.0 - pitch / half_um) ** 2


def _coil_square(layout: db.Layout, cell: db.Cell) -> db.Box:
    marker = _region(layout, cell, IND)
    if marker.is_empty():
        raise LayoutCheckError(f"{cell.name}: no IND marker ({IND[0]}/{IND[1]}), so the coil's area is unknown")
    coil = _region(layout, cell, TOP_METAL2) & marker
    if coil.is_empty():
        raise LayoutCheckError(f"{cell.name}: no TopMetal2 ({TOP_METAL2[0]}/{TOP_METAL2[1]}) inside the IND marker, "
                               "so the coil's area is unknown")
    # The leads leave below the coil, so the square hangs from the top edge.
    box = coil.bbox()
    return db.Box(box.left, box.top - box.width(), box.right, box.top)


def check_shield(gds_path: str | Path, record: dict, cell_name: str) -> Result:
    line = record["spiral"][_spiral_key(record, cell_name)]
    layout, cell = _read(gds_path, cell_name)
    dbu = layout.dbu
    name = cell.name
    square = _coil_square(layout, cell)
    area = db.Region(square)
    half_um = square.width() * dbu / 2.0
    bound = coverage_bound(line, half_um)
    width_um = line["shield_width_um"]
    slot_um = line["shield_slot_um"]

    metal1 = _region(layout, cell, METAL1.drawing)
    covered = (metal1 & area).area() / square.area()
    if covered == 0.0:
        return Result([f"{name}: has no patterned ground shield: no {METAL1.label()} under the coil's square "
                       f"{_where(square, dbu)}"], "")

    failures = []
    if covered < bound:
        failures.append(f"{name}: the shield's Metal1 covers {100 * covered:.2f}% of the coil's square, below the "
                        f"bound of {100 * bound:.2f}% for {width_um} um strips and {slot_um} um slots")

    shield = metal1.interacting(area)
    loops = sum(polygon.holes() for polygon in shield.each())
    if loops:
        failures.append(f"{name}: the shield's Metal1 closes {loops} loop(s), in which the coil induces current")

    # STRIPS
    # The frame, one strip wide at the shield's edge, joins the strips and is
    # left out of the count. The current runs along x under the bottom and
    # top sides and along y under the left and right sides.
    width = int(round(width_um / dbu))
    strips = shield & db.Region(shield.bbox().enlarged(-width, -width))
    centre = square.center()
    extent = shield.bbox()
    reach = abs(extent.center().x - centre.x) + abs(extent.center().y - centre.y) + extent.width() + extent.height()
    expected = strips_per_side(line)
    counts = {}
    for side, sector in _sectors(db.Box(centre, centre).enlarged(reach, reach)).items():
        across = along = 0
        for polygon in (strips & sector).each():
            # A strip's long edges run across the current, also where
            # strips are joined into a comb.
            spans = [0, 0]
            for edge in polygon.each_edge():
                spans[0] += abs(edge.dx())
                spans[1] += abs(edge.dy())
            length, breadth = (spans[1], spans[0]) if side in ("bottom", "top") else (spans[0], spans[1])
            # A square piece counts as across, because the generator draws
            # a strip that is exactly as long as it is wide.
            if length >= breadth:
                across += 1
            else:
                along += 1
        counts[side] = across
        if along:
            failures.append(f"{name}: under the coil's {side} side {along} shield strip(s) run along the coil "
                            "current, where the slots must cut across it")
        if across != expected:
            failures.append(f"{name}: under the coil's {side} side {across} shield strips run across the current, "
                            f"the record's {width_um} um strips and {slot_um} um slots give {expected}")

    # GROUND
    ground = Ground(layout, cell)
    failures += ground.failures
    nets = ground.nets_of(METAL1.name, shield)
    if len(nets) > 1:
        failures.append(f"{name}: the Metal1 under the coil forms {len(nets)} separate shields, the record gives "
                        "one for each spiral")
    if ground.nets:
        floating = ground.floating(METAL1.name, shield)
        if not floating.is_empty():
            failures.append(f"{name}: the shield's Metal1 near {_where(floating, dbu)} is not joined in metal to "
                            f"the {GROUND} label")

    summary = (f"{name}: shield Metal1 covers {100 * covered:.2f}% of the coil's {2 * half_um:.3f} um square "
               f"(bound {100 * bound:.2f}% for {width_um} um strips and {slot_um} um slots), "
               f"{sum(counts.values())} strips across the current ({expected} under each side), "
               f"no closed loop, joined in metal to the {GROUND} label")
    return Result(failures, summary)


# GUARD RING
def _ring_figures(ring: db.Polygon) -> tuple[db.Box, int]:
    """The ring's outer box and its least width anywhere along it, in database units."""
    outer = ring.bbox()
    hole = db.Polygon([point for point in ring.each_point_hole(0)]).bbox()
    across = min(hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom, outer.top - hole.top)
    pairs = db.Region(ring).width_check(across + 1)
    return outer, min([across] + [pair.distance() for pair in pairs.each()])


def _narrow(ring: db.Polygon, bound_um: float, dbu: float) -> db.EdgePairs:
    """The places where a ring is narrower than a bound."""
    return db.Region(ring).width_check(int(round(bound_um / dbu)))


# RECORD DEVICES
# Each device of a record table is found as the kit's LVS deck derives it:
# an nmos gate is GatPoly over Activ outside pSD, thick-oxide for
# sg13_hv_nmos, an rsil body is PolyRes in RES outside pSD, nSD and SalBlock,
# an rppd body is PolyRes in EXTBlock, pSD and SalBlock outside nSD, and a
# cap_cmim is its MIM plate, whose W runs along x as the kit's Magic
# generator draws it.
@dataclass(frozen=True)
class Device:
    part: str                           # the table's path in the record
    device: str
    count: int                          # gates for a transistor, plates for a capacitor, else one
    width: int                          # of one gate, body or plate, in database units
    length: int


UNITS = {"sg13_lv_nmos": ("gate", "gates"), "sg13_hv_nmos": ("gate", "gates"), "rsil": ("body", "bodies"),
         "rppd": ("body", "bodies"), "cap_cmim": ("MIM plate", "MIM plates")}
FINGERED = ("sg13_lv_nmos", "sg13_hv_nmos")


def _record_table(record: dict, path: str, cell_name: str, what: str) -> dict:
    table = record
    for key in path.split("."):
        table = table.get(key) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise LayoutCheckError(f"sizing record has no [{path}] table, so {cell_name} has no {what} to check")
    return table


def _record_devices(tables: dict, path: str, dbu: float) -> list[Device]:
    devices = []
    seen = {}
    for part, table in tables.items():
        if not isinstance(table, dict) or "device" not in table:
            continue
        where = f"sizing record's {path}.{part}"
        device = table["device"]
        if device not in UNITS:
            raise LayoutCheckError(f"{where}.device {device!r} is not a device that the ring check can find, "
                                   f"expected one of {', '.join(UNITS)}")
        if device in seen:
            raise LayoutCheckError(f"{where} and {path}.{seen[device]} are both {device}, which the ring check "
                                   "cannot tell apart")
        seen[device] = part
        fields = ("width_um", "length_um", "fingers") if device in FINGERED else ("width_um", "length_um")
        if device == "cap_cmim" and "plates" in table:
            fields += ("plates",)
        values = {field: _field(table, field, where) for field in fields}
        count = values.get("fingers", 1)
        devices.append(Device(f"{path}.{part}", device, values.get("plates", count),
                              int(round(values["width_um"] / count / dbu)), int(round(values["length_um"] / dbu))))
    if not devices:
        raise LayoutCheckError(f"sizing record's [{path}] table names no device, so the drawn devices are not "
                               "checked")
    return devices


def _field(table: dict, field: str, where: str) -> float:
    value = table.get(field)
    whole = field.endswith("fingers") or field == "plates"
    if (isinstance(value, bool) or not isinstance(value, int if whole else (int, float))
            or not math.isfinite(value) or value <= 0):
        kind = "a whole number of at least 1" if whole else "a finite number above zero"
        raise LayoutCheckError(f"{where}.{field} is {value!r}, not {kind}, so the drawn devices are not checked")
    return value


# The replica's fingers have the width and length of the cell's, in the
# counts of the record's [cell.replica] table.
def _replica_devices(record: dict, dbu: float) -> list[Device]:
    replica = record["cell"].get("replica")
    if not isinstance(replica, dict):
        raise LayoutCheckError("sizing record has no [cell.replica] table, so the devices inside the replica's "
                               "guard ring are not checked")
    devices = []
    for part, expected in (("common_source", "sg13_lv_nmos"), ("cascode", "sg13_hv_nmos")):
        table = record["cell"].get(part)
        where = f"sizing record's cell.{part}"
        if not isinstance(table, dict):
            raise LayoutCheckError(f"{where} is missing, so the replica's devices are not checked")
        if table.get("device") != expected:
            raise LayoutCheckError(f"{where}.device {table.get('device')!r} is not {expected}, which the replica "
                                   "bias draws")
        values = {field: _field(table, field, where) for field in ("width_um", "length_um", "fingers")}
        count = _field(replica, f"{part}_fingers", "sizing record's cell.replica")
        devices.append(Device(f"cell.replica.{part}", expected, count,
                              int(round(values["width_um"] / values["fingers"] / dbu)),
                              int(round(values["length_um"] / dbu))))
    return devices


def _counted(count: int, device: str) -> str:
    singular, plural = UNITS[device]
    return f"{count} {singular if count == 1 else plural}"


def _drawn(layout: db.Layout, cell: db.Cell, device: str) -> tuple[db.Region, db.Region]:
    """A device's shapes, and what lies at its ends: source and drain, or the resistor's heads."""
    activ = _region(layout, cell, ACTIV)
    poly = _region(layout, cell, GATPOLY)
    if device in FINGERED:
        gates = (activ & poly) - _region(layout, cell, PSD)
        thick = _region(layout, cell, THICK_GATE_OX)
        return (gates & thick if device == "sg13_hv_nmos" else gates - thick), activ - poly
    if device == "rsil":
        excluded = _region(layout, cell, PSD) + _region(layout, cell, NSD) + _region(layout, cell, SALBLOCK)
        body = (_region(layout, cell, POLY_RES) & _region(layout, cell, RES)) - excluded
        return body, poly.interacting(body) - body
    if device == "rppd":
        body = (_region(layout, cell, POLY_RES) & _region(layout, cell, EXTBLOCK) & _region(layout, cell, PSD)
                & _region(layout, cell, SALBLOCK)) - _region(layout, cell, NSD)
        body = body.interacting(poly)
        return body, poly.interacting(body) - body
    return _region(layout, cell, MIM), db.Region()


def _size(polygon: db.Polygon, ends: db.Region, device: str) -> tuple[int, int] | None:
    """W and L of one gate, body or plate, or None where the shape gives no single pair."""
    if not polygon.is_box():
        return None
    box = polygon.bbox()
    if device == "cap_cmim":
        return box.width(), box.height()

    def touched(edge: db.Box) -> bool:
        return not (ends & db.Region(edge)).is_empty()

    along_x = (touched(db.Box(box.left - 1, box.bottom, box.left, box.top))
               or touched(db.Box(box.right, box.bottom, box.right + 1, box.top)))
    along_y = (touched(db.Box(box.left, box.bottom - 1, box.right, box.bottom))
               or touched(db.Box(box.left, box.top, box.right, box.top + 1)))
    if along_x == along_y:
        return None
    return (box.height(), box.width()) if along_x else (box.width(), box.height())


def _devices_in_ring(layout: db.Layout, cell: db.Cell, ring: db.Polygon, devices: list[Device]) -> tuple[list[str], str]:
    return _devices_within(layout, cell, _hull(ring) - db.Region(ring), devices, "the guard ring")


def _devices_within(layout: db.Layout, cell: db.Cell, within: db.Region, devices: list[Device],
                    bound: str) -> tuple[list[str], str]:
    dbu = layout.dbu
    name = cell.name
    tolerance = int(round(DEVICE_TOLERANCE_UM / dbu))

    failures = []
    found = []
    for device in devices:
        unit = UNITS[device.device][0]
        label = f"the record's {device.part} ({device.device})"
        shapes, ends = _drawn(layout, cell, device.device)
        if shapes.is_empty():
            failures.append(f"{name}: no {unit} of {label} is drawn")
            continue
        inside = shapes.inside(within)
        outside = shapes - inside
        if not outside.is_empty():
            failures.append(f"{name}: {_counted(outside.count(), device.device)} of {label} near "
                            f"{_where(outside, dbu)} outside {bound}")
        if inside.count() != device.count:
            failures.append(f"{name}: {_counted(inside.count(), device.device)} of {label} inside {bound}, "
                            f"the record gives {device.count}")

        odd = []
        off = []
        for polygon in inside.each():
            size = _size(polygon, ends, device.device)
            if size is None:
                odd.append(polygon)
            elif abs(size[0] - device.width) >= tolerance or abs(size[1] - device.length) >= tolerance:
                off.append((polygon, size))
        if odd:
            shape = "is not a rectangle" if len(odd) == 1 else "are not rectangles"
            failures.append(f"{name}: {len(odd)} of {_counted(inside.count(), device.device)} of {label} {shape} "
                            "with ends on two opposite sides, so W and L are not measured, one near "
                            f"{_where(odd[0].bbox(), dbu)}")
        if off:
            polygon, (width, length) = off[0]
            verb = "is" if len(off) == 1 else "are"
            failures.append(f"{name}: {len(off)} of {_counted(inside.count(), device.device)} of {label} {verb} off "
                            f"the record's {device.width * dbu:.3f} by {device.length * dbu:.3f} um (W by L) by "
                            f"{DEVICE_TOLERANCE_UM} um or more, one is {width * dbu:.3f} by {length * dbu:.3f} um near "
                            f"{_where(polygon.bbox(), dbu)}")
        found.append(f"{_counted(inside.count(), device.device)} of {device.part}")
    return failures, ", ".join(found)


def check_ring(gds_path: str | Path, record: dict, cell_name: str, path: str = "cell") -> Result:
    tables = _record_table(record, path, cell_name, "guard ring")
    layout, cell = _read(gds_path, cell_name)
    dbu = layout.dbu
    name = cell.name
    recorded = _replica_devices(record, dbu) if cell_name == REPLICA else _record_devices(tables, path, dbu)

    activ = _region(layout, cell, ACTIV)
    poly = _region(layout, cell, GATPOLY)
    if activ.is_empty() or poly.is_empty():
        raise LayoutCheckError(f"{name}: no Activ ({ACTIV[0]}/{ACTIV[1]}) or no GatPoly ({GATPOLY[0]}/{GATPOLY[1]}), "
                               "so the devices are unknown")
    # ptap as the kit's LVS deck derives it
    ptap = ((activ & _region(layout, cell, PSD)) - _region(layout, cell, NWELL) - poly).merged()
    devices = ((activ - ptap) + poly).merged()
    if devices.is_empty():
        raise LayoutCheckError(f"{name}: no Activ or GatPoly apart from ptap, so the devices are unknown")

    # DIFFUSION RING
    rings = [polygon for polygon in ptap.each() if _encloses(polygon, devices)]
    if not rings:
        if ptap.is_empty():
            reason = f"no ptap diffusion (Activ {ACTIV[0]}/{ACTIV[1]} in pSD {PSD[0]}/{PSD[1]}, outside NWell)"
        elif not any(polygon.holes() for polygon in ptap.each()):
            reason = f"the ptap diffusion near {_where(ptap, dbu)} is open, with no loop"
        else:
            reason = "no ptap loop encloses every transistor and resistor (Activ and GatPoly)"
        return Result([f"{name}: has no closed guard ring: {reason}"], "")
    failures = []
    if len(rings) > 1:
        kind = RING_CELLS.get(cell_name, "termination")
        failures.append(f"{name}: {len(rings)} ptap rings around the devices, the record gives one for each {kind}")
    ring = rings[0]
    outer, diffusion = _ring_figures(ring)
    narrow = _narrow(ring, RING_DIFFUSION_MIN_UM, dbu)
    if not narrow.is_empty():
        failures.append(f"{name}: the guard ring's diffusion is {diffusion * dbu:.3f} um wide near "
                        f"{_where(narrow.bbox(), dbu)}, below the {RING_DIFFUSION_MIN_UM:.3f} um of one contact row")

    # RECORD DEVICES
    device_failures, inside = _devices_in_ring(layout, cell, ring, recorded)
    failures += device_failures

    # CONTACTS
    contacts = _region(layout, cell, CONT).inside(db.Region(ring))
    per_side = dict.fromkeys(SIDES, 0)
    for polygon in contacts.each():
        per_side[_side(outer, polygon.bbox().center())] += 1
    for side in SIDES:
        if per_side[side] == 0:
            failures.append(f"{name}: the guard ring has no contacts on its {side} side")
    if contacts.is_empty():
        return Result(failures, "")

    # METAL BAND
    metal1 = _region(layout, cell, METAL1.drawing)
    bare = contacts - metal1
    if not bare.is_empty():
        failures.append(f"{name}: guard ring contacts near {_where(bare, dbu)} have no Metal1 over them")
    band = metal1.interacting(contacts)
    band_width = 0
    if band.count() > 1:
        failures.append(f"{name}: the guard ring's contacts sit on {band.count()} separate Metal1 pieces, so its "
                        "metal band is not one closed loop")
    elif band.count() == 1:
        piece = next(iter(band.each()))
        if _encloses(piece, devices):
            band_width = _ring_figures(piece)[1]
            narrow = _narrow(piece, RING_STRAP_MIN_UM, dbu)
            if not narrow.is_empty():
                failures.append(f"{name}: the guard ring's Metal1 band is {band_width * dbu:.3f} um wide near "
                                f"{_where(narrow.bbox(), dbu)}, below the {RING_STRAP_MIN_UM:.3f} um of one Via1 row")
        else:
            failures.append(f"{name}: the guard ring's Metal1 band near {_where(band, dbu)} is open, not one closed "
                            "loop around the devices")

    # GROUND
    ground = Ground(layout, cell)
    failures += ground.failures
    if ground.nets and not band.is_empty():
        floating = ground.floating(METAL1.name, band)
        if not floating.is_empty():
            failures.append(f"{name}: the guard ring's Metal1 band near {_where(floating, dbu)} is not joined in "
                            f"metal to the {GROUND} label")

    sides = ", ".join(f"{per_side[side]} {side}" for side in SIDES)
    summary = (f"{name}: one ptap guard ring of {outer.width() * dbu:.3f} by {outer.height() * dbu:.3f} um around "
               f"{inside}, diffusion {diffusion * dbu:.3f} um wide (bound {RING_DIFFUSION_MIN_UM:.3f}) with "
               f"{contacts.count()} contacts ({sides}), Metal1 band {band_width * dbu:.3f} um wide (bound "
               f"{RING_STRAP_MIN_UM:.3f}) and closed, joined in metal to the {GROUND} label")
    return Result(failures, summary)


# DC BLOCK PLATES
def check_plates(gds_path: str | Path, record: dict, cell_name: str, path: str) -> Result:
    table = _record_table(record, path, cell_name, "MIM plates")
    if table.get("device") != "cap_cmim":
        raise LayoutCheckError(f"sizing record's {path}.device is {table.get('device')!r}, not 'cap_cmim', so the "
                               f"plates of {cell_name} are not checked")
    parent, part = path.rsplit(".", 1)
    layout, cell = _read(gds_path, cell_name)
    devices = _record_devices({part: table}, parent, layout.dbu)
    failures, found = _devices_within(layout, cell, db.Region(cell.bbox()), devices, "the cell")
    device = devices[0]
    dbu = layout.dbu
    summary = (f"{cell.name}: {found}, each {device.width * dbu:.3f} by {device.length * dbu:.3f} um (W by L) as "
               "the record gives")
    return Result(failures, summary)


# CHECK
def check(gds_path: str | Path, record: dict, cell_name: str) -> Result:
    """The shield check for a cell named after a spiral of the record, the ring check for the gain cell, the
    replica bias and the terminations, and the plate check for the DC blocks."""
    if cell_name in RING_CELLS:
        return check_ring(gds_path, record, cell_name)
    if cell_name in PASSIVES:
        path = PASSIVES[cell_name]
        if path.startswith("termination."):
            return check_ring(gds_path, record, cell_name, path)
        return check_plates(gds_path, record, cell_name, path)
    if cell_name.endswith("_spiral"):
        return check_shield(gds_path, record, cell_name)
    raise LayoutCheckError(f"{cell_name}: not a cell that this check knows, expected {GAIN_CELL}, {REPLICA}, "
                           f"{', '.join(PASSIVES)} or <key>_spiral for a [spiral.<key>] table of the sizing record")


# COMMAND LINE
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leopard-ladder layouts",
                                     description="check the spirals' ground shields, the guard rings of the "
                                                 "gain cell, the replica bias and the terminations, and the DC "
                                                 "blocks' plates in the built GDS files")
    parser.add_argument("gds", nargs="+", help="build/gds/CELL.gds, each holding the cell of its own name")
    parser.add_argument("--record", default=DEFAULT_RECORD)
    args = parser.parse_args(argv)

    try:
        record = record_module.load(args.record)
    except record_module.RecordError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 2

    status = 0
    for gds in args.gds:
        try:
            result = check(gds, record, Path(gds).stem)
        except LayoutCheckError as error:
            print(f"layout check: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            print(f"layout check: {gds}: failed to run ({type(error).__name__}: {error})", file=sys.stderr)
            status = 2
            continue
        for failure in result.failures:
            print(failure)
        if result.failures:
            status = max(status, 1)
        else:
            print(result.summary)
    return status


if __name__ == "__main__":
    sys.exit(main())
