import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cell, cli, linefile, ngspice
from leopard_ladder import record as record_module
from leopard_ladder.cell import CellError, Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cell"
NETLISTS = ROOT / "build" / "netlist"
RECORD = ROOT / "sizing" / "twa.record.toml"
KIT = cell.default_kit()
TT = cell.corner("tt")
VDD = 3.3
COMMITTED = CASES / "gain_cell_tt_3v30.s2p"

# BOUNDS
# A fresh run must give the committed file's Y, every entry at every point.
STALE_BOUND = 1e-3
# .ac with ideal drives and .sp with 50 ohm ports solve the same circuit.
AC_BOUND = 0.01
AC_POINTS = 12                          # 1 to 12 GHz in steps of 1 GHz
AC_GHZ = (1, 7, 12)
# The square law and a fixed threshold carry about 25% at L = 0.13 um
# (Cells, section Hand calculation at tt), so 30% still catches a factor of 2.
HAND_BOUND = 0.30
# The card's gate resistance is a closed form of the card's own figures, so
# 20% catches a factor of 2 and any sheet term that the card might gain.
GATE_BOUND = 0.20
GATE_GHZ = 7

# HAND FIGURES
# Thresholds and DIBL from the process specification (Section 2.1,
# VTN10x013, and Section 2.4, VTNHV10x045), as in Cells, section Hand
# calculation at tt. The lv DIBL applies over Vds from 0.1 V.
VTH_LV = 0.50
DIBL_LV = 0.050
VTH_HV = 0.70
DIBL_HV = 0.015
EPSILON_0 = 8.8541878128e-12
EPSILON_OXIDE = 3.9
CARD = "sg13g2_moslv_parm.lib"
MODEL = "sg13g2_lv_nmos_psp"


# SIMULATIONS
@pytest.fixture(scope="module")
def design():
    return cell.load_design(RECORD, NETLISTS)


def shorted_rsil(netlist: str) -> str:
    lines = netlist.splitlines()
    found = [k for k, line in enumerate(lines) if "rsil" in line.split()]
    if len(found) != 1:
        pytest.fail(f"expected one rsil in the gain cell, found {len(found)}")
    fields = lines[found[0]].split()
    lines[found[0]] = f"Rshort {fields[1]} {fields[2]} 1m"
    return "\n".join(lines) + "\n"


def mid_at_ac_ground(netlist: str) -> str:
    if not re.search(r"\smid\s", netlist) or netlist.count("\n.ends") != 1:
        pytest.fail("the gain cell has no node mid or no single .ends")
    return netlist.replace("\n.ends", f"\nCmid mid VSS {cell.BLOCK_F:g}\n.ends")


def ac_deck(design: cell.Design, netlist: str) -> str:
    """Y by .ac: port 1 driven with port 2 at AC ground through its block, then the other way round.

    The deck writes Y11, Y21, Y12 and Y22 under the .sp names, so that
    ngspice.read_sp reads them with its own checks.
    """
    sweep = f"ac lin {AC_POINTS} 1e9 {AC_POINTS}e9"
    return "\n".join([
        "* gain cell Y by .ac at tt, 3.3 V, 27 C",
        *cell.bench(KIT, TT, VDD, replace(design, gain_cell=netlist)),
        "",
        "* DRIVES",
        "Vdrive1 p1 0 dc 0 ac 1",
        "Vdrive2 p2 0 dc 0 ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *cell.bias_control(design),
        sweep,
        "let y11 = -vdrive1#branch",
        "let y21 = -vdrive2#branch",
        "alter vdrive1 acmag=0",
        "alter vdrive2 acmag=1",
        sweep,
        "let S_1_1 = ac1.y11",
        "let S_2_1 = ac1.y21",
        "let S_1_2 = -vdrive1#branch",
        "let S_2_2 = -vdrive2#branch",
        f"wrdata {ngspice.SP_DATA} {' '.join(ngspice.S_COLUMNS[1:])}",
        ".endc",
        ".end",
    ]) + "\n"


