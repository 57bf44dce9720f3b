"""Starting widths of the flip-flop write and hold at every corner"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lullclock import prelayout
from lullclock.prelayout import CELL, CORNERS, Bench, Corner
from lullclock.sizes import Size

CHOSEN = Path(__file__).parents[1] / "sizes" / "chosen.toml"

# Keeper PMOS that the write of a 0 can't overpower at sf 1.60 V 100 C
STRONG_KEEPER = Size(5, 0.76)
WEAK_WRITE = Corner("sf", 1.60, 100)

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Start every corner at once, one ngspice thread each, at most four runs in parallel"""
    folder = tmp_path_factory.mktemp("prelayout")
    root = prelayout.pdk_root()
    sizes = prelayout.load_sizes(CHOSEN, CELL)
    with ThreadPoolExecutor(max_workers=prelayout.default_workers()) as pool:
        futures = {"kit_scale": pool.submit(prelayout.check_kit_scale, folder / "kit_scale", root)}
        for corner in CORNERS:
            futures[corner.name] = pool.submit(prelayout.run_bench, Bench(corner), sizes, folder, root)
        strong = dict(sizes, PI3=STRONG_KEEPER)
        futures["strong_keeper"] = pool.submit(prelayout.run_bench, Bench(WEAK_WRITE), strong,
                                               folder / "strong_keeper", root)
        yield futures


def test_kit_widths_read_in_um(runs):
    kit, um = runs["kit_scale"].result()
    print(f"kit inv_1 NMOS w=650000u draws {kit:.4g} A, w=0.65 draws {um:.4g} A")


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_corner_writes_and_holds(runs, corner):
    result = runs[corner.name].result()
    print(prelayout.summary(result))
    assert result.passed, f"{corner.name}: " + "; ".join(result.failures)


def test_strong_keeper_fails(runs):
    result = runs["strong_keeper"].result()
    print(f"PI3 {STRONG_KEEPER.fingers} x {STRONG_KEEPER.width:.2f} um, {prelayout.summary(result)}")
    assert not result.passed
    assert any(failure.startswith("q_h1_") for failure in result.failures)
