"""What amatchsizer knows of the process kit."""

import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceInfo:
    name: str
    polarity: str
    l_min_um: float
    w_min_um: float


# minimum sizes as the kit's Magic generators give them
DEVICES = {
    "sg13_hv_pmos": DeviceInfo("sg13_hv_pmos", "p", 0.40, 0.15),
    "sg13_hv_nmos": DeviceInfo("sg13_hv_nmos", "n", 0.45, 0.15),
}


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: amatchsizer supports {KIT} only")


def device_info(name):
    try:
        return DEVICES[name]
    except (KeyError, TypeError):
        raise KitError(f"unknown device {name!r}: expected one of {', '.join(DEVICES)}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return kit


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise KitError(f"the kit has no Magic start-up file at {path}")
    return path
