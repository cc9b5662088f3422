"""Dummy bitline bank layout"""

import os

import klayout.db as db

# Layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
BOUNDARY = (189, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# All sizes in nm
VIA, CONTACT = 190, 160
UNIT_PITCH = 8400
UNITS = 8

# Unit rows, bottom up
ROW_A = 840          # share switch and the copies on the node, gates to VSS below
NODE_BAR = (1620, 1840)
ROW_B = 2300         # isolation copies, tops aligned with the mux copy
MUX_Y = 2000
VDD_GATES = 2885     # gate pads of row B on the VDD line
NWELL_BOTTOM = 2910
ROW_G = 3320         # gate precharge copies, precharge and full-swing devices
VPRE_LINE = 3470
PCHGB_LINE = 3905
ROW_C = 4420         # gate capacitor copies
ROW_I = 5820         # input copies
VSS_LINE = 6620
NTAP = (7950, 8250)
UNIT_TOP = 8500

# Unit columns
FS_X, MUX_X, PRE_X = 200, 830, 1350
INPUT_X, INPUT_PITCH = 2400, 1600
ROW_A_X, ROW_A_PITCH = 600, 1100
CS_GATE_X, PCHGB_X, NODE_X, VDD_X, VSS_X = 240, 850, 1450, 2080, 2600
MIM_X, MIM_Y = 1000, 4900

# Bus under the row
BUS = (-1000, -400)

# Enables and decode under the bus, one column of each under its unit
DEVICE_PITCH = 1410
DECODE_PITCH = 420
ENABLE_FIRST, DECODE_FIRST = 1400, 400
ENABLE_TRACKS = {"p_cs": 0, "en": 1200, "gate": 1620, "en_n": 2040, "pchgb": 2460, "p_pchgb": 3660}
GLOBAL_NETS = ["k0", "k1", "k2", "p_cs", "p_pchgb"]
EN_N_X, EN_X = 7400, 7900
ENABLE_Y = -7960
DECODE_Y = -14080
JOIN_ORDER = [0, 4, 1, 5, 2, 6, 3]

# Supply spines and the left edge
VSS_SPINE, VDD_SPINE, LEFT = -600, -1200, -1600

# Dummy bitline fan-out
PORT_PITCH = 1000
PORT_CENTER = UNITS * UNIT_PITCH // 2
ROUTE_WIDTH, SHIELD_GAP = 200, 800
SHORTEST_LEG = 500
LEG_PAIRS, LEG_PITCH = 3, 2000
ROUTE_RUN = 28650 + 2 * LEG_PAIRS * SHORTEST_LEG   # horizontal run, dbl0 the farthest
MEANDER_Y = 10000
FAN_Y = 22000        # lowest fan-out track, dbl3 and dbl4
FAN_TOP = FAN_Y + 4100
SHIELD_LINE = 8810   # Metal3 VSS line that every route crosses once, just above the units


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))


def place(cell, kind, w, l, x, y, mirror=False):
    params = {"w": f"{w}u", "l": f"{l}u"}
    if kind in ("nmos", "pmos"):
        params["ng"] = "1"
    device = cell.layout().create_cell(kind, "SG13_dev", params)
    trans = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
    cell.insert(db.CellInstArray(device.cell_index(), trans))


def vpre_tap(cell, x):
    via1(cell, x, VPRE_LINE, m1="h")
    box(cell, METAL1, x - 145, VPRE_LINE - 200, x + 145, VPRE_LINE + 105)


def via1(cell, x, y, m1="v"):
    """Via1 with a Metal1 pad long along the strip ("v" or "h") and a 0.29 um Metal2 pad."""
    square(cell, VIA1, x, y, VIA)
    if m1 == "v":
        box(cell, METAL1, x - 105, y - 145, x + 105, y + 145)
    else:
        box(cell, METAL1, x - 145, y - 105, x + 145, y + 105)
    box(cell, METAL2, x - 145, y - 100, x + 145, y + 100)


def stack(cell, x, y, low, high):
    """Vias from metal index low up to high; the end metals are lines already there."""
    for level in range(low, high):
        square(cell, VIAS[level], x, y, VIA)
    if low == 0:
        square(cell, METAL1, x, y, 290)
    for level in range(low + 1, high):
        square(cell, METALS[level], x, y, 390)


