# Channel and readout netlists and the spec settings they take
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test channel]
file delete -force $work
file mkdir $work
set spec_file [file join $root specs readout.tcl]

proc spec_variant {name pattern line} {
    global work spec_file
    set text [read_text $spec_file]
    if {[regsub -line $pattern $text $line text] != 1} {
        error "spec has no single line like '$pattern'"
    }
    set path [file join $work $name.tcl]
    write_text $path $text
    return $path
}

proc design_sizes {} {
    global root
    list [habsize::sizes::read [file join $root design readout_ota.sizes.json]] \
        [habsize::sizes::read [file join $root design readout_channel.sizes.json]]
}

# Instance lines of a subcircuit in a netlist text, as name -> words
proc subckt_lines {text cell} {
    set inside 0
    set lines [dict create]
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $cell " $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            dict set lines $name $rest
        }
    }
    return $lines
}

proc channel_lines {} {
    lassign [design_sizes] ota channel
    subckt_lines [habsize::netlist::channel $ota $channel test] readout_channel
}

# Switches and their dummies
test channel-reset-dummy {the reset dummy is half the switch, shorted on the input node, driven opposite to the switch} -body {
    set lines [channel_lines]
    lassign [dict get $lines MRST] drain gate source
    lassign [dict get $lines MRSTD] dummy_drain dummy_gate dummy_source
    regexp {w=(\S+)u} [dict get $lines MRST] -> width
    regexp {w=(\S+)u} [dict get $lines MRSTD] -> dummy_width
    list $drain $gate $source $dummy_drain $dummy_gate $dummy_source [expr {double($dummy_width) / $width}]
} -result {ota rst_on in in rst_b in 0.5}

test channel-clamp-dummy {the clamp dummy is half the clamp, shorted on X, driven opposite to the clamp} -body {
    set lines [channel_lines]
    regexp {w=(\S+)u} [dict get $lines MCL] -> width
    regexp {w=(\S+)u} [dict get $lines MCLD] -> dummy_width
    list {*}[lrange [dict get $lines MCL] 0 2] {*}[lrange [dict get $lines MCLD] 0 2] [expr {double($dummy_width) / $width}]
} -result {x clamp_on vdc x clamp_b x 0.5}

test channel-phases {each phase passes two inverters: the switch on the second, in phase, the dummy on the first} -body {
    set lines [channel_lines]
    lmap name {MNRST1 MPRST1 MNRST2 MPRST2 MNCL2 MNSA2} {lrange [dict get $lines $name] 0 1}
} -result {{rst_b rst} {rst_b rst} {rst_on rst_b} {rst_on rst_b} {clamp_on clamp_b} {sample_on sample_b}}

test channel-plates {Cf and Cc keep their bottom plates on the OTA output, Ch on vss} -body {
    set lines [channel_lines]
    lmap name {CF CC CH} {lrange [dict get $lines $name] 0 1}
} -result {{in ota} {x ota} {out vss}}

test channel-ota-core {the channel's OTA has no bias devices and takes nbias for the sinks} -body {
    lassign [design_sizes] ota channel
    set core [subckt_lines [habsize::netlist::channel $ota $channel test] readout_ota_core]
    list [llength [lsearch -all -regexp [dict keys $core] {^MNB|^MPB}]] [lindex [dict get $core MNS1a] 1]
} -result {0 nbias}

test channel-ota-same {the core and the bias block hold every device of readout_ota once} -body {
    lassign [design_sizes] ota channel
    dict set channel pbias_units 1
    set flat [subckt_lines [habsize::netlist::ota $ota test] readout_ota]
    set core [subckt_lines [habsize::netlist::channel $ota $channel test] readout_ota_core]
    set bias [subckt_lines [habsize::netlist::readout $ota $channel test] readout_bias]
    set split [lsort [concat [dict keys $core] [dict keys $bias]]]
    expr {$split eq [lsort [dict keys $flat]]}
} -result 1

# Shared bias
test readout-pbias-units {the shared bias repeats the pbias branch pbias_units times and the other branches once} -body {
    lassign [design_sizes] ota channel
    dict set channel pbias_units 3
    set bias [subckt_lines [habsize::netlist::readout $ota $channel test] readout_bias]
    lmap prefix {MNB1 MNB2 MNB2C MPB1 MPB2 MNB3} {
        llength [lsearch -all -regexp [dict keys $bias] "^$prefix\[a-z\]+\$"]
    }
} -result {1 3 3 3 1 1}

