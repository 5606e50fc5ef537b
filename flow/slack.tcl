# worst slack of the routed block, each corner asked on its own
set results $::env(TRIM_RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(TRIM_SLOW_LIB)
read_liberty -corner fast $::env(TRIM_FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# the timer answers in seconds
foreach corner {slow fast} {
    foreach side {max min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts [format "worst %s %s %.4f" $corner $side [expr {$slack * 1e9}]]
    }
}
