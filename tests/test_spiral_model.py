import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cli, record, spiral, stack, views, winding
from leopard_ladder.section import Substrate

import kit_decks
import model_files

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PCELLS = KIT / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "ihp"
RECORD = record.load(ROOT / "sizing" / "twa.record.toml")
STACK = stack.load(ROOT / "sizing" / "stack.toml")
LINE = spiral.Coil.from_record(RECORD)
EPS0 = 8.8541878e-12

# The hand calculations below were worked out for the line spiral of the
# first cut, 3 turns of 8 um at 2.5 um in 110 um, which this record keeps
FIRST_CUT_PATH = ROOT / "tests" / "cases" / "record_line_110.toml"
FIRST_CUT_RECORD = record.load(FIRST_CUT_PATH)
FIRST_CUT = spiral.Coil.from_record(FIRST_CUT_RECORD)

# The hand-written model file before it was generated, for the first cut's
# coil, and an ngspice run of its subcircuit at res_typ with LB and VSS grounded
HAND_MODEL = ROOT / "tests" / "fixtures" / "spiral_hand.lib"
HAND_FILE = {"l_1ghz_nh": 1.078630, "rdc": 1.621497, "r_7ghz": 4.041293}

# A 5-turn feed spiral of 250 um outer at the first cut's width and space
FEED = spiral.Coil.from_outer("square", 5, 8.0, 2.5, 250.0)


# HELPERS
def run_subcircuit(work: Path, corner: str, coil: spiral.Coil = LINE,
                   model_file: Path | None = None) -> dict[str, float]:
    """DC resistance, and L, R and Q at 1, 5 and 7 GHz, of a model file's subcircuit with LB and VSS grounded.

    The run goes in the folder work/corner. Without a model file, a coil
    that is not one of the record's gets a file generated for it.
    """
    if model_file is None:
        record_coils = (LINE, spiral.Coil.from_record(RECORD, "feed"))
        known = any(dataclasses.replace(coil, lead_um=0.0, where="") == dataclasses.replace(item, lead_um=0.0, where="")
                    for item in record_coils)
        model_file = ROOT / "models" / "spiral.lib" if known else \
            model_files.for_line(work / "model_file", model_files.line_table(coil))
    if not model_file.is_file():
        pytest.fail(f"{model_file} is missing")
    deck = "\n".join([
        "* generated spiral model at one resistor corner",
        f".lib cornerRES.lib {corner}",
        f".include {model_file}",
        f"X1 la 0 0 inductor2 w={coil.width_um}u s={coil.space_um}u d={coil.inner_um}u nr_r={coil.turns}",
        "Vin la 0 dc 1m ac 1",
        ".control",
        "op",
        "let rdc = -1m / vin#branch",
        "echo rdc = $&rdc",
        "ac lin 7 1e9 7e9",
        "let z = -1 / vin#branch",
        "let l = imag(z) / (2 * pi * frequency)",
        "let r = real(z)",
        "let q = imag(z) / real(z)",
        "let l1 = l[0]",
        "let q5 = q[4]",
        "let r7 = r[6]",
        "echo l1 = $&l1",
        "echo q5 = $&q5",
        "echo r7 = $&r7",
        ".endc",
        ".end",
    ]) + "\n"
    return kit_decks.figures(deck, work / corner, ("rdc", "l1", "q5", "r7"))


def pcell_default(text: str, name: str) -> str:
    found = re.findall(rf"^\s*{name}\s*=\s*'([^']+)'", text, re.M)
    if not found:
        pytest.fail(f"the kit's inductor PCell code sets no {name}")
    return found[-1]


def si(text: str) -> float:
    scale = {"u": 1e-6, "p": 1e-12, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+)(u|pH|m)?", text)
    if match is None:
        pytest.fail(f"{text!r} is not a value with a unit")
    unit = (match.group(2) or "")[:1]
    return float(match.group(1)) * scale.get(unit, 1.0)


def geometry(coil: spiral.Coil) -> tuple[float, float, float, int]:
    """w, s, d and nr_r of the coil as the kit's inductor2 takes them, in m."""
    return coil.width_um * 1e-6, coil.space_um * 1e-6, coil.inner_um * 1e-6, coil.turns


def shield_extraction(netlist: Path) -> tuple[tuple[float, float, float, int], float]:
    """The coil device's geometry and the capacitance to the shield in fF of an extracted line_spiral."""
    text = netlist.read_text()
    device = re.search(r"^X\S+ LA LB VSS inductor2 (.+)$", text, re.M)
    values = re.findall(r"^\* Magic.s flat extraction of the drawn view: ([0-9.]+) fF from the coil to VSS", text, re.M)
    if device is None or len(values) != 1:
        pytest.fail(f"{netlist} has no inductor2 from LA to LB or not one note of Magic's capacitance to VSS")
    found = dict(re.findall(r"(\w+)=(\S+)", device.group(1)))
    if set(found) != {"w", "s", "d", "nr_r", "cshield"} or found["cshield"] != "0":
        pytest.fail(f"{netlist}: inductor2 has {sorted(found)}, not w, s, d, nr_r and cshield=0")
    drawn = (si(found["w"]), si(found["s"]), si(found["d"]), int(found["nr_r"]))
    return drawn, sum(float(value) for value in values)


