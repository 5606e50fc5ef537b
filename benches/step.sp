* padripple load step, 0.1 to 10 mA and back with 1 us edges

vsupply supply 0 {vdd}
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

cout VOUT esr 1u
resr esr VSS 50m
iload VOUT VSS pwl(0 0.1m 20u 0.1m 21u 10m 120u 10m 121u 0.1m)

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit
save VOUT
tran 10n 250u 0 50n
meas tran vout_before avg v(VOUT) from=15u to=20u
meas tran vout_low min v(VOUT) from=20u to=120u
meas tran vout_high max v(VOUT) from=120u to=250u
meas tran vout_loaded avg v(VOUT) from=110u to=120u
let dip_mv = (vout_before - vout_low) * 1e3
let overshoot_mv = (vout_high - vout_loaded) * 1e3
echo "dip_mv = $&dip_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc

.end
