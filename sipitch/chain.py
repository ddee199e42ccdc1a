from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .library import CELLS

# every type name of magic's sky130A technology (types section), with its aliases
TYPES = """
    dnwell,dnw isosubstrate,isosub photodiode,photo nwell,nw pwell,pw rpw,rpwell
    obswell pbase,npn nbase,pnp nmos,ntransistor,nfet scnmos,scntransistor,scnfet
    npd,npdfet,sramnfet npass,npassfet,srampassfet pmos,ptransistor,pfet
    scpmos,scptransistor,scpfet scpmoshvt,scpfethvt ppu,ppufet,srampfet nnmos,nntransistor,nnfet
    mvnmos,mvntransistor,mvnfet mvpmos,mvptransistor,mvpfet mvnnmos,mvnntransistor,mvnnfet
    mvnmosesd,mvntransistoresd,mvnfetesd mvpmosesd,mvptransistoresd,mvpfetesd
    varactor,varact,var mvvaractor,mvvaract,mvvar pmoslvt,pfetlvt pmosmvt,pfetmvt pmoshvt,pfethvt
    nmoslvt,nfetlvt varactorhvt,varacthvt,varhvt nsonos,sonos sramnvar,corenvar,corenvaractor
    srampvar,corepvar,corepvaractor fomfill ndiff,ndiffusion,ndif pdiff,pdiffusion,pdif
    mvndiff,mvndiffusion,mvndif mvpdiff,mvpdiffusion,mvpdif ndiffc,ndcontact,ndc
    pdiffc,pdcontact,pdc mvndiffc,mvndcontact,mvndc mvpdiffc,mvpdcontact,mvpdc
    psubdiff,psubstratepdiff,ppdiff,ppd,psd,ptap nsubdiff,nsubstratendiff,nndiff,nnd,nsd,ntap
    mvpsubdiff,mvpsubstratepdiff,mvppdiff,mvppd,mvpsd,mvptap
    mvnsubdiff,mvnsubstratendiff,mvnndiff,mvnnd,mvnsd,mvntap
    psubdiffcont,psubstratepcontact,psc,ptapc nsubdiffcont,nsubstratencontact,nsc,ntapc
    mvpsubdiffcont,mvpsubstratepcontact,mvpsc,mvptapc
    mvnsubdiffcont,mvnsubstratencontact,mvnsc,mvntapc extdrain,ed obsactive mvobsactive
    poly,p,polysilicon polycont,pc,pcontact,polycut,polyc xpolycontact,xpolyc,xpc polyfill
    npolyres,npres,mrp1 ppolyres,ppres,xhrpoly xpolyres,xpres,xres,uhrpoly ndiffres,rnd,rdn,rndiff
    pdiffres,rpd,rdp,rpdiff mvndiffres,mvrnd,mvrdn,mvrndiff mvpdiffres,mvrpd,mvrdp,mvrpdiff
    rmp pdiode,pdi ndiode,ndi nndiode,nndi pdiodec,pdic ndiodec,ndic nndiodec,nndic
    mvpdiode,mvpdi mvndiode,mvndi mvpdiodec,mvpdic mvndiodec,mvndic pdiodelvt,pdilvt
    pdiodehvt,pdihvt ndiodelvt,ndilvt pdiodelvtc,pdilvtc pdiodehvtc,pdihvtc ndiodelvtc,ndilvtc
    locali,li1,li corelocali,coreli1,coreli rlocali,rli1,rli viali,vial,mcon,m1c,v0 obsli1,obsli
    obsli1c,obsmcon lifill metal1,m1,met1 rmetal1,rm1,rmet1 via1,m2contact,m2cut,m2c,via,v,v1
    obsm1 m1fill metal2,m2,met2 rmetal2,rm2,rmet2 via2,m3contact,m3cut,m3c,v2 obsm2
    m2fill metal3,m3,met3 rmetal3,rm3,rmet3 obsm3 via3,v3 m3fill mimcap,mim,capm
    mimcapcontact,mimcapc,mimcc,capmc metal4,m4,met4 rmetal4,rm4,rmet4 obsm4 via4,v4 m4fill
    mimcap2,mim2,capm2 mimcap2contact,mimcap2c,mim2cc,capm2c metal5,m5,met5 rm5,rmetal5,rmet5
    obsm5 m5fill mrdlcontact,mrdlc,pi1 metalrdl,mrdl,metrdl,rdl obsmrdl pi2 ubm glass fillblock
    comment obscomment
"""

