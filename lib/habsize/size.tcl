# gm/ID sizing of readout_ota from the device tables

namespace eval habsize::size {
    # The spec's supply (nominal, min or max) of each case; process,
    # temperature and MIM corner are the loop bench's corners of that name
    variable cases {
        tt vdd  ss_hot vdd_min  ff_cold vdd_max  ss_cold vdd_min  ff_hot vdd_min
        ff_hot_high vdd_max  fs_hot_high vdd_max
    }
    variable design_case ss_hot
    # cases where -check runs the loop bench beside the estimates
    variable check_cases {tt ss_hot ff_cold ff_hot ff_hot_high fs_hot_high}
    # source-bulk voltages of the tables; cascodes and the pair sit between them
    variable body_biases {0 0.3 0.6 0.9}
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable pi 3.14159265358979

    # model and how each device is sized: by its gm/ID, as a mirror of
    # another device, or from a gate voltage
    variable roles {
        pair    pmos  tail    pmos  sink    nmos  casc_n  nmos
        mirror  pmos  casc_p  pmos  stage2  nmos  load2   pmos
        bias_n  nmos  bias_m  nmos  bias_mc nmos  bias_p  pmos
        bias_cn nmos  bias_cp pmos
    }
}

# Kit values the sizing needs: MIM capacitance per area and per edge length,
# rppd sheet resistance, all typical
proc habsize::size::kit_values {kit} {
    set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
    set values [dict create]
    foreach {file section name key} {
        cornerCAP.lib cap_typ cap_carea cmim_area
        cornerCAP.lib cap_wcs cap_carea cmim_area_wcs
        cornerCAP.lib cap_bcs cap_carea cmim_area_bcs
        cornerRES.lib res_typ rsh_rppd rppd_sheet
    } {
        set path [file join $models $file]
        if {![file readable $path]} {
            habsize::fail "kit $kit: $path not found"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -nocase "\\.lib\\s+$section\\s*\\n(.*?)\\.endl" $text -> body]
                || ![regexp -nocase "\\.param\\s+$name\\s*=\\s*(\\S+)" $body -> value]
                || ![regexp {^[0-9.eE+-]+(\*[0-9.eE+-]+)?$} $value]} {
            habsize::fail "kit $kit: no $name in section $section of $file"
        }
        # a corner's value may be written as a factor times the typical one
        set product 1.0
        foreach factor [split $value *] {
            set product [expr {$product * $factor}]
        }
        dict set values $key $product
    }
    # drain diffusion lengths of the MOS subcircuits, for junction areas
    set path [file join $models sg13g2_moslv_mod.lib]
    if {![file readable $path]} {
        habsize::fail "kit $kit: $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach name {z1 z2} {
        if {![regexp "\\m$name=(\[0-9.eE+-\]+)" $text -> value] || ![string is double -strict $value]} {
            habsize::fail "kit $kit: no $name in sg13g2_moslv_mod.lib"
        }
        dict set values $name [expr {$value * 1e6}]
    }

    set path [file join $models capacitors_mod.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\([^)]*CJSW=([0-9.eE+-]+)} $text -> edge]
            || ![string is double -strict $edge]} {
        habsize::fail "kit $kit: no CJSW on cmim_core in capacitors_mod.lib"
    }
    dict set values cmim_edge $edge
    return $values
}

# Side of a square MIM capacitor of value c, on the 10 nm grid, and its value
proc habsize::size::cmim_side {kit_values c} {
    set area [dict get $kit_values cmim_area]
    set edge [dict get $kit_values cmim_edge]
    # the kit's core takes its sides in um: area in F/um2, edge in F/um
    set a $area
    set e $edge
    set side [expr {(-4 * $e + sqrt(16 * $e * $e + 4 * $a * $c)) / (2 * $a)}]
    set side [expr {round($side * 100) / 100.0}]
    list $side [expr {$a * $side * $side + 4 * $e * $side}]
}

# Drain junction area of a device of ng fingers against the one finger of
# the tables, after the kit's subcircuit formulas
proc habsize::size::drain_factor {kit_values ng} {
    set z1 [dict get $kit_values z1]
    set z2 [dict get $kit_values z2]
    if {$ng % 2} {
        set area [expr {($z1 + ($ng - 1) / 2.0 * $z2) / $ng}]
    } else {
        set area [expr {$z2 / 2.0}]
    }
    expr {$area / $z1}
}

# Process, temperature and MIM section of a case
proc habsize::size::corner {case} {
    set values [dict get $habsize::bench::corners $case]
    list [string range [dict get $values mos] 4 end] [dict get $values temp] [dict get $values cap]
}

# Tables of the cases and body biases, read once
proc habsize::size::load_tables {folder} {
    variable cases
    variable models
    variable body_biases
    set tables [dict create]
    foreach case [dict keys $cases] {
        lassign [corner $case] process temp
        dict for {kind model} $models {
            foreach vsb $body_biases {
                set name ${model}_${process}_${temp}
                if {$vsb != 0} {
                    append name _vsb$vsb
                }
                dict set tables $case $kind $vsb [habsize::table::read [file join $folder $name.csv]]
            }
        }
    }
    return $tables
}

