# Pad clamps instead of junction diodes

## Symptom

The whole lane stopped with "timestep too small" in the first nanoseconds, at a different node on every run (a driver's predriver, a slicer, the replica). With the supplies ramped from zero the time step collapsed near 1.3 ns, and every node jumped by tens of millivolts in 1e-21 s. Each cell ran on its own, and the lane ran once `pad_esd` was replaced by a plain capacitor.

## Cause

The kit's `diode_pw2nd_05v5` and `diode_pd2nw_05v5` models at the pads, together with the termination's wide PMOS and the channel, leave the transient badly conditioned, so the solution at one step is no longer physical. A smaller step limit or a tighter `reltol` did not cure it.

## Fix

`pad_esd` now uses a grounded-gate `nfet_01v8` to VSS and a gate-tied `pfet_01v8` to VDDQ, each with L=0.5, whose drain junctions are the ESD diodes. The lane then runs through the ramp, and so does the strobe path design bench with both strobe pads on `pad_esd`. The clamps' widths and the cell's capacitance are in the note "Pad capacitance short of its budget".
