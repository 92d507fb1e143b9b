import copy
import os
import random
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from leopard_ladder import layout_check, record
from test_coil_check import both

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
RECORD = ROOT / "sizing" / "twa.record.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "record_line_110.toml"   # the line coil of 110 um outer
SPIRAL = "line_spiral"
GAIN_CELL = "gain_cell"
REPLICA = "replica_bias"

METAL1 = layout_check.METAL1.drawing
VIA1 = layout_check.METAL1.via_above
NO_SHIELD = "has no patterned ground shield"
NO_RING = "has no closed guard ring"
NOT_JOINED = "not joined in metal to the VSS label"
SIDES = ("bottom", "right", "top", "left")
ALONG = "run along the coil current"


# HELPERS
@pytest.fixture
def sizing():
    return record.load(RECORD)


@pytest.fixture
def first_cut():
    return record.load(FIRST_CUT)["spiral"]["line"]


def built(cell: str) -> Path:
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make {path.relative_to(ROOT)} first")
    return path


@pytest.fixture
def spiral():
    return built(SPIRAL)


@pytest.fixture
def gain_cell():
    return built(GAIN_CELL)


@pytest.fixture
def replica():
    return built(REPLICA)


def edited(source: Path, work: Path, change) -> Path:
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell(source.stem))
    path = work / source.name
    layout.write(str(path))
    return path


def cut(layer: tuple[int, int], *boxes: db.DBox):
    """Take boxes out of a layer's shapes in the top cell."""
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer))
        region = db.Region(shapes)
        for box in boxes:
            region -= db.Region(box.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(region)
    return change


def add(layer: tuple[int, int], *boxes: db.DBox):
    def change(layout, cell):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(box)
    return change


def erase_inside(layer: tuple[int, int], within: db.DBox, keep: db.DBox = db.DBox()):
    """Erase the top cell's shapes of a layer whose centre lies in within but not in keep."""
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*layer))
        doomed = [shape for shape in shapes.each()
                  if within.contains(shape.dbbox().center()) and not keep.contains(shape.dbbox().center())]
        for shape in doomed:
            shapes.erase(shape)
    return change


def failures_of(path: Path, sizing: dict) -> list[str]:
    return layout_check.check(path, sizing, path.stem).failures


def has(failures: list[str], words: str) -> bool:
    return any(words in failure for failure in failures)


def with_fields(sizing: dict, table: str, **fields) -> dict:
    changed = copy.deepcopy(sizing)
    target = changed
    for key in table.split("."):
        target = target[key]
    target.update(fields)
    return changed


def drawn(work: Path, line: dict) -> Path:
    """The line spiral as the layout generator draws it from one [spiral.line] table."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    fields = "\n".join(f"    spiral.line.{key} {{{value}}}" for key, value in line.items())
    (work / "record.tcl").write_text(f"array set record {{\n{fields}\n}}\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / f"{SPIRAL}.tcl")],
                            cwd=work, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, LL_RECORD=str(work / "record.tcl")))
    path = work / f"{SPIRAL}.gds"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"magic failed on {line}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return path


def lead_for_strip(line: dict, k: int) -> float:
    """The least lead at which strip k is drawn, exactly as long as it is wide."""
    # The frame's inside edge lies outer / 2 + lead - w off the axis, and
    # strip k reaches s/2 + k p + w + s, one slot past its far edge.
    width, slot = line["shield_width_um"], line["shield_slot_um"]
    return round(slot / 2 + k * (width + slot) + 3 * width + slot - line["outer_um"] / 2, 6)


def shield_words(line: dict) -> str:
    return f"{line['shield_width_um']} um strips and {line['shield_slot_um']} um slots"


# The coil's square and the shield's frame, as layout/spiral.tcl draws them:
# the shield fills the square of half-size outer / 2 + lead about the coil's
# centre, and the VSS pin is its lower left corner, one strip square.
def coil_square(path: Path) -> db.DBox:
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.IND)))
    coil = db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.TOP_METAL2))) & marker
    box = coil.bbox().to_dtype(layout.dbu)
    return db.DBox(box.left, box.top - box.width(), box.right, box.top)


def shield_box(sizing: dict, square: db.DBox) -> db.DBox:
    line = sizing["spiral"]["line"]
    half = line["outer_um"] / 2 + line["lead_um"]
    centre = square.center()
    return db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half)


def cell_box(path: Path) -> db.DBox:
    """The gain cell's outline, which the ring's diffusion reaches."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(path.stem)
    return db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.ACTIV))).bbox().to_dtype(layout.dbu)


def band(box: db.DBox, depth: float) -> list[db.DBox]:
    """Four boxes along the inside of a box's edges, depth deep."""
    return [
        db.DBox(box.left, box.bottom, box.right, box.bottom + depth),
        db.DBox(box.left, box.top - depth, box.right, box.top),
        db.DBox(box.left, box.bottom, box.left + depth, box.top),
        db.DBox(box.right - depth, box.bottom, box.right, box.top),
    ]


# CLEAN LAYOUTS
def test_built_spiral_passes(spiral, sizing):
    line = sizing["spiral"]["line"]
    covered = drawn_coverage(line)
    bound = layout_check.coverage_bound(line, line["outer_um"] / 2)
    per_side = layout_check.strips_per_side(line)
    result = layout_check.check(spiral, sizing, SPIRAL)
    assert result.failures == []
    assert (f"{100 * covered:.2f}% of the coil's {line['outer_um']:.3f} um square (bound {100 * bound:.2f}% "
            f"for {shield_words(line)})") in result.summary
    assert f"{4 * per_side} strips across the current ({per_side} under each side)" in result.summary


def test_built_feed_spiral_passes(sizing):
    feed = sizing["spiral"]["feed"]
    result = layout_check.check(built("feed_spiral"), sizing, "feed_spiral")
    assert result.failures == []
    per_side = layout_check.strips_per_side(feed)
    assert f"{4 * per_side} strips across the current ({per_side} under each side)" in result.summary
    assert f"of the coil's {feed['outer_um']:.3f} um square" in result.summary


def test_built_gain_cell_passes(gain_cell, sizing):
    result = layout_check.check(gain_cell, sizing, GAIN_CELL)
    assert result.failures == []
    assert "diffusion 0.500 um wide (bound 0.300)" in result.summary
    assert "Metal1 band 2.000 um wide (bound 0.250) and closed" in result.summary


