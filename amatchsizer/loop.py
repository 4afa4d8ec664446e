"""The regulator's small-signal model, its two loop probes and the closed forms of its poles.

The model is the network of Capacitor-less LDO Design Techniques for Portable
Applications in Nanometer CMOS, section 4.1.2 (figure 4.4), built device by device:
every transistor of the regulator at its operating point from the tables (gm, gds,
gmb, Cgs, Cgd, Cgb and the drain's transcapacitance Cdg), the divider with the body
capacitance that the kit's rppd puts at each end, Cm, Ct, Cc and the load capacitance. Its nodes n1, nt, N2 and VOUT are the figure's; the mirror
nodes nm and nf, the folding nodes and the pass-gate line's two ends N2 and PG are
the project's additions. C2 is therefore not one lumped capacitor: the pass
device's Cgs and Cgb sit from PG to VIN, its Cgd from PG to VOUT, and the second
stage's drains on N2, with Cc from N2 to VOUT on N2's side of the pass-gate break.

In the loop network the bias lines (vbn, vbp, vcn and the core's nodes), VIN, VREF
and VSS are AC grounds. The supply network drives VIN instead and carries the bias
core as live nodes, so that a line referenced to VIN moves with it. The load is an
ideal current source, so it adds nothing.

Each probe is a Middlebrook double injection at one break: a series voltage source
and a shunt current source, solved in turn, with 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
Probe A sits between VOUT (the return side) and VSENSE, probe B between N2 (the
return side) and PG. T is positive at DC for a negative loop.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigvals

from . import topology

GROUNDS = frozenset({"VSS", "VIN", "VREF", "vbn", "vbp", "vcn", "nr", "ns", "ns2", "ns3"})
# probe: (return side, forward side); the series source drives forward minus return
PROBES = {"A": ("VOUT", "VSENSE"), "B": ("N2", "PG")}
# each probe's open system: the device whose gate takes the probe's forward side loses the
# gate's control of its current (M2 keeps the part that its source, the tail, controls)
OPENED = {"A": "M2", "B": "MP"}
MOS = (topology.NMOS, topology.PMOS)
NODES = tuple(sorted({net for device, nets, _ in topology.DEVICES.values() for net in nets} - GROUNDS))


class LoopError(ValueError):
    pass


def frequencies(low=10.0, high=1e9, per_decade=40):
    """The model's frequency grid in Hz."""
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


@dataclass
class Network:
    """G and C of one or many operating points, with both probes' series sources.

    Rows and columns are NODES, then the branch of probe A and of probe B.
    """

    g: np.ndarray
    c: np.ndarray

    @property
    def size(self):
        return len(NODES) + len(PROBES)


def _index():
    index = {name: k for k, name in enumerate(NODES)}
    for k, probe in enumerate(PROBES):
        index[f"probe {probe}"] = len(NODES) + k
    return index


INDEX = _index()


def _stamp(m, a, b, value, index=INDEX):
    """A two-terminal admittance between nets a and b (a ground net drops out)."""
    ia, ib = index.get(a), index.get(b)
    if ia is not None:
        m[ia, ia] += value
    if ib is not None:
        m[ib, ib] += value
    if ia is not None and ib is not None:
        m[ia, ib] -= value
        m[ib, ia] -= value


def _controlled(m, out_plus, out_minus, ctl_plus, ctl_minus, value, index=INDEX):
    """A current value * (v(ctl_plus) - v(ctl_minus)) leaving out_plus and entering out_minus."""
    for out, so in ((out_plus, 1.0), (out_minus, -1.0)):
        row = index.get(out)
        if row is None:
            continue
        for ctl, sc in ((ctl_plus, 1.0), (ctl_minus, -1.0)):
            col = index.get(ctl)
            if col is not None:
                m[row, col] += so * sc * value


def network(devices, elements, opened=()):
    """G and C of one operating point.

    devices: each MOS device's small-signal row (gm_s, gds_s, gmb_s, cgs_f, cgd_f, cgb_f,
    cdg_f) by name. elements: the passive values by name, R1 and R2 in ohms, R1_END and
    R2_END (each resistor's body capacitance at each end) and CM, CT, CC and CL in farads. opened: devices whose gate no longer controls their current (a probe's
    open system).
    """
    n = len(NODES) + len(PROBES)
    g = np.zeros((n, n))
    c = np.zeros((n, n))
    _circuit(g, c, devices, elements, INDEX, topology.DEVICES, lambda name, net: net, opened)
    return g, c


