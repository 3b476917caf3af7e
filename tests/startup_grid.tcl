# Bias start-up runs and checks of tests/startup.test, and the grid of make startup-grid
source [file join [file dirname [file normalize [info script]]] common.tcl]
set startup_script [file normalize [info script]]

set startup_lines {ibias vcn vcp pbias}

# Limits. Every bias line must stay within 2 % of its operating point from
# 1 us after the supply is up. The operating point must match the end of the
# transient to 0.2 %, and that end must move by less than 0.2 % over the last
# 5 us. A line more than 10 % from its lone diode copy is taken for the off
# state.
set startup_limit 0.02
set startup_deadline 1e-6
set startup_match 0.002
set startup_tail 5e-6
set startup_window 0.1

# Supply shapes by rise time and largest time step. Every transient runs
# 10 us past the end of the rise.
set startup_shapes {
    ramp_1us   {rise 1e-6 step 5e-9}
    ramp_100us {rise 1e-4 step 5e-8}
    step       {rise 1e-9 step 5e-9}
}
set startup_after 10e-6

# Cell templates and netlists. The netlist holds the bias, and the tests put
# an edited copy in its place.
set startup_cells [list \
    ota [list template ota_startup.sp netlist [file join $root design readout_ota.spice] fields {}] \
    readout [list template readout_startup.sp netlist [file join $root design readout.spice] \
        fields [list @CHANNEL@ [file join $root design readout_channel.spice]]]]

# Diode of each bias line, copied alone into the deck at its own current
set startup_diodes {ibias MNB1 vcn MNBC pbias MPB1 vcp MPBC}

# Case of the grid: process, temperature and supply with typical passives
proc startup_case {process temp vdd} {
    dict create mos mos_$process cap cap_typ res res_typ temp $temp vdd $vdd
}

proc startup_case_name {case} {
    dict with case {
        return "[string range $mos 4 end]_${temp}_$vdd"
    }
}

# Lone copies of the bias diodes: the first unit of each, as the netlist has
# it, with drain and gate on a node of its own
proc startup_replicas {netlist} {
    global startup_diodes
    set text [read_text $netlist]
    set lines {}
    foreach {line device} $startup_diodes {
        set pattern "^X${device}\[a-z\]+\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(sg13_lv_(n|p)mos)\\s+(.*)\$"
        if {![regexp -line $pattern $text -> model polarity sizes]} {
            error "netlist [file tail $netlist] has no unit of $device"
        }
        set rail [expr {$polarity eq "n" ? 0 : "replica_vdd"}]
        lappend lines "xreplica_$line replica_$line replica_$line $rail $rail $model [string trim $sizes]"
    }
    join $lines \n
}

# Deck of one run. The op-only form has no shunt resistors and no transient.
proc startup_deck {cell folder netlist case shape {form transient}} {
    global cases startup_cells startup_shapes startup_after
    if {![dict exists $startup_cells $cell]} {
        error "no cell '$cell'"
    }
    if {![dict exists $startup_shapes $shape]} {
        error "no supply shape '$shape'"
    }
    set template [dict get $startup_cells $cell template]
    set rise [dict get $startup_shapes $shape rise]
    switch -- $form {
        transient {
            # Without 1 Tohm from every node to ground the readout's op fails at
            # -40 C, because out1 and out2 see only Ch and the open sample switches
            # at DC, and ngspice's transient fallback lands on a false point.
            set shunt ".option rshunt=1e12"
            set transient 1
        }
        op {
            set shunt "* no shunt resistors"
            set transient 0
        }
        default {
            error "no deck form '$form'"
        }
    }
    set map [list @NETLIST@ [file normalize $netlist] @MOS@ [dict get $case mos] \
        @CAP@ [dict get $case cap] @RES@ [dict get $case res] @TEMP@ [dict get $case temp] \
        @VDD@ [dict get $case vdd] @RISE@ $rise @STOP@ [expr {$rise + $startup_after}] \
        @MAXSTEP@ [dict get $startup_shapes $shape step] @SHUNT@ $shunt @TRANSIENT@ $transient \
        @REPLICAS@ [startup_replicas $netlist]]
    set deck [string map [concat $map [dict get $startup_cells $cell fields]] \
        [read_text [file join $cases $template]]]
    if {[regexp {@[A-Z0-9_]+@} $deck field]} {
        error "$template: field $field left unfilled"
    }
    set path [file join $folder startup.sp]
    write_text $path $deck
    return $path
}

