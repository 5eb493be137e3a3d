# Tests of the model's linearity sweep: tclsh tests/sweep.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts sweep.tcl]

proc script {args} {
    set status [catch {exec tclsh [file join $::root scripts sweep.tcl] {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Nine levels over +-360 fF, 100 us each, and an output of 2 V/pF with the given bumps (level
# index, volts), a start-up tail on every level and a 1 mV ripple that alternates every 1 us
proc sweep_case {name bumps} {
    set stimulus [makeFile {} $name.pwl]
    set output [makeFile {} $name.out]
    sweep::stimulus $stimulus 9 0.09 100e-6 0.2e-6
    set channel [open $output w]
    for {set step 0} {$step < 9000} {incr step} {
        set time [expr {$step*1e-7}]
        set level [expr {min(8, int($time/100e-6))}]
        set value [expr {2.0*($level - 4)*0.09}]
        if {[dict exists $bumps $level]} {
            set value [expr {$value + [dict get $bumps $level]}]
        }
        set since [expr {$time - $level*100e-6}]
        set value [expr {$value + 0.05*exp(-$since/5e-6) + ((($step/10) % 2) ? 1e-3 : -1e-3)}]
        puts $channel [format "%.9g %.12g" $time $value]
    }
    close $channel
    return [list $stimulus $output]
}

test stimulus-levels {73 levels 10 fF apart over +-360 fF, each held 200 us} -body {
    set path [makeFile {} staircase.pwl]
    lassign [script stimulus $path 73 0.01 200e-6 0.2e-6] status output
    set levels [sweep::levels $path]
    lassign [lindex $levels 0] first start stop
    lassign [lindex $levels end] last
    list $status [llength $levels] [near $first -0.36 1e-12] [near $last 0.36 1e-12] [near [expr {$stop - $start}] 200e-6 1e-12]
} -result {0 73 1 1 1}

test bump-centre {a 3.6 mV bump at the centre of 0.72 V full scale is 0.444 %} -body {
    lassign [sweep_case centre {4 3.6e-3}] stimulus output
    lassign [script measure $stimulus $output 20e-6] status text
    list $status [near [figure $text nonlinearity_pct] 0.44444 1e-4] [near [figure $text sensitivity_mv] 200 1e-6] \
        [figure $text levels] [near [figure $text worst_level_pf] 0 1e-12]
} -result {0 1 1 9 1}

test bump-order {the worst level is found with the larger bump on either side} -body {
    lassign [sweep_case low {1 3e-3 7 2e-3}] stimulus output
    set low [dict get [sweep::figures [sweep::levels $stimulus] $output 20e-6] worst_level_pf]
    lassign [sweep_case high {1 2e-3 7 3e-3}] stimulus output
    set high [dict get [sweep::figures [sweep::levels $stimulus] $output 20e-6] worst_level_pf]
    list [near $low -0.27 1e-12] [near $high 0.27 1e-12]
} -result {1 1}

test window-long {a window longer than half a level fails} -body {
    lassign [sweep_case long {}] stimulus output
    script measure $stimulus $output 60e-6
} -match glob -result {1 *under twice*}

test output-garbled {a garbled output row fails} -body {
    lassign [sweep_case garbled {}] stimulus output
    script measure $stimulus [file join $cases model_sweep_garbled.out] 20e-6
} -match glob -result {1 *not a number*}

test output-missing {a missing output fails} -body {
    lassign [sweep_case missing {}] stimulus output
    lindex [script measure $stimulus [file join $cases model_no_such.out] 20e-6] 0
} -result 1

test stimulus-ramp {a stimulus with no flat level fails} -body {
    set path [makeFile "0 0\n1e-4 0.1\n2e-4 0.2\n3e-4 0.3" ramp.pwl]
    script measure $path $path 20e-6
} -match glob -result {1 *flat levels*}

test stimulus-garbled {a garbled level count fails} -body {
    lindex [script stimulus [makeFile {} garbled.pwl] 7x3 0.01 200e-6 0.2e-6] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
