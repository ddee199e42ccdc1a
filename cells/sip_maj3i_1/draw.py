# generates sip_maj3i_1.mag beside this script: edit the drawing here and rerun, not the .mag
from pathlib import Path

# magic units of 0.005 um, origin at the cell's lower left
WIDTH = 644
HEIGHT = 544

# gate columns named by their nfet (M1 to M5), left edges: the A-B pair under CI, CI,
# then the generate stack
GATES = {"B1": 79, "A2": 163, "CI": 258, "A4": 353, "B5": 495}
GATE_LENGTH = 30
CONTACT_SIZE = 34

# device rows; the pair and the CI pfet are wide, the stack is narrow
NFET_BOTTOM = 47
NFET_PAIR_TOP = 177
NFET_TOP = 131
PFET_TOP = 497
PFET_WIDE_BOTTOM = 297
PFET_BOTTOM = 371
POLY_BOTTOM = 21
POLY_TOP = 523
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


scnmos = [(left(g), NFET_BOTTOM, right(g), gate_rows(g)[0]) for g in GATES]
scpmoshvt = [(left(g), gate_rows(g)[1], right(g), PFET_TOP) for g in GATES]

# diffusion between the gates; the pair's wide nfets end 0.25 um past A2 (poly.7),
# and the CI pfet's wide diffusion ends 0.25 um past CI, both 0.075 um from the next gate
ndiff = [
    (DIFF_LEFT, NFET_BOTTOM, left("B1"), NFET_PAIR_TOP),
    (right("B1"), NFET_BOTTOM, left("A2"), NFET_PAIR_TOP),
    (right("A2"), NFET_BOTTOM, left("CI"), NFET_TOP),
    (right("A2"), NFET_TOP, right("A2") + 50, NFET_PAIR_TOP),
    (right("CI"), NFET_BOTTOM, left("A4"), NFET_TOP),
    (right("A4"), NFET_BOTTOM, left("B5"), NFET_TOP),
    (right("B5"), NFET_BOTTOM, DIFF_RIGHT, NFET_TOP),
]
pdiff = [
    (DIFF_LEFT, PFET_WIDE_BOTTOM, left("B1"), PFET_TOP),
    (right("B1"), PFET_WIDE_BOTTOM, left("A2"), PFET_TOP),
    (right("A2"), PFET_WIDE_BOTTOM, left("CI"), PFET_TOP),
    (right("CI"), PFET_BOTTOM, left("A4"), PFET_TOP),
    (right("CI"), PFET_WIDE_BOTTOM, right("CI") + 50, PFET_BOTTOM),
    (right("A4"), PFET_BOTTOM, left("B5"), PFET_TOP),
    (right("B5"), PFET_BOTTOM, DIFF_RIGHT, PFET_TOP),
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


def poly_pad(cut):
    return (cut[0] - 10, cut[1] - 16, cut[2] + 10, cut[3] + 16)


poly = []
for g in GATES:
    nfet_top, pfet_bottom = gate_rows(g)
    poly += [
        (left(g), POLY_BOTTOM, right(g), NFET_BOTTOM),
        (left(g), nfet_top, right(g), pfet_bottom),
        (left(g), PFET_TOP, right(g), POLY_TOP),
    ]
poly += [poly_pad(cut) for cut in polycont]
poly.append((right("B5"), POLY_B5[1] - 16, POLY_B5[0], POLY_B5[3] + 16))

locali = [
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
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
MCON_B1 = (63, 230, 97, 264)
MCON_B5 = (561, 230, 595, 264)
viali = [MCON_B1, MCON_B5]
viali += [(29 + 92 * i, -17, 63 + 92 * i, 17) for i in range(WIDTH // 92)]
viali += [(29 + 92 * i, 527, 63 + 92 * i, 561) for i in range(WIDTH // 92)]

metal1 = [
    (0, -48, WIDTH, 48),
    (0, 496, WIDTH, 592),
    (51, 224, 607, 270),
]

# name, layer, box, port number and use; ports in the kit's order
labels = [
    ("A", "locali", (357, 357, 391, 391), 1, "signal input"),
    ("B", "locali", (561, 153, 595, 187), 2, "signal input"),
    ("CI", "locali", (425, 357, 459, 391), 3, "signal input"),
    ("CO_N", "locali", (493, 153, 527, 187), 4, "signal output"),
    ("pd_ci", "locali", (111, 123, 145, 157), None, None),
]

lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1756970231"]


def section(name, rects):
    lines.append(f"<< {name} >>")
    lines.extend("rect %d %d %d %d" % rect for rect in rects)


section("nwell", [(-38, 261, WIDTH + 38, 582)])
section("pwell", [(5, 21, WIDTH - 5, 203), (29, -17, 63, 21)])
section("scnmos", scnmos)
section("scpmoshvt", scpmoshvt)
section("ndiff", ndiff)
section("pdiff", pdiff)
section("ndiffc", ndiffc)
section("pdiffc", pdiffc)
section("poly", poly)
section("polycont", polycont)
section("locali", locali)
section("viali", viali)
section("metal1", metal1)

lines.append("<< labels >>")
for name, layer, box, port, use in labels:
    size = 340 if port else 200
    lines.append("flabel %s s %d %d %d %d 0 FreeSans %d 0 0 0 %s" % (layer, *box, size, name))
    if port:
        lines.append(f"port {port} nsew {use}")
lines += [
    "flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR",
    "port 5 nsew power bidirectional abutment",
    "flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND",
    "port 6 nsew ground bidirectional abutment",
    "flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB",
    "port 7 nsew power bidirectional",
    "flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB",
    "port 8 nsew ground bidirectional",
    "rlabel comment s 0 0 0 0 4 sip_maj3i_1",
    f"rlabel metal1 s 0 -48 {WIDTH} 48 1 VGND",
    "port 6 nsew ground bidirectional abutment",
    f"rlabel metal1 s 0 496 {WIDTH} 592 1 VPWR",
    "port 5 nsew power bidirectional abutment",
]

lines += [
    "<< properties >>",
    f"string FIXED_BBOX 0 0 {WIDTH} {HEIGHT}",
    "string LEFclass CORE",
    "string LEFsite unithd",
    "string LEFsymmetry X Y R90",
    f"string MASKHINTS_HVTP 0 250 {WIDTH} {HEIGHT}",
    f"string MASKHINTS_NPC 0 195 {WIDTH} 269",
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 582",
    "<< end >>",
]

Path(__file__).with_name("sip_maj3i_1.mag").write_text("\n".join(lines) + "\n")
