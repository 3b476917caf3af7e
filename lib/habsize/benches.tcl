# Command benches that sign-off runs once a corner on the readout's netlist

namespace eval habsize::benches {
    variable environment {HEADER NETLIST DIR CORNER PROCESS VDD TEMP SEED}
    variable fixed_ports {vdd vss ibias vref vdc rst clamp sample}

    # PSRR is read at 1 MHz, and the CDS takes 300 ns from clamp release
    # to sample release
    variable psrr_frequency 1e6
    variable cds_interval 300e-9
    variable psrr_counts {psr_ac_db 1 db_1mhz 1}

    # Bias lines held against the diode copies of bench/bias_check.inc
    variable bias_lines {pbias vcp vcn}
    variable bias_include [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] bench bias_check.inc]
}

# The run's settings from sign-off, by lower-case name
proc habsize::benches::signoff_values {} {
    variable environment
    set values [dict create]
    foreach name $environment {
        if {![info exists ::env(SIGNOFF_$name)]} {
            habsize::fail "SIGNOFF_$name is not set; sign-off sets it for a command bench"
        }
        dict set values [string tolower $name] $::env(SIGNOFF_$name)
    }

    # The seed is empty outside mismatch runs, and the header carries it
    foreach name {HEADER NETLIST DIR CORNER} {
        if {$::env(SIGNOFF_$name) eq ""} {
            habsize::fail "SIGNOFF_$name is empty"
        }
    }
    foreach name {header netlist} {
        set path [dict get $values $name]
        if {![file readable $path]} {
            habsize::fail "SIGNOFF_[string toupper $name] $path: not found"
        }
        dict set values $name [file normalize $path]
    }
    dict set values dir [file normalize [dict get $values dir]]
    return $values
}

# Bench parameters must leave the supply and temperature to the header
proc habsize::benches::check_params {params} {
    if {![file readable $params]} {
        habsize::fail "bench parameters $params: not found"
    }
    set channel [open $params r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*\.temp\M|^\s*\.param\M.*\mvdd\s*=} $text]} {
        habsize::fail "bench parameters $params set the supply or temperature, which sign-off sets"
    }
    return [file normalize $params]
}

# Output port of a channel input, in1 -> out1
proc habsize::benches::output_of {flat input} {
    set output [regsub {^in} $input out]
    if {$output eq $input || $output ni [dict get $flat ports]} {
        habsize::fail "cell [dict get $flat cell] has no output port for $input"
    }
    return $output
}

# Instance of the cell, with ports on nodes of the same name (vss on 0)
# and the added ports on probe_INPUT and ota_INPUT
proc habsize::benches::instance {flat} {
    variable fixed_ports
    set cell [dict get $flat cell]
    set inputs [lmap entry [dict get $flat added] {lindex $entry 0}]
    set outputs [lmap input $inputs {output_of $flat $input}]
    set nodes {}
    foreach port [dict get $flat ports] {
        if {$port ni [concat $fixed_ports $inputs $outputs]} {
            habsize::fail "cell $cell: the bench does not know what drives port $port"
        }
        lappend nodes [expr {$port eq "vss" ? 0 : $port}]
    }
    foreach port $fixed_ports {
        if {$port ni [dict get $flat ports]} {
            habsize::fail "cell $cell has no port $port"
        }
    }
    foreach entry [dict get $flat added] {
        lassign $entry input probe
        if {$probe ne ""} {
            lappend nodes probe_$input
        }
        lappend nodes ota_$input
    }
    return "xdut [join $nodes] $cell"
}

