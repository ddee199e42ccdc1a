import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import calibrate, kit, library, ngspice

NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8")
PFETS = ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
MODELS = NFETS + PFETS

PARAMETERS = ("w", "l", "ad", "pd", "as", "ps", "nf", "m")

RAILS = {"rise": "VPWR", "fall": "VGND"}
KINDS = {"rise": "p", "fall": "n"}

# junction bench, widths in um; special_nfet_01v8 has models only below 0.42 um
BENCH_WIDTH = {model: 1.0 for model in MODELS}
BENCH_WIDTH["sky130_fd_pr__special_nfet_01v8"] = 0.4
BENCH_LENGTH = 0.15
BENCH_AREA = 10.0
# the kit's models count the gate edge in PD and give it a rate of its own,
# which the run with AD = PD = 0 holds as well; PD is made far longer than the
# device is wide, so that the edge is a small share of it
BENCH_PERIMETER = 100.0
BENCH_START_PS = 100
BENCH_RAMP_PS = 1000
BENCH_STOP_PS = 2100
BENCH_CASES = ("z", "a", "p")


class EffortError(RuntimeError):
    pass


# netlists

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: dict

    @property
    def kind(self):
        return "n" if self.model in NFETS else "p"

    @property
    def width(self):
        return self.parameters["w"] * self.parameters.get("m", 1)

    def on(self, values):
        return values.get(self.gate) == (1 if self.kind == "n" else 0)

    def other(self, net):
        return self.source if net == self.drain else self.drain


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple
    # (net, net, fF)
    capacitors: tuple

    def gate_nets(self):
        return {device.gate for device in self.devices}

    def channels(self, net):
        return [
            device for device in self.devices if net in (device.drain, device.source) and device.drain != device.source
        ]


def read_device(words):
    if len(words) < 6:
        raise EffortError(f"device {words[0]} has {len(words)} fields, not a name, four nets, a model and parameters")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise EffortError(f"device {name} is of model {model}, which is none of {', '.join(MODELS)}")
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not value or key not in PARAMETERS:
            raise EffortError(f"device {name}: cannot read {word!r}")
        try:
            parameters[key] = ngspice.number(value, f"device {name} {key}")
        except ngspice.SimulationError as error:
            raise EffortError(str(error)) from None
    if "w" not in parameters:
        raise EffortError(f"device {name} has no w")
    if parameters["w"] <= 0:
        raise EffortError(f"device {name} has a width of {parameters['w']:g} um")
    if parameters.get("m", 1) <= 0:
        raise EffortError(f"device {name} has m={parameters['m']:g}")
    return Device(name, drain, gate, source, body, model, parameters)


def read_capacitor(words):
    if len(words) != 4:
        raise EffortError(f"capacitor {words[0]} has {len(words)} fields, not a name, two nets and a value")
    try:
        return words[1], words[2], calibrate.capacitance_ff(words[3])
    except calibrate.CalibrationError as error:
        raise EffortError(f"capacitor {words[0]}: {error}") from None


def read_netlist(text, name):
    """devices and capacitors of .subckt name, from an xschem or Magic netlist in um"""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise EffortError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and words[1:2] == [name]:
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            break
        if keyword[0] in "xm":
            devices.append(read_device(words))
        elif keyword[0] == "c":
            capacitors.append(read_capacitor(words))
        else:
            raise EffortError(f"{name}: not a device or a capacitor: {line.strip()!r}")
    else:
        if ports is None:
            raise EffortError(f"no .subckt {name}")
        raise EffortError(f".subckt {name} has no .ends")
    if not devices:
        raise EffortError(f".subckt {name} has no devices")
    return Netlist(name, ports, tuple(devices), tuple(capacitors))


def load_netlist(path, name):
    path = Path(path)
    if not path.is_file():
        raise EffortError(f"no netlist {path}")
    try:
        return read_netlist(path.read_text(), name)
    except EffortError as error:
        raise EffortError(f"{path}: {error}") from None


# logic, stage by stage

def reaches(netlist, net, rail, kind, values, fixed):
    """whether on devices of one kind join net to rail, through nets that nothing holds"""
    seen = {net}
    frontier = [net]
    while frontier:
        here = frontier.pop()
        for device in netlist.channels(here):
            if device.kind != kind or not device.on(values):
                continue
            there = device.other(here)
            if there == rail:
                return True
            if there in seen or there in fixed:
                continue
            seen.add(there)
            frontier.append(there)
    return False


