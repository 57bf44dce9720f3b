"""Step bench figures against a hand calculation and a second simulation"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lullclock import step
from lullclock.deck import close_block, kit_netlist, open_block, pdk_root
from lullclock.ngspice import Analysis, simulate
from lullclock.step import StepBench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CELL = "lullclock__saff_1"
VDD = 1.8
EXTRA = 10e-15

# Run two sessions at once where two cores are given
WORKERS = min(2, len(os.sched_getaffinity(0)))

# Full swings of D, a rise and a fall, per counted cycle of each activity
D_SWINGS = {"low": 0, "high": 0, "half": 0.25, "full": 0.5}


def bench(fixture=()):
    root = pdk_root()
    return StepBench(CELL, [SCHEMATIC, kit_netlist(root)], step.models(root, "tt", 25), VDD, fixture)


def energy_run(measured, folder):
    with measured.session(folder) as session:
        return measured.energy_run(session)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file by name"""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = lines[lines.index("Values:") + 1:]
    vectors = {name: [] for name in names}
    words = " ".join(values).split()
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        for name, word in zip(names, row[1:]):
            vectors[name].append(float(word))
    assert len(vectors[names[0]]) == points
    return vectors


def crossing(times, volts, level, after, rising=None):
    """First crossing of LEVEL after AFTER, by linear interpolation between points"""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = volts[index - 1], volts[index]
        upward = low < level <= high
        downward = low > level >= high
        if (upward and rising is not False) or (downward and rising is not True):
            share = (level - low) / (high - low)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"no crossing of {level} V after {after} s")


