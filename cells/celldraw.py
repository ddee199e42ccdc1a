# magic units of 5 nm, y up from the bottom of the row
HEIGHT = 544
N_BOTTOM = 47
P_TOP = 497
POLY_BOTTOM = 21
POLY_TOP = 523
GATE_LENGTH = 30
CONTACT_SIZE = 34

LAYERS = [
    "nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
    "poly", "polycont", "locali", "viali", "metal1",
]

# supply pins: port number counted on from the last signal port, layer, box, use
SUPPLIES = {
    "VPWR": (0, "metal1", (29, 527, 63, 561), "power bidirectional abutment"),
    "VGND": (1, "metal1", (29, -17, 63, 17), "ground bidirectional abutment"),
    "VPB": (2, "nwell", (29, 527, 63, 561), "power bidirectional"),
    "VNB": (3, "pwell", (29, -17, 63, 17), "ground bidirectional"),
}

# mask hints across the cell: bottom and top
HINTS = {
    "HVTP": (250, HEIGHT),
    "NPC": (195, 269),
    "NSDM": (-38, 203),
    "PSDM": (271, 582),
}


class Cell:
    def __init__(self, name, width):
        self.name = name
        self.width = width
        self.layers = {layer: [] for layer in LAYERS}
        self.gates = []
        # wells
        self.paint("nwell", -38, 261, width + 38, 582)
        self.paint("pwell", 5, 21, width - 5, 203)
        self.paint("pwell", 29, -17, 63, 21)
        # rails
        self.paint("locali", 0, -17, width, 17)
        self.paint("locali", 0, 527, width, 561)
        self.paint("metal1", 0, -48, width, 48)
        self.paint("metal1", 0, 496, width, 592)

    def paint(self, layer, x0, y0, x1, y1):
        self.layers[layer].append((x0, y0, x1, y1))

    def contact(self, layer, x, y):
        self.paint(layer, x, y, x + CONTACT_SIZE, y + CONTACT_SIZE)

    def gate(self, x, n_top, p_bottom):
        self.paint("scnmos", x, N_BOTTOM, x + GATE_LENGTH, n_top)
        self.paint("scpmoshvt", x, p_bottom, x + GATE_LENGTH, P_TOP)
        self.paint("poly", x, POLY_BOTTOM, x + GATE_LENGTH, N_BOTTOM)
        self.paint("poly", x, n_top, x + GATE_LENGTH, p_bottom)
        self.paint("poly", x, P_TOP, x + GATE_LENGTH, POLY_TOP)
        self.gates.append(x)

    def spans(self, strips):
        """pieces of diffusion between the gates drawn so far, strip by strip"""
        edges = sorted(x for gate in self.gates for x in (gate, gate + GATE_LENGTH))
        for x0, x1 in strips:
            cuts = [x0] + [x for x in edges if x0 < x < x1] + [x1]
            yield from zip(cuts[::2], cuts[1::2])

    def poly_contact(self, x, y):
        self.contact("polycont", x, y)
        self.paint("poly", x - 10, y - 16, x + CONTACT_SIZE + 10, y + CONTACT_SIZE + 16)

    def rail_contacts(self):
        for x in range(29, self.width, 92):
            self.contact("viali", x, -17)
            self.contact("viali", x, 527)

    def band(self, box, vias):
        for x, y in vias:
            self.contact("viali", x, y)
        self.paint("metal1", *box)

    def text(self, labels, hints, supplies=("VPB", "VNB", "VGND", "VPWR"), net_size=200):
        """the .mag: labels are (layer, box, text, port line or None), hints name the
        MASKHINTS rows in the order written"""
        lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 1756970231"]
        for layer, rects in self.layers.items():
            lines.append(f"<< {layer} >>")
            lines.extend(f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in rects)

        lines.append("<< labels >>")
        for layer, box, text, port in labels:
            lines.append(flabel(layer, box, 340 if port else net_size, text))
            if port:
                lines.append(port)
        first = len({port for *_, port in labels if port}) + 1
        for name in supplies:
            offset, layer, box, use = SUPPLIES[name]
            lines.append(flabel(layer, box, 200, name))
            lines.append(f"port {first + offset} nsew {use}")
        lines += [
            f"rlabel comment s 0 0 0 0 4 {self.name}",
            f"rlabel metal1 s 0 -48 {self.width} 48 1 VGND",
            f"port {first + 1} nsew ground bidirectional abutment",
            f"rlabel metal1 s 0 496 {self.width} 592 1 VPWR",
            f"port {first} nsew power bidirectional abutment",
        ]

        lines += [
            "<< properties >>",
            f"string FIXED_BBOX 0 0 {self.width} {HEIGHT}",
            "string LEFclass CORE",
            "string LEFsite unithd",
            "string LEFsymmetry X Y R90",
        ]
        for hint in hints:
            y0, y1 = HINTS[hint]
            lines.append(f"string MASKHINTS_{hint} 0 {y0} {self.width} {y1}")
        lines.append("<< end >>")
        return "\n".join(lines) + "\n"


def flabel(layer, box, size, text):
    x0, y0, x1, y1 = box
    return f"flabel {layer} s {x0} {y0} {x1} {y1} 0 FreeSans {size} 0 0 0 {text}"
