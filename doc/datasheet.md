# AreTuneReadSlice datasheet

AreTuneReadSlice is the read data slice of a GDDR-style memory controller PHY on SKY130 at 1.8 V. One byte
holds eight DQ slices and one strobe path. Each slice receives single-ended POD NRZ at 1.6 Gb/s, or at
0.8 Gb/s in half-speed mode, equalises it with a source-degenerated CTLE and decides it with a half-rate,
loop-unrolled one-tap DFE of four StrongARM slicers. A flop demux hands 16-bit words to the byte logic on the
word clock (100 MHz, or 50 MHz at half speed). The CTLE's time constant follows the word clock through a
replica RC loop, so its zero holds over process, supply and temperature. The byte logic trains the lane by
itself: it tunes the replica loop, finds the strobe delay and the CTLE preset, trims the four thresholds of
every DQ, aligns the words and checks the result on PRBS7.

The lane's analog blocks are transistor-level circuits on the SKY130 PDK (xschem sheets and SPICE). The CTLE
is the only block drawn so far; its layout is a Magic script. The byte logic is synthesisable SystemVerilog
and goes through the stock OpenROAD flow on sky130hd.

## Pins of the lane

The lane is the SPICE subcircuit `lane` (`spice/lane.sp`): one DQ slice, the byte's strobe path, the bias,
the replica loop and the clock load of the other seven slices.

| Pin | Direction | Meaning |
|---|---|---|
| `dq` | in | DQ pad, POD with 60 Ω to VDDQ when `odt_n` is low |
| `dqs`, `dqs_n` | in | forwarded differential strobe, half rate |
| `vref` | in | POD reference for the CTLE |
| `iref` | in | 20 µA reference current into the bias block |
| `wclk` | in | word clock of the replica loop |
| `preset[2:0]`, `half`, `cap[4:0]`, `en`, `odt_n` | in | CTLE preset, half-speed mode, CTLE bank code, bias enable, termination enable |
| `tep`, `ten`, `top`, `ton` (8 bits each) | in | threshold codes of the even and odd p and n slicers, sign and magnitude |
| `force[1:0]`, `slip`, `swap` | in | DFE override, word slip and swap |
| `rst_n` | in | demux reset, low active, driven by your system and not by the byte logic (see below) |
| `dly[6:0]`, `clk_en` | in | strobe delay code, slicer clock enable |
| `tcap[4:0]` | in | replica bank code |
| `up_rise`, `up_fall` | out | replica comparator decisions, 1 asks for more capacitance |
| `word[15:0]`, `wclk_rx`, `wclk_q` | out | demux word, its load clock and the load clock two strobe cycles later |
| `vdd_slice`, `vdd_strobe`, `vdd_tune`, `vddq`, `vterm`, `vss` | supply | 1.8 V ±5 % core supplies, VDDQ, termination rail, ground |

Every digital input of the lane but `rst_n` comes from the byte logic, whose ports are listed in the byte
logic document. Hold `rst_n` low for at least 15 strobe cycles while the strobe runs, and release it before
you start a training. The demux's divide-by-8 ring is not self-correcting, and only `rst_n` moves it out of a
wrong cycle, so a reset released before the DRAM drives the strobe can leave a DQ loading its words in the
wrong cycle. The demux bench holds `rst_n` low for 15 strobe cycles with the strobe running, at every corner.
VREF and IREF come from outside the IP: VREF at the middle of the DQ swing, IREF as a 20 µA current. The
threshold DACs do not take their current from IREF. The bias block sets it as VDD/2 over a res_high_po, so
the threshold range follows the supply, as the POD swing does, and not the sheet resistance.

## Registers

The byte logic is controlled through 16-bit registers on the word clock. The full map, with every field,
is in the byte logic document (Registers). The ones you use in operation are these.

