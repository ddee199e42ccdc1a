import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty, library
from .liberty import LibertyError

# the operating point, an entry of the slew index of both sipitch libraries
SLEW_NS = 0.122474
LOAD_PF = 0.005

KIT_LIBRARY = Path("libs.ref") / "sky130_fd_sc_hd" / "lib"

# internal energy is in pJ because the tables are in units of 1 V squared times 1 pF
UNITS = {
    "a time unit of 1ns": r'\btime_unit\s*:\s*"1ns"\s*;',
    "a voltage unit of 1V": r'\bvoltage_unit\s*:\s*"1V"\s*;',
    "a leakage unit of 1nW": r'\bleakage_power_unit\s*:\s*"1nW"\s*;',
    "a load unit of 1pF": r'\bcapacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?pf"?\s*\)\s*;',
}

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

TEMPLATE = re.compile(r'\b(?:lu_table_template|power_lut_template)\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{([^{}]*)\}')
VARIABLE = re.compile(r'\b(variable_[12])\s*:\s*"?(\w+)"?\s*;')

# braces inside comments and strings do not count
BRACES = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.DOTALL)

FLIP = {"rise": "fall", "fall": "rise"}

# from ns, pJ, nW, um2 and pF
SCALE = {"ps": 1000, "fJ": 1000, "pW": 1000, "um2": 1, "fF": 1000}
DECIMALS = {"ps": 1, "fJ": 2, "pW": 2, "um2": 3, "fF": 3}


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    output: str
    # the output function as the kit must state it
    function: str
    # the input that the previous stage drives
    driven: str = ""


@dataclass(frozen=True)
class Equivalent:
    output: str
    # each sipitch input and the first-stage kit input it drives
    pins: dict
    stages: tuple
    # the kit's output is the complement of the sipitch output, so that its fall
    # is set beside the sipitch rise and its rise beside the sipitch fall
    inverted: bool = False


EQUIVALENTS = {
    "sip_maj3i_1": (
        Equivalent(
            "CO_N",
            {"A": "A", "B": "B", "CI": "C"},
            (
                Stage("sky130_fd_sc_hd__maj3_1", "X", "(A&B) | (A&C) | (B&C)"),
                Stage("sky130_fd_sc_hd__inv_1", "Y", "!A", driven="A"),
            ),
        ),
    ),
    "sip_maj3i_2": (
        Equivalent(
            "CO_N",
            {"A": "A", "B": "B", "CI": "C"},
            (
                Stage("sky130_fd_sc_hd__maj3_2", "X", "(A&B) | (A&C) | (B&C)"),
                Stage("sky130_fd_sc_hd__inv_2", "Y", "!A", driven="A"),
            ),
        ),
    ),
    "sip_priob_1": (
        Equivalent("GRANT", {"REQ": "A", "KILL_IN_N": "B"}, (Stage("sky130_fd_sc_hd__and2_1", "X", "A&B"),)),
        Equivalent(
            "KILL_OUT", {"REQ": "A_N", "KILL_IN_N": "B"}, (Stage("sky130_fd_sc_hd__nand2b_1", "Y", "!(!A_N & B)"),)
        ),
    ),
    "sip_cbuf_2": (Equivalent("Y", {"A": "A"}, (Stage("sky130_fd_sc_hd__inv_2", "Y", "!A"),)),),
    "sip_cbuf_4": (Equivalent("Y", {"A": "A"}, (Stage("sky130_fd_sc_hd__inv_4", "Y", "!A"),)),),
    "sip_prio_1": (
        Equivalent("GRANT", {"REQ": "B_N", "KILL_IN": "A"}, (Stage("sky130_fd_sc_hd__nor2b_1", "Y", "!(A | !B_N)"),)),
        Equivalent("KILL_OUT_N", {"REQ": "A", "KILL_IN": "B"}, (Stage("sky130_fd_sc_hd__nor2_1", "Y", "!(A | B)"),)),
    ),
    # the half adder's COUT is the true carry, so each of its edges stands beside the opposite edge of CO_N
    "sip_inc_1": (
        Equivalent("S", {"A": "A", "CI": "B"}, (Stage("sky130_fd_sc_hd__ha_1", "SUM", "(A^B)"),)),
        Equivalent("CO_N", {"A": "A", "CI": "B"}, (Stage("sky130_fd_sc_hd__ha_1", "COUT", "(A&B)"),), inverted=True),
    ),
    "sip_incb_1": (
        Equivalent("S", {"A": "A", "CI_N": "B"}, (Stage("sky130_fd_sc_hd__xnor2_1", "Y", "!(A^B)"),)),
        Equivalent("CO", {"A": "B_N", "CI_N": "A"}, (Stage("sky130_fd_sc_hd__nor2b_1", "Y", "!(A | !B_N)"),)),
    ),
}

