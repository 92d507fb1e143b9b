import itertools
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cell, cli, ngspice
from leopard_ladder.cell import CellError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cell_extracted"
SCHEMATIC_CASES = ROOT / "tests" / "cases" / "cell"
NETLISTS = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted" / "gain_cell.spice"
EXTRACTED_REPLICA = ROOT / "build" / "extracted" / "replica_bias.spice"
RECORD = ROOT / "sizing" / "twa.record.toml"
KIT = cell.default_kit()
TT = cell.corner("tt")
VDD = 3.3
DENSITIES = (0.15, 0.1875, 0.225)       # mA per finger, 0.8, 1.0 and 1.2 times the record's
RECORD_DENSITY = 0.1875
FOURTH = 0.21
COMMITTED = CASES / "gain_cell_tt_3v30_0p1875ma.s2p"
CHECK_GHZ = (1, 7, 12)
ENTRIES = {"Y11": (0, 0), "Y21": (1, 0), "Y12": (0, 1), "Y22": (1, 1)}

# BOUNDS
# A fresh run must give the committed file's Y, every entry at every point.
STALE_BOUND = 1e-3
# Under the square law gm goes as the square root of the current, and the
# quadratic through 0.15, 0.1875 and 0.225 mA misses that root by 1.7e-4
# at 0.21 mA. The bound allows 3.5 times that for the curvature that the
# square law leaves out. Under the same law the line through the lower two
# densities misses by 4.8e-3, the nearest density by 3.5% and a density
# 20% low by 11%.
INTERPOLATION_BOUND = 6e-4


# SIMULATIONS
@pytest.fixture(scope="module")
def design():
    return cell.load_design(RECORD, NETLISTS, "extracted", EXTRACTED, EXTRACTED_REPLICA)


@pytest.fixture(scope="module")
def runs(design, tmp_path_factory):
    """tt at 3.3 V on the extracted netlist, at the record's density and at the fourth, side by side."""
    base = tmp_path_factory.mktemp("cell_density")
    with ThreadPoolExecutor(max_workers=2) as pool:
        record = pool.submit(cell.run_case, KIT, TT, VDD, design, base / "record")
        fourth = pool.submit(cell.run_case, KIT, TT, VDD, design.at_density(FOURTH * 1e-3), base / "fourth")
        return {"record": record.result(), "fourth": fourth.result(), "fourth_folder": base / "fourth"}


# COMPARISONS
def entry_errors(frequency: np.ndarray, y: np.ndarray, reference: cell.Case) -> dict[str, float]:
    """Relative difference of each Y entry from the run's at 1, 7 and 12 GHz."""
    errors = {}
    for ghz in CHECK_GHZ:
        k = cell.index_of(frequency, ghz)
        r = cell.index_of(reference.frequency, ghz)
        for name, (i, j) in ENTRIES.items():
            expected = reference.y[r, i, j]
            errors[f"{name} at {ghz} GHz"] = float(abs(y[k, i, j] - expected) / abs(expected))
    return errors


def misses(errors: dict[str, float], bound: float) -> list[str]:
    return [f"{key} differs by {value:.2e}" for key, value in errors.items() if value > bound]


def wrong_interpolations(folder) -> dict[str, np.ndarray]:
    """Y at the fourth density by three wrong rules, from a set's files."""
    low, record, _ = (cell.case_data(folder, "tt", VDD, density).y for density in DENSITIES)
    return {
        "nearest density": cell.case_data(folder, "tt", VDD, DENSITIES[2]).y,
        "line through the lower two": low + (record - low) * (FOURTH - DENSITIES[0]) / (DENSITIES[1] - DENSITIES[0]),
        "density 20% low": cell.case_data(folder, "tt", VDD, 0.8 * FOURTH).y,
    }


@pytest.mark.parametrize("first, second", [(0.99, 1.01), (1.01, 0.99)])
def test_misses_one_entry_past_the_bound(first, second):
    errors = {"Y21 at 7 GHz": first * INTERPOLATION_BOUND, "Y11 at 7 GHz": second * INTERPOLATION_BOUND}
    found = misses(errors, INTERPOLATION_BOUND)
    assert len(found) == 1
    assert found[0].startswith("Y21" if first > 1 else "Y11")


