# Model equations and the model bench's measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import read_fail  # noqa: E402
import rom_model as rm  # noqa: E402

VDD = 1.2
C = 30e-15


def linear(farads=C):
    return rm.Charge.linear(farads, VDD)


# Charge curves

def test_linear_charge_and_capacitance():
    node = linear()
    assert node(0.6) == pytest.approx(18e-15)
    assert node.capacitance(0.3) == pytest.approx(C)


def test_charge_rejects_bad_curves():
    with pytest.raises(rm.ModelError):
        rm.Charge([0, 0.5, 1.0], [0, 1e-15])
    with pytest.raises(rm.ModelError):
        rm.Charge([0, 0.5, 1.0], [0, math.nan, 2e-15])
    with pytest.raises(rm.ModelError):
        rm.Charge([0, 0.5, 1.0], [0, 2e-15, 1e-15])
    with pytest.raises(rm.ModelError):
        linear()(1.5)


# Share

def test_share_of_equal_capacitors_is_the_ideal_level():
    for k in rm.K_RANGE:
        level, dummies = rm.share(k, VDD, linear(), linear(), linear())
        assert level == pytest.approx(rm.ideal_vcs(k, VDD), abs=1e-6)
        assert dummies == level


def test_share_with_dummies_twice_as_large():
    level, _ = rm.share(2, VDD, linear(), linear(), linear(2 * C))
    assert level == pytest.approx(4 / 9 * VDD, abs=1e-6)


def test_share_clips_at_the_pass_level():
    level, dummies = rm.share(4, VDD, linear(), linear(), linear(), pass_level=0.3)
    assert level == 0.3
    assert dummies == pytest.approx(VDD - 5 * 0.3 / 4, abs=1e-6)


def test_switch_charge_raises_the_share_and_injection_lowers_the_node():
    charge = 1e-15
    k, switches = 2, rm.M + 1 + 2
    level, _ = rm.share(k, VDD, linear(), linear(), linear(), switch=lambda v: charge)
    expected = (k * C * VDD + switches * charge / 2) / ((rm.M + 1 + k) * C)
    assert level == pytest.approx(expected, abs=1e-6)
    final = rm.vcs(k, VDD, linear(), linear(), linear(), switch=lambda v: charge)
    assert final == pytest.approx(expected - charge / 2 / C, abs=1e-6)


def test_reference_join():
    assert rm.vref(0.4, linear(), linear()) == pytest.approx(0.2, abs=1e-6)
    assert rm.vref(0.6, linear(), linear(2 * C)) == pytest.approx(0.2, abs=1e-6)


def test_error_pct():
    assert rm.error_pct(0.33, 0.30) == pytest.approx(10.0)
    assert rm.error_pct(0.27, 0.30) == pytest.approx(10.0)
    with pytest.raises(rm.ModelError):
        rm.error_pct(0.3, 0.0)


def test_bitline_energy():
    shared, full = rm.bitline_energy(2, VDD, linear(), linear(), linear())
    level = rm.ideal_vcs(2, VDD)
    assert shared == pytest.approx(VDD * 2 * C * (VDD - level), rel=1e-5)
    assert full == pytest.approx(VDD * 4 * C * VDD, rel=1e-5)
    _, one_zero = rm.bitline_energy(2, VDD, linear(), linear(), linear(), zeros=1)
    assert one_zero == pytest.approx(VDD * C * VDD, rel=1e-5)


def test_read_energy_adds_switched_capacitance_and_bitlines():
    switched = {"amplifiers": 100e-15, "phases": 50e-15}
    assert rm.read_energy(VDD, switched, 60e-15) == pytest.approx(150e-15 * VDD ** 2 + 60e-15)
    assert rm.read_energy(2 * VDD, switched, 0.0) == pytest.approx(4 * rm.read_energy(VDD, switched, 0.0))
    assert rm.read_energy(VDD, {"phases": 10e-15, "dummies": -1e-15}, 0.0) == pytest.approx(9e-15 * VDD ** 2)
    with pytest.raises(rm.ModelError):
        rm.read_energy(VDD, {"phases": math.nan}, 0.0)


# Read-fail probability

ONES = [0xF] * 64
HALF = [0xF, 0x0] * 32


def test_read_fail_known_answer():
    per_amplifier = 2 * rm.normal_tail(3)
    assert rm.read_fail(HALF, 0.3, 0.0, 0.05, 0.0) == pytest.approx(1 - (1 - per_amplifier) ** 4, rel=1e-9)
    assert rm.read_fail(HALF, 0.3, 0.0, 0.03, 0.04) == pytest.approx(1 - (1 - per_amplifier) ** 4, rel=1e-9)


