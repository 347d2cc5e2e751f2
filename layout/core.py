# ==============================================================================
# core.py  core layout drawn from the circuit netlists
# ==============================================================================
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOP = "core"

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows from the bottom up. A row takes the devices that no row names when its
# second column lists their polarity and body: "rail" for a body on VSS or
# VDD, "well" for any other body, "res" for resistors. Groups are islands of
# shared diffusion, split by "|": "centroid" interleaves its devices about the
# island's middle with a dummy at each end, "quad" does the same in two strips
# with the order swapped between them, and "chain" lines them up in order.
#
# The rows from ppair to fold each hold one matched group, centred on the
# core, so the mirror nets (ppair to cascode) and the fold nets (cascode to
# fold) each run one short trunk through neighbouring rows.
PLACEMENT = """
# row          takes            groups
nmos           n-rail           centroid xfpd xbn xsp xnt1 xpt2 | chain xtn xnt0 xrnt xfnk1 xfnk2
isolated       n-well,p-well    centroid xrn1 xrn2 | chain xcp | centroid xrp1 xrp2 | chain xcn
degeneration   -                chain xrgd xrg1 xrg2 xrbi xrbo
ppair          -                quad xmp1 xmp2 xrt1 xrt2
foldaway_n     -                centroid xgd xga1 xga2
mirror         -                centroid xbsi xbso
mirror_cascode -                chain xbip | centroid xbci xbco
cascode        -                centroid xci xco
npair          -                centroid xmn1 xmn2
fold           -                centroid xtd xfa1 xfa2 | centroid xpfd xfi1 xfo1
fold_degeneration -             chain xrfi xrfo xrpf
pmos           p-rail           centroid xfnd xbp xsn xnt2 xpt1 | chain xtp xpt0 xrpt xfpk1 xfpk2
trim_switch    -                chain xi0n xi1n xi2n xi3n xi4n xi5n | chain xi0p xi1p xi2p xi3p xi4p xi5p xa0s xb0s xa1s xb1s xa2s xb2s xa3s xb3s xa4s xb4s xa5s xb5s
trim_high      -                centroid xu5 xu4 | chain xra xrb
trim_low       res              centroid xu3 xu2 xu1 xu0
"""

# Fold, mirror and output nodes, whose capacitance costs phase margin and
# settling. Their diffusion columns are joined by a met2 line over their own
# strip instead of straps out to the tracks, and no other trunk runs beside
# theirs.
OVER = ("DN1", "DN2", "DP1", "DP2", "xsum_BI", "GP", "GN")

# Nets that take the track lines nearest their rows, in this order
FIRST = ("xsum_BI", "TA", "TB")

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
LAYER = dict(
    dnwell=(64, 18), nwell=(64, 20),  diff=(65, 20),  tap=(65, 44),
    poly=(66, 20),   polyres=(66, 13), licon=(66, 44), li=(67, 20),
    mcon=(67, 44),   met1=(68, 20),   via=(68, 44),   met2=(69, 20),
    via2=(69, 44),   met3=(70, 20),   met3label=(70, 5),
    nsdm=(93, 44),   psdm=(94, 20),   npc=(95, 20),   lvtn=(125, 44),
    rpm=(86, 20),
)

MODELS = {
    "sky130_fd_pr__nfet_01v8":     ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8":     ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
    "sky130_fd_pr__res_high_po":   ("r", False),
}
RAILS = {"n": "VSS", "p": "VDD"}

# ------------------------------------------------------------------------------
# Rules and pitches (nm)
# ------------------------------------------------------------------------------
GRID        = 5
CUT         = 170       # licon and mcon
LICON_PITCH = 340
MCON_PITCH  = 360
STRAP       = 260       # met1, via1 with 55 each side
VIA         = 150
VIA2        = 200
TRACK       = 300       # met2
TRACK_PITCH = 600
TRACK_SPACE = 1200      # strap to strap of two nets on one track line
SPREAD      = 1080      # lines over one strip, centre to centre
TRUNK       = 400       # met3
TRUNK_PITCH = 800
TRUNK_MIN   = 1000
END         = 290       # diffusion beyond the outer gate
INNER       = 480       # gate pitch less its length, for gate pads side by side
TAP         = 410
TAP_GAP     = 400       # tap column to diffusion
STRIP_GAP   = 500       # tap strip below the diffusion
TOP_STRIP   = 750       # tap strip above the gate contacts, from the diffusion top
REACH       = 14000     # diffusion to its nearest tap strip, under the 15 um latch-up rule
QUAD_LENGTH = 600       # least gate length where diffusion straps pass gate contacts
BREAK       = 400       # diffusion break inside an island
GATE_CUT    = 385       # diffusion top to the gate contact's centre
POLY_END    = 130
PAD         = 270       # poly pad around a gate contact
BUNDLE_GAP  = 1000      # core edge to its first track
WELL        = 300       # n-well beyond p diffusion and n taps
HOLE        = 600       # n-well hole beyond an isolated p-well's devices
DNW_IN      = 1030      # deep n-well beyond the hole in its n-well
DNW_OUT     = 400       # n-well beyond the deep n-well
RING_TAP    = 1000      # n tap of a deep n-well's ring, its height

