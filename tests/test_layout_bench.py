"""Layout benchmark tests: search space, width sets, median and verdicts"""

import importlib.util
import itertools
import os
import random
import sys
import tomllib
from pathlib import Path

import pytest

from lullclock import row
from lullclock.layout import benchmark
from lullclock.sizes import Size, SizesError, format_sizes, load_sizes
from lullclock.space import check_sizes, draw_sizes, search_space
from lullclock.topology import TopologyError, template

CELL = "lullclock__saff_1"
ROOT = Path(__file__).parents[1]
CHOSEN = ROOT / "sizes" / "chosen.toml"
BENCH_CASES = ROOT / "tests" / "cases" / "layout_bench"
WIDTH_SETS = sorted(BENCH_CASES.glob("widths_[0-9].toml"))
REFUSED_SETS = sorted(BENCH_CASES.glob("widths_refused_*.toml"))
INVERTER = ROOT / "tests" / "cases" / "generator" / "inv_min.sp"
CORE = min(os.sched_getaffinity(0))

# Stand-in for lullclock, which passes the schematic step to lullclock and draws
# nothing. It routes a schematic unless it holds REFUSE, UNREADABLE or CRASH,
# and with VARY each run routes one site wider.
STUB_LAYOUT = """\
import argparse, subprocess, sys
from pathlib import Path
if sys.argv[1] != "layout":
    sys.exit(subprocess.run([sys.executable, "-m", "lullclock.cli", *sys.argv[1:]]).returncode)
parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("cell")
parser.add_argument("--schematic")
parser.add_argument("-o")
parser.add_argument("--report")
parser.add_argument("--generators")
args = parser.parse_args()
if 'gdstk' not in Path(args.generators).read_text():
    print(f"lullclock layout: {args.generators}: names no gdstk generator", file=sys.stderr)
    sys.exit(1)
text = Path(args.schematic).read_text()
if "REFUSE" in text:
    print(f"lullclock layout: {args.cell}: no seed routes with 430 nm before every column", file=sys.stderr)
    sys.exit(1)
if "UNREADABLE" in text:
    print(f"lullclock layout: {args.schematic}: no complete .subckt", file=sys.stderr)
    sys.exit(1)
if "CRASH" in text:
    print("Traceback (most recent call last):", file=sys.stderr)
    print("ZeroDivisionError: division by zero", file=sys.stderr)
    sys.exit(1)
sites = 3
if "VARY" in text:
    marks = Path(args.report).parent / "marks"
    sites += len(marks.read_text()) if marks.exists() else 0
    with marks.open("a") as stream:
        stream.write("x")
Path(args.o).parent.mkdir(parents=True, exist_ok=True)
Path(args.o).write_bytes(b"")
Path(args.report).write_text(f"chosen: seed 2, {sites} sites\\nwidth: {sites} sites, area 3.75 um2\\n")
"""

# Stand-in for signoff extract, which answers as signoff does for each cell name
STUB_SIGNOFF = """\
import sys
from pathlib import Path
cell = sys.argv[3]
if cell == "matching":
    Path("build/extracted").mkdir(parents=True, exist_ok=True)
    Path(f"build/extracted/{cell}.spice").write_text("* extracted")
    print(f"wrote build/extracted/{cell}.spice")
elif cell == "mismatching":
    print(f"FAIL  {cell}: the layout does not match the schematic: XN is nfet_01v8 W=0.5 L=0.15 "
          "in the schematic and W=0.42 L=0.15 in the layout")
    sys.exit(1)
else:
    print(f"FAIL  {cell}: layout of {cell}: there is no file build/gds/{cell}.gds")
    sys.exit(1)
"""


class Ends:
    """A random.Random stand-in that always picks the first or the last choice"""

    def __init__(self, last):
        self.last = last

    def choice(self, values):
        return values[-1] if self.last else values[0]


def fingers_changed(sizes, chosen):
    return [name for name, size in sizes.items() if size.fingers != chosen[name].fingers]


def stub(tmp_path, name, text):
    path = tmp_path / f"{name}.py"
    path.write_text(text)
    return (sys.executable, str(path))


