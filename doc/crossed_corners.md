# Crossed corners

The three locked corners of the specification pair slow transistors with a hot die, a low supply and high passives (slow), and fast transistors with a cold die, a high supply and low passives (fast). The supply range (1.8 V ±5 %) and the temperature range (−20 to 105 °C) allow the other crossings as well: slow transistors on a cold die, fast transistors on a hot die at a low supply, and passives that lean against the transistors. This document records one run of each block's shortest bench at those crossings. The locked corners, their rows and `signoff/slice.toml` are unchanged, and none of these runs takes part in CI.

Every figure below comes from the schematic netlists in `build/cells` (no layout), simulated in ngspice 45 with the SKY130 models through `signoff sim`. No mismatch sample was run, and ngspice devices are silent in a transient.

## Running the crossings

The configuration `benches/crossed/crossed.toml` (kind models) holds the crossed corners, the benches and the rows. It sits outside `signoff/` because CI runs every configuration there. Run everything with

```
make crossed
```

which builds the cells and the logic first (`make all`) and then runs each bench at its crossings with `signoff sim benches/crossed/crossed.toml BENCH --corner A,B,C,D`, writing to `build/signoff/crossed/BENCH`. The target runs every bench before it fails, and it fails while any row is missed. To run one bench at one crossing, use

```
signoff sim benches/crossed/crossed.toml slicer --corner slow_cold
```

Note that `--corner` replaces the corners of each row, so a row that the architecture holds at the slow transistors only (clock to output, mux and latch delay, delay step) or at the fast transistors only (delay range) is judged at every crossing that you name. Read those rows only at their own transistor corner. Expect about 200 CPU-minutes for the whole target on a loaded machine, most of it in `strobe_dly`, `demux`, `strobe_path` and `tune`.

## Corners

| Corner | Transistors | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| `slow_cold` | ss | 1.71 V | −20 °C | high |
| `fast_hot_low` | ff | 1.71 V | 105 °C | low |
| `slow_fets_fast_passives_hot` | ss | 1.71 V | 105 °C | low |
| `slow_fets_fast_passives_cold` | ss | 1.71 V | −20 °C | low |
| `slow_fets_fast_passives_cold_high` | ss | 1.89 V | −20 °C | low |
| `fast_fets_slow_passives_cold` | ff | 1.89 V | −20 °C | high |
| `fast_fets_slow_passives_hot_low` | ff | 1.71 V | 105 °C | high |

VDDQ equals the supply at every corner.

## Passives against transistors

For the two crossings of passives against transistors, the supply and temperature are chosen for each block as the worse of its cases. Where the bench is short, both cases were run and the table gives the pair, the chosen case first. Elsewhere the choice follows from the pure crossings against the locked corners, as the reason says.

