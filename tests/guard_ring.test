# layout/guard_ring.py on drawn cases, bad files and the design's layout
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

set work [file join $root build test guard_ring]
file delete -force $work
file mkdir $work

set design_gds [file join $root build gds readout_ota.gds]
exec klayout -zz -r [file join $cases guard_ring_cases.py] -rd out=$work 2>@1

set garbage_gds [file join $work garbage.gds]
set channel [open $garbage_gds wb]
puts -nonewline $channel [string repeat [binary format H* deadbeef00ff13a7] 64]
close $channel

set zero_gds [file join $work zero.gds]
write_text $zero_gds ""

# Every run of the check, as name, GDS and cell
set runs [list design $design_gds readout_ota \
    garbage $garbage_gds readout_ota \
    zero $zero_gds readout_ota \
    missing [file join $work no_such.gds] readout_ota \
    no_cell [file join $work ring_pass.gds] nocell]
foreach path [glob -directory $work ring_*.gds] {
    set name [file rootname [file tail $path]]
    lappend runs $name $path $name
}

# Runs the checks, at most width at once; returns a dict of name to exit status and output lines
proc run_checks {runs width} {
    global root
    set results {}
    set queue $runs
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {3 * $width - 1}]]
        set queue [lrange $queue [expr {3 * $width}] end]
        set channels {}
        foreach {name gds cell} $batch {
            dict set channels $name [open |[list klayout -zz -r [file join $root layout guard_ring.py] \
                -rd gds=$gds -rd cell=$cell 2>@1] r]
        }
        dict for {name channel} $channels {
            set output [read $channel]
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] ne "CHILDSTATUS"} {
                    error "check on $name did not run: $message"
                }
                set status [lindex $code 2]
            }
            dict set results $name [list $status [split [string trim $output] \n]]
        }
    }
    return $results
}

set results [run_checks $runs 8]

proc guard {name} {
    global results
    dict get $results $name
}

# Exit status and last line of the check on a drawn case
proc verdict {name} {
    lassign [guard $name] status lines
    list $status [lindex $lines end]
}

# The line the check prints for a ring
proc ring_line {lines title} {
    set found [lsearch -all -inline -glob $lines "$title: *"]
    if {[llength $found] != 1} {
        error "[llength $found] lines for the $title in: [join $lines { | }]"
    }
    lindex $found 0
}

test guard-pass {a pair inside both rings passes} -body {
    lassign [guard ring_pass] status lines
    list $status [lindex $lines end] \
        [string match "* around 2 of 2 pair gates, Metal1 closed, *" [ring_line $lines "N-well ring"]] \
        [string match "* around 2 of 2 pair gates, Metal1 closed, *" [ring_line $lines "substrate ring"]] \
        [lindex $lines 0]
} -result {0 {guard_ring: pass} 1 1 {pair: 1 PMOS gates on inn, 1 on inp}}

test guard-nwell-gap {one grid step cut across the N-well ring} -body {
    verdict ring_nwell_gap
} -result {1 {guard_ring: fail: N-well ring is open by a gap of 0.005 um}}

test guard-substrate-gap {one grid step cut across the substrate ring} -body {
    verdict ring_substrate_gap
} -result {1 {guard_ring: fail: substrate ring is open by a gap of 0.005 um}}

test guard-gap-measured {a 1 um gap is the widest measured} -body {
    verdict ring_nwell_gap_1um
} -result {1 {guard_ring: fail: N-well ring is open by a gap of 1 um}}

test guard-gap-wide {a gap past 1 um is reported open without a figure} -body {
    verdict ring_nwell_gap_wide
} -result {1 {guard_ring: fail: N-well ring is open: no tie Activ loop around the pair}}

test guard-miss {an N-well ring around one device of the two} -body {
    verdict ring_miss
} -result {1 {guard_ring: fail: N-well ring holds 1 of 2 pair gates}}

