# Command benches that sign-off runs once a corner on the readout's netlist

namespace eval habsize::benches {
    variable environment {HEADER NETLIST DIR CORNER PROCESS VDD TEMP SEED}
    variable fixed_ports {vdd vss ibias vref vdc rst clamp sample}

    # PSRR is read at 1 MHz, and the CDS takes 300 ns from clamp release
    # to sample release
    variable psrr_frequency 1e6
    variable cds_interval 300e-9
    variable psrr_counts {psr_ac_db 1 db_1mhz 1}

    # The static phase of the noise bench and the budget (reset and clamp
    # open, sample closed) takes its DC paths through 1 GH inductors: the
    # OTA output sits on its input and X and the hold node at vdc, as the
    # reset and the clamp left them, and the inductors add no noise. With
    # Cf they resonate near 7 Hz, and at 100 Hz they carry 0.5 % of the
    # feedback current.
    variable static_inductance 1e9

    # The noise bench's .noise sweep, points a decade, and the frequency at
    # which it reads the capacitance of X and the hold node
    variable noise_points 20
    variable noise_start 100
    variable noise_stop 100e9
    variable cx_frequency 10e3
    variable noise_counts {out_uv 1 corner_khz 1 ota_cds_uv 1 clamp_uv 1 cx_pf 1 raw_uv 1}

