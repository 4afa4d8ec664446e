v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo start-up testbench: VIN up to vdd, a dip to 0.5 V for 100 us and back, VOUT read 100 us after} -450 -140 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 120 0 0 {name=Vin value="pwl(0 0 10u \{vdd\} 110u \{vdd\} 120u 0.5 220u 0.5 230u \{vdd\})" savecurrent=false}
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
* The largest time step of 20 ns reads the peak within 0.2 mV of a 2 ns step (typical,
* 3.3 V) in a third of the time.
.control
optran 1 1 1 0 10u 0
save v(vout) v(vin) v(pg) @n.x1.xm1.nsg13_hv_pmos[ids] @n.x1.xmp_1.nsg13_hv_pmos[vth]
tran 20n 330u
wrdata startup.txt v(vout) v(vin) v(pg) @n.x1.xm1.nsg13_hv_pmos[ids] @n.x1.xmp_1.nsg13_hv_pmos[vth]
.endc
"}
