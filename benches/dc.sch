v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo dc testbench: output at the load iload, quiescent current at zero load, load regulation over 0 to 10 mA} -450 -140 0 0 0.4 0.4 {}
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
* The bias point converges directly at 3.3 V at every corner, but not always at 1.8 V, where
* ngspice would fall back to optran and hand on an unsettled pseudo-transient state. So optran
* is turned off, and each sweep starts just above 3.3 V and follows the supply down to vdd.
.control
optran 1 1 1 0 10u 0
let supply = @vin[dc]
let top = 3.3
if supply > top
  let top = supply
end
let top = top + 10m

* output at the load iload
dc vin $&top $&supply -10m
let vout_at_load = v(vout)[length(v(vout)) - 1]
echo vout = $&vout_at_load

* quiescent current at zero load, and the output over a 0 to 10 mA load sweep
dc vin $&top $&supply -10m iload 0 10m 1m
let points = length(v(vout)) / 11
let iq = -i(vin)[points - 1] * 1e6
let loadreg = abs(v(vout)[11 * points - 1] - v(vout)[points - 1]) * 1e3 / 10
echo iq_ua = $&iq
echo loadreg_mv_per_ma = $&loadreg

* pass gate at 10 mA, against the second stage's floor in the sizing report
let gate = v(pg)[11 * points - 1]
echo gate_10ma_v = $&gate
.endc
"}
