# Headroom: VDS - VDSAT of every device group across the output range
source [file join [file dirname [file normalize [info script]]] common.tcl]
set work [file join $root build test headroom]
set design_netlist [file join $root design readout_ota.spice]
set headroom_corners {ss_hot ff_cold ss_cold ff_hot ff_hot_high fs_hot_high}
set headroom_limit 0.05

# Groups are the netlist writer's roles, with the four bias roles as one
proc headroom_groups {} {
    set groups {}
    foreach {role name nodes} $habsize::netlist::ota_devices {
        set group [expr {[string match bias_* $role] ? "bias" : $role}]
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    return $groups
}

proc group_roles {group} {
    set roles {}
    foreach {role name nodes} $habsize::netlist::ota_devices {
        if {($group eq "bias" && [string match bias_* $role]) || $role eq $group} {
            if {$role ni $roles} {
                lappend roles $role
            }
        }
    }
    return $roles
}

# Control lines that print the least VDS - VDSAT over every unit of each group.
# PSP gives both as positive numbers for the PMOS too, and abs() keeps that so.
proc headroom_lines {netlist} {
    set lines {}
    foreach group [headroom_groups] {
        set units {}
        foreach role [group_roles $group] {
            lappend units {*}[role_units $netlist $role]
        }
        set first 1
        foreach {unit model} $units {
            set device [psp $unit $model]
            set value "abs($device\[vds\]) - abs($device\[vdss\])"
            if {$first} {
                lappend lines "  let headroom = $value"
                set first 0
            } else {
                lappend lines "  let unit_headroom = $value" \
                    "  if unit_headroom < headroom" \
                    "    let headroom = unit_headroom" \
                    "  end"
            }
        }
        lappend lines "  echo \"headroom_${group}_v = \$&headroom\""
    }
    return [join $lines \n]
}

# gm, drain current and VDSAT of the first unit of the NMOS cascode bias diode
proc probe_lines {netlist} {
    set device [psp {*}[lrange [role_units $netlist bias_cn] 0 1]]
    join [list \
        "  let probe_gm = $device\[gm\]" \
        "  let probe_id = abs($device\[ids\])" \
        "  let probe_vdsat = abs($device\[vdss\])" \
        {  echo "probe_gm_s = $&probe_gm"} \
        {  echo "probe_id_a = $&probe_id"} \
        {  echo "probe_vdsat_v = $&probe_vdsat"}] \n
}

# Figures of the four corners, each name holding the values of every corner
# and output level in turn
proc headroom_runs {} {
    global work design_netlist headroom_corners headroom_figures
    if {[info exists headroom_figures]} {
        return $headroom_figures
    }
    set names {out_v probe_gm_s probe_id_a probe_vdsat_v}
    foreach group [headroom_groups] {
        lappend names headroom_${group}_v
    }
    set fields [list @HEADROOM@ [headroom_lines $design_netlist] @PROBE@ [probe_lines $design_netlist]]
    set merged {}
    foreach corner $headroom_corners {
        set folder [file join $work $corner]
        set deck [ota_deck ota_headroom.sp $folder $design_netlist $corner $fields]
        set figures [habsize::spice::figures [habsize::spice::run $deck $folder] $names]
        set misses [level_misses {0.3 0.8} [dict get $figures out_v] 0.01]
        if {[llength $misses]} {
            error "$corner: output not at its level (set, printed: $misses)"
        }
        foreach name $names {
            if {[llength [dict get $figures $name]] != 2} {
                error "$corner: $name printed [llength [dict get $figures $name]] times, not 2"
            }
            puts "headroom $corner: $name [dict get $figures $name]"
            dict lappend merged $name {*}[dict get $figures $name]
        }
    }
    set headroom_figures $merged
}

# Groups whose least headroom over all printed values is under limit, with that least
proc headroom_short {figures groups limit} {
    set short {}
    foreach group $groups {
        set name headroom_${group}_v
        if {![dict exists $figures $name] || ![llength [dict get $figures $name]]} {
            error "$name not printed"
        }
        set least {}
        foreach value [dict get $figures $name] {
            number $name $value
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
        if {$least < $limit} {
            lappend short $group $least
        }
    }
    return $short
}

# Headroom check
test short-under {49.9 mV is short of 50 mV} -body {
    headroom_short {headroom_sink_v 0.0499} sink 0.05
} -result {sink 0.0499}

test short-over {50.1 mV passes} -body {
    headroom_short {headroom_sink_v 0.0501} sink 0.05
} -result {}

test short-least-last {the least value decides when it comes last} -body {
    headroom_short {headroom_sink_v {0.2 0.0499}} sink 0.05
} -result {sink 0.0499}

test short-least-first {the least value decides when it comes first} -body {
    headroom_short {headroom_sink_v {0.0499 0.2}} sink 0.05
} -result {sink 0.0499}

test short-missing {a group without a figure is an error} -body {
    headroom_short {headroom_sink_v 0.2} {sink tail} 0.05
} -returnCodes error -result {headroom_tail_v not printed}

test short-garbled {a figure that is no number is an error} -body {
    headroom_short {headroom_sink_v {0.2 O.1}} sink 0.05
} -returnCodes error -result {headroom_sink_v: 'O.1' is not a number}

# Design at ss_hot, ff_cold, ss at -40 C and ff at 85 C, both 1.08 V
test headroom-design {every device group keeps 50 mV of VDS - VDSAT at out 0.3 V and 0.8 V} -body {
    headroom_short [headroom_runs] [headroom_groups] $headroom_limit
} -result {}

# In strong inversion VDSAT is near VGS - VT, and gm/ID = 2/(VGS - VT). The
# diode is compared at ss_hot with the output at 0.3 V, where it runs deepest
# in strong inversion; at -40 C its gm/ID is above 8 /V. Within 30 % a factor
# of 2 either way lands far outside.
# The sizing's headroom estimate of each group against this bench at ss_hot,
# the lesser of the two output levels; the groups further apart than 40 mV
test estimate-headroom {habsize size's headroom estimates lie within 40 mV of the bench at ss_hot} -body {
    if {[lindex $headroom_corners 0] ne "ss_hot"} {
        error "the first headroom corner is [lindex $headroom_corners 0], not ss_hot"
    }
    set estimates [dict get [size_estimates] estimates ss_hot headroom]
    set figures [headroom_runs]
    set apart {}
    foreach group {pair tail sink casc_n mirror casc_p stage2 load2} {
        set measured [tcl::mathfunc::min {*}[lrange [dict get $figures headroom_${group}_v] 0 1]]
        set estimate [number $group [dict get $estimates $group]]
        puts "estimate-headroom $group: [format %.0f [expr {$estimate * 1e3}]] mV against [format %.0f [expr {$measured * 1e3}]] mV"
        if {abs($estimate - $measured) > 0.04} {
            lappend apart $group
        }
    }
    set apart
} -result {}

test vdsat-gm-id {VDSAT of the NMOS cascode bias diode matches 2/(gm/ID) within 30 % at ss_hot} -body {
    set figures [headroom_runs]
    if {[lindex $headroom_corners 0] ne "ss_hot"} {
        error "the first headroom corner is [lindex $headroom_corners 0], not ss_hot"
    }
    set gm [number probe_gm_s [lindex [dict get $figures probe_gm_s] 0]]
    set id [number probe_id_a [lindex [dict get $figures probe_id_a] 0]]
    set vdsat [number probe_vdsat_v [lindex [dict get $figures probe_vdsat_v] 0]]
    set ratio [expr {$gm / $id}]
    set hand [expr {2 / $ratio}]
    puts "vdsat-gm-id: gm/ID [format %.2f $ratio] /V, VDSAT [format %.4f $vdsat] V, hand [format %.4f $hand] V"
    list [expr {$ratio < 8}] [within $vdsat $hand 0.3]
} -result {1 1}

cleanupTests
