# Tests of the finger merge of extracted netlists: tclsh tests/merge_fingers.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# exit status and merged text of one run
proc merge {name} {
    set output [makeFile {} merged.spice]
    set status 0
    if {[catch {exec tclsh [file join $::root scripts merge_fingers.tcl] [file join $::cases $name] $output 2>@1} message]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    removeFile merged.spice
    return [list $status $text]
}

# nodes and parameters of the merged line with this multiplier and length
proc merged {text m l} {
    foreach line [split $text \n] {
        if {[regexp "^Xmerged\\d+ (.*) sky130_fd_pr__pfet_01v8 (.*l=$l .*m=$m mult=$m)\$" $line -> nodes params]} {
            set result [list nodes $nodes]
            foreach word $params {
                lassign [split $word =] key value
                lappend result $key $value
            }
            return $result
        }
    }
    error "no merged line with m=$m and l=$l in:\n$text"
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-4 * abs($expected)}
}

test merge-three {three fingers in both orientations: out carries 25 and 27, vdd 38 and 29, shared over m = 3} -body {
    lassign [merge merge_fingers_three.spice] status text
    set device [merged $text 3 0.5]
    list $status [dict get $device nodes] \
        [near [dict get $device ad] 8.33333] [near [dict get $device pd] 9] \
        [near [dict get $device as] 12.6667] [near [dict get $device ps] 9.66667] [dict get $device w]
} -result {0 {out in vdd vdd} 1 1 1 1 10}

test merge-dummy {a shorted dummy pair keeps 8 of area and 20 of perimeter, half on each side} -body {
    lassign [merge merge_fingers_three.spice] status text
    set device [merged $text 2 0.5]
    list $status [dict get $device nodes] [near [dict get $device ad] 2] [near [dict get $device as] 2] \
        [near [dict get $device pd] 5] [near [dict get $device ps] 5]
} -result {0 {bias bias bias vdd} 1 1 1 1}

test merge-other-length {a finger of another length stays alone} -body {
    lassign [merge merge_fingers_three.spice] status text
    set device [merged $text 1 1]
    list [dict get $device ad] [dict get $device as]
} -result {1 2}

test merge-passes-rest {the MIM unit and the wiring capacitance pass unchanged, inside the subcircuit} -body {
    lassign [merge merge_fingers_three.spice] status text
    list [regexp {\nX6 out bias sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65\n} $text] \
        [regexp {\nC0 out vdd 1.5f\n\.ends} $text] [regexp {\n\.subckt cell vdd out in bias\n} $text]
} -result {1 1 1}

test merge-three-nodes {a MOSFET card without its bulk fails} -body {
    lindex [merge merge_fingers_three_nodes.spice] 0
} -result 1

test merge-multiplied {a MOSFET that already has m fails} -body {
    lindex [merge merge_fingers_multiplied.spice] 0
} -result 1

test merge-unclosed {a subcircuit without .ends fails} -body {
    lindex [merge merge_fingers_unclosed.spice] 0
} -result 1

test merge-garbled {a drain area that is no number fails} -body {
    lindex [merge merge_fingers_garbled.spice] 0
} -result 1

test merge-missing {a missing netlist fails} -body {
    lindex [merge no_such_netlist.spice] 0
} -result 1

cleanupTests
