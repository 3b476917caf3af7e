# ngspice runs: one folder and one thread a run, figures read as name = number

namespace eval habsize::spice {}

proc habsize::spice::kit_init {kit} {
    habsize::check_kit $kit
    if {![info exists ::env(PDK_ROOT)]} {
        habsize::fail "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        habsize::fail "kit $kit has no ngspice set-up at $init"
    }
    return $init
}

# Run one deck in its own folder; returns ngspice's standard output
proc habsize::spice::run {deck folder {kit ihp-sg13g2}} {
    if {[auto_execok ngspice] eq ""} {
        habsize::fail "ngspice not found on PATH"
    }
    if {![file readable $deck]} {
        habsize::fail "deck $deck: not found"
    }
    file mkdir $folder
    # ngspice runs two threads unless told, whatever OMP_NUM_THREADS says
    set init [file join $folder .spiceinit]
    file copy -force [kit_init $kit] $init
    set channel [open $init a]
    puts $channel "set num_threads=1"
    close $channel
    set deck [file normalize $deck]
    set saved [pwd]
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    try {
        set status [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $saved
    }
    set log [file join $folder run.log]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        # a deck that refuses to measure says why on a line of its own
        set reasons [regexp -all -inline -line {^[a-z]+ check: .*$} $output]
        if {[llength $reasons]} {
            habsize::fail "[join $reasons {; }] ($deck; see $log)"
        }
        habsize::fail "ngspice failed on $deck; see $log"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|error:)} $line]} {
            habsize::fail "ngspice error on $deck: [string trim $line]; see $log"
        }
    }
    return $output
}

# Figures printed as 'name = number'; every value of a name is kept, in order
proc habsize::spice::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            habsize::fail "figure $name: '$value' is not a number"
        }
        dict lappend figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            habsize::fail "figure $name: not printed"
        }
    }
    return $figures
}
