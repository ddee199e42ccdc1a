# generates sip_maj3i_2.mag beside this file: edit the script, not the layout
from pathlib import Path

NAME = "sip_maj3i_2"
WIDTH = 1104
HEIGHT = 544

# magic units of 5 nm, y up from the bottom of the row
N_BOTTOM = 47
P_TOP = 497
POLY_BOTTOM = 21
POLY_TOP = 523

# gate columns, left to right: left x, nfet width, pfet width
#   ci ci | a b (stack) | b b (pair) | a a (pair) | a b (stack)
GATES = [
    (105, 84, 200),
    (244, 84, 200),
    (340, 84, 126),
    (436, 84, 126),
    (553, 130, 200),
    (637, 130, 200),
    (721, 130, 200),
    (805, 130, 200),
    (900, 84, 126),
    (972, 84, 126),
]

# diffusion between and beside the gates: x0, x1, nfet top, pfet bottom
REGIONS = [
    (27, 105, 131, 297),
    (135, 244, 131, 297),
    (274, 340, 131, 371),
    (370, 436, 131, 371),
    (466, 553, 131, 371),
    (583, 637, 177, 297),
    (667, 721, 177, 297),
    (751, 805, 177, 297),
    (835, 900, 131, 371),
    (930, 972, 131, 371),
    (1002, 1054, 131, 371),
]

# where a wide device meets a narrow one, the wide device keeps 0.25 um
# of its own width of diffusion beside it (poly.7)
STEPS = [
    ("pdiff", 274, 297, 324, 371),
    ("ndiff", 503, 131, 553, 177),
    ("pdiff", 503, 297, 553, 371),
    ("ndiff", 835, 131, 885, 177),
    ("pdiff", 835, 297, 885, 371),
]

NDIFFC = [
    (35, 59), (187, 123), (284, 55), (476, 55), (593, 123),
    (677, 55), (761, 123), (845, 55), (1012, 59),
]
PDIFFC = [
    (35, 315), (35, 383), (35, 451), (187, 387), (284, 455), (476, 455),
    (593, 387), (677, 455), (761, 387), (845, 455), (1012, 451),
]

# poly contacts: x, y, and the x of the pad's left edge
POLYCONT = [
    (103, 215, 93),
    (326, 215, 316),
    (719, 215, 709),
    (845, 215, 835),
    (422, 290, 412),
    (982, 290, 972),
]

# poly between gates of one net
BRIDGES = [
    (135, 199, 244, 265),
    (466, 241, 553, 282),
    (583, 199, 637, 265),
    (751, 199, 805, 265),
    (835, 199, 900, 265),
]

LOCALI = [
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
    # vgnd and vpwr
    (460, -17, 526, 89),
    (460, 455, 526, 561),
    (661, -17, 727, 89),
    (661, 455, 727, 561),
    (829, -17, 895, 89),
    (829, 455, 895, 561),
    # ci
    (103, 153, 137, 391),
    # co_n at the left end, with its ring under and over the ci pair
    (35, 55, 69, 489),
    (19, 59, 85, 93),
    (19, 451, 85, 485),
    (35, 55, 334, 89),
    (35, 455, 334, 489),
    # co_n at the right end
    (996, 59, 1062, 93),
    (996, 451, 1062, 485),
    (1050, 59, 1084, 485),
    # pd_ci and pu_ci
    (171, 123, 811, 157),
    (171, 387, 811, 421),
    # a
    (310, 215, 879, 249),
    (845, 153, 879, 265),
    # b
    (406, 290, 472, 333),
    (406, 299, 1016, 333),
    (982, 274, 1016, 391),
]

# band met1 joining the two ends of co_n
BAND = (29, 243, 1090, 301)
BAND_VIAS = [(35, 255), (1050, 255)]

LABELS = [
    ("locali", (500, 215, 534, 249), "A", "port 1 nsew signal input"),
    ("locali", (845, 153, 879, 187), "A", "port 1 nsew signal input"),
    ("locali", (982, 357, 1016, 391), "B", "port 2 nsew signal input"),
    ("locali", (103, 153, 137, 187), "CI", "port 3 nsew signal input"),
    ("locali", (103, 357, 137, 391), "CI", "port 3 nsew signal input"),
    ("locali", (1050, 153, 1084, 187), "CO_N", "port 4 nsew signal output"),
    ("locali", (1050, 357, 1084, 391), "CO_N", "port 4 nsew signal output"),
    ("locali", (540, 123, 574, 157), "pd_ci", None),
    ("locali", (540, 387, 574, 421), "pu_ci", None),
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


paint("nwell", -38, 261, WIDTH + 38, 582)
paint("pwell", 5, 21, WIDTH - 5, 203)
paint("pwell", 29, -17, 63, 21)

for x, n_width, p_width in GATES:
    n_top = N_BOTTOM + n_width
    p_bottom = P_TOP - p_width
    paint("scnmos", x, N_BOTTOM, x + 30, n_top)
    paint("scpmoshvt", x, p_bottom, x + 30, P_TOP)
    paint("poly", x, POLY_BOTTOM, x + 30, N_BOTTOM)
    paint("poly", x, n_top, x + 30, p_bottom)
    paint("poly", x, P_TOP, x + 30, POLY_TOP)

for x0, x1, n_top, p_bottom in REGIONS:
    paint("ndiff", x0, N_BOTTOM, x1, n_top)
    paint("pdiff", x0, p_bottom, x1, P_TOP)
for step in STEPS:
    paint(*step)

# the pd_ci contact between the ci gates sits above the co_n ring, on a
# bump of diffusion clear of both gates
paint("ndiff", 179, 131, 229, 169)

for x, y in NDIFFC:
    paint("ndiffc", x, y, x + 34, y + 34)
for x, y in PDIFFC:
    paint("pdiffc", x, y, x + 34, y + 34)

for x, y, pad in POLYCONT:
    paint("polycont", x, y, x + 34, y + 34)
    paint("poly", pad, y - 16, pad + 54, y + 50)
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
    size = 340 if layer == "locali" else 200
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
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 582",
    f"string MASKHINTS_HVTP 0 250 {WIDTH} {HEIGHT}",
    "<< end >>",
]

out = Path(__file__).with_name(f"{NAME}.mag")
out.write_text("\n".join(lines) + "\n")
print(f"{out.name} generated by {Path(__file__).name}")
