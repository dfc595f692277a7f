# AreTuneReadSlice

AreTuneReadSlice is the read data slice of a GDDR-style memory controller PHY on SKY130 at 1.8 V. Each DQ
receives single-ended POD NRZ at 1.6 Gb/s (0.8 Gb/s in half-speed mode) and is sampled at half rate by a
forwarded differential strobe. A source-degenerated CTLE drives a loop-unrolled one-tap DFE of four
StrongARM slicers, and a flop demux delivers 16-bit words to the logic on a 100 MHz word clock. The CTLE's
time constant is held by a replica RC loop: two replicas of its degeneration network, driven in antiphase by
the word clock, are compared against ±α·VDD at the end of each half period, and a 9-bit up/down counter
moves the MIM banks of the replicas and the CTLE until RC = (T/2)/ln((1+α)/(1−α)) = 4.55 ns.

```
DQ pad -> pad_esd -> term -> ctle --(outp/outn)--> 4 x slicer -> dfe_sel -> demux -> word[15:0], wclk_rx, wclk_q --> logic
             VREF ------------^   ^preset,half,cap      ^thr x4      ^force      ^slip,swap                 (word clock)
DQS/DQS# -> pad_esd x2 -> term x2 -> strobe_rx -> strobe_dly -> clk_buf --clk/clkb (gated), clkf (free)--> 8 slices
                                                  ^dly,half     ^en (retimed on the strobe)
word clock -> replica (2 RC replicas, 2 clocked comparators) -> up_rise, up_fall --> tune_ctrl (logic) -> cap[4:0]
IREF -> bias (en gates the CTLE and DAC tails) -> nbias_ctle, nbias_dac, nbias_rx
```

The training logic (`rtl/`, described in `doc/logic.md`) serves one byte of eight DQ slices. It tunes the
replica loop, searches the strobe delay and the CTLE preset, trims each threshold of every DQ to the middle
of its own slicer's conditioned eye, aligns each DQ's words by slip and swap in the demux, and captures the
byte on one word-clock edge. The bit-level model (`model/`) runs a byte of eight slices on parameters that it measures from the
transistor netlists of the corner, and the logic is trained against it in Icarus through cocotb. The
transistor lane then runs on the codes that this training found.

## Results

The run that made each figure is named beside it. "CI" is `signoff run signoff/slice.toml` and `signoff run
signoff/ctle.toml` inside `bash .ci/run` on a clean clone of commit 02a21cb (2026-12-23), on eight cores with
nothing else running (see "CI time" below). The plots come from the same run. The datasheet
(`doc/datasheet.md`) gives the same figures as a user guide, with the ports, registers and modes. In the slice configuration the lane bench measures
the blocks, trains the logic on the model and runs the transistor lane on the trained codes; the model bench
runs the byte model on the parameters measured from the same netlists. Figures marked "extracted" come from
ngspice on the CTLE that Magic extracted from the drawn layout (`layout/ctle.tcl`); "schematic, extracted CTLE"
means every other block is on its schematic netlist and the CTLE on its extracted one, which is how every deck
that includes the CTLE runs. The other schematic figures come from ngspice with the SKY130 models on the
schematic netlists. The CTLE is the only drawn analog block; the byte logic is placed and routed by the stock
OpenROAD flow.

