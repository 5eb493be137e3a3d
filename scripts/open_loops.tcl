# Loop and noise benches on the chargeamp cell that signoff gives, with its three loops opened.
#
#   tclsh scripts/open_loops.tcl run DECK     under signoff: writes and runs DECK on the opened cell
#   tclsh scripts/open_loops.tcl open IN OUT  writes the opened cell of netlist IN to OUT
#
# The cell is flattened (inner nets named as Magic names them, xota_tail), and the gates that
# break each loop are found by their nets and moved to new ports. Anything other than exactly the
# expected devices stops the run, so a changed layout is never measured with a loop still closed.
# The deck's amplifier parts (from "begin amplifier parts" to "end amplifier parts" in its
# includes) are replaced by one instance of the opened cell, and its printed figures are passed on.
source [file join [file dirname [info script]] figures.tcl]

namespace eval open_loops {
    variable cell chargeamp
    variable opened chargeamp_open
    variable ground vss

    # new port, gate net, a net on the channel, devices expected, port for a copy left on the gate
    variable cuts {
        {inn_gate eln xota_tail 1 {}}
        {cmc_gate cmc vss 2 sink}
        {elp_sense elp icm 1 {}}
        {eln_sense eln icm 1 {}}
    }

    # inner nets the bench drives or reads
    variable probes {icm cmc}

    # subcircuits within subcircuits
    variable depth 16
}

# Cards

# Cards of a netlist in lower case: continuations joined, comments dropped
proc open_loops::read_cards {path} {
    set lines {}
    foreach line [split [figures::text $path] \n] {
        regsub {\s\$.*$} $line {} line
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        lappend lines $line
    }
    return [figures::cards $lines $path]
}

# name, nodes and the words after the nodes (model or value, then parameters)
proc open_loops::fields {card} {
    set words [regexp -all -inline {\S+} $card]
    set name [lindex $words 0]
    switch -- [string index $name 0] {
        x {
            set positional 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                incr positional
            }
            if {$positional < 2} {
                error "no nodes or subcircuit in: $card"
            }
            set nodes [lrange $words 1 [expr {$positional - 1}]]
            set rest [lrange $words $positional end]
        }
        c - r - l - d {
            set nodes [lrange $words 1 2]
            set rest [lrange $words 3 end]
        }
        m {
            set nodes [lrange $words 1 4]
            set rest [lrange $words 5 end]
        }
        default {
            error "unexpected card in a cell: $card"
        }
    }
    if {![llength $rest]} {
        error "card too short: $card"
    }
    foreach node $nodes {
        if {[string first = $node] >= 0} {
            error "card too short: $card"
        }
    }
    return [list $name $nodes $rest]
}

# {name {ports cards}} of every subcircuit in the netlist
proc open_loops::library {path} {
    set library [dict create]
    set current ""
    foreach card [read_cards $path] {
        set words [regexp -all -inline {\S+} $card]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "$path: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$path: .subckt without a name"
                }
                if {[dict exists $library $current]} {
                    error "$path: $current is defined twice"
                }
                # parameters stop the flattening only in a subcircuit that it reaches
                set ports {}
                set parameters 0
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        set parameters 1
                    } elseif {!$parameters} {
                        lappend ports $word
                    }
                }
                dict set library $current [list $ports {} $parameters]
            }
            .ends {
                if {$current eq ""} {
                    error "$path: .ends outside a subcircuit"
                }
                set current ""
            }
            default {
                if {$current ne ""} {
                    lassign [dict get $library $current] ports cards parameters
                    lappend cards $card
                    dict set library $current [list $ports $cards $parameters]
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: $current has no .ends"
    }
    return $library
}

# Flattening

