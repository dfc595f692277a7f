# Idle exit held up by the slicer thresholds

## Symptom

On the byte model at the typical corner the first error-free byte word after an idle exit reached `rx_word`
200 ns after the command, against the specification's 150 ns, at every strobe to word clock phase. Half speed
took 240 ns.

## Cause

The model treats the slicer input as invalid until `bias.wake_ns` after `bias_en` rises, and the block
parameters give 163 ns, set by the slicer thresholds at the lane's codes (see the note "Slicer DAC wake after
idle"). The logic's own part is small: the bias comes back one word clock after the command, the clocks three
word clocks later, and words are valid four word clocks after that, 80 ns at full speed. The words in between
are garbage until the thresholds have settled, and the first complete word is registered about 27 ns after that.

## Fix

Shorten the threshold wake, for example by leaving the slicer DACs on in idle as that note describes, and
the idle exit falls to the logic's 80 ns. Raising the settle count does not help, because it only delays the
clocks behind a wake the model already waits for.