# Table lookup at a case and source-bulk voltage, linear between the two
# body biases around it; beyond them is an error
proc habsize::size::look {tables case kind l key value column {vsb 0}} {
    set biases [lsort -real [dict keys [dict get $tables $case $kind]]]
    if {$vsb < [lindex $biases 0] - 1e-6 || $vsb > [lindex $biases end] + 1e-6} {
        habsize::fail "VSB [format %.3f $vsb] V is beyond the tables' body biases ([lindex $biases 0] to [lindex $biases end] V)"
    }
    set vsb [expr {min(max($vsb, [lindex $biases 0]), [lindex $biases end])}]
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] {
        if {$vsb <= $high} break
    }
    set a [habsize::table::lookup [dict get $tables $case $kind $low] $l $key $value $column]
    if {$vsb == $low} {
        return $a
    }
    set b [habsize::table::lookup [dict get $tables $case $kind $high] $l $key $value $column]
    expr {$a + ($vsb - $low) / ($high - $low) * ($b - $a)}
}

proc habsize::size::supply {spec case} {
    variable cases
    dict get $spec [dict get $cases $case]
}

# Small-signal and bias values of one device group at a case, from its
# current density: gm, gds, gate, gate-drain and drain-junction
# capacitance, VGS, VDSAT
proc habsize::size::device_at {tables case kind l width current {drain 1.0} {vsb 0}} {
    set density [expr {$current / $width}]
    set get {apply {{tables case kind l density column vsb} {
        habsize::size::look $tables $case $kind $l id_a_per_um $density $column $vsb
    }}}
    set at [list $tables $case $kind $l $density]
    set gm [expr {[{*}$get {*}$at gm_id_per_v $vsb] * $current}]
    dict create gm $gm \
        gds [expr {$gm / [{*}$get {*}$at gm_gds $vsb]}] \
        cgg [expr {[{*}$get {*}$at cgg_f_per_um $vsb] * $width}] \
        cgd [expr {[{*}$get {*}$at cgd_f_per_um $vsb] * $width}] \
        cdb [expr {[{*}$get {*}$at cdb_f_per_um $vsb] * $width * $drain}] \
        vgs [{*}$get {*}$at vgs_v $vsb] \
        vdsat [{*}$get {*}$at vdsat_v $vsb] \
        vsb $vsb
}

# Bias-point voltages at a case, each cascode source and the pair's common
# source found by fixed-point rounds, since their VGS grows with their own
# source-bulk voltage
proc habsize::size::nodes {design tables spec case} {
    variable roles
    set devices [dict get $design devices]
    set vgs {apply {{tables case devices roles role vsb} {
        set group [dict get $devices $role]
        habsize::size::look $tables $case [dict get $roles $role] [dict get $group l] id_a_per_um \
            [expr {[dict get $group current] / [dict get $group width]}] vgs_v $vsb
    }}}
    set at [list $tables $case $devices $roles]
    set vdd [supply $spec $case]
    set vcn [{*}$vgs {*}$at bias_cn 0]
    set vcp [expr {$vdd - [{*}$vgs {*}$at bias_cp 0]}]
    set fold [expr {$vcn - [{*}$vgs {*}$at casc_n 0]}]
    set mirror [expr {$vcp + [{*}$vgs {*}$at casc_p 0]}]
    set source [expr {[dict get $spec vref] + [{*}$vgs {*}$at pair 0]}]
    set reference [expr {$vcn - [{*}$vgs {*}$at bias_mc 0]}]
    for {set round 0} {$round < 6} {incr round} {
        set fold [expr {$vcn - [{*}$vgs {*}$at casc_n [expr {max(0, $fold)}]]}]
        set mirror [expr {$vcp + [{*}$vgs {*}$at casc_p [expr {max(0, $vdd - $mirror)}]]}]
        set source [expr {[dict get $spec vref] + [{*}$vgs {*}$at pair [expr {max(0, $vdd - $source)}]]}]
        set reference [expr {$vcn - [{*}$vgs {*}$at bias_mc [expr {max(0, $reference)}]]}]
    }
    dict create vdd $vdd vcn $vcn vcp $vcp fold $fold m $mirror source $source nb2 $reference \
        v1 [{*}$vgs {*}$at stage2 0] d1 [expr {$vdd - [{*}$vgs {*}$at mirror 0]}] \
        vsb [dict create casc_n [expr {max(0, $fold)}] casc_p [expr {max(0, $vdd - $mirror)}] \
            pair [expr {max(0, $vdd - $source)}] bias_mc [expr {max(0, $reference)}]]
}

# Every group of the design at a case, at its own source-bulk voltage
proc habsize::size::groups_at {design tables case {spec {}}} {
    variable roles
    set body [dict create]
    if {[llength $spec]} {
        set body [dict get [nodes $design $tables $spec $case] vsb]
    }
    set groups [dict create]
    dict for {role entry} [dict get $design devices] {
        dict with entry {}
        set drain [expr {[dict exists $entry drain] ? [dict get $entry drain] : 1.0}]
        set vsb [expr {[dict exists $body $role] ? [dict get $body $role] : 0}]
        dict set groups $role [device_at $tables $case [dict get $roles $role] $l $width $current $drain $vsb]
    }
    return $groups
}

# Small-signal values of the loop at a case: every group from the tables,
# the channel's capacitors at the case's MIM corner
proc habsize::size::loop_values {design tables spec case phase} {
    set scale [dict get $design cap_scale $case]
    set values [dict create phase $phase groups [groups_at $design $tables $case $spec] \
        cm [expr {$scale * [dict get $design cm]}] rz [dict get $design rz] \
        ron [dict get $design ron $case]]
    foreach name {csrc cf cc ch} {
        dict set values $name [expr {$scale * [dict get $spec $name]}]
    }
    return $values
}

