# Precharge and charge-share layout

from pathlib import Path

import klayout.db as db

# Layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
BOUNDARY = (189, 0)

# Bitline columns of the array, in nm
COLUMN_PITCH = 1000
BITLINES = [f"bl{i}" for i in range(16)] + ["bh", "bll"]

# Share units: spines at 1.5 um pitch, vh under bh and vl under bll
UNIT_PITCH = 1500
UNITS = ["sn0", "sn1", "sn2", "sn3", "vh", "vl"]
SPINE = {name: 17000 - (4 - i) * UNIT_PITCH for i, name in enumerate(UNITS[:5])}
SPINE["vl"] = 18000

# Unit rows (y of device Activ bottoms and rails)
CS_Y, DIS_Y, PRE_Y = 2450, 3470, 4900
BUS_RAIL, VSS_RAIL, VPRE_RAIL, VDD_RAIL = (2490, 2710), (3520, 3720), (5450, 5670), (6140, 6360)
JOIN_Y, JOIN_GATE_Y = 1300, 2200
BOTTOM_RAIL = (400, 700)
CS_GATE, DIS_GATE, PRE_GATE = CS_Y + 405, DIS_Y + 405, PRE_Y + 405

# Column devices and discharge row
STACK_Y = [7000, 8020, 9040, 10060]
DISCHARGE_Y = 11600
TOP = 12700

# Phase logic: one row of gates over a routing channel
PHASE_X0 = -9500
PHASE_PITCH = 1100
NMOS_Y, PMOS_Y, GATE_Y = 5050, 6170, 5860
PHASE_VSS, PHASE_VDD = (4400, 4700), (8680, 8980)
LEFT = PHASE_X0 - 600
RIGHT = 22950
TRACK_Y0, TRACK_PITCH = 500, 410

# Interface columns between the channel and the units
PRE_TAP_X, PCS_TAP_X, DIS_TAP_X, VPRE_TAP_X, BUS_X = 8640, 9080, 9500, 10150, 10400
POWER_X = (9850, 10050)
RIGHT_VSS_X = (19500, 19700)
VL_GATE_X = 19100


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(db.Text(name, db.Trans(x, y)))


def via1(cell, x, y):
    square(cell, VIA1, x, y, 190)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 190)


def contact(cell, x, y):
    square(cell, CONT, x, y, 160)


def poly_contact(cell, x, y):
    """Poly pad with one contact; the caller draws the Metal1."""
    square(cell, GATPOLY, x, y, 300)
    contact(cell, x, y)


def stack_pad(cell, layer, x, y):
    square(cell, layer, x, y, 400)


def device(cell, kind, width, x, y, rotate=False):
    """Place a kit MOS PCell and return its Activ, Metal1 terminals and gate in the parent's frame."""
    layout = cell.layout()
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": "0.13u", "ng": "1"})
    trans = db.Trans(1 if rotate else 0, False, x, y)
    cell.insert(db.CellInstArray(pcell.cell_index(), trans))
    metal = sorted(db.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).each_merged(), key=lambda p: p.bbox().left)
    activ = db.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    gate = db.Region(pcell.begin_shapes_rec(layout.layer(*GATPOLY))).bbox()
    return {
        "activ": activ.transformed(trans),
        "first": metal[0].bbox().transformed(trans),
        "second": metal[1].bbox().transformed(trans),
        "gate": gate.transformed(trans),
    }


# Share unit


