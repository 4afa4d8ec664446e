"""The sizing's stability and load-step constraints, and the search that meets them.

Cm and Ct come from the placement of Capacitor-less LDO Design Techniques for Portable
Applications in Nanometer CMOS, section 4.1.2, as amatchsizer architecture (section
Small-signal model) revises it: p1 = 2 GBW at every load, p2 = 4 GBW at the worst
point (zero load, the largest CL, the corner where p2 is lowest) and p2 >= 4 GBW
elsewhere. The search takes the second stage's currents, M21's units (gmf and the pass
current at zero load) and Cc from the design file's lists, cheapest quiescent current
first, and keeps the first candidate that holds every constraint at every load point:
both probes' phase margins, no closed-loop right-half-plane pole, the load-step
estimate of both edges, the quiescent current and the MIM area.
"""

import itertools
import math
import time
from dataclasses import dataclass, replace

import numpy as np

from . import loadstep, loop, regulator
from .files import read_toml

# every constraint the sizing holds: (figure, sense, unit, scale for printing)
CONSTRAINTS = {
    "p1_gbw": ("p1 / GBW", "min", "", 1.0),
    "p2_gbw": ("p2 / GBW", "min", "", 1.0),
    "phase_margin_a": ("phase margin, VOUT-VSENSE probe", "min", "deg", 1.0),
    "phase_margin_b": ("phase margin, N2-PG probe", "min", "deg", 1.0),
    "closed_loop_rhp": ("closed-loop right-half-plane poles", "max", "", 1.0),
    "dip": ("load-step undershoot estimate", "max", "mV", 1e3),
    "overshoot": ("load-step overshoot estimate", "max", "mV", 1e3),
    "iq": ("quiescent current at zero load", "max", "uA", 1e6),
    "mim_area": ("MIM area of Cm, Ct and Cc", "max", "um2", 1.0),
}
# the closed forms must hold their ratios to within this
PLACEMENT_TOLERANCE = 0.01
# the screening set: the limits corners' extremes, few loads, the smallest and largest CL
SCREEN_LOADS_A = (0.0, 1e-5, 1e-4, 1e-3, 1e-2)


class StabilityError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    p1_gbw: float
    p2_gbw: float
    phase_margin_min_deg: float
    step_max_v: float
    loads_a: tuple
    cl_f: tuple
    step_points: tuple   # (limits corner name, vin)
    step_light_a: float
    listed: dict          # constraint: best figure, in the figure's printed unit


def _number(table, key, where, low=0.0, high=math.inf):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not low < value <= high:
        raise StabilityError(f"{where}: {key} must be a number above {low:g} and at most {high:g}, "
                             f"got {value!r}")
    return float(value)


def listed_misses(entries, where):
    """Constraint name to its best figure, from a list of tables of constraint and best."""
    if not isinstance(entries, (list, tuple)):
        raise StabilityError(f"{where}: must be a list of tables")
    listed = {}
    for entry in entries:
        if not isinstance(entry, dict) or entry.get("constraint") not in CONSTRAINTS \
                or isinstance(entry.get("best"), bool) or not isinstance(entry.get("best"), (int, float)):
            raise StabilityError(f"{where}: each needs a constraint among "
                                 f"{', '.join(CONSTRAINTS)} and its best figure")
        listed[entry["constraint"]] = float(entry["best"])
    return listed


