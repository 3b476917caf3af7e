# The committed loop bench run at a corner outside sign-off

namespace eval habsize::bench {
    # the project's root, for the $ROOT of the benches' includes
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Model sections, temperature and supply. The first three are the corners
    # that every row of signoff/readout.limits.toml judges; the others keep
    # typical passives, so sign-off runs none of them. At 85 C and 1.32 V
    # vcp and with it vcn sit highest, which takes the NMOS cascodes closest
    # to triode.
    variable corners {
        tt          {mos mos_tt cap cap_typ res res_typ temp 27 vdd 1.2}
        ss_hot      {mos mos_ss cap cap_wcs res res_wcs temp 85 vdd 1.08}
        ff_cold     {mos mos_ff cap cap_bcs res res_bcs temp -40 vdd 1.32}
        ss_cold     {mos mos_ss cap cap_typ res res_typ temp -40 vdd 1.08}
        ff_hot      {mos mos_ff cap cap_typ res res_typ temp 85 vdd 1.08}
        ff_hot_high {mos mos_ff cap cap_typ res res_typ temp 85 vdd 1.32}
        fs_hot_high {mos mos_fs cap cap_typ res res_typ temp 85 vdd 1.32}
    }

    # Figures of the loop bench and how many times each is printed. The
    # amplify phase runs at four output levels, and the reset phase adds one
    # pm_deg and its reset_ugf_mhz.
    variable loop_counts {out_v 4 pm_deg 5 ugf_mhz 4 ota_gain_end_db 2 ota_gain_db 2 reset_ugf_mhz 1}
    variable loop_levels {0.3 0.425 0.675 0.8}
}

# Replace one line of a deck that must be there exactly once
proc habsize::bench::replace {deck pattern line} {
    if {[regsub -line $pattern $deck $line deck] != 1} {
        habsize::fail "the loop bench has no single line like '$pattern'"
    }
    return $deck
}

# Loop bench deck at a corner, with its OTA and bench-parameter includes
# pointed at the given files; sign-off sets vdd and the temperature itself
proc habsize::bench::loop_deck {bench netlist params corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        habsize::fail "no corner '$corner'"
    }
    set deck [habsize::read_file $bench bench]
    if {[regexp -line {^\.(temp|param vdd)\M} $deck]} {
        habsize::fail "bench $bench sets its own supply or temperature, which sign-off sets"
    }
    set values [dict get $corners $corner]
    set deck [string map [list {$ROOT} $habsize::bench::root] $deck]
    set deck [replace $deck {^\.include \S*readout_ota\.spice$} ".include [file normalize $netlist]"]
    set deck [replace $deck {^\.include \S*readout_bench\.spice$} \
        ".include [file normalize $params]\n.param vdd=[dict get $values vdd]\n.temp [dict get $values temp]"]
    foreach {kind library} {mos cornerMOSlv cap cornerCAP res cornerRES} {
        set deck [replace $deck "^\\.lib $library\\.lib \\S+\$" ".lib $library.lib [dict get $values $kind]"]
    }
    return $deck
}

# Runs the loop bench at a corner and returns its figures, each printed as
# many times as the bench prints it
proc habsize::bench::loop {bench folder netlist params {corner tt}} {
    variable loop_counts
    set deck [file join $folder loop.sp]
    habsize::write_file $deck [loop_deck $bench $netlist $params $corner]
    set figures [habsize::spice::figures [habsize::spice::run $deck $folder] [dict keys $loop_counts]]
    dict for {name count} $loop_counts {
        if {[llength [dict get $figures $name]] != $count} {
            habsize::fail "loop bench printed $name [llength [dict get $figures $name]] times, not $count"
        }
    }
    return $figures
}
