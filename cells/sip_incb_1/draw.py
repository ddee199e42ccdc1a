# generates sip_incb_1.mag beside this file: edit the script, not the layout
from pathlib import Path

NAME = "sip_incb_1"
WIDTH = 828
HEIGHT = 544

# magic units of 5 nm, y up from the bottom of the row
N_BOTTOM = 47
N_TOP = 131
P_TOP = 497
POLY_BOTTOM = 21
POLY_TOP = 523
GATE_LENGTH = 30

# gate columns, left to right: left x and the bottom of the pfet
#   A (inverter) | a_n CI_N (nor2) | a_n CI_N CO (aoi21)
# the nor2's pfets are 1.0 um, the aoi21's 0.63 um
GATES = [
    (79, 413),
    (200, 297),
    (336, 297),
    (524, 371),
    (624, 371),
    (708, 371),
]

# one nfet strip; the pfets break between the nor2 and the aoi21. The nor2's wide
# diffusion starts 0.25 um before its first gate (poly.7)
N_STRIPS = [(27, 794)]
P_STRIPS = [(27, 418), (472, 794)]
WIDE_LEFT = 150

# S's nfet contact sits higher, so that its li can enclose it from below clear of the rail
NDIFFC = [(35, 59), (150, 55), (266, 55), (376, 55), (480, 55), (664, 67), (748, 55)]
PDIFFC = [(35, 451), (150, 455), (376, 451), (480, 387), (564, 455), (664, 387), (748, 421)]

# (x, y) of each gate's contact; A's sits right of its gate, clear of the a_n wall, and
# CO's sits high on the CO run, diagonal to CI_N's to keep the poly pads apart (poly.2)
POLYCONT = [(103, 169), (199, 215), (335, 215), (522, 207), (622, 191), (706, 287)]

LOCALI = [
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
    # vgnd and vpwr
    (150, -17, 184, 105),
    (360, 55, 426, 89),
    (376, -17, 410, 55),
    (464, 55, 530, 89),
    (480, -17, 514, 55),
    (732, 55, 798, 89),
    (748, -17, 782, 55),
    (150, 439, 184, 561),
    (548, 455, 614, 489),
    (564, 489, 598, 527),
    # a_n from the inverter, over A to the nor2's gate
    (19, 59, 85, 93),
    (35, 59, 69, 485),
    (19, 451, 85, 485),
    (35, 283, 233, 317),
    (199, 199, 233, 317),
    # a_n at the aoi21's gate, reached through the band
    (522, 191, 556, 264),
    # A
    (103, 153, 137, 225),
    (103, 153, 165, 187),
    # CO: nfet drain up the free pfet gap, over the CI_N gate to the pfet drain,
    # and along the aoi21 above a_n to its CO gate
    (250, 55, 316, 89),
    (267, 55, 301, 485),
    (267, 451, 437, 485),
    (403, 298, 437, 485),
    (403, 298, 740, 332),
    (706, 271, 740, 337),
    # CI_N: the nor2's gate, then under a_n to the aoi21's
    (335, 123, 369, 391),
    (335, 123, 630, 157),
    (596, 123, 630, 225),
    (606, 191, 672, 225),
    # pu_aoi over the vpwr contact
    (480, 371, 514, 437),
    (480, 387, 698, 421),
    (664, 371, 698, 437),
    # S: nfet drain, under the CO gate, up the right edge to the pfet drain
    (664, 51, 698, 157),
    (664, 123, 808, 157),
    (774, 123, 808, 471),
    (748, 405, 808, 471),
]

# a_n crosses the cell in band met1 from the inverter to the aoi21's gate: the nor2's CO
# joins its nfet drain to its pfet drain in li1, and CI_N runs on to the aoi21 below
BAND = (23, 224, 568, 270)
BAND_VIAS = [(35, 230), (522, 230)]

LABELS = [
    ("locali", (103, 153, 137, 187), "A", "port 1 nsew signal input"),
    ("locali", (335, 357, 369, 391), "CI_N", "port 2 nsew signal input"),
    ("locali", (774, 357, 808, 391), "S", "port 3 nsew signal output"),
    ("locali", (267, 357, 301, 391), "CO", "port 4 nsew signal output"),
    ("locali", (35, 153, 69, 187), "a_n", None),
    ("nwell", (29, 527, 63, 561), "VPB", "port 7 nsew power bidirectional"),
    ("pwell", (29, -17, 63, 17), "VNB", "port 8 nsew ground bidirectional"),
    ("metal1", (29, -17, 63, 17), "VGND", "port 6 nsew ground bidirectional abutment"),
    ("metal1", (29, 527, 63, 561), "VPWR", "port 5 nsew power bidirectional abutment"),
]

