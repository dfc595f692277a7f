# Time reversal in d_cosim with Icarus delays

## Symptom

The first trim run printed about 300 lines of `Error: time reversal (...) in Icarus Shim VPI!`, each after `XSPICE time is behind vtime`, and the sign-off command voided the run.

## Cause

The trim driver makes the slicer clocks and the data from delays inside the Verilog, so Icarus has events of its own between the inputs. When such an event falls inside a time step, d_cosim cuts the step back to just after the event. If ngspice then shortens that step again, because the slicers are regenerating, it lands before the time Icarus has already reached, and Icarus cannot go back. d_cosim does not support abandoning a step, so the outputs come out a few picoseconds off and the shim reports an error.

## Fix

Set the d_cosim `delay` to at least the longest time step of the transient. d_cosim then never cuts a step and instead schedules each output exactly `delay` after the Icarus event. The trim deck runs `tran 1n`, so the longest step is 1 ns, and the delay is one clock period, 1.25 ns. Every output of the driver (clocks, data, codes, status) then comes one period late, and the driver reads each slicer decision one cycle later than it would without the delay. If you change the time step or the delay, keep the delay at or above the longest step.
