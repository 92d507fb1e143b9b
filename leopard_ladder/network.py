"""The whole lumped amplifier as a nodal network, solved for its two-port S parameters."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import skrf

from .section import SectionError, Substrate, checked, frequency_grid

GROUND = "0"


# PARTS
@dataclass(frozen=True)
class Sections:
    """A coil as a ladder of coupled sections, from its first node to its last.

    Section k runs from node k to node k + 1 through its resistance, its
    skin ladder (Rx || Lx) and its inductance, which is coupled to every
    other section's. Each node has its capacitance to ground, and each pair
    of nodes may have a capacitance between them.
    """

    resistance: np.ndarray              # ohm, each section's
    skin_resistance: np.ndarray         # ohm, each section's Rx
    skin_inductance: np.ndarray         # H, each section's Lx
    inductance: np.ndarray              # H, (sections, sections), outside the skin ladders
    shield: np.ndarray                  # F, each node's to ground
    pairs: tuple = ()                   # (node, node, F)

    @property
    def count(self) -> int:
        return self.resistance.size

    @property
    def share(self) -> np.ndarray:
        """Each section's part of the whole inductance, its skin ladder's Lx included."""
        total = self.inductance + np.diag(self.skin_inductance)
        return total.sum(axis=1) / total.sum()

    def check(self, name: str) -> None:
        count = self.count
        for field_name, shape in (("resistance", (count,)), ("skin_resistance", (count,)),
                                  ("skin_inductance", (count,)), ("inductance", (count, count)),
                                  ("shield", (count + 1,))):
            value = np.asarray(getattr(self, field_name), dtype=float)
            if value.shape != shape:
                raise SectionError(f"{name}.sections.{field_name}: has shape {value.shape}, expected {shape}")
            if not np.all(np.isfinite(value)):
                raise SectionError(f"{name}.sections.{field_name}: holds a value that is not a finite number")
        for field_name in ("resistance", "skin_resistance", "skin_inductance", "shield"):
            if np.any(np.asarray(getattr(self, field_name)) < 0):
                raise SectionError(f"{name}.sections.{field_name}: holds a negative value")
        if np.any((np.asarray(self.skin_resistance) > 0) != (np.asarray(self.skin_inductance) > 0)):
            raise SectionError(f"{name}.sections: a skin ladder needs both its Rx and its Lx")
        if not np.allclose(self.inductance, self.inductance.T, rtol=1e-12, atol=0):
            raise SectionError(f"{name}.sections.inductance: is not symmetric")
        if np.linalg.eigvalsh(self.inductance).min() <= 0:
            raise SectionError(f"{name}.sections.inductance: is not positive definite")
        for a, b, value in self.pairs:
            if not (0 <= a < b <= count) or not math.isfinite(value) or value < 0:
                raise SectionError(f"{name}.sections.pairs: ({a}, {b}, {value}) is not two nodes and a capacitance")

    def branch_impedance(self, omega: np.ndarray) -> np.ndarray:
        """ohm, (points, sections, sections), the branches' impedance matrix."""
        omega = omega[:, None]
        skin = np.zeros(omega.shape[:1] + (self.count,), dtype=complex)
        ladder = self.skin_inductance > 0
        skin[:, ladder] = 1 / (1 / self.skin_resistance[ladder] + 1 / (1j * omega * self.skin_inductance[ladder]))
        diagonal = self.resistance + skin
        return diagonal[:, :, None] * np.eye(self.count) + 1j * omega[:, :, None] * self.inductance

    def admittance(self, frequency) -> np.ndarray:
        """S, (points, 2, 2), the two-port from the first node to the last with ground as the common terminal."""
        omega = 2 * np.pi * frequency_grid(frequency)
        count = self.count
        incidence = np.zeros((count + 1, count))
        incidence[np.arange(count), np.arange(count)] = 1.0
        incidence[np.arange(count) + 1, np.arange(count)] = -1.0
        matrix = incidence @ np.linalg.inv(self.branch_impedance(omega)) @ incidence.T
        capacitance = np.diag(np.asarray(self.shield, dtype=float))
        for a, b, value in self.pairs:
            capacitance[a, a] += value
            capacitance[b, b] += value
            capacitance[a, b] -= value
            capacitance[b, a] -= value
        matrix = matrix + 1j * omega[:, None, None] * capacitance
        ports, inner = [0, count], list(range(1, count))
        outer = matrix[:, ports][:, :, ports]
        coupling = matrix[:, ports][:, :, inner]
        middle = matrix[:, inner][:, :, inner]
        return outer - coupling @ np.linalg.solve(middle, coupling.transpose(0, 2, 1))


