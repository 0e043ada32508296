# Review table

Each finding of the design review of the architecture (DR1 to DR10 in its first round, DR11 to DR15 in its
second), and each case of the second review of the plan, with the test or run that covers it in this project,
or the step of the plan (tolerant-fold: architecture, section 8) that will. "Covered" stands only where the named test or run exists and passes;
open parts stand in signoff/pending.

## Design review, DR1 to DR10

| Id | Finding, in short | Covered here by | Still to come (plan step; pending row) |
|---|---|---|---|
| DR1 | A tail-only trim starves the folded branch | fc_ota's schematic makes every branch bias from the one master current into ibias (MB0 to MB6); tests/test_gmid_size.py `test_committed_sizes_keep_dr1_ratios_and_finger_bin` (each branch a whole multiple of the master current, Icasc >= Itail/2) | the trimmed master mirror and the 8-code sweep: step 5 (`unbuilt:cgm_bias`, `unbuilt:trim_sweep`) |
| DR2 | Only hold_step searches the trim; a search without a settling code voids the run | hold_step and cm_step read by FIND AT only (tests/test_hold_step.py `test_hold_step_prints_each_figure_once`) | the plan now picks each corner's code once with `tolerant-fold trim` (DR17), read by every bench: step 5 (`unbuilt:trim`, `unbuilt:trim_below`) |
| DR3 | loop_gain can't cut the loop, has no DC point, reads T for A | ota_ac: DC through bench-only 1 GH inductors and a DC-only CM loop, A read at 1 kHz, PM from a Tian probe; tests/test_hand_gain.py `test_dc_gain_matches_hand_gm1_rout_at_tt` (A against gm1 Rout from the simulated operating point, 1.5 dB); loop_gain on sample_hold's schematic through its test ports xp, xn, cmfb, tests/test_loop_gain.py on a two-pole loop by hand (fc_ota sign-off, sample_hold's loop gain and offset) | loop_gain on the laid-out block: step 8 (`sample_hold:spec:ota_dc_gain`, `sample_hold:spec:phase_margin`) |
| DR4 | The tail leaves saturation at ss, -40 C | fc_ota sizing, Loop, currents and tail: tail budget at ss, -40 C from the nfet_ss_m40 table (VGS1 with body effect) and vcmi at the input CM that lowers the OTA's input CM most; gm/ID tables at -40, 27 and 85 C (gm/ID engine); tests/test_budget.py `test_vcmi_window`; the row full_scale_error runs the OTA at both input CM ends at all 21 corners | hold_step's full-scale frames at input CM 0.8 and 1.0 V and cm_step's CM steps at 21 corners on the block's schematic (fc_ota sign-off, sample_hold on its schematic) |
| DR5 | Unboosted switches are off at mid-rail at ss, -40 C, 1.62 V | the switch table (fc_ota sizing, Switches): a Vgs - Vth and Ron line per switch, and a transmission gate's Ron beside it; every switch on a mid-rail node is bootstrapped | - |
| DR6 | Stress on the bootstrapped switch not judged where worst | - | stress check over hold_step and cm_step at 1.98 V: Release 3 (`unbuilt:stress`) |
| DR7 | The offset budget leaves out 1/beta and the loads | fc_ota sizing, Offset budget: output 3 sigma with 1/beta, M3/M4 and M9/M10, from the engine's measured pair Avt (gm/ID engine, Vth mismatch); tests/test_budget.py `test_offset_by_formula`; the offset bench, 40 samples at 3 corners on sample_hold's schematic, tests/test_loop_gain.py `test_offset_reads_the_injected_offset_with_its_sign` | the offset on the laid-out block: step 8 (`sample_hold:spec:offset_3sigma`); 500 samples (`unbuilt:mc500`) |
| DR8 | The frame has no time for non-overlap | the timing table in hold_step and cm_step (tolerant_fold/frames.py: ph2 11.1 ns, 100 ps gaps, ph1 1.2 ns, ph1e 100 ps ahead of ph1); tests/test_hold_step.py `test_schedule_of_a_small_case` and `test_hold_step_reads_at_the_schedule_times` | the margin between the top-plate and input switches' openings (`unbuilt:track_step`) |
| DR9 | The noise figure does not repeat | - | trrandom sources from .noise: step 6 (`unbuilt:noise`) |
| DR10 | CI does not fit 60 minutes on 2 cores | fc_ota's sign-off time in core-minutes: fc_ota sign-off, Time; the block's hold_step timed at ss_1v62_m40 with fc_ota extracted: fc_ota sign-off, sample_hold on its schematic, Transient time, extracted | the block's benches within CI's 120 core-minutes (`budget:sample_hold_signoff`, 930 estimated) |

## Design review, second round, DR11 to DR15

| Id | Finding, in short | Covered here by | Still to come (plan step; pending row) |
|---|---|---|---|
| DR11 | The flip switch's Ron spends more phase margin than the OTA has | the flip switch's line in the switch table (fc_ota sizing, Switches) and the row switch_ron_flip <= 230 ohm at 21 corners on the schematic (fc_ota sign-off, Switches and SC CMFB on their schematics) | the 8-code sweep with real switches and loop_gain through the flip switches' gate ports: steps 4 and 5 (`unbuilt:trim_sweep`, `unbuilt:loop_gain`) |
| DR12 | The track switches are sized for half the real step | switch_track closes the input switch across 0.7 V (0.6 to 1.3 V and 1.2 to 0.5 V) into Cs and the x-node: rows switch_tau_track <= 160 ps and switch_ron_in_top <= 260 ohm at 21 corners on the schematic | track_step at both input CM ends: step 6 (`unbuilt:track_step`). hold_step's full-scale frames each follow the opposite full scale and are their own final (a 44.4 ns hold); the full-scale check after the nominal track misses at the 1.62 V, 85 C corners (`sample_hold:spec:full_scale_check/schematic`) |
| DR13 | Measured costs break the run budget | fc_ota sign-off, Time: both benches' operating points by direct Newton, KLU, the whole sign-off in core-minutes against the plan's 10; the transient time step and the block's budget table in the same note; the block's transient timed with fc_ota's extracted netlist inside the schematic block (sample_hold on its schematic, Transient time, extracted) and the budget table rebuilt on it | the cost per simulated ns cut at its cause (`budget:sample_hold_signoff`) |
| DR14 | Bootstrapped switches overstress at turn-on | the booster's slow bottom-plate rise (the far terminal follows the gate) and its turn-off order; switch_track at 1 ps steps, rows device_stress and cmfb_device_stress: 1.86 V at most at 1.62 V, but 2.11 V at the 1.98 V corners from kicks at the edges and 2.46 V in sc_cmfb's start-up (`switches:spec:device_stress/schematic`, `switches:spec:cmfb_device_stress/schematic`) | the stress check over hold_step and cm_step (`unbuilt:stress`) |
| DR15 | Bench inductors act as current sources in transients | hold_tran, the step study's transient, has no inductor (it starts from the track's operating point; its cold start, {vdd} ramped from 0 V with `uic`, stays as an option); inductors only in loop_gain's AC runs, each hanging from 1 TOhm during its transient and its operating-point current printed (fc_ota sign-off, sample_hold's loop gain and offset); hold_step, cm_step and offset leave the test ports open and start from the set-up track's operating point | |

