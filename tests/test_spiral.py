import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leopard_ladder import coil_check, record

import kit_decks
import model_files

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RECORD = record.load(ROOT / "sizing" / "twa.record.toml")
LINE = RECORD["spiral"]["line"]
MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12


# HELPERS
def built(path: str) -> str:
    file = ROOT / path
    if not file.exists():
        pytest.fail(f"{path} is missing; run make")
    return file.read_text()


def device_parameters(text: str) -> dict[str, float]:
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "inductor2" in fields:
            values = {}
            for field in fields:
                if "=" in field:
                    key, value = field.split("=", 1)
                    values[key] = float(value[:-1]) if value.endswith("u") else float(value) * (
                        1e6 if "e-" in value else 1)
            return values
    pytest.fail("no inductor2 call in the netlist")


def current_sheet_nh(line: dict) -> float:
    # Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for
    # Planar Spiral Inductances", current sheet form for a square
    n = line["turns"]
    outer = line["outer_um"] * 1e-6
    inner = record.inner_diameter_um(line) * 1e-6
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    c1, c2, c3, c4 = 1.27, 2.07, 0.18, 0.13
    return MU0 * n**2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2) * 1e9


# VIEWS FOLLOW THE RECORD
@pytest.mark.parametrize("key", ["line", "feed"])
@pytest.mark.parametrize("folder", ["netlist", "own_extract"])
def test_coil_call_follows_record(key, folder):
    coil = RECORD["spiral"][key]
    values = device_parameters(built(f"build/{folder}/{key}_spiral.spice"))
    assert values["w"] == pytest.approx(coil["width_um"])
    assert values["s"] == pytest.approx(coil["space_um"])
    assert values["d"] == pytest.approx(record.inner_diameter_um(coil))
    assert values["nr_r"] == coil["turns"]


def test_built_feed_matches_its_record_and_model(tmp_path):
    """The coil check on the built feed, and its path's DC resistance against the model's within 5%."""
    gds = ROOT / "build" / "gds" / "feed_spiral.gds"
    if not gds.is_file():
        pytest.fail("build/gds/feed_spiral.gds is missing; run make")
    assert coil_check.check(gds, RECORD, "feed_spiral", "feed") == []
    counted = coil_check.resistance(gds, RECORD, "feed_spiral", "feed")
    model = model_rdc(tmp_path / "model", RECORD["spiral"]["feed"])
    assert model == pytest.approx(counted.ohms, rel=0.05)


# HAND COUNT OF THE RING FORM
# Centreline lengths in um from the centre of each via landing, with the
# leads counted to the IND edge, 2 um inside the cell's bottom edge
def hand_path(line: dict) -> dict[str, float]:
    n = line["turns"]
    width, space = line["width_um"], line["space_um"]
    pitch = width + space
    average = (line["outer_um"] + record.inner_diameter_um(line)) / 2
    spread = (n - 1) ** 2 // 4
    leads = 2 * (line["lead_um"] - 2)
    landings = 2 * (n - 1)
    # Each ring's ends lie max(1, |c|) pitches from the axis, c the offset of
    # the descent that lands there, and sum(max(1, |c_k|)) over the jumpers
    # is spread + 1. A jumper whose descent lies a pitch or more out has one
    # corner, and n - 1 - (1 or 2) of them do.
    return {
        "tm2": 4 * n * average - (spread + 2) * pitch + width + leads,
        "tm1": pitch * (spread + 1) + 2 * (n - 1) * pitch,
        "tm2_corners": 4 * n + 2,
        "tm1_corners": n + n % 2,
        "landings": landings,
        "crossings_um2": width * pitch * ((n - 1) + spread),
    }


# SHIELD CAPACITANCE AGAINST A HAND CALCULATION
def test_extracted_shield_capacitance_matches_hand_value():
    text = built("build/own_extract/line_spiral.spice")
    values = [float(value) for value in re.findall(r"^\* Magic.s flat extraction of the drawn view: ([0-9.]+) fF from the coil to VSS", text, re.M)]
    assert len(values) == 1

    # Parallel plates to the shield in the kit's typical ITF stack, 9.73 um
    # below TopMetal2 and 4.93 um below TopMetal1, fringe field left out.
    # TopMetal2 over a jumper does not see the shield there.
    width = LINE["width_um"]
    path = hand_path(LINE)
    landing_um2 = width**2 / 2
    tm2 = width * path["tm2"] + path["landings"] * landing_um2
    tm1 = width * path["tm1"] + path["landings"] * landing_um2
    covered = 2 * path["landings"] * landing_um2 + path["crossings_um2"]
    hand_ff = EPS0 * 4.1 * ((tm2 - covered) / 9.73 + tm1 / 4.93) * 1e-6 * 1e15
    assert 0.85 < sum(values) / hand_ff < 1.15


