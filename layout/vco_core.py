# ==============================================================================
# vco_core.py - drawn VCO core, ring row and bias bank
# ==============================================================================
# Run from the project's root:
#     KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
# Device sizes come from the core's netlists in spice/, and every position from
# the PCells' own geometry, so a resize only needs this script to run again.

import os
import re

import klayout.db as db

ROOT = os.getcwd()
OUTPUT = os.path.join(ROOT, "build", "gds", "vco_core.gds")
NETLISTS = ["vco_core.sp", "bank.sp", "ring.sp", "stage_cs.sp", "stage_csi.sp"]
PASSIVES = ("rppd", "cap_cmim")

# ------------------------------------------------------------------------------
# Placement rules (um)
# ------------------------------------------------------------------------------
GRID         = 0.005
POLY_END     = 0.18    # PCell gate extension past the active
BAR          = 0.30    # gate bar, one contact high
PAD          = 0.33    # gate contact centre from the active edge
STRIP        = 0.16    # PCell source and drain Metal1
JOIN         = 0.30    # Metal1 join bar, holds a via, not over the wide-line width
JOIN_GAP     = 0.66    # active to active across a join bar
SPINE        = 0.30    # gate spine width
SPINE_OFFSET = 0.30    # spine centre outside the active
TRACK        = 0.30    # Metal2 track
RING_TRACK   = 0.20    # ring node track, at the minimum width
TRACK_PITCH  = 0.90    # middle tracks, spaced to keep ring nodes apart
BIAS_PITCH   = 0.55    # VBP to the switched-gate track
MID_MARGIN   = 0.35    # active edge to the nearest middle track, over the gate bars
RAIL         = 1.20    # supply rail height
RAIL_GAP     = 0.395   # bias track centre to rail edge
WELL_MARGIN  = 0.40    # NWell past the PMOS actives
EDGE         = 0.60    # rails and well past the outermost device
STUB         = 0.18    # a bar for some fingers only lies this much further out
ROW_GAP      = 0.50    # between the rows of a folded transistor
UNIT_GAP     = 0.40    # active to active inside the bank array
COLUMN_GAP   = 0.50    # between columns
STACK_GAP    = 0.50    # N0 under a CS input device to that device's substrate tie
DECAP_WIDTH  = 6.2     # decoupling folds into rows no wider
MIRROR_WIDTH = 5.0     # and a mirror unit
TAP_PITCH    = 4.0
TIE_DROP     = 1.0     # substrate tie centre under an input device
TIE_HALF     = 0.39    # half of a ptap1
TIE_RISE     = 1.2     # well tie centre over a load, past its nBuLay spacing
PSD_CLEAR    = 0.31    # pSD kept off a well tie's active
PSD_WIDTH    = 0.31    # narrower pSD left between ties is dropped
PSD_MARGIN   = 0.30    # pSD past the PMOS actives
LANDING      = 0.36    # Metal1 under a via on a gate pad, across
LANDING_ROOM = 0.465   # pad centre to the nearest strip for a landing across
LANDING_RUN  = 0.45    # or else along the wire
RES_CLEAR    = 0.60    # NWell edge to a resistor or its wire
RES_GAP      = 0.60    # between resistor frames
RES_FLOOR    = 0.05    # frame over the VSS rail, so the contact bar keeps the wide-line space
HOP          = 0.42    # Metal3 and Metal4 square on a via stack, for the area rule
STACK_PAD    = 0.82    # half of the TopMetal1 pad on a via stack
PLATE_CLEAR  = 0.30    # via stack Metal5 to the MIM's bottom plate
PLATE_RISE   = 0.45    # bottom plate past the VBP track

LAYERS = {
    "Activ":  (1, 0),  "GatPoly": (5, 0),  "Cont":   (6, 0),
    "Metal1": (8, 0),  "Metal2":  (10, 0), "NWell":  (31, 0),
    "pSD":    (14, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "M1pin":  (8, 2),  "M2pin":   (10, 2), "M1text": (8, 25), "M2text": (10, 25),
}

# Ring row, left to right, by instance in ring.sp
ROW = ["xdum1", "xcs1", "xcs5", "xcsi2", "xcsi4", "xcs3", "xdum2"]

# Middle tracks, 0 at the top; the bias tracks run above and below the row
SLOTS = {"n1": 0, "n3": 0, "n4": 1, "n5": 2, "n2": 2,
         "iin": 0, "rng": 1, "rngb": 2}
SLOT_COUNT = 3

# Derived
SPINE_ROOM   = SPINE / 2 + SPINE_OFFSET
FIXED_HEIGHT = 2 * (RAIL + RAIL_GAP + PAD) + STUB + BIAS_PITCH + 2 * MID_MARGIN + (SLOT_COUNT - 1) * TRACK_PITCH


class LayoutError(RuntimeError):
    """KLayout ends a script that raises SystemExit with status 0, so failures raise this."""


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name, nets, model, w, l, ng, bends=0):
        self.name, self.nets, self.model = name, nets, model
        self.w, self.l, self.ng, self.bends = w, l, ng, bends


def microns(text):
    found = re.fullmatch(r"([0-9.]+)([unm]?)", text.strip().lower())
    if not found:
        raise LayoutError(f"cannot read the size {text}")
    return float(found[1]) * {"u": 1.0, "n": 1e-3, "m": 1e3}.get(found[2], 1e6)


