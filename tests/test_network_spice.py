import shutil
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import ngspice
from leopard_ladder.network import Amplifier, Cell, Coupling, Spiral, elements_of, solve, spice_netlist
from leopard_ladder.ngspice import SP_DATA, SpiceError
from leopard_ladder.section import Substrate

# SWEEP AND TOLERANCES
START_HZ = 0.1e9
STOP_HZ = 20e9
POINTS = 1001
FREQUENCY = np.linspace(START_HZ, STOP_HZ, POINTS)
TOLERANCE_DB = 0.05
TOLERANCE_DEGREES = 0.5

# The phase of an entry is compared at every point where its magnitude is
# at or above this floor, S12 included. Below it the phase of a solution
# would be its rounding noise, so a point under the floor fails the test
# rather than being skipped.
PHASE_FLOOR_DB = -120.0

COUPLINGS = (
    Coupling("g1", "g2", 20e-12),
    Coupling("g1", "d1", -15e-12),
    Coupling("d5", "feed", 30e-12),
)


# AMPLIFIER
def amplifier(couplings=COUPLINGS) -> Amplifier:
    cell = Cell.lumped(FREQUENCY, cgs=0.42e-12, cgd=10e-15, cds=0.15e-12, gm=83e-3, ggs=1e-3, gds=0.3e-3)
    line = Spiral(1.08e-9, 1.6, left=Substrate(30e-15, 20e-15, 500.0), right=Substrate(31e-15, 19e-15, 520.0))
    return Amplifier(
        gate_spirals=(line,) * 5, drain_spirals=(line,) * 5, cells=(cell,) * 4,
        feed=Spiral(10e-9, 5.0, winding=30e-15),
        input_block=10e-12, output_block=10e-12,
        gate_termination=50.0, drain_termination=50.0,
        gate_termination_block=10e-12, drain_termination_block=10e-12,
        decoupling=20e-12, padding=0.25e-12, pad=50e-15, gate_bias=10e3,
        couplings=couplings,
    )


def decibels(s: np.ndarray) -> np.ndarray:
    return 20 * np.log10(np.abs(s))


def worst(s: np.ndarray, reference: np.ndarray) -> tuple[float, float]:
    """The largest magnitude difference in dB and phase difference in degrees over every point and entry."""
    magnitude = np.abs(decibels(s) - decibels(reference))
    phase = np.abs(np.angle(s / reference, deg=True))
    return float(magnitude.max()), float(phase.max())


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    netlist = spice_netlist(elements_of(amplifier(), FREQUENCY), "4-stage amplifier, lumped cells")
    deck = ngspice.sp_deck("4-stage amplifier between two 50 ohm ports", netlist, START_HZ, STOP_HZ, POINTS)
    run = ngspice.run(deck, tmp_path_factory.mktemp("network") / "sp", timeout_s=60.0, data=(SP_DATA,))
    frequency, s = ngspice.read_sp(run.folder / SP_DATA, POINTS)
    return run, frequency, s


@pytest.fixture(scope="module")
def tool():
    return solve(amplifier(), FREQUENCY).s


# NETWORK AGAINST NGSPICE
def test_sweep_matches_grid(spice):
    _, frequency, _ = spice
    assert frequency[0] == pytest.approx(START_HZ, rel=1e-9)
    assert frequency[-1] == pytest.approx(STOP_HZ, rel=1e-9)
    np.testing.assert_allclose(frequency, FREQUENCY, rtol=1e-9, atol=0)


@pytest.mark.parametrize("row, column", [(0, 0), (1, 0), (0, 1), (1, 1)], ids=["S11", "S21", "S12", "S22"])
def test_solution_matches_ngspice(spice, tool, row, column):
    _, _, s = spice
    expected = tool[:, row, column]
    found = s[:, row, column]
    assert decibels(expected).min() >= PHASE_FLOOR_DB, "a point lies under the phase floor"

    magnitude = np.abs(decibels(found) - decibels(expected))
    phase = np.abs(np.angle(found / expected, deg=True))
    where = int(np.argmax(magnitude))
    assert magnitude.max() <= TOLERANCE_DB, f"{magnitude.max():.3g} dB at {FREQUENCY[where] / 1e9:.3f} GHz"
    where = int(np.argmax(phase))
    assert phase.max() <= TOLERANCE_DEGREES, f"{phase.max():.3g} degrees at {FREQUENCY[where] / 1e9:.3f} GHz"


def test_forward_and_reverse_differ(tool):
    # A reader that put S_2_1 in place of S_1_2 must fail the comparison
    assert decibels(tool[:, 1, 0]).max() > 15
    assert decibels(tool[:, 0, 1]).max() < -10
    magnitude, _ = worst(np.swapaxes(tool, 1, 2), tool)
    assert magnitude > TOLERANCE_DB


