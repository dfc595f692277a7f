# logic capture edge kept after the delay was set

## Symptom

With the strobe delay table stretched three times, the threshold search failed on most DQs although the delay
search had found a wide window.

## Cause

The delay search decides the capture edge again at every probe, but setting the delay to the middle of
the window after the last probe moved the loads back across the edge without a new decision. Every
threshold probe then captured words as they changed.

## Fix

The sequencer marks every change of the delay, and the first probe after one has the edge decided again.
The bench case `delay_sweep` covers it.
