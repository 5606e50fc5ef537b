* ffrc_core: feed-forward amplifier, summing amplifier and trim bank

.subckt ffrc_core VIN VSS VREF ea_out pg sum inm FF_EN TRIM0 TRIM1 TRIM2 TRIM3 ib_ff ib_sa enable
xff VIN VSS VREF FF_EN ib_ff ffo enable feedforward_amp
xsa VIN VSS ea_out inm sum pg rb ib_sa enable summing_amp
xtb VIN VSS ffo rb TRIM0 TRIM1 TRIM2 TRIM3 trim_bank
.ends ffrc_core
