Device tables
=============

The sizer reads every device figure from tables of the kit's 3.3 V devices,
``sg13_hv_nmos`` and ``sg13_hv_pmos``, swept in ngspice with the kit's PSP
models. ``make tables`` writes one file per device, ``build/tables/<device>.npz``,
and plots beside them under ``build/tables/plots``. Neither is committed; CI
builds them from ``designs/tables.toml``.

Sweeps
------

One ngspice run covers one device at one corner of ``cornerMOShv.lib`` and one
temperature, so the five corners (tt, ss, ff, sf, fs) at -40, 27 and 120 C make
30 runs. Each deck holds a separate instance for every L, VDS and VSB, all with
their sources at ground and their gates on one node, and a single DC sweep of
that node from 0 to 3.3 V in 25 mV steps solves all 144 instances at once. A
PMOS gets negative gate and drain voltages and a positive bulk, so one sweep
serves both polarities, and its figures are stored as magnitudes.

=========  ================================================================
Axis       Values
=========  ================================================================
L (um)     NMOS 0.45, 0.6, 0.8, 1.0, 1.5, 2.5, 5, 10;
           PMOS 0.4, 0.45, 0.7, 1.0, 1.5, 2.5, 5, 10
VGS (V)    0 to 3.3 in 25 mV steps (133 points)
VDS (V)    0.1, 0.25, 0.5, 1.0, 2.0, 3.3
VSB (V)    0, 0.6, 1.2
=========  ================================================================

The reference device is 10 um wide in two fingers of 5 um (``ng=2``), inside the
models' 0.3 to 10 um finger range. Quantities per unit width are per drawn
micrometre.

Runs go through spicelib in parallel, one thread each and as many at once as the
process has cores. A run that exits with an error, writes no raw file, writes a
raw file spicelib cannot read, stops its sweep short or loses a vector fails the
build, and no table file is written unless every run succeeded.

Stored quantities
-----------------

=========  ==================================================================
Name       Meaning
=========  ==================================================================
id_w       ID/W (A/um)
gm_id      gm/ID (1/V)
gm_gds     gm/gds
ft         gm/(2 pi Cgg) (Hz)
cgg_w      Cgg/W = (cgg + cgsol + cgdol + ng lp_cgbov)/W (F/um)
cgs_w      Cgs/W = (cgs + cgsol)/W
cgd_w      Cgd/W = (cgd + cgdol)/W
vth        threshold voltage, PSP's vth
vdsat      saturation voltage, PSP's vdss
=========  ==================================================================

PSP's operating-point ``cgg`` is the intrinsic gate capacitance only. The
gate-source and gate-drain overlaps (``cgsol``, ``cgdol``) are a quarter to a
half of the total in SG13G2 and are added. The NMOS also has a gate-bulk overlap
that no operating-point variable reports: ``cgbol`` reads zero in this kit's
OSDI build, yet an AC run sees a constant extra capacitance of exactly
``ng * lp_cgbov`` (0.13 fF a finger at L = 0.45 um, 0.40 fF at 1.5 um, 1.28 fF at
5 um). It is 3.5 % of Cgg in weak inversion at L = 1.5 um, so the table reads
``lp_cgbov`` from each instance and adds it. The PMOS's is zero.

PSP reports ``cgd`` as the capacitance -dQg/dVd. It is a small negative number in
saturation (about -0.1 fF at W = 10 um) and as large as the overlap in triode,
so Cgd is ``cgd + cgdol`` with the sign as reported. The generator refuses a
table in which Cgg, Cgs, Cgd, gds or ID is not positive somewhere. gm is allowed
to go negative near VGS = 0 at high VDS, where gate-induced drain leakage falls
as the gate opens.

Lookup
------

``amatchsizer.lookup.Tables`` reads the folder and answers for a device, corner,
temperature, L, VDS and VSB, given one of VGS, gm/ID and ID/W::

    from amatchsizer.lookup import Tables

    tables = Tables("build/tables")
    pass_device = tables.point("sg13_hv_pmos", "ss", -40, 0.45, 0.6, 0.0, id_w=10e-6)
    pass_device["vgs"], pass_device["cgg_w"], pass_device["gm_id"]

Between grid points it interpolates linearly in log L, VDS and VSB, then along
VGS with a monotone cubic (PCHIP), holding ID/W as its logarithm. gm/ID and
ID/W are inverted only on the branch where the quantity is monotonic up to
VGS = 3.3 V, which for gm/ID starts at its peak. Corner and temperature must be
ones the tables hold. Every query outside the axes, below the region where ID
rises with VGS, or outside the branch's range fails with a message that gives
the table's range. So do a missing, garbled or cut-short table file, a table
made for another kit or device, an unknown device and an unknown kit.

Second simulations
------------------

``make tables-check`` runs each bias point of ``tests/cases/table_points.toml``
afresh and compares it with the table. These decks are built apart from the
generator: a PMOS sits under a 3.3 V rail instead of under ground, and the
capacitances come from the AC current into the gate at 1 MHz, never from PSP's
operating point. Cgg is ``-imag(i(vg))/(2 pi f)`` with the AC source on the
gate, and Cgd is ``imag(i(vg))/(2 pi f)`` with the AC source on the drain. ft
is the frequency at which the current gain ``i(vd)/i(vg)`` falls through 1 with
the drain at AC ground. The figures below are from ``make tables-check`` on this
machine on 2026-12-24.

