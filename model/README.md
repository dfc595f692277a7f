# Block parameters

`model/blocks.py` measures the parameters of the bit-level model on the transistor netlists of one corner and
writes them to a JSON file. Every figure comes from an ngspice run of the schematic netlist through the decks
under `benches/model/`, which the script fills with the corner's model header, the leaf netlist and the codes
that earlier runs found. Nothing is taken from a table or a default: a run that fails, a value that is missing
or out of its range, or a check that misses stops the script with a message and a non-zero exit.

## Running it

Inside the sign-off command, as the `model` and `lane` benches run it, the script takes the header and the
netlist from `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`, the corner from `SIGNOFF_CORNER`, `SIGNOFF_VDD`,
`SIGNOFF_VDDQ` and `SIGNOFF_TEMP`, and works in `SIGNOFF_DIR`. Another script can call it directly:

```python
import blocks                                   # model/ is on sys.path
params = blocks.measure(settings, folder, jobs=2)
```

where `settings` holds `corner`, `vdd`, `vddq`, `temp`, `header` and `netlist`. From the project root you can
also run it on its own:

```
python3 model/blocks.py --corner typical --out model/params_typical.json
```

With `--corner` the script writes the model header of that corner of the locked limits and joins the leaf
netlists of `build/cells` in the library order of `signoff/slice.toml`, as the sign-off command does, into
`build/blocks/CORNER/corner/`. Run `make cells` first. `--jobs` sets how many ngspice runs go at once (2 by
default), and `--folder` moves the scratch folder. Progress goes to stderr, and a few summary figures go to
stdout as `name = number`.

`model/params_typical.json` and `model/params_fast.json` were made this way at the typical and fast corners from
the schematic netlists, and their first key `generated_by` says so. The logic bench runs on the typical set, and
its case `offset_trim_fast` on the fast one. Make both again after any change to a cell.

## Parameters

Times are in the unit that the key names, voltages at the slicer input are differential (outp minus outn).

