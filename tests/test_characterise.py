"""Characteriser tests: reader, search replay, leakage check, indices and the Liberty writer"""

import math
from pathlib import Path

import pytest

from lullclock import characterise, deck, liberty
from lullclock.characterise import (STATES, Bench, Captures, CharacterisationError, Corner, Leakage, Search,
                                    Timing, bend_points, load_index, read_corners, state_name, storage_levels,
                                    when, worst)
from lullclock.ngspice import SimulationError, check_run, simulate
from lullclock.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CELL = "lullclock__saff_1"
TT = Corner("tt", "tt", 1.8, 25)


@pytest.fixture(scope="module")
def bench():
    return Bench(CELL, [SCHEMATIC], TT, header=["* models left out"])


# Corners and indices

def test_corners_read_from_the_specification():
    corners = read_corners(ROOT / "signoff" / "lullclock.limits.toml")
    print({name: corner.label for name, corner in corners.items()})
    assert corners["tt"].label == "tt_025C_1v80"
    assert corners["ss"].label == "ss_100C_1v60"


def test_corner_label_below_zero():
    assert Corner("ss", "ss", 1.6, -40).label == "ss_n40C_1v60"


@pytest.mark.parametrize("case", ["missing", "garbled", "no_corner"])
def test_bad_specification_refused(tmp_path, case):
    path = tmp_path / "limits.toml"
    if case == "garbled":
        path.write_text("[[corner]\nname = ")
    elif case == "no_corner":
        path.write_text('kind = "cells"\n')
    print(f"specification: {case}")
    with pytest.raises(CharacterisationError):
        read_corners(path)


def test_kit_indices_at_tt():
    slews, loads, constraint = characterise.kit_indices(characterise.kit_library(deck.pdk_root(), TT))
    print(slews, loads, constraint)
    assert len(slews) == 7 and slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005)
    assert constraint == pytest.approx([0.01, 0.5, 1.5])


def test_load_index_ends_at_the_largest_load():
    kit = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]
    loads = load_index(kit, end=0.0618331)
    print(loads)
    assert len(loads) == 7 and loads[-1] == pytest.approx(0.0618331)
    assert all(b > a for a, b in zip(loads, loads[1:]))
    assert 0.162058 not in loads


def test_load_index_fills_the_widest_gap():
    loads = load_index([0.001, 0.002, 0.008, 0.1], end=0.016, size=5)
    print(loads)
    assert loads == pytest.approx([0.001, 0.002, 0.004, 0.008, 0.016])


# Bends

def test_straight_table_has_no_bend():
    index = [1.0, 2.0, 3.0, 4.0]
    rows = [[0.1 + 0.01 * x for x in index]]
    assert bend_points(index, rows, True) == []


def test_bend_just_past_the_limit_found():
    index = [0.0, 1.0, 2.0]

    # A parabola through 0, y1, 0 misses the chords at their midpoints by y1 / 4
    just_under = 0.002 * 4 * 0.999
    just_over = 0.002 * 4 * 1.001
    print(f"midpoint misses {just_under / 4:.6f} and {just_over / 4:.6f} ns against 0.002")
    assert bend_points(index, [[0.0, just_under, 0.0]], True) == []
    assert bend_points(index, [[0.0, just_over, 0.0]], True) == [0.5, 1.5]


def test_bend_along_slews_reads_columns():
    index = [0.0, 1.0, 2.0]
    rows = [[0.0, 0.0], [0.1, 0.0], [0.0, 0.0]]
    assert bend_points(index, rows, False) == [0.5, 1.5]
    assert bend_points(index, [list(row) for row in zip(*rows)], True) == [0.5, 1.5]


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_sharper_bend_comes_first_in_both_orders(first, second):
    index = [0.0, 1.0, 2.0, 3.0, 4.0]
    rows = [[0.0, first, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, second, 0.0]]
    found = bend_points(index, rows, True)
    print(f"bends of {first} and {second} ns: {found}")
    assert found[:2] == ([0.5, 1.5] if first > second else [2.5, 3.5])


