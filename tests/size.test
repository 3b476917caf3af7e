# habsize size: tables, the spec, the loop estimate and the sizing
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test size]
file mkdir $work
set spec_file [file join $root specs readout.tcl]

proc table_case {name} {
    global cases
    habsize::table::read [file join $cases $name]
}

# The design's spec with one line replaced, or with text added
proc spec_variant {name pattern line} {
    global work spec_file
    set text [read_text $spec_file]
    if {$pattern eq ""} {
        append text $line\n
    } elseif {[regsub -line $pattern $text $line text] != 1} {
        error "spec has no single line like '$pattern'"
    }
    set path [file join $work $name.tcl]
    write_text $path $text
    return $path
}

# Tables

test table-at-length {a lookup at a tabulated length is linear between its rows} -body {
    format %.4g [habsize::table::lookup [table_case table_small.csv] 0.5 gm_id_per_v 16 id_a_per_um]
} -result 5.5e-07

test table-between-lengths {between two lengths the lookup lies between their values, linear in L} -body {
    set table [table_case table_small.csv]
    list [format %.4g [habsize::table::lookup $table 1 gm_id_per_v 16 id_a_per_um]] \
        [format %.5g [habsize::table::lookup $table 0.75 gm_id_per_v 16 id_a_per_um]]
} -result {3.875e-07 4.6875e-07}

test table-beyond-gm-id {a gm/ID above the table's peak is an error, not an extrapolation} -body {
    habsize::table::lookup [table_case table_small.csv] 0.5 gm_id_per_v 24.5 id_a_per_um
} -returnCodes error -match glob -result {gm_id_per_v 24.5 is beyond the table at L = 0.5 um*}

test table-below-gm-id {a gm/ID below the table's last row is an error} -body {
    habsize::table::lookup [table_case table_small.csv] 1 gm_id_per_v 9.9 id_a_per_um
} -returnCodes error -match glob -result {gm_id_per_v 9.9 is beyond the table at L = 1 um*}