| Key | Unit | Deck | Meaning |
|---|---|---|---|
| `corner`, `vdd`, `vddq`, `temp` | V, °C | | corner of the run |
| `tuned_cap`, `tuned_cap_half` | code | `replica_rc.sp` | bank code nearest to where the replica time constant crosses 4.55 ns (9.1 ns with the legs doubled) |
| `replica.rc_ns`, `replica.rc_half_ns` | ns | `replica_rc.sp` | time constant at all 32 codes, interpolated between the measured codes 0, 10, 21 and 31 |
| `replica.target_code`, `replica.target_code_half` | code | `replica_rc.sp` | fractional code of the crossing |
| `replica.offset_rise_mv`, `replica.offset_fall_mv` | mV | | comparator offsets, 0 at a corner (mismatch is judged on its own) |
| `pulse.dt_ps` | ps | | grid of every pulse list, which starts at the DRAM driver's bit start |
| `pulse.full.presets`, `pulse.half.presets` | mV | `pulse.sp` | single-bit response of the victim at the slicer input for each preset, at the tuned code |
| `pulse.*.xtalk_a`, `pulse.*.xtalk_b` | mV | `crosstalk.sp`, `ctle_ac.sp` | single-bit response of each neighbour at the victim's slicer input |
| `pulse.*.level_mv` | mV | `pulse.sp` | slicer input after a long run of zeros |
| `pulse.*.ones_mv` | mV | `pulse.sp` | slicer input after 24 ns of ones, just before the victim falls |
| `pulse.*.step_end_mv` | mV | `pulse.sp` | step response at the end of the record, over the zeros level |
| `pulse.*.fall_mv` | mV | `pulse.sp` | falling step plus rising step over 12 ns from the bit start, for each preset (fall correction) |
| `pulse.*.cap`, `pulse.*.ui_ps`, `pulse.*.common_mode_v` | code, ps, V | `pulse.sp` | bank code, bit time and slicer input common mode of the run |
| `slicer.dac_codes`, `slicer.dac_mv` | code, mV | `slicer_dac.sp`, `slicer_threshold.sp` | threshold over code 0's trip point at every eighth code and the ends |
| `slicer.offsets_mv` | mV | `slicer_threshold.sp` | trip point at code 0 of even_plus, even_minus, odd_plus and odd_minus |
| `slicer.clk_to_q_ps` | ps | `slicer_timing.sp` | clock edge to q or qn, 10 mV beyond the trip point, worst of both signs |
| `slicer.aperture_ps` | ps | `slicer_timing.sp` | time between the 10 % and 90 % points of the sampling aperture |
| `slicer.sampling_ps` | ps | `slicer_timing.sp` | middle of the aperture after the clock edge at the slicer pin |
| `strobe.insertion_ps`, `strobe.insertion_clkb_ps` | ps | `strobe_insertion.sp` | DQS pad crossing to the clk (clkb) rising edge it launches, delay code 0 |
| `strobe.insertion_half_ps`, `strobe.insertion_half_clkb_ps` | ps | `strobe_insertion.sp` | the same in half mode |
| `strobe.clk_from` | | `strobe_insertion.sp` | DQS crossing (`rise` or `fall`) that launches clk |
| `strobe.flight_ps`, `strobe.flight_half_ps` | ps | `strobe_insertion.sp` | DRAM driver's bit start to the DQS pad crossing |
| `strobe.dly_ps`, `strobe.dly_half_ps` | ps | `strobe_delay.sp` | extra delay of each of the 128 codes over code 0 |
| `bias.wake_ns` | ns | `bias_wake.sp` | en rising to the CTLE current and the slicer thresholds within 1 % of final, the latest of them |
| `bias.settle_ns` | ns | `bias_wake.sp` | the same for each quantity alone |
| `clk_buf.enable_ns` | ns | `clock_enable.sp` | en rising to the first full clk and clkb pulse, upper bound over the strobe phase |
| `clk_buf.disable_ns` | ns | `clock_enable.sp` | en falling to the end of the last clk or clkb pulse, upper bound |
| `clk_buf.buffer_ps` | ps | `clock_enable.sp` | strobe source edge to clk in steady state |
| `dfe_sel.delay_ps` | ps | `slicer_timing.sp`, `demux_timing.sp` | clock edge to de or do valid: the slicer's clock to output plus the selection delay |
| `dfe_sel.mux_ps` | ps | `demux_timing.sp` | selected slicer output to de or do |
| `demux.word_delay_ps`, `demux.unstable_ps` | ps | `demux_timing.sp` | middle and width of the window after the loading clkf edge in which the 16 word bits change |
| `demux.word_first_ps`, `demux.word_last_ps` | ps | `demux_timing.sp` | first and last word bit change after the loading clkf edge |
| `demux.wclk_rx_delay_ps`, `demux.wclk_rx_advance_cycles` | ps, cycles | `demux_timing.sp` | wclk_rx rises this long after the last clkf rising edge before it, which comes this many strobe cycles before the loading edge |
| `demux.wclk_rx_before_load_ps` | ps | `demux_timing.sp` | wclk_rx rising to the loading clkf edge, the same instant in one figure |
| `demux.wclk_q_delay_ps`, `demux.wclk_q_advance_cycles`, `demux.wclk_q_before_load_ps`, `demux.wclk_q_source` | ps, cycles | `demux_timing.sp` | the same for wclk_q, and whether the netlist had it |
| `demux.wclk_rx_fall_delay_ps`, `demux.wclk_rx_fall_advance_cycles`, `demux.wclk_q_fall_delay_ps`, `demux.wclk_q_fall_advance_cycles` | ps, cycles | `demux_timing.sp` | each word clock rises this long after the last clkf falling edge before it, the one that follows the clkf rising edge this many strobe cycles before the load |
| `demux.pipeline_bits` | bits | `demux_timing.sp` | bit 15 of a word is the bit decided this many bits before the even bit that the loading edge samples |
| `demux.reset_first_load` | edge | `demux_timing.sp` | clkf rising edge after the release of rst_n that loads the first word, counting from 1 |
| `slicer.trip_resolution_mv` | mV | `slicer_threshold.sp` | resolution of the trip point search |