@pytest.mark.parametrize("index", range(len(COUPLINGS)), ids=[f"{c.first}-{c.second}" for c in COUPLINGS])
@pytest.mark.parametrize("change", ["negated", "dropped"])
def test_coupling_change_is_seen(spice, index, change):
    _, _, s = spice
    couplings = list(COUPLINGS)
    if change == "negated":
        couplings[index] = replace(couplings[index], mutual=-couplings[index].mutual)
    else:
        del couplings[index]
    changed = solve(amplifier(tuple(couplings)), FREQUENCY).s
    magnitude, phase = worst(s, changed)
    assert magnitude > TOLERANCE_DB or phase > TOLERANCE_DEGREES


@pytest.mark.parametrize("offset_db, offset_degrees, seen", [
    (0.06, 0.0, True), (-0.06, 0.0, True), (0.04, 0.0, False),
    (0.0, 0.6, True), (0.0, -0.6, True), (0.0, 0.4, False),
], ids=["up-0.06dB", "down-0.06dB", "up-0.04dB", "lead-0.6deg", "lag-0.6deg", "lead-0.4deg"])
def test_comparison_sees_one_point_past_tolerance(tool, offset_db, offset_degrees, seen):
    changed = tool.copy()
    smallest = np.unravel_index(np.argmin(np.abs(tool)), tool.shape)
    changed[smallest] *= 10 ** (offset_db / 20) * np.exp(1j * np.radians(offset_degrees))
    for first, second in ((changed, tool), (tool, changed)):
        magnitude, phase = worst(first, second)
        assert (magnitude > TOLERANCE_DB or phase > TOLERANCE_DEGREES) is seen


@pytest.mark.parametrize("start, stop, points, reference", [
    (START_HZ, STOP_HZ, 1, 50.0), (0.0, STOP_HZ, POINTS, 50.0), (STOP_HZ, STOP_HZ, POINTS, 50.0),
    (STOP_HZ, START_HZ, POINTS, 50.0), (START_HZ, STOP_HZ, POINTS, 0.0), (START_HZ, STOP_HZ, POINTS, float("nan")),
], ids=["one-point", "zero-start", "no-span", "reversed", "zero-reference", "nan-reference"])
def test_sp_deck_rejects_sweep(start, stop, points, reference):
    with pytest.raises(SpiceError, match="sp sweep"):
        ngspice.sp_deck("sweep", "", start, stop, points, reference)


def test_sp_deck_two_points():
    deck = ngspice.sp_deck("sweep", ".subckt amplifier in out\n.ends amplifier\n", START_HZ, STOP_HZ, 2, 75.0)
    assert ".sp lin 2 100000000 20000000000" in deck
    assert "portnum 2 z0 75" in deck


# RUNNER
SMALL_DECK = """* divider
R1 a b 1k
R2 b 0 1k
V1 a 0 1
.control
op
wrdata data.txt v(b)
{extra}
.endc
.end
"""


