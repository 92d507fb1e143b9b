"""The lumped model of a TopMetal2 spiral from the kit's layer stack and the coil's geometry."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants, optimize

from . import mutual, textfile
from .section import Substrate
from .stack import Spread, Stack, StackError

# CONSTANTS
MU0 = constants.mu_0
EPS0 = constants.epsilon_0

# Sze, "Physics of Semiconductor Devices", the appendix on the properties of
# Si, Ge and GaAs at 300 K
SILICON_PERMITTIVITY = 11.9

# Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for
# Planar Spiral Inductances", Table I (modified Wheeler) and Table II
# (current sheet)
WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.0, 0.19)}

SHAPES = tuple(WHEELER)
TURNS = (1, 10)                         # range of the closed forms here
RING_FORM_TURNS = mutual.RING_FORM_TURNS
CORNER_SQUARES = 0.56                   # a square corner of a strip
SKIN_CORNER_HZ = 8e9                    # corner of the skin ladder, the top of the band
PORT_BAND_UM = 2.0                      # pins below the IND edge in the Magic generator
CORNERS = ("minimum", "typical", "maximum")

# TopVia2 arrays as the generator and the kit's PCell fill a landing of the
# coil width: 0.9 um cuts at 1.06 um space, 0.5 um inside the landing
VIA_ENCLOSURE_UM = 0.5
VIA_SPACE_UM = 1.06
VIA_PITCH_UM = 1.96

LAYERS = ("TopMetal2", "TopMetal1")


class SpiralError(ValueError):
    """A coil geometry or a stack that the spiral model can't work from."""


