# tests/cases/cmfb_model: own inputs of tests/test_cmfb_step.py and tests/test_cmfb_size.py

| File | What | Made by |
|---|---|---|
| model.sp.j2 | the clocks, clamp and measures of cmfb_step (templates/benches/cmfb_frames.j2) around a first-order CM loop in place of fc_ota and sc_cmfb: out_cm is held at the clamp level while the clamp is on and relaxes to 0.9 V through 30 kOhm and 1 pF | hand |
| garbled_targets.toml | a [cmfb] section that is not valid TOML | hand |

After each release the model's CM error is (level - 0.9 V) exp(-t / 30 ns). The second hold ends 24.95 ns after
the release (the clamp falls 50 ps after a hold's end), the settled read 74.95 ns after it.
