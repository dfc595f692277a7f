# Slicer DAC range and wake

## Symptom

The first DAC reached ±268 mV at typical and ±175.6 mV (static ap − an) with ss transistors, low passives, 1.71 V and −20 °C. The conditioned eye at the slicer input reaches 250 to 300 mV, so the threshold search ended at a DAC end instead of a failing code (note "logic thresholds that do not move"). Its thresholds also took 140 to 184 ns to settle after idle (note "Slicer DAC wake after idle").

The redrawn DAC, with source and sink arrays on diodes of fixed current, went too far the other way. On the slicer design bench at typical it gave ±418.9 mV at codes ±127 and 3.30 mV a code, and its static step reached 4.33 mV on average with ff transistors, high passives, 1.71 V and 105 °C (`benches/slicer_dac.sp` run with ngspice through the corner header), over the 4 mV budget.

## Cause

The threshold is the sum of the source and sink currents times the 5.3 kΩ res_high_po legs. With 15 µA on 47 source units and 21 µA on 74 sink units, each unit carried about 0.29 µA, which is about 20 % more than the range needs. The spread of the product over the corners is about 2.1 to 1, from 1.75 mV a code at ss with low passives and −20 °C to 3.73 mV with ff, high passives and 105 °C (static, as drawn now), so the range budget at the low end and the step budget at the high end leave only a narrow window for the unit current.

## Fix

The source diode has 56 units and the sink diode 88 units, so each unit carries about 0.24 µA. The diode currents, and with them the wake of the array gates, are unchanged. The design bench's threshold search now runs within 250 mV of code × 2.8 mV. The typical, slow and fast runs below searched within 200 mV, which none of their thresholds reached.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Threshold at code +127 (mV) | 353.7 | 396.2 | 322.5 |
| Step, average over ±127 (mV) | 2.79 | 3.12 | 2.54 |
| Clock to output, worst (ps) | 218.8 | 283.6 | 165.7 |
| Threshold wake after `en`, codes ±11 (ns) | 19.1 | 23.4 | 31.0 |

The first three rows come from `benches/slicer.sp` run with ngspice through the corner header that `signoff sim` writes, and the last from `signoff sim signoff/slice.toml bias`. The crossed corners are in the crossed corners document, Results.

## What is still open

The thresholds at codes ±11 settle in 31.0 ns at the fast corner and 30.7 ns with ss transistors, low passives, 1.71 V and −20 °C, just over the 30 ns bias wake budget. Small and large codes settle more slowly than ±11. In a copy of the bias bench with the four slicers at codes ±1 and ±127 (run folder only, not kept in the project), codes ±1 took 88.2 ns and codes ±127 took 62.8 ns at typical. The cause is the common mode of the threshold network. In idle the CTLE outputs rise to VDD, and after the wake cm returns through the two 100 kΩ legs with a time constant near 27 ns. While it moves, the source node s and the sink node kk, each with the drains of 127 switch fingers, follow it, and their charge flows into ap and an. At code ±1 that charge current is as large as the code current, and it cancels between the two sides only to about 7 %. Removing the 200 fF on cm sped the return of cm but made codes ±11 settle later (30.9 ns against 19.0 ns at typical), so it was not kept. A cascode between each array and the sign switches, or CTLE outputs held near their common mode in idle, would take the moving nodes out of the current path.

With ff transistors, high passives, 1.71 V and 105 °C the average step is 3.80 mV, but the step from code 0 to ±1 is 4.45 mV and the step at 1.0 V common mode is 4.57 mV, so single steps there exceed the 4 mV that the trim residual assumes. The clock to output at slow and cold is unchanged at 326.1 ps. On the trim bench this DAC missed the 5 mV residual on one of ten typical samples, and its units have since been lengthened (note "Slicer DAC unit matching"), which also changed the wake.
