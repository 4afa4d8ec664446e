import math
import shutil
import subprocess
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from amatchsizer import loop, regulator, stability, topology
from amatchsizer.lookup import Tables
from amatchsizer.tables import TableError, table_path

from conftest import CASES, ROOT

DESIGN = ROOT / "designs" / "ldo.toml"
BETA = 0.5
CL = 100e-12
TYPICAL = ("tt", 27.0, "typ", 1.8)
CHOICE = regulator.Choice(input_ratio=1.0, mirror_ratio=1.0, common_gate_ratio=1.0, feed_forward_units=15,
                          cm_f=10e-12, ct_f=3e-12, cc_f=4.5e-12)


@pytest.fixture(scope="module")
def plan():
    return regulator.load(DESIGN)


@pytest.fixture(scope="module")
def placed(plan, sizing_summary, device_tables):
    """The regulator with Cm and Ct placed over every table corner."""
    first = {k: v for k, v in sizing_summary.items() if k not in ("regulator", "stability")}
    reg = regulator.Regulator(plan, first, device_tables, regulator.passives(), CHOICE, pass_w_um=1200.0)
    targets = stability.load_targets(DESIGN, plan)
    ct, cm = stability.place(reg, targets, stability.table_corners(reg))
    return reg.with_capacitors(replace(CHOICE, cm_f=cm, ct_f=ct)), targets


def operating(reg, load_a):
    corner, temp, section, vin = TYPICAL
    devices = reg.point(corner, temp, section, vin, load_a)["devices"]
    return devices, stability.elements(reg, section, temp, CL)


@pytest.fixture(scope="module")
def typical(placed):
    """Zero load at tt, 27 C, 1.8 V and 100 pF, with its closed forms."""
    devices, values = operating(placed[0], 0.0)
    forms = loop.closed_forms(loop.lumped(devices, values), values["CM"], values["CT"], BETA)
    return devices, values, forms


def gain_a(g, c, freq):
    return loop.probes(loop.stack([(g, c)]), np.atleast_1d(np.asarray(freq, dtype=float)))["A"][0]


def ratio(a, b):
    return max(a / b, b / a)


# ---------------------------------------------------------------- closed forms against the nodal solution

def test_dc_loop_gain_against_closed_form(typical):
    devices, values, forms = typical
    g, c = loop.network(devices, values)
    dc = abs(gain_a(g, c, 1e-7)[0]) / BETA
    assert dc == pytest.approx(forms.adc, rel=0.15), f"nodal {dc:.4g}, closed form {forms.adc:.4g}"


def test_dominant_pole_against_closed_form(typical):
    devices, values, forms = typical
    g, c = loop.network(devices, values)
    dc = abs(gain_a(g, c, 1e-7)[0])
    found = 10 ** brentq(lambda x: abs(gain_a(g, c, 10 ** x)[0]) - dc / math.sqrt(2), -6, 1)
    expected = forms.dominant / (2 * math.pi)
    assert found == pytest.approx(expected, rel=0.2), f"nodal {found:.4g} Hz, closed form {expected:.4g} Hz"


def test_unity_crossing_against_closed_form(typical):
    devices, values, forms = typical
    g, c = loop.network(devices, values)
    found = 10 ** brentq(lambda x: math.log10(abs(gain_a(g, c, 10 ** x)[0])), 3, 8)
    expected = forms.crossover / (2 * math.pi)
    assert found == pytest.approx(expected, rel=0.25), f"nodal {found:.4g} Hz, closed form {expected:.4g} Hz"


