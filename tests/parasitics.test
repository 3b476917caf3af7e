# Wiring capacitance of the readout channels against their budgets
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test parasitics]
file delete -force $work
file mkdir $work

set channel_case [file join $cases parasitics_channel.spice]
set readout_case [file join $cases parasitics_readout.spice]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# A copy of a case with some text replaced, each from text found in it
proc variant {path name edits} {
    global work
    set text [read_text $path]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "[file tail $path] has no '$from'"
        }
    }
    set copy [file join $work $name.spice]
    write_text $copy [string map $edits $text]
    return $copy
}

# Figures of one channel or shared net in fF, rounded to 0.1 aF
proc femto {result where figure} {
    if {$where eq "shared"} {
        set value [lindex [dict get $result shared $figure] 0]
    } else {
        set value [lindex [dict get $result channels $where $figure] 0]
    }
    format %.4f [expr {$value * 1e15}]
}

proc failures {path cell} {
    lindex [habsize::parasitics::report [habsize::parasitics::measure $path $cell]] 1
}

# bin/habsize parasitics; returns the exit status and the output
proc command {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root bin habsize] parasitics {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test parasitics-inside {a channel just inside every budget passes, each figure the sum of its case's capacitors} -body {
    set result [habsize::parasitics::measure $channel_case readout_channel]
    list [lmap figure {x_shunt out_shunt across_cf x_out} {femto $result readout_channel $figure}] \
        [femto $result shared vcn] [femto $result shared pbias] \
        [failures $channel_case readout_channel]
} -result {{4.9900 4.9900 0.9900 0.5000} 1.5000 2.3000 {}}

test parasitics-x-past {5.01 fF on x fails the x budget alone} -body {
    failures [variant $channel_case x_past {"vdc x__a_200_60t0 1.49f" "vdc x__a_200_60t0 1.51f"}] readout_channel
} -result {{parasitics check: shunt on x of readout_channel is 5.01 fF, over its budget of 5.00 fF}}

test parasitics-output-past {5.01 fF on the output fails the output budget alone} -body {
    failures [variant $channel_case out_past {"out__label2xt0 1.49e-15" "out__label2xt0 1.51e-15"}] readout_channel
} -result {{parasitics check: shunt on the output of readout_channel is 5.01 fF, over its budget of 5.00 fF}}

test parasitics-cf-past {1.01 fF across Cf fails the Cf budget alone} -body {
    failures [variant $channel_case cf_past {"in__label0xt2 0.39e-15" "in__label0xt2 0.41e-15"}] readout_channel
} -result {{parasitics check: across Cf of readout_channel is 1.01 fF, over its budget of 1.00 fF}}

test parasitics-worst {two unequal channels: each budget names the worse one} -body {
    lassign [habsize::parasitics::report [habsize::parasitics::measure $readout_case readout]] text failures
    list [regexp -all -inline -line {^.*: worst .*$} $text] $failures
} -result {{{shunt on x: worst 5.01 fF (xch2) against at most 5.00 fF, exceeded} {shunt on the output: worst 5.01 fF (xch1) against at most 5.00 fF, exceeded} {across Cf: worst 1.01 fF (xch2) against at most 1.00 fF, exceeded}} {{parasitics check: shunt on x of xch2 is 5.01 fF, over its budget of 5.00 fF} {parasitics check: shunt on the output of xch1 is 5.01 fF, over its budget of 5.00 fF} {parasitics check: across Cf of xch2 is 1.01 fF, over its budget of 1.00 fF}}}

test parasitics-worst-swapped {the same channels in the other order: the worst moves with them} -body {
    set swapped [variant $readout_case swapped {xch1 xch2 xch2 xch1 in1 in2 in2 in1 out1 out2 out2 out1}]
    set result [habsize::parasitics::measure $swapped readout]
    lassign [habsize::parasitics::report $result] text failures
    list [lmap figure {x_shunt out_shunt across_cf x_out} {femto $result xch1 $figure}] \
        [regexp -all -inline -line {^.*: worst .*$} $text]
} -result {{5.0100 4.8000 1.0100 0.3000} {{shunt on x: worst 5.01 fF (xch1) against at most 5.00 fF, exceeded} {shunt on the output: worst 5.01 fF (xch2) against at most 5.00 fF, exceeded} {across Cf: worst 1.01 fF (xch1) against at most 1.00 fF, exceeded}}}

test parasitics-missing {a netlist that is not there fails} -body {
    habsize::parasitics::measure [file join $work no_such.spice] readout_channel
} -returnCodes error -match glob -result "netlist */no_such.spice: not found"

test parasitics-garbled {a C line with a value that is no number fails and names it} -body {
    habsize::parasitics::measure [variant $channel_case garbled {"Cw3 x__a_200_60t1 out__label2xt0 0.5e-15" "Cw3 x__a_200_60t1 out__label2xt0 0,5e-15"}] readout_channel
} -returnCodes error -match glob -result "netlist *garbled.spice: capacitor cw3: value '0,5e-15' is not a number"

test parasitics-no-x {a channel without its x node fails instead of reading zero} -body {
    habsize::parasitics::measure [variant $channel_case no_x {" x " " xn " x__a_200 xn__a_200}] readout_channel
} -returnCodes error -match glob -result "netlist *no_x.spice: cell readout_channel has no net x (node x of readout_channel)"

test parasitics-no-wiring {a netlist without bare C elements fails} -body {
    set lines [lsearch -all -inline -not -regexp [split [read_text $channel_case] \n] {^Cw}]
    set path [file join $work no_wiring.spice]
    write_text $path [join $lines \n]
    habsize::parasitics::measure $path readout_channel
} -returnCodes error -match glob -result "netlist *no_wiring.spice: cell readout_channel has no wiring capacitors*"

test parasitics-wrong-cell {a cell that is not a readout fails} -body {
    habsize::parasitics::measure $channel_case readout_ota
} -returnCodes error -result "parasitics: cell 'readout_ota' is none of readout, readout_channel"

test parasitics-plate-parts {each figure's plate-edge part comes from the capacitors on its nets} -body {
    set result [habsize::parasitics::measure $channel_case readout_channel]
    set cf [habsize::parasitics::plate_edges 18.2 18.2]
    set cc [habsize::parasitics::plate_edges 25.77 25.77]
    set ch [habsize::parasitics::plate_edges 18.03 18.03]
    set expected [dict create \
        x_shunt [dict get $cc top_substrate] \
        out_shunt [expr {[dict get $ch top_bottom] + [dict get $ch top_substrate]}] \
        across_cf [dict get $cf top_bottom] \
        x_out 0.0]
    set wrong {}
    dict for {figure value} $expected {
        set found [lindex [dict get $result channels readout_channel $figure] 1]
        if {abs($found - $value) > 1e-21} {
            lappend wrong "$figure $found against $value"
        }
    }
    set wrong
} -result {}

test parasitics-command {bin/habsize parasitics exits 1 past a budget and 0 inside, with the table either way} -body {
    lassign [command -netlist $channel_case -cell readout_channel] inside_status inside
    lassign [command -netlist [variant $channel_case x_past {"vdc x__a_200_60t0 1.49f" "vdc x__a_200_60t0 1.51f"}] \
        -cell readout_channel] past_status past
    lassign [command -netlist $channel_case] usage_status usage
    list $inside_status [regexp {shunt on x: worst 4.99 fF \(readout_channel\) against at most 5.00 fF, met} $inside] \
        $past_status [regexp {habsize: parasitics check: shunt on x of readout_channel is 5.01 fF} $past] \
        [regexp {^figure +channel +wiring fF} $past] $usage_status
} -result {0 1 1 1 1 2}

# The plate-edge estimate against Magic's extraction of one PCell alone, in
# the kit's setup. The estimate agrees within 0.1 %, and the plain product of
# perimeter and edge coefficient would be 3.8 times the top-to-bottom figure.
test parasitics-plate-magic {plate edges from the closed-form calculation within 5 % of Magic on an 18.2 um cmim (Cf)} -body {
    set gds [file join $work mim.gds]
    set spice [file join $work mim.spice]
    exec env KLAYOUT_PATH=[file join $pdk_root ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r [file join $cases parasitics_mim.py] -rd w=18.2 -rd l=18.2 -rd out=$gds 2>@1
    set script [join [list "gds read $gds" "load mim" "select top cell" "extract path $work" "extract all" \
        "ext2spice lvs" "ext2spice cthresh 0" "ext2spice -p $work -o $spice" "quit -noprompt"] \n]
    set previous [pwd]
    cd $work
    try {
        exec magic -dnull -noconsole -rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            << $script > [file join $work magic.log] 2>@1
    } finally {
        cd $previous
    }

    set flat [habsize::cut::flatten [habsize::cut::parse $spice] mim]
    set caps [dict create]
    set others {}
    foreach element [dict get $flat elements] {
        if {[dict get $element kind] ne "c"} continue
        set nodes [dict get $element nodes]
        foreach node $nodes {
            if {$node ni {top bot} && $node ni $others} {
                lappend others $node
            }
        }
        set pair [lmap node $nodes {expr {$node in {top bot} ? $node : "substrate"}}]
        dict set caps [lsort $pair] [habsize::cut::number [lindex [dict get $element tail] 0]]
    }
    if {[llength $others] != 1} {
        error "Magic's netlist has [llength $others] nodes besides the plates: $others"
    }
    set hand [habsize::parasitics::plate_edges 18.2 18.2]
    set compared {}
    foreach {name pair} {top_bottom {bot top} top_substrate {substrate top} bottom_substrate {bot substrate}} {
        if {![dict exists $caps $pair]} {
            error "Magic's netlist has no capacitor between [join $pair { and }]"
        }
        set extracted [dict get $caps $pair]
        lappend compared [list $name [within [dict get $hand $name] $extracted 0.05]]
    }
    set compared
} -result {{top_bottom 1} {top_substrate 1} {bottom_substrate 1}}

cleanupTests

# The readout as drawn, from the extraction that make writes before the tests
test parasitics-design {the extracted readout keeps every budget} -body {
    lassign [command -netlist [file join $root build extracted readout.spice] -cell readout] status output
    puts "parasitics-design:\n$output"
    set status
} -result 0
