import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import calibrate, effort, kit, ngspice

STAGES = calibrate.RING_STAGES
PLACEHOLDER = "{extracted}"
SUPPLY = "vpwr"
GROUND = "0"
SUPPLIES = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}

# the cells of one stage in order along the ring; the bench is benches/ring_NAME.sp
RINGS = {
    "sip_maj3i_1": ("sip_maj3i_1",),
    "maj3_1_inv_1": ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__inv_1"),
}
REFERENCE = "sip_maj3i_1"

# the input on the ring, the output onto the ring, and the ties of the other inputs
PINS = {
    "sip_maj3i_1": ("CI", "CO_N", {"A": SUPPLY, "B": GROUND}),
    "sky130_fd_sc_hd__maj3_1": ("C", "X", {"A": SUPPLY, "B": GROUND}),
    "sky130_fd_sc_hd__inv_1": ("A", "Y", {}),
}


class RingError(RuntimeError):
    pass


def bench(benches, name):
    path = Path(benches) / f"ring_{name}.sp"
    if not path.is_file():
        raise RingError(f"no bench {path}")
    return path.read_text()


def netlists(extracted, name):
    paths = [Path(extracted) / f"{cell}.spice" for cell in RINGS[name]]
    for cell, path in zip(RINGS[name], paths):
        if not path.is_file():
            raise RingError(f"no extracted netlist {path}: run signoff extract signoff/sipitch.toml {cell}")
    return paths


def ports(path):
    try:
        extracted = calibrate.parse_extracted(Path(path).read_text())
    except calibrate.CalibrationError as error:
        raise RingError(f"{path}: {error}") from None
    if extracted.name != path.stem:
        raise RingError(f"{path} holds the .subckt {extracted.name}, not {path.stem}")
    return extracted.ports


def instances(text, ports_of):
    """each instance line of the deck as its cell and a map from port to net"""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell, nets = words[-1], words[1:-1]
        if cell not in ports_of:
            raise RingError(f"{words[0]} is an instance of {cell}, which the ring does not include")
        if len(nets) != len(ports_of[cell]):
            raise RingError(f"{words[0]} has {len(nets)} nets, and {cell} has {len(ports_of[cell])} ports")
        found.append((words[0], cell, dict(zip(ports_of[cell], nets))))
    return found


