# Bias start-up after a supply ramp or step, against the operating point
source [file join [file dirname [file normalize [info script]]] startup_grid.tcl]
set work [file join $root build test startup]

# Comparison
set sample_reference {ibias 0.35 vcn 0.55 vcp 0.40 pbias 0.68}

test misses-inside {values 1.99 % high and low pass} -body {
    startup_misses $sample_reference {ibias 0.356965 vcn 0.539055 vcp 0.40 pbias 0.68} 0.02
} -result {}

test misses-high {a value 2.01 % high is a miss} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.561055 vcp 0.40 pbias 0.68} 0.02
} -result {vcn 0.55 0.561055}

test misses-low {a value 2.01 % low is a miss} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 vcp 0.40 pbias 0.666332} 0.02
} -result {pbias 0.68 0.666332}

test misses-missing {a bias line without a value is an error} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 pbias 0.68} 0.02
} -returnCodes error -result {value of vcp missing}

test misses-garbled {a value that is no number is an error} -body {
    startup_misses $sample_reference {ibias 0.35 vcn 0.55 vcp 0.4O pbias 0.68} 0.02
} -returnCodes error -result {value of vcp: '0.4O' is not a number}

# Settle times: the supply is up at 1 us
set sample_op {ibias 0.3 vcn 0.5 vcp 0.3 pbias 0.6}

proc sample_series {lines} {
    set series [dict create time {0 1e-6 1.5e-6 2e-6 3e-6}]
    foreach {line values} $lines {
        dict set series $line $values
    }
    return $series
}

test settle-times {times from the supply's end to the last entry into the band} -body {
    startup_settle_times $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.4 0.489 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.4 0.5 0.6 0.5}}] 1e-6 0.02
} -result {ibias 0.0 vcn 1e-6 vcp 0.0 pbias Inf}

test settle-inside {values 1.98 % high and low are inside the band} -body {
    startup_settle_times $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.4901 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6119 0.6 0.6}}] 1e-6 0.02
} -result {ibias 0.0 vcn 0.0 vcp 0.0 pbias 0.0}

test settle-outside {values 2.02 % high and low are outside the band} -body {
    startup_settle_times $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.4899 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6121 0.6 0.6}}] 1e-6 0.02
} -result {ibias 0.0 vcn 1e-6 vcp 0.0 pbias 1e-6}

test settle-missing {waveforms without a bias line are an error} -body {
    startup_settle_times $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.5 0.5 0.5} pbias {0 0.6 0.6 0.6 0.6}}] 1e-6 0.02
} -returnCodes error -result {waveform of vcp missing}

test settle-short {waveforms that end before the supply is up are an error} -body {
    startup_settle_times $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.5 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6 0.6 0.6}}] 4e-6 0.02
} -returnCodes error -result {the waveforms end at 3e-6 s, before the supply is up at 4e-6 s}

test series-read {wrdata's columns are read by name} -body {
    set series [startup_series [file join $cases startup_good.dat]]
    list [dict get $series time] [dict get $series pbias]
} -result {{0.0 1e-06 2e-06} {0.0 0.5 0.6}}

test series-columns {a wrdata file with other columns is an error} -body {
    startup_series [file join $cases startup_columns.dat]
} -returnCodes error -match glob -result {*startup_columns.dat: columns 'time ibias vcn pbias', not 'time ibias vcn vcp pbias'}

test series-garbled {a value that is no number is an error} -body {
    startup_series [file join $cases startup_garbled.dat]
} -returnCodes error -match glob -result {*startup_garbled.dat line 3: vcp 'nan' is not a number}

test series-missing {a missing wrdata file is an error} -body {
    startup_series [file join $cases startup_nofile.dat]
} -returnCodes error -match glob -result {*startup_nofile.dat: not found}

# Worst line
test worst-second {the greater time wins when it comes second} -body {
    startup_worst {ibias 0.0 vcn 2e-7 vcp 5e-7 pbias 0.0}
} -result {vcp 5e-7}