LAYERS = {
    name: group.split(",")[0] for group in TYPES.split() for name in group.split(",")
}

# locali and every contact with li1 on top (contact section), while the li1 resistor,
# core li1, obstruction and fill types are read and ignored
LI1 = {
    "locali", "viali", "polycont", "xpolycontact",
    "ndiffc", "pdiffc", "mvndiffc", "mvpdiffc",
    "psubdiffcont", "nsubdiffcont", "mvpsubdiffcont", "mvnsubdiffcont",
    "ndiodec", "pdiodec", "nndiodec", "mvndiodec", "mvpdiodec",
    "ndiodelvtc", "pdiodelvtc", "pdiodehvtc",
}

# every type that draws met1, contacts and obstructions included
MET1 = {"metal1", "rmetal1", "via1", "obsm1", "m1fill", "viali", "obsli1c"}

# magic's own sections, read and ignored
MAGIC_SECTIONS = {"checkpaint", "error_p", "error_s", "error_ps"}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    box: Rect


@dataclass
class Layout:
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    bbox: Rect = None


@dataclass(frozen=True)
class Jog:
    # mag units: the mcon centre height above the row bottom, and closed ranges
    # of the mcon centre x in cell coordinates
    height: int
    li1: tuple
    in_cell: tuple
    sites: tuple
    track: int = None


@dataclass(frozen=True)
class PinResult:
    pin: str
    passed: bool
    jogs: tuple = ()
    reason: str = ""


def units(value):
    count = round(value / kit.MAG_UNIT)
    if abs(count * kit.MAG_UNIT - value) > 1e-9:
        raise ValueError(f"{value} um is off the {kit.MAG_UNIT} um grid")
    return count


def microns(count):
    text = f"{count * kit.MAG_UNIT:.3f}"
    return text[:-1] if text.endswith("0") else text


def _integers(words, count):
    if len(words) != count:
        raise ValueError(f"expected {count} numbers, found {len(words)}")
    try:
        return [int(word) for word in words]
    except ValueError:
        raise ValueError(f"not an integer in {' '.join(words)}") from None


def _layer(name):
    if name not in LAYERS:
        raise ValueError(f"unknown layer {name}")
    return LAYERS[name]


