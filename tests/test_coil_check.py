import copy
import os
import random
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from leopard_ladder import coil_check, record

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds" / "line_spiral.gds"
RECORD = ROOT / "sizing" / "twa.record.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "record_line_110.toml"
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
CELL = "line_spiral"


# HELPERS
@pytest.fixture
def sizing():
    return record.load(RECORD)


@pytest.fixture
def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make build/gds/line_spiral.gds first")
    return BUILT


# The ring form in coordinates from the coil's centre, as layout/spiral.tcl
# draws it: ring k at centreline half-size a(k), k = 0 outermost, openings
# from -g to g, jumper k's descent at x = descent(k).
@dataclass
class Ring:
    turns: int
    w: float
    s: float
    outer: float
    lead: float

    @property
    def p(self) -> float:
        return self.w + self.s

    @property
    def h(self) -> float:
        return self.w / 2

    @property
    def g(self) -> float:
        return self.h + self.s

    def a(self, k: int) -> float:
        return self.outer / 2 - self.h - k * self.p

    def descent(self, k: int) -> float:
        return (k - (self.turns - 2) / 2) * self.p


def ring_of(loaded: dict) -> Ring:
    line = loaded["spiral"]["line"]
    return Ring(line["turns"], line["width_um"], line["space_um"], line["outer_um"], line["lead_um"])


@pytest.fixture
def ring(sizing):
    return ring_of(sizing)


# The first cut's coil, which the hand figures of the DC resistance were
# worked out for, drawn by the layout generator from its own record
@pytest.fixture(scope="module")
def first_cut(tmp_path_factory) -> tuple[Path, dict]:
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    loaded = record.load(FIRST_CUT)
    work = tmp_path_factory.mktemp("first_cut")
    (work / "record.tcl").write_text(record.tcl_text(loaded, FIRST_CUT.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(ROOT / "layout" / "line_spiral.tcl")],
                            cwd=work, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, LL_RECORD=str(work / "record.tcl"), PDK="ihp-sg13g2"))
    gds = work / "line_spiral.gds"
    if result.returncode != 0 or not gds.is_file():
        pytest.fail(f"magic failed on the first cut's coil:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return gds, loaded


def edited(built: Path, work: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.cell(CELL))
    path = work / "line_spiral.gds"
    layout.write(str(path))
    return path


def add(layer: tuple[int, int], *boxes: tuple[float, float, float, float]):
    def change(layout, cell):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return change


def coil_box(layout, cell) -> db.DBox:
    region = db.Region(cell.begin_shapes_rec(layout.layer(*coil_check.TOP_METAL2)))
    region &= db.Region(cell.begin_shapes_rec(layout.layer(*coil_check.IND)))
    return region.bbox().to_dtype(layout.dbu)


def centre(layout, cell) -> tuple[float, float]:
    box = coil_box(layout, cell)
    return (box.left + box.right) / 2, box.top - box.width() / 2


def add_at(layer: tuple[int, int], *boxes: tuple[float, float, float, float]):
    """Add boxes given from the coil's centre."""
    def change(layout, cell):
        x, y = centre(layout, cell)
        add(layer, *((x + x1, y + y1, x + x2, y + y2) for x1, y1, x2, y2 in boxes))(layout, cell)
    return change


def shapes_at(layout, cell, layer: tuple[int, int], box: tuple[float, float, float, float]) -> list:
    """The shapes whose centre lies in a box given from the coil's centre."""
    x, y = centre(layout, cell)
    area = db.DBox(x + box[0], y + box[1], x + box[2], y + box[3])
    return [shape for shape in cell.shapes(layout.layer(*layer)).each() if area.contains(shape.dbbox().center())]


def erase_at(layer: tuple[int, int], box: tuple[float, float, float, float]):
    """Erase the shapes whose centre lies in a box given from the coil's centre."""
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer))
        for shape in shapes_at(layout, cell, layer, box):
            shapes.erase(shape)
    return change


