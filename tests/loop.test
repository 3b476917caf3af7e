# Loop bench: Tian probe figures against an ideal OTA and hand values
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test loop]
set design_netlist [file join $root design readout_ota.spice]

# Nominal bench values: Csrc 2 pF, Cf 0.5 pF; ideal OTA gm 250 uS, Cm 0.7 pF, gain 1000
set ideal [loop_bench [file join $work ideal] [file join $cases ota_ideal.spice]]
set beta_ideal [expr {0.5 / (0.5 + 2.0)}]

# One run of the bench on the design netlist at tt, shared by the tests below
proc design_loop {} {
    global work design_netlist design_figures
    if {![info exists design_figures]} {
        set design_figures [loop_bench [file join $work ota] $design_netlist]
    }
    return $design_figures
}

# The committed bench with one line replaced, for the deck writer's checks
proc bench_variant {name pattern line} {
    global root work
    set text [read_text [file join $root bench loop.sp]]
    if {[regsub -line $pattern $text $line text] != 1} {
        error "bench/loop.sp has no single line like '$pattern'"
    }
    set path [file join $work $name.sp]
    write_text $path $text
    return $path
}

test deck-own-supply {a bench that sets its own supply is refused, since sign-off sets it} -body {
    set bench [bench_variant own_vdd {^\.include \.\./design/readout_bench\.spice$} \
        ".include ../design/readout_bench.spice\n.param vdd=1.2"]
    habsize::bench::loop_deck $bench $design_netlist $bench_params ss_hot
} -returnCodes error -match glob -result {bench *own_vdd.sp sets its own supply or temperature, which sign-off sets}

test deck-corner-supply {the deck at ss_hot runs at 1.08 V and 85 C} -body {
    set deck [habsize::bench::loop_deck [file join $root bench loop.sp] $design_netlist $bench_params ss_hot]
    list [regexp -line {^\.param vdd=1\.08$} $deck] [regexp -line {^\.temp 85$} $deck] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_ss$} $deck]
} -result {1 1 1}

test deck-no-params {a bench without the bench-parameter include is refused} -body {
    set bench [bench_variant no_params {^\.include \.\./design/readout_bench\.spice$} "* none"]
    habsize::bench::loop_deck $bench $design_netlist $bench_params tt
} -returnCodes error -match glob -result {the loop bench has no single line like *readout_bench*}

test deck-corner-unknown {an unknown corner is refused} -body {
    habsize::bench::loop_deck [file join $root bench loop.sp] $design_netlist $bench_params no_such_corner
} -returnCodes error -result {no corner 'no_such_corner'}

test ideal-ugf {amplify crossover of an ideal integrator is beta gm / 2 pi Cm} -body {
    set hand [expr {$beta_ideal * 250e-6 / (2 * $pi * 0.7e-12) / 1e6}]
    set measured [lindex [dict get $ideal ugf_mhz] 0]
    list [within $measured $hand 0.05] $measured $hand
} -match glob -result {1 *}

test ideal-gain {DC gain of the ideal OTA reads 60 dB at all four output levels} -body {
    lmap gain [concat [dict get $ideal ota_gain_end_db] [dict get $ideal ota_gain_db]] {
        expr {abs($gain - 60) < 0.1}
    }
} -result {1 1 1 1}

test ideal-amplify-margin {a single-pole loop has 90 degrees in the amplify phase} -body {
    lmap margin [lrange [dict get $ideal pm_deg] 0 3] {expr {abs($margin - 90) < 2}}
} -result {1 1 1 1}

test ideal-reset-margin {the reset switch and Csrc take a little phase at the beta-one crossover} -body {
    set margin [lindex [dict get $ideal pm_deg] 4]
    set crossover [lindex [dict get $ideal reset_ugf_mhz] 0]
    set hand [expr {250e-6 / (2 * $pi * 0.7e-12) / 1e6}]
    list [expr {$margin > 60 && $margin < 90}] [within $crossover $hand 0.1]
} -result {1 1}

test ideal-levels {the ideal OTA holds the four output levels} -body {
    level_misses $loop_levels [dict get $ideal out_v] 0.01
} -result {}

# Output level check
test levels-on {levels within 10 mV pass} -body {
    level_misses {0.3 0.425 0.675 0.8} {0.3099 0.4151 0.675 0.8099} 0.01
} -result {}

test levels-high {a level 10.1 mV high is a miss} -body {
    level_misses {0.3 0.425 0.675 0.8} {0.3101 0.425 0.675 0.8} 0.01
} -result {0.3 0.3101}

