import json
import math
import tomllib
from pathlib import Path

import pytest

from sipitch import calibrate, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "calibrate"


# formulas of section 3 against the notes' first check question of that section:
# the delays match at CL = 150 fF, and bench 2 then gives t_pHL = 30 ps

def test_cg_from_bench1_by_hand():
    # 150 fF over the 128 + 64 um of gate of 8(16/8)
    assert calibrate.cg_from_bench1(150.0) == pytest.approx(150.0 / 192.0)
    assert calibrate.cg_from_bench1(150.0) == pytest.approx(0.78, abs=0.005)


def test_rn_and_rp_from_bench2_by_hand():
    cg = 150.0 / 192.0
    assert calibrate.bench2_load_ff(cg) == pytest.approx(300.0)
    # 30 ps over 300 fF is 0.1 kOhm, times the 32 um nfet of 4(16/8)
    assert calibrate.rn_from_bench2(30.0, cg) == pytest.approx(3.2)
    # 45 ps over 300 fF is 0.15 kOhm, times the 64 um pfet
    assert calibrate.rp_from_bench2(45.0, cg) == pytest.approx(9.6)


def test_equal_delays_give_rp_twice_rn():
    cg = 150.0 / 192.0
    assert calibrate.rp_from_bench2(30.0, cg) == pytest.approx(2 * calibrate.rn_from_bench2(30.0, cg))


def test_check_prediction_by_hand():
    # 4 kOhm um over 32 um, times 1 fF/um over 384 um: 48 ps; the pfet 12 kOhm um gives 144 ps
    assert calibrate.check_prediction(4.0, 12.0, 1.0) == pytest.approx({"tphl": 48.0, "tplh": 144.0})


def test_cg_from_charge_by_hand():
    # 192 fC into 192 um of gate at 1 V
    assert calibrate.cg_from_charge(192.0, 1.0) == pytest.approx(1.0)
    assert calibrate.cg_from_charge(192.0, 1.6) == pytest.approx(0.625)


@pytest.mark.parametrize(
    "measured, passes",
    [(125.0, True), (125.1, False), (75.0, True), (74.9, False), (100.0, True)],
)
def test_within_at_its_limits(measured, passes):
    assert calibrate.within(measured, 100.0) is passes


# bisection

def test_bisect_rising_and_falling():
    rising = calibrate.bisect(lambda x: x - 3.3, 0.0, 10.0, 20)
    falling = calibrate.bisect(lambda x: 3.3 - x, 0.0, 10.0, 20)
    for lo, hi in (rising, falling):
        assert lo <= 3.3 <= hi
        assert hi - lo == pytest.approx(10.0 / 2**20)


def test_bisect_evaluates_a_fixed_count():
    points = []
    calibrate.bisect(lambda x: points.append(x) or x - 1.0, 0.0, 10.0, 7)
    assert len(points) == 9


@pytest.mark.parametrize("f", [lambda x: x + 1.0, lambda x: -x - 1.0, lambda x: 0.0])
def test_bisect_without_a_crossing_fails(f):
    with pytest.raises(calibrate.CalibrationError, match="no crossing"):
        calibrate.bisect(f, 0.0, 10.0, 5)


def trace_of(f, lo, hi, steps):
    trace = []
    calibrate.bisect(lambda x: trace.append({"x": x, "f": f(x)}) or f(x), lo, hi, steps)
    return trace


def test_replay_accepts_its_own_trace():
    trace = trace_of(lambda x: x - 3.3, 0.0, 10.0, 6)
    assert calibrate.replay(trace, 0.0, 10.0, 6) == calibrate.bisect(lambda x: x - 3.3, 0.0, 10.0, 6)


def test_replay_refuses_a_wrong_turn():
    trace = trace_of(lambda x: x - 3.3, 0.0, 10.0, 6)
    trace[3]["x"] += 0.5
    with pytest.raises(calibrate.CalibrationError, match="needs"):
        calibrate.replay(trace, 0.0, 10.0, 6)


def test_replay_refuses_a_short_or_long_trace():
    trace = trace_of(lambda x: x - 3.3, 0.0, 10.0, 6)
    with pytest.raises(calibrate.CalibrationError, match="stopped before"):
        calibrate.replay(trace[:-1], 0.0, 10.0, 6)
    with pytest.raises(calibrate.CalibrationError, match="more than"):
        calibrate.replay(trace + [trace[-1]], 0.0, 10.0, 6)