# the adder bit and the kit's full adder
BIT = ("sip_maj3i_1", "sip_sumi_1")
FULL_ADDER = "sky130_fd_sc_hd__fa_1"

# further sets of kit cells that do the same work, each printed in a table of its own
ALTERNATIVES = {
    "sip_inc_1": (
        (
            Equivalent("S", {"A": "A", "CI": "B"}, (Stage("sky130_fd_sc_hd__xor2_1", "X", "(A^B)"),)),
            Equivalent("CO_N", {"A": "A", "CI": "B"}, (Stage("sky130_fd_sc_hd__nand2_1", "Y", "!(A&B)"),)),
        ),
    ),
    # the half adder's SUM is the complement of S here, and it has no output for A & !CI_N
    "sip_incb_1": (
        (Equivalent("S", {"A": "A", "CI_N": "B"}, (Stage("sky130_fd_sc_hd__ha_1", "SUM", "(A^B)"),), inverted=True),),
    ),
}


def comparisons(name):
    """every set of kit equivalents of a cell, the nearest first"""
    return (EQUIVALENTS[name], *ALTERNATIVES.get(name, ()))


@dataclass
class Source:
    name: str
    cells: dict
    templates: dict

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.name} has no cell {name}")
        return self.cells[name]


# reading

def cut(text, name):
    """the text of one cell group, found by its name and closed by brace matching"""
    # the character before the match is checked here, because a leading \b makes
    # the search of the kit Liberty about fifteen times slower
    pattern = re.compile(r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{')
    starts = [
        match for match in pattern.finditer(text)
        if match.start() == 0 or not (text[match.start() - 1].isalnum() or text[match.start() - 1] == "_")
    ]
    if len(starts) != 1:
        raise LibertyError(f"cell {name} is there {len(starts)} times, not once")
    start = starts[0]
    depth = 0
    for match in BRACES.finditer(text, start.end() - 1):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():match.end()]
    raise LibertyError(f"cell {name} is not closed")


def templates(text):
    """(variable_1, variable_2) of every table template, by name, from the library head"""
    first = re.search(r"\bcell\s*\(", text)
    found = {}
    for match in TEMPLATE.finditer(text, 0, first.start() if first else len(text)):
        variables = dict(VARIABLE.findall(match.group(2)))
        found[match.group(1)] = (variables.get("variable_1"), variables.get("variable_2"))
    return found


def check_units(text, name):
    for unit, pattern in UNITS.items():
        if not re.search(pattern, text):
            raise LibertyError(f"{name} does not state {unit}")


def sipitch_library(text, name):
    check_units(text, name)
    try:
        tree = liberty.parse(text)
    except LibertyError as error:
        raise LibertyError(f"{name}: {error}") from None
    return Source(name, {cell.arguments[0]: cell for cell in tree.find("cell")}, templates(text))


def kit_library(text, cells, name):
    """the named cells, cut out of the kit Liberty, which is too large to parse whole"""
    check_units(text, name)
    try:
        parts = [cut(text, cell) for cell in cells]
        tree = liberty.parse("library (kit) {\n" + "\n".join(parts) + "\n}\n")
    except LibertyError as error:
        raise LibertyError(f"{name}: {error}") from None
    return Source(name, {cell.arguments[0]: cell for cell in tree.find("cell")}, templates(text))


def read_text(path, shown):
    if not path.is_file():
        raise LibertyError(f"no Liberty file {shown}")
    return path.read_text()


# figures

def attribute(group, name):
    try:
        return float(group.attributes[name])
    except (KeyError, ValueError):
        raise LibertyError(f"{group.kind} {' '.join(group.arguments)} has no number {name}") from None


def input_pins(cell):
    return [pin.arguments[0] for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]


def output_pin(cell, name):
    pin = cell.one("pin", name)
    if pin.attributes.get("direction") != "output":
        raise LibertyError(f"{cell.arguments[0]}: {name} is no output")
    return pin


def arc(cell, related, output):
    """the timing groups and the internal power group from one input to one output; the kit
    states a non-unate arc as two timing groups, one of each sense"""
    pin = output_pin(cell, output)
    timings = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related]
    powers = [group for group in pin.find("internal_power") if group.attributes.get("related_pin") == related]
    senses = sorted(group.attributes.get("timing_sense") for group in timings)
    if len(timings) != 1 and senses != ["negative_unate", "positive_unate"]:
        raise LibertyError(f"{cell.arguments[0]}: {len(timings)} timing groups from {related} to {output}")
    if len(powers) != 1:
        raise LibertyError(f"{cell.arguments[0]}: {len(powers)} internal_power groups from {related} to {output}")
    return timings, powers[0]


