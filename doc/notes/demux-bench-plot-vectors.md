# demux bench lost its vectors in the half-speed run

## Symptom

The demux bench printed its full-speed figures and then stopped with `vector speed is not available` and `RHS "delay/period" invalid`. signoff counted the errors and gave no value for any row.

## Cause

The half-speed check runs a second `tran` after `alterparam period=2.5n` and `reset`. Each analysis makes a new plot the current one, and the vectors that `let` made belong to the plot that was current at the time, so the loop counter and the strobe period of the first run were no longer visible.

## Fix

Values that must outlive the first run (the error count, the half level) are kept in shell variables with `set`, and the loop counter is set again right after the second `tran`. Print every figure of a run before you start the next analysis.
