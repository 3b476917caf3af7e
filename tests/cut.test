# Netlist cut and the loop and psrr command benches on the readout
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test cut]
file delete -force $work
file mkdir $work

proc case_path {name} {
    global cases
    file join $cases $name
}

proc flat_of {name cell} {
    habsize::cut::flatten [habsize::cut::parse [case_path $name]] $cell
}

# Lines that differ between two flat cells of the same length, as pairs
proc differences {before after} {
    if {[llength $before] != [llength $after]} {
        error "[llength $before] lines before the cut, [llength $after] after"
    }
    set pairs {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend pairs $old $new
        }
    }
    return $pairs
}

# The extraction-like case with its input wire resistor set
proc flat_case {wire} {
    global work
    set path [file join $work cut_flat_$wire.spice]
    write_text $path [string map [list @WIRE@ $wire] [read_text [case_path cut_flat.spice]]]
    return $path
}

# The command on the readout with ngspice replaced by a script that prints
# a stored output and exits with the status given
proc stub_run {name output {status 0}} {
    global work
    set stub [file join $work stub_$name]
    file mkdir $stub
    write_text [file join $stub ngspice] "#!/bin/sh\ncat '[case_path $output]'\nexit $status\n"
    file attributes [file join $stub ngspice] -permissions 0755
    bench_command [concat [tt_settings [file join $work $name]] [list PATH $stub:$::env(PATH)]] loop
}

# Parsing
test cut-number {SPICE numbers with scale suffixes; anything else is no number} -body {
    lmap text {10Meg 1.5k 3.9e-16 25.5 1.2.3 x} {
        set value [habsize::cut::number $text]
        if {$value eq ""} {
            set value none
        } else {
            format %.4g $value
        }
    }
} -result {1e+07 1500 3.9e-16 25.5 none none}

test cut-flatten-names {inner nets and instances take the instance path, continuation lines are joined} -body {
    set lines [habsize::cut::lines [flat_of cut_channels.spice pair]]
    list [llength $lines] [lsearch -inline $lines xch2_xcf*] [lsearch -inline $lines xch1_xamp1*] \
        [lsearch -inline $lines r*]
} -result {19 {xch2_xcf in2 xch2_ota cap_cmim w=10u l=10u} {xch1_xamp1 xch1_mid in1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1} {rtie rst rst_far 10}}

# Cut of the hierarchical case
test cut-one-gate {the cut at in1 moves exactly the one gate on in1, and every other line stays} -body {
    set flat [flat_of cut_channels.spice pair]
    differences [habsize::cut::lines $flat] [habsize::cut::lines [habsize::cut::cut $flat in1]]
} -result {{xch1_xamp1 xch1_mid in1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1} {xch1_xamp1 xch1_mid in1_probe vss vss sg13_lv_nmos w=2u l=0.5u ng=1}}

test cut-both-outputs {each input finds its OTA output through its feedback capacitor} -body {
    set cut [habsize::cut::cut [flat_of cut_channels.spice pair] {in1 in2}]
    list [dict get $cut added] [lindex [split [habsize::cut::text $cut source] \n] 1]
} -result {{{in1 in1_probe xch1_ota} {in2 in2_probe xch2_ota}} {.subckt pair vdd vss in1 in2 out1 out2 rst on in1_probe xch1_ota in2_probe xch2_ota}}

test cut-outputs-only {without the move, the OTA outputs become ports and no gate moves} -body {
    set flat [flat_of cut_channels.spice pair]
    set cut [habsize::cut::cut $flat {in1 in2} 0]
    list [differences [habsize::cut::lines $flat] [habsize::cut::lines $cut]] [dict get $cut new_ports]
} -result {{} {xch1_ota xch2_ota}}

test cut-two-feedback {two capacitors from the input to nets off ground are an error} -body {
    habsize::cut::cut [flat_of cut_two_feedback.spice chan] in
} -returnCodes error -result {cell chan: 2 feedback capacitors on in (xcf, xcx)}

test cut-no-feedback {an input whose only capacitor goes to vss is an error} -body {
    habsize::cut::cut [flat_of cut_no_feedback.spice chan] in
} -returnCodes error -result {cell chan: no feedback capacitor between in and an OTA output}

test cut-no-gate {an input with no MOS gate on it is an error} -body {
    habsize::cut::cut [flat_of cut_no_gate.spice chan] in
} -returnCodes error -result {cell chan: no MOS gate on in}

