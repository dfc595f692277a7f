# Slicer DAC range at the fast corner

## Symptom

Trained on block parameters fitted to transistor runs of the lane at the fast corner, with slicer offsets
drawn at 26.6 mV one sigma, the byte logic ended 5 to 9 of its 32 threshold searches at code +127. Those
slicers kept up to 29 mV of their offsets, and their residual registers read 127. The lane's conditioned
eyes at fast are 516 mV high with their middle 43 mV above VREF at the slicer, so an n slicer with zero
offset stops passing at +311 mV, and one at −72 mV needs a threshold near +383 mV. The DAC reached +322.5 mV
at fast.

The logic bench case `offset_trim_fast` shows the same on `model/params_fast.json` (the model's own fast
parameters, whose eye middle lies about 20 mV lower than the lane's). On the DAC as it was (commit b4056f2),
9 of 32 searches ended at +127 and the worst threshold lay 29.0 mV from the middle of its own eye (DQ2
odd_minus, offset −72 mV). The model's DAC table, with trip points measured at the anchor codes, ended at
337.4, 340.9 and 302.4 mV at typical, slow and fast (`python3 model/blocks.py --corner C` on the schematic
netlists of commit b4056f2).

## Cause

The DAC current was a copy of IREF, which does not move with the corner, so every threshold was IREF times
the slicers' res_high_po legs and followed the sheet resistance. The fast corner has low passives and the
highest VDDQ, so it had the smallest range where the eye is largest and sits highest above VREF. The range
was sized against the eye alone (note Slicer DAC range and wake), not against the eye's DC shift above VREF
and the offsets of the slicers' mismatch spread on top of it.

## Fix

The bias cell now makes the DAC current as VDD/2 over a res_high_po (RREF, L = 78 µm, about 37 kΩ). A
divider of two 100 kΩ res_high_po gives VDD/2, an NMOS-input OTA with a 10 µA tail forces it across RREF
through MPV, and MP1 copies MPV into the DAC diode. The threshold is then VDD/2 times the ratio of two
res_high_po, so it no longer follows the sheet resistance or its temperature, and it scales with VDD as the
POD swing does. The DAC diode is four W = 1 µm, L = 1 µm units, the geometry of the slicers' DAC tails: the
W = 4 µm diode it replaced lost 22 % of the mirror ratio with ss transistors at −20 °C.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Model DAC table at code +127, before (mV) | 337.4 | 340.9 | 302.4 |
| Model DAC table at code +127, now (mV) | 430.0 | 357.5 | 475.6 |
| Model DAC table, codes 0 to 32, now (mV a code) | 3.63 | 3.37 | 3.92 |
| Static ap − an at code +127, now (mV) | 428.0 | 398.1 | 461.4 |
| Threshold wake at codes ±11 and ±64, before (ns) | 42.9, 50.6 | 35.1, 43.1 | 42.3, 49.8 |
| Threshold wake at codes ±11 and ±64, now (ns) | 26.9, 31.1 | 35.5, 45.6 | 21.6, 23.0 |

The model rows and the wake rows come from `python3 model/blocks.py --corner C` on the schematic netlists of
commits b4056f2 and 02a21cb. The static row comes from the model's slicer DAC deck on the same netlists. The
model bench of the clean-clone CI run of 02a21cb, with the extracted CTLE, gives 436.0, 361.5 and 483.1 mV at
code ±127 and 30.7, 45.1 and 22.7 ns at ±64, where the CI run of fb067fe gave 51.4, 37.3 and 46.5 ns.

At the crossed corners the static sweep of `benches/slicer_dac.sp` (`make crossed`, runs recorded in the
crossed corners document) now spans 373.5 to 428.3 mV at code ±127, against 222.4 to 473.4 mV before, and
no static step exceeds 3.56 mV. The slicer design bench's step at 1.0 V common mode reaches 4.73 mV with ss
transistors at 1.71 V and −20 °C, where the largest before was 4.26 mV with ff transistors and high passives.

On `offset_trim_fast` every search now ends on failing codes at both ends, the worst threshold lies 3.22 mV
from the middle of its eye, and every residual register reads 1. The typical case `offset_trim` gives
2.85 mV.

The trim bench at typical (`signoff sim signoff/slice.toml trim --corner typical --samples 10`, schematic,
commit 02a21cb, equal in its clean-clone CI run) gives these residuals, against those of the clean-clone CI
run of commit fb067fe on the DAC as it was. The worst falls from 8.625 to 6.125 mV, and three samples stay
above 5 mV where two did.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Before (mV) | 2.375 | 8.625 | 7.375 | 2.875 | 2.625 | 4.375 | 2.875 | 3.375 | 3.375 | 3.625 |
| Now (mV) | 5.125 | 2.125 | 6.125 | 3.625 | 2.875 | 4.125 | 5.125 | 4.625 | 2.375 | 2.875 |

## Operating point and start-up

Two first drafts of the reference failed in simulation. With the divider in res_xhigh_po, the source
stepping that the fast corner's pulse and crosstalk decks need met singular matrices at nodes of the
reference (the model's block measurements stop on that warning). The same divider in res_high_po steps
cleanly at all three corners. With a 1 pF cap from the OTA output to VDD as the loop's dominant pole, the
5 µA tail slewed that node for about 300 ns after a 2 ns supply ramp, longer than the lane's run before its
first compared word. A 160 fF Miller cap from the OTA output to RREF's top, with the tail at 10 µA, settles
RREF's voltage to 1 % in 45, 51 and 34 ns after the ramp at typical, slow and fast, and a 2 µA kick into
that node comes back with under 1 mV of overshoot. A node set on the OTA output (0.5 V) inside the cell lets
Newton converge from zero at typical and slow.

## Tried and not kept

A reference that mixes VDD with a diode voltage (divider from VDD to an NMOS diode fed from IREF) cut the
ratio of the fast to the slow DAC step at small codes from 1.15 to 1.07 in the static sweep. It would raise
the slow corner's threshold at code +127 by only about 2.5 % for the same fast step, because the source
units compress there (below), so the plain VDD/2 reference was kept.

Raising the source and sink units to equal currents (sink mirror 23 units instead of 21) pulled the
threshold network's common mode 99 mV below the input's at code +127 at typical, against 8 mV as drawn.

## What is still open

At the slow corner the model's DAC table reaches 357.5 mV at code +127, although the static ap − an reaches
398.1 mV. At that code the source units' drains sit 0.26 V below VDD (1.71 V), so each unit delivers 9.5 %
less than its diode, the threshold network's common mode falls 46 mV below the input's, and the threshold
pair's lower overdrive takes another tenth off the trip point. On `offset_trim_fast`'s offsets with the slow
corner's model parameters, the two slicers at −72 mV ran to code +127. The same compression bends the top of
the range at every corner. Slicers whose passing range reaches into it get thresholds off their middles, by
up to 10.2 mV at typical and 22.6 mV at slow on those offsets. Whether the same bend explains the trim
bench's residual, whose search edges stay within about ±50 codes, has not been checked.

The thresholds at codes ±64 wake in 45.1 ns at slow in the CI run, against 37.3 ns before (43.1 and 45.6 ns
on the schematic CTLE). Their last percent is the threshold network's common mode returning from VDD through
the 100 kΩ legs, which a pv cap to VDD of 200 or 600 fF did not change.
