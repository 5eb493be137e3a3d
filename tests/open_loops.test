# Tests of the loop opening on the chargeamp cell: tclsh tests/open_loops.test
package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts open_loops.tcl]

# exit status, opened text and messages of one run
proc open_cell {name} {
    set output [makeFile {} opened.spice]
    set status 0
    if {[catch {exec tclsh [file join $::root scripts open_loops.tcl] open [file join $::cases $name] $output 2>@1} message]} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    removeFile opened.spice
    return [list $status $text $message]
}

# nodes of the card of this name
proc nodes {text name} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [lrange $words 1 4]
        }
    }
    error "no card $name in:\n$text"
}

proc ports {text} {
    regexp -line {^\.subckt chargeamp_open (.*)$} $text -> ports
    return $ports
}

test open-schematic {the schematic's subcircuits flatten with Magic's net names, and each cut moves its gates} -body {
    lassign [open_cell open_loops_cell.spice] status text
    list $status [nodes $text xota_xm2] [nodes $text xota_xm1] [nodes $text xota_xm9] [nodes $text xota_xm10] \
        [nodes $text xicm_xm1] [nodes $text xicm_xm3]
} -result {0 {xota_foldp inn_gate xota_tail vss} {xota_foldn elp xota_tail vss} {on cmc_gate vss vss} {op cmc_gate vss vss} {icm elp_sense xicm_taila vss} {icm eln_sense xicm_tailb vss}}

test open-schematic-load {each sink leaves a copy on cmc with its drain on sink} -body {
    lassign [open_cell open_loops_cell.spice] status text
    list [nodes $text xota_xm9_load] [nodes $text xota_xm10_load] [regexp -line {^xota_xm10_load .* w=20 l=1 nf=2$} $text]
} -result {{sink cmc vss vss} {sink cmc vss vss} 1}

test open-ports {the new gate ports and the probed inner nets follow the cell's own ports} -body {
    ports [lindex [open_cell open_loops_cell.spice] 1]
} -result {vdd vss elp eln op on vbn inn_gate cmc_gate sink elp_sense eln_sense icm cmc}

test open-extracted {a flat extraction: the channel ends may come in either order, and everything else passes} -body {
    lassign [open_cell open_loops_flat.spice] status text
    list $status [nodes $text xmerged1] [nodes $text xmerged0] [nodes $text xmerged3_load] [nodes $text xmerged4_load] \
        [nodes $text xmerged6] [regexp -line {^cw0 cmc vss 2e-15$} $text] [regexp -line {^cw1 eln xota_tail 1e-15$} $text]
} -result {0 {xota_tail inn_gate xota_foldp vss} {xota_foldn elp xota_tail vss} {vss cmc sink vss} {sink cmc vss vss} {xicm_tailb eln_sense icm vss} 1 1}

test open-missing {a missing input CM device fails} -body {
    lassign [open_cell open_loops_missing.spice] status text message
    list $status [string match "*gate on eln and the channel on icm for eln_sense, found 0*" $message]
} -result {1 1}

test open-extra-fingers {two unmerged fingers of the OTA input fail} -body {
    lassign [open_cell open_loops_extra.spice] status text message
    list $status [string match "*for inn_gate, found 2 (x10, x11)*" $message]
} -result {1 1}

test open-extra-sink {a third device on cmc fails} -body {
    lassign [open_cell open_loops_extra_sink.spice] status text message
    list $status [string match "*for cmc_gate, found 3*" $message]
} -result {1 1}

test open-garbled {a sink card cut short fails} -body {
    lindex [open_cell open_loops_garbled.spice] 0
} -result 1

test open-missing-file {a missing netlist fails} -body {
    lindex [open_cell no_such_netlist.spice] 0
} -result 1

test expand-parts {the parts and their includes give way to the instance, other includes are written in} -body {
    lassign [open_loops::expand [file join $cases open_loops_deck.sp] "xamplifier cell" 0] lines blocks
    list $blocks [lsearch -all -inline -regexp $lines {^[^*]}]
} -result {1 {{open_loops deck: the fixture's parts become the opened cell} {vsup vdd 0 1.8} {xamplifier cell} {rload op 0 1meg} .control op .endc .end}}

test expand-unended {parts that never end fail} -body {
    catch {open_loops::expand [file join $cases open_loops_unended.sp] "xamplifier cell" 0}
} -result 1

test run-outside-signoff {the run needs signoff's settings} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $root scripts open_loops.tcl] run [file join $root bench loop.sp] 2>@1}]
    array set ::env $saved
    set status
} -result 1

cleanupTests
