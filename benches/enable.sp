* padripple start from EN with VIN present, load {load} A, trimmed code 8

* the logic pins have their own source, so the supply current is the regulator's alone
vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vlogic logic 0 {vdd}
ven en_drive 0 pwl(0 0 10u 0 10.001u {vdd})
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

* a resistor draws {load} at 1.2 V and cannot pull VOUT below ground while the pass device is off
.param load = 0
cout VOUT esr 1u
resr esr VSS 50m
rload VOUT VSS {load > 0 ? 1.2 / load : 1e12}

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

.control
set noaskquit
save VOUT vsupply#branch
tran 10n 300u 0 20n

* settled value, the time VOUT last leaves its 1 % band, and the peak supply current
meas tran vout_end avg v(VOUT) from=280u to=300u
if vout_end < 1.1 | vout_end > 1.3
  echo "Error: VOUT is $&vout_end V at the end, so padripple did not start"
  quit 1
end
let outside = abs(v(VOUT) - vout_end) - 0.01 * vout_end
meas tran t_settle when outside=0 cross=last
meas tran supply_peak min i(vsupply) from=0 to=300u
let start_us = (t_settle - 10u) * 1e6
let inrush_ma = -supply_peak * 1e3
echo "vout_end_v = $&vout_end"
echo "start_us = $&start_us"
echo "inrush_ma = $&inrush_ma"
.endc

.end
