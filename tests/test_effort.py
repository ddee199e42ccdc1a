import hashlib
import json
import re
from pathlib import Path

import pytest

from sipitch import calibrate, cli, effort, kit, library, ngspice

CASES = Path(__file__).parent / "cases" / "effort"
CALIBRATION = Path(__file__).parent / "cases" / "calibrate" / "calibration.json"
TT = "tt_025C_1v80"

# Rp = 2 Rn, as in the notes' hand calculations; tau = 2 fF/um x 7.5 kOhm um
CONSTANTS = {"cg": 2.0, "rn": 2.5, "rp": 5.0}
TAU = 15.0

# round figures for the hand calculation of p, in fF/um2 and fF/um
RATES = {model: {"area": 1.0, "perimeter": 0.04} for model in effort.NFETS}
RATES.update({model: {"area": 0.5, "perimeter": 0.08} for model in effort.PFETS})


def netlist(name):
    return effort.load_netlist(CASES / f"{name}.spice", name)


def cbuf(folder):
    return effort.load_netlist(CASES / folder / "sip_cbuf_2.spice", "sip_cbuf_2")


def states_of(inputs, function, pin, output="Y"):
    cell = library.Cell("hand", inputs, {output: function}, chain=(pin, output))
    return next(list(arc.states) for arc in cell.arcs() if arc.related == pin)


# the model against the hand calculations of the notes, sections 7 to 9

def test_tau_is_three_rn_cg_when_rp_is_twice_rn():
    assert effort.tau(CONSTANTS) == pytest.approx(3 * CONSTANTS["rn"] * CONSTANTS["cg"])
    constants = calibrate.load(CALIBRATION, TT)
    assert effort.tau(constants) == pytest.approx(1.111 * (3.969 + 12.77), rel=1e-3)


def test_inverter_sized_rp_over_rn_has_a_logical_effort_of_one():
    constants = calibrate.load(CALIBRATION, TT)
    ratio = constants["rp"] / constants["rn"]
    text = (CASES / "schematic" / "sip_cbuf_2.spice").read_text().replace("W=2 ", f"W={ratio!r} ")
    inverter = effort.read_netlist(text, "sip_cbuf_2")
    g = effort.logical_effort(inverter, "A", "Y", [{}], constants)
    assert g == pytest.approx({"rise": 1.0, "fall": 1.0}, rel=1e-12)
    assert effort.path_delay([(g["fall"], 4.0, 0.0)], effort.tau(constants)) == pytest.approx(
        4 * effort.tau(constants), rel=1e-12
    )


def test_fo4_inverter_predicts_tau_times_four_plus_p():
    schematic, extracted = cbuf("schematic"), cbuf("extracted")
    g = effort.logical_effort(schematic, "A", "Y", [{}], CONSTANTS)
    assert g == {"rise": 1.0, "fall": 1.0}
    assert effort.path_delay([(g["rise"], 4.0, 0.0)], TAU) == 4 * TAU

    # Y is the nfet's source (0.5 um2, 3 um) and the pfet's drain (1 um2, 5 um),
    # with 0.1 fF to A and 0.2 fF to VGND: 0.62 + 0.9 + 0.3 = 1.82 fF
    assert effort.output_capacitance(extracted, "Y", RATES) == pytest.approx(1.82)
    drive = effort.output_drive(extracted, "Y", {"A": [{}]}, CONSTANTS)
    assert drive == pytest.approx({"rise": 2.5, "fall": 2.5})
    p = effort.parasitic_delay(drive["fall"], 1.82, CONSTANTS)
    assert p == pytest.approx(2.5 * 1.82 / TAU)

    # R (4 Cin + Cout) with Cin = 2 fF/um x 3 um
    delay = effort.path_delay([(g["fall"], 4.0, p)], TAU)
    assert delay == pytest.approx(TAU * (4 + p))
    assert delay == pytest.approx(2.5 * (4 * 6.0 + 1.82))