def driven_level(netlist, net, values, fixed):
    high = reaches(netlist, net, "VPWR", "p", values, fixed)
    low = reaches(netlist, net, "VGND", "n", values, fixed)
    if high and low:
        raise EffortError(f"{netlist.name}: {net} is pulled both ways with {library.when(inputs_of(values, fixed))}")
    if high:
        return 1
    if low:
        return 0
    return None


def inputs_of(values, fixed):
    return {net: values[net] for net in sorted(fixed) if net not in RAILS.values()}


def levels(netlist, inputs):
    """the level of every net that the inputs settle, a device with an unsettled gate taken as off"""
    values = {"VPWR": 1, "VGND": 0, **inputs}
    fixed = set(values)
    free = {net for device in netlist.devices for net in (device.drain, device.source)} - fixed
    changed = True
    while changed:
        changed = False
        for net in sorted(free - set(values)):
            level = driven_level(netlist, net, values, fixed)
            if level is not None:
                values[net] = level
                changed = True
    # a late device can only add a path, so contention shows at the end
    for net in sorted(free & set(values)):
        driven_level(netlist, net, values, fixed)
    outputs = set(netlist.ports) - set(library.SUPPLIES) - set(inputs)
    undetermined = sorted((netlist.gate_nets() | outputs) - set(values))
    if undetermined:
        raise EffortError(f"{netlist.name}: {undetermined[0]} is undetermined with {library.when(inputs)}")
    return values


def stages(netlist):
    """channel-connected groups of devices, joined through every net but the rails"""
    group = {device.name: device.name for device in netlist.devices}

    def root(name):
        while group[name] != name:
            group[name] = group[group[name]]
            name = group[name]
        return name

    for net in {net for device in netlist.devices for net in (device.drain, device.source)} - set(RAILS.values()):
        names = [device.name for device in netlist.channels(net)]
        for name in names[1:]:
            group[root(name)] = root(names[0])
    found = {}
    for device in netlist.devices:
        found.setdefault(root(device.name), []).append(device)
    return list(found.values())


def stage_outputs(netlist, stage, inputs):
    wanted = netlist.gate_nets() | set(netlist.ports)
    nets = {net for device in stage for net in (device.drain, device.source)}
    return sorted(nets & (wanted - set(RAILS.values()) - set(inputs) - set(library.SUPPLIES)))


def fanout(netlist, net, inputs):
    """every net that a change on net can reach through gates"""
    groups = stages(netlist)
    seen = set()
    frontier = [net]
    while frontier:
        here = frontier.pop()
        for stage in groups:
            if any(device.gate == here for device in stage):
                for there in stage_outputs(netlist, stage, inputs):
                    if there not in seen:
                        seen.add(there)
                        frontier.append(there)
    return seen


def switched(netlist, pin, output, before, after, inputs):
    """outputs of the stages that pin switches itself, on the way to output"""
    middle = {**before, pin: after[pin]}
    fixed = {"VPWR", "VGND", *inputs}
    found = []
    for stage in stages(netlist):
        if not any(device.gate == pin for device in stage):
            continue
        for net in stage_outputs(netlist, stage, inputs):
            if before[net] == after[net]:
                continue
            if net != output and output not in fanout(netlist, net, inputs):
                continue
            if driven_level(netlist, net, middle, fixed) == after[net]:
                found.append(net)
    return found


def output_edge(netlist, output, before, after, pin, state):
    if after[output] == before[output]:
        side = library.when(state) or "no side inputs"
        raise EffortError(f"{netlist.name}: {output} does not follow {pin} with {side}")
    return "rise" if after[output] > before[output] else "fall"


def transitions(netlist, pin, states):
    """(side state, levels before, levels after) for pin rising and falling in each state"""
    for state in states:
        for start in (0, 1):
            yield state, levels(netlist, {**state, pin: start}), levels(netlist, {**state, pin: 1 - start})


# resistance of the on devices, by nodal analysis

