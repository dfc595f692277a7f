# CTLE input headroom

## Symptom

With the pad held at VDDQ, the pad-side input device of the CTLE was in triode at every corner. It had 0.06 to 0.11 V from drain to source against a saturation voltage of 0.12 to 0.23 V, and the lowest preset was the worst. A copy of the crossed saturation deck run at the three locked corners (run folder only, schematic) gave a least margin of −66 mV at typical, −99 mV at slow and −36 mV at fast. At the crossed corners the margin was −23 to −138 mV. The top level was compressed, so the model's linear CTLE disagreed with the lane there.

## Cause

With dq at VDDQ the source of the pad-side device follows its gate, so its drain must stay above VDDQ minus its gate-source voltage plus its saturation voltage. The 40 µm lvt device at L = 0.15 has a small gate-source voltage, and at 0.7 mA its gate-source voltage less its saturation voltage was only 0.74 V at slow. The drain is the output. The lowest preset has a DC gain near 0.85, so the output falls about 0.2 V below its common mode at the top of the swing, and the resistive loads, which carried the whole tail current, set that common mode at only 1.09 V at slow. The tail below the source had 0.2 V to spare at slow, but a narrower input device alone would only move that spare from the tail to the input device, because its saturation voltage at the top grows almost as fast as its gate-source voltage.

## Fix

The core devices of `cells/ctle.sch` changed as below, which shares the headroom between the input device and the tail again. The MIM bank and the preset legs are unchanged.

| Part | Before | After | Reason |
|---|---|---|---|
| input pair M1p, M1n | W = 40, L = 0.15, nf = 8 | W = 10, L = 0.25, nf = 2 | a larger gate-source voltage at the top of the swing lowers the source by about 0.2 V |
| fixed degeneration RFp, RFn | four legs of L = 2.28 (400 Ω) | four legs of L = 1.0 (250 Ω) | the input device's 1/gm has grown, and the sum keeps the boost and the DC gain |
| PMOS sources MPp, MPn with MPB, MNB, MEB | none | 18 × 20 µA per side, from a diode fed by two tail units | they carry most of the tail current, so the loads drop little DC |
| loads R1 | two legs of L = 2.52 (860 Ω) | two legs of L = 3.57 (1.1 kΩ) | with R2 they set the common mode near 0.69 VDD |
| loads R2 | L = 7.38 (4 kΩ) | L = 3.98 (2.4 kΩ) | as R1, at about the same load resistance |
| idle switches MEp, MEn | W = 20, nf = 4 | W = 60, nf = 12 | the tail now has about 50 mV to spare at slow |

The common mode now follows the divider rather than the tail current through the load. It moves from 1.09 to 1.32 V over the locked corners to 1.17 to 1.29 V (1.14 V at the lowest crossing), which gives the pad-side device back most of what it lacked at slow. The PMOS diode branch has its own idle switch, at the current density of the tail's, so the sources close in idle with the tails.

In a netlist copy made while sizing this change (fixed degeneration of 190 Ω, run folder only), tail idle switches of the old width (W = 20) left the highest preset with 5.95 dB of boost at slow, since the tail then sat at the edge of saturation, against 6.88 dB with W = 60.

## Results

