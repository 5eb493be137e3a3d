# Rejection of a supply tone at the output: tclsh tone.tcl ?-window hann? NAME FREQUENCY START PERIODS AMPLITUDE ?FILE?
source [file join [file dirname [info script]] figures.tcl]

proc rejection_db {rows frequency start periods amplitude {window rectangular}} {
    set found [figures::tone $rows $frequency $start $periods $window]
    if {$found <= 0} {
        error "no component at $frequency Hz"
    }
    return [expr {20*log10($amplitude/$found)}]
}

if {[info exists argv0] && [file tail $argv0] eq "tone.tcl"} {
    figures::main {
        set window rectangular
        if {[lindex $argv 0] eq "-window"} {
            set window [lindex $argv 1]
            set argv [lrange $argv 2 end]
        }
        if {[llength $argv] < 5 || [llength $argv] > 6} {
            error "usage: tone.tcl ?-window hann? NAME FREQUENCY START PERIODS AMPLITUDE ?FILE?"
        }
        lassign $argv name frequency start periods amplitude path
        if {$path eq ""} {
            set path [figures::run_file tone.txt]
        }
        set rows [figures::columns $path 2]
        puts [format "%s = %.5g" $name [rejection_db $rows $frequency $start $periods $amplitude $window]]
    }
}