def _number(where: str, value, lowest: float = 0.0, inclusive: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SpiralError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise SpiralError(f"{where}: {value} is not a finite number")
    if value < lowest or (value == lowest and not inclusive):
        raise SpiralError(f"{where}: {value} must be {'at least' if inclusive else 'above'} {lowest:g}")
    return float(value)


# GEOMETRY
@dataclass(frozen=True)
class Coil:
    """A planar spiral in um, with d the inner diameter as in the kit's inductor devices.

    For an octagon the diameters are taken across the flats.
    """

    shape: str
    turns: int
    width_um: float
    space_um: float
    inner_um: float
    lead_um: float = 0.0                # straight lead from the outline to each pin
    where: str = "spiral"

    def __post_init__(self) -> None:
        if self.shape not in SHAPES:
            raise SpiralError(f"{self.where}.shape: {self.shape!r} is not modelled, only square or octagon")
        turns = self.turns
        if isinstance(turns, bool) or not isinstance(turns, (int, np.integer)):
            raise SpiralError(f"{self.where}.turns: {turns!r} is not a whole number")
        if not TURNS[0] <= turns <= TURNS[1]:
            raise SpiralError(f"{self.where}.turns: {turns} is outside {TURNS[0]} to {TURNS[1]} turns")
        _number(f"{self.where}.width_um", self.width_um)
        _number(f"{self.where}.space_um", self.space_um)
        _number(f"{self.where}.lead_um", self.lead_um, inclusive=True)
        inner = self.inner_um
        if isinstance(inner, bool) or not isinstance(inner, (int, float, np.integer, np.floating)) \
                or not math.isfinite(inner):
            raise SpiralError(f"{self.where}.inner_um: {inner!r} is not a finite number")
        if inner < 0:
            raise SpiralError(f"{self.where}: the inner diameter of {inner:g} um is below zero, so "
                              f"{turns} turns do not fit inside {self.outer_um:g} um")

    @classmethod
    def from_outer(cls, shape: str, turns: int, width_um: float, space_um: float, outer_um: float,
                   lead_um: float = 0.0, where: str = "spiral") -> Coil:
        _number(f"{where}.outer_um", outer_um)
        for name, value in (("turns", turns), ("width_um", width_um), ("space_um", space_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise SpiralError(f"{where}.{name}: {value!r} is not a number")
        inner = outer_um - 2 * turns * width_um - 2 * (turns - 1) * space_um
        return cls(shape, turns, width_um, space_um, inner, lead_um, where)

    @classmethod
    def from_record(cls, record: dict, key: str = "line") -> Coil:
        where = f"spiral.{key}"
        try:
            table = record["spiral"][key]
        except (KeyError, TypeError):
            raise SpiralError(f"{where}: not in the sizing record") from None
        for name in ("shape", "turns", "width_um", "space_um", "outer_um", "lead_um"):
            if name not in table:
                raise SpiralError(f"{where}.{name}: missing field")
        return cls.from_outer(table["shape"], table["turns"], table["width_um"], table["space_um"],
                              table["outer_um"], table["lead_um"], where)

    @property
    def pitch_um(self) -> float:
        return self.width_um + self.space_um

    @property
    def outer_um(self) -> float:
        return self.inner_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.space_um

    @property
    def average_um(self) -> float:
        return (self.outer_um + self.inner_um) / 2

    @property
    def fill(self) -> float:
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    @property
    def footprint_um2(self) -> float:
        if self.shape == "square":
            return self.outer_um**2
        return 2 * (math.sqrt(2) - 1) * self.outer_um**2


# INDUCTANCE
def wheeler(coil: Coil) -> float:
    """H, the modified Wheeler expression of Mohan et al."""
    k1, k2 = WHEELER[coil.shape]
    return k1 * MU0 * coil.turns**2 * coil.average_um * 1e-6 / (1 + k2 * coil.fill)


def current_sheet(coil: Coil) -> float:
    """H, the current sheet expression of Mohan et al."""
    c1, c2, c3, c4 = CURRENT_SHEET[coil.shape]
    rho = coil.fill
    return MU0 * coil.turns**2 * coil.average_um * 1e-6 * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)


def straight_bar(length_um: float, width_um: float, thickness_um: float) -> float:
    """H, a straight bar of rectangular section on its own (Grover, "Inductance Calculations",
    the chapter on straight conductors), L = mu0 l / 2 pi (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)."""
    size = width_um + thickness_um
    return MU0 / (2 * math.pi) * length_um * 1e-6 * (math.log(2 * length_um / size) + 0.5 + 0.2235 * size / length_um)


# DRAWN PATH
@dataclass(frozen=True)
class DrawnPath:
    """The coil's conductors from pin to pin.

    Lengths run along the centreline from the outline, with the leads left
    out as the model file leaves them out. Areas are of the drawn metal,
    leads included.
    """

    length_um: dict[str, float]
    corners: dict[str, int]             # square corners on each layer
    via_arrays: int
    cuts: int                           # TopVia2 cuts in one array
    area_um2: dict[str, float]
    covered_um2: float                  # TopMetal2 over TopMetal1
    crossing_um2: float                 # the part of it away from the via landings


def cuts_per_array(width_um: float) -> int:
    side = math.floor((width_um - 2 * VIA_ENCLOSURE_UM + VIA_SPACE_UM) / VIA_PITCH_UM)
    if side < 1:
        raise SpiralError(f"width_um: {width_um} um holds no TopVia2 cut")
    return side * side


def _union(rectangles: list[tuple[float, float, float, float]], xs: np.ndarray, ys: np.ndarray) -> np.ndarray:
    covered = np.zeros((xs.size - 1, ys.size - 1), dtype=bool)
    for x1, y1, x2, y2 in rectangles:
        i1, i2 = np.searchsorted(xs, [x1, x2])
        j1, j2 = np.searchsorted(ys, [y1, y2])
        covered[i1:i2, j1:j2] = True
    return covered


def _areas(rectangles: dict[str, list]) -> tuple[dict[str, float], float]:
    """The area of each layer's union of rectangles and of their overlap, exact on a compressed grid."""
    every = [r for layer in rectangles.values() for r in layer]
    xs = np.unique(np.round([v for r in every for v in (r[0], r[2])], 6))
    ys = np.unique(np.round([v for r in every for v in (r[1], r[3])], 6))
    cell = np.outer(np.diff(xs), np.diff(ys))
    rounded = {layer: [tuple(round(v, 6) for v in r) for r in items] for layer, items in rectangles.items()}
    masks = {layer: _union(items, xs, ys) for layer, items in rounded.items()}
    areas = {layer: float((cell * mask).sum()) for layer, mask in masks.items()}
    return areas, float((cell * (masks["TopMetal2"] & masks["TopMetal1"])).sum())


def ring_form(coil: Coil) -> DrawnPath:
    """The square ring form as the Magic generator draws it, from the centreline of mutual.py."""
    low, high = RING_FORM_TURNS
    if not low <= coil.turns <= high:
        raise SpiralError(f"{coil.where}.turns: the ring form is drawn with {low} to {high} turns, not {coil.turns}")
    lead = coil.lead_um if coil.lead_um > 0 else coil.width_um
    try:
        geometry = mutual.Geometry("square", coil.turns, coil.width_um, coil.space_um, coil.outer_um, lead, coil.where)
    except mutual.MutualError as error:
        raise SpiralError(str(error)) from None
    segments = mutual.centreline(geometry)

    length = {layer: 0.0 for layer in LAYERS}
    corners = {layer: 0 for layer in LAYERS}
    arrays = 0
    for previous, segment in zip([None, *segments], segments):
        if segment.layer == "TopVia2":
            arrays += 1
            continue
        length[segment.layer] += segment.length_um
        if previous is not None and previous.layer == segment.layer:
            corners[segment.layer] += 1
    length["TopMetal2"] -= 2 * lead

    # drawn metal, each centreline piece with square ends, cut at the cell edge
    half = coil.outer_um / 2 + coil.lead_um
    h = coil.width_um / 2
    rectangles: dict[str, list] = {layer: [] for layer in LAYERS}
    for segment in segments:
        if segment.layer == "TopVia2":
            continue
        (x1, y1, _), (x2, y2, _) = segment.start, segment.end
        box = (max(min(x1, x2) - h, -half), max(min(y1, y2) - h, -half),
               min(max(x1, x2) + h, half), min(max(y1, y2) + h, half))
        if box[0] < box[2] and box[1] < box[3]:
            rectangles[segment.layer].append(box)
    areas, covered = _areas(rectangles)
    landings = arrays * coil.width_um**2
    return DrawnPath(length, corners, arrays, cuts_per_array(coil.width_um), areas, covered, covered - landings)


def octagon_form(coil: Coil) -> DrawnPath:
    """A symmetric octagonal coil of concentric turns, as the kit's PCells draw it.

    Each turn is taken as a closed octagon on its centreline, and each of
    the n - 1 crossings as a TopMetal1 bridge of sqrt(2) pitches between
    two via arrays, under a TopMetal2 bridge of the same length. The 135
    degree bends count along the centreline, and the leads are left out of
    the length.
    """
    side = math.tan(math.pi / 8)
    perimeter = sum(8 * side * (coil.inner_um + coil.width_um + 2 * k * coil.pitch_um) for k in range(coil.turns))
    bridge = (coil.turns - 1) * math.sqrt(2) * coil.pitch_um
    length = {"TopMetal2": perimeter - bridge, "TopMetal1": bridge}
    arrays = 2 * (coil.turns - 1)
    width = coil.width_um
    area = {"TopMetal2": width * (length["TopMetal2"] + 2 * coil.lead_um), "TopMetal1": width * bridge}
    landings = arrays * width**2
    crossing = (coil.turns - 1) * width**2
    return DrawnPath(length, {layer: 0 for layer in LAYERS}, arrays, cuts_per_array(width), area,
                crossing + landings, crossing)


def drawn_path(coil: Coil) -> DrawnPath:
    return ring_form(coil) if coil.shape == "square" else octagon_form(coil)


# SKIN EFFECT
def skin_depth_um(sheet_ohm: float, thickness_um: float, frequency: float) -> float:
    resistivity = sheet_ohm * thickness_um * 1e-6
    return math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6


def skin_factor(sheet_ohm: float, thickness_um: float, frequency: float) -> float:
    """R(f) / Rdc of a strip conducting in a skin layer under its surface (Yue and Wong)."""
    ratio = thickness_um / skin_depth_um(sheet_ohm, thickness_um, frequency)
    return ratio / (1 - math.exp(-ratio))


def skin_ladder(added_ohm: float, internal_h: float, corner_hz: float) -> tuple[float, float]:
    """ohm and H, Rx and Lx of the ladder Rx || Lx with its corner at corner_hz.

    Lx is 2 dR / (2 pi corner_hz), so that the ladder adds dR at its corner,
    but at most the conductor's internal inductance, because the skin effect
    can't take more than that out of the coil. An Rx || Lx ladder adds at
    most pi f Lx at any f whatever Rx is, so where the bound holds Lx the
    ladder adds only pi corner_hz Lx at its corner, less than dR.
    """
    added = _number("skin ladder dR", added_ohm, inclusive=True)
    internal = _number("skin ladder internal inductance", internal_h)
    omega = 2 * math.pi * _number("skin ladder corner", corner_hz)
    inductance = min(2 * added / omega, internal)
    return omega * inductance, inductance


# MODEL
@dataclass(frozen=True)
class Model:
    coil: Coil
    path: DrawnPath
    inductance: float                   # H, modified Wheeler
    inductance_sheet: float             # H, current sheet form, for comparison
    sheet: dict[str, Spread]            # ohm per square
    thickness_um: dict[str, float]
    via_ohm: float                      # per cut
    via_spread: Spread | None
    oxide_shield: float                 # F, to the Metal1 shield
    oxide_substrate: float              # F, to the substrate without a shield
    substrate_capacitance: float        # F
    substrate_resistance: Spread        # ohm
    crossing: float                     # F, jumpers under the coil
    skin_hz: float = SKIN_CORNER_HZ

    # SERIES BRANCH
    def squares(self, layer: str) -> float:
        return self.path.length_um[layer] / self.coil.width_um - (1 - CORNER_SQUARES) * self.path.corners[layer]

    def _sheet(self, layer: str, corner: str) -> float:
        if corner not in CORNERS:
            raise SpiralError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
        return getattr(self.sheet[layer], corner)

    def metal_resistance(self, layer: str, corner: str = "typical") -> float:
        return self._sheet(layer, corner) * self.squares(layer)

    def via_resistance(self) -> float:
        """ohm, every TopVia2 array at its typical resistance per cut."""
        return self.path.via_arrays * self.via_ohm / self.path.cuts

    def dc_resistance(self, corner: str = "typical") -> float:
        return sum(self.metal_resistance(layer, corner) for layer in LAYERS) + self.via_resistance()

    def skin_resistance(self, corner: str = "typical") -> float:
        """ohm, the skin effect's dR at the ladder's corner."""
        return sum((skin_factor(self._sheet(layer, corner), self.thickness_um[layer], self.skin_hz) - 1)
                   * self.metal_resistance(layer, corner) for layer in LAYERS)

    def internal_inductance(self) -> float:
        """H, mu0 l / 8 pi of a round wire over the drawn path, the most that the skin effect can remove."""
        return MU0 * sum(self.path.length_um.values()) * 1e-6 / (8 * math.pi)

    def skin_ladder(self, corner: str = "typical") -> tuple[float, float]:
        """Rx and Lx of the ladder Rx || Lx, from skin_ladder() at the skin corner."""
        return skin_ladder(self.skin_resistance(corner), self.internal_inductance(), self.skin_hz)

    def series(self, frequency, corner: str = "typical") -> np.ndarray:
        """ohm, Z of the series branch, Rdc + (Rx || j w Lx) + j w (L - Lx)."""
        omega = 2 * np.pi * _frequencies(frequency)
        rx, lx = self.skin_ladder(corner)
        ladder = rx * 1j * omega * lx / (rx + 1j * omega * lx)
        return self.dc_resistance(corner) + ladder + 1j * omega * (self.inductance - lx)

    # ONE PORT
    def impedance(self, frequency, corner: str = "typical", end: Substrate | None = None) -> np.ndarray:
        """ohm, seen at LA with LB grounded: the series branch, the crossing across it and the end's branch at LA."""
        grid = _frequencies(frequency)
        omega = 2 * np.pi * grid
        admittance = 1 / self.series(grid, corner) + 1j * omega * self.crossing
        if end is not None:
            admittance = admittance + end_admittance(end, omega)
        return 1 / admittance

    def quality(self, frequency, corner: str = "typical", end: Substrate | None = None) -> np.ndarray:
        z = self.impedance(frequency, corner, end)
        return z.imag / z.real

    def self_resonance(self, corner: str = "typical", end: Substrate | None = None) -> float:
        """Hz, the lowest frequency at which the one port's reactance changes sign."""
        grid = np.geomspace(1e8, 2e12, 400)
        reactance = self.impedance(grid, corner, end).imag
        turns = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
        if turns.size == 0:
            raise SpiralError("self resonance: the reactance stays inductive up to 2 THz")
        k = int(turns[0])
        return float(optimize.brentq(lambda f: float(self.impedance(f, corner, end).imag[0]), grid[k], grid[k + 1],
                                     xtol=1e3))

    # ENDS
    def ends(self, shielded: bool = True, corner: str = "typical") -> tuple[Substrate, Substrate]:
        """The line model's branch at each end of the spiral, each taking half of the coil.

        Over the shield it is half the oxide capacitance to the shield. Without
        one it is half the oxide capacitance to the substrate, in series with
        half the substrate's capacitance and twice its resistance, as in the
        model of Yue and Wong.
        """
        if shielded:
            branch = Substrate(self.oxide_shield / 2)
        else:
            if corner not in CORNERS:
                raise SpiralError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
            branch = Substrate(self.oxide_substrate / 2, self.substrate_capacitance / 2,
                               2 * getattr(self.substrate_resistance, corner))
        return branch, branch


def end_admittance(end: Substrate, omega: np.ndarray) -> np.ndarray:
    if end.shielded:
        return 1j * omega * end.oxide
    substrate = 1 / end.resistance + 1j * omega * end.capacitance
    return 1 / (1 / (1j * omega * end.oxide) + 1 / substrate)


def _frequencies(frequency) -> np.ndarray:
    grid = np.atleast_1d(np.asarray(frequency, dtype=float))
    if grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid)) or np.any(grid <= 0):
        raise SpiralError("frequency: must be one or more finite values above zero")
    return grid


