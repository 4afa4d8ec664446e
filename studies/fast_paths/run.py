"""One regulator netlist through the transient, loop and start-up benches at every corner and crossing."""

import argparse
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from amatchsizer import benchrun, regulator  # noqa: E402

LIMITS = ROOT / "signoff" / "ldo.limits.toml"
PORTS = "VIN VOUT VSENSE VREF VSS N2 PG"

CROSSINGS = (
    regulator.Corner("ss_bcs_hot", "ss", 120.0, 3.3, "bcs", "bcs"),
    regulator.Corner("ff_wcs_hot", "ff", 120.0, 3.3, "wcs", "wcs"),
    regulator.Corner("ss_bcs_cold", "ss", -40.0, 3.3, "bcs", "bcs"),
    regulator.Corner("ff_wcs_cold", "ff", -40.0, 3.3, "wcs", "wcs"),
)
HOT_C = 120.0

SUPPLIES = (1.8, 3.3)
CAPS = (10e-12, 50e-12, 100e-12)
# each group runs the bench deck of its own name
GROUPS = ("loop", "loadstep", "linestep", "startup", "startdip", "dc")

# the figures in each group's table, and which way each one is worse
WORSE = {
    "loop": {"pm_deg": "low", "pm_n2_deg": "low"},
    "loadstep": {"undershoot_mv": "high", "overshoot_mv": "high", "settle_mv": "high",
                 "ring_rise_mv": "high", "ring_fall_mv": "high"},
    "linestep": {"vout_peak": "high", "vout_min": "low", "deviation_rise_mv": "high",
                 "deviation_fall_mv": "high", "settle_rise_mv": "high", "settle_fall_mv": "high",
                 "ring_rise_mv": "high", "ring_fall_mv": "high"},
    "startup": {"vout_peak": "high", "vout_end": "off", "pass_off_margin_mv": "low"},
    "startdip": {"vout_peak": "high", "vout_end": "off", "pass_off_margin_mv": "low"},
    "dc": {"iq_ua": "high", "vout": "off"},
}
# a crossover is shown at its own probe's least margin, not on its own
CROSSOVERS = {"pm_deg": "crossover_hz", "pm_n2_deg": "crossover_n2_hz"}
# vout_end and vout are worse the further they lie from the nominal output
VOUT_NOMINAL = 1.2
# The pass-off margin counts at zero load only, as in sign-off. At 10 mA the ideal load source
# pulls VOUT to about -1.1 V while VIN is low, and Cc drags the pass gate down with it.
ZERO_LOAD_ONLY = {"pass_off_margin_mv"}

DC_FIGURES = ("iq_ua", "vout")


@dataclass(frozen=True)
class Point:
    group: str
    corner: regulator.Corner
    vdd: float | None = None
    iload: float | None = None
    cload: float | None = None
    held: tuple = ()

    @property
    def table(self):
        return f"{self.group}, held" if self.held else self.group

    def label(self):
        words = []
        if self.vdd is not None:
            words.append(f"{self.vdd:g}V")
        if self.iload is not None and self.group in ("loop", "linestep", "startdip"):
            words.append(f"{self.iload * 1e3:g}mA")
        if self.cload is not None and self.group in ("loop", "loadstep", "linestep", "startup"):
            words.append(f"{self.cload * 1e12:g}p")
        return " ".join(words)

    def folder(self, outdir):
        words = [f"{value * scale:g}{unit}" for value, scale, unit in
                 ((self.vdd, 1, "V"), (self.iload, 1e3, "mA"), (self.cload, 1e12, "p")) if value is not None]
        name = "_".join(words) + ("_held" if self.held else "")
        return Path(outdir) / self.group / self.corner.name / name

    def params(self):
        return {key: value for key, value in (("iload", self.iload), ("cload", self.cload)) if value is not None}

    def header(self):
        corner = self.corner if self.vdd is None else self.corner._replace(vdd=self.vdd)
        return benchrun.header(corner, self.params())


@dataclass(frozen=True)
class Outcome:
    point: Point
    figures: dict
    error: str
    runs: int
    seconds: float


