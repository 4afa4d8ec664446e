Design review of the plan
=========================

The plan of the regulator has had five design reviews, the first three before
any regulator part was built. These tables name each finding, its severity, the fix now in the
plan or the reason for none, and the test or run that covers it. Where a test
belongs to a part that is not built yet, the row says so, and the case is on
the pending list.

First design review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The drop_cgg fault cannot fail the proof. At tt, 27 C, zero load and
       100 pF, leaving C2 out moves the predicted margin by only 1 to 6
       degrees, and the fault had no rebuild, so the patched prediction was
       held against an unchanged netlist.
     - blocker
     - The fault rebuilds sizing and schematic, so ngspice measures what the
       patched tool designs. The proof also holds the gain margin and the
       frequency of -180 degrees, which move with C2, and runs at 100 pF.
     - ``make proof`` (in CI) holds crossover, phase margin, gain margin and
       the -180 degree frequency of both probes to the loop bench at 0, 0.1 and
       10 mA, 10 and 100 pF, at typical, slow_cold and fast_hot: every pair
       agrees. The drop_cgg fault in ``signoff/ldo.toml`` leaves the pass
       device's Cgg out of the model's network, reruns the sizing and the
       schematic and runs ``make proof``, which fails on the N2-PG crossover
       at 10 mA (ratios 1.52 to 1.68 against the 1.5 limit; Capacitor-less
       LDO for the LNA supply, section Proof of the model).
   * - 2
     - The quiescent-current allowance is too small for a constant-gm bias. At
       fast_hot, 3.3 V and zero load, an rhigh reference gives 78 to 140 uA
       against the 80 uA row.
     - serious
     - The reference resistor is rppd, the bias-scaled current is budgeted at
       1.8 times typical (about 60 uA worst), and sizing evaluates the
       quiescent current at every corner of the limits file with that corner's
       resistor and capacitor sections. The ss, bcs, 120 C, 3.3 V crossing runs
       outside CI.
     - ``make sizing`` prints the quiescent current branch by branch at every
       limits corner with that corner's resistor section, and fails above
       80 uA: worst 78.6 uA at fast_hot, 3.3 V, after the stability sizing
       spent the allowance on M12 and M21. The iq row on the dc bench reads
       41.50 to 78.37 uA on the schematic (``signoff sim signoff/ldo.toml dc
       --schematic`` at each limits corner). Not built yet: the row on the extracted netlist and
       the crossing run outside CI.
   * - 3
     - The quarter_pair fault clears the mismatch row by a thin margin. At the
       typical corner with 40 samples, the quartered pair gave 13.8 to 14.7 mV
       at 3 sigma and escaped with a probability of 6 to 18 %, and a rebuild
       that stops at the schematic leaves the extracted pair at full size.
     - serious
     - The pair takes at least 80 % of the variance at a 9 mV total, which
       gives about 16.6 mV for the quartered pair. The sizing report prints the
       clean and quartered 3 sigma, and the quartered figure must be at least
       16 mV. The fault rebuilds through the layout. The row judges sigma
       against 4 mV, as the locked limits now state.
     - ``make sizing`` holds all three rules and its report gives 8.92 mV
       clean and 16.44 mV quartered. The first stage's Monte Carlo agrees with
       the prediction (300 samples in ``make mc-stage1``, 40 in the tests),
       clean and quartered. On the whole regulator ``make mc-long`` reads a
       sigma of 2.841 mV clean and 5.314 mV quartered from 300 samples, 0.955
       and 0.970 of the prediction. The quarter_pair fault, which draws each
       pair unit at a quarter of its width in the schematic, is caught by
       vout_mismatch on the schematic at 4.633 mV against 4 mV in
       ``signoff run signoff/ldo.toml``. Not built yet: the fault's rebuild
       through the layout and the row on the extracted netlist.
   * - 4
     - The Butterworth placement cannot hold in both load cases. At 10 mA and
       10 pF, case II puts p2 at 80 to 130 times GBW, while p1 does not depend
       on the load.
     - serious
     - p1 = 2 GBW at every load, p2 = 4 GBW at the worst point (zero load,
       100 pF, the corner with the lowest p2), and p2 >= 4 GBW asserted at
       every other load.
     - ``make sizing`` places Cm and Ct by these rules over every table
       corner and asserts p1/GBW >= 2 and p2/GBW >= 4 (each within 1 %) at
       all 2340 load points: least 2.00 and 4.00 (Capacitor-less LDO for the
       LNA supply, section Stability sizing). ``tests/test_loop.py`` holds the
       placement at its binding point and the closed forms against a hand
       calculation and the nodal solution; the closed-form p1 matches no pole
       of the circuit there (a factor 2.47), a listed miss.
       ``tests/test_stability.py`` holds each constraint just inside and just
       past its limit. ``tests/test_loop.py`` also holds case II's p2 at 10 mA
       and 10 pF against a hand calculation of equation 4.22, and ``make proof`` holds the
       DC loop gain, the dominant pole and beta GBW of the closed forms to the
       loop bench at typical, zero load and 100 pF (ratios 1.002, 1.013 and
       1.043).
   * - 5
     - The pass-width rule leaves the pass gate on the second stage's floor. At
       ss, -40 C, 1.8 V and 10 mA, M14 and M15 sit at the edge of saturation
       when the booster raises the M14 current.
     - serious
     - The floor is computed from M14 and M15 at the same corner with the
       boosted current, and the 10 mA gate voltage must lie at least 0.15 V
       above it. The dc and loadstep benches print the pass gate's minimum at
       the slow corners.
     - ``make sizing`` takes the least pass width whose 10 mA gate clears the
       floor by 150 mV at every table corner at 1.8 V, with the floor taken as
       V(nt) from the operating point plus the boosted M14's Vdsat: 1300 um
       with Cc at 6 pF, with 166 mV at ss, 120 C. ``tests/test_regulator.py``
       holds the choice with unequal margins in either order, the floor's
       parts, and the 10 mA gate at tt, 27 C against the dc bench within 3 %
       (1.438 V predicted, 1.431 V simulated). The dc bench prints the 10 mA
       gate: 0.626 V at slow_cold and 0.685 V at slow_hot, 1.8 V, against
       0.632 and 0.691 V in the sizing. The loadstep bench prints the lowest
       pass gate of each run as n2_min_v.
   * - 6
     - The load step fails on the plan's own estimate at slow_hot. At 1.8 V,
       0.1 to 10 mA in 1 us and 50 pF, the estimated dip is 0.29 V against
       150 mV.
     - serious
     - The boosters M14 and M20 first, then gm2 and gmt1 sized together near
       60 uS (about 0.12 V at slow_hot). The minimum-current lever is dropped.
       The sizing report prints the estimated dip at every corner, and the
       loadstep bench runs both directions at slow_hot 1.8 V and fast_hot
       3.3 V on the schematic first.
     - ``make sizing`` estimates both edges with a reduced large-signal model
       at slow_hot 1.8 V and fast_hot 3.3 V, at 10, 50 and 100 pF, and fails
       above 150 mV: 67.3 mV undershoot (slow_hot, 100 pF) and 148.9 mV
       overshoot (slow_hot, 10 pF). ``tests/test_stability.py`` holds the
       estimate to a hand calculation with the loop frozen and its currents to
       the loop model's rows. The loadstep bench runs both edges at every
       corner at 10, 50 and 100 pF: the specification's rows hold at 50 pF
       (worst 77.8 mV undershoot and 149.3 mV overshoot, slow_hot 1.8 V), and
       the project's overshoot row at 10 pF misses at slow_hot (164.0 mV,
       listed on the pending list). ``make proof`` prints the estimate beside
       the bench at slow_hot and fast_hot and holds it within a factor of 1.4:
       it reads 10 to 28 % low.
   * - 7
     - The rebuilt check compares the sized schematic with itself. When the
       design targets change and the schematic is not regenerated, CI wrote the
       new sizes over the committed file and then compared that file with
       itself, so a stale schematic could land.
     - minor
     - The build writes its copies under ``build/`` and never over committed
       files, and ``[[rebuilt]]`` compares the committed copy with the built
       one.
     - The ``[[rebuilt]]`` entry in ``signoff/ldo.toml`` holds
       ``cells/ldo_pair.spice`` equal to ``build/netlist/ldo_pair.spice``,
       which the build writes, in every CI run. In a trial run with the unit
       width of ``designs/ldo.toml`` changed from 4.0 to 4.5 um and the
       committed netlist left as it was, both the rebuilt check and LVS failed.
       The regulator's own schematics are not built yet and have no entry.
   * - 8
     - The stability numbers disagree with the kit and with each other. At
       zero load, 100 pF and tt, C2 = 0.7 pF left out Cgd, so p2 lies near
       1.4 MHz rather than 2 MHz, Cm grows to about 7.6 pF, Cm + Ct nears the
       10 pF load, and the MIM area was too small.
     - minor
     - The closed forms use Cgg with Cgd at the operating point, Cm and the
       MIM area come from the same numbers, and the nodal model judges
       CL = 10 pF. The current-density check also counts contacts. The plan's
       budget values still disagree: with gm1 = 24 uS, Cm = 7.6 pF gives a
       GBW of 503 kHz rather than 0.35 MHz, and with gm2 = gmt1 = 60 uS,
       Ct = 2 pF puts p1 (2.39 MHz) above p2 (1.40 MHz), by the closed forms
       that ``python3 studies/review2/probe_loops.py`` prints. The sizing
       sets the values.
     - ``make sizing`` takes the MIM area of Cm, Ct and Cc from the same values
       as the model and the schematic (9817 um2), held in
       ``tests/test_stability.py`` and by an AC run of the kit's cmim in
       ``tests/test_regulator.py``. The model takes every gate capacitance
       from the tables at each load's operating point, and the nodal model
       judges CL = 10 pF. ``tests/test_loop.py`` holds the closed forms
       against the nodal solution at one point (DC gain within 0.33 %, unity
       crossing within 11 %). Not built yet: the current-density check.