@dataclass(frozen=True)
class Spiral:
    """A spiral's lumped model: Ls and Rs in series, an optional winding capacitance across
    them, and a substrate or shield branch at each end.

    Where ``sections`` is given, the network solve takes the coil as that
    ladder in place of the pi section, and the pi's values serve only the
    closed forms of the line model.
    """

    inductance: float                   # H
    resistance: object                  # ohm, scalar or per frequency (skin effect)
    left: Substrate | None = None
    right: Substrate | None = None
    winding: float | None = None        # F, across the coil, for its self-resonance
    sections: Sections | None = None


@dataclass(frozen=True)
class Cell:
    """A gain cell as its two-port Y matrix (port 1 gate, port 2 drain, common ground).

    ``lumped`` builds one from linear elements. With one value each and a
    real gm, those elements are kept, and the SPICE netlist holds them. A
    cell from ngspice runs keeps only ``y``.
    """

    y: np.ndarray                       # S, (points, 2, 2)
    elements: dict | None = None        # cgs, ggs, cgd, cds, gds, gm; None for a measured cell

    @classmethod
    def lumped(cls, frequency, cgs, cgd, cds, gm, ggs=0.0, gds=0.0) -> Cell:
        """Each value a scalar or one per frequency point; gm may be complex."""
        grid = frequency_grid(frequency)
        omega = 2 * math.pi * grid
        points = grid.size
        cgs = checked("cell.cgs", cgs, points, "positive")
        cgd = checked("cell.cgd", cgd, points, "non-negative")
        cds = checked("cell.cds", cds, points, "positive")
        ggs = checked("cell.ggs", ggs, points, "any")
        gds = checked("cell.gds", gds, points, "any")
        transconductance = np.broadcast_to(np.asarray(gm, dtype=complex), (points,))
        if not np.all(np.isfinite(transconductance)):
            raise SectionError("cell.gm: holds a value that is not a finite number")

        y = np.empty((points, 2, 2), dtype=complex)
        y[:, 0, 0] = ggs + 1j * omega * (cgs + cgd)
        y[:, 0, 1] = -1j * omega * cgd
        y[:, 1, 0] = transconductance - 1j * omega * cgd
        y[:, 1, 1] = gds + 1j * omega * (cds + cgd)

        # Only a cell of one value each, with a real gm, is written to SPICE
        values = dict(cgs=cgs, cgd=cgd, cds=cds, gm=transconductance, ggs=ggs, gds=gds)
        constant = all(np.all(value == value[0]) for value in values.values())
        if constant and np.all(transconductance.imag == 0):
            return cls(y, {name: float(value[0].real) for name, value in values.items()})
        return cls(y, None)


@dataclass(frozen=True)
class Coupling:
    """A mutual inductance between two named coils (g1..g{N+1}, d1..d{N+1}, feed)."""

    first: str
    second: str
    mutual: float                       # H, signed by the coils' winding sense


@dataclass(frozen=True)
class Amplifier:
    """The lumped amplifier. Each line has N + 1 spirals and N taps.

    Gate line: input port, pad, input DC block, spiral g1, tap 1, ..., tap N,
    spiral g{N+1}, gate termination to an AC ground through its DC block.
    Drain line: drain termination through its DC block, spiral d1, tap 1,
    ..., tap N, spiral d{N+1}, output node, output DC block, pad, output
    port. The feed spiral runs from the output node to the supply node,
    which the decoupling capacitor holds to ground, or which is AC ground
    where no decoupling is given.
    """

    gate_spirals: tuple[Spiral, ...]
    drain_spirals: tuple[Spiral, ...]
    cells: tuple[Cell, ...]
    feed: Spiral
    input_block: float                  # F
    output_block: float                 # F
    gate_termination: float             # ohm
    drain_termination: float            # ohm
    gate_termination_block: float       # F
    drain_termination_block: float      # F
    decoupling: float | None            # F, from the supply node to ground; None holds it at AC ground
    padding: object = None              # F, Cx at each drain tap, scalar or per frequency
    pad: float | None = None            # F, at each port
    gate_bias: float | None = None      # ohm, from each gate tap to the bias node (AC ground)
    couplings: tuple[Coupling, ...] = ()
    reference: float = 50.0             # ohm, both ports

    @property
    def stages(self) -> int:
        return len(self.cells)


