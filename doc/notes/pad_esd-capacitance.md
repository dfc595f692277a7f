# Pad capacitance short of its budget

## Symptom

The pad cell presented 145 fF at 1.26 V and 800 MHz at the typical corner, while the channel in the specification counts 200 fF of pad and ESD at the controller end. The channel loss and the lane's eye were measured with a lighter pad than the one specified.

## Cause

The two clamps were 120 µm wide each, about 100 fF together, and the pad plate was estimated at 45 fF. Nothing took up the remaining 55 fF of the budget.

## Fix

You spend the budget on clamp width, not on metal. The pad plate is fixed by the pad's size, and metal added to it would load the channel without protecting anything, whereas every micrometre of clamp adds ESD current capacity. Both clamps are now 186 µm wide in 24 fingers with L = 0.5 µm, the width at which the cell comes to 200 fF. A 2 kV HBM zap (1.33 A peak) is then carried at 7.2 mA per µm by whichever drain junction it biases forward, M1 for a negative zap and M2 for a positive one. The rail clamp between VDDQ and VSS belongs to the pad ring and is not in this cell. No ESD simulation stands behind the width, because the kit's MOS models have no snapback or high-current behaviour.

The pad plate (60 × 60 µm of met5 over field with its strap, about 45 fF) is drawn as a kit MIM capacitor of 4.6 × 4.6 µm, so that it follows the kit's capacitance corner as the real plate would. Replace it by the extracted pad once the pad is drawn.

## Results

The pad design bench (`benches/pad_esd.sp`) holds the pad at a DC level through a 1 V ac source and prints the capacitance at 800 MHz. Run it with `ngspice -b benches/pad_esd.sp HEADER build/cells/pad_esd.spice`, where HEADER holds the corner's model includes and the `vdd` and `vddq` parameters, as `signoff` writes them at the top of each run deck. The figures below are from the schematic.

| Corner | 0.79 V | 1.26 V | VDDQ |
|---|---|---|---|
| typical (tt, 1.8 V, 27 °C) | 199.7 fF | 200.0 fF | 209.7 fF |
| slow (ss, 1.71 V, 105 °C, res and cap high) | 218.4 fF | 218.8 fF | 225.2 fF |
| fast (ff, 1.89 V, −20 °C, res and cap low) | 181.5 fF | 181.9 fF | 192.6 fF |

At 1.26 V and typical, M1 gives 92 fF, M2 63 fF (its junction sees only 0.54 V of reverse bias) and the plate 45 fF. With the cell at 200 fF the channel loses 5.05 dB at 800 MHz at every corner (`signoff sim signoff/slice.toml channel`), against 5.04 dB at 145 fF.