## How each part is measured

**Replica.** `replica_rc.sp` steps the word clock once up and once down through 50 Ω into replicas at codes 0,
10, 21 and 31, with and without half. Each replica is timed while it charges from its rail, from the driver
crossing vdd/2 to 63.2 % of its way to vdd, and the two replicas are averaged. A falling node is not timed,
because an off bank unit below it clamps on its switch junction and adds its capacitance, which the loop's own
swing does not do. The bank is linear in code, so the table between the measured codes is interpolated.

**Pulses.** `pulse.sp` drives the victim's `wdrv` from zeros to a one with a 60 ps edge through the DQ channel
with 1 pF pins into `pad_esd`, `term` and the CTLE loaded by four slicers, the neighbours ending on their own
pads and terminations. The victim stays high for 24 ns and then falls with the same edge. VREF comes from the
1428.6 Ω and 3333.3 Ω divider with 10 pF, and the CTLE and slicer DACs take their bias from the bias cell with
IREF at 20 µA. The run starts from the operating point, which is the level after a long run of zeros. The pulse
is the rising step minus itself one bit later, over 12 ns. The ones level is read just before the fall. An
operating point with the victim held high is not used for it, because at the slow corner ngspice finds a false
solution there with the pad 0.27 V below VDDQ. One deck runs four presets in turn. Each run keeps a 25 ps
step ceiling over the rise record and from 1 ns before the fall to its end, and takes the rest of the hold,
where nothing is recorded, in steps of up to a fiftieth of the run (note "Model measurement cost").

The CTLE's dq input device leaves saturation when the pad nears VDDQ, so the receiver is not linear. Its gain is
compressed at the top of the swing and full at the bottom. A fall from a one therefore starts later and settles
more slowly than a rise, and the zeros that follow a one sit higher than superposed pulses put them.
`fall_mv` is the falling step plus the rising step, each taken from its level before the edge, over 12 ns from
the bit start. It is zero for a linear receiver. Over the eight presets and both rates it peaks at 60 to 129 mV
near the edge at the fast corner, 94 to 150 mV at typical and 118 to 187 mV at slow, and it is still 5 to 25 mV
at 12 ns (`blocks.py --corner` runs of the schematic netlists).

The slicers are held in reset. Held in evaluation, a slicer's balanced latch is also an operating point, and it
resolves at a random instant of the transient with a kick of millivolts on the slicer input. Their larger input
capacitance in evaluation changes the pulse by less than a millivolt at the typical corner. The runs use
ngspice's default tolerances, which leave about a millivolt of Newton error on the slicer input while a driver
switches elsewhere in the deck.

The slicer input still moves by a few millivolts after 12 ns, as the channel's dielectric loss and VREF's 10
ns time constant settle. Compare `ones_mv - level_mv` with `step_end_mv` to see how much of the step the record
leaves out (1 to 5 mV at every corner in the blocks runs above), and add it if your run holds long strings of
equal bits.

**Crosstalk.** `crosstalk.sp` steps each neighbour alone in its own copy of the channel and receiver and records
the victim pad. `ctle_ac.sp` gives the small-signal transfer from the pad to the slicer input for every preset
in both modes, and the script applies it to the recorded pad voltage. The same receiver in `crosstalk.sp`
(preset 0, full speed) gives the crosstalk directly, and the script stops if the two differ by more than 10 % of
the peak plus 0.3 mV from 100 ps before the crosstalk reaches the pad on. Crosstalk at the pad is a few
millivolts, so the CTLE is linear for it.

