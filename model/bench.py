#!/usr/bin/env python3
"""Model bench: block simulations, the model, and the whole core against it; with --energy, the
whole read's energy by block in place of the core"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rom_model as rm  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from rom_array import CodeError, energy_word, read_code  # noqa: E402

RAMP_NS, HOLD_NS = 20.0, 5.0
FORCED = ["sn0", "vh", "vl", "dbl0"]
SWITCH_LEVELS = 13
CLEAR = "sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u"
PERIOD_NS = 20.0
WARM_CYCLES, CYCLES_PER_K = 1, 2
WORD = 56
WORDS = (56, 60)
BLOCKS = ["amplifiers", "phases", "dummies", "wordline", "column"]
ENERGY_K = 2
NORMAL_READS, FULL_SWING_READS = 3, 3
PERIPHERY_WAVES = ["pchg", "fs_test", "i(vpre)", *(f"i(v.xcore.v{block})" for block in BLOCKS)]
CORE_WAVES = ["pchg", "eval", "sae", *(f"xcore.sn{i}" for i in range(4)), "xcore.vh", "xcore.vl",
              *(f"dout{i}" for i in range(4))]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def switch_device(netlist):
    """The share switch's sizes, as rom_share_unit places it in the schematic. The extracted netlist
    of the drawn rom_share is flat, so the sizes come from spice/rom_share.spice, which LVS holds to
    the layout."""
    text = Path(netlist).read_text()
    unit = re.search(r"^\.subckt rom_share_unit .*?^\.ends", text, re.M | re.S | re.I)
    if not unit:
        raise BenchError(f"{netlist}: no rom_share_unit")
    device = re.search(r"^Xcs node cs_gate bus VSS (sg13_lv_nmos [^$\n]*)", unit.group(0), re.M)
    if not device:
        raise BenchError(f"{netlist}: no share switch Xcs in rom_share_unit")
    return device.group(1).strip()


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# Decks

def ramps(vdd):
    """Forcing waves, one node at a time, the others held at 0 V. A sense node or reference ramps
    up from 0 V and back, as it starts a read discharged. A dummy is held at VDD through a
    precharge first, so that its amplifier-input copies start at VDD as in a read, then ramps down
    and back up."""
    waves, pulses, t = {}, [], 10.0
    for node in FORCED:
        if node.startswith("dbl"):
            t += 15.0
            pulses.append(t - 10.0)
            waves[node] = [(0, 0), (t - 14.0, 0), (t - 13.0, vdd), (t, vdd), (t + RAMP_NS, 0),
                           (t + RAMP_NS + HOLD_NS, 0), (t + 2 * RAMP_NS + HOLD_NS, vdd)]
        else:
            waves[node] = [(0, 0), (t, 0), (t + RAMP_NS, vdd), (t + RAMP_NS + HOLD_NS, vdd),
                           (t + 2 * RAMP_NS + HOLD_NS, 0)]
        waves[node].append((t + 2 * RAMP_NS + 2 * HOLD_NS, waves[node][-1][1]))
        t += 2 * (RAMP_NS + HOLD_NS)
    return waves, pulses, t


def window_starts():
    starts, t = {}, 10.0
    for node in FORCED:
        if node.startswith("dbl"):
            t += 15.0
        starts[node] = t
        t += 2 * (RAMP_NS + HOLD_NS)
    return starts


def units_deck(header, netlist, vdd):
    waves, pulses, end = ramps(vdd)
    precharge = [(0, 0), (0.5, 0), (0.55, "{vdd}"), (4.5, "{vdd}"), (4.55, 0)]
    for start in pulses:
        precharge += [(start, 0), (start + 0.05, "{vdd}"), (start + 4.0, "{vdd}"), (start + 4.05, 0)]
    forced = "\n".join(f"V{node} {node} 0 {pwl(wave)}" for node, wave in waves.items())
    # Join dummy 0 alone (K = 1) so that its precharge follows the pulses. An unjoined dummy's
    # precharge stays on, which would hold the forced node at vpre.
    tied = [(f"a{i}", b) for i, b in enumerate(bits(WORD, 6))] + [(f"k{i}", int(i == 0)) for i in range(3)] + [("fs_test", 0)]
    ties = "\n".join(f"Xt_{name} {name} vdd_bench 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}" for name, level in tied)
    return f"""ROM units: charge against voltage, share switches off
