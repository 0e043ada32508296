# fc_ota sign-off

The run: `signoff run signoff/fc_ota.toml` (signoff 1.6c) on commit ca6ce02, 2026-12-25, after `make all`. The
design is the one signed off on commit 518aa00 (fc_ota re-sized for full-scale output, fc_ota sizing (gm/ID)); its
benches now reach their operating points by direct Newton. Verdict: **SIGNOFF OPEN**: lock, drc, lvs, pex and
both faults pass, and in spec the row full_scale_gain is missed and stands in signoff/pending, marked out of reach
with three recorded attempts. Only SIGNOFF PASS signs off; see the README.

## Time (DR10, DR13)

`make bench-signoff` on commit 44363a5, under `taskset -c 0,1` with the machine otherwise idle, read 9.5
core-minutes (user + sys of every child) and 7.3 minutes of wall time for the whole sign-off: the spec check took
133 s and the two faults 305 s of wall time. The plan's budget for fc_ota's sign-off (tolerant-fold: architecture,
section 3) is 10 core-minutes. The same run costs more where the machine is loaded, and the planted fault's design
sits on the edge of convergence, so the figure moves from run to run:

| Run | Processor time | Wall time | spec check (wall) | faults (wall) |
|---|---|---|---|---|
| `make bench-signoff`, 44363a5, 2 idle cores | 9.5 core-minutes | 7 min 18 s | 133 s | 305 s |
| `signoff run`, f6d2fdc, 4 cores, other runs on the other four | 9.5 core-minutes | 4 min 37 s | 68 s | 209 s |
| `signoff run`, 0039f4e, the same | 10.3 core-minutes | 5 min 22 s | 59 s | 262 s |
| `signoff run`, ca6ce02 (this note's figures), the same | 13.8 core-minutes | 6 min 46 s | 86 s | 318 s |
| within CI, 7f662db, 2 cores | | | 160 s | 575 s |

In the CI run the faulted design's two fs runs at -40 C failed gmin stepping and fell to source stepping, some
3 minutes each, where the benchmark's converged by gmin stepping in 40 s. Their extracted netlists differ by 3 of
17 865 resistors. The row `budget:fc_ota_signoff` of signoff/pending therefore stands with these figures.

CI itself (`.ci/run` on a clean clone of commit 7f662db, empty HOME, `taskset -c 0,1`, the machine otherwise
idle but for one helper's runs) took 17 min 33 s of wall time and 22.7 core-minutes, against 47 min 2 s and 60.5
core-minutes on commit 39ed48e. With the switches' configuration added (commit 374fdaa, the same set-up, other
runs on other cores) it took 22 min 27 s and 33.4 core-minutes, 423 s of it the switches' spec check.

The run on commit 518aa00 took 50.0 core-minutes, and 114.9 before KLU and the dropped `op` (below). One
extracted run now costs 5.3 core-seconds (ota_ac) and 5.7 (ota_swing) at ss_1v62_m40, plain `ngspice -b` on
copies of the run folders with signoff's start-up file: 2.0 s of that is reading the deck (0.2 s with the
schematic), and each 154-point AC sweep of ota_ac takes 0.9 s.

### Operating point

