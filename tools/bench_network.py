import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf

from leopard_ladder import linefile, ngspice
from leopard_ladder.network import elements_of, solve, spice_netlist
from leopard_ladder.section import SectionError

ROOT = Path(__file__).resolve().parent.parent

# BENCH
LINE_FILE = ROOT / "tests" / "cases" / "amplifier_bench.toml"
REPEATS = 7                             # of each of the four timings, after one uncounted run
TIMEOUT_S = 120.0                       # one process
AGREEMENT_DB = 0.05
AGREEMENT_DEGREES = 0.5
SAME_ANSWER = 1e-9                      # relative, the network command's Touchstone against the bench's own solve
SPEED_AIM = 100.0                       # tool over ngspice, in both comparisons
FOLDER = ROOT / "build" / "bench_network"

# ngspice's own time of the .sp analysis, printed by `rusage time`. It leaves
# out the start of ngspice, the reading of the deck and the writing of the
# data file. It is wall-clock time, as is the tool's solve time below.
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.MULTILINE)


class BenchError(RuntimeError):
    """A figure that the bench could not measure or read."""


# FIGURES
def analysis_seconds(output: str) -> float:
    """ngspice's analysis time from the output of one run, which must print it exactly once."""
    found = ANALYSIS_TIME.findall(output)
    if len(found) != 1:
        raise BenchError(f"ngspice printed its analysis time {len(found)} times, expected once")
    text = found[0].strip()
    try:
        seconds = float(text)
    except ValueError:
        raise BenchError(f"ngspice's analysis time {text!r} is not a number") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise BenchError(f"ngspice's analysis time {text!r} is not a time above zero")
    return seconds


def timed_deck(deck: str) -> str:
    """The .sp deck with ngspice's analysis time printed after its one run command."""
    lines = deck.splitlines()
    runs = [number for number, line in enumerate(lines) if line.strip() == "run"]
    if len(runs) != 1:
        raise BenchError(f"the deck has {len(runs)} run commands, expected 1")
    lines.insert(runs[0] + 1, "rusage time")
    return "\n".join(lines) + "\n"


def differences(s: np.ndarray, reference: np.ndarray) -> tuple[float, float]:
    """The largest magnitude difference in dB and phase difference in degrees over every point and entry."""
    with np.errstate(divide="ignore", invalid="ignore"):
        magnitude = np.abs(20 * np.log10(np.abs(s) / np.abs(reference)))
        phase = np.abs(np.angle(s / reference, deg=True))
    return float(magnitude.max()), float(phase.max())


def agree(difference_db: float, difference_degrees: float) -> bool:
    # A difference that is not a number is no agreement
    return difference_db <= AGREEMENT_DB and difference_degrees <= AGREEMENT_DEGREES


def verdict(what: str, tool_s: float, spice_s: float, aim: float = SPEED_AIM) -> str:
    """One line that says how the two times compare and whether the aim is met."""
    for name, seconds in (("tool", tool_s), ("ngspice", spice_s)):
        if not (math.isfinite(seconds) and seconds > 0):
            raise BenchError(f"{what}: the {name} time {seconds!r} is not a time above zero")
    ratio = spice_s / tool_s
    if ratio >= 1:
        speed = f"the tool is {ratio:.2f} times as fast as ngspice"
    else:
        speed = f"the tool takes {1 / ratio:.2f} times as long as ngspice"
    met = "met" if ratio >= aim else "not met"
    return f"verdict: {what}: {speed}; the aim of {aim:g} times as fast is {met}"


# RUNS
def timed_process(command: list[str], folder: Path, environment: dict) -> tuple[float, str]:
    """Wall time of one run of the command in the folder, and its output. A run that fails is an error."""
    start = time.perf_counter()
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from None
    seconds = time.perf_counter() - start
    output = done.stdout.decode(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}: {output.strip()[-400:]}")
    return seconds, output


def spice_run(deck: str, folder: Path, points: int) -> tuple[float, float, np.ndarray, np.ndarray]:
    """Process time, analysis time, frequency and S of one `ngspice -b` run in a fresh folder."""
    folder.mkdir(parents=True)
    (folder / ngspice.DECK).write_text(deck)
    program = shutil.which(ngspice.PROGRAM)
    if program is None:
        raise BenchError(f"{ngspice.PROGRAM} is not on PATH")

    # As in the project's runner: no .spiceinit, HOME of its own, one OpenMP thread
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    environment.pop("SPICE_USERINIT_DIR", None)
    seconds, output = timed_process([program, "-b", "-n", ngspice.DECK], folder, environment)
    (folder / ngspice.OUTPUT).write_text(output)
    failures = [line.strip() for line in output.splitlines()
                if any(pattern.search(line) for pattern in ngspice.FAILURES)]
    if failures:
        raise BenchError(f"{folder / ngspice.DECK}: ngspice printed {failures[0]!r}")
    frequency, s = ngspice.read_sp(folder / ngspice.SP_DATA, points)
    return seconds, analysis_seconds(output), frequency, s


