* padripple quiescent current at no load

* the logic pins have their own source, so the supply current is the regulator's alone
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply VIN 0.1
vlogic logic 0 pwl(0 0 1m {vdd})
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

.control
set noaskquit
save VOUT vsupply#branch
tran 100n 3m 0 1u uic
meas tran vout_end avg v(VOUT) from=2.9m to=3m
meas tran supply_current avg i(vsupply) from=2.9m to=3m
let iq_ua = -supply_current * 1e6
echo "iq_ua = $&iq_ua"
echo "vout_end_v = $&vout_end"
.endc

.end