def test_nand2_driving_nand2_is_four_thirds_of_tau_inv():
    nand = netlist("nand2")
    assert effort.input_capacitance(nand, "A", CONSTANTS["cg"]) == pytest.approx(8.0)
    for pin, side in (("A", "B"), ("B", "A")):
        assert effort.logical_effort(nand, pin, "Y", [{side: 1}], CONSTANTS) == pytest.approx(
            {"rise": 4 / 3, "fall": 4 / 3}
        )
    # the stack of two 2 um nfets pulls down like one 1 um nfet into 4 um of gate:
    # R / 1 um x 4 um x Cg = 4 R Cg, 4/3 of tau_inv = 3 R Cg
    g = effort.logical_effort(nand, "A", "Y", [{"B": 1}], CONSTANTS)["fall"]
    load = netlist("nand2")
    h = effort.input_capacitance(load, "A", CONSTANTS["cg"]) / effort.input_capacitance(nand, "A", CONSTANTS["cg"])
    assert h == 1.0
    assert effort.path_delay([(g, h, 0.0)], TAU) == pytest.approx(4 * 2.5 * 2.0)
    assert effort.path_delay([(g, h, 0.0)], TAU) == pytest.approx(4 / 3 * TAU)


def test_nor2_is_five_thirds():
    nor = netlist("nor2")
    for pin, side in (("A", "B"), ("B", "A")):
        assert effort.logical_effort(nor, pin, "Y", [{side: 0}], CONSTANTS) == pytest.approx(
            {"rise": 5 / 3, "fall": 5 / 3}
        )


def test_aoi22_input_a_is_two():
    # the notes' check: A drives a 2W nfet and a 4W pfet, 6W of gate, for the
    # drive of a 2W/W inverter, 3W: g = 6W / 3W = 2
    aoi = netlist("aoi22")
    states = states_of(("A", "B", "C", "D"), "!((A&B) | (C&D))", "A")
    assert states == [{"B": 1, "C": 0, "D": 0}, {"B": 1, "C": 0, "D": 1}, {"B": 1, "C": 1, "D": 0}]
    assert effort.logical_effort(aoi, "A", "Y", states, CONSTANTS) == pytest.approx({"rise": 2.0, "fall": 2.0})
    # with C and D both low the pull-up has two pfets in parallel below A: 1.5
    assert effort.logical_effort(aoi, "A", "Y", states[:1], CONSTANTS) == pytest.approx({"rise": 1.5, "fall": 2.0})


def test_bridge_is_solved_as_a_network():
    # R1 = 1, R2 = 2, R3 = 2, R4 = 1, R5 = 1 in units of Rn / um: between the bounds
    # of R5 open, 3 || 3 = 1.5, and R5 shorted, 1 || 2 + 2 || 1 = 4/3, nodal analysis gives 7/5
    bridge = netlist("bridge")
    values = effort.levels(bridge, {"A": 1})
    assert effort.drive_resistance(bridge, "Y", "fall", values, CONSTANTS) == pytest.approx(1.4 * 2.5)


def test_two_stages_take_the_stage_that_the_pin_drives():
    cell = netlist("and2")
    assert effort.levels(cell, {"A": 1, "B": 1})["y_n"] == 0
    assert effort.levels(cell, {"A": 0, "B": 1})["y_n"] == 1
    # the NAND stage, 4/3; the 3 um inverter after it would give 4/9
    for pin, side in (("A", "B"), ("B", "A")):
        assert effort.logical_effort(cell, pin, "Y", [{side: 1}], CONSTANTS) == pytest.approx(
            {"rise": 4 / 3, "fall": 4 / 3}
        )
    drive = effort.output_drive(cell, "Y", {"A": [{"B": 1}], "B": [{"A": 1}]}, CONSTANTS)
    assert drive == pytest.approx({"rise": 5.0 / 6, "fall": 2.5 / 3})


def test_a_stage_that_switches_behind_another_is_not_the_pins():
    cell = netlist("inc")
    # A rising with CI high pulls CO_N down through the NAND, 2 x 2.5 kOhm, and
    # xnor rises after it through the 0.5 um pfet, 10 kOhm: g is the NAND's, 4 um x 5 / 7.5
    assert effort.logical_effort(cell, "A", "S", [{"CI": 1}], CONSTANTS) == pytest.approx(
        {"rise": 8 / 3, "fall": 8 / 3}
    )
    # with CI low A switches xnor itself, up through two 1 um pfets, 10 kOhm
    assert effort.logical_effort(cell, "A", "S", [{"CI": 0}], CONSTANTS) == pytest.approx(
        {"rise": 8 / 3, "fall": 16 / 3}
    )


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_of_several_paths_in_either_order(order):
    paths = {
        # 2 x (4 + 1) = 10
        "two inverters": [(1.0, 4.0, 1.0), (1.0, 4.0, 1.0)],
        # 4/3 x 3 + 2 = 6
        "nand": [(4 / 3, 3.0, 2.0)],
        # 5/3 x 3 + 2 = 7
        "nor": [(5 / 3, 3.0, 2.0)],
    }
    paths = dict(list(paths.items())[::order])
    assert effort.worst_path(paths, TAU) == ("two inverters", pytest.approx(10 * TAU))
    assert effort.least_path(paths, TAU) == ("nand", pytest.approx(6 * TAU))