# Bias lines whose value is more than limit (a fraction of the reference)
# from the reference, with both values
proc startup_misses {reference values limit} {
    global startup_lines
    set misses {}
    foreach line $startup_lines {
        foreach {figures which} [list $reference reference $values value] {
            if {![dict exists $figures $line]} {
                error "$which of $line missing"
            }
            number "$which of $line" [dict get $figures $line]
        }
        set want [dict get $reference $line]
        set got [dict get $values $line]
        if {abs($got - $want) > $limit * abs($want)} {
            lappend misses $line $want $got
        }
    }
    return $misses
}

# Waveforms that ngspice's wrdata wrote: one list of values per column
proc startup_series {path} {
    global startup_lines
    if {![file readable $path]} {
        error "$path: not found"
    }
    set rows [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $rows 0]]
    if {$names ne [list time {*}$startup_lines]} {
        error "$path: columns '$names', not 'time $startup_lines'"
    }
    set series [dict create]
    foreach name $names {
        dict set series $name {}
    }
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        if {[llength $row] != [llength $names]} {
            error "$path line $number: [llength $row] values for [llength $names] columns"
        }
        foreach name $names value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path line $number: $name '$value' is not a number"
            }
            dict lappend series $name $value
        }
    }
    if {[llength [dict get $series time]] < 2} {
        error "$path: fewer than two time points"
    }
    return $series
}

# The bias lines at one sample of the waveforms
proc startup_sample {series index} {
    global startup_lines
    set values [dict create]
    foreach line $startup_lines {
        dict set values $line [lindex [dict get $series $line] $index]
    }
    return $values
}

# Time from final until each bias line stays within limit of the reference.
# It is 0 when the line is inside from final on and Inf when it is outside at
# the last sample. The time is that of the first sample inside, so it is late
# by at most one time step.
proc startup_settle_times {reference series final limit} {
    global startup_lines
    foreach name [list time {*}$startup_lines] {
        if {![dict exists $series $name]} {
            error "waveform of $name missing"
        }
    }
    set times [dict get $series time]
    set last [expr {[llength $times] - 1}]
    if {[lindex $times $last] < $final} {
        error "the waveforms end at [lindex $times $last] s, before the supply is up at $final s"
    }
    set settle [dict create]
    set open $startup_lines
    for {set index $last} {$index >= 0 && [llength $open]} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $final} {
            break
        }
        foreach {line want got} [startup_misses $reference [startup_sample $series $index] $limit] {
            if {$line ni $open} continue
            if {$index == $last} {
                dict set settle $line Inf
            } else {
                dict set settle $line [expr {[lindex $times $index+1] - $final}]
            }
            set open [lsearch -all -inline -not -exact $open $line]
        }
    }
    foreach line $open {
        dict set settle $line 0.0
    }
    set ordered [dict create]
    foreach line $startup_lines {
        dict set ordered $line [dict get $settle $line]
    }
    return $ordered
}

# The key with the greatest value and the value, e.g. the slowest line and
# its time. Of equal values the first wins.
proc startup_worst {values} {
    set worst {}
    dict for {key value} $values {
        number $key $value
        if {![llength $worst] || $value > [lindex $worst 1]} {
            set worst [list $key $value]
        }
    }
    if {![llength $worst]} {
        error "no values to pick the worst from"
    }
    return $worst
}

# The bias line with the largest deviation from the reference at or after
# final, and that deviation as a fraction of the reference. Of equal ones the
# first wins.
proc startup_peak {reference series final} {
    global startup_lines
    foreach line $startup_lines {
        if {![dict exists $reference $line]} {
            error "reference of $line missing"
        }
        number "reference of $line" [dict get $reference $line]
        if {![dict exists $series $line]} {
            error "waveform of $line missing"
        }
    }
    set peak {}
    set index 0
    foreach time [dict get $series time] {
        if {$time >= $final} {
            foreach line $startup_lines {
                set want [dict get $reference $line]
                set deviation [expr {abs([lindex [dict get $series $line] $index] - $want) / abs($want)}]
                if {![llength $peak] || $deviation > [lindex $peak 1]} {
                    set peak [list $line $deviation]
                }
            }
        }
        incr index
    }
    if {![llength $peak]} {
        error "no sample at or after $final s"
    }
    return $peak
}

