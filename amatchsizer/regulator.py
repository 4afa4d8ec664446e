"""DC sizing of the whole regulator around the matched first stage, from the device tables.

Every branch current is a fixed multiple of the constant-gm bias current, which
is solved from the tables at each corner with that corner's rppd. Node voltages
follow from the tables device by device, which gives each device's saturation
margin, the quiescent current and the pass device's operating point.
"""

import copy
import math
import re
from collections import OrderedDict, namedtuple
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import topology
from .files import read_toml
from .kit import pdk_root
from .tables import TableError

NMOS, PMOS = topology.NMOS, topology.PMOS

# the start-up devices are switches, so a saturation margin means nothing for them
SWITCHES = ("MS1", "MS2", "MS3", "MS4", "MS5")

# process corner of the tables against the resistor and capacitor sections it pairs with
SECTIONS = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


class RegulatorError(ValueError):
    pass


# ---------------------------------------------------------------- design file

@dataclass(frozen=True)
class Plan:
    """The design file's targets for the regulator around the matched first stage."""

    ib_a: float
    core_ratio: int
    core_resistor_w_um: float
    fold_v: float
    cascode_bias_l_um: float
    startup: dict
    input_l_um: float
    input_gm_id: float
    diode_l_um: float
    diode_gm_id: float
    common_gate_l_um: float
    common_gate_gm_id: float
    feed_source_ratio: float
    feed_subtract_ratio: float
    booster_l_um: float
    booster_gm_id: float
    pass_l_um: float
    pass_w_um: tuple
    pass_segments: int
    pass_fingers: int
    floor_margin_v: float
    load_max_a: float
    edge_s: float
    search: dict
    mim_side_max_um: float
    iq_max_a: float
    mim_area_max_um2: float
    listed_misses: tuple
    device_misses: tuple
    corners: tuple


@dataclass(frozen=True)
class Choice:
    """What the stability sizing chooses: second-stage currents in IB, M21's units and
    the three compensation capacitors."""

    input_ratio: float
    mirror_ratio: float
    common_gate_ratio: float
    feed_forward_units: int
    cm_f: float
    ct_f: float
    cc_f: float

    @property
    def pullup_ratio(self):
        """M12 carries M13's copy of M10 and M14's current."""
        return self.input_ratio * self.mirror_ratio + self.common_gate_ratio

    def capacitors(self):
        return {"CM": self.cm_f, "CT": self.ct_f, "CC": self.cc_f}


# the stability search: each a list in the design file's [stability.search]
SEARCH = {"input_ratio": "M10's current in IB (gm2)",
          "mirror_ratio": "M13 over M11 (gm2 and the pull-up M12)",
          "common_gate_ratio": "M14's and M15's current in IB (gmt1)",
          "feed_forward_units": "M21 in units of M20 (gmf and the pass current at zero load)",
          "cc_pf": "Cc (pF)"}


def search_lists(lists, where, keys=SEARCH):
    """The stability search's candidate lists, each sorted."""
    unknown = sorted(set(lists) - set(SEARCH))
    if unknown:
        raise RegulatorError(f"{where}: unknown search list {', '.join(unknown)}")
    search = {}
    for key in keys:
        values = lists.get(key)
        if not isinstance(values, list) or not values or any(
                isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0
                or (key == "feed_forward_units" and v != int(v)) for v in values):
            kind = "whole numbers" if key == "feed_forward_units" else "numbers"
            raise RegulatorError(f"{where}: {key} must be a list of positive {kind}, got {values!r}")
        search[key] = tuple(sorted(int(v) if key == "feed_forward_units" else float(v) for v in values))
    return search


def _section(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise RegulatorError(f"{path}: no [{key}] table")
    return value


def _value(table, key, where, low=0.0, high=math.inf, whole=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not low < value <= high or (whole and value != int(value)):
        kind = "a whole number" if whole else "a number"
        raise RegulatorError(f"{where}: {key} must be {kind} above {low:g} and at most {high:g}, "
                             f"got {value!r}")
    return int(value) if whole else float(value)


Corner = namedtuple("Corner", "name process temp vdd res cap")


def limits_corners(path):
    """The [[corner]] entries of a limits file, in its order."""
    data = read_toml(path, RegulatorError, "limits file")
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise RegulatorError(f"{path}: no [[corner]] entries")
    found = []
    for entry in corners:
        try:
            found.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]),
                                float(entry["vdd"]), str(entry.get("res", "typ")),
                                str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError):
            raise RegulatorError(f"{path}: a [[corner]] lacks name, process, temp or vdd") from None
    return tuple(found)