# Deck nodes of the bias lines: the cell's own net of each name, or else
# the one net that ends in _NAME, which an instance inside the cell makes
proc habsize::benches::bias_nodes {flat} {
    variable bias_lines
    set cell [dict get $flat cell]
    set ports [dict get $flat ports]
    set nets [dict create]
    foreach net $ports {
        dict set nets $net 1
    }
    foreach element [dict get $flat elements] {
        foreach net [dict get $element nodes] {
            dict set nets $net 1
        }
    }

    set nodes [dict create]
    foreach line $bias_lines {
        set net $line
        if {![dict exists $nets $line]} {
            set found [lsearch -all -inline -glob [dict keys $nets] *_$line]
            if {![llength $found]} {
                habsize::fail "cell $cell has no net $line for the bias check"
            }
            if {[llength $found] > 1} {
                habsize::fail "cell $cell has no net $line, and [llength $found] nets end in _$line ([join $found {, }])"
            }
            set net [lindex $found 0]
        }
        dict set nodes $line [expr {$net in $ports ? $net : "xdut.$net"}]
    }
    return $nodes
}

# Checks of one operating point: each bias line against its diode copy,
# and each OTA output given against vref
proc habsize::benches::op_checks {flat outputs} {
    set checks {}
    dict for {line node} [bias_nodes $flat] {
        lappend checks [list $line $line "v($node)" "v(check_$line)" "its diode copy"]
    }
    foreach input $outputs {
        lappend checks [list ota_$input "the OTA output of $input" "v(ota_$input)" check_vref vref]
    }
    return $checks
}

# Control lines that hold every check within check_window, echo each one
# that is off, and quit before any figure is measured. They follow an op
# because ac solves its operating point again from the same start and lands
# where op did, but leaves no DC values to read.
proc habsize::benches::check_lines {checks} {
    set lines [list "* operating point check" "let lines_held = 0"]
    foreach check $checks {
        lassign $check id name value reference about
        lappend lines "let line_$id = $value" "let reference_$id = $reference" \
            "if abs(line_$id - reference_$id) <= check_window" "  let lines_held = lines_held + 1" "else" \
            "  echo \"bias check: $name \$&line_$id V against $about \$&reference_$id V\"" "end"
    }
    lappend lines "if lines_held < [llength $checks]" "  quit 1" "end" {echo "bias_lines_held = $&lines_held"}
    return $lines
}

# Runs a deck with its operating points checked; held is the count of
# checks at each op in turn
proc habsize::benches::run_checked {deck folder held} {
    set log [file join $folder run.log]
    set pattern {^bias check: .*$}
    if {[catch {habsize::spice::run $deck $folder} output options]} {
        set reasons {}
        if {[file readable $log]} {
            set channel [open $log r]
            set reasons [regexp -all -inline -line $pattern [read $channel]]
            close $channel
        }
        if {[llength $reasons]} {
            habsize::fail "[join $reasons {; }] ($deck; see $log)"
        }
        return -options $options $output
    }

    # ngspice went on past a failed check
    set reasons [regexp -all -inline -line $pattern $output]
    if {[llength $reasons]} {
        habsize::fail "[join $reasons {; }] ($deck; see $log)"
    }
    set printed [dict get [habsize::spice::figures $output bias_lines_held] bias_lines_held]
    set matched [expr {[llength $printed] == [llength $held]}]
    foreach count $printed expected $held {
        if {$matched && $count != $expected} {
            set matched 0
        }
    }
    if {!$matched} {
        habsize::fail "$deck held [join $printed {, }] bias lines at its operating points, not [join $held {, }]"
    }
    return $output
}

