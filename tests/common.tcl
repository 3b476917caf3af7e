# Shared by the test files
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require habsize

set cases [file join $root tests cases]
set pi 3.14159265358979
set loop_names {pm_deg ugf_mhz ota_gain_db reset_ugf_mhz}

# Corners of signoff/readout.limits.toml as model sections, temperature and supply
set corners {
    tt      {mos mos_tt cap cap_typ res res_typ temp 27 vdd 1.2}
    ss_hot  {mos mos_ss cap cap_wcs res res_wcs temp 85 vdd 1.08}
    ff_cold {mos mos_ff cap cap_bcs res res_bcs temp -40 vdd 1.32}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# The committed loop bench with its OTA include pointed at another netlist
proc loop_bench {folder netlist} {
    global root loop_names
    set deck [read_text [file join $root bench loop.sp]]
    set include ".include ../design/readout_ota.spice"
    if {[string first $include $deck] < 0} {
        error "bench/loop.sp no longer includes the OTA as '$include'"
    }
    set deck [string map [list $include ".include [file normalize $netlist]"] $deck]
    write_text [file join $folder loop.sp] $deck
    habsize::spice::figures [habsize::spice::run [file join $folder loop.sp] $folder] $loop_names
}

# Operating point of an OTA netlist at a corner, output at vref plus offset
proc ota_op {folder netlist sizes_file corner offset} {
    global cases corners
    set sizes [habsize::sizes::read $sizes_file]
    set gm {}
    set cgg {}
    foreach unit [habsize::netlist::units MP1 [dict get $sizes devices pair units]] {
        set device @n.xota.x[string tolower $unit].nsg13_lv_pmos
        lappend gm "$device\[gm\]"
        lappend cgg "$device\[cgg\]"
    }
    set values [dict get $corners $corner]
    set deck [string map [list @GM@ [join $gm " + "] @CGG@ [join $cgg " + "] \
        @NETLIST@ [file normalize $netlist] @MOS@ [dict get $values mos] \
        @CAP@ [dict get $values cap] @RES@ [dict get $values res] \
        @TEMP@ [dict get $values temp] @VDD@ [dict get $values vdd] @OFFSET@ $offset] \
        [read_text [file join $cases ota_op.sp]]]
    write_text [file join $folder ota_op.sp] $deck
    habsize::spice::figures [habsize::spice::run [file join $folder ota_op.sp] $folder] \
        {gm1_s cin_f load2_vdsat_v out_v supply_a}
}