def load(path):
    path = Path(path)
    data = read_toml(path, RegulatorError, "design file")
    bias = _section(data, "bias", path)
    startup = _section(data, "startup", path)
    stage = _section(data, "second_stage", path)
    output = _section(data, "output", path)
    device = _section(data, "pass", path)
    caps = _section(data, "compensation", path)
    budget = _section(data, "budget", path)
    stability = _section(data, "stability", path)
    search = search_lists(_section(stability, "search", f"{path} [stability]"), f"{path} [stability.search]")

    where = f"{path} [startup]"
    sizes = {}
    for name in SWITCHES:
        entry = startup.get(name)
        if not isinstance(entry, dict):
            raise RegulatorError(f"{where}: no size for {name}")
        sizes[name] = (_value(entry, "w_um", f"{where} {name}"), _value(entry, "l_um", f"{where} {name}"))

    widths = device.get("w_um")
    if not isinstance(widths, list) or not widths or any(
            isinstance(w, bool) or not isinstance(w, (int, float)) or w <= 0 for w in widths):
        raise RegulatorError(f"{path} [pass]: w_um must be a list of positive widths, got {widths!r}")
    misses = budget.get("listed_misses", [])
    if not isinstance(misses, list) or any(m not in BUDGETS for m in misses):
        raise RegulatorError(f"{path} [budget]: listed_misses must name budgets among {', '.join(BUDGETS)}")
    device_misses = []
    entries = data.get("listed_device_miss", [])
    if not isinstance(entries, list):
        raise RegulatorError(f"{path}: listed_device_miss must be a list of [[listed_device_miss]] tables")
    for entry in entries:
        where = f"{path} [[listed_device_miss]]"
        if not isinstance(entry, dict) or not isinstance(entry.get("device"), str) \
                or entry.get("figure") not in ("id_w", "gm_id"):
            raise RegulatorError(f"{where}: each needs a device and a figure, id_w or gm_id")
        device_misses.append((entry["device"], entry["figure"], _value(entry, "error_pct", where)))
    limits = data.get("limits")
    if not isinstance(limits, str) or not limits:
        raise RegulatorError(f"{path}: limits must name the specification's limits file")

    return Plan(
        ib_a=_value(bias, "ib_ua", f"{path} [bias]") * 1e-6,
        core_ratio=_value(bias, "core_ratio", f"{path} [bias]", low=1, whole=True),
        core_resistor_w_um=_value(bias, "resistor_w_um", f"{path} [bias]"),
        fold_v=_value(bias, "fold_v", f"{path} [bias]", high=1.0),
        cascode_bias_l_um=_value(bias, "cascode_bias_l_um", f"{path} [bias]"),
        startup=sizes,
        input_l_um=_value(stage, "input_l_um", f"{path} [second_stage]"),
        input_gm_id=_value(stage, "input_gm_id", f"{path} [second_stage]", high=30),
        diode_l_um=_value(stage, "diode_l_um", f"{path} [second_stage]"),
        diode_gm_id=_value(stage, "diode_gm_id", f"{path} [second_stage]", high=30),
        common_gate_l_um=_value(stage, "common_gate_l_um", f"{path} [second_stage]"),
        common_gate_gm_id=_value(stage, "common_gate_gm_id", f"{path} [second_stage]", high=30),
        feed_source_ratio=_value(stage, "feed_source_ratio", f"{path} [second_stage]"),
        feed_subtract_ratio=_value(stage, "feed_subtract_ratio", f"{path} [second_stage]"),
        booster_l_um=_value(output, "booster_l_um", f"{path} [output]"),
        booster_gm_id=_value(output, "booster_gm_id", f"{path} [output]", high=30),
        pass_l_um=_value(device, "l_um", f"{path} [pass]"),
        pass_w_um=tuple(float(w) for w in sorted(widths)),
        pass_segments=_value(device, "segments", f"{path} [pass]", whole=True),
        pass_fingers=_value(device, "fingers", f"{path} [pass]", whole=True),
        floor_margin_v=_value(device, "floor_margin_v", f"{path} [pass]", high=1.0),
        load_max_a=_value(device, "load_max_ma", f"{path} [pass]") * 1e-3,
        edge_s=_value(device, "edge_us", f"{path} [pass]") * 1e-6,
        search=search,
        mim_side_max_um=_value(caps, "unit_side_max_um", f"{path} [compensation]"),
        iq_max_a=_value(budget, "iq_max_ua", f"{path} [budget]") * 1e-6,
        mim_area_max_um2=_value(budget, "mim_area_max_um2", f"{path} [budget]"),
        listed_misses=tuple(misses),
        device_misses=tuple(device_misses),
        corners=limits_corners(path.parent / limits),
    )


# ---------------------------------------------------------------- kit passives

def _number(pattern, text, where):
    found = re.search(pattern, text)
    if found is None:
        raise RegulatorError(f"{where}: no {pattern!r}")
    return float(found.group(1))


def _block(text, start, end, where):
    begin = text.find(start)
    if begin < 0:
        raise RegulatorError(f"{where}: no {start!r}")
    stop = text.find(end, begin + len(start))
    return text[begin:stop if stop > 0 else len(text)]


NUMBER = r"([-+0-9.eE]+)"


@dataclass(frozen=True)
class Passives:
    """rppd and cmim values of the kit's corner sections, read from its model files."""

    sheet_ohm: dict
    width_offset_um: float
    end_ohm_um: float
    tc1: float
    tc2: float
    end_tc1: float
    area_f_um2: dict
    side_f_um: float
    cap_tc1: float
    cap_tc2: float
    body_area_f_um2: float
    body_side_f_um: float
    head_um: float

    def rppd_ohm(self, w_um, l_um, section, temp):
        dt = temp - 27.0
        body = self.sheet_ohm[section] * l_um / (w_um + self.width_offset_um)
        return body * (1 + self.tc1 * dt + self.tc2 * dt * dt) \
            + self.end_ohm_um / w_um * (1 + self.end_tc1 * dt)

    def rppd_end_f(self, w_um, l_um):
        """The body capacitance that the kit's rppd puts at each end: half the area and the
        whole perimeter, head included, for an unbent resistor."""
        length = l_um + self.head_um
        return self.body_area_f_um2 * 0.5 * length * w_um + self.body_side_f_um * (length + w_um)

    def rppd_length_um(self, r_ohm, w_um):
        return (r_ohm - self.end_ohm_um / w_um) * (w_um + self.width_offset_um) / self.sheet_ohm["typ"]

    def cmim_f(self, w_um, l_um, section, temp=27.0):
        dt = temp - 27.0
        value = self.area_f_um2[section] * w_um * l_um + self.side_f_um * 2 * (w_um + l_um)
        return value * (1 + self.cap_tc1 * dt + self.cap_tc2 * dt * dt)

    def cmim_side_um(self, c_f):
        a, b = self.area_f_um2["typ"], 4 * self.side_f_um
        return (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)