@pytest.mark.parametrize("name", [
    pytest.param("p1", marks=pytest.mark.xfail(strict=True, reason=(
        "closed-form p1 (6.62e6 rad/s at tt 27 C 1.8 V, 0 A, 100 pF) has no pole of probe A's open "
        "system within a factor 1.5: the nearest are a real pole at 1.90e6 rad/s (2.63e6 with Cc "
        "taken out) and a complex pair of magnitude 1.63e7 rad/s. p2 lies only 2.7 times above p1, "
        "so the second factor of equation 4.9 has complex roots of magnitude 1.09e7 rad/s, not two "
        "real poles"))),
    "p2",
])
def test_closed_form_pole_against_open_system(typical, name):
    devices, values, forms = typical
    found = np.abs(loop.poles(*loop.network(devices, values, opened=(loop.OPENED["A"],))))
    expected = getattr(forms, name)
    nearest = min(found, key=lambda p: ratio(p, expected))
    shown = ", ".join(f"{p:.3g}" for p in sorted(found)[:6])
    assert ratio(nearest, expected) <= 1.5, \
        f"{name} {expected:.3g} rad/s, nearest pole {nearest:.3g} rad/s; lowest pole magnitudes {shown}"


# ---------------------------------------------------------------- closed forms by hand

def test_closed_forms_against_a_hand_calculation(typical):
    devices, values, forms = typical
    d = devices
    gm1 = d["M2"]["gm_s"]
    gm2 = d["M10"]["gm_s"] * d["M13"]["gm_s"] / d["M11"]["gm_s"]
    gmt1 = d["M14"]["gm_s"] + d["M14"]["gmb_s"]
    gmp = d["MP"]["gm_s"]
    c2 = d["MP"]["cgg_f"] + d["M12"]["cgd_f"] + d["M13"]["cgd_f"] + d["M14"]["cgd_f"]
    rl = 1.0 / (d["MP"]["gds_s"] + d["M21"]["gds_s"] + 1.0 / (values["R1"] + values["R2"]))
    cm, ct, cl = values["CM"], values["CT"], values["CL"]

    # case I of the thesis
    assert gmt1 * cl * rl > 100 * ct
    assert forms.gbw == pytest.approx(gm1 / cm, rel=0.01)
    assert forms.p1 == pytest.approx(gm2 * gmt1 / ((gm2 + gmt1) * ct), rel=0.01)
    assert forms.p2 == pytest.approx((gm2 + gmt1) * gmp * ct / (gmt1 * c2 * cl), rel=0.1)


def test_case_two_p2_against_a_hand_calculation(placed):
    """At 10 mA and 10 pF the load pole is far out, and p2 tends to (gm2 + gmt1) gmp RL / C2,
    equation 4.22."""
    devices, values = operating(placed[0], 1e-2)
    values = {**values, "CL": 10e-12}
    d = devices
    gm2 = d["M10"]["gm_s"] * d["M13"]["gm_s"] / d["M11"]["gm_s"]
    gmt1 = d["M14"]["gm_s"] + d["M14"]["gmb_s"]
    c2 = d["MP"]["cgg_f"] + d["M12"]["cgd_f"] + d["M13"]["cgd_f"] + d["M14"]["cgd_f"]
    rl = 1.0 / (d["MP"]["gds_s"] + d["M21"]["gds_s"] + 1.0 / (values["R1"] + values["R2"]))
    forms = loop.closed_forms(loop.lumped(devices, values), values["CM"], values["CT"], BETA)
    assert gmt1 * values["CL"] * rl < 0.2 * values["CT"]
    assert forms.p2 == pytest.approx((gm2 + gmt1) * d["MP"]["gm_s"] * rl / c2, rel=0.2)


def test_placement_meets_its_ratios_at_the_binding_point(placed):
    reg, targets = placed
    cl = max(targets.cl_f)
    p1_gbw, p2_gbw = [], []
    for corner, temp, section in stability.table_corners(reg):
        scale = stability.cap_scale(reg, section, temp)
        for vin in stability.supplies(reg):
            devices = reg.point(corner, temp, section, vin, 0.0)["devices"]
            x = loop.lumped(devices, stability.elements(reg, section, temp, cl))
            forms = loop.closed_forms(x, reg.choice.cm_f * scale, reg.choice.ct_f * scale)
            p1_gbw.append(forms.p1 / forms.gbw)
            p2_gbw.append(forms.p2 / forms.gbw)
    assert min(p1_gbw) == pytest.approx(2.0, rel=0.01)
    assert min(p2_gbw) == pytest.approx(4.0, rel=0.01)


# ---------------------------------------------------------------- both probes against ngspice

