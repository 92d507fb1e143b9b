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

# A tuple lists the whole numbers that a field may take.
TERMINATION_RESISTOR = {**DEVICE_FIELDS, "ohm": float, "bar": (0, 1), "peak_current_ma": float}
MIM_BLOCK = {**DEVICE_FIELDS, "pf": float, "plates": int}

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
    # TERMINATIONS AND DC BLOCKS
    "termination": {
        "gate": {"resistor": dict(TERMINATION_RESISTOR), "return_cap": dict(MIM_BLOCK)},
        "drain": {"resistor": dict(TERMINATION_RESISTOR), "return_cap": dict(MIM_BLOCK)},
    },
    "block": {
        "input": dict(MIM_BLOCK),
        "output": dict(MIM_BLOCK),
    },
}

DEVICES = {
    "cell.common_source": "sg13_lv_nmos",
    "cell.cascode": "sg13_hv_nmos",
    "cell.gate_resistor": "rsil",
    "cell.cascode_decoupling": "cap_cmim",
    "termination.gate.resistor": "rppd",
    "termination.gate.return_cap": "cap_cmim",
    "termination.drain.resistor": "rppd",
    "termination.drain.return_cap": "cap_cmim",
    "block.input": "cap_cmim",
    "block.output": "cap_cmim",
}

# A single-finger replica gave the cell current a sigma of 3.7% at ff and
# 3.63 V, so that four cells at 18.5 mA passed the 80 mA supply row in about
# 8% of parts. Eight fingers of each device bring it to about 1.3%.
REPLICA_MIN_FINGERS = 8

SHAPES = ("square", "octagon")
MIN_TM2_SPACE_UM = 2.0                  # TM2.b; the kit checks no wider rule inside IND
MIN_TM2_WIDTH_UM = 2.0                  # TM2.a

# SG13G2 Layout Rules, Sections 5.14 (Cont), 6.3 (Rppd) and 6.11 (MIM), and
# the SG13G2 Process Specification, Sections 2.8 (IMRPPD) and 2.15 (JMAXCNT)
MIN_RPPD_WIDTH_UM = 0.50                # Rppd.a
MIN_RPPD_LENGTH_UM = 0.50               # Rppd.e, the SalBlock length
RPPD_CURRENT_MA_PER_UM = 1.2            # IMRPPD, the body
CONTACT_CURRENT_MA = 0.3                # JMAXCNT
CONTACT_PITCH_UM = 0.34                 # Cnt.a 0.16 plus Cnt.b 0.18, one row at each head
MIN_MIM_WIDTH_UM = 1.14                 # MIM.a
MAX_MIM_AREA_UM2 = 5625.0               # MIM.g, per plate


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
        elif isinstance(kind, tuple):
            if isinstance(value, bool) or not isinstance(value, int) or value not in kind:
                raise RecordError(f"{name}: must be one of {', '.join(map(str, kind))}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RecordError(f"{name}: must be a whole number of at least 1")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RecordError(f"{name}: must be a number")
            if not math.isfinite(value) or value <= 0:
                raise RecordError(f"{name}: must be a finite number above zero")


def table_at(record: dict, path: str) -> dict:
    table = record
    for key in path.split("."):
        table = table[key]
    return table


def _check_design(record: dict) -> None:
    for path, device in DEVICES.items():
        table = table_at(record, path)
        if table["device"] != device:
            raise RecordError(f"{path}.device: must be {device}, not {table['device']}")

    cell = record["cell"]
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

    _check_terminations(record)


# TERMINATIONS AND DC BLOCKS
def _check_terminations(record: dict) -> None:
    for path, device in DEVICES.items():
        if not path.startswith(("termination.", "block.")):
            continue
        table = table_at(record, path)
        if device == "rppd":
            _check_rppd(table, path)
        else:
            _check_plate(table, path)


def _check_rppd(table: dict, path: str) -> None:
    if table["width_um"] < MIN_RPPD_WIDTH_UM:
        raise RecordError(f"{path}.width_um: below the rppd width of {MIN_RPPD_WIDTH_UM} um (Rppd.a)")
    if table["length_um"] < MIN_RPPD_LENGTH_UM:
        raise RecordError(f"{path}.length_um: below the rppd length of {MIN_RPPD_LENGTH_UM} um (Rppd.e)")
    # The generator's contact bars at the heads break the Metal1 enclosure of ContBar.
    if table["bar"] != 0:
        raise RecordError(f"{path}.bar: must be 0, because the generator's contact bars fail CntB.h1")
    # The width must carry the peak current in the body and through each head's one contact row.
    current = table["peak_current_ma"]
    body = current / RPPD_CURRENT_MA_PER_UM
    heads = current / CONTACT_CURRENT_MA * CONTACT_PITCH_UM
    needed = max(body, heads)
    if table["width_um"] < needed:
        rule = (f"{RPPD_CURRENT_MA_PER_UM} mA/um in the body (IMRPPD)" if body >= heads else
                f"{CONTACT_CURRENT_MA} mA a contact at {CONTACT_PITCH_UM} um pitch in the heads (JMAXCNT)")
        raise RecordError(f"{path}.width_um: {table['width_um']} um is below the {needed:.3f} um that "
                          f"{current} mA needs at {rule}")


def _check_plate(table: dict, path: str) -> None:
    for field in ("width_um", "length_um"):
        if table[field] < MIN_MIM_WIDTH_UM:
            raise RecordError(f"{path}.{field}: below the MIM width of {MIN_MIM_WIDTH_UM} um (MIM.a)")
    area = table["width_um"] * table["length_um"]
    if area > MAX_MIM_AREA_UM2:
        raise RecordError(f"{path}: a plate of {area:.1f} um2 is above the {MAX_MIM_AREA_UM2:.0f} um2 of one MIM "
                          "device (MIM.g); use more plates")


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
