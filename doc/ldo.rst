Capacitor-less LDO for the LNA supply
=====================================

The regulator makes 1.20 V for a SiGe HBT low-noise amplifier from an input of
1.8 to 3.3 V, at 0 to 10 mA, with no capacitor at its output beyond the load's
own 10 to 100 pF. It follows chapter 4 of Capacitor-less LDO Design Techniques
for Portable Applications in Nanometer CMOS: a folded-cascode first stage, a
non-inverting second stage with the common-gate devices gmt and gmt1, a PMOS
pass device with a feed-forward NMOS beside it, and two compensation capacitors,
Cm from VOUT to the first stage's output n1 and Ct from VOUT to the source node
nt of gmt1. Every MOS device is an hv (3.3 V) device of SG13G2, because any
node can see the full input.

Every device of the regulator is sized (sections Matching sizer, DC sizing and
Stability sizing), and its schematic meets the DC, loop and load-step rows at
every corner except one project row of the load step at 10 pF (section Load
step on transistors). It starts at every corner, but it rejects its supply
poorly, and the line step, the start-up peaks and the pass-gate rule at
start-up miss at several or all corners (section Supply rejection and supply
transients). The small-signal model that the sizing steers by agrees
with the loop bench on transistors (section Proof of the model). Of its cells
the input pair (``ldo_pair``), the folding sinks (``ldo_fold``) and the first
stage's mirror load (``ldo_mirror``) are drawn; the other layout cells are not.

A second variant of the same design file, ``qfg``, adds quasi-floating-gate
fast paths (section Fast paths). It lowers the 10 pF overshoot at the slow
corners and the quiescent current, and keeps both loop probes above 48
degrees, but it misses start-up rows that the chapter 4 circuit meets, so the
chapter 4 circuit (``base``) is the variant that CI signs off.

Ports
-----

======  =========  ==================  ==================================================
Port    Direction  Range               Meaning
======  =========  ==================  ==================================================
VIN     supply     1.8 to 3.3 V        input, a battery or I/O rail of negligible source
                                       impedance (an ideal source in every bench)
VOUT    output     1.20 V, 0 to 10 mA  regulated supply for the LNA
VSENSE  input      tied to VOUT        top of the feedback divider
VREF    input      0.6 V               reference, an ideal source in every bench
VSS     ground     0 V                 substrate and return
N2      output                         second stage's output, tied to PG by the parent
PG      input                          pass device's gate, tied to N2 by the parent
======  =========  ==================  ==================================================

VSENSE is a port of its own so that a bench can break the loop there without
touching the block. N2 and PG are the same kind of break for the pass-gate line,
where the loop bench puts its second probe.

Circuit
-------

The schematic of each variant is ``cells/VARIANT/ldo.sch`` (``cells/base`` for
the chapter 4 circuit), written by ``python -m amatchsizer schematic`` from the
sizes in ``build/VARIANT/ldo/sizing.json`` and the connections in
``amatchsizer/topology.py``, and netlisted by xschem into
``cells/VARIANT/ldo.spice``.
Every device is a kit device (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim), and
the block holds no ideal element. Its ports are those above plus the pass-gate
line, brought out as N2 (the second stage's output) and PG (the pass device's
gate), which the parent ties as it ties VSENSE to VOUT.

The bias is a constant-gm reference with an rppd resistor and a start-up
branch, giving a unit current IB of 2 uA from VIN. rppd rather than rhigh,
because rhigh falls to 0.6 of typical at the bcs corner and 120 C and would
more than double the bias current. Every branch current is a fixed multiple of
IB, set by copies of two reference devices: PMOS sources copy the tail M1
(L = 2 um, the same current density), and NMOS sinks are whole units of the
folding sinks M4 and M5 (9.5/10 um, 1 uA each at typical).

================  ===============================  ==============================================
Devices           Connection                       Function
================  ===============================  ==============================================
MB1, MB2, RB      MB1 diode on vbn, MB2 four       constant-gm core, IB = (VGS1 - VGS2)/RB
                  times wider with RB in its
                  source
MB3, MB4          PMOS mirror, MB4 the diode       closes the core, sets vbp
                  on vbp
MS2 to MS4, MS5   three long PMOS in series pull   start-up detector: ns is high only while
                  ns up, MS5 (gate vbn) pulls it   vbn is low
                  down
MS1               from vbp to vbn, gate ns         injects current into the core until it runs,
                                                   then sits with VGS below zero
MB5, MB6          MB5 (vbp) into the narrow        cascode bias vcn, which puts the folding node
                  diode MB6                        at 0.35 V at tt, 27 C
================  ===============================  ==============================================

The first stage is a folded cascode with a PMOS input pair, M2 and M3. The pair
is PMOS because the input common mode is 0.6 V and the hv NMOS threshold is
about 0.62 V. It sits in its own n-well tied to the tail node, so it has no body
effect. M2 takes the feedback tap FB and M3 takes VREF, so the output n1 rises
with FB.

The second stage and the boosters are rebuilt from the text of Capacitor-less
LDO Design Techniques for Portable Applications in Nanometer CMOS, sections 4.1
to 4.3, because the schematic figure of section 4.2 is not legible in our copy.
Where the text places a device, it keeps the thesis's name: M10 takes n1
(section 4.3), M14 is the common-gate device gmt1 with Ct at its source and the
undershoot booster (sections 4.2 and 4.3), M15 is the sink whose output
resistance degenerates M14 (section 4.1.2, equations 4.3 and 4.5), M20 is the
second booster and M21 the feed-forward device gmf (sections 4.2 and 4.3). The
other connections are ours, each with the reason below. The thesis's M18 and
M19 have no counterpart, and their names are left unused so that M20 and M21
keep theirs.

======  =======  =======  =======  ====================================================================
Device  Drain    Gate     Source   Reason
======  =======  =======  =======  ====================================================================
M10     nm       n1       VIN      n1 sits a PMOS source-gate voltage below VIN, so a PMOS takes it
                                   without a level shift; it carries 1.5 IB at gm/ID = 15 (gm2 near
                                   90 uS through M13)
M11     nm       nm       VSS      diode of the gm2 path's mirror; the thesis's Rt = 1/gmt at the node
                                   that drives gmt and Gm1 (section 4.1.2). Its gm/ID of 5 lifts nm
                                   so that nt clears M15's saturation voltage
M13     N2       nm       VSS      copies M11 two to one into n2, so n2 rises with n1: the gm2 path,
                                   with one mirror node, which carries the stage's DC gain
M14     N2       nm       nt       common-gate gmt1 from nt into n2, so n2 rises with nt. On an
                                   undershoot Cm pulls n1 down and nm up while Ct pulls nt down, so its
                                   VGS grows by both swings (the thesis's 2 delta V, section 4.3) and its
                                   current, which no tail limits, discharges the pass gate
M15     nt       vbn      VSS      IB sink at nt. Its output resistance degenerates M14, so at DC
                                   M14 carries M15's current and its gate path adds no gain (Gm1 =
                                   1/rds15, equation 4.5)
M12     N2       vbp      VIN      pull-up of n2, 4 IB: M13's 3 IB and M14's IB. It is also the only
                                   pull-up of the pass gate when the load falls (section Stability and
                                   load step)
M16     nf       vbp      VIN      source of the feed-forward branch, IB
M17     nf       nm       VSS      copies a third of M11's current out of nf, so M20 gets
                                   IB - I11/3, which rises with n1
M20     nf       nf       VSS      overshoot booster: on an overshoot Cm lifts n1, M10 and M17 turn off
                                   and M20 takes all of M16's current, twice its quiescent 0.5 IB
M21     VOUT     nf       VSS      feed-forward gmf, twenty units of M20: 10 IB at rest (22.8 uA at
                                   typical, because each unit copies M20 at VOUT), sinking more from
                                   VOUT as n1 rises. Its current also sets the pass device's current
                                   at zero load
MP      VOUT     PG       VIN      pass device, 16 segments of 81.25/0.45 um in 5 fingers
======  =======  =======  =======  ====================================================================

With these connections n1, n2 and nf all rise with FB, and the pass device
inverts, so the main loop is negative. The gm2 path holds one mirror node (nm)
and the gmt1 path none, which is the reading of the plan's loop study in which
the mirror node sits in the gm2 path only. The feed-forward path from n1 to
VOUT passes two mirror nodes, nm and nf.

The compensation capacitors are MIM (cap_cmim), each with its top plate on the
high-impedance node: Cm from n1 to VOUT, Ct from nt to VOUT, and Cc from N2 to
VOUT. Cm and Ct are the thesis's (figure 4.4). Cc is the project's addition. It
is needed because the pass-gate probe must read at least 45 degrees at every
load (section Loop measurement), and the plan's linear study found no variant
that does so at 10 mA without it: with mirror nodes in both second-stage paths
the model is unstable at 10 mA and 100 pF, and with Cc = 2 pF on N2's side of
the break it reads 51.6 to 69.7 degrees (the compensation sweep in amatchsizer
architecture, section Small-signal model). Cc sits in parallel with the pass
device's own Cgd, so the thesis's elements stay as they are. It has three
costs. It lowers the supply rejection near 100 kHz (about 30 to 36 dB in the
linear model, against 39 to 56 dB without it, close to the 30 dB stretch row),
it couples a VIN step straight to the pass gate, so the line-step bench must
also hold the 1.4 V peak, and its 6 pF take 3988 um2 of MIM. The stability
sizing sets the three values (section Stability sizing): Cm 6.11 pF, Ct 2.66 pF
and Cc 6.00 pF, 9817 um2 of MIM in all.

The feedback divider is two equal rppd resistors of 120 kOhm, so FB is VSENSE/2.

Small-signal model and pole placement
-------------------------------------

The model (``amatchsizer/loop.py``) is the network of Capacitor-less LDO Design
Techniques for Portable Applications in Nanometer CMOS, section 4.1.2 (figure
4.4), built device by device from the operating points of the DC sizing. Every
transistor of the regulator enters with its gm, gds, gmb, Cgs, Cgd and Cgb from
the tables at its own bias, and with the drain's transcapacitance Cdg, which the
tables give back through ft. The divider, Cm, Ct, Cc and the load capacitance
complete it. Each rppd resistor of the divider carries the body capacitance that
the kit's model puts at each of its ends (area and perimeter terms, 64.6 fF at
each end of one arm); without it the model missed a pole near 20 MHz at the
feedback node, and its -180 degree frequency at the VOUT-VSENSE probe lay 1.5
times above the transistors' at 10 mA (section Proof of the model). Its nodes n1, nt, N2 and VOUT are the figure's. The mirror nodes
nm and nf, the folding nodes and the two ends of the pass-gate line, N2 and PG,
are ours, so C2 is not one lumped capacitor: the pass device's Cgs and Cgb sit
from PG to VIN, its Cgd from PG to VOUT, the second stage's drains on N2, and Cc
from N2 to VOUT, on N2's side of the pass-gate break. The bias lines, VIN, VREF
and VSS are AC grounds, and the load is an ideal current source. The drain
junction capacitances are not in the tables and are left out. PSP reports them
at the operating point: at tt, 27 C, 2.5 V and 10 mA they come to 0.5 pF at
VOUT (pass device and M21) and 4 to 28 fF at each other node, and adding them
moved the -180 degree frequency at the VOUT-VSENSE probe by 7 % at that point.

Each probe is a Middlebrook double injection solved on the same matrices: a
series voltage source and a shunt current into the return side, in turn,
between VOUT and VSENSE (probe A) and between N2 and PG (probe B). The model
also counts the right-half-plane poles of the closed loop and of each probe's
open system, which is the network with the forward side's device (M2 for probe
A, the pass device for probe B) no longer controlled by its gate.

The closed forms take the figure's lumped values from the same device rows: gm1
is the pair's, R1 the mirror's and the cascode's output resistance at n1, gm2 is
M10 through the mirror M11 to M13, gmt1 is M14 with its body, R2 the resistance
at N2 with M14 degenerated by M15, C2 the pass device's Cgg with the Cgd of M12,
M13 and M14, and RL the pass device, M21 and the divider at VOUT. They give the
DC gain gm1 gm2 gmp R1 R2 RL, the dominant pole 1/(gm2 gmp R1 R2 RL Cm),
GBW = gm1/Cm, p1 = gm2 gmt1/((gm2 + gmt1) Ct) and p2 as a1/a2 of the second
factor of equation 4.9,

    p2 = (gm2 + gmt1) gmp Ct RL / (C2 (gmt1 CL RL + Ct)),

