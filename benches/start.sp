* bias start-up from a supply ramp, or from EN rising {en_delay} after the ramp

vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply VIN 0.1
vss VSS 0 0

* EN follows the supply when en_delay is 0, else it rises with a 1 ns edge that long after the ramp
.param en_delay = 0
.param en_ramp = {en_delay > 0 ? 0 : vdd}
ven en_drive 0 dc {vdd} pwl(0 0 {ramp} {en_ramp} {ramp + en_delay + 1n} {en_ramp} {ramp + en_delay + 2n} {vdd})
ren en_drive EN 1k
xbias VIN VSS ib_ea ib_ff ib_sa EN ib_ss enable shutdown run bias

* output loads, one 2/2 diode each as in the consuming blocks
vload_ea load_ea ib_ea 0
vload_ff load_ff ib_ff 0
vload_sa load_sa ib_sa 0
vload_ss load_ss ib_ss 0
XMload_ea load_ea load_ea VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2
XMload_ff load_ff load_ff VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2
XMload_sa load_sa load_sa VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2
XMload_ss load_ss load_ss VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2

* The nodeset steers op to the running state. With uic, ngspice would also take it as the
* starting point of the transient, so the .ic puts those two nets back at 0.
.nodeset v(xbias.nb)=0.7 v(xbias.pb)={vdd - 0.9}
.ic v(xbias.nb)=0 v(xbias.pb)=0

.csparam tstop = {ramp + en_delay + 200u}
.csparam tstep = {(ramp + en_delay + 200u) / 2000}

.control
* Each output is one unit of the five in the reference diode, so the reference is five times
* the mean output current. The start-up current is the injector's own drain current.
op
let iref_op = 5 * (i(vload_ea) + i(vload_ff) + i(vload_sa)) / 3
set iref_op = $&iref_op

save all @m.xbias.xms1.msky130_fd_pr__nfet_01v8[id]
tran $&tstep $&tstop uic
let last = length(time) - 1
let iref_end = 5 * (i(vload_ea)[last] + i(vload_ff)[last] + i(vload_sa)[last]) / 3
let startup = abs(@m.xbias.xms1.msky130_fd_pr__nfet_01v8[id])
let startup_end = startup[last]
let iref_op = $iref_op

* ratio, zeroed outside the window or with the injector still on
* Every test sits inside the start-up check, so a missing probe leaves the ratio at 0.
let bias_ratio = 0
if startup_end lt 0.01 * iref_end
  if iref_op ge 3e-6
    if iref_op le 8e-6
      if iref_end lt iref_op
        let bias_ratio = iref_end / iref_op
      else
        let bias_ratio = iref_op / iref_end
      end
    end
  end
end

let iref_op_ua = iref_op * 1e6
let iref_end_ua = iref_end * 1e6
let startup_end_na = startup_end * 1e9
echo "iref_op_ua = $&iref_op_ua"
echo "iref_end_ua = $&iref_end_ua"
echo "startup_end_na = $&startup_end_na"
echo "bias_ratio = $&bias_ratio"

* run must be high at the end, so the start guard has let pg go
let run_end = v(run)[last]
let ready_flag = 0
if run_end gt 0.9 * v(VIN)[last]
  let ready_flag = 1
end
echo "ready_flag = $&ready_flag"
.endc

.end
