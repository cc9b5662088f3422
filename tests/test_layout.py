"""Array layout script: the program contacts follow the code"""

import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
# The layout script shares its name with the netlist writer that it imports, so load it by path
_spec = importlib.util.spec_from_file_location("rom_array_layout", ROOT / "layout" / "rom_array.py")
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)

rom = layout.rom
CASES = ROOT / "tests" / "cases"


def contacts_on_sources(gds):
    """Contacts that lie on a cell's source end, one per '0' cell."""
    top = db.Layout()
    top.read(str(gds))
    cell = top.top_cell()
    contacts = [shape.bbox() for shape in cell.shapes(top.layer(*layout.CONT)).each()]
    sources = {layout.SOURCE_CONTACTS[0] + layout.CONTACT // 2, layout.SOURCE_CONTACTS[1] + layout.CONTACT // 2}
    found = set()
    for box in contacts:
        x, y = box.center().x, box.center().y
        column, pair = x // layout.COLUMN_PITCH, y // layout.PAIR_PITCH
        offset = y - pair * layout.PAIR_PITCH
        name = layout.LINES[column] if 0 <= column < len(layout.LINES) and x % layout.COLUMN_PITCH == 0 else None
        if name and name != "VSS" and offset in sources and 0 <= pair < layout.PAIRS:
            found.add((2 * pair + (offset != min(sources)), name))
    return found


def test_program_contacts_follow_the_code(tmp_path):
    print("boot stub: a source contact on every '0' cell of the data columns and nowhere else")
    gds = tmp_path / "rom_array.gds"
    assert layout.main([str(CASES / "boot_stub.hex"), "-o", str(gds)]) == 0
    words = rom.read_code(CASES / "boot_stub.hex")
    expected = {(r, name) for r in range(rom.ROWS) for column, name in enumerate(rom.DATA_COLUMNS)
                if not rom.bit(words, r, column)}
    assert contacts_on_sources(gds) == expected
    assert len(expected) == sum(rom.zeros(words, column) for column in range(len(rom.DATA_COLUMNS)))


def test_malformed_code_draws_nothing(tmp_path):
    print("a code with a wrong reserved row is refused and no layout is written")
    code = (ROOT / "code" / "rom.hex").read_text().split("\n")
    code[56] = "4"
    path = tmp_path / "bad.hex"
    path.write_text("\n".join(code))
    assert layout.main([str(path), "-o", str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()