def corners():
    return [*regulator.limits_corners(LIMITS), *CROSSINGS]


def points(selected, groups, held):
    found = []
    for corner in selected:
        if "loop" in groups:
            found += [Point("loop", corner, vdd, iload, cload) for vdd in SUPPLIES
                      for iload in (0.0, 1e-4, 1e-2) for cload in (10e-12, 100e-12)]
        if "loadstep" in groups:
            found += [Point("loadstep", corner, vdd, None, cload) for vdd in SUPPLIES for cload in CAPS]
        if "linestep" in groups:
            found += [Point("linestep", corner, None, iload, cload) for iload in (1e-4, 1e-2) for cload in CAPS]
        if "startup" in groups:
            found += [Point("startup", corner, vdd, 0.0, cload) for vdd in SUPPLIES for cload in CAPS]
            if held:
                found += [Point("startup", corner, vdd, 0.0, 100e-12, held) for vdd in SUPPLIES]
        if "startdip" in groups and corner.temp == HOT_C:
            found += [Point("startdip", corner, vdd, iload, 100e-12) for vdd in SUPPLIES for iload in (0.0, 1e-2)]
        if "dc" in groups:
            found += [Point("dc", corner, vdd, 0.0) for vdd in SUPPLIES]
    return found


# ---------------------------------------------------------------- one point

def echoed(log, names):
    """The values that a plain deck echoes as name = value, each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(lines) != 1:
            raise benchrun.BenchError(f"the deck echoed {name} {len(lines)} times, expected once")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise benchrun.BenchError(f"the deck echoed {name} = {lines[0]!r}, not a number") from None
    return found


def held_start(point, bench, cells, folder):
    """The start-up bench with every held node's .ic at its voltage at the end of a supply
    sweep at the same corner and supply."""
    circuit, control = benchrun.bench_parts(bench.read_text())
    header = point.header()
    benchrun.ngspice(benchrun.sweep_deck(header, cells, circuit, point.vdd), folder, "sweep")
    nodes = folder / "sweep_nodes.txt"
    if not nodes.is_file():
        raise benchrun.BenchError(f"{folder}: the supply sweep wrote no node file")
    _, swept = benchrun.node_sets(nodes.read_text())
    missing = [node for node in point.held if node.lower() not in swept]
    if missing:
        raise benchrun.BenchError(f"the supply sweep has no node {', '.join(missing)}")
    lines = "\n".join(f".ic v({node})={swept[node.lower()]:.9g}" for node in point.held)
    benchrun.ngspice(benchrun.bench_deck(header, cells, circuit, control, lines), folder, "bench")
    return benchrun.Run(folder, point.vdd, {})


def figures_of(point, benches, cells, outdir):
    bench = Path(benches) / f"{point.group}.spice"
    text = bench.read_text()
    folder = point.folder(outdir)
    header = point.header()
    if point.group in ("startup", "startdip") and point.held:
        return benchrun.start_figures(held_start(point, bench, cells, folder),
                                      *benchrun.start_events(text, point.vdd))
    if point.group in ("loop", "loadstep", "linestep", "startup", "startdip"):
        kind = "startup" if point.group == "startdip" else point.group
        return benchrun.bench_figures(kind, bench, header, cells, folder)[0]
    result = benchrun.run(bench, header, cells, folder, sweep=False)
    return echoed((result.folder / "bench.log").read_text(), DC_FIGURES)


def first_error(folder):
    """ngspice's first error line in the last log of a folder, if it has one."""
    logs = sorted(Path(folder).glob("*.log"), key=lambda path: path.stat().st_mtime)
    if not logs:
        return ""
    found = re.search(r"^\s*error\b.*$", logs[-1].read_text(), re.IGNORECASE | re.MULTILINE)
    return f" ({found[0].strip()})" if found else ""