def test_main_passes_both_layouts(spiral, gain_cell, capsys):
    assert layout_check.main([str(gain_cell), str(spiral), "--record", str(RECORD)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert [line.split(":")[0] for line in out] == [GAIN_CELL, SPIRAL]
    assert not any(NO_SHIELD in line or NO_RING in line for line in out)


# FIGURES BY HAND
# For the first-cut coil (110 um outer, 10 um lead) with 2 um strips and
# 1 um slots: the shield's half-size is 55 + 10 = 65 um and its frame's
# inside edge 63 um from the centre. Strip k lies 0.5 + 3k um off the axis,
# reaches 3.5 + 3k um one slot past its far edge, and is drawn while it is at
# least 2 um long, 63 - 3.5 - 3k >= 2, which gives k = 0 to 19 on each side
# of the axis.
def test_strips_per_side_by_hand(first_cut):
    assert layout_check.strips_per_side(first_cut) == 40


def test_coverage_bound_by_hand(first_cut):
    assert layout_check.coverage_bound(first_cut, 55.0) == pytest.approx(2 / 3 * (52 / 55) ** 2)


@pytest.mark.parametrize("lead, expected", [(9.49, 38), (9.5, 40), (12.49, 40), (12.5, 42)])
def test_strips_per_side_at_the_frame(first_cut, lead, expected):
    # At a lead of 9.5 um the frame's inside edge is 62.5 um off the axis and
    # strip 19 reaches 60.5 um, so it is exactly 2 um long and drawn. Strip
    # 20 reaches 63.5 um and is drawn from a lead of 12.5 um.
    assert layout_check.strips_per_side(dict(first_cut, lead_um=lead)) == expected


@pytest.mark.parametrize("half, expected", [(3.0, 0.0), (3.3, 2 / 3 * (1 - 3 / 3.3) ** 2), (55.0, 2 / 3 * (52 / 55) ** 2)])
def test_coverage_bound_for_small_coils(first_cut, half, expected):
    # Within one pitch of a diagonal the whole square may be open.
    assert layout_check.coverage_bound(first_cut, half) == pytest.approx(expected, abs=1e-12)


def drawn_coverage(line: dict) -> float:
    """The generator's strips inside the coil's square, summed strip by strip."""
    # In each quadrant, strip k under one side covers min(w, a - n) by
    # a - n - p, n = s/2 + k p, and the other side's strips cover as much.
    # The generator leaves out a strip shorter than it is wide, which a lead
    # shorter than 3w + s puts inside the square.
    half = line["outer_um"] / 2
    width = line["shield_width_um"]
    pitch = width + line["shield_slot_um"]
    inner = half + line["lead_um"] - width
    total, near = 0.0, line["shield_slot_um"] / 2
    while near < half and inner - (near + pitch) >= width:
        total += min(width, half - near) * max(0.0, half - near - pitch)
        near += pitch
    return 2 * total / half**2


def test_drawn_coverage_by_hand(first_cut):
    assert drawn_coverage(first_cut) == pytest.approx(0.618843, abs=1e-6)


def test_built_coverage_matches_the_drawn_strips(spiral, sizing):
    expected = drawn_coverage(sizing["spiral"]["line"])
    assert f"covers {100 * expected:.2f}%" in layout_check.check(spiral, sizing, SPIRAL).summary


# SHIELD
def test_removed_shield_fails(spiral, sizing, tmp_path):
    # Everything above the IND edge; the VSS pin and the frame's bottom side stay.
    square = coil_square(spiral)
    outline = shield_box(sizing, square)
    path = edited(spiral, tmp_path, cut(METAL1, db.DBox(outline.left, outline.bottom + 2, outline.right, outline.top)))
    failures = failures_of(path, sizing)
    assert failures == [f"{SPIRAL}: {NO_SHIELD}: no Metal1 (8/0) under the coil's square {square}"]


def test_removed_metal1_layer_fails(spiral, sizing, tmp_path):
    def change(layout, cell):
        layout.delete_layer(layout.find_layer(*METAL1))

    failures = failures_of(edited(spiral, tmp_path, change), sizing)
    assert has(failures, f"{NO_SHIELD}: no Metal1 (8/0)"), failures


def vss_moved_off(sizing: dict, spiral: Path):
    """The VSS label moved from the shield's corner to a Metal1 pad of its own, 4 um left of the shield."""
    outline = shield_box(sizing, coil_square(spiral))
    x, y = outline.left, outline.bottom

    def change(layout, cell):
        add(METAL1, db.DBox(x - 6, y, x - 4, y + 2))(layout, cell)
        texts = cell.shapes(layout.layer(*layout_check.METAL1.text))
        for shape in list(texts.each()):
            texts.replace(shape, db.DText("VSS", db.DTrans(x - 5, y + 1)).to_itype(layout.dbu))
    return change


def test_floating_shield_fails(spiral, sizing, tmp_path):
    path = edited(spiral, tmp_path, vss_moved_off(sizing, spiral))
    failures = failures_of(path, sizing)
    outline = shield_box(sizing, coil_square(spiral))
    assert failures == [f"{SPIRAL}: the shield's Metal1 near {outline} is {NOT_JOINED}"]


def test_shield_split_in_two_fails(spiral, sizing, tmp_path):
    # The frame cut at the bottom as well as at the top
    outline = shield_box(sizing, coil_square(spiral))
    x = outline.center().x
    path = edited(spiral, tmp_path, cut(METAL1, db.DBox(x - 0.5, outline.bottom, x + 0.5, outline.bottom + 2)))
    failures = failures_of(path, sizing)
    assert has(failures, "forms 2 separate shields"), failures
    assert has(failures, NOT_JOINED), failures


def test_closed_frame_fails(spiral, sizing, tmp_path):
    # The frame's cut at the top bridged
    outline = shield_box(sizing, coil_square(spiral))
    x = outline.center().x
    path = edited(spiral, tmp_path, add(METAL1, db.DBox(x - 1, outline.top - 2, x + 1, outline.top)))
    failures = failures_of(path, sizing)
    assert failures == [f"{SPIRAL}: the shield's Metal1 closes 1 loop(s), in which the coil induces current"]


def test_strips_along_the_current_fail(spiral, sizing, tmp_path):
    # Every strip along x, each hanging from the frame's left side, as a
    # shield slotted in one direction only
    line = sizing["spiral"]["line"]
    width, slot = line["shield_width_um"], line["shield_slot_um"]
    inside = shield_box(sizing, coil_square(spiral)).enlarged(-width, -width)
    strips = []
    y = inside.bottom + slot
    while y + width + slot <= inside.top:
        strips.append(db.DBox(inside.left, y, inside.right - slot, y + width))
        y += width + slot
    path = edited(spiral, tmp_path, both(cut(METAL1, inside), add(METAL1, *strips)))
    failures = failures_of(path, sizing)
    assert has(failures, "under the coil's bottom side"), failures
    assert has(failures, "under the coil's top side"), failures
    # The strips cross the diagonals, so crumbs of them lie in the left and
    # right triangles too.
    along = {failure.split(" side ")[0].split()[-1]: int(failure.split(" side ")[1].split()[0])
             for failure in failures if ALONG in failure}
    assert along["bottom"] > 15 and along["top"] > 15, failures
    assert not has(failures, NOT_JOINED) and not has(failures, "loop"), failures


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
def test_one_side_turned_fails(spiral, sizing, tmp_path, side):
    # One triangle of strips turned into two combs, each a strip across the
    # current where the first strips were, with teeth along the current
    line = sizing["spiral"]["line"]
    width, slot = line["shield_width_um"], line["shield_slot_um"]
    outline = shield_box(sizing, coil_square(spiral))
    centre = outline.center()
    inner = outline.width() / 2 - width
    turn = db.DCplxTrans(1, {"bottom": 0, "right": 90, "top": 180, "left": 270}[side], False, centre.x, centre.y)
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(-inner, -inner), db.DPoint(inner, -inner)])
    spine = slot / 2 + width
    boxes = [db.DBox(slot / 2, -inner, spine, -spine - slot)]
    y = -inner + slot
    while -(y + width) - slot > spine + width:
        boxes.append(db.DBox(spine, y, -(y + width) - slot, y + width))
        y += width + slot
    boxes += [box.transformed(db.DTrans(db.DTrans.M90)) for box in boxes]

    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*METAL1))
        region = db.Region(shapes) - db.Region(triangle.transformed(turn).to_itype(layout.dbu))
        for box in boxes:
            region.insert(db.DPolygon(box).transformed(turn).to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(region.merged())

    failures = failures_of(edited(spiral, tmp_path, change), sizing)
    assert failures == [f"{SPIRAL}: under the coil's {side} side 2 shield strip(s) {ALONG}, where the slots must cut "
                        "across it",
                        f"{SPIRAL}: under the coil's {side} side 0 shield strips run across the current, the record's "
                        f"{shield_words(line)} give {layout_check.strips_per_side(line)}"]


def test_missing_strip_fails(spiral, sizing, tmp_path):
    # The first strip right of the axis under the bottom side
    line = sizing["spiral"]["line"]
    width, slot = line["shield_width_um"], line["shield_slot_um"]
    outline = shield_box(sizing, coil_square(spiral))
    centre = outline.center()
    path = edited(spiral, tmp_path, cut(METAL1, db.DBox(centre.x + slot / 2, outline.bottom + width,
                                                        centre.x + slot / 2 + width, centre.y - 2)))
    failures = failures_of(path, sizing)
    per_side = layout_check.strips_per_side(line)
    assert failures == [f"{SPIRAL}: under the coil's bottom side {per_side - 1} shield strips run across the current, "
                        f"the record's {shield_words(line)} give {per_side}"]


# The built coil keeps its strips while the record's lead moves. Its last
# strip k = n/2 - 1 is drawn from lead_for_strip(k) and strip k + 1 from
# lead_for_strip(k + 1), and the record's lead lies between the two.
@pytest.mark.parametrize("strip, step, change", [("last", -0.01, -2), ("next", 0.0, 2)])
def test_strip_count_against_the_record(spiral, sizing, strip, step, change):
    line = sizing["spiral"]["line"]
    per_side = layout_check.strips_per_side(line)
    last = per_side // 2 - 1
    assert lead_for_strip(line, last) <= line["lead_um"] < lead_for_strip(line, last + 1)
    lead = lead_for_strip(line, last + (strip == "next")) + step
    failures = failures_of(spiral, with_fields(sizing, "spiral.line", lead_um=lead))
    assert len(failures) == 4, failures
    assert all(f"{per_side} shield strips run across the current" in failure and f"give {per_side + change}" in failure
               for failure in failures), failures


@pytest.mark.parametrize("strip, step", [("last", 0.0), ("next", -0.01)])
def test_strip_count_just_inside_the_frame(spiral, sizing, strip, step):
    line = sizing["spiral"]["line"]
    last = layout_check.strips_per_side(line) // 2 - 1
    lead = lead_for_strip(line, last + (strip == "next")) + step
    assert failures_of(spiral, with_fields(sizing, "spiral.line", lead_um=lead)) == []


# The record's coil drawn with its last strip exactly as long as it is wide,
# and with that strip 10 nm short of it, which the generator leaves out.
@pytest.mark.parametrize("step, change", [(0.0, 0), (-0.01, -2)])
def test_drawn_coil_at_the_strip_limit_passes(sizing, tmp_path, step, change):
    line = sizing["spiral"]["line"]
    per_side = layout_check.strips_per_side(line)
    lead = lead_for_strip(line, per_side // 2 - 1) + step
    path = drawn(tmp_path, dict(line, lead_um=lead))
    result = layout_check.check(path, with_fields(sizing, "spiral.line", lead_um=lead), SPIRAL)
    assert result.failures == []
    assert f"({per_side + change} under each side)" in result.summary


# A strip exactly as long as it is wide can come out 1e-15 um short in
# floating point, so the generator and strips_per_side both allow 1e-6 um.
def test_drawn_coil_with_inexact_slots_passes(first_cut, sizing, tmp_path):
    # 2 um strips, 0.6 um slots, lead 9.1 um: the frame's inside edge lies
    # 55 + 9.1 - 2 = 62.1 um off the axis, and strip 22 lies 0.3 + 22 x 2.6
    # = 57.5 um off it and reaches 60.1 um, so it is exactly 2 um long.
    line = dict(first_cut, shield_slot_um=0.6, lead_um=9.1)
    assert layout_check.strips_per_side(line) == 46
    path = drawn(tmp_path, line)
    assert layout_check.check(path, {**sizing, "spiral": {"line": line}}, SPIRAL).failures == []


def centre_cut_for(spiral: Path, sizing: dict) -> tuple[int, float]:
    """The least half-size in dbu of a box about the coil's centre whose Metal1 taken out puts the
    coverage below the bound, and the coverage after the cut."""
    layout = db.Layout()
    layout.read(str(spiral))
    cell = layout.cell(SPIRAL)
    square = coil_square(spiral).to_itype(layout.dbu)
    covered = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))) & db.Region(square)
    bound = layout_check.coverage_bound(sizing["spiral"]["line"], square.width() * layout.dbu / 2)
    centre = square.center()

    def coverage(half: int) -> float:
        hole = db.Region(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        return (covered - hole).area() / square.area()

    low, high = 0, square.width() // 2
    while high - low > 1:
        middle = (low + high) // 2
        if coverage(middle) < bound:
            high = middle
        else:
            low = middle
    assert coverage(low) >= bound > coverage(high)
    return high, coverage(high)


@pytest.mark.parametrize("past", [False, True])
def test_coverage_limit(spiral, sizing, tmp_path, past):
    half, coverage = centre_cut_for(spiral, sizing)
    if not past:
        half -= 1
    half_um = half / 1000

    def change(layout, cell):
        centre = coil_square(spiral).center()
        cut(METAL1, db.DBox(centre.x - half_um, centre.y - half_um, centre.x + half_um, centre.y + half_um))(layout, cell)

    failures = failures_of(edited(spiral, tmp_path, change), sizing)
    line = sizing["spiral"]["line"]
    bound = layout_check.coverage_bound(line, line["outer_um"] / 2)
    if past:
        assert len(failures) == 1 and f"below the bound of {100 * bound:.2f}% for {shield_words(line)}" in failures[0], failures
        assert f"covers {100 * coverage:.2f}%" in failures[0]
    else:
        assert failures == []


def test_missing_vss_label_fails(spiral, sizing, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*layout_check.METAL1.text)).clear()

    failures = failures_of(edited(spiral, tmp_path, change), sizing)
    assert failures == [f"{SPIRAL}: no VSS label on any metal, Metal1 to TopMetal2"]


