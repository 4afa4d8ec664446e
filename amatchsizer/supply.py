"""Supply rejection of the small-signal model at every load point, and the path from VIN that sets it."""

import math
import time

import numpy as np

from . import loop, stability

FREQUENCIES_HZ = (1e3, 1e4, 1e5, 1e6)
PATH_HZ = 1e5
TABLE_CL_F = 50e-12


class SupplyError(ValueError):
    pass


def _db(h):
    try:
        return float(loop.psrr_db(h))
    except loop.LoopError as error:
        raise SupplyError(str(error)) from None


def dominant(alone):
    """The path whose removal lowers |VOUT/VIN| most, from each path's response alone.

    The whole response is the sum of the paths', and with one path switched off it is
    the whole less that path. Returns the path's name and, for every path, how far its
    removal lowers |VOUT/VIN| in dB (negative where the removal raises it).
    """
    if not alone:
        raise SupplyError("no supply paths to compare")
    values = {}
    for name, h in alone.items():
        if isinstance(h, bool) or not isinstance(h, (int, float, complex, np.number)) \
                or not np.isfinite(h):
            raise SupplyError(f"path {name}: its response must be a finite number, got {h!r}")
        values[name] = complex(h)
    whole = sum(values.values())
    on = _db(whole)
    lowered = {name: _db(whole - h) - on if whole != h else math.inf for name, h in values.items()}
    return max(lowered, key=lambda name: lowered[name]), lowered


# ---------------------------------------------------------------- every load point

def check(reg, corners, loads, cls, freq=FREQUENCIES_HZ):
    """VOUT/VIN at every corner, supply, load and CL: one row each, with every path's
    response alone at PATH_HZ."""
    freq = np.asarray(sorted({*freq, PATH_HZ}), dtype=float)
    at = int(np.flatnonzero(freq == PATH_HZ)[0])
    keys, nets = [], []
    for corner, temp, section in corners:
        for vin in stability.supplies(reg):
            for load in loads:
                devices = reg.point(corner, temp, section, vin, load)["devices"]
                for cl in cls:
                    keys.append((corner, temp, vin, load, cl))
                    nets.append(loop.supply_network(devices, stability.elements(reg, section, temp, cl)))
    found = loop.supply_response(loop.supply_stack(nets), freq)
    rows = []
    for (corner, temp, vin, load, cl), paths in zip(keys, found):
        whole = paths.sum(axis=-1)
        alone = dict(zip(loop.PATHS, paths[at]))
        name, lowered = dominant(alone)
        rows.append({"corner": corner, "temp": temp, "vin": vin, "load_a": load, "cl_f": cl,
                     "freq_hz": freq.tolist(), "psrr_db": [_db(h) for h in whole],
                     "dominant": name,
                     "paths": {path: {"off_db": _db(whole[at] - h), "alone_db": _db(h),
                                      "lowered_db": lowered[path]} for path, h in alone.items()}})
    return rows


def at_path_hz(row):
    return row["psrr_db"][row["freq_hz"].index(PATH_HZ)]


def where(row):
    return f"{row['vin']:g} V {row['load_a'] * 1e3:.4g} mA {row['cl_f'] * 1e12:g} pF"


def summary(rows, seconds):
    """The worst point of each corner at PATH_HZ with its paths, how often each path
    dominates, and every row at TABLE_CL_F."""
    if not rows:
        raise SupplyError("no supply rejection figures")
    corners = {}
    for row in rows:
        key = (row["corner"], row["temp"])
        if key not in corners or at_path_hz(row) < at_path_hz(corners[key]):
            corners[key] = row
    counts = {}
    for row in rows:
        counts[row["dominant"]] = counts.get(row["dominant"], 0) + 1
    return {
        "paths": {name: list(members) for name, members in loop.PATHS.items()},
        "path_hz": PATH_HZ,
        "points": len(rows),
        "seconds": seconds,
        "dominant_counts": counts,
        "worst": list(corners.values()),
        "table": [{key: value for key, value in row.items() if key != "paths"} for row in rows
                  if math.isclose(row["cl_f"], TABLE_CL_F)],
    }