def poly_contact(cell, x, y, m1="h"):
    """Cont on a 0.3 um poly pad with a Metal1 pad."""
    square(cell, GATPOLY, x, y, 300)
    square(cell, CONT, x, y, CONTACT)
    if m1 == "h":
        box(cell, METAL1, x - 130, y - 80, x + 130, y + 80)
    else:
        box(cell, METAL1, x - 80, y - 130, x + 80, y + 130)


def gate_via(cell, x, y, reach):
    """Poly pad, Cont and Via1 at one point, for a gate that a Metal2 line drives. The Metal1 pad
    runs on to y = reach to meet the area rule."""
    square(cell, GATPOLY, x, y, 300)
    square(cell, CONT, x, y, CONTACT)
    square(cell, VIA1, x, y, VIA)
    box(cell, METAL1, x - 145, min(y - 105, reach), x + 145, max(y + 105, reach))


def tie_row(cell, implant, x1, x2, y1, y2, inset=0):
    box(cell, ACTIV, x1 + inset, y1, x2 - inset, y2)
    box(cell, METAL1, x1, y1, x2, y2)
    if implant:
        box(cell, PSD, x1 - 30, y1 - 30, x2 + 30, y2 + 30)
    middle = (y1 + y2) // 2
    for x in range(x1 + inset + 250, x2 - inset - 170, 500):
        square(cell, CONT, x, middle, CONTACT)


