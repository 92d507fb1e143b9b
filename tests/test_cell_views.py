import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from leopard_ladder import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cell_views.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "gain_cell.spice"
EXTRACTED = ROOT / "build" / "extracted" / "gain_cell.spice"
SINGLE_INSTANCE = ROOT / "tests" / "cases" / "gain_cell_single_instance.sch"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
CORNER = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ")]
NETS = ("G", "D", "VG2", "VSS", "mid", "gate")
FREQUENCIES = (1, 7, 12)

# BOUNDS
# The schematic holds no wiring, so each comparison adds the extracted
# netlist's capacitance between nets, lumped per pair of nets. What is left
# is the wiring resistance, which only the extracted netlist holds.
# Y11 and Y21 are held to a complex difference of 10% of the extracted value.
# With both transistors one instance per finger the largest difference was
# 3.2%. The single-instance cascode missed by 25 and 34% on Y11 at 7 and
# 12 GHz and by 30% on Y21 at 12 GHz, but came within 9.4% on Y21 at 7 GHz.
Y_BOUND = 0.10
# |Y12| is held to 40%, because the resistance of the VG2 and VSS wiring
# raises |Y12| at 12 GHz by 36% (0.163 to 0.222 mS with every wiring
# resistor of the extracted netlist at 1 mohm). The largest difference
# was 30% there.
Y12_BOUND = 0.40
# The cascode gate, taken at VG2 with the decoupling capacitor removed from
# both netlists, is held to a complex difference of 20%. The card adds a
# fixed 35 ohm of gate resistance once per instance, so one 80-finger
# instance has 35.3 ohm there, and 80 single-finger instances 0.70 ohm.
# The per-finger schematic differed by 4.6%, and the single instance by
# 20.6%, so its refusal here has little margin.
GATE_BOUND = 0.20


class BenchError(Exception):
    """An ngspice run that gave no complete set of figures."""


# NETLISTS
def node(name: str) -> str:
    return name.split("__", 1)[0]


def wiring_capacitance(extracted: str) -> dict[tuple[str, str], float]:
    total: dict[tuple[str, str], float] = {}
    for line in extracted.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise BenchError(f"capacitor line not understood: {line}")
        value = fields[3]
        farads = float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)
        first, second = node(fields[1]), node(fields[2])
        if first == second or first not in NETS or second not in NETS:
            continue
        pair = tuple(sorted((first, second)))
        total[pair] = total.get(pair, 0.0) + farads
    if not total:
        raise BenchError("the extracted netlist holds no capacitance between the cell's nets")
    return total


def with_wiring(netlist: str, capacitance: dict[tuple[str, str], float]) -> str:
    lines = [f"Cwiring{k} {a} {b} {farads:.6e}" for k, ((a, b), farads) in enumerate(sorted(capacitance.items()))]
    if netlist.count("\n.ends") != 1:
        raise BenchError("the schematic netlist has no single .ends")
    return netlist.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends")


def without_decoupling(netlist: str) -> str:
    lines = netlist.splitlines()
    kept = [line for line in lines if "cap_cmim" not in line.split()]
    if len(lines) - len(kept) != 1:
        raise BenchError(f"expected one cap_cmim in the cell, found {len(lines) - len(kept)}")
    return "\n".join(kept) + "\n"


def single_instance_netlist(work: Path) -> str:
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(KIT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(work), str(SINGLE_INSTANCE)],
        cwd=work, env=dict(os.environ, HOME=str(home), PDK="ihp-sg13g2"), check=True, capture_output=True,
        timeout=120,
    )
    text = (work / "gain_cell_single_instance.spice").read_text()
    assert ".subckt gain_cell_single_instance " in text
    return text.replace(".subckt gain_cell_single_instance ", ".subckt gain_cell ")


