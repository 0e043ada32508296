"""tolerant-fold: one subcommand a make target."""

import argparse
import sys
from pathlib import Path

from . import DesignError, ROOT, TREE, kit

CELLS = ["fc_ota"]                            # laid out
SCHEMATICS = ["fc_ota", "boot_switch", "sc_cmfb", "sample_hold"]


def cmd_size(args):
    from .sizing import block, cmfb, gmid_size, switches, write
    kit.kit_dir(args.kit)
    targets = gmid_size.read_targets(args.targets)
    result = gmid_size.size(targets, args.tables or args.out / "gmid", args.kit)
    tables = gmid_size.Tables(args.tables or args.out / "gmid", args.kit)
    loads = {"vcmi_v": result["tail"]["vcmi_v"], "vout_max_v": targets["vout_max_v"],
             "vout_min_v": targets["vout_min_v"], "cs_f": result["cs_f"],
             "cx_f": result["cs_f"] / result["beta"] - result["cs_f"],
             "c_out_f": targets["cload_f"] + targets["c_out_extra_f"], "c_out_extra_f": targets["c_out_extra_f"]}
    result["switches"] = switches.size(switches.read_targets(args.targets), tables, loads)
    result["cmfb"] = cmfb.size(cmfb.read_targets(args.targets), tables, result, loads)
    result["block"] = block.size(block.read_targets(args.targets), result, result["cmfb"])
    result["x_node"] = block.x_node(tables, result)
    write.write_outputs(result, targets, args.sizes, args.doc)
    print(f"size: {args.sizes} and {args.doc} written ({len(result['devices'])} devices)")


def cmd_netlist(args):
    from . import netlist
    kit.kit_dir(args.kit)
    for path in netlist.write_all(args.cells or SCHEMATICS, args.sizes, args.out / "netlist"):
        print(f"netlist: {path}")


def cmd_benches(args):
    from . import benches
    for path in benches.write_all(args.benches or benches.names(), args.sizes, args.out / "benches"):
        print(f"benches: {path}")


def cmd_layout(args):
    from .layout import build
    kit.kit_dir(args.kit)
    for cell in args.cells or CELLS:
        print(f"layout: {build.build(cell, args.sizes, args.out, args.kit)}")


def cmd_check(args):
    from .checks import guard_ring
    failed = 0
    for cell in args.cells or CELLS:
        ok, message = guard_ring.check_gds(args.out / "gds" / f"{cell}.gds", cell)
        print(f"check guard_ring {cell}: {'PASS' if ok else 'FAIL'}: {message}")
        failed += not ok
    return 1 if failed else 0


def cmd_tables(args):
    import signal
    from .gmid import grid, sweep

    # the first Ctrl-C stops the pool; later ones are ignored, so that they cannot break off its clean-up
    def interrupted(*_):
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        raise KeyboardInterrupt

    previous = signal.signal(signal.SIGINT, interrupted)
    try:
        kit.kit_dir(args.kit)
        chosen = grid.read(args.grid) if args.grid else grid.DEFAULT
        out = args.out / "gmid"
        results, workers = sweep.build(out, chosen, args.devices, args.processes, args.temps, args.kit, args.jobs,
                                       with_mismatch=not args.no_mismatch)
        for name in sorted(results):
            print(f"tables: {results[name]}")
        print(f"tables: {len(results)} files in {out} from {workers} parallel ngspice runs")
        if args.figures:
            from .gmid import figures
            for path in figures.write(out, args.figures):
                print(f"tables: {path}")
    finally:
        if signal.getsignal(signal.SIGINT) is interrupted:
            signal.signal(signal.SIGINT, previous)


def cmd_prove(args):
    from . import proof
    kit.kit_dir(args.kit)
    rows, problems = proof.prove(args.sizes, args.out, args.pending, args.doc, args.corners, args.kit)
    for problem in problems:
        print(f"prove: {problem}")
    worst = proof.worst_row(rows)
    if worst:
        print(f"prove: worst {worst.device} {worst.quantity} {worst.corner} {proof.pct_text(worst)} %")
    else:
        print("prove: worst: none, no device has a prediction")
    print(f"prove: {sum(row.ok for row in rows)} of {len(rows)} figures within {100 * proof.BAR:g} %")
    print(f"prove: {args.out / 'gmid/proof.csv'} written, {args.doc} up to date")
    return 1 if problems else 0


