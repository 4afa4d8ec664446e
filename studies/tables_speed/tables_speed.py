"""Wall time of the device tables: one ngspice run per device, corner and temperature,
against one run per (L, VDS, VSB) point, on the tt corner at 27 C."""

import dataclasses
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from amatchsizer import spice, tables  # noqa: E402

CORNER = "tt"
TEMP = 27.0


def one_point_spec(spec, device, length, vds, vsb):
    return dataclasses.replace(spec, lengths={device: (length,)}, vds=(vds,), vsb=(vsb,))


def main():
    spec = tables.load_spec(ROOT / "designs" / "tables.toml")
    workers = len(os.sched_getaffinity(0))
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)

        started = time.perf_counter()
        tables.build(spec, scratch / "whole")
        whole = time.perf_counter() - started

        # both ways on one worker, so that the ratio does not hang on the core count
        started = time.perf_counter()
        for device in spec.lengths:
            tables.run_one(spec, device, CORNER, TEMP, scratch / "batched")
        batched = time.perf_counter() - started

        started = time.perf_counter()
        points = 0
        for device, lengths in spec.lengths.items():
            for length in lengths:
                for vds in spec.vds:
                    for vsb in spec.vsb:
                        small = one_point_spec(spec, device, length, vds, vsb)
                        name = f"{device}_{length:g}_{vds:g}_{vsb:g}"
                        raw = spice.run(tables.deck(small, device, CORNER, TEMP),
                                        scratch / "points" / name, name)
                        tables.read_run(raw, small, device, name)
                        points += 1
        single = time.perf_counter() - started

    runs = len(spec.runs())
    print(f"whole tables, {runs} runs on {workers} workers: {whole:.1f} s")
    print(f"{CORNER} at {TEMP:g} C, both devices, one worker:")
    print(f"  one run per device, every point at once: {batched:.2f} s")
    print(f"  one run per (L, VDS, VSB) point, {points} runs: {single:.2f} s")
    print(f"  ratio: {single / batched:.1f}")


if __name__ == "__main__":
    main()