ORDER = [
    "nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
    "poly", "polycont", "locali", "viali", "metal1",
]

layers = {layer: [] for layer in ORDER}


def paint(layer, x0, y0, x1, y1):
    layers[layer].append((x0, y0, x1, y1))


def spans(strips):
    """pieces of diffusion between the gates, strip by strip"""
    edges = sorted(x for gate, _ in GATES for x in (gate, gate + GATE_LENGTH))
    for x0, x1 in strips:
        cuts = [x0] + [x for x in edges if x0 < x < x1] + [x1]
        yield from zip(cuts[::2], cuts[1::2])


def p_bottom(x0, x1):
    """bottom of the pfet diffusion from x0 to x1, that of the widest gate beside it"""
    beside = [bottom for gate, bottom in GATES if gate + GATE_LENGTH >= x0 and gate <= x1]
    return min(beside)


paint("nwell", -38, 261, WIDTH + 38, 582)
paint("pwell", 5, 21, WIDTH - 5, 203)
paint("pwell", 29, -17, 63, 21)

for x, bottom in GATES:
    paint("scnmos", x, N_BOTTOM, x + GATE_LENGTH, N_TOP)
    paint("scpmoshvt", x, bottom, x + GATE_LENGTH, P_TOP)
    paint("poly", x, POLY_BOTTOM, x + GATE_LENGTH, N_BOTTOM)
    paint("poly", x, N_TOP, x + GATE_LENGTH, bottom)
    paint("poly", x, P_TOP, x + GATE_LENGTH, POLY_TOP)

for x0, x1 in spans(N_STRIPS):
    paint("ndiff", x0, N_BOTTOM, x1, N_TOP)

# the inverter's pfet diffusion is narrow up to the step, the nor2's wide
for x0, x1 in spans(P_STRIPS):
    if x0 < WIDE_LEFT < x1:
        paint("pdiff", x0, p_bottom(x0, x0), WIDE_LEFT, P_TOP)
        x0 = WIDE_LEFT
    paint("pdiff", x0, p_bottom(x0, x1), x1, P_TOP)

for x, y in NDIFFC:
    paint("ndiffc", x, y, x + 34, y + 34)
for x, y in PDIFFC:
    paint("pdiffc", x, y, x + 34, y + 34)

for x, y in POLYCONT:
    paint("polycont", x, y, x + 34, y + 34)
    paint("poly", x - 10, y - 16, x + 44, y + 50)

for rect in LOCALI:
    paint("locali", *rect)
for x in range(29, WIDTH, 92):
    paint("viali", x, -17, x + 34, 17)
    paint("viali", x, 527, x + 34, 561)
for x, y in BAND_VIAS:
    paint("viali", x, y, x + 34, y + 34)

paint("metal1", 0, -48, WIDTH, 48)
paint("metal1", 0, 496, WIDTH, 592)
paint("metal1", *BAND)

lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1756970231"]
for layer in ORDER:
    lines.append(f"<< {layer} >>")
    lines.extend(f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in layers[layer])
lines.append("<< labels >>")
for layer, (x0, y0, x1, y1), text, port in LABELS:
    size = 340 if port and layer == "locali" else 200
    lines.append(f"flabel {layer} s {x0} {y0} {x1} {y1} 0 FreeSans {size} 0 0 0 {text}")
    if port:
        lines.append(port)
lines += [
    f"rlabel comment s 0 0 0 0 4 {NAME}",
    f"rlabel metal1 s 0 -48 {WIDTH} 48 1 VGND",
    "port 6 nsew ground bidirectional abutment",
    f"rlabel metal1 s 0 496 {WIDTH} 592 1 VPWR",
    "port 5 nsew power bidirectional abutment",
    "<< properties >>",
    f"string FIXED_BBOX 0 0 {WIDTH} {HEIGHT}",
    "string LEFclass CORE",
    "string LEFsite unithd",
    "string LEFsymmetry X Y R90",
    f"string MASKHINTS_HVTP 0 250 {WIDTH} {HEIGHT}",
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 582",
    "<< end >>",
]

out = Path(__file__).with_name(f"{NAME}.mag")
out.write_text("\n".join(lines) + "\n")
print(f"{out.name} generated by {Path(__file__).name}")
