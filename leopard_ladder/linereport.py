"""The text that `leopard-ladder line` prints."""

from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np

from . import bands, linefile, network
from .bands import UNILATERAL_DB, unilateral_points
from .amplifier import TIE_DB, feed_split, stage_gain, stage_sweep
from .section import SectionError, loss_terms, propagate


def _figure(name: str, gate, drain, index: int) -> float:
    if name == "alpha_ratio":
        return gate.alpha[index] / drain.alpha[index] - 1
    return gate.beta[index] / drain.beta[index] - 1


def report(path, split: bool = False) -> str:
    line = linefile.load(path)
    gate = propagate(line.gate, line.frequency)
    drain = propagate(line.drain, line.frequency)
    gain = None
    if line.transconductance is not None:
        gain = stage_gain(line.gate, line.drain, line.transconductance, line.stages, line.frequency)

    # TABLE
    columns = ["f_ghz", "alpha_g_np", "beta_g_rad", "alpha_d_np", "beta_d_rad", "zt_g_ohm", "zt_d_ohm"]
    rows = [line.frequency / 1e9, gate.alpha, gate.beta, drain.alpha, drain.beta,
            np.abs(gate.image_t), np.abs(drain.image_t)]
    if split:
        columns += ["alpha_g_series", "alpha_g_shunt", "alpha_d_series", "alpha_d_shunt"]
        rows += [*loss_terms(gate), *loss_terms(drain)]
    if gain is not None:
        columns.append(f"gain_{line.stages}_db")
        rows.append(gain.gain_db)

    out = []
    if line.title:
        out.append(f"# {line.title}")
    out.append("# alpha in Np and beta in rad per section, |Z_T| at the ports; image-terminated lines")
    out.append("  ".join(f"{name:>14}" for name in columns))
    for index in range(line.frequency.size):
        out.append("  ".join(f"{row[index]:14.6g}" for row in rows))

    # PUBLISHED STATEMENTS
    if any(statement.figure in linefile.LINE_FIGURES for statement in line.statements):
        out.append("")
        out.append("# published statements, printed for reading only (not a check)")
    for number, statement in enumerate(line.statements):
        if statement.figure not in linefile.LINE_FIGURES:
            continue
        matches = np.flatnonzero(np.isclose(line.frequency, statement.frequency, rtol=0, atol=1.0))
        if matches.size == 0:
            raise SectionError(
                f"published.statement[{number}].frequency_ghz: {statement.frequency / 1e9:g} GHz is not a point of the sweep")
        model = _figure(statement.figure, gate, drain, int(matches[0]))
        out.append(f"{statement.source}: \"{statement.text}\"")
        out.append(f"  {linefile.FIGURES[statement.figure]} at {statement.frequency / 1e9:g} GHz: "
                   f"model {model:+.3f}, published {statement.value:+.3f}")
    return "\n".join(out) + "\n"


# STAGE COUNT
def _ladder(line, path):
    if line.ladder is None:
        raise SectionError(f"{path}: network: missing key, and the command needs the [network] table")
    return line.ladder


def highest_with_at_least(frequency: np.ndarray, optimum: np.ndarray, stages: int) -> float | None:
    """Hz, the last point of the run from the lowest frequency in which the optimum is at least ``stages``."""
    below = np.flatnonzero(optimum < stages)
    if below.size == 0:
        return float(frequency[-1])
    if below[0] == 0:
        return None
    return float(frequency[below[0] - 1])


def _runs(frequency: np.ndarray, chosen: np.ndarray) -> list[tuple[float, float]]:
    """The first and last frequency of each run of chosen points."""
    runs = []
    start = None
    for index, flag in enumerate(chosen):
        if flag and start is None:
            start = index
        if start is not None and (not flag or index == chosen.size - 1):
            end = index if flag else index - 1
            runs.append((float(frequency[start]), float(frequency[end])))
            start = None
    return runs