def extract_first_cut(work: Path) -> Path:
    """The first cut's coil drawn and extracted by the layout scripts, in the folders that make gives them.

    The own netlist takes its ladder's proportions from a model file
    written for the first cut's record.
    """
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    sizes = work / "record" / "twa_record.tcl"
    views.write(FIRST_CUT_RECORD, str(FIRST_CUT_PATH), [], str(sizes))
    model_file = work / "model" / "spiral.lib"
    model_file.parent.mkdir()
    template = (ROOT / "models" / "spiral.lib.in").read_text()
    model_file.write_text(spiral.fill_model(template, STACK, FIRST_CUT_RECORD, "a test's record"))
    rc = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    for script in ("line_spiral", "line_spiral_extract", "line_spiral_cap"):
        folder = work / script
        folder.mkdir()
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / f"{script}.tcl")]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                                env=dict(os.environ, LL_RECORD=str(sizes), LL_MODEL=str(model_file),
                                         PDK="ihp-sg13g2"))
        if result.returncode != 0:
            pytest.fail(f"magic failed on {script}.tcl:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    netlist = work / "line_spiral_cap" / "line_spiral.spice"
    if not netlist.is_file():
        pytest.fail("line_spiral_cap.tcl wrote no netlist")
    return netlist


# GENERATED MODEL FILE
def test_model_file_is_current():
    template = (ROOT / "models" / "spiral.lib.in").read_text()
    text = spiral.fill_model(template, STACK, RECORD,
                             "sizing/stack.toml, sizing/twa.record.toml and models/spiral.lib.in")
    assert (ROOT / "models" / "spiral.lib").read_text() == text, \
        "models/spiral.lib is stale; run leopard-ladder spiral-model"


def test_command_writes_the_model_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "spiral.lib"
    assert cli.main(["spiral-model", "--output", str(output)]) == 0
    assert output.read_text() == (ROOT / "models" / "spiral.lib").read_text()


def test_command_refuses_a_garbled_stack(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    garbled = tmp_path / "stack.toml"
    garbled.write_text((ROOT / "sizing" / "stack.toml").read_text().replace("[[via]]", "[[vias]]"))
    assert cli.main(["spiral-model", "--stack", str(garbled), "--output", str(tmp_path / "spiral.lib")]) == 2
    assert "no via" in capsys.readouterr().err
    assert not (tmp_path / "spiral.lib").exists()


def test_unchanged_model_file_keeps_its_time(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "spiral.lib"
    assert cli.main(["spiral-model", "--output", str(output)]) == 0
    assert capsys.readouterr().out.startswith(f"{output}: written, ")
    os.utime(output, ns=(1_000_000_000_000_000_000, 1_000_000_000_000_000_000))

    assert cli.main(["spiral-model", "--output", str(output)]) == 0
    assert capsys.readouterr().out.startswith(f"{output}: unchanged, ")
    assert output.stat().st_mtime_ns == 1_000_000_000_000_000_000

    output.write_text(output.read_text() + "* one line more\n")
    assert cli.main(["spiral-model", "--output", str(output)]) == 0
    assert capsys.readouterr().out.startswith(f"{output}: written, ")
    assert output.read_text() == (ROOT / "models" / "spiral.lib").read_text()
    assert output.stat().st_mtime_ns != 1_000_000_000_000_000_000


def test_template_that_is_not_utf8(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    template = tmp_path / "spiral.lib.in"
    text = (ROOT / "models" / "spiral.lib.in").read_bytes()
    template.write_bytes(text.replace(b"Lumped models", b"Lumped \xb5 models"))
    output = tmp_path / "spiral.lib"
    with pytest.raises(spiral.SpiralError, match=re.escape(f"{template}: the template is not UTF-8 text (byte 0xb5 on line")):
        spiral.write_model("sizing/stack.toml", "sizing/twa.record.toml", str(template), str(output))
    assert cli.main(["spiral-model", "--template", str(template), "--output", str(output)]) == 2
    assert f"{template}: the template is not UTF-8 text" in capsys.readouterr().err
    assert not output.exists()


def test_template_naming_an_unknown_value():
    with pytest.raises(spiral.SpiralError, match="names @k3@"):
        spiral.fill_model("* @generated@\n.param k3 = @k3@\n", STACK, RECORD, "x")
    with pytest.raises(spiral.SpiralError, match="no @generated@ notice"):
        spiral.fill_model(".param k1 = @k1@\n", STACK, RECORD, "x")


def test_model_file_header():
    lines = (ROOT / "models" / "spiral.lib").read_text().splitlines()
    assert lines[0] == ("* Generated by leopard-ladder spiral-model from sizing/stack.toml, sizing/twa.record.toml "
                        "and models/spiral.lib.in. Do not edit.")
    assert ".subckt inductor2 LA LB VSS w=8e-6 s=2.5e-6 d=52e-6 nr_r=3 cshield=1" in lines
    assert not any("@" in line for line in lines)


def test_hand_file_fixture():
    lines = HAND_MODEL.read_text().splitlines()
    assert lines[0].startswith("* The hand-written spiral model, copied from git show ")
    assert ".subckt inductor2 LA LB VSS w=8e-6 s=2.5e-6 d=52e-6 nr_r=3" in lines
    assert not any("@" in line or "Generated" in line for line in lines[1:])


# The hand file was written for the first cut's coil, so the comparison is
# made there, with the model file generated from the first cut's record. The
# hand file's skin ladder took Lx = 2 dR / (2 pi fskin), and the generated one
# holds Lx to the internal inductance. Rx follows Lx with the corner kept, so
# the series branch's part of R at 7 GHz scales by the ratio of the two Lx.
# The hand file had no capacitance, and the generated file's ladder has, so
# its R at 7 GHz is held to the tool's ladder instead.
def test_generated_file_matches_the_hand_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    generated = tmp_path / "spiral.lib"
    assert cli.main(["spiral-model", "--record", str(FIRST_CUT_PATH), "--output", str(generated)]) == 0
    assert "* Figures for nr_r = 3, w = 8, s = 2.5, outer = 110 (pitch p = 10.5), from the tool's" \
        in generated.read_text().splitlines()
    hand = run_subcircuit(tmp_path / "hand", "res_typ", FIRST_CUT, HAND_MODEL)
    assert hand["l1"] * 1e9 == pytest.approx(HAND_FILE["l_1ghz_nh"], rel=1e-5)
    assert hand["rdc"] == pytest.approx(HAND_FILE["rdc"], rel=1e-5)
    assert hand["r7"] == pytest.approx(HAND_FILE["r_7ghz"], rel=1e-5)

    figures = run_subcircuit(tmp_path / "generated", "res_typ", FIRST_CUT, generated)
    for key in ("l1", "rdc"):
        assert figures[key] == pytest.approx(hand[key], rel=0.005), key
    line = spiral.model(FIRST_CUT, STACK)
    scale = line.skin_ladder()[1] / (2 * line.skin_resistance() / (2 * math.pi * line.skin_hz))
    assert scale < 0.6
    assert line.impedance(7e9).real[0] == pytest.approx(hand["rdc"] + (hand["r7"] - hand["rdc"]) * scale, rel=0.005)
    assert figures["r7"] == pytest.approx(winding.ladder(line, STACK).impedance(7e9).real[0], rel=1e-4)


# PYTHON MODEL AGAINST THE SPICE MODEL
# The model file's ladder is written from the tool's, so the two agree to the
# digits that the file holds. The record's coil has its skin ladder held by
# the internal inductance, and the wide coil of 20 um has it below, so the
# min() of both is held on both sides.
WIDE = spiral.Coil.from_outer("square", 2, 20.0, 2.0, 180.0, LINE.lead_um)


@pytest.mark.parametrize("coil, bound", [
    pytest.param(LINE, True, id="record"),
    pytest.param(FIRST_CUT, True, id="first_cut"),
    pytest.param(spiral.Coil.from_record(RECORD, "feed"), True, id="feed"),
    pytest.param(WIDE, False, id="wide"),
])
def test_python_ladder_against_spice(tmp_path, coil, bound):
    line = spiral.model(coil, STACK)
    wanted = 2 * line.skin_resistance() / (2 * math.pi * line.skin_hz)
    assert (wanted > line.internal_inductance()) == bound
    ladder = winding.ladder(line, STACK)
    figures = run_subcircuit(tmp_path, "res_typ", coil)
    at_one, at_five, at_seven = ladder.impedance([1e9, 5e9, 7e9])
    assert at_one.imag / (2 * math.pi * 1e9) == pytest.approx(figures["l1"], rel=1e-4, abs=0)
    assert at_seven.real == pytest.approx(figures["r7"], rel=1e-4)
    assert at_five.imag / at_five.real == pytest.approx(figures["q5"], rel=1e-4)
    assert line.dc_resistance() == pytest.approx(figures["rdc"], rel=1e-5)


def test_model_file_refuses_a_coil_that_the_record_does_not_hold(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="Error on line"):
        run_subcircuit(tmp_path, "res_typ", WIDE, ROOT / "models" / "spiral.lib")
    assert "the_record_has_no_coil_of_this_geometry" in (tmp_path / "res_typ" / "ngspice.out").read_text()


# The model file's path count in n, w and s against the Python model's
# drawn path, for coils of the stepped form and the record's feed. A pitch
# of path is about 0.3% of a coil's resistance, so the comparison is tight.
@pytest.mark.parametrize("coil", [
    pytest.param(spiral.Coil.from_outer("square", 5, 10.0, 2.0, 200.0), id="5_turns"),
    pytest.param(spiral.Coil.from_record(RECORD, "feed"), id="feed"),
    pytest.param(spiral.Coil.from_outer("square", 7, 10.0, 2.0, 258.0), id="7_turns"),
    pytest.param(spiral.Coil.from_outer("square", 8, 8.0, 2.5, 300.0), id="8_turns"),
])
def test_model_file_dc_resistance_follows_the_drawn_path(tmp_path, coil):
    figures = run_subcircuit(tmp_path, "res_typ", coil)
    assert figures["rdc"] == pytest.approx(spiral.model(coil, STACK).dc_resistance(), rel=1e-5)


# A dropped element line leaves a run that exits with 0 and prints every
# figure, and so does a .control command on a vector that does not exist
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n.ends inductor2", "\nrdropped LA LB\n.ends inductor2"), "instance line, ignored"),
    (lambda text: text + ".control\nlet nothing = nosuch * 2\n.endc\n", r'RHS "nosuch \* 2" invalid'),
])
def test_run_with_an_error_line_fails(tmp_path, change, message):
    model_file = tmp_path / "spiral.lib"
    model_file.write_text(change((ROOT / "models" / "spiral.lib").read_text()))
    with pytest.raises(pytest.fail.Exception, match=message):
        run_subcircuit(tmp_path, "res_typ", model_file=model_file)


def test_python_corners_against_spice(tmp_path):
    line = spiral.model(LINE, STACK)
    spice = {corner: run_subcircuit(tmp_path, corner)["rdc"] for corner in spiral.SPICE_CORNERS}
    for corner, metal in spiral.SPICE_CORNERS.items():
        assert line.dc_resistance(metal) == pytest.approx(spice[corner], rel=1e-4)
    assert spice["res_bcs"] < spice["res_typ"] < spice["res_wcs"]


@pytest.mark.parametrize("turns, outer_um", [(2, 110.0), (4, 131.0)])
def test_python_path_against_spice_at_other_turns(tmp_path, turns, outer_um):
    coil = spiral.Coil.from_outer("square", turns, 8.0, 2.5, outer_um)
    figures = run_subcircuit(tmp_path, "res_typ", coil)
    assert spiral.model(coil, STACK).dc_resistance() == pytest.approx(figures["rdc"], rel=1e-4)


# SKIN LADDER
def kit_default(device: str) -> spiral.Coil:
    """The default geometry of the kit's inductor2 or inductor3 PCell, an octagon."""
    code = (PCELLS / "inductors_code.py").read_text()
    own = (PCELLS / f"{device}_code.py").read_text()
    parts = code.split("if 'inductor2' in self.model :", 1)
    if len(parts) != 2 or "else :" not in parts[1]:
        pytest.fail("the kit's inductor PCell code has no branch for inductor2")
    first, rest = parts[1].split("else :", 1)
    branch = first if device == "inductor2" else rest.split("grid", 1)[0]
    turns = re.search(r"defNr_t\s*=\s*(\d+)", branch)
    count = re.search(r"^\s*NR\s*=\s*(\d+)", own, re.M)
    if turns is None or count is None or turns.group(1) != count.group(1):
        pytest.fail(f"the kit's {device} PCell gives no default turns, or two different ones")
    return spiral.Coil("octagon", int(turns.group(1)), si(pcell_default(code, "defW")) * 1e6,
                       si(pcell_default(code, "defS")) * 1e6, si(pcell_default(own, "DMIN")) * 1e6, where=device)


@pytest.mark.parametrize("device, geometry", [("inductor2", (1, 2.0, 2.1, 15.48)),
                                              ("inductor3", (2, 2.0, 2.1, 25.84))])
def test_kit_default_geometry(device, geometry):
    coil = kit_default(device)
    assert (coil.turns, coil.width_um, coil.space_um, coil.inner_um) == pytest.approx(geometry)


def test_internal_inductance_by_hand():
    """The kit's default inductor2, one octagonal turn of 2 um with d = 15.48 um.

    The centreline runs 8 tan(pi / 8) (15.48 + 2) = 57.92 um, so the
    internal inductance is 4 pi e-7 * 57.92e-6 / (8 pi) = 2.896 pH.
    """
    model = spiral.model(kit_default("inductor2"), STACK)
    assert sum(model.path.length_um.values()) == pytest.approx(57.92, abs=0.01)
    assert model.internal_inductance() * 1e12 == pytest.approx(2.896, abs=0.001)


@pytest.mark.parametrize("coil", [LINE, FIRST_CUT, WIDE, kit_default("inductor2"), kit_default("inductor3")],
                         ids=["record", "first_cut", "wide", "inductor2", "inductor3"])
def test_skin_ladder_within_internal_inductance(coil):
    model = spiral.model(coil, STACK)
    rx, lx = model.skin_ladder()
    assert lx <= model.internal_inductance() * (1 + 1e-12)
    assert rx == pytest.approx(2 * math.pi * model.skin_hz * lx)


# The 1-turn coil's internal inductance is 8.2% of its L. With the ladder's
# corner at 8 GHz, 61% of it is gone at 10 GHz, 5.02% of L.
ONE_TURN_AT_10_GHZ = ("inductor2 is one turn of 2 um, whose internal inductance is 8.2% of L, and the ladder "
                      "with its corner at 8 GHz takes 61% of that out at 10 GHz, 5.02% of L")


@pytest.mark.parametrize("device, frequency", [
    ("inductor2", 1e9), ("inductor2", 5e9),
    pytest.param("inductor2", 10e9, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                             reason=ONE_TURN_AT_10_GHZ)),
    ("inductor3", 1e9), ("inductor3", 5e9), ("inductor3", 10e9),
])
def test_kit_default_inductance_follows_wheeler(device, frequency):
    """L of the series branch at 1, 5 and 10 GHz within 5% of modified Wheeler.

    The octagon is taken as the model's concentric turns, with the crossings
    as bridges, which only sets the drawn path and so the resistance and the
    internal inductance. The model file holds the square ring form only, so
    these coils run on the Python model.
    """
    model = spiral.model(kit_default(device), STACK)
    inductance = model.series(frequency).imag[0] / (2 * math.pi * frequency)
    assert inductance == pytest.approx(model.inductance, rel=0.05)


@pytest.mark.parametrize("share, bound", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_skin_ladder_just_inside_and_past_the_bound(share, bound):
    """Lx wanted at share times the internal inductance of 50 pH, at 8 GHz."""
    omega = 2 * math.pi * 8e9
    internal = 50e-12
    added = share * internal * omega / 2
    rx, lx = spiral.skin_ladder(added, internal, 8e9)
    assert lx == pytest.approx(internal if bound else share * internal, rel=1e-12)
    assert rx == pytest.approx(omega * lx, rel=1e-12)
    ladder = rx * 1j * omega * lx / (rx + 1j * omega * lx)
    assert ladder.real == pytest.approx(omega * internal / 2 if bound else added, rel=1e-9)
    assert (ladder.real < added) == bound


def test_skin_ladder_without_skin_loss():
    assert spiral.skin_ladder(0.0, 50e-12, 8e9) == (0.0, 0.0)


@pytest.mark.parametrize("added, internal, corner, message", [
    (float("nan"), 50e-12, 8e9, "skin ladder dR: nan is not a finite number"),
    (-0.1, 50e-12, 8e9, "skin ladder dR: -0.1 must be at least 0"),
    (1.0, 0.0, 8e9, "skin ladder internal inductance: 0.0 must be above 0"),
    (1.0, None, 8e9, "skin ladder internal inductance: None is not a number"),
    (1.0, 50e-12, 0.0, "skin ladder corner: 0.0 must be above 0"),
])
def test_skin_ladder_refuses_a_garbled_input(added, internal, corner, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        spiral.skin_ladder(added, internal, corner)


# CLOSED FORMS
# Mohan et al. give both forms as fits of a few percent to field solutions, so
# on our coils the two may differ by that much and no more. The bound is 3%.
@pytest.mark.parametrize("coil", [LINE, FEED], ids=["line", "feed"])
def test_closed_forms_agree(coil):
    wheeler, sheet = spiral.wheeler(coil), spiral.current_sheet(coil)
    assert abs(wheeler / sheet - 1) < 0.03


def test_closed_forms_by_hand():
    """The first cut's line spiral, 3 turns of 8 um at 2.5 um in 110 um, by hand.

    d_in = 110 - 48 - 10 = 52 um, d_avg = 81 um, fill = 58 / 162 = 0.35802.
    Wheeler: 2.34 * 4 pi e-7 * 9 * 81e-6 / (1 + 2.75 * 0.35802) = 1.0802 nH.
    Current sheet: 4 pi e-7 * 9 * 81e-6 * 1.27 / 2 * (ln(2.07 / 0.35802)
    + 0.18 * 0.35802 + 0.13 * 0.35802^2) = 1.0679 nH.
    """
    assert spiral.wheeler(FIRST_CUT) * 1e9 == pytest.approx(1.0802, abs=2e-4)
    assert spiral.current_sheet(FIRST_CUT) * 1e9 == pytest.approx(1.0679, abs=2e-4)


def test_feed_by_hand():
    """5 turns of 8 um at 2.5 um in 250 um: d_in = 150 um, d_avg = 200 um, fill = 0.25.

    Wheeler: 2.34 * 4 pi e-7 * 25 * 200e-6 / 1.6875 = 8.713 nH. Current sheet:
    4 pi e-7 * 25 * 200e-6 * 0.635 * (ln(8.28) + 0.045 + 0.008125) = 8.646 nH.
    """
    assert spiral.wheeler(FEED) * 1e9 == pytest.approx(8.713, abs=2e-3)
    assert spiral.current_sheet(FEED) * 1e9 == pytest.approx(8.646, abs=2e-3)


def test_feed_ring_form_by_hand():
    """5 turns of 8 um at 2.5 um in 250 um, p = 10.5 um, descents at -1.5, -0.5, 0.5 and 1.5 pitches.

    The rings' ends lie 1, 1.5, 1, 1 and 1 pitches out on the left and 1, 1,
    1, 1.5 pitches out on the right (the inner ring's right end is the exit
    lead on the axis), so the openings take 2 + 2.5 + 2 + 2.5 + 1 = 10
    pitches out of 4 n d_avg = 4000 um of ring. TopMetal2 adds the exit lead
    inside the coil, 4 p + w / 2, and the outer lead's w / 2. Each jumper
    runs one pitch down and p + max(p, descent) across, 4 + 5 pitches, and
    the two outer ones have one corner each.
    """
    path = spiral.model(FEED, STACK).path
    assert path.length_um["TopMetal2"] == pytest.approx(4000 - 10 * 10.5 + 4 * 10.5 + 8)
    assert path.length_um["TopMetal1"] == pytest.approx(4 * 10.5 + 4 * 10.5 + 5 * 10.5)
    assert path.corners == {"TopMetal2": 22, "TopMetal1": 6}
    assert path.via_arrays == 8


# KIT'S PCELL ESTIMATE
def test_kit_inductor3_estimate():
    """The kit's default inductor3 against the tool's octagonal model of the same geometry.

    The PCell code gives the default as 2 turns of 2 um at 2.1 um space with
    d = 25.84 um, and its estimate as 221.5 pH and 1.386 ohm. It does not
    say how the estimate was made or what it counts. Both closed forms are
    fits of a few percent, and the PCell's grid adds 0.02 um to the outer
    size, so L is held to 5%.

    At 2 um width the PCell draws one TopVia2 cut at each end of the crossing
    and of each lead, 1.1 ohm each. The estimate is below even the
    crossing's two cuts, so it leaves the vias out, and R is held between the
    coil's metal without its leads and the same metal with its two TopMetal1
    leads (n w + (n - 1) s + 31 um long each, from the PCell code).
    """
    code = (PCELLS / "inductors_code.py").read_text()
    three = (PCELLS / "inductor3_code.py").read_text()
    branch = code.split("else :", 1)[1].split("grid", 1)[0]
    width = si(pcell_default(code, "defW")) * 1e6
    space = si(pcell_default(code, "defS")) * 1e6
    inner = si(pcell_default(three, "DMIN")) * 1e6
    turns = int(re.search(r"defNr_t\s*=\s*(\d+)", branch).group(1))
    l_estimate = si(pcell_default(branch, "defL"))
    r_estimate = float(pcell_default(branch, "defR"))
    assert (width, space, inner, turns, l_estimate, r_estimate) == pytest.approx((2.0, 2.1, 25.84, 2, 221.5e-12, 1.386))

    coil = spiral.Coil("octagon", turns, width, space, inner)
    model = spiral.model(coil, STACK)
    assert model.inductance == pytest.approx(l_estimate, rel=0.05)
    assert model.inductance_sheet == pytest.approx(l_estimate, rel=0.05)

    metal = sum(model.metal_resistance(layer) for layer in spiral.LAYERS)
    lead_um = turns * width + (turns - 1) * space + 31
    leads = 2 * lead_um / width * STACK.conductor("TopMetal1").sheet.typical
    assert metal < r_estimate < metal + leads
    assert model.path.cuts == 1
    assert model.dc_resistance() - metal == pytest.approx(2 * 1.1)
    assert model.dc_resistance() > r_estimate + 1.5


# OXIDE AND CROSSING CAPACITANCE
def test_oxide_capacitance_by_hand():
    """Area times permittivity over thickness, the shield taken as a plane, for the first cut's coil.

    TopMetal2 runs 948.5 um along the centreline from the outline, and
    with its two 10 um leads 968.5 um, so at 8 um it covers 7748 um^2, and
    the four via landings add half their 64 um^2 each beyond the centreline,
    7876 um^2 in all. TopMetal1 runs 63 um, 504 um^2, and with the landings
    632 um^2. TopMetal2 over TopMetal1 is the four landings (256 um^2) and
    the crossings, w p ((n - 1) + floor((n - 1)^2 / 4)) = 252 um^2, 508 um^2.
    Cox = e0 4.1 ((7876 - 508) / 9.73 + 632 / 4.93) um = 8.854e-12 * 4.1
    * (757.25 + 128.19) * 1e-6 = 32.14 fF. The drawn crossings are 250 um^2,
    which adds 0.01 fF.
    """
    hand = EPS0 * 4.1 * ((7876 - 508) / 9.73 + 632 / 4.93) * 1e-6
    assert hand * 1e15 == pytest.approx(32.14, abs=0.01)
    line = spiral.model(FIRST_CUT, STACK)
    assert line.oxide_shield == pytest.approx(hand, rel=0.002)
    assert line.path.area_um2 == pytest.approx({"TopMetal2": 7876.0, "TopMetal1": 632.0})


# The model takes the patterned shield (2 um strips at 1 um slots) as a plane
# and leaves out the fringe field, and the two err in opposite directions, so
# the model is held to 8% of Magic's flat extraction of the drawn coil.
def test_oxide_capacitance_against_magic():
    netlist = ROOT / "build" / "own_extract" / "line_spiral.spice"
    if not netlist.is_file():
        pytest.fail("build/own_extract/line_spiral.spice is missing; run make")
    drawn, extracted = shield_extraction(netlist)
    assert drawn == pytest.approx(geometry(LINE)), "the built coil is not the record's line spiral; run make"
    assert spiral.model(LINE, STACK).oxide_shield * 1e15 == pytest.approx(extracted, rel=0.08)


def test_oxide_capacitance_against_magic_for_the_first_cut(tmp_path):
    """Magic's flat extraction of the first cut's coil gives 31.0 fF to the shield."""
    drawn, extracted = shield_extraction(extract_first_cut(tmp_path))
    assert drawn == pytest.approx(geometry(FIRST_CUT))
    assert extracted == pytest.approx(31.0, abs=0.05)
    assert spiral.model(FIRST_CUT, STACK).oxide_shield * 1e15 == pytest.approx(extracted, rel=0.08)


# THE OWN NETLIST'S LADDER
# The own netlist of the built line spiral written again with a given model
# file, in a folder beside the built drawn and extraction views
def write_own_netlist(work: Path, model_file: Path) -> subprocess.CompletedProcess:
    for view in ("line_spiral", "line_spiral_extract"):
        built = ROOT / "build" / "layout" / view
        if not built.is_dir():
            pytest.fail(f"{built} is missing; run make")
        (work / view).symlink_to(built)
    (work / "line_spiral_cap").mkdir()
    rc = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "line_spiral_cap.tcl")]
    return subprocess.run(command, cwd=work / "line_spiral_cap", capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, LL_MODEL=str(model_file), PDK="ihp-sg13g2"))


