import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import linefile, linereport, mutual, network, passives, record, spiral, stack, winding
from leopard_ladder.network import Coupling, Elements
from leopard_ladder.section import SectionError

import kit_decks

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RECORD = record.load(ROOT / "sizing" / "twa.record.toml")
STACK = stack.load(ROOT / "sizing" / "stack.toml")
CASE = ROOT / "tests" / "cases" / "amplifier_touchstone_cell.toml"
CELLS = ROOT / "tests" / "cases" / "cell_extracted"
KEYS = ("line", "feed")


def model_of(key: str) -> spiral.Model:
    return spiral.model(spiral.Coil.from_record(RECORD, key), STACK)


@pytest.fixture(scope="module")
def ladders() -> dict[str, winding.Ladder]:
    return {key: winding.ladder(model_of(key), STACK) for key in KEYS}


@pytest.fixture(scope="module")
def segmented() -> dict[str, winding.Segmented]:
    return {key: winding.segmented(model_of(key), STACK) for key in KEYS}


# THE LADDER HOLDS THE MODEL'S TOTALS
@pytest.mark.parametrize("key", KEYS)
def test_sections_add_up_to_the_model(ladders, key):
    ladder = ladders[key]
    model = ladder.model
    assert ladder.sections == winding.SECTIONS
    for corner in spiral.CORNERS:
        assert ladder.resistance(corner).sum() == pytest.approx(model.dc_resistance(corner), rel=1e-12)
    assert ladder.partial.sum() == pytest.approx(model.inductance, rel=1e-12, abs=0)
    assert ladder.shield.sum() == pytest.approx(model.oxide_shield, rel=1e-12, abs=0)
    assert ladder.length_share.sum() == pytest.approx(1.0, rel=1e-12)
    assert ladder.share.sum() == pytest.approx(1.0, rel=1e-12)
    assert np.all(ladder.shield > 0)


# The filament sums give 8.60 nH for the feed and 0.979 nH for the line coil,
# against 9.12 and 1.081 nH by modified Wheeler, so the ladder only takes the
# filament sums' shares of the closed form.
@pytest.mark.parametrize("key, filaments_nh, wheeler_nh", [("line", 0.979, 1.081), ("feed", 8.60, 9.12)])
def test_inductance_is_the_closed_form_shared_by_the_filament_sums(ladders, key, filaments_nh, wheeler_nh):
    model = ladders[key].model
    assert mutual.self_inductance(winding.geometry_of(model)) * 1e9 == pytest.approx(filaments_nh, abs=0.005)
    assert model.inductance * 1e9 == pytest.approx(wheeler_nh, abs=0.005)
    assert ladders[key].partial.sum() * 1e9 == pytest.approx(wheeler_nh, abs=0.005)


@pytest.mark.parametrize("key", KEYS)
def test_crossings_of_the_pieces_are_the_drawn_crossings(key):
    model = model_of(key)
    path = winding._outline_path(winding.geometry_of(model))
    for count in (1, winding.SEGMENTED_PIECES):
        pieces = winding.split(path, np.linspace(0.0, winding.metal_length(path), count + 1)[1:-1])
        area = sum(value for _, _, value in winding.crossing_pairs(pieces))
        assert area == pytest.approx(model.path.crossing_um2, rel=1e-9)


def test_sidewall_per_length_by_hand():
    """Parallel plates 3 um tall and 2 um apart in the oxide around TopMetal2, er = 4.1."""
    hand = 8.8541878e-12 * 4.1 * 3.0 / 2.0 * 1e-6
    assert winding._sidewall_per_um(model_of("line"), STACK) == pytest.approx(hand, rel=1e-6, abs=0)


def test_coupled_sections_are_positive_definite(ladders):
    for ladder in ladders.values():
        assert np.linalg.eigvalsh(ladder.inductance()).min() > 0


# LADDER AGAINST THE SINGLE PI SECTION
# At 1 GHz the capacitance hardly matters, so the two must agree, which
# tests only where the ladder puts its capacitance.
@pytest.mark.parametrize("key", KEYS)
def test_ladder_against_pi_at_1ghz(ladders, key):
    model = ladders[key].model
    pi = model.impedance(1e9, end=model.ends()[0])[0]
    ladder = ladders[key].impedance(1e9)[0]
    assert abs(ladder) == pytest.approx(abs(pi), rel=0.02)


# LADDER AGAINST THE SEGMENTED CALCULATION
# The segmented calculation keeps every piece's mutual inductance and puts
# each capacitance where it lies, so it is the second calculation of the
# ladder's placement. It shares the element values with the ladder.
SELF_RESONANCE_BOUND = 0.05
IMPEDANCE_BOUND = 0.20