def stages_report(path, most: int = 10, plot: str | None = None) -> str:
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise SectionError(f"--most: {most!r} is not a whole number of at least 1")
    line = linefile.load(path)
    sweep = stage_sweep(_ladder(line, path), range(1, most + 1), line.frequency)

    out = []
    if line.title:
        out.append(f"# {line.title}")
    out.append("# gain in dB from the closed form of N stages, weighted by (1 - |S11|^2)(1 - |S22|^2) of the")
    out.append(f"# network of N stages; the best N at each point, gains within {TIE_DB} dB of it going to fewer stages")
    out.append("  ".join([f"{'f_ghz':>8}", *(f"{f'n{count}_db':>8}" for count in sweep.counts), f"{'best':>5}"]))
    for index, frequency in enumerate(sweep.frequency):
        gains = (f"{value:8.3f}" for value in sweep.weighted_db[:, index])
        out.append("  ".join([f"{frequency / 1e9:8.4g}", *gains, f"{sweep.optimum[index]:5d}"]))

    at_top = sweep.optimum == sweep.counts[-1]
    if most > 1 and at_top.any():
        spans = ", ".join(f"{low / 1e9:g} to {high / 1e9:g} GHz" if low != high else f"{low / 1e9:g} GHz"
                          for low, high in _runs(sweep.frequency, at_top))
        out.append(f"# best = {sweep.counts[-1]} at {spans} is the top of the range searched (--most "
                   f"{sweep.counts[-1]}), so more stages may be better there")

    ladder = line.ladder
    for count in sweep.counts:
        missing = ladder.left_out(count)
        if missing:
            names = ", ".join(f"{item.first}-{item.second}" for item in missing)
            out.append(f"# at {count} stages the couplings {names} are left out, because those coils are not there")

    statements = [item for item in line.statements if item.figure == "optimum_at_least"]
    if statements:
        out.append("")
        out.append("# published statements, printed for reading only (not a check)")
    for number, statement in enumerate(statements):
        stages = int(statement.value)
        if stages != statement.value or stages < 1:
            raise SectionError(f"published.statement: optimum_at_least needs a whole number of stages, not {statement.value}")
        model = highest_with_at_least(sweep.frequency, sweep.optimum, stages)
        model_text = "at no point" if model is None else f"up to {model / 1e9:g} GHz"
        out.append(f"{statement.source}: \"{statement.text}\"")
        out.append(f"  {stages} or more stages best: model {model_text}, published up to "
                   f"{statement.frequency / 1e9:g} GHz")

    if plot is not None:
        _plot(sweep, line.title, plot)
        out.append(f"# plot written to {plot}")
    return "\n".join(out) + "\n"


def _plot(sweep, title: str, path: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (gains, best) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6), height_ratios=(3, 1))
    frequency = sweep.frequency / 1e9
    for count, row in zip(sweep.counts, sweep.weighted_db):
        gains.plot(frequency, row, label=f"N = {count}")
    gains.set_ylabel("weighted gain (dB)")
    gains.legend(ncol=2, fontsize="small")
    gains.grid(True)
    gains.set_title(title or "weighted gain against stage count", fontsize="small")
    best.step(frequency, sweep.optimum, where="mid")
    best.set_ylabel("best N")
    best.set_xlabel("frequency (GHz)")
    best.grid(True)
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    finally:
        pyplot.close(figure)


# NETWORK
def _unilateral_bounds(s: np.ndarray, unilateral: np.ndarray) -> list[str]:
    """K as a bound where S12 is below the unilateral bound, as printed in the table."""
    limits, signs = bands.k_bounds(s, unilateral)
    return [("" if not flag else "undefined" if not np.isfinite(limit) else f"{sign}{limit:.3g}")
            for flag, limit, sign in zip(unilateral, limits, signs)]


def _solve(line, path, stages: int | None, cell=None, corner: str | None = None):
    """The amplifier of the line file, with ``cell`` in place of its own and the network's values at
    ``corner`` where given."""
    ladder = _ladder(line, path)
    if corner is not None:
        ladder = ladder.at_corner(corner)
    if cell is not None:
        ladder = replace(ladder, cell=cell)
    count = stages if stages is not None else line.stages
    amplifier = ladder.amplifier(count)
    return ladder, count, amplifier, network.solve(amplifier, line.frequency)


def band_lines(found) -> list[str]:
    """The figures of the specification's bands as comment lines under the table."""
    out = ["# worst point of each band of the specification, over the sweep's points in it"]
    out.append(f"# {'figure':<34} {'value':>11} {'at_ghz':>7}  {'limit':<19} sweep points in the band")
    for band, figure in zip(bands.BANDS, found):
        if figure is None:
            out.append(f"# {band.text:<34} {'none':>11} {'':>7}  {band.limit_text:<19} no point of the sweep")
            continue
        out.append(f"# {figure.band.text:<34} {figure.value_text:>11} {figure.frequency / 1e9:7.4g}  "
                   f"{figure.band.limit_text:<19} {figure.points} from {figure.first / 1e9:g} to "
                   f"{figure.last / 1e9:g} GHz")
    return out