# FOURTH DENSITY AGAINST NGSPICE
def test_interpolation_at_fourth_density(runs):
    data = cell.case_data(CASES, "tt", VDD, FOURTH)
    assert data.density_ma == FOURTH
    assert len(data.sources) == 3
    errors = entry_errors(data.frequency, data.y, runs["fourth"])
    assert misses(errors, INTERPOLATION_BOUND) == [], f"largest {max(errors.values()):.2e}"


def test_interpolated_drain_current_at_fourth_density(runs):
    data = cell.case_data(CASES, "tt", VDD, FOURTH)
    found = data.bias["drain_current_ma"] / (runs["fourth"].bias["drain_current"] * 1e3) - 1
    assert abs(found) <= INTERPOLATION_BOUND, f"{found:.2e}"


@pytest.mark.parametrize("rule", ["nearest density", "line through the lower two", "density 20% low"])
def test_wrong_interpolation_misses_the_bound(runs, rule):
    errors = entry_errors(cell.grid(), wrong_interpolations(CASES)[rule], runs["fourth"])
    assert misses(errors, INTERPOLATION_BOUND) != []


@pytest.mark.parametrize("current_ratio, accepted", [(1.0499, True), (1.0501, False), (0.9501, True),
                                                     (0.9499, False)])
def test_drain_current_off_the_density_fails(design, runs, current_ratio, accepted):
    output = (runs["fourth_folder"] / ngspice.OUTPUT).read_text()
    current = FOURTH * 80 * 1e-3 * current_ratio
    changed = re.sub(r"^op_drain_current = .*$", f"op_drain_current = {current!r}", output, flags=re.MULTILINE)
    fourth = design.at_density(FOURTH * 1e-3)
    if accepted:
        assert cell.read_case(TT, VDD, fourth, runs["fourth_folder"], changed).bias["drain_current"] == current
    else:
        with pytest.raises(CellError, match=r"not within 5% of 16\.8 mA \(0\.21 mA per finger on 80 fingers\)"):
            cell.read_case(TT, VDD, fourth, runs["fourth_folder"], changed)


# COMMITTED FILES
def test_rerun_matches_committed_extracted_file(runs):
    case = runs["record"]
    frequency, s = cell.read_touchstone(COMMITTED)
    np.testing.assert_allclose(frequency, case.frequency, rtol=1e-9, atol=0)
    difference = np.abs(case.y - cell.y_of_s(s)) / np.abs(cell.y_of_s(s))
    assert np.max(difference) <= STALE_BOUND, f"{np.max(difference):.2e}"


def test_rerun_matches_committed_extracted_summary(runs):
    case = runs["record"]
    entries = [entry for entry in cell.load_summary(CASES)
               if entry["corner"] == "tt" and entry["vdd_v"] == VDD and entry["density_ma"] == RECORD_DENSITY]
    assert len(entries) == 1
    for name, value in cell.figures(case).items():
        assert entries[0][name] == pytest.approx(value, rel=STALE_BOUND, abs=1e-6), name


def test_committed_extracted_files_hold_every_case():
    data = cell.read_summary(CASES)
    assert data["netlist"] == "extracted"
    assert data["record_density_ma"] == RECORD_DENSITY
    assert data["densities_ma"] == list(DENSITIES)
    header = (CASES / cell.SUMMARY).read_text().splitlines()[0]
    assert header.startswith(f"# Generated by {cell.SETS['extracted'].command} from ")
    assert "build/extracted/gain_cell.spice" in header
    entries = data["case"]
    assert len(entries) == 27
    assert [(entry["corner"], entry["vdd_v"], entry["density_ma"]) for entry in entries] == [
        (entry.name, vdd, density) for entry in cell.CORNERS for vdd in cell.SUPPLIES_V for density in DENSITIES]
    for entry in entries:
        name = f"gain_cell_{cell.case_name(entry['corner'], entry['vdd_v'])}_{cell.density_name(entry['density_ma'])}"
        assert entry["touchstone"] == name + ".s2p"
        path = CASES / entry["touchstone"]
        assert path.read_text().startswith(f"! Generated by {cell.SETS['extracted'].command} from "), path
        frequency, _ = cell.read_touchstone(path)
        np.testing.assert_allclose(frequency, cell.grid(), rtol=1e-9, atol=0)
    assert sorted(path.name for path in CASES.iterdir()) == sorted([entry["touchstone"] for entry in entries]
                                                                   + [cell.SUMMARY])


