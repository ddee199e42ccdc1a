# generates sip_maj3i_1.mag beside this script: edit the drawing here and rerun, not the .mag
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))
from celldraw import CONTACT_SIZE, GATE_LENGTH, N_BOTTOM, P_TOP, Cell

# magic units of 0.005 um, origin at the cell's lower left
WIDTH = 644

# gate columns named by their nfet (M1 to M5), left edges: the A-B pair under CI, CI,
# then the generate stack
GATES = {"B1": 79, "A2": 163, "CI": 258, "A4": 353, "B5": 495}

# device rows; the pair and the CI pfet are wide, the stack is narrow
NFET_PAIR_TOP = 177
NFET_TOP = 131
PFET_WIDE_BOTTOM = 297
PFET_BOTTOM = 371
DIFF_LEFT = 27
DIFF_RIGHT = 607


def left(gate):
    return GATES[gate]


def right(gate):
    return GATES[gate] + GATE_LENGTH


def gate_rows(gate):
    nfet_top = NFET_PAIR_TOP if gate in ("B1", "A2") else NFET_TOP
    pfet_bottom = PFET_WIDE_BOTTOM if gate in ("B1", "A2", "CI") else PFET_BOTTOM
    return nfet_top, pfet_bottom


# diffusion between the gates; the pair's wide nfets end 0.25 um past A2 (poly.7),
# and the CI pfet's wide diffusion ends 0.25 um past CI, both 0.075 um from the next gate
ndiff = [
    (DIFF_LEFT, N_BOTTOM, left("B1"), NFET_PAIR_TOP),
    (right("B1"), N_BOTTOM, left("A2"), NFET_PAIR_TOP),
    (right("A2"), N_BOTTOM, left("CI"), NFET_TOP),
    (right("A2"), NFET_TOP, right("A2") + 50, NFET_PAIR_TOP),
    (right("CI"), N_BOTTOM, left("A4"), NFET_TOP),
    (right("A4"), N_BOTTOM, left("B5"), NFET_TOP),
    (right("B5"), N_BOTTOM, DIFF_RIGHT, NFET_TOP),
]
pdiff = [
    (DIFF_LEFT, PFET_WIDE_BOTTOM, left("B1"), P_TOP),
    (right("B1"), PFET_WIDE_BOTTOM, left("A2"), P_TOP),
    (right("A2"), PFET_WIDE_BOTTOM, left("CI"), P_TOP),
    (right("CI"), PFET_BOTTOM, left("A4"), P_TOP),
    (right("CI"), PFET_WIDE_BOTTOM, right("CI") + 50, PFET_BOTTOM),
    (right("A4"), PFET_BOTTOM, left("B5"), P_TOP),
    (right("B5"), PFET_BOTTOM, DIFF_RIGHT, P_TOP),
]


def contact(x, y):
    return (x, y, x + CONTACT_SIZE, y + CONTACT_SIZE)


# diffusion contacts by net
PD_CI_OUTER = contact(35, 123)
PD_CI_INNER = contact(203, 71)
PU_CI_OUTER = contact(35, 351)
PU_CI_INNER = contact(203, 351)
VGND_PAIR = contact(119, 55)
VPWR_PAIR = contact(119, 455)
CO_N_NFET = contact(298, 55)
CO_N_PFET = contact(298, 455)
VGND_STACK = contact(561, 55)
VPWR_STACK = contact(561, 455)

ndiffc = [PD_CI_OUTER, PD_CI_INNER, VGND_PAIR, CO_N_NFET, VGND_STACK]
pdiffc = [PU_CI_OUTER, PU_CI_INNER, VPWR_PAIR, CO_N_PFET, VPWR_STACK]

# gate contacts, all in the kit's nitride poly cut band (0.975 to 1.345 um), which runs
# from edge to edge so that it merges with the neighbours'; B5 reaches its contact by a
# poly arm under the CO_N strip
POLY_B1 = contact(63, 215)
POLY_A2 = contact(165, 215)
POLY_CI = contact(261, 215)
POLY_A4 = contact(357, 215)
POLY_B5 = contact(561, 215)
polycont = [POLY_B1, POLY_A2, POLY_CI, POLY_A4, POLY_B5]

B5_ARM = (right("B5"), POLY_B5[1] - 16, POLY_B5[0], POLY_B5[3] + 16)

locali = [
    # VGND and VPWR
    (103, 55, 169, 89),
    (119, 17, 153, 55),
    (103, 455, 169, 489),
    (119, 489, 153, 527),
    (561, 17, 595, 105),
    (561, 439, 595, 527),
    # pd_ci over the VGND contact of the pair
    (19, 123, 237, 157),
    (203, 55, 237, 123),
    # pu_ci under the VPWR contact of the pair
    (19, 351, 253, 385),
    # CO_N: both bars over the stack and the strip on B5's gate
    (282, 55, 527, 89),
    (282, 455, 527, 489),
    (493, 89, 527, 455),
    # CI: gate contact, down the CO_N node and along the stack to its strip
    (245, 215, 311, 249),
    (277, 123, 311, 215),
    (311, 123, 459, 157),
    (425, 157, 459, 391),
    # A: A4's contact, up to the 1.87 um track, and over to A2
    (357, 199, 391, 391),
    (165, 283, 357, 317),
    (165, 199, 199, 283),
    # B: B1's contact under the band, and B5's past the CO_N strip
    (63, 199, 97, 265),
    (561, 153, 595, 270),
]

# B1 and B5 meet in band met1: B5's contact lies outside the CO_N strip, and the one
# li1 track that crosses the CI column above CI's contact is A's
BAND = (51, 224, 607, 270)
BAND_VIAS = [(63, 230), (561, 230)]

# ports in the kit's order
labels = [
    ("locali", (357, 357, 391, 391), "A", "port 1 nsew signal input"),
    ("locali", (561, 153, 595, 187), "B", "port 2 nsew signal input"),
    ("locali", (425, 357, 459, 391), "CI", "port 3 nsew signal input"),
    ("locali", (493, 153, 527, 187), "CO_N", "port 4 nsew signal output"),
    ("locali", (111, 123, 145, 157), "pd_ci", None),
]

cell = Cell("sip_maj3i_1", WIDTH)
for g in GATES:
    cell.gate(left(g), *gate_rows(g))
for layer, rects in (("ndiff", ndiff), ("pdiff", pdiff), ("ndiffc", ndiffc), ("pdiffc", pdiffc)):
    for rect in rects:
        cell.paint(layer, *rect)
for x, y, _, _ in polycont:
    cell.poly_contact(x, y)
cell.paint("poly", *B5_ARM)
for rect in locali:
    cell.paint("locali", *rect)
cell.band(BAND, BAND_VIAS)

# this cell's .mag has its rail mcons bottom row first and its supply labels in port
# order, where the other cells interleave the rows and start from VPB
for y in (-17, 527):
    for x in range(29, WIDTH, 92):
        cell.contact("viali", x, y)
hints = ("HVTP", "NPC", "NSDM", "PSDM")
supplies = ("VPWR", "VGND", "VPB", "VNB")
Path(__file__).with_name("sip_maj3i_1.mag").write_text(cell.text(labels, hints, supplies))
