# Device tables written by habsize charac: reading and lookup
package require csv

namespace eval habsize::table {
    variable columns {
        l_um w_um vgs_v vds_v vsb_v id_a_per_um gm_id_per_v gm_gds ft_hz
        vth_v vdsat_v cgg_f_per_um cgd_f_per_um cdb_f_per_um svg_1hz_v2um2
    }
}

# Table of one device, process and temperature: a dict from L to a dict of
# column lists, rows in rising VGS
proc habsize::table::read {path} {
    variable columns
    if {![file readable $path]} {
        habsize::fail "table $path: not found; run habsize charac first"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set header [csv::split [lindex $lines 0]]
    if {$header ne [lrange $columns 0 end]} {
        habsize::fail "table $path: header is not that of habsize charac"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [csv::split $line]
        if {[llength $values] != [llength $columns]} {
            habsize::fail "table $path line $number: [llength $values] fields, not [llength $columns]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                habsize::fail "table $path line $number: '$value' is not a number"
            }
        }
        set l [format %.4g [lindex $values 0]]
        foreach name $columns value $values {
            lappend column($l,$name) $value
        }
        dict set table $l {}
    }
    foreach l [dict keys $table] {
        foreach name $columns {
            dict set table $l $name $column($l,$name)
        }
    }
    if {![dict size $table]} {
        habsize::fail "table $path: no rows"
    }
    dict for {l rows} $table {
        set previous -inf
        foreach vgs [dict get $rows vgs_v] {
            if {$vgs <= $previous} {
                habsize::fail "table $path: VGS does not rise at L = $l um"
            }
            set previous $vgs
        }
    }
    return $table
}

proc habsize::table::lengths {table} {
    lsort -real [dict keys $table]
}

# Row range over which key is monotonic: gm/ID falls with VGS from its peak,
# the other keys used for lookup rise with VGS over the whole table
proc habsize::table::span {rows key} {
    set values [dict get $rows $key]
    if {$key ne "gm_id_per_v"} {
        return [list 0 [expr {[llength $values] - 1}]]
    }
    set peak 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $peak]} {
            set peak $index
        }
    }
    list $peak [expr {[llength $values] - 1}]
}

# Column at one L where key equals value, linear between the two rows around it
proc habsize::table::at_length {rows l key value column} {
    lassign [span $rows $key] first last
    set keys [dict get $rows $key]
    set outputs [dict get $rows $column]
    for {set index $first} {$index < $last} {incr index} {
        set low [lindex $keys $index]
        set high [lindex $keys $index+1]
        if {($value - $low) * ($value - $high) <= 0 && $low != $high} {
            set fraction [expr {($value - $low) / double($high - $low)}]
            set a [lindex $outputs $index]
            set b [lindex $outputs $index+1]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    set ends [list [lindex $keys $first] [lindex $keys $last]]
    habsize::fail "$key $value is beyond the table at L = $l um ([join [lsort -real $ends] { to }])"
}

# Column where key equals value at length l. Between two tabulated lengths the
# result is linear in L; outside them it is an error, never an extrapolation.
proc habsize::table::lookup {table l key value column} {
    set lengths [lengths $table]
    foreach name [list $key $column] {
        if {$name ni $habsize::table::columns} {
            habsize::fail "table has no column '$name'"
        }
    }
    if {$l < [lindex $lengths 0] - 1e-9 || $l > [lindex $lengths end] + 1e-9} {
        habsize::fail "L = $l um is beyond the table's lengths ([lindex $lengths 0] to [lindex $lengths end] um)"
    }
    foreach length $lengths {
        if {abs($length - $l) < 1e-9} {
            return [at_length [dict get $table $length] $length $key $value $column]
        }
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$l > $low && $l < $high} {
            set a [at_length [dict get $table $low] $low $key $value $column]
            set b [at_length [dict get $table $high] $high $key $value $column]
            return [expr {$a + ($l - $low) / ($high - $low) * ($b - $a)}]
        }
    }
}
