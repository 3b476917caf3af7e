# layout/readout.py on good and bad sizes
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json
package require json::write

set work [file join $root build test layout]
file delete -force $work
file mkdir $work

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set design_sizes [file join $root design readout_ota.sizes.json]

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

proc design_sizes {} {
    global design_sizes
    json::json2dict [read_text $design_sizes]
}

# Sizes dict back to JSON; only model and the top-level names are strings
proc sizes_json {sizes} {
    set fields {}
    dict for {key value} $sizes {
        if {$key ni {devices passives}} {
            lappend fields $key [json::write string $value]
            continue
        }
        set entries {}
        dict for {name entry} $value {
            set parts {}
            dict for {field number} $entry {
                lappend parts $field [expr {$field eq "model" ? [json::write string $number] : $number}]
            }
            lappend entries $name [json::write object {*}$parts]
        }
        lappend fields $key [json::write object {*}$entries]
    }
    json::write object {*}$fields
}

# The design's sizes with one change: a key path and its new value, or the path alone to drop it
proc variant {name path args} {
    global work
    set sizes [design_sizes]
    if {[llength $args]} {
        dict set sizes {*}$path [lindex $args 0]
    } else {
        dict unset sizes {*}$path
    }
    set file [file join $work $name.json]
    write_text $file [sizes_json $sizes]
    return $file
}

# First role with two fingers or more, and the least width on the 10 nm grid whose finger
# is under 0.3 um and off that grid
proc contactless_finger {} {
    dict for {role entry} [dict get [design_sizes] devices] {
        set fingers [dict get $entry ng]
        if {$fingers < 2} continue
        for {set step [expr {15 * $fingers}]} {$step < 30 * $fingers} {incr step} {
            set finger [expr {$step / 100.0 / $fingers}]
            if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
                return [list $role [format %.2f [expr {$step / 100.0}]] $finger]
            }
        }
    }
    error "no role in the design's sizes has two fingers or more"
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
    lassign [contactless_finger] role width finger
    set sizes [variant finger [list devices $role w] $width]
    lassign [draw $sizes ihp-sg13g2 [file join $work finger.gds]] status message written
    set expected "device $role finger width w/ng = [format %.4g $finger] um is under 0.3 um and no multiple of 10 nm"
    list $status [expr {[string first $expected $message] >= 0}] $written
} -result {1 1 0}

test layout-wide {a finger wider than the PCell's maximum fails} -body {
    set fingers [dict get [design_sizes] devices load2 ng]
    set sizes [variant wide {devices load2 w} [expr {12.0 * $fingers}]]
    lassign [draw $sizes ihp-sg13g2 [file join $work wide.gds]] status message written
    list $status [regexp {device load2 finger width w/ng = 12 um is above the PCell's maximum of 10 um} $message] $written
} -result {1 1 0}

test layout-no-key {a role without ng fails} -body {
    set sizes [variant no_key {devices tail ng}]
    lassign [draw $sizes ihp-sg13g2 [file join $work no_key.gds]] status message written
    list $status [regexp {device tail has no 'ng'} $message] $written
} -result {1 1 0}

test layout-nokit {an unknown kit fails with a clear message} -body {
    draw $design_sizes nokit [file join $work nokit.gds]
} -result {1 {readout.py: unknown kit 'nokit': only ihp-sg13g2 is drawn} 0}

test layout-sizes-nokit {sizes for an unknown kit fail} -body {
    set sizes [variant sizes_nokit kit nokit]
    lassign [draw $sizes ihp-sg13g2 [file join $work sizes_nokit.gds]] status message written
    list $status [expr {$message eq "readout.py: $sizes: sized for kit 'nokit', not ihp-sg13g2"}] $written
} -result {1 1 0}

# One more pair unit flips the pair between one common-centroid row and a cross-quad of two rows.
test layout-drawable {the other parity of pair units gives a GDS and no leftover} -body {
    set out [file join $work drawable.gds]
    set units [dict get [design_sizes] devices pair units]
    set sizes [variant drawable {devices pair units} [expr {$units + 1}]]
    lassign [draw $sizes ihp-sg13g2 $out] status message written
    list $status $message $written [expr {[file size $out] > 0}] [file exists $out.part]
} -result {0 {} 1 1 0}

test layout-design {the design's sizes give a GDS} -body {
    set out [file join $work readout_ota.gds]
    lassign [draw $design_sizes ihp-sg13g2 $out] status message written
    list $status $message $written
} -result {0 {} 1}

# The channel and the readout read the OTA's sizes and the channel's
proc draw_cell {cell sizes out} {
    global root work pdk_root
    set errors [file join $work stderr.txt]
    set status 0
    if {[catch {exec env KLAYOUT_PATH=[file join $pdk_root ihp-sg13g2 libs.tech klayout] \
            klayout -zz -r [file join $root layout readout.py] \
            -rd sizes=$sizes -rd kit=ihp-sg13g2 -rd cell=$cell -rd out=$out 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trim [read_text $errors]] [file exists $out]
}

set channel_sizes [file join $root design readout_channel.sizes.json]

test layout-cells {the design's sizes draw the channel and the readout} -body {
    lmap cell {readout_channel readout} {
        draw_cell $cell $design_sizes,$channel_sizes [file join $work $cell.gds]
    }
} -result {{0 {} 1} {0 {} 1}}

test layout-readout-one-file {the readout from the OTA's sizes alone fails, naming a channel role} -body {
    draw_cell readout $design_sizes [file join $work one_file.gds]
} -match glob -result {1 {readout.py: *readout_ota.sizes.json: no device role 'reset'} 0}

test layout-sized-twice {a role in two sizes files fails} -body {
    draw_cell readout_channel $design_sizes,$design_sizes,$channel_sizes [file join $work twice.gds]
} -match glob -result {1 {readout.py: *readout_ota.sizes.json: pair is sized in *readout_ota.sizes.json too} 0}

test layout-no-pbias-units {the readout without pbias_units fails} -body {
    set sizes [json::json2dict [read_text $channel_sizes]]
    dict unset sizes pbias_units
    set path [file join $work no_pbias_units.json]
    write_text $path [sizes_json $sizes]
    draw_cell readout $design_sizes,$path [file join $work no_pbias_units.gds]
} -result {1 {readout.py: no pbias_units in the sizes: the shared bias needs the channel's sizes file} 0}

cleanupTests
