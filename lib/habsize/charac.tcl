# Device tables for gm/ID sizing: one ngspice run a device, process and temperature
package require csv

namespace eval habsize::charac {
    # device and its sign: +1 for NMOS, -1 for PMOS
    variable devices {sg13_lv_nmos 1 sg13_lv_pmos -1}
    variable processes {tt ss ff sf fs}
    variable columns {
        l_um w_um vgs_v vds_v vsb_v id_a_per_um gm_id_per_v gm_gds ft_hz
        vth_v vdsat_v cgg_f_per_um cgd_f_per_um cdb_f_per_um svg_1hz_v2um2
    }
    variable quantities {gm gds cgg cgd cgdol cgsol cjd vth vdss sfl}
    variable step 0.01
    variable points 121
    variable limits [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] signoff readout.limits.toml]
}

# string is double takes nan and inf as well
proc habsize::charac::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]
        && abs($value) < 1e300}
}

# Temperatures of the [[corner]] tables of a limits file, as process -> temps
proc habsize::charac::corner_temps {path} {
    set text [habsize::read_file $path "limits file"]

    set corners {}
    set corner ""
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $corner
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
            set corner [dict create line $number]
            continue
        }
        if {!$inside} continue

        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*("[^"]*"|[^\s"#]+)\s*(#.*)?$} $line -> key value]} {
            habsize::fail "limits file $path line $number: '$line' is not 'key = value'"
        }
        if {$key ni {name process temp}} continue
        if {[dict exists $corner $key]} {
            habsize::fail "limits file $path line $number: '$key' given twice in one corner"
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend corners $corner
    }

    set temps [dict create]
    foreach corner $corners {
        set where "limits file $path: the corner at line [dict get $corner line]"
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                habsize::fail "$where has no '$key'"
            }
        }
        foreach key {name process} {
            if {![regexp {^"([^"]+)"$} [dict get $corner $key] -> value]} {
                habsize::fail "$where: $key [dict get $corner $key] is not a quoted name"
            }
            set $key $value
        }
        set temp [dict get $corner temp]
        if {![finite $temp]} {
            habsize::fail "$where: temp '$temp' is not a number"
        }
        if {![dict exists $temps $process] || $temp ni [dict get $temps $process]} {
            dict lappend temps $process $temp
        }
    }
    if {![dict size $temps]} {
        habsize::fail "limits file $path: no \[\[corner\]\] tables"
    }
    return $temps
}

proc habsize::charac::corner_lib {kit} {
    set folder [file join [file dirname [habsize::spice::kit_init $kit]] models]
    set corner_lib [file join $folder cornerMOSlv.lib]
    if {![file readable $corner_lib]} {
        habsize::fail "kit $kit has no $corner_lib"
    }
    return $corner_lib
}

# cornerMOSlv.lib and the model files one of its sections includes; none if
# the section is missing
proc habsize::charac::section_files {corner_lib section} {
    set channel [open $corner_lib r]
    set text [read $channel]
    close $channel
    set files {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> name]} {
            set inside [expr {[string equal -nocase $name $section]}]
            if {$inside} {
                lappend files $corner_lib
            }
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            lappend files [file join [file dirname $corner_lib] [string trim $file {"'}]]
        }
    }
    return $files
}

proc habsize::charac::defines {files device} {
    foreach file $files {
        if {![file readable $file]} continue
        set channel [open $file r]
        set text [read $channel]
        close $channel
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $device]\\s" $text]} {
            return 1
        }
    }
    return 0
}

