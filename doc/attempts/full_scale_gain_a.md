# full_scale_gain, attempt a: the first re-sizing

fc_ota re-sized with the margin plan, the replica cascode biases and I3 = 1.2 Itail, at the pair's gm/ID of 15
and no allowance for the biases' spread (Vdsat 160 mV for M3 and M5, 250 mV for M7 and M9 at their worst
corner), L 0.5 um (M5/M6), 1 um (M3/M4), 2 um (M7 to M10).

Run: design/targets.toml with `gmid_pair_per_v = 15`, `bias_allowance_top_v = [0.0]`,
`bias_allowance_bottom_v = [0.0]`, `l_n_choices_um = [2.0]`, `gain_aim_db = 50`; then `tolerant-fold size
--targets ...`, `netlist`, `benches` and `signoff sim signoff/fc_ota.toml BENCH --schematic --corner C` for
ota_ac and ota_swing at tt, ss_1v62_85, fs_1v62_85, ss_1v98_85, ss_1v62_m40 and sf_1v62_m40, on commit 8a97f96.

| Figure | Least of the six corners |
|---|---|
| fs_gain_db | 52.46 dB (ss_1v62_85) |
| dc_gain_db | 61.77 dB (ss_1v62_85) |
| pm_deg | 66.20 deg (sf_1v62_m40) |
| planned margin, M3/M4, M5/M6, M7/M8 | 44, 43, 43 mV, under the 50 mV bar |

At 1.62 V, 85 C and a 1.2 V output, M6 sits some 50 mV above Vdsat, where its ro is a quarter of its balanced
value, and the output's Rout falls with it.
