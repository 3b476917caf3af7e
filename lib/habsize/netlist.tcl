# OTA netlist from a sizes file

namespace eval habsize::netlist {
    # role, instance name, drain gate source bulk
    variable ota_devices {
        bias_n  MNB1 {ibias ibias vss vss}
        bias_m  MNB2 {nb2 ibias vss vss}
        bias_mc MNB2C {pbias vcn nb2 vss}
        bias_m  MNB3 {vcp ibias vss vss}
        bias_p  MPB1 {pbias pbias vdd vdd}
        bias_cp MPB2 {vcn vcp vdd vdd}
        bias_cn MNBC {vcn vcn vss vss}
        bias_cp MPBC {vcp vcp vdd vdd}
        tail    MPT  {tail pbias vdd vdd}
        pair    MP1  {f1 inn tail vdd}
        pair    MP2  {f2 inp tail vdd}
        sink    MNS1 {f1 ibias vss vss}
        sink    MNS2 {f2 ibias vss vss}
        casc_n  MNC1 {d1 vcn f1 vss}
        casc_n  MNC2 {v1 vcn f2 vss}
        mirror  MPM1 {m1 d1 vdd vdd}
        mirror  MPM2 {m2 d1 vdd vdd}
        casc_p  MPC1 {d1 vcp m1 vdd}
        casc_p  MPC2 {v1 vcp m2 vdd}
        stage2  MN5  {out v1 vss vss}
        load2   MP6  {out pbias vdd vdd}
    }
    variable bias_roles {bias_n bias_m bias_mc bias_p bias_cn bias_cp}
}

proc habsize::netlist::um {value} {
    return "[format %.10g $value]u"
}

# One line per unit, lettered a, b, c, ...; ngspice may drop m= on subcircuits
proc habsize::netlist::units {name count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set suffix ""
        set number $index
        while 1 {
            set suffix [format %c [expr {97 + $number % 26}]]$suffix
            set number [expr {$number / 26 - 1}]
            if {$number < 0} break
        }
        lappend names $name$suffix
    }
    return $names
}

proc habsize::netlist::mos_line {name nodes device} {
    dict with device {}
    return "X$name [join $nodes] $model w=[um $w] l=[um $l] ng=$ng"
}

proc habsize::netlist::writer {source writer} {
    if {$writer eq ""} {
        return "habsize netlist from $source; edit the sizes"
    }
    return $writer
}

# Device lines of the OTA's bias block, of its core, or of both; the shared
# bias block repeats the pbias branch pbias_units times
proc habsize::netlist::ota_lines {sizes part {pbias_units 1}} {
    variable ota_devices
    variable bias_roles
    set devices [dict get $sizes devices]
    set lines {}
    foreach {role name nodes} $ota_devices {
        set in_bias [expr {$role in $bias_roles}]
        if {($part eq "bias" && !$in_bias) || ($part eq "core" && $in_bias)} continue
        if {$part eq "core"} {
            set nodes [string map {ibias nbias} $nodes]
        }
        set device [dict get $devices $role]
        set count [dict get $device units]
        if {$name in {MNB2 MNB2C MPB1}} {
            set count [expr {$count * $pbias_units}]
        }
        foreach unit [units $name $count] {
            lappend lines [mos_line $unit $nodes $device]
        }
    }
    if {$part eq "bias"} {
        return $lines
    }

    set dummy [dict get $devices pair_dummy]
    foreach unit [units MPD [expr {2 * [dict get $dummy units]}]] {
        lappend lines [mos_line $unit {vdd vdd vdd vdd} $dummy]
    }
    set passives [dict get $sizes passives]
    set rz [dict get $passives rz]
    set cm [dict get $passives cm]
    lappend lines \
        "XRZ v1 mid vss rppd w=[um [dict get $rz w]] l=[um [dict get $rz l]] b=0" \
        "XCM mid out cap_cmim w=[um [dict get $cm w]] l=[um [dict get $cm l]]"
    return $lines
}

proc habsize::netlist::ota {sizes source {writer ""}} {
    set lines [list "* readout_ota: two-stage Miller OTA, folded-cascode first stage" \
        "* written by [writer $source $writer], not this file" \
        ".subckt readout_ota inn inp out ibias vdd vss"]
    lappend lines {*}[ota_lines $sizes all] ".ends readout_ota"
    return "[join $lines \n]\n"
}

# The channel: the OTA without its bias, the feedback capacitor and reset
# switch, the coupling capacitor, clamp, sample switch and hold capacitor.
# Reset and clamp carry half-size dummies on the capacitor side, driven by
# the opposite phase; each phase has a local inverter pair.
proc habsize::netlist::channel {ota_sizes channel_sizes source {writer ""}} {
    set devices [dict get $channel_sizes devices]
    set passives [dict get $channel_sizes passives]
    set lines [list "* readout_channel: charge integrator, clamp and sample of one readout channel" \
        "* written by [writer $source $writer], not this file" \
        ".subckt readout_ota_core inn inp out nbias pbias vcn vcp vdd vss"]
    lappend lines {*}[ota_lines $ota_sizes core] ".ends readout_ota_core" "" \
        ".subckt readout_channel in out vref vdc rst clamp sample nbias pbias vcn vcp vdd vss" \
        "Xota in vref ota nbias pbias vcn vcp vdd vss readout_ota_core"

    # MIM top plate first: Cf and Cc keep their bottom plates on the OTA output, Ch on vss
    foreach {name top bottom} {cf in ota cc x ota ch out vss} {
        set part [dict get $passives $name]
        lappend lines "X[string toupper $name] $top $bottom cap_cmim w=[um [dict get $part w]] l=[um [dict get $part l]]"
    }

    foreach {name phase} {RST rst CL clamp SA sample} {
        lappend lines \
            [mos_line MN${name}1 [list ${phase}_b $phase vss vss] [dict get $devices inv_n]] \
            [mos_line MP${name}1 [list ${phase}_b $phase vdd vdd] [dict get $devices inv_p]] \
            [mos_line MN${name}2 [list ${phase}_on ${phase}_b vss vss] [dict get $devices inv_n]] \
            [mos_line MP${name}2 [list ${phase}_on ${phase}_b vdd vdd] [dict get $devices inv_p]]
    }
    lappend lines \
        [mos_line MRST {ota rst_on in vss} [dict get $devices reset]] \
        [mos_line MRSTD {in rst_b in vss} [dict get $devices reset_dummy]] \
        [mos_line MCL {x clamp_on vdc vss} [dict get $devices clamp]] \
        [mos_line MCLD {x clamp_b x vss} [dict get $devices clamp_dummy]] \
        [mos_line MSA {x sample_on out vss} [dict get $devices sample]] \
        ".ends readout_channel"
    return "[join $lines \n]\n"
}

# Two channels around the shared bias block
proc habsize::netlist::readout {ota_sizes channel_sizes source {writer ""}} {
    set lines [list "* readout: two readout channels and their shared bias" \
        "* written by [writer $source $writer], not this file" \
        ".subckt readout_bias ibias pbias vcn vcp vdd vss"]
    lappend lines {*}[ota_lines $ota_sizes bias [dict get $channel_sizes pbias_units]] ".ends readout_bias" "" \
        ".subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample" \
        "Xbias ibias pbias vcn vcp vdd vss readout_bias"
    foreach index {1 2} {
        lappend lines "Xch$index in$index out$index vref vdc rst clamp sample ibias pbias vcn vcp vdd vss readout_channel"
    }
    lappend lines ".ends readout"
    return "[join $lines \n]\n"
}