def test_own_netlist_written_again_is_the_built_one(tmp_path):
    result = write_own_netlist(tmp_path, ROOT / "models" / "spiral.lib")
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "line_spiral_cap" / "line_spiral.spice").read_text()
    assert written == (ROOT / "build" / "own_extract" / "line_spiral.spice").read_text()


def model_text() -> str:
    return (ROOT / "models" / "spiral.lib").read_text()


@pytest.mark.parametrize("model, message", [
    pytest.param(lambda: spiral.fill_model((ROOT / "models" / "spiral.lib.in").read_text(), STACK, FIRST_CUT_RECORD,
                                           "a test's record"),
                 "the line spiral's ladder is for w = 8", id="other_coil"),
    pytest.param(lambda: re.sub(r"^\.param coil_line = .*\n", "", model_text(), flags=re.M),
                 "holds no ladder for the line spiral", id="no_ladder"),
    pytest.param(lambda: re.sub(r"^Cline\d+ \S+ VSS .*\n", "", model_text(), flags=re.M),
                 "the line spiral's ladder has no capacitors to VSS", id="no_capacitors"),
    pytest.param(lambda: re.sub(r"^(Cline3 n3 VSS) \S+$", r"\1 5.9f", model_text(), flags=re.M),
                 "the line spiral's capacitor at n3 has the value 5.9f", id="garbled_value"),
    pytest.param(None, "couldn't open", id="missing_file"),
])
def test_own_netlist_refuses_a_model_file_without_the_coils_ladder(tmp_path, model, message):
    model_file = tmp_path / "spiral.lib"
    if model is not None:
        model_file.write_text(model())
    result = write_own_netlist(tmp_path, model_file)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "line_spiral_cap" / "line_spiral.spice").exists()