def draw_unit(layout):
    """One unit with its node spine at x = 0: precharge PMOS, discharge and share NMOS."""
    cell = layout.create_cell("rom_share_node")

    # Devices stacked left of the spine; the first terminal of each is its lower one
    pre = device(cell, "pmos", 0.3, -250, PRE_Y, rotate=True)
    dis = device(cell, "nmos", 0.3, -250, DIS_Y, rotate=True)
    device(cell, "nmos", 0.6, -100, CS_Y, rotate=True)

    # Join the precharge and discharge drains
    box(cell, METAL1, -480, dis["second"].bottom, -320, pre["first"].top)

    # Drop to the spine
    box(cell, METAL1, -550, 4025, 145, 4235)
    via1(cell, 0, 4130)
    box(cell, METAL1, -700, 3005, 145, 3215)
    via1(cell, 0, 3110)
    box(cell, METAL1, -145, 1495, 325, 1705)
    via1(cell, 0, 1600)
    box(cell, METAL2, -100, 0, 100, 4280)
    return cell


def draw_units(top, unit):
    for name in UNITS:
        mirror = name == "vl"
        trans = db.Trans(2 if mirror else 0, mirror, SPINE[name], 0)
        top.insert(db.CellInstArray(unit.cell_index(), trans))
        label(top, METAL2, name, SPINE[name], 100)

    # Gate lines of sn0 to vh, contacted at the left end
    shared_right = SPINE["vh"]
    box(top, GATPOLY, PRE_TAP_X - 150, PRE_GATE - 65, shared_right - 70, PRE_GATE + 65)
    box(top, GATPOLY, DIS_TAP_X - 150, DIS_GATE - 65, shared_right - 70, DIS_GATE + 65)
    box(top, GATPOLY, PCS_TAP_X - 150, CS_GATE - 65, shared_right + 80, CS_GATE + 65)
    for x, y in ((PRE_TAP_X, PRE_GATE), (DIS_TAP_X, DIS_GATE), (PCS_TAP_X, CS_GATE)):
        poly_contact(top, x, y)
        box(top, METAL1, x - 145, y - 160, x + 145, y + 160)
        via1(top, x, y)

    # vl gates: discharge on eval_n, share switch off, precharge off
    vl = SPINE["vl"]
    for y, right in ((PRE_GATE, 730), (DIS_GATE, 730), (CS_GATE, 880)):
        box(top, GATPOLY, vl + right - 200, y - 65, VL_GATE_X + 150, y + 65)
        poly_contact(top, VL_GATE_X, y)
    box(top, METAL1, VL_GATE_X - 145, PRE_GATE - 105, VL_GATE_X + 145, PRE_GATE + 105)
    box(top, METAL1, VL_GATE_X - 80, PRE_GATE, VL_GATE_X + 80, VDD_RAIL[1])
    box(top, METAL1, VL_GATE_X - 145, DIS_GATE - 160, VL_GATE_X + 145, DIS_GATE + 160)
    via1(top, VL_GATE_X, DIS_GATE)
    box(top, METAL2, VL_GATE_X - 145, DIS_GATE - 350, VL_GATE_X + 145, DIS_GATE + 150)
    via2(top, VL_GATE_X, track_y(8))
    box(top, METAL1, VL_GATE_X - 145, CS_GATE - 105, VL_GATE_X + 145, CS_GATE + 105)
    box(top, METAL1, VL_GATE_X, CS_GATE - 80, RIGHT_VSS_X[1], CS_GATE + 80)

    # Unit rails
    box(top, METAL1, BUS_X - 170, BUS_RAIL[0], vl + 750, BUS_RAIL[1])
    box(top, METAL1, POWER_X[0], VSS_RAIL[0], vl + 600, VSS_RAIL[1])
    box(top, METAL1, VPRE_TAP_X - 150, VPRE_RAIL[0], vl + 600, VPRE_RAIL[1])
    box(top, METAL1, POWER_X[0], VDD_RAIL[0], VL_GATE_X + 80, VDD_RAIL[1])

    # Unit well and its tie
    box(top, NWELL, 10100, PRE_Y - 310, 18900, 6650)
    box(top, ACTIV, 10400, 6100, 18600, 6400)
    for x in range(10550, 18600, 600):
        contact(top, x, 6250)