# Supplies, phases, the cell, source capacitors, loads and the 10 Mohm DC
# paths from each OTA output back to its input
proc habsize::benches::common_lines {flat values cell_path params supply_ac} {
    variable bias_include
    if {![file readable $bias_include]} {
        habsize::fail "bias check $bias_include: not found"
    }
    set lines [list ".include [dict get $values header]" ".include $cell_path" ".include $params" \
        ".include $bias_include" \
        ".csparam supply={vdd}" ".csparam reference={vref}" "" \
        "* supplies and references" "vsup vdd 0 dc {vdd}$supply_ac" "vvref vref 0 {vref}" \
        "vvdc vdc 0 {vdc}" "ib vdd ibias {ibias}" "" \
        "* phases, amplify or tracking to start" "vrst rst 0 dc 0" "vclamp clamp 0 dc 0" \
        "vsample sample 0 dc {vdd}" "" [instance $flat] "" \
        "* source capacitors, output loads and DC paths"]
    foreach entry [dict get $flat added] {
        set input [lindex $entry 0]
        set output [output_of $flat $input]
        lappend lines "xcsrc_$input $input 0 cap_cmim w={csrc_side} l={csrc_side}" \
            "cload_$output $output 0 {load}" \
            "vofs_$input ota_$input fb_$input dc 0" \
            "rdc_$input fb_$input $input 10Meg"
    }
    return $lines
}

# Loop deck with Tian's probe at one input; the other channels are closed
# through 0 V sources and follow the same phases and output levels
proc habsize::benches::loop_deck {flat values cell_path params probed} {
    set inputs [lmap entry [dict get $flat added] {lindex $entry 0}]
    set lines [list "* [dict get $flat cell] loop gain at $probed by Tian's probe, amplify phase at four output levels and reset phase"]
    lappend lines {*}[common_lines $flat $values $cell_path $params ""] "" "* probe"
    foreach input $inputs {
        if {$input eq $probed} {
            lappend lines "vprobe $input probe_$input dc 0 ac 1" "iprobe 0 $input dc 0 ac 0"
        } else {
            lappend lines "vtie_$input $input probe_$input dc 0"
        }
    }
    lappend lines "" ".control" "set noaskquit"

    set measure [list \
        "alter vprobe acmag=1" "alter iprobe acmag=0" "ac dec 40 10m 10G" "set voltage_run = \$curplot" \
        "alter vprobe acmag=0" "alter iprobe acmag=1" "ac dec 40 10m 10G" \
        "let vx1 = {\$voltage_run}.v($probed)" "let ip1 = {\$voltage_run}.i(vprobe)" \
        "let vx2 = v($probed)" "let ip2 = i(vprobe)" \
        "let loop = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))" \
        "let loop_db = db(loop)" "let loop_deg = 180/pi*cph(loop)" "let gain_db = loop_db\[0\]" \
        "meas ac crossing when loop_db=0 fall=1" "meas ac phase_deg find loop_deg at=crossing" \
        "let pm = 180 + phase_deg" "let ugf = crossing/1e6" {echo "pm_deg = $&pm"}]

    set amplify_checks [op_checks $flat {}]
    set levels $habsize::bench::loop_levels
    set index 0
    foreach level $levels {
        incr index
        lappend lines "" "* amplify phase, output at $level V" "let offset = $level - reference"
        foreach input $inputs {
            lappend lines "alter vofs_$input dc=\$&offset"
        }
        lappend lines "op" {*}[check_lines $amplify_checks] "let level = v(ota_$probed)" \
            {echo "out_v = $&level"} {*}$measure \
            {echo "ugf_mhz = $&ugf"}
        if {$index == 1 || $index == [llength $levels]} {
            lappend lines {echo "ota_gain_end_db = $&gain_db"}
        } else {
            lappend lines {echo "ota_gain_db = $&gain_db"}
        }
    }

    # The reset switch must be the only DC path of the reset phase, so that a
    # reset that never closes leaves the OTA output at a rail for the check
    lappend lines "" "* reset phase, DC paths opened"
    foreach input $inputs {
        lappend lines "alter vofs_$input dc=0" "alter rdc_$input = 1e12"
    }
    lappend lines "alter vrst dc=\$&supply" "alter vclamp dc=\$&supply" "op" \
        {*}[check_lines [op_checks $flat $inputs]] {*}$measure \
        {echo "reset_ugf_mhz = $&ugf"} ".endc" ".end"
    return "[join $lines \n]\n"
}

