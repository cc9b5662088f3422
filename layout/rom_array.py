#!/usr/bin/env python3
"""ROM array layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rom_array as rom  # noqa: E402

# Layers
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)
BOUNDARY = (189, 0)

# Device, in nm
WIDTH, LENGTH = round(rom.CELL_W * 1000), round(rom.CELL_L * 1000)
CONTACT, CONTACT_TO_GATE, ACTIV_AROUND_CONTACT = 160, 110, 70
SOURCE = ACTIV_AROUND_CONTACT + CONTACT + CONTACT_TO_GATE
DRAIN = 2 * CONTACT_TO_GATE + CONTACT
VIA, VIA_END = 190, 50

# Two rows share a drain: source, gate, drain, gate, source along the column
GATES = (SOURCE, SOURCE + LENGTH + DRAIN)
DRAIN_CONTACT = SOURCE + LENGTH + CONTACT_TO_GATE
SOURCE_CONTACTS = (ACTIV_AROUND_CONTACT, GATES[1] + LENGTH + CONTACT_TO_GATE)
PAIR_ACTIV = 2 * SOURCE + 2 * LENGTH + DRAIN
PAIR_PITCH = PAIR_ACTIV + 210  # the kit's Activ spacing between pairs

# The rules allow 0.52 um. At 1 um a neighbour couples 0.8 fF to a bitline instead of 2.3 fF, near
# 3% of C_U, which keeps a discharging neighbour's kick on C_H and the joined dummies small.
COLUMN_PITCH = 1000
PAIRS = rom.ROWS // 2

# Column order, left to right: VSS, bl0 to bl15, bh, bll, dbl0 to dbl7, VSS.
# C_H and C_L sit between the data and the dummies, and dbl7, which is never joined, is the outer
# column on the dummy side. The VSS line at bitline pitch beside each outer column gives bl0 and
# dbl7 the neighbours that an inner column has.
LINES = ["VSS"] + rom.DATA_COLUMNS + ["bh", "bll"] + [name for name in rom.COLUMNS if name.startswith("dbl")] + ["VSS"]

# A '0' is a contact from its source to the Metal1 VSS line that runs over the source ends, and a
# '1' has no contact. Via1 programming would need a Metal1 island on every source and a VSS line in
# a metal that crosses the Metal2 bitlines, so contact programming gives the smaller cell.

# Wordline contacts, left of the Metal1 VSS lines: the pad ends 130 nm right of its contact, then
# 185 nm of Metal1 space, 5 nm over the 180 nm rule
WORDLINE_CONTACT_X = -(VIA // 2 + VIA_END + 180 + 135)


def line_x(index):
    return index * COLUMN_PITCH


def vss_line_y(j):
    """Metal1 VSS line j runs over the source ends of rows 2j-1 and 2j, or over a tie row."""
    return j * PAIR_PITCH - PAIR_PITCH + SOURCE_CONTACTS[1], j * PAIR_PITCH + SOURCE_CONTACTS[0] + CONTACT


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(cell, layer, name, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(name, db.Trans(x, y)))


def draw_drain_pad(cell, x, base):
    drain = base + DRAIN_CONTACT + CONTACT // 2
    box(cell, METAL1, x - VIA // 2 - VIA_END, drain - 160, x + VIA // 2 + VIA_END, drain + 160)
    square(cell, VIA1, x, drain, VIA)


def draw_pair(cell, x, base):
    """The two cells of rows 2k and 2k+1 in one column, with their shared drain on the bitline."""
    box(cell, ACTIV, x - WIDTH // 2, base, x + WIDTH // 2, base + PAIR_ACTIV)
    square(cell, CONT, x, base + DRAIN_CONTACT + CONTACT // 2, CONTACT)
    draw_drain_pad(cell, x, base)


def draw_tie_row(cell, bottom, left, right):
    """A ptap row from the left to the right VSS line, contacted under every line."""
    box(cell, ACTIV, left - WIDTH // 2, bottom, right + WIDTH // 2, bottom + WIDTH)
    box(cell, PSD, left - WIDTH // 2 - 30, bottom - 30, right + WIDTH // 2 + 30, bottom + WIDTH + 30)
    for index in range(len(LINES)):
        square(cell, CONT, line_x(index), bottom + WIDTH // 2, CONTACT)


def build(words):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rom_array")
    left, right = line_x(0), line_x(len(LINES) - 1)
    bottom = vss_line_y(0)[0] - ACTIV_AROUND_CONTACT - 30
    top = vss_line_y(PAIRS)[1] + ACTIV_AROUND_CONTACT + 30

    # Cells and program contacts. The VSS lines get the drain pads alone, so that bl0 and dbl7 see
    # the same Metal1 beside them as an inner column.
    for index, name in enumerate(LINES):
        if name == "VSS":
            for pair in range(PAIRS):
                draw_drain_pad(cell, line_x(index), pair * PAIR_PITCH)
            continue
        column = rom.COLUMNS.index(name)
        for pair in range(PAIRS):
            draw_pair(cell, line_x(index), pair * PAIR_PITCH)
            for side, r in enumerate((2 * pair, 2 * pair + 1)):
                if name in rom.DATA_COLUMNS and not rom.bit(words, r, column):
                    square(cell, CONT, line_x(index), pair * PAIR_PITCH + SOURCE_CONTACTS[side] + CONTACT // 2, CONTACT)

    # Substrate ties below row 0 and above row 15
    draw_tie_row(cell, vss_line_y(0)[0] - ACTIV_AROUND_CONTACT, left, right)
    draw_tie_row(cell, PAIRS * PAIR_PITCH, left, right)

    # Metal1 VSS lines, joined by Via1 to the Metal2 VSS lines at both edges
    for j in range(PAIRS + 1):
        low, high = vss_line_y(j)
        box(cell, METAL1, left - VIA // 2 - VIA_END, low, right + VIA // 2 + VIA_END, high)
        for x in (left, right):
            square(cell, VIA1, x, (low + high) // 2, VIA)

    # Metal2 lines, alike in every column, open to the mux at the bottom
    for index, name in enumerate(LINES):
        x = line_x(index)
        box(cell, METAL2, x - 100, bottom, x + 100, vss_line_y(PAIRS)[1])
        label(cell, METAL2_TEXT, name, x, bottom + 100)

    # Wordlines in poly, contacted at the left
    for r in range(rom.ROWS):
        y = (r // 2) * PAIR_PITCH + GATES[r % 2] + LENGTH // 2
        box(cell, GATPOLY, WORDLINE_CONTACT_X - 150, y - LENGTH // 2, right - COLUMN_PITCH + WIDTH // 2 + 180, y + LENGTH // 2)
        square(cell, GATPOLY, WORDLINE_CONTACT_X, y, CONTACT + 2 * ACTIV_AROUND_CONTACT)
        square(cell, CONT, WORDLINE_CONTACT_X, y, CONTACT)
        box(cell, METAL1, WORDLINE_CONTACT_X - 230, y - 130, WORDLINE_CONTACT_X + 130, y + 130)
        label(cell, METAL1_TEXT, f"wl{r}", WORDLINE_CONTACT_X - 50, y)

    box(cell, BOUNDARY, WORDLINE_CONTACT_X - 230, bottom, right + WIDTH // 2 + 30, top)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ROM array from a ROM code.")
    parser.add_argument("code")
    parser.add_argument("-o", "--output", default="build/layout/rom_array.gds")
    args = parser.parse_args(argv)
    try:
        words = rom.read_code(args.code)
    except rom.CodeError as error:
        print(f"rom_array layout: {error}", file=sys.stderr)
        return 1
    layout = build(words)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    size = layout.top_cell().dbbox()
    print(f"rom_array layout: wrote {args.output} from {args.code}, {size.width():.2f} x {size.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
