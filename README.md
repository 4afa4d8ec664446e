# amatchsizer

amatchsizer is a gm/ID sizing tool for analog blocks on IHP SG13G2. It sizes from device tables that it sweeps from the kit's models in ngspice, and it writes the Magic Tcl that draws each cell with the kit's device generators, the matching schematic netlist, and the testbenches, and the machine's `signoff` command judges what was built. The first block is a capacitor-less LDO (1.2 V from a 1.8 to 3.3 V input, 0 to 10 mA) that supplies a SiGe low-noise amplifier. Its specification is `signoff/ldo.limits.toml`, a locked copy that the project never edits.

## Set-up on a fresh machine

Run the main job, which installs the Python packages into a virtual environment, builds every cell and netlist, and runs sign-off:

    make setup signoff

Run the tests:

    make setup test

The tests read the device tables, the sizing, the schematic and the benches, so `make test` builds them first.

The environment goes to `$HOME/.cache/amatchsizer/venv` unless `VENV` names another folder. CI runs `.ci/run`, which installs what it needs, runs the tests, builds everything from source, runs sign-off and prints the open items.

## Variants

The design file `designs/ldo.toml` lists the regulator's variants under `[variants]` with their options, and names the one that CI signs off as `released`:

| Variant | `fast_path` | Circuit |
|---|---|---|
| `base` | false | the chapter 4 circuit |
| `qfg` | true | the chapter 4 circuit with the quasi-floating-gate fast paths of `[fast_path]`, and M10 at one IB less |

`python -m amatchsizer released designs/ldo.toml` prints the released variant, and `variants` prints them all. Every make target takes `VARIANT`, which defaults to the released one, and builds under `build/VARIANT`. The device tables (`build/tables`) and the resistor mismatch table (`build/mismatch`) are shared. To build, test and sign off another variant:

    make sizing schematic VARIANT=qfg
    make test VARIANT=qfg
    make signoff VARIANT=qfg

`make test` runs the whole suite for the released variant. For another one it runs only the tests marked `variant` or `fast_path`, which read that variant's sizing and schematic (`AMATCHSIZER_VARIANT=qfg pytest -m "variant or fast_path"` does the same without the build); a variant without the fast path leaves the `fast_path` tests out and names them. `make signoff` runs `signoff run signoff/ldo.toml -D variant=VARIANT`, and `signoff/ldo-VARIANT.toml` adds the cells, benches, rows and faults that only that variant has (for `qfg`, the mcfast bench and its row). CI signs off the released variant whole and builds every other one through its sizing and schematic with the marked tests, because two whole sign-off runs do not fit in its time. `make proof` writes `doc/ldo_proof.rst` for the released variant only, and leaves another variant's report in `build/VARIANT/proof/report.rst`.

### Fast paths