def lookup(source, group, kind, slew, load, where):
    try:
        table = group.one(kind)
        template = table.arguments[0] if table.arguments else None
        variables = source.templates.get(template)
        if variables is None or variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
            raise LibertyError(f"the template {template} is not of input slew by output load")
        return liberty.interpolate(*liberty.values(table), slew, load)
    except LibertyError as error:
        raise LibertyError(f"{source.name}: {where} {kind}: {error}") from None


def path(source, stages, edge, slew=SLEW_NS, load=LOAD_PF, side=0.0):
    """delay and final transition in ns, internal energy in pJ and the capacitance of the nets inside
    the path in pF, through a chain of (cell, input, output) stages for one edge of the last output;
    each stage drives the input pin of the next and side pF more. Where an arc has two senses (an
    exclusive or), the slower of the two gives the delay and the transition, as in the sipitch tables."""
    arcs = [arc(cell, related, output) for cell, related, output in stages]

    edges = []
    for number, (timings, _) in reversed(list(enumerate(arcs))):
        edges.insert(0, edge)
        if number == 0:
            # the first stage's input edge is never needed, so any sense will do
            break
        senses = [timing.attributes.get("timing_sense") for timing in timings]
        if senses == ["negative_unate"]:
            edge = FLIP[edge]
        elif senses != ["positive_unate"]:
            raise LibertyError(f"an arc of the path is {' and '.join(senses)}, so the edge through it is not known")

    delay = energy = inside = 0.0
    for number, ((timings, power), edge) in enumerate(zip(arcs, edges)):
        if number + 1 < len(stages):
            following, pin, _ = stages[number + 1]
            stage_load = attribute(following.one("pin", pin), "capacitance")
            inside += stage_load
            stage_load += side
        else:
            stage_load = load
        cell, related, output = stages[number]
        where = f"{cell.arguments[0]} {related} -> {output}"
        delay += max(lookup(source, timing, f"cell_{edge}", slew, stage_load, where) for timing in timings)
        energy += lookup(source, power, f"{edge}_power", slew, stage_load, where)
        slew = max(lookup(source, timing, f"{edge}_transition", slew, stage_load, where) for timing in timings)
    return delay, slew, energy, inside


