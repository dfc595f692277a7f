# Strobe path testbench stops with "timestep too small"

## Symptom

With `pad_esd` and `term` on both strobe pads, transients of the strobe path testbench stopped with "timestep too small" at arbitrary times (1.2 ns, 8.3 ns, 9.5 ns, 10.5 ns), often while the circuit was quiet. A stopped transient still left enough edges for some delay measurements, so a few figures looked valid while the gating and parking checks read data from the wrong run.

## Cause

The runs complete when the `pad_esd` instances are replaced by 200 fF, with everything else unchanged, and they fail with them in. The kit's ESD diode models print "IKR too small - model effect disabled" at load. Limiting the time step to 10 ps, switching to Gear integration, a larger `gmin`, `rshunt` and 1 kohm in series with the control sources each moved the failure in time but did not remove it.

## Fix

The testbench first loaded each strobe pad with a 200 fF capacitor while `pad_esd` still used the kit's ESD diodes, and limited the time step to 10 ps. Every transient checks its own end time and counts a failure when it stopped early, so a stopped run cannot pass a measurement. Since `pad_esd` moved to MOS clamps, the strobe pads carry `pad_esd` and `term` again, and the whole bench completes at typical and slow (see strobe-pads.md).