def test_vss_label_off_the_metal_fails(spiral, sizing, tmp_path):
    def change(layout, cell):
        texts = cell.shapes(layout.layer(*layout_check.METAL1.text))
        for shape in list(texts.each()):
            texts.replace(shape, db.Text("VSS", db.Trans(shape.text_pos.x - 5000, shape.text_pos.y)))

    failures = failures_of(edited(spiral, tmp_path, change), sizing)
    assert has(failures, "the VSS label at -4,1 is not on Metal1 (8/0) metal"), failures


def test_vss_path_through_the_substrate_does_not_count(spiral, sizing, tmp_path):
    # The VSS pad given a substrate tie like the one under the shield's
    # corner: both reach the substrate, but not each other in metal.
    outline = shield_box(sizing, coil_square(spiral))
    x, y = outline.left, outline.bottom
    path = edited(spiral, tmp_path, both(
        vss_moved_off(sizing, spiral),
        add(layout_check.ACTIV, db.DBox(x - 5.8, y + 0.2, x - 4.2, y + 1.8)),
        add(layout_check.PSD, db.DBox(x - 5.83, y + 0.17, x - 4.17, y + 1.83)),
        add(layout_check.CONT, db.DBox(x - 5.08, y + 0.92, x - 4.92, y + 1.08))))
    failures = failures_of(path, sizing)
    assert failures == [f"{SPIRAL}: the shield's Metal1 near {outline} is {NOT_JOINED}"]


