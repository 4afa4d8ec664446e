"""The regulator's circuit: every device with the nets of its terminals."""

from dataclasses import dataclass

PORTS = ("VIN", "VOUT", "VSENSE", "VREF", "VSS", "N2", "PG")

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
RPPD = "rppd"
CMIM = "cap_cmim"

# terminal order of each kit device, as its SPICE subcircuit takes them
TERMINALS = {NMOS: ("d", "g", "s", "b"), PMOS: ("d", "g", "s", "b"),
             RPPD: ("p", "m", "bulk"), CMIM: ("top", "bottom")}

# name: (device, nets in TERMINALS order, part)
DEVICES = {
    # constant-gm bias core
    "MB1": (NMOS, ("vbn", "vbn", "VSS", "VSS"), "bias"),
    "MB2": (NMOS, ("vbp", "vbn", "nr", "VSS"), "bias"),
    "RB": (RPPD, ("nr", "VSS", "VSS"), "bias"),
    "MB3": (PMOS, ("vbn", "vbp", "VIN", "VIN"), "bias"),
    "MB4": (PMOS, ("vbp", "vbp", "VIN", "VIN"), "bias"),
    # start-up: a weak pull-up on ns, pulled down once vbn rises, and the injector it drives
    "MS1": (NMOS, ("vbp", "ns", "vbn", "VSS"), "start-up"),
    "MS2": (PMOS, ("ns2", "VSS", "VIN", "VIN"), "start-up"),
    "MS3": (PMOS, ("ns3", "VSS", "ns2", "VIN"), "start-up"),
    "MS4": (PMOS, ("ns", "VSS", "ns3", "VIN"), "start-up"),
    "MS5": (NMOS, ("ns", "vbn", "VSS", "VSS"), "start-up"),
    # cascode bias
    "MB5": (PMOS, ("vcn", "vbp", "VIN", "VIN"), "bias"),
    "MB6": (NMOS, ("vcn", "vcn", "VSS", "VSS"), "bias"),
    # folded-cascode first stage
    "M1": (PMOS, ("tail", "vbp", "VIN", "VIN"), "first stage"),
    "M2": (PMOS, ("fold2", "fb", "tail", "tail"), "first stage"),
    "M3": (PMOS, ("fold3", "VREF", "tail", "tail"), "first stage"),
    "M4": (NMOS, ("fold2", "vbn", "VSS", "VSS"), "first stage"),
    "M5": (NMOS, ("fold3", "vbn", "VSS", "VSS"), "first stage"),
    "M6": (NMOS, ("nd", "vcn", "fold2", "VSS"), "first stage"),
    "M7": (NMOS, ("n1", "vcn", "fold3", "VSS"), "first stage"),
    "M8": (PMOS, ("nd", "nd", "VIN", "VIN"), "first stage"),
    "M9": (PMOS, ("n1", "nd", "VIN", "VIN"), "first stage"),
    # non-inverting second stage
    "M10": (PMOS, ("nm", "n1", "VIN", "VIN"), "second stage"),
    "M11": (NMOS, ("nm", "nm", "VSS", "VSS"), "second stage"),
    "M12": (PMOS, ("N2", "vbp", "VIN", "VIN"), "second stage"),
    "M13": (NMOS, ("N2", "nm", "VSS", "VSS"), "second stage"),
    "M14": (NMOS, ("N2", "nm", "nt", "VSS"), "second stage"),
    "M15": (NMOS, ("nt", "vbn", "VSS", "VSS"), "second stage"),
    "M16": (PMOS, ("nf", "vbp", "VIN", "VIN"), "second stage"),
    "M17": (NMOS, ("nf", "nm", "VSS", "VSS"), "second stage"),
    # push-pull output
    "M20": (NMOS, ("nf", "nf", "VSS", "VSS"), "output"),
    "M21": (NMOS, ("VOUT", "nf", "VSS", "VSS"), "output"),
    "MP": (PMOS, ("VOUT", "PG", "VIN", "VIN"), "output"),
    # feedback divider
    "R1": (RPPD, ("VSENSE", "fb", "VSS"), "divider"),
    "R2": (RPPD, ("fb", "VSS", "VSS"), "divider"),
    # compensation: the top plate on the high-impedance node
    "CM": (CMIM, ("n1", "VOUT"), "compensation"),
    "CT": (CMIM, ("nt", "VOUT"), "compensation"),
    "CC": (CMIM, ("N2", "VOUT"), "compensation"),
}

