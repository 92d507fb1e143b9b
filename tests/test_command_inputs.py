import os
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cli, linereport, textfile

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ROOT / "tests" / "cases" / "amplifier_basic.toml"
RECORD = ROOT / "sizing" / "twa.record.toml"
STACK = ROOT / "sizing" / "stack.toml"
TARGETS = ROOT / "sizing" / "spirals.toml"
TEMPLATE = ROOT / "models" / "spiral.lib.in"


# FILES THAT ARE NOT UTF-8
def latin1(source: Path, folder: Path) -> Path:
    """The file with a Latin-1 e acute in its first comment, as an editor set to Latin-1 writes it."""
    path = folder / f"latin1_{source.name}"
    path.write_bytes(b"# r\xe9sum\xe9\n" + source.read_bytes())
    return path


def binary(folder: Path) -> Path:
    path = folder / "binary.toml"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe")
    return path


def refused(capsys, argv: list[str], path: Path) -> str:
    code = cli.main(argv)
    err = capsys.readouterr().err
    assert code == 2, err
    assert str(path) in err and "is not UTF-8 text" in err, err
    return err


@pytest.mark.parametrize("command", ["line", "network", "stages"])
@pytest.mark.parametrize("garble", ["latin1", "binary"])
def test_line_file_not_utf8(tmp_path, capsys, command, garble):
    path = latin1(AMPLIFIER, tmp_path) if garble == "latin1" else binary(tmp_path)
    err = refused(capsys, [command, str(path)], path)
    if garble == "latin1":
        assert "byte 0xe9 on line 1" in err


def test_targets_not_utf8(tmp_path, capsys):
    path = latin1(TARGETS, tmp_path)
    refused(capsys, ["spirals", str(path), "--stack", str(STACK)], path)


def test_record_not_utf8_for_spirals(tmp_path, capsys):
    path = latin1(RECORD, tmp_path)
    refused(capsys, ["spirals", str(TARGETS), "--stack", str(STACK), "--record", str(path)], path)


def test_stack_not_utf8_for_spirals(tmp_path, capsys):
    path = binary(tmp_path)
    refused(capsys, ["spirals", str(TARGETS), "--stack", str(path)], path)


@pytest.mark.parametrize("which", ["record", "stack"])
def test_spiral_model_inputs_not_utf8(tmp_path, capsys, which):
    record = latin1(RECORD, tmp_path) if which == "record" else RECORD
    stack = latin1(STACK, tmp_path) if which == "stack" else STACK
    output = tmp_path / "spiral.lib"
    refused(capsys, ["spiral-model", "--stack", str(stack), "--record", str(record), "--template", str(TEMPLATE),
                     "--output", str(output)], record if which == "record" else stack)
    assert not output.exists()


def test_views_record_not_utf8(tmp_path, capsys):
    path = latin1(RECORD, tmp_path)
    refused(capsys, ["views", str(path), "--schematic", f"{ROOT / 'xschem' / 'gain_cell.sch.in'}={tmp_path / 'g.sch'}",
                     "--tcl", str(tmp_path / "record.tcl")], path)


def test_utf8_text_is_read(tmp_path, capsys):
    """An e acute written as UTF-8 is ordinary text."""
    path = tmp_path / "amplifier.toml"
    path.write_bytes("# résumé\n".encode() + AMPLIFIER.read_bytes())
    assert cli.main(["network", str(path)]) == 0
    assert "network of 4 stages" in capsys.readouterr().out


# A SIZING RECORD WHERE A LINE FILE IS EXPECTED
@pytest.mark.parametrize("command", ["line", "network", "stages"])
def test_record_given_for_a_line_file(capsys, command):
    assert cli.main([command, str(RECORD)]) == 2
    err = capsys.readouterr().err
    assert "is a sizing record" in err and "reads a line file" in err and "section Command line" in err
    assert "unknown key" not in err


# STAGE COUNT AT THE TOP OF ITS RANGE
def test_stages_says_when_the_best_is_the_top_of_the_range(capsys):
    assert cli.main(["stages", str(AMPLIFIER), "--most", "3"]) == 0
    printed = capsys.readouterr().out
    best = [int(line.split()[-1]) for line in printed.splitlines() if line[:1] == " " and line.split()[0] != "f_ghz"]
    assert 3 in best
    assert "# best = 3 at " in printed and "is the top of the range searched (--most 3)" in printed


def test_stages_is_quiet_below_the_top_of_the_range(tmp_path, capsys):
    """With lossier coils from 6 to 10 GHz the best count stays below 12 at every point."""
    text = AMPLIFIER.read_text().replace("start_ghz = 1", "start_ghz = 6")
    text = text.replace("rs_ohm = 1.6", "rs_ohm = 5").replace("rs_ohm = 0.6", "rs_ohm = 4")
    path = tmp_path / "lossy.toml"
    path.write_text(text)
    assert cli.main(["stages", str(path), "--most", "12"]) == 0
    printed = capsys.readouterr().out
    best = [int(line.split()[-1]) for line in printed.splitlines() if line[:1] == " " and line.split()[0] != "f_ghz"]
    assert len(best) == 10 and max(best) == 11
    assert "top of the range" not in printed


