Design reviews
==============

The sample-and-hold, its OTA and the plan that builds them were read against the specification in the
design review of the architecture, in four rounds (DR1 to DR25), and in the second review of the plan
(cases 1 to 3). Each finding is listed here once, with the case in which the design or the sign-off
fails, how bad that is, the fix that the plan took (or why it took none), and what in this repository
shows the fix today.

The failing cases are the reviewers' and carry their figures (the design review of the architecture, the
table of each round). The column "Covered here" names only what exists in this repository: a test by
file and function, a bench or row by name, a run by the note and section that record it. "Still to
come" gives the step of the plan (tolerant-fold: architecture, section 8) and the pending row that will
cover the rest, and the row of a run that misses today. Where no step of section 8 names the work, the
plan's section that holds the fix is given instead. The coverage was read from the tests, the sign-off
configurations, signoff/pending and the notes on the tree of commit d67846c. Nothing was simulated for
this record.

Severity
--------

- **high**: a row of the specification fails, or the block stops working, at a corner the specification
  holds, or the sign-off could pass a block that does.
- **medium**: a figure is misread or mispredicted, so work aims at the wrong cause, or the sign-off's cost
  breaks CI's budget.
- **low**: a check or a record is weaker than it should be, while no row and no figure is wrong.

Design review of the architecture, first round
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 11 20 6 18 27 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered here
     - Still to come
   * - DR1
     - A tail-only trim starves the folded branch.
     - At ss_1v62_m40 a higher code raises the tail while M3/M4 keep their current, so the cascodes run
       dry and settling worsens as the code rises. At ff the code saves no current, and a fixed vb_cm moves
       the output CM with the code.
     - high
     - One trimmed master current feeds every OTA branch and the vb_cm replica in fixed ratios, with
       Icasc >= Itail/2 and a range of at least 2.4 x. An 8-code sweep at both end corners comes before the
       search is trusted.
     - fc_ota biases every branch from the one master current at port ibias, and sample_hold gives
       sc_cmfb a copy of it (fc_ota sizing, Loop, currents and tail; Switches).
       ``tests/test_gmid_size.py::test_committed_sizes_keep_dr1_ratios_and_finger_bin`` holds each branch a
       whole multiple of the master and Icasc >= Itail/2.
     - Step 5: ``unbuilt:cgm_bias``, ``unbuilt:cgm_bias_master``, ``unbuilt:trim_sweep``.
   * - DR2
     - Only hold_step searches the trim, and a search with no settling code voids the run.
     - loop_gain, cm_step and offset are judged at a code that no corner chooses. A WHEN measure fails at
       every code that does not settle, so signoff voids the run and no figure is left.
     - high
     - Each corner's code is chosen once by ``tolerant-fold trim`` and read by every block bench (DR17).
       Measures read at fixed times (FIND AT), so no code voids a run.
     - No block bench measures by WHEN. ``tests/test_hold_step.py::test_hold_step_prints_each_figure_once``
       and ``tests/test_hold_step.py::test_cm_step_prints_only_its_figure`` refuse it in hold_step and
       cm_step. Until cgm_bias exists the trim ports reach nothing and hold_step prints a fixed code.
     - Step 5: ``unbuilt:trim``, ``unbuilt:trim_below``.
   * - DR3
     - loop_gain cannot cut the loop inside an extracted cell, has no DC point and reads T for A.
     - In the flat extracted block the OTA's outputs are inner nets, and the x-nodes and cmfb float at DC.
       T = A beta reads 2.5 to 4.4 dB under A. A 1 GH inductor with 0.5 pF rings near 7 Hz.
     - medium
     - The loop is cut at the flip switches' outer ends (fbp, fbn), with test ports xp, xn and cmfb on
       existing metal. DC comes through bench-only 1 GH inductors and a DC-only CM loop. A is read as
       out_d/x_d at 1 kHz and the phase margin from T, and A is checked once against ota_ac and gm1 Rout.
     - ota_ac reads A at 1 kHz and the margin from a Tian probe:
       ``tests/test_hand_gain.py::test_dc_gain_matches_hand_gm1_rout_at_tt`` (1.5 dB) and
       ``tests/test_tian.py::test_tian_matches_hand_two_pole_loop``. loop_gain on sample_hold's schematic
       cuts the loop at fbp, fbn and biases xp, xn and cmfb:
       ``tests/test_loop_gain.py::test_loop_gain_matches_the_hand_loop`` and
       ``tests/test_loop_gain.py::test_swapped_probe_sense_reads_another_margin``. Its A against ota_ac's is
       in fc_ota sign-off, sample_hold's loop gain and offset.
     - Step 8: ``unbuilt:sample_hold_layout``, ``sample_hold:spec:ota_dc_gain``,
       ``sample_hold:spec:phase_margin``.
   * - DR4
     - The tail leaves saturation at ss, -40 C, and more so under the CM step.
     - The input device's Vth is some 0.72 V at ss, -40 C. With the OTA's input CM at 0.9 V the tail keeps
       0.05 V, and a 1.0 V input CM takes the rest, so the OTA has no gain in hold. hold_step ran at 0.9 V
       only.
     - high
     - The top plates reset to a separate vcmi near 1.1 V. The tail is budgeted at ss, -40 C, code 7, the
       worst input CM and the trim switch's Vds, from tables at -40, 27 and 85 C. hold_step runs at input
       CM 0.8 and 1.0 V.
     - vcmi from the ss, -40 C table with body effect and an allowance for the trim switch (fc_ota sizing,
       Loop, currents and tail), ``tests/test_budget.py::test_vcmi_window``. The margins at both input CM
       ends and 21 corners:
       ``tests/test_margins.py::test_committed_design_keeps_every_margin_at_both_full_scale_outputs``. Row
       full_scale_error at both input CM ends (fc_ota sign-off). hold_step's frames at 0.8 and 1.0 V
       (``tests/test_hold_step.py::test_hold_step_reads_at_the_schedule_times``) and cm_step's CM steps
       on the block's schematic.
     - Step 5, the tail at code 7 with the real trim switch: ``unbuilt:cgm_bias``.
   * - DR5
     - Unboosted switches are off at mid-rail at ss, -40 C, 1.62 V.
     - An nfet_01v8 passing 0.9 V has 0.72 V of Vgs against some 0.89 V of Vth with body effect, so the
       flip switch at 1.2 V does not conduct and the loop opens.
     - high
     - A line per switch with its Vgs - Vth and Ron at that corner, and a bootstrapped switch wherever a
       transmission gate fails, with its current and area in the budgets.
     - The switch table (fc_ota sizing, Switches): a line per switch, the transmission gate's Ron beside
       it, every mid-rail switch bootstrapped. ``tests/test_switches.py::test_switch_table_has_a_line_per_switch``,
       ``tests/test_switches.py::test_the_worse_temperature_is_judged_in_either_order``,
       ``tests/test_switches.py::test_table_ron_against_an_ngspice_operating_point``. Rows switch_ron_in_top,
       switch_ron_flip and switch_ron_short, met at 21 corners on the schematic (fc_ota sign-off, Switches
       and SC CMFB on their schematics). The table's boosted Vgs comes from the charge on the booster's
       island and stands beside switch_track's simulated Vgs and Ron (1.498 V against 1.459 V for the input
       switch at ss_1v62_m40);
       ``tests/test_switch_vgs.py::test_predicted_vgs_and_ron_against_a_transient_then_an_operating_point``
       holds Vgs and Ron within 5 % of a boot_switch transient and an operating point at that Vgs. The
       CMFB boosters' Vgs is still the older count, which reads low. The block's supply_current leaves out the charge that the
       clock sources give the boosters (sample_hold on its schematic).
     - Step 7: ``switches:spec:switch_ron_in_top``, ``switches:spec:switch_ron_flip``,
       ``switches:spec:switch_ron_short``. Step 5: ``sample_hold:spec:supply_current``.
   * - DR6
     - Stress on the bootstrapped switch is not judged where it is worst.
     - The CM step takes a switch input to 1.3 V, so at 1.98 V the boosted node reaches 3.1 to 3.3 V. The
       planned check ran over hold_step only, had no limit and did not look at well junctions.
     - high
     - \|Vgs\|, \|Vgd\|, \|Vds\| <= 1.98 V for every device and no junction forward biased above 0.3 V,
       over hold_step and cm_step at the 1.98 V corners, Vgb reported, with tests just past each limit.
     - In part: rows device_stress and cmfb_device_stress take every switch and sc_cmfb device over
       switch_track and cmfb_step at 21 corners on the schematic, and both miss (DR14).
       ``tests/test_switches.py::test_stress_measure_takes_the_worst_pair``,
       ``tests/test_switches.py::test_stress_terms_name_inner_nodes_and_ground``. Junctions, Vgb, hold_step
       and cm_step are not measured.
     - The stress check of the plan's section 6: ``unbuilt:stress``.
   * - DR7
     - The offset budget leaves out 1/beta and the load devices, and mismatch ran at tt only.
     - The input offset reaches the output as Vos/beta. With M3/M4 and M9/M10 counted the output 3 sigma
       is some 10.2 mV against 9.4 mV, and the sign-off drew mismatch at tt alone.
     - high
     - Output 3 sigma = (3/beta) sqrt(pair^2 + loads^2) + switches + mean, aimed at 7.5 mV, with pair,
       loads and beta sized together. The locked row draws 40 samples at tt, ss_1v62_m40 and ff_1v98_85.
     - fc_ota sizing, Offset budget, from the engine's pair Avt (gm/ID engine, Vth mismatch);
       ``tests/test_budget.py::test_offset_by_formula``. The offset bench, 40 samples at the three corners
       on the block's schematic (fc_ota sign-off, sample_hold's loop gain and offset);
       ``tests/test_loop_gain.py::test_offset_reads_the_injected_offset_with_its_sign``.
     - Step 8, where the extracted fc_ota adds its systematic offset: ``sample_hold:spec:offset_3sigma``.
       Step 6: ``unbuilt:mc500``.
   * - DR8
     - The frame has no time for non-overlap.
     - 1.39 + 11.1 ns leaves 10 ps of the 12.5 ns frame for two gaps, ph1e's lead and four edges. Either
       the phases overlap and short vin to vout, or the hold is read in the next track.
     - high
     - Timing table: ph2 11.1 ns and read at its fall, ph1 1.2 ns, two 100 ps gaps, ph1e 100 ps ahead of
       ph1, and the final taken at the end of a stretched hold.
     - tolerant_fold/frames.py holds the table for every block bench:
       ``tests/test_hold_step.py::test_schedule_of_a_small_case``,
       ``tests/test_hold_step.py::test_schedule_refuses``,
       ``tests/test_hold_step.py::test_hold_step_reads_at_the_schedule_times``. A switch takes 165 to 266 ps
       to open, more than a gap (fc_ota sign-off, Switches and SC CMFB on their schematics). switch_track
       gives the top-plate switches ph1e's lead and the own row switch_open_margin wants the input switch to
       open at least 20 ps after the top-plate switch at every corner and level (fc_ota sign-off, Switches
       and SC CMFB on their schematics, Sampling order).
     - Whether ph1 and ph2's switches overlap in the block shows only in sample_hold's benches; no row
       judges it. switch_open_margin on the layout: step 7 (``switches:spec:switch_open_margin``).
   * - DR9
     - The noise figure does not repeat, and many frames at 21 corners cost hours.
     - trnoise gives another figure on every run despite fixed seeds, and 64 to 100 frames at each corner
       cost 3 to 6 core-hours.
     - medium
     - trrandom sources sized from .noise, at most 32 held samples, and the locked noise row at tt,
       ss_1v62_85 and ff_1v98_85.
     - Nothing yet: the noise bench is not built.
     - Step 6: ``unbuilt:noise``.
   * - DR10
     - CI does not fit 60 minutes on 2 cores at the plan's own costs.
     - The searches, benches and samples at 30 s a transient come to some 83 core-minutes before noise,
       DRC, LVS, extraction and the faults.
     - medium
     - A run budget in core-minutes for 2 workers, short transients, one extracted transient timed at
       ss_1v62_m40 before bench lengths are fixed. Length is cut, never corners or samples.
     - fc_ota's sign-off in core-minutes (fc_ota sign-off, Time), measured by ``make bench-signoff``:
       ``tests/test_bench_cost.py::test_per_ns``,
       ``tests/test_bench_cost.py::test_figure_missing_garbled_or_twice_fails``. The block's extracted
       transient and its budget table (fc_ota sign-off, Transient time, extracted; Run budget of
       sample_hold), and CI's time (sample_hold's loop gain and offset, Cost).
     - Step 8: ``budget:sample_hold_signoff``, ``budget:fc_ota_signoff``.

