"""Read bench figures on synthetic waveforms"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import read_post  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
STEP = 10e-12
EDGE = 50e-12
WORDS = read_post.read_code(ROOT / "code" / "rom.hex")


def ramp_wave(time, edges, start=0.0):
    """A wave from (time, level) edges with linear 50 ps ramps."""
    wave, level = np.full_like(time, start), start
    for when, target in sorted(edges):
        rising = np.clip((time - when) / EDGE, 0, 1)
        wave = wave + (target - level) * rising
        level = target
    return wave


def synthetic(reads, done_cycle=3, delays=None, current=10e-6, k=2, fail=False):
    """A read bench run: the search ends at done_cycle, then the given (address, data) reads follow."""
    cycles = done_cycle + len(reads) + 2
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {"time": time}
    waves["pchg"] = ramp_wave(time, [(n * PERIOD + t, v) for n in range(cycles) for t, v in ((0.5e-9, VDD), (4.5e-9, 0))])
    waves["eval"] = ramp_wave(time, [(n * PERIOD + t, v) for n in range(cycles) for t, v in ((9.5e-9, VDD), (19.5e-9, 0))])
    waves["clk"] = ramp_wave(time, [(n * PERIOD + t, v) for n in range(cycles) for t, v in ((0.0, VDD), (PERIOD / 2, 0))])
    waves["cal_done"] = ramp_wave(time, [(done_cycle * PERIOD + 0.1e-9, VDD)])
    waves["cal_fail"] = ramp_wave(time, [(done_cycle * PERIOD + 0.1e-9, VDD)] if fail else [])
    for bit in range(3):
        waves[f"k{bit}"] = np.full_like(time, VDD if (k >> bit) & 1 else 0.0)
    address_edges = {bit: [] for bit in range(6)}
    data_edges = {bit: [] for bit in range(4)}
    for index, (address, data) in enumerate(reads):
        cycle = done_cycle + index
        delay = (delays or {}).get(index, 3e-9)
        for bit in range(6):
            address_edges[bit].append((cycle * PERIOD + 0.2e-9, VDD if (address >> bit) & 1 else 0.0))
        for bit in range(4):
            data_edges[bit].append((cycle * PERIOD + 9.5e-9 + delay, VDD if (data >> bit) & 1 else 0.0))
    for bit in range(6):
        waves[f"a{bit}"] = ramp_wave(time, address_edges[bit])
    for bit in range(4):
        waves[f"dout{bit}"] = ramp_wave(time, data_edges[bit])
    waves["i(vdd)"] = np.full_like(time, -current)
    waves["i(vpre)"] = np.zeros_like(time)
    return waves


def write(waves, path):
    names = ["time"] + [name for name in waves if name != "time"]
    header = " ".join(name if name == "time" or name.startswith("i(") else f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=header, comments="")
    return path


def all_words():
    return [(address, WORDS[address]) for address in range(64)]


def test_clean_read_has_no_errors():
    print("clean read of all 64 words")
    result = read_post.figures(synthetic(all_words()), WORDS, VDD)
    assert result["word_errors"] == 0
    assert result["cal_failed"] == 0
    assert result["cal_k"] == 2


def test_flipped_bit_and_missing_word_count():
    print("one flipped bit and one unread word")
    reads = all_words()
    reads[5] = (5, WORDS[5] ^ 0x4)
    del reads[40]
    result = read_post.figures(synthetic(reads), WORDS, VDD)
    assert result["word_errors"] == 2


def test_access_time_known_answer():
    print("access time of a 3 ns output edge")
    result = read_post.figures(synthetic(all_words()), WORDS, VDD)
    # Data start 3 ns after the eval edge's start; 90% of a 50 ps ramp adds 45 ps, eval at 50% is 25 ps in
    assert result["access_ns"] == pytest.approx(3.0 + 0.045 - 0.025, abs=0.005)


@pytest.mark.parametrize("order", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_access_time_takes_the_worst(order):
    print(f"worst of two delays given in order {order}")
    delays = {index: order[index % 2] for index in range(64)}
    result = read_post.figures(synthetic(all_words(), delays=delays), WORDS, VDD)
    assert result["access_ns"] == pytest.approx(4.0 + 0.045 - 0.025, abs=0.005)


def test_falling_edge_is_timed_at_ten_percent():
    print("a falling output timed at 10%")
    reads = [(1, 0xF), (0, 0x2), (1, 0xF), (5, 0xF)] + [(address, WORDS[address]) for address in range(64)]
    waves = synthetic(reads)
    time = waves["time"]
    # Read 1 (word 0) only falls, and read 0 rises, 3 ns after eval
    latch = 4 * PERIOD + 4.5e-9 + EDGE / 2
    read = next(one for one in read_post.cycles(waves, VDD) if abs(one["latch"] - latch) < 1e-12)
    assert read_post.access_time(waves, read, VDD) == pytest.approx(3e-9 + 45e-12 - 25e-12, abs=5e-12)
    assert time[-1] > latch


def test_sample_margin_known_answer():
    print("sample margin of a 3 ns output edge against the clk edge at 20 ns")
    result = read_post.figures(synthetic(all_words()), WORDS, VDD)
    # dout at 90% at 9.5 + 3 + 0.045 ns, sampled by the clk edge at 20 + 0.025 ns
    assert result["sample_margin_ns"] == pytest.approx(20.025 - 12.545, abs=0.005)


@pytest.mark.parametrize("order", [(1e-9, 8e-9), (8e-9, 1e-9)])
def test_sample_margin_takes_the_least(order):
    print(f"least margin of two delays given in order {order}")
    delays = {index: order[index % 2] for index in range(64)}
    result = read_post.figures(synthetic(all_words(), delays=delays), WORDS, VDD)
    assert result["sample_margin_ns"] == pytest.approx(20.025 - 17.545, abs=0.005)


def test_output_after_the_sample_edge_gives_a_negative_margin():
    print("an output that settles after the clk edge")
    result = read_post.figures(synthetic(all_words(), delays={7: 10.8e-9}), WORDS, VDD)
    assert result["sample_margin_ns"] == pytest.approx(20.025 - 20.345, abs=0.005)


def test_read_without_clk_fails(tmp_path):
    print("read mode needs the clk column")
    waves = synthetic(all_words())
    del waves["clk"]
    with pytest.raises(read_post.WaveError):
        read_post.load(write(waves, tmp_path / "read.data"), read_post.WANTED["read"])


def test_power_known_answer():
    print("power of a steady 10 uA at 1.2 V")
    result = read_post.figures(synthetic(all_words(), current=10e-6), WORDS, VDD)
    assert result["power_uw"] == pytest.approx(12.0, rel=1e-3)


def test_no_calibration_fails_every_word():
    print("cal_done never rises")
    waves = synthetic(all_words())
    waves["cal_done"][:] = 0
    result = read_post.figures(waves, WORDS, VDD)
    assert result["word_errors"] == 64 and result["cal_failed"] == 1


def test_reserved_mode_counts_reserved_reads():
    print("reserved rows read twice, one misread")
    reads = [(address, WORDS[address]) for address in read_post.RESERVED_WORDS * 2]
    reads[3] = (reads[3][0], 0x0)
    result = read_post.figures(synthetic(reads), WORDS, VDD, reserved=True)
    assert result["reserved_errors"] == 1
    assert result["access_ns"] == pytest.approx(3.0 + 0.045 - 0.025, abs=0.005)
    short = read_post.figures(synthetic(reads[:10] + [(0, WORDS[0])]), WORDS, VDD, reserved=True)
    assert short["reserved_errors"] == 1 + 6


def test_calibration_failure_flag():
    print("cal_fail raised")
    result = read_post.figures(synthetic(all_words(), fail=True, k=7), WORDS, VDD)
    assert result["cal_failed"] == 1 and result["cal_k"] == 7


def test_command_line_on_file(tmp_path):
    print("command line on a written file")
    path = write(synthetic(all_words()), tmp_path / "read.data")
    code = str(ROOT / "code" / "rom.hex")
    command = [sys.executable, str(ROOT / "benches" / "read_post.py"), "--data", str(path), "--vdd", "1.2", "--code", code]
    done = subprocess.run(command + ["--built", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "word_errors = 0" in done.stdout


def test_build_of_another_code_fails(tmp_path):
    print("a build made from another code")
    path = write(synthetic(all_words()), tmp_path / "read.data")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py"), "--data", str(path), "--vdd", "1.2",
                           "--built", str(ROOT / "tests" / "cases" / "boot_stub.hex")], capture_output=True, text=True)
    assert done.returncode != 0 and "make CODE=" in done.stderr


def test_missing_file_fails(tmp_path):
    print("missing data file")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py"), "--data", str(tmp_path / "none"), "--vdd", "1.2"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_file_fails(tmp_path):
    print("garbled and short data files")
    path = write(synthetic(all_words()), tmp_path / "read.data")
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(read_post.WaveError):
        read_post.load(path)
    path.write_text(lines[0] + "\n" + lines[1] + "\n")
    with pytest.raises(read_post.WaveError):
        read_post.load(path)


def test_missing_column_fails(tmp_path):
    print("data file without dout3")
    waves = synthetic(all_words())
    del waves["dout3"]
    with pytest.raises(read_post.WaveError):
        read_post.load(write(waves, tmp_path / "read.data"))


def with_sense(waves, levels, ref, kick=0.0, sae_delay=2.5e-9, zero_ref=None):
    """Add sae and the sense nodes: every node shares to the given level, the '0' nodes fall 0.5 ns into eval,
    and the '1' nodes move by kick after sae. V_REF is ref, or zero_ref(word) where that gives a level."""
    time = waves["time"]
    cycles = int(time[-1] // PERIOD) + 1
    waves["sae"] = ramp_wave(time, [(n * PERIOD + t, v) for n in range(cycles) for t, v in ((9.5e-9 + sae_delay, VDD), (20.5e-9, 0))])
    for name in [f"xcore.sn{i}" for i in range(4)] + ["xcore.vh", "xcore.vl"]:
        waves[name] = np.zeros_like(time)
    for read in read_post.cycles(waves, VDD):
        word = WORDS[read["address"]]
        window = (time > read["latch"]) & (time < read["end"])
        evaluate = window & (time > read["eval"] + 0.5e-9)
        after = window & (time > read["eval"] + sae_delay + 0.2e-9)
        for bit in range(4):
            node = waves[f"xcore.sn{bit}"]
            node[window] = levels
            if (word >> bit) & 1:
                node[after] += kick
            else:
                node[evaluate] = 0.0
        level = zero_ref(word) if zero_ref else None
        waves["xcore.vh"][window] = ref if level is None else level
        waves["xcore.vl"][window] = ref if level is None else level
    return waves


def test_share_known_answer():
    print("share: V_CS 5% high, V_REF 10 mV above V_CS/2, a 7 mV kick on the '1' nodes, every word")
    target = 2 / 7 * VDD
    waves = with_sense(synthetic(all_words(), k=2), target * 1.05, target * 1.05 / 2 + 0.010, kick=-0.007)
    result = read_post.share_figures(waves, WORDS, VDD)
    assert result["vcs_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["vcs_share_v"] == pytest.approx(target * 1.05, abs=1e-6)
    assert result["vref_error_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["vref_offset_mv"] == pytest.approx(10.0, abs=0.01)
    assert result["kick_mv"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_share_error_sign(sign):
    print(f"share: V_CS off by {sign * 8}%")
    target = 3 / 8 * VDD
    waves = with_sense(synthetic(all_words(), k=3), target * (1 + sign * 0.08), target * (1 + sign * 0.08) / 2)
    result = read_post.share_figures(waves, WORDS, VDD)
    assert result["vcs_error_pct"] == pytest.approx(8.0, abs=0.01)
    assert result["vref_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_share_reads_the_all_zero_word():
    print("share: V_REF 26 mV below V_CS/2 on the all-zero words alone, 8 mV above on the rest")
    level = 2 / 7 * VDD
    waves = with_sense(synthetic(all_words(), k=2), level, level / 2 + 0.008,
                       zero_ref=lambda word: level / 2 - 0.026 if word == 0 else None)
    result = read_post.share_figures(waves, WORDS, VDD)
    assert result["vref_error_mv"] == pytest.approx(26.0, abs=0.01)
    assert result["vref_offset_mv"] == pytest.approx(-26.0, abs=0.01)
    assert (result["vref_low_mv"], result["vref_high_mv"]) == (pytest.approx(-26.0, abs=0.01), pytest.approx(8.0, abs=0.01))
    assert WORDS[result["vref_worst_address"]] == 0


@pytest.mark.parametrize("order", [(0.012, -0.020), (-0.020, 0.012)])
def test_share_takes_the_worst_reference(order):
    print(f"share: V_REF off by {order[0] * 1e3:+.0f} and {order[1] * 1e3:+.0f} mV on alternate words")
    level = 2 / 7 * VDD
    waves = synthetic(all_words(), k=2)
    waves = with_sense(waves, level, 0.0)
    for read in read_post.cycles(waves, VDD):
        window = (waves["time"] > read["latch"]) & (waves["time"] < read["end"])
        for name in ("xcore.vh", "xcore.vl"):
            waves[name][window] = level / 2 + order[read["address"] % 2]
    result = read_post.share_figures(waves, WORDS, VDD)
    assert result["vref_error_mv"] == pytest.approx(20.0, abs=0.01)
    assert result["vref_offset_mv"] == pytest.approx(-20.0, abs=0.01)


def test_share_needs_every_word():
    print("share: a run that stops after the reserved words")
    waves = with_sense(synthetic([(address, WORDS[address]) for address in read_post.RESERVED_WORDS] * 2), 0.34, 0.17)
    with pytest.raises(read_post.WaveError, match="never read"):
        read_post.share_figures(waves, WORDS, VDD)


def test_share_without_calibration_fails():
    print("share: no cal_done")
    waves = with_sense(synthetic(all_words()), 0.34, 0.17)
    waves["cal_done"][:] = 0
    with pytest.raises(read_post.WaveError):
        read_post.share_figures(waves, WORDS, VDD)


def with_bitline(waves, start, end, column=0):
    """One bitline at start at the eval edge of every read, falling linearly to end at the eval end; the others at 0 V."""
    time = waves["time"]
    for name in read_post.BITLINES:
        waves[name] = np.zeros_like(time)
    for read in read_post.cycles(waves, VDD):
        stop = read["eval"] + 10e-9
        window = (time >= read["eval"] - 1e-9) & (time <= stop + 0.5e-9)
        fraction = np.clip((time[window] - read["eval"]) / (stop - read["eval"]), 0, 1)
        waves[f"xcore.bl{column}"][window] = start + (end - start) * fraction
    return waves


def test_retain_known_answer():
    print("retain: 0.35 V falling to 0.30 V over the evaluate")
    waves = with_bitline(synthetic([(56, 0x5)] * 4), 0.35, 0.30)
    result = read_post.retain_figures(waves, WORDS, VDD)
    assert result["kept_pct"] == pytest.approx(0.30 / 0.35 * 100, abs=0.2)
    assert (result["column"], result["zeros"]) == (0, 15)


def test_retain_follows_the_code():
    print("retain: a code whose worst column is bl6 reads bl6, not bl0")
    words = [0xF] * 56 + [0x5] * 4 + [0xA] * 4
    for r in range(14):
        words[r * 4 + 2] = 0xD
    waves = with_bitline(synthetic([(62, 0xA)] * 4), 0.35, 0.28, column=6)
    waves["xcore.bl0"] = np.full_like(waves["time"], 0.35)
    result = read_post.retain_figures(waves, words, VDD)
    assert result["column"] == 6
    assert result["kept_pct"] == pytest.approx(80.0, abs=0.2)


def test_retain_empty_bitline_fails():
    print("retain: nothing shared onto the bitline")
    waves = with_bitline(synthetic([(56, 0x5)] * 4), 0.0, 0.0)
    with pytest.raises(read_post.WaveError):
        read_post.retain_figures(waves, WORDS, VDD)


NORMAL_SPLIT = {"amplifiers": 6e-6, "phases": 4e-6, "bitlines": 5e-6, "dummies": 1.5e-6, "wordline": 3e-6, "column": 0.5e-6}
FULL_SPLIT = {"amplifiers": 9e-6, "phases": 6e-6, "bitlines": 20e-6, "dummies": 0.0, "wordline": 3.5e-6, "column": 1.5e-6}


def energy_waves(normal=NORMAL_SPLIT, full=FULL_SPLIT):
    """Word 4 read sixteen times, the last eight in the full-swing test read, each block drawing a steady current."""
    waves = synthetic([(4, 0x0)] * 16, current=0.0)
    time = waves["time"]
    in_full = time > 3 * PERIOD + 8 * PERIOD
    waves["fs_test"] = np.where(in_full, VDD, 0.0)
    waves["cs"] = ramp_wave(time, [(n * PERIOD + t, v) for n in range(int(time[-1] // PERIOD) + 1) for t, v in ((5.5e-9, VDD), (8.5e-9, 0))])
    for name in read_post.SENSE:
        waves[name] = np.full_like(time, 0.34)
    waves["i(vdd)"] = np.zeros_like(time)
    for block, column in read_post.BLOCKS.items():
        waves[column] = np.where(in_full, -full[block], -normal[block])
        if column != "i(vpre)":
            waves["i(vdd)"] += waves[column]
    return waves


def test_energy_known_answer():
    print("energy: 20 uA normal against 40 uA full swing, vpre 5 uA against 20 uA")
    result = read_post.energy_figures(energy_waves(), WORDS, VDD)
    assert result["ratio_pct"] == pytest.approx(50.0, rel=1e-3)
    assert result["bitline_ratio_pct"] == pytest.approx(25.0, rel=1e-3)
    assert result["energy_pj"] == pytest.approx(20e-6 * VDD * PERIOD * 1e12, rel=1e-3)
    assert result["full_swing_energy_pj"] == pytest.approx(40e-6 * VDD * PERIOD * 1e12, rel=1e-3)
    assert result["bitline_expected_pct"] == pytest.approx(2 * (VDD - 0.34) / (5 * VDD) * 100, rel=1e-3)


def test_energy_split_known_answer():
    print("energy: each block's steady current, normal and full swing, as fJ a read")
    result = read_post.energy_figures(energy_waves(), WORDS, VDD)
    for block in read_post.BLOCKS:
        print(f"  {block}: {result[f'{block}_fj']:.2f} and {result[f'{block}_fj_fs']:.2f} fJ")
        assert result[f"{block}_fj"] == pytest.approx(NORMAL_SPLIT[block] * VDD * PERIOD * 1e15, rel=1e-3, abs=1e-3)
        assert result[f"{block}_fj_fs"] == pytest.approx(FULL_SPLIT[block] * VDD * PERIOD * 1e15, rel=1e-3, abs=1e-3)
    assert result["amplifiers_fj"] == pytest.approx(144.0, rel=1e-3)
    assert result["split_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["split_error_pct_fs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("fault", ["unmetered", "sign", "twice"])
def test_energy_split_that_misses_the_total_fails(fault):
    print(f"energy: a block {fault} in the full-swing read")
    waves = energy_waves()
    column = read_post.BLOCKS["phases"]
    in_full = waves["fs_test"] > VDD / 2
    if fault == "unmetered":
        waves[column][in_full] = 0.0
    elif fault == "sign":
        waves[column][in_full] *= -1
    else:
        waves[column][in_full] *= 2
    with pytest.raises(read_post.WaveError, match="full-swing"):
        read_post.energy_figures(waves, WORDS, VDD)


def test_energy_split_within_tolerance_passes():
    print("energy: a block 0.5% of the total short still passes")
    waves = energy_waves()
    column = read_post.BLOCKS["column"]
    waves[column] = waves[column] + 0.005 * 20e-6 * (waves["fs_test"] < VDD / 2)
    result = read_post.energy_figures(waves, WORDS, VDD)
    assert result["split_error_pct"] == pytest.approx(-0.5, abs=0.01)


def test_energy_missing_block_column_fails(tmp_path):
    print("energy: data file without the amplifiers' ammeter")
    waves = energy_waves()
    del waves[read_post.BLOCKS["amplifiers"]]
    path = write(waves, tmp_path / "read.data")
    with pytest.raises(read_post.WaveError, match="amplifiers"):
        read_post.load(path, read_post.WANTED["energy"])
    code = str(ROOT / "code" / "rom.hex")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py"), "--mode", "energy", "--data", str(path),
                           "--vdd", "1.2", "--code", code, "--built", code], capture_output=True, text=True)
    assert done.returncode != 0 and "amplifiers" in done.stderr


def test_energy_garbled_block_column_fails(tmp_path):
    print("energy: a word in the dummies' ammeter column is not a number")
    path = write(energy_waves(), tmp_path / "read.data")
    lines = path.read_text().split("\n")
    column = lines[0].split().index(read_post.BLOCKS["dummies"])
    words = lines[200].split()
    words[column] = "1.5e-6x"
    lines[200] = " ".join(words)
    path.write_text("\n".join(lines))
    code = str(ROOT / "code" / "rom.hex")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py"), "--mode", "energy", "--data", str(path),
                           "--vdd", "1.2", "--code", code, "--built", code], capture_output=True, text=True)
    assert done.returncode != 0 and ":201: not a row of numbers" in done.stderr
    assert "amplifiers_fj" not in done.stdout


def test_energy_command_line_prints_the_split(tmp_path):
    print("energy: command line on a written file")
    path = write(energy_waves(), tmp_path / "read.data")
    code = str(ROOT / "code" / "rom.hex")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "read_post.py"), "--mode", "energy", "--data", str(path),
                           "--vdd", "1.2", "--code", code, "--built", code], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["bitlines_fj"]) == pytest.approx(120.0, rel=1e-3)
    assert float(printed["bitlines_fj_fs"]) == pytest.approx(480.0, rel=1e-3)


def netlist_cards(path):
    """Each card of a netlist on one line, split into words, without comments."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return [line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")]


