# Phase sequencer: stand-alone testbench, Verilator build and edge times through d_cosim
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test sequencer]

# The bench's clock: tick 0 of the first cycle begins at 20 ns
set first_tick_ns 20
set tick_ns 20
set cycle_ticks 50
set edge_ticks {sample_rise_ns 6 rst_fall_ns 8 clamp_fall_ns 13 xfer_rise_ns 15 sample_fall_ns 28}

# Edge times of the second cycle in ns, from the phase table
proc second_cycle_edges {} {
    global first_tick_ns tick_ns cycle_ticks edge_ticks
    set edges {}
    dict for {name tick} $edge_ticks {
        dict set edges $name [expr {$first_tick_ns + ($cycle_ticks + $tick) * $tick_ns}]
    }
    return $edges
}

# Edges measured more than limit from the table, with both times
proc edge_misses {expected measured limit} {
    set misses {}
    dict for {name want} $expected {
        if {![dict exists $measured $name]} {
            error "edge $name not measured"
        }
        set got [number $name [dict get $measured $name]]
        if {abs($got - $want) > $limit} {
            lappend misses $name $want $got
        }
    }
    return $misses
}

# make in the project's root; an error carries make's output
proc make_target {args} {
    global root
    if {[auto_execok make] eq ""} {
        error "make not found on PATH"
    }
    exec make -C $root {*}$args 2>@1
}

# Deck from a template in tests/cases with $ROOT filled in. The sequencer
# include is copied beside it with $ROOT filled in too, because ngspice does
# not expand $ROOT in the library path.
proc sequencer_deck {template folder} {
    global root cases
    file mkdir $folder
    set include [file join $folder sequencer.inc]
    write_text $include [string map [list {$ROOT} $root] [read_text [file join $root bench sequencer.inc]]]
    set deck [read_text [file join $cases $template]]
    if {[string first {$ROOT/bench/sequencer.inc} $deck] < 0} {
        error "$template does not include \$ROOT/bench/sequencer.inc"
    }
    set deck [string map [list {$ROOT/bench/sequencer.inc} $include {$ROOT} $root] $deck]
    set path [file join $folder $template]
    write_text $path $deck
    return $path
}

# The testbench target on a copy of the sequencer source in its own folder,
# changed by a script on its text; an error carries make's output
proc testbench_on_copy {name change} {
    global root work
    set folder [file join $work $name]
    file delete -force $folder
    set text [read_text [file join $root rtl phase_sequencer.v]]
    set path [file join $folder rtl phase_sequencer.v]
    write_text $path [apply [list text $change] $text]
    make_target sequencer-test SEQUENCER_SRC=$path SEQUENCER_OUT=[file join $folder build]
}

# Table and comparison
test sequencer-edges {second-cycle edge times follow the phase table} -body {
    second_cycle_edges
} -result {sample_rise_ns 1140 rst_fall_ns 1180 clamp_fall_ns 1280 xfer_rise_ns 1320 sample_fall_ns 1580}

set sample_edges {sample_rise_ns 1140 rst_fall_ns 1180 clamp_fall_ns 1280 xfer_rise_ns 1320 sample_fall_ns 1580}

test sequencer-misses-none {edges within 1 ns on either side pass} -body {
    edge_misses $sample_edges {sample_rise_ns 1140.99 rst_fall_ns 1179.01 clamp_fall_ns 1280
        xfer_rise_ns 1320.5 sample_fall_ns 1579.5} 1
} -result {}

test sequencer-misses-late {an edge 1.01 ns late is a miss} -body {
    edge_misses $sample_edges {sample_rise_ns 1140 rst_fall_ns 1180 clamp_fall_ns 1281.01
        xfer_rise_ns 1320 sample_fall_ns 1580} 1
} -result {clamp_fall_ns 1280 1281.01}

test sequencer-misses-early {an edge 1.01 ns early is a miss} -body {
    edge_misses $sample_edges {sample_rise_ns 1138.99 rst_fall_ns 1180 clamp_fall_ns 1280
        xfer_rise_ns 1320 sample_fall_ns 1580} 1
} -result {sample_rise_ns 1140 1138.99}

test sequencer-misses-missing {an edge that was not measured is an error} -body {
    edge_misses $sample_edges {sample_rise_ns 1140 rst_fall_ns 1180 clamp_fall_ns 1280
        sample_fall_ns 1580} 1
} -returnCodes error -result {edge xfer_rise_ns not measured}