def rc_deck(lo, hi, difference):
    lines = [
        "* rc bisection",
        "vin in 0 pwl 0 0 100p 0 110p 1",
        "r1 in a 1k",
        "cref a 0 100f",
        "r2 in b 1k",
        "cx b 0 10f",
        ".control",
        "set numdgt=12",
        *calibrate.bisection_control(
            "cx",
            lo,
            hi,
            10,
            "tran 1p 1n",
            [
                "meas tran da trig v(in) val=0.5 rise=1 targ v(a) val=0.5 rise=1",
                "meas tran db trig v(in) val=0.5 rise=1 targ v(b) val=0.5 rise=1",
            ],
            difference,
            extras=[("bisect_da", "da")],
        ),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


@pytest.mark.parametrize("difference", ["db - da", "da - db"])
def test_bisection_deck_finds_the_matching_capacitor(tmp_path, difference):
    output = ngspice.run(rc_deck(10e-15, 1000e-15, difference), tmp_path, "rc", init="set num_threads=1\n")
    trace = calibrate.bisection_trace(output, extras=["bisect_da"])
    assert len(trace) == 12
    lo, hi = calibrate.replay(trace, 10e-15, 1000e-15, 10)
    assert lo <= 100e-15 <= hi
    assert trace[-1]["da"] == pytest.approx(1e3 * 100e-15 * math.log(2), rel=0.02)


def test_bisection_deck_without_a_crossing_fails(tmp_path):
    output = ngspice.run(rc_deck(200e-15, 1000e-15, "db - da"), tmp_path, "rc", init="set num_threads=1\n")
    with pytest.raises(calibrate.CalibrationError, match="no crossing"):
        calibrate.replay(calibrate.bisection_trace(output, extras=["bisect_da"]), 200e-15, 1000e-15, 10)


# ring period

def square(period, count, start=0.0, step=None, swing=1.8):
    step = step or period / 97
    times, values = [], []
    t = start
    while t < start + count * period:
        phase = ((t - start) % period) / period
        times.append(t)
        values.append(swing * (0.5 + 0.5 * math.sin(2 * math.pi * phase)))
        t += step
    return times, values


def test_ring_period_of_a_known_waveform():
    times, values = square(2.3e-9, 9, step=0.013e-9)
    assert calibrate.ring_period(times, values, 0.9) == pytest.approx(2.3e-9, rel=1e-3)


def test_ring_that_stops_fails():
    times, values = square(2.3e-9, 9, step=0.013e-9)
    cut = len(times) // 3
    values = values[:cut] + [values[cut]] * (len(values) - cut)
    with pytest.raises(calibrate.CalibrationError, match="did not oscillate"):
        calibrate.ring_period(times, values, 0.9)


def test_flat_ring_fails():
    with pytest.raises(calibrate.CalibrationError, match="did not oscillate"):
        calibrate.ring_period([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.9)


@pytest.mark.parametrize("periods", [(2.0e-9, 2.1e-9), (2.1e-9, 2.0e-9)])
def test_ring_that_has_not_settled_fails(periods):
    first = square(periods[0], 4, step=0.01e-9)
    second = square(periods[1], 4, start=4 * periods[0], step=0.01e-9)
    with pytest.raises(calibrate.CalibrationError, match="differ"):
        calibrate.ring_period(first[0] + second[0], first[1] + second[1], 0.9)


# the kit's inv_1 as extracted

def test_drain_is_the_terminal_on_the_output_in_either_order():
    extracted = calibrate.parse_extracted((CASES / "inverter.spice").read_text())
    assert extracted.device(calibrate.NFET).junction("Y") == (0.17, 1.8)
    assert extracted.device(calibrate.PFET).junction("Y") == (0.27, 2.5)
    assert extracted.total_ff() == pytest.approx(0.1 + 0.2 + 0.0003 + 3.0)
    assert extracted.on_net_ff("Y") == pytest.approx(0.1 + 0.2)


@pytest.mark.parametrize(
    "change, message",
    [
        (("C1 Y VGND 0.2f", "C1 Y VGND 0.2q"), "not a capacitance"),
        (("C1 Y VGND 0.2f", "C1 Y VGND"), "unparsed line"),
        ((" ad=0.17", " ad=x"), "not a number"),
        ((" ad=0.17", ""), "lacks ad"),
        (("R", "R"), None),
        ((".ends", ""), "no complete"),
        ((".subckt inverter A VGND VNB VPB VPWR Y", ".subckt"), "without a name"),
        (("X1 VPWR A Y", "X1 Y A Y"), "no single terminal"),
        (("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"), "2 devices"),
    ],
)
def test_garbled_extraction_fails(change, message):
    text = (CASES / "inverter.spice").read_text().replace(*change)
    if message is None:
        text += "R0 Y A 1\n"
        message = "outside the .subckt"
    with pytest.raises(calibrate.CalibrationError, match=message):
        extracted = calibrate.parse_extracted(text)
        for model in (calibrate.NFET, calibrate.PFET):
            extracted.device(model).junction("Y")


def test_kit_inv_1_extracts_with_its_published_devices(tmp_path):
    layout, netlist = calibrate.extract_kit_cell(calibrate.KIT_CELL, tmp_path)
    figures = calibrate.kit_cell_figures(layout, netlist)
    # W and L are the control of the comparison in Lab 05 (Part 2)
    for kind in ("nfet", "pfet"):
        for key in ("w", "l", "drain_area", "drain_perimeter"):
            assert figures[kind][key] == pytest.approx(calibrate.PUBLISHED[kind][key])
    assert (figures["width_um"], figures["height_um"]) == pytest.approx((1.38, 2.72))
    assert not list(kit.kit_mag(calibrate.KIT_CELL).parent.glob("*.ext"))


# one simulated figure against the prediction from the measured constants

def test_check_inverter_against_prediction_at_tt(tmp_path):
    result = calibrate.fo4("tt_025C_1v80", tmp_path)
    check = result["checks"]["inverter"]
    measured, predicted = check["measured_ps"], check["predicted_ps"]
    assert check["within"]
    assert measured["tplh"] > 2 * measured["tphl"]

    # a factor of 2 or a swapped edge in the prediction is caught
    for edge in measured:
        assert not calibrate.within(measured[edge], 2 * predicted[edge])
        assert not calibrate.within(measured[edge], predicted[edge] / 2)
    assert not calibrate.within(measured["tphl"], predicted["tplh"])
    assert not calibrate.within(measured["tplh"], predicted["tphl"])

    charge = result["checks"]["charge"]
    assert charge["within"]
    assert not calibrate.within(2 * result["cg"], charge["cg"])
    assert not calibrate.within(result["cg"] / 2, charge["cg"])


# the constants file

def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_load_reads_the_constants(tmp_path):
    path = write(tmp_path / "c.json", {"corners": {"tt_025C_1v80": {"cg": 1.1, "rn": 4.0, "rp": 12.0}}})
    assert calibrate.load(path, "tt_025C_1v80") == {"cg": 1.1, "rn": 4.0, "rp": 12.0}


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no calibration file"),
        ("{", "no Cg, Rn and Rp"),
        ('{"corners": {}}', "no Cg, Rn and Rp"),
        ('{"corners": {"tt_025C_1v80": {"cg": 1.1, "rn": 4.0}}}', "no Cg, Rn and Rp"),
        ('{"corners": {"tt_025C_1v80": {"cg": "x", "rn": 4.0, "rp": 12.0}}}', "no Cg, Rn and Rp"),
        ('{"corners": {"tt_025C_1v80": {"cg": -1.1, "rn": 4.0, "rp": 12.0}}}', "positive"),
        ('{"corners": {"tt_025C_1v80": {"cg": NaN, "rn": 4.0, "rp": 12.0}}}', "positive"),
    ],
)
def test_missing_or_garbled_constants_fail(tmp_path, text, message):
    path = tmp_path / "c.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(calibrate.CalibrationError, match=message):
        calibrate.load(path, "tt_025C_1v80")


