"""The gain cell's small-signal values from ngspice, at each corner and supply."""

from __future__ import annotations

import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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

# The run's drain current must lie this close to the record's, because the
# replica only mirrors the current and a bench fault would show here first.
BIAS_TOLERANCE = 0.05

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

# Op vectors of the bench, printed under these names
BIAS = {
    "drain_current": "vsense#branch",
    "vg1": "v(vg1)",
    "vg2": "v(vg2)",
    "cascode_node": "v(xdut.mid)",
}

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
    drain_current: float                # A, the record's
    bias_current: float                 # A, into the replica, one finger's share
    source: str = ""                    # the record's path, for the file headers


def load_design(record_path, netlists) -> Design:
    """The two netlists of ``make netlists`` and the bias current from the sizing record."""
    try:
        record = record_module.load(record_path)
    except record_module.RecordError as error:
        raise CellError(str(error)) from None
    drain_current = record["cell"]["drain_current_ma"] * 1e-3
    fingers = record["cell"]["common_source"]["fingers"]

    texts = {}
    for name, pins in SUBCIRCUITS.items():
        path = Path(netlists) / f"{name}.spice"
        if not path.is_file():
            raise CellError(f"{path}: no such netlist (make netlists writes it)")
        text = path.read_text()
        if not re.search(rf"^\.subckt {name} {pins}\s*$", text, re.IGNORECASE | re.MULTILINE):
            raise CellError(f"{path}: holds no .subckt {name} {pins}")
        texts[name] = text
    return Design(texts["gain_cell"], texts["replica_bias"], drain_current, drain_current / fingers,
                  str(record_path))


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


def bias_control() -> list[str]:
    lines = ["set numdgt=15", "op"]
    lines += [f"let op_{name} = {vector}" for name, vector in BIAS.items()]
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
        *bias_control(),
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

    @property
    def name(self) -> str:
        return case_name(self.corner.name, self.vdd)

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
    label = f"{entry.name}, {vdd:g} V"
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
                        f"{BIAS_TOLERANCE:.0%} of the record's {design.drain_current * 1e3:g} mA")
    return Case(entry, vdd, frequency, s, bias)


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
        raise CellError(f"{entry.name}, {vdd:g} V: {error}") from None
    return read_case(entry, vdd, design, folder, result.output)


