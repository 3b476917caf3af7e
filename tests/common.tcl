# Shared by the test files
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require habsize

set cases [file join $root tests cases]
set pi 3.14159265358979
set boltzmann 1.380649e-23

# Loop bench figures and counts, output levels and corners, as the tool has them
set loop_counts $habsize::bench::loop_counts
set loop_levels $habsize::bench::loop_levels
set corners $habsize::bench::corners
set bench_params [file join $root design readout_bench.spice]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc number {name value} {
    if {![string is double -strict $value]} {
        error "$name: '$value' is not a number"
    }
    return $value
}

# Device names of a role in the netlist writer, e.g. sink gives MNS1 MNS2
proc role_names {role} {
    set names {}
    foreach {entry name nodes} $habsize::netlist::ota_devices {
        if {$entry eq $role} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "the netlist writer has no role '$role'"
    }
    return $names
}

# Units of one device as they stand in a netlist file, as instance and model
# pairs. Reading the file rather than the sizes keeps the tests right while
# unit counts change, and on netlists that a test has edited.
proc netlist_units {netlist name} {
    set units {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp "^(X${name}\[a-z\]+)\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $line -> unit model]} {
            lappend units $unit $model
        }
    }
    if {![llength $units]} {
        error "netlist [file tail $netlist] has no units of $name"
    }
    return $units
}

# Units of every device of a role, as instance and model pairs
proc role_units {netlist role} {
    set units {}
    foreach name [role_names $role] {
        lappend units {*}[netlist_units $netlist $name]
    }
    return $units
}

# The PSP instance of a unit inside xota, for @...[parameter] reads
proc psp {unit model} {
    return "@n.xota.[string tolower $unit].n$model"
}

# An expression summing one PSP parameter over a device's units, each term
# wrapped by form (%s stands for the instance read)
proc unit_sum {netlist name parameter {form %s}} {
    set terms {}
    foreach {unit model} [netlist_units $netlist $name] {
        lappend terms [format $form "[psp $unit $model]\[$parameter\]"]
    }
    join $terms " + "
}

# Netlist for a sizes dict, written the way bin/habsize writes it
proc netlist_of {sizes path {source "sizes made by a test"}} {
    habsize::sizes::check $source $sizes
    write_text $path [habsize::netlist::ota $sizes $source]
    return $path
}

# Deck from a template in tests/cases with the corner, the netlist and any
# other @NAME@ fields filled in
proc ota_deck {template folder netlist corner {fields {}}} {
    global cases corners
    if {![dict exists $corners $corner]} {
        error "no corner '$corner'"
    }
    set values [dict get $corners $corner]
    set map [list @NETLIST@ [file normalize $netlist] @MOS@ [dict get $values mos] \
        @CAP@ [dict get $values cap] @RES@ [dict get $values res] \
        @TEMP@ [dict get $values temp] @VDD@ [dict get $values vdd]]
    set deck [string map [concat $map $fields] [read_text [file join $cases $template]]]
    if {[regexp {@[A-Z0-9_]+@} $deck field]} {
        error "$template: field $field left unfilled"
    }
    set path [file join $folder $template]
    write_text $path $deck
    return $path
}

# Output levels against their set values: the pairs of set level and printed
# value that are more than limit apart
proc level_misses {levels values limit} {
    if {[llength $values] != [llength $levels]} {
        error "[llength $values] output levels printed for [llength $levels] set"
    }
    set misses {}
    foreach level $levels value $values {
        number out_v $value
        if {abs($value - $level) > $limit} {
            lappend misses $level $value
        }
    }
    return $misses
}

# The committed loop bench on another OTA netlist at a corner
proc loop_bench {folder netlist {corner tt}} {
    global root bench_params
    habsize::bench::loop [file join $root bench loop.sp] $folder $netlist $bench_params $corner
}

