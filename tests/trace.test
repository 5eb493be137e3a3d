# Tests of the supply-line trace: tclsh tests/trace.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts trace.tcl]

proc script {args} {
    set status [catch {exec tclsh [file join $::root scripts trace.tcl] {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Angle difference in degrees, folded into (-180, 180]
proc angle_off {value expected} {
    set difference [expr {fmod($value - $expected + 540.0, 360.0) - 180.0}]
    expr {abs($difference)}
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# A supply-bench run made up of known parts, written as wrdata does. Half k runs from
# 0.1 us + k us, its samplers close 250 ns in and open at its end, and half H comes first unless
# first is L. The tone is 20 mV on vdd, and in uV at the output:
#   signed op - on: B of 5e-4, so 10 uV at the samples and 7 uV at the output, in phase with the tone
#   demodulator: out less out0, 3 uV leading the tone by 30 degrees
#   hub ADC: out0 less out1, twice 2 uV lagging by 60 degrees
#   inputs' common mode: 1.5 uV signed at the samples, 2.1 uV at the output, in antiphase
# with parts that must not show: 0.02 of vdd in op - on in both halves, offsets that differ between
# the halves, an unsigned line on the inputs and a 500 kHz ripple on the outputs.
proc synthetic {path {first H} {swap 0} {halves 290}} {
    set omega [expr {2*acos(-1)*20e3}]
    set degree [expr {acos(-1)/180}]
    set channel [open $path w]
    set names {v(vdd) v(xdut.op) v(xdut.on) v(elp) v(eln) v(xdut.sh) v(xdut.sl)
        v(outp) v(outn) v(out0p) v(out0n) v(out1p) v(out1n)}
    puts $channel " time [join $names { }]"
    set shift [expr {$first eq "H" ? 0 : 1}]
    for {set half 0} {$half < $halves} {incr half} {
        set begin [expr {0.1e-6 + $half*1e-6}]
        foreach offset {0 2e-9 250e-9 252e-9 500e-9 750e-9} {
            set time [expr {$begin + $offset}]
            # values change at the excitation edge, 250 ns into a half
            set owner [expr {$offset < 251e-9 ? $half - 1 : $half}]
            set sign [expr {($owner + $shift) % 2 == 0 ? 1 : -1}]
            set tone [expr {0.02*sin($omega*$time)}]
            set slope [expr {$sign > 0 ? 0.0205 : 0.0195}]
            set difference [expr {($sign > 0 ? 0.012 : -0.008) + $slope*$tone}]
            set common [expr {0.9 - $sign*1.5e-6*sin($omega*$time) + 0.05*$tone}]
            set open [expr {$offset >= 2e-9 && $offset < 251e-9}]
            set high [expr {$sign > 0 && !$open && $owner == $half ? 1.6 : 0}]
            set low [expr {$sign < 0 && !$open && $owner == $half ? 1.6 : 0}]
            if {$offset == 0} {
                # the ended half's sampler is still closed at its last instant
                set high [expr {($half + $shift) % 2 == 1 ? 1.6 : 0}]
                set low [expr {($half + $shift) % 2 == 0 ? 1.6 : 0}]
            }
            if {$swap} {
                lassign [list $low $high] high low
            }
            set ripple [expr {$sign*1e-3}]
            set out0 [expr {0.004 + 25e-6*sin($omega*$time + 0.4) + $ripple}]
            set out [expr {$out0 + 3e-6*sin($omega*$time + 30*$degree)}]
            set out1 [expr {$out0 - 4e-6*sin($omega*$time - 60*$degree)}]
            set row [list $time [expr {1.8 + $tone}] [expr {0.9 + $difference/2}] [expr {0.9 - $difference/2}] \
                [expr {$common + 1e-4}] [expr {$common - 1e-4}] $high $low]
            foreach value [list $out $out0 $out1] {
                lappend row [expr {0.9 + $value/2}] [expr {0.9 - $value/2}]
            }
            puts $channel [join [lmap value $row {format %.12e $value}] " "]
        }
    }
    close $channel
    return $path
}

proc shares_of {path} {
    set result [trace::shares $path]
    dict create {*}$result
}

test trace-known {each share comes out at its size and phase} -body {
    set found [shares_of [synthetic [makeFile {} trace_known.txt]]]
    list [near [dict get $found share_signed_uv] 7.0 0.02] [expr {[angle_off [dict get $found share_signed_deg] 0] < 0.5}] \
        [near [dict get $found share_demod_uv] 3.0 0.02] [expr {[angle_off [dict get $found share_demod_deg] 30] < 0.5}] \
        [near [dict get $found share_adc_uv] 2.0 0.02] [expr {[angle_off [dict get $found share_adc_deg] -60] < 0.5}] \
        [near [dict get $found share_cm_uv] 2.1 0.02] [expr {[angle_off [dict get $found share_cm_deg] 180] < 0.5}] \
        [near [dict get $found trace_b] 5e-4 2e-6]
} -result {1 1 1 1 1 1 1 1 1}

test trace-order {a run that starts with half L gives the same shares} -body {
    set forward [shares_of [synthetic [makeFile {} trace_forward.txt] H]]
    set reverse [shares_of [synthetic [makeFile {} trace_reverse.txt] L]]
    list [near [dict get $reverse share_signed_uv] [dict get $forward share_signed_uv] 0.05] \
        [expr {[angle_off [dict get $reverse share_signed_deg] [dict get $forward share_signed_deg]] < 1}] \
        [near [dict get $reverse share_cm_uv] [dict get $forward share_cm_uv] 0.05]
} -result {1 1 1}

test trace-sign {swapped sampling phases turn the signed shares by 180 degrees} -body {
    set found [shares_of [synthetic [makeFile {} trace_swapped.txt] H 1]]
    list [near [dict get $found share_signed_uv] 7.0 0.02] [expr {[angle_off [dict get $found share_signed_deg] 180] < 0.5}] \
        [expr {[angle_off [dict get $found share_cm_deg] 0] < 0.5}]
} -result {1 1 1}

test trace-script {the script prints every figure by name} -body {
    lassign [script [synthetic [makeFile {} trace_script.txt]]] status output
    list $status [near [figure $output share_signed_uv] 7.0 0.02] [near [figure $output share_adc_uv] 2.0 0.02] \
        [regexp -line {^line_out_uv = } $output] [regexp -line {^ideal_out_uv = } $output]
} -result {0 1 1 1 1}

test trace-ends-same-half {two ends of the same half in a row fail} -body {
    trace::ends [dict create time {0 1e-6 1.001e-6 2e-6 2.001e-6 3e-6 3.001e-6 4e-6 4.001e-6} \
        sh {1.6 1.6 0 1.6 0 1.6 0 1.6 0} sl {0 0 0 0 0 0 0 0 0}] sh sl
} -returnCodes error -match glob -result {*same half*}

test trace-ends-spacing {halves that are not 1 us apart fail} -body {
    trace::ends [dict create time {0 1e-6 1.001e-6 2.5e-6 2.501e-6 3e-6 3.001e-6 4e-6 4.001e-6} \
        sh {1.6 1.6 0 0 0 1.6 0 0 0} sl {0 0 0 1.6 0 0 0 1.6 0}] sh sl
} -returnCodes error -match glob -result {*not 1 us apart*}

test trace-garbled {a value that is not a number fails} -body {
    script [file join $cases trace_garbled.txt]
} -match glob -result {1 *not a number*}

test trace-missing-column {a file without a node that the trace reads fails} -body {
    script [file join $cases trace_missing_column.txt]
} -match glob -result {1 *no column v(xdut.sl)*}

test trace-short-row {a row with a column missing fails} -body {
    script [file join $cases trace_short_row.txt]
} -match glob -result {1 *expected 14 columns*}

test trace-no-header {a file without the names line fails} -body {
    script [file join $cases trace_no_header.txt]
} -match glob -result {1 *no header*}

test trace-missing-file {a missing file fails} -body {
    lindex [script [file join $cases no_such_trace.txt]] 0
} -result 1

test trace-short-window {a run that ends before the five periods fails} -body {
    script [synthetic [makeFile {} trace_short_run.txt] H 0 200]
} -match glob -result {1 *cover*}

test screen-known {A_H, A_L and B from two static runs} -body {
    lassign [script screen 2e-6 [file join $cases trace_screen_low.txt] [file join $cases trace_screen_high.txt]] status output
    list $status [near [figure $output a_h] 0.018 1e-6] [near [figure $output a_l] 0.020 1e-6] \
        [near [figure $output screen_b] -0.001 1e-6]
} -result {0 1 1 1}

test screen-order {the two runs in either order give the same figures} -body {
    lassign [script screen 2e-6 [file join $cases trace_screen_high.txt] [file join $cases trace_screen_low.txt]] status output
    list $status [near [figure $output a_h] 0.018 1e-6] [near [figure $output screen_b] -0.001 1e-6]
} -result {0 1 1}

test screen-same-supply {two runs at the same supply fail} -body {
    script screen 2e-6 [file join $cases trace_screen_low.txt] [file join $cases trace_screen_low.txt]
} -match glob -result {1 *same supply*}

test screen-too-late {a start after the data leaves too few halves and fails} -body {
    script screen 7e-6 [file join $cases trace_screen_low.txt] [file join $cases trace_screen_high.txt]
} -match glob -result {1 *too few*}

test reset-known {the change of the signed share between two duties, as phasors} -body {
    lassign [script reset [file join $cases trace_reset_long.log] [file join $cases trace_reset_short.log]] status output
    list $status [near [figure $output share_reset_uv] 7.0711 1e-3] [expr {[angle_off [figure $output share_reset_deg] 135] < 0.01}]
} -result {0 1 1}

test reset-order {the runs in the other order give the same size, turned by 180 degrees} -body {
    lassign [script reset [file join $cases trace_reset_short.log] [file join $cases trace_reset_long.log]] status output
    list $status [near [figure $output share_reset_uv] 7.0711 1e-3] [expr {[angle_off [figure $output share_reset_deg] -45] < 0.01}]
} -result {0 1 1}

test reset-missing {a log without the signed share fails} -body {
    script reset [file join $cases trace_reset_long.log] [file join $cases trace_garbled.txt]
} -match glob -result {1 *no value for share_signed_uv*}

cleanupTests
