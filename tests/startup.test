# Bias start-up: the bias lines after a supply ramp against the operating point
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test startup]
set design_netlist [file join $root design readout_ota.spice]
set bias_lines {ibias vcn vcp pbias}

# Operating point and end of the ramp for each bias line of one run; a run is
# kept under its name for the tests that follow
proc startup {name netlist corner {template ota_startup.sp} {fields {}}} {
    global work bias_lines startup_runs
    if {[info exists startup_runs($name)]} {
        return $startup_runs($name)
    }
    set folder [file join $work $name]
    set deck [ota_deck $template $folder $netlist $corner $fields]
    set names {}
    foreach line $bias_lines {
        lappend names op_${line}_v end_${line}_v
    }
    set figures [habsize::spice::figures [habsize::spice::run $deck $folder] $names]
    set op {}
    set end {}
    foreach line $bias_lines {
        dict set op $line [dict get $figures op_${line}_v]
        dict set end $line [dict get $figures end_${line}_v]
    }
    puts "startup $name: op $op, end of ramp $end"
    set startup_runs($name) [list $op $end]
}

# Bias lines whose end value is more than limit from the reference, with both values
proc startup_misses {reference end limit} {
    global bias_lines
    set misses {}
    foreach line $bias_lines {
        foreach {figures which} [list $reference reference $end end] {
            if {![dict exists $figures $line]} {
                error "$which value of $line missing"
            }
            number "$which value of $line" [dict get $figures $line]
        }
        set want [dict get $reference $line]
        set got [dict get $end $line]
        if {abs($got - $want) > $limit} {
            lappend misses $line $want $got
        }
    }
    return $misses
}

# The design's netlist without the MPB2 units, so nothing feeds vcn
proc unfed_vcn {} {
    global work design_netlist
    set text [read_text $design_netlist]
    if {![regsub -all -line {^XMPB2[a-z]+ .*\n} $text {} text]} {
        error "netlist has no MPB2 units to remove"
    }
    set path [file join $work unfed_vcn.spice]
    write_text $path $text
    return $path
}

# Comparison
set sample_reference {ibias 0.35 vcn 0.55 vcp 0.40 pbias 0.68}

test misses-none {end values within 3 mV pass} -body {
    startup_misses $sample_reference {ibias 0.3529 vcn 0.5471 vcp 0.40 pbias 0.68} 0.003
} -result {}

test misses-high {an end value 3.1 mV high is a miss} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.5531 vcp 0.40 pbias 0.68} 0.003
} -result {vcn 0.55 0.5531}

test misses-low {an end value 3.1 mV low is a miss} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 vcp 0.40 pbias 0.6769} 0.003
} -result {pbias 0.68 0.6769}

test misses-missing {a bias line without an end value is an error} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 pbias 0.68} 0.003
} -returnCodes error -result {end value of vcp missing}

test misses-garbled {an end value that is no number is an error} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 vcp 0.4O pbias 0.68} 0.003
} -returnCodes error -result {end value of vcp: '0.4O' is not a number}

# Design netlist: 1.08 V at ss_hot, 1.32 V at ff_cold
test startup-low-supply {every bias line comes up to its operating point on a ramp to 1.08 V} -body {
    lassign [startup design_ss_hot $design_netlist ss_hot] op end
    startup_misses $op $end 0.003
} -result {}

test startup-high-supply {every bias line comes up to its operating point on a ramp to 1.32 V} -body {
    lassign [startup design_ff_cold $design_netlist ff_cold] op end
    startup_misses $op $end 0.003
} -result {}

# The copy is held against the design's operating point. Its own operating
# point has vcn near 0 V too, and against that the fault would show only
# while the floating node drifts. pbias goes too, because MNB2's cascode
# hangs from vcn.
test startup-unfed {with MPB2 removed, vcn stays far from the design's operating point} -body {
    set netlist [unfed_vcn]
    set caught {}
    foreach corner {ss_hot ff_cold} {
        lassign [startup design_$corner $design_netlist $corner] op
        lassign [startup unfed_$corner $netlist $corner] -> end
        set lines {}
        foreach {line want got} [startup_misses $op $end 0.003] {
            lappend lines $line
        }
        if {"vcn" in $lines} {
            lappend caught $corner
        }
    }
    return $caught
} -result {ss_hot ff_cold}

# The readout's shared bias, 3 us after the ramp ends. At ss, -40 C the
# pbias branch's cascode waits for vcn, which waits for pbias, so the bias
# leaves its off state only as leakage charges vcn (review P2).
proc readout_startup {corner} {
    global root
    startup readout_$corner [file join $root design readout.spice] $corner readout_startup.sp \
        [list @CHANNEL@ [file join $root design readout_channel.spice]]
}

foreach corner {tt ss_hot ff_cold ss_cold} {
    test startup-readout-$corner "the readout's bias lines come up to their operating point within 3 us of the ramp at $corner" -body {
        lassign [readout_startup $corner] op end
        startup_misses $op $end 0.003
    } -result {}
}

test startup-ota-ss_cold {the OTA cell's bias lines come up to their operating point on a ramp to 1.08 V at -40 C} -body {
    lassign [startup design_ss_cold $design_netlist ss_cold] op end
    startup_misses $op $end 0.003
} -result {}

cleanupTests
