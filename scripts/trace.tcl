# The supply line traced share by share: tclsh trace.tcl ?FILE?, tclsh trace.tcl screen START ?LOW HIGH?,
# tclsh trace.tcl reset LOG LOG_SHORT
#
# Every node is read 10 ns before the samplers of the ending half open (the falling edge of sh or sl),
# times the excitation's sign, which is what the demodulator keeps. The 20 kHz line of that sequence
# is taken through a Hann window over the supply bench's five tone periods, and each share is given
# at the output with its phase against the tone on vdd.
source [file join [file dirname [info script]] figures.tcl]

namespace eval trace {
    variable frequency 20e3
    variable start 40e-6
    variable periods 5
    variable lead 10e-9
    # the output filter's gain at 20 kHz, from a signed sample to outp - outn
    variable filter_gain 0.7
}

# A wrdata file written with wr_singlescale and wr_vecnames: a dict of columns by name
proc trace::table {path names} {
    set lines [split [string trim [figures::text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path: no header line starting with time"
    }
    set indices {}
    foreach name [linsert $names 0 time] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name"
        }
        lappend indices $index
    }
    set count [llength $header]
    set columns [dict create]
    set number 1
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path line $number: expected $count columns, found [llength $words]"
        }
        foreach name [linsert $names 0 time] index $indices {
            set word [lindex $words $index]
            if {![string is double -strict $word]} {
                error "$path line $number: not a number: $word"
            }
            dict lappend columns $name $word
        }
        set time [lindex $words [lindex $indices 0]]
        if {$time < $previous} {
            error "$path line $number: time runs backwards"
        }
        set previous $time
    }
    if {$number < 3} {
        error "$path: too few points"
    }
    return $columns
}

# Value of a column at time, between the two points around it
proc trace::at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no data at [format %.4g $time] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
}

# Falling crossings of half the waveform's highest level
proc trace::falls {times values} {
    set level [expr {0.5*[tcl::mathfunc::max {*}$values]}]
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 >= $level && $v1 < $level} {
            lappend found [expr {$t0 + ($level - $v0)*($t1 - $t0)/($v1 - $v0)}]
        }
    }
    return $found
}

# The ends of the halves as {time sign} pairs in time order, +1 where half H ends (sh falls) and -1
# where half L ends. The halves must alternate, 1 us apart, or the phases are not what we think.
proc trace::ends {columns high low} {
    set times [dict get $columns time]
    set ends {}
    foreach time [trace::falls $times [dict get $columns $high]] {
        lappend ends [list $time 1]
    }
    foreach time [trace::falls $times [dict get $columns $low]] {
        lappend ends [list $time -1]
    }
    set ends [lsort -real -index 0 $ends]
    if {[llength $ends] < 4} {
        error "only [llength $ends] half-period ends found"
    }
    foreach this [lrange $ends 0 end-1] next [lrange $ends 1 end] {
        lassign $this t0 s0
        lassign $next t1 s1
        if {$s0 == $s1} {
            error "two ends of the same half in a row at [format %.4g $t1] s"
        }
        if {abs($t1 - $t0 - 1e-6) > 0.05e-6} {
            error "halves [format %.4g $t0] and [format %.4g $t1] s are not 1 us apart"
        }
    }
    return $ends
}

# Phasor {real imaginary} of the line at frequency in samples {time value}, Hann-weighted over
# periods from start, as a cosine: A cos(wt + phi) gives A e^(j phi).
proc trace::sampled_phasor {samples frequency start periods} {
    set span [expr {$periods/double($frequency)}]
    set omega [expr {2*acos(-1)*$frequency}]
    set real 0.0; set imaginary 0.0; set weights 0.0; set count 0
    foreach sample $samples {
        lassign $sample time value
        if {$time < $start || $time >= $start + $span} {
            continue
        }
        set weight [expr {2*sin(acos(-1)*($time - $start)/$span)**2}]
        set real [expr {$real + $weight*$value*cos($omega*$time)}]
        set imaginary [expr {$imaginary - $weight*$value*sin($omega*$time)}]
        set weights [expr {$weights + $weight}]
        incr count
    }
    if {$count < 8*$periods} {
        error "$count samples in the window, too few for the line"
    }
    return [list [expr {2*$real/$weights}] [expr {2*$imaginary/$weights}]]
}

