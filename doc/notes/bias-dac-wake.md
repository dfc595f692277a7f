# Slicer DAC wake after idle

## Symptom

With `nbias_dac` pulled to vss in idle, the bias line and the DAC tails on it are back within 5 ns of the wake edge, but the slicer thresholds reach 1% of their final value only 140 ns (fast), 163 ns (typical) and 184 ns (slow) after `en` rises, at the lane's threshold codes of ±11. At codes of ±1 the thresholds take 812 ns at typical. The bias block's wake budget is 30 ns.

## Cause

The slicer's DAC copies its 5 µA tail through two diode-connected mirrors before the code reaches the threshold legs. With the tail off, both mirror gates discharge. The diode of the binary units (`db`, about 0.75 pF of gates) is charged again by only 5 µA and settles in about 65 ns. The diode of the code current (`pd`, about 0.55 pF of L=2 gates) is charged by the code current itself, 1.1 µA at code 11 and 0.1 µA at code 1, and settles in about 150 ns at code 11. The bias block cannot shorten either, because both currents are set inside the slicer.

## Fix

No fix in the bias block meets 30 ns while the DAC is gated at `nbias_dac`. You have two ways out, both outside the bias block. Either the slicer gets its own idle switches, which cut the DAC currents while the mirror gates hold their charge (their leakage then limits how long an idle may last), or the DAC stays on in idle. With the DAC left on and only the CTLE gated, the slice wakes in 15 to 18 ns at every corner, and the four DACs draw 45 to 48 µA in idle at the lane's codes, less than the 82 µA that the bias block itself draws through idle. Until then the bias bench prints the threshold settling in `wake_threshold_ns` and counts it in `wake_ns`, so that the idle-exit count taken from the bench covers the thresholds.

The slicer's DAC has since been redrawn so that each array hangs on a diode of fixed current (note "Slicer DAC range and wake"). The bias block is unchanged. With the DAC units lengthened for matching (note "Slicer DAC unit matching"), the thresholds at ±11 settle in 29.2, 33.5 and 26.2 ns at typical, slow and fast on the bias bench.