# SIMULATION
def simulate(netlist: str, work: Path) -> dict[tuple[str, int], complex]:
    """The bench's figures, from a run in the folder work/run with the netlist beside it."""
    work.mkdir(parents=True, exist_ok=True)
    cell = work / "cell.spice"
    cell.write_text(netlist)
    header = [f".lib {KIT / 'ngspice' / 'models' / library} {section}" for library, section in CORNER]
    deck = "\n".join(["* cell views at tt, 3.3 V, 27 C", *header, ".temp 27", ".param vdd=3.3",
                      f".include {cell}", BENCH.read_text().replace("$ROOT", str(ROOT))])
    try:
        run = ngspice.run(deck, work / "run", timeout_s=300, spiceinit=KIT / "ngspice" / ".spiceinit",
                          pdk="ihp-sg13g2", pdk_root=KIT.parent.parent)
    except ngspice.SpiceError as error:
        raise BenchError(str(error)) from None
    return parse(run.output)


def parse(output: str) -> dict[tuple[str, int], complex]:
    figures = {}
    for name, frequency, real, imaginary in re.findall(
            r"^(y11_ms|y12_ms|y21_ms|y22_ms|z_vg2_ohm) ([0-9.]+) ([-0-9.eE+]+) ([-0-9.eE+]+)$", output, re.M):
        figures[(name, int(round(float(frequency))))] = complex(float(real), float(imaginary))
    expected = [(name, f) for name in ("y11_ms", "y12_ms", "y21_ms", "y22_ms") for f in FREQUENCIES] + [("z_vg2_ohm", 7)]
    missing = [key for key in expected if key not in figures]
    current = re.search(r"^id_ma = ([-0-9.eE+]+)$", output, re.M)
    if missing or current is None or abs(float(current.group(1)) - 15.0) > 0.1:
        raise BenchError(f"ngspice run incomplete (missing {missing}, "
                         f"drain current {current.group(1) if current else 'none'})\n{output[-2000:]}")
    return figures


# COMPARISON
def misses(candidate: dict, extracted: dict, gate_candidate: complex, gate_extracted: complex) -> list[str]:
    found = []
    for name in ("y11_ms", "y21_ms"):
        for f in FREQUENCIES:
            reference = extracted[(name, f)]
            difference = abs(candidate[(name, f)] - reference) / abs(reference)
            if difference > Y_BOUND:
                found.append(f"{name} at {f} GHz differs by {difference:.1%}")
    for f in FREQUENCIES:
        reference = abs(extracted[("y12_ms", f)])
        difference = abs(abs(candidate[("y12_ms", f)]) - reference) / reference
        if difference > Y12_BOUND:
            found.append(f"|y12_ms| at {f} GHz differs by {difference:.1%}")
    difference = abs(gate_candidate - gate_extracted) / abs(gate_extracted)
    if difference > GATE_BOUND:
        found.append(f"cascode gate at 7 GHz differs by {difference:.1%}")
    return found


def compare(candidate: str, work: Path) -> list[str]:
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make build/extracted/gain_cell.spice")
    extracted = EXTRACTED.read_text()
    wired = with_wiring(candidate, wiring_capacitance(extracted))
    decks = {
        "candidate": wired,
        "extracted": extracted,
        "candidate_gate": without_decoupling(wired),
        "extracted_gate": without_decoupling(extracted),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, text, work / name) for name, text in decks.items()}
        figures = {name: run.result() for name, run in runs.items()}
    return misses(figures["candidate"], figures["extracted"],
                  figures["candidate_gate"][("z_vg2_ohm", 7)], figures["extracted_gate"][("z_vg2_ohm", 7)])


# VIEWS
def test_schematic_agrees_with_extracted_cell(tmp_path):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make netlists")
    assert compare(SCHEMATIC.read_text(), tmp_path) == []


