Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete failing
case against the specification and the plan, and the plan was changed where the case held. No limit was
eased. The last column names the bench or run that covers the finding, and says so plainly where that part
is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the fast corner RC falls to 0.71 of nominal, so a bank topping out at 1.40 of nominal C cannot
       reach the lock once a 10 mV comparator offset is added. The counter runs to its end and a good part
       reports a calibration failure.
     - high
     - The bank spans 0.66 to 1.52 of nominal C (24 fixed units plus 31 switched), with two spare codes at
       each end. A failure is flagged only after 64 decisions against an end.
     - ``tune`` at every corner (replica_rc). The loop locks at code 2 at slow and code 30 at fast, so
       the top end keeps one spare code, not two (listed as open). The logic case for a calibration that
       cannot succeed is not built yet.
   * - R2
     - The bang-bang loop toggles its MSBs on almost every word clock. Switching a bank group that still
       holds an old degeneration voltage steps the CTLE sources by up to 82 mV during traffic.
     - high
     - The CTLE takes its code from a register that the logic loads at the end of tuning and reloads only
       in idle. The replicas keep tracking.
     - ``lane`` runs the replica with its comparators clocked during PRBS7, with the CTLE on a fixed code.
       The logic bench check of the register is not built yet.
   * - R3
     - The lock depends on where the comparator samples and on the word clock's duty cycle. With a late
       aperture, a 10 mV offset and 49.5 % duty the lock lands 7.6 to 9.2 % low at the fast corner.
     - high
     - Both drive phases come from one node through matched inverters, and the drivers switch after a
       delay longer than the comparator's aperture. The duty cycle is an input requirement of 50 % ± 0.5 %.
     - ``tune`` at every corner, and the ``tune-duty`` runs at 49.5 % and 50.5 % (see S5). The
       comparator's random offset is about 16 mV sigma over eight mismatch seeds, above the 10 mV budget
       (listed as open).
   * - R4
     - Rotating the word in the logic adds up to 15 UI, so the read latency reaches 28.6 ns, and 38.6 ns if
       the rotated word is registered again.
     - high
     - Alignment moves into the demux (slip and swap), so the first bit lands in bit 0.
     - ``demux`` bench rows demux_swap_shift and demux_slip_shift. The latency row of the model is not
       built yet.
   * - R5
     - All-poly write legs and termination drift with res_generic_po (1.242 of nominal at slow, 0.837 at
       fast), so a 40 Ω leg reads 49.7 Ω at slow.
     - medium
     - Each write leg is at least 80 % poly and centred at 37.5 Ω at typical. The termination is budgeted at
       −17 % to +25 % plus its switch.
     - ``wdrv`` at every corner (write_pulldown, write_pullup), and ``lane``.
   * - R6
     - A 7 mV DAC step lets the threshold residual after trim reach 6.9 mV against 5 mV.
     - medium
     - Sign and 7 bits, step at most 4 mV and range ±200 mV at every corner.
     - Slicer design bench at three corners. The ``trim`` bench with mismatch samples is not built yet.
   * - R7
     - Six delay bits cannot give both 1.1 UI of range at fast and a 20 ps step at slow.
     - medium
     - Seven delay bits.
     - Strobe design bench at three corners. The delay table in the model is not built yet.
   * - R8
     - Thresholds searched before the sampling point is set find no passing point on a working link.
     - high
     - Train strobe delay and preset first with the DFE off, then the per-slicer thresholds, then re-centre
       the delay.
     - Not built yet (training logic and model).
   * - R9
     - Gating the strobe from the word clock can pass a runt and slip the divider by one cycle.
     - high
     - The strobe receiver and divider run through idle. Only the slicer clocks stop, gated glitch-free by
       an enable retimed on the strobe.
     - ``clk_buf`` gating check in the strobe design bench, and the idle case of the ``demux`` bench (see
       S1). The model's idle exit over sixteen phases is not built yet.
   * - R10
     - At 0.8 Gb/s latency is 36.5 ns and idle exit exactly 150 ns.
     - medium
     - Both rows are held at 1.6 Gb/s at the worst of sixteen phases, and the half-speed figures are
       printed beside them.
     - Not built yet (model).

Second review
-------------

