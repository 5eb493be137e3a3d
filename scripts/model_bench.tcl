# Model bench: the model's parameters from the channel at one corner, then the model against the transistors
source [file join [file dirname [info script]] figures.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the channel deck's windows, s
    variable zero_window {50e-6 70e-6}
    variable full_window {110e-6 130e-6}

    # sample times around the reset release and the end of the half, s
    variable before_release 5e-9
    variable before_close 10e-9

    variable mim sky130_fd_pr__cap_mim_m3_1
    variable poly sky130_fd_pr__res_high_po
}

# Numbers

proc model_bench::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $lower -> mantissa] && [string is double -strict $mantissa]} {
            return [expr {$mantissa*$scale}]
        }
    }
    error "not a SPICE number: $text"
}

proc model_bench::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values]/[llength $values]}]
}

# Waveforms: rows of {time value ...}, time rising

proc model_bench::check_time {rows} {
    set previous -Inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $previous} {
            error "time $time does not increase"
        }
        set previous $time
    }
}

# index of the last row whose time is at or before time
proc model_bench::index_before {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error "time $time is outside the data ([lindex $rows 0 0] to [lindex $rows end 0] s)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high)/2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $rows $high 0] <= $time} {
        return $high
    }
    return $low
}

proc model_bench::value_at {rows column time} {
    set index [index_before $rows $time]
    if {$index == [llength $rows] - 1} {
        return [lindex $rows $index $column]
    }
    lassign [lindex $rows $index] t0
    lassign [lindex $rows [expr {$index + 1}]] t1
    set v0 [lindex $rows $index $column]
    set v1 [lindex $rows [expr {$index + 1}] $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($time - $t0)/($t1 - $t0)}]
}

# Mean over from..to by trapezoidal integration, so uneven time steps are fine
proc model_bench::window_mean {rows from to {column 1}} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    if {[llength $rows] < 2} {
        error "too few points"
    }
    if {[lindex $rows 0 0] > $from || [lindex $rows end 0] < $to} {
        error "the data ([lindex $rows 0 0] to [lindex $rows end 0] s) do not cover $from to $to s"
    }
    set area 0.0
    set first [index_before $rows $from]
    set previous_time $from
    set previous_value [value_at $rows $column $from]
    for {set index [expr {$first + 1}]} {$index < [llength $rows]} {incr index} {
        set time [lindex $rows $index 0]
        if {$time >= $to} {
            break
        }
        set value [lindex $rows $index $column]
        set area [expr {$area + 0.5*($time - $previous_time)*($value + $previous_value)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $rows $column $to]
    set area [expr {$area + 0.5*($to - $previous_time)*($value + $previous_value)}]
    return [expr {$area/($to - $from)}]
}

# Times at which column crosses level in direction (rise, fall or either) within from..to
proc model_bench::crossings {rows column level direction from to} {
    set times {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time >= $from && [lindex $previous 0] <= $to} {
            lassign $previous t0 
            set v0 [lindex $previous $column]
            set rising [expr {$v0 < $level && $value >= $level}]
            set falling [expr {$v0 > $level && $value <= $level}]
            if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
                set crossing [expr {$t0 + ($time - $t0)*($level - $v0)/($value - $v0)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend times $crossing
                }
            }
        }
        set previous $row
    }
    return $times
}

# Settling time constant of op - on after the excitation edge: the time from the
# last point where the error exceeds 1/e of the step to the last where it exceeds
# 1/e^3, halved. Both ends of the step are taken from the half's own samples. The
# search starts before the edge, because op can move before the mass crosses its middle.
proc model_bench::settling_tau {rows start stop start_value end_value} {
    set step [expr {abs($end_value - $start_value)}]
    if {$step == 0} {
        error "no step after $start s"
    }
    set first [index_before $rows $start]
    set last [index_before $rows $stop]
    set times {}
    foreach exponent {1 3} {
        set threshold [expr {$step*exp(-$exponent)}]
        set crossing {}
        for {set index $last} {$index > $first} {incr index -1} {
            set row [lindex $rows $index]
            set error_now [expr {abs([lindex $row 1] - [lindex $row 2] - $end_value)}]
            set row0 [lindex $rows [expr {$index - 1}]]
            set error_before [expr {abs([lindex $row0 1] - [lindex $row0 2] - $end_value)}]
            if {$error_before > $threshold && $error_now <= $threshold} {
                set t0 [lindex $row0 0]
                set t1 [lindex $row 0]
                set crossing [expr {$t0 + ($t1 - $t0)*($error_before - $threshold)/($error_before - $error_now)}]
                break
            }
        }
        if {$crossing eq ""} {
            error "op - on never settles to [format %.3g [expr {exp(-$exponent)}]] of its step in the half from $start s"
        }
        lappend times $crossing
    }
    return [expr {([lindex $times 1] - [lindex $times 0])/2.0}]
}

