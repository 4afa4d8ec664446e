v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo start-up testbench: the bias core held at zero current until 60 us, VOUT read 100 us after} -450 -140 0 0 0.4 0.4 {}
N 100 -10 140 -10 {lab=pg}
N 140 -10 140 10 {lab=pg}
N 140 10 100 10 {lab=pg}
C {ldo.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=vout}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=0}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=vout}
C {lab_pin.sym} 140 -10 0 1 {name=l6 lab=pg}
C {vsource.sym} -300 120 0 0 {name=Vin value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 90 0 0 {name=l7 lab=vin}
C {gnd.sym} -300 150 0 0 {name=l8 lab=0}
C {vsource.sym} -420 120 0 0 {name=Vref value=0.6 savecurrent=false}
C {lab_pin.sym} -420 90 0 0 {name=l9 lab=vref}
C {gnd.sym} -420 150 0 0 {name=l10 lab=0}
C {isource.sym} 300 120 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 300 90 0 1 {name=l11 lab=vout}
C {gnd.sym} 300 150 0 0 {name=l12 lab=0}
C {capa.sym} 400 120 0 0 {name=Cl value=\{cload\} m=1}
C {lab_pin.sym} 400 90 0 1 {name=l13 lab=vout}
C {gnd.sym} 400 150 0 0 {name=l14 lab=0}
C {code_shown.sym} -450 220 0 0 {name=control only_toplevel=true value="
* the start-up peak is highest with the largest load capacitance
.param iload=0 cload=100p
* VIN rises from zero, where the operating point is trivial, so this bench needs no supply
* sweep. M1's current (the first stage's tail) and the pass device's threshold are read by
* instance name, which holds on the schematic netlist.
* The bias core is held at zero current (vbn and vcn on VSS) while VIN rises and settles,
* and released at 60 us, so that only the start-up branch can start it. The switches sit in
* the testbench and reach the core's nets by their names in the schematic netlist.
Vhold hold 0 pwl(0 1 60u 1 60.1u 0)
Shold_vbn x1.vbn 0 hold 0 hold_switch
Shold_vcn x1.vcn 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
* The peak after the release is a fast event, and it moves with the largest time step: 2.18,
* 2.18 and 2.23 V with 20, 10 and 2 ns at slow_hot, 3.3 V. Only its end value is settled.
.control
optran 1 1 1 0 10u 0
save v(vout) v(vin) v(pg) @n.x1.xm1.nsg13_hv_pmos[ids] @n.x1.xmp_1.nsg13_hv_pmos[vth] v(x1.vbn)
tran 20n 160.1u
wrdata startup.txt v(vout) v(vin) v(pg) @n.x1.xm1.nsg13_hv_pmos[ids] @n.x1.xmp_1.nsg13_hv_pmos[vth] v(x1.vbn)
.endc
"}
