"""Net weights against fresh sessions, a hand calculation and hand-made inputs"""

import os
import re
import time
from pathlib import Path

import pytest

from lullclock import weights
from lullclock.deck import kit_netlist, models, pdk_root
from lullclock.ngspice import SimulationError, begin, end
from lullclock.step import BITS, COUNTED, CYCLES, Figures, StepBench
from lullclock.weights import (ACTIVITIES, ADDED, FLOOR, TABLE, VDD, Session, WeightError, bench_nodes,
                               bound_errors, by_activity, floored, loaded, read_rows, read_table, run_sessions,
                               table_sessions, table_weights, weigh, weight)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CASES = Path(__file__).parent / "cases" / "weights"
CELL = "lullclock__saff_1"
NETS = ["CLK", "D", "Q", "Q_N", "SB", "RB", "A", "B", "COM", "DB", "X", "XN", "S", "K"]

# Nets of unequal weight run again with twice ADDED, compared at 50% and 100% activity
LINEAR = ("X", "Q")
DOUBLE = 2 * ADDED

# Rises of D per counted cycle of each activity. The energy run takes a 1 at edge 2, and
# 100% activity is the mean of the two cycles that change Q, edges 2 and 4
D_RISES = {"low": 0, "high": 0, "half": 0.25, "full": 0.5}

# Each rise of D draws C VDD^2 from buf_1's supply, and CLK rises once a cycle
HAND = {
    "D": {50: VDD ** 2 / 4, 100: VDD ** 2 / 2},
    "CLK": {activity: VDD ** 2 for activity in ACTIVITIES},
}
HAND_TOLERANCE = 0.08
HAND_STILL = 0.1 * VDD ** 2


def say(text):
    print(f"weights: {text}", flush=True)


def bench():
    root = pdk_root()
    return StepBench(CELL, [SCHEMATIC, kit_netlist(root)], models(root, weights.PROCESS, weights.TEMPERATURE), VDD)


def committed():
    return read_rows(TABLE)[CELL]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """Every session of the table, and each LINEAR net with DOUBLE, all in parallel"""
    folder = tmp_path_factory.mktemp("weights")
    sessions = table_sessions(NETS) + [Session(net, DOUBLE) for net in LINEAR]
    started = time.monotonic()
    results = run_sessions(bench(), sessions, folder, say=say)
    say(f"all sessions in {time.monotonic() - started:.0f} s")
    return results


# Against the simulation
def test_committed_table_agrees_with_fresh_sessions(fresh):
    measured = floored(table_weights(fresh))
    table = committed()
    assert list(table) == list(measured) == NETS
    wrong = []
    for net, values in measured.items():
        print(f"{net:4s} " + "  ".join(f"{activity:3d}%: table {table[net][activity]:.3f} fresh {values[activity]:.3f}"
                                       for activity in ACTIVITIES))
        wrong += [f"{net} at {activity}%" for activity in ACTIVITIES
                  if abs(table[net][activity] - values[activity]) > max(0.05 * abs(values[activity]), 0.05)]
    assert not wrong, f"the table differs from the fresh sessions for {', '.join(wrong)}"


def test_d_rises_as_the_hand_calculation_counts():
    rises = [BITS[index] > BITS[index - 1] for index in COUNTED]
    changes = [BITS[index] != BITS[index - 1] for index in COUNTED]
    found = {"low": 0, "high": 0, "half": sum(rises) / CYCLES, "full": sum(rises) / sum(changes)}
    print(f"D rises per counted cycle: {found}")
    assert found == D_RISES


def test_d_and_clk_weigh_as_the_hand_calculation(fresh):
    measured = table_weights(fresh)
    for net, values in HAND.items():
        for activity, expected in values.items():
            found = measured[net][activity]
            print(f"{net} at {activity}%: {found:.3f} fJ/fF, C VDD^2 per rise gives {expected:.3f}")
            assert abs(found - expected) <= HAND_TOLERANCE * expected
    print(f"D at 0%: {measured['D'][0]:.3f} fJ/fF, under {HAND_STILL:.3f}")
    assert abs(measured["D"][0]) < HAND_STILL


@pytest.mark.parametrize("net", LINEAR)
def test_twice_the_capacitance_gives_the_same_weight(fresh, net):
    baseline = fresh[Session()]
    single = weigh(baseline, fresh[Session(net, ADDED)], ADDED)
    double = weigh(baseline, fresh[Session(net, DOUBLE)], DOUBLE)
    other = weigh(baseline, fresh[Session(next(name for name in LINEAR if name != net), ADDED)], ADDED)
    for activity in (50, 100):
        value = double[activity]
        print(f"{net} at {activity}%: {single[activity]:.3f} fJ/fF with {ADDED * 1e15:g} fF, "
              f"{value:.3f} with {DOUBLE * 1e15:g} fF")
        assert abs(single[activity] - other[activity]) > 0.2 * single[activity], "X and Q weigh too alike"
        assert abs(value - single[activity]) <= 0.10 * single[activity]


