# tests/cases/offset_model: own inputs of tests/test_loop_gain.py

| File | What | Made by |
|---|---|---|
| model.spice | a first-order hold with an injected output offset, in place of sample_hold under the rendered offset bench | hand |

While ph2 is high the model's differential output relaxes through tau_ns (a resistor into 1 pF) towards the
differential input plus vos, and while ph1 is high it is shorted to 0. With tau_ns = 1 the held output at the end of
an 11.1 ns hold is vos to within 2e-5 of itself, so the bench must print vos_mv = 1e3 vos with its sign.
