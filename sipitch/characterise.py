import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty, library, ngspice

# the kit's input transition index, 20 to 80%, in ns
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# loads run geometrically from this to each output's max_capacitance, in pF
MIN_LOAD_PF = 0.0005
LOAD_POINTS = 7

# thresholds of the kit's Liberty header, as shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# pin capacitance is charge over swing at this input slew, with the least load
CAPACITANCE_SLEW_NS = SLEWS_NS[2]

# the ramp starts after a short quiet time, and the run lasts until the output
# has settled even behind an output resistance of RESISTANCE_BOUND
QUIET_NS = 0.05
SETTLE_NS = 1.0
RESISTANCE_BOUND = 100e3
SETTLE_TIME_CONSTANTS = 5

# the longest time step is this share of the run; the pwl corners set the short ones
STEPS_PER_RUN = 100

# an output that ends further than this from its rail has not settled
SETTLED = 0.02

OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 gmin=1e-15"

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")


class CharacterisationError(RuntimeError):
    pass


def loads(max_capacitance):
    ratio = max_capacitance / MIN_LOAD_PF
    if ratio <= 1:
        raise CharacterisationError(f"max_capacitance {max_capacitance} pF is not above {MIN_LOAD_PF} pF")
    return tuple(MIN_LOAD_PF * ratio ** (step / (LOAD_POINTS - 1)) for step in range(LOAD_POINTS))


def ramp_ns(slew_ns):
    """a straight ramp whose 20 to 80% time is the slew"""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


# netlist

def netlist_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterisationError(f"the netlist holds no .subckt {cell}")
    ports = match.group(1).split()
    expected = library.CELLS[cell].ports
    if sorted(ports) != sorted(expected):
        raise CharacterisationError(f"{cell} has ports {' '.join(ports)} in its netlist, not {' '.join(expected)}")
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+Cc":
            continue
        if fields[0][0] in "Xx" and any(field in DEVICES for field in fields):
            continue
        raise CharacterisationError(f"{cell}: the netlist holds a line that is no kit MOSFET or capacitor: {line}")
    return ports


# points

@dataclass(frozen=True)
class Point:
    """one transient: an input edge from a side state, at one slew and load"""

    related: str
    edge: str
    state: tuple
    slew: float
    load: float
    output: str
    # the load of every other output
    side: float = MIN_LOAD_PF

    def start(self):
        return dict(self.state, **{self.related: 0 if self.edge == "rise" else 1})


def timing_points(cell):
    points = []
    for arc in cell.arcs():
        for output_edge in ("rise", "fall"):
            for input_edge, state in arc.edges(output_edge):
                for slew in SLEWS_NS:
                    for load in loads(cell.max_capacitance[arc.output]):
                        points.append(Point(arc.related, input_edge, tuple(state.items()), slew, load, arc.output))
    return points


def capacitance_points(cell):
    points = []
    for related in cell.inputs:
        others = [name for name in cell.inputs if name != related]
        for state in cell.states():
            if state[related]:
                continue
            side = tuple((name, state[name]) for name in others)
            for edge in ("rise", "fall"):
                points.append(Point(related, edge, side, CAPACITANCE_SLEW_NS, MIN_LOAD_PF, ""))
    return points


def stop_ns(point):
    heaviest = max(point.load, point.side, MIN_LOAD_PF)
    settle = SETTLE_NS + SETTLE_TIME_CONSTANTS * RESISTANCE_BOUND * heaviest * 1e-12 * 1e9
    return QUIET_NS + ramp_ns(point.slew) + settle


def source_values(point, vdd):
    """pwl lists of every input source for one point"""
    ramp = ramp_ns(point.slew)
    stop = stop_ns(point)
    values = {}
    for name, level in point.start().items():
        if name == point.related:
            end = vdd - level * vdd
            begin = level * vdd
            values[name] = [0, begin, QUIET_NS * 1e-9, begin, (QUIET_NS + ramp) * 1e-9, end, 2 * stop * 1e-9, end]
        else:
            values[name] = [0, level * vdd, 2 * stop * 1e-9, level * vdd]
    return values