def load_targets(path, plan):
    data = read_toml(path, StabilityError, "design file")
    table = data.get("stability")
    if not isinstance(table, dict):
        raise StabilityError(f"{path}: no [stability] table")
    where = f"{path} [stability]"
    count = table.get("load_points")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise StabilityError(f"{where}: load_points must be a whole number of at least 2, got {count!r}")
    low = _number(table, "load_min_ua", where, high=plan.load_max_a * 1e6) * 1e-6
    loads = (0.0, *(float(x) for x in np.logspace(math.log10(low), math.log10(plan.load_max_a), count)))
    cls = table.get("cl_pf")
    if not isinstance(cls, list) or not cls or any(
            isinstance(c, bool) or not isinstance(c, (int, float)) or not c > 0 for c in cls):
        raise StabilityError(f"{where}: cl_pf must be a list of positive capacitances, got {cls!r}")
    points = table.get("step_points")
    names = {c.name: c for c in plan.corners}
    if not isinstance(points, list) or not points or any(
            not isinstance(p, dict) or p.get("corner") not in names
            or isinstance(p.get("vin"), bool) or not isinstance(p.get("vin"), (int, float)) for p in points):
        raise StabilityError(f"{where}: step_points must list tables of a limits corner and a vin")
    listed = listed_misses(data.get("listed_stability_miss", []), f"{path} [[listed_stability_miss]]")
    return Targets(
        p1_gbw=_number(table, "p1_gbw", where, high=100.0),
        p2_gbw=_number(table, "p2_gbw", where, high=100.0),
        phase_margin_min_deg=_number(table, "phase_margin_min_deg", where, high=90.0),
        step_max_v=_number(table, "step_max_mv", where, high=1000.0) * 1e-3,
        loads_a=loads,
        cl_f=tuple(sorted(float(c) * 1e-12 for c in cls)),
        step_points=tuple((p["corner"], float(p["vin"])) for p in points),
        step_light_a=_number(table, "step_light_ua", where, high=plan.load_max_a * 1e6) * 1e-6,
        listed=listed,
    )


def chosen(summary, design, tables):
    """The regulator at the choice that make sizing wrote, around its sized first stage."""
    try:
        found = summary["stability"]
        c = found["choice"]
        choice = regulator.Choice(c["input_ratio"], c["mirror_ratio"], c["common_gate_ratio"],
                                  c["feed_forward_units"], c["cm_f"], c["ct_f"], c["cc_f"])
        pass_w_um = found["pass_w_um"]
    except (KeyError, TypeError):
        raise StabilityError("the sizing summary holds no stability choice") from None
    first = {k: v for k, v in summary.items() if k not in ("regulator", "stability")}
    return regulator.Regulator(regulator.load(design), first, tables, regulator.passives(), choice, pass_w_um)


# ---------------------------------------------------------------- corners and elements

def table_corners(reg):
    """Every corner and temperature of the tables with its passives' section."""
    return [(corner, temp, regulator.SECTIONS[corner]) for corner, temp in reg._table_points()]


def limits_extremes(reg):
    """The limits corners' process and temperature, each once."""
    seen = []
    for c in reg.plan.corners:
        key = (c.process, c.temp, c.res)
        if key not in seen:
            seen.append(key)
    return seen


def supplies(reg):
    """The least and the greatest supply of the limits corners."""
    vdds = [c.vdd for c in reg.plan.corners]
    return tuple(sorted({min(vdds), max(vdds)}))


def cap_scale(reg, section, temp):
    """The MIM capacitors' value at one section and temperature over their typical value."""
    side = 30.0
    return reg.passives.cmim_f(side, side, section, temp) / reg.passives.cmim_f(side, side, "typ")


def elements(reg, section, temp, cl):
    divider = reg.first["divider"]
    arm = reg.passives.rppd_ohm(divider["w_um"], divider["l_um"], section, temp)
    end = reg.passives.rppd_end_f(divider["w_um"], divider["l_um"])
    width = reg.plan.core_resistor_w_um
    core = reg.passives.rppd_ohm(width, reg.core_l_um, section, temp)
    core_end = reg.passives.rppd_end_f(width, reg.core_l_um)
    scale = cap_scale(reg, section, temp)
    values = {name: value * scale for name, value in reg.choice.capacitors().items()}
    return {"R1": arm, "R2": arm, "R1_END": end, "R2_END": end, "RB": core, "RB_END": core_end, "CL": cl,
            **values}


# ---------------------------------------------------------------- placement

def place(reg, targets, corners):
    """Ct and Cm from the placement over every corner at zero load and the largest CL.

    The full load joins them: p1 moves by about a percent with the load as the second
    stage's drains follow the pass gate, and Cm must hold p1 = 2 GBW there too.
    """
    worst = []
    cl = max(targets.cl_f)
    for corner, temp, section in corners:
        for vin in supplies(reg):
            for load in (0.0, reg.plan.load_max_a):
                point = reg.point(corner, temp, section, vin, load)
                worst.append((loop.lumped(point["devices"], elements(reg, section, temp, cl)),
                              cap_scale(reg, section, temp)))
    return loop.placement(worst, targets.p1_gbw, targets.p2_gbw)


# ---------------------------------------------------------------- loop check