# One run's figures: the operating point, the diode copies, whether op
# needed ngspice's transient fallback, and the waveforms of a transient run
proc startup_result {folder output {form transient}} {
    global startup_lines
    set names {}
    foreach line $startup_lines {
        lappend names op_${line}_v replica_${line}_v
    }
    set figures [habsize::spice::figures $output $names]
    set result [dict create fallback [regexp -line {^Note: Transient op started} $output]]
    foreach line $startup_lines {
        foreach which {op replica} {
            set values [dict get $figures ${which}_${line}_v]
            if {[llength $values] != 1} {
                error "$folder: ${which}_${line}_v printed [llength $values] times"
            }
            dict set result $which $line [lindex $values 0]
        }
    }
    if {$form eq "transient"} {
        set series [startup_series [file join $folder bias.dat]]
        dict set result series $series
        dict set result end [startup_sample $series end]
    }
    return $result
}

# Failures of a transient run, as pairs of reason and bias line
#   late       not within the band of the operating point 1 us after the supply is up
#   off        the operating point is far from the lone diode copy (off state or false point)
#   op         the operating point does not match the end of the transient
#   unsettled  the end of the transient still moves over the last 5 us
proc startup_failures {result shape} {
    global startup_shapes startup_limit startup_deadline startup_match startup_tail startup_window
    if {![dict exists $startup_shapes $shape]} {
        error "no supply shape '$shape'"
    }
    set rise [dict get $startup_shapes $shape rise]
    set op [dict get $result op]
    set series [dict get $result series]
    set end [dict get $result end]
    set failures {}

    dict for {line time} [startup_settle_times $op $series $rise $startup_limit] {
        if {$time > $startup_deadline} {
            lappend failures late $line
        }
    }
    foreach {line want got} [startup_misses [dict get $result replica] $op $startup_window] {
        lappend failures off $line
    }
    foreach {line want got} [startup_misses $end $op $startup_match] {
        lappend failures op $line
    }

    set times [dict get $series time]
    set from [expr {[lindex $times end] - $startup_tail}]
    set unsettled {}
    for {set index [expr {[llength $times] - 1}]} {$index >= 0 && [lindex $times $index] >= $from} {incr index -1} {
        foreach {line want got} [startup_misses $end [startup_sample $series $index] $startup_match] {
            if {$line ni $unsettled} {
                lappend unsettled $line
            }
        }
    }
    foreach line [dict keys $end] {
        if {$line in $unsettled} {
            lappend failures unsettled $line
        }
    }
    return $failures
}

# Run one deck; returns ngspice's output
proc startup_spice {deck folder} {
    file delete -force [file join $folder bias.dat]
    habsize::spice::run $deck $folder
}

# One transient run of a cell, kept for later tests by name
proc startup_run {name cell netlist case shape} {
    global work startup_runs startup_shapes startup_limit
    if {![info exists startup_runs($name)]} {
        set folder [file join $work $name]
        set deck [startup_deck $cell $folder $netlist $case $shape]
        set result [startup_result $folder [startup_spice $deck $folder]]
        set settle [startup_settle_times [dict get $result op] [dict get $result series] \
            [dict get $startup_shapes $shape rise] $startup_limit]
        puts "startup $name: op [dict get $result op], end [dict get $result end],\
            replica [dict get $result replica], fallback [dict get $result fallback], settle $settle"
        set startup_runs($name) $result
    }
    return $startup_runs($name)
}

# Grid: tt, ss and ff at -40, 27 and 85 C and at 1.08 and 1.32 V
proc startup_grid_cases {} {
    set grid {}
    foreach process {tt ss ff} {
        foreach temp {-40 27 85} {
            foreach vdd {1.08 1.32} {
                lappend grid [startup_case $process $temp $vdd]
            }
        }
    }
    return $grid
}

# CPU seconds of the ngspice runs this process has waited for
proc startup_child_seconds {} {
    set stat [read_text /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ) $stat]+1 end]]]
    set fields [lsearch -all -inline -not -exact $fields {}]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}
}

