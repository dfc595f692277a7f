# logic thresholds that do not move

## Symptom

On the byte model with block parameters measured on the schematics at the typical corner, training
passed, but 30 of the 32 thresholds came out at 0 and every residual read 127 (unknown), so no slicer
offset was taken up.

## Cause

In those parameters the slicer input swings about ±420 mV at preset 0, the preset that training chose,
and the slicer DAC spans ±247 mV. The conditioned eye covers nearly the whole DAC range, so each passing
run reaches at least one end of the range, mostly both, and its middle lands at or near code 0. The
search has no failing code beyond that end to place the middle against.

## Fix

None in the logic: the search can place a threshold only between two failing codes. You need a DAC range
that reaches past the eye's edges at the slicer, or a smaller swing there, before the residual of the
specification's trim row can be met. Until then the residual register reads 127, which marks the
threshold as not trimmed.