def measure(point, benches, cells, outdir):
    started = time.monotonic()
    figures, error = {}, ""
    try:
        figures = figures_of(point, benches, cells, outdir)
        wrong = [name for name, value in figures.items() if not math.isfinite(value)]
        if wrong:
            raise benchrun.BenchError(f"{', '.join(wrong)} is not a finite number")
        missing = [name for name in WORSE[point.group] if name not in figures]
        if missing:
            raise benchrun.BenchError(f"the bench gave no {', '.join(missing)}")
    # Any failure of one point, a programming error included, is kept as that point's
    # failure, so that one bad point does not throw away a run of half an hour.
    except Exception as error_found:
        figures, error = {}, f"{type(error_found).__name__}: {error_found}{first_error(point.folder(outdir))}"
    runs = len(list(point.folder(outdir).glob("*.sp")))
    return Outcome(point, figures, error, runs, time.monotonic() - started)


# ---------------------------------------------------------------- outputs

def number(name, value):
    if name.endswith("_hz"):
        return f"{value / 1e6:#.3g} MHz"
    if name in ("vout_peak", "vout_min", "vout_end", "vout"):
        return f"{value:.3f}"
    return f"{value:.1f}"


def badness(name, value):
    way = WORSE_BY_NAME[name]
    if way == "high":
        return value
    if way == "low":
        return -value
    return abs(value - VOUT_NOMINAL)


WORSE_BY_NAME = {name: way for table in WORSE.values() for name, way in table.items()}


def worst(outcomes, name, where):
    """The cell of one figure over outcomes: fail if any of them failed, else the worst value
    and where it lies."""
    if name in ZERO_LOAD_ONLY:
        outcomes = [o for o in outcomes if o.point.iload == 0]
        if not outcomes:
            return "no 0 mA point"
    failed = [o for o in outcomes if o.error]
    if failed:
        return f"fail ({where(failed[0])})"
    chosen = max(outcomes, key=lambda o: badness(name, o.figures[name]))
    cell = f"{number(name, chosen.figures[name])} ({where(chosen)})"
    if name in CROSSOVERS:
        crossover = CROSSOVERS[name]
        cell += f" at {number(crossover, chosen.figures[crossover])}"
    return cell


def tables(outcomes):
    lines = []
    names = sorted(dict.fromkeys(o.point.table for o in outcomes),
                   key=lambda name: (GROUPS.index(name.split(",")[0]), name))
    for table in names:
        rows = [o for o in outcomes if o.point.table == table]
        group = rows[0].point.group
        figures = list(WORSE[group])
        title = table if not rows[0].point.held else f"{group}, held at the sweep's bias: {' '.join(rows[0].point.held)}"
        heads = [f"{name} at 0 mA" if name in ZERO_LOAD_ONLY and group == "startdip" else name for name in figures]
        lines += [f"## {title}", "", "| Corner | " + " | ".join(heads) + " |", "|---" * (len(figures) + 1) + "|"]
        corner_names = list(dict.fromkeys(o.point.corner.name for o in rows))
        for corner in corner_names:
            own = [o for o in rows if o.point.corner.name == corner]
            cells = [worst(own, name, lambda o: o.point.label()) for name in figures]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        cells = [worst(rows, name, lambda o: f"{o.point.corner.name} {o.point.label()}") for name in figures]
        lines += ["| worst | " + " | ".join(cells) + " |", ""]
        failed = [o for o in rows if o.error]
        for o in failed:
            lines.append(f"- fail at {o.point.corner.name} {o.point.label()}: {o.error}")
        if failed:
            lines.append("")
    return "\n".join(lines)


def write_csv(path, outcomes):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["group", "corner", "vdd", "iload", "cload", "held", "figure", "value", "message"])
        for o in outcomes:
            p = o.point
            where = [p.group, p.corner.name] + ["" if v is None else f"{v:g}" for v in (p.vdd, p.iload, p.cload)]
            where.append(" ".join(p.held))
            if o.error:
                out.writerows([*where, name, "fail", o.error] for name in WORSE[p.group])
            else:
                out.writerows([*where, name, f"{value:.6g}", ""] for name, value in o.figures.items())


# ---------------------------------------------------------------- inputs

