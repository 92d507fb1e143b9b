"""The gain cell's small-signal values from ngspice, at each corner, supply and drain current density."""

from __future__ import annotations

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ngspice
from . import record as record_module
from . import textfile
from .network import Cell

KIT = "ihp-sg13g2"
TEMPERATURE_C = 27
REFERENCE_OHM = 50.0
START_HZ = 0.1e9
STOP_HZ = 20e9
POINTS = 200                            # steps of 0.1 GHz
TIMEOUT_S = 120.0
SUMMARY = "summary.toml"
COMMAND = "leopard-ladder cell --extract"
EXTRACTED_NETLIST = "build/extracted/gain_cell.spice"
EXTRACTED_REPLICA = "build/extracted/replica_bias.spice"

# The run's drain current must lie this close to the density times the
# fingers, because the replica only mirrors the current and a bench fault
# would show here first.
BIAS_TOLERANCE = 0.05

# Two densities closer than this, relative, are the same density
DENSITY_TOLERANCE = 1e-9


# SETS OF FILES
@dataclass(frozen=True)
class CellSet:
    netlist: str                        # schematic or extracted
    command: str                        # the command that writes the set, for the file headers
    cases: str                          # default folder of the files
    density_factors: tuple[float, ...]  # densities per finger, as multiples of the record's


# The schematic set keeps its one density and its file names, because it is
# the one compared with ngspice on the pre-layout netlist. The extracted set
# brackets the record's density by 20% on both sides, so that the sizing
# search can move the drain current and the finger count apart.
SETS = {
    "schematic": CellSet("schematic", COMMAND, "tests/cases/cell", (1.0,)),
    "extracted": CellSet("extracted", f"{COMMAND} --netlist extracted", "tests/cases/cell_extracted",
                         (0.8, 1.0, 1.2)),
}


def cell_set(netlist: str) -> CellSet:
    if netlist not in SETS:
        raise CellError(f"netlist {netlist}: not one of {', '.join(SETS)}")
    return SETS[netlist]

# BENCH ELEMENTS
# These ideal parts belong to the bench, not to the cell. The 1 H inductors
# load the cell by under 2 nS at 0.1 GHz. The DC blocks are 1 uF and no
# larger, because ngspice takes a port's current across its block, and a
# larger block loses digits to the difference of two nearly equal node
# voltages (with 1 F, Y22 moved by 2% at 7 GHz).
FEED_H = 1.0
BLOCK_F = 1e-6

SUBCIRCUITS = {
    "gain_cell": "G D VG2 VSS",
    "replica_bias": "VG2 VG1 VSS",
}

# Op vectors of the bench, printed under these names. The cascode node is
# a node of the gain cell's own netlist (see cascode_node).
BIAS = {
    "drain_current": "vsense#branch",
    "vg1": "v(vg1)",
    "vg2": "v(vg2)",
    "cascode_node": "v(xdut.{node})",
}
CASCODE_DEVICE = "sg13_hv_nmos"
CASCODE_NET = "mid"

# Frequencies of the command's table and of the summary
REPORT_GHZ = (1, 3, 5, 7, 10, 12, 20)
SUMMARY_GHZ = (1, 7)


class CellError(ValueError):
    """A cell extraction that could not run, or a result file that can't be read."""


# CORNERS AND SUPPLIES
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str                            # section of cornerMOSlv.lib and cornerMOShv.lib
    res: str                            # section of cornerRES.lib
    cap: str                            # section of cornerCAP.lib


# Signoff's corners take the resistors and capacitors at these sections too
# (ss at worst case, ff at best case). The cell runs load them, so the cell's
# data already holds its rsil gate resistor and its decoupling cap_cmim at
# the corner. The terminations' rppd and the MIM plates outside the cell take
# the same sections through leopard_ladder.passives.
CORNERS = (
    Corner("tt", "mos_tt", "res_typ", "cap_typ"),
    Corner("ss", "mos_ss", "res_wcs", "cap_wcs"),
    Corner("ff", "mos_ff", "res_bcs", "cap_bcs"),
)
SUPPLIES_V = (2.97, 3.3, 3.63)
LIBRARIES = (
    ("cornerMOSlv.lib", "mos"),
    ("cornerMOShv.lib", "mos"),
    ("cornerRES.lib", "res"),
    ("cornerCAP.lib", "cap"),
)


def corner(name: str) -> Corner:
    for candidate in CORNERS:
        if candidate.name == name:
            return candidate
    raise CellError(f"corner {name}: not one of {', '.join(c.name for c in CORNERS)}")


def supply(vdd: float) -> float:
    for candidate in SUPPLIES_V:
        if math.isclose(vdd, candidate, rel_tol=0, abs_tol=1e-6):
            return candidate
    raise CellError(f"supply {vdd:g} V: not one of {', '.join(f'{v:g}' for v in SUPPLIES_V)} V")