def _circuit(g, c, devices, elements, index, names, net_of, opened=()):
    """Every element of names, each terminal on the net that net_of gives, and the probes'
    series sources; nets missing from index are grounds."""
    for name in names:
        kind, nets, _part = topology.DEVICES[name]
        nets = tuple(net_of(name, net) for net in nets)
        if all(net not in index for net in nets):
            continue
        if kind in MOS:
            row = devices.get(name)
            if row is None:
                raise LoopError(f"no operating point of {name}, which the model needs")
            d, gate, s, b = nets
            if name in opened:
                _controlled(g, d, s, "VSS", s, row["gm_s"], index)
            else:
                _controlled(g, d, s, gate, s, row["gm_s"], index)
            _controlled(g, d, s, b, s, row["gmb_s"], index)
            _stamp(g, d, s, row["gds_s"], index)
            _stamp(c, gate, s, row["cgs_f"], index)
            _stamp(c, gate, d, row["cgd_f"], index)
            _stamp(c, gate, b, row["cgb_f"], index)
            # the drain takes -j w Cdg v(gate) where a reciprocal Cgd gives only -j w Cgd
            _controlled(c, d, s, gate, s, -(row["cdg_f"] - row["cgd_f"]), index)
        elif kind == topology.RPPD:
            _stamp(g, nets[0], nets[1], 1.0 / _positive(elements, name), index)
            # the kit's rppd carries its body capacitance at both ends, to its bulk terminal
            end = _positive(elements, f"{name}_END")
            _stamp(c, nets[0], nets[2], end, index)
            _stamp(c, nets[1], nets[2], end, index)
        elif kind == topology.CMIM:
            _stamp(c, nets[0], nets[1], _positive(elements, name), index)
    _stamp(c, "VOUT", "VSS", _positive(elements, "CL"), index)
    for probe, (back, forward) in PROBES.items():
        branch = index[f"probe {probe}"]
        for net, sign in ((forward, 1.0), (back, -1.0)):
            g[index[net], branch] += sign
            g[branch, index[net]] += sign


def _positive(elements, name):
    value = elements.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise LoopError(f"{name} must be a positive value, got {value!r}")
    return float(value)


def stack(networks):
    """Many (G, C) pairs as one Network of arrays."""
    if not networks:
        raise LoopError("no operating points to model")
    return Network(np.array([g for g, _ in networks]), np.array([c for _, c in networks]))


def _rhs():
    """Four right-hand sides: each probe's voltage, then its current into the return side."""
    b = np.zeros((len(NODES) + len(PROBES), 2 * len(PROBES)))
    for k, (probe, (back, _)) in enumerate(PROBES.items()):
        b[len(NODES) + k, 2 * k] = 1.0
        b[INDEX[back], 2 * k + 1] = 1.0
    return b


def loop_gain(v_return, v_forward, i_branch):
    """Middlebrook's combination of the voltage and the current injection.

    With the voltage source, Tv = -v(return) / v(forward). With 1 A into the return
    side, -i_branch flows on into the forward side (the branch current runs from the
    forward to the return side inside the source), and Ti = (1 - i_fwd) / i_fwd.
    The combination is written with both sides multiplied by i_fwd, so that a forward
    side that takes no current (Ti infinite) gives T = Tv rather than nan.
    """
    tv = -v_return / v_forward
    i_fwd = -i_branch
    return (tv * (1.0 - i_fwd) - i_fwd) / (tv * i_fwd + 1.0 + i_fwd)


def probes(net, freq, chunk=64):
    """Loop gain of each probe at each point and frequency: {probe: array (points, freq)}."""
    freq = np.asarray(freq, dtype=float)
    b = _rhs()
    points = net.g.shape[0]
    found = {probe: np.empty((points, freq.size), dtype=complex) for probe in PROBES}
    s = 2j * math.pi * freq
    for start in range(0, points, chunk):
        g = net.g[start:start + chunk, None]
        c = net.c[start:start + chunk, None]
        a = g + s[None, :, None, None] * c
        x = np.linalg.solve(a, np.broadcast_to(b, a.shape[:2] + b.shape))
        for k, (probe, (back, forward)) in enumerate(PROBES.items()):
            xv, xi = x[..., 2 * k], x[..., 2 * k + 1]
            found[probe][start:start + chunk] = loop_gain(
                xv[..., INDEX[back]], xv[..., INDEX[forward]], xi[..., len(NODES) + k])
    return found


def poles(g, c):
    """Finite poles in rad/s of (G + s C) x = 0."""
    s = eigvals(-g, c)
    s = s[np.isfinite(s)]
    return s[np.abs(s) < 1e13]