Second round: the sample-and-hold step
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 11 20 6 18 27 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered here
     - Still to come
   * - DR11
     - The flip switch's Ron spends more phase margin than the OTA has.
     - 1.7 kOhm into Cs in series with the x-node puts a pole near 550 MHz, 15 deg at a 150 MHz loop. From
       fc_ota's 65 deg the block lands at 51 to 56 deg, and the loss grows with the code.
     - high
     - The flip switch's pole at 20 x the highest loop UGF or more (Ron C <= 40 ps, about 230 ohm at ss,
       -40 C, 1.62 V), and the 8-code sweep repeated with real switches.
     - The flip line of the switch table (fc_ota sizing, Switches). Row switch_ron_flip, met at 21 corners
       on the schematic (fc_ota sign-off, Switches and SC CMFB on their schematics). loop_gain through the
       real flip switches, phase_margin met at 21 corners on the block's schematic (fc_ota sign-off,
       sample_hold's loop gain and offset).
     - Step 5: ``unbuilt:trim_sweep``. Step 7: ``switches:spec:switch_ron_flip``. Step 8:
       ``sample_hold:spec:phase_margin``.
   * - DR12
     - The track switches are sized for half the real step.
     - After the flip each bottom plate sits at the last held output, so a +FS sample at input CM 1.0 V
       after -FS steps one side by 0.7 V. At 400 ohm and 0.5 pF the track leaves 4.9 mV, and frames of
       different history put it into settle_err_mv.
     - high
     - Input range 0.5 to 1.3 V. Input plus top-plate tau <= 160 ps with the x-node (about 260 ohm). Each
       full-scale frame is its own final, with the same history. track_step starts from the opposite full
       scale, and the full-scale check also follows the nominal track.
     - switch_track closes the input switch across 0.7 V both ways. Rows switch_tau_track and
       switch_ron_in_top, met at 21 corners on the schematic (fc_ota sign-off, Switches and SC CMFB on
       their schematics). hold_step's full-scale frames each follow the opposite full scale at both CM
       ends and end in their own final
       (``tests/test_hold_step.py::test_hold_step_reads_at_the_schedule_times``). The full-scale check
       after the nominal track misses at three 1.62 V, 85 C corners (sample_hold on its schematic).
     - Step 6: ``unbuilt:track_step``. ``sample_hold:spec:full_scale_check/schematic``. Step 7:
       ``switches:spec:switch_tau_track``, ``switches:spec:switch_ron_in_top``.
   * - DR13
     - Measured costs break the run budget.
     - fc_ota's sign-off took 51 core-minutes against 8, and one extracted AC run 45 to 55 s. The block's
       700 transients would cost some 580 core-minutes, 252 of them repeats of one search.
     - medium
     - No run is repeated to be read (now: committed codes, DR17), and hold_step's frames serve the
       full-scale check. Extracted run time is cut at its cause before bench lengths are fixed, and the
       budget table is rebuilt from measured times.
     - Direct Newton from nodesets and KLU (fc_ota sign-off, Time):
       ``tests/test_start_point.py::test_direct_newton_and_same_figures_without_the_nodeset``. hold_step
       prints settle_err_mv and full_scale_err_mv from the same frames. The block's extracted transient
       timed and the budget rebuilt on it (fc_ota sign-off, Transient time, extracted; Run budget of
       sample_hold). The wider fingers tried at the cause were not merged (fc_ota sign-off, Fewer nodes).
     - Before step 8: ``budget:sample_hold_signoff``, ``budget:fc_ota_signoff``.
   * - DR14
     - Bootstrapped switches overstress at turn-on.
     - At 1.98 V a switch closing 1.3 V onto a plate left at 0.6 V sees some 2.7 V of Vgd for 0.1 to 0.3 ns
       a frame. The output short and flip switches see 2.1 to 2.6 V.
     - high
     - A turn-on order that lets both terminals meet before the full boost. switch_track closes each
       switch across its worst difference at 1.98 V with a 1 ps step, and stress stays <= 1.98 V there.
     - boot_switch's slow bottom-plate rise and its turn-off order. switch_track at 1 ps, rows
       device_stress and cmfb_device_stress at 21 corners on the schematic (fc_ota sign-off, Switches and
       SC CMFB on their schematics); ``tests/test_switches.py::test_stress_measure_takes_the_worst_pair``.
       The boosted gates' overstress is gone, but kicks at the edges leave device_stress above 1.98 V at
       the 1.98 V corners, and cmfb_device_stress, start-up included, exceeds it at every corner.
     - ``switches:spec:device_stress/schematic``, ``switches:spec:cmfb_device_stress/schematic`` (clocks
       held until the bias is up, step 5). The check over hold_step and cm_step: ``unbuilt:stress``.
   * - DR15
     - Bench inductors act as current sources in transients.
     - A 1 GH inductor keeps its operating-point current through the run. cmfb, held by the bench and by
       rst at DC, is then fed after rst falls, some 62 mV of CM error per uA with 200 fF of C2.
     - medium
     - Test ports stay open in transient benches. Inductors serve only loop_gain's AC runs, and each one's
       operating-point current is printed.
     - hold_step, cm_step and offset leave the test ports open, and
       ``tests/test_hold_step.py::test_hold_step_prints_each_figure_once`` and
       ``tests/test_hold_step.py::test_cm_step_prints_only_its_figure`` refuse an inductor in the first
       two. hold_tran's CM loop has none. loop_gain hangs each inductor from 1 TOhm during its transient
       and prints its current: ``tests/test_loop_gain.py::test_each_hold_gate_takes_its_own_hold_voltage``.
     - \-

