# Tests of the model bench's measurements: tclsh tests/model_bench.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_bench.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rows {name {count 2}} {
    figures::columns [file join $::cases $name] $count
}

# model_bench_halves.txt: five halves at zero input, then five at +100 fF, starting with
# half H, each 1 us with the reset from 5 to 250 ns and the excitation edge at 257 ns.
# op - on is 8 mV in the reset, 3 mV after it, and after the edge settles with 40 ns
# towards 3 mV + 10 mV +- 0.8 mV, +- 200 mV more at +100 fF. The inputs differ by
# (op - on)/4000 and their common mode moves by Cf d(op)/(2 x 200 pF) at Cf = 1 pF.
proc synthetic {} {
    set rows [rows model_bench_halves.txt 8]
    set zero [model_bench::halves $rows 0 5e-6 0.9]
    set full [model_bench::halves $rows 5e-6 10e-6 0.9 1]
    return [model_bench::half_figures $zero $full 1.0]
}

# Sensitivity windows
test window-mean-ramp {a ramp v = t on uneven steps: its mean over 0.2 to 0.6 is 0.4} -body {
    set ramp {{0 0} {0.1 0.1} {0.35 0.35} {0.4 0.4} {0.9 0.9} {1 1}}
    near [model_bench::window_mean $ramp 0.2 0.6] 0.4 1e-12
} -result 1

test window-mean-uncovered {a window that the data do not cover} -body {
    model_bench::window_mean {{0 0} {1 1}} 0.5 1.5
} -returnCodes error -match glob -result {*do not cover*}

test sensitivity-step {10 mV with a 500 kHz ripple, then 210 mV: 200 mV} -body {
    near [model_bench::sensitivity [rows model_bench_step.txt] 1] 0.200 1e-6
} -result 1

test sensitivity-negative {the same step downwards keeps its sign} -body {
    near [model_bench::sensitivity [rows model_bench_step_down.txt] 1] -0.200 1e-6
} -result 1

test error-above {a model 1 % above the transistors} -body {
    near [model_bench::error_pct 0.202 0.200] 1.0 1e-9
} -result 1

test error-below {a model 1 % below the transistors} -body {
    near [model_bench::error_pct 0.198 0.200] -1.0 1e-9
} -result 1

test error-zero {no transistor sensitivity} -body {
    model_bench::error_pct 0.2 0
} -returnCodes error -match glob -result {*transistor sensitivity is zero*}

# Halves
test halves-count {four complete halves in each window, two of each sign} -body {
    set rows [rows model_bench_halves.txt 8]
    set zero [model_bench::halves $rows 0 5e-6 0.9]
    list [llength [model_bench::select $zero 1]] [llength [model_bench::select $zero -1]]
} -result {2 2}

test halves-offset {op - on is 8 mV at the release: 4 mV at each output} -body {
    near [dict get [synthetic] offset_mv] 4.0 1e-6
} -result 1

test halves-injection {the release takes op - on from 8 to 3 mV at Cf = 1 pF: -2.5 fC} -body {
    near [dict get [synthetic] injection_fc] -2.5 1e-6
} -result 1

test halves-residue {+-0.8 mV with the excitation: 0.4 mV at each output} -body {
    near [dict get [synthetic] residue_mv] 0.4 1e-6
} -result 1

test halves-common-step {10 mV in both halves} -body {
    near [dict get [synthetic] common_step_mv] 10.0 1e-6
} -result 1

test halves-gain {4000, 72.04 dB} -body {
    near [dict get [synthetic] a0_db] 72.0412 1e-3
} -result 1

test halves-input-loop {K (1 + T) of 200 pF} -body {
    near [dict get [synthetic] kt_pf] 200.0 0.1
} -result 1

test halves-tau {40 ns} -body {
    near [dict get [synthetic] tau_ns] 40.0 0.5
} -result 1

test halves-timing {a 736.5 ns window from the edge to 10 ns before the reset, 1 us halves} -body {
    set figures [synthetic]
    list [near [dict get $figures t_window_ns] 736.5 0.1] [near [dict get $figures t_half_ns] 1000.0 0.01]
} -result {1 1}

test halves-excitation {the mass swings from 0.65 to 1.15 V: 0.5 V} -body {
    near [dict get [synthetic] vp] 0.5 1e-9
} -result 1

test halves-short {a window with one half of each sign} -body {
    model_bench::halves [rows model_bench_halves.txt 8] 0 2.6e-6 0.9
} -returnCodes error -match glob -result {*fewer than two complete halves*}

