"""Both loop probes on the committed schematic against the sizing's small-signal model.

Run from the project's root after make sizing:
    python studies/loop_on_transistors/probe_schematic.py FOLDER

Each point runs four ngspice AC analyses of cells/base/ldo.spice (a series voltage source
and a shunt current source at each probe, one at a time, as the model injects), in
FOLDER, one ngspice process and one thread at a time, and prints the least phase
margin and its crossover at both probes beside the model's at the same corner, load
and CL. VIN is 3.3 V, where the operating point converges without a DC sweep.
"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

from amatchsizer import loop, regulator, spice, stability
from amatchsizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[2]
models = spice.models_dir()
PROC = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

def deck(process, temp, vin, load, cl, active):
    sec = PROC[process]
    inj = {"va": 0, "ia": 0, "vb": 0, "ib": 0}; inj[active] = 1
    lines = [f"* loop probes {process} {temp} {vin} {load} {cl} {active}",
             f".lib {models / 'cornerMOShv.lib'} mos_{process}",
             f".lib {models / 'cornerRES.lib'} res_{sec}",
             f".lib {models / 'cornerCAP.lib'} cap_{sec}",
             f".include {ROOT / 'cells' / 'base' / 'ldo.spice'}",
             f".temp {temp:g}",
             f"Vin vin 0 {vin:g}", "Vref vref 0 0.6",
             "X1 vin vout vsense vref 0 n2 pg ldo",
             f"Iload vout 0 {load:g}", f"Cl vout 0 {cl:g}",
             f"Vpa vsense vout dc 0 ac {inj['va']}", f"Ipa 0 vout dc 0 ac {inj['ia']}",
             f"Vpb pg n2 dc 0 ac {inj['vb']}", f"Ipb 0 n2 dc 0 ac {inj['ib']}",
             ".control", "set num_threads=1", "optran 1 1 1 0 10u 0", "ac dec 40 10 1g",
             f"wrdata {active}.txt v(vout) v(vsense) i(vpa) v(n2) v(pg) i(vpb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"

def run(folder, process, temp, vin, load, cl):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = spice.models_dir().parent / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi / name}.osdi'\n"
                                               for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    data = {}
    for active in ("va", "ia", "vb", "ib"):
        (folder / f"{active}.cir").write_text(deck(process, temp, vin, load, cl, active))
        run = subprocess.run(["ngspice", "-b", f"{active}.cir"], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or not (folder / f"{active}.txt").is_file():
            raise SystemExit(f"ngspice failed in {folder / active}.cir:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        data[active] = np.loadtxt(folder / f"{active}.txt")
    f = data["va"][:, 0]
    # wrdata repeats the frequency before each complex vector
    def c(a, k):
        return data[a][:, 1 + 3 * k] + 1j * data[a][:, 2 + 3 * k]
    ta = loop.loop_gain(c("va", 0), c("va", 1), c("ia", 2))
    tb = loop.loop_gain(c("vb", 3), c("vb", 4), c("ib", 5))
    return f, ta, tb

sz = json.load(open(ROOT / "build/base/ldo/sizing.json"))
first = {k: v for k, v in sz.items() if k not in ("regulator", "stability")}
ch = sz["stability"]["choice"]
choice = regulator.Choice(ch["input_ratio"], ch["mirror_ratio"], ch["common_gate_ratio"], ch["feed_forward_units"], ch["cm_f"], ch["ct_f"], ch["cc_f"])
plan = regulator.load(ROOT / "designs/ldo.toml")
reg = regulator.Regulator(plan, first, Tables(ROOT / "build/tables"), regulator.passives(), choice, sz["stability"]["pass_w_um"])
points = [("tt", 27.0, 3.3, 0.0, 100e-12), ("tt", 27.0, 3.3, 1e-4, 100e-12), ("tt", 27.0, 3.3, 1e-2, 100e-12),
          ("tt", 27.0, 3.3, 0.0, 10e-12), ("tt", 27.0, 3.3, 1e-4, 10e-12), ("tt", 27.0, 3.3, 1e-2, 10e-12),
          ("ff", -40.0, 3.3, 1e-4, 100e-12), ("ss", 120.0, 3.3, 1e-4, 100e-12)]
for k, (p, t, vin, load, cl) in enumerate(points):
    f, ta, tb = run(Path(sys.argv[1]) / f"point{k}", p, t, vin, load, cl)
    ma, mb = loop.margins(f, ta), loop.margins(f, tb)
    pt = reg.point(p, t, PROC[p], vin, load)
    g, c = loop.network(pt["devices"], stability.elements(reg, PROC[p], t, cl))
    T = loop.probes(loop.stack([(g, c)]), f)
    na, nb = loop.margins(f, T["A"][0]), loop.margins(f, T["B"][0])
    print(f"{p} {t:g} {vin} {load*1e3:g}mA {cl*1e12:g}pF | A spice {ma.phase_margin:.1f} {ma.crossover_hz/1e3:.0f}k model {na.phase_margin:.1f} {na.crossover_hz/1e3:.0f}k "
          f"| B spice {mb.phase_margin:.1f} {mb.crossover_hz/1e6:.2f}M GM {mb.gain_margin_db:.1f} model {nb.phase_margin:.1f} {nb.crossover_hz/1e6:.2f}M GM {nb.gain_margin_db:.1f}", flush=True)