def test_density_names():
    assert [cell.density_name(density) for density in DENSITIES] == ["0p15ma", "0p1875ma", "0p225ma"]
    assert cell.density_name(0.8 * RECORD_DENSITY) == "0p15ma"


# INTERPOLATION
@pytest.mark.parametrize("density", DENSITIES)
def test_exact_at_the_three_densities(density):
    data = cell.case_data(CASES, "tt", VDD, density)
    path = CASES / f"gain_cell_tt_3v30_{cell.density_name(density)}.s2p"
    frequency, s = cell.read_touchstone(path)
    np.testing.assert_array_equal(data.frequency, frequency)
    np.testing.assert_array_equal(data.y, cell.y_of_s(s))
    entry = [entry for entry in cell.load_summary(CASES)
             if entry["corner"] == "tt" and entry["vdd_v"] == VDD and entry["density_ma"] == density][0]
    assert data.bias == {key: entry[key] for key in cell.BIAS_KEYS}
    assert data.density_ma == density


def test_record_density_by_default():
    data = cell.case_data(CASES, "tt", VDD)
    assert data.density_ma == RECORD_DENSITY
    np.testing.assert_array_equal(data.y, cell.case_data(CASES, "tt", VDD, RECORD_DENSITY).y)


def synthetic_y(density: float) -> np.ndarray:
    """A Y of the cell's size whose every entry is a quadratic in density (mA per finger)."""
    frequency = cell.grid()[:, None, None] / 1e9
    constant = np.array([[0.1, -0.02], [20.0, 0.3]]) + 1j * np.array([[2.5, -0.03], [-1.0, 1.2]]) * frequency
    linear = np.array([[0.5, 0.01], [400.0, 2.0]]) - 1j * np.array([[1.0, 0.02], [40.0, 0.5]]) * frequency
    square = np.array([[-1.0, 0.05], [-600.0, -3.0]]) + 1j * np.array([[2.0, -0.1], [90.0, 1.5]]) * frequency
    return (constant + linear * density + square * density ** 2) * 1e-3


def synthetic_bias(density: float) -> dict[str, float]:
    return {"drain_current": 80 * density * 1e-3, "vg1": 0.5 + 2 * density - 3 * density ** 2,
            "vg2": 1.5 + 3 * density, "cascode_node": 0.6 + density ** 2}


def synthetic_set(folder: Path, densities=DENSITIES) -> Path:
    design = cell.Design("", "", 80, 8, RECORD_DENSITY * 1e-3, RECORD_DENSITY * 1e-3, "mid", "extracted",
                         "synthetic record", "synthetic.spice", "synthetic_replica.spice")
    identity = np.eye(2)
    cases = []
    for density in densities:
        y = synthetic_y(density) * cell.REFERENCE_OHM
        s = np.linalg.solve(identity + y, identity - y)
        cases.append(cell.Case(TT, VDD, cell.grid(), s, synthetic_bias(density), density * 1e-3))
    cell.write(cases, design, folder)
    return folder


def test_quadratic_in_density_reproduced(tmp_path):
    folder = synthetic_set(tmp_path / "set")
    for density in (0.16, 0.2, FOURTH, 0.224):
        data = cell.case_data(folder, "tt", VDD, density)
        np.testing.assert_allclose(data.y, synthetic_y(density), rtol=1e-9, atol=0)
        expected = synthetic_bias(density)
        assert data.bias["drain_current_ma"] == pytest.approx(expected["drain_current"] * 1e3, rel=1e-9)
        assert data.bias["vg1_v"] == pytest.approx(expected["vg1"], rel=1e-5)
        assert data.bias["cascode_node_v"] == pytest.approx(expected["cascode_node"], rel=1e-5)