# The same for a waveform, by trapezoidal integration over its own uneven steps
proc trace::phasor {times values frequency start periods} {
    set span [expr {$periods/double($frequency)}]
    set stop [expr {$start + $span}]
    set omega [expr {2*acos(-1)*$frequency}]
    set real 0.0; set imaginary 0.0; set covered 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b <= $a || $t1 <= $t0} {
            continue
        }
        set va [expr {$v0 + ($v1 - $v0)*($a - $t0)/($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0)*($b - $t0)/($t1 - $t0)}]
        set va [expr {$va*2*sin(acos(-1)*($a - $start)/$span)**2}]
        set vb [expr {$vb*2*sin(acos(-1)*($b - $start)/$span)**2}]
        set real [expr {$real + 0.5*($b - $a)*($va*cos($omega*$a) + $vb*cos($omega*$b))}]
        set imaginary [expr {$imaginary - 0.5*($b - $a)*($va*sin($omega*$a) + $vb*sin($omega*$b))}]
        set covered [expr {$covered + $b - $a}]
    }
    if {$covered < 0.999*$span} {
        error "the data cover [format %.3g $covered] s of the [format %.3g $span] s window"
    }
    return [list [expr {2*$real/$span}] [expr {2*$imaginary/$span}]]
}

proc trace::minus {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc trace::scale {a factor} {
    list [expr {[lindex $a 0]*$factor}] [expr {[lindex $a 1]*$factor}]
}

proc trace::size {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Phase of a against the reference in degrees, in (-180, 180]
proc trace::degrees {a reference} {
    set angle [expr {(atan2([lindex $a 1], [lindex $a 0]) - atan2([lindex $reference 1], [lindex $reference 0]))*180/acos(-1)}]
    while {$angle <= -180} {set angle [expr {$angle + 360}]}
    while {$angle > 180} {set angle [expr {$angle - 360}]}
    return $angle
}

# Samples {time value} of an expression of the columns at the reads, times the excitation's sign
# where signed is set
proc trace::reads {columns ends expression {signed 1}} {
    variable lead
    set times [dict get $columns time]
    set samples {}
    foreach end $ends {
        lassign $end time sign
        set read [expr {$time - $lead}]
        if {$read < [lindex $times 0]} {
            continue
        }
        set node [dict create]
        dict for {name values} $columns {
            if {$name ne "time"} {
                dict set node $name [trace::at $times $values $read]
            }
        }
        set value [dict with node {expr $expression}]
        if {$signed} {
            set value [expr {$sign*$value}]
        }
        lappend samples [list $read $value]
    }
    return $samples
}

# The shares of one supply-bench run, as a list of name value pairs (lines in uV at the output)
proc trace::shares {path} {
    variable frequency
    variable start
    variable periods
    variable filter_gain
    set names {v(vdd) v(xdut.op) v(xdut.on) v(elp) v(eln) v(xdut.sh) v(xdut.sl)
        v(outp) v(outn) v(out0p) v(out0n) v(out1p) v(out1n)}
    set raw [trace::table $path $names]
    set columns [dict create]
    foreach name [linsert $names 0 time] {
        dict set columns [string map {v( "" xdut. "" ) ""} $name] [dict get $raw $name]
    }
    set ends [trace::ends $columns sh sl]
    set times [dict get $columns time]
    set window [list $frequency $start $periods]

    set tone [trace::phasor $times [dict get $columns vdd] {*}$window]
    if {[trace::size $tone] <= 0} {
        error "no tone on vdd"
    }
    foreach name {out out0 out1} {
        set difference [lmap p [dict get $columns ${name}p] n [dict get $columns ${name}n] {expr {$p - $n}}]
        set line($name) [trace::phasor $times $difference {*}$window]
    }
    set signed [trace::sampled_phasor [trace::reads $columns $ends {$op - $on}] {*}$window]
    set common [trace::sampled_phasor [trace::reads $columns $ends {($elp + $eln)/2}] {*}$window]
    # what both halves carry alike: the demodulator makes it a 500 kHz ripple, which the hub ADC folds
    set unsigned [trace::sampled_phasor [trace::reads $columns $ends {$op - $on} 0] {*}$window]

    set share(signed) [trace::scale $signed $filter_gain]
    set share(demod) [trace::minus $line(out) $line(out0)]
    set share(adc) [trace::scale [trace::minus $line(out0) $line(out1)] 0.5]
    set share(cm) [trace::scale $common [expr {2*$filter_gain}]]
    # the ideal copies' mean: the signed op - on through the real filter, with the fold taken out
    set ideal [trace::minus $line(out0) $share(adc)]

    set result [list line_out_uv [expr {1e6*[trace::size $line(out)]}] line_out_deg [trace::degrees $line(out) $tone]]
    foreach name {signed demod adc cm} {
        lappend result share_${name}_uv [expr {1e6*[trace::size $share($name)]}] share_${name}_deg [trace::degrees $share($name) $tone]
    }
    lappend result ideal_out_uv [expr {1e6*[trace::size $ideal]}] ideal_out_deg [trace::degrees $ideal $tone]
    lappend result trace_b [expr {[trace::size $signed]/[trace::size $tone]}]
    lappend result unsigned_uv [expr {1e6*[trace::size $unsigned]}] unsigned_deg [trace::degrees $unsigned $tone]
    return $result
}

# The reset's share: the change of the signed share when the clock's duty shortens the reset
proc trace::reset_share {path shortened} {
    set names {share_signed_uv share_signed_deg}
    foreach path [list $path $shortened] {
        lassign [figures::values $path $names] size angle
        set radians [expr {$angle*acos(-1)/180}]
        lappend phasors [list [expr {$size*cos($radians)}] [expr {$size*sin($radians)}]]
    }
    set change [trace::minus [lindex $phasors 1] [lindex $phasors 0]]
    return [list share_reset_uv [trace::size $change] share_reset_deg [trace::degrees $change {1 0}]]
}

# The static screen: op - on at the ends of the halves from start, at two supplies
proc trace::screen {start low high} {
    set result {}
    foreach path [list $low $high] {
        set columns [dict create]
        set raw [trace::table $path {v(vdd) v(xdut.op) v(xdut.on) v(xdut.sh) v(xdut.sl)}]
        dict for {name values} $raw {
            dict set columns [string map {v( "" xdut. "" ) ""} $name] $values
        }
        set ends [trace::ends $columns sh sl]
        foreach sign {1 -1} {
            set sum($sign) 0.0
            set count($sign) 0
        }
        foreach sample [trace::reads $columns $ends {$op - $on} 0] end $ends {
            lassign $sample time value
            if {$time < $start} {
                continue
            }
            set sign [lindex $end 1]
            set sum($sign) [expr {$sum($sign) + $value}]
            incr count($sign)
        }
        foreach sign {1 -1} {
            if {$count($sign) < 3} {
                error "$path: $count($sign) ends of a half after [format %.4g $start] s, too few"
            }
        }
        set times [dict get $columns time]
        set supply {}
        foreach time $times value [dict get $columns vdd] {
            if {$time >= $start} {
                lappend supply $value
            }
        }
        lappend result [list [expr {[tcl::mathop::+ {*}$supply]/[llength $supply]}] \
            [expr {$sum(1)/$count(1)}] [expr {$sum(-1)/$count(-1)}]]
    }
    lassign $result first second
    lassign $first vdd_low high_low low_low
    lassign $second vdd_high high_high low_high
    set step [expr {$vdd_high - $vdd_low}]
    if {abs($step) < 1e-3} {
        error "the two runs are at the same supply"
    }
    set a_h [expr {($high_high - $high_low)/$step}]
    set a_l [expr {($low_high - $low_low)/$step}]
    return [list a_h $a_h a_l $a_l screen_b [expr {($a_h - $a_l)/2}]]
}

proc trace::print {pairs} {
    foreach {name value} $pairs {
        puts [format "%s = %.5g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "trace.tcl"} {
    figures::main {
        switch -- [lindex $argv 0] {
            screen {
                if {[llength $argv] ni {2 4}} {
                    error "usage: trace.tcl screen START ?LOW HIGH?"
                }
                lassign $argv - start low high
                if {$low eq ""} {
                    set low [figures::run_file screen_low.txt]
                    set high [figures::run_file screen_high.txt]
                }
                trace::print [trace::screen $start $low $high]
            }
            reset {
                if {[llength $argv] != 3} {
                    error "usage: trace.tcl reset LOG LOG_SHORT"
                }
                trace::print [trace::reset_share {*}[lrange $argv 1 2]]
            }
            default {
                if {[llength $argv] > 1} {
                    error "usage: trace.tcl ?FILE?"
                }
                set path [lindex $argv 0]
                if {$path eq ""} {
                    set path [figures::run_file trace.txt]
                }
                trace::print [trace::shares $path]
            }
        }
    }
}
