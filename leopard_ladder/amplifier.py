"""The N-stage gain of a traveling wave amplifier from the closed forms of its two lines."""

from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np

from . import mutual, network
from .section import Propagation, Section, SectionError, frequency_grid, propagate

# Below this the geometric sum's closed form is replaced by its direct sum,
# to avoid 0/0 where the two lines have the same gamma.
EQUAL_LINES = 1e-9


@dataclass(frozen=True)
class StageGain:
    """The closed-form gain of N stages at each frequency point."""

    gate: Propagation
    drain: Propagation
    stages: int
    voltage: np.ndarray                 # V at the drain port over V at the gate port
    gain: np.ndarray                    # power gain, linear

    @property
    def gain_db(self) -> np.ndarray:
        return 10 * np.log10(self.gain)


def _stage_sum(gate: np.ndarray, drain: np.ndarray, stages: int) -> np.ndarray:
    """Sum over k = 1..N of exp(-(k - 1) gamma_g - (N - k) gamma_d)."""
    step_gate = np.exp(-gate)
    step_drain = np.exp(-drain)
    difference = step_gate - step_drain
    closed = np.zeros_like(gate)
    apart = np.abs(difference) > EQUAL_LINES * np.abs(step_drain)
    closed[apart] = (step_gate[apart] ** stages - step_drain[apart] ** stages) / difference[apart]
    if not np.all(apart):
        together = ~apart
        closed[together] = sum(
            np.exp(-(k - 1) * gate[together] - (stages - k) * drain[together]) for k in range(1, stages + 1)
        )
    return closed


def stage_gain(gate_section: Section, drain_section: Section, transconductance, stages: int,
               frequency) -> StageGain:
    """The gain of N stages between image-terminated gate and drain lines.

    Each line is N sections, every section half a spiral, the shunt node with
    the cell's tap, and half a spiral. Both ports are terminated in the
    line's image impedance Z_T. The gain is the power into the drain port's
    termination over the power into the gate line. The transconductance is
    the cell's Y21 and may be complex. It is the current into the cell's
    drain per volt at its gate, so it leaves the drain line and the voltage
    gain is inverted at low frequency. With equal beta and
    real image impedances it reduces to

        |gm|^2 Z_pi,g Z_pi,d / 4 * sinh^2(N (a_d - a_g) / 2) / sinh^2((a_d - a_g) / 2) * exp(-N (a_g + a_d)).
    """
    if isinstance(stages, bool) or not isinstance(stages, (int, np.integer)) or stages < 1:
        raise SectionError(f"stages: {stages!r} is not a whole number of at least 1")
    grid = frequency_grid(frequency)
    gm = np.asarray(transconductance, dtype=complex)
    if gm.ndim > 1 or (gm.ndim == 1 and gm.size != grid.size):
        raise SectionError(f"transconductance: has {gm.size} values for {grid.size} frequency points")
    if not np.all(np.isfinite(gm)):
        raise SectionError("transconductance: holds a value that is not a finite number")

    gate = propagate(gate_section, grid)
    drain = propagate(drain_section, grid)

    # The gate port to the first tap: half a spiral into the tap node, which
    # sees Y/2 and then Z_pi in each direction.
    gate_node = 1 / (1 / gate.image_pi + gate.shunt / 2)
    gate_half = gate_node / (gate.series / 2 + gate_node)

    # The tap current into a drain node that sees Z_pi both ways, and the
    # last tap to the drain port's Z_T through half a spiral.
    drain_node = drain.image_pi / 2
    drain_half = drain.image_t / (drain.series / 2 + drain.image_t)

    voltage = -gm * gate_half * drain_node * drain_half * _stage_sum(gate.gamma, drain.gamma, stages)
    with np.errstate(divide="ignore", invalid="ignore"):
        into_gate = (1 / gate.image_t).real
        into_load = (1 / drain.image_t).real
    if np.any(into_gate <= 0):
        where = grid[int(np.argmax(into_gate <= 0))]
        raise SectionError(f"gate line: no power enters it at {where / 1e9:g} GHz, at or above its cutoff")
    gain = np.abs(voltage) ** 2 * into_load / into_gate
    return StageGain(gate, drain, stages, voltage, gain)


# MATCH WEIGHTING
def _same_length(**arrays) -> int:
    lengths = {name: np.atleast_1d(np.asarray(value)).shape for name, value in arrays.items()}
    shapes = set(lengths.values())
    if len(shapes) != 1 or len(next(iter(shapes))) != 1:
        text = ", ".join(f"{name} {shape}" for name, shape in lengths.items())
        raise SectionError(f"the arrays differ in shape: {text}")
    return next(iter(shapes))[0]


