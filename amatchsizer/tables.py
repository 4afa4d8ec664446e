"""gm/ID tables of the kit's hv MOS devices from batch ngspice DC sweeps."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .files import read_toml
from .kit import KIT, check_kit, device_info

CORNER_LIBRARY = "cornerMOShv.lib"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# quantities stored per unit of drawn width where the name ends in _w
QUANTITIES = ("id_w", "gm_id", "gm_gds", "ft", "ft_cgg", "cgg_w", "cgs_w", "cgd_w", "vth", "vdsat")
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class TableSpec:
    kit: str
    w_um: float
    ng: int
    corners: tuple
    temps: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    lengths: dict

    def runs(self):
        return [(device, corner, temp)
                for device in self.lengths
                for corner in self.corners
                for temp in self.temps]


def _numbers(data, key, where, minimum=None):
    values = data.get(key)
    if (not isinstance(values, list) or not values
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)):
        raise TableError(f"{where}: {key} must be a list of numbers, got {values!r}")
    values = tuple(float(v) for v in values)
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{where}: {key} must rise strictly, got {list(values)}")
    if minimum is not None and values[0] < minimum:
        raise TableError(f"{where}: {key} starts at {values[0]}, under {minimum}")
    return values


def _number(data, key, where):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise TableError(f"{where}: {key} must be a positive number, got {value!r}")
    return float(value)


def load_spec(path):
    data = read_toml(path, TableError, "table file")
    where = str(path)
    check_kit(data.get("kit"))

    ng = data.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise TableError(f"{where}: ng must be a positive whole number, got {ng!r}")
    w_um = _number(data, "w_um", where)
    if not 0.3 <= w_um / ng <= 10:
        raise TableError(f"{where}: finger width {w_um / ng:g} um lies outside the models' 0.3 to 10 um")

    corners = data.get("corners")
    if not isinstance(corners, list) or not corners or not set(corners) <= set(CORNERS):
        raise TableError(f"{where}: corners must be taken from {', '.join(CORNERS)}, got {corners!r}")
    temps = _numbers(data, "temps", where)

    step = _number(data, "vgs_step", where)
    top = _number(data, "vgs_max", where)
    count = round(top / step)
    if abs(count * step - top) > 1e-9:
        raise TableError(f"{where}: vgs_max {top} is not a whole number of {step} V steps")
    vgs = tuple(round(k * step, 9) for k in range(count + 1))

    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise TableError(f"{where}: no [devices] tables")
    lengths = {}
    for name, table in devices.items():
        info = device_info(name)
        lengths[name] = _numbers(table, "l_um", f"{where} [devices.{name}]", info.l_min_um)

    return TableSpec(
        kit=data["kit"], w_um=w_um, ng=ng, corners=tuple(corners), temps=temps, vgs=vgs,
        vds=_numbers(data, "vds", where, 0.0), vsb=_numbers(data, "vsb", where, 0.0),
        lengths=lengths,
    )


# ---------------------------------------------------------------- decks

def instance(i, j, k):
    return f"xl{i}d{j}b{k}"


def op_vector(name, device, var):
    return f"@n.{name}.n{device}[{var}]"


def deck(spec, device, corner, temp):
    """One device at one corner and temperature, every L, VDS and VSB at once.

    Sources sit at ground. A PMOS gets negative gate and drain voltages and a positive
    bulk, so the one sweep from 0 to vgs_max serves both polarities.
    """
    polarity = device_info(device).polarity
    library = spice.models_dir() / CORNER_LIBRARY
    lines = [
        f"* {device} {corner} {temp:g} C: written by amatchsizer.tables",
        f".lib {library} mos_{corner}",
        f".temp {temp:g}",
        ".options itl1=500 itl2=200",
        "",
        "vg 0 g 0" if polarity == "p" else "vg g 0 0",
    ]
    for j, vds in enumerate(spec.vds):
        lines.append(f"vd{j} 0 d{j} {vds:g}" if polarity == "p" else f"vd{j} d{j} 0 {vds:g}")
    for k, vsb in enumerate(spec.vsb):
        lines.append(f"vb{k} b{k} 0 {vsb:g}" if polarity == "p" else f"vb{k} 0 b{k} {vsb:g}")
    lines.append("")

    saves = []
    for i, length in enumerate(spec.lengths[device]):
        for j in range(len(spec.vds)):
            for k in range(len(spec.vsb)):
                name = instance(i, j, k)
                lines.append(f"{name} d{j} g 0 b{k} {device} w={spec.w_um:g}u l={length:g}u ng={spec.ng}")
                saves.extend(op_vector(name, device, var) for var in OPERATING_POINT)
    lines.append("")
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    step = spec.vgs[1] - spec.vgs[0]
    lines += [f".dc vg 0 {spec.vgs[-1]:g} {step:g}", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- one run

def read_run(raw, spec, device, where):
    """Arrays of shape (L, VDS, VSB, VGS) for every stored quantity, checked whole."""
    sweep = np.abs(np.real(raw["v(v-sweep)"]))
    expected = np.array(spec.vgs)
    if sweep.shape != expected.shape or not np.allclose(sweep, expected, atol=1e-6):
        raise TableError(f"{where}: the sweep has {sweep.size} points, expected "
                         f"{expected.size} from 0 to {expected[-1]:g} V")

    shape = (len(spec.lengths[device]), len(spec.vds), len(spec.vsb), len(spec.vgs))
    op = {var: np.empty(shape) for var in OPERATING_POINT}
    for i in range(shape[0]):
        for j in range(shape[1]):
            for k in range(shape[2]):
                name = instance(i, j, k)
                for var in OPERATING_POINT:
                    wave = np.real(raw[op_vector(name, device, var)])
                    if wave.shape != expected.shape:
                        raise TableError(f"{where}: {name} {var} has {wave.size} points")
                    op[var][i, j, k] = wave
    for var, values in op.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{where}: {var} is not finite everywhere")

    # PSP's operating-point cgg leaves out every overlap capacitance. Its cgbol reads
    # zero in this build, so the gate-bulk overlap comes from the per-finger parameter
    # lp_cgbov (NMOS 0.13 fF a 5 um finger at L = 0.45 um, 0.4 fF at 1.5 um; PMOS zero).
    width = spec.w_um
    current = np.abs(op["ids"])
    cgg = op["cgg"] + op["cgsol"] + op["cgdol"] + spec.ng * op["lp_cgbov"]
    cgs = op["cgs"] + op["cgsol"]
    cgd = op["cgd"] + op["cgdol"]
    cdg = op["cdg"] + op["cgdol"]
    # gm may go negative near VGS = 0, where gate-induced drain leakage falls as the
    # gate opens; the lookup keeps to the branch where ID rises with VGS
    for label, values in (("Cgg", cgg), ("Cgs", cgs), ("Cgd", cgd), ("gds", op["gds"]),
                          ("ID", current)):
        if np.any(values <= 0):
            raise TableError(f"{where}: {label} is not positive everywhere")
    if np.any(np.abs(cdg) >= cgg):
        raise TableError(f"{where}: Cdg is not smaller than Cgg everywhere")

    return {
        "id_w": current / width,
        "gm_id": op["gm"] / current,
        "gm_gds": op["gm"] / op["gds"],
        # unity current gain with the drain at AC ground, where the drain also takes
        # j w Cdg vg; gm/(2 pi Cgg) is kept apart as ft_cgg
        "ft": op["gm"] / (2 * math.pi * np.sqrt(cgg ** 2 - cdg ** 2)),
        "ft_cgg": op["gm"] / (2 * math.pi * cgg),
        "cgg_w": cgg / width,
        "cgs_w": cgs / width,
        "cgd_w": cgd / width,
        "vth": np.abs(op["vth"]),
        "vdsat": np.abs(op["vdss"]),
    }


def run_one(spec, device, corner, temp, folder, executable=None):
    name = f"{device}_{corner}_{temp:g}"
    where = f"{folder}/{name}"
    raw = spice.run(deck(spec, device, corner, temp), Path(folder) / name, name, executable)
    result = read_run(raw, spec, device, where)
    # each raw file is about 9 MB, and the table holds all that is read from it
    raw.path.unlink()
    return result


# ---------------------------------------------------------------- whole build

def table_path(folder, device):
    return Path(folder) / f"{device}.npz"


def build(spec, outdir, workers=None, executable=None):
    """Run every device, corner and temperature and write one file per device.

    Nothing is written unless every run succeeded, so a failed or short run can
    never leave a table behind.
    """
    outdir = Path(outdir)
    workers = workers or len(os.sched_getaffinity(0))
    runs = spec.runs()
    for device in spec.lengths:
        table_path(outdir, device).unlink(missing_ok=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, spec, device, corner, temp, outdir / "runs", executable)
                   for device, corner, temp in runs]
        results = [future.result() for future in futures]

    written = []
    for device in spec.lengths:
        arrays = {q: np.empty((len(spec.corners), len(spec.temps), len(spec.lengths[device]),
                               len(spec.vds), len(spec.vsb), len(spec.vgs))) for q in QUANTITIES}
        for (name, corner, temp), result in zip(runs, results):
            if name != device:
                continue
            c, t = spec.corners.index(corner), spec.temps.index(temp)
            for q in QUANTITIES:
                arrays[q][c, t] = result[q]
        path = table_path(outdir, device)
        np.savez(
            path,
            kit=np.array(spec.kit), device=np.array(device),
            w_um=np.array(spec.w_um), ng=np.array(spec.ng),
            corners=np.array(spec.corners), temps=np.array(spec.temps),
            l_um=np.array(spec.lengths[device]), vds=np.array(spec.vds),
            vsb=np.array(spec.vsb), vgs=np.array(spec.vgs),
            **arrays,
        )
        written.append(path)
    return written
