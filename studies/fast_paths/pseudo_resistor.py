"""The pseudo-resistor MFP at rest: its conductance and the gate's offset from vqn, from an
operating point of the qfg regulator at zero load and 3.3 V, and the high-pass corner that it
makes with CQ and the gates on qg."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from amatchsizer import benchrun, regulator  # noqa: E402

NETLIST = ROOT / "build" / "qfg" / "netlist" / "ldo.spice"
BENCH = ROOT / "build" / "qfg" / "benches" / "dc.spice"
# CQ and the gates of MFD, MFS and MFE at rest, from the sizing's trigger share at fast_hot
GATE_NODE_F = 1.0e-12 / 0.788
CONTROL = """.control
optran 1 1 1 0 10u 0
op
print @n.x1.xmfp.nsg13_hv_pmos[gds] v(x1.qg) v(x1.vqn)
.endc"""


def main(outdir):
    corners = {c.name: c for c in regulator.limits_corners(ROOT / "signoff" / "ldo.limits.toml")}
    corners["ss_bcs_hot"] = regulator.Corner("ss_bcs_hot", "ss", 120.0, 3.3, "bcs", "bcs")
    circuit, _ = benchrun.bench_parts(BENCH.read_text())
    print("| Corner | gds (nS) | qg - vqn (uV) | corner (Hz) |")
    print("|---|---|---|---|")
    for name in ("slow_cold", "typical", "slow_hot", "fast_hot", "ss_bcs_hot"):
        header = benchrun.header(corners[name], {"vdd": 3.3, "iload": 0})
        folder = Path(outdir) / name
        benchrun.ngspice(benchrun.sweep_deck(header, NETLIST, circuit, 3.3), folder, "sweep")
        nodesets, _ = benchrun.node_sets((folder / "sweep_nodes.txt").read_text())
        log = benchrun.ngspice(benchrun.bench_deck(header, NETLIST, circuit, CONTROL, nodesets), folder, "op")
        values = {}
        for line in log.splitlines():
            key, _, value = (part.strip() for part in line.partition("="))
            if key.startswith(("@n.", "v(x1.")):
                values[key] = float(value)
        gds = values["@n.x1.xmfp.nsg13_hv_pmos[gds]"]
        offset = values["v(x1.qg)"] - values["v(x1.vqn)"]
        print(f"| {name} | {gds * 1e9:.2f} | {offset * 1e6:.1f} | {gds / (2 * math.pi * GATE_NODE_F):.0f} |")


if __name__ == "__main__":
    main(sys.argv[1])
