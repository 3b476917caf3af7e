# Command benches that sign-off runs once a corner on the readout's netlist

namespace eval habsize::benches {
    variable environment {HEADER NETLIST DIR CORNER PROCESS VDD TEMP SEED}
    variable fixed_ports {vdd vss ibias vref vdc rst clamp sample}

    # PSRR is read at 1 MHz, and the CDS takes 300 ns from clamp release
    # to sample release
    variable psrr_frequency 1e6
    variable cds_interval 300e-9
    variable psrr_counts {psr_ac_db 1 db_1mhz 1}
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

# Supplies, phases, the cell, source capacitors, loads and the 10 Mohm DC
# paths from each OTA output back to its input
proc habsize::benches::common_lines {flat values cell_path params supply_ac} {
    set lines [list ".include [dict get $values header]" ".include $cell_path" ".include $params" \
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

    set levels $habsize::bench::loop_levels
    set index 0
    foreach level $levels {
        incr index
        lappend lines "" "* amplify phase, output at $level V" "let offset = $level - reference"
        foreach input $inputs {
            lappend lines "alter vofs_$input dc=\$&offset"
        }
        lappend lines "op" "let level = v(ota_$probed)" {echo "out_v = $&level"} {*}$measure \
            {echo "ugf_mhz = $&ugf"}
        if {$index == 1 || $index == [llength $levels]} {
            lappend lines {echo "ota_gain_end_db = $&gain_db"}
        } else {
            lappend lines {echo "ota_gain_db = $&gain_db"}
        }
    }

    lappend lines "" "* reset phase"
    foreach input $inputs {
        lappend lines "alter vofs_$input dc=0"
    }
    lappend lines "alter vrst dc=\$&supply" "alter vclamp dc=\$&supply" "op" {*}$measure \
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
    lappend lines "" ".control" "set noaskquit" "ac lin 1 $psrr_frequency $psrr_frequency" \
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
    set params [check_params $params]
    set folder [dict get $values dir]
    lassign [habsize::cut::netlist [dict get $values netlist] $cell $inputs] flat text
    set cell_path [file join $folder [dict get $flat cell]_cut.spice]
    habsize::write_file $cell_path $text

    set counts $habsize::bench::loop_counts
    set result {}
    foreach entry [dict get $flat added] {
        set input [lindex $entry 0]
        set run [file join $folder loop_$input]
        set deck [file join $run loop.sp]
        habsize::write_file $deck [loop_deck $flat $values $cell_path $params $input]
        set figures [habsize::spice::figures [habsize::spice::run $deck $run] [dict keys $counts]]
        lappend result $input [counted $figures $counts $deck]
    }
    return $result
}

# Supply rejection of every channel in one run, in the order of the inputs
proc habsize::benches::psrr {values cell inputs params} {
    variable psrr_counts
    set params [check_params $params]
    set folder [dict get $values dir]
    lassign [habsize::cut::netlist [dict get $values netlist] $cell $inputs 0] flat text
    set cell_path [file join $folder [dict get $flat cell]_outputs.spice]
    habsize::write_file $cell_path $text

    set run [file join $folder psrr]
    set deck [file join $run psrr.sp]
    habsize::write_file $deck [psrr_deck $flat $values $cell_path $params]
    set counts [dict map {name count} $psrr_counts {expr {$count * [llength $inputs]}}]
    set figures [habsize::spice::figures [habsize::spice::run $deck $run] [dict keys $counts]]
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
