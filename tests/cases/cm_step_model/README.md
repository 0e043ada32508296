# tests/cases/cm_step_model: own inputs of tests/test_hold_step.py

| File | What | Made by |
|---|---|---|
| model.sp.j2 | the frames, clocks, input and measure of cm_step (templates/benches/block_frames.j2) around a first-order CM loop in place of sample_hold | hand |

The model's out_cm relaxes through a resistor into 1 pF towards 0.9 V + k (vin_cm - 0.9 V), where k is kup for an
input CM above 0.9 V and kdown below it. Both outputs follow out_cm, so the differential output is 0.

| Parameter | Meaning |
|---|---|
| kup, kdown | share of the input CM step that reaches the output CM, upwards and downwards |
| tau_ns | time constant (ns), set as rm in kOhm with 1 pF |
| step_ps | largest time step |

Each hold's error follows from a piecewise exponential, with the input CM taken to step at the middle of its
62.5 ps edge. A frame's input changes 12.45 ns before its hold ends, so at 5 ns the first frame of a new level keeps
8.3 % of the step to go and the second 0.7 %. With kup = 0.05 and kdown = 0.03 the worst is the second 1.0 V frame
(4.97 mV), with kup = 0.02 and kdown = 0.04 the second 0.8 V frame (3.96 mV).