def passives(models=None):
    models = Path(models) if models else pdk_root() / "libs.tech" / "ngspice" / "models"
    try:
        corners = (models / "cornerRES.lib").read_text()
        resistors = (models / "resistors_mod.lib").read_text()
        capacitors = (models / "capacitors_mod.lib").read_text()
        cap_corners = (models / "cornerCAP.lib").read_text()
    except OSError as error:
        raise RegulatorError(f"the kit's passive models cannot be read: {error}") from None

    sheet, area = {}, {}
    for section in ("typ", "wcs", "bcs"):
        block = _block(corners, f".LIB res_{section}\n", ".ENDL", "cornerRES.lib")
        sheet[section] = _number(r"rsh_rppd\s*=\s*" + NUMBER, block, f"cornerRES.lib res_{section}")
        block = _block(cap_corners, f".LIB cap_{section}\n", ".ENDL", "cornerCAP.lib")
        found = re.search(r"cap_carea\s*=\s*(?:([0-9.]+)\*)?" + NUMBER, block)
        if found is None:
            raise RegulatorError(f"cornerCAP.lib cap_{section}: no cap_carea")
        area[section] = float(found.group(1) or 1.0) * float(found.group(2))

    subckt = _block(resistors, ".subckt rppd ", ".ends", "resistors_mod.lib")
    model = _block(resistors, ".model res_rppd ", "\n.", "resistors_mod.lib")
    where = "resistors_mod.lib rppd"
    cmim = _block(capacitors, ".model cmim_core", "\n", "capacitors_mod.lib")
    return Passives(
        sheet_ohm=sheet,
        width_offset_um=(_number(r"weff=w\+" + NUMBER, subckt, where) * 1e6
                         + _number(r"\+xw=" + NUMBER, model, where)),
        end_ohm_um=2 * _number(r"rzspec=" + NUMBER, subckt, where) * 1e6,
        tc1=_number(r"\+tc1=" + NUMBER, model, where),
        tc2=_number(r"\+tc2=" + NUMBER, model, where),
        end_tc1=_number(r"\+tc1rc=" + NUMBER, model, where),
        area_f_um2=area,
        side_f_um=_number(r"CJSW=" + NUMBER, cmim, "capacitors_mod.lib cmim"),
        cap_tc1=_number(r"TC1=" + NUMBER, cmim, "capacitors_mod.lib cmim"),
        cap_tc2=_number(r"TC2=" + NUMBER, cmim, "capacitors_mod.lib cmim"),
        body_area_f_um2=_number(r"\+cax=" + NUMBER, subckt, where),
        body_side_f_um=_number(r"\+cpx=" + NUMBER, subckt, where),
        head_um=_number(r"\+lhead=" + NUMBER, subckt, where) * 1e6,
    )


# ---------------------------------------------------------------- device rows

BUDGETS = ("iq", "floor", "mim_area")


@dataclass
class Device:
    name: str
    device: str
    w_um: float
    l_um: float
    instances: int = 1
    ng: int = 1
    ratio: float = 0.0

    @property
    def unit_w_um(self):
        return self.w_um / self.instances


# curves kept for reuse; the oldest go first, because every load moves the pass-gate devices'
# VDS and a full check would otherwise hold gigabytes of them
_CURVES = OrderedDict()
CURVES_KEPT = 1000


def _lookup(tables, device, corner, temp, l_um, vds, vsb, clamp=False, **given):
    """One operating point; curves are kept per 1 mV of VDS and VSB, which the sizing cannot resolve.

    A bias outside the tables' axes fails, unless clamp is given: then it is taken at the
    nearer end of the axis, and the point's clamped lists each axis as (axis, asked, used).
    """
    table = tables.device(device.device)
    vds, vsb = round(vds, 3), round(vsb, 3)
    key = (table, corner, float(temp), device.l_um if l_um is None else l_um, vds, vsb, clamp)
    if key in _CURVES:
        _CURVES.move_to_end(key)
    else:
        _CURVES[key] = table.curve(corner, temp, key[3], vds, vsb, clamp=clamp)
        if len(_CURVES) > CURVES_KEPT:
            _CURVES.popitem(last=False)
    curve = _CURVES[key]
    found = curve.at(**given)
    if clamp:
        found["clamped"] = tuple(curve.clamped)
    return found


def _width(tables, device, l_um, current, gm_id, vds, vsb=0.0):
    point = tables.device(device).point("tt", 27.0, l_um, vds, vsb, gm_id=gm_id)
    return round(current / point["id_w"], 2)


_BIAS = {}

# devices whose drain sits on the pass-gate line, so that their bias moves with the load
LOAD_DEVICES = ("M12", "M13", "M14")


def _small_signal(found, current, w_um, gmb):
    """gm, gds, gmb and the gate capacitances of one device from its table point.

    Cgb is what Cgg leaves after Cgs and Cgd. Cdg, the drain's transcapacitance from the
    gate, comes back from ft = gm / (2 pi sqrt(Cgg^2 - Cdg^2)).
    """
    gm = found["gm_id"] * current
    cgg = found["cgg_w"] * w_um
    cgs = found["cgs_w"] * w_um
    cgd = found["cgd_w"] * w_um
    unity = gm / (2 * math.pi * found["ft"])
    return {"gm_s": gm, "gds_s": gm / found["gm_gds"], "gmb_s": gmb, "cgg_f": cgg, "cgs_f": cgs,
            "cgd_f": cgd, "cgb_f": max(cgg - cgs - cgd, 0.0),
            "cdg_f": math.sqrt(max(cgg * cgg - unity * unity, 0.0))}