def draw_unit(layout):
    unit = layout.create_cell("rom_dummy_unit")
    W = UNIT_PITCH

    # Substrate ties and VSS rail
    tie_row(unit, True, 0, W, 0, 300)

    # Row A: share switch, mux copies, join and discharge copies
    for k, (name, w) in enumerate([("cs", 0.6), ("idle1", 0.6), ("idle2", 0.6), ("idle3", 0.6), ("join", 0.6), ("dis", 0.3)]):
        x = ROW_A_X + k * ROW_A_PITCH
        height = round(w * 1000)
        place(unit, "nmos", w, 0.13, x, ROW_A)
        box(unit, METAL1, x + 580, ROW_A + height, x + 740, NODE_BAR[0])
        if name == "cs":
            continue
        # Gate and source to the rail
        box(unit, GATPOLY, x + 340, 660, x + 470, 710)
        square(unit, GATPOLY, x + 405, 560, 300)
        square(unit, CONT, x + 405, 560, CONTACT)
        box(unit, METAL1, x + 70, 300, x + 535, 640)
        box(unit, METAL1, x + 70, 300, x + 230, ROW_A)

    # Share switch gate, taken out to the left of the switch on Metal3
    x = ROW_A_X
    box(unit, GATPOLY, CS_GATE_X - 150, 450, x + 470, 750)
    square(unit, CONT, CS_GATE_X, 600, CONTACT)
    box(unit, METAL1, CS_GATE_X - 145, 495, CS_GATE_X + 145, 1000)
    square(unit, VIA1, CS_GATE_X, 600, VIA)
    square(unit, METAL2, CS_GATE_X, 600, 390)
    square(unit, VIA2, CS_GATE_X, 600, VIA)
    box(unit, METAL3, CS_GATE_X - 100, 0, CS_GATE_X + 100, 795)

    # Share switch source down to the bus
    square(unit, VIA1, x + 150, 1140, VIA)
    box(unit, METAL1, x + 45, 995, x + 255, 1285)
    box(unit, METAL2, x + 50, BUS[0], x + 250, 1285)

    # Node bar and its way up to Metal3
    box(unit, METAL1, 100, NODE_BAR[0], W - 100, NODE_BAR[1])
    node_bar = (NODE_BAR[0] + NODE_BAR[1]) // 2
    stack(unit, NODE_X, node_bar, 0, 2)

    # Row B: mux copy, both sides on the node
    place(unit, "nmos", 0.6, 0.13, MUX_X, MUX_Y)
    box(unit, METAL1, MUX_X + 70, NODE_BAR[1] - 10, MUX_X + 230, MUX_Y)
    box(unit, METAL1, MUX_X + 580, NODE_BAR[1] - 10, MUX_X + 740, ROW_G)
    box(unit, GATPOLY, MUX_X + 340, VDD_GATES - 150, MUX_X + 470, VDD_GATES + 150)
    gate_via(unit, MUX_X + 255, VDD_GATES, ROW_G - 190)

    # Input copies, one column each
    for i in range(4):
        c = INPUT_X + i * INPUT_PITCH

        # Isolation copy: source on the node, drain on the gate net
        place(unit, "nmos", 0.15, 0.13, c, ROW_B)
        box(unit, METAL1, c + 70, NODE_BAR[1] - 10, c + 230, ROW_B + 20)
        box(unit, GATPOLY, c + 370, ROW_B + 400, c + 500, VDD_GATES)
        gate_via(unit, c + 285, VDD_GATES, VDD_GATES + 105)
        box(unit, METAL1, c - 20, VDD_GATES - 105, c + 285, VDD_GATES + 105)

        # Gate precharge copy: vpre to the gate net
        place(unit, "pmos", 0.15, 0.13, c, ROW_G)
        vpre_tap(unit, c + 150)
        box(unit, GATPOLY, c + 370, ROW_G + 400, c + 500, PCHGB_LINE)
        gate_via(unit, c + 285, PCHGB_LINE, ROW_C - 230)

        # Gate capacitor copy, drain and source on VDD
        place(unit, "pmos", 0.4, 0.4, c - 550, ROW_C)
        via1(unit, c - 400, ROW_C + 200)
        via1(unit, c + 355, ROW_C + 200)
        box(unit, METAL1, c - 505, ROW_C - 50, c - 295, ROW_C + 400)
        box(unit, METAL1, c + 250, ROW_C - 50, c + 460, ROW_C + 400)
        box(unit, GATPOLY, c - 150, ROW_C + 500, c + 150, ROW_C + 810)
        square(unit, CONT, c, ROW_C + 660, CONTACT)

        # Input copy, drain and source on VSS
        place(unit, "pmos", 1.6, 0.25, c - 400, ROW_I)
        via1(unit, c - 275, VSS_LINE)
        via1(unit, c + 355, VSS_LINE)
        box(unit, GATPOLY, c - 85, ROW_I - 410, c + 215, ROW_I - 110)
        square(unit, CONT, c + 65, ROW_I - 260, CONTACT)

        # Gate net on Metal1: drain of the isolation copy up the column, one arm to each gate
        box(unit, METAL1, c + 640, ROW_B + 20, c + 800, ROW_I - 180)
        box(unit, METAL1, c - 130, ROW_C + 580, c + 800, ROW_C + 740)
        box(unit, METAL1, c - 65, ROW_I - 340, c + 800, ROW_I - 180)

    # Full-swing copy: vpre on the left, node on the right, gate from the VDD line below
    place(unit, "pmos", 0.3, 0.13, FS_X, ROW_G)
    vpre_tap(unit, FS_X + 150)
    box(unit, GATPOLY, FS_X + 340, VDD_GATES, FS_X + 470, ROW_G)
    gate_via(unit, FS_X + 405, VDD_GATES, VDD_GATES + 105)
    box(unit, METAL1, FS_X - 40, VDD_GATES - 105, FS_X + 405, VDD_GATES + 105)

    # Precharge: node on the left, vpre on the right
    place(unit, "pmos", 0.3, 0.13, PRE_X, ROW_G)
    vpre_tap(unit, PRE_X + 660)
    box(unit, GATPOLY, PRE_X + 340, ROW_G + 450, PRE_X + 470, PCHGB_LINE)
    gate_via(unit, PRE_X + 405, PCHGB_LINE, ROW_C - 230)
    box(unit, METAL1, FS_X + 580, ROW_G, PRE_X + 230, ROW_G + 300)

    # Horizontal lines
    box(unit, METAL2, 0, VDD_GATES - 105, W, VDD_GATES + 105)
    box(unit, METAL2, 0, VPRE_LINE - 100, W, VPRE_LINE + 100)
    box(unit, METAL2, 150, PCHGB_LINE - 105, W - 150, PCHGB_LINE + 105)
    box(unit, METAL2, 0, ROW_C + 100, W, ROW_C + 300)
    box(unit, METAL2, 0, VSS_LINE - 100, W, VSS_LINE + 100)

    # Wells and the VDD rail
    box(unit, NWELL, 0, NWELL_BOTTOM, W, UNIT_TOP - 10)
    box(unit, PSD, 0, ROW_G - 300, W, ROW_I + 1900)
    tie_row(unit, False, 0, W, NTAP[0], NTAP[1], inset=300)

    # Precharge gate down to its track
    square(unit, VIA2, PCHGB_X, PCHGB_LINE, VIA)
    box(unit, METAL3, PCHGB_X - 100, 0, PCHGB_X + 100, PCHGB_LINE + 150)

    # Supply straps on Metal3
    ntap = (NTAP[0] + NTAP[1]) // 2
    box(unit, METAL3, VDD_X - 100, VDD_GATES - 150, VDD_X + 100, ntap + 195)
    for y in (VDD_GATES, ROW_C + 200):
        square(unit, VIA2, VDD_X, y, VIA)
    stack(unit, VDD_X, ntap, 0, 2)
    box(unit, METAL3, VSS_X - 100, 0, VSS_X + 100, VSS_LINE + 150)
    stack(unit, VSS_X, 150, 0, 2)
    square(unit, VIA2, VSS_X, VSS_LINE, VIA)

    # Node spine to the trim MIM and the top edge
    top_via = UNIT_TOP - 200
    box(unit, METAL3, NODE_X - 100, node_bar - 195, NODE_X + 100, UNIT_TOP - 5)
    square(unit, VIA2, NODE_X, top_via, VIA)
    box(unit, METAL2, NODE_X - 100, top_via - 145, NODE_X + 100, UNIT_TOP)

    # Trim MIM: top plate on the node through TopVia1, bottom plate on VSS
    place(unit, "cmim", 1.25, 1.25, MIM_X, MIM_Y)
    island = MIM_Y + 2460
    square(unit, METAL5, NODE_X, island, 620)
    square(unit, TOPVIA1, NODE_X, island, 420)
    box(unit, TOPMETAL1, MIM_X - 225, MIM_Y - 225, MIM_X + 1475, island + 640)
    stack(unit, NODE_X, island, 2, 4)
    stack(unit, VSS_X, MIM_Y + 200, 2, 4)
    return unit


