"""Schematic netlists of the drawn cells."""

from .layout import PORTS


def pair_subckt(array, source):
    """A .subckt with the array's ports; dummies are left out, as LVS drops them."""
    first, second = array.names
    size = f"w={array.unit_w_um:g}u l={array.unit_l_um:g}u ng=1 m={array.units}"
    return "\n".join([
        f"* {array.cell}: written by amatchsizer.netlist from {source}",
        f".subckt {array.cell} {' '.join(PORTS)}",
        f"X{first} da ga s s {array.device} {size}",
        f"X{second} db gb s s {array.device} {size}",
        f".ends {array.cell}",
        "",
    ])
