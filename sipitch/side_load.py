from dataclasses import dataclass
from pathlib import Path

from . import characterise, kit, liberty, library, ngspice

# the input slew of the comparison, a point of the Liberty index, in ns
SLEW_NS = characterise.SLEWS_NS[3]

# one row of chain track between two cells, in pF
TRACK_PF = 0.0005

# the arcs tolerance of the specification: 5% of ngspice or 2 ps, whichever is greater
TOLERANCE = 0.05
FLOOR_NS = 0.002

KINDS = {"delay": "cell_{edge}", "slew": "{edge}_transition"}


@dataclass(frozen=True)
class Case:
    """an output whose arcs are timed while another output of the cell carries its load in a stack"""

    output: str
    side: str
    # the cell of the next row and its chain input, which the side output drives
    next_cell: str
    next_pin: str


CASES = {
    "sip_inc_1": Case("S", "CO_N", "sip_incb_1", "CI_N"),
    "sip_incb_1": Case("S", "CO", "sip_inc_1", "CI"),
}


class SideLoadError(RuntimeError):
    pass


def committed(lib_dir, corner):
    return liberty.read(Path(lib_dir) / f"sipitch__{corner}.lib")


def pin(lib, cell, name):
    try:
        return lib.one("cell", cell).one("pin", name)
    except liberty.LibertyError as error:
        raise SideLoadError(f"the Liberty has no single pin {cell}/{name}: {error}") from None


def number(group, name, where):
    try:
        return float(group.attributes[name])
    except (KeyError, ValueError):
        raise SideLoadError(f"{where} has no number {name}") from None


def side_loads(lib, name):
    """the side output's load as characterised, in the stack (next row's chain pin and one row of
    track) and at its max_capacitance, in pF"""
    case = CASES[name]
    chain = number(pin(lib, case.next_cell, case.next_pin), "capacitance", f"{case.next_cell}/{case.next_pin}")
    most = number(pin(lib, name, case.side), "max_capacitance", f"{name}/{case.side}")
    return {"characterised": characterise.MIN_LOAD_PF, "stack": chain + TRACK_PF, "max_capacitance": most}


def timing(lib, name, related, output):
    found = [
        group for group in pin(lib, name, output).find("timing") if group.attributes.get("related_pin") == related
    ]
    if len(found) != 1:
        raise SideLoadError(f"{name}: {len(found)} timing groups from {related} to {output}, not one")
    return found[0]


def table_ns(lib, name, related, output, kind, edge, load):
    """a Liberty entry at SLEW_NS and one output load of the index"""
    group = timing(lib, name, related, output)
    table_name = KINDS[kind].format(edge=edge)
    try:
        slews, loads, rows = liberty.values(group.one(table_name))
        return liberty.interpolate(slews, loads, rows, SLEW_NS, load)
    except liberty.LibertyError as error:
        raise SideLoadError(f"{name} {related} to {output} {table_name}: {error}") from None


def output_loads(lib, name):
    case = CASES[name]
    indices = set()
    for related in library.CELLS[name].inputs:
        group = timing(lib, name, related, case.output)
        for edge in ("rise", "fall"):
            for kind in KINDS.values():
                try:
                    _, loads, _ = liberty.values(group.one(kind.format(edge=edge)))
                except liberty.LibertyError as error:
                    raise SideLoadError(f"{name} {related} to {case.output}: {error}") from None
                indices.add(tuple(loads))
    if len(indices) != 1:
        raise SideLoadError(f"{name}: the tables of {case.output} have {len(indices)} load indices, not one")
    return indices.pop()


def points(name, loads, sides):
    cell = library.CELLS[name]
    output = CASES[name].output
    found = []
    for arc in cell.arcs():
        if arc.output != output:
            continue
        for output_edge in ("rise", "fall"):
            for input_edge, state in arc.edges(output_edge):
                for load in loads:
                    for side in sides.values():
                        found.append(
                            characterise.Point(arc.related, input_edge, tuple(state.items()), SLEW_NS, load, output, side)
                        )
    return found