@pytest.mark.parametrize("layer, words", [
    (layout_check.TOP_METAL2, "no TopMetal2 (134/0) inside the IND marker"),
    (layout_check.IND, "no IND marker (27/0)"),
])
def test_missing_coil_layer_fails(spiral, sizing, tmp_path, layer, words):
    def change(layout, cell):
        layout.delete_layer(layout.find_layer(*layer))

    path = edited(spiral, tmp_path, change)
    with pytest.raises(layout_check.LayoutCheckError, match=words.replace("(", r"\(").replace(")", r"\)")):
        failures_of(path, sizing)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2


def test_spiral_without_a_record_table_fails(spiral, sizing):
    changed = copy.deepcopy(sizing)
    del changed["spiral"]["line"]
    with pytest.raises(layout_check.LayoutCheckError, match="no spiral.line"):
        layout_check.check(spiral, changed, SPIRAL)


# GUARD RING
def ring_removed(path: Path):
    # Diffusion, pSD and contacts within 0.6 um of the cell's edge; the
    # Metal1 band stays.
    outline = cell_box(path)
    boxes = band(outline.enlarged(0.1, 0.1), 0.7)
    return both(cut(layout_check.ACTIV, *boxes), cut(layout_check.PSD, *boxes),
                *(erase_inside(layout_check.CONT, box) for box in boxes))


def test_removed_guard_ring_fails(gain_cell, sizing, tmp_path):
    failures = failures_of(edited(gain_cell, tmp_path, ring_removed(gain_cell)), sizing)
    assert failures == [f"{GAIN_CELL}: {NO_RING}: no ptap diffusion (Activ 1/0 in pSD 14/0, outside NWell)"]


def test_open_diffusion_ring_fails(gain_cell, sizing, tmp_path):
    outline = cell_box(gain_cell)
    gap = db.DBox(outline.left - 0.1, 30, outline.left + 0.7, 30.5)
    path = edited(gain_cell, tmp_path, both(cut(layout_check.ACTIV, gap), erase_inside(layout_check.CONT, gap)))
    failures = failures_of(path, sizing)
    assert len(failures) == 1 and failures[0].startswith(f"{GAIN_CELL}: {NO_RING}: the ptap diffusion near"), failures
    assert "is open, with no loop" in failures[0]


def test_ring_strap_cut_fails(gain_cell, sizing, tmp_path):
    # Every Via1 in the ring's band, so its Metal1 no longer reaches the
    # Metal2 to Metal4 band and the VSS plane
    outline = cell_box(gain_cell)
    path = edited(gain_cell, tmp_path, erase_inside(VIA1, outline, outline.enlarged(-2, -2)))
    failures = failures_of(path, sizing)
    assert len(failures) == 1 and failures[0].startswith(f"{GAIN_CELL}: the guard ring's Metal1 band near"), failures
    assert NOT_JOINED in failures[0]


def test_open_metal_band_fails(gain_cell, sizing, tmp_path):
    outline = cell_box(gain_cell)
    gap = db.DBox(outline.left - 0.1, 30, outline.left + 2.1, 30.5)
    path = edited(gain_cell, tmp_path, both(cut(METAL1, gap), erase_inside(layout_check.CONT, gap), erase_inside(VIA1, gap)))
    failures = failures_of(path, sizing)
    assert failures == [f"{GAIN_CELL}: the guard ring's Metal1 band near (0,0;72.7,61.13) is open, "
                        "not one closed loop around the devices"]