PROBE_VECTORS = {"A": ("vout", "vsense", "vpa"), "B": ("n2", "pg", "vpb")}


def spice_net(name, grounds=loop.GROUNDS):
    return "0" if name in grounds else name


def deck(devices, values, active, grounds=loop.GROUNDS, names=tuple(topology.DEVICES), quiet=()):
    """The linear network as a SPICE deck, with one source carrying the AC stimulus: a probe's,
    or Vin where VIN is no ground. The devices in quiet take their VIN terminals from ground."""
    lines = [f"regulator small-signal network, {active} injected"]

    def node(name, net):
        return "0" if name in quiet and net == "VIN" else spice_net(net, grounds)

    def two(element, a, b, value):
        if a != "0" or b != "0":
            lines.append(f"{element} {a} {b} {value:.17g}")

    def vccs(element, out_plus, out_minus, ctl_plus, ctl_minus, value):
        nets = [out_plus, out_minus, ctl_plus, ctl_minus]
        if value != 0 and nets[0] != nets[1] and nets[2] != nets[3]:
            lines.append(f"{element} {' '.join(nets)} {value:.17g}")

    for name in names:
        kind, nets, _part = topology.DEVICES[name]
        nets = tuple(node(name, n) for n in nets)
        if kind not in (topology.NMOS, topology.PMOS) or all(n == "0" for n in nets):
            continue
        row = devices[name]
        d, g, s, b = nets
        vccs(f"G{name}m", d, s, g, s, row["gm_s"])
        vccs(f"G{name}b", d, s, b, s, row["gmb_s"])
        two(f"R{name}ds", d, s, 1.0 / row["gds_s"])
        for label, other, value in (("gs", s, row["cgs_f"]), ("gd", d, row["cgd_f"]), ("gb", b, row["cgb_f"])):
            if value > 0:
                two(f"C{name}{label}", g, other, value)

        # (cdg - cgd) dv(g, s)/dt flows from source to drain inside the device. F takes the
        # capacitor's current out of its first node, so its gain is -1, and a negative
        # transcapacitance keeps the capacitor positive and flips F instead.
        trans = row["cdg_f"] - row["cgd_f"]
        if trans != 0 and g != s and d != s:
            lines += [f"E{name}t t{name} 0 {g} {s} 1",
                      f"C{name}t t{name} u{name} {abs(trans):.17g}",
                      f"V{name}t u{name} 0 0",
                      f"F{name}t {d} {s} V{name}t {-math.copysign(1.0, trans):g}"]

    for name in names:
        kind, nets, _part = topology.DEVICES[name]
        nets = tuple(node(name, n) for n in nets)
        if kind in (topology.RPPD, topology.CMIM) and not all(n == "0" for n in nets):
            two(name, nets[0], nets[1], values[name])
        if kind == topology.RPPD and not all(n == "0" for n in nets):
            two(f"C{name}p", nets[0], nets[2], values[f"{name}_END"])
            two(f"C{name}m", nets[1], nets[2], values[f"{name}_END"])
    two("CL", "VOUT", "0", values["CL"])
    if "VIN" not in grounds:
        lines.append(f"Vin VIN 0 0{' ac 1' if active == 'Vin' else ''}")

    # probes
    stimulus = {key: " ac 1" if key == active else "" for key in ("Vpa", "Vpb", "Ia", "Ib")}
    lines += [f"Vpa VSENSE VOUT 0{stimulus['Vpa']}",
              f"Vpb PG N2 0{stimulus['Vpb']}",
              f"Ia 0 VOUT 0{stimulus['Ia']}",
              f"Ib 0 N2 0{stimulus['Ib']}"]
    vectors = " ".join(f"v({v}) v({f}) i({i})" for v, f, i in PROBE_VECTORS.values())
    lines += [".control", "set wr_singlescale", "set numdgt=17", "ac dec 20 10 1g",
              f"wrdata {active}.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, active, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / f"{active}.cir").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{active}.cir"], cwd=folder, capture_output=True, text=True)
    found = folder / f"{active}.txt"
    assert run.returncode == 0, f"ngspice exited {run.returncode}: {run.stdout[-2000:]}{run.stderr[-2000:]}"
    assert found.is_file() and found.stat().st_size > 0, f"ngspice wrote no data: {run.stdout[-2000:]}"
    data = np.loadtxt(found)
    assert data.ndim == 2 and data.shape == (161, 13), f"{found}: shape {data.shape}"
    freq = data[:, 0]
    columns = data[:, 1::2] + 1j * data[:, 2::2]
    names = [n for triple in PROBE_VECTORS.values() for n in triple]
    return freq, dict(zip(names, columns.T))


