"""Command line: python -m amatchsizer STEP PATH..."""

import argparse
import sys
from pathlib import Path

STEPS = {
    "layout": "sizing.json (or a design file with sized arrays) -> folder for the GDS",
    "netlist": "sizing.json (or a design file with sized arrays) -> folder for the netlists",
    "check": "sizing.json (or a design file with sized arrays), folder of the drawn GDS",
    "tables": "table file -> folder for the device tables and their plots",
    "tables-check": "case files, folder of the device tables",
    "resistor-mismatch": "-> table file of rppd and rhigh mismatch from kit Monte Carlo",
    "released": "design file; prints the name of the variant that CI signs off",
    "variants": "design file; prints every variant's name, one a line",
    "sizing": "design file, folder of the device tables -> folder for sizing.json and sizing.md, "
              "for the variant that --variant names (default: the released one)",
    "mc-stage1": "sizing.json -> folder for the first stage's Monte Carlo runs and report",
    "mc-long": "sizing.json, limits file, mc bench netlist, regulator netlist -> folder for the "
               "regulator's Monte Carlo runs, clean and with the pair quartered, and their report",
    "schematic": "sizing.json -> folder for the regulator's ldo.sch, ldo.sym and ldo.spice",
    "bench": "testbench schematic, folder of the regulator's symbol -> folder for its netlist",
    "dc-start": "limits file, regulator netlist -> folder for the DC start-up runs and report",
    "loop-bench": "loop bench netlist; a signoff command bench, which reads SIGNOFF_HEADER, "
                  "SIGNOFF_NETLIST and SIGNOFF_DIR and prints both probes' figures",
    "loadstep-bench": "load-step bench netlist; a signoff command bench, as loop-bench",
    "startup-bench": "start-up bench netlist (a ramp, a dip or a held core); a signoff command bench, "
                     "as loop-bench",
    "linestep-bench": "line-step bench netlist; a signoff command bench, as loop-bench",
    "psrr-bench": "supply-rejection bench netlist; a signoff command bench, as loop-bench",
    "noise-bench": "output-noise bench netlist; a signoff command bench, as loop-bench, which also "
                   "names the largest contributors",
    "noise-estimate": "limits file, sizing.json -> folder for the one-device noise runs; prints the first "
                      "stage's output noise by hand at the typical corner",
    "proof": "design file, sizing.json, folder of the device tables, folder of the bench netlists, "
             "regulator netlist -> folder for the proof's runs and report",
}

# how many paths each step takes; tables-check takes one or more case files before its folder
BENCH_STEPS = ("loop-bench", "loadstep-bench", "startup-bench", "linestep-bench", "psrr-bench", "noise-bench")
PATHS = {"resistor-mismatch": 1, "released": 1, "variants": 1, "sizing": 3, "bench": 3, "dc-start": 3,
         "noise-estimate": 3, "proof": 6, "mc-long": 5, **{step: 1 for step in BENCH_STEPS}}
AT_LEAST = {"tables-check": 2}


def cell_step(step, source, outdir):
    from . import design, layout, netlist

    loaded = design.load(source)
    arrays = [loaded[key] for key in design.ARRAYS]
    if step == "layout":
        for array in arrays:
            print(layout.build(array, outdir))
    elif step == "netlist":
        outdir.mkdir(parents=True, exist_ok=True)
        for array in arrays:
            path = outdir / f"{array.cell}.spice"
            # the file's name alone, so that every variant's build writes the same netlist
            path.write_text(netlist.array_subckt(array, Path(source).name))
            print(path)
    else:
        from .checks import structure
        reports = [structure.check_array(outdir / f"{array.cell}.gds", array) for array in arrays]
        print("\n".join(report.text() for report in reports))
        return 0 if all(report.passed for report in reports) else 1
    return 0


def tables_step(source, outdir):
    import time

    from . import plots, tables

    spec = tables.load_spec(source)
    started = time.monotonic()
    written = tables.build(spec, outdir)
    seconds = time.monotonic() - started
    for path in written:
        print(f"{path}: {path.stat().st_size / 1e6:.1f} MB")
    print(f"tables: {len(spec.runs())} runs in {seconds:.1f} s, "
          f"{sum(path.stat().st_size for path in written) / 1e6:.1f} MB on disk")
    for path in plots.write(outdir, spec.lengths):
        print(path)
    return 0


