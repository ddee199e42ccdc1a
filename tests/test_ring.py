import re
import shutil
from pathlib import Path

import pytest

from sipitch import calibrate, cli, effort, kit, ngspice, ring

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "ring"
FIXTURES = Path(__file__).parent / "fixtures" / "ring"
CALIBRATION = Path(__file__).parent / "cases" / "calibrate" / "calibration.json"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """the extracted sip_maj3i_1 of tests/cases and the kit's two cells of tests/fixtures in one folder"""
    folder = tmp_path_factory.mktemp("extracted")
    for path in [*CASES.glob("*.spice"), *FIXTURES.glob("*.spice")]:
        shutil.copy(path, folder)
    return folder


# synthetic waveforms

def trapezoid(period, count, step, high=1.8):
    """a ring node: low for 40% of each period, high for 40%, with edges of 10% between"""
    times, values = [], []
    for index in range(round(count * period / step) + 1):
        time = index * step
        phase = (time % period) / period
        if phase < 0.4:
            value = 0.0
        elif phase < 0.5:
            value = high * (phase - 0.4) / 0.1
        elif phase < 0.9:
            value = high
        else:
            value = high * (1.0 - phase) / 0.1
        times.append(time)
        values.append(value)
    return times, values


def test_period_of_a_known_waveform():
    times, values = trapezoid(8.2e-9, 9, 10e-12)
    assert calibrate.ring_period(times, values, 0.9) == pytest.approx(8.2e-9, rel=1e-6)


def test_flat_waveform_fails():
    times = [index * 10e-12 for index in range(10000)]
    with pytest.raises(calibrate.CalibrationError, match="did not oscillate"):
        calibrate.ring_period(times, [0.0] * len(times), 0.9)


def test_waveform_that_stops_fails():
    times, values = trapezoid(8.2e-9, 12, 10e-12)
    # three periods, then held at the last value
    cut = round(3 * 8.2e-9 / 10e-12)
    values = values[:cut] + [values[cut]] * (len(values) - cut)
    with pytest.raises(calibrate.CalibrationError, match="did not oscillate"):
        calibrate.ring_period(times, values, 0.9)


# decks

def instances(text, cell, netlists):
    """the nets of each instance of cell, by port, from the cell's .subckt line in the cases"""
    subckt = re.search(rf"^\.subckt {cell} (.*)$", (netlists / f"{cell}.spice").read_text(), re.MULTILINE)
    ports = subckt.group(1).split()
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == cell:
            assert len(words) == len(ports) + 2, line
            found.append(dict(zip(ports, words[1:-1])))
    return found


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_sip_maj3i_1_deck_has_31_stages_with_a_high_and_b_low(corner, netlists):
    text = ring.deck("sip_maj3i_1", corner, BENCHES, netlists)
    stages = instances(text, "sip_maj3i_1", netlists)
    assert len(stages) == 31
    assert all(nets["A"] == "vpwr" and nets["B"] == "0" for nets in stages)
    assert all(nets["VPWR"] == nets["VPB"] == "vpwr" and nets["VGND"] == nets["VNB"] == "0" for nets in stages)
    # each stage takes CI from the one before, round the loop
    assert sorted(nets["CI"] for nets in stages) == sorted(nets["CO_N"] for nets in stages)
    assert len({nets["CI"] for nets in stages}) == 31


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_kit_deck_has_31_stages_of_maj3_1_with_a_high_and_b_low_then_inv_1(corner, netlists):
    text = ring.deck("maj3_1_inv_1", corner, BENCHES, netlists)
    majority = instances(text, "sky130_fd_sc_hd__maj3_1", netlists)
    inverters = instances(text, "sky130_fd_sc_hd__inv_1", netlists)
    assert len(majority) == len(inverters) == 31
    assert all(nets["A"] == "vpwr" and nets["B"] == "0" for nets in majority)
    assert sorted(nets["X"] for nets in majority) == sorted(nets["A"] for nets in inverters)
    assert sorted(nets["Y"] for nets in inverters) == sorted(nets["C"] for nets in majority)
    assert len({nets["C"] for nets in majority}) == 31


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_deck_front_and_includes(corner, netlists):
    process, temp, vdd = kit.corner(corner)
    text = ring.deck("maj3_1_inv_1", corner, BENCHES, netlists)
    lines = text.splitlines()
    assert lines[0] == (BENCHES / "ring_maj3_1_inv_1.sp").read_text().splitlines()[0]
    assert lines[1:4] == [f'.lib "{kit.spice_models()}" {process}', f".temp {temp}", f"vsupply vpwr 0 {vdd}"]
    assert "{extracted}" not in text
    includes = re.findall(r'^\.include "(.*)"$', text, re.MULTILINE)
    assert includes == [str(netlists.resolve() / f"{cell}.spice") for cell in ring.RINGS["maj3_1_inv_1"]]


@pytest.mark.parametrize("name", ring.RINGS)
def test_committed_bench_names_no_folder_of_this_machine(name):
    text = (BENCHES / f"ring_{name}.sp").read_text()
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            assert line.startswith('.include "{extracted}/')
    assert not re.search(r"/(work|opt|root|home|tmp)/", text)
    # the driver writes the models, the temperature and the supply
    assert not re.search(r"^(\.lib|\.temp|v)", text, re.MULTILINE | re.IGNORECASE)


