# The psrr command bench against a transient with a tone on vdd
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test psrr]
file delete -force $work
file mkdir $work

# How the CDS takes a supply tone. While sample is on, X and the hold node
# follow the OTA output through Cc, and the psrr bench's AC run gives that
# tracking response H from vdd. The clamp lets go of X at t1 (tick 13) and
# the sample switch of the hold node at t2 (tick 28), so a tone A sin(wt + p)
# leaves A |H| (sin(w t2 + p + h) - sin(w t1 + p + h)) on the held value,
# which is 2 sin(w dt / 2) A |H| cos(w (t1 + t2) / 2 + p + h) with
# dt = t2 - t1 = 300 ns. What the reset left on the input at tick 8 shifts
# the OTA output alike at t1 and t2 and drops out. The held value is thus
# C + a cos(p + q) over the tone phase p, and a / A must equal
# |H| 2 sin(pi f dt) = 10^(-db_1mhz / 20).
set tone 5e-3
set tone_phases {0 90 180 270}

# What the transient has and the bench lacks: the clamp and sample switches
# let go with a gate swing of vdd, so their charge carries a little of the
# tone; there are no 10 Mohm or 1 Gohm DC paths; the OTA output and X sit a
# few mV off the bench's levels. Both channels read 0.15 dB apart at tt. A
# factor of 2 is 6 dB, and a dt of 640 ns in place of 300 ns is 0.97 dB.
set tone_limit_db 0.5

# bin/habsize bench psrr on the schematic at tt, run once
proc psrr_figures {} {
    global root work psrr_made
    if {[info exists psrr_made]} {
        return $psrr_made
    }
    lassign [bench_command [tt_settings [file join $work bench]] psrr] status output
    if {$status} {
        error "bench psrr failed: $output"
    }
    puts "psrr bench: [join [split $output \n] {, }]"
    set psrr_made [habsize::spice::figures $output {psr_ac_db db_1mhz}]
    return $psrr_made
}

# The tone deck at one phase, run once; two cycles read
proc tone_figures {phase} {
    global root work cases tone bench_params tone_runs
    if {[info exists tone_runs($phase)]} {
        return $tone_runs($phase)
    }
    if {![info exists tone_runs]} {
        if {[auto_execok make] eq ""} {
            error "make not found on PATH"
        }
        exec make -C $root sequencer 2>@1
    }
    set folder [file join $work tone_$phase]
    set include [sequencer_include $folder]
    set deck [string map [list @HEADER@ [tt_header] @NETLIST@ [schematic_netlist] @PARAMS@ $bench_params \
        @SEQUENCER@ $include @TONE@ $tone @PHASE@ $phase] [read_text [file join $cases psrr_tone.sp]]]
    if {[regexp {@[A-Z]+@} $deck field]} {
        error "psrr_tone.sp: field $field left unfilled"
    }
    set path [file join $folder psrr_tone.sp]
    write_text $path $deck
    set figures [habsize::spice::figures [habsize::spice::run $path $folder] {release_ns held1_uv held2_uv}]
    dict for {name values} $figures {
        if {[llength $values] != 2} {
            error "psrr_tone.sp at $phase deg printed $name [llength $values] times, not 2"
        }
    }
    puts "tone at $phase deg: $figures"
    set tone_runs($phase) $figures
}

# Held value of one output at each tone phase, from the last cycle
proc held_values {output} {
    global tone_phases
    set values {}
    foreach phase $tone_phases {
        dict set values $phase [lindex [dict get [tone_figures $phase] held${output}_uv] end]
    }
    return $values
}

# Amplitude of C + a cos(p + q) from its values at 0, 90, 180 and 270 deg
proc held_amplitude {values} {
    foreach phase {0 90 180 270} {
        if {![dict exists $values $phase]} {
            error "no held value at $phase deg"
        }
        number "held value at $phase deg" [dict get $values $phase]
    }
    lassign [lmap phase {0 90 180 270} {dict get $values $phase}] v0 v90 v180 v270
    expr {hypot($v0 - $v180, $v90 - $v270) / 2}
}

