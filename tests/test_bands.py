import numpy as np
import pytest

from leopard_ladder import bands
from leopard_ladder.section import SectionError

BAND = {band.key: band for band in bands.BANDS}
PAST_HZ = 10e6                          # 0.99 and 8.01 GHz around a band from 1 to 8 GHz


def good(band) -> float:
    """A value well inside the limit."""
    return band.limit + (10.0 if band.lowest else -10.0) * (1 if band.unit else 0.05)


def bad(band) -> float:
    """A value past the limit, which is the worst wherever it counts."""
    return band.limit + (-20.0 if band.lowest else 20.0) * (1 if band.unit else 0.05)


# BAND EDGES
def edge_sweep(band) -> np.ndarray:
    """Points just below the band, at its low edge, its middle, its high edge and just above it."""
    return np.array([band.low - PAST_HZ, band.low, (band.low + band.high) / 2, band.high, band.high + PAST_HZ])


@pytest.mark.parametrize("key", BAND)
@pytest.mark.parametrize("edge", ["low", "high"])
def test_point_just_past_an_edge_does_not_count(key, edge):
    band = BAND[key]
    frequency = edge_sweep(band)
    values = np.full(5, good(band))
    values[2] = good(band) + (-0.5 if band.lowest else 0.5)
    values[0 if edge == "low" else 4] = bad(band)
    figure = bands.worst(frequency, values, band)
    assert figure.value == values[2] and figure.frequency == frequency[2]
    assert (figure.points, figure.first, figure.last) == (3, band.low, band.high)


@pytest.mark.parametrize("key", BAND)
@pytest.mark.parametrize("edge", ["low", "high"])
def test_point_at_an_edge_counts(key, edge):
    band = BAND[key]
    frequency = edge_sweep(band)
    values = np.full(5, good(band))
    values[1 if edge == "low" else 3] = bad(band)
    figure = bands.worst(frequency, values, band)
    assert figure.value == bad(band)
    assert figure.frequency == (band.low if edge == "low" else band.high)


def test_edge_takes_the_rounding_of_a_sweep():
    """np.linspace puts 7 GHz at 7.000000000000001e9, which lies in a band to 7 GHz; 2 Hz past it does not."""
    band = BAND["s21_db"]
    rounded = np.array([1e9, 4e9, 7e9 + 1e-6, 7e9 + 2.0])
    figure = bands.worst(rounded, [10.0, 12.0, 9.0, 1.0], band)
    assert figure.value == 9.0 and figure.points == 3


# WORST IN BOTH ORDERS
@pytest.mark.parametrize("key", BAND)
@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_worst_of_two_points_in_either_order(key, order):
    band = BAND[key]
    frequency = np.array([band.low, band.high])
    values = [bad(band), good(band)] if order == "worse first" else [good(band), bad(band)]
    figure = bands.worst(frequency, values, band)
    assert figure.value == bad(band)
    assert figure.frequency == frequency[values.index(bad(band))]


def test_equal_points_give_the_first():
    figure = bands.worst([1e9, 2e9, 3e9], [5.0, 5.0, 6.0], BAND["s21_db"])
    assert figure.frequency == 1e9


def figures_of(values: dict) -> tuple:
    return tuple(bands.Figure(band, values[band.key], band.low, 1, band.low, band.low) for band in bands.BANDS)


@pytest.mark.parametrize("key", BAND)
@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_worst_case_in_either_order(key, order):
    band = BAND[key]
    plain = {item.key: good(item) for item in bands.BANDS}
    worse = dict(plain, **{key: bad(band)})
    rows = {"a": figures_of(worse), "b": figures_of(plain)} if order == "worse first" else \
        {"a": figures_of(plain), "b": figures_of(worse)}
    assert bands.worst_cases(rows, band) == (("a",) if order == "worse first" else ("b",))


def test_equal_cases_are_all_named():
    plain = {item.key: good(item) for item in bands.BANDS}
    rows = {"a": figures_of(plain), "b": figures_of(plain)}
    assert bands.worst_cases(rows, BAND["k"]) == ("a", "b")


def test_no_cases_fail():
    with pytest.raises(SectionError, match=r"^k: no cases to compare"):
        bands.worst_cases({}, BAND["k"])


# BANDS WITHOUT POINTS AND VALUES THAT ARE NOT NUMBERS
def test_band_without_points_fails():
    with pytest.raises(SectionError, match=r"^s21_db: no point of the sweep lies in S21 lowest from 1 to 7 GHz"):
        bands.worst([0.5e9, 0.99e9, 7.01e9, 9e9], [1.0, 2.0, 3.0, 4.0], BAND["s21_db"])