def network_report(path, touchstone: str | None = None, stages: int | None = None) -> str:
    line = linefile.load(path)
    ladder, count, amplifier, solution = _solve(line, path, stages)
    z_dc, z_load = network.feed_impedances(amplifier, line.frequency)
    split = feed_split(z_dc, z_load)
    s = solution.s
    unilateral = unilateral_points(s)
    found = bands.figures(line.frequency, s, solution.k, solution.delta, partial=True)

    def db(value):
        with np.errstate(divide="ignore"):
            return 20 * np.log10(np.abs(value))

    out = []
    if line.title:
        out.append(f"# {line.title}")
    out.append(f"# network of {count} stages, ports of {ladder.parts['reference']:g} ohm; "
               "load share is the real power at the output node that goes to the load")
    columns = ["f_ghz", "s11_db", "s21_db", "s12_db", "s22_db", "k", "delta", "load_share"]
    rows = [line.frequency / 1e9, db(s[:, 0, 0]), db(s[:, 1, 0]), db(s[:, 0, 1]), db(s[:, 1, 1]),
            solution.k, solution.delta, split.load_fraction]
    out.append("  ".join(f"{name:>10}" for name in columns))
    bounds = _unilateral_bounds(s, unilateral)
    for index in range(line.frequency.size):
        texts = [f"{row[index]:10.4g}" for row in rows]
        if unilateral[index]:
            texts[3] = f"{'<' + format(UNILATERAL_DB, 'g'):>10}"
            texts[5] = f"{bounds[index]:>10}"
        out.append("  ".join(texts))
    if unilateral.any():
        out.append(f"# S12 below {UNILATERAL_DB:g} dB is rounding noise of a unilateral network, so S12 is printed "
                   "as that bound and K as the bound that follows from it")
    missing = ladder.left_out(count)
    if missing:
        names = ", ".join(f"{item.first}-{item.second}" for item in missing)
        out.append(f"# the couplings {names} are left out, because those coils are not there")
    out += band_lines(found)
    if touchstone is not None:
        solution.network.write_touchstone(touchstone)
        out.append(f"# Touchstone written to {touchstone}")
    return "\n".join(out) + "\n"


# EVERY CORNER AND SUPPLY
def case_figures(line, path, folder, stages: int | None = None) -> tuple[dict, object, int]:
    """The figures of each corner and supply in ``folder``, each case's cell in place of the file's
    Touchstone file and the network at the case's corner, with the ladder and the stage count."""
    from . import cell as cell_module

    if line.touchstone is None:
        raise SectionError(f"{path}: cell.touchstone: missing key, and --cells puts each case's cell in place "
                           "of the file's Touchstone file")
    _ladder(line, path)
    cases = {}
    for entry in cell_module.CORNERS:
        for vdd in cell_module.SUPPLIES_V:
            data = cell_module.case_data(folder, entry.name, vdd)
            y = linefile.interpolated_y(np.asarray(data.frequency, dtype=float), np.asarray(data.y),
                                        line.frequency, "--cells", f"the case at {entry.name}, {vdd:g} V")
            ladder, count, _, solution = _solve(line, path, stages, network.Cell(y, None), entry.name)
            cases[(entry.name, vdd)] = bands.figures(line.frequency, solution.s, solution.k, solution.delta)
    return cases, ladder, count


def cells_report(path, folder, stages: int | None = None) -> str:
    """One row of the specification's figures for each corner and supply in ``folder``."""
    line = linefile.load(path)
    cases, ladder, count = case_figures(line, path, folder, stages)

    out = []
    if line.title:
        out.append(f"# {line.title}")
    out.append(f"# network of {count} stages, ports of {ladder.parts['reference']:g} ohm, with the cell of each "
               f"case in {folder} in place of {line.touchstone}")
    out.append("# worst point of each band of the specification, over the sweep's points in it")
    out.append("  ".join([f"{'case':<10}", *(f"{band.key:>10}" for band in bands.BANDS)]))
    for (name, vdd), found in cases.items():
        out.append("  ".join([f"{name} {vdd:g} V".ljust(10), *(f"{item.value_text:>10}" for item in found)]))
    for band in bands.BANDS:
        keys = bands.worst_cases(cases, band)
        figure = next(item for item in cases[keys[0]] if item.band == band)
        names = ", ".join(f"{name} {vdd:g} V" for name, vdd in keys)
        unit = f" {band.unit}" if band.unit else ""
        out.append(f"# worst {band.text} ({band.limit_text}): {names}, {figure.value_text}{unit} "
                   f"at {figure.frequency / 1e9:g} GHz")
    missing = ladder.left_out(count)
    if missing:
        names = ", ".join(f"{item.first}-{item.second}" for item in missing)
        out.append(f"# the couplings {names} are left out, because those coils are not there")
    return "\n".join(out) + "\n"
