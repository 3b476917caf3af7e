# Wiring capacitance of each readout channel in an extracted netlist, against its budgets

namespace eval habsize::parasitics {
    # Channel prefixes of each cell, each with its input and output ports
    variable channels {
        readout {xch1 {in1 out1} xch2 {in2 out2}}
        readout_channel {{} {in out}}
    }
    variable shared {vcn pbias}

    # Figures in report order with their labels, and the budgets in F
    variable figures {
        x_shunt "shunt on x"
        out_shunt "shunt on the output"
        across_cf "across Cf"
        x_out "x to the output"
    }
    variable budgets {x_shunt 5e-15 out_shunt 5e-15 across_cf 1e-15}

    # Magic's rules for the MIM plates (ihp-sg13g2-extract.tech, default
    # variant), in F/um and F/um2: the top plate's TopMetal1 edge over
    # Metal5 and over the substrate, and the bottom plate's Metal5 over
    # the substrate
    variable rules {
        top_bottom_edge 65.859e-18
        top_bottom_area 42.708e-18
        top_substrate_edge 37.383e-18
        top_substrate_area 5.649e-18
        bottom_substrate_edge 27.527e-18
        bottom_substrate_area 7.136e-18
    }

    # Magic spreads an edge's fringe over its halo as (2/pi) atan(m d),
    # with m 0.02 per um times the area coefficient of the pair
    variable fringe_scale 0.02

    # The cmim PCell of SG13_dev in um: Metal5 beyond the MIM layer, the
    # Vmim array (enclosure, size, space) that sets the TopMetal1 plate,
    # and the grid
    variable pcell {
        bottom_margin 0.6
        via_enclosure 0.36
        via_size 0.42
        via_space 0.84
        top_enclosure 0.42
        grid 0.005
    }

    # Budget sums closer than this to their limit count as on it
    variable slack 1e-9
}

# Inset of the PCell's TopMetal1 plate from the MIM edge along a side of
# length side (um), as the PCell code places its via array
proc habsize::parasitics::top_inset {side} {
    variable pcell
    dict with pcell {}
    set pitch [expr {$via_size + $via_space}]
    set count [expr {int(floor(($side - 2 * $via_enclosure + $via_space) / $pitch + 0.001))}]
    if {$count < 1} {
        habsize::fail "cap_cmim side $side um is too small for one Vmim"
    }
    set used [expr {$count * $pitch - $via_space + 2 * $via_enclosure}]
    set offset [expr {floor(($side - $used) / 2 / $grid + 0.001) * $grid}]
    expr {$via_enclosure - $top_enclosure + $offset}
}

proc habsize::parasitics::fringe {scale area distance} {
    expr {2 / acos(-1) * atan($scale * $area * 1e18 * $distance)}
}

# Plate-edge capacitance of one cmim PCell of w by l um, as Magic extracts
# it alone: top to bottom plate, top plate to substrate, bottom plate to
# substrate, in F
proc habsize::parasitics::plate_edges {w l} {
    variable rules
    variable pcell
    variable fringe_scale
    dict with rules {}
    set margin [dict get $pcell bottom_margin]

    # TopMetal1 edges: the MIM layer under the first inset um is the top
    # plate's own, so only the bottom plate's rim beyond it takes fringe
    set top_bottom 0.0
    set top_substrate 0.0
    foreach {inset length} [list [top_inset $w] [expr {$l - 2 * [top_inset $l]}] \
            [top_inset $l] [expr {$w - 2 * [top_inset $w]}]] {
        set rim [expr {[fringe $fringe_scale $top_bottom_area [expr {$inset + $margin}]] -
            [fringe $fringe_scale $top_bottom_area $inset]}]
        set shielded [expr {[fringe $fringe_scale $top_substrate_area [expr {$inset + $margin}]] -
            [fringe $fringe_scale $top_substrate_area $inset]}]
        set top_bottom [expr {$top_bottom + 2 * $length * $top_bottom_edge * $rim}]
        set top_substrate [expr {$top_substrate + 2 * $length * $top_substrate_edge * (1 - $shielded)}]
    }

    # Metal5 plate
    set width [expr {$w + 2 * $margin}]
    set height [expr {$l + 2 * $margin}]
    set bottom_substrate [expr {$width * $height * $bottom_substrate_area +
        2 * ($width + $height) * $bottom_substrate_edge}]
    dict create top_bottom $top_bottom top_substrate $top_substrate bottom_substrate $bottom_substrate
}

