# drum-gauge front end layout

# The HV part lies left of the capacitor array and the core part right of it:
# bottom plates leave the array to the left on metal3 and top plates to the right
# on metal4, so no HV gate line comes near a top plate, INP1 or INN1.

units internal
snap internal
drc off
load front_end -silent

proc nm {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
        [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via centred at (x, y): 0 and 1 are via1 with the metal1 overlap taken
# along or across, 2 is via2, 3 is via3 with a metal3 pad of the minimum area
proc via {kind x y} {
    switch $kind {
        0 {rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
           rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
           rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
        1 {rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
           rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
           rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
        2 {rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
           rect metal3 [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
           rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]}
        3 {rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
           rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
           rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}
    }
}

# Place a kit transistor centred at (x, y), with via1 on its drain, source, gate
# and well tie. The tie is on the left side of the guard ring, at its top or bottom.
proc mos {inst type x y w l {tie top}} {
    global pin
    set name sky130_fd_pr__$type
    set parameters [dict merge [sky130::${name}_defaults] [list w $w l $l viagl 100]]
    set cell [magic::gencell_makecell sky130::$name {*}[sky130::${name}_check $parameters]]
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell child 0 0 parent [nm $x] [nm $y]
    identify $inst
    lassign [box values] left bottom right top
    # the generator draws the guard ring's metal1 this far inside the cell's edge
    set p [string match p* $type]
    if {[string match *g5v0d10v5 $type]} {
        lassign [expr {$p ? {0.475 0.5} : {0.325 0.35}}] inset end
    } else {
        lassign {0.265 0.29} inset end
    }
    set sx [expr {$l / 2.0 + 0.145}]
    set ysd [expr {$y - $w / 2.0 + 0.16}]
    set yg [expr {$y + $w / 2.0 + ($p ? 0.32 : 0.275)}]
    set yb [expr {$tie eq "top" ? $top / 200.0 - $end - 0.2 : $bottom / 200.0 + $end + 0.2}]
    set pin($inst.d) [list [expr {$x - $sx}] $ysd]
    set pin($inst.s) [list [expr {$x + $sx}] $ysd]
    set pin($inst.g) [list $x $yg]
    set pin($inst.b) [list [expr {$left / 200.0 + $inset}] $yb]
    via 0 {*}$pin($inst.d)
    via 0 {*}$pin($inst.s)
    via 1 {*}$pin($inst.g)
    via 1 {*}$pin($inst.b)
    # widen the bottom gate contact of a short device to the metal1 minimum area
    if {$l < 0.3} {
        set yp [expr {2 * $y - $yg}]
        rect metal1 [expr {$x-0.2}] [expr {$yp-0.115}] [expr {$x+0.2}] [expr {$yp+0.115}]
    }
}

# Join gate and well tie to the source on metal2, for a clamp whose gate, source
# and well are one net
proc strap {inst} {
    global pin
    lassign $pin($inst.s) xs ys
    lassign $pin($inst.g) xg yg
    lassign $pin($inst.b) xb yb
    rect metal2 [expr {$xs-0.14}] $ys [expr {$xs+0.14}] $yg
    rect metal2 [expr {$xb-0.14}] [expr {$yg-0.16}] [expr {$xs+0.14}] [expr {$yg+0.16}]
    rect metal2 [expr {$xb-0.14}] $yg [expr {$xb+0.14}] $yb
}

# Run a metal2 stub from a pin to height y, with via2 there and, for a metal4
# line, via3 on top
proc stub {name y {layer metal3}} {
    global pin
    lassign $pin($name) x y0
    rect metal2 [expr {$x-0.14}] $y0 [expr {$x+0.14}] [expr {$y > $y0 ? $y + 0.19 : $y - 0.19}]
    via 2 $x $y
    if {$layer eq "metal4"} {via 3 $x $y}
}

# Draw a track at height y through the pins named and out to the x given
proc track {y pins {ends {}} {layer metal3} {width 0.4}} {
    global pin
    set xs $ends
    foreach name $pins {
        stub $name $y $layer
        lappend xs [lindex $pin($name) 0]
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
}

# Draw a vertical metal2 bus at x joining the heights given, with via2 at each
proc bus {x heights {width 0.5}} {
    foreach y $heights {via 2 $x $y}
    rect metal2 [expr {$x - $width / 2.0}] [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] \
        [expr {$x + $width / 2.0}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
}

proc label_on {name layer x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    label $name c $layer
}

# Place a MIM capacitor of side s with the generator's origin at (x, y)
proc mim {inst s x y} {
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $s l $s]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        {*}[sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]]
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell child 0 0 parent [nm $x] [nm $y]
    identify $inst
}

# Short a MIM's top plate to its bottom plate, for a dummy
proc short {s x y} {
    set h [expr {$s / 2.0}]
    rect metal4 [expr {$x + $h - 1.0}] [expr {$y - $h + 1.0}] [expr {$x + $h + 0.6}] [expr {$y + $h - 1.0}]
}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

set pitch_x 19.0
set pitch_y 24.0
set unit 15.66
set left_bus {LP -31.0 LN -33.0}
set sizes {U 15.66 F 13.89 T0 2.93 T1 4.21 T2 6.01 T3 8.57 T4 12.18 T5 12.17 D 15.66}

# Rows of one side: outer rows hold four units, inner rows five, and every row
# ends in the fixed part, trims or dummies. Units sit left of the rest, so their
# top-plate tabs cross no trim line.
set layout_of {
    outer_a {U U U U F T5 T5}
    inner_a {U U U U U T4 T2}
    inner_b {U U U U U T3 D}
    outer_b {U U U U T0 T1 D}
}
set rows {0 P outer_a 1 N outer_a 2 N inner_a 3 P inner_a 4 P inner_b 5 N inner_b 6 N outer_b 7 P outer_b}

# top-plate lines below each row, deepest first: units, then trims left to right
set line_y {-10.6 -9.6 -8.6}

# Fill the active slots: top plates tab down to their lines on metal4, bottom
# plates tab up to the row's metal3 line, which leaves to the left
foreach {k s kind} $rows {
    set y [expr {$k * $pitch_y}]
    set nets [list R$s]
    foreach item [dict get $layout_of $kind] {
        if {[string match T* $item] && [lsearch $nets T$s[string index $item 1]] < 0} {
            lappend nets T$s[string index $item 1]
        }
    }
    set first {}
    for {set j 0} {$j < 7} {incr j} {
        set item [lindex [dict get $layout_of $kind] $j]
        set size [dict get $sizes $item]
        set x [expr {$j * $pitch_x}]
        set h [expr {$size / 2.0}]
        mim C${s}_${k}_$j $size $x $y
        rect metal3 [expr {$x-0.5}] [expr {$y + $h}] [expr {$x+0.5}] [expr {$y + 10.2}]
        if {$item eq "D"} {short $size $x $y; continue}
        set net [expr {[string match T* $item] ? "T$s[string index $item 1]" : "R$s"}]
        set depth [lsearch $nets $net]
        set yl [lindex $line_y $depth]
        rect metal4 [expr {$x-1.5}] [expr {$y + $yl - 0.25}] [expr {$x-0.5}] [expr {$y - $h + 0.3}]
        if {![dict exists $first $net]} {dict set first $net [expr {$x - 1.5}]}
    }
    dict set lines $k $nets
    dict set line_start $k $first
    set x_left [dict get $left_bus L$s]
    rect metal3 [expr {$x_left - 0.5}] [expr {$y + 9.2}] [expr {6 * $pitch_x + 0.5}] [expr {$y + 10.2}]
    dict lappend left_lines L$s [expr {$y + 9.7}]
}

# Ring the array with dummy units tied to VSS through a metal2 ring under them
set ring_x [list [expr {-$pitch_x + 7.7}] [expr {7 * $pitch_x + 7.7}]]
set ring_y [list [expr {-$pitch_y}] [expr {8 * $pitch_y}]]
for {set j -1} {$j <= 7} {incr j} {
    for {set k -1} {$k <= 8} {incr k} {
        if {$j >= 0 && $j <= 6 && $k >= 0 && $k <= 7} continue
        set x [expr {$j * $pitch_x}]
        set y [expr {$k * $pitch_y}]
        mim CD_${k}_$j $unit $x $y
        short $unit $x $y
        via 2 [expr {$x + 7.7}] $y
    }
}
foreach x $ring_x {rect metal2 [expr {$x-0.5}] [lindex $ring_y 0] [expr {$x+0.5}] [lindex $ring_y 1]}
foreach y $ring_y {rect metal2 [lindex $ring_x 0] [expr {$y-0.5}] [lindex $ring_x 1] [expr {$y+0.5}]}

# ---------------------------------------------------------------------------
# Core side: one row of switches for each array row, fed by its top-plate lines
# ---------------------------------------------------------------------------

set gate_y {5.8 6.5 7.2 7.9 8.6 9.3}
set upper_y {-7.8 -7.0 -6.2 -5.4}
set lower_y {-11.4 -12.2 -13.0 -13.8}
set bus_x {}
set x_bus 200.0
foreach net {VSS VDD VCMI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3
             TRIMB4 TRIMB5 P1E P2E CH CHB SUMP SUMN} {
    dict set bus_x $net $x_bus
    set x_bus [expr {$x_bus + 1.0}]
}
set plate_bus {RP 145.0 RN 147.0}

# Place a trim slice for plate TX of bit i: switch to RX, switch to VCMI, clamp
proc slice {s i x y} {
    mos XS$s$i nfet_01v8_lvt $x $y 1 0.15 bottom
    mos XU$s$i nfet_01v8_lvt [expr {$x + 3.5}] $y 1 0.15 bottom
    mos XKT$s$i pfet_01v8 [expr {$x + 7.0}] $y 1 0.5
    strap XKT$s$i
    return [list T$s$i "XS$s$i.d XU$s$i.d XKT$s$i.d" R$s XS$s$i.s VCMI XU$s$i.s VDD XKT$s$i.s \
                VSS "XS$s$i.b XU$s$i.b" TRIM$i XS$s$i.g TRIMB$i XU$s$i.g]
}

# Place the plate switches of side s: to VCMI in phase 1, to INX1 in phase 2, clamp
proc plate {s x y} {
    mos XR1$s nfet_01v8_lvt $x $y 8 0.15 bottom
    mos XR2$s nfet_01v8_lvt [expr {$x + 3.5}] $y 8 0.15 bottom
    mos XKR$s pfet_01v8 [expr {$x + 7.0}] $y 8 0.5
    strap XKR$s
    return [list R$s "XR1$s.d XR2$s.d XKR$s.d" VCMI XR1$s.s IN${s}1 XR2$s.s VDD XKR$s.s \
                VSS "XR1$s.b XR2$s.b" P1E XR1$s.g P2E XR2$s.g]
}

# Place one half of chop_in: its straight switch on CH and crossed switch on CHB
proc chopper {s x y} {
    set straight [dict get {P SUMP N SUMN} $s]
    set crossed [dict get {P SUMN N SUMP} $s]
    mos XC1$s nfet_01v8_lvt $x $y 4 0.15 bottom
    mos XC2$s nfet_01v8_lvt [expr {$x + 3.5}] $y 4 0.15 bottom
    return [list IN${s}1 "XC1$s.d XC2$s.d" $straight XC1$s.s $crossed XC2$s.s \
                VSS "XC1$s.b XC2$s.b" CH XC1$s.g CHB XC2$s.g]
}

set core_rows {
    0 {{slice P 5}}
    1 {{slice N 5}}
    2 {{slice N 4} {slice N 2}}
    3 {{slice P 4} {slice P 2}}
    4 {{slice P 3} {plate P} {chopper P}}
    5 {{slice N 3} {plate N} {chopper N}}
    6 {{slice N 0} {slice N 1}}
    7 {{slice P 0} {slice P 1}}
    8 {{inverters}}
}

# Place the six trim-word inverters, each TRIMi to TRIMBi
proc inverters {x y} {
    set pins {}
    for {set i 0} {$i < 6} {incr i} {
        set xi [expr {$x + 8.0 * $i}]
        mos XIP$i pfet_01v8 $xi $y 0.84 0.15 bottom
        mos XIN$i nfet_01v8 [expr {$xi + 3.5}] $y 0.42 0.15 bottom
        lappend pins TRIMB$i "XIP$i.d XIN$i.d" TRIM$i "XIP$i.g XIN$i.g"
        lappend pins VDD "XIP$i.s XIP$i.b" VSS "XIN$i.s XIN$i.b"
    }
    return $pins
}

# Wire each row: plate lines on metal4 below it, other sources and drains on
# metal3 below it, gates above it
foreach {k parts} $core_rows {
    set y [expr {$k * $pitch_y}]
    set x 152.0
    set pins {}
    foreach part $parts {
        foreach {net names} [{*}$part $x $y] {dict lappend pins $net {*}$names}
        set x [expr {$x + 12.0}]
    }
    set row_lines [expr {[dict exists $lines $k] ? [dict get $lines $k] : {}}]
    set gate 0
    set drain 0
    set drain_y [concat $upper_y $lower_y]
    foreach net [dict keys $pins] {
        set names [dict get $pins $net]
        set depth [lsearch $row_lines $net]
        if {$depth >= 0} {
            set ends [list [dict get $line_start $k $net]]
            if {[dict exists $plate_bus $net]} {lappend ends [dict get $plate_bus $net]}
            track [expr {$y + [lindex $line_y $depth]}] $names $ends metal4 0.5
            continue
        }
        if {[lsearch -not -glob $names *.g] < 0} {
            set yt [expr {$y + [lindex $gate_y $gate]}]
            incr gate
        } else {
            set yt [expr {$y + [lindex $drain_y $drain]}]
            incr drain
        }
        track $yt $names [expr {[dict exists $bus_x $net] ? [dict get $bus_x $net] : {}}]
        dict lappend bus_heights $net $yt
    }
}

# Join the plate lines of each side on metal2, and the rows on the buses at the right
foreach {net x} $plate_bus {
    set heights {}
    foreach {k s kind} $rows {
        if {"R$s" ne $net} continue
        set yl [expr {$k * $pitch_y + [lindex $line_y 0]}]
        via 3 $x $yl
        lappend heights $yl
    }
    bus $x $heights
}
foreach {net x} $bus_x {
    if {$net in {VSS VDD}} continue
    set heights [dict get $bus_heights $net]
    bus $x $heights
    if {![string match TRIMB* $net]} {
        label_on $net metal2 $x [expr {([lindex $heights 0] + [lindex $heights 1]) / 2.0}]
    }
}
label_on INP1 metal3 170.0 [expr {4 * $pitch_y + [lindex $upper_y 3]}]
label_on INN1 metal3 170.0 [expr {5 * $pitch_y + [lindex $upper_y 3]}]

# ---------------------------------------------------------------------------
# HV side: level shifters above the HV transmission gates and chop_out
# ---------------------------------------------------------------------------

set gates_y 60.0
set shifter_pitch 22.0
set x_gates -123.0
set x_port [expr {$x_gates - 16.0}]
proc below {n} {expr {$::gates_y - 13.0 - 0.8 * $n}}
proc between {n} {expr {$::gates_y + 13.0 + 0.8 * $n}}
proc row {s} {expr {$::gates_y + 30.0 + $::shifter_pitch * $s}}
proc outputs {s n} {expr {[row $s] - 11.4 + 0.8 * $n}}
proc above {s n} {expr {[row $s] + 4.0 + 0.8 * $n}}
set hv_lines {HAH HAHB HBH HBHB CHDH CHDHB}
set jumper_x {}
set x_jumper [expr {$x_port + 4.0}]
foreach net [concat $hv_lines VBAT VSS VDD] {
    dict set jumper_x $net $x_jumper
    set x_jumper [expr {$x_jumper + 1.0}]
}

# Place the transmission gates, PMOS wells on their left plates, and chop_out
set gate_row {
    XO1 nfet_g5v0d10v5 10 O1N CHDH OUT1P VSS
    XO2 nfet_g5v0d10v5 10 O1P CHDH OUT1N VSS
    XO3 nfet_g5v0d10v5 10 O1N CHDHB OUT1N VSS
    XO4 nfet_g5v0d10v5 10 O1P CHDHB OUT1P VSS
    XNAP nfet_g5v0d10v5 10 VSHP HAH LP VSS
    XPAP pfet_g5v0d10v5 20 VSHP HAHB LP LP
    XNBP nfet_g5v0d10v5 10 VSHN HBH LP VSS
    XPBP pfet_g5v0d10v5 20 VSHN HBHB LP LP
    XNAN nfet_g5v0d10v5 10 VSHN HAH LN VSS
    XPAN pfet_g5v0d10v5 20 VSHN HAHB LN LN
    XNBN nfet_g5v0d10v5 10 VSHP HBH LN VSS
    XPBN pfet_g5v0d10v5 20 VSHP HBHB LN LN
}
set x $x_gates
set pins {}
foreach {inst type w drain gate source well} $gate_row {
    mos $inst $type $x $gates_y $w 0.5 bottom
    foreach net [list $drain $gate $source $well] term {d g s b} {dict lappend pins $net $inst.$term}
    set x [expr {$x + 7.0}]
}
set n 0
foreach net {VSS LP LN VSHP VSHN O1N O1P OUT1P OUT1N} {
    set ends [concat VSS [dict get $jumper_x VSS] $left_bus]
    set ends [expr {[dict exists $ends $net] ? [dict get $ends $net] : $x_port}]
    track [below $n] [dict get $pins $net] $ends
    incr n
}
foreach net $hv_lines {track [between [lsearch $hv_lines $net]] [dict get $pins $net] [dict get $jumper_x $net]}
foreach net {VSHP VSHN O1N O1P OUT1P OUT1N} {
    label_on $net metal3 [expr {$x_port + 0.5}] [below [lsearch {VSS LP LN VSHP VSHN O1N O1P OUT1P OUT1N} $net]]
}

# Place the three level shifters in rows above, each with its drain tracks below it
# (OUT OUTB X Y INB VSS VBAT VDD) and its gate and tie tracks above it (IN X Y INB
# VSS VBAT VDD), and join X, Y and INB across the row
set shifter {
    MPI pfet_01v8 1 0.15 0 INB IN VDD VDD
    MNI nfet_01v8 0.5 0.15 3.5 INB IN VSS VSS
    MN1 nfet_g5v0d10v5 4 0.5 10 X IN VSS VSS
    MN2 nfet_g5v0d10v5 4 0.5 15 Y INB VSS VSS
    MP1 pfet_g5v0d10v5 0.84 2 21.5 X Y VBAT VBAT
    MP2 pfet_g5v0d10v5 0.42 4 30.5 Y X VBAT VBAT
    MPO pfet_g5v0d10v5 4 0.5 38.5 OUT X VBAT VBAT
    MNO nfet_g5v0d10v5 2 0.5 43.5 OUT X VSS VSS
    MPB pfet_g5v0d10v5 4 0.5 49 OUTB Y VBAT VBAT
    MNB nfet_g5v0d10v5 2 0.5 54 OUTB Y VSS VSS
    MK1 nfet_g5v0d10v5 0.42 1 59 X Y VSS VSS
    MK2 nfet_g5v0d10v5 0.84 0.5 64 Y X VSS VSS
}
set links {X 17.8 Y 35.3 INB 6.75}
set supplies {VSS VBAT VDD}
set s 0
foreach {input out outb} {HA HAH HAHB HB HBH HBHB CHD CHDH CHDHB} {
    set local {}
    foreach {inst type w l dx drain gate source well} $shifter {
        mos $input$inst $type [expr {$x_gates + $dx}] [row $s] $w $l
        dict lappend local $drain:low $input$inst.d
        dict lappend local $source:low $input$inst.s
        dict lappend local $gate:high $input$inst.g
        dict lappend local $well:high $input$inst.b
    }
    foreach {net dx} $links {
        set n [lsearch {X Y INB} $net]
        set xl [expr {$x_gates + $dx}]
        bus $xl [list [outputs $s [expr {2 + $n}]] [above $s [expr {1 + $n}]]]
        track [outputs $s [expr {2 + $n}]] [dict get $local $net:low] $xl
        track [above $s [expr {1 + $n}]] [dict get $local $net:high] $xl
    }
    track [above $s 0] [dict get $local IN:high]
    label_on $input metal3 [expr {$x_gates + 1.75}] [above $s 0]
    foreach net [list $out $outb] key {OUT OUTB} n {0 1} {
        track [outputs $s $n] [dict get $local $key:low] [dict get $jumper_x $net]
        bus [dict get $jumper_x $net] [list [outputs $s $n] [between [lsearch $hv_lines $net]]]
    }
    foreach net $supplies {
        set n [lsearch $supplies $net]
        track [outputs $s [expr {5 + $n}]] [dict get $local $net:low] [dict get $jumper_x $net]
        track [above $s [expr {4 + $n}]] [dict get $local $net:high] [dict get $jumper_x $net]
        dict lappend supply_heights $net [outputs $s [expr {5 + $n}]] [above $s [expr {4 + $n}]]
    }
    incr s
}

# Join the supplies at the left end and take VSS and VDD down to the rails
set rail_vss -40.0
set rail_vdd -44.0
bus [dict get $jumper_x VBAT] [dict get $supply_heights VBAT]
label_on VBAT metal2 [dict get $jumper_x VBAT] [expr {([outputs 0 6] + [above 0 5]) / 2.0}]
bus [dict get $jumper_x VSS] [concat $rail_vss [below 0] [dict get $supply_heights VSS]]
bus [dict get $jumper_x VDD] [concat $rail_vdd [dict get $supply_heights VDD]]

# Ring the HV side with a substrate tap on VSS
set ring [list [expr {$x_port - 2.0}] [expr {[below 8] - 1.5}] -41.0 [expr {[above 2 6] + 1.5}]]
lassign $ring x1 y1 x2 y2
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.5}] $x1 [expr {$y2-0.5}] $x2 $y2 \
                        $x1 $y1 [expr {$x1+0.5}] $y2 [expr {$x2-0.5}] $y1 $x2 $y2] {
    rect psubdiff [expr {$a-0.12}] [expr {$b-0.12}] [expr {$c+0.12}] [expr {$d+0.12}]
    rect locali [expr {$a-0.08}] [expr {$b-0.08}] [expr {$c+0.08}] [expr {$d+0.08}]
    rect psubdiffcont $a $b $c $d
}
set x [dict get $jumper_x VSS]
rect metal1 [expr {$x-0.32}] [expr {$y1-0.03}] [expr {$x+0.32}] [expr {$y1+0.53}]
rect viali [expr {$x-0.25}] $y1 [expr {$x+0.25}] [expr {$y1+0.5}]
via 1 $x [expr {$y1+0.25}]

# Join the left plates to the HV side on metal2 at the array's edge
foreach {net x} $left_bus {
    bus $x [concat [below [lsearch {VSS LP LN} $net]] [dict get $left_lines $net]]
}

# ---------------------------------------------------------------------------
# Supply rails along the bottom, and the ports that remain
# ---------------------------------------------------------------------------

rect metal3 [expr {$x_port - 4.0}] [expr {$rail_vss-1.0}] 225.0 [expr {$rail_vss+1.0}]
rect metal3 [expr {$x_port - 4.0}] [expr {$rail_vdd-1.0}] 225.0 [expr {$rail_vdd+1.0}]
bus [dict get $bus_x VSS] [concat $rail_vss [dict get $bus_heights VSS]]
bus [dict get $bus_x VDD] [concat $rail_vdd [dict get $bus_heights VDD]]
bus [lindex $ring_x 0] [list $rail_vss [lindex $ring_y 0]] 1.0
label_on VSS metal3 222.0 $rail_vss
label_on VDD metal3 222.0 $rail_vdd

gds write front_end.gds
quit -noprompt