Third round: the bias and trim step and the block's benches
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 11 20 6 18 27 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered here
     - Still to come
   * - DR16
     - The track switches' bound assumed a 50 fF x-node, but the OTA's input adds some 0.4 pF a side.
     - At ss_1v62_85 a +0.6 V input is held 2.86 mV low against 2.34 mV, 1.77 mV of it the track's residue.
       hold_settling cannot see it, because its final holds the same sampled charge.
     - high
     - The full-scale check after the nominal track judges the track network. The input and top-plate
       switches keep the track's share under 2.34 mV less the extracted static part, and switch_track
       loads the x-node with the OTA's input.
     - Row full_scale_check (hold_step) after the 1.2 ns and a 2.4 ns track on the block's schematic, where
       fc_ota's own input loads the x-node. It misses at ss, fs and tt, 1.62 V, 85 C, some 1.6 mV of it the
       track's residue (fc_ota sign-off, sample_hold on its schematic). switch_track loads each x-node with
       the wiring allowance, M1's Cgg and its Miller share from the sizing, the largest over tt, ss and ff
       (fc_ota sign-off, Switches and SC CMFB on their schematics, The x-node's load); hold_tran's switches
       take the sized Ron (fc_ota sign-off, Held value at full scale).
     - ``sample_hold:spec:full_scale_check/schematic``.
   * - DR17
     - The block's bench plan costs some 645 core-minutes against 120.
     - Every bench repeated a three-transient search at every corner (252 runs), each full-scale frame had
       a final frame of its own, and each of the 120 offset samples ran its own search.
     - medium
     - ``tolerant-fold trim`` commits each corner's code in design/trim.toml and every bench reads it.
       hold_step proves it with a run at the code below (own row trim_lowest), so a stale table fails CI.
       A frame's stretched hold is its own final.
     - No bench searches. hold_step's full-scale frames end in their own finals
       (``tests/test_hold_step.py::test_hold_step_reads_at_the_schedule_times``). The offset bench is a
       set-up frame and one zero-input frame (fc_ota sign-off, sample_hold's loop gain and offset).
     - Step 5: ``unbuilt:trim``, ``unbuilt:trim_below``, ``unbuilt:trim_table``.
       ``budget:sample_hold_signoff``.
   * - DR18
     - The revised budget still does not close.
     - The code-below run was left out: at least 379 ns a corner, 53 core-minutes against 45 at
       0.4 core-s per ns. A cold start of the extracted block at 42 corner-ramps costs some 437
       core-minutes.
     - medium
     - The final at 2 x 11.1 ns where a recorded run at ss allows it, the code-below run on the worst frame
       only, the start-up check in CI on cgm_bias with its loads lumped and the block's cold start outside
       CI. The budget is rebuilt from the block's own timed transient, and a 50 ps step is proven on the
       block before anything else is cut.
     - The block's timed transient and the budget rebuilt on it (fc_ota sign-off, Transient time,
       extracted; Run budget of sample_hold). The 50 ps step against 20 ps on the block's schematic
       (sample_hold on its schematic, Time step). hold_step keeps 44.4 ns holds, because at fs_1v98_85 the
       output still moved by 0.6 mV between 22.2 and 44.4 ns (sample_hold on its schematic).
     - Step 5: ``unbuilt:trim_below``, ``unbuilt:startup_check``. The 50 ps step on the extracted block:
       ``budget:sample_hold_signoff``.
   * - DR19
     - The operating point at t = 0 is not a tracking state.
     - No DC solution holds a boosted gate above VDD, so at ss_1v62_m40 the top-plate switch starts with
       0.53 V of Vgs against 0.94 V of Vth. A one-frame offset run samples with no channel charge, and
       cm_step's first hold keeps 11 to 13 mV of a rail excursion, reading 27 to 30 mV against 30.
     - medium
     - The first frame is a set-up frame from which no figure is read. A bench that must read its first
       frame sets the boosters and outputs by .ic and agrees within 0.05 mV with one more frame.
     - hold_step, cm_step, offset and loop_gain start with a set-up frame and read nothing in it:
       ``tests/test_hold_step.py::test_cm_step_prints_only_its_figure``,
       ``tests/test_hold_step.py::test_hold_step_reads_at_the_schedule_times``. No bench reads its first
       frame. A third frame moved the offset by 0.012 mV at most on four samples (fc_ota sign-off,
       sample_hold's loop gain and offset).
     - \-
   * - DR20
     - Headroom margins were planned at a fixed master current.
     - A beta multiplier on res_xhigh_po spreads 0.66 to 1.51 x of tt. With binary steps fs_1v62_85 gets
       code 1, some 1.3 x the sized current, and M5's 52 mV above Vdsat at a 1.2 V output falls to 30 mV or
       less.
     - high
     - Margins planned at each corner's own master current, and the top side re-sized for the 85 C,
       1.62 V corners.
     - Only at the fixed 20 uA: the margin plan at 21 corners, both full-scale outputs and both input CM
       ends (fc_ota sizing, Margins at full-scale output),
       ``tests/test_margins.py::test_committed_design_keeps_every_margin_at_both_full_scale_outputs`` and
       ``tests/test_margins.py::test_planned_margins_match_an_ngspice_op_at_full_scale``.
     - Step 5: ``unbuilt:cgm_bias``, ``unbuilt:cgm_bias_master``.

The same round noted, without showing it, that at 1.98 V a top-plate switch near 1.09 V could open after
an input switch at 1.3 V for up to 34 ps, so that bottom-plate sampling runs in the wrong order. The plan
keeps the margin between the two openings at 20 ps or more (section 2, Sampling order). switch_track
prints it at every corner and both input levels, and the own row switch_open_margin (at least 20 ps)
judges it on the schematic (fc_ota sign-off, Switches and SC CMFB on their schematics, Sampling order).

Fourth round: the full-scale error of the block
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 11 20 6 18 27 14

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered here
     - Still to come
   * - DR21
     - Most of the block's static full-scale error is not the OTA's gain.
     - At ss and fs_1v62_85, input CM 0.97 V, fc_ota's own static loop misses by some 0.75 mV (1.0
       extracted), the block by 2.5 to 3.75 mV. A perfect OTA would still leave 1.7 to 3.0 mV.
     - medium
     - The block's error is split first, by substitution in its benches (an ideal high-gain stage, an
       ideal CM loop, resistor switches), with the x-node and bottom-plate residues printed.
     - Not by the project's benches: hold_step has no substitutes and prints no residue. The full-scale
       check after the 1.2 and 2.4 ns tracks separates part of the track's share (sample_hold on its
       schematic), and fc_ota's own static loop is row full_scale_error (fc_ota sign-off).
     - The plan's section 3 (Full scale at 1.62 V, 85 C):
       ``sample_hold:spec:full_scale_check/schematic``.
   * - DR22
     - beta is no lever at this phase margin.
     - At sf_1v62_m40 a 67.5/0.25 um pair or Cs = 1 pF adds 3.3 to 3.4 dB of loop gain at 57.7 to 57.8 deg.
       A pair that keeps the margin loses 1.1 dB, and the short pair's offset reaches 8.4 to 9.9 mV.
     - medium
     - None on beta. Candidates are compared by the full-scale loop gain at equal extracted phase margin,
       that is by Rout at a 1.2 V output and the folding-node pole.
     - Not by a test. Six sizings are set side by side by full-scale gain and phase margin on the
       schematic, not at equal extracted margin (fc_ota sign-off, Gain at full-scale output, The trade).
     - The plan's section 3: ``fc_ota:spec:full_scale_gain``, ``aim:fc_ota_phase_margin``.
   * - DR23
     - Gain boosting has no admissible form.
     - A booster on the PMOS cascode must hold M5's gate at 0.18 to 0.41 V, which leaves M3 some 50 mV of
       Vsd. With an ideal 40 dB booster the planted fault (M5/M6 at L = 0.15 um) reads 75.7 dB, and an
       NMOS-side booster lifts the full-scale gain from 57.7 to 60.5 dB only.
     - medium
     - None: no booster is taken, because it has no headroom and would hide the planted fault. The reasons
       go into the fourth record of full_scale_gain.
     - The planted fault pmos_cascode_short_l still fails spec:ota_dc_gain (fc_ota sign-off, Checks).
       full_scale_gain stands with three records, none on boosting, and its pending line still calls
       boosting untried.
     - The plan's section 3, the fourth record: ``fc_ota:spec:full_scale_gain``.
   * - DR24
     - The slow settling tail comes from outside fc_ota.
     - fc_ota alone ends 0.08 mV from final at ss_1v62_85, but the block overshoots 6.6 mV, decays over
       some 5 ns and ends 2.6 mV out, and with an ideal CM loop the tail is gone. Each hold starts with the
       output CM far low, and C1 + C2 pass only 0.15 to 0.18 of it to M9/M10's gates.
     - high
     - The CMFB drives a small gate (a split sink) or larger C1 and C2 within the load allowance. The kick
       at the hold's start is traced, the CM loop's speed predicted and measured, and hold_settling at ss
       and fs_1v62_85 is part of the acceptance.
     - The rows that show it on the block's schematic: hold_settling misses at three of the 1.98 V, 85 C
       corners and hold_cm at seven corners (fc_ota sign-off, sample_hold on its schematic). cmfb_cm_error, after
       two holds, is met (Switches and SC CMFB on their schematics), and the sizing's two-hold recovery is
       held by ``tests/test_cmfb_size.py::test_recovery_just_inside_and_just_past_the_two_frame_limit``.
       Nothing predicts the loop's speed within a hold.
     - The plan's section 3: ``sample_hold:spec:hold_settling/schematic``,
       ``sample_hold:spec:hold_cm/schematic``.
   * - DR25
     - The margins assume an output CM that the CMFB does not hold.
     - At an output CM of 0.93 V the full-scale gain falls from 57.7 to 54.8 dB at ss_1v62_85 and the
       OTA's error grows 1.4 times, while the block's CM was 30 to 52 mV off after its second hold.
     - high
     - Margins planned at 0.6 V less and 1.2 V plus the block's worst hold CM error.
     - Not yet: the margin plan takes the outputs at 0.6 and 1.2 V exactly
       (``tests/test_margins.py::test_committed_design_keeps_every_margin_at_both_full_scale_outputs``).
     - The plan's section 3: ``sample_hold:spec:full_scale_check/schematic``,
       ``sample_hold:spec:hold_cm/schematic``.

