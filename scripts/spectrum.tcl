# Spectrum of the model's output at the hub ADC's rate: tone, harmonics and noise floor
source [file join [file dirname [info script]] figures.tcl]

namespace eval spectrum {}

# Sine stimulus for the model, dC in pF against time in s
proc spectrum::stimulus {path frequency amplitude_pf duration step} {
    if {$frequency <= 0 || $duration <= 0 || $step <= 0} {
        error "frequency, duration and step must be positive"
    }
    set channel [open $path w]
    set count [expr {int(round($duration/$step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index*$step}]
        puts $channel [format "%.9g %.12g" $time [expr {$amplitude_pf*sin(2*acos(-1)*$frequency*$time)}]]
    }
    close $channel
}

# In-place radix-2 FFT of two equal lists, returned as {real imaginary}
proc spectrum::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "the FFT needs a power of two points, not $count"
    }
    set bits [expr {int(round(log($count)/log(2)))}]

    # bit-reversed order
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set value $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        if {$reversed > $index} {
            set swap [lindex $real $index]
            lset real $index [lindex $real $reversed]
            lset real $reversed $swap
            set swap [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $reversed]
            lset imaginary $reversed $swap
        }
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size*2}]} {
        set half [expr {$size/2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2*$pi*$offset/$size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr*$br - $wi*$bi}]
                set ti [expr {$wr*$bi + $wi*$br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Hann-windowed one-sided density in units/rtHz, one value a bin from 0 to rate/2
proc spectrum::density {values rate} {
    set count [llength $values]
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value/$count}]
    }
    set pi [expr {acos(-1)}]
    set windowed {}
    set zeros {}
    set window_power 0.0
    set index 0
    foreach value $values {
        set weight [expr {0.5 - 0.5*cos(2*$pi*$index/$count)}]
        lappend windowed [expr {($value - $mean)*$weight}]
        lappend zeros 0.0
        set window_power [expr {$window_power + $weight*$weight}]
        incr index
    }
    lassign [spectrum::fft $windowed $zeros] real imaginary
    set result {}
    for {set bin 0} {$bin <= $count/2} {incr bin} {
        set power [expr {2.0*([lindex $real $bin]**2 + [lindex $imaginary $bin]**2)/($rate*$window_power)}]
        lappend result [expr {sqrt($power)}]
    }
    return $result
}

# Amplitude of a tone from the power in the bins around it
proc spectrum::tone_amplitude {density rate count frequency} {
    set width [expr {double($rate)/$count}]
    set centre [expr {int(round($frequency/$width))}]
    if {$centre - 4 < 1 || $centre + 4 >= [llength $density]} {
        error "the tone at $frequency Hz is too close to DC or to half the rate"
    }
    set power 0.0
    for {set bin [expr {$centre - 4}]} {$bin <= $centre + 4} {incr bin} {
        set power [expr {$power + [lindex $density $bin]**2*$width}]
    }
    return [expr {sqrt(2*$power)}]
}

# Mean power density between two frequencies, returned as units/rtHz
proc spectrum::floor {density rate count low high} {
    set width [expr {double($rate)/$count}]
    set sum 0.0
    set bins 0
    for {set bin [expr {int(ceil($low/$width))}]} {$bin*$width <= $high && $bin < [llength $density]} {incr bin} {
        set sum [expr {$sum + [lindex $density $bin]**2}]
        incr bins
    }
    if {$bins < 10} {
        error "the band $low to $high Hz holds only $bins bins"
    }
    return [expr {sqrt($sum/$bins)}]
}

# The last count rows of a model output, checked for an even step
proc spectrum::samples {path count} {
    set rows [figures::columns $path 2]
    if {[llength $rows] < $count} {
        error "$path: [llength $rows] rows, fewer than the $count asked for"
    }
    set rows [lrange $rows end-[expr {$count - 1}] end]
    set start [lindex $rows 0 0]
    set step [expr {([lindex $rows end 0] - $start)/($count - 1)}]
    if {$step <= 0} {
        error "$path: time does not rise"
    }
    set values {}
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $start - $index*$step) > 1e-3*$step} {
            error "$path: uneven step at [lindex $row 0] s"
        }
        lappend values [lindex $row 1]
        incr index
    }
    return [list [expr {1.0/$step}] $values]
}

