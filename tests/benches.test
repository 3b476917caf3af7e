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

# Header lines for tt, then the ideal readout
proc header_lines {} {
    global corners kit_models ideal_readout
    set values [dict get $corners tt]
    list ".lib [file join $kit_models cornerMOSlv.lib] [dict get $values mos]" \
        ".lib [file join $kit_models cornerCAP.lib] [dict get $values cap]" \
        ".lib [file join $kit_models cornerRES.lib] [dict get $values res]" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ".option seed=1" \
        ".include $ideal_readout"
}

# Bench deck on the ideal readout, with $ROOT standing for project and each
# pair of edits replacing text found exactly once. The sequencer include is
# copied beside the deck with $ROOT filled in, because ngspice leaves $ROOT
# in the d_cosim library path as it stands.
proc bench_deck {name folder project {edits {}}} {
    file delete -force $folder
    file mkdir $folder
    set include [file join $folder sequencer.inc]
    write_text $include [string map [list {$ROOT} $project] [read_text [file join $project bench sequencer.inc]]]
    set text [read_text [file join $project bench $name.sp]]
    if {[string first {$ROOT/bench/sequencer.inc} $text] < 0} {
        error "bench $name does not include \$ROOT/bench/sequencer.inc"
    }
    foreach {from to} $edits {
        set count [regexp -all ***=$from $text]
        if {$count != 1} {
            error "bench $name has '$from' $count times, not once"
        }
        set text [string map [list $from $to] $text]
    }
    set text [string map [list {$ROOT/bench/sequencer.inc} $include {$ROOT} $project] $text]
    set path [file join $folder $name.sp]
    write_text $path "* $name bench on the ideal readout at tt\n[join [header_lines] \n]\n$text"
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
# run of one bench on it. Returns the error, or what went wrong instead.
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
    return $message
}

# Hand answers
#
# Ideal readout: Cf = 490 fF, Cc = 1 pF, Ch = 0.5 pF, sample switch R = 60 kohm,
# so R Cc Ch / (Cc + Ch) = 20 ns. Channel 2 clamps 1.5 mV above vdc. The
# hold node of out2 carries load_max on top of Ch, in the settle and gain
# benches only.
#
# Kit source capacitor, cap_cmim at tt with a 36.46 um side: 1329.33 um2 at
# 1.5 fF/um2 plus 2 (w + l) = 145.84 um of edge at 40 aF/um, so
# 1.99400 pF + 5.834 fF = 1.999831 pF, 0.008 % under 2 pF.
#
# Settle, 250 fC exactly (the bench scales its step by the measured Csrc):
#   integrator step 250 fC / 490 fF = 510.204 mV, out step S = 510.204 mV x Cc / (Cc + Cx)
#   with Cx = Ch on out1 and Ch + load_max on out2. The time constant while
#   X floats is tau = R Cc Cx / (Cc + Cx), so t_ns = tau ln(1000).
#   The bench's step is final minus the level at tick 15, and that level is
#   still off vdc by the previous cycle's charge. Sampling against the clamp
#   for 7 ticks (R Cx) leaves r = S exp(-140 ns / (R Cx)) of it, and in the
#   40 ns from clamp release to tick 15 the part r Cc / (Cc + Cx) decays by
#   exp(-40 ns / tau). step_mv = S - r Cc / (Cc + Cx) exp(-40 ns / tau).
#   out1: S = 340.136 mV, r = 3.199 mV, tau = 20 ns,
#         step_mv = 340.136 - 0.289 = 339.847 mV, t_ns = 138.155 ns
#   out2 with load_max 5 fF: S = 339.006 mV, r = 3.338 mV, tau = 20.133 ns,
#         step_mv = 339.006 - 0.304 = 338.702 mV, t_ns = 139.073 ns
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
set clamp_to_charge 40e-9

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
} -result {339.847 138.155 1.36043 1.99983e-12}

# Settle
test benches-settle-csrc {the bench prints the kit's Csrc at tt in pF} -body {
    set printed [dict get [bench_figures settle csrc_pf] csrc_pf]
    far_values csrc_pf $printed [list [expr {[kit_csrc] * 1e12}]] 0.0001
} -result {}

# We hold t_ns to 0.25 ns rather than 1 ns. With a 5 fF load_max, out2 sits
# only 0.9 ns above out1, and 1 ns would not tell the outputs apart.
test benches-settle-time {t_ns on out1 and out2 at both clamp levels} -body {
    set out1 [lindex [settle_answer $ch] 1]
    set out2 [lindex [settle_answer [expr {$ch + [bench_param load_max]}]] 1]
    far_values t_ns [dict get [bench_figures settle t_ns] t_ns] [list $out1 $out2 $out1 $out2] 0.25
} -result {}

test benches-settle-step {step_mv on out1 and out2 at both clamp levels} -body {
    set out1 [lindex [settle_answer $ch] 0]
    set out2 [lindex [settle_answer [expr {$ch + [bench_param load_max]}]] 0]
    far_values step_mv [dict get [bench_figures settle step_mv] step_mv] [list $out1 $out2 $out1 $out2] 0.02
} -result {}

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

# Missing and garbled inputs
foreach name {settle gain level supply order} {
    test benches-missing-$name "the $name bench fails without the sequencer library" -body {
        run_without_sequencer $name
    } -match glob -result {ngspice *}
}

test benches-garbled {a t_ns line without a number fails the figure reader} -body {
    sequencer_library
    set folder [file join $work garbled]
    set deck [bench_deck settle $folder $root {{echo "t_ns = $&t_ns"} {echo "t_ns = "}}]
    habsize::spice::figures [habsize::spice::run $deck $folder] {step_mv t_ns}
} -returnCodes error -result {figure t_ns: '' is not a number}

cleanupTests
