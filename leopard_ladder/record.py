"""The sizing record: the one source of device sizes for the schematic and the layout."""

from __future__ import annotations

import math
from pathlib import Path

from . import textfile


class RecordError(ValueError):
    """A sizing record that is missing, unreadable or out of range."""


# SCHEMA
# Each field gives its type and, for numbers, the open lower bound.
DEVICE_FIELDS = {
    "device": str,
    "width_um": float,
    "length_um": float,
}

COIL_FIELDS = {
    "shape": str,
    "turns": int,
    "width_um": float,
    "space_um": float,
    "outer_um": float,
    "lead_um": float,
    "shield_width_um": float,
    "shield_slot_um": float,
}

SCHEMA = {
    "cell": {
        "drain_current_ma": float,
        "common_source": {**DEVICE_FIELDS, "fingers": int},
        "cascode": {**DEVICE_FIELDS, "fingers": int},
        "gate_resistor": dict(DEVICE_FIELDS),
        "cascode_decoupling": dict(DEVICE_FIELDS),
        "replica": {"common_source_fingers": int, "cascode_fingers": int},
    },
    "spiral": {
        "line": dict(COIL_FIELDS),
        "feed": dict(COIL_FIELDS),
    },
}

DEVICES = {
    "cell.common_source": "sg13_lv_nmos",
    "cell.cascode": "sg13_hv_nmos",
    "cell.gate_resistor": "rsil",
    "cell.cascode_decoupling": "cap_cmim",
}

# A single-finger replica gave the cell current a sigma of 3.7% at ff and
# 3.63 V, so that four cells at 18.5 mA passed the 80 mA supply row in about
# 8% of parts. Eight fingers of each device bring it to about 1.3%.
REPLICA_MIN_FINGERS = 8

SHAPES = ("square", "octagon")
MIN_TM2_SPACE_UM = 2.0                  # TM2.b; the kit checks no wider rule inside IND
MIN_TM2_WIDTH_UM = 2.0                  # TM2.a


def _check(table: dict, schema: dict, where: str) -> None:
    for key in table:
        if key not in schema:
            raise RecordError(f"{where}{key}: unknown field")
    for key, kind in schema.items():
        name = f"{where}{key}"
        if key not in table:
            raise RecordError(f"{name}: missing field")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise RecordError(f"{name}: must be a table")
            _check(value, kind, name + ".")
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise RecordError(f"{name}: must be a non-empty string")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RecordError(f"{name}: must be a whole number of at least 1")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RecordError(f"{name}: must be a number")
            if not math.isfinite(value) or value <= 0:
                raise RecordError(f"{name}: must be a finite number above zero")


def _check_design(record: dict) -> None:
    cell = record["cell"]
    for path, device in DEVICES.items():
        table = cell[path.split(".")[1]]
        if table["device"] != device:
            raise RecordError(f"{path}.device: must be {device}, not {table['device']}")

    for part in ("common_source", "cascode"):
        table = cell[part]
        finger = table["width_um"] / table["fingers"]
        if finger < 0.15:
            raise RecordError(f"cell.{part}.fingers: finger width {finger:.3f} um is below 0.15 um")

    # The replica's cascode must run at the cell's cascode density, so its
    # finger ratio is the cell's.
    replica = cell["replica"]
    for part in ("common_source", "cascode"):
        count = replica[f"{part}_fingers"]
        if count < REPLICA_MIN_FINGERS:
            raise RecordError(f"cell.replica.{part}_fingers: {count} is below the {REPLICA_MIN_FINGERS} fingers "
                              "that hold the cell current's mismatch")
    common_source, cascode = cell["common_source"]["fingers"], cell["cascode"]["fingers"]
    if replica["cascode_fingers"] * common_source != replica["common_source_fingers"] * cascode:
        raise RecordError(f"cell.replica: {replica['common_source_fingers']} common-source and "
                          f"{replica['cascode_fingers']} cascode fingers are not in the cell's ratio of "
                          f"{common_source} to {cascode}")

    for key in SCHEMA["spiral"]:
        coil = record["spiral"][key]
        where = f"spiral.{key}"
        if coil["shape"] not in SHAPES:
            raise RecordError(f"{where}.shape: must be one of {', '.join(SHAPES)}")
        if coil["space_um"] < MIN_TM2_SPACE_UM:
            raise RecordError(f"{where}.space_um: below the TopMetal2 space of {MIN_TM2_SPACE_UM} um")
        if coil["width_um"] < MIN_TM2_WIDTH_UM:
            raise RecordError(f"{where}.width_um: below the TopMetal2 width of {MIN_TM2_WIDTH_UM} um")
        if inner_diameter_um(coil) <= 0:
            raise RecordError(f"{where}: the turns do not fit inside the outer size")
        if coil["lead_um"] < MIN_TM2_SPACE_UM + coil["space_um"]:
            raise RecordError(f"{where}.lead_um: shorter than the space plus 2.0 um that the leads need")


def inner_diameter_um(line: dict) -> float:
    n = line["turns"]
    return line["outer_um"] - 2 * n * line["width_um"] - 2 * (n - 1) * line["space_um"]


def load(path: str | Path) -> dict:
    path = Path(path)
    record = textfile.read_toml(path, RecordError, "the sizing record")
    _check(record, SCHEMA, "")
    _check_design(record)
    return record


def derived(record: dict) -> dict[str, object]:
    """Values that the views need and the record does not hold itself."""
    values: dict[str, object] = {f"spiral.{key}.inner_um": inner_diameter_um(coil)
                                 for key, coil in record["spiral"].items()}
    for part in ("common_source", "cascode"):
        table = record["cell"][part]
        values[f"cell.{part}.finger_width_um"] = table["width_um"] / table["fingers"]
        values[f"cell.{part}.last_finger"] = table["fingers"] - 1
        values[f"cell.replica.{part}_last_finger"] = record["cell"]["replica"][f"{part}_fingers"] - 1
    return values


def flatten(table: dict, prefix: str = "") -> dict[str, object]:
    flat = {}
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(flatten(value, name + "."))
        else:
            flat[name] = value
    return flat


def spice_text(record: dict, source: str) -> str:
    lines = [f"* Generated by leopard-ladder views from {source}. Do not edit."]
    for key, value in flatten(record).items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            lines.append(f".param {key.replace('.', '_')} = {value}")
    return "\n".join(lines) + "\n"


def tcl_text(record: dict, source: str) -> str:
    lines = [
        f"# Generated by leopard-ladder views from {source}. Do not edit.",
        "array set record {",
    ]
    for key, value in flatten(record).items():
        lines.append(f"    {key} {{{value}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"
