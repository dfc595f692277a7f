# Run time of the trim bench

## Symptom

The first complete trim deck ran 8 min 48 s for one sample at the typical corner. The row needs ten samples at each of three corners, and a fault reruns them all.

## Cause

Each clock cycle of four slicers costs about one CPU second. ngspice takes about 90 time points a cycle while the latches regenerate, at nearly four Newton iterations each, and one iteration of the four slicers with their DACs costs about 2 ms. One slicer clocked for 1 µs alone takes 40 s. The search itself cannot be shortened: the threshold search probes 33 codes in its coarse scan and up to six more while it refines the two edges, and the DAC needs tens of nanoseconds at each new code (see the note on DAC settling).

## Fix

The bench spends its clock cycles only where a decision is counted.

- The driver stops both slicer clocks while the DAC settles for 40 ns after each code change. With no edges, ngspice steps at its 1 ns limit.
- Each probe gets one warm-up cycle and four counted decisions per slicer, two of each level.
- The p slicers and the n slicers have separate sources, each with its own eye middle, so the four searches run at the same time.
- The trip ramp takes 36 cycles: 2.5 mV a cycle out to ±16 mV and 0.5 mV a cycle within ±6 mV of the middle.

That is 231 clocked cycles. Looser tolerances were tried and rejected: reltol = 3e-3 with device bypass halved the time and agreed within 0.05 mV on nominal devices, but with mismatch it moved trip points by up to 11 mV. The bench needs reltol = 1e-4 instead (see the note on tolerances), which doubles the time of each cycle. Check any change of tolerance on mismatch samples, not on the nominal netlist.
