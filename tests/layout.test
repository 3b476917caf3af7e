# layout/readout.py on good and bad sizes
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test layout]
file delete -force $work
file mkdir $work

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Runs the script; returns its exit status, its stderr and whether out exists
proc draw {sizes kit out} {
    global root work pdk_root
    set errors [file join $work stderr.txt]
    set status 0
    if {[catch {exec env KLAYOUT_PATH=[file join $pdk_root ihp-sg13g2 libs.tech klayout] \
            klayout -zz -r [file join $root layout readout.py] \
            -rd sizes=$sizes -rd kit=$kit -rd out=$out 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim [read_text $errors]] [file exists $out]
}

test layout-missing {a missing sizes file fails with its name} -body {
    set sizes [file join $work no_such_sizes.json]
    lassign [draw $sizes ihp-sg13g2 [file join $work missing.gds]] status message written
    list $status [expr {$message eq "readout.py: $sizes: cannot read: No such file or directory"}] $written
} -result {1 1 0}

test layout-garbled {invalid JSON fails with one line} -body {
    set sizes [file join $cases layout_sizes_garbled.json]
    lassign [draw $sizes ihp-sg13g2 [file join $work garbled.gds]] status message written
    list $status [string match "readout.py: $sizes: not valid JSON: *" $message] [llength [split $message \n]] $written
} -result {1 1 1 0}

test layout-finger {a finger the PCell draws without contacts fails} -body {
    lassign [draw [file join $cases layout_sizes_finger.json] ihp-sg13g2 [file join $work finger.gds]] status message written
    list $status [regexp {device load1 finger width w/ng = 0.225 um is under 0.3 um and no multiple of 10 nm} $message] $written
} -result {1 1 0}

test layout-wide {a finger wider than the PCell's maximum fails} -body {
    lassign [draw [file join $cases layout_sizes_wide.json] ihp-sg13g2 [file join $work wide.gds]] status message written
    list $status [regexp {device load2 finger width w/ng = 12 um is above the PCell's maximum of 10 um} $message] $written
} -result {1 1 0}

test layout-no-key {a role without ng fails} -body {
    lassign [draw [file join $cases layout_sizes_no_key.json] ihp-sg13g2 [file join $work no_key.gds]] status message written
    list $status [regexp {device tail has no 'ng'} $message] $written
} -result {1 1 0}

test layout-nokit {an unknown kit fails with a clear message} -body {
    draw [file join $cases layout_sizes_drawable.json] nokit [file join $work nokit.gds]
} -result {1 {readout.py: unknown kit 'nokit': only ihp-sg13g2 is drawn} 0}

test layout-drawable {drawable sizes give a GDS and no leftover} -body {
    set out [file join $work drawable.gds]
    lassign [draw [file join $cases layout_sizes_drawable.json] ihp-sg13g2 $out] status message written
    list $status $message $written [expr {[file size $out] > 0}] [file exists $out.part]
} -result {0 {} 1 1 0}

test layout-design {the design's sizes give a GDS} -body {
    set out [file join $work readout_ota.gds]
    lassign [draw [file join $root design readout_ota.sizes.json] ihp-sg13g2 $out] status message written
    list $status $message $written
} -result {0 {} 1}

cleanupTests
