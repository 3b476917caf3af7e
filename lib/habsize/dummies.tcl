# Half-size dummies of the reset and clamp switches of each readout channel

namespace eval habsize::dummies {
    # Each switch by its gate net, the phase that drives its dummy, and the
    # node on the capacitor side that the dummy sits on, as channel nets
    variable switches {
        reset {gate rst_on phase rst_b node in}
        clamp {gate clamp_on phase clamp_b node x}
    }

    # Channel prefixes of each cell, each with the channel nets that are
    # ports of the cell and keep the port's name when flattened
    variable channels {
        readout {xch1 {in in1} xch2 {in in2}}
        readout_channel {{} {}}
    }

    variable nmos_models {sg13_lv_nmos sg13_hv_nmos}
    variable pmos_models {sg13_lv_pmos sg13_hv_pmos}
    variable kit_devices {
        cap_cmim cap_rfcmim rppd rhigh rsil dantenna dpantenna
        npn13g2 npn13g2l npn13g2v ntap1 ptap1 sg13_hv_svaricap
    }
    variable tolerance 0.01
}

# Netlist files read as one; a line's message names its own file
proc habsize::dummies::read {paths} {
    if {![llength $paths]} {
        habsize::fail "dummy check: no netlist given"
    }
    if {[llength $paths] == 1} {
        return [habsize::cut::parse [lindex $paths 0]]
    }

    set cells [dict create]
    set globals {}
    set owners [dict create]
    foreach path $paths {
        set netlist [habsize::cut::parse $path]
        dict for {name cell} [dict get $netlist cells] {
            if {[dict exists $owners $name]} {
                habsize::fail "netlist $path: .subckt $name is defined in [dict get $owners $name] already"
            }
            dict set owners $name $path
            dict set cell elements [lmap entry [dict get $cell elements] {
                lassign $entry number words
                list "$number of $path" $words
            }]
            dict set cells $name $cell
        }
        lappend globals {*}[dict get $netlist globals]
    }
    dict create path [join $paths " + "] cells $cells globals $globals
}

# The net a piece of extracted wire belongs to (in1__label3xt2 is in1)
proc habsize::dummies::base {net} {
    regsub {^(.+?)__.*$} $net {\1}
}

proc habsize::dummies::strip {flat} {
    dict set flat elements [lmap element [dict get $flat elements] {
        dict set element nodes [lmap node [dict get $element nodes] {base $node}]
    }]
    dict set flat ports [lmap port [dict get $flat ports] {base $port}]
    return $flat
}

# A numeric instance parameter; empty when the instance does not set it
proc habsize::dummies::parameter {element name} {
    foreach word [dict get $element tail] {
        if {[string match $name=* $word]} {
            set text [string range $word [string length $name=] end]
            set value [habsize::cut::number $text]
            if {$value eq ""} {
                habsize::fail "[dict get $element name]: $name '$text' is not a number"
            }
            return $value
        }
    }
    return ""
}

# MOS devices of a flat cell with their nets, net groups and total width.
# Every leaf must be a MOS or another device of the kit, so that a line cut
# short (its last node read as a model) is not passed over.
proc habsize::dummies::devices {flat group} {
    variable nmos_models
    variable pmos_models
    variable kit_devices
    set devices {}
    foreach element [dict get $flat elements] {
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        set model [dict get $element model]
        switch -- [dict get $element kind] {
            c {
                set text [lindex [dict get $element tail] 0]
                if {[habsize::cut::number $text] eq ""} {
                    habsize::fail "capacitor $name: value '$text' is not a number"
                }
                continue
            }
            x {}
            default continue
        }
        if {$model ni $nmos_models && $model ni $pmos_models} {
            if {$model ni $kit_devices} {
                habsize::fail "cell [dict get $flat cell]: $name is of $model, which is neither a .subckt of the netlist nor a device of the kit"
            }
            continue
        }
        if {[llength $nodes] != 4} {
            habsize::fail "MOS $name has [llength $nodes] terminals, not 4"
        }
        set width [parameter $element w]
        set length [parameter $element l]
        if {$width eq "" || $length eq ""} {
            habsize::fail "MOS $name: no width or no length"
        }
        set count [parameter $element m]
        if {$count ne ""} {
            set width [expr {$width * $count}]
        }
        lassign $nodes drain gate source
        lappend devices [dict create name $name model $model width $width length $length \
            drain $drain gate $gate source $source \
            gate_group [dict get $group $gate] \
            ends [list [dict get $group $drain] [dict get $group $source]]]
    }
    return $devices
}

