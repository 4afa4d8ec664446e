"""The regulator as an xschem schematic and symbol, and their netlists through xschem."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from . import topology
from .files import read_json
from .kit import pdk_root

GENERATOR = "python -m amatchsizer schematic"
CELL = "ldo"
XSCHEM_HEADER = "xschem version=3.4.7 file_version=1.2"

SYMBOLS = {
    topology.NMOS: "sg13g2_pr/sg13_hv_nmos.sym",
    topology.PMOS: "sg13g2_pr/sg13_hv_pmos.sym",
    topology.RPPD: "sg13g2_pr/rppd.sym",
    topology.CMIM: "sg13g2_pr/cap_cmim.sym",
}

# symbol pin of each terminal, in topology.TERMINALS order; the rppd bulk is its body property
PINS = {
    topology.NMOS: ("D", "G", "S", "B"),
    topology.PMOS: ("D", "G", "S", "B"),
    topology.RPPD: ("P", "M", None),
    topology.CMIM: ("c0", "c1"),
}

PORT_SYMBOLS = {"VIN": "iopin.sym", "VOUT": "opin.sym", "VSENSE": "ipin.sym", "VREF": "ipin.sym",
                "VSS": "iopin.sym", "N2": "opin.sym", "PG": "ipin.sym"}

# grid of the drawing
PITCH_X = 240
PITCH_Y = 300
PER_ROW = 12
PORT_X = -400
PORT_PITCH = 40

# regulator symbol: inputs and ground on the left, outputs on the right
SYMBOL_LEFT = ("VIN", "VSENSE", "VREF", "VSS")
SYMBOL_HALF_WIDTH = 80
SYMBOL_PIN_LENGTH = 20
SYMBOL_PIN_PITCH = 20

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)")


class SchematicError(ValueError):
    pass


# sizes

def load_sizes(path):
    """The device rows at regulator.devices of a sizing file, checked against the topology."""
    path = Path(path)
    summary = read_json(path, SchematicError, "the sizing")
    regulator = summary.get("regulator") if isinstance(summary, dict) else None
    sizes = regulator.get("devices") if isinstance(regulator, dict) else None
    if not isinstance(sizes, dict):
        raise SchematicError(f"{path}: holds no regulator devices (regulator.devices)")
    if "fast_paths" in summary:
        fast = summary["fast_paths"].get("devices") if isinstance(summary["fast_paths"], dict) else None
        if not isinstance(fast, dict):
            raise SchematicError(f"{path}: its fast_paths hold no devices (fast_paths.devices)")
        sizes = {**sizes, **fast}
    check_sizes(sizes, path)
    return sizes


def _positive(row, key, where, whole=False):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)) or value <= 0:
        kind = "positive whole number" if whole else "positive number"
        raise SchematicError(f"{where}: {key} must be a {kind}, got {value!r}")


def check_sizes(sizes, source):
    circuit = topology.devices(sizes)
    missing = [name for name in circuit if name not in sizes]
    if missing:
        raise SchematicError(f"{source}: no size for device {', '.join(missing)}")
    unknown = [name for name in sizes if name not in circuit]
    if unknown:
        raise SchematicError(f"{source}: device {', '.join(map(str, unknown))} is not in the topology")
    for name, row in sizes.items():
        where = f"{source}: {name}"
        if not isinstance(row, dict):
            raise SchematicError(f"{where}: expected a table of w_um, l_um and instances, got {row!r}")
        _positive(row, "w_um", where)
        _positive(row, "l_um", where)
        _positive(row, "instances", where, whole=True)
        if "ng" in row:
            _positive(row, "ng", where, whole=True)


# kit symbols

def xschem_folder():
    return pdk_root() / "libs.tech" / "xschem"


def symbol_pins(symbol):
    """Centre of every pin box of a kit symbol, by pin name."""
    path = xschem_folder() / symbol
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise SchematicError(f"{path}: cannot read the kit symbol ({problem.strerror})") from problem
    pins = {}
    for line in lines:
        match = PIN_BOX.match(line)
        if not match:
            continue
        name = re.search(r"\bname=(\S+?)[\s}]", match[5])
        if name is None:
            raise SchematicError(f"{path}: a pin box has no name: {line}")
        x1, y1, x2, y2 = (float(match[k]) for k in range(1, 5))
        pins[name[1]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


# writing xschem files

def _number(value):
    return str(int(value)) if float(value).is_integer() else f"{value:.6g}"


def _properties(pairs):
    return "{" + " ".join(f"{key}={value}" for key, value in pairs) + "}"


def _instance(symbol, x, y, rotation, flip, pairs):
    return f"C {{{symbol}}} {_number(x)} {_number(y)} {rotation} {flip} {_properties(pairs)}"


def _label_turn(dx, dy):
    """Rotation and flip of a lab_pin whose text runs away from the symbol's body."""
    if abs(dx) >= abs(dy):
        return (0, 0) if dx < 0 else (0, 1)
    return (1, 0) if dy < 0 else (3, 0)