# Solves the complex system y x = i by Gaussian elimination with partial
# pivoting; y and i are arrays of real and imaginary parts, indexed from 0
proc habsize::size::solve {size yre yim ire iim} {
    upvar 1 $yre ar $yim ai $ire br $iim bi
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        set best -1.0
        for {set row $k} {$row < $size} {incr row} {
            set magnitude [expr {hypot($ar($row,$k), $ai($row,$k))}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $row
            }
        }
        if {$best == 0} {
            habsize::fail "the small-signal model is singular"
        }
        if {$pivot != $k} {
            for {set column $k} {$column < $size} {incr column} {
                lassign [list $ar($k,$column) $ai($k,$column)] re im
                set ar($k,$column) $ar($pivot,$column)
                set ai($k,$column) $ai($pivot,$column)
                set ar($pivot,$column) $re
                set ai($pivot,$column) $im
            }
            lassign [list $br($k) $bi($k)] re im
            set br($k) $br($pivot)
            set bi($k) $bi($pivot)
            set br($pivot) $re
            set bi($pivot) $im
        }
        set dre $ar($k,$k)
        set dim $ai($k,$k)
        set d [expr {$dre * $dre + $dim * $dim}]
        for {set row [expr {$k + 1}]} {$row < $size} {incr row} {
            set nre $ar($row,$k)
            set nim $ai($row,$k)
            if {$nre == 0 && $nim == 0} continue
            set fre [expr {($nre * $dre + $nim * $dim) / $d}]
            set fim [expr {($nim * $dre - $nre * $dim) / $d}]
            for {set column $k} {$column < $size} {incr column} {
                set xre $ar($k,$column)
                set xim $ai($k,$column)
                set ar($row,$column) [expr {$ar($row,$column) - ($fre * $xre - $fim * $xim)}]
                set ai($row,$column) [expr {$ai($row,$column) - ($fre * $xim + $fim * $xre)}]
            }
            set br($row) [expr {$br($row) - ($fre * $br($k) - $fim * $bi($k))}]
            set bi($row) [expr {$bi($row) - ($fre * $bi($k) + $fim * $br($k))}]
        }
    }
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set re $br($k)
        set im $bi($k)
        for {set column [expr {$k + 1}]} {$column < $size} {incr column} {
            set re [expr {$re - ($ar($k,$column) * $xr($column) - $ai($k,$column) * $xi($column))}]
            set im [expr {$im - ($ar($k,$column) * $xi($column) + $ai($k,$column) * $xr($column))}]
        }
        set dre $ar($k,$k)
        set dim $ai($k,$k)
        set d [expr {$dre * $dre + $dim * $dim}]
        set xr($k) [expr {($re * $dre + $im * $dim) / $d}]
        set xi($k) [expr {($im * $dre - $re * $dim) / $d}]
    }
    set result {}
    for {set k 0} {$k < $size} {incr k} {
        lappend result $xr($k) $xi($k)
    }
    return $result
}

# Loop gain of the transistor-level small-signal model at omega, as
# magnitude and phase in degrees. The loop is broken at the gate of the
# inverting input, which is driven with one volt; the summing node carries
# that gate's input admittance, taken from a first solution. Every group is a
# gm, a gds, its gate-source and gate-drain capacitance and its drain
# junction. The tail and load gates hang on pbias with its diode. The body
# effect is left out.
proc habsize::size::loop_at {values omega} {
    set input [list 0.0 [expr {$omega * [dict get $values groups pair cgg] / 2}]]
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [loop_solution $values $omega $input] loop input
    }
    lassign $loop re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180 / $habsize::size::pi}]
}

