"""Fast paths of the qfg variant: a quasi-floating gate on VOUT, its detectors and their bias.

One gate, coupled to VOUT through CQ and held at a replica's bias through a pseudo-resistor,
drives three devices. The overshoot detector's current in excess of a bleed is mirrored into
the pull-up of N2, a sink on the same gate pulls VOUT down, and the undershoot detector's
shortfall against a reference is mirrored into a pull-down of N2. A switch holds the gate at
its bias from power-up until some time after the bias core has started.
"""

import math
from dataclasses import dataclass

from .files import read_toml
from .kit import device_info
from .topology import CMIM, NMOS, PMOS

# the fast path's output counts as triggered at this current
TRIGGER_A = 1e-6

# in the dead zone the overshoot detector's drain sits this far below VIN, and the undershoot
# detector's drain this far above VSS
DEAD_ZONE_VDS_V = 0.1

# corners at which the sizing prints the trigger
TRIGGER_CORNERS = ("slow_cold", "fast_hot")

# The replica's copy of IB sees VIN less about the replica's VGS, and the bleed, once the
# detector starts to pull xo down, about a PMOS threshold below VIN.
REPLICA_GATE_V = 0.55
BLEED_VDS_V = 0.6


class FastPathError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    replica_ib: float
    copy_l_um: float
    detector_l_um: float
    detector_gm_id: float
    detector_units: int
    bleed_ratio: float
    sink_units: int
    undershoot_units: int
    undershoot_reference: float
    pullup: tuple        # mirror unit W, L and the output's units
    pulldown: tuple
    coupling_f: float
    pseudo: tuple        # W, L
    hold_switch: tuple
    hold_release: tuple
    hold_logic: tuple
    hold_f: float
    trigger_min_v: float
    trigger_max_v: float


