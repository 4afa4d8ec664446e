"""Schematic netlists of the drawn cells."""

from .layout import DEVICE_PORTS, PORTS


def array_subckt(array, source):
    """A .subckt with the array's ports and one instance for every unit.

    Each unit is its own instance because the kit's mismatch model draws one
    deviation per instance, and the extracted netlist has one per unit too.
    Dummies are left out, as LVS drops them.
    """
    size = f"w={array.unit_w_um:g}u l={array.unit_l_um:g}u ng=1 m=1"
    lines = [
        f"* {array.cell}: written by amatchsizer.netlist from {source}",
        f".subckt {array.cell} {' '.join(PORTS)}",
    ]
    for name, (gate, drain) in zip(array.names, DEVICE_PORTS):
        for unit in range(1, array.units + 1):
            lines.append(f"X{name}_{unit} {drain} {gate} s s {array.device} {size}")
    lines += [f".ends {array.cell}", ""]
    return "\n".join(lines)
