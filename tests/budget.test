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

cleanupTests
