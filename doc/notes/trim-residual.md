# Trim residual over mismatch

## Symptom

With the earlier driver, which judged each probe 40 ns after its code change, the trim bench's residual missed 5 mV on 2 of 10 mismatch samples at the typical corner and on 4 of 10 at the fast corner (schematic, `signoff sim` with `--samples 10`, the deck as it then stood). Without mismatch the residual was 2.0 mV at typical.

| Corner | Residual over 10 samples | Samples above 5 mV |
|---|---|---|
| typical | 0.77 to 5.72 mV | 2 |
| slow | 1.19 to 4.43 mV | 0 |
| fast | 2.02 to 8.59 mV | 4 |

## Cause

The largest part is DAC settling (see the note on DAC settling). The passing range of a slicer has one edge near code zero, where the DAC runs at a few hundred nanoamperes and its last millivolts settle over 50 to 100 ns, slowest after a change of sign. A probe judged 40 ns after its code change sees a threshold short of its code, so that edge lands one to three codes off and the middle moves by half as much. The fast corner at −20 °C is hit hardest. On fast sample 2 the worst slicer's passing range was −24 to 7 with a 40 ns wait and −21 to 9 with a 200 ns wait, and the sample's residual fell from 8.59 mV to 2.52 mV.

The 40 ns did not match the logic. The training sequencer judges decisions from about 72 ns to about 236 ns after each code change (see the note on the probe window), so the earlier bench judged the DAC earlier in its settling than the logic does.

Two smaller parts remain with a long wait.

- The search returns the middle code of the passing range, rounded down. With both edges resolved to one code and the rounding, the middle can be one step (2 to 2.8 mV) from the middle of the eye.
- The DAC is binary weighted with unit mirrors of W = 0.5 µm, L = 1 µm at about 0.1 µA, in weak inversion, so mismatch gives each bit its own weight. On typical sample 2 one slicer's ap − an rose by 4.3 mV from code 3 to 4 and by 0.4 mV from code 7 to 8, against 2.5 mV on average. The middle code of a range is then not the code at the middle of the eye.

## Fix

The driver was changed to judge each probe over the sequencer's window as it then stood, with a warm-up cycle and two counted cycles 72 ns after the code change and again ending 236 ns after it, at reltol = 1e-4. The residual then met 5 mV on all ten typical samples (schematic, `signoff sim signoff/slice.toml trim --corner typical --samples 10 -j 2`).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Residual (mV) | 3.375 | 4.125 | 2.125 | 2.375 | 4.875 | 3.625 | 1.875 | 2.125 | 1.625 | 1.125 |

The worst sample sits 0.125 mV inside the limit, which is about the resolution of the trip search, so the row has no margin. At slow and fast only samples 1 and 2 have run with the current driver (same command with `--samples 2`): 3.875 and 2.875 mV at slow, 2.625 and 2.875 mV at fast. Ten samples at slow and fast have not been run. If you need margin, let the sequencer wait longer before it judges a probe, or give the DAC diode a standing current so that small codes settle faster. A DAC with finer steps or matched bit weights shrinks the two smaller parts.

The DAC has been redrawn twice since these runs. The second DAC missed 5 mV on one typical sample (5.875 mV), and the same DAC with longer units met it on all ten (worst 4.375 mV). The note "Slicer DAC unit matching" gives both sets of figures.