Second review of the plan
-------------------------

The second review read the plan and the specification and found three cases that the plan as written let
through.

.. list-table::
   :header-rows: 1
   :widths: 4 11 20 6 18 27 14

   * - Case
     - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered here
     - Still to come
   * - 1
     - No row compares the held output with the input.
     - A full-scale output compressed by falling gain passes every row, since gain is read at a balanced
       output and settling against a final that carries the same error.
     - high
     - Rows of the project's own: full_scale_error and full_scale_gain on fc_ota (ota_swing), and
       full_scale_check on the block (hold_step), at the bar of hold_settling.
     - full_scale_error is met at 21 corners extracted and full_scale_gain missed at nine (fc_ota sign-off,
       Rows, extracted, worst over 21 corners).
       ``tests/test_hand_gain.py::test_full_scale_error_near_hand_estimate_at_tt``,
       ``tests/test_hand_gain.py::test_full_scale_gain_matches_hand_gm1_rout_at_ss_85_below_the_supply_range``,
       ``tests/test_hand_gain.py::test_swing_bench_picks_greatest_in_any_position``,
       ``tests/test_hand_gain.py::test_swing_bench_picks_least_gain_in_any_position``. full_scale_check on
       the block's schematic, ``tests/test_hold_step.py::test_full_scale_err_against_zero_input``.
     - ``fc_ota:spec:full_scale_gain``, ``sample_hold:spec:full_scale_check/schematic``. Step 8:
       ``sample_hold:spec:full_scale_check``.
   * - 2
     - The bias start-up is never tested from the zero-current state.
     - A beta-multiplier reference can rest at zero current, and no bench starts there, so a bias that
       never starts passes every row.
     - high
     - A start-up check: VDD ramped from 0 V with every node discharged, fast and slow, at every corner.
       The master current reaches its value and the start-up device then turns off.
     - Nothing: cgm_bias is not built. hold_tran's cold start ramps fc_ota from 0 V with an ideal master
       current, which has no zero-current state (fc_ota sign-off, Start from the operating point).
     - Step 5: ``unbuilt:cgm_bias``, ``unbuilt:startup_check``.
   * - 3
     - loop_gain holds ph2 static, where the boosted gates have no valid DC voltage.
     - In an AC run with ph2 held the flip switches' and sc_cmfb's hold switches' gates sit where leakage
       puts them, so the loop is read through switches partly off.
     - medium
     - The boosted gate of every switch that is on in hold is a test port (gflipp, gflipn, gcmh, gcmap,
       gcman), biased through a 1 GH inductor at the voltage that the bench's own transient reads at the
       end of a zero-input hold.
     - loop_gain on the block's schematic (fc_ota sign-off, sample_hold's loop gain and offset).
       ``tests/test_loop_gain.py::test_each_hold_gate_takes_its_own_hold_voltage``,
       ``tests/test_loop_gain.py::test_gate_left_unbiased_opens_the_loop``,
       ``tests/test_loop_gain.py::test_gate_read_after_the_run_fails``.
     - Step 8: ``sample_hold:spec:phase_margin``.