def test_no_paths_fail():
    with pytest.raises(effort.EffortError, match="no paths"):
        effort.worst_path({}, TAU)


# calibration constants

@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no calibration file"),
        ("Cg 1.1, Rn 4.0, Rp 12.0", "no Cg, Rn and Rp"),
        ('{"corners": {"tt_025C_1v80": {"cg": 1.1, "rp": 12.0}}}', "no Cg, Rn and Rp"),
        ('{"corners": {"tt_025C_1v80": {"cg": 1.1, "rn": -4.0, "rp": 12.0}}}', "positive"),
    ],
)
def test_missing_or_garbled_calibration_fails(tmp_path, capsys, text, message):
    path = tmp_path / "calibration.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibrate.CalibrationError, match=message):
        calibrate.load(path, TT)
    assert cli.main(["effort", "sip_cbuf_2", "--corner", TT, "--calibration", str(path)]) == 1
    printed = capsys.readouterr().out
    assert printed.startswith("sipitch effort: ") and message in printed and printed.count("\n") == 1


# netlists

def test_magic_and_xschem_netlists_read_alike():
    schematic, extracted = cbuf("schematic"), cbuf("extracted")
    assert [(device.width, device.kind) for device in schematic.devices] == [(1.0, "n"), (2.0, "p")]
    assert [(device.width, device.kind) for device in extracted.devices] == [(1.0, "n"), (2.0, "p")]
    assert extracted.devices[0].parameters["l"] == 0.15
    assert effort.wiring_capacitance(extracted, "Y") == pytest.approx(0.3)


@pytest.mark.parametrize(
    "change, message",
    [
        (("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"), "is of model sky130_fd_pr__nfet_01v8_lvt"),
        (("W=1 ", ""), "XM1 has no w"),
        (("W=1 ", "W=0 "), "width of 0 um"),
        (("W=1 ", "W=-0.42 "), "width of -0.42 um"),
        (("m=1\nXM2", "m=0\nXM2"), "m=0"),
        (("W=1 ", "W=1u "), "not a number"),
        (("W=1 ", "W = 1 "), "cannot read"),
        (("W=1 ", "sa=0 W=1 "), "cannot read 'sa=0'"),
        ((".subckt sip_cbuf_2", ".subckt sip_cbuf_4"), "no .subckt sip_cbuf_2"),
        ((".ends", ""), "has no .ends"),
        (("XM2 Y A", "R1 Y A 1k\nXM2 Y A"), "not a device or a capacitor"),
        (("** an inverter", "+ w=1\n** an inverter"), "continuation line before any element"),
        (("XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1", "XM2 Y A VPWR"), "has 4 fields"),
    ],
)
def test_garbled_netlist_fails(change, message):
    text = (CASES / "schematic" / "sip_cbuf_2.spice").read_text()
    assert text.count(change[0]) >= 1
    with pytest.raises(effort.EffortError, match=re.escape(message)):
        effort.read_netlist(text.replace(*change, 1), "sip_cbuf_2")


@pytest.mark.parametrize("change", [("W=1 ", "W=0.001 "), ("m=1\nXM2", "m=1e-3\nXM2")])
def test_just_inside_the_limits_reads(change):
    text = (CASES / "schematic" / "sip_cbuf_2.spice").read_text().replace(*change, 1)
    assert effort.read_netlist(text, "sip_cbuf_2").devices[0].width == pytest.approx(0.001)


def test_garbled_capacitor_fails():
    text = (CASES / "extracted" / "sip_cbuf_2.spice").read_text()
    with pytest.raises(effort.EffortError, match="Cw1: not a capacitance"):
        effort.read_netlist(text.replace("Cw1 Y VGND 2e-16", "Cw1 Y VGND 2e-16q"), "sip_cbuf_2")
    with pytest.raises(effort.EffortError, match="Cw1 has 3 fields"):
        effort.read_netlist(text.replace("Cw1 Y VGND 2e-16", "Cw1 Y VGND"), "sip_cbuf_2")