# Every argument is checked here, before the first run
proc habsize::charac::check {kit names lengths corners temps vds width {vsb 0}} {
    variable devices
    variable processes
    variable limits

    habsize::check_kit $kit
    set corner_lib [corner_lib $kit]

    foreach {name list} [list device $names L $lengths corner $corners temperature $temps] {
        if {![string is list $list]} {
            habsize::fail "$name list '$list' is not a Tcl list"
        }
    }
    foreach {name list} [list device $names L $lengths corner $corners] {
        if {![llength $list]} {
            habsize::fail "no $name given"
        }
    }
    foreach {name list} [list device $names L $lengths corner $corners temperature $temps] {
        if {[llength [lsort -unique $list]] != [llength $list]} {
            habsize::fail "a $name is given twice in '$list'"
        }
    }

    foreach length $lengths {
        if {![finite $length]} {
            habsize::fail "L '$length' is not a number"
        }
        if {$length < 0.13} {
            habsize::fail "L $length um is below the kit's 0.13 um"
        }
        if {$length > 10} {
            habsize::fail "L $length um is above the kit's 10 um"
        }
    }
    if {![finite $width]} {
        habsize::fail "W '$width' is not a number"
    }
    if {$width < 0.15 || $width > 10} {
        habsize::fail "W $width um is outside the kit's 0.15 to 10 um for one finger"
    }
    if {![finite $vds] || $vds <= 0 || $vds > 1.5} {
        habsize::fail "VDS '$vds' is not a voltage above 0 and up to the kit's 1.5 V"
    }
    if {![finite $vsb] || $vsb < 0 || $vsb > 1.2} {
        habsize::fail "VSB '$vsb' is not a voltage from 0 to 1.2 V"
    }
    foreach temp $temps {
        if {![finite $temp]} {
            habsize::fail "temperature '$temp' is not a number"
        }
    }

    foreach process $corners {
        if {$process ni $processes} {
            habsize::fail "unknown corner '$process': habsize knows [join $processes {, }]"
        }
        if {![llength [section_files $corner_lib mos_$process]]} {
            habsize::fail "unknown corner '$process': $corner_lib has no section mos_$process"
        }
    }
    foreach device $names {
        if {![dict exists $devices $device]} {
            habsize::fail "device '$device': habsize characterises [join [dict keys $devices] {, }] only"
        }
        foreach process $corners {
            if {![defines [section_files $corner_lib mos_$process] $device]} {
                habsize::fail "device '$device': kit $kit defines no such subcircuit for mos_$process"
            }
        }
    }

    # Process -> temperatures: the sign-off corners, or every given temperature
    set plan [dict create]
    if {[llength $temps]} {
        foreach process $corners {
            dict set plan $process $temps
        }
    } else {
        set corner_temps [corner_temps $limits]
        foreach process $corners {
            if {![dict exists $corner_temps $process]} {
                habsize::fail "corner '$process': $limits has no corner of that process; give -temps"
            }
            dict set plan $process [dict get $corner_temps $process]
        }
    }
    return $plan
}

proc habsize::charac::psp {index device} {
    return "@n.x$index.n$device"
}

# One instance per L, each with its own drain source so its current reads alone
proc habsize::charac::deck {device process temp lengths width vds {vsb 0}} {
    variable devices
    variable quantities
    variable step
    variable points
    set sign [dict get $devices $device]
    set stop [expr {$sign * $step * ($points - 1)}]

    # The temperature goes in as .temp because ngspice drops 'option temp' at a reset
    set lines [list "* habsize charac: $device, mos_$process, $temp C, VDS $vds V, VSB $vsb V, W $width um" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".temp $temp" \
        ".option seed=1" \
        "vg g 0 0" \
        "vb b 0 [expr {-$sign * $vsb}]"]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "vd$index d$index 0 [expr {$sign * $vds}]" \
            "x$index d$index g 0 b $device w=${width}u l=${length}u ng=1"
    }

    lappend lines .control
    set saves {}
    set lets {}
    set names {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        foreach quantity $quantities {
            set read "[psp $index $device]\[$quantity\]"
            lappend saves $read
            lappend lets "let $quantity$index = $read"
            lappend names $quantity$index
        }
        lappend saves "i(vd$index)"
        lappend lets "let id$index = i(vd$index)"
        lappend names id$index
    }
    lappend lines "save [join $saves]" \
        "dc vg 0 [format %.10g $stop] [format %.10g [expr {$sign * $step}]]" \
        {*}$lets \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=9" \
        "wrdata charac.dat [join $names]" \
        .endc .end
    return [list "[join $lines \n]\n" $names]
}

