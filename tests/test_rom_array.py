"""ROM code reader and array netlist writer"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rom_array  # noqa: E402

CODE = (ROOT / "code" / "rom.hex").read_text()
CASES = ROOT / "tests" / "cases"

# RV32I start-up stub: stack, flash base, load and check a magic word, jump past it
BOOT_STUB = [0x20001137, 0x100002B7, 0x0002A303, 0x05A00393, 0x00731063, 0x00428293, 0x00028067]


def write(tmp_path, text):
    path = tmp_path / "rom.hex"
    path.write_text(text)
    return path


def test_signoff_code_holds_the_test_patterns():
    print("code/rom.hex: reserved rows and every worst-case pattern")
    words = rom_array.read_code(ROOT / "code" / "rom.hex")
    assert len(words) == 64 and words[56:60] == [5] * 4 and words[60:] == [0xA] * 4
    assert rom_array.missing_test_patterns(words) == []
    assert rom_array.zeros(words, rom_array.retain_column(words)) == 15


def test_code_without_test_patterns_is_accepted(tmp_path):
    print("a code that lacks every test pattern")
    words = rom_array.read_code(CASES / "no_patterns.hex")
    missing = rom_array.missing_test_patterns(words)
    assert "user word 0x0" in missing and "user word 0xF" in missing
    assert any("one-hot" in item for item in missing) and any("fifteen" in item for item in missing)
    output = tmp_path / "rom_array.spice"
    assert rom_array.main([str(CASES / "no_patterns.hex"), "-o", str(output)]) == 0
    assert output.read_text().count("sg13_lv_nmos") == 16 * 26


def test_boot_stub_is_accepted():
    print("the boot stub, seven instructions least significant nibble first")
    words = rom_array.read_code(CASES / "boot_stub.hex")
    assert words[:56] == [(word >> 4 * nibble) & 0xF for word in BOOT_STUB for nibble in range(8)]
    assert "user word 0xF" in rom_array.missing_test_patterns(words)


def test_cells_follow_the_code():
    print("a '0' has its source on VSS, a '1' leaves it open")
    words = rom_array.read_code(ROOT / "code" / "rom.hex")
    text = rom_array.netlist(words, "x")
    # Word 0 is 0x2: bit 1 of group 0 (column 4) is a '1', bit 0 (column 0) a '0'
    assert "Xc0_bl4 bl4 wl0 s0_bl4 VSS" in text
    assert "Xc0_bl0 bl0 wl0 VSS VSS" in text
    assert text.count("sg13_lv_nmos") == 16 * 26
    assert "\nC" not in text


def test_bench_targets_follow_the_code():
    print("retain column and word, energy word, on the signoff code and on a made-up one")
    words = rom_array.read_code(ROOT / "code" / "rom.hex")
    assert (rom_array.retain_column(words), rom_array.retain_word(words), rom_array.energy_word(words)) == (0, 56, 4)
    # Column 6 (bit 1 of group 2) alone gets fourteen user '0's; word 3 alone is 0x0
    words = [0xF] * 56 + [0x5] * 4 + [0xA] * 4
    for r in range(14):
        words[r * 4 + 2] = 0xD
    words[3] = 0x0
    assert rom_array.retain_column(words) == 6
    assert rom_array.zeros(words, 6) == 15
    assert rom_array.retain_word(words) == 62
    assert rom_array.energy_word(words) == 3


def test_ties_pick_the_lowest():
    print("ties go to the lowest column and address, in both orders of the same counts")
    words = [0x5] * 64
    words[60:] = [0xA] * 4
    assert rom_array.retain_column(words) == 4
    assert rom_array.energy_word(words) == 0
    words[0] = 0xF
    assert rom_array.energy_word(words) == 1


@pytest.mark.parametrize("text, message", [
    (CODE.replace("2\n", "", 1), "63 words"),
    (CODE + "0\n", "65 words"),
    (CODE.replace("F\n", "G\n", 1), "not one hex digit"),
    (CODE.replace("F\n", "FF\n", 1), "not one hex digit"),
    ("\n".join(CODE.split("\n")[:56] + ["4"] + CODE.split("\n")[57:]), "reserved row 14"),
    ("\n".join(CODE.split("\n")[:63] + ["5", ""]), "reserved row 15"),
])
def test_malformed_code_is_refused(tmp_path, text, message):
    print(f"refused: {message}")
    with pytest.raises(rom_array.CodeError, match=message):
        rom_array.read_code(write(tmp_path, text))


def test_missing_file_is_refused(tmp_path):
    print("missing code file")
    assert rom_array.main([str(tmp_path / "none.hex"), "-o", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_array_bench_target_follows_the_code():
    print("array bench: the retain column on bl_target, the row of its '1' on wl_target, the zeros counted")
    words = rom_array.read_code(CASES / "boot_stub.hex")
    text = rom_array.bench_include(words, "boot_stub.hex")
    ports = text.split("Xarray ")[1].split("\n")[0].split()
    assert ports[-1] == "rom_array" and len(ports) == len(rom_array.PORTS) + 1
    assert ports[rom_array.PORTS.index("bl11")] == "bl_target"
    assert ports[rom_array.PORTS.index("wl14")] == "wl_target"
    assert ports.count("bl_target") == 1 and ports.count("wl_target") == 1
    assert ports[rom_array.PORTS.index("VSS")] == "0"
    assert ".param column_zeros=15" in text
    assert text.count("sg13_lv_nmos") == len(rom_array.COLUMNS) - 1 and text.count("sg13g2_buf_1") == rom_array.ROWS - 1
    assert "Xd25 bl_other25 pchg 0 0" in text and "Xh15 wl_other15 0 vdd 0" in text
    # In code/rom.hex the same '1' is bl0's, in row 14
    text = rom_array.bench_include(rom_array.read_code(ROOT / "code" / "rom.hex"), "rom.hex")
    ports = text.split("Xarray ")[1].split("\n")[0].split()
    assert ports[rom_array.PORTS.index("bl0")] == "bl_target" and ports[rom_array.PORTS.index("wl14")] == "wl_target"
