import datetime
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import chain, kit, ngspice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15

# the notes' 16/8 inverter, in um
UNIT_N = 8.0
UNIT_P = 16.0
UNIT = UNIT_N + UNIT_P

# bench 1 loads its upper 2(16/8) with an 8(16/8)
BENCH1_GATE = 8 * UNIT

# bench 2 times a 4(16/8) that drives a 16(16/8)
BENCH2_N = 4 * UNIT_N
BENCH2_P = 4 * UNIT_P
BENCH2_LOAD = 16 * UNIT

# the check inverter has its pfet as wide as its nfet, so its two edges differ
# by Rp/Rn; it sits between the bench 2 driver and load, and a side load on
# its input makes up the 96 um of gate that the bench 2 driver drives
CHECK_N = 32.0
CHECK_P = 32.0
CHECK_LOAD = BENCH2_LOAD
CHECK_SIDE = (BENCH2_N + BENCH2_P - CHECK_N - CHECK_P) / 2

# the charge check drives an 8(16/8) from the ideal source, as bench 1 loads it
CHARGE_GATE = BENCH1_GATE

CHECK_TOLERANCE = 0.25

# input ramp, 0 to 100%, about twice the fan-out-of-four delay of bench 2
RAMP_PS = {"tt_025C_1v80": 140, "ss_100C_1v60": 190}
RISE_PS = 100
FALL_PS = 1600
STOP_PS = 3200

# bisection of bench 1 over Cg from 0.25 to 5 fF/um
CG_BRACKET = (0.25, 5.0)
CL_BRACKET = tuple(cg * BENCH1_GATE * 1e-15 for cg in CG_BRACKET)
BISECTION_STEPS = 16

RING_STAGES = 31
RING_STOP_NS = 30
RING_PERIODS = 4
RING_SPREAD = 0.01

KIT_CELL = "sky130_fd_sc_hd__inv_1"

# Area, parasitics and delay (The numbers) and Lab 05: What it costs (Parts 2 and 5);
# the ring is published at 1.8 V with no corner named, and is set beside the typical one
PUBLISHED = {
    "width_um": 1.38,
    "height_um": 2.72,
    "area_um2": 3.7536,
    "nfet": {"w": 0.65, "l": 0.15, "drain_area": 0.169, "drain_perimeter": 1.82},
    "pfet": {"w": 1.0, "l": 0.15, "drain_area": 0.26, "drain_perimeter": 2.52},
    "total_ff": 1.424,
    "output_ff": 0.3519,
    "ring_period_ps": 2033.6,
    "stage_ps": 32.8,
}
PUBLISHED_RING_CORNER = "tt_025C_1v80"


class CalibrationError(RuntimeError):
    pass


# formulas of Delay models and static CMOS gates, section 3

def cg_from_bench1(cl_ff):
    return cl_ff / BENCH1_GATE


def bench2_load_ff(cg):
    return cg * BENCH2_LOAD


def rn_from_bench2(tphl_ps, cg):
    return tphl_ps / bench2_load_ff(cg) * BENCH2_N


def rp_from_bench2(tplh_ps, cg):
    return tplh_ps / bench2_load_ff(cg) * BENCH2_P


def stage_delay_ps(resistance, width, cg, load_um):
    return resistance / width * cg * load_um


def check_prediction(rn, rp, cg):
    return {
        "tphl": stage_delay_ps(rn, CHECK_N, cg, CHECK_LOAD),
        "tplh": stage_delay_ps(rp, CHECK_P, cg, CHECK_LOAD),
    }


def cg_from_charge(charge_fc, vdd):
    return charge_fc / vdd / CHARGE_GATE


def within(measured, predicted, tolerance=CHECK_TOLERANCE):
    return abs(measured / predicted - 1) <= tolerance


# bisection

