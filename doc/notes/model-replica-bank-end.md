# Replica bank end at the fast corner

## Symptom

The block parameter script measures the replica time constant over the bank codes on the schematic netlist.
At the fast corner the time constant runs from 2.13 ns at code 0 to 4.57 ns at code 31, so it crosses the
4.55 ns target at code 30.8, and the loop tunes to the last code. In half mode the crossing is at code 28.0.
The plan keeps two codes spare at each end with the comparator offset included, and here none is left at
full speed. At the slow corner the crossing is at code 2.3 (2.0 in half mode), just two codes from the bottom.

## Cause

The time constant spreads further over the corners than the bank's 0.66 to 1.52 of nominal C covers. The
tuning loop results (Open items) name two likely causes that have not been separated by simulation: part of
each leg is transistor on-resistance, and part of the node capacitance is not switched by the bank. A
comparator offset that asks for more capacitance at the fast corner then presses the top of the bank, and the
loop flags a calibration failure instead of locking.

## Fix

Widen the bank so that the fast and slow crossings both sit two codes or more from the ends, either with more
units in the bank or with a smaller fixed part, then run `python3 model/blocks.py --corner fast` and `--corner
slow` and check `replica.target_code` and `replica.target_code_half` in the files they write.

The bank now has 16 fixed units and 31 switched units of 3.45 µm ("Replica bank range"). A sweep of the
time constant over the codes on the schematic netlist, made with the same charging measurement outside this
script, crosses the target at code 4.35 (4.06 in half mode) at slow and at code 25.5 (23.4) at fast. The
script itself was run again only at typical (`python3 model/blocks.py --corner typical --out
model/params_typical.json`, two jobs, about two minutes), where it puts the crossing at code 12.64 and 11.99 in
half mode. It has not been run again at slow and fast.