The cases below were found by reading the plan and the specification again. Each was checked with the
shortest simulation that shows it where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The demux divider ran from the gated clocks, so idle stopped it. The enable is retimed on the strobe,
       and a word-clock edge near that retiming edge makes the stop 8N ± 1 strobe cycles, which shifts every
       later word by two bits with all codes kept.
     - high
     - The divider runs from ``clkf``, an ungated copy of the strobe clock from ``clk_buf``, and the strobe
       receiver's tail stays on in idle.
     - ``demux`` bench row demux_idle_alignment (clk and clkb stopped glitch-free for four word clocks
       while ``clkf`` runs). Idle entry with the enable moving near the retiming edge is not yet run on
       ``clk_buf`` and ``demux`` together (listed).
   * - S2
     - PRBS7 has no word boundary. Every phase of the sequence occurs at every word offset, so a checker
       seeded from received data passes at any alignment.
     - high
     - Word alignment uses a word-aligned pattern with sixteen distinct rotations (0x00FF repeated), and
       the logic bench checks known non-PRBS words.
     - Not built yet (logic). The transistor lane compares against the sent bits at a fixed alignment, so
       a shifted word fails there.
   * - S3
     - Exchanging even and odd gives b0, b−1, b2, b1 instead of a one-bit shift, so half of the starting
       positions cannot be aligned.
     - high
     - With swap set, the odd stream is delayed by one strobe cycle before the exchange, so the pairs are
       o(n−1), e(n).
     - ``demux`` bench rows demux_word_order and demux_swap_shift (swap 0 and swap 1, 0 errors at
       typical, slow and fast in the design runs).
   * - S4
     - Each slip moves the parallel load by 1.25 ns, so after four slips the load falls on the capture edge
       chosen earlier.
     - high
     - After each slip the capture edge is chosen again from the phase of ``wclk_rx``, and the model
       returns unknown bits outside the valid window.
     - Not built yet (logic and model).
   * - S5
     - One decision per word clock regulates one half period only. At 50.5 % duty the loop corrects with a
       2.0 % RC error, which with a code and the offset exceeds the 8 % row.
     - medium
     - The replica has a comparator for each half period, each against its own sign of α·VDD, and the
       counter adds both decisions.
     - ``tune`` at every corner, and ``make tune-duty`` at typical with both thresholds raised 9.7 mV: at
       49.5 % and at 50.5 % duty the loop locks at the same code (12), with RC of 4.421 and 4.422 ns.

Review of the first lane
------------------------

