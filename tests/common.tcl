# Shared by the test files
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require habsize

set cases [file join $root tests cases]
set pi 3.14159265358979
set boltzmann 1.380649e-23

# Figures of bench/loop.sp and how many times each is printed. The amplify
# phase runs at four output levels, and the reset phase adds one pm_deg and
# its reset_ugf_mhz.
set loop_counts {out_v 4 pm_deg 5 ugf_mhz 4 ota_gain_end_db 2 ota_gain_db 2 reset_ugf_mhz 1}
set loop_levels {0.3 0.425 0.675 0.8}

# Model sections, temperature and supply. The first three are the corners of
# signoff/readout.limits.toml. ss_cold and ff_hot lie outside sign-off and keep
# typical passives.
set corners {
    tt      {mos mos_tt cap cap_typ res res_typ temp 27 vdd 1.2}
    ss_hot  {mos mos_ss cap cap_wcs res res_wcs temp 85 vdd 1.08}
    ff_cold {mos mos_ff cap cap_bcs res res_bcs temp -40 vdd 1.32}
    ss_cold {mos mos_ss cap cap_typ res res_typ temp -40 vdd 1.08}
    ff_hot  {mos mos_ff cap cap_typ res res_typ temp 85 vdd 1.08}
}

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

# The committed loop bench with its OTA include pointed at another netlist
# and, away from tt, its corner lines replaced
proc loop_bench {folder netlist {corner tt}} {
    global root loop_counts corners
    set deck [read_text [file join $root bench loop.sp]]
    set include ".include ../design/readout_ota.spice"
    if {[string first $include $deck] < 0} {
        error "bench/loop.sp no longer includes the OTA as '$include'"
    }
    set deck [string map [list $include ".include [file normalize $netlist]"] $deck]

    if {$corner ne "tt"} {
        set values [dict get $corners $corner]
        if {[regexp -line {^\.temp\M} $deck]} {
            error "bench/loop.sp sets its own temperature"
        }
        foreach {pattern line} [list \
                {^\.lib cornerMOSlv\.lib \S+$} ".lib cornerMOSlv.lib [dict get $values mos]" \
                {^\.lib cornerCAP\.lib \S+$} ".lib cornerCAP.lib [dict get $values cap]" \
                {^\.lib cornerRES\.lib \S+$} ".lib cornerRES.lib [dict get $values res]" \
                {^\.param vdd=\S+$} ".param vdd=[dict get $values vdd]\n.temp [dict get $values temp]"] {
            if {[regsub -line $pattern $deck $line deck] != 1} {
                error "bench/loop.sp has no single line like '$pattern'"
            }
        }
    }

    write_text [file join $folder loop.sp] $deck
    set figures [habsize::spice::figures [habsize::spice::run [file join $folder loop.sp] $folder] \
        [dict keys $loop_counts]]
    dict for {name count} $loop_counts {
        if {[llength [dict get $figures $name]] != $count} {
            error "loop bench printed $name [llength [dict get $figures $name]] times, not $count"
        }
    }
    return $figures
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
