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
| 11 | the checker clears, and rx_word takes the seed word |
| 12 | the checker seeds from bits 9 to 15 of that word |
| 12 to 27 | rx_word takes the sixteen counted words |

A wrong seed bit fails the whole probe, so the seed bits count as much as the counted words. The word registered on a clock changed between 2.5 ns and 12.5 ns before it, by the phase of the strobe to the word clock, and its newest bit was decided about 1.2 ns and bit 9 about 4.9 ns before the change (demux word delay 0.55 ns, 0.625 ns a bit). At the least favourable phase, bit 9 of the seed word is decided 90 − 12.5 − 4.9 ≈ 72 ns after the code change and the last bit of the sixteenth word 250 − 12.5 − 1.2 ≈ 236 ns after it. At the most favourable phase both come 10 ns later.

## Fix

The driver judges each probe at both ends of that window, with a warm-up cycle and two counted cycles at each end, and skips the second window once every busy search has failed. Decisions in between are covered as long as the threshold moves one way while the DAC settles, which the stepped codes in the note on DAC settling show. The wait before the first counted decision is now 72 ns instead of 40 ns, and a probe's verdict also depends on the threshold at 236 ns. If the sequencer's counts change, set `FIRST_NS` and `LAST_NS` of the driver again.