Second design review
--------------------

Three cases, found by reading the plan and the specification. Each held for the
plan. The figures of case 1 come from a linear model of the plan, run by
``python3 studies/review2/probe_loops.py`` (Loop probes on the regulator's
small-signal model); cases 2 and 3 were decided by reading, because the bias
core, the first stage and the start-up bench do not exist.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - No.
     - Case
     - What was found
     - Status
   * - 1
     - The loop probe between VOUT and VSENSE leaves the loops that Cm and Ct
       close through the second stage and the pass device closed, so a loop
       that rings or oscillates there can still pass the phase_margin row.
     - Held in the model. The VOUT-VSENSE probe reads 85.7 to 86.6 degrees at
       250 to 255 kHz at 0 A and 10 mA, 10 and 100 pF. A probe in the
       pass-gate line reads 25.9, 18.8, 45.1 and 20.6 degrees at 0 A 10 pF,
       0 A 100 pF, 10 mA 10 pF and 10 mA 100 pF with no mirror node. With a
       mirror node of 60 uS into 0.2 pF in both second-stage paths, the model
       oscillates at 20.5 MHz at 10 mA and 100 pF while the VOUT-VSENSE probe
       reads 86.6 degrees. The worst point is 100 pF, not the 10 pF of the
       case.
     - The model is built. It carries the mirror nodes nm and nf, reads the
       pass-gate probe at every load point, and counts open-loop
       right-half-plane poles. ``make sizing`` holds at least 45 degrees at
       both probes at every load, CL and corner (least 46.6 degrees at the
       pass-gate probe, ff, -40 C, 3.3 V, 0.1 mA, 100 pF), and
       ``tests/test_loop.py`` holds both probes against an ngspice run of the
       same linear network, and a first double injection on the schematic
       (``studies/loop_on_transistors``, eight points at 3.3 V) reads within
       1.9 degrees of the model at VOUT-VSENSE and 1.2 degrees at N2-PG. The
       loop bench holds the pass-gate probe as the project row
       phase_margin_pass_gate at every corner (least 46.3 degrees, fast_cold,
       1.8 V, 0.1 mA, 100 pF), the loadstep bench settles within 0.01 mV 10 us
       after each edge at 10, 50 and 100 pF, and ``make proof`` holds the
       model to the bench at both probes.
   * - 2
     - At power-up VOUT can follow VIN well above 1.2 V before the input pair
       conducts, and the start-up row reads only the settled value.
     - Held by reading. Nothing in the plan holds the pass device off before
       the pair conducts, near 1.6 V of VIN at ss and -40 C, and the start-up
       bench reads VOUT 100 us after the ramp, when any peak has decayed. The
       size of the peak was not simulated.
     - Built, and the case holds on transistors. The startup bench
       (``benches/startup.sch``) ramps VIN from 0 in 10 us and prints the peak
       of VOUT and the pass device's largest source-gate voltage while the
       first stage's tail carries under half its final current. The project
       row startup_peak misses at slow_hot and slow_cold at 3.3 V (worst
       1.427 V at slow_hot, 100 pF) and is listed. The row startup_pass_off
       holds on the 10 us ramp (least 47.4 mV below the threshold), but the
       same rule fails on the 10 ms ramp at every point (up to 550 mV over the
       threshold) and through the VIN dip at four of ten points, both listed.
       Nothing holds the pass gate at VIN yet (Capacitor-less LDO for the LNA
       supply, sections Start-up and Supply rejection and supply transients).
   * - 3
     - The only start-up test is a 10 us ramp, whose coupling current can start
       the bias core without a working start-up branch.
     - Held by reading. A constant-gm core has a zero-current state, the ramp
       pushes 0.09 to 0.17 uA through 0.5 pF of bias-line capacitance, and no
       run tests a slow ramp, a dip or a start from zero current.
     - Built. ``make dc-start``, in CI, holds the core at zero current by
       initial conditions at every limits corner at 1.8 and 3.3 V, and the
       core reaches its operating point at all ten. The planted fault
       no_startup_injector fails it at all ten. Node sets could not serve,
       because ngspice's gmin stepping discards them. The benches
       ``startslow``, ``startdip`` and ``startzero`` run the 10 ms ramp, the
       dip to 0.5 V and a start with the core held at zero current by
       testbench switches until 60 us, as project rows at every corner, both
       supplies, 0 and 10 mA. VOUT ends within 1.2001 to 1.2003 V in every
       case, and the held core starts within 0.06 us of its release. The
       peaks of the dip (up to 1.635 V) and of the held start (up to 2.18 V)
       miss 1.4 V at 3.3 V and are listed.

