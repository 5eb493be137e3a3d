# Tests of the start-up post-processor: tclsh tests/settle.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# exit status, standard output and standard error of one run
proc settle {args} {
    set output_file [makeFile {} settle.out]
    set error_file [makeFile {} settle.err]
    set status 0
    if {[catch {exec tclsh [file join $::root scripts settle.tcl] {*}$args > $output_file 2> $error_file}]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set texts {}
    foreach path [list $output_file $error_file] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    removeFile settle.out
    removeFile settle.err
    return [list $status {*}$texts]
}

# start_us of a run that must succeed
proc start_us {args} {
    lassign [settle {*}$args] status output message
    if {$status != 0 || ![regexp {^start_us = (\S+)$} $output -> value]} {
        error "settle.tcl failed: $output $message"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Cases run from 9.99 to 10.2 ms in 1 us steps, current in uA
test settle-early {10 uA with 0.5 % ripple from before the ramp end} -body {
    start_us [file join $cases settle_early.txt]
} -result 0

test settle-late {0 until 10.05 ms, then a 10 us rise: 50 + 10 ln 50 = 89.12 us} -body {
    near [start_us [file join $cases settle_late.txt]] 89.12 1.0
} -result 1

test settle-above {10 + 8 exp(-t/20 us) from above: 20 ln 40 = 73.78 us} -body {
    near [start_us [file join $cases settle_above.txt]] 73.78 1.0
} -result 1

test settle-below {10 - 3 exp(-t/20 us) from below: 20 ln 15 = 54.16 us} -body {
    near [start_us [file join $cases settle_below.txt]] 54.16 1.0
} -result 1

test settle-glitch {one sample at 11 uA at 10.082 ms, so in band from 83 us} -body {
    start_us [file join $cases settle_glitch.txt]
} -result 83

test settle-run-folder {reads iref.txt from SIGNOFF_DIR} -setup {
    set folder [makeDirectory run]
    file copy -force [file join $cases settle_below.txt] [file join $folder iref.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    near [start_us] 54.16 1.0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory run
} -result 1

# never settles
test settle-never-starts {1 nA growing with a 20 us time constant: the whole 200 us} -body {
    start_us [file join $cases settle_creeping.txt]
} -result 200

test settle-ringing {2 uA of ringing around 10 uA: the whole 200 us} -body {
    start_us [file join $cases settle_ringing.txt]
} -result 200

# bad input fails
test settle-missing {a missing file} -body {
    lassign [settle [file join $cases no_such_file.txt]] status output message
    list $status $output [string match "*cannot read*" $message]
} -result {1 {} 1}

test settle-garbled {a garbled number, named by its line} -body {
    lassign [settle [file join $cases settle_garbled.txt]] status output message
    list $status $output [string match "*line 120: not a number*" $message]
} -result {1 {} 1}

test settle-backwards {time that steps back} -body {
    lassign [settle [file join $cases settle_backwards.txt]] status output message
    list $status $output [string match "*does not increase*" $message]
} -result {1 {} 1}

test settle-short {two points after the ramp} -body {
    lassign [settle [file join $cases settle_short.txt]] status output message
    list $status $output [string match "*2 points after the ramp*" $message]
} -result {1 {} 1}

test settle-late-data {data that start after the ramp end} -body {
    lassign [settle [file join $cases settle_late_data.txt]] status output message
    list $status $output [string match "*after the ramp ends*" $message]
} -result {1 {} 1}

test settle-no-input {no file and no SIGNOFF_DIR} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    lassign [settle] status output message
    list $status $output [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 {} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