@dataclass(frozen=True)
class Reading:
    corner: str
    temp: float
    vin: float
    load_a: float
    cl_f: float
    a: loop.Margins
    b: loop.Margins
    open_rhp_a: int
    open_rhp_b: int
    closed_rhp: int
    p1_gbw: float
    p2_gbw: float
    forms: loop.ClosedForms

    @property
    def where(self):
        return f"{self.corner} {self.temp:g} C {self.vin:g} V {self.load_a * 1e3:.4g} mA {self.cl_f * 1e12:g} pF"


def check(reg, corners, loads, cls, freq=None, eigen=True):
    """Both probes, pole counts and closed forms at every corner, supply, load and CL."""
    freq = loop.frequencies() if freq is None else freq
    keys, nets, extra = [], [], []
    for corner, temp, section in corners:
        scale = cap_scale(reg, section, temp)
        cm, ct = reg.choice.cm_f * scale, reg.choice.ct_f * scale
        for vin in supplies(reg):
            for load in loads:
                point = reg.point(corner, temp, section, vin, load)
                for cl in cls:
                    values = elements(reg, section, temp, cl)
                    g, c = loop.network(point["devices"], values)
                    keys.append((corner, temp, vin, load, cl))
                    nets.append((g, c))
                    forms = loop.closed_forms(loop.lumped(point["devices"], values), cm, ct)
                    counts = (0, 0, 0)
                    if eigen:
                        counts = tuple(loop.rhp_count(*loop.network(point["devices"], values, opened=(name,)))
                                       for name in (loop.OPENED["A"], loop.OPENED["B"])) + (loop.rhp_count(g, c),)
                    extra.append((forms, counts))
    gains = loop.probes(loop.stack(nets), freq)
    readings = []
    for k, (corner, temp, vin, load, cl) in enumerate(keys):
        forms, (open_a, open_b, closed) = extra[k]
        readings.append(Reading(corner, temp, vin, load, cl, loop.margins(freq, gains["A"][k]),
                                loop.margins(freq, gains["B"][k]), open_a, open_b, closed,
                                forms.p1 / forms.gbw, forms.p2 / forms.gbw, forms))
    return readings


def loop_figures(readings):
    """The worst reading of each loop constraint, with where."""
    def least(key):
        row = min(readings, key=key)
        return key(row), row.where

    found = {
        "p1_gbw": least(lambda r: r.p1_gbw),
        "p2_gbw": least(lambda r: r.p2_gbw),
        "phase_margin_a": least(lambda r: r.a.phase_margin),
        "phase_margin_b": least(lambda r: r.b.phase_margin),
    }
    row = max(readings, key=lambda r: r.closed_rhp)
    found["closed_loop_rhp"] = (float(row.closed_rhp), row.where)
    return found


def step_figures(reg, targets):
    """The load-step estimate of both edges at each step point and CL; the worst of each."""
    by_name = {c.name: c for c in reg.plan.corners}
    rows = []
    for name, vin in targets.step_points:
        c = by_name[name]
        scale = cap_scale(reg, c.cap, c.temp)
        caps = {key: value * scale for key, value in reg.choice.capacitors().items()}
        for cl in targets.cl_f:
            found = loadstep.estimate(reg, c.process, c.temp, c.res, vin, caps, cl, targets.step_light_a,
                                      reg.plan.load_max_a, reg.plan.edge_s)
            rows.append({"corner": name, "vin": vin, "cl_f": cl, **found})
    figures = {}
    for key, field in (("dip", "dip_v"), ("overshoot", "overshoot_v")):
        row = max(rows, key=lambda r: r[field])
        figures[key] = (row[field], f"{row['corner']} {row['vin']:g} V {row['cl_f'] * 1e12:g} pF")
    return figures, rows


def iq_figure(reg):
    worst = None
    for c in reg.plan.corners:
        for vin in supplies(reg):
            total = reg.point(c.process, c.temp, c.res, vin, 0.0)["iq"]["total"]
            if worst is None or total > worst[0]:
                worst = (total, f"{c.name} {vin:g} V")
    return worst


def mim_figure(reg):
    return sum(cap["area_um2"] for cap in reg.capacitors.values()), "Cm, Ct and Cc"


def limits(targets, plan):
    return {"p1_gbw": targets.p1_gbw * (1 - PLACEMENT_TOLERANCE),
            "p2_gbw": targets.p2_gbw * (1 - PLACEMENT_TOLERANCE),
            "phase_margin_a": targets.phase_margin_min_deg,
            "phase_margin_b": targets.phase_margin_min_deg,
            "closed_loop_rhp": 0.0,
            "dip": targets.step_max_v,
            "overshoot": targets.step_max_v,
            "iq": plan.iq_max_a,
            "mim_area": plan.mim_area_max_um2}