def check_netlist(path):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+ldo\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise SystemExit(f"run.py: {path} has no .subckt ldo")
    if match[1].upper().split() != PORTS.split():
        raise SystemExit(f"run.py: {path}: .subckt ldo has ports {match[1].strip()!r}, expected {PORTS!r}")


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("benches", type=Path)
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", help="corner names, comma-separated (default: all nine)")
    parser.add_argument("--hold", action="append", default=[], metavar="NODE",
                        help="start the start-up bench with NODE at its swept bias as well (repeatable)")
    parser.add_argument("--only", action="append", choices=GROUPS, metavar="GROUP",
                        help=f"run only these groups (repeatable; {', '.join(GROUPS)})")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if not args.netlist.is_file():
        parser.error(f"no netlist {args.netlist}")
    if not args.benches.is_dir():
        parser.error(f"no bench folder {args.benches}")
    if args.outdir.exists() and any(args.outdir.iterdir()):
        parser.error(f"{args.outdir} is not empty, and a run never reads another run's files")
    for node in args.hold:
        if not re.fullmatch(r"[A-Za-z0-9_.#]+", node):
            parser.error(f"--hold {node!r} is not a node name")
    args.groups = tuple(dict.fromkeys(args.only)) if args.only else GROUPS
    if args.hold and "startup" not in args.groups:
        parser.error("--hold holds nodes in the startup group, which --only leaves out")
    known = {corner.name: corner for corner in corners()}
    if args.corners is None:
        args.selected = list(known.values())
    else:
        names = [name.strip() for name in args.corners.split(",")]
        unknown = [name for name in names if name not in known]
        if unknown or not all(names):
            parser.error(f"unknown corner {', '.join(unknown) or repr(args.corners)}; known: {', '.join(known)}")
        args.selected = [known[name] for name in dict.fromkeys(names)]
    for group in args.groups:
        if not (args.benches / f"{group}.spice").is_file():
            parser.error(f"{args.benches} has no {group}.spice")
    return args


def main(argv=None):
    args = arguments(argv)
    check_netlist(args.netlist)
    started = time.monotonic()
    todo = points(args.selected, args.groups, tuple(args.hold))
    if not todo:
        raise SystemExit("run.py: no point to run at these corners and groups")
    args.outdir.mkdir(parents=True, exist_ok=True)
    cells, benches = args.netlist.resolve(), args.benches.resolve()

    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        futures = [pool.submit(measure, point, benches, cells, args.outdir.resolve()) for point in todo]
        outcomes = []
        for future in futures:
            outcome = future.result()
            outcomes.append(outcome)
            state = f"fail: {outcome.error}" if outcome.error else "ok"
            print(f"{outcome.point.group} {outcome.point.corner.name} {outcome.point.label()}"
                  f"{' held' if outcome.point.held else ''}: {outcome.seconds:.0f} s, {state}", flush=True)

    command = " ".join(["python", "studies/fast_paths/run.py", *(argv if argv is not None else sys.argv[1:])])
    table = f"<!-- written by {command} -->\n\n" + tables(outcomes)
    if "startdip" in args.groups and not any(o.point.group == "startdip" for o in outcomes):
        table += f"No startdip point, because none of these corners is at {HOT_C:g} C.\n"
    (args.outdir / "table.md").write_text(table)
    write_csv(args.outdir / "figures.csv", outcomes)
    print()
    print(table)

    elapsed = time.monotonic() - started
    print("| Group | Points | ngspice runs | Run time (core-minutes) |")
    print("|---|---|---|---|")
    for group in args.groups:
        own = [o for o in outcomes if o.point.group == group]
        if own:
            print(f"| {group} | {len(own)} | {sum(o.runs for o in own)} | {sum(o.seconds for o in own) / 60:.1f} |")
    failed = [o for o in outcomes if o.error]
    print(f"\n{len(outcomes)} points, {sum(o.runs for o in outcomes)} ngspice runs, {len(failed)} failed, "
          f"{elapsed / 60:.1f} min on {args.workers} workers")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
