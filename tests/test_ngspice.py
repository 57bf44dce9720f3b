"""ngspice runner tests"""

from pathlib import Path

import pytest

from lullclock.ngspice import Analysis, Session, SimulationError, ToolError, begin, check_run, end, simulate

CASES = Path(__file__).parent / "cases" / "ngspice"
FIRST = Analysis("first", 1e-9, ("a", "b"))
SECOND = Analysis("second", 2e-9, ("c",))


def block(name, lines):
    return [begin(name), *lines, end(name)]


def output(*blocks):
    lines = ["Circuit: * case", "Initial Transient Solution", "q   1.8"]
    for part in blocks:
        lines += part + ["Reference value :  1.00000e-09"]
    return "\n".join(lines + ["Note: Simulation executed from .control section"])


def whole():
    return [block("first", ["first_final_time = 1.000000e-09", "a                   =  9.000000e-01",
                            "b                   = -2.500000e-03 at=  1.000000e-10"]),
            block("second", ["second_final_time = 2.000000e-09",
                             "c = -6.12327e-13 from=  2.25000e-08 to=  1.25000e-07"])]


def refused(text, analyses, *words, returncode=0):
    with pytest.raises(SimulationError) as caught:
        check_run(text, returncode, analyses)
    message = str(caught.value)
    print(f"  refused: {message}")
    for word in words:
        assert word in message, f"{word!r} not in: {message}"


def test_blocks_read():
    print("read two whole blocks with find, integ and plain measures")
    values = check_run(output(*whole()), 0, [FIRST, SECOND])
    assert values == {"first_final_time": 1e-9, "a": 0.9, "b": -2.5e-3,
                      "second_final_time": 2e-9, "c": -6.12327e-13}


def test_garbled_line_refused():
    print("garbled measure line")
    text = output(block("first", ["first_final_time = 1e-09", "a = 9.00000oe-01", "b = 1"]), whole()[1])
    refused(text, [FIRST, SECOND], "unparsed")


def test_failed_measure_refused():
    print("failed measure line inside a block")
    text = output(block("first", ["first_final_time = 1e-09", "a = 0.9", " meas tran b find v(q) at=5n failed!"]),
                  whole()[1])
    refused(text, [FIRST, SECOND], "unparsed")


def test_missing_measure_refused():
    print("measure asked for and not printed")
    text = output(block("first", ["first_final_time = 1e-09", "a = 0.9"]), whole()[1])
    refused(text, [FIRST, SECOND], "missing measures b")


def test_twice_printed_refused():
    print("measure printed twice")
    text = output(block("first", ["first_final_time = 1e-09", "a = 0.9", "a = 0.9", "b = 1"]), whole()[1])
    refused(text, [FIRST, SECOND], "printed twice")


def test_unasked_measure_refused():
    print("measure not asked for")
    text = output(block("first", ["first_final_time = 1e-09", "a = 0.9", "b = 1", "d = 1"]), whole()[1])
    refused(text, [FIRST, SECOND], "not asked")


def test_measure_of_another_block_refused():
    print("measure printed in the other analysis's block")
    text = output(block("first", ["first_final_time = 1e-09", "a = 0.9", "b = 1", "c = 1"]), whole()[1])
    refused(text, [FIRST, SECOND], "not asked")


def test_missing_block_refused():
    print("second analysis printed nothing")
    refused(output(whole()[0]) + "\nError: unknown subckt: xdut", [FIRST, SECOND],
            "second printed no block", "unknown subckt")


def test_unasked_block_refused():
    print("a block nobody asked for")
    refused(output(*whole(), block("third", [])), [FIRST, SECOND], "third was not asked for")


def test_block_printed_twice_refused():
    print("one analysis's block printed twice")
    refused(output(*whole(), whole()[1]), [FIRST, SECOND], "second printed twice")


def test_unclosed_block_refused():
    print("a block cut off before its end line")
    refused(output(whole()[0], whole()[1][:-1]), [FIRST, SECOND], "never closes")


def test_nested_block_refused():
    print("a block opened inside another")
    first, second = whole()
    refused(output(first[:2] + second + first[2:]), [FIRST, SECOND], "opens inside")


def test_no_output_refused():
    print("no block at all")
    refused("Error: unknown subckt: xdut\n", [FIRST], "first printed no block", "unknown subckt")


@pytest.mark.parametrize("late", ["first", "second"])
def test_early_stop_refused_on_a_clean_exit(late):
    print(f"{late} analysis short of its stop time, exit status 0")
    first, second = whole()
    if late == "first":
        first[1] = "first_final_time = 5.000000e-10"
    else:
        second[1] = "second_final_time = 1.999000e-09"
    refused(output(first, second), [FIRST, SECOND], f"analysis {late} stopped at")


def test_stop_time_met_within_rounding():
    print("final time printed a part in 1e10 short of the stop")
    first, second = whole()
    second[1] = "second_final_time = 1.9999999999e-09"
    assert check_run(output(first, second), 0, [FIRST, SECOND])["second_final_time"] < 2e-9


