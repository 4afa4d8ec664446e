"""Loop margins, closed-loop poles and kicks of the plan's small-signal model.

Loop gain at each probe is Middlebrook's double injection at one break:
Tv = -v(return side) / v(forward side) with the series voltage source,
Ti = i(into return side) / i(into forward side) with the shunt current source,
and 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti). T is positive at DC for a
negative loop.
"""

import math
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "probe_loops.sp"

# The twelve cases of the deck's control block, which these tables must match.
LOADS = {
    0: ("0 A", {"gmp": 0.22e-3, "c2": 1.0e-12, "rout": 1.0e6}),
    1: ("10 mA", {"gmp": 30e-3, "c2": 1.8e-12, "rout": 1.5e3}),
}
CLOADS = (10, 100)
MIRRORS = {
    0: ("none", {"mir": 0.0, "mirt": 0.0}),
    1: ("gm2 path", {"mir": 1.0, "mirt": 0.0}),
    2: ("gm2 and gmt1 paths", {"mir": 1.0, "mirt": 1.0}),
}

# Variants for the sensitivity table: changes to the deck's defaults.
VARIANTS = (
    ("plan values, no mirror node", {}, {}),
    ("gmf = 0", {"gmf": 0.0}, {}),
    ("pass output resistance 3 kOhm at 10 mA", {}, {1: {"rout": 3e3}}),
    ("R1 = 10 MOhm, R2 = 0.3 MOhm", {"r1": 10e6, "r2": 0.3e6}, {}),
    ("C1 = 0.5 pF", {"c1": 0.5e-12}, {}),
    ("mirror node in gm2 path, 0.1 pF", {"mir": 1.0, "cmir": 0.1e-12}, {}),
    ("mirror node in both paths, 0.1 pF", {"mir": 1.0, "mirt": 1.0, "cmir": 0.1e-12}, {}),
    ("Ct 3.7 pF, Cm 5.9 pF", {"ct": 3.7e-12, "cm": 5.9e-12}, {}),
    ("Ct 3.7 pF, Cm 5.9 pF, mirror node in gm2 path, 0.2 pF",
     {"ct": 3.7e-12, "cm": 5.9e-12, "mir": 1.0}, {}),
    ("Ct 3.7 pF, Cm 5.9 pF, mirror node in both paths, 0.2 pF",
     {"ct": 3.7e-12, "cm": 5.9e-12, "mir": 1.0, "mirt": 1.0}, {}),
)

FREQ = np.logspace(-3, 10, 1301)

# ---------------------------------------------------------------- loop gain


def loop_gain(v_return, v_forward, i_probe):
    """Middlebrook's combination of voltage and current injection.

    i_probe is the branch current of the series source, which flows from the
    forward side to the return side inside the source, so the current from the
    junction into the forward side is -i_probe; with 1 A injected into the
    return-side node the current into the return side is 1 minus that.
    """
    tv = -v_return / v_forward
    i_fwd = -i_probe
    ti = (1.0 - i_fwd) / i_fwd
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margins(freq, t):
    """Unity crossings (frequency, phase margin, direction) and the gain margin.

    The phase margin is 180 degrees plus the phase of T, taken into the range
    -180 to 180 degrees, so a loop with open-loop right-half-plane poles, whose
    phase may leave 0 upwards, reads the same as at the usual side. The gain
    margin is read at the lowest frequency where T crosses the negative real
    axis.
    """
    mag = np.abs(t)
    lf = np.log10(freq)
    lm = np.log10(mag)
    crossings = []
    for k in range(len(freq) - 1):
        if (lm[k] > 0) != (lm[k + 1] > 0):
            x = lm[k] / (lm[k] - lm[k + 1])
            fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
            tc = t[k] + x * (t[k + 1] - t[k])
            pm = (180.0 + math.degrees(math.atan2(tc.imag, tc.real)) + 180.0) % 360.0 - 180.0
            crossings.append((fc, pm, "down" if lm[k] > 0 else "up"))
    gm = None
    for k in range(len(freq) - 1):
        if t[k].real < 0 and t[k + 1].real < 0 and (t[k].imag > 0) != (t[k + 1].imag > 0):
            x = t[k].imag / (t[k].imag - t[k + 1].imag)
            g = lm[k] + x * (lm[k + 1] - lm[k])
            gm = (-20.0 * g, 10 ** (lf[k] + x * (lf[k + 1] - lf[k])))
            break
    return crossings, gm