The first lane was read as a designer reads it (netlists, sheets, benches, the eye and a CI run on a clean
clone), and the changed plan for capture, patterns and the model was given to one more reviewer with only the
specification and the plan. The plan was fixed where the case held, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The lane was compared at a bit offset read off its own alignment scan at typical. At slow and fast the
       strobe path moves the first sampled bit by one, so 73 of 144 bits failed while the next offset had
       none, and nothing showed that training would find the hand-set codes.
     - high
     - The lane runs on the codes that the logic trains on the model of the same corner, pulses the logic's
       slips, samples each word on the trained edge of its word clock with 200 ps of stability either side,
       and compares word for word at the whole-word latency that the model predicts. The codes file is gone.
     - ``lane`` at every corner (prbs_every_corner).
   * - T2
     - Two samples of ``wclk_rx`` half a word period apart cannot tell a load 1 ns after the rising edge from
       one 4 ns after it, and either choice captures one of them inside the changing window.
     - high
     - The demux brings out ``wclk_q``, its divider two strobe cycles after ``wclk_rx``. Both are sampled on
       the rising edge, which places the load in one quarter of the period.
     - ``demux`` row demux_wclk_q at every corner; the logic bench's delay-sweep case and the lane's
       stability check.
   * - T3
     - The delay search moves the load by up to 1.1 UI, so an edge chosen at code 0 meets the changing window
       part way through the search, and every DQ counts capture errors.
     - high
     - The capture edge is decided again after every change of the strobe delay and after every slip, and
       words are discarded until it is.
     - Logic bench case that sweeps the strobe delay across a capture edge (logic_bench).
   * - T4
     - With the load at the tie between the two edges, each DQ's synchronisers settle on their own, so DQ0
       and DQ1 can register one burst word in different cycles while training still passes on 0x00FF.
     - high
     - One capture edge for the byte from a majority of the eight DQs. A DQ more than one quarter away is a
       failure. Before alignment the logic slips each DQ until its load is in the byte's quarter, because the
       dividers start on their own phases.
     - Logic bench case with known non-PRBS words at the tie phase (logic_bench).
   * - T5
     - A counter that moves only when both comparators agree leaves a dead band of 4 % at 50.5 % duty, and a
       comparator stuck at up holds the count at a wrong code without pressing an end.
     - medium
     - The tuning control locks on each comparator alone in turn, drives the banks from the mean of the two
       codes, and flags a failure when either lock presses an end or the two codes differ by more than three.
     - ``tune`` at every corner with ``tune_ctrl`` in d_cosim (replica_rc, replica_rc_half_speed); logic
       bench cases for a stuck comparator and for tuning pressed against an end.
   * - T6
     - Thresholds trained on the model cancel the model's offsets, not the lane's, which leaves the lane's
       slicers up to 20 mV off the middle of their conditioned eye.
     - medium
     - The model's DQ 0, which the lane carries, takes the offsets of the lane's own four slicers measured on
       the same netlist and corner.
     - ``model`` and ``lane`` at every corner; ``trim``.
   * - T7
     - The bias block's ``en`` drove nothing, so idle left the DAC tails on and the idle-exit row rested on no
       transistor settling time.
     - high
     - ``en`` low pulls ``nbias_dac`` to the rail, and the CTLE opens its own tails on the same signal while
       its mirror gate stays charged. The wake time comes from the bias bench with one slice as load.
     - ``bias`` bench at every corner feeds ``bias.wake_ns`` to the model's idle exit (idle_exit). The
       first slicer DAC took 140 to 184 ns to settle after the wake, because its mirror gates discharged in
       idle. The redrawn DAC hangs its arrays on diodes fed by fixed currents. With its units lengthened for
       matching, the thresholds at codes ±11 settle in 29.2, 33.5 and 26.2 ns at typical, slow and fast and
       idle_exit is 90, 80 and 80 ns (model bench of the clean-clone CI run). The misses against the 30 ns
       budget stay listed (``bias_wake``). The planted fault ``slicer_cm_hold_size`` slows the threshold
       network's common mode and fails idle_exit.
   * - T8
     - The replica comparators' offset was about 16 mV (1σ) against 10 mV, and the fast corner locked at code
       30, one code from the top.
     - medium
     - Latch nfets of the comparators at W=2 L=0.3 (6.1 mV over sixteen samples), and a bank of 16 fixed
       and 31 switched MIM units of 3.45 µm, which locks at codes 5, 13 and 24 at slow, typical and fast.
     - replica_comparator_offset (sixteen samples), replica_rc_mismatch (five samples) and replica_rc at
       every corner. The notes Replica comparator offset and Replica bank range hold the runs.
   * - T9
     - The pad presented about 145 fF at 1.26 V against the 200 fF that the channel specification includes.
     - medium
     - Wider MOS clamps bring the cell to 200 fF at 1.26 V at typical. A kit MIM stands for the pad plate.
     - ``pad_esd`` design bench (200.0 fF at typical), ``channel`` (channel_loss) and ``lane``.
   * - T10
     - Every sheet but ``pad_esd`` was written by a script, with net labels on the pins and no wires, and the
       demux as 411 flat transistors.
     - medium
     - The sheets are the sources and the generators are gone. ``bias``, ``pad_esd``, ``replica``,
       ``slicer``, ``demux``, ``ctle``, ``term``, ``wdrv`` and ``strobe_rx`` are redrawn with wires, the
       demux and the replica from small sheets of their repeated parts. ``dfe_sel``, ``clk_buf`` and
       ``strobe_dly`` keep their labelled form until they are redrawn (listed).
     - Reading the sheets; the demux netlist was compared with the flat one as a graph and matches, plus the
       ``wclk_q`` buffer. The netlists of ``ctle``, ``term``, ``wdrv`` and ``strobe_rx`` were compared line by
       line, sorted, with those of their labelled sheets, and hold the same devices on the same nets.
   * - T11
     - With the pad at VDDQ the CTLE's input device has 0.06 to 0.11 V from drain to source against 0.12 to
       0.23 V needed, so the top level is compressed.
     - medium
     - PMOS current sources carry most of the tail current, the input devices are narrow with L=0.25, and
       the fixed degeneration is 250 Ω. The bench solves its operating point by source stepping.
     - ``ctle`` bench (ctle_input_saturation, own row) at every corner: 31.5, 23.5 and 35.6 mV of margin on
       the schematic, and the lane and model at every corner on the repaired CTLE. Two crossings with ff
       transistors and high passives still miss (listed). Notes CTLE input headroom and CTLE fast operating
       point.

Review of the CTLE repair and layout
------------------------------------

