* padripple output with the feed-forward path off and over the trim codes

* supply and reference
vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* logic pins, each through 1 kOhm from the supply times a level of 0 (low) or 1 (high) that the
* control section sets
rpin_trim0 drv_trim0 TRIM0 1k
bdrv_trim0 drv_trim0 VSS V = v(supply) * v(bit_trim0)
vbit_trim0 bit_trim0 VSS 0
rpin_trim1 drv_trim1 TRIM1 1k
bdrv_trim1 drv_trim1 VSS V = v(supply) * v(bit_trim1)
vbit_trim1 bit_trim1 VSS 0
rpin_trim2 drv_trim2 TRIM2 1k
bdrv_trim2 drv_trim2 VSS V = v(supply) * v(bit_trim2)
vbit_trim2 bit_trim2 VSS 0
rpin_trim3 drv_trim3 TRIM3 1k
bdrv_trim3 drv_trim3 VSS V = v(supply) * v(bit_trim3)
vbit_trim3 bit_trim3 VSS 0
rpin_ff_en drv_ff_en FF_EN 1k
bdrv_ff_en drv_ff_en VSS V = v(supply) * v(bit_ff_en)
vbit_ff_en bit_ff_en VSS 0
ren supply EN 1k

* output
cout VOUT esr 1u
resr esr VSS 50m
vload VOUT sink 0
iload sink VSS 0
* The ideal sink would hold VOUT at a negative voltage with the pass device off, a second
* solution that real loads do not have, so a kit diode clamps VOUT near ground.
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit
option noinit

* Under the kit's ngspice mode every operating point, and every point of a dc sweep, starts
* cold, and this regulator's cold operating point needs gmin stepping. So the codes and the
* line are swept in transients, each from one operating point. A source's dc value sets the
* operating point, so it is set with the time function. $& writes a number with six digits,
* so every time below is written exactly in six.

* A vector made before the first analysis is visible from every plot, so the
* running figures and the schedules start here.
let shift = 0
let error = 0

* DC shift over the 16 codes at the corner's supply. The trim pins count through the codes, one
* code every 800 us, four times: FF_EN high at no load, FF_EN high at 10 mA, FF_EN low at 10 mA,
* FF_EN low at no load. VOUT is taken as its mean over the last quarter of each code. The output
* settles to 10 uV in about 100 us after a code, but slowly after the load falls to none: with
* 400 us a code, the first code at no load read 20 uV low at fast.
let slot = 800e-6
compose block_ff values 1 1 0 0
compose block_load values 0 10e-3 10e-3 0
let t16 = 16 * slot
let t32 = 32 * slot
let t48 = 48 * slot
let t64 = 64 * slot
let t16e = t16 + 1e-6
let t32e = t32 + 1e-6
let t48e = t48 + 1e-6
let slot_max = slot / 10

* Output error with the feed-forward path off, codes 0, 8 and 15, a transient for each code with
* the dc bench's schedule: from the operating point at 1.8 V and no load, VIN falls to 1.62 V,
* rises to 1.98 V at 0 mA, the load moves to 5 mA, VIN falls at 5 mA, the load moves to 10 mA and
* VIN rises at 10 mA. Each 0.36 V ramp takes 50 ms in 100 steps or more and is read from 2 ms
* before it to 2 ms after it, at a steady load, so both ends are settled.
let sweep = 50e-3
let edge = 50e-6
let hold = 2e-3
let t1 = sweep / 2
let t2 = t1 + hold
let t3 = t2 + sweep
let t4 = t3 + hold
let t5 = t4 + edge
let t6 = t5 + hold
let t7 = t6 + sweep
let t8 = t7 + hold
let t9 = t8 + edge
let t10 = t9 + hold
let t11 = t10 + sweep
let t12 = t11 + hold
let sweep_max = sweep / 100
compose loads values 0 5e-3 10e-3
compose starts values $&t2 $&t6 $&t10
compose stops values $&t4 $&t8 $&t12

* the code counter: bit n is a square wave of period 2^(n+1) slots, with 1 us edges
let weight = 1
foreach pin trim0 trim1 trim2 trim3
  let width = weight * slot
  let pw = width - 1e-6
  let period = 2 * width
  alter vbit_$pin pulse = [ 0 1 $&width 1e-6 1e-6 $&pw $&period ]
  let weight = 2 * weight
end
alter vbit_ff_en dc = 1
alter vbit_ff_en pwl = [ 0 1 $&t32 1 $&t32e 0 ]
alter iload pwl = [ 0 0 $&t16 0 $&t16e 10e-3 $&t48 10e-3 $&t48e 0 ]

* a run that fails leaves these at 0, which the regulation checks refuse
let vout_op = 0
let vout_code = 0
save VOUT supply TRIM0 TRIM1 TRIM2 TRIM3 FF_EN vload#branch
tran 1e-7 $&t64 0 $&slot_max
let vout_op = v(VOUT)[0]
if vout_op < 1.1 | vout_op > 1.3
  echo "Error: VOUT is $&vout_op V at the operating point, code 0, FF_EN 1, no load, so padripple is not regulating"
  quit 1