def tables_check_step(sources, outdir):
    from . import devicecheck
    from .lookup import Tables

    tables = Tables(outdir)
    passed = True
    loaded = [(source, devicecheck.load_cases(source)) for source in sources]
    for source, cases in loaded:
        results = devicecheck.run(cases, tables, outdir / "check")
        print(f"{source}:")
        print(devicecheck.report(results))
        passed = passed and all(r.passed for r in results)
    return 0 if passed else 1


def resistor_mismatch_step(outfile, workers):
    from . import resmismatch

    print(resmismatch.build(outfile, workers=workers))
    return 0


def variants_step(step, source):
    from . import design

    released, found = design.variants(source)
    print(released if step == "released" else "\n".join(found))
    return 0


def sizing_step(source, tables_folder, outdir, name):
    import json

    from . import design, devicecheck, regulator, sizing, spice
    from .lookup import Tables

    variant = design.variant(source, name)
    tables = Tables(tables_folder)
    result = sizing.size(source, tables, spice.models_dir(), variant)
    for path in sizing.write(result, outdir, source):
        print(path)
    faults = result.summary(source)["offset"]["faults"]
    written = json.loads((outdir / "sizing.json").read_text())
    summary = written["regulator"]
    faults += regulator.budget_faults(summary)
    faults += written["stability"]["faults"]
    if "fast_paths" in written:
        faults += written["fast_paths"]["faults"]

    # every sized device once more, directly at its own width, fingers and bias
    listed = regulator.load(source).device_misses
    devices = devicecheck.sized_devices(sizing.with_fast_path(written), "tt", 27.0)
    checked = {(d.point.name, figure) for d in devices for figure in devicecheck.SIZED_LIMITS}
    faults += [f"[[listed_device_miss]] {name} {figure} names no checked device and figure"
               for name, figure, _ in listed if (name, figure) not in checked]
    results = devicecheck.check_sized(devices, tables, outdir / "devices",
                                      {(name, figure) for name, figure, _ in listed})
    text = devicecheck.sized_report(devices, results, listed)
    (outdir / "devices.md").write_text(f"<!-- written by python -m amatchsizer sizing {source} "
                                       f"--variant {variant.name} -->\n"
                                       "# Sized devices against direct runs at tt, 27 C\n\n" + text)
    print(text, end="")
    faults += [f"{r.point} {r.figure}: table {r.table:.4g}, direct {r.direct:.4g} ({100 * r.error:.1f} %, "
               f"{r.verdict})" for r in results if not r.passed]
    for fault in faults:
        print(f"amatchsizer: sizing misses its budget: {fault}", file=sys.stderr)
    return 1 if faults else 0


def mc_stage1_step(source, outdir, samples, workers):
    import json

    from . import stage1

    summary = json.loads(Path(source).read_text())
    outcomes = {case: stage1.run(summary, samples, 1, outdir, case, workers)
                for case in ("clean", "quartered")}
    text = stage1.report(outcomes)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "report.md").write_text(f"<!-- written by python -m amatchsizer mc-stage1 {source} -->\n" + text)
    print(text, end="")
    return 0 if all(outcome.agrees for outcome in outcomes.values()) else 1


def mc_long_step(sizing, limits, bench, netlist, outdir, samples, workers):
    from . import mclong

    outcomes, text = mclong.study(sizing, limits, bench, netlist, outdir, samples, workers)
    print(text, end="")
    return 0 if all(outcome.agrees for outcome in outcomes) else 1


def schematic_step(source, outdir):
    from . import schematic

    for path in schematic.build(source, outdir):
        print(path)
    return 0


def bench_step(bench, symbols, outdir):
    from . import schematic

    print(schematic.build_bench(bench, symbols, outdir))
    return 0


def dc_start_step(limits, netlist, outdir, workers):
    from . import dcstart

    outcomes = dcstart.run(netlist, limits, dcstart.SUPPLIES, outdir, workers)
    text = dcstart.report(outcomes)
    (outdir / "report.md").write_text(f"<!-- written by python -m amatchsizer dc-start {limits} {netlist} -->\n"
                                      + text)
    print(text, end="")
    return 0 if all(outcome.passed for outcome in outcomes) else 1


