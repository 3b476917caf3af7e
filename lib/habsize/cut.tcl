# Flattening a cell of a SPICE netlist and cutting it at the OTA inputs

namespace eval habsize::cut {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable capacitor_model cap_cmim
    variable ground_nets {0 gnd}

    # Bare R elements in an extracted netlist are pieces of wire, and the
    # gates of a net hang on its pieces. Magic also ties floating nodes to
    # ground through 1e15 ohm, so only resistors below this value join nets.
    variable wire_limit 1e6
}

# SPICE number with an optional scale suffix (1.5k, 10Meg, 3.9e-16)
proc habsize::cut::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    return [expr {double($mantissa)}]
}

# Words of a card; braces and quotes hold their spaces, and 'k = v' becomes k=v
proc habsize::cut::words {line where} {
    set words {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $line ""] {
        if {$quoted} {
            append word $char
            if {$char eq "'"} {
                set quoted 0
            }
            continue
        }
        switch -- $char {
            ' {
                set quoted 1
                append word $char
            }
            "\{" {
                incr depth
                append word $char
            }
            "\}" {
                incr depth -1
                append word $char
            }
            default {
                if {$depth == 0 && [string is space $char]} {
                    if {$word ne ""} {
                        lappend words $word
                        set word ""
                    }
                } else {
                    append word $char
                }
            }
        }
    }
    if {$depth != 0 || $quoted} {
        habsize::fail "$where: unbalanced braces or quotes"
    }
    if {$word ne ""} {
        lappend words $word
    }

    set joined {}
    foreach word $words {
        if {[llength $joined] && ([string index $word 0] eq "=" || [string index [lindex $joined end] end] eq "=")} {
            lset joined end "[lindex $joined end]$word"
        } else {
            lappend joined $word
        }
    }
    return $joined
}

# Cards of a netlist file as line number and lower-case text, with
# comments dropped and continuation lines joined
proc habsize::cut::cards {path} {
    set lines [split [habsize::read_file $path netlist] \n]

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [string tolower $line]]
        regsub {;.*$} $line {} line
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                habsize::fail "netlist $path, line $number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Subcircuits of a netlist file: name -> ports, parameters, and element
# cards as line number and words
proc habsize::cut::parse {path} {
    set cells [dict create]
    set globals {}
    set current ""
    foreach card [cards $path] {
        lassign $card number line
        set where "netlist $path, line $number"
        set words [words $line $where]
        set keyword [lindex $words 0]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {
                    habsize::fail "$where: .subckt inside .subckt $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    habsize::fail "$where: .subckt without a name"
                }
                if {[dict exists $cells $current]} {
                    habsize::fail "$where: .subckt $current is defined twice"
                }
                set ports {}
                set parameters {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:"} continue
                    if {[string first = $word] >= 0} {
                        lappend parameters $word
                    } elseif {[llength $parameters]} {
                        habsize::fail "$where: port $word after the parameters"
                    } else {
                        lappend ports $word
                    }
                }
                dict set cells $current [dict create ports $ports parameters $parameters \
                    elements {} line $number]
            }
            .ends {
                if {$current eq ""} {
                    habsize::fail "$where: .ends outside any .subckt"
                }
                set name [lindex $words 1]
                if {$name ne "" && $name ne $current} {
                    habsize::fail "$where: .ends $name closes .subckt $current"
                }
                set current ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            .end {
                break
            }
            .* {
                habsize::fail "$where: card $keyword is not supported in a cell netlist"
            }
            default {
                if {$current eq ""} {
                    habsize::fail "$where: element $keyword outside any .subckt"
                }
                dict with cells $current {
                    lappend elements [list $number $words]
                }
            }
        }
    }
    if {$current ne ""} {
        habsize::fail "netlist $path: .subckt $current (line [dict get $cells $current line]) has no .ends"
    }
    return [dict create path $path cells $cells globals $globals]
}

# Flat elements of a cell, each a dict of name, kind (its first letter),
# nodes, model (X leaves only) and the words after them
proc habsize::cut::flatten {netlist cell} {
    set cell [string tolower $cell]
    if {![dict exists $netlist cells $cell]} {
        habsize::fail "netlist [dict get $netlist path] has no .subckt $cell"
    }
    if {[llength [dict get $netlist cells $cell parameters]]} {
        habsize::fail "cell $cell has parameters, which the cut does not support"
    }
    set elements {}
    expand $netlist $cell "" {} [list $cell] elements
    set seen [dict create]
    foreach element $elements {
        set name [dict get $element name]
        if {[dict exists $seen $name]} {
            habsize::fail "cell $cell: two elements flatten to the name $name"
        }
        dict set seen $name 1
    }
    return [dict create cell $cell ports [dict get $netlist cells $cell ports] elements $elements]
}