def test_energy_core_is_rom_core_with_ammeters():
    print("energy core: rom_core's blocks and nets, each block on its own ammeter")
    plain = netlist_cards(ROOT / "spice" / "rom_core.spice")
    metered = netlist_cards(ROOT / "benches" / "energy_core.inc")
    assert [card for card in metered if card[0] == ".subckt"] == [card for card in plain if card[0] == ".subckt"]

    # Map every ammeter's block side back to VDD
    ammeters = {card[0].lower(): card[1] for card in metered if card[0][0] in "vV"}
    assert all(card[2:] == ["VDD", "0"] for card in metered if card[0][0] in "vV")
    to_plain = {net: "VDD" for net in ammeters.values()}
    instances = {card[0]: card[1:] for card in plain if card[0][0] in "xX"}
    placed = {card[0]: [to_plain.get(net, net) for net in card[1:]] for card in metered if card[0][0] in "xX"}
    assert placed == instances

    # Each ammeter feeds exactly one kind of block, and every block is on one
    cells = {"vamplifiers": "rom_sa", "vphases": "rom_share", "vdummies": "rom_dummy", "vwordline": "rom_wldrv",
             "vcolumn": "rom_colmux"}
    for source, net in ammeters.items():
        fed = {card[-1] for card in metered if card[0][0] in "xX" and net in card[1:-1]}
        assert fed == {cells[source]}, source
    assert not [card for card in metered if card[0][0] in "xX" and "VDD" in card[1:-1]]
    assert {f"i(v.xcore.{source})" for source in ammeters} == set(read_post.BLOCKS.values()) - set(read_post.SUPPLIES)

    # The deck writes every column that the split reads
    deck = " ".join(" ".join(card) for card in netlist_cards(ROOT / "benches" / "energy.sp")).lower()
    written = deck.split("wrdata read.data", 1)[1].split(".endc")[0].split()
    assert set(read_post.WANTED["energy"]) <= set(written)


def test_energy_needs_both_reads():
    print("energy: no full-swing reads")
    waves = synthetic([(4, 0x0)] * 16, current=10e-6)
    waves["fs_test"] = np.zeros_like(waves["time"])
    waves["cs"] = np.zeros_like(waves["time"])
    for name in [f"xcore.sn{i}" for i in range(4)] + ["xcore.vh", "xcore.vl"]:
        waves[name] = np.zeros_like(waves["time"])
    with pytest.raises(read_post.WaveError):
        read_post.energy_figures(waves, WORDS, VDD)
