# generates sip_inc_1.mag beside this file: edit the script, not the layout
from pathlib import Path

NAME = "sip_inc_1"
WIDTH = 828
HEIGHT = 544

# magic units of 5 nm, y up from the bottom of the row
N_BOTTOM = 47
N_NARROW_TOP = 131
N_WIDE_TOP = 177
P_TOP = 497
P_NARROW_BOTTOM = 413
P_NAND_CI_BOTTOM = 371
P_WIDE_BOTTOM = 297
POLY_BOTTOM = 21
POLY_TOP = 523
GATE_LENGTH = 30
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
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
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


def spans(x0, x1, column):
    """pieces of a diffusion strip between the gates, at their nfet (column 0) or pfet (1) x"""
    edges = sorted(x for gate in GATES for x in (gate[column], gate[column] + GATE_LENGTH))
    cuts = [x0] + [x for x in edges if x0 < x < x1] + [x1]
    return list(zip(cuts[::2], cuts[1::2]))


paint("nwell", -38, 261, WIDTH + 38, 582)
paint("pwell", 5, 21, WIDTH - 5, 203)
paint("pwell", 29, -17, 63, 21)

for n_x, p_x, n_wide, p_bottom in GATES:
    n_top = N_WIDE_TOP if n_wide else N_NARROW_TOP
    paint("scnmos", n_x, N_BOTTOM, n_x + GATE_LENGTH, n_top)
    paint("scpmoshvt", p_x, p_bottom, p_x + GATE_LENGTH, P_TOP)
    paint("poly", n_x, POLY_BOTTOM, n_x + GATE_LENGTH, N_BOTTOM)
    if n_x == p_x:
        paint("poly", n_x, n_top, n_x + GATE_LENGTH, p_bottom)
    else:
        paint("poly", n_x, n_top, n_x + GATE_LENGTH, POLY_JOG)
        paint("poly", p_x, POLY_JOG, p_x + GATE_LENGTH, p_bottom)
    paint("poly", p_x, P_TOP, p_x + GATE_LENGTH, POLY_TOP)

for x0, x1, wide in N_STRIPS:
    for a, b in spans(x0, x1, 0):
        paint("ndiff", a, N_BOTTOM, b, N_WIDE_TOP if wide else N_NARROW_TOP)
for x0, x1 in P_STRIPS:
    for a, b in spans(x0, x1, 1):
        paint("pdiff", a, P_NARROW_BOTTOM, b, P_TOP)
for x0, x1, bottom in P_WIDENINGS:
    for a, b in spans(x0, x1, 1):
        paint("pdiff", a, bottom, b, P_NARROW_BOTTOM)

for x, y in NDIFFC:
    paint("ndiffc", x, y, x + 34, y + 34)
for x, y in PDIFFC:
    paint("pdiffc", x, y, x + 34, y + 34)

for bridge in BRIDGES:
    paint("poly", *bridge)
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
    f"string MASKHINTS_NPC 0 195 {WIDTH} 269",
    f"string MASKHINTS_NSDM 0 -38 {WIDTH} 203",
    f"string MASKHINTS_PSDM 0 271 {WIDTH} 582",
    "<< end >>",
]

out = Path(__file__).with_name(f"{NAME}.mag")
out.write_text("\n".join(lines) + "\n")
print(f"{out.name} generated by {Path(__file__).name}")
