"""Writes tests/cases/table_points_off_grid.toml: the VGS of each off-grid check point,
found by a direct ngspice sweep at the point's own bias, never from the device tables.

Run from the project's root with the project's Python:
    python studies/offgrid_points/choose_points.py
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from amatchsizer import spice  # noqa: E402
from amatchsizer.tables import CORNER_LIBRARY  # noqa: E402

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
OUTPUT = ROOT / "tests" / "cases" / "table_points_off_grid.toml"
RAIL = 3.3
STEP = 0.001

# the tables' reference device
W_UM, NG = 10.0, 2

# name, device, corner, temp, L, VDS, VSB, target: a gm/ID, or a fraction of the peak as "peak"
POINTS = [
    ("n_core_tt", NMOS, "tt", 27, 10.0, 0.83, 0.075, 16.0),
    ("n_core_ss_cold", NMOS, "ss", -40, 10.0, 0.71, 0.07, "0.85 peak"),
    ("n_core_ff_hot", NMOS, "ff", 120, 10.0, 0.95, 0.08, 10.0),
    ("n_short_tt", NMOS, "tt", 27, 0.55, 0.37, 0.15, 12.0),
    ("n_ss_hot_peak", NMOS, "ss", 120, 0.7, 1.37, 0.45, "0.85 peak"),
    ("n_ff_cold_strong", NMOS, "ff", -40, 0.9, 0.78, 0.3, 5.0),
    ("n_sf_high_vsb", NMOS, "sf", 27, 1.3, 2.6, 0.85, 8.0),
    ("n_fs_hot", NMOS, "fs", 120, 1.8, 0.62, 0.33, 14.0),
    ("n_tt_cold_peak", NMOS, "tt", -40, 3.0, 1.7, 0.22, "0.85 peak"),
    ("n_ss_room", NMOS, "ss", 27, 4.2, 0.78, 0.95, 10.0),
    ("n_ff_room_peak", NMOS, "ff", 27, 6.5, 2.9, 0.52, "0.85 peak"),
    ("n_sf_cold_strong", NMOS, "sf", -40, 0.52, 1.15, 1.1, 6.0),
    ("n_fs_cold_low_vds", NMOS, "fs", -40, 2.2, 0.31, 0.05, 18.0),
    ("n_tt_hot", NMOS, "tt", 120, 1.15, 0.57, 0.38, 12.0),
    ("n_ss_hot_long", NMOS, "ss", 120, 8.0, 0.46, 0.26, 12.0),
    ("n_ff_hot_short", NMOS, "ff", 120, 0.62, 1.85, 0.68, 7.0),
    ("p_pass_tt", PMOS, "tt", 27, 0.45, 0.63, 0.07, 8.0),
    ("p_pass_ff_hot", PMOS, "ff", 120, 0.45, 1.45, 0.09, "0.85 peak"),
    ("p_pass_ss_cold", PMOS, "ss", -40, 0.45, 0.58, 0.06, 5.0),
    ("p_tt_pair", PMOS, "tt", 27, 0.9, 0.43, 0.2, 15.0),
    ("p_ss_hot", PMOS, "ss", 120, 1.8, 0.77, 0.55, 10.0),
    ("p_ff_cold_peak", PMOS, "ff", -40, 3.0, 1.6, 0.35, "0.85 peak"),
    ("p_sf_hot_strong", PMOS, "sf", 120, 0.55, 2.3, 0.8, 7.0),
    ("p_fs_room", PMOS, "fs", 27, 1.3, 0.33, 1.05, 12.0),
    ("p_tt_cold_long", PMOS, "tt", -40, 6.5, 0.88, 0.15, 20.0),
    ("p_ss_room_peak", PMOS, "ss", 27, 2.2, 2.75, 0.42, "0.85 peak"),
    ("p_ff_room_low_vds", PMOS, "ff", 27, 0.6, 0.17, 0.27, 20.0),
    ("p_sf_cold_strong", PMOS, "sf", -40, 4.2, 1.22, 0.65, 5.0),
    ("p_fs_hot_long", PMOS, "fs", 120, 8.0, 0.56, 0.12, 15.0),
    ("p_tt_hot_peak", PMOS, "tt", 120, 1.15, 1.9, 0.95, "0.85 peak"),
]


def sweep_deck(device, corner, temp, l_um, vds, vsb):
    """VGS from 0 to 3.3 V in 1 mV steps at one L, VDS and VSB."""
    library = spice.models_dir() / CORNER_LIBRARY
    if device == NMOS:
        bias = [f"vd d 0 {vds:g}", "vg g 0 0", "vs s 0 0", f"vb b 0 {-vsb:g}"]
    else:
        bias = [f"vs s 0 {RAIL:g}", f"vd d 0 {RAIL - vds:g}", "vg s g 0", f"vb b 0 {RAIL + vsb:g}"]
    return "\n".join([
        f"* off-grid point sweep {device} {corner} {temp} C",
        f".lib {library} mos_{corner}",
        f".temp {temp:g}",
        *bias,
        f"xm d g s b {device} w={W_UM:g}u l={l_um:g}u ng={NG}",
        f".save i(vd) @n.xm.n{device}[gm] @n.xm.n{device}[ids]",
        f".dc vg 0 {RAIL:g} {STEP:g}",
        ".end",
        "",
    ])


def choose(point, folder):
    name, device, corner, temp, l_um, vds, vsb, target = point
    raw = spice.run(sweep_deck(device, corner, temp, l_um, vds, vsb), folder / name, "sweep")
    vgs = np.abs(np.real(raw["v(v-sweep)"]))
    current = np.abs(np.real(raw["i(vd)"]))
    gm = np.real(raw[f"@n.xm.n{device}[gm]"])
    gm_id = gm / current

    # above the peak gm/ID falls with VGS, and each value has one VGS
    top = int(np.argmax(np.where(vgs > 0.2, gm_id, 0.0)))
    peak = float(gm_id[top])
    goal = 0.85 * peak if target == "0.85 peak" else float(target)
    if goal > 0.85 * peak + 1e-9:
        raise SystemExit(f"{name}: gm/ID {goal:g} is above 0.85 of the peak {peak:.2f}")
    branch = slice(top, len(vgs))
    found = float(np.interp(-goal, -gm_id[branch], vgs[branch]))
    return name, device, corner, temp, l_um, round(found, 4), vds, vsb, goal, peak


def main():
    chosen = []
    with tempfile.TemporaryDirectory() as scratch:
        for point in POINTS:
            chosen.append(choose(point, Path(scratch)))
            print(*chosen[-1])

    lines = [
        "# written by studies/offgrid_points/choose_points.py: VGS of each point from a direct",
        "# ngspice sweep at its own bias (10 um in two fingers), aimed at the gm/ID in its comment.",
        "# L, VDS and VSB lie between the tables' grid values, except L at the pass device's",
        "# 0.45 um (PMOS) and the bias core's 10 um (NMOS).",
        "",
        'kit = "ihp-sg13g2"',
        'limits = "off_grid"',
    ]
    for name, device, corner, temp, l_um, vgs, vds, vsb, goal, peak in chosen:
        lines += [
            "",
            f"# gm/ID {goal:.2f}, peak {peak:.2f} at this corner, temperature and bias",
            "[[point]]",
            f'name = "{name}"',
            f'device = "{device}"',
            f'corner = "{corner}"',
            f"temp = {temp}",
            f"l_um = {l_um:g}",
            f"vgs = {vgs:g}",
            f"vds = {vds:g}",
            f"vsb = {vsb:g}",
            'figures = ["id_w", "gm_id", "gm_gds", "cgg_w"]',
        ]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(OUTPUT)


if __name__ == "__main__":
    main()
