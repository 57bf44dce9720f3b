"""Pin access check with OpenROAD"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import row

# sky130hd platform of the block flow, under $FLOW_HOME
TECH_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
TRACKS = "platforms/sky130hd/make_tracks.tcl"
ROUTING_LAYERS = "met1-met5"

SITE_NAME = "unithd"
MARGIN_SITES = 4
INSTANCE = "cell"
SUPPLY_USES = ("POWER", "GROUND")

# Lines of the Tcl script's report start with this word
MARK = "lullclock-access"

# OpenDB's warning on a LEF or DEF statement it dropped
READ_ERROR = re.compile(r"\[WARNING ODB-\d+\].*\berror\b", re.IGNORECASE)

# Guard against a hung run only; a run takes seconds
TIMEOUT = 600

HEADER_STATEMENTS = ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS",
                     "NAMESCASESENSITIVE")
MACRO_STATEMENTS = ("CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "PROPERTY", "EEQ", "LEQ", "SOURCE",
                    "FIXEDMASK")
SHAPES = ("RECT", "POLYGON", "VIA", "PATH")
TOKEN = re.compile(r'"[^"\n]*"|#.*|;|[^\s;]+')

# Pin access summary of drt, the last one printed
SUMMARY = {
    "generated": re.compile(r"#stdCellGenAp\s*=\s*(\d+)"),
    "planar": re.compile(r"#stdCellValidPlanarAp\s*=\s*(\d+)"),
    "via": re.compile(r"#stdCellValidViaAp\s*=\s*(\d+)"),
    "no access": re.compile(r"#stdCellPinNoAp\s*=\s*(\d+)"),
    "pins": re.compile(r"#stdCellPinCnt\s*=\s*(\d+)"),
}

SCRIPT = """\
set_thread_count 1
read_lef {{{tech}}}
read_lef {{{cell_lef}}}
read_def {{{block_def}}}
source {{{tracks}}}
set_routing_layers -signal {layers}
set block [ord::get_db_block]
set inst [$block findInst {instance}]

# Report the pins of the database
foreach iterm [$inst getITerms] {{
  set mterm [$iterm getMTerm]
  puts "{mark} pin [$mterm getName] [$mterm getSigType]"
}}

# Run pin access, leaving out each pin that stops it
# drt stops at the first pin without an access point, so disconnect that pin and run again
set tries [llength [$inst getITerms]]
while {{1}} {{
  utl::teeStringBegin
  set failed [catch {{pin_access}} message]
  set log [utl::teeStringEnd]
  if {{!$failed}} {{ break }}
  if {{![regexp {{No access point for {instance}/(\\S+) }} $log -> pin]}} {{
    error "pin_access stopped with $message"
  }}
  set iterm [$block findITerm "{instance}/$pin"]
  if {{$iterm == "NULL" || [$iterm getNet] == "NULL" || [incr tries -1] < 0}} {{
    error "pin_access named pin $pin again"
  }}
  $iterm disconnect
  puts "{mark} blocked $pin"
}}