test worst-first {the greater time wins when it comes first} -body {
    startup_worst {ibias 0.0 vcn 5e-7 vcp 2e-7 pbias 0.0}
} -result {vcn 5e-7}

test worst-never {a line that never settles is the worst} -body {
    startup_worst {ibias 0.0 vcn 5e-7 vcp 2e-7 pbias Inf}
} -result {pbias Inf}

test worst-garbled {a settle time that is no number is an error} -body {
    startup_worst {ibias 0.0 vcn 5e-7 vcp 2e-7O pbias 0.0}
} -returnCodes error -result {vcp: '2e-7O' is not a number}

test worst-empty {no settle times is an error} -body {
    startup_worst {}
} -returnCodes error -result {no values to pick the worst from}

# Largest deviation after the supply is up at 1 us
test peak-later {a larger deviation wins when it comes later} -body {
    lassign [startup_peak $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.505 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6 0.591 0.6}}] 1e-6] line deviation
    list $line [format %.4f $deviation]
} -result {pbias 0.0150}

test peak-earlier {a larger deviation wins when it comes earlier} -body {
    lassign [startup_peak $sample_op [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.5075 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6 0.594 0.6}}] 1e-6] line deviation
    list $line [format %.4f $deviation]
} -result {vcn 0.0150}

test peak-missing {a reference without a bias line is an error} -body {
    startup_peak {ibias 0.3 vcn 0.5 pbias 0.6} [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.5 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6 0.6 0.6}}] 1e-6
} -returnCodes error -result {reference of vcp missing}

test peak-garbled {a reference that is no number is an error} -body {
    startup_peak {ibias 0.3 vcn O.5 vcp 0.3 pbias 0.6} [sample_series {
        ibias {0.3 0.3 0.3 0.3 0.3} vcn {0 0.5 0.5 0.5 0.5}
        vcp {0 0.3 0.3 0.3 0.3} pbias {0 0.6 0.6 0.6 0.6}}] 1e-6
} -returnCodes error -result {reference of vcn: 'O.5' is not a number}

# Failures of a run, on made-up waveforms that reach the operating point at
# 2 us, 1 us after the end of the 1 us ramp
proc sample_run {{changes {}}} {
    global sample_op
    set series [dict create time {0 1e-6 1.9e-6 2e-6 2.01e-6 5.9e-6 6.5e-6 11e-6}]
    foreach {line value} $sample_op {
        dict set series $line [list 0 [expr {$value / 2}] [expr {$value / 2}] $value $value $value $value $value]
    }
    set result [dict create op $sample_op replica $sample_op]
    foreach {key line index value} $changes {
        if {$key eq "series"} {
            dict set series $line [lreplace [dict get $series $line] $index $index $value]
        } else {
            dict set result $key $line $value
        }
    }
    dict set result series $series
    dict set result end [startup_sample $series end]
    return $result
}

test failures-none {a run that is up 1 us after the ramp passes} -body {
    startup_failures [sample_run] ramp_1us
} -result {}

test failures-late {a line that enters the band 10 ns after the deadline is late} -body {
    startup_failures [sample_run {series vcn 3 0.45 series vcn 4 0.5}] ramp_1us
} -result {late vcn}

test failures-off-inside {an operating point 9.9 % from the diode copy passes} -body {
    startup_failures [sample_run {replica pbias - 0.666}] ramp_1us
} -result {}

test failures-off {an operating point 10.1 % from the diode copy looks like the off state} -body {
    startup_failures [sample_run {replica pbias - 0.6675 replica vcn - 0.4541}] ramp_1us
} -result {off vcn off pbias}

test failures-op {an operating point 0.22 % from the end of the transient is no true one} -body {
    startup_failures [sample_run {op vcn - 0.5011 op vcp - 0.29934}] ramp_1us
} -result {op vcn op vcp}

test failures-op-inside {an operating point 0.18 % from the end of the transient passes} -body {
    startup_failures [sample_run {op vcn - 0.5009 op vcp - 0.29946}] ramp_1us
} -result {}