# Worst of two

@pytest.mark.parametrize("a, b", [(0.3, 0.2), (0.2, 0.3), (-0.1, -0.4), (-0.4, -0.1)])
def test_worst_constraint_in_both_orders(a, b):
    assert worst(a, b) == max(a, b)
    assert worst(b, a) == max(a, b)


# Timing reader

def timing_values(run, q_late=False, wrong=None):
    """Printed measures of a timing run that switches cleanly"""
    vdd = run.bench.vdd
    values = {}
    for event in run.events:
        values.update({f"{run.name}_{event}_energy": -10e-15 / vdd, f"{run.name}_{event}_clock": -2e-15 * vdd,
                       f"{run.name}_{event}_data": 0.0,
                       f"{run.name}_{event}_q": characterise.STORED[event] * vdd})
    for event, rising in (("capture_1", True), ("capture_0", False)):
        clock = run.middle(event)
        for node, up in (("q", rising), ("q_n", not rising)):
            delay = 300e-12 if node == "q" else 400e-12
            times = {"low": clock + delay - 40e-12, "mid": clock + delay, "high": clock + delay + 40e-12}
            if not up:
                times["low"], times["high"] = times["high"], times["low"]
            if q_late and node == "q":
                times["low"], times["high"] = times["high"], times["low"]
            for level, t in times.items():
                values[f"{run.name}_{event}_{node}_{level}"] = t
    if wrong:
        values[f"{run.name}_{wrong}_q"] = 0.5 * vdd
    return values


def test_timing_reader(bench):
    run = Timing(bench, 0.01, 0.0005, 0.0005)
    times, energy, charge = run.read(timing_values(run))
    print(times)
    assert times[("q", "rise")] == pytest.approx((0.3, 0.08))
    assert times[("q_n", "fall")] == pytest.approx((0.4, 0.08))
    assert energy["capture_1"] == pytest.approx(0.01)


def test_timing_crossings_out_of_order_refused(bench):
    run = Timing(bench, 0.01, 0.0005, 0.0005)
    with pytest.raises(CharacterisationError, match="out of order"):
        run.read(timing_values(run, q_late=True))


def test_timing_with_a_wrong_level_refused(bench):
    run = Timing(bench, 0.01, 0.0005, 0.0005)
    with pytest.raises(CharacterisationError, match="at the end of capture_0"):
        run.read(timing_values(run, wrong="capture_0"))


def test_timing_deck_asks_for_every_measure(bench):
    run = Timing(bench, 0.01, 0.009, 0.0005, characterise.CAPTURES).run()
    text = "\n".join(run.lines)
    for name in run.analyses[0].measures:
        assert f" {name} " in text, name
    assert "rise=LAST" in text and "fall=LAST" in text


def test_garbled_output_line_fails_the_run(bench):
    run = Timing(bench, 0.01, 0.0005, 0.0005)
    values = timing_values(run)
    lines = [f"lullclock {run.name} begin", f"{run.name}_final_time = {run.stop:e}"]
    lines += [f"{name} = {value:e}" for name, value in values.items()]
    lines[5] = lines[5].replace("=", "= garbled")
    lines.append(f"lullclock {run.name} end")
    with pytest.raises(SimulationError, match="unparsed measure output"):
        check_run("\n".join(lines), 0, run.run().analyses)


# Search replay

SEARCH = Search("setup", 0.01, 0.01, edge="rise", load=0.0005, side=0.0005)