def draw_join_row(top):
    """The join switch between vh and vl and its copies beside sn0 to sn3, all alike."""
    for name in UNITS[:5]:
        x = SPINE[name]
        device(top, "nmos", 0.6, x + 95, JOIN_Y)
        box(top, GATPOLY, x + 435, JOIN_GATE_Y, x + 565, JOIN_Y)
        poly_contact(top, x + 500, JOIN_GATE_Y)
        box(top, METAL1, x + 280, JOIN_GATE_Y - 110, x + 720, JOIN_GATE_Y + 110)
        if name == "vh":
            via1(top, x + 500, JOIN_GATE_Y)
            box(top, METAL2, x + 355, 1950, x + 645, 2450)
            via2(top, x + 500, track_y(4))
        else:
            box(top, METAL1, x + 560, JOIN_Y + 600, x + 835, JOIN_GATE_Y + 110)
            box(top, METAL1, x + 675, BOTTOM_RAIL[1], x + 835, JOIN_Y + 600)


def draw_column_devices(top):
    """C_H and C_L column copies and their idle mux junctions under bh and bll."""
    for x in (17000, 18000):
        for y in STACK_Y:
            device(top, "nmos", 0.6, x + 300, y, rotate=True)
        # vh or vl blocks, VSS blocks and the bitline pad
        box(top, METAL1, x - 300, 7580, x + 300, 8250)
        box(top, METAL1, x - 300, 9620, x + 300, 10290)
        via1(top, x, 7915)
        via1(top, x, 9955)
        box(top, METAL1, x - 300, 10615, x + 300, 10825)
        via1(top, x, 10720)
        box(top, METAL2, x - 100, 4200, x + 100, 10100)
    box(top, METAL1, 16700, 7070, RIGHT_VSS_X[1], 7230)
    box(top, METAL1, 16700, 8600, RIGHT_VSS_X[1], 9270)

    # Idle gates to VSS on the right, column gates to VDD on the left
    for y in STACK_Y[:3]:
        box(top, GATPOLY, 16520, y + 340, 19750, y + 470)
        poly_contact(top, 19600, y + 405)
    gate = STACK_Y[3] + 405
    box(top, GATPOLY, 16050, gate - 65, 18480, gate + 65)
    poly_contact(top, 16200, gate)
    box(top, METAL1, 16055, gate - 105, 16345, gate + 105)
    box(top, METAL1, 16120, VDD_RAIL[0], 16280, gate + 105)


def draw_discharge_row(top):
    y = DISCHARGE_Y
    for index, name in enumerate(BITLINES, start=1):
        x = index * COLUMN_PITCH
        device(top, "nmos", 0.3, x + 150, y, rotate=True)
        box(top, METAL1, x - 150, y + 555, x + 150, y + 870)
        via1(top, x, y + 660)
        box(top, METAL1, x - 80, y - 470, x + 80, y + 230)
        bottom = y + 250 if name not in ("bh", "bll") else 10575
        box(top, METAL2, x - 100, bottom, x + 100, TOP)
        label(top, METAL2, name, x, TOP - 100)

    # One dis line across the row
    box(top, GATPOLY, 670, y + 340, 18330, y + 470)
    poly_contact(top, DIS_TAP_X, y + 405)
    box(top, METAL1, DIS_TAP_X - 150, y + 250, DIS_TAP_X + 150, y + 560)
    via1(top, DIS_TAP_X, y + 405)

    # Substrate tie and VSS rail
    box(top, ACTIV, 700, y - 520, RIGHT_VSS_X[1], y - 220)
    box(top, PSD, 670, y - 550, RIGHT_VSS_X[1] + 30, y - 190)
    box(top, METAL1, 700, y - 470, RIGHT_VSS_X[1], y - 270)
    for x in range(1500, 19000, 1000):
        contact(top, x, y - 370)


