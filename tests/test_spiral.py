import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from leopard_ladder import record

ROOT = Path(__file__).resolve().parent.parent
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
@pytest.mark.parametrize("path", ["build/netlist/line_spiral.spice", "build/own_extract/line_spiral.spice"])
def test_coil_call_follows_record(path):
    values = device_parameters(built(path))
    assert values["w"] == pytest.approx(LINE["width_um"])
    assert values["s"] == pytest.approx(LINE["space_um"])
    assert values["d"] == pytest.approx(record.inner_diameter_um(LINE))
    assert values["nr_r"] == LINE["turns"]


# SHIELD CAPACITANCE AGAINST A HAND CALCULATION
def test_extracted_shield_capacitance_matches_hand_value():
    text = built("build/own_extract/line_spiral.spice")
    values = [float(value) for value in re.findall(r"^Cshield_[ab] L[AB] VSS ([0-9.]+)f$", text, re.M)]
    assert len(values) == 2

    # Parallel plate under the coil, TopMetal2 bottom to Metal1 top 9.73 um in
    # the kit's typical ITF stack, fringe field left out
    average = (LINE["outer_um"] + record.inner_diameter_um(LINE)) / 2
    area = LINE["width_um"] * 4 * LINE["turns"] * average * 1e-12
    hand_ff = EPS0 * 4.1 * area / 9.73e-6 * 1e15
    assert 0.85 < sum(values) / hand_ff < 1.15


# MODEL AGAINST THE SECOND CLOSED FORM AND THE METAL CORNERS
def run_model(work: Path, corner: str) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", work / ".spiceinit")
    netlist = built("build/netlist/line_spiral.spice")
    deck = work / f"{corner}.sp"
    deck.write_text("\n".join([
        "* line spiral model at one resistor corner",
        f".lib cornerRES.lib {corner}",
        f".include {ROOT / 'models' / 'spiral.lib'}",
        netlist,
        "Xdut la 0 0 line_spiral",
        "Vin la 0 dc 0 ac 1",
        ".control",
        "op",
        "let rdc = -1 / vin#branch",
        "echo rdc = $&rdc",
        "ac lin 1 1e9 1e9",
        "let l = imag(-1 / vin#branch) / (2 * pi * 1e9) * 1e9",
        "echo l_nh = $&l",
        ".endc",
        ".end",
    ]))
    # The DC source of 0 V gives no current, so the DC resistance is taken with 1 mV.
    deck.write_text(deck.read_text().replace("Vin la 0 dc 0 ac 1", "Vin la 0 dc 1m ac 1")
                    .replace("let rdc = -1 / vin#branch", "let rdc = -1m / vin#branch"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = dict(re.findall(r"^(rdc|l_nh) = ([-0-9.e+]+)$", result.stdout, re.M))
    if result.returncode != 0 or len(figures) != 2:
        pytest.fail(f"ngspice run at {corner} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {key: float(value) for key, value in figures.items()}


def test_model_inductance_matches_current_sheet_form(tmp_path):
    typical = run_model(tmp_path, "res_typ")
    assert typical["l_nh"] == pytest.approx(current_sheet_nh(LINE), rel=0.03)


def test_metal_resistance_follows_resistor_corner(tmp_path):
    figures = {corner: run_model(tmp_path, corner)["rdc"] for corner in ("res_bcs", "res_typ", "res_wcs")}
    assert figures["res_bcs"] < figures["res_typ"] < figures["res_wcs"]

    # TopMetal2 carries most of it, 7.5, 11 and 14.5 mohm/sq in the process
    # specification. The vias and the underpass spread less, which the 8% allows.
    assert figures["res_wcs"] / figures["res_typ"] == pytest.approx(14.5 / 11, rel=0.08)
    assert figures["res_bcs"] / figures["res_typ"] == pytest.approx(7.5 / 11, rel=0.08)
