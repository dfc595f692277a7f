# CTLE at the crossed corners

## Symptom

At fast and hot with a low supply (ff, 1.71 V, 105 °C, res and cap low) the highest preset has a DC gain of 0.396, just below the 0.4 of the block budget, while its boost (6.98 dB) and the lowest preset's boost (0.69 dB) hold. The input pair's saturation check (`benches/crossed/ctle_saturation.sp`, pad swept from 0.72 V to VDDQ at all eight presets and at both end presets in half mode) fails at five of the six crossings that were run. The pad-side device of the lowest preset leaves saturation from 1.53 to 1.75 V at the pad, and its least margin runs from −23 mV (ss, res and cap low, 105 °C) to −138 mV (ff, res and cap high, 1.71 V, 105 °C). Only ss with res and cap low at 1.89 V and −20 °C keeps it in saturation, with 17 mV to spare.

## Cause

Both misses most likely have one cause. With dq near VDDQ the source of the pad-side device follows its gate, so its drain-source voltage shrinks to 0.04 to 0.15 V at VDDQ against a saturation voltage of 0.12 to 0.19 V. Low thresholds (ff, hot) raise the source further, and high res_high_po (the load legs) lowers the drain, so ff with res high at 105 °C is the worst case. The output resistance of a device near the edge of saturation also takes part of the DC gain, which would explain why the lowest gain comes at ff and hot rather than at ss. The lowest preset, whose degeneration is smallest, is the worst for saturation at every crossing, because it carries the most signal current into the pad-side device, and the highest preset is the worst for DC gain.

## Fix

The input pair, the fixed degeneration, the loads and the tail idle switches were changed for headroom (note "CTLE input headroom"). PMOS sources now carry most of the tail current, so the loads set the common mode and drop little with high passives. Run again on the changed CTLE, the lowest DC gain at the four crossings of the `crossed` target is 0.416 at `fast_hot_low`, and the saturation check passes at four of the six crossings. With ff transistors and high passives it still misses, by 28.5 mV at 1.71 V and 105 °C and by 16.3 mV at 1.89 V and −20 °C, and the pad-side device leaves saturation only from 1.68 V and 1.87 V at the pad. The crossed corners document lists every run.