@pytest.mark.parametrize("printed, accepted", [("1.999999e-09", True), ("1.999997e-09", False)])
def test_stop_time_at_print_precision(printed, accepted):
    print(f"final time {printed} against a stop of 2e-9 and an allowance of a part in 1e6")
    first, second = whole()
    second[1] = f"second_final_time = {printed}"
    if accepted:
        check_run(output(first, second), 0, [FIRST, SECOND])
    else:
        refused(output(first, second), [FIRST, SECOND], "analysis second stopped at")


def test_analysis_without_a_final_time():
    print("an operating point, which prints no final time")
    point = Analysis("point", 0.0, ("a",), timed=False)
    text = "lullclock point begin\na = 1.5\nlullclock point end\n"
    assert check_run(text, 0, [point]) == {"a": 1.5}


def test_error_exit_refused():
    print("error exit with every measure printed")
    refused(output(*whole()) + "\nError: something broke", [FIRST, SECOND], "exited with 1", "something broke",
            returncode=1)


def test_timestep_too_small_refused(tmp_path):
    print("committed deck that stops with Timestep too small")
    deck = (CASES / "timestep_too_small.cir").read_text()
    with pytest.raises(SimulationError) as caught:
        simulate(deck, tmp_path / "run", [Analysis("early", 10e-9, ("x_early", "x_late"))])
    message = str(caught.value)
    print(f"  refused: {message}")
    assert "stopped at 5e-09 s" in message
    assert "Timestep too small" in message


def test_missing_ngspice_is_a_tool_error(tmp_path, monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice not found"):
        simulate("* empty\n.end\n", tmp_path / "run", [FIRST])


# Sessions
DIVIDER = (CASES / "divider.cir").read_text()
RUN = Analysis("run", 2e-9, ("run_middle",))


def run_lines(name="run", stop="2n", extra=()):
    return [f"tran 10p {stop}", f'echo "{begin(name)}"', f"let {name}_final_time = time[length(time) - 1]",
            f"print {name}_final_time", f"meas tran {name}_middle find v(middle) at=1.5n", *extra,
            "if run_middle > 0.4", "  let run_twice = 2 * run_middle", "end", f'echo "{end(name)}"']


def test_session_reads_each_call_with_its_prompts_left_out(tmp_path):
    print("two calls to one session, each with a control block whose lines ngspice echoes after its prompts")
    with Session(DIVIDER, tmp_path / "run") as session:
        first = session.run(run_lines(), [RUN])
        session.exchange(["alter r2 = 3k"])
        second = session.run(run_lines(), [RUN])
    print(f"  middle {first['run_middle']:.3f} V, then {second['run_middle']:.3f} V with r2 at 3 kOhm")
    assert first["run_middle"] == pytest.approx(0.5, rel=1e-4)
    assert second["run_middle"] == pytest.approx(0.75, rel=1e-4)
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "-> alter r2 = 3k" in log
    assert "alter r2 = 3k" in (tmp_path / "run" / "control.txt").read_text()


@pytest.mark.parametrize("terminal", [{}, {"TERM": "dumb"}], ids=["no terminal", "dumb terminal"])
def test_session_reads_commands_longer_than_a_terminal_line(tmp_path, monkeypatch, terminal):
    print(f"a 150-character command under {terminal or 'no TERM'}, without COLUMNS")
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.delenv("COLUMNS", raising=False)
    for name, value in terminal.items():
        monkeypatch.setenv(name, value)
    long = f"run_{'long' * 30}"
    lines = run_lines(extra=[f"meas tran {long} find v(middle) at=0.5n"])
    with Session(DIVIDER, tmp_path / "run") as session:
        found = session.run(lines, [Analysis("run", 2e-9, ("run_middle", long))])
    assert found[long] == pytest.approx(0.25, rel=1e-4)


def session_refused(folder, lines, analyses, words):
    """Run LINES in a fresh session and check that it fails with WORDS"""
    with pytest.raises(SimulationError) as caught:
        with Session(DIVIDER, folder) as session:
            session.run(lines, analyses)
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)


def test_session_refuses_an_early_stop(tmp_path):
    print("a call whose analysis stops at 1 ns of the 2 ns that it asks for")
    session_refused(tmp_path / "run", run_lines(stop="1n"), [RUN], "stopped at 1e-09 s of 2e-09 s")


def test_session_refuses_a_missing_measure(tmp_path):
    print("a call that asks for a node the circuit lacks")
    session_refused(tmp_path / "run", run_lines(extra=["meas tran run_other find v(nowhere) at=1n"]),
                    [Analysis("run", 2e-9, ("run_middle", "run_other"))], "run_other find v(nowhere) at=1n failed")


def test_session_that_ngspice_leaves_refused(tmp_path):
    print("a call that quits ngspice before its reply")
    session_refused(tmp_path / "run", ["quit"], [RUN], "ngspice stopped before the reply")


def test_session_without_ngspice_is_a_tool_error(tmp_path, monkeypatch):
    print("PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice not found"):
        Session(DIVIDER, tmp_path / "run")
