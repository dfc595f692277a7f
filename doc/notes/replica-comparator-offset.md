# Replica comparator offset

## Symptom

The architecture holds each replica comparator's random offset to 10 mV (1σ). The tuning loop results
(Open items) gave 16 mV over eight seeds for the first sizing, measured on a copy of the comparator in a
deck that was not kept. A design deck of the kind described below, on a copy of the comparator's netlist,
gave 7.2 mV over sixteen seeds at the typical corner with the same sizing (mean +4.7 mV, extremes −7.4 mV
and +18.5 mV). The two figures disagree, and the cause of the difference was not found.

## Cause

The latch nfets of the StrongARM were W=1 L=0.15 (0.15 µm² each), the smallest devices in the signal path
and in series with the input pair. Resizing them alone lowered the spread on the same sixteen seeds from
7.2 mV to 4.7 mV, so they carried most of it. The input pair (W=4 L=0.5, 2 µm²) was not changed.

## Fix

The latch nfets are now W=2 L=0.3 (0.6 µm² each), with the input pair, the reset devices, the buffers
into the NOR latch and the hysteresis fix of "Comparator hysteresis from the output latch" unchanged.
`benches/replica_offset.sp` ramps the input up and then down across the threshold at one decision every
10 ns (0.33 mV a decision), through the replica's resistance and node capacitance (6.3 kΩ, 715 fF) on
one side and the threshold tap's (15 kΩ, 659 fF) on the other. It prints the mean of the two trip points
against the tap as the offset, and their difference as hysteresis. The row replica_comparator_offset
of `signoff/slice.toml` holds the standard deviation over sixteen fixed seeds at the typical corner to
10 mV.

| Sizing | Run | Seeds | Mean | Standard deviation | Extremes |
|---|---|---|---|---|---|
| latch nfets W=1 L=0.15 | design deck on a netlist copy | 16 | +4.7 mV | 7.2 mV | −7.4, +18.5 mV |
| latch nfets W=2 L=0.3 | design deck on a netlist copy | 16 | +5.2 mV | 4.7 mV | −3.4, +14.6 mV |
| latch nfets W=2 L=0.3 | `signoff sim signoff/slice.toml replica_offset --corner typical --samples 16 -j 2` (out-offset) | 16 | +5.0 mV | 6.1 mV | −8.7, +13.3 mV |

The two runs of the resized comparator differ (4.7 mV and 6.1 mV) because the bench also holds an idle
replica, so the same seed draws different device offsets. Sixteen samples set the standard deviation only
to about ±20 %. The hysteresis stayed within ±0.03 mV in every sample. The row is met with the bench's 6.1 mV.

The mean of about +5 mV is systematic. The design deck without mismatch gives +4.6 mV with the first
sizing. The unequal source impedances, which take unequal kickback, are the likely cause. Both comparators
see the same impedances in the replica, so the tune bench includes this shift at every corner.