# One solution of the broken loop with the given input admittance at the
# summing node: the loop gain and the driven gate's own admittance
proc habsize::size::loop_solution {values omega input} {
    set nodes {tail f1 f2 d1 m1 m2 v1 out sum pbias}
    set size [llength $nodes]
    set index 0
    foreach node $nodes {
        set at($node) $index
        incr index
    }
    for {set row 0} {$row < $size} {incr row} {
        set ire($row) 0.0
        set iim($row) 0.0
        for {set column 0} {$column < $size} {incr column} {
            set yre($row,$column) 0.0
            set yim($row,$column) 0.0
        }
    }
    # admittance between two nodes; ground and the fixed gates are empty
    # names, and the driven gate 'in' moves its share to the right side
    set branch {apply {{a b re im} {
        upvar 1 yre yre yim yim ire ire iim iim at at
        foreach {x y} [list $a $b $b $a] {
            if {$x eq "" || $x eq "in"} continue
            set yre($at($x),$at($x)) [expr {$yre($at($x),$at($x)) + $re}]
            set yim($at($x),$at($x)) [expr {$yim($at($x),$at($x)) + $im}]
            if {$y eq "in"} {
                set ire($at($x)) [expr {$ire($at($x)) + $re}]
                set iim($at($x)) [expr {$iim($at($x)) + $im}]
            } elseif {$y ne ""} {
                set yre($at($x),$at($y)) [expr {$yre($at($x),$at($y)) - $re}]
                set yim($at($x),$at($y)) [expr {$yim($at($x),$at($y)) - $im}]
            }
        }
    }}}
    # gm (vg - vs) leaves the drain and enters the source
    set transconductance {apply {{d g s gm} {
        upvar 1 yre yre ire ire at at
        foreach {node sign} [list $d 1 $s -1] {
            if {$node eq ""} continue
            foreach {control polarity} [list $g 1 $s -1] {
                if {$control eq ""} continue
                if {$control eq "in"} {
                    set ire($at($node)) [expr {$ire($at($node)) - $sign * $polarity * $gm}]
                } else {
                    set yre($at($node),$at($control)) \
                        [expr {$yre($at($node),$at($control)) + $sign * $polarity * $gm}]
                }
            }
        }
    }}}

    set groups [dict get $values groups]
    # drain, gate, source of each device; empty for a supply or a fixed bias
    set devices {
        pair   {f1 in tail}   pair   {f2 "" tail}
        tail   {tail pbias ""}
        sink   {f1 "" ""}     sink   {f2 "" ""}
        casc_n {d1 "" f1}     casc_n {v1 "" f2}
        mirror {m1 d1 ""}     mirror {m2 d1 ""}
        casc_p {d1 "" m1}     casc_p {v1 "" m2}
        stage2 {out v1 ""}    load2  {out pbias ""}
        bias_p {pbias pbias ""}
    }
    foreach {role terminals} $devices {
        lassign $terminals d g s
        set group [dict get $groups $role]
        set cgd [dict get $group cgd]
        {*}$transconductance $d $g $s [dict get $group gm]
        {*}$branch $d $s [dict get $group gds] 0.0
        {*}$branch $d "" 0.0 [expr {$omega * [dict get $group cdb]}]
        {*}$branch $g $s 0.0 [expr {$omega * ([dict get $group cgg] - $cgd)}]
        {*}$branch $g $d 0.0 [expr {$omega * $cgd}]
    }

    # Miller branch, Rz in series with Cm
    set zre [dict get $values rz]
    set zim [expr {-1.0 / ($omega * [dict get $values cm])}]
    set zz [expr {$zre * $zre + $zim * $zim}]
    {*}$branch v1 out [expr {$zre / $zz}] [expr {-$zim / $zz}]

    # channel network
    set cf [dict get $values cf]
    set cc [dict get $values cc]
    set ch [dict get $values ch]
    {*}$branch sum "" 0.0 [expr {$omega * [dict get $values csrc]}]
    {*}$branch sum "" {*}$input
    {*}$branch out sum 0.0 [expr {$omega * $cf}]
    if {[dict get $values phase] eq "amplify"} {
        {*}$branch out "" 0.0 [expr {$omega * $cc * $ch / ($cc + $ch)}]
    } else {
        {*}$branch out sum [expr {1.0 / [dict get $values ron]}] 0.0
        {*}$branch out "" 0.0 [expr {$omega * $cc}]
    }

    set solution [solve $size yre yim ire iim]
    foreach node $nodes {
        set vre($node) [lindex $solution [expr {2 * $at($node)}]]
        set vim($node) [lindex $solution [expr {2 * $at($node) + 1}]]
    }

    # the driven gate's current: its gate-source and gate-drain parts
    set pair [dict get $groups pair]
    set cgd [dict get $pair cgd]
    set cgs [expr {[dict get $pair cgg] - $cgd}]
    set gre [expr {-$omega * ($cgs * $vim(tail) + $cgd * $vim(f1))}]
    set gim [expr {$omega * ($cgs * (1 - $vre(tail)) + $cgd * (1 - $vre(f1)))}]
    list [list [expr {-$vre(sum)}] [expr {-$vim(sum)}]] [list $gre $gim]
}

# The loop of a design at a case and phase, as a command prefix for margin
proc habsize::size::loop {design tables spec case phase} {
    list habsize::size::loop_at [loop_values $design $tables $spec $case $phase]
}

# DC gain of the OTA: the reset loop at 1 mHz, where the switch makes the
# feedback factor one
proc habsize::size::dc_gain {values} {
    dict set values phase reset
    lindex [loop_at $values [expr {2 * $habsize::size::pi * 1e-3}]] 0
}

# Loop gain from a list of factors at omega: a constant, and poles and
# zeros in rad/s (negative for the right half plane). The tests hold margin
# to hand values with it.
proc habsize::size::response {factors omega} {
    set magnitude 1.0
    set phase 0.0
    foreach {kind value} $factors {
        switch -- $kind {
            gain {
                set magnitude [expr {$magnitude * $value}]
            }
            pole {
                set magnitude [expr {$magnitude / hypot(1, $omega / $value)}]
                set phase [expr {$phase - atan($omega / $value)}]
            }
            zero {
                set magnitude [expr {$magnitude * hypot(1, $omega / $value)}]
                set phase [expr {$phase + atan($omega / $value)}]
            }
        }
    }
    list $magnitude [expr {$phase * 180 / $habsize::size::pi}]
}

# Crossover in Hz and phase margin in degrees, by bisection on log omega; loop
# is a command prefix that gives magnitude and phase at omega
proc habsize::size::margin {loop} {
    variable pi
    set low [expr {log(2 * $pi * 1e3)}]
    set high [expr {log(2 * $pi * 1e10)}]
    if {[lindex [{*}$loop [expr {exp($low)}]] 0] <= 1
            || [lindex [{*}$loop [expr {exp($high)}]] 0] >= 1} {
        habsize::fail "the estimated loop gain does not cross unity between 1 kHz and 10 GHz"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [{*}$loop [expr {exp($middle)}]] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {exp(($low + $high) / 2)}]

    # phase followed up from 1 kHz, so that a lag past 180 deg is not
    # folded back
    set start [expr {log(2 * $pi * 1e3)}]
    set previous [lindex [{*}$loop [expr {exp($start)}]] 1]
    set phase $previous
    set steps 30
    for {set step 1} {$step <= $steps} {incr step} {
        set point [expr {exp($start + (log($omega) - $start) * $step / $steps)}]
        set angle [lindex [{*}$loop $point] 1]
        set change [expr {$angle - $previous}]
        set change [expr {$change - 360 * round($change / 360)}]
        set phase [expr {$phase + $change}]
        set previous $angle
    }
    list [expr {$omega / (2 * $pi)}] [expr {180 + $phase}]
}

