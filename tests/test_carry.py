import re
import shutil
from pathlib import Path

import pytest

from sipitch import carry, cli, effort, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "carry"
FIXTURES = Path(__file__).parent / "fixtures" / "carry"
CALIBRATION = Path(__file__).parent / "cases" / "calibrate" / "calibration.json"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"

# chain input, chain output and sum output of each bit, as the benches wire them
BITS = {
    "sip_inc_1": ("CI", "CO_N", "S"),
    "sip_incb_1": ("CI_N", "CO", "S"),
    "sky130_fd_sc_hd__ha_1": ("B", "COUT", "SUM"),
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """the extracted incrementer cells of tests/cases and the kit's two cells of tests/fixtures in one folder"""
    folder = tmp_path_factory.mktemp("extracted")
    for path in [*CASES.glob("*.spice"), *FIXTURES.glob("*.spice")]:
        shutil.copy(path, folder)
    return folder


# synthetic waveforms

def sampled(corners, step=10e-12):
    """a piecewise-linear waveform through (time, volts) corners, sampled every step"""
    times, values = [], []
    for index in range(round(corners[-1][0] / step) + 1):
        time = index * step
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        times.append(time)
    return times, values


def ramp(rise, fall, stop=30e-9, width=0.2e-9, high=1.8):
    """low, a straight ramp up starting at rise, high, a ramp down starting at fall, low until stop"""
    return [(0, 0.0), (rise, 0.0), (rise + width, high), (fall, high), (fall + width, 0.0), (stop, 0.0)]


INPUT = ramp(0.5e-9, 15e-9)


def test_delays_of_a_known_waveform_both_edges():
    times, inputs = sampled(INPUT)
    _, output = sampled(ramp(4.0e-9, 19.0e-9, width=0.4e-9))
    found = carry.delays(times, inputs, output, 0.9, 1.8)
    # input 50% at 0.6 and 15.1 ns, carry at 4.2 and 19.2 ns
    assert found["rise"] == pytest.approx(3.6e-9, rel=1e-6)
    assert found["fall"] == pytest.approx(4.1e-9, rel=1e-6)


def test_a_carry_that_dips_is_taken_at_its_last_crossing():
    times, inputs = sampled(INPUT)
    _, output = sampled([
        (0, 0.0), (4.0e-9, 0.0), (4.2e-9, 1.8), (5.0e-9, 1.8), (5.2e-9, 0.0), (6.0e-9, 0.0), (6.2e-9, 1.8),
        (19.0e-9, 1.8), (19.2e-9, 0.0), (30e-9, 0.0),
    ])
    found = carry.delays(times, inputs, output, 0.9, 1.8)
    assert found["rise"] == pytest.approx(6.1e-9 - 0.6e-9, rel=1e-6)
    assert found["fall"] == pytest.approx(19.1e-9 - 15.1e-9, rel=1e-6)


def test_a_carry_that_never_rises_fails():
    times, inputs = sampled(INPUT)
    with pytest.raises(carry.CarryError, match="never arrives at the last output: no rise through 0.9 V"):
        carry.delays(times, inputs, [0.0] * len(times), 0.9, 1.8)


def test_a_carry_that_rises_only_after_the_input_falls_fails():
    times, inputs = sampled(INPUT)
    _, output = sampled([(0, 0.0), (16e-9, 0.0), (16.2e-9, 1.8), (30e-9, 1.8)])
    with pytest.raises(carry.CarryError, match="no rise through 0.9 V between the input's rise at 0.600 ns and 15.1"):
        carry.delays(times, inputs, output, 0.9, 1.8)


def test_a_carry_that_never_falls_fails():
    times, inputs = sampled(INPUT)
    _, output = sampled([(0, 0.0), (4.0e-9, 0.0), (4.2e-9, 1.8), (30e-9, 1.8)])
    with pytest.raises(carry.CarryError, match="no fall through 0.9 V"):
        carry.delays(times, inputs, output, 0.9, 1.8)


def test_a_carry_still_moving_at_the_next_edge_fails():
    times, inputs = sampled(INPUT)
    _, output = sampled([
        (0, 0.0), (4.0e-9, 0.0), (4.2e-9, 1.2), (15.1e-9, 1.5), (19.0e-9, 1.8), (19.2e-9, 0.0), (30e-9, 0.0),
    ])
    with pytest.raises(RuntimeError, match="the last carry after the input's rise ends at .* the run was too short"):
        carry.delays(times, inputs, output, 0.9, 1.8)


def test_an_input_with_two_rising_edges_fails():
    times, inputs = sampled([(0, 0.0), (1e-9, 1.8), (2e-9, 0.0), (3e-9, 1.8), (30e-9, 1.8)])
    with pytest.raises(carry.CarryError, match="the input crosses 0.9 V going rise 2 times"):
        carry.delays(times, inputs, inputs, 0.9, 1.8)


# decks

def instances(text, folder):
    """cell and nets by port of every instance, from the cells' .subckt lines"""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        netlist = (folder / f"{words[-1]}.spice").read_text()
        ports = re.search(rf"^\.subckt {words[-1]} (.*)$", netlist, re.MULTILINE).group(1).split()
        assert len(words) == len(ports) + 2, line
        found.append((words[-1], dict(zip(ports, words[1:-1]))))
    return found


def capacitors(text):
    lines = [line.split() for line in text.splitlines()]
    return {words[1]: (words[2], words[3]) for words in lines if words and words[0].startswith("c")}


def bits(text, folder):
    """the cells after the driver along the chain, with their nets, from the driver's output on"""
    found = instances(text, folder)
    drivers = [nets for cell, nets in found if cell == carry.DRIVER]
    assert len(drivers) == 1 and drivers[0]["A"] == "in"
    taking = {nets[BITS[cell][0]]: (cell, nets) for cell, nets in found if cell in BITS}
    chain = []
    net = drivers[0]["X"]
    while net in taking:
        cell, nets = taking.pop(net)
        chain.append((cell, nets))
        net = nets[BITS[cell][1]]
    assert not taking
    return chain


@pytest.mark.parametrize("corner", kit.CORNERS)
@pytest.mark.parametrize(
    "name, cells",
    [("inc16", ["sip_inc_1", "sip_incb_1"] * 8 + ["sip_inc_1"]), ("ha16", ["sky130_fd_sc_hd__ha_1"] * 17)],
)
def test_deck_has_16_bits_as_drawn_with_a_high_and_2_ff_on_each_sum(name, cells, corner, netlists):
    text = carry.deck(name, corner, BENCHES, netlists)
    chain = bits(text, netlists)
    # sixteen bits and the cell that loads the last carry as bit 16 would
    assert [cell for cell, _ in chain] == cells
    loads = capacitors(text)
    for cell, nets in chain:
        assert nets["A"] == "vpwr"
        assert nets["VPWR"] == nets["VPB"] == "vpwr" and nets["VGND"] == nets["VNB"] == "0"
        assert loads[nets[BITS[cell][2]]] == ("0", "2f")
    last = chain[15][1][BITS[chain[15][0]][1]]
    assert f"wrdata carry.txt v(in) v({last})" in text
    assert loads[chain[16][1][BITS[chain[16][0]][1]]] == ("0", "2f")


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_deck_front_and_includes(corner, netlists):
    process, temp, vdd = kit.corner(corner)
    text = carry.deck("inc16", corner, BENCHES, netlists)
    lines = text.splitlines()
    assert lines[0] == (BENCHES / "carry_inc16.sp").read_text().splitlines()[0]
    assert lines[1:5] == [
        f'.lib "{kit.spice_models()}" {process}', f".temp {temp}", f".param supply={vdd}", f"vsupply vpwr 0 {vdd}",
    ]
    assert "{extracted}" not in text
    includes = re.findall(r'^\.include "(.*)"$', text, re.MULTILINE)
    cells = [carry.DRIVER, "sip_inc_1", "sip_incb_1"]
    assert includes == [str(netlists.resolve() / f"{cell}.spice") for cell in cells]


@pytest.mark.parametrize("name", carry.CHAINS)
def test_committed_bench_names_no_folder_of_this_machine(name):
    text = (BENCHES / f"carry_{name}.sp").read_text()
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            assert line.startswith('.include "{extracted}/')
    assert not re.search(r"/(work|opt|root|home|tmp)/", text)
    # the driver writes the models, the temperature and the supply
    assert not re.search(r"^(\.lib|\.temp|\.param|vsupply)", text, re.MULTILINE | re.IGNORECASE)


# the wiring check of the driver

def bench_copy(tmp_path, name, old, new):
    text = (BENCHES / f"carry_{name}.sp").read_text()
    assert old in text
    (tmp_path / f"carry_{name}.sp").write_text(text.replace(old, new, 1))
    return tmp_path


def test_a_bit_with_a_low_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "inc16", "x7 vpwr c7 ", "x7 0 c7 ")
    with pytest.raises(carry.CarryError, match=r"x7 \(sip_incb_1\) has A on 0, not vpwr"):
        carry.deck("inc16", TT, benches, netlists)