# CAPACITANCES
def oxide_capacitance(path: DrawnPath, stack: Stack, under: str | None) -> float:
    """F, parallel plates from the coil to a conductor (the shield's Metal1) or to the substrate.

    TopMetal2 over a jumper does not see the plate there, and the fringe
    field is left out.
    """
    top = (path.area_um2["TopMetal2"] - path.covered_um2) / stack.below("TopMetal2", under)
    bottom = path.area_um2["TopMetal1"] / stack.below("TopMetal1", under)
    return EPS0 * (top + bottom) * 1e-6


def crossing_capacitance(area_um2: float, stack: Stack) -> float:
    """F, the jumpers under the coil through the dielectric between TopMetal1 and TopMetal2."""
    distance = stack.plate_distance(stack.conductor("TopMetal2").bottom_um, stack.conductor("TopMetal1").top_um)
    return EPS0 * area_um2 / distance * 1e-6


def substrate_branch(coil: Coil, resistivity_ohm_cm: float) -> tuple[float, float]:
    """F and ohm of the substrate under the coil, with its return far away.

    The footprint is taken as a disc of the same area on a half space of
    silicon. Its spreading resistance is rho / 4 r, and the capacitance of
    the same field is e_si rho / R = 4 e_si r. Yue and Wong fit their
    substrate's C and R per unit area to measurements, so this is an
    estimate of the same branch.
    """
    radius = math.sqrt(coil.footprint_um2 / math.pi) * 1e-6
    resistivity = resistivity_ohm_cm * 1e-2
    return 4 * EPS0 * SILICON_PERMITTIVITY * radius, resistivity / (4 * radius)


