# Mekchop charge amplifier cell, drawn from the kit's device generators
# Run from the project root: make layout

# transistor sizes: total width (um), length (um), fingers as drawn
array set size {
    ota_in     {40  0.5  4}
    ota_tail   {80  1    8}
    ota_fold   {240 1    24}
    ota_pcas   {80  0.5  8}
    ota_ncas   {20  0.5  2}
    ota_sink   {20  1    2}
    icm_in     {16  1    2}
    icm_tail   {15  1    2}
    icm_mirror {60  1    6}
    icm_cas    {60  0.5  6}
    reset_n    {126 0.15 12}
    reset_p    {112 0.4  10}
    cf_reset_n {85  0.15 10}
    cf_reset_p {75  0.45 12}
    drive_n    {80  0.15 16}
    drive_p    {60  0.35 12}
    small_n    {24  0.15 2}
    small_p    {8   0.35 1}
}

# device models
set nmos sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pmos sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# capacitor units (side in um): 0.5 pF in the main array, 100 fF in the CMFB group
set unit_main 15.65
set unit_cmfb 6.91
# Top-plate contacts as a strip of 4 % (main units) and 10 % (CMFB units) of the width,
# because the extraction counts metal4 over the bottom plate as wiring capacitance even
# inside the cap: 5 % of a unit at full coverage. At 4 % the main units' strip edges stay
# on the grid, where the dummies and the vcm units are joined from the side.
set cap_contact 4
set cap_contact_cmfb 10

# geometry helpers, in um on the 5 nm grid

proc snap5 {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap5 [expr {min($x1, $x2)}]]
    set xb [snap5 [expr {max($x1, $x2)}]]
    set ya [snap5 [expr {min($y1, $y2)}]]
    set yb [snap5 [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with their landing pads
proc v12 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc v23 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.5; square via2 $x $y 0.28 }
proc v34 {x y} { square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32 }
proc v45 {x y} { square m4 $x $y 1.42; square m5 $x $y 2.0; square via4 $x $y 1.18 }
proc v13 {x y} { v12 $x $y; v23 $x $y }
proc v24 {x y} { v23 $x $y; v34 $x $y }

# Device cells are made once for each size, then placed by their origin. For a MOSFET with
# gate contacts on both sides the origin is the centre of the gate row.

proc cellfor {device args} {
    global cellcache
    set key [list $device {*}$args]
    if {![info exists cellcache($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device generated {*}$args
        set cellcache($key) [instance list celldef generated]
        select cell generated
        delete
    }
    return $cellcache($key)
}

proc place {name cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snap5 $x]um [snap5 $y]um
    identify $name
    select clear
}

# bounding box of a cell about its origin: {x1 y1 x2 y2}
proc extent {cell} {
    global extentcache
    if {![info exists extentcache($cell)]} {
        place probe $cell 0 0
        select cell probe
        set box {}
        foreach value [box values] {lappend box [expr {$value / 200.0}]}
        delete
        set extentcache($cell) $box
    }
    return $extentcache($cell)
}

# A bare device has no metal1 on its source and drain stripes, only local interconnect.
proc mosfet {model width length fingers {bare 0}} {
    set via [expr {$bare ? 0 : 100}]
    return [cellfor $model w [expr {double($width) / $fingers}] l $length nf $fingers guard 0 topc 1 botc 1 \
        viasrc $via viadrn $via]
}

# Places a MOSFET centred at (x, y) and returns where its stripes and gate contacts are. The
# pitch and contact offsets are those of the kit's generator (sky130::mos_device): stripes
# 0.145 um from the gate edge, gate contacts 0.275 um (NMOS) or 0.32 um (PMOS) beyond the
# diffusion, fingers under 0.185 um spread to that length, and contacts that alternate
# between the sides below 0.26 um.
proc fet {name model width length fingers x y {bare 0}} {
    set cell [mosfet $model $width $length $fingers $bare]
    place $name $cell $x $y
    set finger [expr {double($width) / $fingers}]
    set half [expr {($fingers > 1 && $length < 0.185) ? 0.0925 : $length / 2.0}]
    set pitch [expr {2 * $half + 0.29}]
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set stripes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [snap5 [expr {$x + ($j - $fingers / 2.0) * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [snap5 [expr {$x + ($k - ($fingers - 1) / 2.0) * $pitch}]]
    }
    set box [extent $cell]
    return [dict create x $x y $y finger $finger length $length pitch $pitch bare $bare \
        stripes $stripes gates $gates \
        top [snap5 [expr {$y + $finger / 2.0 + $reach}]] bottom [snap5 [expr {$y - $finger / 2.0 - $reach}]] \
        alternate [expr {$fingers > 1 && $length < 0.26}] \
        x1 [expr {$x + [lindex $box 0]}] x2 [expr {$x + [lindex $box 2]}] \
        y1 [expr {$y + [lindex $box 1]}] y2 [expr {$y + [lindex $box 3]}]]
}

# width of a MOSFET's bounding box
proc fetwidth {model width length fingers} {
    set box [extent [mosfet $model $width $length $fingers]]
    return [expr {[lindex $box 2] - [lindex $box 0]}]
}

proc fetheight {model width length fingers} {
    set box [extent [mosfet $model $width $length $fingers]]
    return [expr {[lindex $box 3] - [lindex $box 1]}]
}

# gate k: a via on its top or bottom contact, set back from the diffusion
proc gv {dev k side} {
    set x [lindex [dict get $dev gates] $k]
    if {$side eq "top"} {
        set y [expr {[dict get $dev top] + 0.03}]
    } else {
        set y [expr {[dict get $dev bottom] - 0.03}]
    }
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square m2 $x $y 0.32
    square via1 $x $y 0.26
    return $y
}

# gate bar: metal1 along the contacts of gates k1 to k2 on one side
proc bar {dev k1 k2 side} {
    set gates [dict get $dev gates]
    set y [dict get $dev $side]
    set half [expr {$k1 == $k2 ? 0.2 : 0.145}]
    rect m1 [expr {[lindex $gates $k1] - $half}] [expr {$y - 0.115}] [expr {[lindex $gates $k2] + $half}] [expr {$y + 0.115}]
    return $y
}

# dummy finger k shorted to its outer stripe j (which carries the neighbour's drain)
proc tie {dev k j} {
    set x [lindex [dict get $dev stripes] $j]
    set g [lindex [dict get $dev gates] $k]
    set y [dict get $dev top]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $dev y] + [dict get $dev finger] / 2.0 - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect m1 [expr {min($x, $g) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $g) + 0.115}] [expr {$y + 0.115}]
}

# substrate (p) or well (n) tap strip with metal1 on top
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.085}] [expr {$x2 - 0.02}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# A tap strip from x1 to x2 with its metal1 carried out to the supply rails on both sides.
proc tapline {kind x1 x2 y} {
    global x_rail
    tap $kind $x1 $x2 $y
    set x [expr {$kind eq "p" ? $x_rail : $x_rail + 1.0}]
    hwire m1 $y -$x $x 0.29
    v13 -$x $y
    v13 $x $y
}

# Pair rows with a common source: gates A BB AA ... BB A, 2n fingers, a dummy at each end.
# Returns the gate letters and the net of each stripe.
proc pairrow {n drainA drainB common} {
    set letters D
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend letters [expr {(($k + 1) / 2) % 2 == 0 ? "A" : "B"}]
    }
    lappend letters D
    set nets {}
    set count [llength $letters]
    for {set j 0} {$j <= $count} {incr j} {
        set left [expr {$j > 0 ? [lindex $letters [expr {$j - 1}]] : "D"}]
        set right [expr {$j < $count ? [lindex $letters $j] : "D"}]
        set pair [lsort -unique [list $left $right]]
        switch -- $pair {
            {A B} {lappend nets $common}
            A - {A D} {lappend nets $drainA}
            B - {B D} {lappend nets $drainB}
            default {lappend nets {}}
        }
    }
    lset nets 0 [lindex $nets 1]
    lset nets end [lindex $nets end-1]
    return [list $letters $nets]
}

