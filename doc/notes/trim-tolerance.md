# Trip points need reltol 1e-4

## Symptom

With ngspice's default tolerances, the trim bench reported residuals up to 8.6 mV on mismatch samples at the fast corner. The same slicer at the same code, with the same ap − an to 0.01 mV, tripped at −32.8 mV in a short run and at −35.6 mV at the end of the full search (fast sample 7, odd_minus, code −6).

## Cause

A slicer's threshold is the few millivolts between ap and an, two nodes near 1.2 V that the clock kicks at every edge. ngspice accepts a Newton solution when each node voltage has settled to reltol × |V| + vntol, which is 1.2 mV at the default reltol of 1e-3. That error differs from step to step and from run to run, so the effective threshold wanders by several millivolts. Raising trtol changes nothing, because ngspice sets trtol to 1 whenever XSPICE devices are present (see the note on run time).

## Fix

The trim deck sets `option klu reltol=1e-4`. Until the bench entered the configuration, the committed deck still ran at the default. For the case above, reltol of 3e-4, 2e-4, 1e-4 and 3e-5 all give −29.26 mV within 0.01 mV, whether the code was held for 300 ns or for 2.2 µs before the ramp. The run takes about twice as long. Check any deck that measures a slicer threshold to a millivolt or better at reltol 1e-4 before you trust it.
