# tolerant-fold

tolerant-fold sizes a switched-capacitor front end on SKY130 from gm/ID equations to an extracted,
signed-off layout: Jinja2 renders SPICE decks, batch ngspice runs them, Python writes Magic Tcl. Its first
design is the fully differential sample-and-hold of an 8-bit SAR front end. Its cells built so far are `fc_ota`,
the folded-cascode OTA (NMOS input pair, PMOS cascodes, one master bias current), laid out and signed off, and,
on their schematics, `boot_switch`, the bootstrapped NMOS switch, `sc_cmfb`, the switched-capacitor CMFB, and
`sample_hold`, the whole flip-around block built from them with its sampling capacitors.

## Two commands

    make         # every netlist, bench and layout built from source, on the kit sky130A under $PDK_ROOT
    make test    # the tests, the own checks, `signoff run` on signoff/fc_ota.toml, signoff/switches.toml and
                 # signoff/sample_hold.toml; prints signoff/pending

`make` sets itself up first, once a clone (`make setup`): it installs the project and the Python packages it
imports (pyproject.toml: numpy, scipy, jinja2, pandas, klayout, and pytest for the tests) into the Python that
runs it (`PYTHON`, default python3). `.ci/run` installs the Debian packages it needs and runs `make setup` and
`make test`, then fails if the run changed a tracked file.

Only the last line of `signoff run`, **SIGNOFF PASS**, means signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason; that list is printed by `make test`.

## The command

`tolerant-fold VERB` (or `python3 -m tolerant_fold VERB`); each verb is a make target of the same name.

| Verb | Reads | Writes |
|---|---|---|
| tables | templates/gmid/*.sp.j2, the kit's models | build/gmid/{nfet,pfet}_{tt,ss,ff,sf,fs}_{m40,27,85}.csv, build/gmid/mismatch.toml |
| size | design/targets.toml, build/gmid, signoff/fc_ota.limits.toml (corners), the recorded switch_track run of doc/runs/ that targets.toml names | design/sizes.toml, doc/sizing.md (generated, committed): the OTA sized from the gm/ID tables, with each device's predicted ID, gm, gds and its least Vds - Vdsat at both full-scale outputs over the corners, and the x-node's load; boot_switch and sc_cmfb, with a line per switch and the recorded run's Vgs and Ron beside it; sample_hold's Cs, clock inverters and CMFB master mirror |
| prove | design/sizes.toml | build/gmid/proof.csv and the proof section of doc/sizing.md: simulated against predicted at tt, ss, ff, 15 % bar |
| netlist | templates/cells/*.spice.j2, design/sizes.toml | build/netlist/CELL.spice |
| benches | templates/benches/*.sp.j2, design/sizes.toml | build/benches/BENCH.sp |
| layout | build/netlist, design/targets.toml | build/mag/CELL.tcl, .mag, build/gds/CELL.gds |
| check | build/gds/CELL.gds | own layout checks (guard ring around the input pair) |
| table | build/signoff/NAME/spec/values.csv, and with `--against` an earlier run's (doc/runs/) | the last sign-off run's figures, a corner a line, as markdown (for the sign-off note), or each row's change from the earlier run; with `--track-csv FILE`, switch_track's simulated Vgs and Ron a corner from the run's logs, for the switch table |
| step-study | signoff's hold_tran run folder at ss_1v62_m40 (`signoff sim signoff/fc_ota_study.toml hold_tran`) | build/study/METHOD_STEPps/: hold_tran on the extracted fc_ota at each maximum step, printed with each run's core-seconds |
| crossings (make only) | signoff/fc_ota_crossings.toml, signoff/switches_crossings.toml | `signoff run` of ota_ac (extracted) and of switch_track and cmfb_step (schematic) at the crossings of signoff/crossings.toml: each process with the other side's passives, at both supply and temperature ends (outside `make test`) |
| bench-signoff | signoff/fc_ota.toml, signoff/fc_ota_study.toml | prints the sign-off's core-minutes and wall time, and hold_tran's core-seconds per simulated ns (a benchmark, not in `make test`) |

Options, before or after the verb: `--kit` (default sky130A; any kit not under $PDK_ROOT stops with an error),
`--out` (default build/), `--sizes` (default design/sizes.toml). Default paths are those of the working tree that
the command runs in (the nearest folder at or above it with tolerant-fold's pyproject.toml), never those of the
clone that an editable install points at; outside a working tree every verb stops.

## Tools it needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and KLayout decks), LVS (netgen), extraction, the specification's rows over corners, the lock and the planted faults |
| ngspice 45 | benches and the sizing's model fits |
| Magic 8.3 | layout from the kit's device generators, GDS |
| netgen, KLayout | run by `signoff` (LVS, DRC); KLayout's Python module reads the GDS for the own checks |
| Python 3.11 | numpy, scipy, jinja2, pandas, klayout, and pytest for the tests |
| make, patch, rsync | build, planted faults, lock copy |

The kit is sky130A under $PDK_ROOT, which must be set: without it every verb stops with a clear error.
All four Python libraries the plan names are served here; none is replaced.

## Layout of the repository

    design/      targets.toml (from the specification), sizes.toml (generated)
    templates/   cells/ benches/ gmid/ (Jinja2 SPICE)
    tolerant_fold/  the package: gmid/ (gm/ID tables, lookup, mismatch), sizing/, layout/, checks/, cli.py,
                 sizes.py (reads design/sizes.toml, below every module that uses it), netlist.py, benches.py
                 (bench decks and the operating-point decks), frames.py (the block benches' frame timing),
                 proof.py, hand_gain.py, corner_table.py, bench_cost.py, ngspice.py, kit.py, files.py
    signoff/     fc_ota.toml, switches.toml (the switches' and the CMFB's own rows, on their schematics),
                 sample_hold.toml (the block's rows, on its schematic until it is laid out), fc_ota_study.toml
                 (hold_tran, run one corner at a time), crossings.toml with fc_ota_crossings.toml and
                 switches_crossings.toml (`make crossings`), the locked *.limits.toml, pending
    tests/       test_*.py, cases/ (own inputs), faults/ (planted test bugs)
    doc/         design_review.rst, sizing.md, gmid.md, layout.md, signoff.md, attempts/ (recorded attempts at rows
                 out of reach), runs/ (spec/values.csv of named sign-off runs, each named in its README)
    build/       everything built (not committed): gmid/ (with proof.csv, the proof's figures, date and host),
                 netlist/, benches/, mag/, gds/, proof/ (the proof's ngspice runs), signoff/, study/

The specification is `signoff/*.limits.toml`, copies of the locked files (`make lock` copies them).
