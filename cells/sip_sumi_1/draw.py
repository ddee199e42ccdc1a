# generates sip_sumi_1.mag beside this file: edit the script, not the layout
from pathlib import Path

NAME = "sip_sumi_1"
WIDTH = 828
HEIGHT = 544

# magic units of 5 nm, y up from the bottom of the row
N_BOTTOM = 47
N_NARROW_TOP = 131
N_WIDE_TOP = 177
P_TOP = 497
P_NARROW_BOTTOM = 413
P_WIDE_BOTTOM = 297
POLY_BOTTOM = 21
POLY_TOP = 523
DIFF_LEFT = 27
DIFF_RIGHT = 772

# gate columns, left to right: left x and whether the devices are wide
#   S_N | co_n ci b a | a b ci | S_N, both networks alike
# S_N sits at both ends, so that no gate link has to cross it
GATES = [
    (91, False),
    (179, False),
    (285, True),
    (369, True),
    (499, True),
    (595, True),
    (690, False),
]

# the wide devices keep 0.25 um of their own width of diffusion beside them
# before it narrows (poly.7), 0.25 um outside both B gates
WIDE_LEFT = 235
WIDE_RIGHT = 675

NDIFFC = [(35, 59), (135, 55), (241, 55), (325, 123), (431, 55), (730, 59)]
PDIFFC = [(35, 425), (135, 425), (225, 455), (325, 455), (431, 455), (730, 435)]

# poly contacts, all at 1.075 um: 0.19 um over the wide nfets (licon.14) leaves
# 0.005 um of room under the 0.235 um from the wide pfets (licon.9)
POLYCONT = [89, 185, 283, 497, 593, 690]
POLYCONT_Y = 215

# A's gates joined over their VGND and VPWR contacts
BRIDGES = [(399, 205, 499, 255)]

LOCALI = [
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
    # vgnd and vpwr
    (225, 55, 291, 89),
    (241, -17, 275, 55),
    (225, 439, 259, 561),
    (415, 55, 481, 89),
    (431, -17, 465, 55),
    (415, 455, 481, 489),
    (431, 489, 465, 561),
    # S_N at both ends, joined by the band
    (19, 59, 85, 93),
    (21, 59, 55, 459),
    (19, 425, 85, 459),
    (714, 59, 780, 93),
    (714, 435, 780, 469),
    (758, 59, 792, 469),
    # sn1 over the vgnd contact between the ci and b gates
    (119, 55, 185, 89),
    (157, 55, 191, 157),
    (157, 123, 375, 157),
    # sp1 under the vpwr contact there
    (119, 425, 185, 459),
    (157, 371, 191, 459),
    (157, 371, 327, 405),
    (293, 371, 327, 489),
    (309, 455, 375, 489),
    # CO_N
    (89, 153, 123, 391),
    # CI: left gate, under sp1 and over B, up a level, and on to the right gate
    (185, 199, 219, 337),
    (185, 303, 395, 337),
    (361, 303, 395, 401),
    (361, 367, 724, 401),
    (690, 153, 724, 401),
    # B: left gate, up a level past A's contact, down to the right gate
    (267, 215, 463, 249),
    (429, 215, 463, 333),
    (429, 299, 627, 333),
    (593, 153, 627, 333),
    # A, down to the 0.85 um track
    (497, 153, 531, 265),
]

# S_N's two ends meet in band met1: every other net crosses the cell between them
BAND = (15, 237, 804, 295)
BAND_VIAS = [(21, 249), (758, 249)]

LABELS = [
    ("locali", (497, 153, 531, 187), "A", "port 1 nsew signal input"),
    ("locali", (593, 153, 627, 187), "B", "port 2 nsew signal input"),
    ("locali", (690, 153, 724, 187), "CI", "port 3 nsew signal input"),
    ("locali", (89, 153, 123, 187), "CO_N", "port 4 nsew signal input"),
    ("locali", (21, 153, 55, 187), "S_N", "port 5 nsew signal output"),
    ("locali", (200, 123, 234, 157), "sn1", None),
    ("locali", (200, 371, 234, 405), "sp1", None),
    ("nwell", (29, 527, 63, 561), "VPB", "port 8 nsew power bidirectional"),
    ("pwell", (29, -17, 63, 17), "VNB", "port 9 nsew ground bidirectional"),
    ("metal1", (29, -17, 63, 17), "VGND", "port 7 nsew ground bidirectional abutment"),
    ("metal1", (29, 527, 63, 561), "VPWR", "port 6 nsew power bidirectional abutment"),
]

ORDER = [
    "nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
    "poly", "polycont", "locali", "viali", "metal1",
]

layers = {layer: [] for layer in ORDER}


def paint(layer, x0, y0, x1, y1):
    layers[layer].append((x0, y0, x1, y1))


def strip(x0, x1):
    """(x0, x1, wide) pieces of a stretch of diffusion, split where the width steps"""
    cuts = sorted({x0, x1} | {x for x in (WIDE_LEFT, WIDE_RIGHT) if x0 < x < x1})
    return [(a, b, WIDE_LEFT <= a and b <= WIDE_RIGHT) for a, b in zip(cuts, cuts[1:])]


paint("nwell", -38, 261, WIDTH + 38, 582)
paint("pwell", 5, 21, WIDTH - 5, 203)
paint("pwell", 29, -17, 63, 21)

edges = [DIFF_LEFT]
for x, wide in GATES:
    n_top = N_WIDE_TOP if wide else N_NARROW_TOP
    p_bottom = P_WIDE_BOTTOM if wide else P_NARROW_BOTTOM
    paint("scnmos", x, N_BOTTOM, x + 30, n_top)
    paint("scpmoshvt", x, p_bottom, x + 30, P_TOP)
    paint("poly", x, POLY_BOTTOM, x + 30, N_BOTTOM)
    paint("poly", x, n_top, x + 30, p_bottom)
    paint("poly", x, P_TOP, x + 30, POLY_TOP)
    edges += [x, x + 30]
edges.append(DIFF_RIGHT)

for x0, x1 in zip(edges[::2], edges[1::2]):
    for a, b, wide in strip(x0, x1):
        paint("ndiff", a, N_BOTTOM, b, N_WIDE_TOP if wide else N_NARROW_TOP)
        paint("pdiff", a, P_WIDE_BOTTOM if wide else P_NARROW_BOTTOM, b, P_TOP)

for x, y in NDIFFC:
    paint("ndiffc", x, y, x + 34, y + 34)
for x, y in PDIFFC:
    paint("pdiffc", x, y, x + 34, y + 34)

for x in POLYCONT:
    paint("polycont", x, POLYCONT_Y, x + 34, POLYCONT_Y + 34)
    paint("poly", x - 10, POLYCONT_Y - 16, x + 44, POLYCONT_Y + 50)
for bridge in BRIDGES:
    paint("poly", *bridge)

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
    "port 7 nsew ground bidirectional abutment",
    f"rlabel metal1 s 0 496 {WIDTH} 592 1 VPWR",
    "port 6 nsew power bidirectional abutment",
    "<< properties >>",
    f"string FIXED_BBOX 0 0 {WIDTH} {HEIGHT}",
    "string LEFclass CORE",
    "string LEFsite unithd",
    "string LEFsymmetry X Y R90",
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 582",
    f"string MASKHINTS_HVTP 0 250 {WIDTH} {HEIGHT}",
    "<< end >>",
]

out = Path(__file__).with_name(f"{NAME}.mag")
out.write_text("\n".join(lines) + "\n")
print(f"{out.name} generated by {Path(__file__).name}")
