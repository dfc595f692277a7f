# Planted fault on the slicer's common-mode hold

## The slip

The patch `tests/faults/slicer_cm_hold_size.patch` types MF=10 instead of MF=1 on C1, the 10 µm × 10 µm MIM capacitor that holds the common mode `cm` of the slicer's threshold network. The capacitor grows from 200 fF to 2 pF. The operating point does not change, so the DAC step and range stay as drawn. After an idle, however, `cm` returns from VDD through the two 100 kΩ sense legs far more slowly, and the slicer thresholds and the CTLE current follow it. The sign-off configuration lists the patch as a fault that must fail the row `idle_exit`.

## Bias bench

A netlist copy with only C1 changed was run with `signoff sim signoff/slice.toml bias --corner typical` (schematic). The thresholds at codes ±11 reached 1 % of their final value 164.0 ns after `en` rose, and the CTLE current 122.7 ns after it. The threshold itself stayed at 29.85 mV and `nbias_dac` was back in 10.9 ns, so only the settling moved. The note "Slicer DAC range and wake" gives 19.1 ns for the thresholds without the slip.

## Model bench

The patch was applied to a copy of the project, the cells were built with `make cells`, and the model bench was run with `signoff sim signoff/slice.toml model` at each corner (model on schematic block measurements).

| Figure | Typical | Fast |
|---|---|---|
| CTLE current wake (ns) | 108.0 | 84.9 |
| Threshold wake, codes ±11 (ns) | 160.6 | 112.9 |
| Threshold wake, codes ±64 (ns) | 118.9 | 97.0 |
| idle_exit, full speed (ns), limit 150 | 200, missed | 150, met |
| Idle exit, half speed (ns) | 240 | 180 |
| read_latency (ns), limit 30 | 24.19 | 23.62 |
| Errors in 10^6 bits, full and half speed | 0 and 0 | 0 and 0 |

The fault therefore fails `idle_exit` at typical and leaves the other rows met. At fast it brings the idle exit exactly to the limit.

The slow run stopped before the idle exit, at the slicer threshold block, because the trip point at code −127 lay at the edge of its search window (−403.3 mV against −373.4 mV from the DAC). Its threshold deck was rerun alone with ngspice on the same netlist with C1 back at MF=1 and gave the same trip point, so that stop does not come from the slip. You cannot read the slow corner's effect of this fault until the model bench runs at slow on the design itself.
