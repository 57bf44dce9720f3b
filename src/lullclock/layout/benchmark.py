"""One-core timing of the layout generator"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..extract import extract as run_extract, last_line, prepare as prepare_config
from ..sizes import SizesError, load_sizes
from ..space import check_sizes
from . import generators
from .build import WIDTH_LINE

PROGRAM = "bench-layout"
CELL = "lullclock__saff_1"
RUNS = 3

# Inputs, relative to the project's root
COMMITTED = Path("cells") / f"{CELL}.spice"
CASES = Path("tests") / "cases" / "layout_bench"
WIDTH_SETS = tuple(CASES / f"widths_{number}.toml" for number in range(1, 6))
# Width sets that an earlier generator refused, each kept as a case that must route
REFUSED_SETS = (CASES / "widths_refused_1.toml",)
UNROUTABLE = CASES / "unroutable.sp"

# lullclock in this Python, each step's words appended
LULLCLOCK = (sys.executable, "-m", "lullclock.cli")
REFUSAL = "lullclock layout:"
ROUTING_REFUSAL = "no seed routes"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


@dataclass(frozen=True)
class Case:
    name: str
    routes: bool  # whether the generator must route it
    schematic: Path = None  # a schematic drawn as it is
    widths: Path = None  # or a width set of the flip-flop to write one from


@dataclass
class Run:
    seconds: float
    code: int
    line: str  # the refusal line, a crash's last line or the output missing
    width: int = None  # sites, from the report

    @property
    def routed(self):
        return self.code == 0

    @property
    def refused(self):
        return self.code != 0 and self.line.startswith(REFUSAL)


@dataclass
class Outcome:
    case: Case
    cell: str = None
    folder: Path = None
    runs: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    match: str = None  # match, mismatch or failed, where extraction ran

    @property
    def failed(self):
        return bool(self.problems)


def median(values):
    """Middle value of an odd number of values"""
    if len(values) % 2 == 0:
        raise ValueError(f"no middle value of {len(values)} values")
    return sorted(values)[len(values) // 2]


def standard_cases():
    """The committed flip-flop, the width sets and the schematic that can't route"""
    cases = [Case("saff_1", True, schematic=COMMITTED)]
    cases += [Case(path.stem, True, widths=path) for path in WIDTH_SETS + REFUSED_SETS]
    cases.append(Case("unroutable", False, schematic=UNROUTABLE))
    return cases


def named_cases(paths, routes, taken):
    """Cases from schematic paths, each named by its file and made unique"""
    cases = []
    for path in paths:
        name, number = Path(path).stem, 2
        while name in taken:
            name, number = f"{Path(path).stem}_{number}", number + 1
        taken.add(name)
        cases.append(Case(name, routes, schematic=Path(path)))
    return cases


def subcircuit(path):
    """Name of the first subcircuit of a schematic, or the file's stem where none is found"""
    try:
        found = SUBCKT.search(path.read_text(errors="replace"))
    except OSError:
        found = None
    return found.group(1) if found else path.stem


def pinned(core):
    """Return a function that pins the calling process to one core"""
    def pin():
        os.sched_setaffinity(0, {core})
    return pin


