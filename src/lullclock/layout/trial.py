"""lclayout trial: three bounded runs a cell, each matched by netgen, against the gdstk generator"""

import argparse
import hashlib
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import extract
from . import generators, lclayout_run, post
from .netlist import read_circuit

RUNS = 3


@dataclass(frozen=True)
class Result:
    cell: str
    run: int
    placed: bool
    routed: bool
    lvs: str            # lclayout's own LVS
    netgen: str         # match, mismatch, failed or not run
    detail: str         # the mismatch or the failure, where there is one
    seconds: float
    digest: str         # sha256 of the post-processed GDS, or empty


def passed(result):
    return result.netgen == "match" and bool(result.digest)


def choose(results, runs=RUNS):
    """lclayout where every one of RUNS runs matched and all gave the same GDS, else gdstk"""
    if len(results) != runs:
        return "gdstk"
    if not all(passed(result) for result in results):
        return "gdstk"
    if len({result.digest for result in results}) != 1:
        return "gdstk"
    return "lclayout"


class TrialError(ValueError):
    """A tool that failed during the trial, which no choice may rest on"""


def matched_outcome(cell, matched):
    """Take a match or a mismatch; stop the trial where signoff extract itself failed"""
    if matched.outcome == "failed":
        raise TrialError(f"{cell}: signoff extract failed: {matched.detail}")
    return matched


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def one_run(cell, schematic, work, run, signoff, project, venv, tech):
    """Run lclayout once, post-process, and match the layout with signoff extract in a folder of its own"""
    folder = Path(work) / cell / f"run{run}"
    if folder.exists():
        shutil.rmtree(folder)
    say = lambda line: print(f"trial: {cell} run {run}: {line}", flush=True)
    found = lclayout_run.run_lclayout(cell, schematic, folder / "lclayout", venv, tech, say=say)
    say(f"placed {found.placed}, routed {found.routed}, lclayout LVS {found.lvs}, {found.seconds:.1f} s")
    outcome = dict(cell=cell, run=run, placed=found.placed, routed=found.routed, lvs=found.lvs,
                   seconds=found.seconds)
    if found.raw is None:
        return Result(**outcome, netgen="not run", detail=found.detail or f"lclayout exit {found.exit_code}",
                      digest="")

    # Finish the layout in the run folder, laid out as the project root
    root = folder / "root"
    gds = root / "build" / "gds" / f"{cell}.gds"
    try:
        post.post_process(found.raw, cell, read_circuit(schematic).ports, gds)
    except post.PostError as error:
        return Result(**outcome, netgen="not run", detail=f"post-processing: {error}", digest="")
    (root / "cells").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(schematic, root / "cells" / f"{cell}.spice")
    extract.prepare(root, cell, "lullclock.layout.trial", project)
    matched = matched_outcome(cell, extract.extract(root, [cell], signoff))
    say(f"netgen {matched.outcome} {matched.detail}".rstrip())
    return Result(**outcome, netgen=matched.outcome, detail=matched.detail, digest=digest(gds))


def run_name(command):
    """The commit and command that made the report"""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "an unknown commit"
    return f"Run on commit {commit} with `{command}`."


def yes_no(value):
    return "yes" if value else "no"


def report(results, choices, run, iterations, candidates, schematics=None):
    """The trial's report in Markdown; SCHEMATICS gives each cell's schematic digest"""
    schematics = schematics or {}
    lines = ["# lclayout trial", "",
             run, "",
             f"Each cell was drawn {RUNS} times by lclayout {lclayout_run.VERSION} with the technology file "
             f"tech/lclayout_sky130.py, at most {iterations} router iterations on each of at most "
             f"{candidates} placements, Python's hash seed fixed at {lclayout_run.HASH_SEED} and address "
             "randomisation off, as `lullclock layout` runs it. Each layout was "
             "post-processed (lullclock.layout.post) and matched with the schematic by `signoff extract` "
             "in a folder of its own. A cell is drawn by lclayout only where all three runs matched and gave "
             "byte-identical GDS, and by the gdstk generator everywhere else. The choice is written to "
             "tech/generators.toml.", "",
             "## Choice", "",
             "| cell | schematic sha256 | runs matched | identical GDS | generator |",
             "| --- | --- | --- | --- | --- |"]
    for cell in choices:
        mine = [result for result in results if result.cell == cell]
        matched = sum(passed(result) for result in mine)
        identical = len(mine) == RUNS and len({result.digest for result in mine}) == 1 and all(
            result.digest for result in mine)
        lines.append(f"| {cell} | {schematics.get(cell, 'not given')[:12]} | {matched} of {len(mine)} | "
                     f"{yes_no(identical)} | {choices[cell]} |")
    lines += ["", "## Runs", "",
              "| cell | run | placed | routed | lclayout LVS | netgen | time | GDS sha256 |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        netgen = result.netgen if not result.detail else f"{result.netgen}: {result.detail}"
        netgen = netgen.replace("|", "/")
        lines.append(f"| {result.cell} | {result.run} | {yes_no(result.placed)} | {yes_no(result.routed)} | "
                     f"{result.lvs} | {netgen} | {result.seconds:.1f} s | {result.digest[:12] or 'none'} |")
    lines += ["", "Placed and routed are what lclayout logged; its router can log success with a net left "
              "open, which the netgen match then finds. Times are wall-clock seconds of lclayout alone, two "
              "runs at once on two cores. The schematic digests are of the copies that the runs read; a cell "
              "whose schematic has changed since needs the trial again.", ""]
    return "\n".join(lines)


def run(args):
    schematics = Path(args.schematics)
    # Copy the schematics first, so that every run of a cell reads the same one
    jobs, digests = [], {}
    copies = Path(args.work) / "schematics"
    copies.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        schematic = schematics / f"{cell}.spice"
        if not schematic.is_file():
            print(f"trial: {schematic}: no schematic", file=sys.stderr)
            return 1
        shutil.copyfile(schematic, copies / schematic.name)
        digests[cell] = digest(copies / schematic.name)
        jobs += [(cell, copies / schematic.name, number) for number in range(1, RUNS + 1)]

    # Run the cells' runs in the order given, at most JOBS at once
    print(f"trial: {len(jobs)} runs on {args.jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one_run, cell, schematic, args.work, number, args.signoff, ".",
                               args.venv, args.tech)
                   for cell, schematic, number in jobs]
        results = [future.result() for future in futures]

    choices = {cell: choose([result for result in results if result.cell == cell]) for cell in args.cells}
    name = run_name(args.command)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(report(results, choices, name, lclayout_run.ITERATIONS, lclayout_run.CANDIDATES,
                                        digests))
    generators.write(args.generators, choices, f"{name} Report: {Path(args.report).as_posix()}.")
    for cell, generator in choices.items():
        print(f"trial: {cell}: {generator}")
    print(f"trial: wrote {args.report} and {args.generators}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.layout.trial", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--venv", default=str(lclayout_run.VENV))
    parser.add_argument("--tech", default=str(lclayout_run.TECH))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--work", default="build/lclayout-trial")
    parser.add_argument("--report", default="reports/lclayout_trial.md")
    parser.add_argument("--generators", default=str(generators.PATH))
    parser.add_argument("--command", default="make lclayout-trial", help="the command named in the report")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (ValueError, OSError) as error:
        print(f"trial: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