Third design review
-------------------

One reviewer read the revised plan and checked figures on the review-2 model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - With Cc counted in C2, the drop_cgg fault could not fail. At 0, 0.1 and
       10 mA, 10 and 100 pF, leaving Cgg out moved the patched model against
       the patched circuit by at most 1.36 times in crossover, 8.4 degrees and
       1.48 times in the -180 degree frequency.
     - serious
     - Cc sits on N2's side of the pass-gate break and is its own element in
       the model, where the pass-gate probe's crossover at 10 mA moves by a
       factor of 2 without Cgg.
     - The schematic draws Cc from N2 to VOUT (``cells/ldo.spice``), and the
       model stamps Cc between N2 and VOUT, apart from the pass device's
       gate capacitances on PG (``amatchsizer/loop.py``). The drop_cgg fault
       is caught by ``make proof`` with the pass-gate probe's crossover at
       10 mA, by a factor of 1.52 to 1.68 rather than 2.
   * - 13
     - The load step lost its estimate while every term moved the wrong way.
       At slow_hot, 1.8 V and 50 pF the Cm-branch estimate is about 0.76 V.
     - serious
     - The sizing holds its own dip estimate, with Cc's charge and the
       boosters' current, under 150 mV at slow_hot 1.8 V and fast_hot 3.3 V,
       and the loadstep bench runs on the schematic with the loop bench.
     - ``make sizing`` holds its estimate of both edges under 150 mV at
       slow_hot 1.8 V and fast_hot 3.3 V as a constraint of the search, with
       Cc's charge on the gate line and M14's large-signal current (67.3 and
       148.9 mV at worst). The loadstep bench on the schematic reads 77.8 and
       164.0 mV at worst, so the estimate reads low; the 10 pF overshoot
       misses at slow_hot and is listed.
   * - 14
     - The pass-gate probe had no place to go: the second stage's output and
       the pass gate are one net inside the block, and the block holds no
       ideal element.
     - serious
     - The line is brought out as the ports N2 and PG, tied by the parent.
     - The schematic's subcircuit has N2 and PG as its last two ports
       (``tests/test_schematic.py`` holds the port order), and the dc bench
       ties them. The loop bench puts its second probe between them
       (``benches/loop.sch``).
   * - 15
     - Cc departs from the thesis's Cm and Ct network and has costs: PSRR near
       100 kHz of about 30 to 36 dB in the linear model, and a VIN step coupled
       to the pass gate.
     - minor
     - Cc stays, because the pass-gate rule cannot be met without it at 10 mA
       in any variant swept, and the regulator note records it.
     - Recorded with its reason and costs in Capacitor-less LDO for the LNA
       supply, section Circuit; its MIM area (3988 um2 at 6 pF) is in the
       sizing's budget. The psrr bench reads 11.2 to 16.6 dB at 100 kHz over
       the five corners, and the model, which now takes VIN as an input, puts
       Cc's cost at 0.1 dB there (13.8 dB against 13.9 dB without it at
       typical, ``tests/test_supply.py``); the path through M10 sets the
       figure, not Cc. The line step
       misses its rows at every corner (Capacitor-less LDO for the LNA supply,
       section Supply rejection and supply transients).
   * - 16
     - The quiescent budget was not shown to buy the zero-load margin. At zero
       load, 100 pF and 120 C, about 15 uA in the pass device gives 0.25 to
       0.37 mS, where the sweep reads about 40 to 48 degrees.
     - serious
     - M20 and M21 are budgeted apart, and the sizing shows 45 degrees at both
       probes at every corner within 80 uA, or lists the miss.
     - ``make sizing`` prints M20 and M21 apart at every limits corner, and
       its search raises M21 to twenty units and the pull-up M12 to 4 IB
       until both probes hold 45 degrees at every corner and load within the
       quiescent-current row (78.6 uA at fast_hot, 3.3 V; 78.37 uA on the dc
       bench). The loop bench holds both probes on the schematic at every
       corner at 0, 0.1 and 10 mA: least 61.8 degrees at VOUT-VSENSE and 46.3
       degrees at N2-PG.