def case_name(corner_name: str, vdd: float) -> str:
    return f"{corner_name}_{vdd:.2f}".replace(".", "v")


def density_name(density_ma: float) -> str:
    return f"{round(density_ma, 9):g}".replace(".", "p") + "ma"


# KIT
@dataclass(frozen=True)
class Kit:
    root: Path                          # PDK_ROOT
    name: str = KIT

    @property
    def ngspice(self) -> Path:
        return Path(self.root) / self.name / "libs.tech" / "ngspice"

    @property
    def models(self) -> Path:
        return self.ngspice / "models"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice / ".spiceinit"


def default_kit(pdk_root=None) -> Kit:
    return Kit(Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"))


def _sections(path: Path) -> set[str]:
    text = path.read_text(errors="replace")
    return {name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.IGNORECASE | re.MULTILINE)}


def check_kit(kit: Kit, corners=CORNERS) -> None:
    """Refuses a kit that is not installed, lacks a file the bench reads, or lacks a corner's section."""
    if not (Path(kit.root) / kit.name).is_dir():
        raise CellError(f"kit {kit.name}: not installed under PDK_ROOT {kit.root}")
    needed = [kit.spiceinit] + [kit.models / library for library, _ in LIBRARIES]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise CellError(f"kit {kit.name}: missing {', '.join(missing)}")
    for entry in corners:
        for library, kind in LIBRARIES:
            section = getattr(entry, kind)
            if section.lower() not in _sections(kit.models / library):
                raise CellError(f"corner {entry.name}: {library} of {kit.name} has no section {section}")


# DESIGN
@dataclass(frozen=True)
class Design:
    gain_cell: str                      # netlist of .subckt gain_cell G D VG2 VSS
    replica_bias: str                   # netlist of .subckt replica_bias VG2 VG1 VSS
    fingers: int                        # of the record's common-source device
    replica_fingers: int                # of the replica's common-source device
    density: float                      # A per finger
    record_density: float               # A per finger, the record's drain current over its fingers
    cascode_node: str                   # node of the gain cell whose op voltage is the cascode node
    netlist: str = "schematic"          # a key of SETS
    source: str = ""                    # the record's path, for the file headers
    gain_cell_source: str = ""          # the gain cell's netlist path, for the extracted set's headers
    replica_source: str = ""            # the replica's netlist path, likewise

    @property
    def drain_current(self) -> float:
        return self.density * self.fingers

    @property
    def bias_current(self) -> float:
        """IBIAS into the replica, which runs every one of its fingers at the density."""
        return self.density * self.replica_fingers

    def at_density(self, density: float) -> Design:
        return replace(self, density=density)

    def densities(self) -> list[float]:
        return [factor * self.record_density for factor in cell_set(self.netlist).density_factors]


def cascode_node(netlist: str, path) -> str:
    """The gain cell's node whose op voltage is reported as the cascode node.

    It is the drain or source of the first cascode device in netlist order
    that is named mid or begins with mid__. In the schematic that is the net
    mid itself. Magic splits the extracted net into one node per device
    terminal and wire piece (mid__a_758_1980t16 and so on), which differ by
    a few millivolts at DC, so there the first cascode device's own terminal
    is taken.
    """
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() != CASCODE_DEVICE:
            continue
        for node in (fields[1], fields[3]):
            if node == CASCODE_NET or node.startswith(CASCODE_NET + "__"):
                return node
    raise CellError(f"{path}: no {CASCODE_DEVICE} with its drain or source on a node named {CASCODE_NET} or "
                    f"{CASCODE_NET}__*, so the cascode node is unknown")


def _subcircuit(path: Path, name: str, writer: str) -> str:
    pins = SUBCIRCUITS[name]
    if not path.is_file():
        raise CellError(f"{path}: no such netlist ({writer} writes it)")
    text = path.read_text()
    if not re.search(rf"^\.subckt {name} {pins}\s*$", text, re.IGNORECASE | re.MULTILINE):
        raise CellError(f"{path}: holds no .subckt {name} {pins}")
    return text