test cut-input-missing {an input that is no port of the cell is an error} -body {
    habsize::cut::cut [flat_of cut_channels.spice pair] {in1 in3}
} -returnCodes error -result {cell pair has no port in3}

test cut-undefined {a channel subcircuit missing from the file is named in the error} -body {
    set path [file join $work cut_no_chan.spice]
    regsub {\.SUBCKT chan.*\.ENDS chan} [read_text [case_path cut_channels.spice]] {} text
    write_text $path $text
    habsize::cut::cut [habsize::cut::flatten [habsize::cut::parse $path] pair] in1
} -returnCodes error -result {cell pair: no feedback capacitor between in1 and an OTA output; in1 also reaches xch1 (chan), not defined in the netlist or not a kit device}

test cut-unterminated {a .subckt without .ends is an error} -body {
    flat_of cut_unterminated.spice pair
} -returnCodes error -match glob -result {netlist *cut_unterminated.spice: .subckt chan (line 6) has no .ends}

test cut-terminals {an instance with the wrong terminal count for its subcircuit is an error} -body {
    flat_of cut_terminals.spice pair
} -returnCodes error -match glob -result {netlist *cut_terminals.spice, line 10: instance xch2 has 3 terminals, but chan has 4 ports}

test cut-unknown-cell {a cell the netlist does not define is an error} -body {
    flat_of cut_channels.spice readout
} -returnCodes error -match glob -result {netlist *cut_channels.spice has no .subckt readout}

test cut-missing-file {a missing netlist is an error} -body {
    habsize::cut::parse [case_path no_such_netlist.spice]
} -returnCodes error -match glob -result {netlist *no_such_netlist.spice: not found}

# Flat, extraction-like netlist with wire resistors
test cut-flat {a flat netlist is cut the same way, through the wire piece on the gate} -body {
    set flat [habsize::cut::flatten [habsize::cut::parse [flat_case 12.5]] pair]
    set cut [habsize::cut::cut $flat {in1 in2}]
    list [differences [habsize::cut::lines $flat] [habsize::cut::lines $cut]] [dict get $cut added]
} -result {{{x0 xch1_mid net__1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1} {x0 xch1_mid in1_probe vss vss sg13_lv_nmos w=2u l=0.5u ng=1} {x10 xch2_mid in2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1} {x10 xch2_mid in2_probe vss vss sg13_lv_nmos w=2u l=0.5u ng=1}} {{in1 in1_probe net__2} {in2 in2_probe xch2_ota}}}

test cut-wire-below {a 999.9 kohm resistor still joins the gate to the input} -body {
    set cut [habsize::cut::cut [habsize::cut::flatten [habsize::cut::parse [flat_case 999.9k]] pair] in1]
    lsearch -inline [habsize::cut::lines $cut] x0*
} -result {x0 xch1_mid in1_probe vss vss sg13_lv_nmos w=2u l=0.5u ng=1}

test cut-wire-limit {a 1 Mohm resistor is no wire, so no gate is left on the input} -body {
    habsize::cut::cut [habsize::cut::flatten [habsize::cut::parse [flat_case 1Meg]] pair] in1
} -returnCodes error -result {cell pair: no MOS gate on in1}

test cut-wire-garbled {a resistor value that is no number is an error} -body {
    habsize::cut::cut [habsize::cut::flatten [habsize::cut::parse [flat_case 12.5.1]] pair] in1
} -returnCodes error -result {resistor r0: value '12.5.1' is not a number}

# Figures of the command, with ngspice's output stored
test bench-figures-good {the stored output of one channel, read for both, passes} -body {
    lassign [stub_run good cmd_loop_good.txt] status output
    list $status [llength [regexp -all -inline -line {^pm_deg = } $output]]
} -result {0 10}

test bench-figures-missing {a pm_deg missing from ngspice's output fails the command} -body {
    stub_run missing cmd_loop_missing.txt
} -match glob -result {1 {habsize: *loop.sp printed pm_deg 4 times, not 5}}

test bench-figures-nan {pm_deg = nan fails the command} -body {
    stub_run nan cmd_loop_nan.txt
} -result {1 {habsize: figure pm_deg: 'nan' is not a number}}

test bench-figures-garbled {pm_deg = 1.2.3 fails the command} -body {
    stub_run garbled cmd_loop_garbled.txt
} -result {1 {habsize: figure pm_deg: '1.2.3' is not a number}}

# Operating point check as the command reads it
test bench-held-off {a deck that quits on a bias check fails the command with its lines} -body {
    stub_run off cmd_loop_off.txt 1
} -match glob -result {1 {habsize: bias check: the OTA output of in1 0.049765 V against vref 0.3 V; bias check: the OTA output of in2 0.0497651 V against vref 0.3 V (*loop.sp; see *run.log)}}

