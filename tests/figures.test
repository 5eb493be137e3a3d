# Tests of the post-processors: tclsh tests/figures.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts figures.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts tone.tcl]
source [file join $root scripts noise.tcl]

proc script {name args} {
    set status [catch {exec tclsh [file join $::root scripts $name] {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# sine of a known amplitude on uneven steps, with a DC part and an unrelated tone
proc sine_rows {frequency amplitude start stop} {
    set rows {}
    set time $start
    set step 0
    while {$time <= $stop} {
        lappend rows [list $time [expr {0.3 + $amplitude*sin(2*acos(-1)*$frequency*$time + 0.7) + 0.002*sin(2*acos(-1)*3*$frequency*$time)}]]
        set time [expr {$time + (($step % 3) + 1)*1e-7}]
        incr step
    }
    return $rows
}

test line-fit {slope and offset of an exact line} -body {
    lassign [figures::line_fit {0 1 2 3} {1 3 5 7}] offset slope
    list [near $offset 1 1e-12] [near $slope 2 1e-12]
} -result {1 1}

test nonlinearity-bump {a 3.6 mV bump at the centre of 0.72 V full scale} -body {
    lassign [script linearity.tcl [file join $cases linearity_bump.log]] status output
    list $status [regexp {^nonlinearity_pct = (\S+)$} $output -> value] [near $value 0.44444 1e-4]
} -result {0 1 1}

test nonlinearity-edge {the bump on the first level with a falling slope} -body {
    lassign [script linearity.tcl [file join $cases linearity_edge.log]] status output
    list $status [regexp {^nonlinearity_pct = (\S+)$} $output -> value] [near $value 0.31070 1e-4]
} -result {0 1 1}

test nonlinearity-order {the worst residual is found in either order} -body {
    set forward [nonlinearity {-1 0 1 2} {-1 0.05 1 2}]
    set reverse [nonlinearity {2 1 0 -1} {2 1 0.05 -1}]
    list [near $forward $reverse 1e-9] [expr {$forward > 0}]
} -result {1 1}

test nonlinearity-flat {an output that does not move is an error} -body {
    nonlinearity {-1 0 1} {0.2 0.2 0.2}
} -returnCodes error -match glob -result {*does not move*}

test nonlinearity-garbled {a value that is not a number fails} -body {
    lindex [script linearity.tcl [file join $cases linearity_garbled.log]] 0
} -result 1

test nonlinearity-short {a missing level fails} -body {
    script linearity.tcl [file join $cases linearity_short.log]
} -match glob -result {1 *no value for lin_out9*}

test nonlinearity-missing {a missing log fails} -body {
    lindex [script linearity.tcl [file join $cases no_such.log]] 0
} -result 1

test tone-amplitude {1 mV at 20 kHz over five periods} -body {
    set found [figures::tone [sine_rows 20e3 1e-3 0 320e-6] 20e3 50e-6 5]
    near $found 1e-3 2e-6
} -result 1

test tone-rejection {20 mV against 20 uV is 60 dB, and a larger leak gives less} -body {
    set small [rejection_db [sine_rows 20e3 20e-6 0 320e-6] 20e3 50e-6 5 0.02]
    set large [rejection_db [sine_rows 20e3 40e-6 0 320e-6] 20e3 50e-6 5 0.02]
    list [near $small 60 0.05] [near $large 53.98 0.05]
} -result {1 1}

test tone-window {a window past the data fails} -body {
    figures::tone [sine_rows 20e3 1e-3 0 100e-6] 20e3 50e-6 5
} -returnCodes error -match glob -result {*cover*}

test tone-script {the script reads a wrdata file and names its figure} -body {
    set path [makeFile {} tone_case.txt]
    set channel [open $path w]
    foreach row [sine_rows 10e3 2e-4 0 400e-6] {
        puts $channel [join $row " "]
    }
    close $channel
    lassign [script tone.tcl fold_db 10e3 100e-6 2 0.02 $path] status output
    list $status [regexp {^fold_db = (\S+)$} $output -> value] [near $value 40 0.05]
} -result {0 1 1}

# a tone riding on a start-up transient that decays with tau = 8.6 us from 2 mV
proc transient_rows {amplitude} {
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step*1e-7}]
        lappend rows [list $time [expr {3e-3 + 2e-3*exp(-$time/8.6e-6) + $amplitude*sin(2*acos(-1)*20e3*$time + 0.4)}]]
    }
    return $rows
}

test tone-hann-amplitude {the Hann window reads 1 mV at 20 kHz exactly over five periods} -body {
    near [figures::tone [sine_rows 20e3 1e-3 0 320e-6] 20e3 50e-6 5 hann] 1e-3 2e-6
} -result 1

test tone-hann-transient {a decaying start-up stays out of the Hann line but not the rectangular one} -body {
    set hann [figures::tone [transient_rows 10e-6] 20e3 30e-6 5 hann]
    set rectangular [figures::tone [transient_rows 10e-6] 20e3 30e-6 5]
    list [near $hann 10e-6 0.3e-6] [expr {abs($rectangular - 10e-6) > 2e-6}]
} -result {1 1}

test tone-hann-short {a Hann window over two periods fails} -body {
    figures::tone [sine_rows 20e3 1e-3 0 320e-6] 20e3 50e-6 2 hann
} -returnCodes error -match glob -result {*three periods*}

test tone-window-unknown {an unknown window fails} -body {
    figures::tone [sine_rows 20e3 1e-3 0 320e-6] 20e3 50e-6 5 flat
} -returnCodes error -match glob -result {*unknown window*}

test tone-script-hann {the script takes the window before its figure's name} -body {
    set path [makeFile {} tone_hann_case.txt]
    set channel [open $path w]
    foreach row [transient_rows 20e-6] {
        puts $channel [join $row " "]
    }
    close $channel
    lassign [script tone.tcl -window hann psrr_db 20e3 30e-6 5 0.02 $path] status output
    list $status [regexp {^psrr_db = (\S+)$} $output -> value] [near $value 60 0.3]
} -result {0 1 1}

test tone-script-window-garbled {a garbled window name fails} -body {
    set path [makeFile {} tone_hann_garbled.txt]
    set channel [open $path w]
    foreach row [transient_rows 20e-6] {
        puts $channel [join $row " "]
    }
    close $channel
    lindex [script tone.tcl -window hanning psrr_db 20e3 30e-6 5 0.02 $path] 0
} -result 1

test tone-garbled {a garbled wrdata line fails} -body {
    set path [makeFile "0 0.1\n1e-6 nan-ish\n2e-6 0.1" tone_garbled.txt]
    lindex [script tone.tcl psrr_db 20e3 0 1 0.02 $path] 0
} -result 1

test tone-missing {a missing file fails} -body {
    lindex [script tone.tcl psrr_db 20e3 0 1 0.02 [file join $cases no_such.txt]] 0
} -result 1

test noise-amplifier {1 mV per half at 2 V/pF is 0.712 aF/rtHz with the sampling and filter terms} -body {
    set ::env(SIGNOFF_TEMP) 27
    lassign [script noise.tcl 2.0 0.9 300 500 [file join $cases noise_run.log]] status output
    list $status [regexp {^noise_af = (\S+)$} $output -> value] [near $value 0.71210 1e-4]
} -result {0 1 1}

test noise-stored {the stored reset noise counts with the gain less 2} -body {
    near [noise_af 1e-3 1e-4 28 2.0 1.0 100 500 300.15] 1.97103 1e-4
} -result 1

test noise-sensitivity {twice the sensitivity halves the input-referred noise} -body {
    set one [noise_af 1e-3 1e-4 28 1.0 1.0 100 500 300.15]
    set two [noise_af 1e-3 1e-4 28 2.0 1.0 100 500 300.15]
    near [expr {$one/$two}] 2 1e-9
} -result 1

test noise-garbled {a garbled value fails} -body {
    set ::env(SIGNOFF_TEMP) 27
    lindex [script noise.tcl 2.0 0.9 300 500 [file join $cases noise_garbled.log]] 0
} -result 1

test noise-temperature {a missing temperature fails} -body {
    unset -nocomplain ::env(SIGNOFF_TEMP)
    lindex [script noise.tcl 2.0 0.9 300 500 [file join $cases noise_run.log]] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
