"""Batch ngspice runs in their own folders, and the S parameter data that a deck writes."""

from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PROGRAM = "ngspice"
DECK = "deck.cir"
OUTPUT = "ngspice.out"
SP_DATA = "sp.txt"
SPICEINIT = ".spiceinit"

# S_i_j of ngspice's .sp is b_i / a_j, so it goes to s[:, i - 1, j - 1]
S_VECTORS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
S_COLUMNS = ("frequency",) + tuple(f"{part}({name})" for name in S_VECTORS for part in ("real", "imag"))

# Lines of a failed run. ngspice exits with 0 after an error in a .control
# command, after an unknown .control command, after it drops an element line
# that lacks its value, and after it finds the coils' inductance matrix not
# positive definite (a K of 1 or more), so the output is read as well as the
# exit status.
FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"no such command available", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"instance line, ignored", re.IGNORECASE),
    re.compile(r"not positive definite", re.IGNORECASE),
)


class SpiceError(ValueError):
    """An ngspice run that failed, or a data file that it wrote and that can't be read."""


@dataclass(frozen=True)
class Run:
    folder: Path
    output: str                         # stdout and stderr of ngspice, as one stream


# RUNNER
def run(deck_text: str, folder, timeout_s: float = 60.0, data: tuple[str, ...] = (), spiceinit=None,
        pdk: str | None = None, pdk_root=None) -> Run:
    """Runs ``ngspice -b`` on the deck in a fresh folder, where the deck must write each file named in ``data``.

    A given ``spiceinit`` is copied into the folder as .spiceinit and read,
    as a kit's own file must be to load its device models. ``pdk`` and
    ``pdk_root`` set PDK and PDK_ROOT for the run, which the kit's file reads.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise SpiceError(f"{folder}: the run folder is not empty, and a file left in it could pass as this run's data")

    # Only a .spiceinit given here is read, and without one none is (-n).
    # HOME and the working folder are the run's own, so a deck runs the same
    # for everyone. OpenMP is held to one thread so that runs can go in
    # parallel.
    # With the kit's device models ngspice still starts a second OpenMP
    # thread, and spinning threads of parallel runs starve each other (two
    # runs of the gain cell on two cores took 7 s against 0.7 s), so OpenMP
    # threads wait passively.
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    environment.pop("SPICE_USERINIT_DIR", None)
    if pdk is not None:
        if not isinstance(pdk, str) or not pdk or "/" in pdk:
            raise SpiceError(f"PDK {pdk!r}: must be the name of a kit under PDK_ROOT")
        environment["PDK"] = pdk
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(Path(pdk_root).resolve())
    program = shutil.which(PROGRAM, path=environment.get("PATH", ""))
    if program is None:
        raise SpiceError(f"{PROGRAM} is not on PATH ({environment.get('PATH', '')!r})")

    options = ["-b", "-n"]
    if spiceinit is not None:
        source = Path(spiceinit)
        if not source.is_file():
            raise SpiceError(f"{source}: no such .spiceinit")
        shutil.copyfile(source, folder / SPICEINIT)
        options = ["-b"]

    deck = folder / DECK
    deck.write_text(deck_text)
    process = subprocess.Popen([program, *options, DECK], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               start_new_session=True)
    try:
        stdout, _ = process.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, _ = process.communicate()
        (folder / OUTPUT).write_bytes(stdout)
        raise SpiceError(f"{deck}: ngspice did not finish within {timeout_s:g} s and was stopped") from None
    output = stdout.decode(errors="replace")
    (folder / OUTPUT).write_text(output)

    # CHECKS OF THE RUN
    failures = [line.strip() for line in output.splitlines() if any(pattern.search(line) for pattern in FAILURES)]
    if process.returncode != 0:
        cause = f", after {failures[0]!r}" if failures else ""
        raise SpiceError(f"{deck}: ngspice exited with {process.returncode}{cause} (output in {folder / OUTPUT})")
    if failures:
        raise SpiceError(f"{deck}: ngspice printed {failures[0]!r} (output in {folder / OUTPUT})")
    for name in data:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"{deck}: ngspice wrote no data file {name}")
    return Run(folder, output)


# S PARAMETER DECK
def sp_deck(title: str, subcircuit: str, start_hz: float, stop_hz: float, points: int,
            reference: float = 50.0, cell: str = "amplifier") -> str:
    """A deck of the two-port ``cell in out`` between two ports, with a linear .sp sweep written to SP_DATA."""
    if points < 2 or not 0 < start_hz < stop_hz:
        raise SpiceError(f"sp sweep: {points} points from {start_hz:g} to {stop_hz:g} Hz is not a sweep")
    if not math.isfinite(reference) or reference <= 0:
        raise SpiceError(f"sp sweep: reference {reference} must be above zero")
    columns = " ".join(S_COLUMNS[1:])
    return "\n".join([
        f"* {title}",
        subcircuit.rstrip("\n"),
        f"Xdut in out {cell}",
        f"Vport1 in 0 dc 0 ac 1 portnum 1 z0 {reference:.10g}",
        f"Vport2 out 0 dc 0 ac 1 portnum 2 z0 {reference:.10g}",
        f".sp lin {points} {start_hz:.17g} {stop_hz:.17g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {SP_DATA} {columns}",
        ".endc",
        ".end",
    ]) + "\n"


# S PARAMETER DATA
def numeric_row(path, number: int, line: str, count: int, error=None) -> list[float]:
    """The finite numbers of one data line, exactly ``count`` of them."""
    error = error or SpiceError
    fields = line.split()
    if len(fields) != count:
        raise error(f"{path}: line {number} has {len(fields)} values, expected {count}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
    return values


def read_sp(path, points: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency (points,) and S (points, 2, 2) from a wrdata file of S_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such data file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceError(f"{path}: the data file is empty")

    # wrdata ends every row with a newline, and a file cut inside its last
    # number can still parse (1.25e-0 for 1.25e-01), so a file without the
    # final newline is taken as cut short.
    if not text.endswith("\n"):
        raise SpiceError(f"{path}: the last line has no newline, so the file was cut short")
    lines = text.splitlines()
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in S_COLUMNS]:
        raise SpiceError(f"{path}: line 1 names {header}, expected {list(S_COLUMNS)}")

    rows = [numeric_row(path, number, line, len(S_COLUMNS), SpiceError)
            for number, line in enumerate(lines[1:], start=2)]
    if len(rows) != points:
        raise SpiceError(f"{path}: {len(rows)} points, the deck asked for {points}")

    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpiceError(f"{path}: the frequencies are not positive and increasing")
    s = np.empty((points, 2, 2), dtype=complex)
    for k, name in enumerate(S_VECTORS):
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k]
    return frequency, s