The repaired CTLE was run in the lane and the model at every corner, then drawn in Magic and put back into
every deck as its extracted netlist. The findings below came out of those runs. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ``ctle`` bench read the input devices' saturation voltage by their sheet names, which the
       extracted netlist does not keep, so the bench stopped on the drawn CTLE.
     - medium
     - The saturation margin moved to a bench of its own, ``ctle_headroom``, which reads it from copies of
       one input unit whose terminals follow the CTLE's nodes through voltage followers.
     - ``ctle_headroom`` (ctle_input_saturation) at every corner on the extracted netlist: 21.5, 15.7 and
       23.6 mV.
   * - L2
     - The CTLE configuration's bench loaded the CTLE with whole slicers, which are not drawn, so its row
       could be judged on the schematic only.
     - medium
     - ``benches/ctle_alone.sp`` loads each CTLE with the input side of four slicers (input pair on its
       tail in evaluation, common-mode resistors and hold capacitor) from kit devices. On the schematic it
       gives the same lowest-preset boost as the whole slicers within 0.001 dB.
     - ``signoff run signoff/ctle.toml``: DRC, LVS and ctle_boost_lowest at every corner on the layout.
   * - L3
     - Wiring on the degeneration, switch and output nodes moves the zero and the output pole and adds
       peaking to the lowest preset first.
     - medium
     - The p and n halves mirror about the centre, the input pair is ABBA, and each bank group's switch node
       runs the same path on both sides. The zero moves down 7 to 14 %, the peak about 20 %, the boost of
       presets 1 to 7 rises 0.08 to 0.27 dB and the lowest preset's falls 0.04 to 0.05 dB. tp carries
       12.5 fF less wiring than tn because the sheet hangs MH, MBcb2 and RScb2 on tn alone.
     - ``ctle`` in both configurations and the lane at every corner on the extracted CTLE. Note CTLE
       layout.
   * - L4
     - Drawn as single fingers, the tail carries 424 µA where the sheet's 21-finger device carries 444 µA,
       the lowest preset's DC gain is up to 2 % higher and the saturation margin 8 to 12 mV lower.
     - low
     - Not traced further. Every row stays met on the extracted netlist.
     - ``ctle_headroom`` and ``ctle`` on the extracted netlist. Note CTLE layout.
   * - L5
     - A metal2 line started one column early shorts one bank group's switch, so that group stays
       connected whatever the bank code.
     - medium
     - Caught by the layout match before any simulation.
     - Planted fault ``tests/faults/ctle_layout_bank_swap.patch`` in the CTLE configuration (LVS fails).
   * - L6
     - At slow the repaired CTLE's step response creeps by about a tenth over its first 20 ns, and the
       model's 82 ns FFT grid folded that tail back, so the lane stopped in its block measurement.
     - medium
     - The grid is at least 328 ns; the model's decay check is unchanged.
     - ``lane`` and ``model`` at slow. Note Model impulse window at slow.

Review of the trained lane and the drawn CTLE
---------------------------------------------

