# OTA noise at tt in the amplify configuration against a hand value
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test noise]
set design_netlist [file join $root design readout_ota.spice]

# PSP cards that the kit's MOS subcircuits instantiate
set cards {sg13_lv_nmos sg13g2_lv_nmos_psp sg13_lv_pmos sg13g2_lv_pmos_psp}

# One parameter of a .model card in a model file's text
proc model_parameter {text card name} {
    set start [regexp -inline -indices -line "^\\.model\\s+$card\\s" $text]
    if {![llength $start]} {
        error "no model card $card"
    }
    set body [string range $text [lindex $start 0 1] end]
    if {[regexp -indices -line {^\.model\s} $body next]} {
        set body [string range $body 0 [lindex $next 0]-1]
    }
    if {![regexp -nocase "\[\\s+\]$name\\s*=\\s*(\\S+)" $body -> value]} {
        error "model card $card has no $name"
    }
    number "$card $name" $value
}

# Thermal-noise factor FNTO of the PSP card behind a kit MOS. The kit sets it
# to 1.85 for the PMOS, so PMOS channel noise is 1.85 times the long-channel
# 4kT (2/3) gm.
proc thermal_factor {model} {
    global cards env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    model_parameter [read_text $file] [dict get $cards $model] fnto
}

# Input-referred white noise of the folded cascode, V^2/Hz: each side's pair,
# sink and mirror, referred through gm1. The factors scale each group's
# channel noise above the long-channel value.
proc noise_hand {temp gm1 gm_sink gm_mirror {pair 1} {sink 1} {mirror 1}} {
    global boltzmann
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    expr {8 * $kt * (2.0 / 3) / $gm1 * ($pair + $sink * $gm_sink / $gm1 + $mirror * $gm_mirror / $gm1)}
}

# A density in nV/sqrt(Hz) against a hand power in V^2/Hz, within fraction in power
proc power_within {name density hand fraction} {
    number $name $density
    number "hand value" $hand
    expr {abs(pow($density * 1e-9, 2) / $hand - 1) <= $fraction}
}

# gm sums over one side, the gate capacitance of one side of the pair, and
# a control line per unit adding its channel thermal noise at the output
proc noise_fields {netlist} {
    set fields {}
    foreach {field name} {@GM1@ MP1 @GMSINK@ MNS1 @GMMIRROR@ MPM1} {
        lappend fields $field [unit_sum $netlist $name gm]
    }
    lappend fields @CPAIR@ [unit_sum $netlist MP1 cgg]
    set lines {}
    set roles {}
    foreach {role name nodes} $habsize::netlist::ota_devices {
        if {$role in $roles} continue
        lappend roles $role
        foreach {unit model} [role_units $netlist $role] {
            lappend lines "let thermal = thermal + onoise_[string range [psp $unit $model] 1 end]_idid"
        }
    }
    lappend fields @THERMAL@ [join $lines \n]
}

proc noise_run {} {
    global work design_netlist noise_figures
    if {![info exists noise_figures]} {
        set folder [file join $work tt]
        set deck [ota_deck ota_noise.sp $folder $design_netlist tt [noise_fields $design_netlist]]
        set noise_figures [habsize::spice::figures [habsize::spice::run $deck $folder] \
            {out_v gm1_s gm_sink_s gm_mirror_s cpair_f low_hz high_hz in_1khz_nv in_1mhz_nv thermal_1mhz_nv}]
        dict for {name values} $noise_figures {
            puts "noise tt: $name $values"
        }
    }
    return $noise_figures
}

# Hand values of one run: the long-channel one and one with the kit's factors
proc hands {figures} {
    global corners
    set temp [dict get $corners tt temp]
    set gm1 [dict get $figures gm1_s]
    set gm_sink [dict get $figures gm_sink_s]
    set gm_mirror [dict get $figures gm_mirror_s]
    set pmos [thermal_factor sg13_lv_pmos]
    set nmos [thermal_factor sg13_lv_nmos]
    list [noise_hand $temp $gm1 $gm_sink $gm_mirror] \
        [noise_hand $temp $gm1 $gm_sink $gm_mirror $pmos $nmos $pmos]
}

