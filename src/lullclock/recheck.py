"""Final re-check of a sizing candidate at the corners beyond tt"""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .deck import models, pdk_root
from .ngspice import MEASURE_LINE, SimulationError, ToolError, ngspice_says, run_batch
from .prelayout import CORNERS
from .sizing import ToolFailure
from .spice import SpiceError, value
from .step import StepBench

# Decks of the proofs, run as signoff runs them, and the spec rows that judge them
DECKS = ("counter", "margin", "glitch")
LIMITS = Path("signoff") / "lullclock.limits.toml"
BENCHES = Path("benches")

TRAN_LINE = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.MULTILINE | re.IGNORECASE)
FINAL = "recheck_final_time"


@dataclass
class Result:
    """One bench at one corner: its figures and what failed"""

    corner: str
    bench: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def record(self):
        return {"corner": self.corner, "bench": self.bench, "figures": self.figures, "failures": self.failures}


def spec_rows(project="."):
    """Limits of the proof decks' figures, from the specification: figure to (min, max)"""
    path = Path(project) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ToolFailure(f"{path}: can't read the specification: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        bench, _, name = row.get("figure", "").partition(".")
        if bench in DECKS and not row.get("stretch"):
            rows[row["figure"]] = (row.get("min"), row.get("max"))
    for bench in DECKS:
        if not any(figure.startswith(f"{bench}.") for figure in rows):
            raise ToolFailure(f"{path}: no spec row judges the {bench} bench")
    return rows


def judge(figures, rows, bench):
    """List each figure of BENCH outside its spec row"""
    failures = []
    for figure, (low, high) in sorted(rows.items()):
        if not figure.startswith(f"{bench}."):
            continue
        found = figures.get(figure.partition(".")[2])
        if found is None:
            failures.append(f"{figure} not printed")
        elif low is not None and found < low:
            failures.append(f"{figure} = {found:.4g}, at least {low:g}")
        elif high is not None and found > high:
            failures.append(f"{figure} = {found:.4g}, at most {high:g}")
    return failures


def deck_text(path, corner, netlists, root):
    """A proof deck at a corner: models, VDD and the cells added, and its final time printed"""
    lines = Path(path).read_text().splitlines()
    if not any(line.strip().lower() == ".endc" for line in lines):
        raise ToolFailure(f"{path}: no .endc")
    head = [lines[0], *models(root, corner.process, corner.temperature), f".param vdd={corner.vdd:g}"]
    head += [f".include {netlist}" for netlist in netlists]
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".endc":
            body += [f"let {FINAL} = time[length(time) - 1]", f"print {FINAL}"]
        body.append(line)
    return "\n".join(head + body) + "\n"


def stop_time(text, path):
    found = TRAN_LINE.findall(text)
    if len(found) != 1:
        raise ToolFailure(f"{path}: {len(found)} tran lines, where the re-check reads one")
    try:
        return value(found[0][1], str(path))
    except SpiceError as error:
        raise ToolFailure(str(error)) from None


def printed(output, names):
    """Read each named figure, printed once as NAME = NUMBER"""
    values = {}
    for line in output.splitlines():
        match = MEASURE_LINE.fullmatch(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise SimulationError(f"{match.group(1)} printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)} ({ngspice_says(output)})")
    return values


def run_deck(bench, corner, netlists, folder, rows, project, root):
    """Run one proof deck at one corner and judge it"""
    result = Result(corner.name, bench)
    path = Path(project) / BENCHES / f"{bench}.sp"
    text = deck_text(path, corner, netlists, root)
    stop = stop_time(text, path)
    names = [figure.partition(".")[2] for figure in rows if figure.startswith(f"{bench}.")]
    try:
        output, returncode = run_batch(text, folder)
    except ToolError as error:
        raise ToolFailure(str(error)) from None
    try:
        values = printed(output, names + [FINAL])
        if values[FINAL] < stop * (1 - 1e-9):
            raise SimulationError(f"stopped at {values[FINAL]:.4g} s of {stop:.4g} s ({ngspice_says(output)})")
        if returncode != 0:
            raise SimulationError(f"ngspice exited with {returncode} ({ngspice_says(output)})")
    except SimulationError as error:
        result.failures.append(f"{folder}: {error}")
        return result
    result.figures = {name: values[name] for name in names}
    result.failures = judge(result.figures, rows, bench)
    return result


def run_setup(cell, corner, netlists, folder):
    """Find setup and hold at a corner; the candidate passes where every search resolves"""
    result = Result(corner.name, "setup")
    try:
        bench = StepBench(cell, netlists, models(pdk_root(), corner.process, corner.temperature), corner.vdd)
        with bench.session(folder) as session:
            # Time the long-setup captures that the searches are judged against
            _, clock_to_q = bench.energy_run(session)
            result.figures = bench.measure_searches(session, clock_to_q)
    except (ToolError, SpiceError) as error:
        raise ToolFailure(str(error)) from None
    except SimulationError as error:
        result.failures.append(str(error))
    return result


def corners_named(names):
    """The re-check's corners by name, all of them where NAMES is empty"""
    if not names:
        return CORNERS
    known = {corner.name: corner for corner in CORNERS}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ToolFailure(f"no re-check corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    return tuple(known[name] for name in names)


def recheck(cell, netlist, drivers, folder, workers, project=".", say=print, corners=CORNERS):
    """Run every proof deck and the setup search at each corner; return the results"""
    rows = spec_rows(project)
    root = pdk_root()
    netlists = [Path(netlist), *drivers]
    if not Path(netlist).is_file():
        raise ToolFailure(f"{netlist}: no extracted netlist to re-check")
    folder = Path(folder)
    jobs = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for corner in corners:
            for bench in DECKS:
                jobs.append(pool.submit(run_deck, bench, corner, netlists, folder / corner.name / bench, rows,
                                        project, root))
            jobs.append(pool.submit(run_setup, cell, corner, netlists, folder / corner.name / "setup"))
        results = []
        for job in jobs:
            result = job.result()
            verdict = "pass" if result.passed else "FAIL (" + "; ".join(result.failures)[:300] + ")"
            say(f"size: re-check {result.corner} {result.bench}: {verdict}")
            results.append(result)
    return results
