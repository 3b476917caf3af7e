# habsize budget: the injection noise budget of the memo (A Low Noise Output
# Stage for a CCD Transversal Filter, Section IV and Appendix A) on the
# readout's static phase, with the CDS transfer applied two ways

namespace eval habsize::budget {
    # A 1 pA AC current between drain and source of each device in turn
    variable injection 1e-12
    variable points 10
    variable start 100
    variable stop 1e9

    # The 1/f line of the memo's split is fitted over this decade, and the
    # break is where the 1/f spectrum falls to half of the line. Below about
    # 300 Hz the output's 1/f spectrum flattens at ff_cold (slope 0.44 from
    # 100 to 316 Hz), and a fit from 100 Hz read f^-0.87 there and put the
    # break at 522 kHz (doc/noise.md).
    variable flicker_fit_bottom 1e3
    variable flicker_fit_top 10e3

    # Device groups by the names habsize writes: OTA roles, the zero
    # resistor, the pair's dummies and the channel's switches with their
    # phase inverters
    variable role_groups {
        pair pair tail tail sink sinks casc_n {NMOS cascodes} mirror mirror
        casc_p {PMOS cascodes} stage2 {stage 2} load2 load
        bias_n bias bias_m bias bias_mc bias bias_p bias bias_cn bias bias_cp bias
    }
    variable group_order {pair tail sinks {NMOS cascodes} mirror {PMOS cascodes} {stage 2} load
        bias switches {other channel} other}
    variable switch_names {mrst mrstd mcl mcld msa mnrst1 mprst1 mnrst2 mprst2 mncl1 mpcl1 mncl2 mpcl2
        mnsa1 mpsa1 mnsa2 mpsa2}
    variable kit_mos {sg13_lv_nmos sg13_lv_pmos}
    variable kit_resistors {rppd rsil rhigh}

    # PSP's shot noise of the gate current, injected from gate to source
    variable gate_sources {igs igd}
}