def agreement(first: complex, second: complex) -> float:
    return abs(abs(first) / abs(second) - 1)


@pytest.mark.parametrize("key", KEYS)
def test_ladder_against_segmented_calculation(ladders, segmented, key):
    resonance = ladders[key].self_resonance()
    assert resonance == pytest.approx(segmented[key].self_resonance(), rel=SELF_RESONANCE_BOUND)
    at_eight = ladders[key].impedance(8e9)[0]
    assert agreement(at_eight, segmented[key].impedance(8e9)[0]) < IMPEDANCE_BOUND


def test_pi_section_misses_the_segmented_feed(segmented):
    """The single pi section that the ladder replaces fails the same bounds, by its resonance at 4.96 GHz."""
    model = model_of("feed")
    end = model.ends()[0]
    assert model.self_resonance(end=end) / segmented["feed"].self_resonance() < 1 - SELF_RESONANCE_BOUND
    assert agreement(model.impedance(8e9, end=end)[0], segmented["feed"].impedance(8e9)[0]) > IMPEDANCE_BOUND


def test_feed_figures(ladders, segmented):
    """The feed's figures as the Spiral model note gives them."""
    ladder, other = ladders["feed"], segmented["feed"]
    assert ladder.self_resonance() / 1e9 == pytest.approx(5.94, abs=0.01)
    assert other.self_resonance() / 1e9 == pytest.approx(5.99, abs=0.01)
    assert abs(ladder.impedance(8e9)[0]) == pytest.approx(494.5, abs=0.5)
    assert abs(other.impedance(8e9)[0]) == pytest.approx(509.8, abs=0.5)


def test_segmented_capacitance_without_side_walls_raises_the_resonance():
    model = model_of("feed")
    without = winding.segmented(model, STACK, sidewall=0.0)
    doubled = winding.segmented(model, STACK, sidewall=2.0)
    assert without.self_resonance() > doubled.self_resonance()


# NETWORK STAMPING
def test_network_stamps_the_ladder_as_its_two_port(ladders):
    frequency = np.array([1e9, 5e9, 8e9, 16e9])
    sections = ladders["feed"].at("maximum")
    elements = Elements(frequency, ports=("in", "out"))
    network._sections(elements, "feed", "in", "out", sections, True)
    np.testing.assert_allclose(network.port_admittance(elements), sections.admittance(frequency), rtol=1e-9)


def test_coupling_to_a_laddered_coil_is_shared_by_its_sections(ladders):
    line = linefile.load(CASE)
    amplifier = line.ladder.amplifier(4)
    amplifier = replace(amplifier, couplings=(Coupling("feed", "d5", 20e-12),))
    elements = network.elements_of(amplifier, line.frequency)
    parts = [mutual for first, second, mutual in elements.couplings
             if first.startswith("feed.") and second.startswith("d5.")]
    assert len(parts) == winding.SECTIONS ** 2
    assert sum(parts) == pytest.approx(20e-12, rel=1e-12, abs=0)


def test_feed_impedance_of_a_laddered_feed(ladders):
    line = linefile.load(CASE)
    amplifier = line.ladder.amplifier(4)
    z_dc, _ = network.feed_impedances(amplifier, [1e9, 8e9])
    np.testing.assert_allclose(z_dc, ladders["feed"].impedance([1e9, 8e9]), rtol=1e-12)


def test_nine_cases_take_the_coils_at_their_metal_corners(ladders):
    line = linefile.load(CASE)
    for corner, metal in (("tt", "typical"), ("ss", "maximum"), ("ff", "minimum")):
        ladder = line.ladder.at_corner(corner)
        for spiral_of, key in ((ladder.gate_spiral, "line"), (ladder.drain_spiral, "line"),
                               (ladder.parts["feed"], "feed")):
            np.testing.assert_allclose(spiral_of.sections.resistance, ladders[key].resistance(metal), rtol=1e-12)
    assert passives.metal("ss") == "maximum" and passives.metal("ff") == "minimum"


# LINE FILE REFUSALS
def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = CASE.read_text()
    assert old in text
    path = tmp_path / CASE.name
    path.write_text(text.replace(old, new, 1))
    (tmp_path / "cell").symlink_to(CASE.parent / "cell")
    (tmp_path / "sizing").mkdir()
    for name in ("twa.record.toml", "stack.toml"):
        (tmp_path / "sizing" / name).symlink_to(ROOT / "sizing" / name)
    return path


