# Noise arithmetic: the CDS transfer, integrals over spectra, the memo's
# band-limited form and its split of 1/f noise, and reading spectrum tables

namespace eval habsize::noise {
    variable boltzmann 1.380649e-23

    # The memo's split of 1/f noise into band-limited white sources (A Low
    # Noise Output Stage for a CCD Transversal Filter, Section IV): five
    # one-pole sources with poles at the break frequency over 4, 16, 64, 256
    # and 1024, each weighted by 0.82 and sqrt(2)
    variable split_fit 0.82
    variable split_ratio 4
    variable split_count 5

    # Pieces each table interval is cut into for the integrals, with the
    # spectrum taken as a power law between table points
    variable pieces 8
}

proc habsize::noise::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value]} {
        habsize::fail "$name: '$value' is not a number"
    }
    return $value
}

proc habsize::noise::positive {name value} {
    number $name $value
    if {$value <= 0} {
        habsize::fail "$name must be above zero, not $value"
    }
    return $value
}

# The CDS transfer in power at frequency f for an interval dt between the
# clamp's release and the sample's release: |1 - exp(-j 2 pi f dt)|^2
proc habsize::noise::cds_weight {f dt} {
    positive "CDS interval" $dt
    number frequency $f
    set s [expr {sin(acos(-1) * $f * $dt)}]
    expr {4 * $s * $s}
}

# Frequencies and values of a spectrum, checked: at least two points,
# frequencies rising, values at or above zero
proc habsize::noise::check_spectrum {name freqs values} {
    if {[llength $freqs] != [llength $values]} {
        habsize::fail "$name: [llength $freqs] frequencies but [llength $values] values"
    }
    if {[llength $freqs] < 2} {
        habsize::fail "$name: a spectrum needs at least two points, not [llength $freqs]"
    }
    set last -1
    foreach f $freqs value $values {
        positive "$name frequency" $f
        number "$name value at $f Hz" $value
        if {$f <= $last} {
            habsize::fail "$name: frequency $f Hz does not rise from $last Hz"
        }
        if {$value < 0} {
            habsize::fail "$name: value $value at $f Hz is below zero"
        }
        set last $f
    }
}