def draw_trim(top):
    """Trim MIM of vl: top plate on vl through a stack beside the vl unit, bottom plate on VSS."""
    mim_x, mim_y = 20600, 1050
    cap = top.layout().create_cell("cmim", "SG13_dev", {"w": "1.75u", "l": "1.75u"})
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans(mim_x, mim_y)))

    # vl to TopMetal1
    x, y = 19460, 2700
    via2(top, SPINE["vl"], y)
    box(top, METAL3, SPINE["vl"] - 145, y - 105, x + 200, y + 105)
    square(top, VIA3, x, y, 190)
    stack_pad(top, METAL4, x, y)
    square(top, VIA4, x, y, 190)
    square(top, METAL5, x, y, 620)
    square(top, TOPVIA1, x, y, 420)
    box(top, TOPMETAL1, 18800, 1250, 22200, 3350)

    # Bottom plate to the VSS rail
    x, y = 20300, 550
    via1(top, x, y)
    stack_pad(top, METAL2, x, y)
    via2(top, x, y)
    stack_pad(top, METAL3, x, y)
    square(top, VIA3, x, y, 190)
    stack_pad(top, METAL4, x, y)
    square(top, VIA4, x, y, 190)


def draw_power(top):
    # Bottom tie under the join row
    box(top, ACTIV, POWER_X[0], BOTTOM_RAIL[0], RIGHT, BOTTOM_RAIL[1])
    box(top, PSD, POWER_X[0] - 30, BOTTOM_RAIL[0] - 30, RIGHT + 30, BOTTOM_RAIL[1] + 30)
    box(top, METAL1, POWER_X[0], BOTTOM_RAIL[0], RIGHT, BOTTOM_RAIL[1])
    for x in range(POWER_X[0] + 250, RIGHT - 200, 600):
        contact(top, x, 550)

    # VSS and VDD joins between the phase logic and the units
    box(top, METAL1, POWER_X[0], BOTTOM_RAIL[0], POWER_X[1], PHASE_VSS[1])
    box(top, METAL1, POWER_X[0], VDD_RAIL[0], POWER_X[1], PHASE_VDD[1])
    box(top, METAL1, RIGHT_VSS_X[0], BOTTOM_RAIL[0], RIGHT_VSS_X[1], DISCHARGE_Y - 270)

    # Interface drops from the channel
    box(top, METAL2, PRE_TAP_X - 100, track_y(1) - 145, PRE_TAP_X + 100, PRE_GATE + 160)
    via2(top, PRE_TAP_X, track_y(1))
    box(top, METAL2, PCS_TAP_X - 100, CS_GATE - 500, PCS_TAP_X + 100, track_y(6) + 145)
    via2(top, PCS_TAP_X, track_y(6))
    box(top, METAL2, DIS_TAP_X - 100, track_y(0) - 145, DIS_TAP_X + 100, DISCHARGE_Y + 550)
    via2(top, DIS_TAP_X, track_y(0))
    box(top, METAL2, VPRE_TAP_X - 100, track_y(9) - 145, VPRE_TAP_X + 100, 5705)
    via2(top, VPRE_TAP_X, track_y(9))
    via1(top, VPRE_TAP_X, 5560)
    box(top, METAL2, BUS_X - 100, 0, BUS_X + 100, 2745)
    via1(top, BUS_X, 2600)
    label(top, METAL2, "bus", BUS_X, 100)


# Phase logic


def track_y(index):
    return TRACK_Y0 + index * TRACK_PITCH