| Block | ss, res and cap low | ff, res and cap high | Reason |
|---|---|---|---|
| channel, pad_esd | 1.71 V, 105 °C | 1.71 V, 105 °C | The clamp junctions grow with temperature and with less reverse bias. Pad 205.1 fF against 198.5 fF (ss), 201.4 fF against 195.7 fF (ff). |
| term | 1.89 V, −20 °C | 1.71 V, 105 °C | The lowest resistance comes with the strongest switch and the poly's positive temperature coefficient, the highest with the opposite. 51.5 Ω against 57.8 Ω (ss), 72.5 Ω against 64.8 Ω (ff). |
| wdrv | 1.89 V, −20 °C | 1.71 V, 105 °C | As for term. 32.3 Ω against 36.7 Ω (ss), 46.5 Ω against 40.0 Ω (ff). |
| ctle, ctle_saturation | 1.71 V, 105 °C | 1.71 V, 105 °C | Low thresholds and a low supply leave the least drain headroom. Before the headroom change the saturation margin was −23.1 mV against +16.9 mV (ss) and −138.4 mV against −90.8 mV (ff), the lowest preset's boost 0.97 dB against 0.52 dB (ss), and the DC gain a shade lower in the other case (0.403 against 0.405 at ss, 0.414 against 0.412 at ff). On the changed CTLE the margin is +91.9 mV against +90.4 mV (ss) and −28.5 mV against −16.3 mV (ff), so the chosen case stays the worse one. |
| slicer | 1.71 V, −20 °C | 1.71 V, 105 °C | At 1.71 V the ss latch is slower cold (326.1 ps at `slow_cold` against 283.6 ps at the locked slow corner in the slicer design note, Results), and the DAC step was smallest with low passives and cold and largest with high passives and hot. Since the DAC's current is VDD/2 over a res_high_po, the step no longer follows the passives. |
| dfe_sel, demux | 1.71 V, −20 °C | 1.89 V, −20 °C | At 1.71 V the ss gates are slower cold (mux and latch 184 ps at `slow_cold` against 176 ps at the locked slow corner in the note dfe_sel mux and latch too slow, Fix). Neither cell has resistors or MIM, so the passives do not move them. The ff case is the fastest, for hold races. |
| strobe_rx, strobe_dly, clk_buf | 1.71 V, −20 °C | 1.89 V, −20 °C | The delay range is shortest where the gates are fastest (872 ps against 998 ps at `fast_hot_low`). The ss case follows the slicer and dfe_sel. For the delay step alone the hot case is slightly worse (about 9 ps at the locked slow corner in the note strobe_dly range too large and lost pulses at code 127, Fix, against 8.69 ps at −20 °C), and both are under half of the 20 ps budget, so it was not run hot. |
| replica (tune) | 1.71 V, −20 °C | 1.71 V, 105 °C | res_high_po rises with temperature, so the smallest RC is cold and the largest hot, and the low supply slows the comparators and weakens the drivers. |
| bias | 1.71 V, −20 °C | 1.71 V, 105 °C | The thresholds at ±11 woke slowest at ss and cold with low passives (30.7 ns at `slow_fets_fast_passives_cold` against 23.4 ns at the locked slow corner in the note Slicer DAC range and wake, Fix). At ff the hot case has the least current. With the DAC reference of the note Slicer DAC range at the fast corner, the ff crossing with high passives is the slowest (32.58 ns). |

## Rows

The rows with a specification name take their limits from the locked limits file. The others are this configuration's own rows, from the block budgets of the architecture (Blocks).

| Row | Figure | Limit | Source |
|---|---|---|---|
| channel_loss | `channel.loss_db` | 4.5 to 6 dB | specification |
| pad_capacitance | `pad_esd.cpad_fF` | ≤ 200 fF | pad_esd budget |
| termination_lowest, termination_highest | `term.r_term_min_ohm`, `term.r_term_max_ohm` | 49.8 to 75 Ω (60 Ω −17 % to +25 %) | term budget |
| write_pulldown, write_pullup | `wdrv.r_pulldown_ohm`, `wdrv.r_pullup_ohm` | 30 to 50 Ω | specification |
| ctle_boost_lowest, ctle_boost_highest | `ctle.boost_min_db`, `ctle.boost_max_db` | ≤ 1 dB, ≥ 6 dB | specification (held here at every crossing) |
| ctle_dc_gain_lowest, ctle_dc_gain_highest | `ctle.dc_gain_min`, `ctle.dc_gain_max` | 0.4 to 1.0 | ctle budget |
| ctle_input_saturation | `ctle_saturation.margin_mv` | ≥ 0 mV | ctle budget |
| slicer_clock_to_output | `slicer.clk_to_q_worst` | ≤ 300 ps, slow transistors | slicer budget |
| slicer_dac_range, slicer_dac_step, slicer_dac_order | `slicer.dac_range_mv`, `slicer.dac_step_mv`, `slicer.dac_sampled_monotonic` | ≥ 200 mV, ≤ 4 mV, 1 | slicer budget |
| dfe_mux_latch, dfe_loop_margin | `dfe_sel.mux_latch_ps`, `dfe_sel.loop_margin_ps` | ≤ 200 ps, ≥ 100 ps, slow transistors | dfe_sel budget |
| dfe_unrolled_errors, dfe_force01_errors, dfe_force10_errors, dfe_force11_errors | `dfe_sel.force00_errors` and the three forced runs | 0 | dfe_sel function |
| strobe_duty_error | `strobe_path.duty_rx` | −20 to 20 ps | strobe_rx budget |
| strobe_parked_vddq, strobe_parked_common_mode | `strobe_path.park_vddq_edges`, `strobe_path.park_cm_edges` | 0 | strobe_rx budget |
| strobe_delay_range_full, strobe_delay_range_half | `strobe_path.range_full`, `strobe_path.range_half` | ≥ 687.5 ps, ≥ 1375 ps, fast transistors | strobe_dly budget |
| strobe_delay_step, strobe_delay_order | `strobe_dly.sweep_step_max`, `strobe_dly.sweep_nonmonotonic` | ≤ 20 ps at slow transistors, 0 | strobe_dly budget |
| clock_skew | `strobe_path.skew` | ≤ 10 ps | clk_buf budget |
| demux_word_order, demux_swap_shift, demux_slip_shift, demux_idle_alignment | `demux.swap0_errors`, `demux.swap1_errors`, `demux.slip_errors`, `demux.idle_errors` | 0 | the demux rows of `signoff/slice.toml` |
| demux_word_valid | `demux.word_valid_ns` | ≥ 8 ns | demux budget |
| demux_wclk_q | `demux.wclk_q_errors` | 0 | demux budget |
| replica_rc, replica_rc_half_speed | `tune.rc_ns`, `tune.rc_half_ns` | 4.186 to 4.914 ns, 8.372 to 9.828 ns | specification |
| replica_calibration | `tune.calibration_fail` | 0 | replica function |
| bias_wake | `bias.wake_ns` | ≤ 30 ns | bias budget |