which is equation 4.14 where gmt1 CL RL is much larger than Ct (case I, light
load) and equation 4.22 where it is much smaller (case II). The Butterworth
placement p2 = 2 p1 = 4 GBW cannot hold in both load cases, so the sizing takes
Cm as the least value for which p1 >= 2 GBW at every corner, and Ct as the least
for which p2 >= 4 GBW at zero load and 100 pF at every corner. p2 then equals
4 GBW at its worst corner and lies above it elsewhere, and the check asserts
both ratios at every load point, each within 1 %.

``tests/test_loop.py`` holds the model together. The closed forms agree with the
nodal solution at tt, 27 C, 1.8 V, zero load and 100 pF: the DC loop gain over
beta within 0.33 %, the -3 dB frequency within 0.33 % and the unity crossing
within 11 % of beta GBW. A hand calculation of GBW, p1 and case I p2 at the same
point agrees with the closed forms within 0.5 %. Written element by element as
an ngspice deck of linear sources, resistors and capacitors, the same network
gives both probes' loop gains within 6.2e-10 (probe A) and 1.0e-11 (probe B) of
the model's, and probe A equals the return ratio of the pair's gate
transconductance within 6e-4 at 1 kHz. One comparison misses and stays in as a
listed miss: the closed-form p1 does not match a pole of probe A's open system
(the nearest lies a factor 2.47 away), because at the placement p2/p1 is only 2
to 3, where the second factor's roots are a complex pair rather than two real
poles. The placement therefore steers by a p1 that is not a pole of the circuit,
and the nodal model's margins, not the closed forms, judge stability.

Loop measurement
----------------

The loop bench measures the loop gain with a probe between VOUT and VSENSE.
That probe cuts only the divider path. Cm, Ct and the second stage still close
loops from VOUT through n1 and nt to n2 and back through the pass device, and
at 10 mA these cross near sqrt((gm2 + gmt1) gmp / (C2 CL)), tens of MHz. The
VOUT-VSENSE probe reads the main loop's crossing near 250 kHz and is blind to
them.

The linear model of the plan shows this (Middlebrook double injection at both
places; every figure from ``python3 studies/review2/probe_loops.py``):

.. list-table::
   :header-rows: 1

   * - Load, CL
     - Mirror node
     - VOUT-VSENSE probe
     - Pass-gate probe
     - Least damped closed-loop pair
   * - 0 A, 10 pF
     - none
     - 251 kHz, 86.5 deg
     - 7.14 MHz, 25.9 deg
     - 7.58 MHz, zeta 0.251
   * - 0 A, 100 pF
     - none
     - 255 kHz, 85.7 deg
     - 1.93 MHz, 18.8 deg
     - 1.89 MHz, zeta 0.190
   * - 10 mA, 10 pF
     - none
     - 250 kHz, 86.6 deg
     - 58.8 MHz, 45.1 deg
     - 69.8 MHz, zeta 0.409
   * - 10 mA, 100 pF
     - none
     - 250 kHz, 86.6 deg
     - 21.6 MHz, 20.6 deg
     - 22.3 MHz, zeta 0.179
   * - 10 mA, 100 pF
     - gm2 path
     - 250 kHz, 86.6 deg
     - 20.6 MHz, 10.5 deg
     - 21.1 MHz, zeta 0.085
   * - 10 mA, 100 pF
     - both paths
     - 250 kHz, 86.6 deg
     - 20.6 MHz, -1.9 deg
     - grows at 20.5 MHz

"Mirror" is a mirror node of 60 uS into 0.2 pF (47.7 MHz) in the gm2 path, or
in both the gm2 and gmt1 paths. In the last row the model oscillates, and the
VOUT-VSENSE probe still reads 86.6 degrees. The model is linear and ideal;
Loop probes on the regulator's small-signal model, section What the model leaves
out, lists what it does not hold.

The loop is therefore measured by these rules:

- A second probe sits in the pass-gate line, between the second stage's output
  n2 and the pass device's gate, where every loop through the pass device
  crosses. It must read at least 45 degrees at every unity crossing, at every
  load and CL of the phase_margin row and at every corner, as the VOUT-VSENSE
  probe must.
- A Bode margin at either probe is a test of stability only where the circuit
  with that loop opened is stable. The load steps below are the closed-loop
  check.
- The model carries the mirror node, and the proof holds the model's margin at
  the pass-gate probe against ngspice, as it does for the VOUT-VSENSE probe.
- The load step, 0.1 to 10 mA and back with 1 us edges, runs at CL = 10 and
  100 pF as well as the specification's 50 pF, with the same 150 mV limits as
  project rows, and VOUT must lie within 5 mV of its settled value 10 us after
  each edge, which an oscillating loop fails. A loop that only rings is left to
  the pass-gate probe's 45 degrees.

With the plan's budget values the model misses the 45 degrees at the pass-gate
probe at three of the four load and CL points, so the sizing has to meet this
rule rather than only the placement above.

Loop bench
~~~~~~~~~~

The loop bench (``benches/loop.sch``) holds both probes: Vpa in series between
VOUT and VSENSE with Ipa into VOUT, and Vpb in series between N2 and PG with Ipb
into N2. Its control block runs four AC analyses from 10 uHz to 10 GHz, one
injection at a time, and ``python -m amatchsizer loop-bench`` combines them by
Middlebrook's rule and prints, for each probe, the least phase margin over every
unity crossing, its crossover, the number of crossings and, where the phase
reaches -180 degrees, the gain margin and that frequency. The grid starts well
below the dominant pole (about 6 mHz at typical), so the bench also prints the
DC loop gain.

The operating point at 1.8 V is not found directly at every corner, and the two
analyses cannot take it from a DC sweep in the same deck, so signoff runs the
bench as a command. Each run first sweeps VIN down from 3.3 V to the supply,
writes the last point as node sets and then runs the bench from there, and it
fails when the bench's own operating point differs from the sweep's by more
than 1 mV. The load-step bench runs the same way.

The phase_margin row takes the VOUT-VSENSE probe, and the project row
phase_margin_pass_gate the N2-PG probe, at 0, 0.1 and 10 mA, 10 and 100 pF, 1.8
and 3.3 V and all five corners. Least figures on the schematic, from ``signoff
sim signoff/ldo.toml loop --schematic --corner NAME``:

==========  ==============================  ==============================
Corner      VOUT-VSENSE, at                 N2-PG, at
==========  ==============================  ==============================
typical     64.3 deg, 3.3 V 0 mA 100 pF     48.6 deg, 1.8 V 0.1 mA 100 pF
slow_cold   66.0 deg, 3.3 V 0 mA 100 pF     49.2 deg, 3.3 V 0.1 mA 100 pF
slow_hot    65.9 deg, 3.3 V 0 mA 100 pF     50.0 deg, 3.3 V 0.1 mA 100 pF
fast_hot    61.8 deg, 3.3 V 0 mA 100 pF     47.8 deg, 1.8 V 0.1 mA 100 pF
fast_cold   62.3 deg, 3.3 V 0 mA 100 pF     46.3 deg, 1.8 V 0.1 mA 100 pF
==========  ==============================  ==============================

Every point holds 45 degrees at both probes. The N2-PG probe has one unity
crossing at every point and its phase never reaches -180 degrees up to 10 GHz,
so it has no gain margin.

Proof of the model
~~~~~~~~~~~~~~~~~~

``make proof`` runs the loop bench and the model at 0, 0.1 and 10 mA and 10 and
100 pF at the typical (2.5 V), slow_cold (1.8 V) and fast_hot (3.3 V) corners,
and holds each prediction to the measurement at both probes: crossover within a
factor of 1.5, phase margin within 10 degrees, gain margin within 6 dB and the
-180 degree frequency within a factor of 1.5. A probe whose phase reaches -180
degrees in only one of the two misses; where neither does, both gain margins
are read as none and the pair agrees. The model also counts the right-half-plane
poles of each probe's open system at each point, and the table says where a
margin is therefore not a stability test. At one point (typical, zero load,
100 pF) the proof holds the closed forms of the DC loop gain, the dominant pole
and beta GBW to the VOUT-VSENSE probe on transistors, and at slow_hot 1.8 V and
fast_hot 3.3 V it holds the sizing's load-step estimate to the loadstep bench,
each within a factor of 1.4. It also runs the psrr bench at typical, 0.1 mA and
50 pF and holds the model's PSRR at 100 kHz to it within 3 dB (section Supply
rejection and supply transients). It fails on any miss or any figure it cannot
read, and on a pass it writes the tables below. CI runs it. The -180 degree frequency
is the figure that moves with the gate capacitance: a first run without the
divider's body capacitance in the model missed it at 10 mA and 10 pF (7.36
against 4.88 MHz at typical, 8.26 against 5.47 MHz at fast_hot), and every pair
agrees with it. Written by ``make proof``:

.. include:: ldo_proof.rst

The closed forms p1 and p2 are held to a hand calculation, not to ngspice, in
``tests/test_loop.py`` (case I at zero load and case II at 10 mA), because the
closed-form p1 is no pole of the circuit at this placement (section Small-signal
model and pole placement).

**The drop_cgg fault.** The planted patch ``tests/faults/drop_cgg.patch`` leaves
the pass device's Cgg out of C2 in the model's network. Its build sizes the
regulator again and rebuilds the schematic, so ngspice measures what the patched
tool designs, and sign-off requires ``make proof`` to fail on it. The patched
sizing chooses the same second stage, M21, Cc, Cm and Ct (its own N2-PG margin
reads 45.04 degrees), so the schematic is unchanged and only the prediction
moves. The proof catches it with the N2-PG crossover at 10 mA and no other
figure: model against ngspice 659 against 403 MHz (ratio 1.63) at typical,
10 pF, 680 against 423 MHz (1.61) at slow_cold, 10 pF, 595 against 354 MHz
(1.68) at fast_hot, 10 pF, and 58.2 against 38.2 MHz (1.52) at fast_hot, 100 pF.
The plan expected a factor of 2; the margin over the 1.5 limit is 0.1 to 0.18
at 10 pF. A variant that also drops Cgg from the closed forms' C2 (run once,
with the model before the divider's body capacitance) makes the placement pick
Cm and Ct that its own nodal check rejects (-51 degrees at VOUT-VSENSE), so
that variant is caught by ``make sizing`` before any design exists. With its
misses listed so that it wrote a design, that design failed the proof at both
probes, for example 72.2 degrees predicted against -25.0 measured at the N2-PG
probe at slow_cold, 0.1 mA and 100 pF.

Stability sizing
----------------

``make sizing`` chooses the second stage's currents, M21's units, Cc, and Cm and
Ct by the placement, so that every constraint below holds at every load point:
zero and 25 log-spaced loads from 1 uA to 10 mA, CL of 10, 50 and 100 pF, VIN of
1.8 and 3.3 V, at every corner and temperature of the tables (2340 points). At
each load the pass device's operating point is solved from the tables with
ID = Iload + Idiv + If, and the devices on the pass-gate line (M12, M13, M14)
move with its gate. The second stage and the feed-forward branch are balanced at
each mirror's own VDS, because M21's twenty units copy M20 from VOUT and carry
the pass current at zero load: with whole multiples of IB the sizing read the
quiescent current 5 % low against the dc bench, and now reads 78.58 against
78.37 uA at fast_hot, 3.3 V.