Every operating point of both benches used to fall back to gmin stepping, some 900 Newton iterations and
12.5 s each on the extracted netlist. We traced it on copies of the ota_ac run folder at ss_1v62_m40 (plain
`ngspice -b`, signoff's start-up file, `rusage totiter`), editing the bench or the netlist in each copy:

| Netlist | CM drive | Start | Iterations | Fallback |
|---|---|---|---|---|
| schematic | clamped (0 V to {vdd}) | every node at 0 V | 2787 | gmin stepping |
| schematic | unclamped | every node at 0 V | 9 | none |
| extracted, every resistor merged into its net | unclamped | every node at 0 V | 141 (itl1 raised) | gmin stepping at itl1 = 100 |
| the same, each finger turned to the schematic's drain and source | unclamped | every node at 0 V | 9 | none |
| extracted | unclamped | every node at 0 V | 779 (itl1 raised) | gmin stepping at itl1 = 100 |
| extracted, each finger turned to the schematic's drain and source | unclamped | every node at 0 V | 9 | none |
| extracted | clamped | nodeset outp = outn = 0.9 V | 18 | none |

Two causes add up. From every node at 0 V the CM loop's clamped drive sits at 0 V, where its slope is zero, so
the first iterations see the loop open. In the extracted netlist Magic gives every other finger of a
shared-diffusion device its drain on the source net (254 of 493 devices against the schematic's orientation),
and the device models start each finger at a forward Vds of 0.1 V in its own orientation, so Newton begins with
half the fingers driven backwards. The turned fingers were only a diagnosis: the netlist is signoff's own
extraction and is never edited. The benches now start the outputs where the loops will hold them (`.nodeset` of
outp and outn at the output CM, and in ota_swing at each point's own full-scale output, set by `alterparam` and
`reset`), and every operating point of both benches at all 21 corners converges by direct Newton. ota_ac solves
two operating points (one per AC run of the Tian probe) and ota_swing six (a zero input and two full-scale
inputs at each input CM), as their figures need.

Against the run on 518aa00 (`tolerant-fold table fc_ota --against doc/runs/fc_ota_518aa00.csv` on the run of
commit ca6ce02, whose spec/values.csv is doc/runs/fc_ota_ca6ce02.csv):

| Corner | ota_dc_gain before | ota_dc_gain after | ota_dc_gain change | phase_margin before | phase_margin after | phase_margin change | full_scale_error before | full_scale_error after | full_scale_error change | full_scale_gain before | full_scale_gain after | full_scale_gain change |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.222 | 65.239 | +0.017 | 65.324 | 65.314 | -0.010 | 0.658 | 0.658 | -0.000 | 62.841 | 62.841 | -0.000 |
| tt_1v62_m40 | 64.343 | 64.351 | +0.008 | 63.711 | 63.707 | -0.004 | 0.742 | 0.742 | -0.000 | 61.425 | 61.425 | -0.000 |
| tt_1v62_85 | 63.248 | 63.248 | +0.000 | 66.221 | 66.220 | -0.000 | 0.999 | 0.999 | -0.000 | 54.249 | 54.249 | -0.000 |
| tt_1v98_m40 | 66.038 | 66.038 | +0.000 | 64.532 | 64.532 | -0.000 | 0.578 | 0.578 | -0.000 | 64.898 | 64.898 | -0.000 |
| tt_1v98_85 | 65.485 | 65.487 | +0.002 | 66.708 | 66.706 | -0.002 | 0.689 | 0.689 | -0.000 | 60.049 | 60.049 | -0.000 |
| ss_1v62_m40 | 64.173 | 64.180 | +0.007 | 63.471 | 63.467 | -0.004 | 0.757 | 0.757 | -0.000 | 61.218 | 61.218 | -0.000 |
| ss_1v62_85 | 63.071 | 63.094 | +0.022 | 65.954 | 65.941 | -0.014 | 1.023 | 1.023 | -0.000 | 53.905 | 53.905 | -0.000 |
| ss_1v98_m40 | 65.767 | 65.767 | -0.000 | 64.303 | 64.303 | -0.000 | 0.628 | 0.628 | -0.000 | 63.308 | 63.308 | -0.000 |
| ss_1v98_85 | 65.280 | 65.280 | +0.000 | 66.428 | 66.428 | -0.000 | 0.727 | 0.727 | -0.000 | 59.182 | 59.182 | -0.000 |
| ff_1v62_m40 | 64.564 | 64.564 | -0.000 | 63.973 | 63.973 | +0.000 | 0.723 | 0.723 | -0.000 | 61.641 | 61.641 | -0.000 |
| ff_1v62_85 | 63.456 | 63.457 | +0.001 | 66.537 | 66.535 | -0.001 | 0.972 | 0.971 | -0.001 | 54.592 | 54.591 | -0.001 |
| ff_1v98_m40 | 66.244 | 66.243 | -0.001 | 64.790 | 64.790 | -0.000 | 0.564 | 0.564 | -0.000 | 65.097 | 65.096 | -0.001 |
| ff_1v98_85 | 65.728 | 65.727 | -0.001 | 67.005 | 67.005 | -0.001 | 0.669 | 0.669 | +0.000 | 60.390 | 60.390 | -0.000 |
| sf_1v62_m40 | 64.062 | 64.065 | +0.003 | 63.094 | 63.092 | -0.002 | 0.764 | 0.764 | +0.000 | 61.226 | 61.226 | -0.000 |
| sf_1v62_85 | 63.113 | 63.113 | -0.000 | 65.690 | 65.690 | -0.000 | 1.005 | 1.005 | -0.000 | 54.410 | 54.410 | -0.000 |
| sf_1v98_m40 | 65.919 | 65.920 | +0.000 | 63.994 | 63.993 | -0.000 | 0.585 | 0.585 | -0.000 | 64.815 | 64.815 | -0.000 |
| sf_1v98_85 | 65.392 | 65.392 | -0.000 | 66.189 | 66.189 | -0.000 | 0.691 | 0.691 | -0.000 | 60.171 | 60.170 | -0.001 |
| fs_1v62_m40 | 64.536 | 64.543 | +0.007 | 64.312 | 64.309 | -0.003 | 0.728 | 0.728 | -0.000 | 61.530 | 61.530 | -0.000 |
| fs_1v62_85 | 63.350 | 63.360 | +0.011 | 66.771 | 66.766 | -0.005 | 0.998 | 0.998 | -0.000 | 54.050 | 54.050 | -0.000 |
| fs_1v98_m40 | 66.156 | 66.154 | -0.003 | 65.091 | 65.091 | -0.000 | 0.572 | 0.570 | -0.001 | 64.974 | 64.970 | -0.004 |
| fs_1v98_85 | 65.568 | 65.573 | +0.005 | 67.247 | 67.244 | -0.003 | 0.688 | 0.688 | -0.000 | 59.897 | 59.897 | -0.000 |

Largest change: ota_dc_gain +0.022 at ss_1v62_85, phase_margin -0.014 at ss_1v62_85, full_scale_error -0.001 at fs_1v98_m40, full_scale_gain -0.004 at fs_1v98_m40.

The gmin-stepped solutions of the earlier run ended up to 0.022 dB away from the direct ones, well inside the
0.05 dB and 0.2 deg allowed for a change of solver or start point. The direct ones are the closer: at ss_1v62_85
with reltol 1e-6 both starts give 63.0936 dB. The benches set reltol 1e-4, because on the schematic direct Newton
at the default 1e-3 stopped 0.008 dB short (tests/test_start_point.py holds both benches on the schematic at
ss_1v62_m40 to the gmin-stepped figures within 0.002). One fallback is left: at sf_1v62_m40 ota_swing's two
points with outp at 0.6 V still take gmin stepping (965 iterations), and with the fingers turned to the
schematic's drain and source the same point converges directly in 21.

### KLU

`[spice] options = "klu"` stays in signoff/fc_ota.toml. ota_ac at all 21 corners with `signoff sim
signoff/fc_ota.toml ota_ac` on commit acac840, and the same with a copy of the configuration without the
option (ngspice's default sparse solver), both with the nodeset: 216 core-seconds without KLU, 103 with it, for
21 runs including signoff's extraction.

| Corner | ota_dc_gain before | ota_dc_gain after | ota_dc_gain change | phase_margin before | phase_margin after | phase_margin change |
|---|---|---|---|---|---|---|
| tt | 65.239 | 65.239 | +0.000 | 65.314 | 65.314 | +0.000 |
| tt_1v62_m40 | 64.349 | 64.349 | +0.000 | 63.707 | 63.707 | +0.000 |
| tt_1v62_85 | 63.244 | 63.244 | +0.000 | 66.221 | 66.221 | +0.000 |
| tt_1v98_m40 | 66.034 | 66.034 | +0.000 | 64.532 | 64.532 | +0.000 |
| tt_1v98_85 | 65.479 | 65.479 | +0.000 | 66.706 | 66.706 | +0.000 |
| ss_1v62_m40 | 64.180 | 64.180 | +0.000 | 63.467 | 63.467 | +0.000 |
| ss_1v62_85 | 63.094 | 63.094 | +0.000 | 65.941 | 65.941 | +0.000 |
| ss_1v98_m40 | 65.767 | 65.767 | +0.000 | 64.303 | 64.303 | +0.000 |
| ss_1v98_85 | 65.280 | 65.280 | +0.000 | 66.428 | 66.428 | +0.000 |
| ff_1v62_m40 | 64.564 | 64.564 | +0.000 | 63.973 | 63.973 | +0.000 |
| ff_1v62_85 | 63.457 | 63.457 | +0.000 | 66.535 | 66.535 | +0.000 |
| ff_1v98_m40 | 66.243 | 66.243 | +0.000 | 64.790 | 64.790 | +0.000 |
| ff_1v98_85 | 65.727 | 65.727 | +0.000 | 67.005 | 67.005 | +0.000 |
| sf_1v62_m40 | 64.065 | 64.065 | +0.000 | 63.092 | 63.092 | +0.000 |
| sf_1v62_85 | 63.113 | 63.113 | +0.000 | 65.690 | 65.690 | +0.000 |
| sf_1v98_m40 | 65.920 | 65.920 | +0.000 | 63.993 | 63.993 | +0.000 |
| sf_1v98_85 | 65.392 | 65.392 | +0.000 | 66.189 | 66.189 | +0.000 |
| fs_1v62_m40 | 64.543 | 64.543 | +0.000 | 64.309 | 64.309 | +0.000 |
| fs_1v62_85 | 63.360 | 63.360 | +0.000 | 66.766 | 66.766 | +0.000 |
| fs_1v98_m40 | 66.154 | 66.154 | +0.000 | 65.091 | 65.091 | +0.000 |
| fs_1v98_85 | 65.573 | 65.573 | +0.000 | 67.244 | 67.244 | +0.000 |

Largest change: ota_dc_gain +0.000 at tt, phase_margin +0.000 at tt.


## Checks

| Check | Result |
|---|---|
| lock | both limit files equal to the locked copies |
| drc | no violation, Magic's full deck and KLayout's (density rules run only on cells marked for them; antenna rules not run, as signoff notes) |
| lvs | 20 devices and 8 ports match |
| pex | "rc" extraction ran |
| spec | 4 of 5 rows met at all 21 corners on the extracted netlist (R+C); full_scale_gain missed at 9 corners; mismatch not simulated (no row asks for it) |
| faults | pmos_cascode_short_l fails spec:ota_dc_gain; guard_ring_gap makes `make check` print "guard ring not closed" |

## Rows, extracted, worst over 21 corners

| Row | Limit | Worst | Where |
|---|---|---|---|
| ota_dc_gain (ota_ac.dc_gain_db) | >= 60.2 dB | 63.09 dB | ss_1v62_85 |
| phase_margin (ota_ac.pm_deg) | >= 60 deg | 63.09 deg | sf_1v62_m40 |
| full_scale_error (ota_swing.swing_err_mv, the project's row) | <= 2.34 mV | 1.02 mV | ss_1v62_85 |
| full_scale_gain (ota_swing.fs_gain_db, the project's row) | >= 60.2 dB | 53.91 dB, missed at 9 corners | ss_1v62_85 |

## Every corner, extracted

Columns: ota_dc_gain in dB, phase_margin in deg, full_scale_error in mV, full_scale_gain in dB.

| Corner | ota_dc_gain | phase_margin | full_scale_error | full_scale_gain |
|---|---|---|---|---|
| tt | 65.24 | 65.31 | 0.66 | 62.84 |
| tt_1v62_m40 | 64.35 | 63.71 | 0.74 | 61.42 |
| tt_1v62_85 | 63.25 | 66.22 | 1.00 | 54.25 |
| tt_1v98_m40 | 66.04 | 64.53 | 0.58 | 64.90 |
| tt_1v98_85 | 65.49 | 66.71 | 0.69 | 60.05 |
| ss_1v62_m40 | 64.18 | 63.47 | 0.76 | 61.22 |
| ss_1v62_85 | 63.09 | 65.94 | 1.02 | 53.91 |
| ss_1v98_m40 | 65.77 | 64.30 | 0.63 | 63.31 |
| ss_1v98_85 | 65.28 | 66.43 | 0.73 | 59.18 |
| ff_1v62_m40 | 64.56 | 63.97 | 0.72 | 61.64 |
| ff_1v62_85 | 63.46 | 66.54 | 0.97 | 54.59 |
| ff_1v98_m40 | 66.24 | 64.79 | 0.56 | 65.10 |
| ff_1v98_85 | 65.73 | 67.00 | 0.67 | 60.39 |
| sf_1v62_m40 | 64.06 | 63.09 | 0.76 | 61.23 |
| sf_1v62_85 | 63.11 | 65.69 | 1.00 | 54.41 |
| sf_1v98_m40 | 65.92 | 63.99 | 0.58 | 64.82 |
| sf_1v98_85 | 65.39 | 66.19 | 0.69 | 60.17 |
| fs_1v62_m40 | 64.54 | 64.31 | 0.73 | 61.53 |
| fs_1v62_85 | 63.36 | 66.77 | 1.00 | 54.05 |
| fs_1v98_m40 | 66.15 | 65.09 | 0.57 | 64.97 |
| fs_1v98_85 | 65.57 | 67.24 | 0.69 | 59.90 |

Generated by `make table` (`tolerant-fold table`, tolerant_fold/corner_table.py) from the run's
build/signoff/fc_ota/spec/values.csv; not re-simulated.

## Gain at full-scale output

The gain rule (60.2 dB) holds over the whole output swing, while ota_dc_gain is read at a balanced output. Bench
ota_swing therefore also reads the differential gain at 1 kHz at its four full-scale points (vin_d = +-0.6 V at
input CM 0.8 and 1.0 V), and fs_gain_db is the least of the four. The hold's DC loop is open at 1 kHz there, and
the CM loop stays closed as the switched-capacitor CMFB holds the output CM in hold. A frozen cmfb would read
gm1 (Rp + Rn) / 2 at an unbalanced output instead of the smaller gm1 2 Rp Rn / (Rp + Rn).

### The sizes before

`signoff sim signoff/fc_ota.toml ota_swing --corner C` at all 21 corners on commit 636400a (sizes of ef264c5),
extracted and with `--schematic`:

| fs_gain_db | Extracted | Schematic |
|---|---|---|
| least | 46.9 dB (fs_1v62_85) | 50.1 dB (fs_1v62_85) |
| 85 C, 1.62 V | 46.9 to 48.4 dB | 50.1 to 51.2 dB |
| 85 C, 1.98 V | 53.9 to 55.0 dB | 59.1 to 60.2 dB |
| tt | 62.0 dB | 66.4 dB |
| -40 C | 61.2 to 65.4 dB | 65.2 to 70.2 dB |

Operating points of the same sizes on the schematic, in ota_swing's loop at vin_d = +-0.6 V with each device's
vds and vdsat printed (ngspice 45 through tolerant_fold.ngspice, not committed), reproduced every finding the
re-sizing started from:

- ss_1v62_85: M6 at -12 mV from saturation (Vsd - Vdsat) at a 1.2 V output, fs_1v62_85 -19 mV, gain 50.1 to
  51.3 dB; M3 at Vsd = 0.28 V.
- 1.98 V, 85 C: M7 at -11 mV (ss) to -2 mV (ff) at the 0.6 V side, gain 59.1 to 60.5 dB; sn at 0.26 V at -40 C and
  0.37 to 0.39 V at 85 C.
- MB3 (vbpc branch): 31 mV above Vdsat at sf_1v62_m40, 56 mV at ss_1v62_m40.
- The pair fully steered (inputs at vcmi +- 0.25 V, cmfb at 0.7 V): M5's current falls to 0 uA and fn to 0.63 V
  at ss_1v62_85, because I3 equals Itail.

### What was changed

- I3 = 1.2 Itail (24 master currents against a 20-current tail), so a cascode keeps 80 uA with the pair fully
  steered.
- The sizing plans each device's Vds - Vdsat at both full-scale outputs and both ends of the hold's input CM at
  the specification's 21 corners, from gm/ID tables now built at sf and fs too: the kit's sf has the fast nfet
  and the slow pfet, beyond ff and ss in Vth, and planning it with the ss and ff tables put MB3's margin 24 mV
  too high. doc/sizing.md prints each device's least margin and where; tests/test_margins.py holds the plan
  against an ngspice op at ss_1v62_85 within 15 mV and the committed design to the 50 mV bar.
- Each cascode gate comes from a replica of its cascode (same length, current density and body) over a triode
  level shift (MB7, MB8), whose length balances the two stacked devices' least margins. The earlier vbnc diode
  (L 3.46 um, gm/ID 2.9) let sn move by 120 mV over temperature.
- The headroom is split with an allowance for the biases' spread, and the pair runs at gm/ID 18 for less
  current at the same gm.

### The trade

Six sizings on the schematic, `tolerant-fold size` with the keys shown, then `signoff sim signoff/fc_ota.toml
BENCH --schematic --corner C` for ota_ac and ota_swing at tt, ss_1v62_85, fs_1v62_85, ss_1v98_85, ss_1v62_m40
and sf_1v62_m40, on commit 8a97f96. Least of the six corners:

| Id | Pair gm/ID, allowances top/bottom, L M5, M3, M7 (um) | fs_gain_db | dc_gain_db | pm_deg | Supply current |
|---|---|---|---|---|---|
| a | 15, 0/0 mV, 0.5, 1, 2 | 52.46 (ss_1v62_85) | 61.77 | 66.20 | 0.98 mA |
| b | 18, 0/0 mV, 0.5, 1, 2 | 54.22 (ss_1v62_85) | 63.48 | 66.43 | 1.06 mA |
| c | 18, 40/40 mV, 0.5, 1, 1.5 | 58.41 (ss_1v62_85) | 66.15 | 63.50 | 1.06 mA |
| d | 18, 60/60 mV, 0.5, 1, 1 | 59.42 (ss_1v62_85) | 66.62 | 61.40 | 1.08 mA |
| e | 15, 0/0 mV, 0.7, 1, 2 | 53.31 (ss_1v62_85) | 63.64 | **58.46** | 0.98 mA |
| f, the design | 18, 20/40 mV, 0.5, 1, 2 | 57.55 (ss_1v62_85) | 65.58 | 65.38 | 1.08 mA |

At 1.62 V the 420 mV above a 1.2 V output must hold M3 and M6 above Vdsat. At 50 to 60 mV above it their ro is
a quarter of its balanced value, and more headroom means wider M3 and M5 on the folding node: each 10 mV costs
some 1 deg of phase margin, and the layout's wiring on the folding node takes 2 to 4 deg more. No sizing reached
60.2 dB at 1.62 V, 85 C within the phase margin, so the row stands in signoff/pending as out of reach with the
records of a, d and f (doc/attempts). Neither did any reach the 68 deg aimed at for fc_ota alone: the design
keeps 65.4 deg on the schematic and the least extracted figure is in the rows above. Not tried: gain-boosted
cascodes, or a longer M5 with a lower current.

## Supply wiring

In the extracted operating point the supply wiring lifts the sources of the mirrors' outputs against their
references (on the sizes before: vss terminals 0 to 23.6 mV above the port, M0's source 10 mV above MB0's), so
the tail runs short of its ratio and the extracted unity-gain frequency falls (sf_1v62_m40: 159 MHz extracted,
215 MHz on the schematic, this design). A layout generator with met1 and met2 straps over every tap strip and a
met3 bus a supply was tried in a copy of the project on the sizes before: the vss spread fell to 4.4 mV and
dc_gain_db rose by 2.1 to 2.9 dB, but pm_deg fell by 2.5 to 3.3 deg (the tail no longer starved) and one
extracted ota_ac run cost 46 % more. It is not taken here: with this design's margin it would bring the phase
margin within about 1 deg of 60, and the sign-off over CI's time.

## Transient time step

Bench hold_tran (templates/benches/hold_tran.sp.j2, with the clocks and reads of hold_frames.j2) holds fc_ota
in the flip-around hold of the block: Cs = 0.5 pF a side, 50 fF at each x-node, 1 pF on each output, and
bench-only switches whose conductance follows the clock from 1 pS to 1/Ron over each 50 ps edge. Each Ron is
that of its sized switch at ss, -40 C, 1.62 V, the corner the bench is run at: the template reads ron_ss_ohm
of [switch.input], [switch.top_plate], [switch.flip] and [switch.output_short] in design/sizes.toml. A
proportional-integral CM loop drives cmfb (no inductor, DR15). The frames are those of the timing table (ph2
11.1 ns, gaps 100 ps, ph1 1.2 ns, ph1e 100 ps ahead of ph1), all at input CM 1.0 V:

| Frame | Input | Read |
|---|---|---|
| start-up track, 12.4 ns, rst high in its first 6.2 ns | -0.6 V | |
| hold | -0.6 V | |
| track and hold | +0.6 V | hold_vd at ph2's fall (36.1 ns) |
| track and hold | -0.6 V | |
| track and a 44.4 ns hold | +0.6 V | final_vd at ph2's fall (94.4 ns) |

It prints settle_err_mv = |hold_vd - final_vd| in mV, final_cm_v, idd_ma (the supply's average over the read
frame) and sim_ns. tests/test_hold_tran.py runs the same clocks and reads around a first-order loop (2 kOhm,
1 pF) at both signs of the step and holds settle_err_mv within 2 % of 0.6 V (exp(-11.1/2) - exp(-44.4/2)), and
a run whose final read falls after the end of the transient must stop with no settle_err_mv printed.

The bench is not in signoff/fc_ota.toml, whose every bench `signoff run` simulates at the 21 corners. It stands
in signoff/fc_ota_study.toml, which includes the same locked limits and is run one corner at a time with
`signoff sim signoff/fc_ota_study.toml hold_tran --corner ss_1v62_m40`.

### Held value at full scale

Until the switches took the sized Ron, each was 200 ohm, so the track path had 400 ohm where the sized input and
top-plate switches have some 130 ohm. The bottom plates' step at the start of track kicks the x-nodes apart, they
recover only through the top-plate switch, and what is left at ph1e's fall is pushed onto Cs in hold. With
200 ohm switches that residue held the +0.6 V input 20 mV low. At ss_1v62_m40:

| Switches | fc_ota | hold_vd | final_vd | settle_err_mv |
|---|---|---|---|---|
| 200 ohm each | schematic | 0.579403 V | 0.579688 V | 0.2852 |
| sized | schematic | 0.598929 V | 0.598938 V | 0.0089 |
| 20 ohm each | schematic | 0.599109 V | 0.599117 V | 0.0083 |
| 200 ohm each | extracted | 0.579179 V | 0.579561 V | 0.3816 |
| sized | extracted | 0.600820 V | 0.600870 V | 0.0496 |
| 20 ohm each | extracted | 0.601253 V | 0.601296 V | 0.0434 |

On the schematic the sized switches leave the held value 1.07 mV short of 0.6 V. Only 0.18 mV of that is the
track's residue: with 20 ohm switches the held value is 0.599109 V, and with 10 ohm 0.599100 V, so the remaining
0.89 mV does not depend on the switches and is the loop's static error at full-scale output, from fc_ota's finite
gain (the schematic's halves match, so it has no offset). Extracted, the sized switches hold it at 0.600820 V,
0.82 mV above 0.6 V. With 20 ohm switches it reads 0.601253 V, so there the track's residue is 0.43 mV, and the
extracted fc_ota's own static error at full scale is 1.25 mV the other way. A +0.6 V hold alone cannot tell
finite gain from offset, so the bench does not split that part further.

The sized rows are `signoff sim signoff/fc_ota_study.toml hold_tran --corner ss_1v62_m40 --schematic`, and the
same without `--schematic`, on commit b36da74, whose sizing gives 64.3 ohm for the input switch, 62.3 ohm for the
top-plate switch and 63.3 ohm for the flip switch and the output short (fc_ota sizing, Switches). The
200 ohm schematic row is the same command on commit d67846c itself. The 20 and 10 ohm rows, and the extracted
200 ohm row, are the sized runs' decks with the four Ron parameters edited and run by ngspice alone (not a
committed command). The start-up and step-study tables below were run with the 200 ohm switches. Their
settle_err_mv compares runs of one deck, so their conclusions stand, but their hold_vd lies some 20 mV low for
the reason above.

### Start from the operating point

The run starts from the track's operating point (a `.nodeset` of the outputs at 0.9 V, solved by direct Newton),
not from 0 V with `uic`. From a cold start the bias needs some 500 ns: fc_ota's vbp holds the gates of M3, M4 and
MB5 (some 14 pF) and is charged by MB1's 20 uA alone. The cold start stays in the bench as an option (`cold`),
for the start-up check of the block (second review of the plan, case 2). Extracted at ss_1v62_m40, cold, at a
20 ps step and reltol 1e-3 (`tolerant-fold step-study --steps 20 --startup-ns N`):

| Start-up track | settle_err_mv | hold_vd | Commit |
|---|---|---|---|
| 400 ns | 29.82 mV | 0.547504 V | 9df3143 |
| 500 ns | 0.4153 mV | 0.578105 V | 9df3143 |
| 600 ns | 0.3784 mV | 0.578161 V | 4ebdd21 |
| 900 ns | 0.3768 mV | 0.578164 V | 262e961 |

A cold start therefore adds some 590 ns to every transient, more than six times the 94.5 ns of the run itself.

### Step study

Extracted fc_ota (signoff's "rc" netlist of the sign-off run on commit 518aa00) at ss_1v62_m40 with signoff's
header for that corner, `.option klu`, one thread and ngbehavior=hsa, trap. Command: `tolerant-fold step-study
--steps 2 10 20 50 --jobs 4 --reference-reltol 1e-5` on commit 36194b2 (the bench at reltol 1e-4), under
`taskset -c 0-4` with other runs on the machine. Core time is user + sys of each ngspice run (wait4), and the
reference is the 2 ps run at reltol 1e-5 (hold_vd 0.579040 V, settle_err_mv 0.3847, 947 core-s).

| Max step | settle_err_mv | hold_vd | settle_err_mv against the reference | hold_vd against the reference | Core-s | Core-s per ns |
|---|---|---|---|---|---|---|
| 2 ps | 0.3851 | 0.578566 V | 0.0004 mV | 0.474 mV | 755.7 | 7.997 |
| 10 ps | 0.3848 | 0.578982 V | 0.0001 mV | 0.058 mV | 172.7 | 1.828 |
| 20 ps | 0.3843 | 0.579079 V | 0.0004 mV | 0.039 mV | 98.2 | 1.039 |
| 50 ps | 0.3773 | 0.579198 V | 0.0074 mV | 0.158 mV | 42.9 | 0.454 |

Newton's tolerance, not the step, sets the held value. At ngspice's default reltol of 1e-3 (commit 4ebdd21, the
same frames after the 600 ns cold start) the held value moved by 0.76 mV between 2 and 10 ps and did not converge
as the step fell, while settle_err_mv agreed within 0.03 mV at every step, because hold_vd and final_vd read the
same sampled charge. At reltol 1e-4 the error grows again below 10 ps (2 ps lies 0.47 mV off), as each time point
leaves a residue of the Newton tolerance in the floating x-nodes' charge. At reltol 1e-5, 10 and 20 ps give
0.579048 and 0.579093 V (`tolerant-fold step-study --steps 10 20 --reltol 1e-5`, same commit), within 0.055 mV of
the 2 ps reference, so the reference has converged to that level. At 50 ps, gear lay 1.0 mV from trap's 2 ps held
value and cost 24 % more (commit 262e961, one deck each, not a committed command), so trap stays.

The block's benches use a 20 ps maximum step, trap and reltol 1e-4: both figures stay within 0.04 mV of the
reference, at 1.04 core-s per simulated ns of fc_ota alone. hold_tran's default step is 20 ps.

## Run budget of sample_hold

Core-minutes of the block's sign-off once it is extracted, from the block's own timed transient (sample_hold on
its schematic, Transient time, extracted): 2.58 core-s per simulated ns at a 50 ps step after a 30 core-s
operating point, with fc_ota extracted and the switches and the CMFB still on their schematics, so each line is
a lower bound. Bench lengths are those built (hold_step 419.9 ns, cm_step 98.7 ns, loop_gain's and offset's
transients 36.2 ns each) and the plan's bench table for those not built yet (track_step 62.5 ns, noise 412.5
ns). The AC runs take some 1 core-s each, the 154-point sweep of an extracted ota_ac run (Time section).

| Item | Arithmetic | Core-min |
|---|---|---|
| hold_step at 21 corners | 21 x (30 s + 419.9 ns x 2.58 s/ns) | 389.7 |
| cm_step at 21 corners | 21 x (30 s + 98.7 ns x 2.58 s/ns) | 99.6 |
| track_step at 21 corners (not built) | 21 x (30 s + 62.5 ns x 2.58 s/ns) | 66.9 |
| offset, 40 samples at 3 corners | 120 x (30 s + 36.2 ns x 2.58 s/ns) | 246.8 |
| loop_gain at 21 corners | 21 x (30 s + 36.2 ns x 2.58 s/ns + 2 AC runs of 1 s) | 43.9 |
| noise at 3 corners (not built) | 3 x (30 s + 412.5 ns x 2.58 s/ns + 5 s) | 55.0 |
| DRC, LVS, extraction | fc_ota's 5.5 s, 0.1 s and 8.2 s of wall time (file times of the sign-off run of commit 518aa00) x 2.7 (40 000 / 14 600 um2), estimated | 0.6 |
| faults: cmfb_sense_short (layout and LVS) | fc_ota's guard_ring_gap fault, 3 s of wall time, x 2.7 with LVS, estimated | 1 |
| fc_ota's own sign-off | the Time section, `make bench-signoff` on 2 idle cores | 9.5 |
| the switches' configuration | Switches and SC CMFB on their schematics, the run on c8e9d62 | 17.1 |
| total | | 930.1 |
| budget | 60 minutes on 2 cores | 120 |
| CI today, every block on its schematic but fc_ota | `.ci/run` on a clean clone of d3774d4 (sample_hold's loop gain and offset, Cost) | 91.5 |

On the schematic the same benches cost 27 to 34 times less (sample_hold's loop gain and offset, Cost).
The budget is missed almost eight times over; hold_step and the offset's 120 transients are two thirds of it.
The plan's 120 core-minutes assume 0.4 core-s per ns. Before the block is laid out the cost per simulated ns
must fall at its cause, the extracted netlist's node count (below) and the Newton iterations a time point in the
settled holds, and hold_step's 420 ns (eight 44.4 ns finals) must be shortened where a figure allows it. The row
`budget:sample_hold_signoff` of signoff/pending holds the figure.

## Fewer nodes

The extracted netlist's size follows its device terminals: Magic gives each finger its own device and each device
its own nodes on every net it touches, most of them on vdd and vss. Branch i9-finger draws fc_ota on fewer, wider
fingers: gm/ID tables at a second reference width of 12 um in the kit's 7 to 1010 um W bin (the pfet's current
per width moves by +5.8 % at 7 um and -4.6 % at 30 um against 12 um, so wide fingers are held to 9 to 15 um), and
the sizing takes each device's fingers from the widest table set its unit fits. Its own sign-off (`signoff run
signoff/fc_ota.toml -j 3` under `taskset -c 5,6,7` on commit 8bc573e, with this note's earlier benches):

| Figure | This design (f2f79b8) | Wide fingers (8bc573e) |
|---|---|---|
| M3, M4 | 120 x 6.86 um | 72 x 11.06 um |
| M5, M6 | 37 x 6.98 um | 17 x 15 um |
| M7 to M10 | 15 fingers, L 2 um | 5 or 6 fingers, L 1.5 um |
| extracted devices, resistors | 493, 12 693 | 281, 9012 |
| area | 14 603 um2 | 10 741 um2 |
| spec check, processor time (3 cores, old benches) | 20.5 core-minutes | 11.1 core-minutes |
| ota_dc_gain, worst | 63.07 dB | 62.89 dB |
| phase_margin, worst | 63.09 deg | 63.41 deg |
| full_scale_gain, worst | 53.91 dB, 9 corners missed | 53.79 dB, 10 corners missed |
| gm/ID tables, both sets | 4.1 core-minutes | about 7.0 core-minutes |

On the 12 um tables the NMOS lengths of 1.5 um already reach the sizing's 66 dB aim at tt, so the sizing took
them, and the gain at full-scale output fell further. With this note's benches merged into the branch (commit
d4ec8bf, the same `signoff run` on 3 cores) the wide-finger netlist still fell back to gmin stepping at 57 of its
168 operating points, mostly at 85 C and fs, and one ota_swing point (sf_1v98_85) went on to a transient
operating point that was stopped after 10 minutes, so that run ended SIGNOFF FAIL. A variant with M7 to M10 kept
at 2 um (not committed) read 65.30 dB, 62.00 deg and 56.35 dB of full-scale gain where it converged, with five
ota_swing runs lost the same way. The branch is not merged: its operating points do not converge, its figures
move by up to 0.18 dB and 0.32 deg against the 0.05 dB and 0.2 deg allowed for this cost work, and the second
table set costs CI about 3 core-minutes of what the faster runs save. Why the nodeset does not hold there has not
been traced. Supply straps ported onto it
doubled the extracted resistors (9012 to 18 402) instead of reducing them, because signoff's netlist joins a
supply's nodes nearly all to all. The wide fingers wait for the block's benches, whose cost per simulated ns
they cut, with the NMOS lengths chosen for the full-scale gain.

## Switches and SC CMFB on their schematics

The switches and the SC CMFB are judged before the block exists by a configuration of their own,
signoff/switches.toml: cells boot_switch and sc_cmfb (and fc_ota, which cmfb_step needs) on their schematics,
benches switch_track and cmfb_step, and rows of the project's own at the specification's 21 corners. The
configuration includes no locked file, so its corner list is a copy of the specification's, held equal by
tests/test_switches.py. `make signoff` runs it after fc_ota's, and so does CI.

| Row | Figure | Bound | Reason |
|---|---|---|---|
| switch_tau_track | switch_track.tau_track_ps | <= 160 ps | input plus top-plate switch with the x-node (DR12) |
| switch_ron_in_top | switch_track.ron_in_top_ohm | <= 260 ohm | the same, as Ron (DR12) |
| switch_ron_flip | switch_track.ron_flip_ohm | <= 230 ohm | the flip switch's pole at 20 x the loop's UGF (DR11) |
| switch_ron_short | switch_track.ron_short_ohm | <= 400 ohm | outputs within 1 % of a 1.2 V step by the end of ph1 |
| switch_open_margin | switch_track.open_margin_ps | >= 20 ps | top-plate switch off before the input switch opens (the note after DR20) |
| device_stress | switch_track.device_stress_v | <= 1.98 V | no boot_switch device above the highest supply (DR14) |
| cmfb_cm_error | cmfb_step.cm_err_mv | <= 30 mV | output CM back from 0.7 and 1.1 V within two holds, and settled |
| cmfb_device_stress | cmfb_step.device_stress_v | <= 1.98 V | no sc_cmfb device above the highest supply, start-up included |

switch_track closes every boot_switch use at once, each across its worst difference into its load, with a 1 ps
step: the input switch from 0.6 to 1.3 V and from 1.2 to 0.5 V into Cs with the x-node held by the top-plate
switch, the flip switch from 0.5 V onto 1.2 V and from 1.3 V onto 0.6 V into Cs in series with the x-node, and
the output short across 0.6 and 1.2 V with 1.3 pF on each side, both ways round. The switches stay closed for
2 ns, longer than ph1, so that a 100 uA step of bench current at 5.2 ns gives each Ron as V/I at 5.8 ns. The
time constant of the track comes from the error's fall from 20 to 2 mV; tau / C read from the flip switch's
settling (ron_flip_settle_ohm) lies well above V/I at the fast corners, where the gate is still rising while
the plate settles. The CMFB's switches are judged by the sizing's lines and by cmfb_cm_error, not by a bench
of their own.

### The x-node's load

Each x-node of the bench, behind the top-plate switch and behind the flip switch, carries the OTA's input as the
block's x-node does (DR16). Its capacitor holds the x-node wiring that the sizing allows (ota.cp_f, 50 fF), M1's
Cgg, and M1's Miller share, Cgd times gm1/gm5, the gain to the folding node. The sizing (`tolerant-fold size`,
written to [x_node] of design/sizes.toml) looks up Cgg in the gm/ID table of each process that the sizing
predicts M1 at (tt, ss, ff, 27 C), at M1's predicted bias, and takes Cgd as half the overlap and fringe
capacitance that the table adds to the instance's Cgg. Taking the gain as gm1/gm5 leaves out gmb5 and the gds
terms, which only lower it. The largest of the three goes into the deck: 472 fF at ff (387 fF of Cgg, 35 fF of
Miller share). Before, the capacitor was cs/beta - cs, 418 fF, which is the sizing's wiring and M1's Cgg at tt at
the pair's nominal bias, without the Miller share.

An AC run of the sized fc_ota, its inputs at vcmi and its outputs shorted through the output short's Ron, reads
408 fF a side at 200 MHz at tt, against 419 fF from the lookup there; tests/test_switches.py holds the two within
5 %. A deck of our own (not committed) read 406 fF at ss and 410 fF at ff, 27 C, 1.8 V, 422 fF at ss_1v62_m40
and 399 fF at ss_1v62_85, all at or under the lookup's largest, 422 fF.

### Sampling order

In the block the top-plate switch is driven by ph1e, which falls 100 ps before ph1 (LEAD_NS in
tolerant_fold/frames.py), and bottom-plate sampling needs it open before the input switch opens. The bench's
top-plate switches have their own clock, which falls that lead ahead of the others. It prints open_margin_ps, the
least over both input levels of the input switch's opening less the top-plate switch's, with each level's own
figure beside it (open_margin_up_ps at 1.3 V, open_margin_down_ps at 0.5 V). A switch opens when its gate comes
within 0.4 V of its output. tests/test_switches.py drives the same measures on bench-only gates with margins of
19.5 and 20.5 ps, each level the lesser in turn, a wrong order of -30 ps, and a gate that never falls, which must
stop the run with no open_margin_ps printed.

### The boost capacitor

The switch table's boosted Vgs now comes from the charge on the booster's island (fc_ota sizing, Switches), and
reads within 3 % of switch_track (1.498 V against 1.459 V for the input switch at ss_1v62_m40). At the sizing's
aim (0.85 x VDD at a 1.3 V input, ss, -40 C, 1.62 V) that estimate draws a 14 x 14 um boost capacitor where the
older count drew 16 x 16 um, so the switches would get weaker than every switch and block run so far. We ran the
block with it: `signoff run signoff/sample_hold.toml -j 6` on commit dff9dab (doc/runs/sample_hold_dff9dab.csv)
against the run on 7e83381. Every met row stays met (phase margin moves by 0.04 deg at most, ota_dc_gain not at
all), but the full-scale check, already missed, reads 3.69 mV at ss_1v62_85 against 3.19 mV, 2.99 against 2.71 mV
at fs_1v62_85 and 2.50 against 2.35 mV at tt_1v62_85. The track's residue is part of that miss (DR16), so the
capacitor is held at 16 um (switch.held_boost_side_um in design/targets.toml; the sizing stops if a held side
falls below what the aim needs) until the full-scale check sizes the track network. Every cell's netlist and
sample_hold's benches are then byte for byte those of commit 7e83381 (both rendered and compared), so the figures
of the block's run on 7e83381 stand.

### The last run

The run: `taskset -c 2-4 signoff run signoff/switches.toml -j 3` (signoff 1.6c) on commit b36da74, 2026-12-26,
after `make all`, on cores shared with other runs (doc/runs/switches_b36da74.csv). The spec check took 696 s.
Verdict: **SIGNOFF OPEN**. Every row waits for the layouts
(`switches:spec:ROW`), and two are missed on the schematic and stand in signoff/pending with their figures:

- device_stress: 2.09 to 2.11 V at the 1.98 V corners, 1.86 V at most at 1.62 V (fs_1v62_m40). Booster nodes
  held at a rail are kicked past it at the edges by up to 0.13 V (x above vdd as ck rises, the middle node of
  the gate's pull-down above vdd as the gate boosts, the bottom plate and the gate below vss). The boosted overstress of
  DR14, 2.1 to 2.7 V while the plate settles, is gone: the bottom plate rises through a weak MI over some
  250 ps, so the far terminal follows the gate, and at turn-off the bottom plate is pulled down at once, the
  gate comes down with it through MT, and only then do MT open (RX) and MG2 pull the gate to vss (RG).
- cmfb_device_stress: 2.46 V in cmfb_step's start-up, while vb_cm and cmfb rise from 0 V under gates boosted
  from vcm.

cmfb_cm_error is met at every corner, 20.5 mV at most (fs_1v62_85). On commit 65d5404, where the gate's
pull-down waited on the bottom plate's delay (11 kOhm into MB, MGB and MGP together), it read 42.1 mV at
sf_1v98_85, and with only the delay resistor changed at that corner (`tolerant-fold`'s netlist edited, nominal R
and C) it went to 167 mV at 34 kOhm and 5.4 mV at 6 kOhm. We take that for the CMFB's switches opening late,
still on when the next phase's switches close, so that C2 touches both sides; switch_track now prints each
switch's opening time (switch_off_ps).

switch_open_margin is met at every corner, 83.2 ps at least (fs_1v62_85), 90.9 ps at most. At every corner the
1.3 V level gives the lesser margin, because the input switch opens soonest there.

Against the run on commit c8e9d62 (doc/runs/switches_c8e9d62.csv), whose boot_switch is the same,
switch_tau_track rose by 1.3 to 3.2 ps, to 110.5 ps at most (ss_1v62_85), with the x-node's larger capacitor;
every other row reads the same within 0.01 in its unit. A run of commit 9779892, whose boot_switch had the 14 um
boost capacitor (The boost capacitor, above), read switch_tau_track 2.1 to 7.9 ps above the run on c8e9d62. The
21 switch_track runs of commit d67846c (one clock, the older x-node) took 619 s of wall time in all and those of
9779892 573 s, on a shared machine, so the x-node capacitor and the second clock cost nothing measurable.

Other figures of the run, from its run logs: the boosted Vgs at the end of the on phase is 1.45 to 1.47 V at the
1.62 V corners (0.90 to 0.91 of VDD) and 1.78 to 1.82 V at the 1.98 V corners. The track's error at ph1e's fall,
1.1 ns after the close, is at most 1.17 mV (ss_1v62_85), so the slow rise that keeps Vgd down fits in the
track. A switch takes 164 to 265 ps from its clock's fall (50 %) until its gate is within 0.4 V of its output,
longer than the 100 ps gaps between ph1 and ph2; the next phase's switches take some tens of ps more to close,
and sample_hold's benches will show whether the two overlap.

| Corner | switch_tau_track | switch_ron_in_top | switch_ron_flip | switch_ron_short | switch_open_margin | device_stress | cmfb_cm_error | cmfb_device_stress |
|---|---|---|---|---|---|---|---|---|
| tt | 74.83 | 112.73 | 56.30 | 54.97 | 85.71 | 1.91 | 10.60 | 2.29 |
| tt_1v62_m40 | 69.08 | 103.79 | 51.79 | 50.02 | 89.88 | 1.83 | 13.11 | 2.16 |
| tt_1v62_85 | 97.86 | 147.35 | 73.51 | 71.31 | 84.35 | 1.79 | 14.62 | 2.14 |
| tt_1v98_m40 | 56.54 | 85.28 | 42.62 | 41.64 | 88.41 | 2.09 | 6.18 | 2.43 |
| tt_1v98_85 | 78.27 | 117.96 | 58.93 | 57.87 | 86.85 | 2.09 | 5.87 | 2.42 |
| ss_1v62_m40 | 83.16 | 124.84 | 62.28 | 59.72 | 89.24 | 1.84 | 15.30 | 2.20 |
| ss_1v62_85 | 110.54 | 166.31 | 82.95 | 79.93 | 83.32 | 1.80 | 12.34 | 2.17 |
| ss_1v98_m40 | 62.43 | 93.87 | 46.90 | 45.81 | 88.04 | 2.09 | 8.94 | 2.46 |
| ss_1v98_85 | 84.77 | 127.44 | 63.67 | 62.33 | 87.15 | 2.09 | 3.28 | 2.46 |
| ff_1v62_m40 | 54.32 | 81.17 | 40.48 | 39.48 | 90.93 | 1.83 | 14.24 | 2.12 |
| ff_1v62_85 | 93.59 | 141.39 | 70.54 | 68.89 | 86.08 | 1.79 | 16.57 | 2.12 |
| ff_1v98_m40 | 43.97 | 65.90 | 32.92 | 32.39 | 87.81 | 2.09 | 5.41 | 2.38 |
| ff_1v98_85 | 77.74 | 117.70 | 58.81 | 57.93 | 85.26 | 2.10 | 8.53 | 2.40 |
| sf_1v62_m40 | 66.03 | 98.98 | 49.41 | 47.88 | 89.84 | 1.78 | 13.08 | 2.19 |
| sf_1v62_85 | 92.57 | 139.40 | 69.58 | 67.69 | 85.39 | 1.73 | 9.08 | 2.17 |
| sf_1v98_m40 | 54.21 | 81.76 | 40.87 | 39.99 | 86.93 | 2.09 | 5.89 | 2.46 |
| sf_1v98_85 | 74.89 | 112.90 | 56.42 | 55.47 | 83.75 | 2.09 | 2.62 | 2.45 |
| fs_1v62_m40 | 73.90 | 111.08 | 55.40 | 53.24 | 89.39 | 1.86 | 18.28 | 2.12 |
| fs_1v62_85 | 104.93 | 157.91 | 78.72 | 76.05 | 83.18 | 1.84 | 20.47 | 2.11 |
| fs_1v98_m40 | 59.29 | 89.44 | 44.69 | 43.58 | 90.73 | 2.09 | 9.56 | 2.39 |
| fs_1v98_85 | 82.27 | 123.94 | 61.90 | 60.68 | 88.58 | 2.11 | 12.35 | 2.39 |

Ron is worst at ss, 85 C, 1.62 V, not at -40 C: mobility falls faster than Vth. The sizing therefore takes the
worse of the two ss tables (fc_ota sizing, Switches).

## Crossings

The 21 corners take each process with the passives of its own side: ss and sf with high R and C, ff and fs with
low. The crossings are each process with the other side's passives (ss and sf with low R and C, ff and fs with
high), at both supply ends and both temperature ends, 16 cases that the specification's ranges allow and its
corners do not hold. signoff/crossings.toml lists them, with tt beside them because signoff wants a typical
corner in every configuration, and `make crossings` runs each block's shortest bench there through a
configuration of its own: fc_ota's ota_ac on the extracted netlist (signoff/fc_ota_crossings.toml, the
specification's two ota_ac rows) and the switches' switch_track and cmfb_step on their schematics
(signoff/switches_crossings.toml, the cells, benches and rows of signoff/switches.toml). tests/test_crossings.py
holds the crossings, the rows and the benches equal to their sources. The target is not part of `make test`.

fc_ota: `taskset -c 2-7 signoff run signoff/fc_ota_crossings.toml -j 3` on commit d67846c (fc_ota's netlist
and ota_ac deck, compared, equal to those of b36da74, its layout generator unchanged), 65 s for the spec check (doc/runs/fc_ota_crossings_d67846c.csv).
Verdict: **SIGNOFF PASS** (lock, drc, lvs, pex and spec). Every figure equals the corner of the same process,
supply and temperature to the printed digits: fc_ota holds no resistor or capacitor of the kit, and the
extraction writes fixed R and C, so the passives' corner moves nothing in ota_ac. The least gain is 63.09 dB
(ss_1v62_85_rclow) and the least phase margin 63.09 deg (sf_1v62_m40_rclow), as at ss_1v62_85 and sf_1v62_m40.
Columns: ota_dc_gain in dB, phase_margin in deg.

| Corner | ota_dc_gain | phase_margin |
|---|---|---|
| tt | 65.24 | 65.31 |
| ss_1v62_m40_rclow | 64.18 | 63.47 |
| ss_1v62_85_rclow | 63.09 | 65.94 |
| ss_1v98_m40_rclow | 65.77 | 64.30 |
| ss_1v98_85_rclow | 65.28 | 66.43 |
| ff_1v62_m40_rchigh | 64.56 | 63.97 |
| ff_1v62_85_rchigh | 63.46 | 66.54 |
| ff_1v98_m40_rchigh | 66.24 | 64.79 |
| ff_1v98_85_rchigh | 65.73 | 67.00 |
| sf_1v62_m40_rclow | 64.06 | 63.09 |
| sf_1v62_85_rclow | 63.11 | 65.69 |
| sf_1v98_m40_rclow | 65.92 | 63.99 |
| sf_1v98_85_rclow | 65.39 | 66.19 |
| fs_1v62_m40_rchigh | 64.54 | 64.31 |
| fs_1v62_85_rchigh | 63.36 | 66.77 |
| fs_1v98_m40_rchigh | 66.15 | 65.09 |
| fs_1v98_85_rchigh | 65.57 | 67.24 |

The switches: `taskset -c 5-7 signoff run signoff/switches_crossings.toml -j 3` on commit b36da74, 581 s for the
spec check on cores shared with other runs (doc/runs/switches_crossings_b36da74.csv). Verdict: **SIGNOFF OPEN**.
Every row of the switches is met on the schematic at every crossing but the two stress rows, which miss at the
corners too. The boost capacitor is a MIM, so low passives lower the boost: at ss_1v62_85_rclow the track's time
constant is 111.83 ps and the input plus top-plate Ron 168.38 ohm, against 110.54 ps and 166.31 ohm at
ss_1v62_85, both within their limits (160 ps, 260 ohm), and the CM error 21.16 mV against 20.47 mV at
fs_1v62_85 (30 mV). device_stress reads 2.13 V at ss_1v98_m40_rclow, against 2.11 V at the corners, from the
same kicks at the edges, and cmfb_device_stress 2.46 V, from sc_cmfb's start-up as at the corners. Nothing was
mended, so no crossing became a corner of signoff/switches.toml; the two misses stand in signoff/pending under
switches_crossings. Columns: switch_tau_track and switch_open_margin in ps, the Ron rows in ohm, cmfb_cm_error
in mV, the stress rows in V.

| Corner | switch_tau_track | switch_ron_in_top | switch_ron_flip | switch_ron_short | switch_open_margin | device_stress | cmfb_cm_error | cmfb_device_stress |
|---|---|---|---|---|---|---|---|---|
| tt | 74.83 | 112.73 | 56.30 | 54.97 | 85.71 | 1.91 | 10.60 | 2.29 |
| ss_1v62_m40_rclow | 83.67 | 125.72 | 62.67 | 60.01 | 89.66 | 1.87 | 18.51 | 2.13 |
| ss_1v62_85_rclow | 111.83 | 168.38 | 83.92 | 80.74 | 83.18 | 1.85 | 21.16 | 2.12 |
| ss_1v98_m40_rclow | 63.31 | 95.32 | 47.61 | 46.47 | 88.58 | 2.13 | 10.03 | 2.40 |
| ss_1v98_85_rclow | 85.95 | 129.35 | 64.59 | 63.19 | 87.21 | 2.11 | 12.96 | 2.40 |
| ff_1v62_m40_rchigh | 53.38 | 79.61 | 39.73 | 38.80 | 89.11 | 1.74 | 12.82 | 2.17 |
| ff_1v62_85_rchigh | 92.00 | 138.90 | 69.34 | 67.80 | 84.70 | 1.72 | 8.56 | 2.17 |
| ff_1v98_m40_rchigh | 43.38 | 65.07 | 32.52 | 31.99 | 86.58 | 2.08 | 5.46 | 2.44 |
| ff_1v98_85_rchigh | 76.95 | 116.44 | 58.20 | 57.34 | 84.59 | 2.10 | 2.93 | 2.46 |
| sf_1v62_m40_rclow | 66.34 | 99.57 | 49.68 | 48.09 | 91.13 | 1.86 | 14.22 | 2.13 |
| sf_1v62_85_rclow | 93.65 | 141.19 | 70.43 | 68.45 | 86.28 | 1.81 | 16.89 | 2.12 |
| sf_1v98_m40_rclow | 54.71 | 82.51 | 41.24 | 40.34 | 88.33 | 2.10 | 5.22 | 2.40 |
| sf_1v98_85_rclow | 75.75 | 114.30 | 57.09 | 56.12 | 84.62 | 2.10 | 8.48 | 2.39 |
| fs_1v62_m40_rchigh | 72.54 | 108.96 | 54.38 | 52.37 | 89.01 | 1.81 | 14.75 | 2.18 |
| fs_1v62_85_rchigh | 102.95 | 154.80 | 77.24 | 74.76 | 83.44 | 1.78 | 11.42 | 2.17 |
| fs_1v98_m40_rchigh | 58.62 | 88.39 | 44.19 | 43.11 | 90.59 | 2.09 | 7.89 | 2.46 |
| fs_1v98_85_rchigh | 81.11 | 122.09 | 61.00 | 59.84 | 88.43 | 2.10 | 2.19 | 2.45 |

Both tables are `make table`-style output of `tolerant-fold table NAME --rows ...` from the run's
spec/values.csv; not re-simulated. sample_hold's crossings and its extracted cold start at every corner wait for
the block's layout (`unbuilt:sample_hold_crossings`).

## sample_hold on its schematic

sample_hold is the whole flip-around block built from its cells: Cs (15.5 x 15.5 um of cap_mim_m3_1 a side, top
plate on the x-node), seven boot_switch instances (input, top-plate, flip and output short), sc_cmfb and fc_ota,
one inverter a clock for the boosters' complements, and a pfet mirror that gives sc_cmfb a copy of the master
current. Until cgm_bias exists the master current comes in at port ibias (20 uA from the bench), and trim0 to trim2
reach nothing. The test ports xp, xn, cmfb and the gates of the switches that are on in hold (gflipp, gflipn of the flip
switches, gcmh, gcmap, gcman of sc_cmfb's) are left open in every transient bench.
signoff/sample_hold.toml judges the specification's rows on the schematic (ROW/schematic) until the block is laid
out, with the project's own row full_scale_check beside them.

| Bench | Frames after the set-up frame | Prints |
|---|---|---|
| hold_step | +-0.6 V at input CM 1.0 and 0.8 V, each after the opposite full scale, with a 1.2 ns and then a 2.4 ns track, each hold 44.4 ns long; then two zero-input frames (420 ns in all) | settle_err_mv, full_scale_err_mv, idd_ma, trim_code |
| cm_step | zero differential input at input CM 0.9, 1.0 and 0.8 V, two frames each (99 ns) | cm_err_mv |

Both runs start from the set-up track's operating point, rst high for its first 6.2 ns, and read nothing in the
set-up frame. settle_err_mv is the worst difference between the output 11.1 ns into a full-scale hold and at the
end of the same hold, the frame's own final (a 22.2 ns hold would not do: at fs_1v98_85 the output still moves by
0.6 mV between 22.2 and 44.4 ns). full_scale_err_mv is the worst |final vout_d - vin_d - vout_d at zero input| over
the eight full-scale frames, the zero-input output read in the second of two zero-input frames so that no
full-scale history is left in it (after a full-scale frame it read -0.8 mV at ss_1v62_85). idd_ma is the supply
current, the bench's master current included, averaged over the last 12.5 ns frame; the charge that the bench's
clock sources give the boosters' ck pins and the inverters' gates is not in it. Every read is taken with ph2
high: read at ph2's 50 % fall, the end of a hold had already moved by some 0.45 mV at ss_1v62_m40 as the clock's
edge reached the flip switches' boosters, and settle_err_mv read 0.48 mV there against 0.03 mV now. The measures
are tested on first-order models (tests/test_hold_step.py).

The run: `signoff run signoff/sample_hold.toml -j 5` (signoff 1.6c) on commit 3e53546, 2026-12-25, after `make
all`: 188 s for the spec check and 15.3 core-minutes in all (doc/runs/sample_hold_3e53546.csv). Verdict:
**SIGNOFF OPEN**. Every row waits for the layout or for its bench (loop_gain, offset), and three rows are missed on
the schematic; each stands in signoff/pending with its figure.

| Corner | hold_settling (mV) | hold_cm (mV) | supply_current (mA) | full_scale_check (mV) |
|---|---|---|---|---|
| tt | 0.32 | 25.72 | 1.30 | 1.35 |
| tt_1v62_m40 | 0.03 | 7.24 | 1.22 | 1.33 |
| tt_1v62_85 | 0.93 | 24.63 | 1.28 | 2.35 |
| tt_1v98_m40 | 0.07 | 24.46 | 1.32 | 0.95 |
| tt_1v98_85 | 2.89 | 35.93 | 1.36 | 1.57 |
| ss_1v62_m40 | 0.03 | 8.71 | 1.22 | 1.48 |
| ss_1v62_85 | 0.81 | 24.14 | 1.27 | 3.19 |
| ss_1v98_m40 | 0.04 | 26.70 | 1.31 | 1.03 |
| ss_1v98_85 | 2.29 | 36.72 | 1.35 | 1.89 |
| ff_1v62_m40 | 0.03 | 9.58 | 1.23 | 1.23 |
| ff_1v62_85 | 0.99 | 27.11 | 1.28 | 2.13 |
| ff_1v98_m40 | 0.11 | 25.04 | 1.32 | 0.89 |
| ff_1v98_85 | 3.51 | 38.15 | 1.37 | 1.45 |
| sf_1v62_m40 | 0.03 | 4.82 | 1.22 | 1.24 |
| sf_1v62_85 | 0.27 | 19.17 | 1.28 | 2.12 |
| sf_1v98_m40 | 0.02 | 21.43 | 1.32 | 0.92 |
| sf_1v98_85 | 1.79 | 32.90 | 1.36 | 1.64 |
| fs_1v62_m40 | 0.05 | 25.38 | 1.22 | 1.56 |
| fs_1v62_85 | 2.17 | 34.56 | 1.28 | 2.71 |
| fs_1v98_m40 | 0.16 | 38.56 | 1.31 | 1.00 |
| fs_1v98_85 | 4.30 | 52.20 | 1.35 | 1.50 |

The trim code prints 4 at every corner: it is fixed until cgm_bias and `tolerant-fold trim` exist.

- hold_settling misses at the 1.98 V, 85 C corners (tt, ff, fs). The CM loop is slow (DR24): each hold starts
  with the output CM 90 to 320 mV low, and in the first full-scale frame after the set-up frame the output CM still
  reads 0.834 V 11.1 ns into the hold at fs_1v98_85, where the differential output lies 4.3 mV off its final. The
  later frames read 0.1 to 0.7 mV there (a run of the same deck with the output CM read at the start, 11.1 ns into
  and at the end of each hold, not committed).
- hold_cm misses at seven corners, 52.2 mV at fs_1v98_85, in the first hold after the set-up frame, as the CM loop
  brings the outputs back from rst; at fs_1v98_85 the later holds read 20 mV or less when the run starts with ph1
  high; when ph1 is low at the start, the second to fifth holds after the set-up frame miss too.
- full_scale_check misses at ss, fs and tt, 1.62 V, 85 C. At ss_1v62_85 a -0.6 V input is held 3.0 mV short after
  the 1.2 ns track and 1.4 mV short after the 2.4 ns one, so some 1.6 mV is the track's residue on the x-node
  (DR16) and the rest the OTA's gain at full-scale output with the output CM held low (DR21, DR25).
- supply_current is met: 1.22 to 1.37 mA against 2.0 mA, with the interim master current.

### Time step

Both benches run at a 50 ps maximum step, trap and reltol 1e-4 with abstol 1e-10 (tolerant-fold: architecture,
section 5, Convergence). Against 20 ps, with signoff's header at each corner (plain `ngspice -b` on copies of the
run folders of the run above, the deck rendered with `step_ps=20`, one run a core):

| Corner | settle_err_mv, 20 / 50 ps | full_scale_err_mv, 20 / 50 ps | cm_err_mv, 20 / 50 ps | hold_step core-s, 20 / 50 ps |
|---|---|---|---|---|
| ss_1v62_m40 | 0.0341 / 0.0340 | 1.4933 / 1.4842 | 8.7387 / 8.7069 | 63 / 41 |
| ss_1v62_85 | 0.8132 / 0.8135 | 3.2269 / 3.1893 | | 76 / 38 |
| fs_1v98_85 | 4.3059 / 4.3043 | 1.5753 / 1.4968 | 52.2376 / 52.1987 | 67 / |

The settling error, the plan's test for a 50 ps step, moves by 0.002 mV at most; the held values move by up to
0.08 mV, 3 % of the full-scale bar. The 50 ps core-seconds of ss_1v62_m40 and ss_1v62_85 come from the same
comparison made on the earlier reading points (commit ca54e99), which cost the same.

### Transient time, extracted (DR13)

hold_step at ss_1v62_m40 with fc_ota's extracted netlist in the block, before bench lengths are fixed. The deck
and header are those of `signoff sim signoff/sample_hold.toml hold_step --corner ss_1v62_m40 --schematic` on
commit 0a9ad48; in a copy of its cells.spice the schematic fc_ota is replaced by the netlist of `signoff extract
signoff/fc_ota.toml fc_ota` (13 585 lines: 493 devices, 12 693 resistors), and the switches and sc_cmfb stay on
their schematics. `signoff sim` itself simulates a schematic parent on its cells' schematics, so the substitution
is made by hand. Plain `ngspice -b` with signoff's start-up file (one thread, ngbehavior=hsa), trap, reltol 1e-4,
abstol 1e-10, ngspice's default sparse solver, a 50 ps maximum step, on a machine with up to five other runs:

| Netlist | Simulated | Core-s | Core-s per ns |
|---|---|---|---|
| every cell on its schematic | 420 ns | 33.2 | 0.079 |
| fc_ota extracted | 420 ns | 1129.6 | 2.69 |
| fc_ota extracted, the same deck cut at 13 ns | 13 ns | 65.4 | |
| fc_ota extracted, cut at 35 ns | 35 ns | 136.7 | |

The operating point takes some 30 core-s of the extracted runs, and past the first 35 ns each ns costs 2.58
core-s ((1129.6 - 136.7) / 385). The 35 ns run took 985 time points and 3041 Newton iterations; the time an
iteration grew from some 23 ms to 43 ms along it. With `.option klu` the operating point failed gmin stepping
and fell to source stepping, and the run was stopped unfinished after 45 core-minutes, against the sparse run's 18.8.

The extracted run's figures, not a sign-off: settle_err_mv 0.096 (0.034 on the schematic), full_scale_err_mv 2.92
(1.48), idd_ma 1.093 (1.221). The zero-input output reads 2.19 mV where the schematic reads -0.0003 mV: a
systematic offset of the extracted fc_ota, which full_scale_err_mv carries with the sign of each step (-1.25 mV at
+0.6 V, +2.92 mV at -0.6 V, input CM 1.0 V), and which the offset row will carry once the block is extracted.

Against the plan's 0.4 core-s per ns this is 6.5 times over, and the budget table (Run budget of sample_hold)
is rebuilt on it.

## sample_hold's loop gain and offset

Two more benches of signoff/sample_hold.toml judge the rows ota_dc_gain, phase_margin and offset_3sigma on the
block's schematic (ROW/schematic) until it is laid out.

| Bench | Run | Prints |
|---|---|---|
| loop_gain | a 36.2 ns transient (the set-up frame and one zero-input frame at input CM 0.9 V) that reads the hold's gate voltages; then, with ph2 static high, an operating point and two AC runs, 100 Hz to 5 GHz | ota_gain_db, pm_deg, ugf_mhz; the gate voltages read; the operating point's output CM and DM, each inductor's current and each gate's voltage |
| offset | a set-up frame and one zero-input frame (36.2 ns), both at zero input, input CM 0.9 V; the signed vout_d at the end of the hold | vos_mv |

loop_gain cuts the loop at the flip switches' outer ends: Tian probes in antiphase (Vtp from voutp to fbp, Vtn
from voutn to fbn, and current probes into voutp and voutn) give T for pm_deg and ugf_mhz, and A =
(v(outp) - v(outn)) / (v(xp) - v(xn)) at 1 kHz gives ota_gain_db. xp and xn take vcmi through 1 GH inductors from a
DC-only differential loop, and cmfb its level through a 1 GH inductor from a DC-only CM loop. No operating point
holds a boosted gate above vdd, so every switch that is on in hold has its gate as a test port (gflipp, gflipn of
the flip switches; gcmh, gcmap, gcman of sc_cmfb's hold switches), biased through a 1 GH inductor at the voltage
that the bench's own transient reads at the end of the zero-input hold. During that transient every inductor hangs
from 1 TOhm, so that none carries a current into it; then `alter` sets the resistors to 1 mOhm and the gate
sources to the voltages read. tests/test_loop_gain.py runs the rendered bench around a two-pole model
(tests/cases/loop_gain_model): gain, unity-gain frequency and margin within 0.05 dB, 1 % and 0.5 deg of the loop by
hand (60.00 dB, 43.8 MHz, 58.56 deg); with the probes' sense swapped it reads no margin within 5 deg of that; each
gate takes its own level; with the gate bias dropped the loop opens; a transient that ends before the read fails.
The offset bench is tested on a first-order model with +-4 mV injected (within 2 %) and with a read past the run's
end (fails).

The run: `signoff run signoff/sample_hold.toml -j 4` on the tree of commit 7e83381, 2026-12-25, after `make all`,
with one other ngspice run on the machine: 594 s for the spec check and 39.5 core-minutes in all
(doc/runs/sample_hold_7e83381.csv). Verdict: **SIGNOFF OPEN**. ota_dc_gain, phase_margin and offset_3sigma are met
on the schematic at every corner and wait for the layout; the rows of hold_step and cm_step read as before.
ota_dc_gain and phase_margin come from `tolerant-fold table sample_hold --rows ota_dc_gain phase_margin`, the other
columns from each corner's run.log of the same run; the last column is the run on the tree of commit 0a9ad48, whose
loop_gain biased the flip gates alone (doc/runs/sample_hold_0a9ad48.csv).

| Corner | ota_dc_gain (dB) | phase_margin (deg) | ugf_mhz | gflipp, gflipn (V) | gcmh (V) | gcmap, gcman (V) | output CM at the read (V) | largest inductor current (nA) | phase_margin, flip gates alone (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.66 | 70.67 | 166.7 | 2.498 | 2.371 | 2.390 | 0.876 | 0.025 | 72.85 |
| tt_1v62_m40 | 67.02 | 69.19 | 184.6 | 2.352 | 2.233 | 2.267 | 0.896 | 0.005 | 65.59 |
| tt_1v62_85 | 65.59 | 71.35 | 150.4 | 2.329 | 2.220 | 2.236 | 0.876 | 1.479 | 69.74 |
| tt_1v98_m40 | 68.53 | 70.03 | 186.9 | 2.669 | 2.524 | 2.545 | 0.877 | 0.005 | 72.37 |
| tt_1v98_85 | 67.62 | 71.85 | 152.2 | 2.650 | 2.512 | 2.522 | 0.866 | 1.356 | 72.46 |
| ss_1v62_m40 | 67.02 | 68.56 | 186.9 | 2.363 | 2.264 | 2.296 | 0.897 | 0.006 | 64.13 |
| ss_1v62_85 | 65.58 | 70.79 | 152.0 | 2.340 | 2.251 | 2.264 | 0.877 | 0.197 | 67.38 |
| ss_1v98_m40 | 68.38 | 69.43 | 189.2 | 2.680 | 2.563 | 2.577 | 0.875 | 0.006 | 67.86 |
| ss_1v98_85 | 67.57 | 71.30 | 153.7 | 2.663 | 2.551 | 2.555 | 0.865 | 0.185 | 72.29 |
| ff_1v62_m40 | 67.04 | 70.14 | 181.2 | 2.335 | 2.196 | 2.231 | 0.892 | 0.005 | 67.21 |
| ff_1v62_85 | 65.58 | 72.15 | 147.9 | 2.314 | 2.183 | 2.202 | 0.874 | 9.501 | 72.38 |
| ff_1v98_m40 | 68.55 | 70.92 | 183.4 | 2.651 | 2.479 | 2.508 | 0.877 | 0.005 | 71.85 |
| ff_1v98_85 | 67.53 | 72.61 | 149.7 | 2.631 | 2.468 | 2.482 | 0.864 | 8.546 | 73.02 |
| sf_1v62_m40 | 66.63 | 68.38 | 189.1 | 2.366 | 2.260 | 2.301 | 0.903 | 0.005 | 64.19 |
| sf_1v62_85 | 65.35 | 70.65 | 154.3 | 2.343 | 2.248 | 2.269 | 0.882 | 0.310 | 70.14 |
| sf_1v98_m40 | 68.23 | 69.30 | 191.7 | 2.683 | 2.560 | 2.584 | 0.881 | 0.005 | 71.76 |
| sf_1v98_85 | 67.41 | 71.14 | 156.3 | 2.664 | 2.548 | 2.561 | 0.869 | 0.283 | 71.79 |
| fs_1v62_m40 | 67.35 | 70.17 | 178.6 | 2.323 | 2.201 | 2.218 | 0.875 | 0.006 | 67.11 |
| fs_1v62_85 | 65.79 | 72.23 | 145.4 | 2.307 | 2.187 | 2.195 | 0.866 | 5.618 | 70.12 |
| fs_1v98_m40 | 68.82 | 70.95 | 180.6 | 2.639 | 2.483 | 2.492 | 0.863 | 0.006 | 72.79 |
| fs_1v98_85 | 67.78 | 72.72 | 147.0 | 2.618 | 2.471 | 2.467 | 0.849 | 5.116 | 73.29 |

gflipp and gflipn agree within 0.1 mV at every corner, and so do gcmap and gcman.

- The bench's first version biased the flip gates alone. sc_cmfb's hold switches then sat where leakage put their
  gates, 1.41 V at ss_1v62_m40 and 1.79 V at tt against 2.26 to 2.56 V in the clocked hold, so C2 (six units a
  side) hung from the outputs through a switch partly off: at ss_1v62_m40 it read 216.4 MHz and 64.13 deg against
  186.9 MHz and 68.56 deg now, and with sc_cmfb taken out of a copy of the tt deck it read fc_ota's own 195.5 MHz
  and 66.6 deg. ota_dc_gain moved by 0.003 dB at most.
- ota_gain_db against fc_ota's own ota_ac on the schematic (`signoff sim signoff/fc_ota.toml ota_ac --schematic` on
  the tree of commit 0a9ad48, fc_ota unchanged since): 67.657 against 67.658 dB at tt, within 0.001 dB at the -40
  C corners, and 0.22 dB below it at ff_1v98_85 (67.534 against 67.758), the largest difference. The sizing's hand
  gain at tt is 65.9 dB (fc_ota sizing (gm/ID)).
- The gates are read where the output CM is still 0.849 to 0.903 V (the first hold after the set-up frame, DR24),
  while the operating point holds it at 0.900 V. gcmap, gcman and the flip gates are boosted from the outputs, so
  they may lie up to some 50 mV below the levels of a settled hold.
- The gate inductors carry the boosted gates' leakage: at most 0.006 nA at -40 C, 1.5 nA at tt_1v62_85 and 9.5 nA at
  ff_1v62_85. In the clocked hold each booster's capacitor (16 x 16 um of MIM) supplies it: 9.5 nA over an 11.1 ns
  hold is some 0.2 mV on 0.5 pF.
- The phase margin is 68.4 deg at least against the 60 deg row; the plan's aim for fc_ota alone was 68 deg.

The offset, 40 fixed-seed samples at each of the specification's three corners, the figures of each sample's
run.log (signoff prints the mean and 3 sigma):

| Corner | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 40 | -0.069 | 1.460 | -3.200 | 3.167 | -4.450 | 4.312 |
| ss_1v62_m40 | 40 | -0.071 | 1.394 | -3.013 | 3.152 | -4.254 | 4.111 |
| ff_1v98_85 | 40 | -0.081 | 1.557 | -3.503 | 3.341 | -4.751 | 4.589 |

The worst, -4.75 mV at ff_1v98_85, is half the 9.4 mV row. By hand (fc_ota sizing, Offset budget) the input pair,
M3/M4 and M9/M10 give 0.932 mV at the input, 1.71 mV of output sigma at beta 0.545, before the switches' share; the
samples' sigma is 1.39 to 1.56 mV with the switches in. The set-up frame's input is zero too, so the read frame
holds no full-scale history; on four samples (ss_1v62_m40 and tt, two seeds each) a third frame moved vos_mv by
0.012 mV at most. The extracted fc_ota alone puts some 2.2 mV of systematic offset at the output (Transient time,
extracted), which this schematic run does not hold. With fc_ota's extracted netlist in the block, mean plus 3 sigma
at ff_1v98_85 comes to the 9.4 mV limit, and one 40-sample run there fails it.

### Cost

Core-seconds of one run at ss_1v62_m40, plain `ngspice -b` on copies of the run folders of the run above with
signoff's start-up file, one other run on the machine: loop_gain 4.6, one offset sample 4.2. The whole run's
39.5 core-minutes, from each run folder's file times (four runs at a time, so each is some 1.4 to 1.5 times a run
alone): hold_step 19.0, cm_step 5.9, loop_gain 2.4 and offset 12.0 core-minutes.

CI (`.ci/run` on a clean clone of commit d3774d4, empty HOME, `taskset -c 0,1`, with other engineers' test runs on
the other six cores) passed in 54 min 2 s of wall time and 91.5 core-minutes, against 39 min 27 s and 62.8
core-minutes on commit 63077dc before loop_gain and offset. Of the wall time, sample_hold's spec check took 1086 s,
the switches' 894 s (649 s in the CI run on commit 2026176) and fc_ota's 166 s. The architecture's budget is 120
core-minutes and 60 minutes on 2 cores: the schematic sign-off fits it, with some 6 minutes of wall time to spare
on a loaded machine.
