# Threshold trim bench

The trim bench (`benches/trim.sp`) trains four transistor slicers, the slicers of one DQ, with the logic's own training sequencer and PRBS7 checkers, and then measures where each slicer trips at the code that the training gave it. It prints the worst distance of the four trip points from the middle of their eyes as `residual_mv`, the figure of the row threshold_trim_residual. It is the bench `trim` of `signoff/slice.toml`.

## Circuit

The four slicers carry the instance names of the DQ slice: xsep and xsen on clk, xsop and xson on clkb. Their DACs run from `nbias_dac` of the bias block, which takes IREF (20 µA) through 1 MΩ. Each q is loaded by the dfe_sel input gates it drives (an nfet of 1.26 µm and a pfet of 2.52 µm) and 5 fF of wire. Each clock comes through two inverters with the wire.

A differential source stands for the CTLE output, with the CTLE's common mode and output resistance at each corner, taken from the CTLE operating point with the pad at VREF (schematic). Each input also carries 56 fF: the CTLE's drain, load and wire, and the inputs of the other two slicers.

| Corner | Common mode | Output resistance |
|---|---|---|
| typical | 1.203 V | 698 Ω |
| slow | 1.084 V | 818 Ω |
| fast | 1.319 V | 589 Ω |

The input is the post-cursor of the previous bit, ±27 mV (the value the lane trains to), plus the cursor of the present bit, ±120 mV. A p slicer's conditioned eye is then 240 mV high about +27 mV (bits after a 1), an n slicer's about −27 mV (bits after a 0), and the eye of all bits is 186 mV high about zero. The checkers are seeded at zero thresholds, where the delay search has shown every bit to be decided right, so the eye of all bits must be wider than the slicers' offsets. The p pair sees this input. The n pair sees it inverted, for the reason given under Driver, so that each n slicer meets the levels of its own conditioned eye. While the driver raises `test`, each pair's input is its middle plus a trip level, a signed byte in steps of 0.125 mV.

## Driver

The driver (`benches/trim/trim_top.sv`, compiled by `make rtl` into `build/rtl/trim_top.vvp`) runs in d_cosim. It holds `training_sequencer` and eight `prbs7_checker` instances wired as in `byte_ctrl`, with the tuning, grouping and alignment answered at once, and clocks them on its own word clock, which it can stop. It builds a word for every DQ on each clock: DQ0's from the p slicers' decisions, DQ1's from the n slicers' decisions inverted, the other six the sent PRBS7 words. In the delay search every word is random outside strobe delay codes 24 to 104, so the sequencer finds that window and seeds its checkers at code 64. The driver stops the training when the p search ends.

The sequencer searches the p slicers and the n slicers one after the other. Run that way, the bench needs 78 probes where the earlier driver's four searches needed 39 together, each with longer windows (see the note on the checker's seed for its run time). The driver therefore trains the n slicers in the p search of DQ1: it drives them with DQ1's p codes negated, the deck inverts their input, and DQ1's words carry their decisions inverted. Each n slicer then sits at the code and meets the input levels that its own n search would give it, and is judged on its own decisions after the bits that set its conditioned eye. Two things differ from the n search. The search rounds a middle that falls between two codes down in DQ1's code, which is up in the n slicer's code, so an n slicer's code can lie one step from the one that its own search would return. And the sequencer's n search (`force` = 10, errors counted after a 0) does not run here; the logic bench covers it (offset_trim).

The driver makes the slicer clocks, the data, the trip levels and the codes from delays of its own, and its outputs reach the circuit one clock period late (see the note on d_cosim delays).

| Port | Direction | Use |
|---|---|---|
| rst_n | in | starts the training when it rises |
| q_even_plus, q_even_minus, q_odd_plus, q_odd_minus | in | slicer decisions |
| clk, clkb | out | half-rate slicer clocks, 800 MHz, stopped low wherever no decision is needed |
| data, prev | out | present and previous bit of the input |
| test | out | sets both pairs to their middle plus the trip level |
| level_plus, level_minus | out | trip levels of the p and n pairs, signed, 0.125 mV a step |
| thr_even_plus .. thr_odd_minus | out | the slicers' codes (DQ0's p codes, DQ1's p codes negated), sign and magnitude, bit 7 first |
| trip_even_plus .. trip_odd_minus | out | measured trip of each slicer, signed, 0.125 mV a step |
| measure | out | high while the trips are measured |
| done | out | the p search ended |
| fail | out | the training ended in a failure |
| complete | out | the trips are ready; the deck stops the run on it |

### Probes

The driver takes the slicers' decisions in windows of clock cycles, each a warm-up cycle and counted cycles, and notes each slicer's decision for the previous and present bit of every counted sample. The word bits are these decisions, the even slicers in the even positions. A history that the last window did not present is given as an error, so that no verdict can rest on it.

After reset the driver holds the codes for 1 µs and clocks a window of four counted cycles, in which every slicer meets all four histories. These decisions serve the delay search and the seed probe, which run at zero thresholds.

In the search, each change of the codes stops the word clock for a window of three counted cycles whose first counted decision falls 67 ns after the change. It presents every slicer both histories that the search counts, a 1 and a 0 after a 1. Words up to sixteen word clocks after the change take these decisions. The later words take those of a second window whose last counted decision falls 236 ns after the change, unless the checkers of DQ0 and DQ1 have already flagged both phases in that probe, as the verdicts can then not change. The sequencer judges decisions from 67 ns to 236 ns after a change (see the note on the probe window), and the DAC settles one way over that time, so the two ends cover the decisions between them.

### Trip

When the p search ends, the driver holds the trained codes for 1 µs while the DACs settle. It then halves each slicer's trip interval seven times, from ±16 mV about the middle down to 0.25 mV. Each step clocks one cycle at the lowest input level and one at the middle of the interval, then reads the second decision with the clocks stopped. The trip is the middle of the last interval. A driver built with `RAMP = 1` steps the levels up as the earlier ramp of this bench did afterwards and prints both trips, for comparison only.

## Figures

For each slicer the deck prints `code_<slicer>`, `trip_<slicer>_mv` and `residual_<slicer>_mv`, then `residual_mv`, the worst of the four. The driver also prints each slicer's code and residual register. The run exits with an error and prints no residual when the driver does not finish, when the training fails before the p search ends, when a bit cannot be read, or when a trip point lies more than 15.75 mV from the middle.

Run it at one corner with ten mismatch samples, two at a time:

```
make rtl
signoff sim signoff/slice.toml trim --corner typical --samples 10 -j 2
```