# Rows are those of model_nodes.txt: time op on elp eln mass rst vdiff.
# One dict a complete half within from..to: its sign (+1 in half H, when the mass
# is up) and op - on, the input difference and the input common mode at the reset
# release, between the release and the excitation edge, and at the end of the half.
proc model_bench::halves {rows from to mass_middle {with_tau 0}} {
    variable before_release
    variable before_close
    check_time $rows

    set reset_top 0.0
    foreach row $rows {
        if {[lindex $row 0] >= $from && [lindex $row 0] <= $to} {
            set reset_top [expr {max($reset_top, [lindex $row 6])}]
        }
    }
    if {$reset_top <= 0} {
        error "the reset never rises between $from and $to s"
    }
    set reset_middle [expr {$reset_top/2}]
    set releases [crossings $rows 6 $reset_middle fall $from $to]
    set closes [crossings $rows 6 $reset_middle rise $from $to]
    set edges [crossings $rows 5 $mass_middle either $from $to]

    set result {}
    foreach release $releases {
        set edge {}
        foreach time $edges {
            if {$time > $release} {
                set edge $time
                break
            }
        }
        set close {}
        foreach time $closes {
            if {$edge ne "" && $time > $edge} {
                set close $time
                break
            }
        }
        if {$edge eq "" || $close eq ""} {
            continue
        }
        set end [expr {$close - $before_close}]
        set between [expr {($release + $edge)/2}]
        set times [list [expr {$release - $before_release}] $between $end]
        set differences {}
        set inputs {}
        set common {}
        foreach time $times {
            lappend differences [expr {[value_at $rows 1 $time] - [value_at $rows 2 $time]}]
            lappend inputs [expr {[value_at $rows 3 $time] - [value_at $rows 4 $time]}]
            lappend common [expr {([value_at $rows 3 $time] + [value_at $rows 4 $time])/2}]
        }
        set mass [value_at $rows 5 $end]
        set sign [expr {$mass > $mass_middle ? 1 : -1}]
        lassign $differences at_release at_edge at_end
        lappend result [dict create sign $sign release $release edge $edge end $end \
            at_release $at_release at_edge $at_edge at_end $at_end mass_end $mass \
            input_end [lindex $inputs 2] common_edge [lindex $common 1] common_end [lindex $common 2]]
        if {$with_tau} {
            lset result end [dict replace [lindex $result end] tau [settling_tau $rows $between $end $at_edge $at_end]]
        }
    }
    foreach sign {1 -1} name {H L} {
        if {[llength [select $result $sign]] < 2} {
            error "fewer than two complete halves $name between $from and $to s"
        }
    }
    return $result
}

proc model_bench::select {halves sign} {
    set chosen {}
    foreach half $halves {
        if {[dict get $half sign] == $sign} {
            lappend chosen $half
        }
    }
    return $chosen
}

# mean of a half's figure (or of the difference of two) over the halves of one sign
proc model_bench::half_mean {halves sign key {minus {}}} {
    set values {}
    foreach half [select $halves $sign] {
        set value [dict get $half $key]
        if {$minus ne ""} {
            set value [expr {$value - [dict get $half $minus]}]
        }
        lappend values $value
    }
    return [mean $values]
}

