import copy
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from leopard_ladder import cell, ngspice, passives, record, stack
from leopard_ladder.section import SectionError

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing" / "twa.record.toml"
STACK = stack.load(ROOT / "sizing" / "stack.toml")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

# HAND FIGURES
# rppd: R = rsh L / (W + 0.006) + 2 x 35 / W, with rsh_rppd 260 ohm at res_typ
# and 1.1 and 0.9 times that at res_wcs (ss) and res_bcs (ff). The gate
# termination is 19 um wide and 3.39 um long, the drain termination 35 um
# and 6.46 um. cap_cmim: two plates of 57.7 um square, each 1.5 fF/um2 of
# area (1.1 and 0.9 times that at cap_wcs and cap_bcs) and 0.04 fF/um of
# perimeter at every corner.
PLATE_AREA_UM2 = 57.7 * 57.7
PLATE_PERIMETER_UM = 4 * 57.7
HAND = {
    "tt": {
        "gate_termination_ohm": 260 * 3.39 / 19.006 + 70 / 19,
        "drain_termination_ohm": 260 * 6.46 / 35.006 + 70 / 35,
        "block_pf": 2 * (1.5 * PLATE_AREA_UM2 + 0.04 * PLATE_PERIMETER_UM) / 1000,
    },
    "ss": {
        "gate_termination_ohm": 286 * 3.39 / 19.006 + 70 / 19,
        "drain_termination_ohm": 286 * 6.46 / 35.006 + 70 / 35,
        "block_pf": 2 * (1.65 * PLATE_AREA_UM2 + 0.04 * PLATE_PERIMETER_UM) / 1000,
    },
    "ff": {
        "gate_termination_ohm": 234 * 3.39 / 19.006 + 70 / 19,
        "drain_termination_ohm": 234 * 6.46 / 35.006 + 70 / 35,
        "block_pf": 2 * (1.35 * PLATE_AREA_UM2 + 0.04 * PLATE_PERIMETER_UM) / 1000,
    },
}
BLOCKS = ("gate_termination_block_pf", "drain_termination_block_pf", "input_block_pf", "output_block_pf")

# The module must meet the hand figures to 0.1%, which a corner swapped for
# another (10% apart) or a factor of 2 misses by far.
HAND_BOUND = 1e-3


# HELPERS
@pytest.fixture
def sizing():
    return record.load(RECORD)


def hand_misses(sizing, stack_at=STACK) -> list[str]:
    misses = []
    for corner, figures in HAND.items():
        values = passives.network_values(sizing, stack_at, corner)
        expected = {key: figures.get(key, figures["block_pf"]) for key in passives.KEYS}
        for key in passives.KEYS:
            if abs(values[key] / expected[key] - 1) > HAND_BOUND:
                misses.append(f"{corner} {key}: {values[key]:.4f} against {expected[key]:.4f}")
    return misses


# VALUES AT EACH CORNER
def test_kit_sheet_resistance_and_area_capacitance_at_each_corner():
    assert STACK.rsh_rppd["res_typ"] == 260
    assert STACK.rsh_rppd["res_wcs"] == pytest.approx(1.1 * 260)
    assert STACK.rsh_rppd["res_bcs"] == pytest.approx(0.9 * 260)
    assert STACK.cap_carea["cap_wcs"] == pytest.approx(1.1 * 1.5)
    assert STACK.cap_carea["cap_bcs"] == pytest.approx(0.9 * 1.5)


def test_gate_termination_at_ss_by_hand(sizing):
    values = passives.network_values(sizing, STACK, "ss")
    assert values["gate_termination_ohm"] == pytest.approx(286 * 3.39 / 19.006 + 70 / 19, rel=1e-12)
    assert values["gate_termination_ohm"] == pytest.approx(54.70, abs=0.005)


def test_gate_termination_at_ff_by_hand(sizing):
    values = passives.network_values(sizing, STACK, "ff")
    assert values["gate_termination_ohm"] == pytest.approx(234 * 3.39 / 19.006 + 70 / 19, rel=1e-12)
    assert values["gate_termination_ohm"] == pytest.approx(45.42, abs=0.005)


@pytest.mark.parametrize("corner, factor", [("ss", 1.1), ("ff", 0.9)])
def test_blocks_scale_with_the_area_capacitance(sizing, corner, factor):
    """The perimeter term (0.2% of a 57.7 um plate) holds still, so the blocks move by just under 10%."""
    typical = passives.network_values(sizing, STACK, "tt")
    values = passives.network_values(sizing, STACK, corner)
    for key in BLOCKS:
        assert values[key] == pytest.approx(HAND[corner]["block_pf"], rel=1e-12)
        assert values[key] / typical[key] == pytest.approx(factor, rel=5e-4)


