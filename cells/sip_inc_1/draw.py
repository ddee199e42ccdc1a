# generates sip_inc_1.mag beside this file: edit the script, not the layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))
from celldraw import GATE_LENGTH, N_BOTTOM, POLY_BOTTOM, POLY_TOP, P_TOP, Cell

NAME = "sip_inc_1"
WIDTH = 828

# magic units of 5 nm, y up from the bottom of the row
N_NARROW_TOP = 131
N_WIDE_TOP = 177
P_NARROW_BOTTOM = 413
P_NAND_CI_BOTTOM = 371
P_WIDE_BOTTOM = 297
POLY_JOG = 232

# gate columns, left to right: nfet left x, pfet left x, wide nfet, pfet bottom
#   A CI (nand2) | CI A CO_N (oai21) | xnor (inverter)
GATES = [
    (79, 79, True, P_NARROW_BOTTOM),
    (163, 174, True, P_NAND_CI_BOTTOM),
    (357, 357, False, P_NARROW_BOTTOM),
    (441, 441, False, P_NARROW_BOTTOM),
    (525, 525, False, P_NARROW_BOTTOM),
    (719, 719, True, P_WIDE_BOTTOM),
]

# the nfets break after the nand2 and after the oai21, the pfets run through
N_STRIPS = [(27, 245, True), (305, 607, False), (667, 801, True)]
P_STRIPS = [(27, 801)]

# a wide pfet keeps 0.25 um of its own width beside its gate (poly.7); the nand2's CI
# pfet sits 0.055 um right of its nfet, jogging in the contact pad, so that its widening
# clears the A gate's poly by 0.075 um (poly.4)
P_WIDENINGS = [(124, 254, P_NAND_CI_BOTTOM), (669, 801, P_WIDE_BOTTOM)]

NDIFFC = [(35, 59), (203, 59), (313, 59), (397, 59), (481, 75), (565, 75), (675, 59), (759, 59), (759, 127)]
PDIFFC = [(35, 451), (119, 451), (313, 451), (481, 451), (675, 451), (759, 313), (759, 381), (759, 449)]

# the two CI gates meet in a poly bridge across the nfet break, under the CO_N riser;
# the inverter's gate reaches its contact by an arm into the break after the oai21
POLYCONT = [(65, 215), (161, 215), (439, 215), (523, 329), (607, 215)]
BRIDGES = [(193, 199, 357, 265), (651, 199, 719, 265)]

LOCALI = [
    # vgnd and vpwr
    (35, -17, 69, 109),
    (397, -17, 431, 109),
    (675, -17, 709, 109),
    (35, 435, 69, 561),
    (313, 435, 347, 561),
    (675, 435, 709, 561),
    # S
    (743, 59, 809, 483),
    # A at both of its gates, joined by the band
    (65, 153, 99, 391),
    (423, 215, 489, 264),
    # CI
    (161, 153, 195, 391),
    # CO_N: nfet drain, riser, pfet drain over the CI gate, and on to its oai21 gate
    (187, 59, 253, 93),
    (229, 59, 263, 485),
    (103, 451, 263, 485),
    (229, 329, 557, 363),
    (523, 313, 557, 379),
    # pd_oai over the vgnd contact between its two drains
    (297, 59, 363, 93),
    (313, 59, 347, 177),
    (313, 143, 515, 177),
    (481, 59, 515, 177),
    # xnor: nfet drain, riser, pfet drain over the CO_N gate, and the inverter's gate
    (565, 59, 625, 125),
    (591, 59, 625, 485),
    (465, 451, 625, 485),
    (591, 215, 657, 249),
]

# A crosses the cell in band met1: the CO_N riser joins an nfet drain to a pfet drain
# between the two A gates, and poly cannot pass the CI gates between them
BAND = (53, 224, 485, 270)
BAND_VIAS = [(65, 230), (439, 230)]

LABELS = [
    ("locali", (65, 153, 99, 187), "A", "port 1 nsew signal input"),
    ("locali", (161, 153, 195, 187), "CI", "port 2 nsew signal input"),
    ("locali", (759, 153, 793, 187), "S", "port 3 nsew signal output"),
    ("locali", (229, 153, 263, 187), "CO_N", "port 4 nsew signal output"),
    ("locali", (591, 289, 625, 323), "xnor", None),
    ("locali", (313, 143, 347, 177), "pd_oai", None),
]


def spans(x0, x1, column):
    """pieces of a diffusion strip between the gates, at their nfet (column 0) or pfet (1) x"""
    edges = sorted(x for gate in GATES for x in (gate[column], gate[column] + GATE_LENGTH))
    cuts = [x0] + [x for x in edges if x0 < x < x1] + [x1]
    return list(zip(cuts[::2], cuts[1::2]))


cell = Cell(NAME, WIDTH)
for n_x, p_x, n_wide, p_bottom in GATES:
    n_top = N_WIDE_TOP if n_wide else N_NARROW_TOP
    cell.paint("scnmos", n_x, N_BOTTOM, n_x + GATE_LENGTH, n_top)
    cell.paint("scpmoshvt", p_x, p_bottom, p_x + GATE_LENGTH, P_TOP)
    cell.paint("poly", n_x, POLY_BOTTOM, n_x + GATE_LENGTH, N_BOTTOM)
    if n_x == p_x:
        cell.paint("poly", n_x, n_top, n_x + GATE_LENGTH, p_bottom)
    else:
        cell.paint("poly", n_x, n_top, n_x + GATE_LENGTH, POLY_JOG)
        cell.paint("poly", p_x, POLY_JOG, p_x + GATE_LENGTH, p_bottom)
    cell.paint("poly", p_x, P_TOP, p_x + GATE_LENGTH, POLY_TOP)

for x0, x1, wide in N_STRIPS:
    for a, b in spans(x0, x1, 0):
        cell.paint("ndiff", a, N_BOTTOM, b, N_WIDE_TOP if wide else N_NARROW_TOP)
for x0, x1 in P_STRIPS:
    for a, b in spans(x0, x1, 1):
        cell.paint("pdiff", a, P_NARROW_BOTTOM, b, P_TOP)
for x0, x1, bottom in P_WIDENINGS:
    for a, b in spans(x0, x1, 1):
        cell.paint("pdiff", a, bottom, b, P_NARROW_BOTTOM)

for x, y in NDIFFC:
    cell.contact("ndiffc", x, y)
for x, y in PDIFFC:
    cell.contact("pdiffc", x, y)

for bridge in BRIDGES:
    cell.paint("poly", *bridge)
for x, y in POLYCONT:
    cell.poly_contact(x, y)

for rect in LOCALI:
    cell.paint("locali", *rect)
cell.rail_contacts()
cell.band(BAND, BAND_VIAS)

out = Path(__file__).with_name(f"{NAME}.mag")
out.write_text(cell.text(LABELS, ("HVTP", "NPC", "NSDM", "PSDM")))
print(f"{out.name} generated by {Path(__file__).name}")