## Second review of the plan, cases 1 to 3

Found by reading the plan and the specification; each held for the plan as written.

| Case | In short | Here |
|---|---|---|
| 1 | No row compares the held output with the input, so a full-scale output compressed by falling gain passes every row | The OTA's static part is a row of fc_ota's own configuration, full_scale_error: bench ota_swing closes the hold's loop at DC with the sizing's beta and reads \|vout_d - vin_d - vout_d(0)\| at +-0.6 V and input CM 0.8 and 1.0 V, against the 2.34 mV bar of hold_settling. The same bench reads the gain at those four points for the row full_scale_gain (60.2 dB), which is open in signoff/pending. The block's own row full_scale_check (signoff/sample_hold.toml) reads the held output against the input and the zero-input output after the nominal and a stretched track, at 21 corners on the schematic; it misses at ss, fs and tt, 1.62 V, 85 C (`sample_hold:spec:full_scale_check/schematic`) |
| 2 | The bias start-up is never tested from the zero-current state | not built yet (cgm_bias): `unbuilt:startup_check` holds the rule: VDD ramped from 0 V with every node discharged, fast and slow, every corner; the master current reaches its value, the start-up device then turns off |
| 3 | loop_gain holds ph2 static, where the flip switches' boosted gates have no valid DC voltage | sample_hold has the boosted gates of every switch that is on in hold as test ports (gflipp, gflipn of the flip switches; gcmh, gcmap, gcman of sc_cmfb's hold switches); loop_gain biases them through 1 GH inductors at the voltages that its own transient reads at the end of a zero-input hold at the same corner and code; tests/test_loop_gain.py `test_each_hold_gate_takes_its_own_hold_voltage` and `test_gate_left_unbiased_opens_the_loop` (fc_ota sign-off, sample_hold's loop gain and offset) |
