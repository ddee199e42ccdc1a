import math
from pathlib import Path

import pytest

from sipitch import cli, datasheet, kit, liberty
from sipitch.library import CELLS
from sipitch.liberty import LibertyError

REPOSITORY = Path(__file__).parent.parent

MAJ3 = "sky130_fd_sc_hd__maj3_1"
INV = "sky130_fd_sc_hd__inv_1"

HEAD = [
    'library ("synthetic") {',
    '    time_unit : "1ns";',
    '    voltage_unit : "1V";',
    '    leakage_power_unit : "1nW";',
    '    capacitive_load_unit(1.0000000000, "pf");',
    '    lu_table_template ("del_1_7_7") {',
    '        variable_1 : "input_net_transition";',
    '        variable_2 : "total_output_net_capacitance";',
    "    }",
    '    power_lut_template ("power_outputs_1") {',
    '        variable_1 : "input_transition_time";',
    '        variable_2 : "total_output_net_capacitance";',
    "    }",
]

# the slew and the inverter's input capacitance sit at the centre of the maj3
# tables, and the load at the middle of the inverter's load index
MAJ3_SLEWS = (0.022474, 0.222474)
MAJ3_LOADS = (0.001, 0.003)
MAJ3_TABLES = {
    "cell_fall": [[0.010, 0.020], [0.030, 0.040]],
    "cell_rise": [[0.050, 0.060], [0.070, 0.080]],
    "fall_transition": [[0.02, 0.04], [0.06, 0.08]],
    "rise_transition": [[0.10, 0.12], [0.14, 0.16]],
    "fall_power": [[0.001, 0.002], [0.003, 0.004]],
    "rise_power": [[0.010, 0.012], [0.014, 0.016]],
}
INV_SLEWS = (0.01, 0.21)
INV_LOADS = (0.003, 0.007)
INV_TABLES = {
    "cell_rise": [[0.10, 0.30], [0.20, 0.40]],
    "cell_fall": [[0.01, 0.03], [0.06, 0.08]],
    "rise_transition": [[0.04, 0.08], [0.14, 0.18]],
    "fall_transition": [[0.02, 0.04], [0.07, 0.09]],
    "rise_power": [[0.020, 0.030], [0.040, 0.050]],
    "fall_power": [[-0.010, -0.006], [-0.004, 0.000]],
}


def kit_cell(name, inputs, output, function, related, sense, slews, loads, tables):
    lines = [f'    cell ("{name}") {{', "        area : 1.0;", "        cell_leakage_power : 0.001;"]
    for pin in inputs:
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', "            capacitance : 0.002;"]
        lines.append("        }")
    lines += [
        f'        pin ("{output}") {{',
        '            direction : "output";',
        f'            function : "{function}";',
        "            internal_power () {",
        f'                related_pin : "{related}";',
    ]
    for kind in ("rise_power", "fall_power"):
        lines += liberty.table(kind, "power_outputs_1", slews, loads, tables[kind], 16)
    lines += [
        "            }",
        "            timing () {",
        f'                related_pin : "{related}";',
        f'                timing_sense : "{sense}";',
    ]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        lines += liberty.table(kind, "del_1_7_7", slews, loads, tables[kind], 16)
    lines += ["            }", "        }", "    }"]
    return lines


def synthetic_kit(inv_function="(!A)", maj3_inputs=("A", "B", "C"), head=HEAD, inv_loads=INV_LOADS):
    lines = list(head)
    lines += kit_cell(
        MAJ3, maj3_inputs, "X", "(A&B) | (A&C) | (B&C)", "C", "positive_unate", MAJ3_SLEWS, MAJ3_LOADS, MAJ3_TABLES
    )
    lines += kit_cell(INV, ("A",), "Y", inv_function, "A", "negative_unate", INV_SLEWS, inv_loads, INV_TABLES)
    lines.append("}")
    return datasheet.kit_library("\n".join(lines), [MAJ3, INV], "synthetic.lib")


# interpolation

INDEX_1 = [0.0, 0.2, 0.5]
INDEX_2 = [0.0, 0.04, 0.1]
ROWS = [[1.0, 2.0, 4.0], [5.0, 8.0, 9.5], [6.0, 7.0, 13.0]]


