# layout/guard_ring.py on drawn cases, bad files and the design's layout
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

set work [file join $root build test guard_ring]
file delete -force $work
file mkdir $work

set design_gds [file join $root build gds readout_ota.gds]
set channel_gds [file join $root build gds readout_channel.gds]
set readout_gds [file join $root build gds readout.gds]
exec klayout -zz -r [file join $cases guard_ring_cases.py] -rd out=$work 2>@1

set garbage_gds [file join $work garbage.gds]
set channel [open $garbage_gds wb]
puts -nonewline $channel [string repeat [binary format H* deadbeef00ff13a7] 64]
close $channel

set zero_gds [file join $work zero.gds]
write_text $zero_gds ""

# Runs KLayout on each job, a name and the arguments after -zz, at most width at
# once; returns a dict of name to exit status and output lines
proc run_klayout {jobs width} {
    set results {}
    set queue $jobs
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {2 * $width - 1}]]
        set queue [lrange $queue [expr {2 * $width}] end]
        set channels {}
        foreach {name arguments} $batch {
            dict set channels $name [open |[list klayout -zz {*}$arguments 2>@1] r]
        }
        dict for {name channel} $channels {
            set output [read $channel]
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] ne "CHILDSTATUS"} {
                    error "KLayout on $name did not run: $message"
                }
                set status [lindex $code 2]
            }
            dict set results $name [list $status [split [string trim $output] \n]]
        }
    }
    return $results
}

# Faults made in copies of the design's layouts. Channel 1 is placed left of
# channel 2, so the readout's first N-well loop from the left is channel 1's.
set edits [list \
    readout_cut1 $readout_gds readout {cut=1 gap=0.5} \
    readout_cut2 $readout_gds readout {cut=2 gap=0.5} \
    readout_no_vref $readout_gds readout {unlabel=vref} \
    channel_no_in $channel_gds readout_channel {unlabel=in}]
set jobs {}
foreach {name gds cell edit} $edits {
    set arguments [list -r [file join $cases guard_ring_edit.py] -rd gds=$gds -rd cell=$cell \
        -rd out=[file join $work $name.gds]]
    foreach setting $edit {
        lappend arguments -rd $setting
    }
    lappend jobs $name $arguments
}
dict for {name result} [run_klayout $jobs 4] {
    lassign $result status lines
    if {$status} {
        error "edit $name failed: [join $lines { | }]"
    }
}

# Every run of the check, as name, GDS and cell
set runs [list design $design_gds readout_ota \
    design_channel $channel_gds readout_channel \
    design_readout $readout_gds readout \
    garbage $garbage_gds readout_ota \
    zero $zero_gds readout_ota \
    missing [file join $work no_such.gds] readout_ota \
    no_cell [file join $work ring_pass.gds] nocell \
    no_cell_channel $channel_gds readout \
    unknown_cell $readout_gds readout_bias]
foreach {name gds cell edit} $edits {
    lappend runs $name [file join $work $name.gds] $cell
}
foreach line [split [string trim [read_text [file join $work cells.txt]]] \n] {
    lassign $line name cell
    lappend runs $name [file join $work $name.gds] $cell
}

set jobs {}
foreach {name gds cell} $runs {
    lappend jobs $name [list -r [file join $root layout guard_ring.py] -rd gds=$gds -rd cell=$cell]
}
set results [run_klayout $jobs 8]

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

# The GDS files come from make gds, and a missing file fails here like any
# other. Each side of a pair has the units times fingers of the sizes that
# make gds draws.
proc design_gates {} {
    global root
    if {![regexp -line {^SIZES\s*\??=\s*(\S+)\s*$} [read_text [file join $root Makefile]] -> sizes]} {
        error "no SIZES line in the Makefile"
    }
    set pair [dict get [json::json2dict [read_text [file join $root $sizes]]] devices pair]
    expr {[dict get $pair units] * [dict get $pair ng]}
}

# The pair lines of a run
proc pair_lines {name} {
    lassign [guard $name] status lines
    lsearch -all -inline -glob $lines "pair: *"
}

test guard-design-pair {the check finds every unit of the design's pair} -body {
    set gates [design_gates]
    expr {[pair_lines design] eq [list "pair: $gates PMOS gates on inn, $gates on inp"]}
} -result 1

