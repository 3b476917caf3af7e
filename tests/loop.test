# Loop bench: Tian probe figures against an ideal OTA and a hand value
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test loop]

# Nominal bench values: Csrc 2 pF, Cf 0.5 pF; ideal OTA gm 250 uS, Cm 0.7 pF, gain 1000
set ideal [loop_bench [file join $work ideal] [file join $cases ota_ideal.spice]]
set beta_ideal [expr {0.5 / (0.5 + 2.0)}]

test ideal-ugf {amplify crossover of an ideal integrator is beta gm / 2 pi Cm} -body {
    set hand [expr {$beta_ideal * 250e-6 / (2 * $pi * 0.7e-12) / 1e6}]
    set measured [lindex [dict get $ideal ugf_mhz] 0]
    list [within $measured $hand 0.05] $measured $hand
} -match glob -result {1 *}

test ideal-gain {DC gain of the ideal OTA reads 60 dB at both output levels} -body {
    set gains [dict get $ideal ota_gain_db]
    list [llength $gains] [expr {abs([lindex $gains 0] - 60) < 0.1}] [expr {abs([lindex $gains 1] - 60) < 0.1}]
} -result {2 1 1}

test ideal-amplify-margin {a single-pole loop has 90 degrees in the amplify phase} -body {
    lmap margin [lrange [dict get $ideal pm_deg] 0 1] {expr {abs($margin - 90) < 2}}
} -result {1 1}

test ideal-reset-margin {the reset switch and Csrc take a little phase at the beta-one crossover} -body {
    set margin [lindex [dict get $ideal pm_deg] 2]
    set crossover [lindex [dict get $ideal reset_ugf_mhz] 0]
    set hand [expr {250e-6 / (2 * $pi * 0.7e-12) / 1e6}]
    list [expr {$margin > 60 && $margin < 90}] [within $crossover $hand 0.1]
} -result {1 1}

test ota-ugf-hand {amplify crossover of the OTA at tt against beta gm1 / 2 pi Cm} -body {
    set sizes_file [file join $root design readout_ota.sizes.json]
    set sizes [habsize::sizes::read $sizes_file]
    set op [ota_op [file join $work op] [file join $root design readout_ota.spice] $sizes_file tt 0]
    set gm1 [lindex [dict get $op gm1_s] 0]
    set cin [lindex [dict get $op cin_f] 0]

    set cm [dict get $sizes passives cm]
    set area [expr {[dict get $cm w] * [dict get $cm l]}]
    set miller [expr {$area * 1.5e-15}]
    set beta [expr {0.5e-12 / (0.5e-12 + 2.0e-12 + $cin)}]
    set hand [expr {$beta * $gm1 / (2 * $pi * $miller) / 1e6}]

    set measured [lindex [dict get [loop_bench [file join $work ota] [file join $root design readout_ota.spice]] ugf_mhz] 0]
    list [within $measured $hand 0.25] [format %.2f $measured] [format %.2f $hand]
} -match glob -result {1 *}

cleanupTests
