# habsize charac: argument checks, the tables, and single points against ngspice
source [file join [file dirname [file normalize [info script]]] common.tcl]
package require csv

set work [file join $root build test charac]
file mkdir $work
set columns {l_um w_um vgs_v vds_v vsb_v id_a_per_um gm_id_per_v gm_gds ft_hz vth_v vdsat_v cgg_f_per_um cgd_f_per_um cdb_f_per_um svg_1hz_v2um2}

proc charac_run {args} {
    global root
    set status 0
    if {[catch {exec env {*}$::env_change tclsh [file join $root bin habsize] charac {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}
set env_change {}

# A small case that each argument test spoils in one place
proc spoilt {option value} {
    set arguments [dict create -dev sg13_lv_nmos -L 0.5 -corners tt -out [file join $::work spoilt]]
    dict set arguments $option $value
    charac_run {*}$arguments
}

# Table as a list of row dicts, the header checked
proc table_rows {path} {
    global columns
    set lines [split [string trim [read_text $path]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: header '$header'"
    }
    lmap line [lrange $lines 1 end] {
        set row {}
        foreach name $columns value [csv::split $line] {
            dict set row $name [number $name $value]
        }
        set row
    }
}

proc table_row {path l vgs} {
    foreach row [table_rows $path] {
        if {abs([dict get $row l_um] - $l) < 1e-9 && abs([dict get $row vgs_v] - $vgs) < 1e-6} {
            return $row
        }
    }
    error "$path has no row at L $l, VGS $vgs"
}

# gm, gds, drain current and AC gate capacitance of one device from a plain
# op deck, the PMOS source at 1.2 V
proc device_op {device process temp l vgs vds width {vsb 0}} {
    global cases work
    set supply [expr {$device eq "sg13_lv_pmos" ? 1.2 : 0}]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set map [list @MOS@ mos_$process @TEMP@ $temp @DEVICE@ $device @W@ $width @L@ $l \
        @VS@ $supply @VG@ [expr {$supply + $sign * $vgs}] @VD@ [expr {$supply + $sign * $vds}] \
        @VB@ [expr {$supply - $sign * $vsb}]]
    set folder [file join $work op_${device}_${process}_$vsb]
    set deck [file join $folder charac_op.sp]
    write_text $deck [string map $map [read_text [file join $cases charac_op.sp]]]
    habsize::spice::figures [habsize::spice::run $deck $folder] {gm_s gds_s id_a cgg_f}
}

proc table_against_op {path device process temp l vgs} {
    set row [table_row $path $l $vgs]
    set op [device_op $device $process $temp $l $vgs [dict get $row vds_v] [dict get $row w_um] \
        [dict get $row vsb_v]]
    dict with op {}
    list \
        [within [dict get $row gm_id_per_v] [expr {$gm_s / $id_a}] 0.02] \
        [within [dict get $row gm_gds] [expr {$gm_s / $gds_s}] 0.02] \
        [within [dict get $row id_a_per_um] [expr {$id_a / [dict get $row w_um]}] 0.02]
}

# Arguments

test usage-bare {charac without arguments prints the usage} -body {
    charac_run
} -match glob -result {2 {usage: habsize*}}

test usage-option {an unknown option prints the usage} -body {
    spoilt -length 0.5
} -match glob -result {2 {usage: habsize*}}

test nokit {an unknown kit is refused} -body {
    spoilt -kit nokit
} -result {1 {habsize: unknown kit 'nokit': habsize knows ihp-sg13g2 only}}

test device-unknown {a device the kit lacks is refused} -body {
    spoilt -dev {sg13_lv_nmos sg13_lv_nfet}
} -result {1 {habsize: device 'sg13_lv_nfet': habsize characterises sg13_lv_nmos, sg13_lv_pmos only}}

test device-in-kit {the devices are looked up in the kit's lv model files} -body {
    set corner_lib [habsize::charac::corner_lib ihp-sg13g2]
    set files [habsize::charac::section_files $corner_lib mos_ss]
    lmap device {sg13_lv_nmos sg13_lv_pmos sg13_lv_nfet sg13_hv_nmos} {
        habsize::charac::defines $files $device
    }
} -result {1 1 0 0}

test corner-unknown {an unknown corner is refused} -body {
    spoilt -corners {tt xx}
} -result {1 {habsize: unknown corner 'xx': habsize knows tt, ss, ff, sf, fs}}

test corner-no-temps {a process without a sign-off corner needs -temps} -body {
    spoilt -corners sf
} -match glob -result {1 {habsize: corner 'sf': *readout.limits.toml has no corner of that process; give -temps}}

test length-short {an L of 0.1 um is refused} -body {
    spoilt -L 0.1
} -result {1 {habsize: L 0.1 um is below the kit's 0.13 um}}

test length-just-short {an L of 0.12 um among good ones is refused} -body {
    spoilt -L {0.5 0.12}
} -result {1 {habsize: L 0.12 um is below the kit's 0.13 um}}

test length-long {an L above 10 um is refused} -body {
    spoilt -L 10.01
} -result {1 {habsize: L 10.01 um is above the kit's 10 um}}

test length-garbled {an L that is no number is refused} -body {
    spoilt -L 0.5u
} -result {1 {habsize: L '0.5u' is not a number}}

test width-narrow {a W of 0.14 um is refused} -body {
    spoilt -w 0.14
} -result {1 {habsize: W 0.14 um is outside the kit's 0.15 to 10 um for one finger}}

test width-wide {a W of 10.01 um is refused} -body {
    spoilt -w 10.01
} -result {1 {habsize: W 10.01 um is outside the kit's 0.15 to 10 um for one finger}}

test vds-zero {a VDS of 0 is refused} -body {
    spoilt -vds 0
} -result {1 {habsize: VDS '0' is not a voltage above 0 and up to the kit's 1.5 V}}

test no-ngspice {a missing ngspice stops the command} -setup {
    set env_change [list PATH=/usr/bin:/bin]
} -body {
    spoilt -L 0.5
} -cleanup {
    set env_change {}
} -result {1 {habsize: ngspice not found on PATH}}

# Sign-off corners

test limits-corners {the limits file gives each process its temperatures, ff two} -body {
    habsize::charac::corner_temps [file join $root signoff readout.limits.toml]
} -result {tt 27 ss 85 ff {-40 85}}

test limits-missing {a missing limits file is an error} -body {
    habsize::charac::corner_temps [file join $cases charac_no_such.toml]
} -returnCodes error -match glob -result {limits file *charac_no_such.toml: not found}

test limits-garbled {a corner line that is not key = value is an error} -body {
    habsize::charac::corner_temps [file join $cases charac_limits_garbled.toml]
} -returnCodes error -match glob -result {limits file *line 7: 'temp 27' is not 'key = value'}

test limits-no-temp {a corner without temp is an error} -body {
    habsize::charac::corner_temps [file join $cases charac_limits_notemp.toml]
} -returnCodes error -match glob -result {limits file *: the corner at line 7 has no 'temp'}

# ngspice output

test table-read {wrdata's table is read by column} -body {
    habsize::charac::table " v-sweep  gm1  id1\n 0.0e+00  1.5e-06  -2.0e-07\n 1.0e-02  1.6e-06  -2.2e-07\n" {gm1 id1}
} -result {v-sweep {0.0e+00 1.0e-02} gm1 {1.5e-06 1.6e-06} id1 {-2.0e-07 -2.2e-07}}

test table-garbled {a table line that is no number is an error} -body {
    habsize::charac::table " v-sweep  gm1  id1\n 0.0e+00  1.5e-06  -2.0e-07\n 1.0e-02  1.6e-O6  -2.2e-07\n" {gm1 id1}
} -returnCodes error -result {table line '1.0e-02  1.6e-O6  -2.2e-07': gm1 '1.6e-O6' is not a number}

test table-short {a table line with a missing field is an error} -body {
    habsize::charac::table " v-sweep  gm1  id1\n 0.0e+00  1.5e-06\n" {gm1 id1}
} -returnCodes error -result {table line '0.0e+00  1.5e-06' does not have 3 fields}

test table-header {a table of other vectors is an error} -body {
    habsize::charac::table " v-sweep  gm1  gds1\n 0.0e+00  1.5e-06  1e-7\n" {gm1 id1}
} -returnCodes error -match glob -result {table header *}

test temperature-dropped {a run at another temperature than asked is an error} -body {
    habsize::charac::check_temperature "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" 85
} -returnCodes error -result {ngspice ran at 27.000000 C, not 85 C}

test sweep-ngspice-error {an ngspice error stops the sweep} -body {
    habsize::charac::sweep [file join $cases charac_error.sp] [file join $work error] {gm1} 27
} -returnCodes error -match glob -result {ngspice *}

test sweep-no-table {a run that writes no table is an error} -body {
    habsize::charac::sweep [file join $cases charac_notable.sp] [file join $work notable] {gm1} 27
} -returnCodes error -match glob -result {ngspice wrote no table *}

# Tables

# Tables of earlier runs are cleared, so a failed run can't pass on old files
set tables [file join $work tables]
file delete -force $tables
set run [charac_run -dev {sg13_lv_nmos sg13_lv_pmos} -L {0.13 0.5} -corners {tt ss} -out $tables]

test run-lines {the command prints one line a table and its time} -body {
    lassign $run status output
    list $status [regsub -all {\d+\.\d s} [string map [list $tables/ {}] $output] {T}]
} -result {0 {wrote sg13_lv_nmos_tt_27.csv (242 rows)
wrote sg13_lv_nmos_ss_85.csv (242 rows)
wrote sg13_lv_pmos_tt_27.csv (242 rows)
wrote sg13_lv_pmos_ss_85.csv (242 rows)
charac: 4 tables in T}}

test run-tables {each table has rows at both L up to 1.2 V, all values positive} -body {
    set faults {}
    foreach name {sg13_lv_nmos_tt_27 sg13_lv_nmos_ss_85 sg13_lv_pmos_tt_27 sg13_lv_pmos_ss_85} {
        set counts {0.13 0 0.5 0}
        set previous {}
        foreach row [table_rows [file join $tables $name.csv]] {
            dict with row {}
            dict incr counts $l_um
            if {$w_um != 10 || $vds_v != 0.6} {
                lappend faults "$name: W $w_um, VDS $vds_v"
            }
            if {[dict exists $previous $l_um] && $vgs_v <= [dict get $previous $l_um]} {
                lappend faults "$name: VGS $vgs_v does not rise at L $l_um"
            }
            dict set previous $l_um $vgs_v
            foreach column [lrange $::columns [lsearch $::columns id_a_per_um] end] {
                if {[dict get $row $column] <= 0} {
                    lappend faults "$name: $column [dict get $row $column] at L $l_um, VGS $vgs_v"
                }
            }
        }
        dict for {l count} $counts {
            if {$count < 100 || $count > 121} {
                lappend faults "$name: $count rows at L $l"
            }
        }
        if {$previous ne {0.13 1.20 0.5 1.20}} {
            lappend faults "$name: last VGS $previous"
        }
    }
    set faults
} -result {}

test hot-cold {ss at 85 C and at -40 C give clearly different currents} -body {
    set cold_run [charac_run -dev sg13_lv_nmos -L 0.13 -corners ss -temps -40 -out $tables]
    if {[lindex $cold_run 0]} {
        error [lindex $cold_run 1]
    }
    set hot [file join $tables sg13_lv_nmos_ss_85.csv]
    set cold [file join $tables sg13_lv_nmos_ss_-40.csv]
    lmap vgs {0.30 1.20} {
        set ratio [expr {[dict get [table_row $hot 0.13 $vgs] id_a_per_um]
            / [dict get [table_row $cold 0.13 $vgs] id_a_per_um]}]
        expr {$vgs < 1 ? $ratio > 10 : $ratio < 0.95}
    }
} -result {1 1}

test op-nmos {an NMOS point agrees with its own operating point} -body {
    table_against_op [file join $tables sg13_lv_nmos_tt_27.csv] sg13_lv_nmos tt 27 0.5 0.50
} -result {1 1 1}

test op-pmos {a PMOS point agrees with its own operating point} -body {
    table_against_op [file join $tables sg13_lv_pmos_ss_85.csv] sg13_lv_pmos ss 85 0.13 0.70
} -result {1 1 1}

test gate-capacitance {the table's gate capacitance, overlaps included, agrees with an AC run within 5 %} -body {
    set row [table_row [file join $tables sg13_lv_nmos_tt_27.csv] 0.5 0.50]
    set op [device_op sg13_lv_nmos tt 27 0.5 0.50 [dict get $row vds_v] [dict get $row w_um]]
    set table [expr {[dict get $row cgg_f_per_um] * [dict get $row w_um]}]
    puts "gate-capacitance: table [format %.2f [expr {$table * 1e15}]] fF, AC [format %.2f [expr {[dict get $op cgg_f] * 1e15}]] fF"
    within $table [dict get $op cgg_f] 0.05
} -result 1

# Body bias: a run at VSB 0.3 V against its own operating point, and the
# threshold rise that must lower the current of both devices
set body_run [charac_run -dev {sg13_lv_nmos sg13_lv_pmos} -L 0.5 -corners tt -vsb 0.3 -out $tables]

test body-names {a run with a body bias names its tables by it} -body {
    lassign $body_run status output
    list $status [regexp -all {_vsb0\.3\.csv} $output]
} -result {0 2}

test body-nmos {an NMOS point at VSB 0.3 V agrees with its own operating point} -body {
    table_against_op [file join $tables sg13_lv_nmos_tt_27_vsb0.3.csv] sg13_lv_nmos tt 27 0.5 0.50
} -result {1 1 1}

test body-pmos {a PMOS point at VSB 0.3 V agrees with its own operating point} -body {
    table_against_op [file join $tables sg13_lv_pmos_tt_27_vsb0.3.csv] sg13_lv_pmos tt 27 0.5 0.60
} -result {1 1 1}

test body-sense {a body bias lowers the current at the same VGS and raises the threshold} -body {
    lmap device {sg13_lv_nmos sg13_lv_pmos} {
        set plain [table_row [file join $tables ${device}_tt_27.csv] 0.5 0.50]
        set biased [table_row [file join $tables ${device}_tt_27_vsb0.3.csv] 0.5 0.50]
        expr {[dict get $biased id_a_per_um] < 0.8 * [dict get $plain id_a_per_um]
            && [dict get $biased vth_v] > [dict get $plain vth_v] + 0.02}
    }
} -result {1 1}

test vsb-negative {a negative body bias is refused} -body {
    spoilt -vsb -0.1
} -result {1 {habsize: VSB '-0.1' is not a voltage from 0 to 1.2 V}}

cleanupTests