The search takes M10 at 1 or 1.5 IB, M13 at two or three times M11, M14 and M15
at 1 or 1.5 IB, M21 of 15, 20 or 25 units and Cc of 4.5 or 6 pF, cheapest
quiescent current first. For each, the pass device is chosen again (its floor
moves with M14 and with Cc's charge), Cm and Ct are placed, and the candidate is
screened at the limits corners' process and temperature, five loads and CL of
10 and 100 pF. The first that holds every constraint there is checked at every
load point. These lists are the neighbourhood that a wider scan found
(``studies/stability_search``): the pass-gate probe needs Cc of 4.5 pF or more
and M14 at no more than 1 IB, and the falling load edge needs a strong pull-up
of N2, because M12 alone must lift the pass gate and Cc with it.

The chosen design, from ``make sizing`` with the divider's body capacitance in the
model (26 candidates screened, the last one checked in full, 157 s for the
stability sizing on one core):

==============================================  ==========  ==========  ==================================
Constraint                                      Figure      Limit       Worst at
==============================================  ==========  ==========  ==================================
p1 / GBW                                        2.00        >= 1.98     sf, -40 C, 1.8 V, 10 mA
p2 / GBW                                        4.00        >= 3.96     ff, 120 C, 1.8 V, 0 mA, 100 pF
Phase margin, VOUT-VSENSE probe                 61.9 deg    >= 45 deg   ff, 120 C, 1.8 V, 0 mA, 100 pF
Phase margin, N2-PG probe                       47.2 deg    >= 45 deg   ff, -40 C, 3.3 V, 0.1 mA, 100 pF
Closed-loop right-half-plane poles              0           0
Quiescent current at zero load                  78.58 uA    <= 80 uA    fast_hot, 3.3 V
MIM area of Cm, Ct and Cc                       9817 um2    <= 12000
Load-step undershoot estimate                   67.3 mV     <= 150 mV   slow_hot, 1.8 V, 100 pF
Load-step overshoot estimate                    148.9 mV    <= 150 mV   slow_hot, 1.8 V, 10 pF
==============================================  ==========  ==========  ==================================

M10 carries 1.5 IB, M13 copies M11 two to one, M14 and M15 carry IB, M21 has
twenty units, and the pass device is 1300 um. Cm is 6.11 pF, Ct 2.66 pF and Cc
6.00 pF. With either probe's loop opened the system has no right-half-plane
pole at any point, so every Bode reading is a stability test. The least margin
at each corner and temperature:

==========  =======================================  =========================  ==============================  ===================
Corner      VOUT-VSENSE: margin, crossover           at                         N2-PG: margin, crossover        at
==========  =======================================  =========================  ==============================  ===================
tt -40 C    64.7 deg, 514 kHz                        1.8 V, 0 mA, 100 pF        48.4 deg, 5.16 MHz              3.3 V, 0.068 mA
tt 27 C     64.5 deg, 474 kHz                        1.8 V, 0 mA, 100 pF        49.6 deg, 5.19 MHz              3.3 V, 0.1 mA
tt 120 C    64.2 deg, 442 kHz                        1.8 V, 0 mA, 100 pF        50.0 deg, 4.47 MHz              3.3 V, 0.1 mA
ss -40 C    66.3 deg, 417 kHz                        1.8 V, 0 mA, 100 pF        49.6 deg, 4.18 MHz              3.3 V, 0.046 mA
ss 27 C     66.2 deg, 384 kHz                        1.8 V, 0 mA, 100 pF        50.7 deg, 4.16 MHz              3.3 V, 0.068 mA
ss 120 C    65.9 deg, 357 kHz                        1.8 V, 0 mA, 100 pF        51.1 deg, 3.57 MHz              3.3 V, 0.068 mA
ff -40 C    62.5 deg, 648 kHz                        1.8 V, 0 mA, 100 pF        47.2 deg, 6.38 MHz              3.3 V, 0.1 mA
ff 27 C     62.3 deg, 598 kHz                        1.8 V, 0 mA, 100 pF        48.4 deg, 6.46 MHz              3.3 V, 0.15 mA
ff 120 C    61.9 deg, 557 kHz                        1.8 V, 0 mA, 100 pF        48.8 deg, 5.61 MHz              3.3 V, 0.15 mA
sf -40 C    64.6 deg, 522 kHz                        1.8 V, 0 mA, 100 pF        48.1 deg, 5.2 MHz               3.3 V, 0.068 mA
sf 27 C     64.4 deg, 481 kHz                        1.8 V, 0 mA, 100 pF        49.3 deg, 5.23 MHz              3.3 V, 0.1 mA
sf 120 C    64.1 deg, 448 kHz                        1.8 V, 0 mA, 100 pF        49.7 deg, 4.51 MHz              3.3 V, 0.1 mA
fs -40 C    64.8 deg, 507 kHz                        1.8 V, 0 mA, 100 pF        48.8 deg, 5.11 MHz              3.3 V, 0.068 mA
fs 27 C     64.6 deg, 467 kHz                        1.8 V, 0 mA, 100 pF        49.9 deg, 5.14 MHz              3.3 V, 0.1 mA
fs 120 C    64.3 deg, 435 kHz                        1.8 V, 0 mA, 100 pF        50.3 deg, 4.43 MHz              3.3 V, 0.1 mA
==========  =======================================  =========================  ==============================  ===================

Every N2-PG worst point is at 100 pF. The VOUT-VSENSE probe is weakest at zero
load and 100 pF, the thesis's worst case, and the N2-PG probe between 0.05 and
0.15 mA, as the transistor runs of the plan found. These are the model's
figures; the loop bench measures the same probes on the schematic (section Loop
measurement).

Load-step estimate
~~~~~~~~~~~~~~~~~~

The load step, 0.1 to 10 mA and back in 1 us, is carried by the fast paths
rather than by the loop's bandwidth, so the sizing estimates it with a reduced
large-signal model (``amatchsizer/loadstep.py``) integrated in time. Its states
are VOUT, n1, nt and the pass gate, coupled by Cm, Ct, Cc, the pass device's
Cgd and CL. The first stage is a transconductor that saturates at its tail
current, and M10, M11, M13, M14, M17, M20, M21 and the pass device each follow
their table curve at their own bias, so M14's current grows with both the rise
of nm and the fall of nt, as the thesis's booster does, and Cc's charge moves
with the gate. The deviation is read from the settled value before each edge.
Beside each estimate stands the loadstep bench's figure on the schematic at the
same corner, supply and CL (from ``make proof``):

===========  ========  =======  ==========================  ==========================
Corner       VIN (V)   CL (pF)  Undershoot (mV): estimate,  Overshoot (mV): estimate,
                                bench                       bench
===========  ========  =======  ==========================  ==========================
slow_hot     1.8       10       56.9, 68.3                  148.9, 164.0
slow_hot     1.8       50       62.3, 77.8                  134.4, 149.3
slow_hot     1.8       100      67.3, 82.4                  124.0, 138.5
fast_hot     3.3       10       46.3, 59.3                  91.9, 102.8
fast_hot     3.3       50       52.5, 67.4                  81.0, 91.5
fast_hot     3.3       100      56.6, 69.5                  73.9, 83.4
===========  ========  =======  ==========================  ==========================

The estimate reads low on every edge, by 20 to 28 % on the undershoot and 10 to
13 % on the overshoot, so it catches a factor of 2 but not the last 15 mV. The
sizing holds it against 150 mV with no allowance for that error, which is why
the overshoot at 10 pF passes in the sizing and misses on transistors (section
Load step on transistors).

The falling edge is the hard one, at 10 pF, because M12's fixed current must
lift the pass gate and Cc by about 0.7 V while the excess pass current charges
the load. ``tests/test_stability.py`` holds the estimate to a hand calculation with the
loop frozen (VOUT falls by the ramp's charge over the capacitance it sees, within
1 %), and its large-signal currents to the small-signal rows of the loop model
within 15 % for a 1 mV step at n1. ``make proof`` holds it to the loadstep bench
at the six points above within a factor of 1.4.

Load step on transistors
~~~~~~~~~~~~~~~~~~~~~~~~

The loadstep bench (``benches/loadstep.sch``) steps the load from 0.1 to 10 mA at
10 us and back at 50 us, with 1 us edges, and reads VOUT on a 10 ns step
(a 20 ns step reads the 10 pF overshoot 0.5 mV low, a 5 ns step 0.05 mV high). Each
deviation is taken from the value just before its edge, and the settling figure
is the largest distance of VOUT from the end of each hold, from 10 us after the
edge's end. It also prints the lowest pass-gate voltage. The specification's
rows run at 50 pF and the project's rows at 10 and 100 pF, each at 1.8 and 3.3 V
and at all five corners. Worst figures on the schematic, from ``signoff sim
signoff/ldo.toml loadstep --schematic --corner NAME``:

==========  ==================  ================  =====================  =====================  ==========
Corner      Undershoot, 50 pF   Overshoot, 50 pF  Undershoot, 10/100 pF  Overshoot, 10/100 pF   Settling
==========  ==================  ================  =====================  =====================  ==========
typical     58.8 mV             100.9 mV          61.5 mV (100 pF)       111.3 mV (10 pF)       < 0.01 mV
slow_cold   51.8 mV             111.6 mV          55.0 mV (100 pF)       120.8 mV (10 pF)       < 0.01 mV
slow_hot    77.8 mV             149.3 mV          82.4 mV (100 pF)       164.0 mV (10 pF)       < 0.01 mV
fast_hot    68.8 mV             94.0 mV           71.2 mV (100 pF)       105.7 mV (10 pF)       < 0.01 mV
fast_cold   45.7 mV             68.0 mV           47.9 mV (100 pF)       75.8 mV (10 pF)        < 0.01 mV
==========  ==================  ================  =====================  =====================  ==========

Every worst point is at 1.8 V. Both specification rows hold at every corner,
the overshoot at slow_hot by only 0.7 mV. These figures hold with VIN from an
ideal source. Resistance in series with VIN adds to the overshoot, and with it
the overshoot row fails at slow_hot 1.8 V. The project row of the overshoot at
10 pF misses at slow_hot: 164.0 mV at 1.8 V and 158.8 mV at 3.3 V, against
150 mV. It is listed as a miss on the pending list. The lever is the pull-up of
the pass gate on the falling load edge (section Stability sizing), and the
quiescent current leaves 1.6 uA for it, so the fix is a pull-up that is strong
only while the gate slews, not a larger M12. VOUT settles within 0.01 mV of its
final value 10 us after every edge, so no point rings for long.

Start-up
--------

At power-up the input pair conducts only once VIN exceeds VREF plus its
source-gate voltage plus the tail's headroom, about 1.6 V at ss and -40 C by the
plan's headroom figures (the pair source at 1.46 V). Nothing in the plan holds
the pass device off before then. If the folding sinks conduct before the pair,
they pull n1 low, the non-inverting second stage pulls n2 low and the pass
device turns fully on, so VOUT follows VIN above 1.2 V, and the first stage
must then slew Cm before the loop takes over. The specification's start-up
row reads VOUT only 100 us after a 10 us ramp, by which time the divider has
discharged any peak, so that row cannot see it. The startup bench therefore
prints the peak as well (section Supply rejection and supply transients).

A constant-gm core also has a stable state with no current. A 10 us ramp pushes
current through the gate capacitance of the bias lines (0.5 pF at 0.18 to
0.33 V/us is 0.09 to 0.17 uA) and can start the core by itself, while an input
that rises in 10 ms gives under 0.2 nA. A start-up branch that is too weak, or
that works only through that coupling, passes the plan's single fast ramp.

Start-up follows these rules:

- The pass gate is held at VIN until the input pair carries current. The
  start-up bench prints the largest source-gate voltage of the pass device while
  the tail current is below half its settled value, and it must stay below the
  pass device's threshold at that corner.
- The start-up bench prints the peak of VOUT from the start of the ramp to the
  end of the run, at zero load with CL of 10, 50 and 100 pF, and the peak must
  not exceed 1.4 V. The limit is the npn13G2 HBT's minimum collector-emitter
  breakdown voltage in the kit's SG13G2 Process Specification (section 3.1,
  NPN13G2_BVCEO), which is also below the 1.65 V gate-voltage condition of the
  thin-oxide MOS devices (sections 2.1 and 2.2) and above the 1.374 V that the
  output row and the overshoot row allow together.
- The start-up branch works at DC: an operating point started from the core's
  zero-current state (by node sets) ends at the working current, at every
  corner.