def weighted_gain(gain, s11, s22) -> np.ndarray:
    """G (1 - |S11|^2)(1 - |S22|^2), the gain weighted by the ports' match (the traveling wave
    paper, Section II, Eq. 13 to 15)."""
    _same_length(gain=gain, s11=s11, s22=s22)
    gain = np.atleast_1d(np.asarray(gain, dtype=float))
    transmitted = []
    for name, value in (("s11", s11), ("s22", s22)):
        magnitude = np.abs(np.atleast_1d(np.asarray(value, dtype=complex)))
        if not np.all(np.isfinite(magnitude)):
            raise SectionError(f"{name}: holds a value that is not a finite number")
        if np.any(magnitude > 1):
            where = int(np.argmax(magnitude > 1))
            raise SectionError(f"{name}: |{name.upper()}| = {magnitude[where]:.4g} at point {where} is above 1, "
                               "so the port gives back more than it takes and the weighting has no meaning")
        transmitted.append(1 - magnitude**2)
    if not np.all(np.isfinite(gain)) or np.any(gain < 0):
        raise SectionError("gain: must be finite and not negative")
    return gain * transmitted[0] * transmitted[1]


# FEED SPLIT
@dataclass(frozen=True)
class FeedSplit:
    """Real RF power at the output node into the feed and into the load (Eq. 16 and 17)."""

    total: np.ndarray                   # W
    feed: np.ndarray                    # W
    load: np.ndarray                    # W

    @property
    def load_fraction(self) -> np.ndarray:
        return self.load / self.total


PASSIVE_TOLERANCE = 1e-12               # of abs(Z), rounding of a lossless element


def feed_split(z_dc, z_load, voltage=1.0) -> FeedSplit:
    """P = Re(|V1|^2 / (2 Z*)) for Z_DC, Z_L and Z_TOT = Z_DC || Z_L, with V1 the peak voltage
    at the output node."""
    if z_dc is None or z_load is None:
        raise SectionError(f"{'z_dc' if z_dc is None else 'z_load'}: missing")
    _same_length(z_dc=z_dc, z_load=z_load)
    points = np.atleast_1d(np.asarray(z_dc)).size
    values = {}
    for name, value in (("z_dc", z_dc), ("z_load", z_load), ("voltage", voltage)):
        array = np.atleast_1d(np.asarray(value, dtype=complex))
        if array.size not in (1, points):
            raise SectionError(f"{name}: has {array.size} values for {points} points")
        if not np.all(np.isfinite(array)):
            raise SectionError(f"{name}: holds a value that is not a finite number")
        if name != "voltage" and np.any(array == 0):
            raise SectionError(f"{name}: is zero, a short at the output node")
        # A feed or load with a negative real part gives power back, and the shares would pass 1
        if name != "voltage" and np.any(array.real < -PASSIVE_TOLERANCE * np.abs(array)):
            index = int(np.flatnonzero(array.real < -PASSIVE_TOLERANCE * np.abs(array))[0])
            raise SectionError(f"{name}: {array[index]:.4g} ohm at point {index + 1} has a negative real part, "
                               "so it is not passive")
        values[name] = array
    total = 1 / (1 / values["z_dc"] + 1 / values["z_load"])
    square = np.abs(values["voltage"]) ** 2

    def power(impedance):
        return (square / (2 * np.conj(impedance))).real

    return FeedSplit(power(total), power(values["z_dc"]), power(values["z_load"]))


# OPTIMUM STAGE COUNT
TIE_DB = 0.001                          # gains this close to the best count as a tie


def optimum_stages(counts, gains_db, tie_db: float = TIE_DB) -> np.ndarray:
    """The stage count of the highest gain at each frequency point.

    ``gains_db`` has one row per entry of ``counts``. Gains within ``tie_db``
    of the best are a tie, and a tie goes to the fewest stages.
    """
    counts = list(counts)
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise SectionError(f"stages: {count!r} is not a whole number of at least 1")
    if len(set(counts)) != len(counts):
        raise SectionError("stages: a stage count appears twice")
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 2 or gains.shape[0] != len(counts):
        raise SectionError(f"gains: shape {gains.shape} does not hold one row for each of {len(counts)} stage counts")
    if not np.all(np.isfinite(gains)):
        raise SectionError("gains: holds a value that is not a finite number")
    best = gains.max(axis=0)
    tied = gains >= best - tie_db
    order = np.argsort(counts)
    first = np.argmax(tied[order], axis=0)
    return np.asarray(counts)[order][first]


# A LADDER OF EQUAL STAGES
@dataclass(frozen=True)
class Floorplan:
    """The line coils in two rows, for their mutual inductance.

    Gate coils g1..g{N+1} lie in the bottom row and drain coils d1..d{N+1}
    in the top row, one pitch apart, with the cells between the rows. Every
    coil is placed with its pins towards the cells (the gate row turned by
    180 degrees), and the network's current enters each coil at its pin
    nearer the input end of its line.
    """

    geometry: mutual.Geometry
    pitch_um: float
    rows_um: float                      # centre to centre of the two rows
    threshold: float                    # |k| below this is left out

    def placements(self, stages: int) -> dict[str, mutual.Placement]:
        placements = {}
        path = mutual.centreline(self.geometry)
        for line, y, rotation in (("g", 0.0, 180), ("d", self.rows_um, 0)):
            for k in range(1, stages + 2):
                x = (k - 1) * self.pitch_um
                placed = mutual.Placement(x, y, rotation).place(path)
                entry = "LA" if placed[0].start[0] <= placed[-1].end[0] else "LB"
                placements[f"{line}{k}"] = mutual.Placement(x, y, rotation, entry=entry)
        return placements

    def couplings(self, stages: int) -> tuple:
        return mutual.couplings(self.placements(stages), self.geometry, self.threshold)