# island order for pairs that share no node: A B B A A B B A ...
proc islands {n} {
    set letters {}
    for {set k 0} {$k < 2 * $n} {incr k} {
        lappend letters [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    }
    return $letters
}

proc sizes {key} {
    global size
    return $size($key)
}


# Vias from every stripe to its net's metal2 line, then the lines. items: {device stripe-nets}
# pairs; lines: net and height above the row centre. Returns each line's {y x1 x2}.
proc straps {items lines} {
    set span [dict create]
    foreach {dev nets} $items {
        foreach x [dict get $dev stripes] net $nets {
            if {![dict exists $lines $net]} continue
            set y [snap5 [expr {[dict get $dev y] + [dict get $lines $net]}]]
            if {[dict get $dev bare]} {
                square mcon $x $y 0.17
            }
            v12 $x $y
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] y0 x1 x2
                dict set span $net [list $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
            } else {
                dict set span $net [list $y $x $x]
            }
        }
    }
    dict for {net line} $span {
        lassign $line y x1 x2
        hwire m2 $y $x1 $x2
    }
    return $span
}

# a metal2 line of a row carried on to x, with a via up to the metal3 riser there
proc reach {span net x} {
    lassign [dict get $span $net] y x1 x2
    hwire m2 $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]
    v23 $x $y
    return $y
}

# distance between the gate contacts of neighbouring rows, with a tap strip halfway
set rowgap 2.2

