# Decisions that a threshold probe judges

## Symptom

The trim bench judged each probe 40 ns after the code change, taken from the sequencer's settle count of four word clocks. Read against `rtl/training_sequencer.sv`, the sequencer judges decisions from about 72 ns to about 236 ns after the change, so the bench judged the DAC earlier in its settling than the logic does, and over a single moment instead of a window.

## Cause

Count word clocks (10 ns) from the clock on which the sequencer sees the end of a probe and raises pass_valid.

| Clock | Event |
|---|---|
| 1 | the searches take the verdict and change their codes |
| 2 | `thr` registers the new codes, which reach the DACs |
| 4 to 7 | launch, probe_go, P_ISSUE, P_WAIT with a count of four |
| 10 | the count is out, check_clear |
| 11 | the checker clears its flags, and rx_word takes the first counted word |
| 12 to 27 | rx_word takes the other sixteen counted words |

The checkers keep the reference that the sequencer seeded before the threshold searches, so every bit of
the seventeen words is compared (see the note on the checker's seed). When this note was first written each
probe seeded afresh from bits 9 to 15 of the word taken at clock 11, and only the sixteen later words were
counted. The word registered on a clock changed between 2.5 ns and 12.5 ns before it, by the phase of the strobe to the word clock, and its newest bit was decided about 1.2 ns and bit 9 about 4.9 ns before the change (demux word delay 0.55 ns, 0.625 ns a bit). At the least favourable phase, bit 0 of the first counted word is decided 90 − 12.5 − 10.6 ≈ 67 ns after the code change (bit 9 of the seed word, the first judged bit with a fresh seed, 90 − 12.5 − 4.9 ≈ 72 ns) and the last bit of the last word 250 − 12.5 − 1.2 ≈ 236 ns after it. At the most favourable phase both come 10 ns later.

## Fix

The driver judges each probe at both ends of that window, with a warm-up cycle and counted cycles at each end, and skips the second window once the probe has failed on both phases (see the bench note for the windows as they are now). Decisions in between are covered as long as the threshold moves one way while the DAC settles, which the stepped codes in the note on DAC settling show. The wait before the first counted decision is now 67 ns instead of 40 ns, and a probe's verdict also depends on the threshold at 236 ns. If the sequencer's counts change, set `FIRST_NS` and `LAST_NS` of the driver again.
