# Tests of the model's spectrum post-processor: tclsh tests/spectrum.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts spectrum.tcl]

proc script {args} {
    set status [catch {exec tclsh [file join $::root scripts spectrum.tcl] {*}$args 2>@1} output]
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

# 16384 samples at 10 kHz: 0.3 V at 34 Hz off its bin, HD2 at -60 dBc, HD3 at -70 dBc and
# seeded white noise of 0.2 uV/rtHz (sigma = density·sqrt(rate/2))
proc record_file {name {step 1e-4}} {
    set path [makeFile {} $name]
    set channel [open $path w]
    expr {srand(7)}
    set pi [expr {acos(-1)}]
    set sigma [expr {0.2e-6*sqrt(0.5/$step)}]
    for {set index 0} {$index < 16384} {incr index} {
        set time [expr {0.25 + $index*$step}]
        set phase [expr {2*$pi*34*$time}]
        set gauss [expr {sqrt(-2*log(1 - rand()))*cos(2*$pi*rand())}]
        set value [expr {0.01 + 0.3*sin($phase) + 0.3e-3*sin(2*$phase + 0.5) + 0.3*10**(-70/20.0)*sin(3*$phase + 1.1) + $sigma*$gauss}]
        puts $channel [format "%.9g %.12g" $time $value]
    }
    close $channel
    return $path
}

test fft-impulse {an impulse has a flat transform} -body {
    lassign [spectrum::fft {1 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}] real imaginary
    list $real $imaginary
} -result {{1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}}

test fft-cosine {a cosine on bin 3 of 16 gives 8 in bins 3 and 13 and nothing elsewhere} -body {
    set values {}
    set zeros {}
    for {set index 0} {$index < 16} {incr index} {
        lappend values [expr {cos(2*acos(-1)*3*$index/16)}]
        lappend zeros 0.0
    }
    lassign [spectrum::fft $values $zeros] real imaginary
    set others 0.0
    for {set bin 0} {$bin < 16} {incr bin} {
        if {$bin ni {3 13}} {
            set others [expr {max($others, hypot([lindex $real $bin], [lindex $imaginary $bin]))}]
        }
    }
    list [near [lindex $real 3] 8 1e-12] [near [lindex $real 13] 8 1e-12] [expr {$others < 1e-12}]
} -result {1 1 1}

test fft-length {a length that is not a power of two fails} -body {
    spectrum::fft {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*power of two*}

test record-figures {amplitude, harmonics and floor of a known record} -body {
    lassign [script analyse [record_file record.txt] 16384 34 2] status output
    set amplitude [figure $output amplitude_v]
    set hd2 [figure $output hd2_dbc]
    set hd3 [figure $output hd3_dbc]
    set floor [figure $output floor_v_rthz]
    set floor_g [figure $output floor_ug_rthz]
    list $status [near $amplitude 0.3 3e-4] [near $hd2 -60 0.05] [near $hd3 -70 0.1] \
        [near $floor 0.2e-6 0.01e-6] [near $floor_g [expr {1e6*$floor*2/$amplitude}] 1e-3]
} -result {0 1 1 1 1 1}

test record-rate {the same record at twice the rate keeps its amplitude and floor} -body {
    lassign [script analyse [record_file record_fast.txt 5e-5] 16384 34 1] status output
    list $status [near [figure $output rate] 2e4 1e-6] [near [figure $output amplitude_v] 0.3 3e-4] \
        [near [figure $output floor_v_rthz] 0.2e-6 0.01e-6]
} -result {0 1 1 1}

test record-density-file {the density file is written in ug/rtHz against Hz} -body {
    set density [makeFile {} density.txt]
    lassign [script analyse [record_file record_density.txt] 16384 34 2 $density] status output
    set channel [open $density r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lassign [lindex $lines 0] first_hz
    list $status [llength $lines] [near $first_hz 0.61035 1e-4]
} -result {0 8192 1}

test record-injected {an injected density is referred to acceleration and set against the floor} -body {
    set density [makeFile {} density_injected.txt]
    lassign [script analyse [record_file record_injected.txt] 16384 34 2 $density 1.26 180] status output
    set floor [figure $output floor_ug_rthz]
    list $status [near [figure $output injected_ug_rthz] 7.0 1e-9] \
        [near [figure $output floor_error_pct] [expr {100*($floor/7.0 - 1)}] 1e-3]
} -result {0 1 1}

test record-injected-garbled {a garbled injected density fails} -body {
    lindex [script analyse [record_file record_injected_garbled.txt] 16384 34 2 [makeFile {} density_garbled.txt] 1.26aF 180] 0
} -result 1

test record-short {fewer rows than points fails} -body {
    script analyse [record_file record_short.txt] 32768 34 1
} -match glob -result {1 *fewer than the 32768*}

test record-garbled {a garbled row fails} -body {
    script analyse [file join $cases model_spectrum_garbled.txt] 16 34 1
} -match glob -result {1 *not a number*}

test record-uneven {an uneven step fails} -body {
    script analyse [file join $cases model_spectrum_uneven.txt] 16 34 1
} -match glob -result {1 *uneven step*}

test record-missing {a missing file fails} -body {
    lindex [script analyse [file join $cases model_no_such.txt] 16 34 1] 0
} -result 1

test record-points {points that are not a whole number fail} -body {
    lindex [script analyse [record_file record_points.txt] 16k 34 1] 0
} -result 1

test stimulus-sine {the stimulus is 180 fF at 34 Hz on an even step} -body {
    set path [makeFile {} stimulus.txt]
    lassign [script stimulus $path 34 0.18 0.01 1e-5] status output
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set peak 0.0
    foreach line $lines {
        set peak [expr {max($peak, abs([lindex $line 1]))}]
    }
    list $status [llength $lines] [near [lindex $lines 1 0] 1e-5 1e-12] [near $peak 0.18 1e-6]
} -result {0 1001 1 1}

test stimulus-garbled {a garbled frequency fails} -body {
    lindex [script stimulus [makeFile {} stimulus_garbled.txt] 34Hz 0.18 0.01 1e-5] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
