from dataclasses import replace
from pathlib import Path

import numpy as np

from leopard_ladder import linefile, mutual
from leopard_ladder.mutual import Placement
from leopard_ladder.network import solve
from test_mutual import FIRST_CUT, LINE, closed

# Each test holds figures of the network notes as they are printed there
ROOT = Path(__file__).resolve().parent.parent
FLOORPLAN = ROOT / "tests" / "cases" / "amplifier_floorplan.toml"
DIPOLE = -1e-7 * (20565e-12) ** 2 / (1100e-6) ** 3     # H, first-cut loops ten outer sizes apart


def facing_coils():
    ladder = linefile.load(FLOORPLAN).ladder
    placements = ladder.floorplan.placements(4)
    return placements["g1"], placements["d1"], ladder.floorplan.geometry


def test_coupling_table():
    inductance = mutual.self_inductance(LINE)
    neighbours = mutual.mutual_inductance(Placement(0.0, 0.0), Placement(160.0, 0.0), LINE)
    mirrored = mutual.mutual_inductance(Placement(0.0, 0.0), Placement(160.0, 0.0, mirror=True), LINE)
    facing = mutual.mutual_inductance(*facing_coils())
    assert f"{inductance * 1e9:.3f}" == "0.979"
    assert (f"{neighbours * 1e12:+.2f}", f"{neighbours / inductance:+.4f}") == ("-18.59", "-0.0190")
    assert (f"{mirrored * 1e12:+.2f}", f"{mirrored / inductance:+.4f}") == ("+18.50", "+0.0189")
    assert (f"{facing * 1e12:+.2f}", f"{facing / inductance:+.4f}") == ("+1.21", "+0.0012")


def test_closing_the_coils_at_their_pins():
    neighbours = mutual.mutual_inductance(Placement(0.0, 0.0), Placement(160.0, 0.0), LINE)
    closed_neighbours = mutual.filament_mutual(closed(Placement(0.0, 0.0)), closed(Placement(160.0, 0.0)))
    first, second, geometry = facing_coils()
    facing = mutual.mutual_inductance(first, second, geometry)
    closed_facing = mutual.filament_mutual(closed(first, geometry), closed(second, geometry))
    assert f"{abs(closed_neighbours / neighbours - 1):.1%}" == "3.6%"
    assert f"{abs(closed_facing / facing - 1):.0%}" == "82%"
    assert f"{closed_facing * 1e12:.2f}" == "2.20"


def test_floorplan_couplings_move_the_answer():
    line = linefile.load(FLOORPLAN)
    amplifier = line.ladder.amplifier(4)
    plain = solve(replace(amplifier, couplings=()), line.frequency).s
    coupled = solve(amplifier, line.frequency).s

    def decibels(s):
        return 20 * np.log10(np.abs(s))

    forward = np.abs(decibels(coupled[:, 1, 0]) - decibels(plain[:, 1, 0]))
    reverse = decibels(plain[:, 0, 1]) - decibels(coupled[:, 0, 1])
    assert len(amplifier.couplings) == 20
    assert (line.frequency[0], line.frequency[-1]) == (1e9, 10e9)
    assert f"{forward.max():.3f}" == "0.155"
    assert (f"{reverse.min():.2f}", f"{reverse.max():.2f}") == ("0.35", "0.72")


def test_far_coils_against_the_dipole_limit():
    drawn = mutual.mutual_inductance(Placement(0.0, 0.0), Placement(1100.0, 0.0), FIRST_CUT)
    looped = mutual.filament_mutual(closed(Placement(0.0, 0.0), FIRST_CUT), closed(Placement(1100.0, 0.0), FIRST_CUT))
    assert f"{1 - drawn / DIPOLE:.0%}" == "23%"
    assert f"{looped / DIPOLE - 1:.1%}" == "1.9%"
