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
that node from 0 to 3.3 V in 25 mV steps solves all of them at once (728 NMOS
and 784 PMOS instances). A PMOS gets negative gate and drain voltages and a
positive bulk, so one sweep serves both polarities, and its figures are stored
as magnitudes.

=========  ================================================================
Axis       Values
=========  ================================================================
L (um)     NMOS 0.45, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 4.0, 5.0, 7.0,
           10; PMOS the same with 0.4 and 0.7 and without 0.6
VGS (V)    0 to 3.3 in 25 mV steps (133 points)
VDS (V)    0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.65, 0.8, 1.0, 1.5, 2.0, 2.5, 3.0,
           3.3
VSB (V)    0, 0.25, 0.6, 1.2
=========  ================================================================

VDS is dense near the saturation edge, where gds changes fast, and has a point
at 3.0 V because the gm/gds of a long PMOS peaks between 2.5 and 3.3 V. VSB
needs only four values, because the lookup interpolates in the body coordinate
(section Lookup).

The reference device is 10 um wide in two fingers of 5 um (``ng=2``), inside the
models' 0.3 to 10 um finger range. Quantities per unit width are per drawn
micrometre.

Runs go through spicelib in parallel, one thread each and as many at once as the
process has cores. A run that exits with an error, writes no raw file, writes a
raw file spicelib cannot read, stops its sweep short or loses a vector fails the
build, and no table file is written unless every run succeeded. Each raw file
(about 9 MB) is deleted once it has been read.

Stored quantities
-----------------

=========  ==================================================================
Name       Meaning
=========  ==================================================================
id_w       ID/W (A/um)
gm_id      gm/ID (1/V)
gm_gds     gm/gds
ft         unity current gain frequency with the drain at AC ground,
           gm / (2 pi sqrt(Cgg^2 - Cdg^2)) (Hz)
ft_cgg     gm / (2 pi Cgg) (Hz)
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
so Cgd is ``cgd + cgdol`` with the sign as reported.

ft is what an AC run with the drain at AC ground measures. The drain current is
then ``(gm - j w Cdg) vg``, where Cdg is PSP's drain transcapacitance ``cdg``
plus the overlap ``cgdol``, so the current gain reaches 1 at
gm / (2 pi sqrt(Cgg^2 - Cdg^2)). In saturation Cdg is about 0.4 Cgg, and ft lies
5 to 10 % above gm / (2 pi Cgg), which most gm/ID tables call ft and which is
kept as ``ft_cgg``. The generator refuses a table in which Cgg, Cgs, Cgd, gds or
ID is not positive somewhere, or in which Cdg is not smaller than Cgg. gm is
allowed to go negative near VGS = 0 at high VDS, where gate-induced drain
leakage falls as the gate opens.

Lookup
------

``amatchsizer.lookup.Tables`` reads the folder and answers for a device, corner,
temperature, L, VDS and VSB, given one of VGS, gm/ID and ID/W::

    from amatchsizer.lookup import Tables

    tables = Tables("build/tables")
    pass_device = tables.point("sg13_hv_pmos", "ss", -40, 0.45, 0.6, 0.0, id_w=10e-6)
    pass_device["vgs"], pass_device["cgg_w"], pass_device["gm_id"]

On the grid the stored curve is used as it is. Between grid values the lookup
mixes the curves of the neighbouring grid points at equal ID/W, not at equal
VGS. Moving across L, VDS or VSB shifts a device's threshold, and two curves
mixed at equal VGS then pass the device from one region into another along a
straight line in log ID; mixed at equal current, the curve moves instead. Each
neighbour's VGS and figures are read against log ID/W on its rising branch, and
the weights are:

- L: linear in log L, except Cgg/W, Cgs/W and Cgd/W, which grow in proportion to
  L and take weights linear in L,
- VDS: linear, except gm/gds, which takes cubic weights over the four nearest
  VDS values, because it peaks between grid values near 3 V,
- VSB: linear in sqrt(VSB + 0.8 V), in which the threshold is nearly straight.

gm/gds and both ft figures are mixed as logarithms. The mixed curve is then
searched along VGS with a monotone cubic (PCHIP), as on the grid. gm/ID and
ID/W are inverted only on the branch where the quantity is monotonic up to the
top of the curve, which for gm/ID starts at its peak.