def _part(element):
    circuit = {**topology.DEVICES, **topology.FAST_PATH}
    name = element.name if element.name in circuit else element.name.rsplit("_", 1)[0]
    return circuit[name][2]


def _element_properties(element):
    pairs = [("name", element.name), ("w", element.properties["w"]), ("l", element.properties["l"])]
    if element.device in (topology.NMOS, topology.PMOS):
        pairs.append(("ng", element.properties["ng"]))
    if element.device == topology.RPPD:
        pairs.append(("b", element.properties["b"]))
    pairs += [("m", "1"), ("model", element.device)]
    if element.device == topology.RPPD:
        pairs.append(("body", element.nets["bulk"]))
    pairs.append(("spiceprefix", "X"))
    return pairs


def schematic_text(sizes, source_name):
    elements = topology.elements(sizes)
    pins = {device: symbol_pins(symbol) for device, symbol in SYMBOLS.items()}
    lines = [f"v {{{XSCHEM_HEADER} generated by {GENERATOR} from {source_name}}}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports in a column to the left, in port order
    instances = []
    for index, port in enumerate(topology.PORTS):
        instances.append(_instance(PORT_SYMBOLS[port], PORT_X, index * PORT_PITCH, 0, 0,
                                   [("name", f"p{index + 1}"), ("lab", port)]))

    # one band of rows for each part, titled, with a label on every pin
    parts = list(dict.fromkeys(_part(element) for element in elements))
    row = 0
    labels = 0
    for part in parts:
        members = [element for element in elements if _part(element) == part]
        lines.append(f"T {{{part}}} {_number(-PITCH_X / 4)} {_number(row * PITCH_Y - 100)} 0 0 0.6 0.6 {{}}")
        for index, element in enumerate(members):
            x = (index % PER_ROW) * PITCH_X
            y = (row + index // PER_ROW) * PITCH_Y
            instances.append(_instance(SYMBOLS[element.device], x, y, 0, 0, _element_properties(element)))
            for terminal, pin in zip(topology.TERMINALS[element.device], PINS[element.device]):
                if pin is None:
                    continue
                if pin not in pins[element.device]:
                    raise SchematicError(f"the kit symbol {SYMBOLS[element.device]} has no pin {pin}")
                dx, dy = pins[element.device][pin]
                rotation, flip = _label_turn(dx, dy)
                labels += 1
                instances.append(_instance("lab_pin.sym", x + dx, y + dy, rotation, flip,
                                           [("name", f"l{labels}"), ("lab", element.nets[terminal])]))
        row += math.ceil(len(members) / PER_ROW)
    return "\n".join(lines + instances) + "\n"


def symbol_text():
    lines = [f"v {{{XSCHEM_HEADER} generated by {GENERATOR}}}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}"]
    left = [port for port in topology.PORTS if port in SYMBOL_LEFT]
    right = [port for port in topology.PORTS if port not in SYMBOL_LEFT]
    rows = max(len(left), len(right))
    half_height = (rows + 1) * SYMBOL_PIN_PITCH / 2 + 10
    top = -(rows - 1) * SYMBOL_PIN_PITCH / 2
    w, h = SYMBOL_HALF_WIDTH, half_height
    lines += [f"L 4 {_number(a)} {_number(b)} {_number(c)} {_number(d)} {{}}"
              for a, b, c, d in ((-w, -h, w, -h), (w, -h, w, h), (w, h, -w, h), (-w, h, -w, -h))]

    # pins in port order, which is the netlist's order
    for port in topology.PORTS:
        side = -1 if port in SYMBOL_LEFT else 1
        y = top + (left if side < 0 else right).index(port) * SYMBOL_PIN_PITCH
        end = side * (w + SYMBOL_PIN_LENGTH)
        direction = "in" if PORT_SYMBOLS[port] == "ipin.sym" else (
            "out" if PORT_SYMBOLS[port] == "opin.sym" else "inout")
        lines += [
            f"B 5 {_number(end - 2.5)} {_number(y - 2.5)} {_number(end + 2.5)} {_number(y + 2.5)} "
            f"{{name={port} dir={direction}}}",
            f"L 4 {_number(side * w)} {_number(y)} {_number(end)} {_number(y)} {{}}",
            f"T {{{port}}} {_number(side * (w - 5))} {_number(y - 6)} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}",
        ]
    lines += [f"T {{@symname}} {_number(-w)} {_number(-h - 25)} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {_number(w)} {_number(-h - 25)} 0 1 0.3 0.3 {{}}"]
    return "\n".join(lines) + "\n"


# netlisting

def xschem_netlist(schematic, outfile, library=(), subckt=False):
    """Netlist one schematic with xschem in batch, into outfile.

    A non-zero exit or a missing or empty netlist raises. The caller checks what
    the netlist must hold.
    """
    executable = shutil.which("xschem")
    if executable is None:
        raise SchematicError("xschem is not on PATH")
    rcfile = xschem_folder() / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"the kit has no xschemrc at {rcfile}")
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"{schematic}: no such schematic")
    outfile = Path(outfile).resolve()
    outfile.parent.mkdir(parents=True, exist_ok=True)
    outfile.unlink(missing_ok=True)

    # xschem may exit 1 without a netlist where HOME has no .xschem folder, and two runs
    # in one second can clash over their undo files unless undo is kept in memory
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    tcl = ["set undo_type memory"]
    if subckt:
        tcl.append("set top_is_subckt 1")
    tcl += [f"append XSCHEM_LIBRARY_PATH {{:{Path(folder).resolve()}}}" for folder in library]
    command = [executable, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "; ".join(tcl),
               "-o", str(outfile.parent), "-N", outfile.name, str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent)
    if done.returncode != 0:
        said = (done.stderr.strip() or done.stdout.strip()).splitlines()[-5:]
        if outfile.is_file() and "IS MISSING" in outfile.read_text():
            said.append("a symbol is missing")
        raise SchematicError(f"xschem ended with code {done.returncode} on {schematic}: "
                             + (" / ".join(said) or "it said nothing"))
    if not outfile.is_file() or outfile.stat().st_size == 0:
        raise SchematicError(f"xschem wrote no netlist of {schematic}")
    text = outfile.read_text()
    if "IS MISSING" in text:
        raise SchematicError(f"{outfile}: xschem found no symbol for an instance")
    return text