# ELEMENTS
@dataclass
class Elements:
    """The network as two-terminal elements, coils, cells and couplings.

    A substrate end (the oxide capacitance, then the substrate's C and R to
    ground) and a return (a resistor, then a capacitor to ground) are kept
    whole, so the nodal solution needs no inner node for them. The SPICE
    netlist writes them out element by element.
    """

    frequency: np.ndarray
    resistors: list = field(default_factory=list)       # (name, a, b, ohm)
    capacitors: list = field(default_factory=list)      # (name, a, b, F)
    substrates: list = field(default_factory=list)      # (name, node, oxide F, substrate F, substrate ohm), None over a shield
    returns: list = field(default_factory=list)         # (name, node, ohm, F)
    coils: list = field(default_factory=list)           # (name, a, b, H, ohm)
    cells: list = field(default_factory=list)           # (name, gate, drain, Cell)
    couplings: list = field(default_factory=list)       # (coil name, coil name, H)
    ports: tuple = ()
    sectioned: dict = field(default_factory=dict)       # coil name: (its sections' coil names, their shares)

    def nodes(self) -> list[str]:
        """Every node but ground, the ports first."""
        names = list(self.ports)
        for group in (self.resistors, self.capacitors, self.coils):
            for item in group:
                names += [item[1], item[2]]
        for group in (self.substrates, self.returns):
            names += [item[1] for item in group]
        for item in self.cells:
            names += [item[1], item[2]]
        return [name for name in dict.fromkeys(names) if name != GROUND]


def _sections(elements: Elements, name: str, a: str, b: str, sections: Sections, check: bool) -> None:
    """Adds a laddered coil: each section a coupled coil and its skin ladder, and the capacitances."""
    if check:
        sections.check(name)
    count = sections.count
    nodes = [a, *(f"{name}_n{k}" for k in range(1, count)), b]
    for k in range(count):
        inner = f"{name}_s{k + 1}" if sections.skin_inductance[k] > 0 else nodes[k + 1]
        elements.coils.append((f"{name}.{k + 1}", nodes[k], inner, float(sections.inductance[k, k]),
                               float(sections.resistance[k])))
        if inner != nodes[k + 1]:
            elements.resistors.append((f"{name}_skin{k + 1}", inner, nodes[k + 1], float(sections.skin_resistance[k])))
            elements.coils.append((f"{name}.skin{k + 1}", inner, nodes[k + 1], float(sections.skin_inductance[k]), 0.0))
    for i in range(count):
        for j in range(i + 1, count):
            elements.couplings.append((f"{name}.{i + 1}", f"{name}.{j + 1}", float(sections.inductance[i, j])))
    for k, value in enumerate(sections.shield):
        if value > 0 and nodes[k] != GROUND:
            elements.capacitors.append((f"{name}_shield{k}", nodes[k], GROUND, float(value)))
    for first, second, value in sections.pairs:
        if value > 0 and nodes[first] != nodes[second]:
            elements.capacitors.append((f"{name}_c{first}_{second}", nodes[first], nodes[second], float(value)))
    elements.sectioned[name] = ([f"{name}.{k + 1}" for k in range(count)], sections.share)