test guard-design {the design's pair sits in closed, contacted rings} -body {
    verdict design
} -result {0 {guard_ring: pass}}

test guard-design-channel {the channel's pair, on in and vref, sits in closed, contacted rings} -body {
    set gates [design_gates]
    list [expr {[pair_lines design_channel] eq [list "pair: $gates PMOS gates on in, $gates on vref"]}] \
        {*}[verdict design_channel]
} -result {1 0 {guard_ring: pass}}

# The shared vref has both channels' gates; each pair gets its own channel's.
test guard-design-readout {each channel's pair sits in its own closed, contacted rings} -body {
    set gates [design_gates]
    list [expr {[pair_lines design_readout] eq [list "pair: $gates PMOS gates on in1, $gates on vref" \
        "pair: $gates PMOS gates on in2, $gates on vref"]}] {*}[verdict design_readout]
} -result {1 0 {guard_ring: pass}}

test guard-readout-cut {the design's readout with one channel's N-well ring cut by 0.5 um} -body {
    concat [verdict readout_cut1] [verdict readout_cut2]
} -result {1 {guard_ring: fail: in1/vref N-well ring is open by a gap of 0.5 um} 1 {guard_ring: fail: in2/vref N-well ring is open by a gap of 0.5 um}}

test guard-readout-unlabelled {the design's readout without its vref label} -body {
    verdict readout_no_vref
} -result {1 {guard_ring: fail: no label vref}}

test guard-channel-unlabelled {the design's channel without its in label} -body {
    verdict channel_no_in
} -result {1 {guard_ring: fail: no label in}}

test guard-channel-no-cell {the channel's GDS asked for the readout} -body {
    verdict no_cell_channel
} -result [list 1 "guard_ring: fail: $channel_gds: no cell 'readout'"]

test guard-unknown-cell {a cell with no input pairs in the check's table} -body {
    verdict unknown_cell
} -result {1 {guard_ring: fail: no input pairs known for cell 'readout_bias', only for readout_ota, readout_channel, readout}}

# Drawn readouts: channel 1 has one gate a side, channel 2 two, and vref is one
# net across both.
test guard-two-pass {two pairs on a shared vref, each in its own rings} -body {
    lassign [guard two_pass] status lines
    list $status [lindex $lines end] [pair_lines two_pass] \
        [string match "* around 2 of 2 pair gates, Metal1 closed, *" [ring_line $lines "in1/vref N-well ring"]] \
        [string match "* around 2 of 2 pair gates, Metal1 closed, *" [ring_line $lines "in1/vref substrate ring"]] \
        [string match "* around 4 of 4 pair gates, Metal1 closed, *" [ring_line $lines "in2/vref N-well ring"]] \
        [string match "* around 4 of 4 pair gates, Metal1 closed, *" [ring_line $lines "in2/vref substrate ring"]]
} -result {0 {guard_ring: pass} {{pair: 1 PMOS gates on in1, 1 on vref} {pair: 2 PMOS gates on in2, 2 on vref}} 1 1 1 1}

test guard-two-open {one grid step cut across channel 1's N-well ring} -body {
    verdict two_open
} -result {1 {guard_ring: fail: in1/vref N-well ring is open by a gap of 0.005 um}}

test guard-two-one-ring {both pairs in one pair of rings} -body {
    verdict two_one_ring
} -result {1 {guard_ring: fail: in1/vref N-well ring also holds 4 gates of in2/vref; in1/vref substrate ring also holds 4 gates of in2/vref; in2/vref N-well ring also holds 2 gates of in1/vref; in2/vref substrate ring also holds 2 gates of in1/vref}}

test guard-two-stray {a gate on vref outside every ring, nearest channel 2} -body {
    list {*}[verdict two_stray] [pair_lines two_stray]
} -result {1 {guard_ring: fail: in2/vref N-well ring holds 4 of 5 pair gates; in2/vref substrate ring holds 4 of 5 pair gates} {{pair: 1 PMOS gates on in1, 1 on vref} {pair: 2 PMOS gates on in2, 3 on vref}}}

test guard-two-shorted {in1 and in2 wired together} -body {
    verdict two_shorted
} -result {1 {guard_ring: fail: in1 and in2 are one net}}

cleanupTests
