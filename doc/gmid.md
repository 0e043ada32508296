# gm/ID engine: tables, lookups and Vth mismatch of the 1.8 V devices

`tolerant-fold tables` (package tolerant_fold/gmid, decks templates/gmid/*.sp.j2) sweeps
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 from the kit's combined library
(libs.tech/combined/sky130.lib.spice) at tt, ss, ff, sf, fs and -40, 27, 85 C, and fits Vth mismatch from the
kit's mismatch section. The tables replace the square-law constants of the first-cut sizing.

## What the verb writes

| File | What |
|---|---|
| build/gmid/DEVICE_PROCESS_TEMP.csv | 30 tables, e.g. nfet_tt_27.csv, pfet_sf_m40.csv: TOML settings in `# ` header lines (device, model, process, temp_c, kit, library, grid, rows, overlap capacitances, run: command, date, machine, simulator), then 64 240 CSV rows, 6.0 MB each |
| build/gmid/mismatch.toml | the kit, section, seed and currents of the runs, then Avt of nfet and pfet with the per-size sigmas and each device's run |
| build/gmid/runs/NAME/ | one folder a run: the deck, its .spiceinit (one thread, ngbehavior=hsa) and the log; the raw wrdata files are deleted once read and checked |

One ngspice process a device, process and temperature (30), plus one mismatch run a device (2), in a thread
pool of as many workers as the CPUs the process may use (its affinity), at most the runs and 32; each table goes
out through files.write_atomic (temporary file and rename), so a crash leaves the old table or none. A run of
some devices only keeps the other devices' entries of mismatch.toml, and stops naming the file where it can't.
Ctrl-C stops the run at once (exit 130): no new run starts, every ngspice run is killed and no partial table is
written. Options: `--grid TOML`, `--devices`, `--processes`, `--temps`, `--jobs`, `--no-mismatch`,
`--figures DIR`.

## The sweep

| Axis | Values | Count |
|---|---|---|
| L (um) | 0.15 0.16 0.17 0.18 0.19 0.2 0.21 0.22 0.25 0.3 0.35 0.42 0.5 0.6 0.7 0.8 1 1.25 1.5 2 3 4 | 22 |
| \|VGS\| (V) | 0 to 1.8 in 25 mV | 73 |
| \|VDS\| (V) | 0.05 0.15 0.2 0.25 0.3 0.5 0.75 1.05 1.4 1.8 | 10 |
| \|VSB\| (V) | 0 0.3 0.6 0.9 1.3 | 5 |
| W | 6 um, nf = 1, at every L | 1 |

- **Skewed corners.** The kit's sf has the fast nfet and the slow pfet, beyond ff and ss in Vth (0.597 V and
  1.033 V at 27 C for a 5 x 0.5 um device, against ff's 0.611 V and ss's 0.996 V), and fs the reverse, so the
  skewed corners get tables of their own; the sizing plans its margins at all 21 corners of the specification.
- **Bulk voltage.** VSB reaches 1.3 V, the top of the input range, for the switches' lines (an nfet passing
  1.3 V with its bulk at vss). The fifth value leaves every OTA device's lookup where it was (their VSB lies
  under 0.6 V, and pchip's slopes there use the points 0 to 0.9 V only): design/sizes.toml came out unchanged.
- **Drain voltage.** VDS is dense from 0.15 to 0.3 V, the saturation knee: M3/M4 and the cascode biases' level
  shifts work there, and on the coarser grid M3's gds came out 17 to 19 % off its ngspice figure.
- **Width.** The kit's models (continuous/models_fet.spice) bin W at 0.42, 0.55, 1, 3, 5, 7 and 1010 um and L at
  0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20.2 um; ngspice takes min <= x < max. W = 5 um is a bin edge, so the
  tables use W = 6 um, mid-bin of the 5 to 7 um bins at every L, near the design's fingers (6 to 8.4 um).
- **Lengths.** The models are continuous across an L edge but not smooth: the nfet's ID against L kinks at
  0.18 and 0.25 um (at VGS 0.75 V, VDS 0.9 V it falls from 44.5 to 36.8 uA over 0.17 to 0.18 um, then rises to
  42.9 uA at 0.2 um). The grid therefore holds every edge, and the lookups interpolate in L within one bin
  only; a grid that skips an edge stops.
- **Deck** (templates/gmid/sweep.sp.j2). One device a length, all on one gate, drain and bulk node, source at
  0 V, each gate through its own 0 V source. The device line is tolerant_fold.netlist's own (junction areas
  and nrd/nrs as the cells get them). The control block loops VSB and VDS with `alter` and runs
  `dc vg 0 1.8 0.025` for each, writing `@m.xlK.msky130_fd_pr__nfet_01v8[id, gm, gds, vth, vdsat, cgg]` with
  `wrdata`; every file's VGS column is checked against the grid.
- **Cgg.** The BSIM4 instance's `cgg` leaves out the overlap and fringe capacitance (2.96 fF at W = 6 um, tt).
  A 1 MHz AC run at VGS = 0 gives each length's whole gate capacitance from its gate source's current; the
  difference is added at every bias (cgsl = cgdl = 0 in the kit's models, so it is bias-free).
  fT = gm / (2 pi Cgg).
- **pfet.** Biases are applied negative; every pfet column (VGS, VDS, VSB, ID/W, Vth, Vdsat) is a magnitude,
  and each pfet table says so in its header (`magnitudes = true`).
- ID, gm, gds, Vth and Cgg are the instance's: the channel current, and derivatives with respect to the
  internal nodes behind the nrs/nrd resistors. Seen from the terminals the source resistance degenerates
  them a little: at \|VGS\| = 1.8 V the gate capacitance a 1 MHz AC run sees is 3 % under the table's
  (W = 6 um, L = 0.15 and 0.5 um).

## Columns

| Column | Quantity | Unit |
|---|---|---|
| l_um, vgs_v, vds_v, vsb_v | L, \|VGS\|, \|VDS\|, \|VSB\| | um, V |
| id_w_a_um | \|ID\| / W | A/um |
| gm_id_per_v | gm / ID | 1/V |
| gm_gds | gm / gds | - |
| ft_hz | gm / (2 pi Cgg) | Hz |
| vth_v, vdsat_v | \|Vth\|, \|Vdsat\| (BSIM4 instance) | V |
| cgg_w_f_um | Cgg / W, overlap and fringe included | F/um |

## Lookups (tolerant_fold/gmid/lookup.py)

`Lookup(path).value(name, l_um, vgs_v, vds_v, vsb_v)` interpolates pchip over VSB, VDS and then VGS at each
stored length, then pchip over log L among the lengths of the kit bin that holds L; every quantity but Vth goes
as its logarithm. The pchip is the module's own, worked out on the one interval that holds the point with
scipy's derivative formulas: it equals scipy's RegularGridInterpolator and PchipInterpolator to 1e-13 (a test
holds it to them) at a tenth of their time, which the sizing's margin plan over 21 corners needs. A swept point returns the swept value. `device_point(l_um, w_um, ..., nf)` scales to a
device; `vgs_for_gm_id` and `id_w_for_gm_id` invert gm/ID on the branch above the gm/ID peak, as the gm/ID
method does. These stop with a DesignError, nothing extrapolated: a point outside the sweep; L or a finger
outside the kit's bins; a finger in another W bin than the table's (an 8.39 um finger is in the 7 to 1010 um
bin, where gds differs by some 12 % from the 6 um table); a gm/ID outside the curve, or met at more than one
VGS above the peak (the pfet at L = 0.15 um); a missing, truncated or garbled table, whose path is named.
`by_corner(paths)` keys tables by their headers' device, process and temperature, not by their order.

Accuracy against a second simulation: 200 random points a device at tt, 27 C, off the grid on every axis,
in saturation (\|VDS\| >= \|Vdsat\| + 0.1 V), L log-uniform 0.15 to 4 um, gm/ID 5 to 22 /V, \|VSB\| 0 to 0.9 V,
seed 1; the lookup against a direct ngspice op of the same devices. Run:
`python3 -m tolerant_fold.gmid.accuracy build/gmid`, 2026-12-24 22:28 UTC, AMD EPYC, 8 CPUs, ngspice-45.

| Device | Quantity | Median error | 95th percentile | Largest |
|---|---|---|---|---|
| nfet | ID | 0.11 % | 0.65 % | 1.17 % |
| nfet | gm | 0.10 % | 0.76 % | 1.61 % |
| nfet | gds | 0.24 % | 1.28 % | 8.36 % |
| pfet | ID | 0.12 % | 0.55 % | 1.53 % |
| pfet | gm | 0.10 % | 0.82 % | 1.74 % |
| pfet | gds | 0.36 % | 2.63 % | 15.89 % |

The large gds errors lie within 0.1 to 0.2 V above Vdsat (11 points a device; largest 8.4 % nfet, 15.9 %
pfet), where gds changes fast between the VDS steps. Over the 189 points a device further into saturation,
gds is within 2.9 % (nfet) and 4.6 % (pfet), 95th percentile 1.1 % and 2.0 %.

## Figures

Both from `python3 -m tolerant_fold tables --figures docs/img` (the folder was docs/ then), 2026-12-24 22:27 UTC, AMD EPYC, 8 CPUs
(Linux x86_64), ngspice-45, kit sky130A; drawn by tolerant_fold/gmid/figures.py with the plain-Python SVG
writer tolerant_fold/gmid/plot.py. tt, 27 C, \|VDS\| = 0.9 V, \|VSB\| = 0, L = 0.15, 0.3, 0.5, 1, 2, 4 um.
Each figure's caption repeats its run.

![nfet gm/ID, gm/gds and fT](img/gmid_nfet_tt_27.svg)

![pfet gm/ID, gm/gds and fT](img/gmid_pfet_tt_27.svg)

Spot values from the same tables (lookup, tt, 27 C, \|VDS\| = 0.9 V, \|VSB\| = 0):

| Device | L (um) | gm/ID (1/V) | \|VGS\| (V) | ID/W (uA/um) | gm/gds | fT (GHz) | \|Vdsat\| (mV) |
|---|---|---|---|---|---|---|---|
| nfet | 0.15 | 15 | 0.714 | 7.1 | 20.8 | 14.4 | 69 |
| nfet | 0.5 | 10 | 0.800 | 9.09 | 106 | 4.53 | 159 |
| nfet | 0.5 | 15 | 0.711 | 3.09 | 131 | 2.44 | 105 |
| nfet | 1 | 10 | 0.769 | 4.64 | 166 | 1.24 | 170 |
| nfet | 1 | 15 | 0.683 | 1.60 | 188 | 0.675 | 110 |
| nfet | 2 | 15 | 0.666 | 0.904 | 202 | 0.197 | 117 |
| pfet | 0.5 | 10 | 1.139 | 2.27 | 111 | 1.31 | 175 |
| pfet | 0.5 | 15 | 1.023 | 0.541 | 140 | 0.532 | 99 |
| pfet | 1 | 10 | 1.179 | 1.17 | 328 | 0.356 | 176 |
| pfet | 1 | 15 | 1.062 | 0.278 | 467 | 0.143 | 99 |

The pfet's gm/ID has a shoulder near 17 /V (L >= 0.5 um, \|VGS\| about 0.85 to 0.98 V) and, at L = 0.15 um,
a hump: gm/ID above about 17 /V puts a pfet in deep weak inversion (gm/ID = 20 /V at L = 1 um is
2.8 nA/um), and the inverse lookup stops at L = 0.15 um where a gm/ID is met at three VGS.

## Vth mismatch (tolerant_fold/gmid/mismatch.py)

The combined library's sections tt_mm, ss_mm, ... set `.param MC_MM_SWITCH=1` (mismatch_factor = 1); the
device subcircuit then adds `sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)`
to the instance's Vth shift (continuous/models_fet.spice; sw_mm_vth0 = 3.356e-3 nfet, 5.856e-3 pfet, V um, in
continuous/models_global.spice). Only Vth varies (the deltox term is commented out). The nfet's shift is also
multiplied by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), 1.35 at 1 x 1 um; the pfet's is not.

Deck templates/gmid/mismatch.sp.j2: section tt_mm, 27 C, `.option seed=1`; 50 pairs at each size, each device
diode-connected on its own current source (1 uA x W/L); ngspice draws once an instance as it reads the deck.
dVth = VGS(a) - VGS(b); Avt is the root of the pooled variance of dVth sqrt(W L) (the maximum-likelihood line
through the origin), its 95 % interval from chi-square on 147 degrees of freedom. Run: as the figures
(build/gmid/mismatch.toml).

| Device | W x L (um) | 1/sqrt(WL) (1/um) | sigma(dVth) (mV) | 95 % interval (mV) | sigma sqrt(WL) (mV um) |
|---|---|---|---|---|---|
| nfet | 1 x 1 | 1 | 6.68 | 5.58 to 8.32 | 6.68 |
| nfet | 2 x 2 | 0.5 | 2.54 | 2.12 to 3.17 | 5.08 |
| nfet | 4 x 4 | 0.25 | 1.42 | 1.18 to 1.76 | 5.66 |
| pfet | 1 x 1 | 1 | 8.81 | 7.36 to 10.98 | 8.81 |
| pfet | 2 x 2 | 0.5 | 3.99 | 3.33 to 4.97 | 7.98 |
| pfet | 4 x 4 | 0.25 | 2.43 | 2.03 to 3.03 | 9.72 |

| Device | Avt (mV um) | 95 % interval | Kit's sqrt(2) sw_mm_vth0 (mV um) |
|---|---|---|---|
| nfet | 5.85 | 5.25 to 6.60 | 4.75 (x 1.35, 1.13, 1.04 at the three sizes: 6.40, 5.35, 4.92) |
| pfet | 8.87 | 7.96 to 10.01 | 8.28 |

## Run time

Whole process `python3 -m tolerant_fold --out OUT tables` into an empty folder (30 tables and 2 mismatch runs), on AMD EPYC,
nproc = 8, 8 workers, 2026-12-25 05:37 to 05:40 UTC at commit 39ed48e, after one run not counted; nothing else
ran on the machine (the load averages before each run come from the runs themselves).

| Run | Load before | Wall (s) | CPU user + sys (s) |
|---|---|---|---|
| 1 | 2.72 | 43.39 | 224.6 |
| 2 | 3.93 | 49.66 | 250.9 |
| 3 | 4.45 | 53.12 | 248.1 |
| **median** | | **49.66** | **248.1** |

With the fifth VSB value the tables took 4.9 core-minutes (281.5 s of user and sys time on 4 cores of this machine,
2026-12-25), under the plan's 6. Before it, the median took 4.1 core-minutes of CPU; wall time times workers would be
6.6. The earlier grid (18 tables, 8 drain voltages) took a median of 18.56 s wall and 88.9 s of CPU on
2026-12-24.

## Tests (tests/test_gmid.py)

The module builds one small nfet tt 27 C table (tests/cases/gmid/grid_fixture.toml) with the product code;
nfet_ss_27.csv and nfet_ff_27.csv in tests/cases/gmid are small tables the product code made
(tests/cases/gmid/README.md). Checked: a swept point returns the swept value; an off-grid point (L 0.55 um,
VGS 0.8125 V, VDS 0.9 V, VSB 0.2 V, 2 fingers of 6 um) agrees with a direct ngspice op within 3 % in ID, gm and
gds; gm/ID at Vth + 0.3 V lies within 0.7 to 1.2 of 2/(VGS - Vth); ss gives less ID/W than ff, the tables
given in both orders; inverse lookups round-trip; a missing, truncated, garbled or off-grid table fails
naming its path; the kit nokit fails (the verb exits 2, no table written); points outside the sweep, the
model bins, the table's W bin or the gm/ID range fail; a grid that skips an L bin edge fails; the Avt fit;
and a short fixed-seed tt_mm run gives spread within a factor 2 of the kit's coefficient.

## Open points

- The design's fingers of 7.35 and 8.39 um (design/sizes.toml) lie in the kit's 7 to 1010 um W bin; the
  6 um tables do not serve them (device_point stops). Either hold fingers under 7 um or build a second set at
  W = 8 um (`tables --grid` with w_um = 8 into another `--out`).
- The mismatch runs take tt_mm only (27 C); the ss_mm and ff_mm sections carry the same mismatch terms.