@pytest.mark.parametrize("i, j", [(0, 0), (1, 1), (2, 1), (1, 2), (2, 2)])
def test_interpolate_on_the_grid_returns_the_entry(i, j):
    assert liberty.interpolate(INDEX_1, INDEX_2, ROWS, INDEX_1[i], INDEX_2[j]) == ROWS[i][j]


def test_interpolate_at_a_grid_centre_is_the_mean_of_its_corners():
    found = liberty.interpolate(INDEX_1, INDEX_2, ROWS, 0.35, 0.07)
    assert found == pytest.approx((8.0 + 9.5 + 7.0 + 13.0) / 4)


def test_interpolate_keeps_the_indices_apart():
    # a quarter along index_1 and three quarters along index_2:
    # 1 + 0.75 * (2 - 1) = 1.75 and 5 + 0.75 * (8 - 5) = 7.25, then 1.75 + 0.25 * (7.25 - 1.75)
    assert liberty.interpolate(INDEX_1, INDEX_2, ROWS, 0.05, 0.03) == pytest.approx(3.125)
    # the same point with the shares swapped gives 4.625
    assert liberty.interpolate(INDEX_1, INDEX_2, ROWS, 0.15, 0.01) == pytest.approx(4.625)


@pytest.mark.parametrize(
    "x, y, message",
    [(-0.01, 0.02, "outside index_1"), (0.6, 0.02, "outside index_1"), (0.1, 0.11, "outside index_2"),
     (math.nan, 0.02, "outside index_1")],
)
def test_interpolate_outside_the_index_fails(x, y, message):
    with pytest.raises(LibertyError, match=message):
        liberty.interpolate(INDEX_1, INDEX_2, ROWS, x, y)


def test_interpolate_rejects_a_garbled_table():
    with pytest.raises(LibertyError, match="increasing"):
        liberty.interpolate([0.0, 0.0, 0.5], INDEX_2, ROWS, 0.1, 0.02)
    with pytest.raises(LibertyError, match="3 by 3"):
        liberty.interpolate(INDEX_1, INDEX_2, ROWS[:2], 0.1, 0.02)


# cutting cells out of a large Liberty

CUT_TEXT = """library (x) {
    cell ("inv_12") {
        pin ("A") { direction : "input"; capacitance : 0.012; }
    }
    /* cell ("inv_1") in a comment { */
    cell ("inv_1") {
        /* a stray } in a comment */
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("Y") {
            function : "(!A)";
            timing () { related_pin : "A"; }
        }
    }
    cell ("inv_2") { area : 2; }
}
"""


def cut_cell(text, name):
    return liberty.parse("library (x) {\n" + datasheet.cut(text, name) + "\n}").one("cell", name)


def test_cut_takes_the_whole_cell_and_no_more():
    cell = cut_cell(CUT_TEXT, "inv_1")
    assert cell.one("pin", "A").attributes["capacitance"] == "0.001"
    assert cell.one("pin", "Y").one("timing").attributes["related_pin"] == "A"
    assert "inv_2" not in datasheet.cut(CUT_TEXT, "inv_1")


def test_cut_tells_a_name_from_its_prefix():
    assert cut_cell(CUT_TEXT, "inv_12").one("pin", "A").attributes["capacitance"] == "0.012"
    reversed_text = CUT_TEXT.replace('"inv_12"', '"inv_x"').replace('"inv_1"', '"inv_12"').replace('"inv_x"', '"inv_1"')
    assert cut_cell(reversed_text, "inv_1").one("pin", "A").attributes["capacitance"] == "0.012"


@pytest.mark.parametrize(
    "text, name, message",
    [(CUT_TEXT, "inv_4", "0 times"), (CUT_TEXT + CUT_TEXT, "inv_1", "2 times"),
     (CUT_TEXT[:CUT_TEXT.index("timing")], "inv_1", "not closed")],
)
def test_cut_fails_on_a_missing_doubled_or_open_cell(text, name, message):
    with pytest.raises(LibertyError, match=message):
        datasheet.cut(text, name)


# the kit path