# On-resistance of the reset switch with its gate at the supply and both
# ends at vref: the square-law value from the table's saturation current
proc habsize::size::switch_resistance {spec tables case} {
    set switch [dict get $spec switches reset]
    set vref [dict get $spec vref]
    set vgs [expr {[supply $spec $case] - $vref}]
    set l [dict get $switch l]
    set density [look $tables $case nmos $l vgs_v $vgs id_a_per_um $vref]
    set overdrive [expr {$vgs - [look $tables $case nmos $l vgs_v $vgs vth_v $vref]}]
    expr {$overdrive / (2 * $density * [dict get $switch w])}
}

# Width of a device group carrying current with the given VGS
proc habsize::size::width_at_vgs {tables kind l vgs current} {
    variable design_case
    expr {$current / [look $tables $design_case $kind $l vgs_v $vgs id_a_per_um]}
}

proc habsize::size::vgs_of {tables kind l width current {vsb 0}} {
    variable design_case
    look $tables $design_case $kind $l id_a_per_um [expr {$current / $width}] vgs_v $vsb
}

# Widths and currents of every group for the stage-1 gm and stage-2 current
proc habsize::size::groups {spec tables gm1 current2} {
    set devices [dict get $spec devices]
    set entry {apply {{devices role key} {dict get $devices $role $key}}}
    set result [dict create]
    set add {apply {{result role l width current} {
        upvar 1 $result groups
        dict set groups $role [dict create l $l width $width current $current]
    }}}

    set side [expr {$gm1 / [{*}$entry $devices pair gm_id]}]
    set tail [expr {2 * $side}]
    set sink [expr {[dict get $spec sink_ratio] * $tail}]
    set cascode [expr {$sink - $side}]
    set branch [dict get $spec branch]
    set ibias [dict get $spec ibias]

    # Source-bulk voltages at the design case: the sink and the mirror keep
    # their VDSAT and a margin, the pair's source sits a VSG above vref.
    variable design_case
    set vdd [supply $spec $design_case]
    set density {apply {{tables kind devices role vsb} {
        set entry [dict get $devices $role]
        habsize::size::look $tables $habsize::size::design_case $kind [dict get $entry l] \
            gm_id_per_v [dict get $entry gm_id] id_a_per_um $vsb
    }}}
    set column {apply {{tables kind devices role vsb column} {
        set entry [dict get $devices $role]
        habsize::size::look $tables $habsize::size::design_case $kind [dict get $entry l] \
            gm_id_per_v [dict get $entry gm_id] $column $vsb
    }}}
    set fold [expr {[{*}$column $tables nmos $devices sink 0 vdsat_v] + [dict get $spec sink_margin]}]
    set drop [expr {[{*}$column $tables pmos $devices mirror 0 vdsat_v] + [dict get $spec mirror_margin]}]
    set source [expr {[dict get $spec vref] + [{*}$column $tables pmos $devices pair 0 vgs_v]}]
    for {set round 0} {$round < 6} {incr round} {
        set source [expr {[dict get $spec vref] + [{*}$column $tables pmos $devices pair [expr {$vdd - $source}] vgs_v]}]
    }
    set body [dict create pair [expr {$vdd - $source}] casc_n $fold casc_p $drop]

    foreach {role current} [list pair $side sink $sink casc_n $cascode mirror $cascode \
            casc_p $cascode stage2 $current2 bias_p $branch] {
        set l [{*}$entry $devices $role l]
        set kind [dict get $habsize::size::roles $role]
        set vsb [expr {[dict exists $body $role] ? [dict get $body $role] : 0}]
        {*}$add result $role $l [expr {$current / [{*}$density $tables $kind $devices $role $vsb]}] $current
    }

    # mirrors share the gate and length of their reference
    set pbias [dict get $result bias_p]
    set width_p [dict get $pbias width]
    set l_p [dict get $pbias l]
    {*}$add result tail $l_p [expr {$width_p * $tail / $branch}] $tail
    set sinks [dict get $result sink]
    set l_n [dict get $sinks l]
    set width_n [expr {[dict get $sinks width] * $ibias / $sink}]
    {*}$add result bias_n $l_n $width_n $ibias
    {*}$add result bias_m $l_n [expr {$width_n * $branch / $ibias}] $branch

    set vsg_p [vgs_of $tables pmos $l_p $width_p $branch]
    set l_load [{*}$entry $devices load2 l]
    {*}$add result load2 $l_load [width_at_vgs $tables pmos $l_load $vsg_p $current2] $current2

    # cascode bias diodes: the sink and the mirror keep their VDSAT plus a
    # margin, with each cascode's VGS at its source-bulk voltage
    set casc_n [dict get $result casc_n]
    set vcn [expr {$fold + [vgs_of $tables nmos [dict get $casc_n l] [dict get $casc_n width] $cascode $fold]}]
    set l_cn [{*}$entry $devices bias_cn l]
    {*}$add result bias_cn $l_cn [width_at_vgs $tables nmos $l_cn $vcn $branch] $branch

    set casc_p [dict get $result casc_p]
    set vsg_cp [expr {$drop + [vgs_of $tables pmos [dict get $casc_p l] [dict get $casc_p width] $cascode $drop]}]
    set l_cp [{*}$entry $devices bias_cp l]
    {*}$add result bias_cp $l_cp [width_at_vgs $tables pmos $l_cp $vsg_cp $branch] $branch

    # the bias branch's cascode sits on MNB2, whose drain is near the sinks' fold voltage
    set reference [expr {$vcn - [{*}$column $tables nmos $devices bias_mc 0 vgs_v]}]
    for {set round 0} {$round < 6} {incr round} {
        set reference [expr {$vcn - [{*}$column $tables nmos $devices bias_mc $reference vgs_v]}]
    }
    set l_mc [{*}$entry $devices bias_mc l]
    {*}$add result bias_mc $l_mc [expr {$branch / [{*}$density $tables nmos $devices bias_mc $reference]}] $branch
    return $result
}