def run_ac(design: cell.Design, netlist: str, folder: Path) -> tuple[np.ndarray, np.ndarray, dict]:
    run = ngspice.run(ac_deck(design, netlist), folder, timeout_s=120, data=(ngspice.SP_DATA,),
                      spiceinit=KIT.spiceinit, pdk=KIT.name, pdk_root=KIT.root)
    frequency, y = ngspice.read_sp(folder / ngspice.SP_DATA, AC_POINTS)
    return frequency, y, cell.read_bias(run.output)


@pytest.fixture(scope="module")
def runs(design, tmp_path_factory):
    """The tt, 3.3 V case by .sp, and three .ac runs at the same bias, two at a time."""
    base = tmp_path_factory.mktemp("cell")
    shorted = shorted_rsil(design.gain_cell)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sp = pool.submit(cell.run_case, KIT, TT, VDD, design, base / "sp")
        ac = pool.submit(run_ac, design, design.gain_cell, base / "ac")
        gate = pool.submit(run_ac, design, shorted, base / "gate")
        gate_only = pool.submit(run_ac, design, mid_at_ac_ground(shorted), base / "gate_only")
        return {"sp": sp.result(), "sp_folder": base / "sp", "ac": ac.result(), "gate": gate.result(),
                "gate_only": gate_only.result()}


# COMPARISONS
def y_misses(found: np.ndarray, reference: np.ndarray, bound: float) -> list[str]:
    """Each entry and point where Y differs from the reference by more than ``bound`` of the reference."""
    misses = []
    difference = np.abs(found - reference) / np.abs(reference)
    for k, i, j in zip(*np.nonzero(difference > bound)):
        misses.append(f"Y{i + 1}{j + 1} at point {k} differs by {difference[k, i, j]:.3%}")
    return misses


def agrees(value: float, reference: float, bound: float) -> bool:
    return abs(value / reference - 1) <= bound


def test_y_misses_one_entry_past_the_bound():
    reference = np.full((3, 2, 2), 1e-3 - 2e-3j)
    for scale, count in ((1 + 0.99e-3, 0), (1 + 1.01e-3, 1), (1 - 0.99e-3, 0), (1 - 1.01e-3, 1)):
        found = reference.copy()
        found[1, 0, 1] *= scale
        assert len(y_misses(found, reference, STALE_BOUND)) == count