# The model's figures from the halves at zero input and at +100 fF, with Cf in pF.
# At zero input op - on is 2 Vos at the reset release and 2 Vos + 2 Q/Cf before the
# excitation edge, and at the end of the half it carries +-2 r with the excitation.
# H and L are averaged apart, so an odd count of halves does not bias them. The OTA
# gain is the change of op - on over the change of the input difference between the
# halves at +100 fF, and Vp is the mass's swing between them. The input CM loop moves the inputs' common mode by
# Cf d(op)/(2 K (1 + T)) for a step d(op) of op, which gives K (1 + T).
proc model_bench::half_figures {zero full cf_pf} {
    set released [expr {([half_mean $zero 1 at_release] + [half_mean $zero -1 at_release])/2}]
    set edged [expr {([half_mean $zero 1 at_edge] + [half_mean $zero -1 at_edge])/2}]
    set ended [expr {([half_mean $zero 1 at_end] + [half_mean $zero -1 at_end])/2}]
    set offset [expr {$released/2}]
    set injection [expr {$cf_pf*1e-12*($edged - $released)/2}]
    set residue [expr {([half_mean $zero 1 at_end] - [half_mean $zero -1 at_end])/4}]

    set output_swing [expr {[half_mean $full 1 at_end] - [half_mean $full -1 at_end]}]
    set input_swing [expr {[half_mean $full 1 input_end] - [half_mean $full -1 input_end]}]
    if {$input_swing == 0 || $output_swing/$input_swing <= 0} {
        error "the OTA gain is not positive: op - on moves $output_swing V for $input_swing V at its inputs"
    }
    set gain [expr {$output_swing/$input_swing}]

    set steps {}
    set moves {}
    foreach halves [list $full $zero] {
        lappend steps [expr {[half_mean $halves 1 at_end at_edge] - [half_mean $halves -1 at_end at_edge]}]
        lappend moves [expr {[half_mean $halves 1 common_end common_edge] - [half_mean $halves -1 common_end common_edge]}]
    }
    set step [expr {[lindex $steps 0] - [lindex $steps 1]}]
    set move [expr {[lindex $moves 0] - [lindex $moves 1]}]
    if {$step <= 0 || $move <= 0} {
        error "the input common mode does not follow op: op - on steps $step V and the inputs move $move V"
    }
    set kt_pf [expr {$cf_pf*$step/(4*$move)}]

    set taus {}
    set windows {}
    set releases {}
    foreach half $full {
        lappend taus [dict get $half tau]
        lappend windows [expr {[dict get $half end] - [dict get $half edge]}]
        lappend releases [dict get $half release]
    }
    set releases [lsort -real $releases]
    set half_period [expr {([lindex $releases end] - [lindex $releases 0])/([llength $releases] - 1)}]

    set vp [expr {[half_mean $full 1 mass_end] - [half_mean $full -1 mass_end]}]

    return [dict create vp $vp offset_mv [expr {1e3*$offset}] injection_fc [expr {1e15*$injection}] \
        residue_mv [expr {1e3*$residue}] common_step_mv [expr {1e3*($ended - $edged)}] \
        a0_db [expr {20*log10($gain)}] kt_pf $kt_pf \
        tau_ns [expr {1e9*[mean $taus]}] t_window_ns [expr {1e9*[mean $windows]}] \
        t_half_ns [expr {1e9*$half_period}]]
}

# Sensitivity: the full window's mean less the zero window's, in V
proc model_bench::sensitivity {rows column} {
    variable zero_window
    variable full_window
    check_time $rows
    return [expr {[window_mean $rows {*}$full_window $column] - [window_mean $rows {*}$zero_window $column]}]
}

proc model_bench::error_pct {model transistor} {
    if {$transistor == 0} {
        error "the transistor sensitivity is zero"
    }
    return [expr {100.0*($model - $transistor)/$transistor}]
}

# Netlists

# the lines of one subcircuit, continuations joined
proc model_bench::subckt_lines {text name} {
    set joined [figures::cards [split $text \n] "the netlist of $name"]
    set inside 0
    set lines {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
            continue
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return $lines
        }
        if {$inside} {
            lappend lines $line
        }
    }
    error "no complete subcircuit $name"
}