def test_read_fail_reference_error_sign():
    high = rm.read_fail(ONES, 0.3, +0.05, 0.05, 0.0)
    low = rm.read_fail(ONES, 0.3, -0.05, 0.05, 0.0)
    assert high == pytest.approx(1 - (1 - rm.normal_tail(2)) ** 4, rel=1e-9)
    assert low == pytest.approx(1 - (1 - rm.normal_tail(4)) ** 4, rel=1e-9)


def test_read_fail_takes_the_worst_column_in_either_order():
    # Column 0 of group 0 holds fifteen zeros under word 0's one, the others none
    words = [0xF] + [0xE if w % 4 == 0 else 0xF for w in range(1, 64)]
    margins = rm.amplifier_margins(words, 0.3, 0.0, 0.2, 15)
    assert margins[0][0] == pytest.approx(0.3 * 0.8 - 0.15)
    assert margins[1][0] == pytest.approx(0.15)
    flipped = list(reversed(words))
    assert rm.amplifier_margins(flipped, 0.3, 0.0, 0.2, 15)[0][0] == pytest.approx(0.3 * 0.8 - 0.15)


def test_read_fail_keeps_small_probabilities():
    per_amplifier = 2 * rm.normal_tail(12)
    assert rm.read_fail(HALF, 0.3, 0.0, 0.0125, 0.0) == pytest.approx(4 * per_amplifier, rel=1e-6)


def test_read_fail_rejects_a_negative_sigma():
    with pytest.raises(rm.ModelError):
        rm.read_fail(ONES, 0.3, 0.0, -0.01, 0.0)


def test_calibrated_k():
    assert rm.calibrated_k({1: 0.9, 2: 0.1, 3: 0.0}) == 3
    assert rm.calibrated_k({k: 0.0 for k in rm.K_RANGE}) == 2
    assert rm.calibrated_k({k: 1.0 if k < 7 else 0.0 for k in rm.K_RANGE}) == 7


# Bench measurements on synthetic waves

def ramp_waves(start, farads, leak, down_first=False):
    """A node forced through one ramp pair, with a capacitor and a leak to ground (A/V)."""
    time = np.linspace(0, (start + 2 * (bench.RAMP_NS + bench.HOLD_NS) + 5) * 1e-9, 40001)
    ns = time * 1e9
    rise = np.clip((ns - start) / bench.RAMP_NS, 0, 1)
    fall = np.clip((ns - start - bench.RAMP_NS - bench.HOLD_NS) / bench.RAMP_NS, 0, 1)
    volts = VDD * (1 - rise + fall) if down_first else VDD * (rise - fall)
    current_in = farads * np.gradient(volts, time) + leak * volts
    return time, volts, current_in


def test_ramp_charge_recovers_a_leaking_capacitor():
    time, volts, current_in = ramp_waves(10.0, C, 1e-6)
    grid, charge = bench.ramp_charge(time, volts, current_in, 10.0, VDD)
    assert charge[-1] == pytest.approx(C * VDD, rel=0.02)
    assert np.interp(0.6, grid, charge) == pytest.approx(C * 0.6, rel=0.02)


def test_falling_charge_recovers_a_leaking_capacitor():
    time, volts, current_in = ramp_waves(25.0, 2 * C, 1e-7, down_first=True)
    grid, charge = bench.falling_charge(time, volts, current_in, 25.0, VDD)
    assert charge[-1] == pytest.approx(2 * C * VDD, rel=0.02)


def test_switch_charge_sign_and_size():
    levels = [0.0, 0.6]
    time = np.linspace(0, 45e-9, 9001)
    ns = time * 1e9
    current_in = np.zeros_like(time)
    for j, charge in enumerate([1e-15, 0.5e-15]):
        t = 20.0 + 10.0 * j
        current_in[(ns > t + 2) & (ns < t + 4)] = -charge / 2e-9
        current_in[(ns > t + 6) & (ns < t + 8)] = charge / 2e-9
    waves = {"time": time, "i(vnode)": -current_in}
    assert bench.switch_charge(waves, levels) == pytest.approx([1e-15, 0.5e-15], rel=0.01)


