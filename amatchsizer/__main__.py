"""Command line: python -m amatchsizer STEP SOURCE OUTDIR."""

import argparse
import sys
from pathlib import Path

STEPS = {
    "layout": "design file -> folder for the GDS",
    "netlist": "design file -> folder for the netlists",
    "check": "design file, folder of the drawn GDS",
    "tables": "table file -> folder for the device tables and their plots",
    "tables-check": "case file, folder of the device tables",
}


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
            path.write_text(netlist.array_subckt(array, source))
            print(path)
    else:
        from .checks import structure
        reports = [structure.check_array(outdir / f"{array.cell}.gds", array) for array in arrays]
        print("\n".join(report.text() for report in reports))
        return 0 if all(report.passed for report in reports) else 1
    return 0


def tables_step(source, outdir):
    from . import plots, tables

    spec = tables.load_spec(source)
    for path in tables.build(spec, outdir):
        print(path)
    for path in plots.write(outdir, spec.lengths):
        print(path)
    return 0


def tables_check_step(source, outdir):
    from . import devicecheck
    from .lookup import Tables

    cases = devicecheck.load_cases(source)
    results = devicecheck.run(cases, Tables(outdir), outdir / "check")
    print(devicecheck.report(results))
    return 0 if all(r.passed for r in results) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="amatchsizer",
        epilog="\n".join(f"{step}: {text}" for step, text in STEPS.items()),
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("step", choices=list(STEPS))
    parser.add_argument("source", help="design, table or case file")
    parser.add_argument("outdir", help="folder that the step writes or reads")
    args = parser.parse_args(argv)
    outdir = Path(args.outdir)

    try:
        if args.step == "tables":
            return tables_step(args.source, outdir)
        if args.step == "tables-check":
            return tables_check_step(args.source, outdir)
        return cell_step(args.step, args.source, outdir)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"amatchsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