class Regulator:
    """Sizes of every device, and the operating points that follow at one corner."""

    def __init__(self, plan, first_stage, tables, kit_passives, choice, pass_w_um=None):
        self.plan = plan
        self.choice = choice
        self.tables = tables
        self.passives = kit_passives
        self.first = first_stage
        self._states = {}
        ib = plan.ib_a
        devices = {}
        stage = first_stage["devices"]
        for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9"):
            row = stage[name]
            devices[name] = Device(name, row["device"], row["w_um"], row["l_um"], row["instances"],
                                   ratio=row["id_a"] / ib)

        # PMOS sources copy the tail's L and current density
        tail = devices["M1"]
        for name, ratio in (("MB3", 1.0), ("MB4", 1.0), ("MB5", 1.0), ("M12", choice.pullup_ratio),
                            ("M16", plan.feed_source_ratio)):
            devices[name] = Device(name, PMOS, round(tail.w_um * ratio / tail.ratio, 2), tail.l_um,
                                   ratio=ratio)

        # NMOS sinks are whole units of the folding sinks
        sink = devices["M4"]
        unit_ratio = sink.ratio / sink.instances
        for name, ratio in (("MB1", 1.0), ("MB2", float(plan.core_ratio)),
                            ("M15", choice.common_gate_ratio)):
            units = ratio / unit_ratio
            if abs(units - round(units)) > 1e-9:
                raise RegulatorError(f"{name}: {ratio:g} IB is not a whole number of folding-sink units")
            devices[name] = Device(name, NMOS, sink.unit_w_um * round(units), sink.l_um, round(units),
                                   ratio=ratio)
        devices["MB2"].ratio = 1.0

        # second stage from its gm/ID targets; M12 carries M13's copy of M10 and M14's current
        first = choice.input_ratio
        devices["M10"] = Device("M10", PMOS, _width(tables, PMOS, plan.input_l_um, first * ib, plan.input_gm_id,
                                                    0.8), plan.input_l_um, ratio=first)
        diode = _width(tables, NMOS, plan.diode_l_um, first * ib, plan.diode_gm_id, 0.9)
        devices["M11"] = Device("M11", NMOS, diode, plan.diode_l_um, ratio=first)
        devices["M13"] = Device("M13", NMOS, round(diode * choice.mirror_ratio, 2), plan.diode_l_um,
                                ratio=first * choice.mirror_ratio)
        devices["M14"] = Device("M14", NMOS, _width(tables, NMOS, plan.common_gate_l_um,
                                                    choice.common_gate_ratio * ib, plan.common_gate_gm_id,
                                                    1.0, 0.3),
                                plan.common_gate_l_um, ratio=choice.common_gate_ratio)
        # M17 copies M11 into nf at feed_subtract_ratio IB, whatever M10 carries
        devices["M17"] = Device("M17", NMOS, round(diode * plan.feed_subtract_ratio / first, 2), plan.diode_l_um,
                                ratio=plan.feed_subtract_ratio)
        booster_ratio = plan.feed_source_ratio - plan.feed_subtract_ratio
        if booster_ratio <= 0:
            raise RegulatorError("M16 must source more than M17 takes, or M20 and M21 carry nothing")
        booster = _width(tables, NMOS, plan.booster_l_um, booster_ratio * ib, plan.booster_gm_id, 0.7)
        devices["M20"] = Device("M20", NMOS, booster, plan.booster_l_um, ratio=booster_ratio)
        units = choice.feed_forward_units
        devices["M21"] = Device("M21", NMOS, booster * units, plan.booster_l_um, units,
                                ratio=booster_ratio * units)

        # start-up switches as the design file gives them
        for name, (w_um, l_um) in plan.startup.items():
            devices[name] = Device(name, NMOS if topology.DEVICES[name][0] == NMOS else PMOS, w_um, l_um)

        self.devices = devices
        self.clamps = []
        devices["MB6"] = Device("MB6", NMOS, self._cascode_bias_width(), plan.cascode_bias_l_um, ratio=1.0)
        self.core_r_ohm = self._core_resistor()
        self.core_l_um = round(kit_passives.rppd_length_um(self.core_r_ohm, plan.core_resistor_w_um), 2)
        self.capacitors = self._capacitors()
        if pass_w_um is None:
            self.pass_choice = self._choose_pass()
        else:
            self.pass_choice, self.pass_best = pass_w_um, (pass_w_um, None)

    def with_capacitors(self, choice):
        """The same devices and operating points with other compensation capacitors."""
        other = copy.copy(self)
        other.choice = choice
        other.capacitors = other._capacitors()
        return other

    # -------------------------------------------------------- sizing at tt, 27 C

    def _cascode_bias_width(self):
        """MB6 so that the folding node sits at fold_v at tt, 27 C."""
        plan, ib = self.plan, self.plan.ib_a
        cascode = self.devices["M6"]
        vgs6 = _lookup(self.tables, cascode, "tt", 27.0, None, 0.7, plan.fold_v,
                       id_w=ib / cascode.w_um)["vgs"]
        vcn = plan.fold_v + vgs6
        diode = self.tables.point(NMOS, "tt", 27.0, plan.cascode_bias_l_um, vcn, 0.0, vgs=vcn)
        return round(ib / diode["id_w"], 2)

    def _core_resistor(self):
        """The rppd value that sets IB at tt, 27 C: VGS(MB1) - VGS(MB2) = IB R."""
        ib = self.plan.ib_a
        resistor = 0.0
        for _ in range(20):
            gap = self._core_gap("tt", 27.0, ib, resistor, 1.8)
            updated = gap / ib
            if abs(updated - resistor) < 1e-3:
                break
            resistor = updated
        return resistor

    def _core_gap(self, corner, temp, current, resistor, vin):
        one, two = self.devices["MB1"], self.devices["MB2"]
        vgs1 = _lookup(self.tables, one, corner, temp, None, 0.7, 0.0, id_w=current / one.w_um)["vgs"]
        source = current * resistor
        vds2 = max(vin - 0.8 - source, 0.1)
        vgs2 = _lookup(self.tables, two, corner, temp, None, vds2, source, id_w=current / two.w_um)["vgs"]
        return vgs1 - vgs2

    def _capacitors(self):
        found = {}
        for name, value in self.choice.capacitors().items():
            units = 1
            while self.passives.cmim_side_um(value / units) > self.plan.mim_side_max_um:
                units += 1
            side = round(self.passives.cmim_side_um(value / units), 2)
            found[name] = {"value_f": value, "instances": units, "side_um": side,
                           "area_um2": units * side * side}
        return found

    # -------------------------------------------------------- corner evaluation

    def bias_current(self, corner, temp, section, vin):
        resistor = self.passives.rppd_ohm(self.plan.core_resistor_w_um, self.core_l_um, section, temp)
        one, two = self.devices["MB1"], self.devices["MB2"]
        # the core is the same in every candidate of the stability search
        key = (self.tables, corner, float(temp), round(vin, 6), resistor, one.w_um, one.l_um, two.w_um,
               two.l_um)
        if key not in _BIAS:
            try:
                _BIAS[key] = brentq(lambda i: self._core_gap(corner, temp, i, resistor, vin) - i * resistor,
                                    0.05 * self.plan.ib_a, 10 * self.plan.ib_a, xtol=1e-12)
            except (ValueError, TableError) as error:
                raise RegulatorError(f"the bias core has no operating point at {corner}, {temp:g} C: "
                                     f"{error}") from None
        return _BIAS[key]

    def divider_current(self, section, temp, vout):
        divider = self.first["divider"]
        arm = self.passives.rppd_ohm(divider["w_um"], divider["l_um"], section, temp)
        return vout / (2 * arm)

    def point(self, corner, temp, section, vin, load_a, pass_w_um=None):
        """Currents, node voltages, saturation margins and small-signal values at one corner,
        supply and load."""
        plan, dev = self.plan, self.devices
        width = pass_w_um or self.pass_choice
        state = self._bias_state(corner, temp, section, vin, width)
        current = dict(state["current"])
        current["MP"] = load_a + state["idiv_a"] + current["M21"]
        nodes = dict(state["nodes"])
        vout = nodes["VOUT"]
        pass_point = _lookup(self.tables, Device("MP", PMOS, width, plan.pass_l_um), corner, temp, None,
                             vin - vout, 0.0, id_w=current["MP"] / width)
        nodes["PG"] = nodes["N2"] = vin - pass_point["vgs"]

        rows = dict(state["rows"])
        for name in LOAD_DEVICES:
            rows[name] = self._row(name, dev[name], nodes, current[name], corner, temp, vin, load_a, width)
        mp = {"id_a": current["MP"], "gm_id": pass_point["gm_id"], "vgs_v": pass_point["vgs"],
              "vds_v": vin - vout, "vsb_v": 0.0, "vdsat_v": pass_point["vdsat"],
              "margin_v": vin - vout - pass_point["vdsat"]}
        mp.update(_small_signal(pass_point, current["MP"], width, 0.0))
        rows["MP"] = mp
        return {"ib_a": state["ib_a"], "idiv_a": state["idiv_a"], "nodes": nodes, "devices": rows,
                "iq": state["iq"]}

    def _bias_state(self, corner, temp, section, vin, pass_w_um=None):
        """Everything at one corner and supply that does not move with the load.

        The second stage and the feed-forward branch balance at the zero-load pass gate.
        """
        width = pass_w_um or self.pass_choice
        key = (corner, float(temp), section, round(vin, 6), width)
        if key in self._states:
            return self._states[key]
        plan, dev = self.plan, self.devices
        vout = self.first["vout_v"]
        vref = self.first["vref_v"]
        ib = self.bias_current(corner, temp, section, vin)
        current = {name: d.ratio * ib for name, d in dev.items()}
        idiv = self.divider_current(section, temp, vout)

        def at(name, vds, vsb=0.0):
            d = dev[name]
            return _lookup(self.tables, d, corner, temp, None, vds, vsb, id_w=current[name] / d.w_um)

        nodes = {"VIN": vin, "VSS": 0.0, "VOUT": vout, "VSENSE": vout, "VREF": vref, "fb": vref}
        nodes["vbn"] = at("MB1", 0.7)["vgs"]
        nodes["vbp"] = vin - at("MB4", 0.9)["vgs"]
        nodes["nr"] = ib * self.passives.rppd_ohm(plan.core_resistor_w_um, self.core_l_um, section, temp)
        nodes["vcn"] = at("MB6", 1.0)["vgs"]
        fold = plan.fold_v
        for _ in range(4):
            fold = nodes["vcn"] - at("M6", 0.5, fold)["vgs"]
        nodes["fold2"] = nodes["fold3"] = fold
        nodes["tail"] = vref + at("M2", 0.5)["vgs"]
        nodes["nd"] = vin - at("M8", 1.0)["vgs"]
        self._second_stage(current, nodes, corner, temp, vin, idiv, width)

        rows = {}
        for name, d in dev.items():
            if name in SWITCHES or name in LOAD_DEVICES:
                continue
            rows[name] = self._row(name, d, nodes, current[name], corner, temp, vin, None, None)
        state = {"ib_a": ib, "idiv_a": idiv, "current": current, "nodes": nodes, "rows": rows,
                 "iq": self._quiescent(current, idiv, vin, corner, temp)}
        self._states[key] = state
        return state

    def _second_stage(self, current, nodes, corner, temp, vin, idiv, width):
        """Currents and nodes of the second stage and the feed-forward branch at zero load.

        Each mirror copies at its own VDS, not at a ratio of IB, because M21's twenty
        units copy M20's diode from VOUT and carry the pass device's current at zero load.
        The sources M12, M15 and M16 take their gate voltage from the bias lines, M13 and
        M15 balance the pass-gate line, the diode M11 sets M10's current, and M17 leaves
        M20 what M16 gives beyond it.
        """
        dev, tables = self.devices, self.tables
        vout = nodes["VOUT"]

        def copy(name, vgs, vds, vsb=0.0):
            d = dev[name]
            return _lookup(tables, d, corner, temp, None, vds, vsb, vgs=vgs)["id_w"] * d.w_um

        def gate(name, amps, vds, vsb=0.0):
            d = dev[name]
            return _lookup(tables, d, corner, temp, None, vds, vsb, id_w=amps / d.w_um)["vgs"]

        pass_device = Device("MP", PMOS, width, self.plan.pass_l_um)
        nt, nf, nm = 0.3, 0.6, 0.6
        for _ in range(6):
            found = _lookup(tables, pass_device, corner, temp, None, vin - vout, 0.0,
                            id_w=(idiv + current["M21"]) / width)
            n2 = vin - found["vgs"]
            current["M12"] = copy("M12", vin - nodes["vbp"], vin - n2)
            current["M15"] = copy("M15", nodes["vbn"], nt)
            current["M16"] = copy("M16", vin - nodes["vbp"], vin - nf)
            current["M14"] = current["M15"]
            current["M13"] = current["M12"] - current["M15"]
            if current["M13"] <= 0:
                raise RegulatorError(f"M12 carries less than M15 at {corner}, {temp:g} C, {vin:g} V")
            nm = gate("M13", current["M13"], n2)
            current["M11"] = current["M10"] = copy("M11", nm, nm)
            for _ in range(4):
                nt = nm - gate("M14", current["M14"], max(n2 - nt, 0.1), nt)
            current["M17"] = copy("M17", nm, nf)
            current["M20"] = current["M16"] - current["M17"]
            if current["M20"] <= 0:
                raise RegulatorError(f"M17 takes all of M16's current at {corner}, {temp:g} C, {vin:g} V")
            for _ in range(3):
                nf = gate("M20", current["M20"], nf)
            current["M21"] = copy("M21", nf, vout)
        nodes["nm"], nodes["nt"], nodes["nf"] = nm, nt, nf
        nodes["n1"] = vin - gate("M10", current["M10"], vin - nm)

    def _row(self, name, d, nodes, current, corner, temp, vin, load_a, width):
        """One device's operating point and small-signal values at the node voltages given."""
        drain, gate, source, bulk = topology.DEVICES[name][1]
        sign = -1.0 if d.device == PMOS else 1.0
        vds = sign * (nodes[drain] - nodes[source])
        vgs = sign * (nodes[gate] - nodes[source])
        vsb = sign * (nodes[source] - nodes[bulk])
        # a device pushed out of saturation can leave the VDS axis; its margin is then
        # negative at any Vdsat, and the edge value stands in, noted with its place
        found = _lookup(self.tables, d, corner, temp, None, vds, vsb, True, id_w=current / d.w_um)
        for axis, asked, used in found["clamped"]:
            self.clamps.append({"device": name, "corner": corner, "temp": temp, "vin": vin,
                                "load_a": load_a, "pass_w_um": width,
                                "axis": axis, "asked": asked, "used": used})
        row = {"id_a": current, "gm_id": found["gm_id"], "vgs_v": found["vgs"],
               "vgs_nodes_v": vgs, "vds_v": vds, "vsb_v": vsb, "vdsat_v": found["vdsat"],
               "margin_v": vds - found["vdsat"]}
        gmb = 0.0
        if d.device == NMOS and vsb > 1e-3:
            gmb = self._body_gm(d, corner, temp, vds, vsb, found["vgs"])
        row.update(_small_signal(found, current, d.w_um, gmb))
        return row

    def _body_gm(self, d, corner, temp, vds, vsb, vgs):
        """gmb = -dID/dVSB at fixed VGS and VDS, by a central difference across the VSB axis."""
        step = min(0.05, vsb)
        axis = self.tables.device(d.device).vsb
        high = min(vsb + step, float(axis[-1]))
        ids = [_lookup(self.tables, d, corner, temp, None, vds, v, True, vgs=vgs)["id_w"] * d.w_um
               for v in (vsb - step, high)]
        return (ids[0] - ids[1]) / (high - vsb + step)

    def _quiescent(self, current, idiv, vin, corner, temp):
        """Every current drawn from VIN at zero load, by branch."""
        stack = self._startup_leak(corner, temp, vin)
        parts = {
            "bias core": current["MB3"] + current["MB4"],
            "start-up": stack,
            "cascode bias": current["MB5"],
            "first stage": current["M1"] + current["M8"] + current["M9"],
            "second stage": current["M10"] + current["M12"],
            "M17": current["M17"],
            "M20": current["M20"],
            "M21": current["M21"],
            "divider": idiv,
        }
        parts["total"] = sum(parts.values())
        return parts

    def _startup_leak(self, corner, temp, vin):
        """An upper bound on the pull-up stack's current: its top device alone with all of VIN."""
        top = self.devices["MS2"]
        found = self.tables.point(PMOS, corner, temp, top.l_um, vin, 0.0, vgs=vin)
        return found["id_w"] * top.w_um

    # -------------------------------------------------------- pass device

    def floor(self, corner, temp, section, vin, pass_w_um):
        """The 10 mA pass gate against the second stage's floor with the boosted M14 current."""
        plan = self.plan
        light = self.point(corner, temp, section, vin, 1e-4, pass_w_um)
        full = self.point(corner, temp, section, vin, plan.load_max_a, pass_w_um)
        swing = light["nodes"]["PG"] - full["nodes"]["PG"]
        line = full["devices"]["MP"]["cgg_f"] + self.choice.cc_f
        boost = full["devices"]["M14"]["id_a"] + line * swing / plan.edge_s
        m14 = self.devices["M14"]
        # nt sits where M11's diode and M14's VGS put it, far above M15's Vdsat
        nt = max(full["nodes"]["nt"], full["devices"]["M15"]["vdsat_v"])
        boosted = _lookup(self.tables, m14, corner, temp, None, 0.5, nt, id_w=boost / m14.w_um)
        floor = nt + boosted["vdsat"]
        gate = full["nodes"]["PG"]
        return {"gate_v": gate, "floor_v": floor, "margin_v": gate - floor, "boost_a": boost,
                "line_f": line, "swing_v": swing, "nt_v": nt}

    def _table_points(self):
        table = self.tables.device(NMOS)
        return [(corner, temp) for corner in table.corners for temp in table.temps]

    def _choose_pass(self):
        plan = self.plan
        vin = min(c[3] for c in plan.corners)
        best = None
        points = list(self._table_points())
        for width in plan.pass_w_um:
            least = math.inf
            for k, (corner, temp) in enumerate(points):
                least = min(least, self.floor(corner, temp, SECTIONS[corner], vin, width)["margin_v"])
                if least < plan.floor_margin_v and width != plan.pass_w_um[-1]:
                    # a point that fails goes first for the next width, which saves the rest
                    points.insert(0, points.pop(k))
                    break
            best = (width, least)
            if least >= plan.floor_margin_v:
                break
        self.pass_best = best
        return best[0]

    # -------------------------------------------------------- summary

    def sizes(self):
        plan, found = self.plan, {}
        for name in topology.DEVICES:
            device = topology.DEVICES[name][0]
            if name in self.devices:
                d = self.devices[name]
                found[name] = {"device": d.device, "w_um": d.w_um, "l_um": d.l_um,
                               "instances": d.instances, "ng": d.ng}
            elif name == "MP":
                found[name] = {"device": device, "w_um": self.pass_choice, "l_um": plan.pass_l_um,
                               "instances": plan.pass_segments, "ng": plan.pass_fingers}
            elif name == "RB":
                found[name] = {"device": device, "w_um": plan.core_resistor_w_um, "l_um": self.core_l_um,
                               "instances": 1, "r_ohm": self.core_r_ohm}
            elif name in ("R1", "R2"):
                divider = self.first["divider"]
                found[name] = {"device": device, "w_um": divider["w_um"], "l_um": round(divider["l_um"], 2),
                               "instances": 1, "r_ohm": divider["r_arm_ohm"]}
            else:
                cap = self.capacitors[name]
                found[name] = {"device": device, "w_um": cap["side_um"], "l_um": cap["side_um"],
                               "instances": cap["instances"], "c_f": cap["value_f"]}
            found[name]["part"] = topology.DEVICES[name][2]
        return found

    def evaluate(self):
        """Every table corner and temperature at both supplies, and every limits corner."""
        plan = self.plan
        vins = sorted({c[3] for c in plan.corners})
        self.clamps = []
        self._states = {}
        grid = []
        for corner, temp in self._table_points():
            for vin in vins:
                for load in (0.0, plan.load_max_a):
                    found = self.point(corner, temp, SECTIONS[corner], vin, load)
                    grid.append({"corner": corner, "temp": temp, "section": SECTIONS[corner],
                                 "vin": vin, "load_a": load, **found})
        limits = []
        for name, corner, temp, vdd, res, cap in plan.corners:
            for vin in vins:
                zero = self.point(corner, temp, res, vin, 0.0)
                full = self.point(corner, temp, res, vin, plan.load_max_a)
                limits.append({"name": name, "corner": corner, "temp": temp, "res": res, "cap": cap,
                               "vin": vin, "ib_a": zero["ib_a"], "iq": zero["iq"],
                               "devices": {"zero": zero["devices"], "full": full["devices"]},
                               "pass_zero": zero["devices"]["MP"], "pass_full": full["devices"]["MP"],
                               "gate_zero_v": zero["nodes"]["PG"], "gate_full_v": full["nodes"]["PG"],
                               "floor": self.floor(corner, temp, res, vin, self.pass_choice)})
        floors = [{"corner": c, "temp": t, **self.floor(c, t, SECTIONS[c], min(vins), self.pass_choice)}
                  for c, t in self._table_points()]
        return grid, limits, floors

    def summary(self):
        grid, limits, floors = self.evaluate()
        plan = self.plan
        caps = {name: {**cap, "corners_f": {section: self.passives.cmim_f(cap["side_um"], cap["side_um"],
                                                                          section) * cap["instances"]
                                            for section in ("typ", "wcs", "bcs")}}
                for name, cap in self.capacitors.items()}
        mim_area = sum(cap["area_um2"] for cap in caps.values())
        worst_iq = max(limits, key=lambda row: row["iq"]["total"])
        worst_floor = min(floors, key=lambda row: row["margin_v"])
        budgets = {
            "iq": {"figure": worst_iq["iq"]["total"], "limit": plan.iq_max_a, "sense": "max",
                   "at": f"{worst_iq['name']} {worst_iq['vin']:g} V"},
            "floor": {"figure": worst_floor["margin_v"], "limit": plan.floor_margin_v, "sense": "min",
                      "at": f"{worst_floor['corner']} {worst_floor['temp']:g} C {min(r['vin'] for r in limits):g} V"},
            "mim_area": {"figure": mim_area, "limit": plan.mim_area_max_um2, "sense": "max", "at": "all"},
        }
        for name, row in budgets.items():
            row["met"] = budget_met(row["figure"], row["limit"], row["sense"])
            row["listed"] = name in plan.listed_misses
        _name, corner, temp, vdd, res, _cap = next(c for c in plan.corners if c[1] == "tt")
        typical = self.point(corner, temp, res, vdd, 0.0)
        return {
            "devices": self.sizes(),
            "core_r_ohm": self.core_r_ohm,
            "typical": {"vin_v": vdd, "ib_a": typical["ib_a"], "iq_a": typical["iq"]["total"],
                        "vout_v": self.first["vout_v"],
                        "gate_full_v": self.point(corner, temp, res, vdd, plan.load_max_a)["nodes"]["PG"],
                        "devices": typical["devices"], "nodes": typical["nodes"]},
            "grid": grid,
            "limits": limits,
            "floors": floors,
            "pass": {"w_um": self.pass_choice, "best_w_um": self.pass_best[0],
                     "least_floor_margin_v": self.pass_best[1]},
            "capacitors": caps,
            "mim_area_um2": mim_area,
            "budgets": budgets,
            "clamps": self.clamps,
        }