# wrdata's table: a header of vector names, then one line of numbers a point
proc habsize::charac::table {text names} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    set header [concat v-sweep $names]
    set first [lindex $lines 0]
    if {![string is list $first] || [list {*}$first] ne $header} {
        habsize::fail "table header '[string trim $first]' is not '$header'"
    }
    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {![string is list $line] || [llength $line] != [llength $header]} {
            habsize::fail "table line '[string trim $line]' does not have [llength $header] fields"
        }
        foreach name $header value $line {
            if {![finite $value]} {
                habsize::fail "table line '[string trim $line]': $name '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# ngspice once dropped a temperature without a word, so the one it used is read back
proc habsize::charac::check_temperature {output temp} {
    set used [regexp -all -inline {Doing analysis at TEMP = (\S+)} $output]
    if {![llength $used]} {
        habsize::fail "ngspice did not report its temperature"
    }
    foreach {line value} $used {
        if {![finite $value] || abs($value - $temp) > 1e-6} {
            habsize::fail "ngspice ran at $value C, not $temp C"
        }
    }
}

proc habsize::charac::sweep {deck folder names temp {kit ihp-sg13g2}} {
    variable points
    set data [file join $folder charac.dat]
    file delete $data
    set output [habsize::spice::run $deck $folder $kit]
    check_temperature $output $temp
    if {![file readable $data]} {
        habsize::fail "ngspice wrote no table $data; see [file join $folder run.log]"
    }
    set channel [open $data r]
    set text [read $channel]
    close $channel
    set table [table $text $names]
    if {[llength [dict get $table v-sweep]] != $points} {
        habsize::fail "table $data has [llength [dict get $table v-sweep]] points, not $points"
    }
    return $table
}

# CSV rows of one run, every voltage and current as a magnitude
proc habsize::charac::rows {device lengths width vds table {vsb 0}} {
    variable devices
    variable step
    set sign [dict get $devices $device]
    set pi 3.14159265358979
    set rows {}
    set index 0
    foreach length $lengths {
        incr index
        set point 0
        foreach sweep [dict get $table v-sweep] \
                gm [dict get $table gm$index] gds [dict get $table gds$index] \
                intrinsic [dict get $table cgg$index] vth [dict get $table vth$index] \
                overlap_d [dict get $table cgdol$index] overlap_s [dict get $table cgsol$index] \
                junction [dict get $table cjd$index] intrinsic_d [dict get $table cgd$index] \
                vdss [dict get $table vdss$index] sfl [dict get $table sfl$index] \
                current [dict get $table id$index] {
            set vgs [expr {$point * $step}]
            incr point
            if {abs($sign * $sweep - $vgs) > 1e-6} {
                habsize::fail "sweep point $point is at $sweep V, not [format %.2f [expr {$sign * $vgs}]] V"
            }

            # The source's current flows out of an NMOS drain and into a PMOS drain.
            # Near VGS = 0 the current and gm are at the leakage floor and can
            # be zero or of the wrong sign; such points are left out.
            set id [expr {-$sign * $current}]
            if {$id <= 0 || $gm <= 0} continue

            # PSP's cgg leaves out the overlap capacitances, which are a
            # third of the gate capacitance at L = 0.13 um
            set cgg [expr {$intrinsic + $overlap_d + $overlap_s}]
            set where "$device L $length um, VGS [format %.2f $vgs] V"
            if {$gds <= 0} {
                habsize::fail "$where: gds $gds is not positive"
            }
            if {$cgg <= 0} {
                habsize::fail "$where: cgg $cgg is not positive"
            }
            lappend rows [list [format %g $length] [format %g $width] [format %.2f $vgs] \
                [format %g $vds] [format %g $vsb] \
                [format %.6g [expr {$id / $width}]] \
                [format %.6g [expr {$gm / $id}]] \
                [format %.6g [expr {$gm / $gds}]] \
                [format %.6g [expr {$gm / (2 * $pi * $cgg)}]] \
                [format %.6g [expr {abs($vth)}]] \
                [format %.6g [expr {abs($vdss)}]] \
                [format %.6g [expr {$cgg / $width}]] \
                [format %.6g [expr {($intrinsic_d + $overlap_d) / $width}]] \
                [format %.6g [expr {$junction / $width}]] \
                [format %.6g [expr {$sfl / ($gm * $gm) * $width * $length}]]]
        }
    }
    return $rows
}

proc habsize::charac::csv_text {rows} {
    variable columns
    set lines [list [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join $row]
    }
    return "[join $lines \n]\n"
}

# The command: one table a device, process and temperature, under out
proc habsize::charac::tables {kit devices lengths processes temps vds width out {vsb 0}} {
    set start [clock milliseconds]
    if {[auto_execok ngspice] eq ""} {
        habsize::fail "ngspice not found on PATH"
    }
    set plan [check $kit $devices $lengths $processes $temps $vds $width $vsb]

    set count 0
    foreach device $devices {
        dict for {process process_temps} $plan {
            foreach temp $process_temps {
                set name ${device}_${process}_[format %g $temp]
                if {$vsb != 0} {
                    append name _vsb[format %g $vsb]
                }
                set folder [file join $out run $name]
                lassign [deck $device $process $temp $lengths $width $vds $vsb] text names
                set deck [file join $folder charac.sp]
                habsize::write_file $deck $text
                set table [sweep $deck $folder $names $temp $kit]
                set rows [rows $device $lengths $width $vds $table $vsb]
                set csv [file join $out $name.csv]
                habsize::write_file $csv [csv_text $rows]
                puts "wrote $csv ([llength $rows] rows)"
                incr count
            }
        }
    }
    puts [format "charac: %d tables in %.1f s" $count [expr {([clock milliseconds] - $start) / 1000.0}]]
}
