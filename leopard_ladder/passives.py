"""The terminations' rppd and the MIM plates of the sizing record at a process corner."""

from __future__ import annotations

import math

from . import cell
from . import record as record_module
from .spiral import SPICE_CORNERS
from .stack import Stack


class PassivesError(ValueError):
    """A corner, record table or stack value that the passives can't be worked out from."""


# KIT MODEL CARDS
# The rppd card of resistors_mod.lib widens the body by 0.006 um (weff) and
# adds rzspec at each head. The perimeter term is CJSW of the cmim_core card
# in capacitors_mod.lib. It stays the same at every corner, because the
# kit's cap_cpara scales only the extracted parasitic capacitors
# (cparasitic) and cap_carea only the area term.
RPPD_WIDTH_DELTA_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0                 # rzspec, at each head
MIM_PERIMETER_FF_PER_UM = 0.040         # CJSW

# The line file's [network] keys and the record tables that give them
RESISTORS = {
    "gate_termination_ohm": "termination.gate.resistor",
    "drain_termination_ohm": "termination.drain.resistor",
}
CAPACITORS = {
    "gate_termination_block_pf": "termination.gate.return_cap",
    "drain_termination_block_pf": "termination.drain.return_cap",
    "input_block_pf": "block.input",
    "output_block_pf": "block.output",
}
KEYS = (*RESISTORS, *CAPACITORS)
CORNER_NAMES = tuple(entry.name for entry in cell.CORNERS)


# CORNERS
def sections(corner: str) -> tuple[str, str]:
    """The sections of cornerRES.lib and cornerCAP.lib that a process corner takes."""
    try:
        entry = cell.corner(corner)
    except cell.CellError:
        raise PassivesError(f"corner {corner!r}: not one of {', '.join(CORNER_NAMES)}") from None
    return entry.res, entry.cap


def metal(corner: str) -> str:
    """The metal corner of the coils at a process corner, as models/spiral.lib maps rsh_rsil onto it."""
    return SPICE_CORNERS[sections(corner)[0]]


def _corner_value(values: dict[str, float], parameter: str, section: str) -> float:
    if section not in values:
        raise PassivesError(f"stack {parameter}: no value at {section}")
    return values[section]


# DEVICES
def rppd_ohm(sheet_ohm: float, width_um: float, length_um: float) -> float:
    return sheet_ohm * length_um / (width_um + RPPD_WIDTH_DELTA_UM) + 2 * RPPD_HEAD_OHM_UM / width_um


def cmim_pf(area_ff_per_um2: float, width_um: float, length_um: float, plates: int) -> float:
    plate = area_ff_per_um2 * width_um * length_um + MIM_PERIMETER_FF_PER_UM * 2 * (width_um + length_um)
    return plates * plate / 1000


def _table(record: dict, path: str, device: str, fields: tuple[str, ...]) -> dict:
    try:
        table = record_module.table_at(record, path)
    except (KeyError, TypeError):
        raise PassivesError(f"{path}: missing table in the sizing record") from None
    if not isinstance(table, dict):
        raise PassivesError(f"{path}: must be a table")
    if table.get("device") != device:
        raise PassivesError(f"{path}.device: {table.get('device')!r} is not {device}")
    for name in fields:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PassivesError(f"{path}.{name}: {value!r} is not a number above zero")
    return table


# LINE FILE VALUES
def network_values(record: dict, stack: Stack, corner: str) -> dict[str, float]:
    """The six [network] values of a line file (ohm and pF) from the record's devices at a corner."""
    resistor_section, capacitor_section = sections(corner)
    sheet = _corner_value(stack.rsh_rppd, "rsh_rppd", resistor_section)
    area = _corner_value(stack.cap_carea, "cap_carea", capacitor_section)
    values = {}
    for key, path in RESISTORS.items():
        table = _table(record, path, "rppd", ("width_um", "length_um"))
        values[key] = rppd_ohm(sheet, table["width_um"], table["length_um"])
    for key, path in CAPACITORS.items():
        table = _table(record, path, "cap_cmim", ("width_um", "length_um", "plates"))
        values[key] = cmim_pf(area, table["width_um"], table["length_um"], table["plates"])
    return values


def corner_tables(record: dict, stack: Stack) -> dict[str, dict[str, float]]:
    """Each [network] value at every corner, as a line file's per-corner table holds it."""
    by_corner = {corner: network_values(record, stack, corner) for corner in CORNER_NAMES}
    return {key: {corner: by_corner[corner][key] for corner in CORNER_NAMES} for key in KEYS}