# The held amplitude per volt of tone against a CDS figure, in dB
proc tone_misfit {amplitude_uv db} {
    global tone
    expr {20 * log10($amplitude_uv * 1e-6 / $tone) + $db}
}

# Sums of opposite phases, which a linear response holds equal
proc held_imbalance {values} {
    lassign [lmap phase {0 90 180 270} {dict get $values $phase}] v0 v90 v180 v270
    expr {abs($v0 + $v180 - $v90 - $v270)}
}

test held-amplitude {the amplitude of 2 + 3 cos(p + 30 deg) is 3} -body {
    set values {}
    foreach phase {0 90 180 270} {
        dict set values $phase [expr {2 + 3 * cos(($phase + 30) * $pi / 180)}]
    }
    format %.6f [held_amplitude $values]
} -result 3.000000

test held-amplitude-missing {a missing phase is an error} -body {
    held_amplitude {0 1 90 2 180 3}
} -returnCodes error -result {no held value at 270 deg}

test held-amplitude-garbled {a garbled value is an error} -body {
    held_amplitude {0 1 90 2 180 3 270 x}
} -returnCodes error -result {held value at 270 deg: 'x' is not a number}

test tone-release {clamp and sample let go 300 ns apart in every cycle read} -body {
    set gaps {}
    foreach phase $tone_phases {
        lappend gaps {*}[dict get [tone_figures $phase] release_ns]
    }
    lmap gap $gaps {expr {abs($gap - 300) <= 1}}
} -result {1 1 1 1 1 1 1 1}

test tone-steady {the two cycles read hold within 1 percent of the amplitude} -body {
    lmap output {1 2} {
        set amplitude [held_amplitude [held_values $output]]
        set spread 0
        foreach phase $tone_phases {
            lassign [dict get [tone_figures $phase] held${output}_uv] first second
            set spread [expr {max($spread, abs($first - $second))}]
        }
        expr {$spread <= 0.01 * $amplitude}
    }
} -result {1 1}

test tone-linear {opposite phases sum alike within 5 percent of the peak-to-peak swing} -body {
    lmap output {1 2} {
        set values [held_values $output]
        expr {[held_imbalance $values] <= 0.05 * 2 * [held_amplitude $values]}
    }
} -result {1 1}

test tone-psrr {the held amplitude per volt of tone is the psrr bench's db_1mhz within 0.5 dB} -body {
    set bench [dict get [psrr_figures] db_1mhz]
    lmap output {1 2} db $bench {
        set amplitude [held_amplitude [held_values $output]]
        set misfit [tone_misfit $amplitude $db]
        puts [format "tone-psrr out%d: held %.2f uV for %.1f mV of tone, %.3f dB; bench db_1mhz %.3f dB; %+.3f dB apart" \
            $output $amplitude [expr {$tone * 1e3}] [expr {-20 * log10($amplitude * 1e-6 / $tone)}] $db $misfit]
        expr {abs($misfit) <= $tone_limit_db}
    }
} -result {1 1}

# The bench's figure made wrong, against the same transient
proc cds_db {interval} {
    global pi
    expr {20 * log10(2 * sin($pi * 1e6 * $interval))}
}

foreach {name about shift} [list \
    double "the figure for twice the held amplitude" [expr {-20 * log10(2)}] \
    dt640 "the figure with dt = 640 ns in the CDS transfer" [expr {[cds_db 300e-9] - [cds_db 640e-9]}]] {
    test tone-psrr-$name "$about is refused" -body {
        set bench [dict get [psrr_figures] db_1mhz]
        lmap output {1 2} db $bench {
            set wrong [expr {$db + $shift}]
            expr {abs([tone_misfit [held_amplitude [held_values $output]] $wrong]) > $tone_limit_db}
        }
    } -result {1 1}
}

cleanupTests