The CTLE headroom bench prints the input pair's saturation margin only with the pads at the two ends of the swing (`ctle_headroom.sat_margin_mv`, a row of `signoff/slice.toml` and no row here), so `benches/crossed/ctle_saturation.sp` sweeps the pad from 0.72 V to VDDQ at each preset (and at presets 0 and 7 in half mode) and prints the least drain-source voltage above the saturation voltage of both input devices. The strobe rows read `benches/crossed/strobe.sp`, a copy of the strobe path testbench whose gating check starts after the enable flops have been clocked (see Failures). The demux_wclk_q row was added after the demux runs at `slow_cold`, `fast_hot_low` and `slow_fets_fast_passives_cold`, so there its figure is read from the same run logs and was not judged by the command.

## Results

Run times are wall-clock seconds on a shared eight-core machine, one ngspice process for each run. Runs marked as extra cases are the second case of a crossing of passives against transistors (see above), run to choose between the two. The bench `strobe` is the strobe path testbench as it stands (`benches/strobe.sp`), and `strobe_path` is its copy in `benches/crossed/`. A void run gave no value that the command counts. The slicer, slicer_dac and bias runs were made again, without run times, on the DAC whose current is VDD/2 over a res_high_po (note "Slicer DAC range at the fast corner"), with the design bench's threshold search within 250 mV of code × 2.8 mV and the DAC bias from the bias cell. On the DAC before that change (the same benches on its netlists, run the same day) the slicer ranges were 327.7, 359.8, 244.3 and 463.0 mV at `slow_cold`, `fast_hot_low`, `slow_fets_fast_passives_cold` and `fast_fets_slow_passives_hot_low`, the steps at 1.0 V common mode 3.21, 3.10, 2.17 and 4.26 mV, and the bias wake 31.97, 28.94, 31.29 and 32.76 ns.