def bisect(f, lo, hi, steps):
    flo = f(lo)
    fhi = f(hi)
    if not flo * fhi < 0:
        raise CalibrationError(f"no crossing between {lo:g} and {hi:g} (f = {flo:g} and {fhi:g})")
    for _ in range(steps):
        middle = (lo + hi) / 2
        fmiddle = f(middle)
        if fmiddle * flo > 0:
            lo, flo = middle, fmiddle
        else:
            hi = middle
    return lo, hi


def replay(trace, lo, hi, steps):
    """the bisection that the deck printed, checked against bisect()"""
    rows = iter(trace)

    def lookup(x):
        row = next(rows, None)
        if row is None:
            raise CalibrationError(f"the deck stopped before it evaluated {x:g}")
        if not math.isclose(row["x"], x, rel_tol=1e-9, abs_tol=0.0):
            raise CalibrationError(f"the deck evaluated {row['x']:g} where the bisection needs {x:g}")
        return row["f"]

    lo, hi = bisect(lookup, lo, hi, steps)
    extra = sum(1 for _ in rows)
    if extra:
        raise CalibrationError(f"the deck evaluated {extra} points more than the bisection needs")
    return lo, hi


def bisection_control(element, lo, hi, steps, analysis, measures, difference, extras=()):
    """ngspice control lines that bisect the value of element until difference changes sign"""
    evaluate = [
        f"alter {element} = const.bisect_x",
        analysis,
        *measures,
        f"let const.bisect_f = {difference}",
    ]
    for name, expression in extras:
        evaluate.append(f"let const.{name} = {expression}")
    evaluate.append("print " + " ".join(["const.bisect_x", "const.bisect_f"] + [f"const.{name}" for name, _ in extras]))
    lines = ["setplot const", f"let bisect_lo = {lo!r}", f"let bisect_hi = {hi!r}"]
    lines += [f"let {name} = 0" for name in ("bisect_x", "bisect_f", "bisect_flo", "bisect_k")]
    lines += [f"let {name} = 0" for name, _ in extras]
    lines += ["let const.bisect_x = const.bisect_lo", *evaluate, "let const.bisect_flo = const.bisect_f"]
    lines += ["let const.bisect_x = const.bisect_hi", *evaluate]
    lines += [
        f"while const.bisect_k < {steps}",
        "let const.bisect_x = (const.bisect_lo + const.bisect_hi) / 2",
        *evaluate,
        "if const.bisect_f * const.bisect_flo > 0",
        "let const.bisect_lo = const.bisect_x",
        "let const.bisect_flo = const.bisect_f",
        "else",
        "let const.bisect_hi = const.bisect_x",
        "end",
        "let const.bisect_k = const.bisect_k + 1",
        "end",
    ]
    return lines


def bisection_trace(output, extras=()):
    names = ["const.bisect_x", "const.bisect_f"] + [f"const.{name}" for name in extras]
    rows = ngspice.series(output, names)
    return [{key.removeprefix("const.").removeprefix("bisect_"): value for key, value in row.items()} for row in rows]


# fan-out-of-four benches

def inverter(name, node_in, node_out, wn, wp, m=1):
    # drain and source areas and perimeters are zero, as section 3 asks
    zero = "ad=0 as=0 pd=0 ps=0"
    return [
        f"x{name}n {node_out} {node_in} 0 0 {NFET} w={wn:g} l={LENGTH} {zero} m={m}",
        f"x{name}p {node_out} {node_in} vdd vdd {PFET} w={wp:g} l={LENGTH} {zero} m={m}",
    ]


def delay_measures(prefix, node_in, node_out, half):
    return [
        f"meas tran {prefix}_hl trig v({node_in}) val={half} rise=1 targ v({node_out}) val={half} fall=1",
        f"meas tran {prefix}_lh trig v({node_in}) val={half} fall=1 targ v({node_out}) val={half} rise=1",
    ]


