#!/usr/bin/env python3
"""Strobe delay bathtub of the byte model"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from byte import DQS, ByteModel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye and estimated error rate over the strobe delay codes")
    parser.add_argument("params", help="params.json of one corner")
    parser.add_argument("codes", help="codes.json the logic trained")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--half", action="store_true", help="codes trained at 0.8 Gb/s")
    parser.add_argument("--noise-mv", type=float, default=2.0)
    parser.add_argument("--jitter-ps", type=float, default=10.0)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # scan every DQ at the trained codes
    codes = json.loads(Path(args.codes).read_text())
    byte = ByteModel(args.params, half=args.half)
    delay_ps = (byte.dly_ns - byte.dly_ns[0]) * 1e3
    scans = []
    for dq in range(DQS):
        rows = byte.margin_scan(codes, dq=dq, noise_mv=args.noise_mv, jitter_ps=args.jitter_ps)
        scans.append(rows)
        print(f"plot_margin: DQ {dq} scanned", file=sys.stderr)

    # draw
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=80, sharex=True)
    for dq, rows in enumerate(scans):
        style = dict(color="tab:red", linewidth=1.5) if dq == 0 else dict(color="tab:blue", linewidth=0.6, alpha=0.5)
        top.plot(delay_ps, [row["eye_mv"] for row in rows], **style)
        bottom.plot(delay_ps, np.maximum([row["log10_ber"] for row in rows], -20), **style)
    trained = delay_ps[int(codes["dly"])]
    for axes in (top, bottom):
        axes.axvline(trained, color="black", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    bottom.axhline(-12, color="tab:gray", linewidth=1)
    top.set_ylabel("eye, no DFE (mV)")
    bottom.set_ylabel("log10 error rate")
    bottom.set_xlabel("strobe delay over code 0 (ps)")
    label = (f"model, DQ 0 red, trained code {codes['dly']} dashed, "
             f"{args.noise_mv:g} mV and {args.jitter_ps:g} ps rms")
    top.set_title(f"{args.title}, {label}" if args.title else label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_margin: wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