end

let block = 0
while block < 4
  let ff = block_ff[block]
  let load = block_load[block]
  let low = 10
  let high = -10
  let code = 0
  while code < 16
    let tend = (16 * block + code + 1) * slot
    let last = (time ge tend - slot / 4) * (time le tend)
    let vout_code = 0
    let vout_code = mean(v(VOUT) * last) / mean(last)
    if vout_code < 1.1 | vout_code > 1.3
      echo "Error: VOUT is $&vout_code V at code $&code, FF_EN $&ff, $&load A, so padripple is not regulating"
      quit 1
    end
    * the pins and the load must be those of the code and the block
    let pins = 0
    let weight = 1
    foreach pin trim0 trim1 trim2 trim3
      let level = mean(v($pin) / v(supply) * last) / mean(last)
      let pins = pins + weight * (level gt 0.5)
      let weight = 2 * weight
    end
    let level = mean(v(FF_EN) / v(supply) * last) / mean(last)
    let drawn = mean(i(vload) * last) / mean(last)
    if pins ne code | (level gt 0.5) ne ff | abs(drawn - load) gt 1e-6 + 1e-3 * load
      echo "Error: the pins read code $&pins and FF_EN $&level and the load $&drawn A where code $&code, FF_EN $&ff and $&load A were set"
      quit 1
    end
    if vout_code < low
      let low = vout_code
    end
    if vout_code > high
      let high = vout_code
    end
    let code = code + 1
  end
  let spread = high - low
  echo "ff_en $&ff, load $&load A: vout $&low .. $&high over the codes"
  if spread > shift
    let shift = spread
  end
  let block = block + 1
end

* the line sweeps with FF_EN low
alter vsupply dc = 1.8
alter vsupply pwl = [ 0 1.8 $&t1 1.62 $&t2 1.62 $&t3 1.98 $&t6 1.98 $&t7 1.62 $&t10 1.62 $&t11 1.98 $&t12 1.98 ]
alter iload dc = 0
alter iload pwl = [ 0 0 $&t4 0 $&t5 5e-3 $&t8 5e-3 $&t9 10e-3 ]
alter vbit_ff_en dc = 0
alter vbit_ff_en pwl = [ 0 0 1 0 ]
foreach code 0 8 15
  let weight = 1
  foreach pin trim0 trim1 trim2 trim3
    let bit = floor($code / weight) - 2 * floor($code / (2 * weight))
    alter vbit_$pin dc = $&bit
    alter vbit_$pin pwl = [ 0 $&bit 1 $&bit ]
    let weight = 2 * weight
  end
  let vout_op = 0
  save VOUT supply TRIM0 TRIM1 TRIM2 TRIM3 FF_EN vload#branch
  tran 1e-6 $&t12 0 $&sweep_max
  let vout_op = v(VOUT)[0]
  if vout_op < 1.1 | vout_op > 1.3
    echo "Error: VOUT is $&vout_op V at code $code, FF_EN 0, 1.8 V, so padripple is not regulating"
    quit 1
  end
  let k = 0
  while k < 3
    let load = loads[k]
    * 1 inside the ramp, which starts and ends on time points (they are the source's corners)
    let inside = (time ge starts[k]) * (time le stops[k])
    let outside = 1 - inside
    let deviation = vecmax(abs(v(VOUT) - 1.2) * inside)
    echo "ff_en 0, code $code, load $&load A: vout error $&deviation"
    * the ramp must cover the line at the load and code set
    let vin_low = vecmin(v(supply) * inside + 10 * outside)
    let vin_high = vecmax(v(supply) * inside)
    let drawn = mean(i(vload) * inside) / mean(inside)
    let pins = 0
    let weight = 1
    foreach pin trim0 trim1 trim2 trim3
      let level = mean(v($pin) / v(supply) * inside) / mean(inside)
      let pins = pins + weight * (level gt 0.5)
      let weight = 2 * weight
    end
    let level = mean(v(FF_EN) / v(supply) * inside) / mean(inside)
    if vin_low gt 1.6201 | vin_high lt 1.9799 | abs(drawn - load) gt 1e-6 + 1e-3 * load | pins ne $code | level gt 0.5
      echo "Error: the ramp covers $&vin_low to $&vin_high V at $&drawn A, code $&pins and FF_EN $&level, where 1.62 to 1.98 V, $&load A, code $code and FF_EN 0 were set"
      quit 1
    end
    if deviation > error
      let error = deviation
    end
    let k = k + 1
  end
end

let code_shift_mv = shift * 1e3
let vout_error_ff_off_mv = error * 1e3
echo "code_shift_mv = $&code_shift_mv"
echo "vout_error_ff_off_mv = $&vout_error_ff_off_mv"
.endc

.end