| Bench | Crossing | Figures | Verdict | Run time (s) |
|---|---|---|---|---|
| bias | `slow_cold` | wake 29.15 ns (CTLE 15.30, DAC current 19.55, thresholds 29.15) | met | |
| bias | `fast_hot_low` | wake 27.90 ns (CTLE 18.42, DAC current 15.78, thresholds 27.90) | met | |
| bias | `slow_fets_fast_passives_cold` | wake 24.24 ns (CTLE 15.01, DAC current 15.87, thresholds 24.24) | met | |
| bias | `fast_fets_slow_passives_hot_low` | wake 32.58 ns (CTLE 18.20, DAC current 18.98, thresholds 32.58) | missed: wake | |
| channel | `slow_cold` | loss 5.048 dB | met | 7 |
| channel | `fast_hot_low` | loss 5.045 dB | met | 7 |
| channel | `slow_fets_fast_passives_hot` | loss 5.047 dB | met | 6 |
| channel | `slow_fets_fast_passives_cold_high` | loss 5.046 dB | met (extra case) | 5 |
| channel | `fast_fets_slow_passives_cold` | loss 5.045 dB | met (extra case) | 5 |
| channel | `fast_fets_slow_passives_hot_low` | loss 5.046 dB | met | 4 |
| ctle | `fast_hot_low` | boost low 0.673 dB; boost high 6.703 dB; gain low 0.416; gain high 0.777; saturation 32.4 mV (no row) | met | 99 |
| ctle | `slow_cold` | boost low 0.696 dB; boost high 7.681 dB; gain low 0.460; gain high 0.950; saturation 68.2 mV (no row) | met | 56 |
| ctle | `slow_fets_fast_passives_hot` | boost low 0.894 dB; boost high 6.152 dB; gain low 0.446; gain high 0.765; saturation 96.9 mV (no row) | met | 90 |
| ctle | `slow_fets_fast_passives_cold_high` | not run again on the changed CTLE (queued behind the run below, which was stopped) | not run (extra case) | |
| ctle | `fast_fets_slow_passives_cold` | stopped after 17 minutes in its operating point at ff, 1.89 V and −20 °C, no figure | not run (extra case) | |
| ctle | `fast_fets_slow_passives_hot_low` | boost low 0.653 dB; boost high 7.321 dB; gain low 0.443; gain high 0.886; saturation −24.5 mV (no row) | met | 98 |
| ctle_saturation | `slow_cold` | margin 63.17 mV | met | 2 |
| ctle_saturation | `fast_hot_low` | margin 27.95 mV | met | 7 |
| ctle_saturation | `slow_fets_fast_passives_hot` | margin 91.87 mV | met | 3 |
| ctle_saturation | `slow_fets_fast_passives_cold_high` | margin 90.39 mV | met (extra case) | 2 |
| ctle_saturation | `fast_fets_slow_passives_cold` | margin -16.28 mV, triode from 1.87 V at the pad | missed: margin (extra case) | 200 |
| ctle_saturation | `fast_fets_slow_passives_hot_low` | margin -28.54 mV, triode from 1.68 V at the pad | missed: margin | 6 |
| demux | `slow_cold` | order 0 bits; swap 0 bits; slip 0 bits; idle 0 bits; valid 9.787 ns; wclk_q 0 edges (from the log) | met | 508 |
| demux | `fast_hot_low` | order 0 bits; swap 0 bits; slip 0 bits; idle 0 bits; valid 9.896 ns; wclk_q 0 edges (from the log) | met | 524 |
| demux | `slow_fets_fast_passives_cold` | order 0 bits; swap 0 bits; slip 0 bits; idle 0 bits; valid 9.787 ns; wclk_q 0 edges (from the log) | met | 658 |
| demux | `fast_fets_slow_passives_cold` | order 0 bits; swap 0 bits; slip 0 bits; idle 0 bits; valid 9.883 ns; wclk_q 0 edges | met | 710 |
| dfe_sel | `slow_cold` | mux and latch 183.9 ps; loop margin 135.2 ps; errors 0 bits; force 01 0 bits; force 10 0 bits; force 11 0 bits | met | 222 |
| dfe_sel | `fast_hot_low` | mux and latch 128.7 ps; loop margin 196.3 ps; errors 0 bits; force 01 0 bits; force 10 0 bits; force 11 0 bits | met | 250 |
| dfe_sel | `slow_fets_fast_passives_cold` | mux and latch 183.9 ps; loop margin 135.2 ps; errors 0 bits; force 01 0 bits; force 10 0 bits; force 11 0 bits | met | 190 |
| dfe_sel | `fast_fets_slow_passives_cold` | mux and latch 110.0 ps; loop margin 207.4 ps; errors 0 bits; force 01 0 bits; force 10 0 bits; force 11 0 bits | met | 270 |
| pad_esd | `fast_hot_low` | C 187.6 fF | met | 3 |
| pad_esd | `slow_cold` | C 216.2 fF | missed: C | 4 |
| pad_esd | `slow_fets_fast_passives_hot` | C 205.1 fF | missed: C | 2 |
| pad_esd | `slow_fets_fast_passives_cold_high` | C 198.5 fF | met (extra case) | 2 |
| pad_esd | `fast_fets_slow_passives_cold` | C 195.7 fF | met (extra case) | 2 |
| pad_esd | `fast_fets_slow_passives_hot_low` | C 201.4 fF | missed: C | 2 |
| slicer | `slow_cold` | clock to q 326.1 ps; range 423.8 mV; step 3.337 mV; order 1; step from code 0 to +1 3.20 mV, 4.73 mV a code at 1.0 V common mode (no row) | missed: clock to q | |
| slicer | `fast_hot_low` | clock to q 198.1 ps; range 416.5 mV; step 3.280 mV; order 1; step from code 0 to +1 3.99 mV, 3.75 mV a code at 1.0 V common mode (no row) | met | |
| slicer | `slow_fets_fast_passives_cold` | clock to q 327.9 ps; range 408.4 mV; step 3.216 mV; order 1; step from code 0 to +1 3.38 mV, 4.59 mV a code at 1.0 V common mode (no row) | missed: clock to q | |
| slicer | `fast_fets_slow_passives_hot_low` | clock to q 197.5 ps; range 429.4 mV; step 3.381 mV; order 1; step from code 0 to +1 3.75 mV, 3.83 mV a code at 1.0 V common mode (no row) | met | |
| slicer_dac | `slow_cold` | static ap − an at ±127: 381.6 mV; steps 2.744 to 3.205 mV, every code in order | no row | |
| slicer_dac | `fast_hot_low` | static ap − an at ±127: 417.0 mV; steps 3.025 to 3.481 mV, every code in order | no row | |
| slicer_dac | `slow_fets_fast_passives_cold` | static ap − an at ±127: 373.7 mV; steps 2.676 to 3.165 mV, every code in order | no row | |
| slicer_dac | `fast_fets_slow_passives_hot_low` | static ap − an at ±127: 428.7 mV; steps 3.128 to 3.557 mV, every code in order | no row | |
| strobe | `fast_hot_low` | gating fault: first clk pulse 496.6 ps (≥ 562.5 ps checked); deck exits 1 | void | 443 |
| strobe | `slow_cold` | gating fault: first clk pulse 518.8 ps (≥ 562.5 ps checked); deck exits 1 | void | 569 |
| strobe_dly | `slow_cold` | step 8.688 ps; order 0 steps | met | 1030 |
| strobe_dly | `fast_hot_low` | step 8.349 ps; order 0 steps | met | 659 |
| strobe_dly | `slow_fets_fast_passives_cold` | step 8.688 ps; order 0 steps | met | 946 |
| strobe_dly | `fast_fets_slow_passives_cold` | step 7.440 ps; order 0 steps | met | 905 |
| strobe_path | `fast_hot_low` | gating passed (574.0 ps); the measures that end the pulse counts failed, and the bench did not yet list them in `may_fail` | void, rerun | 341 |
| strobe_path | `slow_cold` | stopped before the end to add `may_fail` | void, rerun | 332 |
| strobe_path | `slow_fets_fast_passives_cold` | duty -1.085 ps; park VDDQ 0 edges; park CM 0 edges; range full 1052.4 ps; range half 2159.2 ps; skew 4.670 ps | met | 475 |
| strobe_path | `fast_fets_slow_passives_cold` | duty -5.880 ps; park VDDQ 0 edges; park CM 0 edges; range full 872.3 ps; range half 1778.2 ps; skew 1.730 ps | met | 416 |
| strobe_path | `fast_hot_low` | duty -4.130 ps; park VDDQ 0 edges; park CM 0 edges; range full 997.8 ps; range half 2052.8 ps; skew 1.990 ps | met | 350 |
| strobe_path | `slow_cold` | duty -3.120 ps; park VDDQ 0 edges; park CM 0 edges; range full 1052.3 ps; range half 2159.2 ps; skew 4.720 ps | met | 485 |
| term | `slow_cold` | R min 66.62 ohm; R max 67.07 ohm | met | 3 |
| term | `fast_hot_low` | R min 56.28 ohm; R max 56.57 ohm | met | 3 |
| term | `slow_fets_fast_passives_hot` | R min 57.78 ohm; R max 58.21 ohm | met (extra case) | 2 |
| term | `slow_fets_fast_passives_cold_high` | R min 51.48 ohm; R max 51.92 ohm | met | 2 |
| term | `fast_fets_slow_passives_cold` | R min 64.58 ohm; R max 64.81 ohm | met (extra case) | 2 |
| term | `fast_fets_slow_passives_hot_low` | R min 72.29 ohm; R max 72.52 ohm | met | 2 |
| tune | `slow_cold` | code 4, half code 5; RC 4.567 ns, half 8.936 ns; no fail flag | met | 235 |
| tune | `fast_hot_low` | code 22, half code 21; RC 4.562 ns, half 9.178 ns; no fail flag | met | 226 |
| tune | `slow_fets_fast_passives_cold` | code 18, half code 24; RC 4.283 ns, half 9.024 ns; no fail flag | met | 228 |
| tune | `fast_fets_slow_passives_hot_low` | code 5, half code 3; RC 4.614 ns, half 8.875 ns; no fail flag | met | 215 |
| wdrv | `fast_hot_low` | pull-down 36.37 ohm; pull-up 35.43 ohm | met | 3 |
| wdrv | `slow_cold` | pull-down 41.67 ohm; pull-up 41.90 ohm | met | 5 |
| wdrv | `slow_fets_fast_passives_hot` | pull-down 37.36 ohm; pull-up 36.71 ohm | met (extra case) | 4 |
| wdrv | `slow_fets_fast_passives_cold_high` | pull-down 32.28 ohm; pull-up 32.70 ohm | met | 3 |
| wdrv | `fast_fets_slow_passives_cold` | pull-down 40.59 ohm; pull-up 40.00 ohm | met (extra case) | 4 |
| wdrv | `fast_fets_slow_passives_hot_low` | pull-down 46.48 ohm; pull-up 44.79 ohm | met | 4 |