def check_netlist(text, elements):
    """Raise unless the netlist is the whole .subckt with every element on its nets."""
    lines = [line for line in text.splitlines() if line.strip()]
    header = f".subckt {CELL} {' '.join(topology.PORTS)}"
    if header not in lines:
        raise SchematicError(f"the netlist has no line '{header}'")
    if lines[-1].split()[0].lower() != ".ends":
        raise SchematicError("the netlist is cut short: it does not end with .ends")
    found = {line.split()[0]: line.split() for line in lines if line[0] in "Xx"}
    missing, wrong = [], []
    for element in elements:
        words = found.pop(f"X{element.name}", None)
        if words is None:
            missing.append(element.name)
            continue
        nets = list(element.nets.values())
        if words[1:len(nets) + 2] != nets + [element.device]:
            wrong.append(element.name)
    if missing:
        raise SchematicError(f"the netlist lacks {', '.join(missing)}")
    if wrong:
        raise SchematicError(f"the netlist has other nets or devices for {', '.join(wrong)}")
    if found:
        raise SchematicError(f"the netlist has instances not in the topology: {', '.join(found)}")


def build(source, outdir):
    """ldo.sch, ldo.sym and ldo.spice in outdir from the sizing file source."""
    return build_sizes(load_sizes(source), Path(source).name, outdir)


def build_sizes(sizes, source_name, outdir):
    """ldo.sch, ldo.sym and ldo.spice in outdir from device rows, named after source_name."""
    check_sizes(sizes, source_name)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    schematic = outdir / f"{CELL}.sch"
    symbol = outdir / f"{CELL}.sym"
    netlist = outdir / f"{CELL}.spice"
    schematic.write_text(schematic_text(sizes, source_name))
    symbol.write_text(symbol_text())

    text = xschem_netlist(schematic, netlist, subckt=True)
    check_netlist(text, topology.elements(sizes))

    # xschem's first line holds the schematic's absolute path, which differs between clones
    body = text.split("\n", 1)[1]
    netlist.write_text(f"* {CELL}: generated by {GENERATOR} from {source_name}, "
                       f"netlisted by xschem\n{body}")
    return [schematic, symbol, netlist]


def build_bench(bench, symbols, outdir):
    """The netlist of one testbench schematic, with the regulator's symbol taken from symbols."""
    bench = Path(bench)
    netlist = Path(outdir) / f"{bench.stem}.spice"
    text = xschem_netlist(bench, netlist, library=[symbols])
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1].lower() != ".end":
        raise SchematicError(f"{netlist}: the netlist is cut short: it does not end with .end")
    body = text.split("\n", 1)[1]
    netlist.write_text(f"* {bench.stem}: testbench netlisted by xschem from {bench.name}\n{body}")
    return netlist
