#!/usr/bin/env python3
"""Long runs of the byte"""

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from byte import DQS, ByteModel, load_params, run_starts  # noqa: E402

BITS = 1_000_000
NOISE_MV = 2.0
JITTER_PS = 10.0
PRBS15 = dict(taps=(15, 14), width=15, seed=0x7FFF)


def log(message):
    print(f"longrun: {message}", file=sys.stderr, flush=True)


def sampled(table_time, table, offset, ui):
    """Table at offset + i*ui for every i that falls inside it, with the first i."""
    first = int(math.ceil(-offset / ui))
    last = int(math.floor((table_time[-1] - offset) / ui))
    instants = offset + np.arange(first, last + 1) * ui
    return np.interp(instants, table_time, table, left=0.0, right=0.0), first


def superposed(period, table_time, table, offset, ui, edges):
    """Sum over a periodic bit stream (bit j = period[j mod P]) of table(t - j*ui) at t = e*ui + offset for each
    edge e. One period of the circular convolution is computed and gathered."""
    taps, first = sampled(table_time, table, offset, ui)
    size = period.size
    before = np.asarray(period, dtype=np.float64)[np.arange(-(taps.size - 1), 0) % size]
    circular = np.convolve(np.concatenate([before, period]), taps, mode="valid")
    return circular[(edges - first) % size]


def unrolled(plus, minus, force, initial):
    """Decisions of the loop-unrolled DFE from both slicers' outputs of each bit, without a loop."""
    if force in (1, 3):
        return plus.astype(np.int8)
    if force == 2:
        return minus.astype(np.int8)

    # where the slicers agree the bit is settled; elsewhere it copies or inverts the bit before it
    settled = plus == minus
    invert = (~settled) & minus
    position = np.arange(plus.size)
    last = np.maximum.accumulate(np.where(settled, position, -1))
    flips = np.cumsum(invert)
    anchor = np.where(last >= 0, plus[np.maximum(last, 0)], bool(initial))
    before = np.where(last >= 0, flips[np.maximum(last, 0)], 0)
    return (anchor.astype(np.int64) ^ ((flips - before) % 2)).astype(np.int8)


def run_dq(byte, codes, dq, bits, rng, noise_mv, jitter_ps, victim):
    """Errors of one DQ over a stream of bits at the trained codes."""
    ui = byte.ui
    preset = int(codes["preset"])
    dly = int(codes["dly"])
    offsets = [byte.sample_offset(dly, phase, dq) for phase in (0, 1)]
    shift = byte.cursor(preset, dly, dq)
    memory = int(math.ceil(byte.table_time[-1] / ui)) + 4
    neighbour_a, neighbour_b = byte.neighbours[dq]
    edges = np.arange(memory + max(shift, 0), memory + max(shift, 0) + bits)

    # slicer input and its first two time derivatives at the sampling instants of clk and clkb
    step = byte.table_time[1] - byte.table_time[0]
    value = np.full(bits, byte.level[preset])
    slope = np.zeros(bits)
    curve = np.zeros(bits)
    odd = edges % 2 == 1
    for period, table in [(victim, byte.victim_pulse[preset]), (neighbour_a, byte.xtalk_a[preset]),
                          (neighbour_b, byte.xtalk_b[preset])]:
        derivative = np.gradient(table, step)
        for total, shape in [(value, table), (slope, derivative), (curve, np.gradient(derivative, step))]:
            total += np.where(odd, superposed(period, byte.table_time, shape, offsets[1], ui, edges),
                              superposed(period, byte.table_time, shape, offsets[0], ui, edges))

    # Zeros after a one follow the measured fall. Run starts over two periods give those of the
    # periodic stream, where a negative start lies in the period before.
    size = victim.size
    starts = run_starts(np.concatenate([victim, victim]))[size:] - size
    instants = edges * ui + np.where(odd, offsets[1], offsets[0])

    def low_run_start(bit):
        start = starts[bit % size]
        return np.where(start >= -size, bit - (bit % size - start), -1)

    fall = byte.fall_pulse[preset]
    fall_slope = np.gradient(fall, step)
    for total, shape in [(value, fall), (slope, fall_slope), (curve, np.gradient(fall_slope, step))]:
        total += byte.low_run(preset, instants, low_run_start, shape)

    # jitter through the slope and curvature, noise added
    jitter = rng.normal(0.0, jitter_ps * 1e-3, bits)
    value = value + jitter * slope + 0.5 * jitter ** 2 * curve + rng.normal(0.0, noise_mv, bits)

    # unrolled DFE against the trained thresholds
    thresholds = np.array([byte.dac(code) for code in codes["thr"][dq]]) + byte.offsets_mv[dq]
    even = edges % 2 == 0
    plus = value > np.where(even, thresholds[0], thresholds[2])
    minus = value > np.where(even, thresholds[1], thresholds[3])
    expected = victim[(edges - shift) % victim.size].astype(np.int8)
    decided = unrolled(plus, minus, int(codes.get("force", 0)), expected[0])
    return int(np.count_nonzero(decided != expected)), int(bits)


def long_run(params, codes, half, seed=1, bits=BITS, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
    """Errors and bits compared on every DQ of the byte at one rate."""
    byte = ByteModel(params, half=half, seed=seed)
    victim = measure.prbs((1 << PRBS15["width"]) - 1, **PRBS15)
    rng = np.random.default_rng([seed, 7, int(half)])
    results = []
    for dq in range(DQS):
        errors, count = run_dq(byte, codes, dq, bits, rng, noise_mv, jitter_ps, victim)
        results.append({"dq": dq, "errors": errors, "bits": count})
    return results


def main():
    parser = argparse.ArgumentParser(description="long runs of the byte model at the trained codes")
    parser.add_argument("params", help="params.json of one corner")
    parser.add_argument("codes_full", help="codes.json trained at 1.6 Gb/s")
    parser.add_argument("codes_half", help="codes.json trained at 0.8 Gb/s")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    params = load_params(args.params)
    for name, path, half in [("full", args.codes_full, False), ("half", args.codes_half, True)]:
        codes = json.loads(Path(path).read_text())
        started = time.time()
        results = long_run(params, codes, half, seed=args.seed, bits=args.bits)
        for row in results:
            log(f"{name} DQ {row['dq']}: {row['errors']} errors in {row['bits']} bits")
        log(f"{name} took {time.time() - started:.1f} s; an estimate with {NOISE_MV} mV rms noise and "
            f"{JITTER_PS} ps rms jitter, PRBS15 on every DQ, seed {args.seed}")
        print(f"{name}_errors = {sum(row['errors'] for row in results)}")
        print(f"{name}_bits = {min(row['bits'] for row in results)}")


if __name__ == "__main__":
    main()
