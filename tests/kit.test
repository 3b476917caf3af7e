# Every place that takes a kit name refuses one that is not on this machine
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc make_status {args} {
    global root
    set status 0
    if {[catch {exec make -C $root -B {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test make-netlist-nokit {make with KIT=nokit stops at the netlist with the kit named} -body {
    lassign [make_status KIT=nokit netlists] status output
    list [expr {$status != 0}] [regexp {habsize: unknown kit 'nokit'} $output]
} -result {1 1}

test make-layout-nokit {make with KIT=nokit stops at the layout with the kit named} -body {
    # the sizes stand as built, so that the layout step is the one run
    lassign [make_status KIT=nokit -o build/design/readout_ota.sizes.json -o build/design/readout_channel.sizes.json build/gds/readout_ota.gds] status output
    list [expr {$status != 0}] [regexp {readout.py: unknown kit 'nokit'} $output]
} -result {1 1}

test spice-nokit {the ngspice runner refuses an unknown kit} -body {
    habsize::spice::kit_init nokit
} -returnCodes error -result {unknown kit 'nokit': habsize knows ihp-sg13g2 only}

cleanupTests
