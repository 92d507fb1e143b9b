import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from leopard_ladder import linefile, network
from leopard_ladder.network import GROUND, Coupling, Elements, Spiral, solve
from leopard_ladder.section import SectionError
from test_network import FREQUENCY, small_amplifier

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "amplifier_bench.toml"

# SERIES RESONANCE
INDUCTANCE = 1e-9
CAPACITANCE = 1e-12
RESONANCE = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))


def bench_elements() -> Elements:
    line = linefile.load(BENCH)
    return network.elements_of(line.ladder.amplifier(line.stages), line.frequency)


def resonant_elements() -> Elements:
    """in, C in series, node x1, L in series, node x2, then 25 ohm to out; 50 ohm to ground at in, x2 and out.

    At resonance x1 holds only a 1e15 ohm leak of its own, and the series
    LC shorts in to x2, so Y11 = 1/50 + 1/50 + 1/25 = 0.08 S,
    Y12 = Y21 = -1/25 = -0.04 S and Y22 = 1/50 + 1/25 = 0.06 S.
    """
    elements = Elements(np.array([0.5, 1.0, 2.0]) * RESONANCE, ports=("in", "out"))
    elements.resistors += [("leak", "x1", GROUND, 1e15), ("source", "in", GROUND, 50.0),
                           ("load", "x2", GROUND, 50.0), ("through", "x2", "out", 25.0),
                           ("out_load", "out", GROUND, 50.0)]
    elements.capacitors.append(("series", "in", "x1", CAPACITANCE))
    elements.coils.append(("coil", "x1", "x2", INDUCTANCE, 0.0))
    return elements


@pytest.fixture
def solved_again(monkeypatch):
    """The points that each call solves again with LAPACK's pivoting."""
    calls = []
    original = network.nodal_system

    def spy(elements, rows=None):
        if rows is not None:
            calls.append(list(rows))
        return original(elements, rows)

    monkeypatch.setattr(network, "nodal_system", spy)
    return calls


# PIVOTS
def test_x1_is_the_first_pivot():
    system = network.nodal_system(resonant_elements())
    assert system.unknowns == ["in", "out", "x1", "x2"]
    assert [step[0] for step in network.elimination_order(system, 2)] == [2, 3]


def test_small_pivot_is_solved_again_with_pivoting(solved_again):
    y = network.port_admittance(resonant_elements())
    assert solved_again == [[1]]
    np.testing.assert_allclose(y[1], [[0.08, -0.04], [-0.04, 0.06]], rtol=1e-9, atol=1e-12)


def test_without_the_second_solve_the_small_pivot_spoils_the_answer(monkeypatch, solved_again):
    monkeypatch.setattr(network, "PIVOT_THRESHOLD", 0.0)
    y = network.port_admittance(resonant_elements())
    assert solved_again == []
    assert abs(y[1, 0, 0] - 0.08) > 1e-6


@pytest.mark.parametrize("margin, again", [(-1e-9, True), (1e-9, False)], ids=["just-past", "just-within"])
def test_threshold_just_past_the_largest_multiplier(monkeypatch, solved_again, margin, again):
    elements = bench_elements()
    expected, largest = network.eliminated(network.nodal_system(elements), 2)
    worst = int(np.argmax(largest))
    assert largest.max() * network.PIVOT_THRESHOLD < 1, "the bench network needs no second solve"

    monkeypatch.setattr(network, "PIVOT_THRESHOLD", 1 / (largest[worst] * (1 + margin)))
    y = network.port_admittance(elements)
    assert solved_again == ([[worst]] if again else [])
    np.testing.assert_allclose(y, expected, rtol=1e-9)


def test_elimination_and_pivoted_solve_agree_at_every_point(monkeypatch, solved_again):
    elements = bench_elements()
    eliminated = network.port_admittance(elements)
    monkeypatch.setattr(network, "PIVOT_THRESHOLD", math.inf)
    pivoted = network.port_admittance(elements)
    assert solved_again == [list(range(elements.frequency.size))]
    np.testing.assert_allclose(eliminated, pivoted, rtol=1e-9)


def test_every_unknown_but_the_ports_goes_once_the_coil_currents_first():
    system = network.nodal_system(bench_elements())
    pivots = [step[0] for step in network.elimination_order(system, 2)]
    size = len(system.unknowns)
    assert system.unknowns[:2] == ["in", "out"]
    assert system.unknowns[size - system.currents:] == ["i(g1)", "i(g2)", "i(d1)", "i(d5)", "i(feed)"]
    assert sorted(pivots) == list(range(2, size))
    assert pivots[:system.currents] == list(range(size - system.currents, size))


# S FROM Y
def test_s_from_y_by_hand():
    """Matched ports give S = 0, open ports S = 1, and a series 50 ohm between the
    ports S11 = 50 / (50 + 100) = 1/3 and S21 = 100 / 150 = 2/3."""
    y = np.array([np.eye(2) / 50, np.zeros((2, 2)), np.array([[1, -1], [-1, 1]]) / 50], dtype=complex)
    s = network.s_parameters(y, 50.0)
    np.testing.assert_allclose(s[0], np.zeros((2, 2)), atol=1e-15)
    np.testing.assert_allclose(s[1], np.eye(2), atol=1e-15)
    np.testing.assert_allclose(s[2], [[1 / 3, 2 / 3], [2 / 3, 1 / 3]], rtol=1e-12)


@pytest.mark.parametrize("reference", [25.0, 50.0, 75.0])
def test_s_from_y_against_scikit_rf(reference):
    generator = np.random.default_rng(7)
    y = (generator.normal(size=(50, 2, 2)) + 1j * generator.normal(size=(50, 2, 2))) / reference
    np.testing.assert_allclose(network.s_parameters(y, reference), skrf.network.y2s(y, z0=reference),
                               rtol=1e-9, atol=1e-12)


# CHECKS OF REPEATED PARTS
def test_bad_spiral_among_good_ones_is_named():
    good = Spiral(1.08e-9, 1.6)
    with pytest.raises(SectionError, match=r"^g2.inductance: must be above zero"):
        solve(small_amplifier(gate_spirals=(good, Spiral(0.0, 1.6), good)), FREQUENCY)
    with pytest.raises(SectionError, match=r"^d3.resistance: must not be negative"):
        solve(small_amplifier(drain_spirals=(good, good, Spiral(1.08e-9, -1.0))), FREQUENCY)


def test_inductance_matrix_is_checked_at_each_point():
    """Three coils of 1.08 nH coupled at k = 0.9 are positive definite, and at 0.85 nH
    with the same mutual inductance the pairs pass k = 1, at the last point only."""
    inductance = np.full(FREQUENCY.size, 1.08e-9)
    inductance[-1] = 0.85e-9
    mutual = 0.9 * 1.08e-9
    couplings = (Coupling("g1", "g2", mutual), Coupling("g2", "g3", mutual), Coupling("g1", "g3", mutual))
    line = Spiral(inductance, 1.6)
    with pytest.raises(SectionError, match=r"^couplings: the inductance matrix of g1, g2, g3 is not positive"):
        solve(small_amplifier(gate_spirals=(line,) * 3, couplings=couplings), FREQUENCY)
    line = Spiral(inductance[:-1].max(), 1.6)
    solve(small_amplifier(gate_spirals=(line,) * 3, couplings=couplings), FREQUENCY)