def met(name, figure, limit):
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (figure, limit)):
        raise StabilityError(f"{name}: a figure or limit is not a number: {figure!r}, {limit!r}")
    return figure >= limit if CONSTRAINTS[name][1] == "min" else figure <= limit


def shortfall(name, figure, limit):
    """How far a figure lies past its limit, relative to the limit (0 when met)."""
    if met(name, figure, limit):
        return 0.0
    scale = max(abs(limit), 1.0) if name == "closed_loop_rhp" else abs(limit)
    return abs(figure - limit) / scale


# ---------------------------------------------------------------- search

SEARCHED = tuple(CONSTRAINTS)
# candidates checked in full before the sizing settles for the least shortfall
FULL_CHECKS = 4


@dataclass
class Candidate:
    choice: regulator.Choice
    pass_w_um: float
    figures: dict
    worst: float   # the largest shortfall over the searched constraints


def _choices(plan):
    s = plan.search
    for ir, k, cr, units in itertools.product(s["input_ratio"], s["mirror_ratio"], s["common_gate_ratio"],
                                              s["feed_forward_units"]):
        yield regulator.Choice(ir, k, cr, units, 1e-12, 1e-12, max(s["cc_pf"]) * 1e-12)


def evaluate(reg, targets, corners, loads, cls, freq, eigen, steps=True):
    """Every constraint's worst figure for one regulator, with where."""
    figures = loop_figures(check(reg, corners, loads, cls, freq, eigen))
    figures["iq"] = iq_figure(reg)
    figures["mim_area"] = mim_figure(reg)
    if steps:
        found, _ = step_figures(reg, targets)
        figures.update(found)
    return figures


def worst_shortfall(figures, bounds):
    return max(shortfall(name, figures[name][0], bounds[name]) for name in SEARCHED if name in figures)


def screen(plan, first_stage, tables, passives, targets, log=print):
    """Candidates in order of quiescent current, each with Cc from the list and Cm and Ct
    placed, judged on the screening set; yields every one, with its shortfall."""
    bounds = limits(targets, plan)
    started = time.monotonic()
    ranked = []
    for choice in _choices(plan):
        reg = regulator.Regulator(plan, first_stage, tables, passives, choice, max(plan.pass_w_um))
        ranked.append((iq_figure(reg)[0], choice.feed_forward_units, choice))
    ranked.sort(key=lambda item: item[:2])
    log(f"stability search: {len(ranked)} second stages ranked by quiescent current in "
        f"{time.monotonic() - started:.1f} s")
    freq = loop.frequencies()
    count = 0
    for _, _, choice in ranked:
        base = regulator.Regulator(plan, first_stage, tables, passives, choice, max(plan.pass_w_um))
        for cc in sorted(plan.search["cc_pf"]):
            trial = replace(choice, cc_f=cc * 1e-12)
            # the pass device's floor moves with the second stage and with Cc's charge
            reg = base.with_capacitors(trial)
            reg.pass_choice = reg._choose_pass()
            ct, cm = place(reg, targets, table_corners(reg))
            reg = reg.with_capacitors(replace(trial, cm_f=cm, ct_f=ct))
            figures = evaluate(reg, targets, limits_extremes(reg), SCREEN_LOADS_A,
                               (min(targets.cl_f), max(targets.cl_f)), freq, False, steps=False)
            if worst_shortfall(figures, bounds) == 0.0:
                figures.update(step_figures(reg, targets)[0])
            count += 1
            yield Candidate(reg.choice, reg.pass_choice, figures, worst_shortfall(figures, bounds))
    log(f"stability search: {count} candidates on the screening set in {time.monotonic() - started:.1f} s")