# island to island, by well kind: plain substrate, n-well, deep n-well
SAME_WELL   = 600
OTHER_WELL  = 1400      # n-wells on different nets: 1.27 um
NEAR_DNW    = 4200      # ring outline to another n-well, for 4.5 um to the deep n-well
DNW_TO_DNW  = 6000      # ring outlines, so deep n-wells stand 6.8 um apart
ROW_GAP     = 1400

# implants and npc closed over gaps under their 0.38 um spacing
IMPLANTS    = ("nsdm", "psdm", "lvtn", "npc")
CLOSE       = 190

# res_high_po heads: 0.19 x 2.0 um contact slots side by side
HEAD        = 2160
RES_WIDTH   = 350
RES_GAP     = 2000


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(text):
    """A SPICE size in um (or with a u suffix) as nm on the grid."""
    value = float(text.lower().rstrip("u")) * 1000
    if abs(value - snap(value)) > 0.01:
        raise ValueError(f"{text} um is off the {GRID} nm grid")
    return snap(value)


# ==============================================================================
# Netlist
# ==============================================================================
@dataclass
class Device:
    name: str
    model: str
    kind: str                      # n, p or r
    lvt: bool
    w: int
    l: int
    nf: int
    nets: dict                     # d g s b, or a b body for a resistor

    @property
    def body(self):
        return self.nets["b" if self.kind != "r" else "body"]

    @property
    def finger(self):
        return self.w // self.nf


def read_subcircuits(path):
    """Every .subckt of a file, as its ports and its element cards."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(" $")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1].lower()] = dict(ports=words[2:], cards=[], file=path.name)
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(words)
    return found


def read_netlist(circuit):
    """The core flattened: its ports and its kit devices on core-level nets."""
    parts = {}
    for name in ("core.spice", "input_pairs.spice", "summing.spice"):
        parts.update(read_subcircuits(circuit / name))
    top = parts[TOP]
    devices = []

    def walk(part, prefix, outer):
        for words in part["cards"]:
            element = words[0]
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if element[0].lower() == "v":
                sys.exit(f"{part['file']}: {element} is a source, which no layout can draw")
            if element[0].lower() != "x":
                sys.exit(f"{part['file']}: {element} is no kit device or subcircuit")
            model, pins = nodes[-1], [outer.get(net, prefix + net) for net in nodes[:-1]]
            if model.lower() in parts:
                child = parts[model.lower()]
                walk(child, prefix + element + "_", dict(zip(child["ports"], pins)))
                continue
            if model not in MODELS:
                sys.exit(f"{part['file']}: {element} is a {model}, which this layout cannot draw")
            if "m" in params and float(params["m"]) != 1:
                sys.exit(f"{part['file']}: {element} has m={params['m']}; write its copies out")
            kind, lvt = MODELS[model]
            roles = ("a", "b", "body") if kind == "r" else ("d", "g", "s", "b")
            nf = int(float(params.get("nf", "1")))
            try:
                w, l = nm(params["w"]), nm(params["l"])
                if kind != "r" and (w % nf or (w // nf) % GRID):
                    raise ValueError(f"w={params['w']} in {nf} fingers is off the {GRID} nm grid")
                if kind == "r" and w < RES_WIDTH:
                    raise ValueError(f"w={params['w']}: a res_high_po is {RES_WIDTH / 1000} um wide at least")
            except (KeyError, ValueError) as problem:
                sys.exit(f"{part['file']}: {element}: {problem}")
            devices.append(Device(element, model, kind, lvt, w, l, nf, dict(zip(roles, pins))))

    walk(top, "", {port: port for port in top["ports"]})
    names = [device.name for device in devices]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        sys.exit("device names used twice in the core: " + " ".join(twice))
    return top["ports"], {device.name: device for device in devices}


# ==============================================================================
# Placement table
# ==============================================================================
@dataclass
class Group:
    style: str
    devices: list
    default: bool = False


@dataclass
class Row:
    name: str
    takes: str
    groups: list = field(default_factory=list)


def body_kind(device):
    if device.kind == "r":
        return "res"
    if device.body == RAILS[device.kind]:
        return f"{device.kind}-rail"
    if device.body == RAILS["p" if device.kind == "n" else "n"]:
        return None
    return f"{device.kind}-well"


def plan(devices):
    """Rows of groups of devices, with every device placed exactly once."""
    rows, placed = [], set()
    for line in PLACEMENT.strip().splitlines():
        if line.startswith("#"):
            continue
        name, takes, *rest = line.split(None, 2)
        row = Row(name, takes)
        for text in (rest[0].split("|") if rest else []):
            style, *names = text.split()
            if style not in ("centroid", "quad", "chain"):
                sys.exit(f"placement row {name}: no group style {style}")
            present = []
            for device in names:
                if device in placed:
                    sys.exit(f"placement: {device} is placed twice")
                if device not in devices:
                    print(f"placement: {device} is not in the netlist, skipped", file=sys.stderr)
                    continue
                placed.add(device)
                present.append(devices[device])
            if present:
                row.groups.append(Group(style, present))
        rows.append(row)

    # devices that no row names
    for device in devices.values():
        if device.name in placed:
            continue
        kind = body_kind(device)
        row = next((row for row in rows if kind in row.takes.split(",")), None)
        if row is None:
            sys.exit(f"{device.name} ({device.model}, body {device.body}) fits no row of the placement")
        group = next((group for group in row.groups if group.default and
                      group.devices[0].body == device.body and group.devices[0].model == device.model), None)
        if group is None:
            row.groups.append(Group("chain", [device], True))
        else:
            group.devices.append(device)

    # every island one model on one body; each resistor is an island of its own
    for row in rows:
        for group in row.groups:
            first = group.devices[0]
            for device in group.devices:
                if device.model != first.model or device.body != first.body and first.kind != "r":
                    sys.exit(f"row {row.name}: {device.name} ({device.model}, body {device.body}) cannot share "
                             f"an island with {first.name} ({first.model}, body {first.body})")
                if body_kind(device) is None:
                    sys.exit(f"{device.name} has its body on {device.body}, which no well can be")
    return [row for row in rows if row.groups]


# ==============================================================================
# Fingers
# ==============================================================================
@dataclass
class Finger:
    device: Device
    gate: str
    ends: tuple                    # the two diffusion nets, in drawing order
    dummy: bool = False


def centroid(items):
    """Fingers mirrored about the middle, in runs of two where a device has four or more."""
    units = []
    for device, count in items:
        size = 2 if count % 2 == 0 and count >= 4 else 1
        units.append((device, size, count // size))
    left = []
    for k in range(max((count // 2 for _, _, count in units), default=0)):
        order = [(device, size) for device, size, count in units if count // 2 > k]
        left += order if k % 2 == 0 else order[::-1]
    middle = [(device, size) for device, size, count in units if count % 2]
    return [device for device, size in left + middle + left[::-1] for _ in range(size)]


def strips(group):
    """Each strip's fingers in drawing order, dummies included, the lowest strip first."""
    if group.style == "chain":
        return [orient([device for device in group.devices for _ in range(device.nf)])]
    if group.style == "centroid":
        return [with_dummies(orient(centroid([(device, device.nf) for device in group.devices])))]

    # quad: half of each device in each strip, the upper strip in swapped order;
    # an odd finger goes to the lower and upper strips in turn
    lower, upper, turn = [], [], 0
    for device in group.devices:
        extra = device.nf % 2
        below = device.nf // 2 + extra * (turn == 0)
        turn ^= extra
        lower.append((device, below))
        upper.append((device, device.nf - below))
    swapped = []
    for i in range(0, len(upper), 2):
        swapped += upper[i:i + 2][::-1]
    return [with_dummies(orient(centroid([item for item in side if item[1]]))) for side in (lower, swapped)]