class _Reader:
    def __init__(self):
        self.layout = Layout()
        self.tech = None
        self.magscale = None
        self.section = None
        self.ended = False

    def line(self, words):
        key = words[0]
        if self.ended:
            raise ValueError("text after << end >>")
        if key == "<<":
            self.open(words)
        elif key == "use":
            raise ValueError("subcell found, the check reads flat layouts only")
        elif self.section is None:
            self.header(words)
        elif self.section == "labels":
            self.label(words)
        elif self.section == "properties":
            self.property(words)
        else:
            self.paint(words)

    def open(self, words):
        if len(words) != 3 or words[2] != ">>":
            raise ValueError(f"bad section line {' '.join(words)}")
        name = words[1]
        if self.section is None:
            if self.tech is None:
                raise ValueError("no tech line")
            if self.tech != "sky130A":
                raise ValueError(f"tech is {self.tech}, not sky130A")
            if self.magscale is None:
                raise ValueError("no magscale line, units unknown")
        if name == "end":
            self.ended = True
        elif name in ("labels", "properties") or name in MAGIC_SECTIONS:
            self.section = name
        elif name in LAYERS:
            self.section = LAYERS[name]
        else:
            raise ValueError(f"unknown section {name}")

    def header(self, words):
        key = words[0]
        if key == "tech" and len(words) == 2:
            self.tech = words[1]
        elif key == "magscale":
            scale = _integers(words[1:], 2)
            if scale != [1, 2]:
                raise ValueError(f"magscale {' '.join(words[1:])}, expected 1 2")
            self.magscale = scale
        elif key == "timestamp" and len(words) == 2:
            _integers(words[1:], 1)
        else:
            raise ValueError(f"unexpected header line {' '.join(words)}")

    def paint(self, words):
        key = words[0]
        if key == "rect":
            x0, y0, x1, y1 = _integers(words[1:], 4)
            if x0 >= x1 or y0 >= y1:
                raise ValueError(f"empty rect {' '.join(words[1:])}")
            rect = Rect(x0, y0, x1, y1)
            if self.section in LI1:
                self.layout.li1.append(rect)
            if self.section in MET1:
                self.layout.met1.append(rect)
        elif key == "tri":
            _integers(words[1:5], 4)
            if len(words) != 6:
                raise ValueError(f"bad tri line {' '.join(words)}")
            if self.section in LI1 or self.section in MET1:
                raise ValueError(f"triangle on {self.section}, only rects are read there")
        else:
            raise ValueError(f"unexpected line in {self.section}: {' '.join(words)}")

    def label(self, words):
        key = words[0]
        if key == "port":
            _integers(words[1:2], 1)
            return
        if key not in ("flabel", "rlabel") or len(words) < 2:
            raise ValueError(f"unexpected line in labels: {' '.join(words)}")
        layer = "space" if words[1] == "space" else _layer(words[1])
        rest = words[2:]
        if rest and rest[0] == "s":
            rest = rest[1:]

        # rlabel has a box and a position, flabel adds font, size, rotation and offset
        count = 5 if key == "rlabel" else 10
        if len(rest) <= count:
            raise ValueError(f"short {key} line")
        x0, y0, x1, y1, _ = _integers(rest[:5], 5)
        if key == "flabel":
            _integers(rest[6:10], 4)
        if x0 > x1 or y0 > y1:
            raise ValueError(f"inverted label box {' '.join(rest[:4])}")
        self.layout.labels.append(Label(layer, " ".join(rest[count:]), Rect(x0, y0, x1, y1)))

    def property(self, words):
        if words[0] != "string" or len(words) < 2:
            raise ValueError(f"unexpected line in properties: {' '.join(words)}")
        if words[1] != "FIXED_BBOX":
            return
        x0, y0, x1, y1 = _integers(words[2:], 4)
        if x0 >= x1 or y0 >= y1:
            raise ValueError(f"empty FIXED_BBOX {' '.join(words[2:])}")
        if y1 - y0 != units(kit.ROW_HEIGHT):
            raise ValueError(f"FIXED_BBOX is {microns(y1 - y0)} um tall, not one row")
        self.layout.bbox = Rect(x0, y0, x1, y1)

    def finish(self):
        if not self.ended:
            raise ValueError("no << end >> line, file cut short")
        if self.layout.bbox is None:
            raise ValueError("no FIXED_BBOX property")
        return self.layout


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise LayoutError(f"cannot read {path}: {reason}") from error
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path}: not a magic layout")

    reader = _Reader()
    number = 1
    try:
        for number, line in enumerate(lines[1:], 2):
            words = line.split()
            if words:
                reader.line(words)
        return reader.finish()
    except ValueError as error:
        raise LayoutError(f"{path}:{number}: {error}") from None


def _connected(a, b):
    # overlap or a shared edge of positive length, a shared corner does not connect
    dx = min(a.x1, b.x1) - max(a.x0, b.x0)
    dy = min(a.y1, b.y1) - max(a.y0, b.y0)
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def _meets(a, b):
    return min(a.x1, b.x1) >= max(a.x0, b.x0) and min(a.y1, b.y1) >= max(a.y0, b.y0)


