# CTLE layout

## Design

`layout/ctle.tcl` draws the CTLE in Magic. It places the kit's own device cells (`magic::gencell_makecell` on the sky130 device procedures, guard ring included) and wires them with boxes and vias that the script paints. You rebuild `build/layout/ctle.gds` with `make layout`, which runs the script in batch, and you redraw `doc/plots/ctle_layout.png` from that file with `make plots-layout`, which uses KLayout. Each transistor of the sheet netlist is one kit cell with the sheet's fingers, each finger W/nf wide, except the input devices (m = 2), which are two cells each. Parallel resistor legs share one kit cell, and every MIM unit is a cell of its own.

## Floorplan

The p half (the pad-side input M1p with sp, tp and outn) lies left of the centre line and the n half is its mirror image on the right. Rows run from the top as below. Each row of NMOS and resistors has its guard ring bottoms on one line, where a metal1 rail ties them to vss, and the rails end on metal3 vss trunks at both edges. The PMOS n-well rings sit under the vdd rail at the top, which ends on metal3 vdd trunks outside the vss trunks.

| Row | Left | Centre | Right | Why |
|---|---|---|---|---|
| PMOS sources | MPn | MPB | MPp | one metal1 strip over the top contacts and one over the bottom contacts join all three pb gates |
| Loads | M2n, R1n, R2n | MNB | R2p, R1p, M2p | the outputs run on metal3 trunks at x = ±4.5 µm through the load row down to the quad |
| Input | RFp | quad M1p M1n M1n M1p (ABBA) | RFn | the pair shares one centroid, and each source leaves the quad to its own fixed degeneration |
| Tails | MTp, MEp | MEB | MEn, MTn | one metal1 strip over the ME and MEB top contacts carries en |
| Chains | RMca, RSca0, RSca1, RSca2 | cm | RMcb, RScb0, RScb1, RScb2 | tp and tn sit at the outer ends, cm in the middle |
| Switches | MBca0, MBca1, MBca2 | four control inverters | MH, MBcb0, MBcb1, MBcb2 | each bypass switch sits under its resistor group |
| MIM bank | 47 units | MKF, MK4, MK3, MK2, MK1, MK0 | 47 units | the two halves mirror, so tp and tn see the same bank wiring |

The two chains are not mirror images because the sheet's chains are not. The ca chain runs from tp to cm and the cb chain from cm to tn, so the left row starts with its 8-unit group at tp and the right row starts with its 8-unit group at cm. The half switch MH sits under RMcb, and tn reaches it on a metal2 track below the switch row.

The bank has six rows of eight MIM units on each side, turned a quarter so that each unit's bottom plate contact lies below its plate. From the bottom, two rows hold CF, two C4, one C3, and the top row holds C0, C1 and C2 from the centre outward. A metal4 line joins the top plates of each row to a metal4 bus at the outer edge, tp at x = −40.8 µm and tn at x = +40.8 µm, which runs up to the chains and the fixed degeneration. The bottom plates of a group share one metal3 plate along the row and reach their switch in the centre column on metal3 (CF, C4, C3, C0) or on metal2 under the plates (C1, C2). The paths of k<i>p and k<i>n are mirror images. The switch gates leave the bank on metal3 at its bottom edge, where cap0 to cap4 are labelled.

## Ports

| Port | Layer | Place (µm) |
|---|---|---|
| dq, vref | metal2 | lines over the quad at x = 0 |
| outp, outn | metal3 | trunks at x = ±4.5, y = 82 |
| preset0, preset1, preset2, half | metal2 | inverter inputs at y = 40.5 |
| cap0 to cap4 | metal3 | bottom edge, y = −7 |
| nbias | metal3 | x = 2.6, y = 71 |
| en | metal3 | x = −12.9, y = 66 |
| vdd, vss | metal3 | left trunks at the bottom edge |

The ports are labelled where their nets run, not on the block edge.

## Problems met on the way

The first sign-off run of the drawn group (`signoff run signoff/ctle.toml --only drawn`) matched the schematic at once and failed DRC on the following rules.

| Rule | What was wrong | Fix |
|---|---|---|
| difftap.3, licon.2, li.3 | the guard rings of the stacked bank switches MK3, MK2 and MK1 were 0.33 and 0.43 µm apart | the switches were restacked at least 0.63 µm apart |
| capm.2b, capm.11 | in the top bank row the plates of C0, C1 and C2 were 0.55 µm apart, under the 1.2 µm between bottom plates and the 1.34 µm from a MIM to unrelated metal3 | plates of two groups are now 1.4 µm apart, and the C3 connection stays inside its own row |
| m1.6 | the unused poly contact of each single-finger kit cell carries 0.067 µm² of metal1 | the script grows it to 0.087 µm² |
| m2.2 | a via2 beside a via1 on a metal2 strap left a 0.05 µm notch | straps are 0.38 µm wide and cover the via pads |
| m3.6 | the metal3 islands of stacked vias had 0.144 µm² | via3 got a 0.5 µm metal3 pad |

