# Half-size dummies of the reset and clamp switches
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test dummies]
file delete -force $work
file mkdir $work

set base [file join $cases dummies_readout.spice]
set schematic [list [file join $root design readout.spice] [file join $root design readout_channel.spice]]

# A copy of the two-channel case with some device lines edited: each edit
# is a device, the text to find in its line and the text to put there; no
# text to find drops the line
proc variant {name edits} {
    global base work
    set lines [split [read_text $base] \n]
    foreach {device from to} $edits {
        set index [lsearch -regexp $lines "^$device\\s"]
        if {$index < 0} {
            error "[file tail $base] has no line $device"
        }
        set line [lindex $lines $index]
        if {$from eq ""} {
            set lines [lreplace $lines $index $index]
            continue
        }
        if {[string first $from $line] < 0} {
            error "line $device has no '$from'"
        }
        lset lines $index [string map [list $from $to] $line]
    }
    set path [file join $work dummies_$name.spice]
    write_text $path [join $lines \n]
    return $path
}

proc failures {path {cell readout}} {
    dict get [habsize::dummies::check $path $cell] failures
}

# bin/habsize check dummies; returns the exit status and the output
proc check_command {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin habsize] check dummies {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [string trim $output]
}

# Extracted netlists
test dummies-pass {both channels' dummies are found through pieces, wire resistors and split fingers} -body {
    habsize::dummies::check $base readout
} -result {lines {{xch1 reset: switch 8 um on xch1_rst_on, dummy 4 um on xch1_rst_b across in1} {xch1 clamp: switch 2 um on xch1_clamp_on, dummy 1 um on xch1_clamp_b across xch1_x} {xch2 reset: switch 8 um on xch2_rst_on, dummy 4 um on xch2_rst_b across in2} {xch2 clamp: switch 2 um on xch2_clamp_on, dummy 1 um on xch2_clamp_b across xch2_x}} failures {}}

test dummies-channel {one channel's cell has no prefix, and its input is in} -body {
    habsize::dummies::check [file join $cases dummies_channel.spice] readout_channel
} -result {lines {{readout_channel reset: switch 8 um on rst_on, dummy 4 um on rst_b across in} {readout_channel clamp: switch 2 um on clamp_on, dummy 1 um on clamp_b across x}} failures {}}

test dummies-command-pass {the command prints a line a switch and channel and exits 0} -body {
    check_command -netlist $base -cell readout
} -result {0 {xch1 reset: switch 8 um on xch1_rst_on, dummy 4 um on xch1_rst_b across in1
xch1 clamp: switch 2 um on xch1_clamp_on, dummy 1 um on xch1_clamp_b across xch1_x
xch2 reset: switch 8 um on xch2_rst_on, dummy 4 um on xch2_rst_b across in2
xch2 clamp: switch 2 um on xch2_clamp_on, dummy 1 um on xch2_clamp_b across xch2_x}}

test dummies-clamp-missing {a channel without its clamp dummy fails} -body {
    habsize::dummies::check [variant clamp_missing {X33 {} {}}] readout
} -result {lines {{xch1 reset: switch 8 um on xch1_rst_on, dummy 4 um on xch1_rst_b across in1} {xch1 clamp: switch 2 um on xch1_clamp_on, dummy 1 um on xch1_clamp_b across xch1_x} {xch2 reset: switch 8 um on xch2_rst_on, dummy 4 um on xch2_rst_b across in2} {xch2 clamp: switch 2 um on xch2_clamp_on, no dummy}} failures {{dummy check: xch2 clamp: no dummy across xch2_x}}}

test dummies-command-fail {the command prints what it found and exits 1 naming each failure} -body {
    check_command -netlist [variant two_failures {X33 {} {} X10 w=2u w=4u X11 w=2u w=4u}] -cell readout
} -result {1 {xch1 reset: switch 8 um on xch1_rst_on, dummy 8 um on xch1_rst_b across in1
xch1 clamp: switch 2 um on xch1_clamp_on, dummy 1 um on xch1_clamp_b across xch1_x
xch2 reset: switch 8 um on xch2_rst_on, dummy 4 um on xch2_rst_b across in2
xch2 clamp: switch 2 um on xch2_clamp_on, no dummy
habsize: dummy check: xch1 reset: dummy x10 x11 is 8 um against the switch's 8 um, not half (4 um within 1 %)
dummy check: xch2 clamp: no dummy across xch2_x}}