test table-beyond-length {a length past the longest tabulated one is an error} -body {
    habsize::table::lookup [table_case table_small.csv] 1.01 gm_id_per_v 16 id_a_per_um
} -returnCodes error -match glob -result {L = 1.01 um is beyond the table's lengths*}

test table-below-length {a length short of the shortest tabulated one is an error} -body {
    habsize::table::lookup [table_case table_small.csv] 0.49 gm_id_per_v 16 id_a_per_um
} -returnCodes error -match glob -result {L = 0.49 um is beyond the table's lengths*}

test table-peak {gm/ID is looked up above its peak, where it falls with VGS} -body {
    format %.4f [habsize::table::lookup [table_case table_peak.csv] 0.5 gm_id_per_v 19 vgs_v]
} -result 0.3125

test table-garbled {a field that is no number is an error} -body {
    table_case table_garbled.csv
} -returnCodes error -match glob -result {table *table_garbled.csv line 4: 'l2' is not a number}

test table-missing {a missing table is an error that names charac} -body {
    table_case no_such_table.csv
} -returnCodes error -match glob -result {table *no_such_table.csv: not found; run habsize charac first}

# Body bias: tables at VSB 0 and 0.3 V, the second with half the current
proc body_tables {} {
    dict create tt [dict create nmos [dict create \
        0 [table_case table_small.csv] 0.3 [table_case table_small_vsb0.3.csv]]]
}

test body-between {between two body biases the lookup is linear in VSB} -body {
    # hand: 5.5e-7 at 0 V and 2.75e-7 at 0.3 V give 4.125e-7 at 0.15 V
    format %.4g [habsize::size::look [body_tables] tt nmos 0.5 gm_id_per_v 16 id_a_per_um 0.15]
} -result 4.125e-07

test body-at-table {at a tabulated body bias the lookup is that table's} -body {
    format %.4g [habsize::size::look [body_tables] tt nmos 0.5 gm_id_per_v 16 id_a_per_um 0.3]
} -result 2.75e-07

test body-beyond {a body bias past the tables is an error} -body {
    habsize::size::look [body_tables] tt nmos 0.5 gm_id_per_v 16 id_a_per_um 0.31
} -returnCodes error -result {VSB 0.310 V is beyond the tables' body biases (0 to 0.3 V)}

test body-negative {a negative body bias is an error} -body {
    habsize::size::look [body_tables] tt nmos 0.5 gm_id_per_v 16 id_a_per_um -0.01
} -returnCodes error -result {VSB -0.010 V is beyond the tables' body biases (0 to 0.3 V)}

test table-column {a column the tables lack is an error} -body {
    habsize::table::lookup [table_case table_small.csv] 0.5 gm_id_per_v 16 beta
} -returnCodes error -result {table has no column 'beta'}

# Spec

test spec-design {the design's spec reads} -body {
    dict get [habsize::spec::read $spec_file] devices pair l
} -result 1

test spec-missing {a missing spec is an error} -body {
    habsize::spec::read [file join $work no_such_spec.tcl]
} -returnCodes error -match glob -result {spec *no_such_spec.tcl: not found}

test spec-garbled {a spec that is no Tcl is an error naming its line} -body {
    habsize::spec::read [spec_variant garbled {^set cf 500e-15$} "set cf \{500e-15"]
} -returnCodes error -match glob -result {spec *garbled.tcl: line *}

test spec-unknown {a setting habsize does not know is an error} -body {
    habsize::spec::read [spec_variant unknown "" "set cload 1e-12"]
} -returnCodes error -match glob -result {spec *unknown.tcl: unknown setting 'cload'}

test spec-nokit {a kit habsize does not know is an error} -body {
    habsize::spec::read [spec_variant nokit {^set kit ihp-sg13g2$} "set kit nokit"]
} -returnCodes error -result {unknown kit 'nokit': habsize knows ihp-sg13g2 only}

test spec-negative {a capacitance of zero is an error} -body {
    habsize::spec::read [spec_variant zero {^set cc 1e-12$} "set cc 0"]
} -returnCodes error -match glob -result {spec *zero.tcl: cc '0' is not a positive number}

test spec-device-key {a device without its gm/ID is an error} -body {
    habsize::spec::read [spec_variant no_gm_id {^    pair    \{.*\}$} "    pair    \{l 1 ng 2 units 4\}"]
} -returnCodes error -match glob -result {spec *no_gm_id.tcl: device pair has no 'gm_id'}

test spec-device-extra {a device key that habsize sets itself is an error} -body {
    habsize::spec::read [spec_variant tail_l {^    tail    \{.*\}$} "    tail    \{l 0.5 ng 5 units 5\}"]
} -returnCodes error -match glob -result {spec *tail_l.tcl: device tail has 'l', which habsize size sets itself}

test spec-off-grid {a length off the 10 nm grid is an error} -body {
    habsize::spec::read [spec_variant grid {^    stage2  \{.*\}$} "    stage2  \{gm_id 7.2 l 1.005 ng 2 units 4\}"]
} -returnCodes error -match glob -result {spec *grid.tcl: device stage2 l 1.005 is off the 10 nm grid}

# The command

proc size_run {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin habsize] size {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [string trim $output]
}

test command-usage {size without a block prints the usage and exits 2} -body {
    lassign [size_run] status output
    list $status [string match "usage: *habsize size ota -spec FILE*" $output]
} -result {2 1}

test command-no-spec {size ota without -spec prints the usage} -body {
    lindex [size_run ota] 0
} -result 2

test command-missing-spec {a missing spec stops the command with its name} -body {
    size_run ota -spec [file join $work no_such_spec.tcl] -out [file join $work out]
} -match glob -result {1 {habsize: spec *no_such_spec.tcl: not found}}

test command-missing-tables {a folder without tables stops the command and names charac} -body {
    size_run ota -spec $spec_file -tables [file join $work no_tables] -out [file join $work out]
} -match glob -result {1 {habsize: table *no_tables/sg13_lv_*.csv: not found; run habsize charac first}}

test command-writes-nothing {a failed run leaves no file in its output folder} -body {
    file delete -force [file join $work out]
    size_run ota -spec $spec_file -tables [file join $work no_tables] -out [file join $work out]
    file exists [file join $work out]
} -result 0

# Loop estimate against hand values

test margin-one-pole {one pole: crossover at A0 times the pole, 90 deg and a little} -body {
    lassign [habsize::size::margin {habsize::size::response {gain 100 pole 1000}}] crossover pm
    set hand [expr {sqrt(100.0 * 100 - 1) * 1000 / (2 * $pi)}]
    list [within $crossover $hand 1e-6] [format %.2f $pm]
} -result {1 90.57}

test margin-two-poles {a second pole at the one-pole crossover takes the margin near 52 deg} -body {
    # hand: |T| = 1 where x sqrt(1 + x^2) = 1 with x = w/1e5, so x^2 = 0.618,
    # w = 0.786e5 rad/s and the margin is 180 - 89.27 - 38.17 deg
    lassign [habsize::size::margin {habsize::size::response {gain 100 pole 1000 pole 1e5}}] crossover pm
    list [expr {round($crossover * 2 * $pi / 100) * 100}] [format %.1f $pm]
} -result {78600 52.6}

test margin-zero {a zero in the right half plane takes phase, in the left half plane gives it} -body {
    set right [lindex [habsize::size::margin {habsize::size::response {gain 100 pole 1000 zero -1e6}}] 1]
    set left [lindex [habsize::size::margin {habsize::size::response {gain 100 pole 1000 zero 1e6}}] 1]
    list [expr {$right < 90}] [expr {$left > 90.57}]
} -result {1 1}

test margin-no-crossover {a loop gain below one everywhere is an error} -body {
    habsize::size::margin {habsize::size::response {gain 0.5 pole 1000}}
} -returnCodes error -match glob -result {the estimated loop gain does not cross unity*}

test cmim-side {a 500 fF MIM capacitor against the quadratic in the kit's area and edge values} -body {
    set values [habsize::size::kit_values ihp-sg13g2]
    # hand: 1.5e-15 s^2 + 4 * 40e-18 s = 500e-15 gives s = 18.205 um; 18.2 um holds 499.8 fF
    lassign [habsize::size::cmim_side $values 500e-15] side value
    list $side [format %.1f [expr {$value * 1e15}]]
} -result {18.2 499.8}

# The sizing's estimates against the loop bench and an operating point on
# the sized netlist. The build writes them; a missing file fails.

# The corners where estimate and bench lie further apart than limit, as a
# fraction of the bench figure or in the figure's own unit
proc estimate_misses {key bench limit kind} {
    set figures [size_estimates]
    set misses {}
    foreach corner $habsize::size::check_cases {
        set estimate [number $key [dict get $figures estimates $corner $key]]
        set measured [number $key [{*}$bench [dict get $figures figures $corner]]]
        set apart [expr {$kind eq "fraction" ? abs($estimate / $measured - 1) : abs($estimate - $measured)}]
        puts "estimate $key $corner: [format %.4g $estimate] against the bench's [format %.4g $measured]"
        if {$apart > $limit} {
            lappend misses $corner
        }
    }
    return $misses
}

test estimate-crossover {the amplify crossover estimate lies within 15 % of the loop bench's} -body {
    estimate_misses amplify_crossover {apply {{bench} {
        expr {1e6 * [tcl::mathfunc::min {*}[dict get $bench ugf_mhz]]}
    }}} 0.15 fraction
} -result {}

test estimate-reset-margin {the reset-phase margin estimate lies within 5 deg of the loop bench's} -body {
    estimate_misses reset_pm {apply {{bench} {lindex [dict get $bench pm_deg] 4}}} 5 degrees
} -result {}

test estimate-amplify-margin {the amplify-phase margin estimate lies within 8 deg of the loop bench's} -body {
    estimate_misses amplify_pm {apply {{bench} {
        tcl::mathfunc::min {*}[lrange [dict get $bench pm_deg] 0 3]
    }}} 8 degrees
} -result {}

test estimate-gain {the DC gain estimate lies within 6 dB, a factor of 2, of the loop bench's} -body {
    estimate_misses gain_db {apply {{bench} {
        tcl::mathfunc::min {*}[dict get $bench ota_gain_db]
    }}} 6 decibels
} -result {}

test estimate-supply {the supply estimate at ff_cold lies within 5 % of an operating point} -body {
    global root work
    set estimate [dict get [size_estimates] estimates supply]
    set op [ota_op [file join $work supply] [file join $root build design readout_ota.spice] ff_cold 0]
    set measured [dict get $op supply_a]
    puts "estimate supply ff_cold: [format %.1f [expr {$estimate * 1e6}]] uA against [format %.1f [expr {$measured * 1e6}]] uA"
    expr {abs($estimate / $measured - 1) <= 0.05}
} -result 1

test estimate-load-vdsat {the stage-2 load VDSAT estimate at ss_hot lies within 10 % of an operating point} -body {
    global root work
    set estimate [dict get [size_estimates] estimates ss_hot load2_vdsat]
    set op [ota_op [file join $work vdsat] [file join $root build design readout_ota.spice] ss_hot 0.5]
    set measured [tcl::mathfunc::max {*}[dict get $op load2_vdsat_v]]
    puts "estimate load2 VDSAT ss_hot: [format %.4f $estimate] V against [format %.4f $measured] V"
    expr {abs($estimate / $measured - 1) <= 0.10}
} -result 1

cleanupTests