def search_values(search, boundary, flip=None):
    """Printed captures of a search that passes at offsets of BOUNDARY and above"""
    capture = Captures(None, search)
    capture.bench = type("B", (), {"vdd": 1.8})()
    edge, _ = search.times()
    values = {}

    def one(name, offset, judged=True):
        passed = offset >= boundary
        values[f"{name}_offset"] = offset
        values[f"{name}_q"] = 1.8 if passed else 0.0
        values[f"{name}_cross"] = edge + 300e-12 if passed else 0.0
        if judged:
            values[f"{name}_pass"] = float(passed != (name == flip))
        return passed

    low, high = search.window()
    one(f"{search.name}_reference", high, judged=False)
    one(f"{search.name}_low", low)
    one(f"{search.name}_high", high)
    for step in range(1, capture.steps + 1):
        middle = (low + high) / 2
        if one(f"{search.name}_{step}", middle):
            high = middle
        else:
            low = middle
    return capture, values, high


def test_search_replay_finds_the_boundary():
    capture, values, expected = search_values(SEARCH, 37e-12)
    found = capture.result(values)
    print(f"boundary 37 ps, found {found * 1e3:.3f} ps")
    assert found == pytest.approx(expected * 1e9)
    assert 37e-3 <= found < 37e-3 + 0.5e-3


def test_search_passing_at_the_window_bottom_refused():
    low, _ = SEARCH.window()
    capture, values, _ = search_values(SEARCH, low - 1e-12)
    with pytest.raises(CharacterisationError, match="bottom of the search window"):
        capture.result(values)


def test_search_failing_at_the_window_top_refused():
    _, high = SEARCH.window()
    capture, values, _ = search_values(SEARCH, high + 1e-12)
    values[f"{SEARCH.name}_reference_q"] = 1.8
    values[f"{SEARCH.name}_reference_cross"] = SEARCH.times()[0] + 300e-12
    with pytest.raises(CharacterisationError, match="top of the search window"):
        capture.result(values)


def test_search_verdict_the_reader_disputes_refused():
    capture, values, _ = search_values(SEARCH, 37e-12, flip=f"{SEARCH.name}_3")
    with pytest.raises(CharacterisationError, match="the session judged"):
        capture.result(values)


@pytest.mark.parametrize("share, refused", [(0.009, False), (0.011, True)])
def test_search_step_off_the_middle(share, refused):
    capture, values, _ = search_values(SEARCH, 37e-12)

    # Step 4 halves an interval an eighth of the window wide; 1% of it is allowed for print's digits
    low, high = SEARCH.window()
    values[f"{SEARCH.name}_4_offset"] += share * (high - low) / 8
    print(f"step 4 moved by {share:.1%} of its interval")
    if refused:
        with pytest.raises(CharacterisationError, match="not halfway"):
            capture.result(values)
    else:
        capture.result(values)


def test_search_with_a_wrong_reference_refused():
    capture, values, _ = search_values(SEARCH, 37e-12)
    values[f"{SEARCH.name}_reference_q"] = 0.9
    with pytest.raises(CharacterisationError, match="reference capture is wrong"):
        capture.result(values)


@pytest.mark.parametrize("kind, edge, value, bit", [("setup", "rise", 0, 1), ("setup", "fall", 0, 0),
                                                    ("hold", "rise", 0, 0), ("hold", "fall", 0, 1),
                                                    ("high", "", 1, 1), ("low", "", 0, 0)])
def test_search_captures_the_right_bit(kind, edge, value, bit):
    search = Search(kind, 0.01, 0.01, edge=edge, value=value, load=0.0005, side=0.0005)
    assert search.bit == bit
    assert search.start_bit() == 1 - bit


# Clocked captures

# The kit's constraint slews at tt and ss
KIT_SLEWS = {"tt": (0.01, 0.5, 1.5), "ss": (0.01, 2.5, 5.0)}
CLOCKED = [Search(kind, clock, data, edge=edge, load=0.0005, side=0.0005) for kind in ("setup", "hold")
           for edge in ("rise", "fall") for slews in KIT_SLEWS.values() for clock in slews for data in slews]


