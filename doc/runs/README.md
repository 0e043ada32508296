# Sign-off runs kept for comparison

Each file is the spec/values.csv that `signoff` wrote for one run, copied unchanged, so that
`tolerant-fold table NAME --against doc/runs/FILE` can compare a later run with it. The notes that quote a file
name the same run.

| File | Run | Quoted in |
|---|---|---|
| fc_ota_518aa00.csv | `signoff run signoff/fc_ota.toml` on commit 518aa00 | fc_ota sign-off, Operating point |
| fc_ota_ca6ce02.csv | `signoff run signoff/fc_ota.toml` on commit ca6ce02 | fc_ota sign-off, Operating point |
| ota_ac_klu_acac840.csv | `signoff sim signoff/fc_ota.toml ota_ac` on commit acac840, with `.option klu` | fc_ota sign-off, KLU |
| ota_ac_noklu_acac840.csv | the same with a copy of the configuration without the option | fc_ota sign-off, KLU |
| switches_c8e9d62.csv | `signoff run signoff/switches.toml` on commit c8e9d62 | fc_ota sign-off, Switches and SC CMFB on their schematics |
| sample_hold_3e53546.csv | `signoff run signoff/sample_hold.toml -j 5` on commit 3e53546 | fc_ota sign-off, sample_hold on its schematic |
| sample_hold_0a9ad48.csv | `signoff run signoff/sample_hold.toml -j 4` on the tree that became commit 0a9ad48 (without its `as_printed` line, which changes no figure) | fc_ota sign-off, sample_hold's loop gain and offset |
| sample_hold_7e83381.csv | `signoff run signoff/sample_hold.toml -j 4` on the tree of commit 7e83381 | fc_ota sign-off, sample_hold's loop gain and offset |
| switches_9779892.csv | `taskset -c 2-7 signoff run signoff/switches.toml -j 5` on the working tree that became commit 9779892 (its decks and netlists), whose boot_switch has the 14 x 14 um boost capacitor | fc_ota sign-off, Switches and SC CMFB on their schematics |
| switches_b36da74.csv | `taskset -c 2-4 signoff run signoff/switches.toml -j 3` on commit b36da74 | fc_ota sign-off, Switches and SC CMFB on their schematics |
| switch_track_b36da74.csv | not a values.csv: switch_track's Vgs at the end of the on phase and each instance's Ron (V/I), a line a corner and figure, written by `tolerant-fold table switches --track-csv FILE` from the run logs of the run of switches_b36da74.csv | fc_ota sizing (gm/ID), Switches |
| fc_ota_crossings_d67846c.csv | `taskset -c 2-7 signoff run signoff/fc_ota_crossings.toml -j 3` on commit d67846c with signoff/crossings.toml and signoff/fc_ota_crossings.toml as committed in 9779892 | fc_ota sign-off, Crossings |
| switches_crossings_b36da74.csv | `taskset -c 5-7 signoff run signoff/switches_crossings.toml -j 3` on commit b36da74 | fc_ota sign-off, Crossings |
| sample_hold_dff9dab.csv | `taskset -c 2-7 signoff run signoff/sample_hold.toml -j 6` on commit dff9dab, whose boot_switch has the 14 x 14 um boost capacitor of the island estimate at the aim (since held at 16 um) | fc_ota sign-off, Switches and SC CMFB on their schematics, The boost capacitor |
