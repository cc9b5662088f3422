#!/usr/bin/env python3
"""Read bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from rom_array import CodeError, read_code, retain_column, zeros  # noqa: E402

RESERVED_WORDS = list(range(56, 64))
M = 4
PINS = ["pchg", "eval", "cal_done", "cal_fail", *(f"a{i}" for i in range(6)), *(f"k{i}" for i in range(3)),
        *(f"dout{i}" for i in range(4))]
SUPPLIES = ["i(vdd)", "i(vpre)"]
BLOCKS = {
    "amplifiers": "i(v.xcore.vamplifiers)",
    "phases": "i(v.xcore.vphases)",
    "bitlines": "i(vpre)",
    "dummies": "i(v.xcore.vdummies)",
    "wordline": "i(v.xcore.vwordline)",
    "column": "i(v.xcore.vcolumn)",
}
SPLIT_TOLERANCE_PCT = 1.0
SENSE = [f"xcore.sn{i}" for i in range(4)] + ["xcore.vh", "xcore.vl"]
BITLINES = [f"xcore.bl{j}" for j in range(16)]
LEAK = "@n.xcore.xleak.nsg13_lv_nmos[ids]"
WANTED = {
    "read": PINS + SUPPLIES + ["clk"],
    "reserved": PINS,
    "share": PINS + ["sae"] + SENSE,
    "retain": PINS + BITLINES,
    "energy": PINS + SUPPLIES + [column for column in BLOCKS.values() if column not in SUPPLIES] + ["fs_test", "cs"] + SENSE,
}


class WaveError(ValueError):
    pass


def load(path, wanted=WANTED["read"]):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by plain name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise WaveError(f"{path}: cannot read: {error.strerror}") from None
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line names no time column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    waves = dict(zip(names, table.T))
    if missing := [name for name in wanted if name not in waves]:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    return waves


def crossings(time, wave, level, rising):
    """Times at which the wave crosses the level in one direction, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def bus(waves, names, when, threshold):
    return sum((level_at(waves["time"], waves[name], when) > threshold) << bit for bit, name in enumerate(names))


def cycles(waves, vdd):
    """One entry a read: the address latched as pchg falls, the eval edge, and the data as the next pchg rises."""
    time, half = waves["time"], vdd / 2
    latches = crossings(time, waves["pchg"], half, rising=False)
    evals = crossings(time, waves["eval"], half, rising=True)
    starts = crossings(time, waves["pchg"], half, rising=True)
    found = []
    for latch in latches:
        after_eval = evals[evals > latch]
        after_start = starts[starts > latch]
        if not len(after_eval) or not len(after_start) or after_eval[0] > after_start[0]:
            continue
        ready = after_start[0]
        found.append({
            "latch": latch,
            "eval": after_eval[0],
            "end": ready,
            "address": bus(waves, [f"a{i}" for i in range(6)], latch - 0.2e-9, half),
            "data": bus(waves, [f"dout{i}" for i in range(4)], ready, half),
            "start": starts[starts <= latch][-1] if np.any(starts <= latch) else None,
        })
    return found


def access_time(waves, read, vdd):
    """Worst eval edge to dout at 90% (rising) or 10% (falling) over the bits that change in this read."""
    time, worst = waves["time"], None
    for bit in range(4):
        wave = waves[f"dout{bit}"]
        before = level_at(time, wave, read["eval"]) > vdd / 2
        after = level_at(time, wave, read["end"]) > vdd / 2
        if before == after:
            continue
        level = 0.9 * vdd if after else 0.1 * vdd
        edges = crossings(time, wave, level, rising=after)
        edges = edges[(edges > read["eval"]) & (edges <= read["end"])]
        if not len(edges):
            raise WaveError(f"dout{bit} changes in the read at {read['latch'] * 1e9:.1f} ns but never crosses {level:.3f} V")
        delay = edges[-1] - read["eval"]
        worst = delay if worst is None else max(worst, delay)
    return worst


def sample_edge(waves, read, vdd):
    """The clk rising edge at which rom_cal samples the read's dout, the last one before the next pchg."""
    edges = crossings(waves["time"], waves["clk"], vdd / 2, rising=True)
    edges = edges[(edges > read["eval"]) & (edges <= read["end"])]
    if not len(edges):
        raise WaveError(f"no clk edge samples the read at {read['latch'] * 1e9:.1f} ns")
    return edges[-1]


