#!/usr/bin/env python3
"""Training trace of the logic on the byte model"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="codes the logic drove into the byte model, cycle by cycle")
    parser.add_argument("trace", help="trace.json written by ByteModel.save_trace")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # load the trace
    trace = json.loads(Path(args.trace).read_text())
    columns = {name: index for index, name in enumerate(trace["columns"])}
    rows = trace["rows"]
    if not rows:
        sys.exit("plot_training: the trace holds no cycles")
    time_us = np.array([row[columns["cycle"]] for row in rows]) * trace["period_ns"] * 1e-3

    def column(name):
        return np.array([np.nan if row[columns[name]] is None else row[columns[name]] for row in rows], dtype=float)

    thresholds = np.array([row[columns["thr"]][0] for row in rows], dtype=float)
    slips = np.cumsum([sum(row[columns["slip"]]) for row in rows])
    print(f"plot_training: {len(rows)} cycles", file=sys.stderr)

    # draw
    figure, axes = plt.subplots(4, 1, figsize=(5.5, 6.0), dpi=80, sharex=True)
    axes[0].step(time_us, column("tune_cap"), where="post", label="replica code")
    axes[0].step(time_us, column("ctle_cap"), where="post", label="CTLE code")
    axes[0].set_ylabel("bank code")
    axes[1].step(time_us, column("dly"), where="post", label="strobe delay")
    axes[1].step(time_us, 16 * column("preset"), where="post", label="preset x 16")
    axes[1].set_ylabel("code")
    for slicer, name in enumerate(["even plus", "even minus", "odd plus", "odd minus"]):
        axes[2].step(time_us, thresholds[:, slicer], where="post", label=name, linewidth=0.8)
    axes[2].set_ylabel("DQ 0 threshold")
    axes[3].step(time_us, slips, where="post", label="slips, all DQs")
    axes[3].step(time_us, 4 * column("pattern"), where="post", label="word pattern x 4")
    axes[3].set_ylabel("count")
    axes[3].set_xlabel("time (us)")
    for item in axes:
        item.grid(alpha=0.3)
        item.legend(loc="upper right", fontsize=6)
    rate = "0.8 Gb/s" if trace["half"] else "1.6 Gb/s"
    label = f"logic on the byte model, {rate}, phase {trace['phase']}"
    axes[0].set_title(f"{args.title}, {label}" if args.title else label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_training: wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