def _number(table, key, where, low=0.0, high=math.inf, whole=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not low < value <= high or (whole and value != int(value)):
        kind = "a whole number" if whole else "a number"
        raise FastPathError(f"{where}: {key} must be {kind} above {low:g} and at most {high:g}, got {value!r}")
    return int(value) if whole else float(value)


def _geometry(table, key, where, device):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise FastPathError(f"{where}: {key} must be a table of w_um and l_um, got {entry!r}")
    info = device_info(device)
    w_um = _number(entry, "w_um", f"{where} {key}", high=100.0)
    l_um = _number(entry, "l_um", f"{where} {key}", high=100.0)
    if w_um < info.w_min_um or l_um < info.l_min_um:
        raise FastPathError(f"{where} {key}: {w_um:g}/{l_um:g} um is under the {device} minimum "
                            f"of {info.w_min_um:g}/{info.l_min_um:g} um")
    return w_um, l_um


def load(path):
    """The [fast_path] table of a design file."""
    data = read_toml(path, FastPathError, "design file")
    table = data.get("fast_path")
    where = f"{path} [fast_path]"
    if not isinstance(table, dict):
        raise FastPathError(f"{path}: no [fast_path] table")
    pullup = (*_geometry(table, "pullup", where, PMOS),
              _number(table["pullup"], "units", f"{where} pullup", high=200, whole=True))
    pulldown = (*_geometry(table, "pulldown", where, NMOS),
                _number(table["pulldown"], "units", f"{where} pulldown", high=200, whole=True))
    plan = Plan(
        replica_ib=_number(table, "replica_ib", where, high=1.0),
        copy_l_um=_number(table, "copy_l_um", where, high=10.0),
        detector_l_um=_number(table, "detector_l_um", where, high=10.0),
        detector_gm_id=_number(table, "detector_gm_id", where, high=40.0),
        detector_units=_number(table, "detector_units", where, high=50, whole=True),
        bleed_ratio=_number(table, "bleed_ratio", where, low=1.0, high=10.0),
        sink_units=_number(table, "sink_units", where, high=100, whole=True),
        undershoot_units=_number(table, "undershoot_units", where, high=50, whole=True),
        undershoot_reference=_number(table, "undershoot_reference", where, high=50.0),
        pullup=pullup,
        pulldown=pulldown,
        coupling_f=_number(table, "coupling_pf", where, high=10.0) * 1e-12,
        pseudo=_geometry(table, "pseudo_resistor", where, PMOS),
        hold_switch=_geometry(table, "hold_switch", where, NMOS),
        hold_release=_geometry(table, "hold_release", where, NMOS),
        hold_logic=_geometry(table, "hold_logic", where, PMOS),
        hold_f=_number(table, "hold_pf", where, high=10.0) * 1e-12,
        trigger_min_v=_number(table, "trigger_min_mv", where, high=500.0) * 1e-3,
        trigger_max_v=_number(table, "trigger_max_mv", where, high=500.0) * 1e-3,
    )
    if plan.undershoot_reference >= plan.undershoot_units:
        raise FastPathError(f"{where}: undershoot_reference {plan.undershoot_reference:g} must lie under "
                            f"undershoot_units {plan.undershoot_units}, or the undershoot path is on at rest")
    if plan.trigger_max_v <= plan.trigger_min_v:
        raise FastPathError(f"{where}: trigger_max_mv must lie above trigger_min_mv")
    return plan


# ---------------------------------------------------------------- sizes

def _row(device, w_um, l_um, instances=1, **extra):
    return {"device": device, "w_um": round(w_um, 3), "l_um": l_um, "instances": instances, "ng": 1,
            "part": "fast path", **extra}


def replica_point(tables, corner, temp, l_um, id_w):
    """The diode-connected replica's operating point: VDS equals VGS."""
    vds = 0.6
    for _ in range(4):
        found = tables.point(NMOS, corner, temp, l_um, vds, 0.0, id_w=id_w)
        vds = round(float(found["vgs"]), 3)
    return tables.point(NMOS, corner, temp, l_um, vds, 0.0, id_w=id_w), vds


def sizes(plan, tables, bias_width_um, bias_l_um, ib_a, passives):
    """Every fast-path device. The replica's width puts it at the design's gm/ID at tt, 27 C.
    The PMOS sources copy IB from the bias core's MB4 (bias_width_um at bias_l_um) by W/L, at
    the longer copy_l_um, because a copy at MB4's own length would be under half a micron
    wide, where a direct run reads 20 % off the tables."""
    replica_a = plan.replica_ib * ib_a
    unit = tables.point(NMOS, "tt", 27.0, plan.detector_l_um, 0.6, 0.0, gm_id=plan.detector_gm_id)
    unit_w = round(replica_a / unit["id_w"], 2)
    if unit_w < device_info(NMOS).w_min_um:
        raise FastPathError(f"the replica comes to {unit_w:g} um at gm/ID {plan.detector_gm_id:g}, under the "
                            f"{NMOS} minimum")
    copy = bias_width_um * plan.replica_ib * plan.copy_l_um / bias_l_um
    copy_l = plan.copy_l_um
    rest_a = replica_a * plan.detector_units
    side = passives.cmim_side_um(plan.coupling_f)
    hold_side = passives.cmim_side_um(plan.hold_f)
    ldet = plan.detector_l_um
    (pw, pl, pu), (nw, nl, nu) = plan.pullup, plan.pulldown
    found = {
        "MFB": _row(PMOS, copy, copy_l, current_a=replica_a),
        "MFR": _row(NMOS, unit_w, ldet, current_a=replica_a),
        "MFP": _row(PMOS, *plan.pseudo),
        "CQ": _row(CMIM, round(side, 2), round(side, 2), c_f=plan.coupling_f),
        "MFD": _row(NMOS, unit_w * plan.detector_units, ldet, plan.detector_units, current_a=rest_a),
        "MFL": _row(PMOS, copy * plan.detector_units * plan.bleed_ratio, copy_l,
                    current_a=rest_a * plan.bleed_ratio),
        "MFM": _row(PMOS, pw, pl),
        "MFU": _row(PMOS, pw * pu, pl, pu),
        "MFS": _row(NMOS, unit_w * plan.sink_units, ldet, plan.sink_units, current_a=replica_a * plan.sink_units),
        "MFE": _row(NMOS, unit_w * plan.undershoot_units, ldet, plan.undershoot_units,
                    current_a=replica_a * plan.undershoot_units),
        "MFQ": _row(PMOS, copy * plan.undershoot_reference, copy_l,
                    current_a=replica_a * plan.undershoot_reference),
        "MFN": _row(NMOS, nw, nl),
        "MFW": _row(NMOS, nw * nu, nl, nu),
        "MFI": _row(PMOS, *plan.hold_logic),
        "MFJ": _row(NMOS, *plan.hold_logic),
        "MFH": _row(PMOS, *plan.hold_logic),
        "MFK": _row(NMOS, *plan.hold_release),
        "CH": _row(CMIM, round(hold_side, 2), round(hold_side, 2), c_f=plan.hold_f),
        "MFG": _row(NMOS, *plan.hold_switch),
    }
    for name, row in found.items():
        if row["device"] in (NMOS, PMOS) and row["w_um"] / row["instances"] < device_info(row["device"]).w_min_um:
            raise FastPathError(f"{name} comes to {row['w_um'] / row['instances']:g} um a unit, under the "
                                f"{row['device']} minimum")
    return found


# ---------------------------------------------------------------- figures

def rest(plan, tables, found, corner, temp, bias_vsg, vin, vout):
    """Currents of the fast path at rest at one corner and supply, from the tables.

    The PMOS copies sit at MB4's source-gate voltage bias_vsg. The detector, sink and
    undershoot detector sit at the replica's VGS, each at its own drain voltage.
    """
    def copy(name, vds):
        row = found[name]
        return tables.point(PMOS, corner, temp, row["l_um"], vds, 0.0, vgs=bias_vsg)["id_w"] * row["w_um"]

    replica_a = copy("MFB", vin - REPLICA_GATE_V)
    unit_w = found["MFR"]["w_um"]
    _, vgs = replica_point(tables, corner, temp, plan.detector_l_um, replica_a / unit_w)

    def at(vds):
        return tables.point(NMOS, corner, temp, plan.detector_l_um, vds, 0.0, vgs=vgs)

    detector = at(vin - DEAD_ZONE_VDS_V)
    sink = at(vout)
    parts = {
        "replica": replica_a,
        "detector": detector["id_w"] * found["MFD"]["w_um"],
        "sink": sink["id_w"] * found["MFS"]["w_um"],
        "undershoot reference": copy("MFQ", vin - DEAD_ZONE_VDS_V),
    }
    gate_f = sum(at(vds)["cgg_w"] * found[name]["w_um"]
                 for name, vds in (("MFD", vin - DEAD_ZONE_VDS_V), ("MFS", vout), ("MFE", DEAD_ZONE_VDS_V)))
    return {"vgs_v": vgs, "gm_id": float(detector["gm_id"]), "detector_a": parts["detector"],
            "bleed_a": copy("MFL", BLEED_VDS_V), "gate_f": gate_f, "parts": parts,
            "total_a": sum(parts.values())}


def trigger(plan, state, coupling_f):
    """VOUT step at which the pull-up's output reaches TRIGGER_A, from the subthreshold law.

    The detector carries I0 exp(gm/ID dVg) with dVg the gate's share of the step; the bleed's
    current goes first, and the mirror multiplies the excess by its units.
    """
    units = plan.pullup[2]
    i0 = state["detector_a"]
    share = coupling_f / (coupling_f + state["gate_f"])
    gate = math.log((TRIGGER_A / units + state["bleed_a"]) / i0) / state["gm_id"]
    return {"gate_v": gate, "vout_v": gate / share, "share": share, "rest_a": i0}


def summary(plan, tables, found, limits_rows, vout, passives):
    """The fast path's line in the quiescent current at each limits corner and supply, and the
    trigger at TRIGGER_CORNERS."""
    rows, triggers, faults = [], {}, []
    for row in limits_rows:
        state = rest(plan, tables, found, row["corner"], row["temp"], row["devices"]["zero"]["MB4"]["vgs_v"],
                     row["vin"], vout)
        total = row["iq"]["total"] + state["total_a"]
        rows.append({"name": row["name"], "vin": row["vin"], "parts": state["parts"],
                     "fast_path_a": state["total_a"], "regulator_a": row["iq"]["total"], "total_a": total})
        if row["name"] in TRIGGER_CORNERS and row["vin"] == max(r["vin"] for r in limits_rows
                                                                 if r["name"] == row["name"]):
            side = found["CQ"]["w_um"]
            coupling = passives.cmim_f(side, side, row["cap"], row["temp"])
            triggers[row["name"]] = {"vin": row["vin"], **trigger(plan, state, coupling)}
    missing = [name for name in TRIGGER_CORNERS if name not in triggers]
    if missing:
        raise FastPathError(f"the limits corners hold no {', '.join(missing)}, where the trigger is printed")
    for name, found_trigger in triggers.items():
        if found_trigger["vout_v"] < plan.trigger_min_v:
            faults.append(f"fast path: the trigger at {name} is {found_trigger['vout_v'] * 1e3:.1f} mV, under "
                          f"{plan.trigger_min_v * 1e3:g} mV")
        if found_trigger["vout_v"] > plan.trigger_max_v:
            faults.append(f"fast path: the trigger at {name} is {found_trigger['vout_v'] * 1e3:.1f} mV, over "
                          f"{plan.trigger_max_v * 1e3:g} mV")
    return {"iq": rows, "trigger": triggers, "faults": faults}


def iq_faults(fast, limit_a):
    worst = max(fast["iq"], key=lambda row: row["total_a"])
    if worst["total_a"] > limit_a:
        return [f"quiescent current with the fast path: {worst['total_a'] * 1e6:.2f} uA at {worst['name']} "
                f"{worst['vin']:g} V, over {limit_a * 1e6:g} uA"]
    return []


def typical_points(plan, tables, found, vin, bias_vsg, vout):
    """Bias of each fast-path device that carries its current in saturation at rest, at tt,
    27 C, for the direct device check. The others sit in triode or off at rest."""
    state = rest(plan, tables, found, "tt", 27.0, bias_vsg, vin, vout)
    vgs = state["vgs_v"]
    return {"MFR": {"vgs_v": vgs, "vds_v": vgs, "vsb_v": 0.0},
            "MFD": {"vgs_v": vgs, "vds_v": vin - DEAD_ZONE_VDS_V, "vsb_v": 0.0},
            "MFS": {"vgs_v": vgs, "vds_v": vout, "vsb_v": 0.0},
            "MFB": {"vgs_v": bias_vsg, "vds_v": vin - vgs, "vsb_v": 0.0},
            "MFQ": {"vgs_v": bias_vsg, "vds_v": vin - DEAD_ZONE_VDS_V, "vsb_v": 0.0}}


def report(fast):
    parts = list(fast["iq"][0]["parts"])
    lines = ["# Fast paths", "",
             "## Quiescent current at zero load with the fast path (uA)", "",
             "| Corner | VIN (V) | " + " | ".join(parts) + " | fast path | regulator | total |",
             "|---|---|" + "---|" * (len(parts) + 3)]
    for row in fast["iq"]:
        lines.append(f"| {row['name']} | {row['vin']:g} | "
                     + " | ".join(f"{row['parts'][p] * 1e6:.3f}" for p in parts)
                     + f" | {row['fast_path_a'] * 1e6:.2f} | {row['regulator_a'] * 1e6:.2f} | "
                       f"{row['total_a'] * 1e6:.1f} |")
    lines += ["", "## Trigger", "",
              f"The VOUT step at which the pull-up's output reaches {TRIGGER_A * 1e6:g} uA, from the subthreshold "
              "law with the bleed and the gate's share of the step.", "",
              "| Corner | VIN (V) | Detector at rest (nA) | Gate share | Gate step (mV) | VOUT step (mV) |",
              "|---|---|---|---|---|---|"]
    for name, t in fast["trigger"].items():
        lines.append(f"| {name} | {t['vin']:g} | {t['rest_a'] * 1e9:.1f} | {t['share']:.3f} | "
                     f"{t['gate_v'] * 1e3:.1f} | {t['vout_v'] * 1e3:.1f} |")
    if fast["faults"]:
        lines += ["", "Misses:", ""] + [f"- {fault}" for fault in fast["faults"]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- direct run of the trigger

# the gate's offset is swept this far above its rest in steps of GATE_STEP_V
GATE_SPAN_V = 0.15
GATE_STEP_V = 2e-4
# the share of a VOUT step that reaches the gate is read at this frequency
SHARE_HZ = 1e5
# the pull-up's output is held at VIN less this
OUTPUT_DROP_V = 1.0


def _instances(name, row, nets):
    device = row["device"]
    count = int(row["instances"])
    width = row["w_um"] / count
    names = [name] if count == 1 else [f"{name}_{k}" for k in range(1, count + 1)]
    return [f"X{n} {' '.join(nets)} {device} w={width:.6g}u l={row['l_um']:.6g}u ng=1 m=1" for n in names]


def trigger_decks(fast_rows, bias_row, header, vin, ib_a):
    """Two decks of the fast path alone, fed by a copy of MB4 at the corner's IB: the gate
    forced above its rest, and VOUT driving the gate through CQ."""
    common = [header.rstrip("\n"),
              f"Vin vin 0 {vin:g}",
              f"Ib vbp 0 {ib_a:.6g}",
              *_instances("MB4", bias_row, ("vbp", "vbp", "vin", "vin")),
              *_instances("MFB", fast_rows["MFB"], ("vqn", "vbp", "vin", "vin")),
              *_instances("MFR", fast_rows["MFR"], ("vqn", "vqn", "0", "0")),
              *_instances("MFP", fast_rows["MFP"], ("qg", "0", "vqn", "vqn")),
              *_instances("MFD", fast_rows["MFD"], ("xo", "qg", "0", "0")),
              *_instances("MFL", fast_rows["MFL"], ("xo", "vbp", "vin", "vin")),
              *_instances("MFM", fast_rows["MFM"], ("xo", "xo", "vin", "vin")),
              *_instances("MFU", fast_rows["MFU"], ("n2", "xo", "vin", "vin")),
              *_instances("MFS", fast_rows["MFS"], ("vout", "qg", "0", "0")),
              *_instances("MFE", fast_rows["MFE"], ("xu", "qg", "0", "0")),
              *_instances("MFQ", fast_rows["MFQ"], ("xu", "vbp", "vin", "vin")),
              *_instances("MFN", fast_rows["MFN"], ("xu", "xu", "0", "0")),
              f"Vn2 n2 0 {vin - OUTPUT_DROP_V:g}"]
    side = fast_rows["CQ"]["w_um"]
    forced = common + ["Vout vout 0 1.2", "Vg qg 0 0.5",
                       ".control", "optran 1 1 1 0 10u 0", "op", "let vrest = v(vqn)",
                       f"let vtop = vrest + {GATE_SPAN_V:g}", "set gate0 = $&vrest",
                       f"dc vg $&vrest $&vtop {GATE_STEP_V:g}",
                       "let offset = v(qg) - $gate0", "let output = i(vn2)",
                       "wrdata trigger_gate.txt offset output", ".endc", ".end", ""]
    coupled = common + [f"XCQ qg vout cap_cmim w={side:.6g}u l={side:.6g}u m=1", "Vout vout 0 dc 1.2 ac 1",
                        ".control", "optran 1 1 1 0 10u 0", f"ac lin 1 {SHARE_HZ:g} {SHARE_HZ:g}",
                        "let share = mag(v(qg))", "wrdata trigger_share.txt share", ".endc", ".end", ""]
    return "\n".join(forced), "\n".join(coupled)


def _columns(path, count):
    import numpy as np

    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FastPathError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise FastPathError(f"{path}: expected {count} finite columns of ngspice's wrdata")
    return [data[:, 2 * k + 1] for k in range(count)]


def direct_trigger(fast_rows, bias_row, header, vin, ib_a, folder, executable="ngspice"):
    """The trigger of the fast path alone in ngspice: the gate's offset at which the pull-up
    sources TRIGGER_A into N2, over the share of a VOUT step that reaches the gate."""
    import numpy as np

    from .benchrun import ngspice

    forced, coupled = trigger_decks(fast_rows, bias_row, header, vin, ib_a)
    ngspice(forced, folder, "trigger_gate", executable)
    ngspice(coupled, folder, "trigger_share", executable)
    offset, output = _columns(f"{folder}/trigger_gate.txt", 2)
    # the pull-up's current enters Vn2 at its positive node, which ngspice counts as positive
    above = np.flatnonzero(output >= TRIGGER_A)
    if output[0] >= TRIGGER_A or above.size == 0:
        raise FastPathError(f"{folder}: the pull-up's output does not cross {TRIGGER_A * 1e6:g} uA over the "
                            f"sweep ({output[0] * 1e6:.3g} to {output[-1] * 1e6:.3g} uA)")
    k = above[0]
    gate = float(np.interp(TRIGGER_A, output[k - 1:k + 1], offset[k - 1:k + 1]))
    (share,) = _columns(f"{folder}/trigger_share.txt", 1)
    if not 0.0 < share[0] <= 1.0:
        raise FastPathError(f"{folder}: the gate's share of a VOUT step reads {share[0]:.4g}")
    return {"gate_v": gate, "share": float(share[0]), "vout_v": gate / float(share[0])}
