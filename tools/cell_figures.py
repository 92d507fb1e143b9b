import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The netlist changes, the comparison of the views and the hand figures are
# the tests' own functions, so that each figure printed is the one a test
# holds or would hold.
sys.path.insert(0, str(ROOT / "tests"))

from leopard_ladder import cell, ngspice  # noqa: E402
import test_cell as cell_test  # noqa: E402
import test_cell_views as views_test  # noqa: E402

KIT = cell.default_kit()
SCHEMATIC = ROOT / "build" / "netlist" / "gain_cell.spice"
EXTRACTED = ROOT / "build" / "extracted" / "gain_cell.spice"
EXTRACTED_REPLICA = ROOT / "build" / "extracted" / "replica_bias.spice"
CELL_SP = ROOT / "benches" / "cell_sp.sp"
CELL_VIEWS = ROOT / "benches" / "cell_views.sp"
CORNERS = ("tt", "ss", "ff")
WIRED_NETS = ("G", "gate", "mid", "D", "VG2", "VSS")
SCHEMATIC_SET = ROOT / "tests" / "cases" / "cell"
EXTRACTED_SET = ROOT / "tests" / "cases" / "cell_extracted"
BIAS_LINE = "echo id_ma = $&id_ma\n"
WORKERS = 2


# DECKS
def deck(netlist: str, bench: Path, corner: str, after_bias: tuple[str, ...] = ()) -> str:
    """The bench on one netlist at a corner, 3.3 V and 27 C, with lines run once the bias is found."""
    entry = cell.corner(corner)
    header = [f".lib {KIT.models / library} {getattr(entry, kind)}" for library, kind in cell.LIBRARIES]
    text = bench.read_text().replace("$ROOT", str(ROOT))
    if after_bias:
        if text.count(BIAS_LINE) != 1:
            raise SystemExit(f"{bench}: no single line {BIAS_LINE.strip()!r}")
        text = text.replace(BIAS_LINE, BIAS_LINE + "\n".join(after_bias) + "\n")
    return "\n".join([f"* {bench.name} at {corner}, 3.3 V, 27 C", *header, ".temp 27", ".param vdd=3.3",
                      netlist.strip(), text])


def run(text: str, folder: Path) -> str:
    return ngspice.run(text, folder, timeout_s=300, spiceinit=KIT.spiceinit, pdk=KIT.name,
                       pdk_root=KIT.root).output


def bench_figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.eE+]+)$", output, re.M)}


# NETLIST CHANGES
def wires_at_one_milliohm(netlist: str, net: str | None = None) -> str:
    """The extracted netlist with the wiring resistors of one net, or of every net, at 1 mohm."""
    def short(match: re.Match) -> str:
        first, second = (views_test.node(name) for name in match.group(2, 3))
        return f"{match.group(1)} 1m" if net is None or net in (first, second) else match.group(0)

    changed, count = re.subn(r"^((Rw\d+) (\S+) (\S+)) \S+$", short, netlist, flags=re.M)
    if count == 0:
        raise SystemExit("the extracted netlist holds no wiring resistor Rw")
    if changed == netlist:
        raise SystemExit(f"the extracted netlist holds no wiring resistor on {net}")
    return changed


def pre_layout_estimate(netlist: str) -> str:
    if "pre_layout=0" not in netlist:
        raise SystemExit("the schematic netlist has no pre_layout=0")
    return netlist.replace("pre_layout=0", "pre_layout=1")