def run(reg, targets, log=print):
    """Every load point of the stability check, timed, with a line per corner on log."""
    started = time.monotonic()
    rows = check(reg, stability.table_corners(reg), targets.loads_a, targets.cl_f)
    found = summary(rows, time.monotonic() - started)
    for row in found["worst"]:
        log(summary_line(row))
    log(f"supply rejection: {found['points']} load points in {found['seconds']:.1f} s")
    return found


# ---------------------------------------------------------------- report

def _hz(freq):
    return f"{freq / 1e6:g} MHz" if freq >= 1e6 else f"{freq / 1e3:g} kHz"


def summary_line(row):
    psrr = ", ".join(f"{_hz(f)} {db:.1f}" for f, db in zip(row["freq_hz"], row["psrr_db"]))
    path = row["paths"][row["dominant"]]
    return (f"supply rejection {row['corner']} {row['temp']:g} C, least at {_hz(PATH_HZ)} ({where(row)}): "
            f"{psrr} dB; dominant path {row['dominant']}, {path['off_db']:.1f} dB without it")


def report(found):
    paths = list(found["paths"])
    freq = found["table"][0]["freq_hz"] if found["table"] else list(FREQUENCIES_HZ)
    lines = ["# Supply rejection", "",
             f"PSRR = -20 log10 |VOUT/VIN| of the small-signal model with VIN as its input, over "
             f"{found['points']} load points (every table corner and temperature, both supplies, zero and the "
             f"log-spaced loads, each CL), computed in {found['seconds']:.1f} s. VIN reaches the circuit by "
             "these paths, each switched off together with every device biased from a line that it "
             "references to VIN:", "",
             "| Path | Elements |", "|---|---|"]
    lines += [f"| {name} | {', '.join(members)} |" for name, members in found["paths"].items()]
    lines += ["", f"The dominant path at {_hz(found['path_hz'])} is the one whose removal lowers |VOUT/VIN| "
              "most, read with every other path on: " + ", ".join(
                  f"{name} at {count} of {found['points']} points"
                  for name, count in sorted(found["dominant_counts"].items())) + ".", "",
              f"## Least PSRR at {_hz(found['path_hz'])} at each corner", "",
              "| Corner | At | " + " | ".join(f"{_hz(f)} (dB)" for f in freq) + " | Dominant path | "
              + " | ".join(f"{name} off (dB)" for name in paths) + " | "
              + " | ".join(f"{name} alone (dB)" for name in paths) + " |",
              "|---|---|" + "---|" * (len(freq) + 1 + 2 * len(paths))]
    for row in found["worst"]:
        lines.append(f"| {row['corner']} {row['temp']:g} C | {where(row)} | "
                     + " | ".join(f"{db:.1f}" for db in row["psrr_db"]) + f" | {row['dominant']} | "
                     + " | ".join(f"{row['paths'][name]['off_db']:.1f}" for name in paths) + " | "
                     + " | ".join(f"{row['paths'][name]['alone_db']:.1f}" for name in paths) + " |")
    lines += ["", f"## PSRR at every load point, {TABLE_CL_F * 1e12:g} pF", "",
              "| Corner | VIN (V) | Load (mA) | " + " | ".join(f"{_hz(f)} (dB)" for f in freq)
              + f" | Dominant path at {_hz(found['path_hz'])} |",
              "|---|---|---|" + "---|" * (len(freq) + 1)]
    for row in found["table"]:
        lines.append(f"| {row['corner']} {row['temp']:g} C | {row['vin']:g} | {row['load_a'] * 1e3:.4g} | "
                     + " | ".join(f"{db:.1f}" for db in row["psrr_db"]) + f" | {row['dominant']} |")
    return "\n".join(lines) + "\n"
