# model headers for hand runs outside signoff, from the kit's combined
# models; signoff writes its own for every run it makes

namespace eval corners {
    variable table {
        typical {process tt vdd 1.8 temp 27 rescap typical}
        slow {process ss vdd 1.71 temp 125 rescap high}
        fast {process ff vdd 1.89 temp -40 rescap low}
        slow_cold {process ss vdd 1.71 temp -40 rescap high}
        fast_hot {process ff vdd 1.71 temp 125 rescap low}
        slow_low_passives {process ss vdd 1.71 temp 125 rescap low}
        fast_high_passives {process ff vdd 1.89 temp -40 rescap high}
    }
}

proc corners::header {corner {temp {}} {vdd {}}} {
    variable table
    global env
    if {![dict exists $table $corner]} {
        error "unknown corner $corner, one of [dict keys $table]"
    }
    set settings [dict get $table $corner]
    set process [dict get $settings process]
    set rescap [dict get $settings rescap]
    if {$temp eq ""} {
        set temp [dict get $settings temp]
    }
    if {$vdd eq ""} {
        set vdd [dict get $settings vdd]
    }
    # the passives take their own spread, which may differ from the transistors'
    set spreads {typical nom high high low low}
    if {![dict exists $spreads $rescap]} {
        error "unknown resistor and capacitor spread $rescap in $corner"
    }
    set spread [dict get $spreads $rescap]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set text "* $corner for a hand run: $process, $vdd V, $temp C, resistors and capacitors $rescap\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach part [list parameters_fet_$process parameters_res_$spread parameters_cap_$spread \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $models continuous $part.spice]\n"
    }
    append text ".include [file join $models corners $process.spice]\n"
    append text ".include [file join $models corners $process specialized_cells.spice]\n"
    append text ".include [file join $models rescap res_${rescap}__cap_$rescap.spice]\n"
    append text ".include [file join $models rescap res_${rescap}__cap_${rescap}__lin.spice]\n"
    append text ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}