def load_design(record_path, netlists, netlist: str = "schematic", extracted=EXTRACTED_NETLIST,
                extracted_replica=EXTRACTED_REPLICA) -> Design:
    """The netlists of the gain cell and the replica (both ``make netlists``'s or both extracted) and the record's
    density."""
    kind = cell_set(netlist).netlist
    try:
        record = record_module.load(record_path)
    except record_module.RecordError as error:
        raise CellError(str(error)) from None
    drain_current = record["cell"]["drain_current_ma"] * 1e-3
    fingers = record["cell"]["common_source"]["fingers"]
    replica_fingers = record["cell"]["replica"]["common_source_fingers"]

    if kind == "extracted":
        gain_cell_path = Path(extracted)
        gain_cell = _subcircuit(gain_cell_path, "gain_cell", f"make {EXTRACTED_NETLIST}")
        replica_path = Path(extracted_replica)
        replica_bias = _subcircuit(replica_path, "replica_bias", f"make {EXTRACTED_REPLICA}")
    else:
        gain_cell_path = Path(netlists) / "gain_cell.spice"
        gain_cell = _subcircuit(gain_cell_path, "gain_cell", "make netlists")
        replica_path = Path(netlists) / "replica_bias.spice"
        replica_bias = _subcircuit(replica_path, "replica_bias", "make netlists")
    density = drain_current / fingers
    return Design(gain_cell, replica_bias, fingers, replica_fingers, density, density,
                  cascode_node(gain_cell, gain_cell_path), kind, str(record_path), str(gain_cell_path),
                  str(replica_path))


# DECKS
def bench(kit: Kit, entry: Corner, vdd: float, design: Design) -> list[str]:
    """The cell on its replica bias, with bias tees to the nodes p1 (gate) and p2 (drain)."""
    lines = [f".lib {kit.models / library} {getattr(entry, kind)}" for library, kind in LIBRARIES]
    lines += [
        f".temp {TEMPERATURE_C}",
        "",
        design.gain_cell.strip(),
        "",
        design.replica_bias.strip(),
        "",
        "* CELL AND REPLICA BIAS",
        "Xdut g d vg2 0 gain_cell",
        "Xbias vg2 vg1 0 replica_bias",
        f"Vdd vdd 0 {vdd:.6g}",
        f"Ibias vdd vg2 {design.bias_current:.9g}",
        "",
        "* BIAS TEES OF THE BENCH",
        "Vsense vdd feed 0",
        f"Lfeed feed d {FEED_H:g}",
        f"Lgate vg1 g {FEED_H:g}",
        f"Cblock1 p1 g {BLOCK_F:g}",
        f"Cblock2 d p2 {BLOCK_F:g}",
    ]
    return lines


def bias_control(design: Design) -> list[str]:
    lines = ["set numdgt=15", "op"]
    lines += [f"let op_{name} = {vector.format(node=design.cascode_node)}" for name, vector in BIAS.items()]
    lines.append("print " + " ".join(f"op_{name}" for name in BIAS))
    return lines


def title(entry: Corner, vdd: float, analysis: str) -> str:
    return (f"* gain cell {analysis} at {entry.name} ({entry.mos}, {entry.res}, {entry.cap}), "
            f"{vdd:g} V, {TEMPERATURE_C} C")


def sp_deck(kit: Kit, entry: Corner, vdd: float, design: Design) -> str:
    columns = " ".join(ngspice.S_COLUMNS[1:])
    return "\n".join([
        title(entry, vdd, "S parameters"),
        *bench(kit, entry, vdd, design),
        "",
        "* PORTS",
        f"Vport1 p1 0 dc 0 ac 1 portnum 1 z0 {REFERENCE_OHM:g}",
        f"Vport2 p2 0 dc 0 ac 0 portnum 2 z0 {REFERENCE_OHM:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *bias_control(design),
        f"sp lin {POINTS} {START_HZ:.17g} {STOP_HZ:.17g}",
        f"wrdata {ngspice.SP_DATA} {columns}",
        ".endc",
        ".end",
    ]) + "\n"


# RESULTS
@dataclass(frozen=True)
class Case:
    corner: Corner
    vdd: float
    frequency: np.ndarray               # Hz
    s: np.ndarray                       # (points, 2, 2), port 1 gate, port 2 drain
    bias: dict                          # drain_current (A), vg1, vg2, cascode_node (V)
    density: float                      # A per finger

    @property
    def name(self) -> str:
        return case_name(self.corner.name, self.vdd)

    @property
    def density_ma(self) -> float:
        return round(self.density * 1e3, 9)

    @property
    def y(self) -> np.ndarray:
        return y_of_s(self.s)

    def cell(self) -> Cell:
        return Cell(self.y, None)


def grid() -> np.ndarray:
    return np.linspace(START_HZ, STOP_HZ, POINTS)