# Report every access point
foreach point [$block getAccessPoints] {{
  set mpin [$point getMPin]
  if {{$mpin == "NULL"}} {{
    error "an access point belongs to no cell pin"
  }}
  puts "{mark} point [[$mpin getMTerm] getName] [$point getPoint] [[$point getLayer] getName]"
}}
puts "{mark} done"
"""


class AccessError(RuntimeError):
    """A pin access check that decided nothing"""


class ToolError(AccessError):
    """openroad or the sky130hd platform is missing"""


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    start: int
    text: str = ""
    preamble: str = ""
    width: int = None
    height: int = None
    site: str = None
    pins: dict = field(default_factory=dict)

    @property
    def signals(self):
        return [name for name, use in self.pins.items() if use not in SUPPLY_USES]


@dataclass
class Result:
    cell: str
    pin: str
    points: int


class LefReader:
    """Read the macros, sizes, sites and pins of a cell LEF"""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise AccessError(f"{self.path}: no such file")
        try:
            self.text = self.path.read_text()
        except UnicodeDecodeError:
            raise AccessError(f"{self.path}: not a text LEF") from None
        self.tokens = []
        offset = 0
        for number, line in enumerate(self.text.splitlines(keepends=True), 1):
            for match in TOKEN.finditer(line):
                if not match.group().startswith("#"):
                    self.tokens.append((match.group(), number, offset + match.start(),
                                        offset + match.end()))
            offset += len(line)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[self.position - 1][1] if self.position else 1
        raise AccessError(f"{self.path}:{line}: {message}")

    def next(self):
        if self.position >= len(self.tokens):
            self.fail("the file ends inside a statement or block")
        word = self.tokens[self.position][0]
        self.position += 1
        return word

    def statement(self):
        """Words up to the closing semicolon"""
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def nm(self, word):
        try:
            value = Decimal(word) * 1000
        except InvalidOperation:
            self.fail(f"{word!r} is not a number")
        if value != value.to_integral_value():
            self.fail(f"{word} um is not on the 1 nm grid")
        return int(value)

    def read(self):
        macros = []
        ended = False
        while self.position < len(self.tokens):
            word = self.next()
            if word == "MACRO":
                macros.append(self.macro())
            elif word == "END":
                if self.next() != "LIBRARY" or self.position < len(self.tokens):
                    self.fail("END LIBRARY is not the last statement")
                ended = True
            elif word in HEADER_STATEMENTS:
                self.statement()
            else:
                self.fail(f"{word} is not a statement of a cell LEF")
        if not ended:
            self.fail("no END LIBRARY, so the file may be cut short", self.text.count("\n") + 1)
        if not macros:
            self.fail("no MACRO")
        preamble = self.text[:macros[0].start]
        for macro in macros:
            macro.preamble = preamble
        return macros

    def macro(self):
        start = self.tokens[self.position - 1]
        name = self.next()
        macro = Macro(name, self.path, start[1], start[2])
        while True:
            word = self.next()
            if word == "END":
                if self.next() != name:
                    self.fail(f"MACRO {name} is not closed by END {name}")
                break
            if word == "PIN":
                self.pin(macro)
            elif word == "OBS":
                self.shapes("OBS")
            elif word == "SIZE":
                words = self.statement()
                if len(words) != 3 or words[1] != "BY":
                    self.fail(f"SIZE of {name} is not 'width BY height'")
                macro.width, macro.height = self.nm(words[0]), self.nm(words[2])
            elif word == "SITE":
                macro.site = " ".join(self.statement())
            elif word in MACRO_STATEMENTS:
                self.statement()
            else:
                self.fail(f"{word} is not a statement of MACRO {name}")
        macro.text = self.text[start[2]:self.tokens[self.position - 1][3]]
        self.check(macro)
        return macro

    def pin(self, macro):
        name = self.next()
        if name in macro.pins:
            self.fail(f"pin {name} of {macro.name} is written twice")
        use, shapes = "SIGNAL", 0
        while True:
            word = self.next()
            if word == "END":
                if self.next() != name:
                    self.fail(f"PIN {name} is not closed by END {name}")
                break
            if word == "PORT":
                shapes += self.shapes(f"PORT of pin {name}")
            elif word == "USE":
                use = " ".join(self.statement())
            else:
                self.statement()
        if not shapes:
            self.fail(f"pin {name} of {macro.name} has no shapes")
        macro.pins[name] = use

    def shapes(self, block):
        """Count the shapes of a PORT or OBS block"""
        count = 0
        while (word := self.next()) != "END":
            if word in SHAPES:
                count += 1
            elif word not in ("LAYER", "WIDTH", "CLASS", "SPACING", "DESIGNRULEWIDTH", "MASK"):
                self.fail(f"{word} is not a statement of a {block}")
            self.statement()
        return count

    def check(self, macro):
        """Refuse a macro that does not sit in one unithd row"""
        line = macro.line
        if macro.width is None:
            self.fail(f"{macro.name} has no SIZE", line)
        if macro.site is None:
            self.fail(f"{macro.name} has no SITE", line)
        if macro.site != SITE_NAME:
            self.fail(f"{macro.name} is on site {macro.site}, not {SITE_NAME}", line)
        if macro.height != row.HEIGHT or macro.width <= 0 or macro.width % row.SITE:
            self.fail(f"{macro.name} is {macro.width / 1000:.3f} by {macro.height / 1000:.3f} um, "
                      f"not one {row.HEIGHT / 1000:.2f} um row of {row.SITE / 1000:.2f} um sites", line)
        if not macro.signals:
            self.fail(f"{macro.name} has no signal pin to check", line)


def read_macros(paths):
    """Read every macro of the LEF files, refusing a name given twice"""
    macros = {}
    for path in paths:
        for macro in LefReader(path).read():
            if macro.name in macros:
                raise AccessError(f"{path}: MACRO {macro.name} is also in {macros[macro.name].path}")
            macros[macro.name] = macro
    return list(macros.values())


def find_tools():
    """Return openroad and the platform's technology LEF and track script"""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ToolError("openroad not found on PATH")
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise ToolError("FLOW_HOME is not set")
    for part in (TECH_LEF, TRACKS):
        if not (Path(root) / part).is_file():
            raise ToolError(f"FLOW_HOME={root} has no {part}")
    return openroad, Path(root) / TECH_LEF, Path(root) / TRACKS