def full(plan, first_stage, tables, passives, targets, choice):
    """One candidate with its pass device re-chosen and Cm and Ct placed again, checked at
    every load point."""
    for _ in range(3):
        reg = regulator.Regulator(plan, first_stage, tables, passives, choice)
        ct, cm = place(reg, targets, table_corners(reg))
        placed = replace(choice, cm_f=cm, ct_f=ct)
        if math.isclose(cm, choice.cm_f, rel_tol=1e-6) and math.isclose(ct, choice.ct_f, rel_tol=1e-6):
            break
        choice = placed
    reg = regulator.Regulator(plan, first_stage, tables, passives, choice)
    readings = check(reg, table_corners(reg), targets.loads_a, targets.cl_f)
    figures = loop_figures(readings)
    figures["iq"] = iq_figure(reg)
    figures["mim_area"] = mim_figure(reg)
    steps, step_rows = step_figures(reg, targets)
    figures.update(steps)
    return reg, readings, figures, step_rows


def size(plan, first_stage, tables, passives, targets, log=print):
    """The cheapest candidate that holds every searched constraint on the screening set and
    then at every load point. If none does within FULL_CHECKS full checks, the one with the
    least shortfall is kept, and its misses must be listed."""
    bounds = limits(targets, plan)
    tried, checked = [], []
    started = time.monotonic()
    for candidate in screen(plan, first_stage, tables, passives, targets, log):
        tried.append(candidate)
        if candidate.worst > 0.0:
            continue
        found = full(plan, first_stage, tables, passives, targets, candidate.choice)
        checked.append((worst_shortfall(found[2], bounds), found))
        log(f"stability check: {len(found[1])} load points of M10 {candidate.choice.input_ratio:g} IB, "
            f"M13/M11 {candidate.choice.mirror_ratio:g}, M14 {candidate.choice.common_gate_ratio:g} IB, "
            f"M21 {candidate.choice.feed_forward_units} units, Cc {candidate.choice.cc_f * 1e12:g} pF: "
            f"shortfall {checked[-1][0]:.3g}")
        if checked[-1][0] == 0.0 or len(checked) >= FULL_CHECKS:
            break
    if not checked:
        best = min(tried, key=lambda c: c.worst)
        checked.append((None, full(plan, first_stage, tables, passives, targets, best.choice)))
    _, (reg, readings, figures, step_rows) = min(
        checked, key=lambda item: -1.0 if item[0] is None else item[0])
    seconds = time.monotonic() - started
    log(f"stability sizing: {len(tried)} candidates screened, {len(checked)} checked in full, {seconds:.1f} s")
    return reg, readings, figures, step_rows, tried, seconds


# ---------------------------------------------------------------- verdicts and report

def faults(figures, targets, plan):
    """Constraints missed and not listed, or listed and now worse than their listed best."""
    bounds = limits(targets, plan)
    found = []
    for name, (figure, where) in figures.items():
        text, sense, unit, scale = CONSTRAINTS[name]
        if met(name, figure, bounds[name]):
            continue
        shown = figure * scale
        if name not in targets.listed:
            found.append(f"{text}: {shown:.4g} {unit} at {where}, against {sense} {bounds[name] * scale:.4g} {unit}")
        else:
            best = targets.listed[name]
            worse = shown < best - 1e-9 if sense == "min" else shown > best + 1e-9
            if worse:
                found.append(f"{text}: {shown:.4g} {unit} at {where}, worse than its listed best {best:.4g} {unit}")
    return found


def summary(reg, readings, figures, step_rows, tried, seconds, targets):
    bounds = limits(targets, reg.plan)
    worst_by_corner = {}
    for r in readings:
        key = (r.corner, r.temp)
        entry = worst_by_corner.setdefault(key, {"a": r, "b": r})
        if r.a.phase_margin < entry["a"].a.phase_margin:
            entry["a"] = r
        if r.b.phase_margin < entry["b"].b.phase_margin:
            entry["b"] = r
    c = reg.choice
    return {
        "choice": {"input_ratio": c.input_ratio, "mirror_ratio": c.mirror_ratio,
                   "common_gate_ratio": c.common_gate_ratio, "feed_forward_units": c.feed_forward_units,
                   "cm_f": c.cm_f, "ct_f": c.ct_f, "cc_f": c.cc_f},
        "pass_w_um": reg.pass_choice,
        "points": len(readings),
        "seconds": seconds,
        "figures": {name: {"figure": fig, "at": where, "limit": bounds[name],
                           "met": met(name, fig, bounds[name]), "listed": targets.listed.get(name)}
                    for name, (fig, where) in figures.items()},
        "per_corner": [{"corner": corner, "temp": temp,
                        "a": _reading(entry["a"], "a"), "b": _reading(entry["b"], "b")}
                       for (corner, temp), entry in worst_by_corner.items()],
        "open_loop_rhp": [{"where": r.where, "a": r.open_rhp_a, "b": r.open_rhp_b}
                          for r in readings if r.open_rhp_a or r.open_rhp_b],
        "steps": step_rows,
        "tried": [{"choice": [t.choice.input_ratio, t.choice.mirror_ratio, t.choice.common_gate_ratio,
                              t.choice.feed_forward_units, t.choice.cc_f], "pass_w_um": t.pass_w_um,
                   "shortfall": t.worst, "phase_margin_b": t.figures["phase_margin_b"][0],
                   "iq": t.figures["iq"][0]} for t in tried],
    }


