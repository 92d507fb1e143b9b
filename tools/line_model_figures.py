import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The test lines and the gm are taken from the tests themselves, so that the
# figures printed are those of the lines that the tests hold.
sys.path.insert(0, str(ROOT / "tests"))

from leopard_ladder import derive  # noqa: E402
from leopard_ladder.amplifier import stage_gain  # noqa: E402
from leopard_ladder.section import Section, Substrate, cutoff, propagate  # noqa: E402
from test_amplifier import GM  # noqa: E402
from test_section import FREQUENCY, line_a, line_b  # noqa: E402

TABLE2 = {"0.50": ROOT / "tests" / "fixtures" / "carls_table2_vgs050.toml",
          "0.55": ROOT / "tests" / "fixtures" / "carls_table2_vgs055.toml"}


# LOSSLESS HAND POINT
def lossless_point() -> None:
    section = Section(inductance=1e-9, resistance=0.0, capacitance=0.4e-12)
    line = propagate(section, [5e9])
    print(f"lossless_5ghz_beta_rad = {line.beta[0]:.5f}")
    print(f"lossless_5ghz_alpha_np = {line.alpha[0]:.3g}")
    print(f"lossless_5ghz_zt_ohm = {line.image_t[0].real:.2f}")
    print(f"lossless_5ghz_zpi_ohm = {line.image_pi[0].real:.2f}")
    gain = stage_gain(section, section, 0.083, 4, [1e6, 5e9])
    print(f"lossless_4_stage_gain_5ghz = {gain.gain[1]:.2f}")
    print(f"lossless_4_stage_voltage_1mhz = {gain.voltage[0].real:.3f}")


# SMALL-LOSS LIMIT NEAR THE CUTOFF
def small_loss_near_cutoff() -> None:
    section = Section(1e-9, 0.5, 0.4e-12)
    edge = cutoff(Section(1e-9, 0.0, 0.4e-12))
    for share in (0.999, 0.9999):
        exact = propagate(section, [share * edge]).alpha[0]
        terms = derive.small_loss(1e-9, 0.4e-12, 0.5, 0.0, share * edge)
        limit = float(np.ravel(terms["alpha_series"] + terms["alpha_shunt"])[0])
        print(f"small_loss_over_exact_at_{share}_of_cutoff = {limit / exact:.3f}")


# UNEQUAL LINES EXCHANGED
def exchanged_lines() -> None:
    a_gate = stage_gain(line_a(), line_b(), GM, 4, FREQUENCY).gain_db
    b_gate = stage_gain(line_b(), line_a(), GM, 4, FREQUENCY).gain_db
    difference = np.abs(a_gate - b_gate)
    print(f"exchanged_lines_gain_difference_db = {difference.min():.3f} to {difference.max():.3f}")


# TABLE 2 GATE LINE CUTOFF
# Cgs is given against frequency, so the cutoff is found where the lossless
# section's cutoff equals the frequency at which Cgs is read.
def table2_cutoff() -> None:
    for bias, path in TABLE2.items():
        gate = tomllib.loads(path.read_text())["gate"]
        table = gate["cgs_pf"]
        ends = [Substrate(gate[side]["cox_ff"] * 1e-15, gate[side]["csi_ff"] * 1e-15, gate[side]["rsi_ohm"])
                for side in ("left", "right")]
        frequency = 5e9
        for _ in range(50):
            cgs = float(np.interp(frequency / 1e9, table["f_ghz"], table["value"])) * 1e-12
            frequency = cutoff(Section(gate["ls_nh"] * 1e-9, 0.0, cgs, left=ends[0], right=ends[1]))
        print(f"table2_gate_cutoff_vgs{bias}_ghz = {frequency / 1e9:.2f} (Cgs {cgs * 1e12:.3f} pF, "
              f"Ls {gate['ls_nh']} nH)")


lossless_point()
small_loss_near_cutoff()
exchanged_lines()
table2_cutoff()