def fo4_deck(corner):
    process, temp, vdd = kit.corner(corner)
    ramp = RAMP_PS[corner]
    half = vdd / 2
    analysis = f"tran 1p {STOP_PS}p 0 1p"
    lines = [
        f"* sipitch calibrate: fan-out-of-four benches at {corner}",
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl 0 0 {RISE_PS}p 0 {RISE_PS + ramp}p {vdd} {FALL_PS}p {vdd} {FALL_PS + ramp}p 0",
        "",
        "* bench 1: 16/8 into two 2(16/8), one driving 8(16/8), the other cl",
        *inverter("b1d", "in", "b1in", UNIT_N, UNIT_P),
        *inverter("b1a", "b1in", "b1a", UNIT_N, UNIT_P, m=2),
        *inverter("b1b", "b1in", "b1b", UNIT_N, UNIT_P, m=2),
        *inverter("b1l", "b1a", "b1al", UNIT_N, UNIT_P, m=8),
        "cl b1b 0 100f",
        "",
        "* bench 2: 16/8, 4(16/8), 16(16/8)",
        *inverter("b2d", "in", "b2in", UNIT_N, UNIT_P),
        *inverter("b2m", "b2in", "b2out", UNIT_N, UNIT_P, m=4),
        *inverter("b2l", "b2out", "b2load", UNIT_N, UNIT_P, m=16),
        "",
        f"* check: {CHECK_P:g}/{CHECK_N:g} between the bench 2 driver and load, with a side load on its input",
        *inverter("ckd", "in", "ckin", UNIT_N, UNIT_P),
        *inverter("ckm", "ckin", "ckout", CHECK_N, CHECK_P),
        *inverter("cks", "ckin", "ckside", CHECK_SIDE, CHECK_SIDE),
        *inverter("ckl", "ckout", "ckload", UNIT_N, UNIT_P, m=16),
        "",
        "* charge check: 8(16/8) on the ideal source, through vq",
        "vq in qin 0",
        *inverter("q", "qin", "qout", UNIT_N, UNIT_P, m=8),
        "",
        ".control",
        "set numdgt=12",
        analysis,
        *delay_measures("bench2", "b2in", "b2out", half),
        *delay_measures("check", "ckin", "ckout", half),
        f"meas tran charge_rise integ i(vq) from=0 to={FALL_PS}p",
        f"meas tran charge_fall integ i(vq) from={FALL_PS}p to={STOP_PS}p",
    ]
    lines += bisection_control(
        "cl",
        *CL_BRACKET,
        BISECTION_STEPS,
        analysis,
        delay_measures("load", "b1in", "b1b", half) + delay_measures("gate", "b1in", "b1a", half),
        "(load_hl + load_lh - gate_hl - gate_lh) / 2",
        extras=[("bisect_gate", "(gate_hl + gate_lh) / 2")],
    )
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def fo4(corner, folder):
    _, _, vdd = kit.corner(corner)
    output = ngspice.run(fo4_deck(corner), folder, "fo4")
    found = ngspice.figures(
        output, ["bench2_hl", "bench2_lh", "check_hl", "check_lh", "charge_rise", "charge_fall"]
    )
    trace = bisection_trace(output, extras=["bisect_gate"])
    lo, hi = replay(trace, *CL_BRACKET, BISECTION_STEPS)
    cl_ff = (lo + hi) / 2 * 1e15
    cg = cg_from_bench1(cl_ff)
    tphl = found["bench2_hl"] * 1e12
    tplh = found["bench2_lh"] * 1e12
    rn = rn_from_bench2(tphl, cg)
    rp = rp_from_bench2(tplh, cg)

    predicted = check_prediction(rn, rp, cg)
    measured = {"tphl": found["check_hl"] * 1e12, "tplh": found["check_lh"] * 1e12}
    # the source pushes charge in on the rising edge and takes it back on the falling one
    charges = [found["charge_rise"] * 1e15, -found["charge_fall"] * 1e15]
    if min(charges) <= 0:
        raise CalibrationError(f"the charge check gave {charges[0]:g} and {charges[1]:g} fC")
    charge = sum(charges) / 2
    cg_charge = cg_from_charge(charge, vdd)
    return {
        "ramp_ps": RAMP_PS[corner],
        "bench1": {
            "cl_ff": cl_ff,
            "bracket_ff": [lo * 1e15, hi * 1e15],
            "steps": BISECTION_STEPS,
            "delay_ps": trace[-1]["gate"] * 1e12,
        },
        "bench2": {"tphl_ps": tphl, "tplh_ps": tplh, "load_ff": bench2_load_ff(cg)},
        "cg": cg,
        "rn": rn,
        "rp": rp,
        "checks": {
            "inverter": {
                "sizes_um": [CHECK_P, CHECK_N],
                "measured_ps": measured,
                "predicted_ps": predicted,
                "ratio": {edge: measured[edge] / predicted[edge] for edge in measured},
                "within": all(within(measured[edge], predicted[edge]) for edge in measured),
            },
            "charge": {
                "charge_fc": charge,
                "cg": cg_charge,
                "ratio": cg / cg_charge,
                "within": within(cg, cg_charge),
            },
        },
    }


