# ------------------------------------------------------------------------------
# derate_check.tcl    Derated fresh decoder against the aged library
# ------------------------------------------------------------------------------

# Run by tclsh. Each timing is its own OpenSTA process, because both
# libraries hold cells of the same names.
set here [file dirname [info script]]

proc arrival {liberty derate} {
    global here
    set ::env(LIBERTY) $liberty
    set ::env(DERATE)  $derate
    if {[catch {exec sta -no_init -no_splash -exit [file join $here arrival.tcl] 2>@1} output]} {
        puts $output
        puts "derate check: OpenSTA failed on $liberty"
        exit 1
    }
    if {![regexp -line {^kuvas arrival (\S+) from (\S+) to (\S+)$} $output -> value start end]} {
        puts $output
        puts "derate check: OpenSTA printed no arrival for $liberty"
        exit 1
    }
    return [list $value $start $end]
}

set ::env(TOP) decoder4to16
lassign [arrival $::env(FRESH_LIB) $::env(DERATE_TCL)] derated start end
lassign [arrival $::env(AGED_LIB) ""] aged aged_start aged_end
set margin [expr {100.0 * ($derated - $aged) / $aged}]
puts [format "derate check %s: derated %.2f ps (%s to %s), aged %.2f ps (%s to %s), %+.2f ps, margin %+.1f%%" \
          $::env(FLAVOUR) $derated $start $end $aged $aged_start $aged_end [expr {$derated - $aged}] $margin]
if {$derated < $aged} {
    puts "derate check $::env(FLAVOUR): the derated fresh decoder is faster than the aged one"
    exit 1
}
