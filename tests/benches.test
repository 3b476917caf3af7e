# Readout benches on an ideal readout with hand-worked answers
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test benches]
set ideal_readout [file join $cases readout_ideal.spice]
set kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# SPICE number with an optional scale suffix, e.g. 36.46u
proc spice_value {name text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "$name: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# One parameter of design/readout_bench.spice
proc bench_param {name} {
    global bench_params
    set matches [regexp -all -inline -line "^\\.param\\M.*\\m$name=(\\S+)" [read_text $bench_params]]
    if {[llength $matches] != 2} {
        error "[file tail $bench_params] sets $name [expr {[llength $matches] / 2}] times, not once"
    }
    spice_value $name [lindex $matches 1]
}

# Printed values more than limit from the expected ones, as index, value
# and expected triples
proc far_values {name values expected limit} {
    if {[llength $values] != [llength $expected]} {
        error "$name printed [llength $values] times, not [llength $expected]"
    }
    set misses {}
    set index 0
    foreach value $values want $expected {
        number $name $value
        if {abs($value - $want) > $limit} {
            lappend misses $index $value $want
        }
        incr index
    }
    return $misses
}

# Header lines for tt, then the readout's cells
proc header_lines {cells} {
    global corners kit_models
    set values [dict get $corners tt]
    concat [list ".lib [file join $kit_models cornerMOSlv.lib] [dict get $values mos]" \
        ".lib [file join $kit_models cornerCAP.lib] [dict get $values cap]" \
        ".lib [file join $kit_models cornerRES.lib] [dict get $values res]" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ".option seed=1"] \
        [lmap cell $cells {string cat ".include " $cell}]
}

# Text with each pair of edits replacing text found exactly once
proc edited {what text edits} {
    foreach {from to} $edits {
        set count [regexp -all ***=$from $text]
        if {$count != 1} {
            error "$what has '$from' $count times, not once"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Bench deck on the ideal readout, or on the cells given, with $ROOT
# standing for project and the edits applied. The sequencer include is
# copied beside the deck with $ROOT filled in, because ngspice leaves $ROOT
# in the d_cosim library path as it stands; library replaces the built
# sequencer there.
proc bench_deck {name folder project {edits {}} {cells {}} {library {}}} {
    global ideal_readout
    if {![llength $cells]} {
        set cells [list $ideal_readout]
    }
    file delete -force $folder
    file mkdir $folder
    set include [file join $folder sequencer.inc]
    set sequencer [string map [list {$ROOT} $project] [read_text [file join $project bench sequencer.inc]]]
    if {$library ne ""} {
        set sequencer [edited sequencer.inc $sequencer \
            [list [file join $project build sequencer phase_sequencer.so] $library]]
    }
    write_text $include $sequencer
    set text [read_text [file join $project bench $name.sp]]
    if {[string first {$ROOT/bench/sequencer.inc} $text] < 0} {
        error "bench $name does not include \$ROOT/bench/sequencer.inc"
    }
    set text [edited "bench $name" $text $edits]
    set text [string map [list {$ROOT/bench/sequencer.inc} $include {$ROOT} $project] $text]
    set path [file join $folder $name.sp]
    write_text $path "* $name bench at tt\n[join [header_lines $cells] \n]\n$text"
    return $path
}

# The sequencer library, built once a test run
proc sequencer_library {} {
    global root sequencer_made
    if {![info exists sequencer_made]} {
        if {[auto_execok make] eq ""} {
            error "make not found on PATH"
        }
        exec make -C $root sequencer 2>@1
        set sequencer_made 1
    }
}

# Each bench runs once a test run
proc bench_output {name} {
    global root work bench_outputs
    sequencer_library
    if {![info exists bench_outputs($name)]} {
        set folder [file join $work $name]
        set bench_outputs($name) [habsize::spice::run [bench_deck $name $folder $root] $folder]
    }
    return $bench_outputs($name)
}

proc bench_figures {name names} {
    habsize::spice::figures [bench_output $name] $names
}

# Copy of the benches and the design folder without build/sequencer, and a
# run of one bench on it. Returns how it failed, or what went wrong instead.
proc run_without_sequencer {name} {
    global root work
    set project [file join $work project]
    file delete -force $project
    file mkdir $project
    file copy [file join $root bench] [file join $root design] $project
    set folder [file join $work missing_$name]
    set deck [bench_deck $name $folder $project]
    if {![catch {habsize::spice::run $deck $folder} message]} {
        return "no error: the run printed its figures without the sequencer library"
    }
    if {[string first phase_sequencer.so [read_text [file join $folder run.log]]] < 0} {
        return "failed for another reason: $message"
    }
    return "failed, with phase_sequencer.so named in run.log"
}

# The readout schematic as sign-off runs it
set schematic [list [file join $root design readout_channel.spice] [file join $root design readout.spice]]

# Copy of the ideal readout in folder, with the edits applied
proc ideal_copy {folder edits} {
    global ideal_readout
    set path [file join $folder readout_ideal.spice]
    write_text $path [edited readout_ideal.spice [read_text $ideal_readout] $edits]
    return $path
}

# Edits that shift a bias line of the ideal readout off its diode by shift volts
proc line_shift {line shift} {
    list "x$line $line $line " "vplant $line ${line}_diode $shift\nx$line ${line}_diode ${line}_diode "
}

# Edits that move the reference of one ideal channel, and so its OTA output
# in reset, by shift volts
proc reference_shift {channel shift} {
    set index [string index $channel end]
    list "$channel in$index out$index vref " "vplant vref_plant vref $shift\n$channel in$index out$index vref_plant "
}

# A run that the deck must refuse: returns its check lines, or what went
# wrong instead. A refusal ends ngspice with a non-zero status and prints no
# figure; the measurement lines of the checks themselves may stand.
proc refusal {deck folder} {
    if {![catch {habsize::spice::run $deck $folder} message]} {
        return "no refusal: the run ended normally"
    }
    if {[string match "ngspice error on*" $message]} {
        return "ngspice ended with status 0: $message"
    }
    set log [read_text [file join $folder run.log]]
    set reasons [regexp -all -inline -line {^[a-z]+ check: .*$} $log]
    if {![llength $reasons]} {
        return "failed for another reason: $message"
    }
    set figures [regexp -all -inline -line {^[A-Za-z_][A-Za-z0-9_]* = \S.*$} $log]
    if {[llength $figures]} {
        return "figures printed beside the refusal: [join $figures {; }]"
    }
    join $reasons \n
}

# Bias line refusal as the line and its distance from the diode copy in V
proc bias_refusal {reason} {
    if {![regexp {^bias check: (\S+) (\S+) V against its diode copy (\S+) V$} $reason -> line value copy]} {
        return $reason
    }
    list $line [format %.3f [expr {[number $line $value] - [number copy $copy]}]]
}

# OTA output refusal as the node, its distance from vref in V and the instant in ns
proc reset_refusal {reason} {
    if {![regexp {^reset check: (\S+) (\S+) V at (\S+) ns against vref (\S+) V$} $reason -> node value at vref]} {
        return $reason
    }
    list $node [format %.3f [expr {[number $node $value] - [number vref $vref]}]] [format %.0f [number at $at]]
}

# Hold refusal as the output, the cycle and how long it had been settled in ns
proc hold_refusal {reason} {
    if {![regexp {^hold check: (\S+) settled (\S+) ns before the sample opened in cycle (\d+), under the (\S+) ns hold$} \
            $reason -> out held cycle hold]} {
        return $reason
    }
    list $out $cycle [number held $held]
}

# The sequencer built from the patched copy of rtl/phase_sequencer.v, once a test run
proc early_release_library {} {
    global root work early_library
    if {![info exists early_library]} {
        foreach tool {patch make} {
            if {[auto_execok $tool] eq ""} {
                error "$tool not found on PATH"
            }
        }
        set folder [file join $work early_release]
        file delete -force $folder
        file mkdir [file join $folder rtl]
        file copy [file join $root rtl phase_sequencer.v] [file join $folder rtl]
        exec patch -p1 -d $folder -i [file join $root tests cases settle_early_release.patch] 2>@1
        exec make -C $root sequencer SEQUENCER_SRC=[file join $folder rtl phase_sequencer.v] \
            SEQUENCER_OUT=[file join $folder build] 2>@1
        set early_library [file join $folder build phase_sequencer.so]
    }
    return $early_library
}

# Hand answers
#
# Ideal readout: Cf = 490 fF, Cc = 1 pF, Ch = 0.5 pF, sample switch R = 60 kohm,
# so R Cc Ch / (Cc + Ch) = 20 ns. Channel 2 clamps 1.5 mV above vdc. The
# hold node of out2 carries load_max on top of Ch, in the settle and gain
# benches only. Its bias lines are the same kit diodes at the same current
# as the bench's copies, so each line sits exactly on its copy, and its OTA
# outputs sit exactly at vref while the reset is closed.
#
# Kit source capacitor, cap_cmim at tt with a 36.46 um side: 1329.33 um2 at
# 1.5 fF/um2 plus 2 (w + l) = 145.84 um of edge at 40 aF/um, so
# 1.99400 pF + 5.834 fF = 1.999831 pF, 0.008 % under 2 pF.
#
# Settle, 250 fC exactly (the bench scales its step by the measured Csrc):
#   integrator step 250 fC / 490 fF = 510.204 mV, out step S = 510.204 mV x Cc / (Cc + Cx)
#   with Cx = Ch on out1 and Ch + load_max on out2. The time constant while
#   X floats is tau = R Cc Cx / (Cc + Cx), so t_ns = tau ln(1000).
#   The bench's step is final minus the level 1 ns before the xfer edge,
#   and that level is still off vdc by the previous cycle's charge. Sampling
#   against the clamp for 7 ticks (R Cx) leaves r = S exp(-140 ns / (R Cx))
#   of it, and in the 39 ns from clamp release to that reading (both edges
#   pass the same bridges) the part r Cc / (Cc + Cx) decays by
#   exp(-39 ns / tau). step_mv = S - r Cc / (Cc + Cx) exp(-39 ns / tau).
#   out1: S = 340.136 mV, r = 3.199 mV, tau = 20 ns,
#         step_mv = 340.136 - 0.303 = 339.833 mV, t_ns = 138.155 ns
#   out2 with load_max 5 fF: S = 339.006 mV, r = 3.338 mV, tau = 20.133 ns,
#         step_mv = 339.006 - 0.320 = 338.686 mV, t_ns = 139.073 ns
#   The channels of the ideal readout do not share a bias, so out2 stepped
#   alone in cycle 2 gives the same answers. Channel 1, idle there, still
#   carries the cycle-1 residue, and its level falls by r Cc / (Cc + Ch)
#   exp(-39 ns / tau) = 0.303 mV from the reading before the charge to the
#   release.
#   The sample opens at tick 28, 1580 ns in cycle 1 and 2580 ns in cycle 2,
#   plus under 0.25 ns through the bridges. The final value is read 1 ns
#   earlier, 259 ns after the charge, so out1 has been settled for
#   259 - 138.155 = 120.85 ns and out2 for 119.93 ns.
#   With the sample released at tick 24 the final value is read 179 ns
#   after the charge, while exp(-179 ns / 20 ns) = 1.30e-4 of the step is
#   still to come. out1 enters the band where exp(-t / tau) = 1e-3 + 1.30e-4,
#   at t = 20 ns x ln(885.0) = 135.71 ns, and has been settled 43.29 ns.
#
# Gain, slope between 31.25 mV and 93.75 mV plate steps over a 125 fC
# nominal charge; the charge really placed is 125 fC x Csrc / 2 pF. The
# previous cycle's residue cancels in the difference to below 1e-5.
#   ideal = Cc / (Cc + Ch) / Cf at the nominal 1 pF, 0.5 pF, 0.5 pF = 1.33333 mV/fC
#   out1: slope = (2/3) / 490 fF x 0.999915 = 1.36043 mV/fC, error_signed_pct = +2.0322 %
#   out2 with load_max 5 fF: slope = (1/1.505) / 490 fF x 0.999915 = 1.35591 mV/fC,
#         error_signed_pct = +1.6932 %
#
# Level, no charge: out1 = vdc, out2 = vdc + 1.5 mV, mismatch_mv = -1.5, level_offset_mv = 0
# Supply: (500 uA + ibias 10 uA) / 2 = 255 uA a channel
# Order: no charge injection, so level_mv = vdc (100 mV) and shift_mv = 0 at
# releases -80, -40, 0, 40 and 100 ns from the reset end

set cf 490e-15
set cc 1e-12
set ch 0.5e-12
set rsample 60e3
set charge 250e-15
set clamp_sampling 140e-9
set clamp_to_charge 39e-9

proc kit_csrc {} {
    set side [expr {[bench_param csrc_side] * 1e6}]
    expr {1.5e-15 * $side * $side + 2 * 40e-18 * 2 * $side}
}

# Settle step in mV and settling time in ns for a hold capacitance
proc settle_answer {hold} {
    global cf cc rsample charge clamp_sampling clamp_to_charge
    set coupling [expr {$cc / ($cc + $hold)}]
    set step [expr {$charge / $cf * $coupling}]
    set tau [expr {$rsample * $cc * $hold / ($cc + $hold)}]
    set residue [expr {$step * exp(-$clamp_sampling / ($rsample * $hold))}]
    set measured [expr {$step - $residue * $coupling * exp(-$clamp_to_charge / $tau)}]
    list [expr {$measured * 1e3}] [expr {$tau * log(1000) * 1e9}]
}

# Gain slope in mV/fC for a hold capacitance
proc gain_answer {hold} {
    global cf cc
    expr {$cc / ($cc + $hold) / $cf * [kit_csrc] / [bench_param csrc_nominal] * 1e-12}
}

proc nominal_ideal {} {
    expr {[bench_param cc_nominal] / ([bench_param cc_nominal] + [bench_param ch_nominal]) \
        / [bench_param cf_nominal] * 1e-12}
}

# Helpers
test benches-spice-value {suffixes scale and plain numbers stay} -body {
    list [spice_value side 36.46u] [spice_value load 5e-15] [spice_value r 1Meg] [spice_value c 2p]
} -result {3.646e-5 5e-15 1000000.0 2e-12}

test benches-spice-value-garbled {a value with an unknown suffix is an error} -body {
    spice_value side 36.46q
} -returnCodes error -result {side: '36.46q' is not a SPICE number}

test benches-far-inside {values at the limit on either side pass} -body {
    far_values t_ns {138.155 139.07} {138.405 138.82} 0.25
} -result {}

test benches-far-above {a value just above the limit is a miss} -body {
    far_values t_ns {138.155 139.0701} {138.155 138.82} 0.25
} -result {1 139.0701 138.82}

test benches-far-below {a value just below the limit is a miss} -body {
    far_values t_ns {137.9049 139.07} {138.155 139.07} 0.25
} -result {0 137.9049 138.155}

test benches-far-count {a value too few is an error} -body {
    far_values t_ns {138.155} {138.155 139.07} 0.25
} -returnCodes error -result {t_ns printed 1 times, not 2}

test benches-far-garbled {a value that is no number is an error} -body {
    far_values t_ns {138.155 l39.07} {138.155 139.07} 0.25
} -returnCodes error -result {t_ns: 'l39.07' is not a number}

test benches-hand {hand answers for out1 come out as worked above} -body {
    lmap value [concat [settle_answer $ch] [gain_answer $ch] [kit_csrc]] {format %.6g $value}
} -result {339.833 138.155 1.36043 1.99983e-12}

# Settle
test benches-settle-csrc {the bench prints the kit's Csrc at tt in pF} -body {
    set printed [dict get [bench_figures settle csrc_pf] csrc_pf]
    far_values csrc_pf $printed [list [expr {[kit_csrc] * 1e12}]] 0.0001
} -result {}

# Printed for each clamp level: out1 and out2 stepped together, then out2 alone
proc settle_expected {out1 out2} {
    lrepeat 2 $out1 $out2 $out2
}

# We hold t_ns to 0.25 ns rather than 1 ns. With a 5 fF load_max, out2 sits
# only 0.9 ns above out1, and 1 ns would not tell the outputs apart.
test benches-settle-time {t_ns for both patterns at both clamp levels} -body {
    set out1 [lindex [settle_answer $ch] 1]
    set out2 [lindex [settle_answer [expr {$ch + [bench_param load_max]}]] 1]
    far_values t_ns [dict get [bench_figures settle t_ns] t_ns] [settle_expected $out1 $out2] 0.25
} -result {}

test benches-settle-step {step_mv for both patterns at both clamp levels} -body {
    set out1 [lindex [settle_answer $ch] 0]
    set out2 [lindex [settle_answer [expr {$ch + [bench_param load_max]}]] 0]
    far_values step_mv [dict get [bench_figures settle step_mv] step_mv] [settle_expected $out1 $out2] 0.02
} -result {}

test benches-settle-release {the sample release found at tick 28 of cycles 1 and 2} -body {
    far_values sample_fall_ns [dict get [bench_figures settle sample_fall_ns] sample_fall_ns] \
        {1580.125 2580.125 1580.125 2580.125} 0.125
} -result {}

test benches-settle-idle {channel 1 takes no charge in cycle 2, only its residue settles} -body {
    sequencer_library
    set folder [file join $work settle_idle]
    set outs "      set outs = ( out2 )\n"
    set probe [join [list $outs \
        {      meas tran idle_before find v(out1) at=$&t_charge} \
        {      meas tran idle_final find v(out1) at=$&t_final} \
        {      let idle_mv = (idle_final - idle_before) * 1e3} \
        {      echo "idle_mv = $&idle_mv"} ""] \n]
    set deck [bench_deck settle $folder $root [list $outs $probe]]
    set printed [dict get [habsize::spice::figures [habsize::spice::run $deck $folder] idle_mv] idle_mv]
    far_values idle_mv $printed {-0.303 -0.303} 0.01
} -result {}

# Hold times either side of out2's 119.93 ns; out1 has 120.85 ns
test benches-settle-hold-short {a hold just over out2's settled time refuses out2} -body {
    sequencer_library
    set folder [file join $work settle_hold_short]
    set deck [bench_deck settle $folder $root {{.param hold_min=60n} {.param hold_min=120.4n}}]
    lassign [hold_refusal [refusal $deck $folder]] out cycle held
    list $out $cycle [far_values held $held 119.93 0.25]
} -result {out2 1 {}}

test benches-settle-hold-met {a hold just under out2's settled time passes} -body {
    sequencer_library
    set folder [file join $work settle_hold_met]
    set deck [bench_deck settle $folder $root {{.param hold_min=60n} {.param hold_min=119.6n}}]
    llength [dict get [habsize::spice::figures [habsize::spice::run $deck $folder] t_ns] t_ns]
} -result 6

test benches-settle-early-ideal {the sample released at tick 24 is refused, out1 settled 43.29 ns} -body {
    set folder [file join $work settle_early_ideal]
    set deck [bench_deck settle $folder $root {} {} [early_release_library]]
    lassign [hold_refusal [refusal $deck $folder]] out cycle held
    list $out $cycle [far_values held $held 43.29 0.25]
} -result {out1 1 {}}

test benches-settle-early-schematic {the sample released at tick 24 is refused on the readout schematic} -body {
    set folder [file join $work settle_early_schematic]
    set deck [bench_deck settle $folder $root {} $schematic [early_release_library]]
    refusal $deck $folder
} -match regexp -result {^hold check: out[12] settled \S+ ns before the sample opened in cycle [12], under the 60 ns hold$}

test benches-settle-release-missing {a run that ends before the sample opens is refused} -body {
    sequencer_library
    set folder [file join $work settle_release_missing]
    set deck [bench_deck settle $folder $root {{tran 0.5n 2.64u 0 2n} {tran 0.5n 1.5u 0 2n}}]
    refusal $deck $folder
} -result {release check: no charge and sample release in that order in cycle 1}

# Gain
test benches-gain-ideal {the bench's ideal and charge come from the nominal capacitors} -body {
    set folder [file join $work gain_ideal]
    file delete -force $folder
    set lines [regexp -all -inline -line {^\.(?:param|csparam) .*$} [read_text [file join $root bench gain.sp]]]
    set deck [file join $folder ideal.sp]
    write_text $deck [join [list "* gain bench ideal" ".include $bench_params" {*}$lines \
        "rdummy dummy 0 1" ".control" "op" {echo "ideal = $&ideal"} {echo "dq = $&dq"} ".endc" ".end" ""] \n]
    set figures [habsize::spice::figures [habsize::spice::run $deck $folder] {ideal dq}]
    concat [far_values ideal_mv_fc [expr {[dict get $figures ideal] * 1e-12}] [nominal_ideal] 1e-5] \
        [far_values dq_fc [expr {[dict get $figures dq] * 1e15}] 125 1e-6]
} -result {}

test benches-gain-nominal {the nominal ideal is 1.3333 mV/fC} -body {
    format %.5f [nominal_ideal]
} -result 1.33333

# Printed for each clamp level, out1 then out2, early then late
proc gain_expected {out1 out2} {
    lrepeat 2 $out1 $out1 $out2 $out2
}

test benches-gain-error {error_signed_pct against the hand ratio, early and late} -body {
    set ideal [nominal_ideal]
    set out1 [expr {100 * ([gain_answer $ch] / $ideal - 1)}]
    set out2 [expr {100 * ([gain_answer [expr {$ch + [bench_param load_max]}]] / $ideal - 1)}]
    set printed [dict get [bench_figures gain error_signed_pct] error_signed_pct]
    far_values error_signed_pct $printed [gain_expected $out1 $out2] 0.05
} -result {}

test benches-gain-tracking {error_tracking_pct, read before the sample release, against the hand ratio} -body {
    set ideal [nominal_ideal]
    set out1 [expr {100 * ([gain_answer $ch] / $ideal - 1)}]
    set out2 [expr {100 * ([gain_answer [expr {$ch + [bench_param load_max]}]] / $ideal - 1)}]
    set printed [dict get [bench_figures gain error_tracking_pct] error_tracking_pct]
    far_values error_tracking_pct $printed [list $out1 $out2 $out1 $out2] 0.05
} -result {}

test benches-gain-slope {gain_mv_fc against the hand slope} -body {
    set expected [gain_expected [gain_answer $ch] [gain_answer [expr {$ch + [bench_param load_max]}]]]
    far_values gain_mv_fc [dict get [bench_figures gain gain_mv_fc] gain_mv_fc] $expected 0.0005
} -result {}

test benches-gain-hold {early and late readings agree} -body {
    set printed [dict get [bench_figures gain gain_mv_fc] gain_mv_fc]
    far_values gain_mv_fc [lmap {early late} $printed {set early}] [lmap {early late} $printed {set late}] 1e-5
} -result {}

# Level
test benches-level-mismatch {out1 - out2 is -1.5 mV at every reading and as the worst} -body {
    set figures [bench_figures level {mismatch_reading_mv mismatch_mv}]
    concat [far_values mismatch_reading_mv [dict get $figures mismatch_reading_mv] [lrepeat 4 -1.5] 0.01] \
        [far_values mismatch_mv [dict get $figures mismatch_mv] -1.5 0.01]
} -result {}

test benches-level-offset {out1 sits at vdc at every reading} -body {
    far_values level_offset_mv [dict get [bench_figures level level_offset_mv] level_offset_mv] \
        [lrepeat 4 0] 0.01
} -result {}

# Level bench with extra mV added to its four readings, to see which one
# it reports; returns the readings and the reported mismatch_mv
proc level_worst {name extras} {
    global root work
    sequencer_library
    set folder [file join $work level_$name]
    set reading {let mismatch = (level1 - level2) * 1e3}
    set lines [list "set noaskquit" "let extra = 0 * vector([llength $extras])"]
    set index 0
    foreach extra $extras {
        lappend lines "let extra\[$index\] = $extra"
        incr index
    }
    set deck [bench_deck level $folder $root [list $reading "$reading + extra\[\$index\]" \
        "set noaskquit\n" "[join $lines \n]\n"]]
    set figures [habsize::spice::figures [habsize::spice::run $deck $folder] {mismatch_reading_mv mismatch_mv}]
    list [dict get $figures mismatch_reading_mv] [dict get $figures mismatch_mv]
}

test benches-level-worst-last {a larger positive reading last is reported with its sign} -body {
    level_worst last {0 0 0 3.5}
} -result {{-1.5 -1.5 -1.5 2} 2}

test benches-level-worst-first {a larger negative reading first is reported} -body {
    level_worst first {-1 0 0 0}
} -result {{-2.5 -1.5 -1.5 -1.5} -2.5}

test benches-level-worst-sign {a larger negative reading beats an earlier positive one} -body {
    level_worst sign {3.5 0 -1 0}
} -result {{2 -1.5 -2.5 -1.5} -2.5}

# Supply
test benches-supply {channel_ua is half of 500 uA plus the bias} -body {
    set expected [expr {(500e-6 + [bench_param ibias]) / 2 * 1e6}]
    far_values channel_ua [dict get [bench_figures supply channel_ua] channel_ua] [list $expected] 0.5
} -result {}

# Order
test benches-order-sequence {five releases, each printed with its level and shift} -body {
    set names [regexp -all -inline -line {^(?:clamp_after_reset_ns|level_mv|shift_mv)(?= = )} \
        [bench_output order]]
    expr {$names eq [lrepeat 5 clamp_after_reset_ns level_mv shift_mv]}
} -result 1

test benches-order-release {releases at -80, -40, 0, 40 and 100 ns from the reset end} -body {
    set printed [dict get [bench_figures order clamp_after_reset_ns] clamp_after_reset_ns]
    far_values clamp_after_reset_ns $printed {-80 -40 0 40 100} 1e-6
} -result {}

test benches-order-shift {no shift and the level at vdc with ideal switches} -body {
    set figures [bench_figures order {level_mv shift_mv}]
    concat [far_values shift_mv [dict get $figures shift_mv] [lrepeat 5 0] 0.01] \
        [far_values level_mv [dict get $figures level_mv] [lrepeat 5 [expr {[bench_param vdc] * 1e3}]] 0.01]
} -result {}

# Bias lines and OTA outputs. The decks compare, so the shifts are planted
# in a copy of the ideal readout, 0.01 V either side of the 0.08 V window.
proc planted {name case edits {deck_edits {}}} {
    global root work
    sequencer_library
    set cells [ideal_copy [file join $work $case cells] $edits]
    set folder [file join $work $case run]
    list [bench_deck $name $folder $root $deck_edits [list $cells]] $folder
}

foreach {case shift} {above 0.09 below -0.09} {
    test benches-bias-$case "vcn [expr {$shift * 1000}] mV off its copy is refused" -body {
        bias_refusal [refusal {*}[planted supply bias_$case [line_shift vcn $shift]]]
    } -result [list vcn [format %.3f $shift]]
}

foreach {case shift} {inside_above 0.07 inside_below -0.07} {
    test benches-bias-$case "vcn [expr {$shift * 1000}] mV off its copy passes" -body {
        lassign [planted supply bias_$case [line_shift vcn $shift]] deck folder
        set printed [dict get [habsize::spice::figures [habsize::spice::run $deck $folder] channel_ua] channel_ua]
        far_values channel_ua $printed 255 0.5
    } -result {}
}

foreach {name line shift} {settle pbias 0.09 gain vcp 0.09 level vcn -0.09 order pbias -0.09} {
    test benches-bias-$name "the $name bench refuses $line [expr {$shift * 1000}] mV off" -body {
        bias_refusal [refusal {*}[planted $name bias_$name [line_shift $line $shift]]]
    } -result [list $line [format %.3f $shift]]
}

test benches-bias-missing {a readout without a pbias line is refused} -body {
    refusal {*}[planted supply bias_missing {{xpbias pbias pbias } {xpbias bias_gone bias_gone }
        {ipbias pbias } {ipbias bias_gone }}]
} -match glob -result {bias check: pbias * V against its diode copy * V}

# Tick 7 of cycle 1 ends when rst falls at 1180 ns, and the check reads
# 10 ns earlier
foreach {case channel shift} {above xch2 0.09 below xch1 -0.09} {
    test benches-reset-$case "$channel in reset [expr {$shift * 1000}] mV off vref is refused" -body {
        reset_refusal [refusal {*}[planted supply reset_$case [reference_shift $channel $shift]]]
    } -result [list xdut.$channel.ota [format %.3f $shift] 1170]
}

foreach {case channel shift} {inside_above xch1 0.07 inside_below xch2 -0.07} {
    test benches-reset-$case "$channel in reset [expr {$shift * 1000}] mV off vref passes" -body {
        lassign [planted supply reset_$case [reference_shift $channel $shift]] deck folder
        set printed [dict get [habsize::spice::figures [habsize::spice::run $deck $folder] channel_ua] channel_ua]
        far_values channel_ua $printed 255 0.5
    } -result {}
}

# The level bench reads the first cycle, so it checks the reset there
foreach {name channel shift instant} {settle xch2 0.09 1170 gain xch1 0.09 1170 level xch2 -0.09 170 order xch1 -0.09 1170} {
    test benches-reset-$name "the $name bench refuses $channel [expr {$shift * 1000}] mV off vref" -body {
        reset_refusal [refusal {*}[planted $name reset_$name [reference_shift $channel $shift]]]
    } -result [list xdut.$channel.ota [format %.3f $shift] $instant]
}

test benches-reset-missing {a readout without an ota node is refused} -body {
    sequencer_library
    set cells [file join $work reset_missing cells readout_ideal.spice]
    write_text $cells [string map {" ota " " amp "} [read_text $ideal_readout]]
    set folder [file join $work reset_missing run]
    refusal [bench_deck supply $folder $root {} [list $cells]] $folder
} -match glob -result {reset check: xdut.xch1.ota * V at * ns against vref * V}

# On the readout schematic at tt, with ibias at a tenth, or with the rst
# input of the readout tied low while the sequencer runs
set weak_bias {{ib vdd ibias {ibias}} {ib vdd ibias {ibias / 10}}}
foreach name {settle supply} {
    test benches-schematic-weak-$name "the $name bench refuses the schematic with ibias at a tenth" -body {
        sequencer_library
        set folder [file join $work weak_$name]
        refusal [bench_deck $name $folder $root $weak_bias $schematic] $folder
    } -match regexp -result {^bias check: (pbias|vcp|vcn) \S+ V against its diode copy \S+ V$}
}

test benches-schematic-reset-open {the supply bench refuses the schematic with its reset held open} -body {
    sequencer_library
    set folder [file join $work reset_open]
    refusal [bench_deck supply $folder $root {{out2 rst clamp} {out2 0 clamp}} $schematic] $folder
} -match regexp -result {^reset check: xdut\.xch1\.ota \S+ V at \S+ ns against vref \S+ V$}

# Missing and garbled inputs
foreach name {settle gain level supply order} {
    test benches-missing-$name "the $name bench fails without the sequencer library" -body {
        run_without_sequencer $name
    } -result {failed, with phase_sequencer.so named in run.log}
}

test benches-garbled {a t_ns line without a number fails the figure reader} -body {
    sequencer_library
    set folder [file join $work garbled]
    set deck [bench_deck settle $folder $root {{echo "t_ns = $value"} {echo "t_ns = "}}]
    habsize::spice::figures [habsize::spice::run $deck $folder] {step_mv t_ns}
} -returnCodes error -result {figure t_ns: '' is not a number}

cleanupTests
