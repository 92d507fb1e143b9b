"""A gate and drain line described in TOML, read into sections for the line model."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf

from . import mutual, passives
from . import record as record_module
from . import spiral as spiral_module
from . import stack as stack_module
from . import textfile, winding
from .amplifier import Floorplan, Ladder
from .network import Cell, Coupling, Spiral
from .section import Section, SectionError, Substrate

# FIELDS
# Each key carries its unit, and its scale to SI, and how low it may go.
# A value is a number or a table {f_ghz = [...], value = [...]}, which is
# interpolated linearly and must span the whole sweep. The [network] keys
# take numbers only, and those of the terminations and DC blocks may instead
# give one number for each corner.
SUBSTRATE_FIELDS = {
    "cox_ff": (1e-15, "positive"),
    "csi_ff": (1e-15, "positive"),
    "rsi_ohm": (1.0, "positive"),
}
GATE_FIELDS = {
    "ls_nh": (1e-9, "positive"),
    "rs_ohm": (1.0, "non-negative"),
    "cgs_pf": (1e-12, "positive"),
    "ggs_ms": (1e-3, "any"),
}
DRAIN_FIELDS = {
    "ls_nh": (1e-9, "positive"),
    "rs_ohm": (1.0, "non-negative"),
    "cds_pf": (1e-12, "positive"),
    "gds_ms": (1e-3, "any"),
    "cx_pf": (1e-12, "positive"),
}
OPTIONAL = {"ggs_ms", "gds_ms", "cx_pf"}
CELL_FIELDS = {
    "gm_ms": (1e-3, "any"),
    "gm_phase_deg": (1.0, "any"),
    "cgd_ff": (1e-15, "non-negative"),
}
NETWORK_FIELDS = {
    "input_block_pf": (1e-12, "positive"),
    "output_block_pf": (1e-12, "positive"),
    "gate_termination_ohm": (1.0, "positive"),
    "drain_termination_ohm": (1.0, "positive"),
    "gate_termination_block_pf": (1e-12, "positive"),
    "drain_termination_block_pf": (1e-12, "positive"),
    "decoupling_pf": (1e-12, "positive"),
    "pad_ff": (1e-15, "positive"),
    "gate_bias_kohm": (1e3, "positive"),
    "reference_ohm": (1.0, "positive"),
}
NETWORK_OPTIONAL = {"pad_ff", "gate_bias_kohm", "reference_ohm", "decoupling_pf"}
# The Amplifier field of each [network] key that may give a value for each corner
NETWORK_PARTS = {
    "input_block_pf": "input_block",
    "output_block_pf": "output_block",
    "gate_termination_ohm": "gate_termination",
    "drain_termination_ohm": "drain_termination",
    "gate_termination_block_pf": "gate_termination_block",
    "drain_termination_block_pf": "drain_termination_block",
}
FEED_FIELDS = {
    "ls_nh": (1e-9, "positive"),
    "rs_ohm": (1.0, "non-negative"),
    "winding_ff": (1e-15, "positive"),
}
TOP_LEVEL = {"title", "frequency", "gate", "drain", "cell", "network", "published", "coils"}
COIL_TABLES = ("gate", "drain", "network.feed")
FIGURES = {
    "alpha_ratio": "alpha_g / alpha_d - 1",
    "beta_ratio": "beta_g / beta_d - 1",
    "optimum_at_least": "the highest frequency up to which the optimum is at least this many stages",
}
LINE_FIGURES = ("alpha_ratio", "beta_ratio")


@dataclass(frozen=True)
class Statement:
    """A published statement about the line, printed beside the model's figure."""

    text: str
    source: str
    figure: str                         # a key of FIGURES
    frequency: float                    # Hz
    value: float


@dataclass(frozen=True)
class LineFile:
    frequency: np.ndarray               # Hz
    gate: Section
    drain: Section
    transconductance: np.ndarray | None
    stages: int | None
    statements: tuple[Statement, ...]
    title: str
    ladder: Ladder | None = None        # with a [network] table, at the cell's corner
    touchstone: Path | None = None      # the cell's Touchstone file, where [cell] names one
    corner: str | None = None           # the cell's corner, where [cell] names one