def adder_bit(sipitch, kits, load=LOAD_PF):
    """(figure, unit, sipitch, kit) rows of sip_maj3i_1 with sip_sumi_1 beside the kit's fa_1, each
    output carrying load; CO_N also drives the sum cell's CO_N, and the carry reaches S_N through it"""
    carry, total = sipitch.cell(BIT[0]), sipitch.cell(BIT[1])
    full = kits.cell(FULL_ADDER)
    inside = attribute(total.one("pin", "CO_N"), "capacitance")
    rows = []
    # CO_N and S_N are the complements of COUT and SUM, so each edge stands beside the opposite one
    for label, ours_stages, theirs_stages, extra in (
        ("CI -> CO_N", [(carry, "CI", "CO_N")], [(full, "CIN", "COUT")], inside),
        ("CI -> S_N", [(carry, "CI", "CO_N"), (total, "CO_N", "S_N")], [(full, "CIN", "SUM")], 0.0),
    ):
        ours = {edge: path(sipitch, ours_stages, edge, load=load + extra, side=load) for edge in FLIP}
        theirs = {edge: path(kits, theirs_stages, FLIP[edge], load=load) for edge in FLIP}
        for figure, place in (("cell_{}", 0), ("{}_transition", 1)):
            for edge in FLIP:
                rows.append((f"{label} {figure.format(edge)}", "ps", ours[edge][place], theirs[edge][place]))
    energies = [
        ("carry arc rise plus fall energy", [(carry, "CI", "CO_N")], [(full, "CIN", "COUT")], load + inside),
        ("sum arc rise plus fall energy", [(total, "CO_N", "S_N")], [(full, "CIN", "SUM")], load),
    ]
    for figure, ours_stages, theirs_stages, ours_load in energies:
        ours = sum(path(sipitch, ours_stages, edge, load=ours_load)[2] for edge in FLIP)
        theirs = sum(path(kits, theirs_stages, edge, load=load)[2] for edge in FLIP)
        rows.append((figure, "fJ", ours, theirs))
    for key, figure, unit in (("cell_leakage_power", "leakage", "pW"), ("area", "area", "um2")):
        rows.append((figure, unit, attribute(carry, key) + attribute(total, key), attribute(full, key)))
    ours = sum(attribute(cell.one("pin", "CI"), "capacitance") for cell in (carry, total))
    rows.append(("CI capacitance", "fF", ours, attribute(full.one("pin", "CIN"), "capacitance")))
    return [(figure, unit, ours * SCALE[unit], theirs * SCALE[unit]) for figure, unit, ours, theirs in rows]


def adder_bit_report(corners, lib_dir, load=LOAD_PF):
    lines = [f"{BIT[0]} with {BIT[1]} beside {FULL_ADDER}, input slew {SLEW_NS:g} ns, {load:g} pF on each output"]
    for corner in list(dict.fromkeys(corners)):
        kit.corner(corner)
        ours = Path(lib_dir) / f"sipitch__{corner}.lib"
        theirs = KIT_LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"
        sipitch = sipitch_library(read_text(ours, ours), ours.name)
        kits = kit_library(read_text(kit.pdk_root() / theirs, f"PDK_ROOT/sky130A/{theirs}"), [FULL_ADDER], theirs.name)
        rows = adder_bit(sipitch, kits, load)
        labels = [f"{figure} ({unit})" for figure, unit, _, _ in rows]
        width = max(len(label) for label in labels)
        lines += ["", f"adder bit at {corner}", f"{'figure':<{width}}  {'sipitch':>10}  {'kit':>10}  {'ratio':>7}"]
        for label, (_, unit, mine, other) in zip(labels, rows):
            places = DECIMALS[unit]
            ratio = f"{mine / other:.3f}" if other else "none"
            lines.append(f"{label:<{width}}  {mine:>10.{places}f}  {other:>10.{places}f}  {ratio:>7}")
        total = sipitch.cell(BIT[1])
        lines += ["", f"{BIT[1]} alone at {corner}, each input edge"]
        for related in input_pins(total):
            delays = [path(sipitch, [(total, related, "S_N")], edge, load=load)[0] * SCALE["ps"] for edge in FLIP]
            lines.append(f"{related} -> S_N cell_rise and cell_fall (ps)  {delays[0]:.1f}  {delays[1]:.1f}")
    return lines


