# Slicer at the crossed corners

## Symptom

At slow and cold (ss, 1.71 V, −20 °C, res and cap high) the slicer design bench (`benches/slicer.sp`) gives 325 ps from clock to output at 10 mV, against the 300 ps budget, where the locked slow corner (ss, 1.71 V, 105 °C) gives 284 ps. The same 325 ps comes with res and cap low at 1.71 V and −20 °C, and there the threshold at codes ±127 also falls below the bench's search window (code × 2.4 mV − 100 mV, so 204.8 mV), so the bench stops with "threshold out of the search range". The static DAC sweep (`benches/slicer_dac.sp`) at that crossing gives ±175.6 mV at codes ±127, against a budget of ±200 mV.

## Cause

At 1.71 V the ss devices are slower cold than hot, because the threshold rise outweighs the mobility gain, so slow and cold is the slowest corner of the latch and not the locked slow corner. The rising output also takes one stage more than the falling one (on, sn, sb, q against on, sn, qn) and comes 57 ps later. Widening the output stages alone does not close the gap. In copies of the netlist run at slow and cold, the sb and rb pull-downs at 1.5 µm gave 306 ps, the sn and rn pull-ups at 3 µm as well gave 308 ps, and the q and qn pull-ups at 4.5 µm on top gave 301 ps, because the falling output, with the fewest stages, is already at 268 to 283 ps.

The threshold is 2·I·R, with R the res_high_po legs and I the code current mirrored from nbias. R is 25 % lower at res low, and I is about 18 % lower at ss and −20 °C than at ss and 105 °C, so the two lows meet at this crossing. The static step of the netlist as drawn runs from 1.33 mV (ss, res low, −20 °C) to 3.65 mV (ff, res high, 1.71 V, 105 °C). That spread is wider than the window between the range budget (1.575 mV a code on average) and the step budget (4 mV), so scaling the code current cannot meet both. A copy with the nbias mirror at W = 1.15 µm gave ±210 mV at the low crossing, but its largest step rose to 4.12 mV at the high one.

## Fix

None was made, because neither fix is a one-line sizing change. The latch needs a faster core at slow and cold, for example a wider clock tail or a stronger cross-coupled pair, before the output stages are balanced. The DAC needs a code current that follows 1/R of res_high_po, so that I·R keeps only the transistor spread. Rerun `slicer` and `slicer_dac` of the crossed configuration at slow_cold, slow_fets_fast_passives_cold and fast_fets_slow_passives_hot_low after either change.

The DAC was later redrawn with source and sink arrays on diodes of fixed current (note "Slicer DAC range and wake"). Its range at `slow_fets_fast_passives_cold` is now 233.7 mV on the design bench, and its average step at `fast_fets_slow_passives_hot_low` is 3.80 mV. The latch is unchanged. In netlist copies at `slow_cold`, neither a wider clock tail (W = 12 µm, 333.9 ps) nor a stronger cross-coupled pair (latch NMOS W = 3 µm, 324.3 ps) brought the clock to output near 300 ps.