def waveforms(search, x):
    """Corner points of CLK and D from a capture's control lines, with x set"""
    names, found = {"x": x}, {}
    for line in search.source_lines(1.8):
        words = line.split(maxsplit=3)
        if words[0] == "let":
            names[words[1]] = eval(words[3], {}, names)
            continue
        source = line.split("@")[1].split("[")[0]
        values = [names[word[2:]] if word.startswith("$&") else float(word)
                  for word in line.split("[ ", 1)[1].rstrip(" ]").split()]
        found[source] = list(zip(values[::2], values[1::2]))
    return found["vclk"], found["vd"]


def level_at(points, time):
    """A waveform's level at TIME, on or outside its ramps"""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("search", CLOCKED, ids=lambda search: search.name)
def test_clocked_capture_follows_a_cycle_that_writes_the_other_bit(search):
    low, high = search.window()
    first, fall, edge = search.cycle()
    half = search.clock_ramp / 2
    for x in (low, high, search.reference()):
        clock, data = waveforms(search, x)
        for points in (clock, data):
            assert all(a < b for (a, _), (b, _) in zip(points, points[1:]))
        assert [level for _, level in clock] == [0, 0, 1.8, 1.8, 0, 0, 1.8]
        assert [t for t, _ in clock][1::2] == pytest.approx([first - half, fall - half, edge - half])

        # D holds the other bit through the first cycle's edges, and moves only while CLK is low
        other = 1.8 * (1 - search.bit)
        assert data[0][1] == other and level_at(data, fall + half) == other
        moves = [t for (t, v), (_, w) in zip(data, data[1:]) if v != w]
        assert min(moves) >= fall + half
        assert max(t for t, _ in clock + data) < search.times()[1]


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_clocked_capture_holds_the_captured_bit_at_the_reference(kind, edge):
    search = Search(kind, 0.5, 0.5, edge=edge, load=0.0005, side=0.0005)
    _, _, clock_edge = search.cycle()
    _, data = waveforms(search, search.reference())
    level = level_at(data, clock_edge)
    print(f"{search.name}: reference at {search.reference() * 1e9:g} ns, D at the edge {level:g} V")
    assert level == 1.8 * search.bit
    assert search.reference() == (search.low_phase / 2 if kind == "setup" else search.window()[1])


@pytest.mark.parametrize("slew, stretched", [(1.30, False), (1.40, True)])
def test_low_phase_stretches_past_the_ramps(slew, stretched):
    """CLK stays low 10 ns, or long enough for hold's D to arrive halfway and return at the window's bottom"""
    search = Search("hold", slew, slew, edge="rise", load=0.0005, side=0.0005)
    first, fall, edge = search.cycle()
    low, _ = search.window()
    print(f"{slew} ns slews: CLK low {(edge - fall) * 1e9:.3f} ns")
    assert (edge - fall > characterise.CYCLE_LOW * (1 + 1e-9)) == stretched
    if stretched:
        arrived = edge - (edge - fall) / 2 + search.data_ramp / 2
        assert edge + low - search.data_ramp / 2 - arrived == pytest.approx(characterise.RAMP_GAP)


@pytest.mark.parametrize("slew, stretched", [(1.1, False), (1.3, True)])
def test_high_phase_stretches_past_the_ramp(slew, stretched):
    """CLK stays high 5 ns, or for its ramp and the settling time where that is longer"""
    search = Search("hold", slew, 0.01, edge="rise", load=0.0005, side=0.0005)
    first, fall, _ = search.cycle()
    print(f"{slew} ns CLK ramp: CLK high {(fall - first) * 1e9:.3f} ns")
    assert fall - first == pytest.approx(max(characterise.CYCLE_HIGH, search.clock_ramp + characterise.settle(0.0005)))
    assert (fall - first > characterise.CYCLE_HIGH * (1 + 1e-9)) == stretched


def test_clocked_captures_take_the_finer_step(bench):
    high = Search("high", 0.01, 0.01, value=1, load=0.0005, side=0.0005)
    clocked = "\n".join(Captures(bench, SEARCH).capture("probe", True))
    pulse = "\n".join(Captures(bench, high).capture("probe", True))
    assert f" 0 {deck.number(characterise.CAPTURE_STEP)}\n" in clocked
    assert f" 0 {deck.number(characterise.MAX_STEP)}\n" in pulse