def test_two_sip_inc_1_in_a_row_fail(tmp_path, netlists):
    line = "x5 vpwr c5 s5 c6 vpwr 0 vpwr 0 "
    benches = bench_copy(tmp_path, "inc16", line + "sip_incb_1", line + "sip_inc_1")
    with pytest.raises(carry.CarryError, match="x5 is a sip_inc_1 where the inc16 bench has sip_incb_1"):
        carry.deck("inc16", TT, benches, netlists)


def test_a_missing_sum_load_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "ha16", "cs9 s9 0 2f\n", "")
    with pytest.raises(carry.CarryError, match="s9 of x9 has no capacitor, not one of 2 fF to 0"):
        carry.deck("ha16", TT, benches, netlists)


def test_a_sum_load_of_20_ff_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "ha16", "cs9 s9 0 2f", "cs9 s9 0 20f")
    with pytest.raises(carry.CarryError, match="s9 of x9 has cs9 to 0 of 20 fF"):
        carry.deck("ha16", TT, benches, netlists)


def test_a_load_on_a_carry_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "inc16", "cs9 s9 0 2f\n", "cs9 s9 0 2f\ncc10 c10 0 2f\n")
    with pytest.raises(carry.CarryError, match="cc10 on c10 is no load of the inc16 bench"):
        carry.deck("inc16", TT, benches, netlists)


