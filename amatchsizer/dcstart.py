"""DC start-up of the regulator from its bias core's zero-current state, at every limits corner."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import regulator, spice

# Newton from ngspice's own guess fails on this loop at 1.8 V at some corners, and the
# 10 us pseudo-transient it then falls back on stops short of the DC state and is
# reported as if it were one. The pseudo-transient is turned off, so a failure is an
# error, and the free run starts at 3.3 V, where stepping converges, and follows VIN down.
OPTRAN = "optran 1 1 1 0 10u 0"
TOP_V = 3.3

# ngspice's gmin stepping pulls every node towards ground and so discards node sets:
# an operating point "from" the zero-current state found the working point even with
# the injector's gate on VSS. The core is therefore held at zero current by initial
# conditions instead, with VIN at its final value, and must leave that state.
HOLD_S = 20e-6

SUPPLIES = (1.8, 3.3)
VREF_V = 0.6
VOUT_V = 1.2
VOUT_TOLERANCE = 0.02
BIAS_TOLERANCE = 0.05


class StartError(RuntimeError):
    pass


def corners(limits):
    try:
        return regulator.limits_corners(limits)
    except regulator.RegulatorError as error:
        raise StartError(str(error)) from None


def deck(netlist, corner, vin, zero_state, load_a=0.0):
    models = spice.models_dir()
    lines = [
        f"* regulator DC start-up, {corner.name}, {vin:g} V: written by amatchsizer.dcstart",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f"Vin vin 0 {vin if zero_state else TOP_V:g}",
        f"Vref vref 0 {VREF_V:g}",
        "X1 vin vout vout vref 0 pg pg ldo",
        f"Iload vout 0 {load_a:g}",
        ".save v(vout) v(pg) i(vin) v(x1.vbn)",
    ]
    if zero_state:
        # every bias line at the rail it rests on when no current flows
        lines += [f".ic v(x1.vbn)=0 v(x1.vbp)={vin:g} v(x1.vcn)=0 v(x1.nr)=0",
                  f".tran {HOLD_S / 2000:g} {HOLD_S:g} uic"]
    else:
        lines.append(f".dc Vin {TOP_V:g} {vin:g} -0.01")
    return "\n".join(lines + [".end", ""])


@dataclass(frozen=True)
class Start:
    corner: str
    vin: float
    zero_state: bool
    vout_v: float
    iq_a: float
    vbn_v: float


def run_one(netlist, corner, vin, zero_state, folder, executable=None):
    name = f"{corner.name}_{vin:g}_{'zero' if zero_state else 'free'}"
    raw = spice.run(deck(netlist, corner, vin, zero_state), Path(folder) / name, "start",
                    executable, init=(OPTRAN,))
    log = Path(folder) / name / "start.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    try:
        vout = float(raw["v(vout)"][-1])
        iq = -float(raw["i(vin)"][-1])
        vbn = float(raw["v(x1.vbn)"][-1])
    except (IndexError, TypeError, ValueError):
        raise StartError(f"{folder}/{name}: the run lacks v(vout), i(vin) or v(x1.vbn)") from None
    if "Transient op" in text:
        raise StartError(f"{folder}/{name}: ngspice fell back on a pseudo-transient")
    return Start(corner.name, vin, zero_state, vout, iq, vbn)


@dataclass(frozen=True)
class Outcome:
    corner: str
    vin: float
    free: Start
    zero: Start

    @property
    def passed(self):
        """The free run regulates, and the held core reaches the free run's bias voltage."""
        settled = abs(self.free.vout_v - VOUT_V) <= VOUT_TOLERANCE * VOUT_V
        started = abs(self.zero.vbn_v - self.free.vbn_v) <= BIAS_TOLERANCE * self.free.vbn_v
        return settled and started


def run(netlist, limits, vins, folder, workers=None, executable=None):
    """Each corner and supply twice: from ngspice's own guess and from the zero-current state."""
    if not Path(netlist).is_file():
        raise StartError(f"no netlist at {netlist}")
    jobs = [(corner, vin, zero) for corner in corners(limits) for vin in vins for zero in (False, True)]
    workers = workers or max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(workers) as pool:
        starts = list(pool.map(lambda job: run_one(netlist, *job, folder, executable), jobs))
    found = {(s.corner, s.vin, s.zero_state): s for s in starts}
    return [Outcome(c.name, vin, found[(c.name, vin, False)], found[(c.name, vin, True)])
            for c in corners(limits) for vin in vins]


def report(outcomes):
    lines = ["| Corner | VIN (V) | VOUT (V) | IQ (uA) | vbn (V) | vbn after the held start (V) | Result |",
             "|---|---|---|---|---|---|---|"]
    for o in outcomes:
        lines.append(f"| {o.corner} | {o.vin:g} | {o.free.vout_v:.4f} | {o.free.iq_a * 1e6:.2f} | "
                     f"{o.free.vbn_v:.4f} | {o.zero.vbn_v:.4f} | "
                     f"{'starts' if o.passed else 'FAILS TO START'} |")
    return "\n".join(lines) + "\n"