| Row | Limit | Typical | Slow | Fast | Source and run |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane on trained codes (prbs_typical, prbs_every_corner) | 0 | 0 | 0 | 0 | schematic, extracted CTLE; lane bench of the CI run; words sampled on the trained edge, stable for 200 ps either side, compared at the latency the model predicts |
| Bits compared in the lane (prbs_bits) | ≥ 128 | 144 | 144 | 144 | schematic, extracted CTLE; CI |
| Eye at the slicer input, no DFE credit (eye_height_slow) | ≥ 90 mV at slow | 531.6 mV | 532.3 mV | 515.5 mV | schematic, extracted CTLE; lane bench of the CI run |
| Model eye against the lane (model_eye_agreement) | ≤ 20 % | 0.19 % (532.6 mV) | 0.25 % (530.9 mV) | 2.15 % (504.5 mV) | model against the lane (schematic, extracted CTLE); CI |
| Receive energy (receive_energy, stretch) | ≤ 15 (10) pJ/bit at typical | 3.66 | 3.15 | 4.30 | schematic, extracted CTLE; CI, over the compared words |
| CTLE boost of the lowest preset at 800 MHz (ctle_boost_lowest) | ≤ 1 dB at slow | 0.571 | 0.846 | 0.396 | extracted CTLE; slow from the `ctle` bench of the slice configuration (CTLE with four slicers), typical and fast from the `ctle` bench of the CTLE configuration (four slicer inputs as load), which gives 0.846 at slow as well; CI |
| CTLE boost of the highest preset at 800 MHz (ctle_boost_highest) | ≥ 6 dB at slow | 7.693 | 6.886 | 7.672 | extracted CTLE; sources as in the row above; CI |
| CTLE input pair above saturation, pad from 0.72 V to VDDQ (ctle_input_saturation, own row) | ≥ 0 mV | 21.5 | 15.7 | 23.6 | extracted CTLE, `ctle_headroom` bench of the CI run; the schematic gives 31.5, 23.5 and 35.6 mV |
| CTLE configuration: DRC, LVS, row at every corner, layout fault | 0 errors, match, met, caught | 0 errors, LVS match, 8727.1 µm², 667.5 fF of wiring | | | `signoff run signoff/ctle.toml` in the CI run: SIGNOFF PASS |
| Read latency at the worst of 16 phases (read_latency, stretch) | ≤ 30 (20) ns | 24.19 | 24.13 | 23.62 | model with transistor delays (extracted CTLE), model bench of the CI run; the 20 ns stretch is missed |
| Read latency at 0.8 Gb/s (read_latency_half_speed) | ≤ 30 ns | 46.67 | 49.11 | 46.73 | model bench of the CI run; missed, listed in `signoff/pending`; three attempts on the model reached 30.42 ns at best (note Half-speed read latency against 30 ns) |
| Idle exit to the first error-free word (idle_exit) | ≤ 150 ns | 80 | 80 | 80 | model with transistor settling, model bench of the CI run |
| Idle exit at 0.8 Gb/s (idle_exit_half_speed) | ≤ 150 ns | 140 | 140 | 140 | model with transistor settling, model bench of the CI run; SETTLE counts two word clocks at half speed |
| Errors at 1.6 and 0.8 Gb/s (full_speed_*, half_speed_*) | 0 in ≥ 10^6 bits | 0 and 0 | 0 and 0 | 0 and 0 | model estimate with 2 mV rms noise and 10 ps rms jitter, 10^6 bits on each of eight DQs, CI |
| Tuned replica RC, 100 MHz (replica_rc) | 4.186 to 4.914 ns | 4.636 | 4.727 | 4.426 | schematic, tune bench with the tuning control in d_cosim, CI; codes 13, 5 and 24 |
| Tuned replica RC, 50 MHz (replica_rc_half_speed) | 8.372 to 9.828 ns | 9.139 | 9.091 | 9.020 | schematic, CI; codes 12, 4 and 23 |
| Tuned replica RC over five mismatch samples (replica_rc_mismatch) | 4.186 to 4.914 ns | 4.496 to 4.627 | | | schematic, CI, fixed seeds |
| Replica comparator offset over 16 mismatch samples (replica_comparator_offset, own row) | ≤ 10 mV (1σ) | 6.08 | | | schematic, CI |
| Logic bench (logic_bench, logic_cases, logic_reset) | 0 failures, ≥ 5 cases, 0 unknown bits | 0, 17, 0 | | | RTL in Icarus against the model on `model/params_typical.json` (the case offset_trim_fast on `model/params_fast.json`), CI |
| Channel loss at 800 MHz (channel_loss) | 4.5 to 6 dB | 5.046 | 5.048 | 5.044 | channel model with 200 fF pad and DRAM pin, CI |
| Write driver legs at half VDDQ (write_pullup, write_pulldown) | 30 to 50 Ω | 37.6, 38.0 | 46.1, 47.5 | 31.6, 31.5 | schematic, CI |
| Demux word order, swap, slip, idle, wclk_q (own rows) | 0 | 0 | 0 | 0 | schematic, CI |
| Trim residual through the training sequencer's probes, over mismatch (threshold_trim_residual) | ≤ 5 mV on 10 samples | 6.125 (2.125 to 6.125) | 4.625 (4.625, 2.625) | 5.625 (5.625, 3.625) | schematic, four slicers trained by the sequencer and its checkers in d_cosim on conditioned eyes 240 mV high; typical from the 10 samples of the CI run, 3 of them above 5 mV; slow and fast from samples 1 and 2 (`signoff sim signoff/slice.toml trim --corner slow,fast --samples 2`, commit 02a21cb); missed, listed in `signoff/pending` (notes Threshold trim and the checker's seed, Slicer DAC range at the fast corner) |
| Slicer threshold at code ±127, smaller end (dac_range_mv, no row) | | 436.0 | 361.5 | 483.1 | model's DAC table (static sweep corrected by trip points at eight codes), schematic with the extracted CTLE, model bench of the CI run; at slow the searches of slicers at −72 mV still reach code +127 on the model, listed in `signoff/pending` (note Slicer DAC range at the fast corner) |
| Logic flow (logic_setup_slack, logic_hold_slack, logic_routed) | ≥ 0 ns, ≥ 0 ns, 0 | | +0.183 ns setup, +0.154 ns hold | +2.140 ns setup, +0.129 ns hold | `flow` bench of the CI run (stock OpenROAD flow on sky130hd, slow ss_100C_1v60 and fast ff_n40C_1v95 Liberty, 5 % derate, each corner timed alone on wires extracted with the matching RC rules): 0 DRC violations after detailed routing, 19,486 cells, 359,495 µm² of core, 1,981 s of wall time on eight threads beside the CI's simulations |

