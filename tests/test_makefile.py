import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(*targets: str) -> list[str]:
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    result = subprocess.run(["make", "-n", "-B", *targets], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_environment_stamp_is_the_projects_own():
    """.venv/bin/python links to the interpreter that every clone shares, so touching it would
    set that file's time; the stamp must be a file of the project's."""
    lines = dry_run("venv")
    touched = [line.split()[1:] for line in lines if line.startswith("touch ")]
    assert touched == [[".venv/installed"]]
    assert not any(".venv/bin/python" in line for line in lines if line.startswith(("touch", "cp", "ln")))


def test_environment_installs_the_command():
    lines = dry_run("venv")
    assert any(line.startswith("echo ") and "installing" in line for line in lines)
    assert any("pip install" in line and "-e ." in line for line in lines)


def test_all_says_what_it_built():
    lines = dry_run("all")
    assert any("built the views in build/views" in line for line in lines[-3:])


def test_cells_writes_both_sets_after_the_extraction():
    lines = dry_run("cells")
    extraction = [k for k, line in enumerate(lines) if line.startswith("signoff extract signoff/twa.toml gain_cell")]
    schematic = [k for k, line in enumerate(lines) if "leopard-ladder cell --extract --record" in line]
    extracted = [k for k, line in enumerate(lines) if "leopard-ladder cell --extract --netlist extracted" in line]
    assert len(extraction) == len(schematic) == len(extracted) == 1
    assert extraction[0] < extracted[0]
    assert "--extracted-netlist build/extracted/gain_cell.spice" in " ".join(lines[extracted[0]:extracted[0] + 2])


def test_cells_runs_the_extracted_set_on_the_extracted_replica():
    lines = dry_run("cells")
    extraction = [k for k, line in enumerate(lines) if line.startswith("signoff extract signoff/twa.toml replica_bias")]
    extracted = [k for k, line in enumerate(lines) if "leopard-ladder cell --extract --netlist extracted" in line]
    assert len(extraction) == len(extracted) == 1
    assert extraction[0] < extracted[0]
    command = " ".join(lines[extracted[0]:extracted[0] + 2])
    assert "--extracted-replica-netlist build/extracted/replica_bias.spice" in command


def test_every_layout_goes_to_the_layout_check():
    lines = dry_run("layouts")
    checks = [line for line in lines if "leopard-ladder layouts" in line]
    assert len(checks) == 1
    assert all(f"build/gds/{cell}.gds" in checks[0] for cell in ("gain_cell", "line_spiral", "replica_bias"))