test bench-held-went-on {a bias check line fails the command even where ngspice went on} -body {
    stub_run went_on cmd_loop_went_on.txt
} -match glob -result {1 {habsize: bias check: vcp 0.169 V against its diode copy 0.452 V (*loop.sp; see *run.log)}}

test bench-held-short {four lines held of five in the reset phase fail the command} -body {
    stub_run held_four cmd_loop_held_four.txt
} -match glob -result {1 {habsize: *loop.sp held 3, 3, 3, 3, 4 bias lines at its operating points, not 3, 3, 3, 3, 5}}

test bench-held-none {output without the check's count fails the command} -body {
    stub_run unchecked cmd_loop_unchecked.txt
} -result {1 {habsize: figure bias_lines_held: not printed}}

test bench-held-garbled {a garbled count of held lines fails the command} -body {
    stub_run held_garbled cmd_loop_held_garbled.txt
} -result {1 {habsize: figure bias_lines_held: '3x' is not a number}}

# The check's own lines in a deck of ideal sources: pbias is set at its
# copy plus an offset, the OTA output of in1 at vref plus an offset
proc check_run {name pbias_offset ota_offset {edits {}}} {
    global work
    set checks [list [list pbias pbias v(line) v(check_pbias) "its diode copy"] \
        [list ota_in1 "the OTA output of in1" v(ota_in1) check_vref vref]]
    set lines [list "* bias check of two lines" ".csparam check_window=0.08" ".csparam check_vref=0.3" \
        "vcopy check_pbias 0 dc 0.5" "vline line 0 dc [expr {0.5 + $pbias_offset}]" \
        "vota ota_in1 0 dc [expr {0.3 + $ota_offset}]" ".control" "set noaskquit" "op" \
        {*}[habsize::benches::check_lines $checks] {echo "done = 1"} ".endc" ".end"]
    set text "[join $lines \n]\n"
    foreach {from to} $edits {
        set text [string map [list $from $to] $text]
    }
    set folder [file join $work check_$name]
    set deck [file join $folder check.sp]
    write_text $deck $text
    set output [habsize::benches::run_checked $deck $folder 2]
    dict get [habsize::spice::figures $output done] done
}

foreach {name pbias ota outcome} {
    pbias_high 0.081 0 refused
    pbias_low -0.081 0 refused
    pbias_in_high 0.079 0 held
    pbias_in_low -0.079 0 held
    ota_high 0 0.081 refused
    ota_low 0 -0.081 refused
    ota_in_high 0 0.079 held
    ota_in_low 0 -0.079 held
} {
    test bench-check-$name "pbias $pbias V and the OTA output $ota V off are $outcome" -body {
        set status [catch {check_run $name $pbias $ota} result]
        expr {$status ? $result : "held"}
    } -match glob -result [expr {$outcome eq "held" ? "held" : "bias check: * V against * V (*check.sp; see *run.log)"}]
}

test bench-check-both {both lines off are both named} -body {
    check_run both 0.1 -0.2
} -returnCodes error -match glob -result {bias check: pbias 0.6 V against its diode copy 0.5 V; bias check: the OTA output of in1 0.1 V against vref 0.3 V (*)}

test bench-check-no-node {a line whose node is missing is refused} -body {
    check_run no_node 0 0 {v(line) v(nosuch)}
} -returnCodes error -match glob -result {bias check: pbias *}

test bench-check-no-window {a deck without check_window refuses every line} -body {
    check_run no_window 0 0 {{.csparam check_window=0.08} {}}
} -returnCodes error -match glob -result {bias check: pbias *; bias check: the OTA output of in1 *}

test bench-check-no-include {a missing bias_check.inc fails the deck's writing} -setup {
    set saved $habsize::benches::bias_include
    set habsize::benches::bias_include [file join $work no_such_bias_check.inc]
} -body {
    habsize::benches::common_lines {} {} {} {} {}
} -cleanup {
    set habsize::benches::bias_include $saved
} -returnCodes error -match glob -result {bias check *no_such_bias_check.inc: not found}

# Bias nets of a flat cell
proc bias_flat {nets} {
    set elements [lmap net $nets {
        dict create name r_$net kind r nodes [list $net vss] model "" tail 1k
    }]
    dict create cell top ports {vdd vss vcn} elements $elements
}

