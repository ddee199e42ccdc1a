import math
import os
import re
import subprocess
from pathlib import Path

from . import kit

# lines that void a run: ngspice goes on after most of these and still exits 0
FAILURES = re.compile(
    r"^\s*(error\b.*|warning\b.*|.*\bfailed!?\s*$|.*timestep too small.*|.*simulation\(s\) aborted.*"
    r"|.*singular matrix.*|.*could not find a valid modelname.*|.*gmin stepping failed.*"
    r"|.*source stepping failed.*|.*no such vector.*|.*unknown subckt.*)",
    re.IGNORECASE | re.MULTILINE,
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def spiceinit():
    text = (kit.pdk_root() / "libs.tech" / "combined" / "spinit").read_text()
    return text.rstrip("\n") + "\nset num_threads=1\n"


def check(output, returncode=0, where="ngspice"):
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with status {returncode}")
    match = FAILURES.search(output)
    if match:
        raise SimulationError(f"{where}: {match.group(0).strip()}")
    if "Simulation executed" not in output and "No. of Data Rows" not in output:
        raise SimulationError(f"{where}: ngspice ran no analysis")


def run(deck, folder, name="deck", init=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit() if init is None else init)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
    except OSError as error:
        raise SimulationError(f"cannot run ngspice: {error}") from None
    (folder / f"{name}.out").write_text(process.stdout)
    check(process.stdout, process.returncode, str(folder / f"{name}.out"))
    return process.stdout


def figures(output, names):
    """each name printed once as 'name = number', by print or meas"""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)", output, re.MULTILINE)
        if not lines:
            raise SimulationError(f"ngspice printed no {name}")
        if len(lines) > 1:
            raise SimulationError(f"ngspice printed {name} {len(lines)} times")
        found[name] = number(lines[0], name)
    return found


def series(output, names):
    """repeated groups of 'name = number' lines, in the order printed"""
    pattern = re.compile(rf"^({'|'.join(map(re.escape, names))})[ \t]*=[ \t]*(\S+)", re.MULTILINE)
    rows = []
    row = {}
    for name, value in pattern.findall(output):
        if name != names[len(row)]:
            raise SimulationError(f"ngspice printed {name} out of order")
        row[name] = number(value, name)
        if len(row) == len(names):
            rows.append(row)
            row = {}
    if row:
        raise SimulationError(f"ngspice printed an incomplete group ({', '.join(row)})")
    return rows


def number(text, name):
    if not re.fullmatch(NUMBER, text):
        raise SimulationError(f"{name} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite: {text!r}")
    return value


def waveform(path):
    """two columns of wrdata: time and one voltage"""
    return tuple(table(path, 2))


def table(path, columns):
    """columns of wrdata with wr_singlescale, time first, as lists"""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform {path}")
    found = [[] for _ in range(columns)]
    for count, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path}:{count}: expected {columns} columns, got {line.strip()!r}")
        for column, field in zip(found, fields):
            column.append(number(field, f"{path}:{count}"))
    times = found[0]
    if len(times) < 2:
        raise SimulationError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"{path}: time does not increase")
    return found


def crossings(times, values, level, direction):
    """times where values cross level going the given way ("rise" or "fall"), by linear interpolation"""
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if (direction == "rise" and v0 < level <= v1) or (direction == "fall" and v0 > level >= v1):
            t0, t1 = times[index - 1], times[index]
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found
