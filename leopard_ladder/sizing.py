"""Spiral sizing: the line coil of best Q for a target inductance, and the feed of least resistance."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spiral, textfile
from .stack import Stack


class SizingError(ValueError):
    """A sizing target that is missing, garbled or out of reach."""


# TARGETS
LINE_FIELDS = {
    "shape": str, "inductance_nh": float, "tolerance": float, "outer_max_um": float, "turns": list,
    "width_um": list, "space_um": list, "outer_step_um": float, "quality_ghz": float,
    "resonance_min_ghz": float, "lead_um": float,
}
FEED_FIELDS = {
    "shape": str, "inductance_min_nh": float, "impedance_min_ohm": float, "band_ghz": list, "outer_max_um": float,
    "turns": list, "width_um": list, "space_um": list, "outer_step_um": float, "current_ma": float,
    "lead_um": float,
}
MIN_SPACE_UM = 2.0                      # TM2.b; the kit checks no wider rule inside IND
BAND_POINTS = 41


def _check(table, fields: dict, where: str) -> dict:
    if not isinstance(table, dict):
        raise SizingError(f"{where}: must be a table")
    for key in table:
        if key not in fields:
            raise SizingError(f"{where}.{key}: unknown key")
    for key, kind in fields.items():
        if key not in table:
            raise SizingError(f"{where}.{key}: missing key")
        value = table[key]
        name = f"{where}.{key}"
        if kind is str:
            if not isinstance(value, str):
                raise SizingError(f"{name}: must be a string")
        elif kind is list:
            if not isinstance(value, list) or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                                      and math.isfinite(item) for item in value):
                raise SizingError(f"{name}: must be a list of numbers")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: must be a finite number above zero")
    return table


def _steps(values: list, name: str) -> np.ndarray:
    """[from, to, step] as the values from..to, or [from, to] of whole numbers."""
    if len(values) == 2 and all(float(item).is_integer() for item in values):
        low, high = (int(item) for item in values)
        if low < 1 or high < low:
            raise SizingError(f"{name}: {values} is not a range of whole numbers from low to high")
        return np.arange(low, high + 1)
    if len(values) != 3 or values[2] <= 0 or values[1] < values[0]:
        raise SizingError(f"{name}: {values} is not [from, to, step] with a step above zero")
    count = int(round((values[1] - values[0]) / values[2])) + 1
    return np.round(values[0] + values[2] * np.arange(count), 6)


def load_targets(path) -> dict:
    path = Path(path)
    data = textfile.read_toml(path, SizingError, "the spiral targets file")
    for key in data:
        if key not in ("line", "feed"):
            raise SizingError(f"{key}: unknown key")
    for key in ("line", "feed"):
        if key not in data:
            raise SizingError(f"{key}: missing key")
    _check(data["line"], LINE_FIELDS, "line")
    _check(data["feed"], FEED_FIELDS, "feed")
    for where in ("line", "feed"):
        spaces = _steps(data[where]["space_um"], f"{where}.space_um")
        if spaces.min() < MIN_SPACE_UM:
            raise SizingError(f"{where}.space_um: {spaces.min():g} um is below the {MIN_SPACE_UM:g} um "
                              "that the spirals keep inside IND")
    return data


# SEARCH
@dataclass(frozen=True)
class Pick:
    coil: spiral.Coil
    model: spiral.Model
    figure: float                       # Q at the quality frequency, or ohm of DC resistance
    candidates: int                     # geometries that met every bound


def _outer_for(shape: str, turns: int, width: float, space: float, inductance: float, step: float,
               lead: float, where: str) -> float | None:
    """The outer size on the step grid whose inductance lies nearest the target, or None if no coil fits."""
    smallest = 2 * turns * width + 2 * (turns - 1) * space + step
    low, high = smallest, 5000.0

    def value(outer: float) -> float:
        return spiral.wheeler(spiral.Coil.from_outer(shape, turns, width, space, outer, lead, where))

    if value(low) > inductance:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if value(middle) < inductance:
            low = middle
        else:
            high = middle
    below = math.floor(low / step) * step
    above = below + step
    options = [outer for outer in (below, above) if outer >= smallest]
    return min(options, key=lambda outer: abs(value(outer) - inductance)) if options else None


def _drawable(coil: spiral.Coil, stack: Stack) -> spiral.Model | None:
    """The model, or None where the ring form can't be drawn (its jumpers and exit lead don't fit)."""
    try:
        return spiral.model(coil, stack)
    except spiral.SpiralError as error:
        if "do not fit" in str(error):
            return None
        raise


def size_line(target: dict, stack: Stack) -> Pick:
    """The geometry of best Q at the quality frequency, with L within the tolerance of the target,
    the outer size within its bound and the self-resonance above its bound."""
    inductance = target["inductance_nh"] * 1e-9
    frequency = target["quality_ghz"] * 1e9
    candidates = []
    for turns in _steps(target["turns"], "line.turns"):
        for width in _steps(target["width_um"], "line.width_um"):
            for space in _steps(target["space_um"], "line.space_um"):
                outer = _outer_for(target["shape"], int(turns), width, space, inductance, target["outer_step_um"],
                                   target["lead_um"], "line")
                if outer is None or outer > target["outer_max_um"]:
                    continue
                coil = spiral.Coil.from_outer(target["shape"], int(turns), float(width), float(space), outer,
                                              target["lead_um"], "line")
                model = _drawable(coil, stack)
                if model is None:
                    continue
                if abs(model.inductance / inductance - 1) > target["tolerance"]:
                    continue
                end = model.ends(shielded=True)[0]
                if model.self_resonance(end=end) < target["resonance_min_ghz"] * 1e9:
                    continue
                candidates.append(Pick(coil, model, float(model.quality([frequency], end=end)[0]), 0))
    if not candidates:
        raise SizingError(f"line: no coil of {target['inductance_nh']:g} nH within {target['tolerance']:.0%} "
                          f"fits {target['outer_max_um']:g} um with its self-resonance above "
                          f"{target['resonance_min_ghz']:g} GHz")
    return best_line(candidates)


def best_line(candidates: list[Pick]) -> Pick:
    """The candidate of highest Q, a tie going to the smaller coil, with the count compared."""
    best = None
    for candidate in candidates:
        if best is None or candidate.figure > best.figure + 1e-9 or (
                abs(candidate.figure - best.figure) <= 1e-9 and candidate.coil.outer_um < best.coil.outer_um):
            best = candidate
    if best is None:
        raise SizingError("line: no candidate to pick from")
    return Pick(best.coil, best.model, best.figure, len(candidates))


def best_feed(candidates: list[Pick]) -> Pick:
    """The candidate of least DC resistance, a tie going to the first, with the count compared."""
    best = None
    for candidate in candidates:
        if best is None or candidate.figure < best.figure - 1e-12:
            best = candidate
    if best is None:
        raise SizingError("feed: no candidate to pick from")
    return Pick(best.coil, best.model, best.figure, len(candidates))


def feed_impedance(model: spiral.Model, frequency) -> np.ndarray:
    """ohm, the feed seen from the output node, its supply end at AC ground, over its shield."""
    return model.impedance(frequency, end=model.ends(shielded=True)[0])


def size_feed(target: dict, stack: Stack) -> Pick:
    """The geometry of least DC resistance with L at least the minimum and abs(Z) at least its
    minimum at every point of the band, at the typical corner."""
    band = target["band_ghz"]
    if len(band) != 2 or not 0 < band[0] < band[1]:
        raise SizingError(f"feed.band_ghz: {band} is not [low, high] in GHz")
    grid = np.linspace(band[0], band[1], BAND_POINTS) * 1e9
    step = target["outer_step_um"]
    candidates = []
    for turns in _steps(target["turns"], "feed.turns"):
        for width in _steps(target["width_um"], "feed.width_um"):
            for space in _steps(target["space_um"], "feed.space_um"):
                smallest = 2 * turns * width + 2 * (turns - 1) * space + step
                for outer in np.arange(math.ceil(smallest / step) * step, target["outer_max_um"] + step / 2, step):
                    coil = spiral.Coil.from_outer(target["shape"], int(turns), float(width), float(space),
                                                  float(outer), target["lead_um"], "feed")
                    if spiral.wheeler(coil) < target["inductance_min_nh"] * 1e-9:
                        continue
                    model = _drawable(coil, stack)
                    if model is None:
                        continue
                    if np.abs(feed_impedance(model, grid)).min() < target["impedance_min_ohm"]:
                        break                               # a larger coil only adds capacitance
                    candidates.append(Pick(coil, model, model.dc_resistance(), 0))
                    break                                   # the smallest outer that meets L is the least R
    if not candidates:
        raise SizingError(f"feed: no coil of {target['inductance_min_nh']:g} nH or more keeps abs(Z) above "
                          f"{target['impedance_min_ohm']:g} ohm from {band[0]:g} to {band[1]:g} GHz within "
                          f"{target['outer_max_um']:g} um")
    return best_feed(candidates)


# RECORD
GEOMETRY_KEYS = ("shape", "turns", "width_um", "space_um", "outer_um", "lead_um")


def record_geometry(coil: spiral.Coil) -> dict:
    return {"shape": coil.shape, "turns": int(coil.turns), "width_um": float(coil.width_um),
            "space_um": float(coil.space_um), "outer_um": round(float(coil.outer_um), 6),
            "lead_um": float(coil.lead_um)}


def write_geometry(record_text: str, key: str, coil: spiral.Coil) -> str:
    """The record's text with [spiral.KEY]'s geometry replaced, comments and order kept."""
    match = re.search(rf"^\[spiral\.{key}\]\n(.*?)(?=^\[|\Z)", record_text, re.S | re.M)
    if match is None:
        raise SizingError(f"record: no [spiral.{key}] table")
    body = match.group(1)
    for name, value in record_geometry(coil).items():
        text = f'"{value}"' if isinstance(value, str) else (f"{value:g}" if isinstance(value, int) else repr(value))
        body, found = re.subn(rf"^({name}\s*=\s*)([^#\n]*?)(\s*(#.*)?)$", lambda m: m.group(1) + text + m.group(3),
                              body, count=1, flags=re.M)
        if found != 1:
            raise SizingError(f"record: spiral.{key}.{name} is not in the record")
    return record_text[:match.start(1)] + body + record_text[match.end(1):]


# REPORT
def report(targets_path, stack: Stack) -> tuple[str, Pick, Pick]:
    targets = load_targets(targets_path)
    line = size_line(targets["line"], stack)
    feed = size_feed(targets["feed"], stack)
    band = np.linspace(*targets["feed"]["band_ghz"], BAND_POINTS) * 1e9
    feed_end = feed.model.ends(shielded=True)[0]
    line_end = line.model.ends(shielded=True)[0]
    current = targets["feed"]["current_ma"] * 1e-3

    def geometry(coil: spiral.Coil) -> str:
        return (f"{coil.shape}, {coil.turns} turns, {coil.width_um:g} um wide, {coil.space_um:g} um space, "
                f"{coil.outer_um:g} um outer")

    out = [
        f"line spiral: {geometry(line.coil)} ({line.candidates} coils met every bound)",
        f"  L = {line.model.inductance * 1e9:.4f} nH (modified Wheeler), "
        f"{line.model.inductance_sheet * 1e9:.4f} nH (current sheet)",
        f"  Q at {targets['line']['quality_ghz']:g} GHz = {line.figure:.2f}, R at DC = {line.model.dc_resistance():.3f} ohm, "
        f"C to the shield = {line.model.oxide_shield * 1e15:.1f} fF, "
        f"self-resonance {line.model.self_resonance(end=line_end) / 1e9:.1f} GHz",
        f"feed spiral: {geometry(feed.coil)} ({feed.candidates} coils met every bound)",
        f"  L = {feed.model.inductance * 1e9:.3f} nH (modified Wheeler), "
        f"{feed.model.inductance_sheet * 1e9:.3f} nH (current sheet)",
        f"  R at DC = {feed.figure:.3f} ohm typical, {feed.model.dc_resistance('maximum'):.3f} ohm at the maximum "
        f"sheet resistance, IR drop at {current * 1e3:g} mA = {current * feed.figure:.3f} V "
        f"({current * feed.model.dc_resistance('maximum'):.3f} V)",
        f"  self-resonance {feed.model.self_resonance(end=feed_end) / 1e9:.2f} GHz, lowest abs(Z) from "
        f"{band[0] / 1e9:g} to {band[-1] / 1e9:g} GHz = {np.abs(feed_impedance(feed.model, band)).min():.1f} ohm",
    ]
    return "\n".join(out) + "\n", line, feed