# A corner may set these fields of the ladder besides the Amplifier's
CORNER_SPIRALS = ("gate_spiral", "drain_spiral")


@dataclass(frozen=True)
class Ladder:
    """An amplifier of equal stages, from which the network of any stage count is built."""

    gate_spiral: network.Spiral
    drain_spiral: network.Spiral
    cell: network.Cell
    parts: dict                         # the Amplifier's other fields
    floorplan: Floorplan | None = None  # the line coils' couplings, for every stage count
    corners: dict = field(default_factory=dict)   # corner name to the fields that differ there

    def __post_init__(self):
        allowed = set(self.parts) | set(CORNER_SPIRALS)
        for name, overrides in self.corners.items():
            for key in overrides:
                if key not in allowed:
                    raise SectionError(f"corner {name}: {key} is not a field of the amplifier")

    def at_corner(self, name: str) -> Ladder:
        """The ladder with the fields that ``name`` sets, or itself where no field differs by corner."""
        if not self.corners:
            return self
        if name not in self.corners:
            raise SectionError(f"corner {name}: the network gives values at {', '.join(self.corners)} only")
        overrides = self.corners[name]
        spirals = {key: value for key, value in overrides.items() if key in CORNER_SPIRALS}
        parts = {**self.parts, **{key: value for key, value in overrides.items() if key not in spirals}}
        return replace(self, parts=parts, **spirals)

    def amplifier(self, stages: int) -> network.Amplifier:
        """The amplifier of ``stages`` stages, with the couplings whose coils it has."""
        if isinstance(stages, bool) or not isinstance(stages, (int, np.integer)) or stages < 1:
            raise SectionError(f"stages: {stages!r} is not a whole number of at least 1")
        parts = dict(self.parts)
        parts["couplings"] = tuple(item for item in self.parts.get("couplings", ())
                                   if item not in self.left_out(stages))
        if self.floorplan is not None:
            parts["couplings"] += self.floorplan.couplings(stages)
        return network.Amplifier(
            gate_spirals=(self.gate_spiral,) * (stages + 1),
            drain_spirals=(self.drain_spiral,) * (stages + 1),
            cells=(self.cell,) * stages,
            **parts,
        )

    def left_out(self, stages: int) -> tuple:
        """The couplings that name a coil which an amplifier of ``stages`` stages does not have."""
        coils = {"feed"} | {f"{line}{k}" for line in "gd" for k in range(1, stages + 2)}
        return tuple(item for item in self.parts.get("couplings", ())
                     if item.first not in coils or item.second not in coils)

    def sections(self, frequency) -> tuple[Section, Section, np.ndarray]:
        """The gate and drain sections of the closed forms, and gm, from the cell's Y.

        The gate tap loads the line with Y11 and the drain tap with Y22 and
        Cx. The reverse transfer Y12 is left out, as the closed forms are
        unilateral.
        """
        omega = 2 * np.pi * frequency_grid(frequency)
        y = self.cell.y
        gate = Section(self.gate_spiral.inductance, self.gate_spiral.resistance, y[:, 0, 0].imag / omega,
                       y[:, 0, 0].real, None, self.gate_spiral.left, self.gate_spiral.right)
        drain = Section(self.drain_spiral.inductance, self.drain_spiral.resistance, y[:, 1, 1].imag / omega,
                        y[:, 1, 1].real, self.parts.get("padding"), self.drain_spiral.left,
                        self.drain_spiral.right)
        return gate, drain, y[:, 1, 0]


@dataclass(frozen=True)
class StageSweep:
    counts: tuple[int, ...]
    frequency: np.ndarray
    gain_db: np.ndarray                 # closed form, one row per count
    weighted_db: np.ndarray             # weighted by the network's S11 and S22
    s11: np.ndarray
    s22: np.ndarray
    optimum: np.ndarray                 # the stage count of the highest weighted gain


def stage_sweep(ladder: Ladder, counts, frequency) -> StageSweep:
    grid = frequency_grid(frequency)
    counts = tuple(counts)
    if not counts:
        raise SectionError("stages: no stage count to sweep")
    gate, drain, gm = ladder.sections(grid)
    gains, weighted, reflections_in, reflections_out = [], [], [], []
    for count in counts:
        closed = stage_gain(gate, drain, gm, count, grid)
        solution = network.solve(ladder.amplifier(count), grid)
        s11, s22 = solution.s[:, 0, 0], solution.s[:, 1, 1]
        gains.append(closed.gain_db)
        weighted.append(10 * np.log10(weighted_gain(closed.gain, s11, s22)))
        reflections_in.append(s11)
        reflections_out.append(s22)
    weighted = np.array(weighted)
    return StageSweep(counts, grid, np.array(gains), weighted, np.array(reflections_in),
                      np.array(reflections_out), optimum_stages(counts, weighted))