# centre of a row whose bottom gate contacts sit rowgap above the level given
proc rowabove {level model width fingers} {
    global rowgap
    set reach [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    return [snap5 [expr {$level + $rowgap + double($width) / $fingers / 2.0 + $reach}]]
}

# A switch column: NMOS below, PMOS above in the nwell, stripes alternating between the nets
# of even and odd stripes (nets: n-even n-odd p-even p-odd), each net on its own metal2 line.
# The NMOS bottom contacts sit at y, the PMOS bottom contacts 1 um above well. Gates: NMOS on
# its bottom bar, PMOS on its top bar, each read at finger 0. Both devices are bare, because
# the two nets' stripes interleave and metal1 on them would add to the capacitance across
# the switch (4 fF of a reset switch).
proc column {prefix nmodel nspec pmodel pspec nets x y well} {
    lassign $nspec nw nl nn
    lassign $pspec pw pl pn
    lassign $nets ne no pe po
    set nf [expr {double($nw) / $nn}]
    set pf [expr {double($pw) / $pn}]
    set n [fet ${prefix}_n $nmodel $nw $nl $nn $x [expr {$y + $nf / 2.0 + 0.275}] 1]
    set p [fet ${prefix}_p $pmodel $pw $pl $pn $x [expr {$well + 1.0 + $pf / 2.0 + 0.32}] 1]
    set result [dict create n $n p $p]
    foreach dev [list $n $p] even [list $ne $pe] odd [list $no $po] key {n p} {
        set f [dict get $dev finger]
        set nets {}
        for {set j 0} {$j < [llength [dict get $dev stripes]]} {incr j} {
            lappend nets [expr {$j % 2 == 0 ? $even : $odd}]
        }
        dict set result $key,lines [straps [list $dev $nets] [dict create $even [expr {-$f / 4.0}] $odd [expr {$f / 4.0}]]]
    }

    # NMOS gate: with alternating contacts both bars, joined beyond the last stripe
    set last [expr {$nn - 1}]
    if {[dict get $n alternate]} {
        set evens {}
        set odds {}
        for {set k 0} {$k < $nn} {incr k} {
            if {$k % 2 == 0} {lappend evens $k} else {lappend odds $k}
        }
        set yb [bar $n [lindex $evens 0] [lindex $evens end] bottom]
        set yt [bar $n [lindex $odds 0] [lindex $odds end] top]
        set join [expr {[lindex [dict get $n stripes] end] + 0.45}]
        rect m1 [lindex [dict get $n gates] [lindex $evens end]] [expr {$yb - 0.115}] [expr {$join + 0.115}] [expr {$yb + 0.115}]
        rect m1 [lindex [dict get $n gates] [lindex $odds end]] [expr {$yt - 0.115}] [expr {$join + 0.115}] [expr {$yt + 0.115}]
        rect m1 [expr {$join - 0.115}] [expr {$yb - 0.115}] [expr {$join + 0.115}] [expr {$yt + 0.115}]
    } else {
        bar $n 0 $last bottom
        bar $n 0 $last top
    }
    bar $p 0 [expr {$pn - 1}] top
    bar $p 0 [expr {$pn - 1}] bottom
    dict set result ngate [list [lindex [dict get $n gates] 0] [dict get $n bottom]]
    dict set result pgate [list [lindex [dict get $p gates] 0] [dict get $p top]]
    dict set result x1 [expr {min([dict get $n x1], [dict get $p x1])}]
    dict set result x2 [expr {max([dict get $n x2], [dict get $p x2])}]
    return $result
}

# metal1 from a gate bar to a metal2 line at height y, with the via there
proc gatedrop {point y} {
    lassign $point x yb
    rect m1 [expr {$x - 0.145}] [expr {min($y, $yb) - 0.16}] [expr {$x + 0.145}] [expr {max($y, $yb) + 0.115}]
    v12 $x $y
}

# a metal3 riser from a device's metal2 line, carried to y2
proc riser {lines net x y2} {
    set y [reach $lines $net $x]
    vwire m3 $x $y $y2
}

# Places a row of single-finger islands centred on x = 0, a dummy at each end; returns the devices.
proc islandrow {prefix model width length letters y} {
    set pitch [expr {[fetwidth $model $width $length 1] + 0.3}]
    set count [llength $letters]
    set devices {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
        lappend devices [fet $prefix$k $model $width $length 1 $x $y]
    }
    return $devices
}

# A cascode row of islands between two dummies on the rail: the A islands carry the
# first pair of nets (source, drain), the B islands the second, and one metal-1 bar
# joins every gate from the first island to the last.
proc cascoderow {name model base rail a_nets b_nets} {
    lassign [sizes $name] w l n
    set f [expr {double($w) / $n}]
    set y [rowabove $base $model $f 1]
    set letters [list D {*}[islands $n] D]
    set devices [islandrow $name $model $f $l $letters $y]
    set items {}
    foreach dev $devices letter $letters {
        switch $letter {
            A {lappend items $dev $a_nets}
            B {lappend items $dev $b_nets}
            D {lappend items $dev [list $rail $rail]; tie $dev 0 0}
        }
    }
    lassign $a_nets a_source a_drain
    lassign $b_nets b_source b_drain
    set lines [straps $items [dict create $rail 0 $a_source [expr {-$f / 2 + 1}] $b_source [expr {-$f / 2 + 2}] \
        $b_drain [expr {$f / 2 - 2}] $a_drain [expr {$f / 2 - 1}]]]
    set first [lindex $devices 1]
    set last [lindex $devices end-1]
    rect m1 [expr {[lindex [dict get $first gates] 0] - 0.145}] [expr {[dict get $first top] - 0.115}] \
        [expr {[lindex [dict get $last gates] 0] + 0.145}] [expr {[dict get $last top] + 0.115}]
    return [list $devices $lines]
}

load chargeamp

#---------------------------------------------------------------- capacitor array
# Each letter is one 0.5 pF unit: F Cf, P and N the Ci pair on elp and eln, Q and R the
# cancellation pair, D the dummy load on on, X a dummy of the ring (both plates on vss).
# Every group is point-symmetric about the centre, so each pair shares one centroid.
set array_rows {
    {X X X X X X}
    {X R Q R Q X}
    {X Q R Q R X}
    {X R P N Q X}
    {X N D F P X}
    {X P F D N X}
    {X Q R N P X}
    {X R Q R Q X}
    {X Q R Q R X}
    {X X X X X X}
}
array set plate_top {F eln P elp N eln Q elp R eln D vcm}
array set plate_bottom {F op P icm N icm Q cdrv R cdrv D on X vss}

set unit [cellfor sky130_fd_pr__cap_mim_m3_1 w $unit_main l $unit_main ccov $cap_contact]
lassign [extent $unit] ux1 uy1 ux2 uy2
set unit_width [expr {$ux2 - $ux1}]
set unit_height [expr {$uy2 - $uy1}]
# From the generator's layout: the cap's centre, the half height and half width of the
# top plate's metal4 (over the contact strip), and the bottom plate's metal4 contact strip.
set cap_x [expr {$ux1 + 0.2 + $unit_main / 2.0}]
set cap_half [expr {$unit_main / 2.0 - 0.195}]
set cap_side [expr {($unit_main - 0.4) * $cap_contact / 200.0 + 0.005}]
set strip_x [expr {$ux2 - 0.26}]
if {abs($cap_side - [snap5 $cap_side]) > 1e-6} {
    error "the top-plate contact of the $unit_main um unit is off the grid: choose another cap_contact"
}

# Spines in the middle gap, from their lowest track up: bottom plates on metal3, top plates
# on metal5. Metal3 keeps 1.34 um from any other cap (capm.11), which sets the gap.
array set spine3 {vss -3.0 on -1.8 icm -0.6 cdrv 0.6 op 1.8}
array set spine5 {elp -3.6 vcm 0 eln 3.6}
set array_gap 10.0
set column_pitch [expr {$unit_width + 1.6}]
# Channel below each row: metal2 tracks for the bottom plates, metal4 tracks for the top
# plates (elp of the row below at the bottom, eln of the row above at the top).
set channel 8.0
array set track {icm 2.0 op 3.0 cdrv 4.0 on 5.0 vss 6.0}
array set track4 {elp 1.0 eln 7.0}
set row_pitch [snap5 [expr {$unit_height + $channel}]]

set array_base 0.0
set columns [llength [lindex $array_rows 0]]
set half [expr {$columns / 2}]

# The left half is mirrored, so the caps face the gap and their contact strips the outside.
proc unit_x {c} {
    global half array_gap column_pitch ux1
    if {$c < $half} {
        return [snap5 [expr {-$array_gap / 2.0 - ($half - 1 - $c) * $column_pitch + $ux1}]]
    }
    return [snap5 [expr {$array_gap / 2.0 + ($c - $half) * $column_pitch - $ux1}]]
}
proc unit_side {c} {
    global half
    return [expr {$c < $half ? -1 : 1}]
}

set r 0
foreach letters [lreverse $array_rows] {
    set y [snap5 [expr {$array_base + $channel + $r * $row_pitch + $unit_height / 2.0}]]
    set below [expr {$y - $unit_height / 2.0 - $channel}]
    set above [expr {$y + $unit_height / 2.0}]
    set c 0
    foreach letter $letters {
        set x [unit_x $c]
        set side [unit_side $c]
        place cap_${r}_$c $unit $x $y [expr {$side < 0 ? "h" : "0"}]
        set top_x [expr {$x + $side * $cap_x}]

        # Bottom plate: metal3 stub to its track, up from the odd rows inside the ring and down
        # from the others. A stub crosses the eln track going down and the elp track going
        # up, and the point symmetry gives every net as many crossings of one as the other.
        if {$r % 2 == 0 || $r == [llength $array_rows] - 1} {
            set stub [expr {$x + $side * ($ux1 + 1.0)}]
            set ty [expr {$below + $track($plate_bottom($letter))}]
            vwire m3 $stub $ty [expr {$y + $uy1 + 0.3}] 0.5
            lappend used($r,$plate_bottom($letter)) $stub
        } else {
            set stub [expr {$x + $side * ($ux1 + 2.2)}]
            set ty [expr {$above + $track($plate_bottom($letter))}]
            vwire m3 $stub $ty [expr {$y + $uy2 - 0.3}] 0.5
            lappend used([expr {$r + 1}],$plate_bottom($letter)) $stub
        }
        v23 $stub $ty

        # top plate: a metal4 tab from the plate's edge, never over the cap contact
        switch $plate_top([expr {$letter eq "X" ? "F" : $letter}]),$letter {
            elp,Q - elp,P {
                vwire m4 $top_x [expr {$y + $cap_half + 0.3}] [expr {$above + $track4(elp)}] 0.6
                lappend used4([expr {$r + 1}],elp) $top_x
            }
            eln,R - eln,N - eln,F {
                vwire m4 $top_x [expr {$y - $cap_half - 0.3}] [expr {$below + $track4(eln)}] 0.6
                lappend used4($r,eln) $top_x
            }
            vcm,D {
                hwire m4 $y [expr {$top_x - $side * ($cap_side + 0.75)}] $spine5(vcm) 1.5
                v45 $spine5(vcm) $y
                lappend spine_y(vcm) $y
            }
            default {
                # ring dummy: top plate bridged to the contact strip
                rect m4 [expr {$top_x + $side * $cap_side}] [expr {$y - 1.0}] [expr {$x + $side * ($strip_x + 0.2)}] [expr {$y + 1.0}]
            }
        }
        incr c
    }
    incr r
}
set array_rows_count $r
set array_top [snap5 [expr {$array_base + $r * $row_pitch}]]

# Tracks from the spine to the farthest unit on them, so the outputs' tracks stay short,
# with vias to their spines.
for {set k 0} {$k <= $array_rows_count} {incr k} {
    set channel_y [expr {$array_base + $k * $row_pitch}]
    foreach net [array names track] {
        if {![info exists used($k,$net)]} continue
        set ty [expr {$channel_y + $track($net)}]
        set xs [lsort -real [concat $used($k,$net) $spine3($net)]]
        hwire m2 $ty [lindex $xs 0] [lindex $xs end] 0.5
        v23 $spine3($net) $ty
        lappend spine_y($net) $ty
    }
    foreach net [array names track4] {
        if {![info exists used4($k,$net)]} continue
        set ty [expr {$channel_y + $track4($net)}]
        set xs [lsort -real [concat $used4($k,$net) $spine5($net)]]
        hwire m4 $ty [lindex $xs 0] [lindex $xs end] 0.5
        v45 $spine5($net) $ty
        lappend spine_y($net) $ty
    }
}

#---------------------------------------------------------------- channel above the array
# one metal2 line for each net that leaves the array, the metal3 spines lowest
set channel_nets {on op vss cdrv icm vcm elp eln}
set k 0
foreach net $channel_nets {
    set line($net) [snap5 [expr {$array_top + 1.8 + 0.9 * $k}]]
    incr k
}
set channel_top [expr {$line(eln) + 0.25}]
foreach net [array names spine3] {
    if {![info exists spine_y($net)]} continue
    vwire m3 $spine3($net) [lindex [lsort -real $spine_y($net)] 0] $line($net) 0.5
    v23 $spine3($net) $line($net)
    lappend chan_x($net) $spine3($net)
}
# The metal5 spines come down to metal2 near the axis, above the ends of the metal3 spines.
array set stack_x {elp -1.5 vcm 0 eln 1.5}
foreach net [array names spine5] {
    if {![info exists spine_y($net)]} continue
    vwire m5 $spine5($net) [lindex [lsort -real $spine_y($net)] 0] $line($net) 2.0
    v45 $spine5($net) $line($net)
    hwire m4 $line($net) $spine5($net) $stack_x($net) 0.5
    v24 $stack_x($net) $line($net)
    lappend chan_x($net) $stack_x($net)
}


#---------------------------------------------------------------- supply rails
# vss and vdd rails (metal3) on both sides, outside the widest row (the folding sources)
lassign [sizes ota_fold] w l n
set fold_width [fetwidth $pmos [expr {double($w) / $n * (2 * $n + 2)}] $l [expr {2 * $n + 2}]]
# the CMFB: sixteen switch columns, a sensing capacitor pair at each end
lassign [extent [cellfor sky130_fd_pr__cap_mim_m3_1 w $unit_cmfb l $unit_cmfb ccov $cap_contact_cmfb]] cx1 cy1 cx2 cy2
set small_width [expr {max([fetwidth $nlvt {*}[sizes small_n]], [fetwidth $plvt {*}[sizes small_p]])}]
set cm_pitch [expr {$small_width + 2 * 0.6 + 1.0}]
set bank_half [expr {8 * $cm_pitch + 1.5}]
set cm_row_x [expr {$bank_half + 1.0 + 2 * ($cx2 - $cx1) + 2.0}]
set x_rail [snap5 [expr {max($fold_width / 2.0 + 9.0, $cm_row_x + 4.0)}]]

#---------------------------------------------------------------- reset and drive switches
# xs2 (vcm to elp) and xs1 (eln to op, the Cf reset) mirrored about the axis, the drive split
# in two halves beside the icm reset on the axis

lassign [sizes drive_n] w l n
set drive_n [list [expr {$w / 2.0}] $l [expr {$n / 2}]]
lassign [sizes drive_p] w l n
set drive_p [list [expr {$w / 2.0}] $l [expr {$n / 2}]]
set reset_width [expr {max([fetwidth $nlvt {*}[sizes reset_n]], [fetwidth $plvt {*}[sizes reset_p]])}]
set cf_reset_width [expr {max([fetwidth $nlvt {*}[sizes cf_reset_n]], [fetwidth $plvt {*}[sizes cf_reset_p]])}]
set drive_width [expr {max([fetwidth $nlvt {*}$drive_n], [fetwidth $plvt {*}$drive_p])}]
# each column keeps 0.6 um to its risers and 2 um to the next column's
set x_drive [expr {$reset_width / 2.0 + $drive_width / 2.0 + 2 * 0.6 + 2.0}]
set x_reset [expr {$x_drive + $drive_width / 2.0 + max($reset_width, $cf_reset_width) / 2.0 + 2 * 0.6 + 2.0}]

set switch_base [snap5 [expr {$channel_top + 3.5}]]
set nheight 0
foreach spec [list [sizes reset_n] [sizes cf_reset_n] $drive_n] {
    set nheight [expr {max($nheight, [fetheight $nlvt {*}$spec])}]
}
set switch_well [snap5 [expr {$switch_base + $nheight + 1.0}]]

set columns_switch [list \
    xs2 [expr {-$x_reset}] [sizes reset_n] [sizes reset_p] {vcm elp vcm elp} \
    xdl [expr {-$x_drive}] $drive_n $drive_p {vrefl cdrv vrefh cdrv} \
    xsi 0 [sizes reset_n] [sizes reset_p] {vcm icm vcm icm} \
    xdr $x_drive $drive_n $drive_p {vrefl cdrv vrefh cdrv} \
    xs1 $x_reset [sizes cf_reset_n] [sizes cf_reset_p] {eln op eln op}]
set switch_top $switch_well
foreach {name x nspec pspec nets} $columns_switch {
    set col($name) [column $name $nlvt $nspec $plvt $pspec $nets $x $switch_base $switch_well]
    set switch_top [expr {max($switch_top, [dict get $col($name) p top])}]
}
set y_rst [expr {$switch_base - 0.8}]
set y_exc_n [expr {$switch_base - 1.6}]
set y_rstb [expr {$switch_top + 0.8}]
set y_exc_p [expr {$switch_top + 1.6}]
foreach {name x nspec pspec nets} $columns_switch {
    set c $col($name)
    set x1 [expr {[dict get $c x1] - 0.6}]
    set x2 [expr {[dict get $c x2] + 0.6}]
    lassign $nets ne no pe po
    if {$ne eq $pe} {
        # transmission gate: even stripes on the left riser, odd on the right, down to the channel
        set riser_x($name,a) $x1
        set riser_x($name,b) $x2
        riser [dict get $c n,lines] $ne $x1 $line($ne)
        riser [dict get $c p,lines] $pe $x1 $line($ne)
        riser [dict get $c n,lines] $no $x2 $line($no)
        riser [dict get $c p,lines] $po $x2 $line($no)
        v23 $x1 $line($ne)
        v23 $x2 $line($no)
        lappend chan_x($ne) $x1
        lappend chan_x($no) $x2
        gatedrop [dict get $c ngate] $y_rst
        gatedrop [dict get $c pgate] $y_rstb
    } else {
        # drive: cdrv down to the channel, the reference sources out on metal4
        riser [dict get $c n,lines] $no $x2 $line($no)
        riser [dict get $c p,lines] $po $x2 $line($no)
        v23 $x2 $line($no)
        lappend chan_x($no) $x2
        foreach key {n p} net [list $ne $pe] {
            set y [reach [dict get $c $key,lines] $net $x1]
            v34 $x1 $y
            set y_ref($net) $y
        }
        gatedrop [dict get $c ngate] $y_exc_n
        gatedrop [dict get $c pgate] $y_exc_p
    }
}
set switch_x1 [expr {[dict get $col(xs2) x1] - 1.5}]
set switch_x2 [expr {[dict get $col(xs1) x2] + 1.5}]
rect nwell [expr {$switch_x1 - 1.0}] $switch_well [expr {$switch_x2 + 1.0}] [expr {$y_exc_p + 1.6}]
tapline p $switch_x1 $switch_x2 [expr {$y_exc_n - 0.8}]
tapline n $switch_x1 $switch_x2 [expr {$y_exc_p + 0.8}]
set rail_bottom [expr {$y_exc_n - 0.8}]


#---------------------------------------------------------------- input CM amplifier
# Sensing pairs xm1/xm2 (elp) on the left and xm3/xm4 (eln) on the right, each over its tail,
# with the PMOS mirror and cascodes across the axis above them.
set x_bias_vbn [snap5 [expr {$fold_width / 2.0 + 3.0}]]
set x_bias_vcn [expr {$x_bias_vbn + 0.8}]
set x_bias_vcp [expr {$x_bias_vbn + 1.6}]
set x_bias_vbp [expr {$x_bias_vbn + 2.4}]

lassign [sizes icm_in] w l n
set f [expr {double($w) / $n}]
lassign [pairrow $n icm mir common] pair_letters pair_nets
set pair_count [llength $pair_letters]
set pair_width [fetwidth $nlvt [expr {$f * $pair_count}] $l $pair_count]
# the pairs sit just outside the icm reset's risers, their tail risers clear of the input risers
set x_pair [snap5 [expr {abs($riser_x(xsi,a)) + 1.2 + $pair_width / 2.0}]]
if {abs($x_pair - abs($riser_x(xs2,b))) < 0.8} {
    set x_pair [expr {$x_pair + 1.0}]
}

# tails
set icm_tap0 [expr {$y_exc_p + 2.6}]
lassign [sizes icm_tail] w l n
set f [expr {double($w) / $n}]
set count [expr {$n + 2}]
set y [rowabove [expr {$icm_tap0 - $rowgap / 2.0}] $nmos $f 1]
set items {}
foreach side {-1 1} name {taila tailb} {
    set dev [fet icm_$name $nmos [expr {$f * $count}] $l $count [expr {$side * $x_pair}] $y]
    set nets {}
    for {set j 0} {$j <= $count} {incr j} {
        lappend nets [expr {($j == 0 || $j == $count || $j % 2 == 1) ? "vss" : $name}]
    }
    lappend items $dev $nets
    tie $dev 0 0
    tie $dev [expr {$count - 1}] $count
    bar $dev 1 [expr {$count - 2}] top
    set icm_tail($name) $dev
}
set tail_lines [straps $items [dict create vss [expr {-$f / 4}] taila [expr {$f / 4}] tailb [expr {$f / 4}]]]
reach $tail_lines vss -$x_rail
reach $tail_lines vss $x_rail
set y_vbn_icm [gv $icm_tail(taila) 1 top]
gv $icm_tail(tailb) 1 top
hwire m2 $y_vbn_icm [lindex [dict get $icm_tail(taila) gates] 1] $x_bias_vbn 0.32
v23 $x_bias_vbn $y_vbn_icm

# sensing pairs: A is the input device (drain icm), B the vcm device (drain mir)
lassign [sizes icm_in] w l n
set f [expr {double($w) / $n}]
set y [rowabove [dict get $icm_tail(taila) top] $nlvt $f 1]
set items {}
foreach side {-1 1} tail {taila tailb} input {elp eln} {
    set dev [fet icm_pair_$input $nlvt [expr {$f * $pair_count}] $l $pair_count [expr {$side * $x_pair}] $y]
    lappend items $dev [lmap net $pair_nets {expr {$net eq "common" ? $tail : $net}}]
    tie $dev 0 0
    tie $dev [expr {$pair_count - 1}] $pair_count
    set k 0
    foreach letter $pair_letters {
        switch $letter {
            A {set y_in($input) [gv $dev $k top]}
            B {set y_vcm_icm [gv $dev $k bottom]}
        }
        incr k
    }
    set icm_pair($input) $dev
}
set pair_lines [straps $items [dict create taila 0 tailb 0 icm [expr {$f / 4}] mir [expr {-$f / 4}]]]
foreach side {-1 1} tail {taila tailb} {
    set x [expr {$side * $x_pair}]
    vwire m3 $x [reach $tail_lines $tail $x] [reach $pair_lines $tail $x]
}

# inputs from the reset switches' risers, vcm on the bottom contacts
foreach input {elp eln} x [list $riser_x(xs2,b) $riser_x(xs1,a)] {
    set gates [dict get $icm_pair($input) gates]
    hwire m2 $y_in($input) [lindex $gates 1] [lindex $gates end-1] 0.32
    hwire m2 $y_in($input) $x [lindex $gates 1] 0.32
    v23 $x $y_in($input)
    vwire m3 $x $line($input) $y_in($input)
}
hwire m2 $y_vcm_icm [lindex [dict get $icm_pair(elp) gates] 1] [lindex [dict get $icm_pair(eln) gates] end-1] 0.32
reach [dict create vcm [list $y_vcm_icm 0 0]] vcm $riser_x(xsi,a)
vwire m3 $riser_x(xsi,a) $line(vcm) $y_vcm_icm

set icm_well [snap5 [expr {[dict get $icm_pair(elp) top] + $rowgap}]]

# PMOS mirror: xm7 (A, drain mirs) and xm8 (B, drain icms), gates on mir
lassign [sizes icm_mirror] w l n
set f [expr {double($w) / $n}]
set y [rowabove [expr {[dict get $icm_pair(elp) top] + $rowgap}] $pmos $f 1]
lassign [pairrow $n mirs icms vdd] letters nets
set count [llength $letters]
set mirror [fet icm_mirror $pmos [expr {$f * $count}] $l $count 0 $y]
set mirror_lines [straps [list $mirror $nets] [dict create vdd [expr {-$f / 2 + 1}] mirs 0 icms [expr {$f / 2 - 1}]]]
tie $mirror 0 0
tie $mirror [expr {$count - 1}] $count
bar $mirror 1 [expr {$count - 2}] top
set k [expr {$count / 2}]
set y_mir_gate [gv $mirror $k top]
hwire m2 $y_mir_gate 0 [lindex [dict get $mirror gates] $k] 0.32
v23 0 $y_mir_gate

# PMOS cascodes: xm9 (A, mirs to mir) and xm10 (B, icms to icm) as islands
lassign [sizes icm_cas] w l n
set f [expr {double($w) / $n}]
set y [rowabove [dict get $mirror top] $pmos $f 1]
set letters [list D {*}[islands $n] D]
set icm_cas [islandrow icm_cas $pmos $f $l $letters $y]
set items {}
foreach dev $icm_cas letter $letters {
    switch $letter {
        A {lappend items $dev {mirs mir}}
        B {lappend items $dev {icms icm}}
        D {lappend items $dev {vdd vdd}; tie $dev 0 0}
    }
}
set cas_lines [straps $items [dict create vdd 0 mirs [expr {-$f / 2 + 1}] icms [expr {-$f / 2 + 2}] \
    mir [expr {$f / 2 - 2}] icm [expr {$f / 2 - 1}]]]
set first [lindex $icm_cas 1]
set last [lindex $icm_cas end-1]
rect m1 [expr {[lindex [dict get $first gates] 0] - 0.145}] [expr {[dict get $first top] - 0.115}] \
    [expr {[lindex [dict get $last gates] 0] + 0.145}] [expr {[dict get $last top] + 0.115}]
set y_vcp_icm [gv $first 0 top]
hwire m2 $y_vcp_icm [lindex [dict get $first gates] 0] $x_bias_vcp 0.32
v23 $x_bias_vcp $y_vcp_icm

# risers of the amplifier
set x_mirs 6.0
foreach {net side} {mirs -1 icms 1} {
    set x [expr {$side * $x_mirs}]
    vwire m3 $x [reach $mirror_lines $net $x] [reach $cas_lines $net $x]
}
vwire m3 0 [reach $pair_lines mir 0] [reach $cas_lines mir 0]
reach $pair_lines icm $riser_x(xsi,b)
vwire m3 $riser_x(xsi,b) $line(icm) [reach $cas_lines icm $riser_x(xsi,b)]
foreach side {-1 1} {
    reach $mirror_lines vdd [expr {$side * ($x_rail + 1.0)}]
    reach $cas_lines vdd [expr {$side * ($x_rail + 1.0)}]
}

# taps and the amplifier's well
set icm_x [expr {max(abs([dict get [lindex $icm_cas 0] x1]), abs([dict get $icm_pair(elp) x1])) + 1.0}]
foreach y [list $icm_tap0 [expr {[dict get $icm_tail(taila) top] + $rowgap / 2.0}] [expr {[dict get $icm_pair(elp) top] + $rowgap / 2.0}]] {
    tapline p -$icm_x $icm_x $y
}
set icm_ntaps [list [expr {$icm_well + $rowgap / 2.0}] [expr {[dict get $mirror top] + $rowgap / 2.0}] [expr {[dict get [lindex $icm_cas 0] top] + $rowgap / 2.0}]]
foreach y $icm_ntaps {
    tapline n -$icm_x $icm_x $y
}
set icm_top [expr {[lindex $icm_ntaps end] + 1.0}]
rect nwell [expr {-$icm_x - 1.0}] $icm_well [expr {$icm_x + 1.0}] $icm_top

#---------------------------------------------------------------- OTA

# risers (metal3) through the rows, mirrored about the axis
set x_tail 0
set x_sink 1.2
set x_fold 3.6
set x_cmc -4.8
set x_vss 8.5
# the outputs pass beside the switch columns and the CMFB switches
set x_out [snap5 [expr {max($switch_x2, $bank_half) + 1.0}]]
set x_vcm [expr {-$x_out - 4.0}]

set ota_base [expr {$icm_top + 1.0}]

# sinks: M9 (A) and M10 (B) share the source
lassign [sizes ota_sink] w l n
set f [expr {double($w) / $n}]
set y [rowabove [expr {$ota_base - $rowgap / 2.0}] $nmos $f 1]
lassign [pairrow $n sinkn sinkp vss] letters nets
set count [llength $letters]
set sink [fet ota_sink $nmos [expr {$f * $count}] $l $count 0 $y]
set sink_lines [straps [list $sink $nets] [dict create vss [expr {-$f / 2 + 1}] sinkn 0 sinkp [expr {$f / 2 - 1}]]]
tie $sink 0 0
tie $sink [expr {$count - 1}] $count
bar $sink 1 [expr {$count - 2}] top

# NMOS cascodes: M7 (A) and M8 (B) as islands, source on the left
lassign [cascoderow ota_ncas $nmos [dict get $sink top] vss {sinkn on} {sinkp op}] ncas ncas_lines

# tail: eight fingers between two dummies, sources on the odd stripes
lassign [sizes ota_tail] w l n
set f [expr {double($w) / $n}]
set y [rowabove [dict get [lindex $ncas 0] top] $nmos $f 1]
set count [expr {$n + 2}]
set tail [fet ota_tail $nmos [expr {$f * $count}] $l $count 0 $y]
set nets {}
for {set j 0} {$j <= $count} {incr j} {
    lappend nets [expr {($j == 0 || $j == $count || $j % 2 == 1) ? "vss" : "tail"}]
}
set tail_lines [straps [list $tail $nets] [dict create vss [expr {-$f / 4}] tail [expr {$f / 4}]]]
tie $tail 0 0
tie $tail [expr {$count - 1}] $count
bar $tail 1 [expr {$count - 2}] top

# input pair: M1 (A, gate elp) and M2 (B, gate eln), common-centroid with a dummy at each end
lassign [sizes ota_in] w l n
set f [expr {double($w) / $n}]
set y [rowabove [dict get $tail top] $nlvt $f 1]
lassign [pairrow $n foldn foldp tail] in_letters nets
set count [llength $in_letters]
set in [fet ota_in $nlvt [expr {$f * $count}] $l $count 0 $y]
set in_lines [straps [list $in $nets] [dict create tail 0 foldn [expr {$f / 4}] foldp [expr {-$f / 4}]]]
tie $in 0 0
tie $in [expr {$count - 1}] $count
set k 0
foreach letter $in_letters {
    switch $letter {
        A {set y_elp [gv $in $k top]}
        B {set y_eln [gv $in $k bottom]}
    }
    incr k
}

# nwell edge halfway up a double gap
set ota_well [snap5 [expr {[dict get $in top] + $rowgap}]]

# PMOS cascodes: M5 (A) and M6 (B) as islands, source on the left
lassign [cascoderow ota_pcas $pmos [expr {[dict get $in top] + $rowgap}] vdd {foldn on} {foldp op}] pcas pcas_lines

# folding sources: M3 (A) and M4 (B) share the source on vdd
lassign [sizes ota_fold] w l n
set f [expr {double($w) / $n}]
set y [rowabove [dict get [lindex $pcas 0] top] $pmos $f 1]
lassign [pairrow $n foldn foldp vdd] letters nets
set count [llength $letters]
set fold [fet ota_fold $pmos [expr {$f * $count}] $l $count 0 $y]
set fold_lines [straps [list $fold $nets] [dict create vdd [expr {-$f / 2 + 1}] foldn 0 foldp [expr {$f / 2 - 1}]]]
tie $fold 0 0
tie $fold [expr {$count - 1}] $count
bar $fold 1 [expr {$count - 2}] top

# supply trunks and taps
set x_vdd [snap5 [expr {[dict get $fold x2] + 1.0}]]
set ota_top [snap5 [expr {[dict get $fold top] + $rowgap / 2.0}]]
set nwell_y1 $ota_well
set nwell_y2 [expr {$ota_top + 1.0}]
rect nwell [expr {-$x_vdd - 1.0}] $nwell_y1 [expr {$x_vdd + 1.0}] $nwell_y2

set ptaps [list $ota_base [expr {[dict get $sink top] + $rowgap / 2.0}] [expr {[dict get [lindex $ncas 0] top] + $rowgap / 2.0}] \
    [expr {[dict get $tail top] + $rowgap / 2.0}] [expr {[dict get $in top] + $rowgap / 2.0}]]
foreach y $ptaps {
    tapline p [expr {-$x_vss - 0.4}] [expr {$x_vss + 0.4}] $y
    v13 -$x_vss $y
    v13 $x_vss $y
}
vwire m3 -$x_vss [lindex $ptaps 0] [lindex $ptaps end]
vwire m3 $x_vss [lindex $ptaps 0] [lindex $ptaps end]

set ntaps [list [expr {[dict get $in top] + 1.5 * $rowgap}] [expr {[dict get [lindex $pcas 0] top] + $rowgap / 2.0}] $ota_top]
foreach y $ntaps {
    tapline n [expr {-$x_vdd - 0.4}] [expr {$x_vdd + 0.4}] $y
    v13 -$x_vdd $y
    v13 $x_vdd $y
}
vwire m3 -$x_vdd [lindex $ntaps 0] [lindex $ntaps end]
vwire m3 $x_vdd [lindex $ntaps 0] [lindex $ntaps end]

foreach side {-1 1} {
    reach $sink_lines vss [expr {$side * $x_vss}]
    reach $ncas_lines vss [expr {$side * $x_vss}]
    reach $tail_lines vss [expr {$side * $x_vss}]
    reach $pcas_lines vdd [expr {$side * $x_vdd}]
    reach $fold_lines vdd [expr {$side * $x_vdd}]
}

# risers between the rows
foreach {net side} {sinkn -1 sinkp 1} {
    set x [expr {$side * $x_sink}]
    vwire m3 $x [reach $sink_lines $net $x] [reach $ncas_lines $net $x]
}
vwire m3 $x_tail [reach $tail_lines tail $x_tail] [reach $in_lines tail $x_tail]
foreach {net side} {foldn -1 foldp 1} {
    set x [expr {$side * $x_fold}]
    reach $pcas_lines $net $x
    vwire m3 $x [reach $in_lines $net $x] [reach $fold_lines $net $x]
}
foreach {net side} {on -1 op 1} {
    set x [expr {$side * $x_out}]
    reach $ncas_lines $net $x
    set y_out_pcas($net) [reach $pcas_lines $net $x]
    vwire m3 $x $line($net) $y_out_pcas($net)
    v23 $x $line($net)
    lappend chan_x($net) $x
}

# Input gates: elp on the top contacts, eln on the bottom contacts, each to the riser that
# already serves its reset switch and the input CM amplifier, well away from the outputs.
set gates [dict get $in gates]
foreach {net x y} [list elp $riser_x(xs2,b) $y_elp eln $riser_x(xs1,a) $y_eln] {
    hwire m2 $y [lindex $gates 1] [lindex $gates end-1] 0.32
    hwire m2 $y $x [lindex $gates 1] 0.32
    v23 $x $y
    vwire m3 $x $line($net) $y
}

# gate lines: cmc from the sinks to the left, the bias lines to the right
set x_vbn $x_bias_vbn
set x_vcn $x_bias_vcn
set x_vcp $x_bias_vcp
set x_vbp $x_bias_vbp
set y_cmc_ota [gv $sink 1 top]
hwire m2 $y_cmc_ota $x_cmc [lindex [dict get $sink gates] 1] 0.32
v23 $x_cmc $y_cmc_ota
foreach {dev k net} [list [lindex $ncas 1] 0 vcn $tail 1 vbn [lindex $pcas 1] 0 vcp $fold 1 vbp] {
    set y [gv $dev $k top]
    set x [set x_$net]
    hwire m2 $y [lindex [dict get $dev gates] $k] $x 0.32
    v23 $x $y
    set y_gate($net) $y
}

#---------------------------------------------------------------- CMFB
# Each refresh capacitor sits over its own four switches, so the refresh nodes stay short and
# alike: cells A1 B1 | B2 A2, mirrored about the axis, each pair about the centre. The sensing
# capacitors take the row's ends. The amplifier's nets run in a channel under the switches.
set cm_low {vcm op cmc on vbn}
set k 0
foreach net $cm_low {
    set line1($net) [snap5 [expr {$ota_top + 1.5 + 0.9 * $k}]]
    incr k
}
set cm_base [expr {$line1(vbn) + 3.4}]

# name, top node, bottom node, switches of the top node, switches of the bottom node
set cm_cells {
    a1 topa1 bota1 {xsa1 op 1 xsa5 vcm 2} {xsa3 cmc 1 xsa7 vbn 2}
    b1 topb1 botb1 {xsb1 op 2 xsb5 vcm 1} {xsb3 cmc 2 xsb7 vbn 1}
    b2 topb2 botb2 {xsb2 on 2 xsb6 vcm 1} {xsb4 cmc 2 xsb8 vbn 1}
    a2 topa2 bota2 {xsa2 on 1 xsa6 vcm 2} {xsa4 cmc 1 xsa8 vbn 2}
}
set cm_well [snap5 [expr {$cm_base + [fetheight $nlvt {*}[sizes small_n]] + 1.0}]]
set y_ph(1) [expr {$cm_base - 0.8}]
set y_ph(2) [expr {$cm_base - 1.6}]

# switches: the left cells run top, top, bottom, bottom; the right cells the mirror image
set j 0
set cm_top $cm_well
set i 0
foreach {cell top bottom tops bottoms} $cm_cells {
    set order [concat [lmap {name ext phase} $tops {list $name $ext $top $phase}] [lmap {name ext phase} $bottoms {list $name $ext $bottom $phase}]]
    if {$i >= 2} {set order [lreverse $order]}
    foreach entry $order {
        lassign $entry name ext node phase
        set x [expr {($j - 7.5) * $cm_pitch}]
        if {$i < 2} {
            set nets [list $ext $node $ext $node]
        } else {
            set nets [list $node $ext $node $ext]
        }
        set c [column $name $nlvt [sizes small_n] $plvt [sizes small_p] $nets $x $cm_base $cm_well]
        set cm_col($name) [list $c $ext $node $phase [expr {$i < 2 ? 1 : -1}]]
        set cm_top [expr {max($cm_top, [dict get $c p top])}]
        incr j
    }
    incr i
}
set y_phb(1) [expr {$cm_top + 0.8}]
set y_phb(2) [expr {$cm_top + 1.6}]
set y_node(top) [snap5 [expr {$cm_top + 4.2}]]
set y_node(bottom) [expr {$y_node(top) + 0.9}]

set cm_risers {}
foreach {cell top bottom tops bottoms} $cm_cells {
    foreach {name ext phase} [concat $tops $bottoms] {
        lassign $cm_col($name) c ext node phase side
        set left [expr {[dict get $c x1] - 0.6}]
        set right [expr {[dict get $c x2] + 0.6}]
        set xe [expr {$side > 0 ? $left : $right}]
        set xn [expr {$side > 0 ? $right : $left}]
        riser [dict get $c p,lines] $ext $xe $line1($ext)
        riser [dict get $c n,lines] $ext $xe $line1($ext)
        v23 $xe $line1($ext)
        lappend cm_x1($ext) $xe
        set level [expr {$node eq $top ? "top" : "bottom"}]
        riser [dict get $c n,lines] $node $xn $y_node($level)
        riser [dict get $c p,lines] $node $xn $y_node($level)
        v23 $xn $y_node($level)
        lappend node_x($node) $xn
        lappend cm_risers [list $xn $y_node($level) $node]
        gatedrop [dict get $c ngate] $y_ph($phase)
        gatedrop [dict get $c pgate] $y_phb($phase)
    }
}
set bank_x1 -$bank_half
set bank_x2 $bank_half
foreach phase {1 2} {
    hwire m2 $y_ph($phase) [expr {$bank_x1 - 3.0}] $bank_x2 0.4
    hwire m2 $y_phb($phase) [expr {$bank_x1 - 3.0}] $bank_x2 0.4
}
rect nwell [expr {$bank_x1 - 1.0}] $cm_well [expr {$bank_x2 + 1.0}] [expr {$cm_top + 3.2}]
tapline p $bank_x1 $bank_x2 [expr {$cm_base - 2.4}]
tapline n $bank_x1 $bank_x2 [expr {$cm_top + 2.4}]

# A capacitor's metal4 drop ends in a via to its metal2 line, moved along the line to clear
# the metal3 risers (x, top end and net) that pass it on their way to higher lines or end
# beside it on the same line.
proc capdrop {x y net risers} {
    foreach step {0 0.9 -0.9 1.5 -1.5} {
        set clear 1
        foreach riser $risers {
            lassign $riser rx ry rnet
            set gap [expr {abs($rx - $x - $step)}]
            set crossing [expr {$ry > $y + 0.1 || (abs($ry - $y) < 0.1 && ($rnet ne $net || $gap > 0.05))}]
            if {$crossing && $gap < 0.8} {set clear 0}
        }
        if {$clear} {
            hwire m4 $y $x [expr {$x + $step}] 0.5
            v24 [expr {$x + $step}] $y
            return [expr {$x + $step}]
        }
    }
    error "no room for the capacitor via at $x, $y"
}

# capacitors: the bottom plate leaves from its contact strip, the top plate from its edge,
# both on metal4
set cm_unit [cellfor sky130_fd_pr__cap_mim_m3_1 w $unit_cmfb l $unit_cmfb ccov $cap_contact_cmfb]
lassign [extent $cm_unit] cx1 cy1 cx2 cy2
set cm_cap_x [expr {$cx1 + 0.2 + $unit_cmfb / 2.0}]
set cm_cap_half [expr {$unit_cmfb / 2.0 - 0.195}]
set cm_strip_x [expr {$cx2 - 0.26}]
set cm_cap_y [snap5 [expr {$y_node(bottom) + 2.5 - $cy1}]]
proc cmcap {name x side} {
    global cm_unit cm_cap_y cm_strip_x cm_cap_x cm_cap_half unit_cmfb
    place $name $cm_unit $x $cm_cap_y [expr {$side < 0 ? "h" : "0"}]
    set xs [expr {$x + $side * $cm_strip_x}]
    set xt [expr {$x + $side * $cm_cap_x}]
    return [list $xs [expr {$cm_cap_y - $unit_cmfb / 2.0 - 0.34}] $xt [expr {$cm_cap_y - $cm_cap_half}]]
}

# refresh capacitors over their cells
set i 0
foreach {cell top bottom tops bottoms} $cm_cells {
    set side [expr {$i < 2 ? -1 : 1}]
    set x [snap5 [expr {($i - 1.5) * 4 * $cm_pitch}]]
    lassign [cmcap cm_cap_$cell $x $side] xs ys xt yt
    vwire m4 $xs $ys $y_node(top) 0.4
    lappend node_x($top) [capdrop $xs $y_node(top) $top $cm_risers]
    vwire m4 $xt [expr {$yt - 0.25}] $y_node(bottom) 0.5
    lappend node_x($bottom) [capdrop $xt $y_node(bottom) $bottom $cm_risers]
    incr i
}
foreach {cell top bottom tops bottoms} $cm_cells {
    foreach node [list $top $bottom] level {top bottom} {
        set xs [lsort -real $node_x($node)]
        hwire m2 $y_node($level) [lindex $xs 0] [lindex $xs end] 0.5
    }
}

# sensing capacitors at the ends, straight down to the amplifier's channel
set passing [list [list $x_out $line1(op) op] [list -$x_out $line1(on) on] [list $x_vcm $line1(vcm) vcm] \
    [list $x_bias_vbn $line1(vbn) vbn] [list $x_cmc $line1(cmc) cmc]]
set cm_unit_pitch [expr {$cx2 - $cx1 + 2.0}]
foreach {name output k side} {cm_sense_op1 op 1 -1 cm_sense_on1 on 0 -1 cm_sense_on2 on 0 1 cm_sense_op2 op 1 1} {
    set x [snap5 [expr {$side * ($bank_x2 + 1.0 + $k * $cm_unit_pitch - $cx1)}]]
    lassign [cmcap $name $x $side] xs ys xt yt
    vwire m4 $xs $ys $line1($output) 0.4
    lappend cm_x1($output) [capdrop $xs $line1($output) $output $passing]
    vwire m4 $xt [expr {$yt - 0.25}] $line1(cmc) 0.5
    lappend cm_x1(cmc) [capdrop $xt $line1(cmc) cmc $passing]
}
set cm_cells_top [expr {$cm_cap_y + $cy2}]

#---------------------------------------------------------------- lines between the blocks
# outputs, vcm, cmc and vbn up to channel 1
foreach {net x} [list on -$x_out op $x_out] {
    vwire m3 $x $y_out_pcas($net) $line1($net)
    v23 $x $line1($net)
    lappend cm_x1($net) $x
}
vwire m3 $x_vcm $line(vcm) $line1(vcm)
v23 $x_vcm $line(vcm)
v23 $x_vcm $line1(vcm)
lappend chan_x(vcm) $x_vcm
lappend cm_x1(vcm) $x_vcm
vwire m3 $x_cmc $y_cmc_ota $line1(cmc)
v23 $x_cmc $line1(cmc)
lappend cm_x1(cmc) $x_cmc
vwire m3 $x_vbn $y_vbn_icm $line1(vbn)
v23 $x_vbn $line1(vbn)
lappend cm_x1(vbn) $x_vbn
vwire m3 $x_vcp $y_vcp_icm $y_gate(vcp)
foreach net [array names cm_x1] {
    set xs [lsort -real $cm_x1($net)]
    hwire m2 $line1($net) [lindex $xs 0] [lindex $xs end] 0.5
}

# channel over the array; vss reaches the rails
lappend chan_x(vss) -$x_rail $x_rail
v23 -$x_rail $line(vss)
v23 $x_rail $line(vss)
foreach net [array names chan_x] {
    set xs [lsort -real $chan_x($net)]
    hwire m2 $line($net) [lindex $xs 0] [lindex $xs end] 0.5
}

# supply rails from the switch row's substrate tap to the CMFB's well tap
set rail_top [expr {$cm_top + 2.4}]
foreach side {-1 1} {
    vwire m3 [expr {$side * $x_rail}] $line(vss) $rail_top 0.5
    vwire m3 [expr {$side * ($x_rail + 1.0)}] $rail_bottom $rail_top 0.5
}

# switch gates and references out to the left edge
set x_edge [expr {-$x_rail - 4.0}]
hwire m2 $y_rst $x_edge [lindex [dict get $col(xs1) ngate] 0] 0.4
hwire m2 $y_rstb $x_edge [lindex [dict get $col(xs1) pgate] 0] 0.4
# The exc lines, which switch with the excitation, cross the elp riser on their way in, so
# they run on across the eln riser too.
set x_exc_end [expr {$riser_x(xs1,a) + 1.0}]
hwire m2 $y_exc_n $x_edge $x_exc_end 0.4
hwire m2 $y_exc_p [expr {$x_edge + 1.0}] $x_exc_end 0.4
v23 [expr {$x_edge + 1.0}] $y_exc_n
v23 [expr {$x_edge + 1.0}] $y_exc_p
vwire m3 [expr {$x_edge + 1.0}] $y_exc_n $y_exc_p
# excb has no device in this cell, only its labelled stub
hwire m2 [expr {$y_exc_n - 0.8}] $x_edge [expr {$x_edge + 2.0}] 0.4
hwire m4 $y_ref(vrefl) $x_edge [expr {[dict get $col(xdr) x1] - 0.6}] 0.5
hwire m4 $y_ref(vrefh) $x_edge [expr {[dict get $col(xdr) x1] - 0.6}] 0.5
foreach phase {1 2} {
    hwire m2 $y_ph($phase) $x_edge $bank_x1 0.4
    hwire m2 $y_phb($phase) $x_edge $bank_x1 0.4
}

#---------------------------------------------------------------- ports
# labelled on metal in the schematic's order
proc pin {name layer x y index} {
    box values [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}
set pins [list \
    vdd m3 [expr {-$x_rail - 1.0}] $rail_top \
    vss m3 -$x_rail $rail_top \
    elp m2 [lindex [lsort -real $chan_x(elp)] 0] $line(elp) \
    eln m2 [lindex [lsort -real $chan_x(eln)] end] $line(eln) \
    op m2 [lindex [lsort -real $cm_x1(op)] end] $line1(op) \
    on m2 [lindex [lsort -real $cm_x1(on)] 0] $line1(on) \
    vcm m2 [lindex [lsort -real $chan_x(vcm)] 0] $line(vcm) \
    vrefh m4 $x_edge $y_ref(vrefh) \
    vrefl m4 $x_edge $y_ref(vrefl) \
    rst m2 $x_edge $y_rst \
    rstb m2 $x_edge $y_rstb \
    exc m2 $x_edge $y_exc_n \
    excb m2 $x_edge [expr {$y_exc_n - 0.8}] \
    ph1 m2 $x_edge $y_ph(1) \
    ph1b m2 $x_edge $y_phb(1) \
    ph2 m2 $x_edge $y_ph(2) \
    ph2b m2 $x_edge $y_phb(2) \
    vbn m3 $x_vbn $line1(vbn) \
    vbp m3 $x_vbp $y_gate(vbp) \
    vcn m3 $x_vcn $y_gate(vcn) \
    vcp m3 $x_vcp $y_gate(vcp)]
set index 1
foreach {name layer x y} $pins {
    pin $name $layer $x $y $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/chargeamp.gds
quit -noprompt