def cmd_table(args):
    from . import corner_table
    from .files import write_changed
    if args.runs and not args.track_csv:
        raise DesignError("--runs goes with --track-csv")
    if args.track_csv:
        logs = corner_table.track_logs(args.runs or [ROOT / "build/signoff" / args.config])
        write_changed(args.track_csv, corner_table.track_csv(logs))
        print(f"table: {args.track_csv} written, switch_track at {', '.join(sorted(logs))}")
        return
    config = Path("signoff") / f"{args.config}.toml"
    corners = corner_table.config_corners(ROOT / config, ROOT)
    path = args.values or ROOT / "build/signoff" / args.config / "spec/values.csv"
    values = corner_table.read_values(path)
    corner_table.check_corners(values, corners, path, config)
    rows = args.rows or list(next(iter(values.values())))
    if args.against:
        before = corner_table.read_values(args.against)
        corner_table.check_corners(before, corners, args.against, config)
        print(corner_table.change_table_md(before, values, rows), end="")
    else:
        print(corner_table.corner_table_md(values, rows), end="")


def cmd_step_study(args):
    from . import bench_cost
    settings = {} if args.reltol is None else {"reltol": args.reltol}
    if args.cold:
        settings["cold"] = True
    reference_ps = args.reference or min(args.steps)
    runs = bench_cost.step_study(args.steps, args.method, args.out / "study", args.sizes, args.run_dir, args.jobs,
                                 args.startup_ns, **settings)
    reference = None
    if args.reference_reltol is not None:
        reference = bench_cost.step_study([reference_ps], args.method, args.out / "study", args.sizes, args.run_dir,
                                          1, args.startup_ns, **{**settings, "reltol": args.reference_reltol})[0]
        print(f"step-study: reference {reference_ps:g} ps at reltol {args.reference_reltol:g}: settle_err_mv "
              f"{reference['settle_err_mv']:.4f}, hold_vd {reference['hold_vd']:.6f} V, {reference['core_s']:.1f} core-s")
    rows = bench_cost.step_table(runs, reference_ps, reference)
    print("step_ps method settle_err_mv hold_vd_v d_settle_mv d_hold_mv core_s sim_ns core_s_per_ns")
    for row in rows:
        print(f"{row['step_ps']:g} {row['method']} {row['settle_err_mv']:.4f} {row['hold_vd']:.6f} "
              f"{row['d_settle_mv']:.4f} {row['d_hold_mv']:.4f} {row['core_s']:.1f} {row['sim_ns']:.1f} "
              f"{row['core_s_per_ns']:.3f}")
    print(f"step-study: largest step within 0.1 mV of the {reference_ps:g} ps reference: "
          f"{bench_cost.chosen_step(rows):g} ps")


def cmd_bench_signoff(args):
    from . import bench_cost
    result = bench_cost.signoff_benchmark(args.config, args.study, args.signoff, args.corner)
    print(f"bench-signoff: {args.config}: {result['signoff_core_min']:.1f} core-minutes (user + sys of every child), "
          f"{result['signoff_wall_min']:.1f} minutes of wall time")
    print(f"bench-signoff: hold_tran at {args.corner}: {result['hold_core_s']:.0f} core-s for {result['hold_sim_ns']:.1f} "
          f"simulated ns, {result['hold_core_s_per_ns']:.3f} core-s per ns")