**Slicer.** `slicer_dac.sp` reads ap minus an at each code from the operating point. `slicer_threshold.sp`
searches the trip points of the lane's four slicers at code 0 and of slicers at ±32, ±64, ±96 and ±127, driven
from the CTLE output common mode through 400 Ω, from the first decision after reset. The difference between trip
point and DAC voltage is interpolated in code between these codes, and `dac_mv` is the corrected DAC voltage
minus the trip point at code 0. `slicer_timing.sp` steps the input across the clock edge and searches the
instant at which the decision flips for steps of -18 to +2 mV, -10 to +10 mV and -2 to +18 mV about the trip
point. For a linear sampler these are the 10 %, 50 % and 90 % points of its sampling function.

At a corner the four offsets are the same systematic offset. In a run with mismatch the four instances of this
deck draw their own mismatch, which is not that of the lane's slicers, because the deck holds other devices in
another order.

**Strobe.** `strobe_insertion.sp` drives DQS and DQS# from two `wdrv` cells through the DQS channel into
`spice/strobe_path.sp` at delay code 0 with eight `spice/slice_load.sp` loads, in both modes. Each edge is
followed through the receiver and the delay line by count from the quiet start, and each clock edge is matched
to the delay-line edge just before it, because the clock gate drops the first pulses while it opens.
`strobe_delay.sp` runs the delay line alone, loaded by the input stage of `clk_buf`, at codes 0, 42, 85 and 127
and times the second rising edge, which is settled. A cubic through these codes gives all 128 codes, and the
script stops if it misses code 106 by 3 ps or more. The line adds the same delay before `clk_buf` on the whole
path, so the table from the line alone adds to the insertion at code 0.

**Clock enable and bias.** `clock_enable.sp` raises the enable of `clk_buf`, loaded by eight slices, at eight
phases of the strobe, and lowers it again in each test. The largest delay plus one phase step bounds the delay
at any phase. `bias_wake.sp` starts from the idle operating point and raises `en` through 1 kΩ. It times the
CTLE's supply current and the threshold voltage of slicers at codes +11 and +64 to within 1 % of final.

**Selection and demux.** `demux_timing.sp` runs `clk_buf` with the byte's load, `dfe_sel` in unrolled mode and
the demux from a reset released in a low phase of clkf. The slicer outputs are a PRBS7 stream that changes at
the slicer's clock to output after each clock edge. The script finds each word in the sent stream, which gives
the pipeline, and times each word bit, wclk_rx and wclk_q against the clkf edges. The word clocks are given
against the last clkf rising edge before them, whatever edge launches them inside the demux, so at a fast corner
the delay can come close to a strobe period and the advance grows by one. Use the advance and the delay together, or
the time before the load. The deck runs at full speed only. The demux's ring steps on clkf falling edges, so the
word clocks are also given against the last falling edge before them. That delay is 574 to 868 ps with the same
advance at every corner, and it holds at half speed, where the falling edge comes 1.25 ns after the rising one
instead of 0.625 ns. The model takes the word clocks from these keys.

## Run time

The script runs 15 ngspice decks, at most `--jobs` at once, each in its own folder, and the four pulse decks take
about half of the CPU time. On a machine shared with other work (load near six on eight cores), a run with two
ngspice at once took 139 s at the slow corner, 135 s at typical and 166 s at fast, with 256 to 304 s of ngspice
CPU time.

# Byte model

`byte.py` runs a byte of eight DQ slices on one strobe, bit by bit, one word clock period for each call of
`cycle()`. Every circuit figure comes from the corner's parameter file described above. The cocotb bench of the
logic drives it, `longrun.py` runs a million bits on each DQ at the trained codes, `link.py` computes the read
latency and the idle exit event by event, and `model_bench.py` is the `model` command bench that runs all of
them at a corner.

## Use

```python
from byte import ByteModel, load_params
byte = ByteModel(load_params("params.json"), half=False, seed=1, phase=0)
up_rise, up_fall = byte.replica(tune_cap)
words = byte.cycle(controls)          # eight DqWord, one for each DQ
```

`load_params` stops with `ParamsError` on a missing key, a list of the wrong length, a value that is not a
finite number, falling DAC codes or an even `pipeline_bits`.

