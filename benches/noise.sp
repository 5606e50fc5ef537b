* padripple output noise density and its sources from .noise, feed-forward path on and off, 10 mA, trimmed code

vsupply supply 0 dc {vdd} ac 1
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* trim pins from {code}, FF_EN set by alter below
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
ren supply EN 1k
rup_ff_en supply FF_EN 1k
rdown_ff_en FF_EN VSS 1e12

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
set num_threads=1

* vectors made before the first analysis are seen from every plot
let total_on = 0
let total_off = 0

* Each noise analysis leaves a spectrum plot and then a totals plot, so the four runs
* below leave their spectra in noise1, noise3, noise5 and noise7.
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V with FF_EN high, so padripple is not regulating"
  quit 1
end
echo "vout_v = $&vout_op"
noise v(VOUT) vsupply dec 20 10 10meg
noise v(VOUT) vsupply dec 20 10 100k
let total_on = noise4.onoise_total

alter rup_ff_en r = 1e12
alter rdown_ff_en r = 1k
op
let vout_op = v(VOUT)
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V with FF_EN low, so padripple is not regulating"
  quit 1
end
echo "vout_off_v = $&vout_op"
noise v(VOUT) vsupply dec 20 10 10meg
noise v(VOUT) vsupply dec 20 10 100k
let total_off = noise8.onoise_total

let noise_on_uv = total_on * 1e6
let noise_off_uv = total_off * 1e6
echo "noise_10_100k_ff_on_uv = $&noise_on_uv"
echo "noise_10_100k_ff_off_uv = $&noise_off_uv"
setplot noise1
wrdata noise_ff_on.txt onoise_spectrum
setplot noise5
wrdata noise_ff_off.txt onoise_spectrum

* every noise source's own spectrum with the path on, for the datasheet's contributors
alter rup_ff_en r = 1k
alter rdown_ff_en r = 1e12
noise v(VOUT) vsupply dec 10 10 10meg 1
setplot noise9
set filetype=ascii
write noise_contributors.raw all
.endc

.end
