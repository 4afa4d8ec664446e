# Loop probes on the regulator's small-signal model

This study asks one question of the plan: can the loop bench's probe, which sits between VOUT and VSENSE and so cuts only the divider path, read a good phase margin while the regulator rings or oscillates through the loops that Cm and Ct close around the pass device? It is the first case of the second review of the plan. The regulator is not built, so the study runs on the plan's linear small-signal model with ideal elements. It is an analysis deck, not a signed-off block.

## How to run

    python3 studies/review2/probe_loops.py

The script runs `ngspice -b studies/review2/probe_loops.sp` once in a temporary folder, reads the data files that the deck writes there, and prints the closed forms, Table 1 and Table 2 below. ngspice runs with one thread (`set num_threads=1` in the deck's control block). Every input is fixed in the deck and the script; nothing is random and no limit is a time. The whole run takes about 15 s. Run alone, the deck writes its 72 data files into the working folder. The script needs numpy and nothing else outside the standard library; no package was installed for this study.

## The model

The model is the small-signal model of Capacitor-less LDO Design Techniques for Portable Applications in Nanometer CMOS, section 4.1.2 (figure 4.4), as the plan describes it.

| Part | In the deck | Value | From |
|---|---|---|---|
| first stage | `G1` into n1, `Ro1`, `C1` | gm1 24 uS, R1 100 MOhm, C1 0.2 pF | gm1 from the plan; R1 and C1 chosen here |
| Miller capacitor | `Cm`, VOUT to n1 | 7.6 pF | plan |
| Ct branch | `Ct`, VOUT to nt; `Rnt` = 1/gmt1 and `Cnt` at nt | 2 pF; gmt1 60 uS; 0.05 pF | Ct and gmt1 from the plan; Cnt chosen here |
| second stage | `G2` (from n1) and `Gt` (from nt) into n2d, `Ro2`, `Cd2` | gm2 60 uS, R2 1 MOhm, drain capacitance 0.05 pF | gm2 from the plan; R2 and Cd2 chosen here |
| mirror node | `G2m`, `Rm` = 1/gmm, `Cmr`, `Gmo`; switched by `mir` (gm2 path) and `mirt` (gmt1 path) | 60 uS into 0.2 pF, a pole at 47.7 MHz | chosen here |
| pass device | `Gp`, `Cgs` (gate to VIN, an AC ground), `Cgd` (gate to VOUT) | gmp 0.22 mS at 0 A, 30 mS at 10 mA; C2 1.0 pF at 0 A, 1.8 pF at 10 mA, of which Cgd 0.17 pF | plan |
| output resistance at VOUT | `Ro` (pass device and M21; the divider is separate) | 1 MOhm at 0 A, 1.5 kOhm at 10 mA | chosen here |
| feed-forward NMOS | `Gf`, sinking from VOUT as n1 rises | gmf 40 uS | chosen here; where its gate connects is an assumption |
| divider | `Rd1`, `Rd2` | 2 x 120 kOhm, beta 0.5 | plan |
| load capacitance | `Cl` | 10 and 100 pF | specification rows |

Polarity: n1 rises with FB, the second stage is non-inverting (n2 rises with n1 and with nt, directly or through the mirror node), and the pass device inverts, so the main loop is negative. The loop gains below are positive at DC, which confirms it.

The mirror node is tried in two places: in the gm2 path only (the natural reading of the plan, where the gm2 path needs a current mirror to be non-inverting and the common-gate gmt1 device drains into n2), and in both paths (the reading in which the gmt1 current also reaches n2 through a mirror). The thesis's schematic figure is not legible in our copy, so neither reading could be taken from it.

## The probes

Both probes use Middlebrook's double injection: at one break, a series voltage source and then a shunt current source, run one at a time, with 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). This gives the same loop gain as Tian's probe. No large L or C break is used.

- Probe A, `Vpa` and `Ipa`, in the line from VOUT to VSENSE, where the plan's loop bench puts its probe. It cuts only the divider path; the Cm and Ct loops stay closed.
- Probe B, `Vpb` and `Ipb`, in the pass-gate line between the second stage's output n2d and the pass gate pg. Every loop through the pass device crosses it. The loops through gmf (n1 to VOUT) do not; Table 2 has a row with gmf = 0.

Checks printed by the same run: probe A equals the return ratio of gm1 (a separate run that breaks the control of gm1) to a relative difference of 2.1e-9, as it must, because every signal into FB passes the VOUT-VSENSE line. The script's own nodal matrices of the deck, which it uses for the closed-loop poles and for Table 2, match ngspice to 2.4e-9 on probe A and 1.8e-4 on probe B, the largest relative differences over every 25th frequency point of the sweep.

## Closed forms with the plan's values

Printed by `python3 studies/review2/probe_loops.py`, from the closed forms of Capacitor-less LDO Design Techniques for Portable Applications in Nanometer CMOS, section 4.1.2:

| Figure | Value |
|---|---|
| GBW = gm1/Cm | 503 kHz |
| crossover, beta GBW | 251 kHz |
| case I p1 = gm2 gmt1 / ((gm2 + gmt1) Ct) | 2.39 MHz, 4.75 GBW |
| case I p2 at 0 A, 100 pF | 1.40 MHz, 2.79 GBW |
| Ct and Cm for p2 = 2 p1 = 4 GBW at 0 A, 100 pF with gm2 = gmt1 = 60 uS | Ct 3.69 pF, Cm 5.91 pF, GBW 646 kHz |
| inner loop sqrt((gm2 + gmt1) gmp / (C2 CL)) at 10 mA | 71.2 MHz at 10 pF, 22.5 MHz at 100 pF |
| Cgd zero (gm2 + gmt1)/Cgd | 112 MHz |
| output pole 1/(Rout CL) at 10 mA | 10.6 MHz at 10 pF, 1.06 MHz at 100 pF |

The plan's budget values are not the placement that the plan states: with gm2 and gmt1 raised to 60 uS for the load step, Ct = 2 pF puts p1 above p2, and Cm = 7.6 pF with gm1 = 24 uS gives a GBW of 503 kHz rather than the 0.35 MHz of the budget text. Table 2 includes the values that the plan's rule gives (Ct 3.7 pF, Cm 5.9 pF).

## Table 1: probes, closed-loop poles and kick

Every figure in this table is printed by `python3 studies/review2/probe_loops.py`. The probe figures and the kick come from the ngspice run of `studies/review2/probe_loops.sp` that the script starts; the poles come from the script's matrices of the same deck. PM is the phase margin at the unity crossing; every case has one crossing per probe. "Open-loop RHP poles" counts the right-half-plane poles of the circuit with gm1 = 0 (the open system of probe A) and with gmp = 0 (the open system of the return ratio of gmp, which probe B measures but for the small path through Cgd); a Bode margin is a stability test only where that count is 0. The kick is a 1 uA, 2 ns current pulse into VOUT with the loop closed, run for 20 us, and "decays" means that the largest |VOUT| from 18 to 20 us is below 1e-14 of that from 0.1 to 2 us.

| Load | CL | Mirror node | Probe A crossing, PM | Probe A gain margin | Probe B crossing, PM | Probe B gain margin | Open-loop RHP poles, A / B | Least damped closed-loop pair | Kick |
|---|---|---|---|---|---|---|---|---|---|
| 0 A | 10 pF | none | 251 kHz, 86.5 deg | 21.1 dB | 7.14 MHz, 25.9 deg | 23.0 dB | 0 / 0 | 7.58 MHz, zeta 0.251 | decays |
| 0 A | 10 pF | gm2 path | 251 kHz, 86.5 deg | 19.6 dB | 7.0 MHz, 21.8 deg | 14.1 dB | 0 / 0 | 7.41 MHz, zeta 0.208 | decays |
| 0 A | 10 pF | both paths | 251 kHz, 86.5 deg | 18.1 dB | 7.09 MHz, 17.6 deg | 8.9 dB | 0 / 0 | 7.47 MHz, zeta 0.164 | decays |
| 0 A | 100 pF | none | 255 kHz, 85.7 deg | 11.4 dB | 1.93 MHz, 18.8 deg | 38.1 dB | 0 / 0 | 1.89 MHz, zeta 0.190 | decays |
| 0 A | 100 pF | gm2 path | 255 kHz, 85.7 deg | 10.5 dB | 1.91 MHz, 16.9 deg | 28.6 dB | 0 / 0 | 1.89 MHz, zeta 0.170 | decays |
| 0 A | 100 pF | both paths | 255 kHz, 85.7 deg | 10.5 dB | 1.93 MHz, 16.5 deg | 23.6 dB | 0 / 0 | 1.90 MHz, zeta 0.168 | decays |
| 10 mA | 10 pF | none | 250 kHz, 86.6 deg | 45.5 dB | 58.8 MHz, 45.1 deg | 50.6 dB | 0 / 0 | 69.8 MHz, zeta 0.409 | decays |
| 10 mA | 10 pF | gm2 path | 250 kHz, 86.6 deg | 42.3 dB | 49.2 MHz, 32.6 deg | 43.3 dB | 0 / 0 | 54.7 MHz, zeta 0.269 | decays |
| 10 mA | 10 pF | both paths | 250 kHz, 86.6 deg | 28.5 dB | 46.8 MHz, 7.8 deg | 2.2 dB | 0 / 0 | 48.2 MHz, zeta 0.054 | decays |
| 10 mA | 100 pF | none | 250 kHz, 86.6 deg | 34.8 dB | 21.6 MHz, 20.6 deg | 53.2 dB | 0 / 0 | 22.3 MHz, zeta 0.179 | decays |
| 10 mA | 100 pF | gm2 path | 250 kHz, 86.6 deg | 29.0 dB | 20.6 MHz, 10.5 deg | 7.2 dB | 0 / 0 | 21.1 MHz, zeta 0.085 | decays |
| 10 mA | 100 pF | both paths | 250 kHz, 86.6 deg | no -180 deg crossing | 20.6 MHz, -1.9 deg | -0.8 dB | 2 / 0 | 20.5 MHz, zeta -0.014, right half plane | grows 3.2e14 times in 20 us, 1.85e6 /s, rings at 20.5 MHz |

The kick's growth rate (1.85e6 /s) and ring frequency (20.5 MHz) agree with the right-half-plane pole pair (real part 1.85e6 /s, 20.5 MHz). The same run prints that both loop gains are positive at 1 mHz (real part over magnitude at least 0.9999), so the main loop is negative.

## Table 2: sensitivity

Printed by `python3 studies/review2/probe_loops.py`, from the script's matrices of `studies/review2/probe_loops.sp` with the named changes. Each row is the worst over 0 A and 10 mA, CL 10 and 100 pF.

| Variant | Probe A PM, lowest | Probe B PM, lowest | Least damped closed-loop pair | Closed-loop RHP poles | Open system of probe B unstable |
|---|---|---|---|---|---|
| plan values, no mirror node | 85.7 deg (0 A, 100 pF) | 18.8 deg at 1.93 MHz (0 A, 100 pF) | zeta 0.179 at 22.3 MHz (10 mA, 100 pF) | none | none |
| gmf = 0 | 85.7 deg | 17.0 deg at 1.92 MHz (0 A, 100 pF) | zeta 0.172 at 1.89 MHz (0 A, 100 pF) | none | 0 A, 10 and 100 pF |
| pass output resistance 3 kOhm at 10 mA | 85.7 deg | 18.8 deg at 1.93 MHz (0 A, 100 pF) | zeta 0.167 at 22.3 MHz (10 mA, 100 pF) | none | none |
| R1 = 10 MOhm, R2 = 0.3 MOhm | 84.0 deg | 21.1 deg at 21.6 MHz (10 mA, 100 pF) | zeta 0.184 at 22.3 MHz (10 mA, 100 pF) | none | none |
| C1 = 0.5 pF | 85.6 deg | 19.2 deg at 1.89 MHz (0 A, 100 pF) | zeta 0.182 at 22.1 MHz (10 mA, 100 pF) | none | none |
| mirror node in gm2 path, 0.1 pF | 85.7 deg | 14.7 deg at 21.3 MHz (10 mA, 100 pF) | zeta 0.125 at 21.9 MHz (10 mA, 100 pF) | none | none |
| mirror node in both paths, 0.1 pF | 85.7 deg | 8.3 deg at 21.3 MHz (10 mA, 100 pF) | zeta 0.068 at 21.8 MHz (10 mA, 100 pF) | none | none |
| Ct 3.7 pF, Cm 5.9 pF | 81.2 deg | 17.8 deg at 21.8 MHz (10 mA, 100 pF) | zeta 0.155 at 22.3 MHz (10 mA, 100 pF) | none | none |
| Ct 3.7 pF, Cm 5.9 pF, mirror node in gm2 path, 0.2 pF | 81.2 deg | 7.4 deg at 20.9 MHz (10 mA, 100 pF) | zeta 0.060 at 21.2 MHz (10 mA, 100 pF) | none | none |
| Ct 3.7 pF, Cm 5.9 pF, mirror node in both paths, 0.2 pF | 81.2 deg | -5.0 deg at 20.8 MHz (10 mA, 100 pF) | zeta -0.038 at 20.5 MHz (10 mA, 100 pF) | 10 mA, 100 pF | none |

With gmf = 0, the circuit with the pass device's gain removed is unstable at zero load: FB drives n1 through gm1, and n1 drives VOUT through Cm in the same sense, a positive loop through the divider. Probe B's Bode margin is then not a stability test at those points, although the closed loop is stable. In the plan's model gmf closes a negative loop around it and the count is 0 everywhere.

## What the study shows

The case holds for the plan's model. Probe A reads 85.7 to 86.6 degrees at 250 to 255 kHz at every point, whatever happens above it, and it reads 86.6 degrees in the one case where the model oscillates (10 mA, 100 pF, mirror node in both paths, 20.5 MHz). There the circuit with gm1 removed has two right-half-plane poles, so probe A's Bode margin says nothing about stability. Probe B reads under 45 degrees at three of the four load and CL points even without a mirror node (18.8 to 25.9 degrees), and the closed-loop pairs there have damping ratios of 0.18 to 0.25, which would ring on a load step.

The worst point is not the one the case names. At 10 mA and 10 pF the inner loop crosses near 59 MHz with 45.1 degrees, close to the case's estimate of about 40. At 10 mA and 100 pF it crosses near 21.6 MHz with 20.6 degrees, because the output pole 1/(Rout CL) is then at 1.06 MHz, far below the crossing, and the Cgd zero at 112 MHz is five times above it, so neither gives much phase back. The mirror pole at 47.7 MHz takes 10 degrees more there in the gm2 path and about 22 degrees more in both paths, which makes the loop unstable.

At zero load and 100 pF the pair near 1.9 MHz lies between the closed forms' p2 (1.40 MHz) and p1 (2.39 MHz), which the plan's values do not place as the plan states (see the closed forms). The values that the plan's rule gives (Ct 3.7 pF, Cm 5.9 pF) move the worst point to 10 mA and 100 pF but do not lift it above 17.8 degrees. Probe A's gain margin does show the zero-load pair (10.5 to 11.4 dB at 100 pF); it does not show the 10 mA pairs (29.0 and 34.8 dB at 100 pF where it has a -180 degree crossing).

No lever that would bring probe B to 45 degrees was studied here.

## What the model leaves out

- Every element is linear and ideal, at one operating point per load taken from the plan's budgets, not from the device tables; there are no corners or temperatures.
- No large-signal behaviour: no slewing, no booster action of M14 and M20, which change gm2 and gmt1 during a load step, and no load-step transient. The kick is a small-signal check of the closed loop.
- The second stage is one transconductance per path plus at most one mirror node; its real device-level connections (from the thesis's sections 4.1 to 4.3) are not drawn yet, and the mirror node's value is a guess.
- R1, R2, the output resistance at VOUT, C1, Cnt, the second stage's drain capacitance and gmf are chosen here, not sized; where gmf's gate connects is an assumption. Table 2 shows how some of them move the result.
- The folded cascode's internal poles, Gm1 = 1/rds15 at nt, the divider's capacitance, the load's own impedance (an ideal current source), the source impedance of VIN, and all wiring and layout parasitics are left out.
