import dataclasses
import re
from pathlib import Path

from . import calibrate, characterise, effort, kit, ngspice, ring

BITS = 16
PLACEHOLDER = ring.PLACEHOLDER
SUPPLY = ring.SUPPLY
GROUND = ring.GROUND
SUPPLIES = ring.SUPPLIES
INPUT = "in"
WAVEFORM = "carry.txt"
LOAD_FF = 2.0
DRIVER = "sky130_fd_sc_hd__buf_1"
EDGES = ("rise", "fall")

# the cells of the chain from bit 0, repeated; the bench is benches/carry_NAME.sp
CHAINS = {
    "inc16": ("sip_inc_1", "sip_incb_1"),
    "ha16": ("sky130_fd_sc_hd__ha_1",),
}
REFERENCE = "ha16"

# the chain input, the chain output, the ties, and the outputs that carry LOAD_FF
PINS = {
    DRIVER: ("A", "X", {}, ()),
    "sip_inc_1": ("CI", "CO_N", {"A": SUPPLY}, ("S",)),
    "sip_incb_1": ("CI_N", "CO", {"A": SUPPLY}, ("S",)),
    "sky130_fd_sc_hd__ha_1": ("B", "COUT", {"A": SUPPLY}, ("SUM",)),
}


class CarryError(RuntimeError):
    pass


def chain_cells(name):
    """the cells from the input: the driver, the bits, and the cell that bit BITS would be, as the load"""
    cells = CHAINS[name]
    return [DRIVER] + [cells[bit % len(cells)] for bit in range(BITS + 1)]


def bench(benches, name):
    path = Path(benches) / f"carry_{name}.sp"
    if not path.is_file():
        raise CarryError(f"no bench {path}")
    return path.read_text()


def netlists(extracted, name):
    cells = list(dict.fromkeys(chain_cells(name)))
    paths = [Path(extracted) / f"{cell}.spice" for cell in cells]
    for cell, netlist in zip(cells, paths):
        if not netlist.is_file():
            raise CarryError(
                f"no extracted netlist {netlist}: "
                f"run signoff extract signoff/sipitch.toml {cell} --out build/carry/extract"
            )
    return paths