| Address | Name | Use |
|---|---|---|
| 0x00 | CONTROL | bit 0 starts a training, bit 1 selects half speed, bit 2 requests idle, bit 3 decides the capture edge again |
| 0x01 | STATUS | done, fail, busy, idle, `rx_valid`, the capture edge, the failure code and the training step |
| 0x02 | FAIL_DQ | the DQs that a failure names |
| 0x03 | SETTLE | word clocks from `bias_en` to `clk_en` on an idle exit, bits 7:0 at full speed (reset 3) and 15:8 at half speed (reset 2) |
| 0x04 | TIMEOUT | time-out of each training step in units of 64 word clocks (reset 256) |
| 0x05 to 0x0C | TUNE, LOCKS, CODES, WINDOW, SWAP, SLIPS, QUARTERS | trained codes and the tuning locks, read only |
| 0x20 to 0x3F | THRESHOLD | each slicer's threshold code and its residual after trim |

## Operation

After reset, write CONTROL with bit 0 set (and bit 1 for half speed). The logic tunes the replica loop, then
searches the strobe delay and the CTLE preset on PRBS7 with the DFE off, trims each of the four thresholds
of every DQ to the middle of its own slicer's conditioned eye, which takes up that slicer's offset, centres
the strobe delay again, aligns every DQ on the word pattern 0x00FF by slip
and swap, and checks the byte on PRBS7. The logic tells the DRAM which pattern to send on its `pattern`
output. A full-speed training takes about 9,200 word clocks (92 µs) on the model. When STATUS shows done
without fail, `rx_valid` rises and `rx_word` carries the byte, every DQ registered in the same cycle.

A training that cannot succeed ends with done and fail set and a failure code in STATUS, never in a hang.
The codes are listed in the byte logic document (Time-outs and failure codes). The tuning fails if either
replica lock presses an end of the bank, or if the two locks lie further apart than the word clock's duty
cycle (50 % ± 0.5 %) and the comparators' offsets explain: 7.5 % of RC and one code, which is 3 codes up to
code 10, 4 up to code 24 and 5 above.

Half-speed mode runs the word clock at 50 MHz and doubles the resistor legs of the CTLE and the replica, so
the bank code stays near its full-speed value. Train again after you change the mode.

Idle (CONTROL bit 2) stops the slicer clocks, then removes the bias of the CTLE and the threshold DACs, and
keeps every trained code, the capture edge and the alignment. Clearing the bit raises the bias, waits the
SETTLE count of the mode in force, starts the clocks and raises `rx_valid` four word clocks later. If the
mode is changed during idle, the exit uses the new mode's count.

## Characteristics

Every figure below comes from one clean-clone CI run of commit 02a21cb (`bash .ci/run`, which runs
`signoff run signoff/slice.toml` and `signoff run signoff/ctle.toml`), unless the row names another run.
The corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C, res and cap high) and fast (ff,
1.89 V, −20 °C, res and cap low). "Lane" is the transistor lane (every block on its schematic netlist, the
CTLE on its extracted layout) carrying PRBS7 through the channel model with two switching neighbours, on the
codes that the logic trained on the model at the same corner. "Model" is the bit-level byte model on block
parameters measured from the same netlists at the same corner. A model error rate is an estimate with 2 mV rms
noise and 10 ps rms jitter, and a short transistor run proves no low error rate.