def rhp_count(g, c):
    """How many poles lie in the right half plane (real part above 1 rad/s)."""
    return int(np.sum(poles(g, c).real > 1.0))


@dataclass(frozen=True)
class Margins:
    """One probe's reading at one point."""

    crossings: tuple      # (frequency, phase margin in degrees) at each unity crossing
    phase_margin: float   # the least over the crossings
    crossover_hz: float   # where that least margin is read
    gain_margin_db: float  # at the lowest -180 degree crossing, inf where there is none
    f180_hz: float        # that crossing's frequency, nan where there is none


def margins(freq, t):
    """Unity crossings, phase margins and the gain margin of one loop gain.

    The phase margin is 180 degrees plus the phase of T, taken into -180 to 180
    degrees. A loop gain with no unity crossing cannot be judged and fails.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.shape != t.shape or freq.size < 2 or not np.all(np.isfinite(t)):
        raise LoopError("a loop gain must be finite at every frequency of its grid")
    lf = np.log10(freq)
    lm = np.log10(np.abs(t))
    crossings = []
    for k in np.flatnonzero((lm[:-1] > 0) != (lm[1:] > 0)):
        x = lm[k] / (lm[k] - lm[k + 1])
        fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        tc = t[k] + x * (t[k + 1] - t[k])
        pm = (180.0 + math.degrees(math.atan2(tc.imag, tc.real)) + 180.0) % 360.0 - 180.0
        crossings.append((float(fc), float(pm)))
    if not crossings:
        raise LoopError(f"the loop gain has no unity crossing between {freq[0]:g} and {freq[-1]:g} Hz")
    gm, f180 = math.inf, math.nan
    neg = (t.real[:-1] < 0) & (t.real[1:] < 0) & ((t.imag[:-1] > 0) != (t.imag[1:] > 0))
    hits = np.flatnonzero(neg)
    if hits.size:
        k = hits[0]
        x = t.imag[k] / (t.imag[k] - t.imag[k + 1])
        gm = float(-20.0 * (lm[k] + x * (lm[k + 1] - lm[k])))
        f180 = float(10 ** (lf[k] + x * (lf[k + 1] - lf[k])))
    least = min(crossings, key=lambda item: item[1])
    return Margins(tuple(crossings), least[1], least[0], gm, f180)


# ---------------------------------------------------------------- supply network

SUPPLY = "VIN"
SUPPLY_GROUNDS = frozenset({"VSS", "VREF"})
# the start-up switches are off at the operating point, so they carry no small signal, and
# their own nodes ns, ns2 and ns3 drop out with them
SUPPLY_ELEMENTS = tuple(name for name, (_, _, part) in topology.DEVICES.items() if part != "start-up")
SUPPLY_NODES = tuple(sorted({net for name in SUPPLY_ELEMENTS for net in topology.DEVICES[name][1]}
                            - SUPPLY_GROUNDS - {SUPPLY}))


def supply_paths(elements=SUPPLY_ELEMENTS, circuit=None):
    """The paths by which VIN reaches the circuit: {name: element names}, in circuit order.

    Every element with a terminal on VIN injects. A diode-connected MOS device whose source
    sits on VIN makes its gate a line referenced to VIN, and a device biased from that line
    moves against its own source only as much as the line lets it, so the line's device and
    every device whose gate is on the line form one path. A path with such a line is named
    after it, any other after its element.
    """
    circuit = topology.DEVICES if circuit is None else circuit
    for name in elements:
        entry = circuit.get(name)
        if not isinstance(entry, tuple) or len(entry) != 3 or entry[0] not in topology.TERMINALS \
                or len(entry[1]) != len(topology.TERMINALS[entry[0]]):
            raise LoopError(f"{name} is no element of the circuit with its nets, got {entry!r}")
    injecting = [name for name in elements if SUPPLY in circuit[name][1]]
    lines = {}
    for name in injecting:
        kind, nets, _part = circuit[name]
        if kind in MOS and nets[0] == nets[1] and nets[2] == SUPPLY:
            lines[nets[1]] = name
    owner = {name: name for name in injecting}

    def root(name):
        while owner[name] != name:
            name = owner[name]
        return name

    for name in injecting:
        kind, nets, _part = circuit[name]
        if kind in MOS and nets[1] in lines:
            owner[root(name)] = root(lines[nets[1]])
    found = {}
    for name in injecting:
        found.setdefault(root(name), []).append(name)
    named = {}
    for members in found.values():
        line = [net for net, device in lines.items() if device in members]
        named[f"{sorted(line)[0]} line" if line else "+".join(members)] = tuple(members)
    return named


PATHS = supply_paths()


def _supply_index(paths):
    index = {name: k for k, name in enumerate(SUPPLY_NODES)}
    for probe in PROBES:
        index[f"probe {probe}"] = len(index)
    for path in paths:
        index[f"{SUPPLY} {path}"] = len(index)
    return index


SUPPLY_INDEX = _supply_index(PATHS)
UNKNOWNS = len(SUPPLY_NODES) + len(PROBES)


@dataclass
class SupplyNetwork:
    """The closed loop with VIN as an input, at one or many operating points.

    g and c hold the unknowns (SUPPLY_NODES, then both probes' series sources at zero,
    which tie VSENSE to VOUT and PG to N2); g_in and c_in hold one column for each path
    of PATHS, the admittance from its own copy of VIN into each unknown.
    """

    g: np.ndarray
    c: np.ndarray
    g_in: np.ndarray
    c_in: np.ndarray


def supply_network(devices, elements):
    """The supply network of one operating point; elements as for network, with RB and
    RB_END for the bias core's resistor."""
    path_of = {name: path for path, members in PATHS.items() for name in members}

    def net_of(name, net):
        return f"{SUPPLY} {path_of[name]}" if net == SUPPLY else net

    n = len(SUPPLY_INDEX)
    g = np.zeros((n, n))
    c = np.zeros((n, n))
    _circuit(g, c, devices, elements, SUPPLY_INDEX, SUPPLY_ELEMENTS, net_of)
    k = UNKNOWNS
    return SupplyNetwork(g[:k, :k], c[:k, :k], g[:k, k:], c[:k, k:])