# The flat cell with its net groups, wiring capacitors (groups and value)
# and MIM capacitors (top and bottom group, w and l in um)
proc habsize::parasitics::read {path cell} {
    variable channels
    set cell [string tolower $cell]
    if {![dict exists $channels $cell]} {
        habsize::fail "parasitics: cell '$cell' is none of [join [dict keys $channels] {, }]"
    }
    set flat [habsize::dummies::strip [habsize::cut::flatten [habsize::cut::parse $path] $cell]]
    set group [habsize::cut::groups $flat]

    set wiring {}
    set mims {}
    foreach element [dict get $flat elements] {
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        switch -- [dict get $element kind] {
            c {
                set text [lindex [dict get $element tail] 0]
                set value [habsize::cut::number $text]
                if {$value eq ""} {
                    habsize::fail "netlist $path: capacitor $name: value '$text' is not a number"
                }
                if {$value < 0} {
                    habsize::fail "netlist $path: capacitor $name is negative ($text)"
                }
                lassign [lmap node $nodes {dict get $group $node}] first second
                if {$first ne $second} {
                    lappend wiring [list $first $second $value]
                }
            }
            x {
                if {[dict get $element model] ne $habsize::cut::capacitor_model} continue
                set w [habsize::dummies::parameter $element w]
                set l [habsize::dummies::parameter $element l]
                if {$w eq "" || $l eq ""} {
                    habsize::fail "netlist $path: $name has no w or no l"
                }
                lappend mims [list {*}[lmap node $nodes {dict get $group $node}] \
                    [expr {$w * 1e6}] [expr {$l * 1e6}]]
            }
        }
    }
    if {![llength $wiring]} {
        habsize::fail "netlist $path: cell $cell has no wiring capacitors (bare C elements), so it was not extracted with C"
    }
    dict create path $path cell $cell flat $flat group $group wiring $wiring mims $mims
}

# Group of a net of the cell; what says what the net is in the message
proc habsize::parasitics::net {data net what} {
    if {![dict exists $data group $net]} {
        habsize::fail "netlist [dict get $data path]: cell [dict get $data cell] has no net $net ($what)"
    }
    dict get $data group $net
}

# Sum of the capacitors with one end on a group and the other on one of
# the groups of to (any other group when to is empty), none in except
proc habsize::parasitics::sum {caps from {to {}} {except {}}} {
    set total 0.0
    foreach cap $caps {
        lassign $cap first second value
        foreach {near far} [list $first $second $second $first] {
            if {$near ne $from || $far eq $from} continue
            if {[llength $to] && $far ni $to} continue
            if {$far in $except} continue
            set total [expr {$total + $value}]
        }
    }
    return $total
}

# Plate-edge capacitors of the cell's MIM capacitors in the same form as
# the wiring, the substrate being the group of vss
proc habsize::parasitics::plate_caps {data} {
    set substrate [net $data vss "substrate"]
    set caps {}
    foreach mim [dict get $data mims] {
        lassign $mim top bottom w l
        set edges [plate_edges $w $l]
        lappend caps [list $top $bottom [dict get $edges top_bottom]] \
            [list $top $substrate [dict get $edges top_substrate]] \
            [list $bottom $substrate [dict get $edges bottom_substrate]]
    }
    return $caps
}

proc habsize::parasitics::channel_figures {caps x out in ota} {
    dict create \
        x_shunt [sum $caps $x {} [list $ota]] \
        out_shunt [sum $caps $out] \
        across_cf [sum $caps $in [list $ota]] \
        x_out [sum $caps $x [list $out]]
}