The clock buffer's own duty error (`duty_clk` of the strobe path testbench, which has no row) reaches −22.6 ps at `fast_hot_low` and −14.7 ps at `fast_fets_slow_passives_cold`, against −9.1 to −11.4 ps at the ss crossings.

## Failures

| Block | What failed | Figures | Cause as far as found | What was done |
|---|---|---|---|---|
| slicer | clock to output at 10 mV, slow transistors | 326.1 ps at `slow_cold`, 327.9 ps at `slow_fets_fast_passives_cold` (≤ 300 ps) | At 1.71 V the ss latch is slower cold than hot, and the rising output has one stage more than the falling one (57 ps later). Widening the output stages in netlist copies gave 301 to 308 ps. In netlist copies of the redrawn DAC at `slow_cold`, a clock tail of W = 12 µm gave 333.9 ps, latch NMOS of W = 3 µm 324.3 ps, latch PMOS of W = 2 µm 334.7 ps and both 328.1 ps, against 328.4 ps as drawn (the bench's clock-to-output part alone). | Kept as a row and left open. Note "Slicer at the crossed corners". |
| slicer | DAC step at 1.0 V common mode, ss at 1.71 V and −20 °C | 4.73 mV a code at `slow_cold` and 4.59 mV at `slow_fets_fast_passives_cold`, against 3.34 and 3.22 mV on average at 1.175 V (row met) | The threshold pair gains against the input pair at a low common mode, most with cold ss transistors. The DAC's range no longer follows the sheet resistance, so the ss crossings now have ranges near 410 to 424 mV and the largest steps, where the ff crossing with high passives had them before (4.26 mV at 1.0 V on the same bench before the change). | Recorded. Note "Slicer DAC range at the fast corner". |
| ctle | input pair saturation from 0.72 V to VDDQ | −28.5 mV at `fast_fets_slow_passives_hot_low` and −16.3 mV at `fast_fets_slow_passives_cold` (≥ 0 mV); 27.9 to 91.9 mV at the other four | Before the headroom change the margin was −23.1 to −138.4 mV at five of six crossings. The changed CTLE keeps the pad-side device saturated except with ff transistors and high passives, where the lowest preset's output falls furthest below a common mode of 1.14 V and the ff device's threshold is low. It leaves saturation only from 1.68 V and 1.87 V at the pad. | Kept as a row. Note "CTLE input headroom". |
| pad_esd | capacitance at 1.26 V | 216.2 fF at `slow_cold`, 205.1 fF at `slow_fets_fast_passives_hot`, 201.4 fF at `fast_fets_slow_passives_hot_low` (≤ 200 fF) | The cell is 200 fF at typical, the plate follows the capacitance corner and the clamp junctions grow hot and at a low VDDQ. The channel loss stays 5.045 to 5.048 dB. | Kept as a row. Note "Pad capacitance over the crossed corners". |
| clk_buf, strobe testbench | gating check of `benches/strobe.sp` | first clk pulse 496.6 ps at `fast_hot_low`, 518.8 ps at `slow_cold` (≥ 562.5 ps); the deck exits 1 and no strobe figure counts | The first strobe pulse after start-up is short, and the gate's retiming flops have no reset, so the operating point can leave them open before any edge clocks in the low enable. | Mended in a copy, `benches/crossed/strobe.sp`, which opens the gate a quarter period after the third strobe edge and counts pulses from there. Every crossing passes with it. Note "clk_buf passes the first strobe pulse from an undefined gate state". |
| bias | wake to 1 % | 32.58 ns at `fast_fets_slow_passives_hot_low` (thresholds at ±11), ≤ 30 ns; the other three crossings 24.24 to 29.15 ns | The thresholds settle while the threshold network's common mode returns from VDD, which moves the switch nodes of the DAC arrays. Before the DAC reference change three crossings missed, 31.29 to 32.76 ns. | Kept as a row. Note "Slicer DAC range and wake". |

## Blocks under change

Three cells were being changed by other work while these runs were made, and the CTLE was run again after its headroom change. They were run last, after `make all` at 01:58, and every file named below was as committed in d9a6a3a (01:15). Times are UTC on 2026-12-21 unless a date is given.

| Block | Bench | Version run | Change in |
|---|---|---|---|
| bias | `benches/bias.sp` (00:29) | `cells/bias.sch` of 00:11, netlist of 00:11; runs 02:07 to 02:41 UTC | yes, the enable gates the CTLE and DAC tails |
| replica | `benches/tune.sp` with `build/rtl/tune_ctrl.vvp` from `rtl/tune_ctrl.sv` | `cells/replica.sch` and `cells/replica/` with the resized comparators and the 3.45 µm bank (note "Replica bank range"); the four tune runs were made again on 2026-12-21 from 07:02 to 07:10 UTC with `-j 2` | yes, the comparators, the bank and the sheet's drawing |
| demux | `benches/demux.sp` (00:38) | `cells/demux.sch` and `cells/demux/` of 00:11, netlist of 01:25; runs 02:09 to 02:43 UTC | yes, `wclk_q` is drawn and its check passes at all four crossings |
| ctle | `benches/ctle.sp` as committed in 0df2837 (margins from two more operating points; the bench now takes them from held copies in its first operating point) and `benches/crossed/ctle_saturation.sp` | `cells/ctle.sch` as committed in 0df2837 (the headroom change); runs 07:18 to 07:43 UTC | yes, the ctle and ctle_saturation rows above are from these runs, and the figures before the change are kept in the tables on passives and failures |

The tune runs now count, and every replica row is met at the four crossings. With ss transistors and low passives at −20 °C the loop still locks at a half-mode code well above the full-speed one (24 against 18), and RC is 4.283 ns, 5.9 % below 4.55 ns. The lowest code at any crossing is 3 (half mode, ff with high passives, 105 °C) and the highest 24 (half mode, ss with low passives, −20 °C), so every lock keeps three or more codes spare at each end. Those runs had no comparator offset applied.

## What was not run

- No crossing was run on the lane, the bit-level model, the trim bench or the logic, and no mismatch sample was run at any crossing.
- The crossings of passives against transistors were run at both supply and temperature cases only for channel, pad_esd, term, wdrv, ctle and ctle_saturation. The other blocks ran at the case chosen in the table above.
- On the CTLE after its headroom change, the ctle bench was not run again at its two extra cases of passives against transistors, and the bias bench, which measures the CTLE's wake, was not run again at any crossing.
- The latch sizes tried for clock to output were run only on netlist copies at `slow_cold`, and the slicer keeps its latch as drawn. The DAC of the slicer cell was redrawn, and its crossings above were run on the cell.