def test_crossing_capacitance_by_hand():
    """The first cut's drawn crossings of 250 um^2 at 2.8 um and er = 4.1.

    8.854e-12 * 4.1 * 250 / 2.8 * 1e-6 = 3.24 fF.
    """
    line = spiral.model(FIRST_CUT, STACK)
    assert line.path.crossing_um2 == pytest.approx(249.75)
    assert line.crossing * 1e15 == pytest.approx(EPS0 * 4.1 * 249.75 / 2.8 * 1e-6 * 1e15, rel=1e-4)


def test_substrate_branch_by_hand():
    """Without a shield: the oxide to the substrate and the substrate under the first cut's footprint.

    TopMetal2 sits 2.78433 um (sum t / er) above the substrate. Below
    TopMetal1 lie ox5, ox4 to ox2, ox1 and dummyOx, 5.99 um at er = 4.1, and
    nitride, fox and Trench as for TopMetal2, 1.46098 + 0.00615 + 0.10127
    + 0.04520 = 1.61359 um. The footprint of 110 um
    square is a disc of r = 110 / sqrt(pi) = 62.06 um, so R = 0.5 ohm m
    / (4 r) = 2014 ohm and C = 4 e0 11.9 r = 26.16 fF, whose product is
    rho e0 e_si = 52.7 ps whatever the size.
    """
    line = spiral.model(FIRST_CUT, STACK)
    open_tm2 = 7876 - line.path.covered_um2
    hand = EPS0 * (open_tm2 / 2.78433 + 632 / 1.61359) * 1e-6
    assert line.oxide_substrate == pytest.approx(hand, rel=1e-4)
    radius = 110e-6 / math.sqrt(math.pi)
    assert line.substrate_resistance.typical == pytest.approx(0.5 / (4 * radius), rel=1e-6)
    assert line.substrate_capacitance == pytest.approx(4 * EPS0 * 11.9 * radius, rel=1e-6)
    assert line.substrate_resistance.typical * line.substrate_capacitance == pytest.approx(0.5 * EPS0 * 11.9,
                                                                                            rel=1e-6)
    assert line.substrate_resistance.minimum < line.substrate_resistance.typical < line.substrate_resistance.maximum