@pytest.mark.parametrize("value, expected", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_agrees_just_inside_and_past_the_bound(value, expected):
    assert agrees(value, 1.0, HAND_BOUND) is expected


# COMMITTED FILES
def test_rerun_matches_committed_file(runs):
    case = runs["sp"]
    frequency, s = cell.read_touchstone(COMMITTED)
    np.testing.assert_allclose(frequency, case.frequency, rtol=1e-9, atol=0)
    assert y_misses(case.y, cell.y_of_s(s), STALE_BOUND) == []


def test_rerun_matches_committed_summary(runs):
    case = runs["sp"]
    entries = [entry for entry in cell.load_summary(CASES) if entry["corner"] == "tt" and entry["vdd_v"] == VDD]
    assert len(entries) == 1
    for name, value in cell.figures(case).items():
        assert entries[0][name] == pytest.approx(value, rel=STALE_BOUND, abs=1e-6), name


def test_committed_files_hold_every_case():
    entries = cell.load_summary(CASES)
    assert [(entry["corner"], entry["vdd_v"]) for entry in entries] == [
        (entry.name, vdd) for entry in cell.CORNERS for vdd in cell.SUPPLIES_V]
    assert (CASES / cell.SUMMARY).read_text().startswith(f"# Generated by {cell.COMMAND}")
    for entry in entries:
        path = CASES / entry["touchstone"]
        assert path.read_text().startswith(f"! Generated by {cell.COMMAND}"), path
        frequency, _ = cell.read_touchstone(path)
        np.testing.assert_allclose(frequency, cell.grid(), rtol=1e-9, atol=0)


# REPLICA BIAS
# IBIAS runs every finger of the replica's common-source device at the
# record's density, so it is the density times those fingers.
@pytest.mark.parametrize("case, replica_fingers, bias_ma", [
    ("sizing/twa.record.toml", 8, 15.0 / 80 * 8),
    ("tests/cases/record_wide_common_source.toml", 24, 15.0 / 72 * 24),
    ("tests/cases/record_wide_cascode.toml", 8, 15.0 / 24 * 8),
])
def test_bias_current_is_the_density_on_every_replica_finger(case, replica_fingers, bias_ma):
    design = cell.load_design(ROOT / case, NETLISTS)
    assert design.replica_fingers == replica_fingers
    assert design.bias_current * 1e3 == pytest.approx(bias_ma, rel=1e-12)
    assert design.drain_current * 1e3 == pytest.approx(15.0, rel=1e-12)
    sources = [line for line in cell.bench(KIT, TT, VDD, design) if line.startswith("Ibias ")]
    assert sources == [f"Ibias vdd vg2 {bias_ma * 1e-3:.9g}"]


def test_committed_summary_gives_the_replica():
    data = cell.read_summary(CASES)
    assert (data["replica_fingers"], data["density_ma"], data["bias_current_ma"]) == (8, 0.1875, 1.5)
    assert "on the replica bias of 8 fingers at 1.5 mA" in COMMITTED.read_text().splitlines()[1]


def test_line_file_takes_committed_touchstone():
    data = {
        "frequency": {"start_ghz": 1, "stop_ghz": 10, "points": 10},
        "gate": {"ls_nh": 1.1, "rs_ohm": 1.6},
        "drain": {"ls_nh": 1.0, "rs_ohm": 0.6},
        "cell": {"touchstone": COMMITTED.name, "stages": 4},
    }
    line = linefile.parse(data, base=CASES)
    frequency, s = cell.read_touchstone(COMMITTED)
    expected = cell.y_of_s(s)[[cell.index_of(frequency, ghz) for ghz in range(1, 11)]]
    np.testing.assert_allclose(line.transconductance, expected[:, 1, 0], rtol=1e-9)
    np.testing.assert_allclose(line.gate.capacitance, expected[:, 0, 0].imag / (2 * np.pi * line.frequency),
                               rtol=1e-9)


# .AC AGAINST .SP
def test_ac_matches_sp(runs):
    case = runs["sp"]
    frequency, y, bias = runs["ac"]
    assert bias == pytest.approx(case.bias, rel=1e-6)
    for ghz in AC_GHZ:
        found = y[cell.index_of(frequency, ghz)][None]
        expected = case.y[cell.index_of(case.frequency, ghz)][None]
        assert y_misses(found, expected, AC_BOUND) == [], f"{ghz} GHz"


def test_small_signal_values_rebuild_y(runs):
    # Re Y12 has no value of its own, so the network takes the full Y
    case = runs["sp"]
    y = case.y
    omega = 2 * np.pi * case.frequency
    values = cell.small_signal(case.frequency, y)
    np.testing.assert_allclose(values["ggs"] + 1j * omega * (values["cgs"] + values["cgd"]), y[:, 0, 0], rtol=1e-12)
    np.testing.assert_allclose(values["gds"] + 1j * omega * (values["cds"] + values["cgd"]), y[:, 1, 1], rtol=1e-12)
    np.testing.assert_allclose(-omega * values["cgd"], y[:, 0, 1].imag, rtol=1e-12)
    np.testing.assert_array_equal(values["gm"], y[:, 1, 0])
    np.testing.assert_array_equal(case.cell().y, y)
    assert case.cell().elements is None


# HAND CALCULATION
def card_block(text: str, model: str) -> str:
    match = re.search(rf"^\.model {model} .*?(?=^\.model |\Z)", text, re.MULTILINE | re.DOTALL)
    if match is None:
        pytest.fail(f"{CARD} holds no .model {model}")
    return match.group(0)


def card_entry(block: str, name: str) -> str | None:
    match = re.search(rf"(?<![\w]){name}\s*=\s*('[^']*'|\S+)", block)
    return match.group(1) if match else None


def corner_parameter(name: str) -> float:
    text = (KIT.models / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", text, re.MULTILINE | re.DOTALL)
    value = re.search(rf"^\s*\.param {name}\s*=\s*([0-9.eE+-]+)\s*$", section.group(1) if section else "",
                      re.MULTILINE)
    if value is None:
        pytest.fail(f"cornerMOSlv.lib, mos_tt: no .param {name}")
    return float(value.group(1))


@pytest.fixture(scope="module")
def card(design):
    return read_card(design)


def read_card(design) -> dict:
    """toxo, lov and rint of the kit's lv nmos card at tt, with pre_layout = 0 as the netlist has it."""
    block = card_block((KIT.models / CARD).read_text(), MODEL)
    toxo = re.fullmatch(r"'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", card_entry(block, "toxo") or "")
    lov = re.fullmatch(r"'([0-9.eE+-]+)\s*-\(\(1-pre_layout\)\*([0-9.eE+-]+)\s*\)'", card_entry(block, "lov") or "")
    rint = card_entry(block, "rint")
    if toxo is None or lov is None or rint is None:
        pytest.fail(f"the card's toxo, lov or rint is not of the form that the hand calculation reads: {CARD}")
    if card_entry(block, "rshg") not in (None, "0", "0.0"):
        pytest.fail("the card has a gate sheet resistance, which the hand gate resistance leaves out")
    devices = [line for line in design.gain_cell.splitlines() if "sg13_lv_nmos" in line.split()]
    if not devices or not all("pre_layout=0" in line.split() for line in devices):
        pytest.fail("the common-source devices do not all carry pre_layout=0")
    return {
        "toxo": float(toxo.group(1)) * corner_parameter("sg13g2_lv_nmos_toxo"),
        "lov": float(lov.group(1)) - float(lov.group(2)),
        "rint": float(rint),
    }


@pytest.fixture(scope="module")
def common_source():
    return record_module.load(RECORD)["cell"]["common_source"]


def hand(case: cell.Case, card: dict, device: dict) -> dict:
    """gm, Cgs, Cgd and C in of the common-source device by hand (Cells, section Hand calculation at tt)."""
    current = case.bias["drain_current"]
    node = case.bias["cascode_node"]
    width = device["width_um"] * 1e-6
    length = device["length_um"] * 1e-6

    threshold = VTH_LV - DIBL_LV * (node - 0.1)
    gm = 2 * current / (case.bias["vg1"] - threshold)
    cascode_threshold = VTH_HV - DIBL_HV * (case.vdd - node)
    cascode_gm = 2 * current / (case.bias["vg2"] - node - cascode_threshold)

    oxide = EPSILON_OXIDE * EPSILON_0 / card["toxo"]
    overlap = width * card["lov"] * oxide
    cgs = 2 / 3 * width * (length - 2 * card["lov"]) * oxide + overlap
    return {"gm": gm, "cgs": cgs, "cgd": overlap, "cin": cgs + overlap * (1 + gm / cascode_gm)}


def test_gm_against_hand(runs, card, common_source):
    case = runs["sp"]
    simulated = case.y[cell.index_of(case.frequency, 1), 1, 0].real
    figure = hand(case, card, common_source)["gm"]
    assert agrees(figure, simulated, HAND_BOUND), f"hand {figure * 1e3:.1f} mS, Re Y21 {simulated * 1e3:.1f} mS"


def test_cgs_against_hand(runs, card, common_source):
    # The cascode keeps the drain off the gate, so the cell's Cgd (from Y12)
    # is a few fF and the cell's Cgs (Im Y11 / w - Cgd) holds the device's
    # Cgd times the Miller factor 1 + gm1 / gm2. The hand figure to compare
    # is therefore C in = Cgs + Cgd (1 + gm1 / gm2).
    case = runs["sp"]
    k = cell.index_of(case.frequency, 1)
    values = cell.small_signal(case.frequency, case.y)
    figures = hand(case, card, common_source)
    assert values["cgd"][k] < 0.2 * figures["cgd"]
    simulated = values["cgs"][k]
    assert agrees(figures["cin"], simulated, HAND_BOUND), \
        f"hand {figures['cin'] * 1e15:.0f} fF, simulated {simulated * 1e15:.0f} fF"


# GATE RESISTANCE
# The card (rfmode = 0) has no gate sheet term, only the interface term
# rint / (W L) of each finger, which gives 0.50 ohm over 80 fingers. The
# layout's hand figure of 0.75 ohm counts the poly of each finger, contacted
# at one end, and its contact, which the card leaves out (Cells, section
# Gate finger resistance).
#
# With the rsil shorted, Re(1 / Y11) of the cell holds, besides that:
# - the channel's own non-quasi-static part, about 1 / (5 gm) or 2 ohm in
#   silicon, which is none here, because rfmode = 0 selects the quasi-static
#   PSP model (the non-quasi-static one is the rf card's);
# - the cascode's effect. The cascode node lags the gate, because its
#   capacitance works against 1 / gm2, so the Miller current through the
#   device's Cgd has a part in phase with the gate voltage. This part is
#   about 9 ohm at 7 GHz, twenty times the gate resistance, and no hand
#   figure of it is good to 5%, so the gate resistance can't be taken from
#   the cell as it stands.
# The comparison therefore holds the cascode node at AC ground as well,
# which leaves the gate resistance alone, and the cell as it stands is kept
# as an expected failure.
def card_gate_resistance(card: dict, device: dict) -> float:
    finger_width = device["width_um"] / device["fingers"] * 1e-6
    return card["rint"] / (finger_width * device["length_um"] * 1e-6) / device["fingers"]


def input_resistance(run) -> float:
    frequency, y, _ = run
    return (1 / y[cell.index_of(frequency, GATE_GHZ), 0, 0]).real


def test_gate_resistance_with_cascode_node_grounded(runs, card, common_source):
    figure = card_gate_resistance(card, common_source)
    simulated = input_resistance(runs["gate_only"])
    assert agrees(simulated, figure, GATE_BOUND), f"Re(1/Y11) {simulated:.3f} ohm, card {figure:.3f} ohm"


@pytest.mark.xfail(strict=True, reason="Re(1/Y11) of the cell with the rsil shorted is mostly the cascode's "
                   "Miller term (about 9 ohm at 7 GHz against 0.50 ohm of gate resistance), which no hand "
                   "figure gives to the 5% needed to leave the gate resistance")
def test_gate_resistance_of_cell_as_it_stands(runs, card, common_source):
    figure = card_gate_resistance(card, common_source)
    simulated = input_resistance(runs["gate"])
    assert agrees(simulated, figure, 1.0), f"Re(1/Y11) {simulated:.3f} ohm, card {figure:.3f} ohm"


def test_cascode_share_of_input_resistance(runs):
    # The share stated above, so that the expected failure fails for that reason
    share = input_resistance(runs["gate"]) - input_resistance(runs["gate_only"])
    assert 5.0 < share < 15.0, f"{share:.2f} ohm"


# KIT AND CORNER FAULTS
def partial_kit(root: Path, libraries=(), osdi=True) -> cell.Kit:
    """A kit under a PDK_ROOT of its own, with the kit's .spiceinit and only the named libraries."""
    kit = cell.Kit(root)
    kit.models.mkdir(parents=True)
    shutil.copyfile(KIT.spiceinit, kit.spiceinit)
    for library in libraries:
        (kit.models / library).symlink_to(KIT.models / library)
    if osdi:
        (kit.ngspice / "osdi").symlink_to(KIT.ngspice / "osdi")
    return kit


def test_kit_without_libraries_fails(design, tmp_path):
    kit = partial_kit(tmp_path / "pdk")
    with pytest.raises(CellError, match=r"kit ihp-sg13g2: missing .*cornerMOSlv\.lib"):
        cell.run_case(kit, TT, VDD, design, tmp_path / "run")


def test_kit_missing_one_library_fails(design, tmp_path):
    present = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib")
    kit = partial_kit(tmp_path / "pdk", present)
    with pytest.raises(CellError, match=r"missing \S*cornerCAP\.lib$"):
        cell.run_case(kit, TT, VDD, design, tmp_path / "run")


def test_kit_without_models_of_spiceinit_fails(design, tmp_path):
    # Every library is there, but the PSP model that the .spiceinit loads is not
    kit = partial_kit(tmp_path / "pdk", [library for library, _ in cell.LIBRARIES], osdi=False)
    with pytest.raises(CellError, match="psp103.osdi"):
        cell.run_case(kit, TT, VDD, design, tmp_path / "run")


def test_empty_pdk_root_fails(design, tmp_path):
    with pytest.raises(CellError, match="kit ihp-sg13g2: not installed under PDK_ROOT"):
        cell.run_case(cell.Kit(tmp_path), TT, VDD, design, tmp_path / "run")


def test_kit_not_on_machine_fails(design, tmp_path):
    with pytest.raises(CellError, match="kit nokit: not installed under PDK_ROOT"):
        cell.run_case(cell.Kit(KIT.root, "nokit"), TT, VDD, design, tmp_path / "run")


def test_corner_not_in_kit_fails(design, tmp_path):
    with pytest.raises(CellError, match="cornerMOSlv.lib of ihp-sg13g2 has no section mos_xx"):
        cell.run_case(KIT, Corner("xx", "mos_xx", "res_typ", "cap_typ"), VDD, design, tmp_path / "run")
    with pytest.raises(CellError, match="cornerRES.lib of ihp-sg13g2 has no section res_xx"):
        cell.check_kit(KIT, (Corner("xx", "mos_tt", "res_xx", "cap_typ"),))


def test_ngspice_refuses_corner_not_in_kit(design, tmp_path):
    deck = cell.sp_deck(KIT, Corner("xx", "mos_xx", "res_typ", "cap_typ"), VDD, design)
    with pytest.raises(ngspice.SpiceError, match="mos_xx not found"):
        ngspice.run(deck, tmp_path / "run", data=(ngspice.SP_DATA,), spiceinit=KIT.spiceinit, pdk=KIT.name,
                    pdk_root=KIT.root)


@pytest.mark.parametrize("name", ["sf", "TT", ""])
def test_corner_name_outside_list_fails(name):
    with pytest.raises(CellError, match=f"corner {name}: not one of tt, ss, ff"):
        cell.corner(name)


@pytest.mark.parametrize("vdd", [3.0, 3.3011, 0.0])
def test_supply_outside_list_fails(vdd):
    with pytest.raises(CellError, match="not one of 2.97, 3.3, 3.63 V"):
        cell.supply(vdd)


# NGSPICE FAULTS
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sg13_lv_nmos", "sg13_xx_nmos"), "unknown subckt"),
    (lambda text: text.replace("\n.ends", "\nRbroken G\n.ends"), "exited with 1"),
], ids=["missing-model", "rejected-line"])
def test_ngspice_failure_fails(design, tmp_path, change, message):
    broken = replace(design, gain_cell=change(design.gain_cell))
    with pytest.raises(CellError, match=message):
        cell.run_case(KIT, TT, VDD, broken, tmp_path / "run")