def _spiral(elements: Elements, name: str, a: str, b: str, spiral: Spiral, seen: set) -> None:
    """Adds a spiral's elements. A spiral object met before in ``seen`` is not checked again."""
    points = elements.frequency.size
    check = id(spiral) not in seen
    seen.add(id(spiral))
    if spiral.sections is not None:
        _sections(elements, name, a, b, spiral.sections, check)
        return
    if check:
        checked(f"{name}.inductance", spiral.inductance, points, "positive")
        checked(f"{name}.resistance", spiral.resistance, points, "non-negative")
    elements.coils.append((name, a, b, spiral.inductance, spiral.resistance))
    if spiral.winding is not None:
        if check:
            checked(f"{name}.winding", spiral.winding, points, "positive")
        elements.capacitors.append((f"{name}_winding", a, b, spiral.winding))
    for side, node in (("left", a), ("right", b)):
        branch = getattr(spiral, side)
        if branch is None or node == GROUND:
            continue
        if check:
            checked(f"{name}.{side}.oxide", branch.oxide, points, "positive")
            if not branch.shielded:
                checked(f"{name}.{side}.capacitance", branch.capacitance, points, "positive")
                checked(f"{name}.{side}.resistance", branch.resistance, points, "positive")
        elements.substrates.append((f"{name}_{side}", node, branch.oxide, branch.capacitance, branch.resistance))


def elements_of(amplifier: Amplifier, frequency) -> Elements:
    grid = frequency_grid(frequency)
    stages = amplifier.stages
    if stages < 1:
        raise SectionError("cells: the amplifier needs at least one cell")
    for line, spirals in (("gate", amplifier.gate_spirals), ("drain", amplifier.drain_spirals)):
        if len(spirals) != stages + 1:
            raise SectionError(f"{line}_spirals: {len(spirals)} spirals for {stages} stages, expected {stages + 1}")
    for index, cell in enumerate(amplifier.cells):
        if cell.y.shape != (grid.size, 2, 2):
            raise SectionError(f"cells[{index}]: Y has shape {cell.y.shape}, expected ({grid.size}, 2, 2)")
    for name in ("input_block", "output_block", "gate_termination", "drain_termination",
                 "gate_termination_block", "drain_termination_block", "reference"):
        checked(name, getattr(amplifier, name), 1, "positive")
    if amplifier.padding is not None:
        checked("padding", amplifier.padding, grid.size, "positive")
    for name in ("pad", "gate_bias", "decoupling"):
        if getattr(amplifier, name) is not None:
            checked(name, getattr(amplifier, name), 1, "positive")

    elements = Elements(grid, ports=("in", "out"))
    seen = set()
    add_r = elements.resistors.append
    add_c = elements.capacitors.append

    # GATE LINE
    add_c(("input_block", "in", "g0", amplifier.input_block))
    for k, spiral in enumerate(amplifier.gate_spirals, start=1):
        _spiral(elements, f"g{k}", f"g{k - 1}", f"g{k}", spiral, seen)
    end = f"g{stages + 1}"
    elements.returns.append(("gate_termination", end, amplifier.gate_termination,
                             amplifier.gate_termination_block))

    # DRAIN LINE
    elements.returns.append(("drain_termination", "d0", amplifier.drain_termination,
                             amplifier.drain_termination_block))
    for k, spiral in enumerate(amplifier.drain_spirals, start=1):
        _spiral(elements, f"d{k}", f"d{k - 1}", f"d{k}", spiral, seen)
    output = f"d{stages + 1}"
    add_c(("output_block", output, "out", amplifier.output_block))

    # FEED
    if amplifier.decoupling is None:
        _spiral(elements, "feed", output, GROUND, amplifier.feed, seen)
    else:
        _spiral(elements, "feed", output, "supply", amplifier.feed, seen)
        add_c(("decoupling", "supply", GROUND, amplifier.decoupling))

    # CELLS AT THE TAPS
    for k, cell in enumerate(amplifier.cells, start=1):
        elements.cells.append((f"cell{k}", f"g{k}", f"d{k}", cell))
        if amplifier.padding is not None:
            add_c((f"padding{k}", f"d{k}", GROUND, amplifier.padding))
        if amplifier.gate_bias is not None:
            add_r((f"gate_bias{k}", f"g{k}", GROUND, amplifier.gate_bias))
    if amplifier.pad is not None:
        add_c(("pad_in", "in", GROUND, amplifier.pad))
        add_c(("pad_out", "out", GROUND, amplifier.pad))

    coils = {item[0] for item in elements.coils} | set(elements.sectioned)
    given = []
    for coupling in amplifier.couplings:
        for name in (coupling.first, coupling.second):
            if name not in coils:
                raise SectionError(f"couplings: {name!r} is not a coil of the amplifier")
        if coupling.first == coupling.second:
            raise SectionError(f"couplings: {coupling.first!r} is coupled to itself")
        if not math.isfinite(coupling.mutual):
            raise SectionError(f"couplings: {coupling.first}-{coupling.second} is not a finite number")
        pair = {coupling.first, coupling.second}
        if any({first, second} == pair for first, second in given):
            raise SectionError(f"couplings: {coupling.first}-{coupling.second} is given twice")
        given.append((coupling.first, coupling.second))

        # A laddered coil takes the coupling in its sections' shares
        def parts(name):
            return zip(*elements.sectioned[name]) if name in elements.sectioned else [(name, 1.0)]

        for first, first_share in parts(coupling.first):
            for second, second_share in parts(coupling.second):
                elements.couplings.append((first, second, coupling.mutual * first_share * second_share))
    _check_inductance_matrix(elements)
    return elements