# Decode gate and inverter of one joinable dummy. Each device: w, left, gate, right net.
def decode_devices(s):
    e = JOIN_ORDER[s]
    out, en, m1, m2 = f"en{e}_n", f"en{e}", f"m1_{e}", f"m2_{e}"
    pmos, nmos = {
        0: ([("VDD", "k0", m1), (m1, "k1", m2), (m2, "k2", out)],
            [("VSS", "k0", out), ("VSS", "k1", out), ("VSS", "k2", out)]),
        1: ([("VDD", "k1", m1), (m1, "k2", out)],
            [("VSS", "k1", out), ("VSS", "k2", out)]),
        2: ([("VDD", "k2", m1), (m1, "k1", out), (m1, "k0", out)],
            [("VSS", "k2", out), (m2, "k1", out), ("VSS", "k0", m2)]),
        3: ([("VDD", "k2", out)],
            [("VSS", "k2", out)]),
        4: ([("VDD", "k2", out), ("VDD", "k1", m1), (m1, "k0", out)],
            [(m2, "k2", out), ("VSS", "k1", m2), ("VSS", "k0", m2)]),
        5: ([("VDD", "k2", out), ("VDD", "k1", out)],
            [(m1, "k2", out), ("VSS", "k1", m1)]),
        6: ([("VDD", "k2", out), ("VDD", "k1", out), ("VDD", "k0", out)],
            [(m1, "k2", out), (m2, "k1", m1), ("VSS", "k0", m2)]),
    }[e]
    pmos = [(0.3, *d) for d in pmos] + [(0.3, "VDD", out, en)]
    nmos = [(0.15, *d) for d in nmos] + [(0.15, "VSS", out, en)]
    nets = ["k0", "k1", "k2", m1, m2, out, en]
    return pmos, nmos, {net: DECODE_PITCH * k for k, net in enumerate(nets)}


def stage_tracks(y0, offsets):
    return {net: y0 + 1400 + offset for net, offset in offsets.items()}