def within(measured, table):
    return abs(table - measured) <= max(TOLERANCE * measured, FLOOR_NS)


@dataclass(frozen=True)
class Row:
    related: str
    edge: str
    kind: str
    load: float
    side_name: str
    side: float
    measured: float
    table: float

    @property
    def ratio(self):
        return self.measured / self.table

    @property
    def holds(self):
        return within(self.measured, self.table)


def compare(name, lib, sides, measured):
    """one row for each arc, output edge, kind, output load and side load: the slowest side state
    against the Liberty entry"""
    by_name = {value: key for key, value in sides.items()}
    worst = {}
    for point, result in measured:
        for kind in KINDS:
            key = (point.related, result["output_edge"], kind, point.load, point.side)
            worst[key] = max(worst.get(key, 0.0), result[kind] * 1e9)
    rows = []
    for (related, edge, kind, load, side), value in worst.items():
        table = table_ns(lib, name, related, CASES[name].output, kind, edge, load)
        rows.append(Row(related, edge, kind, load, by_name[side], side, value, table))
    return rows


def run_cell(name, corner, netlist, lib, work, header=None):
    if name not in CASES:
        raise SideLoadError(f"{name} has no other output to load; the cells are {', '.join(CASES)}")
    if not Path(netlist).is_file():
        raise SideLoadError(f"no netlist {netlist}")
    cell = library.CELLS[name]
    sides = side_loads(lib, name)
    timed = points(name, output_loads(lib, name), sides)
    _, _, vdd = kit.corner(corner)
    try:
        output = ngspice.run(characterise.deck(cell, corner, netlist, timed, header), work, name)
        states = list(cell.states())
        leakage = ngspice.figures(output, [f"leakage{number}" for number in range(len(states))])
        by_vector = {tuple(state.values()): leakage[f"leakage{number}"] for number, state in enumerate(states)}
        measured = [
            (point, characterise.read_point(Path(work) / f"point{number}.txt", cell, point, vdd, by_vector))
            for number, point in enumerate(timed)
        ]
    except (ngspice.SimulationError, characterise.CharacterisationError) as error:
        raise SideLoadError(str(error)) from None
    return sides, compare(name, lib, sides, measured)


def report(name, corner, sides, rows):
    case = CASES[name]
    lines = [
        f"{name} at {corner}: {case.output} against the Liberty at an input slew of {SLEW_NS} ns, "
        f"{case.side} loaded",
        "  " + ", ".join(f"{key} {value * 1e3:.3f} fF" for key, value in sides.items()),
        f"  {'arc':<10} {'edge':<5} {'kind':<6} {'load fF':>8} {case.side + ' load':<16} "
        f"{'ngspice ps':>10} {'Liberty ps':>10} {'ratio':>6}",
    ]
    for row in sorted(rows, key=lambda row: (row.related, row.edge, row.kind, row.load, row.side)):
        lines.append(
            f"  {row.related + ' to ' + case.output:<10} {row.edge:<5} {row.kind:<6} {row.load * 1e3:>8.3f} "
            f"{row.side_name:<16} {row.measured * 1e3:>10.1f} {row.table * 1e3:>10.1f} {row.ratio:>6.3f}"
            + ("" if row.holds else "  miss")
        )
    worst = max(rows, key=lambda row: abs(row.ratio - 1))
    lines += [
        f"points = {len(rows)}",
        f"misses = {sum(not row.holds for row in rows)}",
        f"worst_ratio = {worst.ratio:.4f}",
    ]
    return "\n".join(lines)


def run(name, corner, netlist, lib_dir, work, header=None):
    try:
        lib = committed(lib_dir, corner)
        sides, rows = run_cell(name, corner, netlist, lib, work, header)
    except (SideLoadError, liberty.LibertyError, RuntimeError) as error:
        print(f"sipitch side-load: {error}")
        return 1
    print(report(name, corner, sides, rows))
    return 0
