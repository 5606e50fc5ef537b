* padripple: 1.2 V LDO with feed-forward ripple cancellation

* vfb/vfb_ea and sum/inm are joined in padripple; the loop benches open them here
.subckt padripple_open VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 vfb vfb_ea sum inm
xbias VIN VSS ib_ea ib_ff ib_sa EN ib_ss enable shutdown run bias
xss VIN VSS VREF ib_ss enable run ramp vfb sum soft_start
xea VIN VSS vfb_ea VREF ea_out ib_ea ramp error_amp
xcore VIN VSS VREF ea_out pg sum inm FF_EN TRIM0 TRIM1 TRIM2 TRIM3 ib_ff ib_sa enable ffrc_core
xpass VIN VSS pg VOUT vfb run shutdown pass_stage
.ends padripple_open

.subckt padripple VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3
xreg VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 vfb vfb sum sum padripple_open
.ends padripple
