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
save VOUT VIN corner

* reference value at 1.8 V, and the corner's own supply
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at 1.8 V, so padripple is not regulating"
  quit 1
end
let target = 0.99 * v(VOUT)
set vout_nominal = "$&v(VOUT)"
set target = "$&target"
let supply_corner = v(corner)
alter vsupply dc = $&supply_corner
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at the corner supply, so padripple is not regulating"
  quit 1
end
set vout_at_vdd = "$&v(VOUT)"

* sweep down until VOUT leaves regulation
dc vsupply 1.8 1.2 -0.002
meas dc vin_dropout find v(VIN) when v(VOUT)=$target fall=1
meas dc vout_dropout find v(VOUT) when v(VOUT)=$target fall=1
let dropout_mv = (vin_dropout - vout_dropout) * 1e3
echo "vout_nominal_v = $vout_nominal"
echo "vout_at_vdd_v = $vout_at_vdd"
echo "vin_dropout_v = $&vin_dropout"
echo "dropout_mv = $&dropout_mv"
.endc

.end
