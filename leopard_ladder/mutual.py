"""Mutual and self inductance of the ring-form line spirals from their drawn geometry and placement."""

from __future__ import annotations

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .network import Coupling

# CONSTANTS
MU0_OVER_4PI = 1e-7                     # H/m
HENRY_PER_UM = MU0_OVER_4PI * 1e-6      # mu0 / 4 pi times one micrometre

# The layer thicknesses and the TopMetal1 to TopMetal2 distance are those of
# the SG13G2 process specification (Section 2.16, layer thicknesses), which
# the kit's ITF stack in sizing/stack.toml also gives. The jumpers' centreline lies
# 1.0 + 2.8 + 1.5 = 5.3 um below the rings' centreline.
TOP_METAL2_THICKNESS_UM = 3.0
TOP_METAL1_THICKNESS_UM = 2.0
TOP_METAL_GAP_UM = 2.8                  # TopMetal1 top to TopMetal2 bottom
JUMPER_DEPTH_UM = TOP_METAL1_THICKNESS_UM / 2 + TOP_METAL_GAP_UM + TOP_METAL2_THICKNESS_UM / 2

# Geometric mean distance of a rectangular cross-section from itself,
# 0.2235 (w + t), which is within 0.5% of the exact value for any ratio of
# the sides (Grover, "Inductance Calculations", the chapter on geometric
# mean distances).
SELF_GMD_FACTOR = 0.2235

PINS = ("LA", "LB")
RING_FORM_TURNS = (2, 8)                # drawn by the Magic generator
COIL_NAME = re.compile(r"(?:[gd][1-9][0-9]*|feed)")
COLLINEAR_UM = 1e-9                     # parallel filaments closer than this lie on one line


class MutualError(ValueError):
    """A coil geometry, placement or floorplan that the inductance sum cannot work from."""


def _number(where: str, value, positive: bool = True) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MutualError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise MutualError(f"{where}: {value} is not a finite number")
    if positive and value <= 0:
        raise MutualError(f"{where}: {value} must be above zero")
    return float(value)


# GEOMETRY
def ring_ends(turns: int, pitch: float) -> list[tuple[float, float | None]]:
    """Centres of each ring's left and right ends on its bottom side, from the outside in.

    The descent of jumper k lies c_k = k - (turns - 2) / 2 pitches from the
    axis. A ring's end lies one pitch from the axis, or over the descent of
    the jumper that lands on it where that lies further out (from 5 turns
    on), so that the two jumpers on one ring's ends stay a space apart. The
    outer ring's left end is the outer lead and the inner ring's right end
    is the exit lead on the axis (None).
    """
    def descent(k: int) -> float:
        return (k - (turns - 2) / 2) * pitch

    ends = []
    for k in range(turns):
        left = -pitch if k == 0 else min(-pitch, descent(k - 1))
        right = None if k == turns - 1 else max(pitch, descent(k))
        ends.append((left, right))
    return ends