def schematic(tmp_path, name, mark=""):
    """An inverter schematic, marked for the stub layout command"""
    path = tmp_path / f"{name}.sp"
    path.write_text(f"* {mark}\n" + INVERTER.read_text())
    return path


def run_bench(tmp_path, cases, **options):
    outcomes = benchmark.bench(cases, tmp_path / "work", CORE, command=stub(tmp_path, "layout", STUB_LAYOUT),
                               say=lambda text: print(f"  {text}"), **options)
    for outcome in outcomes:
        print(f"  {outcome.case.name}: {outcome.problems or 'as expected'}")
    return outcomes


# Search space
def test_space_covers_every_device():
    space = search_space(CELL)
    print(f"{len(space)} devices in the space of {CELL}")
    assert list(space) == [device.name for device in template(CELL).devices]
    assert space["P5"].fingers == range(1, 4)
    assert all(span.fingers == range(1, 3) for name, span in space.items() if name != "P5")
    assert space["N1"].widths == range(420, 651, 10)
    assert space["P1"].widths == range(420, 801, 10)


@pytest.mark.parametrize("last", [False, True], ids=["least", "greatest"])
def test_drawn_sizes_at_each_end(last):
    sizes = draw_sizes(CELL, Ends(last))
    print(f"{'greatest' if last else 'least'} draw: N1 {sizes['N1']}, P1 {sizes['P1']}, P5 {sizes['P5']}")
    check_sizes(CELL, sizes)
    for device in template(CELL).devices:
        size = sizes[device.name]
        if last:
            assert size.width_nm == row.FINGER_MAX[device.kind]
            assert size.fingers == (3 if device.name == "P5" else 2)
        else:
            assert size == Size(1, 0.42)


def test_random_draws_stay_in_space():
    rng = random.Random(11)
    print("200 draws with seed 11")
    for _ in range(200):
        sizes = draw_sizes(CELL, rng)
        check_sizes(CELL, sizes)
        parsed = tomllib.loads(format_sizes(CELL, sizes))[CELL]
        assert {name: Size(**entry) for name, entry in parsed.items()} == sizes


@pytest.mark.parametrize("name, size, word", [
    ("N1", Size(3, 0.42), "fingers"),
    ("P5", Size(4, 0.42), "fingers"),
    ("P1", Size(0, 0.42), "fingers"),
    ("N1", Size(1, 0.41), "width"),
    ("N1", Size(1, 0.66), "width"),
    ("P1", Size(1, 0.81), "width"),
    ("P1", Size(1, 0.425), "width"),
])
def test_size_past_each_limit_refused(name, size, word):
    sizes = draw_sizes(CELL, Ends(False))
    sizes[name] = size
    with pytest.raises(SizesError, match=f"{CELL}.{name} .*{word}") as caught:
        check_sizes(CELL, sizes)
    print(f"{name} {size}: refused: {caught.value}")


def test_missing_device_refused():
    sizes = draw_sizes(CELL, Ends(False))
    del sizes["N5"]
    with pytest.raises(SizesError, match="missing N5") as caught:
        check_sizes(CELL, sizes)
    print(f"without N5: refused: {caught.value}")


def test_unknown_cell_refused():
    for call in (lambda: search_space("lullclock__nosuch"), lambda: draw_sizes("lullclock__nosuch", random.Random(1))):
        with pytest.raises(TopologyError, match="lullclock__nosuch") as caught:
            call()
        print(f"refused: {caught.value}")


# Committed width sets
def test_width_sets_in_space():
    chosen = load_sizes(CHOSEN, CELL)
    check_sizes(CELL, chosen, str(CHOSEN))
    assert [path.name for path in WIDTH_SETS] == [f"widths_{number}.toml" for number in range(1, 6)]
    changing = 0
    for path in WIDTH_SETS:
        first = path.read_text().splitlines()[0]
        assert first.startswith("# Generated by tests/cases/layout_bench/draw_width_sets.py with seed ")
        sizes = load_sizes(path, CELL)
        check_sizes(CELL, sizes, path.name)
        changed = fingers_changed(sizes, chosen)
        print(f"{path.name}: fingers changed on {len(changed)} devices")
        changing += bool(changed)
    assert changing >= 3


