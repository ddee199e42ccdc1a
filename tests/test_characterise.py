import re
import shutil
from pathlib import Path

import pytest

from sipitch import characterise, kit, liberty, library, ngspice

CASES = Path(__file__).parent / "cases" / "characterise"
ROOT = Path(__file__).parent.parent
VDD = 1.8
PRIO = library.CELLS["sip_prio_1"]


def ramp(times, start, end, low, high):
    values = []
    for time in times:
        if time <= start:
            values.append(low)
        elif time >= end:
            values.append(high)
        else:
            values.append(low + (high - low) * (time - start) / (end - start))
    return values


# delay and slew of known crossings

TIMES = [step * 0.1e-9 for step in range(61)]
INPUT_RISE = ramp(TIMES, 1e-9, 2e-9, 0.0, VDD)
OUTPUT_FALL = ramp(TIMES, 2e-9, 4e-9, VDD, 0.0)


def test_delay_and_slew_of_known_crossings():
    # input at 50% at 1.5 ns, output at 50% at 3 ns, 80% at 2.4 ns and 20% at 3.6 ns
    delay, slew = characterise.delay_and_slew(TIMES, INPUT_RISE, OUTPUT_FALL, "rise", "fall", VDD)
    assert delay == pytest.approx(1.5e-9, abs=1e-15)
    assert slew == pytest.approx(1.2e-9, abs=1e-15)


def test_delay_of_a_rising_output():
    output = ramp(TIMES, 2.5e-9, 3.5e-9, 0.0, VDD)
    falling = ramp(TIMES, 1e-9, 2e-9, VDD, 0.0)
    delay, slew = characterise.delay_and_slew(TIMES, falling, output, "fall", "rise", VDD)
    assert delay == pytest.approx(1.5e-9, abs=1e-15)
    assert slew == pytest.approx(0.6e-9, abs=1e-15)


@pytest.mark.parametrize(
    "input_edge, output_edge",
    [("fall", "fall"), ("rise", "rise"), ("fall", "rise")],
)
def test_swapped_edges_fail(input_edge, output_edge):
    with pytest.raises(characterise.CharacterisationError):
        characterise.delay_and_slew(TIMES, INPUT_RISE, OUTPUT_FALL, input_edge, output_edge, VDD)


def test_last_crossing_is_taken_after_a_glitch():
    # the output dips through 50% and comes back before it falls
    output = [VDD if t < 1.6e-9 or 1.8e-9 < t < 2.6e-9 else (0.5 if t <= 1.8e-9 else 0.0) for t in TIMES]
    t_out = characterise.last_crossing(TIMES, output, 0.9, "fall", "the output")
    assert t_out == pytest.approx(2.55e-9, abs=1e-15)


def test_output_just_short_of_its_rail_fails():
    # 2% of the swing is the limit
    short = OUTPUT_FALL[:-1] + [0.021 * VDD]
    with pytest.raises(characterise.CharacterisationError, match="not within 2%"):
        characterise.delay_and_slew(TIMES, INPUT_RISE, short, "rise", "fall", VDD)
    near = OUTPUT_FALL[:-1] + [0.019 * VDD]
    characterise.delay_and_slew(TIMES, INPUT_RISE, near, "rise", "fall", VDD)


def test_output_that_never_moves_fails():
    flat = [0.0] * len(TIMES)
    with pytest.raises(characterise.CharacterisationError):
        characterise.delay_and_slew(TIMES, INPUT_RISE, flat, "rise", "fall", VDD)


# energy and charge

def test_supply_energy_of_a_current_pulse():
    times = [0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-9]
    # 100 uA drawn from the supply for 1 ns on top of 1 nA of leakage: 1.8e-13 J
    leakage = -1e-9
    current = [leakage, leakage, leakage - 1e-4, leakage - 1e-4, leakage, leakage]
    energy = characterise.supply_energy(times, current, 1.5e-9, VDD, VDD * 1e-9, VDD * 1e-9)
    assert energy == pytest.approx(1.8e-13, rel=1e-6, abs=0)


