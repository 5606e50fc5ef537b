* pass device leakage with the gate 0.25 V below VIN

vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vpg pg 0 {vdd - 0.25}
vout VOUT 0 1.2
* pull-up released, discharge off, as while regulating
xpass VIN VSS pg VOUT vfb VIN VSS pass_stage

.control
op
* the divider hangs on VOUT, so the supply current is the pass device alone
let leak = -i(vsupply) * 1e6
echo "pass_leak_ua = $&leak"
.endc

.end