# the wiring check of the driver

def bench_copy(tmp_path, name, old, new):
    text = (BENCHES / f"ring_{name}.sp").read_text()
    assert old in text
    (tmp_path / f"ring_{name}.sp").write_text(text.replace(old, new, 1))
    return tmp_path


def test_a_stage_with_b_high_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "sip_maj3i_1", "x7 vpwr 0 ", "x7 vpwr vpwr ")
    with pytest.raises(ring.RingError, match="x7 .* B on vpwr, not 0"):
        ring.deck("sip_maj3i_1", TT, benches, netlists)


def test_a_missing_stage_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "maj3_1_inv_1", "xi12 m12 0 0 vpwr vpwr n13 sky130_fd_sc_hd__inv_1\n", "")
    with pytest.raises(ring.RingError, match="61 instances"):
        ring.deck("maj3_1_inv_1", TT, benches, netlists)


def test_a_broken_loop_fails(tmp_path, netlists):
    benches = bench_copy(tmp_path, "sip_maj3i_1", " n20 n21 ", " n20 n40 ")
    with pytest.raises(ring.RingError, match="breaks at n40"):
        ring.deck("sip_maj3i_1", TT, benches, netlists)


def test_a_netlist_with_other_port_order_fails(tmp_path, netlists):
    for path in netlists.glob("*.spice"):
        shutil.copy(path, tmp_path)
    netlist = tmp_path / "sip_maj3i_1.spice"
    netlist.write_text(netlist.read_text().replace(".subckt sip_maj3i_1 A B CI", ".subckt sip_maj3i_1 B A CI"))
    with pytest.raises(ring.RingError, match="A on 0, not vpwr"):
        ring.deck("sip_maj3i_1", TT, BENCHES, tmp_path)


def test_an_include_of_another_file_fails(tmp_path, netlists):
    benches = bench_copy(
        tmp_path, "sip_maj3i_1", '.include "{extracted}/sip_maj3i_1.spice"\n',
        '.include "{extracted}/sip_maj3i_1.spice"\n.include "models.spice"\n',
    )
    with pytest.raises(ring.RingError, match='includes .*"models.spice"'):
        ring.deck("sip_maj3i_1", TT, benches, netlists)


def test_a_garbled_netlist_fails_with_its_path(tmp_path, netlists):
    for path in netlists.glob("*.spice"):
        shutil.copy(path, tmp_path)
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n")
    with pytest.raises(ring.RingError, match="sky130_fd_sc_hd__inv_1.spice: no complete .subckt"):
        ring.deck("maj3_1_inv_1", TT, BENCHES, tmp_path)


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
    return ring.run(list(corners), BENCHES, extracted, extracted.parent / "work", 2, CALIBRATION)


def test_missing_netlist_fails_with_the_command_that_writes_it(extracted, monkeypatch, capsys):
    (extracted / "sky130_fd_sc_hd__inv_1.spice").unlink()
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: pytest.fail("ngspice ran"))
    arguments = [
        "ring", "--benches", str(BENCHES), "--extracted", str(extracted), "--work", str(extracted.parent),
        "--calibration", str(CALIBRATION),
    ]
    assert cli.main(arguments) == 1
    printed = capsys.readouterr().out
    assert "no extracted netlist" in printed and "sky130_fd_sc_hd__inv_1.spice" in printed
    assert "signoff extract signoff/sipitch.toml sky130_fd_sc_hd__inv_1" in printed


def writes(waveforms):
    """an ngspice.run that writes the given waveform of each ring as ring.txt"""
    def fake(deck, folder, name="deck", init=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        times, values = waveforms[folder.name]
        (folder / "ring.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
        return "Note: Simulation executed from .control section\n"
    return fake


def test_table_of_two_rings_with_known_periods(extracted, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", writes({
        "sip_maj3i_1": trapezoid(8.2e-9, 9, 10e-12),
        "maj3_1_inv_1": trapezoid(16.4e-9, 9, 10e-12),
    }))
    assert command(extracted, kit.CORNERS) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    predicted = ring.predictions(kit.CORNERS, extracted, CALIBRATION, extracted.parent / "work")
    assert ["sip_maj3i_1", TT, "8200.0", "132.3", "1.00", f"{predicted[('sip_maj3i_1', TT)]:.1f}"] in rows
    assert ["maj3_1_inv_1", SS, "16400.0", "264.5", "2.00", f"{predicted[('maj3_1_inv_1', SS)]:.1f}"] in rows


def test_missing_calibration_fails_the_command(extracted, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: pytest.fail("ngspice ran"))
    assert ring.run([TT], BENCHES, extracted, extracted.parent / "work", 2, extracted / "none.json") == 1
    assert "no calibration file" in capsys.readouterr().out


# the prediction against a hand calculation