def test_quadratic_weights_sum_to_one_and_pick_the_nodes():
    for x in DENSITIES:
        weights = cell.quadratic_weights(DENSITIES, x)
        np.testing.assert_array_equal(weights, [1.0 if node == x else 0.0 for node in DENSITIES])
    assert sum(cell.quadratic_weights(DENSITIES, FOURTH)) == pytest.approx(1.0, abs=1e-15)
    with pytest.raises(CellError, match="three distinct densities"):
        cell.quadratic_weights((0.15, 0.15, 0.225), FOURTH)


def copied_set(tmp_path: Path) -> Path:
    folder = tmp_path / "set"
    shutil.copytree(CASES, folder)
    return folder


def summary_blocks(folder: Path) -> tuple[str, list[str]]:
    header, *blocks = (folder / cell.SUMMARY).read_text().split("\n[[case]]\n")
    return header, [block.rstrip("\n") + "\n" for block in blocks]


def write_blocks(folder: Path, header: str, blocks: list[str]) -> None:
    (folder / cell.SUMMARY).write_text("\n[[case]]\n".join([header, *blocks]))


def is_tt_3v30(block: str) -> bool:
    return block.startswith('corner = "tt"\nvdd_v = 3.3\n')


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=lambda order: "".join(map(str, order)))
def test_order_of_cases_in_summary_does_not_matter(tmp_path, order):
    folder = copied_set(tmp_path)
    header, blocks = summary_blocks(folder)
    chosen = [block for block in blocks if is_tt_3v30(block)]
    assert len(chosen) == 3
    others = [block for block in blocks if not is_tt_3v30(block)]
    write_blocks(folder, header, [chosen[k] for k in order] + others[::-1])
    expected = cell.case_data(CASES, "tt", VDD, FOURTH)
    found = cell.case_data(folder, "tt", VDD, FOURTH)
    np.testing.assert_array_equal(found.y, expected.y)
    assert found.bias == expected.bias
    assert [path.name for path in found.sources] == [path.name for path in expected.sources]


@pytest.mark.parametrize("density, accepted", [
    (DENSITIES[0] * (1 - 1e-6), False), (DENSITIES[0] * (1 + 1e-6), True),
    (DENSITIES[2] * (1 + 1e-6), False), (DENSITIES[2] * (1 - 1e-6), True),
], ids=["below-lowest", "above-lowest", "above-highest", "below-highest"])
def test_density_just_outside_range_refused(density, accepted):
    if accepted:
        assert cell.case_data(CASES, "tt", VDD, density).density_ma == density
    else:
        with pytest.raises(CellError, match="mA per finger is outside 0.15 to 0.225 mA at tt, 3.3 V"):
            cell.case_data(CASES, "tt", VDD, density)


@pytest.mark.parametrize("density", [0.0, -0.2, float("nan"), float("inf")])
def test_density_not_a_positive_number_refused(density):
    with pytest.raises(CellError, match="the density per finger"):
        cell.case_data(CASES, "tt", VDD, density)


@pytest.mark.parametrize("dropped", [0, 2])
def test_two_densities_refused(tmp_path, dropped):
    folder = copied_set(tmp_path)
    header, blocks = summary_blocks(folder)
    chosen = [block for block in blocks if is_tt_3v30(block)]
    write_blocks(folder, header, [block for block in blocks if block != chosen[dropped]])
    with pytest.raises(CellError, match=r"summary\.toml: 2 densities at tt, 3\.3 V .*expected 1 or 3"):
        cell.case_data(folder, "tt", VDD, RECORD_DENSITY)
    assert cell.case_data(folder, "ss", VDD, FOURTH).density_ma == FOURTH


def test_same_density_twice_refused(tmp_path):
    folder = copied_set(tmp_path)
    header, blocks = summary_blocks(folder)
    chosen = [block for block in blocks if is_tt_3v30(block)]
    write_blocks(folder, header, blocks + [chosen[1]])
    with pytest.raises(CellError, match="two cases at tt, 3.3 V, 0.1875 mA per finger"):
        cell.case_data(folder, "tt", VDD, FOURTH)


