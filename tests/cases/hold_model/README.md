# tests/cases/hold_model: own inputs of tests/test_hold_tran.py

| File | What | Made by |
|---|---|---|
| model.sp.j2 | the clocks, input and measures of hold_tran (templates/benches/hold_frames.j2) around a first-order loop in place of fc_ota: out_d follows v(vind) through 2 kOhm and 1 pF while ph2 is high and is shorted while ph1 is high | hand |

In each hold the model's out_d rises from 0 towards the held input with tau = 2 ns, so the held value read 11.1 ns
into the hold misses the final one (44.4 ns into the long hold) by |vfs| (exp(-11.1/2) - exp(-44.4/2)), 2.33 mV at
vfs = 0.6 V. The supply draws 1 mA through Rdd, for idd_ma.
