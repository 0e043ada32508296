# tests/cases/proof: own inputs of tests/test_proof.py

| File | What | Made by |
|---|---|---|
| sizes.toml | design/sizes.toml (the re-sizing for full-scale output, 20 devices) with `[device.NAME.predict.CORNER]` tables at tt, ss, ff for every device but MB6, which has a `predict_note` instead | `python3 tests/cases/proof/make_sizes.py` from the project's root |
| pending | the `proof:` rows signoff/pending must hold for sizes.toml, beside one `unbuilt:` row the proof leaves alone | hand |
| make_sizes.py | the script that writes sizes.toml | hand |

How sizes.toml was made: make_sizes.py builds fc_ota and ota_ac from design/sizes.toml (the sizes of the re-sizing
for full-scale output, with the replica cascode biases MB4/MB6 and level shifts MB7/MB8) with the proof's own
code (tolerant_fold.proof.build_deck), runs the `op` deck once a corner (27 C, VDD 1.8 V, cload 1 pF; ngspice-45,
sky130A under $PDK_ROOT) and writes each device's simulated ID, gm, gds and |VGS|, |VDS|, |VSB| as its
prediction, to 6 significant digits. It then moves four predictions so that the simulation is off them by:

| Figure | Error (simulated - predicted) / predicted | Proof |
|---|---|---|
| M3 gds at ff | +18.2 % | off |
| M9 gm at ss | -20.0 % | off (the worst figure) |
| M1 ID at tt | +14.0 % | within 15 % |
| M5 gm at tt | -14.0 % | within 15 % |
| MB6, all | no prediction (a predict_note planted in its place) | off, 9 rows |

Every other figure is within 0.5 % (rounding only) on the same kit and simulator; 169 of the 180 figures pass.
Regenerate it whenever design/sizes.toml's device keys or the proof's bias (ota_ac, its parameters) change; a
new kit or ngspice release that moves any device by more than 0.5 % shows in test_prove_on_fixture.
