from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cli, record, sizing, stack

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "sizing" / "spirals.toml"
RECORD = ROOT / "sizing" / "twa.record.toml"
STACK = stack.load(ROOT / "sizing" / "stack.toml")


@pytest.fixture(scope="module")
def targets():
    return sizing.load_targets(TARGETS)


@pytest.fixture(scope="module")
def line_pick(targets):
    return sizing.size_line(targets["line"], STACK)


@pytest.fixture(scope="module")
def feed_pick(targets):
    return sizing.size_feed(targets["feed"], STACK)


# ONE SOURCE OF GEOMETRY
def test_record_holds_the_sized_line_coil(line_pick):
    """The generator draws the record's coil, so the record must hold what the sizing picks."""
    line = record.load(RECORD)["spiral"]["line"]
    for key, value in sizing.record_geometry(line_pick.coil).items():
        assert line[key] == pytest.approx(value) if not isinstance(value, str) else line[key] == value, key


def test_writing_the_record_keeps_its_comments(line_pick):
    text = RECORD.read_text()
    changed = text.replace("turns = 3", "turns = 2", 1)
    written = sizing.write_geometry(changed, "line", line_pick.coil)
    assert written == text
    assert "# straight lead from the coil to the IND edge" in written


@pytest.mark.parametrize("key", ["line", "feed"])
def test_record_without_the_coil_table_fails(key):
    with pytest.raises(sizing.SizingError, match=f"no \\[spiral.{key}\\] table"):
        sizing.write_geometry("[cell]\ndrain_current_ma = 15.0\n", key, None)


# THE LINE COIL
def test_line_pick_meets_its_bounds(targets, line_pick):
    target = targets["line"]
    model = line_pick.model
    assert abs(model.inductance / (target["inductance_nh"] * 1e-9) - 1) <= target["tolerance"]
    assert line_pick.coil.outer_um <= target["outer_max_um"]
    assert line_pick.coil.space_um >= 2.0
    assert model.self_resonance(end=model.ends()[0]) >= target["resonance_min_ghz"] * 1e9
    assert line_pick.candidates > 10


def test_line_pick_beats_its_neighbours(targets, line_pick):
    """Each neighbour in width and space, re-sized to the target, has a lower Q at 5 GHz or breaks a bound."""
    target = targets["line"]
    coil = line_pick.coil
    for width, space in ((coil.width_um - 0.5, coil.space_um), (coil.width_um + 0.5, coil.space_um),
                         (coil.width_um, coil.space_um + 0.5)):
        narrowed = dict(target, width_um=[width, width, 0.5], space_um=[space, space, 0.5],
                        turns=[coil.turns, coil.turns])
        try:
            other = sizing.size_line(narrowed, STACK)
        except sizing.SizingError:
            continue
        assert other.figure <= line_pick.figure


def test_line_pick_in_both_orders_of_two_candidates(targets):
    """Two widths alone: the better Q wins whether it is compared first or second."""
    target = dict(targets["line"], turns=[3, 3], space_um=[2.0, 2.0, 0.5])
    narrow = sizing.size_line(dict(target, width_um=[6.0, 6.0, 1.0]), STACK)
    wide = sizing.size_line(dict(target, width_um=[10.0, 10.0, 1.0]), STACK)
    assert narrow.candidates == wide.candidates == 1
    assert wide.figure > narrow.figure + 0.1
    for order in ([narrow, wide], [wide, narrow]):
        pick = sizing.best_line(order)
        assert pick.coil == wide.coil and pick.candidates == 2
    both = sizing.size_line(dict(target, width_um=[6.0, 10.0, 4.0]), STACK)
    assert both.coil == wide.coil and both.candidates == 2


def test_line_tie_goes_to_the_smaller_coil_in_both_orders(targets):
    target = dict(targets["line"], turns=[3, 3], space_um=[2.0, 2.0, 0.5])
    narrow = sizing.size_line(dict(target, width_um=[6.0, 6.0, 1.0]), STACK)
    wide = sizing.size_line(dict(target, width_um=[10.0, 10.0, 1.0]), STACK)
    assert narrow.coil.outer_um < wide.coil.outer_um
    tied = sizing.Pick(wide.coil, wide.model, narrow.figure + 0.5e-9, 0)
    for order in ([narrow, tied], [tied, narrow]):
        assert sizing.best_line(order).coil == narrow.coil


def test_outer_bound_just_below_the_pick(targets, line_pick):
    target = dict(targets["line"], outer_max_um=line_pick.coil.outer_um - 0.01)
    other = sizing.size_line(target, STACK)
    assert other.coil.outer_um <= target["outer_max_um"]
    assert other.figure <= line_pick.figure
    at = sizing.size_line(dict(targets["line"], outer_max_um=line_pick.coil.outer_um), STACK)
    assert at.coil == line_pick.coil