    # PSP's noise sources other than 1/f, as ngspice names each device's
    # parts in .noise: the shot noise of the gate and junction currents,
    # then the thermal noise of the channel, its induced gate noise and the
    # series resistances. Its two 1/f sources share one name, so the 1/f
    # part of a device is its total less all of these.
    variable psp_currents {igs igd ibd ibs}
    variable psp_thermal {idid ididedge igig rbulk rdrain rgate rjund rjuns rsource rwell}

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
    set text [habsize::read_file $params "bench parameters"]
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

# Supplies, phases, the cell, source capacitors, loads and the DC paths from
# each OTA output back to its input: 10 Mohm, or in the static phase of the
# noise bench the inductor below
proc habsize::benches::common_lines {flat values cell_path params supply_ac {static 0}} {
    variable static_inductance
    variable bias_include
    if {![file readable $bias_include]} {
        habsize::fail "bias check $bias_include: not found"
    }
    set lines [list ".include [dict get $values header]" ".include $cell_path" ".include $params" \
        ".include $bias_include" \
        ".csparam supply={vdd}" ".csparam reference={vref}" "" \
        "* supplies and references" "vsup vdd 0 dc {vdd}$supply_ac" [expr {$static ? "vvref vref 0 dc {vref} ac 1" : "vvref vref 0 {vref}"}] \
        "vvdc vdc 0 {vdc}" "ib vdd ibias {ibias}" "" \
        "* phases, amplify or tracking to start" "vrst rst 0 dc 0" "vclamp clamp 0 dc 0" \
        "vsample sample 0 dc {vdd}" "" [instance $flat] "" \
        "* source capacitors, output loads and DC paths"]
    foreach entry [dict get $flat added] {
        set input [lindex $entry 0]
        set output [output_of $flat $input]
        lappend lines "xcsrc_$input $input 0 cap_cmim w={csrc_side} l={csrc_side}" \
            "cload_$output $output 0 {load}" \
            "vofs_$input ota_$input fb_$input dc 0"
        if {$static} {
            lappend lines "ldc_$input fb_$input $input $static_inductance" \
                "lhold_$output $output vdc $static_inductance"
        } else {
            lappend lines "rdc_$input fb_$input $input 10Meg"
        }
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

# Kit MOS devices of a flat cell, whose 1/f part the noise bench sums
proc habsize::benches::kit_mos {flat} {
    lmap element [dict get $flat elements] {
        if {[dict get $element kind] ne "x" || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} [dict get $element model]]} continue
        set element
    }
}

# Output noise deck of the static phase: the capacitance of X and the hold
# node at each output by an AC current at cx_frequency, then .noise at each
# output with every device's part kept, written as the total, the
# input-referred total and the sum of the 1/f parts
proc habsize::benches::noise_deck {flat values cell_path params} {
    variable noise_points
    variable noise_start
    variable noise_stop
    variable cx_frequency
    set inputs [lmap entry [dict get $flat added] {lindex $entry 0}]
    set outputs [lmap input $inputs {output_of $flat $input}]
    set lines [list "* [dict get $flat cell] output noise in the static phase: reset and clamp open, sample closed"]
    lappend lines {*}[common_lines $flat $values $cell_path $params "" 1] "" \
        "* current sources that read the capacitance at each output"
    foreach output $outputs {
        lappend lines "icx_$output 0 $output dc 0 ac 0"
    }
    lappend lines "" ".control" "set noaskquit" "set sqrnoise" "op" \
        {*}[check_lines [op_checks $flat $inputs]] "" \
        "* X and the hold node are one node through the closed sample switch at $cx_frequency Hz" \
        "alter vvref acmag=0"
    foreach output $outputs {
        lappend lines "alter icx_$output acmag=1" "ac lin 1 $cx_frequency $cx_frequency" \
            "let cx = imag(1/v($output))/(2*pi*$cx_frequency)" {echo "cx_f = $&cx"} \
            "alter icx_$output acmag=0"
    }
    lappend lines "alter vvref acmag=1"
    set index 0
    foreach output $outputs {
        incr index
        lappend lines "" "* $output" {*}[noise_lines $flat $output \
            "dec $noise_points $noise_start $noise_stop" noise_$output.txt] "echo \"noise_table = $index\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# .noise at one output with vref as its input, and a table of the total,
# the input-referred total, the devices' 1/f part and the shot noise of
# their gate and junction currents, all in V^2/Hz
proc habsize::benches::noise_lines {flat output sweep table} {
    variable psp_currents
    variable psp_thermal
    set lines [list "noise v($output) vvref $sweep 1" \
        "* the spectra lie in the plot before the integrated noise" \
        "setplot previous" "let flicker = 0*onoise_spectrum" "let currents = 0*onoise_spectrum"]
    foreach element [kit_mos $flat] {
        set vector "onoise_n.xdut.[dict get $element name].n[dict get $element model]"
        set currents [join [lmap source $psp_currents {string cat $vector _ $source}] " + "]
        set thermal [join [lmap source $psp_thermal {string cat $vector _ $source}] " + "]
        lappend lines "let currents = currents + $currents" \
            "let flicker = flicker + $vector - ($currents) - ($thermal)"
    }
    lappend lines "wrdata $table onoise_spectrum inoise_spectrum flicker currents"
    return $lines
}

# Output noise after CDS at every output of the cell in one run: .noise of
# the static phase with the CDS transfer at cds_interval, and the clamp's
# kT/C from the capacitance of X and the hold node. The sample switch is
# closed in .noise, which holds its noise already (finding R8). The 1/f
# corner is where the devices' 1/f part falls to their thermal part; both
# reach the output through the same gain from vref, so the crossing is the
# input-referred one. The shot noise of the gate and junction currents,
# which the input node integrates, stays out of both parts.
proc habsize::benches::noise {values cell inputs params} {
    variable cds_interval
    set params [check_params $params]
    lassign [outputs_cell $values $cell $inputs] flat cell_path held

    set run [file join [dict get $values dir] noise]
    set deck [file join $run noise.sp]
    foreach old [glob -nocomplain -directory $run noise_*.txt] {
        file delete $old
    }
    habsize::write_file $deck [noise_deck $flat $values $cell_path $params]
    set output [run_checked $deck $run $held]
    set outputs [lmap input $inputs {output_of $flat $input}]
    set printed [dict get [habsize::spice::figures $output {cx_f noise_table}] cx_f]
    if {[llength $printed] != [llength $outputs]} {
        habsize::fail "$deck printed [llength $printed] capacitances, not [llength $outputs]"
    }
    set temp [dict get $values temp]
    set figures [dict create]
    foreach name $outputs cx $printed {
        lassign [habsize::noise::read_table [file join $run noise_$name.txt] 4] freqs columns
        lassign $columns total input flicker currents
        set flicker [lmap value $flicker {expr {max(0.0, $value)}}]
        set white [lmap value $total part $flicker current $currents {expr {max(0.0, $value - $part - $current)}}]
        set ota [habsize::noise::integrate_cds $freqs $total $cds_interval]
        set clamp [habsize::noise::ktc $temp [habsize::noise::positive "capacitance at $name" $cx]]
        dict lappend figures out_uv [format %.2f [expr {sqrt($ota + $clamp) * 1e6}]]
        dict lappend figures corner_khz [format %.1f [expr {[habsize::noise::crossing $freqs $flicker $white] / 1e3}]]
        dict lappend figures ota_cds_uv [format %.2f [expr {sqrt($ota) * 1e6}]]
        dict lappend figures clamp_uv [format %.2f [expr {sqrt($clamp) * 1e6}]]
        dict lappend figures cx_pf [format %.4f [expr {$cx * 1e12}]]
        dict lappend figures raw_uv [format %.2f [expr {sqrt([habsize::noise::integrate $freqs $total]) * 1e6}]]
    }
    return $figures
}

# The cell with its OTA outputs on ports and the inputs left whole, written
# into the run folder, for the benches of the static and tracking phases;
# returns the flat cell, the file and the count of lines the operating-point
# check must hold (the bias lines and each OTA output)
proc habsize::benches::outputs_cell {values cell inputs} {
    variable bias_lines
    lassign [habsize::cut::netlist [dict get $values netlist] $cell $inputs 0] flat text
    set cell_path [file join [dict get $values dir] [dict get $flat cell]_outputs.spice]
    habsize::write_file $cell_path $text
    list $flat $cell_path [expr {[llength $bias_lines] + [llength [dict get $flat added]]}]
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
    set params [check_params $params]
    lassign [outputs_cell $values $cell $inputs] flat cell_path held

    set run [file join [dict get $values dir] psrr]
    set deck [file join $run psrr.sp]
    habsize::write_file $deck [psrr_deck $flat $values $cell_path $params]
    set counts [dict map {name count} $psrr_counts {expr {$count * [llength $inputs]}}]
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
