import math

import numpy as np
import pytest

from leopard_ladder.amplifier import stage_gain
from leopard_ladder.section import Section, SectionError, Substrate, cutoff
from test_section import FREQUENCY, line_a, line_b, skrf_alpha_beta

GM = 0.083 * np.exp(-1j * np.radians(25) * FREQUENCY / 10e9)   # Y21 whose phase lags with frequency


# A SECOND CALCULATION: NODAL SOLUTION
def branches_by_hand(section: Section, omega: np.ndarray):
    """Z and Y of one section from its elements, written out apart from the tool's code."""
    series = section.resistance + 1j * omega * section.inductance
    shunt = section.conductance + 1j * omega * (section.capacitance + (section.padding or 0.0))
    for branch in (section.left, section.right):
        if branch is not None:
            ground = 1 / (1 / branch.resistance + 1j * omega * branch.capacitance)
            shunt = shunt + 1 / (1 / (1j * omega * branch.oxide) + ground)
    return series, shunt


def image_t_by_hand(series, shunt):
    image = np.sqrt(series / shunt + series**2 / 4)
    return np.where(image.real < 0, -image, image)


def nodal_gain(gate: Section, drain: Section, gm, stages: int, frequency):
    """V_out / V_in and the power gain of the unilateral network, by nodal analysis at each frequency.

    Each line: port, Z/2, tap 1, Z, tap 2, ..., tap N, Z/2, port, with Y at
    every tap and both ports terminated in the line's image impedance Z_T.
    The cell at tap k draws gm V(gate tap k) out of drain tap k. The gate
    is driven through its own Z_T.
    """
    omega = 2 * math.pi * np.asarray(frequency)
    z_g, y_g = branches_by_hand(gate, omega)
    z_d, y_d = branches_by_hand(drain, omega)
    t_g = image_t_by_hand(z_g, y_g)
    t_d = image_t_by_hand(z_d, y_d)
    gm = np.broadcast_to(gm, omega.shape)

    # nodes: gate port, gate taps, gate end, drain start, drain taps, drain port
    count = 2 * (stages + 2)
    gate_node = lambda k: k                                 # 0 port, 1..N taps, N+1 end
    drain_node = lambda k: stages + 2 + k                   # 0 start, 1..N taps, N+1 port
    voltage = np.zeros(omega.size, dtype=complex)
    gain = np.zeros(omega.size)
    for index in range(omega.size):
        matrix = np.zeros((count, count), dtype=complex)

        def element(a, b, admittance):
            matrix[a, a] += admittance
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

        for node, series, shunt, termination in ((gate_node, z_g, y_g, t_g), (drain_node, z_d, y_d, t_d)):
            element(node(0), node(1), 2 / series[index])
            for k in range(1, stages):
                element(node(k), node(k + 1), 1 / series[index])
            element(node(stages), node(stages + 1), 2 / series[index])
            for k in range(1, stages + 1):
                matrix[node(k), node(k)] += shunt[index]
            matrix[node(0), node(0)] += 1 / termination[index]
            matrix[node(stages + 1), node(stages + 1)] += 1 / termination[index]
        for k in range(1, stages + 1):
            matrix[drain_node(k), gate_node(k)] += gm[index]

        source = np.zeros(count, dtype=complex)
        source[gate_node(0)] = 1 / t_g[index]               # 1 V behind the gate port's Z_T
        solution = np.linalg.solve(matrix, source)
        voltage[index] = solution[drain_node(stages + 1)] / solution[gate_node(0)]
        gain[index] = abs(voltage[index]) ** 2 * (1 / t_d[index]).real / (1 / t_g[index]).real
    return voltage, gain


# UNEQUAL LINES IN BOTH ORDERS
ORDERS = [(line_a, line_b), (line_b, line_a)]


@pytest.mark.parametrize("gate, drain", ORDERS, ids=["A-gate-B-drain", "B-gate-A-drain"])
def test_unequal_lines_alpha_beta_in_place(gate, drain):
    result = stage_gain(gate(), drain(), GM, 4, FREQUENCY)
    for propagation, section in ((result.gate, gate()), (result.drain, drain())):
        alpha, beta = skrf_alpha_beta(section, FREQUENCY)
        np.testing.assert_allclose(propagation.alpha, alpha, rtol=1e-7, atol=1e-12)
        np.testing.assert_allclose(propagation.beta, beta, rtol=1e-7, atol=1e-12)