# Runs decks in child processes, at most workers at a time. Returns a dict
# from folder to the child's CPU seconds or to its error.
proc startup_run_all {jobs workers} {
    global startup_script
    set commands {}
    foreach {deck folder} $jobs {
        lappend commands $folder [list [info nameofexecutable] $startup_script -run $deck $folder]
    }
    set result [dict create]
    dict for {folder run} [run_children $commands $workers] {
        lassign $run failed text
        if {$failed} {
            dict set result $folder [list error $text]
            puts "failed: $folder"
        } elseif {![regexp {cpu_s = (\S+)} $text -> seconds]} {
            dict set result $folder [list error "no CPU time printed"]
        } else {
            dict set result $folder [list seconds $seconds]
        }
    }
    return $result
}

# Commit of the checkout, or the working tree over it when the files the
# runs read have changed
proc startup_revision {} {
    global root
    set commit [exec git -C $root rev-parse --short HEAD]
    set paths {design lib tests/common.tcl tests/startup_grid.tcl tests/cases}
    set changed [catch {exec git -C $root --no-optional-locks diff --quiet HEAD -- {*}$paths}]
    set untracked [exec git -C $root --no-optional-locks ls-files --others --exclude-standard -- {*}$paths]
    if {$changed || $untracked ne ""} {
        return "the working tree over commit $commit"
    }
    return "commit $commit"
}

# Replaces the generated end of the Start-up section of the document
proc startup_write_doc {path block} {
    set text [read_text $path]
    set anchor "The table below is written by `make startup-grid`"
    set start [string first "\n## Start-up\n" $text]
    if {$start < 0} {
        error "$path has no section '## Start-up'"
    }
    set finish [string first "\n## " $text [expr {$start + 1}]]
    if {$finish < 0} {
        set finish [string length $text]
    }
    set from [string first "\n$anchor" $text $start]
    if {$from < 0 || $from > $finish} {
        error "$path: the Start-up section has no paragraph beginning '$anchor'"
    }
    set text "[string range $text 0 $from]$block\n[string range $text $finish end]"
    write_text $path $text
}

proc startup_case_label {case} {
    dict with case {
        return "[string range $mos 4 end], $temp C, $vdd V"
    }
}

# Decks of the grid: three transients and one plain op per cell and case
proc startup_grid_jobs {out} {
    global startup_cells startup_shapes
    set jobs {}
    foreach case [startup_grid_cases] {
        set name [startup_case_name $case]
        foreach {cell values} $startup_cells {
            set netlist [dict get $values netlist]
            foreach shape [dict keys $startup_shapes] {
                set folder [file join $out $cell $name $shape]
                lappend jobs [list $cell $name $shape $folder [startup_deck $cell $folder $netlist $case $shape]]
            }
            set folder [file join $out $cell $name op]
            lappend jobs [list $cell $name op $folder [startup_deck $cell $folder $netlist $case ramp_1us op]]
        }
    }
    return $jobs
}

# Figures of every run by cell, case and shape. If any run failed, the error
# names every one.
proc startup_grid_results {jobs done} {
    global startup_shapes startup_limit
    set broken {}
    set results [dict create]
    foreach job $jobs {
        lassign $job cell name shape folder
        set status [dict get $done $folder]
        if {[dict exists $status error]} {
            lappend broken "$cell $name $shape: [dict get $status error]"
            continue
        }
        set output [read_text [file join $folder run.log]]
        if {$shape eq "op"} {
            set result [startup_result $folder $output op]
        } else {
            set result [startup_result $folder $output]
            dict set result settle [startup_settle_times [dict get $result op] [dict get $result series] \
                [dict get $startup_shapes $shape rise] $startup_limit]
            dict set result peak [startup_peak [dict get $result op] [dict get $result series] \
                [dict get $startup_shapes $shape rise]]
            dict set result failures [startup_failures $result $shape]
            dict unset result series
        }
        dict set results $cell $name $shape $result
    }
    if {[llength $broken]} {
        error "[llength $broken] runs failed:\n[join $broken \n]"
    }
    return $results
}

# Deviation and line, e.g. 1.30 % vcp
proc startup_percent {peak} {
    lassign $peak line deviation
    return "[format %.2f [expr {$deviation * 100}]] % $line"
}

proc startup_microseconds {seconds} {
    if {$seconds == Inf} {
        return never
    }
    if {$seconds == 0} {
        return 0
    }
    format %.2f [expr {$seconds * 1e6}]
}

