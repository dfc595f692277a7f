# CTLE wake with its bias line pulled low

## Symptom

With `nbias_ctle` pulled to vss in idle, the CTLE current came back to within 1% of its final value 52 ns after `en` rose at the typical corner, against a wake budget of 30 ns. The pull-down was an ideal switch, so a real device could only be slower.

## Cause

`nbias_ctle` carries the gates of the CTLE's two tails, each 21 fingers of the W=4 L=1 unit, about 1.3 pF in all. After idle only the 20 µA of MP0 charges them back to 0.78 V, which takes about 50 ns before the diode settles the last percent.

## Fix

The bias block keeps `nbias_ctle` charged through idle, and the CTLE's own idle switches, driven by the same `en`, open its tails. The tails then carry 2 to 7 nA in idle, and the CTLE current is back within 1% 15 to 18 ns after `en` rises. You find both figures in the bias bench as `idle_tail_ua` and `wake_ctle_ns`. If you reuse the bias block for a load without its own idle switch, gate that load's tails inside the load and keep its bias line charged in the same way.