def _reading(r, probe):
    m = r.a if probe == "a" else r.b
    crossed = math.isfinite(m.gain_margin_db)
    return {"where": r.where, "phase_margin": m.phase_margin, "crossover_hz": m.crossover_hz,
            "crossings": len(m.crossings),
            "gain_margin_db": m.gain_margin_db if crossed else None, "f180_hz": m.f180_hz if crossed else None,
            "open_rhp": r.open_rhp_a if probe == "a" else r.open_rhp_b}


def report(found):
    c = found["choice"]
    lines = ["# Stability and load step", "",
             f"Chosen: M10 at {c['input_ratio']:g} IB, M13 at {c['mirror_ratio']:g} times M11, M14 and M15 at "
             f"{c['common_gate_ratio']:g} IB, M21 of {c['feed_forward_units']} units; Cm {c['cm_f'] * 1e12:.2f} pF, "
             f"Ct {c['ct_f'] * 1e12:.2f} pF, Cc {c['cc_f'] * 1e12:.2f} pF; pass device {found['pass_w_um']:g} um.",
             "", f"Every figure over {found['points']} load points (every table corner and temperature, "
             f"both supplies, zero and the log-spaced loads, each CL), checked in {found['seconds']:.1f} s.", "",
             "| Constraint | Figure | Limit | At | Verdict |", "|---|---|---|---|---|"]
    for name, row in found["figures"].items():
        text, sense, unit, scale = CONSTRAINTS[name]
        verdict = "met" if row["met"] else ("missed, listed at best " f"{row['listed']:.4g}"
                                            if row["listed"] is not None else "MISSED")
        lines.append(f"| {text} | {row['figure'] * scale:.4g} {unit} | {sense} {row['limit'] * scale:.4g} {unit} | "
                     f"{row['at']} | {verdict} |")
    lines += ["", "## Least phase margin at each corner", "",
              "| Corner | VOUT-VSENSE: margin, crossover, gain margin | at | N2-PG: margin, crossover, gain margin | at |",
              "|---|---|---|---|---|"]
    for row in found["per_corner"]:
        cells = []
        for probe in ("a", "b"):
            r = row[probe]
            gm = "no -180 deg crossing" if r["gain_margin_db"] is None else f"{r['gain_margin_db']:.1f} dB"
            cells += [f"{r['phase_margin']:.1f} deg, {r['crossover_hz'] / 1e6:.3g} MHz, {gm}",
                      " ".join(r["where"].split()[3:])]
        lines.append(f"| {row['corner']} {row['temp']:g} C | " + " | ".join(cells) + " |")
    lines += ["", "## Open-loop right-half-plane poles", ""]
    if not found["open_loop_rhp"]:
        lines.append("None: with either probe's loop opened the system is stable at every point, so every "
                     "Bode reading above is a stability test.")
    else:
        lines += ["At these points the system with a probe's loop opened is unstable, so that probe's Bode "
                  "reading is not a stability test there.", "", "| At | VOUT-VSENSE | N2-PG |", "|---|---|---|"]
        for row in found["open_loop_rhp"]:
            lines.append(f"| {row['where']} | {row['a']} | {row['b']} |")
    lines += ["", "## Load-step estimate, 0.1 to 10 mA and back in 1 us", "",
              "| Corner | VIN (V) | CL (pF) | Undershoot (mV) | Overshoot (mV) |", "|---|---|---|---|---|"]
    for row in found["steps"]:
        lines.append(f"| {row['corner']} | {row['vin']:g} | {row['cl_f'] * 1e12:g} | {row['dip_v'] * 1e3:.1f} | "
                     f"{row['overshoot_v'] * 1e3:.1f} |")
    return "\n".join(lines) + "\n"