# ---------------------------------------------------------------- the deck as matrices

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale suffix."""
    m = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def deck_elements():
    """The deck's .param defaults and its element lines outside the control block."""
    params, elements = {}, []
    in_control = False
    for line in DECK.read_text().splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not low or low.startswith("*"):
            continue
        if low.startswith(".param"):
            for name, val in re.findall(r"(\w+)=(\S+)", low):
                params[name] = number(val)
        elif low[0] in "rcgevi":
            elements.append(low.split())
    return params, elements


def value(text, params):
    if text.startswith("{"):
        return float(eval(text.strip("{}"), {"__builtins__": {}}, params))
    return number(text)


class Network:
    """Nodal matrices of the deck for one set of parameters.

    Rows are currents leaving each node, then one row per voltage source or
    VCVS. Independent current sources are left out (open) and voltage sources
    are zero unless a right-hand side sets them.
    """

    def __init__(self, params, elements):
        self.nodes = {}
        for e in elements:
            for n in (e[1:5] if e[0][0] in "ge" else e[1:3]):
                if n != "0":
                    self.nodes.setdefault(n, len(self.nodes))
        branches = [e for e in elements if e[0][0] in "ve"]
        self.branch = {e[0]: len(self.nodes) + k for k, e in enumerate(branches)}
        size = len(self.nodes) + len(branches)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        idx = self.nodes.get

        def stamp(m, a, b, val):
            ia, ib = idx(a), idx(b)
            if ia is not None:
                m[ia, ia] += val
            if ib is not None:
                m[ib, ib] += val
            if ia is not None and ib is not None:
                m[ia, ib] -= val
                m[ib, ia] -= val

        for e in elements:
            kind = e[0][0]
            if kind == "r":
                stamp(g, e[1], e[2], 1.0 / value(e[3], params))
            elif kind == "c":
                stamp(c, e[1], e[2], value(e[3], params))
            elif kind == "g":
                gm = value(e[5], params)
                for out, so in ((e[1], 1.0), (e[2], -1.0)):
                    for ctl, sc in ((e[3], 1.0), (e[4], -1.0)):
                        if idx(out) is not None and idx(ctl) is not None:
                            g[idx(out), idx(ctl)] += so * sc * gm
        for e in branches:
            row = self.branch[e[0]]
            for n, sgn in ((e[1], 1.0), (e[2], -1.0)):
                if idx(n) is not None:
                    g[idx(n), row] += sgn
                    g[row, idx(n)] += sgn
            if e[0][0] == "e":
                gain = value(e[5], params)
                for n, sgn in ((e[3], 1.0), (e[4], -1.0)):
                    if idx(n) is not None:
                        g[row, idx(n)] -= sgn * gain
        self.g, self.c = g, c

    def solve(self, freq, rhs):
        return np.array([np.linalg.solve(self.g + 2j * math.pi * f * self.c, rhs) for f in freq])

    def probe(self, freq, source, return_node, forward_node):
        """Middlebrook loop gain at a series source, as the deck's probes do it."""
        b = np.zeros(len(self.g))
        b[self.branch[source]] = 1.0
        xv = self.solve(freq, b)
        b = np.zeros(len(self.g))
        b[self.nodes[return_node]] = 1.0
        xi = self.solve(freq, b)
        return loop_gain(xv[:, self.nodes[return_node]], xv[:, self.nodes[forward_node]],
                         xi[:, self.branch[source]])

    def poles(self):
        """Closed-loop poles in rad/s from (G + s C) x = 0, by shift and invert."""
        s0 = 1.0e5
        mu = np.linalg.eigvals(np.linalg.solve(self.g + s0 * self.c, self.c))
        mu = mu[np.abs(mu) > 0]
        s = s0 - 1.0 / mu
        return s[np.abs(s) < 1e13]


