v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo noise testbench: output noise at VOUT from 10 Hz to 1 MHz with VIN as the input source, its density, its integral and each noise source's integral} -450 -140 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 120 0 0 {name=Vin value="dc \{vdd\} ac 1" savecurrent=false}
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
* The noise run needs the node sets that python -m amatchsizer noise-bench adds from a
* supply sweep. The last argument of noise asks ngspice for every noise source's own
* density and integral, which name the largest contributors.
.control
optran 1 1 1 0 10u 0
op
wrdata noise_op.txt v(vout)
noise v(vout) vin dec 20 10 1meg 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print all > noise_integrated.txt
.endc
"}
