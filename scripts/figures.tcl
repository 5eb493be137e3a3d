# Reading ngspice logs and wrdata files, and the arithmetic our post-processors share

namespace eval figures {}

proc figures::text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    return $content
}

# SPICE cards from lines: a line starting with + continues the card before it
proc figures::cards {lines path} {
    set cards {}
    foreach line $lines {
        if {[string match +* $line]} {
            if {![llength $cards]} {
                error "$path: continuation line before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Runs ngspice on a deck in folder, where it writes its data files, with its output in log.
# A non-zero exit, an error line or a failed measure fails the run, since ngspice goes on after
# most of them and a failed measure keeps its old value.
proc figures::ngspice {folder path log} {
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b $path < /dev/null > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $path: [lindex [split $message \n] 0] (see $log)"
    }
    foreach line [split [figures::text $log] \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|unable to open|undefined parameter|too (few|many) parameters} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
        if {[regexp -nocase {^\s*\.?meas\S*\s.*failed} $line]} {
            error "a measure failed: [string trim $line] (see $log)"
        }
    }
}

# The last value printed as "name = number" for each wanted name
proc figures::values {path names} {
    set found [dict create]
    foreach line [split [figures::text $path] \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set found $name $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no value for $name"
        }
        lappend result [dict get $found $name]
    }
    return $result
}

# Columns of a wrdata file, every line fully numeric
proc figures::columns {path count} {
    set rows {}
    set number 0
    foreach line [split [figures::text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path line $number: expected $count columns, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path line $number: not a number: $word"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path: too few points"
    }
    return $rows
}

# Least-squares line: returns {offset slope}
proc figures::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line fit needs two or more equal-length lists"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*$y}]
    }
    set determinant [expr {$n*$sxx - $sx*$sx}]
    if {$determinant == 0} {
        error "a line fit needs two or more distinct x values"
    }
    set slope [expr {($n*$sxy - $sx*$sy)/$determinant}]
    set offset [expr {($sy - $slope*$sx)/$n}]
    return [list $offset $slope]
}

# Amplitude of the component at frequency over a whole number of periods from start,
# by trapezoidal integration, so uneven time steps are fine. A Hann window keeps a decaying
# start-up transient out of the line; it needs three periods or more, because over fewer its
# side lobe takes in half the DC level.
proc figures::tone {rows frequency start periods {window rectangular}} {
    if {$window ni {rectangular hann}} {
        error "unknown window $window"
    }
    if {$window eq "hann" && $periods < 3} {
        error "a Hann window needs three periods or more, not $periods"
    }
    set stop [expr {$start + $periods/double($frequency)}]
    set span [expr {$stop - $start}]
    set omega [expr {2*acos(-1)*$frequency}]
    set real 0.0; set imaginary 0.0; set covered 0.0
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {$previous ne ""} {
            lassign $previous t0 v0
            set a [expr {max($t0, $start)}]
            set b [expr {min($time, $stop)}]
            if {$b > $a && $time > $t0} {
                # linear interpolation at the window's edges
                set va [expr {$v0 + ($value - $v0)*($a - $t0)/($time - $t0)}]
                set vb [expr {$v0 + ($value - $v0)*($b - $t0)/($time - $t0)}]
                if {$window eq "hann"} {
                    set va [expr {$va*2*sin(acos(-1)*($a - $start)/$span)**2}]
                    set vb [expr {$vb*2*sin(acos(-1)*($b - $start)/$span)**2}]
                }
                set real [expr {$real + 0.5*($b - $a)*($va*cos($omega*$a) + $vb*cos($omega*$b))}]
                set imaginary [expr {$imaginary + 0.5*($b - $a)*($va*sin($omega*$a) + $vb*sin($omega*$b))}]
                set covered [expr {$covered + $b - $a}]
            }
        }
        set previous $row
    }
    if {$covered < 0.999*$span} {
        error "the data cover [format %.3g $covered] s of the [format %.3g $span] s window"
    }
    return [expr {2.0/$span*hypot($real, $imaginary)}]
}

# Run body; on any error print it and leave with status 1, so no figure is printed
proc figures::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

proc figures::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set and no file was given"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}