# Figures of a cell in a netlist file: per channel label and per shared
# net, each figure as its extracted wiring and its plate-edge estimate in F
proc habsize::parasitics::measure {path cell} {
    variable channels
    variable shared
    set data [read $path $cell]
    set cell [dict get $data cell]
    set wiring [dict get $data wiring]
    set plates [plate_caps $data]

    set result [dict create cell $cell path $path channels {} shared {}]
    dict for {prefix ports} [dict get $channels $cell] {
        lassign $ports input output
        set label [expr {$prefix eq "" ? $cell : $prefix}]
        set x_name [expr {$prefix eq "" ? "x" : "${prefix}_x"}]
        set x [net $data $x_name "node x of $label"]
        set out [net $data $output "output of $label"]
        set in [net $data $input "input of $label"]
        set ota_name [habsize::cut::ota_output [dict get $data flat] [dict get $data group] $input]
        set ota [dict get $data group $ota_name]
        if {$ota eq $x || $ota eq $out} {
            habsize::fail "netlist $path: the OTA output $ota_name of $label is joined to $x_name or $output"
        }
        set measured [channel_figures $wiring $x $out $in $ota]
        set estimated [channel_figures $plates $x $out $in $ota]
        foreach {key net} [list x_shunt $x_name out_shunt $output] {
            if {[dict get $measured $key] <= 0} {
                habsize::fail "netlist $path: $net of $label has no wiring capacitance"
            }
        }
        dict for {key value} $measured {
            dict set result channels $label $key [list $value [dict get $estimated $key]]
        }
        dict set result channels $label ota $ota_name
    }
    foreach name $shared {
        set group [net $data $name "shared bias line"]
        set value [sum $wiring $group]
        if {$value <= 0} {
            habsize::fail "netlist $path: $name has no wiring capacitance"
        }
        dict set result shared $name [list $value [sum $plates $group]]
    }
    return $result
}

proc habsize::parasitics::femto {value} {
    format %.2f [expr {$value * 1e15}]
}

# Table and verdict lines of a measure result, and the failure lines
proc habsize::parasitics::report {result} {
    variable figures
    variable budgets
    variable slack
    set form "%-20s %-16s %10s %10s %11s %10s"
    set lines [list [format $form figure channel "wiring fF" "plate fF" "routing fF" "budget fF"]]
    set rows {}
    dict for {key label} $figures {
        dict for {channel values} [dict get $result channels] {
            lappend rows [list $label $channel {*}[dict get $values $key] $key]
        }
    }
    dict for {name values} [dict get $result shared] {
        lappend rows [list "$name total" shared {*}$values ""]
    }
    foreach row $rows {
        lassign $row label channel wiring plate key
        set budget none
        if {[dict exists $budgets $key]} {
            set budget [femto [dict get $budgets $key]]
        }
        lappend lines [format $form $label $channel [femto $wiring] [femto $plate] \
            [femto [expr {$wiring - $plate}]] $budget]
    }

    set failures {}
    dict for {key limit} $budgets {
        set label [dict get $figures $key]
        set worst ""
        dict for {channel values} [dict get $result channels] {
            set value [lindex [dict get $values $key] 0]
            if {$worst eq "" || $value > $worst} {
                set worst $value
                set where $channel
            }
        }
        if {$worst > $limit * (1 + $slack)} {
            lappend lines "$label: worst [femto $worst] fF ($where) against at most [femto $limit] fF, exceeded"
            lappend failures "parasitics check: $label of $where is [femto $worst] fF, over its budget of [femto $limit] fF"
        } else {
            lappend lines "$label: worst [femto $worst] fF ($where) against at most [femto $limit] fF, met"
        }
    }
    list [join $lines \n] $failures
}

# habsize parasitics; usage is called on wrong arguments
proc habsize::parasitics::command {arguments usage} {
    package require cmdline
    set options {
        {netlist.arg "" "extracted netlist"}
        {cell.arg "" "readout or readout_channel"}
    }
    if {[catch {cmdline::getoptions arguments $options} values] || [llength $arguments]} {
        {*}$usage
    }
    if {[dict get $values netlist] eq "" || [dict get $values cell] eq ""} {
        {*}$usage
    }
    lassign [report [measure [dict get $values netlist] [dict get $values cell]]] text failures
    puts $text
    if {[llength $failures]} {
        habsize::fail [join $failures \n]
    }
}