# Figures of one record; the noise floor is referred to the input through the tone itself
proc spectrum::analyse {path count frequency amplitude_g} {
    lassign [spectrum::samples $path $count] rate values
    set density [spectrum::density $values $rate]
    set amplitude [spectrum::tone_amplitude $density $rate $count $frequency]
    set hd2 [spectrum::tone_amplitude $density $rate $count [expr {2*$frequency}]]
    set hd3 [spectrum::tone_amplitude $density $rate $count [expr {3*$frequency}]]
    set floor [spectrum::floor $density $rate $count 1e3 5e3]
    set width [expr {double($rate)/$count}]

    # the floor alone over the nine bins a harmonic is read from
    set lobe_noise [expr {sqrt(2*9*$width)*$floor}]
    return [dict create rate $rate bin_hz $width amplitude_v $amplitude \
        hd2_dbc [expr {20*log10($hd2/$amplitude)}] hd3_dbc [expr {20*log10($hd3/$amplitude)}] \
        lobe_noise_dbc [expr {20*log10($lobe_noise/$amplitude)}] \
        floor_v_rthz $floor floor_ug_rthz [expr {1e6*$floor*$amplitude_g/$amplitude}] \
        density $density]
}

proc spectrum::number {name text} {
    if {![string is double -strict $text]} {
        error "$name is not a number: $text"
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "spectrum.tcl"} {
    figures::main {
        set usage "usage: spectrum.tcl stimulus FILE FREQUENCY_HZ AMPLITUDE_PF DURATION_S STEP_S\n       spectrum.tcl analyse FILE POINTS FREQUENCY_HZ AMPLITUDE_G \[DENSITY_FILE \[INJECTED_AF FF_PER_G\]\]"
        switch -- [lindex $argv 0] {
            stimulus {
                if {[llength $argv] != 6} {
                    error $usage
                }
                lassign $argv command path frequency amplitude duration step
                spectrum::stimulus $path [spectrum::number frequency $frequency] [spectrum::number amplitude $amplitude] \
                    [spectrum::number duration $duration] [spectrum::number step $step]
            }
            analyse {
                if {[llength $argv] ni {5 6 8}} {
                    error $usage
                }
                lassign $argv command path count frequency amplitude_g density_path injected_af ff_per_g
                if {![string is integer -strict $count]} {
                    error "POINTS is not a whole number: $count"
                }
                set figures [spectrum::analyse $path $count [spectrum::number frequency $frequency] \
                    [spectrum::number amplitude $amplitude_g]]
                foreach name {rate bin_hz amplitude_v hd2_dbc hd3_dbc lobe_noise_dbc floor_v_rthz floor_ug_rthz} {
                    puts [format "%s = %.6g" $name [dict get $figures $name]]
                }

                # the injected density referred to acceleration, against the floor read here
                if {$injected_af ne ""} {
                    set injected [expr {1e3*[spectrum::number INJECTED_AF $injected_af]/[spectrum::number FF_PER_G $ff_per_g]}]
                    puts [format "injected_ug_rthz = %.6g" $injected]
                    puts [format "floor_error_pct = %.6g" [expr {100*([dict get $figures floor_ug_rthz]/$injected - 1)}]]
                }
                if {$density_path ne ""} {
                    set width [dict get $figures bin_hz]
                    set scale [expr {1e6*$amplitude_g/[dict get $figures amplitude_v]}]
                    set channel [open $density_path w]
                    set bin 0
                    foreach value [dict get $figures density] {
                        if {$bin > 0} {
                            puts $channel [format "%.6g %.6g" [expr {$bin*$width}] [expr {$value*$scale}]]
                        }
                        incr bin
                    }
                    close $channel
                }
            }
            default {
                error $usage
            }
        }
    }
}