def test_differing_frequency_grids_refused(tmp_path):
    folder = copied_set(tmp_path)
    path = folder / "gain_cell_tt_3v30_0p225ma.s2p"
    lines = path.read_text().splitlines()
    rows = [k for k, line in enumerate(lines) if line[:1].isdigit()]
    fields = lines[rows[-1]].split()
    lines[rows[-1]] = " ".join([f"{float(fields[0]) * 1.001:.10e}", *fields[1:]])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CellError, match=r"gain_cell_tt_3v30_0p225ma\.s2p: its frequencies are not those of .*"
                                        r"gain_cell_tt_3v30_0p15ma\.s2p"):
        cell.case_data(folder, "tt", VDD, FOURTH)


# MISSING AND GARBLED FILES
def test_missing_summary_fails(tmp_path):
    with pytest.raises(CellError, match=r"summary\.toml: no such summary"):
        cell.case_data(tmp_path, "tt", VDD, FOURTH)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[[case]]", "[[case]", 1), "is not valid TOML"),
    (lambda text: text.replace("[[case]]", "[[cases]]"), "holds no \\[\\[case\\]\\] tables"),
    (lambda text: re.sub(r"density_ma = 0\.225\n", "density_ma = \"0.225\"\n", text), "density_ma of a case at "
     "tt, 3.3 V is '0.225', not a finite number"),
    (lambda text: re.sub(r"density_ma = 0\.15\n", "", text), "no density_ma, and the summary gives none"),
    (lambda text: re.sub(r"^record_density_ma = .*\n", "", text, flags=re.M), "neither record_density_ma"),
    (lambda text: text.replace('touchstone = "gain_cell_tt_3v30_0p15ma.s2p"', "touchstone = 3"), "names no "
     "touchstone file"),
    (lambda text: re.sub(r"(touchstone = \"gain_cell_tt_3v30_0p15ma.s2p\"\n)drain_current_ma = \S+\n", r"\1", text),
     "0.15 mA per finger lacks drain_current_ma"),
    (lambda text: re.sub(r"(touchstone = \"gain_cell_tt_3v30_0p15ma.s2p\"\ndrain_current_ma = \S+\n)vg1_v = \S+",
                         r'\1vg1_v = "x"', text), "vg1_v is 'x', not a finite number"),
], ids=["toml", "no-cases", "density-text", "density-missing", "record-density-missing", "touchstone-not-text",
        "bias-missing", "bias-garbled"])
def test_garbled_summary_fails(tmp_path, change, message):
    folder = copied_set(tmp_path)
    path = folder / cell.SUMMARY
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(CellError, match=f"summary\\.toml: .*{message}"):
        cell.case_data(folder, "tt", VDD, None)


def test_missing_touchstone_fails(tmp_path):
    folder = copied_set(tmp_path)
    (folder / "gain_cell_tt_3v30_0p225ma.s2p").unlink()
    with pytest.raises(CellError, match=r"gain_cell_tt_3v30_0p225ma\.s2p: no such Touchstone file"):
        cell.case_data(folder, "tt", VDD, RECORD_DENSITY)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:20] + [lines[20].replace("e", "x", 1)] + lines[21:], "holds a value that is not a number"),
    (lambda lines: lines[:20] + [" ".join(lines[20].split()[:-1])] + lines[21:], "has 8 values, expected 9"),
    (lambda lines: [line for line in lines if not line.startswith("#")], "comes before the option line"),
], ids=["garbled", "field-missing", "no-option"])
def test_garbled_touchstone_fails(tmp_path, change, message):
    folder = copied_set(tmp_path)
    path = folder / "gain_cell_tt_3v30_0p15ma.s2p"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(CellError, match=f"gain_cell_tt_3v30_0p15ma\\.s2p: .*{message}"):
        cell.case_data(folder, "tt", VDD, FOURTH)