test dummies-full-size {a dummy as wide as its switch fails} -body {
    failures [variant full_size {X10 w=2u w=4u X11 w=2u w=4u}]
} -result {{dummy check: xch1 reset: dummy x10 x11 is 8 um against the switch's 8 um, not half (4 um within 1 %)}}

# The reset dummy's two fingers at a fraction of the 8 um switch each;
# half is 4 um, and 1 % of it is 0.04 um
foreach {name finger fraction outcome} {
    0.51 2.04u 0.51 fails
    0.49 1.96u 0.49 fails
    0.506 2.024u 0.506 fails
    0.494 1.976u 0.494 fails
    0.504 2.016u 0.504 passes
    0.496 1.984u 0.496 passes
} {
    test dummies-width-$name "a dummy at $fraction of its switch's width $outcome" -body {
        failures [variant width_$name [list X10 w=2u w=$finger X11 w=2u w=$finger]]
    } -result [expr {$outcome eq "passes" ? {} :
        "{dummy check: xch1 reset: dummy x10 x11 is [expr {8 * $fraction}] um against the switch's 8 um, not half (4 um within 1 %)}"}]
}

test dummies-width-half {uneven fingers that sum to exactly half pass} -body {
    failures [variant width_half {X10 w=2u w=2.5u X11 w=2u w=1.5u}]
} -result {}

test dummies-own-phase {a dummy gated by its switch's own phase fails, and counts as no second switch} -body {
    failures [variant own_phase {X10 xch1_rst_b__a_120_40t4 xch1_rst_on__a_160_40t2 X11 xch1_rst_b__a_120_40t5 xch1_rst_on__a_160_40t3}]
} -result {{dummy check: xch1 reset: dummy x10 x11 gated by xch1_rst_on, not xch1_rst_b}}

test dummies-other-side {a dummy with one diffusion on the OTA side fails} -body {
    failures [variant other_side {X30 in2__label6xt3 xch2_ota__a_400_990t1}]
} -result {{dummy check: xch2 reset: dummy x30 from in2 to xch2_ota, not both diffusions on in2}}

test dummies-other-node {a dummy with one diffusion on vss fails} -body {
    failures [variant other_node {X33 {xch2_x__a_300_970t2 vss__label1xt17 sg13} {vss__label1xt3 vss__label1xt17 sg13}}]
} -result {{dummy check: xch2 clamp: dummy x33 from xch2_x to vss, not both diffusions on xch2_x}}

test dummies-split {a dummy with one finger on vdc reads as two dummies and fails} -body {
    failures [variant split {X14 {xch1_x__a_300_70t3 vss__label1xt9} {vdc__label4xt2 vss__label1xt9}}]
} -result {{dummy check: xch1 clamp: 2 dummies (x13, x14), not one}}

test dummies-pmos {a PMOS dummy fails} -body {
    failures [variant pmos {X33 sg13_lv_nmos sg13_lv_pmos}]
} -result {{dummy check: xch2 clamp: dummy x33 is sg13_lv_pmos, not an NMOS}}

test dummies-no-switch {a channel with nothing gated by its clamp phase fails} -body {
    failures [variant no_switch {X12 xch1_clamp_on__a_260_40t2 clamp__label10xt5}]
} -result {{dummy check: xch1 clamp: no switch gated by xch1_clamp_on}}

test dummies-switch-off-node {a clamp switch that does not reach x fails} -body {
    failures [variant switch_off_node {X12 xch1_x__a_300_70t0 xch1_y}]
} -result {{dummy check: xch1 clamp: switch x12 from xch1_y to vdc, not on xch1_x}}

test dummies-two-switches {a second device group gated by the reset phase fails} -body {
    failures [variant two_switches {X36 {pre_layout=0} "pre_layout=0\nX40 xch2_ota__a_400_990t1 xch2_rst_on__a_160_940t2 out2 vss sg13_lv_nmos w=1u l=0.13u"}]
} -result {{dummy check: xch2 reset: 2 switches gated by xch2_rst_on (x29, x40), not one}}

# The wire resistor that joins xch2's reset dummy gate to xch2_rst_b
test dummies-wire-below {a 999.9 kohm wire still joins the dummy's gate to its phase} -body {
    failures [variant wire_below {Rw21 90.1 999.9k}]
} -result {}

test dummies-wire-limit {a 1 Mohm resistor is no wire, so the dummy's gate is on a net of its own} -body {
    failures [variant wire_limit {Rw21 90.1 1Meg}]
} -result {{dummy check: xch2 reset: dummy x30 gated by net_131_7_942_3, not xch2_rst_b}}

# Inputs that can't be read
test dummies-missing-file {a missing netlist fails} -body {
    check_command -netlist [file join $cases no_such_dummies.spice] -cell readout
} -match glob -result {1 {habsize: netlist *no_such_dummies.spice: not found}}

test dummies-cut-line {a device line cut short fails} -body {
    failures [variant cut_line {X14 { vss__label1xt9 sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0} {}}]
} -returnCodes error -result {cell readout: x14 is of xch1_x__a_300_70t3, which is neither a .subckt of the netlist nor a device of the kit}

test dummies-three-terminals {a MOS line with a terminal missing fails} -body {
    failures [variant three_terminals {X11 {in1__label3xt8 } {}}]
} -returnCodes error -result {MOS x11 has 3 terminals, not 4}

test dummies-garbled-width {a width that is no number fails} -body {
    failures [variant garbled_width {X10 w=2u w=2.u0}]
} -returnCodes error -result {x10: w '2.u0' is not a number}

test dummies-garbled-brace {an unbalanced brace fails with its line} -body {
    failures [variant garbled_brace {X10 w=2u w=\{2u}]
} -returnCodes error -match glob -result {netlist *dummies_garbled_brace.spice, line 15: unbalanced braces or quotes}

test dummies-garbled-capacitor {a capacitor value that is no number fails} -body {
    failures [variant garbled_capacitor {Cw2 0.84f 0.8.4f}]
} -returnCodes error -result {capacitor cw2: value '0.8.4f' is not a number}

test dummies-unknown-cell {a cell other than readout and readout_channel fails} -body {
    failures $base readout_ota
} -returnCodes error -result {dummy check: cell 'readout_ota' is none of readout, readout_channel}

test dummies-usage {the command without a cell is a usage error} -body {
    lindex [check_command -netlist $base] 0
} -result 2

# The committed schematic
test dummies-schematic {the readout's schematic passes, read as two files} -body {
    check_command -netlist $schematic -cell readout
} -result {0 {xch1 reset: switch 8 um on xch1_rst_on, dummy 4 um on xch1_rst_b across in1
xch1 clamp: switch 2 um on xch1_clamp_on, dummy 1 um on xch1_clamp_b across xch1_x
xch2 reset: switch 8 um on xch2_rst_on, dummy 4 um on xch2_rst_b across in2
xch2 clamp: switch 2 um on xch2_clamp_on, dummy 1 um on xch2_clamp_b across xch2_x}}

test dummies-schematic-joined {the readout's schematic passes as one joined file} -body {
    failures [schematic_netlist]
} -result {}

test dummies-schematic-channel {the channel's schematic passes for cell readout_channel} -body {
    habsize::dummies::check [lindex $schematic 1] readout_channel
} -result {lines {{readout_channel reset: switch 8 um on rst_on, dummy 4 um on rst_b across in} {readout_channel clamp: switch 2 um on clamp_on, dummy 1 um on clamp_b across x}} failures {}}

test dummies-schematic-half {the readout without its channel's file fails, naming the instance} -body {
    failures [lindex $schematic 0]
} -returnCodes error -result {cell readout: xch1 is of readout_channel, which is neither a .subckt of the netlist nor a device of the kit}

test dummies-schematic-twice {a subcircuit defined in two files fails} -body {
    failures [list {*}$schematic [lindex $schematic 1]]
} -returnCodes error -match glob -result {netlist *readout_channel.spice: .subckt readout_ota_core is defined in *readout_channel.spice already}

test dummies-schematic-small-dummy {the schematic with the reset dummy at 4.1 um fails} -body {
    set path [file join $work channel_small.spice]
    set text [read_text [lindex $schematic 1]]
    if {[regsub -line {^(XMRSTD in rst_b in vss sg13_lv_nmos) w=4u} $text {\1 w=4.1u} text] != 1} {
        error "the channel has no single XMRSTD of 4u"
    }
    write_text $path $text
    failures [list [lindex $schematic 0] $path]
} -result {{dummy check: xch1 reset: dummy xch1_xmrstd is 4.1 um against the switch's 8 um, not half (4 um within 1 %)} {dummy check: xch2 reset: dummy xch2_xmrstd is 4.1 um against the switch's 8 um, not half (4 um within 1 %)}}

cleanupTests

# The readout as drawn, from the extraction that make writes before the tests
test dummies-extracted {both channels of the extracted readout have their dummies} -body {
    lindex [check_command -netlist [file join $root build extracted readout.spice] -cell readout] 0
} -result 0
