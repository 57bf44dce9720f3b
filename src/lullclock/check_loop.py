"""The sizing loop's own check: a short run, then its choice rebuilt and measured afresh"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import extract as extraction
from . import kit as kit_extraction
from . import size
from .kit import KitError
from .ngspice import MEASURE_LINE
from .sizing import DRIVERS, PROCESS, TEMPERATURE, VDD
from .step import short_name

# Tolerances of the fresh figures against the loop's
ENERGY_TOLERANCE = 0.02
CLK_Q_TOLERANCE = 0.02
CLK_Q_FLOOR = 1.0  # ps

# The re-check corner of the short run: the specification's slow corner
CORNER = "ss_100C_1v60"

# Printed on a mismatch, and named by the [[fault]] entry
MISMATCH = "differs from the loop's step"

PROGRAM = "lullclock check-loop"


class CheckError(Exception):
    """The check could not run to a verdict"""


def tolerance(name, fresh):
    """How far the loop's figure may lie from the fresh one"""
    if name == "energy_50":
        return ENERGY_TOLERANCE * abs(fresh)
    return max(CLK_Q_TOLERANCE * abs(fresh), CLK_Q_FLOOR)


def compare(loop, fresh):
    """List each of energy_50 and clk_q where the loop's figure differs from the fresh one past its tolerance"""
    failures = []
    for name in ("energy_50", "clk_q"):
        if name not in loop:
            raise CheckError(f"the loop's record has no {name}")
        if name not in fresh:
            raise CheckError(f"the fresh bench printed no {name}")
        difference = fresh[name] - loop[name]
        if abs(difference) > tolerance(name, fresh[name]):
            failures.append(f"{name} rebuilt {fresh[name]:.4g} {MISMATCH}, {loop[name]:.4g}, "
                            f"by {difference:+.4g} ({100 * difference / fresh[name]:+.2f}% of the rebuilt figure)")
    return failures


def read_record(path, cell):
    """The loop's record of its chosen trial"""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"the loop chose nothing: no record {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON: {error}") from None
    if not isinstance(record, dict) or record.get("cell") != cell or not isinstance(record.get("figures"), dict):
        raise CheckError(f"{path}: no figures of {cell}")
    figures = record["figures"]
    for name, found in figures.items():
        if not isinstance(found, (int, float)) or isinstance(found, bool):
            raise CheckError(f"{path}: figure {name} is {found!r}, not a number")
    return record


def read_figures(output, cell):
    """Figures of CELL from the step bench's printed lines"""
    prefix = f"{short_name(cell)}_"
    figures = {}
    for line in output.splitlines():
        match = MEASURE_LINE.fullmatch(line.strip())
        if match and match.group(1).startswith(prefix):
            figures[match.group(1)[len(prefix):]] = float(match.group(2))
    return figures