def model(coil: Coil, stack: Stack) -> Model:
    if not isinstance(coil, Coil):
        raise SpiralError(f"coil: {coil!r} is not a Coil")
    if not isinstance(stack, Stack):
        raise SpiralError(f"stack: {stack!r} is not a Stack")
    try:
        top = stack.conductor("TopMetal2")
        jumper = stack.conductor("TopMetal1")
        via = stack.via("TopVia2")
        if coil.width_um < top.min_width_um:
            raise SpiralError(f"{coil.where}.width_um: {coil.width_um:g} um is below TopMetal2's minimum width of "
                              f"{top.min_width_um:g} um in the kit's ITF stack")
        if coil.space_um < top.min_space_um:
            raise SpiralError(f"{coil.where}.space_um: {coil.space_um:g} um is below TopMetal2's minimum space of "
                              f"{top.min_space_um:g} um in the kit's ITF stack")
        for conductor in (top, jumper):
            if conductor.sheet is None:
                raise SpiralError(f"stack: {conductor.name} has no sheet resistance spread")
        path = drawn_path(coil)
        capacitance, resistance = substrate_branch(coil, stack.substrate_ohm_cm.typical)
        resistances = Spread(*(resistance * value / stack.substrate_ohm_cm.typical
                               for value in (stack.substrate_ohm_cm.minimum, stack.substrate_ohm_cm.typical,
                                             stack.substrate_ohm_cm.maximum)))
        return Model(
            coil=coil,
            path=path,
            inductance=wheeler(coil),
            inductance_sheet=current_sheet(coil),
            sheet={"TopMetal2": top.sheet, "TopMetal1": jumper.sheet},
            thickness_um={"TopMetal2": top.thickness_um, "TopMetal1": jumper.thickness_um},
            via_ohm=via.resistance_ohm,
            via_spread=via.resistance,
            oxide_shield=oxide_capacitance(path, stack, "Metal1"),
            oxide_substrate=oxide_capacitance(path, stack, None),
            substrate_capacitance=capacitance,
            substrate_resistance=resistances,
            crossing=crossing_capacitance(path.crossing_um2, stack),
        )
    except StackError as error:
        raise SpiralError(str(error)) from None


