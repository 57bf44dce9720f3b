"""Net weights of a flip-flop: energy per fF of wiring per cycle"""

import argparse
import copy
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .deck import models, number, pdk_root
from .ngspice import SimulationError
from .spice import SpiceError, element_nodes
from .step import StepBench, short_name

TABLE = Path(__file__).parent / "layout" / "weights.toml"

# Corner of the committed table
PROCESS = "tt"
TEMPERATURE = 25
VDD = 1.8

# Capacitance added to one net at a time, in F
ADDED = 2e-15

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
ACTIVITIES = (0, 50, 100)
KEYS = {f"activity_{activity}": activity for activity in ACTIVITIES}

# The step bench's energies of each activity, averaged as its energy_0, energy_50 and energy_100
ACTIVITY_PATTERNS = {0: ("low", "high"), 50: ("half",), 100: ("full",)}

# Refuse weights above LIMIT x VDD^2, two rail-to-rail swings of the net per cycle
LIMIT = 2

# Write a weight from -FLOOR to 0 fJ/fF as 0. Added capacitance on a net that holds still
# damps the coupled bumps its driver restores, which saves a little energy (DB at 0%
# activity, -0.005 fJ/fF with 2 fF), but that saving is no cost of wiring to place by
FLOOR = 0.02



class WeightError(ValueError):
    """A weight table or measurement that can't be used"""


# Nets
def signal_nets(subcircuit):
    """Nets of a subcircuit without its supplies, ports first, then in order of use"""
    found = [port.upper() for port in subcircuit.ports]
    for element in subcircuit.elements:
        kind = element.words[0][0].upper()
        named, model = element_nodes(element.words)
        if kind == "X":
            nodes = named
        elif kind == "M":
            nodes = named[:4]
        elif kind in "RC":
            nodes = (named + [model])[:2]
        else:
            raise SpiceError(f"{element.where}: can't read the nodes of {element.words[0]}")
        found += [node.upper() for node in nodes]
    return [net for net in dict.fromkeys(found) if net not in SUPPLIES]


def bench_nodes(bench):
    """Node of each signal net of the bench's flip-flop, ports at the bench's nets"""
    line = next((line.split() for line in bench.circuit() if line.split()[:1] == ["xdut"]), None)
    if line is None or len(line) != len(bench.dut.ports) + 2:
        raise SpiceError(f"{bench.cell}: the step bench has no instance xdut with its ports")
    ports = {port.upper(): node for port, node in zip(bench.dut.ports, line[1:-1])}
    return {net: ports.get(net, f"xdut.{net.lower()}") for net in signal_nets(bench.dut)}


def loaded(bench, node, added):
    """A copy of the bench with a capacitor of ADDED F from NODE to ground"""
    found = copy.copy(bench)
    found.fixture = bench.fixture + [f"cadded {node} 0 {number(added)}"]
    return found


def cores():
    """Cores this process may run on, fewer than os.cpu_count() under taskset"""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


# Sessions
@dataclass(frozen=True)
class Session:
    """One ngspice session of the energy run, with a capacitor on one net or on none"""

    net: str | None = None
    added: float = 0.0  # F

    @property
    def name(self):
        return "baseline" if self.net is None else f"{self.net} with {self.added * 1e15:g} fF"

    @property
    def folder(self):
        return "baseline" if self.net is None else f"{self.net.lower()}_{self.added * 1e15:g}f"


@dataclass(frozen=True)
class Result:
    energies: dict  # activity to fJ per cycle
    seconds: float


def by_activity(energies):
    """Energy of each activity, from the step bench's energies by name"""
    return {activity: sum(energies[name] for name in names) / len(names)
            for activity, names in ACTIVITY_PATTERNS.items() if all(name in energies for name in names)}


def run_session(bench, nodes, session, folder):
    """Run one session's energy run and return its energies by activity"""
    started = time.monotonic()
    if session.net is not None:
        bench = loaded(bench, nodes[session.net], session.added)
    try:
        energies = bench.measure_energies(Path(folder) / session.folder)
    except SimulationError as error:
        raise type(error)(f"{session.name}: {error}") from None
    return Result(by_activity(energies), time.monotonic() - started)