# Every line of every transient, one row a run
proc startup_grid_csv {results} {
    global startup_lines
    set rows [list [join [list cell case shape {*}$startup_lines peak_line peak_pct failures op_fallback] ,]]
    dict for {cell by_case} $results {
        dict for {name by_shape} $by_case {
            dict for {shape result} $by_shape {
                if {$shape eq "op"} continue
                set times [lmap line $startup_lines {startup_microseconds [dict get $result settle $line]}]
                lassign [dict get $result peak] line deviation
                lappend rows [join [list $cell $name $shape {*}$times $line [format %.2f [expr {$deviation * 100}]] \
                    [join [dict get $result failures]] [dict get $result fallback]] ,]
            }
        }
    }
    return "[join $rows \n]\n"
}

# Table of the grid and the paragraph after it
proc startup_grid_table {results} {
    global startup_cells startup_shapes startup_match
    set cell_labels {ota {OTA cell} readout readout}
    set shape_labels {ramp_1us {1 us ramp} ramp_100us {100 us ramp} step step}
    set cases [startup_grid_cases]

    # header
    set header {Case}
    foreach {cell values} $startup_cells {
        foreach shape [dict keys $startup_shapes] {
            lappend header "[dict get $cell_labels $cell], [dict get $shape_labels $shape]"
        }
    }
    foreach {cell values} $startup_cells {
        lappend header "[dict get $cell_labels $cell], plain .op"
    }
    set table [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]

    # one row a case
    set failing {}
    set fallbacks {}
    set plain_fallbacks {}
    set false_points {}
    foreach case $cases {
        set name [startup_case_name $case]
        set label [startup_case_label $case]
        set row [list $label]
        foreach {cell values} $startup_cells {
            foreach shape [dict keys $startup_shapes] {
                set result [dict get $results $cell $name $shape]
                lassign [startup_worst [dict get $result settle]] line time
                set entry [startup_microseconds $time]
                if {$time > 0} {
                    append entry " ($line)"
                } else {
                    append entry " ([startup_percent [dict get $result peak]])"
                }
                if {[llength [dict get $result failures]]} {
                    append entry ", fails: [join [dict get $result failures]]"
                    lappend failing "[dict get $cell_labels $cell] at $label after the [dict get $shape_labels $shape]"
                }
                if {[dict get $result fallback]} {
                    lappend fallbacks "[dict get $cell_labels $cell] at $label after the [dict get $shape_labels $shape]"
                }
                lappend row $entry
            }
        }
        foreach {cell values} $startup_cells {
            set plain [dict get $results $cell $name op]
            set converged [expr {[dict get $plain fallback] ? "fallback" : "converged"}]
            set matched true
            foreach shape [dict keys $startup_shapes] {
                set end [dict get $results $cell $name $shape end]
                if {[llength [startup_misses $end [dict get $plain op] $startup_match]]} {
                    set matched "false point"
                }
            }
            if {[dict get $plain fallback]} {
                lappend plain_fallbacks "[dict get $cell_labels $cell] at $label"
            }
            if {$matched ne "true"} {
                lappend false_points "[dict get $cell_labels $cell] at $label"
            }
            lappend row "$converged, $matched"
        }
        lappend table "| [join $row { | }] |"
    }

    # worst case of each column
    set labels [dict create]
    foreach case $cases {
        dict set labels [startup_case_name $case] [startup_case_label $case]
    }
    set row {Worst}
    foreach {cell values} $startup_cells {
        foreach shape [dict keys $startup_shapes] {
            set worst_line [dict create]
            set worst_time [dict create]
            set worst_peak [dict create]
            foreach case $cases {
                set name [startup_case_name $case]
                lassign [startup_worst [dict get $results $cell $name $shape settle]] line time
                dict set worst_line $name $line
                dict set worst_time $name $time
                dict set worst_peak $name [lindex [dict get $results $cell $name $shape peak] 1]
            }
            lassign [startup_worst $worst_time] name time
            if {$time > 0} {
                lappend row "[startup_microseconds $time] ([dict get $worst_line $name], [dict get $labels $name])"
            } else {
                set name [lindex [startup_worst $worst_peak] 0]
                set peak [dict get $results $cell $name $shape peak]
                lappend row "0 ([startup_percent $peak], [dict get $labels $name])"
            }
        }
    }
    lappend table "| [join $row { | }] | | |"

    # paragraph after the table
    set runs [expr {[llength $cases] * [dict size $startup_cells] * [dict size $startup_shapes]}]
    set plain_runs [expr {[llength $cases] * [dict size $startup_cells]}]
    if {[llength $failing]} {
        set text "Runs that fail the checks of `tests/startup.test`: [join $failing {, }]."
    } else {
        set text "Every run passes the checks of `tests/startup.test`."
    }
    if {[llength $fallbacks]} {
        append text " With the shunt resistors .op needed the transient fallback in [llength $fallbacks] of $runs runs\
            ([join $fallbacks {, }])."
    } else {
        append text " With the shunt resistors .op converged without the transient fallback in all $runs runs."
    }
    append text " Without them it fell back in [llength $plain_fallbacks] of the $plain_runs cases"
    if {[llength $plain_fallbacks]} {
        append text " ([join $plain_fallbacks {, }])"
    }
    append text " and landed on a false point in [llength $false_points]"
    if {[llength $false_points]} {
        append text " ([join $false_points {, }])"
    }
    append text "."
    return [list [join $table \n] $text]
}