proc habsize::cut::expand {netlist cell prefix map stack result} {
    upvar 1 $result elements
    variable ground_nets
    set path [dict get $netlist path]
    set globals [concat $ground_nets [dict get $netlist globals]]
    set cells [dict get $netlist cells]

    foreach entry [dict get $cells $cell elements] {
        lassign $entry number words
        set where "netlist $path, line $number"
        set name [lindex $words 0]
        set kind [string index $name 0]

        set nodes {}
        set model ""
        switch -- $kind {
            x {
                set position [lsearch -glob [lrange $words 1 end] *=*]
                if {$position < 0} {
                    set position [expr {[llength $words] - 1}]
                }
                set head [lrange $words 1 $position]
                set tail [lrange $words [expr {$position + 1}] end]
                if {[llength $head] < 2} {
                    habsize::fail "$where: instance $name names no nodes and subcircuit"
                }
                set nodes [lrange $head 0 end-1]
                set model [lindex $head end]
            }
            r - c - l - v - i {
                if {[llength $words] < 4} {
                    habsize::fail "$where: element $name needs two nodes and a value"
                }
                set nodes [lrange $words 1 2]
                set tail [lrange $words 3 end]
            }
            default {
                habsize::fail "$where: element $name is of a kind the cut does not support"
            }
        }

        set actual {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend actual [dict get $map $node]
            } elseif {$node in $globals || $prefix eq ""} {
                lappend actual $node
            } else {
                lappend actual ${prefix}_$node
            }
        }
        if {$prefix eq ""} {
            set flat $name
        } else {
            set flat ${prefix}_$name
            if {[string index $flat 0] ne $kind} {
                set flat $kind$flat
            }
        }

        if {$kind eq "x" && [dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $actual] != [llength $ports]} {
                habsize::fail "$where: instance $name has [llength $actual] terminals, but $model has [llength $ports] ports"
            }
            if {[llength $tail] || [llength [dict get $cells $model parameters]]} {
                habsize::fail "$where: instance $name of $model passes parameters, which the cut does not support"
            }
            if {$model in $stack} {
                habsize::fail "$where: $model instantiates itself through [join $stack { > }]"
            }
            set inner {}
            foreach port $ports node $actual {
                dict set inner $port $node
            }
            expand $netlist $model $flat $inner [concat $stack $model] elements
            continue
        }
        lappend elements [dict create name $flat kind $kind nodes $actual model $model tail $tail]
    }
}

# Each net and the net that stands for its group of wire-joined pieces
proc habsize::cut::groups {flat} {
    variable wire_limit
    set parent [dict create]
    foreach element [dict get $flat elements] {
        foreach node [dict get $element nodes] {
            dict set parent $node $node
        }
    }
    foreach port [dict get $flat ports] {
        dict set parent $port $port
    }
    set root {apply {{parent node} {
        while {[dict get $parent $node] ne $node} {
            set node [dict get $parent $node]
        }
        return $node
    }}}

    foreach element [dict get $flat elements] {
        if {[dict get $element kind] ne "r"} continue
        set name [dict get $element name]
        set value [number [lindex [dict get $element tail] 0]]
        if {$value eq ""} {
            habsize::fail "resistor $name: value '[lindex [dict get $element tail] 0]' is not a number"
        }
        if {$value >= $wire_limit} continue
        lassign [dict get $element nodes] first second
        set first [{*}$root $parent $first]
        set second [{*}$root $parent $second]
        if {$first ne $second} {
            dict set parent $second $first
        }
    }

    set group [dict create]
    foreach node [dict keys $parent] {
        dict set group $node [{*}$root $parent $node]
    }
    return $group
}

