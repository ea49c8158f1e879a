# Model fitted to block runs at this corner, against the whole circuit at codes 0, 32 and 63.

set root [pwd]
source [file join $root scripts oscrun.tcl]
source [file join $root scripts fit.tcl]

set codes {0 32 63}
set temps {0 27 70}
set supplies {1.62 1.8 1.98}
set corner_temp $env(SIGNOFF_TEMP)
set corner_vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model badgiro.osdi]

if {[catch {
    # ARRAY CURRENT OVER TEMPERATURE
    set runs {}
    foreach temp $temps {
        lappend runs "array_${temp}C" [fit::array_run [list temp $temp]]
    }
    set table {}
    foreach temp $temps figures [oscrun::run_all $runs] {
        dict set table $temp [fit::array_currents $figures]
        dict for {code current} [dict get $table $temp] {
            puts "array at code $code and $temp C: [format %.4g $current] A"
        }
    }
    if {[lsearch -real $temps $corner_temp] < 0} {
        error "corner temperature $corner_temp C is not one of the array runs ($temps)"
    }

    # WHOLE CIRCUIT AND RING
    # The three whole-circuit runs go first, because they take longest. Each
    # ring run draws the array's current at code 0 or 63, at every supply at
    # the corner's temperature and at the corner's supply at the others.
    set runs {}
    foreach code $codes {
        lappend runs "circuit_code$code" [list code $code]
    }
    set conditions {}
    foreach temp $temps {
        foreach vdd $supplies {
            if {($temp == $corner_temp) || ($vdd == $corner_vdd)} {
                foreach code {0 63} {
                    lappend conditions [list $vdd $temp]
                    lappend runs "ring_${vdd}V_${temp}C_code$code" \
                        [fit::ring_run [dict get $table $temp $code] [list temp $temp vsupply $vdd]]
                }
            }
        }
    }
    set results [oscrun::run_all $runs]

    set transistors {}
    foreach code $codes figures [lrange $results 0 2] {
        dict set transistors $code [dict get $figures freq_hz]
        dict set circuit $code $figures
    }
    set ring {}
    foreach condition $conditions figures [lrange $results 3 end] {
        set point [fit::ring_point {*}$condition $figures]
        lappend ring $point
        puts "ring at [dict get $point vdd] V and [dict get $point temp] C:\
            [format %.4g [dict get $point ivg]] A, [dict get $point freq] Hz"
    }

    # FIT
    # Supply current beyond the output's own charge, as a multiple of the
    # array current, from the whole circuit at code 32.
    set parameters [dict merge [fit::array $table] [fit::ring $ring $corner_vdd $corner_temp]]
    set mid [dict get $circuit 32]
    set drawn [expr {1e-9 * [dict get $mid power_nw] / $corner_vdd - 1e-9 * [dict get $mid load_na]}]
    dict set parameters i_supply_ratio [expr {$drawn / [dict get $table $corner_temp 32]}]
    dict for {name value} $parameters {
        puts "parameter $name [format %.6g $value]"
    }
    files::spit [file join $env(SIGNOFF_DIR) badgiro.model] \
        ".model badgiro_fit badgiro [join [dict values [dict map {name value} $parameters {format %s=%.6g $name $value}]]]\n"

    # MODEL AT THE CORNER
    set points {}
    foreach code $codes {
        lappend points [dict create code $code temp $corner_temp vdd $corner_vdd]
    }
    set simulated [model::run [file join $env(SIGNOFF_DIR) model] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $osdi $parameters $points]
    set modelled {}
    foreach code $codes figures $simulated {
        dict set modelled $code [dict get $figures freq_hz]
    }
    set worst [fit::worst_error $modelled $transistors]
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}

foreach code $codes {
    set model_hz [dict get $modelled $code]
    set circuit_hz [dict get $transistors $code]
    puts "code $code: model $model_hz Hz, transistors $circuit_hz Hz, [format %+.2f [expr {100.0 * ($model_hz / $circuit_hz - 1)}]]%"
}
puts "model_hz_32 = [dict get $modelled 32]"
puts "error_pct = [expr {100.0 * $worst}]"
