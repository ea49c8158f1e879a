# Helpers of the Tcl sheet generators: each collects the lines of one xschem
# sheet in ::lines and prints them at the end.

set lines {}
set label_count 0
set label_attributes ""  ;# put before lab= in every net label, such as "sig_type=std_logic "

proc emit {text} {
    lappend ::lines $text
}

proc label {x y net {flip 0}} {
    incr ::label_count
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$::label_count ${::label_attributes}lab=$net}"
}

proc note {x y size body} {
    emit "T {$body} $x $y 0 0 $size $size {}"
}

# The version line and the empty sections of an xschem 3.4.7 sheet.
proc header {} {
    emit "v {xschem version=3.4.7 file_version=1.2}"
    foreach section {G K V S E} {
        emit "$section {}"
    }
}