def budget_met(figure, limit, sense):
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (figure, limit)):
        raise RegulatorError(f"a budget figure or limit is not a number: {figure!r}, {limit!r}")
    if sense == "max":
        return figure <= limit
    if sense == "min":
        return figure >= limit
    raise RegulatorError(f"a budget's sense must be min or max, got {sense!r}")


def worst_margin(grid, name):
    """Least saturation margin of one device over the grid, and where."""
    rows = [(row["devices"][name]["margin_v"], row) for row in grid if name in row["devices"]]
    if not rows:
        raise RegulatorError(f"no operating point holds {name}")
    margin, row = min(rows, key=lambda item: item[0])
    return margin, f"{row['corner']} {row['temp']:g} C {row['vin']:g} V {row['load_a'] * 1e3:g} mA"


# ---------------------------------------------------------------- report

BUDGET_TEXT = {
    "iq": ("Quiescent current at zero load", 1e6, "uA"),
    "floor": ("10 mA pass gate above the second stage's floor", 1e3, "mV"),
    "mim_area": ("MIM area of Cm, Ct and Cc", 1.0, "um2"),
}

IQ_PARTS = ("bias core", "start-up", "cascode bias", "first stage", "second stage", "M17", "M20",
            "M21", "divider")


def budget_faults(summary):
    """Budgets missed and not listed in the design file."""
    return [f"{BUDGET_TEXT[name][0]}: {row['figure'] * BUDGET_TEXT[name][1]:.4g} {BUDGET_TEXT[name][2]} "
            f"at {row['at']}, against {row['sense']} {row['limit'] * BUDGET_TEXT[name][1]:.4g}"
            for name, row in summary["budgets"].items() if not row["met"] and not row["listed"]]