# Devices of subcircuit name as {name nodes rest}, with its ports on nets and inner nets prefixed
proc open_loops::flatten {library name nets prefix level} {
    variable depth
    if {$level > $depth} {
        error "subcircuits nested deeper than $depth at $prefix"
    }
    lassign [dict get $library $name] ports cards parameters
    if {$parameters} {
        error "$name takes parameters, which are not handled"
    }
    if {[llength $ports] != [llength $nets]} {
        error "$name has [llength $ports] ports, called with [llength $nets] nodes at $prefix"
    }
    set map [dict create 0 0]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach card $cards {
        if {[string index $card 0] eq "."} {
            error "$name holds a control card, which is not handled: $card"
        }
        lassign [fields $card] device nodes rest
        set mapped {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$prefix eq ""} {
                lappend mapped $node
            } else {
                lappend mapped ${prefix}_$node
            }
        }
        if {$prefix ne ""} {
            set device [expr {[string index $device 0] eq "x" ? "${prefix}_$device" : "[string index $device 0]${prefix}_$device"}]
        }
        set model [lindex $rest 0]
        if {[string index $device 0] ne "x"} {
            lappend devices [list $device $mapped $rest]
        } elseif {[dict exists $library $model]} {
            if {[llength $rest] > 1} {
                error "parameters on a call of $model are not handled: $card"
            }
            lappend devices {*}[flatten $library $model $mapped $device [expr {$level + 1}]]
        } elseif {![string match sky130_fd_pr__* $model]} {
            error "neither a subcircuit of the netlist nor a device of the kit: $card"
        } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model] && [llength $nodes] != 4} {
            error "a MOSFET needs four nodes: $card"
        } else {
            lappend devices [list $device $mapped $rest]
        }
    }
    return $devices
}

proc open_loops::is_mosfet {device} {
    lassign $device name nodes rest
    switch -- [string index $name 0] {
        m {
            return 1
        }
        x {
            return [expr {[llength $nodes] == 4 && [regexp {^sky130_fd_pr__[np]fet_} [lindex $rest 0]]}]
        }
    }
    return 0
}

proc open_loops::card {name nodes rest} {
    join [concat [list $name] $nodes $rest] " "
}

# Opening

# Text of the opened cell, and its ports
proc open_loops::open_cell {path} {
    variable cell
    variable opened
    variable ground
    variable cuts
    variable probes

    set library [library $path]
    if {![dict exists $library $cell]} {
        error "$path: no subcircuit $cell"
    }
    set ports [lindex [dict get $library $cell] 0]
    if {$ground ni $ports} {
        error "$path: $cell has no port $ground"
    }
    if {[catch {flatten $library $cell $ports "" 0} devices]} {
        error "$path: $devices"
    }

    set nets [dict create]
    foreach device $devices {
        foreach node [lindex $device 1] {
            dict set nets $node 1
        }
    }
    set added {}
    foreach cut $cuts {
        lassign $cut port gate channel count load
        lappend added $port
        if {$load ne "" && $load ni $added} {
            lappend added $load
        }
    }
    foreach probe $probes {
        if {![dict exists $nets $probe]} {
            error "$path: $cell has no net $probe"
        }
        if {$probe in $ports} {
            error "$path: $probe is already a port of $cell"
        }
    }
    foreach port $added {
        if {[dict exists $nets $port]} {
            error "$path: $cell already has a net $port"
        }
    }

    # the devices each cut moves
    set moved [dict create]
    set notes {}
    foreach cut $cuts {
        lassign $cut port gate channel count load
        set found {}
        set index 0
        foreach device $devices {
            lassign [lindex $device 1] drain device_gate source
            if {[is_mosfet $device] && $device_gate eq $gate && $channel in [list $drain $source]} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] != $count} {
            set message "$path: expected $count MOSFET(s) with the gate on $gate and the channel on $channel for $port, found [llength $found]"
            if {[llength $found]} {
                set names {}
                foreach index $found {
                    lappend names [lindex $devices $index 0]
                }
                append message " ([join $names {, }])"
            }
            if {[llength $found] > $count} {
                append message "; an extraction needs its fingers merged (make extracted)"
            }
            error $message
        }
        foreach index $found {
            if {[dict exists $moved $index]} {
                error "$path: [lindex $devices $index 0] is taken by two cuts"
            }
            dict set moved $index $cut
            lappend notes "* [lindex $devices $index 0]: gate $gate to $port"
        }
    }

    set lines [list "* $cell from $path with its loops opened by scripts/open_loops.tcl" {*}$notes]
    lappend lines ".subckt $opened [join [concat $ports $added $probes]]"
    set index 0
    foreach device $devices {
        lassign $device name nodes rest
        if {[dict exists $moved $index]} {
            lassign [dict get $moved $index] port gate channel count load
            lappend lines [card $name [lreplace $nodes 1 1 $port] $rest]
            # The copy keeps the moved gates' load on the old net. Its other channel end goes to the
            # load port, which the bench holds near the node's operating level.
            if {$load ne ""} {
                lassign $nodes drain old_gate source
                if {($drain eq $channel) == ($source eq $channel)} {
                    error "$path: $name has $channel on both or neither side"
                }
                set end [expr {$drain eq $channel ? 2 : 0}]
                lappend lines [card ${name}_load [lreplace $nodes $end $end $load] $rest]
            }
        } else {
            lappend lines [card $name $nodes $rest]
        }
        incr index
    }
    lappend lines ".ends $opened"
    return [list "[join $lines \n]\n" [concat $ports $added $probes]]
}