def _check_inductance_matrix(elements: Elements) -> None:
    """Refuse couplings whose inductance matrix is not positive definite.

    Each pair's |k| < 1 is not enough once three or more coils are coupled,
    and such a matrix stores negative energy.
    """
    coupled = list(dict.fromkeys(name for pair in elements.couplings for name in pair[:2]))
    if not coupled:
        return
    position = {name: number for number, name in enumerate(coupled)}
    inductances = [item[3] for item in elements.coils if item[0] in position]
    points = 1 if all(np.ndim(value) == 0 for value in inductances) else elements.frequency.size
    matrix = np.zeros((points, len(coupled), len(coupled)))
    for name, _, _, inductance, _ in elements.coils:
        if name in position:
            matrix[:, position[name], position[name]] = inductance
    for first, second, mutual in elements.couplings:
        matrix[:, position[first], position[second]] = mutual
        matrix[:, position[second], position[first]] = mutual
    lowest = np.linalg.eigvalsh(matrix).min()
    if lowest <= 0:
        raise SectionError(f"couplings: the inductance matrix of {', '.join(coupled)} is not positive definite "
                           f"(lowest eigenvalue {lowest:.3g} H)")


# NODAL SOLUTION
@dataclass(frozen=True)
class Solution:
    network: skrf.Network               # the two-port, referred to the amplifier's reference

    @property
    def s(self) -> np.ndarray:
        return self.network.s

    @property
    def k(self) -> np.ndarray:
        return self.network.stability

    @property
    def delta(self) -> np.ndarray:
        s = self.network.s
        return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


# The elimination takes each pivot in a fixed order at every point at once,
# so it can't pick its pivot row. A point where a pivot falls below this
# share of the largest entry under it in its column is solved again with
# LAPACK's partial pivoting. ngspice's own pivrel has the same role.
PIVOT_THRESHOLD = 1e-3


@dataclass(frozen=True)
class NodalSystem:
    matrix: np.ndarray                  # (unknowns, unknowns, points), each entry's points side by side
    unknowns: list[str]                 # node voltages, the ports first, then the coupled coils' currents
    links: frozenset                    # (row, column) of every entry off the diagonal that an element fills
    currents: int                       # coupled coils, whose currents are the last unknowns


