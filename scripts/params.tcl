# The model's parameter file at one corner, from block runs of the extracted channel:
#   tclsh scripts/params.tcl CORNER COMMIT LOOP.log HEADROOM.log MODEL.log > model/FILE.params
# Each log is the output of `signoff sim signoff/mekchop.toml BENCH --corner CORNER`, whose
# line "BENCH CORNER: name=value, ..." carries the bench's figures.
source [file join [file dirname [info script]] figures.tcl]

namespace eval params {
    # taken as the model bench read them from the extracted channel's run and the netlists at
    # the corner, with what each is
    variable from_model {
        vp "excitation step, the mass's swing between the halves"
        cf_pf "Cf at the corner with the layout's capacitance across it"
        beta "Cf over K"
        k_pf "K, the capacitance at one input: sensor, pads, cancellation, Ci, Cf and wiring"
        e_pf "the sensor's rest capacitance less the cancellation capacitor"
        offset_mv "op - on at the reset release at zero input, halved"
        injection_fc "charge that the reset's release leaves on Cf"
        residue_mv "residue at each output with the excitation's sign"
        t_half_ns "half-period"
        t_window_ns "excitation edge to the end of the half"
        cs_pf "demodulator sampling capacitor with its wiring"
        ch_pf "demodulator hold capacitor with its wiring and half the filter resistor's body"
        r_lpf_kohm "filter resistor at the corner"
        c_lpf_pf "filter capacitor a side with half the resistor's body"
        c_adc_pf "hub ADC sampling capacitor a side"
        adc_period_us "hub ADC period"
        adc_track_us "hub ADC tracking time"
        adc_start_us "hub ADC's first tracking start"
    }
}

# The figures of one bench at one corner, as a dict, from signoff sim's output
proc params::figures {path bench corner} {
    set found {}
    foreach line [split [figures::text $path] \n] {
        if {[regexp "^$bench $corner: (.*)\$" $line -> list]} {
            if {$found ne ""} {
                error "$path: two lines of $bench at $corner"
            }
            set found [dict create]
            foreach pair [split $list ,] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $pair -> name value]} {
                    error "$path: cannot read \"[string trim $pair]\""
                }
                # a figure printed more than once comes as its range, low..high
                set values [split [string map {.. " "} $value]]
                if {[llength $values] > 2 || [lsearch -not -exact $values ""] < 0} {
                    error "$path: $name is not a number: $value"
                }
                foreach number $values {
                    if {![string is double -strict $number]} {
                        error "$path: $name is not a number: $value"
                    }
                    dict lappend found $name $number
                }
            }
        }
    }
    if {$found eq ""} {
        error "$path: no line of $bench at $corner"
    }
    return $found
}

# One value of a figure; a figure printed more than once is refused
proc params::one {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no value for $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$path: $name is printed more than once"
    }
    return [lindex $values 0]
}

# The OTA's gain from a loop gain at feedback factor beta: L = beta A / 2
proc params::ota_db {loop_db beta} {
    if {$beta <= 0} {
        error "beta must be positive: $beta"
    }
    return [expr {$loop_db + 20*log10(2.0/$beta)}]
}

# The settling time constant of a one-pole loop with unity-gain frequency ugf_hz
proc params::tau_ns {ugf_hz} {
    if {$ugf_hz <= 0} {
        error "the unity-gain frequency must be positive: $ugf_hz"
    }
    return [expr {1e9/(2*acos(-1)*$ugf_hz)}]
}

# The parameter file's lines: name, value and the comment above it
proc params::entries {corner loop_path headroom_path model_path} {
    variable from_model
    set loop [figures $loop_path loop $corner]
    set headroom [figures $headroom_path headroom $corner]
    set model [figures $model_path model $corner]

    set beta [one $model beta $model_path]
    set to_ota [expr {20*log10(2.0/$beta)}]
    set dc [one $loop dm_dc_db $loop_path]
    set ugf [one $loop dm_ugf_hz $loop_path]
    set icm [one $loop icm_dc_db $loop_path]
    set plus [one $headroom plus_loop_db $headroom_path]
    set minus [one $headroom minus_loop_db $headroom_path]
    set worse [expr {min($plus, $minus)}]

    set entries {}
    dict for {name meaning} $from_model {
        lappend entries [list $name [one $model $name $model_path] "model bench: $meaning"]
    }
    lappend entries [list a0_db [ota_db $dc $beta] \
        [format "loop bench dm_dc_db %s dB plus 20 log10(2/beta) = %.3f dB" $dc $to_ota]]
    lappend entries [list a0_fs_db [ota_db $worse $beta] \
        [format "headroom bench, the lower of plus_loop_db %s and minus_loop_db %s dB, plus %.3f dB" $plus $minus $to_ota]]
    lappend entries [list tau_ns [tau_ns $ugf] "1/(2 pi dm_ugf_hz), loop bench dm_ugf_hz $ugf"]
    lappend entries [list t_icm_db $icm "loop bench icm_dc_db"]
    return $entries
}

proc params::write {corner commit entries} {
    puts "# Mekchop model parameters at $corner, generated by make params (scripts/params.tcl) on commit $commit"
    puts "# from signoff sim of the loop, headroom and model benches at $corner, with the charge amplifier"
    puts "# extracted from its layout. Edit the generator, not this file."
    foreach entry $entries {
        lassign $entry name value source
        puts "\n# $source"
        puts [format "%s %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "params.tcl"} {
    figures::main {
        if {[llength $argv] != 5} {
            error "usage: tclsh scripts/params.tcl CORNER COMMIT LOOP.log HEADROOM.log MODEL.log"
        }
        lassign $argv corner commit loop headroom model
        params::write $corner $commit [params::entries $corner $loop $headroom $model]
    }
}
