import shutil
from pathlib import Path

import pytest

from sipitch import characterise, kit, liberty, library, ngspice, side_load

CASES = Path(__file__).parent / "cases" / "side_load"
ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "sipitch__tt_025C_1v80.lib"
INC = library.CELLS["sip_inc_1"]
VDD = 1.8


@pytest.fixture(scope="module")
def lib():
    return liberty.read(TYPICAL)


# the tolerance

@pytest.mark.parametrize(
    "measured, table, holds",
    [
        (100e-3, 104.99e-3, True),
        (100e-3, 105.01e-3, False),
        (100e-3, 95.01e-3, True),
        (100e-3, 94.99e-3, False),
        # under 40 ps the 2 ps floor is the wider bound
        (20e-3, 21.99e-3, True),
        (20e-3, 22.01e-3, False),
        (20e-3, 17.99e-3, False),
    ],
)
def test_within_five_percent_or_two_picoseconds(measured, table, holds):
    assert side_load.within(measured, table) is holds


# the loads

def test_stack_load_is_the_next_rows_chain_pin_and_track(lib):
    # sip_inc_1's CO_N drives sip_incb_1's CI_N, and sip_incb_1's CO drives sip_inc_1's CI
    incb_pin = float(lib.one("cell", "sip_incb_1").one("pin", "CI_N").attributes["capacitance"])
    inc_pin = float(lib.one("cell", "sip_inc_1").one("pin", "CI").attributes["capacitance"])
    assert incb_pin != pytest.approx(inc_pin)
    inc = side_load.side_loads(lib, "sip_inc_1")
    incb = side_load.side_loads(lib, "sip_incb_1")
    assert inc["stack"] == pytest.approx(incb_pin + 0.0005, abs=1e-12)
    assert incb["stack"] == pytest.approx(inc_pin + 0.0005, abs=1e-12)
    assert inc["characterised"] == characterise.MIN_LOAD_PF
    assert inc["max_capacitance"] == pytest.approx(INC.max_capacitance["CO_N"])
    assert incb["max_capacitance"] == pytest.approx(library.CELLS["sip_incb_1"].max_capacitance["CO"])


def test_points_cover_every_arc_of_s_at_every_load(lib):
    sides = side_load.side_loads(lib, "sip_inc_1")
    loads = side_load.output_loads(lib, "sip_inc_1")
    points = side_load.points("sip_inc_1", loads, sides)
    # two inputs, two edges of S, two side states each (S is non-unate), seven loads, three side loads
    assert len(points) == 2 * 2 * 2 * 7 * 3
    assert {point.output for point in points} == {"S"}
    assert {point.side for point in points} == set(sides.values())
    assert {point.slew for point in points} == {side_load.SLEW_NS}


# the slowest side state and the worst ratio

def measured_results(lib, first, second):
    """CI to S at the least load of S, with CO_N at its stack load: two side states that make S rise"""
    sides = side_load.side_loads(lib, "sip_inc_1")
    load = side_load.output_loads(lib, "sip_inc_1")[0]
    results = []
    for (edge, state), delay in zip((("rise", (("A", 0),)), ("fall", (("A", 1),))), (first, second)):
        point = characterise.Point("CI", edge, state, side_load.SLEW_NS, load, "S", sides["stack"])
        results.append((point, {"output_edge": "rise", "delay": delay, "slew": 50e-12, "energy": 0.0}))
    return sides, results


@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_slowest_side_state_in_both_orders(lib, order):
    slow, fast = 400e-12, 200e-12
    pair = (slow, fast) if order == "slow first" else (fast, slow)
    sides, results = measured_results(lib, *pair)
    rows = side_load.compare("sip_inc_1", lib, sides, results)
    delay = next(row for row in rows if row.kind == "delay")
    assert len(rows) == 2
    assert delay.measured == pytest.approx(0.4)
    assert delay.side_name == "stack"
    table = side_load.table_ns(lib, "sip_inc_1", "CI", "S", "delay", "rise", side_load.output_loads(lib, "sip_inc_1")[0])
    assert delay.table == pytest.approx(table)


def row(measured, table):
    return side_load.Row("CI", "rise", "delay", 0.0005, "stack", 0.004, measured, table)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_ratio_is_the_furthest_from_one_in_both_orders(order):
    slow, fast = row(0.12, 0.1), row(0.07, 0.1)
    rows = [slow, fast] if order == "slow first" else [fast, slow]
    text = side_load.report("sip_inc_1", "tt_025C_1v80", {"stack": 0.004}, rows)
    assert "worst_ratio = 0.7000" in text
    assert "misses = 2" in text
    assert "points = 2" in text


