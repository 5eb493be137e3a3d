# Bias start-up time: from the end of the supply ramp until the mirror current stays within 2 % of its final value
source [file join [file dirname [info script]] figures.tcl]

namespace eval settle {
    variable ramp_end 10e-3
    variable tolerance 0.02
    variable least_points 3
}

# rows of {time current}; returns seconds after the ramp end
proc settle::start_time {rows} {
    variable ramp_end
    variable tolerance
    variable least_points

    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne "" && $time <= $previous} {
            error "time $time does not increase"
        }
        set previous $time
    }
    if {[lindex $rows 0 0] > $ramp_end} {
        error "the data start at [lindex $rows 0 0] s, after the ramp ends at $ramp_end s"
    }

    set after {}
    foreach row $rows {
        if {[lindex $row 0] >= $ramp_end} {
            lappend after $row
        }
    }
    if {[llength $after] < $least_points} {
        error "[llength $after] points after the ramp, at least $least_points needed"
    }

    # walk back from the end while the current stays in band
    set final [lindex $after end 1]
    set band [expr {$tolerance*abs($final)}]
    set first [expr {[llength $after] - 1}]
    while {$first > 0 && abs([lindex $after [expr {$first - 1}] 1] - $final) <= $band} {
        incr first -1
    }
    if {$first == 0} {
        return 0.0
    }
    if {$first == [llength $after] - 1} {
        puts stderr "note: the current never stays within [expr {100*$tolerance}] % of $final"
    }
    return [expr {[lindex $after $first 0] - $ramp_end}]
}

if {[info exists argv0] && [file tail $argv0] eq "settle.tcl"} {
    figures::main {
        if {[llength $argv] > 1} {
            error "usage: tclsh scripts/settle.tcl ?FILE?"
        }
        set path [expr {[llength $argv] ? [lindex $argv 0] : [figures::run_file iref.txt]}]
        set seconds [settle::start_time [figures::columns $path 2]]
        puts [format "start_us = %.6g" [expr {1e6*$seconds}]]
    }
}
