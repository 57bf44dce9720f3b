"""Routed block census and kit comparison"""

import argparse
import json
import math
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty
from .access import aligned, openroad_says

# Lines of the Tcl scripts' reports start with this word
MARK = "lullclock-block"

# Placement states of an instance that the router has a place for
PLACED = ("PLACED", "FIRM", "LOCKED", "FIXED", "COVER")

# LEF classes that need no Liberty cell
PHYSICAL_ONLY = ("CORE_SPACER", "CORE_WELLTAP", "ENDCAP_PRE", "ENDCAP_POST", "CORE_ANTENNACELL")

# Guard against a hung run only; a run takes seconds
TIMEOUT = 600

CENSUS_SCRIPT = """\
read_db {{{odb}}}
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    puts "{mark} [$master getName] [$master getType] [$inst getPlacementStatus] [$inst getName]"
}}
puts "{mark} end"
"""

POWER_SCRIPT = """\
read_db {{{odb}}}
{liberty}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
puts "{mark} period [get_property [lindex [all_clocks] 0] period] [llength [all_clocks]]"
set_power_activity -input -activity {activity}
puts "{mark} power"
report_power -digits 4
puts "{mark} end"
"""


class BlockError(ValueError):
    """A block, a report or a tool run that can't be read"""


@dataclass
class Census:
    """Placed instances of each master, each master's LEF class, and instances left unplaced"""

    counts: Counter = field(default_factory=Counter)
    classes: dict = field(default_factory=dict)
    unplaced: list = field(default_factory=list)


def run_openroad(script, folder, name):
    """Run one openroad script in folder and return its output"""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BlockError("openroad is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BlockError(f"openroad ran past {TIMEOUT} s (log {log})") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise BlockError(f"openroad failed: {openroad_says(done.stdout)} (log {log})")
    return done.stdout


def parse_census(text):
    """The census from the census script's output; a line that can't be read fails"""
    census = Census()
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if ended:
            raise BlockError(f"census line after its end: {line.strip()!r}")
        if words[1:] == ["end"]:
            ended = True
            continue
        if len(words) != 5:
            raise BlockError(f"can't read census line {line.strip()!r}")
        _, master, kind, status, instance = words
        census.classes.setdefault(master, kind)
        if status in PLACED:
            census.counts[master] += 1
        else:
            census.unplaced.append(instance)
    if not ended:
        raise BlockError("the census ends before its last line")
    if not census.counts and not census.unplaced:
        raise BlockError("the census holds no instance")
    return census


def read_census(odb, work):
    """Count the placed instances of each master in a routed database"""
    odb = Path(odb)
    if not odb.is_file():
        raise BlockError(f"no database at {odb}")
    script = CENSUS_SCRIPT.format(odb=odb.resolve(), mark=MARK)
    return parse_census(run_openroad(script, work, "census"))


def liberty_cells(paths):
    """Names of the cells of the Liberty files, and of those that hold state"""
    names, sequential = set(), set()
    for path in paths:
        for cell in liberty.read(path).find("cell"):
            names.add(cell.names[0])
            if cell.find("ff") or cell.find("latch") or cell.find("statetable"):
                sequential.add(cell.names[0])
    return names, sequential


def faults(census, names, sequential, library, minimum):
    """What the block lacks: every flip-flop a library cell, enough of them, every row cell used"""
    found = []
    for instance in census.unplaced:
        found.append(f"instance {instance} is not placed")
    for master in sorted(census.counts):
        if master not in names and census.classes[master] not in PHYSICAL_ONLY:
            found.append(f"{master} has no Liberty cell")
        if master in sequential and master not in library:
            found.append(f"flip-flop or latch {master} is not a lullclock cell "
                         f"({census.counts[master]} instances)")
    for cell in library:
        if census.counts[cell] == 0:
            found.append(f"row cell {cell} has no instance")
    flip_flops = sum(count for master, count in census.counts.items() if master in sequential)
    if flip_flops < minimum:
        found.append(f"{flip_flops} flip-flops placed, fewer than {minimum}")
    return found


def census_lines(census, library):
    """A table of the masters and their placed instances, library cells first"""
    ordered = sorted(census.counts, key=lambda master: (master not in library, master))
    entries = [("master", "class", "instances")]
    entries += [(master, census.classes[master], str(census.counts[master])) for master in ordered]
    return aligned(entries)


def check(args):
    """Judge the routed block's masters"""
    print(f"block: reading {len(args.liberty)} Liberty files", flush=True)
    names, sequential = liberty_cells(args.liberty)
    print(f"block: counting the instances of {args.odb}", flush=True)
    census = read_census(args.odb, args.work)
    for line in census_lines(census, args.cell):
        print(line)
    found = faults(census, names, sequential, args.cell, args.flip_flops)
    for fault in found:
        print(f"block: {fault}", file=sys.stderr)
    if found:
        return 1
    print(f"block: {sum(census.counts.values())} instances placed; every flip-flop is a lullclock cell, "
          f"and each of {len(args.cell)} row cells is used")
    return 0


# Kit comparison

# Metrics of the flow's final report, and how the report shows them
METRICS = (
    ("stdcell_area", "finish__design__instance__area__stdcell", "standard-cell area (um2)", "{:.1f}"),
    ("core_area", "finish__design__core__area", "core area (um2)", "{:.1f}"),
    ("instances", "finish__design__instance__count__stdcell", "cells, taps included", "{:.0f}"),
    ("flip_flops", "finish__design__instance__count__class:sequential_cell", "flip-flops", "{:.0f}"),
    ("flip_flop_area", "finish__design__instance__area__class:sequential_cell", "flip-flop area (um2)",
     "{:.1f}"),
    ("setup_slack", "finish__timing__setup__ws", "worst setup slack at tt (ns)", "{:.3f}"),
    ("hold_slack", "finish__timing__hold__ws", "worst hold slack at tt (ns)", "{:.3f}"),
)

# Groups of report_power in the comparison, and how the report shows them
POWER_GROUPS = ("Sequential", "Clock", "Combinational", "Total")
POWER_LABELS = ("flip-flops", "clock tree", "logic", "total")

# Hold buffers that each repair stage inserted
HOLD_BUFFERS = (("4_1_cts.json", "cts__design__instance__count__hold_buffer"),
                ("5_1_grt.json", "globalroute__design__instance__count__hold_buffer"))


@dataclass
class Run:
    """One flow run of a block: where its files are and what it is called"""

    label: str
    design: str
    work: Path
    liberty: list

    def results(self, name):
        return self.work / "results" / "sky130hd" / self.design / "base" / name

    def logs(self, name):
        return self.work / "logs" / "sky130hd" / self.design / "base" / name


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BlockError(f"no flow report at {path}") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"can't read {path}: {error}") from None