Two later steps each met one more rule. The MKF gate via sat 0.13 µm from its strap (m2.2) and moved down, and the metal1 stubs that tie the bank switch rings to vss first started at the ring's corner and left a gap (m1.2). The extracted netlist then showed kfp with 3.0 fF more than kfn, because the MKF gate's vdd wire ran on metal2 between the two CF rows of the left half. That wire now runs below the bank, and the two nodes differ by 0.6 fF.

## Results

DRC, LVS and extraction come from `signoff run signoff/ctle.toml --only drawn` on the committed script.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS | match |
| Area (ctle.area_um2) | 8727.1 µm² |
| Wiring capacitance (ctle.wiring_fF) | 667.5 fF |

In the extracted netlist (`build/extracted/ctle.spice`) the wiring capacitance adds up to 102.5 fF on tp and 115.0 fF on tn. The bank's share is equal on both, and the difference is MH, MBcb2 and RScb2, which the sheet hangs on tn alone. Each pair k<i>p and k<i>n differs by 0.6 fF or less, sp and sn by 0.2 fF, and outp and outn by 0.2 fF.

### CTLE bench on the extracted netlist

`signoff sim signoff/ctle.toml ctle --corner typical` on the extracted netlist stops after the operating point with "no such device or model name m.xtop0.xctle.xm1p…". The bench reads the input devices' saturation voltage through `@m.…xm1p…[vdsat]`, and the extracted netlist numbers its devices instead of keeping the sheet's names, so that run gives no figure (run folder `/work/runs/ctlelayout/sim-typical`). The extracted figures below therefore come from a copy of the deck that signoff generated for the corner, with the saturation block (the `let top`, `let bottom` and `sat_margin` lines) removed, run by ngspice in the run folders `/work/runs/ctlelayout/scratch-typ`, `scratch-slow` and `scratch-fast` only. The schematic figures come from `signoff sim signoff/ctle.toml ctle --corner X --schematic` (`/work/runs/ctlelayout/sim-typ-sch`, `sim-slow-sch`, `sim-fast-sch`).

| Figure | Typical, schematic | Typical, extracted | Slow, schematic | Slow, extracted | Fast, schematic | Fast, extracted |
|---|---|---|---|---|---|---|
| boost, lowest preset (boost_min_db) | 0.614 dB | 0.571 dB | 0.892 dB | 0.839 dB | 0.451 dB | 0.400 dB |
| boost, highest preset (boost_max_db) | 7.446 dB | 7.693 dB | 6.655 dB | 6.796 dB | 7.397 dB | 7.720 dB |
| DC gain, lowest preset (dc_gain_max) | 0.868 | 0.881 | 0.877 | 0.881 | 0.855 | 0.879 |
| DC gain, highest preset (dc_gain_min) | 0.426 | 0.424 | 0.486 | 0.482 | 0.411 | 0.411 |
| output common mode (out_cm_v) | 1.220 V | 1.213 V | 1.168 V | 1.164 V | 1.288 V | 1.279 V |
| saturation margin (sat_margin_mv) | 31.5 mV | not measured | 23.5 mV | not measured | 35.6 mV | not measured |
| power_mw | 6.32 | 3.52 | 2.96 | 2.98 | 13.99 | 14.00 |

At slow and fast both netlists draw the same power. There the layout lowers the lowest preset's boost by 0.05 dB at both corners and raises the highest preset's by 0.14 dB at slow and 0.32 dB at fast. The lowest preset's DC gain rises by up to 2.8 % (fast), which wire capacitance cannot do. The extracted netlist lists every finger as a device of its own, and the models bias the two forms differently. In a one-lane operating point at typical (`/work/runs/ctlelayout/opcheck`) the tail's 21 single fingers carry 424 µA where the sheet's one 21-finger device carries 444 µA from the same nbias, and the input units' gm is 1.5 % lower. Whether this accounts for the gain was not traced further. At typical the power differs because the bench's 32 slicers, held in evaluation with equal inputs, settle in a different state in the two operating points. In the schematic run they draw 2.8 mW more a lane, about 0.4 mA for each slicer, and that state also moves the CTLE's figures a little. The CTLE itself draws 1.750 mA (schematic) and 1.738 mA (extracted) in a one-lane operating point copied from the same deck (`/work/runs/ctlelayout/opcheck`). With the deck's nodesets on two lanes (presets 0 and 7) both netlists settle in the same state, and there the lowest preset gives 0.643 and 0.571 dB and the highest 7.528 and 7.693 dB (schematic, extracted). At typical the layout thus lowers the lowest preset's boost by about 0.07 dB and raises the highest preset's by about 0.16 dB.

The row ctle_boost_lowest (at most 1 dB) is met with the extracted netlist at all three corners, with 0.571, 0.839 and 0.400 dB, but only in these copies of the deck. The bench itself cannot run on the extracted netlist until its saturation margin stops naming devices.