def test_junction_needs_the_area_and_perimeter_on_the_output():
    extracted = cbuf("extracted")
    schematic = cbuf("schematic")
    with pytest.raises(effort.EffortError, match="XM1 on Y has no ad or pd"):
        effort.output_capacitance(schematic, "Y", RATES)
    with pytest.raises(effort.EffortError, match="no junction capacitance of sky130_fd_pr__pfet_01v8_hvt"):
        effort.output_capacitance(extracted, "Y", {effort.NFETS[0]: RATES[effort.NFETS[0]]})


def test_undetermined_contended_or_idle_outputs_fail():
    nand = (CASES / "nand2.spice").read_text()
    floating = effort.read_netlist(nand.replace("XM4 Y B VPWR", "XM4 Y B y_pu"), "nand2")
    with pytest.raises(effort.EffortError, match="Y is undetermined with A&!B"):
        effort.levels(floating, {"A": 1, "B": 0})
    fighting = effort.read_netlist(nand.replace("XM2 n1 B VGND", "XM2 n1 A VGND"), "nand2")
    with pytest.raises(effort.EffortError, match="Y is pulled both ways with A&!B"):
        effort.levels(fighting, {"A": 1, "B": 0})
    with pytest.raises(effort.EffortError, match="Y does not follow A with !B"):
        effort.logical_effort(netlist("nand2"), "A", "Y", [{"B": 0}], CONSTANTS)
    with pytest.raises(effort.EffortError, match="B is undetermined"):
        effort.logical_effort(netlist("nand2"), "A", "Y", [{}], CONSTANTS)


def test_open_pull_down_fails():
    nand = netlist("nand2")
    with pytest.raises(effort.EffortError, match="no path of on nFETs from Y to VGND"):
        effort.drive_resistance(nand, "Y", "fall", effort.levels(nand, {"A": 1, "B": 0}), CONSTANTS)


# the junction bench

def stored(folder, rates, deck=None):
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256((deck or effort.junction_deck(TT)).encode()).hexdigest()
    (folder / "junction.json").write_text(json.dumps({"deck": digest, "models": rates}))


def no_ngspice(*args, **kwargs):
    raise ngspice.SimulationError("ngspice was run")


def test_a_second_call_reuses_the_constants(tmp_path, monkeypatch):
    stored(tmp_path, RATES)
    monkeypatch.setattr(ngspice, "run", no_ngspice)
    assert effort.junction(TT, tmp_path) == RATES


def test_constants_of_another_deck_are_measured_again(tmp_path, monkeypatch):
    stored(tmp_path, RATES, deck="* another deck\n")
    monkeypatch.setattr(ngspice, "run", no_ngspice)
    with pytest.raises(ngspice.SimulationError, match="was run"):
        effort.junction(TT, tmp_path)


@pytest.mark.parametrize("area, passes", [(0.0, False), (-0.5, False), (1e-9, True)])
def test_junction_constants_must_be_positive(tmp_path, area, passes):
    rates = json.loads(json.dumps(RATES))
    rates[effort.NFETS[0]]["area"] = area
    stored(tmp_path, rates)
    if passes:
        assert effort.junction(TT, tmp_path)[effort.NFETS[0]]["area"] == area
    else:
        with pytest.raises(effort.EffortError, match="not positive"):
            effort.junction(TT, tmp_path)