test guard-bare-side {no contacts along one side of the N-well ring} -body {
    lassign [guard ring_bare_side] status lines
    list $status [lindex $lines end] \
        [string match "*over the limit at 1 place: (6.8, 1)" [ring_line $lines "N-well ring"]]
} -result {1 {guard_ring: fail: N-well ring has a stretch of 5.44 um without a contact, over 0.34 um} 1}

test guard-metal-gap {one grid step cut across the N-well ring's Metal1} -body {
    verdict ring_metal_gap
} -result {1 {guard_ring: fail: Metal1 over the N-well ring is open}}

test guard-contact-limit {contacts one pitch apart edge to edge pass} -body {
    lassign [guard ring_contact_limit] status lines
    list $status [lindex $lines end] \
        [string match "*, longest stretch without a contact 0.34 um (limit 0.34 um)" [ring_line $lines "N-well ring"]]
} -result {0 {guard_ring: pass} 1}

# The wider gap on the right side, then on the left; each is found where it is.
test guard-contact-over {contacts a grid step past the pitch fail} -body {
    set result {}
    foreach {name x} {ring_contact_over 6.8 ring_contact_over_left -1.8} {
        lassign [guard $name] status lines
        lappend result $status [lindex $lines end] \
            [string match "*over the limit at 1 place: ($x, *" [ring_line $lines "N-well ring"]]
    }
    set result
} -result [lrepeat 2 1 {guard_ring: fail: N-well ring has a stretch of 0.345 um without a contact, over 0.34 um} 1]

test guard-swapped {the substrate ring inside the N-well ring} -body {
    verdict ring_swapped
} -result {1 {guard_ring: fail: the N-well ring is not inside the substrate ring}}

test guard-unlabelled {no label inn} -body {
    verdict ring_unlabelled
} -result {1 {guard_ring: fail: no label inn}}

test guard-no-pair {labels with no PMOS gate on their nets} -body {
    verdict ring_no_pair
} -result {1 {guard_ring: fail: no input pair: no PMOS gate in an N-well on inn or inp}}

test guard-shorted {inn and inp wired together} -body {
    verdict ring_shorted
} -result {1 {guard_ring: fail: inn and inp are one net}}

test guard-empty {a top cell without shapes} -body {
    verdict ring_empty
} -result [list 1 "guard_ring: fail: [file join $work ring_empty.gds]: cell 'ring_empty' is empty"]

test guard-no-cell {a cell the file does not hold} -body {
    verdict no_cell
} -result [list 1 "guard_ring: fail: [file join $work ring_pass.gds]: no cell 'nocell'"]

test guard-garbage {bytes that are no layout} -body {
    lassign [verdict garbage] status line
    list $status [string match "guard_ring: fail: $garbage_gds: unreadable: *" $line]
} -result {1 1}

test guard-zero {a file of no bytes} -body {
    lassign [verdict zero] status line
    list $status [string match "guard_ring: fail: $zero_gds: unreadable: *" $line]
} -result {1 1}

test guard-missing {a file that is not there} -body {
    verdict missing
} -result [list 1 "guard_ring: fail: [file join $work no_such.gds]: no such file"]

# The GDS comes from make gds, and a missing file fails here like any other.
# The pair's gate count comes from the sizes that make gds draws.
test guard-design-pair {the check finds every unit of the design's pair} -body {
    if {![regexp -line {^SIZES\s*\??=\s*(\S+)\s*$} [read_text [file join $root Makefile]] -> sizes]} {
        error "no SIZES line in the Makefile"
    }
    set pair [dict get [json::json2dict [read_text [file join $root $sizes]]] devices pair]
    set gates [expr {[dict get $pair units] * [dict get $pair ng]}]
    lassign [guard design] status lines
    expr {[lindex $lines 0] eq "pair: $gates PMOS gates on inn, $gates on inp"}
} -result 1

test guard-design {the design's pair sits in closed, contacted rings} -body {
    verdict design
} -result {0 {guard_ring: pass}}

cleanupTests