def read_netlists():
    """{(subcircuit, instance): Device or its node list}, and {subcircuit: ports}."""
    elements, ports = {}, {}
    for name in NETLISTS:
        with open(os.path.join(ROOT, "spice", name)) as file:
            text = re.sub(r"\n\+", " ", file.read())
        subckt = None
        for line in text.splitlines():
            words = line.split("$")[0].lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                subckt = words[1]
                ports[subckt] = words[2:]
            elif words[0] == ".ends":
                subckt = None
            elif subckt and words[0].startswith("x"):
                models = [word for word in words if word.startswith("sg13_lv_") or word in PASSIVES]
                if models:
                    at = words.index(models[0])
                    values = dict(word.split("=") for word in words[at + 1:])
                    if values.get("m", "1") != "1":
                        raise LayoutError(f"{name}: {words[0]} has m={values['m']}, which the layout does not repeat")
                    elements[subckt, words[0]] = Device(words[0], words[1:at], models[0], microns(values["w"]),
                                                        microns(values["l"]), int(values.get("ng", "1")),
                                                        int(values.get("b", "0")))
                else:
                    elements[subckt, words[0]] = words[1:]
    return elements, ports


ELEMENTS, PORTS = read_netlists()
drawn = set()


def device(subckt, name):
    found = ELEMENTS.get((subckt, name))
    if not isinstance(found, Device):
        raise LayoutError(f"{subckt} has no transistor {name}")
    finger = found.w / found.ng
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{subckt}.{name} has fingers of {finger:.4f} um, not a multiple of 10 nm")
    drawn.add((subckt, name))
    return found


def check_drawn():
    listed = {key for key, value in ELEMENTS.items() if isinstance(value, Device)}
    if listed != drawn:
        raise LayoutError(f"not drawn {sorted(listed - drawn)}, not in the netlists {sorted(drawn - listed)}")


def core_nets(instance, subckt):
    """The core's net for each port of a ring or bank instance."""
    return dict(zip(PORTS[subckt], ELEMENTS["vco_core", instance][:-1]))


# ------------------------------------------------------------------------------
# Layout and kit cells
# ------------------------------------------------------------------------------
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
variants = {}
track_x = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise LayoutError(f"the kit has no PCell {name}; is KLAYOUT_PATH set?")
        variants[key] = cell
    return variants[key]


def boxes(cell, name):
    index = layout.find_layer(*LAYERS[name])
    return [] if index is None else [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def via(x, y, net=None):
    """Via1 as the kit's via_stack draws it, turned so that its Metal1 runs along a strip."""
    cell = pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(snap(x), snap(y)))))
    if net:
        track_x.setdefault(net, []).append(x)


def contact(x, y, wide=False):
    """A wide pad holds a via and meets the Metal1 area rule alone."""
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    half = 0.155 if wide else 0.08
    rect("Metal1", x - half, y - 0.13 - 0.025 * wide, x + half, y + 0.13 + 0.025 * wide)


def tie(x, y):
    """Substrate tie centred on a VSS strip, for the latch-up distance."""
    place(pcell("ptap1", w="0.78u", l="0.78u"), x - TIE_HALF, y - TIE_HALF)


well_ties = []


def well_tie(x, y):
    """NWell tie centred on a VDD strip; the pSD over the PMOS rows is cut away around it."""
    place(pcell("ntap1", w="1u", l="0.78u"), x - 0.5, y - 0.39)
    well_ties.append(db.DBox(x - 0.5, y - 0.39, x + 0.5, y + 0.39))


