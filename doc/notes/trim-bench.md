# Threshold trim bench

The trim bench (`benches/trim.sp`) runs the logic's own threshold search on four transistor slicers and then measures where each slicer trips at the code that its search returned. It prints the worst distance of the four trip points from the middle of their eyes as `residual_mv`, the figure of the row threshold_trim_residual. It is the bench `trim` of `signoff/slice.toml`.

## Circuit

The four slicers carry the instance names of the DQ slice: xsep and xsen on clk, xsop and xson on clkb. Their DACs run from `nbias_dac` of the bias block, which takes IREF (20 µA) through 1 MΩ. Each q is loaded by the dfe_sel input gates it drives (an nfet of 1.26 µm and a pfet of 2.52 µm) and 5 fF of wire. Each clock comes through two inverters with the wire.

A differential source stands for the CTLE output, with the CTLE's common mode and output resistance at each corner, taken from the CTLE operating point with the pad at VREF (schematic). Each input also carries 56 fF: the CTLE's drain, load and wire, and the inputs of the other two slicers.

| Corner | Common mode | Output resistance |
|---|---|---|
| typical | 1.203 V | 698 Ω |
| slow | 1.084 V | 818 Ω |
| fast | 1.319 V | 589 Ω |

Each slicer sees a conditioned eye with levels c + 40 mV and c − 40 mV, where c is +27 mV for the p slicers and −27 mV for the n slicers, the post-cursor the lane trains to. The p pair and the n pair have separate sources so that both searches run at once. In the lane all four slicers share the CTLE output, and the training sequencer searches the p slicers first and the n slicers after them. While the driver raises `test`, a series source in each pair lifts the eye's low level to c plus a trip level, a signed byte in steps of 0.125 mV.

## Driver

The driver (`benches/trim/trim_top.sv`, compiled by `make rtl` into `build/rtl/trim_top.vvp`) runs in d_cosim. It holds four instances of `threshold_search` with the sequencer's settings (−127 to +127, steps of 8) and makes the slicer clocks, the data, the trip levels and the codes from delays of its own. Its outputs reach the circuit one clock period late (see the note on d_cosim delays).

| Port | Direction | Use |
|---|---|---|
| rst_n | in | starts the searches when it rises |
| q_even_plus, q_even_minus, q_odd_plus, q_odd_minus | in | slicer decisions |
| clk, clkb | out | half-rate slicer clocks, 800 MHz, stopped low wherever no decision is needed |
| data | out | bit stream for both sources |
| test | out | lifts both sources to the middle plus the trip level |
| level_plus, level_minus | out | trip levels of the p and n pairs, signed, 0.125 mV a step |
| thr_even_plus .. thr_odd_minus | out | codes, sign and magnitude, bit 7 first |
| trip_even_plus .. trip_odd_minus | out | measured trip of each slicer, signed, 0.125 mV a step |
| measure | out | high while the trips are measured |
| done | out | every search finished |
| fail | out | a search found no passing code |
| complete | out | the trips are ready; the deck stops the run on it |

### Probes

The training sequencer applies a new code, waits, seeds the PRBS checker from one word and counts sixteen words. The first decision that enters its verdict is the oldest of the seven seed bits, about 72 ns after the code change at the least favourable phase of the word clock, and the last is the newest bit of the sixteenth word, about 236 ns after the change (see the note on the probe window). The DAC still settles over that window, and as it moves one way, every decision of the window is right when the decisions at both ends are.

The driver therefore judges each probe in two windows, each a warm-up cycle and two counted cycles. In the first window the first counted decision of each slicer falls 72 ns after the code change, and in the second the last falls 236 ns after it. Each window counts one 1 and one 0 per slicer. The first counted bit is 1 for a code of zero or above and 0 below it, and the warm-up bit is its opposite in the first window and equal to it in the second, so that the two windows together see three of the four histories of a bit. When every busy search has failed in the first window, the second is skipped, as the verdict cannot change. The clocks stop between the windows.

### Trip

When all four searches are done, the driver holds their codes for 1 µs while the DACs settle. It then halves each slicer's trip interval seven times, from ±16 mV about the middle down to 0.25 mV. Each step clocks one cycle at the eye's low level and one at the middle of the interval, then reads the second decision with the clocks stopped. The trip is the middle of the last interval. A driver built with `RAMP = 1` steps the levels up as the earlier ramp of this bench did afterwards and prints both trips, for comparison only.

## Figures

For each slicer the deck prints `code_<slicer>`, `trip_<slicer>_mv` and `residual_<slicer>_mv`, then `residual_mv`, the worst of the four. The run exits with an error and prints no residual when the driver does not finish, when a search finds no passing code, when a bit cannot be read, or when a trip point lies more than 15.75 mV from the middle.

Run it at one corner with ten mismatch samples, two at a time:

```
make rtl
signoff sim signoff/slice.toml trim --corner typical --samples 10 -j 2
```