def open_rhp(params, elements, name):
    """Right-half-plane poles of the network with one transconductance set to zero.

    With gm1 = 0 this is the open system of probe A (probe A equals the return
    ratio of gm1). With gmp = 0 it is the open system of the return ratio of
    gmp, which probe B measures but for the small path through Cgd. A Bode
    reading of a loop gain is a stability test only when this count is zero.
    """
    p = dict(params)
    p[name] = 0.0
    return sum(1 for x in Network(p, elements).poles() if x.real > 0)


def least_damped(s):
    """Complex pole pair with the lowest damping ratio above 1 kHz."""
    cand = [x for x in s if x.imag > 2 * math.pi * 1e3]
    if not cand:
        return None
    x = min(cand, key=lambda p: -p.real / abs(p))
    return abs(x) / (2 * math.pi), -x.real / abs(x)


def case_params(base, li, cl, mi, extra=None, per_load=None):
    p = dict(base)
    p.update(LOADS[li][1])
    p["cl"] = cl * 1e-12
    p.update(MIRRORS[mi][1])
    p.update(extra or {})
    p.update((per_load or {}).get(li, {}))
    return p


# ---------------------------------------------------------------- ngspice data


def read(path):
    return np.loadtxt(path, skiprows=1)


def cplx(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def kick(path):
    """Peak |v(vout)| early and late after the kick, growth rate, ring frequency."""
    d = read(path)
    t, v = d[:, 0], d[:, 1]

    def peak(t0, t1):
        sel = (t >= t0) & (t <= t1)
        return float(np.max(np.abs(v[sel])))

    early = peak(0.1e-6, 2e-6)
    mid = peak(8e-6, 10e-6)
    late = peak(18e-6, 20e-6)
    sigma = math.log(late / mid) / 10e-6
    sel = t >= 18e-6
    w, tw = v[sel], t[sel]
    tops = [tw[i] for i in range(1, len(w) - 1) if w[i] > w[i - 1] and w[i] > w[i + 1]]
    fring = 1.0 / float(np.mean(np.diff(tops))) if len(tops) > 2 else float("nan")
    return early, late, sigma, fring


# ---------------------------------------------------------------- printing


def fmt_f(f):
    if f >= 1e6:
        return f"{f / 1e6:.3g} MHz"
    if f >= 1e3:
        return f"{f / 1e3:.3g} kHz"
    return f"{f:.3g} Hz"


def fmt_cross(crossings):
    if not crossings:
        return "none"
    return "; ".join(f"{fmt_f(f)}, {pm:.1f} deg" + ("" if d == "down" else " (upward)")
                     for f, pm, d in crossings)


def fmt_gm(gm):
    return f"{gm[0]:.1f} dB at {fmt_f(gm[1])}" if gm else "no -180 deg crossing"


def row(cells):
    print("| " + " | ".join(cells) + " |")


def closed_forms(base):
    """Section 4.1.2 closed forms with the deck's values, and the placement rule."""
    gm1, gm2, gmt1 = base["gm1"], base["gm2"], base["gmt1"]
    cm, ct = base["cm"], base["ct"]
    w = 2 * math.pi
    print("Closed forms (Capacitor-less LDO Design Techniques for Portable Applications in")
    print("Nanometer CMOS, section 4.1.2) with the deck's values")
    print()
    gbw = gm1 / cm
    p1 = gm2 * gmt1 / ((gm2 + gmt1) * ct)
    print(f"GBW = gm1/Cm = {fmt_f(gbw / w)}, crossover beta GBW = {fmt_f(0.5 * gbw / w)}")
    print(f"case I p1 = gm2 gmt1 / ((gm2 + gmt1) Ct) = {fmt_f(p1 / w)} = {p1 / gbw:.2f} GBW")
    li0 = LOADS[0][1]
    p2 = (gm2 + gmt1) * li0["gmp"] * ct / (gmt1 * li0["c2"] * 100e-12)
    print(f"case I p2 at 0 A, 100 pF = (gm2 + gmt1) gmp Ct / (gmt1 C2 CL) = {fmt_f(p2 / w)}"
          f" = {p2 / gbw:.2f} GBW")
    ct_rule = math.sqrt(2 * gm2 * gmt1 ** 2 * li0["c2"] * 100e-12 / ((gm2 + gmt1) ** 2 * li0["gmp"]))
    p1_rule = gm2 * gmt1 / ((gm2 + gmt1) * ct_rule)
    print(f"p2 = 2 p1 = 4 GBW at 0 A, 100 pF with these gm2 and gmt1: Ct = {ct_rule * 1e12:.2f} pF,"
          f" Cm = {gm1 / (p1_rule / 2) * 1e12:.2f} pF, GBW = {fmt_f(p1_rule / 2 / w)}")
    li1 = LOADS[1][1]
    for cl in CLOADS:
        wi = math.sqrt((gm2 + gmt1) * li1["gmp"] / (li1["c2"] * cl * 1e-12))
        print(f"inner loop at 10 mA, {cl} pF: sqrt((gm2 + gmt1) gmp / (C2 CL)) = {fmt_f(wi / w)};"
              f" Cgd zero (gm2 + gmt1)/Cgd = {fmt_f((gm2 + gmt1) / base['cgd'] / w)};"
              f" output pole 1/(Rout CL) = {fmt_f(1 / (li1['rout'] * cl * 1e-12) / w)}")
    print(f"mirror node pole gmm/cmir = {fmt_f(base['gmm'] / base['cmir'] / w)}")
    print()


def main():
    base, elements = deck_elements()
    closed_forms(base)
    with tempfile.TemporaryDirectory() as tmp:
        run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp,
                             capture_output=True, text=True)
        if run.returncode != 0:
            sys.stdout.write(run.stdout[-3000:])
            sys.stderr.write(run.stderr[-3000:])
            sys.exit(f"ngspice ended with code {run.returncode}")
        tmp = pathlib.Path(tmp)
        results = []
        dev_rr = dev_a = dev_b = 0.0
        dc_sign = []
        for li in LOADS:
            for cl in CLOADS:
                for mi in MIRRORS:
                    case = f"l{li}_c{cl}_m{mi}"
                    av, ai = read(tmp / f"av_{case}.txt"), read(tmp / f"ai_{case}.txt")
                    bv, bi = read(tmp / f"bv_{case}.txt"), read(tmp / f"bi_{case}.txt")
                    rr = read(tmp / f"rr_{case}.txt")
                    freq = av[:, 0]
                    ta = loop_gain(cplx(av, 1), cplx(av, 3), cplx(ai, 1))
                    tb = loop_gain(cplx(bv, 1), cplx(bv, 3), cplx(bi, 1))
                    tr = -cplx(rr, 1)
                    dc_sign += [ta[0].real / abs(ta[0]), tb[0].real / abs(tb[0])]
                    dev_rr = max(dev_rr, float(np.max(np.abs(ta - tr) / np.abs(tr))))
                    net = Network(case_params(base, li, cl, mi), elements)
                    sel = slice(0, len(freq), 25)
                    ma = net.probe(freq[sel], "vpa", "vout", "vsense")
                    mb = net.probe(freq[sel], "vpb", "n2d", "pg")
                    dev_a = max(dev_a, float(np.max(np.abs(ma - ta[sel]) / np.abs(ta[sel]))))
                    dev_b = max(dev_b, float(np.max(np.abs(mb - tb[sel]) / np.abs(tb[sel]))))
                    s = net.poles()
                    p = case_params(base, li, cl, mi)
                    results.append({
                        "open": (open_rhp(p, elements, "gm1"), open_rhp(p, elements, "gmp")),
                        "li": li, "cl": cl, "mi": mi,
                        "a": margins(freq, ta), "b": margins(freq, tb),
                        "kick": kick(tmp / f"tk_{case}.txt"),
                        "pair": least_damped(s),
                        "rhp": [x for x in s if x.real > 0],
                    })

    print("Table 1. Loop probes, closed-loop poles and kick, ngspice on probe_loops.sp")
    print()
    row(("load", "CL", "mirror node", "probe A (vout-vsense): crossings, PM",
         "probe A gain margin", "probe B (pass-gate line): crossings, PM",
         "probe B gain margin", "open-loop right-half-plane poles, A / B",
         "least damped closed-loop pair", "kick, 20 us"))
    row(["---"] * 10)
    for r in results:
        early, late, sigma, fring = r["kick"]
        if late > early:
            k = f"grows, {late / early:.2g} times, {sigma:.3g} /s, rings at {fmt_f(fring)}"
        else:
            k = f"decays to {late / early:.1g} of its early peak"
        pair = r["pair"]
        row((LOADS[r["li"]][0], f"{r['cl']} pF", MIRRORS[r["mi"]][0],
             fmt_cross(r["a"][0]), fmt_gm(r["a"][1]),
             fmt_cross(r["b"][0]), fmt_gm(r["b"][1]),
             f"{r['open'][0]} / {r['open'][1]}",
             (f"{fmt_f(pair[0])}, zeta {pair[1]:.3f}" if pair else "none")
             + (", right half plane" if r["rhp"] else ""),
             k))
    print()
    print(f"probe A against the return ratio of gm1 (ngspice): largest relative difference {dev_rr:.1e}")
    print(f"this script's matrices against ngspice: probe A {dev_a:.1e}, probe B {dev_b:.1e}")
    print(f"loop gain at 1 mHz, real part over magnitude, lowest over both probes: {min(dc_sign):.6f}"
          " (1 means positive: a negative loop)")
    print()

    print("Table 2. Sensitivity, from this script's matrices of the same deck")
    print("(worst over 0 A and 10 mA, CL 10 and 100 pF; probe B phase margin over all crossings)")
    print()
    row(("variant", "probe A first crossing PM, lowest", "probe B PM, lowest, at",
         "least damped pair, at", "closed-loop right-half-plane poles",
         "open system of probe B unstable"))
    row(["---"] * 6)
    for name, extra, per_load in VARIANTS:
        worst_a = worst_b = worst_z = None
        unstable, open_b = [], []
        for li in LOADS:
            for cl in CLOADS:
                net = Network(case_params(base, li, cl, 0, extra, per_load), elements)
                where = f"{LOADS[li][0]}, {cl} pF"
                ca, _ = margins(FREQ, net.probe(FREQ, "vpa", "vout", "vsense"))
                cb, _ = margins(FREQ, net.probe(FREQ, "vpb", "n2d", "pg"))
                if ca and (worst_a is None or ca[0][1] < worst_a[0]):
                    worst_a = (ca[0][1], where)
                for f, pm, _ in cb:
                    if worst_b is None or pm < worst_b[0]:
                        worst_b = (pm, fmt_f(f), where)
                s = net.poles()
                pair = least_damped(s)
                if pair and (worst_z is None or pair[1] < worst_z[0]):
                    worst_z = (pair[1], fmt_f(pair[0]), where)
                if any(x.real > 0 for x in s):
                    unstable.append(where)
                if open_rhp(case_params(base, li, cl, 0, extra, per_load), elements, "gmp"):
                    open_b.append(where)
        row((name,
             f"{worst_a[0]:.1f} deg ({worst_a[1]})",
             f"{worst_b[0]:.1f} deg at {worst_b[1]} ({worst_b[2]})",
             f"zeta {worst_z[0]:.3f} at {worst_z[1]} ({worst_z[2]})",
             ", ".join(unstable) or "none", ", ".join(open_b) or "none"))


if __name__ == "__main__":
    main()