- At every corner, besides the 10 us ramp, the benches run a 10 ms ramp, a dip
  of VIN to 0.5 V for 100 us and its return, and a start from the core's
  zero-current state with VIN at its final value. Each must end with VOUT
  inside the start-up row's 1.176 to 1.224 V and keep the peak under 1.4 V.

The zero-current start holds the core off with two switches in the testbench,
from vbn and vcn to VSS, while VIN ramps up and settles, and releases them at
60 us. Initial conditions, as the plan first had it, did not serve. With
``uic`` every other node starts at 0 V while VIN is already up, and VOUT
jumped to 2.99 V in the first 63 ns at slow_hot, 3.3 V, whatever the core
did. Without ``uic`` the operating point with the core held put VOUT at VIN
at 3.3 V, and at 1.8 V three of the five corners converged only through
optran, whose state had VOUT regulated at 1.2 V, so the hold had not held.

A 10 ms ramp is about 90 times as long as the 110 us start-up transient, but
ngspice's time step grows with the slow ramp, and on the schematic netlist it
takes about as long (7 s against 4 s for the 10 us ramp), so it runs in CI with
the other start-up benches. Its time on the extracted netlist is still to be
measured once the layout exists.

The start-up branch is MS1 to MS5 (section Circuit). While the core carries no
current, vbn is low, MS5 is off and the long PMOS stack MS2 to MS4 pulls ns up,
so MS1 draws current from vbp into vbn until the core runs. Then MS5 pulls ns
to a few millivolts and MS1 sits with its gate below its source. The sizing
bounds the stack's current by its top device alone with all of VIN across it,
0.4 to 0.7 uA at 1.8 V and 1.8 to 3.1 uA at 3.3 V, and counts that bound in the
quiescent current.

``make dc-start`` checks the DC part of this at every corner of the limits file
at 1.8 and 3.3 V. It finds the operating point by a DC sweep down from 3.3 V,
and then holds the core at zero current by initial conditions (vbn and vcn at
VSS, vbp at VIN) with VIN already at its final value, runs 20 us, and requires
vbn to end within 5 % of the operating point's value. Node sets, which the plan
names for this, cannot show it in ngspice: its gmin stepping pulls every node
towards ground and discards them, and with the injector's gate tied to VSS an
operating point "from" the zero-current state still came out at the working
current. With initial conditions the same fault is caught at every corner.

==========  =======  ========  =======  =======  ====================
Corner      VIN (V)  VOUT (V)  IQ (uA)  vbn (V)  vbn after 20 us (V)
==========  =======  ========  =======  =======  ====================
typical     1.8      1.2001    38.58    0.7060   0.7060
typical     3.3      1.2001    40.63    0.7087   0.7087
slow_cold   1.8      1.2001    30.01    0.7795   0.7795
slow_cold   3.3      1.2001    32.09    0.7822   0.7822
slow_hot    1.8      1.2002    40.95    0.6868   0.6868
slow_hot    3.3      1.2002    42.66    0.6897   0.6897
fast_hot    1.8      1.2003    53.33    0.6198   0.6198
fast_hot    3.3      1.2003    55.47    0.6228   0.6228
fast_cold   1.8      1.2001    39.15    0.7020   0.7020
fast_cold   3.3      1.2001    41.68    0.7047   0.7047
==========  =======  ========  =======  =======  ====================

The planted fault ``tests/faults/no_startup_injector.patch`` ties MS1's gate to
VSS. ``signoff run signoff/ldo.toml`` applies it as the fault
no_startup_injector, rebuilds the schematic, and ``make dc-start`` then fails
at all ten points, with vbn left at 0.010 to 0.041 V. The other rules are held
by the start-up benches (section Supply rejection and supply transients). The
core starts in every case and VOUT ends in its window, but the peaks and the
pass-gate rule miss at several corners, because nothing in the circuit holds
the pass gate at VIN yet.

Supply rejection and supply transients
--------------------------------------

The regulator holds its output well against its load and poorly against its
input. Six benches measure the supply side on the schematic at all five
corners, each run by ``signoff run signoff/ldo.toml`` as a command bench
(``python -m amatchsizer startup-bench``, ``linestep-bench`` and
``psrr-bench``), which reads its waveforms and prints the figures. Every
figure below comes from the spec check of that run on the committed schematic
(``cells/base/ldo.spice``, unchanged since the stability sizing), unless it names
another run.

==========  ========================================================================
Bench       Stimulus
==========  ========================================================================
startup     VIN from 0 to vdd in 10 us, VOUT read 100 us after the ramp
startslow   VIN from 0 to vdd in 10 ms, VOUT read 100 us after the ramp
startdip    VIN up to vdd, down to 0.5 V for 100 us and back, 10 us edges
startzero   VIN up to vdd with the bias core held at zero current until 60 us
linestep    VIN 1.8 to 3.3 V at 10 us and back at 60 us, 1 us edges
psrr        1 V of AC on VIN from 1 mHz to 10 MHz, and VIN swept 10 mV either side
==========  ========================================================================

The start-up benches begin at VIN = 0, where the operating point is trivial, and
need no supply sweep. The line step starts from a sweep down to 1.8 V at every
corner, whatever the corner's own supply, and the psrr bench from a sweep to
the corner's supply. The start-up benches read M1's current and the pass
device's threshold by instance name, and startzero holds vbn and vcn at VSS
through two switches in the testbench, so these three readings hold on the
schematic netlist and must be revisited on the extracted one.

Supply rejection
~~~~~~~~~~~~~~~~

At 100 kHz the regulator rejects only 11 to 17 dB, and the load does not
matter. Between 1 and 8 MHz the gain from VIN to VOUT rises above one, by up to
1.9 dB at 0.1 mA.

==========  ======================  ==========================  ===================
Corner      PSRR at 100 kHz,        Worst gain VIN to VOUT,     1 mHz against the
            0.1 / 10 mA (dB)        10 Hz to 10 MHz, 0.1 mA     DC slope (dB)
==========  ======================  ==========================  ===================
typical     13.8 / 13.8             +1.60 dB at 5.6 MHz         0.05
slow_cold   12.6 / 12.6             +1.54 dB at 5.6 MHz         0.03
slow_hot    11.2 / 11.2             +1.42 dB at 4.5 MHz         0.41
fast_hot    15.2 / 15.2             +1.73 dB at 5.6 MHz         0.01
fast_cold   16.6 / 16.6             +1.94 dB at 7.9 MHz         0.00
==========  ======================  ==========================  ===================

The stretch row asks for 30 dB and misses at every corner. At 10 mA the worst
gain is lower (+0.76 to +1.08 dB, at 0.6 to 1.1 MHz). The last column is the second
simulation of finding 19 in the design review: AC at 1 mHz, below the loop's
dominant pole, against the slope of a DC sweep over 10 mV either side of the
same VIN. It is held within 1 dB by the project row psrr_low_frequency. VOUT
moves by as little as 70 nV over that sweep at typical (-115 dB), so the sweep
runs at tight tolerances (reltol 1e-7) and writes VOUT as an offset in
microvolts. At ngspice's default tolerances the same comparison read 6.3 dB.

The small-signal model takes VIN as a second input (``amatchsizer/loop.py``,
``supply_network``). Every source, bulk and gate capacitance on VIN injects,
and the bias core is carried as live nodes, so that vbp moves with VIN as on
transistors. The injections are grouped into paths by a rule of the topology:
a diode-connected device with its source on VIN defines a line, and its path
holds that device and every device gated from the line. This gives four paths:

============  ======================================
Path          Devices
============  ======================================
vbp line      MB3, MB4, MB5, M1, M12, M16
nd line       M8, M9
M10           M10
MP            MP
============  ======================================

A path is switched off with every device whose gate voltage it references,
because a quiet bias line alone moves against the sources of the devices it
biases. In an ngspice run of the same linear network at typical, 0.1 mA and
50 pF (``tests/test_supply.py``), quieting MB3 to MB5 alone reads 27.7 dB
against 13.8 dB for the whole circuit, while quieting the whole vbp line moves
it by under 0.1 dB. The
network is linear, so each path's share adds up to the whole, and the path
whose removal lowers the magnitude of VOUT/VIN most, with every other path on, dominates.

``make sizing`` prints PSRR at 1 kHz, 10 kHz, 100 kHz and 1 MHz at all 2340
load points and the dominant path at each (``build/VARIANT/ldo/sizing.md``, section
Supply rejection). M10 dominates at all 2340. At 100 kHz Cm holds n1 to VOUT,
so M10's source sees the whole of VIN against a quiet gate, and its current
reaches the pass gate through nm and M13. With M10's injection off, the model
reads 35.0 to 45.1 dB over the table corners (the pass device's own path);
the other two paths move the figure by 0.1 dB or less. The worst point at
every corner is 1.8 V, 10 mA, 100 pF, and load and CL move the 100 kHz figure
by under 0.1 dB. Cc costs 0.1 dB there at typical (13.8 against 13.9 dB
without it, in the same test file), far less than the plan's linear model
said. The lever for the next design step is therefore the
referencing of n1 against M10's source, which the plan already prefers for the
falling line edge.

Three checks hold the model. ``make proof`` runs the psrr bench at typical,
2.5 V, 0.1 mA and 50 pF, and the model reads 13.81 dB against 13.77 dB on
transistors (limit 3 dB). ``tests/test_supply.py`` holds the pass device's own
path at 100 MHz against a hand calculation (ratio 0.92, limit 1.5), and the
whole network, with no path off, with MP off and with the vbp line off, against
ngspice runs of the same linear network. Below the loop's dominant pole the
model is not to be trusted: at 1 mHz it reads 106 to 118 dB at the fast
corners against 76 to 79 dB on transistors, because the nd-line and M10 paths
cancel almost exactly there, and the result hangs on small errors in each
device's output conductance. It is not used below 1 kHz.

Line step
~~~~~~~~~

A 1.5 V step of VIN in 1 us is faster than the loop, and VOUT follows it by
0.7 to 1.1 V on the rising edge and falls as far on the falling one:

==========  ===================  ===================  ==================  ==================
Corner      Deviation, 50 pF,    Rise / fall at that  Peak of VOUT,       Least VOUT on the
            worst load (mV)      point (mV)           worst (V)           falling edge (V)
==========  ===================  ===================  ==================  ==================
typical     1035                 932 / 1035           2.137               0.138
slow_cold   1163                 1086 / 1163          2.293               -0.012
slow_hot    1068                 980 / 1068           2.188               0.097
fast_hot    808                  715 / 808            1.918               0.373
fast_cold   963                  843 / 963            2.046               0.216
==========  ===================  ===================  ==================  ==================

The worst peak and the least VOUT lie at 0.1 mA and 100 pF at every corner,
and the deviation at 10 and 100 pF spans 800 to 1212 mV. Every point misses the
stretch rows (100 mV), the project row of the peak (1.4 V) and the project row
of the least VOUT on the falling edge (1.0 V), and each is listed. VOUT settles
within 0.01 mV 10 us after each edge. The plan (amatchsizer architecture,
section Fast paths) traces the edge to the charge that Cm and Cc move at VOUT
while n1 and N2 follow VIN, and the dominant path above points the same way.

Start-up and its second-review cases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every start-up case ends inside the start-up row's window, 1.2001 to 1.2003 V
at every corner, both supplies, 0 and 10 mA, and the held core starts within
0.06 us of its release everywhere. The peaks and the pass-gate rule are
another matter:

==========  ==================  ================  ==================  ================  ===============
Corner      10 us ramp: peak,   10 us ramp:       10 ms ramp: peak,   Dip: peak (V),    Held core:
            worst CL (V)        pass margin (mV)  pass margin (mV)    pass margin (mV)  peak (V)
==========  ==================  ================  ==================  ================  ===============
typical     1.384               86                1.238, -515         1.635, -157       2.047
slow_cold   1.419               53                1.295, -497         1.539, 29         2.007
slow_hot    1.427               146               1.240, -371         1.481, 64         2.185
fast_hot    1.365               131               1.217, -260         1.573, -186       2.094
fast_cold   1.355               47                1.227, -550         1.566, -267       1.885
==========  ==================  ================  ==================  ================  ===============

Each figure is the worst over both supplies (and, for the 10 us ramp's peak,
over 10, 50 and 100 pF at zero load); the pass margin is the pass device's
threshold less its largest source-gate voltage while the first stage's tail
carries under half its final current, at zero load, and it must stay above
zero. The peak of the 10 us ramp misses 1.4 V at slow_cold and slow_hot at
3.3 V, at every load capacitance (1.412 to 1.427 V), as finding 20 of the
design review foresaw. The pass margin holds on the 10 us ramp, but on the
10 ms ramp the pass device is driven up to 550 mV past its threshold before the
first stage wakes, and through the dip at four of ten points. On the slow ramp
this does not lift VOUT's peak above 1.295 V. The dip's return and the release of the held
core both send VOUT well above 1.4 V at 3.3 V (up to 1.635 and 2.18 V), and
the held core's peak moves with the time step (2.18 V at 20 and 10 ns, 2.23 V
at 2 ns at slow_hot), so only its sign is certain. All of these are listed.
Nothing in the circuit holds the pass gate at VIN while the first stage is
off, which is the fix the section Start-up asks for, and no design value was
changed here.

