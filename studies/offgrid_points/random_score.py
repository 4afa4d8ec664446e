"""Score of the device tables on a random draw of off-grid bias points.

Draws points with a fixed seed over both devices, every corner and temperature, L from
the device's least to 10 um, VDS from 0.1 to 3.3 V, VSB from 0.05 to 1.1 V and gm/ID
from 5 to 0.85 of the point's own peak, finds each point's VGS by a direct sweep, and
holds the tables to direct runs with the off-grid limits of make tables-check. The draw
is a score for choosing axes and interpolation, not a gate.

Run from the project's root with the project's Python, after make tables:
    python studies/offgrid_points/random_score.py [--count N] [--seed S] [--tables FOLDER]
"""

import argparse
import json
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from amatchsizer import devicecheck  # noqa: E402
from amatchsizer.lookup import Tables  # noqa: E402
from amatchsizer.tables import TableError  # noqa: E402
from choose_points import NG, NMOS, PMOS, W_UM, choose  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 120)
LEAST_L = {NMOS: 0.45, PMOS: 0.4}


def draw(count, seed):
    """Random biases; a gm/ID target is a fraction of the way from 5 to 0.85 of the peak."""
    generator = np.random.default_rng(seed)
    drawn = []
    for number in range(count):
        device = (NMOS, PMOS)[number % 2]
        l_um = float(np.exp(generator.uniform(np.log(LEAST_L[device]), np.log(10.0))))
        drawn.append((f"r{number:03d}", device, str(generator.choice(CORNERS)), int(generator.choice(TEMPS)),
                      round(l_um, 3), round(float(generator.uniform(0.1, 3.3)), 3),
                      round(float(generator.uniform(0.05, 1.1)), 3), float(generator.uniform(0, 1))))
    return drawn


def measure(entry, folder):
    """VGS at the drawn gm/ID, then the direct figures at that bias."""
    name, device, corner, temp, l_um, vds, vsb, fraction = entry
    probe = choose((name, device, corner, temp, l_um, vds, vsb, "0.85 peak"), folder)
    peak = probe[-1]
    goal = 5.0 + fraction * (0.85 * peak - 5.0)
    try:
        chosen = choose((name, device, corner, temp, l_um, vds, vsb, goal), folder)
    except SystemExit:
        return None
    point = devicecheck.BiasPoint(name=name, device=device, corner=corner, temp=float(temp), l_um=l_um,
                                  vgs=chosen[5], vds=vds, vsb=vsb,
                                  figures=("id_w", "gm_id", "gm_gds", "cgg_w"), limits="off_grid")
    try:
        figures = devicecheck.direct(point, W_UM, NG, folder)
    except (devicecheck.CheckError, ValueError):
        return None
    return {"point": point.__dict__ | {"figures": list(point.figures)}, "goal": goal, "direct": figures}


def direct_runs(count, seed, cache):
    if cache.is_file():
        stored = json.loads(cache.read_text())
        if stored["count"] == count and stored["seed"] == seed:
            return stored["points"]
    workers = len(os.sched_getaffinity(0))
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda entry: measure(entry, Path(scratch)), draw(count, seed)))
    points = [entry for entry in found if entry is not None]
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"count": count, "seed": seed, "points": points}))
    return points


def score(points, tables):
    """Worst error and count past the limit of each figure; a lookup that fails counts apart."""
    worst, past, refused = {}, {}, []
    for entry in points:
        point = devicecheck.BiasPoint(**{**entry["point"], "figures": tuple(entry["point"]["figures"])})
        try:
            row = tables.point(point.device, point.corner, point.temp, point.l_um, point.vds, point.vsb,
                               vgs=point.vgs)
        except TableError as error:
            refused.append(f"{point.name}: {error}")
            continue
        for result in devicecheck.compare(point, row, entry["direct"]):
            worst[result.figure] = max(worst.get(result.figure, 0.0), result.error)
            past[result.figure] = past.get(result.figure, 0) + (not result.agrees)
    return worst, past, refused


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()

    points = direct_runs(args.count, args.seed, ROOT / "build" / "offgrid_score" / "direct.json")
    worst, past, refused = score(points, Tables(args.tables))
    print(f"{len(points)} points of {args.count} drawn (seed {args.seed}); tables {args.tables}")
    print(f"{'figure':<8} {'worst':>8} {'past limit':>11}")
    for figure in ("id_w", "gm_id", "gm_gds", "cgg_w"):
        print(f"{figure:<8} {100 * worst.get(figure, 0.0):>7.2f}% {past.get(figure, 0):>11}")
    print(f"lookups refused: {len(refused)}")
    for line in refused:
        print("  " + line)


if __name__ == "__main__":
    main()
