# full_scale_gain, attempt f: the design

design/targets.toml as committed: the pair's gm/ID at 18, 20 mV set aside above the output and 40 mV below it,
so Vdsat 150 mV for M3 and M5 and 230 mV for M7 and M9 at their worst corner; L 0.5 um (M5/M6), 1 um (M3/M4),
2 um (M7 to M10). M3 is 823 um and M5 258 um wide.

Run: as attempt a with the committed targets, on commit 8a97f96.

| Figure | Least of the six corners |
|---|---|
| fs_gain_db | 57.55 dB (ss_1v62_85) |
| dc_gain_db | 65.58 dB (ss_1v62_85) |
| pm_deg | 65.38 deg (ss_1v62_m40) |
| planned margin, M3/M4, M5/M6, M7/M8 | 53, 52, 62 mV |

Between a, c (allowances 40/40 mV: 58.41 dB, 63.5 deg) and d (59.42 dB, 61.4 deg), each 10 mV more above Vdsat
at the top costs some 1 deg of phase margin. This sizing keeps the most phase margin of those that meet the
50 mV bar. The extracted figures are in the note fc_ota sign-off.
