# ------------------------------------------------------------------------------
# path.tcl    Worst path of a mapped design, with its stages
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] kuvas.tcl]

# LIBERTY is one library or a Tcl list of them
foreach liberty $::env(LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(NETLIST)
kuvas_link $::env(TOP)
kuvas_constrain

# KUVAS_PATH pins one path down as pairs of option and pin, for example
# {fall_from address[0] fall_through _47_/B rise_to wordline[0]}.
set narrow {}
if {[info exists ::env(KUVAS_PATH)] && $::env(KUVAS_PATH) ne ""} {
    foreach {option name} $::env(KUVAS_PATH) {
        if {[string first / $name] >= 0} {
            set objects [get_pins -quiet $name]
        } else {
            set objects [get_ports -quiet $name]
        }
        if {[llength $objects] != 1} {
            puts "kuvas: error: $name names [llength $objects] pins or ports of the design, not one"
            exit 1
        }
        lappend narrow -$option $objects
    }
}

report_checks -unconstrained -path_delay max -format full -digits 4 \
    -fields {input_pins slew cap} {*}$narrow
