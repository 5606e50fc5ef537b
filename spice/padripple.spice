* padripple: 1.2 V LDO with feed-forward ripple cancellation

* vfb/vfb_ea and sum/inm are joined in padripple; the loop benches open them here
.subckt padripple_open VIN VSS VREF VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 vfb vfb_ea sum inm
xbias VIN VSS ib_ea ib_ff ib_sa bias
xea VIN VSS vfb_ea VREF ea_out ib_ea error_amp
xcore VIN VSS VREF ea_out pg sum inm FF_EN TRIM0 TRIM1 TRIM2 TRIM3 ib_ff ib_sa ffrc_core
xpass VIN VSS pg VOUT vfb pass_stage
.ends padripple_open

.subckt padripple VIN VSS VREF VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3
xreg VIN VSS VREF VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 vfb vfb sum sum padripple_open
.ends padripple
