* Loop probes on the linear small-signal model of the planned capacitor-less LDO
*
* Analysis deck, not a signed-off block: every element is ideal and linear.
* The model is the small-signal model of Capacitor-less LDO Design Techniques for
* Portable Applications in Nanometer CMOS, section 4.1.2 (figure 4.4), as the plan
* describes it: nodes n1, nt, n2 and vout, transconductances gm1, gm2, gmt1, gmp and
* gmf, Cm from vout to n1, Ct from vout to nt, the pass device's Cgd as a capacitor
* between the pass gate and vout, and the divider with beta = 0.5.
*
* Polarity: n1 rises with fb, the second stage is non-inverting (n2 rises with n1
* and with nt), and the pass device inverts (its current into vout falls when its
* gate rises), so the main loop is negative.
*
* Two probes, each a Middlebrook double injection (a series voltage source and a
* shunt current source at the same break, run one at a time):
*   probe A: Vpa/Ipa in the line from vout to vsense, where the plan's loop bench
*            puts its probe; it cuts only the divider path.
*   probe B: Vpb/Ipb in the pass-gate line, between the second stage's output n2d
*            and the pass gate pg; every loop through the pass device crosses it.
* A third run breaks the control of gm1 (return ratio of gm1), which must equal
* probe A, because every signal into fb passes the vout-vsense line.
* A fourth run kicks vout with a 2 ns current pulse, loop closed, for 20 us.
*
* The control block writes one data file per case and run into the working folder.
* probe_loops.py runs this deck in a temporary folder and prints the table.

.param gm1=24u gm2=60u gmt1=60u
.param cm=7.6p ct=2p cl=10p
.param c2=1.8p cgd=0.17p cd2=0.05p
.param gmp=30m rout=1.5k
.param r1=100meg r2=1meg c1=0.2p cnt=0.05p gmf=40u
* mirror node of the non-inverting second stage: conductance gmm, capacitance cmir;
* mir = 1 routes the gm2 path through it, mirt = 1 also routes the gmt1 path
.param gmm=60u cmir=0.2p mir=0 mirt=0
* injection and break switches
.param va=0 ia=0 vb=0 ib=0 rr=0 ik=0

* feedback divider, beta = 0.5 (240 kOhm in all)
Rd1 vsense fb 120k
Rd2 fb 0 120k

* first stage: current into n1 = gm1 * v(fbx); fbx = fb unless rr = 1
Ex fbx xt fb 0 {1-rr}
Vt xt 0 dc 0 ac {rr}
G1 0 n1 fbx 0 {gm1}
Ro1 n1 0 {r1}
C1 n1 0 {c1}

* compensation
Cm vout n1 {cm}
Ct vout nt {ct}

* gmt1 common-gate device: source nt (input conductance gmt1), drain current into n2d
Rnt nt 0 {1/gmt1}
Cnt nt 0 {cnt}
Gt 0 n2d nt 0 {gmt1*(1-mirt)}
Gtm nm 0 nt 0 {gmt1*mirt}

* gm2 path, direct or through the mirror node nm (diode conductance gmm, cmir)
G2 0 n2d n1 0 {gm2*(1-mir)}
G2m nm 0 n1 0 {gm2*mir}
Rm nm 0 {1/gmm}
Cmr nm 0 {cmir}
Gmo n2d 0 nm 0 {gmm}

* second stage output: its own resistance and drain capacitance
Ro2 n2d 0 {r2}
Cd2 n2d 0 {cd2}

* probe B in the pass-gate line: v(pg) = v(n2d) + vb
Vpb pg n2d dc 0 ac {vb}
Ipb 0 n2d dc 0 ac {ib}

* pass device: Cgs + Cgb to VIN (an AC ground), Cgd to vout, current into vout = -gmp v(pg)
Cgs pg 0 {c2-cgd-cd2}
Cgd pg vout {cgd}
Gp vout 0 pg 0 {gmp}

* feed-forward NMOS (gmf), sinking current from vout as n1 rises
Gf vout 0 n1 0 {gmf}

* output resistance at vout other than the divider, and the load capacitance
Ro vout 0 {rout}
Cl vout 0 {cl}

* probe A in the vout-vsense line: v(vsense) = v(vout) + va
Vpa vsense vout dc 0 ac {va}
Ipa 0 vout dc 0 ac {ia}

* kick for the closed-loop transient
Ik 0 vout dc 0 pulse(0 {ik} 10n 1n 1n 2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* load index 0: zero load; 1: 10 mA
* mirror index 0: no mirror node; 1: gm2 path through it; 2: gm2 and gmt1 paths
foreach li 0 1
  foreach cli 10 100
    foreach mi 0 1 2
      if $li = 0
        alterparam gmp=0.22m
        alterparam c2=1.0p
        alterparam rout=1meg
      else
        alterparam gmp=30m
        alterparam c2=1.8p
        alterparam rout=1.5k
      end
      alterparam cl={$cli}p
      if $mi = 0
        alterparam mir=0
        alterparam mirt=0
      end
      if $mi = 1
        alterparam mir=1
        alterparam mirt=0
      end
      if $mi = 2
        alterparam mir=1
        alterparam mirt=1
      end
      set case = l{$li}_c{$cli}_m{$mi}

      alterparam va=1
      reset
      ac dec 100 1m 10g
      wrdata av_{$case}.txt v(vout) v(vsense)
      alterparam va=0
      alterparam ia=1
      reset
      ac dec 100 1m 10g
      wrdata ai_{$case}.txt i(vpa)
      alterparam ia=0
      alterparam vb=1
      reset
      ac dec 100 1m 10g
      wrdata bv_{$case}.txt v(n2d) v(pg)
      alterparam vb=0
      alterparam ib=1
      reset
      ac dec 100 1m 10g
      wrdata bi_{$case}.txt i(vpb)
      alterparam ib=0
      alterparam rr=1
      reset
      ac dec 100 1m 10g
      wrdata rr_{$case}.txt v(fb)
      alterparam rr=0
      alterparam ik=1u
      reset
      tran 1n 20u 0 0.1n
      linearize v(vout)
      wrdata tk_{$case}.txt v(vout)
      alterparam ik=0
      destroy all
    end
  end
end
.endc
.end