def metric(metrics, key, path):
    if key not in metrics:
        raise BlockError(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BlockError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def reading(word, what):
    """A finite, non-negative number that a tool printed"""
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise BlockError(f"can't read {what} {word!r}")
    return value


def parse_period(text):
    """The period in ns of the block's one clock, from the power script's output"""
    found = [line.split() for line in text.splitlines() if line.startswith(f"{MARK} period")]
    if len(found) != 1 or len(found[0]) != 4:
        raise BlockError("the power script printed no clock period")
    _, _, period, clocks = found[0]
    if clocks != "1":
        raise BlockError(f"the block has {clocks} clocks, not one")
    return reading(period, "the clock period")


def parse_power(text):
    """Total power in watts of each group of report_power, between the script's marks"""
    lines = text.splitlines()
    try:
        start, end = lines.index(f"{MARK} power"), lines.index(f"{MARK} end")
    except ValueError:
        raise BlockError("the power script ended before its report") from None
    found = {}
    for group in POWER_GROUPS:
        rows = [line.split() for line in lines[start + 1:end] if line.split()[:1] == [group]]
        if len(rows) != 1 or len(rows[0]) < 5:
            raise BlockError(f"report_power printed {len(rows)} {group} rows, not one")
        found[group] = reading(rows[0][4], f"{group.lower()} power")
    return found


def block_power(run, activity, work):
    """Clock period and total power of the routed block at an input activity"""
    reads = "\n".join(f"read_liberty {{{Path(path).resolve()}}}" for path in run.liberty)
    script = POWER_SCRIPT.format(odb=run.results("6_final.odb").resolve(), liberty=reads,
                                 sdc=run.results("6_final.sdc").resolve(),
                                 spef=run.results("6_final.spef").resolve(),
                                 activity=activity, mark=MARK)
    text = run_openroad(script, Path(work) / run.design, "power")
    return parse_period(text), parse_power(text)


def figures(run, activity, work):
    """The comparison's figures of one run"""
    path = run.logs("6_report.json")
    metrics = read_metrics(path)
    found = {name: metric(metrics, key, path) for name, key, _, _ in METRICS}
    found["hold_buffers"] = 0.0
    for name, key in HOLD_BUFFERS:
        found["hold_buffers"] += metric(read_metrics(run.logs(name)), key, run.logs(name))
    print(f"block: {run.label}: power at input activity {activity}", flush=True)
    found["period"], power = block_power(run, activity, work)
    for group in POWER_GROUPS:
        found[f"power_{group.lower()}"] = power[group] * 1e6
    return found


def report(runs, found, activity, period, commit):
    """reports/block_demo.md as lines"""
    rows = [(label, fmt) for _, _, label, fmt in METRICS]
    rows += [("hold buffers inserted", "{:.0f}")]
    rows += [(f"power at tt, {label} (uW)", "{:.2f}") for label in POWER_LABELS]
    names = [name for name, *_ in METRICS] + ["hold_buffers"]
    names += [f"power_{group.lower()}" for group in POWER_GROUPS]
    lines = [
        "# lullclock_demo beside the kit's flip-flops",
        "",
        f"Generated by `make block-compare` (src/lullclock/block.py) on commit {commit}.",
        "It compares two runs of the same OpenROAD-flow-scripts set-up on sky130hd:",
        "lullclock_demo, whose flip-flops are all lullclock__saff_1, and its core alone",
        f"with the kit's flip-flops allowed. Both have a {period:g} ns clock and are timed at tt,",
        "with the kit's Liberty and lullclock's. Power is OpenSTA's on the routed database with its",
        f"parasitics, at {activity:g} transitions per clock period on each input but the clock.",
        "This is a comparison, not a gate.",
        "",
        "| figure | " + " | ".join(run.label for run in runs) + " |",
        "|---|" + "---:|" * len(runs),
    ]
    for (label, fmt), name in zip(rows, names):
        lines.append(f"| {label} | " + " | ".join(fmt.format(found[run.label][name]) for run in runs) + " |")
    return lines


def commit():
    """The commit that the report was made on, marked dirty where the tree differs"""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=60)
    except FileNotFoundError:
        raise BlockError("git is not on PATH") from None
    if done.returncode or not done.stdout.strip():
        raise BlockError(f"git can't name the commit: {done.stderr.strip()}")
    return done.stdout.strip()