def tool_run(line_file: Path, folder: Path) -> tuple[float, np.ndarray, np.ndarray]:
    """Process time, frequency and S of one run of the network command, which writes its Touchstone."""
    folder.mkdir(parents=True)
    touchstone = folder / "network.s2p"
    command = [sys.executable, "-m", "leopard_ladder.cli", "network", str(line_file), "--touchstone", str(touchstone)]
    seconds, _ = timed_process(command, ROOT, dict(os.environ))
    if not touchstone.is_file():
        raise BenchError(f"{' '.join(command)} wrote no Touchstone file")
    written = skrf.Network(str(touchstone))
    return seconds, written.f, written.s


def best_solve(amplifier, frequency, repeats: int) -> tuple[float, object]:
    times = []
    solution = None
    for _ in range(repeats):
        start = time.perf_counter()
        solution = solve(amplifier, frequency)
        times.append(time.perf_counter() - start)
    return min(times), solution


# BENCH
def bench(line_file: Path, repeats: int, folder: Path) -> int:
    line = linefile.load(line_file)
    if line.ladder is None:
        raise BenchError(f"{line_file}: the bench needs a line file with a [network] table")
    frequency = line.frequency
    amplifier = line.ladder.amplifier(line.stages)
    start, stop, points = frequency[0], frequency[-1], frequency.size
    if not np.allclose(np.linspace(start, stop, points), frequency, rtol=1e-12, atol=0):
        raise BenchError(f"{line_file}: the sweep is not linear, and ngspice's .sp sweeps linearly here")
    netlist = spice_netlist(elements_of(amplifier, frequency), f"{line.stages}-stage amplifier, lumped cells")
    deck = timed_deck(ngspice.sp_deck(f"{line.stages}-stage amplifier between two ports", netlist,
                                      start, stop, points, amplifier.reference))
    shutil.rmtree(folder, ignore_errors=True)

    # One uncounted run of each loads the modules, the programs and their
    # files. The two processes take turns, so that both meet the same load.
    solve(amplifier, frequency)
    solve_s, solution = best_solve(amplifier, frequency, repeats)
    tool_times, spice_times, analysis_times = [], [], []
    for run in range(repeats + 1):
        tool_s, tool_frequency, tool_s_parameters = tool_run(line_file, folder / f"tool{run}")
        spice_s, analysis_s, spice_frequency, spice_s_parameters = spice_run(deck, folder / f"ngspice{run}", points)
        if not np.allclose(tool_frequency, frequency, rtol=1e-9, atol=0):
            raise BenchError("the network command's sweep differs from the bench's")
        if not np.allclose(spice_frequency, frequency, rtol=1e-9, atol=0):
            raise BenchError("the ngspice sweep differs from the tool's")
        same = np.abs(tool_s_parameters - solution.s) / np.abs(solution.s)
        if not same.max() <= SAME_ANSWER:
            raise BenchError(f"the network command's answer differs from the bench's solve by {same.max():.3g}")
        if run > 0:
            tool_times.append(tool_s)
            spice_times.append(spice_s)
            analysis_times.append(analysis_s)
    difference_db, difference_degrees = differences(spice_s_parameters, solution.s)

    print(f"line_file = {line_file.relative_to(ROOT) if line_file.is_relative_to(ROOT) else line_file}")
    print(f"points = {points}")
    print(f"stages = {line.stages}")
    print(f"couplings = {len(amplifier.couplings)}")
    print(f"repeats = {repeats}")
    print(f"tool_solve_s = {solve_s:.6f}")
    print(f"ngspice_analysis_s = {min(analysis_times):.6f}")
    print(f"solve_ratio = {min(analysis_times) / solve_s:.2f}")
    print(f"tool_process_s = {min(tool_times):.6f}")
    print(f"ngspice_process_s = {min(spice_times):.6f}")
    print(f"process_ratio = {min(spice_times) / min(tool_times):.3f}")
    print(f"max_difference_db = {difference_db:.3e}")
    print(f"max_difference_degrees = {difference_degrees:.3e}")
    print(f"s21_max_db = {20 * np.log10(np.abs(solution.s[:, 1, 0]).max()):.3f}")

    # Timings of two different answers would compare nothing
    if not agree(difference_db, difference_degrees):
        print(f"verdict: the tool and ngspice differ by more than {AGREEMENT_DB:g} dB or "
              f"{AGREEMENT_DEGREES:g} degrees, so no speed is stated")
        return 1
    print(verdict("solve against ngspice's analysis", solve_s, min(analysis_times)))
    print(verdict("network command against ngspice -b, each as a process", min(tool_times), min(spice_times)))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="time the network solve against ngspice .sp")
    parser.add_argument("--line-file", type=Path, default=LINE_FILE)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error(f"--repeats: {args.repeats} is below 1")
    try:
        return bench(args.line_file.resolve(), args.repeats, args.folder.resolve())
    except (BenchError, SectionError, ngspice.SpiceError, OSError) as error:
        print(f"bench_network: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