def test_time_out_fails(design, tmp_path):
    with pytest.raises(CellError, match=r"did not finish within 0\.05 s"):
        cell.run_case(KIT, TT, VDD, design, tmp_path / "run", timeout_s=0.05)


def test_time_out_in_extraction_writes_nothing(tmp_path):
    cases = tmp_path / "cases"
    with pytest.raises(CellError, match=r"(?s)extraction failed:.*tt, 2\.97 V: .*did not finish within 0\.05 s"):
        cell.command(True, None, None, cases, RECORD, NETLISTS, tmp_path / "work", KIT.root, timeout_s=0.05)
    assert not cases.exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CellError, match="gain_cell.spice: no such netlist"):
        cell.load_design(RECORD, tmp_path)


# OUTPUT FAULTS
def run_output(runs) -> str:
    return (runs["sp_folder"] / ngspice.OUTPUT).read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^op_vg2 = .*\n", "", text, flags=re.MULTILINE), "0 lines for op_vg2"),
    (lambda text: re.sub(r"^(op_vg1 = .*)$", r"\1\n\1", text, flags=re.MULTILINE), "2 lines for op_vg1"),
    (lambda text: re.sub(r"^op_cascode_node = (.*)$", r"op_cascode_node = \1x", text, flags=re.MULTILINE),
     "op_cascode_node is not a number"),
    (lambda text: re.sub(r"^op_drain_current = .*$", "op_drain_current = nan", text, flags=re.MULTILINE),
     "op_drain_current is not finite"),
], ids=["missing", "twice", "garbled", "nan"])
def test_output_line_fault_fails(runs, change, message):
    output = run_output(runs)
    assert cell.read_bias(output) == runs["sp"].bias
    changed = change(output)
    assert changed != output
    with pytest.raises(CellError, match=message):
        cell.read_bias(changed)