We chose this over a much finer grid after trying both on the check points
below and on a random draw (section Second simulations). The old lookup, which
mixed at equal VGS, still missed on a grid with seven VSB values and 14 VDS
values, and the mixed-at-equal-current lookup held every figure on the present
grid, which builds in well under the CI budget.

Corner and temperature must be ones the tables hold. A bias outside L, VDS or VSB
fails with a message that names the axis and its range (``VDS = 0.09 lies
outside the table's 0.1 to 3.3``). A caller that wants a clamp asks for it with
``clamp=True``: the bias is then taken at the nearer end of the axis, and the
curve's ``clamped`` (or the point's ``clamped``) lists each axis as (axis, asked,
used). The DC sizing asks for it only where it evaluates each device's row and
reports every clamp (Capacitor-less LDO for the LNA supply, section DC sizing).
A query below the region where ID rises with VGS, or outside the branch's
range, fails too, and so do a missing, garbled or cut-short table file, a table
made for another kit or device, an unknown device and an unknown kit.

Second simulations
------------------

``make tables-check`` runs each bias point of ``tests/cases/table_points.toml``
and ``tests/cases/table_points_off_grid.toml`` afresh and compares it with the
tables. These decks are built apart from the generator: a PMOS sits under a
3.3 V rail instead of under ground, and the capacitances come from the AC
current into the gate at 1 MHz, never from PSP's operating point. Cgg is
``-imag(i(vg))/(2 pi f)`` with the AC source on the gate, and Cgd is
``imag(i(vg))/(2 pi f)`` with the AC source on the drain. ft is the frequency
at which the current gain ``i(vd)/i(vg)`` falls through 1 with the drain at AC
ground.

Points on the grid
~~~~~~~~~~~~~~~~~~

The first file holds points on the L, VDS and VSB grid, two of them between VGS
grid values and both op points with 0.6 V of body bias. Its limits are 2 % for
gm/ID, gm/gds, Cgg/W and Cgd/W, 5 % for ft against the AC crossing, and 1 % for
ft_cgg against gm/(2 pi Cgg) of the same row. The triode point is there because
only in triode is the intrinsic Cgd as large as the overlap, so a flipped sign
shows. From ``make tables-check`` on this machine on 2026-12-24:

=======================  ======  ==========  ==========  =======  =====
Point                    Figure  Table       Direct      Error    Limit
=======================  ======  ==========  ==========  =======  =====
nmos_op (ss, -40 C)      gm_id   35.874      35.887      0.04 %   2 %
nmos_op                  gm_gds  137.25      137.26      0.00 %   2 %
pmos_op (ff, 120 C)      gm_id   17.371      17.368      0.02 %   2 %
pmos_op                  gm_gds  1732.8      1732.6      0.01 %   2 %
nmos_saturation_cap      cgg_w   1.9861e-15  1.9861e-15  0.00 %   2 %
nmos_saturation_cap      cgd_w   3.275e-16   3.275e-16   0.00 %   2 %
nmos_weak_cap            cgg_w   2.3087e-15  2.3081e-15  0.03 %   2 %
nmos_weak_cap            cgd_w   3.101e-16   3.101e-16   0.00 %   2 %
pmos_saturation_cap      cgg_w   1.7496e-15  1.7496e-15  0.00 %   2 %
pmos_saturation_cap      cgd_w   1.8216e-16  1.8216e-16  0.00 %   2 %
pmos_weak_cap            cgg_w   2.6564e-15  2.6564e-15  0.00 %   2 %
pmos_weak_cap            cgd_w   1.7014e-16  1.7014e-16  0.00 %   2 %
nmos_triode_cap          cgd_w   2.1586e-15  2.1586e-15  0.00 %   2 %
nmos_ft                  ft_cgg  1.2612e+10  1.2612e+10  0.00 %   1 %
nmos_ft                  ft      1.3924e+10  1.4056e+10  0.94 %   5 %
pmos_ft                  ft_cgg  6.5155e+09  6.5155e+09  0.00 %   1 %
pmos_ft                  ft      7.1047e+09  7.131e+09   0.37 %   5 %
nmos_ft_long (L 2.5 um)  ft_cgg  4.6831e+08  4.6831e+08  0.00 %   1 %
nmos_ft_long             ft      5.018e+08   5.0225e+08  0.09 %   5 %
pmos_ft_long (L 1.5 um)  ft_cgg  2.0772e+08  2.0772e+08  0.00 %   1 %
pmos_ft_long             ft      2.1979e+08  2.198e+08   0.00 %   5 %
=======================  ======  ==========  ==========  =======  =====

