v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo fast-path mismatch testbench: the pull-up's mirrored excess current at rest, one operating point at the load iload, for Monte Carlo samples} -450 -140 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 120 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 90 0 0 {name=l7 lab=vin}
C {gnd.sym} -300 150 0 0 {name=l8 lab=0}
C {vsource.sym} -420 120 0 0 {name=Vref value=0.6 savecurrent=false}
C {lab_pin.sym} -420 90 0 0 {name=l9 lab=vref}
C {gnd.sym} -420 150 0 0 {name=l10 lab=0}
C {isource.sym} 300 120 0 0 {name=Iload value=\{iload\}}
C {lab_pin.sym} 300 90 0 1 {name=l11 lab=vout}
C {gnd.sym} 300 150 0 0 {name=l12 lab=0}
C {code_shown.sym} -450 220 0 0 {name=control only_toplevel=true value="
.param iload=0
* As in the dc bench, optran is off and the supply is swept down from just above 3.3 V.
* The pull-up's mirror input MFM carries the detector's excess over the bleed, and its
* output units copy it into N2, so the excess at rest is MFM's current times their count.
.control
optran 1 1 1 0 10u 0
* the pull-up's output units, as the design file's [fast_path] pullup gives them
let pullup_units = 30
let supply = @vin[dc]
let top = 3.3
if supply > top
  let top = supply
end
let top = top + 10m

save v(vout) @n.x1.xmfm.nsg13_hv_pmos[ids]
dc vin $&top $&supply -10m
let last = length(v(vout)) - 1
let excess = abs(@n.x1.xmfm.nsg13_hv_pmos[ids][last]) * pullup_units * 1e9
echo fast_excess_na = $&excess
.endc
"}
