# Byte logic

The byte logic (`rtl/`, top module `byte_ctrl`) trains and serves one byte of the read slice: eight DQ
slices, the shared strobe delay and the replica tuning loop. It runs on the word clock (100 MHz at full
speed, 50 MHz at half speed) with an asynchronous active-low reset. It holds a register block, the
training sequencer, the replica tuning control with the CTLE code register, a self-seeding PRBS7 checker
for each DQ, the margin searches, the slip and swap control of each DQ, the idle control and the word
capture. The DRAM is told nothing but the pattern to send.

| Module | File | Job |
|---|---|---|
| `byte_ctrl` | `rtl/byte_ctrl.sv` | top level, wires the blocks below |
| `register_block` | `rtl/register_block.sv` | control and status registers |
| `training_sequencer` | `rtl/training_sequencer.sv` | training steps, time-outs, failure codes, search probes |
| `tune_ctrl` | `rtl/tune_ctrl.sv` | replica locks, mean bank code, CTLE code register |
| `tune_select` | `rtl/tune_select.sv` | the comparator decision's choice between the two precomputed lock steps |
| `threshold_search` | `rtl/threshold_search.sv` | widest passing run of a code and its middle |
| `prbs7`, `prbs7_checker` | `rtl/prbs7.sv`, `rtl/prbs7_checker.sv` | reference sequence and the error flags of one DQ |
| `word_capture` | `rtl/word_capture.sv` | load quarters, the byte's capture edge, `rx_word` |
| `word_align` | `rtl/word_align.sv` | grouping of the loads, word alignment by slip and swap |
| `idle_ctrl` | `rtl/idle_ctrl.sv` | idle entry and exit |

Every module is synthesisable SystemVerilog with a `timescale` of 1 ns / 1 ps. Icarus Verilog compiles
it with `-g2012`, and Yosys reads it with `read_slang`.
Because `force` is a SystemVerilog keyword, the top-level port is the escaped identifier `\force `.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `clk` | in | 1 | word clock |
| `rst_n` | in | 1 | asynchronous reset, low active |
| `reg_addr` | in | 8 | register word address |
| `reg_wdata` | in | 16 | register write data |
| `reg_we` | in | 1 | write strobe, one clock |
| `reg_rdata` | out | 16 | read data, combinational on `reg_addr` |
| `up_rise`, `up_fall` | in | 1 each | replica comparator decisions, 1 asks for more capacitance |
| `tune_cap` | out | 5 | replica bank code |
| `ctle_cap` | out | 5 | CTLE bank code register |
| `preset` | out | 3 | CTLE preset of the byte |
| `half` | out | 1 | half-speed mode, from the control register |
| `dly` | out | 7 | strobe delay code of the byte |
| `\force ` | out | 2 | DFE override: 00 unrolled, 01 and 11 the p slicers, 10 the n slicers |
| `thr` | out | 256 | `thr[dq*32 + slicer*8 +: 8]`, slicers even_plus, even_minus, odd_plus, odd_minus; bit 7 set for a positive threshold, bits 6:0 the magnitude in DAC steps |
| `slip` | out | 8 | one pulse of one clock per slip, at least one clock low between pulses |
| `swap` | out | 8 | swap level of each DQ |
| `clk_en` | out | 1 | slicer clock enable, low in idle |
| `bias_en` | out | 1 | bias enable of the CTLE and DAC tails, low in idle |
| `pattern` | out | 1 | pattern the DRAM sends: 0 PRBS7, 1 the word-aligned 0x00FF |
| `word` | in | 128 | demux words, `word[dq*16 +: 16]`, bit 0 first in time, asynchronous |
| `wclk_rx`, `wclk_q` | in | 8 each | demux load clock of each DQ and its copy two strobe cycles later, asynchronous |
| `rx_word` | out | 128 | byte word, every DQ registered in the same cycle |
| `rx_valid` | out | 1 | `rx_word` holds a captured byte word |
| `done` | out | 1 | training ended, with or without success |
| `fail` | out | 1 | training ended in a failure |
| `fail_code` | out | 4 | failure code, see below |

After reset every output is 0 or 1: `clk_en` and `bias_en` are high, `tune_cap` and `ctle_cap` are 16,
every other code is 0 and `rx_valid` is low until a training has grouped the loads.