# the qfg variant's fast paths, on one quasi-floating gate qg
FAST_PATH = {
    # bias replica, and the pseudo-resistor that holds qg at its voltage
    "MFB": (PMOS, ("vqn", "vbp", "VIN", "VIN"), "fast path"),
    "MFR": (NMOS, ("vqn", "vqn", "VSS", "VSS"), "fast path"),
    "MFP": (PMOS, ("qg", "VSS", "vqn", "vqn"), "fast path"),
    "CQ": (CMIM, ("qg", "VOUT"), "fast path"),
    # overshoot: the detector's excess over the bleed, mirrored into the pull-up of N2
    "MFD": (NMOS, ("xo", "qg", "VSS", "VSS"), "fast path"),
    "MFL": (PMOS, ("xo", "vbp", "VIN", "VIN"), "fast path"),
    "MFM": (PMOS, ("xo", "xo", "VIN", "VIN"), "fast path"),
    "MFU": (PMOS, ("N2", "xo", "VIN", "VIN"), "fast path"),
    "MFS": (NMOS, ("VOUT", "qg", "VSS", "VSS"), "fast path"),
    # undershoot: the reference's excess over the detector, mirrored into a pull-down of N2
    "MFE": (NMOS, ("xu", "qg", "VSS", "VSS"), "fast path"),
    "MFQ": (PMOS, ("xu", "vbp", "VIN", "VIN"), "fast path"),
    "MFN": (NMOS, ("xu", "xu", "VSS", "VSS"), "fast path"),
    "MFW": (NMOS, ("N2", "xu", "VSS", "VSS"), "fast path"),
    # start-up hold: nh follows VIN while ns holds the core, then falls slowly and opens MFG
    "MFI": (PMOS, ("nsb", "ns", "VIN", "VIN"), "fast path"),
    "MFJ": (NMOS, ("nsb", "ns", "VSS", "VSS"), "fast path"),
    "MFH": (PMOS, ("nh", "nsb", "VIN", "VIN"), "fast path"),
    "MFK": (NMOS, ("nh", "vbn", "VSS", "VSS"), "fast path"),
    "CH": (CMIM, ("nh", "VSS"), "fast path"),
    "MFG": (NMOS, ("qg", "nh", "vqn", "VSS"), "fast path"),
}


def devices(sizes):
    """The topology that a set of device rows sizes: the chapter 4 circuit, and the fast paths
    when any of their devices is sized."""
    if any(name in sizes for name in FAST_PATH):
        return {**DEVICES, **FAST_PATH}
    return DEVICES


@dataclass(frozen=True)
class Element:
    """One instance as the schematic draws it: kit device, nets and properties."""

    name: str
    device: str
    nets: dict
    properties: dict


def _um(value):
    return f"{value:.6g}u"


def elements(sizes):
    """Every instance of the regulator, one per unit, from the sizing's device rows.

    A device of n instances becomes n elements named NAME_1 to NAME_n, so that the
    kit's mismatch models draw each unit apart and no element carries m > 1.
    """
    found = []
    for name, (device, nets, _part) in devices(sizes).items():
        row = sizes[name]
        count = int(row["instances"])
        terminals = dict(zip(TERMINALS[device], nets))
        if device in (NMOS, PMOS):
            properties = {"w": _um(row["w_um"] / count), "l": _um(row["l_um"]),
                          "ng": str(int(row.get("ng", 1))), "m": "1"}
        elif device == RPPD:
            properties = {"w": _um(row["w_um"]), "l": _um(row["l_um"]), "b": "0", "m": "1"}
        else:
            properties = {"w": _um(row["w_um"]), "l": _um(row["l_um"]), "m": "1"}
        for k in range(1, count + 1):
            found.append(Element(f"{name}_{k}" if count > 1 else name, device, terminals,
                                 properties))
    return found