| Figure | Limit | Typical | Slow | Fast | Source, bits |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s | 0 | 0 | 0 | 0 | lane, 144 bits each |
| Eye height at the slicer input, no DFE credit | ≥ 90 mV at slow | 531.6 mV | 532.3 mV | 515.5 mV | lane, 167 samples each |
| Model eye against the lane | ≤ 20 % | 0.19 % | 0.25 % | 2.15 % | model against lane |
| Errors at 1.6 Gb/s | 0 in 10^6 bits | 0 | 0 | 0 | model estimate, 10^6 bits a DQ |
| Errors at 0.8 Gb/s | 0 in 10^6 bits | 0 | 0 | 0 | model estimate, 10^6 bits a DQ |
| Read latency at 1.6 Gb/s, worst of 16 phases | ≤ 30 ns (20 ns stretch) | 24.19 ns | 24.13 ns | 23.62 ns | model with transistor delays |
| Read latency at 0.8 Gb/s, worst of 16 phases | ≤ 30 ns | 46.67 ns | 49.11 ns | 46.73 ns | model with transistor delays; not met |
| Idle exit to the first error-free word at 1.6 Gb/s | ≤ 150 ns | 80 ns | 80 ns | 80 ns | model with transistor settling |
| Idle exit at 0.8 Gb/s | ≤ 150 ns | 140 ns | 140 ns | 140 ns | model with transistor settling |
| Receive energy at 1.6 Gb/s, without termination | ≤ 15 pJ/bit at typical (10 stretch) | 3.66 pJ/bit | 3.15 pJ/bit | 4.30 pJ/bit | lane, over the 144 compared bits, the strobe path and replica shared by eight DQs |
| Receive energy at 0.8 Gb/s | none | not measured | | | the lane runs at 1.6 Gb/s only |
| Tuned replica RC at 100 MHz | 4.55 ns ± 8 % | 4.636 ns (code 13) | 4.727 ns (code 5) | 4.426 ns (code 24) | schematic, tuning bench with the logic's tuning control in d_cosim |
| Tuned replica RC at 50 MHz | 9.1 ns ± 8 % | 9.138 ns | 9.092 ns | 9.020 ns | schematic, as above |
| Tuned replica RC over five mismatch samples | 4.55 ns ± 8 % | 4.496 to 4.627 ns | | | schematic, fixed seeds |
| Replica comparator offset, 16 mismatch samples | ≤ 10 mV (1σ) | 6.08 mV | | | schematic, fixed seeds |
| CTLE boost at 800 MHz, lowest preset | ≤ 1 dB at slow | 0.571 dB | 0.846 dB | 0.396 dB | extracted CTLE |
| CTLE boost at 800 MHz, highest preset | ≥ 6 dB at slow | 7.693 dB | 6.886 dB | 7.672 dB | extracted CTLE |
| CTLE input pair above saturation, pad 0.72 V to VDDQ | ≥ 0 mV | 21.5 mV | 15.7 mV | 23.6 mV | extracted CTLE |
| Threshold residual after trim, worst slicer | ≤ 5 mV | 6.125 mV (worst of 10 samples, 3 above 5 mV); not met | 4.625 mV (2 samples) | 5.625 mV (2 samples) | schematic, four slicers trained by the training sequencer and its checkers in d_cosim, conditioned eyes 240 mV high; 10 mismatch samples at typical, samples 1 and 2 at slow and fast from `signoff sim` on commit 02a21cb |
| Slicer threshold at code ±127, smaller end | none | 436.0 mV | 361.5 mV | 483.1 mV | model's DAC table (static sweep corrected by trip points at eight codes), model bench |
| Slicer threshold step, codes 0 to 32 | ≤ 4 mV (block budget) | 3.65 mV | 3.38 mV | 3.91 mV | model's DAC table, model bench |
| Channel loss at 800 MHz | 4.5 to 6 dB | 5.046 dB | 5.048 dB | 5.044 dB | channel model with pad and DRAM pin |
| Write driver legs at half VDDQ, pull-up and pull-down | 30 to 50 Ω | 37.6, 38.0 Ω | 46.1, 47.5 Ω | 31.6, 31.5 Ω | schematic |
| CTLE layout | DRC 0, LVS match | 0, match, 8727.1 µm² | | | Magic extraction, CTLE configuration |

The byte logic (`byte_ctrl`) goes through the stock OpenROAD flow on sky130hd with a 10 ns word clock, a 5 %
derate, and the slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) cell libraries, each timed on wires
extracted with the PDK's matching RC rules. In the same CI run:

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| Worst setup slack | ≥ 0 ns | +0.183 ns | +2.140 ns |
| Worst hold slack | ≥ 0 ns | +0.154 ns | +0.129 ns |
| DRC violations after detailed routing | 0 | 0 | |
| Cells (without fill, tap and decap) | | 19,486 | |
| Core area | | 359,495 µm² | |
| Flow wall time on eight threads, beside the CI's simulations | 25 min budget | 33.0 min | |

## Plots

