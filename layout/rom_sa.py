"""Sense amplifier layout"""

from pathlib import Path

import klayout.db as db

# Layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [None, (8, 0), (10, 0), (30, 0), (50, 0)]
VIAS = [None, (19, 0), (29, 0), (49, 0)]
TEXTS = [None, (8, 25), (10, 25), (30, 25), (50, 25)]
BOUNDARY = (189, 0)

# Rules and pads, in nm
CONTACT, VIA = 160, 190
POLY_PAD = 300
GATE_PAD_W, GATE_PAD_H = 210, 430  # narrow, so a strip 0.2 um beside it keeps its space
VIA_PAD = 290
STACK_PAD = 380  # Metal2 and Metal3 minimum area
LINE = 200
END = 150  # line ends past a via centre, for the via endcap
GATE_PAD_OFFSET = 360  # channel gate pads sit on the source side of the gate

# Amplifier grid
PITCH = 1500
COLUMNS = 8
AMP_W = PITCH * COLUMNS
AXIS = AMP_W // 2
CHAIN_W = 9000
STRAP_W = 1500

# Rows, bottom to top (y of the facing Activ edge or of the line centre)
VDD_LOW = 500
P_LOW = 2000  # tier B PMOS tops
LEVEL_QB, LEVEL_Q, LEVEL_OUTB_LOW = 2600, 3200, 3800
N_LOW = 4400  # tier B NMOS bottoms
CHAIN_N_LOW, CHAIN_PAD = 4100, 3650  # wide chain pull-downs in tier B, 0.3 um below the tap pSD
BRIDGE_LOW = 5055
VSS_MID = 5600
N_HIGH = 6500  # tier A NMOS tops
LEVEL_TRACK, LEVEL_OUT_LOW, LEVEL_OUT_HIGH = 7100, 7700, 8300
LEVEL_OUTB, LEVEL_INNER, LEVEL_RESET = 8900, 9500, 10100
P_HIGH = 10700  # tier A PMOS bottoms
LATCH_PAD = 11500
BRIDGE_HIGH = 11360
VDD_MID = 12100
INPUT_Y = 12800
# Each inner track has tail on one side and VSS on the other, so both inner nodes see the same
# kick from the tail as it rises.
INPUT_TRACKS = {"VSS_low": -170, "inner_sn": 240, "tail": 650, "inner_ref": 1060, "VSS_high": 1470}
INPUT_PAD = INPUT_Y + 2050
SHIELD_TOP = INPUT_Y + 1500
CAP_Y = 15400
CAP_PAD = CAP_Y + 800
VDD_HIGH = 16800
TRACK_LINE = 17370
ISO_Y = 17700
VSS_HIGH = 18800
# A falling '0' sense node drags the joined reference through an sn line that runs beside vh, so a
# VSS line on Metal3 parts them.
BUS = {"vl": 19500, "vh": 20100, "shield": 20700, "sn": 21300}
AMP_H = 21900

_layout = None