| Argument | Default | Meaning |
|---|---|---|
| `half` | False | 0.8 Gb/s, with the `half` pulses, the half-mode strobe delays and `rc_half_ns` |
| `seed` | 1 | skews, slicer offsets and divider phases of DQs 1 to 7, neighbour patterns, noise and garbage bits |
| `phase` | 0 | word clock phase in sixteenths of its period, where 0 is the phase of the transistor lane |
| `noise_mv`, `jitter_ps` | 0 | rms gaussian noise on every sample and jitter on every sampling instant |
| `strobe_start_ns` | 3.0 | instant at which the DRAM starts bit 0 with the first rising strobe edge |
| `reset_release_ns` | 15.0 | release of DQ 0's demux reset |
| `wclk_rise_ns` | 2.5 | first rising word clock edge at phase 0, so that edge n lies at `wclk_rise_ns + phase·T/16 + n·T` |
| `reset_dly` | None | strobe delay code in force at DQ 0's reset release, or the code of that cycle when None |

The defaults are the timing of the transistor lane, so DQ 0 at phase 0 loads the same words at the same instants
as the lane does with the same codes.

`cycle()` takes the logic's outputs of one rising word clock edge and returns, for each DQ, the word that the
demux loads in that period (`word`, bit 0 first in time), the instant after the period's rising edge at which
the outputs change (`change_ns`) and the half-width of the window in which the 16 bits settle (`unstable_ns`),
the rising edges of `wclk_rx` and `wclk_q` in the period, the index of the sent bit that landed in bit 0
(`first_bit`, −1 for garbage) and `loaded`, which is False in the one period that a slip leaves without a load.
Compare a received word with `byte.sent_word(first_bit)`. `byte.save_trace(path)` writes the controls and words
of every cycle for `plot_training.py`.

## Slicer input and decisions

Bit k leaves the DRAM at `strobe_start + k·UI`. The slicer input of a DQ is its preset's zero level plus the
victim's single-bit pulse for every bit sent, plus the crosstalk pulses of two neighbours that run their own
PRBS9 and PRBS11 (DQ 0 uses the lane's neighbour patterns). The DQS edge of strobe bit k launches a slicer clock
edge at `k·UI + flight_ps + insertion_ps + dly_ps[dly]` after the DRAM's start of bit 0 (clkb takes
`insertion_clkb_ps`, half mode takes the `_half` keys, and `clk_from = "fall"` adds one UI), and the slicer
samples `slicer.sampling_ps` later, plus the DQ's skew. clk takes the even strobe bits and clkb the odd ones. A
decision carries the sent bit whose pulse is largest at that instant (the cursor). With the typical parameters
the strobe path is about three UI slower than the data path, so each clock edge samples the bit sent three UI
after its own strobe bit.

A sample whose bit is a zero after a one also takes the preset's fall correction at its time from the start of
the first zero of that run. Ones take none, because the compressed top of the CTLE hides the history of the
pad there. A run of zeros longer than the 12 ns record falls back to the superposed pulses. The bit of an
instant is again the one whose pulse is largest there.

Each DQ has a skew drawn uniformly within ±25 ps and four slicer offsets of 8 mV sigma. DQ 0 has no skew and
takes the lane's own offsets from `slicer.offsets_mv`. A slicer decides 1 when its input exceeds the DAC voltage
of its code, interpolated in `dac_codes` and `dac_mv`, plus its offset. With `force` 00 the p slicer of a phase
decides after a 1 and the n slicer after a 0. 01 and 11 always use the p slicers and 10 the n slicers.

The pulses exist only at the bank code they were taken at (`pulse.*.cap`). When `ctle_cap` lies more than two
codes from it, or `half` disagrees with the model, the slicer input is invalid, and so is every sample until
`bias.wake_ns` after `bias_en` rises.

## Demux