def test_core_levels_by_k():
    ks = bench.schedule()
    time = np.linspace(0, len(ks) * 20e-9, len(ks) * 400 + 1)
    ns = time * 1e9
    phase = ns % 20
    eval_wave = np.where((phase > 9.5) & (phase < 19.5), VDD, 0.0)
    cycle = np.minimum((ns // 20).astype(int), len(ks) - 1)
    sense = np.array([0.05 * ks[c] + 0.001 * c for c in cycle])
    waves = {"time": time, "eval": eval_wave, **{f"xcore.sn{i}": sense for i in range(4)}}
    levels = bench.core_levels(waves, VDD, ks)
    last = {k: max(c for c, kk in enumerate(ks) if kk == k) for k in rm.K_RANGE}
    for k in rm.K_RANGE:
        assert levels[k] == pytest.approx(0.05 * k + 0.001 * last[k], abs=1e-9)
    with pytest.raises(bench.BenchError):
        bench.core_levels(waves, VDD, ks[:-1])


def periphery_waves(reads=6, full_from=3, charge=None):
    """pchg pulses from 0.5 ns each 20 ns, fs_test high from read full_from on, and each block drawing
    a known charge from VDD in each read as a square pulse inside the read."""
    charge = charge or {block: (index + 1) * 10e-15 for index, block in enumerate(bench.BLOCKS)}
    time = np.linspace(0, (reads * 20 + 1) * 1e-9, reads * 2000 + 101)
    phase = (time * 1e9) % 20
    waves = {"time": time, "pchg": np.where((phase > 0.5) & (phase < 4.5), VDD, 0.0),
             "fs_test": np.where(time * 1e9 > full_from * 20 + 0.2, VDD, 0.0)}
    full = time * 1e9 > full_from * 20 + 0.5
    for block, coulombs in charge.items():
        # Draw 1 ns of current at 10 ns into each read; a full-swing read draws twice the charge
        pulse = (phase > 10) & (phase < 11)
        waves[f"i(v.xcore.v{block})"] = -np.where(pulse, coulombs / 1e-9, 0.0) * np.where(full, 2.0, 1.0)
    return waves, charge


def test_block_charges_known_answer():
    waves, charge = periphery_waves()
    charges = bench.block_charges(waves, VDD)
    for block, coulombs in charge.items():
        assert charges[block, False] == pytest.approx(coulombs, rel=0.01)
        assert charges[block, True] == pytest.approx(2 * coulombs, rel=0.01)


def test_block_charges_sign_and_missing_reads():
    waves, charge = periphery_waves()
    for block in bench.BLOCKS:
        waves[f"i(v.xcore.v{block})"] = -waves[f"i(v.xcore.v{block})"]
    assert bench.block_charges(waves, VDD)["phases", False] == pytest.approx(-charge["phases"], rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.block_charges(periphery_waves(full_from=5)[0], VDD)
    with pytest.raises(bench.BenchError):
        bench.block_charges({"time": np.array([0.0])}, VDD)


def test_load_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.load(tmp_path / "none.data", ["eval"])
    path = tmp_path / "core.data"
    path.write_text("time v(eval)\n0 0\n1e-9 1.2\n")
    with pytest.raises(bench.BenchError):
        bench.load(path, ["eval", "xcore.sn0"])
    path.write_text("time v(eval)\n0 0\n1e-9 high\n")
    with pytest.raises(bench.BenchError):
        bench.load(path, ["eval"])
    path.write_text("time v(eval)\n0 0\n1e-9 1.2\n")
    assert list(bench.load(path, ["eval"])["eval"]) == [0, 1.2]


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_read_fail_of_some_addresses_only():
    # Word 1 alone holds a '1' with no margin; reading the others leaves it out
    words = [0x0] * 64
    words[1] = 0x1
    assert rm.read_fail(words, 0.3, 0.15, 0.01, 0.0) == pytest.approx(0.5, rel=1e-9)
    assert rm.read_fail(words, 0.3, 0.15, 0.01, 0.0, addresses=[0, 2, 3]) < 1e-20


# Read-fail record inputs


def test_retention_record(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\none_retention,ff_hot,96.5,%,schematic\n")
    assert read_fail.load_retention(path) == pytest.approx(0.035)
    path.write_text("row,where,value,unit,netlist\none_retention,ff_hot,102.9,%,schematic\n")
    assert read_fail.load_retention(path) == 0.0
    path.write_text("row,where,value,unit,netlist\none_retention,tt,96.5,%,schematic\n")
    with pytest.raises(read_fail.RecordError):
        read_fail.load_retention(path)
    path.write_text("row,where,value,unit,netlist\none_retention,ff_hot,lots,%,schematic\n")
    with pytest.raises(read_fail.RecordError):
        read_fail.load_retention(path)
    with pytest.raises(read_fail.RecordError):
        read_fail.load_retention(tmp_path / "none.csv")


def test_model_record_of_the_wrong_corner_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text('{"corner": "ff_hot"}')
    with pytest.raises(read_fail.RecordError):
        read_fail.load_model(tmp_path, "tt")
    (tmp_path / "tt" / "model.json").write_text('{"corner": ')
    with pytest.raises(read_fail.RecordError):
        read_fail.load_model(tmp_path, "tt")