# Capacitors of a subcircuit: {node node farads} for C elements and
# {node node {mim w l}} for the kit's MIM, multiplied out by m or mult
proc model_bench::capacitors {lines} {
    variable mim
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] < 4 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        lassign $words name a b model
        switch -- [string index $name 0] {
            c {
                lappend found [list $a $b [spice_number $model]]
            }
            x {
                if {$model ne $mim} {
                    continue
                }
                set size [dict create w {} l {} m 1 mult 1]
                foreach word [lrange $words 4 end] {
                    if {[regexp {^(w|l|m|mult)=(\S+)$} $word -> key value]} {
                        dict set size $key [spice_number $value]
                    }
                }
                if {[dict get $size w] eq "" || [dict get $size l] eq ""} {
                    error "MIM $name has no w or l"
                }
                set copies [expr {max(int([dict get $size m]), int([dict get $size mult]))}]
                for {set copy 0} {$copy < $copies} {incr copy} {
                    lappend found [list $a $b [list mim [dict get $size w] [dict get $size l]]]
                }
            }
        }
    }
    return $found
}

# capacitance in F of every capacitor on node, or only those between node and other
proc model_bench::capacitance {capacitors units node {other {}}} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a eq $b} {
            continue
        }
        if {$node ni [list $a $b]} {
            continue
        }
        if {$other ne "" && $other ni [list $a $b]} {
            continue
        }
        if {[llength $value] > 1} {
            set key [lrange $value 1 2]
            if {![dict exists $units $key]} {
                error "no value for a MIM of [join $key { by }] um"
            }
            set value [dict get $units $key]
        }
        set total [expr {$total + $value}]
    }
    return $total
}

proc model_bench::mim_sizes {capacitors} {
    set sizes {}
    foreach capacitor $capacitors {
        set value [lindex $capacitor 2]
        if {[llength $value] > 1 && [lrange $value 1 2] ni $sizes} {
            lappend sizes [lrange $value 1 2]
        }
    }
    return $sizes
}

# Simulation

proc model_bench::ngspice {folder deck name} {
    set log [file join $folder $name.log]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    figures::ngspice $folder $path $log
    return $log
}

# The kit's MIM units and the filter resistor at the corner: C from the AC current at 1 MHz,
# and the resistor's DC resistance and its capacitance to the substrate, half at each end
proc model_bench::passives {folder header sizes resistor} {
    variable mim
    variable poly
    lassign $resistor width length
    set lines [list "Model bench: the kit's passives at the corner" ".include $header"]
    set index 0
    foreach size $sizes {
        incr index
        lappend lines "vc$index c$index 0 dc 0 ac 1" "xc$index c$index 0 $mim w=[lindex $size 0] l=[lindex $size 1]"
    }
    lappend lines "vr r 0 dc 0.1" "xr r 0 0 $poly w=$width l=$length"
    lappend lines "vb b 0 dc 0 ac 1" "xb b b 0 $poly w=$width l=$length"
    lappend lines .control "set num_threads=1" op "let r_ohm = 0.1/abs(i(vr))" {echo "r_ohm = $&r_ohm"}
    lappend lines "ac lin 1 1meg 1meg"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let c_$i = abs(imag(i(vc$i)))/(2*pi*1e6)" "echo \"c_$i = \$&c_$i\""
    }
    lappend lines "let c_body = abs(imag(i(vb)))/(2*pi*1e6)" {echo "c_body = $&c_body"}
    lappend lines .endc .end
    set log [ngspice $folder "[join $lines \n]\n" model_passives]

    set names {r_ohm c_body}
    for {set i 1} {$i <= $index} {incr i} {
        lappend names c_$i
    }
    set values [figures::values $log $names]
    set units {}
    foreach size $sizes value [lrange $values 2 end] {
        dict set units $size $value
    }
    return [list $units [lindex $values 0] [lindex $values 1]]
}

# A deck of bench/ as a run deck: the corner's header and netlist after the title,
# the deck's own includes by absolute path
proc model_bench::run_deck {path header netlist} {
    set lines [split [figures::text $path] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $path] $included]]"
        }
        lappend deck $line
    }
    return "[join $deck \n]\n"
}

proc model_bench::write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# Mekchop model parameters at corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {?}}]"
    dict for {name value} $parameters {
        puts $channel [format "%s %.10g" $name $value]
    }
    close $channel
}

# The parameter file that the records use at a corner, model/NAME.params
proc model_bench::shipped_parameters {corner} {
    variable root
    set names {tt typical ss_cold ss_cold ff_hot ff_hot}
    if {![dict exists $names $corner]} {
        error "no shipped parameter file for corner $corner (model/ has typical, ss_cold and ff_hot)"
    }
    set path [file join $root model [dict get $names $corner].params]
    if {![file readable $path]} {
        error "no shipped parameter file $path"
    }
    return $path
}