The model follows the demux structure. clk shifts both 1:8 chains. Chain a takes the even decision retimed on
clkb and chain b the odd decision. With swap, chain a takes the odd decision of the cycle before and chain b the
even one, which moves the word one bit earlier. The divide-by-8 counts clkf edges, which never stop. The load on
clkf rising edge M holds the bits that the clock edges sampled from 2M − 15 − `pipeline_bits` to 2M −
`pipeline_bits`.

The ring steps on clkf falling edges, and `reset_first_load` counts clkf rising edges after a release in a low
phase of clkf. DQ 0 therefore loads first on the rising edge that follows `reset_first_load − 1` falling edges
after its release, whatever the phase of the release. The other seven DQs start at a divider phase drawn from
the seed. `wclk_rx` and `wclk_q` rise at their delays after the clkf edges that lie their advance cycles before the
load, and the outputs change `word_delay_ps` after the load edge. A rising slip drops the divider clock two clkf
edges later (`demux.slip_delay_edges`), so every later load is one strobe cycle, two bits, later.

A word is garbage (`first_bit` −1, random bits) when any bit was decided on an invalid input, a bit is missing
because the slicer clocks were stopped, or the bits are not consecutive, as during a swap change.

## Idle

`clk_en` low stops the slicer clocks and the chains after `clk_buf.enable_ns`. clkf, the divider and the loads
go on, so the alignment is kept. `bias_en` low makes the slicer input invalid until `bias.wake_ns` after it
rises again. Words that hold a bit decided in between are garbage.

## Replica

`replica(code)` returns up (raise C) for a comparator when `rc_ns[code]` lies below 4.55 ns (9.1 ns at half
speed) less 2.2 % for every 16 mV of that comparator's offset. A positive offset raises the comparator's
threshold, which lowers the lock.

## Long runs, latency and idle exit

`longrun.py` runs 10^6 bits of PRBS15 on every DQ at the trained codes with 2 mV rms noise and 10 ps rms jitter,
seeded. The slicer input of each stream is one period of a circular convolution of the bits with the pulse
sampled at the trained instant, plus the fall correction of each zero after a one, and each bit's jitter enters
through the first and second derivatives of both.
The unrolled DFE is resolved without a loop. The error count is an estimate under these assumptions, over the
bits counted.

`link.py` aligns the byte at each of the sixteen word clock phases the way training does, by slips and swap
until every word starts on a DRAM word. It then follows one word from the pad to `rx_word`, and runs an idle
stop and exit. It uses the cycle counts of the byte logic document. The idle control sees the register write one
edge after it is registered, the clocks return `settle` cycles after the bias (3 at reset), words are discarded
for four cycles after that, and the byte's edge comes from the quarter in which `wclk_rx` rises, moved on by two
quarters. A falling-edge capture is retimed on the next rising edge, and a word must be stable 200 ps before its
edge. The worst of the sixteen phases is reported at both rates.

## The model bench

`model_bench.py` runs as the `model` command bench at every corner. It measures the blocks into
`$SIGNOFF_DIR/params.json`, trains the logic at both rates through `tb/train.py`, and prints:

| Figure | Meaning |
|---|---|
| `latency_ns`, `latency_half_ns` | first bit of a word at the pad to the byte word in `rx_word`, worst phase |
| `wake_ns`, `wake_half_ns` | idle-exit command to the first error-free byte word that the logic flags valid, worst phase |
| `full_errors`, `half_errors` | errors over the byte in the long runs, an estimate as above |
| `full_bits`, `half_bits` | bits compared on each DQ |
| `eye_mv`, `eye_half_mv` | eye of DQ 0 at the slicer input at the trained instant, no DFE credit, two PRBS7 periods |
| `eye_worst_dq_mv`, `eye_half_worst_dq_mv` | the smallest eye of the eight DQs |
| `window_ps`, `window_half_ps` | strobe delay range over which DQ 0's estimated error rate stays below 10^-12 |
| `loop_margin_ps` | one UI less the clock edge to de and do |
| `sampling_ns`, `cursor` | DRAM bit start to the trained sampling instant, and the strobe bit less the bit sampled |
| `record_dc_error_mv` | step at the end of the pulse record less the step after 24 ns, at the trained preset |
| `train_fail_code`, `train_fail_code_half` | failure code of the training at each rate, 0 when it passed |
| `reset_load_moves` | 1 when the trained delay code moves DQ 0's first load after reset against code 0 |