# Units and fingers from the spec, widths snapped so that every finger lies
# on the 10 nm grid
proc habsize::size::snap {role width entry} {
    set ng [dict get $entry ng]
    if {[dict exists $entry units]} {
        set units [dict get $entry units]
        set finger [expr {round($width / $units / $ng * 100) / 100.0}]
    } else {
        set finger [expr {round([dict get $entry w] / $ng * 100) / 100.0}]
        set units [expr {max(1, round($width / ($finger * $ng)))}]
    }
    if {$finger < 0.15 || $finger > 10.0} {
        habsize::fail "$role: finger width $finger um lies outside the PCell's 0.15 um to 10 um; change its ng or units in the spec"
    }
    list [expr {round($finger * $ng * 100) / 100.0}] $ng $units
}

# The whole sizing: returns the sizes dict, the design's groups and the estimates
proc habsize::size::ota {spec tables kit_values source} {
    variable pi
    variable design_case
    variable roles

    lassign [cmim_side $kit_values [expr {[dict get $spec cm_ratio] * [dict get $spec cc]}]] cm_side cm
    set crossover [dict get $spec crossover]
    set ron [dict create]
    set scale [dict create]
    foreach case [dict keys $habsize::size::cases] {
        dict set ron $case [switch_resistance $spec $tables $case]
        set area [string map {cap_typ cmim_area cap_wcs cmim_area_wcs cap_bcs cmim_area_bcs} [lindex [corner $case] 2]]
        dict set scale $case [expr {[dict get $kit_values $area] / [dict get $kit_values cmim_area]}]
    }
    set drains [dict create]
    dict for {role entry} [dict get $spec devices] {
        dict set drains $role [drain_factor $kit_values [dict get $entry ng]]
    }
    set fixed [dict create cm $cm ron $ron cap_scale $scale drains $drains]

    # The reset margins come first. gm1 is the largest, up to the one that
    # gives the amplify crossover, for which some stage-2 current within the
    # supply target meets them, and the stage-2 current is the one of the
    # best margin. The margin is not monotonic in the stage-2 current, since
    # its gate loads v1, so that current is scanned; gm1 is bisected.
    set gm1 [expr {2 * $pi * $crossover * $cm / 0.18}]
    for {set round 0} {$round < 4} {incr round} {
        set trial [design_for $spec $tables $gm1 [current2_limit $spec $tables $gm1] $fixed]
        set reached [lindex [margin [loop $trial $tables $spec $design_case amplify]] 0]
        set gm1 [expr {$gm1 * $crossover / $reached}]
    }
    lassign [best_current2 $spec $tables $fixed $gm1] current2 excess
    if {$excess < 0} {
        set high [expr {log($gm1)}]
        set low [expr {log(0.3 * $gm1)}]
        for {set step 0} {$step < 8} {incr step} {
            set middle [expr {($low + $high) / 2}]
            lassign [best_current2 $spec $tables $fixed [expr {exp($middle)}]] trial excess
            if {$excess >= 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set gm1 [expr {exp($low)}]
        lassign [best_current2 $spec $tables $fixed $gm1] current2 excess
    }

    # snapped sizes; the stage-2 current follows the whole load units
    set design [design_for $spec $tables $gm1 $current2 $fixed]
    set devices [dict get $spec devices]
    set load [dict get $design devices load2]
    lassign [snap load2 [dict get $load width] [dict get $devices load2]] w ng units
    set current2 [expr {$current2 * $w * $units / [dict get $load width]}]
    set design [design_for $spec $tables $gm1 $current2 $fixed]

    set sizes [dict create format "habsize-sizes 1" kit [dict get $spec kit] \
        cell [dict get $spec cell] origin "written by habsize size from $source; edit the spec, not this file"]
    set snapped [dict create]
    dict for {role group} [dict get $design devices] {
        set model sg13_lv_[dict get $roles $role]
        lassign [snap $role [dict get $group width] [dict get $devices $role]] w ng units
        dict set sizes devices $role [dict create model $model w $w l [dict get $group l] ng $ng units $units]
        dict set snapped $role [dict merge $group [dict create width [expr {$w * $units}]]]
        if {$role eq "pair"} {
            set finger [expr {$w / $ng}]
            dict set sizes devices pair_dummy [dict create model $model w $finger l [dict get $group l] ng 1 units 1]
        }
    }
    set order [concat pair pair_dummy [lrange [dict keys $roles] 1 end]]
    set ordered [dict create]
    foreach role $order {
        dict set ordered $role [dict get $sizes devices $role]
    }
    dict set sizes devices $ordered

    set rz_width [dict get $spec rz_width]
    set rz_length [expr {max(0.5, round([dict get $design rz] * $rz_width / [dict get $kit_values rppd_sheet] * 100) / 100.0)}]
    dict set sizes passives cm [dict create model cap_cmim w $cm_side l $cm_side]
    dict set sizes passives rz [dict create model rppd w $rz_width l $rz_length]

    # estimates on the snapped widths
    dict set design devices $snapped
    dict set design rz [expr {$rz_length / $rz_width * [dict get $kit_values rppd_sheet]}]
    list $sizes $design [estimates $spec $tables $design]
}

# Stage-2 current that the supply target leaves beside the bias and stage 1
proc habsize::size::current2_limit {spec tables gm1} {
    set side [expr {$gm1 / [dict get $spec devices pair gm_id]}]
    set sink [expr {[dict get $spec sink_ratio] * 2 * $side}]
    set first [expr {2 * $side + 2 * ($sink - $side)}]
    set left [expr {[dict get $spec supply] - [dict get $spec ibias] - 3 * [dict get $spec branch] - $first}]
    expr {$left / [load_scale $spec $tables ff_cold]}
}

# Stage-2 current at a case, with the output at vref, against the design
# case. Every other branch mirrors a reference of its own length, but the
# stage-2 load has a length of its own on the pbias diode, so its current
# moves with the corner, and with its VSD through its gds.
proc habsize::size::load_scale {spec tables case} {
    variable design_case
    set reference [dict get $spec devices bias_p]
    set l [dict get $reference l]
    set density [look $tables $design_case pmos $l gm_id_per_v [dict get $reference gm_id] id_a_per_um]
    set load_l [dict get $spec devices load2 l]
    set currents {}
    foreach at [list $design_case $case] {
        set vsg [look $tables $at pmos $l id_a_per_um $density vgs_v]
        set current [look $tables $at pmos $load_l vgs_v $vsg id_a_per_um]
        set lambda [expr {[look $tables $at pmos $load_l vgs_v $vsg gm_id_per_v] \
            / [look $tables $at pmos $load_l vgs_v $vsg gm_gds]}]
        set vds [look $tables $at pmos $load_l vgs_v $vsg vds_v]
        set vsd [expr {[supply $spec $at] - [dict get $spec vref]}]
        lappend currents [expr {$current * (1 + $lambda * ($vsd - $vds))}]
    }
    expr {[lindex $currents 1] / [lindex $currents 0]}
}

# Stage-2 current of the best reset margin for a gm1, on a log grid from
# 20 uA to what the supply target leaves; the current and its excess margin
proc habsize::size::best_current2 {spec tables fixed gm1} {
    set limit [current2_limit $spec $tables $gm1]
    set best {}
    set points 10
    for {set step 0} {$step < $points} {incr step} {
        set current [expr {20e-6 * pow($limit / 20e-6, $step / ($points - 1.0))}]
        set excess [margin_excess $spec $tables [design_for $spec $tables $gm1 $current $fixed]]
        if {![llength $best] || $excess > [lindex $best 1]} {
            set best [list $current $excess]
        }
    }
    return $best
}

# Least reset margin over the sign-off corners less its target and the
# guard: pm_reset at ss_hot, pm_others at tt and ff_cold
proc habsize::size::margin_excess {spec tables design} {
    set least inf
    foreach {case target} [list ss_hot [dict get $spec pm_reset] tt [dict get $spec pm_others] \
            ff_cold [dict get $spec pm_others]] {
        set pm [lindex [margin [loop $design $tables $spec $case reset]] 1]
        set least [expr {min($least, $pm - $target - [dict get $spec pm_guard])}]
    }
    return $least
}

# Groups, compensation and switch resistance for one trial
proc habsize::size::design_for {spec tables gm1 current2 fixed} {
    set devices [dict create]
    dict for {role group} [groups $spec $tables $gm1 $current2] {
        dict set group drain [dict get $fixed drains $role]
        dict set devices $role $group
    }
    set groups [groups_at [dict create devices $devices] $tables $habsize::size::design_case $spec]
    set c1 [expr {[dict get $groups stage2 cgg] + [dict get $groups casc_n cdb] + [dict get $groups casc_p cdb]}]
    set co [expr {[dict get $groups stage2 cdb] + [dict get $groups load2 cdb]}]

    # the zero sits on the second pole of the reset phase, whose load below
    # the switch's own pole is Cc with the source and Cf in parallel
    set cm [dict get $fixed cm]
    set load [expr {[dict get $spec cc] + [dict get $spec csrc] + [dict get $groups pair cgg]}]
    set rz [expr {(1 + ($load + $co + $c1) / $cm) / [dict get $groups stage2 gm]}]
    dict create devices $devices cm $cm rz $rz ron [dict get $fixed ron] cap_scale [dict get $fixed cap_scale]
}

# Headroom of each group at a case with the output at a level: the least
# VDS - VDSAT over the group's devices, from the VGS of each in the tables
proc habsize::size::headroom {spec tables design case out} {
    set groups [groups_at $design $tables $case $spec]
    set nodes [nodes $design $tables $spec $case]
    foreach role {pair tail sink casc_n mirror casc_p stage2 load2} {
        set vdsat($role) [dict get $groups $role vdsat]
    }
    dict with nodes {}
    set m [dict get $nodes m]
    set room [dict create \
        sink [expr {$fold - $vdsat(sink)}] \
        casc_n [expr {min($v1, $d1) - $fold - $vdsat(casc_n)}] \
        mirror [expr {$vdd - $m - $vdsat(mirror)}] \
        casc_p [expr {$m - max($v1, $d1) - $vdsat(casc_p)}] \
        pair [expr {$source - $fold - $vdsat(pair)}] \
        tail [expr {$vdd - $source - $vdsat(tail)}] \
        stage2 [expr {$out - $vdsat(stage2)}] \
        load2 [expr {$vdd - $out - $vdsat(load2)}]]
    return $room
}

proc habsize::size::estimates {spec tables design} {
    variable cases
    set result [dict create]
    foreach case [dict keys $cases] {
        foreach phase {amplify reset} {
            lassign [margin [loop $design $tables $spec $case $phase]] crossover pm
            dict set result $case ${phase}_pm $pm
            dict set result $case ${phase}_crossover $crossover
        }
        set values [loop_values $design $tables $spec $case reset]
        dict set result $case gain_db [expr {20 * log10([dc_gain $values])}]
        set least {}
        foreach out {0.3 0.8} {
            dict for {role room} [headroom $spec $tables $design $case $out] {
                if {![dict exists $least $role] || $room < [dict get $least $role]} {
                    dict set least $role $room
                }
            }
        }
        dict set result $case headroom $least
        set load [device_at $tables $case pmos [dict get $design devices load2 l] \
            [dict get $design devices load2 width] [dict get $design devices load2 current]]
        dict set result $case load2_vdsat [dict get $load vdsat]
    }
    set currents [dict get $design devices]
    set supply [expr {[dict get $spec ibias] + 3 * [dict get $spec branch] \
        + 2 * [dict get $currents pair current] + 2 * [dict get $currents casc_n current] \
        + [load_scale $spec $tables ff_cold] * [dict get $currents stage2 current]}]
    dict set result supply $supply
    dict set result sink_ratio [expr {[dict get $currents sink current] / (2 * [dict get $currents pair current])}]
    return $result
}

# Drawn value of a channel capacitor: Ch leaves room for the nominal output
# load and the fitted switch capacitance
proc habsize::size::drawn_value {spec name} {
    set value [dict get $spec $name]
    if {$name eq "ch"} {
        set value [expr {$value - [dict get $spec load] - [dict get $spec shunt]}]
    }
    return $value
}

# Sizes of the channel around the OTA: switches with their half-size
# dummies, phase inverters, and the capacitors at their nominal values; the
# nominal output load and the switch capacitance on X and the output are
# counted in Ch
proc habsize::size::channel {spec kit_values source} {
    set sizes [dict create format "habsize-sizes 1" kit [dict get $spec kit] \
        cell readout_channel origin "written by habsize size from $source; edit the spec, not this file" \
        pbias_units [dict get $spec pbias_units]]
    set switches [dict get $spec switches]
    foreach name {reset clamp sample} {
        set w [dict get $switches $name w]
        set l [dict get $switches $name l]
        dict set sizes devices $name [dict create model sg13_lv_nmos w $w l $l ng 1 units 1]
        if {$name ne "sample"} {
            set half [format %.10g [expr {round($w * 50) / 100.0}]]
            dict set sizes devices ${name}_dummy [dict create model sg13_lv_nmos w $half l $l ng 1 units 1]
        }
    }
    foreach {name model} {n sg13_lv_nmos p sg13_lv_pmos} {
        set inverter [dict get $spec inverters $name]
        dict set sizes devices inv_$name [dict create model $model w [dict get $inverter w] \
            l [dict get $inverter l] ng 1 units 1]
    }
    foreach name {cf cc ch} {
        set value [drawn_value $spec $name]
        lassign [cmim_side $kit_values $value] side
        dict set sizes passives $name [dict create model cap_cmim w $side l $side]
    }
    return $sizes
}

# Bench parameters of the channel around the OTA: sides of the kit's MIM
# capacitors, switch sizes, the output load, the nominal values from which
# the benches take their ideal gain, and the bias diodes that the benches
# copy to check the bias lines at their operating point
proc habsize::size::bench_text {spec kit_values source sizes} {
    set lines [list "* readout bench parameters" \
        "* written by habsize size from $source; edit the spec, not this file"]
    lappend lines ".param vref=[dict get $spec vref] vdc=[dict get $spec vdc] ibias=[format %.6g [dict get $spec ibias]]"
    set sides {}
    foreach name {csrc cf cc ch} {
        set value [drawn_value $spec $name]
        lassign [cmim_side $kit_values $value] side
        lappend sides "${name}_side=${side}u"
    }
    lappend lines ".param [join $sides]"
    set switches {}
    foreach name {reset clamp sample} {
        lappend switches "${name}_w=[dict get $spec switches $name w]u" "${name}_l=[dict get $spec switches $name l]u"
    }
    lappend lines ".param [join $switches]"
    set nominal {}
    foreach name {csrc cf cc ch} {
        lappend nominal "${name}_nominal=[format %.6g [dict get $spec $name]]"
    }
    lappend lines ".param [join $nominal]" \
        ".param load=[format %.6g [dict get $spec load]] load_max=[format %.6g [dict get $spec load_max]]"

    # pbias, vcp and vcn each come from a diode at the branch current
    set diodes {}
    foreach role {bias_p bias_cp bias_cn} {
        set device [dict get $sizes devices $role]
        lappend diodes "${role}_w=[dict get $device w]u" "${role}_l=[dict get $device l]u" "${role}_ng=[dict get $device ng]"
    }
    lappend lines ".param branch=[format %.6g [dict get $spec branch]] bias_window=[format %.6g [dict get $spec bias_window]]" \
        ".param [join $diodes]"
    return "[join $lines \n]\n"
}