def test_probes_against_ngspice(placed, tmp_path):
    devices, values = operating(placed[0], 1e-4)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    runs = {}
    for active in ("Vpa", "Ia", "Vpb", "Ib"):
        runs[active] = run_ngspice(tmp_path, active, deck(devices, values, active))
    freq = runs["Vpa"][0]
    for active, (other, _) in runs.items():
        assert np.array_equal(other, freq), f"{active}: another frequency grid"

    model = loop.probes(loop.stack([loop.network(devices, values)]), freq)
    worst = {}
    for probe, voltage, current in (("A", "Vpa", "Ia"), ("B", "Vpb", "Ib")):
        back, forward, source = PROBE_VECTORS[probe]
        found = loop.loop_gain(runs[voltage][1][back], runs[voltage][1][forward], runs[current][1][source])
        difference = np.abs(found / model[probe][0] - 1)
        worst[probe] = (float(difference.max()), float(freq[difference.argmax()]))
    assert all(figure < 1e-3 for figure, _ in worst.values()), \
        ", ".join(f"probe {p}: {d:.3g} at {f:.4g} Hz" for p, (d, f) in worst.items())


# ---------------------------------------------------------------- margins

def analytic(freq, k=1e3, poles_hz=(1e3, 2e6, 5e6)):
    t = np.full(np.shape(freq), k, dtype=complex)
    for pole in poles_hz:
        t = t / (1 + 1j * np.asarray(freq) / pole)
    return t


def test_phase_margin_and_crossover_of_three_poles():
    freq = loop.frequencies()
    found = loop.margins(freq, analytic(freq))
    crossover = brentq(lambda f: abs(analytic(f)) - 1.0, 1e4, 1e8)
    margin = 180.0 + math.degrees(np.angle(analytic(crossover)))
    assert len(found.crossings) == 1
    assert found.phase_margin == pytest.approx(margin, abs=0.5)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_gain_margin_of_three_poles():
    freq = loop.frequencies()
    found = loop.margins(freq, analytic(freq))
    f180 = brentq(lambda f: analytic(f).imag, 1e6, 1e8)
    assert analytic(f180).real < 0
    assert found.gain_margin_db == pytest.approx(-20 * math.log10(abs(analytic(f180))), abs=0.2)
    assert found.f180_hz == pytest.approx(f180, rel=0.01)


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_least_of_two_crossings_is_taken_in_either_order(first, second):
    freq = loop.frequencies()
    x = np.log10(freq)
    # dips below 1 at 10^4.01 Hz and rises above it again at 10^6.01 Hz
    magnitude = 10 ** (0.25 * (x - 4.01) * (x - 6.01))
    phase = np.radians(np.interp(x, [4.01, 6.01], [first - 180.0, second - 180.0]))
    found = loop.margins(freq, magnitude * np.exp(1j * phase))
    assert [f for f, _ in found.crossings] == pytest.approx([10 ** 4.01, 10 ** 6.01], rel=0.01)
    assert [m for _, m in found.crossings] == pytest.approx([first, second], abs=0.5)
    assert found.phase_margin == pytest.approx(30.0, abs=0.5)
    assert found.crossover_hz == pytest.approx(10 ** 4.01 if first < second else 10 ** 6.01, rel=0.01)


def test_gain_just_above_unity_crosses():
    freq = loop.frequencies()
    found = loop.margins(freq, analytic(freq, 1.01, (1e3,)))
    assert found.crossover_hz == pytest.approx(1e3 * math.sqrt(1.01 ** 2 - 1), rel=0.01)


