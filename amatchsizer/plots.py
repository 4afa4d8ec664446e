"""Plots of the device tables, for the datasheet."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .lookup import DeviceTable  # noqa: E402
from .tables import table_path  # noqa: E402

PLOT_VDS = 1.0
PLOT_VSB = 0.0
SPREAD_L = 1.0


def _branch(curve):
    """The part of a curve from the peak of gm/ID up, where each gm/ID has one VGS."""
    gm_id = np.asarray(curve.values["gm_id"])
    peak = curve.start + int(np.argmax(gm_id[curve.start:]))
    values = {q: np.asarray(v)[peak:] for q, v in curve.values.items()}
    values["vgs"] = np.asarray(curve.vgs)[peak:]
    return values


def design_curves(table, path, corner="tt", temp=27):
    lengths = table.l_um[::2] if table.l_um.size > 4 else table.l_um
    figure, axes = plt.subplots(1, 3, figsize=(13, 4), constrained_layout=True)
    for length in lengths:
        values = _branch(table.curve(corner, temp, float(length), PLOT_VDS, PLOT_VSB))
        gm_id = values["gm_id"]
        label = f"L = {length:g} um"
        axes[0].semilogy(gm_id, np.exp(values["id_w"]), label=label)
        axes[1].plot(gm_id, values["gm_gds"], label=label)
        axes[2].semilogy(gm_id, values["ft"], label=label)
    for axis, name in zip(axes, ("ID/W (A/um)", "gm/gds", "ft, unity current gain (Hz)")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend()
    figure.suptitle(f"{table.device}, {corner}, {temp} C, VDS = {PLOT_VDS:g} V, VSB = {PLOT_VSB:g} V")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def spread(table, path):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), constrained_layout=True)
    for corner in table.corners:
        for temp in table.temps:
            values = _branch(table.curve(corner, temp, SPREAD_L, PLOT_VDS, PLOT_VSB))
            label = f"{corner} {temp:g} C"
            axes[0].semilogy(values["vgs"], np.exp(values["id_w"]), label=label)
            axes[1].semilogy(values["gm_id"], values["ft"], label=label)
    axes[0].set_xlabel("VGS (V)")
    axes[0].set_ylabel("ID/W (A/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("ft (Hz)")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[1].legend(fontsize=6, ncol=3)
    figure.suptitle(f"{table.device}: corner and temperature spread, L = {SPREAD_L:g} um, "
                    f"VDS = {PLOT_VDS:g} V")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write(folder, devices):
    folder = Path(folder)
    out = folder / "plots"
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for device in devices:
        table = DeviceTable(table_path(folder, device), device)
        for name, draw in (("gmid", design_curves), ("spread", spread)):
            path = out / f"{device}_{name}.png"
            draw(table, path)
            written.append(path)
    return written