A training that fails does not stop the bench. It prints the failure code, leaves out the figures that need
that rate's codes (errors, bits, latency, wake, eye and window of that rate) and names them on stderr, and goes
on with the other rate. A part that raises leaves its own figures out in the same way, and the bench then exits
non-zero after printing the rest. A failed block run still stops the bench, since no figure stands without it.

Other scripts use its steps: `prepare(settings, folder)` returns the parameters and the codes of both trainings,
passed or failed, and `evaluate(params, codes_full, codes_half)` returns the figures and the parts that failed.
`run_training()` returns the codes of a training that passed and raises on one that failed, for the lane.
Progress goes to stderr, and the output of the block runs and the trainings goes to `blocks.log` and
`train.log`.

The logic resets the strobe delay to code 0, so during training DQ 0's divider phase is set at code 0. When
`reset_load_moves` is 1, a lane that applies the trained code before its demux reset is released loads every
word two bits away from the training, so hold the delay at code 0 until after the release. `link.replay()` gives
the words of every cycle with the trained codes and slips pulsed in the cycles you give. The lane folds its eye
at the clock crossings, so compare it with `byte.eye(codes, shift_ns=-byte.sampling_shift)`, which moves the
model's instant back from the middle of the slicer's aperture to the clock edge.

The pulse records end before the slowest part of the step has settled. Superposed pulses then place the average
slicer input about half of `record_dc_error_mv` away from the transistors, 1 to 3 mV, and the thresholds trained
on the model carry that shift into the lane.

## Pattern check

`pattern_check.py` drives the receiver of `pulse.sp` with 282 bits of PRBS7 on the victim and the lane's patterns
on the neighbours, at the pulse runs' bank code and a preset and delay code from a training, and compares the
transistors' slicer input with the model's at the model's sampling instants. It prints the eye of both, the
model's error against the transistors, the rms, ones and zeros differences, and the model's eye without the fall
correction (`eye_linear_mv`). Unlike the lane, it holds the
slicers in reset and has no strobe path, so it checks the slicer input alone in about two minutes of one core.

```
python3 model/pattern_check.py --corner slow --params params.json --codes train_full/codes.json
```

These runs on the schematic netlists took the block parameters of this version and the codes that the logic
trained on them. The last column is `eye_linear_mv` with its error.

| Corner | Preset, dly | Transistor eye | Model eye | Error | Rms difference | Model eye without `fall_mv` |
|---|---|---|---|---|---|---|
| slow | 1, 78 | 463.4 mV | 458.5 mV | 1.1 % | 14.4 mV | 545.1 mV, 17.6 % |
| typical | 1, 70 | 481.7 mV | 470.0 mV | 2.4 % | 10.7 mV | 526.8 mV, 9.4 % |
| fast | 3, 38 | 496.9 mV | 493.1 mV | 0.8 % | 5.0 mV | 513.2 mV, 3.3 % |
| slow, half speed | 0, 54 | 353.3 mV | 379.3 mV | 7.4 % | 25.4 mV | 446.2 mV, 26.3 % |
| fast, half speed | 6, 91 | 261.7 mV | 260.9 mV | 0.3 % | 3.6 mV | 271.6 mV, 3.8 % |

At full speed the model still puts the ones 4 to 9 mV low and the zeros 3 to 15 mV high on average, so its eye
errs on the small side. At half speed and the slow corner its weakest ones sit higher than the transistors',
and its eye is 7 % too large. No correction covers the rise yet.

`plot_margin.py` draws the eye and the estimated error rate of every DQ over the strobe delay codes.
`plot_training.py` draws the codes that the logic drove, cycle by cycle, from the trace that training saves.