test sequencer-misses-garbled {an edge time that is no number is an error} -body {
    edge_misses $sample_edges {sample_rise_ns 1140 rst_fall_ns 1l80 clamp_fall_ns 1280
        xfer_rise_ns 1320 sample_fall_ns 1580} 1
} -returnCodes error -result {rst_fall_ns: '1l80' is not a number}

# Stand-alone testbench
test sequencer-testbench {the Icarus testbench passes on the design} -body {
    set output [make_target sequencer-test]
    puts $output
    regexp -line {^PASS$} $output
} -result 1

test sequencer-testbench-garbled {a syntax error in the source fails the testbench target} -body {
    testbench_on_copy garbled {
        if {![regsub {endmodule} $text {endmodul} text]} {
            error "no endmodule to garble"
        }
        return $text
    }
} -returnCodes error -match glob -result {*syntax error*}

test sequencer-testbench-missing {a missing source fails the testbench target} -body {
    set folder [file join $work missing]
    make_target sequencer-test SEQUENCER_SRC=[file join $folder phase_sequencer.v] \
        SEQUENCER_OUT=[file join $folder build]
} -returnCodes error -match glob -result {*phase_sequencer.v: No such file*}

test sequencer-testbench-guard-short {a guard one tick short fails the testbench} -body {
    testbench_on_copy guard_short {
        if {![regsub {GUARD        = 5} $text {GUARD        = 4} text]} {
            error "no GUARD default to change"
        }
        return $text
    }
} -returnCodes error -match glob -result {*FAIL table cycle 1: guard rst to clamp is 4 ticks, expected 5*}

test sequencer-testbench-guard-long {a guard one tick long fails the testbench} -body {
    testbench_on_copy guard_long {
        if {![regsub {GUARD        = 5} $text {GUARD        = 6} text]} {
            error "no GUARD default to change"
        }
        return $text
    }
} -returnCodes error -match glob -result {*FAIL table cycle 1: guard rst to clamp is 6 ticks, expected 5*}

test sequencer-testbench-sync-reset {a counter that ignores the asynchronous reset fails the testbench} -body {
    testbench_on_copy sync_reset {
        if {![regsub {posedge clk or negedge arst_n} $text {posedge clk} text]} {
            error "no asynchronous counter reset to remove"
        }
        return $text
    }
} -returnCodes error -match glob -result {*FAIL table in reset at * ns: counter is 24, expected 0*}

test sequencer-testbench-clamp-early {the clamp_early fault fails the testbench on phase order} -body {
    if {[auto_execok patch] eq ""} {
        error "patch not found on PATH"
    }
    set folder [file join $work clamp_early]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy [file join $root rtl phase_sequencer.v] [file join $folder rtl]
    exec patch -p1 -d $folder -i [file join $root tests faults clamp_early.patch] 2>@1
    make_target sequencer-test SEQUENCER_SRC=[file join $folder rtl phase_sequencer.v] \
        SEQUENCER_OUT=[file join $folder build]
} -returnCodes error -match glob -result {*FAIL table cycle 1: phase order: clamp falls at tick 6, not after rst falls at tick 8*}

# Through d_cosim
test sequencer-build-garbled {a syntax error in the source fails the Verilator build} -body {
    set folder [file join $work build_garbled]
    file delete -force $folder
    set path [file join $folder rtl phase_sequencer.v]
    set text [read_text [file join $root rtl phase_sequencer.v]]
    if {![regsub {endmodule} $text {endmodul} text]} {
        error "no endmodule to garble"
    }
    write_text $path $text
    make_target sequencer SEQUENCER_SRC=$path SEQUENCER_OUT=[file join $folder build]
} -returnCodes error -match glob -result {*syntax error*}

test sequencer-smoke {second-cycle edges through d_cosim within 1 ns of the table} -body {
    make_target sequencer
    set folder [file join $work smoke]
    file delete -force $folder
    set deck [sequencer_deck sequencer_smoke.sp $folder]
    set figures [habsize::spice::figures [habsize::spice::run $deck $folder] [dict keys $edge_ticks]]
    set measured [dict map {name values} $figures {
        if {[llength $values] != 1} {
            error "$name printed [llength $values] times"
        }
        lindex $values 0
    }]
    puts "sequencer smoke: $measured"
    edge_misses [second_cycle_edges] $measured 1
} -result {}

cleanupTests
