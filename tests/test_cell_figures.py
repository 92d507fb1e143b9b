import importlib.util
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cell
from leopard_ladder.cell import CellError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cell_figures", ROOT / "tools" / "cell_figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

TT = cell.corner("tt")
DENSITY_MA = 0.1875

# WIRING AT 1 MOHM
NETLIST = """.subckt gain_cell G D VG2 VSS
Rw0 G G__label0xt0 2.06504
Rw1 D D__label1xn0 0.103099
Rw2 VG2__label2xn0 VG2__label2xn7 0.5
C0 D__label1xn0 VG2__label2xn0 1f
.ends
"""


def resistor_values(netlist: str) -> dict[str, str]:
    return {line.split()[0]: line.split()[3] for line in netlist.splitlines() if line.startswith("Rw")}


@pytest.mark.parametrize("net, expected", [
    ("VG2", {"Rw0": "2.06504", "Rw1": "0.103099", "Rw2": "1m"}),
    ("D", {"Rw0": "2.06504", "Rw1": "1m", "Rw2": "0.5"}),
    (None, {"Rw0": "1m", "Rw1": "1m", "Rw2": "1m"}),
])
def test_wires_of_one_net_at_one_milliohm(net, expected):
    changed = figures.wires_at_one_milliohm(NETLIST, net)
    assert resistor_values(changed) == expected
    assert "C0 D__label1xn0 VG2__label2xn0 1f" in changed


# A net named by the start of another's name has no wiring of its own
@pytest.mark.parametrize("net", ["VSS", "VG"])
def test_net_without_wiring_fails(net):
    with pytest.raises(SystemExit, match=f"no wiring resistor on {net}"):
        figures.wires_at_one_milliohm(NETLIST, net)


def test_netlist_without_wiring_fails():
    with pytest.raises(SystemExit, match="no wiring resistor Rw"):
        figures.wires_at_one_milliohm(NETLIST.replace("Rw", "Rx"))


# LEAST RE Y22 OVER A SET
def write_set(folder: Path, least_siemens: dict[float, tuple[float, float]]) -> Path:
    """A set with one case per density, whose Re Y22 rises over the sweep from 1 mS except for a dip
    to the given value at the given frequency (GHz)."""
    design = cell.Design("", "", 80, 8, DENSITY_MA * 1e-3, DENSITY_MA * 1e-3, "mid", "extracted", "synthetic record",
                         "synthetic.spice", "synthetic_replica.spice")
    frequency = cell.grid()
    identity = np.eye(2)
    cases = []
    for density_ma, (value, ghz) in least_siemens.items():
        conductance = 1e-3 + 1e-3 * frequency / frequency[-1]
        conductance[cell.index_of(frequency, ghz)] = value
        y = np.zeros((frequency.size, 2, 2), dtype=complex)
        y[:, 0, 0] = 4e-3 + 2j * np.pi * frequency * 400e-15
        y[:, 1, 0] = 80e-3
        y[:, 0, 1] = -2j * np.pi * frequency * 9e-15
        y[:, 1, 1] = conductance + 2j * np.pi * frequency * 300e-15
        z = y * cell.REFERENCE_OHM
        s = np.linalg.solve(identity + z, identity - z)
        bias = {"drain_current": 80 * density_ma * 1e-3, "vg1": 0.75, "vg2": 2.0, "cascode_node": 0.78}
        cases.append(cell.Case(TT, 3.3, frequency, s, bias, density_ma * 1e-3))
    cell.write(cases, design, folder)
    return folder


@pytest.mark.parametrize("first, second, expected", [
    (0.2e-3, 0.3e-3, "gain_cell_tt_3v30_0p15ma.s2p"),
    (0.3e-3, 0.2e-3, "gain_cell_tt_3v30_0p225ma.s2p"),
])
def test_least_output_conductance_of_either_case(tmp_path, first, second, expected):
    folder = write_set(tmp_path / "set", {0.15: (first, 5.0), 0.225: (second, 9.0)})
    value, ghz, name, negative, count = figures.least_output_conductance(folder)
    assert name == expected
    assert value == pytest.approx(0.2, rel=1e-9)
    assert ghz == pytest.approx(5.0 if first < second else 9.0)
    assert (negative, count) == (0, 2)


@pytest.mark.parametrize("value, negative", [(-1e-7, 1), (1e-7, 0)])
def test_negative_point_counted_just_below_zero(tmp_path, value, negative):
    folder = write_set(tmp_path / "set", {0.15: (value, 7.0), 0.225: (0.5e-3, 7.0)})
    assert figures.least_output_conductance(folder)[3:] == (negative, 2)


def test_missing_touchstone_file_fails(tmp_path):
    folder = write_set(tmp_path / "set", {0.15: (0.2e-3, 5.0), 0.225: (0.3e-3, 9.0)})
    (folder / "gain_cell_tt_3v30_0p225ma.s2p").unlink()
    with pytest.raises(CellError, match="no such Touchstone file"):
        figures.least_output_conductance(folder)


def test_garbled_touchstone_file_fails(tmp_path):
    folder = write_set(tmp_path / "set", {0.15: (0.2e-3, 5.0), 0.225: (0.3e-3, 9.0)})
    path = folder / "gain_cell_tt_3v30_0p15ma.s2p"
    lines = path.read_text().splitlines()
    row = next(k for k, line in enumerate(lines) if line[:1].isdigit())
    lines[row] = lines[row].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CellError, match="not a number"):
        figures.least_output_conductance(folder)


# SUMMARY FIGURES
def summary(*entries: dict) -> dict:
    return {"fingers": 80, "record_density_ma": DENSITY_MA, "case": list(entries)}


def entry(drain_current_ma: float, density_ma: float = DENSITY_MA, gm: float = 75.0, corner: str = "tt") -> dict:
    return {"drain_current_ma": drain_current_ma, "density_ma": density_ma, "gm_7ghz_ms": gm, "corner": corner,
            "vdd_v": 3.3}


@pytest.mark.parametrize("order", [1, -1])
def test_drain_current_spread_in_either_order(order):
    entries = [entry(15.0 * 0.98), entry(12.0 * 1.01, density_ma=0.15)][::order]
    low, high = figures.drain_current_spread(summary(*entries))
    assert low == pytest.approx(-0.02)
    assert high == pytest.approx(0.01)


def test_drain_current_missing_fails():
    broken = entry(15.0)
    del broken["drain_current_ma"]
    with pytest.raises(KeyError):
        figures.drain_current_spread(summary(entry(15.0), broken))


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_gm_at_record_density_in_either_order(order):
    entries = [entry(15.0, gm=73.3, corner="ss"), entry(15.0, gm=76.1), entry(12.0, density_ma=0.15, gm=60.0)]
    assert figures.lowest_gm_at_record_density(summary(*entries[::order]))["corner"] == "ss"


def test_no_case_at_record_density_fails():
    with pytest.raises(SystemExit, match="no case at the record's density"):
        figures.lowest_gm_at_record_density(summary(entry(12.0, density_ma=0.15)))