def test_band_split_in_two_fails(gain_cell, sizing, tmp_path):
    outline = cell_box(gain_cell)
    gaps = [db.DBox(outline.left - 0.1, 30, outline.left + 2.1, 30.5),
            db.DBox(outline.right - 2.1, 30, outline.right + 0.1, 30.5)]
    path = edited(gain_cell, tmp_path, both(cut(METAL1, *gaps), *(erase_inside(layer, gap) for layer in (layout_check.CONT, VIA1) for gap in gaps)))
    failures = failures_of(path, sizing)
    assert failures == [f"{GAIN_CELL}: the guard ring's contacts sit on 2 separate Metal1 pieces, so its metal band "
                        "is not one closed loop"]


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
def test_side_without_contacts_fails(gain_cell, sizing, tmp_path, side):
    bottom, top, left, right = band(cell_box(gain_cell).enlarged(0.1, 0.1), 0.7)
    strip = {"bottom": bottom, "top": top, "left": left, "right": right}[side]
    failures = failures_of(edited(gain_cell, tmp_path, erase_inside(layout_check.CONT, strip)), sizing)
    assert failures == [f"{GAIN_CELL}: the guard ring has no contacts on its {side} side"]


def test_second_ring_fails(gain_cell, sizing, tmp_path):
    # A ptap loop 2 um outside the first, with no contacts
    outline = cell_box(gain_cell).enlarged(2.5, 2.5)
    boxes = band(outline, 0.5)
    path = edited(gain_cell, tmp_path, both(add(layout_check.ACTIV, *boxes), add(layout_check.PSD, *boxes)))
    failures = failures_of(path, sizing)
    assert has(failures, "2 ptap rings around the devices, the record gives one for each gain cell"), failures


def test_ring_short_of_the_devices_fails(gain_cell, sizing, tmp_path):
    # A device diffusion moved out over the ring's left side
    outline = cell_box(gain_cell)
    path = edited(gain_cell, tmp_path, add(layout_check.ACTIV, db.DBox(outline.left - 3, 30, outline.left - 1, 32)))
    failures = failures_of(path, sizing)
    assert failures == [f"{GAIN_CELL}: {NO_RING}: no ptap loop encloses every transistor and resistor (Activ and GatPoly)"]


@pytest.mark.parametrize("narrow", ["left", "right", "bottom", "top"])
def test_ring_width_is_the_narrowest_side(gain_cell, sizing, tmp_path, narrow):
    # Every side but one widened by 0.2 um on the inside
    outline = cell_box(gain_cell)
    inner = outline.enlarged(-0.5, -0.5)
    sides = dict(zip(("bottom", "top", "left", "right"), band(inner, 0.2)))
    boxes = [box for side, box in sides.items() if side != narrow]
    path = edited(gain_cell, tmp_path, both(add(layout_check.ACTIV, *boxes), add(layout_check.PSD, *boxes)))
    result = layout_check.check(path, sizing, GAIN_CELL)
    assert result.failures == []
    assert "diffusion 0.500 um wide" in result.summary


def test_ring_width_when_every_side_is_wider(gain_cell, sizing, tmp_path):
    boxes = band(cell_box(gain_cell).enlarged(-0.5, -0.5), 0.2)
    path = edited(gain_cell, tmp_path, both(add(layout_check.ACTIV, *boxes), add(layout_check.PSD, *boxes)))
    assert "diffusion 0.700 um wide" in layout_check.check(path, sizing, GAIN_CELL).summary


# RING WIDTH BOUNDS
# A stretch of one side, 5 um long at a third of the side, narrowed from the
# ring's inner edge to the width given. Its contacts and Via1 cuts are taken
# out, so that only the width differs. The bound is held to one database
# unit (0.001 um): width_check sees the width on the database grid, not on
# the kit's 5 nm drawing grid.
DIFFUSION_UM = 0.5                      # as layout/gain_cell.tcl draws the ring
STRAP_UM = 2.0


def stretch(outline: db.DBox, side: str, depth: float) -> db.DBox:
    """The stretch of one side from depth inside the cell's edge to its inner edge at the given depth."""
    x = outline.left + outline.width() / 3
    y = outline.bottom + outline.height() / 3
    return {
        "bottom": db.DBox(x, outline.bottom, x + 5, outline.bottom + depth),
        "top": db.DBox(x, outline.top - depth, x + 5, outline.top),
        "left": db.DBox(outline.left, y, outline.left + depth, y + 5),
        "right": db.DBox(outline.right - depth, y, outline.right, y + 5),
    }[side]


def narrowed(path: Path, layer: tuple[int, int], side: str, drawn: float, width: float):
    outline = cell_box(path)
    whole = stretch(outline, side, drawn)
    kept = stretch(outline, side, width)
    taken = {"bottom": db.DBox(whole.left, kept.top, whole.right, whole.top),
             "top": db.DBox(whole.left, whole.bottom, whole.right, kept.bottom),
             "left": db.DBox(kept.right, whole.bottom, whole.right, whole.top),
             "right": db.DBox(whole.left, whole.bottom, kept.left, whole.top)}[side]
    clear = whole.enlarged(0.5, 0.5)
    return both(cut(layer, taken), erase_inside(layout_check.CONT, clear), erase_inside(VIA1, clear))


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, passes", [(0.300, True), (0.299, False)])
def test_ring_diffusion_limit(gain_cell, sizing, tmp_path, side, width, passes):
    path = edited(gain_cell, tmp_path, narrowed(gain_cell, layout_check.ACTIV, side, DIFFUSION_UM, width))
    result = layout_check.check(path, sizing, GAIN_CELL)
    if passes:
        assert result.failures == []
        assert f"diffusion {width:.3f} um wide (bound 0.300)" in result.summary
    else:
        assert len(result.failures) == 1, result.failures
        assert f"the guard ring's diffusion is {width:.3f} um wide near" in result.failures[0]
        assert "below the 0.300 um of one contact row" in result.failures[0]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("width, passes", [(0.250, True), (0.249, False)])
def test_ring_strap_limit(gain_cell, sizing, tmp_path, side, width, passes):
    path = edited(gain_cell, tmp_path, narrowed(gain_cell, METAL1, side, STRAP_UM, width))
    result = layout_check.check(path, sizing, GAIN_CELL)
    if passes:
        assert result.failures == []
        assert f"Metal1 band {width:.3f} um wide (bound 0.250) and closed" in result.summary
    else:
        assert len(result.failures) == 1, result.failures
        assert f"the guard ring's Metal1 band is {width:.3f} um wide near" in result.failures[0]
        assert "below the 0.250 um of one Via1 row" in result.failures[0]