With `fast_path = true` the sizing adds the devices of `[fast_path]` around the chosen regulator: a bias replica, a quasi-floating gate coupled to VOUT through a MIM capacitor and held at the replica's voltage by a pseudo-resistor, the overshoot detector whose excess over a bleed is mirrored into the pull-up of N2, a sink at VOUT, the undershoot detector whose shortfall against a reference is mirrored into a pull-down of N2, and a start-up hold. Their sizes come from the tables, and `build/qfg/ldo/sizing.md` ends with the fast path's line of the quiescent current at every limits corner and supply and with the trigger (the VOUT step at which the pull-up's output reaches 1 uA) at slow_cold and fast_hot; `make sizing` fails when the total passes 80 uA or the trigger leaves its window. `[variants.qfg]` gives the variant its own neighbourhood of the stability search and lists the overshoot estimate, which does not carry the fast path. `studies/fast_paths/` holds the design attempts on transistors at every corner and crossing; the regulator's design note, section Fast paths, gives the result.

## Tools

The project needs these on PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows, rebuilt views and planted faults |
| Magic | drawing the cells from generated Tcl |
| KLayout (Python module `klayout`) | the project's own structure check on the GDS |
| ngspice 45 | the device tables and their second simulations, run through the Python package spicelib; also run by `signoff` |
| Netgen | run by `signoff` |
| xschem 3.4.7 | the regulator's schematic and the testbenches, netlisted in batch with the kit's xschemrc |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything failing is on the pending list, `signoff/pending`, which also names every row, cell and fault of the specification not built yet. Print it with `make pending`.

## Cells

| Cell | Devices | Layout |
|---|---|---|
| `ldo_pair` | input pair M2 and M3, sg13_hv_pmos, 4 units of W = 7.25 um, L = 0.8 um each | two rows ABBA over BAAB, a dummy at each row end, own n-well tied to the source node, ntap ring |
| `ldo_fold` | folding sinks M4 and M5, sg13_hv_nmos, 4 units of W = 9.5 um, L = 10 um each | one row ABABBABA, a dummy at each end, hv ptap ring tied to the source node (VSS) |
| `ldo_mirror` | mirror load M8 and M9, sg13_hv_pmos, 2 units of W = 6 um, L = 10 um each | one row ABBA, a dummy at each end, own n-well tied to the source node (VIN), ntap ring |

Every cell has the ports `s` (common source, tie ring and, for PMOS, n-well), `da`, `db` (drains of the first and second device) and `ga`, `gb` (their gates), labelled on Metal3. The parent ties `ga` to `gb` where the gates are common. The sizes are the matching sizer's, from `build/VARIANT/ldo/sizing.json`. The committed netlists `cells/CELL.spice` are written by `python -m amatchsizer netlist`, with one instance for every unit, and sign-off holds each equal to the copy that the build writes under `build/VARIANT/netlist`. Both variants draw these cells alike, so they are committed once.

## Regulator schematic

`python -m amatchsizer schematic` draws every device of `amatchsizer/topology.py` as a kit symbol instance, one instance for every unit, on a grid grouped by part, with a net label on every pin. It also writes a plain box symbol with the ports VIN, VOUT, VSENSE, VREF, VSS, N2 and PG, in that order, and netlists the schematic with xschem as `.subckt ldo`. The sizes are read from `regulator.devices` in the sizing file. Each variant has its own committed copies `cells/VARIANT/ldo.sch`, `ldo.sym` and `ldo.spice`, which sign-off and the tests hold equal to the built ones, so after a change of the sizing they are renewed with:

    make schematic VARIANT=base
    cp build/base/schematic/ldo.sch build/base/schematic/ldo.sym build/base/netlist/ldo.spice cells/base/

The committed copies are written from the sizing of `designs/ldo.toml`. The tests of the schematic step use the fixed sizes in `tests/cases/regulator_sizes.json`.

The testbench `benches/dc.sch` feeds VIN from `{vdd}` and VREF from an ideal 0.6 V source, ties VSENSE to VOUT and N2 to PG, and prints `vout` at the load `iload`, `iq_ua` at zero load, `loadreg_mv_per_ma` from a 0 to 10 mA load sweep, and the pass gate at 10 mA as `gate_10ma_v`. ngspice does not always find the bias point at 1.8 V directly, and its optran fallback would hand on a pseudo-transient state that has not settled, so the bench turns optran off and starts every sweep just above 3.3 V, following the supply down to `vdd`.

The testbench `benches/loop.sch` breaks the loop twice, between VOUT and VSENSE and between N2 and PG, each with a series voltage source and a shunt current source, and `benches/loadstep.sch` steps the load from 0.1 to 10 mA and back with 1 us edges into `cload`, with VIN from an ideal source. Their AC and transient runs need the operating point at 1.8 V, which a deck cannot take from its own DC sweep, so signoff runs them as command benches: `python -m amatchsizer loop-bench` and `loadstep-bench` sweep the supply down from 3.3 V, hand the last point on as node sets, run the bench and print its figures (both probes' phase margins, crossovers and gain margins; both edges' deviations, the settling error and the lowest pass gate). The command finds the virtual environment through `VENV`, or `$HOME/.cache/amatchsizer/venv` where that is unset.

The supply side has its own benches, which also run as command benches (`startup-bench`, `linestep-bench` and `psrr-bench`):

| Bench | Stimulus | Prints |
|---|---|---|
| `startup.sch` | VIN from 0 to `vdd` in 10 us | `vout_end` 100 us after the ramp, `vout_peak`, the pass device's largest source-gate voltage while the first stage's tail carries under half its final current (`pass_vsg_tail_off_v`), its threshold and the margin between them |
| `startslow.sch` | VIN from 0 to `vdd` in 10 ms | as `startup.sch` |
| `startdip.sch` | VIN up to `vdd`, down to 0.5 V for 100 us and back, 10 us edges | as `startup.sch`, read 100 us after the return |
| `startzero.sch` | VIN up to `vdd` with the bias core held at zero current by testbench switches on vbn and vcn, released at 60 us | as `startup.sch`, read 100 us after the release, and the time the core takes to start |
| `linestep.sch` | VIN 1.8 to 3.3 V and back with 1 us edges | each edge's deviation from the value before it, the peak of VOUT and its least value from the falling edge on, and the settling error |
| `psrr.sch` | 1 V of AC on VIN, 1 mHz to 10 MHz, and a DC sweep of VIN over 10 mV either side of `vdd` | PSRR at 100 kHz, the worst gain from VIN to VOUT between 10 Hz and 10 MHz with its frequency, and the 1 mHz figure against the DC slope |

The start-up benches begin at VIN = 0, where the operating point is trivial, so they run without the supply sweep. They read M1's current and the pass device's threshold by instance name, and the held-core bench reaches the core's nets by name, which holds on the schematic netlist. The line step always starts from the sweep's point at 1.8 V, whatever the corner's supply.

Mismatch and noise have two more benches. `benches/mc.sch` is a plain deck: it sweeps the supply down like the dc bench and prints VOUT once as `vout_mv`, and signoff runs it for the vout_mismatch row at the typical corner with the kit's mismatch sections and seeds 1 to 40, at 0 and 10 mA. `benches/noise.sch` runs as the command bench `noise-bench`: ngspice's noise analysis at VOUT with VIN as the input, 10 Hz to 1 MHz at 20 points a decade, from the sweep's node sets. It prints `noise_uvrms`, our own integral of the written density, which must agree with ngspice's own total and with the sum of its per-source integrals within 2 %, and it lists the five largest contributors by device as plain lines. `python -m amatchsizer noise-estimate` gives the hand estimate of the output noise from the input pair, the folding sinks and the mirror, each device's drain-current noise taken from a one-transistor run of the kit's models at its sized bias.

signoff simulates the netlists under `build/VARIANT/netlist`, which `make netlist` and `make schematic` write, so that a fault whose build rewrites the schematic is what its samples run. `[[rebuilt]]` entries hold the committed copies under `cells` equal to them.

## DC sizing

`make sizing` then sizes the rest of the regulator from the tables (the constant-gm bias and its start-up branch, the cascode bias, the second stage, the feed-forward device, the pass device and the MIM capacitors), with every branch current a copy of the bias current. It solves the bias current at every table corner and temperature with that corner's rppd, follows the node voltages device by device, and reports each device's current, gm/ID and saturation margin at every limits corner and at 1.8 and 3.3 V, 0 and 10 mA. It fails when the quiescent current passes 80 uA at a limits corner, when the 10 mA pass gate lies less than 0.15 V above the second stage's floor (V(nt) from the operating point plus M14's saturation voltage at its boosted current), or when the MIM area passes its budget, unless `listed_misses` in the design file names the miss. A lookup outside the tables' axes fails, except where the sizing evaluates each device's row; there it is taken at the edge of the axis, and `build/VARIANT/ldo/sizing.md` lists every such lookup of the chosen design. After sizing, every MOS device with an operating point is run once directly in ngspice at one unit's W, L and fingers and its own bias at tt, 27 C, and the pass device again at 10 mA. `make sizing` prints the table's ID/W, gm/ID and Cgg/W beside the direct figures (also in `build/VARIANT/ldo/devices.md`) and fails when ID/W or gm/ID differs by more than 10 %, unless a `[[listed_device_miss]]` entry in the design file names the device, the figure and its error. The stability sizing comes last. The small-signal model (`amatchsizer/loop.py`) builds the regulator's network device by device from the operating points, with the pass device's gate capacitances at each load, and reads the loop gain at two probes by Middlebrook double injection: between VOUT and VSENSE, and between N2 and PG. It also counts right-half-plane poles of the closed loop and of each probe's open system, and gives the closed forms of the thesis's section 4.1.2. A reduced large-signal model (`amatchsizer/loadstep.py`) estimates both edges of the 0.1 to 10 mA load step. The search (`amatchsizer/stability.py`) takes the second stage's currents, M21's units and Cc from the lists in `designs/ldo.toml`, cheapest quiescent current first, places Cm and Ct (p1 = 2 GBW, p2 = 4 GBW at zero load and 100 pF), and keeps the first candidate that holds, at zero and 25 log-spaced loads from 1 uA to 10 mA, CL of 10, 50 and 100 pF, 1.8 and 3.3 V and every table corner, both placement ratios, at least 45 degrees at both probes, no closed-loop right-half-plane pole, both load-step edges under 150 mV at slow_hot 1.8 V and fast_hot 3.3 V, the quiescent current and the MIM area. It prints its time, and `make sizing` fails on a missed constraint unless a `[[listed_stability_miss]]` entry names it with its best figure. The same model also takes VIN as an input (`supply_network` in `amatchsizer/loop.py`, with the bias core's nodes live), and `amatchsizer/supply.py` prints its PSRR at 1 kHz to 1 MHz at every one of those load points and names the supply path whose removal lowers VOUT/VIN most at 100 kHz. The regulator's design note, sections Small-signal model and pole placement and Stability sizing, gives the result, and its section Loop measurement gives the benches and the proof. `make dc-start` holds the bias core at zero current at every limits corner and requires it to start. The regulator's design note, section DC sizing, gives the result.

## Matching sizer

`make sizing` sizes the input pair, the folding sinks, the mirror load and the feedback divider together, for the least drawn area whose output error from device mismatch meets the budget in `designs/ldo.toml` (3 sigma of 9 mV or less at VOUT, the pair carrying at least 80 % of the variance, and at least 16 mV with the pair area quartered), with the pair, tail and cascode headroom held at 1.8 V at every corner of the device tables. The MOS mismatch coefficients are read from the kit's mismatch libraries at run time. It writes `build/VARIANT/ldo/sizing.json`, which the layout and netlist steps read, and the report `build/VARIANT/ldo/sizing.md` with each contributor's share. `make mc-stage1` runs a 300-sample ngspice Monte Carlo of the sized first stage, clean and with the pair quartered, and compares its input-referred sigma with the prediction; the tests run the same bench with 40 samples. The regulator's design note, section Matching sizer, gives the result.

## Resistor mismatch

The sizer takes the mismatch of rppd and rhigh from the committed table `designs/resistor_mismatch.toml`. It is written by `python -m amatchsizer resistor-mismatch` (the module `amatchsizer/resmismatch.py`) from kit Monte Carlo runs of the resistors' mismatch sections at 27 C, with 2000 instances at each of 40 sizes (W from 0.5 to 4 um, L from 2 to 2000 um). The relative sigma of one resistor is fitted as a law in drawn W and L, with one term for each of the model's sheet, width and length draws, and the nominal resistance is fitted from the typical section as R = Rsheet L / (W + dW) plus an end term, so the sizer can find the length for a resistance at a chosen width. The generator fails unless the law holds at every size within 10 %, the reader refuses a size outside the grid, and the tests hold the law against a separate Monte Carlo run of a divider whose arms lie off the grid. Sign-off holds the committed table equal to the one that `make resistor-mismatch` builds, so after a change to the generator or the kit the built table must be copied over the committed one.

## Make targets

| Target | Does |
|---|---|
| `tables` | sweeps sg13_hv_nmos and sg13_hv_pmos at every corner and temperature into `build/tables`, with plots, and prints the build time and size on disk |
| `tables-check` | runs the tables' bias points afresh in ngspice, on the grid and between grid values, and prints each figure against the table |
| `resistor-mismatch` | runs the resistor Monte Carlo and writes the fitted laws to `build/mismatch/resistor_mismatch.toml` (`WORKERS=N` caps the parallel ngspice runs) |
| `sizing` | sizes the first stage's matched devices and the divider, then every other device, into `build/VARIANT/ldo/sizing.json` and `sizing.md`, which record the variant, and runs every sized device directly against the tables |
| `mc-stage1` | runs 300 Monte Carlo samples of the sized first stage, clean and with the pair quartered, against the prediction (outside CI) |
| `mc-long` | runs 300 samples of the mc bench on the whole regulator at the typical corner and zero load, clean and with each pair unit at a quarter of its width, and holds each sigma to the sizing's prediction within 10 %, with a 90 % interval on each (outside CI; the tests run 40) |
| `layout` | draws every cell with Magic into `build/VARIANT/layout` |
| `netlist` | writes every cell's schematic netlist into `build/VARIANT/netlist` |
| `schematic` | draws the whole regulator as an xschem schematic and symbol into `build/VARIANT/schematic` from the variant's sizing, and writes its xschem netlist to `build/VARIANT/netlist/ldo.spice` |
| `benches` | netlists the testbenches under `benches` with xschem into `build/VARIANT/benches`, against the symbol in `build/VARIANT/schematic` |
| `check` | runs the structure check on every drawn cell (end dummies on every row, one centroid for both devices) |
| `dc-start` | holds the regulator's bias core at zero current at every limits corner, at 1.8 and 3.3 V, and fails unless it starts |
| `proof` | runs the loop bench and the small-signal model at 0, 0.1 and 10 mA, 10 and 100 pF, at the typical, slow_cold and fast_hot corners, holds crossover, phase margin, gain margin and the -180 degree frequency of both probes to each other, holds the closed forms and the load-step estimate to ngspice and the model's PSRR at 100 kHz to the psrr bench, and on a pass writes the tables to `doc/ldo_proof.rst` for the released variant (`WORKERS=N` caps the parallel ngspice runs) |
| `test` | builds the tables, the sizing, the schematic and the benches, then runs the tests with pytest (another variant's run takes the tests marked `variant`) |
| `signoff` | builds the cells, netlists, regulator schematic, benches and resistor table, then runs `signoff run signoff/ldo.toml -D variant=VARIANT` |

## Design notes

The note Device tables (`doc/tables.rst`) describes how the gm/ID tables are swept, what they store, how the lookup answers between grid points, and how they compare with fresh ngspice runs on and between grid points. The study under `studies/offgrid_points` writes the off-grid check points and scores the tables on a random draw of further points. The folder `doc` also holds the regulator's design note, Capacitor-less LDO for the LNA supply, which describes the regulator as planned and the first stage's matched devices as sized and drawn, and the table Design review of the plan, which lists the findings of the plan's two design reviews with the test or run that covers each. The study Loop probes on the regulator's small-signal model, under `studies`, gives the figures of the second review's first case.