## Registers

Addresses are word addresses. Read data follows `reg_addr` combinationally. Bits not named read 0.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | read and write | 0 start (write 1 to start a training, reads 0); 1 half; 2 idle request; 3 recapture (write 1 to decide the capture edge again, reads 0) |
| 0x01 | STATUS | read | 0 done; 1 fail; 2 busy; 3 idle; 4 rx_valid; 5 capture on the falling edge; 7:6 byte quarter; 11:8 fail_code; 15:12 step |
| 0x02 | FAIL_DQ | read | 7:0 DQs named by the failure |
| 0x03 | SETTLE | read and write | 7:0 word clocks from `bias_en` to `clk_en` on a full-speed idle exit, reset 3; 15:8 the same at half speed, reset 2 |
| 0x04 | TIMEOUT | read and write | 11:0 time-out of each step in units of 64 word clocks, reset 256; 0 turns the time-out off |
| 0x05 | TUNE | read | 4:0 `tune_cap`; 9:5 `ctle_cap`; 10 tuning done; 11 rise lock pressed an end; 12 fall lock pressed an end |
| 0x06 | LOCKS | read | 4:0 code of the rise lock; 12:8 code of the fall lock |
| 0x07 | CODES | read | 6:0 `dly`; 10:8 `preset`; 13:12 `force`; 14 `pattern` |
| 0x08 | WINDOW | read | 6:0 first and 14:8 last passing delay code of the byte's window |
| 0x09 | SWAP | read | 7:0 `swap` |
| 0x0A | SLIPS_LOW | read | slips of DQ0 to DQ3 since the start, four bits each, DQ0 in 3:0 |
| 0x0B | SLIPS_HIGH | read | slips of DQ4 to DQ7 |
| 0x0C | QUARTERS | read | load quarter of each DQ, two bits each, DQ0 in 1:0 |
| 0x20 + 4 dq + slicer | THRESHOLD | read | 7:0 threshold code of that slicer as driven on `thr`; 14:8 residual in DAC steps |

The step field reads 0 before the first training, then 1 tune, 2 group, 3 delay, 4 p thresholds,
5 n thresholds, 6 re-centre, 7 align and 8 check while a step runs or after it failed, and 9 after a
training that passed.

## Training

You start a training by writing 1 to CONTROL bit 0 with the half bit at the rate in use. Busy rises,
the steps below run in order, and done rises at the end. Fail and the failure code tell how it ended. A
start is ignored while a training runs or while the byte is idle.

1. Tune. The replica loop locks on each comparator alone, first `up_rise` and then `up_fall`. Each lock
   starts from mid-scale (count 256 of 511), moves two counts a decision, and ends after sixteen
   reversals of the decision or 256 decisions. The bank then takes the mean of the two counts, and its
   five most significant bits become `tune_cap`. The rise decision is retimed on the falling edge. At
   the end of the step the CTLE code register takes `tune_cap`.
2. Group. Each DQ's divider starts on its own phase, so the eight loads can lie anywhere in the word
   period. The logic slips every DQ until its `wclk_rx` moves from the last into the first quarter of
   the period, which puts all eight loads on one divider phase, clear of both capture edges while the
   strobe delay is searched.
3. Delay and preset. With `force` = 01 and all 32 thresholds at zero, the logic searches the strobe
   delay at each of the eight presets. A delay passes when all eight DQs count no PRBS7 error. The
   preset with the widest common passing window is kept, and the delay goes to the middle of its
   window.
4. Thresholds. The checkers are seeded once, with `force` = 01 and every threshold at zero at the delay
   just found, where the delay search has shown every bit to be decided right, and they keep that reference
   through both searches. With `force` = 01 the logic then searches even_plus and odd_plus of every DQ at
   once, then with `force` = 10 even_minus and odd_minus. Each slicer is judged on its own decisions only,
   so each threshold goes to the middle of that slicer's own passing range, which takes up its offset.
5. Re-centre. With `force` = 00 and the trained thresholds, the delay is searched again at the kept
   preset and set to the middle of the common window.
6. Align. The DRAM sends the word-aligned pattern (`pattern` = 1, 0x00FF repeated). A DQ whose word is
   the pattern shifted by an odd number of bits toggles its swap (one bit), one shifted by an even
   number slips (two bits). After each slip the capture edge is decided again. At most sixteen tries
   are made.