test halves-swapped-inputs {inputs swapped: the gain comes out negative and is refused} -body {
    set swapped {}
    foreach row [rows model_bench_halves.txt 8] {
        lappend swapped [list {*}[lrange $row 0 2] [lindex $row 4] [lindex $row 3] {*}[lrange $row 5 end]]
    }
    set zero [model_bench::halves $swapped 0 5e-6 0.9]
    set full [model_bench::halves $swapped 5e-6 10e-6 0.9 1]
    model_bench::half_figures $zero $full 1.0
} -returnCodes error -match glob -result {*gain is not positive*}

test halves-backwards {time that steps back} -body {
    set rows [rows model_bench_halves.txt 8]
    model_bench::halves [linsert $rows 100 [lindex $rows 10]] 0 5e-6 0.9
} -returnCodes error -match glob -result {*does not increase*}

# Netlists
test spice-numbers {suffixes and plain numbers} -body {
    lmap text {20f 1.5p 4.15011e-14 1meg 2.2k 3} {format %.6g [model_bench::spice_number $text]}
} -result {2e-14 1.5e-12 4.15011e-14 1e+06 2200 3}

test spice-number-garbled {a garbled value} -body {
    model_bench::spice_number 1.2.3p
} -returnCodes error -match glob -result {*not a SPICE number*}

test capacitors-netlist {C elements, MIMs with m and a continued line, between two nodes and on one} -body {
    set text [figures::text [file join $cases model_bench_cells.spice]]
    set capacitors [model_bench::capacitors [model_bench::subckt_lines $text core]]
    set units [dict create {15.65 15.65} 0.5e-12 {10.0 10.0} 0.2e-12]
    list [format %.4g [model_bench::capacitance $capacitors $units eln op]] \
        [format %.4g [model_bench::capacitance $capacitors $units elp]] \
        [lsort [model_bench::mim_sizes $capacitors]]
} -result {1.015e-12 2.433e-12 {{10.0 10.0} {15.65 15.65}}}

test capacitors-unknown-size {a MIM whose unit value is missing} -body {
    set text [figures::text [file join $cases model_bench_cells.spice]]
    set capacitors [model_bench::capacitors [model_bench::subckt_lines $text core]]
    model_bench::capacitance $capacitors [dict create {15.65 15.65} 0.5e-12] elp
} -returnCodes error -match glob -result {*no value for a MIM of 10.0 by 10.0 um*}

test capacitors-no-subckt {a subcircuit that is not there} -body {
    model_bench::subckt_lines [figures::text [file join $cases model_bench_cells.spice]] demod
} -returnCodes error -match glob -result {*no complete subcircuit demod*}

# bad input fails
test input-missing {a missing file} -body {
    rows no_such_file.txt
} -returnCodes error -match glob -result {*cannot read*}

test input-garbled {a garbled number, named by its line} -body {
    rows model_bench_garbled.txt
} -returnCodes error -match glob -result {*line 4: not a number*}

test model-garbled-parameters {the model refuses a garbled parameter file, and the bench fails with it} -setup {
    set folder [makeDirectory model_run]
    set input [makeFile "0 0\n70e-6 0\n70.2e-6 0.1\n130e-6 0.1" input.txt]
} -body {
    model_bench::run_model $folder [file join $cases model_bench_garbled.params] $input [file join $folder out.txt]
} -cleanup {
    removeDirectory model_run
    removeFile input.txt
} -returnCodes error -match glob -result {*the model failed:*cf_pf is not a number*}

test shipped-files {each corner of the row has its own shipped parameter file} -body {
    lmap corner {tt ss_cold ff_hot} {file tail [model_bench::shipped_parameters $corner]}
} -result {typical.params ss_cold.params ff_hot.params}

test shipped-unknown-corner {a corner with no shipped file fails} -body {
    model_bench::shipped_parameters fs_hot
} -returnCodes error -match glob -result {*no shipped parameter file for corner fs_hot*}

test shipped-missing-file {a shipped file that is not there fails} -setup {
    set saved $model_bench::root
    set model_bench::root [makeDirectory empty_root]
} -body {
    model_bench::shipped_parameters tt
} -cleanup {
    set model_bench::root $saved
    removeDirectory empty_root
} -returnCodes error -match glob -result {*no shipped parameter file *typical.params*}

test run-without-signoff {the bench outside signoff} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    set status [catch {exec tclsh [file join $root scripts model_bench.tcl] 2>@1} message]
    list $status [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