def energy(waves, start, stop, vdd, supplies=SUPPLIES):
    """Energy drawn from the named supplies between two times."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    current = -sum(np.interp(grid, time, waves[name]) for name in supplies)
    return vdd * float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)))


def supply_power(waves, start, stop, vdd):
    """Mean power drawn from VDD and vpre between two times."""
    return energy(waves, start, stop, vdd) / (stop - start)


def calibration(waves, vdd):
    """The end of the start-up search, the K it chose and its fail flag."""
    time, half = waves["time"], vdd / 2
    done = crossings(time, waves["cal_done"], half, rising=True)
    if not len(done):
        return None, {"cal_failed": 1, "cal_k": math.nan}
    return done[0], {"cal_k": bus(waves, ["k0", "k1", "k2"], done[0], half),
                     "cal_failed": int(level_at(time, waves["cal_fail"], time[-1]) > half)}


def after_calibration(waves, vdd, done):
    return [read for read in cycles(waves, vdd) if read["start"] is not None and read["start"] > done]


def figures(waves, words, vdd, reserved=False):
    done, result = calibration(waves, vdd)
    if done is None:
        result["reserved_errors" if reserved else "word_errors"] = 2 * len(RESERVED_WORDS) if reserved else len(words)
        return result
    after = after_calibration(waves, vdd, done)
    if reserved:
        reads = [read for read in after if read["address"] in RESERVED_WORDS][:2 * len(RESERVED_WORDS)]
        wrong = sum(read["data"] != words[read["address"]] for read in reads)
        result["reserved_errors"] = wrong + 2 * len(RESERVED_WORDS) - len(reads)
        # The outputs' timing moves with every device's mismatch, where the error count may not
        delays = [delay for delay in (access_time(waves, read, vdd) for read in reads) if delay is not None]
        if delays:
            result["access_ns"] = max(delays) * 1e9
        return result
    first = {}
    for read in after:
        first.setdefault(read["address"], read)
    result["word_errors"] = sum(address not in first or first[address]["data"] != words[address] for address in range(len(words)))
    reads = sorted(first.values(), key=lambda read: read["latch"])
    if not reads:
        raise WaveError("no read after cal_done")
    timed = [(read, delay) for read, delay in ((read, access_time(waves, read, vdd)) for read in reads) if delay is not None]
    if not timed:
        raise WaveError("no output changed in any read after cal_done, so access time is unmeasured")
    result["access_ns"] = max(delay for _, delay in timed) * 1e9
    result["sample_margin_ns"] = min(sample_edge(waves, read, vdd) - read["eval"] - delay for read, delay in timed) * 1e9
    result["power_uw"] = supply_power(waves, reads[0]["start"], reads[-1]["end"], vdd) * 1e6
    return result


def calibrated_reads(waves, vdd):
    done, result = calibration(waves, vdd)
    if done is None:
        raise WaveError("the start-up search never set cal_done")
    return after_calibration(waves, vdd, done), result


def share_figures(waves, words, vdd):
    """V_CS and V_REF in every read after the search: the share level before eval, V_REF and the '1' nodes
    just before sae, and each input difference's change across sae."""
    time, half = waves["time"], vdd / 2
    reads, result = calibrated_reads(waves, vdd)
    k = result["cal_k"]
    target = k / (M + 1 + k) * vdd
    saes = crossings(time, waves["sae"], half, rising=True)
    vcs_error = kick = 0.0
    ref_error, ref_address, ref_offset = -1.0, None, 0.0
    measured, shared, offsets = [], [], []
    for read in reads:
        edge = saes[(saes > read["eval"]) & (saes < read["end"])]
        if not len(edge):
            raise WaveError(f"no sae edge in the read at {read['latch'] * 1e9:.1f} ns")
        before, after = edge[0] - 0.1e-9, edge[0] + 1.5e-9

        def levels(when):
            sense = [level_at(time, waves[f"xcore.sn{i}"], when) for i in range(M)]
            return sense, (level_at(time, waves["xcore.vh"], when) + level_at(time, waves["xcore.vl"], when)) / 2

        # The share level on all four nodes, from which a '1' starts its evaluate
        level = sum(levels(read["eval"] - 0.1e-9)[0]) / M
        shared.append(level)
        sense, ref = levels(before)
        sense_after, ref_after = levels(after)
        offsets.append((ref - level / 2) * 1e3)
        if abs(ref - level / 2) * 1e3 > ref_error:
            ref_error, ref_address, ref_offset = abs(ref - level / 2) * 1e3, read["address"], (ref - level / 2) * 1e3
        kick = max(kick, *(abs((sense_after[i] - ref_after) - (sense[i] - ref)) * 1e3 for i in range(M)))
        ones = [sense[i] for i in range(M) if words[read["address"]] >> i & 1]
        if ones:
            measured.append(sum(ones) / len(ones))
            vcs_error = max(vcs_error, *(abs(one - target) / target * 100 for one in ones))
    if missing := sorted(set(range(len(words))) - {read["address"] for read in reads}):
        raise WaveError(f"{len(missing)} of {len(words)} words never read after cal_done, the first at address {missing[0]}")
    if not measured:
        raise WaveError("no read with a '1' after cal_done")
    result.update(vcs_v=sum(measured) / len(measured), vcs_share_v=sum(shared) / len(shared), vcs_error_pct=vcs_error,
                  vref_error_mv=ref_error, vref_offset_mv=ref_offset, vref_worst_address=ref_address,
                  vref_low_mv=min(offsets), vref_high_mv=max(offsets),
                  kick_mv=kick)
    return result


