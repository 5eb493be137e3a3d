# Input-referred noise estimate from the two .noise runs:
# tclsh noise.tcl SENSITIVITY_V_PER_PF SAMPLE_PF FILTER_KOHM EXCITATION_KHZ ?LOG?
source [file join [file dirname [info script]] figures.tcl]

# Every half gives one output sample of op - on, made of the amplifier's noise, the reset noise
# stored on the inputs (times 2 Cnode/Cf, which is the gate-to-output gain less 2) and the
# sampling capacitor's kT/C on each side. Each period's demodulated sample is half the
# difference of two halves, held for a period, so its low-frequency density is sigma^2/fexc.
# The filter resistors add 4kTR a side.
proc noise_af {amplifier reset gain sensitivity sample_pf filter_kohm excitation_khz kelvin} {
    set boltzmann 1.380649e-23
    set kt [expr {$boltzmann*$kelvin}]
    set stored [expr {($gain - 2)*$reset}]
    set sample [expr {2*$kt/($sample_pf*1e-12)}]
    set variance [expr {$amplifier**2 + $stored**2 + $sample}]
    set density [expr {$variance/($excitation_khz*1e3) + 8*$kt*$filter_kohm*1e3}]
    return [expr {sqrt($density)/($sensitivity*1e12)*1e18}]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    figures::main {
        if {[llength $argv] < 4} {
            error "usage: noise.tcl SENSITIVITY_V_PER_PF SAMPLE_PF FILTER_KOHM EXCITATION_KHZ ?LOG?"
        }
        lassign $argv sensitivity sample_pf filter_kohm excitation_khz log
        if {$log eq ""} {
            set log [figures::run_file run.log]
        }
        if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
            error "SIGNOFF_TEMP is not set"
        }
        lassign [figures::values $log {amp_noise_v reset_noise_v noise_gain}] amplifier reset gain
        set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
        puts [format "noise_af = %.5g" [noise_af $amplifier $reset $gain $sensitivity $sample_pf $filter_kohm $excitation_khz $kelvin]]
    }
}