def devices(netlist: str, model: str) -> list[tuple[str, int]]:
    """ngspice's name of each device of the model inside Xdut, and its finger count."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if model in fields[1:]:
            fingers = re.search(r"\bng=(\d+)\b", line)
            found.append((f"n.xdut.{fields[0].lower()}.n{model}", int(fingers.group(1)) if fingers else 1))
    if not found:
        raise SystemExit(f"the netlist holds no {model}")
    return found


def show_lines(netlist: str) -> tuple[str, ...]:
    lines = []
    for model in ("sg13_lv_nmos", "sg13_hv_nmos"):
        lines.append(f"echo group {model}")
        lines += [f"show {name} : gm lp_rg" for name, _ in devices(netlist, model)]
    return tuple(lines)


def shown(output: str) -> dict[str, dict[str, list[float]]]:
    groups = {}
    for model, block in re.findall(r"^group (\S+)$(.*?)(?=^group |\Z)", output, re.M | re.S):
        groups[model] = {name: [float(value) for value in re.findall(rf"^\s+{name}\s+(\S+)$", block, re.M)]
                         for name in ("gm", "lp_rg")}
    return groups


# RUNS
def main() -> None:
    for path in (SCHEMATIC, EXTRACTED):
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make and make build/extracted/gain_cell.spice")
    work = Path(tempfile.mkdtemp(prefix="cell_figures_"))
    schematic = SCHEMATIC.read_text()
    extracted = EXTRACTED.read_text()
    single = views_test.single_instance_netlist(_folder(work / "xschem"))
    capacitance = views_test.wiring_capacitance(extracted)
    views = {"schematic": schematic, "extracted": extracted, "single_instance": single}

    decks = {}
    for corner in CORNERS:
        for name, netlist in views.items():
            decks[f"cell_sp {name} {corner}"] = deck(netlist, CELL_SP, corner)
            decks[f"rsil_shorted {name} {corner}"] = deck(cell_test.shorted_rsil(netlist), CELL_VIEWS, corner)
    decks["cell_sp extracted_wires_1mohm tt"] = deck(wires_at_one_milliohm(extracted), CELL_SP, "tt")
    for net in WIRED_NETS:
        decks[f"cell_sp extracted_wires_1mohm_{net} tt"] = deck(wires_at_one_milliohm(extracted, net), CELL_SP, "tt")
    decks["cell_sp schematic_pre_layout_1 tt"] = deck(pre_layout_estimate(schematic), CELL_SP, "tt")
    decks["cell_sp schematic_with_wiring_capacitance tt"] = deck(views_test.with_wiring(schematic, capacitance),
                                                                 CELL_SP, "tt")
    for name in ("schematic", "single_instance"):
        wired = views_test.with_wiring(views[name], capacitance)
        decks[f"views {name} tt"] = deck(wired, CELL_VIEWS, "tt")
        decks[f"views_gate {name} tt"] = deck(views_test.without_decoupling(wired), CELL_VIEWS, "tt")
    decks["views extracted tt"] = deck(extracted, CELL_VIEWS, "tt")
    decks["views_gate extracted tt"] = deck(views_test.without_decoupling(extracted), CELL_VIEWS, "tt")
    for name, netlist in views.items():
        decks[f"show {name} tt"] = deck(netlist, CELL_VIEWS, "tt", show_lines(netlist))
    decks["elements tt"] = element_deck(schematic)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {key: pool.submit(run, text, work / key.replace(" ", "_")) for key, text in decks.items()}
        outputs = {key: job.result() for key, job in runs.items()}

    print("# cell_sp bench at 3.3 V and 27 C (benches/cell_sp.sp)")
    for key, output in outputs.items():
        if key.startswith("cell_sp "):
            figures = bench_figures(output)
            print(key.removeprefix("cell_sp "), " ".join(f"{name}={value:.5g}" for name, value in figures.items()))

    print("\n# comparison of the views at tt (tests/test_cell_views.py), against the extracted cell")
    reference = views_test.parse(outputs["views extracted tt"])
    gate_reference = views_test.parse(outputs["views_gate extracted tt"])[("z_vg2_ohm", 7)]
    for name in ("schematic", "single_instance"):
        found = views_test.parse(outputs[f"views {name} tt"])
        gate = views_test.parse(outputs[f"views_gate {name} tt"])[("z_vg2_ohm", 7)]
        for figure in ("y11_ms", "y21_ms"):
            differences = [abs(found[(figure, f)] - reference[(figure, f)]) / abs(reference[(figure, f)])
                           for f in views_test.FREQUENCIES]
            print(f"{name} {figure} complex difference at 1, 7, 12 GHz: "
                  + ", ".join(f"{value:.1%}" for value in differences))
        differences = [abs(found[("y12_ms", f)]) / abs(reference[("y12_ms", f)]) - 1 for f in views_test.FREQUENCIES]
        print(f"{name} |y12_ms| difference at 1, 7, 12 GHz: " + ", ".join(f"{value:+.1%}" for value in differences))
        print(f"{name} cascode gate complex difference at 7 GHz: {abs(gate - gate_reference) / abs(gate_reference):.1%}")
        print(f"{name} with the wiring capacitance |Y12| at 12 GHz: {abs(found[('y12_ms', 12)]):.3f} mS")
    print(f"extracted |Y12| at 12 GHz: {abs(reference[('y12_ms', 12)]):.3f} mS")
    print(f"extracted Re Y22 at 7 GHz: {views_test.output_conductance_misses(reference) or 'above zero'}, "
          f"{reference[('y22_ms', 7)].real:.4f} mS")
    print("extracted capacitance between nets: " + ", ".join(
        f"{a}-{b} {farads * 1e15:.1f} fF" for (a, b), farads in sorted(capacitance.items())))

    print("\n# Re Y11 at 7 GHz with the rsil shorted (benches/cell_views.sp), mS")
    for name in views:
        values = [views_test.parse(outputs[f"rsil_shorted {name} {corner}"])[("y11_ms", 7)].real for corner in CORNERS]
        print(f"{name} at tt, ss, ff: " + ", ".join(f"{value:.2f}" for value in values))

    # ngspice shows the card's rg of a device of ng fingers as ng times the
    # resistance that the device puts at its gate
    print("\n# ngspice show at the tt bias of benches/cell_views.sp, rg as lp_rg / ng")
    for name, netlist in views.items():
        groups = shown(outputs[f"show {name} tt"])
        for model, values in groups.items():
            fingers = np.array([count for _, count in devices(netlist, model)])
            rg = np.array(values["lp_rg"]) / fingers
            print(f"{name} {model}: {rg.size} devices, rg {rg.min():.4g} to {rg.max():.4g} ohm each, "
                  f"{1 / np.sum(1 / rg):.3f} ohm in parallel, gm {np.sum(values['gm']) * 1e3:.1f} mS in all")

    print("\n# the rsil and the cap_cmim of the schematic alone, res_typ and cap_typ")
    figures = bench_figures(outputs["elements tt"])
    print(f"rsil {figures['rsil_ohm']:.4f} ohm, cap_cmim {figures['cmim_pf']:.3f} pF at 1 GHz")

    test_figures(work)
    set_figures()
    held_vg2_figures(work)
    print(f"\nruns in {work}")


def _folder(path: Path) -> Path:
    path.mkdir(parents=True)
    return path


def element_deck(schematic: str) -> str:
    lines = {}
    for model in ("rsil", "cap_cmim"):
        found = [line.split() for line in schematic.splitlines() if model in line.split()]
        if len(found) != 1:
            raise SystemExit(f"expected one {model} in the schematic, found {len(found)}")
        lines[model] = " ".join(found[0][found[0].index(model):])
    entry = cell.corner("tt")
    return "\n".join([
        "* rsil and cap_cmim of the gain cell at res_typ and cap_typ",
        f".lib {KIT.models / 'cornerRES.lib'} {entry.res}",
        f".lib {KIT.models / 'cornerCAP.lib'} {entry.cap}",
        f"XR1 a 0 0 {lines['rsil']}",
        f"XC1 c 0 {lines['cap_cmim']}",
        "Va a 0 dc 1",
        "Vc c 0 dc 0 ac 1",
        ".control",
        "op",
        "let rsil_ohm = -1 / va#branch",
        "echo rsil_ohm = $&rsil_ohm",
        "ac lin 1 1e9 1e9",
        "let cmim_pf = imag(-vc#branch) / (2 * pi * 1e9) * 1e12",
        "echo cmim_pf = $&cmim_pf",
        ".endc",
        ".end",
    ]) + "\n"


# FIGURES OF THE COMMITTED SETS
def set_figures() -> None:
    data = cell.read_summary(EXTRACTED_SET)
    entries = data["case"]
    print(f"\n# extracted set at 3.3 V ({EXTRACTED_SET.relative_to(ROOT)}/{cell.SUMMARY})")
    print("corner density_ma id_ma vg1_v cascode_node_v cgs_1ghz_ff gm_1ghz_ms gm_7ghz_ms re_y11_7ghz_ms "
          "re_y22_7ghz_ms")
    for entry in entries:
        if entry["vdd_v"] == 3.3:
            print(f"{entry['corner']} {entry['density_ma']:g} {entry['drain_current_ma']:.2f} {entry['vg1_v']:.3f} "
                  f"{entry['cascode_node_v']:.3f} {entry['cgs_1ghz_ff']:.1f} {entry['gm_1ghz_ms']:.1f} "
                  f"{entry['gm_7ghz_ms']:.1f} {entry['re_y11_7ghz_ms']:.2f} {entry['re_y22_7ghz_ms']:.2f}")
    low, high = drain_current_spread(data)
    print(f"drain current over the {len(entries)} cases: {low:+.2%} to {high:+.2%} "
          f"of the density times {data['fingers']} fingers")
    lowest = lowest_gm_at_record_density(data)
    print(f"lowest abs gm at 7 GHz at the record's density: {lowest['gm_7ghz_ms']:.1f} mS at {lowest['corner']} "
          f"and {lowest['vdd_v']:g} V")

    print("\n# Re Y22 over the sweep of each set's files, mS")
    for folder in (SCHEMATIC_SET, EXTRACTED_SET):
        value, ghz, name, negative, count = least_output_conductance(folder)
        print(f"{folder.relative_to(ROOT)}: least {value:.3f} mS at {ghz:.1f} GHz ({name}), "
              f"{negative} of {count} cases with a negative point")


def held_vg2_figures(work: Path) -> None:
    """Re Y22 at 7 GHz of the extracted cell on the replica, with VG2 free and with VG2 held by 1 F."""
    design = cell.load_design(cell_test.RECORD, cell_test.NETLISTS, "extracted", EXTRACTED, EXTRACTED_REPLICA)
    held = design.gain_cell.replace("\n.ends", "\nCheld VG2 0 1\n.ends")
    if held == design.gain_cell:
        raise SystemExit("the extracted gain cell has no .ends")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(cell.run_case, KIT, cell_test.TT, cell_test.VDD, replace(design, gain_cell=text),
                                  work / f"held_{name}") for name, text in (("free", design.gain_cell), ("held", held))}
        cases = {name: job.result() for name, job in jobs.items()}
    print("\n# extracted cell on the replica at tt and 3.3 V, Re Y22 at 7 GHz")
    for name, meaning in (("free", "VG2 on the replica and the MIM"), ("held", "VG2 held by 1 F")):
        case = cases[name]
        k = cell.index_of(case.frequency, 7)
        print(f"{meaning}: {case.y[k, 1, 1].real * 1e3:.4f} mS")


def drain_current_spread(data: dict) -> tuple[float, float]:
    """Least and greatest drain current of the set's cases, relative to the density times the fingers."""
    ratios = [entry["drain_current_ma"] / (entry["density_ma"] * data["fingers"]) - 1 for entry in data["case"]]
    return min(ratios), max(ratios)


