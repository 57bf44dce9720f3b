"""Characteriser tests for the inverters and buffers: kinds, probe, reader, tables, Liberty and the command"""

import threading
import time
from pathlib import Path

import pytest

from lullclock import characterise, deck, liberty
from lullclock.characterise import (GATES, CharacterisationError, Corner, GateBench, GateFigures, GateLeakage, Plan,
                                    Point, cell_kind, gate_assemble, gate_refine, library_text, load_at_slew)
from lullclock.ngspice import SimulationError, check_run, simulate
from lullclock.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
TT = Corner("tt", "tt", 1.8, 25)
INV = "lullclock__inv_1"
BUF = "lullclock__buf_1"


def schematic(cell):
    return ROOT / "cells" / f"{cell}.spice"


@pytest.fixture(scope="module")
def inverter():
    return GateBench(INV, [schematic(INV)], TT, header=["* models left out"])


@pytest.fixture(scope="module")
def buffer():
    return GateBench(BUF, [schematic(BUF)], TT, header=["* models left out"])


# Kinds and the kit's indices

@pytest.mark.parametrize("cell, kind, kit", [
    ("lullclock__saff_1", "saff", "sky130_fd_sc_hd__dfxtp_1"),
    ("lullclock__inv_1", "inv", "sky130_fd_sc_hd__inv_1"),
    ("lullclock__buf_4", "buf", "sky130_fd_sc_hd__buf_4"),
    ("lullclock__clkbuf_1", "clkbuf", "sky130_fd_sc_hd__clkbuf_1"),
])
def test_cell_kind_and_kit_counterpart(cell, kind, kit):
    assert cell_kind(cell) == (kind, kit)


@pytest.mark.parametrize("cell", ["lullclock__nand2_1", "lullclock__inv", "nokit__inv_1", "lullclock__saff_1x"])
def test_unknown_cell_refused(cell):
    with pytest.raises(CharacterisationError, match="knows"):
        cell_kind(cell)


def test_flip_flop_is_no_gate():
    with pytest.raises(CharacterisationError, match="not an inverter or a buffer"):
        GateBench("lullclock__saff_1", [schematic("lullclock__saff_1")], TT, header=[])