def test_runs_of_points():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert linereport._runs(frequency, np.array([True, True, False, True, False])) == [(1.0, 2.0), (4.0, 4.0)]
    assert linereport._runs(frequency, np.array([False, False, True, True, True])) == [(3.0, 5.0)]
    assert linereport._runs(frequency, np.zeros(5, bool)) == []


# A UNILATERAL NETWORK
def unilateral_case(folder: Path) -> Path:
    """The basic case with no Cgd and no coupling, so nothing carries a signal backwards."""
    text = AMPLIFIER.read_text().replace("cgd_ff = 10", "cgd_ff = 0")
    path = folder / "unilateral.toml"
    path.write_text(text[:text.index("[[network.coupling]]")])
    return path


def test_unilateral_network_prints_bounds(tmp_path, capsys):
    assert cli.main(["network", str(unilateral_case(tmp_path))]) == 0
    printed = capsys.readouterr().out
    rows = [line.split() for line in printed.splitlines() if line[:1] == " " and line.split()[0] != "f_ghz"]
    assert len(rows) == 10
    for row in rows:
        assert row[3] == "<-200"
        assert row[5].startswith(">") and float(row[5][1:]) > 1e6
        assert float(row[2]) > 10                       # S21 is still printed as a number
    assert "S12 below -200 dB is rounding noise of a unilateral network" in printed


def test_bilateral_network_prints_numbers(capsys):
    assert cli.main(["network", str(AMPLIFIER)]) == 0
    printed = capsys.readouterr().out
    rows = [line.split() for line in printed.splitlines() if line[:1] == " " and line.split()[0] != "f_ghz"]
    assert all(-200 < float(row[3]) < 0 and float(row[5]) > 0 for row in rows)
    assert "rounding noise" not in printed


def s_matrix(s12_db: float, s11: float = 0.1, s22: float = 0.2, s21: float = 5.0) -> np.ndarray:
    s = np.zeros((1, 2, 2), complex)
    s[0] = [[s11, 10 ** (s12_db / 20)], [s21, s22]]
    return s


def test_unilateral_bound_just_either_side():
    assert linereport.unilateral_points(s_matrix(-200.1))[0]
    assert not linereport.unilateral_points(s_matrix(-199.9))[0]


def test_k_bound_sides():
    """K = N / (2 |S12 S21|): a positive N gives a lower bound, a negative N (|S11| near 1) an upper one."""
    below = linereport._unilateral_bounds(s_matrix(-250), np.array([True]))[0]
    assert below.startswith(">")
    numerator = 1 - 0.1 ** 2 - 0.2 ** 2 + (0.1 * 0.2) ** 2
    assert float(below[1:]) == pytest.approx(numerator / (2 * 5.0 * 1e-10), rel=1e-2)
    above = linereport._unilateral_bounds(s_matrix(-250, s11=1.2), np.array([True]))[0]
    assert above.startswith("<-")
    assert linereport._unilateral_bounds(s_matrix(-250, s21=0.0), np.array([True]))[0] == "undefined"


# GENERATED FILES WRITTEN ONLY WHEN THEY CHANGE
def test_write_keeps_an_unchanged_file(tmp_path):
    path = tmp_path / "generated.txt"
    assert textfile.write(path, "one\n")
    os.utime(path, ns=(10**18, 10**18))
    assert not textfile.write(path, "one\n")
    assert path.stat().st_mtime_ns == 10**18
    assert textfile.write(path, "two\n")
    assert path.read_text() == "two\n" and path.stat().st_mtime_ns != 10**18


def test_spirals_leaves_a_record_that_holds_its_coil(tmp_path, capsys):
    path = tmp_path / "record.toml"
    path.write_bytes(RECORD.read_bytes())
    os.utime(path, ns=(10**18, 10**18))
    assert cli.main(["spirals", str(TARGETS), "--stack", str(STACK), "--record", str(path)]) == 0
    assert "already holds these line and feed coils" in capsys.readouterr().out
    assert path.stat().st_mtime_ns == 10**18 and path.read_bytes() == RECORD.read_bytes()

    path.write_text(RECORD.read_text().replace("outer_um = 119.5", "outer_um = 118.5")
                    .replace("outer_um = 260.0", "outer_um = 250.0"))
    assert cli.main(["spirals", str(TARGETS), "--stack", str(STACK), "--record", str(path)]) == 0
    assert f"line and feed coils written to {path}" in capsys.readouterr().out
    assert path.read_bytes() == RECORD.read_bytes()