# The OTA output of a channel: the far plate of the one MIM capacitor
# with a plate on the input net and the other off ground
proc habsize::cut::ota_output {flat group input} {
    variable capacitor_model
    variable mos_models
    variable ground_nets
    set cell [dict get $flat cell]
    if {$input ni [dict get $flat ports]} {
        habsize::fail "cell $cell has no port $input"
    }
    set ground {}
    foreach net [concat $ground_nets vss] {
        if {[dict exists $group $net]} {
            lappend ground [dict get $group $net]
        }
    }
    set side [dict get $group $input]

    set found {}
    foreach element [dict get $flat elements] {
        if {[dict get $element model] ne $capacitor_model} continue
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        if {[llength $nodes] != 2} {
            habsize::fail "capacitor $name has [llength $nodes] terminals, not 2"
        }
        set plates [lmap node $nodes {dict get $group $node}]
        foreach near {0 1} far {1 0} {
            set far_group [lindex $plates $far]
            if {[lindex $plates $near] eq $side && $far_group ne $side && $far_group ni $ground} {
                lappend found $name [lindex $nodes $far]
            }
        }
    }
    switch -- [llength $found] {
        0 {
            # A subcircuit missing from the file reads as a leaf, so name any on the input
            set strangers {}
            foreach element [dict get $flat elements] {
                set model [dict get $element model]
                if {$model eq "" || $model eq $capacitor_model || $model in $mos_models} continue
                if {[lsearch -exact [lmap node [dict get $element nodes] {dict get $group $node}] $side] >= 0} {
                    lappend strangers "[dict get $element name] ($model)"
                }
            }
            set message "cell $cell: no feedback capacitor between $input and an OTA output"
            if {[llength $strangers]} {
                append message "; $input also reaches [join $strangers {, }], not defined in the netlist or not a kit device"
            }
            habsize::fail $message
        }
        2 { return [lindex $found 1] }
        default {
            habsize::fail "cell $cell: [expr {[llength $found] / 2}] feedback capacitors on $input ([join [dict keys $found] {, }])"
        }
    }
}

# Find each input's OTA output, and with move set, move every MOS gate on
# the input net to a new probe net. Returns the flat cell with 'added', a
# list of input, probe net (empty without move) and OTA output net.
proc habsize::cut::cut {flat inputs {move 1}} {
    variable mos_models
    set cell [dict get $flat cell]
    set group [groups $flat]
    set ports [dict get $flat ports]
    set elements [dict get $flat elements]

    set added {}
    set new_ports {}
    foreach input $inputs {
        set input [string tolower $input]
        set ota [ota_output $flat $group $input]
        if {$ota in $ports || $ota in $new_ports} {
            habsize::fail "cell $cell: the OTA output of $input is $ota, which is a port already"
        }
        set probe ""
        if {$move} {
            set probe ${input}_probe
            if {[dict exists $group $probe]} {
                habsize::fail "cell $cell has a net $probe already"
            }
            set side [dict get $group $input]
            set moved 0
            set index 0
            foreach element $elements {
                if {[dict get $element model] in $mos_models} {
                    set nodes [dict get $element nodes]
                    if {[llength $nodes] != 4} {
                        habsize::fail "MOS [dict get $element name] has [llength $nodes] terminals, not 4"
                    }
                    set gate [lindex $nodes 1]
                    if {[dict exists $group $gate] && [dict get $group $gate] eq $side} {
                        dict set element nodes [lreplace $nodes 1 1 $probe]
                        lset elements $index $element
                        incr moved
                    }
                }
                incr index
            }
            if {!$moved} {
                habsize::fail "cell $cell: no MOS gate on $input"
            }
            lappend new_ports $probe
        }
        lappend new_ports $ota
        lappend added [list $input $probe $ota]
    }
    dict set flat elements $elements
    dict set flat added $added
    dict set flat new_ports $new_ports
    return $flat
}

# Element cards of a flat cell
proc habsize::cut::lines {flat} {
    lmap element [dict get $flat elements] {
        set words [concat [dict get $element name] [dict get $element nodes]]
        if {[dict get $element kind] eq "x"} {
            lappend words [dict get $element model]
        }
        join [concat $words [dict get $element tail]]
    }
}

proc habsize::cut::text {flat source} {
    set cell [dict get $flat cell]
    set new_ports {}
    if {[dict exists $flat new_ports]} {
        set new_ports [dict get $flat new_ports]
    }
    set lines [list "* $cell flattened from $source by habsize" \
        ".subckt $cell [join [concat [dict get $flat ports] $new_ports]]"]
    lappend lines {*}[lines $flat] ".ends $cell"
    return "[join $lines \n]\n"
}

# The cut cell of a netlist file, as the flat cell and its text
proc habsize::cut::netlist {path cell inputs {move 1}} {
    set flat [cut [flatten [parse $path] $cell] $inputs $move]
    list $flat [text $flat $path]
}
