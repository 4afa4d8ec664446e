v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo line-step testbench: VIN 1.8 to 3.3 V at 10 us and back at 60 us, 1 us edges, into CL} -450 -140 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 120 0 0 {name=Vin value="pulse(1.8 3.3 10u 1u 1u 49u 1)" savecurrent=false}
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
.param iload=1e-4 cload=50p
* VIN starts at 1.8 V whatever the corner's supply, and the operating point there needs the
* node sets that python -m amatchsizer linestep-bench adds from a supply sweep.
* The largest time step of 20 ns reads the peak and the least VOUT within 0.5 mV of a 2 ns
* step (slow_cold, 100 pF) in a ninth of the time.
.control
optran 1 1 1 0 10u 0
tran 20n 110u
wrdata linestep.txt v(vout) v(vin) v(pg)
.endc
"}
