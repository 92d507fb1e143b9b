import sys
import time

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

from leopard_ladder.amplifier import stage_gain
from leopard_ladder.section import Section, Substrate, propagate

# SWEEP AND LINE
# Scalar values of the kind in the Table 2 line files
START_GHZ = 0.1
STOP_GHZ = 20.0
POINTS = 10_000
STAGES = 4
REPEATS = 5
AGREEMENT = 1e-9                        # Np and rad per section

INDUCTANCE = 1.1e-9                     # H, Ls
RESISTANCE = 1.6                        # ohm, Rs
GATE_CAPACITANCE = 0.42e-12             # F, Cgs
GATE_CONDUCTANCE = 1e-3                 # S, Ggs
DRAIN_CAPACITANCE = 0.16e-12            # F, Cds
DRAIN_CONDUCTANCE = 0.3e-3              # S, Gds
PADDING = 0.25e-12                      # F, Cx
OXIDE = 30e-15                          # F, Cox at each end
SUBSTRATE_CAPACITANCE = 20e-15          # F, Csi at each end
SUBSTRATE_RESISTANCE = 500.0            # ohm, Rsi at each end
TRANSCONDUCTANCE = 83e-3                # S, real gm


# LINE MODEL
def sections() -> tuple[Section, Section]:
    end = Substrate(OXIDE, SUBSTRATE_CAPACITANCE, SUBSTRATE_RESISTANCE)
    gate = Section(INDUCTANCE, RESISTANCE, GATE_CAPACITANCE, GATE_CONDUCTANCE, None, end, end)
    drain = Section(INDUCTANCE, RESISTANCE, DRAIN_CAPACITANCE, DRAIN_CONDUCTANCE, PADDING, end, end)
    return gate, drain


def tool(frequency: np.ndarray):
    gate, drain = sections()
    gate_line = propagate(gate, frequency)
    drain_line = propagate(drain, frequency)
    gain = stage_gain(gate, drain, TRANSCONDUCTANCE, STAGES, frequency)
    return gate_line.alpha, gate_line.beta, drain_line.alpha, drain_line.beta, gain.gain


def tool_lines(frequency: np.ndarray):
    gate, drain = sections()
    return propagate(gate, frequency), propagate(drain, frequency)


# SCIKIT-RF CASCADE
def skrf_section(media: DefinedGammaZ0, capacitance: float, conductance: float, padding: float | None):
    """Half the spiral, the node's shunt branches, and half the spiral."""
    def grounded(network):
        return media.shunt(network ** media.short())

    def substrate_end():
        return grounded(media.capacitor(OXIDE) ** media.shunt_capacitor(SUBSTRATE_CAPACITANCE)
                        ** media.resistor(SUBSTRATE_RESISTANCE))

    half = media.resistor(RESISTANCE / 2) ** media.inductor(INDUCTANCE / 2)
    node = media.shunt_capacitor(capacitance) ** grounded(media.resistor(1 / conductance))
    if padding is not None:
        node = node ** media.shunt_capacitor(padding)
    node = node ** substrate_end() ** substrate_end()
    return half ** node ** half


def skrf_gamma(section, stages: int) -> np.ndarray:
    """gamma per section from cosh(N gamma) = (A + D) / 2 of the N-section cascade."""
    # A network to an integer power is the power of each S entry in
    # scikit-rf, not a cascade, so the sections are cascaded one by one.
    line = section
    for _ in range(stages - 1):
        line = line ** section
    abcd = line.a
    total = np.arccosh((abcd[:, 0, 0] + abcd[:, 1, 1]) / 2)

    # The principal value folds N beta into [-pi, pi], so it is unwrapped
    # along the sweep from the lowest point, where N beta is small.
    beta = np.unwrap(total.imag)
    return (total.real + 1j * beta) / stages


def cascade(frequency: skrf.Frequency):
    media = DefinedGammaZ0(frequency)
    gate = skrf_gamma(skrf_section(media, GATE_CAPACITANCE, GATE_CONDUCTANCE, None), STAGES)
    drain = skrf_gamma(skrf_section(media, DRAIN_CAPACITANCE, DRAIN_CONDUCTANCE, PADDING), STAGES)
    return gate.real, gate.imag, drain.real, drain.imag


# TIMING
def best(function, argument) -> tuple[float, object]:
    times = []
    result = None
    for _ in range(REPEATS):
        start = time.perf_counter()
        result = function(argument)
        times.append(time.perf_counter() - start)
    return min(times), result


def main() -> int:
    grid = np.linspace(START_GHZ, STOP_GHZ, POINTS) * 1e9
    sweep = skrf.Frequency(START_GHZ, STOP_GHZ, POINTS, unit="GHz")
    if not np.allclose(sweep.f, grid, rtol=1e-12, atol=0):
        print("bench_line: the scikit-rf sweep differs from the line model's", file=sys.stderr)
        return 1

    tool_s, (alpha_g, beta_g, alpha_d, beta_d, gain) = best(tool, grid)
    tool_lines_s, _ = best(tool_lines, grid)
    skrf_s, (skrf_alpha_g, skrf_beta_g, skrf_alpha_d, skrf_beta_d) = best(cascade, sweep)

    alpha_difference = max(np.max(np.abs(alpha_g - skrf_alpha_g)), np.max(np.abs(alpha_d - skrf_alpha_d)))
    beta_difference = max(np.max(np.abs(beta_g - skrf_beta_g)), np.max(np.abs(beta_d - skrf_beta_d)))
    print(f"points = {POINTS}")
    print(f"stages = {STAGES}")
    print(f"repeats = {REPEATS}")
    print(f"tool_s = {tool_s:.6f}")
    print(f"skrf_s = {skrf_s:.6f}")
    print(f"ratio = {skrf_s / tool_s:.1f}")
    print(f"tool_lines_s = {tool_lines_s:.6f}")
    print(f"ratio_lines = {skrf_s / tool_lines_s:.1f}")
    print(f"alpha_max_difference_np = {alpha_difference:.3e}")
    print(f"beta_max_difference_rad = {beta_difference:.3e}")
    print(f"alpha_max_np = {max(alpha_g.max(), alpha_d.max()):.4f}")
    print(f"gain_{STAGES}_max_db = {10 * np.log10(gain.max()):.3f}")

    # Timings of two different results would compare nothing
    if alpha_difference > AGREEMENT or beta_difference > AGREEMENT:
        print(f"bench_line: the line model and the scikit-rf cascade differ by more than {AGREEMENT:g}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
