v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo supply-rejection testbench: AC on VIN from 1 mHz to 10 MHz, and VOUT over VIN +-10 mV at DC} -450 -140 0 0 0.4 0.4 {}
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
* The AC run needs the node sets that python -m amatchsizer psrr-bench adds from a supply
* sweep. Its 1 mHz point is compared with the slope of the DC sweep around the same VIN.
* VOUT moves by well under a microvolt over that sweep at some corners, so the sweep runs
* at tight tolerances and VOUT is written as its offset from 1.2 V in microvolts, which
* keeps the digits that wrdata would otherwise round away.
.control
optran 1 1 1 0 10u 0
ac dec 20 1m 10meg
wrdata psrr_ac.txt v(vout)
let supply = @vin[dc]
let low = supply - 10m
let high = supply + 10m
option reltol=1e-7 vntol=1e-13 abstol=1e-16
dc vin $&high $&low -1m
let vout_offset_uv = (v(vout) - 1.2) * 1e6
wrdata psrr_dc.txt vout_offset_uv
.endc
"}
