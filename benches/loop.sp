* padripple regulation loop gain, injection between divider tap and error amplifier input

vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* trim pins from {code}, feed-forward on; code 8 unless a row sets another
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
iload VOUT VSS {iload}
* An ideal sink could hold VOUT below ground with the pass device off, so a kit diode clamps it
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 vfb vfb_ea sum sum padripple_open

* the error amplifier input draws no DC, so the 0 V source leaves the operating point alone
vinject vfb_ea vfb dc 0 ac 1
iinject 0 vfb_ea dc 0 ac 0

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

* voltage injection, then current injection at the same break
ac dec 40 1 1g
let voltage_ratio = -v(vfb) / v(vfb_ea)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1 1g
let current_ratio = i(vinject) / (1 - i(vinject))

* the gate's own capacitance loads the break at high frequency, so the two ratios are combined
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (current_ratio + 1)
set wr_singlescale
wrdata loop.txt loop_gain
.endc

.end