def supply_stack(networks):
    if not networks:
        raise LoopError("no operating points to model")
    return SupplyNetwork(*(np.array([getattr(net, field) for net in networks])
                           for field in ("g", "c", "g_in", "c_in")))


def supply_response(net, freq, chunk=64):
    """VOUT for 1 V on VIN through each path alone: array (points, frequencies, paths).

    The network is linear in its inputs, so the paths add up to the whole response, and
    the response with one path switched off is the whole less that path.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    points = net.g.shape[0]
    found = np.empty((points, freq.size, len(PATHS)), dtype=complex)
    out = SUPPLY_INDEX["VOUT"]
    for start in range(0, points, chunk):
        part = slice(start, start + chunk)
        a = net.g[part, None] + s[None, :, None, None] * net.c[part, None]
        b = -(net.g_in[part, None] + s[None, :, None, None] * net.c_in[part, None])
        found[part] = np.linalg.solve(a, b)[..., out, :]
    if not np.all(np.isfinite(found)):
        raise LoopError("the supply network has no finite solution at every point and frequency")
    return found


def supply_gain(devices, elements, freq):
    """VOUT/VIN of the regulator as used, at one operating point and the frequencies given."""
    return supply_response(supply_stack([supply_network(devices, elements)]), freq)[0].sum(axis=-1)


def psrr_db(h):
    """Supply rejection -20 log10 |VOUT/VIN|; a gain that is not finite or is zero fails."""
    h = np.asarray(h, dtype=complex)
    if h.size == 0 or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise LoopError("a supply gain must be finite and non-zero at every frequency")
    return -20.0 * np.log10(np.abs(h))


# ---------------------------------------------------------------- closed forms

@dataclass(frozen=True)
class Lumped:
    """The figure 4.4 elements, taken from the same device rows as the network."""

    gm1: float
    r1: float
    c1: float
    gm2: float
    gmt1: float
    r2: float
    c2: float
    gmp: float
    rl: float
    gmf: float
    cl: float


def lumped(devices, elements):
    """gm1 is the pair's; R1 the mirror's and the cascode's output resistance at n1; gm2 is
    M10 through the mirror M11 to M13; gmt1 is M14 with its body; R2 the resistance at N2
    with M14 degenerated by M15; C2 the pass device's Cgg and the drain capacitance of
    M12, M13 and M14 (their Cgd); RL the pass device, M21 and the divider at VOUT; gmf is
    M10 through the mirrors M17 and M20 to M21."""
    d = devices

    def r(name):
        return 1.0 / d[name]["gds_s"]

    fold = 1.0 / (d["M5"]["gds_s"] + d["M3"]["gds_s"])
    cascode = r("M7") * (1.0 + (d["M7"]["gm_s"] + d["M7"]["gmb_s"]) * fold) + fold
    r1 = 1.0 / (d["M9"]["gds_s"] + 1.0 / cascode)
    c1 = d["M10"]["cgg_f"] + d["M7"]["cgd_f"] + d["M9"]["cgd_f"]
    gm2 = d["M10"]["gm_s"] * d["M13"]["gm_s"] / d["M11"]["gm_s"]
    gmt1 = d["M14"]["gm_s"] + d["M14"]["gmb_s"]
    m14 = d["M14"]["gds_s"] / (1.0 + gmt1 * r("M15"))
    r2 = 1.0 / (d["M12"]["gds_s"] + d["M13"]["gds_s"] + m14)
    c2 = d["MP"]["cgg_f"] + sum(d[name]["cgd_f"] for name in ("M12", "M13", "M14"))
    divider = elements["R1"] + elements["R2"]
    rl = 1.0 / (d["MP"]["gds_s"] + d["M21"]["gds_s"] + 1.0 / divider)
    gmf = d["M10"]["gm_s"] * d["M17"]["gm_s"] / d["M11"]["gm_s"] * d["M21"]["gm_s"] / d["M20"]["gm_s"]
    return Lumped(d["M2"]["gm_s"], r1, c1, gm2, gmt1, r2, c2, d["MP"]["gm_s"], rl, gmf, elements["CL"])


@dataclass(frozen=True)
class ClosedForms:
    """Equations 4.10 to 4.23 of section 4.1.2, in rad/s, with beta the divider's ratio."""

    adc: float
    dominant: float
    gbw: float
    p1: float
    p2: float
    p3: float
    crossover: float


