# Tests of the model's runner as the model bench calls it: tclsh tests/model.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [makeDirectory model_build]
set runner [file join $build mekchop.vvp]
exec iverilog -g2012 -o $runner [file join $root model mekchop.sv] [file join $root model run.sv]

# exit status and output of one run
proc run_model {args} {
    set status [catch {exec vvp $::runner {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc rows {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

test run-channel {the channel deck's stimulus gives 5201 rows 25 ns apart and about 200 mV, still settling} -body {
    set out [makeFile {} channel.out]
    lassign [run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_channel.pwl] +out=$out] status
    set lines [rows $out]
    set full 0.0
    set count 0
    foreach line $lines {
        lassign $line time value
        if {$time >= 110e-6 && $time < 130e-6} {
            set full [expr {$full + $value}]
            incr count
        }
    }
    list $status [llength $lines] [lindex $lines 1 0] [lindex $lines end 0] [expr {$full/$count > 0.195 && $full/$count < 0.2}]
} -result {0 5201 2.5e-08 0.00013 1}

test run-noise-seed {the same seed gives the same record and another seed does not} -body {
    set first [makeFile {} seed_first.out]
    set second [makeFile {} seed_second.out]
    set third [makeFile {} seed_third.out]
    foreach {path seed} [list $first 1 $second 1 $third 2] {
        run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_channel.pwl] \
            +out=$path +noise_af=1000 +seed=$seed
    }
    list [expr {[rows $first] eq [rows $second]}] [expr {[rows $first] eq [rows $third]}]
} -result {1 0}

test run-missing-params {a missing parameter file ends the run with an error} -body {
    run_model +params=[file join $cases model_no_such.params] +input=[file join $cases model_channel.pwl] +out=[makeFile {} missing.out]
} -match glob -result {1 *cannot read parameter file*}

test run-missing-name {a missing name ends the run with an error} -body {
    run_model +params=[file join $cases model_missing_name.params] +input=[file join $cases model_channel.pwl] +out=[makeFile {} name.out]
} -match glob -result {1 *no value for tau_ns*}

test run-garbled-number {a garbled number ends the run with an error} -body {
    run_model +params=[file join $cases model_garbled.params] +input=[file join $cases model_channel.pwl] +out=[makeFile {} garbled.out]
} -match glob -result {1 *cf_pf is not a number*}

test run-unknown-name {an unknown name ends the run with an error} -body {
    run_model +params=[file join $cases model_unknown_name.params] +input=[file join $cases model_channel.pwl] +out=[makeFile {} unknown.out]
} -match glob -result {1 *unknown parameter ota_gain_db*}

test run-garbled-input {a garbled input row ends the run with an error} -body {
    run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_garbled.pwl] +out=[makeFile {} input.out]
} -match glob -result {1 *expected a time*}

test run-backwards-input {an input whose time goes back ends the run with an error} -body {
    run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_backwards.pwl] +out=[makeFile {} backwards.out]
} -match glob -result {1 *does not rise*}

test run-no-output {a run without +out ends with an error} -body {
    run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_channel.pwl]
} -match glob -result {1 *no +out=FILE*}

test run-garbled-noise {a garbled +noise_af ends the run with an error} -body {
    run_model +params=[file join $cases model_ideal.params] +input=[file join $cases model_channel.pwl] +out=[makeFile {} noise.out] +noise_af=1.26aF
} -match glob -result {1 *not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