def test_every_value_meets_the_hand_figures(sizing):
    assert hand_misses(sizing) == []


def test_corner_tables_hold_every_corner(sizing):
    tables = passives.corner_tables(sizing, STACK)
    assert list(tables) == list(passives.KEYS)
    for key, table in tables.items():
        assert list(table) == ["tt", "ss", "ff"]
        for corner, value in table.items():
            assert value == passives.network_values(sizing, STACK, corner)[key]


# HAND BOUND
def test_swapped_corner_is_caught(sizing, monkeypatch):
    swapped = tuple(replace(entry, res="res_bcs") if entry.name == "ss" else entry for entry in cell.CORNERS)
    monkeypatch.setattr(cell, "CORNERS", swapped)
    misses = hand_misses(sizing)
    assert [miss.split(":")[0] for miss in misses] == ["ss gate_termination_ohm", "ss drain_termination_ohm"]


def test_swapped_capacitor_corner_is_caught(sizing):
    swapped = replace(STACK, cap_carea={"cap_typ": 1.5, "cap_wcs": 1.35, "cap_bcs": 1.65})
    misses = hand_misses(sizing, swapped)
    assert len(misses) == 8 and all(miss.startswith(("ss", "ff")) and "_pf" in miss for miss in misses)


@pytest.mark.parametrize("path, field, factor, key", [
    ("termination.gate.resistor", "length_um", 2, "gate_termination_ohm"),
    ("termination.drain.resistor", "width_um", 2, "drain_termination_ohm"),
    ("block.output", "plates", 2, "output_block_pf"),
    ("termination.gate.return_cap", "width_um", 0.5, "gate_termination_block_pf"),
])
def test_factor_of_two_is_caught(sizing, path, field, factor, key):
    edited = copy.deepcopy(sizing)
    record.table_at(edited, path)[field] *= factor
    misses = hand_misses(edited)
    assert [miss.split(":")[0] for miss in misses] == [f"{corner} {key}" for corner in ("tt", "ss", "ff")]


def test_head_resistance_of_the_wrong_size_is_caught(sizing, monkeypatch):
    monkeypatch.setattr(passives, "RPPD_HEAD_OHM_UM", 2 * passives.RPPD_HEAD_OHM_UM)
    assert len(hand_misses(sizing)) == 6


# THE KIT'S MODEL CARDS
def test_kit_cards_hold_the_figures():
    card = (MODELS / "resistors_mod.lib").read_text()
    rppd = card[card.index(".subckt rppd"):]
    rppd = rppd[:rppd.index(".ends")]
    assert float(re.search(r"rzspec=([0-9.e-]+)", rppd).group(1)) * 1e6 == pytest.approx(passives.RPPD_HEAD_OHM_UM)
    assert float(re.search(r"weff=w\+([0-9.e-]+)", rppd).group(1)) * 1e6 == \
        pytest.approx(passives.RPPD_WIDTH_DELTA_UM)
    assert re.search(r"^\+rsh=rsh_rppd$", rppd, re.M)

    model = re.search(r"^\.model cmim_core C \((.*?)\)", (MODELS / "capacitors_mod.lib").read_text(), re.M)
    assert model is not None, "capacitors_mod.lib has no cmim_core card"
    assert re.search(r"\bCJ=cap_carea\b", model.group(1))
    assert float(re.search(r"\bCJSW=([0-9.Ee-]+)", model.group(1)).group(1)) * 1e15 == \
        pytest.approx(passives.MIM_PERIMETER_FF_PER_UM)
    assert "cap_cpara" not in model.group(1)