def signoff_bench(kind, bench):
    """One run of a command bench in signoff's folder, with signoff's header and cells."""
    import os

    from . import benchrun

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise benchrun.BenchError(f"{kind} runs under signoff, and {', '.join(missing)} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]) / Path(bench).stem
    figures, lines = benchrun.bench_figures(kind.removesuffix("-bench"), bench, header, cells, folder)
    print(benchrun.printed(figures), end="")
    for note in lines + benchrun.notes(figures):
        print(note)
    return 0


def noise_estimate_step(limits, sizing, outdir):
    import json

    from . import benchrun, noise, regulator

    corners = {corner.name: corner for corner in regulator.limits_corners(limits)}
    if "typical" not in corners:
        raise noise.NoiseError(f"{limits} has no corner named typical")
    outcome = noise.estimate(json.loads(Path(sizing).read_text()), benchrun.header(corners["typical"], {}), outdir)
    print(noise.report(outcome), end="")
    return 0


def proof_step(design, sizing, tables, benches, netlist, outdir, workers):
    from . import proof

    outcome = proof.run(design, sizing, tables, benches, netlist, outdir, workers)
    text = proof.report(outcome)
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / "report.rst").write_text(f".. written by python -m amatchsizer proof {design} {sizing} {tables} "
                                       f"{benches} {netlist} {outdir}\n\n" + text)
    print(text, end="")
    if not outcome.passed:
        print("amatchsizer: the proof fails: " + "; ".join(outcome.misses), file=sys.stderr)
    return 0 if outcome.passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="amatchsizer",
        epilog="\n".join(f"{step}: {text}" for step, text in STEPS.items()),
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", choices=list(STEPS))
    parser.add_argument("paths", nargs="+", metavar="PATH",
                        help="design, table or case file, then the folder that the step writes or reads")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs of resistor-mismatch, "
                        "mc-stage1, mc-long, dc-start and proof (default: every CPU that this process may use)")
    parser.add_argument("--samples", type=int, default=300,
                        help="Monte Carlo samples of mc-stage1 and mc-long (default 300)")
    parser.add_argument("--variant", help="variant of the design file that sizing sizes "
                        "(default: the one that the design file names as released)")
    args = parser.parse_args(argv)
    count = PATHS.get(args.step, 2)
    if args.step in AT_LEAST:
        if len(args.paths) < AT_LEAST[args.step]:
            parser.error(f"{args.step} takes at least {AT_LEAST[args.step]} paths, got {len(args.paths)}")
    elif len(args.paths) != count:
        parser.error(f"{args.step} takes {count} path{'s' if count > 1 else ''}, got {len(args.paths)}")
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")
    if args.variant is not None and args.step != "sizing":
        parser.error("--variant is an option of sizing only")

    try:
        if args.step == "resistor-mismatch":
            return resistor_mismatch_step(Path(args.paths[0]), args.workers)
        if args.step in ("released", "variants"):
            return variants_step(args.step, args.paths[0])
        if args.step == "sizing":
            return sizing_step(args.paths[0], Path(args.paths[1]), Path(args.paths[2]), args.variant)
        if args.step == "bench":
            return bench_step(Path(args.paths[0]), Path(args.paths[1]), Path(args.paths[2]))
        if args.step in BENCH_STEPS:
            return signoff_bench(args.step, Path(args.paths[0]))
        if args.step == "proof":
            return proof_step(*(Path(path) for path in args.paths), args.workers)
        if args.step == "mc-long":
            return mc_long_step(*(Path(path) for path in args.paths), args.samples, args.workers)
        if args.step == "noise-estimate":
            return noise_estimate_step(*(Path(path) for path in args.paths))
        if args.step == "dc-start":
            return dc_start_step(Path(args.paths[0]), Path(args.paths[1]), Path(args.paths[2]), args.workers)
        source, outdir = args.paths[0], Path(args.paths[1])
        if args.step == "mc-stage1":
            return mc_stage1_step(source, outdir, args.samples, args.workers)
        if args.step == "schematic":
            return schematic_step(source, outdir)
        if args.step == "tables":
            return tables_step(source, outdir)
        if args.step == "tables-check":
            return tables_check_step(args.paths[:-1], Path(args.paths[-1]))
        return cell_step(args.step, source, outdir)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"amatchsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