def run_logged(words, log, cwd=None):
    """Run one command, its output kept in LOG; fail with its last line"""
    try:
        done = subprocess.run(words, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{words[0]} not run: {error.strerror}") from None
    output = done.stdout + done.stderr
    Path(log).write_text(f"$ {' '.join(map(str, words))}\n# exit {done.returncode}\n{output}")
    if done.returncode != 0:
        raise CheckError(f"{' '.join(map(str, words[:5]))} exited with {done.returncode}: "
                         f"{extraction.last_line(output)} (see {log})")
    return done.stdout


def rebuild(cell, sizes, folder, signoff, project, say):
    """Write, draw and extract CELL from SIZES alone in a fresh folder; return its netlist and the drivers'"""
    folder = Path(folder)
    logs = folder / "logs"
    logs.mkdir(parents=True)
    command = [sys.executable, "-m", "lullclock.cli"]

    # Write the schematic and draw the layout as the build flow does
    say(f"check-loop: rebuilding {cell} from {sizes} in {folder}")
    schematic = folder / "cells" / f"{cell}.spice"
    run_logged([*command, "schematic", cell, "--sizes", sizes, "-o", schematic], logs / "schematic.log")
    gds = folder / "build" / "gds" / f"{cell}.gds"
    run_logged([*command, "layout", cell, "--schematic", schematic, "-o", gds], logs / "layout.log")

    # Extract it, and the bench's drivers and load with rc in a folder of their own
    extraction.prepare(folder, cell, PROGRAM, project)
    found = extraction.extract(folder, [cell], signoff)
    if found.outcome != "match":
        raise CheckError(f"signoff extract of the rebuilt cell: {found.detail} (see {folder / 'extract.log'})")
    try:
        drivers = kit_extraction.extract(folder / "kit", list(DRIVERS), signoff, project)
    except KitError as error:
        raise CheckError(str(error)) from None
    return [found.netlist, *drivers.values()]


def measure(cell, netlists, folder):
    """Run the energy bench on the fresh netlists at the loop's corner; return the cell's figures"""
    words = [sys.executable, "-m", "lullclock.step", cell, "--process", PROCESS, "--temperature", str(TEMPERATURE),
             "--vdd", str(VDD), "--work", Path(folder) / "bench"]
    for netlist in netlists:
        words += ["--netlist", netlist]
    output = run_logged(words, Path(folder) / "logs" / "step.log")
    figures = read_figures(output, cell)
    if not figures:
        raise CheckError(f"the energy bench printed no figure of {cell} (see {Path(folder) / 'logs' / 'step.log'})")
    return figures


def loop_arguments(args, work):
    """Arguments of the short loop run: one worker, two trials, every trial a candidate, one corner"""
    parser = argparse.ArgumentParser()
    size.add_arguments(parser)
    return parser.parse_args([
        args.cell, "--trials", "2", "--workers", "1", "--seed", str(args.seed), "--work", str(work / "loop"),
        "--sizes", str(work / "chosen.toml"), "--reports", str(work / "reports"), "--candidates", "2",
        "--recheck-corners", CORNER, "--signoff", args.signoff, "--project", args.project])


def run(args, say=size.say_flushed):
    """Run the check; return 0 where the fresh figures agree with the loop's"""
    started = time.monotonic()
    work = Path(args.work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        # Run the loop from the committed widths
        shutil.copyfile(Path(args.project) / args.sizes, work / "chosen.toml")
        say(f"check-loop: two-trial loop of {args.cell}, seed {args.seed}, in {work / 'loop'}")
        code = size.run(loop_arguments(args, work), say)
        if code != 0:
            raise CheckError(f"the loop chose nothing: it exited with {code}")
        record = read_record(work / "loop" / size.CHOSEN, args.cell)
        say(f"check-loop: the loop chose trial {record['trial']} in {time.monotonic() - started:.0f} s")

        # Rebuild the chosen widths alone and measure them
        netlists = rebuild(args.cell, work / "chosen.toml", work / "fresh", args.signoff, args.project, say)
        fresh = measure(args.cell, netlists, work / "fresh")
        failures = compare(record["figures"], fresh)
    except (CheckError, OSError) as error:
        say(f"check-loop: FAIL: {error}")
        return 1

    # Report both figures side by side
    for name, unit in (("energy_50", "fJ"), ("clk_q", "ps")):
        say(f"check-loop: {name} {record['figures'][name]:.3f} {unit} in the loop's step, "
            f"{fresh[name]:.3f} {unit} rebuilt")
    for failure in failures:
        say(f"check-loop: FAIL: trial {record['trial']}: {failure}")
    verdict = "FAIL" if failures else "pass"
    say(f"check-loop: {verdict} in {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


def add_arguments(parser):
    parser.add_argument("cell")
    parser.add_argument("--seed", type=int, default=1, help="the loop's sampler seed")
    parser.add_argument("--work", default="build/check-loop", help="run folder, emptied first")
    parser.add_argument("--sizes", default="sizes/chosen.toml", help="trial 0 of the loop, never written")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--project", default=".", help="project root holding signoff/ and benches/")