def prepare(case, folder, command):
    """Put the case's schematic into its folder as cells/CELL.spice and return the cell, or None and a problem"""
    if case.widths is not None:
        # Check the width set, then write the flip-flop's schematic from it
        try:
            check_sizes(CELL, load_sizes(case.widths, CELL), str(case.widths))
        except SizesError as error:
            return None, f"width set refused: {error}"
        schematic = folder / "cells" / f"{CELL}.spice"
        done = subprocess.run([*command, "schematic", CELL, "--sizes", str(case.widths),
                               "--sizes-name", case.widths.as_posix(), "-o", str(schematic)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            return None, f"schematic not written: {last_line(done.stderr)}"
        return CELL, None

    # Copy a schematic as it is
    if not case.schematic.is_file():
        return None, f"no schematic {case.schematic}"
    cell = subcircuit(case.schematic)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(case.schematic, folder / "cells" / f"{cell}.spice")
    return cell, None


def time_layout(cell, folder, core, command):
    """Draw a cell's layout once on one core and time it"""
    schematic = folder / "cells" / f"{cell}.spice"
    gds = folder / "build" / "gds" / f"{cell}.gds"
    report = folder / f"layout_{cell}.txt"
    gds.unlink(missing_ok=True)
    report.unlink(missing_ok=True)

    # Name the gdstk generator for the case, since the benchmark times that generator
    chosen = folder / "generators.toml"
    generators.write(chosen, {cell: "gdstk"}, "Written by the layout benchmark for its case.")
    words = [*command, "layout", cell, "--schematic", str(schematic), "-o", str(gds), "--report", str(report),
             "--generators", str(chosen)]
    started = time.perf_counter()
    done = subprocess.run(words, capture_output=True, text=True, preexec_fn=pinned(core))
    seconds = time.perf_counter() - started

    # Keep the layout's output beside its results
    number = len(list(folder.glob("run_*.log"))) + 1
    (folder / f"run_{number}.log").write_text(
        f"$ {' '.join(words)}\n# exit {done.returncode} after {seconds:.3f} s\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        # Take the command's own error line, which a crash lacks
        errors = [line for line in done.stderr.splitlines() if line.startswith(REFUSAL)]
        if errors and "Traceback" not in done.stderr:
            return Run(seconds, done.returncode, errors[-1])
        return Run(seconds, done.returncode, f"crash: {last_line(done.stderr)}")
    try:
        found = WIDTH_LINE.search(report.read_text())
    except OSError:
        found = None
    if not gds.is_file():
        return Run(seconds, done.returncode, f"no layout {gds}")
    return Run(seconds, done.returncode, "" if found else f"no width line in {report}",
               int(found.group(1)) if found else None)


def judge(outcome):
    """Add a problem for each run that the case's expectation does not allow"""
    for number, run in enumerate(outcome.runs, 1):
        if outcome.case.routes and not run.routed:
            outcome.problems.append(f"run {number} not routed: {run.line}")
        elif outcome.case.routes and run.width is None:
            outcome.problems.append(f"run {number}: {run.line}")
        elif not outcome.case.routes and run.routed:
            outcome.problems.append(f"run {number} routed, but this schematic must be refused")
        elif not outcome.case.routes and not run.refused:
            outcome.problems.append(f"run {number} failed without a '{REFUSAL}' line: {run.line}")
        elif not outcome.case.routes and ROUTING_REFUSAL not in run.line:
            outcome.problems.append(f"run {number} refused before routing: {run.line}")
    widths = {run.width for run in outcome.runs if run.routed and run.width is not None}
    if len(widths) > 1:
        outcome.problems.append(f"runs differ in width: {', '.join(str(width) for width in sorted(widths))} sites")


def bench_case(case, work, core, command, say):
    """Prepare one case and time its layout RUNS times, one after another"""
    outcome = Outcome(case, folder=Path(work) / case.name)
    if outcome.folder.exists():
        shutil.rmtree(outcome.folder)
    outcome.folder.mkdir(parents=True)
    outcome.cell, problem = prepare(case, outcome.folder, command)
    if problem:
        outcome.problems.append(problem)
        say(f"{case.name}: {problem}")
        return outcome

    for number in range(1, RUNS + 1):
        run = time_layout(outcome.cell, outcome.folder, core, command)
        outcome.runs.append(run)
        result = f"routed at {run.width} sites" if run.routed and run.width is not None else run.line
        say(f"{case.name}: run {number} of {RUNS}: {run.seconds:.2f} s, {result}")
    judge(outcome)
    return outcome


def extract(outcome, signoff):
    """Match a routed case's layout to its schematic with signoff extract, the case's folder as the root"""
    try:
        prepare_config(outcome.folder, outcome.cell, PROGRAM)
    except (OSError, tomllib.TOMLDecodeError) as error:
        return "failed", f"configuration not copied: {error}"
    found = run_extract(outcome.folder, [outcome.cell], signoff)
    return found.outcome, found.detail


def routed_column(runs):
    """Whether the runs routed: yes, no, or how many did"""
    if not runs:
        return "-"
    routed = sum(run.routed for run in runs)
    if routed == len(runs):
        return "yes"
    return f"{routed} of {len(runs)}" if routed else "no"


def table(outcomes, matched):
    """Results of every case as an aligned table"""
    head = ["case", *[f"run {number} (s)" for number in range(1, RUNS + 1)], "median (s)", "width (sites)", "routed"]
    if matched:
        head.append("extract")
    rows = [head]
    for outcome in outcomes:
        runs = outcome.runs
        times = [f"{run.seconds:.2f}" for run in runs] + ["-"] * (RUNS - len(runs))
        middle = f"{median([run.seconds for run in runs]):.2f}" if len(runs) == RUNS else "-"
        widths = sorted({run.width for run in runs if run.width is not None})
        width = "/".join(str(each) for each in widths) or "-"
        row = [outcome.case.name, *times, middle, width, routed_column(runs)]
        if matched:
            row.append(outcome.match or "-")
        rows.append(row)
    sizes = [max(len(row[column]) for row in rows) for column in range(len(head))]
    lines = ["| " + " | ".join(text.ljust(size) for text, size in zip(row, sizes)) + " |" for row in rows]
    lines.insert(1, "| " + " | ".join("-" * size for size in sizes) + " |")
    return "\n".join(lines)


def bench(cases, work, core, match=False, signoff="signoff", command=LULLCLOCK, say=print):
    """Time every case, match the routed ones where asked, and return the outcomes"""
    outcomes = [bench_case(case, work, core, command, say) for case in cases]
    if match:
        for outcome in outcomes:
            if not outcome.runs or not outcome.runs[-1].routed or outcome.runs[-1].width is None:
                continue
            outcome.match, detail = extract(outcome, signoff)
            say(f"{outcome.case.name}: extract: {outcome.match}{': ' + detail if detail else ''}")
            if outcome.match != "match":
                outcome.problems.append(f"extract {outcome.match}: {detail}")
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lullclock.layout.benchmark",
        description="Time lullclock layout on one core, three runs a case, from the project's root.",
        epilog="Exit 0 when every case routes or is refused as it must (and matches, with --match), "
               "1 otherwise, 2 when the options can't be used. Times never fail the benchmark.")
    allowed = sorted(os.sched_getaffinity(0))
    parser.add_argument("--core", type=int, default=allowed[0],
                        help=f"core to pin each layout to (default {allowed[0]}, the first this process may use)")
    parser.add_argument("--work", default="build/bench-layout", help="run folder, one sub-folder per case")
    parser.add_argument("--match", action="store_true", help="match each routed layout with signoff extract")
    parser.add_argument("--signoff", default="signoff", help="signoff command")
    parser.add_argument("--case", action="append", default=[], metavar="SCHEMATIC",
                        help="add a schematic that must route (repeatable)")
    parser.add_argument("--refused", action="append", default=[], metavar="SCHEMATIC",
                        help="add a schematic that must be refused (repeatable)")
    parser.add_argument("--only", action="store_true", help="run only the cases of --case and --refused")
    options = parser.parse_args(argv)
    if options.core not in allowed:
        parser.error(f"core {options.core} is not one this process may use ({', '.join(map(str, allowed))})")
    if options.only and not options.case + options.refused:
        parser.error("--only needs a --case or --refused")

    def say(text):
        print(f"{PROGRAM}: {text}", flush=True)

    # Gather the cases
    cases = [] if options.only else standard_cases()
    taken = {case.name for case in cases}
    cases += named_cases(options.case, True, taken)
    cases += named_cases(options.refused, False, taken)
    say(f"{len(cases)} cases, {RUNS} runs each, on core {options.core}, in {options.work}")

    # Time them, then report
    outcomes = bench(cases, options.work, options.core, options.match, options.signoff,
                     command=LULLCLOCK, say=say)
    print()
    print(table(outcomes, options.match))
    print()
    for outcome in outcomes:
        for problem in outcome.problems:
            say(f"FAIL {outcome.case.name}: {problem}")
    failed = sum(outcome.failed for outcome in outcomes)
    if failed:
        say(f"{failed} of {len(outcomes)} cases failed")
        return 1
    say(f"all {len(outcomes)} cases as expected")
    return 0


if __name__ == "__main__":
    sys.exit(main())