def test_leakage_is_taken_from_the_states_not_from_the_end_of_the_run():
    # the output is still charging when the run ends: that current is no leakage
    times = [0.0, 1e-9, 2e-9]
    current = [0.0, -1e-4, -1e-6]
    energy = characterise.supply_energy(times, current, 1e-9, VDD, 0.0, 0.0)
    assert energy == pytest.approx(VDD * (1e-4 * 1e-9 + 1e-6 * 0.5e-9), rel=1e-9, abs=0)


def test_internal_energy_takes_the_load_off_a_rising_output_only():
    times = [0.0, 1e-9, 2e-9]
    current = [0.0, -1e-4, 0.0]
    total = characterise.supply_energy(times, current, 1e-9, VDD, 0.0, 0.0)
    load = 5e-15
    rise = characterise.internal_energy(times, current, 1e-9, VDD, 0.0, 0.0, load, "rise")
    fall = characterise.internal_energy(times, current, 1e-9, VDD, 0.0, 0.0, load, "fall")
    assert total == pytest.approx(1.8e-13, rel=1e-9, abs=0)
    assert fall == pytest.approx(total, rel=1e-9, abs=0)
    assert rise == pytest.approx(total - load * VDD * VDD, rel=1e-9, abs=0)


def test_input_charge_is_positive_on_both_edges():
    times = [0.0, 1e-9, 2e-9]
    # a source gives charge with a negative current, and takes it back with a positive one
    assert characterise.input_charge(times, [0.0, -2e-6, 0.0], "rise") == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert characterise.input_charge(times, [0.0, 2e-6, 0.0], "fall") == pytest.approx(2e-15, rel=1e-9, abs=0)


# the slowest side state

def measured_pair(first, second):
    """two side states of KILL_IN to GRANT, which in the real cell has one"""
    cell = library.Cell(
        "sip_prio_1", PRIO.inputs, {"GRANT": "(REQ&!KILL_IN)"}, PRIO.chain, max_capacitance={"GRANT": 0.028}
    )
    timing = []
    for slew in characterise.SLEWS_NS:
        for load in characterise.loads(0.028):
            for related, edge, state, output_edge in (
                ("REQ", "rise", (("KILL_IN", 0),), "rise"),
                ("REQ", "fall", (("KILL_IN", 0),), "fall"),
                ("KILL_IN", "fall", (("REQ", 1),), "rise"),
                ("KILL_IN", "rise", (("REQ", 1),), "fall"),
            ):
                point = characterise.Point(related, edge, state, slew, load, "GRANT")
                values = first if related == "REQ" and edge == "rise" else (1e-10, 1e-10, 1e-15)
                timing.append((point, {"output_edge": output_edge, "delay": values[0], "slew": values[1],
                                       "energy": values[2]}))
                if related == "REQ" and edge == "rise":
                    timing.append((point, {"output_edge": output_edge, "delay": second[0], "slew": second[1],
                                           "energy": second[2]}))
    capacitance = [
        (characterise.Point(name, edge, (), characterise.CAPACITANCE_SLEW_NS, characterise.MIN_LOAD_PF, ""),
         {"charge": 3.6e-15})
        for name in PRIO.inputs for edge in ("rise", "fall")
    ]
    leakage = [(state, 1e-11) for state in cell.states()]
    return cell, {"timing": timing, "capacitance": capacitance, "leakage": leakage, "vdd": VDD}


