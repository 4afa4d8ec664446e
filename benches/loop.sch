v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo loop testbench: Middlebrook double injection between VOUT and VSENSE (Vpa, Ipa) and in the pass-gate line between N2 and PG (Vpb, Ipb)} -450 -160 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=vsense}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=0}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=vout}
C {lab_pin.sym} 100 -10 0 1 {name=l6 lab=n2}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=pg}
C {vsource.sym} -300 120 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 90 0 0 {name=l8 lab=vin}
C {gnd.sym} -300 150 0 0 {name=l9 lab=0}
C {vsource.sym} -420 120 0 0 {name=Vref value=0.6 savecurrent=false}
C {lab_pin.sym} -420 90 0 0 {name=l10 lab=vref}
C {gnd.sym} -420 150 0 0 {name=l11 lab=0}
C {isource.sym} 300 120 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 300 90 0 1 {name=l12 lab=vout}
C {gnd.sym} 300 150 0 0 {name=l13 lab=0}
C {capa.sym} 400 120 0 0 {name=Cl value=\{cload\} m=1}
C {lab_pin.sym} 400 90 0 1 {name=l14 lab=vout}
C {gnd.sym} 400 150 0 0 {name=l15 lab=0}
C {vsource.sym} -180 260 0 0 {name=Vpa value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -180 230 0 0 {name=l16 lab=vsense}
C {lab_pin.sym} -180 290 0 0 {name=l17 lab=vout}
C {isource.sym} -60 260 0 0 {name=Ipa value="dc 0 ac 0"}
C {gnd.sym} -60 230 2 0 {name=l18 lab=0}
C {lab_pin.sym} -60 290 0 0 {name=l19 lab=vout}
C {vsource.sym} 60 260 0 0 {name=Vpb value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 60 230 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 60 290 0 0 {name=l21 lab=n2}
C {isource.sym} 180 260 0 0 {name=Ipb value="dc 0 ac 0"}
C {gnd.sym} 180 230 2 0 {name=l22 lab=0}
C {lab_pin.sym} 180 290 0 0 {name=l23 lab=n2}
C {code_shown.sym} -450 360 0 0 {name=control only_toplevel=true value="
.param iload=0 cload=100p
* The operating point at 1.8 V needs the node sets that python -m amatchsizer loop-bench
* adds from a supply sweep, so optran stays off and a failed point stops the run.
.control
optran 1 1 1 0 10u 0
op
wrdata loop_op.txt v(vout)

* each probe's voltage injection, then its current injection, one at a time
ac dec 40 10u 10g
alter @vpa[acmag] = 0
alter @ipa[acmag] = 1
ac dec 40 10u 10g
alter @ipa[acmag] = 0
alter @vpb[acmag] = 1
ac dec 40 10u 10g
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 40 10u 10g

wrdata loop_vout_voltage.txt ac1.v(vout) ac1.v(vsense) ac1.i(vpa)
wrdata loop_vout_current.txt ac2.v(vout) ac2.v(vsense) ac2.i(vpa)
wrdata loop_gate_voltage.txt ac3.v(n2) ac3.v(pg) ac3.i(vpb)
wrdata loop_gate_current.txt ac4.v(n2) ac4.v(pg) ac4.i(vpb)
.endc
"}