def orient(devices):
    """Fingers with sides chosen so that neighbours share diffusion where they can, drains first."""
    ends = [(device.nets["s"], device.nets["d"]) for device in devices]
    drains = {device.nets["d"] for device in devices}

    # cost: diffusion breaks, then columns on a drain net
    def columns(*nets):
        return sum(net in drains for net in nets)

    cost, back = [{0: (0, columns(*ends[0])), 1: (0, columns(*ends[0]))}], [{}]
    for i in range(1, len(devices)):
        cost.append({})
        back.append({})
        for this in (0, 1):
            options = []
            for previous in (0, 1):
                shared = (ends[i - 1][1 - previous] == ends[i][this]
                          and devices[i - 1].finger == devices[i].finger)
                breaks, drain_columns = cost[i - 1][previous]
                new = columns(ends[i][1 - this]) + (0 if shared else columns(ends[i][this]))
                options.append(((breaks + (0 if shared else 1), drain_columns + new), previous))
            cost[i][this], back[i][this] = min(options)
    choice = min((0, 1), key=lambda o: cost[-1][o])
    fingers = [None] * len(devices)
    for i in range(len(devices) - 1, -1, -1):
        a, b = ends[i]
        fingers[i] = Finger(devices[i], devices[i].nets["g"], (a, b) if choice == 0 else (b, a))
        if i:
            choice = back[i][choice]
    return fingers


def with_dummies(fingers):
    """A dummy at each end with gate and diffusion on the body, so it stays off."""
    first, last = fingers[0], fingers[-1]
    body = first.device.body

    # A dummy that shared a signal net's diffusion would load that net with its
    # junction and gate, so it takes a diffusion of its own on the body.
    return ([Finger(first.device, body, (body, body), True)] + fingers
            + [Finger(last.device, body, (body, body), True)])


