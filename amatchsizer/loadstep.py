"""The sizing's load-step estimate: a reduced large-signal model integrated in time.

A load step of 0.1 to 10 mA in 1 us is carried by the fast paths, not by the loop's
bandwidth (amatchsizer architecture, section Stability and load step). The estimate
therefore keeps the second stage and the pass device large-signal, each device's
current read from its table curve at its own bias:

- the first stage is a transconductor that saturates at its tail current,
  gm1 beta (VOUT - VOUT0), limited by tanh to plus or minus the tail current;
- M10 turns n1 into a current, which the diode M11 turns into nm, and M13, M14 and
  M17 copy it (M14 from nm to nt, its VGS growing as Cm pulls nm up and Ct pulls nt
  down, the thesis's booster);
- M16's fixed current less M17's feeds the diode M20, which M21 copies at VOUT;
- M12 and M15 are fixed currents;
- the pass gate holds the pass device's Cgs and Cgb (from its curve at each VSG), the
  second stage's drain capacitance, and Cc and the pass device's Cgd to VOUT, so Cc's
  charge moves with the gate.

The states are VOUT, n1, nt and the pass gate. Cm, Ct, Cc and CL couple them. nm and
nf have no capacitance here: their poles lie near 10 MHz, above a 1 us edge. Each
device sits at the VDS and VSB of its operating point at the light load, and the pass
device at its VDS at zero deviation. The deviation is read from the settled value before
the edge, as the load-step bench reads it.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from . import regulator


class StepError(ValueError):
    pass


def _iv(reg, name, corner, temp, vds, vsb, width=None, l_um=None):
    """VGS and ID of one device along its rising branch at a fixed VDS and VSB."""
    device = reg.devices.get(name)
    kind = device.device if device else regulator.PMOS
    table = reg.tables.device(kind)
    length = l_um if l_um is not None else device.l_um
    curve = table.curve(corner, temp, length, vds, vsb, clamp=True)
    vgs, id_w = curve.iv()
    return vgs, id_w * (width if width is not None else device.w_um), curve


@dataclass
class Result:
    times_s: np.ndarray
    vout_v: np.ndarray
    deviation_v: float   # the largest departure from the settled value before the edge
    settled_v: float


class Reduced:
    """The reduced model of the regulator at one corner, supply and load capacitance."""

    def __init__(self, reg, corner, temp, section, vin, capacitors, cl_f, light_a, heavy_a):
        self.vin = vin
        light = reg.point(corner, temp, section, vin, light_a)
        rows, nodes = light["devices"], light["nodes"]
        self.v0 = nodes["VOUT"]
        self.idiv = light["idiv_a"]
        self.i12 = rows["M12"]["id_a"]
        self.i15 = rows["M15"]["id_a"]
        self.i16 = rows["M16"]["id_a"]
        self.tail = rows["M1"]["id_a"]
        self.gm1 = rows["M2"]["gm_s"]
        self.beta = 0.5
        self.curves = {}
        for name in ("M10", "M11", "M13", "M14", "M17", "M20", "M21"):
            row = rows[name]
            vgs, ids, _ = _iv(reg, name, corner, temp, row["vds_v"], row["vsb_v"])
            self.curves[name] = (vgs, ids)
        width = reg.pass_choice
        vgs, ids, curve = _iv(reg, "MP", corner, temp, vin - self.v0, 0.0, width=width,
                              l_um=reg.plan.pass_l_um)
        self.curves["MP"] = (vgs, ids)
        self.pass_cgg = (vgs, curve.splines["cgg_w"](vgs) * width)
        self.pass_cgd = (vgs, curve.splines["cgd_w"](vgs) * width)
        for load in (light_a, heavy_a):
            need = load + self.idiv + rows["M21"]["id_a"]
            if not ids[0] < need < ids[-1]:
                raise StepError(f"the pass device's curve at {corner} {temp:g} C does not reach "
                                f"{need * 1e3:.3g} mA")
        self.cm, self.ct, self.cc = capacitors["CM"], capacitors["CT"], capacitors["CC"]
        self.cl = cl_f
        self.c1 = rows["M10"]["cgg_f"] + rows["M7"]["cgd_f"] + rows["M9"]["cgd_f"]
        self.cnt = rows["M14"]["cgs_f"] + rows["M15"]["cgd_f"]
        self.cn2 = sum(rows[name]["cgd_f"] for name in ("M12", "M13", "M14"))

    # ------------------------------------------------------------ device currents

    def current(self, name, vgs):
        x, y = self.curves[name]
        return float(np.interp(vgs, x, y, left=0.0, right=y[-1]))

    def vgs_for(self, name, current):
        x, y = self.curves[name]
        if not y[0] <= current <= y[-1]:
            raise StepError(f"{name}: {current * 1e6:.4g} uA lies outside its curve, "
                            f"{y[0] * 1e6:.4g} to {y[-1] * 1e6:.4g} uA")
        return float(np.interp(current, y, x))

    def branches(self, x, load):
        """DC currents into VOUT, n1, nt and the pass gate at state x = (VOUT, n1, nt, gate)."""
        v, n1, nt, gate = x
        i10 = self.current("M10", self.vin - n1)
        x11, y11 = self.curves["M11"]
        nm = float(np.interp(i10, y11, x11))
        i13 = self.current("M13", nm)
        i14 = self.current("M14", nm - nt)
        i17 = self.current("M17", nm)
        i20 = max(self.i16 - i17, 1e-12)
        x20, y20 = self.curves["M20"]
        nf = float(np.interp(i20, y20, x20))
        i21 = self.current("M21", nf)
        ip = self.current("MP", self.vin - gate)
        i1 = self.tail * math.tanh(self.gm1 * self.beta * (v - self.v0) / self.tail)
        return np.array([ip - i21 - load - self.idiv, i1, i14 - self.i15, self.i12 - i13 - i14])

    def mass(self, gate):
        vsg = self.vin - gate
        cgg = float(np.interp(vsg, *self.pass_cgg))
        cgd = float(np.interp(vsg, *self.pass_cgd))
        cv = self.cc + cgd
        cg = cgg - cgd + self.cn2
        cm, ct = self.cm, self.ct
        return np.array([
            [self.cl + cm + ct + cv, -cm, -ct, -cv],
            [-cm, cm + self.c1, 0.0, 0.0],
            [-ct, 0.0, ct + self.cnt, 0.0],
            [-cv, 0.0, 0.0, cv + cg],
        ])

    def settled(self, load):
        """The state where every branch balances at VOUT0 and this load."""
        nm = self.vgs_for("M13", self.i12 - self.i15)
        nt = nm - self.vgs_for("M14", self.i15)
        x11, y11 = self.curves["M11"]
        i10 = float(np.interp(nm, x11, y11))
        n1 = self.vin - self.vgs_for("M10", i10)
        i17 = self.current("M17", nm)
        nf = float(np.interp(max(self.i16 - i17, 1e-12), self.curves["M20"][1], self.curves["M20"][0]))
        i21 = self.current("M21", nf)
        gate = self.vin - self.vgs_for("MP", load + self.idiv + i21)
        return np.array([self.v0, n1, nt, gate])

    def step(self, start_a, end_a, edge_s, before_s=0.2e-6, after_s=5e-6, points=4000):
        """VOUT through a load ramp from start_a to end_a over edge_s, from the settled state."""
        if not edge_s > 0:
            raise StepError(f"the edge must take a positive time, got {edge_s!r}")

        def load(t):
            return start_a + (end_a - start_a) * min(max((t - before_s) / edge_s, 0.0), 1.0)

        def rate(t, x):
            return np.linalg.solve(self.mass(x[3]), self.branches(x, load(t)))

        x0 = self.settled(start_a)
        end = before_s + edge_s + after_s
        times = np.linspace(0.0, end, points)
        found = solve_ivp(rate, (0.0, end), x0, method="LSODA", t_eval=times, rtol=1e-7, atol=1e-10,
                          max_step=edge_s / 100)
        if not found.success:
            raise StepError(f"the load-step estimate did not integrate: {found.message}")
        vout = found.y[0]
        deviation = float(np.max(np.abs(vout - x0[0])))
        return Result(found.t, vout, deviation, float(x0[0]))


def estimate(reg, corner, temp, section, vin, capacitors, cl_f, light_a, heavy_a, edge_s):
    """The undershoot of the rising edge and the overshoot of the falling edge, in volts."""
    model = Reduced(reg, corner, temp, section, vin, capacitors, cl_f, light_a, heavy_a)
    rise = model.step(light_a, heavy_a, edge_s)
    fall = model.step(heavy_a, light_a, edge_s)
    return {"dip_v": float(rise.settled_v - np.min(rise.vout_v)),
            "overshoot_v": float(np.max(fall.vout_v) - fall.settled_v)}