def test_gate_with_other_ports_refused(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(".subckt lullclock__inv_1 A VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(SpiceError, match="the characteriser drives A VGND VNB VPB VPWR Y"):
        GateBench(INV, [path], TT, header=[])


@pytest.mark.parametrize("kind, output, sense", [("inv", "Y", "negative_unate"), ("buf", "X", "positive_unate"),
                                                 ("clkbuf", "X", "positive_unate")])
def test_kit_indices_of_each_counterpart(kind, output, sense):
    gate = GATES[kind]
    assert (gate.output, gate.sense) == (output, sense)
    slews, loads, largest, limit = characterise.gate_kit_indices(
        characterise.kit_library(deck.pdk_root(), TT), f"sky130_fd_sc_hd__{kind}_1", gate)
    print(f"{kind}_1: slews {slews}, loads {loads}, max_capacitance {largest}, max_transition {limit}")
    assert len(slews) == 7 and len(loads) == 7
    assert limit == pytest.approx(1.5) and largest == pytest.approx(loads[-1])


# Probe: the load at which the slower edge reaches the kit's max_transition

LOADS = [0.05, 0.1, 0.2, 0.4]


def test_probe_interpolates_between_bracketing_loads():
    assert load_at_slew(LOADS, [0.5, 1.0, 2.0, 4.0], [0.1, 0.2, 0.4, 0.8], 1.5) == pytest.approx(0.15)


@pytest.mark.parametrize("slow, fast", [([0.5, 1.0, 2.0, 4.0], [0.4, 0.9, 1.9, 3.9]),
                                        ([0.6, 1.1, 2.1, 4.1], [0.5, 1.0, 2.0, 4.0])])
def test_probe_takes_the_slower_edge_in_both_orders(slow, fast):
    for rise, fall in ((slow, fast), (fast, slow)):
        found = load_at_slew(LOADS, rise, fall, 1.5)
        print(f"rise {rise}, fall {fall}: {found:.4f} pF")
        expected = load_at_slew(LOADS, slow, slow, 1.5)
        assert found == pytest.approx(expected)


@pytest.mark.parametrize("target, refused", [(0.5 * (1 - 1e-9), True), (0.5, False),
                                             (4.0, False), (4.0 * (1 + 1e-9), True)])
def test_probe_just_past_each_end(target, refused):
    rise = [0.5, 1.0, 2.0, 4.0]
    print(f"target {target!r} ns against {rise[0]} to {rise[-1]} ns")
    if refused:
        with pytest.raises(CharacterisationError, match="probe load"):
            load_at_slew(LOADS, rise, rise, target)
    else:
        assert load_at_slew(LOADS, rise, rise, target) in (pytest.approx(LOADS[0]), pytest.approx(LOADS[-1]))


def test_probe_that_does_not_grow_refused():
    with pytest.raises(CharacterisationError, match="does not grow"):
        load_at_slew(LOADS, [0.5, 1.0, 0.9, 4.0], [0.1, 0.1, 0.1, 0.1], 1.5)


# Point reader

def point_values(point, delays=(0.03e-9, 0.05e-9), wrong=None, late=False, missing=None):
    """Printed measures of a point that switches cleanly, with DELAYS after the input's rise and fall"""
    vdd = point.bench.vdd
    values = {}
    for edge, delay in zip(("rise", "fall"), delays):
        up = point.output_up(edge)
        middle = point.middle(edge)
        times = {"low": middle + delay - 20e-12, "mid": middle + delay, "high": middle + delay + 20e-12}
        if not up:
            times["low"], times["high"] = times["high"], times["low"]
        if late:
            times["low"], times["high"] = times["high"], times["low"]
        for level, t in times.items():
            values[f"{point.name}_{edge}_{level}"] = t
        values[f"{point.name}_{edge}_energy"] = -5e-15 / vdd
        values[f"{point.name}_{edge}_input"] = (-1 if edge == "rise" else 1) * 2e-15 * vdd
        values[f"{point.name}_{edge}_out"] = point.bench.gate.level(int(edge == "rise")) * vdd
    if wrong:
        values[f"{point.name}_{wrong}_out"] = 0.5 * vdd
    if missing:
        del values[f"{point.name}_{missing}"]
    return values


def test_inverter_point_names_edges_by_the_output(inverter):
    point = Point(inverter, 0.05, 0.009, "grid")
    times, energy, charge = point.read(point_values(point))
    print(times)
    assert times["fall"] == pytest.approx((0.03, 0.04))
    assert times["rise"] == pytest.approx((0.05, 0.04))
    assert energy["rise"] == pytest.approx(0.005)
    assert charge["rise"] == pytest.approx(-3.6e-15)


def test_buffer_point_names_edges_by_the_output(buffer):
    point = Point(buffer, 0.05, 0.009, "grid")
    times, _, _ = point.read(point_values(point))
    assert times["rise"] == pytest.approx((0.03, 0.04))
    assert times["fall"] == pytest.approx((0.05, 0.04))


def test_point_output_before_the_input_middle_is_a_negative_delay(inverter):
    point = Point(inverter, 1.5, 0.0005, "grid")
    times, _, _ = point.read(point_values(point, delays=(-0.013e-9, 0.05e-9)))
    assert times["fall"][0] == pytest.approx(-0.013)


def test_point_crossings_out_of_order_refused(inverter):
    point = Point(inverter, 0.05, 0.009, "grid")
    with pytest.raises(CharacterisationError, match="out of order"):
        point.read(point_values(point, late=True))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_output_off_its_rail_refused(inverter, edge):
    point = Point(inverter, 0.05, 0.009, "grid")
    with pytest.raises(CharacterisationError, match=f"end of the input's {edge}"):
        point.read(point_values(point, wrong=edge))


def printed(point, values):
    lines = [f"lullclock {point.name} begin", f"{point.name}_final_time = {point.stop:e}"]
    lines += [f"{name} = {value:e}" for name, value in values.items()]
    return lines + [f"lullclock {point.name} end"]


def test_point_deck_asks_for_every_measure(inverter):
    point = Point(inverter, 0.05, 0.009, "grid")
    run = point.run()
    text = "\n".join(run.lines)
    for name in run.analyses[0].measures:
        assert f" {name} " in text, name
    assert "fall=LAST" in text and "rise=LAST" in text
    assert check_run("\n".join(printed(point, point_values(point))), 0, run.analyses)


def test_point_missing_measure_fails_the_run(inverter):
    point = Point(inverter, 0.05, 0.009, "grid")
    lines = printed(point, point_values(point, missing="fall_mid"))
    with pytest.raises(SimulationError, match="missing measures grid_s50000_l900000_fall_mid"):
        check_run("\n".join(lines), 0, point.run().analyses)


def test_point_garbled_measure_fails_the_run(inverter):
    point = Point(inverter, 0.05, 0.009, "grid")
    lines = printed(point, point_values(point))
    lines[4] = lines[4].replace("=", "= garbled")
    with pytest.raises(SimulationError, match="unparsed measure output"):
        check_run("\n".join(lines), 0, point.run().analyses)


def test_point_step_grows_with_load_only(inverter):
    steps = [Point(inverter, slew, load, "grid").step for slew, load in ((0.01, 0.0005), (0.01, 0.1), (1.5, 0.0005))]
    print(f"steps {[f'{step * 1e12:.2f} ps' for step in steps]}")
    assert steps[0] < steps[1] and steps[0] == steps[2]


# Leakage

def leakage_values(bench, off=None):
    values = {}
    for level in (0, 1):
        values[f"leak_{level}_power"] = 3e-12 * (level + 1)
        values[f"leak_{level}_out"] = bench.gate.level(level) * bench.vdd
    if off is not None:
        values[f"leak_{off}_out"] = bench.vdd - values[f"leak_{off}_out"]
    return values


def test_leakage_reader(inverter):
    assert GateLeakage(inverter).read(leakage_values(inverter)) == pytest.approx({0: 0.003, 1: 0.006})


@pytest.mark.parametrize("level", [0, 1])
def test_leakage_with_the_output_off_its_level_refused(inverter, level):
    with pytest.raises(CharacterisationError, match="off its level"):
        GateLeakage(inverter).read(leakage_values(inverter, off=level))


def test_leakage_deck_sets_gmin_and_both_levels(buffer):
    text = GateLeakage(buffer).deck()
    assert ".option gmin=1e-15" in text
    assert "va_leak_0 a_leak_0 0 0" in text and "va_leak_1 a_leak_1 0 1.8" in text


# Tables

PLAN_SLEWS = [0.01, 0.1]
PLAN_LOADS = [0.001, 0.01]


def grid_values(bench):
    """A 2 by 2 grid whose delays are 10 ps per ns of slew plus 1 ps per fF, rising 2 ps slower"""
    points, values = [], {}
    for slew in PLAN_SLEWS:
        for load in PLAN_LOADS:
            point = Point(bench, slew, load, "grid")
            points.append(point)
            base = (10 * slew + load * 1000) * 1e-12
            rising = {edge: point.output_up(edge) for edge in ("rise", "fall")}
            values.update(point_values(point, delays=tuple(base + (2e-12 if rising[edge] else 0.0)
                                                           for edge in ("rise", "fall"))))
    return points, values


@pytest.mark.parametrize("kind", ["inverter", "buffer"])
def test_tables_take_each_point_by_output_edge(request, kind):
    bench = request.getfixturevalue(kind)
    points, values = grid_values(bench)
    plan = Plan(list(PLAN_SLEWS), list(PLAN_LOADS), [])
    figures = gate_assemble(bench, plan, points, values, {0: 0.001, 1: 0.002}, 1.5)
    print(figures.tables[("delay", "rise")], figures.tables[("delay", "fall")])
    for i, slew in enumerate(PLAN_SLEWS):
        for j, load in enumerate(PLAN_LOADS):
            base = (10 * slew + load * 1000) * 1e-3
            assert figures.tables[("delay", "rise")][i][j] == pytest.approx(base + 2e-3)
            assert figures.tables[("delay", "fall")][i][j] == pytest.approx(base)

            # Supply energy less leakage over the window and half the load's CV2
            point = next(point for point in points if (point.slew, point.load) == (slew, load))
            rise_edge = "rise" if point.output_up("rise") else "fall"
            leak = (0.002 if rise_edge == "rise" else 0.001) * 1e-9 * point.phase * 1e12
            assert figures.tables[("power", "rise")][i][j] == pytest.approx(0.005 - leak - 0.5 * load * 1.8 ** 2)
    assert figures.capacitance == pytest.approx((0.002, 0.002))
    assert figures.plan.largest == PLAN_LOADS[-1]


def test_refine_adds_points_only_at_a_sharp_bend(inverter):
    slews, loads = [0.01, 0.02, 0.03], [0.001, 0.002, 0.003]
    plan = Plan(slews, loads, [])
    straight = {(s, l): {"rise": (0.1 + s + l, 0.1), "fall": (0.1 + s + l, 0.1)} for s in slews for l in loads}
    assert gate_refine(plan, straight) == ([], [])
    bent = dict(straight)
    bent[(0.02, 0.002)] = {"rise": (0.5, 0.1), "fall": (0.1 + 0.022, 0.1)}
    found = gate_refine(plan, bent)
    print(f"added loads and slews: {found}")
    assert found == ([0.0015, 0.0025], [0.015, 0.025])


# Liberty

def figures_of(bench, delays_negative=False):
    points, values = grid_values(bench)
    figures = gate_assemble(bench, Plan(list(PLAN_SLEWS), list(PLAN_LOADS), []), points, values,
                            {0: 0.001, 1: 0.002}, 1.5)
    if delays_negative:
        figures.tables[("delay", "fall")][1][0] = -0.004
    return figures


def test_library_holds_each_gate_with_its_function_and_sense(inverter, buffer):
    text = library_text(TT, [(INV, 3.7536, figures_of(inverter, True)), (BUF, 5.0048, figures_of(buffer))])
    top = liberty.parse(text, "case")
    assert text.count('lu_table_template ("delay_2_2")') == 1
    for cell, output, function, sense in ((INV, "Y", "(!A)", "negative_unate"), (BUF, "X", "(A)", "positive_unate")):
        group = top.one("cell", cell)
        pin = group.one("pin", output)
        timing = pin.one("timing")
        assert pin.attributes["function"] == function
        assert timing.attributes["timing_sense"] == sense and timing.attributes["timing_type"] == "combinational"
        assert pin.number("max_capacitance") == pytest.approx(PLAN_LOADS[-1])
        assert group.one("pin", "A").number("max_transition") == pytest.approx(1.5)
        whens = sorted(leak.attributes["when"] for leak in group.find("leakage_power"))
        assert whens == ["!A", "A"]
        assert group.number("cell_leakage_power") == pytest.approx(0.0015)
    (_, _), rows = liberty.table(top.one("cell", INV).one("pin", "Y").one("timing").one("cell_fall"))
    assert rows[1][0] == pytest.approx(-0.004)


def test_library_refuses_a_delay_past_its_bound(inverter):
    figures = figures_of(inverter)
    figures.tables[("delay", "rise")][0][0] = 20.001
    with pytest.raises(liberty.LibertyError, match="gate_delay"):
        library_text(TT, [(INV, 3.7536, figures)])


def test_library_refuses_a_garbled_figure(inverter):
    figures = figures_of(inverter)
    figures.tables[("slew", "fall")][1][1] = float("nan")
    with pytest.raises(liberty.LibertyError, match="not a finite number"):
        library_text(TT, [(INV, 3.7536, figures)])


# ngspice on the schematic

def test_schematic_inverter_switches_in_ngspice(tmp_path):
    print("one point of the inverter's schematic at tt")
    bench = GateBench(INV, [schematic(INV)], TT)
    point = Point(bench, 0.05, 0.009, "real")
    run = point.run()
    times, energy, charge = point.read(simulate(bench.deck("one point", [run]), tmp_path / "run", run.analyses))
    print(f"  rise {times['rise'][0] * 1e3:.1f} ps, fall {times['fall'][0] * 1e3:.1f} ps, "
          f"input charge {-charge['rise'] * 1e15:.2f} fC")
    assert 0 < times["fall"][0] < times["rise"][0] < 0.5
    assert 0 < -charge["rise"] / 1.8 * 1e12 < 0.01


def test_output_held_low_fails_with_ngspice_message(tmp_path):
    print("one point of the inverter with its output held near ground")
    fixture = (CASES / "output_held_low.sp").read_text().splitlines()
    bench = GateBench(INV, [schematic(INV)], TT, fixture=fixture)
    point = Point(bench, 0.05, 0.009, "held")
    run = point.run()
    with pytest.raises(SimulationError) as caught:
        point.read(simulate(bench.deck("held low", [run]), tmp_path / "run", run.analyses))
    print(f"  refused: {str(caught.value)[:200]}")
    assert "out of interval" in str(caught.value)


# Sessions of several cells at once

def test_sessions_of_three_runs_share_the_cores(monkeypatch, tmp_path):
    running, most = [0], [0]
    lock = threading.Lock()

    def stand_in(deck_text, folder, analyses):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1
        return {}

    monkeypatch.setattr(characterise, "simulate", stand_in)
    cores = characterise.Cores(2)
    found = [characterise.Session("tt", f"s{index}", "deck", [], 1.0) for index in range(4)]
    threads = [threading.Thread(target=characterise.run_sessions, args=(found, 2, tmp_path / str(index)),
                                kwargs={"log": lambda text: None, "limit": cores.rank(index % 2)})
               for index in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    print(f"at most {most[0]} sessions at once on 2 cores")
    assert most[0] == 2


@pytest.mark.parametrize("first", [0, 1])
def test_lower_rank_takes_the_next_core_in_both_orders(first):
    cores = characterise.Cores(1)
    started = []
    holder = cores.rank(5)
    holder.__enter__()

    def session(rank):
        with cores.rank(rank):
            started.append(rank)

    # Queue both ranks behind the held core, in either order, then free it
    threads = []
    for rank in (first, 1 - first):
        thread = threading.Thread(target=session, args=(rank,))
        thread.start()
        threads.append(thread)
        while len(cores.waiting) < len(threads):
            time.sleep(0.001)
    holder.__exit__(None, None, None)
    for thread in threads:
        thread.join()
    print(f"queued {first} then {1 - first}: started {started}")
    assert started == [0, 1]


# Command

def test_netlist_of_each_cell(tmp_path):
    assert characterise.netlists_of(INV, [schematic(BUF), schematic(INV)]) == [schematic(INV)]
    twice = tmp_path / "twice.spice"
    twice.write_text(schematic(INV).read_text())
    with pytest.raises(SpiceError, match="defined in 2"):
        characterise.netlists_of(INV, [schematic(INV), twice])
    with pytest.raises(SpiceError, match="defined in 0"):
        characterise.netlists_of(INV, [schematic(BUF)])


@pytest.mark.parametrize("cells, message", [([INV, INV], "named twice"), (["lullclock__nand2_1"], "knows"),
                                            ([INV, BUF], "no MACRO lullclock__buf_1")])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, cells, message):
    out = tmp_path / "lib"
    lefs = [ROOT / "lef" / f"{INV}.lef"]
    if "lullclock__nand2_1" in cells:
        lefs = [tmp_path / "nand.lef"]
        lefs[0].write_text("MACRO lullclock__nand2_1\n  SIZE 1.38 BY 2.72 ;\nEND lullclock__nand2_1\n")
    code = characterise.main([*cells, "--netlist", str(schematic(INV)), str(schematic(BUF)), "--lef",
                              *map(str, lefs), "--out", str(out), "--work", str(tmp_path / "w")])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1 and message in captured.err
    assert not out.exists()


def test_snapshot_copies_each_netlist_once(tmp_path):
    copies = characterise.snapshot([schematic(INV), schematic(BUF)], tmp_path / "work")
    print([copy.name for copy in copies])
    assert [copy.read_text() for copy in copies] == [schematic(INV).read_text(), schematic(BUF).read_text()]
    assert all(copy.parent == tmp_path / "work" / "netlists" for copy in copies)
    with pytest.raises(SpiceError, match="no such file"):
        characterise.snapshot([tmp_path / "absent.spice"], tmp_path / "work")
