# Strobe path bench on the pad cell

## Symptom

The strobe path design bench (`benches/strobe.sp`) loaded DQS and DQS# with 200 fF capacitors instead of `pad_esd`, and its final form had been run only in pieces. Its figures therefore came from pads that the chip does not have.

## Cause

The kit's junction-diode models in the first `pad_esd` stopped its transients with "timestep too small", so the pads were replaced by their capacitance budget. The cell has since moved to MOS clamps, and the bench was never put back.

## Fix

Both strobe pads now carry `pad_esd` and `term`, as in the strobe path level (`spice/strobe_path.sp`). Every transient of the bench completes at the typical and slow corners. The bench also sets one thread, which it lacked, so a run no longer takes more than one core.

Run it with `ngspice -b benches/strobe.sp HEADER` followed by the netlists of `pad_esd`, `term`, `strobe_rx`, `strobe_dly` and `clk_buf` from `build/cells`, where HEADER holds the corner's model includes and the `vdd` and `vddq` parameters. A whole run takes 520 s at typical and 408 s at slow on one core.

## Results

Schematic, whole bench, one run at each corner.

| Figure | Typical | Slow |
|---|---|---|
| Delay at code 0, full rate | 1696 ps | 2188 ps |
| Step from code 0 to 1, full rate | 6.9 ps | 8.4 ps |
| Range over 127 codes, full rate | 978 ps | 1120 ps |
| Delay at code 0, half rate | 2283 ps | 2977 ps |
| Step from code 0 to 1, half rate | 14.5 ps | 16.7 ps |
| Range over 127 codes, half rate | 2004 ps | 2317 ps |
| Duty-cycle error at the receiver output | −3.8 ps | −1.5 ps |
| Duty-cycle error at clk | −13.9 ps | −22.0 ps |
| Skew between clk and clkb | 1.4 ps | 3.7 ps |
| Error of the clkb rise spacing | −14.1 ps | −23.6 ps |
| Differential swing at the pads | 300 mV | 328 mV |
| Power of receiver, delay line and buffers | 7.50 mW | 6.77 mW |
| Runts and pulses while gated, clk and clkb | 0 | 0 |
| Shortest high and low time while gating | 591 ps, 609 ps | 585 ps, 598 ps |
| Output edges with the input parked at VDDQ and at the common mode | 0 | 0 |
| Failures counted by the bench | 0 | 0 |

The fast corner was not run.