def compare(args):
    """Write the comparison of the lullclock block with the kit's flip-flops"""
    runs = [Run("lullclock_demo", "lullclock_demo", Path(args.block), args.liberty + args.block_liberty),
            Run("kit flip-flops", "lullclock_demo_core", Path(args.kit), args.liberty)]
    found = {run.label: figures(run, args.activity, args.work) for run in runs}
    periods = {found[run.label]["period"] for run in runs}
    if len(periods) != 1:
        raise BlockError(f"the runs have different clock periods: {sorted(periods)} ns")
    lines = report(runs, found, args.activity, periods.pop(), commit())
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if line.startswith("|")))
    print(f"block: wrote {args.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.block", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    census = commands.add_parser("check", help="count the routed block's masters and judge them")
    census.add_argument("odb", help="the block's final OpenDB database")
    census.add_argument("--liberty", action="append", required=True,
                        help="Liberty files of every cell the block may use")
    census.add_argument("--cell", action="append", required=True, help="a row cell of the library")
    census.add_argument("--flip-flops", type=int, default=23, help="least flip-flops the block holds")
    census.add_argument("--work", default="build/block/check", help="folder for the census run")

    kit = commands.add_parser("compare", help="write the comparison with the kit's flip-flops")
    kit.add_argument("--block", default="build/block", help="work folder of the lullclock block's run")
    kit.add_argument("--kit", default="build/block-compare", help="work folder of the kit run")
    kit.add_argument("--liberty", action="append", required=True, help="the kit's Liberty files")
    kit.add_argument("--block-liberty", action="append", required=True, help="the lullclock Liberty files")
    kit.add_argument("--activity", type=float, default=0.1, help="transitions per clock period at inputs")
    kit.add_argument("--work", default="build/block-compare/power", help="folder for the power runs")
    kit.add_argument("-o", "--output", default="reports/block_demo.md")

    args = parser.parse_args(argv)
    try:
        return check(args) if args.command == "check" else compare(args)
    except (BlockError, liberty.LibertyError, OSError) as error:
        print(f"block: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
