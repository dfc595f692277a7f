# Slicer DAC settling at small codes

## Symptom

A transient of one slicer at the typical corner (schematic, clock running, code stepped every 150 ns) showed that the threshold reaches a new code within a few nanoseconds only at large codes. Near zero it takes far longer.

| Step | After 10 ns | After 50 ns | After 150 ns | Final |
|---|---|---|---|---|
| code −15 to −7 | −27.5 mV | −16.5 mV | −15.7 mV | −15.7 mV |
| code −7 to +1 | 0.95 mV | 1.2 mV | 2.3 mV | 2.5 mV |
| code +1 to −3 | −0.17 mV | −0.78 mV | −6.0 mV | −7.3 mV |
| code −3 to −5 | −8.1 mV | −10.8 mV | −11.3 mV | −11.8 mV |

## Cause

The code current is 0.1 µA per unit, so a small code runs the DAC's pfet_01v8_lvt diode (W = 8 µm, L = 2 µm) and its mirrors in weak inversion at a few hundred nanoamperes. Their gate capacitance then charges with a time constant of 50 to 100 ns. A change of sign is slowest, because the new side starts from no current at all. The 100 fF on ap and an only set the fast part (about 1 ns).

## What to do

The search sets each probe's code and counts errors a fixed time later. Near the edges of a passing range that lie close to code zero (the lower edge of the p slicers and the upper edge of the n slicers), a probe can then be judged on a threshold one or two millivolts short of its code. The training sequencer judges decisions from about 67 ns to about 236 ns after each code change (see the note on the probe window), and the trim bench judges each probe at both ends of that window, so its residual includes this error. If you need the residual lower, let the sequencer wait longer after a change of sign, or give the DAC diode a standing current so that it never runs at a few units.