# Points between two table points: a power law where both values are above
# zero, a straight line otherwise
proc habsize::noise::refine {f1 s1 f2 s2} {
    variable pieces
    set points [list $f1 $s1]
    set power [expr {$s1 > 0 && $s2 > 0}]
    for {set k 1} {$k <= $pieces} {incr k} {
        set x [expr {double($k) / $pieces}]
        set f [expr {$f1 * pow($f2 / $f1, $x)}]
        if {$power} {
            set s [expr {$s1 * pow($s2 / $s1, log($f / $f1) / log($f2 / $f1))}]
        } else {
            set s [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
        }
        lappend points $f $s
    }
    return $points
}

# Integral of a spectrum over its frequency range, V^2 from V^2/Hz
proc habsize::noise::integrate {freqs values} {
    check_spectrum spectrum $freqs $values
    set total 0.0
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            s1 [lrange $values 0 end-1] s2 [lrange $values 1 end] {
        set points [refine $f1 $s1 $f2 $s2]
        foreach {fa sa} [lrange $points 0 end-2] {fb sb} [lrange $points 2 end] {
            set total [expr {$total + 0.5 * ($sa + $sb) * ($fb - $fa)}]
        }
    }
    return $total
}

# Integral of a spectrum times the CDS transfer. On each piece the spectrum
# is a straight line a + b f and the transfer 2 - 2 cos(c f), c = 2 pi dt, is
# integrated exactly, so the transfer's ripple above 1/dt needs no finer table.
proc habsize::noise::integrate_cds {freqs values dt} {
    positive "CDS interval" $dt
    check_spectrum spectrum $freqs $values
    set c [expr {2 * acos(-1) * $dt}]
    set total 0.0
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            s1 [lrange $values 0 end-1] s2 [lrange $values 1 end] {
        set points [refine $f1 $s1 $f2 $s2]
        foreach {fa sa} [lrange $points 0 end-2] {fb sb} [lrange $points 2 end] {
            set b [expr {($sb - $sa) / ($fb - $fa)}]
            set a [expr {$sa - $b * $fa}]
            # integral of (a + b f) cos(c f) is (a + b f) sin(c f) / c + b cos(c f) / c^2
            set cosine [expr {($a + $b * $fb) * sin($c * $fb) / $c + $b * cos($c * $fb) / ($c * $c) \
                - ($a + $b * $fa) * sin($c * $fa) / $c - $b * cos($c * $fa) / ($c * $c)}]
            set plain [expr {0.5 * ($sa + $sb) * ($fb - $fa)}]
            set total [expr {$total + 2 * $plain - 2 * $cosine}]
        }
    }
    return $total
}

# The memo's CDS result for white noise of density S (V^2/Hz, one-sided)
# through one pole of time constant rc: 2 S / (4 rc) (1 - exp(-dt / rc))
proc habsize::noise::bandlimited {density rc dt} {
    number density $density
    if {$density < 0} {
        habsize::fail "density $density is below zero"
    }
    positive "time constant" $rc
    positive "CDS interval" $dt
    expr {2 * $density / (4 * $rc) * (1 - exp(-$dt / $rc))}
}

# The one-pole equivalent of a white term: the density at the low end and a
# time constant that gives the same total power P = S / (4 rc). A term with
# no power has none after CDS either.
proc habsize::noise::one_pole {density power} {
    number density $density
    number power $power
    if {$density < 0 || $power < 0} {
        habsize::fail "a one-pole term needs a density and a power at or above zero, not $density and $power"
    }
    if {$power == 0} {
        return 0.0
    }
    if {$density == 0} {
        # all of the power lies far above 1/dt
        return [expr {2 * $power}]
    }
    list $density [expr {$density / (4 * $power)}]
}

# The memo's coefficients of the five sources for a 1/f spectrum falling as
# f^-alpha in power: k-th source fit * sqrt(2) * sqrt(4^(k alpha) - sum of the
# earlier coefficients squared), pole at the break over 4^k. Returns
# coefficient and pole divisor pairs.
proc habsize::noise::flicker_split {alpha} {
    variable split_fit
    variable split_ratio
    variable split_count
    number "1/f exponent" $alpha
    if {$alpha <= 0 || $alpha >= 2} {
        habsize::fail "1/f exponent $alpha lies outside 0 to 2"
    }
    set sources {}
    set held 0.0
    for {set k 1} {$k <= $split_count} {incr k} {
        set divisor [expr {pow($split_ratio, $k)}]
        set rest [expr {pow($divisor, $alpha) - $held}]
        if {$rest <= 0} {
            habsize::fail "1/f exponent $alpha leaves source $k of the split with no power"
        }
        set coefficient [expr {$split_fit * sqrt(2) * sqrt($rest)}]
        set held [expr {$held + $coefficient * $coefficient}]
        lappend sources $coefficient $divisor
    }
    return $sources
}

# 1/f noise after CDS by the memo's split: v_break is the density (V/sqrt(Hz))
# of the 1/f line at the break frequency, sources as from flicker_split
proc habsize::noise::flicker_cds {v_break break sources dt} {
    positive "1/f density at the break" $v_break
    positive "break frequency" $break
    set total 0.0
    foreach {coefficient divisor} $sources {
        set pole [expr {$break / $divisor}]
        set rc [expr {1 / (2 * acos(-1) * $pole)}]
        set total [expr {$total + [bandlimited [expr {pow($coefficient * $v_break, 2)}] $rc $dt]}]
    }
    return $total
}

# Quadrature sum of rms values
proc habsize::noise::quadrature {values} {
    set total 0.0
    foreach value $values {
        number "rms value" $value
        set total [expr {$total + $value * $value}]
    }
    expr {sqrt($total)}
}

# Signal over noise in dB
proc habsize::noise::snr_db {signal noise} {
    positive signal $signal
    positive noise $noise
    expr {20 * log10(double($signal) / $noise)}
}

# kT/C in V^2 at a temperature in C
proc habsize::noise::ktc {temp capacitance} {
    variable boltzmann
    number temperature $temp
    positive capacitance $capacitance
    if {$temp <= -273.15} {
        habsize::fail "temperature $temp C is at or below absolute zero"
    }
    expr {$boltzmann * ($temp + 273.15) / $capacitance}
}

# The lowest frequency at which the first spectrum falls to the second or
# below, on a log scale between table points. Below the table's first point
# is an error, and so is a table where it never happens.
proc habsize::noise::crossing {freqs first second} {
    check_spectrum "1/f part" $freqs $first
    check_spectrum "white part" $freqs $second
    if {[lindex $first 0] <= [lindex $second 0]} {
        habsize::fail "the 1/f part is already at or below the white part at [lindex $freqs 0] Hz, the table's first point"
    }
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            a1 [lrange $first 0 end-1] a2 [lrange $first 1 end] \
            b1 [lrange $second 0 end-1] b2 [lrange $second 1 end] {
        if {$a2 > $b2} continue
        if {$a2 <= 0 || $b1 <= 0 || $b2 <= 0} {
            return $f2
        }
        # log ratio of the parts falls through zero between f1 and f2
        set r1 [expr {log($a1 / $b1)}]
        set r2 [expr {log($a2 / $b2)}]
        set x [expr {$r1 / ($r1 - $r2)}]
        return [expr {$f1 * pow($f2 / $f1, $x)}]
    }
    habsize::fail "the 1/f part stays above the white part up to [lindex $freqs end] Hz"
}

# A table that ngspice's wrdata wrote: rows of numbers, columns in pairs of
# frequency and value for each vector. Returns the frequencies and a list of
# value columns. Every row must have the same frequency in each pair.
proc habsize::noise::read_table {path count} {
    set text [habsize::read_file $path "noise table"]
    set freqs {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $count} {
            habsize::fail "noise table $path, line $number: [llength $words] columns, not [expr {2 * $count}]"
        }
        set f [lindex $words 0]
        number "noise table $path, line $number, frequency" $f
        for {set k 0} {$k < $count} {incr k} {
            set scale [lindex $words [expr {2 * $k}]]
            set value [lindex $words [expr {2 * $k + 1}]]
            number "noise table $path, line $number, column [expr {2 * $k + 1}]" $scale
            number "noise table $path, line $number, column [expr {2 * $k + 2}]" $value
            if {$scale != $f} {
                habsize::fail "noise table $path, line $number: the columns are at $f Hz and $scale Hz"
            }
            lset columns $k [concat [lindex $columns $k] [list $value]]
        }
        lappend freqs $f
    }
    if {[llength $freqs] < 2} {
        habsize::fail "noise table $path: [llength $freqs] rows, a spectrum needs at least two"
    }
    foreach column $columns {
        check_spectrum "noise table $path" $freqs [lmap value $column {expr {abs($value)}}]
    }
    list $freqs $columns
}
