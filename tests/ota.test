# OTA operating point: stage-2 load headroom at the top of the output range
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test ota]
set ota_sizes [habsize::sizes::read [file join $root design readout_ota.sizes.json]]

# Greatest saturation voltage over the stage-2 load units at ss_hot, output at 0.8 V
proc load2_vdsat {name sizes} {
    global work
    set netlist [netlist_of $sizes [file join $work $name ota.spice]]
    set op [ota_op [file join $work $name] $netlist ss_hot 0.5]
    if {[llength [level_misses {0.8} [dict get $op out_v] 0.01]]} {
        error "output settled at [dict get $op out_v] V, not 0.8 V"
    }
    set greatest 0
    foreach value [dict get $op load2_vdsat_v] {
        set greatest [expr {max($greatest, $value)}]
    }
    return $greatest
}

# The design's sizes with the PMOS bias diode narrowed by scale. MP6 shares
# its gate with the diode, so its current density follows the diode's, while
# the load's own width and unit count leave its VDSAT where it was.
proc denser {scale} {
    global ota_sizes
    set sizes $ota_sizes
    set fingers [dict get $sizes devices bias_p ng]
    set finger [format %.2f [expr {[dict get $sizes devices bias_p w] * $scale / $fingers}]]
    dict set sizes devices bias_p w [format %.2f [expr {$finger * $fingers}]]
    return $sizes
}

test load2-headroom {the design's stage-2 load saturates within 0.15 V at ss_hot} -body {
    set vdsat [load2_vdsat design $ota_sizes]
    list [expr {$vdsat <= 0.15}] [format %.4f $vdsat]
} -match glob -result {1 *}

# Narrow the diode in 10 % steps until the load is past 0.15 V, at most 12
# steps. The first case past lands within one step of the limit and the one
# before it is the case just under.
test load2-headroom-dense {a slightly denser load is just past 0.15 V} -body {
    set under [load2_vdsat design $ota_sizes]
    set scale 1.0
    for {set step 1} {$step <= 12} {incr step} {
        set scale [expr {$scale * 0.9}]
        set vdsat [load2_vdsat dense$step [denser $scale]]
        if {$vdsat > 0.15} break
        set under $vdsat
    }
    puts "load2-headroom-dense: bias_p w [dict get [denser $scale] devices bias_p w] um,\
        VDSAT [format %.4f $vdsat] V, [format %.4f $under] V one step before"
    list [expr {$vdsat <= 0.15}] [expr {$vdsat < 0.155}] [expr {$under <= 0.15}]
} -result {0 1 1}

# Greatest supply current over the printed values, in uA
proc supply_greatest {values} {
    if {![llength $values]} {
        error "no supply current printed"
    }
    set greatest {}
    foreach value $values {
        number supply_a $value
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    expr {$greatest * 1e6}
}

test supply-greatest-last {the greater current decides when it comes last} -body {
    expr {[supply_greatest {0.00029 0.0003001}] > 300}
} -result 1

test supply-greatest-first {the greater current decides when it comes first} -body {
    expr {[supply_greatest {0.0003001 0.00029}] > 300}
} -result 1

test supply-under {299.9 uA is within 300 uA} -body {
    expr {[supply_greatest {0.0002999}] > 300}
} -result 0

test supply-missing {no value is an error} -body {
    supply_greatest {}
} -returnCodes error -result {no supply current printed}

test supply-garbled {a value that is no number is an error} -body {
    supply_greatest {0.00029 3OOe-6}
} -returnCodes error -match glob -result {supply_a*not a number}

# The budget's 300 uA at ff_cold, bias branches and the 10 uA into ibias included
test supply-ff-cold {the OTA draws at most 300 uA at ff_cold at both output levels} -body {
    set netlist [netlist_of $ota_sizes [file join $work supply ota.spice]]
    set values {}
    foreach offset {0 0.5} {
        set op [ota_op [file join $work supply $offset] $netlist ff_cold $offset]
        lappend values {*}[dict get $op supply_a]
    }
    set greatest [supply_greatest $values]
    puts "supply-ff-cold: [lmap value $values {format %.1f [expr {$value * 1e6}]}] uA"
    list [expr {$greatest <= 300}] [format %.1f $greatest]
} -match glob -result {1 *}

cleanupTests
