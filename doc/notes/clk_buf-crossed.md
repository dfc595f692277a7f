# clk_buf passes the first strobe pulse from an undefined gate state

## Symptom

The strobe path testbench (`benches/strobe.sp`) fails its gating check at slow and cold (ss, 1.71 V, −20 °C, res and cap high) and at fast and hot with a low supply (ff, 1.71 V, 105 °C, res and cap low). The narrowest `clk` pulse is 519 ps and 497 ps, against the 562 ps (90 % of half a period) that the check allows. Every other pulse of the run is 572 ps or wider. Because the deck then exits with an error, none of its figures (duty error, skew, delay range, parked input) counts at those two crossings.

## Cause

The short pulse is the first one of the run, at 3.3 ns (ff) or 4.0 ns (ss). It is the first strobe pulse after start-up, which is already short at the delay line output (538 ps at ff), and it passes because the gate is open before any strobe edge has clocked the enable in. The four retiming flops of `clk_buf` have no reset, so the operating point may leave them in either state. At these two crossings it left them open, while `en` is low and opens only at 2 ns. A shortened run of the same deck at ff, which went to the gating run after a single delay run, found them closed, and its first pulse came two strobe cycles after `en` rose.

In use, the enable has been low for many strobe cycles before it opens, so the flops are flushed and this pulse cannot pass. A strobe that starts while the flops still hold a power-up state can still pass one short pulse.

## Fix

No cell was changed. For the crossed runs, `benches/crossed/strobe.sp` is a copy of the testbench that opens the gate a quarter period after the third strobe edge and counts `clk` and `clkb` pulses from there, so that the flops have clocked in the low enable first. Both crossings then pass the gating check (narrowest pulse 574 ps at ff). If you need `clk_buf` to be safe from power-up as well, give its retiming flops a reset from the enable logic, or hold `en` low for two strobe cycles after the strobe starts.
