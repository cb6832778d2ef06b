# ------------------------------------------------------------------------------
# kuvas.tcl    Shared procedures of the project's OpenSTA runs
# ------------------------------------------------------------------------------

# OpenSTA links a cell that no library holds as a black box with only a
# warning, and then times a cut path, so every run links through this check.
proc kuvas_link {top} {
    link_design $top
    set missing {}
    foreach instance [get_cells *] {
        set reference [get_property $instance ref_name]
        if {[llength [get_lib_cells -quiet */$reference]] == 0} {
            lappend missing "[get_full_name $instance] ($reference)"
        }
    }
    if {[llength $missing] > 0} {
        puts "kuvas: error: [llength $missing] instances have no library cell: [join $missing {, }]"
        exit 1
    }
    if {[llength [get_cells *]] == 0} {
        puts "kuvas: error: design $top holds no instance"
        exit 1
    }
}

# Input transition and output load of the decoder checks
proc kuvas_constrain {} {
    set_input_transition 20 [all_inputs]
    set_load 2.88 [all_outputs]
}

# Worst arrival over the input-to-output paths; args narrow it, e.g. -rise_to
proc kuvas_worst_path {args} {
    set ends [find_timing_paths -unconstrained -path_delay max {*}$args]
    if {[llength $ends] == 0} {
        puts "kuvas: error: no path is timed"
        exit 1
    }
    set end [lindex $ends 0]
    set points [get_property $end points]
    return [list [get_property [lindex $points end] arrival] \
                [get_full_name [get_property $end startpoint]] \
                [get_full_name [get_property $end endpoint]]]
}