def extract(kit: Kit, design: Design, work, timeout_s: float = TIMEOUT_S, jobs: int | None = None) -> list[Case]:
    """Every corner at every supply, each run on its own thread in its own folder under ``work``."""
    check_kit(kit, CORNERS)
    plan = [(entry, vdd) for entry in CORNERS for vdd in SUPPLIES_V]
    work = Path(work)
    with ThreadPoolExecutor(max_workers=jobs or len(plan)) as pool:
        futures = [pool.submit(run_case, kit, entry, vdd, design, work / case_name(entry.name, vdd), timeout_s)
                   for entry, vdd in plan]
    cases, failures = [], []
    for future in futures:
        try:
            cases.append(future.result())
        except CellError as error:
            failures.append(str(error))
    if failures:
        raise CellError("extraction failed:\n" + "\n".join(failures))
    return cases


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
def touchstone_text(case: Case, design: Design) -> str:
    entry = case.corner
    lines = [
        f"! Generated by {COMMAND} from {design.source or 'the sizing record'}. Do not edit.",
        f"! Gain cell at {entry.name} ({entry.mos}, {entry.res}, {entry.cap}), VDD {case.vdd:g} V, "
        f"{TEMPERATURE_C} C, on the replica bias at {design.bias_current * 1e3:g} mA",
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
    lines = [
        f"# Generated by {COMMAND} from {design.source or 'the sizing record'}. Do not edit.",
        "# The gain cell on its replica bias at each corner and supply. Capacitances and",
        "# |gm| are taken from Y as the cell command prints them.",
        "",
        f'kit = "{KIT}"',
        f"temperature_c = {TEMPERATURE_C}",
        f"reference_ohm = {_number(REFERENCE_OHM)}",
        f"start_ghz = {_number(START_HZ / 1e9)}",
        f"stop_ghz = {_number(STOP_HZ / 1e9)}",
        f"points = {POINTS}",
        f"bias_current_ma = {_number(design.bias_current * 1e3)}",
    ]
    for case in cases:
        lines += [
            "",
            "[[case]]",
            f'corner = "{case.corner.name}"',
            f"vdd_v = {case.vdd:g}",
            f'touchstone = "{touchstone_name(case)}"',
        ]
        lines += [f"{name} = {_number(value)}" for name, value in figures(case).items()]
    return "\n".join(lines) + "\n"


def touchstone_name(case: Case) -> str:
    return f"gain_cell_{case.name}.s2p"


def write(cases: list[Case], design: Design, folder) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for case in cases:
        path = folder / touchstone_name(case)
        path.write_text(touchstone_text(case, design))
        written.append(path)
    path = folder / SUMMARY
    path.write_text(summary_text(cases, design))
    written.append(path)
    return written


def load_summary(folder) -> list[dict]:
    path = Path(folder) / SUMMARY
    if not path.is_file():
        raise CellError(f"{path}: no such summary ({COMMAND} writes it)")
    data = textfile.read_toml(path, CellError, "the cell summary")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise CellError(f"{path}: holds no [[case]] tables")
    return entries


# COMMAND
def _find(entries: list[dict], entry: Corner, vdd: float, folder) -> dict:
    found = [table for table in entries if table.get("corner") == entry.name
             and isinstance(table.get("vdd_v"), (int, float)) and math.isclose(table["vdd_v"], vdd, abs_tol=1e-6)]
    if len(found) != 1:
        raise CellError(f"{Path(folder) / SUMMARY}: {len(found)} cases at {entry.name}, {vdd:g} V, expected 1")
    return found[0]


def report(corner_name: str, vdd: float, folder) -> str:
    """The bias and the small-signal values of one case from the written files."""
    entry = corner(corner_name)
    vdd = supply(vdd)
    table = _find(load_summary(folder), entry, vdd, folder)
    missing = [key for key in ("touchstone", "drain_current_ma", "vg1_v", "vg2_v", "cascode_node_v")
               if key not in table]
    if missing:
        raise CellError(f"{Path(folder) / SUMMARY}: the case at {entry.name}, {vdd:g} V lacks {', '.join(missing)}")
    path = Path(folder) / table["touchstone"]
    frequency, s = read_touchstone(path)
    values = small_signal(frequency, y_of_s(s))

    lines = [
        f"gain cell at {entry.name} ({entry.mos}, {entry.res}, {entry.cap}), VDD {vdd:g} V, {TEMPERATURE_C} C",
        f"from {path}",
        "",
        f"drain current   {table['drain_current_ma']:8.3f} mA",
        f"VG1             {table['vg1_v']:8.4f} V",
        f"VG2             {table['vg2_v']:8.4f} V",
        f"cascode node    {table['cascode_node_v']:8.4f} V",
        "",
        f"{'f (GHz)':>8} {'Cgs (fF)':>9} {'Ggs (mS)':>9} {'Cds (fF)':>9} {'Gds (mS)':>9} {'Cgd (fF)':>9} "
        f"{'|gm| (mS)':>10} {'gm (deg)':>9}",
    ]
    for ghz in REPORT_GHZ:
        k = index_of(frequency, ghz)
        gm = values["gm"][k]
        lines.append(f"{ghz:8g} {values['cgs'][k] * 1e15:9.1f} {values['ggs'][k] * 1e3:9.3f} "
                     f"{values['cds'][k] * 1e15:9.1f} {values['gds'][k] * 1e3:9.3f} {values['cgd'][k] * 1e15:9.2f} "
                     f"{abs(gm) * 1e3:10.2f} {math.degrees(np.angle(gm)):9.1f}")
    return "\n".join(lines) + "\n"


def extraction_report(cases: list[Case], written: list[Path]) -> str:
    header = (f"{'case':<9} {'Id (mA)':>8} {'VG1 (V)':>8} {'VG2 (V)':>8} {'mid (V)':>8} {'Cgs (fF)':>9} "
              f"{'Cds (fF)':>9} {'Cgd (fF)':>9} {'|gm| 1':>7} {'|gm| 7':>7} {'ReY11 7':>8}")
    lines = ["Cgs, Cds and Cgd at 1 GHz, |gm| in mS at 1 and 7 GHz, Re Y11 in mS at 7 GHz", "", header]
    table = {}
    for case in cases:
        values = figures(case)
        table[(case.corner.name, case.vdd)] = values
        lines.append(f"{case.corner.name + ' ' + format(case.vdd, 'g'):<9} {values['drain_current_ma']:8.3f} "
                     f"{values['vg1_v']:8.4f} {values['vg2_v']:8.4f} {values['cascode_node_v']:8.4f} "
                     f"{values['cgs_1ghz_ff']:9.1f} {values['cds_1ghz_ff']:9.1f} {values['cgd_1ghz_ff']:9.2f} "
                     f"{values['gm_1ghz_ms']:7.2f} {values['gm_7ghz_ms']:7.2f} {values['re_y11_7ghz_ms']:8.3f}")
    lines.append("")
    for figure, lowest, meaning in (("gm_7ghz_ms", True, "lowest |gm| at 7 GHz"),
                                    ("cascode_node_v", True, "lowest cascode node")):
        keys = worst(table, figure, lowest)
        names = ", ".join(f"{name} {vdd:g} V" for name, vdd in keys)
        lines.append(f"{meaning}: {names} ({table[keys[0]][figure]:#.4g})")
    lines += ["", "written:"] + [f"  {path}" for path in written]
    return "\n".join(lines) + "\n"


def command(extract_all: bool, corner_name: str | None, vdd: float | None, cases, record, netlists, work,
            pdk_root=None, timeout_s: float = TIMEOUT_S) -> str:
    """The cell subcommand: one case from the written files, or every case extracted and written."""
    if extract_all:
        if corner_name is not None or vdd is not None:
            raise CellError("cell: --extract runs every corner and supply, so it takes no --corner or --vdd")
        design = load_design(record, netlists)
        found = extract(default_kit(pdk_root), design, work, timeout_s)
        return extraction_report(found, write(found, design, cases))
    if corner_name is None or vdd is None:
        raise CellError("cell: give --corner and --vdd, or --extract")
    return report(corner_name, vdd, cases)