def test_committed_table_reads():
    print(f"reading {TABLE.name} as the placer does, with a row for every net of the schematic")
    table = read_table(TABLE, {CELL: NETS})
    assert set(table[CELL]) == set(NETS)


def test_committed_table_names_its_capacitance_and_no_path_of_a_machine():
    text = TABLE.read_text()
    assert f"{ADDED * 1e15:g} fF added" in text
    assert "$PDK_ROOT/" in text
    assert not re.search(r"(^|\s)/", text, re.MULTILINE)


# Sessions
def test_bench_reaches_each_signal_net_of_the_cell():
    nodes = bench_nodes(bench())
    print(" ".join(f"{net}={node}" for net, node in nodes.items()))
    assert list(nodes) == NETS
    assert nodes["CLK"] == "clk" and nodes["Q_N"] == "q_n" and nodes["SB"] == "xdut.sb"


def test_each_session_adds_one_capacitor():
    base = bench()
    nodes = bench_nodes(base)
    for net, line in (("X", "cadded xdut.x 0 2e-15"), ("D", "cadded d 0 2e-15")):
        circuit = loaded(base, nodes[net], ADDED).circuit()
        print(f"{net}: {line}")
        assert [entry for entry in circuit if entry.startswith("cadded")] == [line]
    assert not [entry for entry in base.circuit() if entry.startswith("cadded")]


def test_activity_energies_are_the_step_bench_figures():
    for low, high in ((1.0, 3.0), (3.0, 1.0)):
        energies = {"low": low, "high": high, "half": 2.5, "full": 4.0}
        figures = Figures(energies, 0.0, 0.0, {}, {})
        assert by_activity(energies) == {0: figures.energy_0, 50: figures.energy_50, 100: figures.energy_100}
        assert by_activity(energies) == {0: 2.0, 50: 2.5, 100: 4.0}
    assert by_activity({"half": 2.5, "full": 4.0}) == {50: 2.5, 100: 4.0}


def test_weight_is_the_energy_increase_per_ff():
    baseline = weights.Result({0: 40.0, 50: 60.0, 100: 80.0}, 1.0)
    result = weights.Result({0: 40.0, 50: 61.0, 100: 84.0}, 1.0)
    assert weigh(baseline, result, 2e-15) == {0: 0.0, 50: 0.5, 100: 2.0}
    with pytest.raises(WeightError, match="no energy at activity 0"):
        weigh(weights.Result({50: 60.0}, 1.0), result, 2e-15)
    with pytest.raises(WeightError, match="no baseline session"):
        table_weights({Session("X", ADDED): result})


def test_savings_down_to_the_floor_read_as_zero():
    found = floored({"DB": {0: -0.005, 50: -FLOOR, 100: 0.866}, "K": {0: -0.021, 50: 0.0, 100: 0.751}})
    print(found)
    assert found == {"DB": {0: 0.0, 50: 0.0, 100: 0.866}, "K": {0: -0.021, 50: 0.0, 100: 0.751}}
    assert bound_errors({CELL: found}) == [f"{CELL} K weighs -0.021 fJ/fF at activity 0, "
                                           f"outside 0 to 6.480 (2 VDD^2 at 1.8 V)"]


def test_sessions_refuse_a_net_the_cell_lacks_or_no_capacitance(tmp_path):
    with pytest.raises(WeightError, match="has no net NOSUCH"):
        run_sessions(bench(), table_sessions(["X", "NOSUCH"]), tmp_path, say=say)
    with pytest.raises(WeightError, match="no capacitance added in session X with 0 fF"):
        run_sessions(bench(), table_sessions(["X"], 0.0), tmp_path, say=say)


# Session output
def fake_output(base, drop=None, garble=None):
    """ngspice output of the energy run, Q right at every edge, one measure dropped or garbled"""
    analysis = base.energy_analysis()
    lines = [begin(analysis.name)]
    for name in analysis.names:
        value = analysis.stop if name == analysis.final else -1e-14
        if re.fullmatch(r"energy_q_\d+", name):
            value = VDD * BITS[int(name.rsplit("_", 1)[-1])]
        if "q_cross" in name:
            value = 3e-10
        word = f"{value:e}"
        if name == garble:
            word = word.replace("e", "x", 1)
        if name != drop:
            lines.append(f"{name} = {word}")
    lines.append(end(analysis.name))
    return "\n".join(lines) + "\n"


