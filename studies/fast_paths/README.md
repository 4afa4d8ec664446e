# Fast paths: every bench at every corner and crossing

`run.py` puts one regulator netlist through the loop, load-step, line-step, start-up, VIN-dip and
dc benches at the five corners of the limits file and at four crossings of process against the
passive sections (ss_bcs_hot, ff_wcs_hot, ss_bcs_cold, ff_wcs_cold), and writes one table per
group for a design attempt. Run it from the project's root, after `make benches` (which builds the
regulator's netlist as well):

    PYTHONPATH=$PWD python studies/fast_paths/run.py build/netlist/ldo.spice build/benches build/study/base --workers 3

The netlist must hold `.subckt ldo` with the ports VIN VOUT VSENSE VREF VSS N2 PG. The benches
run as sign-off runs them (`amatchsizer/benchrun.py`), each point in its own folder under the
output folder, which must be new or empty. `--corners a,b` and `--only GROUP` (repeatable) cut
the run down. `--hold NODE` (repeatable, for example `--hold x1.qg`) adds the start-up bench at
100 pF with every named node started at its voltage at the end of a supply sweep, so that a
quasi-floating gate starts at its bias instead of at zero.

| Group | Points at each corner | Table |
|---|---|---|
| loop | 1.8 and 3.3 V, 0, 0.1 and 10 mA, 10 and 100 pF | least margin at each probe, with its crossover |
| loadstep | 1.8 and 3.3 V, 10, 50 and 100 pF | under- and overshoot, settling, ringing after each edge |
| linestep | 0.1 and 10 mA, 10, 50 and 100 pF | peak, least value, deviation, settling and ringing after each edge |
| startup | 1.8 and 3.3 V, zero load, 10, 50 and 100 pF | peak, end value, pass-off margin |
| startdip | 1.8 and 3.3 V, 0 and 10 mA, 100 pF, at 120 C only | as startup, the margin at zero load only |
| dc | 1.8 and 3.3 V, zero load | quiescent current, VOUT |

Each cell of `table.md` is the worst value over a corner's points and the point where it lies,
and the last row is the worst over all corners. `vout_end` and `vout` are worst where they lie
furthest from 1.2 V. `figures.csv` holds every figure of every point. A point that fails is
`fail` in both files, with its message below the table, and the script then exits with 1.

`base/` holds the run on the chapter 4 netlist, the baseline that the fast-path attempts are
compared with.

`attempt.py NAME OUTDIR` makes one design attempt of `attempts.toml`: it copies the design file
with the attempt's `[fast_path]` values, sizes the qfg variant, builds its schematic netlist, edits
the netlist as the attempt says (instances removed, lines replaced, patterns substituted) and runs
`run.py` over it with `--hold x1.qg`, at every corner and crossing unless the attempt names fewer:

    PYTHONPATH=$PWD python studies/fast_paths/attempt.py attempt1 build/study/attempt1 --workers 3

Each attempt's `table.md` and `figures.csv` are committed in a folder of its name, and the first
line of `table.md` names the command and the design file that made it. `attempt1` is the design
file's own `[fast_path]`; `attempt2` and `attempt3` are stronger paths; `no_dead_zone` and
`no_hold` are attempt 1 without its bleed and without its start-up hold; `hold_vout`, `hold_n1`
and `limits` are prototypes of other holds and of current limits on the start-up, dip and
load-step benches at four corners. The regulator's design note, section Fast paths, compares them.

`pseudo_resistor.py OUTDIR` reads the pseudo-resistor's conductance at rest and the gate's offset
from vqn in an operating point of the built qfg regulator, and prints the high-pass corner that
it makes with the capacitance on qg; `pseudo_resistor.md` holds its output.
