* padripple dropout at 10 mA

vsupply supply 0 1.8
vcorner corner 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

rtrim0 VSS TRIM0 1k
rtrim1 VSS TRIM1 1k
rtrim2 VSS TRIM2 1k
rtrim3 supply TRIM3 1k
rffen supply FF_EN 1k
ren supply EN 1k

cout VOUT esr 1u
resr esr VSS 50m
iload VOUT VSS 10m
* An ideal sink could hold VOUT below ground with the pass device off, so a kit diode clamps it
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit
option noinit

* Under the kit's ngspice mode every point of a dc sweep is a cold operating point, which this
* regulator reaches only through gmin stepping, so VIN is ramped in one transient from the
* operating point at 1.8 V and 10 mA: to the corner's supply in 1 ms, held there 2 ms, back to
* 1.8 V in 1 ms, held 2 ms, then down to 1.2 V in 600 ms, in steps of 2 mV of VIN at most (the
* step count, and so the run time, does not depend on the ramp's length). Near dropout VOUT
* follows VIN and the 1 uF then carries 1 uA, 0.01 % of the load. A source's dc value sets the
* operating point, and $& writes a number with six digits, so every time below is written
* exactly in six.
let t1 = 1e-3
let t2 = t1 + 2e-3
let t3 = t2 + 1e-3
let t4 = t3 + 2e-3
let t5 = t4 + 600e-3
let tmax = (t5 - t4) / 300
let supply_corner = @vcorner[dc]
alter vsupply pwl = [ 0 1.8 $&t1 $&supply_corner $&t2 $&supply_corner $&t3 1.8 $&t4 1.8 $&t5 1.2 ]

* a run that fails leaves these at 0, which the regulation checks refuse
let vout_op = 0
let vout_vdd = 0
save VOUT VIN supply
tran 1e-6 $&t5 0 $&tmax

* reference value at 1.8 V, and the corner's own supply
let vout_op = v(VOUT)[0]
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at 1.8 V, so padripple is not regulating"
  quit 1
end
let target = 0.99 * vout_op
set vout_nominal = "$&vout_op"
set target = "$&target"
let held = (time ge t2 - 0.5e-3) * (time le t2)
let vout_vdd = mean(v(VOUT) * held) / mean(held)
let vin_vdd = mean(v(supply) * held) / mean(held)
if abs(vin_vdd - supply_corner) gt 1e-4
  echo "Error: the supply reads $&vin_vdd V where the corner's $&supply_corner V was set"
  quit 1
end
if vout_vdd < 1.1 | vout_vdd > 1.3
  echo "Error: VOUT is $&vout_vdd V at the corner supply, so padripple is not regulating"
  quit 1
end
set vout_at_vdd = "$&vout_vdd"

* the ramp down until VOUT leaves regulation
meas tran vin_dropout find v(VIN) when v(VOUT)=$target fall=1 from=$&t4
meas tran vout_dropout find v(VOUT) when v(VOUT)=$target fall=1 from=$&t4
let dropout_mv = (vin_dropout - vout_dropout) * 1e3
echo "vout_nominal_v = $vout_nominal"
echo "vout_at_vdd_v = $vout_at_vdd"
echo "vin_dropout_v = $&vin_dropout"
echo "dropout_mv = $&dropout_mv"
.endc

.end