# HELPERS
def _number(name: str, value, lowest: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SectionError(f"{name}: must be a number")
    if not math.isfinite(value):
        raise SectionError(f"{name}: {value} is not a finite number")
    if lowest == "positive" and value <= 0:
        raise SectionError(f"{name}: {value} must be above zero")
    if lowest == "non-negative" and value < 0:
        raise SectionError(f"{name}: {value} must not be negative")
    return float(value)


def _keys(table, allowed, required, where: str) -> dict:
    if not isinstance(table, dict):
        raise SectionError(f"{where}: must be a table")
    prefix = f"{where}." if where else ""
    for key in table:
        if key not in allowed:
            raise SectionError(f"{prefix}{key}: unknown key")
    for key in required:
        if key not in table:
            raise SectionError(f"{prefix}{key}: missing key")
    return table


def _sweep_value(name: str, value, scale: float, lowest: str, frequency: np.ndarray):
    """A scalar, or the table's values interpolated onto the sweep."""
    if not isinstance(value, dict):
        return _number(name, value, lowest) * scale
    _keys(value, {"f_ghz", "value"}, ("f_ghz", "value"), name)
    points = value["f_ghz"]
    values = value["value"]
    for key, items in (("f_ghz", points), ("value", values)):
        if not isinstance(items, list) or len(items) < 2:
            raise SectionError(f"{name}.{key}: must be a list of two or more numbers")
    if len(points) != len(values):
        raise SectionError(f"{name}: f_ghz has {len(points)} points and value has {len(values)}")
    table_frequency = np.array([_number(f"{name}.f_ghz", item, "non-negative") for item in points]) * 1e9
    table_value = np.array([_number(f"{name}.value", item, lowest) for item in values]) * scale
    if np.any(np.diff(table_frequency) <= 0):
        raise SectionError(f"{name}.f_ghz: does not increase")
    if frequency[0] < table_frequency[0] or frequency[-1] > table_frequency[-1]:
        raise SectionError(
            f"{name}: the sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz is outside "
            f"the table's {table_frequency[0] / 1e9:g} to {table_frequency[-1] / 1e9:g} GHz")
    return np.interp(frequency, table_frequency, table_value)


def _frequency(table) -> np.ndarray:
    table = _keys(table, {"start_ghz", "stop_ghz", "points", "list_ghz"}, (), "frequency")
    if "list_ghz" in table:
        if set(table) != {"list_ghz"}:
            raise SectionError("frequency: give either list_ghz or start_ghz, stop_ghz and points")
        items = table["list_ghz"]
        if not isinstance(items, list) or not items:
            raise SectionError("frequency.list_ghz: must be a list of one or more numbers")
        grid = np.array([_number("frequency.list_ghz", item, "positive") for item in items]) * 1e9
        if np.any(np.diff(grid) <= 0):
            where = int(np.argmax(np.diff(grid) <= 0))
            raise SectionError(
                f"frequency.list_ghz: {grid[where + 1] / 1e9:g} GHz after {grid[where] / 1e9:g} GHz does not increase")
        return grid
    _keys(table, {"start_ghz", "stop_ghz", "points"}, ("start_ghz", "stop_ghz", "points"), "frequency")
    start = _number("frequency.start_ghz", table["start_ghz"], "positive")
    stop = _number("frequency.stop_ghz", table["stop_ghz"], "positive")
    points = table["points"]
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise SectionError("frequency.points: must be a whole number of at least 2")
    if stop <= start:
        raise SectionError(f"frequency.stop_ghz: {stop:g} GHz does not lie above start_ghz {start:g} GHz")
    return np.linspace(start, stop, points) * 1e9


def _substrate(table, where: str, frequency: np.ndarray) -> Substrate | None:
    """A spiral end: cox_ff alone over a grounded shield, or with csi_ff and rsi_ohm over the substrate."""
    if table is None:
        return None
    table = _keys(table, SUBSTRATE_FIELDS, ("cox_ff",), where)
    if ("csi_ff" in table) != ("rsi_ohm" in table):
        missing = "rsi_ohm" if "csi_ff" in table else "csi_ff"
        raise SectionError(f"{where}.{missing}: missing key, as csi_ff and rsi_ohm go together")
    values = {key: _sweep_value(f"{where}.{key}", table[key], scale, lowest, frequency)
              for key, (scale, lowest) in SUBSTRATE_FIELDS.items() if key in table}
    return Substrate(values["cox_ff"], values.get("csi_ff"), values.get("rsi_ohm"))


def _line(table, name: str, fields: dict, frequency: np.ndarray, measured=None) -> Section:
    """One line's section. With a measured cell, its Y gives the tap's C and G in place of the keys."""
    tap_keys = ("cgs_pf", "ggs_ms") if name == "gate" else ("cds_pf", "gds_ms")
    if measured is not None:
        for key in tap_keys:
            if isinstance(table, dict) and key in table:
                raise SectionError(f"{name}.{key}: given here and by the cell's Touchstone file")
        fields = {key: value for key, value in fields.items() if key not in tap_keys}
    allowed = set(fields) | {"left", "right", "coil"}
    required = [key for key in fields if key not in OPTIONAL]
    table = _keys(table, allowed, required, name)
    values = {key: _sweep_value(f"{name}.{key}", table[key], scale, lowest, frequency)
              for key, (scale, lowest) in fields.items() if key in table}
    if measured is not None:
        port = 0 if name == "gate" else 1
        admittance = measured[:, port, port]
        values[tap_keys[0]] = admittance.imag / (2 * np.pi * frequency)
        values[tap_keys[1]] = admittance.real
        if np.any(values[tap_keys[0]] <= 0):
            raise SectionError(f"cell.touchstone: Im Y{port + 1}{port + 1} is not capacitive at every point")
    left = _substrate(table.get("left"), f"{name}.left", frequency)
    right = _substrate(table.get("right"), f"{name}.right", frequency)
    if name == "gate":
        return Section(values["ls_nh"], values["rs_ohm"], values["cgs_pf"], values.get("ggs_ms", 0.0),
                       None, left, right)
    return Section(values["ls_nh"], values["rs_ohm"], values["cds_pf"], values.get("gds_ms", 0.0),
                   values.get("cx_pf"), left, right)


def _touchstone(text, base: Path, frequency: np.ndarray) -> np.ndarray:
    """The cell's Y from a two-port Touchstone file, interpolated linearly onto the sweep."""
    if not isinstance(text, str) or not text:
        raise SectionError("cell.touchstone: must be the path of a Touchstone file")
    path = base / text
    if not path.is_file():
        raise SectionError(f"cell.touchstone: {path} can't be read (no such file)")
    try:
        measured = skrf.Network(str(path))
    except Exception as error:                                  # scikit-rf raises many kinds here
        raise SectionError(f"cell.touchstone: {path} is not a readable Touchstone file ({error})") from None
    if measured.nports != 2:
        raise SectionError(f"cell.touchstone: {path} has {measured.nports} ports, not 2")
    return interpolated_y(measured.f, measured.y, frequency, "cell.touchstone", path)


def interpolated_y(points: np.ndarray, y: np.ndarray, frequency: np.ndarray, where: str, source) -> np.ndarray:
    """A two-port Y at ``points`` (Hz), interpolated linearly onto the sweep, which it must span.
    ``where`` names the key or option and ``source`` the file or case in each message."""
    if points.size < 2 or np.any(np.diff(points) <= 0):
        raise SectionError(f"{where}: {source} needs two or more increasing frequencies")
    if frequency[0] < points[0] or frequency[-1] > points[-1]:
        raise SectionError(
            f"{where}: the sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz is outside "
            f"the file's {points[0] / 1e9:g} to {points[-1] / 1e9:g} GHz ({source})")
    if y.shape != (points.size, 2, 2):
        raise SectionError(f"{where}: {source} gives a Y of shape {y.shape}, not a 2 by 2 matrix at each point")
    if not np.all(np.isfinite(y)):
        raise SectionError(f"{where}: {source} gives a Y that is not finite")
    result = np.empty((frequency.size, 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            result[:, i, j] = (np.interp(frequency, points, y[:, i, j].real)
                               + 1j * np.interp(frequency, points, y[:, i, j].imag))
    return result


def _spiral_of(section: Section) -> Spiral:
    return Spiral(section.inductance, section.resistance, section.left, section.right)


def _corner_values(name: str, value, scale: float, lowest: str) -> dict[str, float]:
    """A table of one number for each corner, scaled."""
    for key in value:
        if key not in passives.CORNER_NAMES:
            raise SectionError(f"{name}.{key}: not a corner ({', '.join(passives.CORNER_NAMES)})")
    for key in passives.CORNER_NAMES:
        if key not in value:
            raise SectionError(f"{name}.{key}: missing corner, as a table gives every corner")
    return {key: _number(f"{name}.{key}", value[key], lowest) * scale for key in passives.CORNER_NAMES}


def _coils(table, base: Path) -> tuple[dict, stack_module.Stack]:
    """The sizing record and the layer stack that a line file's record coils come from."""
    table = _keys(table, {"record", "stack"}, ("record", "stack"), "coils")
    for key in ("record", "stack"):
        if not isinstance(table[key], str) or not table[key]:
            raise SectionError(f"coils.{key}: must be the path of a file, relative to the line file")
    try:
        return record_module.load(base / table["record"]), stack_module.load(base / table["stack"])
    except record_module.RecordError as error:
        raise SectionError(f"coils.record: {error}") from None
    except stack_module.StackError as error:
        raise SectionError(f"coils.stack: {error}") from None


def _coil_ladder(where: str, key, coils) -> winding.Ladder:
    """The ladder of the record's coil ``key``, which a line table names with ``coil``."""
    if coils is None:
        raise SectionError(f"{where}.coil: needs the [coils] table, which names the record and the stack")
    if not isinstance(key, str) or not key:
        raise SectionError(f"{where}.coil: must name a coil of the record's [spiral] table")
    record, stack = coils
    try:
        model = spiral_module.model(spiral_module.Coil.from_record(record, key), stack)
        return winding.ladder(model, stack)
    except (spiral_module.SpiralError, winding.WindingError, mutual.MutualError) as error:
        raise SectionError(f"{where}.coil: {error}") from None


def _laddered(spiral: Spiral, ladder: winding.Ladder | None, corner: str | None) -> Spiral:
    if ladder is None:
        return spiral
    return replace(spiral, sections=ladder.at(passives.metal(corner) if corner else "typical"))


def _ladder(table, gate: Section, drain: Section, cell: Cell, base: Path, frequency: np.ndarray,
            corner: str | None = None, ladders: dict | None = None) -> Ladder:
    """The network. ``ladders`` maps gate, drain and network.feed to the record coil's ladder where a
    table names one, which the network takes at the metal corner of each case."""
    ladders = ladders or {}
    required = [key for key in NETWORK_FIELDS if key not in NETWORK_OPTIONAL] + ["feed"]
    table = _keys(table, set(NETWORK_FIELDS) | {"feed", "coupling", "floorplan"}, required, "network")
    values = {}
    by_corner = {}
    for key, (scale, lowest) in NETWORK_FIELDS.items():
        if key not in table:
            continue
        if key in NETWORK_PARTS and isinstance(table[key], dict):
            by_corner[key] = _corner_values(f"network.{key}", table[key], scale, lowest)
            if corner is None:
                raise SectionError(f"network.{key}: gives a value for each corner, so [cell] must name the corner "
                                   "that network FILE solves at (corner = \"tt\", \"ss\" or \"ff\")")
            values[key] = by_corner[key][corner]
        else:
            values[key] = _number(f"network.{key}", table[key], lowest) * scale
    corners = {}
    if by_corner:
        corners = {name: {NETWORK_PARTS[key]: by_corner[key][name] for key in by_corner}
                   for name in passives.CORNER_NAMES}

    feed = _keys(table["feed"], set(FEED_FIELDS) | {"left", "right", "coil"}, ("ls_nh", "rs_ohm"), "network.feed")
    feed_values = {key: _sweep_value(f"network.feed.{key}", feed[key], scale, lowest, frequency)
                   for key, (scale, lowest) in FEED_FIELDS.items() if key in feed}
    if "network.feed" in ladders and any(key in feed for key in ("winding_ff", "left", "right")):
        raise SectionError("network.feed: winding_ff and the ends belong to a pi section, and the coil's ladder "
                           "holds its own capacitance")
    sides = {}
    for side in ("left", "right"):
        if side in feed:
            sides[side] = _substrate(feed[side], f"network.feed.{side}", frequency)

    couplings = []
    entries = table.get("coupling", [])
    if not isinstance(entries, list):
        raise SectionError("network.coupling: must be a list of tables")
    for index, entry in enumerate(entries):
        where = f"network.coupling[{index}]"
        entry = _keys(entry, {"first", "second", "mutual_ph"}, ("first", "second", "mutual_ph"), where)
        for key in ("first", "second"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise SectionError(f"{where}.{key}: must be a coil name")
        couplings.append(Coupling(entry["first"], entry["second"],
                                  _number(f"{where}.mutual_ph", entry["mutual_ph"], "any") * 1e-12))

    feed_spiral = Spiral(feed_values["ls_nh"], feed_values["rs_ohm"], sides.get("left"), sides.get("right"),
                         feed_values.get("winding_ff"))
    spirals = {"gate_spiral": (_spiral_of(gate), ladders.get("gate")),
               "drain_spiral": (_spiral_of(drain), ladders.get("drain")),
               "feed": (feed_spiral, ladders.get("network.feed"))}
    if ladders:
        for name in passives.CORNER_NAMES:
            corners.setdefault(name, {}).update(
                {field: _laddered(item, ladder, name) for field, (item, ladder) in spirals.items() if ladder})
    parts = dict(
        feed=_laddered(feed_spiral, ladders.get("network.feed"), corner),
        **{part: values[key] for key, part in NETWORK_PARTS.items()},
        decoupling=values.get("decoupling_pf"),
        padding=drain.padding,
        pad=values.get("pad_ff"),
        gate_bias=values.get("gate_bias_kohm"),
        couplings=tuple(couplings),
        reference=values.get("reference_ohm", 50.0),
    )
    floorplan = _floorplan(table["floorplan"], base) if "floorplan" in table else None
    return Ladder(_laddered(*spirals["gate_spiral"], corner), _laddered(*spirals["drain_spiral"], corner), cell,
                  parts, floorplan, corners)


def _floorplan(table, base: Path) -> Floorplan:
    """The two rows of line coils, with the coil geometry from a sizing record."""
    table = _keys(table, {"record", "pitch_um", "rows_um", "threshold"},
                  ("record", "pitch_um", "rows_um", "threshold"), "network.floorplan")
    if not isinstance(table["record"], str) or not table["record"]:
        raise SectionError("network.floorplan.record: must be the path of a sizing record")
    try:
        geometry = mutual.Geometry.from_record(record_module.load(base / table["record"]))
    except (record_module.RecordError, mutual.MutualError) as error:
        raise SectionError(f"network.floorplan.record: {error}") from None
    pitch = _number("network.floorplan.pitch_um", table["pitch_um"], "positive")
    rows = _number("network.floorplan.rows_um", table["rows_um"], "positive")
    threshold = _number("network.floorplan.threshold", table["threshold"], "non-negative")
    for name, value in (("pitch_um", pitch), ("rows_um", rows)):
        if value < geometry.outer_um:
            raise SectionError(f"network.floorplan.{name}: {value:g} um is less than the coil's outer size "
                               f"{geometry.outer_um:g} um, so the coils overlap")
    if threshold >= 1:
        raise SectionError(f"network.floorplan.threshold: {threshold} must be below 1")
    return Floorplan(geometry, pitch, rows, threshold)


def _statements(table) -> tuple[Statement, ...]:
    table = _keys(table, {"statement"}, ("statement",), "published")
    entries = table["statement"]
    if not isinstance(entries, list) or not entries:
        raise SectionError("published.statement: must be a list of tables")
    statements = []
    for index, entry in enumerate(entries):
        where = f"published.statement[{index}]"
        entry = _keys(entry, {"text", "source", "figure", "frequency_ghz", "value"},
                      ("text", "source", "figure", "frequency_ghz", "value"), where)
        for key in ("text", "source", "figure"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise SectionError(f"{where}.{key}: must be a non-empty string")
        if entry["figure"] not in FIGURES:
            raise SectionError(f"{where}.figure: {entry['figure']!r} is not one of {', '.join(FIGURES)}")
        statements.append(Statement(entry["text"], entry["source"], entry["figure"],
                                    _number(f"{where}.frequency_ghz", entry["frequency_ghz"], "positive") * 1e9,
                                    _number(f"{where}.value", entry["value"], "any")))
    return tuple(statements)


# READING
def parse(data: dict, base: Path = Path(".")) -> LineFile:
    """A line file's tables; a Touchstone path is taken relative to ``base``."""
    _keys(data, TOP_LEVEL, ("frequency", "gate", "drain"), "")
    title = data.get("title", "")
    if not isinstance(title, str):
        raise SectionError("title: must be a string")
    frequency = _frequency(data["frequency"])

    measured = None
    touchstone = None
    corner = None
    cell = data.get("cell")
    if cell is not None:
        if isinstance(cell, dict) and "touchstone" in cell:
            cell = _keys(cell, {"touchstone", "stages", "corner"}, ("touchstone", "stages"), "cell")
            if "corner" in cell:
                corner = cell["corner"]
                if not isinstance(corner, str) or corner not in passives.CORNER_NAMES:
                    raise SectionError(f"cell.corner: {corner!r} is not one of {', '.join(passives.CORNER_NAMES)}")
            measured = _touchstone(cell["touchstone"], base, frequency)
            touchstone = base / cell["touchstone"]
        else:
            cell = _keys(cell, set(CELL_FIELDS) | {"stages"}, ("gm_ms", "stages"), "cell")
    gate = _line(data["gate"], "gate", GATE_FIELDS, frequency, measured)
    drain = _line(data["drain"], "drain", DRAIN_FIELDS, frequency, measured)

    # COILS AS LADDERS
    coils = _coils(data["coils"], base) if "coils" in data else None
    ladders = {}
    built = {}                          # one ladder for each record coil, which both lines may name
    for where in COIL_TABLES:
        network_table = data.get("network")
        table = network_table.get("feed") if where == "network.feed" and isinstance(network_table, dict) \
            else data.get(where) if where != "network.feed" else None
        if isinstance(table, dict) and "coil" in table:
            key = table["coil"]
            ladder = built.get(key) if isinstance(key, str) else None
            ladders[where] = ladder or _coil_ladder(where, key, coils)
            built[key] = ladders[where]
    if coils is not None and not ladders:
        raise SectionError("coils: no table names a coil of the record with its coil key")

    transconductance = None
    stages = None
    model = None
    if cell is not None:
        stages = cell["stages"]
        if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
            raise SectionError("cell.stages: must be a whole number of at least 1")
        if measured is not None:
            transconductance = measured[:, 1, 0]
            model = Cell(measured, None)
        else:
            cgd = _sweep_value("cell.cgd_ff", cell.get("cgd_ff", 0.0), 1e-15, "non-negative", frequency)
            magnitude = _sweep_value("cell.gm_ms", cell["gm_ms"], 1e-3, "any", frequency)
            phase = _sweep_value("cell.gm_phase_deg", cell.get("gm_phase_deg", 0.0), 1.0, "any", frequency)
            transconductance = np.broadcast_to(magnitude * np.exp(1j * np.radians(phase)), frequency.shape)
            model = Cell.lumped(frequency, gate.capacitance, cgd, drain.capacitance, transconductance,
                                gate.conductance, drain.conductance)

    statements = _statements(data["published"]) if "published" in data else ()
    ladder = None
    if "network" in data:
        if model is None:
            raise SectionError("cell: missing key, and the [network] table needs the cell")
        ladder = _ladder(data["network"], gate, drain, model, base, frequency, corner, ladders)
    return LineFile(frequency, gate, drain, transconductance, stages, statements, title, ladder, touchstone, corner)


def load(path: str | Path) -> LineFile:
    path = Path(path)
    data = textfile.read_toml(path, SectionError, "the line file")
    cell = data.get("cell")
    if "gate" not in data and ("spiral" in data or isinstance(cell, dict) and "common_source" in cell):
        raise SectionError(f"{path}: is a sizing record, and the command reads a line file ([frequency], [gate] and "
                           "[drain] tables, with [cell] and [network] for network and stages), whose format is "
                           "given in the notes Line model and Amplifier network in doc/, section Command line")
    return parse(data, path.parent)