def test_corners_agree_with_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "sipitch.limits.toml").read_text())
    locked = {corner["name"]: (corner["process"], corner["temp"], corner["vdd"]) for corner in limits["corner"]}
    assert locked == {name: kit.corner(name) for name in kit.CORNERS}
    assert set(calibrate.RAMP_PS) == set(kit.CORNERS)


def test_unknown_corner_fails():
    with pytest.raises(RuntimeError, match="unknown corner"):
        kit.corner("nokit_tt")


def test_a_check_off_its_prediction_fails_the_run(tmp_path, monkeypatch, capsys):
    data = json.loads((CASES / "calibration.json").read_text())
    data["corners"]["ss_100C_1v60"]["checks"]["charge"]["within"] = False
    monkeypatch.setattr(calibrate, "calibrate", lambda corners, work, jobs: data)
    out = tmp_path / "calibration.json"
    assert calibrate.run(list(kit.CORNERS), out, tmp_path, 1) == 1
    assert "off by more than 25%: charge at ss_100C_1v60" in capsys.readouterr().out


def test_a_passing_run_writes_the_constants(tmp_path, monkeypatch, capsys):
    data = json.loads((CASES / "calibration.json").read_text())
    monkeypatch.setattr(calibrate, "calibrate", lambda corners, work, jobs: data)
    out = tmp_path / "calibration.json"
    assert calibrate.run(list(kit.CORNERS), out, tmp_path, 1) == 0
    printed = capsys.readouterr().out
    assert "cell area" in printed and "Rp / Rn" in printed
    assert calibrate.load(out, "ss_100C_1v60") == {key: data["corners"]["ss_100C_1v60"][key] for key in ("cg", "rn", "rp")}


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(calibrate.CalibrationError, match="cannot run magic"):
        calibrate.extract_kit_cell(calibrate.KIT_CELL, tmp_path)
