"""Prints the figures of the Spiral model note's section on the coils' ladders."""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from leopard_ladder import cell, linefile, linereport, network, record, spiral, stack, winding

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "sizing" / "twa.record.toml"
STACK = ROOT / "sizing" / "stack.toml"
CASES = {"pi section": ROOT / "tests" / "cases" / "amplifier_touchstone_cell_pi.toml",
         "ladder": ROOT / "tests" / "cases" / "amplifier_touchstone_cell.toml"}
CELL_SETS = {"schematic": ROOT / "tests" / "cases" / "cell", "extracted": ROOT / "tests" / "cases" / "cell_extracted"}
SIDEWALLS = (0.0, 1.0, 2.0)
OWN_NETLISTS = {"line": ROOT / "build" / "own_extract" / "line_spiral.spice",
                "feed": ROOT / "build" / "own_extract" / "feed_spiral.spice"}
MAGIC_NOTE = re.compile(r"^\* Magic's flat extraction of the drawn view: ([0-9.]+) fF from the coil to VSS", re.M)


def series_resonance(impedance) -> tuple[float, float]:
    """GHz and ohm of the lowest abs(Z) from 10 to 20 GHz, on a 50 MHz grid."""
    grid = np.arange(10e9, 20e9 + 1, 50e6)
    magnitude = np.abs(impedance(grid))
    k = int(np.argmin(magnitude))
    return grid[k] / 1e9, magnitude[k]


def coil_table() -> None:
    layers = stack.load(str(STACK))
    sizing_record = record.load(RECORD)
    print("# each coil with LB grounded, at typical metal: self-resonance, Z at 8 and 16 GHz, lowest abs(Z) "
          "from 10 to 20 GHz")
    for key in ("line", "feed"):
        model = spiral.model(spiral.Coil.from_record(sizing_record, key), layers)
        end = model.ends()[0]
        rows = {"pi section": lambda f, m=model, e=end: m.impedance(f, end=e),
                "ladder": winding.ladder(model, layers).impedance}
        resonances = {"pi section": model.self_resonance(end=end), "ladder": None}
        for sidewall in SIDEWALLS:
            segmented = winding.segmented(model, layers, sidewall=sidewall)
            rows[f"segmented, side walls x{sidewall:g}"] = segmented.impedance
            resonances[f"segmented, side walls x{sidewall:g}"] = segmented.self_resonance()
        resonances["ladder"] = winding.ladder(model, layers).self_resonance()
        print(f"{key}: {model.coil.turns} turns, {model.coil.width_um:g} um wide, {model.coil.outer_um:g} um outer, "
              f"shield {model.oxide_shield * 1e15:.1f} fF")
        for name, impedance in rows.items():
            at_one, at_eight, at_sixteen = impedance(np.array([1e9, 8e9, 16e9]))
            low_ghz, low_ohm = series_resonance(impedance)
            print(f"  {name:<26} srf {resonances[name] / 1e9:6.2f} GHz  Z(1) {at_one.real:7.2f}{at_one.imag:+8.2f}j"
                  f"  Z(8) {at_eight.real:7.1f}{at_eight.imag:+8.1f}j  Z(16) {at_sixteen.real:7.1f}"
                  f"{at_sixteen.imag:+8.1f}j  lowest {low_ohm:6.1f} ohm at {low_ghz:.2f} GHz")


# The coil benches' figures from each ladder with its capacitance to the
# shield scaled to Magic's total, as the own extracted netlist holds it
def extracted_table() -> None:
    layers = stack.load(str(STACK))
    sizing_record = record.load(RECORD)
    band = np.linspace(1e9, 8e9, 141)
    points = np.array([1e9, 5e9, 7e9])
    print("\n# the benches' figures from the ladders with Magic's capacitance to the shield")
    for key, netlist in OWN_NETLISTS.items():
        if not netlist.is_file():
            raise SystemExit(f"{netlist} is missing; run make")
        noted = MAGIC_NOTE.findall(netlist.read_text())
        if len(noted) != 1:
            raise SystemExit(f"{netlist} has not one note of Magic's capacitance")
        ladder = winding.ladder(spiral.model(spiral.Coil.from_record(sizing_record, key), layers), layers)
        ladder = replace(ladder, shield=ladder.shield * float(noted[0]) * 1e-15 / ladder.shield.sum())
        print(f"{key}: Magic's {float(noted[0]):.2f} fF")
        for corner in spiral.CORNERS:
            admittance = ladder.admittance(points, corner)
            series = -1 / admittance[:, 0, 1]
            at_five = 1 / admittance[1, 0, 0]
            print(f"  {corner:<8} L(1) {series[0].imag / (2 * np.pi * 1e9) * 1e9:.4f} nH"
                  f"  R(1) {series[0].real:.4f} ohm  Q(1) {series[0].imag / series[0].real:.3f}"
                  f"  L(5) {series[1].imag / (2 * np.pi * 5e9) * 1e9:.4f} nH  R(7) {series[2].real:.4f} ohm"
                  f"  Q(5), far end grounded {at_five.imag / at_five.real:.3f}"
                  f"  srf {ladder.self_resonance(corner) / 1e9:.4f} GHz"
                  f"  lowest abs(Z), 1 to 8 GHz {np.abs(ladder.impedance(band, corner)).min():.3f} ohm"
                  f"  R(DC) {ladder.resistance(corner).sum():.4f} ohm")


def network_table() -> None:
    print("\n# S22 at 8 GHz and the worst S22 from 1 to 8 GHz of the four-stage case, every corner and supply")
    for label, folder in CELL_SETS.items():
        for name, path in CASES.items():
            line = linefile.load(path)
            index = int(np.argmin(np.abs(line.frequency - 8e9)))
            texts = []
            for entry in cell.CORNERS:
                for vdd in cell.SUPPLIES_V:
                    data = cell.case_data(folder, entry.name, vdd)
                    y = linefile.interpolated_y(np.asarray(data.frequency, dtype=float), np.asarray(data.y),
                                                line.frequency, "--cells", f"{entry.name} {vdd:g} V")
                    _, _, _, solution = linereport._solve(line, path, None, network.Cell(y, None), entry.name)
                    s22 = 20 * np.log10(np.abs(solution.s[:, 1, 1]))
                    band = (line.frequency >= 1e9) & (line.frequency <= 8e9)
                    texts.append(f"{entry.name} {vdd:g} V {s22[index]:.2f} / {s22[band].max():.2f}")
            print(f"{label} cell, {name}: " + ", ".join(texts))


def main() -> None:
    coil_table()
    extracted_table()
    network_table()


if __name__ == "__main__":
    sys.exit(main())
