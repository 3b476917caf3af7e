# Noise arithmetic of habsize budget and the noise bench: the CDS transfer,
# the memo's band-limited form and its regression, and bad tables
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test budget]
file mkdir $work

test cds-hand {4 sin^2(pi f dt) at dt = 300 ns: 1/(6 dt), 1/(2 dt) and the null at 1/dt} -body {
    set dt 300e-9
    list [format %.6f [habsize::noise::cds_weight [expr {1 / (6 * $dt)}] $dt]] \
        [format %.6f [habsize::noise::cds_weight [expr {1 / (2 * $dt)}] $dt]] \
        [expr {[habsize::noise::cds_weight [expr {1 / $dt}] $dt] < 1e-20}]
} -result {1.000000 4.000000 1}

test cds-zero-dt {a zero CDS interval is an error} -body {
    habsize::noise::cds_weight 1e6 0
} -returnCodes error -result {CDS interval must be above zero, not 0}

# White noise S through one pole: the exact weighting on a dense table
# against the memo's 2 S / (4 RC) (1 - exp(-dt/RC))
test bandlimited-one-pole {the band-limited form against the exact weighting within 1 %} -body {
    set dt 300e-9
    set rc 20e-9
    set density 1e-16
    set freqs {}
    set values {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {10 * pow(10, $k / 20.0)}]
        lappend freqs $f
        lappend values [expr {$density / (1 + pow(2 * acos(-1) * $f * $rc, 2))}]
    }
    set exact [habsize::noise::integrate_cds $freqs $values $dt]
    set memo [habsize::noise::bandlimited $density $rc $dt]
    expr {abs($exact / $memo - 1) < 0.01}
} -result 1

# The memo's route (Section IV): 31, 36 and 22 uV give 52 uV; with 49 uV
# the total is 71 uV; 0.4 V over it is 75 dB
test memo-route {the memo's sums within 0.5 uV and 0.1 dB} -body {
    set op [habsize::noise::quadrature {31 36 22}]
    set total [habsize::noise::quadrature {52 49}]
    set snr [habsize::noise::snr_db 0.4 71e-6]
    list [expr {abs($op - 52) <= 0.5}] [expr {abs($total - 71) <= 0.5}] [expr {abs($snr - 75) <= 0.1}]
} -result {1 1 1}

test memo-split {the split gives the memo's 2.13, 3.05, 5.80, 10.64 and 19.6 for f^-0.88} -body {
    lmap {coefficient divisor} [habsize::noise::flicker_split 0.88] {format %.2f $coefficient}
} -result {2.13 3.05 5.80 10.64 19.58}

test memo-recompute {the memo's terms recomputed from Section IV, printed} -body {
    set dt 5e-6
    set flicker 0.0
    foreach {coefficient pole} {2.13 150e3 3.05 37.5e3 5.80 9375 10.64 2344 19.6 586} {
        set flicker [expr {$flicker + [habsize::noise::bandlimited [expr {pow($coefficient * 16e-9, 2)}] \
            [expr {1 / (2 * acos(-1) * $pole)}] $dt]}]
    }
    set low [habsize::noise::bandlimited [expr {pow(26.2e-9, 2)}] [expr {1 / (2 * acos(-1) * 600e3)}] $dt]
    set high [habsize::noise::bandlimited [expr {pow(3.8e-9, 2)}] [expr {1 / (2 * acos(-1) * 10e6)}] $dt]
    puts "memo: 1/f 31 uV, recomputed [format %.1f [expr {sqrt($flicker) * 1e6}]] uV;\
        thermal at 600 kHz 36 uV, recomputed [format %.1f [expr {sqrt($low) * 1e6}]] uV;\
        thermal at 10 MHz 22 uV, recomputed [format %.1f [expr {sqrt($high) * 1e6}]] uV"
    expr {$flicker > 0}
} -result 1

test table-garbled {a garbled .noise table fails with a message} -body {
    set path [file join $work garbled.txt]
    write_text $path " 1.0e+02  1.0e-16\n 1.1e+02  1.O-16\n"
    habsize::noise::read_table $path 1
} -returnCodes error -match glob -result {*is not a number}

test table-missing {a missing table fails} -body {
    habsize::noise::read_table [file join $work none.txt] 1
} -returnCodes error -match glob -result {noise table * not found}

test table-columns {a row with too few columns fails} -body {
    set path [file join $work short.txt]
    write_text $path " 1.0e+02  1.0e-16 1.0e+02\n"
    habsize::noise::read_table $path 1
} -returnCodes error -match glob -result {*3 columns, not 2}

# The 1/f corner: the lowest crossing of the 1/f and white parts
proc decades {from to} {
    set freqs {}
    for {set k 0} {$k <= 10 * round(log10($to / $from))} {incr k} {
        lappend freqs [expr {$from * pow(10, $k / 10.0)}]
    }
    return $freqs
}

