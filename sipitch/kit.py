import os
from pathlib import Path

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72

# magic writes cells at magscale 1 2
MAG_UNIT = 0.005

RAIL_WIDTH = 0.48

# hd routing tracks
MET1_PITCH = 0.34
MET1_OFFSET = 0.17
MET2_PITCH = 0.46
MET2_OFFSET = 0.23

# chain jogs, in physical coordinates above the bottom of the row
JOG_IN = 0.85
JOG_OUT = 1.87

# the met1 tracks outside the band, where every signal pin keeps an mcon site
OUTER_TRACKS = (0.51, 0.85, 1.87, 2.21)

MCON = 0.17
MET1_MCON_ENCLOSURE = 0.03
MET1_MCON_END_ENCLOSURE = 0.06

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# process, temperature in C, supply in V
CORNER_CONDITIONS = {
    "tt_025C_1v80": ("tt", 25, 1.80),
    "ss_100C_1v60": ("ss", 100, 1.60),
}

TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A kit under PDK_ROOT ({root})")
    return path


def corner(name):
    if name not in CORNER_CONDITIONS:
        raise RuntimeError(f"unknown corner {name!r}; the corners are {', '.join(CORNER_CONDITIONS)}")
    return CORNER_CONDITIONS[name]


def kit_mag(cell):
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise RuntimeError(f"no layout of {cell} in the kit ({path})")
    return path


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def xschemrc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def spice_models():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