def test_maj3_into_inv_composes_by_hand():
    kits = synthetic_kit()
    equivalent = datasheet.EQUIVALENTS["sip_maj3i_1"][0]
    datasheet.check_kit(kits, equivalent)
    stages = datasheet.kit_stages(kits, equivalent, "CI")

    # CO_N rises as X falls: 0.025 ns at the maj3 centre, then the inverter rises
    # from a 0.05 ns slew (a fifth along its slew index) in 0.22 ns
    delay, transition, energy, inside = datasheet.path(kits, stages, "rise")
    assert delay == pytest.approx(0.245)
    assert transition == pytest.approx(0.08)
    assert energy == pytest.approx(0.0025 + 0.029)
    # the net between the two cells is the inverter's 0.002 pF pin
    assert inside == pytest.approx(0.002)

    # CO_N falls as X rises: 0.065 ns, then 0.05 ns from a 0.13 ns slew
    delay, transition, energy, inside = datasheet.path(kits, stages, "fall")
    assert delay == pytest.approx(0.115)
    assert transition == pytest.approx(0.06)
    assert energy == pytest.approx(0.013 - 0.0044)


def test_a_side_load_on_the_net_between_stages_slows_the_first():
    kits = synthetic_kit()
    stages = datasheet.kit_stages(kits, datasheet.EQUIVALENTS["sip_maj3i_1"][0], "CI")
    # 0.001 pF beside the inverter's pin puts maj3 at the 0.003 pF end of its load index:
    # X falls in 0.030 ns with a 0.06 ns slew, then the inverter rises in 0.225 ns
    delay, transition, _, inside = datasheet.path(kits, stages, "rise", side=0.001)
    assert delay == pytest.approx(0.255)
    assert transition == pytest.approx(0.085)
    assert inside == pytest.approx(0.002)


def test_datasheet_needs_cells_or_the_adder_bit(capsys):
    with pytest.raises(SystemExit):
        cli.main(["datasheet"])
    assert "needs cells or --adder-bit" in capsys.readouterr().err