CTLE bench, schematic, `signoff sim signoff/slice.toml ctle` (runs 07:44 to 08:16 UTC). At fast neither version of the bench finished within the 30 minutes that a run may take, because each operating point at ff and −20 °C needs gmin stepping over the 32 slicers (9 minutes for the first version's first operating point, 20 minutes with the held copies). The fast column therefore takes the margins from the first operating point of the current bench and the common mode, boosts and gains from the first version's run, which printed them before it was stopped. A later fast run with source stepping in place of gmin stepping ended in about 4 minutes and gave the same fast figures (CTLE fast operating point note). The new row `ctle_input_saturation` reads `ctle.sat_margin_mv` (now `ctle_headroom.sat_margin_mv`, a bench of its own), the least margin of both input devices at all eight presets, taken from copies of the CTLE with every pad held at VDDQ and at 0.72 V in the bench's first operating point. An earlier version of the bench, which moved the eight loaded lanes' pads and solved two more operating points, gave 36.2 mV at typical and 27.6 mV at slow, since the copies leave the slicers out.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| saturation margin, pads at VDDQ (mV) | 31.5 | 22.9 | 36.1 |
| saturation margin, pads at 0.72 V (mV) | 522.2 | 531.6 | 523.8 |
| output common mode (V) | 1.220 | 1.168 | 1.288 |
| boost, lowest and highest preset (dB) | 0.59, 7.42 | 0.91, 6.67 | 0.44, 7.38 |
| DC gain, highest and lowest preset | 0.426, 0.868 | 0.485, 0.877 | 0.411, 0.855 |

Before the change the same bench gave boosts of 0.48 and 7.26 dB at typical and 0.79 and 7.25 dB at slow, DC gains of 0.409 to 0.856 at typical and 0.3998 to 0.845 at fast (under the 0.4 of the block budget), and a common mode of 1.203, 1.086 and 1.319 V.

The highest preset loses 0.6 dB of boost at slow and keeps 0.67 dB above the row. The lowest preset's boost at slow is 0.91 dB against the 1 dB row, closer than before (0.79 dB).

The CTLE's own supply current rises from 1.40 mA to about 1.7 mA at typical (about 0.55 mW more for each DQ, about 0.34 pJ/bit), measured with a 0 V source in the CTLE supply of a bench copy while the diode branch's idle switch was still W = 2. The bench's `power_mw` moved from 3.75 to 6.22 mW at typical and from 4.54 to 3.57 mW at slow, but the change is in the four slicers, not in the CTLE. Their operating point in evaluation with zero input is not unique, and the same netlist gave 31.8 and 48.0 mA for the eight lanes when only a 0 V source was added. Read `power_mw` with that in mind.

The output node's own pole, found with an AC current into outp of a bench copy with the four slicers on a sizing close to this one (load legs of L = 3.43, fixed degeneration of 190 Ω, run folder only), moves from 2.94 to 2.68 GHz at slow and from 3.52 to 3.27 GHz at typical. The PMOS drains add about 3 fF to the 67 fF already there.

The crossed corners are in the crossed corners document. The pad-side device now stays saturated at four of the six crossings run. With ff transistors and high passives it still leaves saturation near the top of the swing.

The bias bench at typical (`signoff sim signoff/slice.toml bias`, schematic) gives a CTLE wake of 15.99 ns and 1.7 nA in the CTLE in idle, so the PMOS diode branch closes with the tails and does not slow the wake there.

## The lane on this CTLE

The lane and the model bench were run on this CTLE at every corner, with the sheet redrawn with wires and the input devices as two units a side (`signoff sim signoff/slice.toml lane` and `model`, run folders `lead/lane-typical`, `lead/lane-slow-r2`, `lead/lane-fast-r`, `lead/model-typical`, `lead/model-slow`, `lead/model-fast`, schematic).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| PRBS7 errors in 144 bits | 0 | 0 | 0 |
| eye at the slicer input (mV) | 531.1 | 529.2 | 511.3 |
| model eye agreement (%) | 1.58 | 0.74 | 0.70 |
| receive energy (pJ/bit) | 3.52 | 3.08 | 4.04 |
| errors in 10^6 bits, full and half speed (model) | 0, 0 | 0, 0 | 0, 0 |
| read latency (ns) | 24.19 | 24.13 | 23.62 |
| idle exit (ns) | 90 | 80 | 90 |

Against the last lane runs on the earlier CTLE the eye grew by 29 to 41 mV and the receive energy by 0.34 to 0.51 pJ/bit (0.42 at typical, where the CTLE's own supply current above predicts 0.34). The lane at slow first stopped in the model's block measurement, which is the subject of the note Model impulse window at slow.

The bias bench was run at typical only.
