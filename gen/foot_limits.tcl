# footer names and parameter limits in um, read by the layout generator, the schematic writer,
# the sweep and make foot

namespace eval footer {
    variable w_min 0.42
    variable w_max 1.75

    # height of the folded NMOS band, for fingers with gate contacts on both ends
    variable w_max_folded 1.50

    variable l_min 0.15
    variable l_max 1.00

    # below this length gencell puts every other finger's poly contact under the diffusion
    variable l_interleaved 0.26

    variable grid 0.01
}

# fingers of a name of the library's form foot_xN, or "" for any other name; such a footer is
# N fingers of W 1.50 um at L 0.15 um, and the form is kept for the library
proc footer::library_fingers {name} {
    if {[regexp {^foot_x([0-9]+)$} $name -> fingers]} {
        return $fingers
    }
    return ""
}

# why name cannot be given to a footer at any drive, or "" when it can
proc footer::name_problem {name} {
    if {![string match foot_* $name]} {
        return "'$name' is no footer name, which must start with foot_"
    }
    if {![regexp {^foot_[a-z0-9_]+$} $name]} {
        return "'$name' is no footer name, which after foot_ holds one or more lower-case letters, digits and _"
    }
    if {[library_fingers $name] ne ""} {
        return "'$name' has the form foot_xN of the library's footers, which no other footer may take"
    }
    return ""
}

# why fingers is no count of fingers, or ""; digits only, because tcl reads 010 as octal 8
# where a netlist reader takes 10
proc footer::fingers_problem {fingers} {
    if {![regexp {^[0-9]+$} $fingers]} {
        return "fingers '$fingers' is not a whole number"
    }
    if {[regexp {^0+[1-9]} $fingers]} {
        return "fingers '$fingers' starts with 0; write [scan $fingers %d]"
    }
    if {[scan $fingers %d] < 1} {
        return "fingers $fingers is below 1"
    }
    return ""
}