# Estimates of habsize size and its loop-bench figures, as the build wrote them
proc size_estimates {} {
    global root
    set path [file join $root build design readout_ota.estimates]
    if {![file readable $path]} {
        error "$path not found; make netlists writes it"
    }
    set text [join [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^#}] \n]
    if {[catch {dict size $text}] || ![dict exists $text estimates] || ![dict exists $text figures]} {
        error "$path is not a dict of estimates and figures"
    }
    return $text
}

# Operating point of an OTA netlist at a corner, output at vref plus offset
proc ota_op {folder netlist corner offset} {
    set load {}
    foreach {unit model} [role_units $netlist load2] {
        lappend load "let load2_vdsat = abs([psp $unit $model]\[vdss\])" \
            {echo "load2_vdsat_v = $&load2_vdsat"}
    }
    set deck [ota_deck ota_op.sp $folder $netlist $corner [list @GM@ [unit_sum $netlist MP1 gm] \
        @CGG@ [unit_sum $netlist MP1 cgg] @LOAD2@ [join $load \n] @OFFSET@ $offset]]
    habsize::spice::figures [habsize::spice::run $deck $folder] \
        {gm1_s cin_f load2_vdsat_v out_v supply_a}
}

# The sequencer include copied into folder with $ROOT filled in, because
# ngspice leaves $ROOT in the d_cosim library path as it stands
proc sequencer_include {folder} {
    global root
    set include [file join $folder sequencer.inc]
    write_text $include [string map [list {$ROOT} $root] [read_text [file join $root bench sequencer.inc]]]
    return $include
}

# Signoff's header at tt and the schematic netlist of the readout, written
# into the calling test file's work folder
proc tt_header {} {
    global work
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set path [file join $work header_tt.spice]
    write_text $path [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".option seed=1" ".temp 27" ".param vdd=1.2" ""] \n]
    return $path
}

proc schematic_netlist {} {
    global root work
    set path [file join $work readout_schematic.spice]
    write_text $path "[read_text [file join $root design readout.spice]]\n[read_text [file join $root design readout_channel.spice]]"
    return $path
}

proc tt_settings {folder} {
    list SIGNOFF_HEADER [tt_header] SIGNOFF_NETLIST [schematic_netlist] SIGNOFF_DIR $folder \
        SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_SEED 1
}

# bin/habsize bench with some environment variables set (an empty value
# unsets one); returns the exit status and the output
proc bench_command {settings args} {
    global root
    set saved {}
    foreach {name value} [dict create {*}$settings] {
        if {[info exists ::env($name)]} {
            lappend saved $name [list $::env($name)]
        } else {
            lappend saved $name {}
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status 0
    try {
        if {[catch {exec tclsh [file join $root bin habsize] bench {*}$args 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        foreach {name value} $saved {
            if {[llength $value]} {
                set ::env($name) [lindex $value 0]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    list $status [string trim $output]
}

# bin/habsize bench noise on the schematic readout at tt, run once
proc noise_bench_figures {} {
    global work bench_made
    if {![info exists bench_made]} {
        lassign [bench_command [tt_settings [file join $work bench]] noise -cell readout] status output
        if {$status} {
            error "bench noise failed: $output"
        }
        puts "noise bench: [join [split $output \n] {, }]"
        set bench_made [habsize::spice::figures $output {out_uv corner_khz ota_cds_uv clamp_uv cx_pf raw_uv}]
    }
    return $bench_made
}

# Child processes, at most workers at a time: jobs is a list of key and
# command pairs. Returns a dict from each key to the child's failure (1 if
# it exited non-zero, else 0) and the text it printed.
proc run_children {jobs workers} {
    global children_queue children_running children_done
    set children_queue $jobs
    set children_running 0
    set children_done [dict create]
    while {[llength $children_queue] || $children_running} {
        while {[llength $children_queue] && $children_running < $workers} {
            set children_queue [lassign $children_queue key command]
            set pipe [open |[concat $command [list 2>@1]] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list child_output $pipe $key]
            incr children_running
        }
        vwait children_running
    }
    return $children_done
}

proc child_output {pipe key} {
    global children_running children_done children_text
    append children_text($key) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe}]
    dict set children_done $key [list $failed [string trim $children_text($key)]]
    incr children_running -1
}

# One parameter of the readout's bench parameters (design/readout_bench.spice)
proc bench_parameter {name} {
    global bench_params
    if {![regexp -line "^\\.param.*\\m$name=(\\S+)" [read_text $bench_params] -> value]} {
        error "no $name in [file tail $bench_params]"
    }
    number $name $value
}