7. Check. The DRAM sends PRBS7 again, and every DQ must count no error over 256 words with the DFE
   unrolled.

### Searches

The threshold and delay searches use `threshold_search`. It scans its range in coarse steps (codes
-127, -119 and so on to 121, then 127 for a threshold; 0, 8 and so on to 120, then 127 for the delay),
keeps the widest run of passing codes (the first one on a tie), and then halves the gap at each end of
the run until the last failing and the first passing code are one apart. The result is the middle of
the run, rounded down. A search fails when no code passes; a passing run narrower than the coarse step
can fall between two coarse codes and is then missed. Its ports, in order, are `clk`, `rst_n`,
`start`, `pass_valid`, `pass` and the outputs `code`, `dac`, `low`, `high`, `residual`, `busy`, `done`,
`fail`: you apply `code` (or its sign and magnitude form `dac`), measure, and give the verdict with a
one-clock `pass_valid`. `low` and `high` are the run's first and last passing codes.

A delay probe has the capture edge decided again, seeds the checkers from one word and checks the 16 words
after it, which cover every state of PRBS7 twice, in about 30 word clocks. A threshold probe waits four
clocks for the new codes and checks 17 words against the reference kept from the seed, in about 27. A probe
passes only if no counted bit was wrong.

Every code of a search lies from -127 to 127, so the search keeps its codes in eight bits and takes
nine bits only for the differences it compares. It keeps each failing edge code as its gap to the
passing code next to it, which is never more than one stride (8 codes), in four bits, and does the same
for the code before the probe. The searches are sixteen of the seventeen largest blocks of the byte
logic, and this form has about 40 % fewer cells than one with nine-bit registers for every code. A
k-induction proof in SymbiYosys (`tests/test_logic_proof.py`, both the threshold and the delay ranges)
showed that its outputs equal those of the nine-bit form for every input sequence after reset.

The residual threshold error of a slicer is half the uncertainty of its own run's width. The width is
known to within the sum of the two gaps between the last failing and the first passing code at each end,
and the residual register holds half that sum, rounded up, in DAC steps. After refinement both gaps are
one step, so the residual reads 1. A run that reaches an end of the DAC range has no failing code beyond
that end; its residual reads 127, which means unknown. When the conditioned eye is wider than the whole
DAC range, every code passes, the threshold goes to 0 and the offset is not taken up.

