"""Joint sizing of the first stage's matched devices and the divider, for offset and area."""

import json
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import fastpath, mismatch, regulator, resmismatch, stability, supply
from .files import read_toml
from .kit import check_kit, device_info

CLASSES = ("pair", "fold", "mirror")


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------- design file

@dataclass(frozen=True)
class Search:
    """Candidates of one matched pair of devices."""

    role: str
    cell: str
    device: str
    names: tuple
    rows: int
    vds_v: float
    l_um: tuple
    units: tuple
    unit_w_um: tuple


@dataclass(frozen=True)
class Fixed:
    """A device sized from a gm/ID target alone."""

    device: str
    names: tuple
    l_um: float
    gm_id: float
    vds_v: float


@dataclass(frozen=True)
class Divider:
    device: str
    names: tuple
    r_total_ohm: float
    w_um: tuple
    table: Path


@dataclass(frozen=True)
class Targets:
    kit: str
    vin_min_v: float
    vin_typical_v: float
    vref_v: float
    vout_v: float
    tail_a: float
    branch_a: float
    fold_v: float
    margin_v: float
    offset_corner: str
    offset_temp: float
    sigma3_max_v: float
    pair_share_min: float
    quartered_sigma3_min_v: float
    second_stage_share: float
    search: dict
    tail: Fixed
    cascode: Fixed
    divider: Divider

    def current(self, role):
        return {"pair": self.tail_a / 2, "fold": self.tail_a / 2 + self.branch_a,
                "mirror": self.branch_a, "tail": self.tail_a, "cascode": self.branch_a}[role]

    @property
    def gain(self):
        """VOUT over VREF: what the first stage's input error is multiplied by."""
        return self.vout_v / self.vref_v


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise SizingError(f"{where}: missing table [{key}]")
    return value


def _number(table, key, where, low=0.0, high=math.inf):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} must be a number, got {value!r}")
    if not low < value <= high:
        raise SizingError(f"{where}: {key} = {value} lies outside ({low:g}, {high:g}]")
    return float(value)