# MODEL FILE
PLACEHOLDER = re.compile(r"@([a-z0-9_]+)@")
SPICE_CORNERS = {"res_bcs": "minimum", "res_typ": "typical", "res_wcs": "maximum"}


def _spice(value: float) -> str:
    return format(float(value), ".9g")


def _fixed(value: float, digits: int) -> str:
    return f"{value:.{digits}f}"


def _pieces(stack: Stack, upper: float, lower: float) -> str:
    return " + ".join(f"{part:g}" for _, part in sorted(stack.between(upper, lower), key=lambda item: item[0].bottom_um))


def subcircuit_path(coil: Coil, path: DrawnPath) -> tuple[float, float, float]:
    """um, the rings, TopMetal2 and TopMetal1 lengths as the model file's subcircuit counts them,
    held to the drawn path together with the jumpers' corners."""
    n, w, p = coil.turns, coil.width_um, coil.pitch_um
    spread = (n - 1) ** 2 // 4
    rings = 4 * n * coil.average_um - (n + spread + 1) * p
    length_tm2 = rings + (n - 1) * p + w
    length_tm1 = p * (spread + 1) + 2 * (n - 1) * p
    for name, formula, drawn in (("TopMetal2 length", length_tm2, path.length_um["TopMetal2"]),
                                 ("TopMetal1 length", length_tm1, path.length_um["TopMetal1"])):
        if not math.isclose(formula, drawn, rel_tol=1e-9):
            raise SpiralError(f"model file: the subcircuit's {name} of {formula:g} um is not the drawn "
                              f"path's {drawn:g} um ({coil.where}, {n} turns)")
    corners = {"TopMetal2": 4 * n + 2, "TopMetal1": n + n % 2}
    for layer, count in corners.items():
        if path.corners[layer] != count:
            raise SpiralError(f"model file: the subcircuit counts {count} {layer} corners, the drawn path has "
                              f"{path.corners[layer]} ({coil.where}, {n} turns)")
    return rings, length_tm2, length_tm1


