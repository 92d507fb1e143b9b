"""The ring-form coil as a ladder of sections along its winding, and a segmented second calculation of it."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import mutual, network
from .spiral import CORNER_SQUARES, CORNERS, EPS0, LAYERS, Model
from .stack import Stack

# CONSTANTS
# One inductor2 subcircuit serves every coil, and a SPICE subcircuit can't
# change its element count with nr_r, so every coil has this many sections.
SECTIONS = 8
SEGMENTED_PIECES = 200                  # pieces of the second calculation, before the splits at corners
NEAR_UM = 1e-6


class WindingError(ValueError):
    """A coil that the ladder can't be built for."""


# PIECES ALONG THE PATH
@dataclass(frozen=True)
class Piece:
    """A straight part of the centreline, placed along the winding by its metal length from LA (um)."""

    segment: mutual.Segment
    start_um: float
    end_um: float
    ends: tuple[bool, bool] = (True, True)     # whether each end is an end of the drawn segment

    @property
    def layer(self) -> str:
        return self.segment.layer

    @property
    def middle_um(self) -> float:
        return (self.start_um + self.end_um) / 2


def _outline_path(geometry: mutual.Geometry) -> list[mutual.Segment]:
    """The centreline from the outline to the outline, without the straight leads to the cell edge."""
    segments = mutual.centreline(geometry)
    lead = geometry.lead_um

    def shortened(segment: mutual.Segment, at_start: bool) -> mutual.Segment:
        start, end = np.array(segment.start), np.array(segment.end)
        step = (end - start) / segment.length_um * lead
        if at_start:
            start = start + step
        else:
            end = end - step
        return mutual.Segment(tuple(start), tuple(end), segment.width_um, segment.thickness_um, segment.layer)

    for index, at_start in ((0, True), (-1, False)):
        if segments[index].layer != "TopMetal2" or segments[index].length_um <= lead:
            raise WindingError(f"{geometry.where}: the lead of {lead:g} um is not a straight TopMetal2 end of the path")
        segments[index] = shortened(segments[index], at_start)
    return segments


def split(segments: list[mutual.Segment], cuts_um: np.ndarray) -> list[Piece]:
    """The segments cut at the given metal lengths from LA. A via has no metal length and stays whole."""
    pieces = []
    position = 0.0
    for segment in segments:
        if segment.layer == "TopVia2":
            pieces.append(Piece(segment, position, position))
            continue
        length = segment.length_um
        inside = [cut - position for cut in cuts_um if position + NEAR_UM < cut < position + length - NEAR_UM]
        start, end = np.array(segment.start), np.array(segment.end)
        marks = [0.0, *inside, length]
        for low, high in zip(marks, marks[1:]):
            a = start + (end - start) * low / length
            b = start + (end - start) * high / length
            pieces.append(Piece(mutual.Segment(tuple(a), tuple(b), segment.width_um, segment.thickness_um,
                                               segment.layer), position + low, position + high,
                                (low == 0.0, high == length)))
        position += length
    return pieces


def metal_length(segments: list[mutual.Segment]) -> float:
    return sum(s.length_um for s in segments if s.layer != "TopVia2")


def _corners(segments: list[mutual.Segment]) -> list[tuple[str, float]]:
    """Each square corner's layer and its place along the winding."""
    found = []
    position = 0.0
    for previous, segment in zip(segments, segments[1:]):
        if previous.layer != "TopVia2":
            position += previous.length_um
        if previous.layer == segment.layer and previous.layer != "TopVia2":
            found.append((segment.layer, position))
    return found


def _squares(pieces: list[Piece], path: list[mutual.Segment]) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Each piece's squares on each layer, a square corner counted as CORNER_SQUARES on the piece after it,
    and each piece's TopVia2 arrays."""
    squares = {layer: np.zeros(len(pieces)) for layer in LAYERS}
    vias = np.zeros(len(pieces))
    for k, piece in enumerate(pieces):
        if piece.layer == "TopVia2":
            vias[k] = 1.0
        else:
            squares[piece.layer][k] = (piece.end_um - piece.start_um) / piece.segment.width_um
    for layer, position in _corners(path):
        owner = next(k for k, p in enumerate(pieces) if p.layer == layer and p.start_um >= position - NEAR_UM)
        squares[layer][owner] -= 1 - CORNER_SQUARES
    return squares, vias


