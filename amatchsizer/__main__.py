"""Command line: python -m amatchsizer STEP DESIGN OUTDIR."""

import argparse
import sys
from pathlib import Path

from . import design, layout, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amatchsizer")
    parser.add_argument("step", choices=["layout", "netlist", "check"])
    parser.add_argument("design", help="design file, such as designs/ldo.toml")
    parser.add_argument("outdir", help="folder for what the step writes")
    args = parser.parse_args(argv)

    try:
        targets = design.load(args.design)
        pair = targets["pair"]
        outdir = Path(args.outdir)
        if args.step == "layout":
            print(layout.build(pair, outdir))
        elif args.step == "netlist":
            outdir.mkdir(parents=True, exist_ok=True)
            path = outdir / f"{pair.cell}.spice"
            path.write_text(netlist.pair_subckt(pair, args.design))
            print(path)
        else:
            from .checks import structure
            report = structure.check_array(outdir / f"{pair.cell}.gds", pair)
            print(report.text())
            return 0 if report.passed else 1
    except (ValueError, RuntimeError, OSError) as error:
        print(f"amatchsizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