def pieces(rects):
    parent = list(range(len(rects)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(rects)), key=lambda i: rects[i].x0)
    for position, i in enumerate(order):
        for j in order[position + 1:]:
            if rects[j].x0 > rects[i].x1:
                break
            if _connected(rects[i], rects[j]):
                parent[root(i)] = root(j)

    groups = {}
    for i, rect in enumerate(rects):
        groups.setdefault(root(i), []).append(rect)
    return list(groups.values())


def _merge(spans):
    merged = []
    for lo, hi in sorted(spans):
        if merged and lo <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], hi))
        else:
            merged.append((lo, hi))
    return merged


def _intersect(a, b):
    result = []
    i = j = 0
    while i < len(a) and j < len(b):
        lo = max(a[i][0], b[j][0])
        hi = min(a[i][1], b[j][1])
        if lo <= hi:
            result.append((lo, hi))
        if a[i][1] < b[j][1]:
            i += 1
        else:
            j += 1
    return result


def _subtract(spans, cuts):
    for cut_lo, cut_hi in cuts:
        kept = []
        for lo, hi in spans:
            if cut_hi < lo or cut_lo > hi:
                kept.append((lo, hi))
                continue
            if lo < cut_lo:
                kept.append((lo, cut_lo - 1))
            if hi > cut_hi:
                kept.append((cut_hi + 1, hi))
        spans = kept
    return spans


# closed x ranges where the rects cover the whole band y0..y1
def covered(rects, y0, y1):
    edges = {y0, y1}
    for rect in rects:
        edges.update(y for y in (rect.y0, rect.y1) if y0 < y < y1)
    edges = sorted(edges)

    result = None
    for lo, hi in zip(edges, edges[1:]):
        spans = _merge([(r.x0, r.x1) for r in rects if r.y0 <= lo and r.y1 >= hi])
        result = spans if result is None else _intersect(result, spans)
        if not result:
            break
    return result or []