def nodal_system(elements: Elements, rows=None) -> NodalSystem:
    """The modified nodal equations at every point, or at the point indices ``rows``.

    A coil that is coupled to no other is one admittance. The coupled coils
    keep their branch currents as unknowns, so their impedance matrix with
    j w M off the diagonal is never inverted on its own.
    """
    nodes = elements.nodes()
    coupled = {name for pair in elements.couplings for name in pair[:2]}
    group = [item for item in elements.coils if item[0] in coupled]
    unknowns = nodes + [f"i({item[0]})" for item in group]
    index = {name: number for number, name in enumerate(nodes)}
    frequency = elements.frequency if rows is None else elements.frequency[rows]
    omega = 2 * math.pi * frequency
    matrix = np.zeros((len(unknowns), len(unknowns), omega.size), dtype=complex)
    links = set()

    def at_points(value):
        array = np.asarray(value, dtype=float)
        return array if array.ndim == 0 or rows is None else array[rows]

    def stamp(a: str, b: str, admittance) -> None:
        if a != GROUND:
            matrix[index[a], index[a]] += admittance
        if b != GROUND:
            matrix[index[b], index[b]] += admittance
        if a != GROUND and b != GROUND:
            matrix[index[a], index[b]] -= admittance
            matrix[index[b], index[a]] -= admittance
            links.update(((index[a], index[b]), (index[b], index[a])))

    # TWO-TERMINAL ELEMENTS
    for _, a, b, value in elements.resistors:
        stamp(a, b, 1.0 / at_points(value))
    for _, a, b, value in elements.capacitors:
        stamp(a, b, 1j * omega * at_points(value))
    for _, node, oxide, capacitance, resistance in elements.substrates:
        if capacitance is None:
            stamp(node, GROUND, 1j * omega * at_points(oxide))
            continue
        ground = 1.0 / at_points(resistance) + 1j * omega * at_points(capacitance)
        stamp(node, GROUND, 1.0 / (1.0 / (1j * omega * at_points(oxide)) + 1.0 / ground))
    for _, node, resistance, capacitance in elements.returns:
        stamp(node, GROUND, 1.0 / (resistance + 1.0 / (1j * omega * capacitance)))
    for name, a, b, inductance, resistance in elements.coils:
        if name not in coupled:
            stamp(a, b, 1.0 / (at_points(resistance) + 1j * omega * at_points(inductance)))

    # CELLS
    # Y21 is the current into the drain per volt at the gate
    for _, gate, drain, cell in elements.cells:
        g, d = index[gate], index[drain]
        y = cell.y if rows is None else cell.y[rows]
        matrix[g, g] += y[:, 0, 0]
        matrix[g, d] += y[:, 0, 1]
        matrix[d, g] += y[:, 1, 0]
        matrix[d, d] += y[:, 1, 1]
        links.update(((g, d), (d, g)))

    # COUPLED COILS
    # The current leaves node a, and its own row is
    # V(a) - V(b) - (R + j w L) I - j w M I(other) = 0.
    position = {item[0]: len(nodes) + number for number, item in enumerate(group)}
    for name, a, b, inductance, resistance in group:
        branch = position[name]
        for node, sign in ((a, 1.0), (b, -1.0)):
            if node != GROUND:
                matrix[index[node], branch] += sign
                matrix[branch, index[node]] += sign
                links.update(((index[node], branch), (branch, index[node])))
        matrix[branch, branch] -= at_points(resistance) + 1j * omega * at_points(inductance)
    for first, second, mutual in elements.couplings:
        i, j = position[first], position[second]
        matrix[i, j] -= 1j * omega * mutual
        matrix[j, i] -= 1j * omega * mutual
        links.update(((i, j), (j, i)))
    return NodalSystem(matrix, unknowns, frozenset(links), len(group))


def elimination_order(system: NodalSystem, kept: int) -> list[tuple[int, list[int], list[int]]]:
    """Each step's pivot with the rows and columns it updates, for every unknown but the first ``kept``.

    The coil currents go first, because their pivots hold R + j w L. The
    nodes follow, each time the one of the fewest updates (Markowitz), which
    keeps the fill low.
    """
    size = len(system.unknowns)
    rows = [set() for _ in range(size)]             # rows with an entry in each column
    columns = [set() for _ in range(size)]          # columns with an entry in each row
    for i, j in system.links:
        rows[j].add(i)
        columns[i].add(j)
    currents = list(range(size - system.currents, size))
    nodes = set(range(kept, size - system.currents))

    steps = []
    while currents or nodes:
        if currents:
            pivot = currents.pop(0)
        else:
            pivot = min(sorted(nodes), key=lambda k: len(rows[k]) * len(columns[k]))
            nodes.remove(pivot)
        below, right = sorted(rows[pivot]), sorted(columns[pivot])
        steps.append((pivot, below, right))

        # Fill, and the pivot leaves the pattern
        for i in below:
            columns[i].discard(pivot)
            columns[i].update(j for j in right if j != i)
        for j in right:
            rows[j].discard(pivot)
            rows[j].update(i for i in below if i != j)
    return steps