proc model_bench::run_model {folder parameters_path input_path out_path} {
    variable root
    set binary [file join $folder mekchop.vvp]
    set sources [list [file join $root model mekchop.sv] [file join $root model run.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "no model source $source"
        }
    }
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set log [file join $folder model.log]
    # A $fatal must fail the run even where vvp would exit 0 after it.
    set status [catch {exec vvp $binary +params=$parameters_path +input=$input_path +out=$out_path > $log 2>@1} message]
    set text [figures::text $log]
    if {$status || [regexp -nocase {fatal|error} $text]} {
        set first [lsearch -inline -regexp [split $text \n] {(?i)fatal|error}]
        error "the model failed: [string trim $first] (see $log)"
    }
}

proc model_bench::main {} {
    variable root
    variable poly
    variable zero_window
    variable full_window
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREFH SIGNOFF_VREFL SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set header $::env(SIGNOFF_HEADER)
    set shipped [shipped_parameters $::env(SIGNOFF_CORNER)]
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)

    # capacitors around the charge amplifier, demodulator and filter
    set cells [figures::text $netlist]
    set core [capacitors [subckt_lines $cells chargeamp]]
    set demod [capacitors [subckt_lines $cells demod]]
    set lpf_lines [subckt_lines $cells lpf]
    set lpf [capacitors $lpf_lines]
    set channel_text [figures::text [file join $root netlist mekchop.spice]]
    set wiring [capacitors [subckt_lines $channel_text mekchop]]
    set sensor_text [figures::text [file join $root bench sensor.spice]]
    set rig_text [figures::text [file join $root bench rig.spice]]
    set fixture_text [figures::text [file join $root bench fixture.spice]]
    set adc_text [figures::text [file join $root bench hub_adc.spice]]

    set resistor {}
    foreach line $lpf_lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 4] eq $poly && "outp" in [lrange $words 1 2]} {
            regexp {w=(\S+)} $line -> width
            regexp {l=(\S+)} $line -> length
            set resistor [list $width $length]
        }
    }
    if {$resistor eq ""} {
        error "no $poly on outp in the filter"
    }

    lassign [passives $folder $header [mim_sizes [concat $core $demod $lpf]] $resistor] units r_ohm c_body

    # Cf with the layout's capacitance across it
    set cf [capacitance $core $units eln op]

    # The sensor side of each input is its rest capacitance and pads, taken from the elp side
    # for both. The imbalance capacitors (cd*) hold no charge at rest, because their far
    # plates follow the electrode.
    if {![regexp {\.param[^\n]*\mrest=(\S+)} $rig_text -> rest]} {
        error "no rest capacitance in bench/rig.spice"
    }
    set sensor_side 0.0
    foreach line [subckt_lines $sensor_text sensor] {
        if {[regexp -nocase {^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b value] && ![string match -nocase cd* $name]} {
            if {"elp" in [list $a $b] || "pp" in [list $a $b]} {
                set sensor_side [expr {$sensor_side + [spice_number [string map [list "{rest}" $rest] $value]]}]
            }
        }
    }
    set rest [spice_number $rest]

    # K at each input; the OTA and switch gates and junctions are left out (about 1 % of K)
    set k_p [expr {$sensor_side + [capacitance $core $units elp] + [capacitance $wiring $units elp]}]
    set k_n [expr {$sensor_side + [capacitance $core $units eln] + [capacitance $wiring $units eln]}]
    set k [expr {($k_p + $k_n)/2}]
    set cancel [expr {([capacitance $core $units elp cdrv] + [capacitance $core $units eln cdrv])/2}]
    set e [expr {$rest - $cancel}]

    # demodulator and filter, each node with its wiring and half the resistor's body capacitance
    set cs [capacitance $demod $units sample_a]
    set ch [expr {[capacitance $demod $units v1] + [capacitance $wiring $units v1] + $c_body/2}]
    set c_lpf [expr {[capacitance $lpf $units outp] + $c_body/2}]
    set adc_caps [capacitors [subckt_lines $adc_text hub_adc]]
    set c_adc [capacitance $adc_caps {} sample_p]
    if {![regexp -nocase {vtrack\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+)\s+(\S+)\s*\)} $fixture_text -> adc_start adc_track adc_period]} {
        error "no hub ADC timing in bench/fixture.spice"
    }

    # the channel: parameters from its halves, sensitivity from its output
    set deck [run_deck [file join $root bench model_channel.sp] $header $netlist]
    ngspice $folder $deck model_channel
    set rows [figures::columns [file join $folder model_nodes.txt] 8]
    set mass_middle [expr {($::env(SIGNOFF_VREFH) + $::env(SIGNOFF_VREFL))/2}]
    set zero [halves $rows {*}$zero_window $mass_middle]
    set full [halves $rows {*}$full_window $mass_middle 1]
    set cf_pf [expr {1e12*$cf}]
    set figures [half_figures $zero $full $cf_pf]
    set sens_transistor [sensitivity $rows 7]

    set k_pf [expr {1e12*$k}]
    set kt_pf [dict get $figures kt_pf]
    if {$kt_pf <= $k_pf} {
        error "the input CM loop reads no gain: K (1 + T) = $kt_pf pF against K = $k_pf pF"
    }
    set parameters [dict create \
        vp [dict get $figures vp] \
        cf_pf $cf_pf \
        a0_db [dict get $figures a0_db] \
        a0_fs_db [dict get $figures a0_db] \
        beta [expr {$cf/$k}] \
        tau_ns [dict get $figures tau_ns] \
        t_icm_db [expr {20*log10($kt_pf/$k_pf - 1)}] \
        k_pf $k_pf \
        e_pf [expr {1e12*$e}] \
        offset_mv [dict get $figures offset_mv] \
        injection_fc [dict get $figures injection_fc] \
        residue_mv [dict get $figures residue_mv] \
        t_half_ns [dict get $figures t_half_ns] \
        t_window_ns [dict get $figures t_window_ns] \
        cs_pf [expr {1e12*$cs}] \
        ch_pf [expr {1e12*$ch}] \
        r_lpf_kohm [expr {1e-3*$r_ohm}] \
        c_lpf_pf [expr {1e12*$c_lpf}] \
        c_adc_pf [expr {1e12*$c_adc}] \
        adc_period_us [expr {1e6*[spice_number $adc_period]}] \
        adc_track_us [expr {1e6*[spice_number $adc_track]}] \
        adc_start_us [expr {1e6*[spice_number $adc_start]}]]

    # The model also asks for the gain at 0.41 V a side (a0_fs_db), which this run does not
    # reach; it gets the gain read here, at the stimulus' own swing, so its gain is flat.

    # the model with the channel deck's stimulus
    set parameters_path [file join $folder model_parameters.txt]
    write_parameters $parameters_path $parameters
    set input_path [file join $folder model_input.txt]
    set channel [open $input_path w]
    puts $channel "0 0\n70e-6 0\n70.2e-6 0.1\n130e-6 0.1"
    close $channel
    set out_path [file join $folder model_out.txt]
    run_model $folder $parameters_path $input_path $out_path
    set sens_model [sensitivity [figures::columns $out_path 2] 1]

    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    # op - on gains this between the edge and the end of the half at zero input, equally in
    # both halves, so it cancels in the demodulator; the model has no parameter for it.
    puts [format "common_step_mv = %.6g" [dict get $figures common_step_mv]]
    puts [format "sens_transistor_mv = %.6g" [expr {1e3*$sens_transistor}]]
    puts [format "sens_model_mv = %.6g" [expr {1e3*$sens_model}]]
    puts [format "model_error_pct = %.4f" [error_pct $sens_model $sens_transistor]]

    # The shipped parameter file of this corner, which the spectrum and sweep records use,
    # against the same transistor run; the row judges it too.
    set shipped_out [file join $folder shipped_out.txt]
    run_model $folder $shipped $input_path $shipped_out
    set sens_shipped [sensitivity [figures::columns $shipped_out 2] 1]
    puts [format "shipped_sens_model_mv = %.6g" [expr {1e3*$sens_shipped}]]
    puts [format "model_error_pct = %.4f" [error_pct $sens_shipped $sens_transistor]]
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    figures::main {
        if {[llength $argv]} {
            error "usage: tclsh scripts/model_bench.tcl (run by signoff with SIGNOFF_DIR and the corner set)"
        }
        model_bench::main
    }
}