@pytest.mark.parametrize("k, poles_hz", [(0.99, (1e3,)), (10.0, ())])
def test_gain_that_never_crosses_unity_fails(k, poles_hz):
    freq = loop.frequencies()
    with pytest.raises(loop.LoopError, match="no unity crossing"):
        loop.margins(freq, analytic(freq, k, poles_hz))


def test_gain_with_nan_fails():
    freq = loop.frequencies()
    t = analytic(freq)
    t[100] = np.nan
    with pytest.raises(loop.LoopError, match="finite"):
        loop.margins(freq, t)


# ---------------------------------------------------------------- network

def test_missing_device_row_fails(typical):
    devices, values, _ = typical
    short = {name: row for name, row in devices.items() if name != "M13"}
    with pytest.raises(loop.LoopError, match="M13"):
        loop.network(short, values)


@pytest.mark.parametrize("name", ["R1", "R1_END", "CM", "CL"])
@pytest.mark.parametrize("value", [0.0, -1e-12, None])
def test_bad_element_value_fails(typical, name, value):
    devices, values, _ = typical
    values = dict(values)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(loop.LoopError, match=name):
        loop.network(devices, values)


def test_small_positive_element_is_taken(typical):
    devices, values, _ = typical
    g, c = loop.network(devices, {**values, "CM": 1e-18})
    assert c[loop.INDEX["n1"], loop.INDEX["VOUT"]] == pytest.approx(-1e-18, rel=1e-9)


def test_opening_the_pass_device_removes_only_its_gm(typical):
    devices, values, _ = typical
    g, c = loop.network(devices, values)
    g_open, c_open = loop.network(devices, values, opened=("MP",))
    removed = np.argwhere(g != g_open)
    assert removed.tolist() == [[loop.INDEX["VOUT"], loop.INDEX["PG"]]]
    assert g[tuple(removed[0])] - g_open[tuple(removed[0])] == pytest.approx(devices["MP"]["gm_s"], rel=1e-12)
    assert np.array_equal(c, c_open)


# ---------------------------------------------------------------- probe A as a return ratio

def test_probe_a_is_the_return_ratio_of_the_pair(typical):
    """The open system of probe A keeps M2's tail-controlled current, so only the gate's
    control is replaced by a unit test voltage."""
    devices, values, _ = typical
    g, c = loop.network(devices, values, opened=(loop.OPENED["A"],))
    gm = devices["M2"]["gm_s"]
    fold, tail, gate = loop.INDEX["fold2"], loop.INDEX["tail"], loop.INDEX["fb"]

    # a unit test voltage drives gm from fold2 into tail
    rhs = np.zeros(g.shape[0], dtype=complex)
    rhs[fold] -= gm
    rhs[tail] += gm
    x = np.linalg.solve(g + 2j * math.pi * 1e3 * c, rhs)

    # the loop is negative, so the control comes back as -RR times the one injected
    found = -x[gate]
    expected = gain_a(*loop.network(devices, values), 1e3)[0]
    assert abs(found / expected - 1) < 1e-3, f"return ratio {found:.4g}, probe A {expected:.4g}"


# ---------------------------------------------------------------- tables

def test_garbled_table_fails(plan, sizing_summary, device_tables, tmp_path):
    first = {k: v for k, v in sizing_summary.items() if k not in ("regulator", "stability")}
    table_path(tmp_path, topology.PMOS).symlink_to(device_tables.device(topology.PMOS).path)
    shutil.copy(CASES / "garbled_table.npz", table_path(tmp_path, topology.NMOS))
    with pytest.raises(TableError, match="not a readable table"):
        regulator.Regulator(plan, first, Tables(tmp_path), regulator.passives(), CHOICE,
                            pass_w_um=1200.0).point(*TYPICAL, 0.0)


def test_empty_table_folder_fails(plan, sizing_summary, tmp_path):
    first = {k: v for k, v in sizing_summary.items() if k not in ("regulator", "stability")}
    with pytest.raises(TableError, match="no table for"):
        regulator.Regulator(plan, first, Tables(tmp_path), regulator.passives(), CHOICE,
                            pass_w_um=1200.0).point(*TYPICAL, 0.0)