def one_cell_lef(macro):
    return f"{macro.preamble}{macro.text}\nEND LIBRARY\n"


def block_def(macro):
    """A one-row block with the cell placed once and each signal pin on a net"""
    margin = MARGIN_SITES * row.SITE
    width = macro.width + 2 * margin
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN access_{macro.name} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {width} {row.HEIGHT} ) ;",
        f"ROW row_0 {SITE_NAME} 0 0 N DO {width // row.SITE} BY 1 STEP {row.SITE} 0 ;",
        "COMPONENTS 1 ;",
        f"  - {INSTANCE} {macro.name} + PLACED ( {margin} 0 ) N ;",
        "END COMPONENTS",
        f"NETS {len(macro.signals)} ;",
    ]
    lines += [f"  - {pin} ( {INSTANCE} {pin} ) ;" for pin in macro.signals]
    lines += ["END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def openroad_says(output):
    """Pick the line of openroad's output that explains a failure"""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if "[ERROR" in line or line.startswith("Error")]
    return (errors or lines or ["openroad printed nothing"])[0]


def parse_output(cell, signals, output):
    """Return the access point count of each signal pin from openroad's output"""
    pins, blocked, points = {}, set(), {}
    done = False
    summary = {}
    for line in output.splitlines():
        text = line.strip()
        words = text.split()
        for name, pattern in SUMMARY.items():
            if match := pattern.match(text):
                summary[name] = int(match.group(1))
        if not words or words[0] != MARK:
            continue
        if done:
            raise AccessError(f"{cell}: openroad printed after its end mark: {text}")
        if len(words) == 4 and words[1] == "pin":
            pins[words[2]] = words[3]
        elif len(words) == 3 and words[1] == "blocked":
            blocked.add(words[2])
            summary = {}
        elif len(words) == 6 and words[1] == "point" and all(re.fullmatch(r"-?\d+", word)
                                                             for word in words[3:5]):
            points[words[2]] = points.get(words[2], 0) + 1
        elif words[1:] == ["done"]:
            done = True
        else:
            raise AccessError(f"{cell}: unparsed line in openroad's output: {text}")
    if not done:
        raise AccessError(f"{cell}: openroad's output has no end mark")

    # Check that every signal pin was checked
    for pin in signals:
        if pin not in pins:
            raise AccessError(f"{cell}: openroad's output lacks pin {pin}")
        if pins[pin] in SUPPLY_USES:
            raise AccessError(f"{cell}: openroad reads pin {pin} as {pins[pin]}")
    for pin in set(points) | blocked:
        if pin not in signals:
            raise AccessError(f"{cell}: openroad reports pin {pin}, which is not a signal pin")
        if pin in blocked and pin in points:
            raise AccessError(f"{cell}: openroad reports pin {pin} as blocked and with access points")

    # Check the list against drt's summary, which counts a point valid both ways twice
    missing = [name for name in SUMMARY if name not in summary]
    if missing:
        raise AccessError(f"{cell}: openroad's pin access summary lacks {', '.join(missing)}")
    connected = len(signals) - len(blocked)
    total = sum(points.values())
    least = max(summary["planar"], summary["via"])
    most = min(summary["generated"], summary["planar"] + summary["via"])
    if (summary["pins"], summary["no access"]) != (connected, 0) or not least <= total <= most:
        raise AccessError(f"{cell}: openroad lists {total} access points on {connected} pins, "
                          f"but its summary gives {least} to {most} on {summary['pins']} pins "
                          f"with {summary['no access']} pins without access")
    return {pin: points.get(pin, 0) for pin in signals}