# SCHEMATIC SET
def test_schematic_set_gives_its_one_density():
    data = cell.case_data(SCHEMATIC_CASES, "tt", VDD)
    assert data.density_ma == RECORD_DENSITY
    assert data.sources == (SCHEMATIC_CASES / "gain_cell_tt_3v30.s2p",)
    _, s = cell.read_touchstone(data.sources[0])
    np.testing.assert_array_equal(data.y, cell.y_of_s(s))
    assert cell.case_data(SCHEMATIC_CASES, "tt", VDD, RECORD_DENSITY).density_ma == RECORD_DENSITY


@pytest.mark.parametrize("density", [FOURTH, RECORD_DENSITY * (1 + 1e-6)])
def test_schematic_set_refuses_another_density(density):
    with pytest.raises(CellError, match="holds 0.1875 mA per finger only, at tt, 3.3 V"):
        cell.case_data(SCHEMATIC_CASES, "tt", VDD, density)


# WRITING A SET
def test_write_starts_from_scratch(tmp_path):
    folder = tmp_path / "set"
    folder.mkdir()
    stale = folder / "gain_cell_ss_2v97_0p3ma.s2p"
    stale.write_text("left from an older set\n")
    kept = folder / "notes.txt"
    kept.write_text("not the generator's\n")
    synthetic_set(folder)
    assert not stale.exists()
    assert kept.exists()
    assert sorted(path.name for path in folder.glob("gain_cell_*.s2p")) == [
        f"gain_cell_tt_3v30_{cell.density_name(density)}.s2p" for density in DENSITIES]


# CASCODE NODE
@pytest.mark.parametrize("netlist, expected", [
    ("X1 mid__a_1t5 gate VSS VSS sg13_lv_nmos w=2.5u\nX2 D VG2 mid__a_1t7 VSS sg13_hv_nmos w=5u\n", "mid__a_1t7"),
    ("X2 mid__a_1t9 VG2 D__t1 VSS sg13_hv_nmos w=5u\nX3 D VG2 mid__a_1t7 VSS sg13_hv_nmos w=5u\n", "mid__a_1t9"),
    ("XM2[1] D VG2 mid VSS sg13_hv_nmos w=5u\n", "mid"),
], ids=["source", "drain-first", "schematic"])
def test_cascode_node_is_first_cascode_terminal_on_mid(netlist, expected):
    assert cell.cascode_node(netlist, "cell.spice") == expected


@pytest.mark.parametrize("netlist", [
    "X1 mid gate VSS VSS sg13_lv_nmos w=2.5u\n",
    "X2 D VG2 middle VSS sg13_hv_nmos w=5u\n",
    "X2 D VG2 mid_a VSS sg13_hv_nmos w=5u\n",
    "",
], ids=["no-cascode", "middle", "single-underscore", "empty"])
def test_cascode_node_not_found_fails(netlist):
    with pytest.raises(CellError, match="cell.spice: no sg13_hv_nmos .* so the cascode node is unknown"):
        cell.cascode_node(netlist, "cell.spice")


def test_both_netlists_give_a_cascode_node(design):
    assert cell.load_design(RECORD, NETLISTS).cascode_node == "mid"
    assert design.cascode_node.startswith("mid__")
    assert design.netlist == "extracted"
    assert design.densities() == pytest.approx([density * 1e-3 for density in DENSITIES], rel=1e-12)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(CellError, match=r"absent\.spice: no such netlist \(make build/extracted/gain_cell\.spice"):
        cell.load_design(RECORD, NETLISTS, "extracted", tmp_path / "absent.spice")


# The extracted set runs the extracted cell on the extracted replica.
def test_extracted_design_takes_the_extracted_replica(design):
    if not EXTRACTED_REPLICA.is_file():
        pytest.fail(f"{EXTRACTED_REPLICA} is missing; run make build/extracted/replica_bias.spice")
    assert design.replica_bias == EXTRACTED_REPLICA.read_text()
    assert design.replica_source == str(EXTRACTED_REPLICA)
    assert design.replica_fingers == 8
    assert cell.load_design(RECORD, NETLISTS).replica_bias == (NETLISTS / "replica_bias.spice").read_text()