def test_ring_bounds_from_the_layout_rules():
    # Cnt.a + 2 Cnt.c and V1.a + V1.c + V1.c1, below what the generator draws
    assert layout_check.RING_DIFFUSION_MIN_UM == pytest.approx(0.16 + 2 * 0.07)
    assert layout_check.RING_STRAP_MIN_UM == pytest.approx(0.19 + 0.01 + 0.05)
    assert layout_check.RING_DIFFUSION_MIN_UM < DIFFUSION_UM and layout_check.RING_STRAP_MIN_UM < STRAP_UM


# RECORD DEVICES IN THE RING
PARTS = {
    "common_source": ("sg13_lv_nmos", "gates"),
    "cascode": ("sg13_hv_nmos", "gates"),
    "gate_resistor": ("rsil", "body"),
    "cascode_decoupling": ("cap_cmim", "MIM plate"),
}


def test_built_gain_cell_holds_the_record_devices(gain_cell, sizing):
    cell = sizing["cell"]
    summary = layout_check.check(gain_cell, sizing, GAIN_CELL).summary
    assert (f"around {cell['common_source']['fingers']} gates of cell.common_source, {cell['cascode']['fingers']} "
            "gates of cell.cascode, 1 body of cell.gate_resistor, 1 MIM plate of cell.cascode_decoupling,") in summary


# The record's size moved against the built cell: a transistor's by the
# step on each finger, the resistor's and the capacitor's by the step.
@pytest.mark.parametrize("part", PARTS)
@pytest.mark.parametrize("field", ["width_um", "length_um"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(0.004, True), (0.005, False)])
def test_record_device_size_limit(gain_cell, sizing, part, field, sign, step, passes):
    table = sizing["cell"][part]
    fingers = table.get("fingers", 1) if field == "width_um" else 1
    changed = with_fields(sizing, f"cell.{part}", **{field: table[field] + sign * step * fingers})
    failures = failures_of(gain_cell, changed)
    if passes:
        assert failures == []
    else:
        device = PARTS[part][0]
        verb = "are" if "fingers" in table else "is"
        assert len(failures) == 1, failures
        assert f"of the record's cell.{part} ({device}) {verb} off the record's" in failures[0]


@pytest.mark.parametrize("part", ["common_source", "cascode"])
@pytest.mark.parametrize("change", [-1, 1])
def test_finger_count_against_the_record(gain_cell, sizing, part, change):
    # The width a finger kept, so that only the count differs
    table = sizing["cell"][part]
    fingers = table["fingers"] + change
    changed = with_fields(sizing, f"cell.{part}", fingers=fingers, width_um=table["width_um"] / table["fingers"] * fingers)
    failures = failures_of(gain_cell, changed)
    device = PARTS[part][0]
    assert failures == [f"{GAIN_CELL}: {table['fingers']} gates of the record's cell.{part} ({device}) inside the "
                        f"guard ring, the record gives {fingers}"]


@pytest.mark.parametrize("part, layers", [
    ("cascode_decoupling", [layout_check.MIM]),
    ("gate_resistor", [layout_check.POLY_RES, layout_check.RES]),
])
def test_record_device_outside_the_ring(gain_cell, sizing, tmp_path, part, layers):
    # A second plate or body 3 um left of the cell, which the ring's search
    # for transistors and resistors (Activ and GatPoly) does not look at
    outline = cell_box(gain_cell)
    box = db.DBox(outline.left - 8, 20, outline.left - 3, 21)
    path = edited(gain_cell, tmp_path, both(*(add(layer, box) for layer in layers)))
    failures = failures_of(path, sizing)
    device, unit = PARTS[part]
    assert failures == [f"{GAIN_CELL}: 1 {unit} of the record's cell.{part} ({device}) near {box} outside the guard ring"]


def test_plate_across_the_ring_is_outside(gain_cell, sizing, tmp_path):
    outline = cell_box(gain_cell)
    box = db.DBox(outline.left - 1, 20, outline.left + 1, 21)
    failures = failures_of(edited(gain_cell, tmp_path, add(layout_check.MIM, box)), sizing)
    assert failures == [f"{GAIN_CELL}: 1 MIM plate of the record's cell.cascode_decoupling (cap_cmim) near {box} "
                        "outside the guard ring"]


def test_gate_that_is_not_a_rectangle_fails(gain_cell, sizing, tmp_path):
    # GatPoly along the bottom half of one common-source gate's right edge
    layout = db.Layout()
    layout.read(str(gain_cell))
    cell = layout.cell(GAIN_CELL)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.GATPOLY)))
    thick = db.Region(cell.begin_shapes_rec(layout.layer(*layout_check.THICK_GATE_OX)))
    gate = min(((activ & poly) - thick).merged().each(), key=lambda polygon: polygon.bbox().left).bbox()
    gate = gate.to_dtype(layout.dbu)
    stub = db.DBox(gate.right, gate.bottom, gate.right + 0.05, gate.center().y)
    failures = failures_of(edited(gain_cell, tmp_path, add(layout_check.GATPOLY, stub)), sizing)
    assert len(failures) == 1, failures
    assert failures[0].startswith(f"{GAIN_CELL}: 1 of 80 gates of the record's cell.common_source (sg13_lv_nmos) is "
                                  "not a rectangle"), failures


@pytest.mark.parametrize("layer, words", [
    (layout_check.MIM, "no MIM plate of the record's cell.cascode_decoupling (cap_cmim) is drawn"),
    (layout_check.POLY_RES, "no body of the record's cell.gate_resistor (rsil) is drawn"),
    (layout_check.THICK_GATE_OX, "no gate of the record's cell.cascode (sg13_hv_nmos) is drawn"),
])
def test_missing_record_device_layer_fails(gain_cell, sizing, tmp_path, layer, words):
    def change(layout, cell):
        layout.delete_layer(layout.find_layer(*layer))

    failures = failures_of(edited(gain_cell, tmp_path, change), sizing)
    assert f"{GAIN_CELL}: {words}" in failures, failures


