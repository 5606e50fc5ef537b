* padripple output with the feed-forward path off and over the trim codes

* supply and reference
vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* logic pins, set by alter below
rup_trim0 supply TRIM0 1e12
rdown_trim0 TRIM0 VSS 1k
rup_trim1 supply TRIM1 1e12
rdown_trim1 TRIM1 VSS 1k
rup_trim2 supply TRIM2 1e12
rdown_trim2 TRIM2 VSS 1k
rup_trim3 supply TRIM3 1k
rdown_trim3 TRIM3 VSS 1e12
ren supply EN 1k
rup_ff_en supply FF_EN 1k
rdown_ff_en FF_EN VSS 1e12

* output
cout VOUT esr 1u
resr esr VSS 50m
iload VOUT VSS 0
* The ideal sink would hold VOUT at a negative voltage with the pass device off, a second
* solution that real loads do not have, so a kit diode clamps VOUT near ground.
xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

.include ../spice/padripple.spice
xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple

* the bias core has a zero-current state, so the operating point is steered off it
.nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9

.control
set noaskquit

* A vector made before the first analysis is visible from every plot, so the
* running figures start here.
let shift = 0
let error = 0

* DC shift over the 16 codes at the corner's supply
foreach ff 1 0
  let ff_up = $ff * 1k + (1 - $ff) * 1e12
  let ff_down = (1 - $ff) * 1k + $ff * 1e12
  alter rup_ff_en r = $&ff_up
  alter rdown_ff_en r = $&ff_down
  foreach load 0 10e-3
    alter iload dc = $load
    let low = 10
    let high = -10
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let weight = 1
      foreach pin trim0 trim1 trim2 trim3
        let bit = floor($code / weight) - 2 * floor($code / (2 * weight))
        let up = bit * 1k + (1 - bit) * 1e12
        let down = (1 - bit) * 1k + bit * 1e12
        alter rup_$pin r = $&up
        alter rdown_$pin r = $&down
        let weight = 2 * weight
      end
      op
      let vout_op = v(VOUT)
      if vout_op < 1.1 | vout_op > 1.3
        echo "Error: VOUT is $&vout_op V at code $code, FF_EN $ff, $load A, so padripple is not regulating"
        quit 1
      end
      let vout = v(VOUT)
      if vout < low
        let low = vout
      end
      if vout > high
        let high = vout
      end
    end
    let spread = high - low
    echo "ff_en $ff, load $load A: vout $&low .. $&high over the codes"
    if spread > shift
      let shift = spread
    end
  end
end

* output error with the feed-forward path off, codes 0, 8 and 15
alter rup_ff_en r = 1e12
alter rdown_ff_en r = 1k
foreach code 0 8 15
  let weight = 1
  foreach pin trim0 trim1 trim2 trim3
    let bit = floor($code / weight) - 2 * floor($code / (2 * weight))
    let up = bit * 1k + (1 - bit) * 1e12
    let down = (1 - bit) * 1k + bit * 1e12
    alter rup_$pin r = $&up
    alter rdown_$pin r = $&down
    let weight = 2 * weight
  end
  foreach load 0 5e-3 10e-3
    alter iload dc = $load
    dc vsupply 1.62 1.98 0.04
    let deviation = vecmax(abs(v(VOUT) - 1.2))
    echo "ff_en 0, code $code, load $load A: vout error $&deviation"
    if deviation > error
      let error = deviation
    end
  end
end

let code_shift_mv = shift * 1e3
let vout_error_ff_off_mv = error * 1e3
echo "code_shift_mv = $&code_shift_mv"
echo "vout_error_ff_off_mv = $&vout_error_ff_off_mv"
.endc

.end