# Fingers of the same model and length, between the same nets with the
# same gate, summed into one device
proc habsize::dummies::parallel {devices} {
    set merged [dict create]
    foreach device $devices {
        set key [list [dict get $device model] [format %.6g [dict get $device length]] \
            [dict get $device gate_group] [lsort [dict get $device ends]]]
        if {[dict exists $merged $key]} {
            dict with merged $key {
                lappend names [dict get $device name]
                set width [expr {$width + [dict get $device width]}]
            }
        } else {
            dict set merged $key [dict replace $device names [list [dict get $device name]]]
        }
    }
    dict values $merged
}

proc habsize::dummies::net {prefix ports local} {
    if {[dict exists $ports $local]} {
        return [dict get $ports $local]
    }
    if {$prefix eq ""} {
        return $local
    }
    return ${prefix}_$local
}

proc habsize::dummies::um {width} {
    format %.4g [expr {$width * 1e6}]
}

# A device's nets by the names the check looks for where they match, so
# that a piece joined by a wire resistor reads as its net
proc habsize::dummies::shown {known group name} {
    if {[dict exists $known $group]} {
        return [dict get $known $group]
    }
    return $name
}

proc habsize::dummies::span {known device} {
    lassign [dict get $device ends] first second
    set drain [shown $known $first [dict get $device drain]]
    if {$first eq $second} {
        return "across $drain"
    }
    return "from $drain to [shown $known $second [dict get $device source]]"
}