def test_committed_extracted_summary_names_the_replica():
    data = cell.read_summary(CASES)
    assert (data["replica_netlist"], data["replica_fingers"]) == ("build/extracted/replica_bias.spice", 8)
    header = (CASES / cell.SUMMARY).read_text().splitlines()[0]
    assert "build/extracted/gain_cell.spice and build/extracted/replica_bias.spice" in header


def test_missing_extracted_replica_fails(tmp_path, capsys):
    with pytest.raises(CellError, match=r"absent\.spice: no such netlist \(make build/extracted/replica_bias\.spice"):
        cell.load_design(RECORD, NETLISTS, "extracted", EXTRACTED, tmp_path / "absent.spice")
    assert cli.main(["cell", "--extract", "--netlist", "extracted", "--extracted-netlist", str(EXTRACTED),
                     "--extracted-replica-netlist", str(tmp_path / "absent.spice"), "--cases", str(tmp_path / "set"),
                     "--work", str(tmp_path / "work")]) == 2
    assert "no such netlist (make build/extracted/replica_bias.spice" in capsys.readouterr().err
    assert not (tmp_path / "set").exists()


def test_replica_netlist_of_another_cell_fails(tmp_path):
    path = tmp_path / "replica_bias.spice"
    path.write_text(EXTRACTED.read_text())
    with pytest.raises(CellError, match=r"replica_bias\.spice: holds no \.subckt replica_bias VG2 VG1 VSS"):
        cell.load_design(RECORD, NETLISTS, "extracted", EXTRACTED, path)


# WORKERS
def test_workers_at_most_the_cores():
    cores = cell.default_jobs(10_000)
    assert 1 <= cores == cell.default_jobs(cores + 1)
    assert cell.default_jobs(1) == 1


def test_zero_workers_refused(design, tmp_path):
    with pytest.raises(CellError, match="jobs 0: must be 1 or more"):
        cell.extract(KIT, design, tmp_path / "work", jobs=0)
    assert not (tmp_path / "work").exists()


# COMMAND LINE
def table_row(output: str, ghz: int) -> list[float]:
    rows = [line.split() for line in output.splitlines() if line.split()[:1] == [str(ghz)]]
    assert len(rows) == 1
    return [float(value) for value in rows[0]]


@pytest.mark.parametrize("arguments", [["--netlist", "extracted"], ["--cases", str(CASES)]], ids=["netlist", "cases"])
def test_command_prints_at_density(capsys, monkeypatch, arguments):
    monkeypatch.chdir(ROOT)
    assert cli.main(["cell", "--corner", "tt", "--vdd", "3.3", "--density", "0.21", *arguments]) == 0
    output = capsys.readouterr().out
    data = cell.case_data(CASES, "tt", VDD, FOURTH)
    assert "0.21 mA per finger" in output.splitlines()[0]
    assert f"drain current   {data.bias['drain_current_ma']:8.3f} mA" in output
    values = cell.small_signal(data.frequency, data.y)
    k = cell.index_of(data.frequency, 7)
    row = table_row(output, 7)
    assert row[6] == pytest.approx(abs(values["gm"][k]) * 1e3, abs=0.01)
    assert row[1] == pytest.approx(values["cgs"][k] * 1e15, abs=0.1)
    for density in DENSITIES:
        assert f"gain_cell_tt_3v30_{cell.density_name(density)}.s2p" in output


def test_command_refuses_density_on_schematic_set(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["cell", "--corner", "tt", "--vdd", "3.3", "--density", "0.21"]) == 2
    assert "holds 0.1875 mA per finger only" in capsys.readouterr().err
    assert cli.main(["cell", "--corner", "tt", "--vdd", "3.3", "--density", "0.1875"]) == 0


@pytest.mark.parametrize("arguments, message", [
    (["--extract", "--netlist", "extracted", "--density", "0.2"], "takes no --density"),
    (["--corner", "tt", "--vdd", "3.3", "--netlist", "extracted", "--density", "0.3"], "outside 0.15 to 0.225"),
], ids=["extract-and-density", "outside"])
def test_command_refuses(capsys, arguments, message):
    assert cli.main(["cell", *arguments]) == 2
    assert message in capsys.readouterr().err