@dataclass(frozen=True)
class Geometry:
    """The ring-form spiral as the Magic script draws it, in um."""

    shape: str
    turns: int
    width_um: float
    space_um: float
    outer_um: float
    lead_um: float
    where: str = "spiral.line"          # record table, for error messages

    def __post_init__(self) -> None:
        if self.shape != "square":
            raise MutualError(f"{self.where}.shape: {self.shape!r} coils are not modelled, only square ones")
        turns = self.turns
        if isinstance(turns, bool) or not isinstance(turns, (int, np.integer)):
            raise MutualError(f"{self.where}.turns: {turns!r} is not a whole number")
        low, high = RING_FORM_TURNS
        if not low <= turns <= high:
            raise MutualError(f"{self.where}.turns: the ring form is drawn with {low} to {high} turns, not {turns}")
        for name in ("width_um", "space_um", "outer_um", "lead_um"):
            _number(f"{self.where}.{name}", getattr(self, name))
        # Every opening lies inside the innermost ring's span, so that a
        # ray down the bottom side beside them crosses every ring.
        if self.ring(turns - 1) - self.width_um / 2 < self.reach + self.width_um:
            raise MutualError(f"{self.where}.outer_um: {turns} turns do not fit inside {self.outer_um} um")

    @classmethod
    def from_record(cls, record: dict, key: str = "line") -> Geometry:
        where = f"spiral.{key}"
        try:
            table = record["spiral"][key]
        except (KeyError, TypeError) as error:
            raise MutualError(f"{where}: not in the sizing record") from error
        fields = {}
        for name in ("shape", "turns", "width_um", "space_um", "outer_um", "lead_um"):
            if name not in table:
                raise MutualError(f"{where}.{name}: missing field")
            fields[name] = table[name]
        return cls(**fields, where=where)

    @property
    def pitch(self) -> float:
        return self.width_um + self.space_um

    def ring(self, k: int) -> float:
        """Centreline half-size of ring k, counted from the outside."""
        return self.outer_um / 2 - self.width_um / 2 - k * self.pitch

    def descent(self, k: int) -> float:
        """Centre of the descent of jumper k."""
        return (k - (self.turns - 2) / 2) * self.pitch

    @property
    def reach(self) -> float:
        """The furthest ring end from the axis, a landing's centre."""
        return max(abs(x) for k in range(self.turns) for x in self.landings(k) if x is not None)

    def landings(self, k: int) -> tuple[float, float | None]:
        """Centres of ring k's left and right ends on its bottom side, from ring_ends()."""
        return ring_ends(self.turns, self.pitch)[k]

    def enclosed_area_um2(self) -> float:
        """Sum of the areas that the rings' centrelines enclose."""
        return sum((2 * self.ring(k)) ** 2 for k in range(self.turns))


@dataclass(frozen=True)
class Segment:
    """A straight filament on the centreline, the current flowing from start to end (um)."""

    start: tuple[float, float, float]
    end: tuple[float, float, float]
    width_um: float
    thickness_um: float
    layer: str                          # TopMetal2, TopMetal1 or TopVia2

    @property
    def length_um(self) -> float:
        return math.dist(self.start, self.end)


def centreline(geometry: Geometry) -> list[Segment]:
    """The coil from LA to LB in its own frame, TopMetal2 at z = 0 and the jumpers below it.

    The leads run to the cell edge, where the pins sit. The path meets each
    via landing at its centre, as the lumped model counts it.
    """
    p = geometry.pitch
    depth = -JUMPER_DEPTH_UM
    edge = -(geometry.outer_um / 2 + geometry.lead_um)
    last = geometry.turns - 1

    # vertices from LA to LB
    points = [(-p, edge, 0.0), (-p, -geometry.ring(0), 0.0)]
    for k in range(geometry.turns):
        a = geometry.ring(k)
        points += [(-a, -a, 0.0), (-a, a, 0.0), (a, a, 0.0), (a, -a, 0.0)]
        if k == last:
            points += [(0.0, -a, 0.0), (0.0, edge, 0.0)]
            break
        inner = geometry.ring(k + 1)
        x = geometry.descent(k)
        right = geometry.landings(k)[1]
        left = geometry.landings(k + 1)[0]
        points += [(right, -a, 0.0), (right, -a, depth), (x, -a, depth), (x, -inner, depth),
                   (left, -inner, depth), (left, -inner, 0.0)]

    # straight pieces, with the zero-length ones of a descent on a landing dropped
    segments = []
    for start, end in zip(points, points[1:]):
        if start == end:
            continue
        if start[2] != end[2]:
            segments.append(Segment(start, end, geometry.width_um, geometry.width_um, "TopVia2"))
        elif start[2] == 0.0:
            segments.append(Segment(start, end, geometry.width_um, TOP_METAL2_THICKNESS_UM, "TopMetal2"))
        else:
            segments.append(Segment(start, end, geometry.width_um, TOP_METAL1_THICKNESS_UM, "TopMetal1"))
    return segments


