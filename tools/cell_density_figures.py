import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The comparisons are the density test's own functions, so that each figure
# printed is the one the test holds.
sys.path.insert(0, str(ROOT / "tests"))

from leopard_ladder import cell  # noqa: E402
import test_cell_density as density_test  # noqa: E402


def timed_run(design: cell.Design, folder: Path) -> tuple[cell.Case, float]:
    start = time.perf_counter()
    case = cell.run_case(density_test.KIT, density_test.TT, density_test.VDD, design, folder)
    return case, time.perf_counter() - start


def show(label: str, errors: dict[str, float]) -> None:
    worst = max(errors, key=errors.get)
    least = min(errors, key=errors.get)
    missed = len(density_test.misses(errors, density_test.INTERPOLATION_BOUND))
    print(f"{label}: largest {errors[worst]:.2e} ({worst}), smallest {errors[least]:.2e} ({least}), "
          f"{missed} of {len(errors)} past {density_test.INTERPOLATION_BOUND:g}")


def main() -> None:
    if not density_test.EXTRACTED.is_file():
        raise SystemExit(f"{density_test.EXTRACTED} is missing; run make build/extracted/gain_cell.spice")
    work = Path(tempfile.mkdtemp(prefix="cell_density_figures_"))
    extracted = cell.load_design(density_test.RECORD, density_test.NETLISTS, "extracted", density_test.EXTRACTED,
                                 density_test.EXTRACTED_REPLICA)
    schematic = cell.load_design(density_test.RECORD, density_test.NETLISTS)

    # One run at a time, so that the times are those of a run alone
    fourth, fourth_s = timed_run(extracted.at_density(density_test.FOURTH * 1e-3), work / "fourth")
    _, extracted_s = timed_run(extracted, work / "extracted")
    _, schematic_s = timed_run(schematic, work / "schematic")

    print(f"# tests/test_cell_density.py at tt, 3.3 V and {density_test.FOURTH} mA per finger, "
          f"from {density_test.CASES.relative_to(ROOT)}")
    print(f"cascode node of the extracted netlist: {extracted.cascode_node}")
    data = cell.case_data(density_test.CASES, "tt", density_test.VDD, density_test.FOURTH)
    errors = density_test.entry_errors(data.frequency, data.y, fourth)
    show("quadratic through 0.15, 0.1875 and 0.225 mA", errors)
    for name in density_test.ENTRIES:
        print(f"  {name} at 1, 7 and 12 GHz: "
              + ", ".join(f"{errors[f'{name} at {ghz} GHz']:.2e}" for ghz in density_test.CHECK_GHZ))
    for rule, y in density_test.wrong_interpolations(density_test.CASES).items():
        show(rule, density_test.entry_errors(cell.grid(), y, fourth))
    low, record, high = (cell.case_data(density_test.CASES, "tt", density_test.VDD, density).y
                         for density in density_test.DENSITIES)
    upper = record + (high - record) * (density_test.FOURTH - 0.1875) / (0.225 - 0.1875)
    show("line through the upper two", density_test.entry_errors(cell.grid(), upper, fourth))
    current = fourth.bias["drain_current"] * 1e3
    print(f"drain current: run {current:.4f} mA, quadratic {data.bias['drain_current_ma']:.4f} mA "
          f"({data.bias['drain_current_ma'] / current - 1:+.2e})")

    print("\n# time of one ngspice run of the cell bench at tt and 3.3 V, alone, wall clock")
    print(f"extracted netlist at 0.21 mA: {fourth_s:.2f} s, at 0.1875 mA: {extracted_s:.2f} s")
    print(f"schematic netlist at 0.1875 mA: {schematic_s:.2f} s")
    print(f"\nruns in {work}")


if __name__ == "__main__":
    main()