@pytest.mark.parametrize("stages", [1, 2, 4, 7])
@pytest.mark.parametrize("gate, drain", ORDERS, ids=["A-gate-B-drain", "B-gate-A-drain"])
def test_unequal_lines_gain_matches_nodal_solution(gate, drain, stages):
    frequency = FREQUENCY[::8]
    gm = GM[::8]
    result = stage_gain(gate(), drain(), gm, stages, frequency)
    voltage, gain = nodal_gain(gate(), drain(), gm, stages, frequency)
    np.testing.assert_allclose(result.voltage, voltage, rtol=1e-9)
    np.testing.assert_allclose(result.gain, gain, rtol=1e-9)


def test_swapped_order_changes_the_gain():
    """The stage sum is symmetric in gamma_g and gamma_d, so a swap of the whole
    lines moves the gain only through the port halves and image impedances.
    It still moves it by far more than the nodal test's tolerance."""
    a_gate = stage_gain(line_a(), line_b(), GM, 4, FREQUENCY).gain
    b_gate = stage_gain(line_b(), line_a(), GM, 4, FREQUENCY).gain
    assert np.min(np.abs(a_gate / b_gate - 1)) > 1e-3


# HAND CALCULATION
def test_lossless_equal_lines_hand_point():
    """1 nH and 0.4 pF at 5 GHz, 4 stages, gm = 83 mS: G = (N gm Z_pi / 2)^2.

    x = w sqrt(LC) / 2 = 0.314159, Z_pi = 50 / sqrt(1 - x^2) = 52.6663 ohm, so
    G = (4 x 0.083 x 52.6663 / 2)^2 = 76.433, 18.833 dB.
    """
    line = Section(inductance=1e-9, resistance=0.0, capacitance=0.4e-12)
    result = stage_gain(line, line, 0.083, 4, [1e6, 5e9])
    assert result.gain[1] == pytest.approx(76.433, rel=1e-4)
    assert result.gain_db[1] == pytest.approx(18.833, abs=1e-3)

    # at 1 MHz the voltage gain is -N gm Z0 / 2 = -8.3, inverted, with 0.5 mrad of delay
    assert result.voltage[0] == pytest.approx(-8.3, rel=1e-3)


def test_equal_beta_reduces_to_sinh_form():
    """Lines of equal L and C with loss in R only differ in alpha; below cutoff the
    gain follows |gm|^2 |Z_pi,g| |Z_pi,d| / 4 sinh^2(N da / 2) / sinh^2(da / 2) exp(-N (a_g + a_d))
    to within the small loss's effect on beta and on the image impedances."""
    gate = Section(inductance=1e-9, resistance=1.0, capacitance=0.4e-12)
    drain = Section(inductance=1e-9, resistance=0.3, capacitance=0.4e-12)
    frequency = np.array([3e9, 5e9, 8e9])
    result = stage_gain(gate, drain, 0.083, 4, frequency)
    a_g, a_d = result.gate.alpha, result.drain.alpha
    spread = a_d - a_g
    closed = (0.083**2 * np.abs(result.gate.image_pi) * np.abs(result.drain.image_pi) / 4
              * np.sinh(4 * spread / 2) ** 2 / np.sinh(spread / 2) ** 2 * np.exp(-4 * (a_g + a_d)))
    np.testing.assert_allclose(result.gain, closed, rtol=2e-3)


# LIMITS AND BAD INPUT
def test_gain_just_below_and_above_gate_cutoff():
    line = Section(inductance=1e-9, resistance=0.0, capacitance=0.4e-12)
    corner = cutoff(line)
    below = stage_gain(line, line, 0.083, 4, [corner * (1 - 1e-4)])
    assert np.isfinite(below.gain[0]) and below.gain[0] > 0
    with pytest.raises(SectionError, match=r"^gate line: no power enters it at 15\.9\d* GHz"):
        stage_gain(line, line, 0.083, 4, [corner * (1 + 1e-4)])


@pytest.mark.parametrize("stages", [0, -1, 2.5, True, "4"])
def test_bad_stage_count(stages):
    with pytest.raises(SectionError, match=r"^stages: "):
        stage_gain(line_a(), line_b(), 0.083, stages, [1e9])


def test_one_stage_is_allowed():
    result = stage_gain(line_a(), line_b(), 0.083, 1, [1e9])
    assert result.gain[0] > 0


@pytest.mark.parametrize("gm, words", [
    (np.array([0.083, 0.083]), "has 2 values for 3"),
    (float("nan"), "not a finite number"),
])
def test_bad_transconductance(gm, words):
    with pytest.raises(SectionError, match=rf"^transconductance: .*{words}"):
        stage_gain(line_a(), line_b(), gm, 4, [1e9, 2e9, 3e9])