def deck(cell, corner, netlist, points, header=None):
    """header: a file of models, temperature and options for the corner, in place of the kit's library section"""
    process, temp, vdd = kit.corner(corner)
    ports = netlist_ports(Path(netlist).read_text(), cell.name)
    nets = {port: port.lower() for port in ports}
    if header is None:
        models = [f'.lib "{kit.spice_models()}" {process}', f".temp {temp}"]
    else:
        models = [f'.include "{Path(header).resolve()}"']
    lines = [
        f"* sipitch characterise: {cell.name} at {corner}",
        *models,
        f'.include "{Path(netlist).resolve()}"',
        "xdut " + " ".join(nets[port] for port in ports) + f" {cell.name}",
        f"vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
        f"vvpb vpb 0 {vdd}",
        "vvnb vnb 0 0",
    ]
    lines += [f"v{nets[name]} {nets[name]} 0 pwl(0 0 1 0)" for name in cell.inputs]
    lines += [f"c{nets[name]} {nets[name]} 0 {MIN_LOAD_PF}p" for name in cell.outputs]
    lines += [OPTIONS, ".control", "set wr_singlescale", "set numdgt=12"]
    for number, point in enumerate(points):
        for name, values in source_values(point, vdd).items():
            lines.append(f"alter @v{nets[name]}[pwl] = [ " + " ".join(f"{value:.9g}" for value in values) + " ]")
        for name in cell.outputs:
            load = point.load if name == point.output else point.side
            lines.append(f"alter c{nets[name]} = {load * 1e-12:.9g}")
        step = stop_ns(point) / STEPS_PER_RUN
        lines.append(f"tran {step:.6g}n {stop_ns(point):.6g}n 0 {step:.6g}n")
        columns = [f"v({nets[point.related]})"]
        columns += [f"v({nets[name]})" for name in cell.outputs]
        columns += ["i(vvpwr)", "i(vvpb)", f"i(v{nets[point.related]})"]
        lines.append(f"wrdata point{number}.txt " + " ".join(columns))
        lines.append("destroy all")
    # leakage from every source, each input state
    for number, state in enumerate(cell.states()):
        for name, level in state.items():
            lines.append(f"alter @v{nets[name]}[pwl] = [ 0 {level * vdd} 1 {level * vdd} ]")
        lines.append("op")
        lines.append(f"let leakage{number} = " + " + ".join(
            [f"-{vdd}*i(vvpwr)", f"-{vdd}*i(vvpb)"]
            + [f"-{level * vdd}*i(v{nets[name]})" for name, level in state.items()]
        ))
        lines.append(f"print leakage{number}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# measurements

def last_crossing(times, values, level, direction, what):
    found = ngspice.crossings(times, values, level, direction)
    if not found:
        raise CharacterisationError(f"{what} never crosses {level:.4g} V going {direction}")
    return found[-1]


def settled(values, direction, vdd, what):
    target = vdd if direction == "rise" else 0.0
    if abs(values[-1] - target) > SETTLED * vdd:
        raise CharacterisationError(
            f"{what} ends at {values[-1]:.4g} V, not within {SETTLED:.0%} of {target:g} V: the run was too short"
        )


def delay_and_slew(times, inputs, outputs, input_edge, output_edge, vdd, what="the output"):
    """50% delay and 20 to 80% output slew, in the time unit of times"""
    settled(inputs, input_edge, vdd, "the input")
    settled(outputs, output_edge, vdd, what)
    t_in = last_crossing(times, inputs, DELAY_THRESHOLD * vdd, input_edge, "the input")
    t_out = last_crossing(times, outputs, DELAY_THRESHOLD * vdd, output_edge, what)
    t_low = last_crossing(times, outputs, SLEW_LOW * vdd, output_edge, what)
    t_high = last_crossing(times, outputs, SLEW_HIGH * vdd, output_edge, what)
    slew = t_high - t_low if output_edge == "rise" else t_low - t_high
    if slew <= 0:
        raise CharacterisationError(f"{what} crosses its slew thresholds out of order")
    return t_out - t_in, slew


def integral(times, values, start=None, end=None):
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if start is not None and t1 <= start or end is not None and t0 >= end:
            continue
        total += (values[index - 1] + values[index]) / 2 * (t1 - t0)
    return total


def supply_energy(times, supply_current, t_edge, vdd, leakage_before, leakage_after):
    """energy from the supplies over the run, less the DC leakage of the states before and after the edge"""
    power = [-vdd * current for current in supply_current]
    total = integral(times, power)
    return total - leakage_before * (t_edge - times[0]) - leakage_after * (times[-1] - t_edge)


def internal_energy(times, supply_current, t_edge, vdd, leakage_before, leakage_after, load, output_edge):
    """the supplies' energy less the load's C V^2 where they charge it"""
    energy = supply_energy(times, supply_current, t_edge, vdd, leakage_before, leakage_after)
    if output_edge == "rise":
        energy -= load * vdd * vdd
    return energy


def input_charge(times, source_current, input_edge):
    """charge that the input source gives the pin: positive on a rising input"""
    charge = -integral(times, source_current)
    return charge if input_edge == "rise" else -charge


# one session

def read_point(path, cell, point, vdd, leakage):
    """leakage maps each input vector, as a tuple in the order of the inputs, to its DC power"""
    columns = 1 + 1 + len(cell.outputs) + 3
    table = ngspice.table(path, columns)
    times = table[0]
    inputs = table[1]
    outputs = dict(zip(cell.outputs, table[2 : 2 + len(cell.outputs)]))
    supply = [a + b for a, b in zip(table[-3], table[-2])]
    source = table[-1]
    t_edge = last_crossing(times, inputs, DELAY_THRESHOLD * vdd, point.edge, "the input")
    start = point.start()
    end = dict(start, **{point.related: 1 - start[point.related]})
    before, after = (leakage[tuple(state[name] for name in cell.inputs)] for state in (start, end))
    result = {"charge": input_charge(times, source, point.edge)}
    if point.output:
        tree = library.parse(cell.outputs[point.output])
        output_edge = "fall" if library.evaluate(tree, start) else "rise"
        delay, slew = delay_and_slew(times, inputs, outputs[point.output], point.edge, output_edge, vdd,
                                     f"{point.output} at {path.name}")
        result.update(
            output_edge=output_edge,
            delay=delay,
            slew=slew,
            energy=internal_energy(times, supply, t_edge, vdd, before, after, point.load * 1e-12, output_edge),
        )
    else:
        result["energy"] = supply_energy(times, supply, t_edge, vdd, before, after)
    return result


def session(cell, corner, netlist, folder):
    _, _, vdd = kit.corner(corner)
    timing = timing_points(cell)
    capacitance = capacitance_points(cell)
    points = timing + capacitance
    output = ngspice.run(deck(cell, corner, netlist, points), folder, cell.name)
    states = list(cell.states())
    figures = ngspice.figures(output, [f"leakage{number}" for number in range(len(states))])
    leakage = [(state, figures[f"leakage{number}"]) for number, state in enumerate(states)]
    by_vector = {tuple(state.values()): value for state, value in leakage}
    results = [
        read_point(Path(folder) / f"point{number}.txt", cell, point, vdd, by_vector)
        for number, point in enumerate(points)
    ]
    return {
        "timing": list(zip(timing, results[: len(timing)])),
        "capacitance": list(zip(capacitance, results[len(timing) :])),
        "leakage": leakage,
        "vdd": vdd,
    }


# tables

def tables(cell, measured):
    """the Liberty content of one cell from the measured points, units ns, pF, pJ and nW"""
    by_point = {}
    for point, result in measured["timing"]:
        by_point.setdefault((point.related, point.output, result["output_edge"], point.slew, point.load), []).append(result)
    arcs = []
    for arc in cell.arcs():
        load_index = loads(cell.max_capacitance[arc.output])
        entry = {"related": arc.related, "output": arc.output, "sense": arc.sense}
        for edge in ("rise", "fall"):
            rows = {"delay": [], "slew": [], "energy": []}
            for slew in SLEWS_NS:
                row = {"delay": [], "slew": [], "energy": []}
                for load in load_index:
                    results = by_point.get((arc.related, arc.output, edge, slew, load))
                    if not results:
                        raise CharacterisationError(f"{cell.name}: no {edge} of {arc.output} from {arc.related}")
                    # the slowest side state, and the mean energy over the side states
                    row["delay"].append(max(result["delay"] for result in results) * 1e9)
                    row["slew"].append(max(result["slew"] for result in results) * 1e9)
                    row["energy"].append(sum(result["energy"] for result in results) / len(results) * 1e12)
                for key in rows:
                    rows[key].append(row[key])
            entry[f"cell_{edge}"] = rows["delay"]
            entry[f"{edge}_transition"] = rows["slew"]
            entry[f"{edge}_power"] = rows["energy"]
        entry["index_1"] = SLEWS_NS
        entry["index_2"] = load_index
        arcs.append(entry)
    vdd = measured["vdd"]
    pins = {}
    for name in cell.inputs:
        charges = {"rise": [], "fall": []}
        for point, result in measured["capacitance"]:
            if point.related == name:
                charges[point.edge].append(result["charge"])
        for edge, values in charges.items():
            if not values or min(values) <= 0:
                raise CharacterisationError(f"{cell.name}: pin {name} draws no charge on its {edge}")
        rise = sum(charges["rise"]) / len(charges["rise"]) / vdd * 1e12
        fall = sum(charges["fall"]) / len(charges["fall"]) / vdd * 1e12
        pins[name] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    leakage = [(state, value * 1e9) for state, value in measured["leakage"]]
    return {"arcs": arcs, "pins": pins, "leakage": leakage}


def characterise(cells, corners, extracted, work, jobs):
    work = Path(work)
    jobs = max(1, jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {
            (name, corner): pool.submit(
                session, library.CELLS[name], corner, Path(extracted) / f"{name}.spice", work / corner / name
            )
            for corner in corners
            for name in cells
        }
        measured = {key: future.result() for key, future in futures.items()}
    return {
        corner: {name: tables(library.CELLS[name], measured[(name, corner)]) for name in cells} for corner in corners
    }


def run(cells, corners, extracted, out, work, jobs, lef="lef"):
    out = Path(out)
    paths = [out / f"sipitch__{corner}.lib" for corner in corners]
    # a failed run leaves no Liberty behind, not even an older one
    for path in paths:
        path.unlink(missing_ok=True)
    try:
        for name in cells:
            if name not in library.CELLS:
                raise CharacterisationError(f"{name} is not in the cell table")
            netlist = Path(extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacterisationError(f"no extracted netlist {netlist}: run signoff extract")
        results = characterise(cells, corners, extracted, work, jobs)
        texts = [
            liberty.library_text(corner, {name: (library.CELLS[name], results[corner][name]) for name in cells}, lef)
            for corner in corners
        ]
    except (RuntimeError, ValueError) as error:
        print(f"sipitch characterise: {error}")
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for path, text in zip(paths, texts):
        path.write_text(text)
        print(f"wrote {path}")
    return 0
