# generates sip_inc_1.mag beside this file: edit the script, not the layout
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))
from celldraw import GATE_LENGTH, N_BOTTOM, POLY_BOTTOM, POLY_TOP, P_TOP, Cell

NAME = "sip_inc_1"
WIDTH = 1104

# magic units of 5 nm, y up from the bottom of the row
N_NARROW_TOP = 131
N_WIDE_TOP = 177
P_NARROW_BOTTOM = 413
P_NAND_CI_BOTTOM = 371
P_WIDE_BOTTOM = 297
POLY_JOG = 232

# gate columns, left to right: nfet left x, pfet left x, wide nfet, pfet bottom
#   A CI (carry nand2) | CI A (nand_s nand2) | CI A nand_s (oai21) | xnor (inverter)
GATES = [
    (79, 79, True, P_NARROW_BOTTOM),
    (151, 174, True, P_NAND_CI_BOTTOM),
    (341, 341, False, P_NARROW_BOTTOM),
    (451, 451, False, P_NARROW_BOTTOM),
    (639, 639, False, P_NARROW_BOTTOM),
    (723, 723, False, P_NARROW_BOTTOM),
    (807, 807, False, P_NARROW_BOTTOM),
    (995, 995, True, P_WIDE_BOTTOM),
]

# the nfets break between the four logic gates, the pfets run through
N_STRIPS = [(27, 233, True), (289, 533, False), (587, 889, False), (943, 1077, True)]
P_STRIPS = [(27, 1077)]

# a wide pfet keeps 0.25 um of its own width beside its gate (poly.7). The carry's CI
# gate jogs 0.115 um in its contact pad. Its pfet stays right so that the widening clears
# the A gate's poly by 0.075 um (poly.4), and its nfet moves left so that the nand_s
# strip starts early enough for twelve sites
P_WIDENINGS = [(124, 254, P_NAND_CI_BOTTOM), (945, 1077, P_WIDE_BOTTOM)]

NDIFFC = [
    (35, 59), (191, 59), (297, 75), (491, 59), (595, 59), (679, 59), (763, 75), (847, 75),
    (951, 59), (1035, 59), (1035, 127),
]
PDIFFC = [
    (35, 451), (119, 451), (297, 451), (381, 451), (595, 451), (763, 451), (951, 451),
    (1035, 313), (1035, 381), (1035, 449),
]

# the carry's CI reaches the nand_s nand2 by a poly bridge under the CO_N and nand_s
# risers, and the oai21 by li1 from a contact on a tab of that gate, which keeps the li1
# 0.17 um from the nand_s riser (li.3). The contact on the oai21's CI gate sits low so
# that its npc merges with the npc hint (npc.2). The inverter's gate reaches its contact
# by an arm into the nfet break after the oai21
POLYCONT = [(65, 215), (161, 215), (365, 283), (449, 169), (617, 283), (721, 215), (805, 329), (889, 215)]
BRIDGES = [(193, 199, 341, 265), (933, 199, 995, 265)]

LOCALI = [
    # vgnd and vpwr
    (35, -17, 69, 109),
    (491, -17, 525, 109),
    (679, -17, 713, 109),
    (951, -17, 985, 109),
    (35, 435, 69, 561),
    (297, 435, 331, 561),
    (595, 435, 629, 561),
    (951, 435, 985, 561),
    # S
    (1019, 59, 1085, 483),
    # A at its three gates, joined by the band
    (65, 153, 99, 391),
    (433, 169, 499, 264),
    (705, 215, 771, 264),
    # CI: the chain pin, and the track from the nand_s nand2's gate tab to the oai21's gate
    (161, 153, 195, 391),
    (365, 267, 399, 333),
    (365, 298, 667, 332),
    (601, 283, 667, 317),
    # CO_N: nfet drain, riser, pfet drain over the CI gate
    (175, 59, 263, 93),
    (229, 59, 263, 485),
    (103, 451, 263, 485),
    # nand_s: nfet drain, riser, pfet drain and on over the CI track to the oai21's gate
    (297, 59, 331, 401),
    (297, 367, 839, 401),
    (381, 367, 415, 451),
    (365, 451, 431, 485),
    (805, 313, 839, 401),
    # pd_oai over the vgnd contact between its two drains
    (579, 59, 645, 93),
    (595, 59, 629, 177),
    (595, 143, 797, 177),
    (763, 59, 797, 177),
    # xnor: nfet drain, riser, pfet drain over the nand_s gate, and the inverter's gate
    (847, 59, 907, 125),
    (873, 59, 907, 485),
    (747, 451, 907, 485),
    (873, 215, 939, 249),
]

# A crosses the CI pin and the CO_N and nand_s risers in band met1, because li1 cannot
# pass them and poly cannot pass the CI gates between the A gates
BAND = (53, 224, 767, 270)
BAND_VIAS = [(65, 230), (449, 230), (721, 230)]

LABELS = [
    ("locali", (65, 153, 99, 187), "A", "port 1 nsew signal input"),
    ("locali", (161, 153, 195, 187), "CI", "port 2 nsew signal input"),
    ("locali", (1035, 153, 1069, 187), "S", "port 3 nsew signal output"),
    ("locali", (229, 153, 263, 187), "CO_N", "port 4 nsew signal output"),
    ("locali", (297, 153, 331, 187), "nand_s", None),
    ("locali", (873, 289, 907, 323), "xnor", None),
    ("locali", (595, 143, 629, 177), "pd_oai", None),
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