The eyes are folded from the slicer input of the typical and slow lane runs of the same CI run (extracted
CTLE), over the stretch the lane bench reads. The training trace is the typical training on the model that the same
lane run made. The margin scan is the byte model at slow on the parameters and codes of the same run.

![Eye at the slicer input, typical corner](plots/eye_typical.png)
![Eye at the slicer input, slow corner](plots/eye_slow.png)
![Training on the model, typical corner](plots/training_typical.png)
![Strobe delay margin scan on the model, slow corner](plots/margin_slow.png)
![Channel insertion loss](plots/channel_loss.png)
![CTLE layout](plots/ctle_layout.png)

## Crossed corners

The three locked corners pair slow transistors with a hot die, a low supply and high passives, and fast
transistors with a cold die, a high supply and low passives. The supply and temperature range allow other
crossings, and each block's shortest bench was run at them (`make crossed`, outside CI; the crossed corners
document records every run). On the schematic, these crossings miss a block budget:

| Crossing | Block figure | Budget |
|---|---|---|
| ss, 1.71 V, −20 °C, res and cap high or low | slicer clock to output 326.1 and 327.9 ps | ≤ 300 ps |
| ff, 1.71 V, 105 °C, res and cap high | bias wake 32.58 ns (thresholds at ±11) | ≤ 30 ns |
| ff, 1.71 V, 105 °C, res and cap high | CTLE input pair leaves saturation near the top of the swing, −28.5 mV (from 1.68 V at the pad) | ≥ 0 mV |
| ss, 1.71 V, −20 °C and the passive crossings | pad capacitance 201 to 216 fF | ≤ 200 fF |

The model and the lane have not yet run at the two extreme crossings (ss, 1.71 V, −20 °C, high passives and
ff, 1.71 V, 105 °C, low passives). At the cold one three block measurements of the model stop on records
that end too early for that corner, not on the circuit (design note Model measurements at slow and cold).

## Kept codes over supply and temperature

Idle keeps every trained code. The span of supply and temperature over which kept codes stay error-free,
and the strobe path's supply sensitivity, have not been characterised yet. Until they are, train again
after any change of supply or temperature that you cannot bound, and after every change of mode.

## Not met

Each item below is listed in `signoff/pending`, which CI prints, with its figures.

| Item | State |
|---|---|
| Read latency at 0.8 Gb/s | 46.7 to 49.1 ns against 30 ns. Three attempts on the model reached at best 30.42 ns; the word clock's two edges, 10 ns apart, leave up to 10 ns of wait after the word is ready (design note Half-speed read latency against 30 ns). |
| Read latency stretch (20 ns) | 23.6 to 24.2 ns, printed and not gating. |
| Threshold residual after trim | 6.125 mV at typical (3 of 10 samples above 5 mV), 4.625 and 5.625 mV on two samples at slow and fast. The search takes each slicer's offset up, but on some mismatch samples the middle code lies more than a step from the eye's middle. The DAC's transfer bends at large codes (design note Slicer DAC range at the fast corner); whether that or the units' bit weights set these residuals has not been traced. |
| Threshold range at slow | 361.5 mV at code ±127 in the model's table, where the top of the range bends. On the model's slow parameters (`python3 model/blocks.py --corner slow`, schematic), with the offsets of the logic case offset_trim_fast (26.6 mV one sigma, a p and an n slicer at −72 mV), the two slicers at −72 mV run their searches to code +127, keep part of their offsets and read 127 in their residual registers. At typical and fast every search of the same offsets ends inside the range. |
| Bias wake (30 ns budget) | the slicer thresholds at codes ±64 settle in 30.7, 45.1 and 22.7 ns at typical, slow and fast. Idle exit still meets 150 ns. |
| Crossed corners | the misses in the table above, and the model and the lane at the two extreme crossings. |
| Kept-code span and supply sensitivity | not characterised. |
| Flow time budget | 33.0 minutes on eight threads in the CI run, beside the CI's simulations, against 25 minutes on eight cores; the flow meets its timing and routing rows. |
| Idle entry and exit near the retiming edge | covered only by the demux bench, not on clk_buf and demux together. |
