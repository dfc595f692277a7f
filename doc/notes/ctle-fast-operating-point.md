# CTLE bench operating point at fast

## Symptom

At fast (ff, 1.89 V, −20 °C, res and cap low) each operating point of the CTLE bench took 9 to 20 minutes, so no fast run ended within its time. The bench run with `signoff sim signoff/slice.toml ctle --corner fast` (run folder `ctlefast/out-base`, schematic) had failed dynamic gmin stepping and was still in true gmin stepping of its first operating point when it was stopped after 15.7 minutes.

## What was run

Every figure below comes from copies of that run's fast deck, run with `ngspice -b` and solving the operating point only (run folder `ctlefast/exp`, schematic). No circuit was changed.

| Deck | What ngspice did | Iterations | Analysis time |
|---|---|---|---|
| one CTLE, no slicers | direct Newton failed, dynamic gmin stepping | 1053 | 0.05 s |
| one CTLE, `.nodeset` of 0 V on its node nbb only | direct Newton | 50 | 0.005 s |
| one copy with its pad at 0.72 V | dynamic and true gmin stepping failed, source stepping | 2220 | 0.19 s |
| the same copy with `.option gminsteps=0` | source stepping | 200 | 0.016 s |
| the 24 CTLEs, no slicers | dynamic and true gmin stepping failed, source stepping | not printed | 11.2 s |
| one lane, CTLE and four slicers | dynamic gmin stepping | 1035 | 2.9 s |
| eight lanes, no held copies | still in true gmin stepping after 10.7 minutes, stopped | | |
| whole bench with `.option klu` | still in true gmin stepping after 5.5 minutes, stopped | | |
| whole bench with `.option itl1=500` | still in direct Newton after 4.8 minutes, stopped | | |
| whole bench with `.option gminsteps=0` | source stepping | 222 | 108.7 s |
| the same without the 96 slicer `.nodeset` entries | source stepping | 232 | 12.2 s |

Each run of the whole bench that finished gave the same solution, with outp0 at 1.28784 V and 58.9 mA in the eight lanes.

## Cause

Three things add up. In a single CTLE, direct Newton from zero fails on the bias node nbb between the PMOS source mirror's MNB and its idle switch MEB. A `.nodeset` on that node alone lets it converge in 50 iterations. The copies held at 0.72 V have strongly unbalanced source nodes (sp at 0.13 V, sn at 0.35 V), and gmin stepping does not converge on them even for a single copy, so only source stepping solves them. Finally, the 32 slicers sit in evaluation with zero input, so both of their latches rest at the balanced point (op and on at 0.831 V, q and qn at 0.458 V in the one-lane deck), where the gain is high.

Dynamic gmin stepping solves the whole deck at once. It shrinks its step each time any copy fails, which with 24 CTLEs and 32 slicers happens again and again, and only then does ngspice fall back to true gmin stepping and to source stepping. Each iteration of the whole deck is also slow. With the slicer DAC nodesets the matrix load took 103 s of the 108.7 s (0.46 s an iteration), and without them it took 5.7 s. In the four-lane deck the load took 6.57 s with the nodesets and 2.12 s without them.

More iterations for direct Newton (itl1) and the KLU solver did not help.

## Fix

The bench now has `.option gminsteps=0`, so ngspice goes straight to source stepping when direct Newton fails. The circuit and the nodesets are unchanged. At typical and slow, direct Newton still converges and no stepping is used.

CTLE bench, schematic, `signoff sim signoff/slice.toml ctle` with the option (run folders `ctlefast/out-fix`, `out-fix-typ`, `out-fix-slow`). The fast run took about 4 minutes for both operating points.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| saturation margin, pads at VDDQ (mV) | 31.49 | 22.87 | 36.13 |
| saturation margin, pads at 0.72 V (mV) | 522.16 | 531.56 | 523.79 |
| output common mode (V) | 1.2201 | 1.1683 | 1.2878 |
| boost, lowest and highest preset (dB) | 0.593, 7.418 | 0.905, 6.671 | 0.435, 7.377 |
| DC gain, highest and lowest preset | 0.426, 0.868 | 0.485, 0.877 | 0.411, 0.855 |
| power_mw | 6.218 | 3.574 | 13.880 |

The typical and slow figures equal those of the CTLE input headroom note. The fast figures equal the ones it took from stopped runs.

## Open points

Without the slicer DAC nodesets the whole deck solved about nine times faster at fast with the same solution. They were kept because they guard against a false operating point of the threshold network, and the bench was not run without them at typical or slow.

The power figure rests on the balanced latches. In the one-lane deck a `.nodeset` that resolves each latch (op at VDD, on at 0 V) gave 2.13 mA for the lane against 7.36 mA with the latches balanced. With source stepping the same deck and nodeset returned the balanced point.
