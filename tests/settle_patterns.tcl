# Settle bench on the readout schematic at one case, with the bias as built
# or with MPB2 on pbias as before review B1; prints the bench's figures
#   tclsh tests/settle_patterns.tcl new|old CORNER FOLDER
source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign $argv bias corner folder
if {[llength $argv] != 3 || $bias ni {new old} || ![dict exists $corners $corner]} {
    puts stderr "usage: tclsh tests/settle_patterns.tcl new|old CORNER FOLDER"
    exit 2
}
set folder [file normalize $folder]
file delete -force $folder
file mkdir $folder

# The shared bias with MPB2 a copy of MPB1 on pbias, the connection before
# the change, on today's sizes
set readout [file join $root design readout.spice]
if {$bias eq "old"} {
    set text [read_text $readout]
    set device [dict get [habsize::sizes::read [file join $root design readout_ota.sizes.json]] devices bias_p]
    set line "XMPB2a vcn pbias vdd vdd [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u ng=[dict get $device ng]"
    if {[regsub -all -line {^XMPB2[a-z]+ vcn vcp vdd vdd .*$} $text $line text] != 1} {
        error "$readout: no single MPB2 unit on vcp"
    }
    set readout [file join $folder readout_old_bias.spice]
    write_text $readout $text
}

# Header of the case as sign-off writes it, the cells, then the bench with
# $ROOT filled in, the sequencer include copied beside it
set values [dict get $corners $corner]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set header [list "* settle bench, $bias bias, $corner" \
    ".lib [file join $models cornerMOSlv.lib] [dict get $values mos]" \
    ".lib [file join $models cornerCAP.lib] [dict get $values cap]" \
    ".lib [file join $models cornerRES.lib] [dict get $values res]" \
    ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]" ".option seed=1" \
    ".include [file join $root design readout_channel.spice]" ".include $readout"]
set include [sequencer_include $folder]
set bench [string map [list {$ROOT/bench/sequencer.inc} $include {$ROOT} $root] \
    [read_text [file join $root bench settle.sp]]]
set deck [file join $folder settle.sp]
write_text $deck "[join $header \n]\n$bench"

set figures [habsize::spice::figures [habsize::spice::run $deck $folder] {t_ns step_mv}]
puts "$bias $corner t_ns [dict get $figures t_ns]"
