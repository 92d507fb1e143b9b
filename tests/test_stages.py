from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import linefile
from leopard_ladder.amplifier import feed_split, optimum_stages, stage_sweep, weighted_gain
from leopard_ladder.section import SectionError

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ROOT / "tests" / "cases" / "amplifier_basic.toml"
TABLE2 = ROOT / "tests" / "fixtures" / "carls_table2_vgs055.toml"


# MATCH WEIGHTING
def test_weighting_hand_point():
    """G = 10, |S11| = 0.5, |S22| = 0.2: 10 x 0.75 x 0.96 = 7.2."""
    assert weighted_gain([10.0], [0.5], [0.2j])[0] == pytest.approx(7.2, rel=1e-12)
    assert weighted_gain([10.0], [0.2j], [0.5])[0] == pytest.approx(7.2, rel=1e-12)


def test_weighting_limits():
    assert weighted_gain([10.0], [1.0], [0.0])[0] == 0.0
    with pytest.raises(SectionError, match=r"^s11: \|S11\| = 1 at point 0 is above 1"):
        weighted_gain([10.0], [1.0 + 1e-9], [0.0])
    with pytest.raises(SectionError, match=r"^s22: "):
        weighted_gain([10.0, 10.0], [0.1, 0.1], [0.1, 1.5])


@pytest.mark.parametrize("gain, s11, s22", [
    ([10.0, 10.0], [0.1], [0.1, 0.1]),
    ([10.0], [0.1, 0.1], [0.1]),
    ([10.0, 10.0, 10.0], [0.1, 0.1], [0.1, 0.1, 0.1]),
])
def test_weighting_refuses_arrays_of_different_lengths(gain, s11, s22):
    with pytest.raises(SectionError, match="differ in shape"):
        weighted_gain(gain, s11, s22)


def test_weighting_refuses_garbled_values():
    with pytest.raises(SectionError, match=r"^s11: .*not a finite number"):
        weighted_gain([10.0], [np.nan], [0.1])
    with pytest.raises(SectionError, match=r"^gain: "):
        weighted_gain([-1.0], [0.1], [0.1])


# FEED SPLIT
def test_feed_split_hand_point():
    """Z_DC = 5 + j100 and Z_L = 50 - j10 ohm at 1 V peak.

    P_L = 50 / (2 x 2600) = 9.6154 mW and P_DC = 5 / (2 x 10025) = 0.24938 mW,
    so 97.47% reaches the load; swapped, only 2.53% would.
    """
    split = feed_split(5 + 100j, 50 - 10j)
    assert split.load[0] == pytest.approx(9.6154e-3, rel=1e-4)
    assert split.feed[0] == pytest.approx(0.24938e-3, rel=1e-4)
    assert split.total[0] == pytest.approx(split.load[0] + split.feed[0], rel=1e-12)
    assert split.load_fraction[0] == pytest.approx(0.97472, abs=1e-5)
    assert feed_split(50 - 10j, 5 + 100j).load_fraction[0] == pytest.approx(0.02528, abs=1e-5)


def test_feed_split_scales_with_voltage():
    assert feed_split(5 + 100j, 50 - 10j, voltage=2.0).total[0] == pytest.approx(
        4 * feed_split(5 + 100j, 50 - 10j).total[0], rel=1e-12)


@pytest.mark.parametrize("z_dc, z_load, words", [
    (None, [50.0], r"^z_dc: missing"),
    ([5 + 100j], None, r"^z_load: missing"),
    ([5 + 100j, 5 + 100j], [50.0], "differ in shape"),
    ([0.0], [50.0], r"^z_dc: is zero"),
    ([5 + 100j], [np.nan], r"^z_load: holds a value that is not a finite number"),
    ([-5 + 30j], [50.0], r"^z_dc: .* has a negative real part"),
    ([5 + 100j, 5 + 100j], [50.0, -1e-9 + 50j], r"^z_load: .* at point 2 has a negative real part"),
])
def test_feed_split_bad_input(z_dc, z_load, words):
    with pytest.raises(SectionError, match=words):
        feed_split(z_dc, z_load)


def test_feed_split_takes_a_lossless_feed():
    """A real part of zero is passive, and a lossless feed takes no power; -1e-9 ohm just
    past it is refused by the case above."""
    split = feed_split(0 + 100j, 50.0)
    assert split.feed[0] == 0.0
    assert split.load_fraction[0] == pytest.approx(1.0, rel=1e-12)


# OPTIMUM STAGE COUNT
def test_optimum_picks_the_highest_in_both_orders():
    gains = [[10.0, 6.0], [12.0, 5.0]]
    assert list(optimum_stages([2, 4], gains)) == [4, 2]
    assert list(optimum_stages([4, 2], gains[::-1])) == [4, 2]
    assert list(optimum_stages([4, 2], gains)) == [2, 4]


def test_optimum_tie_goes_to_fewer_stages():
    """Equal gains, and gains 0.0009 dB apart, both go to the fewer stages; 0.0011 dB apart does not."""
    assert list(optimum_stages([6, 3], [[8.0], [8.0]])) == [3]
    assert list(optimum_stages([3, 6], [[8.0], [8.0009]])) == [3]
    assert list(optimum_stages([3, 6], [[8.0], [8.0011]])) == [6]


@pytest.mark.parametrize("counts, gains, words", [
    ([0, 1], [[1.0], [2.0]], r"^stages: 0 "),
    ([1, 2.5], [[1.0], [2.0]], r"^stages: 2.5 "),
    ([1, 1], [[1.0], [2.0]], "appears twice"),
    ([1, 2], [[1.0, 2.0]], r"^gains: shape"),
    ([1, 2], [[1.0], [np.nan]], "not a finite number"),
])
def test_optimum_bad_input(counts, gains, words):
    with pytest.raises(SectionError, match=words):
        optimum_stages(counts, gains)


# THE SWEEP
def test_sweep_weights_each_count_by_its_own_network():
    line = linefile.load(AMPLIFIER)
    sweep = stage_sweep(line.ladder, [1, 4], line.frequency)
    for row, count in enumerate(sweep.counts):
        expected = sweep.gain_db[row] + 10 * np.log10((1 - np.abs(sweep.s11[row]) ** 2)
                                                      * (1 - np.abs(sweep.s22[row]) ** 2))
        np.testing.assert_allclose(sweep.weighted_db[row], expected, rtol=1e-12)
    assert not np.allclose(sweep.s11[0], sweep.s11[1])


def test_published_values_show_the_published_trend():
    """On the traveling wave paper's Table 2 values, more stages are best at low frequency
    and fewer at high frequency."""
    line = linefile.load(TABLE2)
    sweep = stage_sweep(line.ladder, range(1, 11), line.frequency)
    low = sweep.optimum[line.frequency <= 4e9]
    high = sweep.optimum[line.frequency >= 8e9]
    assert low.min() >= 4
    assert high.max() <= 4
    assert low.mean() > high.mean() + 3
    assert sweep.optimum[-1] < sweep.optimum[0]


@pytest.mark.parametrize("stages", [0, -2, 1.5, True])
def test_ladder_refuses_bad_stage_count(stages):
    line = linefile.load(AMPLIFIER)
    with pytest.raises(SectionError, match=r"^stages: "):
        line.ladder.amplifier(stages)