def segments(fingers):
    """Runs of fingers on one diffusion: neighbours share a net and a width."""
    runs = [[fingers[0]]]
    for finger in fingers[1:]:
        previous = runs[-1][-1]
        if previous.ends[1] == finger.ends[0] and previous.device.finger == finger.device.finger:
            runs[-1].append(finger)
        else:
            runs.append([finger])
    return runs


# ==============================================================================
# Drawing
# ==============================================================================
@dataclass
class Strap:
    """A met1 strap from a terminal to its net's track, below the row or above it."""
    net: str
    x: int
    y: int
    up: bool


class Shapes:
    def __init__(self):
        self.boxes = {key: [] for key in LAYER}
        self.straps = []
        self.labels = []
        self.lines = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append(db.Box(snap(min(x0, x1)), snap(min(y0, y1)),
                                        snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def add(self, other, dx, dy=None):
        move = dx if dy is None else db.Trans(dx, dy)
        flip = move.is_mirror()
        for key, boxes in other.boxes.items():
            self.boxes[key] += [box.transformed(move) for box in boxes]
        for s in other.straps:
            point = move * db.Point(s.x, s.y)
            self.straps.append(Strap(s.net, point.x, point.y, s.up != flip))
        self.lines += [(net, line.transformed(move)) for net, line in other.lines]


def cut_column(shapes, layer, x, y0, y1, pitch):
    """Centred column of square cuts, 60 nm inside y0 and y1; returns the centres."""
    count = max(1, (y1 - y0 - 120 - CUT) // pitch + 1)
    span = CUT + (count - 1) * pitch
    start = snap((y0 + y1 - span) / 2) + CUT // 2
    centres = [start + i * pitch for i in range(count)]
    for y in centres:
        shapes.square(layer, x, y, CUT)
    return centres


def contact_column(shapes, x, y0, y1, net, up=False, pads=None):
    """licon, li and mcon up a diffusion or tap column, with its strap down or up; an OVER net's
    column goes to pads instead, for its line over the strip."""
    licons = cut_column(shapes, "licon", x, y0, y1, LICON_PITCH)
    if pads is not None and net in OVER:
        shapes.box("li", x - CUT // 2, licons[0] - CUT // 2 - 80, x + CUT // 2, licons[-1] + CUT // 2 + 80)
        pads.setdefault(net, []).append((x, cut_column(Shapes(), "mcon", x, y0, y1, MCON_PITCH)))
        return
    mcons = cut_column(shapes, "mcon", x, y0, y1, MCON_PITCH)
    low = min(licons[0], mcons[0]) - CUT // 2 - 80
    high = max(licons[-1], mcons[-1]) + CUT // 2 + 80
    if high - low < 360:
        low = high - 360
    shapes.box("li", x - CUT // 2, low, x + CUT // 2, high)
    if up:
        shapes.straps.append(Strap(net, x, mcons[0] - CUT // 2 - 60, True))
    else:
        shapes.straps.append(Strap(net, x, mcons[-1] + CUT // 2 + 60, False))


def gate(shapes, x, length, width, net, tie=None, column=True):
    """Poly over the diffusion at x, its contact above, and its strap up or li across to tie."""
    centre = x + length // 2
    y = width + GATE_CUT
    pad = max(length, PAD)
    shapes.box("poly", x, -POLY_END, x + length, y + CUT // 2 + 80)
    shapes.box("poly", centre - pad // 2, y - CUT // 2 - 80, centre + pad // 2, y + CUT // 2 + 80)
    shapes.square("licon", centre, y, CUT)
    shapes.box("li", centre - CUT // 2, y - CUT // 2 - 80, centre + CUT // 2, y + CUT // 2 + 90)
    shapes.box("npc", centre - pad // 2 - 100, y - CUT // 2 - 100, centre + pad // 2 + 100, y + CUT // 2 + 100)
    if tie is not None:
        if column:
            shapes.box("li", tie - CUT // 2, width // 2, tie + CUT // 2, y + CUT // 2 + 90)
        shapes.box("li", tie, y - CUT // 2 - 80, centre, y + CUT // 2 + 90)
        return
    shapes.square("mcon", centre, y, CUT)
    shapes.straps.append(Strap(net, centre, y - CUT // 2 - 60, True))


def merged(boxes, grow, close=200):
    region = db.Region(boxes).sized(grow)
    return region.sized(close).sized(-close).merged()


@dataclass
class Island:
    shapes: Shapes
    core: db.Box                   # devices, taps and gate contacts
    outline: db.Box                # wells included
    well: str                      # sub, nwell or dnw
    body: str


def draw_strip(fingers, x, outward):
    """Fingers from x with the diffusion at y = 0 and gate contacts above; returns the diffusions."""
    shapes, diffusions, pads = Shapes(), [], {}
    for k, run in enumerate(segments(fingers)):
        if k:
            x += BREAK
        start, width = x, run[0].device.finger
        contact_column(shapes, x + END // 2, 0, width, run[0].ends[0], outward, pads)
        x += END
        left, joined = x - END // 2, None
        for j, finger in enumerate(run):
            length = finger.device.l
            if j < len(run) - 1:
                region = max(END, INNER - min(length, run[j + 1].device.l))
            else:
                region = END
            right = x + length + region // 2

            # gates tied in li, off the tracks: a dummy's to its outer column,
            # a single-finger diode's to its own column, and a single-finger
            # gate on the same net as the tied gate beside it to that gate.
            # Larger devices keep their straps, so no long li runs along a mirror.
            single = finger.device.nf == 1 and not finger.dummy
            tie, column = None, True
            if finger.dummy:
                tie = left if j == 0 else right
            elif single and finger.gate == finger.ends[0]:
                tie = left
            elif single and finger.gate == finger.ends[1]:
                tie = right
            elif single and joined and joined[0] == finger.gate:
                tie, column = joined[1], False
            gate(shapes, x, length, width, finger.gate, tie, column)
            joined = (finger.gate, x + length // 2) if single and tie is not None else None
            x += length
            contact_column(shapes, x + region // 2, 0, width, finger.ends[1], outward, pads)
            left = x + region // 2
            x += region
        diffusions.append(db.Box(start, 0, x, width))
    over_strip(shapes, pads)
    return shapes, diffusions


def over_strip(shapes, pads):
    """A met2 line across the strip for each fold or mirror net, spread apart, dropped to its columns."""
    nets = sorted(pads, key=OVER.index)
    taken = []
    for i, net in enumerate(nets):
        common = set.intersection(*(set(centres) for _, centres in pads[net]))
        if not common:
            sys.exit(f"{net}: its columns in one strip share no contact height")
        low, high = min(common), max(common)
        target = low + (high - low) * (2 * i + 1) // (2 * len(nets))
        y = min(common, key=lambda c: (any(abs(c - t) < SPREAD for t in taken), abs(c - target)))
        if any(abs(y - t) < SPREAD for t in taken):
            sys.exit(f"{net}: no room for its line over the strip")
        taken.append(y)
        xs = [x for x, _ in pads[net]]
        for x in xs:
            shapes.square("mcon", x, y, CUT)
            shapes.box("met1", x - STRAP // 2, y - 165, x + STRAP // 2, y + 165)
            shapes.square("via", x, y, VIA)
        shapes.lines.append((net, db.Box(min(xs), y, max(xs), y)))


def mos_island(group):
    """A group's strips of fingers between two tap columns, with tap strips beside them."""
    first = group.devices[0]
    rows = strips(group)
    shapes, diffusions = Shapes(), []
    start = TAP + TAP_GAP
    height = max(finger.device.finger for row in rows for finger in row)

    # one strip over a tap strip, or two mirrored about a shared one
    if len(rows) == 1:
        strip_shapes, strip_diffusions = draw_strip(rows[0], start, False)
        shapes.add(strip_shapes, 0, 0)
        diffusions += strip_diffusions
        tap_strips = [-STRIP_GAP - TAP]
        if STRIP_GAP + height > REACH:
            tap_strips.append(height + TOP_STRIP)
        low, high = tap_strips[0], tap_strips[-1] + TAP if len(tap_strips) > 1 else height
    else:
        if STRIP_GAP + height > REACH or min(device.l for device in group.devices) < QUAD_LENGTH:
            sys.exit(f"quad {' '.join(d.name for d in group.devices)}: fingers over {(REACH - STRIP_GAP) / 1000} um "
                     f"or gates under {QUAD_LENGTH / 1000} um long leave no room to strap both strips outward")
        mirror = db.Trans(db.Trans.M0, 0, -STRIP_GAP)
        for strip_fingers, move in zip(rows, (mirror, db.Trans(0, TAP + STRIP_GAP))):
            strip_shapes, strip_diffusions = draw_strip(strip_fingers, start, True)
            shapes.add(strip_shapes, move)
            diffusions += [box.transformed(move) for box in strip_diffusions]
        tap_strips = [0]
        low, high = -STRIP_GAP - height, TAP + STRIP_GAP + height
    right = max(box.right for box in diffusions) + TAP_GAP + TAP

    # tap columns at both ends, joined by the tap strips
    taps = [(0, low, TAP, high), (right - TAP, low, right, high)]
    for y in tap_strips:
        taps.append((0, y, right, y + TAP))
        for i in range((right - 2 * TAP - 2 * 300 - CUT) // 510 + 1):
            shapes.square("licon", TAP + 300 + CUT // 2 + i * 510, y + TAP // 2, CUT)
        shapes.box("li", TAP // 2, y + TAP // 2 - 165, right - TAP // 2, y + TAP // 2 + 165)
    for x0, y0, x1, y1 in taps[:2]:
        contact_column(shapes, (x0 + x1) // 2, y0, y1, first.body)
    for box in diffusions:
        shapes.boxes["diff"].append(box)
    tap_boxes = [db.Box(*t) for t in taps]
    shapes.boxes["tap"] += tap_boxes

    # implants, threshold and wells
    device_implant, tap_implant = ("nsdm", "psdm") if first.kind == "n" else ("psdm", "nsdm")
    shapes.boxes[device_implant] += list(merged(diffusions, 125).each())
    shapes.boxes[tap_implant] += list(merged(tap_boxes, 125).each())
    if first.lvt:
        shapes.boxes["lvtn"] += list(merged(diffusions, 180).each())
    core = db.Box()
    for layer in ("tap", "poly", "li"):
        for box in shapes.boxes[layer]:
            core += box
    if first.kind == "p":
        well = core.enlarged(WELL, WELL)
        shapes.boxes["nwell"].append(well)
        return Island(shapes, core, well, "nwell", first.body)
    if first.body == RAILS["n"]:
        return Island(shapes, core, core, "sub", first.body)

    # isolated p-well: a hole in the n-well ring of a deep n-well
    hole = core.enlarged(HOLE, HOLE)
    ring_tap = db.Box(hole.left - 300 - TAP, core.bottom + 130, hole.left - 300, core.bottom + 130 + RING_TAP)
    shapes.boxes["tap"].append(ring_tap)
    shapes.boxes["nsdm"].append(ring_tap.enlarged(125, 125))
    contact_column(shapes, ring_tap.center().x, ring_tap.bottom, ring_tap.top, RAILS["p"])
    deep = db.Box(hole.left - DNW_IN - TAP - 600, hole.bottom - DNW_IN, hole.right + DNW_IN, hole.top + DNW_IN)
    shapes.boxes["dnwell"].append(deep)
    ring = db.Region(deep.enlarged(DNW_OUT, DNW_OUT)) - db.Region(hole)
    shapes.boxes["nwell"] += list(ring.each())
    return Island(shapes, core, deep.enlarged(DNW_OUT, DNW_OUT), "dnw", first.body)


def resistor_island(device):
    """A res_high_po with a contact head at each end, each strapped down."""
    shapes = Shapes()
    width, body = device.w, device.l - 160
    total = 2 * HEAD + body
    middle = width // 2
    shapes.box("poly", 0, 0, total, width)
    shapes.box("polyres", HEAD - 80, 0, HEAD + body + 80, width)
    for layer in ("rpm", "psdm"):
        shapes.box(layer, -200, min(-200, middle - 635), total + 200, max(width + 200, middle + 635))
    shapes.box("npc", -95, -95, total + 95, width + 95)
    for head, net in ((0, device.nets["a"]), (HEAD + body, device.nets["b"])):
        for y in cut_column(Shapes(), "licon", 0, 0, width, 360):
            shapes.box("licon", head + 80, y - 95, head + HEAD - 80, y + 95)
        shapes.box("li", head, 0, head + HEAD, width)
        for i in range(3):
            shapes.square("mcon", head + 350 + i * 730, middle, CUT)
        shapes.box("met1", head, middle - CUT // 2 - 60, head + HEAD, middle + CUT // 2 + 60)
        shapes.straps.append(Strap(net, head + HEAD // 2, middle, False))
    core = db.Box(-200, min(-200, middle - 635), total + 200, max(width + 200, middle + 635))
    if device.body == RAILS["n"]:
        return Island(shapes, core, core.enlarged(RES_GAP // 2, 0), "sub", device.body)

    # body off the substrate: an n-well under the resistor, tapped at its left
    tap = db.Box(core.left - 400 - TAP, core.bottom, core.left - 400, core.top)
    shapes.boxes["tap"].append(tap)
    shapes.boxes["nsdm"].append(tap.enlarged(125, 125))
    contact_column(shapes, tap.center().x, tap.bottom, tap.top, device.body)
    core = core + tap
    well = core.enlarged(WELL, WELL)
    shapes.boxes["nwell"].append(well)
    return Island(shapes, core, well, "nwell", device.body)


def islands(row):
    found = []
    for group in row.groups:
        if group.devices[0].kind == "r":
            found += [resistor_island(device) for device in group.devices]
        else:
            found.append(mos_island(group))
    return found


def clearance(a, b):
    """Least gap between the outlines of two islands, by their wells."""
    wells = {a.well, b.well}
    if a.well == b.well == "dnw":
        return DNW_TO_DNW
    if wells == {"dnw", "nwell"}:
        return NEAR_DNW
    if a.well == b.well == "nwell":
        return OTHER_WELL if a.body != b.body else SAME_WELL - 2 * WELL
    return SAME_WELL


# ==============================================================================
# Assembly
# ==============================================================================
@dataclass
class PlacedRow:
    row: Row
    shapes: Shapes
    core: db.Box
    outline: db.Box
    wells: set
    below: list                    # track nets, nearest first
    above: list


def build_row(row):
    """Islands side by side, outlines apart by their wells; local y = 0 at the diffusion."""
    shapes, parts = Shapes(), islands(row)
    cores, outlines = [], []
    for i, island in enumerate(parts):
        dx = -island.core.left
        if i:
            dx = max(outlines[-1].right + clearance(parts[i - 1], island) - island.outline.left,
                     cores[-1].right + SAME_WELL - island.core.left)
        shapes.add(island.shapes, dx, 0)
        cores.append(island.core.moved(dx, 0))
        outlines.append(island.outline.moved(dx, 0))
    core, outline = db.Box(), db.Box()
    for box in cores:
        core += box
    for box in outlines:
        outline += box
    below = sorted({s.net for s in shapes.straps if not s.up})
    above = sorted({s.net for s in shapes.straps if s.up})
    return PlacedRow(row, shapes, core, outline, {(i.well, i.body) for i in parts}, below, above)


def row_gap(low, high):
    """Gap between the outlines of two stacked rows."""
    below, above = {well for well, _ in low.wells}, {well for well, _ in high.wells}
    if "dnw" in below and "dnw" in above:
        return DNW_TO_DNW
    if "dnw" in below and "nwell" in above or "nwell" in below and "dnw" in above:
        return NEAR_DNW
    return OTHER_WELL if "nwell" in below | above else ROW_GAP


def trunks(straps, lines, widest, ports):
    """A met3 slot for each net in more than one band or line, or on a port."""
    spans = {}
    for (_, net, _), group in straps.items():
        spans.setdefault(net, []).append((min(s.x for s in group), max(s.x for s in group)))
    for net, line in lines:
        spans.setdefault(net, []).append((line.left, line.right))
    slots, taken, trunk_x = widest // TRUNK_PITCH, set(), {}
    wanted = [net for net in spans if len(spans[net]) > 1 or net in ports]
    for net in sorted(wanted, key=lambda net: (net not in OVER, -len(spans[net]), net)):

        # inside every span where they overlap, else at the middle strap
        low, high = max(a for a, _ in spans[net]), min(b for _, b in spans[net])
        if low > high:
            xs = sorted(x for span in spans[net] for x in span)
            low = high = xs[len(xs) // 2]
        want = min(max(1, round((low + high) / 2 / TRUNK_PITCH)), slots - 1)
        for step in range(2 * slots):
            slot = want + (step + 1) // 2 * (1 if step % 2 else -1)
            if 0 < slot < slots and slot not in taken:
                break
        else:
            sys.exit(f"no room for a trunk of {net}: the core is {widest / 1000} um wide")
        taken.add(slot)
        trunk_x[net] = slot * TRUNK_PITCH

        # no other trunk alongside a fold or mirror trunk
        if net in OVER:
            taken |= {slot - 1, slot + 1}

    # ports that no device uses
    for net in ports:
        if net not in trunk_x:
            slot = next(k for k in range(1, slots) if k not in taken)
            taken.add(slot)
            trunk_x[net] = slot * TRUNK_PITCH
    return trunk_x


def pack(spans):
    """Spans of (low, high, net) into track lines, the FIRST nets nearest the row; returns each net's line."""
    order = sorted(spans, key=lambda span: (rank(span[2]), span[0], span[1], span[2]))
    lines, line = [], {}
    for low, high, net in order:
        for i, taken in enumerate(lines):
            if all(low - end >= TRACK_SPACE or start - high >= TRACK_SPACE for start, end in taken):
                break
        else:
            i = len(lines)
            lines.append([])
        lines[i].append((low, high))
        line[net] = i
    return line


def rank(net):
    return FIRST.index(net) if net in FIRST else len(FIRST)


def assemble(rows, ports):
    placed = [build_row(row) for row in rows]
    widest = max(p.outline.width() for p in placed)

    # straps and lines at their final x, row-local y
    straps, lines = {}, []
    for item in placed:
        item.dx = snap((widest - item.outline.width()) / 2 - item.outline.left)
        for s in item.shapes.straps:
            straps.setdefault((item.row.name, s.net, s.up), []).append(Strap(s.net, s.x + item.dx, s.y, s.up))
        lines += [(net, line.moved(item.dx, 0)) for net, line in item.shapes.lines]
    trunk_x = trunks(straps, lines, widest, ports)

    # track lines of each band
    for item in placed:
        item.band_lines = {}
        for up in (False, True):
            spans = []
            for (row, net, side), group in straps.items():
                if row == item.row.name and side == up:
                    xs = [s.x for s in group] + ([trunk_x[net]] if net in trunk_x else [])
                    spans.append((min(xs), max(xs), net))
            item.band_lines[up] = pack(spans)

    # rows stacked, centred on the widest
    canvas, tracks, previous, reach = Shapes(), {}, None, 0
    for item in placed:
        depth = {up: max(item.band_lines[up].values(), default=0) for up in (False, True)}
        band_below = BUNDLE_GAP + depth[False] * TRACK_PITCH + TRACK // 2
        band_above = BUNDLE_GAP + depth[True] * TRACK_PITCH + TRACK // 2
        if previous is None:
            dy = -min(item.outline.bottom, item.core.bottom - band_below)
        else:
            dy = max(reach + ROW_GAP - (item.core.bottom - band_below),
                     previous.outline.top + previous.dy + row_gap(previous, item) - item.outline.bottom)
        item.dy = dy = snap(dy)
        canvas.add(item.shapes, item.dx, dy)
        core = item.core.moved(item.dx, dy)
        for net, i in item.band_lines[False].items():
            tracks[(item.row.name, net, False)] = core.bottom - BUNDLE_GAP - i * TRACK_PITCH
        for net, i in item.band_lines[True].items():
            tracks[(item.row.name, net, True)] = core.top + BUNDLE_GAP + i * TRACK_PITCH
        reach = max(core.top + band_above, item.outline.top + dy)
        previous = item
    return canvas, placed, tracks, trunk_x


def wire(canvas, placed, tracks, trunk_x, ports):
    """Straps to tracks, tracks and lines to met3 trunks, trunks labelled where they are ports."""
    straps = {}
    for item in placed:
        for s in item.shapes.straps:
            straps.setdefault((item.row.name, s.net, s.up), []).append(
                Strap(s.net, s.x + item.dx, s.y + item.dy, s.up))

    # tracks and straps
    spans = {}
    for (row, net, up), ty in tracks.items():
        group = straps[(row, net, up)]
        xs = [s.x for s in group]
        if net in trunk_x:
            xs.append(trunk_x[net])
            canvas.square("via2", trunk_x[net], ty, VIA2)
            low, high = spans.get(net, (ty, ty))
            spans[net] = (min(low, ty), max(high, ty))
        canvas.box("met2", min(xs) - 400, ty - TRACK // 2, max(xs) + 400, ty + TRACK // 2)
        for s in group:
            if s.up:
                canvas.box("met1", s.x - STRAP // 2, s.y, s.x + STRAP // 2, ty + 160)
            else:
                canvas.box("met1", s.x - STRAP // 2, ty - 160, s.x + STRAP // 2, s.y)
            canvas.square("via", s.x, ty, VIA)

    # lines over the strips, run out to their trunks
    drawn = []
    for item in placed:
        for net, line in item.shapes.lines:
            line = line.moved(item.dx, item.dy)
            if net in trunk_x:
                line += db.Point(trunk_x[net], line.top)
                canvas.square("via2", trunk_x[net], line.top, VIA2)
                low, high = spans.get(net, (line.top, line.top))
                spans[net] = (min(low, line.top), max(high, line.top))
            box = db.Box(line.left - 200, line.top - TRACK // 2, line.right + 200, line.top + TRACK // 2)
            for other, near in drawn:
                if other != net and box.enlarged(300, 300).overlaps(near):
                    sys.exit(f"the line of {net} runs into the line of {other} at {box.center()}")
            drawn.append((net, box))
            canvas.boxes["met2"].append(box)

    # trunks; a port that no device uses gets a stub in the middle
    middle = snap(sum(tracks.values()) / len(tracks))
    for net in ports:
        spans.setdefault(net, (middle, middle))
    for net, (low, high) in spans.items():
        x = trunk_x[net]
        if high - low < TRUNK_MIN:
            low, high = (low + high) // 2 - TRUNK_MIN // 2, (low + high) // 2 + TRUNK_MIN // 2
        canvas.box("met3", x - TRUNK // 2, low - 300, x + TRUNK // 2, high + 300)
        if net in ports:
            canvas.labels.append((net, x, snap((low + high) / 2)))


def write(canvas, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for key, boxes in canvas.boxes.items():
        if not boxes:
            continue
        region = db.Region(boxes).merged()
        if key in IMPLANTS:
            region = region.sized(CLOSE).sized(-CLOSE).merged()
        cell.shapes(layout.layer(*LAYER[key])).insert(region)
    text_layer = layout.layer(*LAYER["met3label"])
    for text, x, y in canvas.labels:
        cell.shapes(text_layer).insert(db.Text(text, db.Trans(x, y)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()


def show(rows):
    """Each island's fingers in drawing order, dummies as '-', strips apart by '/'."""
    for row in rows:
        print(f"{row.name}")
        for group in row.groups:
            if group.devices[0].kind == "r":
                print("    " + " ".join(device.name for device in group.devices))
                continue
            print("    " + " / ".join(" ".join("-" if finger.dummy else finger.device.name for finger in strip)
                                      for strip in strips(group)))


def main():
    parser = argparse.ArgumentParser(description="Draw the core from its netlists.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build/layout/core.gds"))
    parser.add_argument("--circuit", type=Path, default=ROOT / "circuit", help="folder of the netlists")
    parser.add_argument("--plan", action="store_true", help="print the rows and finger order only")
    args = parser.parse_args()

    ports, devices = read_netlist(args.circuit)
    rows = plan(devices)
    if args.plan:
        show(rows)
        return
    canvas, placed, tracks, trunk_x = assemble(rows, ports)
    wire(canvas, placed, tracks, trunk_x, ports)
    box = write(canvas, args.output)
    print(f"{args.output}: {len(devices)} devices in {len(rows)} rows, "
          f"{box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