def copied_run(runs, tmp_path: Path) -> Path:
    folder = tmp_path / "run"
    shutil.copytree(runs["sp_folder"], folder)
    return folder


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:], "line 51 holds a value that is not"),
    (lambda lines: lines[:-1], f"{cell.POINTS - 1} points, the deck asked for {cell.POINTS}"),
], ids=["garbled", "row-missing"])
def test_sp_data_fault_fails(design, runs, tmp_path, change, message):
    folder = copied_run(runs, tmp_path)
    path = folder / ngspice.SP_DATA
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(CellError, match=message):
        cell.read_case(TT, VDD, design, folder, run_output(runs))


@pytest.mark.parametrize("current_ma, accepted", [(14.26, True), (14.24, False), (15.74, True), (15.76, False)])
def test_drain_current_off_the_record_fails(design, runs, tmp_path, current_ma, accepted):
    folder = copied_run(runs, tmp_path)
    output = re.sub(r"^op_drain_current = .*$", f"op_drain_current = {current_ma * 1e-3!r}", run_output(runs),
                    flags=re.MULTILINE)
    if accepted:
        assert cell.read_case(TT, VDD, design, folder, output).bias["drain_current"] == current_ma * 1e-3
    else:
        with pytest.raises(CellError, match=r"is not within 5% of 15 mA \(0\.1875 mA per finger on 80 fingers\)"):
            cell.read_case(TT, VDD, design, folder, output)


