# Output noise of the schematic readout at tt under design levers, for doc/noise.md
source [file join [file dirname [file normalize [info script]]] common.tcl]
set levers_script [file normalize [info script]]
set work [file join $root build noise_levers]
set levers_figures {out_uv corner_khz ota_cds_uv clamp_uv cx_pf raw_uv}

# Levers by folder name: a label and the edits of readout_channel.spice
# (channel) and of readout.spice (bias)
set levers {
    designed          {label {as designed} channel {} bias {}}
    mirror_x2         {label {mirror units 2 W, 2 L} channel mirror bias {}}
    sinks_half_w      {label {sinks and NMOS bias mirror at W/2} channel sinks bias nmos_mirror}
    sample_pole_50mhz {label {50 MHz pole in the sample path} channel sample_pole bias {}}
    miller_x1.5       {label {Miller capacitor x1.5} channel miller bias {}}
    pair_x2           {label {pair at 2 W} channel pair bias {}}
    miller_pair       {label {Miller x1.5 and pair at 2 W} channel {miller pair} bias {}}
}

# Micrometres as the netlist writes them, e.g. 6.08 or 1
proc lever_um {value} {
    string trimright [string trimright [format %.2f $value] 0] .
}

# Every line matching pattern through command; a lever that edits nothing fails
proc lever_map {file text pattern command} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            set line [{*}$command $line]
            incr count
        }
        lappend lines $line
    }
    if {!$count} {
        error "$file has no line matching '$pattern'"
    }
    join $lines \n
}

proc lever_scale {width length line} {
    if {![regexp {^(.* w=)([0-9.]+)u( l=)([0-9.]+)u(.*)$} $line -> head w middle l tail]} {
        error "no w= and l= in um on '$line'"
    }
    string cat $head [lever_um [expr {$w * $width}]] u $middle [lever_um [expr {$l * $length}]] u $tail
}

# Pattern of the unit lines of a role, e.g. ^X(MP1|MP2)[a-z]+ for the pair
proc lever_units {role} {
    return "^X([join [role_names $role] |])\[a-z\]+ "
}

# Units of every device of the roles scaled, one device at a time so that
# a device with no units in the file fails. The unit letters are lower case,
# so MNB2 does not catch the cascodes MNB2Ca to MNB2Cf.
proc lever_scale_roles {file text roles width length} {
    foreach role $roles {
        foreach name [role_names $role] {
            set text [lever_map $file $text "^X${name}\[a-z\]+ " [list lever_scale $width $length]]
        }
    }
    return $text
}

# Edits of the channel text
proc lever_mirror {text} {
    lever_scale_roles readout_channel.spice $text mirror 2 2
}

proc lever_sinks {text} {
    lever_scale_roles readout_channel.spice $text sink 0.5 1
}

proc lever_miller {text} {
    set side [expr {sqrt(1.5)}]
    lever_map readout_channel.spice $text {^XCM mid out cap_cmim } [list lever_scale $side $side]
}

# The series resistor is an ideal element for this study only, not a
# design: it puts a pole at 50 MHz with Cc in series with Ch.
proc lever_sample_pole {text} {
    global pi
    set cc [bench_parameter cc_nominal]
    set ch [bench_parameter ch_nominal]
    set resistance [format %.0f [expr {1 / (2 * $pi * 50e6 * $cc * $ch / ($cc + $ch))}]]
    set replacement "* ideal resistor for the noise study, not a design\n\\1 xs \\2\nRSP xs out $resistance"
    if {[regsub -line {^(XMSA x sample_on) out (vss .*)$} $text $replacement text] != 1} {
        error "readout_channel.spice has no single XMSA from x to out"
    }
    return $text
}

# Four more units a side, copies of the first, after the last pair unit
proc lever_pair {text} {
    set lines [split $text \n]
    set copies {}
    foreach device [role_names pair] {
        set first [lsearch -regexp $lines "^X${device}a "]
        if {$first < 0} {
            error "readout_channel.spice has no X${device}a"
        }
        foreach unit {e f g h} {
            if {[lsearch -regexp $lines "^X$device$unit "] >= 0} {
                error "readout_channel.spice has X$device$unit already"
            }
            lappend copies [regsub "^X${device}a " [lindex $lines $first] "X$device$unit "]
        }
    }
    set last [lindex [lsearch -all -regexp $lines [lever_units pair]] end]
    join [linsert $lines [expr {$last + 1}] {*}$copies] \n
}

