# OTA netlist from a sizes file

namespace eval habsize::netlist {
    # role, instance name, drain gate source bulk
    variable ota_devices {
        bias_n  MNB1 {ibias ibias vss vss}
        bias_m  MNB2 {nb2 ibias vss vss}
        bias_mc MNB2C {pbias vcn nb2 vss}
        bias_m  MNB3 {vcp ibias vss vss}
        bias_p  MPB1 {pbias pbias vdd vdd}
        bias_p  MPB2 {vcn pbias vdd vdd}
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

proc habsize::netlist::ota {sizes source {writer ""}} {
    variable ota_devices
    set devices [dict get $sizes devices]
    set passives [dict get $sizes passives]
    if {$writer eq ""} {
        set writer "habsize netlist from $source; edit the sizes"
    }

    set lines [list "* readout_ota: two-stage Miller OTA, folded-cascode first stage" \
        "* written by $writer, not this file" \
        ".subckt readout_ota inn inp out ibias vdd vss"]

    foreach {role name nodes} $ota_devices {
        set device [dict get $devices $role]
        foreach unit [units $name [dict get $device units]] {
            lappend lines [mos_line $unit $nodes $device]
        }
    }

    set dummy [dict get $devices pair_dummy]
    foreach unit [units MPD [expr {2 * [dict get $dummy units]}]] {
        lappend lines [mos_line $unit {vdd vdd vdd vdd} $dummy]
    }

    set rz [dict get $passives rz]
    set cm [dict get $passives cm]
    lappend lines \
        "XRZ v1 mid vss rppd w=[um [dict get $rz w]] l=[um [dict get $rz l]] b=0" \
        "XCM mid out cap_cmim w=[um [dict get $cm w]] l=[um [dict get $cm l]]" \
        ".ends readout_ota"
    return "[join $lines \n]\n"
}