test levels-low {a level 10.1 mV low is a miss} -body {
    level_misses {0.3 0.425 0.675 0.8} {0.3 0.425 0.675 0.7899} 0.01
} -result {0.8 0.7899}

test levels-missing {three levels printed for four set is an error} -body {
    level_misses {0.3 0.425 0.675 0.8} {0.3 0.425 0.675} 0.01
} -returnCodes error -result {3 output levels printed for 4 set}

test levels-garbled {a level that is no number is an error} -body {
    level_misses {0.3 0.425 0.675 0.8} {0.3 0.425 O.675 0.8} 0.01
} -returnCodes error -result {out_v: 'O.675' is not a number}

# Design OTA at tt
test ota-levels {the design OTA holds each output level within 10 mV at tt} -body {
    set levels [dict get [design_loop] out_v]
    puts "ota-levels: out_v $levels"
    level_misses $loop_levels $levels 0.01
} -result {}

test ota-ugf-hand {amplify crossover of the OTA at tt against beta gm1 / 2 pi Cm} -body {
    set sizes [habsize::sizes::read [file join $root design readout_ota.sizes.json]]
    set op [ota_op [file join $work op] $design_netlist tt 0]
    set gm1 [lindex [dict get $op gm1_s] 0]
    set cin [lindex [dict get $op cin_f] 0]

    set cm [dict get $sizes passives cm]
    set area [expr {[dict get $cm w] * [dict get $cm l]}]
    set miller [expr {$area * 1.5e-15}]
    set beta [expr {0.5e-12 / (0.5e-12 + 2.0e-12 + $cin)}]
    set hand [expr {$beta * $gm1 / (2 * $pi * $miller) / 1e6}]

    set measured [lindex [dict get [design_loop] ugf_mhz] 0]
    list [within $measured $hand 0.25] [format %.2f $measured] [format %.2f $hand]
} -match glob -result {1 *}

# Bias check: the bench holds each bias line within bias_window (80 mV) of
# a copy of its diode. The ideal OTA makes its lines with the same diodes and
# moves vcn by a set amount.
proc shifted_ideal {shift} {
    global work cases
    set text [read_text [file join $cases ota_ideal.spice]]
    if {[regsub -line {^\.param vcn_shift=0$} $text ".param vcn_shift=$shift" text] != 1} {
        error "ota_ideal.spice has no single vcn_shift line"
    }
    set path [file join $work ideal_shift$shift.spice]
    write_text $path $text
    return $path
}

foreach {shift outcome} {0.07 measured -0.07 measured 0.09 refused -0.09 refused} {
    test bias-check-shift$shift "vcn $shift V off its diode copy is $outcome" -body {
        set status [catch {loop_bench [file join $work shift$shift] [shifted_ideal $shift]} result]
        expr {$status ? $result : "measured"}
    } -match glob -result [expr {$outcome eq "measured" ? "measured" : "bias check: vcn * V against its diode copy * V (*"}]
}

# A tenth of ibias moves vcp by about 260 mV and vcn by 170 mV
test deck-bias-refused {the bench refuses to measure the design with ibias at a tenth} -body {
    set bench [bench_variant low_ibias {^ib vdd ibias \{ibias\}$} "ib vdd ibias {ibias / 10}"]
    habsize::bench::loop $bench [file join $work low_ibias] $design_netlist $bench_params tt
} -returnCodes error -match glob -result {bias check: * V against its diode copy * V (*}

# In the reset phase only the reset switch holds the output at vref
test deck-reset-open-refused {the bench refuses the reset phase when the reset switch never closes} -body {
    set bench [bench_variant reset_open {^    alter vselrst dc=1$} "    alter vselrst dc=0"]
    habsize::bench::loop $bench [file join $work reset_open] $design_netlist $bench_params tt
} -returnCodes error -match glob -result {bias check: the OTA output in reset is * V against vref 0.3 V (*}

# Outside sign-off: ff at 85 C and 1.08 V, where the threshold is lowest,
# and ff and fs at 85 C and 1.32 V, where vcn sits highest (review B2)
foreach {corner about} {
    ff_hot      "ff, 85 C, 1.08 V"
    ff_hot_high "ff, 85 C, 1.32 V"
    fs_hot_high "fs, 85 C, 1.32 V"
} {
    test ota-gain-[string map {_ -} $corner] "DC gain on the slope of the output range is 70 dB or more at $about" -body {
        set figures [loop_bench [file join $work $corner] $design_netlist $corner]
        dict for {name values} $figures {
            puts "ota-gain $corner: $name $values"
        }
        lmap gain [dict get $figures ota_gain_db] {expr {$gain >= 70}}
    } -result {1 1}
}

cleanupTests