.include {header}
.include {netlist}
.include {ROOT}/spice/rom_wires.spice

Vdd VDD 0 {{vdd}}
Vpre vpre 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* A precharge to set the latches, one before the dummy's ramp, every other phase low
Vpchg pchg_src 0 pwl({" ".join(f"{t:.6g}n {v}" for t, v in precharge)})
Vlow low_src 0 0
Xb_pchg pchg pchg_src vdd_bench 0 sg13g2_buf_2
Xb_cs cs low_src vdd_bench 0 sg13g2_buf_2
Xb_eval eval low_src vdd_bench 0 sg13g2_buf_2
Xb_sae sae low_src vdd_bench 0 sg13g2_buf_2
{ties}

* Forced nodes
{forced}

* Blocks, placed as rom_core places them
Xshare VDD 0 vpre pchg cs eval sae fs_test p_pchg p_pchgb p_cs p_eval p_sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 bh bll vh vl bus rom_share
Xdummy VDD 0 vpre p_pchgb p_cs k0 k1 k2 dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bus rom_dummy
Xwldrv VDD 0 p_pchg p_eval a2 a3 a4 a5
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rom_wldrv
Xcolmux VDD 0 p_pchg a0 a1
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 rom_colmux
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ dbl0 dbl1 dbl2 dbl3 dbl4 dbl5 dbl6 dbl7 bh bll 0 rom_array
Xsa VDD 0 p_sae sn0 sn1 sn2 sn3 vh vl dout0 dout1 dout2 dout3 rom_sa
Xwires 0 sn0 sn1 sn2 sn3 vh vl bus p_pchg p_pchgb p_cs p_eval p_sae rom_wires
Xl_dout0 dout0_load dout0 vdd_bench 0 sg13g2_buf_1
Xl_dout1 dout1_load dout1 vdd_bench 0 sg13g2_buf_1
Xl_dout2 dout2_load dout2 vdd_bench 0 sg13g2_buf_1
Xl_dout3 dout3_load dout3 vdd_bench 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
save {' '.join(FORCED)} {' '.join(f'i(v{node})' for node in FORCED)}
tran 0.1n {end:.4g}n
wrdata units.data {' '.join(FORCED)} {' '.join(f'i(v{node})' for node in FORCED)}
.endc
.end
"""


def switch_deck(header, netlist, vdd, device, load_um):
    """Channel and overlap charge of one share switch at each level, and the share switches'
    pass level at each K: K switches from VDD onto a bus, and one from the bus into each of
    M + 1 unit-sized MIMs, through one cs window."""
    levels = [vdd * j / (SWITCH_LEVELS - 1) for j in range(SWITCH_LEVELS)]
    node, gate = [(0, 0)], [(0, 0)]
    for j, level in enumerate(levels):
        t = 20.0 + 10.0 * j
        node += [(t, node[-1][1]), (t + 0.1, level)]
        gate += [(t + 2, 0), (t + 4, vdd), (t + 6, vdd), (t + 8, 0)]
    end = 20.0 + 10.0 * SWITCH_LEVELS
    fixtures = []
    for k in rm.K_RANGE:
        lines = [f"Xb_cs{k} cs{k} cs_src vdd_bench 0 sg13g2_buf_2",
                 f"Xbus{k} bus{k} 0 cap_cmim w=2u l=2u",
                 f"Xclear_bus{k} bus{k} clear_src 0 0 {CLEAR}"]
        lines += [f"Xdummy{k}_{d} VDD cs{k} bus{k} 0 {device}" for d in range(k)]
        for u in range(rm.M + 1):
            lines += [f"Xunit{k}_{u} bus{k} cs{k} unit{k}_{u} 0 {device}",
                      f"Xload{k}_{u} unit{k}_{u} 0 cap_cmim w={load_um:.3f}u l={load_um:.3f}u",
                      f"Xclear{k}_{u} unit{k}_{u} clear_src 0 0 {CLEAR}"]
        fixtures.append("\n".join(lines))
    units = [f"unit{k}_{u}" for k in rm.K_RANGE for u in range(rm.M + 1)]
    return f"""ROM share switch: channel charge and pass level
