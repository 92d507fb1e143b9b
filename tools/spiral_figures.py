import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The first cut's coil is drawn and extracted by the spiral model test's own
# helper, in the folders that make gives the built coil.
sys.path.insert(0, str(ROOT / "tests"))

import numpy as np  # noqa: E402

from leopard_ladder import cell, coil_check, ngspice, record, sizing, spiral, stack  # noqa: E402
import test_spiral_model as spiral_test  # noqa: E402

KIT = cell.default_kit()
STACK = ROOT / "sizing" / "stack.toml"
MODEL_FILE = ROOT / "models" / "spiral.lib"
BENCH = ROOT / "benches" / "spiral_sp.sp"
BUILT = ROOT / "build" / "own_extract" / "line_spiral.spice"
COILS = {"first cut": ROOT / "tests" / "cases" / "record_line_110.toml",
         "sized coil": ROOT / "sizing" / "twa.record.toml"}
CORNERS = ("tt", "ss", "ff")


# PYTHON MODEL AT TYPICAL METAL
def model_table() -> None:
    layers = stack.load(str(STACK))
    print("# Python model at typical metal")
    for label, path in COILS.items():
        coil = spiral.Coil.from_record(record.load(path))
        model = spiral.model(coil, layers)
        shield_end = model.ends()[0]
        print(f"{label}: {coil.width_um:g} / {coil.space_um:g} / {coil.outer_um:g} um")
        print(f"  L modified Wheeler {model.inductance * 1e9:.4f} nH, current sheet {model.inductance_sheet * 1e9:.4f} nH")
        print(f"  R at DC {model.dc_resistance():.4f} ohm, series branch R at 7 GHz {model.series(7e9)[0].real:.4f} ohm")
        print(f"  Q at 5 GHz with the shield end {model.quality(5e9, end=shield_end)[0]:.3f}")
        print(f"  C to the shield {model.oxide_shield * 1e15:.2f} fF, across the coil {model.crossing * 1e15:.3f} fF")


# FEED
# The tool's figures for the record's feed, beside which the feed bench's
# are put. The model file puts its formula's crossing capacitance across
# the coil, so the series branch is given with that one too.
def feed_table() -> None:
    layers = stack.load(str(STACK))
    sizes = record.load(COILS["sized coil"])
    coil = spiral.Coil.from_record(sizes, "feed")
    model = spiral.model(coil, layers)
    end = model.ends()[0]
    band = np.linspace(1e9, 8e9, 141)
    n, w, p = coil.turns, coil.width_um, coil.pitch_um
    formula = w * p * ((n - 1) + (n - 1) ** 2 // 4)
    crossing = model.crossing * formula / model.path.crossing_um2
    print(f"\n# Python model of the feed, {n} turns, {w:g} / {coil.space_um:g} / {coil.outer_um:g} um")
    print(f"  L modified Wheeler {model.inductance * 1e9:.4f} nH, current sheet {model.inductance_sheet * 1e9:.4f} nH")
    print("  R at DC " + ", ".join(f"{corner} {model.dc_resistance(corner):.4f}" for corner in spiral.CORNERS) + " ohm")
    print(f"  C to the shield {model.oxide_shield * 1e15:.2f} fF, across the coil {model.crossing * 1e15:.3f} fF "
          f"drawn ({model.path.crossing_um2:.0f} um^2), {crossing * 1e15:.3f} fF in the model file ({formula:.0f} um^2)")
    for frequency in (1e9, 5e9):
        z = 1 / (1 / model.series(frequency)[0] + 2j * np.pi * frequency * crossing)
        print(f"  series branch at {frequency / 1e9:g} GHz with the file's crossing: L {z.imag / (2 * np.pi * frequency) * 1e9:.4f} nH, "
              f"R {z.real:.4f} ohm, Q {z.imag / z.real:.3f}")
    print(f"  self-resonance with the shield end {model.self_resonance(end=end) / 1e9:.4f} GHz, lowest abs(Z) from 1 to "
          f"8 GHz {np.abs(sizing.feed_impedance(model, band)).min():.3f} ohm")
    built = ROOT / "build" / "gds" / "feed_spiral.gds"
    if built.is_file():
        counted = coil_check.resistance(built, sizes, "feed_spiral", "feed")
        print(f"  drawn path {counted.ohms:.4f} ohm with {counted.lead_squares:.2f} squares of leads "
              f"({counted.ohms - counted.lead_squares * coil_check.TOP_METAL2_OHM_PER_SQUARE:.4f} ohm without), "
              f"against the model's {model.dc_resistance():.4f} ohm")


# BENCH ON THE EXTRACTED COILS
def bench_deck(netlist: str, corner: str, model_file: Path) -> str:
    entry = cell.corner(corner)
    header = [f".lib {KIT.models / library} {getattr(entry, kind)}" for library, kind in cell.LIBRARIES]
    return "\n".join([f"* spiral_sp at {corner}, 27 C", *header, ".temp 27", f".include {model_file}",
                      netlist.strip(), BENCH.read_text()])


def bench(label: str, netlist: Path, work: Path, model_file: Path = MODEL_FILE) -> None:
    text = netlist.read_text()
    shield = [float(value) for value in re.findall(r"^\* Magic.s flat extraction of the drawn view: ([0-9.]+) fF from the coil to VSS", text, re.M)]
    device = re.search(r"^X\S+ LA LB VSS inductor2 (.+)$", text, re.M)
    if len(shield) != 1 or device is None:
        raise SystemExit(f"{netlist}: no inductor2 from LA to LB or not one note of Magic's capacitance to VSS")
    print(f"{label}: {device.group(1)}, Magic's capacitance to VSS {shield[0]:.2f} fF, at the ladder's nodes")
    for corner in CORNERS:
        output = ngspice.run(bench_deck(text, corner, model_file), work / f"{label.replace(' ', '_')}_{corner}", timeout_s=120,
                             spiceinit=KIT.spiceinit, pdk=KIT.name, pdk_root=KIT.root).output
        figures = dict(re.findall(r"^(l_1ghz_nh|r_1ghz_ohm|r_7ghz_ohm|q_5ghz) = ([-0-9.eE+]+)$", output, re.M))
        if len(figures) != 4:
            raise SystemExit(f"{label} at {corner}: the bench gave {sorted(figures)}\n{output[-2000:]}")
        print(f"  {corner} " + " ".join(f"{name}={float(value):.6g}" for name, value in figures.items()))


def main() -> None:
    model_table()
    feed_table()
    if not BUILT.is_file():
        raise SystemExit(f"{BUILT} is missing; run make")
    work = Path(tempfile.mkdtemp(prefix="spiral_figures_"))
    print("\n# benches/spiral_sp.sp on the coil and Magic's capacitance to the shield")
    bench("sized coil", BUILT, work)
    drawn = work / "first_cut"
    drawn.mkdir()
    # the first cut's coil is not the record's, so its ladder is in a model file of its own
    bench("first cut", spiral_test.extract_first_cut(drawn), work, drawn / "model" / "spiral.lib")
    print(f"\nruns in {work}")


if __name__ == "__main__":
    main()