# Header of a corner of habsize::bench::corners, for a run outside sign-off
proc habsize::budget::header {corner path} {
    set corners $habsize::bench::corners
    if {![dict exists $corners $corner]} {
        habsize::fail "no corner '$corner'; habsize knows [join [dict keys $corners] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        habsize::fail "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set values [dict get $corners $corner]
    habsize::write_file $path [join [list "* $corner, written by habsize budget" \
        ".lib [file join $models cornerMOSlv.lib] [dict get $values mos]" \
        ".lib [file join $models cornerCAP.lib] [dict get $values cap]" \
        ".lib [file join $models cornerRES.lib] [dict get $values res]" \
        ".option seed=1" ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ""] \n]
    return [dict get $values temp]
}

# Group of a flat element: its last name part without the leading x,
# matched against the names habsize writes. Devices of the OTA and the
# switches of another channel than the output's are 'other channel'.
proc habsize::budget::group {name channel} {
    variable role_groups
    variable switch_names
    set parts [split $name _]
    set leaf [string range [lindex $parts end] 1 end]
    set top [lindex $parts 0]
    set found ""
    if {$leaf in $switch_names} {
        set found switches
    } elseif {$leaf eq "rz"} {
        set found {stage 2}
    } elseif {[regexp {^mpd[a-z]+$} $leaf]} {
        set found dummies
    } else {
        # longest device name first, so that mnb2ca is MNB2C's unit a
        set names {}
        foreach {role device nodes} $habsize::netlist::ota_devices {
            lappend names [string tolower $device] $role
        }
        set best 0
        foreach {device role} $names {
            if {[string length $device] > $best && [regexp "^${device}\[a-z\]+\$" $leaf]} {
                set found [dict get $role_groups $role]
                set best [string length $device]
            }
        }
    }
    if {$found eq ""} {
        return other
    }
    if {$found ne "bias" && [llength $parts] > 1 && $channel ne "" && $top ne $channel} {
        return {other channel}
    }
    return $found
}

# Noisy elements of a flat cell: kit MOS devices (drain-source and
# gate-source injections), kit resistors and plain resistors. Capacitors,
# inductors and sources carry none; the 55 mohm in series with each MIM
# capacitor of the kit is left out. A subcircuit of any other model is an
# error, since its noise is unknown.
proc habsize::budget::noisy {flat} {
    variable kit_mos
    variable kit_resistors
    set result {}
    foreach element [dict get $flat elements] {
        set name [dict get $element name]
        set nodes [dict get $element nodes]
        switch -- [dict get $element kind] {
            x {
                set model [dict get $element model]
                if {$model in $kit_mos} {
                    if {[llength $nodes] != 4} {
                        habsize::fail "device $name of $model has [llength $nodes] terminals, not 4"
                    }
                    lappend result [dict create name $name kind mos model $model nodes $nodes \
                        tail [dict get $element tail] drain [lmap k {0 2} {lindex $nodes $k}] \
                        gate [lmap k {1 2} {lindex $nodes $k}]]
                } elseif {$model in $kit_resistors} {
                    lappend result [dict create name $name kind resistor model $model nodes $nodes \
                        tail [dict get $element tail] drain [lrange $nodes 0 1] gate {}]
                } elseif {$model ne "cap_cmim"} {
                    habsize::fail "device $name of model $model: the budget knows no noise of it"
                }
            }
            r {
                lappend result [dict create name $name kind r model "" nodes $nodes \
                    tail [dict get $element tail] drain $nodes gate {}]
            }
        }
    }
    if {![llength $result]} {
        habsize::fail "cell [dict get $flat cell] has no device that makes noise"
    }
    return $result
}

# Deck name of a net of the flat cell: ports keep their names, vss is 0,
# inner nets sit under xdut
proc habsize::budget::node {flat net} {
    if {$net eq "vss" || $net eq "0"} {
        return 0
    }
    if {$net in [dict get $flat ports]} {
        return $net
    }
    foreach entry [dict get $flat added] {
        lassign $entry input probe ota
        if {$net eq $ota} {
            return ota_$input
        }
    }
    return xdut.$net
}

# Injection pairs: one source for each pair of distinct nets, since the
# transimpedance belongs to the pair; a device with both ends on one net
# takes none. Returns the pairs in order and each device's pair index for
# its drain and its gate ({} where none).
proc habsize::budget::pairs {devices} {
    set pairs {}
    set index [dict create]
    set of {}
    foreach device $devices {
        set taken {}
        foreach side {drain gate} {
            set ends [dict get $device $side]
            if {[llength $ends] != 2 || [lindex $ends 0] eq [lindex $ends 1]} {
                lappend taken {}
                continue
            }
            set key [lsort $ends]
            if {![dict exists $index $key]} {
                dict set index $key [llength $pairs]
                lappend pairs $ends
            }
            lappend taken [dict get $index $key]
        }
        lappend of [dict get $device name] $taken
    }
    list $pairs $of
}

# The static deck with the injection sources inside the cell: the
# operating point and its check, every net's voltage, the capacitance of X
# and the hold node, the gain from vref, the transimpedance of each pair in
# turn and .noise of the same case
proc habsize::budget::deck {flat values cell_path params output pairs nets} {
    variable injection
    variable points
    variable start
    variable stop
    set cx $habsize::benches::cx_frequency
    set inputs [lmap entry [dict get $flat added] {lindex $entry 0}]
    set sweep "dec $points $start $stop"
    set lines [list "* [dict get $flat cell] injection budget at $output in the static phase: reset and clamp open, sample closed"]
    lappend lines {*}[habsize::benches::common_lines $flat $values $cell_path $params "" 1] "" \
        "icx_$output 0 $output dc 0 ac 0" "" ".control" "set noaskquit" "set sqrnoise" "op" \
        {*}[habsize::benches::check_lines [habsize::benches::op_checks $flat $inputs]] "" "* net voltages"
    set index 0
    foreach net $nets {
        set deck_node [node $flat $net]
        if {$deck_node eq "0"} {
            lappend lines "echo \"net_$index = 0\""
        } else {
            lappend lines "let net_$index = v($deck_node)" "echo \"net_$index = \$&net_$index\""
        }
        incr index
    }
    lappend lines "" "* capacitance of X and the hold node" "alter vvref acmag=0" "alter icx_$output acmag=1" \
        "ac lin 1 $cx $cx" "let cx = imag(1/v($output))/(2*pi*$cx)" {echo "cx_f = $&cx"} \
        "alter icx_$output acmag=0" "destroy all" "" "* gain from vref" "alter vvref acmag=1" "ac $sweep" \
        "let z = mag(v($output))" "wrdata gain.txt z" "destroy all" "alter vvref acmag=0" "" \
        "* transimpedance of each pair"
    set index 0
    foreach pair $pairs {
        lappend lines "alter @i.xdut.iinj_$index\[acmag\] = $injection" "ac $sweep" \
            "let z = mag(v($output))" "wrdata pair_$index.txt z" "destroy all" \
            "alter @i.xdut.iinj_$index\[acmag\] = 0"
        incr index
    }
    lappend lines "" "* .noise of the same case" "alter vvref acmag=1" \
        {*}[habsize::benches::noise_lines $flat $output $sweep noise.txt] {echo "budget_runs = 1"} ".endc" ".end"
    return "[join $lines \n]\n"
}

# One-device deck: each device with its terminals held at their operating
# voltages, and .noise of the current in its drain (and for a MOS in its
# gate) through a unit transresistance, with each noise source's part kept.
# Devices at the same bias share a run. The drain table holds the total, the
# thermal part (with the induced gate noise, which PSP's network puts almost
# wholly into the drain current) and the 1/f part of the drain current; the
# gate table holds the shot noise of the gate current. The drain current's
# share of the gate and junction shot noise is left out there, since the
# gate injection carries the gate's, and the junctions' lies four decades
# under the gate's at the output at 100 Hz (.noise at tt).
proc habsize::budget::device_deck {devices voltages header params} {
    variable points
    variable start
    variable stop
    variable gate_sources
    set currents $habsize::benches::psp_currents
    set thermal $habsize::benches::psp_thermal
    set lines [list "* one-device noise at the readout's operating point, written by habsize budget" \
        ".include $header" ".include $params" ""]
    set control {}
    set index 0
    foreach device $devices {
        set terminals [lmap net [dict get $device nodes] {dict get $voltages $net}]
        set local {}
        set k 0
        foreach voltage $terminals {
            set ac [expr {$k == 0 ? " ac 1" : ""}]
            lappend lines "vt_${index}_$k t_${index}_$k 0 dc $voltage$ac"
            lappend local t_${index}_$k
            incr k
        }
        set sweep "dec $points $start $stop 1"
        switch -- [dict get $device kind] {
            mos {
                set model [dict get $device model]
                lappend lines "x_$index [join $local] $model [join [dict get $device tail]]" \
                    "hd_$index od_$index 0 vt_${index}_0 1" "hg_$index og_$index 0 vt_${index}_1 1"
                set vector onoise_n.x_$index.n$model
                set current_sum [join [lmap source $currents {string cat $vector _ $source}] " + "]
                set thermal_sum [join [lmap source $thermal {string cat $vector _ $source}] " + "]
                lappend control "noise v(od_$index) vt_${index}_0 $sweep" "setplot previous" \
                    "let thermal = $thermal_sum" "let flicker = $vector - ($current_sum) - ($thermal_sum)" \
                    "wrdata device_${index}_drain.txt onoise_spectrum thermal flicker" "destroy all" \
                    "noise v(og_$index) vt_${index}_0 $sweep" "setplot previous" \
                    "let currents = [join [lmap source $gate_sources {string cat $vector _ $source}] { + }]" \
                    "wrdata device_${index}_gate.txt currents" "destroy all"
            }
            resistor - r {
                if {[dict get $device kind] eq "r"} {
                    lappend lines "r_$index [join $local] [join [dict get $device tail]]"
                } else {
                    lappend lines "x_$index [join $local] [dict get $device model] [join [dict get $device tail]]"
                }
                lappend lines "hd_$index od_$index 0 vt_${index}_0 1"
                lappend control "noise v(od_$index) vt_${index}_0 $sweep" "setplot previous" \
                    "let flicker = 0*onoise_spectrum" \
                    "wrdata device_${index}_drain.txt onoise_spectrum onoise_spectrum flicker" "destroy all"
            }
        }
        incr index
    }
    lappend lines "" ".control" "set noaskquit" "set sqrnoise" {*}$control {echo "device_runs = 1"} ".endc" ".end"
    return "[join $lines \n]\n"
}

# Columns of a table at the budget's frequencies
proc habsize::budget::columns {path freqs count} {
    lassign [habsize::noise::read_table $path $count] table columns
    if {[llength $table] != [llength $freqs]} {
        habsize::fail "table $path has [llength $table] points, not [llength $freqs]"
    }
    foreach f $table expected $freqs {
        if {abs($f / $expected - 1) > 1e-6} {
            habsize::fail "table $path has a point at $f Hz where $expected Hz was due"
        }
    }
    return $columns
}

proc habsize::budget::column {path freqs} {
    lindex [columns $path $freqs 1] 0
}

proc habsize::budget::sweep {} {
    variable points
    variable start
    variable stop
    set count [expr {int(round($points * log10(double($stop) / $start)))}]
    set freqs {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * pow(10, double($k) / $points)}]
    }
    return $freqs
}

