# habsize netlist: sizes checks and the written OTA netlist
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require habsize
set cases [file join $root tests cases]
set work [file join $root build test habsize]
file mkdir $work
set design_sizes [file join $root design readout_ota.sizes.json]

proc habsize_run {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin habsize] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# The design's sizes with one change: a key path and its new value, or a path alone to drop it
proc variant {name path args} {
    global work design_sizes
    set sizes [habsize::sizes::read $design_sizes]
    if {[llength $args]} {
        dict set sizes {*}$path [lindex $args 0]
    } else {
        dict unset sizes {*}$path
    }
    set file [file join $work $name.json]
    set channel [open $file w]
    puts -nonewline $channel [habsize::sizes::text $sizes]
    close $channel
    return $file
}

proc netlist_from {sizes} {
    global work
    habsize_run netlist ota -sizes $sizes -out [file join $work ota.spice]
}

test sizes-text {the sizes writer gives back what the reader took} -body {
    set sizes [habsize::sizes::read $design_sizes]
    set file [variant round_trip format [dict get $sizes format]]
    expr {[habsize::sizes::read $file] eq $sizes}
} -result 1

test sizes-good {the design's sizes file gives a netlist} -body {
    lindex [netlist_from [file join $root design readout_ota.sizes.json]] 0
} -result 0

# Netlist lines without comments
proc netlist_body {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lsearch -all -inline -not -regexp $lines {^\*}
}

test sizes-committed {habsize netlist on the committed sizes gives the devices of the committed netlist} -body {
    netlist_from [file join $root design readout_ota.sizes.json]
    expr {[netlist_body [file join $work ota.spice]] eq [netlist_body [file join $root design readout_ota.spice]]}
} -result 1

test sizes-missing {a missing sizes file is an error} -body {
    netlist_from [file join $cases no_such_sizes.json]
} -match glob -result {1 {habsize: sizes file *no_such_sizes.json: not found}}

test sizes-garbled {a garbled sizes file is an error} -body {
    netlist_from [file join $cases sizes_garbled.json]
} -match glob -result {1 {habsize: sizes file *sizes_garbled.json: not valid JSON*}}

test sizes-nokit {a sizes file for an unknown kit is an error} -body {
    netlist_from [variant nokit kit nokit]
} -result {1 {habsize: unknown kit 'nokit': habsize knows ihp-sg13g2 only}}

test kit-option-nokit {an unknown kit on the command line is an error} -body {
    habsize_run netlist ota -kit nokit -sizes [file join $root design readout_ota.sizes.json] \
        -out [file join $work ota.spice]
} -result {1 {habsize: unknown kit 'nokit': habsize knows ihp-sg13g2 only}}

set sink_fingers [dict get [habsize::sizes::read $design_sizes] devices sink ng]

test finger-short {a finger of 0.14 um is refused} -body {
    netlist_from [variant finger_short {devices sink w} [expr {0.14 * $sink_fingers}]]
} -match glob -result {1 {*sink finger width 0.14 is below 0.15 um}}

test finger-least {a finger of 0.15 um is drawn} -body {
    lindex [netlist_from [variant finger_least {devices sink w} [expr {0.15 * $sink_fingers}]]] 0
} -result 0

test length-short {a length of 0.12 um is refused} -body {
    netlist_from [variant length_short {devices stage2 l} 0.12]
} -match glob -result {1 {*stage2 l 0.12 is below the kit's 0.13}}

test off-grid {a width off the 10 nm grid is refused} -body {
    netlist_from [variant off_grid {devices pair w} 10.005]
} -match glob -result {1 {*pair w 10.005 is off the 10 nm grid}}

test missing-role {a missing device is named} -body {
    netlist_from [variant no_role {devices tail}]
} -match glob -result {1 {*device 'tail' missing}}

test missing-key {a device without units is named} -body {
    netlist_from [variant no_units {devices pair units}]
} -match glob -result {1 {*pair has no 'units'}}

test cap-small {a MIM side under 1.14 um is refused} -body {
    netlist_from [variant cap_small {passives cm w} 1.13]
} -match glob -result {1 {*cm w 1.13 is below the kit's 1.14}}

test usage {bad arguments print the usage} -body {
    habsize_run netlist
} -match glob -result {2 {usage: habsize*}}

test failed-run-keeps-file {a failed run leaves the old netlist whole} -body {
    set target [file join $work keep.spice]
    set channel [open $target w]
    puts $channel "old"
    close $channel
    habsize_run netlist ota -sizes [file join $cases sizes_garbled.json] -out $target
    set channel [open $target]
    set text [string trim [read $channel]]
    close $channel
    set text
} -result old

test units-repeated {units are repeated instances, never m=} -body {
    netlist_from [file join $root design readout_ota.sizes.json]
    set channel [open [file join $work ota.spice]]
    set text [read $channel]
    close $channel
    set units [dict get [habsize::sizes::read $design_sizes] devices load2 units]
    list [expr {[regexp -all {(?n)^XMP6[a-z]+ out pbias vdd vdd } $text] == $units}] [regexp {\mm=} $text]
} -result {1 0}

cleanupTests