# CAPACITANCE BETWEEN PIECES
def _rectangle(piece: Piece) -> tuple[float, float, float, float]:
    """The drawn metal of a piece, squared off by half the width only at the drawn segment's own ends."""
    start, end = np.array(piece.segment.start[:2]), np.array(piece.segment.end[:2])
    half = piece.segment.width_um / 2
    direction = (end - start) / max(np.abs(end - start).max(), NEAR_UM)
    start = start - direction * half * piece.ends[0]
    end = end + direction * half * piece.ends[1]
    across = np.abs(direction[::-1]) * half
    low, high = np.minimum(start, end) - across, np.maximum(start, end) + across
    return (low[0], low[1], high[0], high[1])


def _distance(piece: Piece, x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """um, from points to the piece's centreline."""
    (x1, y1, _), (x2, y2, _) = piece.segment.start, piece.segment.end
    return np.hypot(np.clip(x, min(x1, x2), max(x1, x2)) - x, np.clip(y, min(y1, y2), max(y1, y2)) - y)


def _owners(pieces: list[tuple[int, Piece]], xs: np.ndarray, ys: np.ndarray) -> np.ndarray:
    """Each cell of the grid's owner among the pieces that cover it, the nearest centreline, or -1."""
    centre_x, centre_y = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
    owner = np.full((centre_x.size, centre_y.size), -1)
    nearest = np.full(owner.shape, np.inf)
    for index, piece in pieces:
        x1, y1, x2, y2 = _rectangle(piece)
        i1, i2 = np.searchsorted(xs, [x1 - NEAR_UM, x2 - NEAR_UM])
        j1, j2 = np.searchsorted(ys, [y1 - NEAR_UM, y2 - NEAR_UM])
        if i1 >= i2 or j1 >= j2:
            continue
        distance = _distance(piece, centre_x[i1:i2, None], centre_y[None, j1:j2])
        closer = distance < nearest[i1:i2, j1:j2]
        owner[i1:i2, j1:j2] = np.where(closer, index, owner[i1:i2, j1:j2])
        nearest[i1:i2, j1:j2] = np.where(closer, distance, nearest[i1:i2, j1:j2])
    return owner


def crossing_pairs(pieces: list[Piece]) -> list[tuple[int, int, float]]:
    """(TopMetal1 piece, TopMetal2 piece, um^2) of metal facing across the gap between the two layers.

    The drawn metal of each layer is taken once where pieces overlap, each
    part going to the piece of the nearest centreline, and the via
    landings, where the two layers are joined, are taken out.
    """
    bottom = [(index, p) for index, p in enumerate(pieces) if p.layer == "TopMetal1"]
    top = [(index, p) for index, p in enumerate(pieces) if p.layer == "TopMetal2"]
    if not bottom or not top:
        return []
    boxes = [_rectangle(p) for _, p in bottom + top]
    xs = np.unique(np.round([v for box in boxes for v in (box[0], box[2])], 6))
    ys = np.unique(np.round([v for box in boxes for v in (box[1], box[3])], 6))
    lower, upper = _owners(bottom, xs, ys), _owners(top, xs, ys)
    area = np.outer(np.diff(xs), np.diff(ys))

    centre_x, centre_y = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
    joined = np.zeros(area.shape, dtype=bool)
    for piece in pieces:
        if piece.layer == "TopVia2":
            x, y, _ = piece.segment.start
            half = piece.segment.width_um / 2
            joined |= (np.abs(centre_x - x)[:, None] < half) & (np.abs(centre_y - y)[None, :] < half)

    facing = (lower >= 0) & (upper >= 0) & ~joined
    totals: dict[tuple[int, int], float] = {}
    for i, j, value in zip(lower[facing], upper[facing], area[facing]):
        totals[(int(i), int(j))] = totals.get((int(i), int(j)), 0.0) + float(value)
    return [(i, j, value) for (i, j), value in sorted(totals.items())]


def sidewall_pairs(pieces: list[Piece], space_um: float) -> list[tuple[int, int, float]]:
    """(piece, piece, um) of TopMetal2 edges facing each other one space apart, neighbouring rings mostly."""
    top = [(index, p) for index, p in enumerate(pieces) if p.layer == "TopMetal2"]
    pairs = []
    for n, (i, first) in enumerate(top):
        a1, b1 = np.array(first.segment.start), np.array(first.segment.end)
        axis = int(np.argmax(np.abs(b1 - a1)))
        across = 1 - axis
        for j, second in top[n + 1:]:
            a2, b2 = np.array(second.segment.start), np.array(second.segment.end)
            if int(np.argmax(np.abs(b2 - a2))) != axis:
                continue
            gap = abs(a1[across] - a2[across]) - (first.segment.width_um + second.segment.width_um) / 2
            if abs(gap - space_um) > 1e-3:
                continue
            length = min(max(a1[axis], b1[axis]), max(a2[axis], b2[axis])) \
                - max(min(a1[axis], b1[axis]), min(a2[axis], b2[axis]))
            if length > NEAR_UM:
                pairs.append((i, j, length))
    return pairs


# LADDER
@dataclass(frozen=True)
class Ladder:
    """The coil from LA to LB as SECTIONS coupled series branches, with capacitance at the nodes between them.

    Section k runs from node k to node k + 1 (node 0 is LA, the last is LB)
    and holds its resistance along the drawn path, its part of the skin
    ladder (Rx || Lx) and its inductance outside that ladder. Every pair of
    sections is coupled by its mutual inductance from the filament sums, and
    the whole matrix is scaled so that it sums to the closed form. Each node
    has its capacitance to the shield, and the pairs hold the capacitance
    between the turns and between the jumpers and the rings above them.
    """

    squares: dict[str, np.ndarray]     # squares on each layer in each section
    via_arrays: np.ndarray              # TopVia2 arrays in each section
    partial: np.ndarray                 # H, the sections' inductance matrix, skin ladders included
    length_share: np.ndarray            # of the metal length, which shares out the skin ladder
    shield: np.ndarray                  # F, at each node
    pairs: tuple[tuple[int, int, float], ...]   # (node, node, F)
    model: Model
    dropped: float                      # F between turns that fell on one node and is left out
    sidewall: float                     # F between the side walls of neighbouring rings, before it is placed

    @property
    def sections(self) -> int:
        return self.partial.shape[0]

    @property
    def share(self) -> np.ndarray:
        """Each section's row of the inductance matrix over the whole, which shares out a coupling to another coil."""
        return self.partial.sum(axis=1) / self.partial.sum()

    def resistance(self, corner: str = "typical") -> np.ndarray:
        """ohm, each section's DC resistance."""
        if corner not in CORNERS:
            raise WindingError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
        metal = sum(getattr(self.model.sheet[layer], corner) * self.squares[layer] for layer in LAYERS)
        return metal + self.via_arrays * self.model.via_ohm / self.model.path.cuts

    def skin(self, corner: str = "typical") -> tuple[np.ndarray, np.ndarray]:
        """ohm and H, each section's Rx and Lx."""
        rx, lx = self.model.skin_ladder(corner)
        return rx * self.length_share, lx * self.length_share

    def inductance(self, corner: str = "typical") -> np.ndarray:
        """H, the sections' inductance matrix with each skin ladder's Lx taken off its own section."""
        return self.partial - np.diag(self.skin(corner)[1])

    def at(self, corner: str = "typical") -> network.Sections:
        """The ladder's elements at a metal corner, as the network solve takes them."""
        rx, lx = self.skin(corner)
        return network.Sections(self.resistance(corner), rx, lx, self.inductance(corner), self.shield, self.pairs)

    def admittance(self, frequency, corner: str = "typical") -> np.ndarray:
        """S, (points, 2, 2), the two-port from LA to LB with VSS as the common terminal."""
        return self.at(corner).admittance(np.atleast_1d(np.asarray(frequency, dtype=float)))

    def impedance(self, frequency, corner: str = "typical") -> np.ndarray:
        """ohm, seen at LA with LB grounded."""
        return 1 / self.admittance(frequency, corner)[:, 0, 0]

    def self_resonance(self, corner: str = "typical") -> float:
        return first_resonance(lambda f: self.impedance(f, corner))


def first_resonance(impedance, low: float = 1e8, high: float = 2e11, points: int = 800) -> float:
    """Hz, the lowest frequency where the reactance falls through zero."""
    grid = np.geomspace(low, high, points)
    reactance = impedance(grid).imag
    falls = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    if falls.size == 0:
        raise WindingError(f"self resonance: the reactance does not fall through zero below {high / 1e9:g} GHz")
    k = int(falls[0])
    return float(optimize.brentq(lambda f: float(impedance(np.array([f]))[0].imag), grid[k], grid[k + 1], xtol=1e3))


def geometry_of(model: Model) -> mutual.Geometry:
    coil = model.coil
    if coil.shape != "square":
        raise WindingError(f"{coil.where}.shape: the ladder follows the square ring form, not {coil.shape}")
    lead = coil.lead_um if coil.lead_um > 0 else coil.width_um
    try:
        return mutual.Geometry("square", coil.turns, coil.width_um, coil.space_um, coil.outer_um, lead, coil.where)
    except mutual.MutualError as error:
        raise WindingError(str(error)) from None


def _sidewall_per_um(model: Model, stack: Stack) -> float:
    """F per um of facing TopMetal2 edges one space apart, parallel plates through the stack's dielectric."""
    top = stack.conductor("TopMetal2")
    permittivity = top.thickness_um / stack.plate_distance(top.top_um, top.bottom_um)
    return EPS0 * permittivity * top.thickness_um / model.coil.space_um * 1e-6


def _shield_weights(pieces: list[Piece], stack: Stack) -> np.ndarray:
    """um^2 over um, each piece's metal area over its plate distance to the shield."""
    depth = {layer: stack.below(layer, "Metal1") for layer in LAYERS}
    return np.array([p.segment.width_um * (p.end_um - p.start_um) / depth[p.layer] if p.layer in depth else 0.0
                     for p in pieces])


def _spread(position: float, length: float, sections: int) -> list[tuple[int, float]]:
    """A place along the winding as two neighbouring nodes with linear weights."""
    x = min(max(position / length * sections, 0.0), sections)
    low = min(int(math.floor(x)), sections - 1)
    t = x - low
    return [(low, 1 - t), (low + 1, t)]


def capacitances(pieces: list[Piece], model: Model, stack: Stack) -> tuple[np.ndarray, list, list]:
    """F, each piece's capacitance to the shield, and the crossing and the side-wall pairs (piece, piece, F).

    The shield capacitance is shared out by each piece's metal area over its
    distance to the shield and scaled to the model's oxide capacitance, and
    the crossing capacitance likewise to the model's. The side walls of
    neighbouring rings face each other as parallel plates, with no fringe.
    """
    weights = _shield_weights(pieces, stack)
    shield = model.oxide_shield * weights / weights.sum()
    crossing = crossing_pairs(pieces)
    total = sum(area for _, _, area in crossing)
    crossings = [(i, j, model.crossing * area / total) for i, j, area in crossing] if total > 0 else []
    per_um = _sidewall_per_um(model, stack)
    sidewalls = [(i, j, per_um * length) for i, j, length in sidewall_pairs(pieces, model.coil.space_um)]
    return shield, crossings, sidewalls


def ladder(model: Model, stack: Stack, sections: int = SECTIONS) -> Ladder:
    """The ladder of ``model``'s coil, its sections of equal metal length."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise WindingError(f"sections: {sections!r} is not a whole number of at least 1")
    geometry = geometry_of(model)
    path = _outline_path(geometry)
    length = metal_length(path)
    bounds = np.linspace(0.0, length, sections + 1)
    coarse = split(path, bounds[1:-1])

    def section_of(position: float) -> int:
        return min(int(np.searchsorted(bounds, position + NEAR_UM, side="right") - 1), sections - 1)

    # SERIES BRANCHES
    owner = np.array([section_of(piece.middle_um) for piece in coarse])
    members = [[piece.segment for piece, k in zip(coarse, owner) if k == section] for section in range(sections)]
    piece_squares, piece_vias = _squares(coarse, path)
    squares = {layer: np.bincount(owner, piece_squares[layer], sections) for layer in LAYERS}
    via_arrays = np.bincount(owner, piece_vias, sections)
    for layer in LAYERS:
        if not math.isclose(squares[layer].sum(), model.squares(layer), rel_tol=1e-9):
            raise WindingError(f"{geometry.where}: the sections hold {squares[layer].sum():.6g} squares of {layer}, "
                               f"the drawn path {model.squares(layer):.6g}")

    partial = np.array([[mutual.filament_self(members[i]) if i == j else mutual.filament_mutual(members[i], members[j])
                         for j in range(sections)] for i in range(sections)])
    partial *= model.inductance / partial.sum()
    metal = np.array([piece.end_um - piece.start_um for piece in coarse])
    length_share = np.bincount(owner, metal, sections) / length

    # CAPACITANCE AT THE NODES
    fine = split(path, np.linspace(0.0, length, SEGMENTED_PIECES + 1)[1:-1])
    piece_shield, crossings, sidewalls = capacitances(fine, model, stack)
    piece_pairs = crossings + sidewalls
    shield = np.zeros(sections + 1)
    for piece, value in zip(fine, piece_shield):
        for node, weight in _spread(piece.middle_um, length, sections):
            shield[node] += value * weight
    matrix = np.zeros((sections + 1, sections + 1))
    dropped = 0.0
    for i, j, value in piece_pairs:
        for a, wa in _spread(fine[i].middle_um, length, sections):
            for b, wb in _spread(fine[j].middle_um, length, sections):
                part = value * wa * wb
                if a == b:
                    dropped += part
                else:
                    matrix[min(a, b), max(a, b)] += part
    pairs = tuple((a, b, float(matrix[a, b])) for a in range(sections + 1) for b in range(a + 1, sections + 1)
                  if matrix[a, b] > 0)

    result = Ladder(squares, via_arrays, partial, length_share, shield, pairs, model, dropped,
                    sum(value for _, _, value in sidewalls))
    if np.linalg.eigvalsh(result.inductance()).min() <= 0:
        raise WindingError(f"{geometry.where}: the sections' inductance matrix outside the skin ladders is not "
                           "positive definite")
    return result


# SEGMENTED SECOND CALCULATION
@dataclass(frozen=True)
class Segmented:
    """The coil cut into about SEGMENTED_PIECES straight pieces, as a second calculation of the ladder.

    Every pair of pieces keeps its own mutual inductance from the filament
    sums, scaled so that the whole equals the closed form as in the ladder,
    and each capacitance is split between the two ends of its own piece, so
    the two differ only in where the inductance and the capacitance sit.
    ``sidewall`` scales the capacitance between the rings' side walls, whose
    fringe is not known.
    """

    partial: np.ndarray                 # H, (pieces, pieces)
    resistance: dict[str, np.ndarray]   # ohm, each piece's at each metal corner
    length_share: np.ndarray            # of the metal length
    capacitance: np.ndarray             # F, (nodes, nodes), the nodal capacitance matrix
    model: Model

    def impedance(self, frequency, corner: str = "typical") -> np.ndarray:
        """ohm at LA with LB grounded."""
        grid = np.atleast_1d(np.asarray(frequency, dtype=float))
        count = self.partial.shape[0]
        incidence = np.zeros((count + 1, count))
        incidence[np.arange(count), np.arange(count)] = 1.0
        incidence[np.arange(count) + 1, np.arange(count)] = -1.0
        kept = incidence[:-1]
        rx, lx = self.model.skin_ladder(corner)
        metal = self.length_share > 0
        result = np.empty(grid.size, dtype=complex)
        for index, f in enumerate(grid):
            omega = 2 * math.pi * f
            skin = np.zeros(count, dtype=complex)
            skin[metal] = 1 / (1 / (rx * self.length_share[metal]) + 1 / (1j * omega * lx * self.length_share[metal]))
            branches = 1j * omega * self.partial + np.diag(self.resistance[corner] + skin
                                                           - 1j * omega * lx * self.length_share)
            nodal = kept @ np.linalg.solve(branches, kept.T) + 1j * omega * self.capacitance[:-1, :-1]
            source = np.zeros(count, dtype=complex)
            source[0] = 1.0
            result[index] = np.linalg.solve(nodal, source)[0]
        return result

    def self_resonance(self, corner: str = "typical") -> float:
        return first_resonance(lambda f: self.impedance(f, corner), low=1e9, high=1e11, points=120)


def segmented(model: Model, stack: Stack, sidewall: float = 1.0, pieces: int = SEGMENTED_PIECES) -> Segmented:
    geometry = geometry_of(model)
    path = _outline_path(geometry)
    length = metal_length(path)
    cut = split(path, np.linspace(0.0, length, pieces + 1)[1:-1])
    count = len(cut)

    # INDUCTANCE AND RESISTANCE OF EACH PIECE
    partial = mutual.partial_matrix([piece.segment for piece in cut])
    partial *= model.inductance / partial.sum()
    squares, vias = _squares(cut, path)
    resistance = {corner: sum(getattr(model.sheet[layer], corner) * squares[layer] for layer in LAYERS)
                  + vias * model.via_ohm / model.path.cuts for corner in CORNERS}
    length_share = np.array([(p.end_um - p.start_um) / length for p in cut])

    # CAPACITANCE AT THE PIECES' ENDS
    shield, crossings, sidewalls = capacitances(cut, model, stack)
    capacitance = np.zeros((count + 1, count + 1))
    for k, value in enumerate(shield):
        capacitance[k, k] += value / 2
        capacitance[k + 1, k + 1] += value / 2
    for i, j, value, scale in [(*pair, 1.0) for pair in crossings] + [(*pair, sidewall) for pair in sidewalls]:
        for a in (i, i + 1):
            for b in (j, j + 1):
                if a == b:
                    continue
                part = scale * value / 4
                capacitance[a, a] += part
                capacitance[b, b] += part
                capacitance[a, b] -= part
                capacitance[b, a] -= part
    return Segmented(partial, resistance, length_share, capacitance, model)


# MODEL FILE
def _number(value: float) -> str:
    return format(float(value), ".10g")


def condition(key: str, model: Model) -> str:
    """The .param that is 1 where the subcircuit's w, s, d and nr_r are this coil's, in um as the subcircuit has them."""
    coil = model.coil
    return (f".param coil_{key} = {{abs(turns - {coil.turns}) < 0.5 && abs(width - {_number(coil.width_um)}) < 1e-3"
            f" && abs(space - {_number(coil.space_um)}) < 1e-3 && abs(d_in - {_number(coil.inner_um)}) < 1e-3}}")


def spice_block(key: str, ladder: Ladder) -> list[str]:
    """The ladder's elements for the model file, inside an .if on the coil's geometry.

    The totals (l_total, r_tm2 and r_tm1 at the corner, r_skin and l_skin)
    are the subcircuit's own closed forms, and the sections' parts of them
    are this ladder's. The capacitors to the shield stand in a second .if,
    which a call with cshield=0 leaves out.
    """
    count = ladder.sections
    fraction = {layer: ladder.squares[layer] / ladder.squares[layer].sum() for layer in LAYERS}
    total = ladder.partial.sum()
    part = ladder.partial / total
    nodes = ["LA", *(f"n{k}" for k in range(1, count)), "LB"]
    coil = ladder.model.coil
    lines = [f"* {key} spiral: nr_r = {coil.turns}, w = {coil.width_um:g}, s = {coil.space_um:g}, "
             f"d = {coil.inner_um:g}, {count} sections",
             f".if (coil_{key})"]

    def main(k: int) -> str:
        return f"(l_total * {_number(part[k, k])} - l_skin * {_number(ladder.length_share[k])})"

    for k in range(count):
        a, b = f"{key}_a{k + 1}", f"{key}_b{k + 1}"
        lines += [
            f"R{key}{k + 1} {nodes[k]} {a} {{r_tm2 * {_number(fraction['TopMetal2'][k])} + r_tm1 * "
            f"{_number(fraction['TopMetal1'][k])} + {_number(ladder.via_arrays[k])} * r_cut / cuts}}",
            f"L{key}{k + 1} {a} {b} {{{main(k)}}}",
            f"R{key}_skin{k + 1} {b} {nodes[k + 1]} {{r_skin * {_number(ladder.length_share[k])}}}",
            f"L{key}_skin{k + 1} {b} {nodes[k + 1]} {{l_skin * {_number(ladder.length_share[k])}}}",
        ]
    for i in range(count):
        for j in range(i + 1, count):
            lines.append(f"K{key}{i + 1}_{j + 1} L{key}{i + 1} L{key}{j + 1} "
                         f"{{l_total * {_number(part[i, j])} / sqrt({main(i)} * {main(j)})}}")
    for a, b, value in ladder.pairs:
        lines.append(f"C{key}{a}_{b} {nodes[a]} {nodes[b]} {_number(value)}")
    lines.append(".endif")

    # capacitance to the shield, which an extracted netlist writes itself
    lines.append(f".if (coil_{key} && cshield > 0.5)")
    for k, value in enumerate(ladder.shield):
        lines.append(f"C{key}{k} {nodes[k]} VSS {_number(value)}")
    lines.append(".endif")
    return lines
