# tests/cases/loop_gain_model: own inputs of tests/test_loop_gain.py

| File | What | Made by |
|---|---|---|
| model.spice | a two-pole differential stage with flip-around feedback, in place of sample_hold under the rendered loop_gain bench | hand |

Each output is an ideal gain of a/2 on v(xn) - v(xp), through two buffered RC poles (1 kOhm with c1 and c2) and an
output resistance ro. Each flip path is a conductance gflip (v(gate) - vtflip) in series with Cs onto the x-node,
which has Cx to ground, so a gate that the bench leaves at 0 V opens the loop. The gates rise to gate_p and gate_n
through 1 MOhm while ph2 is high, and so do gcmh, gcmap and gcman (sc_cmfb's hold gates in the block) to gate_cmh,
gate_cmap and gate_cman, which act on nothing. The output CM is 0.9 V - (v(cmfb) - 0.7 V), and cmfb hangs from 0.7 V through
1 MOhm.

| Parameter | Value in the tests |
|---|---|
| a | 1000 |
| c1, c2 | 1.59155 nF (100 kHz), 2 pF (79.6 MHz) |
| ro | 100 Ohm |
| cs, cx | 0.5 pF each |
| gflip, vtflip | 2.5 mS/V, 0.5 V (200 Ohm at a 2.5 V gate) |
| gate_p, gate_n | 2.5 V, and 2.3 V on the n side in the gate test |
| gate_cmh, gate_cmap, gate_cman | 2.4, 2.2 and 2.1 V |

By hand, on the differential half circuit with the bench's 1 pF load and 1 GH inductor at the x-node:
T = a H(f) Zl/(ro + Zl) Zx/(rf + Zcs + Zx), where Zl is the load and the feedback branch in parallel. That gives
60.00 dB of gain at 1 kHz, a unity-gain frequency of 43.8 MHz and a phase margin of 58.56 deg.
