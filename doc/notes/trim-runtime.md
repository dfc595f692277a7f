# Run time of the trim bench

## Symptom

The first complete trim deck was recorded at 8 min 48 s for one sample at the typical corner. The row needs ten samples at each of three corners, and a fault reruns them all. Before the bench entered the configuration, the deck as it stood, with reltol = 1e-4 set as the note on tolerances asks, took 7 min 15 s of CPU for typical mismatch samples 1 and 2 together, 3.6 min a sample (`signoff sim ... trim --corner typical --samples 2 -j 2`, on a machine shared with other jobs).

## Cause

Clocked cycles cost most. In a profile of that deck (typical sample 1, one ngspice run), a probe of five clocked cycles and 40 ns with the clocks stopped took about 5 s of CPU, of which the 40 ns took about 0.25 s.

ngspice also lowers trtol from 7 to 1 whenever XSPICE devices are present, and prints "Reducing trtol to 1 for xspice 'A' devices". That is why raising trtol changed nothing. `option xtrtol=7` restores 7.

## Fix

The driver spends its clock cycles only where a decision is needed.

- The clocks stop wherever nothing is decided: while a code settles, between the two windows of a probe, and between the steps of the trip search.
- A probe on which every busy search has failed in its first window skips the second. On typical samples 1 and 2, 26 of the 39 probes ended after one window.
- The trip comes from seven halvings of ±16 mV, two cycles each, instead of a ramp of 36 cycles.
- The deck stops the transient as soon as the driver raises `complete`.

The probes now judge the window of decisions that the training sequencer judges (see the note on the probe window), which adds a second window of three cycles to every probe that some search passes, and the codes are held for 1 µs before the trip search. The net run time is 7 min 9 s of CPU for typical samples 1 and 2 together, 3.6 min a sample, so the aim of 3 min a sample is not met. Later runs on the same shared machine took 38 min 30 s for ten typical samples, 6 min 36 s for two slow samples and 7 min 37 s for two fast samples.

## Tried and not kept

| Change | CPU for typical samples 1 and 2 | Effect on the figures | Kept |
|---|---|---|---|
| none (bench as committed) | 7 min 9 s | reference | yes |
| longest step 2.5 ns, d_cosim delay of two periods | 7 min 3 s | one trip 0.25 mV apart, codes equal | no, too little gained |
| `xtrtol=7` | 4 min 48 s | 2 of 8 codes one step apart (an edge probe decided the other way), one trip at an unchanged code 0.25 mV apart | no, the reference below agrees with the bench as committed instead |
| `xtrtol=0.5`, meant as a tighter reference | none | the transient stopped at 10 ps on "timestep too small" | no |
| reltol = 3e-5, as a tighter reference | 8 min 22 s | all 8 codes and all 8 trips equal to the bench as committed | reference only |
| no warm-up cycle before a decision | not timed | trips up to 0.75 mV from those with a warm-up cycle, which agree with the ramp | no |

`xtrtol=7` would bring a sample to about 2.4 min, but it moves the figures where the tighter reltol does not, so it loosens the measurement.