def test_ngspice_gives_the_values_at_ss_and_ff(sizing, tmp_path):
    """One gate termination and one block plate in ngspice on the kit's cards at each corner's sections."""
    gate = record.table_at(sizing, "termination.gate.resistor")
    block = record.table_at(sizing, "block.input")
    for corner in ("ss", "ff"):
        resistor, capacitor = passives.sections(corner)
        deck = "\n".join([
            f"* rppd and cap_cmim at {corner}",
            f".lib {MODELS / 'cornerRES.lib'} {resistor}",
            f".lib {MODELS / 'cornerCAP.lib'} {capacitor}",
            f"Xr r 0 0 rppd w={gate['width_um']}u l={gate['length_um']}u b=0",
            "Vr r 0 dc 1",
            f"Xc c 0 cap_cmim w={block['width_um']}u l={block['length_um']}u",
            "Vc c 0 dc 0 ac 1",
            ".control",
            "op",
            "let ohm = -1 / i(vr)",
            "print ohm",
            "ac lin 1 1e6 1e6",
            "let farad = imag(-i(vc)) / (2 * pi * 1e6)",
            "print farad",
            ".endc",
            ".end",
        ])
        run = ngspice.run(deck, tmp_path / corner, spiceinit=KIT / ".spiceinit", pdk="ihp-sg13g2",
                          pdk_root=KIT.parent.parent.parent)
        found = dict(re.findall(r"^(ohm|farad) = ([-0-9.eE+]+)$", run.output, re.M))
        assert set(found) == {"ohm", "farad"}, run.output
        ohm, farad = float(found["ohm"]), float(found["farad"])
        values = passives.network_values(sizing, STACK, corner)
        assert ohm == pytest.approx(values["gate_termination_ohm"], rel=1e-3)
        assert farad * block["plates"] * 1e12 == pytest.approx(values["input_block_pf"], rel=1e-4)


# REFUSALS
@pytest.mark.parametrize("corner", ["typ", "TT", "wcs", ""])
def test_unknown_corner_is_refused(sizing, corner):
    with pytest.raises(passives.PassivesError, match=rf"corner '{corner}': not one of tt, ss, ff"):
        passives.network_values(sizing, STACK, corner)


@pytest.mark.parametrize("path", ["termination.gate.resistor", "termination.drain.return_cap", "block.output"])
def test_missing_record_table_is_refused(sizing, path):
    parent, _, name = path.rpartition(".")
    del record.table_at(sizing, parent)[name]
    with pytest.raises(passives.PassivesError, match=rf"^{re.escape(path)}: missing table in the sizing record"):
        passives.network_values(sizing, STACK, "tt")


@pytest.mark.parametrize("path, field, value, message", [
    ("termination.gate.resistor", "device", "rsil", r"termination.gate.resistor.device: 'rsil' is not rppd"),
    ("block.input", "device", "rfcmim", r"block.input.device: 'rfcmim' is not cap_cmim"),
    ("termination.drain.resistor", "width_um", "wide", r"termination.drain.resistor.width_um: 'wide' is not a"),
    ("block.output", "plates", 0, r"block.output.plates: 0 is not a number above zero"),
    ("block.output", "length_um", None, r"block.output.length_um: None is not a number above zero"),
])
def test_garbled_record_table_is_refused(sizing, path, field, value, message):
    table = record.table_at(sizing, path)
    if value is None:
        del table[field]
    else:
        table[field] = value
    with pytest.raises(passives.PassivesError, match=message):
        passives.network_values(sizing, STACK, "tt")


@pytest.mark.parametrize("parameter, values, message", [
    ("rsh_rppd", {"res_typ": 260.0, "res_bcs": 234.0}, "stack rsh_rppd: no value at res_wcs"),
    ("cap_carea", {"cap_typ": 1.5, "cap_wcs": 1.65}, "stack cap_carea: no value at cap_bcs"),
])
def test_missing_stack_value_is_refused(sizing, parameter, values, message):
    with pytest.raises(passives.PassivesError, match=message):
        passives.corner_tables(sizing, replace(STACK, **{parameter: values}))


# CORNERS OF THE LADDER
def test_ladder_takes_each_corners_fields():
    from leopard_ladder import linefile

    line = linefile.load(ROOT / "tests" / "cases" / "amplifier_basic.toml")
    spiral = replace(line.ladder.gate_spiral, resistance=2.0)
    ladder = replace(line.ladder, corners={"tt": {}, "ss": {"gate_termination": 55.0, "gate_spiral": spiral}})
    assert ladder.at_corner("tt").parts == line.ladder.parts
    at_ss = ladder.at_corner("ss")
    assert at_ss.parts["gate_termination"] == 55.0 and at_ss.gate_spiral.resistance == 2.0
    assert at_ss.amplifier(4).gate_termination == 55.0
    assert at_ss.drain_spiral == line.ladder.drain_spiral
    assert line.ladder.at_corner("ff") is line.ladder
    with pytest.raises(SectionError, match="corner ff: the network gives values at tt, ss only"):
        ladder.at_corner("ff")
    with pytest.raises(SectionError, match="corner ss: gate_termination_ohm is not a field of the amplifier"):
        replace(line.ladder, corners={"ss": {"gate_termination_ohm": 55.0}})


def test_line_file_takes_a_table_for_each_value():
    from leopard_ladder import linefile

    assert set(linefile.NETWORK_PARTS) == set(passives.KEYS)