# the kit's inv_1, extracted

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: dict

    def junction(self, net):
        if self.drain == net and self.source != net:
            return self.parameters["ad"], self.parameters["pd"]
        if self.source == net and self.drain != net:
            return self.parameters["as"], self.parameters["ps"]
        raise CalibrationError(f"device {self.name} has no single terminal on {net}")


@dataclass(frozen=True)
class Extracted:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple

    def total_ff(self):
        return sum(value for _, _, value in self.capacitors)

    def on_net_ff(self, net):
        return sum(value for a, b, value in self.capacitors if net in (a, b))

    def device(self, model):
        found = [device for device in self.devices if device.model == model]
        if len(found) != 1:
            raise CalibrationError(f"{self.name} has {len(found)} devices of {model}, expected one")
        return found[0]


SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}


def capacitance_ff(text):
    match = re.fullmatch(rf"({ngspice.NUMBER})([afpn]?)", text, re.IGNORECASE)
    if not match:
        raise CalibrationError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_extracted(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise CalibrationError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckt = None
    devices, capacitors = [], []
    ended = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CalibrationError(".subckt line without a name")
            if subckt is not None:
                raise CalibrationError("more than one .subckt")
            subckt = (words[1], tuple(words[2:]))
        elif subckt is None or ended:
            raise CalibrationError(f"line outside the .subckt: {line.strip()!r}")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") and len(words) >= 6:
            parameters = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                if not value:
                    raise CalibrationError(f"unparsed device parameter {word!r}")
                try:
                    parameters[key.lower()] = ngspice.number(value, key)
                except ngspice.SimulationError as error:
                    raise CalibrationError(f"device {words[0]}: {error}") from None
            missing = {"w", "l", "ad", "as", "pd", "ps"} - set(parameters)
            if missing:
                raise CalibrationError(f"device {words[0]} lacks {', '.join(sorted(missing))}")
            devices.append(Device(words[0], *words[1:5], words[5], parameters))
        elif keyword.startswith("c") and len(words) == 4:
            capacitors.append((words[1], words[2], capacitance_ff(words[3])))
        else:
            raise CalibrationError(f"unparsed line: {line.strip()!r}")
    if subckt is None or not ended:
        raise CalibrationError("no complete .subckt")
    return Extracted(subckt[0], subckt[1], tuple(devices), tuple(capacitors))


def mag_size_um(path):
    box = chain.read(path).bbox
    return (box.x1 - box.x0) * kit.MAG_UNIT, (box.y1 - box.y0) * kit.MAG_UNIT


def extract_kit_cell(cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = kit.kit_mag(cell)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(
        "\n".join(
            [
                f"load {layout}",
                # the .ext files go here, never beside the kit's layout
                "extract path .",
                "extract all",
                "ext2spice format ngspice",
                "ext2spice subcircuit top on",
                "ext2spice cthresh 0",
                f"ext2spice -o {netlist.name}",
                "quit -noprompt",
                "",
            ]
        )
    )
    try:
        process = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
    except OSError as error:
        raise CalibrationError(f"cannot run magic: {error}") from None
    (folder / "magic.out").write_text(process.stdout)
    if process.returncode != 0 or not netlist.is_file():
        raise CalibrationError(f"magic did not extract {cell} (see {folder / 'magic.out'})")
    return layout, netlist


def kit_cell_figures(layout, netlist):
    extracted = parse_extracted(Path(netlist).read_text())
    width, height = mag_size_um(layout)
    devices = {}
    for kind, model in (("nfet", NFET), ("pfet", PFET)):
        device = extracted.device(model)
        drain_area, drain_perimeter = device.junction("Y")
        devices[kind] = {
            "model": model,
            "w": device.parameters["w"],
            "l": device.parameters["l"],
            "ad": device.parameters["ad"],
            "as": device.parameters["as"],
            "pd": device.parameters["pd"],
            "ps": device.parameters["ps"],
            "drain_area": drain_area,
            "drain_perimeter": drain_perimeter,
        }
    return {
        "width_um": width,
        "height_um": height,
        "area_um2": width * height,
        **devices,
        "total_ff": extracted.total_ff(),
        "output_ff": extracted.on_net_ff("Y"),
        "capacitors": len(extracted.capacitors),
    }


# ring oscillator

def ring_deck(corner, netlist):
    process, temp, vdd = kit.corner(corner)
    extracted = parse_extracted(Path(netlist).read_text())
    nets = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
    lines = [
        f"* sipitch calibrate: {RING_STAGES}-stage ring of the extracted {extracted.name} at {corner}",
        f'.lib "{kit.spice_models()}" {process}',
        f".temp {temp}",
        Path(netlist).read_text().strip(),
        f"vdd vpwr 0 {vdd}",
    ]
    for stage in range(RING_STAGES):
        ports = dict(nets, A=f"n{stage}", Y=f"n{(stage + 1) % RING_STAGES}")
        unknown = set(extracted.ports) - set(ports)
        if unknown:
            raise CalibrationError(f"{extracted.name} has ports the ring cannot wire: {', '.join(sorted(unknown))}")
        lines.append(f"x{stage} " + " ".join(ports[port] for port in extracted.ports) + f" {extracted.name}")
    # alternate nodes start low and high, so that one edge runs round the ring
    lines.append(".ic " + " ".join(f"v(n{stage})={0 if stage % 2 == 0 else vdd}" for stage in range(RING_STAGES)))
    lines += [
        ".control",
        f"tran 2p {RING_STOP_NS}n 0 2p uic",
        "wrdata ring.txt v(n0)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_period(times, values, threshold, periods=RING_PERIODS, spread=RING_SPREAD):
    crossings = ngspice.crossings(times, values, threshold, "rise")
    # the first lap starts from the initial condition
    intervals = [later - earlier for earlier, later in zip(crossings, crossings[1:])][1:]
    if len(intervals) < periods:
        raise CalibrationError(
            f"the ring did not oscillate within the run: {len(intervals)} full periods after the first, "
            f"{periods} needed"
        )
    mean = sum(intervals) / len(intervals)
    if (max(intervals) - min(intervals)) / mean > spread:
        raise CalibrationError(
            f"the ring's periods differ by more than {spread:.0%}: {min(intervals):g} to {max(intervals):g}"
        )
    return mean


def ring(corner, netlist, folder):
    _, _, vdd = kit.corner(corner)
    ngspice.run(ring_deck(corner, netlist), folder, "ring")
    times, values = ngspice.waveform(Path(folder) / "ring.txt")
    period = ring_period(times, values, vdd / 2) * 1e12
    return {"stages": RING_STAGES, "period_ps": period, "stage_ps": period / (2 * RING_STAGES)}


# the run

def commit():
    try:
        process = subprocess.run(
            ["git", "describe", "--always", "--dirty"], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True
        )
    except OSError:
        return "unknown"
    return process.stdout.strip() if process.returncode == 0 else "unknown"


def calibrate(corners, work, jobs):
    work = Path(work)
    layout, netlist = extract_kit_cell(KIT_CELL, work / "extract")
    kit_cell = kit_cell_figures(layout, netlist)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        benches = {corner: pool.submit(fo4, corner, work / corner / "fo4") for corner in corners}
        rings = {corner: pool.submit(ring, corner, netlist, work / corner / "ring") for corner in corners}
        results = {}
        for corner in corners:
            process, temp, vdd = kit.corner(corner)
            results[corner] = {
                "process": process,
                "temp": temp,
                "vdd": vdd,
                **benches[corner].result(),
                "ring": rings[corner].result(),
            }
    kit_cell["ring"] = {corner: results[corner].pop("ring") for corner in corners}
    return {
        "generator": "written by sipitch calibrate",
        "units": {"cg": "fF/um", "rn": "kOhm um", "rp": "kOhm um"},
        "run": {
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit(),
            "corners": list(corners),
        },
        "corners": results,
        KIT_CELL: kit_cell,
    }


def load(path, corner):
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"no calibration file {path}: run sipitch calibrate")
    try:
        data = json.loads(path.read_text())
        constants = data["corners"][corner]
        values = {key: float(constants[key]) for key in ("cg", "rn", "rp")}
    except (ValueError, KeyError, TypeError) as error:
        raise CalibrationError(f"{path}: no Cg, Rn and Rp for {corner} ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise CalibrationError(f"{path}: Cg, Rn and Rp for {corner} must be positive")
    return values


# tables

def row(label, ours, published=None, unit="", digits=4):
    text = f"  {label:<36}{ours:>12.{digits}g}"
    if published is None:
        return text + f"{'':>14} {unit}".rstrip()
    return text + f"{published:>14.{digits}g} {unit:<6}{ours / published:>8.2f} x"


def kit_cell_table(kit_cell):
    lines = [
        f"THE KIT'S INV_1 ({KIT_CELL}), EXTRACTED WITH ext2spice cthresh 0",
        "",
        f"  {'':<36}{'sipitch':>12}{'published':>14}{'ratio':>17}",
        "  " + "-" * 79,
        row("cell width", kit_cell["width_um"], PUBLISHED["width_um"], "um"),
        row("cell height", kit_cell["height_um"], PUBLISHED["height_um"], "um"),
        row("cell area", kit_cell["area_um2"], PUBLISHED["area_um2"], "um2"),
        "",
    ]
    for kind, title in (("nfet", "NMOS"), ("pfet", "PMOS")):
        device, published = kit_cell[kind], PUBLISHED[kind]
        lines += [
            f"  {title}: {device['model']}",
            row("   W", device["w"], published["w"], "um"),
            row("   L", device["l"], published["l"], "um"),
            row("   drain junction area", device["drain_area"], published["drain_area"], "um2"),
            row("   drain junction perim", device["drain_perimeter"], published["drain_perimeter"], "um"),
            row("   ad", device["ad"], unit="um2"),
            row("   as", device["as"], unit="um2"),
            row("   pd", device["pd"], unit="um"),
            row("   ps", device["ps"], unit="um"),
        ]
    lines += [
        "",
        row(f"extracted capacitance, total ({kit_cell['capacitors']} C)", kit_cell["total_ff"], PUBLISHED["total_ff"], "fF"),
        row("     ... of it on the output", kit_cell["output_ff"], PUBLISHED["output_ff"], "fF"),
    ]
    for corner, ring_figures in kit_cell["ring"].items():
        published = corner == PUBLISHED_RING_CORNER
        period = ring_figures["period_ps"]
        lines += [
            "",
            f"  RING OSCILLATOR, {ring_figures['stages']} stages, {corner}",
            row("period", period, PUBLISHED["ring_period_ps"] if published else None, "ps"),
            row("frequency", 1e6 / period, 1e6 / PUBLISHED["ring_period_ps"] if published else None, "MHz"),
            row("one stage, t_p = T/62", ring_figures["stage_ps"], PUBLISHED["stage_ps"] if published else None, "ps"),
        ]
    return "\n".join(lines)


def constants_table(results):
    corners = list(results)
    width = 16

    def line(label, values, unit=""):
        cells = "".join(f"{value:>{width}.4g}" if isinstance(value, float) else f"{value:>{width}}" for value in values)
        return f"  {label:<40}{cells}  {unit}".rstrip()

    def each(get):
        return [get(results[corner]) for corner in corners]

    lines = [
        "SKY130 DELAY CONSTANTS (Delay models and static CMOS gates, section 3; AS, AD, PS, PD = 0)",
        "",
        f"  {'':<40}" + "".join(f"{corner:>{width}}" for corner in corners),
        "  " + "-" * (40 + width * len(corners)),
        line("input ramp, 0 to 100%", each(lambda r: float(r["ramp_ps"])), "ps"),
        line("bench 1: CL at equal delays", each(lambda r: r["bench1"]["cl_ff"]), "fF"),
        line("bench 1: delay at the crossing", each(lambda r: r["bench1"]["delay_ps"]), "ps"),
        line(f"bench 1: bisection steps", each(lambda r: r["bench1"]["steps"])),
        line("Cg = CL / 192 um", each(lambda r: r["cg"]), "fF/um"),
        line("bench 2: load 384 um x Cg", each(lambda r: r["bench2"]["load_ff"]), "fF"),
        line("bench 2: t_pHL", each(lambda r: r["bench2"]["tphl_ps"]), "ps"),
        line("bench 2: t_pLH", each(lambda r: r["bench2"]["tplh_ps"]), "ps"),
        line("Rn = t_pHL x 32 um / load", each(lambda r: r["rn"]), "kOhm um"),
        line("Rp = t_pLH x 64 um / load", each(lambda r: r["rp"]), "kOhm um"),
        line("Rp / Rn", each(lambda r: r["rp"] / r["rn"])),
        "",
        f"  CHECK: a {CHECK_P:g}/{CHECK_N:g} inverter on the bench 2 edge driving 16(16/8), against R / W x Cg x 384 um",
    ]
    for edge, label in (("tphl", "t_pHL"), ("tplh", "t_pLH")):
        lines += [
            line(f"{label} measured", each(lambda r: r["checks"]["inverter"]["measured_ps"][edge]), "ps"),
            line(f"{label} predicted", each(lambda r: r["checks"]["inverter"]["predicted_ps"][edge]), "ps"),
            line(f"{label} measured / predicted", each(lambda r: r["checks"]["inverter"]["ratio"][edge])),
        ]
    lines += [
        line(f"within {CHECK_TOLERANCE:.0%}", each(lambda r: "yes" if r["checks"]["inverter"]["within"] else "NO")),
        "",
        "  CHECK: gate charge of an 8(16/8) inverter on an ideal ramp, Cg = Q / (VDD x 192 um)",
        line("charge, mean of both edges", each(lambda r: r["checks"]["charge"]["charge_fc"]), "fC"),
        line("Cg by charge", each(lambda r: r["checks"]["charge"]["cg"]), "fF/um"),
        line("Cg of bench 1 / Cg by charge", each(lambda r: r["checks"]["charge"]["ratio"])),
        line(f"within {CHECK_TOLERANCE:.0%}", each(lambda r: "yes" if r["checks"]["charge"]["within"] else "NO")),
    ]
    return "\n".join(lines)


def run(corners, out, work, jobs):
    try:
        data = calibrate(corners, work, jobs)
    except (RuntimeError, chain.LayoutError) as error:
        print(f"sipitch calibrate: {error}")
        return 1
    print(kit_cell_table(data[KIT_CELL]))
    print()
    print(constants_table(data["corners"]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # the generator's notice stays on the first line
    text = json.dumps(data, indent=2)
    out.write_text("{" + text[1:].lstrip() + "\n")
    print(f"\nwrote {out}")
    failed = [
        f"{name} at {corner}"
        for corner, result in data["corners"].items()
        for name, check in result["checks"].items()
        if not check["within"]
    ]
    if failed:
        print(f"sipitch calibrate: off by more than {CHECK_TOLERANCE:.0%}: {', '.join(failed)}")
        return 1
    return 0