def closed_forms(x, cm, ct, beta=0.5):
    """The thesis's p2 in both load cases is a1/a2 of the second factor of equation 4.9,
    a1 = (gm2 + gmt1) Ct / (gm2 gmt1) and a2 = C2 (gmt1 CL RL + Ct) / (gm2 gmp gmt1 RL),
    which gives equation 4.14 where gmt1 CL RL >> Ct (case I) and 4.22 where it is << Ct
    (case II)."""
    adc = x.gm1 * x.gm2 * x.gmp * x.r1 * x.r2 * x.rl
    dominant = 1.0 / (x.gm2 * x.gmp * x.r1 * x.r2 * x.rl * cm)
    gbw = x.gm1 / cm
    p1 = x.gm2 * x.gmt1 / ((x.gm2 + x.gmt1) * ct)
    p2 = (x.gm2 + x.gmt1) * x.gmp * ct * x.rl / (x.c2 * (x.gmt1 * x.cl * x.rl + ct))
    p3 = 1.0 / (x.rl * x.cl)
    return ClosedForms(adc, dominant, gbw, p1, p2, p3, beta * gbw)


def placement(worst, p1_gbw=2.0, p2_gbw=4.0, low=1e-14, high=1e-9):
    """Ct and Cm of the placement: Cm is the least for which p1 >= p1_gbw GBW at every
    point given, and Ct the least for which p2 >= p2_gbw GBW there too; the points given
    are the worst case of the thesis (zero load, the largest CL) at every corner, each as
    (Lumped, scale), where scale is that corner's capacitance over the drawn value.

    p1 = gm2 gmt1 / ((gm2 + gmt1) Ct) and GBW = gm1/Cm, so Cm = p1_gbw gm1 / p1 at the
    corner that asks most (the scale cancels in p1/GBW). p2 grows with Ct and GBW falls as
    Cm grows with it, so p2/GBW rises with Ct, and the least Ct is found by bisection.
    """
    if not worst:
        raise LoopError("the placement needs at least one worst-case point")

    def cm_for(ct):
        return max(p1_gbw * x.gm1 * (x.gm2 + x.gmt1) * ct / (x.gm2 * x.gmt1) for x, _ in worst)

    def short(ct):
        cm = cm_for(ct)
        return min(closed_forms(x, cm * scale, ct * scale).p2 / (p2_gbw * x.gm1 / (cm * scale))
                   for x, scale in worst) - 1.0

    if short(high) < 0:
        raise LoopError(f"no Ct up to {high * 1e12:g} pF places p2 at {p2_gbw:g} GBW")
    if short(low) >= 0:
        ct = low
    else:
        for _ in range(200):
            mid = math.sqrt(low * high)
            if short(mid) >= 0:
                high = mid
            else:
                low = mid
            if high / low < 1 + 1e-9:
                break
        ct = high
    return ct, cm_for(ct)
