* padripple output error over line and load, code 8

* supply and reference; the control section sweeps VIN and the load in one slow transient
vsupply supply 0 1.8
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* code 8, feed-forward on
rtrim0 VSS TRIM0 1k
rtrim1 VSS TRIM1 1k
rtrim2 VSS TRIM2 1k
rtrim3 supply TRIM3 1k
rffen supply FF_EN 1k
ren supply EN 1k

* output
cout VOUT esr 1u
resr esr VSS 50m
vload VOUT sink 0
iload sink VSS 0
* An ideal sink holds VOUT at any negative voltage, which gives the sweep a second, latched
* solution with the pass device off (seen once in 30 mismatch samples at fast). Real loads stop
* near ground, so a kit diode clamps VOUT there.
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* unit resistor replica for the current in R_f
vunit unit VSS 0.01
xunit unit VSS VSS sky130_fd_pr__res_high_po_1p41 L=7.5 mult=1

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit
option noinit

* Under the kit's ngspice mode a dc sweep solves every point as a cold operating point, which
* this regulator reaches only through gmin stepping. So VIN and the load are swept in one slow
* transient from the operating point at 1.8 V and no load: VIN falls to 1.62 V, rises to 1.98 V
* at 0 mA, the load moves to 5 mA, VIN falls to 1.62 V at 5 mA, the load moves to 10 mA and VIN
* rises to 1.98 V at 10 mA. Each 0.36 V ramp takes 50 ms in 100 steps or more (the step count,
* and so the run time, does not depend on the ramp's length) and is read from 2 ms before it
* starts to 2 ms after it ends, at a steady load, so both ends are settled. At no load the
* output lags the line by about 0.16 ms, which moved ea_out by 0.6 mV in a 1 ms ramp and some
* 20 uV in this one. Each load change takes 50 us, in the 2 ms between ramps. A source's dc
* value sets the operating point, and $& writes a number with six digits, so every time below
* is written exactly in six.
let sweep = 50e-3
let edge = 50e-6
let hold = 2e-3
let t1 = sweep / 2
let t2 = t1 + hold
let t3 = t2 + sweep
let t4 = t3 + hold
let t5 = t4 + edge
let t6 = t5 + hold
let t7 = t6 + sweep
let t8 = t7 + hold
let t9 = t8 + edge
let t10 = t9 + hold
let t11 = t10 + sweep
let t12 = t11 + hold
let tmax = sweep / 100
alter vsupply pwl = [ 0 1.8 $&t1 1.62 $&t2 1.62 $&t3 1.98 $&t6 1.98 $&t7 1.62 $&t10 1.62 $&t11 1.98 $&t12 1.98 ]
alter iload pwl = [ 0 0 $&t4 0 $&t5 5e-3 $&t8 5e-3 $&t9 10e-3 ]
* A vector made before the first analysis is visible from every plot, so the
* running figures and the ramp windows start ahead of the transient.
compose loads values 0 5e-3 10e-3
compose starts values $&t2 $&t6 $&t10
compose stops values $&t4 $&t8 $&t12
let error = 0
let ea_low = 10
let ea_high = -10
let headroom = 10
let rf_peak = 0

* a run that fails leaves this at 0, which the regulation check refuses
let vout_op = 0
save VOUT supply vload#branch xdut.xreg.ea_out xdut.xreg.xea.tail xdut.xreg.pg xdut.sum vunit#branch
tran 1e-6 $&t12 0 $&tmax

* the figures mean nothing unless padripple regulates at the operating point the sweep starts from
let vout_op = v(VOUT)[0]
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at the operating point, so padripple is not regulating"
  quit 1
end

let runit = 0.01 / abs(vunit#branch[0])
let k = 0
while k < 3
  let load = loads[k]
  * 1 inside the ramp, which starts and ends on time points (they are the source's corners)
  let inside = (time ge starts[k]) * (time le stops[k])
  let outside = 1 - inside
  let deviation = vecmax(abs(v(VOUT) - 1.2) * inside)
  let low = vecmin(v(xdut.xreg.ea_out) * inside + 10 * outside)
  let high = vecmax(v(xdut.xreg.ea_out) * inside - 10 * outside)
  let top = vecmin((v(xdut.xreg.xea.tail) - v(xdut.xreg.ea_out)) * inside + 10 * outside)
  let rf = vecmax(abs(v(xdut.xreg.pg) - v(xdut.sum)) * inside) / (112 * runit)
  echo "load $&load A: ea_out $&low .. $&high, vout error $&deviation"
  * the ramp must cover the line at the load set
  let vin_low = vecmin(v(supply) * inside + 10 * outside)
  let vin_high = vecmax(v(supply) * inside)
  let drawn = mean(i(vload) * inside) / mean(inside)
  if vin_low gt 1.6201 | vin_high lt 1.9799 | abs(drawn - load) gt 1e-6 + 1e-3 * load
    echo "Error: the ramp covers $&vin_low to $&vin_high V at $&drawn A, where 1.62 to 1.98 V and $&load A were set"
    quit 1
  end
  if deviation > error
    let error = deviation
  end
  if low < ea_low
    let ea_low = low
  end
  if high > ea_high
    let ea_high = high
  end
  if top < headroom
    let headroom = top
  end
  if low < headroom
    let headroom = low
  end
  if rf > rf_peak
    let rf_peak = rf
  end
  let k = k + 1
end
let vout_error_mv = error * 1e3
let ea_out_min_v = ea_low
let ea_out_max_v = ea_high
let ea_headroom_mv = headroom * 1e3
let rf_current_ua = rf_peak * 1e6
echo "vout_error_mv = $&vout_error_mv"
echo "ea_out_min_v = $&ea_out_min_v"
echo "ea_out_max_v = $&ea_out_max_v"
echo "ea_headroom_mv = $&ea_headroom_mv"
echo "rf_current_ua = $&rf_current_ua"
.endc

.end