test readout-channels {both channels share the bias nets and have their own inputs and outputs} -body {
    lassign [design_sizes] ota channel
    set top [subckt_lines [habsize::netlist::readout $ota $channel test] readout]
    list [dict get $top ch1] [dict get $top ch2]
} -result {{in1 out1 vref vdc rst clamp sample ibias pbias vcn vcp vdd vss readout_channel} {in2 out2 vref vdc rst clamp sample ibias pbias vcn vcp vdd vss readout_channel}}

# Ch carries the nominal load and the switch capacitance
test channel-hold-side {Ch is sized for 500 fF less the nominal load and the switch capacitance} -body {
    global root
    set spec [habsize::spec::read [file join $root specs readout.tcl]]
    set values [habsize::size::kit_values ihp-sg13g2]
    set side [dict get [habsize::size::channel $spec $values test] passives ch w]
    set area [dict get $values cmim_area]
    set edge [dict get $values cmim_edge]
    set value [expr {$area * $side * $side + 4 * $edge * $side}]
    # within what half a step of the 10 nm grid moves it
    set step [expr {(2 * $area * $side + 4 * $edge) * 0.005}]
    expr {abs($value - (500e-15 - 2.5e-15 - 56e-15)) <= $step}
} -result 1

# Spec settings of the channel
test spec-load-above {a nominal load above load_max is an error} -body {
    habsize::spec::read [spec_variant load_high {^set load 2.5e-15$} "set load 5.01e-15"]
} -returnCodes error -match glob -result {spec *load_high.tcl: load 5.01e-15 is above load_max}

test spec-load-at {a nominal load equal to load_max reads} -body {
    dict get [habsize::spec::read [spec_variant load_at {^set load 2.5e-15$} "set load 5e-15"]] load
} -result 5e-15

test spec-hold-gone {a load and switch capacitance that leave no hold capacitor are an error} -body {
    habsize::spec::read [spec_variant shunt_all {^set shunt 56e-15$} "set shunt 497.5e-15"]
} -returnCodes error -match glob -result {spec *shunt_all.tcl: load 2.5e-15 leaves no hold capacitor}

test spec-pbias-units {pbias_units must be a whole number of at least 1} -body {
    list [catch {habsize::spec::read [spec_variant units_half {^set pbias_units 6$} "set pbias_units 1.5"]} one] $one \
        [catch {habsize::spec::read [spec_variant units_zero {^set pbias_units 6$} "set pbias_units 0"]} two] $two
} -match glob -result {1 {spec *units_half.tcl: pbias_units '1.5' is not a whole number of at least 1} 1 {spec *units_zero.tcl: pbias_units '0' is not a whole number of at least 1}}

test spec-inverter-key {an inverter without its length is an error} -body {
    habsize::spec::read [spec_variant inverter {^    p \{w 2 l 0.13\}$} "    p \{w 2\}"]
} -returnCodes error -match glob -result {spec *inverter.tcl: inverter p has no 'l'}

test spec-switch-grid {a switch width off the 10 nm grid is an error} -body {
    habsize::spec::read [spec_variant switch_grid {^    clamp  \{w 2 l 0.13\}$} "    clamp  \{w 2.005 l 0.13\}"]
} -returnCodes error -match glob -result {spec *switch_grid.tcl: switch clamp w 2.005 is off the 10 nm grid}

# Sizes file of the channel
test sizes-channel-units {a channel sizes file without pbias_units is an error} -body {
    global root
    set text [read_text [file join $root design readout_channel.sizes.json]]
    set path [file join $work no_units.json]
    write_text $path [regsub -line {^  "pbias_units": .*$\n} $text {}]
    habsize::sizes::read $path
} -returnCodes error -match glob -result {sizes file *no_units.json: 'pbias_units' missing}

test sizes-channel-dummy {a channel sizes file without the clamp dummy is an error} -body {
    global root
    set text [read_text [file join $root design readout_channel.sizes.json]]
    set path [file join $work no_dummy.json]
    write_text $path [regsub -line {^    "clamp_dummy": .*$\n} $text {}]
    habsize::sizes::read $path
} -returnCodes error -match glob -result {sizes file *no_dummy.json: device 'clamp_dummy' missing}

test sizes-unknown-cell {a sizes file of a cell habsize does not size is an error} -body {
    global root
    set text [read_text [file join $root design readout_channel.sizes.json]]
    set path [file join $work other_cell.json]
    write_text $path [string map {"\"cell\": \"readout_channel\"" "\"cell\": \"readout_shaper\""} $text]
    habsize::sizes::read $path
} -returnCodes error -match glob -result {sizes file *other_cell.json: no sizes are known for cell 'readout_shaper'}

cleanupTests