def label(name, metal, x, y, size=0.30):
    pin, text = ("M1pin", "M1text") if metal == 1 else ("M2pin", "M2text")
    rect(pin, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for purpose in (pin, text):
        top.shapes(layer[purpose]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


# ------------------------------------------------------------------------------
# Transistor, folded into rows, with its strips and gate bars
# ------------------------------------------------------------------------------
class Mos:
    """A kit transistor of ng fingers in rows of equal PCells, placed by the lower left of its active."""

    def __init__(self, found, ng=None, rows=1):
        self.device, self.ng, self.rows = found, ng or found.ng, rows
        if self.ng % rows:
            raise LayoutError(f"{found.name}: {self.ng} fingers do not fold into {rows} rows")
        per_row = self.ng // rows
        kind = "pmos" if "pmos" in found.model else "nmos"
        finger = found.w / found.ng
        self.cell = pcell(kind, model=found.model, w=f"{finger * per_row:.3f}u", l=f"{found.l:.3f}u", ng=str(per_row))
        active = max(boxes(self.cell, "Activ"), key=lambda box: box.area())
        self.origin = active.p1
        self.width, self.row_height = active.width(), active.height()
        self.height = rows * self.row_height + (rows - 1) * ROW_GAP
        self.strip_x = sorted({round(box.center().x - active.left, 4) for box in boxes(self.cell, "Metal1")})
        self.overhang = max(max(box.top - active.top, active.bottom - box.bottom) for box in boxes(self.cell, "Metal1"))
        self.finger_x = sorted({(round(box.left - active.left, 4), round(box.right - active.left, 4))
                                for box in boxes(self.cell, "GatPoly")})
        if len(self.strip_x) != per_row + 1 or len(self.finger_x) != per_row:
            raise LayoutError(f"the {kind} PCell for {found.name} is not as expected")
        self.x = self.y = None

    def at(self, x, y):
        """Place the rows, joining each finger and each strip across the gaps between them."""
        self.x, self.y = snap(x), snap(y)
        for row in range(self.rows):
            place(self.cell, self.x - self.origin.x, self.y + row * (self.row_height + ROW_GAP) - self.origin.y)
        for row in range(self.rows - 1):
            low = self.y + row * (self.row_height + ROW_GAP) + self.row_height
            for x0, x1 in self.finger_x:
                rect("GatPoly", self.x + x0, low, self.x + x1, low + ROW_GAP)
            for strip in self.strip_x:
                rect("Metal1", self.x + strip - STRIP / 2, low, self.x + strip + STRIP / 2, low + ROW_GAP)
        return self

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height

    def strips(self, parity):
        return [self.x + x for n, x in enumerate(self.strip_x) if n % 2 == parity]

    def fingers(self, chosen=None):
        return [self.x + (x0 + x1) / 2 for n, (x0, x1) in enumerate(self.finger_x) if chosen is None or n in chosen]

    def extend(self, parity, to, net=None):
        """Carry the even (0) or odd (1) strips to the height to, with a via there for a track's net."""
        edge = self.top if to > self.top else self.y
        for x in self.strips(parity):
            rect("Metal1", x - STRIP / 2, edge, x + STRIP / 2, to)
            if net:
                via(x, to, net)

    def bar(self, side, reach=(), chosen=None):
        """Poly bar past the active on side, widened to each x in reach. A bar that serves only the
        chosen fingers lies one space further out, and reaches them by stubs."""
        members = range(len(self.finger_x)) if chosen is None else chosen
        lift = (0 if chosen is None else STUB) + max(0.0, self.overhang - PAD + 0.13 + 0.18)
        y = self.top + PAD + lift if side == "top" else self.y - PAD - lift
        end = self.top + POLY_END if side == "top" else self.y - POLY_END
        xs = [self.x + x for n in members for x in self.finger_x[n]] + [x + sign * BAR / 2 for x in reach for sign in (-1, 1)]
        rect("GatPoly", min(xs), y - BAR / 2, max(xs), y + BAR / 2)
        if chosen is None:
            rect("GatPoly", min(xs), y, max(xs), end)
        for n in members:
            rect("GatPoly", self.x + self.finger_x[n][0], y, self.x + self.finger_x[n][1], end)
        return y

    def gate(self, side, pads, to=None, net=None, chosen=None):
        """Gate bar with a contact at each x in pads, carried in Metal1 to the height to, where a
        via lands on a pad wide enough for the Metal1 area rule: across, where the strips leave
        room, or else along the wire and away from the active."""
        y = self.bar(side, pads, chosen)
        end = y if to is None else to
        outward = 1 if side == "top" else -1
        for x in pads:
            contact(x, y)
            rect("Metal1", x - STRIP / 2, min(y, end), x + STRIP / 2, max(y, end))
            if net:
                room = min(abs(x - strip) for strip in self.strips(0) + self.strips(1) if abs(x - strip) > 0.01)
                if room >= LANDING_ROOM:
                    rect("Metal1", x - LANDING / 2, end - 0.13, x + LANDING / 2, end + 0.13)
                else:
                    reach = end + LANDING_RUN * outward
                    if vss_rail + RAIL > reach or reach > vdd_rail:
                        raise LayoutError(f"{self.device.name}: no room for a via landing at {x:.2f}, {end:.2f}")
                    rect("Metal1", x - STRIP / 2, end - 0.13 * outward, x + STRIP / 2, reach)
                via(x, end, net)
        return y


def spine(parts, x, to, net=None):
    """Poly spine at x joining the gate bars of (transistor, side) parts, with a contact at the height to."""
    heights = [to] + [one.bar(side, [x]) for one, side in parts]
    rect("GatPoly", x - SPINE / 2, min(heights) - BAR / 2, x + SPINE / 2, max(heights) + BAR / 2)
    contact(x, to, wide=net is not None)
    if net:
        via(x, to, net)


def join(strips, y, net=None):
    """Metal1 bar at y across (transistor, parity) strips carried to it; a via on the first for a track's net."""
    xs = []
    for one, parity in strips:
        one.extend(parity, y)
        xs += one.strips(parity)
    rect("Metal1", min(xs) - STRIP / 2, y - JOIN / 2, max(xs) + STRIP / 2, y + JOIN / 2)
    if net:
        via(min(xs), y, net)


def fold(found, widest):
    """The fewest rows, dividing ng, whose width stays within widest."""
    for rows in range(1, found.ng + 1):
        if found.ng % rows == 0 and Mos(found, rows=rows).width <= widest:
            return Mos(found, rows=rows)
    raise LayoutError(f"{found.name} does not fold within {widest} um")


def interleave(counts):
    """Tags spread evenly along a line, each by its share: {'a': 4, 'b': 5} gives b a b a b a b a b."""
    spread = [((n + 0.5) / count, tag) for tag, count in counts.items() for n in range(count)]
    return [tag for _, tag in sorted(spread, key=lambda item: (item[0], -counts[item[1]]))]


def centroid(counts):
    """Even counts in a mirrored order, the first device in the middle: p1 b a a b p1."""
    if any(count % 2 for count in counts.values()):
        return interleave(counts)
    half = interleave({tag: count // 2 for tag, count in counts.items()})
    return half[::-1] + half


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
BANK, RING = core_nets("xbank", "bank"), core_nets("xring", "ring")
VBP, VBN = BANK["vbp"], BANK["vbn"]
RING_NODES = set(RING.values()) - {VBP, VBN, "vdd", "vss"}
if (RING["vbp"], RING["vbn"]) != (VBP, VBN):
    raise LayoutError("the ring's bias pins must take the bank's vbp and vbn nets")
SWITCH = re.compile(r"xm[iht]_[pn]")


def bank_nets(found):
    """Drain, gate, source and body of a bank device, as core nets."""
    return [BANK.get(net, net) for net in found.nets]


def split(found):
    """Units of a mirror device: two halves where the fingers or the width divide cleanly, else one."""
    if found.ng % 2 == 0:
        return [Device(found.name, found.nets, found.model, found.w / 2, found.l, found.ng // 2)] * 2
    half = found.w / 2
    if found.ng == 1 and half >= 0.3 and abs(half * 100 - round(half * 100)) < 1e-6:
        return [Device(found.name, found.nets, found.model, half, found.l, 1)] * 2
    return [found]


bank_devices = [device("bank", name) for subckt, name in ELEMENTS if subckt == "bank"
                and isinstance(ELEMENTS[subckt, name], Device)]
transistors = [one for one in bank_devices if one.model.startswith("sg13_lv_")]
caps = [one for one in transistors if bank_nets(one)[0] == bank_nets(one)[2]]
mirror_devices = [one for one in transistors if "pmos" in one.model and one not in caps and not SWITCH.fullmatch(one.name)]
branch = [one for one in transistors if "nmos" in one.model and one not in caps and not SWITCH.fullmatch(one.name)]
IIN = BANK["iin"]


def resistor_chain():
    """The rppd resistors from IIN to VBP, in series order."""
    resistors = [one for one in bank_devices if one.model == "rppd"]
    order, net = [], IIN
    while resistors and net != VBP:
        one = next((r for r in resistors if net in bank_nets(r)[:2]), None)
        if one is None:
            break
        resistors.remove(one)
        order.append(one)
        ends = bank_nets(one)[:2]
        net = ends[1] if ends[0] == net else ends[0]
    if resistors or (order and net != VBP):
        raise LayoutError("the rppd resistors do not form one chain from IIN to VBP")
    for one in order:
        if one.bends or bank_nets(one)[2] != "vss":
            raise LayoutError(f"{one.name}: only straight rppd on the substrate is drawn")
    return order


chain = resistor_chain()
mims = [one for one in bank_devices if one.model == "cap_cmim"]
for one in mims:
    if set(bank_nets(one)) != {IIN, VBP}:
        raise LayoutError(f"{one.name}: a MIM capacitor is drawn only between IIN and VBP")

# P0a, P0b and P1 in units about a common centre, a dummy at each end.
# Every gate is taken up, to VBP or to the far track for a switched gate.
far = sorted({bank_nets(one)[1] for one in mirror_devices} - {VBP})
if len(far) > 1:
    raise LayoutError(f"mirror gates on {far}, only VBP and one switched gate have tracks")
FAR = far[0] if far else "far"
for one in mirror_devices:
    drain, gate, source, _ = bank_nets(one)
    if source != "vdd" or (drain != VBN and drain not in SLOTS and drain != gate):
        raise LayoutError(f"{one.name}: no track for its drain {drain} or source {source}")
units = {one.name: [fold(unit, MIRROR_WIDTH) for unit in split(one)] for one in mirror_devices}
order = centroid({name: len(parts) for name, parts in units.items()})
taken = {name: iter(parts) for name, parts in units.items()}
bank_row = [(name, next(taken[name])) for name in order]
bank_row = [("dummy", Mos(bank_row[0][1].device, ng=1))] + bank_row + [("dummy", Mos(bank_row[-1][1].device, ng=1))]

# N0, whole or in halves under the CS5 and CS3 input devices and so beside the
# inverter stages' NMOS sources; with an odd finger count a copy on VSS stands
# under CS3 to keep both sides alike
n0 = next((one for one in branch if bank_nets(one)[:2] == [VBN, VBN]), None)
if n0 is None or len(branch) != 1:
    raise LayoutError(f"the N branch holds {[one.name for one in branch]}, drawn only as one diode N0 on VBN")
n0_units = split(n0)


def make_stacks(room):
    """N0 at the foot of a CS column, folded into rows no wider than room."""
    unit = n0_units[0]
    rows = next((r for r in range(1, unit.ng + 1) if unit.ng % r == 0 and Mos(unit, rows=r).width <= room), unit.ng)
    return {"xcs5": (Mos(unit, rows=rows), True), "xcs3": (Mos(unit, rows=rows), len(n0_units) == 2)}

# Range switches and the RNG inverter
switches = [(pair, Mos(device("bank", f"x{pair}_p")), Mos(device("bank", f"x{pair}_n"))) for pair in ("mi", "mh", "mt")]
for pair, p, n in switches:
    if p.strip_x != n.strip_x:
        raise LayoutError(f"x{pair}_p and x{pair}_n need the same strips to meet")
    if pair != "mi" and bank_nets(p.device)[0] != FAR:
        raise LayoutError(f"x{pair}_p drives {bank_nets(p.device)[0]}, not the switched gate {FAR}")

# Bias decoupling, PMOS on VBP and NMOS on VBN beside the row, PMOS on IIN at
# the end of the mirror array with its gate taken down to the IIN track
for one in caps:
    drain, gate, source, body = bank_nets(one)
    if (gate, source) not in ((VBP, "vdd"), (VBN, "vss"), (IIN, "vdd")) or body != source:
        raise LayoutError(f"{one.name}: decoupling on {gate} to {source} is not drawn")
bank_row += [("cap", fold(one, DECAP_WIDTH)) for one in caps if bank_nets(one)[1] == IIN]
decaps = {one.name: (fold(one, DECAP_WIDTH), bank_nets(one)[1]) for one in caps if bank_nets(one)[1] != IIN}
pmos_caps = [one for one, net in decaps.values() if net == VBP]
nmos_caps = [one for one, net in decaps.values() if net == VBN]

# Level-shift resistors, upright
def resistor_frame(one):
    """The rppd PCell, its frame, and the height from the frame's bottom to its top contact."""
    cell = pcell("rppd", w=f"{one.w:.3f}u", l=f"{one.l:.3f}u", b="0")
    return cell, cell.dbbox(), max(box.center().y for box in boxes(cell, "Metal1")) - cell.dbbox().bottom


frames = [resistor_frame(one) for one in chain]
column = sum(frame.width() + RES_GAP for _, frame, _ in frames) + 2 * RES_CLEAR + COLUMN_GAP if chain else 0
upright = RAIL + RES_FLOOR + max((reach for _, _, reach in frames), default=0) + BIAS_PITCH + RAIL_GAP + RAIL


# Ring stages, by the core's net on each stage port. The inverter stages'
# sources fold to the row width that gives the smallest core.
def footprint(width):
    """Estimated core width and height, with the inverter stages' sources folded within width."""
    mps, mns = fold(device("stage_csi", "xmps"), width), fold(device("stage_csi", "xmns"), width)
    mpi, mni = Mos(device("stage_csi", "xmpi")), Mos(device("stage_csi", "xmni"))
    mp, mn = Mos(device("stage_cs", "xmp")), Mos(device("stage_cs", "xmn"))
    stacks = make_stacks(max(mps.width, mns.width, SPINE_ROOM + mn.width))
    under = max(low.width for low, _ in stacks.values())
    pitch = max(mps.width, mns.width, SPINE_ROOM + mpi.width, SPINE_ROOM + mni.width,
                SPINE_ROOM + mp.width, SPINE_ROOM + mn.width, under) + COLUMN_GAP
    pmos = max([mps.height + JOIN_GAP + mpi.height, mp.height] + [one.height for _, one in bank_row]
               + [p.height for _, p, _ in switches] + [one.height for one in pmos_caps])
    nmos = max([mni.height + JOIN_GAP + mns.height, mn.height]
               + [mn.height + TIE_DROP + TIE_HALF + STACK_GAP + low.height for low, _ in stacks.values()]
               + [n.height for _, _, n in switches] + [one.height for one in nmos_caps])
    sides = sum(max(p.width, n.width) + 2 * SPINE_ROOM + COLUMN_GAP for _, p, n in switches) \
        + sum(one.width + UNIT_GAP for _, one in bank_row) + column \
        + max(sum(one.width + UNIT_GAP for one in pmos_caps), sum(one.width + UNIT_GAP for one in nmos_caps))
    return 2 * EDGE + sides + len(ROW) * pitch, max(pmos + nmos + FIXED_HEIGHT, upright)


def stage_width():
    sources = [device("stage_csi", "xmps"), device("stage_csi", "xmns")]
    widths = sorted({Mos(one, rows=rows).width for one in sources for rows in range(1, one.ng + 1) if one.ng % rows == 0})
    widths = [width for width in widths if width >= max(Mos(one, rows=one.ng).width for one in sources)]
    return min(widths, key=lambda width: (footprint(width)[0] * footprint(width)[1], width))


widest = stage_width()
sources = max(fold(device("stage_csi", name), widest).width for name in ("xmps", "xmns"))
stacks = make_stacks(max(sources, SPINE_ROOM + Mos(device("stage_cs", "xmn")).width))
stages = []
for name in ROW:
    *nodes, kind = ELEMENTS["ring", name]
    ports = {port: RING.get(node, node) for port, node in zip(PORTS[kind], nodes)}
    if kind == "stage_cs":
        parts = {"mn": Mos(device(kind, "xmn")), "mp": Mos(device(kind, "xmp"))}
    else:
        parts = {"mps": fold(device(kind, "xmps"), widest), "mns": fold(device(kind, "xmns"), widest),
                 "mpi": Mos(device(kind, "xmpi")), "mni": Mos(device(kind, "xmni"))}
    stages.append({"name": name, "kind": kind, "ports": ports, "dummy": ports["in"] == "vss", **parts})

check_drawn()

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
cs = next(stage for stage in stages if stage["kind"] == "stage_cs")
csi = next(stage for stage in stages if stage["kind"] == "stage_csi")
nmos_height = max([csi["mni"].height + JOIN_GAP + csi["mns"].height, cs["mn"].height]
                  + [cs["mn"].height + TIE_DROP + TIE_HALF + STACK_GAP + low.height for low, _ in stacks.values()]
                  + [n.height for _, _, n in switches] + [one.height for one in nmos_caps])
pmos_height = max([csi["mps"].height + JOIN_GAP + csi["mpi"].height, cs["mp"].height]
                  + [one.height for _, one in bank_row] + [p.height for _, p, _ in switches]
                  + [one.height for one in pmos_caps])

vss_rail = 0.0
vbn_y = snap(vss_rail + RAIL + RAIL_GAP)
nmos_bottom = snap(vbn_y + PAD)
nmos_top = snap(nmos_bottom + nmos_height)
pmos_bottom = snap(nmos_top + 2 * MID_MARGIN + (SLOT_COUNT - 1) * TRACK_PITCH)

# Upright resistors may need a taller PMOS half, with their top contact on the
# VBP track and their frame above the VSS rail
for _, _, reach in frames:
    pmos_height = max(pmos_height, snap(vss_rail + RAIL + RES_FLOOR + reach - PAD - STUB - pmos_bottom))
pmos_top = snap(pmos_bottom + pmos_height)
vbp_y = snap(pmos_top + PAD + STUB)
far_y = snap(vbp_y + BIAS_PITCH)
vdd_rail = snap(far_y + RAIL_GAP)
height = vdd_rail + RAIL
slot_y = [snap(pmos_bottom - MID_MARGIN - k * TRACK_PITCH) for k in range(SLOT_COUNT)]
vdd_in, vss_in = vdd_rail + RAIL / 2, vss_rail + RAIL / 2
bias_y = {"vbp": vbp_y, FAR: far_y, "vbn": vbn_y}


def track(net):
    return bias_y[net] if net in bias_y else slot_y[SLOTS[net]]


# ------------------------------------------------------------------------------
# Range switches and RNG inverter
# ------------------------------------------------------------------------------
x = EDGE
for pair, p, n in switches:
    spines = pair != "mi"
    left = x + (SPINE_OFFSET + SPINE / 2 if spines else 0)
    p.at(left, pmos_bottom)
    n.at(left, nmos_top - n.height)
    if pair == "mi":
        # rng to both gates, rngb from both drains
        p.extend(0, vdd_in)
        n.extend(0, vss_in)
        tie(n.strips(0)[0], n.y - TIE_DROP)
        well_tie(p.strips(0)[0], p.top + TIE_RISE)
        p.extend(1, track("rngb"), "rngb")
        n.extend(1, track("rngb"))
        p.gate("bottom", p.strips(0), track("rng"), "rng")
        n.gate("top", n.strips(0), track("rng"))
    else:
        # Sources and drains meet in the middle, drains up to the switched
        # gate's track, gates by spines
        source = bank_nets(p.device)[2]
        p.extend(0, n.top)
        p.extend(1, n.top)
        if source == "vdd":
            p.extend(0, vdd_in)
        elif source == VBP:
            p.extend(0, vbp_y, "vbp")
        elif source in SLOTS:
            via(p.strips(0)[0], track(source), source)
        else:
            raise LayoutError(f"x{pair}_p: no track for its source {source}")
        p.extend(1, far_y, FAR)
        p_gate, n_gate = ("rngb", "rng") if pair == "mh" else ("rng", "rngb")
        spine([(p, "bottom")], p.right + SPINE_OFFSET, track(p_gate), p_gate)
        spine([(n, "bottom")], n.x - SPINE_OFFSET, track(n_gate), n_gate)
    x = max(p.right, n.right) + (SPINE_OFFSET + SPINE / 2 if spines else 0) + COLUMN_GAP

# ------------------------------------------------------------------------------
# Level-shift resistors
# ------------------------------------------------------------------------------
# A column cut out of the NWell, each rppd upright with its top contact on the
# VBP track's height. The chain starts at IIN on the first resistor's top and
# turns at alternate ends; IIN drops beside the column to its middle track.
cut_left = x
drop_x = x + RES_CLEAR
x = drop_x + STRIP / 2 + RES_GAP
heads = []
for one, (cell, frame, _) in zip(chain, frames):
    low, high = sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom)
    dx, dy = snap(x - frame.left), snap(vbp_y - high.center().y)
    if frame.bottom + dy < vss_rail + RAIL + RES_FLOOR:
        raise LayoutError(f"{one.name} is too long for the core's height: frame from {frame.bottom + dy:.2f} um, VBP at {vbp_y:.2f} um")
    place(cell, dx, dy)
    heads.append((db.DPoint(dx + low.center().x, dy + low.center().y), db.DPoint(dx + high.center().x, dy + high.center().y)))
    x = dx + frame.right + RES_GAP
for index in range(len(chain) - 1):
    end = 0 if index % 2 == 0 else 1
    a, b = heads[index][end], heads[index + 1][end]
    rect("Metal1", a.x, a.y - JOIN / 2, b.x, b.y + JOIN / 2)
if chain:
    start = heads[0][1]
    rect("Metal1", drop_x - STRIP / 2, start.y - JOIN / 2, start.x, start.y + JOIN / 2)
    rect("Metal1", drop_x - STRIP / 2, track("iin"), drop_x + STRIP / 2, start.y)
    via(drop_x, track("iin"), "iin")
    last = heads[-1][1 if len(chain) % 2 == 0 else 0]
    if len(chain) % 2:
        rise_x = x - RES_GAP + RES_CLEAR
        rect("Metal1", last.x, last.y - JOIN / 2, rise_x + STRIP / 2, last.y + JOIN / 2)
        rect("Metal1", rise_x - STRIP / 2, last.y, rise_x + STRIP / 2, vbp_y)
        via(rise_x, vbp_y, "vbp")
        x = rise_x + STRIP / 2 + RES_GAP
    else:
        via(last.x, vbp_y, "vbp")
    x += RES_CLEAR - RES_GAP
cut_right = x if chain else None
x += COLUMN_GAP if chain else 0
if not chain and IIN != VBP:
    raise LayoutError("IIN and VBP are apart, with no resistor between them")

# ------------------------------------------------------------------------------
# Mirror array
# ------------------------------------------------------------------------------
for tag, one in bank_row:
    one.at(x, pmos_top - one.height)
    one.extend(0, vdd_in)
    if tag == "dummy":
        one.gate("top", one.strips(1))
        one.extend(1, vdd_in)
    elif tag == "cap":
        one.extend(1, vdd_in)
        one.gate("bottom", one.strips(0), track("iin"), "iin")
    else:
        drain, gate, _, _ = bank_nets(one.device)
        rail = "vbp" if gate == VBP else FAR
        one.gate("top", one.strips(1), track(rail), rail)
        if drain == gate:
            one.extend(1, one.top + PAD)
        if drain == VBN:
            one.extend(1, vbn_y, "vbn")
        elif drain in SLOTS:
            one.extend(1, track(drain), drain)
    x = one.right + UNIT_GAP
x += COLUMN_GAP - UNIT_GAP

# ------------------------------------------------------------------------------
# Ring row
# ------------------------------------------------------------------------------
def column_width(stage):
    if stage["kind"] == "stage_cs":
        under = max(low.width for low, _ in stacks.values())
        return max(SPINE_ROOM + stage["mp"].width, SPINE_ROOM + stage["mn"].width, under)
    return max(stage["mps"].width, stage["mns"].width, SPINE_ROOM + stage["mpi"].width, SPINE_ROOM + stage["mni"].width)


pitch = snap(max(column_width(stage) for stage in stages) + COLUMN_GAP)
row_left = x

for index, stage in enumerate(stages):
    column = row_left + index * pitch
    spine_x = column + SPINE / 2
    inner = column + SPINE_ROOM
    net_in, net_out = stage["ports"]["in"], stage["ports"]["out"]
    if stage["kind"] == "stage_cs":
        mp = stage["mp"].at(inner, pmos_bottom)
        mn = stage["mn"].at(inner, nmos_top - stage["mn"].height)
        mp.extend(0, vdd_in)
        mn.extend(0, vss_in)
        tie(mn.strips(0)[0], mn.y - TIE_DROP)
        if stage["dummy"]:
            # Load shorted to VDD, input device off between VDD and VSS
            mp.gate("top", mp.strips(1))
            mp.extend(1, vdd_in)
            join([(mp, 1), (mn, 1)], slot_y[0])
            spine([(mn, "top")], spine_x, slot_y[-1])
            rect("Metal1", spine_x - STRIP / 2, vss_in, spine_x + STRIP / 2, slot_y[-1])
            rect("Metal1", spine_x - STRIP / 2, mn.y - TIE_DROP - 0.3, mn.strips(0)[0], mn.y - TIE_DROP + 0.3)
        else:
            mp.gate("top", mp.strips(1), vbp_y, "vbp")
            join([(mp, 1), (mn, 1)], track(net_out), net_out)
            spine([(mn, "top")], spine_x, track(net_in), net_in)
        if stage["name"] in stacks:
            # N0 on the VBN track, gate and drain together
            low, live = stacks[stage["name"]]
            low.at(column, nmos_bottom)
            low.extend(0, vss_in)
            if live:
                low.gate("bottom", low.strips(1), net="vbn")
                low.extend(1, vbn_y)
            else:
                low.gate("bottom", low.strips(1))
                low.extend(1, vss_in)
    else:
        # MPS sits on MPI, so that the top node's strip is not carried through
        # the rest of the PMOS half, which the resistors make taller
        mpi = stage["mpi"].at(inner, pmos_bottom)
        mps = stage["mps"].at(column, mpi.top + JOIN_GAP)
        mni = stage["mni"].at(inner, nmos_top - stage["mni"].height)
        mns = stage["mns"].at(column, nmos_bottom)
        mps.extend(0, vdd_in)
        mps.gate("top", mps.strips(1), vbp_y, "vbp")
        join([(mps, 1), (mpi, 0)], mpi.top + POLY_END + JOIN / 2)
        join([(mpi, 1), (mni, 0)], track(net_out), net_out)
        spine([(mpi, "bottom"), (mni, "top")], spine_x, track(net_in), net_in)
        join([(mni, 1), (mns, 1)], mns.top + POLY_END + JOIN / 2)
        mns.extend(0, vss_in)
        mns.gate("bottom", mns.strips(1), net="vbn")
x = row_left + len(stages) * pitch - COLUMN_GAP

# ------------------------------------------------------------------------------
# Bias decoupling
# ------------------------------------------------------------------------------
right = x
x += COLUMN_GAP
low_x = x
for one, net in decaps.values():
    if net == VBN:
        one.at(low_x, nmos_bottom)
        one.gate("bottom", one.fingers(), net="vbn")
        one.extend(0, vss_in)
        one.extend(1, vss_in)
        low_x = one.right + UNIT_GAP
    else:
        one.at(x, pmos_top - one.height)
        one.gate("top", one.fingers(), vbp_y, "vbp")
        one.extend(0, vdd_in)
        one.extend(1, vdd_in)
        x = one.right + UNIT_GAP
    right = max(right, one.right)
x = right + EDGE

# ------------------------------------------------------------------------------
# Capacitor across the resistors
# ------------------------------------------------------------------------------
# The MIM lies over the column and the mirror array. Its bottom plate takes a
# via stack from its net's track, and its top plate a TopMetal1 lead to a stack
# on the other track, left of the plate.
for one in mims:
    plus, minus = ["iin" if net == IIN else "vbp" for net in bank_nets(one)[:2]]
    cell = pcell("cmim", w=f"{one.w:.3f}u", l=f"{one.l:.3f}u")
    plate, lid = boxes(cell, "Metal5")[0], boxes(cell, "TopMetal1")[0]
    stack_x = snap(cut_left - RES_CLEAR)
    dx = snap(stack_x + STACK_PAD + PLATE_CLEAR - plate.left)
    dy = snap(vbp_y + PLATE_RISE - plate.top)
    place(cell, dx, dy)
    plate, lid = plate.moved(dx, dy), lid.moved(dx, dy)
    if not plate.bottom + PLATE_RISE < track(minus):
        raise LayoutError(f"{one.name}: the bottom plate does not reach the {minus} track")
    lower = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=1)
    upper = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    place(lower, plate.center().x, track(minus))
    place(upper, stack_x, track(plus))
    for metal in ("Metal3", "Metal4"):
        for at_x, at_y in ((plate.center().x, track(minus)), (stack_x, track(plus))):
            rect(metal, at_x - HOP / 2, at_y - HOP / 2, at_x + HOP / 2, at_y + HOP / 2)
    track_x.setdefault(minus, []).append(plate.center().x)
    track_x.setdefault(plus, []).append(stack_x)
    lead_y = min(max(track(plus), lid.bottom + STACK_PAD), lid.top - STACK_PAD)
    rect("TopMetal1", stack_x - STACK_PAD, track(plus) - STACK_PAD, stack_x + STACK_PAD, lead_y + STACK_PAD)
    rect("TopMetal1", stack_x - STACK_PAD, lead_y - STACK_PAD, lid.left + STACK_PAD, lead_y + STACK_PAD)

# ------------------------------------------------------------------------------
# Tracks, rails, ties and well
# ------------------------------------------------------------------------------
def track_width(net):
    return RING_TRACK if net in RING_NODES else TRACK


for net, xs in track_x.items():
    y, half = track(net), track_width(net) / 2
    rect("Metal2", min(xs) - half, y - half, max(xs) + half, y + half)

rect("Metal1", 0, vss_rail, x, vss_rail + RAIL)
rect("Metal1", 0, vdd_rail, x, vdd_rail + RAIL)
ntap = pcell("ntap1", w="1u", l="0.78u")
ptap = pcell("ptap1", w="0.78u", l="0.78u")
count = int((x - 2 * EDGE) // TAP_PITCH) + 1
cut = db.DBox(cut_left, vss_rail, cut_right, height + WELL_MARGIN) if chain else db.DBox()
for n in range(count):
    at = EDGE + n * (x - 2 * EDGE - 1.0) / max(count - 1, 1)
    if not chain or at + 1.0 + WELL_MARGIN < cut.left or at - WELL_MARGIN > cut.right:
        place(ntap, at, vdd_in - 0.39)
        place(ptap, at + 0.11, vss_in - 0.39)
well = db.Region(db.DBox(0, pmos_bottom - WELL_MARGIN, x, height + WELL_MARGIN).to_itype(layout.dbu))
implant = db.Region(db.DBox(0, pmos_bottom - PSD_MARGIN, x, pmos_top + PSD_MARGIN).to_itype(layout.dbu))
if chain:
    well -= db.Region(cut.to_itype(layout.dbu))
    implant -= db.Region(cut.to_itype(layout.dbu))
top.shapes(layer["NWell"]).insert(well)
for box in well_ties:
    implant -= db.Region(box.enlarged(PSD_CLEAR, PSD_CLEAR).to_itype(layout.dbu))
narrowest = int(round(PSD_WIDTH / layout.dbu / 2))
top.shapes(layer["pSD"]).insert(implant.sized(-narrowest).sized(narrowest))

# ------------------------------------------------------------------------------
# Port labels, in the subcircuit's order
# ------------------------------------------------------------------------------
for port in PORTS["vco_core"]:
    if port in ("vdd", "vss"):
        label(port, 1, EDGE, vdd_in if port == "vdd" else vss_in)
        continue
    name = port if port in track_x else {VBP: "vbp", VBN: "vbn"}.get(port)
    if name not in track_x:
        raise LayoutError(f"port {port} has no track to be labelled on")
    label(port, 2, min(track_x[name]), track(name), track_width(name))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.cleanup()
layout.write(OUTPUT)
print(f"vco_core.py: wrote {os.path.relpath(OUTPUT, ROOT)}, {x:.2f} x {height:.2f} um, "
      f"{x * height:.0f} um2, stage pitch {pitch:.2f} um")
