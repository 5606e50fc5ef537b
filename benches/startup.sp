* padripple start-up, VIN ramps from 0 to the supply in 20 us into a 120 Ohm load, through the soft start, trimmed code

vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* trim pins from {code}, feed-forward on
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

* 120 Ohm draws 10 mA at 1.2 V. A current sink would pull VOUT below ground while the pass
* device is still off.
cout VOUT esr 1u
resr esr VSS 50m
rload VOUT VSS 120

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

.control
set noaskquit
set num_threads=1
save supply VIN VOUT
tran 10n 200u 0 20n uic
wrdata startup.txt v(supply) v(VIN) v(VOUT)
.endc

.end