Fourth design review
--------------------

One reviewer read the revised parts of the plan (device tables between grid
points, supply rejection and supply transients, the new bench rows, the
quarter_pair route, the hierarchical schematic) and ran ngspice on the
committed schematic. That review gives no severities.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The quarter_pair fault could not fail before the layout, because the
       build writes the netlist under ``build/`` while the configuration named
       the committed copy.
     - not graded
     - The configuration names the built netlists, and ``[[rebuilt]]`` holds
       the committed copies equal to them.
     - The quarter_pair fault's build (``make schematic``) rewrites
       ``build/netlist/ldo.spice``, which the mismatch row's 40 samples then
       run, and the fault is caught at 4.633 mV against 4 mV in
       ``signoff run signoff/ldo.toml``. ``tests/test_mclong.py`` builds the
       patched schematic and holds its netlist equal, line by line, to the
       quartered netlist of ``make mc-long``.
   * - 18
     - The off-grid table check asked for gm/ID that does not exist. At 120 C
       the peak gm/ID is 20.4 to 21.1 (NMOS) and 17.9 to 18.9 (PMOS), and near
       the peak 3 % in gm/ID is a factor of 1.6 in ID/W.
     - not graded
     - Every check point is given by its bias (L, VGS, VDS, VSB), and every
       figure is compared at that bias, with gm/ID from about 5 up to 0.85 of
       the point's own peak.
     - ``tests/cases/table_points_off_grid.toml`` holds 30 points whose VGS
       ``studies/offgrid_points/choose_points.py`` found from a direct sweep at
       each point's own bias (peaks 18.6 to 23.7 at 120 C).
       ``tests/test_devicecheck.py`` holds their placement between grid values
       and their spread, and each figure against a direct run. ``make
       tables-check`` prints them (120 of 120 within their limits).
   * - 19
     - The PSRR cross-check failed on a correct circuit, because the loop's
       dominant pole lies below 1 Hz and VOUT against VIN is U-shaped.
     - not graded
     - AC at 1 mHz against the local slope over 10 mV either side of the same
       VIN.
     - The psrr bench runs both, and the project row psrr_low_frequency holds
       them within 1 dB at every corner, 0.1 and 10 mA: worst 0.41 dB at
       slow_hot. VOUT moves by as little as 70 nV over the sweep at typical,
       so the sweep runs at tight tolerances and writes VOUT as an offset in
       microvolts; at ngspice's default tolerances the first run read 6.3 dB
       there. ``tests/test_supply_benches.py`` reads the bench's figures again
       with ngspice's own measures.
   * - 20
     - The start-up peak already misses at 100 pF (1.404 V at slow_hot against
       1.4 V).
     - not graded
     - The start-up peak is unmet and listed, and the two peaks are one sizing
       constraint checked at 100 pF.
     - The startup bench runs the peak as the project row startup_peak at 10,
       50 and 100 pF at every corner: on the sized schematic it misses at
       slow_hot and slow_cold at 3.3 V at all three capacitances (1.412 to
       1.427 V), listed. The sizing does not hold the peaks as a constraint
       yet.
   * - 21
     - The falling line edge was unmeasured. From 3.3 to 1.8 V in 1 us, VOUT
       falls to 0.29 to 0.44 V.
     - not graded
     - A project row of at least 1.0 V on the falling edge, and the supply
       referencing of n1 against M10.
     - The linestep bench holds the project row line_step_min at 10, 50 and
       100 pF, 0.1 and 10 mA: VOUT falls to -0.012 to 0.401 V at every point,
       listed. The model names M10's source injection as the dominant supply
       path at 100 kHz at all 2340 load points, which points at the same
       referencing. No design value was changed.

