import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import ngspice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bench_network", ROOT / "tools" / "bench_network.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# The end of one ngspice-45 run of the bench's deck
OUTPUT = """Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1001
Total analysis time (seconds) = 0.0129008
Note: Simulation executed from .control section
"""
FIGURES = ("points", "stages", "couplings", "repeats", "tool_solve_s", "ngspice_analysis_s", "solve_ratio",
           "tool_process_s", "ngspice_process_s", "process_ratio", "max_difference_db",
           "max_difference_degrees", "s21_max_db")


# NGSPICE'S ANALYSIS TIME
def test_analysis_time_is_read():
    assert bench.analysis_seconds(OUTPUT) == 0.0129008


@pytest.mark.parametrize("output, words", [
    (OUTPUT.replace("Total analysis time (seconds) = 0.0129008\n", ""), "0 times, expected once"),
    (OUTPUT.replace("0.0129008", "0.01290x8"), "'0.01290x8' is not a number"),
    (OUTPUT.replace("0.0129008", ""), "'' is not a number"),
    (OUTPUT.replace("0.0129008", "nan"), "'nan' is not a time above zero"),
    (OUTPUT.replace("0.0129008", "0"), "'0' is not a time above zero"),
    (OUTPUT.replace("0.0129008", "-0.0129008"), "'-0.0129008' is not a time above zero"),
    (OUTPUT + "Total analysis time (seconds) = 0.0129008\n", "2 times, expected once"),
    (OUTPUT.replace("Total analysis time", "AC analysis time"), "0 times, expected once"),
], ids=["missing", "garbled", "empty", "nan", "zero", "negative", "twice", "other-time"])
def test_analysis_time_that_cant_be_read_fails(output, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.analysis_seconds(output)


def test_deck_prints_the_analysis_time_after_its_run():
    deck = ngspice.sp_deck("divider", ".subckt amplifier in out\nR1 in out 50\n.ends amplifier\n", 1e9, 2e9, 3)
    lines = bench.timed_deck(deck).splitlines()
    assert lines[lines.index("run") + 1] == "rusage time"
    with pytest.raises(bench.BenchError, match="0 run commands"):
        bench.timed_deck(deck.replace("\nrun\n", "\n"))
    with pytest.raises(bench.BenchError, match="2 run commands"):
        bench.timed_deck(deck.replace("\nrun\n", "\nrun\nrun\n"))


def test_ngspice_run_without_its_analysis_time_fails(tmp_path):
    deck = ngspice.sp_deck("divider", ".subckt amplifier in out\nR1 in out 50\n.ends amplifier\n", 1e9, 2e9, 3)
    seconds, analysis, frequency, s = bench.spice_run(bench.timed_deck(deck), tmp_path / "timed", 3)
    assert seconds > analysis > 0
    assert frequency.shape == (3,) and s.shape == (3, 2, 2)
    with pytest.raises(bench.BenchError, match="0 times, expected once"):
        bench.spice_run(deck, tmp_path / "plain", 3)


# AGREEMENT
def s_parameters() -> np.ndarray:
    points = np.linspace(1, 2, 5)
    return np.stack([np.stack([0.1 * points + 0.2j, 0.01j * points], -1),
                     np.stack([5 - 2j * points, 0.3 + 0.1j * points], -1)], -2)


@pytest.mark.parametrize("offset_db, offset_degrees, agrees", [
    (0.0501, 0.0, False), (-0.0501, 0.0, False), (0.0499, 0.0, True),
    (0.0, 0.501, False), (0.0, -0.501, False), (0.0, 0.499, True),
], ids=["up-past", "down-past", "up-within", "lead-past", "lag-past", "lead-within"])
def test_agreement_just_past_each_limit(offset_db, offset_degrees, agrees):
    reference = s_parameters()
    changed = reference.copy()
    changed[3, 0, 1] *= 10 ** (offset_db / 20) * np.exp(1j * np.radians(offset_degrees))
    for first, second in ((changed, reference), (reference, changed)):
        assert bench.agree(*bench.differences(first, second)) is agrees


def test_a_difference_that_is_not_a_number_is_no_agreement():
    reference = s_parameters()
    changed = reference.copy()
    changed[2, 1, 1] = np.nan
    assert not bench.agree(*bench.differences(changed, reference))


# VERDICT
@pytest.mark.parametrize("tool_s, spice_s, words", [
    (1.0, 99.99, "99.99 times as fast as ngspice; the aim of 100 times as fast is not met"),
    (1.0, 100.0, "100.00 times as fast as ngspice; the aim of 100 times as fast is met"),
    (1.0, 100.01, "100.01 times as fast as ngspice; the aim of 100 times as fast is met"),
    (0.25, 0.02, "the tool takes 12.50 times as long as ngspice; the aim of 100 times as fast is not met"),
])
def test_verdict_says_whether_the_aim_is_met(tool_s, spice_s, words):
    line = bench.verdict("solve", tool_s, spice_s)
    assert line.startswith("verdict: solve: ")
    assert line.endswith(words)


@pytest.mark.parametrize("tool_s, spice_s", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_verdict_refuses_a_time_it_cant_compare(tool_s, spice_s):
    with pytest.raises(bench.BenchError, match="is not a time above zero"):
        bench.verdict("solve", tool_s, spice_s)


# PROCESSES
def test_failing_process_fails_the_bench(tmp_path):
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.timed_process([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, {})
    with pytest.raises(bench.BenchError, match="no-such-program"):
        bench.timed_process([str(tmp_path / "no-such-program")], tmp_path, {})


# WHOLE BENCH
def test_bench_prints_its_figures_then_its_verdicts(tmp_path, capsys):
    assert bench.main(["--repeats", "1", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines[1:-2])
    assert tuple(figures) == FIGURES
    for name, value in figures.items():
        assert np.isfinite(float(value)), name
    assert float(figures["ngspice_analysis_s"]) < float(figures["ngspice_process_s"])
    assert [line.split(":")[0] for line in lines[-2:]] == ["verdict", "verdict"]


def test_bench_states_no_speed_for_different_answers(tmp_path, capsys, monkeypatch):
    # A netlist with another gm gives ngspice another answer
    written = bench.spice_netlist

    def netlist(elements, title):
        return written(elements, title).replace(" 0.083\n", " 0.09\n")

    monkeypatch.setattr(bench, "spice_netlist", netlist)
    assert bench.main(["--repeats", "1", "--folder", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("verdict: the tool and ngspice differ by more than 0.05 dB")


def test_bench_refuses_a_line_file_without_network(tmp_path, capsys):
    code = bench.main(["--line-file", str(ROOT / "tests" / "cases" / "line_basic.toml"), "--folder", str(tmp_path)])
    assert code == 1
    assert "needs a line file with a [network] table" in capsys.readouterr().err
