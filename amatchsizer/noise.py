"""Output noise of the regulator from its first stage, by hand.

The drain-current noise density of each of the six devices (the pair M2, M3, the folding
sinks M4, M5 and the mirror M8, M9) comes from a one-transistor ngspice noise run on the
kit's own models, at the device's sized unit W and L, unit count, drain current and VDS at
the sizing's typical point. Source and bulk sit at ground, the drain is held at its VDS by
an ideal source, the gate sits at the VGS that a DC sweep finds for the drain current, and a
noiseless current-controlled source turns the drain current into the analysis output. gm1
is the pair device's gm from an AC run of the same deck. Each density is referred to VOUT as

    S_vout(f) = (VOUT / VREF)^2 * sum_i S_id,i(f) / gm1^2

and integrated over the noise bench's band. The estimate leaves out the divider, the second
stage and the loop's roll-off near its crossover.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benchrun

GROUPS = {"pair": ("M2", "M3"), "fold": ("M4", "M5"), "mirror": ("M8", "M9")}
PAIR = "M2"

# the drain current found by the DC sweep must be this close to the sizing's
CURRENT_TOLERANCE = 0.01
GATE_SWEEP_V = 2.0
GATE_STEP_V = 1e-3

BIAS_FILE = "device_bias.txt"
DENSITY_FILE = "drain_noise.txt"


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    unit_w_um: float
    l_um: float
    units: int
    id_a: float
    vds_v: float

    @property
    def pmos(self):
        return self.model.endswith("pmos")


@dataclass(frozen=True)
class DeviceNoise:
    device: Device
    freq: np.ndarray
    density: np.ndarray
    drain_a: float
    gm_s: float


@dataclass(frozen=True)
class Estimate:
    total_v: float
    groups_v: dict
    gm1_s: float
    gain: float
    devices: tuple


def first_stage(summary):
    """The six devices with their sizes from sizing.json and their bias at its typical point."""
    try:
        sizes = summary["regulator"]["devices"]
        bias = summary["regulator"]["typical"]["devices"]
        found = []
        for names in GROUPS.values():
            for name in names:
                size, point = sizes[name], bias[name]
                units = int(size["instances"])
                found.append(Device(name, str(size["device"]), float(size["w_um"]) / units, float(size["l_um"]),
                                    units, float(point["id_a"]), abs(float(point["vds_v"]))))
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"sizing.json lacks the first stage's sizes or typical bias ({error!r})") from None
    for device in found:
        if not device.model.startswith("sg13_hv_") or device.units < 1 or min(
                device.unit_w_um, device.l_um, device.id_a, device.vds_v) <= 0:
            raise NoiseError(f"sizing.json: {device.name} is not a sized hv MOS device with current and VDS")
    return tuple(found)


def device_deck(device, header_text):
    sign = -1.0 if device.pmos else 1.0
    params = "\n".join(line for line in header_text.splitlines() if not line.startswith("*"))
    return "\n".join([
        f"* {device.name} drain-current noise: written by amatchsizer.noise",
        params,
        f"Vd d 0 {sign * device.vds_v:.6g}",
        "Vg g 0 dc 0 ac 1",
        f"Xm d g 0 0 {device.model} w={device.unit_w_um:.6g}u l={device.l_um:.6g}u ng=1 m={device.units}",
        "Hsense out 0 Vd 1",
        ".control",
        f"dc vg 0 {sign * GATE_SWEEP_V:g} {sign * GATE_STEP_V:g}",
        "let drain = abs(i(vd))",
        f"meas dc vgs when drain={device.id_a:.6g}",
        "alter vg dc = $&vgs",
        "op",
        "let drain = abs(i(vd))",
        "ac lin 1 10 10",
        "let gm = abs(i(vd))",
        f"echo $&op1.drain $&ac1.gm > {BIAS_FILE}",
        f"noise v(out) vg dec {benchrun.NOISE_PER_DECADE} {benchrun.NOISE_BAND_HZ[0]:g} "
        f"{benchrun.NOISE_BAND_HZ[1]:g}",
        "setplot noise1",
        f"wrdata {DENSITY_FILE} onoise_spectrum",
        ".endc",
        ".end",
        ""])


def drain_noise(device, header_text, folder, executable="ngspice"):
    """The device's drain-current noise density in A^2/Hz on the bench's grid, its drain
    current and gm."""
    folder = Path(folder)
    benchrun.ngspice(device_deck(device, header_text), folder, device.name.lower(), executable)
    path = folder / BIAS_FILE
    try:
        drain, gm = (float(word) for word in path.read_text().split())
    except (OSError, ValueError):
        raise NoiseError(f"{path}: not the drain current and gm of {device.name}") from None
    if not (math.isfinite(drain) and math.isfinite(gm)) or gm <= 0:
        raise NoiseError(f"{path}: {device.name} reads {drain:g} A and gm {gm:g} S")
    if abs(drain / device.id_a - 1.0) > CURRENT_TOLERANCE:
        raise NoiseError(f"{device.name}: the gate sweep found {drain:.4g} A against {device.id_a:.4g} A")
    data = benchrun._table(folder / DENSITY_FILE, 2)
    freq = benchrun.noise_frequencies()
    if data.shape[0] != freq.size or not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise NoiseError(f"{folder / DENSITY_FILE}: not on the noise bench's grid")
    # the sensing source turns 1 A into 1 V, so the density is read in A/sqrt(Hz)
    return DeviceNoise(device, freq, data[:, 1] ** 2, drain, gm)


def referred_total(freq, densities, gm1, gain):
    """sqrt of the band integral of gain^2 * sum(densities) / gm1^2, in V."""
    if gm1 <= 0 or gain <= 0:
        raise NoiseError(f"gm1 {gm1:g} S and gain {gain:g} must be positive")
    summed = np.sum([np.asarray(density, dtype=float) for density in densities], axis=0)
    return math.sqrt(benchrun.band_power(freq, gain ** 2 * summed / gm1 ** 2))


def estimate(summary, header_text, folder, executable="ngspice"):
    """The first stage's output noise over the band, in total and by group."""
    try:
        gain = float(summary["vout_v"]) / float(summary["vref_v"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        raise NoiseError("sizing.json lacks vout_v and vref_v") from None
    runs = {device.name: drain_noise(device, header_text, Path(folder) / device.name.lower(), executable)
            for device in first_stage(summary)}
    gm1 = runs[PAIR].gm_s
    freq = runs[PAIR].freq
    groups = {group: referred_total(freq, [runs[name].density for name in names], gm1, gain)
              for group, names in GROUPS.items()}
    total = referred_total(freq, [run.density for run in runs.values()], gm1, gain)
    return Estimate(total, groups, gm1, gain, tuple(runs.values()))


def report(outcome):
    lines = [f"hand estimate of the output noise, 10 Hz to 1 MHz: {1e6 * outcome.total_v:.2f} uVrms "
             f"(gm1 {1e6 * outcome.gm1_s:.2f} uS, VOUT/VREF {outcome.gain:g})"]
    lines += [f"  {group}: {1e6 * value:.2f} uVrms" for group, value in outcome.groups_v.items()]
    for run in outcome.devices:
        d = run.device
        lines.append(f"  {d.name}: {d.units} x {d.unit_w_um:g}/{d.l_um:g} um, {1e6 * run.drain_a:.3f} uA, "
                     f"gm {1e6 * run.gm_s:.2f} uS, drain noise {math.sqrt(run.density[0]):.3g} A/rtHz at "
                     f"{run.freq[0]:g} Hz and {math.sqrt(run.density[-1]):.3g} at {run.freq[-1]:g} Hz")
    return "\n".join(lines) + "\n"
