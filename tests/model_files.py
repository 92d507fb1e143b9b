import copy
from pathlib import Path

from leopard_ladder import record, spiral, stack

ROOT = Path(__file__).resolve().parent.parent
RECORD = record.load(ROOT / "sizing" / "twa.record.toml")
STACK = stack.load(ROOT / "sizing" / "stack.toml")
TEMPLATE = ROOT / "models" / "spiral.lib.in"


def line_table(coil: spiral.Coil) -> dict:
    """A record's [spiral.line] table for a square coil, with the record's leads and shield."""
    table = dict(RECORD["spiral"]["line"])
    table.update(shape=coil.shape, turns=coil.turns, width_um=coil.width_um, space_um=coil.space_um,
                 outer_um=coil.outer_um)
    return table


def for_line(work: Path, line: dict) -> Path:
    """The model file filled from the sizing record with its line spiral's table replaced by ``line``.

    The model file holds ladders for the record's coils only, so a coil of
    another geometry needs a file of its own.
    """
    changed = copy.deepcopy(RECORD)
    changed["spiral"]["line"] = dict(line)
    work.mkdir(parents=True, exist_ok=True)
    path = work / "spiral.lib"
    path.write_text(spiral.fill_model(TEMPLATE.read_text(), STACK, changed, "a test's record"))
    return path
