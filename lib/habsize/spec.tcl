# Sizing specification: a Tcl file of set commands, read in a safe interpreter

namespace eval habsize::spec {
    # name and kind of every setting
    variable settings {
        kit word cell word
        csrc farad cf farad cc farad ch farad load farad load_max farad shunt farad
        vdd volt vdd_min volt vdd_max volt vref volt vdc volt ibias ampere branch ampere pbias_units count bias_window volt
        switches dict inverters dict
        crossover hertz pm_amplify degree pm_reset degree pm_others degree pm_guard degree gain_db decibel
        headroom volt load2_vdsat volt sink_ratio ratio supply ampere
        cm_ratio ratio rz_width length
        sink_margin volt mirror_margin volt
        devices dict
    }

    # keys that each device entry must have; the others take their length
    # or gate voltage from the device they mirror
    variable device_keys {
        pair    {gm_id l ng units}
        tail    {ng units}
        sink    {gm_id l ng units}
        casc_n  {gm_id l ng units}
        mirror  {gm_id l ng units}
        casc_p  {gm_id l ng units}
        stage2  {gm_id l ng units}
        load2   {l ng w}
        bias_n  {ng units}
        bias_m  {ng units}
        bias_mc {gm_id l ng units}
        bias_p  {gm_id l ng units}
        bias_cn {l ng units}
        bias_cp {l ng units}
    }
    variable switch_names {reset clamp sample}
    variable inverter_names {n p}
}

proc habsize::spec::read {path} {
    variable settings
    set text [habsize::read_file $path spec]

    set interp [interp create -safe]
    try {
        if {[catch {$interp eval $text} message options]} {
            set line [dict get $options -errorline]
            habsize::fail "spec $path: line $line: $message"
        }
        set spec [dict create]
        foreach name [$interp eval {info vars}] {
            if {$name in {tcl_version tcl_patchLevel tcl_platform tcl_interactive}} continue
            if {![dict exists $settings $name]} {
                habsize::fail "spec $path: unknown setting '$name'"
            }
            dict set spec $name [$interp eval [list set $name]]
        }
    } finally {
        interp delete $interp
    }
    check $path $spec
    return $spec
}

proc habsize::spec::positive {path name value} {
    if {![string is double -strict $value] || $value <= 0} {
        habsize::fail "spec $path: $name '$value' is not a positive number"
    }
}

proc habsize::spec::check {path spec} {
    variable settings
    variable device_keys
    variable switch_names
    variable inverter_names

    dict for {name kind} $settings {
        if {![dict exists $spec $name]} {
            habsize::fail "spec $path: '$name' missing"
        }
        set value [dict get $spec $name]
        switch -- $kind {
            word {
                if {![regexp {^[A-Za-z0-9_.-]+$} $value]} {
                    habsize::fail "spec $path: $name '$value' is not a name"
                }
            }
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    habsize::fail "spec $path: $name '$value' is not a whole number of at least 1"
                }
            }
            dict {
                if {[catch {dict size $value}]} {
                    habsize::fail "spec $path: $name is not a list of names and values"
                }
            }
            default {
                positive $path $name $value
            }
        }
    }
    habsize::check_kit [dict get $spec kit]
    if {[dict get $spec vdd_min] > [dict get $spec vdd] || [dict get $spec vdd_max] < [dict get $spec vdd]} {
        habsize::fail "spec $path: vdd lies outside vdd_min to vdd_max"
    }
    if {[dict get $spec sink_ratio] <= 0.5} {
        habsize::fail "spec $path: sink_ratio [dict get $spec sink_ratio] leaves the cascodes no current"
    }

    set devices [dict get $spec devices]
    dict for {role keys} $device_keys {
        if {![dict exists $devices $role]} {
            habsize::fail "spec $path: device '$role' missing"
        }
        set entry [dict get $devices $role]
        if {[catch {dict size $entry}]} {
            habsize::fail "spec $path: device $role is not a list of names and values"
        }
        foreach key $keys {
            if {![dict exists $entry $key]} {
                habsize::fail "spec $path: device $role has no '$key'"
            }
        }
        dict for {key value} $entry {
            if {$key ni $keys} {
                habsize::fail "spec $path: device $role has '$key', which habsize size sets itself"
            }
            positive $path "$role $key" $value
            if {$key in {ng units} && ![string is integer -strict $value]} {
                habsize::fail "spec $path: device $role $key '$value' is not a whole number"
            }
        }
        if {[dict exists $entry l] && ![habsize::sizes::on_grid [dict get $entry l]]} {
            habsize::fail "spec $path: device $role l [dict get $entry l] is off the 10 nm grid"
        }
    }
    dict for {role entry} $devices {
        if {![dict exists $device_keys $role]} {
            habsize::fail "spec $path: unknown device '$role'"
        }
    }

    foreach {setting kind names} [list switches switch $switch_names inverters inverter $inverter_names] {
        set entries [dict get $spec $setting]
        foreach name $names {
            if {![dict exists $entries $name]} {
                habsize::fail "spec $path: $kind '$name' missing"
            }
            foreach key {w l} {
                if {[catch {dict exists [dict get $entries $name] $key} present] || !$present} {
                    habsize::fail "spec $path: $kind $name has no '$key'"
                }
                set value [dict get $entries $name $key]
                positive $path "$kind $name $key" $value
                if {![habsize::sizes::on_grid $value]} {
                    habsize::fail "spec $path: $kind $name $key $value is off the 10 nm grid"
                }
            }
        }
    }
    if {[dict get $spec load] > [dict get $spec load_max]} {
        habsize::fail "spec $path: load [dict get $spec load] is above load_max"
    }
    if {[dict get $spec load] + [dict get $spec shunt] >= [dict get $spec ch]} {
        habsize::fail "spec $path: load [dict get $spec load] leaves no hold capacitor"
    }
}