def read_bias(output: str) -> dict[str, float]:
    """The op figures that the deck prints, each on exactly one line."""
    bias = {}
    for name in BIAS:
        lines = re.findall(rf"^op_{name} = (.*)$", output, re.MULTILINE)
        if len(lines) != 1:
            raise CellError(f"ngspice output: {len(lines)} lines for op_{name}, expected 1")
        text = lines[0].strip()
        try:
            value = float(text)
        except ValueError:
            raise CellError(f"ngspice output: op_{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise CellError(f"ngspice output: op_{name} is not finite: {text!r}")
        bias[name] = value
    return bias


def read_case(entry: Corner, vdd: float, design: Design, folder, output: str) -> Case:
    """The case from a finished run's folder and output."""
    label = run_label(entry, vdd, design)
    try:
        frequency, s = ngspice.read_sp(Path(folder) / ngspice.SP_DATA, POINTS)
    except ngspice.SpiceError as error:
        raise CellError(f"{label}: {error}") from None
    if not np.allclose(frequency, grid(), rtol=1e-9, atol=0):
        raise CellError(f"{label}: the sweep is not {POINTS} points from {START_HZ:g} to {STOP_HZ:g} Hz")
    try:
        bias = read_bias(output)
    except CellError as error:
        raise CellError(f"{label}: {error}") from None
    ratio = bias["drain_current"] / design.drain_current
    if abs(ratio - 1) > BIAS_TOLERANCE:
        raise CellError(f"{label}: drain current {bias['drain_current'] * 1e3:.4g} mA is not within "
                        f"{BIAS_TOLERANCE:.0%} of {design.drain_current * 1e3:.6g} mA "
                        f"({design.density * 1e3:.6g} mA per finger on {design.fingers} fingers)")
    return Case(entry, vdd, frequency, s, bias, design.density)


def run_label(entry: Corner, vdd: float, design: Design) -> str:
    label = f"{entry.name}, {vdd:g} V"
    if design.netlist != "schematic":
        label += f", {design.density * 1e3:.6g} mA per finger"
    return label


def run_case(kit: Kit, entry: Corner, vdd: float, design: Design, folder, timeout_s: float = TIMEOUT_S) -> Case:
    """One ngspice run in a fresh folder."""
    check_kit(kit, (entry,))
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    try:
        result = ngspice.run(sp_deck(kit, entry, vdd, design), folder, timeout_s, data=(ngspice.SP_DATA,),
                             spiceinit=kit.spiceinit, pdk=kit.name, pdk_root=kit.root)
    except ngspice.SpiceError as error:
        raise CellError(f"{run_label(entry, vdd, design)}: {error}") from None
    return read_case(entry, vdd, design, folder, result.output)


def default_jobs(runs: int) -> int:
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(cores, runs))


def extract(kit: Kit, design: Design, work, timeout_s: float = TIMEOUT_S, jobs: int | None = None) -> list[Case]:
    """Every corner, supply and density of the design's set, each run on a thread of a fixed pool in its own
    folder under ``work``."""
    check_kit(kit, CORNERS)
    plan = [(entry, vdd, design.at_density(density)) for entry in CORNERS for vdd in SUPPLIES_V
            for density in design.densities()]
    if jobs is not None and jobs < 1:
        raise CellError(f"jobs {jobs}: must be 1 or more")
    work = Path(work)
    with ThreadPoolExecutor(max_workers=jobs or default_jobs(len(plan))) as pool:
        futures = [pool.submit(run_case, kit, entry, vdd, point, work / run_name(entry, vdd, point), timeout_s)
                   for entry, vdd, point in plan]
    cases, failures = [], []
    for future in futures:
        try:
            cases.append(future.result())
        except CellError as error:
            failures.append(str(error))
    if failures:
        raise CellError("extraction failed:\n" + "\n".join(failures))
    return cases


def run_name(entry: Corner, vdd: float, design: Design) -> str:
    name = case_name(entry.name, vdd)
    if design.netlist != "schematic":
        name += "_" + density_name(design.density * 1e3)
    return name


# SMALL-SIGNAL VALUES
def y_of_s(s: np.ndarray, reference: float = REFERENCE_OHM) -> np.ndarray:
    identity = np.eye(2)
    return np.linalg.solve(identity + s, identity - s) / reference


def small_signal(frequency: np.ndarray, y: np.ndarray) -> dict[str, np.ndarray]:
    """Cgs, Ggs, Cds, Gds, Cgd and the complex gm of a cell's Y at each frequency."""
    omega = 2 * np.pi * np.asarray(frequency)
    cgd = -y[:, 0, 1].imag / omega
    return {
        "cgs": y[:, 0, 0].imag / omega - cgd,
        "ggs": y[:, 0, 0].real,
        "cds": y[:, 1, 1].imag / omega - cgd,
        "gds": y[:, 1, 1].real,
        "cgd": cgd,
        "gm": y[:, 1, 0].copy(),
    }


def index_of(frequency: np.ndarray, ghz: float) -> int:
    index = int(np.argmin(np.abs(frequency - ghz * 1e9)))
    if not math.isclose(frequency[index], ghz * 1e9, rel_tol=1e-9):
        raise CellError(f"{ghz:g} GHz is not a point of the sweep")
    return index


