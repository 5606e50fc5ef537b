* padripple shutdown: EN falls while regulating at no load, VOUT discharge and standby current

* the logic pins have their own source, so the supply current is the regulator's alone
vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vlogic logic 0 {vdd}
ven en_drive 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

rtrim0 VSS TRIM0 1k
rtrim1 VSS TRIM1 1k
rtrim2 VSS TRIM2 1k
rtrim3 logic TRIM3 1k
rffen logic FF_EN 1k
ren en_drive EN 1k

cout VOUT esr 1u
resr esr VSS 50m

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit
save VOUT vsupply#branch
tran 1u 5.52m 0 2u

* discharge time from EN falling, and the standby current once VOUT is below 0.1 V
meas tran vout_on avg v(VOUT) from=10u to=20u
if vout_on < 1.1 | vout_on > 1.3
  echo "Error: VOUT is $&vout_on V before EN falls, so padripple is not regulating"
  quit 1
end
meas tran t_low when v(VOUT)=0.1 fall=1
meas tran vout_5ms find v(VOUT) at=5.02m
meas tran supply_current avg i(vsupply) from=5.02m to=5.52m
let discharge_ms = (t_low - 20u) * 1e3
let standby_ua = -supply_current * 1e6
echo "vout_on_v = $&vout_on"
let vout_5ms_mv = vout_5ms * 1e3
echo "vout_5ms_mv = $&vout_5ms_mv"
echo "discharge_ms = $&discharge_ms"
echo "standby_ua = $&standby_ua"
.endc

.end
