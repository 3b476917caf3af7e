# OTA operating point: stage-2 load headroom at the top of the output range
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test ota]

# Saturation voltage of the stage-2 load at ss_hot with the output at 0.8 V
proc load2_vdsat {name sizes_file} {
    global work
    set netlist [file join $work $name ota.spice]
    file mkdir [file dirname $netlist]
    exec tclsh [file join $::root bin habsize] netlist ota -sizes $sizes_file -out $netlist
    set op [ota_op [file join $work $name] $netlist $sizes_file ss_hot 0.5]
    if {abs([lindex [dict get $op out_v] 0] - 0.8) > 0.01} {
        error "output did not settle at 0.8 V"
    }
    lindex [dict get $op load2_vdsat_v] 0
}

test load2-headroom {the design's stage-2 load saturates within 0.15 V at ss_hot} -body {
    set vdsat [load2_vdsat design [file join $root design readout_ota.sizes.json]]
    list [expr {$vdsat <= 0.15}] [format %.4f $vdsat]
} -match glob -result {1 *}

test load2-headroom-dense {a slightly denser load is just past 0.15 V} -body {
    set vdsat [load2_vdsat dense [file join $cases sizes_load2_dense.json]]
    list [expr {$vdsat <= 0.15}] [format %.4f $vdsat]
} -match glob -result {0 0.15*}

cleanupTests