def cut_at(layer: tuple[int, int], box: tuple[float, float, float, float]):
    """Take a box given from the coil's centre out of a layer's metal."""
    def change(layout, cell):
        x, y = centre(layout, cell)
        shapes = cell.shapes(layout.layer(*layer))
        region = db.Region(shapes) - db.Region(db.DBox(x + box[0], y + box[1], x + box[2], y + box[3]).to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(region)
    return change


def both(*changes):
    def change(layout, cell):
        for each in changes:
            each(layout, cell)
    return change


def landing(ring: Ring, side: int, k: int) -> tuple[float, float, float, float]:
    """The landing of a jumper on ring k: side +1 is the ring's right end, -1 its left end."""
    x1, x2 = sorted((side * ring.g, side * (ring.g + ring.w)))
    return x1, -ring.a(k) - ring.h, x2, -ring.a(k) + ring.h


def drawn_cuts(path: Path, ring: Ring) -> list[int]:
    """The TopVia2 cuts on each landing from LA to LB, as drawn."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    landings = []
    for k in range(ring.turns - 1):
        landings += [landing(ring, 1, k), landing(ring, -1, k + 1)]
    return [len(shapes_at(layout, cell, coil_check.TOP_VIA2, box)) for box in landings]


def failures_of(path: Path, sizing: dict) -> list[str]:
    return coil_check.check(path, sizing, CELL, "line")


def with_line(sizing: dict, **fields) -> dict:
    changed = copy.deepcopy(sizing)
    changed["spiral"]["line"].update(fields)
    return changed


# CLEAN DRAWING
def test_built_spiral_passes(built, sizing):
    assert failures_of(built, sizing) == []


def test_main_prints_one_line_on_a_pass(built, capsys):
    assert coil_check.main([str(built), "--record", str(RECORD)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1
    assert "ohm" in out[0] and "squares of TopMetal2" in out[0]


# OPEN COIL
def test_missing_inner_via_is_an_open(built, sizing, ring, tmp_path):
    path = edited(built, tmp_path, erase_at(coil_check.TOP_VIA2, landing(ring, -1, ring.turns - 1)))
    failures = failures_of(path, sizing)
    assert any("open coil" in failure for failure in failures), failures


def test_missing_outer_via_is_an_open(built, sizing, ring, tmp_path):
    path = edited(built, tmp_path, erase_at(coil_check.TOP_VIA2, landing(ring, 1, 0)))
    failures = failures_of(path, sizing)
    assert any("open coil" in failure for failure in failures), failures


# SHORTED TURNS
def test_bridge_between_turns_is_a_short(built, sizing, ring, tmp_path):
    # Rings 0 and 1 on the right side. The gap between them runs out through
    # the openings, so the bridge leaves no hole and closes a loop through
    # the jumpers instead.
    inner_edge = ring.a(0) - ring.h
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL2, (inner_edge - ring.s - 0.5, -5, inner_edge + 0.5, 5)))
    failures = failures_of(path, sizing)
    assert any("loop" in failure and "a turn is shorted" in failure for failure in failures), failures
    assert any(f"has {ring.turns - 1} TopMetal2 pieces" in failure for failure in failures), failures


def test_bridge_on_the_lead_side_is_a_short(built, sizing, ring, tmp_path):
    # Across the outer ring's opening, where the rays do not look. It closes
    # the outer ring on the exit lead.
    y = -ring.a(0)
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL2, (-ring.g - 0.5, y - 2, ring.g + 0.5, y + 2)))
    failures = failures_of(path, sizing)
    assert any("hole" in failure and "a turn is shorted" in failure for failure in failures), failures


def test_bridge_across_the_innermost_gap_is_a_short(built, sizing, ring, tmp_path):
    # The innermost ring's left end to the exit lead
    last = ring.turns - 1
    y = -ring.a(last)
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL2, (-ring.g - 0.5, y - ring.h, -ring.h + 0.5, y + ring.h)))
    failures = failures_of(path, sizing)
    assert any("hole" in failure and "a turn is shorted" in failure for failure in failures), failures


def test_bridge_between_leads_is_a_short(built, sizing, ring, tmp_path):
    # Below the IND edge, between the outer lead and the exit lead
    def change(layout, cell):
        x, _ = centre(layout, cell)
        add(coil_check.TOP_METAL2, (x - ring.g - 0.5, 0.5, x - ring.h + 0.5, 1.5))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("end to end" in failure for failure in failures), failures


def test_topmetal1_bridge_with_vias_is_a_short(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        y = box.top - box.width() / 2 + 15
        add(coil_check.TOP_METAL1, (box.left + 2, y, box.left + 17, y + 6))(layout, cell)
        add(coil_check.TOP_VIA2, (box.left + 3, y + 2, box.left + 5, y + 4),
            (box.left + 14, y + 2, box.left + 16, y + 4))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("loop" in failure and "a turn is shorted" in failure for failure in failures), failures


def test_topvia1_under_a_jumper_fails(built, sizing, ring, tmp_path):
    x1, y1, x2, y2 = landing(ring, 1, 0)
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    path = edited(built, tmp_path, add_at(coil_check.TOP_VIA1, (x - 0.5, y - 0.5, x + 0.5, y + 0.5)))
    failures = failures_of(path, sizing)
    assert any("TopVia1" in failure for failure in failures), failures


def test_stray_topmetal2_inside_ind_fails(built, sizing, tmp_path):
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL2, (-3, -3, 3, 3)))
    failures = failures_of(path, sizing)
    assert any("not on the coil" in failure for failure in failures), failures


# RINGS AND JUMPERS
def test_merged_jumpers_fail(built, sizing, ring, tmp_path):
    # TopMetal1 between the descents of jumpers 0 and 1, at ring 1's bottom
    y = -ring.a(1)
    gap = (ring.descent(0) + ring.h, ring.descent(1) - ring.h)
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL1, (gap[0] - 0.5, y - ring.h, gap[1] + 0.5, y + ring.h)))
    failures = failures_of(path, sizing)
    assert any("jumpers are merged" in failure for failure in failures), failures
    assert any(f"has {ring.turns - 2} TopMetal1 jumpers" in failure for failure in failures), failures


def test_extra_jumper_fails(built, sizing, ring, tmp_path):
    # A third TopMetal1 piece on the coil, under the outer ring's top side
    y = ring.a(0)
    path = edited(built, tmp_path, both(
        add_at(coil_check.TOP_METAL1, (-10, y - ring.h, 10, y + ring.h)),
        add_at(coil_check.TOP_VIA2, (-8, y - 1, -6, y + 1))))
    failures = failures_of(path, sizing)
    assert any(f"has {ring.turns} TopMetal1 jumpers" in failure for failure in failures), failures
    assert any("joins 1 turn(s)" in failure for failure in failures), failures


def test_split_ring_is_counted(built, sizing, ring, tmp_path):
    # Ring 1's top side cut and joined again on TopMetal1: one TopMetal2
    # piece more than the turns, and the coil still runs from LA to LB
    y = ring.a(1)
    path = edited(built, tmp_path, both(
        cut_at(coil_check.TOP_METAL2, (-ring.s / 2, y - ring.h - 0.1, ring.s / 2, y + ring.h + 0.1)),
        add_at(coil_check.TOP_METAL1, (-10, y - ring.h, 10, y + ring.h)),
        add_at(coil_check.TOP_VIA2, (-8, y - 1, -6, y + 1), (6, y - 1, 8, y + 1))))
    failures = failures_of(path, sizing)
    assert not any("open coil" in failure for failure in failures), failures
    assert any(f"has {ring.turns + 1} TopMetal2 pieces" in failure for failure in failures), failures
    assert any(f"has {ring.turns} TopMetal1 jumpers" in failure for failure in failures), failures


def test_skipped_ring_fails(built, sizing, ring, tmp_path):
    # Jumper 1 lifted off ring 1's right end and landed on ring 0, two rings
    # out from ring 2. Ring 1 then hangs on jumper 0 alone.
    right = ring.g + ring.w
    top = -ring.a(1) + ring.h
    x1, x2 = right + 6, right + 6 + ring.w
    y0 = -ring.a(0)
    path = edited(built, tmp_path, both(
        erase_at(coil_check.TOP_VIA2, landing(ring, 1, 1)),
        add_at(coil_check.TOP_METAL1, (right - 1, top - ring.w, x2, top), (x1, y0 - ring.h, x2, top)),
        add_at(coil_check.TOP_VIA2, (x1 + 1, y0 - 3, x2 - 1, y0 + 3))))
    failures = failures_of(path, sizing)
    assert any("joins turns 1, 3" in failure and "skips 1 ring(s)" in failure for failure in failures), failures
    assert not any("open coil" in failure for failure in failures), failures


@pytest.mark.parametrize("jumper", [0, 1])
def test_topvia2_under_the_exit_lead_fails(built, sizing, ring, tmp_path, jumper):
    # Where jumper 0's bottom run and jumper 1's descent pass under the exit
    # lead, below the innermost ring
    if jumper == 0:
        x, y = 0.0, -ring.a(0)
    else:
        # between the descent's left edge and the exit lead's right edge, and
        # between the jumper's bottom and the innermost ring's bottom edge
        x = ((ring.descent(1) - ring.h) + ring.h) / 2
        y = ((-ring.a(1) - ring.h) + (-ring.a(2) - ring.h)) / 2
    path = edited(built, tmp_path, add_at(coil_check.TOP_VIA2, (x - 0.45, y - 0.45, x + 0.45, y + 0.45)))
    failures = failures_of(path, sizing)
    assert any("exit lead below the innermost turn" in failure for failure in failures), failures
    assert not any("jumpers are merged" in failure for failure in failures), failures


# WIDTH LIMIT
@pytest.mark.parametrize("extra, passes", [(0.009, True), (0.010, False)])
def test_local_widening_limit(built, sizing, tmp_path, extra, passes):
    def change(layout, cell):
        box = coil_box(layout, cell)
        add(coil_check.TOP_METAL2, (box.left + 30, box.top, box.left + 50, box.top + extra))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert (failures == []) == passes, failures


@pytest.mark.parametrize("extra, passes", [(0.009, True), (0.010, False)])
def test_jumper_widening_limit(built, sizing, ring, tmp_path, extra, passes):
    # along the bottom of jumper 0's run on the outer ring, longer than the
    # width so that only the width check above the record's sees it
    bottom = -ring.a(0) - ring.h
    x1, x2 = ring.descent(0) - ring.h + 0.25, ring.g + ring.w - 0.25
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL1, (x1, bottom - extra, x2, bottom)))
    failures = failures_of(path, sizing)
    assert (failures == []) == passes, failures
    if not passes:
        assert any("jumpers' TopMetal1 is wider" in failure for failure in failures), failures


# GEOMETRY AGAINST THE RECORD
# The record's field moved by the step, against the built coil
@pytest.mark.parametrize("field, step, words", [
    ("turns", -1, "turns"),
    ("turns", 1, "turns"),
    ("width_um", -1.0, "wide"),
    ("width_um", 1.0, "wide"),
    ("space_um", -0.5, "space"),
    ("space_um", 0.5, "space"),
    ("outer_um", -10.0, "outer size"),
    ("outer_um", 10.0, "outer size"),
    ("space_um", 0.01, "space"),
    ("space_um", -0.01, "space"),
    ("space_um", -0.01, "opening"),
])
def test_record_mismatch_fails(built, sizing, field, step, words):
    failures = failures_of(built, with_line(sizing, **{field: sizing["spiral"]["line"][field] + step}))
    assert any(words in failure for failure in failures), failures


# LIMITS OF THE RECORD COMPARISON
# A difference of 0.010 um or more fails. The built GDS is written in
# database units of 0.001 um, so the offsets of 9, 10 and 11 nm below are
# whole database units that the edits can draw. They are off the kit's 5 nm
# drawing grid, which the check does not need.
LIMIT_CASES = [(0.009, True), (0.010, False), (0.011, False)]


def test_built_spiral_database_unit(built):
    layout = db.Layout()
    layout.read(str(built))
    assert layout.dbu == pytest.approx(0.001)


# The record's outer size or inner diameter moved alone. The inner diameter
# follows the turn width 2 n times over, so a width change of step / 2n,
# far inside the width limit, moves it alone or keeps it.
@pytest.mark.parametrize("size", ["outer size", "inner diameter"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", LIMIT_CASES)
def test_size_limit(built, sizing, size, sign, step, passes):
    line = sizing["spiral"]["line"]
    nudge = sign * step / (2 * line["turns"])
    if size == "outer size":
        changed = with_line(sizing, outer_um=line["outer_um"] + sign * step, width_um=line["width_um"] + nudge)
    else:
        changed = with_line(sizing, width_um=line["width_um"] - nudge)
    assert record.inner_diameter_um(changed["spiral"]["line"]) == pytest.approx(
        record.inner_diameter_um(line) + (0 if size == "outer size" else sign * step), abs=1e-9)

    failures = failures_of(built, changed)
    if passes:
        assert failures == []
    else:
        other = "inner diameter" if size == "outer size" else "outer size"
        assert any(f"the {size} across is" in failure for failure in failures), failures
        assert any(f"the {size} up is" in failure for failure in failures), failures
        assert not any(other in failure for failure in failures), failures


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", LIMIT_CASES)
def test_outer_size_limit_of_the_record(built, sizing, sign, step, passes):
    line = sizing["spiral"]["line"]
    failures = failures_of(built, with_line(sizing, outer_um=line["outer_um"] + sign * step))
    if passes:
        assert failures == []
    else:
        for size in ("outer size across", "outer size up", "inner diameter across", "inner diameter up"):
            assert any(size in failure for failure in failures), failures


# The innermost turn widened into the coil's middle (sign +1) or notched
# from it (sign -1) where the ray crosses it. The bottom ray runs halfway
# between the innermost ring's inner edge and the outer lead's left edge. A
# widening is 12 um long and a notch 3 um, because the width check takes a
# shorter widening and the space check a shorter notch as a fault of its own.
def ray_edit(ring: Ring, side: str, sign: int, step: float):
    edge = ring.a(ring.turns - 1) - ring.h
    down_x = (-(ring.g + ring.w) - edge) / 2
    if sign > 0:
        box = {"left": (-edge, -6, -edge + step, 6),
               "right": (edge - step, -6, edge, 6),
               "top": (-6, edge - step, 6, edge),
               "bottom": (-edge, -edge, -edge + 12, -edge + step)}[side]
        return add_at(coil_check.TOP_METAL2, box)
    box = {"left": (-edge - step, -1.5, -edge + 0.1, 1.5),
           "right": (edge - 0.1, -1.5, edge + step, 1.5),
           "top": (-1.5, edge - 0.1, 1.5, edge + step),
           "bottom": (down_x - 1.5, -edge - step, down_x + 1.5, -edge + 0.1)}[side]
    return cut_at(coil_check.TOP_METAL2, box)


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", LIMIT_CASES)
def test_turn_width_limit(built, sizing, ring, tmp_path, side, sign, step, passes):
    failures = failures_of(edited(built, tmp_path, ray_edit(ring, side, sign, step)), sizing)
    if passes:
        assert failures == []
    else:
        drawn = ring.w + sign * step
        words = f"on the {side} side turn {ring.turns} is {drawn:.3f} um wide, the record {ring.w:.3f}"
        assert any(words in failure for failure in failures), failures


# A notch 3 um long in the inner edge of the outer ring's top side, away
# from the top ray, or in the top edge of jumper 0's run under the outer
# ring, away from the bottom ray
@pytest.mark.parametrize("layer, label", [
    (coil_check.TOP_METAL2, "the coil's TopMetal2"),
    (coil_check.TOP_METAL1, "the jumpers' TopMetal1"),
])
@pytest.mark.parametrize("depth, passes", [(0.009, True), (0.010, False)])
def test_narrowing_limit(built, sizing, ring, tmp_path, layer, label, depth, passes):
    if layer == coil_check.TOP_METAL2:
        edge = ring.a(0) - ring.h
        box = (20, edge - 0.1, 23, edge + depth)
    else:
        edge = -ring.a(0) + ring.h
        box = (1, edge - depth, 4, edge + 0.1)
    failures = failures_of(edited(built, tmp_path, cut_at(layer, box)), sizing)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and f"{label} is narrower than {ring.w:.3f} um" in failures[0], failures


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_opening_against_the_record(built, sizing, ring, tmp_path, shift):
    # Ring 1's right end moved by half a micron, the opening narrower or wider
    opening = ring.w + 2 * ring.s - shift
    y = -ring.a(1)
    if shift > 0:
        change = add_at(coil_check.TOP_METAL2, (ring.g - shift, y - ring.h, ring.g, y + ring.h))
    else:
        change = cut_at(coil_check.TOP_METAL2, (ring.g - 0.1, y - ring.h - 0.1, ring.g - shift, y + ring.h + 0.1))
    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any(f"opening of turn 2 is {opening:.3f} um" in failure for failure in failures), failures


def test_innermost_gap_against_the_record(built, sizing, ring, tmp_path):
    last = ring.turns - 1
    y = -ring.a(last)
    path = edited(built, tmp_path, cut_at(coil_check.TOP_METAL2, (-ring.g - 0.5, y - ring.h - 0.1, -ring.g + 0.1, y + ring.h + 0.1)))
    failures = failures_of(path, sizing)
    assert any(f"turn {ring.turns}'s left end and the exit lead is {ring.s + 0.5:.3f} um" in failure for failure in failures), failures


def test_octagon_is_not_checked(built, sizing):
    failures = failures_of(built, with_line(sizing, shape="octagon"))
    assert any("not checked" in failure for failure in failures)


def test_main_fails_on_a_mismatch(built, sizing, tmp_path, capsys):
    turns = sizing["spiral"]["line"]["turns"]
    text = RECORD.read_text().replace(f"turns = {turns}\n", f"turns = {turns - 1}\n", 1)
    assert text != RECORD.read_text()
    changed = tmp_path / "record.toml"
    changed.write_text(text)
    assert coil_check.main([str(built), "--record", str(changed)]) == 1
    assert "turns" in capsys.readouterr().out


# DC RESISTANCE
# By hand along the centreline, from the centre of each landing and from the
# IND edge, with 0.44 square off for each square corner.
def hand_count(ring: Ring) -> tuple[float, float, float]:
    n, p, w, h = ring.turns, ring.p, ring.w, ring.h
    # Ring k runs from the left landing's centre (x = -p) round to the right
    # landing's centre (x = p). The outer ring starts at the outer lead
    # (x = -p) and the innermost ring ends at the exit lead (x = 0).
    rings = sum(8 * ring.a(k) for k in range(n)) - 2 * p * (n - 1) - p
    # Outer lead from the outline up to the outer ring's centreline, exit
    # lead from the innermost ring's centreline down to the outline, and both
    # from the outline down to the IND edge, 2 um above the cell's edge.
    leads = h + (ring.a(0) + h - ring.a(n - 1)) + 2 * (ring.lead - 2)
    top_metal2 = (rings + leads) / w - 0.44 * (4 * n + 2)
    # Each jumper: from x = p along ring k to its descent, one pitch in,
    # and on to x = -p along ring k + 1, with two corners
    top_metal1 = (n - 1) * (3 * p / w - 0.44 * 2)
    return top_metal2, 2 * (ring.lead - 2) / w, top_metal1


def ohms(top_metal2: float, top_metal1: float, cuts: list[int]) -> float:
    return top_metal2 * 0.011 + top_metal1 * 0.018 + sum(1.1 / count for count in cuts)


def test_resistance_matches_the_hand_count(built, sizing, ring):
    counted = coil_check.resistance(built, sizing, CELL, "line")
    top_metal2, leads, top_metal1 = hand_count(ring)
    cuts = drawn_cuts(built, ring)
    assert min(cuts) > 0, cuts
    assert counted.top_metal2_squares == pytest.approx(top_metal2, rel=1e-3)
    assert counted.lead_squares == pytest.approx(leads, rel=1e-3)
    assert counted.top_metal1_squares == pytest.approx(top_metal1, rel=1e-3)
    assert counted.cuts == cuts
    assert counted.ohms == pytest.approx(ohms(top_metal2, top_metal1, cuts), rel=1e-3)


def test_first_cut_resistance_matches_the_hand_figures(first_cut):
    gds, loaded = first_cut
    ring = ring_of(loaded)
    assert (ring.turns, ring.w, ring.s, ring.outer, ring.lead) == (3, 8.0, 2.5, 110.0, 10.0)
    counted = coil_check.resistance(gds, loaded, CELL, "line")
    top_metal2, leads, top_metal1 = hand_count(ring)

    # 112.40 squares of TopMetal2 from the outline and 2 of leads, 6.12 of
    # TopMetal1, and 4 x 4 cuts on each 8 um landing
    assert top_metal2 == pytest.approx(112.4025 + 2.0, abs=1e-4)
    assert leads == pytest.approx(2.0, abs=1e-4)
    assert top_metal1 == pytest.approx(6.115, abs=1e-4)
    cuts = [16] * 4
    assert counted.top_metal2_squares == pytest.approx(top_metal2, rel=1e-3)
    assert counted.lead_squares == pytest.approx(leads, rel=1e-3)
    assert counted.top_metal1_squares == pytest.approx(top_metal1, rel=1e-3)
    assert counted.cuts == cuts
    assert counted.ohms == pytest.approx(ohms(top_metal2, top_metal1, cuts), rel=1e-3)
    assert counted.ohms == pytest.approx(1.64, abs=0.005)


@pytest.mark.parametrize("where", [0, -1])
def test_resistance_counts_each_array(built, sizing, ring, tmp_path, where):
    # The cuts on the lower half of the first landing from LA (jumper 0 on
    # the outer ring's right end) or of the last (the innermost ring's left
    # end) taken out
    x1, y1, x2, y2 = landing(ring, 1, 0) if where == 0 else landing(ring, -1, ring.turns - 1)
    path = edited(built, tmp_path, erase_at(coil_check.TOP_VIA2, (x1, y1, x2, (y1 + y2) / 2)))
    before = drawn_cuts(built, ring)
    cuts = drawn_cuts(path, ring)
    assert [k for k in range(len(cuts)) if cuts[k] != before[k]] == [where % len(cuts)]
    assert 0 < cuts[where] < before[where]

    counted = coil_check.resistance(path, sizing, CELL, "line")
    top_metal2, _, top_metal1 = hand_count(ring)
    assert counted.cuts == cuts
    assert counted.ohms == pytest.approx(ohms(top_metal2, top_metal1, cuts), rel=1e-3)


def test_resistance_refuses_a_branch(built, sizing, ring, tmp_path):
    # A stub into the coil's middle from the innermost ring's top side, which
    # no ray crosses and which leaves the record's space to everything
    inner_edge = ring.a(ring.turns - 1) - ring.h
    path = edited(built, tmp_path, add_at(coil_check.TOP_METAL2, (10, inner_edge - 14, 10 + ring.w, inner_edge)))
    with pytest.raises(coil_check.CoilCheckError, match="not a simple strip"):
        coil_check.resistance(path, sizing, CELL, "line")
    failures = failures_of(path, sizing)
    assert any("not a simple strip" in failure for failure in failures), failures
    assert coil_check.main([str(path), "--record", str(RECORD)]) == 1


def test_resistance_refuses_a_narrowed_piece(built, sizing, ring, tmp_path):
    y = ring.a(0)
    path = edited(built, tmp_path, cut_at(coil_check.TOP_METAL2, (-20, y + ring.h - 1, -10, y + ring.h + 0.1)))
    with pytest.raises(coil_check.CoilCheckError, match="not a simple strip"):
        coil_check.resistance(path, sizing, CELL, "line")


def test_resistance_refuses_a_branching_path(built, sizing, ring, tmp_path):
    y = ring.a(0)
    path = edited(built, tmp_path, both(
        add_at(coil_check.TOP_METAL1, (-10, y - ring.h, 10, y + ring.h)),
        add_at(coil_check.TOP_VIA2, (-8, y - 1, -6, y + 1))))
    with pytest.raises(coil_check.CoilCheckError, match="not one chain"):
        coil_check.resistance(path, sizing, CELL, "line")


def test_resistance_refuses_an_open_coil(built, sizing, ring, tmp_path):
    path = edited(built, tmp_path, erase_at(coil_check.TOP_VIA2, landing(ring, -1, ring.turns - 1)))
    with pytest.raises(coil_check.CoilCheckError, match="open coil"):
        coil_check.resistance(path, sizing, CELL, "line")


def test_resistance_refuses_a_garbled_gds(sizing, tmp_path):
    path = tmp_path / "line_spiral.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(coil_check.CoilCheckError):
        coil_check.resistance(path, sizing, CELL, "line")


# UNREADABLE INPUT
def test_missing_gds_fails(sizing, tmp_path):
    with pytest.raises(coil_check.CoilCheckError, match="no such GDS"):
        failures_of(tmp_path / "line_spiral.gds", sizing)
    assert coil_check.main([str(tmp_path / "line_spiral.gds"), "--record", str(RECORD)]) == 2


def test_garbled_gds_fails(sizing, tmp_path):
    path = tmp_path / "line_spiral.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(coil_check.CoilCheckError):
        failures_of(path, sizing)
    assert coil_check.main([str(path), "--record", str(RECORD)]) == 2


def test_truncated_gds_fails(built, sizing, tmp_path):
    path = tmp_path / "line_spiral.gds"
    path.write_bytes(built.read_bytes()[:5000])
    with pytest.raises(coil_check.CoilCheckError, match="not a readable GDS"):
        failures_of(path, sizing)


def test_unknown_spiral_fails(built, sizing):
    with pytest.raises(coil_check.CoilCheckError, match="spiral.tap"):
        coil_check.check(built, sizing, CELL, "tap")
    with pytest.raises(coil_check.CoilCheckError, match="spiral.tap"):
        coil_check.resistance(built, sizing, CELL, "tap")


def test_missing_cell_fails(built, sizing):
    with pytest.raises(coil_check.CoilCheckError, match="no cell"):
        coil_check.check(built, sizing, "nokit_spiral", "line")


def test_missing_lb_label_fails(built, sizing, tmp_path):
    def change(layout, cell):
        texts = cell.shapes(layout.layer(*coil_check.TOP_METAL2_TEXT))
        for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == "LB"]:
            texts.erase(shape)

    path = edited(built, tmp_path, change)
    with pytest.raises(coil_check.CoilCheckError, match="no LB label"):
        failures_of(path, sizing)
    assert coil_check.main([str(path), "--record", str(RECORD)]) == 2


def test_label_off_the_metal_fails(built, sizing, tmp_path):
    def change(layout, cell):
        texts = cell.shapes(layout.layer(*coil_check.TOP_METAL2_TEXT))
        for shape in [shape for shape in texts.each() if shape.is_text() and shape.text_string == "LA"]:
            texts.replace(shape, db.Text("LA", db.Trans(shape.text_pos.x - 20000, shape.text_pos.y)))

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("not on TopMetal2 metal" in failure for failure in failures)


def test_second_la_label_fails(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        cell.shapes(layout.layer(*coil_check.TOP_METAL2_TEXT)).insert(
            db.DText("LA", db.DTrans(box.left + 4, box.top - 4)))

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("exactly one" in failure for failure in failures)


def test_missing_ind_marker_fails(built, sizing, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*coil_check.IND)).clear()

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("no IND marker" in failure for failure in failures)