def test_a_broken_chain_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "ha16", " c11 s10 ", " c40 s10 ")
    with pytest.raises(carry.CarryError, match="breaks at c40"):
        carry.deck("ha16", TT, benches, netlists)


def test_a_waveform_of_another_net_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "inc16", "v(in) v(c16)", "v(in) v(c15)")
    with pytest.raises(carry.CarryError, match=r"writes carry.txt v\(in\) v\(c15\), not carry.txt v\(in\) v\(c16\)"):
        carry.deck("inc16", TT, benches, netlists)


# the command

# round junction figures, so that no junction bench runs
RATES = {model: {"area": 1.0, "perimeter": 0.04} for model in effort.MODELS}


@pytest.fixture
def extracted(tmp_path, monkeypatch, netlists):
    monkeypatch.setattr(effort, "junction", lambda corner, folder: RATES)
    folder = tmp_path / "extracted"
    folder.mkdir()
    for path in netlists.glob("*.spice"):
        shutil.copy(path, folder)
    return folder


def command(extracted, corners=(TT,)):
    return carry.run(list(corners), BENCHES, extracted, extracted.parent / "work", 2, CALIBRATION)


def test_missing_netlist_fails_with_the_command_that_writes_it(extracted, monkeypatch, capsys):
    (extracted / "sky130_fd_sc_hd__buf_1.spice").unlink()
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: pytest.fail("ngspice ran"))
    arguments = [
        "carry", "--benches", str(BENCHES), "--extracted", str(extracted), "--work", str(extracted.parent),
        "--calibration", str(CALIBRATION),
    ]
    assert cli.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "no extracted netlist" in printed and "sky130_fd_sc_hd__buf_1.spice" in printed
    assert "signoff extract signoff/sipitch.toml sky130_fd_sc_hd__buf_1 --out build/carry/extract" in printed