``tests/test_supply_benches.py`` runs the startup, linestep and psrr benches
once each and reads every figure a second time with ngspice's own ``meas``
statements on the same run, which catches a swapped edge or window, and holds
the startup bench's final VOUT against the dc bench at the same corner, supply
and load within 1 mV.

Mismatch and noise
------------------

Mismatch
~~~~~~~~

The mc bench (``benches/mc.sch``) sweeps the supply down to the corner's VIN,
as the dc bench does, and prints VOUT in mV once per run. For the
vout_mismatch row, signoff runs it at the typical corner with the kit's
mismatch sections and seeds 1 to 40, at 0 and 10 mA, and judges the sigma of
the samples against 4 mV. The configuration names the built netlists under
``build/VARIANT/netlist``, so a fault whose build rewrites the schematic is what the
samples run, and ``[[rebuilt]]`` holds the committed copies under ``cells``
equal to them (design review finding 17).

``make mc-long`` runs the same bench on 300 seeds at zero load, once on the
clean regulator and once with each input pair unit at a quarter of its width
(same L, same four units per side), and holds each sigma to the sizing's
prediction (its 3 sigma over 3) within 10 %. It loads the kit's libraries in
the order that signoff's samples do, so a seed draws the same values. The
first six seeds were compared one by one with signoff's runs and agree to the
printed digit, and the 40-sample sigma agrees to four digits.

==========  =======  ====  ==========  ================  ==============  =====
Case        Samples  Load  Sigma (mV)  90 % interval     Predicted (mV)  Ratio
==========  =======  ====  ==========  ================  ==============  =====
Clean       40       0     2.363       2.00 to 2.91      2.974           0.794
Clean       40       10    2.364       2.00 to 2.91      2.974           0.795
Quartered   40       0     4.633       3.92 to 5.71      5.480           0.845
Clean       300      0     2.841       2.66 to 3.05      2.974           0.955
Quartered   300      0     5.314       4.98 to 5.70      5.480           0.970
==========  =======  ====  ==========  ================  ==============  =====

The load is in mA. The 40-sample rows come from ``tests/test_mclong.py``,
which holds each within 30 % of the prediction, and the clean ones match the
vout_mismatch row of ``signoff run signoff/ldo.toml`` at both loads (2.363 and
2.364 mV). The 300-sample rows come from ``make mc-long`` on the same commit.
Both 300-sample sigmas lie within 5 % of the prediction, and the prediction
lies inside each 90 % interval. The 40-sample figure reads 21 % low, which is
the draw of these 40 seeds. Load hardly matters, because the error is the first
stage's and the loop gain is large at both loads.

The sizing's quartered figure halves each pair unit's W and L, which keeps the
pair's operating point (section Matching sizer). The fault and ``make
mc-long`` quarter the width alone, which has the same area and so the same
threshold mismatch, but raises the pair's gm/ID, so the other contributors
referred to the input shrink a little. The measured 5.314 mV against the
predicted 5.480 mV is within the 10 %, so we kept the one prediction.

The quarter_pair fault plants that quartered pair in the schematic generator
and rebuilds the schematic and its netlist. The mismatch row then reads
4.633 mV against 4 mV at zero load, so the fault is caught on the schematic.
The test above also builds the patched schematic and holds its netlist equal,
line by line, to ``make mc-long``'s quartered netlist. Once the regulator is
laid out, the fault must rebuild through the layout, because the row then runs
on the extracted netlist.

Noise
~~~~~

The noise bench (``benches/noise.sch``) runs ngspice's noise analysis at VOUT
with VIN as the input source, 10 Hz to 1 MHz at 20 points a decade, into
50 pF, from the supply sweep's node sets. We integrate the written density
ourselves and hold the result to ngspice's own total and to the sum of its
per-source integrals within 2 %. The bench sums the sources because
ngspice-45's total for each instance of the kit's OSDI devices does not add
up from that instance's own sources. PSP reports both flicker and channel
thermal noise, and rppd its body and contact noise.

==========  =================  ================
Corner      0.1 mA (uVrms)     10 mA (uVrms)
==========  =================  ================
typical     99.20              98.20
slow_cold   84.50              83.87
slow_hot    114.96             113.54
fast_hot    117.46             115.97
fast_cold   85.01              84.41
==========  =================  ================

These figures come from ``signoff run signoff/ldo.toml`` on the schematic. The
stretch row's 100 uVrms is missed at both hot corners, at both loads, and the
miss is listed. At the typical corner the input pair carries 28 % of the noise
power, the folding sinks 23 %, the mirror 7 % and the divider 28 %. The five
largest contributors at 0.1 mA are M2 (37.20 uVrms), M3 (37.15), R2 (36.86),
R1 (36.84) and M5 (34.24), and at 10 mA the same five within 1 %. The divider
is as large as the pair, so a lower-noise regulator needs a smaller divider
resistance as well as a larger pair gm.

``python -m amatchsizer noise-estimate`` gives a hand estimate from the input
pair, the folding sinks and the mirror. Each device's drain-current noise
density comes from a one-transistor run of the kit's models at its sized W, L,
unit count, drain current and VDS at the sizing's typical point. The densities
are referred to VOUT as (VOUT/VREF)^2 sum(S_id)/gm1^2 and integrated over the
band. At the typical corner and 0.1 mA it gives 89.4 uVrms, which is 0.90 of
the bench's total and 1.18 of the bench's own figure for the same six devices
(76.0 uVrms). It reads high for those devices because it integrates flat up to
1 MHz, while the loop rolls off near its crossover of 0.4 to 0.5 MHz. It lands
under the total because it leaves out the divider. ``tests/test_noise.py``
holds both ratios within a factor of 1.5.

Fast paths
----------

The variant ``qfg`` adds the quasi-floating-gate detectors of the thesis's
chapter 3 (Capacitor-less LDO Design Techniques for Portable Applications in
Nanometer CMOS, chapter 3, section Transient response) to the chapter 4
circuit, as the option that the specification names. It is sized and built
beside ``base`` from the same design file, and ``base`` stays the released
variant, because ``qfg`` misses start-up rows that ``base`` meets (below).

Circuit
~~~~~~~

One gate ``qg`` carries the whole fast path. CQ couples it to VOUT, and a
pseudo-resistor holds it at the voltage of a replica that carries a copy of
IB, so that it sits just below threshold at every corner.

========  =======================================  =============================================
Devices   Connection                               Function
========  =======================================  =============================================
MFB, MFR  PMOS copy of MB4 into an NMOS diode      replica at 0.05 IB, gm/ID 24.5 at tt, 27 C,
                                                   node vqn
MFP       PMOS from vqn to qg, gate at VSS         pseudo-resistor, 0.3/50 um
CQ        MIM from qg to VOUT                      1 pF coupling
MFD       NMOS on qg, three replica units          overshoot detector, drain xo
MFL       PMOS copy of MB4 into xo                 bleed of twice the detector's rest current
MFM, MFU  PMOS mirror from xo, 30 output units     the detector's excess over the bleed, into N2
MFS       NMOS on qg, ten replica units            sink at VOUT
MFE, MFQ  NMOS on qg, two units, against a PMOS    undershoot detector against a reference of
          copy of MB4                              one replica current, node xu
MFN, MFW  NMOS mirror from xu, 20 output units     the reference's excess over the detector,
                                                   out of N2
MFI, MFJ  inverter of ns                           nsb high once the bias core runs
MFH, MFK  PMOS pull-up on nsb, NMOS on vbn into    nh at VIN while ns holds the core, falling
          CH (0.33 pF)                             about 30 us after it starts
MFG       NMOS from qg to vqn, gate nh             start-up hold (design review, finding 22)
========  =======================================  =============================================

At rest the detector carries less than the bleed, so xo sits near VIN and
the pull-up is off. The undershoot detector carries twice its reference, so
xu sits near VSS and the pull-down is off. Both paths add no transconductance
to either probe's loop at rest, and they fire only when VOUT moves far
enough for the gate to cross its dead zone. The pseudo-resistor is one PMOS
with its gate at VSS: two PMOS in anti-series, the plan's first choice, left
the gate without a DC path that ngspice could solve at the cold corners, and
the operating point failed.

At rest the pseudo-resistor conducts 0.76 nS at slow_cold and 3.41 nS at
fast_hot (``studies/fast_paths/pseudo_resistor.py``, an operating point at zero
load and 3.3 V), so its high-pass corner with the 1.27 pF on qg lies at 95 to
427 Hz, far below the 25 kHz that a 40 us hold between load edges needs, and
qg sits within 8.2 uV of vqn. The same conductance lets a displaced gate come
back only over 0.4 to 1.7 ms (1.27 pF over 3.41 and 0.76 nS).

Sizing
~~~~~~

``make sizing VARIANT=qfg`` takes the replica's width from the tables at its
gm/ID, copies IB into the replica, the bleed and the undershoot reference
through PMOS of 10 um length (a copy of 0.05 IB at MB4's 2 um would be 0.48 um
wide, and the direct device check read it 20.7 % off the tables), and reads
every rest current from the tables at the replica's VGS and each device's own
drain voltage. The detector's drain sits near VIN, so drain-induced barrier
lowering lifts it to 3.5 replica currents and the dead zone's ratio to its
bleed falls from 2 to 1.66 at 3.3 V. The variant searches its own
neighbourhood of the stability sizing: M10 at one IB instead of 1.5, which
takes half an IB out of M12's copy as well, so that the fast path pays for
its own current (design review, finding 23). The overshoot estimate of that
choice is 198.1 mV, listed, because the estimate does not carry the fast
path.

==========  =======  ==========  ===========  ==========  ====================
Corner      VIN (V)  Fast path   Regulator    Total       ``base`` (uA)
                     (uA)        (uA)         (uA)
==========  =======  ==========  ===========  ==========  ====================
typical     3.3      1.44        54.53        56.0        57.9
slow_cold   3.3      1.11        43.66        44.8        46.3
slow_hot    3.3      1.61        57.03        58.6        60.6
fast_hot    3.3      2.05        73.92        76.0        78.6
fast_cold   3.3      1.41        56.43        57.8        59.8
==========  =======  ==========  ===========  ==========  ====================

The sink takes 1.35 uA of the fast path's 2.05 uA at fast_hot. The trigger
is the VOUT step at which the pull-up's output reaches 1 uA, from the
subthreshold law: the detector's current grows as exp(gm/ID dVg), the bleed
takes its share first, and the mirror multiplies the rest. ``make sizing``
holds it between 15 mV (three sigma of the detector against its replica is
about 8 mV at the gate) and 60 mV. ``tests/test_fastpath.py`` runs the fast
path alone in ngspice, its gate swept above its rest for the pull-up's output
and an AC run for the share of a VOUT step that reaches the gate:

==========  =======  ===============  ===============  ==========
Corner      VIN (V)  Gate share,      Trigger, hand    Trigger,
                     hand / direct    (mV)             direct (mV)