test bench-bias-nodes {inner nets by name, a port as itself, an instance's net by its suffix} -body {
    habsize::benches::bias_nodes [bias_flat {pbias xbias_vcp other}]
} -result {pbias xdut.pbias vcp xdut.xbias_vcp vcn vcn}

test bench-bias-nodes-readout {the schematic's lines are the readout's inner nets} -body {
    lassign [habsize::cut::netlist [schematic_netlist] readout {in1 in2} 0] flat
    habsize::benches::bias_nodes $flat
} -result {pbias xdut.pbias vcp xdut.vcp vcn xdut.vcn}

test bench-bias-nodes-missing {a cell without a vcp net is an error} -body {
    habsize::benches::bias_nodes [bias_flat {pbias}]
} -returnCodes error -result {cell top has no net vcp for the bias check}

test bench-bias-nodes-two {two nets ending in _vcp are an error} -body {
    habsize::benches::bias_nodes [bias_flat {pbias xch1_vcp xch2_vcp}]
} -returnCodes error -result {cell top has no net vcp, and 2 nets end in _vcp (xch1_vcp, xch2_vcp)}

# Command set-up
test bench-no-header {a missing SIGNOFF_HEADER fails the command} -body {
    bench_command [concat [tt_settings [file join $work no_header]] {SIGNOFF_HEADER {}}] loop
} -result {1 {habsize: SIGNOFF_HEADER is not set; sign-off sets it for a command bench}}

test bench-params-vdd {bench parameters that set the supply fail the command} -body {
    set params [file join $work params_vdd.spice]
    write_text $params "[read_text $bench_params].param vdd=1.2\n"
    bench_command [tt_settings [file join $work params_vdd]] psrr -params $params
} -match glob -result {1 {habsize: bench parameters *params_vdd.spice set the supply or temperature, which sign-off sets}}

test bench-unknown-bench {an unknown bench is a usage error} -body {
    lindex [bench_command {} shaper] 0
} -result 2

# The readout's schematic at tt
proc readout_loop {} {
    global work readout_figures
    if {![info exists readout_figures]} {
        lassign [bench_command [tt_settings [file join $work loop_tt]] loop] status output
        if {$status} {
            error "bench loop failed: $output"
        }
        set readout_figures [habsize::spice::figures $output [dict keys $::loop_counts]]
    }
    return $readout_figures
}

test bench-loop-count {the loop bench on the readout prints pm_deg ten times, five a channel} -body {
    set figures [readout_loop]
    dict for {name values} $figures {
        puts "bench-loop-count: $name $values"
    }
    llength [dict get $figures pm_deg]
} -result 10

test bench-loop-decks {each channel runs in its own folder, and no deck sets the supply or temperature} -body {
    readout_loop
    lmap input {in1 in2} {
        set deck [read_text [file join $work loop_tt loop_$input loop.sp]]
        regexp -line {^\.(temp|param\s+vdd)} $deck
    }
} -result {0 0}

test bench-loop-channels {the two channels of the readout read the same margins within 0.1 deg} -body {
    set margins [dict get [readout_loop] pm_deg]
    lmap first [lrange $margins 0 4] second [lrange $margins 5 9] {expr {abs($first - $second) < 0.1}}
} -result {1 1 1 1 1}

test bench-loop-reset {the reset margin of channel 1 is within 3 deg of the loop bench on readout_ota} -body {
    set reference [loop_bench [file join $work ota_tt] [file join $root design readout_ota.spice]]
    set readout [lindex [dict get [readout_loop] pm_deg] 4]
    set alone [lindex [dict get $reference pm_deg] 4]
    puts "bench-loop-reset: readout $readout deg, readout_ota alone $alone deg"
    list [expr {abs($readout - $alone) <= 3}] $readout $alone
} -match glob -result {1 *}

test bench-psrr {the psrr bench prints both channels, and the CDS factor at 1 MHz and 300 ns is 4.18 dB} -body {
    lassign [bench_command [tt_settings [file join $work psrr_tt]] psrr] status output
    if {$status} {
        error "bench psrr failed: $output"
    }
    puts "bench-psrr: [join [split $output \n] {, }]"
    set figures [habsize::spice::figures $output {psr_ac_db db_1mhz}]
    set factor [expr {20 * log10(2 * sin($pi * 1e6 * 300e-9))}]
    lmap ac [dict get $figures psr_ac_db] cds [dict get $figures db_1mhz] {
        expr {abs($ac - $factor - $cds) < 0.01}
    }
} -result {1 1}

