# fc_ota layout (compiled from the netlist)

`tolerant-fold layout` (tolerant_fold/layout) reads build/netlist/fc_ota.spice, writes build/mag/fc_ota.tcl
and runs Magic 8.3 on it, which writes build/mag/*.mag and build/gds/fc_ota.gds. Python places and routes;
every transistor is drawn by Magic's own generator (`magic::gencell sky130::sky130_fd_pr__{n,p}fet_01v8 NAME
w WF l L nf NF ... guard 0`). The generator writes all of it from the netlist: a new design/sizes.toml gives a new layout.

## Floorplan

Rows, bottom up; each row's devices keep the netlist's order. Rows are chosen from the nets, not the names.

| Row | Devices (today) | Tap strip |
|---|---|---|
| NMOS on ground | MB0 MB1 MB3 MB8 M0 M9 M10 | substrate, vss, bottom edge |
| pair row | fc_ota_pair in its guard ring, MB6 M7 M8 | substrate, vss, bottom edge |
| PMOS off supply | MB4 M5 M6 | nwell, vdd, top edge |
| PMOS on supply | MB2 MB7 MB5, M3a M4a / M4b M3b | nwell, vdd, top edge |

A row deeper than its strip reaches gets a second strip along its other edge (see Latch-up reach).

A row over 1.5 times the median row is folded in two (place.balance_rows): each device of 4 fingers or more
is drawn as two parallel halves, the second halves in reverse order one row up, so M3/M4 form a cross-coupled
quad. LVS merges the halves (sizes compare on total W).

## Input pair (cell fc_ota_pair)

| Item | Rule |
|---|---|
| units | 2 x pair_units a device (design/targets.toml [layout]); fingers a unit = nf / units, rounded; total W kept |
| pattern | ABBA over BAAB (pair_units = 2), one column pitch for both rows, so both centroids coincide |
| dummies | one finger at each row end; gate, source, drain on vss, so LVS drops them |
| routing | drains and sources in the channel between the rows, gates outside; every net leaves on a met3 trunk at the top |
| guard ring | four tap strips in the top cell from `guard_ring.guard_ring_segments()` (one list entry a side), licon, li, mcon, met1, tied to vss by metal |

## Routing

| Layer | Use |
|---|---|
| met1 | generator's strips, gate straps (two and a rail on an interleaved device, see Short gates), tap strips |
| met2 | source/drain straps over each device, channel tracks between rows |
| met3 | vertical stubs from pins to tracks, spine trunks left of the rows |

Stubs that enter a channel from below sit on even slots of a 0.65 um grid and those from above on odd slots,
so no two stubs of different nets meet; each net gets one track a channel (left-edge packing), and a net in
more than one channel gets a trunk. Ports are labelled on their net's trunk or track in the top cell and
numbered in the subckt's order.

## Result

Sizes of design/sizes.toml at 518aa00 (the re-sizing for full-scale output; 20 devices with the replica cascode
biases MB4, MB6 and their level shifts MB7, MB8; M1/M2 drawn as 4 units of nf = 5, wf = 6.75 um), with this
generator.

| Figure | Value | Run |
|---|---|---|
| cell | 190.40 x 76.58 um | `tolerant-fold layout` (build/mag/fc_ota.summary) |
| build time | 1.8 s | same |
| DRC, Magic drc(full) and KLayout sky130A_mr | no violation | `signoff run signoff/fc_ota.toml` (note fc_ota sign-off) |
| LVS | 20 devices and 8 ports match | same |
| PEX (rc) | 1546 fF and 12 693 resistors of wiring | same |

## Latch-up reach (LU.2, LU.3)

Every N-diffusion within 15 um of a P-tap, every P-diffusion within 15 um of an N-tap: LU.2 and LU.3 of the
kit's Magic deck (sky130A.tech, templayers ptap_reach and ntap_reach), which grows the tap contacts by 14.915 um
in steps, a P-tap's reach stopped at every nwell, an N-tap's kept inside its nwell.

| Where | How the generator meets it |
|---|---|
| row with one strip | each block centred in its row, but moved towards the strip until its diffusion lies within 14.915 - 0.5 um of the strip's contacts (route._row_in_band) |
| row with a block whose diffusion lies over 13.65 um from its edge at the strip | a second strip along the row's other edge, on the same rail through the channel beyond (route.strip_edges); blocks centred |
| input pair | its guard ring |
| whole plan | latchup.py counts the reach as Magic does, on the plan's rectangles (diffusion from mosfet.Mos.diffusion, held to Magic by the model test); `tolerant-fold layout` stops naming rule, device and place if any diffusion is out of reach |

The gm/ID sizes made the pair row as tall as the pair's ring (24 um); M7/M8, centred in it, left M8's upper
right corner out of reach of both the row's strip and the ring: `signoff run signoff/fc_ota.toml --only drc`
gave LU.2 at (56.662, 28.677) and (57.825, 28.677), and latchup.py finds the same part (x 56.65 to 57.97, y 28.14
to 29.21 um) on that placement. M7/M8 now sit 1.575 um lower; the cell's size is unchanged, and so is the extracted wiring on fn and fp (162.8
and 166.0 fF, summed from build/signoff/fc_ota/netlists/fc_ota.spice before and after).

Checks, each in a copy of the project (`tolerant-fold netlist`, `tolerant-fold layout`, then `signoff run
signoff/fc_ota.toml --only drc`, `--only lvs`, and `--only pex` where given); the sizes are design/sizes.toml at
571bebb unless named, the changed devices as in tests/test_layout.py, LATCHUP_CASES:

| Copy | Second strip | Cell | DRC (Magic drc(full), KLayout sky130A_mr) | LVS | PEX (rc) |
|---|---|---|---|---|---|
| design/sizes.toml at 571bebb | none | 94.85 x 94.72 um | no violation | 18 devices and 8 ports match | 1127 fF of wiring |
| design/sizes.toml at 7b18f9f | none | 63.65 x 71.09 um (as before the rule) | no violation | 18 devices and 8 ports match | 530.3 fF of wiring |
| every l_um 0.15 | none | 74.70 x 75.76 um | no violation | 18 devices and 8 ports match | |
| M1/M2 12 um fingers | none | 94.85 x 104.78 um | no violation | 18 devices and 8 ports match | |
| M7/M8 15 um fingers | pair row, top | 94.85 x 95.81 um | no violation | 18 devices and 8 ports match | |
| M5/M6 15 um fingers | M5/M6 row, bottom | 94.85 x 104.59 um | no violation | 18 devices and 8 ports match | |
| M5/M6 15 um fingers, second strip left out | (none) | 94.85 x 102.89 um | LU.3 at M5/M6, where latchup.py finds it | | |

`tolerant-fold check` passes in each, and in the copy with tests/faults/guard_ring_gap.patch the layout still
builds and the check fails with 'guard ring not closed'. The tests (tests/test_layout.py) plan every case of
LATCHUP_CASES and require latchup.py and an independent straight-line count to find every diffusion in reach,
and the plan to stop naming LU.2 or LU.3 without the second strip or the move towards the strip.

## Short gates

Down to the kit's L = 0.15 um Magic's generator draws some parts differently (libs.tech/magic/sky130A.tcl,
sky130::mos_device and sky130::mos_draw); tolerant_fold/layout/mosfet.py models it, blocks.py straps what it draws.

| L | nf | Generator | Placer |
|---|---|---|---|
| under 0.33 um | any | poly contact 0.33 um wide over the thinner gate (dogbone), its met1 pad 0.29 um | gate pad max(L - 0.04, 0.29) um wide |
| under 0.185 um | > 1 | contacts placed from min_effl 0.185 um, not L: pitch 0.48 um (0.0925 rounds up to Magic's 5 nm grid) | pitch 2 (max(L/2, 0.095) + 0.145) um |
| under 0.26 um | > 1 | poly contacts alternate: finger 0 below, 1 above, ...; topc and botc are ignored | a gate strap on each side, joined by a met1 rail 0.27 um left of the first contact; the Tcl says topc 1 botc 1 |
| any, with drain and source on one strap line (one finger under 0.94 um) | 1 | contacts L + 0.29 um apart, 0.44 um at L = 0.15 | each met2 strap stops at its via1 on the inner side, met2 0.32 um tall there (via.5a) |

The model is held to Magic by `test_model_of_the_generator_matches_magic_at_short_length` (tests/test_layout.py,
marked `magic`): met1, diffusion and poly contacts of 11 generated devices, L 0.15 to 0.5 um, nf 1 to 4, match it
exactly. Checks of whole layouts at short L, each in a copy of the project (`make`, then `signoff run
signoff/fc_ota.toml --only drc`, `--only lvs`):

| Copy | Short devices | DRC (Magic drc(full), KLayout sky130A_mr) | LVS |
|---|---|---|---|
| tests/faults/pmos_cascode_short_l.patch | M5/M6 at 0.15 um, nf = 4 (interleaved) | no violation | 18 devices and 8 ports match |
| l_pair_um, l_pcasc_um, l_ncasc_um = 0.15 in design/targets.toml | M5/M6 nf = 4, M7/M8 nf = 2 (the sizer set the pair to 0.67 um in that run) | no violation | 18 devices and 8 ports match |
| every l_um in design/sizes.toml set to 0.15 | all 18, pair units nf = 2, dummies, MB6 one finger of 0.45 um | no violation | 18 devices and 8 ports match |
| every l_um set to 0.16, 0.17, 0.18, 0.19, 0.2, 0.22, 0.25, 0.26, 0.27, 0.3, 0.33, 0.34 | all 18 | no violation (each) | 18 devices and 8 ports match (each) |

`signoff run signoff/fc_ota.toml --only faults` (in a copy of the tree at 7b18f9f with this generator) now builds
the faulted layout and catches pmos_cascode_short_l by spec:ota_dc_gain: 47.5 dB, at least 60.2 dB wanted, at
ff_1v62_85.

## Limits of the generator

| Case | What happens |
|---|---|
| L under the kit's 0.15 um, or W/nf or L off the 10 nm grid | stops with the netlist named |
| fingers under 0.94 um with nf > 1 | drawn as nf single-finger devices in parallel |
| a finger over layout.finger_max_um | drawn as the netlist has it; noted in build/mag/fc_ota.summary |
| a diffusion out of a tap's reach even so (a row over about 28 um deep, a pair unit deeper than its ring reaches) | stops with rule, device and place named (latchup.py) |