# LINE MODEL ENDS, Q AND SELF RESONANCE
def test_ends_over_the_shield():
    line = spiral.model(LINE, STACK)
    left, right = line.ends()
    assert left == right == Substrate(line.oxide_shield / 2)
    assert left.shielded


def test_ends_over_the_substrate():
    line = spiral.model(LINE, STACK)
    left, right = line.ends(shielded=False, corner="maximum")
    assert left == right
    assert not left.shielded
    assert left.oxide == pytest.approx(line.oxide_substrate / 2)
    assert left.capacitance == pytest.approx(line.substrate_capacitance / 2)
    assert left.resistance == pytest.approx(2 * line.substrate_resistance.maximum)
    with pytest.raises(spiral.SpiralError, match="corner: 'worst' is not one of"):
        line.ends(shielded=False, corner="worst")


def test_quality_at_low_frequency_by_hand():
    """Well below the skin corner Q is w L / Rdc.

    For the first cut's coil, 2 pi 100 MHz * 1.0802 nH / 1.6215 ohm = 0.4186.
    """
    line = spiral.model(FIRST_CUT, STACK)
    assert line.quality(1e8)[0] == pytest.approx(2 * math.pi * 1e8 * 1.0802e-9 / 1.6215, rel=0.002)


def test_self_resonance_by_hand():
    """With LB grounded the coil resonates with what hangs on LA: 1 / (2 pi sqrt(L C)).

    Far above the skin corner the ladder Rx || Lx carries its current in Rx,
    so the inductance there is L - Lx.
    """
    line = spiral.model(LINE, STACK)
    left, _ = line.ends()
    inductance = line.inductance - line.skin_ladder()[1]
    for end, capacitance in ((None, line.crossing), (left, line.crossing + left.oxide)):
        hand = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        assert line.self_resonance(end=end) == pytest.approx(hand, rel=0.02)
    assert line.self_resonance(end=left) < line.self_resonance()