def test_prediction_of_the_sip_ring_by_hand(netlists):
    constants = {"cg": 2.0, "rn": 2.5, "rp": 5.0}
    netlist = effort.load_netlist(netlists / "sip_maj3i_1.spice", "sip_maj3i_1")
    # the landed cell: 0.42 um nFETs and 0.63 um pFETs, two high on the CI path with A high and B low
    falling = 2 * 2.5 / 0.42
    rising = 2 * 5.0 / 0.63
    # the next stage's CI gate and input wiring, and the cell's own wiring and junctions on CO_N
    load = 2.0 * (0.42 + 0.63) + effort.wiring_capacitance(netlist, "CI")
    load += effort.output_capacitance(netlist, "CO_N", RATES)
    predicted = ring.prediction("sip_maj3i_1", {"sip_maj3i_1": netlist}, constants, RATES)
    assert predicted == pytest.approx((falling + rising) / 2 * load)


def test_prediction_of_the_kit_ring_adds_both_cells(netlists):
    constants = {"cg": 2.0, "rn": 2.5, "rp": 5.0}
    loaded = {
        name: effort.load_netlist(netlists / f"{name}.spice", name)
        for name in ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__inv_1")
    }
    inverter = loaded["sky130_fd_sc_hd__inv_1"]
    # the inverter alone, each edge: 2.5/0.65 or 5/1.0 kOhm into the next maj3_1's C and its own Y
    majority = loaded["sky130_fd_sc_hd__maj3_1"]
    load = effort.input_capacitance(majority, "C", 2.0) + effort.wiring_capacitance(majority, "C")
    load += effort.output_capacitance(inverter, "Y", RATES)
    inverter_only = (2.5 / 0.65 + 5.0 / 1.0) / 2 * load
    predicted = ring.prediction("maj3_1_inv_1", loaded, constants, RATES)
    assert predicted > inverter_only
    assert predicted == pytest.approx(
        inverter_only + sum(
            effort.predict(
                majority, "C", "X", {"A": 1, "B": 0}, edge,
                effort.input_capacitance(inverter, "A", 2.0) + effort.wiring_capacitance(inverter, "A"),
                constants, RATES,
            )
            for edge in ("rise", "fall")
        ) / 2
    )


def test_a_ring_that_stops_fails_the_command(extracted, monkeypatch, capsys):
    times, values = trapezoid(8.2e-9, 12, 10e-12)
    cut = round(3 * 8.2e-9 / 10e-12)
    monkeypatch.setattr(ngspice, "run", writes({
        "sip_maj3i_1": (times, values[:cut] + [values[cut]] * (len(values) - cut)),
        "maj3_1_inv_1": trapezoid(16.4e-9, 9, 10e-12),
    }))
    assert command(extracted) == 1
    printed = capsys.readouterr().out
    assert f"sipitch ring: sip_maj3i_1 at {TT}: the ring did not oscillate within the run" in printed


def test_a_flat_ring_fails_the_command(extracted, monkeypatch, capsys):
    flat = ([index * 10e-12 for index in range(1000)], [0.0] * 1000)
    monkeypatch.setattr(ngspice, "run", writes({"sip_maj3i_1": trapezoid(8.2e-9, 9, 10e-12), "maj3_1_inv_1": flat}))
    assert command(extracted) == 1
    assert f"sipitch ring: maj3_1_inv_1 at {TT}: the ring did not oscillate" in capsys.readouterr().out


def test_a_failed_simulation_fails_the_command(extracted, monkeypatch, capsys):
    def failing(deck, folder, name="deck", init=None):
        raise ngspice.SimulationError("ring.out: doAnalyses: TRAN:  Timestep too small")
    monkeypatch.setattr(ngspice, "run", failing)
    assert command(extracted) == 1
    printed = capsys.readouterr().out
    assert f"sip_maj3i_1 at {TT}: ring.out: doAnalyses: TRAN:  Timestep too small" in printed
    assert f"maj3_1_inv_1 at {TT}: ring.out" in printed


def test_a_waveform_of_an_earlier_run_is_not_read(extracted, monkeypatch, capsys):
    folder = extracted.parent / "work" / TT / "sip_maj3i_1"
    folder.mkdir(parents=True)
    times, values = trapezoid(8.2e-9, 9, 10e-12)
    (folder / "ring.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
    monkeypatch.setattr(ngspice, "run", lambda *args, **kwargs: "Note: Simulation executed from .control section\n")
    assert command(extracted) == 1
    assert "no waveform" in capsys.readouterr().out


# one real ring

def test_sip_maj3i_1_ring_at_tt(tmp_path, netlists):
    # the committed 100 ns at 10 ps takes over a minute; 45 ns at 25 ps still holds the first
    # lap and four periods at tt, and moves the period by about 0.2%
    benches = bench_copy(tmp_path, "sip_maj3i_1", "tran 10p 100n 0 10p", "tran 25p 45n 0 25p")
    text = ring.deck("sip_maj3i_1", TT, benches, netlists)
    period = ring.simulate(text, TT, tmp_path / "run")
    # the cases hold the layout on which the hand run gave t_p = 133 ps
    assert period / 62 == pytest.approx(133.0, rel=0.01)