# Hand value of out_uv in V^2: the OTA's white input noise s (V^2/Hz)
# through the noise gain ng up to the closed-loop bandwidth
# gm1 / (2 pi cm ng), whose one-pole noise bandwidth is pi/2 times that, so
# s ng gm1 / (4 cm) at the OTA output; cc / (cc + ch) of it at the hold
# node; twice the power after CDS, as the loop's time constant is far below
# dt. The sample switch's kT/C at the hold node, kT cc / ((cc + ch) ch), is
# doubled by CDS as well; the clamp's kT / (cc + ch) is taken once.
proc out_hand {temp s ng gm1 cm cc ch} {
    global boltzmann
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set divider [expr {$cc / ($cc + $ch)}]
    set ota [expr {2 * $s * $ng * $gm1 / (4 * $cm) * $divider * $divider}]
    set sample [expr {2 * $kt * $divider / $ch}]
    set clamp [expr {$kt / ($cc + $ch)}]
    list $ota $sample $clamp
}

# Model card reader
set two_cards ".model first psp103va type = +1\n+ fnto = 1.0 nfalw = 2\n.model second psp103va type = -1\n+ cfrdw = 0.0 fnto = 1.85\n"

test card-value {the value comes from the named card} -body {
    list [model_parameter $two_cards first fnto] [model_parameter $two_cards second fnto]
} -result {1.0 1.85}

test card-missing {a card that is not there is an error} -body {
    model_parameter $two_cards third fnto
} -returnCodes error -result {no model card third}

test card-no-parameter {a parameter outside the named card is not taken} -body {
    model_parameter $two_cards second nfalw
} -returnCodes error -result {model card second has no nfalw}

test card-garbled {a value that is no number is an error} -body {
    model_parameter ".model first psp103va\n+ fnto = 1.8S\n" first fnto
} -returnCodes error -result {first fnto: '1.8S' is not a number}

# Power comparison: 10 nV/sqrt(Hz) is 1e-16 V^2/Hz
test power-inside {29.9 % over and under in power pass} -body {
    list [power_within in 10 [expr {1e-16 / 1.299}] 0.3] [power_within in 10 [expr {1e-16 / 0.701}] 0.3]
} -result {1 1}

test power-high {30.1 % over in power fails} -body {
    power_within in 10 [expr {1e-16 / 1.301}] 0.3
} -result 0

test power-low {30.1 % under in power fails} -body {
    power_within in 10 [expr {1e-16 / 0.699}] 0.3
} -result 0

test power-missing {a missing density is an error} -body {
    power_within in_1mhz_nv {} 1e-16 0.3
} -returnCodes error -result {in_1mhz_nv: '' is not a number}

test power-garbled {a garbled density is an error} -body {
    power_within in_1mhz_nv 2O.5 1e-16 0.3
} -returnCodes error -result {in_1mhz_nv: '2O.5' is not a number}

test hand-formula {hand value of a pair of 1 mS alone at 27 C} -body {
    format %.4e [noise_hand 27 1e-3 0 0]
} -result 2.2101e-17

# Design at tt
test noise-run {the noise run prints 1 kHz and 1 MHz beside the hand values} -body {
    set figures [noise_run]
    lassign [hands $figures] plain kit
    puts "noise tt: 1 kHz [format %.1f [dict get $figures in_1khz_nv]] nV/sqrt(Hz),\
        1 MHz [format %.2f [dict get $figures in_1mhz_nv]] nV/sqrt(Hz),\
        of which channel thermal [format %.2f [dict get $figures thermal_1mhz_nv]] nV/sqrt(Hz)"
    puts "noise tt: hand [format %.2f [expr {sqrt($plain) * 1e9}]] nV/sqrt(Hz) long-channel,\
        [format %.2f [expr {sqrt($kit) * 1e9}]] nV/sqrt(Hz) with the kit's FNTO"
    list [within [dict get $figures low_hz] 1e3 1e-6] [within [dict get $figures high_hz] 1e6 1e-6] \
        [level_misses 0.3 [dict get $figures out_v] 0.01]
} -result {1 1 {}}