@pytest.mark.parametrize("part, field, value", [
    ("common_source", "fingers", "eighty"),
    ("common_source", "fingers", 0),
    ("common_source", "fingers", 80.0),
    ("cascode", "fingers", True),
    ("cascode", "width_um", "wide"),
    ("gate_resistor", "length_um", -1.0),
    ("cascode_decoupling", "width_um", float("nan")),
    ("cascode_decoupling", "length_um", float("inf")),
    ("gate_resistor", "width_um", None),
])
def test_garbled_record_device_fails(gain_cell, sizing, part, field, value):
    changed = with_fields(sizing, f"cell.{part}", **{field: value})
    if value is None:
        del changed["cell"][part][field]
    with pytest.raises(layout_check.LayoutCheckError, match=rf"cell\.{part}\.{field} is .*, not "):
        layout_check.check(gain_cell, changed, GAIN_CELL)


def test_unknown_record_device_fails(gain_cell, sizing):
    with pytest.raises(layout_check.LayoutCheckError, match="'nokit_nmos' is not a device that the ring check can find"):
        layout_check.check(gain_cell, with_fields(sizing, "cell.cascode", device="nokit_nmos"), GAIN_CELL)


def test_two_parts_of_one_device_fail(gain_cell, sizing):
    with pytest.raises(layout_check.LayoutCheckError, match="cannot tell apart"):
        layout_check.check(gain_cell, with_fields(sizing, "cell.cascode", device="sg13_lv_nmos"), GAIN_CELL)


def test_record_without_devices_fails(gain_cell, sizing):
    changed = copy.deepcopy(sizing)
    changed["cell"] = {"drain_current_ma": 15.0}
    with pytest.raises(layout_check.LayoutCheckError, match="names no device"):
        layout_check.check(gain_cell, changed, GAIN_CELL)


def test_garbled_record_file_fails_the_gain_cell(gain_cell, tmp_path, capsys):
    path = tmp_path / "record.toml"
    path.write_text(RECORD.read_text().replace("fingers = 80", 'fingers = "eighty"', 1))
    assert path.read_text() != RECORD.read_text()
    assert layout_check.main([str(gain_cell), "--record", str(path)]) == 2
    assert "cell.common_source.fingers" in capsys.readouterr().err


def test_missing_vss_label_on_the_gain_cell_fails(gain_cell, sizing, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(50, 25)).clear()

    failures = failures_of(edited(gain_cell, tmp_path, change), sizing)
    assert failures == [f"{GAIN_CELL}: no VSS label on any metal, Metal1 to TopMetal2"]


@pytest.mark.parametrize("layer, words", [
    (layout_check.PSD, NO_RING),
    (layout_check.CONT, "the guard ring has no contacts on its bottom side"),
    (METAL1, "have no Metal1 over them"),
])
def test_missing_ring_layer_fails(gain_cell, sizing, tmp_path, layer, words):
    def change(layout, cell):
        layout.delete_layer(layout.find_layer(*layer))

    failures = failures_of(edited(gain_cell, tmp_path, change), sizing)
    assert has(failures, words), failures


@pytest.mark.parametrize("layer", [layout_check.ACTIV, layout_check.GATPOLY])
def test_missing_device_layer_fails(gain_cell, sizing, tmp_path, layer):
    def change(layout, cell):
        layout.delete_layer(layout.find_layer(*layer))

    path = edited(gain_cell, tmp_path, change)
    with pytest.raises(layout_check.LayoutCheckError, match="so the devices are unknown"):
        failures_of(path, sizing)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2


def test_gain_cell_without_a_record_table_fails(gain_cell, sizing):
    changed = copy.deepcopy(sizing)
    del changed["cell"]
    with pytest.raises(layout_check.LayoutCheckError, match=r"no \[cell\] table"):
        layout_check.check(gain_cell, changed, GAIN_CELL)


# REPLICA BIAS
# The replica's fingers are the cell's in width and length, in the counts of
# [cell.replica].
REPLICA_PARTS = {"common_source": "sg13_lv_nmos", "cascode": "sg13_hv_nmos"}


def test_built_replica_passes(replica, sizing):
    counts = sizing["cell"]["replica"]
    result = layout_check.check(replica, sizing, REPLICA)
    assert result.failures == []
    assert (f"around {counts['common_source_fingers']} gates of cell.replica.common_source, "
            f"{counts['cascode_fingers']} gates of cell.replica.cascode, diffusion 0.500 um wide (bound 0.300)") \
        in result.summary
    assert "Metal1 band 2.000 um wide (bound 0.250) and closed, joined in metal to the VSS label" in result.summary


def test_main_passes_the_replica(replica, capsys):
    assert layout_check.main([str(replica), "--record", str(RECORD)]) == 0
    assert capsys.readouterr().out.startswith(f"{REPLICA}: one ptap guard ring")


def test_removed_replica_ring_fails(replica, sizing, tmp_path):
    failures = failures_of(edited(replica, tmp_path, ring_removed(replica)), sizing)
    assert failures == [f"{REPLICA}: {NO_RING}: no ptap diffusion (Activ 1/0 in pSD 14/0, outside NWell)"]


@pytest.mark.parametrize("side", SIDES)
def test_replica_side_without_contacts_fails(replica, sizing, tmp_path, side):
    bottom, top, left, right = band(cell_box(replica).enlarged(0.1, 0.1), 0.7)
    strip = {"bottom": bottom, "top": top, "left": left, "right": right}[side]
    failures = failures_of(edited(replica, tmp_path, erase_inside(layout_check.CONT, strip)), sizing)
    assert failures == [f"{REPLICA}: the guard ring has no contacts on its {side} side"]


def test_second_replica_ring_fails(replica, sizing, tmp_path):
    boxes = band(cell_box(replica).enlarged(2.5, 2.5), 0.5)
    path = edited(replica, tmp_path, both(add(layout_check.ACTIV, *boxes), add(layout_check.PSD, *boxes)))
    assert has(failures_of(path, sizing), "2 ptap rings around the devices, the record gives one for each replica bias")


def test_replica_device_outside_its_ring_fails(replica, sizing, tmp_path):
    outline = cell_box(replica)
    path = edited(replica, tmp_path, add(layout_check.ACTIV, db.DBox(outline.left - 3, 8, outline.left - 1, 10)))
    assert failures_of(path, sizing) == [f"{REPLICA}: {NO_RING}: no ptap loop encloses every transistor and "
                                         "resistor (Activ and GatPoly)"]