def _pivoted_admittance(matrix: np.ndarray, kept: int) -> np.ndarray:
    """The port Y by LAPACK with partial pivoting: unit currents into the ports give Z, whose inverse is Y."""
    stack = matrix.transpose(2, 0, 1)
    currents = np.zeros((stack.shape[0], stack.shape[1], kept), dtype=complex)
    currents[:, range(kept), range(kept)] = 1.0
    return np.linalg.inv(np.linalg.solve(stack, currents)[:, :kept, :])


def eliminated(system: NodalSystem, kept: int) -> tuple[np.ndarray, np.ndarray]:
    """Y of the first ``kept`` unknowns, (points, kept, kept), and the largest multiplier at each point.

    Every other unknown is eliminated at all points at once, each step one
    set of numpy operations. The system's matrix is used up.
    """
    matrix = system.matrix
    largest = np.zeros(matrix.shape[2])
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        for pivot, below, right in elimination_order(system, kept):
            if not below:
                continue
            factor = matrix[below, pivot] / matrix[pivot, pivot]
            np.maximum(largest, np.abs(factor).max(axis=0), out=largest)
            matrix[np.ix_(below, right)] -= factor[:, None, :] * matrix[pivot, right][None, :, :]
    return np.ascontiguousarray(matrix[:kept, :kept].transpose(2, 0, 1)), largest


# The elimination's numpy steps cost more per update than LAPACK's blocked
# LU once the network is large. The four-stage case with its coils as coupled
# ladders (267 unknowns, 2.4 million updates a point) took 5.6 s by
# elimination and 0.5 s by LAPACK, and the same case with pi sections (24
# unknowns, 1,609 updates) 4 ms either way, so above this many updates a
# point the whole sweep goes to LAPACK.
ELIMINATION_UPDATES = 100_000


def port_admittance(elements: Elements) -> np.ndarray:
    """The two-port Y at the ports, (points, 2, 2)."""
    kept = len(elements.ports)
    system = nodal_system(elements)
    updates = sum(len(below) * len(right) for _, below, right in elimination_order(system, kept))
    if updates > ELIMINATION_UPDATES:
        return _pivoted_admittance(system.matrix, kept)
    y, largest = eliminated(system, kept)

    # A multiplier that is not a number fails the comparison too
    unsure = ~(largest * PIVOT_THRESHOLD <= 1)
    if unsure.any():
        where = np.flatnonzero(unsure)
        y[where] = _pivoted_admittance(nodal_system(elements, where).matrix, kept)
    return y


def s_parameters(y: np.ndarray, reference: float) -> np.ndarray:
    """S of a two-port from its Y, against one real reference impedance at both ports.

    S = (1 - z Y)(1 + z Y)^-1, with the 2 by 2 inverse written out.
    """
    a = reference * y
    p, q, r, t = 1 + a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], 1 + a[:, 1, 1]
    determinant = p * t - q * r
    s = np.empty_like(y)
    s[:, 0, 0] = ((2 - p) * t + q * r) / determinant
    s[:, 0, 1] = -2 * q / determinant
    s[:, 1, 0] = -2 * r / determinant
    s[:, 1, 1] = ((2 - t) * p + q * r) / determinant
    return s


def solve(amplifier: Amplifier, frequency) -> Solution:
    elements = elements_of(amplifier, frequency)
    y = port_admittance(elements)
    network = skrf.Network(frequency=skrf.Frequency.from_f(elements.frequency, unit="hz"),
                           s=s_parameters(y, amplifier.reference), z0=amplifier.reference)
    return Solution(network)