The landed lane was read as a designer reads it (sheets, the CTLE layout, the lane and model scripts, the
sequencer and tuning control, the plots and the pending list) and run off the locked corners, at the extreme
crossings of supply and temperature. A second reading of the changed plan added U8 to U11. No limit was
eased. Rows that are still open are listed in ``signoff/pending`` and say so here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ss, 1.71 V, −20 °C with high passives the model stops in its block measurements: the half-speed
       strobe-insertion record holds two strobe edges, the bias wake test takes the CTLE tail's ripple for
       drift, and the slicer's 10 % aperture point lies at the edge of its search window.
     - high
     - Traced, not yet mended. The slicer resets fully (0.21 mV memory at full speed); the aperture search
       reads the decision 330 ps after the edge, where a 2 mV decision still needs 400 ps cold, so the read is
       to move to 2.3 ns with a check for a half-way output. The ripple alternates with the time step and
       goes away with gear integration, so the deck is to use gear and a fitted settling test. The strobe
       clocks start one strobe period later cold, so the insertion record is to grow until each clock has
       its edges. The model and the lane are then to run once at both extreme crossings.
     - ``benches/slicer_reset.sp`` and ``benches/crossed/cold_probe.py`` at slow_cold and slow. Note Model
       measurements at slow and cold. The runs at the crossings are still open (``review_crossings`` in
       ``signoff/pending``).
   * - U2
     - Kept codes drift with the supply and temperature. On the model at tt the trained delay code is 52 at
       1.71 V and 91 at 1.89 V, against a window of about 55 codes.
     - high
     - Open. The datasheet is to state the span over which kept codes stay error-free, the strobe path's
       supply sensitivity, and when the controller must retrain.
     - Not covered yet (``review_kept_codes`` in ``signoff/pending``; the datasheet says that the span is not characterised).
   * - U3
     - Half-speed latency and idle exit were held to no limit.
     - medium
     - The lock gained read_latency_half_speed and idle_exit_half_speed. Idle exit at half speed is met with
       a settling count of its own (U9); latency at half speed is still missed (46.7 to 49.1 ns, U8).
     - ``model`` at every corner. read_latency_half_speed is listed in ``signoff/pending`` with its figures.
   * - U4
     - The committed eyes are not those of the lane that signs off, and no margin plot is committed.
     - medium
     - The eyes at typical and slow are folded from the lane runs of the CI run of commit 57f8469 (extracted
       CTLE) over the stretch and instants the lane bench reads, so their titles give the bench's figures. The
       training trace comes from the same training, and a strobe delay margin scan from the slow model bench
       of that run.
     - ``model/plot_eye.py --run``, ``model/plot_training.py``, ``model/plot_margin.py``; README and
       datasheet plots.
   * - U5
     - ``model/byte.py`` took the neighbours' patterns from ``model/lane.py``, which imports the byte model.
     - low
     - The patterns live in ``model/patterns.py``, which both read. The byte model imports no bench script.
     - Reading the tree; ``make test`` imports the byte model alone.
   * - U6
     - The drawn CTLE's tail carries 424 µA where the sheet's carries 444 µA from the same bias.
     - low
     - Traced, no ratio error. The 444 µA came from a run without ngspice's hsa behaviour, which bins an nf
       device by its total width; with it (as every sign-off run) the sheet gives 402.2 µA and the drawn
       fingers 403.8 µA. The extracted netlist's lower headroom and higher DC gain come from the drain and
       source squares: the sheet's devices carry the symbol's nrd and nrs, the extracted ones the kit's
       defaults. The design is unchanged.
     - ``benches/ctle_tail.sp`` at typical, slow and fast; ``ctle_headroom`` on the sheet with and without
       the symbol's squares (within 0.12 mV of extracted). Note CTLE layout.
   * - U7
     - CI took about 49 minutes on eight cores before the byte logic's flow was added, and it is bound by
       CPU, not only by the lane's critical path.
     - medium
     - The lane compares the same 9 words from fewer cycles after start-up, with a 15 ps step ceiling and
       trtol 14, and one slice load instance with m=7 in place of seven identical ones. The model's pulse
       decks take the unrecorded part of their hold in long steps and keep only the vectors they read. The
       two sign-off configurations run side by side. The slicers and slice loads of the model's decks that
       share every net are one instance each, the tuning bench takes a 200 ps step ceiling with a fine grid
       over its measured edges, and the demux bench uses KLU, bypass and a save list. The byte logic is 28 %
       smaller (F5). No row, corner, sample or compared bit was dropped.
     - CI time printed by ``.ci/run``. Notes Lane run time, Model measurement cost, Model run time, Tune
       bench run time, Demux bench run time, Trim bench CPU time by phase and Flow run time. The 60-minute
       aim is not met: the clean-clone CI of commit 57f8469 took 3,945 s on eight cores, with the flow
       started last at 26 minutes and taking 31.5 (listed in ``signoff/pending``).
   * - U8
     - No capture on the word clock's two edges meets 30 ns at half speed.
     - high
     - Three attempts recorded on the model at typical: an edge chosen from the exact load instant without
       the retime (30.42 ns), the same with the load known to its quarter (36.67 ns), and the word registered
       on both edges with the earlier edge tried in training (31.67 ns). 30 ns at every phase needs capture
       instants at most 8.6 ns apart, which the word clock's two edges do not give, so the row stays unmet.
     - ``model`` at every corner (read_latency_half_speed, listed in ``signoff/pending`` with its best
       figure); ``model/latency_study.py``. Note Half-speed latency attempts.
   * - U9
     - The half-speed idle exit counts the bias wait in full-speed word clocks, 160 ns against 150 ns.
     - high
     - SETTLE holds a count for each mode (3 at full speed, 2 at half speed at reset), and an exit waits the
       count of the mode in force. The model gives 140 ns at half speed on the typical parameters.
     - ``model`` at every corner (idle_exit_half_speed); logic bench case ``idle_mode_change``, which changes
       the mode in idle and checks each exit's wait; ``tests/test_byte.py``.
   * - U10
     - The tuning's code-spread check can fail good parts at the fast end of the bank at 50.5 % duty.
     - medium
     - The locks may differ by 7.5 % of RC (4.0 % from 50.5 % duty and 3.5 % from three sigma of the offset
       difference) and one code of rounding. At the locked code c a code is 1/(16 + c) of RC, so the limit is
       3 codes up to code 10, 4 up to code 24 and 5 above.
     - Logic bench case ``tune_spread_fast_end`` (locks 25 and 22, no failure); ``tune`` at every corner.
   * - U11
     - The plan's pattern order contradicted its training order.
     - low
     - The plan was corrected. The logic already asks for each pattern in training order.
     - Logic bench training cases.

