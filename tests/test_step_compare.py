"""The step bench against the slower one it replaced, on four flip-flops

Both benches read the kit's cells extracted with capacitance only, as the old
figures were made before the kit's cells were extracted with rc.
"""

import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from lullclock.sizes import load_sizes
from lullclock import extract as extraction
from lullclock.sizing import DRIVERS, REFERENCE, Kit, measure_reference, run_step

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OLD = CASES / "step_compare" / "old_bench.toml"
CELL = "lullclock__saff_1"

# The committed widths and two width sets of the layout benchmark, each drawn and extracted here
WIDTHS = {"committed": ROOT / "sizes" / "chosen.toml",
          "widths_1": CASES / "layout_bench" / "widths_1.toml",
          "widths_4": CASES / "layout_bench" / "widths_4.toml"}

# Tolerances of the comparison: energies in share, clock-to-Q in share or ps, setup and hold in ps
ENERGY = ("energy_0", "energy_50", "energy_100")
ENERGY_SHARE = 0.005
CLOCK_TO_Q = ("clk_q_rise", "clk_q_fall")
CLOCK_TO_Q_SHARE, CLOCK_TO_Q_PS = 0.01, 2.0
SEARCHED = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
SEARCHED_PS = 2.0


def step(name, path, work, kit):
    return run_step(CELL, load_sizes(path, CELL), work / name, kit, source=f"the {name} width set")


def kit_with_capacitance(folder):
    """The kit's cells extracted with capacitance only, as for the old bench's figures"""
    extraction.prepare(folder, CELL, "the step bench comparison", ROOT)
    found = extraction.extract(folder, [REFERENCE, *DRIVERS])
    assert found.outcome == "match", found.detail
    return Kit({name: folder / "build" / "extracted" / f"{name}.spice" for name in (REFERENCE, *DRIVERS)})


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Each flip-flop measured by the step bench, in processes of their own on the cores this test may use"""
    work = tmp_path_factory.mktemp("compare")
    kit = kit_with_capacitance(work / "kit")
    workers = min(len(os.sched_getaffinity(0)), len(WIDTHS) + 1)
    print(f"step bench on {len(WIDTHS) + 1} flip-flops, {workers} at once, in {work}")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(step, name, path, work, kit) for name, path in WIDTHS.items()}
        jobs[REFERENCE] = pool.submit(measure_reference, kit, work / "reference")
        found = {}
        for name, job in jobs.items():
            found[name] = job.result()
            print(f"  {name} measured", flush=True)
    return found


def old_figures():
    return tomllib.loads(OLD.read_text())


def test_old_figures_name_the_commit_that_made_them():
    text = OLD.read_text()
    assert "commit 6ca9160" in text.splitlines()[0]
    assert set(old_figures()) == {*WIDTHS, REFERENCE}


@pytest.mark.parametrize("name", [*WIDTHS, REFERENCE])
def test_step_bench_agrees_with_the_old_one(fresh, name):
    old, new = old_figures()[name], fresh[name]
    misses = []
    for figure in ENERGY + CLOCK_TO_Q + SEARCHED:
        difference = new[figure] - old[figure]
        if figure in ENERGY:
            allowed, shown = ENERGY_SHARE * old[figure], f"{100 * difference / old[figure]:+.3f}%"
        elif figure in CLOCK_TO_Q:
            allowed, shown = max(CLOCK_TO_Q_SHARE * old[figure], CLOCK_TO_Q_PS), f"{difference:+.2f} ps"
        else:
            allowed, shown = SEARCHED_PS, f"{difference:+.2f} ps"
        print(f"{name} {figure}: old {old[figure]:.3f}, new {new[figure]:.3f}, {shown}")
        if abs(difference) > allowed:
            misses.append(f"{figure} {shown}")
    assert not misses, f"{name}: {', '.join(misses)}"