# At 1 MHz the total still carries flicker and induced gate noise that the
# hand value leaves out, so the channel thermal part is held. The hand value
# takes the kit's FNTO, without which the PMOS terms are 1.85 times low.
test noise-hand-1mhz {channel thermal noise at 1 MHz within 30 % in power of the hand value} -body {
    set figures [noise_run]
    lassign [hands $figures] plain kit
    power_within thermal_1mhz_nv [dict get $figures thermal_1mhz_nv] $kit 0.3
} -result 1

test out-hand-formula {hand value of out_uv from round numbers} -body {
    # 1e-16 V^2/Hz, gain 5, 1 mS over 1 pF: 1.25e-7 V^2 at the OTA output;
    # with cc = 1 pF and ch = 0.5 pF, 4/9 of it, doubled: 1.111e-7 V^2
    lmap value [out_hand 27 1e-16 5 1e-3 1e-12 1e-12 0.5e-12] {format %.4e $value}
} -result {1.1111e-07 1.1051e-08 2.7627e-09}

# The hand value leaves out the OTA's 1/f (the bench's input corner is near
# 600 kHz), the cascodes, stage 2, its load, the tail, the bias and the gate
# currents, so the bench lies above it: 1.45 in power at tt on the
# schematic (this file's run on 2026-12-24). A factor of 2 in the bench's
# power either way falls outside 1 to 2.
test out-hand {the noise bench's out_uv of each channel at tt between 1 and 2 times the hand value in power} -body {
    set figures [noise_run]
    lassign [hands $figures] plain kit
    set gm1 [dict get $figures gm1_s]
    set cpair [dict get $figures cpair_f]
    set csrc [bench_parameter csrc_nominal]
    set cf [bench_parameter cf_nominal]
    set cc [bench_parameter cc_nominal]
    set ch [bench_parameter ch_nominal]
    # the drawn Miller capacitor from the kit's MIM values
    set mim [habsize::size::kit_values ihp-sg13g2]
    if {![regexp -line {^XCM \S+ \S+ cap_cmim w=([0-9.]+)u l=([0-9.]+)u} [read_text $design_netlist] -> w l]} {
        error "no XCM in [file tail $design_netlist]"
    }
    set cm [expr {[dict get $mim cmim_area] * $w * $l + 2 * [dict get $mim cmim_edge] * ($w + $l)}]
    set ng [expr {1 + ($csrc + $cpair) / $cf}]
    set parts [out_hand [dict get $corners tt temp] $kit $ng $gm1 $cm $cc $ch]
    set hand [tcl::mathop::+ {*}$parts]
    set outs [dict get [noise_bench_figures] out_uv]
    if {[llength $outs] != 2} {
        error "the bench printed [llength $outs] out_uv values, not 2"
    }
    set ratios [lmap value $outs {expr {pow($value * 1e-6, 2) / $hand}}]
    puts "noise hand: noise gain [format %.3f $ng], Cm [format %.3f [expr {$cm * 1e12}]] pF,\
        closed-loop bandwidth [format %.2f [expr {$gm1 / (2 * $pi * $cm * $ng) / 1e6}]] MHz;\
        OTA [format %.1f [expr {sqrt([lindex $parts 0]) * 1e6}]] uV,\
        sample kT/C [format %.1f [expr {sqrt([lindex $parts 1]) * 1e6}]] uV,\
        clamp kT/C [format %.1f [expr {sqrt([lindex $parts 2]) * 1e6}]] uV;\
        hand [format %.1f [expr {sqrt($hand) * 1e6}]] uV against the bench's\
        [join $outs { and }] uV, [join [lmap ratio $ratios {format %.3f $ratio}] { and }] in power"
    lmap ratio $ratios {expr {$ratio >= 1 && $ratio <= 2}}
} -result {1 1}

cleanupTests