def feed_impedances(amplifier: Amplifier, frequency) -> tuple[np.ndarray, np.ndarray]:
    """Z_DC of the feed branch and Z_L of the load branch at the output node.

    Z_DC is the feed spiral with its ends (or its ladder) and the decoupling
    capacitor to ground, or with its supply end at AC ground where there is
    no decoupling capacitor. Z_L is the output DC block, the pad and the output port's
    reference. The coils' couplings are left out of both.
    """
    grid = frequency_grid(frequency)
    omega = 2 * math.pi * grid
    feed = amplifier.feed

    def end(branch: Substrate | None):
        if branch is None:
            return 0.0
        if branch.shielded:
            return 1j * omega * branch.oxide
        ground = 1 / branch.resistance + 1j * omega * branch.capacitance
        return 1 / (1 / (1j * omega * branch.oxide) + 1 / ground)

    if feed.sections is not None:
        y = feed.sections.admittance(grid)
        if amplifier.decoupling is None:
            z_dc = 1 / y[:, 0, 0]
        else:
            supply = y[:, 1, 1] + 1j * omega * amplifier.decoupling
            z_dc = 1 / (y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / supply)
    else:
        coil = 1 / (np.asarray(feed.resistance, dtype=float) + 1j * omega * feed.inductance)
        if feed.winding is not None:
            coil = coil + 1j * omega * feed.winding
        if amplifier.decoupling is None:
            z_dc = 1 / (end(feed.left) + coil)
        else:
            supply = end(feed.right) + 1j * omega * amplifier.decoupling
            z_dc = 1 / (end(feed.left) + 1 / (1 / coil + 1 / supply))

    port = 1 / amplifier.reference + (1j * omega * amplifier.pad if amplifier.pad is not None else 0.0)
    z_load = 1 / (1j * omega * amplifier.output_block) + 1 / port
    return z_dc, z_load


# SPICE NETLIST
def _scalar(name: str, value) -> float:
    array = np.asarray(value, dtype=float)
    if array.ndim != 0:
        raise SectionError(f"{name}: a SPICE netlist needs one value, not one per frequency")
    return float(array)


def spice_netlist(elements: Elements, title: str) -> str:
    """The same network as a SPICE subcircuit ``amplifier in out``, with linear elements only.

    Each coil is an L with its R in series through an inner node, each
    coupling a K element, and each cell its lumped elements with a G
    source. A cell that holds only a measured Y can't be written.
    """
    lines = [f"* {title}", ".subckt amplifier in out"]
    for name, a, b, value in elements.resistors:
        lines.append(f"R{name} {a} {b} {_scalar(name, value):.10g}")
    for name, a, b, value in elements.capacitors:
        lines.append(f"C{name} {a} {b} {_scalar(name, value):.10g}")
    for name, node, oxide, capacitance, resistance in elements.substrates:
        if capacitance is None:
            lines.append(f"C{name}_oxide {node} 0 {_scalar(name, oxide):.10g}")
            continue
        lines.append(f"C{name}_oxide {node} {name} {_scalar(name, oxide):.10g}")
        lines.append(f"C{name}_substrate {name} 0 {_scalar(name, capacitance):.10g}")
        lines.append(f"R{name}_substrate {name} 0 {_scalar(name, resistance):.10g}")
    for name, node, resistance, capacitance in elements.returns:
        lines.append(f"R{name} {node} {name}_return {_scalar(name, resistance):.10g}")
        lines.append(f"C{name}_block {name}_return 0 {_scalar(name, capacitance):.10g}")
    inductances = {}
    for name, a, b, inductance, resistance in elements.coils:
        inductances[name] = _scalar(name, inductance)
        lines.append(f"L{name} {a} {name}_series {inductances[name]:.10g}")
        lines.append(f"R{name} {name}_series {b} {_scalar(name, resistance):.10g}")
    for first, second, mutual in elements.couplings:
        factor = mutual / math.sqrt(inductances[first] * inductances[second])
        if not -1 < factor < 1:
            raise SectionError(f"couplings: {first}-{second} has a coupling factor of {factor:.3g}")
        lines.append(f"K{first}_{second} L{first} L{second} {factor:.10g}")
    for name, gate, drain, cell in elements.cells:
        if cell.elements is None:
            raise SectionError(f"{name}: a cell with values per frequency has no lumped elements for a SPICE netlist")
        values = cell.elements
        lines.append(f"C{name}_gs {gate} 0 {values['cgs']:.10g}")
        if values["cgd"] > 0:
            lines.append(f"C{name}_gd {gate} {drain} {values['cgd']:.10g}")
        lines.append(f"C{name}_ds {drain} 0 {values['cds']:.10g}")
        if values["ggs"] != 0:
            lines.append(f"R{name}_gs {gate} 0 {1 / values['ggs']:.10g}")
        if values["gds"] != 0:
            lines.append(f"R{name}_ds {drain} 0 {1 / values['gds']:.10g}")
        lines.append(f"G{name} {drain} 0 {gate} 0 {values['gm']:.10g}")
    lines.append(".ends amplifier")
    return "\n".join(lines) + "\n"