.include {header}
.include {netlist}

Vdd VDD 0 {{vdd}}
Vbench vdd_bench 0 {{vdd}}

* Both ends at each level in turn, gate ramped up and back
Vnode node 0 {pwl(node)}
Vgate gate 0 {pwl(gate)}
Xswitch node gate node 0 {device}

* One cs window at each K, gates through kit buffers
Vclear clear_src 0 pwl(0 {{vdd}} 4.5n {{vdd}} 4.55n 0)
Vcs cs_src 0 pwl(0 0 5.5n 0 5.55n {{vdd}} 8.5n {{vdd}} 8.55n 0)
{chr(10).join(fixtures)}

.control
set wr_singlescale
set wr_vecnames
save node gate i(vnode) {' '.join(units)}
tran 0.02n {end:.4g}n
wrdata switch.data node gate i(vnode) {' '.join(units)}
.endc
.end
""", levels


def schedule():
    """K for each read of the core run: one settling read, then each K twice."""
    ks = [1] * WARM_CYCLES
    for k in rm.K_RANGE:
        ks += [k] * CYCLES_PER_K
    return ks


def core_deck(header, netlist):
    ks = schedule()
    sources = []
    for bit in range(3):
        points = [(0, ((ks[0] >> bit) & 1) * 1.0)]
        for cycle, k in enumerate(ks[1:], 1):
            level = (k >> bit) & 1
            if level != points[-1][1]:
                t = cycle * PERIOD_NS + 0.1
                points += [(t, points[-1][1]), (t + 0.05, level)]
        wave = " ".join(f"{t:.6g}n {{{level}*vdd}}" for t, level in points)
        sources.append(f"Vk{bit} k{bit}_src 0 pwl({wave})\nXb_k{bit} k{bit} k{bit}_src vdd_bench 0 sg13g2_buf_1")
    # Alternate the two reserved words, so that every read moves the outputs
    for bit in range(6):
        levels = [(WORDS[cycle % 2] >> bit) & 1 for cycle in range(len(ks))]
        if len(set(levels)) == 1:
            sources.append(f"Xt_a{bit} a{bit} vdd_bench 0 {'sg13g2_tiehi' if levels[0] else 'sg13g2_tielo'}")
            continue
        points = [(0, levels[0])]
        for cycle in range(1, len(ks)):
            t = cycle * PERIOD_NS + 0.1
            points += [(t, levels[cycle - 1]), (t + 0.05, levels[cycle])]
        wave = " ".join(f"{t:.6g}n {{{level}*vdd}}" for t, level in points)
        sources.append(f"Va{bit} a{bit}_src 0 pwl({wave})\nXb_a{bit} a{bit} a{bit}_src vdd_bench 0 sg13g2_buf_1")
    end = len(ks) * PERIOD_NS
    return f"""ROM core: V_CS at K = 1 to 7
.include {header}
.include {netlist}
.include {ROOT}/benches/rom_tb.inc
.include {ROOT}/spice/rom_core.spice

* No start-up search here: K steps up every two reads
Vcal_done cal_done 0 0
{chr(10).join(sources)}