==========  =======  ===============  ===============  ==========
slow_cold   3.3      0.826 / 0.819    20.5             22.9
fast_hot    3.3      0.788 / 0.779    41.0             42.5
==========  =======  ===============  ===============  ==========

The hand calculation reads 10 and 4 % low, inside the test's 20 %. The
direct device check of the sizing covers the fast-path devices that carry
their current in saturation at rest (MFB, MFR, MFD, MFS, MFQ); the others sit
in triode or off at rest, where the tables have no point.

Study on transistors
~~~~~~~~~~~~~~~~~~~~

``studies/fast_paths`` puts each attempt through the loop bench at both
probes, the load step at 10, 50 and 100 pF with the ringing after each edge,
both line-step edges, start-up with the gate starting at zero and at its
bias, the VIN dip at 120 C and the dc bench, at the five corners and the
crossings ss_bcs_hot, ff_wcs_hot, ss_bcs_cold and ff_wcs_cold, 322 points an
attempt. Each attempt's table and figures are in its own folder there, with
the command that made it. Worst values over every corner and crossing:

================================  =======  =========  =========  =========  ============  =======
Figure                            base     attempt 1  attempt 2  attempt 3  no dead zone  no hold
================================  =======  =========  =========  =========  ============  =======
VOUT-VSENSE margin (deg)          61.8     62.1       61.9       61.9       -179.5        62.1
N2-PG margin (deg)                46.2     48.7       48.4       48.4       -17.4         48.7
Load-step undershoot (mV)         82.4     85.6       85.6       85.7       89.5          85.6
Load-step overshoot (mV)          164.0    134.9      134.5      134.8      84.3          134.9
Line-step peak (V)                2.308    1.727      1.776      1.784      1.715         1.657
Line-step least VOUT (V)          -0.026   -0.041     -0.043     -0.060     -0.002        -0.041
Ringing, rising line edge (mV)    0.1      180.3      329.8      651.5      153.5         198.9
Settling, falling line edge (mV)  0.0      163.1      319.1      330.8      11.7          0.0
Start-up peak (V)                 1.427    1.684      1.798      1.799      1.762         1.601
Start-up end, gate at bias (V)    not run  1.068      0.894      0.901      0.536         0.176
Dip end at 10 mA, 120 C (V)       1.200    -0.276     -0.320     -0.314     -0.358        -0.455
Quiescent current (uA)            80.1     77.2       77.3       77.3       64.3          77.2
================================  =======  =========  =========  =========  ============  =======

What each taught:

- Attempt 1 cuts the 10 pF overshoot at slow_hot, 1.8 V, from 164.0 to
  116.0 mV and at ff_wcs_hot from 162.1 to 114.9 mV, gives back 2.9 uA at
  ss_bcs_hot and holds both probes above 48 degrees. At fast_hot and
  ss_bcs_hot the same overshoot rises from 105.7 and 105.8 mV to 131.3 and
  134.9 mV, because the variant's M12 carries half an IB less and the
  detector's subthreshold slope is at its flattest there, so the trigger is
  41 mV at fast_hot against 20.5 mV at slow_cold.
- Attempts 2 and 3 buy less than 1 mV at the hot corners for a third more
  detector and pull-up, and ring more after the rising line edge (330 and
  652 mV peak to peak at slow_cold, against 180 mV in attempt 1), with the
  falling line edge still settling 319 and 331 mV away 10 us after it at
  ff_wcs_hot. At -40 C a subthreshold detector's current grows about 40 times
  for 100 mV, and the stronger path turns regenerative through N2 and Cc once
  the pass device is cut off (design review, finding 26).
- Without the dead zone (no_dead_zone), the overshoot falls to 84.3 mV, but
  both probes read negative margins at zero load at every corner and crossing
  (down to -179.5 degrees at VOUT-VSENSE and -17.4 degrees at N2-PG): the
  detector's rest transconductance, mirrored into N2, closes a second loop
  around the pass device. The bleed is what lets the path sit beside the
  loop.
- Without the start-up hold, a start with the gate at its bias never
  reaches regulation: VOUT peaks at 0.50 to 0.91 V and ends at 0.18 to
  0.24 V at every corner and crossing, the case of the review's finding 22.
  With the hold it ends at 1.200 V at every corner and crossing but the hot
  ones at 1.8 V (1.068 to 1.234 V).
- The hold releases on a timer, so it cannot follow VOUT. When VOUT is held
  below zero (the 10 mA load while VIN dips, or a start at 10 mA) or starts
  with the gate at its bias, the gate comes back above its bias, the sink and
  the pull-up hold VOUT down, and the start-up row fails at the hot corners at
  1.8 V. Three prototypes of other holds, each at four corners on the start-up
  benches, did not mend it. A second switch that holds the gate while VOUT
  lies below an NMOS threshold (hold_vout) stops VOUT at that threshold, 0.64
  V at ff_wcs_hot after the dip at 10 mA. One that holds the gate while M10
  runs at twice its rest current (hold_n1) brings every start and dip to
  1.200 V, but the loop drives M10 that hard at 10 mA as well, so the gate is
  held through the falling load edge (136.3 mV at slow_hot, 3.3 V, 100 pF) and
  through the dip's return (2.41 V peak at ff_wcs_hot). Limiting the replica,
  the detector and the sink by NMOS on vbn (limits) brings the starts and the
  dip to 1.200 V and the start-up peak to 1.511 V, and lets the overshoot grow
  to 213.3 mV at slow_hot, 1.8 V, 10 pF.

Every aim of the option is written down with its best figure over the three
attempts:

==============================================  ==============  ==========================  ======
Aim                                             Limit           Best over attempts 1 to 3   Met
==============================================  ==============  ==========================  ======
Load-step over- and undershoot, 10 to 100 pF    100 mV          134.5 mV (attempt 2,        no
                                                                ss_bcs_hot 1.8 V 10 pF)
Line step, least VOUT                           1.0 V           -0.041 V (attempt 1)        no
Line step, peak                                 1.4 V           1.727 V (attempt 1)         no
Start-up peak                                   1.4 V           1.684 V (attempt 1)         no
Start-up row, gate started at its bias          1.176 V         1.068 V (attempt 1)         no
Quiescent current                               80 uA           77.2 uA (attempt 1,         yes
                                                                ss_bcs_hot 3.3 V)
Phase margin at both probes                     45 deg          62.1 / 48.7 deg (attempt    yes
                                                                1)
Ringing after each edge, cold corners           settling row    180 mV (attempt 1, rising   no
                                                                line edge, slow_cold)
==============================================  ==============  ==========================  ======

The misses have one root. The quasi-floating gate remembers where VOUT stood
when it was last held, and any event that moves VOUT by more than the fast
path can answer (a line step of 1.5 V in 1 us, the VIN dip, a start under
load) leaves it displaced for milliseconds at the cold corners, behind a
pseudo-resistor that must stay slow for the 25 kHz corner at 120 C. The line
step itself is set by n1 and N2 following VIN through Cm and Cc, which a
detector on VOUT only answers after the fact. The chapter 4 circuit therefore
stays released, and ``signoff/pending`` holds the rows that ``qfg`` misses
under ``ldo-qfg``.

Sign-off of both variants
~~~~~~~~~~~~~~~~~~~~~~~~~

CI signs off ``base`` whole (``signoff run signoff/ldo.toml -D variant=base``)
and builds ``qfg`` through its sizing and schematic with the tests marked
``variant`` or ``fast_path``. ``make signoff VARIANT=qfg`` runs ``qfg`` whole
outside CI: on the tree of this section it took 8.5 minutes on eight cores
and ended ``SIGNOFF OPEN ldo-qfg (not signed off): 5 passed; open: spec,
faults``. The base column comes from ``make signoff VARIANT=base`` on the same
tree, the run that ``.ci/run`` repeats on a clean clone, and the qfg column
from that qfg run. Each figure is the row's worst value on the
schematic over the row's points at the five corners.

============================  ================  =======  ======
Row, worst on the schematic   Limit             base     qfg
============================  ================  =======  ======
iq (uA)                       max 80            78.4     75.6
phase_margin (deg)            min 45            61.8     62.1
phase_margin_pass_gate (deg)  min 45            46.3     48.7
load_step_undershoot (mV)     max 150           77.8     80.4
load_step_overshoot (mV)      max 150           149.3    120.5
load_step_undershoot_cl (mV)  max 150           82.4     85.6
load_step_overshoot_cl (mV)   max 150           164.0    131.3
startup (V)                   1.176 to 1.224    1.200    0.080
startup_peak (V)              max 1.4           1.427    1.671
startup_pass_off (mV)         min 0             47.4     -30.7
startup_dip_end (V)           1.176 to 1.224    1.200    -0.260
startup_dip_peak (V)          max 1.4           1.635    1.645
startup_zero_peak (V)         max 1.4           2.185    2.165
line_step_peak (V)            max 1.4           2.293    1.727
line_step_min (V)             min 1.0           -0.012   -0.033
vout_mismatch (mV)            sigma max 4       2.4      2.4
noise (uVrms)                 stretch, max 100  117.5    109.6
fast_path_rest_excess (nA)    max 100           not run  0.0023
============================  ================  =======  ======


``qfg`` meets every row that ``base`` meets except four start-up rows: the
start under 10 mA at fast_hot 1.8 V (0.080 V), the pass-off margin at
fast_cold 3.3 V (-30.7 mV), the end of the VIN dip at 10 mA at fast_hot
(-0.260 V), and the 10 ms ramp, whose transient stops at slow_cold 1.8 V with
ngspice's timestep too small. Its psrr bench finds no operating point at 7 of
10 points, so the psrr_low_frequency row and the stretch row are not measured,
and the clean commands of the no_startup_injector and drop_cgg faults fail for
the same reason (dc-start and the proof's psrr run), so those faults cannot be
judged on ``qfg``. It lowers the 50 pF overshoot from 149.3 to 120.5 mV, the 10
pF overshoot from 164.0 to 131.3 mV and the quiescent current from 78.4 to
75.6 uA, and raises the N2-PG margin from 46.3 to 48.7 degrees. The mcfast
bench reads at most 2.3 pA of mirrored excess at rest over 40 mismatch samples
at 1.8 and 3.3 V, 0 and 10 mA, so the dead zone holds in every sample. Every
row that ``qfg`` misses is on ``signoff/pending`` under ``ldo-qfg``.

Matching sizer
--------------

The offset of the regulator is set by the first stage's matched devices and the
divider, so ``make sizing`` sizes them together rather than sizing the pair for
gm and checking the offset afterwards. It writes ``build/VARIANT/ldo/sizing.json``,
which the layout and netlist steps draw from, and the report
``build/VARIANT/ldo/sizing.md``.

The output error is

.. math::

   \sigma_{VOUT}^2 = \left(\frac{V_{OUT}}{V_{REF}}\right)^2 \sum_i
   \frac{(g_{m,i}\,\sigma_{V_{th},i})^2 + (I_{D,i}\,\sigma_{\beta,i})^2}{g_{m1}^2}
   + 2\,(V_{OUT} - V_{REF})^2\,\sigma_R^2 + \sigma_{2}^2

summed over M2, M3, M4, M5, M8 and M9. Every gm comes from the device tables
at the device's current and at tt, 27 C, the corner of the mismatch row. The
MOS terms follow the kit's mismatch law, read at run time from its hv MOS
mismatch library: each instance draws its threshold with a sigma of
A/sqrt(W L m) (7 mV um for the NMOS, 4.5 mV um for the PMOS), a mobility factor
with 0.5 and 0.4 % um, and its drawn W and L with 3 nm each. The W and L draws
are per instance, so they average over a device's units but not over its area,
and at L = 0.8 um the L draw is most of the pair's current-factor term. The
divider term comes from the kit's rppd model by Monte Carlo, as the table
``designs/resistor_mismatch.toml`` and its generator give it. The second stage
is not sized yet and holds a reserve of 2 % of the budget.

The search takes every unit count (2 to 8), unit width (2.5 to 10 um) and
length on the design file's lists for each of the three device pairs, and each
divider width. It keeps the candidates whose headroom holds at 1.8 V at every
corner and temperature of the tables, with 50 mV above each saturation voltage:
the tail under the pair's source, the pair above the folding node (held at
0.5 V), the sinks under it, and the cascode between the folding node and n1,
which sits a mirror VSG below VIN. It then picks the least total drawn area
for which all three offset rules hold:

- 3 sigma at VOUT is at most 9 mV, which leaves a 40-sample estimate room
  under the row's 12 mV,
- the pair carries at least 80 % of the variance,
- with the pair area quartered, 3 sigma is at least 16 mV (design review
  finding 3). Quartering halves each pair unit's W and L, which keeps W/L and
  the pair's operating point, and the quartered pair must still be drawable.

The sizes from ``make sizing`` on the tables of ``make tables``:

======  ============  ======  =======  =========  =======  ======  ==============
Device  Role          W (um)  L (um)   Units      ID (uA)  gm/ID   Headroom (mV)
======  ============  ======  =======  =========  =======  ======  ==============
M2, M3  input pair    29      0.8      4          2        18.9    250 (ss, -40 C)
M4, M5  folding sink  38      10       4          4        10.4    243 (ss, 120 C)
M8, M9  mirror load   12      10       2          2        5.4     19 (ss, -40 C)
M1      tail          19.2    2        1          4        10.0
M6, M7  cascode       4.73    2        1          2        12.0
======  ============  ======  =======  =========  =======  ======  ==============

The tail and the cascodes are sized from a gm/ID target alone, because their
mismatch does not reach the output to first order. The cascodes use L = 2 um
rather than 1 um, because at 1 um they came out 2.04 um wide, and a direct run
of a device that narrow carries 13.6 % more current than the tables' per-width
figure (section DC sizing, Sized devices against direct runs). The divider arms are rppd,
1.5 um wide and 697.6 um long for 120 kOhm each.

=================  ================  ======  ====================  ======
Contributor        Clean sigma (mV)  Share   Quartered sigma (mV)  Share
=================  ================  ======  ====================  ======
Input pair         2.66              80.0 %  5.32                  94.2 %
Folding sinks      1.13              14.4 %  1.11                  4.1 %
Mirror load        0.34              1.3 %   0.34                  0.4 %
Divider            0.45              2.3 %   0.45                  0.7 %
Second stage       0.42              2.0 %   0.42                  0.6 %
3 sigma at VOUT    8.92                      16.44
=================  ================  ======  ====================  ======

The drawn area of the six devices and the two arms is 3139 um2. Three things in
this result differ from the plan's budget:

- The sinks take 14.4 % and the mirror 1.3 %, against the plan's 12 % for both.
  In strong inversion a sink's current error gm sigma(Vth) depends on L and not
  on W, and in moderate inversion it falls only slowly with W, so the sinks end
  at the tables' longest L, 10 um, and the search then trades their share
  against the divider's.
- The divider arms are 1047 um2 each, not the plan's 460 um2. The rppd model
  adds a width term to its area term, so at a fixed resistance a narrow arm
  matches worse than an area law says, and 1.5 um is the cheapest width.
- The least headroom is the cascode's under n1 at ss, -40 C (19 mV over the
  50 mV margin), because the mirror's low gm/ID gives it a VSG near 1.08 V
  there (the headroom bench below reads 1.089 V).

Second simulation
~~~~~~~~~~~~~~~~~

An ngspice Monte Carlo of the first stage alone checks the prediction. Each
sample is one copy of the stage (pair, sinks, cascodes, mirror load, each unit
an instance of the kit's mismatch models) in one deck, with an ideal tail
current, the sinks' gate from a mismatch-free copy of one sink, and the
cascode gate from an ideal source. A unity buffer holds each copy's output n1
at its mirror's diode voltage, and the buffer's current over the stage's
transconductance (from a 1 mV input step) is the input error. The samples run
in decks of 40 copies, deck k with seed 1 + k, because one deck of 300 copies
needs gmin stepping and runs far longer. The prediction is the input-referred
sigma of the same six devices.

==============  =======  ==========  ==============  =====
Case            Samples  Sigma (mV)  Predicted (mV)  Ratio
==============  =======  ==========  ==============  =====
Clean           300      1.434       1.455           0.986
Quartered pair  300      2.755       2.723           1.012
==============  =======  ==========  ==============  =====

Both rows come from ``make mc-stage1``. The tests run the same bench with 40 samples of each case and require the
ratio within 0.7 to 1.3, which a factor of 2 or of sqrt(2) cannot pass. With
seed 1 they read 1.548 mV clean (ratio 1.064) and 3.007 mV quartered (1.104). A
planted bug that counts one device of each pair instead of two is caught by it.
The same bench at ss, -40 C and 1.8 V without mismatch gives the pair's VSG that
the headroom check takes from the tables within 20 mV.

DC sizing
---------

``make sizing`` sizes the rest of the regulator around the matched first
stage, from the device tables, and adds it to ``build/VARIANT/ldo/sizing.json`` and
``build/VARIANT/ldo/sizing.md``. Every branch current is set by a copy of IB, so
the sizing first solves the constant-gm core, VGS(MB1) - VGS(MB2) = IB RB, from
the tables at each corner and temperature with that corner's rppd. The rppd
value comes from the kit's model file (sheet resistance of the section, width
offset, end resistance and temperature coefficients), and the tests hold it to
an ngspice run of the kit's rppd within 0.2 %. RB is 39.95 kOhm (1 x 155.2 um),
which gives IB = 2.0 uA at tt, 27 C.

Devices with a gm/ID target take their width from the tables at tt, 27 C (M10
at 15, M11 and M13 at 5, M14 at 22, M20 at 20). The bias and the first stage
carry whole multiples of IB; the second stage and the feed-forward branch carry
what each mirror copies at its own VDS (section Stability sizing). Node voltages then follow
device by device (the bias lines, the folding node from vcn, n1 from M10's
source-gate voltage, nm, nt from M14 with its body effect, nf, and the pass
gate from the pass device at its load), and each device's saturation margin is
its VDS less its table Vdsat at that point. The sizing evaluates every table
corner and temperature (15 points) at 1.8 and 3.3 V and at 0 and 10 mA, and
every corner of the limits file with its own resistor and capacitor sections at
1.8, 2.5 and 3.3 V. The pass device carries ID = Iload + Idiv + If at each
load, where If is M21's current.

Sizes and least margins, from ``make sizing`` (ID and gm/ID at tt, 27 C and
2.5 V):

======  ======  ======  =====  =======  =====  ===========  ====================
Device  W (um)  L (um)  Units  ID (uA)  gm/ID  Margin (mV)  Least at
======  ======  ======  =====  =======  =====  ===========  ====================
MB1     19      10      2      2.01     10.4   401          ff 120 C 1.8 V 0 mA
MB2     76      10      8      2.01     16.5   741          ss -40 C 1.8 V 0 mA
MB3     9.6     2       1      2.01     10.0   893          ss -40 C 1.8 V 0 mA
MB4     9.6     2       1      2.01     10.0   486          ff 120 C 1.8 V 0 mA
MS1     1       1       1                      switch
MS2     0.3     10      1                      switch
MS3     0.3     10      1                      switch
MS4     0.3     10      1                      switch
MS5     4       1       1                      switch
MB5     9.6     2       1      2.01     10.0   313          sf 120 C 1.8 V 0 mA
MB6     1.29    10      1      2.01     3.6    655          ff 120 C 1.8 V 0 mA
M1      19.2    2       1      4.03     10.0   321          ss -40 C 1.8 V 0 mA
M2      29      0.8     4      2.01     18.9   460          ff 120 C 3.3 V 0 mA
M3      29      0.8     4      2.01     18.9   460          ff 120 C 3.3 V 0 mA
M4      38      10      4      4.03     10.4   148          ss -40 C 1.8 V 0 mA
M5      38      10      4      4.03     10.4   148          ss -40 C 1.8 V 0 mA
M6      4.73    2       1      2.01     12.0   132          fs 120 C 1.8 V 0 mA
M7      4.73    2       1      2.01     12.0   520          ss 120 C 1.8 V 0 mA
M8      12      10      2      2.01     5.4    630          ff 120 C 1.8 V 0 mA
M9      12      10      2      2.01     5.4    221          ff 120 C 3.3 V 0 mA
M10     46.64   2       1      2.98     15.0   594          sf 120 C 1.8 V 0 mA
M11     1.63    4       1      2.98     5.0    571          ff 120 C 2.5 V 0 mA
M12     38.4    2       1      8.03     10.0   116          ff 120 C 3.3 V 0 mA
M13     3.26    4       1      6.04     5.0    297          ss 120 C 1.8 V 10 mA
M14     14.62   1       1      2        22.2   189          ss 120 C 1.8 V 10 mA
M15     19      10      2      2        10.4   99           ss -40 C 1.8 V 0 mA
M16     9.6     2       1      2.02     10.0   960          ss -40 C 1.8 V 0 mA
M17     0.54    4       1      0.98     5.0    100          ff 120 C 1.8 V 0 mA
M20     5.56    1       1      1.04     19.8   365          ff 120 C 1.8 V 0 mA
M21     111.2   1       20     22.8     19.5   1045         ff 120 C 3.3 V 0 mA
MP      1300    0.45    16     27.8     24.2   221          ss 120 C 1.8 V 10 mA
======  ======  ======  =====  =======  =====  ===========  ====================

RB, R1 and R2 are rppd (1 x 155.2 um, and 1.5 x 697.6 um for each divider arm).
Cm is three cmim squares of 36.8 um, Ct two of 29.72 um and Cc three of
36.46 um, 9817 um2 of MIM in all. M15 is the tightest device (99 mV at ss,
-40 C, 1.8 V), then M17 (100 mV at ff, 120 C, 1.8 V) and M12 (116 mV at ff,
120 C, 3.3 V, where the zero-load pass gate is highest). M14 keeps 189 mV at
ss, 120 C, 1.8 V and 10 mA, where the pass gate is lowest.

Three budgets are held, each at its worst corner. ``make sizing`` fails when
one is missed and the design file does not list the miss.

==============================================  ===========  ======  ===================
Budget                                          Figure       Limit   Worst at
==============================================  ===========  ======  ===================
Quiescent current at zero load                  78.6 uA      80 uA   fast_hot, 3.3 V
10 mA pass gate above the second stage's floor  166 mV       150 mV  ss, 120 C, 1.8 V
MIM area of Cm, Ct and Cc                       9817 um2     12000   all
==============================================  ===========  ======  ===================

The quiescent current is printed branch by branch, with M20 (about 0.5 IB,
taken from M16's branch) and M21 (about 10 IB, through the pass device) apart. The floor is
V(nt) + Vdsat(M14), with V(nt) from the operating point at 10 mA (and at least
Vdsat(M15)), and M14's current raised by what the gate line needs at the end of
a 1 us load edge: (Cgg of the pass device at 10 mA + Cc) times the gate swing
from 0.1 to 10 mA, over 1 us. M14's Vdsat is looked up at VSB = V(nt). The pass
device is the least width on the design's list (500 to 2000 um) that keeps
150 mV above that floor at every table corner at 1.8 V, and 1300 um is the first
that does with Cc at 6 pF.

An earlier sizing took the floor as Vdsat(M15) + Vdsat(M14), as if nt sat at
M15's saturation voltage. nt sits where M11's diode and M14's VGS put it, about
0.36 V at ss, 120 C, so that rule read 158 mV at 800 um where M14 in fact kept
22 mV (10 mV in ngspice: VDS 0.158 V against Vdsat 0.148 V). With V(nt) in the
floor, 800 um reads 14 mV, 1000 um 97 mV and 1200 um 156 mV.

The dc bench holds these predictions at the typical corner. IB is v(nr) over
RB's value at that corner, from an operating point of the committed netlist,
the quiescent current is the bench's iq_ua (``signoff sim signoff/ldo.toml dc
--schematic --corner typical --at vdd=2.5``), and the gate is the bench's
gate_10ma_v. ``tests/test_regulator.py`` holds each within 3 %.