def check_macro(macro, tools, work):
    """Run pin access on one placed macro and return its pins' results"""
    openroad, tech, tracks = tools
    folder = Path(work) / macro.name
    folder.mkdir(parents=True, exist_ok=True)

    # Write the cell, the block and the script
    (folder / "cell.lef").write_text(one_cell_lef(macro))
    (folder / "block.def").write_text(block_def(macro))
    script = SCRIPT.format(tech=tech, cell_lef="cell.lef", block_def="block.def", tracks=tracks,
                           layers=ROUTING_LAYERS, instance=INSTANCE, mark=MARK)
    (folder / "access.tcl").write_text(script)

    # Run openroad
    log = folder / "openroad.log"
    print(f"access: {macro.name}: pin access on {len(macro.signals)} pins (log {log})", flush=True)
    started = time.monotonic()
    try:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "access.tcl"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AccessError(f"{macro.name}: openroad ran past {TIMEOUT} s (log {log})") from None
    seconds = time.monotonic() - started
    log.write_text(done.stdout)
    if done.returncode:
        raise AccessError(f"{macro.name}: openroad failed: {openroad_says(done.stdout)} (log {log})")

    # Refuse a cell that OpenDB read only in part
    # OpenDB warns, not fails, on a shape on an unknown layer and drops the shape
    for line in done.stdout.splitlines():
        if READ_ERROR.search(line):
            raise AccessError(f"{macro.name}: openroad could not read {macro.path}: {line.strip()} "
                              f"(log {log})")

    counts = parse_output(macro.name, macro.signals, done.stdout)
    print(f"access: {macro.name}: done in {seconds:.1f} s", flush=True)
    return [Result(macro.name, pin, counts[pin]) for pin in macro.signals]


def check(paths, work):
    """Check every macro of the LEF files and return the results of their pins"""
    tools = find_tools()
    macros = read_macros(paths)
    print(f"access: {len(macros)} cells from {len(paths)} LEF files", flush=True)
    results = []
    for macro in macros:
        results += check_macro(macro, tools, work)
    return results


def table(results):
    """Lines of a table of pins and their access points"""
    entries = [("cell", "pin", "access points")]
    entries += [(result.cell, result.pin, str(result.points)) for result in results]
    return aligned(entries)


def aligned(entries):
    """Lines of a table whose columns are padded to their widest entry"""
    widths = [max(len(entry[column]) for entry in entries) for column in range(len(entries[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(entry, widths)).rstrip()
            for entry in entries]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lullclock.access", description=__doc__)
    parser.add_argument("lef", nargs="+", help="cell LEF files; every MACRO in them is checked")
    parser.add_argument("--work", default="build/access", help="folder for the runs' files and logs")
    args = parser.parse_args(argv)

    try:
        results = check(args.lef, args.work)
    except (AccessError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"access: {message}", file=sys.stderr)
        return 1

    for line in table(results):
        print(line)
    blocked = [f"{result.cell}/{result.pin}" for result in results if result.points == 0]
    if blocked:
        print(f"access: no access point for {' '.join(blocked)}", file=sys.stderr)
        return 1
    print(f"access: every pin of {len({result.cell for result in results})} cells has an access point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