def run_sessions(bench, sessions, folder, workers=None, say=print):
    """Run the sessions in parallel, one ngspice thread each, and return their results in order"""
    nodes = bench_nodes(bench)
    unknown = [session.net for session in sessions if session.net is not None and session.net not in nodes]
    if unknown:
        raise WeightError(f"{bench.cell} has no net {', '.join(unknown)}")
    empty = [session.name for session in sessions if session.net is not None and not session.added > 0]
    if empty:
        raise WeightError(f"no capacitance added in session {', '.join(empty)}")
    workers = max(1, min(workers or cores(), len(sessions)))
    say(f"{len(sessions)} sessions on {workers} workers in {folder}")

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_session, bench, nodes, session, folder): session for session in sessions}
        try:
            for future in as_completed(futures):
                session = futures[future]
                results[session] = future.result()
                say(f"{session.name} done in {results[session].seconds:.0f} s, {len(results)} of {len(sessions)}")
        except BaseException:
            # Cancel the sessions not yet started, so a failure shows without waiting for them all
            for future in futures:
                future.cancel()
            raise
    return {session: results[session] for session in sessions}


def weigh(baseline, result, added):
    """Energy increase per fF of ADDED F, by activity, in fJ per fF per cycle"""
    missing = [activity for activity in result.energies if activity not in baseline.energies]
    if missing:
        raise WeightError(f"the baseline has no energy at activity {', '.join(map(str, missing))}")
    return {activity: (energy - baseline.energies[activity]) / (added * 1e15)
            for activity, energy in result.energies.items()}


def table_sessions(nets, added=ADDED):
    return [Session()] + [Session(net, added) for net in nets]


def table_weights(results, added=ADDED):
    """Weights by net and activity of the sessions with ADDED"""
    baseline = results.get(Session())
    if baseline is None:
        raise WeightError("no baseline session")
    return {session.net: weigh(baseline, result, added) for session, result in results.items()
            if session.net is not None and session.added == added}


def floored(weights):
    """Weights by net and activity with each weight from -FLOOR to 0 raised to 0"""
    return {net: {activity: 0.0 if -FLOOR <= value < 0 else value for activity, value in values.items()}
            for net, values in weights.items()}


def measure(bench, folder, nets=None, added=ADDED, workers=None, say=print):
    """Weights of the bench's flip-flop by net and activity as measured, nets in the order of its schematic"""
    nets = nets or list(bench_nodes(bench))
    results = run_sessions(bench, table_sessions(nets, added), folder, workers, say)
    return table_weights(results, added), results


# Table
def shown(path):
    """A path as the table shows it, relative or under $PDK_ROOT, else its name alone"""
    path = os.path.abspath(path)
    root = os.environ.get("PDK_ROOT")
    if path.startswith(os.getcwd() + os.sep):
        return os.path.relpath(path)
    if root and path.startswith(os.path.abspath(root) + os.sep):
        return "$PDK_ROOT/" + os.path.relpath(path, os.path.abspath(root))
    return os.path.basename(path)


def table_text(cell, weights, command, added=ADDED):
    lines = [
        f"# Net weights of {cell}, in fJ per fF of wiring per cycle",
        "# Generated by",
        f"#   {command}",
        f"# from the step bench's energy runs at {PROCESS}, {VDD:g} V and {TEMPERATURE:g} C. Each weight is the energy",
        f"# increase per fF with {added * 1e15:g} fF added from the net to ground, and a saving of up to",
        f"# {FLOOR:g} fJ/fF is written as 0.",
        "# Do not edit this file. Run make weights to write it again.",
        "",
        f"[{cell}]",
    ]
    for net, values in weights.items():
        items = ", ".join(f"activity_{activity} = {values[activity]:.3f}" for activity in ACTIVITIES)
        lines.append(f"{net} = {{ {items} }}")
    return "\n".join(lines) + "\n"


