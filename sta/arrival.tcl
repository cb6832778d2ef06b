# ------------------------------------------------------------------------------
# arrival.tcl    Worst arrival of a mapped design on one library
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] kuvas.tcl]

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
kuvas_link $::env(TOP)
kuvas_constrain
if {[info exists ::env(DERATE)] && $::env(DERATE) ne ""} {
    source $::env(DERATE)
}

# optional edge at the endpoint: -rise_to or -fall_to with the ports
set narrow {}
if {[info exists ::env(EDGE)] && $::env(EDGE) ne ""} {
    set narrow [list -$::env(EDGE)_to [all_outputs]]
}
lassign [kuvas_worst_path {*}$narrow] arrival start end
puts [format "kuvas arrival %.4f from %s to %s" $arrival $start $end]