def _numbers(table, key, where, whole=False):
    values = table.get(key)
    kind = int if whole else (int, float)
    if (not isinstance(values, list) or not values
            or not all(isinstance(v, kind) and not isinstance(v, bool) and v > 0 for v in values)):
        raise SizingError(f"{where}: {key} must be a list of positive "
                          f"{'whole numbers' if whole else 'numbers'}, got {values!r}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise SizingError(f"{where}: {key} must rise strictly, got {values}")
    return tuple(values if whole else (float(v) for v in values))


def _names(table, count, where):
    names = table.get("names")
    if (not isinstance(names, list) or len(names) != count or len(set(names)) != count
            or not all(isinstance(n, str) and n.isidentifier() for n in names)):
        raise SizingError(f"{where}: names must be {count} different device names, got {names!r}")
    return tuple(names)


def _device(table, where):
    name = table.get("device")
    try:
        device_info(name)
    except ValueError as error:
        raise SizingError(f"{where}: {error}") from None
    return name


def _search(data, role, path):
    where = f"{path} [{role}]"
    arrangement = _table(data, role, path)
    cell = arrangement.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise SizingError(f"{where}: cell must be a plain name, got {cell!r}")
    rows = arrangement.get("rows")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise SizingError(f"{where}: rows must be a positive whole number, got {rows!r}")
    device = _device(arrangement, where)
    names = _names(arrangement, 2, where)

    where = f"{path} [search.{role}]"
    table = _table(_table(data, "search", path), role, f"{path} [search]")
    lengths = _numbers(table, "l_um", where)
    minimum = device_info(device).l_min_um
    if lengths[0] < minimum:
        raise SizingError(f"{where}: l_um starts at {lengths[0]}, under the {device} minimum of {minimum}")
    units = _numbers(table, "units", where, whole=True)
    odd = [u for u in units if u % rows]
    if odd:
        raise SizingError(f"{where}: units {odd} cannot be shared equally by {rows} rows")
    low = _number(table, "unit_w_min_um", where)
    high = _number(table, "unit_w_max_um", where)
    step = _number(table, "unit_w_step_um", where)
    if high < low:
        raise SizingError(f"{where}: unit_w_max_um {high} is under unit_w_min_um {low}")
    count = int(round((high - low) / step))
    widths = tuple(round(low + k * step, 3) for k in range(count + 1))
    return Search(role, cell, device, names, rows, _number(table, "vds_v", where, high=3.3),
                  lengths, units, widths)


def _fixed(data, key, count, path):
    where = f"{path} [{key}]"
    table = _table(data, key, path)
    device = _device(table, where)
    l_um = _number(table, "l_um", where)
    if l_um < device_info(device).l_min_um:
        raise SizingError(f"{where}: l_um {l_um} is under the {device} minimum")
    return Fixed(device, _names(table, count, where), l_um,
                 _number(table, "gm_id", where, high=40.0), _number(table, "vds_v", where, high=3.3))


def load(path):
    path = Path(path)
    data = read_toml(path, SizingError, "design file")
    try:
        check_kit(data.get("kit"))
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from None
    supply = _table(data, "supply", path)
    stage = _table(data, "first_stage", path)
    offset = _table(data, "offset", path)
    divider = _table(data, "divider", path)
    where = f"{path} [divider]"
    names = _names(divider, 2, where)
    device = divider.get("device")
    if not isinstance(device, str) or not device:
        raise SizingError(f"{where}: device must name a kit resistor, got {device!r}")
    table = divider.get("mismatch_table")
    if not isinstance(table, str) or not table:
        raise SizingError(f"{where}: mismatch_table must name the resistor mismatch table, got {table!r}")
    corner = offset.get("corner")
    if not isinstance(corner, str) or not corner:
        raise SizingError(f"{path} [offset]: corner must name a table corner, got {corner!r}")

    targets = Targets(
        kit=data["kit"],
        vin_min_v=_number(supply, "vin_min_v", f"{path} [supply]", high=3.3),
        vin_typical_v=_number(supply, "vin_typical_v", f"{path} [supply]", high=3.3),
        vref_v=_number(supply, "vref_v", f"{path} [supply]", high=3.3),
        vout_v=_number(supply, "vout_v", f"{path} [supply]", high=3.3),
        tail_a=_number(stage, "tail_ua", f"{path} [first_stage]") * 1e-6,
        branch_a=_number(stage, "branch_ua", f"{path} [first_stage]") * 1e-6,
        fold_v=_number(stage, "fold_v", f"{path} [first_stage]", high=3.3),
        margin_v=_number(stage, "margin_v", f"{path} [first_stage]", high=1.0),
        offset_corner=corner,
        offset_temp=_number(offset, "temp", f"{path} [offset]", low=-273.0),
        sigma3_max_v=_number(offset, "sigma3_max_mv", f"{path} [offset]") * 1e-3,
        pair_share_min=_number(offset, "pair_share_min", f"{path} [offset]", high=1.0),
        quartered_sigma3_min_v=_number(offset, "quartered_sigma3_min_mv", f"{path} [offset]") * 1e-3,
        second_stage_share=_number(offset, "second_stage_share", f"{path} [offset]", low=-1e-12, high=1.0),
        search={role: _search(data, role, path) for role in CLASSES},
        tail=_fixed(data, "tail", 1, path),
        cascode=_fixed(data, "cascode", 2, path),
        divider=Divider(device, names, _number(divider, "r_total_kohm", where) * 1e3,
                        _numbers(divider, "w_um", where), path.parent / table),
    )
    if targets.vout_v <= targets.vref_v:
        raise SizingError(f"{path} [supply]: vout_v must lie above vref_v")
    return targets


# ---------------------------------------------------------------- budget

@dataclass(frozen=True)
class Budget:
    """Output variance by contributor, in V^2 at VOUT."""

    pair: float
    fold: float
    mirror: float
    divider: float
    second_stage: float

    @property
    def total(self):
        return self.pair + self.fold + self.mirror + self.divider + self.second_stage

    @property
    def sigma3_v(self):
        return 3 * math.sqrt(self.total)

    def shares(self):
        total = self.total
        return {name: value / total for name, value in asdict(self).items()}

    def largest(self):
        """Name of the largest contributor; the first named wins a tie."""
        values = asdict(self)
        return max(values, key=lambda name: values[name])


def budget_faults(clean, quartered, targets):
    """Which of the three offset rules a pair of budgets misses, as sentences."""
    faults = []
    if clean.sigma3_v > targets.sigma3_max_v:
        faults.append(f"3 sigma at VOUT is {clean.sigma3_v * 1e3:.2f} mV, over "
                      f"{targets.sigma3_max_v * 1e3:g} mV")
    share = clean.shares()["pair"]
    if share < targets.pair_share_min:
        faults.append(f"the pair carries {share:.1%} of the variance, under "
                      f"{targets.pair_share_min:.0%}")
    if quartered.sigma3_v < targets.quartered_sigma3_min_v:
        faults.append(f"3 sigma with the pair area quartered is {quartered.sigma3_v * 1e3:.2f} mV, "
                      f"under {targets.quartered_sigma3_min_v * 1e3:g} mV")
    return faults


def worst(margins):
    """The (key, value) of the least margin; the first listed wins a tie."""
    if not margins:
        raise SizingError("no margins to judge")
    items = list(margins.items())
    for key, value in items:
        if not isinstance(value, float) or not math.isfinite(value):
            raise SizingError(f"margin at {key} is not a finite number: {value!r}")
    return min(items, key=lambda item: item[1])


# ---------------------------------------------------------------- candidates

def _corners(tables, device):
    table = tables.device(device)
    return [(corner, temp) for corner in table.corners for temp in table.temps]


def _operating(tables, device, corner, temp, l_um, vds, vsb, w_um, current):
    """Arrays of every table quantity for candidate widths at one L; NaN where off the table."""
    curve = tables.device(device).curve(corner, temp, l_um, vds, vsb)
    id_w = current / np.asarray(w_um, dtype=float)
    low, high = curve.id_w_span()
    inside = (id_w >= low) & (id_w <= high)
    result = {}
    if np.any(inside):
        found = curve.at_id_w(id_w[inside])
        for q, values in found.items():
            full = np.full(id_w.shape, np.nan)
            full[inside] = values
            result[q] = full
    else:
        result = {q: np.full(id_w.shape, np.nan) for q in ("vgs", "gm_id", "vdsat")}
    return result


@dataclass
class Candidates:
    """Every candidate of one class: geometry, offset terms and headroom margins."""

    role: str
    l_um: np.ndarray
    units: np.ndarray
    unit_w_um: np.ndarray
    w_um: np.ndarray
    gm_id: np.ndarray
    vgs: np.ndarray
    variance: np.ndarray
    margin: np.ndarray
    margin_at: list

    @property
    def area(self):
        return 2 * self.w_um * self.l_um

    def take(self, keep):
        keep = np.asarray(keep)
        return Candidates(self.role, self.l_um[keep], self.units[keep], self.unit_w_um[keep],
                          self.w_um[keep], self.gm_id[keep], self.vgs[keep], self.variance[keep],
                          self.margin[keep], [self.margin_at[k] for k in keep])


def device_terms(law, current, gm_id, w_um, l_um, instances):
    """Current error terms of one device, (gm sigma_vth)^2 + (ID sigma_beta)^2, in A^2."""
    sigma_vth = law.a_vth_v_um / np.sqrt(w_um * l_um)
    unit_w = w_um / instances
    sigma_beta = np.sqrt(law.a_beta_um ** 2 / (w_um * l_um)
                         + ((law.dw_um / unit_w) ** 2 + (law.dl_um / l_um) ** 2) / instances)
    return (gm_id * current * sigma_vth) ** 2 + (current * sigma_beta) ** 2


def _grid(search):
    rows = [(l_um, units, unit_w) for l_um in search.l_um for units in search.units
            for unit_w in search.unit_w_um]
    l_um, units, unit_w = (np.array(column, dtype=float) for column in zip(*rows))
    return l_um, units, unit_w


def class_candidates(tables, law, targets, role):
    """Offset terms at the offset corner and the worst headroom over every table corner."""
    search = targets.search[role]
    current = targets.current(role)
    l_um, units, unit_w = _grid(search)
    w_um = units * unit_w
    gm_id = np.full(w_um.shape, np.nan)
    vgs = np.full(w_um.shape, np.nan)
    margin = np.full(w_um.shape, np.inf)
    margin_at = [""] * w_um.size

    for length in search.l_um:
        at = l_um == length
        for corner, temp in _corners(tables, search.device):
            point = _operating(tables, search.device, corner, temp, length, search.vds_v, 0.0,
                               w_um[at], current)
            if corner == targets.offset_corner and temp == targets.offset_temp:
                gm_id[at] = point["gm_id"]
                vgs[at] = point["vgs"]
            here = _headroom(role, point, targets, tables, corner, temp)
            index = np.flatnonzero(at)
            lower = np.where(np.isnan(here), -np.inf, here) < margin[index]
            for k in index[lower]:
                margin_at[k] = f"{corner} {temp:g} C"
            margin[index] = np.minimum(margin[index], np.where(np.isnan(here), -np.inf, here))

    if not np.any(np.isfinite(gm_id)):
        raise SizingError(f"{role}: no candidate lies on the tables at the offset corner "
                          f"{targets.offset_corner}, {targets.offset_temp:g} C")
    variance = 2 * device_terms(law, current, gm_id, w_um, l_um, units)
    if role == "pair":
        # the pair's own error is already at its input
        variance = variance / (gm_id * current) ** 2
    return Candidates(role, l_um, units, unit_w, w_um, gm_id, vgs, variance, margin, margin_at)


def _fixed_point(tables, fixed, corner, temp, vsb, current, w_um=None, gm_id=None):
    curve = tables.device(fixed.device).curve(corner, temp, fixed.l_um, fixed.vds_v, vsb)
    if w_um is None:
        return curve.at(gm_id=gm_id)
    return curve.at(id_w=current / w_um)


def fixed_width(tables, targets, fixed, current, vsb):
    point = _fixed_point(tables, fixed, targets.offset_corner, targets.offset_temp, vsb,
                         current, gm_id=fixed.gm_id)
    return round(current / point["id_w"], 2)


def _headroom(role, point, targets, tables, corner, temp):
    """Least saturation margin that a candidate of this class sets at one corner (V)."""
    vin = targets.vin_min_v
    margin = targets.margin_v
    if role == "pair":
        # tail below the pair's source, and the pair above the folding node
        tail = targets.tail
        width = fixed_width(tables, targets, tail, targets.tail_a, 0.0)
        tail_vdsat = _fixed_point(tables, tail, corner, temp, 0.0, targets.tail_a, w_um=width)["vdsat"]
        tail_room = vin - targets.vref_v - point["vgs"] - (tail_vdsat + margin)
        pair_room = targets.vref_v + point["vgs"] - targets.fold_v - (point["vdsat"] + margin)
        return np.minimum(tail_room, pair_room)
    if role == "fold":
        return targets.fold_v - (point["vdsat"] + margin)
    # the cascode between the folding node and n1, which sits a VSG below VIN
    cascode = targets.cascode
    width = fixed_width(tables, targets, cascode, targets.branch_a, targets.fold_v)
    cascode_vdsat = _fixed_point(tables, cascode, corner, temp, targets.fold_v, targets.branch_a,
                                 w_um=width)["vdsat"]
    return vin - point["vgs"] - targets.fold_v - (cascode_vdsat + margin)


def pareto(area, cost):
    """Indices of the candidates that no smaller one beats on cost, smallest first."""
    order = np.lexsort((cost, area))
    keep = []
    best = math.inf
    for k in order:
        if np.isfinite(cost[k]) and cost[k] < best:
            keep.append(k)
            best = cost[k]
    return np.array(keep, dtype=int)


# ---------------------------------------------------------------- divider

def divider_candidates(targets, resistor):
    arm = targets.divider.r_total_ohm / 2
    rise = targets.vout_v - targets.vref_v
    rows = []
    for width in targets.divider.w_um:
        length = resistor.length_um(arm, width)
        sigma = resistor.sigma(width, length)
        # VOUT = VREF (1 + R1/R2), so each arm's relative error reaches VOUT times VOUT - VREF
        rows.append((width, length, 2 * width * length, 2 * (rise * sigma) ** 2))
    return np.array(rows)


# ---------------------------------------------------------------- joint search

def quartered(tables, law, targets, pair):
    """Pair variance and gm/ID with each unit's W and L halved."""
    search = targets.search["pair"]
    current = targets.current("pair")
    variance = np.full(pair.w_um.shape, np.nan)
    gm_id = np.full(pair.w_um.shape, np.nan)
    minimum = device_info(search.device).l_min_um
    for length in np.unique(pair.l_um):
        at = pair.l_um == length
        if length / 2 < minimum:
            continue
        point = _operating(tables, search.device, targets.offset_corner, targets.offset_temp,
                           length / 2, search.vds_v, 0.0, pair.w_um[at] / 2, current)
        gm_id[at] = point["gm_id"]
        variance[at] = 2 * device_terms(law, current, point["gm_id"], pair.w_um[at] / 2,
                                        length / 2, pair.units[at]) / (point["gm_id"] * current) ** 2
    return variance, gm_id


def search(tables, targets, models_dir, resistor):
    """The least-area choice of pair, sinks, mirror and divider that meets the offset rules.

    Each class's candidates are filtered by their headroom, the sinks, mirror and
    divider are cut to their area-against-error fronts, and every pair candidate is
    tried against every combination of the fronts.
    """
    laws = {role: mismatch.mos(models_dir, targets.search[role].device) for role in CLASSES}
    pool = {role: class_candidates(tables, laws[role], targets, role) for role in CLASSES}

    # the pair's own rows: headroom, and a quartered pair that can still be drawn
    pair = pool["pair"]
    pair_ok = np.flatnonzero((pair.margin >= 0) & np.isfinite(pair.gm_id))
    if pair_ok.size == 0:
        raise SizingError(f"no input pair candidate keeps its headroom; best margin "
                          f"{np.nanmax(pair.margin) * 1e3:.0f} mV")
    pair = pair.take(pair_ok)
    q_variance, q_gm_id = quartered(tables, laws["pair"], targets, pair)
    drawable = np.isfinite(q_variance) & (pair.unit_w_um / 2 >= targets.search["pair"].unit_w_um[0])
    pair = pair.take(np.flatnonzero(drawable))
    q_variance, q_gm_id = q_variance[drawable], q_gm_id[drawable]
    if pair.w_um.size == 0:
        raise SizingError("no input pair candidate can be quartered and still drawn")

    # the others on their area-against-error fronts, scaled to A^2 before gm1
    fronts = {}
    for role in ("fold", "mirror"):
        pool_role = pool[role]
        ok = np.flatnonzero((pool_role.margin >= 0) & np.isfinite(pool_role.variance))
        if ok.size == 0:
            raise SizingError(f"no {role} candidate keeps its headroom; best margin "
                              f"{np.nanmax(pool_role.margin) * 1e3:.0f} mV")
        kept = pool_role.take(ok)
        fronts[role] = kept.take(pareto(kept.area, kept.variance))
    divider = divider_candidates(targets, resistor)
    divider_front = pareto(divider[:, 2], divider[:, 3])

    gain2 = targets.gain ** 2
    budget_v2 = (targets.sigma3_max_v / 3) ** 2
    reserve = targets.second_stage_share * budget_v2
    fold, mirror = fronts["fold"], fronts["mirror"]
    area = (fold.area[:, None, None] + mirror.area[None, :, None]
            + divider[divider_front, 2][None, None, :])
    current_error = fold.variance[:, None, None] + mirror.variance[None, :, None]
    divider_v2 = divider[divider_front, 3][None, None, :]

    best = None
    for k in np.argsort(pair.area, kind="stable"):
        gm1 = pair.gm_id[k] * targets.current("pair")
        q_gm1 = q_gm_id[k] * targets.current("pair")
        others = gain2 * current_error / gm1 ** 2 + divider_v2 + reserve
        pair_v2 = gain2 * pair.variance[k]
        total = pair_v2 + others
        q_total = gain2 * (q_variance[k] + current_error / q_gm1 ** 2) + divider_v2 + reserve
        ok = ((total <= budget_v2) & (pair_v2 >= targets.pair_share_min * total)
              & (q_total >= (targets.quartered_sigma3_min_v / 3) ** 2))
        if not np.any(ok):
            continue
        cost = np.where(ok, area, np.inf) + pair.area[k]
        flat = int(np.argmin(cost))
        if best is None or cost.flat[flat] < best[0]:
            s, m, d = np.unravel_index(flat, cost.shape)
            best = (cost.flat[flat], k, s, m, d)
    if best is None:
        raise SizingError("no combination of the candidates meets the offset budget, the pair's "
                          "share and the quartered-pair figure together")

    _, k, s, m, d = best
    return Result(targets, laws, pair.take([k]), fold.take([s]), mirror.take([m]),
                  divider[divider_front[d]], q_variance[k], q_gm_id[k], tables)


# ---------------------------------------------------------------- result

class Result:
    def __init__(self, targets, laws, pair, fold, mirror, divider, q_variance, q_gm_id, tables):
        self.targets = targets
        self.laws = laws
        self.chosen = {"pair": pair, "fold": fold, "mirror": mirror}
        self.divider = {"w_um": float(divider[0]), "l_um": float(divider[1]),
                        "area_um2": float(divider[2]), "variance_v2": float(divider[3])}
        gain2 = targets.gain ** 2
        gm1 = float(pair.gm_id[0]) * targets.current("pair")
        q_gm1 = float(q_gm_id) * targets.current("pair")
        reserve = targets.second_stage_share * (targets.sigma3_max_v / 3) ** 2
        self.gm1 = gm1
        self.clean = Budget(gain2 * float(pair.variance[0]),
                            gain2 * float(fold.variance[0]) / gm1 ** 2,
                            gain2 * float(mirror.variance[0]) / gm1 ** 2,
                            self.divider["variance_v2"], reserve)
        self.quartered = Budget(gain2 * float(q_variance),
                                gain2 * float(fold.variance[0]) / q_gm1 ** 2,
                                gain2 * float(mirror.variance[0]) / q_gm1 ** 2,
                                self.divider["variance_v2"], reserve)
        self.tail_w_um = fixed_width(tables, targets, targets.tail, targets.tail_a, 0.0)
        self.cascode_w_um = fixed_width(tables, targets, targets.cascode, targets.branch_a,
                                        targets.fold_v)
        cascode = _fixed_point(tables, targets.cascode, targets.offset_corner, targets.offset_temp,
                               targets.fold_v, targets.branch_a, w_um=self.cascode_w_um)
        self.vcn_v = targets.fold_v + cascode["vgs"]

    def input_sigma_v(self, budget):
        """Sigma of the first stage's input error alone: pair, sinks and mirror."""
        return math.sqrt((budget.pair + budget.fold + budget.mirror)) / self.targets.gain

    def arrays(self):
        arrays = {}
        for role in CLASSES:
            search = self.targets.search[role]
            chosen = self.chosen[role]
            arrays[role] = {
                "cell": search.cell, "device": search.device, "names": list(search.names),
                "units": int(chosen.units[0]), "rows": search.rows,
                "unit_w_um": float(chosen.unit_w_um[0]), "unit_l_um": float(chosen.l_um[0]),
            }
        return arrays

    def devices(self):
        """Every first-stage device with its size and operating point at the offset corner."""
        targets = self.targets
        rows = {}
        for role in CLASSES:
            search = targets.search[role]
            chosen = self.chosen[role]
            for name in search.names:
                rows[name] = {
                    "role": role, "device": search.device,
                    "w_um": float(chosen.w_um[0]), "l_um": float(chosen.l_um[0]),
                    "instances": int(chosen.units[0]), "id_a": targets.current(role),
                    "gm_id": float(chosen.gm_id[0]), "vgs_v": float(chosen.vgs[0]),
                    "headroom_v": float(chosen.margin[0]), "headroom_at": chosen.margin_at[0],
                }
        rows[targets.tail.names[0]] = {
            "role": "tail", "device": targets.tail.device, "w_um": self.tail_w_um,
            "l_um": targets.tail.l_um, "instances": 1, "id_a": targets.tail_a,
            "gm_id": targets.tail.gm_id}
        for name in targets.cascode.names:
            rows[name] = {
                "role": "cascode", "device": targets.cascode.device, "w_um": self.cascode_w_um,
                "l_um": targets.cascode.l_um, "instances": 1, "id_a": targets.branch_a,
                "gm_id": targets.cascode.gm_id}
        return rows

    def summary(self, source):
        targets = self.targets
        return {
            "generator": f"python -m amatchsizer sizing {source} --variant {self.variant.name}",
            "variant": self.variant.name,
            "fast_path": self.variant.fast_path,
            "kit": targets.kit,
            "offset_corner": targets.offset_corner, "offset_temp": targets.offset_temp,
            "vin_typical_v": targets.vin_typical_v, "vref_v": targets.vref_v,
            "vout_v": targets.vout_v, "fold_v": targets.fold_v, "vcn_v": self.vcn_v,
            "gm1_s": self.gm1,
            "arrays": self.arrays(),
            "devices": self.devices(),
            "divider": {"device": targets.divider.device, "names": list(targets.divider.names),
                        "r_arm_ohm": targets.divider.r_total_ohm / 2, **self.divider},
            "offset": {
                "clean": {**asdict(self.clean), "sigma3_v": self.clean.sigma3_v,
                          "input_sigma_v": self.input_sigma_v(self.clean)},
                "quartered": {**asdict(self.quartered), "sigma3_v": self.quartered.sigma3_v,
                              "input_sigma_v": self.input_sigma_v(self.quartered)},
                "faults": budget_faults(self.clean, self.quartered, targets),
            },
            "area_um2": float(sum(self.chosen[r].area[0] for r in CLASSES) + self.divider["area_um2"]),
        }


def size(source, tables, models_dir, variant):
    """Targets from a design file, searched against the tables and the kit's mismatch,
    for one variant of the design (a design.Variant).

    The matched first stage comes first, and the rest of the regulator is sized
    around it.
    """
    targets = load(source)
    resistor = resmismatch.load(targets.divider.table)[targets.divider.device]
    result = search(tables, targets, models_dir, resistor)
    result.variant = variant
    size_regulator(result, source, tables, variant)
    return result


def size_regulator(result, source, tables, variant):
    """Everything around the matched first stage: DC sizing, stability search and supply.

    A variant may search its own neighbourhood and list its own stability misses, and one
    with the fast path adds its devices around the chosen regulator.
    """
    plan = regulator.load(source)
    goals = stability.load_targets(source, plan)
    where = f"{source} [variants] {variant.name}"
    if variant.stability_search is not None:
        plan = replace(plan, search=regulator.search_lists(variant.stability_search,
                                                           f"{where} stability_search"))
    if variant.listed_stability_miss:
        goals = replace(goals, listed={**goals.listed, **stability.listed_misses(
            variant.listed_stability_miss, f"{where} listed_stability_miss")})
    kit = regulator.passives()
    found = stability.size(plan, result.summary(source), tables, kit, goals)
    result.regulator = found[0].summary()
    result.stability = stability.summary(*found, goals)
    result.stability["faults"] = stability.faults(found[2], goals, plan)
    result.supply = supply.run(found[0], goals)
    result.fast_paths = None
    if variant.fast_path:
        result.fast_paths = add_fast_path(result.regulator, fastpath.load(source), tables, kit, plan,
                                         result.summary(source)["vout_v"])


def add_fast_path(summary, fast, tables, kit, plan, vout):
    """The fast path's devices, their rest bias at the typical corner, and their figures."""
    bias = summary["devices"]["MB4"]
    typical = summary["typical"]
    rows = fastpath.sizes(fast, tables, bias["w_um"], bias["l_um"], plan.ib_a, kit)
    found = fastpath.summary(fast, tables, rows, summary["limits"], vout, kit)
    found["faults"] += fastpath.iq_faults(found, plan.iq_max_a)
    found["devices"] = rows
    found["typical"] = fastpath.typical_points(fast, tables, rows, typical["vin_v"],
                                               typical["devices"]["MB4"]["vgs_v"], vout)
    return found


def with_fast_path(summary):
    """The regulator's rows with the fast path's devices and typical bias added, where the
    sizing has a fast path."""
    fast = summary.get("fast_paths")
    regulator_rows = summary["regulator"]
    if fast is None:
        return regulator_rows
    return {**regulator_rows, "devices": {**regulator_rows["devices"], **fast["devices"]},
            "typical": {**regulator_rows["typical"],
                        "devices": {**regulator_rows["typical"]["devices"], **fast["typical"]}}}


def write(result, outdir, source):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    summary = result.summary(source)
    summary["regulator"] = result.regulator
    summary["stability"] = result.stability
    summary["supply"] = result.supply
    fast = result.fast_paths
    if fast is not None:
        summary["fast_paths"] = fast
    json_path = outdir / "sizing.json"
    json_path.write_text(json.dumps(summary, indent=1) + "\n")
    md_path = outdir / "sizing.md"
    md_path.write_text(report(summary) + "\n" + regulator.report(result.regulator) + "\n"
                       + stability.report(result.stability) + "\n" + supply.report(result.supply)
                       + ("\n" + fastpath.report(fast) if fast is not None else ""))
    return json_path, md_path


def report(summary):
    offset = summary["offset"]
    clean, quartered = offset["clean"], offset["quartered"]
    least = worst({name: row["headroom_v"] for name, row in summary["devices"].items()
                   if "headroom_v" in row})
    lines = [
        f"<!-- written by {summary['generator']} -->",
        f"# First-stage sizing of variant {summary['variant']}",
        "",
        f"Offset figures at {summary['offset_corner']}, {summary['offset_temp']:g} C. "
        f"gm1 = {summary['gm1_s'] * 1e6:.1f} uS.",
        "",
        "| Device | Role | W (um) | L (um) | Instances | ID (uA) | gm/ID (1/V) | Headroom (mV) | at |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in summary["devices"].items():
        room = f"{row['headroom_v'] * 1e3:.0f}" if "headroom_v" in row else ""
        lines.append(f"| {name} | {row['role']} | {row['w_um']:g} | {row['l_um']:g} | "
                     f"{row['instances']} | {row['id_a'] * 1e6:g} | {row['gm_id']:.2f} | "
                     f"{room} | {row.get('headroom_at', '')} |")
    divider = summary["divider"]
    lines += [
        "",
        f"Divider: {divider['device']} arms of {divider['r_arm_ohm'] / 1e3:g} kOhm, "
        f"W = {divider['w_um']:g} um, L = {divider['l_um']:.1f} um.",
        "",
        "| Contributor | Clean sigma (mV) | Share | Quartered sigma (mV) | Share |",
        "|---|---|---|---|---|",
    ]
    for name in ("pair", "fold", "mirror", "divider", "second_stage"):
        lines.append(f"| {name.replace('_', ' ')} | {math.sqrt(clean[name]) * 1e3:.2f} | "
                     f"{clean[name] / sum(clean[n] for n in _PARTS):.1%} | "
                     f"{math.sqrt(quartered[name]) * 1e3:.2f} | "
                     f"{quartered[name] / sum(quartered[n] for n in _PARTS):.1%} |")
    lines += [
        f"| total, 3 sigma | {clean['sigma3_v'] * 1e3:.2f} | | {quartered['sigma3_v'] * 1e3:.2f} | |",
        "",
        f"Largest contributor: {Budget(*(clean[n] for n in _PARTS)).largest().replace('_', ' ')}. "
        f"Least headroom: {least[0]}, {least[1] * 1e3:.0f} mV "
        f"({summary['devices'][least[0]]['headroom_at']}).",
        "",
        f"Input-referred sigma of the first stage: {clean['input_sigma_v'] * 1e3:.3f} mV clean, "
        f"{quartered['input_sigma_v'] * 1e3:.3f} mV quartered.",
        "",
        f"Drawn area of the searched devices and divider: {summary['area_um2']:.0f} um2.",
        "",
    ]
    if offset["faults"]:
        lines += ["Budget misses:", ""] + [f"- {fault}" for fault in offset["faults"]] + [""]
    return "\n".join(lines)


_PARTS = ("pair", "fold", "mirror", "divider", "second_stage")
