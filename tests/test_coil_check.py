import copy
import random
from pathlib import Path

import klayout.db as db
import pytest

from leopard_ladder import coil_check, record

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds" / "line_spiral.gds"
RECORD = ROOT / "sizing" / "twa.record.toml"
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
    assert len(capsys.readouterr().out.strip().splitlines()) == 1


# OPEN COIL
def test_missing_inner_via_is_an_open(built, sizing, tmp_path):
    def change(layout, cell):
        vias = cell.shapes(layout.layer(*coil_check.TOP_VIA2))
        middle = db.Region(vias).bbox().center().y
        for shape in [shape for shape in vias.each() if shape.bbox().center().y > middle]:
            vias.erase(shape)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("open coil" in failure for failure in failures)


# SHORTED TURNS
def test_bridge_between_turns_is_a_short(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        y = box.top - box.width() / 2
        add(coil_check.TOP_METAL2, (box.right - 19, y - 5, box.right - 7.5, y + 5))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("hole" in failure for failure in failures)


def test_bridge_between_leads_is_a_short(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        centre = (box.left + box.right) / 2
        add(coil_check.TOP_METAL2, (centre - 2, 0.5, centre + 2, 1.5))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("end to end" in failure for failure in failures)


def test_topmetal1_bridge_with_vias_is_a_short(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        y = box.top - box.width() / 2 + 15
        add(coil_check.TOP_METAL1, (box.left + 2, y, box.left + 17, y + 6))(layout, cell)
        add(coil_check.TOP_VIA2, (box.left + 3, y + 2, box.left + 5, y + 4),
            (box.left + 14, y + 2, box.left + 16, y + 4))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("loop" in failure for failure in failures)


def test_bridge_on_the_lead_side_is_a_short(built, sizing, tmp_path):
    # The rays do not look at the side that holds the leads and the underpass.
    def change(layout, cell):
        box = coil_box(layout, cell)
        x, y = (box.left + box.right) / 2, box.top - box.width() / 2 - 35
        add(coil_check.TOP_METAL2, (x - 3, y - 2, x + 3, y + 3))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("hole" in failure for failure in failures)


def test_topvia1_under_the_underpass_fails(built, sizing, tmp_path):
    def change(layout, cell):
        underpass = db.Region(cell.shapes(layout.layer(*coil_check.TOP_METAL1))).bbox().to_dtype(layout.dbu)
        x, y = underpass.center().x, underpass.center().y
        add(coil_check.TOP_VIA1, (x - 0.5, y - 0.5, x + 0.5, y + 0.5))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("TopVia1" in failure for failure in failures)


def test_stray_topmetal2_inside_ind_fails(built, sizing, tmp_path):
    def change(layout, cell):
        box = coil_box(layout, cell)
        x, y = (box.left + box.right) / 2, box.top - box.width() / 2
        add(coil_check.TOP_METAL2, (x - 3, y - 3, x + 3, y + 3))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert any("not on the coil" in failure for failure in failures)


# WIDTH LIMIT
@pytest.mark.parametrize("extra, passes", [(0.009, True), (0.010, False)])
def test_local_widening_limit(built, sizing, tmp_path, extra, passes):
    def change(layout, cell):
        box = coil_box(layout, cell)
        add(coil_check.TOP_METAL2, (box.left + 30, box.top, box.left + 50, box.top + extra))(layout, cell)

    failures = failures_of(edited(built, tmp_path, change), sizing)
    assert (failures == []) == passes, failures


# GEOMETRY AGAINST THE RECORD
@pytest.mark.parametrize("fields, words", [
    ({"turns": 2}, "turns"),
    ({"width_um": 7.0}, "wide"),
    ({"space_um": 3.0}, "space"),
    ({"outer_um": 100.0}, "outer size"),
    ({"space_um": 2.51}, "space"),
])
def test_record_mismatch_fails(built, sizing, fields, words):
    failures = failures_of(built, with_line(sizing, **fields))
    assert any(words in failure for failure in failures), failures


def test_octagon_is_not_checked(built, sizing):
    failures = failures_of(built, with_line(sizing, shape="octagon"))
    assert any("not checked" in failure for failure in failures)


def test_main_fails_on_a_mismatch(built, tmp_path, capsys):
    text = RECORD.read_text().replace("turns = 3", "turns = 2", 1)
    assert text != RECORD.read_text()
    changed = tmp_path / "record.toml"
    changed.write_text(text)
    assert coil_check.main([str(built), "--record", str(changed)]) == 1
    assert "turns" in capsys.readouterr().out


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
    with pytest.raises(coil_check.CoilCheckError, match="spiral.feed"):
        coil_check.check(built, sizing, CELL, "feed")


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