def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if rows[pivot][column] == 0:
            raise EffortError("the resistor network is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            if factor:
                for entry in range(column, size + 1):
                    rows[index][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for index in reversed(range(size)):
        known = sum(rows[index][entry] * result[entry] for entry in range(index + 1, size))
        result[index] = (rows[index][size] - known) / rows[index][index]
    return result


def drive_resistance(netlist, net, edge, values, constants):
    """kOhm from net to the rail of the edge through the on devices, each R / W"""
    rail, kind = RAILS[edge], KINDS[edge]
    other = RAILS["fall" if edge == "rise" else "rise"]
    unit = constants["rp"] if kind == "p" else constants["rn"]
    conducting = [
        device
        for device in netlist.devices
        if device.kind == kind
        and device.on(values)
        and device.drain != device.source
        and other not in (device.drain, device.source)
    ]
    reached = {net}
    frontier = [net]
    while frontier:
        here = frontier.pop()
        for device in conducting:
            if here not in (device.drain, device.source) or device.other(here) in reached:
                continue
            there = device.other(here)
            reached.add(there)
            if there != rail:
                frontier.append(there)
    if rail not in reached:
        raise EffortError(f"{netlist.name}: no path of on {kind}FETs from {net} to {rail}")
    nodes = sorted(reached - {rail})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = [[0.0] * len(nodes) for _ in nodes]
    for device in conducting:
        if not {device.drain, device.source} <= reached:
            continue
        conductance = device.width / unit
        ends = (index.get(device.drain), index.get(device.source))
        for end, far in (ends, ends[::-1]):
            if end is not None:
                matrix[end][end] += conductance
                if far is not None:
                    matrix[end][far] -= conductance
    vector = [0.0] * len(nodes)
    vector[index[net]] = 1.0
    return solve(matrix, vector)[index[net]]


# the model

def tau(constants):
    """ps, the fan-out-of-one delay of an inverter sized Wp/Wn = Rp/Rn

    With Rp = 2 Rn this is the 3 Rn Cg of Delay models and static CMOS gates, section 7.
    """
    return constants["cg"] * (constants["rn"] + constants["rp"])


def gate_width(netlist, pin):
    width = sum(device.width for device in netlist.devices if device.gate == pin)
    if width <= 0:
        raise EffortError(f"{netlist.name}: {pin} drives no gate")
    return width


def input_capacitance(netlist, pin, cg):
    return cg * gate_width(netlist, pin)


def logical_effort(netlist, pin, output, states, constants):
    """worst g of pin over the side states, for each edge of output

    R is that of the stage that pin switches on the way to output, in the
    levels after the switch (Delay models and static CMOS gates, section 8);
    in a cell of several stages its edge may be opposite to the output's.
    """
    width = gate_width(netlist, pin)
    inputs = set(netlist.ports) & ({pin} | {name for state in states for name in state})
    found = {}
    for state, before, after in transitions(netlist, pin, states):
        edge = output_edge(netlist, output, before, after, pin, state)
        nets = switched(netlist, pin, output, before, after, inputs)
        if not nets:
            side = library.when(state) or "no side inputs"
            raise EffortError(f"{netlist.name}: {pin} switches no stage on the way to {output} with {side}")
        for net in nets:
            resistance = drive_resistance(netlist, net, "rise" if after[net] else "fall", after, constants)
            effort = width * resistance / (constants["rn"] + constants["rp"])
            found[edge] = max(found.get(edge, 0.0), effort)
    return edges_of(netlist, found, f"{pin} to {output}")


def output_drive(netlist, output, sides, constants):
    """worst kOhm of the stage that drives output, for each edge, over every pin and its side states"""
    found = {}
    for pin, states in sides.items():
        for state, before, after in transitions(netlist, pin, states):
            edge = output_edge(netlist, output, before, after, pin, state)
            found[edge] = max(found.get(edge, 0.0), drive_resistance(netlist, output, edge, after, constants))
    return edges_of(netlist, found, output)


def edges_of(netlist, found, what):
    missing = [edge for edge in RAILS if edge not in found]
    if missing:
        raise EffortError(f"{netlist.name}: no {' or '.join(missing)} of {what} in the side states given")
    return {edge: found[edge] for edge in RAILS}


def wiring_capacitance(netlist, net):
    return sum(value for a, b, value in netlist.capacitors if (a == net) != (b == net))


def junction_capacitance(netlist, net, junction):
    total = 0.0
    for device in netlist.devices:
        for terminal, area, perimeter in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal != net:
                continue
            missing = [key for key in (area, perimeter) if key not in device.parameters]
            if missing:
                raise EffortError(f"{netlist.name}: device {device.name} on {net} has no {' or '.join(missing)}")
            if device.model not in junction:
                raise EffortError(f"no junction capacitance of {device.model}")
            rates = junction[device.model]
            total += device.parameters.get("m", 1) * (
                rates["area"] * device.parameters[area] + rates["perimeter"] * device.parameters[perimeter]
            )
    return total


def output_capacitance(netlist, net, junction):
    """fF that the cell itself hangs on net: extracted wiring and the junctions of its drains and sources"""
    # the overlap (Miller) capacitance of the gates is left out, and so is the
    # gate-edge junction that the bench cancels with it
    return wiring_capacitance(netlist, net) + junction_capacitance(netlist, net, junction)


def parasitic_delay(resistance, capacitance, constants):
    return resistance * capacitance / tau(constants)


# predicted delay, stage by stage

def gate_capacitance(netlist, net, cg):
    return cg * sum(device.width for device in netlist.devices if device.gate == net)


def predict(netlist, pin, output, state, pin_edge, load_ff, constants, junction):
    """ps from an edge of pin to output, each stage R times the C it drives

    Every stage that the edge switches on the way to output is charged
    with the gates that its net drives inside the cell, the cell's own wiring
    and junctions on it, and load_ff where the net is output. Where the wave
    splits, the slowest branch counts. With junction None the cell's own
    capacitance is left out, as in the model of section 7 (p = 0).
    """
    start = 0 if pin_edge == "rise" else 1
    before = levels(netlist, {**state, pin: start})
    after = levels(netlist, {**state, pin: 1 - start})
    output_edge(netlist, output, before, after, pin, state)
    inputs = set(state) | {pin}

    def stage_ps(net):
        edge = "rise" if after[net] else "fall"
        load = gate_capacitance(netlist, net, constants["cg"])
        if junction is not None:
            load += output_capacitance(netlist, net, junction)
        if net == output:
            load += load_ff
        return drive_resistance(netlist, net, edge, after, constants) * load

    def arrival(net, seen):
        here = stage_ps(net)
        if net == output:
            return here
        later = []
        for stage in stages(netlist):
            if not any(device.gate == net for device in stage):
                continue
            for there in stage_outputs(netlist, stage, inputs):
                if there in seen or before[there] == after[there]:
                    continue
                if there != output and output not in fanout(netlist, there, inputs):
                    continue
                later.append(arrival(there, seen | {there}))
        if not later:
            raise EffortError(f"{netlist.name}: the edge on {net} does not reach {output}")
        return here + max(later)

    first = switched(netlist, pin, output, before, after, inputs)
    if not first:
        raise EffortError(f"{netlist.name}: {pin} switches no stage on the way to {output}")
    return max(arrival(net, {net}) for net in first)


# paths

def path_delay(stages_ghp, tau_ps):
    """ps, tau times the sum of g h + p over the stages, each (g, h, p) with h = C_load / C_in (section 9)"""
    return tau_ps * sum(g * h + p for g, h, p in stages_ghp)


def path_delays(paths, tau_ps):
    if not paths:
        raise EffortError("no paths to compare")
    return {name: path_delay(stages_ghp, tau_ps) for name, stages_ghp in paths.items()}


def worst_path(paths, tau_ps):
    """(name, ps) of the slowest of several named paths"""
    delays = path_delays(paths, tau_ps)
    name = max(delays, key=delays.get)
    return name, delays[name]


def least_path(paths, tau_ps):
    """(name, ps) of the fastest of several named paths"""
    delays = path_delays(paths, tau_ps)
    name = min(delays, key=delays.get)
    return name, delays[name]


# junction capacitance per um2 of AD and per um of PD

def junction_deck(corner):
    process, temp, vdd = kit.corner(corner)
    start, ramp, stop = BENCH_START_PS, BENCH_START_PS + BENCH_RAMP_PS, BENCH_STOP_PS
    lines = [
        f"* sipitch effort: drain junctions of the kit's logic devices at {corner}",
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        f"vpwr vpwr 0 {vdd}",
    ]
    measures = []
    for index, model in enumerate(MODELS):
        # held off: gate, source and body at the rail of the body, the drain ramped to the other
        rail, low, high = ("0", 0, vdd) if model in NFETS else ("vpwr", vdd, 0)
        lines += [
            "",
            f"* {model}, {BENCH_WIDTH[model]:g} um: no junction, AD = {BENCH_AREA:g} um2, PD = {BENCH_PERIMETER:g} um",
        ]
        for case, (ad, pd) in zip(BENCH_CASES, ((0, 0), (BENCH_AREA, 0), (0, BENCH_PERIMETER))):
            name = f"{index}{case}"
            lines += [
                f"x{name} d{name} {rail} {rail} {rail} {model} w={BENCH_WIDTH[model]:g} l={BENCH_LENGTH} "
                f"ad={ad:g} pd={pd:g} as=0 ps=0",
                f"v{name} d{name} 0 pwl 0 {low} {start}p {low} {ramp}p {high}",
            ]
            measures.append(f"meas tran q{name} integ i(v{name}) from=0 to={stop}p")
    lines += [
        "",
        ".control",
        "set numdgt=12",
        f"tran 1p {stop}p",
        *measures,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def checked(rates, where):
    try:
        found = {model: {key: float(rates[model][key]) for key in ("area", "perimeter")} for model in MODELS}
    except (KeyError, TypeError, ValueError) as error:
        raise EffortError(f"{where}: no junction capacitance ({error})") from None
    for model, values in found.items():
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise EffortError(f"{where}: the junction capacitance of {model} is not positive: {values}")
    return found


def junction(corner, folder):
    """fF per um2 of AD and per um of PD of each model, the average Q / V over the full swing"""
    _, _, vdd = kit.corner(corner)
    folder = Path(folder)
    path = folder / "junction.json"
    deck = junction_deck(corner)
    digest = hashlib.sha256(deck.encode()).hexdigest()
    # a file from another deck, or one that cannot be read, is measured again
    if path.is_file():
        try:
            data = json.loads(path.read_text())
        except ValueError:
            data = None
        if isinstance(data, dict) and data.get("deck") == digest:
            return checked(data.get("models"), path)

    output = ngspice.run(deck, folder, "junction")
    names = [f"q{index}{case}" for index in range(len(MODELS)) for case in BENCH_CASES]
    charges = ngspice.figures(output, names)
    rates = {}
    for index, model in enumerate(MODELS):
        swing = vdd if model in NFETS else -vdd
        farads = {case: -charges[f"q{index}{case}"] / swing * 1e15 for case in BENCH_CASES}
        rates[model] = {
            "area": (farads["a"] - farads["z"]) / BENCH_AREA,
            "perimeter": (farads["p"] - farads["z"]) / BENCH_PERIMETER,
            "off_ff": farads["z"],
        }
    found = checked(rates, folder / "junction.out")
    data = {
        "generator": "written by sipitch effort",
        "corner": corner,
        "deck": digest,
        "units": {"area": "fF/um2", "perimeter": "fF/um", "off_ff": "fF"},
        "models": rates,
    }
    # the generator's notice stays on the first line
    text = json.dumps(data, indent=2)
    path.write_text("{" + text[1:].lstrip() + "\n")
    return found


# cells

def library_arcs(cell):
    """{(pin, output): side states} from the cell table"""
    if cell not in library.CELLS:
        raise EffortError(f"{cell} is not in the cell table")
    return {(arc.related, arc.output): list(arc.states) for arc in library.CELLS[cell].arcs()}


def cell_effort(schematic, extracted, arcs, constants, junction_rates):
    """g and Cin from the schematic, drive and p from the extraction"""
    if sorted(schematic.ports) != sorted(extracted.ports):
        raise EffortError(
            f"{schematic.name} has ports {' '.join(schematic.ports)} in its schematic "
            f"and {' '.join(extracted.ports)} in its extraction"
        )
    pins = []
    sides = {}
    for (pin, output), states in arcs.items():
        pins.append(
            {
                "pin": pin,
                "output": output,
                "cin": input_capacitance(schematic, pin, constants["cg"]),
                "g": logical_effort(schematic, pin, output, states, constants),
            }
        )
        sides.setdefault(output, {})[pin] = states
    outputs = []
    for output, by_pin in sides.items():
        drive = output_drive(extracted, output, by_pin, constants)
        capacitance = output_capacitance(extracted, output, junction_rates)
        outputs.append(
            {
                "output": output,
                "cout": capacitance,
                "r": drive,
                "p": {edge: parasitic_delay(drive[edge], capacitance, constants) for edge in drive},
            }
        )
    return {"tau": tau(constants), "pins": pins, "outputs": outputs}


def junction_table(corner, rates):
    lines = [
        f"DRAIN JUNCTIONS AT {corner} (Q / V over the full swing, device off)",
        "",
        f"  {'model':<34}{'fF/um2 of AD':>14}{'fF/um of PD':>14}",
        "  " + "-" * 62,
    ]
    lines += [f"  {model:<34}{rates[model]['area']:>14.4g}{rates[model]['perimeter']:>14.4g}" for model in MODELS]
    return "\n".join(lines)


def cell_table(cell, corner, constants, result):
    lines = [
        f"{cell} at {corner}: tau = Cg (Rn + Rp) = {result['tau']:.4g} ps "
        f"(Cg {constants['cg']:.4g} fF/um, Rn {constants['rn']:.4g}, Rp {constants['rp']:.4g} kOhm um)",
        "",
        f"  {'pin':<10}{'output':<10}{'Cin (fF)':>10}{'g rise':>10}{'g fall':>10}",
        "  " + "-" * 50,
    ]
    for row in result["pins"]:
        lines.append(
            f"  {row['pin']:<10}{row['output']:<10}{row['cin']:>10.4g}"
            f"{row['g']['rise']:>10.4g}{row['g']['fall']:>10.4g}"
        )
    lines += [
        "",
        f"  {'output':<10}{'Cout (fF)':>10}{'p rise':>10}{'p fall':>10}{'R rise (kOhm)':>16}{'R fall (kOhm)':>16}",
        "  " + "-" * 72,
    ]
    for row in result["outputs"]:
        lines.append(
            f"  {row['output']:<10}{row['cout']:>10.4g}{row['p']['rise']:>10.4g}{row['p']['fall']:>10.4g}"
            f"{row['r']['rise']:>16.4g}{row['r']['fall']:>16.4g}"
        )
    lines += ["", "  rise and fall are edges of the output; g is worst over the side states, p over every arc"]
    return "\n".join(lines)


def arc_delays(netlist, cell, load_ff, constants, junction):
    """{(pin, output): {input edge: ps}} with load_ff on the output, worst over the side states"""
    return {
        (pin, output): {
            edge: max(predict(netlist, pin, output, state, edge, load_ff, constants, junction) for state in states)
            for edge in ("rise", "fall")
        }
        for (pin, output), states in library_arcs(cell).items()
    }


def arc_table(load_ff, delays):
    lines = [f"  predicted delay with {load_ff:g} fF on the output, for each edge of the input:"]
    for (pin, output), edges in delays.items():
        lines.append(f"    {pin} to {output}: {edges['rise']:.4g} ps rising, {edges['fall']:.4g} ps falling")
    return "\n".join(lines)


def run(cells, corners, calibration, extracted, schematic, work, load_ff=None):
    try:
        constants = {corner: calibrate.load(calibration, corner) for corner in corners}
        netlists = {
            cell: tuple(load_netlist(Path(folder) / f"{cell}.spice", cell) for folder in (schematic, extracted))
            for cell in cells
        }
        arcs = {cell: library_arcs(cell) for cell in cells}
        tables = []
        for corner in corners:
            rates = junction(corner, Path(work) / corner / "junction")
            tables.append(junction_table(corner, rates))
            for cell in cells:
                result = cell_effort(*netlists[cell], arcs[cell], constants[corner], rates)
                table = cell_table(cell, corner, constants[corner], result)
                if load_ff is not None:
                    delays = arc_delays(netlists[cell][1], cell, load_ff, constants[corner], rates)
                    table += "\n" + arc_table(load_ff, delays)
                tables.append(table)
    except RuntimeError as error:
        print(f"sipitch effort: {error}")
        return 1
    print("\n\n".join(tables))
    return 0