Flow of the byte logic
----------------------

The byte logic was taken through the kit's stock OpenROAD flow on sky130hd at the slow and fast corners with
a 5 % derate. The failures met on the way are below, each with its note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Synthesis sat in adder extraction for more than eight minutes on the flat netlist.
     - medium
     - The flow maps no full adders (``ADDER_MAP_FILE`` empty), as its own small example does.
     - ``flow`` bench (its wall time). Note Flow synthesis stalled in adder extraction.
   * - F2
     - The word capture's majority vote was a chain about 12 ns long at the slow corner, and ABC made ripple
       chains elsewhere to the same depth. The first routed setup slack was −1.84 ns.
     - high
     - The vote counts each quarter with a balanced adder tree and compares side by side. Yosys proved the
       new module equal to the old one, and the logic bench passes with it.
     - ``flow`` (logic_setup_slack) and ``logic``. Note Flow setup slack and the capture vote.
   * - F3
     - Every remaining setup failure started at ``up_fall``, the fall comparator's decision, which arrives
       half a period late and passed about ten cells.
     - high
     - ``tune_ctrl`` works out both next states from its registers, and a kept select picks one with the
       decision. Yosys proved the new ``tune_ctrl`` equal to the old one.
     - ``flow`` (logic_setup_slack), ``logic`` and ``tune``. Note Flow setup slack behind the fall decision.
   * - F4
     - Routability-driven global placement took nearly ten minutes of the flow's 25.
     - medium
     - Placement is timing driven only, at 45 % utilization and a density of 0.60. The global router found
       no overflow.
     - ``flow`` (its wall time). Note Flow placement run time.
   * - F5
     - The flow took about 50 minutes on four threads against 25 on eight. The sixteen threshold searches held
       seven tenths of the cell area, and the error counts of the PRBS7 checkers were the slowest paths after
       global routing (-0.82 ns before repair).
     - medium
     - Each search keeps eight-bit codes and four-bit edge gaps, and each checker keeps an error flag a phase
       in place of an 8-bit count, which is all training reads. SymbiYosys proved both equal to the forms they
       replaced. Synthesis gives 17,988 cells instead of 24,894, and the flow took 35.5 minutes on four
       threads beside other jobs.
     - ``flow`` (its wall time), ``tests/test_logic_proof.py`` and ``logic``. Note Flow run time.
   * - F6
     - The detailed router kept 52 met3 spacing faults between pins on the die's right edge and the power
       grid's via pads on a strap at the core's edge, 1 um inside the die.
     - high
     - 4 um between core and die (``CORE_MARGIN``).
     - ``flow`` (logic_routed). Note Flow pins beside the power grid.

Training and reset
------------------

Later findings came from running the logic with large slicer offsets, from reading the datasheet against
the demux, and from training on the fast corner's blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - +40 mV on every even_plus slicer left thresholds up to 45 mV off their own eyes: each probe seeded its
       checker from bits decided against the other eye.
     - medium
     - One seed at zero thresholds, kept through both searches.
     - ``logic`` (offset_trim), ``trim``.
   * - V2
     - The datasheet had every lane input from the byte logic, but the demux ring leaves a wrong cycle only
       through ``rst_n``.
     - low
     - Datasheet: hold ``rst_n`` low 15 strobe cycles with the strobe running.
     - ``demux`` bench.
   * - V3
     - At fast, slicers with offsets near −70 mV searched to code +127, leaving part of the offset and an
       unknown residual.
     - medium
     - DAC current is VDD/2 over a res_high_po, so the range tracks the supply, not sheet resistance.
     - ``logic`` (offset_trim_fast), ``bias``, ``trim``.