def test_runner_reads_no_spiceinit(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("echo spiceinit_was_read\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(home))

    # The same deck run plainly in that HOME shows the marker
    deck = home / "deck.cir"
    deck.write_text(SMALL_DECK.format(extra=""))
    plain = subprocess.run([shutil.which("ngspice"), "-b", str(deck)], cwd=tmp_path, capture_output=True,
                           text=True, timeout=60)
    assert "spiceinit_was_read" in plain.stdout + plain.stderr

    run = ngspice.run(SMALL_DECK.format(extra=""), tmp_path / "run", data=("data.txt",))
    assert "spiceinit_was_read" not in run.output
    assert (tmp_path / "run" / ngspice.DECK).is_file()
    assert (tmp_path / "run" / ngspice.OUTPUT).read_text() == run.output


def test_runner_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        ngspice.run(SMALL_DECK.format(extra=""), tmp_path / "run", data=("data.txt",))


@pytest.mark.parametrize("deck, message", [
    ("* bad\nR1 a 0 1k\nhello world\nV1 a 0 1\n.control\nop\n.endc\n.end\n", "exited with 1"),
    ("* bad\nR1 a 0 1k\nL1 a 0 1n\nK1 L1 L2 0.5\nV1 a 0 1\n.control\nop\n.endc\n.end\n", "exited with 1"),
    (SMALL_DECK.format(extra="quit 3"), "exited with 3"),
    (SMALL_DECK.format(extra="wrdata more.txt v(nowhere)"), "Error: no such vector nowhere"),
    (SMALL_DECK.format(extra="frobnicate"), "frobnicate: no such command available"),
    (SMALL_DECK.format(extra="").replace("R2 b 0 1k", "R2 b 0"), "instance line, ignored"),
    (SMALL_DECK.format(extra="").replace("R2 b 0 1k", "R2 b 0 1k\nL1 a 0 1n\nL2 b 0 1n\nK1 L1 L2 1.5"), "not positive definite"),
], ids=["bad-line", "missing-inductor", "exit-status", "error-with-exit-0", "unknown-command", "dropped-element", "coupling-above-one"])
def test_runner_rejects(tmp_path, deck, message):
    with pytest.raises(SpiceError, match=message):
        ngspice.run(deck, tmp_path / "run", data=("data.txt",))


def test_runner_without_data_file(tmp_path):
    deck = SMALL_DECK.format(extra="").replace("wrdata data.txt v(b)", "print v(b)")
    with pytest.raises(SpiceError, match="wrote no data file data.txt"):
        ngspice.run(deck, tmp_path / "run", data=("data.txt",))


def test_runner_time_out(tmp_path):
    # The loop ends on its count after some seconds, so a runner without a
    # time-out would still return and fail the match below.
    deck = SMALL_DECK.format(extra="let count = 0\nwhile count < 1000000\nlet count = count + 1\nend")
    start = time.perf_counter()
    with pytest.raises(SpiceError, match=r"did not finish within 0\.5 s"):
        ngspice.run(deck, tmp_path / "run", timeout_s=0.5, data=("data.txt",))
    assert time.perf_counter() - start < 10


def test_runner_needs_fresh_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "data.txt").write_text("stale\n")
    with pytest.raises(SpiceError, match="not empty"):
        ngspice.run(SMALL_DECK.format(extra=""), folder, data=("data.txt",))


# S PARAMETER DATA
def rewritten(spice, tmp_path, change) -> Path:
    run, _, _ = spice
    text = (run.folder / SP_DATA).read_text()
    path = tmp_path / SP_DATA
    path.write_text(change(text))
    return path


def test_data_point_count(spice, tmp_path):
    path = rewritten(spice, tmp_path, lambda text: text)
    frequency, s = ngspice.read_sp(path, POINTS)
    assert frequency.shape == (POINTS,) and s.shape == (POINTS, 2, 2)
    for points in (POINTS - 1, POINTS + 1):
        with pytest.raises(SpiceError, match=f"{POINTS} points, the deck asked for {points}"):
            ngspice.read_sp(path, points)


def test_data_entries_in_place(spice, tmp_path):
    # A file whose S_2_1 and S_1_2 columns trade places gives the transpose
    run, _, s = spice
    header, *rows = (run.folder / SP_DATA).read_text().splitlines()
    swapped = [header]
    for row in rows:
        fields = row.split()
        fields[3:5], fields[5:7] = fields[5:7], fields[3:5]
        swapped.append(" ".join(fields))
    path = tmp_path / SP_DATA
    path.write_text("\n".join(swapped) + "\n")
    _, read = ngspice.read_sp(path, POINTS)
    np.testing.assert_array_equal(read, np.swapaxes(s, 1, 2))


def cut_last_row(text: str) -> str:
    return "".join(text.splitlines(keepends=True)[:-1])


def garble(row: int, field: int, value: str):
    def change(text: str) -> str:
        lines = text.splitlines()
        fields = lines[row].split()
        fields[field] = value
        lines[row] = " ".join(fields)
        return "\n".join(lines) + "\n"
    return change


def cut_inside_last_number(text: str) -> str:
    # Leaves the last value as ...e-0, which still parses
    return text.rstrip("\n")[:-2]


def drop_field(text: str) -> str:
    lines = text.splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    return "\n".join(lines) + "\n"


def swap_rows(text: str) -> str:
    lines = text.splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "the data file is empty"),
    (cut_last_row, f"{POINTS - 1} points, the deck asked for {POINTS}"),
    (lambda text: text.rstrip("\n")[:-40], "cut short"),
    (cut_inside_last_number, "cut short"),
    (drop_field, "line 501 has 8 values, expected 9"),
    (garble(300, 4, "1.2e-0x"), "line 301 holds a value that is not a number"),
    (garble(300, 4, "nan"), "line 301 holds a value that is not finite"),
    (garble(0, 3, "real(S_1_2)"), "line 1 names"),
    (swap_rows, "not positive and increasing"),
    (garble(1, 0, "0"), "not positive and increasing"),
], ids=["empty", "row-missing", "cut-in-row", "cut-in-number", "field-missing", "garbled-number", "nan",
        "wrong-vector", "rows-out-of-order", "zero-frequency"])
def test_data_faults(spice, tmp_path, change, message):
    path = rewritten(spice, tmp_path, change)
    with pytest.raises(SpiceError, match=message):
        ngspice.read_sp(path, POINTS)


def test_data_file_missing(tmp_path):
    with pytest.raises(SpiceError, match="no such data file"):
        ngspice.read_sp(tmp_path / SP_DATA, POINTS)


def test_runner_keeps_deck_and_output(spice):
    run, _, _ = spice
    assert (run.folder / ngspice.DECK).read_text().startswith("* 4-stage amplifier")
    assert (run.folder / ngspice.OUTPUT).read_text() == run.output
    assert f"No. of Data Rows : {POINTS}" in run.output
