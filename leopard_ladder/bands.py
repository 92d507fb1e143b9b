"""The worst point of a solved amplifier in each band of the specification."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .section import SectionError

UNILATERAL_DB = -200.0                  # S12 below this is taken as zero

# A point within this of a band's edge lies in the band, so that a sweep
# point such as 7.000000000000001 GHz counts at 7 GHz.
EDGE_HZ = 1.0


@dataclass(frozen=True)
class Band:
    key: str                            # column name
    label: str
    low: float                          # Hz
    high: float                         # Hz
    lowest: bool                        # the worst point is the lowest value, else the highest
    limit: float
    unit: str = ""
    decimals: int = 3
    stretch: bool = False

    @property
    def text(self) -> str:
        return f"{self.label} {'lowest' if self.lowest else 'highest'} from {self.low / 1e9:g} to {self.high / 1e9:g} GHz"

    @property
    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        return f"{'min' if self.lowest else 'max'} {self.limit:g}{unit}{', stretch' if self.stretch else ''}"


BANDS = (
    Band("s21_db", "S21", 1e9, 7e9, True, 7.0, "dB"),
    Band("s11_db", "S11", 1e9, 8e9, False, -6.0, "dB"),
    Band("s22_db", "S22", 1e9, 8e9, False, -6.0, "dB"),
    Band("s12_db", "S12", 1e9, 8e9, False, -30.0, "dB", stretch=True),
    Band("k", "K", 0.1e9, 20e9, True, 1.001, decimals=4),
    Band("delta", "|delta|", 0.1e9, 20e9, False, 0.999, decimals=4),
)


@dataclass(frozen=True)
class Figure:
    """The worst value of one band, and where the sweep meets the band.

    ``bound`` is ">" or "<" where the value is only a bound, at a point
    where S12 is below UNILATERAL_DB and so is rounding noise.
    """

    band: Band
    value: float
    frequency: float                    # Hz, of the worst point
    points: int                         # sweep points in the band
    first: float                        # Hz, the lowest of them
    last: float                         # Hz, the highest of them
    bound: str = ""

    @property
    def value_text(self) -> str:
        if self.bound:
            return f"{self.bound}{self.value:.4g}"
        return f"{self.value:.{self.band.decimals}f}"


# PICKING THE WORST
def in_band(frequency: np.ndarray, band: Band) -> np.ndarray:
    return (frequency >= band.low - EDGE_HZ) & (frequency <= band.high + EDGE_HZ)


def worst(frequency, values, band: Band, bounds=None) -> Figure:
    """The band's worst point of ``values``, the first one where two are equal.

    ``bounds`` holds "", ">" or "<" at each point. A bound counts as its
    value, which is the worst it can be for a lower bound of a lowest
    figure, and for an upper bound of a highest one.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise SectionError(f"{band.key}: {values.size} values for {frequency.size} frequency points")
    inside = np.flatnonzero(in_band(frequency, band))
    if inside.size == 0:
        raise SectionError(f"{band.key}: no point of the sweep lies in {band.text} "
                           f"(the sweep runs from {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz)")
    chosen = values[inside]
    if not np.all(np.isfinite(chosen)):
        where = inside[int(np.argmax(~np.isfinite(chosen)))]
        raise SectionError(f"{band.key}: {values[where]} at {frequency[where] / 1e9:g} GHz is not a finite number")
    index = inside[int(np.argmin(chosen) if band.lowest else np.argmax(chosen))]
    bound = "" if bounds is None else bounds[index]
    return Figure(band, float(values[index]), float(frequency[index]), int(inside.size),
                  float(frequency[inside[0]]), float(frequency[inside[-1]]), bound)


# FIGURES OF A SOLUTION
def _db(value: np.ndarray) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def unilateral_points(s: np.ndarray) -> np.ndarray:
    return np.abs(s[:, 0, 1]) < 10 ** (UNILATERAL_DB / 20)


def k_bounds(s: np.ndarray, unilateral: np.ndarray) -> tuple[np.ndarray, list[str]]:
    """K's bound at each point where S12 is below the unilateral bound, NaN where it is undefined.

    K = N / (2 |S12 S21|), so with |S12| under the bound, K lies beyond
    N / (2 |S21| bound) on the side of N's sign.
    """
    numerator = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2
                 + np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]) ** 2)
    forward = np.abs(s[:, 1, 0])
    limits = np.full(s.shape[0], np.nan)
    signs = [""] * s.shape[0]
    for index in np.flatnonzero(unilateral):
        if forward[index] == 0 or numerator[index] == 0:
            continue
        limits[index] = numerator[index] / (2 * forward[index] * 10 ** (UNILATERAL_DB / 20))
        signs[index] = ">" if limits[index] > 0 else "<"
    return limits, signs


def figures(frequency, s, k, delta, partial: bool = False) -> tuple[Figure | None, ...]:
    """The six figures of BANDS from a solution's S, K and |delta| at each point.

    Every entry of S and |delta| must be a number, and so must K wherever
    S12 is above the unilateral bound, or the solution is refused. A band
    with no point of the sweep is refused too, unless ``partial`` is set,
    which gives None for it.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    k = np.asarray(k, dtype=float)
    delta = np.asarray(delta, dtype=float)
    points = frequency.size
    if s.shape != (points, 2, 2) or k.shape != (points,) or delta.shape != (points,):
        raise SectionError(f"solution: S {s.shape}, K {k.shape} and |delta| {delta.shape} "
                           f"do not match {points} frequency points")
    for name, values in (("S", s), ("|delta|", delta)):
        if not np.all(np.isfinite(values)):
            where = int(np.flatnonzero(~np.isfinite(values.reshape(points, -1)).all(axis=1))[0])
            raise SectionError(f"solution: {name} at {frequency[where] / 1e9:g} GHz is not a number")

    unilateral = unilateral_points(s)
    limits, signs = k_bounds(s, unilateral)
    k = np.where(unilateral, limits, k)
    if not np.all(np.isfinite(k)):
        where = int(np.flatnonzero(~np.isfinite(k))[0])
        raise SectionError(f"solution: K at {frequency[where] / 1e9:g} GHz is not a number")
    reverse = np.where(unilateral, UNILATERAL_DB, _db(s[:, 0, 1]))
    reverse_signs = ["<" if flag else "" for flag in unilateral]

    columns = {
        "s21_db": (_db(s[:, 1, 0]), None),
        "s11_db": (_db(s[:, 0, 0]), None),
        "s22_db": (_db(s[:, 1, 1]), None),
        "s12_db": (reverse, reverse_signs),
        "k": (k, signs),
        "delta": (delta, None),
    }
    return tuple(None if partial and not np.any(in_band(frequency, band))
                 else worst(frequency, columns[band.key][0], band, columns[band.key][1]) for band in BANDS)


# WORST CASE
def worst_cases(rows: dict, band: Band) -> tuple:
    """The key of every case at the worst of one figure, in the order given."""
    if not rows:
        raise SectionError(f"{band.key}: no cases to compare")
    values = {}
    for key, figures_of_case in rows.items():
        found = [item for item in figures_of_case if item.band == band]
        if len(found) != 1 or not math.isfinite(found[0].value):
            raise SectionError(f"{band.key}: case {key} does not give one finite value")
        values[key] = found[0].value
    extreme = min(values.values()) if band.lowest else max(values.values())
    return tuple(key for key, value in values.items() if value == extreme)