test failures-unsettled {a line 0.22 % off the end value in the last 5 us is unsettled} -body {
    startup_failures [sample_run {series vcp 6 0.30066 series ibias 6 0.29934}] ramp_1us
} -result {unsettled ibias unsettled vcp}

test failures-settled {lines 0.22 % off the end value before the last 5 us or 0.18 % off within them are settled} -body {
    startup_failures [sample_run {series vcp 5 0.30066 series ibias 6 0.29946}] ramp_1us
} -result {}

test failures-shape {an unknown supply shape is an error} -body {
    startup_failures [sample_run] ramp_2us
} -returnCodes error -result {no supply shape 'ramp_2us'}

# The design, each cell at ss, -40 C, 1.08 V, ff, 85 C, 1.08 V and tt, 27 C, 1.2 V
foreach corner {ss_cold ff_hot tt} {
    foreach cell {ota readout} {
        foreach shape {ramp_1us step} {
            test startup-$cell-$corner-$shape "every bias line of $cell is within 2 % of the operating point 1 us after the supply is up ($shape at $corner)" -body {
                set result [startup_run $cell-$corner-$shape $cell [dict get $startup_cells $cell netlist] \
                    [dict get $corners $corner] $shape]
                startup_failures $result $shape
            } -result {}
        }
    }
}

# The bias as it was before MPB2 took its gate from vcp: MPB2 a copy of the
# pbias diode MPB1, gate on pbias and drain on vcn
proc old_bias {cell} {
    global root work startup_cells
    set netlist [dict get $startup_cells $cell netlist]
    set device [dict get [habsize::sizes::read [file join $root design readout_ota.sizes.json]] devices bias_p]
    set units {}
    foreach unit [lrange {a b c d e f g h} 0 [dict get $device units]-1] {
        lappend units [format "XMPB2%s vcn pbias vdd vdd %s w=%su l=%su ng=%s" $unit \
            [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device ng]]
    }
    set text [read_text $netlist]
    set first [regexp -line -indices {^XMPB2[a-z]+ .*$} $text where]
    if {!$first} {
        error "netlist [file tail $netlist] has no MPB2 units to replace"
    }
    regsub -all -line {^XMPB2[a-z]+ .*\n} $text {} rest
    set text "[string range $text 0 [lindex $where 0]-1][join $units \n]\n[string range $rest [lindex $where 0] end]"
    set path [file join $work old_bias [file tail $netlist]]
    write_text $path $text
    return $path
}

# The design without the MPB2 units, so nothing feeds vcn
proc unfed_vcn {cell} {
    global work startup_cells
    set netlist [dict get $startup_cells $cell netlist]
    set text [read_text $netlist]
    if {![regsub -all -line {^XMPB2[a-z]+ .*\n} $text {} text]} {
        error "netlist [file tail $netlist] has no MPB2 units to remove"
    }
    set path [file join $work unfed_vcn [file tail $netlist]]
    write_text $path $text
    return $path
}

# The copies at ss, -40 C, 1.08 V fail the design's test: each is held
# against its own operating point, and the result names the failing lines
foreach cell {ota readout} {
    foreach shape {ramp_1us step} {
        test startup-old_bias-$cell-$shape "with MPB2 on pbias, $cell's bias is late after a $shape at ss_cold" -body {
            set result [startup_run old_bias-$cell-$shape $cell [old_bias $cell] [dict get $corners ss_cold] $shape]
            startup_failures $result $shape
        } -result {late vcn late pbias op vcn op pbias unsettled vcn unsettled pbias}
    }
    test startup-unfed_vcn-$cell "with MPB2 removed, $cell's operating point has vcn off" -body {
        set result [startup_run unfed_vcn-$cell $cell [unfed_vcn $cell] [dict get $corners ss_cold] ramp_1us]
        startup_failures $result ramp_1us
    } -result {late vcn late pbias off vcn off pbias op vcn op pbias unsettled vcn unsettled pbias}
}

cleanupTests
