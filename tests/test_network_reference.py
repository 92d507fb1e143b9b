from pathlib import Path

import numpy as np
import pytest
import skrf

from leopard_ladder import linefile
from leopard_ladder.network import solve

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Each Touchstone file was written at 7b9cb7c, before the solve by
# elimination, by `.venv/bin/python -m leopard_ladder.cli network CASE.toml
# --touchstone network_reference/CASE.s2p`.
REFERENCE = CASES / "network_reference"
NAMES = ("amplifier_basic", "amplifier_floorplan", "amplifier_shielded", "amplifier_lossless")
RELATIVE = 1e-9                         # each entry at each point


def reference(path: Path, frequency: np.ndarray) -> np.ndarray:
    """S of a reference file, which must hold the line file's own sweep."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such reference")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.f.shape != frequency.shape or not np.allclose(network.f, frequency, rtol=1e-12, atol=0):
        raise ValueError(f"{path}: the sweep differs from the line file's")
    return network.s


def relative_difference(s: np.ndarray, expected: np.ndarray) -> float:
    return float(np.max(np.abs(s - expected) / np.abs(expected)))


@pytest.mark.parametrize("name", NAMES)
def test_solve_keeps_the_reference_answer(name):
    line = linefile.load(CASES / f"{name}.toml")
    expected = reference(REFERENCE / f"{name}.s2p", line.frequency)
    s = solve(line.ladder.amplifier(line.stages), line.frequency).s
    assert relative_difference(s, expected) <= RELATIVE


@pytest.mark.parametrize("factor, seen", [(1 + 1.01e-9, True), (1 - 1.01e-9, True), (1 + 0.99e-9, False)],
                         ids=["up-past", "down-past", "up-within"])
def test_comparison_sees_one_entry_just_past_the_limit(factor, seen):
    line = linefile.load(CASES / "amplifier_basic.toml")
    expected = reference(REFERENCE / "amplifier_basic.s2p", line.frequency)
    changed = expected.copy()
    changed[4, 0, 1] *= factor
    for first, second in ((changed, expected), (expected, changed)):
        assert (relative_difference(first, second) > RELATIVE) is seen


def test_missing_or_other_reference_fails(tmp_path):
    line = linefile.load(CASES / "amplifier_basic.toml")
    with pytest.raises(FileNotFoundError, match="no such reference"):
        reference(tmp_path / "absent.s2p", line.frequency)
    with pytest.raises(ValueError, match="the sweep differs"):
        reference(REFERENCE / "amplifier_shielded.s2p", line.frequency)
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0.01 0 0.2\n2e9 0.1 0\n")
    with pytest.raises(ValueError, match="not a readable Touchstone file"):
        reference(garbled, line.frequency)