.control
set wr_singlescale
set wr_vecnames
save {' '.join(CORE_WAVES)}
tran 0.2n {end:.4g}n
wrdata core.data {' '.join(CORE_WAVES)}
.endc
.end
""", ks


def periphery_deck(header, netlist, word):
    """rom_core with an ammeter on each block, reading one word at K = 2: charge-sharing reads, then full-swing reads."""
    tied = [(f"a{i}", b) for i, b in enumerate(bits(word, 6))] + [(f"k{i}", b) for i, b in enumerate(bits(ENERGY_K, 3))]
    ties = "\n".join(f"Xt_{name} {name} vdd_bench 0 {'sg13g2_tiehi' if level else 'sg13g2_tielo'}" for name, level in tied)
    end = (NORMAL_READS + FULL_SWING_READS) * PERIOD_NS + 1.0
    return f"""ROM periphery: charge from VDD by block
.include {header}
.include {netlist}
.include {ROOT}/benches/rom_tb.inc
.include {ROOT}/benches/energy_core.inc
.param fs=1 fs_from={NORMAL_READS * PERIOD_NS + 0.2}n

* The 0 V ammeters stall KLU's pivoting. Even at the energy deck's pivrel of 0.9 the operating point
* failed at ss_cold here, so this short deck takes the sparse solver.
.option pivrel=0.9
.options sparse

* No start-up search: K and the word are tied
Vcal_done cal_done 0 0
{ties}

.control
set wr_singlescale
set wr_vecnames
save {' '.join(PERIPHERY_WAVES)}
tran 0.2n {end:.4g}n
wrdata periphery.data {' '.join(PERIPHERY_WAVES)}
.endc
.end
"""


# Runs

def run(deck_text, name, folder):
    (folder / f"{name}.sp").write_text(deck_text)
    print(f"model: running {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"{name}.sp failed, see {folder / (name + '.log')}")


def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a row that is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise BenchError(f"{path}: rows do not match the {len(header)} columns")
    columns = dict(zip(header, table.T))
    if missing := [name for name in ["time", *names] if name not in columns]:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    return columns


# Analysis

def ramp_charge(time, volts, current_in, start_ns, vdd, points=49, trim_ns=0.5):
    """Charge against voltage from one ramp up and back down: C(V) = (i_up - i_down) / (2 dV/dt),
    so that a leak or a resistive path, the same at the same voltage both ways, drops out."""
    rate = vdd / (RAMP_NS * 1e-9)
    grid = np.linspace(0, vdd, points)
    i_up = segment(time, volts, current_in, start_ns + trim_ns, start_ns + RAMP_NS - trim_ns, grid)
    down = start_ns + RAMP_NS + HOLD_NS
    i_down = segment(time, volts, current_in, down + trim_ns, down + RAMP_NS - trim_ns, grid)
    return grid, integrate(grid, (i_up - i_down) / (2 * rate))


def falling_charge(time, volts, current_in, start_ns, vdd, points=49, trim_ns=0.5):
    """Charge that a node gives from VDD down to each voltage on one ramp down, less the leak,
    which is taken from the holds at VDD and 0 V as linear in the voltage."""
    rate = vdd / (RAMP_NS * 1e-9)
    grid = np.linspace(0, vdd, points)
    i_down = segment(time, volts, current_in, start_ns + trim_ns, start_ns + RAMP_NS - trim_ns, grid)
    leak_top = hold(time, current_in, start_ns - 3.0, start_ns - 0.5)
    leak_bottom = hold(time, current_in, start_ns + RAMP_NS + 1.0, start_ns + RAMP_NS + HOLD_NS - 0.5)
    leak = leak_bottom + (leak_top - leak_bottom) * grid / vdd
    return grid, integrate(grid, -(i_down - leak) / rate)


def segment(time, volts, current, begin_ns, end_ns, grid):
    inside = (time * 1e9 > begin_ns) & (time * 1e9 < end_ns)
    if inside.sum() < 5:
        raise BenchError(f"too few points on the ramp from {begin_ns} ns")
    order = np.argsort(volts[inside])
    return np.interp(grid, volts[inside][order], current[inside][order])


def hold(time, current, begin_ns, end_ns):
    inside = (time * 1e9 > begin_ns) & (time * 1e9 < end_ns)
    if inside.sum() < 2:
        raise BenchError(f"too few points on the hold from {begin_ns} ns")
    return float(np.mean(current[inside]))


def integrate(grid, capacitance):
    return np.concatenate(([0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(grid))))


def unit_curves(waves, vdd):
    curves = {}
    for node, start in window_starts().items():
        measure = falling_charge if node.startswith("dbl") else ramp_charge
        grid, charge = measure(waves["time"], waves[node], -waves[f"i(v{node})"], start, vdd)
        curves[node] = rm.Charge(grid, charge, node)
    return curves


def switch_charge(waves, levels):
    """Charge that one switch's channel and overlaps take from its two ends as the gate rises, at each level."""
    ns, current_in = waves["time"] * 1e9, -waves["i(vnode)"]
    charges = []
    for j in range(len(levels)):
        t = 20.0 + 10.0 * j

        def charge(begin, end):
            inside = (ns >= begin) & (ns <= end)
            return float(np.trapezoid(current_in[inside], waves["time"][inside]))

        rise, fall = charge(t + 1.5, t + 5), charge(t + 5.5, t + 9)
        charges.append((fall - rise) / 2)
    return np.array(charges)


