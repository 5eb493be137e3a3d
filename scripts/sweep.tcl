# Linearity sweep of the model: a dC staircase, then the worst residual from the least-squares line
source [file join [file dirname [info script]] linearity.tcl]

namespace eval sweep {}

# Staircase of levels step_pf apart, centred on zero, each held for hold seconds
proc sweep::stimulus {path levels step_pf hold ramp} {
    if {$levels < 3 || $step_pf <= 0 || $hold <= 0 || $ramp <= 0 || $ramp >= $hold} {
        error "a sweep needs three levels or more, a positive step and a ramp shorter than the hold"
    }
    set channel [open $path w]
    set time 0.0
    for {set level 0} {$level < $levels} {incr level} {
        set value [expr {($level - ($levels - 1)/2.0)*$step_pf}]
        if {$level > 0} {
            set time [expr {$time + $ramp}]
        }
        puts $channel [format "%.9g %.9g" $time $value]
        set time [expr {$time + $hold - ($level > 0 ? $ramp : 0)}]
        puts $channel [format "%.9g %.9g" $time $value]
    }
    close $channel
}

# Flat stretches of the stimulus as {value start stop}
proc sweep::levels {path} {
    set rows [figures::columns $path 2]
    set levels {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous t0 v0
        lassign $row t1 v1
        if {$t1 <= $t0} {
            error "$path: time does not rise at $t1 s"
        }
        if {$v1 == $v0} {
            lappend levels [list $v0 $t0 $t1]
        }
        set previous $row
    }
    if {[llength $levels] < 3} {
        error "$path: [llength $levels] flat levels, three or more are needed"
    }
    return $levels
}

# Output averaged over the last window of each level, on rows in [stop - window, stop)
proc sweep::averages {levels output window} {
    set rows [figures::columns $output 2]
    set results {}
    set index 0
    set count [llength $rows]
    foreach level $levels {
        lassign $level value start stop
        if {$stop - $start < 2*$window} {
            error "the level at $value pF lasts [expr {$stop - $start}] s, under twice the $window s window"
        }
        set from [expr {$stop - $window}]
        set sum 0.0
        set samples 0
        while {$index < $count && [lindex $rows $index 0] < $stop - 1e-12} {
            lassign [lindex $rows $index] time value_out
            if {$time >= $from - 1e-12} {
                set sum [expr {$sum + $value_out}]
                incr samples
            }
            incr index
        }
        if {$samples < 10} {
            error "$output: $samples rows in the window of the level at $value pF"
        }
        lappend results [list $value [expr {$sum/$samples}]]
    }
    return $results
}

# Worst residual in % of full scale, the sensitivity per 100 fF in mV and the worst level
proc sweep::figures {levels output window} {
    set inputs {}
    set outputs {}
    foreach pair [sweep::averages $levels $output $window] {
        lappend inputs [lindex $pair 0]
        lappend outputs [lindex $pair 1]
    }
    lassign [figures::line_fit $inputs $outputs] offset slope
    set worst_level 0.0
    set worst -1.0
    foreach x $inputs y $outputs {
        set residual [expr {abs($y - $offset - $slope*$x)}]
        if {$residual > $worst} {
            set worst $residual
            set worst_level $x
        }
    }
    return [dict create levels [llength $inputs] nonlinearity_pct [nonlinearity $inputs $outputs] \
        sensitivity_mv [expr {$slope*0.1*1000}] worst_level_pf $worst_level]
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    figures::main {
        set usage "usage: sweep.tcl stimulus FILE LEVELS STEP_PF HOLD_S RAMP_S\n       sweep.tcl measure STIMULUS OUTPUT WINDOW_S"
        switch -- [lindex $argv 0] {
            stimulus {
                if {[llength $argv] != 6} {
                    error $usage
                }
                lassign $argv command path levels step hold ramp
                if {![string is integer -strict $levels]} {
                    error "LEVELS is not a whole number: $levels"
                }
                foreach name {step hold ramp} {
                    if {![string is double -strict [set $name]]} {
                        error "[string toupper $name] is not a number: [set $name]"
                    }
                }
                sweep::stimulus $path $levels $step $hold $ramp
            }
            measure {
                if {[llength $argv] != 4} {
                    error $usage
                }
                lassign $argv command stimulus output window
                if {![string is double -strict $window] || $window <= 0} {
                    error "WINDOW_S is not a positive number: $window"
                }
                set figures [sweep::figures [sweep::levels $stimulus] $output $window]
                foreach name {levels sensitivity_mv nonlinearity_pct worst_level_pf} {
                    puts [format "%s = %.6g" $name [dict get $figures $name]]
                }
            }
            default {
                error $usage
            }
        }
    }
}