def test_refused_width_sets_in_space():
    assert [path.name for path in REFUSED_SETS] == ["widths_refused_1.toml"]
    assert [ROOT / path for path in benchmark.REFUSED_SETS] == REFUSED_SETS
    for path in REFUSED_SETS:
        first = path.read_text().splitlines()[0]
        print(f"{path.name}: {first}")
        assert first.startswith("# Width set of the review repairs issue")
        check_sizes(CELL, load_sizes(path, CELL), path.name)


def test_standard_cases_route_every_width_set():
    cases = {case.name: case for case in benchmark.standard_cases()}
    print(f"standard cases: {', '.join(cases)}")
    for path in WIDTH_SETS + REFUSED_SETS:
        assert cases[path.stem].routes and ROOT / cases[path.stem].widths == path
    assert cases["saff_1"].routes and not cases["unroutable"].routes


def test_width_sets_are_the_generator_s():
    spec = importlib.util.spec_from_file_location("draw_width_sets", BENCH_CASES / "draw_width_sets.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    rng = random.Random(script.SEED)
    print(f"draw {script.SETS} sets again with seed {script.SEED}")
    for path in WIDTH_SETS:
        assert load_sizes(path, CELL) == draw_sizes(CELL, rng), f"{path.name} is not what the script draws"
        assert f"with seed {script.SEED}," in path.read_text().splitlines()[0]


# Median
@pytest.mark.parametrize("times", list(itertools.permutations([4.2, 0.8, 15.0])))
def test_median_in_each_order(times):
    print(f"median of {times}")
    assert benchmark.median(list(times)) == 4.2


def test_median_of_even_count_refused():
    with pytest.raises(ValueError):
        benchmark.median([1.0, 2.0])


# Verdicts, with the layout command stubbed
def test_expected_cases_pass(tmp_path):
    cases = [benchmark.Case("ordinary", True, schematic=schematic(tmp_path, "ordinary")),
             benchmark.Case("unroutable", False, schematic=schematic(tmp_path, "unroutable", "REFUSE"))]
    outcomes = run_bench(tmp_path, cases)
    assert not any(outcome.failed for outcome in outcomes)
    assert [len(outcome.runs) for outcome in outcomes] == [3, 3]
    assert outcomes[0].runs[0].width == 3
    assert outcomes[1].runs[0].line.startswith("lullclock layout:")
    text = benchmark.table(outcomes, False)
    print(text)
    assert "| ordinary" in text and "| yes" in text and "| no" in text


def test_runs_of_unequal_width_fail(tmp_path):
    cases = [benchmark.Case("ordinary", True, schematic=schematic(tmp_path, "ordinary", "VARY"))]
    outcome, = run_bench(tmp_path, cases)
    assert [run.width for run in outcome.runs] == [3, 4, 5]
    assert outcome.failed and "runs differ in width: 3, 4, 5 sites" in outcome.problems[0]
    assert "| 3/4/5 " in benchmark.table([outcome], False)


def test_real_layout_of_an_inverter(tmp_path):
    cases = [benchmark.Case("inv_min", True, schematic=INVERTER)]
    outcomes = benchmark.bench(cases, tmp_path / "work", CORE, say=lambda text: print(f"  {text}"))
    outcome, = outcomes
    print(benchmark.table(outcomes, False))
    assert not outcome.failed
    assert [run.width for run in outcome.runs] == [3, 3, 3]


def test_refused_width_set_routes_and_matches(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark, "RUNS", 1)
    cases = [benchmark.Case(path.stem, True, widths=path) for path in REFUSED_SETS]
    outcomes = benchmark.bench(cases, tmp_path / "work", CORE, match=True, say=lambda text: print(f"  {text}"))
    print(benchmark.table(outcomes, True))
    for outcome in outcomes:
        assert not outcome.failed, outcome.problems
        assert outcome.match == "match"


@pytest.mark.parametrize("behaviour, problem", [
    ("", "routed, but this schematic must be refused"),
    ("CRASH", "without a 'lullclock layout:' line"),
    ("UNREADABLE", "refused before routing"),
])
def test_unroutable_case_not_refused_by_the_router_fails(tmp_path, behaviour, problem):
    cases = [benchmark.Case("unroutable", False, schematic=schematic(tmp_path, "unroutable", behaviour))]
    outcome, = run_bench(tmp_path, cases)
    print(outcome.problems)
    assert outcome.failed
    assert problem in outcome.problems[0]


def test_refused_ordinary_case_fails(tmp_path):
    cases = [benchmark.Case("ordinary", True, schematic=schematic(tmp_path, "ordinary", "REFUSE"))]
    outcome, = run_bench(tmp_path, cases)
    assert outcome.failed
    assert "not routed: lullclock layout:" in outcome.problems[0]


def test_missing_schematic_fails(tmp_path):
    cases = [benchmark.Case("unroutable", False, schematic=tmp_path / "absent.sp")]
    outcome, = run_bench(tmp_path, cases)
    assert outcome.failed and not outcome.runs
    assert "no schematic" in outcome.problems[0]


def test_width_set_case_writes_its_schematic(tmp_path):
    cases = [benchmark.Case("widths_1", True, widths=WIDTH_SETS[0])]
    outcome, = run_bench(tmp_path, cases)
    assert not outcome.failed
    written = (outcome.folder / "cells" / f"{CELL}.spice").read_text()
    assert "XP5 " in written and WIDTH_SETS[0].name in written


def test_garbled_width_set_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(f"[{CELL}\nN1 = {{ fingers = 1, width = \n")
    outcome, = run_bench(tmp_path, [benchmark.Case("garbled", True, widths=garbled)])
    assert outcome.failed and not outcome.runs
    assert "width set refused" in outcome.problems[0] and str(garbled) in outcome.problems[0]


def test_width_set_outside_space_refused(tmp_path):
    wide = tmp_path / "wide.toml"
    wide.write_text(WIDTH_SETS[0].read_text().replace("N1 = { fingers = 2", "N1 = { fingers = 3")
                    .replace("N1 = { fingers = 1", "N1 = { fingers = 3"))
    outcome, = run_bench(tmp_path, [benchmark.Case("wide", True, widths=wide)])
    assert outcome.failed and not outcome.runs
    assert "N1 has 3 fingers" in outcome.problems[0]


def test_main_fails_after_the_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(benchmark, "LULLCLOCK", stub(tmp_path, "layout", STUB_LAYOUT))
    code = benchmark.main(["--only", "--core", str(CORE), "--work", str(tmp_path / "work"),
                           "--case", str(schematic(tmp_path, "ordinary", "REFUSE"))])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert output.index("| ordinary") < output.index("FAIL ordinary")


# Match, with signoff extract stubbed
@pytest.mark.parametrize("cell, verdict", [("matching", "match"), ("mismatching", "mismatch"), ("absent", "failed")])
def test_extract_verdicts(tmp_path, monkeypatch, cell, verdict):
    monkeypatch.chdir(ROOT)
    signoff = tmp_path / "signoff"
    signoff.write_text(f"#!{sys.executable}\n" + STUB_SIGNOFF)
    signoff.chmod(0o755)
    folder = tmp_path / cell
    folder.mkdir()
    outcome = benchmark.Outcome(benchmark.Case(cell, True), cell=cell, folder=folder)
    found, detail = benchmark.extract(outcome, str(signoff))
    print(f"{cell}: {found} {detail}")
    assert found == verdict
    assert f'name = "{cell}"' in (folder / "signoff" / "lullclock.toml").read_text()
    assert (folder / "signoff" / "lullclock.limits.toml").is_file()


def test_failed_extract_fails_the_case(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    cases = [benchmark.Case("ordinary", True, schematic=schematic(tmp_path, "ordinary"))]
    outcome, = run_bench(tmp_path, cases, match=True, signoff=str(tmp_path / "no-signoff"))
    assert outcome.match == "failed"
    assert outcome.failed and "extract failed" in outcome.problems[0]