proc startup_grid {arguments} {
    global root
    set options [dict create -jobs 4 -out [file join $root build startup_grid] -doc {}]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "usage: startup_grid.tcl ?-jobs count? ?-out folder? ?-doc file?"
        }
        dict set options $option $value
    }
    set out [dict get $options -out]
    set workers [dict get $options -jobs]
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 4} {
        error "-jobs must be 1 to 4"
    }
    set started [clock seconds]

    # runs
    set jobs [startup_grid_jobs $out]
    puts "[llength $jobs] ngspice runs, $workers at a time, in $out"
    set pairs {}
    foreach job $jobs {
        lappend pairs [lindex $job 4] [lindex $job 3]
    }
    set done [startup_run_all $pairs $workers]
    set seconds 0.0
    dict for {folder status} $done {
        if {[dict exists $status seconds]} {
            set seconds [expr {$seconds + [dict get $status seconds]}]
        }
    }
    set results [startup_grid_results $jobs $done]
    set elapsed [expr {[clock seconds] - $started}]
    write_text [file join $out settle.csv] [startup_grid_csv $results]

    # table and the text around it
    lassign [startup_grid_table $results] table summary
    set intro [join [list \
        "The table below is written by `make startup-grid` and was last run on\
        [clock format $started -format %Y-%m-%d] on [startup_revision]. Its [llength $jobs] ngspice runs took\
        [format %.1f [expr {$elapsed / 60.0}]] minutes, [dict get $options -jobs] at a time, and\
        [format %.1f [expr {$seconds / 60.0}]] CPU minutes." \
        "An entry is the time in us from the supply reaching its final value until the slowest bias line, named,\
        stays within 2 % of the operating point. An entry of 0 means that every line was inside when the supply\
        was up, and it gives the largest deviation of any line from then on." \
        "The last two columns are for the plain .op, without the shunt resistors. They say whether it converged\
        without ngspice's transient fallback and whether it matched the end of all three transients to 0.2 %." \
        "Every line of every run is in `build/startup_grid/settle.csv`."]]
    set block "$intro\n\n$table\n\n$summary"
    write_text [file join $out table.md] "$block\n"
    puts $block
    if {[dict get $options -doc] ne ""} {
        startup_write_doc [dict get $options -doc] $block
        puts "written into [dict get $options -doc]"
    }

    set failing 0
    dict for {cell by_case} $results {
        dict for {name by_shape} $by_case {
            dict for {shape result} $by_shape {
                if {$shape ne "op" && [llength [dict get $result failures]]} {
                    incr failing
                }
            }
        }
    }
    if {$failing} {
        error "$failing runs fail the checks of tests/startup.test"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-run"} {
        lassign $argv -> deck folder
        if {[catch {startup_spice $deck $folder} message]} {
            puts stderr $message
            exit 1
        }
        puts "cpu_s = [startup_child_seconds]"
        exit 0
    }
    if {[catch {startup_grid $argv} message]} {
        puts stderr "startup_grid.tcl: $message"
        exit 1
    }
}
