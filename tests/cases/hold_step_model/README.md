# tests/cases/hold_step_model: own inputs of tests/test_hold_step.py

| File | What | Made by |
|---|---|---|
| model.sp.j2 | the frames, clocks, input and measures of hold_step (templates/benches/block_frames.j2) around a first-order hold in place of sample_hold | hand |

While ph2 is high, the model's out_d relaxes from 0 towards (1 - g) v(vind) + vos through a resistor into 1 pF, and
while ph1 is high it is shorted to 0 through 1 S. A negative input takes gn and rn, a positive or zero input gp and
rp, so each side has its own gain error and time constant. The output CM is 0.9 V, and Rdd draws 1 mA from the
1.8 V supply for idd_ma.

| Parameter | Meaning |
|---|---|
| gp, gn | gain error of a positive and of a negative input |
| vos | offset of the held output (V) |
| taup_ns, taun_ns | time constant of each side (ns), set as rp and rn in kOhm with 1 pF |
| step_ps | largest time step |

With A = (1 - g) vfs + vos and the time constant tau of the step's side, the read 11.1 ns into a 44.4 ns hold
misses the read at its end (just before ph2 falls) by |A| (exp(-11.1/tau) - exp(-44.4/tau)), 94.0 mV at vfs = 0.6 V and 6 ns. The
zero-input frame holds for 11.1 ns only, so vd_zero is vos (1 - exp(-11.1/taup)), some 84 % of vos at 6 ns. The
full-scale figure is then |A (1 - exp(-44.4/tau)) - vfs - vd_zero| on the worse side.

Every read is taken while ph2 is still high: a hold's end is read half an edge (31.25 ps) before ph2's 50 % fall,
so no read takes any of the model's loss while ph2 falls. A 2 ns loop, whose settling error lies near the
edge's share, is read right too (tests/test_hold_step.py, test_settle_err_of_a_fast_loop).