The DAC's range follows VDD, as the eye does. On the model's typical and fast parameters, with slicer offsets
drawn at 26.6 mV one sigma and two at −72 mV (the offsets of the case offset_trim_fast), every search ends
on failing codes at both ends. At the slow corner the top of the range bends (about 360 mV at code +127
in the model's table), and the two slicers at −72 mV run their searches to code +127, so only part of their offsets
is taken up and their residuals read 127. The datasheet gives the range at each corner.

### Conditioned error counts

The checker of each DQ seeds its reference (x^7 + x^6 + 1, first bit in bit 0) from the last seven bits
of the first word after a clear, then compares every later word with the reference, so it needs no word
alignment. An all-zero seed is no PRBS7 state and would match a dead input for ever, so it fails the
probe. The delay searches and the check seed afresh in every probe, because a new capture edge can drop
or repeat a word.

The threshold searches cannot seed from their own probes. A probe's first word holds bits of both phases
and, with `force` at 01 or 10, bits that the slicers under search decide against the other conditioned
eye, so one slicer whose code has left its own eye would spoil the reference of both phases. The sequencer
therefore seeds the checkers in a probe of its own before the p search, with every threshold at zero and
`force` = 01 at the delay just found, and holds `check_keep` high through both searches: a clear then
resets the flags only, and the reference runs on with every word. A DQ that counts an error in that seed
probe ends the training with code 5.

In the unrolled DFE the p slicers decide the bits that follow a 1 and the n slicers those that follow a
0. With `force` = 01 the p slicers decide every bit, but only the bits after a 1 meet the p slicer's own
conditioned eye; a bit after a 0 sits two post-cursors lower and would fail a threshold that is right.
The checker therefore counts errors only on bits whose previous bit in its reference is 1 while the p
slicers are searched, and only on bits after a 0 while the n slicers are searched. It counts the even
and the odd word positions apart, because the even slicers fill the even positions when `swap` is 0
and the odd positions when `swap` is 1. The delay searches and the check count every bit.

Training only asks whether a probe saw any error, so each phase keeps a single flag (`error_even`,
`error_odd`) that a wrong counted bit sets and `clear` resets, in place of an 8-bit saturating count.
The count and its 16-bit popcount were the slowest paths in the flow and about a tenth of the cells.
A k-induction proof in SymbiYosys showed that the flag is set exactly when the old count is non-zero,
with the same seed and `bad_seed`, for every input sequence after reset with `check_keep` low. The kept
reference is covered by the checker unit test and the offset_trim case.

### Time-outs and failure codes

Every step runs under a time-out of TIMEOUT × 64 word clocks (16 384 at reset). The longest step, the
delay and preset search, takes at most about 5 600 word clocks, and a whole training about 9 100 (see
Cycle counts). A failure ends the training at once: busy falls, done and fail rise, and the code and the
DQs concerned are kept until the next start.

| Code | Name | Cause |
|---|---|---|
| 0 | none | training passed |
| 1 | tune_end | a lock pressed an end of the count for 64 decisions (a replica out of range or a comparator stuck at one value) |
| 2 | tune_spread | the two locks differ by more than 7.5 % of RC and one code (3 codes up to code 10, 4 up to code 24, 5 above) |
| 3 | capture | a DQ cannot be grouped within ten tries, or a DQ's load lies half a period from the byte's |
| 4 | no_delay_window | no delay passes on all eight DQs at any preset |
| 5 | no_threshold_window | a slicer has no passing threshold, or a DQ counts errors where the checkers are seeded for the threshold searches |
| 6 | no_recentre_window | no delay passes on all eight DQs with the DFE unrolled |
| 7 | no_alignment | a DQ does not show 0x00FF within sixteen tries |
| 8 | check_errors | a DQ counted errors in the final PRBS7 check |
| 9 | timeout | a step ran past its time-out |

## Capture

Each DQ's demux loads its word on its own divider and brings out `wclk_rx` and `wclk_q`, two strobe
cycles later. Both pass through two-flop synchronisers on the rising edge of the word clock, and the
pair gives the quarter of the period in which `wclk_rx` rose: (0,0) the first, (0,1) the second,
(1,1) the third and (1,0) the fourth. The demux changes its word several strobe cycles after
`wclk_rx` rises, close to half a period at both rates (4.3 ns at full speed and 8.1 ns at half speed in
the byte model with the typical block parameters), so the logic counts the load two quarters later than
`wclk_rx`. The byte takes the load quarter that most DQs report (the lowest on a tie) and captures on
the edge farther from the loads: loads in the first and fourth quarter on the falling edge, loads in
the second and third on the rising edge. This keeps the capture edge clear of the word change for any
delay from `wclk_rx` to the change between a quarter and three quarters of a period, 0.2 ns inside
either end. In terms of `wclk_rx`, the byte captures on the rising edge when `wclk_rx` rises in the
first or the last quarter of the period.

The two edges register a word in different cycles where `wclk_rx` rises about a quarter period after
the rising edge, exactly where `wclk_q` rises half a period after it (the word then changes about 7 ns
after the rising edge at full speed). There the eight synchronisers can settle either way, and the
single byte edge keeps every DQ's part of a burst word in one cycle.

A falling-edge capture is retimed to the rising edge, so every DQ's part of a burst word reaches
`rx_word` in the same cycle. A DQ whose quarter lies two quarters from the byte's is a capture failure,
and `rx_valid` stays low while one does.

The edge is decided again after every change of the strobe delay, after every slip, and when you write
CONTROL bit 3 (ignored while a training runs). Words are discarded until it is: the decision takes the
synchronisers' quarters four rising edges after the request, and `rx_valid` returns on the edge after
that.

## Idle

Writing 1 to CONTROL bit 2 requests idle; a training in progress ends first. The logic lowers `clk_en`,
one word clock later `bias_en`, and drops `rx_valid`. In idle, tuning is frozen, every code, the capture
edge and the word alignment are kept, and the CTLE code register is loaded from the replica code while
the CTLE's tails are off. Writing 0 to the bit raises `bias_en`, waits SETTLE word clocks, raises
`clk_en` and resumes capture on the kept edge. The strobe receiver and the demux dividers run through
idle, so no slip is needed afterwards.

SETTLE holds one count for each mode, and an exit waits the count of the mode in force when idle is
left, so a mode changed during idle takes its new count. Each count must cover the wake time of the bias
and of the slicer thresholds in its own word clocks. The reset values, 3 at full speed and 2 at half
speed (30 and 40 ns), cover the bias block's 30 ns wake budget. If the thresholds settle more slowly,
program each count to the wake time divided by its word period, rounded up: the typical block parameters
give a wake time of 51.4 ns (slicer thresholds at codes ±64), which needs 6 at full speed and 3 at half
speed (see the design note on the slicer DAC wake).

## Cycle counts

From the demux load, a rising capture takes one edge, the first rising edge after the word has settled,
and a falling capture two, the first falling edge after the word has settled and the rising edge after
it. Edge n below is the rising edge of the word clock that samples the event named.

| Event | Count |
|---|---|
| rising capture | the demux word as it stands at edge n is in `rx_word` after edge n |
| falling capture | the demux word as it stands at the falling edge half a period before edge n is in `rx_word` after edge n |
| load to `rx_word`, rising capture | the word loaded in the second or third quarter after edge n-1 is in `rx_word` after edge n |
| load to `rx_word`, falling capture | the word loaded in the fourth quarter after edge n-1 or the first quarter after edge n is caught on the falling edge after edge n and is in `rx_word` after edge n+1 |
| load quarter | quarter of `wclk_rx`'s rising edge plus two |
| capture decision | request at edge n, quarters taken at edge n+4, `rx_valid` again after edge n+5 |
| slip | `slip` high for the one clock after edge n, the edge decided again from edge n+2 |
| idle entry | write at edge n: `clk_en` low after n+1, `bias_en` low and `rx_valid` low after n+2 |
| idle exit | write at edge n: `bias_en` high after n+1, `clk_en` high after n+1+SETTLE (the count of the mode), `rx_valid` high after n+5+SETTLE |

The steps take these counts. The measured column is the full-speed training of the logic bench on the
byte model with the block parameters of `model/params_typical.json` (9 123 word clocks, about 91 µs at
100 MHz); the half-speed training took 9 106.

| Step | Bound | Measured |
|---|---|---|
| tune | two locks of at most 256 decisions each | 85 |
| group | at most ten tries of about eight word clocks | 75 |
| delay and preset | eight searches of at most 23 probes, about 30 word clocks a probe | 5 570 |
| p thresholds | the seed probe and at most 39 probes, about 29 word clocks a probe | 1 164 |
| n thresholds | at most 39 probes | 1 137 |
| re-centre | at most 23 probes | 697 |
| align | at most sixteen tries of about eleven word clocks | 111 |
| check | a decision and 257 words | 275 |

## Bench

`python3 tb/logic_bench.py` (or `make logic`) runs the reset test and three unit tests in Icarus, then
the cocotb cases, which close every loop of the logic around the byte model of `model/byte.py` with the
typical block parameters of `model/params_typical.json`, and one case on the fast corner's parameters of
`model/params_fast.json`. The whole bench takes about two minutes of one core. `tb/train.py` gives other scripts one training:
`train(params_path, half=False, phase=0, seed=1, folder=...)` returns the trained codes and writes them to
`codes.json` in the folder.

| Case | What it checks |
|---|---|
| full_speed_training | a training at 1.6 Gb/s passes, every capture is at least 200 ps from a word change, 64 words of every DQ arrive error-free, on the DRAM word boundary, in order and in one cycle |
| idle | codes, capture edge and alignment kept over idle; SETTLE, programmed from the model's bias wake time, honoured; the first valid word and 64 more error-free after the exit |
| idle_mode_change | distinct counts for the two modes; a change to half speed during idle, then back to full speed during a second idle: each exit waits its own mode's count, and 64 words are error-free after the second |
| byte_word_tie | `wclk_q` exactly half a period after the rising edge (`wclk_rx` about a quarter), split per DQ at random by 1 ps; sixteen decisions take both edges, and known non-PRBS words arrive in order with every DQ in the same cycle |
| ctle_register | `ctle_cap` changes only at the end of tuning or in idle |
| half_speed_training | as the first case at 0.8 Gb/s |
| delay_sweep | with the strobe delay table stretched twice, the delay search carries the loads across the capture edge, the edge follows, and the training passes with no capture inside a word change |
| offset_trim | +40 mV on the even_plus slicer of every DQ, neighbours silent: every trained threshold, with its slicer's offset, lies within 5 mV of the middle of that slicer's own conditioned eye and within its residual register (in DAC steps) |
| offset_trim_fast | on the fast corner's block parameters (`model/params_fast.json`), slicer offsets drawn at 26.6 mV one sigma with a fixed seed, one p and one n slicer at −72 mV, neighbours silent: no residual register reads 127, and every trained threshold lies within 5 mV and within its residual register of the middle of its own conditioned eye |
| tune_end | a replica that asks for more capacitance at every code ends in code 1 |
| stuck_comparator | `up_fall` stuck at 0 ends in code 1 |
| tune_spread_fast_end | the bank scaled to lock at code 24 with the word clock at 50.5 % duty and the comparators' offsets 12.9 mV either way (three sigma of their difference): the tuning ends without a failure |
| no_eye | a DQ whose slicers decide 0 at every delay ends in code 4 naming that DQ |
| timeout | a time-out of 128 word clocks ends in code 9 |
| search_unit | `threshold_search` alone in Icarus: windows of eight codes or more anywhere in the range, both ends and no window; edges, middle, residual, sign and magnitude, at most 39 probes |
| checker_unit | `prbs7_checker` alone: random flipped bits flagged by condition, phase and swap, afresh and with a kept reference over clears that come with a garbled word; an all-zero input fails its seed |
| capture_unit | `word_capture` alone: load quarters, majority, edge and spread for 2 000 random divider levels |

The bench prints `failures`, `cases` and `reset_unknowns` as its last lines.

## Flow

`python3 flow/flow.py` (or `make flow`) takes `byte_ctrl` through the stock OpenROAD-flow-scripts flow
in `$FLOW_HOME` on sky130hd. The run lives in `build/flow` (results, logs, reports and the make log), and
every call starts it afresh; `--keep` lets make redo only what is out of date. The script runs the flow
on `NUM_CORES` threads (4 when the variable is unset), prints its progress on stderr and its figures on
stdout, and exits non-zero when a step fails or a figure cannot be read. It is the sign-off bench
`flow`.

The constraints are in `flow/byte_ctrl.sdc`:

| Item | Value |
|---|---|
| clock | `clk`, 10 ns, which also covers the half-speed mode at 50 MHz |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| inputs and outputs | 2 ns late and 0 ns early, a fifth of the period, counted from the mean clock arrival at the registers |
| `up_fall` | counted from the falling edge, on which the fall comparator decides |
| `wclk_rx`, `wclk_q` | false paths, since both enter two-flop synchronisers |
| drive and load | `sky130_fd_sc_hd__buf_2` on every input, 10 fF on every output |

The flow repairs timing at two corners, slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`), with a hold
margin of 0.1 ns and a setup margin of 0.3 ns. Repair after the clock tree runs in `flow/post_cts.tcl`,
which reads the constraints again so that the port budgets follow the built tree. The script then
times the routed layout once for each corner, in its own OpenROAD session with only that corner's
Liberty loaded, on wires extracted with the kit's maximum (slow) or minimum (fast) RC rules.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | Yosys reads the SystemVerilog with its own `read_slang` |
| `SYNTH_ARGS` | `-noabc` | without it, adders on sky130hd become slow ripple chains |
| `ADDER_MAP_FILE` | empty | see the note on adder extraction |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.50 | room for the router on met1 |
| `GPL_ROUTABILITY_DRIVEN` | 0 | see the note on placement run time |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | met1 and met2 derated by 50 % and 30 % in global routing, see the note on routing |
| `MAX_REPAIR_ANTENNAS_ITER_DRT` | 1 | each antenna repair after detailed routing routes the block again |

| Figure | Meaning |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | worst setup and hold slack over both corners |
| `setup_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_slow_ns`, `hold_slack_fast_ns` | the same at each corner |
| `violations` | DRC violations left by the detailed router |
| `cells` | instances with a signal pin, so without fill, tap and decap cells |
| `core_area_um2` | core area |
| `wall_s` | wall time of the whole script |
