import shutil
from pathlib import Path

import pytest

from sipitch import chain
from sipitch.library import CELLS

CASES = Path(__file__).parent / "cases" / "chain"
REPOSITORY = Path(__file__).parent.parent


def results(case, pins=("CI", "CO_N")):
    return {result.pin: result for result in chain.check(CASES / f"{case}.mag", pins)}


def test_good_cell_passes():
    found = results("good")
    assert all(result.passed for result in found.values())

    # mcon centre x in mag units
    ci_in, ci_out = found["CI"].jogs
    assert (ci_in.height, ci_out.height) == (170, 374)
    assert ci_in.sites == ci_out.sites == ((77, 143),)
    assert ci_in.track == ci_out.track == 102
    co_in, co_out = found["CO_N"].jogs
    assert co_in.sites == co_out.sites == ((267, 293),)
    assert co_in.track is None


@pytest.mark.parametrize(
    "case, height",
    [
        ("in_top_short", "0.85"),
        ("in_bottom_short", "0.85"),
        ("out_top_short", "1.87"),
        ("out_bottom_short", "1.87"),
    ],
)
def test_li1_one_unit_short_fails(case, height):
    found = results(case)
    assert not found["CI"].passed
    assert found["CI"].reason == f"no mcon at {height} fits in the li1"
    assert found["CO_N"].passed


def test_pad_at_cell_edge_passes():
    found = results("edge_limit")
    assert found["CI"].passed and found["CO_N"].passed
    assert found["CI"].jogs[0].sites == ((29, 29),)
    assert found["CO_N"].jogs[0].sites == ((339, 339),)


def test_pad_past_cell_edge_fails():
    for result in results("edge_short").values():
        assert not result.passed
        assert "met1 pad leaves the cell" in result.reason
        assert all(jog.li1 and not jog.in_cell for jog in result.jogs)


def test_pad_abutting_met1_fails():
    for result in results("met1_abut").values():
        assert not result.passed
        assert "pad meets met1" in result.reason


def test_pad_one_unit_from_met1_passes():
    assert all(result.passed for result in results("met1_clear").values())


def test_pieces_touching_at_a_corner_fail():
    found = results("split")
    assert not found["CI"].passed
    assert found["CI"].reason == "no mcon at 1.87 fits in the li1"


def test_pieces_sharing_an_edge_pass():
    assert results("join")["CI"].passed


def test_missing_label_fails():
    found = results("no_label")
    assert not found["CI"].passed
    assert found["CI"].reason == "no label CI"
    assert found["CO_N"].passed


def test_label_on_other_layer_fails():
    found = results("good", pins=("VGND",))
    assert not found["VGND"].passed
    assert "not li1" in found["VGND"].reason


@pytest.mark.parametrize(
    "case, message",
    [
        ("rect_three", "expected 4 numbers, found 3"),
        ("magscale", "magscale 1 1"),
        ("section", "unknown section li2"),
        ("label_layer", "unknown layer lical"),
        ("cut_short", "no << end >>"),
    ],
)
def test_garbled_layout_raises(case, message):
    with pytest.raises(chain.LayoutError, match=message):
        chain.check(CASES / f"{case}.mag", ("CI",))


def test_missing_file_raises():
    with pytest.raises(chain.LayoutError, match="cannot read"):
        chain.check(CASES / "absent.mag", ("CI",))


def test_run_reports_each_pin(tmp_path, capsys):
    cell = tmp_path / "cells" / "sip_maj3i_1"
    cell.mkdir(parents=True)
    shutil.copy(CASES / "site_good.mag", cell / "sip_maj3i_1.mag")
    # the case has no B, so the run fails on B's site alone
    assert chain.run(["sip_maj3i_1"], tmp_path) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "pass sip_maj3i_1 CI: 0.85 at x 0.385..0.715 (track 0.51), "
        "1.87 at x 0.385..0.715 (track 0.51)",
        "pass sip_maj3i_1 CO_N: 0.85 at x 1.335..1.465 (no track), "
        "1.87 at x 1.335..1.465 (no track)",
        "pass site sip_maj3i_1 A: 0.85 at x 1.035..1.065 (no track)",
        "fail site sip_maj3i_1 B: no label B",
        "pass site sip_maj3i_1 CI: 0.85 at x 0.385..0.715 (track 0.51), "
        "1.87 at x 0.385..0.715 (track 0.51)",
        "pass site sip_maj3i_1 CO_N: 0.85 at x 1.335..1.465 (no track), 1.87 at x 1.335..1.465 (no track)",
    ]


# pin sites on the tracks outside the band

def sites(case, pins=("A",)):
    return {result.pin: result for result in chain.check_sites(CASES / f"{case}.mag", pins)}


def test_pin_with_a_site_at_0_85_passes():
    found = sites("site_good")["A"]
    assert found.passed
    assert [jog.height for jog in found.jogs] == [170]
    assert found.jogs[0].sites == ((207, 213),)


def test_pin_one_unit_short_of_a_site_fails():
    found = sites("site_short")["A"]
    assert not found.passed
    assert found.reason == "no mcon fits on the tracks at y = 0.51, 0.85, 1.87, 2.21 outside the band"


def test_pin_only_inside_the_band_fails():
    found = sites("site_band")["A"]
    assert not found.passed
    assert "outside the band" in found.reason


def test_missing_pin_fails_its_site():
    found = sites("site_good", ("A", "B"))
    assert found["A"].passed
    assert not found["B"].passed and found["B"].reason == "no label B"


# cells whose pins keep no site outside the band, until their redraw; each must still fail (none now)
SITE_MISSES = set()


def drawn():
    return sorted(name for name in CELLS if (REPOSITORY / "cells" / name / f"{name}.mag").is_file())


@pytest.mark.parametrize("name", drawn())
def test_every_signal_pin_of_a_drawn_cell_has_a_site(name):
    cell = CELLS[name]
    found = chain.check_sites(REPOSITORY / "cells" / name / f"{name}.mag", cell.inputs + tuple(cell.outputs))
    failed = {(name, result.pin) for result in found if not result.passed}
    listed = {miss for miss in SITE_MISSES if miss[0] == name}
    assert failed == listed


def test_run_fails_on_failing_pin(tmp_path, capsys):
    cell = tmp_path / "cells" / "sip_maj3i_1"
    cell.mkdir(parents=True)
    shutil.copy(CASES / "split.mag", cell / "sip_maj3i_1.mag")
    assert chain.run(["sip_maj3i_1"], tmp_path) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == (
        "fail sip_maj3i_1 CI: 0.85 at x 0.385..0.715 (track 0.51), "
        "no mcon at 1.87 fits in the li1"
    )
    assert lines[1].startswith("pass sip_maj3i_1 CO_N:")


def test_run_fails_on_missing_layout(tmp_path, capsys):
    assert chain.run(["sip_prio_1"], tmp_path) == 1
    assert capsys.readouterr().out.startswith("error sip_prio_1: cannot read")


def test_run_fails_on_unknown_cell(tmp_path, capsys):
    assert chain.run(["sip_nope_1"], tmp_path) == 1
    assert "unknown cell" in capsys.readouterr().out


@pytest.mark.parametrize("name", drawn())
def test_real_cell_passes(name):
    pins = CELLS[name].chain
    found = chain.check(REPOSITORY / "cells" / name / f"{name}.mag", pins)
    failed = [f"{result.pin}: {result.reason}" for result in found if not result.passed]
    assert not failed
