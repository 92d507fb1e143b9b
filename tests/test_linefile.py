import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from leopard_ladder import cli, linefile
from leopard_ladder.amplifier import stage_gain
from leopard_ladder.section import propagate

ROOT = Path(__file__).resolve().parent.parent
BASIC = ROOT / "tests" / "cases" / "line_basic.toml"


def run_line(tmp_path: Path, text: str, capsys) -> tuple[int, str, str]:
    path = tmp_path / "line.toml"
    path.write_text(text)
    code = cli.main(["line", str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def edited(old: str, new: str) -> str:
    text = BASIC.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the base case"
    return text.replace(old, new)


# THE COMMAND
def test_line_command_prints_every_point(tmp_path, capsys):
    code, out, err = run_line(tmp_path, BASIC.read_text(), capsys)
    assert code == 0, err
    rows = [line for line in out.splitlines() if re.match(r"^\s+\d", line)]
    assert len(rows) == 10
    header = next(line for line in out.splitlines() if "f_ghz" in line).split()
    assert header == ["f_ghz", "alpha_g_np", "beta_g_rad", "alpha_d_np", "beta_d_rad", "zt_g_ohm", "zt_d_ohm",
                      "gain_4_db"]
    assert "model +6.476, published +1.000" in out


def test_printed_columns_are_the_gate_and_drain_lines(tmp_path, capsys):
    """The printed table holds the gate line's figures under alpha_g and the drain line's under alpha_d."""
    code, out, _ = run_line(tmp_path, BASIC.read_text(), capsys)
    assert code == 0
    line = linefile.load(BASIC)
    gate = propagate(line.gate, line.frequency)
    drain = propagate(line.drain, line.frequency)
    gain = stage_gain(line.gate, line.drain, line.transconductance, 4, line.frequency)
    rows = np.array([[float(value) for value in text.split()] for text in out.splitlines() if re.match(r"^\s+\d", text)])
    np.testing.assert_allclose(rows[:, 1], gate.alpha, rtol=1e-5)
    np.testing.assert_allclose(rows[:, 3], drain.alpha, rtol=1e-5)
    np.testing.assert_allclose(rows[:, 2], gate.beta, rtol=1e-5)
    np.testing.assert_allclose(rows[:, 4], drain.beta, rtol=1e-5)
    np.testing.assert_allclose(rows[:, 7], gain.gain_db, rtol=1e-5)


def test_tables_are_interpolated_onto_the_sweep():
    line = linefile.load(BASIC)
    np.testing.assert_allclose(line.gate.capacitance, 0.40e-12 + 0.004e-12 * np.arange(1, 11), rtol=1e-12)
    assert line.gate.conductance[4] == pytest.approx(0.5e-3)            # 5 GHz, a table point
    assert line.gate.conductance[6] == pytest.approx(1.1e-3)            # 7 GHz, between 0.5 and 2.0 mS
    assert np.angle(line.transconductance[-1], deg=True) == pytest.approx(-25)
    assert line.drain.padding == pytest.approx(0.22e-12)
    assert line.gate.padding is None


def test_command_exits_non_zero_on_bad_input(tmp_path):
    path = tmp_path / "line.toml"
    path.write_text(edited("ls_nh = 1.1", "ls_nh = 0"))
    result = subprocess.run([sys.executable, "-m", "leopard_ladder.cli", "line", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "gate.ls_nh" in result.stderr
    assert result.stdout == ""


# BAD INPUT
@pytest.mark.parametrize("old, new, message", [
    ("ls_nh = 1.1", "ls_nh = 0", "gate.ls_nh: 0 must be above zero"),
    ("ls_nh = 1.0", "ls_nh = -1.0", "drain.ls_nh: -1.0 must be above zero"),
    ("cds_pf = 0.16", "cds_pf = 0", "drain.cds_pf: 0 must be above zero"),
    ("cx_pf = 0.22", "cx_pf = -0.22", "drain.cx_pf: -0.22 must be above zero"),
    ("value = [0.40, 0.44]", "value = [0.40, -0.44]", "gate.cgs_pf.value: -0.44 must be above zero"),
    ("cds_pf = 0.16", "cds_pf = nan", "drain.cds_pf: nan is not a finite number"),
    ("rs_ohm = 1.6", "rs_ohm = inf", "gate.rs_ohm: inf is not a finite number"),
    ("rs_ohm = 1.6", "rs_ohm = -0.1", "gate.rs_ohm: -0.1 must not be negative"),
    ("rs_ohm = 1.6", 'rs_ohm = "1.6"', "gate.rs_ohm: must be a number"),
    ("start_ghz = 1\nstop_ghz = 10\npoints = 10", "list_ghz = [1, 2, 2, 3]",
     "frequency.list_ghz: 2 GHz after 2 GHz does not increase"),
    ("start_ghz = 1\nstop_ghz = 10\npoints = 10", "list_ghz = [1, 3, 2]",
     "frequency.list_ghz: 2 GHz after 3 GHz does not increase"),
    ("stop_ghz = 10", "stop_ghz = 0.5", "frequency.stop_ghz: 0.5 GHz does not lie above start_ghz 1 GHz"),
    ("start_ghz = 1", "start_ghz = 0", "frequency.start_ghz: 0 must be above zero"),
    ("points = 10", "points = 1", "frequency.points: must be a whole number of at least 2"),
    ("rs_ohm = 1.6\n", "", "gate.rs_ohm: missing key"),
    ("[drain]\nls_nh = 1.0", "[drain]", "drain.ls_nh: missing key"),
    ("rsi_ohm = 500\n\n[gate.right]", "\n[gate.right]", "gate.left.rsi_ohm: missing key"),
    ("ls_nh = 1.1", "ls_nh = 1.1\ncx_pf = 0.2", "gate.cx_pf: unknown key"),
    ("csi_ff = 20\nrsi_ohm = 500\n\n[gate.right]", "csi_ff = 20\n\n[gate.right]",
     "gate.left.rsi_ohm: missing key, as csi_ff and rsi_ohm go together"),
    ("ls_nh = 1.1", "ls_nh = 1.1\nls_uh = 0.0011", "gate.ls_uh: unknown key"),
    ("[cell]", "[cells]", "cells: unknown key"),
    ("stages = 4", "stages = 0", "cell.stages: must be a whole number of at least 1"),
    ("stages = 4", "stages = 2.5", "cell.stages: must be a whole number of at least 1"),
    ("f_ghz = [0, 10], value = [0.40, 0.44]", "f_ghz = [2, 10], value = [0.40, 0.44]",
     "gate.cgs_pf: the sweep from 1 to 10 GHz is outside the table's 2 to 10 GHz"),
    ("f_ghz = [0, 10], value = [0.40, 0.44]", "f_ghz = [0, 9.5], value = [0.40, 0.44]",
     "gate.cgs_pf: the sweep from 1 to 10 GHz is outside the table's 0 to 9.5 GHz"),
    ("f_ghz = [0, 10], value = [0.40, 0.44]", "f_ghz = [10, 0], value = [0.40, 0.44]",
     "gate.cgs_pf.f_ghz: does not increase"),
    ("f_ghz = [0, 10], value = [0.40, 0.44]", "f_ghz = [0, 10], value = [0.40, 0.42, 0.44]",
     "gate.cgs_pf: f_ghz has 2 points and value has 3"),
    ("frequency_ghz = 10", "frequency_ghz = 9.5",
     "published.statement[0].frequency_ghz: 9.5 GHz is not a point of the sweep"),
    ('figure = "alpha_ratio"', 'figure = "gamma_ratio"', "published.statement[0].figure: 'gamma_ratio' is not one of"),
])
def test_bad_input_names_the_field(tmp_path, capsys, old, new, message):
    code, out, err = run_line(tmp_path, edited(old, new), capsys)
    assert code != 0
    assert message in err
    assert "Traceback" not in err


def test_garbled_and_missing_files(tmp_path, capsys):
    code, _, err = run_line(tmp_path, BASIC.read_text()[:200] + "\n[gate\n", capsys)
    assert code != 0 and "the line file is not valid TOML" in err

    code = cli.main(["line", str(tmp_path / "absent.toml")])
    assert code != 0 and "the line file is missing" in capsys.readouterr().err


# JUST INSIDE EACH LIMIT
@pytest.mark.parametrize("old, new", [
    ("ls_nh = 1.1", "ls_nh = 1e-6"),
    ("rs_ohm = 1.6", "rs_ohm = 0"),
    ("start_ghz = 1\nstop_ghz = 10\npoints = 10", "list_ghz = [1, 9.999999, 10]"),
    ("points = 10", "points = 2"),
    ("stages = 4", "stages = 1"),
    ("f_ghz = [0, 10], value = [0.40, 0.44]", "f_ghz = [1, 10], value = [0.40, 0.44]"),
    ("ggs_ms = { f_ghz = [0, 5, 10], value = [0, 0.5, 2.0] }", "ggs_ms = -0.5"),
    ("cox_ff = 30\ncsi_ff = 20\nrsi_ohm = 500\n\n[gate.right]", "cox_ff = 30\n\n[gate.right]"),
])
def test_values_just_inside_the_limits_pass(tmp_path, capsys, old, new):
    code, out, err = run_line(tmp_path, edited(old, new), capsys)
    assert code == 0, err