def pass_levels(waves):
    """Mean unit level at each K as the cs window closes."""
    return {k: float(np.mean([np.interp(8.5e-9, waves["time"], waves[f"unit{k}_{u}"]) for u in range(rm.M + 1)]))
            for k in rm.K_RANGE}


def core_levels(waves, vdd, ks):
    """Mean sense-node level 0.2 ns before eval, in the last read at each K."""
    time, eval_wave = waves["time"], waves["eval"]
    above = eval_wave > vdd / 2
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    edges = time[index] + (vdd / 2 - eval_wave[index]) / (eval_wave[index + 1] - eval_wave[index]) * (time[index + 1] - time[index])
    if len(edges) != len(ks):
        raise BenchError(f"{len(edges)} eval edges for {len(ks)} reads")
    levels = {}
    for edge, k in zip(edges, ks):
        levels[k] = float(np.mean([np.interp(edge - 0.2e-9, time, waves[f"xcore.sn{i}"]) for i in range(rm.M)]))
    return levels


def read_windows(waves, vdd):
    """Each read from one pchg rising edge to the next, with its mode from fs_test at its start."""
    time, pchg = waves["time"], waves["pchg"]
    above = pchg > vdd / 2
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    starts = time[index] + (vdd / 2 - pchg[index]) / (pchg[index + 1] - pchg[index]) * (time[index + 1] - time[index])
    windows = []
    for start, end in zip(starts[:-1], starts[1:]):
        full = float(np.interp(start, time, waves["fs_test"])) > vdd / 2
        windows.append((start, end, full))
    return windows