@pytest.mark.parametrize("old, new, message", [
    ('[coils]\nrecord = "../../sizing/twa.record.toml"\nstack = "../../sizing/stack.toml"\n', "",
     "gate.coil: needs the [coils] table"),
    ('coil = "feed"', 'coil = "bias"', "network.feed.coil: spiral.bias: not in the sizing record"),
    ('coil = "feed"', "coil = 3", "network.feed.coil: must name a coil"),
    ('stack = "../../sizing/stack.toml"', 'stack = "../../sizing/missing.toml"', "coils.stack:"),
    ('coil = "feed"', 'coil = "feed"\nwinding_ff = 16.8', "network.feed: winding_ff and the ends belong to a pi"),
])
def test_bad_coil_keys_are_refused(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    text = path.read_text().replace('"../../sizing/', '"sizing/')
    path.write_text(text)
    with pytest.raises(SectionError, match=re.escape(message)):
        linefile.load(path)


def test_coils_table_that_no_coil_uses_is_refused(tmp_path):
    text = CASE.read_text().replace('"../../sizing/', '"sizing/')
    text = re.sub(r'^coil = "\w+" .*\n', "", text, flags=re.M)
    path = edited(tmp_path, "title", "title")
    path.write_text(text)
    with pytest.raises(SectionError, match="coils: no table names a coil"):
        linefile.load(path)


# CAPACITANCE TO VSS IN THE SIGNED-OFF NETLIST
# The own extraction of a coil calls it with cshield=0, which leaves the
# model's capacitance to the shield out, and writes Magic's total from the
# drawn view at the ladder's nodes in the model's proportions. ngspice
# keeps a capacitor whose node names no node of the ladder, on a node of its
# own, and runs without a word, so the runs below check that every one of
# them lands on the ladder.
CAPACITANCE_BOUND = 0.01
MAGIC_NOTE = re.compile(r"^\* Magic's flat extraction of the drawn view: ([0-9.]+) fF from the coil to VSS", re.M)
SHIELD_CAPACITOR = re.compile(r"^C\S* (\S+) VSS ([0-9.eE+-]+)f$", re.M)


def own_netlist(cell: str) -> str:
    own = ROOT / "build" / "own_extract" / f"{cell}.spice"
    if not own.is_file():
        pytest.fail(f"{own} is missing; run make")
    return own.read_text()


def magic_total_ff(cell: str) -> float:
    """Magic's own flat extraction of the drawn coil, every capacitor in fF."""
    drawn = ROOT / "build" / "layout" / f"{cell}_cap" / "drawn.spice"
    if not drawn.is_file():
        pytest.fail(f"{drawn} is missing; run make")
    total = 0.0
    for device, value in re.findall(r"^(C\S*) \S+ \S+ ([0-9.eE+-]+[fp])$", drawn.read_text(), re.M):
        total += float(value[:-1]) * (1000.0 if value.endswith("p") else 1.0)
    if total <= 0:
        pytest.fail(f"{drawn} holds no capacitance")
    return total


def shield_capacitors(text: str) -> dict[str, float]:
    """fF at each node of the coil's ladder, in the ladder's order from LA to LB."""
    device = re.search(r"^(X\S+) LA LB VSS inductor2 .*\bcshield=0$", text, re.M)
    if device is None:
        pytest.fail("the netlist has no inductor2 from LA to LB with cshield=0")
    nodes = ["LA", *(f"{device.group(1)}.n{k}" for k in range(1, winding.SECTIONS)), "LB"]
    found = SHIELD_CAPACITOR.findall(text)
    if sorted(node for node, _ in found) != sorted(nodes):
        pytest.fail(f"the netlist's capacitors to VSS are on {[node for node, _ in found]}, not on {nodes}")
    values = dict(found)
    return {node: float(values[node]) for node in nodes}


def netlist_capacitance_ff(netlist: str, cell: str, work: Path) -> float:
    """fF from the coil to VSS in a netlist with the model file, LA and LB driven together at 10 MHz."""
    deck = "\n".join([
        f"* {cell} capacitance to VSS",
        ".lib cornerRES.lib res_typ",
        f".include {ROOT / 'models' / 'spiral.lib'}",
        netlist.strip(),
        f"X1 coil coil 0 {cell}",
        "Vin coil 0 dc 0 ac 1",
        ".control",
        "ac lin 1 10e6 10e6",
        "let c_ff = imag(-vin#branch) / (2 * pi * 10e6) * 1e15",
        "echo c_ff = $&c_ff",
        ".endc",
        ".end",
    ]) + "\n"
    return kit_decks.figures(deck, work, ("c_ff",))["c_ff"]


def capacitance_misses(held_ff: float, magic_ff: float) -> list[str]:
    if not math.isfinite(held_ff) or held_ff <= 0:
        return [f"the netlist holds {held_ff} fF to VSS"]
    if abs(held_ff / magic_ff - 1) > CAPACITANCE_BOUND:
        return [f"the netlist holds {held_ff:.1f} fF to VSS against Magic's {magic_ff:.1f} fF"]
    return []


@pytest.mark.parametrize("cell", ["line_spiral", "feed_spiral"])
def test_signed_off_netlist_holds_magics_capacitance_once(tmp_path, cell):
    text = own_netlist(cell)
    magic = magic_total_ff(cell)
    assert [float(value) for value in MAGIC_NOTE.findall(text)] == [pytest.approx(magic, abs=1e-3)]
    assert sum(shield_capacitors(text).values()) == pytest.approx(magic, rel=1e-6, abs=0)
    held = netlist_capacitance_ff(text, cell, tmp_path / "own")
    assert capacitance_misses(held, magic) == []

    # with the model's own capacitance to the shield, it is held twice
    twice = text.replace(" cshield=0", "")
    assert capacitance_misses(netlist_capacitance_ff(twice, cell, tmp_path / "twice"), magic) != []


@pytest.mark.parametrize("held, magic, misses", [
    (101.1, 100.0, 1), (100.9, 100.0, 0), (99.1, 100.0, 0), (98.9, 100.0, 1), (0.0, 100.0, 1),
    (float("nan"), 100.0, 1),
])
def test_capacitance_bound(held, magic, misses):
    assert len(capacitance_misses(held, magic)) == misses


@pytest.mark.parametrize("cell, key", [("line_spiral", "line"), ("feed_spiral", "feed")])
def test_signed_off_netlist_shares_magics_capacitance_as_the_ladder(ladders, cell, key):
    held = np.array(list(shield_capacitors(own_netlist(cell)).values()))
    shield = ladders[key].shield
    np.testing.assert_allclose(held / held.sum(), shield / shield.sum(), rtol=1e-5)


def test_shield_capacitors_refuse_a_missing_node():
    text = own_netlist("feed_spiral")
    with pytest.raises(pytest.fail.Exception, match="not on"):
        shield_capacitors(re.sub(r"^Cshield3 .*\n", "", text, flags=re.M))
    with pytest.raises(pytest.fail.Exception, match="cshield=0"):
        shield_capacitors(text.replace(" cshield=0", ""))


# The signed-off netlist at typical metal, LB grounded, against the tool's
# ladder with its capacitance to the shield scaled to Magic's total. The
# feed's self-resonance lies at 6.08 GHz, so 5 and 8 GHz show where the
# capacitance sits. Magic's total at the two pins, or a capacitor on a
# node that the ladder does not have, misses by far more than the bound.
IMPEDANCE_POINTS = (1e9, 5e9, 8e9)
NETLIST_BOUND = 1e-3


def netlist_impedance(netlist: str, cell: str, work: Path) -> np.ndarray:
    """ohm at LA with LB grounded, at IMPEDANCE_POINTS."""
    names = tuple(f"{part}{k}" for k in range(len(IMPEDANCE_POINTS)) for part in ("re", "im"))
    lines = [f"* {cell} impedance with LB grounded", ".lib cornerRES.lib res_typ",
             f".include {ROOT / 'models' / 'spiral.lib'}", netlist.strip(), f"X1 la 0 0 {cell}",
             "Vin la 0 dc 0 ac 1", ".control", "ac lin 8 1e9 8e9", "let z = -1 / vin#branch"]
    for k, frequency in enumerate(IMPEDANCE_POINTS):
        point = round(frequency / 1e9) - 1
        lines += [f"let re{k} = real(z[{point}])", f"let im{k} = imag(z[{point}])",
                  f"echo re{k} = $&re{k}", f"echo im{k} = $&im{k}"]
    figures = kit_decks.figures("\n".join([*lines, ".endc", ".end"]) + "\n", work, names)
    return np.array([complex(figures[f"re{k}"], figures[f"im{k}"]) for k in range(len(IMPEDANCE_POINTS))])


def impedance_miss(netlist: np.ndarray, ladder: np.ndarray) -> float:
    return float(np.max(np.abs(netlist - ladder) / np.abs(ladder)))


def ladder_with_magics_capacitance(ladders, key: str, cell: str) -> winding.Ladder:
    ladder = ladders[key]
    return replace(ladder, shield=ladder.shield * magic_total_ff(cell) * 1e-15 / ladder.shield.sum())


@pytest.mark.parametrize("cell, key", [("line_spiral", "line"), ("feed_spiral", "feed")])
def test_signed_off_netlist_against_the_ladder(ladders, tmp_path, cell, key):
    tool = ladder_with_magics_capacitance(ladders, key, cell).impedance(IMPEDANCE_POINTS)
    assert impedance_miss(netlist_impedance(own_netlist(cell), cell, tmp_path), tool) < NETLIST_BOUND


def test_feed_figures_with_magics_capacitance(ladders):
    """The feed's self-resonance and impedance at 8 GHz as the Spiral model note gives them."""
    scaled = ladder_with_magics_capacitance(ladders, "feed", "feed_spiral")
    assert scaled.self_resonance() / 1e9 == pytest.approx(6.08, abs=0.01)
    assert abs(scaled.impedance(8e9)[0]) == pytest.approx(551.9, abs=0.5)


def pins_only(text: str) -> str:
    capacitors = shield_capacitors(text)
    half = sum(capacitors.values()) / 2
    text = SHIELD_CAPACITOR.sub("", text)
    return text.replace("\n.ends", f"\nCa LA VSS {half}f\nCb LB VSS {half}f\n.ends")


@pytest.mark.parametrize("change", [
    pytest.param(pins_only, id="pins_only"),
    pytest.param(lambda text: text.replace("Xinductor2_0.n", "Xinductor2_0.m"), id="nodes_misnamed"),
])
def test_feed_netlist_placed_otherwise_misses_the_ladder(ladders, tmp_path, change):
    text = own_netlist("feed_spiral")
    changed = change(text)
    assert changed != text
    tool = ladder_with_magics_capacitance(ladders, "feed", "feed_spiral").impedance(IMPEDANCE_POINTS)
    assert impedance_miss(netlist_impedance(changed, "feed_spiral", tmp_path), tool) > 10 * NETLIST_BOUND


@pytest.mark.parametrize("first, second, miss", [
    ([100 + 0j, 50j], [100 + 0j, 50j], 0.0), ([100.2 + 0j, 50j], [100 + 0j, 50j], 0.002),
    ([100 + 0j, 50.1j], [100 + 0j, 50j], 0.002), ([100 + 0j, 50j], [100 + 0j, 50.1j], 0.1 / 50.1),
])
def test_impedance_miss_takes_the_worst_point(first, second, miss):
    assert impedance_miss(np.array(first), np.array(second)) == pytest.approx(miss, rel=1e-9)


# GARBLED SECTIONS
@pytest.mark.parametrize("change, message", [
    (lambda s: replace(s, shield=s.shield[:-1]), "feed.sections.shield: has shape"),
    (lambda s: replace(s, resistance=np.where(np.arange(s.count) == 2, -0.1, s.resistance)),
     "feed.sections.resistance: holds a negative value"),
    (lambda s: replace(s, skin_resistance=np.where(np.arange(s.count) == 3, 0.0, s.skin_resistance)),
     "feed.sections: a skin ladder needs both its Rx and its Lx"),
    (lambda s: replace(s, inductance=s.inductance - np.eye(s.count) * np.diag(s.inductance).max()),
     "feed.sections.inductance: is not positive definite"),
    (lambda s: replace(s, inductance=s.inductance + np.triu(np.full((s.count, s.count), 1e-12), 1)),
     "feed.sections.inductance: is not symmetric"),
    (lambda s: replace(s, pairs=((3, 3, 1e-15),)), "feed.sections.pairs: (3, 3, 1e-15) is not two nodes"),
    (lambda s: replace(s, pairs=((0, s.count + 1, 1e-15),)), "is not two nodes and a capacitance"),
    (lambda s: replace(s, shield=np.full(s.count + 1, np.nan)), "feed.sections.shield: holds a value that is not"),
])
def test_garbled_sections_are_refused(ladders, change, message):
    with pytest.raises(SectionError, match=re.escape(message)):
        change(ladders["feed"].at()).check("feed")


def test_skin_ladders_all_left_out_are_accepted(ladders):
    sections = ladders["feed"].at()
    replace(sections, skin_resistance=np.zeros(sections.count), skin_inductance=np.zeros(sections.count)).check("feed")


def test_one_section_without_a_skin_ladder_is_accepted(ladders):
    sections = ladders["feed"].at()
    none = np.arange(sections.count) == 3
    replace(sections, skin_resistance=np.where(none, 0.0, sections.skin_resistance),
            skin_inductance=np.where(none, 0.0, sections.skin_inductance)).check("feed")