def model_values(stack: Stack, record: dict) -> dict[str, str]:
    """The numbers that the model file's template names, for the record's line spiral."""
    coil = Coil.from_record(record)
    if coil.shape != "square":
        raise SpiralError(f"{coil.where}.shape: the model file holds the square ring form, not {coil.shape}")
    line = model(coil, stack)
    path = line.path
    n, w, s, p = coil.turns, coil.width_um, coil.space_um, coil.pitch_um
    top, jumper, shield = stack.conductor("TopMetal2"), stack.conductor("TopMetal1"), stack.conductor("Metal1")
    spread = (n - 1) ** 2 // 4

    rings, length_tm2, length_tm1 = subcircuit_path(coil, path)

    rsil = stack.rsh_rsil
    sheet = {layer: line.sheet[layer] for layer in LAYERS}
    gap_top, gap_bottom = top.bottom_um, jumper.top_um
    gap_um = gap_top - gap_bottom
    gap_er = gap_um / stack.plate_distance(gap_top, gap_bottom)
    depth = {layer: stack.conductor(layer).bottom_um - shield.top_um for layer in LAYERS}
    depth_er = {layer: depth[layer] / stack.below(layer, "Metal1") for layer in LAYERS}

    delta = {layer: skin_depth_um(sheet[layer].typical, line.thickness_um[layer], line.skin_hz) for layer in LAYERS}
    factor = {layer: skin_factor(sheet[layer].typical, line.thickness_um[layer], line.skin_hz) for layer in LAYERS}
    added = {layer: (factor[layer] - 1) * line.metal_resistance(layer) for layer in LAYERS}
    rx, lx = line.skin_ladder()
    ratio = (7e9 / line.skin_hz) ** 2
    at_one, at_five, at_seven = line.series([1e9, 5e9, 7e9])
    exit_lead = (n - 1) * p + w / 2
    open_tm2 = path.area_um2["TopMetal2"] - path.covered_um2
    cox = {layer: EPS0 * depth_er[layer] * area / depth[layer] * 1e-6 * 1e15
           for layer, area in (("TopMetal2", open_tm2), ("TopMetal1", path.area_um2["TopMetal1"]))}
    lead_inside = coil.lead_um - PORT_BAND_UM
    via = line.via_spread
    feed_coil = Coil.from_record(record, "feed")
    if feed_coil.shape != "square":
        raise SpiralError(f"{feed_coil.where}.shape: the model file holds the square ring form, not {feed_coil.shape}")
    feed = model(feed_coil, stack)
    _, feed_tm2, feed_tm1 = subcircuit_path(feed_coil, feed.path)

    values = {
        "spec_title": stack.specification,
        # figures of the line spiral
        "turns": f"{n}", "turns_less": f"{n - 1}", "width": f"{w:g}", "space": f"{s:g}",
        "outer": f"{coil.outer_um:g}", "pitch": f"{p:g}", "inner": f"{coil.inner_um:g}",
        "average": f"{coil.average_um:g}",
        "fill": f"{coil.outer_um - coil.inner_um:g}/{coil.outer_um + coil.inner_um:g} = {coil.fill:.3f}",
        "l_wheeler": _fixed(line.inductance * 1e9, 3), "l_sheet": _fixed(line.inductance_sheet * 1e9, 3),
        "exit_lead": f"{exit_lead:g}",
        "exit_lead_nh": _fixed(straight_bar(exit_lead, w, top.thickness_um) * 1e9, 2),
        "lead": f"{coil.lead_um:g}", "lead_inside": f"{lead_inside:g}",
        "lead_squares": f"{lead_inside / w:.3g}",
        "lead_ohm": _fixed(2 * lead_inside / w * sheet["TopMetal2"].typical, 2),
        "ring_sum": f"{4 * n * coil.average_um:g}", "ring_gap": f"{(n + spread + 1) * p:g}", "rings": f"{rings:g}",
        "half_width": f"{w / 2:g}", "length_tm2": f"{length_tm2:g}", "length_tm1": f"{length_tm1:g}",
        "corners_tm2": f"{path.corners['TopMetal2']}", "corners_tm1": f"{path.corners['TopMetal1']}",
        "squares_tm2": _fixed(line.squares("TopMetal2"), 2), "squares_tm1": _fixed(line.squares("TopMetal1"), 2),
        "arrays": f"{path.via_arrays}", "cuts_side": f"{math.isqrt(path.cuts)}",
        "via_ohm": _fixed(line.via_resistance(), 3),
        "r_tm2": _fixed(line.metal_resistance("TopMetal2"), 3), "r_tm1": _fixed(line.metal_resistance("TopMetal1"), 3),
        "r_dc": _fixed(line.dc_resistance(), 2),
        "via_min": f"{via.minimum:g}" if via else "no", "via_max": f"{via.maximum:g}" if via else "no",
        "t_tm2": f"{top.thickness_um:g}", "t_tm1": f"{jumper.thickness_um:g}",
        "fskin_ghz": f"{line.skin_hz / 1e9:g}",
        "delta_tm2": _fixed(delta["TopMetal2"], 2), "delta_tm1": _fixed(delta["TopMetal1"], 2),
        "skin_tm2": _fixed(factor["TopMetal2"], 2), "skin_tm1": _fixed(factor["TopMetal1"], 2),
        "dr_tm2": _fixed(added["TopMetal2"], 2), "dr_tm1": _fixed(added["TopMetal1"], 2),
        "dr": _fixed(sum(added.values()), 2), "rx": _fixed(rx, 2), "lx": _fixed(lx * 1e9, 3),
        "lx_wanted": _fixed(2 * line.skin_resistance() / (2 * math.pi * line.skin_hz) * 1e9, 3),
        "length_total": f"{sum(path.length_um.values()):g}",
        "l_internal": _fixed(line.internal_inductance() * 1e9, 3), "ladder_dr": _fixed(rx / 2, 2),
        "lx_share": f"{lx / 2 / line.inductance * 100:.1f}",
        "ladder_7": _fixed(ratio / (1 + ratio), 3), "r_7": _fixed(at_seven.real, 2),
        "l_1": _fixed(at_one.imag / (2 * math.pi * 1e9) * 1e9, 3),
        "l_7": _fixed(at_seven.imag / (2 * math.pi * 7e9) * 1e9, 3),
        "l_5": _fixed(at_five.imag / (2 * math.pi * 5e9) * 1e9, 3), "r_5": _fixed(at_five.real, 3),
        "q_5": _fixed(at_five.imag / at_five.real, 2),
        "tm2_pieces": _pieces(stack, top.bottom_um, shield.top_um), "tm2_depth": f"{depth['TopMetal2']:.2f}",
        "tm1_pieces": _pieces(stack, jumper.bottom_um, shield.top_um), "tm1_depth": f"{depth['TopMetal1']:.2f}",
        "er_tm2": f"{depth_er['TopMetal2']:.3g}", "er_tm1": f"{depth_er['TopMetal1']:.3g}",
        "area_tm2": f"{path.area_um2['TopMetal2']:.0f}", "covered": f"{path.covered_um2:.0f}",
        "area_tm1": f"{path.area_um2['TopMetal1']:.0f}", "open_tm2": f"{open_tm2:.0f}",
        "cox_tm2": _fixed(cox["TopMetal2"], 1), "cox_tm1": _fixed(cox["TopMetal1"], 1),
        "cox": _fixed(line.oxide_shield * 1e15, 1),
        "h_gap": f"{gap_um:g}", "er_gap": f"{gap_er:.3g}",
        "cross_drawn": f"{path.crossing_um2:.0f}",
        "feed_turns": f"{feed_coil.turns}", "feed_width": f"{feed_coil.width_um:g}",
        "feed_space": f"{feed_coil.space_um:g}", "feed_outer": f"{feed_coil.outer_um:g}",
        "feed_inner": f"{feed_coil.inner_um:g}", "feed_length_tm2": f"{feed_tm2:g}", "feed_length_tm1": f"{feed_tm1:g}",
        "feed_l_wheeler": _fixed(feed.inductance * 1e9, 3), "feed_l_sheet": _fixed(feed.inductance_sheet * 1e9, 3),
        "feed_r_dc": _fixed(feed.dc_resistance(), 2),
        "rsil_typ": f"{rsil['res_typ']:g}", "rsil_wcs": f"{rsil['res_wcs']:g}", "rsil_bcs": f"{rsil['res_bcs']:g}",
        "tm2_min": f"{sheet['TopMetal2'].minimum * 1e3:g}", "tm2_typ": f"{sheet['TopMetal2'].typical * 1e3:g}",
        "tm2_max": f"{sheet['TopMetal2'].maximum * 1e3:g}",
        "tm1_min": f"{sheet['TopMetal1'].minimum * 1e3:g}", "tm1_typ": f"{sheet['TopMetal1'].typical * 1e3:g}",
        "tm1_max": f"{sheet['TopMetal1'].maximum * 1e3:g}",
        # subcircuit constants
        "mu0": _spice(MU0), "eps0": _spice(EPS0), "er_gap_spice": _spice(gap_er),
        "k1": _spice(WHEELER["square"][0]), "k2": _spice(WHEELER["square"][1]),
        "t_tm2_m": _spice(top.thickness_um * 1e-6), "t_tm1_m": _spice(jumper.thickness_um * 1e-6),
        "h_gap_m": _spice(gap_um * 1e-6), "r_cut": _spice(line.via_ohm),
        "corner_squares": _spice(CORNER_SQUARES), "fskin": _spice(line.skin_hz), "pi": _spice(math.pi),
        "via_enclosure": _spice(2 * VIA_ENCLOSURE_UM), "via_space": _spice(VIA_SPACE_UM),
        "via_pitch": _spice(VIA_PITCH_UM),
        "rsil_center": _spice(rsil["res_typ"]), "rsil_up": _spice(rsil["res_wcs"] - rsil["res_typ"]),
        "rsil_down": _spice(rsil["res_typ"] - rsil["res_bcs"]),
    }
    for layer, key in (("TopMetal2", "tm2"), ("TopMetal1", "tm1")):
        values[f"rs_{key}"] = _spice(sheet[layer].typical)
        values[f"rs_{key}_up"] = _spice(sheet[layer].maximum - sheet[layer].typical)
        values[f"rs_{key}_down"] = _spice(sheet[layer].typical - sheet[layer].minimum)
    values.update(ladder_values(stack, {"line": line, "feed": feed}))
    return values