Fifth design review
-------------------

One reviewer read the plan's section Fast paths, the variant mechanics of the
sign-off and the CI budget, and ran small ngspice decks of a quasi-floating
gate. That review gives no severities. The fast-path study is
``studies/fast_paths`` (Capacitor-less LDO for the LNA supply, section Fast
paths).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The fast paths hold VOUT low after power-up. VOUT's rise couples the
       quasi-floating gate far above its bias, the pseudo-resistor holds it
       there, and the detector pulls N2 to VIN.
     - not graded
     - The switch MFG holds the gate at its bias while ns holds the bias core,
       and releases it about 30 us after the core starts (MFI and MFJ invert
       ns, MFH lifts nh, MFK on vbn lets CH down). The study starts the gate at
       zero and at its bias and runs the VIN dip at 120 C.
     - ``studies/fast_paths``, attempt 1 against no_hold: without the hold, a start with the gate at its bias ends at 0.18 to 0.24 V at every corner and crossing. With the
       hold, a start with the gate at its bias still ends at 1.068 V
       (ss_bcs_hot, 1.8 V), and the dip at 10 mA ends at -0.276 V
       (ff_wcs_hot, 1.8 V), because a timed release cannot follow VOUT;
       listed under ``ldo-qfg``. The prototypes hold_vout, hold_n1 and limits
       of other holds did not mend it (Capacitor-less LDO for the LNA supply, section Fast paths).
   * - 23
     - The option does not fit in the quiescent-current row: the dead zone
       removes the mirrored current, not the detectors', the replica's or a
       sink's.
     - not graded
     - The fast path has its own line in the sizing's quiescent current at
       every limits corner and supply, ``make sizing`` fails when the total
       passes 80 uA, and the qfg variant gives back one IB of M10 and half an
       IB of M12's copy.
     - ``make sizing VARIANT=qfg``: 2.05 uA of fast path and 76.0 uA in all at
       fast_hot 3.3 V, against 78.6 uA of ``base``. The study's dc bench reads
       77.2 uA at worst (ss_bcs_hot 3.3 V) against 80.1 uA of ``base`` there.
       ``tests/test_fastpath.py`` holds the limit just past it in both
       directions and the largest total in both orders.
   * - 24
     - The variant mechanics failed CI: both variants wrote the same built and
       committed files, and a fault built under one variant rebuilt the other.
     - not graded
     - Every path, bench command and fault carries ``$variant``, each variant
       builds under ``build/VARIANT`` with its committed copies under
       ``cells/VARIANT``, ``signoff/ldo-VARIANT.toml`` adds what differs (for
       qfg, the mcfast bench and its row), and ``name = "ldo-$variant"``.
     - ``tests/test_design.py`` holds the reader of ``released`` and
       ``[variants]``, and ``tests/test_schematic.py`` each variant's committed
       copies against its build. ``signoff run --only rebuilt`` passed 7 of 7
       for each variant, and two faults run under ``-D variant=qfg`` were caught
       on qfg's own build.
   * - 25
     - Two whole sign-off runs do not fit in CI's 60 minutes.
     - not graded
     - CI signs off the released variant whole and builds every other one
       through its sizing and schematic with the tests marked ``variant`` or
       ``fast_path``. ``make signoff VARIANT=qfg`` runs the other whole.
     - ``.ci/run`` on a clean clone of main at 41e5f29, pinned to two cores,
       took 1481 s, 24.7 of its 60 minutes: the base variant's 1104 tests in
       263 s, its sign-off's rows in 677 s and faults in 220 s, and the qfg
       variant's stability search in 34 s with its 23 marked tests in 6 s.
       The whole run of ``make signoff VARIANT=qfg`` took 8.5 minutes on
       eight cores outside CI and ended SIGNOFF OPEN.
   * - 26
     - The option's checks look only where it is switched off: the loop rows
       run at rest, where the dead zone takes the path out, and the mc bench
       printed only VOUT.
     - not graded
     - The load- and line-step benches print the ringing after each edge, the
       study runs them at the cold corners and crossings, and the mcfast bench
       prints the pull-up's mirrored excess at rest for each of 40 mismatch
       samples against the qfg row fast_path_rest_excess (100 nA). The model's
       loop at triggered operating points is not built.
     - ``tests/test_benchrun.py`` holds the ringing figures on made-up
       waveforms. The study reads up to 180 mV of ringing after the rising
       line edge at slow_cold in attempt 1 and 652 mV in attempt 3, listed, and
       without the dead zone both probes read negative margins at zero load at
       every corner. ``make signoff VARIANT=qfg`` reads at most 2.3 pA of mirrored
       excess at rest in the mcfast row's 40 samples. The model's triggered
       points are on the pending list.

