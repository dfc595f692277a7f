# Replica bank range

## Symptom

With 24 fixed MIM units and a 31-unit binary bank of 3 µm units, the tuning loop locked at code 2 at the slow
corner and at code 30 at the fast corner (see "Tuning loop results" as it stood before this change, and
"Replica bank end at the fast corner"). The plan keeps two spare codes at each end with the comparator
offset included, and the fast corner had only one before any offset.

## Cause

The replica time constant spreads further over the corners than the bank covered. A sweep of the time
constant over the codes on the schematic netlist (design runs outside the benches) shows it. At code 0 the
node holds the 24 fixed units and about 2.6 units more that the bank does not switch (comparator input, bypass
and switch junctions). The time constant per unit code then varies from 0.079 ns at fast to 0.158 ns at slow,
a ratio of 2.0, wider than the 1.87 of the kit's poly and MIM alone (0.71 to 1.33).
Over the codes the node spanned 26.6 to 57.6 units, a ratio of 2.2, while the locks needed 27.8 units
(slow, half mode) to 57.7 units (fast, full speed), a ratio of 2.1, so almost no code was spare.

## Fix

The units of the switched bank and of the fixed part are now 3.45 µm squares, 1.32 times the capacitance of
the old unit, and the fixed part is 16 units. The node now spans about 24 to 65 old units, a ratio of 2.7.
The legs' resistors are unchanged, so each corner locks at about the same capacitance as before, at a new
code. The CTLE's bank takes the same code and has the same rule (16 fixed units and a binary bank of 3.45 µm
units), so the CTLE gets the same capacitance, and the same time constant ratio, at the new lock code as it
had at the old one. The switches of both banks are unchanged.

The tune bench (`signoff sim signoff/slice.toml tune`, counter in d_cosim, schematic netlist) locks as
follows.

| Corner | Code | RC at 100 MHz | Code, half mode | RC at 50 MHz, half mode | Run |
|---|---|---|---|---|---|
| typical | 13 | 4.636 ns | 12 | 9.139 ns | out-typ |
| slow | 5 | 4.727 ns | 4 | 9.091 ns | out-sf |
| fast | 24 | 4.426 ns | 23 | 9.020 ns | out-sf |
| slow, thresholds raised 34.0 mV | 3 | 4.313 ns | 2 | 8.239 ns | out-slow-offset |
| fast, thresholds lowered 24.6 mV | 27 | 4.740 ns | 26 | 9.688 ns | out-fast-offset |

The last two rows come from `--at comparator_offset=0.03` at slow and `--at comparator_offset=-0.03` at fast.
The bench drives a current into the threshold tap that moves both comparator thresholds by 30 mV at the tap's
typical resistance, three times the 10 mV budget and more than three times the measured 6.1 mV ("Replica
comparator offset"), in the direction that presses each corner's nearer end. The tap's resistance follows
the corner, so the thresholds moved by 34.0 mV at slow and 24.6 mV at fast (the bench's threshold_shift_mv).
The lowest code is then 2 (half mode at slow) and the highest 27 (full speed at fast), so two codes stay spare
at the bottom and four at the top. Both comparators moved together here, while in the loop their offsets are
independent and the banks take the mean of the two locks, so this case is harsher than the budget asks.
These two runs check the range only. The RC figures of such a shifted threshold are not judged, and the half
mode RC at slow (8.239 ns) falls below the replica_rc_half_speed limit.

The CTLE bench (`signoff sim signoff/slice.toml ctle --corner typical,slow,fast -j 2`, out-ctle) picks the
new lock codes 13, 5 and 24. The lowest preset's boost is 0.52, 0.79 and 0.38 dB and the highest preset's
7.33, 7.27 and 7.22 dB at typical, slow and fast, so ctle_boost_lowest and ctle_boost_highest hold. The same
bench on the previous bank at fast (code 27, out-ctle-old) gave 0.35 and 7.17 dB, and the DC gains are the
same in both runs (0.400 to 0.845 at fast).
