"""Design targets read from designs/*.toml."""

import re
from dataclasses import dataclass
from pathlib import Path

from .files import read_json, read_toml
from .kit import device_info, check_kit


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class MatchedArray:
    """Two matched devices drawn as unit devices in one array."""

    cell: str
    device: str
    names: tuple
    units: int
    rows: int
    unit_w_um: float
    unit_l_um: float

    @property
    def gate_area_um2(self):
        return self.units * self.unit_w_um * self.unit_l_um


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} must be a number, got {value!r}")
    if value <= 0:
        raise DesignError(f"{where}: {key} must be positive, got {value}")
    return float(value)


def _whole(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: {key} must be a positive whole number, got {value!r}")
    return value


def _array(table, where):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: missing table")
    cell = table.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{where}: cell must be a plain name, got {cell!r}")
    device = table.get("device")
    info = device_info(device)
    names = table.get("names")
    if (not isinstance(names, list) or len(names) != 2
            or not all(isinstance(n, str) and n.isidentifier() for n in names)
            or names[0] == names[1]):
        raise DesignError(f"{where}: names must be two different device names, got {names!r}")
    array = MatchedArray(
        cell=cell,
        device=device,
        names=tuple(names),
        units=_whole(table, "units", where),
        rows=_whole(table, "rows", where),
        unit_w_um=_number(table, "unit_w_um", where),
        unit_l_um=_number(table, "unit_l_um", where),
    )
    if array.unit_l_um < info.l_min_um:
        raise DesignError(f"{where}: unit_l_um {array.unit_l_um} is under the "
                          f"{device} minimum of {info.l_min_um}")
    if array.unit_w_um < info.w_min_um:
        raise DesignError(f"{where}: unit_w_um {array.unit_w_um} is under the "
                          f"{device} minimum of {info.w_min_um}")
    return array


# matched arrays of the regulator, in the order they are built and checked
ARRAYS = ("pair", "fold", "mirror")


def arrays(data, source="design"):
    """The regulator's matched arrays from a parsed design or sizing, in ARRAYS order."""
    found = [_array(data.get(key), f"{source} [{key}]") for key in ARRAYS]
    cells = [array.cell for array in found]
    if len(set(cells)) != len(cells):
        raise DesignError(f"{source}: two arrays share a cell name ({', '.join(cells)})")
    names = [name for array in found for name in array.names]
    if len(set(names)) != len(names):
        raise DesignError(f"{source}: a device name is used in two arrays ({', '.join(names)})")
    return found


# ---------------------------------------------------------------- variants

@dataclass(frozen=True)
class Variant:
    """One variant of the regulator that the design file lists, and its options."""

    name: str
    fast_path: bool
    stability_search: dict = None
    listed_stability_miss: tuple = ()


# fast_path is required; the others replace the design file's [stability.search] lists and add
# to its [[listed_stability_miss]] entries for this variant alone
VARIANT_OPTIONS = ("fast_path", "stability_search", "listed_stability_miss")


def _variant(name, options, path):
    where = f"{path} [variants] {name}"
    if not isinstance(options, dict):
        raise DesignError(f"{where}: must be a table of options, got {options!r}")
    unknown = sorted(set(options) - set(VARIANT_OPTIONS))
    if unknown:
        raise DesignError(f"{where}: unknown option {', '.join(unknown)}; the options are "
                          f"{', '.join(VARIANT_OPTIONS)}")
    if "fast_path" not in options:
        raise DesignError(f"{where}: no fast_path (true or false)")
    if not isinstance(options["fast_path"], bool):
        raise DesignError(f"{where}: fast_path must be true or false, got {options['fast_path']!r}")
    search = options.get("stability_search")
    if search is not None and (not isinstance(search, dict) or not search):
        raise DesignError(f"{where}: stability_search must be a table of search lists, got {search!r}")
    listed = options.get("listed_stability_miss", [])
    if not isinstance(listed, list) or not all(isinstance(entry, dict) for entry in listed):
        raise DesignError(f"{where}: listed_stability_miss must be a list of tables, got {listed!r}")
    return Variant(name, options["fast_path"], search, tuple(listed))


def variants(path):
    """The released variant's name and every listed variant by name, in file order."""
    data = read_toml(path, DesignError, "design file")
    listed = data.get("variants")
    if not isinstance(listed, dict) or not listed:
        raise DesignError(f"{path}: no [variants] table naming the variants and their options")

    # a name ends up in build and cells folders and in signoff's $variant
    found = {}
    for name, options in listed.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise DesignError(f"{path} [variants]: {name!r} is no plain lower-case name")
        found[name] = _variant(name, options, path)

    released = data.get("released")
    if released is None:
        raise DesignError(f"{path}: no released key naming the variant that CI signs off")
    if not isinstance(released, str) or released not in found:
        raise DesignError(f"{path}: released = {released!r} is not a variant of [variants] "
                          f"({', '.join(found)})")
    return released, found


def variant(path, name=None):
    """A variant's options from the design file; the released one where name is None."""
    released, found = variants(path)
    name = released if name is None else name
    if name not in found:
        raise DesignError(f"{path}: no variant {name!r} in [variants] ({', '.join(found)})")
    return found[name]


def released(path):
    return variants(path)[0]


def _sizing(path):
    """The arrays that the matching sizer wrote, in the design file's form."""
    summary = read_json(path, DesignError, "the sizing, which make sizing writes")
    if not isinstance(summary, dict) or not isinstance(summary.get("arrays"), dict):
        raise DesignError(f"{path}: holds no arrays")
    return {"kit": summary.get("kit"), **summary["arrays"]}


def load(path):
    """Matched arrays from a design file (TOML) or from the sizer's output (JSON)."""
    path = Path(path)
    if path.suffix == ".json":
        data = _sizing(path)
    else:
        data = read_toml(path, DesignError, "design file")
    check_kit(data.get("kit"))
    return {"kit": data["kit"], **dict(zip(ARRAYS, arrays(data, str(path))))}