@pytest.mark.parametrize(
    "options, message",
    [({"inv_function": "(A)"}, "Y is \\(A\\), not !A"), ({"maj3_inputs": ("A", "B", "CI")}, "has inputs A, B, CI")],
)
def test_a_kit_cell_other_than_stated_fails(options, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.check_kit(synthetic_kit(**options), datasheet.EQUIVALENTS["sip_maj3i_1"][0])


def test_a_table_of_load_by_slew_fails():
    swapped = {
        'variable_1 : "input_net_transition";': 'variable_1 : "total_output_net_capacitance";',
        'variable_2 : "total_output_net_capacitance";': 'variable_2 : "input_net_transition";',
    }
    kits = synthetic_kit(head=[swapped.get(line.strip(), line.strip()) for line in HEAD])
    stages = datasheet.kit_stages(kits, datasheet.EQUIVALENTS["sip_maj3i_1"][0], "CI")
    with pytest.raises(LibertyError, match="del_1_7_7 is not of input slew by output load"):
        datasheet.path(kits, stages, "rise")


def test_a_load_beyond_the_table_fails():
    kits = synthetic_kit(inv_loads=(0.003, 0.004))
    stages = datasheet.kit_stages(kits, datasheet.EQUIVALENTS["sip_maj3i_1"][0], "CI")
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__inv_1 A -> Y cell_rise: 0.005 is outside index_2"):
        datasheet.path(kits, stages, "rise")


def test_a_library_without_units_fails():
    with pytest.raises(LibertyError, match="does not state a time unit of 1ns"):
        synthetic_kit(head=[line for line in HEAD if "time_unit" not in line])


def test_run_reports_a_missing_library(tmp_path, capsys):
    assert cli.main(["datasheet", "--lib-dir", str(tmp_path), "sip_prio_1"]) == 1
    assert capsys.readouterr().out.startswith("sipitch datasheet: no Liberty file")


# the real libraries

def test_kit_maj3_and_inv_delay_is_in_a_sane_band():
    corner = "tt_025C_1v80"
    ours = REPOSITORY / "lib" / f"sipitch__{corner}.lib"
    theirs = kit.pdk_root() / datasheet.KIT_LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"
    rows = datasheet.figures(
        "sip_maj3i_1",
        datasheet.sipitch_library(ours.read_text(), ours.name),
        datasheet.kit_library(theirs.read_text(), [MAJ3, INV], theirs.name),
        1.8,
    )
    found = {figure: (unit, kit_value) for figure, unit, _, kit_value in rows}
    assert found["CI -> CO_N cell_rise"][0] == "ps"
    assert 50 < found["CI -> CO_N cell_rise"][1] < 1000


# an exclusive or, which the kit states as two timing groups of opposite sense

XOR = "sky130_fd_sc_hd__xor2_1"
XOR_SLOWER = {
    "cell_rise": [[0.30, 0.50], [0.40, 0.60]],
    "cell_fall": [[0.01, 0.02], [0.03, 0.04]],
    "rise_transition": [[0.05, 0.07], [0.09, 0.11]],
    "fall_transition": [[0.50, 0.70], [0.90, 1.10]],
}


def xor_kit(second_sense="negative_unate"):
    lines = list(HEAD)
    cell = kit_cell(XOR, ("A", "B"), "X", "(A^B)", "A", "positive_unate", INV_SLEWS, INV_LOADS, INV_TABLES)
    # a second timing group from A, slower in cell_rise and fall_transition, faster in the others
    second = ["            timing () {", '                related_pin : "A";', f'                timing_sense : "{second_sense}";']
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        second += liberty.table(kind, "del_1_7_7", INV_SLEWS, INV_LOADS, XOR_SLOWER[kind], 16)
    second.append("            }")
    cell[-2:-2] = second
    lines += cell
    lines += kit_cell(INV, ("A",), "Y", "(!A)", "A", "negative_unate", INV_SLEWS, INV_LOADS, INV_TABLES)
    lines.append("}")
    return datasheet.kit_library("\n".join(lines), [XOR, INV], "synthetic.lib")


def test_an_exclusive_or_takes_the_slower_group_of_each_table():
    kits = xor_kit()
    xor = kits.cell(XOR)
    # at the centre of the grid (slew 0.11 ns, load 0.005 pF): cell_rise 0.25 against 0.45,
    # rise_transition 0.11 against 0.08, so the second group's delay and the first's transition
    delay, transition, _, _ = datasheet.path(kits, [(xor, "A", "X")], "rise", slew=0.11, load=0.005)
    assert delay == pytest.approx(0.45)
    assert transition == pytest.approx(0.11)
    # falling: cell_fall 0.045 against 0.025, fall_transition 0.055 against 0.8
    delay, transition, _, _ = datasheet.path(kits, [(xor, "A", "X")], "fall", slew=0.11, load=0.005)
    assert delay == pytest.approx(0.045)
    assert transition == pytest.approx(0.8)


def test_an_exclusive_or_after_another_stage_fails():
    # the inverter's output edge would depend on the sense through the exclusive or
    kits = xor_kit()
    stages = [(kits.cell(INV), "A", "Y"), (kits.cell(XOR), "A", "X")]
    with pytest.raises(LibertyError, match="edge through it is not known"):
        datasheet.path(kits, stages, "rise")


def test_two_timing_groups_of_one_sense_fail():
    kits = xor_kit(second_sense="positive_unate")
    with pytest.raises(LibertyError, match="2 timing groups from A to X"):
        datasheet.path(kits, [(kits.cell(XOR), "A", "X")], "rise")


def test_a_complemented_kit_output_is_checked_as_the_complement():
    inc = datasheet.EQUIVALENTS["sip_inc_1"]
    carry = next(equivalent for equivalent in inc if equivalent.output == "CO_N")
    assert carry.inverted
    datasheet.check_path("sip_inc_1", carry, "!(A&CI)", ["A", "CI"])
    with pytest.raises(datasheet.DatasheetError, match="does not compute the complement of"):
        datasheet.check_path("sip_inc_1", carry, "(A&CI)", ["A", "CI"])
    plain = datasheet.Equivalent("CO_N", carry.pins, carry.stages)
    with pytest.raises(datasheet.DatasheetError, match="does not compute !\\(A&CI\\)"):
        datasheet.check_path("sip_inc_1", plain, "!(A&CI)", ["A", "CI"])


@pytest.mark.parametrize("name", sorted(datasheet.EQUIVALENTS))
def test_every_kit_path_computes_its_cell(name):
    cell = CELLS[name]
    for equivalents in datasheet.comparisons(name):
        for equivalent in equivalents:
            datasheet.check_path(name, equivalent, cell.outputs[equivalent.output], list(cell.inputs))