def retain_figures(waves, words, vdd):
    """The '1' bitline with the most '0' cells at the end of the first evaluate after cal_done, against its start."""
    time, half = waves["time"], vdd / 2
    column = retain_column(words)
    bitline = f"xcore.bl{column}"
    reads, result = calibrated_reads(waves, vdd)
    if not reads:
        raise WaveError("no read after cal_done")
    read = reads[0]
    ends = crossings(time, waves["eval"], half, rising=False)
    ends = ends[(ends > read["eval"]) & (ends <= read["end"])]
    if not len(ends):
        raise WaveError("the evaluate after cal_done never ends")
    start, end = level_at(time, waves[bitline], read["eval"]), level_at(time, waves[bitline], ends[0])
    if start < 0.05:
        raise WaveError(f"{bitline} holds {start:.3f} V at the start of evaluate, so no '1' was shared onto it")
    result.update(kept_pct=end / start * 100, start_v=start, end_v=end, column=column, zeros=zeros(words, column))
    if LEAK in waves:
        inside = (time >= read["eval"]) & (time <= ends[0])
        result["leak_fc"] = float(np.trapezoid(waves[LEAK][inside], time[inside])) * 1e15
    return result


def energy_figures(waves, words, vdd, skip=1, least=3):
    """Read energy of one word, normal against the full-swing test read, from VDD and vpre together, from vpre alone and by block."""
    time, half = waves["time"], vdd / 2
    reads, result = calibrated_reads(waves, vdd)
    normal = [read for read in reads if level_at(time, waves["fs_test"], read["latch"]) < half]
    full = [read for read in reads if level_at(time, waves["fs_test"], read["start"]) > half][skip:]
    normal = normal[skip:-1] if len(normal) > skip + 1 else []
    if len(normal) < least or len(full) < least:
        raise WaveError(f"{len(normal)} normal and {len(full)} full-swing reads after cal_done, {least} of each needed")

    def mean(reads, supplies):
        return sum(energy(waves, read["start"], read["end"], vdd, supplies) for read in reads) / len(reads)

    cs_end = crossings(time, waves["cs"], half, rising=False)
    ends = cs_end[(cs_end > normal[0]["latch"]) & (cs_end < normal[0]["eval"])]
    if not len(ends):
        raise WaveError("no share phase in the first normal read")
    vcs = sum(level_at(time, waves[f"xcore.sn{i}"], ends[0] + 0.3e-9) for i in range(M)) / M
    k = result["cal_k"]
    result.update(
        energy_pj=mean(normal, SUPPLIES) * 1e12,
        full_swing_energy_pj=mean(full, SUPPLIES) * 1e12,
        ratio_pct=mean(normal, SUPPLIES) / mean(full, SUPPLIES) * 100,
        bitline_ratio_pct=mean(normal, ["i(vpre)"]) / mean(full, ["i(vpre)"]) * 100,
        vcs_v=vcs,
        bitline_expected_pct=k * (vdd - vcs) / ((M + 1) * vdd) * 100,
    )

    # Split each mode by block, and hold the blocks to the supplies' total
    for suffix, mode, chosen in (("", "normal", normal), ("_fs", "full-swing", full)):
        total = mean(chosen, SUPPLIES)
        if total <= 0:
            raise WaveError(f"the {mode} read draws {total * 1e15:.3g} fJ from VDD and vpre")
        parts = {block: mean(chosen, [column]) for block, column in BLOCKS.items()}
        for block, part in parts.items():
            result[f"{block}_fj{suffix}"] = part * 1e15
        error = (sum(parts.values()) - total) / total * 100
        result[f"split_error_pct{suffix}"] = error
        if abs(error) > SPLIT_TOLERANCE_PCT:
            raise WaveError(f"the blocks of the {mode} read add up to {sum(parts.values()) * 1e15:.1f} fJ against "
                            f"{total * 1e15:.1f} fJ from VDD and vpre ({error:+.2f}%), so a block is unmetered or metered twice")
    return result


MODES = {"share": share_figures, "retain": retain_figures, "energy": energy_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a read bench from its wrdata file.")
    parser.add_argument("--mode", choices=list(WANTED), default="read")
    parser.add_argument("--data", default=None, help="wrdata file (default: $SIGNOFF_DIR/read.data)")
    parser.add_argument("--code", default=str(ROOT / "code" / "rom.hex"))
    parser.add_argument("--built", default=str(ROOT / "build" / "code.hex"), help="the code that the build was made from")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        data = args.data or str(Path(os.environ["SIGNOFF_DIR"]) / "read.data")
    except (KeyError, ValueError) as error:
        print(f"read_post: no supply or run folder given ({error})", file=sys.stderr)
        return 2
    try:
        waves, words = load(data, WANTED[args.mode]), read_code(args.code)
        if read_code(args.built) != words:
            raise CodeError(f"the build holds {args.built}, not {args.code}: run make CODE={args.code}")
        if args.mode in MODES:
            result = MODES[args.mode](waves, words, vdd)
        else:
            result = figures(waves, words, vdd, args.mode == "reserved")
    except (WaveError, CodeError) as error:
        print(f"read_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
