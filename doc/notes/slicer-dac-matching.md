# Slicer DAC unit matching

## Symptom

On the DAC with 0.24 µA units on fixed-current diodes, the trim bench missed 5 mV on one of ten mismatch samples at the typical corner (schematic, `signoff sim signoff/slice.toml trim --corner typical --samples 10 -j 2`). Sample 8 gave 5.875 mV on odd_minus at code −5, and the ten residuals ranged from 1.625 to 5.875 mV.

A copy of `benches/slicer_dac.sp` with mismatch on (run folder only, not kept in the project, typical, 24 seeds, one slicer a seed) shows the cause. Its static steps of ap − an ranged from −5.7 to 10.6 mV against 2.6 mV on average, and 14 of the 24 slicers were not monotonic. Replaying the search's rule (middle of the passing range, rounded down) on those static thresholds for eye middles between −60 and +60 mV put 2.3 % of the cases above 5 mV.

## Cause

Each code current is a sum of unit currents, so unit mismatch gives every bit its own weight. The source units were pfet_01v8_lvt of W = 0.42 µm and L = 1 µm, and the sink units nfet_01v8 of W = 0.42 µm and L = 0.5 µm. The low-Vt PMOS has about three times the threshold mismatch of the nfet_01v8 for the same area, and both units ran at gm/Id of 11 and 20 per volt, near weak inversion. One unit current therefore varied by about 18 % on the source side and 15 % on the sink side (one sigma, from the kit's Vt matching and the operating point at typical).

## Fix

The source units are now L = 2 µm and the sink units L = 1 µm, both W = 0.42 µm, with the diodes of the same size. The source diode has 112 units on 30 µA (six W = 1 µm, L = 1 µm units of the bias mirror), so each unit still carries about 0.27 µA, and the step and the range are unchanged. The source stays low-Vt because its gate then swings by only about 0.6 V from VDD after idle.

In the same static copy (typical, 16 seeds) the steps now range from −0.2 to 7.0 mV, and the replayed search puts 0.08 % of the cases above 5 mV and 0.3 % above 4 mV.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Residual before (mV) | 3.625 | 3.125 | 2.375 | 1.875 | 3.875 | 4.875 | 1.625 | 5.875 | 2.625 | 3.375 |
| Residual now (mV) | 4.375 | 1.375 | 2.125 | 1.875 | 2.625 | 2.875 | 3.875 | 2.875 | 1.375 | 2.875 |

Both rows come from the trim bench at typical with ten samples (schematic, same command as above). The worst sample is sample 1, where even_plus ended at code −9 and tripped at 22.6 mV, one and a half steps from the middle of its eye. Its neighbour codes lie about 2.8 mV away on either side, so most of that error is likely the search's rounding and edge resolution rather than a bit weight.

## Tried and not kept

| Change | Bias wake at typical (ns) | Kept |
|---|---|---|
| none (reference) | 22.8 | |
| source units pfet_01v8, W = 0.42 µm, L = 1 µm | 47.4 | no, the gate swings about 1.1 V after idle |
| source and sink units pfet_01v8 and nfet_01v8, L = 2 µm | 59.5 | no |
| sink units L = 1 µm only | 23.8 | no, the source units still dominate |
| source units low-Vt L = 2 µm, sink units L = 2 µm, source diode at 15, 30 or 40 µA | 44.1, 40.2, 41.0 | no, the sink gates, four times larger, charge from the same 21 µA |
| as kept, with the sink diode doubled to 42 µA | 29.6 | no, no faster than as kept |

All rows are `signoff sim signoff/slice.toml bias --corner typical` on netlists edited in the run folder.

## What is still open

The threshold wake after `en` is now 29.2 ns at typical, 33.5 ns at slow and 26.2 ns at fast (bias bench), so the slow corner misses the 30 ns budget where the fast corner missed it before. The larger source gates take longer to pull down after idle.

The mirror that feeds the sink diode (MPR and MPC, low-Vt L = 1 µm units) still mismatches the source diode by several percent. The difference between the source and sink currents flows through the two 100 kΩ legs and moves cm, by up to 200 mV at code ±127 in the static copy with mismatch. The threshold pair then sits at a different common mode from the input pair, which bends the top of the range but moves little near the codes that the trim uses. Larger units in that mirror would cut it, at some cost in wake.

The trim bench has not been run at slow or fast with ten samples on this DAC.