# Leakage

def leakage_values(bench, mid_rail=None, flipped=None):
    values = {}
    for state in STATES:
        name = state_name(state)
        values[f"{name}_power"] = 20e-12
        for node, level in storage_levels(state[0], state[2]).items():
            values[f"{name}_{node}"] = level * bench.vdd
    if mid_rail:
        values[f"{state_name(mid_rail)}_q"] = 0.78
    if flipped:
        values[f"{state_name(flipped)}_q"] = bench.vdd - values[f"{state_name(flipped)}_q"]
        values[f"{state_name(flipped)}_q_n"] = bench.vdd - values[f"{state_name(flipped)}_q_n"]
    return values


def test_leakage_reader(bench):
    found = Leakage(bench).read(leakage_values(bench))
    assert len(found) == 8 and all(value == pytest.approx(0.02) for value in found.values())


def test_leakage_with_a_mid_rail_storage_node_refused(bench):
    print("Q = Q_N = 0.78 V, the unset keeper pair of design review R12")
    with pytest.raises(CharacterisationError, match="between 10% and 90%"):
        Leakage(bench).read(leakage_values(bench, mid_rail=(0, 1, 1)))


def test_leakage_off_its_state_refused(bench):
    with pytest.raises(CharacterisationError, match="off the state's level"):
        Leakage(bench).read(leakage_values(bench, flipped=(1, 0, 0)))


def test_leakage_states_and_nodesets(bench):
    text = Leakage(bench).deck()
    assert text.count(".nodeset") == 8
    assert ".option gmin=1e-15" in text
    assert when(0, 1, 0) == "!CLK&D&!Q"
    assert storage_levels(1, 1) == {"q": 1, "q_n": 0, "sb": 0, "rb": 1}


# Bad input

def test_missing_netlist_refused(tmp_path):
    with pytest.raises(SpiceError, match="no such file"):
        Bench(CELL, [tmp_path / "absent.spice"], TT, header=[])


def test_netlist_without_the_cell_refused():
    with pytest.raises(SpiceError, match="no subcircuit"):
        Bench("sky130_fd_sc_hd__dfxtp_1", [SCHEMATIC], TT, header=[])


def test_early_stop_fails_with_ngspice_message(tmp_path):
    print("timing run with a fixture that makes ngspice give up halfway")
    fixture = (CASES / "timestep_too_small.sp").read_text().splitlines()
    bench = Bench(CELL, [SCHEMATIC], TT, fixture=fixture)
    run = Timing(bench, 0.01, 0.0005, 0.0005).run()
    with pytest.raises(SimulationError) as caught:
        simulate(bench.deck("early stop", [run]), tmp_path / "run", run.analyses)
    message = str(caught.value)
    print(f"  refused: {message[:200]}")
    assert "Timestep too small" in message


def test_command_writes_nothing_on_a_missing_netlist(tmp_path, capsys):
    out = tmp_path / "lib"
    code = characterise.main([CELL, "--netlist", str(tmp_path / "absent.spice"), "--lef",
                              str(ROOT / "lef" / f"{CELL}.lef"), "--out", str(out), "--work", str(tmp_path / "w")])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1 and "no such file" in captured.err
    assert not out.exists()


# Liberty writer bounds

@pytest.mark.parametrize("kind", sorted(liberty.BOUNDS))
def test_value_just_past_each_bound_refused(kind):
    low, high = liberty.BOUNDS[kind]
    step = 1e-9 * max(1.0, abs(high))
    liberty.checked(kind, high, "case")
    with pytest.raises(liberty.LibertyError, match="outside"):
        liberty.checked(kind, high + step, "case")
    if kind in liberty.OPEN_BELOW:
        liberty.checked(kind, low + step, "case")
        with pytest.raises(liberty.LibertyError, match="outside"):
            liberty.checked(kind, low, "case")
    else:
        liberty.checked(kind, low, "case")
        with pytest.raises(liberty.LibertyError, match="outside"):
            liberty.checked(kind, low - step, "case")


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.3"])
def test_value_that_is_not_a_number_refused(value):
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        liberty.checked("delay", value, "case")