def stage_top(y0, offsets):
    return y0 + 1400 + max(offsets.values()) + 800


def draw_stage(cell, x0, y0, first, pmos, nmos, offsets, columns):
    """NMOS over a VSS rail, PMOS mirrored under a VDD rail, one Metal2 track a net between them.
    Nets in GLOBAL_NETS get no track here, the caller runs them along the row."""
    nets = list(offsets)
    track = stage_tracks(y0, offsets)
    top = stage_top(y0, offsets)
    ends = {net: [] for net in nets}

    # Substrate ties, NWell and ntap
    tie_row(cell, True, x0, x0 + UNIT_PITCH, y0, y0 + 300)
    tie_row(cell, False, x0, x0 + UNIT_PITCH, top + 520, top + 820, inset=300)
    box(cell, NWELL, x0, top - 610, x0 + UNIT_PITCH, top + 1060)
    box(cell, PSD, x0 + first - 180, top - 600, x0 + first + len(pmos) * DEVICE_PITCH, top + 300)

    # NMOS above the VSS rail, Metal1 stubs up to the tracks
    for k, (w, left, gate, right) in enumerate(nmos):
        x = x0 + first + k * DEVICE_PITCH
        base = y0 + 620
        place(cell, "nmos", w, 0.13, x, base)
        for net, center in ((left, x + 150), (right, x + 720)):
            if net == "VSS":
                box(cell, METAL1, center - 80, y0 + 300, center + 80, base + 150)
            else:
                box(cell, METAL1, center - 105, base + 20, center + 105, track[net] + 145)
                square(cell, VIA1, center, track[net], VIA)
                ends[net].append(center)
        box(cell, GATPOLY, x + 370, base + 370, x + 1000, base + 500)
        box(cell, GATPOLY, x + 1000, base + 300, x + 1300, base + 600)
        square(cell, CONT, x + 1150, base + 450, CONTACT)
        box(cell, METAL1, x + 1035, base + 320, x + 1245, track[gate] + 145)
        square(cell, VIA1, x + 1140, track[gate], VIA)
        ends[gate].append(x + 1140)

    # PMOS mirrored under the VDD rail. Their stubs come down on Metal3, so that they never meet an
    # NMOS stub at the same x. Vias in one row stay 0.23 um apart, because Magic merges cuts at the
    # 0.22 um minimum into one contact.
    for k, (w, left, gate, right) in enumerate(pmos):
        x = x0 + first + k * DEVICE_PITCH
        place(cell, "pmos", w, 0.13, x, top, mirror=True)
        far = 720 if w == 0.15 else 660
        gate_left = x + (370 if w == 0.15 else 340)
        box(cell, GATPOLY, gate_left, top - 500, x + 1000, top - 370)
        box(cell, GATPOLY, x + 1000, top - 600, x + 1300, top - 300)
        square(cell, CONT, x + 1150, top - 450, CONTACT)
        box(cell, METAL1, x + 1035, top - 580, x + 1245, top - 5)
        for net, center in ((left, x + 150), (right, x + far), (gate, x + 1140)):
            if net == "VDD":
                box(cell, METAL1, center - 80, top - 150, center + 80, top + 520)
                continue
            box(cell, METAL1, center - 105, top - 450, center + 105, top - 5)
            square(cell, VIA1, center, top - 150, VIA)
            box(cell, METAL2, center - 100, top - 480, center + 100, top + 240)
            square(cell, VIA2, center, top - 150, VIA)
            box(cell, METAL3, center - 100, track[net] - 145, center + 100, top - 5)
            square(cell, VIA2, center, track[net], VIA)
            ends[net].append(center)

    # Local tracks, out to the vertical lines that serve them
    for net in nets:
        if net in GLOBAL_NETS:
            continue
        xs = ends[net] + ([x0 + columns[net]] if net in columns else [])
        if not xs:
            continue
        box(cell, METAL2, min(xs) - 145, track[net] - 100, max(xs) + 145, track[net] + 100)
        if net in columns:
            square(cell, VIA2, x0 + columns[net], track[net], VIA)
    return track, top


