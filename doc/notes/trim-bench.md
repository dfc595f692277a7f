# Threshold trim bench

The trim bench (`benches/trim.sp`) runs the logic's own threshold search on four transistor slicers and then measures where each slicer trips at the code that its search returned. It prints the worst distance of the four trip points from the middle of their eyes as `residual_mv`, the figure of the row threshold_trim_residual.

## Circuit

The four slicers carry the instance names of the DQ slice: xsep and xsen on clk, xsop and xson on clkb. Their DACs run from `nbias_dac` of the bias block, which takes IREF (20 µA) through 1 MΩ. Each q is loaded by the dfe_sel input gates it drives (an nfet of 1.26 µm and a pfet of 2.52 µm) and 5 fF of wire. Each clock comes through two inverters with the wire.

A differential source stands for the CTLE output, with the CTLE's common mode and output resistance at each corner, taken from the CTLE operating point with the pad at VREF (schematic). Each input also carries 56 fF: the CTLE's drain, load and wire, and the inputs of the other two slicers.

| Corner | Common mode | Output resistance |
|---|---|---|
| typical | 1.203 V | 698 Ω |
| slow | 1.084 V | 818 Ω |
| fast | 1.319 V | 589 Ω |

Each slicer sees a conditioned eye with levels c + 40 mV and c − 40 mV, where c is +27 mV for the p slicers and −27 mV for the n slicers, the post-cursor the lane trains to. The p pair and the n pair have separate sources so that both searches run at once. In the lane all four slicers share the CTLE output, and the training sequencer searches the p slicers first and the n slicers after them.

## Driver

The driver (`benches/trim/trim_top.sv`, compiled by `make rtl` into `build/rtl/trim_top.vvp`) runs in d_cosim. It holds four instances of `threshold_search` with the sequencer's settings (−127 to +127, steps of 8) and makes the slicer clocks, the data and the codes from delays of its own. Its outputs reach the circuit one clock period late (see the note on d_cosim delays).

| Port | Direction | Use |
|---|---|---|
| rst_n | in | starts the searches when it rises |
| q_even_plus, q_even_minus, q_odd_plus, q_odd_minus | in | slicer decisions |
| clk, clkb | out | half-rate slicer clocks, 800 MHz, stopped low between probes |
| data | out | bit stream for both sources |
| thr_even_plus .. thr_odd_minus | out | codes, sign and magnitude, bit 7 first |
| measure | out | high while the codes are held for the ramp |
| done | out | every search finished in time |
| fail | out | a search found no passing code, or ended after the ramp start |

For each probe the driver applies the four searches' codes, stops the clocks for 40 ns while the DACs settle, then clocks one warm-up cycle and four counted cycles. A slicer passes when its four counted decisions, two on each level, all match the bits sent. The driver then gives the searches pass and pass_valid and one more clock edge. When all four searches are done it holds their codes, waits until 2200 ns, holds the data low and clocks 36 cycles while the deck ramps the input from c − 16 mV to c + 16 mV. The ramp moves 0.5 mV a cycle within 6 mV of the middle.

## Figures

The trip point of a slicer is the source level midway between its first decision 1 on the ramp and the cycle before. For each slicer the deck prints `code_<slicer>`, `trip_<slicer>_mv` and `residual_<slicer>_mv`, then `residual_mv`, the worst of the four. The run exits with an error and prints no residual when a search finds no passing code or ends late, when a code bit cannot be read, or when a trip point lies more than 16 mV from the middle.

Run it at one corner with ten mismatch samples, two at a time:

```
make rtl
signoff sim signoff/slice.toml trim --corner typical --samples 10 -j 2
```