def capacitors(text):
    """{net: [(capacitor, other net, fF)]} of the deck's capacitors"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise CarryError(f"{words[0]} is not a capacitor with two nets and a value: {line.strip()!r}")
        try:
            value = calibrate.capacitance_ff(words[3])
        except calibrate.CalibrationError as error:
            raise CarryError(f"{words[0]}: {error}") from None
        for net, other in ((words[1], words[2]), (words[2], words[1])):
            found.setdefault(net, []).append((words[0], other, value))
    return found


def check_wiring(name, text, ports_of):
    """the net of the last carry, once the deck is found to join the cells of chain_cells(name) from INPUT

    Each cell must have the supplies, ties and loads of PINS, and the deck must write the
    input and the last carry.
    """
    cells = chain_cells(name)
    includes = re.findall(r"^\.include\s+(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    expected = [f'"{PLACEHOLDER}/{cell}.spice"' for cell in dict.fromkeys(cells)]
    if sorted(includes) != sorted(expected):
        raise CarryError(f"the {name} bench includes {', '.join(includes) or 'nothing'}, not {', '.join(expected)}")
    found = ring.instances(text, ports_of)
    if len(found) != len(cells):
        raise CarryError(f"the {name} bench has {len(found)} instances, not the driver, {BITS} bits and the load")
    taking = {}
    for instance, cell, nets in found:
        into, out, ties, loaded = PINS[cell]
        wanted = {port: net for port, net in SUPPLIES.items() if port in nets}
        wanted.update(ties)
        for port, net in wanted.items():
            if nets.get(port) != net:
                raise CarryError(f"{instance} ({cell}) has {port} on {nets.get(port)}, not {net}")
        others = set(nets) - set(wanted) - {into, out, *loaded}
        if others:
            raise CarryError(f"{instance} ({cell}) has ports the bench does not wire: {', '.join(sorted(others))}")
        if nets[into] in taking:
            raise CarryError(f"{instance} and {taking[nets[into]][0]} both take {nets[into]}")
        taking[nets[into]] = (instance, cell, nets)

    # the chain from the input, cell by cell in the order of chain_cells(name)
    net = INPUT
    order = []
    for cell in cells:
        if net not in taking:
            raise CarryError(f"the {name} bench breaks at {net}: no cell takes it")
        instance, found_cell, nets = taking[net]
        if found_cell != cell:
            raise CarryError(f"{instance} is a {found_cell} where the {name} bench has {cell}")
        if any(instance == seen for seen, _, _ in order):
            raise CarryError(f"the {name} bench comes back to {instance} at {net}")
        order.append((instance, cell, nets))
        net = nets[PINS[cell][1]]

    # every sum output and the load's carry at LOAD_FF to ground, and no other capacitor
    loaded = {nets[port]: instance for instance, cell, nets in order for port in PINS[cell][3]}
    loaded[net] = order[-1][0]
    found_capacitors = capacitors(text)
    for target, instance in loaded.items():
        on = found_capacitors.get(target, [])
        if len(on) != 1 or on[0][1] != GROUND or abs(on[0][2] - LOAD_FF) > 1e-9:
            found_text = ", ".join(f"{capacitor} to {other} of {value:g} fF" for capacitor, other, value in on)
            raise CarryError(
                f"{target} of {instance} has {found_text or 'no capacitor'}, not one of {LOAD_FF:g} fF to {GROUND}"
            )
    for target, on in found_capacitors.items():
        if target not in loaded and target != GROUND:
            raise CarryError(f"{on[0][0]} on {target} is no load of the {name} bench")

    last = order[-2][2][PINS[order[-2][1]][1]]
    written = re.findall(r"^wrdata\s+(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    wanted = f"{WAVEFORM} v({INPUT}) v({last})"
    if written != [wanted]:
        raise CarryError(f"the {name} bench writes {'; '.join(written) or 'nothing'}, not {wanted}")
    return last


def assemble(text, corner, extracted):
    """the deck with the model library, .temp and the supply in front, and the folder of the netlists in place"""
    process, temp, vdd = kit.corner(corner)
    title, _, rest = text.partition("\n")
    lines = [
        title,
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        f".param supply={vdd}",
        f"vsupply {SUPPLY} 0 {vdd}",
        rest.replace(PLACEHOLDER, str(Path(extracted).resolve())),
    ]
    return "\n".join(lines)


def deck(name, corner, benches, extracted):
    paths = netlists(extracted, name)
    text = bench(benches, name)
    check_wiring(name, text, {netlist.stem: ring.ports(netlist) for netlist in paths})
    return assemble(text, corner, extracted)


def delays(times, inputs, carry, level, vdd):
    """s from each edge of the input to the last carry's crossing the same way, both at level

    Both chains deliver the carry true, so the last carry moves the way the input moved.
    Each edge is judged up to the next one, or to the end of the run, where the carry must
    have settled.
    """
    starts = {}
    for edge in EDGES:
        found = ngspice.crossings(times, inputs, level, edge)
        if len(found) != 1:
            raise CarryError(f"the input crosses {level:.4g} V going {edge} {len(found)} times, not once")
        starts[edge] = found[0]
    order = sorted(EDGES, key=starts.get)
    result = {}
    for number, edge in enumerate(order):
        start = starts[edge]
        stop = starts[order[number + 1]] if number + 1 < len(order) else times[-1]
        end = max(index for index, time in enumerate(times) if time <= stop)
        crossings = ngspice.crossings(times[: end + 1], carry[: end + 1], level, edge)
        arrivals = [time for time in crossings if time > start]
        if not arrivals:
            raise CarryError(
                f"the carry never arrives at the last output: no {edge} through {level:.4g} V "
                f"between the input's {edge} at {start * 1e9:.3f} ns and {stop * 1e9:.3f} ns"
            )
        characterise.settled(carry[: end + 1], edge, vdd, f"the last carry after the input's {edge}")
        result[edge] = arrivals[-1] - start
    return result


def simulate(text, corner, folder):
    _, _, vdd = kit.corner(corner)
    folder = Path(folder)
    # a waveform of an earlier run must not stand in for this one
    (folder / WAVEFORM).unlink(missing_ok=True)
    ngspice.run(text, folder, "carry")
    times, inputs, carry = ngspice.table(folder / WAVEFORM, 3)
    return {edge: seconds * 1e12 for edge, seconds in delays(times, inputs, carry, vdd / 2, vdd).items()}


def with_loads(netlist):
    # the 2 fF on each sum output joins the cell as a capacitor to VGND, so that a stage
    # that drives S on the way to the carry is charged with it (sip_incb_1 takes CO from S)
    extra = tuple((port, "VGND", LOAD_FF) for port in PINS[netlist.name][3])
    return dataclasses.replace(netlist, capacitors=netlist.capacitors + extra)


def prediction(cells, loaded, edge, constants, junction):
    """ps from an edge at the chain input of cells[0] to the chain output of cells[-2]

    Each cell is R times C stage by stage from sipitch effort, its chain output loaded by
    the gates and input wiring of the next cell's chain input. The last cell is only that
    load. The edge follows the inversion of each cell.
    """
    total = 0.0
    for cell, following in zip(cells, cells[1:]):
        netlist = loaded[cell]
        pin, output, ties, _ = PINS[cell]
        state = {port: 1 if net == SUPPLY else 0 for port, net in ties.items()}
        following_pin = PINS[following][0]
        load = effort.input_capacitance(loaded[following], following_pin, constants["cg"])
        load += effort.wiring_capacitance(loaded[following], following_pin)
        total += effort.predict(netlist, pin, output, state, edge, load, constants, junction)
        start = 0 if edge == "rise" else 1
        edge = "rise" if effort.levels(netlist, {**state, pin: 1 - start})[output] else "fall"
    return total


def predictions(corners, extracted, calibration, work):
    """{(name, corner, input edge): ps} for every chain"""
    loaded = {}
    for name in CHAINS:
        for netlist in netlists(extracted, name):
            if netlist.stem not in loaded:
                loaded[netlist.stem] = with_loads(effort.load_netlist(netlist, netlist.stem))
    found = {}
    for corner in corners:
        constants = calibrate.load(calibration, corner)
        junction = effort.junction(corner, Path(work) / corner / "junction")
        for name in CHAINS:
            for edge in EDGES:
                found[(name, corner, edge)] = prediction(chain_cells(name), loaded, edge, constants, junction)
    return found


def table(results, corners, predicted):
    header = (
        f"{'chain':<8}{'corner':<16}{'input':<7}{'delay (ps)':>12}{'predicted (ps)':>16}"
        f"{'over ' + REFERENCE:>11}{'slow/fast':>11}"
    )
    lines = [header, "-" * len(header)]
    for corner in corners:
        reference = results.get((REFERENCE, corner))
        for name in CHAINS:
            measured = results[(name, corner)]
            for edge in EDGES:
                if isinstance(measured, Exception):
                    lines.append(f"{name:<8}{corner:<16}{edge:<7}{'failed':>12}")
                    continue
                ratio = f"{measured[edge] / reference[edge]:.2f}" if isinstance(reference, dict) else "-"
                spread = max(measured.values()) / min(measured.values())
                lines.append(
                    f"{name:<8}{corner:<16}{edge:<7}{measured[edge]:>12.1f}{predicted[(name, corner, edge)]:>16.1f}"
                    f"{ratio:>11}{spread:>11.2f}"
                )
    lines += [
        "inc16: sip_inc_1 and sip_incb_1 alternating from bit 0; ha16: sky130_fd_sc_hd__ha_1, COUT to B",
        "delay: from the 50% point of the input edge at buf_1 to that of the carry out of bit 15",
        f"over {REFERENCE}: over {REFERENCE} at the same corner and edge; slow/fast: the slower edge over the faster",
        f"predicted: R times C of each stage from sipitch effort through buf_1 and the {BITS} bits, chain input to",
        f"chain output, each loaded by the next cell's chain input and by {LOAD_FF:g} fF on S or SUM; the cell after",
        "bit 15 is only its load, and the ramp is taken as a step",
    ]
    return "\n".join(lines)


def run(corners, benches, extracted, work, jobs, calibration="build/calibration.json"):
    try:
        decks = {(name, corner): deck(name, corner, benches, extracted) for corner in corners for name in CHAINS}
        predicted = predictions(corners, extracted, calibration, work)
    except RuntimeError as error:
        print(f"sipitch carry: {error}")
        return 1
    results = ring.measure(decks, work, jobs, simulate)
    print(table(results, corners, predicted))
    failed = [(key, error) for key, error in results.items() if isinstance(error, Exception)]
    for (name, corner), error in failed:
        print(f"sipitch carry: {name} at {corner}: {error}")
    return 1 if failed else 0
