# Model impulse window at slow

## Symptom

The lane at slow on the repaired CTLE stopped while it measured its blocks, with "the impulse response does not decay inside its window" (`signoff sim signoff/slice.toml lane --corner slow`, run folder `lead/lane-slow-r`, schematic). Typical and fast measured their blocks and went on.

## Cause

The crosstalk pulses are computed from the CTLE's AC transfer on an FFT grid, and the grid was 16384 steps of 5 ps, 82 ns long. The repaired CTLE's step response at slow still creeps by about a tenth of its final value over its first 20 ns (0.546 V/V at 1 ns, 0.602 V/V at 40 ns, preset 7, from the same run's AC data). On an 82 ns grid that tail folds back onto the response, and the middle fifth of the impulse held 1.19e-3 of its total against the check's 1e-3. At typical it held 7.6e-4, only just inside.

## Fix

The grid is now at least 65536 steps (328 ns). The check is unchanged. On the same AC data the middle fifth holds 1e-4 or less at every preset of both corners.