def kit_stages(source, equivalent, related):
    return [
        (source.cell(stage.cell), stage.driven or equivalent.pins[related], stage.output)
        for stage in equivalent.stages
    ]


def same_function(first, second, inputs):
    return all(
        library.evaluate(first, dict(zip(inputs, values))) == library.evaluate(second, dict(zip(inputs, values)))
        for values in itertools.product((0, 1), repeat=len(inputs))
    )


def check_kit(source, equivalent):
    """the kit cells have the pins and functions that the equivalent takes them to have"""
    for number, stage in enumerate(equivalent.stages):
        cell = source.cell(stage.cell)
        expected = library.parse(stage.function)
        inputs = sorted(library.names(expected))
        if sorted(input_pins(cell)) != inputs:
            raise DatasheetError(
                f"{source.name}: {stage.cell} has inputs {', '.join(sorted(input_pins(cell)))}, "
                f"not {', '.join(inputs)}"
            )
        driven = {stage.driven} if number else set(equivalent.pins.values())
        if not driven <= set(inputs):
            raise DatasheetError(f"{stage.cell} has no input {', '.join(sorted(driven - set(inputs)))}")
        stated = output_pin(cell, stage.output).attributes.get("function")
        if stated is None or not same_function(library.parse(stated), expected, inputs):
            raise DatasheetError(f"{source.name}: {stage.cell} {stage.output} is {stated}, not {stage.function}")


def check_path(name, equivalent, function, inputs):
    """the kit path, with its pin map, computes the sipitch output"""
    if sorted(equivalent.pins) != sorted(inputs):
        raise DatasheetError(f"{name} has inputs {', '.join(inputs)}, the kit path {', '.join(equivalent.pins)}")
    expected = library.parse(function)
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, values))
        signals = {equivalent.pins[pin]: value for pin, value in state.items()}
        for stage in equivalent.stages:
            if stage.driven:
                signals = {stage.driven: output}
            output = library.evaluate(library.parse(stage.function), signals)
        if (output != library.evaluate(expected, state)) != equivalent.inverted:
            what = f"the complement of {function}" if equivalent.inverted else function
            raise DatasheetError(f"the kit path for {name} {equivalent.output} does not compute {what}")


def figures(name, sipitch, kits, vdd, equivalents=None, load=LOAD_PF):
    """(figure, unit, sipitch, kit) rows of one cell at one corner, beside one set of kit equivalents"""
    equivalents = EQUIVALENTS[name] if equivalents is None else equivalents
    cell = sipitch.cell(name)
    inputs = input_pins(cell)
    rows = []
    for equivalent in equivalents:
        check_kit(kits, equivalent)
        function = output_pin(cell, equivalent.output).attributes.get("function")
        if function is None:
            raise LibertyError(f"{sipitch.name}: {name} {equivalent.output} has no function")
        check_path(name, equivalent, function, inputs)
        for related in inputs:
            ours = {edge: path(sipitch, [(cell, related, equivalent.output)], edge, load=load) for edge in FLIP}
            theirs = {
                edge: path(
                    kits, kit_stages(kits, equivalent, related), FLIP[edge] if equivalent.inverted else edge, load=load
                )
                for edge in FLIP
            }
            label = f"{related} -> {equivalent.output}"
            for figure, place in (("cell_{}", 0), ("{}_transition", 1)):
                for edge in FLIP:
                    rows.append((f"{label} {figure.format(edge)}", "ps", ours[edge][place], theirs[edge][place]))
            # the two edges share the load's C V^2 differently in the kit and here, so
            # only their sum compares; the kit's tables leave out the nets inside its path
            energies = [sum(result[edge][2] for edge in FLIP) + result["rise"][3] * vdd * vdd
                        for result in (ours, theirs)]
            rows.append((f"{label} rise plus fall energy", "fJ", *energies))

    used = list(dict.fromkeys(stage.cell for equivalent in equivalents for stage in equivalent.stages))
    for key, figure, unit in (("cell_leakage_power", "leakage", "pW"), ("area", "area", "um2")):
        rows.append((figure, unit, attribute(cell, key), sum(attribute(kits.cell(other), key) for other in used)))

    # an input that drives two kit cells meets the sum of their pin capacitances, and a kit pin
    # that serves two outputs (as both outputs of ha_1 do) counts once
    for pin in inputs:
        driven = dict.fromkeys((equivalent.stages[0].cell, equivalent.pins[pin]) for equivalent in equivalents)
        theirs = sum(attribute(kits.cell(other).one("pin", kit_pin), "capacitance") for other, kit_pin in driven)
        rows.append((f"{pin} capacitance", "fF", attribute(cell.one("pin", pin), "capacitance"), theirs))

    return [(figure, unit, ours * SCALE[unit], theirs * SCALE[unit]) for figure, unit, ours, theirs in rows]


