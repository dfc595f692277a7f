# Pad capacitance over the crossed corners

## Symptom

The pad cell is sized to 200 fF at 1.26 V and the typical corner. At the crossed corners the pad design bench (`benches/pad_esd.sp`) reads 216.2 fF at slow and cold (ss, 1.71 V, −20 °C, res and cap high), 205.1 fF with ss transistors and res and cap low at 1.71 V and 105 °C, and 201.4 fF with ff transistors and res and cap high at 1.71 V and 105 °C. It stays below 200 fF at the other three crossings (187.6 to 198.5 fF).

## Cause

The pad plate is a MIM capacitor and follows the kit's capacitance corner, and the two clamp drain junctions grow with temperature and with a lower VDDQ, which leaves less reverse bias on the clamp to VDDQ. A cell that meets 200 fF exactly at typical therefore exceeds it wherever the capacitance corner is high or the die is hot.

## Fix

None was made. The channel loss, which carries the pad, stays between 5.045 and 5.048 dB at every crossing against the specification's 4.5 to 6 dB, so the extra capacitance costs nothing that a row holds. If the 200 fF is meant to hold at every corner, narrow both clamps by about 10 % (186 µm to 168 µm), which takes the worst crossing to about 200 fF and typical to about 185 fF (an estimate from the clamp share of the cell, not simulated).
