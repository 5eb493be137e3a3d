# Magic's extracted netlist with the fingers of each MOSFET merged: tclsh merge_fingers.tcl IN OUT
#
# Magic writes every finger as a device of its own, which makes the channel benches about 1.8
# times slower than the schematic. Fingers with the same model, gate, bulk, width and length
# between the same two nets become one instance with m = N, so each finger keeps its own w and l
# for the model's bins, and mult = N, which the kit's models use to scale mismatch as for N
# fingers. Each net keeps the sum of the junction areas and perimeters the fingers put on it.
# Every other line is passed through unchanged.
source [file join [file dirname [info script]] figures.tcl]

# adds value to the sum kept for net in the dictionary held by the variable named
proc accumulate {sumsName net value} {
    upvar 1 $sumsName sums
    dict set sums $net [expr {([dict exists $sums $net] ? [dict get $sums $net] : 0) + $value}]
}

proc is_mosfet {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# name, nodes, model and parameters of an X card
proc device_fields {card} {
    set words [regexp -all -inline {\S+} $card]
    set positional {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "word after the parameters in: $card"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "no nodes or model in: $card"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
}

# A SPICE number, with its scale suffix (Magic writes 4.026k for a large perimeter)
proc number {params key card} {
    if {![dict exists $params $key]} {
        error "no $key in: $card"
    }
    set value [string tolower [dict get $params $key]]
    set scale 1.0
    foreach {suffix factor} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[string match *$suffix $value]} {
            set value [string range $value 0 end-[string length $suffix]]
            set scale $factor
            break
        }
    }
    if {![string is double -strict $value]} {
        error "$key is not a number in: $card"
    }
    return [expr {$value * $scale}]
}

figures::main {
    lassign $argv input output
    if {[llength $argv] != 2} {
        error "usage: tclsh merge_fingers.tcl IN OUT"
    }

    set cards [figures::cards [split [figures::text $input] \n] $input]
    set header ""
    set ends 0
    set groups [dict create]
    set order {}
    set before {}
    set rest {}
    foreach card $cards {
        set word [string tolower [lindex [regexp -all -inline {\S+} $card] 0]]
        if {$word eq ".subckt"} {
            if {$header ne ""} {
                error "$input: more than one .subckt"
            }
            set header $card
            continue
        }
        if {$word eq ".ends"} {
            set ends 1
            continue
        }
        if {![string match x* $word]} {
            if {$header eq ""} {
                lappend before $card
            } else {
                lappend rest $card
            }
            continue
        }
        if {$header eq "" || $ends} {
            error "$input: device outside the subcircuit: $card"
        }
        lassign [device_fields $card] name nodes model params
        if {![is_mosfet $model]} {
            lappend rest $card
            continue
        }
        if {[llength $nodes] != 4} {
            error "a MOSFET needs four nodes: $card"
        }
        if {[dict exists $params m] || [dict exists $params mult]} {
            error "already multiplied: $card"
        }
        lassign $nodes drain gate source bulk
        foreach key {ad as pd ps w l} {
            set $key [number $params $key $card]
        }
        # w and l stay as written, for the model's bins
        set w [dict get $params w]
        set l [dict get $params l]
        set other [dict remove $params ad as pd ps w l]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair $w $l [lsort -stride 2 -index 0 $other]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create count 0 area [dict create] perimeter [dict create]]
        }
        dict with groups $key {
            incr count
            accumulate area $drain $ad
            accumulate area $source $as
            accumulate perimeter $drain $pd
            accumulate perimeter $source $ps
        }
    }
    if {$header eq "" || !$ends} {
        error "$input: no complete .subckt"
    }
    if {![llength $order]} {
        error "$input: no MOSFET"
    }

    set lines [list "* merged from $input by scripts/merge_fingers.tcl: one instance per group of fingers"]
    foreach card $before {
        if {[string trim $card] ne ""} {
            lappend lines $card
        }
    }
    lappend lines $header
    set index 0
    foreach key $order {
        lassign $key model gate bulk pair w l other
        set group [dict get $groups $key]
        set count [dict get $group count]
        lassign $pair first second
        set area [dict get $group area]
        set perimeter [dict get $group perimeter]
        # a shorted dummy has one net on both sides and carries both sums there
        if {$first eq $second} {
            set ad [expr {[dict get $area $first] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perimeter $first] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $area $first]
            set as [dict get $area $second]
            set pd [dict get $perimeter $first]
            set ps [dict get $perimeter $second]
        }
        set fields [list "Xmerged$index" $first $gate $second $bulk $model]
        foreach {name value} [list ad [expr {double($ad) / $count}] pd [expr {double($pd) / $count}] as [expr {double($as) / $count}] ps [expr {double($ps) / $count}]] {
            lappend fields "$name=[format %.6g $value]"
        }
        lappend fields "w=$w" "l=$l"
        foreach {name value} $other {
            lappend fields "$name=$value"
        }
        lappend fields "m=$count" "mult=$count"
        lappend lines [join $fields " "]
        incr index
    }
    foreach card $rest {
        if {[string trim $card] ne ""} {
            lappend lines $card
        }
    }
    lappend lines ".ends"

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}