# TOUCHSTONE FAULTS
def changed_touchstone(tmp_path: Path, change) -> Path:
    path = tmp_path / COMMITTED.name
    path.write_text(change(COMMITTED.read_text()))
    return path


def replace_line(number: int, text: str):
    def change(contents: str) -> str:
        lines = contents.splitlines()
        lines[number - 1] = text(lines[number - 1])
        return "\n".join(lines) + "\n"
    return change


@pytest.mark.parametrize("change, message", [
    (lambda text: text.rstrip("\n"), "cut short"),
    (replace_line(5, lambda line: "# GHZ S RI R 50"), "option line"),
    (replace_line(5, lambda line: "! no option line"), "comes before the option line"),
    (replace_line(20, lambda line: line.replace("e", "x", 1)), "line 20 holds a value that is not a number"),
    (replace_line(20, lambda line: " ".join(line.split()[:-1])), "line 20 has 8 values, expected 9"),
    (replace_line(20, lambda line: "nan " + " ".join(line.split()[1:])), "line 20 holds a value that is not finite"),
    (replace_line(20, lambda line: "0 " + " ".join(line.split()[1:])), "not positive and increasing"),
], ids=["cut-short", "wrong-unit", "no-option", "garbled", "field-missing", "nan", "out-of-order"])
def test_touchstone_fault_fails(tmp_path, change, message):
    with pytest.raises(CellError, match=message):
        cell.read_touchstone(changed_touchstone(tmp_path, change))