def figures(case: Case) -> dict[str, float]:
    """The summary's figures of one case."""
    values = small_signal(case.frequency, case.y)
    result = {
        "drain_current_ma": case.bias["drain_current"] * 1e3,
        "vg1_v": case.bias["vg1"],
        "vg2_v": case.bias["vg2"],
        "cascode_node_v": case.bias["cascode_node"],
    }
    for ghz in SUMMARY_GHZ:
        k = index_of(case.frequency, ghz)
        result[f"cgs_{ghz}ghz_ff"] = values["cgs"][k] * 1e15
        result[f"cds_{ghz}ghz_ff"] = values["cds"][k] * 1e15
        result[f"cgd_{ghz}ghz_ff"] = values["cgd"][k] * 1e15
        result[f"gm_{ghz}ghz_ms"] = abs(values["gm"][k]) * 1e3
    k = index_of(case.frequency, 7)
    result["gm_phase_7ghz_deg"] = float(np.degrees(np.angle(values["gm"][k])))
    result["re_y11_7ghz_ms"] = values["ggs"][k] * 1e3
    result["re_y22_7ghz_ms"] = values["gds"][k] * 1e3
    return result


# WORST CASE
def worst(cases: dict, figure: str, lowest: bool = True) -> tuple:
    """The key of every case at the lowest (or highest) value of a figure, in the order given."""
    if not cases:
        raise CellError(f"{figure}: no cases to compare")
    values = {}
    for key, table in cases.items():
        if figure not in table:
            raise CellError(f"{figure}: case {key} does not give it")
        value = table[figure]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CellError(f"{figure}: case {key} gives {value!r}, not a finite number")
        values[key] = value
    extreme = min(values.values()) if lowest else max(values.values())
    return tuple(key for key, value in values.items() if value == extreme)


# FILES
def _header_source(design: Design) -> str:
    if design.netlist == "schematic":
        return design.source or "the sizing record"
    return f"{design.source or 'the sizing record'}, {design.gain_cell_source} and {design.replica_source}"


def touchstone_text(case: Case, design: Design) -> str:
    entry = case.corner
    lines = [
        f"! Generated by {cell_set(design.netlist).command} from {_header_source(design)}. Do not edit.",
        f"! Gain cell at {entry.name} ({entry.mos}, {entry.res}, {entry.cap}), VDD {case.vdd:g} V, "
        f"{TEMPERATURE_C} C, on the replica bias of {design.replica_fingers} fingers at "
        f"{case.density * design.replica_fingers * 1e3:g} mA",
    ]
    if design.netlist != "schematic":
        lines.append(f"! Density {case.density_ma:g} mA per finger on {design.fingers} fingers, cascode node "
                     f"{design.cascode_node}")
    lines += [
        f"! Drain current {case.bias['drain_current'] * 1e3:.4f} mA, VG1 {case.bias['vg1']:.4f} V, "
        f"VG2 {case.bias['vg2']:.4f} V, cascode node {case.bias['cascode_node']:.4f} V",
        "! Port 1 gate, port 2 drain, from ngspice .sp",
        f"# HZ S RI R {REFERENCE_OHM:g}",
    ]
    for f, s in zip(case.frequency, case.s):
        entries = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{f:.10e} " + " ".join(f"{v.real:.15e} {v.imag:.15e}" for v in entries))
    return "\n".join(lines) + "\n"