# The readout refused: ibias at a tenth moves vcp by about 260 mV and vcn
# by 170 mV, and a reset that never closes leaves the OTA output at a rail
proc tenth_ibias {} {
    global work bench_params
    set params [file join $work params_tenth.spice]
    set text [read_text $bench_params]
    if {[regsub -line {(^\.param\M.*\mibias=)(\S+)} $text {\1{\2/10}} text] != 1} {
        error "[file tail $bench_params] has no single ibias parameter"
    }
    write_text $params $text
    return $params
}

foreach bench {loop psrr noise} {
    test bench-$bench-tenth "the $bench bench refuses the readout with ibias at a tenth, naming vcp and vcn" -body {
        lassign [bench_command [tt_settings [file join $work tenth_$bench]] $bench -params [tenth_ibias]] status output
        puts "bench-$bench-tenth: $output"
        list $status [string match {*bias check: vcp * V against its diode copy * V*} $output] \
            [string match {*bias check: vcn * V against its diode copy * V*} $output]
    } -result {1 1 1}
}

# The review's random draw (design review P1), planted from its patch: the
# row has no figure, because the bench's operating-point check refuses, and
# sign-off counts a refused run as no catch, so the case is held here.
test bench-loop-mnb3 {the loop bench refuses the readout with MNB3's gate on vdd} -body {
    set copy [file join $work mnb3_vdd]
    file delete -force $copy
    file mkdir [file join $copy design] [file join $copy layout]
    file copy [file join $root design readout.spice] [file join $copy design]
    file copy [file join $root layout readout.py] [file join $copy layout]
    exec patch -p1 -s -d $copy -i [file join $root tests faults mnb3_vdd.patch]
    set netlist [file join $copy readout_schematic.spice]
    write_text $netlist "[read_text [file join $copy design readout.spice]]\n[read_text [file join $root design readout_channel.spice]]"
    set settings [dict replace [tt_settings [file join $work mnb3_vdd_loop]] SIGNOFF_NETLIST $netlist]
    lassign [bench_command $settings loop] status output
    puts "bench-loop-mnb3: $output"
    list $status [regexp {bias check: vcp [0-9.e+-]+ V against its diode copy} $output] [regexp {pm_deg} $output]
} -result {1 1 0}

test bench-loop-reset-open {the loop bench refuses a readout whose reset never closes} -body {
    set netlist [file join $work reset_open.spice]
    set text [read_text [schematic_netlist]]
    if {[regsub -line {^(XMRST ota) rst_on (in vss)} $text {\1 vss \2} text] != 1} {
        error "the channel has no single XMRST on rst_on"
    }
    write_text $netlist $text
    set settings [dict replace [tt_settings [file join $work reset_open]] SIGNOFF_NETLIST $netlist]
    lassign [bench_command $settings loop] status output
    puts "bench-loop-reset-open: $output"
    list $status [regexp -all {bias check: the OTA output of in[12] [0-9.e+-]+ V against vref 0.3 V} $output] \
        [regexp {bias check: (pbias|vcp|vcn)} $output]
} -result {1 2 0}

# One channel with a bias of its own: the same OTA as readout_ota alone, so
# the cut loop must read what bench/loop.sp reads
test bench-loop-cut {a one-channel readout with a one-unit bias reads the margins of readout_ota within 0.5 deg} -body {
    set ota [habsize::sizes::read [file join $root design readout_ota.sizes.json]]
    set channel [habsize::sizes::read [file join $root design readout_channel.sizes.json]]
    dict set channel pbias_units 1
    set readout [habsize::netlist::readout $ota $channel test]
    set readout [regsub -line {^Xch2 .*$} $readout {}]
    set readout [string map {" in1 in2 out1 out2 " " in1 out1 "} $readout]
    set netlist [file join $work one_channel.spice]
    write_text $netlist "$readout\n[read_text [file join $root design readout_channel.spice]]"
    set settings [dict replace [tt_settings [file join $work one_channel]] SIGNOFF_NETLIST $netlist]
    lassign [bench_command $settings loop -inputs in1] status output
    if {$status} {
        error "bench loop failed: $output"
    }
    set cut [dict get [habsize::spice::figures $output {pm_deg}] pm_deg]
    set alone [dict get [loop_bench [file join $work ota_alone] [file join $root design readout_ota.spice]] pm_deg]
    puts "bench-loop-cut: cut $cut, readout_ota alone $alone"
    lmap first $cut second $alone {expr {abs($first - $second) <= 0.5}}
} -result {1 1 1 1 1}

cleanupTests