def read_rows(path):
    """Weights of a table file by cell, net and activity, format checked and bounds not"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WeightError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WeightError(f"{path}: can't read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise WeightError(f"{path}: not valid TOML: {error}") from None

    table = {}
    for cell, nets in data.items():
        if not isinstance(nets, dict) or not nets:
            raise WeightError(f"{path}: cell {cell} has no net")
        table[cell] = {}
        for net, values in nets.items():
            where = f"{path}: {cell} {net}"
            if not isinstance(values, dict):
                raise WeightError(f"{where} is not a row of activities")
            unknown = sorted(set(values) - set(KEYS))
            if unknown:
                raise WeightError(f"{where} gives {', '.join(unknown)}, not an activity")
            table[cell][net] = {}
            for key, activity in KEYS.items():
                if key not in values:
                    raise WeightError(f"{where} has no {key}")
                value = values[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise WeightError(f"{where} weighs {value!r} at activity {activity}")
                table[cell][net][activity] = float(value)
    if not table:
        raise WeightError(f"{path}: no cell")
    return table


def bound_errors(table, vdd=VDD):
    """Every weight below 0 or above 2 VDD^2, one message each"""
    limit = LIMIT * vdd ** 2
    found = []
    for cell, nets in table.items():
        for net, values in nets.items():
            for activity, value in values.items():
                if not 0 <= value <= limit:
                    found.append(f"{cell} {net} weighs {value:.3f} fJ/fF at activity "
                                 f"{activity}, outside 0 to {limit:.3f} ({LIMIT} VDD^2 at {vdd:g} V)")
    return found


def read_table(path=TABLE, nets=None, vdd=VDD):
    """Weights by cell, net and activity, in fJ per fF per cycle

    NETS, a mapping of cell to net names, must each have a row.
    """
    table = read_rows(path)
    errors = bound_errors(table, vdd)
    if errors:
        raise WeightError(f"{path}: " + "; ".join(errors))
    for cell, names in (nets or {}).items():
        for net in names:
            weight(table, cell, net)
    return table


def weight(table, cell, net, activity=50):
    """Weight of one net in fJ per fF per cycle"""
    if activity not in ACTIVITIES:
        raise WeightError(f"no activity {activity}; the table holds {', '.join(map(str, ACTIVITIES))}")
    if cell not in table:
        raise WeightError(f"no cell {cell} in the weight table")
    if net.upper() not in table[cell]:
        raise WeightError(f"{cell}: no row for net {net} in the weight table")
    return table[cell][net.upper()][activity]


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.weights", description=__doc__)
    parser.add_argument("cell", help="flip-flop to weigh")
    parser.add_argument("--netlist", action="append", required=True,
                        help="SPICE file with the flip-flop and the kit's clkbuf_1, buf_1 and inv_1; repeat for more")
    parser.add_argument("--work", default="build/weights", help="run folder")
    parser.add_argument("--workers", type=int, help="sessions run at once, else one per core")
    parser.add_argument("-o", "--output", help="table to write, else the table goes to standard output")
    args = parser.parse_args(argv)

    def say(text):
        print(f"weights: {text}", file=sys.stderr, flush=True)

    folder = Path(args.work) / short_name(args.cell)
    say(f"{args.cell} at {PROCESS}, {VDD:g} V, {TEMPERATURE:g} C, {ADDED * 1e15:g} fF added")
    started = time.monotonic()
    try:
        root = pdk_root()
        # Include the netlists by absolute path, since ngspice runs in the run folder
        netlists = [Path(path).resolve() for path in args.netlist]
        bench = StepBench(args.cell, netlists, models(root, PROCESS, TEMPERATURE), VDD)
        weights, results = measure(bench, folder, workers=args.workers, say=say)
    except (SimulationError, SpiceError, WeightError) as error:
        say(str(error))
        return 1

    # Report the baseline
    baseline = results[Session()].energies
    say("baseline " + ", ".join(f"{baseline[activity]:.2f} fJ at {activity}%" for activity in ACTIVITIES)
        + f", all sessions in {time.monotonic() - started:.0f} s")

    # Raise small savings to 0
    table = floored(weights)
    for net, values in weights.items():
        for activity, value in values.items():
            if table[net][activity] != value:
                say(f"{net} at {activity}% saves {-value:.4f} fJ/fF, written as 0")

    # Write the table
    command = " ".join(["python -m lullclock.weights", args.cell,
                        *[f"--netlist {shown(path)}" for path in args.netlist],
                        *([f"-o {shown(args.output)}"] if args.output else [])])
    text = table_text(args.cell, table, command)
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        say(f"wrote {args.output}")
    else:
        sys.stdout.write(text)

    # Check the table as the placer reads it
    errors = bound_errors({args.cell: table})
    for error in errors:
        say(error)
    if errors:
        say(f"{len(errors)} weights outside the bound, so read_table refuses this table")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