def check_wiring(name, text, ports_of):
    """31 stages of the ring's cells, joined in one loop, with the supplies and ties of PINS"""
    cells = RINGS[name]
    includes = re.findall(r"^\.include\s+(.*?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    expected = [f'"{PLACEHOLDER}/{cell}.spice"' for cell in cells]
    if sorted(includes) != sorted(expected):
        raise RingError(f"the {name} bench includes {', '.join(includes) or 'nothing'}, not {', '.join(expected)}")
    found = instances(text, ports_of)
    if len(found) != STAGES * len(cells):
        raise RingError(f"the {name} bench has {len(found)} instances, not {STAGES} stages of {len(cells)}")
    driving = {}
    for instance, cell, nets in found:
        into, out, ties = PINS[cell]
        wanted = {port: net for port, net in SUPPLIES.items() if port in nets}
        wanted.update(ties)
        for port, net in wanted.items():
            if nets.get(port) != net:
                raise RingError(f"{instance} ({cell}) has {port} on {nets.get(port)}, not {net}")
        others = set(nets) - set(wanted) - {into, out}
        if others:
            raise RingError(f"{instance} ({cell}) has ports the ring does not wire: {', '.join(sorted(others))}")
        if nets[into] in driving:
            raise RingError(f"{instance} and {driving[nets[into]][0]} both take {nets[into]}")
        driving[nets[into]] = (instance, cell, nets[out])
    # the loop from the first instance's input, cell by cell in the stage order
    start = found[0][2][PINS[found[0][1]][0]]
    net = start
    for step in range(STAGES * len(cells)):
        if net not in driving:
            raise RingError(f"the {name} bench breaks at {net}: no cell takes it")
        instance, cell, net = driving[net]
        if cell != cells[step % len(cells)]:
            raise RingError(f"{instance} is a {cell} where the {name} ring has {cells[step % len(cells)]}")
    if net != start:
        raise RingError(f"the {name} bench does not close its loop at {start}")


def deck(name, corner, benches, extracted):
    process, temp, vdd = kit.corner(corner)
    paths = netlists(extracted, name)
    text = bench(benches, name)
    check_wiring(name, text, {path.stem: ports(path) for path in paths})
    title, _, rest = text.partition("\n")
    folder = str(Path(extracted).resolve())
    lines = [
        title,
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        f"vsupply {SUPPLY} 0 {vdd}",
        rest.replace(PLACEHOLDER, folder),
    ]
    return "\n".join(lines)


def simulate(text, corner, folder):
    _, _, vdd = kit.corner(corner)
    folder = Path(folder)
    # a waveform of an earlier run must not stand in for this one
    (folder / "ring.txt").unlink(missing_ok=True)
    ngspice.run(text, folder, "ring")
    times, values = ngspice.waveform(folder / "ring.txt")
    return calibrate.ring_period(times, values, vdd / 2) * 1e12


def prediction(name, loaded, constants, junction):
    """ps, t_p of the logical-effort model: each cell of a stage R times C, the two edges averaged

    loaded holds the extracted netlist of each cell of the stage. A cell drives the
    gates and input wiring of the next cell's ring pin besides its own output.
    """
    cells = RINGS[name]
    total = 0.0
    for edge in ("rise", "fall"):
        for number, cell in enumerate(cells):
            netlist = loaded[cell]
            pin, output, ties = PINS[cell]
            state = {port: 1 if net == SUPPLY else 0 for port, net in ties.items()}
            following = loaded[cells[(number + 1) % len(cells)]]
            following_pin = PINS[following.name][0]
            load = effort.input_capacitance(following, following_pin, constants["cg"])
            load += effort.wiring_capacitance(following, following_pin)
            total += effort.predict(netlist, pin, output, state, edge, load, constants, junction)
            start = 0 if edge == "rise" else 1
            edge = "rise" if effort.levels(netlist, {**state, pin: 1 - start})[output] else "fall"
    return total / 2


def predictions(corners, extracted, calibration, work):
    """{(name, corner): ps} for every ring"""
    loaded = {}
    for name in RINGS:
        for path in netlists(extracted, name):
            loaded.setdefault(path.stem, effort.load_netlist(path, path.stem))
    found = {}
    for corner in corners:
        constants = calibrate.load(calibration, corner)
        junction = effort.junction(corner, Path(work) / corner / "junction")
        for name in RINGS:
            found[(name, corner)] = prediction(name, loaded, constants, junction)
    return found


def measure(decks, work, jobs, simulate=simulate):
    """the result of simulate (here the period in ps) for each deck, or the reason it has none"""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {
            (name, corner): pool.submit(simulate, text, corner, Path(work) / corner / name)
            for (name, corner), text in decks.items()
        }
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except RuntimeError as error:
                results[key] = error
    return results


def table(results, corners, predicted):
    header = f"{'ring':<16}{'corner':<16}{'T (ps)':>10}{'t_p (ps)':>10}{'ratio':>8}{'predicted t_p (ps)':>22}"
    lines = [header, "-" * len(header)]
    for corner in corners:
        reference = results.get((REFERENCE, corner))
        for name in RINGS:
            period = results[(name, corner)]
            if isinstance(period, Exception):
                lines.append(f"{name:<16}{corner:<16}{'failed':>10}")
                continue
            ratio = f"{period / reference:.2f}" if isinstance(reference, float) else "-"
            lines.append(
                f"{name:<16}{corner:<16}{period:>10.1f}{period / (2 * STAGES):>10.1f}{ratio:>8}"
                f"{predicted[(name, corner)]:>22.1f}"
            )
    lines.append(f"t_p = T/{2 * STAGES}; ratio: t_p over that of the {REFERENCE} ring at the same corner")
    lines.append("predicted: R times C of each cell of a stage from sipitch effort, rising and falling edges averaged")
    return "\n".join(lines)


def run(corners, benches, extracted, work, jobs, calibration="build/calibration.json"):
    try:
        decks = {(name, corner): deck(name, corner, benches, extracted) for corner in corners for name in RINGS}
        predicted = predictions(corners, extracted, calibration, work)
    except RuntimeError as error:
        print(f"sipitch ring: {error}")
        return 1
    results = measure(decks, work, jobs)
    print(table(results, corners, predicted))
    failed = [(key, error) for key, error in results.items() if isinstance(error, Exception)]
    for (name, corner), error in failed:
        print(f"sipitch ring: {name} at {corner}: {error}")
    return 1 if failed else 0
