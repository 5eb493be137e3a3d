# Tests of the parameter files' generator: tclsh tests/params.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts params.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# params_*.log: a loop gain of 40 dB at beta = 0.2, a 1 MHz unity-gain frequency, full-swing
# loop gains of 30 and 35 dB, and the model bench's line with Cf = 1.0137 pF.
proc entry {name {headroom params_headroom.log} {model params_model.log}} {
    set entries [params::entries tt [file join $::cases params_loop.log] \
        [file join $::cases $headroom] [file join $::cases $model]]
    foreach entry $entries {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 1]
        }
    }
    error "no entry $name"
}

test ota-gain {40 dB of loop gain at beta = 0.2 is 60 dB of OTA gain} -body {
    near [entry a0_db] 60.0 1e-9
} -result 1

test tau {1 MHz unity-gain frequency: 159.15 ns} -body {
    near [entry tau_ns] 159.1549 1e-3
} -result 1

test full-swing-worse {plus 30 dB, minus 35 dB: the lower, 30 dB, plus 20 dB} -body {
    near [entry a0_fs_db] 50.0 1e-9
} -result 1

test full-swing-worse-swapped {plus 35 dB, minus 30 dB: still 50 dB} -body {
    near [entry a0_fs_db params_headroom_swapped.log] 50.0 1e-9
} -result 1

test input-cm-loop {the loop bench's icm_dc_db as it is} -body {
    entry t_icm_db
} -result 22.5

test model-values {Cf with the layout's capacitance and the offset come from the model bench} -body {
    list [entry cf_pf] [entry offset_mv]
} -result {1.0137 0.4}

test model-error-range {the model bench's two model_error_pct lines, printed as a range, are no parameter and pass} -body {
    near [entry e_pf] 0.01 1e-12
} -result 1

test missing-file {a missing log} -body {
    params::entries tt [file join $cases params_loop.log] [file join $cases params_headroom.log] [file join $cases nothing.log]
} -returnCodes error -match glob -result {*cannot read*nothing.log*}

test missing-line {the loop log has no headroom line} -body {
    params::figures [file join $cases params_loop.log] headroom tt
} -returnCodes error -match glob -result {*no line of headroom at tt*}

test wrong-corner {a log of another corner} -body {
    params::figures [file join $cases params_loop.log] loop ff_hot
} -returnCodes error -match glob -result {*no line of loop at ff_hot*}

test garbled {a value with a stray letter} -body {
    params::figures [file join $cases params_model_garbled.log] model tt
} -returnCodes error -match glob -result {*cf_pf is not a number: 1.01x*}

test printed-twice {a parameter printed twice is refused} -body {
    entry a0_db params_headroom.log params_model_twice.log
} -returnCodes error -match glob -result {*beta is printed more than once*}

test range-needed {a parameter printed as a range is refused} -body {
    params::one [params::figures [file join $cases params_model_range.log] model tt] cf_pf model.log
} -returnCodes error -match glob -result {*cf_pf is printed more than once*}

test range-garbled {three dots} -body {
    params::figures [file join $cases params_model_dots.log] model tt
} -returnCodes error -match glob -result {*cf_pf is not a number: 1.0137...1.02*}

test missing-value {a model line without vp} -body {
    params::one [dict create cf_pf 1.0] vp model.log
} -returnCodes error -match glob -result {*no value for vp*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