CI time: the clean-clone run of commit 02a21cb (`bash .ci/run` with an empty HOME, 2026-12-23) took 4,570 s
(76.2 minutes) on eight cores against the 60-minute aim, which is not met and is listed in `signoff/pending`.
Its slice sign-off took 4,521 s, 3,810 s of it on the rows and 710 s on the three planted faults, which run
after them. The flow, whose rows come last, started about 31 minutes into the run and took 1,981 s on eight
threads beside the other simulations. The ten trim samples took 659 to 836 s each, and the lane ran at 3.2 to
3.7 CPU-seconds per UI (1,215 to 1,537 CPU-s a corner). The same machine ran the run of fb067fe in 4,446 s.

Every transistor run above is short: 144 compared bits prove only that the lane works at the trained codes,
and ngspice devices are silent in a transient. Error rates from the model are estimates that assume 2 mV rms
noise and 10 ps rms jitter. The CI run of the clean clone repeats every row at the corners where the
specification holds it (some only at slow or typical, as the rows say), and its figures are the ones that gate.

The eyes below are folded by `model/plot_eye.py --run` from the slicer input of the typical and slow lane runs
of the clean-clone CI run of commit 02a21cb (schematic with the extracted CTLE), over the same stretch and at the same
sampling instants that the lane bench reads, so their titles give the bench's eye figures. The training trace
is drawn by `model/plot_training.py` from the typical training that the same lane run made on the model. The
margin scan is drawn by `model/plot_margin.py` from the slow model bench of the same run (its parameters and
trained codes): the eye and the estimated error rate of every DQ over the strobe delay codes, assuming 2 mV rms
noise and 10 ps rms jitter. The loss plot is drawn by `channel/plot_loss.py` from an ac run of the channel
model with pad and DRAM pin, and the layout by `layout/plot.py` from the GDS that `layout/ctle.tcl` writes.

![Eye at the slicer input, typical corner](doc/plots/eye_typical.png)
![Eye at the slicer input, slow corner](doc/plots/eye_slow.png)
![Training on the model, typical corner](doc/plots/training_typical.png)
![Strobe delay margin scan on the model, slow corner](doc/plots/margin_slow.png)
![Channel insertion loss](doc/plots/channel_loss.png)
![CTLE layout](doc/plots/ctle_layout.png)

The four planted faults were each caught in the CI run: the replica bypass select (by replica_rc), the
slicer's common-mode hold capacitor (by idle_exit) and the logic's group direction (by logic_bench) in the slice
configuration (3 of 3), and one CTLE bank switch drawn shorted from drain to source (by LVS) in the CTLE
configuration.

What the CTLE's extraction moved, preset by preset (zero, peaking, peak and boost, schematic against extracted),
and why its headroom is lower extracted (the devices' drain and source squares), is in the design note on the
CTLE layout.

`make tune-duty` reruns the tuning bench at typical with the word clock at 49.5 % and 50.5 % duty and both
comparator thresholds raised by 9.7 mV. Its last recorded run was made with the counter that summed both
decisions; the tuning control that locks on each comparator in turn has not been run there yet.
The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) are recorded
in `doc/crossed_corners.md` and run with `make crossed`, outside CI.

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. Every row that is not met yet, and
every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

## Getting started

The project needs the SKY130 PDK under `PDK_ROOT`, ngspice 45 with its XSPICE code models and `d_cosim`,
xschem, Magic, Icarus Verilog, Python 3.11, and `signoff`, the project's sign-off command. The commands below
install the Python packages they import (numpy, scipy, matplotlib, pytest, cocotb) and build everything from
source first:

```
make lane     # measures the blocks, trains the logic on the model, runs the transistor lane at typical
make logic    # runs the logic's closed-loop cases and its reset test
make test     # runs the tests
make flow     # takes the byte logic through the stock OpenROAD flow on sky130hd (about 35 minutes on four threads)
```

`make signoff` runs every bench at every corner and judges the figures, as CI does with `bash .ci/run`.
A single bench runs at one corner with `signoff sim signoff/slice.toml BENCH --corner typical`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a sheet, with symbols; the parts of demux, dfe_sel, clk_buf, strobe_dly and replica under `cells/<block>/` |
| `spice/` | hand-written levels above the leaves (`dq_slice`, `strobe_path`, `lane`, the clock load of one slice) |
| `channel/` | board, package and pin models and their generator |
| `layout/` | Magic script that draws the CTLE from the kit's device cells, and the script of its picture |
| `flow/` | the byte logic's OpenROAD flow script, its configuration and constraints (`make flow`) |
| `benches/` | ngspice decks; `benches/model/` for the model's block parameters, `benches/crossed/` for the crossed corners, `benches/trim/` for the trim bench's driver around the training sequencer |
| `rtl/` | SystemVerilog of the byte logic |
| `tb/` | cocotb bench of the logic around the model, its training entry point, the Icarus reset test |
| `model/` | the byte model, block measurements, latency and idle exit, long runs, the `model` and `lane` scripts, plots |
| `signoff/` | `slice.toml` (the lane and every block), `ctle.toml` (the drawn CTLE alone), the locked `slice.limits.toml` and `ctle.limits.toml`, `pending` |
| `doc/` | datasheet, logic guide, design review, crossed corners, design notes, plots |
| `tests/` | pytest for the measurement, model and flow code, the proofs that the narrowed logic equals its earlier form, planted faults |
