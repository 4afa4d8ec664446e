"""Every candidate of a widened stability search on the sizing's screening set.

Run from the project's root after make sizing:
    python studies/stability_search/scan.py [WORKERS]

It sizes the regulator around build/base/ldo/sizing.json's first stage for every
combination of the lists below, places Cm and Ct, and prints, for each, the
least phase margin at both probes on the screening set, the load-step estimate of
both edges (the largest over slow_hot 1.8 V and fast_hot 3.3 V, CL 10, 50 and
100 pF), the quiescent current and the MIM area. The pass device is held at the
width given, so that candidates compare at the same C2. Nothing is random.
"""

import itertools
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from amatchsizer import regulator, stability
from amatchsizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "ldo.toml"
LISTS = {
    "input_ratio": (1.0, 1.5, 2.0),
    "mirror_ratio": (1.0, 2.0),
    "common_gate_ratio": (0.5, 1.0, 1.5),
    "feed_forward_units": (10, 15, 20, 25),
    "cc_pf": (3.0, 4.5, 6.0),
}
PASS_W_UM = 1200.0


def one(op):
    ir, k, cr, units = op
    tables = Tables(ROOT / "build" / "tables")
    summary = json.loads((ROOT / "build" / "base" / "ldo" / "sizing.json").read_text())
    first = {key: value for key, value in summary.items() if key != "regulator"}
    plan = regulator.load(DESIGN)
    targets = stability.load_targets(DESIGN, plan)
    passives = regulator.passives()
    choice = regulator.Choice(ir, k, cr, units, 1e-12, 1e-12, 1e-12)
    reg = regulator.Regulator(plan, first, tables, passives, choice, PASS_W_UM)
    ct, cm = stability.place(reg, targets, stability.table_corners(reg))
    rows = []
    for cc in LISTS["cc_pf"]:
        trial = reg.with_capacitors(replace(choice, cm_f=cm, ct_f=ct, cc_f=cc * 1e-12))
        figures = stability.evaluate(trial, targets, stability.limits_extremes(trial), stability.SCREEN_LOADS_A,
                                     (min(targets.cl_f), max(targets.cl_f)),
                                     stability.loop.frequencies(per_decade=24), False)
        rows.append((ir, k, cr, units, cc, cm, ct, figures))
    return rows


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 1
    ops = list(itertools.product(LISTS["input_ratio"], LISTS["mirror_ratio"], LISTS["common_gate_ratio"],
                                 LISTS["feed_forward_units"]))
    print(f"<!-- written by python studies/stability_search/scan.py {workers} -->")
    print("| M10 (IB) | M13/M11 | M14 (IB) | M21 units | Cc (pF) | Cm (pF) | Ct (pF) | PM A (deg) | PM B (deg) "
          "| undershoot (mV) | overshoot (mV) | IQ (uA) | MIM (um2) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    with ProcessPoolExecutor(workers) as pool:
        for rows in pool.map(one, ops):
            for ir, k, cr, units, cc, cm, ct, f in rows:
                print(f"| {ir:g} | {k:g} | {cr:g} | {units} | {cc:g} | {cm * 1e12:.2f} | {ct * 1e12:.2f} | "
                      f"{f['phase_margin_a'][0]:.1f} | {f['phase_margin_b'][0]:.1f} | {f['dip'][0] * 1e3:.0f} | "
                      f"{f['overshoot'][0] * 1e3:.0f} | {f['iq'][0] * 1e6:.1f} | {f['mim_area'][0]:.0f} |",
                      flush=True)


if __name__ == "__main__":
    main()