The four ft points missed while the tables stored gm/(2 pi Cgg) as ft (5.5 to
10.3 % below the AC crossing). With ft as the unity current gain they hold
within 0.94 %.

Points between grid values
~~~~~~~~~~~~~~~~~~~~~~~~~~

The second file holds 30 points, 16 NMOS and 14 PMOS, over all five corners and
all three temperatures, with L, VDS and VSB between the grid values (VSB from
0.05 to 1.1 V). Two keep L on the grid because the sizer uses it there: an hv
PMOS at L = 0.45 um (the pass device) and hv NMOS at L = 10 um with VSB near
75 mV (the bias core's MB2). Each point is given by its bias. Its VGS was found
by ``studies/offgrid_points/choose_points.py`` from a direct ngspice sweep at the
point's own bias, aiming at a gm/ID from 5 up to 0.85 of that point's own peak,
which at 120 C is only 18.6 to 23.7 (design review finding 18). Every figure is
compared at that bias, because near the peak a small error in gm/ID is a large
one in ID/W. The limits are 5 % for ID/W, 3 % for gm/ID, 10 % for gm/gds and
3 % for Cgg/W. Errors in percent, from ``make tables-check`` on this machine on
2026-12-24:

======================  ========  ======  =====  =====  =====  =======  =======  =======  =======
Point                   Corner    L       VDS    VSB    VGS    ID/W     gm/ID    gm/gds   Cgg/W
======================  ========  ======  =====  =====  =====  =======  =======  =======  =======
n_core_tt               tt 27     10      0.83   0.075  0.634  0.17     0.02     0.08     0.00
n_core_ss_cold          ss -40    10      0.71   0.07   0.637  0.58     0.01     0.23     0.02
n_core_ff_hot           ff 120    10      0.95   0.08   0.578  0.11     0.10     0.02     0.04
n_short_tt              tt 27     0.55    0.37   0.15   0.803  2.32     0.78     0.86     0.24
n_ss_hot_peak           ss 120    0.7     1.37   0.45   0.689  1.24     0.71     0.62     0.38
n_ff_cold_strong        ff -40    0.9     0.78   0.3    1.114  0.00     0.23     0.23     0.05
n_sf_high_vsb           sf 27     1.3     2.6    0.85   1.063  0.62     0.49     0.45     0.00
n_fs_hot                fs 120    1.8     0.62   0.33   0.631  0.54     0.12     0.02     0.09
n_tt_cold_peak          tt -40    3       1.7    0.22   0.653  1.83     0.07     0.24     0.42
n_ss_room               ss 27     4.2     0.78   0.95   1.039  0.73     0.31     0.12     0.02
n_ff_room_peak          ff 27     6.5     2.9    0.52   0.623  0.99     0.53     0.77     0.30
n_sf_cold_strong        sf -40    0.52    1.15   1.1    1.232  1.00     0.40     0.02     0.09
n_fs_cold_low_vds       fs -40    2.2     0.31   0.05   0.685  0.71     0.31     0.51     0.03
n_tt_hot                tt 120    1.15    0.57   0.38   0.731  0.09     0.02     0.07     0.06
n_ss_hot_long           ss 120    8       0.46   0.26   0.678  0.63     0.24     0.77     0.08
n_ff_hot_short          ff 120    0.62    1.85   0.68   0.917  0.40     0.07     0.18     0.01
p_pass_tt               tt 27     0.45    0.63   0.07   0.850  0.30     0.08     0.31     0.01
p_pass_ff_hot           ff 120    0.45    1.45   0.09   0.438  0.16     0.14     0.18     0.10
p_pass_ss_cold          ss -40    0.45    0.58   0.06   1.141  0.36     0.04     0.60     0.14
p_tt_pair               tt 27     0.9     0.43   0.2    0.788  0.12     0.02     0.63     0.09
p_ss_hot                ss 120    1.8     0.77   0.55   0.961  0.34     0.14     1.01     0.06
p_ff_cold_peak          ff -40    3       1.6    0.35   0.789  0.80     0.16     2.44     0.67
p_sf_hot_strong         sf 120    0.55    2.3    0.8    1.047  0.90     0.13     0.75     0.12
p_fs_room               fs 27     1.3     0.33   1.05   1.213  0.98     0.34     1.35     0.01
p_tt_cold_long          tt -40    6.5     0.88   0.15   0.833  1.07     0.27     0.09     0.01
p_ss_room_peak          ss 27     2.2     2.75   0.42   0.856  0.86     0.02     0.97     0.13
p_ff_room_low_vds       ff 27     0.6     0.17   0.27   0.679  3.41     0.87     2.73     0.85
p_sf_cold_strong        sf -40    4.2     1.22   0.65   1.354  0.45     0.30     0.58     0.01
p_fs_hot_long           fs 120    8       0.56   0.12   0.606  0.15     0.19     0.38     0.39
p_tt_hot_peak           tt 120    1.15    1.9    0.95   0.893  0.57     0.10     0.04     0.18
======================  ========  ======  =====  =====  =====  =======  =======  =======  =======

All 120 figures hold. The worst are 3.41 % in ID/W, 0.87 % in gm/ID, 2.73 % in
gm/gds and 0.85 % in Cgg/W. The same points against the tables and lookup as
they were before (three VSB values, six VDS values, mixed at equal VGS) failed
63 of 120 figures: ID/W at 21 points (worst 46.9 %), gm/ID at 19 (13.3 %),
gm/gds at 11 (28.4 %) and Cgg/W at 11 (18.2 %).

``studies/offgrid_points/random_score.py`` draws 200 further points with seed 7
over the same ranges (L log-uniform from the least L to 10 um, VDS 0.1 to
3.3 V, VSB 0.05 to 1.1 V, gm/ID from 5 to 0.85 of the peak) and scores the
tables on them. It is a score for choosing axes and weights, not a gate. On the
present tables no figure of the 200 points is past its limit (worst 4.41 % in
ID/W, 1.96 % in gm/ID, 8.89 % in gm/gds, 0.96 % in Cgg/W). The tables before
had 150 points past the ID/W limit.

Planted bugs
------------

Patches in ``tests/faults`` are applied to a copy of the package. The table
patches then build the tt, 27 C tables and run the second simulations at those
points. The lookup patch runs the off-grid points against the built tables.

=========================  ======================================  ==============================
Patch                      Bug                                     Caught by
=========================  ======================================  ==============================
tables_drop_overlap        Cgg is PSP's cgg alone                  the generator (Cdg not smaller
                                                                   than Cgg)
tables_drop_gate_bulk      the NMOS gate-bulk overlap left out     cgg_w at nmos_weak_cap
tables_flip_cgd            Cgd = cgdol - cgd                       the generator (Cgd not
                                                                   positive in triode)
tables_ft_without_cdg      ft stored as gm/(2 pi Cgg)              ft at all four ft points
lookup_caps_in_log_l       capacitances weighted in log L          cgg_w at n_tt_cold_peak and
                                                                   p_ff_cold_peak (3.6 and 3.8 %)
=========================  ======================================  ==============================

The lookup patch is caught at two points only, each less than 1 % past the
3 % limit, so it is thin cover for that part of the lookup.

Build time
----------

``make tables`` from an empty build folder took 53 s on this 8-core machine and
99 s pinned to two cores (``taskset -c 0,1``), of which the 30 runs took 94 s.
The two files hold 241 MB (116 MB NMOS, 125 MB PMOS), and ``make tables`` prints
both figures. ``studies/tables_speed/tables_speed.py``, run pinned to two cores,
times one corner (tt, 27 C, both devices) on one worker: the two batched runs
took 11.3 s against 98.7 s for 1512 runs of one (L, VDS, VSB) point each, a ratio
of 8.7.