def draw_enable(layout):
    """Pass gates and holds of one dummy, drawn under its unit."""
    cell = layout.create_cell("rom_dummy_enable")
    pmos = [(0.15, "p_cs", "en_n", "gate"), (0.15, "p_pchgb", "en_n", "pchgb")]
    nmos = [(0.15, "VSS", "en_n", "gate"), (0.15, "p_cs", "en", "gate"),
            (0.15, "p_pchgb", "en", "pchgb"), (0.15, "VSS", "en_n", "pchgb")]
    columns = {"gate": CS_GATE_X, "pchgb": PCHGB_X, "en_n": EN_N_X, "en": EN_X}
    track, top = draw_stage(cell, 0, ENABLE_Y, ENABLE_FIRST, pmos, nmos, ENABLE_TRACKS, columns)

    # Outputs up to the unit's gate stubs
    for net in ("gate", "pchgb"):
        x = columns[net]
        box(cell, METAL3, x - 100, track[net] - 145, x + 100, 10)

    # Switching lines across the cell, far from the local tracks
    for net in ("p_cs", "p_pchgb"):
        box(cell, METAL2, 0, track[net] - 100, UNIT_PITCH, track[net] + 100)
    return cell


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rom_dummy")
    unit = draw_unit(layout)
    enable = draw_enable(layout)
    row_end = UNITS * UNIT_PITCH

    # Units in physical order, dbl0 at the left, each joinable one with its enable below
    for j in range(UNITS):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(j * UNIT_PITCH, 0)))
    for j in range(len(JOIN_ORDER)):
        top.insert(db.CellInstArray(enable.cell_index(), db.Trans(j * UNIT_PITCH, 0)))

    # Decode under the enables, one gate under each
    enable_top = stage_top(ENABLE_Y, ENABLE_TRACKS)
    enable_track = stage_tracks(ENABLE_Y, ENABLE_TRACKS)
    for s in range(len(JOIN_ORDER)):
        x0 = s * UNIT_PITCH
        pmos, nmos, offsets = decode_devices(s)
        nets = list(offsets)
        columns = {nets[5]: EN_N_X, nets[6]: EN_X}
        track, decode_top = draw_stage(top, x0, DECODE_Y, DECODE_FIRST, pmos, nmos, offsets, columns)
        for net, role in ((nets[5], "en_n"), (nets[6], "en")):
            x = x0 + columns[net]
            box(top, METAL3, x - 100, track[net] - 145, x + 100, enable_track[role] + 145)
            square(top, VIA2, x, enable_track[role], VIA)
    decode_track = {net: DECODE_Y + 1400 + DECODE_PITCH * k for k, net in enumerate(["k0", "k1", "k2"])}

    # Edge dummy: its switch and precharge gates on VSS through its own strap
    x = 7 * UNIT_PITCH
    box(top, METAL3, x + CS_GATE_X - 100, -1400, x + CS_GATE_X + 100, 10)
    box(top, METAL3, x + PCHGB_X - 100, -1400, x + PCHGB_X + 100, 10)
    box(top, METAL3, x + VSS_X - 100, -1400, x + VSS_X + 100, 10)
    box(top, METAL3, x + CS_GATE_X - 100, -1400, x + VSS_X + 100, -1100)

    # Bus along the bottom of the row
    box(top, METAL2, LEFT, BUS[0], row_end - 200, BUS[1])
    label(top, METAL2, "bus", LEFT + 100, (BUS[0] + BUS[1]) // 2)

    # Global tracks of the decode and the enables out to the left edge
    joinable_end = len(JOIN_ORDER) * UNIT_PITCH
    for net, y in decode_track.items():
        box(top, METAL2, LEFT, y - 100, joinable_end, y + 100)
        label(top, METAL2, net, LEFT + 100, y)
    for net in ("p_cs", "p_pchgb"):
        y = enable_track[net]
        box(top, METAL2, LEFT, y - 100, 0, y + 100)
        label(top, METAL2, net, LEFT + 100, y)

    # Supply spines at the left edge
    block_top = FAN_TOP
    bottom = DECODE_Y - 400
    for net, x in (("VSS", VSS_SPINE), ("VDD", VDD_SPINE)):
        box(top, METAL3, x - 150, bottom, x + 150, block_top)
        label(top, METAL3, net, x, bottom + 100)

    # Rails of the decode and the enables to the spines
    for y0, stage_top_y in ((DECODE_Y, decode_top), (ENABLE_Y, enable_top)):
        box(top, METAL1, VSS_SPINE - 145, y0, 0, y0 + 300)
        stack(top, VSS_SPINE, y0 + 150, 0, 2)
        box(top, METAL1, VDD_SPINE - 145, stage_top_y + 520, 0, stage_top_y + 820)
        stack(top, VDD_SPINE, stage_top_y + 670, 0, 2)

    # Unit lines to the spines and vpre to the edge
    for y in (VDD_GATES, ROW_C + 200):
        box(top, METAL2, VDD_SPINE - 145, y - 100, 0, y + 100)
        square(top, VIA2, VDD_SPINE, y, VIA)
    box(top, METAL2, VSS_SPINE - 145, VSS_LINE - 100, 0, VSS_LINE + 100)
    square(top, VIA2, VSS_SPINE, VSS_LINE, VIA)
    box(top, METAL2, LEFT, VPRE_LINE - 100, 0, VPRE_LINE + 100)
    label(top, METAL2, "vpre", LEFT + 100, VPRE_LINE)

    # Dummy bitline routes, all of one length, on Metal2 alone
    routes = db.Region()
    for j in range(UNITS):
        tap = j * UNIT_PITCH + NODE_X
        port = PORT_CENTER + (2 * j - UNITS + 1) * PORT_PITCH // 2
        # Meander every route in three pairs of legs over its own unit, dbl0 with the shortest legs.
        # Each U-turn loses the neighbour on its inner side, so every route needs the same number.
        extra = ROUTE_RUN - abs(port - tap)
        leg = extra // (2 * LEG_PAIRS) // 5 * 5
        legs = [leg] * (LEG_PAIRS - 1) + [extra // 2 - leg * (LEG_PAIRS - 1)]
        points = [(tap, UNIT_TOP)]
        for k, leg in enumerate(legs):
            y = MEANDER_Y + 2 * k * LEG_PITCH
            points += [(tap, y), (tap + leg, y), (tap + leg, y + LEG_PITCH), (tap, y + LEG_PITCH)]
        level = min(j, UNITS - 1 - j)
        run_y = FAN_Y + (UNITS // 2 - 1 - level) * PORT_PITCH
        points += [(tap, run_y), (port, run_y), (port, block_top)]
        path = db.Path([db.Point(*p) for p in points], ROUTE_WIDTH)
        length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))
        print(f"dbl{j}: tap {tap / 1000:.3f}, port {port / 1000:.3f} um, route {length / 1000:.3f} um")
        routes.insert(path.polygon())
        label(top, METAL2, f"dbl{j}", port, block_top - 100)
    top.shapes(layout.layer(*METAL2)).insert(routes)

    # Grounded shield wherever a route has no other route 0.8 um away, so that every route sees a
    # neighbour at the port spacing along its whole length. The shields end in arms beside each tap,
    # which drop onto a Metal3 VSS line.
    shield = routes.sized(SHIELD_GAP + ROUTE_WIDTH) - routes.sized(SHIELD_GAP)
    shield &= db.Region(db.Box(-10 ** 7, UNIT_TOP + 100, 10 ** 7, block_top))
    top.shapes(layout.layer(*METAL2)).insert(shield)
    box(top, METAL3, VSS_SPINE - 150, SHIELD_LINE - 100, row_end, SHIELD_LINE + 100)
    arm = ROUTE_WIDTH // 2 + SHIELD_GAP + ROUTE_WIDTH // 2
    for j in range(UNITS):
        for side in (-1, 1):
            square(top, VIA2, j * UNIT_PITCH + NODE_X + side * arm, SHIELD_LINE, VIA)

    # Boundary around everything drawn, PCell wells included
    extent = top.bbox()
    box(top, BOUNDARY, extent.left, extent.bottom, extent.right, extent.top)
    return layout


def main():
    path = globals().get("output") or "build/layout/rom_dummy.gds"
    layout = build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    size = layout.top_cell().dbbox()
    print(f"rom_dummy layout: wrote {path}, {size.width():.2f} x {size.height():.2f} um")


main()