def report(summary):
    grid = summary["grid"]
    lines = ["# Regulator DC sizing", "",
             f"Sizes at tt, 27 C. Currents and gm/ID at the typical corner and {summary['typical']['vin_v']:g} V, "
             f"with IB = {summary['typical']['ib_a'] * 1e6:.2f} uA. The least saturation margin of each "
             "device is taken over every table corner and temperature, at 1.8 and 3.3 V and at "
             "0 and 10 mA.", "",
             "| Device | Part | W (um) | L (um) | Instances | ID (uA) | gm/ID (1/V) | Least margin (mV) | at |",
             "|---|---|---|---|---|---|---|---|---|"]
    typical = summary["typical"]["devices"]
    for name, row in summary["devices"].items():
        if row["device"] in (NMOS, PMOS):
            point = typical.get(name)
            current = f"{point['id_a'] * 1e6:.3g}" if point else ""
            gm_id = f"{point['gm_id']:.1f}" if point else ""
            if name in SWITCHES:
                margin, where = "switch", ""
            else:
                value, where = worst_margin(grid, name)
                margin = f"{value * 1e3:.0f}"
            lines.append(f"| {name} | {row['part']} | {row['w_um']:g} | {row['l_um']:g} | "
                         f"{row['instances']} | {current} | {gm_id} | {margin} | {where} |")
    lines += ["", "| Element | Part | Value | W (um) | L (um) | Instances |", "|---|---|---|---|---|---|"]
    for name, row in summary["devices"].items():
        if "r_ohm" in row:
            lines.append(f"| {name} | {row['part']} | {row['r_ohm'] / 1e3:.2f} kOhm | {row['w_um']:g} | "
                         f"{row['l_um']:g} | 1 |")
        elif "c_f" in row:
            lines.append(f"| {name} | {row['part']} | {row['c_f'] * 1e12:.2f} pF | {row['w_um']:g} | "
                         f"{row['l_um']:g} | {row['instances']} |")

    names = [n for n, row in summary["devices"].items()
             if row["device"] in (NMOS, PMOS) and n not in SWITCHES]
    for title, key, scale, digits in (("Drain current (uA) at zero load", "id_a", 1e6, 3),
                                      ("gm/ID (1/V) at zero load", "gm_id", 1.0, 3)):
        lines += ["", f"## {title}, each limits corner", "",
                  "| Device | " + " | ".join(f"{r['name']} {r['vin']:g} V" for r in summary["limits"]) + " |",
                  "|---|" + "---|" * len(summary["limits"])]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(
                f"{r['devices']['zero'][name][key] * scale:.{digits}g}" for r in summary["limits"]) + " |")
    lines += ["", "## Saturation margin (mV), each limits corner, the lesser of 0 and 10 mA", "",
              "| Device | " + " | ".join(f"{r['name']} {r['vin']:g} V" for r in summary["limits"]) + " |",
              "|---|" + "---|" * len(summary["limits"])]
    for name in names + ["MP"]:
        lines.append(f"| {name} | " + " | ".join(
            f"{min(r['devices'][load][name]['margin_v'] for load in ('zero', 'full')) * 1e3:.0f}"
            for r in summary["limits"]) + " |")

    lines += ["", "## Quiescent current at zero load (uA)", "",
              "| Corner | VIN (V) | IB | " + " | ".join(IQ_PARTS) + " | Total |",
              "|---|---|---|" + "---|" * (len(IQ_PARTS) + 1)]
    for row in summary["limits"]:
        lines.append(f"| {row['name']} | {row['vin']:g} | {row['ib_a'] * 1e6:.2f} | "
                     + " | ".join(f"{row['iq'][part] * 1e6:.2f}" for part in IQ_PARTS)
                     + f" | {row['iq']['total'] * 1e6:.1f} |")

    lines += ["", "## Pass device", "",
              f"W = {summary['pass']['w_um']:g} um, the least width on the design's list whose 10 mA gate "
              "lies at least the floor margin above the second stage's floor at 1.8 V at every table corner.",
              "", "| Corner | VIN (V) | Gate at 0 A (V) | gm at 0 A (mS) | Cgg at 0 A (pF) | "
              "Gate at 10 mA (V) | gm at 10 mA (mS) | Cgg at 10 mA (pF) | Floor (V) | Margin (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in summary["limits"]:
        zero, full, floor = row["pass_zero"], row["pass_full"], row["floor"]
        lines.append(f"| {row['name']} | {row['vin']:g} | {row['gate_zero_v']:.3f} | "
                     f"{zero['gm_s'] * 1e3:.3f} | {zero['cgg_f'] * 1e12:.2f} | {row['gate_full_v']:.3f} | "
                     f"{full['gm_s'] * 1e3:.1f} | {full['cgg_f'] * 1e12:.2f} | {floor['floor_v']:.3f} | "
                     f"{floor['margin_v'] * 1e3:.0f} |")

    lines += ["", "## Capacitors", "", "| Capacitor | Value (pF) | Units | Side (um) | Area (um2) | "
              "wcs (pF) | bcs (pF) |", "|---|---|---|---|---|---|---|"]
    for name, cap in summary["capacitors"].items():
        lines.append(f"| {name} | {cap['value_f'] * 1e12:.2f} | {cap['instances']} | {cap['side_um']:g} | "
                     f"{cap['area_um2']:.0f} | {cap['corners_f']['wcs'] * 1e12:.2f} | "
                     f"{cap['corners_f']['bcs'] * 1e12:.2f} |")

    lines += ["", "## Budgets", "", "| Budget | Figure | Limit | At | Verdict |", "|---|---|---|---|---|"]
    for name, row in summary["budgets"].items():
        text, scale, unit = BUDGET_TEXT[name]
        verdict = "met" if row["met"] else ("missed, listed" if row["listed"] else "MISSED")
        lines.append(f"| {text} | {row['figure'] * scale:.4g} {unit} | {row['sense']} "
                     f"{row['limit'] * scale:.4g} {unit} | {row['at']} | {verdict} |")

    lines += ["", "## Lookups taken at the edge of the tables", ""]
    clamps = sorted({(c["device"], c["corner"], c["temp"], c["vin"], c["load_a"], c["axis"], c["asked"], c["used"])
                     for c in summary["clamps"]})
    if not clamps:
        lines.append("No lookup of the chosen design lay outside the tables' axes.")
    else:
        lines += ["A device whose bias lies outside the tables' axes is read at the nearer end of the axis, "
                  "so its other figures there are the edge's.", "",
                  "| Device | Corner | VIN (V) | Load (mA) | Axis | Asked | Used |", "|---|---|---|---|---|---|---|"]
        for device, corner, temp, vin, load, axis, asked, used in clamps:
            lines.append(f"| {device} | {corner} {temp:g} C | {vin:g} | {load * 1e3:g} | {axis} | "
                         f"{asked:.3g} | {used:.3g} |")
    return "\n".join(lines) + "\n"