@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_slowest_side_state_in_both_orders(order):
    slow = (3e-10, 2e-10, 4e-15)
    fast = (1e-10, 5e-10, 2e-15)
    pair = (slow, fast) if order == "slow first" else (fast, slow)
    cell, measured = measured_pair(*pair)
    content = characterise.tables(cell, measured)
    arc = next(arc for arc in content["arcs"] if arc["related"] == "REQ")
    # delay and slew are each the greatest, energy the mean
    assert all(value == pytest.approx(0.3) for row in arc["cell_rise"] for value in row)
    assert all(value == pytest.approx(0.5) for row in arc["rise_transition"] for value in row)
    assert all(value == pytest.approx(0.003) for row in arc["rise_power"] for value in row)
    assert content["pins"]["REQ"]["capacitance"] == pytest.approx(2.0e-3)


def test_a_missing_edge_fails():
    cell, measured = measured_pair((1e-10, 1e-10, 1e-15), (1e-10, 1e-10, 1e-15))
    measured["timing"] = [item for item in measured["timing"] if item[0].related != "KILL_IN"]
    with pytest.raises(characterise.CharacterisationError, match="no rise of GRANT from KILL_IN"):
        characterise.tables(cell, measured)


def test_loads_run_from_the_least_to_max_capacitance():
    values = characterise.loads(0.042)
    assert values[0] == pytest.approx(characterise.MIN_LOAD_PF)
    assert values[-1] == pytest.approx(0.042)
    ratios = [later / earlier for earlier, later in zip(values, values[1:])]
    assert max(ratios) == pytest.approx(min(ratios))
    with pytest.raises(characterise.CharacterisationError):
        characterise.loads(characterise.MIN_LOAD_PF)


def test_points_cover_every_edge_of_every_arc():
    points = characterise.timing_points(PRIO)
    # four arcs, one side state each, two edges, 49 points
    assert len(points) == 4 * 2 * 49
    maj = characterise.timing_points(library.CELLS["sip_maj3i_1"])
    assert len(maj) == 3 * 2 * 2 * 49


# the netlist

def test_netlist_with_other_ports_fails():
    text = (CASES / "sip_prio_1.spice").read_text().replace("KILL_OUT_N VPWR", "KILL_OUT VPWR", 1)
    with pytest.raises(characterise.CharacterisationError, match="has ports"):
        characterise.netlist_ports(text, "sip_prio_1")