===========================  ==========  ========  =======
Figure at tt, 27 C, 2.5 V    Predicted   ngspice   Error
===========================  ==========  ========  =======
VOUT                         1.2 V       1.2001 V
IB                           2.015 uA    2.008 uA  +0.3 %
Quiescent current            56.17 uA    55.25 uA  +1.7 %
Pass gate at 10 mA           1.438 V     1.431 V   +0.5 %
===========================  ==========  ========  =======

Before the tables were mended, the sizing read IB 9 % low (2.02 against
2.23 uA) and the quiescent current with it. The cause was MB2, which sits at
about 75 mV of VSB, between the old table's VSB values of 0 and 0.6 V. The old
lookup mixed those two curves at equal VGS, and at the off-grid check point
n_core_tt (the same device, L = 10 um, VSB 75 mV, gm/ID 16) it read ID/W 11 %
low (Device tables, section Second simulations). At gm/ID 16 that is about
6.5 mV of VGS, and the core's VGS difference is only the 75 mV across RB, so IB
came out about 9 % low.

The dc bench also prints the pass gate at 10 mA (gate_10ma_v). At 1.8 V it
reads 0.626 V at slow_cold and 0.685 V at slow_hot, against 0.632 and 0.691 V
in the sizing, so the floor margins that the sizing reports stand within 7 mV on
the schematic.

At slow_hot, 1.8 V and 10 mA, an operating point of the same netlist gives
IB = 2.158 uA against 2.177 uA predicted, M10 at gm/ID = 11.52 against 11.51,
and M14 at VDS = 0.331 V and Vdsat = 0.147 V against 0.336 and 0.147 V, so
M14's margin is 183 mV in ngspice and 189 mV in the sizing
(``tests/test_regulator.py``).

The second stage's currents come from each mirror at its own VDS. At the
typical corner, 2.5 V and zero load, an operating point of the committed netlist
gives M21 22.79 uA against 22.77 uA in the sizing, M20 1.045 against 1.044 uA,
M12 7.98 against 8.03 uA, and M10 2.88 against 2.98 uA. With the currents taken
as whole multiples of IB the sizing read M21 at 20.1 uA and the quiescent
current 5 % low, because M20's diode sits at about 0.6 V and its twenty copies
at VOUT.

Lookups at the edge of the tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables end at VDS = 0.1 V, and a lookup outside L, VDS or VSB fails. The
sizing asks for a clamp only where it evaluates each device's row: a device
pushed far out of saturation can leave the VDS axis, and its margin is then
negative whatever Vdsat is. Each such lookup is kept with its device, corner,
supply and load, and ``build/VARIANT/ldo/sizing.md`` lists those of the chosen design.
The present design has none. The pass-width search meets them in the widths it
rejects: at 500 um the gate at ss, 120 C, 1.8 V and 10 mA falls to within a few
millivolts of nt, and M14's VDS leaves the axis.

Sized devices against direct runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables' reference device is 10 um wide in two 5 um fingers, and the sized
devices range from 0.55 um single fingers (M17) to 31 um single fingers (M10)
and 15 um fingers (the pass device). ``make sizing`` therefore runs every MOS
device that has an operating point once more, directly in ngspice at one unit's
W, L and fingers, at its VGS, VDS and VSB from the sizing at tt, 27 C, 2.5 V and
zero load, and the pass device again at 10 mA. It prints the table's ID/W,
gm/ID and Cgg/W beside the direct ones (``build/VARIANT/ldo/devices.md``) and fails when
ID/W or gm/ID differs by more than 10 %, unless the design file lists the miss
with its figure under ``[[listed_device_miss]]``. The start-up switches have no
operating point in the sizing and are not run.

All 27 hold. The largest errors are the narrow diodes and M14: MB6 (1.29 um,
L = 10 um) reads ID/W 9.0 % high, M14 (14.6 um single finger) 4.9 %, M11
(1.63 um, L = 4 um) 4.0 % and M13 (3.26 um) 1.4 %. gm/ID is within 1.2 %
everywhere, and Cgg/W, which is printed only, within 8.2 % (M17). The wide
fingers of M10 (46.6 um) and the pass device (81.25 um segments in 16.25 um
fingers) read within 0.8 and 3.7 %. The cascodes M6 and M7 missed at L = 1 um
(2.04 um wide, ID/W 13.6 % high in the direct run) and now use L = 2 um, where
they are 4.73 um wide and read within 0.3 %.

DC rows on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The dc bench (``benches/dc.sch``) feeds the block from {vdd}, ties VSENSE to
VOUT and N2 to PG, and prints vout at the load of the row, iq_ua at zero load,
loadreg_mv_per_ma from a 0 to 10 mA sweep and gate_10ma_v, which no row
judges. The rows run on the committed
netlist until the layout exists, so each is met on the schematic and still on
the pending list. Figures from ``signoff sim signoff/ldo.toml dc --schematic
--corner NAME --at vdd=1.8,3.3``:

==========  ================  ======================  ===============================
Corner      VOUT (V)          IQ at 1.8 / 3.3 V (uA)  Load regulation (mV/mA)
==========  ================  ======================  ===============================
typical     1.2001            54.06 / 56.65           0.00005 / 0.00005
slow_cold   1.2001            41.50 / 44.08           0.00003 / 0.00002
slow_hot    1.2002            57.78 / 59.98           0.00011 / 0.00010
fast_hot    1.2003            75.59 / 78.37           0.00016 / 0.00017
fast_cold   1.2001            54.49 / 57.65           0.00004 / 0.00003
==========  ================  ======================  ===============================

VOUT is the same at 0, 0.1 and 10 mA to the printed digit. The worst figures
are 1.2003 V, 78.37 uA (fast_hot, 3.3 V, against 80 uA) and 0.00017 mV/mA
(against 0.5 mV/mA). The quiescent current is now within 2 % of its row: the
stability sizing spends it on M12's pull-up and on M21 (section Stability
sizing). The loop's DC gain leaves only a few microvolts between no
load and 10 mA, which is why the bench lists loadreg_mv_per_ma in as_printed.

ngspice does not find this circuit's operating point from its own guess at
1.8 V at some corners: Newton, gmin stepping and source stepping fail, and it
then falls back on a 10 us pseudo-transient, whose end state it reports as the
operating point although the slow nodes have not settled. On an earlier sizing
(M11, M13 and M17 at L = 2 um), that state read 27.6 uA at typical and 1.8 V
where the operating point reached by a DC sweep draws 42.9 uA. The
bench therefore turns the pseudo-transient off, so a failure is an error, and
reaches each supply by a DC sweep down from 3.3 V, where the operating point
converges at every corner.

Input pair layout
-----------------

``ldo_pair`` holds M2 and M3 as four sg13_hv_pmos units each (W = 7.25 um,
L = 0.8 um, 23.2 um2 of gate per device, as the matching sizer chose), drawn by the kit's Magic generator and
placed in two rows, ABBA over BAAB, so both devices share one centroid. The
upper row is turned upside down, so the gates of both rows face one channel
that carries their gate lines. Each row ends in a dummy unit whose gate, source
and drain are tied on Metal1 to the source node, which keeps it off and lets
LVS drop it. The pair has its own n-well, tied to the source node by an hv ntap
ring, so the pair has no body effect.

======  ===============================================
Port    Net
======  ===============================================
s       common source, n-well and dummies
da, db  drains of M2 and M3
ga, gb  gates of M2 and M3
======  ===============================================

Metal2 runs across the rows, with the source line between the two drain lines
of each row, and one Metal3 column per net carries its port label. The
netlist extracted by ``signoff run signoff/ldo.toml`` gives 6.2 fF of wiring
capacitance from da to s and 4.9 fF from db to s. The coupling from each drain
to the other device's gate is not balanced (0.19 fF from da to gb, 1.6 fF from
db to ga), which
matters for the loop's balance at high frequency and not for the offset.

Folding sinks and mirror load
-----------------------------

``ldo_fold`` holds the folding sinks M4 and M5 as four sg13_hv_nmos units each
(W = 9.5 um, L = 10 um) in one interdigitated row, ABABBABA. ``ldo_mirror``
holds the mirror load M8 and M9 as two sg13_hv_pmos units each (W = 6.5 um,
L = 10 um) in one row, ABBA. The matching sizer sets both. Both cells come from the pair's generator and have the pair's five ports,
with ``s`` on the sources, which is VSS for the sinks and VIN for the mirror.
The parent ties ``ga`` to ``gb`` where the two gates are common. Each row ends
in a dummy at either side, tied to ``s``.

The mirror sits in its own n-well with an hv ntap ring, as the pair does. The
sinks have no well, and their ring is an hv ptap (hvpsd under hvpsc contacts)
tied to ``s``. A thin-oxide tap beside hv devices breaks TGO.b of the kit's
DRC deck, so the ring must be the hv kind. Magic's own rules hold every hv
gate 0.43 um from a tap, and its full DRC found nothing in the three cells.

Magic places a generated device by its own bounding box and turns it over
about that box, but the NMOS device's GDS carries a thick-oxide margin outside
it, 0.27 um at each side and 0.09 um below the poly. The generator therefore
draws each unit once upright and once upside down, reads both placements back
from the GDS, and places every unit by its GDS outline.

The generator draws every size that the sizer may pick: 2, 4, 6 or 8 units per
device in one or two rows, unit widths from 1.94 um, the narrowest whose source
and drain strips hold three Metal2 tracks, up to 10 um, and lengths from the
device minimum up to 10 um. Two devices of equal odd unit count have no common
centroid in rows of equal share, so odd counts are refused. Eight arrays at
both edges of this range, NMOS and PMOS in one and two rows, passed the kit's
DRC deck, LVS and extraction in a ``signoff`` run outside CI, and Magic's full
DRC found nothing in them. The tests build the same edges with Magic and run
the structure check on them, but do not run DRC or LVS there.

The schematic netlists list every unit as its own instance (``XM4_1`` to
``XM4_4`` and so on), because the kit's mismatch model draws one deviation per
instance and the extracted netlist has one device per unit.

Structure check
---------------

The project's structure check reads the GDS that Magic writes. It follows the
connectivity from diffusion and poly up to Metal3, marks each unit as a dummy
(gate, source and drain on the net of the tie ring, in the n-well or on the
substrate) or as a unit of the first or second device (by the port labels of
its gate and drain nets), and fails when a row lacks a dummy at either end,
when the unit counts differ from the design, or when the two devices'
centroids lie more than 0.01 um apart. It prints each row as a string of
marks, D for a dummy and A and B for units of the first and second device:

==========  ================  =======
Cell        Row marks         A, B
==========  ================  =======
ldo_pair    DABBAD, DBAABD    M2, M3
ldo_fold    DABABBABAD        M4, M5
ldo_mirror  DABBAD            M8, M9
==========  ================  =======

What is built
-------------

The matching sizer sizes the first stage's matched devices and the divider for
offset and area, and its prediction agrees with a Monte Carlo of the first
stage. The cells ``ldo_pair``, ``ldo_fold`` and ``ldo_mirror`` are drawn from
generated Tcl with those sizes, each with its structure check and a
``[[rebuilt]]`` entry for its netlist. The DC sizing sizes every other device
from the tables and holds the quiescent-current, floor and MIM budgets. The
regulator's schematic, symbol and netlist are written from it, held to the
committed copies by ``[[rebuilt]]`` entries, and the dc bench meets the vout,
iq and load_regulation rows on the schematic at all five corners. The bias
core starts from zero current at every corner. The stability sizing chooses the
second stage, M21 and the compensation from the small-signal model, the loop
and loadstep benches measure both probes and both load edges on the schematic
at every corner, and ``make proof`` holds the model to the loop bench and is
failed by the drop_cgg fault. The overshoot at 10 pF misses its project row at
slow_hot and is listed. The startup, linestep and psrr benches and the
second-review start-up cases run at every corner, and the model takes VIN as
an input and names the dominant supply path; their misses are listed. The mc
bench meets the mismatch row on the schematic at both loads, ``make mc-long``
agrees with the sizing's prediction within 5 %, clean and quartered, and the
quarter_pair fault is caught on the schematic. The noise bench runs at every
corner and misses its stretch row at the hot corners, which is listed. The
other rules in this note belong to the other layout cells, which are not built
yet. Each stays on the pending list until that part exists and meets it.