def parser():
    top = argparse.ArgumentParser(prog="tolerant-fold", description=__doc__)
    common = argparse.ArgumentParser(add_help=False)
    for flag, kind, default, text in (("--kit", str, None, "kit under $PDK_ROOT (default: sky130A)"),
                                      ("--out", Path, ROOT / "build", "build folder (default: build/)"),
                                      ("--sizes", Path, ROOT / "design/sizes.toml", "default: design/sizes.toml")):
        top.add_argument(flag, type=kind, default=default, help=text)
        # the same option after the verb, where given, overrides the one before it
        common.add_argument(flag, type=kind, default=argparse.SUPPRESS, help=text)
    verbs = top.add_subparsers(dest="verb", required=True)

    def add_verb(name, **settings):
        return verbs.add_parser(name, parents=[common], **settings)

    size = add_verb("size", help="design/targets.toml to design/sizes.toml and doc/sizing.md")
    size.add_argument("--targets", type=Path, default=ROOT / "design/targets.toml")
    size.add_argument("--doc", type=Path, default=ROOT / "doc/sizing.md")
    size.add_argument("--tables", type=Path, default=None, help="gm/ID tables (default: OUT/gmid)")
    size.set_defaults(run=cmd_size)
    for name, run, what in (("netlist", cmd_netlist, "cell schematics"), ("layout", cmd_layout, "Magic layouts and GDS"),
                            ("check", cmd_check, "own layout checks")):
        verb = add_verb(name, help=what)
        verb.add_argument("cells", nargs="*")
        verb.set_defaults(run=run)
    from .gmid import DEVICES, PROCESSES, TEMPS_C
    tables = add_verb("tables", help="gm/ID tables and Vth mismatch in build/gmid")
    tables.add_argument("--grid", type=Path, default=None, help="TOML [grid] (default: tolerant_fold/gmid/grid.py)")
    tables.add_argument("--devices", nargs="+", choices=list(DEVICES), default=list(DEVICES))
    tables.add_argument("--processes", nargs="+", choices=list(PROCESSES), default=list(PROCESSES))
    tables.add_argument("--temps", nargs="+", type=int, default=list(TEMPS_C), metavar="C")
    tables.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the usable CPUs)")
    tables.add_argument("--no-mismatch", action="store_true", help="skip the mismatch runs")
    tables.add_argument("--figures", type=Path, default=None, help="also write the figures of doc/gmid.md here")
    tables.set_defaults(run=cmd_tables)
    prove = add_verb("prove", help="every device's simulated ID, gm, gds against the prediction, 15 %% bar")
    prove.add_argument("--pending", type=Path, default=ROOT / "signoff/pending",
                       help="open items that must list every figure off (default: signoff/pending)")
    prove.add_argument("--doc", type=Path, default=ROOT / "doc/sizing.md",
                       help="note whose <!-- proof --> section is rewritten (default: doc/sizing.md)")
    prove.add_argument("--corners", nargs="+", choices=["tt", "ss", "ff"], default=["tt", "ss", "ff"])
    prove.set_defaults(run=cmd_prove)
    table = add_verb("table", help="a sign-off run's figures, a corner a line, as markdown")
    table.add_argument("config", nargs="?", default="fc_ota", help="the run's name (default: fc_ota)")
    table.add_argument("--values", type=Path, default=None, help="spec/values.csv (default: build/signoff/NAME/...)")
    table.add_argument("--rows", nargs="+", default=None, help="rows to print, in order (default: all)")
    table.add_argument("--against", type=Path, default=None, help="an earlier run's values.csv: print the changes")
    table.add_argument("--track-csv", type=Path, default=None,
                       help="write switch_track's Vgs and Ron a corner to this csv instead (for doc/runs/)")
    table.add_argument("--runs", type=Path, nargs="+", default=None,
                       help="with --track-csv: folders holding spec/switch_track/CORNER/run.log (default: build/signoff/NAME)")
    table.set_defaults(run=cmd_table)
    study = add_verb("step-study", help="hold_tran on the extracted fc_ota at several maximum steps")
    study.add_argument("--steps", nargs="+", type=float, default=[2, 10, 20, 50], metavar="PS")
    study.add_argument("--method", choices=["trap", "gear"], default="trap")
    study.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice thread each (default: 2)")
    study.add_argument("--startup-ns", type=float, default=None, help="start-up track (default: the bench's)")
    study.add_argument("--reference", type=float, default=None, help="reference step (default: the least)")
    study.add_argument("--reltol", type=float, default=None, help="the bench's reltol (default: the bench's)")
    study.add_argument("--reference-reltol", type=float, default=None,
                       help="an extra run at the reference step and this reltol, as the reference")
    study.add_argument("--cold", action="store_true", help="start from 0 V with uic")
    from .bench_cost import SIGNOFF_RUN
    study.add_argument("--run-dir", type=Path, default=SIGNOFF_RUN,
                       help="signoff run folder whose header and cells.spice are used (default: hold_tran at ss_1v62_m40)")
    study.set_defaults(run=cmd_step_study)
    cost = add_verb("bench-signoff", help="fc_ota's sign-off and hold_tran's cost in core time")
    cost.add_argument("--config", default="signoff/fc_ota.toml")
    cost.add_argument("--study", default="signoff/fc_ota_study.toml")
    cost.add_argument("--corner", default="ss_1v62_m40")
    cost.add_argument("--signoff", default="signoff")
    cost.set_defaults(run=cmd_bench_signoff)
    bench = add_verb("benches", help="bench decks")
    bench.add_argument("benches", nargs="*")
    bench.set_defaults(run=cmd_benches)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if TREE is None:
            raise DesignError(f"{Path.cwd()} is not inside a tolerant-fold working tree (no pyproject.toml of "
                              "tolerant-fold here or above)")
        return args.run(args) or 0
    except DesignError as error:
        print(f"tolerant-fold {args.verb}: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print(f"tolerant-fold {args.verb}: interrupted", file=sys.stderr)
        return 130