def lowest_gm_at_record_density(data: dict) -> dict:
    record = [entry for entry in data["case"] if entry["density_ma"] == data["record_density_ma"]]
    if not record:
        raise SystemExit("the set holds no case at the record's density")
    return min(record, key=lambda entry: entry["gm_7ghz_ms"])


def least_output_conductance(folder: Path) -> tuple[float, float, str, int, int]:
    """Least Re Y22 (mS) over every case's sweep, its frequency (GHz) and file, the cases with a negative point
    and the cases read."""
    least = []
    negative = 0
    for entry in cell.load_summary(folder):
        frequency, s = cell.read_touchstone(Path(folder) / entry["touchstone"])
        conductance = cell.y_of_s(s)[:, 1, 1].real
        k = int(np.argmin(conductance))
        least.append((float(conductance[k]) * 1e3, float(frequency[k]) / 1e9, entry["touchstone"]))
        negative += bool(np.any(conductance < 0))
    value, ghz, name = min(least)
    return value, ghz, name, negative, len(least)


# FIGURES OF TESTS/TEST_CELL.PY
def test_figures(work: Path) -> None:
    design = cell.load_design(cell_test.RECORD, cell_test.NETLISTS)
    shorted = cell_test.shorted_rsil(design.gain_cell)
    vg2_grounded = design.gain_cell.replace("\n.ends", f"\nCvg2 VG2 VSS {cell.BLOCK_F:g}\n.ends")
    if vg2_grounded == design.gain_cell:
        raise SystemExit("the gain cell has no .ends")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sp = pool.submit(cell.run_case, KIT, cell_test.TT, cell_test.VDD, design, work / "test_sp")
        ac = pool.submit(cell_test.run_ac, design, design.gain_cell, work / "test_ac")
        gate = pool.submit(cell_test.run_ac, design, shorted, work / "test_gate")
        gate_only = pool.submit(cell_test.run_ac, design, cell_test.mid_at_ac_ground(shorted), work / "test_gate_only")
        grounded = pool.submit(cell.run_case, KIT, cell_test.TT, cell_test.VDD,
                               replace(design, gain_cell=vg2_grounded), work / "test_vg2_grounded")
        case, ac, gate, gate_only, grounded = (job.result() for job in (sp, ac, gate, gate_only, grounded))

    print("\n# tests/test_cell.py at tt and 3.3 V on the replica bias")
    frequency, y, _ = ac
    worst = max(float(np.max(np.abs(y[cell.index_of(frequency, ghz)] - case.y[cell.index_of(case.frequency, ghz)])
                             / np.abs(case.y[cell.index_of(case.frequency, ghz)])))
                for ghz in cell_test.AC_GHZ)
    print(f".ac against .sp at 1, 7 and 12 GHz, largest relative difference of a Y entry: {worst:.2g}")

    card = cell_test.read_card(design)
    device = cell_test.record_module.load(cell_test.RECORD)["cell"]["common_source"]
    hand = cell_test.hand(case, card, device)
    k = cell.index_of(case.frequency, 1)
    values = cell.small_signal(case.frequency, case.y)
    print(f"gm by hand {hand['gm'] * 1e3:.1f} mS, Re Y21 at 1 GHz {case.y[k, 1, 0].real * 1e3:.1f} mS")
    print(f"C in by hand {hand['cin'] * 1e15:.1f} fF, Cgs at 1 GHz {values['cgs'][k] * 1e15:.1f} fF")
    print(f"card's gate resistance {cell_test.card_gate_resistance(card, device):.3f} ohm, Re(1/Y11) at 7 GHz "
          f"{cell_test.input_resistance(gate_only):.3f} ohm with the cascode node at AC ground, "
          f"{cell_test.input_resistance(gate):.2f} ohm with the cascode in place")

    print("\n# Re Y11 below 1 GHz at tt and 3.3 V (leopard-ladder cell run), uS")
    for label, result in (("cell as it stands", case), ("VG2 at AC ground", grounded)):
        low = [f"{result.y[cell.index_of(result.frequency, ghz), 0, 0].real * 1e6:.2f} at {ghz} GHz"
               for ghz in (0.1, 0.2, 0.3)]
        print(f"{label}: " + ", ".join(low))


if __name__ == "__main__":
    main()
