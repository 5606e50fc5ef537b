* padripple inrush at no load, VIN and EN ramp together from 0 in {ramp}

* the logic pins ramp on their own source, so the supply current is the regulator's alone
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply VIN 0.1
vlogic logic 0 pwl(0 0 {ramp} {vdd})
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

rtrim0 VSS TRIM0 1k
rtrim1 VSS TRIM1 1k
rtrim2 VSS TRIM2 1k
rtrim3 logic TRIM3 1k
rffen logic FF_EN 1k
ren logic EN 1k

cout VOUT esr 1u
resr esr VSS 50m

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

.csparam tstop = {ramp + 250u}
.csparam tmax = {ramp > 100u ? 100n : 20n}

.control
set noaskquit
save VOUT vsupply#branch
tran 10n $&tstop 0 $&tmax uic

* The run counts only once VOUT has reached regulation, since a regulator that never starts
* draws no inrush at all.
meas tran t_up when v(VOUT)=1.15 rise=1
meas tran supply_peak min i(vsupply)
let inrush_ma = -supply_peak * 1e3 + 0 * t_up
let start_us = t_up * 1e6
echo "inrush_ma = $&inrush_ma"
echo "vout_up_us = $&start_us"
.endc

.end
