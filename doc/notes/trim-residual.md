# Trim residual over mismatch

## Symptom

With the driver waiting 40 ns after each code change, the trim bench's residual missed 5 mV on 2 of 10 mismatch samples at the typical corner and on 4 of 10 at the fast corner (schematic, `signoff sim` with `--samples 10`). Without mismatch the residual is 2.0 mV at typical.

| Corner | Residual over 10 samples | Samples above 5 mV |
|---|---|---|
| typical | 0.77 to 5.72 mV | 2 |
| slow | 1.19 to 4.43 mV | 0 |
| fast | 2.02 to 8.59 mV | 4 |

## Cause

The largest part is DAC settling (see the note on DAC settling). The passing range of a slicer has one edge near code zero, where the DAC runs at a few hundred nanoamperes and its last millivolts settle over 50 to 100 ns, slowest after a change of sign. A probe judged 40 ns after its code change sees a threshold short of its code, so that edge lands one to three codes off and the middle moves by half as much. The fast corner at −20 °C is hit hardest. On fast sample 2 the worst slicer's passing range was −24 to 7 with a 40 ns wait and −21 to 9 with a 200 ns wait, and the sample's residual fell from 8.59 mV to 2.52 mV.

Two smaller parts remain with a long wait.

- The search returns the middle code of the passing range, rounded down. With both edges resolved to one code and the rounding, the middle can be one step (2 to 2.8 mV) from the middle of the eye.
- The DAC is binary weighted with unit mirrors of W = 0.5 µm, L = 1 µm at about 0.1 µA, in weak inversion, so mismatch gives each bit its own weight. On typical sample 2 one slicer's ap − an rose by 4.3 mV from code 3 to 4 and by 0.4 mV from code 7 to 8, against 2.5 mV on average. The middle code of a range is then not the code at the middle of the eye.

## Fix

Give the threshold probes a longer wait after each code change. The training sequencer waits four word clocks (40 ns) before it counts, which the trim bench copies. A wait of 200 ns (twenty word clocks) removes most of the settling error and adds about 6 µs to each threshold search. Once the sequencer waits longer, set the driver's `SETTLE_NS` and the deck's ramp start to the same wait. A DAC diode that never runs below a few microamperes, or larger unit mirrors, would shorten the settling and shrink the bit-weight error as well.
