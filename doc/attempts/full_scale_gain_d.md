# full_scale_gain, attempt d: most headroom above Vdsat

The pair's gm/ID at 18 (less current for its gm), 60 mV set aside on each side for the biases' spread, so
Vdsat 130 mV for M3 and M5 and 220 mV for M7 and M9 at their worst corner; L 0.5 um (M5/M6), 1 um (M3/M4),
1 um (M7 to M10). M3 is 1187 um and M5 375 um wide.

Run: design/targets.toml with `gmid_pair_per_v = 18`, `bias_allowance_top_v = [0.06]`,
`bias_allowance_bottom_v = [0.06]`, `l_n_choices_um = [1.0]`, `gain_aim_db = 50`; then as attempt a, on commit
8a97f96.

| Figure | Least of the six corners |
|---|---|
| fs_gain_db | 59.42 dB (ss_1v62_85) |
| dc_gain_db | 66.62 dB (ss_1v62_85) |
| pm_deg | 61.40 deg (ss_1v62_m40) |
| planned margin, M3/M4, M5/M6, M7/M8 | 71, 70, 67 mV |

The full-scale gain is still 0.8 dB short on the schematic, and the phase margin, which the layout's wiring on
the folding node lowers by 2 to 4 deg, stands 1.4 deg above the specification's 60 deg: the wider M3 and M5
load the folding node.