def test_report_counts_only_the_misses():
    text = side_load.report("sip_inc_1", "tt_025C_1v80", {"stack": 0.004}, [row(0.1, 0.1), row(0.1, 0.104)])
    assert "misses = 0" in text
    assert "  miss" not in text


# missing and garbled inputs

def run(tmp_path, lib_dir, netlist, cell="sip_inc_1"):
    return side_load.run(cell, "tt_025C_1v80", netlist, lib_dir, tmp_path / "work")


def test_missing_liberty_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path, CASES / "sip_inc_1.spice") == 1
    assert "no Liberty file" in capsys.readouterr().out


def test_liberty_without_max_capacitance_fails(tmp_path, capsys):
    text = TYPICAL.read_text()
    start = text.index('cell ("sip_inc_1")')
    pin = text.index('pin ("CO_N")', start)
    end = text.index("max_capacitance", pin)
    line_end = text.index("\n", end)
    (tmp_path / TYPICAL.name).write_text(text[:end] + text[line_end + 1:])
    assert run(tmp_path, tmp_path, CASES / "sip_inc_1.spice") == 1
    assert "sip_inc_1/CO_N has no number max_capacitance" in capsys.readouterr().out


def test_garbled_liberty_fails(tmp_path, capsys):
    text = TYPICAL.read_text()
    (tmp_path / TYPICAL.name).write_text(text[: text.index("\n", 5000) + 1])
    assert run(tmp_path, tmp_path, CASES / "sip_inc_1.spice") == 1
    assert "ends inside a group" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, ROOT / "lib", tmp_path / "none.spice") == 1
    assert "no netlist" in capsys.readouterr().out


def test_cell_with_one_output_fails(tmp_path, capsys):
    assert run(tmp_path, ROOT / "lib", CASES / "sip_inc_1.spice", "sip_maj3i_1") == 1
    assert "no other output" in capsys.readouterr().out


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    def failing(deck, folder, name="deck", init=None):
        raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(ngspice, "run", failing)
    assert run(tmp_path, ROOT / "lib", CASES / "sip_inc_1.spice") == 1
    assert "Timestep too small" in capsys.readouterr().out


# against a second, hand-written deck

@pytest.fixture(scope="module")
def hand_and_tool(tmp_path_factory):
    work = tmp_path_factory.mktemp("side_load")
    text = (CASES / "hand_ci_s.sp").read_text()
    title, rest = text.split("\n", 1)
    (work / "hand").mkdir()
    shutil.copy(CASES / "sip_inc_1.spice", work / "hand" / "sip_inc_1.spice")
    hand = ngspice.figures(
        ngspice.run(f'{title}\n.lib "{kit.spice_models()}" tt\n{rest}', work / "hand", "hand"), ["delay", "slew"]
    )
    state = (("A", 1),)
    points = [
        characterise.Point("CI", "fall", state, side_load.SLEW_NS, 0.005, "S", side)
        for side in (0.02, characterise.MIN_LOAD_PF)
    ]
    folder = work / "tool"
    output = ngspice.run(characterise.deck(INC, "tt_025C_1v80", CASES / "sip_inc_1.spice", points), folder, "tool")
    names = [f"leakage{number}" for number in range(4)]
    leakage = ngspice.figures(output, names)
    by_vector = {tuple(state.values()): leakage[name] for state, name in zip(INC.states(), names)}
    results = [characterise.read_point(folder / f"point{n}.txt", INC, point, VDD, by_vector) for n, point in enumerate(points)]
    return hand, results


def test_side_loaded_point_against_a_hand_written_deck(hand_and_tool):
    hand, (loaded, _) = hand_and_tool
    assert loaded["output_edge"] == "rise"
    assert loaded["delay"] == pytest.approx(hand["delay"], rel=0.01, abs=0)
    assert loaded["slew"] == pytest.approx(hand["slew"], rel=0.01, abs=0)


def test_the_side_load_moves_this_arc(hand_and_tool):
    # in this form S reads the CO_N pin, so a bench that dropped the side load would give the light figure
    _, (loaded, light) = hand_and_tool
    assert loaded["delay"] > 1.3 * light["delay"]