# PLACEMENT
@dataclass(frozen=True)
class Placement:
    """A coil in the floorplan.

    The coil's own frame is mirrored first (x to -x, which reverses its
    winding sense), then rotated anticlockwise about its centre and moved to
    the centre. ``entry`` is the pin at the coil's first node in the network
    (g{k-1} for gk, d{k-1} for dk, the output node for feed), so the current
    of the network's branch enters there.
    """

    x_um: float
    y_um: float
    rotation: int = 0                   # degrees anticlockwise, a multiple of 90
    mirror: bool = False
    entry: str = "LA"

    def __post_init__(self) -> None:
        _number("placement.x_um", self.x_um, positive=False)
        _number("placement.y_um", self.y_um, positive=False)
        rotation = self.rotation
        if isinstance(rotation, bool) or not isinstance(rotation, (int, float, np.integer, np.floating)):
            raise MutualError(f"placement.rotation: {rotation!r} is not a number of degrees")
        if not math.isfinite(rotation) or rotation % 90 != 0:
            raise MutualError(f"placement.rotation: {rotation} degrees is not a multiple of 90")
        if not isinstance(self.mirror, bool):
            raise MutualError(f"placement.mirror: {self.mirror!r} is not True or False")
        if self.entry not in PINS:
            raise MutualError(f"placement.entry: {self.entry!r} is not LA or LB")

    def place(self, segments: list[Segment]) -> list[Segment]:
        """The segments in the floorplan's frame, in the direction of the network's current."""
        cosine, sine = ((1, 0), (0, 1), (-1, 0), (0, -1))[int(self.rotation // 90) % 4]
        flip = -1 if self.mirror else 1

        def moved(point: tuple[float, float, float]) -> tuple[float, float, float]:
            x, y, z = point
            x *= flip
            return (self.x_um + cosine * x - sine * y, self.y_um + sine * x + cosine * y, z)

        placed = [Segment(moved(s.start), moved(s.end), s.width_um, s.thickness_um, s.layer) for s in segments]
        if self.entry == "LB":
            placed = [Segment(s.end, s.start, s.width_um, s.thickness_um, s.layer) for s in reversed(placed)]
        return placed


# FILAMENT SUMS
@dataclass(frozen=True)
class _Filaments:
    axis: np.ndarray                    # 0, 1 or 2
    sign: np.ndarray                    # +1 along the axis, -1 against it
    low: np.ndarray                     # lower end along the axis, um
    length: np.ndarray                  # um
    position: np.ndarray                # (count, 3), the low end
    gmd: np.ndarray                     # um, of the cross-section from itself


def _filaments(segments: list[Segment]) -> _Filaments:
    if not segments:
        raise MutualError("segments: the path has no segments")
    start = np.array([s.start for s in segments], dtype=float)
    end = np.array([s.end for s in segments], dtype=float)
    step = end - start
    axis = np.argmax(np.abs(step), axis=1)
    rows = np.arange(len(segments))
    off_axis = np.abs(step).sum(axis=1) - np.abs(step[rows, axis])
    if np.any(off_axis > COLLINEAR_UM):
        raise MutualError("segments: a segment is not along x, y or z")
    along = step[rows, axis]
    low = np.minimum(start, end)
    gmd = SELF_GMD_FACTOR * np.array([s.width_um + s.thickness_um for s in segments])
    return _Filaments(axis, np.sign(along), low[rows, axis], np.abs(along), low, gmd)


def _primitive(u: np.ndarray, d: np.ndarray) -> np.ndarray:
    """u asinh(u / d) - sqrt(u^2 + d^2), whose second difference is the Neumann integral.

    For filaments on one line (d = 0) the term -|u| ln d is dropped, which
    cancels between the four ends when the filaments do not overlap.
    """
    spaced = d > COLLINEAR_UM
    safe = np.where(spaced, d, 1.0)
    magnitude = np.abs(u)
    with np.errstate(divide="ignore", invalid="ignore"):
        collinear = np.where(magnitude > 0, magnitude * np.log(2 * magnitude) - magnitude, 0.0)
    return np.where(spaced, u * np.arcsinh(u / safe) - np.hypot(u, safe), collinear)


def parallel_mutual(length_first: float, length_second: float, offset: float, distance: float) -> float:
    """Mutual inductance in H of two parallel filaments pointing the same way (lengths in um).

    The first runs from 0 to length_first along its line, the second from
    offset to offset + length_second along a parallel line at the given
    distance. Grover, "Inductance Calculations", Part I (circuits of
    straight filaments), the chapter on unequal parallel filaments with an
    offset along their length, gives it as the second difference
    M = mu0 / 4 pi [F(offset + m) - F(offset + m - l) - F(offset) + F(offset - l)]
    with F(u) = u asinh(u / d) - sqrt(u^2 + d^2).
    """
    for where, value in (("length_first", length_first), ("length_second", length_second)):
        _number(where, value)
    _number("offset", offset, positive=False)
    _number("distance", distance, positive=False)
    if distance < 0:
        raise MutualError(f"distance: {distance} must not be negative")
    overlap = min(length_first, offset + length_second) - max(0.0, offset)
    if distance <= COLLINEAR_UM and overlap > COLLINEAR_UM:
        raise MutualError("distance: the filaments lie on one line and overlap, so their mutual inductance is infinite")
    return float(_second_difference(np.float64(length_first), np.float64(length_second),
                                    np.float64(offset), np.float64(distance)) * HENRY_PER_UM)


def _second_difference(l, m, s, d):
    return (_primitive(s + m, d) - _primitive(s + m - l, d) - _primitive(s, d) + _primitive(s - l, d))


def _pair_blocks(first: _Filaments, second: _Filaments, itself: bool):
    """For each axis, the rows, the columns and the Neumann integrals (um) of the parallel pairs along it."""
    for axis in range(3):
        i = np.flatnonzero(first.axis == axis)
        j = np.flatnonzero(second.axis == axis)
        if i.size == 0 or j.size == 0:
            continue
        across = [k for k in range(3) if k != axis]
        gap = first.position[i][:, None, across] - second.position[j][None, :, across]
        distance = np.sqrt((gap**2).sum(axis=2))
        l = first.length[i][:, None]
        m = second.length[j][None, :]
        offset = second.low[j][None, :] - first.low[i][:, None]
        if itself:
            same = i[:, None] == j[None, :]
            distance = np.where(same, first.gmd[i][:, None], distance)
        overlap = np.minimum(l, offset + m) - np.maximum(0.0, offset)
        touching = (distance <= COLLINEAR_UM) & (overlap > COLLINEAR_UM)
        if np.any(touching):
            raise MutualError("segments: two filaments lie on one line and overlap, so the conductors touch")
        sign = first.sign[i][:, None] * second.sign[j][None, :]
        yield i, j, sign * _second_difference(l, m, offset, distance)


def _pair_sum(first: _Filaments, second: _Filaments, itself: bool) -> float:
    """Sum of the Neumann integral over every parallel pair, in H. Pairs at right angles add nothing."""
    total = 0.0
    for _, _, block in _pair_blocks(first, second, itself):
        total += float(block.sum())
    return total * HENRY_PER_UM


def partial_matrix(segments: list[Segment]) -> np.ndarray:
    """H, the partial inductance of every pair of the segments, each with itself at its cross-section's GMD."""
    filaments = _filaments(segments)
    matrix = np.zeros((len(segments), len(segments)))
    for i, j, block in _pair_blocks(filaments, filaments, itself=True):
        matrix[np.ix_(i, j)] = block * HENRY_PER_UM
    return matrix


def filament_mutual(first: list[Segment], second: list[Segment]) -> float:
    """The mutual inductance in H of two paths of straight filaments."""
    return _pair_sum(_filaments(first), _filaments(second), itself=False)


def filament_self(segments: list[Segment]) -> float:
    """The inductance in H of one path by the Greenhouse sum.

    Every segment meets itself at the geometric mean distance of its
    cross-section and every other parallel segment at its centreline
    distance.
    """
    filaments = _filaments(segments)
    return _pair_sum(filaments, filaments, itself=True)


@lru_cache(maxsize=16)
def self_inductance(geometry: Geometry) -> float:
    """The coil's inductance in H from LA to LB."""
    return filament_self(centreline(geometry))


def _check_apart(first: Placement, second: Placement, outer_first: float, outer_second: float,
                 names: tuple[str, str]) -> None:
    reach = (outer_first + outer_second) / 2
    if max(abs(first.x_um - second.x_um), abs(first.y_um - second.y_um)) < reach:
        raise MutualError(f"placement: coils {names[0]} at ({first.x_um}, {first.y_um}) um and {names[1]} at "
                          f"({second.x_um}, {second.y_um}) um overlap, their centres are closer than "
                          f"{reach} um (the outer size) in both x and y")


def mutual_inductance(first: Placement, second: Placement, geometry: Geometry,
                      second_geometry: Geometry | None = None) -> float:
    """The mutual inductance in H of two placed coils, signed by the network's current directions.

    Each path ends at its pins, one pitch apart, and the routing that joins
    them to the line is not in the sum. Closing each coil at its pins
    instead moves M by about 4% for neighbours 160 um apart in a row and by
    about 20% for facing rows 300 um apart, so far couplings hold only to
    that degree.
    """
    other = geometry if second_geometry is None else second_geometry
    for where, item, kind in (("first", first, Placement), ("second", second, Placement),
                              ("geometry", geometry, Geometry), ("second_geometry", other, Geometry)):
        if not isinstance(item, kind):
            raise MutualError(f"{where}: {item!r} is not a {kind.__name__}")
    _check_apart(first, second, geometry.outer_um, other.outer_um, ("first", "second"))
    return filament_mutual(first.place(centreline(geometry)), second.place(centreline(other)))


# FLOORPLAN
def couplings(placements: Mapping[str, Placement], geometry: Geometry | Mapping[str, Geometry],
              threshold: float) -> tuple[Coupling, ...]:
    """A Coupling for every pair of coils with |M| / sqrt(L1 L2) at or above the threshold.

    ``geometry`` is one geometry for every coil or one per coil name. The
    pairs come in the order of ``placements``.
    """
    _number("threshold", threshold, positive=False)
    if not 0 <= threshold < 1:
        raise MutualError(f"threshold: {threshold} must be at least 0 and below 1")
    if not isinstance(placements, Mapping):
        raise MutualError("placements: must map coil names to placements")

    names = list(placements)
    geometries = {}
    for name in names:
        if not isinstance(name, str) or not COIL_NAME.fullmatch(name):
            raise MutualError(f"placements: {name!r} is not a coil name (g1.., d1.. or feed)")
        if not isinstance(placements[name], Placement):
            raise MutualError(f"placements[{name!r}]: {placements[name]!r} is not a Placement")
        if isinstance(geometry, Geometry):
            geometries[name] = geometry
        elif isinstance(geometry, Mapping) and isinstance(geometry.get(name), Geometry):
            geometries[name] = geometry[name]
        else:
            raise MutualError(f"geometry: no Geometry for coil {name}")

    paths = {name: _filaments(placements[name].place(centreline(geometries[name]))) for name in names}
    found = []
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            _check_apart(placements[first], placements[second], geometries[first].outer_um,
                         geometries[second].outer_um, (first, second))
            mutual = _pair_sum(paths[first], paths[second], itself=False)
            factor = mutual / math.sqrt(self_inductance(geometries[first]) * self_inductance(geometries[second]))
            if abs(factor) >= threshold:
                found.append(Coupling(first, second, mutual))
    return tuple(found)