def ladder_values(stack: Stack, models: dict[str, Model]) -> dict[str, str]:
    """The ladders of the record's coils for the model file, and the line coil's figures of its ladder."""
    from . import winding

    ladders = {key: winding.ladder(item, stack) for key, item in models.items()}
    line, ladder = models["line"], ladders["line"]
    top = stack.conductor("TopMetal2")

    # one block for each geometry, so that two equal coils are not laid in twice
    lines, keys, seen = [], [], {}
    for key, item in ladders.items():
        coil = item.model.coil
        shape = (coil.turns, coil.width_um, coil.space_um, coil.inner_um)
        if shape in seen:
            continue
        seen[shape] = key
        keys.append(key)
        lines.append(winding.condition(key, item.model))
    for key in keys:
        lines += ["", *winding.spice_block(key, ladders[key])]
    known = " + ".join(f"coil_{key}" for key in keys)
    lines += ["", "* any other geometry", f".if ({known} == 0)", "Cgeometry LA LB the_record_has_no_coil_of_this_geometry",
              ".endif"]
    return {
        "sections": f"{winding.SECTIONS}",
        "sidewall_um": f"{ladder.sidewall / winding._sidewall_per_um(line, stack):.0f}",
        "er_side": f"{top.thickness_um / stack.plate_distance(top.top_um, top.bottom_um):.3g}",
        "c_side": _fixed(ladder.sidewall * 1e15, 1),
        "c_dropped": _fixed(ladder.dropped * 1e15, 2),
        "c_cross": _fixed(line.crossing * 1e15, 2),
        "srf_ladder": _fixed(ladder.self_resonance() / 1e9, 2),
        "srf_pi": _fixed(line.self_resonance(end=line.ends()[0]) / 1e9, 2),
        "ladders": "\n".join(lines),
    }


def fill_model(template: str, stack: Stack, record: dict, sources: str) -> str:
    if "@generated@" not in template:
        raise SpiralError("model file template: no @generated@ notice")
    values = model_values(stack, record)
    values["generated"] = f"Generated by leopard-ladder spiral-model from {sources}. Do not edit."

    def value(match: re.Match) -> str:
        key = match.group(1)
        if key not in values:
            raise SpiralError(f"model file template: names @{key}@, which the tool does not compute")
        return values[key]

    return PLACEHOLDER.sub(value, template)


def write_model(stack_path: str, record_path: str, template_path: str, output: str) -> str:
    from . import record as record_module
    from . import stack as stack_module

    template = textfile.read(template_path, SpiralError, "the template")
    stack = stack_module.load(stack_path)
    record = record_module.load(record_path)
    text = fill_model(template, stack, record, f"{stack_path}, {record_path} and {template_path}")
    state = "written" if textfile.write(output, text) else "unchanged"
    return f"{output}: {state}, inductor2 from {stack_path} and the line and feed spirals of {record_path}\n"