def block_charges(waves, vdd):
    """Charge from VDD by block in the last charge-sharing read and the last full-swing read, each
    after at least one read of its own mode."""
    if "time" not in waves or len(waves["time"]) < 2:
        raise BenchError("periphery run: no time points")
    windows = read_windows(waves, vdd)
    chosen = {}
    for full in (False, True):
        runs = [window for window in windows if window[2] == full]
        if len(runs) < 2:
            raise BenchError(f"periphery run: {len(runs)} {'full-swing' if full else 'charge-sharing'} reads, 2 needed")
        chosen[full] = runs[-1]
    charges = {}
    for full, (start, end, _) in chosen.items():
        time = waves["time"]
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        for block in BLOCKS:
            current = -np.interp(grid, time, waves[f"i(v.xcore.v{block})"])
            charges[block, full] = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))
    return charges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--energy", action="store_true",
                        help="the whole read's energy by block (periphery deck) instead of the core's V_CS (core deck)")
    energy_mode = parser.parse_args().energy
    env = environment()
    vdd, folder = float(env["SIGNOFF_VDD"]), Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"))
    device = switch_device(ROOT / "spice" / "rom_share.spice")

    # Units
    run(units_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd), "units", folder)
    curves = unit_curves(load(folder / "units.data", FORCED + [f"i(v{node})" for node in FORCED]), vdd)
    sense, reference, low_reference, dummy = (curves[node] for node in FORCED)
    c_sense = sense.capacitance(vdd / 4)

    # Switch, with a MIM load of the sense node's capacitance at about 1.5 fF/um2
    load_um = max((c_sense * 1e15 / 1.5) ** 0.5, 1.0)
    deck, levels = switch_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, device, load_um)
    run(deck, "switch", folder)
    units = [f"unit{k}_{u}" for k in rm.K_RANGE for u in range(rm.M + 1)]
    switch_waves = load(folder / "switch.data", ["node", "gate", "i(vnode)"] + units)
    charges = switch_charge(switch_waves, levels)
    passing = pass_levels(switch_waves)

    def switch(v):
        return float(np.interp(v, levels, charges))

    # Model
    model = {k: rm.vcs(k, vdd, sense, reference, dummy, passing[k], switch) for k in rm.K_RANGE}

    reference_error = rm.vref(model[2], reference, low_reference) - model[2] / 2
    record = {
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "pass_level_v": passing,
        "curves": {node: {"volts": curve.volts.tolist(), "coulombs": curve.coulombs.tolist()} for node, curve in curves.items()},
        "switch": {"volts": levels, "coulombs": charges.tolist()}, "model_vcs_v": model,
    }
    print(f"pass_level_v = {passing[7]:.4f}")
    print(f"c_sense_ff = {c_sense * 1e15:.2f}")
    print(f"c_dummy_ff = {dummy.capacitance(vdd * 0.75) * 1e15:.2f}")
    print(f"switch_charge_fc = {switch(model[2]) * 1e15:.3f}")
    print(f"vref_error_mv = {reference_error * 1e3:.2f}")

    if energy_mode:
        # Periphery, as switched capacitance by block
        words = read_code(ROOT / "build" / "code.hex")
        word = energy_word(words)
        run(periphery_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], word), "periphery", folder)
        drawn = block_charges(load(folder / "periphery.data", PERIPHERY_WAVES), vdd)
        switched = {mode: {block: drawn[block, full] / vdd for block in BLOCKS} for mode, full in (("cs", False), ("fs", True))}

        zeros = 4 - bin(words[word]).count("1")
        shared, full = rm.bitline_energy(ENERGY_K, vdd, sense, reference, dummy, passing[ENERGY_K], switch, zeros=zeros)
        energy = rm.read_energy(vdd, switched["cs"], shared)
        energy_fs = rm.read_energy(vdd, switched["fs"], full)
        record.update({
            "energy_word": word, "switched_ff": {mode: {b: c * 1e15 for b, c in caps.items()} for mode, caps in switched.items()},
            "energy_fj": energy * 1e15, "energy_fs_fj": energy_fs * 1e15,
        })
        (folder / "model.json").write_text(json.dumps(record, indent=1))
        print(f"bitline_fj = {shared * 1e15:.1f}")
        print(f"bitline_fs_fj = {full * 1e15:.1f}")
        for block in BLOCKS:
            print(f"model: {block} switches {switched['cs'][block] * 1e15:.1f} fF in a charge-sharing read, "
                  f"{switched['fs'][block] * 1e15:.1f} fF in a full-swing read")
        print(f"energy_fj = {energy * 1e15:.1f}")
        print(f"energy_fs_fj = {energy_fs * 1e15:.1f}")
        return

    # Core
    deck, ks = core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    run(deck, "core", folder)
    measured = core_levels(load(folder / "core.data", CORE_WAVES), vdd, ks)

    errors = {k: rm.error_pct(model[k], measured[k]) for k in rm.K_RANGE}
    for k in rm.K_RANGE:
        print(f"model: K {k}  model {model[k]:.4f} V  transistors {measured[k]:.4f} V  ideal {rm.ideal_vcs(k, vdd):.4f} V"
              f"  error {errors[k]:.2f}%")
    record.update({"core_vcs_v": measured, "error_pct": errors})
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    print(f"vcs_error_pct = {max(errors.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CodeError, rm.ModelError) as error:
        print(f"model: {error}")
        sys.exit(1)