def fake_ngspice(folder, output, patch):
    """Put an ngspice on PATH that answers each session's second call, its energy run, with OUTPUT"""
    (folder / "bin").mkdir()
    (folder / "output.txt").write_text(output)
    program = folder / "bin" / "ngspice"
    program.write_text(f"""#!/bin/sh
while read -r line; do
    case "$line" in
        "echo lullclock_reply_2") cat '{folder / 'output.txt'}'; echo lullclock_reply_2 ;;
        "echo lullclock_reply_"*) echo "${{line#echo }}" ;;
        quit) exit 0 ;;
    esac
done
""")
    program.chmod(0o755)
    patch.setenv("PATH", f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")


def test_sessions_read_a_whole_output(tmp_path, monkeypatch):
    base = bench()
    fake_ngspice(tmp_path, fake_output(base), monkeypatch)
    found, _ = weights.measure(base, tmp_path / "work", ["X", "Q"], workers=1, say=say)
    assert found == {"X": {0: 0.0, 50: 0.0, 100: 0.0}, "Q": {0: 0.0, 50: 0.0, 100: 0.0}}


@pytest.mark.parametrize("drop, garble, message", [
    ("energy_charge_cell_2", None, "missing measures energy_charge_cell_2"),
    (None, "energy_charge_data_4", "unparsed measure output 'energy_charge_data_4 = -1.000000x-14'"),
])
def test_sessions_refuse_an_output_without_a_measure_or_with_a_garbled_value(tmp_path, monkeypatch, drop, garble,
                                                                             message):
    base = bench()
    fake_ngspice(tmp_path, fake_output(base, drop, garble), monkeypatch)
    with pytest.raises(SimulationError, match=re.escape(message)) as error:
        weights.measure(base, tmp_path / "work", ["X"], workers=1, say=say)
    print(error.value)
    assert str(error.value).startswith("baseline: ")


def test_command_writes_a_table_the_placer_reads(tmp_path, monkeypatch):
    base = bench()
    fake_ngspice(tmp_path, fake_output(base), monkeypatch)
    output = tmp_path / "weights.toml"
    code = weights.main([CELL, "--netlist", str(SCHEMATIC), "--netlist", kit_netlist(pdk_root()),
                         "--work", str(tmp_path / "work"), "-o", str(output)])
    assert code == 0
    table = read_table(output, {CELL: NETS})
    assert all(value == 0.0 for values in table[CELL].values() for value in values.values())


def test_command_fails_on_a_garbled_output(tmp_path, monkeypatch):
    base = bench()
    fake_ngspice(tmp_path, fake_output(base, garble="energy_q_3"), monkeypatch)
    output = tmp_path / "weights.toml"
    code = weights.main([CELL, "--netlist", str(SCHEMATIC), "--netlist", kit_netlist(pdk_root()),
                         "--work", str(tmp_path / "work"), "-o", str(output)])
    assert code == 1
    assert not output.exists()


# Table reader
def test_read_table_takes_a_weight_on_each_bound():
    table = read_table(CASES / "table_good.toml")
    assert table == {CELL: {"CLK": {0: 6.48, 50: 3.24, 100: 3.24}, "X": {0: 4.3, 50: 4.3, 100: 4.3},
                            "Q": {0: 0.0, 50: 0.81, 100: 1.62}}}
    assert weight(table, CELL, "X") == 4.3
    assert weight(table, CELL, "q", 100) == 1.62


@pytest.mark.parametrize("case, message", [
    ("table_garbled", "not valid TOML"),
    ("table_garbled_value", "not valid TOML"),
    ("table_row_outside_cell", "Q activity_0 is not a row of activities"),
    ("table_missing_activity", "Q has no activity_100"),
    ("table_twice", "not valid TOML: Cannot overwrite a value"),
    ("table_negative", "Q weighs -0.001 fJ/fF at activity 0, outside 0 to 6.480"),
    ("table_above", "X weighs 6.481 fJ/fF at activity 50, outside 0 to 6.480"),
    ("table_nan", "Q weighs nan"),
    ("table_infinite", "Q weighs inf"),
    ("table_empty_cell", "has no net"),
])
def test_read_table_refuses(case, message):
    with pytest.raises(WeightError, match=re.escape(message)) as error:
        read_table(CASES / f"{case}.toml")
    print(f"{case}: {error.value}")


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(WeightError, match="no such file"):
        read_table(tmp_path / "weights.toml")


def test_read_table_refuses_a_net_or_cell_without_a_row():
    with pytest.raises(WeightError, match="no row for net K"):
        read_table(CASES / "table_good.toml", {CELL: ["CLK", "X", "Q", "K"]})
    with pytest.raises(WeightError, match="no cell sky130_fd_sc_hd__dfxtp_1"):
        read_table(CASES / "table_good.toml", {"sky130_fd_sc_hd__dfxtp_1": ["Q"]})


def test_weight_refuses_a_missing_cell_net_or_activity():
    table = read_table(CASES / "table_good.toml")
    with pytest.raises(WeightError, match="no cell"):
        weight(table, "sky130_fd_sc_hd__dfxtp_1", "Q")
    with pytest.raises(WeightError, match="no row for net K"):
        weight(table, CELL, "K")
    with pytest.raises(WeightError, match="no activity 25"):
        weight(table, CELL, "Q", 25)
