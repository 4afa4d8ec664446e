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
.option rshunt=1e12
* At cold corners the bias point may come only from optran, whose pseudo-transient has not
* settled. Each figure is therefore read at the second point of a sweep, which Newton solves
* from the first, and is printed only if the Vref gates then draw no current.
.control
optran 1 1 1 10u 10m 0
let supply = @vin[dc]
let below = supply - 10m

* output at the load iload
dc vin $&below $&supply 10m
let vout_at_load = v(vout)[1]
if abs(i(vref)[1]) < 1n
  echo vout = $&vout_at_load
else
  echo dc: no DC solution at the load
end

* quiescent current at zero load, and the output over a 0 to 10 mA load sweep
dc vin $&below $&supply 10m iload 0 10m 1m
let iq = -i(vin)[1] * 1e6
let loadreg = abs(v(vout)[21] - v(vout)[1]) * 1e3 / 10
if abs(i(vref)[1]) + abs(i(vref)[21]) < 1n
  echo iq_ua = $&iq
  echo loadreg_mv_per_ma = $&loadreg
else
  echo dc: no DC solution over the load sweep
end
.endc
"}
