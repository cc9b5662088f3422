#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import rom_model as rm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
BLOCKS = [("bitlines", "array and bitlines"), ("dummies", "dummies"), ("wordline", "wordline path"),
          ("column", "column path"), ("phases", "phase buffers and switch gates"), ("amplifiers", "amplifiers")]


class PlotError(ValueError):
    pass


def small_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}")


def model_records(folder):
    records = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise PlotError(f"{path}: cannot read: {error}") from None
    return records


def vcs_plot(records, path):
    """V_CS against K: the model as lines, the whole core as points, each at its corner's supply."""
    figure, axes = small_figure()
    ks = list(rm.K_RANGE)
    for corner, record in records.items():
        colour = COLOURS[corner]
        axes.plot(ks, [record["model_vcs_v"][str(k)] for k in ks], "-", color=colour,
                  label=f"{corner} ({record['vdd']:.2f} V)")
        axes.plot(ks, [record["core_vcs_v"][str(k)] for k in ks], "o", color=colour, markersize=4)
        axes.plot(ks, [rm.ideal_vcs(k, record["vdd"]) for k in ks], ":", color=colour, linewidth=0.8)
    axes.set_xlabel("K, dummy bitlines joined")
    axes.set_ylabel("V_CS (V)")
    axes.set_title("V_CS: model (line), extracted array and drawn blocks (points), K/(M+1+K)·VDD (dotted)",
                   fontsize=8)
    axes.legend(fontsize=8)
    save(figure, path)


def read_fail_plot(table, path):
    figure, axes = small_figure()
    for corner in CORNERS:
        rows = [row for row in table if row["corner"] == corner]
        if not rows:
            raise PlotError(f"the read-fail record has no {corner}")
        ks = [int(row["k"]) for row in rows]
        fails = [max(float(row["fail_code"]), 1e-300) for row in rows]
        axes.semilogy(ks, fails, "o-", color=COLOURS[corner], label=corner, markersize=4)
    axes.set_xlabel("K, dummy bitlines joined")
    axes.set_ylabel("probability that a word of the code misreads")
    axes.set_title("Read-fail probability from the model, offset and noise per corner", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, path)


def energy_figures(path):
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[name] = float(value)
    return figures


def energy_plot(figures, path):
    names = [f"{block}_fj" for block, _ in BLOCKS] + [f"{block}_fj_fs" for block, _ in BLOCKS]
    if missing := [name for name in names if name not in figures]:
        raise PlotError(f"the energy figures lack {', '.join(missing)}")
    figure, axes = small_figure()
    positions = np.arange(len(BLOCKS))
    axes.barh(positions + 0.2, [figures[f"{block}_fj"] for block, _ in BLOCKS], 0.4, label="charge-sharing read")
    axes.barh(positions - 0.2, [figures[f"{block}_fj_fs"] for block, _ in BLOCKS], 0.4, label="full-swing test read")
    axes.set_yticks(positions, [label for _, label in BLOCKS])
    axes.set_xlabel("energy per read (fJ)")
    axes.set_title("Energy per read by block at tt, extracted array and drawn blocks", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, path)


def waveform_plot(folder, corner, k, path):
    """One read at the calibrated K: eval, the sense nodes and the reference, sae and the outputs."""
    waves = bench.load(Path(folder) / corner / "core.data", bench.CORE_WAVES)
    record = json.loads((Path(folder) / corner / "model.json").read_text())
    vdd, ks = record["vdd"], bench.schedule()
    cycle = max(index for index, value in enumerate(ks) if value == k)
    start = cycle * bench.PERIOD_NS * 1e-9
    time = waves["time"]
    inside = (time >= start + 8e-9) & (time <= start + 20e-9)
    ns = (time[inside] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for name, style in [("eval", "k-"), ("sae", "k--")]:
        top.plot(ns, waves[name][inside], style, label=name, linewidth=0.9)
    for i in range(rm.M):
        top.plot(ns, waves[f"xcore.sn{i}"][inside], label=f"sn{i}", linewidth=1.2)
    top.plot(ns, waves["xcore.vh"][inside], ":", color="grey", label="V_REF (C_H joined to C_L)")
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4)
    top.grid(True, alpha=0.3)
    for i in range(rm.M):
        bottom.plot(ns, waves[f"dout{i}"][inside] + 1.5 * vdd * i, label=f"dout{i}")
    bottom.set_yticks([])
    bottom.set_xlabel("ns into the read cycle")
    bottom.set_ylabel("dout3 to dout0")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"Read at {corner}, K = {k}, words 56 and 60 alternating, extracted array and drawn blocks", fontsize=9)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", required=True, help="folder of the model bench runs, one per corner")
    parser.add_argument("--read-fail", required=True)
    parser.add_argument("--energy", required=True, help="log of the energy bench at tt")
    parser.add_argument("--worst", default="ss_cold")
    parser.add_argument("--k", type=int, default=2)
    parser.add_argument("-o", "--output", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.output)
    try:
        records = model_records(args.models)
        with open(args.read_fail) as source:
            table = list(csv.DictReader(line for line in source if not line.startswith("#")))
        vcs_plot(records, out / "vcs_against_k.png")
        read_fail_plot(table, out / "read_fail.png")
        energy_plot(energy_figures(args.energy), out / "energy_by_block.png")
        waveform_plot(args.models, args.worst, args.k, out / "read_waveform.png")
    except (PlotError, bench.BenchError, OSError, KeyError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