# Column: gate net, nmos and pmos widths, then the nets on the nmos left and right and the pmos left
# and right terminals. "link" joins the two right terminals; a bridge joins a right terminal to the
# next column's left one in Metal1.
COLUMNS = [
    ("fs_test", 0.15, 0.3, "VSS", "fs_n", "VDD", "fs_n"),
    ("fs_n", 0.15, 0.3, "VSS", "fs_t", "VDD", "fs_t"),
    ("fs_test", 0.3, 0.3, "VSS", "pre_m", "VDD", "pre_n"),
    ("pchg", 0.3, 0.3, "pre_m", "pre_n", "VDD", "pre_n"),
    ("pchg", 0.3, 0.5, "VSS", "pchg_n", "VDD", "pchg_n"),
    ("fs_t", 0.15, 2.0, "VSS", "dis", "VDD", "dis_m"),
    ("pchg_n", 0.3, 0.5, "VSS", "dis", "dis_m", "dis"),
    ("pchg_n", 0.15, 0.3, "VSS", "p_pchg", "VDD", "p_pchg"),
    ("p_pchg", 0.15, 0.3, "VSS", "p_pchgb", "VDD", "p_pchgb"),
    ("cs", 0.3, 0.5, "VSS", "cs_n", "VDD", "cs_n"),
    ("fs_t", 0.15, 2.0, "VSS", "p_cs", "VDD", "csg_m"),
    ("cs_n", 0.5, 1.5, "VSS", "p_cs", "csg_m", "p_cs"),
    ("eval", 0.3, 0.5, "VSS", "eval_n", "VDD", "eval_n"),
    ("eval_n", 0.3, 0.6, "VSS", "p_eval", "VDD", "p_eval"),
    ("sae", 0.3, 0.5, "VSS", "sae_n", "VDD", "sae_n"),
    ("sae_n", 0.15, 0.3, "VSS", "p_sae", "VDD", "p_sae"),
]
BRIDGES = {"pre_m", "dis_m", "csg_m"}
BOTTOM_PORTS = {"p_pchg", "p_pchgb", "p_cs", "p_eval", "p_sae"}

# Channel tracks, bottom up; a track can carry several nets side by side
TRACKS = {
    "dis": 0, "pre_n": 1, "fs_t": 2, "eval": 3, "fs_n": 4, "p_eval": 4, "sae": 5,
    "cs": 6, "p_cs": 6, "pchg": 7, "p_pchg": 7, "sae_n": 7,
    "fs_test": 8, "pchg_n": 8, "cs_n": 8, "eval_n": 8, "vpre": 9,
}
LEFT_PORTS = ["fs_test", "pchg", "cs", "eval", "sae", "vpre"]
TRACK_ENDS = {
    "dis": DIS_TAP_X, "pre_n": PRE_TAP_X, "p_cs": PCS_TAP_X, "vpre": VPRE_TAP_X,
    "eval_n": VL_GATE_X, "p_eval": SPINE["vl"] + 300,
}