@pytest.mark.parametrize("side", ["bottom", "left"])
@pytest.mark.parametrize("width, passes", [(0.300, True), (0.299, False)])
def test_replica_ring_diffusion_limit(replica, sizing, tmp_path, side, width, passes):
    path = edited(replica, tmp_path, narrowed(replica, layout_check.ACTIV, side, DIFFUSION_UM, width))
    result = layout_check.check(path, sizing, REPLICA)
    if passes:
        assert result.failures == []
        assert f"diffusion {width:.3f} um wide (bound 0.300)" in result.summary
    else:
        assert len(result.failures) == 1, result.failures
        assert f"the guard ring's diffusion is {width:.3f} um wide near" in result.failures[0]


def test_missing_vss_label_on_the_replica_fails(replica, sizing, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*layout_check.METAL1.text)).clear()

    failures = failures_of(edited(replica, tmp_path, change), sizing)
    assert failures == [f"{REPLICA}: no VSS label on any metal, Metal1 to TopMetal2"]


@pytest.mark.parametrize("part", REPLICA_PARTS)
@pytest.mark.parametrize("change", [-1, 1])
def test_replica_finger_count_against_the_record(replica, sizing, part, change):
    drawn = sizing["cell"]["replica"][f"{part}_fingers"]
    changed = with_fields(sizing, "cell.replica", **{f"{part}_fingers": drawn + change})
    assert failures_of(replica, changed) == [
        f"{REPLICA}: {drawn} gates of the record's cell.replica.{part} ({REPLICA_PARTS[part]}) inside the guard "
        f"ring, the record gives {drawn + change}"]


# The cell's finger moved by the step against the drawn replica
@pytest.mark.parametrize("part", REPLICA_PARTS)
@pytest.mark.parametrize("field", ["width_um", "length_um"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, passes", [(0.004, True), (0.005, False)])
def test_replica_device_size_limit(replica, sizing, part, field, sign, step, passes):
    table = sizing["cell"][part]
    fingers = table["fingers"] if field == "width_um" else 1
    changed = with_fields(sizing, f"cell.{part}", **{field: table[field] + sign * step * fingers})
    failures = failures_of(replica, changed)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1, failures
        assert f"of the record's cell.replica.{part} ({REPLICA_PARTS[part]}) are off the record's" in failures[0]


@pytest.mark.parametrize("field, value", [
    ("common_source_fingers", "eight"),
    ("common_source_fingers", 0),
    ("cascode_fingers", 8.0),
    ("cascode_fingers", True),
    ("cascode_fingers", None),
])
def test_garbled_replica_table_fails(replica, sizing, field, value):
    changed = with_fields(sizing, "cell.replica", **{field: value})
    if value is None:
        del changed["cell"]["replica"][field]
    with pytest.raises(layout_check.LayoutCheckError, match=rf"cell\.replica\.{field} is .*, not a whole number"):
        layout_check.check(replica, changed, REPLICA)


def test_record_without_a_replica_table_fails(replica, sizing):
    changed = copy.deepcopy(sizing)
    del changed["cell"]["replica"]
    with pytest.raises(layout_check.LayoutCheckError, match=r"no \[cell\.replica\] table"):
        layout_check.check(replica, changed, REPLICA)


@pytest.mark.parametrize("part, device", [("common_source", "sg13_hv_nmos"), ("cascode", "nokit_nmos")])
def test_replica_of_another_device_fails(replica, sizing, part, device):
    with pytest.raises(layout_check.LayoutCheckError, match=f"cell.{part}.device '{device}' is not"):
        layout_check.check(replica, with_fields(sizing, f"cell.{part}", device=device), REPLICA)


# UNREADABLE INPUT
@pytest.mark.parametrize("cell", [SPIRAL, GAIN_CELL, REPLICA])
def test_missing_gds_fails(sizing, tmp_path, capsys, cell):
    path = tmp_path / f"{cell}.gds"
    with pytest.raises(layout_check.LayoutCheckError, match="no such GDS file"):
        failures_of(path, sizing)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2
    assert "no such GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("cell", [SPIRAL, GAIN_CELL, REPLICA])
def test_garbled_gds_fails(sizing, tmp_path, capsys, cell):
    path = tmp_path / f"{cell}.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(layout_check.LayoutCheckError, match="not a readable GDS file"):
        failures_of(path, sizing)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2
    assert "not a readable GDS file" in capsys.readouterr().err


def test_truncated_gds_fails(gain_cell, sizing, tmp_path):
    path = tmp_path / f"{GAIN_CELL}.gds"
    path.write_bytes(gain_cell.read_bytes()[:20000])
    with pytest.raises(layout_check.LayoutCheckError, match="not a readable GDS file"):
        failures_of(path, sizing)


def test_missing_cell_fails(spiral, sizing, tmp_path):
    def change(layout, cell):
        cell.name = "nokit_spiral"

    path = edited(spiral, tmp_path, change)
    with pytest.raises(layout_check.LayoutCheckError, match=f"no cell {SPIRAL}"):
        failures_of(path, sizing)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2


def test_unknown_cell_fails(spiral, sizing, tmp_path):
    path = tmp_path / "nokit_cell.gds"
    path.write_bytes(spiral.read_bytes())
    with pytest.raises(layout_check.LayoutCheckError, match="not a cell that this check knows"):
        layout_check.check(path, sizing, path.stem)
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 2


def test_one_missing_layout_fails_the_run(spiral, tmp_path, capsys):
    assert layout_check.main([str(spiral), str(tmp_path / f"{GAIN_CELL}.gds"), "--record", str(RECORD)]) == 2
    captured = capsys.readouterr()
    assert captured.out.startswith(f"{SPIRAL}: shield Metal1 covers")
    assert "no such GDS file" in captured.err


def test_failure_exits_one_and_prints_on_stdout(spiral, sizing, tmp_path, capsys):
    outline = shield_box(sizing, coil_square(spiral))
    path = edited(spiral, tmp_path, cut(METAL1, db.DBox(outline.left, outline.bottom + 2, outline.right, outline.top)))
    assert layout_check.main([str(path), "--record", str(RECORD)]) == 1
    assert NO_SHIELD in capsys.readouterr().out


def test_crash_is_a_failure(spiral, monkeypatch, capsys):
    def crash(*arguments):
        raise ValueError("nokit")

    monkeypatch.setattr(layout_check, "check", crash)
    assert layout_check.main([str(spiral), "--record", str(RECORD)]) == 2
    assert "failed to run (ValueError: nokit)" in capsys.readouterr().err


def test_garbled_record_fails(spiral, tmp_path, capsys):
    path = tmp_path / "record.toml"
    path.write_text("[spiral.line\nturns = ")
    assert layout_check.main([str(spiral), "--record", str(path)]) == 2
    assert "layout check:" in capsys.readouterr().err
