# Sizes file: read and check
package require json

namespace eval habsize::sizes {
    # device roles and passives of each cell's sizes file
    variable roles {
        readout_ota {
            pair pair_dummy tail sink casc_n mirror casc_p stage2 load2
            bias_n bias_m bias_mc bias_p bias_cn bias_cp
        }
        readout_channel {reset reset_dummy clamp clamp_dummy sample inv_n inv_p}
    }
    variable passives {
        readout_ota {cm rz}
        readout_channel {cf cc ch}
    }
    variable models {
        sg13_lv_nmos mos sg13_lv_pmos mos cap_cmim cmim rppd rppd
    }
}

# Lengths are in um; the kit's PCells draw on a 10 nm grid
proc habsize::sizes::on_grid {value} {
    expr {abs($value * 100.0 - round($value * 100.0)) < 1e-6}
}

proc habsize::sizes::read {path} {
    set text [habsize::read_file $path "sizes file"]
    if {[catch {json::json2dict $text} sizes]} {
        habsize::fail "sizes file $path: not valid JSON ($sizes)"
    }
    if {[catch {dict size $sizes}]} {
        habsize::fail "sizes file $path: not a JSON object"
    }
    check $path $sizes
    return $sizes
}

proc habsize::sizes::need {path entry key} {
    upvar 1 $entry values
    if {![dict exists $values $key]} {
        habsize::fail "sizes file $path: '$key' missing"
    }
    return [dict get $values $key]
}

proc habsize::sizes::number {path name key value {minimum 0}} {
    if {![string is double -strict $value]} {
        habsize::fail "sizes file $path: $name $key '$value' is not a number"
    }
    if {$value < $minimum} {
        habsize::fail "sizes file $path: $name $key $value is below the kit's $minimum"
    }
}

proc habsize::sizes::check {path sizes} {
    variable roles
    variable passives
    variable models

    habsize::check_kit [need $path sizes kit]
    set cell [need $path sizes cell]
    if {![dict exists $roles $cell]} {
        habsize::fail "sizes file $path: no sizes are known for cell '$cell'"
    }
    set devices [need $path sizes devices]
    set parts [need $path sizes passives]
    if {$cell eq "readout_channel"} {
        set units [need $path sizes pbias_units]
        if {![string is integer -strict $units] || $units < 1} {
            habsize::fail "sizes file $path: pbias_units '$units' is not a whole number of at least 1"
        }
    }

    foreach role [dict get $roles $cell] {
        if {![dict exists $devices $role]} {
            habsize::fail "sizes file $path: device '$role' missing"
        }
        set device [dict get $devices $role]
        foreach key {model w l ng units} {
            if {![dict exists $device $key]} {
                habsize::fail "sizes file $path: $role has no '$key'"
            }
        }
        dict with device {}
        if {![dict exists $models $model] || [dict get $models $model] ne "mos"} {
            habsize::fail "sizes file $path: $role model '$model' is not an lv MOS of the kit"
        }
        number $path $role l $l 0.13
        number $path $role w $w 0.15
        foreach key {ng units} {
            set value [set $key]
            if {![string is integer -strict $value] || $value < 1} {
                habsize::fail "sizes file $path: $role $key '$value' is not a whole number of at least 1"
            }
        }
        if {$w / $ng > 10.0} {
            habsize::fail "sizes file $path: $role finger width [expr {$w / $ng}] is above the PCell's 10 um"
        }
        set finger [expr {$w / $ng}]
        if {$finger < 0.15} {
            habsize::fail "sizes file $path: $role finger width $finger is below 0.15 um"
        }
        foreach {key value} [list l $l w $w "finger width" $finger] {
            if {![on_grid $value]} {
                habsize::fail "sizes file $path: $role $key $value is off the 10 nm grid"
            }
        }
    }

    foreach part [dict get $passives $cell] {
        if {![dict exists $parts $part]} {
            habsize::fail "sizes file $path: passive '$part' missing"
        }
        set values [dict get $parts $part]
        foreach key {model w l} {
            if {![dict exists $values $key]} {
                habsize::fail "sizes file $path: $part has no '$key'"
            }
        }
        dict with values {}
        set minimum [expr {$model eq "cap_cmim" ? 1.14 : 0.5}]
        if {![dict exists $models $model] || [dict get $models $model] eq "mos"} {
            habsize::fail "sizes file $path: $part model '$model' is not a kit passive"
        }
        number $path $part w $w $minimum
        number $path $part l $l $minimum
        foreach key {w l} {
            if {![on_grid [set $key]]} {
                habsize::fail "sizes file $path: $part $key [set $key] is off the 10 nm grid"
            }
        }
    }
}

# Sizes dict back to the file's JSON, one device a line
proc habsize::sizes::text {sizes} {
    set quote {apply {value {
        return "\"[string map {\\ \\\\ \" \\\"} $value]\""
    }}}
    set lines [list "\{"]
    foreach key {format kit cell origin} {
        if {[dict exists $sizes $key]} {
            lappend lines "  \"$key\": [{*}$quote [dict get $sizes $key]],"
        }
    }
    if {[dict exists $sizes pbias_units]} {
        lappend lines "  \"pbias_units\": [dict get $sizes pbias_units],"
    }
    foreach {section keys} {devices {model w l ng units} passives {model w l}} {
        lappend lines "  \"$section\": \{"
        set entries {}
        dict for {name values} [dict get $sizes $section] {
            set fields {}
            foreach key $keys {
                if {![dict exists $values $key]} continue
                set value [dict get $values $key]
                if {$key eq "model"} {
                    set value [{*}$quote $value]
                }
                lappend fields "\"$key\": $value"
            }
            lappend entries [format "    %-13s \{%s\}" "[{*}$quote $name]:" [join $fields ", "]]
        }
        lappend lines [join $entries ",\n"]
        lappend lines [expr {$section eq "devices" ? "  \}," : "  \}"}]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}
