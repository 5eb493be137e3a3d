# Nonlinearity of the dC staircase: worst residual from the least-squares line, in % of full scale
source [file join [file dirname [info script]] figures.tcl]

proc nonlinearity {inputs outputs} {
    lassign [figures::line_fit $inputs $outputs] offset slope
    set worst 0.0
    set span 0.0
    foreach x $inputs y $outputs {
        set worst [expr {max($worst, abs($y - $offset - $slope*$x))}]
        set span [expr {max($span, abs($x))}]
    }
    set full_scale [expr {abs($slope)*$span}]
    if {$full_scale == 0} {
        error "the output does not move with dC"
    }
    return [expr {100.0*$worst/$full_scale}]
}

if {[info exists argv0] && [file tail $argv0] eq "linearity.tcl"} {
    figures::main {
        set log [expr {[llength $argv] ? [lindex $argv 0] : [figures::run_file run.log]}]
        set names {}
        for {set level 1} {$level <= 9} {incr level} {
            lappend names lin_in$level lin_out$level
        }
        set inputs {}; set outputs {}
        foreach {x y} [figures::values $log $names] {
            lappend inputs $x
            lappend outputs $y
        }
        puts [format "nonlinearity_pct = %.5g" [nonlinearity $inputs $outputs]]
    }
}