def read_touchstone(path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and S of a two-port Touchstone file as the extraction writes it (Hz, RI, 50 ohm)."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such Touchstone file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise CellError(f"{path}: the last line has no newline, so the file was cut short")
    option = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if option is not None:
                raise CellError(f"{path}: line {number} is a second option line")
            option = body[1:].upper().split()
            if option != ["HZ", "S", "RI", "R", f"{REFERENCE_OHM:g}"]:
                raise CellError(f"{path}: line {number}: option line {body!r}, expected '# HZ S RI R 50'")
            continue
        if option is None:
            raise CellError(f"{path}: line {number} comes before the option line")
        rows.append(ngspice.numeric_row(path, number, body, 9, CellError))
    if option is None:
        raise CellError(f"{path}: no option line")
    if len(rows) < 2:
        raise CellError(f"{path}: {len(rows)} points, a sweep needs two or more")
    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CellError(f"{path}: the frequencies are not positive and increasing")
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(rows), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return frequency, s


def _number(value: float) -> str:
    text = f"{value:.6g}"
    return text if "." in text or "e" in text else text + ".0"


def summary_text(cases: list[Case], design: Design) -> str:
    lines = [f"# Generated by {cell_set(design.netlist).command} from {_header_source(design)}. Do not edit."]
    if design.netlist == "schematic":
        lines += [
            "# The gain cell on its replica bias at each corner and supply. Capacitances and",
            "# |gm| are taken from Y as the cell command prints them.",
        ]
    else:
        lines += [
            f"# The gain cell on its replica bias, both from the {design.netlist} netlists, at each",
            "# corner and supply and at three drain current densities per finger. Capacitances",
            "# and |gm| are taken from Y as the cell command prints them.",
        ]
    lines += [
        "",
        f'kit = "{KIT}"',
        f"temperature_c = {TEMPERATURE_C}",
        f"reference_ohm = {_number(REFERENCE_OHM)}",
        f"start_ghz = {_number(START_HZ / 1e9)}",
        f"stop_ghz = {_number(STOP_HZ / 1e9)}",
        f"points = {POINTS}",
    ]
    if design.netlist == "schematic":
        lines += [
            f"replica_fingers = {design.replica_fingers}",
            f"density_ma = {_number(design.density * 1e3)}",
            f"bias_current_ma = {_number(design.bias_current * 1e3)}",
        ]
    else:
        densities = ", ".join(_number(density * 1e3) for density in design.densities())
        lines += [
            f'netlist = "{design.netlist}"',
            f'gain_cell_netlist = "{design.gain_cell_source}"',
            f'replica_netlist = "{design.replica_source}"',
            f'cascode_node = "{design.cascode_node}"',
            f"fingers = {design.fingers}",
            f"replica_fingers = {design.replica_fingers}",
            f"record_density_ma = {_number(design.record_density * 1e3)}",
            f"densities_ma = [{densities}]",
        ]
    for case in cases:
        lines += [
            "",
            "[[case]]",
            f'corner = "{case.corner.name}"',
            f"vdd_v = {case.vdd:g}",
        ]
        if design.netlist != "schematic":
            lines.append(f"density_ma = {_number(case.density_ma)}")
        lines.append(f'touchstone = "{touchstone_name(case, design)}"')
        lines += [f"{name} = {_number(value)}" for name, value in figures(case).items()]
    return "\n".join(lines) + "\n"


def touchstone_name(case: Case, design: Design) -> str:
    if design.netlist == "schematic":
        return f"gain_cell_{case.name}.s2p"
    return f"gain_cell_{case.name}_{density_name(case.density_ma)}.s2p"


def write(cases: list[Case], design: Design, folder) -> list[Path]:
    """The set's files, written from scratch: every Touchstone file and summary already in the folder goes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in sorted(folder.glob("gain_cell_*.s2p")) + [folder / SUMMARY]:
        path.unlink(missing_ok=True)
    written = []
    for case in cases:
        path = folder / touchstone_name(case, design)
        path.write_text(touchstone_text(case, design))
        written.append(path)
    path = folder / SUMMARY
    path.write_text(summary_text(cases, design))
    written.append(path)
    return written


# READING A SET
BIAS_KEYS = ("drain_current_ma", "vg1_v", "vg2_v", "cascode_node_v")


@dataclass(frozen=True)
class CaseData:
    frequency: np.ndarray               # Hz
    y: np.ndarray                       # (points, 2, 2), port 1 gate, port 2 drain
    bias: dict                          # drain_current_ma, vg1_v, vg2_v, cascode_node_v
    density_ma: float                   # per finger
    sources: tuple[Path, ...]           # the Touchstone files read


def read_summary(folder) -> dict:
    path = Path(folder) / SUMMARY
    if not path.is_file():
        raise CellError(f"{path}: no such summary ({COMMAND} writes it)")
    data = textfile.read_toml(path, CellError, "the cell summary")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CellError(f"{path}: holds no [[case]] tables")
    return data


def load_summary(folder) -> list[dict]:
    return read_summary(folder)["case"]


def _finite(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CellError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _density(value, where: str) -> float:
    value = _finite(value, where)
    if value <= 0:
        raise CellError(f"{where} is {value!r}, not above zero")
    return value


def _same_density(first: float, second: float) -> bool:
    return math.isclose(first, second, rel_tol=DENSITY_TOLERANCE, abs_tol=0)


def _case_density(table: dict, data: dict, path: Path, label: str) -> float:
    # The schematic set has one density and gives it once, in the summary.
    if "density_ma" in table:
        return _density(table["density_ma"], f"{path}: density_ma of a case at {label}")
    if "density_ma" in data:
        return _density(data["density_ma"], f"{path}: density_ma")
    raise CellError(f"{path}: a case at {label} has no density_ma, and the summary gives none")


def _record_density(data: dict, path: Path) -> float:
    for key in ("record_density_ma", "density_ma"):
        if key in data:
            return _density(data[key], f"{path}: {key}")
    raise CellError(f"{path}: gives neither record_density_ma nor density_ma")


def quadratic_weights(nodes, x: float) -> np.ndarray:
    """The Lagrange weights at ``x`` of the quadratic through three distinct nodes."""
    if len(nodes) != 3 or len(set(nodes)) != 3:
        raise CellError(f"the quadratic needs three distinct densities, not {list(nodes)}")
    weights = np.ones(3)
    for i, node in enumerate(nodes):
        for j, other in enumerate(nodes):
            if j != i:
                weights[i] *= (x - other) / (node - other)
    return weights


def _cases_at(data: dict, path: Path, entry: Corner, vdd: float) -> dict[float, dict]:
    label = f"{entry.name}, {vdd:g} V"
    found = {}
    for table in data["case"]:
        value = table.get("vdd_v")
        if table.get("corner") != entry.name or isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        if not math.isclose(value, vdd, rel_tol=0, abs_tol=1e-6):
            continue
        density = _case_density(table, data, path, label)
        if any(_same_density(density, other) for other in found):
            raise CellError(f"{path}: two cases at {label}, {density:g} mA per finger")
        found[density] = table
    if len(found) not in (1, 3):
        listed = ", ".join(f"{density:g}" for density in sorted(found)) or "none"
        raise CellError(f"{path}: {len(found)} densities at {label} ({listed} mA per finger), expected 1 or 3")
    return dict(sorted(found.items()))


def case_data(folder, corner_name: str, vdd: float, density_ma: float | None = None) -> CaseData:
    """The gain cell's Y and bias at one corner and supply, and at a density per finger (default the record's).

    A set of one density gives that density only. A set of three gives any
    density from its lowest to its highest, with every Y entry (real and
    imaginary part) at every frequency, and every bias figure, taken on the
    quadratic through the three. Nothing is extrapolated.
    """
    entry = corner(corner_name)
    vdd = supply(vdd)
    folder = Path(folder)
    path = folder / SUMMARY
    data = read_summary(folder)
    label = f"{entry.name}, {vdd:g} V"
    tables = _cases_at(data, path, entry, vdd)
    nodes = list(tables)

    if density_ma is None:
        wanted = _record_density(data, path)
    else:
        wanted = _density(density_ma, "the density per finger (mA)")
    matched = [node for node in nodes if _same_density(node, wanted)]
    if matched:
        wanted = matched[0]
    elif len(nodes) == 1:
        raise CellError(f"{path}: holds {nodes[0]:g} mA per finger only, at {label}, not {wanted:g} mA")
    elif not nodes[0] < wanted < nodes[-1]:
        raise CellError(f"{path}: {wanted:g} mA per finger is outside {nodes[0]:g} to {nodes[-1]:g} mA at {label}, "
                        "and the set is not extrapolated")
    weights = np.ones(1) if len(nodes) == 1 else quadratic_weights(nodes, wanted)

    # FILES OF THE CASE
    sources, grids, admittances, biases = [], [], [], []
    for density, table in tables.items():
        where = f"{path}: the case at {label}, {density:g} mA per finger"
        name = table.get("touchstone")
        if not isinstance(name, str) or not name:
            raise CellError(f"{where} names no touchstone file")
        missing = [key for key in BIAS_KEYS if key not in table]
        if missing:
            raise CellError(f"{where} lacks {', '.join(missing)}")
        biases.append([_finite(table[key], f"{where}: {key}") for key in BIAS_KEYS])
        source = folder / name
        frequency, s = read_touchstone(source)
        if grids and (len(frequency) != len(grids[0]) or not np.allclose(frequency, grids[0], rtol=1e-9, atol=0)):
            raise CellError(f"{source}: its frequencies are not those of {sources[0]}")
        sources.append(source)
        grids.append(frequency)
        admittances.append(y_of_s(s))

    y = np.tensordot(weights, np.array(admittances), axes=1)
    bias = dict(zip(BIAS_KEYS, (float(value) for value in weights @ np.array(biases))))
    return CaseData(grids[0], y, bias, wanted, tuple(sources))


# COMMAND
def report(corner_name: str, vdd: float, folder, density_ma: float | None = None) -> str:
    """The bias and the small-signal values of one case from the written files, at a density per finger."""
    entry = corner(corner_name)
    vdd = supply(vdd)
    data = case_data(folder, corner_name, vdd, density_ma)
    values = small_signal(data.frequency, data.y)
    if len(data.sources) == 1:
        origin = [f"from {data.sources[0]}"]
    else:
        origin = ["on the quadratic in density through"] + [f"  {source}" for source in data.sources]

    lines = [
        f"gain cell at {entry.name} ({entry.mos}, {entry.res}, {entry.cap}), VDD {vdd:g} V, {TEMPERATURE_C} C, "
        f"{data.density_ma:g} mA per finger",
        *origin,
        "",
        f"drain current   {data.bias['drain_current_ma']:8.3f} mA",
        f"VG1             {data.bias['vg1_v']:8.4f} V",
        f"VG2             {data.bias['vg2_v']:8.4f} V",
        f"cascode node    {data.bias['cascode_node_v']:8.4f} V",
        "",
        f"{'f (GHz)':>8} {'Cgs (fF)':>9} {'Ggs (mS)':>9} {'Cds (fF)':>9} {'Gds (mS)':>9} {'Cgd (fF)':>9} "
        f"{'|gm| (mS)':>10} {'gm (deg)':>9}",
    ]
    for ghz in REPORT_GHZ:
        k = index_of(data.frequency, ghz)
        gm = values["gm"][k]
        lines.append(f"{ghz:8g} {values['cgs'][k] * 1e15:9.1f} {values['ggs'][k] * 1e3:9.3f} "
                     f"{values['cds'][k] * 1e15:9.1f} {values['gds'][k] * 1e3:9.3f} {values['cgd'][k] * 1e15:9.2f} "
                     f"{abs(gm) * 1e3:10.2f} {math.degrees(np.angle(gm)):9.1f}")
    return "\n".join(lines) + "\n"


def extraction_report(cases: list[Case], written: list[Path], design: Design | None = None) -> str:
    with_density = design is not None and design.netlist != "schematic"
    width = 16 if with_density else 9
    header = (f"{'case':<{width}} {'Id (mA)':>8} {'VG1 (V)':>8} {'VG2 (V)':>8} {'mid (V)':>8} {'Cgs (fF)':>9} "
              f"{'Cds (fF)':>9} {'Cgd (fF)':>9} {'|gm| 1':>7} {'|gm| 7':>7} {'ReY11 7':>8}")
    lines = ["Cgs, Cds and Cgd at 1 GHz, |gm| in mS at 1 and 7 GHz, Re Y11 in mS at 7 GHz", "", header]
    tables = {}
    for case in cases:
        values = figures(case)
        tables.setdefault(case.density_ma, {})[(case.corner.name, case.vdd)] = values
        name = f"{case.corner.name} {case.vdd:g}" + (f" {case.density_ma:g}" if with_density else "")
        lines.append(f"{name:<{width}} {values['drain_current_ma']:8.3f} "
                     f"{values['vg1_v']:8.4f} {values['vg2_v']:8.4f} {values['cascode_node_v']:8.4f} "
                     f"{values['cgs_1ghz_ff']:9.1f} {values['cds_1ghz_ff']:9.1f} {values['cgd_1ghz_ff']:9.2f} "
                     f"{values['gm_1ghz_ms']:7.2f} {values['gm_7ghz_ms']:7.2f} {values['re_y11_7ghz_ms']:8.3f}")
    lines.append("")
    for density, table in tables.items():
        where = f" at {density:g} mA per finger" if with_density else ""
        for figure, lowest, meaning in (("gm_7ghz_ms", True, "lowest |gm| at 7 GHz"),
                                        ("cascode_node_v", True, "lowest cascode node")):
            keys = worst(table, figure, lowest)
            names = ", ".join(f"{name} {vdd:g} V" for name, vdd in keys)
            lines.append(f"{meaning}{where}: {names} ({table[keys[0]][figure]:#.4g})")
    lines += ["", "written:"] + [f"  {path}" for path in written]
    return "\n".join(lines) + "\n"


def command(extract_all: bool, corner_name: str | None, vdd: float | None, cases, record, netlists, work,
            pdk_root=None, timeout_s: float = TIMEOUT_S, netlist: str = "schematic", extracted=EXTRACTED_NETLIST,
            density_ma: float | None = None, jobs: int | None = None, extracted_replica=EXTRACTED_REPLICA) -> str:
    """The cell subcommand: one case from the written files, or every case of a set extracted and written."""
    chosen = cell_set(netlist)
    cases = chosen.cases if cases is None else cases
    if extract_all:
        if corner_name is not None or vdd is not None:
            raise CellError("cell: --extract runs every corner and supply, so it takes no --corner or --vdd")
        if density_ma is not None:
            raise CellError("cell: --extract runs every density of the set, so it takes no --density")
        design = load_design(record, netlists, chosen.netlist, extracted, extracted_replica)
        found = extract(default_kit(pdk_root), design, Path(work) if work is not None else
                        Path("build") / "cell" / chosen.netlist, timeout_s, jobs)
        return extraction_report(found, write(found, design, cases), design)
    if corner_name is None or vdd is None:
        raise CellError("cell: give --corner and --vdd, or --extract")
    return report(corner_name, vdd, cases, density_ma)