def test_touchstone_missing_fails(tmp_path):
    with pytest.raises(CellError, match="no such Touchstone file"):
        cell.read_touchstone(tmp_path / "absent.s2p")


# WORST CASE
@pytest.mark.parametrize("values, lowest, expected", [
    ({("tt", 3.3): 80.0, ("ss", 2.97): 77.0}, True, (("ss", 2.97),)),
    ({("ss", 2.97): 77.0, ("tt", 3.3): 80.0}, True, (("ss", 2.97),)),
    ({("tt", 3.3): 80.0, ("ss", 2.97): 77.0}, False, (("tt", 3.3),)),
    ({("ss", 2.97): 77.0, ("tt", 3.3): 80.0}, False, (("tt", 3.3),)),
    ({("ff", 2.97): 0.71, ("tt", 3.3): 0.78, ("ss", 3.63): 0.71}, True, (("ff", 2.97), ("ss", 3.63))),
    ({("tt", 3.3): 0.5, ("ff", 2.97): 0.5}, False, (("tt", 3.3), ("ff", 2.97))),
], ids=["lowest-second", "lowest-first", "highest-first", "highest-second", "tie-lowest", "tie-highest"])
def test_worst_case(values, lowest, expected):
    cases = {key: {"gm_7ghz_ms": value} for key, value in values.items()}
    assert cell.worst(cases, "gm_7ghz_ms", lowest) == expected


