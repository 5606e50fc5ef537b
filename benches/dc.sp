* padripple output error over line and load, code 8

* supply and reference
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
iload VOUT VSS 0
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

* A vector made before the first analysis is visible from every plot, so the
* running figures start ahead of the operating point.
let error = 0
let ea_low = 10
let ea_high = -10
let headroom = 10
let rf_peak = 0

* the figures mean nothing unless padripple regulates
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at the operating point, so padripple is not regulating"
  quit 1
end

foreach load 0 5e-3 10e-3
  alter iload dc = $load
  dc vsupply 1.62 1.98 0.04
  let deviation = vecmax(abs(v(VOUT) - 1.2))
  let low = vecmin(v(xdut.xreg.ea_out))
  let high = vecmax(v(xdut.xreg.ea_out))
  let top = vecmin(v(xdut.xreg.xea.tail) - v(xdut.xreg.ea_out))
  let runit = 0.01 / abs(vunit#branch[0])
  let rf = vecmax(abs(v(xdut.xreg.pg) - v(xdut.sum))) / (112 * runit)
  echo "load $load A: ea_out $&low .. $&high, vout error $&deviation"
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
