# generates sip_prio_1.mag beside this file: edit the script, not the layout
from pathlib import Path

NAME = "sip_prio_1"
WIDTH = 644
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
GATE_LENGTH = 30

# gate columns, left to right: left x and whether the devices are wide
#   REQ (req_n inverter) | REQ KILL_IN (KILL_OUT_N nor) | KILL_IN req_n (GRANT nor)
GATES = [
    (79, False),
    (174, True),
    (258, True),
    (446, True),
    (530, True),
]

# one nfet strip; the pfets break between the two nors. Both widen 0.25 um before
# the first wide gate (poly.7) and 0.075 um after the inverter's gate
N_STRIPS = [(27, 612)]
P_STRIPS = [(27, 340), (394, 612)]
WIDE_LEFT = 124

NDIFFC = [(35, 59), (124, 55), (214, 75), (350, 55), (486, 75), (570, 59)]
PDIFFC = [(35, 451), (124, 455), (298, 433), (402, 433), (570, 451)]

POLYCONT_Y = 215
# REQ and KILL_IN each drive two neighbouring gates through a poly bridge
BRIDGES = [(79, 199, 204, 265), (258, 199, 476, 265)]
POLYCONT = [120, 357, 554]

LOCALI = [
    # rails
    (0, -17, WIDTH, 17),
    (0, 527, WIDTH, 561),
    # vgnd and vpwr
    (124, -17, 158, 105),
    (350, -17, 384, 105),
    (570, -17, 604, 109),
    (124, 439, 158, 561),
    (570, 435, 604, 561),
    # req_n from the inverter, its gate is reached through the band
    (19, 59, 85, 93),
    (35, 59, 69, 485),
    (19, 451, 85, 485),
    (554, 199, 588, 265),
    # REQ
    (120, 153, 154, 391),
    # KILL_OUT_N
    (214, 59, 255, 467),
    (214, 433, 348, 467),
    # KILL_IN
    (357, 153, 391, 391),
    # GRANT
    (486, 59, 520, 467),
    (386, 433, 520, 467),
]

# req_n crosses the cell in band met1: between the inverter and the req_n gate, KILL_OUT_N and
# GRANT each join an nfet drain to a pfet drain in li1, and poly cannot cross the gate columns
BAND = (23, 224, 600, 270)
BAND_VIAS = [(35, 230), (554, 230)]

LABELS = [
    ("locali", (120, 153, 154, 187), "REQ", "port 1 nsew signal input"),
    ("locali", (357, 153, 391, 187), "KILL_IN", "port 2 nsew signal input"),
    ("locali", (486, 153, 520, 187), "GRANT", "port 3 nsew signal output"),
    ("locali", (221, 153, 255, 187), "KILL_OUT_N", "port 4 nsew signal output"),
    ("locali", (35, 153, 69, 187), "req_n", None),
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


paint("nwell", -38, 261, WIDTH + 38, 582)
paint("pwell", 5, 21, WIDTH - 5, 203)
paint("pwell", 29, -17, 63, 21)

for x, wide in GATES:
    n_top = N_WIDE_TOP if wide else N_NARROW_TOP
    p_bottom = P_WIDE_BOTTOM if wide else P_NARROW_BOTTOM
    paint("scnmos", x, N_BOTTOM, x + GATE_LENGTH, n_top)
    paint("scpmoshvt", x, p_bottom, x + GATE_LENGTH, P_TOP)
    paint("poly", x, POLY_BOTTOM, x + GATE_LENGTH, N_BOTTOM)
    paint("poly", x, n_top, x + GATE_LENGTH, p_bottom)
    paint("poly", x, P_TOP, x + GATE_LENGTH, POLY_TOP)

# the inverter's diffusion is narrow up to the step, the rest wide
for x0, x1 in spans(N_STRIPS):
    if x0 < WIDE_LEFT < x1:
        paint("ndiff", x0, N_BOTTOM, WIDE_LEFT, N_NARROW_TOP)
        x0 = WIDE_LEFT
    paint("ndiff", x0, N_BOTTOM, x1, N_WIDE_TOP if x0 >= WIDE_LEFT else N_NARROW_TOP)
for x0, x1 in spans(P_STRIPS):
    if x0 < WIDE_LEFT < x1:
        paint("pdiff", x0, P_NARROW_BOTTOM, WIDE_LEFT, P_TOP)
        x0 = WIDE_LEFT
    paint("pdiff", x0, P_WIDE_BOTTOM if x0 >= WIDE_LEFT else P_NARROW_BOTTOM, x1, P_TOP)

for x, y in NDIFFC:
    paint("ndiffc", x, y, x + 34, y + 34)
for x, y in PDIFFC:
    paint("pdiffc", x, y, x + 34, y + 34)

for bridge in BRIDGES:
    paint("poly", *bridge)
for x in POLYCONT:
    paint("polycont", x, POLYCONT_Y, x + 34, POLYCONT_Y + 34)
    paint("poly", x - 10, POLYCONT_Y - 16, x + 44, POLYCONT_Y + 50)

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