def test_quality_falls_over_the_substrate():
    line = spiral.model(LINE, STACK)
    grid = np.array([2e9, 5e9, 10e9])
    shielded = line.quality(grid, end=line.ends()[0])
    open_substrate = line.quality(grid, end=line.ends(shielded=False)[0])
    assert np.all(open_substrate < shielded)


def test_frequency_must_be_above_zero():
    line = spiral.model(LINE, STACK)
    with pytest.raises(spiral.SpiralError, match="frequency: must be one or more finite values above zero"):
        line.impedance([0.0, 1e9])


# BAD GEOMETRY
def coil(**changes) -> spiral.Coil:
    fields = dict(shape="square", turns=3, width_um=8.0, space_um=2.5, inner_um=52.0)
    fields.update(changes)
    return spiral.Coil(**fields)


def test_inner_diameter_at_zero_and_below():
    assert coil(inner_um=0.0).fill == 1.0
    with pytest.raises(spiral.SpiralError, match="inner diameter of -0.01 um is below zero"):
        coil(inner_um=-0.01)
    with pytest.raises(spiral.SpiralError, match="inner diameter of -1 um is below zero, so 3 turns do not fit"):
        spiral.Coil.from_outer("square", 3, 8.0, 2.5, 57.0)


def test_width_and_space_limits():
    assert spiral.model(coil(width_um=2.0, space_um=2.0, inner_um=60.0), STACK)
    with pytest.raises(spiral.SpiralError, match="width_um: 1.99 um is below TopMetal2's minimum width of 2 um"):
        spiral.model(coil(width_um=1.99, inner_um=60.0), STACK)
    with pytest.raises(spiral.SpiralError, match="space_um: 1.99 um is below TopMetal2's minimum space of 2 um"):
        spiral.model(coil(space_um=1.99, inner_um=60.0), STACK)