def draw_phase(top):
    pins = {}
    outputs = {}
    for index, (gate_net, nmos_w, pmos_w, nl, nr, pl, pr) in enumerate(COLUMNS):
        x = PHASE_X0 + index * PHASE_PITCH
        shift = -30 if nmos_w == 0.15 else 0
        n = device(top, "nmos", nmos_w, x + shift, NMOS_Y)
        p = device(top, "pmos", pmos_w, x, PMOS_Y)

        # Gate: poly through both, contacted between them
        box(top, GATPOLY, x + 340, n["gate"].top - 10, x + 470, p["gate"].bottom + 10)
        poly_contact(top, x + 245, GATE_Y)
        box(top, METAL1, x + 40, GATE_Y - 130, x + 390, GATE_Y + 130)
        via1(top, x + 245, GATE_Y)
        pins.setdefault(gate_net, []).append((x + 245, GATE_Y + 145))

        # Supplies
        if nl == "VSS":
            box(top, METAL1, n["first"].left, PHASE_VSS[1] - 10, n["first"].right, n["first"].top)
        if pl == "VDD":
            box(top, METAL1, p["first"].left, p["first"].bottom, p["first"].right, PHASE_VDD[0] + 10)

        # Output on the nmos drain, or on the pmos drain where the nmos drain is a bridge
        if nr == pr:
            box(top, METAL1, x + 580, n["second"].bottom, n["second"].right, p["second"].top)
        if nr not in BRIDGES:
            y = (n["activ"].bottom + n["activ"].top) // 2
            box(top, METAL1, x + 550, y - 210, x + 770, y + 210)
            via1(top, x + 660, y)
            pins.setdefault(nr, []).append((x + 660, y + 145))
            outputs[nr] = x + 660
        elif pr not in BRIDGES:
            y = p["activ"].bottom + 150
            box(top, METAL1, x + 550, y - 210, x + 770, y + 210)
            via1(top, x + 660, y)
            pins.setdefault(pr, []).append((x + 660, y + 145))

        # Series nodes to the next column
        if nr in BRIDGES:
            box(top, METAL1, x + 580, NMOS_Y + 50, x + PHASE_PITCH + 230, NMOS_Y + 250)
        if pr in BRIDGES:
            box(top, METAL1, x + 580, PMOS_Y + 30, x + PHASE_PITCH + 230, PMOS_Y + 280)

    # Drops from each pin to its track, and to the bottom edge for the phase outputs
    for net, points in pins.items():
        for px, py in points:
            if net in BOTTOM_PORTS and px == outputs[net]:
                box(top, METAL2, px - 100, 0, px + 100, py)
                label(top, METAL2, net, px, 100)
            if net in TRACKS:
                y = track_y(TRACKS[net])
                box(top, METAL2, px - 100, y - 145, px + 100, py)
                via2(top, px, y)

    # Tracks
    for net, index in TRACKS.items():
        xs = [px for px, _ in pins.get(net, [])]
        if net in TRACK_ENDS:
            xs.append(TRACK_ENDS[net])
        left = LEFT if net in LEFT_PORTS else min(xs) - 145
        y = track_y(index)
        box(top, METAL3, left, y - 100, max(xs) + 145, y + 100)
        if net in LEFT_PORTS:
            label(top, METAL3, net, LEFT + 100, y)

    # Rails, ties and wells
    right = PHASE_X0 + (len(COLUMNS) - 1) * PHASE_PITCH
    box(top, ACTIV, PHASE_X0 - 30, PHASE_VSS[0], right + 840, PHASE_VSS[1])
    box(top, PSD, PHASE_X0 - 60, PHASE_VSS[0] - 30, right + 870, PHASE_VSS[1] + 30)
    box(top, METAL1, PHASE_X0 - 30, PHASE_VSS[0], POWER_X[1], PHASE_VSS[1])
    box(top, ACTIV, PHASE_X0, PHASE_VDD[0], right + 810, PHASE_VDD[1])
    box(top, METAL1, PHASE_X0, PHASE_VDD[0], POWER_X[1], PHASE_VDD[1])
    for x in range(PHASE_X0 + 300, right + 700, 550):
        contact(top, x, (PHASE_VSS[0] + PHASE_VSS[1]) // 2)
        contact(top, x, (PHASE_VDD[0] + PHASE_VDD[1]) // 2)
    box(top, PSD, PHASE_X0 - 180, PMOS_Y - 300, right + 990, PMOS_Y + 2300)
    box(top, NWELL, PHASE_X0 - 310, PMOS_Y - 310, right + 1120, PHASE_VDD[1] + 240)
    label(top, METAL1, "VSS", PHASE_X0 + 100, (PHASE_VSS[0] + PHASE_VSS[1]) // 2)
    label(top, METAL1, "VDD", PHASE_X0 + 100, (PHASE_VDD[0] + PHASE_VDD[1]) // 2)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rom_share")
    unit = draw_unit(layout)
    draw_units(top, unit)
    draw_join_row(top)
    draw_column_devices(top)
    draw_discharge_row(top)
    draw_trim(top)
    draw_power(top)
    draw_phase(top)
    box(top, BOUNDARY, LEFT, 0, RIGHT, TOP)
    return layout


def main():
    target = Path(globals().get("output", "build/layout/rom_share.gds"))
    print(f"rom_share layout: drawing {target}")
    layout = build()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    size = layout.top_cell().dbbox()
    print(f"rom_share layout: wrote {target}, {size.width():.2f} x {size.height():.2f} um")


main()