# The memo's split on a 1/f output spectrum: the line fitted from
# flicker_fit_bottom to flicker_fit_top, the break where the spectrum falls
# to half of the line, and the five band-limited sources. Returns the power
# after CDS, the exponent, the break and the line's density at the break.
proc habsize::budget::memo_flicker {freqs spectrum dt} {
    variable flicker_fit_bottom
    variable flicker_fit_top
    set first -1
    set xs {}
    set ys {}
    set index -1
    foreach f $freqs value $spectrum {
        incr index
        if {$f < $flicker_fit_bottom * (1 - 1e-9)} continue
        if {$f > $flicker_fit_top * (1 + 1e-9)} break
        if {$value <= 0} {
            habsize::fail "the 1/f spectrum is zero at $f Hz, inside the fit's decade"
        }
        if {$first < 0} {
            set first $index
        }
        lappend xs [expr {log10($f)}]
        lappend ys [expr {log10($value)}]
    }
    if {[llength $xs] < 3} {
        habsize::fail "the 1/f fit needs three points from $flicker_fit_bottom to $flicker_fit_top Hz, not [llength $xs]"
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    set slope [expr {$sxy / $sxx}]
    set alpha [expr {-$slope}]
    set line [lmap f $freqs {expr {pow(10, $my + $slope * (log10($f) - $mx))}}]
    set half [lmap value $line {expr {0.5 * $value}}]
    # the break is sought from the fit's bottom up
    set break [habsize::noise::crossing [lrange $freqs $first end] [lrange $spectrum $first end] \
        [lrange $half $first end]]
    set v_break [expr {sqrt(pow(10, $my + $slope * (log10($break) - $mx)))}]
    set power [habsize::noise::flicker_cds $v_break $break [habsize::noise::flicker_split $alpha] $dt]
    list $power $alpha $break $v_break
}

proc habsize::budget::add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# The budget of one output. values: header, netlist, dir and temp as the
# command benches have them.
proc habsize::budget::run {values cell output params dt} {
    variable injection
    variable group_order
    habsize::noise::positive "CDS interval" $dt
    set params [habsize::benches::check_params $params]
    set folder [dict get $values dir]
    set netlist [habsize::cut::parse [dict get $values netlist]]
    set flat [habsize::cut::flatten $netlist $cell]
    if {$output ni [dict get $flat ports]} {
        habsize::fail "cell $cell has no output $output"
    }
    set inputs [lsearch -all -inline -regexp [dict get $flat ports] {^in[0-9]+$}]
    if {![llength $inputs]} {
        habsize::fail "cell $cell has no input port in1, in2, ..."
    }
    set flat [habsize::cut::cut $flat $inputs 0]
    set devices [noisy $flat]
    lassign [pairs $devices] pairs pair_of

    # the channel of the output: the top part of the devices on it
    set channel ""
    foreach element [dict get $flat elements] {
        set name [dict get $element name]
        if {$output in [dict get $element nodes] && [string first _ $name] > 0} {
            set channel [lindex [split $name _] 0]
            break
        }
    }

    # the cell with one injection source a pair
    set text [habsize::cut::text $flat [dict get $values netlist]]
    set sources {}
    set index 0
    foreach pair $pairs {
        lappend sources "iinj_$index [join $pair] dc 0 ac 0"
        incr index
    }
    set text [string map [list "\n.ends $cell\n" "\n[join $sources \n]\n.ends $cell\n"] $text]
    set cell_path [file join $folder ${cell}_injection.spice]
    habsize::write_file $cell_path $text

    set nets {}
    foreach device $devices {
        foreach net [dict get $device nodes] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set run [file join $folder inject]
    foreach old [glob -nocomplain -directory $run *.txt] {
        file delete $old
    }
    set deck [file join $run inject.sp]
    habsize::write_file $deck [deck $flat $values $cell_path $params $output $pairs $nets]
    set held [expr {[llength $habsize::benches::bias_lines] + [llength $inputs]}]
    set printed [habsize::benches::run_checked $deck $run $held]
    set names [lmap k [lsearch -all $nets *] {string cat net_ $k}]
    set figures [habsize::spice::figures $printed [concat $names cx_f budget_runs]]
    set voltages [dict create]
    foreach net $nets name $names {
        dict set voltages $net [dict get $figures $name]
    }
    set cx [habsize::noise::positive "capacitance at $output" [dict get $figures cx_f]]

    # one-device runs, one for each bias point
    set unique {}
    set key_of [dict create]
    foreach device $devices {
        set terminals [lmap net [dict get $device nodes] {dict get $voltages $net}]
        set reference [lindex $terminals [expr {[dict get $device kind] eq "mos" ? 2 : 1}]]
        set key [list [dict get $device model] [dict get $device tail] \
            [lmap v $terminals {format %.6f [expr {$v - $reference}]}]]
        if {![dict exists $key_of $key]} {
            dict set key_of $key [llength $unique]
            lappend unique $device
        }
        dict set key_of name:[dict get $device name] [dict get $key_of $key]
    }
    set one [file join $folder devices]
    foreach old [glob -nocomplain -directory $one *.txt] {
        file delete $old
    }
    set device_deck [file join $one devices.sp]
    habsize::write_file $device_deck [device_deck $unique $voltages [dict get $values header] $params]
    habsize::spice::figures [habsize::spice::run $device_deck $one] device_runs

    # output spectra by group
    set freqs [sweep]
    set zero [lrepeat [llength $freqs] 0.0]
    set gain [column [file join $run gain.txt] $freqs]
    set groups [dict create]
    foreach group [concat $group_order dummies] {
        dict set groups $group [dict create thermal $zero flicker $zero currents $zero bandlimited 0.0 devices 0]
    }
    set cache [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set k [dict get $key_of name:$name]
        lassign [dict get $pair_of $name] drain_pair gate_pair
        set group [group $name $channel]
        dict set groups $group devices [expr {[dict get $groups $group devices] + 1}]
        if {$drain_pair ne ""} {
            if {![dict exists $cache drain$k]} {
                lassign [columns [file join $one device_${k}_drain.txt] $freqs 3] all white flicker
                dict set cache drain$k [list $white [lmap value $flicker {expr {max(0.0, $value)}}]]
            }
            lassign [dict get $cache drain$k] white flicker
            set z [column [file join $run pair_$drain_pair.txt] $freqs]
            set z2 [lmap value $z {expr {pow($value / $injection, 2)}}]
            set thermal [lmap value $z2 part $white {expr {$value * $part}}]
            set out_flicker [lmap value $z2 part $flicker {expr {$value * $part}}]
            dict set groups $group thermal [add [dict get $groups $group thermal] $thermal]
            dict set groups $group flicker [add [dict get $groups $group flicker] $out_flicker]
            set term [habsize::noise::one_pole [lindex $thermal 0] [habsize::noise::integrate $freqs $thermal]]
            if {[llength $term] == 2} {
                set term [habsize::noise::bandlimited {*}$term $dt]
            }
            dict set groups $group bandlimited [expr {[dict get $groups $group bandlimited] + $term}]
        }
        if {$gate_pair ne ""} {
            set gate [column [file join $one device_${k}_gate.txt] $freqs]
            set z [column [file join $run pair_$gate_pair.txt] $freqs]
            set out_gate [lmap value $z part $gate {expr {pow($value / $injection, 2) * $part}}]
            dict set groups $group currents [add [dict get $groups $group currents] $out_gate]
        }
    }

    # totals, both CDS forms, the corner and .noise beside them
    set total [dict create thermal $zero flicker $zero currents $zero bandlimited 0.0]
    set rows {}
    dict for {group parts} $groups {
        if {[dict get $parts devices] == 0} continue
        foreach part {thermal flicker currents} {
            dict set total $part [add [dict get $total $part] [dict get $parts $part]]
        }
        dict set total bandlimited [expr {[dict get $total bandlimited] + [dict get $parts bandlimited]}]
        set row [list $group [dict get $parts devices]]
        foreach part {thermal flicker currents} {
            lappend row [habsize::noise::integrate_cds $freqs [dict get $parts $part] $dt]
        }
        lappend row [dict get $parts bandlimited]
        lappend rows $row
    }
    set sum [add [add [dict get $total thermal] [dict get $total flicker]] [dict get $total currents]]
    lassign [memo_flicker $freqs [dict get $total flicker] $dt] memo_power alpha break v_break

    lassign [habsize::noise::read_table [file join $run noise.txt] 4] noise_freqs columns
    lassign $columns noise_total noise_input noise_flicker noise_currents
    if {[llength $noise_freqs] != [llength $freqs]} {
        habsize::fail ".noise table has [llength $noise_freqs] points, not [llength $freqs]"
    }
    set noise_flicker [lmap value $noise_flicker {expr {max(0.0, $value)}}]
    set noise_thermal [lmap value $noise_total a $noise_flicker b $noise_currents {expr {max(0.0, $value - $a - $b)}}]

    dict create freqs $freqs rows $rows groups $groups total $total sum $sum gain $gain cx $cx \
        clamp [habsize::noise::ktc [dict get $values temp] $cx] dt $dt \
        memo [dict create power $memo_power alpha $alpha break $break v_break $v_break] \
        corner [habsize::noise::crossing $freqs [dict get $total flicker] [dict get $total thermal]] \
        noise [dict create total $noise_total flicker $noise_flicker thermal $noise_thermal currents $noise_currents] \
        output $output cell $cell devices [llength $devices] pairs [llength $pairs] runs [llength $unique]
}

# Worst ratio of two spectra in power, as the larger over the smaller, and
# where it lies; points where both are zero are skipped
proc habsize::budget::worst {freqs a b} {
    set worst 1.0
    set at [lindex $freqs 0]
    foreach f $freqs x $a y $b {
        if {$x == 0 && $y == 0} continue
        if {$x <= 0 || $y <= 0} {
            return [list Inf $f]
        }
        set ratio [expr {max($x / $y, $y / $x)}]
        if {$ratio > $worst} {
            set worst $ratio
            set at $f
        }
    }
    list $worst $at
}

proc habsize::budget::uv {power} {
    format %.1f [expr {sqrt($power) * 1e6}]
}

# The report: the table by group, both CDS forms, the corner, and the
# comparison with .noise at each decade; figures for tests follow as
# name = number lines
proc habsize::budget::report {result} {
    set freqs [dict get $result freqs]
    set dt [dict get $result dt]
    set total [dict get $result total]
    set noise [dict get $result noise]
    set lines [list "Injection budget of [dict get $result cell] at [dict get $result output],\
        static phase, [dict get $result devices] devices on [dict get $result pairs] injection pairs,\
        [dict get $result runs] one-device runs; CDS interval [format %g [expr {$dt * 1e9}]] ns;\
        [format %g [lindex $freqs 0]] Hz to [format %g [lindex $freqs end]] Hz" ""]
    set form "%-16s %7s %11s %11s %11s %12s %8s"
    lappend lines [format $form group devices "thermal uV" "1/f uV" "currents uV" "one-pole uV" "power %"]
    set grand [habsize::noise::integrate_cds $freqs [dict get $result sum] $dt]
    foreach row [dict get $result rows] {
        lassign $row group count thermal flicker currents bandlimited
        lappend lines [format $form $group $count [uv $thermal] [uv $flicker] [uv $currents] [uv $bandlimited] \
            [format %.1f [expr {100 * ($thermal + $flicker + $currents) / $grand}]]]
    }
    set thermal [habsize::noise::integrate_cds $freqs [dict get $total thermal] $dt]
    set flicker [habsize::noise::integrate_cds $freqs [dict get $total flicker] $dt]
    set currents [habsize::noise::integrate_cds $freqs [dict get $total currents] $dt]
    set memo [dict get $result memo]
    set bandlimited [expr {[dict get $total bandlimited] + [dict get $memo power] + $currents}]
    set clamp [dict get $result clamp]
    lappend lines [format $form total "" [uv $thermal] [uv $flicker] [uv $currents] \
        [uv [dict get $total bandlimited]] 100.0] ""
    lappend lines "after CDS, exact weighting 4 sin^2(pi f dt):   [uv $grand] uV" \
        "after CDS, memo's band-limited form:           [uv $bandlimited] uV\
            (thermal one pole a device [uv [dict get $total bandlimited]] uV, 1/f by the memo's split\
            [uv [dict get $memo power]] uV with f^-[format %.2f [dict get $memo alpha]]\
            and a break at [format %.0f [expr {[dict get $memo break] / 1e3}]] kHz, currents exact)" \
        [format "%-46s %s uV" "clamp kT/C at [format %.4f [expr {[dict get $result cx] * 1e12}]] pF:" [uv $clamp]] \
        "output noise with the clamp:                   [uv [expr {$grand + $clamp}]] uV" \
        "input-referred 1/f corner:                     [format %.1f [expr {[dict get $result corner] / 1e3}]] kHz" ""

    set noise_total [habsize::noise::integrate_cds $freqs [dict get $noise total] $dt]
    lappend lines "Against ngspice .noise of the same case, in power, budget over .noise:" \
        [format "%12s %11s %11s %8s %8s %8s" "frequency" "budget nV" ".noise nV" total thermal 1/f]
    for {set k 0} {$k < [llength $freqs]} {incr k [set habsize::budget::points]} {
        set f [lindex $freqs $k]
        set b [lindex [dict get $result sum] $k]
        set n [lindex [dict get $noise total] $k]
        set ratios {}
        foreach x [list $b [lindex [dict get $total thermal] $k] [lindex [dict get $total flicker] $k]] \
                y [list $n [lindex [dict get $noise thermal] $k] [lindex [dict get $noise flicker] $k]] {
            if {$y > 0} {
                lappend ratios [format %.3f [expr {$x / $y}]]
            } else {
                lappend ratios -
            }
        }
        lappend lines [format "%12g %11.2f %11.2f %8s %8s %8s" $f [expr {sqrt($b) * 1e9}] [expr {sqrt($n) * 1e9}] {*}$ratios]
    }
    lassign [worst $freqs [dict get $result sum] [dict get $noise total]] match at
    lappend lines "after CDS: budget [uv $grand] uV, .noise [uv $noise_total] uV;\
        worst ratio in power [format %.3f $match] at [format %g $at] Hz" ""
    lappend lines "budget_uv = [uv $grand]" "bandlimited_uv = [uv $bandlimited]" \
        "thermal_uv = [uv $thermal]" "flicker_uv = [uv $flicker]" "currents_uv = [uv $currents]" \
        "memo_flicker_uv = [uv [dict get $memo power]]" "clamp_uv = [uv $clamp]" \
        "out_uv = [uv [expr {$grand + $clamp}]]" "corner_khz = [format %.1f [expr {[dict get $result corner] / 1e3}]]" \
        "noise_uv = [uv $noise_total]" "match_worst = [format %.4f $match]" "match_at_hz = [format %g $at]"
    join $lines \n
}