def nm(value):
    return int(round(value))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, name, x, y):
    cell.shapes(cell.layout().layer(*TEXTS[metal])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def hline(cell, metal, x1, x2, y, width=LINE):
    box(cell, METALS[metal], min(x1, x2) - END, y - width / 2, max(x1, x2) + END, y + width / 2)


def vline(cell, metal, x, y1, y2, width=LINE):
    box(cell, METALS[metal], x - width / 2, min(y1, y2) - END, x + width / 2, max(y1, y2) + END)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with pads for enclosure and area."""
    for metal in range(low, high + 1):
        size = VIA_PAD if metal == 1 else STACK_PAD
        square(cell, METALS[metal], x, y, size)
        if metal < high:
            square(cell, VIAS[metal], x, y, VIA)


def gate_pad(cell, x, y, via=True):
    square(cell, GATPOLY, x, y, POLY_PAD)
    square(cell, CONT, x, y, CONTACT)
    box(cell, METALS[1], x - GATE_PAD_W / 2, y - GATE_PAD_H / 2, x + GATE_PAD_W / 2, y + GATE_PAD_H / 2)
    if via:
        square(cell, VIAS[1], x, y, VIA)


class Device:
    """A placed kit MOS, with its strips named as in the PCell: a on the left, b on the right."""

    def __init__(self, cell, kind, w, l, gate_x, edge_y, edge="bottom", mirror=False):
        layout = cell.layout()
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        activ = db.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        poly = db.Region(pcell.begin_shapes_rec(layout.layer(*GATPOLY))).bbox()
        strips = sorted((p.bbox() for p in db.Region(pcell.begin_shapes_rec(layout.layer(*METALS[1]))).merged().each()),
                        key=lambda b: b.left)
        center = (poly.left + poly.right) // 2
        dy = edge_y - (activ.bottom if edge == "bottom" else activ.top)
        if mirror:
            trans = db.Trans(2, True, gate_x + center, dy)
        else:
            trans = db.Trans(0, False, gate_x - center, dy)
        cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        self.cell = cell
        self.activ = activ.transformed(trans)
        self.poly = poly.transformed(trans)
        self.a, self.b = (s.transformed(trans) for s in strips)
        self.x = gate_x
        self.l = nm(l * 1000)

    def strip(self, side):
        return self.a if side == "a" else self.b

    def extend(self, side, y):
        """Run a strip on to y in Metal1."""
        s = self.strip(side)
        box(self.cell, METALS[1], s.left, min(s.bottom, y), s.right, max(s.top, y))

    def pin(self, side, y, high=3):
        """Extend a strip to y and stack vias on its end."""
        s = self.strip(side)
        self.extend(side, y)
        stack(self.cell, s.center().x, y, 1, high)

    def sx(self, side):
        return self.strip(side).center().x

    def gate_to(self, y, pad_x=None):
        """Poly from the gate to a pad at y, jogged sideways to pad_x."""
        pad_x = self.x if pad_x is None else pad_x
        half = self.l // 2
        box(self.cell, GATPOLY, self.x - half, y, self.x + half, self.poly.bottom if y < self.poly.bottom else self.poly.top)
        if pad_x != self.x:
            box(self.cell, GATPOLY, pad_x, y - POLY_PAD / 2, self.x + (half if pad_x < self.x else -half), y + POLY_PAD / 2)
        gate_pad(self.cell, pad_x, y)


def join_gates(upper, lower):
    """Shared poly between a device and the one below it."""
    width = min(upper.l, lower.l)
    box(upper.cell, GATPOLY, upper.x - width / 2, lower.poly.top, upper.x + width / 2, upper.poly.bottom)


def pad_x(device, mirror):
    return device.x + (GATE_PAD_OFFSET if mirror else -GATE_PAD_OFFSET)


def bridge(cell, left, right, y):
    """Metal1 strap between two strips at y, for the stacked pull-downs and pull-ups."""
    box(cell, METALS[1], left.left, y - 105, right.right, y + 105)


def column(c):
    return PITCH // 2 + PITCH * c


def mirrored(x):
    return AMP_W - x


def draw_amp(layout):
    cell = layout.create_cell("rom_sa_amp")

    # Input row: end dummies, stubs, then the sn and reference pairs around the axis
    order = ["dummy", "stub1", "sn1", "h", "l", "sn2", "stub2", "dummy"]
    inputs = {}
    for c, name in enumerate(order):
        mirror = c >= COLUMNS // 2
        x = column(c)
        device = Device(cell, "pmos", 1.6, 0.25, x, INPUT_Y, mirror=mirror)
        inputs[name if name != "dummy" else f"dummy{c}"] = device
        device.gate_to(INPUT_PAD, x)

        # Spine from the isolation drain down to the input gate, alike in every column
        vline(cell, 2, x, INPUT_PAD, ISO_Y + 150)
        if name == "dummy":
            for side in "ab":
                device.extend(side, INPUT_PAD)
            left, right = min(device.a.left, device.b.left), max(device.a.right, device.b.right)
            box(cell, METALS[1], left, INPUT_PAD - GATE_PAD_H / 2, right, INPUT_PAD + 105)
            square(cell, VIAS[1], x, VDD_HIGH, VIA)
            continue

        # Gate capacitor, strapped to the VDD row above it
        cap = Device(cell, "pmos", 0.4, 0.4, x, CAP_Y, mirror=mirror)
        cap.gate_to(CAP_PAD, x)
        for side in "ab":
            cap.extend(side, VDD_HIGH)

        # Isolation device, drain on the spine and gate on the track line
        gate_x = x + (285 if mirror else -285)
        iso = Device(cell, "nmos", 0.15, 0.13, gate_x, ISO_Y, mirror=mirror)
        box(cell, GATPOLY, gate_x - 65, TRACK_LINE, gate_x + 65, iso.poly.bottom)
        square(cell, GATPOLY, gate_x, TRACK_LINE, POLY_PAD)
        square(cell, CONT, gate_x, TRACK_LINE, CONTACT)
        box(cell, METALS[1], x - VIA_PAD / 2, ISO_Y - 15, x + VIA_PAD / 2, ISO_Y + 315)
        square(cell, VIAS[1], x, ISO_Y + 150, VIA)
        source = iso.sx("a")
        iso.extend("a", ISO_Y + 500)
        stack(cell, source, ISO_Y + 500, 1, 2)
        bus = "vh" if name == "h" else "vl" if name == "l" else "sn"
        vline(cell, 2, source, ISO_Y + 500, BUS[bus])
        square(cell, VIAS[2], source, BUS[bus], VIA)

    # Input source and drain tracks in Metal2
    tracks = {name: INPUT_Y + offset for name, offset in INPUT_TRACKS.items()}
    drains = {"sn1": "inner_sn", "sn2": "inner_sn", "h": "inner_ref", "l": "inner_ref"}
    for name, device in inputs.items():
        if name.startswith("dummy"):
            continue
        pins = [("a", "VSS_low"), ("b", "VSS_high")] if name.startswith("stub") else [("a", "tail"), ("b", drains[name])]
        for side, net in pins:
            device.extend(side, tracks[net])
            square(cell, METALS[1], device.sx(side), tracks[net], VIA_PAD)
            square(cell, VIAS[1], device.sx(side), tracks[net], VIA)
    # VSS shields between the input devices, so that every inner strip has its own tail on one
    # side and VSS on the other, as the two reference drains face each other across the axis.
    for c in range(2, COLUMNS - 1):
        x = PITCH * c
        box(cell, METALS[1], x - 80, tracks["VSS_low"] - VIA_PAD / 2, x + 80, INPUT_Y + 1600)
        square(cell, METALS[1], x, tracks["VSS_low"], VIA_PAD)
        square(cell, VIAS[1], x, tracks["VSS_low"], VIA)

    # Shield the gate spines from each other, in Metal2 from the upper VSS track and in Metal1
    # from the VDD row. The stub gates stay put while the input gates follow the tail up, so an
    # unshielded stub holds back only its sn neighbour.
    for c in range(1, COLUMNS):
        box(cell, METALS[2], PITCH * c - LINE / 2, tracks["VSS_high"] - LINE / 2, PITCH * c + LINE / 2, ISO_Y)
        box(cell, METALS[1], PITCH * c - 80, INPUT_Y + 1600 + 200, PITCH * c + 80, VDD_HIGH)

    # Run each input track only as far as its pins, the inner pair as mirror images
    tail_end = inputs["sn1"].sx("a")
    inner_end = inputs["sn2"].sx("b")
    hline(cell, 2, tail_end, mirrored(tail_end), tracks["tail"])
    hline(cell, 2, 1600, inner_end, tracks["inner_sn"])
    hline(cell, 2, mirrored(inner_end), mirrored(1600), tracks["inner_ref"])
    for net in ("VSS_low", "VSS_high"):
        box(cell, METALS[2], 0, tracks[net] - LINE / 2, mirrored(1600) + END, tracks[net] + LINE / 2)
    hline(cell, 3, column(1) - 570, mirrored(column(1) - 570), BUS["sn"], 300)
    vline(cell, 2, AXIS, BUS["sn"], AMP_H - END)
    square(cell, VIAS[2], AXIS, BUS["sn"], VIA)

    # Shield the sn line from vh over the sn line's own length, so that vh keeps the load it had
    # beside the sn line. The tie rises on the axis from the VSS row.
    hline(cell, 3, column(1) - 570, mirrored(column(1) - 570), BUS["shield"], 300)
    vline(cell, 2, AXIS, VSS_HIGH, BUS["shield"])
    square(cell, VIAS[2], AXIS, BUS["shield"], VIA)

    # Tie the VSS tracks to the Metal4 shield on the left edge, leaving the axis to the tail riser
    for net in ("VSS_low", "VSS_high"):
        stack(cell, 0, tracks[net], 2, 4)

    # Draw a 0.4 um VSS line on the axis above the riser. It loads gate_h and gate_l about 0.02 fF
    # more than the sn gates, which holds the drawn offset where the balanced cut had it.
    vline(cell, 3, AXIS, INPUT_PAD, VSS_HIGH, 400)
    stack(cell, AXIS, VSS_HIGH, 1, 3)

    # Drop both inner nodes to the latch tier. The sn drop runs on past its track to the
    # reference track, so that each crosses the tail track and the other inner track alike.
    for x, net in ((1600, "inner_sn"), (mirrored(1600), "inner_ref")):
        square(cell, VIAS[2], x, tracks[net], VIA)
        stack(cell, x, tracks[net], 3, 4)
        vline(cell, 4, x, tracks["inner_ref"], LEVEL_INNER)
        stack(cell, x, LEVEL_INNER, 3, 4)

    # Shield each amplifier from its neighbours with VSS on Metal4, tied down on the left edge
    stack(cell, 0, VSS_MID, 1, 4)
    for x in (0, AMP_W):
        vline(cell, 4, x, VSS_MID, SHIELD_TOP)

    # Tier A: tail, clears, latch and inverters
    tail = Device(cell, "pmos", 0.45, 0.25, AXIS, P_HIGH)
    tail.extend("a", VDD_MID)
    tail.pin("b", LATCH_PAD, 2)
    hline(cell, 2, tail.sx("b"), AXIS, LATCH_PAD)
    stack(cell, AXIS, LATCH_PAD, 2, 3)
    # Run the tail riser up the axis and on past its track to the far VSS track, so that it
    # crosses both inner tracks alike.
    riser_top = tracks["VSS_high"]
    vline(cell, 3, AXIS, LATCH_PAD, riser_top)
    square(cell, VIAS[2], AXIS, tracks["tail"], VIA)
    tail.gate_to(LEVEL_RESET)
    square(cell, VIAS[2], tail.x, LEVEL_RESET, VIA)
    square(cell, METALS[2], tail.x, LEVEL_RESET, STACK_PAD)

    for mirror in (False, True):
        at = mirrored if mirror else (lambda x: x)
        own_level, other_level = LEVEL_OUT_LOW, LEVEL_OUT_HIGH

        clear_inner = Device(cell, "nmos", 0.15, 0.13, at(column(0)), N_HIGH, "top", mirror)
        clear_inner.extend("a", VSS_MID)
        clear_inner.pin("b", LEVEL_INNER)
        clear_inner.gate_to(LEVEL_TRACK, pad_x(clear_inner, mirror))
        square(cell, VIAS[2], pad_x(clear_inner, mirror), LEVEL_TRACK, VIA)
        square(cell, METALS[2], pad_x(clear_inner, mirror), LEVEL_TRACK, STACK_PAD)

        latch_p = Device(cell, "pmos", 0.4, 0.2, at(column(1)), P_HIGH, mirror=mirror)
        latch_n = Device(cell, "nmos", 0.3, 0.3, at(column(1)), N_HIGH, "top", mirror)
        join_gates(latch_p, latch_n)
        latch_p.pin("a", LEVEL_INNER)
        latch_n.extend("a", VSS_MID)
        latch_p.extend("b", latch_n.b.top)
        latch_n.extend("b", latch_p.b.bottom)
        stack(cell, latch_n.sx("b"), own_level, 1, 3)
        box(cell, GATPOLY, latch_p.x - 100, latch_p.poly.top, latch_p.x + 100, LATCH_PAD)
        gate_pad(cell, latch_p.x, LATCH_PAD)
        stack(cell, latch_p.x, LATCH_PAD, 2, 4)
        vline(cell, 4, latch_p.x, LATCH_PAD, other_level)
        stack(cell, latch_p.x, other_level, 3, 4)

        invert_p = Device(cell, "pmos", 0.3, 0.13, at(column(2)), P_HIGH, mirror=mirror)
        invert_n = Device(cell, "nmos", 0.15, 0.13, at(column(2)), N_HIGH, "top", mirror)
        join_gates(invert_p, invert_n)
        invert_p.extend("a", VDD_MID)
        invert_n.extend("a", VSS_MID)
        invert_p.extend("b", invert_n.b.top)
        invert_n.extend("b", invert_p.b.bottom)
        invert_n.gate_to(own_level, pad_x(invert_n, mirror))
        stack(cell, pad_x(invert_n, mirror), own_level, 2, 3)
        outb_x = pad_x(invert_n, mirror)
        stack(cell, invert_n.sx("b"), LEVEL_OUTB, 1, 3)
        hline(cell, 3, invert_n.sx("b"), outb_x, LEVEL_OUTB)
        stack(cell, outb_x, LEVEL_OUTB, 3, 4)
        vline(cell, 4, outb_x, LEVEL_OUTB, LEVEL_OUTB_LOW)

        clear_out = Device(cell, "nmos", 0.15, 0.13, at(column(3)), N_HIGH, "top", mirror)
        clear_out.extend("a", VSS_MID)
        clear_out.pin("b", own_level)
        clear_out.gate_to(LEVEL_TRACK, pad_x(clear_out, mirror))
        crossover = clear_out.sx("b")
        stack(cell, pad_x(clear_out, mirror), LEVEL_TRACK, 2, 3)

        # inner and cross-coupled tracks, each out node low on its own side and high on the other
        inner = [clear_inner.sx("b"), latch_p.sx("a"), at(1600)]
        hline(cell, 3, min(inner), max(inner), LEVEL_INNER, STACK_PAD)
        hline(cell, 3, latch_n.sx("b"), crossover, own_level)
        hline(cell, 3, latch_p.x, crossover, other_level)

    # Cross the out nodes over between the two output clears: out_sn on Metal4, out_ref on Metal2
    right = crossover
    left = mirrored(right)
    stack(cell, left, LEVEL_OUT_LOW, 3, 4)
    vline(cell, 4, left, LEVEL_OUT_LOW, LEVEL_OUT_HIGH)
    hline(cell, 4, left, right, LEVEL_OUT_HIGH)
    stack(cell, right, LEVEL_OUT_HIGH, 3, 4)
    stack(cell, left, LEVEL_OUT_HIGH, 2, 3)
    hline(cell, 2, left, right, LEVEL_OUT_HIGH)
    vline(cell, 2, right, LEVEL_OUT_HIGH, LEVEL_OUT_LOW)
    stack(cell, right, LEVEL_OUT_LOW, 2, 3)

    # Tier B: set-reset latch and output buffer
    for mirror in (False, True):
        at = mirrored if mirror else (lambda x: x)
        own, other = (LEVEL_Q, LEVEL_QB) if mirror else (LEVEL_QB, LEVEL_Q)

        hold_pb = Device(cell, "pmos", 0.2, 0.13, at(column(1)), P_LOW, "top", mirror)
        hold_nb = Device(cell, "nmos", 0.3, 0.13, at(column(1)), N_LOW, mirror=mirror)
        join_gates(hold_nb, hold_pb)
        hold_pb.extend("a", VDD_LOW)
        hold_pb.pin("b", own)
        hold_nb.extend("a", VSS_MID)
        hold_nb.gate_to(other, pad_x(hold_nb, mirror))
        stack(cell, pad_x(hold_nb, mirror), other, 2, 3)

        hold_pa = Device(cell, "pmos", 0.2, 0.13, at(column(2)), P_LOW, "top", mirror)
        hold_na = Device(cell, "nmos", 0.3, 0.13, at(column(2)), N_LOW, mirror=mirror)
        join_gates(hold_na, hold_pa)
        hold_pa.extend("a", VDD_LOW)
        hold_pa.extend("b", hold_na.b.bottom)
        hold_na.extend("b", hold_pa.b.top)
        stack(cell, hold_na.sx("b"), own, 1, 3)
        hold_na.gate_to(LEVEL_OUTB_LOW, pad_x(hold_na, mirror))
        stack(cell, pad_x(hold_na, mirror), LEVEL_OUTB_LOW, 2, 4)

        hold_nb.extend("b", BRIDGE_LOW)
        hold_na.extend("a", BRIDGE_LOW)
        if mirror:
            bridge(cell, hold_na.a, hold_nb.b, BRIDGE_LOW)
        else:
            bridge(cell, hold_nb.b, hold_na.a, BRIDGE_LOW)

    hline(cell, 3, column(1) + 285, mirrored(column(1) - GATE_PAD_OFFSET), LEVEL_QB)
    hline(cell, 3, column(1) - GATE_PAD_OFFSET, mirrored(column(1) + 285), LEVEL_Q)

    out_p = Device(cell, "pmos", 0.8, 0.13, column(3), P_LOW, "top")
    out_n = Device(cell, "nmos", 0.4, 0.13, column(3), N_LOW)
    join_gates(out_n, out_p)
    out_p.extend("a", VDD_LOW)
    out_n.extend("a", VSS_MID)
    out_p.extend("b", out_n.b.bottom)
    out_n.extend("b", out_p.b.top)
    out_n.gate_to(LEVEL_QB, pad_x(out_n, False))
    stack(cell, pad_x(out_n, False), LEVEL_QB, 2, 3)
    stack(cell, out_p.sx("b"), P_LOW + 300, 1, 2)
    box(cell, METALS[2], out_p.sx("b") - 100, 0, out_p.sx("b") + 100, P_LOW + 300)
    return cell


def draw_chain(cell):
    """sae chain left of the first amplifier, with its wide pull-downs below the VSS row."""
    k = [PITCH // 2 + PITCH * i for i in range(6)]

    # tail_on = NOT(reset)
    tailon_p = Device(cell, "pmos", 0.3, 0.13, k[0], P_HIGH)
    tailon_n = Device(cell, "nmos", 0.15, 0.13, k[0], N_HIGH, "top")
    join_gates(tailon_p, tailon_n)
    tailon_p.extend("a", VDD_MID)
    tailon_n.extend("a", VSS_MID)
    tailon_p.extend("b", tailon_n.b.top)
    tailon_n.extend("b", tailon_p.b.bottom)
    stack(cell, tailon_n.sx("b"), LEVEL_OUTB, 1, 3)
    tailon_n.gate_to(LEVEL_RESET, pad_x(tailon_n, False))
    stack(cell, pad_x(tailon_n, False), LEVEL_RESET, 2, 3)

    # track = NOR(sae, tail_on)
    track_pa = Device(cell, "pmos", 0.3, 0.13, k[1], P_HIGH)
    track_pa.extend("a", VDD_MID)
    track_pa.gate_to(LEVEL_INNER, pad_x(track_pa, False))
    stack(cell, pad_x(track_pa, False), LEVEL_INNER, 2, 3)
    track_pb = Device(cell, "pmos", 0.3, 0.13, k[2], P_HIGH)
    track_nb = Device(cell, "nmos", 0.15, 0.13, k[2], N_HIGH, "top")
    join_gates(track_pb, track_nb)
    track_pa.extend("b", BRIDGE_HIGH)
    track_pb.extend("a", BRIDGE_HIGH)
    bridge(cell, track_pa.b, track_pb.a, BRIDGE_HIGH)
    track_nb.extend("a", VSS_MID)
    track_pb.extend("b", track_nb.b.top)
    track_nb.extend("b", track_pb.b.bottom)
    stack(cell, track_nb.sx("b"), LEVEL_TRACK, 1, 3)
    track_nb.gate_to(LEVEL_OUTB, pad_x(track_nb, False))
    stack(cell, pad_x(track_nb, False), LEVEL_OUTB, 2, 3)
    hline(cell, 3, tailon_n.sx("b"), pad_x(track_nb, False), LEVEL_OUTB)

    # track_b = NOT(track)
    trackb_p = Device(cell, "pmos", 0.3, 0.13, k[3], P_HIGH)
    trackb_n = Device(cell, "nmos", 0.15, 0.13, k[3], N_HIGH, "top")
    join_gates(trackb_p, trackb_n)
    trackb_p.extend("a", VDD_MID)
    trackb_n.extend("a", VSS_MID)
    trackb_p.extend("b", trackb_n.b.top)
    trackb_n.extend("b", trackb_p.b.bottom)
    stack(cell, trackb_n.sx("b"), LEVEL_OUT_HIGH, 1, 3)
    trackb_n.gate_to(LEVEL_TRACK, pad_x(trackb_n, False))
    stack(cell, pad_x(trackb_n, False), LEVEL_TRACK, 2, 3)

    # reset = NAND(sae, track_b)
    reset_pb = Device(cell, "pmos", 0.15, 0.13, k[4], P_HIGH)
    reset_pb.extend("a", VDD_MID)
    reset_pb.pin("b", LEVEL_RESET)
    reset_pb.gate_to(LEVEL_OUT_HIGH, pad_x(reset_pb, False))
    stack(cell, pad_x(reset_pb, False), LEVEL_OUT_HIGH, 2, 3)
    hline(cell, 3, trackb_n.sx("b"), pad_x(reset_pb, False), LEVEL_OUT_HIGH)
    reset_pa = Device(cell, "pmos", 0.3, 0.13, k[5], P_HIGH)
    reset_pa.extend("a", VDD_MID)
    reset_pa.pin("b", LEVEL_RESET)
    reset_pa.gate_to(LEVEL_INNER, pad_x(reset_pa, False))
    stack(cell, pad_x(reset_pa, False), LEVEL_INNER, 2, 3)

    # Place the 1 um pull-downs in tier B below the chain, where the full width fits under the
    # VSS row. Each gate rises in Metal2 to its PMOS partner's pad.
    middle = CHAIN_N_LOW + 500
    track_na = Device(cell, "nmos", 1.0, 0.13, k[1], CHAIN_N_LOW)
    track_na.extend("a", VSS_MID)
    track_na.pin("b", middle, 2)
    vline(cell, 2, track_na.sx("b"), middle, LEVEL_TRACK)
    stack(cell, track_na.sx("b"), LEVEL_TRACK, 2, 3)
    track_na.gate_to(CHAIN_PAD, pad_x(track_na, False))
    vline(cell, 2, pad_x(track_na, False), CHAIN_PAD, LEVEL_INNER)

    reset_nb = Device(cell, "nmos", 1.0, 0.13, k[4], CHAIN_N_LOW)
    reset_nb.extend("a", VSS_MID)
    reset_nb.gate_to(CHAIN_PAD, pad_x(reset_nb, False))
    vline(cell, 2, pad_x(reset_nb, False), CHAIN_PAD, LEVEL_OUT_HIGH)

    # Keep the reset riser in Metal4 and 50 nm left of the PMOS drain, clear of the first
    # amplifier's VSS stack and of the sae riser in Metal2.
    reset_na = Device(cell, "nmos", 1.0, 0.13, k[5] - 50, CHAIN_N_LOW)
    reset_na.gate_to(CHAIN_PAD, pad_x(reset_pa, False))
    vline(cell, 2, pad_x(reset_pa, False), CHAIN_PAD, LEVEL_INNER)
    stack(cell, reset_na.sx("b"), middle, 1, 4)
    vline(cell, 4, reset_na.sx("b"), middle, LEVEL_RESET)
    stack(cell, reset_na.sx("b"), LEVEL_RESET, 3, 4)
    bridge(cell, reset_nb.b, reset_na.a, middle)

    # sae enters at the left edge
    hline(cell, 3, 200, pad_x(reset_na, False), LEVEL_INNER)
    label(cell, 3, "sae", 200, LEVEL_INNER)


def draw_rows(cell, width):
    """Supply rows with their taps, and the wells, across the whole block."""
    for y in (VDD_LOW, VDD_MID, VDD_HIGH, VSS_MID, VSS_HIGH):
        box(cell, METALS[1], 0, y - 200, width, y + 200)
        box(cell, ACTIV, 250, y - 150, width - 250, y + 150)
        if y in (VSS_MID, VSS_HIGH):
            box(cell, PSD, 220, y - 180, width - 220, y + 180)
        for x in range(500, width - 250, 500):
            square(cell, CONT, x, y, CONTACT)
    box(cell, PSD, 0, P_LOW - 1100, width, P_LOW + 300)
    box(cell, PSD, 0, P_HIGH - 300, width, P_HIGH + 700)
    box(cell, PSD, 0, INPUT_Y - 300, width, CAP_Y + 700)
    box(cell, NWELL, 0, VDD_LOW - 390, width, P_LOW + 310)
    box(cell, NWELL, 0, P_HIGH - 310, width, VDD_HIGH + 390)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rom_sa")
    amp = draw_amp(layout)
    amps_x = CHAIN_W
    width = CHAIN_W + 4 * AMP_W + STRAP_W

    # Four copies of one amplifier, none mirrored
    for i in range(4):
        x = amps_x + i * AMP_W
        top.insert(db.CellInstArray(amp.cell_index(), db.Trans(0, False, x, 0)))
        label(top, 2, f"sn{i}", x + AXIS, AMP_H - 100)
        label(top, 2, f"dout{i}", x + column(3) + 255, 100)

    draw_rows(top, width)
    draw_chain(top)

    # Global lines: vh and vl over the isolation devices, track and reset through the latch tier
    for name in ("vh", "vl"):
        hline(top, 3, 200, amps_x + 4 * AMP_W - 200, BUS[name], 300)
        label(top, 3, name, 200, BUS[name])
    hline(top, 3, 400, amps_x + 4 * AMP_W - 200, LEVEL_TRACK)
    hline(top, 3, column(0) - GATE_PAD_OFFSET, amps_x + 4 * AMP_W - 200, LEVEL_RESET)
    box(top, METALS[1], 250, TRACK_LINE - 130, amps_x + 4 * AMP_W - 200, TRACK_LINE + 130)

    # Join the two track lines in the chain's corner
    stack(top, 400, LEVEL_TRACK, 3, 4)
    vline(top, 4, 400, LEVEL_TRACK, TRACK_LINE)
    stack(top, 400, TRACK_LINE, 1, 4)

    # Supply straps at the far end
    strap_vss, strap_vdd = width - 1100, width - 500
    vline(top, 2, strap_vss, VSS_MID, VSS_HIGH)
    vline(top, 2, strap_vdd, VDD_LOW, VDD_HIGH)
    for y in (VSS_MID, VSS_HIGH):
        square(top, VIAS[1], strap_vss, y, VIA)
    for y in (VDD_LOW, VDD_MID, VDD_HIGH):
        square(top, VIAS[1], strap_vdd, y, VIA)
    label(top, 1, "VDD", strap_vdd, VDD_MID)
    label(top, 1, "VSS", strap_vss, VSS_MID)

    # Tie the last amplifier's right shield to the VSS strap
    hline(top, 4, amps_x + 4 * AMP_W, strap_vss, VSS_MID, STACK_PAD)
    stack(top, strap_vss, VSS_MID, 2, 4)

    box(top, BOUNDARY, 0, 0, width, AMP_H)
    return layout


def main():
    path = Path(globals().get("output", "build/layout/rom_sa.gds"))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = build()
    layout.write(str(path))
    size = layout.top_cell().dbbox()
    print(f"rom_sa layout: wrote {path}, {size.width():.2f} x {size.height():.2f} um")


main()
