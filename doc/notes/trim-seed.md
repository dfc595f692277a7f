# Threshold trim and the checker's seed

## Symptom

With +40 mV added to the even_plus slicer of every DQ of the byte model (typical parameters, seed 1, phase
0, neighbours silent), a full-speed training of `byte_ctrl` in Icarus left the thresholds far from the
middles of their own slicers' conditioned eyes, while every residual register read one step. The logic
bench case offset_trim, run on the logic as it stood, gave these distances of threshold plus offset from
the middle of each slicer's own eye (mV):

| DQ | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| even_plus | +19.2 | +10.6 | +21.3 | +21.4 | +17.6 | +27.5 | +5.3 | −0.2 |
| odd_plus | −10.1 | −7.5 | −10.9 | −10.2 | −17.2 | −17.1 | −16.4 | −1.4 |

The even_plus trim stopped short of its offset and dragged odd_plus, whose offset had not changed, with it.
With the neighbours switching, the same case put the worst slicer 45.2 mV from its eye.

## Cause

`prbs7_checker` seeded its reference from the last seven bits of the first word after every `clear`, so
each threshold probe took a new seed. That word holds decisions of both phases and, with `force` at 01 or
10, bits after the other symbol, which the slicers under search decide against the wrong conditioned eye.
As soon as one phase's code left its own eye, or a bit after the other symbol was decided wrong, the seed
was wrong, and both `error_even` and `error_odd` were set for the whole probe. Each search of a polarity
therefore ended inside the passing range common to both phases, and the residual register gave the
resolution of that common range, not the slicer's own error.

The trim bench did not show it. Its driver ran four `threshold_search` instances and judged each slicer
on its own decisions, never through the sequencer's probes or the checker's seed, and each slicer pair saw
only its own conditioned eye, so no bit was decided against the other one. The logic bench checked that
training passed and that the words were clean, but not where each threshold sat against its slicer's
offset, and the model's other DQs draw offsets of 8 mV (1σ), so their two phases rarely differ by more than
the eye's slack.

## Fix

The checker takes a `keep` input. A clear with `keep` high resets the error flags only, and the reference
runs on with every word. The training sequencer seeds the checkers in a probe of its own before the p
search, at zero thresholds with `force` = 01 at the delay just found, which the delay search has shown to
be decided right on every bit, and holds `check_keep` high through both threshold searches. A DQ that
counts an error in the seed probe ends the training with code 5. The p step grows by one probe (1 138 to
1 164 word clocks in the full-speed training of the logic bench).

The seed probe is the first change that was tried, and it took the offset up. offset_trim now passes:
every threshold lies within 2.77 mV of the middle of its own slicer's eye and within its residual register
of one DAC step (measured in DAC codes through the model's DAC table), and the even_plus codes moved by 13
to 15 codes (about 40 mV) while the other slicers stayed.

## The trim bench

The trim bench now runs `training_sequencer` and eight `prbs7_checker` instances in d_cosim, as `byte_ctrl`
wires them, so the row threshold_trim_residual is measured through the sequencer's own probes and checkers.
The bench note describes it. Three of its choices came from runs.

The input. All four slicers now see the post-cursor of the previous bit (±27 mV) plus the cursor of the
present one, where each slicer pair used to see only its own conditioned eye, so that a bit decided
against the other eye reaches the checker as it does in the lane. With the earlier cursor of 40 mV the eye
of all bits is 26 mV high, and the seed probe at zero thresholds would fail on a slicer with more than
13 mV of offset; the earlier bench's trained codes of typical samples 1 and 2 put the offsets at up to
about 52 mV. The cursor is now 120 mV, which opens the eye of all bits to 186 mV, as the delay search at
zero thresholds requires of the lane, and makes each conditioned eye 240 mV high.

The windows. The first counted bit is now bit 0 of the word that was the seed word before, 67 ns after a
code change instead of 72 ns (note on the probe window). With one input, a window of three counted cycles
is the shortest that shows each slicer both histories that its search counts. A history that a window did
not present is given to the checker as an error. The driver, changed to the earlier logic and run on a
behavioural stand-in of the slicers in Icarus (not on transistors) with three sets of offsets, left the
worst slicer 8.9 mV from its eye with no offsets and more than 15.75 mV away, which the deck rejects, with
offsets of 40 to 70 mV, so the bench fails the fault of this note.

The n slicers. Driving the sequencer through its p search and then its n search, as the lane does, took
78 probes where the earlier driver's four searches took 39 together. Two typical samples of that form had
passed 58 of their 81 code changes after 21 minutes on two cores beside the flow, where the earlier bench
finished both in 8.5 minutes on an idle machine; under CI's load a sample would have passed the 30-minute
limit of a run. The driver now trains the n slicers in the p search of DQ1, on their inverted input with
negated codes and inverted decisions, which gives each n slicer the code and the input levels of its own
n search in one search of 39 probes. An n slicer's code can then lie one step from its own search's,
because a middle between two codes is rounded the other way.

## Residual on the new bench

The clean-clone CI run of commit 1b4938d ran the ten typical samples. The worst residuals were 2.375,
8.625, 7.375, 2.875, 2.625, 4.375, 2.875, 3.375, 3.375 and 3.625 mV (samples 1 to 10), so the row
threshold_trim_residual is missed on samples 2 (odd_minus) and 3 (even_plus). Samples 1 and 2 gave 5.125 and
9.875 mV at slow and 1.875 and 7.875 mV at fast (`signoff sim signoff/slice.toml trim --corner slow,fast
--samples 2`). The earlier bench gave 4.375 mV at worst over the same ten typical samples.

On typical sample 2, odd_minus trains to code −4 and trips at −18.375 mV against −27 mV. Its passing range
runs from code −47 to +38, and both edges fit an offset of about −14 mV with the model's DAC table, but at
code −4 the slicer trips as if its offset were about −7 mV. The earlier bench, whose 80 mV eyes kept the
edges within about 20 codes of the middle, put it at code −7 and 1.125 mV. So on some samples a slicer's
threshold does not follow its code over ±40 codes, and a wider eye moves the middle code. Sample 3's worst slicer is a p slicer, trained by its own search, so the n slicers' mirrored search is not the
cause either. Holding every
slicer at a 0 decision before the trip steps, as the earlier bench did, gave the same trips, so the trip
measurement's history is not the cause. Whether the DAC's bit weights or the slicer's large-signal transfer
is at fault has not been traced, and no attempt to mend it has been made. The lane's own eye is about 530 mV
high, which puts the edges further out still. The row stays in `signoff/pending` with these figures.
