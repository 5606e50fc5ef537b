* padripple load step, 0.1 to 10 mA and back with 1 us edges

vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* trim pins from {code}, feed-forward on; code 8 unless a run sets another
.param code = 8
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
rup_trim0 supply TRIM0 {bit0 > 0.5 ? 1k : 1e12}
rdown_trim0 TRIM0 VSS {bit0 > 0.5 ? 1e12 : 1k}
rup_trim1 supply TRIM1 {bit1 > 0.5 ? 1k : 1e12}
rdown_trim1 TRIM1 VSS {bit1 > 0.5 ? 1e12 : 1k}
rup_trim2 supply TRIM2 {bit2 > 0.5 ? 1k : 1e12}
rdown_trim2 TRIM2 VSS {bit2 > 0.5 ? 1e12 : 1k}
rup_trim3 supply TRIM3 {bit3 > 0.5 ? 1k : 1e12}
rdown_trim3 TRIM3 VSS {bit3 > 0.5 ? 1e12 : 1k}
rffen supply FF_EN 1k
ren supply EN 1k

cout VOUT esr 1u
resr esr VSS 50m
iload VOUT VSS pwl(0 0.1m 20u 0.1m 21u 10m 120u 10m 121u 0.1m)
* An ideal sink could hold VOUT below ground with the pass device off, so a kit diode clamps it
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit

* the figures mean nothing unless padripple regulates
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at the operating point, so padripple is not regulating"
  quit 1
end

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
wrdata step.txt v(VOUT)
.endc

.end