# Edits of the bias text
proc lever_nmos_mirror {text} {
    lever_scale_roles readout.spice $text {bias_n bias_m} 0.5 1
}

# Settings of the bench on a lever's netlist
proc lever_settings {name lever} {
    global root work
    set bias [read_text [file join $root design readout.spice]]
    foreach edit [dict get $lever bias] {
        set bias [lever_$edit $bias]
    }
    set channel [read_text [file join $root design readout_channel.spice]]
    foreach edit [dict get $lever channel] {
        set channel [lever_$edit $channel]
    }
    set folder [file join $work $name]
    set netlist [file join $folder readout.spice]
    write_text $netlist "$bias\n$channel"
    dict replace [tt_settings $folder] SIGNOFF_NETLIST $netlist
}

# Commit of the checkout, or the working tree over it
proc lever_revision {} {
    global root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[catch {exec git -C $root --no-optional-locks diff --quiet HEAD -- design lib bin tests/common.tcl}]} {
        return "the working tree over commit $commit"
    }
    return "commit $commit"
}

# Benches in child processes, at most three at a time. The children get
# settings made here, because tt_settings rewrites the header in $work on
# every call and would race with a bench reading it.
proc lever_run_all {jobs} {
    global levers_script
    set commands {}
    foreach {name settings} $jobs {
        lappend commands $name [list [info nameofexecutable] $levers_script -run $settings]
    }
    run_children $commands 3
}

# Both channels of a figure, e.g. 574.70 / 574.70
proc lever_channels {values form} {
    join [lmap value $values {format $form $value}] " / "
}

proc noise_levers {} {
    global root work levers levers_figures
    set started [clock seconds]
    file delete -force $work

    # runs
    set jobs {}
    dict for {name lever} $levers {
        lappend jobs $name [lever_settings $name $lever]
    }
    set done [lever_run_all $jobs]
    set failures {}
    set results [dict create]
    dict for {name lever} $levers {
        lassign [dict get $done $name] failed output
        if {$failed} {
            lappend failures "$name: $output"
            continue
        }
        if {[catch {habsize::spice::figures $output $levers_figures} figures]} {
            lappend failures "$name: $figures"
            continue
        }
        foreach figure $levers_figures {
            if {[llength [dict get $figures $figure]] != 2} {
                lappend failures "$name: $figure printed [llength [dict get $figures $figure]] times, not twice"
            }
        }
        dict set results $name $figures
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $levers] benches failed:\n[join $failures \n]"
    }

    # table
    set reference [dict get $results designed out_uv]
    set lines [list "Output noise after CDS by lever: bench noise -cell readout, schematic at tt, run on\
        [clock format $started -format %Y-%m-%d -gmt 1] on [lever_revision]. Figures are channel 1 / channel 2." "" \
        "| lever | out_uv (uV) | change (%) | corner_khz | ota_cds_uv | clamp_uv |" "|---|---|---|---|---|---|"]
    dict for {name lever} $levers {
        set figures [dict get $results $name]
        set change [lmap value [dict get $figures out_uv] base $reference {expr {100 * ($value / $base - 1)}}]
        lappend lines "| [dict get $lever label] | [lever_channels [dict get $figures out_uv] %.2f]\
            | [lever_channels $change %+.1f] | [lever_channels [dict get $figures corner_khz] %.1f]\
            | [lever_channels [dict get $figures ota_cds_uv] %.2f] | [lever_channels [dict get $figures clamp_uv] %.2f] |"
    }
    lappend lines "" "The phase margin of the Miller levers is not checked here. The 50 MHz pole is an\
        ideal resistor in series with the sample switch, for the study only. The sink lever halves the\
        NMOS bias mirror with the sinks to keep the mirror ratios; the currents fall by about 3 %\
        (an .op on 2026-12-24), and its headroom and phase margin are not checked here."
    set table [join $lines \n]
    write_text [file join $work levers.txt] "$table\n"
    puts $table
    puts "\n[dict size $levers] benches, 3 at a time, in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        lassign [bench_command [lindex $argv 1] noise -cell readout] status output
        puts $output
        exit [expr {$status eq "0" ? 0 : 1}]
    }
    if {[catch noise_levers message]} {
        puts stderr "noise_levers.tcl: $message"
        exit 1
    }
}