@pytest.mark.parametrize("cases, message", [
    ({}, "no cases"),
    ({("tt", 3.3): {"gm_7ghz_ms": 80.0}, ("ss", 2.97): {}}, "does not give it"),
    ({("tt", 3.3): {"gm_7ghz_ms": float("nan")}}, "not a finite number"),
    ({("tt", 3.3): {"gm_7ghz_ms": "80"}}, "not a finite number"),
], ids=["empty", "missing", "nan", "text"])
def test_worst_case_refuses(cases, message):
    with pytest.raises(CellError, match=message):
        cell.worst(cases, "gm_7ghz_ms")


def test_worst_case_of_committed_summary():
    table = {(entry["corner"], entry["vdd_v"]): entry for entry in cell.load_summary(CASES)}
    assert cell.worst(table, "gm_7ghz_ms") == (("ss", 2.97),)


# COMMAND LINE
def test_command_prints_committed_case(capsys):
    assert cli.main(["cell", "--corner", "ss", "--vdd", "2.97", "--cases", str(CASES)]) == 0
    output = capsys.readouterr().out
    entry = [e for e in cell.load_summary(CASES) if e["corner"] == "ss" and e["vdd_v"] == 2.97][0]
    assert f"drain current   {entry['drain_current_ma']:8.3f} mA" in output
    row = [line for line in output.splitlines() if line.split()[:1] == ["7"]]
    assert len(row) == 1
    assert float(row[0].split()[6]) == pytest.approx(entry["gm_7ghz_ms"], abs=0.01)
    assert float(row[0].split()[2]) == pytest.approx(entry["re_y11_7ghz_ms"], abs=0.001)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "xx", "--vdd", "3.3"], "corner xx: not one of tt, ss, ff"),
    (["--corner", "tt", "--vdd", "3.0"], "supply 3 V: not one of"),
    (["--corner", "tt"], "give --corner and --vdd, or --extract"),
    (["--extract", "--corner", "tt"], "takes no --corner or --vdd"),
], ids=["corner", "supply", "no-supply", "extract-and-corner"])
def test_command_refuses(capsys, arguments, message):
    assert cli.main(["cell", *arguments, "--cases", str(CASES)]) == 2
    assert message in capsys.readouterr().err


def test_command_without_files_fails(capsys, tmp_path):
    assert cli.main(["cell", "--corner", "tt", "--vdd", "3.3", "--cases", str(tmp_path)]) == 2
    assert "no such summary" in capsys.readouterr().err