test crossing-hand {3e-12/f against 1e-16 crosses at 30 kHz, between table points} -body {
    set freqs [decades 100 1e9]
    set flicker [lmap f $freqs {expr {3e-12 / $f}}]
    set white [lrepeat [llength $freqs] 1e-16]
    format %.1f [habsize::noise::crossing $freqs $flicker $white]
} -result 30000.0

test crossing-lowest {of two crossings the lower is taken} -body {
    set freqs {1e2 1e3 1e4 1e5 1e6}
    # the first falls through 2 at 316 Hz and again near 141 kHz; the
    # second only near 141 kHz
    list [format %.1f [habsize::noise::crossing $freqs {4.0 1.0 0.5 3.0 0.2} {2.0 2.0 2.0 2.0 2.0}]] \
        [format %.1f [habsize::noise::crossing $freqs {4.0 3.0 3.0 3.0 0.2} {2.0 2.0 2.0 2.0 2.0}]]
} -result {316.2 141164.6}

test crossing-below {a 1/f part below the white part at the first point fails} -body {
    habsize::noise::crossing {1e2 1e3} {1.0 0.5} {2.0 2.0}
} -returnCodes error -result {the 1/f part is already at or below the white part at 1e2 Hz, the table's first point}

test crossing-never {a 1/f part that never falls to the white part fails} -body {
    habsize::noise::crossing {1e2 1e3} {3.0 2.5} {2.0 2.0}
} -returnCodes error -result {the 1/f part stays above the white part up to 1e3 Hz}

# The memo's split on an output 1/f spectrum: A/f^alpha with one pole at
# fb, which falls to half of the line at fb; below about 300 Hz a
# flattening like that of ff_cold (half the line at 100 Hz), which the fit's
# decade from 1 kHz leaves out
proc memo_spectrum {alpha fb {flat 0}} {
    set freqs [decades 100 1e9]
    set values [lmap f $freqs {expr {1e-12 / pow($f, $alpha) / (1 + pow($f / $fb, 2))
        / ($flat ? 1 + pow(100.0 / $f, 4) : 1)}}]
    list $freqs $values
}

test memo-flicker-line {the fit reads alpha and the break at fb, with and without the flattening} -body {
    set result {}
    foreach {alpha fb flat} {1.0 2e6 0 0.88 5e5 0 1.0 2e6 1} {
        lassign [memo_spectrum $alpha $fb $flat] freqs values
        lassign [habsize::budget::memo_flicker $freqs $values 300e-9] power fitted break
        lappend result [format %.3f $fitted] [expr {abs($break / $fb - 1) < 0.02}]
    }
    return $result
} -result {1.000 1 0.880 1 1.000 1}

# The split's power after CDS against the exact weighting of the same
# spectrum: with a clean f^-1 line and one pole at 2 MHz the two agree
# within 30 % in power, which a factor of 2 in either fails
test memo-flicker-power {the split against the exact weighting within 30 % in power} -body {
    lassign [memo_spectrum 1.0 2e6] freqs values
    set split [lindex [habsize::budget::memo_flicker $freqs $values 300e-9] 0]
    set exact [habsize::noise::integrate_cds $freqs $values 300e-9]
    puts "memo split: [format %.4g $split] against [format %.4g $exact] V^2 exact"
    within $split $exact 0.3
} -result 1

test memo-flicker-zero {a zero inside the fit's decade fails} -body {
    lassign [memo_spectrum 1.0 2e6] freqs values
    lset values 12 0.0
    habsize::budget::memo_flicker $freqs $values 300e-9
} -returnCodes error -match glob -result {the 1/f spectrum is zero at * Hz, inside the fit's decade}

test memo-flicker-short {a table with fewer than three points in the fit's decade fails} -body {
    habsize::budget::memo_flicker {100 1000 1e5 1e6} {1e-14 1e-15 1e-17 1e-18} 300e-9
} -returnCodes error -result {the 1/f fit needs three points from 1e3 to 10e3 Hz, not 1}

# The worst ratio in power picks the largest either way round
test worst-orders {the worst ratio is the same with the spectra swapped} -body {
    set freqs {1 2 3 4}
    list [habsize::budget::worst $freqs {1.0 2.0 1.0 0.5} {1.0 1.0 1.0 1.0}] \
        [habsize::budget::worst $freqs {1.0 1.0 1.0 1.0} {1.0 2.0 1.0 0.5}] \
        [habsize::budget::worst $freqs {1.0 1.0 3.0 1.0} {1.0 2.0 1.0 1.0}] \
        [habsize::budget::worst $freqs {1.0 2.0 1.0 1.0} {1.0 1.0 3.0 1.0}]
} -result {{2.0 2} {2.0 2} {3.0 3} {3.0 3}}

test worst-zero {a zero against a value is an infinite ratio; zero against zero is skipped} -body {
    list [habsize::budget::worst {1 2 3} {0.0 1.0 0.0} {0.0 1.0 2.0}] [habsize::budget::worst {1 2 3} {0.0 1.0 1.0} {0.0 1.0 1.0}]
} -result {{Inf 3} {1.0 1}}

# bin/habsize budget with its output; the exit status and the text
proc budget_command {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin habsize] budget {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [string trim $output]
}

# The readout's two netlist files, with one line of the channel replaced
proc netlist_with {name from to} {
    global root work
    set text [read_text [file join $root design readout_channel.spice]]
    if {[string first $from $text] < 0} {
        error "readout_channel.spice has no '$from'"
    }
    set path [file join $work $name.spice]
    write_text $path [string map [list $from $to] $text]
    list [file join $root design readout.spice] $path
}

test budget-method {a method other than inject fails} -body {
    budget_command readout -method trnoise -out [file join $work method]
} -result {1 {habsize: budget method 'trnoise': habsize knows inject only}}

test budget-no-output {a netlist without the named output fails} -body {
    budget_command readout -method inject -output out3 -out [file join $work no_output]
} -result {1 {habsize: cell readout has no output out3}}

test budget-no-netlist {a netlist file that is not there fails} -body {
    budget_command readout -method inject -netlist [file join $work none.spice] -out [file join $work no_netlist]
} -returnCodes ok -match glob -result {1 {habsize: netlist */none.spice: not found}}

test budget-unknown-device {a device of a model the budget has no noise for fails} -body {
    set netlist [netlist_with unknown_device "XMSA x sample_on out vss sg13_lv_nmos" "XMSA x sample_on out vss nokit_nmos"]
    budget_command readout -method inject -netlist $netlist -out [file join $work unknown_device]
} -match glob -result {1 {habsize: device * of model nokit_nmos: the budget knows no noise of it}}

test budget-zero-dt {a zero CDS interval fails before any run} -body {
    budget_command readout -method inject -dt 0 -out [file join $work zero_dt]
} -result {1 {habsize: CDS interval must be above zero, not 0}}

# habsize budget on the schematic at tt, run once; about 100 s
proc budget_figures {} {
    global work budget_made
    if {![info exists budget_made]} {
        lassign [budget_command readout -method inject -corner tt -out [file join $work tt]] status output
        if {$status} {
            error "budget failed: $output"
        }
        puts "budget tt:\n$output"
        set budget_made [habsize::spice::figures $output {budget_uv bandlimited_uv thermal_uv flicker_uv
            currents_uv memo_flicker_uv clamp_uv out_uv corner_khz noise_uv match_worst match_at_hz}]
    }
    return $budget_made
}

# The budget's spectrum against .noise of the same case, point by point at
# ten points a decade from 100 Hz to 1 GHz: the worst ratio in power was
# 1.137 at 501 MHz at tt (doc/noise.md), and a factor of 2 at any point
# fails the bound of 1.5.
test budget-match-points {budget against .noise within 1.5 in power at every point} -body {
    set worst [dict get [budget_figures] match_worst]
    expr {$worst <= 1.5}
} -result 1

# In total after CDS: 571.0 against 565.9 uV at tt (doc/noise.md)
test budget-match-total {budget against .noise after CDS within 10 % in power} -body {
    set figures [budget_figures]
    within [expr {pow([dict get $figures budget_uv], 2)}] [expr {pow([dict get $figures noise_uv], 2)}] 0.1
} -result 1

# The memo's band-limited form against the exact weighting on the same
# spectra: 570.7 against 571.0 uV at tt (doc/noise.md)
test budget-forms {the band-limited form within 10 % in power of the exact weighting} -body {
    set figures [budget_figures]
    within [expr {pow([dict get $figures bandlimited_uv], 2)}] [expr {pow([dict get $figures budget_uv], 2)}] 0.1
} -result 1

# The budget's out_uv, with the clamp's kT/C, against the noise bench's
# out_uv of each channel, a second simulation of the bench's figure: 573.4
# against 574.7 uV at tt; the bench integrates to 100 GHz, the budget to
# 1 GHz.
test budget-bench {the budget's out_uv within 5 % in power of the noise bench's} -body {
    set budget [expr {pow([dict get [budget_figures] out_uv], 2)}]
    lmap value [dict get [noise_bench_figures] out_uv] {within $budget [expr {$value * $value}] 0.05}
} -result {1 1}

# The OTA's 1/f corner: the crossing of the summed 1/f and thermal spectra
# at the output, in the budget and in the bench: 592.7 against 595.7 kHz
# at tt. A factor of 2 in either spectrum moves the crossing by about 2.
test budget-corner {the budget's 1/f corner within 10 % of the noise bench's} -body {
    set corner [dict get [budget_figures] corner_khz]
    lmap value [dict get [noise_bench_figures] corner_khz] {within $corner $value 0.1}
} -result {1 1}

cleanupTests
