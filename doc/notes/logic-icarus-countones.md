# logic alignment blind to a wrapped pattern

## Symptom

In Icarus the alignment step never slipped or swapped a DQ whose word was 0xF807, the pattern with its
run of ones wrapped from bit 15 to bit 0, and training ended in failure code 7.

## Cause

Icarus 13 miscounts `$countones` of an indexed part select (`rx_word[dq*16 +: 16]`) inside a loop of an
`always_comb`, and of a function called on one, so the word did not count as a rotation of 0x00FF.

## Fix

The alignment copies each DQ's word into an array element first and counts that. If you add a bit count
over a slice of a bus, copy the slice out the same way and check it in Icarus with a wrapped value.