@pytest.fixture(scope="module")
def energies(tmp_path_factory):
    """Energy runs with and without 10 fF on the data driver's output, in parallel"""
    folder = tmp_path_factory.mktemp("hand")
    plain, loaded = bench(), bench([f"cextra d 0 {EXTRA:g}"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(each.measure_energies, folder / name) for each, name in
                ((plain, "plain"), (loaded, "loaded"))]
        found = [run.result() for run in runs]
    return {name: (found[0][name], found[1][name]) for name in D_SWINGS}


@pytest.mark.parametrize("pattern", D_SWINGS)
def test_extra_load_on_d_costs_c_v_squared(energies, pattern):
    plain, loaded = energies[pattern]
    added = loaded - plain
    expected = D_SWINGS[pattern] * EXTRA * VDD ** 2 * 1e15
    print(f"{pattern}: {plain:.2f} fJ, {loaded:.2f} fJ with 10 fF on D, {added:.2f} fJ added, "
          f"C VDD^2 per D cycle gives {expected:.2f} fJ")
    if expected:
        assert added == pytest.approx(expected, rel=0.05)
    else:
        assert abs(added) < 0.05 * EXTRA * VDD ** 2 * 1e15


def test_clock_to_q_read_again_from_the_waveform(tmp_path):
    print("clock-to-Q of the energy run by meas, and from a raw waveform at a 2 ps step")
    measured = bench()

    # Write the same run again with a finer step and the waveform saved
    stop = measured.energy_analysis().stop
    second = measured.circuit() + [".control", f"alter @vd[pulse] = [ {measured.energy_data()} ]",
                                   f"tran 1p {stop:g} 0 2p", "set filetype=ascii", "write wave.raw v(clk) v(q)",
                                   *open_block("wave"), *close_block("wave"), ".endc", ".end"]

    # Run both at once
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = pool.submit(energy_run, measured, tmp_path / "bench")
        again = pool.submit(simulate, "\n".join(second) + "\n", tmp_path / "second", [Analysis("wave", stop, ())])
        clock_to_q = first.result()[1]
        again.result()
    wave = read_raw(tmp_path / "second" / "wave.raw")

    # Read each timed edge from the waveform
    for index, sense in step.TIMED.items():
        after = step.edge(index) - step.LONG
        clock = crossing(wave["time"], wave["v(clk)"], VDD / 2, after, rising=True)
        q = crossing(wave["time"], wave["v(q)"], VDD / 2, after)
        found, bench_value = (q - clock) * 1e12, clock_to_q[sense] * 1e12
        print(f"  Q {sense} at edge {index}: bench {bench_value:.2f} ps, waveform {found:.2f} ps")
        assert abs(found - bench_value) <= max(2.0, 0.02 * bench_value)


SWEPT = (step.Search("setup", "fall"), step.Search("hold", "fall"))
SWEEP_STEP = 2e-12
SWEEP_POINTS = range(-5, 6)

# The sweep's copies run on the 100 MHz clock of the energy run and read Q while CLK is still high
SWEEP_READ = 0.45 * step.PERIOD


def sweep_deck(measured, search, offsets):
    """Copies of the bench in one transient, one for each source offset and one with long setup"""
    vdd = VDD
    old, new = (1 - search.value) * vdd, search.value * vdd
    subcircuits = measured.subcircuits
    supply = {"VGND": "0", "VNB": "0"}
    stop = step.edge(1) + 0.5 * step.PERIOD
    lines = measured.circuit()[:lines_before_sources(measured)]
    lines += [f"vclk clk_in 0 pulse({step.pulse_clock(vdd)})"]
    copies = [("setup", step.LONG)] + [(search.kind, offset) for offset in offsets]
    for index, (kind, offset) in enumerate(copies):
        if kind == "setup":
            source = step.pulse(old, new, step.edge(1) - offset - step.SLEW / 2, step.SLEW, step.SLEW,
                                200 * step.PERIOD, 200 * step.PERIOD)
        else:
            source = step.pulse(old, new, step.edge(1) - step.LONG - step.SLEW / 2, step.SLEW, step.SLEW,
                                step.LONG - step.SLEW + offset, 200 * step.PERIOD)
        lines += [
            f"vd{index} d_in{index} 0 pulse({source})",
            step.instance(f"clock{index}", subcircuits[step.CLOCK_DRIVER.lower()],
                          dict(supply, A="clk_in", X=f"clk{index}", VPWR="vclock", VPB="vclock")),
            step.instance(f"data{index}", subcircuits[step.DATA_DRIVER.lower()],
                          dict(supply, A=f"d_in{index}", X=f"d{index}", VPWR="vdata", VPB="vdata")),
            step.instance(f"dut{index}", measured.dut, dict(supply, CLK=f"clk{index}", D=f"d{index}", Q=f"q{index}",
                                                           Q_N=f"q_n{index}", VPWR="vcell", VPB="vcell")),
        ]
        lines += [step.instance(f"load{index}_{load}", subcircuits[step.LOAD.lower()],
                                dict(supply, A=f"q{index}", Y=f"y{index}_{load}", VPWR="vload", VPB="vload"))
                  for load in range(1, step.LOADS + 1)]
        lines.append(f".ic v(q{index})=0 v(q_n{index})={vdd}")
    vectors = " ".join(f"v(clk{index}) v(d{index}) v(q{index})" for index in range(len(copies)))
    lines += [".control", f"tran {step.STEP:g} {stop:g} 0 {step.STEP:g}", "set filetype=ascii",
              f"write sweep.raw {vectors}", *open_block("sweep"), *close_block("sweep"), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop, len(copies)


def lines_before_sources(measured):
    """Lines of the bench's circuit up to its clock source: models, netlists and supplies"""
    lines = measured.circuit()
    return next(index for index, line in enumerate(lines) if line.startswith("vclk "))


def value_at(times, volts, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise AssertionError(f"waveform ends before {moment} s")


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The bench's two searches, then a plain sweep of offsets around each result, in parallel"""
    folder = tmp_path_factory.mktemp("sweep")
    measured = bench()
    with measured.session(folder / "bench") as session:
        _, clock_to_q = measured.energy_run(session)
        found = {search.name: measured.search(session, search, clock_to_q) for search in SWEPT}
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {}
        for search in SWEPT:
            center = found[search.name].offset
            offsets = [center + point * SWEEP_STEP for point in SWEEP_POINTS]
            text, stop, count = sweep_deck(measured, search, offsets)
            runs[search.name] = (offsets, count, pool.submit(simulate, text, folder / search.name,
                                                              [Analysis("sweep", stop, ())]))
        for search in SWEPT:
            offsets, count, run = runs[search.name]
            run.result()
            results[search.name] = (found[search.name].pins * 1e12, offsets, count,
                                    read_raw(folder / search.name / "sweep.raw"))
    return results


@pytest.mark.parametrize("search", SWEPT, ids=lambda search: search.name)
def test_search_agrees_with_a_plain_sweep(searches, search):
    found, offsets, count, wave = searches[search.name]
    times = wave["time"]
    after = step.edge(1) - step.LONG

    def capture(index, kind):
        clock = crossing(times, wave[f"v(clk{index})"], VDD / 2, after, rising=True)
        q = value_at(times, wave[f"v(q{index})"], step.edge(1) + SWEEP_READ)
        right = step.level_right(search.value, q, VDD)
        q_cross = crossing(times, wave[f"v(q{index})"], VDD / 2, after) if right else 0.0
        # Skip the hold copies' first D edge, a quarter period before the clock
        data_after = 0.0 if kind == "setup" else step.edge(1) - step.LONG / 2
        data = crossing(times, wave[f"v(d{index})"], VDD / 2, data_after)
        return q, clock, q_cross, data

    # Judge each copy against the long-setup copy
    q, clock, q_cross, _ = capture(0, "setup")
    limit = (1 + step.PUSHOUT) * (q_cross - clock)
    passing = []
    for index in range(1, count):
        q, clock, q_cross, data = capture(index, search.kind)
        passed = step.judge_capture(search.value, q, clock, q_cross, limit, VDD)
        pins = (clock - data if search.kind == "setup" else data - clock) * 1e12
        print(f"{search.name}: source {offsets[index - 1] * 1e12:7.1f} ps, pins {pins:7.2f} ps, "
              f"{'pass' if passed else 'fail'}")
        if passed:
            passing.append(pins)
    assert passing and len(passing) < count - 1, "the sweep does not hold the boundary"
    print(f"{search.name}: bench {found:.2f} ps, sweep {min(passing):.2f} ps")
    assert abs(min(passing) - found) <= 3.0