def test_netlist_with_a_resistor_fails():
    text = (CASES / "sip_prio_1.spice").read_text().replace(".ends", "R1 GRANT x 100\n.ends")
    with pytest.raises(characterise.CharacterisationError, match="no kit MOSFET"):
        characterise.netlist_ports(text, "sip_prio_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(characterise.CharacterisationError, match="no .subckt"):
        characterise.netlist_ports("* empty\n", "sip_prio_1")


# against a second, hand-written deck

@pytest.fixture(scope="module")
def hand_and_characterised(tmp_path_factory):
    work = tmp_path_factory.mktemp("characterise")
    shutil.copy(CASES / "sip_prio_1.spice", work / "sip_prio_1.spice")
    text = (CASES / "hand_req_grant.sp").read_text()
    title, rest = text.split("\n", 1)
    (work / "hand").mkdir()
    shutil.copy(CASES / "sip_prio_1.spice", work / "hand" / "sip_prio_1.spice")
    hand = ngspice.run(f'{title}\n.lib "{kit.spice_models()}" tt\n{rest}', work / "hand", "hand")
    point = characterise.Point("REQ", "rise", (("KILL_IN", 0),), 0.05, 0.005, "GRANT")
    folder = work / "tool"
    output = ngspice.run(characterise.deck(PRIO, "tt_025C_1v80", work / "sip_prio_1.spice", [point]), folder, "tool")
    names = [f"leakage{number}" for number in range(4)]
    leakage = ngspice.figures(output, names)
    by_vector = {tuple(state.values()): leakage[name] for state, name in zip(PRIO.states(), names)}
    result = characterise.read_point(folder / "point0.txt", PRIO, point, VDD, by_vector)
    figures = ngspice.figures(hand, ["delay", "slew", "energy", "leakage"])
    return figures, result, leakage["leakage2"]


def test_table_point_against_a_hand_written_deck(hand_and_characterised):
    hand, result, _ = hand_and_characterised
    assert result["output_edge"] == "rise"
    assert result["delay"] == pytest.approx(hand["delay"], rel=0.01, abs=0)
    assert result["slew"] == pytest.approx(hand["slew"], rel=0.01, abs=0)
    # the hand-written deck keeps the leakage in its energy
    assert result["energy"] == pytest.approx(hand["energy"], rel=0.02, abs=0)


def test_leakage_against_a_hand_written_deck(hand_and_characterised):
    # state 2 is REQ high and KILL_IN low
    assert list(PRIO.states())[2] == {"REQ": 1, "KILL_IN": 0}
    hand, _, leakage = hand_and_characterised
    assert leakage == pytest.approx(hand["leakage"], rel=0.01, abs=0)


# pin capacitance by hand

def test_pin_capacitance_against_gate_widths():
    # REQ drives the gates of XM1 and XM7 (pfet, 1.0 um) and XM2 and XM9
    # (nfet, 0.65 um); Cg at tt is the calibration's 1.111 fF/um
    hand_ff = (1.0 + 0.65 + 1.0 + 0.65) * 1.111
    lib = liberty.read(ROOT / "lib" / "sipitch__tt_025C_1v80.lib")
    pin = lib.one("cell", "sip_prio_1").one("pin", "REQ")
    measured_ff = float(pin.attributes["capacitance"]) * 1e3
    # wiring and the Miller charge of the gate-drain overlap add to the gates
    assert 1.0 < measured_ff / hand_ff < 1.4


# failed runs

@pytest.fixture
def project(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "sip_prio_1.spice", extracted / "sip_prio_1.spice")
    out = tmp_path / "lib"
    out.mkdir()
    for corner in kit.CORNERS:
        (out / f"sipitch__{corner}.lib").write_text("older Liberty\n")
    return tmp_path


def run(project):
    return characterise.run(
        ["sip_prio_1"], list(kit.CORNERS), project / "extracted", project / "lib", project / "work", 1, ROOT / "lef"
    )


def no_liberty(project):
    return not list((project / "lib").glob("*.lib"))


def test_missing_netlist_writes_no_liberty(project, capsys):
    (project / "extracted" / "sip_prio_1.spice").unlink()
    assert run(project) == 1
    assert "no extracted netlist" in capsys.readouterr().out
    assert no_liberty(project)


def test_garbled_netlist_writes_no_liberty(project, capsys):
    (project / "extracted" / "sip_prio_1.spice").write_text(".subckt sip_prio_1 REQ\n.ends\n")
    assert run(project) == 1
    assert "has ports" in capsys.readouterr().out
    assert no_liberty(project)


LEAKAGE = "".join(f"leakage{number} = 1e-11\n" for number in range(4))


def failing_run(message):
    def fake(deck, folder, name="deck", init=None):
        raise ngspice.SimulationError(message)
    return fake


def test_non_converged_run_writes_no_liberty(project, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", failing_run("doAnalyses: TRAN:  Timestep too small"))
    assert run(project) == 1
    assert "Timestep too small" in capsys.readouterr().out
    assert no_liberty(project)


def test_missing_waveform_writes_no_liberty(project, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name="deck", init=None: LEAKAGE)
    assert run(project) == 1
    assert "no waveform" in capsys.readouterr().out
    assert no_liberty(project)


def test_garbled_waveform_writes_no_liberty(project, monkeypatch, capsys):
    def garbled(deck, folder, name="deck", init=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for number in range(len(re.findall(r"^wrdata", deck, re.MULTILINE))):
            (folder / f"point{number}.txt").write_text("0 0 1.8 0 0 0 zero\n1e-9 1.8 0 0 0 0 0\n")
        return LEAKAGE
    monkeypatch.setattr(ngspice, "run", garbled)
    assert run(project) == 1
    assert "is not a number" in capsys.readouterr().out
    assert no_liberty(project)