# MODEL AGAINST THE SECOND CLOSED FORM AND THE METAL CORNERS
def run_model(work: Path, corner: str, netlist: str | None = None,
              model_file: Path = ROOT / "models" / "spiral.lib") -> dict[str, float]:
    """DC resistance and L at 1 GHz of the line spiral with LB and VSS grounded, run in the folder work/corner."""
    netlist = netlist or built("build/netlist/line_spiral.spice")
    # The DC source of 0 V would give no current, so the DC resistance is taken with 1 mV.
    deck = "\n".join([
        "* line spiral model at one resistor corner",
        f".lib cornerRES.lib {corner}",
        f".include {model_file}",
        netlist,
        "Xdut la 0 0 line_spiral",
        "Vin la 0 dc 1m ac 1",
        ".control",
        "op",
        "let rdc = -1m / vin#branch",
        "echo rdc = $&rdc",
        "ac lin 1 1e9 1e9",
        "let l = imag(-1 / vin#branch) / (2 * pi * 1e9) * 1e9",
        "echo l_nh = $&l",
        ".endc",
        ".end",
    ]) + "\n"
    return kit_decks.figures(deck, work / corner, ("rdc", "l_nh"), timeout_s=120)


# A dropped element line leaves a run that exits with 0 and prints every
# figure, and so does a .control command on a vector that does not exist
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n.ends", "\nRdropped LA LB\n.ends"), "instance line, ignored"),
    (lambda text: text + "\n.control\nlet nothing = nosuch * 2\n.endc\n", r'RHS "nosuch \* 2" invalid'),
])
def test_run_with_an_error_line_fails(tmp_path, change, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        run_model(tmp_path, "res_typ", change(built("build/netlist/line_spiral.spice")))


def test_model_inductance_matches_current_sheet_form(tmp_path):
    typical = run_model(tmp_path, "res_typ")
    assert typical["l_nh"] == pytest.approx(current_sheet_nh(LINE), rel=0.03)


def test_metal_resistance_follows_resistor_corner(tmp_path):
    figures = {corner: run_model(tmp_path, corner)["rdc"] for corner in ("res_bcs", "res_typ", "res_wcs")}
    assert figures["res_bcs"] < figures["res_typ"] < figures["res_wcs"]

    # TopMetal2 at 7.5, 11 and 14.5 mohm/sq and TopMetal1 at 15, 18 and 21
    # mohm/sq in the process specification, the vias held at 1.1 ohm a cut,
    # with as many cuts in each TopVia2 array as the built coil has
    path = hand_path(LINE)
    width = LINE["width_um"]
    squares_tm2 = (path["tm2"] - 2 * (LINE["lead_um"] - 2)) / width - 0.44 * path["tm2_corners"]
    squares_tm1 = path["tm1"] / width - 0.44 * path["tm1_corners"]
    gds = ROOT / "build" / "gds" / "line_spiral.gds"
    if not gds.is_file():
        pytest.fail("build/gds/line_spiral.gds is missing; run make")
    cuts = coil_check.resistance(gds, RECORD, "line_spiral", "line").cuts
    assert len(cuts) == path["landings"]
    vias = sum(1.1 / count for count in cuts)

    def hand(tm2: float, tm1: float) -> float:
        return squares_tm2 * tm2 + squares_tm1 * tm1 + vias

    assert figures["res_typ"] == pytest.approx(hand(11e-3, 18e-3), rel=0.01)
    assert figures["res_wcs"] / figures["res_typ"] == pytest.approx(hand(14.5e-3, 21e-3) / hand(11e-3, 18e-3), rel=0.01)
    assert figures["res_bcs"] / figures["res_typ"] == pytest.approx(hand(7.5e-3, 15e-3) / hand(11e-3, 18e-3), rel=0.01)


# MODEL AGAINST THE DRAWN PATH
def draw_coil(work: Path, turns: int, outer_um: float) -> Path:
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    source = built("build/record/twa_record.tcl")
    changed = re.sub(r"spiral\.line\.turns \{\d+\}", f"spiral.line.turns {{{turns}}}", source)
    changed = re.sub(r"spiral\.line\.outer_um \{[0-9.]+\}", f"spiral.line.outer_um {{{outer_um}}}", changed)
    assert changed.count(f"{{{turns}}}") >= 1 and f"{{{outer_um}}}" in changed
    (work / "record.tcl").write_text(changed)
    rc = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "line_spiral.tcl")],
                            cwd=work, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, LL_RECORD=str(work / "record.tcl"), PDK="ihp-sg13g2"))
    gds = work / "line_spiral.gds"
    if result.returncode != 0 or not gds.is_file():
        pytest.fail(f"magic failed on {turns} turns:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return gds


def test_generator_refuses_nine_turns(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="drawn with 2 to 8 turns, not 9"):
        draw_coil(tmp_path, 9, 300.0)


def test_generator_refuses_openings_outside_the_innermost_ring(tmp_path):
    # 7 turns of 10 um at 2 um: the widest opening reaches 30 + 10 um from the
    # axis, and the innermost ring's inner edge lies 39.75 um out in 242 um.
    with pytest.raises(pytest.fail.Exception, match="7 turns do not fit inside 242"):
        draw_coil(tmp_path, 7, 242.0)


def model_rdc(work: Path, line: dict) -> float:
    call = (f"inductor2 w={line['width_um']}u s={line['space_um']}u "
            f"d={record.inner_diameter_um(line)}u nr_r={line['turns']}")
    work.mkdir(exist_ok=True)
    (work / "coil.spice").write_text(f".subckt line_spiral LA LB VSS\nX1 LA LB VSS {call}\n.ends\n")
    return run_model(work, "res_typ", netlist=(work / "coil.spice").read_text(),
                     model_file=model_files.for_line(work / "model_file", line))["rdc"]


def coil_under_test(work: Path, turns: int, outer_um: float | None) -> tuple[Path, dict]:
    """The built line spiral where outer_um is None, else the record's coil drawn at other turns and size."""
    if outer_um is None:
        gds = ROOT / "build" / "gds" / "line_spiral.gds"
        if not gds.is_file():
            pytest.fail("build/gds/line_spiral.gds is missing; run make")
        return gds, LINE
    return draw_coil(work, turns, outer_um), dict(LINE, turns=turns, outer_um=outer_um)


# THE KIT'S LVS DECK ON THE RING FORM
# The deck counts the TopMetal2 pieces inside IND as turns, measures w and s
# as the narrowest TopMetal2 width and space, and takes d from the outer
# extent. From 5 turns on the outer openings widen, so the probe reads a
# coil of 5 and of 7 turns as well as the record's.
def kit_deck_inductor(gds: Path, work: Path) -> dict[str, str]:
    """w, s, d and nr_r of the one inductor that the kit's LVS deck extracts from the coil, as printed."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    marked = work / "marked.gds"
    shutil.copyfile(gds, marked)
    steps = [
        ["klayout", "-zz", "-r", str(ROOT / "layout" / "ind_marks.py"), "-rd", f"gds={marked}", "-rd",
         "device=inductor2"],
        ["klayout", "-b", "-r", str(KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"),
         "-rd", f"input={marked}", "-rd", "topcell=line_spiral", "-rd", f"target_netlist={work / 'deck.cir'}",
         "-rd", f"report={work / 'deck.lvsdb'}", "-rd", "log=/dev/null", "-rd", "run_mode=flat", "-rd", "thr=1",
         "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"],
    ]
    for command in steps:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            pytest.fail(f"{command[3]} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    netlist = (work / "deck.cir").read_text() if (work / "deck.cir").is_file() else ""
    devices = re.findall(r"^\S+ LA LB VSS inductor (.*)$", netlist, re.M)
    if len(devices) != 1:
        pytest.fail(f"the kit's deck found {len(devices)} inductors from LA to LB with VSS:\n{netlist}")
    return dict(re.findall(r"(\w+)=(\S+)", devices[0]))


@pytest.mark.parametrize("turns, outer_um", [(3, None), (5, 200.0), (7, 258.0)])
def test_kit_deck_reads_ring_form(tmp_path, turns, outer_um):
    gds, line = coil_under_test(tmp_path, turns, outer_um)
    assert coil_check.check(gds, {"spiral": {"line": line}}, "line_spiral", "line") == []
    work = tmp_path / "deck"
    work.mkdir()
    found = kit_deck_inductor(gds, work)
    inner = record.inner_diameter_um(line)
    assert found == {"w": f"{line['width_um']:g}u", "s": f"{line['space_um']:g}u", "d": f"{inner:g}u",
                     "nr_r": f"{turns}"}


# The model leaves out the two straight leads from the coil's outline to the
# IND edge, one square each here, which the count holds.
@pytest.mark.parametrize("turns, outer_um", [(3, None), (2, 110.0), (4, 140.0), (5, 200.0), (7, 258.0)])
def test_model_resistance_follows_drawn_path(tmp_path, turns, outer_um):
    gds, line = coil_under_test(tmp_path, turns, outer_um)
    counted = coil_check.resistance(gds, {"spiral": {"line": line}}, "line_spiral", "line")
    model = model_rdc(tmp_path / "model", line)
    assert model == pytest.approx(counted.ohms, rel=0.05)
    leads = counted.lead_squares * coil_check.TOP_METAL2_OHM_PER_SQUARE
    assert model == pytest.approx(counted.ohms - leads, rel=0.01)