# One switch of one channel: the line of what was found and the failures
proc habsize::dummies::pair {group parallel label prefix ports role nets} {
    variable nmos_models
    variable tolerance
    set gate [net $prefix $ports [dict get $nets gate]]
    set phase [net $prefix $ports [dict get $nets phase]]
    set node [net $prefix $ports [dict get $nets node]]
    # a net the cell lacks matches no group
    set find [list apply {{group net} {
        if {[dict exists $group $net]} {
            return [dict get $group $net]
        }
        return "none $net"
    }} $group]
    set gate_group [{*}$find $gate]
    set phase_group [{*}$find $phase]
    set node_group [{*}$find $node]
    set known [dict create $gate_group $gate $phase_group $phase $node_group $node]
    set head "$label $role"
    set failures {}

    # the switch
    set found {}
    foreach device $parallel {
        lassign [dict get $device ends] first second
        if {[dict get $device gate_group] eq $gate_group && $first ne $second} {
            lappend found $device
        }
    }
    if {![llength $found]} {
        return [list "$head: no switch on $gate" [list "dummy check: $head: no switch gated by $gate"]]
    }
    if {[llength $found] > 1} {
        set names [join [lmap device $found {dict get $device names}] ", "]
        return [list "$head: [llength $found] switches on $gate" \
            [list "dummy check: $head: [llength $found] switches gated by $gate ($names), not one"]]
    }
    set switch [lindex $found 0]
    set switch_width [dict get $switch width]
    set line "$head: switch [um $switch_width] um on $gate"
    if {$node_group ni [dict get $switch ends]} {
        lappend failures "dummy check: $head: switch [dict get $switch names] [span $known $switch], not on $node"
    }

    # its dummy: gated by the other phase from a node of the switch, or
    # with both diffusions on the capacitor side
    set dummies {}
    foreach device $parallel {
        if {$device eq $switch} continue
        lassign [dict get $device ends] first second
        set touches [expr {$first in [dict get $switch ends] || $second in [dict get $switch ends]}]
        if {([dict get $device gate_group] eq $phase_group && $touches) ||
                ($first eq $node_group && $second eq $node_group)} {
            lappend dummies $device
        }
    }
    set listed [join [lmap device $dummies {
        format "%s um on %s %s" [um [dict get $device width]] \
            [shown $known [dict get $device gate_group] [dict get $device gate]] [span $known $device]
    }] " and "]
    switch -- [llength $dummies] {
        0 {
            lappend failures "dummy check: $head: no dummy across $node"
            return [list "$line, no dummy" $failures]
        }
        1 {}
        default {
            set names [join [lmap device $dummies {dict get $device names}] ", "]
            lappend failures "dummy check: $head: [llength $dummies] dummies ($names), not one"
            return [list "$line, dummies $listed" $failures]
        }
    }

    set dummy [lindex $dummies 0]
    set names [dict get $dummy names]
    set width [dict get $dummy width]
    set half [expr {$switch_width / 2.0}]
    if {[dict get $dummy model] ni $nmos_models} {
        lappend failures "dummy check: $head: dummy $names is [dict get $dummy model], not an NMOS"
    }
    if {[dict get $dummy gate_group] ne $phase_group} {
        lappend failures "dummy check: $head: dummy $names gated by [shown $known [dict get $dummy gate_group] [dict get $dummy gate]], not $phase"
    }
    lassign [dict get $dummy ends] first second
    if {$first ne $node_group || $second ne $node_group} {
        lappend failures "dummy check: $head: dummy $names [span $known $dummy], not both diffusions on $node"
    }
    if {abs($width - $half) > $tolerance * $half} {
        lappend failures [format "dummy check: %s: dummy %s is %s um against the switch's %s um, not half (%s um within %g %%)" \
            $head $names [um $width] [um $switch_width] [um $half] [expr {$tolerance * 100}]]
    }
    list "$line, dummy $listed" $failures
}

# The check of a cell in netlist files: a dict of the lines of what was
# found, one a switch and channel, and the failure lines
proc habsize::dummies::check {paths cell} {
    variable channels
    variable switches
    set cell [string tolower $cell]
    if {![dict exists $channels $cell]} {
        habsize::fail "dummy check: cell '$cell' is none of [join [dict keys $channels] {, }]"
    }
    set flat [strip [habsize::cut::flatten [read $paths] $cell]]
    set group [habsize::cut::groups $flat]
    set parallel [parallel [devices $flat $group]]

    set lines {}
    set failures {}
    dict for {prefix ports} [dict get $channels $cell] {
        set label [expr {$prefix eq "" ? $cell : $prefix}]
        dict for {role nets} $switches {
            lassign [pair $group $parallel $label $prefix $ports $role $nets] line problems
            lappend lines $line
            lappend failures {*}$problems
        }
    }
    dict create lines $lines failures $failures
}

# habsize check dummies; usage is called on wrong arguments
proc habsize::dummies::command {arguments usage} {
    package require cmdline
    if {[lindex $arguments 0] ne "dummies"} {
        {*}$usage
    }
    set options {
        {netlist.arg "" "netlist files, read as one"}
        {cell.arg "" "readout or readout_channel"}
    }
    set arguments [lrange $arguments 1 end]
    if {[catch {cmdline::getoptions arguments $options} values] || [llength $arguments]} {
        {*}$usage
    }
    if {[dict get $values netlist] eq "" || [dict get $values cell] eq ""} {
        {*}$usage
    }
    set result [check [dict get $values netlist] [dict get $values cell]]
    puts [join [dict get $result lines] \n]
    if {[llength [dict get $result failures]]} {
        habsize::fail [join [dict get $result failures] \n]
    }
}