=======================  ======  ==========  ==========  =======  =====  ===========
Point                    Figure  Table       Direct      Error    Limit  Result
=======================  ======  ==========  ==========  =======  =====  ===========
nmos_op (ss, -40 C)      gm_id   35.874      35.887      0.04 %   2 %    pass
nmos_op                  gm_gds  137.25      137.26      0.00 %   2 %    pass
pmos_op (ff, 120 C)      gm_id   17.371      17.368      0.02 %   2 %    pass
pmos_op                  gm_gds  1732.8      1732.6      0.01 %   2 %    pass
nmos_saturation_cap      cgg_w   1.9861e-15  1.9861e-15  0.00 %   2 %    pass
nmos_saturation_cap      cgd_w   3.275e-16   3.275e-16   0.00 %   2 %    pass
nmos_weak_cap            cgg_w   2.3087e-15  2.3081e-15  0.03 %   2 %    pass
nmos_weak_cap            cgd_w   3.101e-16   3.101e-16   0.00 %   2 %    pass
pmos_saturation_cap      cgg_w   1.7496e-15  1.7496e-15  0.00 %   2 %    pass
pmos_saturation_cap      cgd_w   1.8216e-16  1.8216e-16  0.00 %   2 %    pass
pmos_weak_cap            cgg_w   2.6564e-15  2.6564e-15  0.00 %   2 %    pass
pmos_weak_cap            cgd_w   1.7014e-16  1.7014e-16  0.00 %   2 %    pass
nmos_triode_cap          cgd_w   2.1586e-15  2.1586e-15  0.00 %   2 %    pass
nmos_ft                  ft_row  1.2612e+10  1.2612e+10  0.00 %   1 %    pass
nmos_ft                  ft      1.2612e+10  1.4056e+10  10.28 %  5 %    listed miss
pmos_ft                  ft_row  6.5155e+09  6.5155e+09  0.00 %   1 %    pass
pmos_ft                  ft      6.5155e+09  7.131e+09   8.63 %   5 %    listed miss
nmos_ft_long (L 2.5 um)  ft_row  4.6831e+08  4.6831e+08  0.00 %   1 %    pass
nmos_ft_long             ft      4.6831e+08  5.0225e+08  6.76 %   5 %    listed miss
pmos_ft_long (L 1.5 um)  ft_row  2.0772e+08  2.0772e+08  0.00 %   1 %    pass
pmos_ft_long             ft      2.0772e+08  2.198e+08   5.50 %   5 %    listed miss
=======================  ======  ==========  ==========  =======  =====  ===========

Two points lie between VGS grid values (nmos_op and nmos_weak_cap), and both op
points carry 0.6 V of body bias, so interpolation and the bulk's polarity are
tested too. The triode point is there because only in triode is the intrinsic
Cgd as large as the overlap, so a flipped sign shows.

The ft figures miss. The stored ft is gm/(2 pi Cgg), which ``ft_row`` holds to
the same row's gm/ID, ID/W and Cgg. With the drain at AC ground the drain
current is ``(gm - j w Cdg) vg``, where Cdg is the drain's transcapacitance plus
the overlap, so the current gain reaches 1 at gm/(2 pi sqrt(Cgg^2 - Cdg^2)). In
saturation Cdg is about 0.4 Cgg, and the AC crossing lies 5.5 to 10.3 % above
gm/(2 pi Cgg) at all four ft points, from L = 0.4 to 2.5 um. No single
ft meets both the 5 % limit against the AC run and agreement with gm/(2 pi Cgg)
from its own row. The table keeps gm/(2 pi Cgg), the figure a gm/ID design uses
for a device that drives its own gate load, and the four AC comparisons stay in
the case file as listed misses and in ``signoff/pending``.

Planted bugs
------------

Three patches in ``tests/faults`` are applied by ``tests/test_tables.py`` to a
copy of the package, which then builds the tt, 27 C tables and runs the second
simulations at those points.

=========================  ====================================  ==============================
Patch                      Bug                                   Caught by
=========================  ====================================  ==============================
tables_drop_overlap        Cgg is PSP's cgg alone                cgg_w at all four cap points
tables_drop_gate_bulk      the NMOS gate-bulk overlap left out   cgg_w at nmos_weak_cap
tables_flip_cgd            Cgd = cgdol - cgd                     the generator (Cgd not
                                                                 positive in triode)
=========================  ====================================  ==============================

Build time
----------

``studies/tables_speed/tables_speed.py``, run with the project's Python, builds the tables and then
times one corner (tt, 27 C, both devices) on one worker, once as the two batched
runs and once as one run per (L, VDS, VSB) point. Run on this machine on
2026-12-24:

==================================================  ===========  ============
Run                                                 8 cores      2 cores
==================================================  ===========  ============
``make tables`` from a clean build folder, plots    12.0 s       22.1 s
whole tables, 30 runs, no plots                     6.2 s        14.7 s
tt, 27 C, two batched runs, one worker              1.93 s       1.83 s
tt, 27 C, 288 runs of one point each, one worker    17.66 s      17.44 s
ratio                                               9.2          9.6
==================================================  ===========  ============

The first row is ``time make tables`` after ``rm -rf build/tables``. The
two-core column was run under ``taskset -c 0,1``.