# Supply rejection deck: AC on vdd alone in the tracking phase, with the
# outputs held at vdc through 1 Gohm so X and the hold node have a DC level
proc habsize::benches::psrr_deck {flat values cell_path params} {
    variable psrr_frequency
    variable cds_interval
    set lines [list "* [dict get $flat cell] supply rejection at [expr {$psrr_frequency / 1e6}] MHz in the tracking phase, CDS transfer applied"]
    lappend lines {*}[common_lines $flat $values $cell_path $params " ac 1"] "" "* output levels"
    foreach entry [dict get $flat added] {
        set output [output_of $flat [lindex $entry 0]]
        lappend lines "rhold_$output $output vdc 1G"
    }
    lappend lines "" ".control" "set noaskquit" "op" \
        {*}[check_lines [op_checks $flat [lmap entry [dict get $flat added] {lindex $entry 0}]]] \
        "ac lin 1 $psrr_frequency $psrr_frequency" \
        "let cds = 2*sin(pi*$psrr_frequency*$cds_interval)"
    foreach entry [dict get $flat added] {
        set output [output_of $flat [lindex $entry 0]]
        lappend lines "let psr = -db(v($output)/v(vdd))" "let psr_cds = -db(v($output)/v(vdd)*cds)" \
            {echo "psr_ac_db = $&psr"} {echo "db_1mhz = $&psr_cds"}
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every figure printed as often as the deck prints it
proc habsize::benches::counted {figures counts deck} {
    dict for {name count} $counts {
        set printed [llength [dict get $figures $name]]
        if {$printed != $count} {
            habsize::fail "$deck printed $name $printed times, not $count"
        }
    }
    return $figures
}

# Loop gain at each input in its own run; returns input and figures pairs
proc habsize::benches::loop {values cell inputs params} {
    variable bias_lines
    set params [check_params $params]
    set folder [dict get $values dir]
    lassign [habsize::cut::netlist [dict get $values netlist] $cell $inputs] flat text
    set cell_path [file join $folder [dict get $flat cell]_cut.spice]
    habsize::write_file $cell_path $text

    # bias lines at each output level, and the OTA outputs too in reset
    set lines [llength $bias_lines]
    set held [lrepeat [llength $habsize::bench::loop_levels] $lines]
    lappend held [expr {$lines + [llength [dict get $flat added]]}]

    set counts $habsize::bench::loop_counts
    set result {}
    foreach entry [dict get $flat added] {
        set input [lindex $entry 0]
        set run [file join $folder loop_$input]
        set deck [file join $run loop.sp]
        habsize::write_file $deck [loop_deck $flat $values $cell_path $params $input]
        set figures [habsize::spice::figures [run_checked $deck $run $held] [dict keys $counts]]
        lappend result $input [counted $figures $counts $deck]
    }
    return $result
}

# Supply rejection of every channel in one run, in the order of the inputs
proc habsize::benches::psrr {values cell inputs params} {
    variable psrr_counts
    variable bias_lines
    set params [check_params $params]
    set folder [dict get $values dir]
    lassign [habsize::cut::netlist [dict get $values netlist] $cell $inputs 0] flat text
    set cell_path [file join $folder [dict get $flat cell]_outputs.spice]
    habsize::write_file $cell_path $text

    set run [file join $folder psrr]
    set deck [file join $run psrr.sp]
    habsize::write_file $deck [psrr_deck $flat $values $cell_path $params]
    set counts [dict map {name count} $psrr_counts {expr {$count * [llength $inputs]}}]
    set held [expr {[llength $bias_lines] + [llength [dict get $flat added]]}]
    set figures [habsize::spice::figures [run_checked $deck $run $held] [dict keys $counts]]
    counted $figures $counts $deck
}

# Figures as name = number lines, in the order of the names given
proc habsize::benches::report {figures names} {
    set lines {}
    foreach name $names {
        foreach value [dict get $figures $name] {
            lappend lines "$name = $value"
        }
    }
    join $lines \n
}