def test_table_with_a_falling_index_refused():
    with pytest.raises(liberty.LibertyError, match="strictly increasing"):
        liberty.table_lines("cell_rise", "t", "delay", [0.1, 0.05], [[0.2], [0.3]], "case", "", [0.001])


def test_table_of_the_wrong_shape_refused():
    with pytest.raises(liberty.LibertyError, match="not 2 by 1"):
        liberty.table_lines("cell_rise", "t", "delay", [0.01, 0.05], [[0.2]], "case", "", [0.001])


# Liberty reader

def test_reader_reads_the_kit_library():
    top = liberty.read(characterise.kit_library(deck.pdk_root(), TT))
    cell = top.one("cell", "sky130_fd_sc_hd__dfxtp_1")
    assert cell.number("area") == pytest.approx(20.0192)
    print(f"{len(top.find('cell'))} kit cells read")


@pytest.mark.parametrize("text, message", [
    ('library (x) {\n  cell (a) {\n    area : 1;\n', "ends inside a group"),
    ('library (x) {\n  cell (a) { area : 1; }\n}\n}\n', "text after"),
    ('library (x) {\n  cell (a) { ] }\n}\n', "can't read"),
])
def test_garbled_liberty_refused(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text, "case")


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such file"):
        liberty.read(tmp_path / "absent.lib")


# Sessions

class Part:
    """A stand-in run of a given cost"""

    def __init__(self, name, cost):
        self.name, self.cost = name, cost

    def run(self):
        return characterise.Run([characterise.Analysis(self.name, 1e-9, ())], [f"* {self.name}"], self.cost)


def test_sessions_hold_every_run_once_and_balance_the_cost(bench):
    parts = [Part(f"run{index}", cost) for index, cost in enumerate((5, 4, 3, 3, 2, 1))]
    found = characterise.sessions("tt", bench, parts, 2, "grid")
    names = sorted(analysis.name for session in found for analysis in session.analyses)
    print([(session.name, session.cost) for session in found])
    assert names == sorted(part.name for part in parts)
    assert sorted(session.cost for session in found) == [9, 9]


def test_more_sessions_than_runs_asked():
    found = characterise.sessions("tt", Bench(CELL, [SCHEMATIC], TT, header=[]), [Part("only", 1)], 4, "grid")
    assert len(found) == 1


@pytest.mark.parametrize("costs", [(1.0, 3.0), (3.0, 1.0)])
def test_longest_session_starts_first_in_both_orders(monkeypatch, tmp_path, costs):
    started = []

    def stand_in(deck_text, folder, analyses):
        started.append(deck_text)
        return {}

    monkeypatch.setattr(characterise, "simulate", stand_in)
    found = [characterise.Session("tt", f"s{cost:g}", f"deck {cost:g}", [], cost) for cost in costs]
    characterise.run_sessions(found, 1, tmp_path)
    assert started == ["deck 3", "deck 1"]


def test_load_index_keeps_its_end_with_many_kit_loads():
    loads = load_index([0.001 * (index + 1) for index in range(10)], end=0.0095, size=7)
    print(loads)
    assert loads[-1] == 0.0095 and len(loads) == 10


@pytest.mark.parametrize("count", [0, 2])
def test_timing_lookup_needs_exactly_one_arc(count):
    arcs = " ".join('timing () { timing_type : "setup_rising"; }' for _ in range(count))
    pin = liberty.parse(f'pin (D) {{ {arcs} }}', "case")
    with pytest.raises(liberty.LibertyError, match=f"{count} setup_rising arcs, not one"):
        pin.timing("setup_rising")