@pytest.mark.parametrize("turns", [1, 10])
def test_turns_at_the_limits(turns):
    assert spiral.wheeler(coil(shape="octagon", turns=turns)) > 0


@pytest.mark.parametrize("turns, message", [
    (0, "turns: 0 is outside 1 to 10 turns"),
    (11, "turns: 11 is outside 1 to 10 turns"),
    (2.5, "turns: 2.5 is not a whole number"),
    (True, "turns: True is not a whole number"),
])
def test_turns_out_of_range(turns, message):
    with pytest.raises(spiral.SpiralError, match=message):
        coil(turns=turns)


@pytest.mark.parametrize("turns", [1, 9])
def test_ring_form_turns_out_of_range(turns):
    with pytest.raises(spiral.SpiralError, match=f"the ring form is drawn with 2 to 8 turns, not {turns}"):
        spiral.model(coil(turns=turns, inner_um=120.0), STACK)


@pytest.mark.parametrize("shape", ["hexagon", "circle", "Square", ""])
def test_shape_other_than_square_or_octagon(shape):
    with pytest.raises(spiral.SpiralError, match=f"shape: {shape!r} is not modelled, only square or octagon"):
        coil(shape=shape)


def test_ring_form_that_does_not_fit():
    with pytest.raises(spiral.SpiralError, match="3 turns do not fit inside"):
        spiral.model(coil(inner_um=10.0), STACK)


@pytest.mark.parametrize("field, value, message", [
    ("width_um", 0.0, "width_um: 0.0 must be above 0"),
    ("space_um", float("nan"), "space_um: nan is not a finite number"),
    ("inner_um", "52", "inner_um: '52' is not a finite number"),
    ("lead_um", -1.0, "lead_um: -1.0 must be at least 0"),
])
def test_geometry_that_is_not_a_number(field, value, message):
    with pytest.raises(spiral.SpiralError, match=re.escape(message)):
        coil(**{field: value})


def test_octagonal_record_has_no_model_file():
    octagonal = {**RECORD, "spiral": {"line": {**RECORD["spiral"]["line"], "shape": "octagon"}}}
    with pytest.raises(spiral.SpiralError, match="the model file holds the square ring form, not octagon"):
        spiral.model_values(STACK, octagonal)
