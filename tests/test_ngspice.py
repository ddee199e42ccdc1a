import math
from pathlib import Path

import pytest

from sipitch import ngspice

CASES = Path(__file__).parent / "cases" / "ngspice"

# decks without the kit's models need only the thread count
INIT = "set num_threads=1\n"


def simulate(case, folder):
    return ngspice.run((CASES / f"{case}.sp").read_text(), folder, case, init=INIT)


def test_rc_delay_against_hand_calculation(tmp_path):
    output = simulate("good", tmp_path)
    delay = ngspice.figures(output, ["delay"])["delay"]
    # 1 kOhm and 1 pF reach half the step after RC ln 2
    assert delay == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.01)
    assert (tmp_path / "good.out").read_text() == output
    assert (tmp_path / ".spiceinit").read_text() == INIT


def test_failed_measure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="out of interval"):
        simulate("meas_failed", tmp_path)


def test_timestep_too_small_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with status|Timestep too small"):
        simulate("timestep_too_small", tmp_path)


def test_aborted_run_with_status_zero_fails():
    output = "doAnalyses: TRAN:  Timestep too small; time = 7e-11\ntran simulation(s) aborted\nNote: Simulation executed from .control section\n"
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check(output)


def test_output_without_analysis_fails():
    with pytest.raises(ngspice.SimulationError, match="no analysis"):
        ngspice.check("Circuit: * empty\n")


def test_nonzero_status_fails():
    with pytest.raises(ngspice.SimulationError, match="status 1"):
        ngspice.check("Note: Simulation executed from .control section\n", returncode=1)


def test_figures_reads_meas_and_print_lines():
    output = "tphl                =  4.713320e-11 targ=  1.9e-10 trig=  1.5e-10\nconst.x = 2.5e-13\n"
    assert ngspice.figures(output, ["tphl", "const.x"]) == {"tphl": 4.71332e-11, "const.x": 2.5e-13}


@pytest.mark.parametrize(
    "output, message",
    [
        ("tplh = 1e-11\n", "printed no tphl"),
        ("tphl = 1e-11\ntphl = 2e-11\n", "2 times"),
        ("tphl = 4.7e-11x\n", "not a number"),
        ("tphl = nan\n", "not a number"),
        ("tphl = inf\n", "not a number"),
        ("tphl = 1e999\n", "not finite"),
        ("tphl = \n", "printed no tphl"),
    ],
)
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.figures(output, ["tphl"])


def test_series_reads_groups_in_order():
    output = "x = 1\nf = -2\nnoise = 7\nx = 3\nf = 4\n"
    assert ngspice.series(output, ["x", "f"]) == [{"x": 1.0, "f": -2.0}, {"x": 3.0, "f": 4.0}]


@pytest.mark.parametrize(
    "output, names, message",
    [
        ("x = 1\nf = 2\nx = 3\n", ["x", "f"], "incomplete"),
        ("f = 2\nx = 1\n", ["x", "f"], "out of order"),
        ("x = 1\nx = 2\nf = 3\n", ["x", "f"], "out of order"),
        ("x = 1\ng = 2\nf = 3\n", ["x", "f", "g"], "out of order"),
        ("x = 1\nf = two\n", ["x", "f"], "not a number"),
    ],
)
def test_broken_series_fails(output, names, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.series(output, names)


def test_waveform_reads_two_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-12  2.0e+00 \n")
    assert ngspice.waveform(path) == ([0.0, 1e-12], [1.0, 2.0])


@pytest.mark.parametrize(
    "text, message",
    [
        ("0 1\n1e-12\n", "expected 2 columns"),
        ("0 1\n1e-12 x\n", "not a number"),
        ("0 1\n", "fewer than two"),
        ("0 1\n0 2\n", "does not increase"),
    ],
)
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no waveform"):
        ngspice.waveform(tmp_path / "absent.txt")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="cannot run ngspice"):
        simulate("good", tmp_path)