def test_sweep_below_every_band_but_two_fails():
    frequency = np.linspace(0.1e9, 0.9e9, 9)
    s = np.tile(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex), (9, 1, 1))
    with pytest.raises(SectionError, match=r"^s21_db: no point of the sweep lies in"):
        bands.figures(frequency, s, np.full(9, 2.0), np.full(9, 0.1))


def solution(points: int = 5):
    frequency = np.linspace(1e9, 8e9, points)
    s = np.tile(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex), (points, 1, 1))
    return frequency, s, np.full(points, 2.0), np.full(points, 0.1)


@pytest.mark.parametrize("part", ["s21", "s12", "k", "delta"])
@pytest.mark.parametrize("where", [0, 4])
def test_solution_with_nan_fails(part, where):
    frequency, s, k, delta = solution()
    if part == "s21":
        s[where, 1, 0] = np.nan
    elif part == "s12":
        s[where, 0, 1] = complex(0, np.nan)
    elif part == "k":
        k[where] = np.nan
    else:
        delta[where] = np.nan
    with pytest.raises(SectionError, match=r"^solution: .* at (1|8) GHz is not a number"):
        bands.figures(frequency, s, k, delta)


def test_nan_outside_every_band_fails():
    frequency = np.array([1e9, 4e9, 8e9, 25e9])
    s = np.tile(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex), (4, 1, 1))
    s[3, 1, 1] = np.nan
    with pytest.raises(SectionError, match=r"^solution: S at 25 GHz is not a number"):
        bands.figures(frequency, s, np.full(4, 2.0), np.full(4, 0.1))


def test_values_of_other_length_fail():
    with pytest.raises(SectionError, match=r"^k: 2 values for 3 frequency points"):
        bands.worst([1e9, 2e9, 3e9], [1.0, 2.0], BAND["k"])


# FIGURES OF A SOLUTION
def test_each_figure_takes_its_own_entry():
    """Unequal S11, S21, S12 and S22, each worst at its own point."""
    frequency = np.array([0.5e9, 1e9, 3e9, 5e9, 7.5e9, 12e9])
    s = np.tile(np.array([[0.1, 0.001], [5.0, 0.2]], dtype=complex), (6, 1, 1))
    s[2, 1, 0] = 4.0                    # S21 lowest at 3 GHz
    s[3, 0, 0] = 0.3                    # S11 highest at 5 GHz
    s[4, 1, 1] = 0.4                    # S22 highest at 7.5 GHz
    s[1, 0, 1] = 0.002                  # S12 highest at 1 GHz
    k = np.array([3.0, 2.0, 2.0, 2.0, 2.0, 1.5])
    delta = np.array([0.6, 0.1, 0.1, 0.1, 0.1, 0.1])
    found = {figure.band.key: figure for figure in bands.figures(frequency, s, k, delta)}
    expected = {"s21_db": (20 * np.log10(4.0), 3e9), "s11_db": (20 * np.log10(0.3), 5e9),
                "s22_db": (20 * np.log10(0.4), 7.5e9), "s12_db": (20 * np.log10(0.002), 1e9),
                "k": (1.5, 12e9), "delta": (0.6, 0.5e9)}
    for key, (value, at) in expected.items():
        assert found[key].value == pytest.approx(value, rel=1e-12), key
        assert found[key].frequency == at, key
        assert found[key].bound == ""


def test_unilateral_points_give_bounds():
    """S12 under -200 dB is rounding noise, so S12 is the bound and K the bound that follows from it."""
    frequency, s, k, delta = solution()
    s[:, 0, 1] = 1e-16
    found = {figure.band.key: figure for figure in bands.figures(frequency, s, np.full(5, 1e15), delta)}
    assert found["s12_db"].value == bands.UNILATERAL_DB and found["s12_db"].value_text == "<-200"
    numerator = 1 - 0.1 ** 2 - 0.2 ** 2 + abs(0.1 * 0.2 - 5.0 * 1e-16) ** 2
    assert found["k"].bound == ">"
    assert found["k"].value == pytest.approx(numerator / (2 * 5.0 * 1e-10), rel=1e-9)


def test_unilateral_point_without_a_bound_fails():
    frequency, s, k, delta = solution()
    s[:, 0, 1] = 0.0
    s[2, 1, 0] = 0.0
    with pytest.raises(SectionError, match=r"^solution: K at 4.5 GHz is not a number"):
        bands.figures(frequency, s, k, delta)


def test_partial_sweep_gives_none_for_a_band_without_points():
    frequency = np.linspace(0.1e9, 0.9e9, 9)
    s = np.tile(np.array([[0.1, 0.01], [5.0, 0.2]], dtype=complex), (9, 1, 1))
    found = bands.figures(frequency, s, np.full(9, 2.0), np.full(9, 0.1), partial=True)
    assert [figure is None for figure in found] == [True, True, True, True, False, False]
