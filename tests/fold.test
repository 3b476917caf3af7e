# Folding sinks against the tail: each sink must carry 1.2 times the tail
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test fold]
set design_netlist [file join $root design readout_ota.spice]
set fold_corners {tt ss_hot ff_cold ss_cold ff_hot}

# Total gate width of a role in the sizes
proc role_width {devices role} {
    expr {[dict get $devices $role w] * [dict get $devices $role units]}
}

# Tail and one side's sink current at each corner, as corner {tail sink}
proc fold_currents {} {
    global work design_netlist fold_corners fold_figures
    if {[info exists fold_figures]} {
        return $fold_figures
    }
    set fields [list @TAIL@ [unit_sum $design_netlist MPT ids abs(%s)] \
        @SINK@ [unit_sum $design_netlist MNS1 ids abs(%s)]]
    set fold_figures {}
    foreach corner $fold_corners {
        set folder [file join $work $corner]
        set deck [ota_deck ota_fold.sp $folder $design_netlist $corner $fields]
        set figures [habsize::spice::figures [habsize::spice::run $deck $folder] {tail_a sink_a}]
        dict set fold_figures $corner [list [dict get $figures tail_a] [dict get $figures sink_a]]
    }
    return $fold_figures
}

# Corners whose sink carries less than limit times the tail, with that ratio,
# and the least ratio over all corners
proc ratio_short {currents limit} {
    if {![dict size $currents]} {
        error "no currents"
    }
    set short {}
    set least {}
    dict for {corner pair} $currents {
        if {[llength $pair] != 2} {
            error "$corner: tail and sink expected, got '$pair'"
        }
        lassign $pair tail sink
        number "$corner tail" $tail
        number "$corner sink" $sink
        if {$tail <= 0} {
            error "$corner: tail current $tail"
        }
        set ratio [expr {$sink / $tail}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
        if {$ratio < $limit} {
            lappend short $corner [format %.3f $ratio]
        }
    }
    list $short [format %.3f $least]
}

# Ratio check
test ratio-under {1.199 is short of 1.2} -body {
    ratio_short {tt {10e-6 11.99e-6}} 1.2
} -result {{tt 1.199} 1.199}

test ratio-over {1.201 passes} -body {
    ratio_short {tt {10e-6 12.01e-6}} 1.2
} -result {{} 1.201}

test ratio-least-last {the least ratio decides when it comes last} -body {
    ratio_short {tt {10e-6 15e-6} ss_hot {10e-6 11e-6}} 1.2
} -result {{ss_hot 1.100} 1.100}

test ratio-least-first {the least ratio decides when it comes first} -body {
    ratio_short {ss_hot {10e-6 11e-6} tt {10e-6 15e-6}} 1.2
} -result {{ss_hot 1.100} 1.100}

test ratio-missing {a corner without its sink current is an error} -body {
    ratio_short {tt {10e-6}} 1.2
} -returnCodes error -result {tt: tail and sink expected, got '10e-6'}

test ratio-garbled {a current that is no number is an error} -body {
    ratio_short {tt {10e-6 l2e-6}} 1.2
} -returnCodes error -result {tt sink: 'l2e-6' is not a number}

# The sinks mirror MNB1 by their width; the tail mirrors MNB2's share of the
# reference through the PMOS diode MPB1, all at equal lengths. The simulated
# tail is higher, mostly because MNB2's drain sits at pbias, far above MNB1's.
test ratio-hand {at tt the sink and tail currents lie within 40 % of the mirror ratios} -body {
    set sizes [habsize::sizes::read [file join $root design readout_ota.sizes.json]]
    set devices [dict get $sizes devices]
    set sink_hand [expr {10e-6 * [role_width $devices sink] / [role_width $devices bias_n]}]
    set branch [expr {10e-6 * [role_width $devices bias_m] / [role_width $devices bias_n]}]
    set tail_hand [expr {$branch * [role_width $devices tail] / [role_width $devices bias_p]}]
    lassign [dict get [fold_currents] tt] tail sink
    puts "ratio-hand: sink [format %.1f [expr {$sink * 1e6}]] uA against [format %.1f [expr {$sink_hand * 1e6}]] uA,\
        tail [format %.1f [expr {$tail * 1e6}]] uA against [format %.1f [expr {$tail_hand * 1e6}]] uA"
    list [within $sink $sink_hand 0.4] [within $tail $tail_hand 0.4]
} -result {1 1}

test sink-tail-ratio {each sink carries at least 1.2 times the tail at five corners} -body {
    set currents [fold_currents]
    dict for {corner pair} $currents {
        lassign $pair tail sink
        puts "sink-tail-ratio $corner: tail [format %.1f [expr {$tail * 1e6}]] uA, sink [format %.1f [expr {$sink * 1e6}]] uA"
    }
    lindex [ratio_short $currents 1.2] 0
} -result {}

cleanupTests