def writes(waveforms):
    """an ngspice.run that writes INPUT and the given carry of each chain as carry.txt, scaled from 1.8 V"""
    def fake(deck, folder, name="deck", init=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        scale = kit.corner(folder.parent.name)[2] / 1.8
        times, inputs = sampled(INPUT)
        _, output = sampled(waveforms[folder.name])
        rows = zip(times, [value * scale for value in inputs], [value * scale for value in output])
        (folder / "carry.txt").write_text("".join(f"{t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in rows))
        return "Note: Simulation executed from .control section\n"
    return fake


def test_table_of_two_chains_with_known_delays(extracted, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", writes({
        "inc16": ramp(4.5e-9, 17.5e-9),
        "ha16": ramp(2.5e-9, 18.0e-9),
    }))
    assert command(extracted, kit.CORNERS) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    predicted = carry.predictions(kit.CORNERS, extracted, CALIBRATION, extracted.parent / "work")
    # inc16 4.0 and 2.5 ns, ha16 2.0 and 3.0 ns
    assert ["inc16", TT, "rise", "4000.0", f"{predicted[('inc16', TT, 'rise')]:.1f}", "2.00", "1.60"] in rows
    assert ["inc16", SS, "fall", "2500.0", f"{predicted[('inc16', SS, 'fall')]:.1f}", "0.83", "1.60"] in rows
    assert ["ha16", SS, "rise", "2000.0", f"{predicted[('ha16', SS, 'rise')]:.1f}", "1.00", "1.50"] in rows


def test_a_carry_that_never_arrives_fails_the_command(extracted, monkeypatch, capsys):
    flat = [(0, 0.0), (30e-9, 0.0)]
    monkeypatch.setattr(ngspice, "run", writes({"inc16": flat, "ha16": ramp(2.5e-9, 18.0e-9)}))
    assert command(extracted) == 1
    printed = capsys.readouterr().out
    assert ["inc16", TT, "rise", "failed"] in [line.split() for line in printed.splitlines()]
    assert f"sipitch carry: inc16 at {TT}: the carry never arrives at the last output" in printed


def test_a_failed_simulation_fails_the_command(extracted, monkeypatch, capsys):
    def failing(deck, folder, name="deck", init=None):
        raise ngspice.SimulationError("carry.out: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(ngspice, "run", failing)
    assert command(extracted) == 1
    printed = capsys.readouterr().out
    assert f"inc16 at {TT}: carry.out: doAnalyses: TRAN:  Timestep too small" in printed
    assert f"ha16 at {TT}: carry.out" in printed


def test_a_waveform_of_an_earlier_run_is_not_read(extracted, monkeypatch, capsys):
    folder = extracted.parent / "work" / TT / "ha16"
    folder.mkdir(parents=True)
    times, inputs = sampled(INPUT)
    _, output = sampled(ramp(2.5e-9, 18.0e-9))
    rows = zip(times, inputs, output)
    (folder / "carry.txt").write_text("".join(f"{t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in rows))
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "Note: Simulation executed from .control section\n")
    assert command(extracted) == 1
    assert "no waveform" in capsys.readouterr().out


# the prediction against a hand calculation

# rp is not twice rn, so that a NAND2 pulls down and up at different rates
CONSTANTS = {"cg": 2.0, "rn": 2.5, "rp": 7.5}


def other(edge):
    return "fall" if edge == "rise" else "rise"


@pytest.fixture(scope="module")
def cells(netlists):
    return {path.stem: effort.load_netlist(path, path.stem) for path in netlists.glob("*.spice")}


def hand(cells):
    """ps of each stage by hand, for an edge of the stage's chain input and a load on its chain output

    Widths in um from the extracted netlists, with A high: R is rn or rp over the width of the
    on devices, and C is cg times the gate width on the net, the cell's own wiring and
    junctions there (from sipitch effort), and 2 fF on a sum output.
    """
    names = (carry.DRIVER, "sip_inc_1", "sip_incb_1", "sky130_fd_sc_hd__ha_1")
    buffer, inc, incb, half_adder = (cells[name] for name in names)

    def own(netlist, net):
        return effort.output_capacitance(netlist, net, RATES)

    def buf_1(edge, load):
        # two inverters of 0.52 and 0.79 um
        first = (2.5 / 0.52 if edge == "rise" else 7.5 / 0.79) * (2.0 * 1.31 + own(buffer, "a_27_47"))
        second = (7.5 / 0.79 if edge == "rise" else 2.5 / 0.52) * (load + own(buffer, "X"))
        return first + second

    def sip_inc_1(edge, load):
        # the NAND2 of A and CI, 0.42 um, into the OAI21's CO_N gates (0.84 um)
        resistance = 2 * 2.5 / 0.42 if edge == "rise" else 7.5 / 0.42
        return resistance * (2.0 * 0.84 + own(inc, "CO_N") + load)

    def sip_incb_1(edge, load):
        # the NAND2 into the OAI21 (0.84 um), S into the NOR2 (0.84 um) and 2 fF, then the NOR2;
        # on a rising CI_N the NOR2 pulls CO down at once, but the branch through S is slower
        nand = (2 * 2.5 / 0.42 if edge == "rise" else 7.5 / 0.42) * (2.0 * 0.84 + own(incb, "nand"))
        oai = (7.5 / 0.42 if edge == "rise" else 2 * 2.5 / 0.42) * (2.0 * 0.84 + own(incb, "S") + 2.0)
        nor = (2.5 / 0.84 if edge == "rise" else 2 * 7.5 / 0.42) * (own(incb, "CO") + load)
        return nand + oai + nor

    def ha_1(edge, load):
        # the NAND2 of A and B into the gates on a_250_199 (2.49 um), then the 0.65/1.0 um inverter
        nand = (2 * 2.5 / 0.42 if edge == "rise" else 7.5 / 0.42) * (2.0 * 2.49 + own(half_adder, "a_250_199"))
        return nand + (7.5 / 1.0 if edge == "rise" else 2.5 / 0.65) * (own(half_adder, "COUT") + load)

    chain_inputs = {
        "sip_inc_1": 2.0 * 1.68 + effort.wiring_capacitance(inc, "CI"),
        "sip_incb_1": 2.0 * 2.52 + effort.wiring_capacitance(incb, "CI_N"),
        "sky130_fd_sc_hd__ha_1": 2.0 * 1.68 + effort.wiring_capacitance(half_adder, "B"),
    }
    return buf_1, sip_inc_1, sip_incb_1, ha_1, chain_inputs


@pytest.mark.parametrize("edge", carry.EDGES)
def test_prediction_of_the_incrementer_chain_by_hand(edge, cells):
    buf_1, sip_inc_1, sip_incb_1, _, chain_inputs = hand(cells)
    # each cell inverts, so every sip_inc_1 sees the input's edge and every sip_incb_1 the other
    expected = buf_1(edge, chain_inputs["sip_inc_1"]) + 8 * (
        sip_inc_1(edge, chain_inputs["sip_incb_1"]) + sip_incb_1(other(edge), chain_inputs["sip_inc_1"])
    )
    loaded = {name: carry.with_loads(netlist) for name, netlist in cells.items()}
    predicted = carry.prediction(carry.chain_cells("inc16"), loaded, edge, CONSTANTS, RATES)
    assert predicted == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("edge", carry.EDGES)
def test_prediction_of_the_ha_1_chain_by_hand(edge, cells):
    buf_1, _, _, ha_1, chain_inputs = hand(cells)
    load = chain_inputs["sky130_fd_sc_hd__ha_1"]
    loaded = {name: carry.with_loads(netlist) for name, netlist in cells.items()}
    predicted = carry.prediction(carry.chain_cells("ha16"), loaded, edge, CONSTANTS, RATES)
    assert predicted == pytest.approx(buf_1(edge, load) + 16 * ha_1(edge, load), rel=1e-9)


def test_each_bit_differs_by_edge_in_the_hand_calculation(cells):
    # so that an edge taken the wrong way at any bit fails the two tests above; the two
    # inverters of buf_1 nearly balance, so it is left out
    _, sip_inc_1, sip_incb_1, ha_1, chain_inputs = hand(cells)
    stages = ((sip_inc_1, "sip_incb_1"), (sip_incb_1, "sip_inc_1"), (ha_1, "sky130_fd_sc_hd__ha_1"))
    for stage, following in stages:
        load = chain_inputs[following]
        assert abs(stage("rise", load) / stage("fall", load) - 1) > 0.1


# one real slice

def test_two_bits_of_the_incrementer_at_tt(tmp_path, netlists):
    text = carry.assemble((CASES / "slice_inc2.sp").read_text(), TT, netlists)
    found = carry.simulate(text, TT, tmp_path / "run")
    # the cases hold the layouts on which the hand run gave these
    assert found["rise"] == pytest.approx(657.6, rel=0.01)
    assert found["fall"] == pytest.approx(405.9, rel=0.01)