# Decks

# Lines of a deck file with its relative includes written in, and the amplifier parts replaced
proc open_loops::expand {path instance level} {
    variable depth
    if {$level > $depth} {
        error "includes nested deeper than $depth at $path"
    }
    set lines {}
    set skipping 0
    set blocks 0
    foreach line [split [figures::text $path] \n] {
        if {[regexp -nocase {^\*\s*begin amplifier parts} $line]} {
            if {$skipping} {
                error "$path: amplifier parts begin twice"
            }
            set skipping 1
            incr blocks
            continue
        }
        if {[regexp -nocase {^\*\s*end amplifier parts} $line]} {
            if {!$skipping} {
                error "$path: amplifier parts end before they begin"
            }
            set skipping 0
            lappend lines $instance
            continue
        }
        if {$skipping} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            lassign [expand [file join [file dirname $path] $included] $instance [expr {$level + 1}]] inner count
            lappend lines "* from $included" {*}$inner
            incr blocks $count
            continue
        }
        lappend lines $line
    }
    if {$skipping} {
        error "$path: amplifier parts do not end"
    }
    return [list $lines $blocks]
}

proc open_loops::run {deck} {
    variable opened
    variable ground
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    lassign [open_cell $::env(SIGNOFF_NETLIST)] text ports
    set cell_path [file join $folder $opened.spice]
    set channel [open $cell_path w]
    puts -nonewline $channel $text
    close $channel

    set nodes {}
    foreach port $ports {
        lappend nodes [expr {$port eq $ground ? 0 : $port}]
    }
    set instance "xamplifier [join $nodes] $opened"
    lassign [expand $deck $instance 0] lines blocks
    if {$blocks != 1} {
        error "$deck: expected one block of amplifier parts, found $blocks"
    }
    set body [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" ".include $cell_path"]
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [join [concat $body [lrange $lines 1 end]] \n]
    close $channel

    set log [file join $folder run.log]
    figures::ngspice $folder $path $log
    set figures {}
    foreach line [split [figures::text $log] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            lappend figures "$name = $value"
        }
    }
    if {![llength $figures]} {
        error "$log holds no figures"
    }
    puts [join $figures \n]
}

if {[info exists argv0] && [file tail $argv0] eq "open_loops.tcl"} {
    figures::main {
        switch -- [lindex $argv 0] {
            run {
                if {[llength $argv] != 2} {
                    error "usage: tclsh scripts/open_loops.tcl run DECK"
                }
                open_loops::run [lindex $argv 1]
            }
            open {
                if {[llength $argv] != 3} {
                    error "usage: tclsh scripts/open_loops.tcl open IN OUT"
                }
                set text [lindex [open_loops::open_cell [lindex $argv 1]] 0]
                set channel [open [lindex $argv 2] w]
                puts -nonewline $channel $text
                close $channel
            }
            default {
                error "usage: tclsh scripts/open_loops.tcl run DECK | open IN OUT"
            }
        }
    }
}