def test_unreachable_line_fails(targets):
    with pytest.raises(sizing.SizingError, match="^line: no coil of 5 nH"):
        sizing.size_line(dict(targets["line"], inductance_nh=5.0), STACK)


# THE FEED
def test_feed_pick_meets_its_bounds(targets, feed_pick):
    target = targets["feed"]
    assert feed_pick.model.inductance >= target["inductance_min_nh"] * 1e-9
    band = np.linspace(*target["band_ghz"], 41) * 1e9
    assert np.abs(sizing.feed_impedance(feed_pick.model, band)).min() >= target["impedance_min_ohm"]
    assert feed_pick.figure == pytest.approx(feed_pick.model.dc_resistance())


def test_feed_impedance_bound_just_past_the_pick(targets, feed_pick):
    band = np.linspace(*targets["feed"]["band_ghz"], 41) * 1e9
    lowest = np.abs(sizing.feed_impedance(feed_pick.model, band)).min()
    tighter = sizing.size_feed(dict(targets["feed"], impedance_min_ohm=lowest + 0.01), STACK)
    assert tighter.coil != feed_pick.coil
    assert tighter.figure >= feed_pick.figure


def test_feed_pick_in_both_orders_of_two_candidates(targets):
    """Two widths alone: the lower DC resistance wins whether it is compared first or second."""
    target = dict(targets["feed"], turns=[7, 7], space_um=[2.0, 2.0, 0.5])
    narrow = sizing.size_feed(dict(target, width_um=[6.0, 6.0, 1.0]), STACK)
    wide = sizing.size_feed(dict(target, width_um=[10.0, 10.0, 1.0]), STACK)
    assert narrow.candidates == wide.candidates == 1
    assert wide.figure < narrow.figure - 0.1
    for order in ([narrow, wide], [wide, narrow]):
        pick = sizing.best_feed(order)
        assert pick.coil == wide.coil and pick.candidates == 2
    both = sizing.size_feed(dict(target, width_um=[6.0, 10.0, 4.0]), STACK)
    assert both.coil == wide.coil and both.candidates == 2


def test_no_candidate_to_pick_from():
    with pytest.raises(sizing.SizingError, match="^line: no candidate"):
        sizing.best_line([])
    with pytest.raises(sizing.SizingError, match="^feed: no candidate"):
        sizing.best_feed([])


def test_unreachable_feed_fails(targets):
    with pytest.raises(sizing.SizingError, match="^feed: no coil of 9.1 nH or more keeps abs"):
        sizing.size_feed(dict(targets["feed"], impedance_min_ohm=5000.0), STACK)


# BAD TARGETS
@pytest.mark.parametrize("old, new, message", [
    ('space_um = [2.0, 4.0, 0.5]', 'space_um = [1.99, 4.0, 0.5]', "line.space_um: 1.99 um is below the 2 um"),
    ("inductance_nh = 1.08", "inductance_nh = 0", "line.inductance_nh: must be a finite number above zero"),
    ("inductance_nh = 1.08", "inductance_nh = nan", "line.inductance_nh: must be a finite number above zero"),
    ("tolerance = 0.02\n", "", "line.tolerance: missing key"),
    ("tolerance = 0.02", "tolerance = 0.02\ntolerence = 0.02", "line.tolerence: unknown key"),
    ("width_um = [4.0, 16.0, 0.5]", "width_um = [4.0, 16.0, 0]", "line.width_um: [4.0, 16.0, 0] is not"),
    ("band_ghz = [1.0, 8.0]", "band_ghz = [8.0, 1.0]", "feed.band_ghz: [8.0, 1.0] is not [low, high]"),
])
def test_bad_targets_fail(tmp_path, old, new, message):
    text = TARGETS.read_text()
    assert text.count(old) >= 1
    path = tmp_path / "spirals.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SizingError, match=message.replace("[", "\\[").replace("]", "\\]")):
        data = sizing.load_targets(path)
        sizing.size_line(data["line"], STACK)
        sizing.size_feed(data["feed"], STACK)


def test_garbled_and_missing_targets(tmp_path):
    (tmp_path / "garbled.toml").write_text("[line\n")
    with pytest.raises(sizing.SizingError, match="the spiral targets file is not valid TOML"):
        sizing.load_targets(tmp_path / "garbled.toml")
    with pytest.raises(sizing.SizingError, match="the spiral targets file is missing"):
        sizing.load_targets(tmp_path / "absent.toml")


def test_spirals_command(capsys):
    assert cli.main(["spirals", str(TARGETS), "--stack", str(ROOT / "sizing" / "stack.toml")]) == 0
    out = capsys.readouterr().out
    assert out.startswith("line spiral: square, 3 turns")
    assert "IR drop at 78.5 mA" in out
    assert "feed spiral: square, 6 turns, 11 um wide, 2 um space, 260 um outer" in out