def ac_deck(corner, model, area):
    """the off device's drain at half the supply, by small signal at 1 MHz"""
    process, temp, vdd = kit.corner(corner)
    rail = "0" if model in effort.NFETS else "vpwr"
    width = effort.BENCH_WIDTH[model]
    lines = [
        f"* sipitch effort test: drain junction of {model} by ac analysis at {corner}",
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        f"vpwr vpwr 0 {vdd}",
    ]
    for name, ad in (("z", 0), ("a", area)):
        lines += [
            f"x{name} d{name} {rail} {rail} {rail} {model} w={width:g} l=0.15 ad={ad:g} pd=0 as=0 ps=0",
            f"v{name} d{name} 0 dc {vdd / 2} ac 1",
        ]
    lines += [
        ".control",
        "set numdgt=12",
        "ac lin 1 1e6 1e6",
        "let c_z = -imag(i(vz)) / (2 * pi * 1e6)",
        "let c_a = -imag(i(va)) / (2 * pi * 1e6)",
        "print c_z c_a",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def test_junction_bench_against_an_ac_analysis_at_tt(tmp_path):
    rates = effort.junction(TT, tmp_path / "bench")
    assert json.loads((tmp_path / "bench" / "junction.json").read_text())["corner"] == TT
    model = effort.NFETS[0]
    # 4 um2 here against the bench's 10, to share nothing but the device
    output = ngspice.run(ac_deck(TT, model, 4.0), tmp_path / "ac", "ac")
    found = ngspice.figures(output, ["c_z", "c_a"])
    small_signal = (found["c_a"] - found["c_z"]) * 1e15 / 4.0
    assert small_signal > 0
    # the average over the swing and the figure at half of it differ by the
    # junction's bias dependence, a few per cent
    for factor, agrees in ((1.0, True), (2.0, False), (0.5, False)):
        assert (abs(factor * rates[model]["area"] / small_signal - 1) <= 0.3) is agrees


# the subcommand

def test_effort_prints_a_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(effort, "junction", lambda corner, folder: RATES)
    argv = ["effort", "sip_cbuf_2", "--corner", TT, "--calibration", str(CALIBRATION)]
    argv += ["--schematic", str(CASES / "schematic"), "--extracted", str(CASES / "extracted"), "--work", str(tmp_path)]
    assert cli.main(argv) == 0
    printed = capsys.readouterr().out
    constants = calibrate.load(CALIBRATION, TT)
    cin = constants["cg"] * 3.0
    g_fall = 3.0 * constants["rn"] / (constants["rn"] + constants["rp"])
    assert f"sip_cbuf_2 at {TT}" in printed
    row = next(line.split() for line in printed.splitlines() if line.split()[:2] == ["A", "Y"])
    assert [float(value) for value in row[2:]] == pytest.approx(
        [cin, g_fall * constants["rp"] / 2 / constants["rn"], g_fall], rel=1e-3
    )
    row = next(line.split() for line in printed.splitlines() if line.split()[:1] == ["Y"])
    assert float(row[1]) == pytest.approx(1.82, rel=1e-3)


@pytest.mark.parametrize(
    "change, message",
    [
        (None, "no netlist"),
        (("XM2 Y A VPWR VPB", "XM2 Y A VPWR"), "sip_cbuf_2.spice: device XM2 is of model L=0.15"),
    ],
)
def test_effort_fails_on_a_missing_or_unreadable_netlist(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.setattr(effort, "junction", no_ngspice)
    schematic = tmp_path / "schematic"
    schematic.mkdir()
    if change is not None:
        text = (CASES / "schematic" / "sip_cbuf_2.spice").read_text().replace(*change)
        (schematic / "sip_cbuf_2.spice").write_text(text)
    argv = ["effort", "sip_cbuf_2", "--corner", TT, "--calibration", str(CALIBRATION)]
    argv += ["--schematic", str(schematic), "--extracted", str(CASES / "extracted"), "--work", str(tmp_path)]
    assert cli.main(argv) == 1
    printed = capsys.readouterr().out
    assert printed.startswith("sipitch effort: ") and message in printed and printed.count("\n") == 1


# stage-by-stage prediction

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_two_stages_add_their_r_times_c(edge):
    # nand: 2.5 kOhm into the inverter's 9 um of gate, 45 ps; inverter: 5/6 or 2.5/3 kOhm into 10 fF, 8.33 ps
    delay = effort.predict(netlist("and2"), "A", "Y", {"B": 1}, edge, 10.0, CONSTANTS, None)
    assert delay == pytest.approx(45 + 25 / 3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_prediction_charges_the_cells_own_capacitance(edge):
    # 2.5 kOhm either way into 10 fF and the 1.82 fF of wiring and junctions on Y
    delay = effort.predict(cbuf("extracted"), "A", "Y", {}, edge, 10.0, CONSTANTS, RATES)
    assert delay == pytest.approx(2.5 * 11.82)


def test_prediction_of_an_output_that_does_not_follow_fails():
    with pytest.raises(effort.EffortError, match="does not follow"):
        effort.predict(netlist("and2"), "A", "Y", {"B": 0}, "rise", 10.0, CONSTANTS, None)


def test_arc_delays_take_the_worst_side_state():
    # sip_cbuf_2 is in the cell table with the one arc A to Y
    delays = effort.arc_delays(cbuf("extracted"), "sip_cbuf_2", 10.0, CONSTANTS, RATES)
    assert delays == {("A", "Y"): {"rise": pytest.approx(2.5 * 11.82), "fall": pytest.approx(2.5 * 11.82)}}