# The cell bench of signoff holds Re Y22 at 7 GHz above zero at every corner
# on its own extraction. This is the same figure at tt on the netlist that
# the tool characterises, from ideal sources at the ports, so it also stands
# as the second simulation of signoff's figure.
def test_extracted_cell_output_conductance_is_positive(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make build/extracted/gain_cell.spice")
    figures = simulate(EXTRACTED.read_text(), tmp_path)
    assert output_conductance_misses(figures) == []


def output_conductance_misses(figures: dict) -> list[str]:
    value = figures[("y22_ms", 7)].real
    return [] if value > 0 else [f"Re Y22 at 7 GHz is {value:.4g} mS"]


@pytest.mark.parametrize("value, count", [(1e-6, 0), (0.0, 1), (-1e-6, 1)])
def test_output_conductance_bound(value, count):
    assert len(output_conductance_misses({("y22_ms", 7): complex(value, 5)})) == count


def test_single_instance_schematic_is_refused(tmp_path):
    found = compare(single_instance_netlist(tmp_path), tmp_path / "runs")
    assert any("y12" in miss for miss in found), found
    assert any("cascode gate" in miss for miss in found), found


# COMPARISON LIMITS
def figures(scale: complex = 1, y12: complex = 1) -> dict[tuple[str, int], complex]:
    values = {(name, f): complex(10, 5) * scale for name in ("y11_ms", "y21_ms") for f in FREQUENCIES}
    values.update({("y12_ms", f): complex(0.3, -0.3) * y12 for f in FREQUENCIES})
    return values


@pytest.mark.parametrize("scale, count", [(1.099, 0), (1.101, 6), (0.901, 0), (0.899, 6)])
def test_y_bound(scale, count):
    assert len(misses(figures(scale), figures(), 10j, 10j)) == count


@pytest.mark.parametrize("y12, count", [(1.399, 0), (1.401, 3), (0.601, 0), (0.599, 3)])
def test_y12_bound(y12, count):
    assert len(misses(figures(y12=y12), figures(), 10j, 10j)) == count


@pytest.mark.parametrize("gate, count", [(11.99j, 0), (12.01j, 1), (8.01j, 0), (7.99j, 1)])
def test_gate_bound_both_orders(gate, count):
    assert len(misses(figures(), figures(), gate, 10j)) == count


def test_missing_figure_fails():
    output = "id_ma = 15\n" + "\n".join(f"{name} {f} 1 1" for name in ("y11_ms", "y21_ms") for f in FREQUENCIES)
    with pytest.raises(BenchError, match="missing"):
        parse(output)


def test_garbled_output_fails():
    with pytest.raises(BenchError):
        parse("id_ma = 15\ny11_ms 1 nan 1\n")


# A dropped element line leaves a run that exits with 0 and prints every
# figure, and so does a .control command on a vector that does not exist
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("\n.ends", "\nRdropped G VSS\n.ends"), "instance line, ignored"),
    (lambda text: text.replace("\n.ends", "\n.ends\n.control\nlet nothing = nosuch * 2\n.endc"),
     r'RHS "nosuch \* 2" invalid'),
])
def test_run_with_an_error_line_fails(tmp_path, change, message):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make netlists")
    with pytest.raises(BenchError, match=message):
        simulate(change(SCHEMATIC.read_text()), tmp_path)


# ngspice writes small values as -6.167E-05.
def test_upper_case_exponent_is_read():
    output = "id_ma = 15\n" + "\n".join(f"{name} {f} 1 -6.167E-05" for name in ("y11_ms", "y12_ms", "y21_ms", "y22_ms")
                                          for f in FREQUENCIES) + "\nz_vg2_ohm 7 1 1\n"
    assert parse(output)[("y12_ms", 1)] == complex(1, -6.167e-05)


def test_bias_off_target_fails():
    output = "id_ma = 14.8\n" + "\n".join(f"{name} {f} 1 1" for name in ("y11_ms", "y12_ms", "y21_ms", "y22_ms")
                                           for f in FREQUENCIES) + "\nz_vg2_ohm 7 1 1\n"
    with pytest.raises(BenchError, match="drain current 14.8"):
        parse(output)


def test_extracted_netlist_without_capacitance_fails():
    with pytest.raises(BenchError, match="no capacitance"):
        wiring_capacitance(".subckt gain_cell G D VG2 VSS\nR1 G gate 1\n.ends\n")


def test_wiring_capacitance_sums_pairs_in_either_order():
    text = "Cw0 D__label1xn0 mid__a_1 1f\nCw1 mid__a_2 D 2e-15\nCw2 VSS net_33_85 5f\n"
    assert wiring_capacitance(text) == {("D", "mid"): pytest.approx(3e-15)}