def table(name, corner, rows, equivalents=None):
    equivalents = EQUIVALENTS[name] if equivalents is None else equivalents
    lines = [f"{name} at {corner}"]
    for equivalent in equivalents:
        cells = " into ".join(stage.cell for stage in equivalent.stages)
        pins = ", ".join(f"{pin} to {other}" for pin, other in equivalent.pins.items())
        complement = " (its complement, opposite edges set side by side)" if equivalent.inverted else ""
        lines.append(f"kit {equivalent.output}: {cells}, {pins}{complement}")

    labels = [f"{figure} ({unit})" for figure, unit, _, _ in rows]
    width = max(len(label) for label in labels + ["figure"])
    lines.append(f"{'figure':<{width}}  {'sipitch':>10}  {'kit':>10}  {'ratio':>7}")
    for label, (_, unit, ours, theirs) in zip(labels, rows):
        places = DECIMALS[unit]
        ratio = f"{ours / theirs:.3f}" if theirs else "none"
        lines.append(f"{label:<{width}}  {ours:>10.{places}f}  {theirs:>10.{places}f}  {ratio:>7}")
    return lines


def report(cells, corners, lib_dir, load=LOAD_PF):
    for name in cells:
        if name not in EQUIVALENTS:
            raise DatasheetError(f"{name} has no kit equivalent (the cells are {', '.join(EQUIVALENTS)})")
    corners = list(dict.fromkeys(corners))
    for corner in corners:
        kit.corner(corner)
    needed = list(dict.fromkeys(
        stage.cell
        for name in cells
        for equivalents in comparisons(name)
        for equivalent in equivalents
        for stage in equivalent.stages
    ))

    sources = {}
    for corner in corners:
        ours = Path(lib_dir) / f"sipitch__{corner}.lib"
        theirs = KIT_LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"
        sources[corner] = (
            sipitch_library(read_text(ours, ours), ours.name),
            kit_library(read_text(kit.pdk_root() / theirs, f"PDK_ROOT/sky130A/{theirs}"), needed, theirs.name),
        )

    names = " ".join(source.name for pair in sources.values() for source in pair)
    lines = [f"libraries {names}, input slew {SLEW_NS:g} ns, output load {load:g} pF"]
    for name in cells:
        for equivalents in comparisons(name):
            for corner in corners:
                rows = figures(name, *sources[corner], kit.corner(corner)[2], equivalents, load)
                lines += ["", *table(name, corner, rows, equivalents)]
    return lines


def run(cells, corners, lib_dir, load=LOAD_PF, adder=False):
    try:
        lines = adder_bit_report(corners, lib_dir, load) if adder else report(cells, corners, lib_dir, load)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sipitch datasheet: {error}")
        return 1
    print("\n".join(lines))
    return 0