def _jog(layout, piece, height):
    size = units(kit.MCON)
    half = size // 2
    end = units(kit.MET1_MCON_END_ENCLOSURE)
    side = units(kit.MET1_MCON_ENCLOSURE)
    bbox = layout.bbox
    centre = units(height)
    y0 = bbox.y0 + centre - half
    y1 = y0 + size

    # left edges of the mcon square
    li1 = [(lo, hi - size) for lo, hi in covered(piece, y0, y1) if hi - lo >= size]
    in_cell = _intersect(li1, [(bbox.x0 + end, bbox.x1 - size - end)])

    # met1 that merely abuts the pad would merge with it, so abutment blocks as well
    cuts = []
    for rect in layout.met1:
        dy = min(y1 + side, rect.y1) - max(y0 - side, rect.y0)
        if dy > 0:
            cuts.append((rect.x0 - size - end, rect.x1 + end))
        elif dy == 0:
            cuts.append((rect.x0 - size - end + 1, rect.x1 + end - 1))
    sites = _subtract(in_cell, cuts)

    track = None
    offset = bbox.x0 + units(kit.MET1_OFFSET)
    pitch = units(kit.MET1_PITCH)
    for lo, hi in sites:
        first = offset + -(-(lo + half - offset) // pitch) * pitch
        if first <= hi + half:
            track = first
            break

    def centres(spans):
        return tuple((lo + half, hi + half) for lo, hi in spans)

    return Jog(centre, centres(li1), centres(in_cell), centres(sites), track)


def _spans(spans):
    return " and ".join(
        microns(lo) if lo == hi else f"{microns(lo)}..{microns(hi)}" for lo, hi in spans
    )


def _problem(jog):
    height = microns(jog.height)
    if not jog.li1:
        return f"no mcon at {height} fits in the li1"
    if not jog.in_cell:
        return (f"mcon at {height} fits the li1 at x {_spans(jog.li1)} "
                "only where its met1 pad leaves the cell")
    return (f"mcon at {height} fits at x {_spans(jog.in_cell)} "
            "only where its met1 pad meets met1")


def _labelled(layout, li1_pieces, pin):
    """(indices of the li1 pieces that carry a label of pin, reason when there are none)"""
    labels = [label for label in layout.labels if label.text == pin]
    on_li1 = [label for label in labels if label.layer in LI1]
    if not on_li1:
        if labels:
            return set(), f"label {pin} is on {labels[0].layer}, not li1"
        return set(), f"no label {pin}"
    found = {
        i
        for label in on_li1
        for i, piece in enumerate(li1_pieces)
        if any(_meets(rect, label.box) for rect in piece)
    }
    if not found:
        return set(), f"label {pin} touches no li1"
    return found, ""


def _check_pin(layout, li1_pieces, pin):
    found, reason = _labelled(layout, li1_pieces, pin)
    if reason:
        return PinResult(pin, False, reason=reason)
    if len(found) > 1:
        reason = f"labels of {pin} sit on {len(found)} separate li1 pieces"
        return PinResult(pin, False, reason=reason)

    piece = li1_pieces[found.pop()]
    jogs = tuple(_jog(layout, piece, height) for height in (kit.JOG_IN, kit.JOG_OUT))
    problems = [_problem(jog) for jog in jogs if not jog.sites]
    return PinResult(pin, not problems, jogs, ", ".join(problems))


def _check_site(layout, li1_pieces, pin):
    found, reason = _labelled(layout, li1_pieces, pin)
    if reason:
        return PinResult(pin, False, reason=reason)
    jogs = tuple(
        jog
        for index in sorted(found)
        for height in kit.OUTER_TRACKS
        for jog in [_jog(layout, li1_pieces[index], height)]
        if jog.sites
    )
    if not jogs:
        tracks = ", ".join(f"{height:g}" for height in kit.OUTER_TRACKS)
        return PinResult(pin, False, reason=f"no mcon fits on the tracks at y = {tracks} outside the band")
    return PinResult(pin, True, jogs)


def check(path, pins):
    pins = (pins,) if isinstance(pins, str) else tuple(pins)
    if not pins:
        raise ValueError("no pins to check")
    layout = read(path)
    li1_pieces = pieces(layout.li1)
    return [_check_pin(layout, li1_pieces, pin) for pin in pins]


def check_sites(path, pins):
    """for each signal pin, the mcon sites of its li1 on the met1 tracks outside the band"""
    pins = (pins,) if isinstance(pins, str) else tuple(pins)
    if not pins:
        raise ValueError("no pins to check")
    layout = read(path)
    li1_pieces = pieces(layout.li1)
    return [_check_site(layout, li1_pieces, pin) for pin in pins]


def _site(jog):
    track = f"track {microns(jog.track)}" if jog.track is not None else "no track"
    return f"{microns(jog.height)} at x {_spans(jog.sites)} ({track})"


def describe(result):
    parts = [_site(jog) if jog.sites else _problem(jog) for jog in result.jogs]
    return f"{result.pin}: " + (", ".join(parts) or result.reason)


def run(names, root):
    if not names:
        print("error: no cells named")
        return 1

    status = 0
    for name in names:
        cell = CELLS.get(name)
        if cell is None:
            print(f"error {name}: unknown cell")
            status = 1
            continue
        path = Path(root) / "cells" / name / f"{name}.mag"
        signals = cell.inputs + tuple(cell.outputs)
        try:
            results = [("", result) for result in check(path, cell.chain)]
            results += [(" site", result) for result in check_sites(path, signals)]
        except LayoutError as error:
            print(f"error {name}: {error}")
            status = 1
            continue
        for kind, result in results:
            print(f"{'pass' if result.passed else 'fail'}{kind} {name} {describe(result)}")
            if not result.passed:
                status = 1
    return status
