# Model eye against the transistor lane

## Symptom

At the slow corner the model's eye at the slicer input was 536.0 mV against the transistor lane's 445.1 mV,
20.4 % too large (limit 20 %). At typical it was 9.1 % too large and at fast 10.5 %. The block parameters also
put the slow corner's ones level 135 to 146 mV below the end of the pulse record.

## Cause

The CTLE is not linear. Its dq input device leaves saturation as the pad nears VDDQ, so the gain is compressed
at the top of the swing and full at the bottom. A fall from a one starts later than a rise from a zero and
settles more slowly, because the pad's slow tail shows at the slicer input only while the pad is low. Zeros that
follow ones therefore sit higher than superposed copies of the rising pulse put them. On a PRBS7 run of the
pulse deck's receiver at slow (schematic netlists, preset 1, the same sampling instants as the model) the
transistors' eye was 453.4 mV and the superposed pulses gave 536.0 mV, with the zeros 55 mV too low on average
and the ones within 7 mV. A longer pulse record did not help: a 40 ns record moved the model's eye by 0.4 mV.

The ones level came from an operating point with the victim held high. At the slow corner ngspice settled that
operating point on a false solution with the pad at 1.435 V, while a transient held high for 80 ns ends at
1.708 V. The pulse record itself ended within 7 mV of the settled level.

## Fix

The pulse deck now holds the victim high for 24 ns and then drops it. The block parameters keep the falling
step plus the rising step for each preset (`fall_mv`), and the model adds it to every zero that follows a one,
at the zero's time from the start of its run of zeros. The ones level is read from the transient before the
fall, and `record_dc_error_mv` is now 1 to 5 mV at every corner.

On `model/pattern_check.py` runs at the codes trained on this version, the model's eye is within 1.1 % of the
transistors at slow, 2.4 % at typical and 0.8 % at fast at full speed, and 7.4 % and 0.3 % at half speed at slow
and fast. The same runs without the correction give 17.6 %, 9.4 %, 3.3 %, 26.3 % and 3.8 %. The table in the
model's README gives the eyes. The lane run at slow (`signoff sim ... lane --corner slow`) then gave 454.7 mV
against the model's 458.5 mV, 0.8 %, with 0 errors in 144 bits. The lane was not run again at typical and fast.
