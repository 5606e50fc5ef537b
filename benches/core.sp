* ffrc_core summing amplifier closed-loop bandwidth, ea_out to pg, into the pass gate

* supply and reference
vsupply supply 0 {vdd}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k

* code 8, feed-forward on
rtrim0 VSS TRIM0 1k
rtrim1 VSS TRIM1 1k
rtrim2 VSS TRIM2 1k
rtrim3 supply TRIM3 1k
rffen supply FF_EN 1k
ren supply enable 1k

* bias sinks of 1 uA, each with 20 MOhm across it for the sink's output resistance
iff ib_ff VSS dc 1u
rff ib_ff VSS 20meg
isa ib_sa VSS dc 1u
rsa ib_sa VSS 20meg

* ea_out driven directly; sum and inm joined as in the regulator
vea ea_out VSS dc 0.5 ac 1
xdut VIN VSS VREF ea_out pg sum sum FF_EN TRIM0 TRIM1 TRIM2 TRIM3 ib_ff ib_sa enable ffrc_core

* pass gate stand-in: a kit MIM of 3.56 pF for its gate capacitance and 10 kOhm for its
* resistive part, returned to pg's own level so that it draws no DC current
xgate pg VIN sky130_fd_pr__cap_mim_m3_1 W=42 L=42 MF=1
rgate pg return 10k
vreturn return VSS dc 0.9

.control
set noaskquit

* ea_out level that puts pg 0.9 V below VIN, near the pass device's gate voltage at 10 mA
alter rgate = 1e12
dc vea 0.1 1.2 0.005
let pg_target = v(VIN)[0] - 0.9
meas dc ea_level find v(ea_out) when v(pg)=$&pg_target
set ea_value = $&ea_level
alter vea dc = $ea_value
op
set pg_value = $&v(pg)
alter vreturn dc = $pg_value
alter rgate = 10k

ac dec 50 1k 1g
meas ac gain_low_db find vdb(pg) at=10k
let corner_db = gain_low_db - 3
meas ac bandwidth when vdb(pg)=$&corner_db fall=1
let sa_bw_mhz = bandwidth / 1e6
echo "ea_out level $ea_value V, pg level $pg_value V, low-frequency gain $&gain_low_db dB"
print sa_bw_mhz
.endc

.end
