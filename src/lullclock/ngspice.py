"""ngspice runner"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set noaskquit
"""

# Each analysis prints its measures between these two lines
MARK = "lullclock"

# A session in pipe mode echoes each command after its prompt, or after "> " inside a control block
PROMPT = re.compile(r"^(ngspice \d+ -> |> )")

# Give a session's line editor a dumb terminal this wide: on a narrower one it scrolls
# each long command sideways and echoes the tail after "<", outside any prompt
SESSION_TERMINAL = {"TERM": "dumb", "COLUMNS": "100000"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"(\w+)\s*=\s*({NUMBER})((?:\s+(?:at|from|to|targ|trig)=\s*{NUMBER})*)")


class SimulationError(RuntimeError):
    """An ngspice run that gave no usable figures"""


class ToolError(SimulationError):
    """ngspice or the kit is missing, so no design can be judged"""


@dataclass(frozen=True)
class Analysis:
    """One analysis of a deck and the measures its block prints"""

    name: str
    stop: float
    measures: tuple
    timed: bool = True  # an operating point prints no final time

    @property
    def final(self):
        return f"{self.name}_final_time"

    @property
    def names(self):
        return (self.final, *self.measures) if self.timed else tuple(self.measures)


def begin(name):
    return f"{MARK} {name} begin"


def end(name):
    return f"{MARK} {name} end"


def ngspice_says(text):
    """Pick the lines of ngspice's output that explain a failure"""
    keys = ("error", "too small", "abort", "failed", "cannot", "could not", "not found", "no such")
    lines = [line.strip() for line in text.splitlines() if any(key in line.lower() for key in keys)]
    return "; ".join(dict.fromkeys(lines)) or "ngspice printed no error"


def blocks(output):
    """Lines printed inside each named block, refusing a block that is opened twice or never closed"""
    found, current = {}, None
    for line in (line.strip() for line in output.splitlines()):
        words = line.split()
        if len(words) == 3 and words[0] == MARK and words[2] in ("begin", "end"):
            name, edge = words[1], words[2]
            if edge == "begin":
                if current is not None:
                    raise SimulationError(f"block {name} opens inside block {current}")
                if name in found:
                    raise SimulationError(f"block {name} printed twice")
                current, found[name] = name, []
            elif current != name:
                raise SimulationError(f"block {name} closes without opening")
            else:
                current = None
        elif current is not None and line:
            found[current].append(line)
    if current is not None:
        raise SimulationError(f"block {current} never closes ({ngspice_says(output)})")
    return found


def parse_block(lines, names, output=""):
    """Read every asked measure of one block, refusing any other line"""
    values = {}
    for line in lines:
        match = MEASURE_LINE.fullmatch(line)
        if not match:
            raise SimulationError(f"unparsed measure output {line!r} ({ngspice_says(output)})")
        name, value = match.group(1), float(match.group(2))
        if name not in names:
            raise SimulationError(f"measure {name} was not asked for")
        if name in values:
            raise SimulationError(f"measure {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing measures {', '.join(missing)} ({ngspice_says(output)})")
    return values


def check_run(output, returncode, analyses):
    """Return the measures of a run whose analyses all reached their stop times and printed them all"""
    printed = blocks(output)
    asked = {analysis.name for analysis in analyses}
    extra = sorted(set(printed) - asked)
    if extra:
        raise SimulationError(f"block {extra[0]} was not asked for")

    # Check each analysis ran to its stop time before reading its measures
    values = {}
    for analysis in analyses:
        if analysis.name not in printed:
            raise SimulationError(f"analysis {analysis.name} printed no block ({ngspice_says(output)})")
        lines = printed[analysis.name]
        reached = None
        for line in lines:
            match = MEASURE_LINE.fullmatch(line)
            if match and match.group(1) == analysis.final:
                reached = float(match.group(2))
        # Allow for print's seven digits
        if reached is not None and reached < analysis.stop * (1 - 1e-6):
            raise SimulationError(f"analysis {analysis.name} stopped at {reached:.4g} s of "
                                  f"{analysis.stop:.4g} s ({ngspice_says(output)})")
        block = parse_block(lines, analysis.names, output)
        if set(block) & set(values):
            raise SimulationError(f"analysis {analysis.name} prints a measure of another analysis")
        values.update(block)

    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} ({ngspice_says(output)})")
    return values


def prepare(folder, name, deck):
    """Write a deck and the run folder's settings; return the ngspice to run it with"""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ToolError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Load the kit's ngspice settings and one thread from the run folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    return ngspice


def run_batch(deck, folder):
    """Run one deck in batch mode in its own folder; return its output and exit code"""
    ngspice = prepare(folder, "bench.cir", deck)
    folder = Path(folder)
    try:
        done = subprocess.run([ngspice, "-b", "bench.cir"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"{folder}: can't start {ngspice}: {error}") from None
    output = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(output)
    return output, done.returncode


def simulate(deck, folder, analyses):
    """Run one deck in batch mode in its own folder and return its measures"""
    output, returncode = run_batch(deck, folder)
    try:
        return check_run(output, returncode, analyses)
    except SimulationError as error:
        raise type(error)(f"{folder}: {error}") from None


class Session:
    """One ngspice process in pipe mode: the circuit loads once, then each call runs control lines on it

    Everything ngspice prints goes to ngspice.log and every line sent to
    control.txt, both in the session's folder.
    """

    def __init__(self, circuit, folder):
        ngspice = prepare(folder, "circuit.cir", circuit)
        self.folder = Path(folder)
        self.log = (self.folder / "ngspice.log").open("w")
        self.sent = (self.folder / "control.txt").open("w")
        self.replies = 0
        try:
            self.process = subprocess.Popen([ngspice, "-p", "circuit.cir"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=dict(os.environ, **SESSION_TERMINAL))
        except OSError as error:
            self.log.close()
            self.sent.close()
            raise ToolError(f"{self.folder}: can't start {ngspice}: {error}") from None

        # Read what the circuit's load prints
        self.exchange([])

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(checked=kind is None)

    def exchange(self, lines):
        """Send control lines and return what ngspice printed for them, its prompt lines left out"""
        self.replies += 1
        marker = f"{MARK}_reply_{self.replies}"
        text = "\n".join([*lines, f"echo {marker}"]) + "\n"
        self.sent.write(text)
        self.sent.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            # Read on: what ngspice printed before it stopped says why
            pass
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                output = "".join(printed)
                raise SimulationError(f"{self.folder}: ngspice stopped before the reply ({ngspice_says(output)})")
            self.log.write(line)
            if line.strip() == marker:
                break
            if not PROMPT.match(line):
                printed.append(line)
        self.log.flush()
        return "".join(printed)

    def run(self, lines, analyses):
        """Run control lines and return the measures of their analyses, each checked as check_run does"""
        output = self.exchange(lines)
        try:
            return check_run(output, 0, analyses)
        except SimulationError as error:
            raise type(error)(f"{self.folder}: {error}") from None

    def close(self, checked=True):
        """Quit ngspice; a session that ends with an error code fails where CHECKED"""
        try:
            if self.process.poll() is None:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
                except (BrokenPipeError, ValueError):
                    pass
                rest = self.process.stdout.read()
                self.log.write(rest)
            returncode = self.process.wait()
        finally:
            self.log.close()
            self.sent.close()
        if checked and returncode != 0:
            raise SimulationError(f"{self.folder}: ngspice exited with {returncode}")
