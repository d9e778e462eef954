# device sizes: w, l and fingers of one unit; a device is as many units as the rows below give it
# (the schematic's mult and nf). A resistor unit is w, l and the segments of its snake.
set size(MB1)  {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MB1C) {sky130_fd_pr__pfet_01v8_lvt 4    1    1}
set size(MB2)  {sky130_fd_pr__nfet_01v8     4    1    1}
set size(MT1)  {sky130_fd_pr__nfet_01v8     4    1    1}
set size(MT2)  {sky130_fd_pr__nfet_01v8     4    1    1}
set size(M1)   {sky130_fd_pr__nfet_01v8_lvt 10   0.5  2}
set size(M2)   {sky130_fd_pr__nfet_01v8_lvt 10   0.5  2}
set size(RE)   {res 1    28.3  1}
set size(MP1)  {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MP2)  {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MC1)  {sky130_fd_pr__pfet_01v8_lvt 4    1    1}
set size(MC2)  {sky130_fd_pr__pfet_01v8_lvt 4    1    1}
set size(RL1)  {res 1    6.5   1}
set size(RL2)  {res 1    6.5   1}
set size(MXT)  {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MSM)  {sky130_fd_pr__nfet_01v8     1    2    1}
set size(MOT)  {sky130_fd_pr__pfet_01v8     4    2    1}
set size(RTO)  {res 1    6.3   1}
set size(MX1)  {sky130_fd_pr__pfet_01v8_lvt 2    0.65 5}
set size(MX1B) {sky130_fd_pr__pfet_01v8_lvt 2    0.65 5}
set size(MX2)  {sky130_fd_pr__pfet_01v8_lvt 2    0.65 5}
set size(MX2B) {sky130_fd_pr__pfet_01v8_lvt 2    0.65 5}
set size(MS1)  {sky130_fd_pr__nfet_01v8     4    1    1}
set size(MS2)  {sky130_fd_pr__nfet_01v8     4    1    1}
set size(MG1)  {sky130_fd_pr__nfet_01v8_lvt 10   0.5  2}
set size(MG2)  {sky130_fd_pr__nfet_01v8_lvt 10   0.5  2}
# RC1 and RC2 are two snakes each, in series, for the common centroid (the second contact head
# adds 0.6%); Magic takes 0.91 um off the drawn length at each bend, so a segment is 17.73 um.
set size(RC1)  {res 0.35 17.73 5}
set size(RC2)  {res 0.35 17.73 5}
set size(MCS1) {sky130_fd_pr__nfet_01v8     1    2    1}
set size(MCS2) {sky130_fd_pr__nfet_01v8     1    2    1}
set size(MXRT) {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MORT) {sky130_fd_pr__pfet_01v8     4    2    1}
set size(MSMR) {sky130_fd_pr__nfet_01v8     1    2    1}
set size(RTR)  {res 1    6.3   1}
set size(MXR)  {sky130_fd_pr__pfet_01v8_lvt 2    0.65 5}
set size(TS)   {sky130_fd_pr__pfet_01v8     0.5  12.3 1}
set size(TSW)  {sky130_fd_pr__pfet_01v8     0.42 0.15 1}

set pitch_track 0.7
set pitch_bus 0.8
set res_gap 1.6
set well_gap 2.0

set root [pwd]
# start from an empty folder: load would read back a previous run's cell
file delete -force build/layout
file mkdir build/layout
cd build/layout
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# paint helpers (um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# geometry of a generated cell, read back from the file Magic writes for it
proc shapes {def} {
    writeall force $def
    set fd [open $def.mag]
    set layer ""
    set out [dict create]
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                                          [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set out fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                                     [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fd
    return $out
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# one generated cell per size, shared by the devices of that size: its def and terminals
proc unit {name} {
    global size unitdef
    set key [join $size($name) _]
    if {[info exists unitdef($key)]} {return $unitdef($key)}
    box values 0 0 0 0
    lassign $size($name) device w l nf
    if {$device eq "res"} {
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 gen w $w wmax $w l $l nx $nf \
            snake [expr {$nf > 1}] guard 0
    } else {
        magic::gencell sky130::$device gen w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 \
            viagb 0 viagt 0 viagl 0 viagr 0
    }
    set def [instance list celldef gen]
    select cell gen
    delete
    set s [shapes $def]
    set all {}
    dict for {layer rects} $s {
        if {$layer ni {checkpaint properties fixed}} {set all [concat $all $rects]}
    }
    set info [dict create def $def bbox [bounds $all]]
    if {$device eq "res"} {
        # a narrow snake's heads stop at local interconnect: metal 1 is added where it is placed
        if {[dict exists $s viali]} {
            set contacts [dict get $s viali]
        } else {
            set contacts [dict get $s xpolycontact]
            dict set info bare 1
        }
        set top {}; set bottom {}
        foreach r $contacts {
            if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
        }
        dict set info top [bounds $top]
        dict set info bottom [bounds $bottom]
        dict set info ring [dict get $info bbox]
    } else {
        set contacts [dict get $s viali]
        set diff {}
        foreach layer {ndiff pdiff} {
            if {[dict exists $s $layer]} {set diff [concat $diff [dict get $s $layer]]}
        }
        set dy [bounds $diff]
        set strips {}; set gates {}
        foreach r $contacts {
            if {[lindex $r 1] > [lindex $dy 3]} {lappend gates $r} else {lappend strips $r}
        }
        dict set info strips [lsort -real -index 0 $strips]
        dict set info gates [lsort -real -index 0 $gates]
        dict set info diff $dy
        dict set info ring [dict get $s fixed]
    }
    set unitdef($key) $info
    return $info
}

proc place {def x y} {
    box position ${x}um ${y}um
    getcell $def child 0 0
}

# a drop: a metal1 wire from a terminal at (x, y) to the track of net in channel chan
proc drop {chan net x y} {
    global drops
    lappend drops($chan) [list $net $x $y]
}

# rows: each entry {device nets...}; MOS nets are {drain gate source bulk}, resistor nets {top bottom}
proc row {name entries} {
    global rows
    lappend rows [list $name $entries]
}

proc draw_row {index name entries y} {
    global well_gap res_gap
    set x 0.0
    set last_bulk ""
    set groups {}
    foreach entry $entries {
        set key [lindex $entry 0]
        set nets [lrange $entry 1 end]
        set info [unit $key]
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        if {[dict exists $info strips]} {
            set bulk [lindex $nets 3]
            if {$last_bulk ne "" && $bulk ne $last_bulk} {set x [expr {$x + $well_gap}]}
            set ox [expr {$x - $rx1}]
            if {$last_bulk ne $bulk} {
                lappend groups [list $bulk [expr {$ox + $rx1}] [expr {$ox + $rx2}]]
            } else {
                lset groups end 2 [expr {$ox + $rx2}]
            }
            set last_bulk $bulk
            place [dict get $info def] $ox $y
            lassign $nets drain gate source
            set i 0
            foreach s [dict get $info strips] {
                lassign $s a b c d
                set net [expr {$i % 2 == 0 ? $drain : $source}]
                drop "$index.below" $net [expr {$ox + ($a + $c) / 2}] [expr {$y + $b}]
                incr i
            }
            set gates [dict get $info gates]
            lassign [lindex $gates 0] a b c d
            lassign [lindex $gates end] e f g h
            rect metal1 [expr {$ox + $a - 0.06}] [expr {$y + $b - 0.03}] [expr {$ox + $g + 0.06}] [expr {$y + $h + 0.03}]
            drop "$index.above" $gate [expr {$ox + ($a + $c) / 2}] [expr {$y + $d}]
            set x [expr {$ox + $rx2}]
        } else {
            if {$last_bulk ne ""} {set x [expr {$x + $res_gap}]}
            set last_bulk res
            set ox [expr {$x - $rx1}]
            place [dict get $info def] $ox $y
            lassign $nets top bottom
            if {[dict exists $info bare]} {
                foreach head {top bottom} {
                    lassign [dict get $info $head] a b c d
                    set hx [expr {$ox + ($a + $c) / 2}]
                    rect mcon [expr {$hx - 0.085}] [expr {$y + $b + 0.1}] [expr {$hx + 0.085}] [expr {$y + $d - 0.1}]
                    rect metal1 [expr {$hx - 0.115}] [expr {$y + $b + 0.04}] [expr {$hx + 0.115}] [expr {$y + $d - 0.04}]
                }
            }
            lassign [dict get $info top] a b c d
            drop "$index.above" $top [expr {$ox + ($a + $c) / 2}] [expr {$y + $d}]
            lassign [dict get $info bottom] a b c d
            drop "$index.below" $bottom [expr {$ox + ($a + $c) / 2}] [expr {$y + $b}]
            set x [expr {$ox + $rx2}]
        }
    }

    # ring taps at both ends of each well or substrate group, dropped half a micron outside
    foreach g $groups {
        lassign $g bulk gx1 gx2
        foreach gx [list $gx1 $gx2] out {-0.5 0.5} {
            set jx [expr {$gx + $out}]
            rect mcon [expr {$gx - 0.085}] [expr {$y - 0.3}] [expr {$gx + 0.085}] [expr {$y + 0.3}]
            rect metal1 [expr {$gx - 0.115}] [expr {$y - 0.36}] [expr {$gx + 0.115}] [expr {$y + 0.36}]
            rect metal1 [expr {min($gx, $jx) - 0.115}] [expr {$y - 0.36}] [expr {max($gx, $jx) + 0.115}] [expr {$y - 0.13}]
            drop "$index.below" $bulk $jx [expr {$y - 0.3}]
        }
    }
    return $x
}

# the standard-cell row: kit inverters with a tap cell at each end; entries {A Y}
proc draw_cells {index entries y} {
    set x 0.0
    set cells [concat [list tap] $entries [list tap]]
    foreach entry $cells {
        if {$entry eq "tap"} {
            place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y
            drop "$index.above" vdd [expr {$x + 0.23}] [expr {$y + 2.72}]
            drop "$index.below" vss [expr {$x + 0.23}] [expr {$y}]
            set x [expr {$x + 0.46}]
            continue
        }
        lassign $entry a out
        place sky130_fd_sc_hd__inv_1 $x $y
        foreach {px net} [list 0.445 $a 0.905 $out] {
            set py [expr {$y + 1.19}]
            rect mcon [expr {$x + $px - 0.085}] [expr {$py - 0.085}] [expr {$x + $px + 0.085}] [expr {$py + 0.085}]
            via1 [expr {$x + $px}] $py
            set top [expr {$y + 3.4}]
            rect metal2 [expr {$x + $px - 0.1}] $py [expr {$x + $px + 0.1}] $top
            via1 [expr {$x + $px}] $top
            drop "$index.above" $net [expr {$x + $px}] $top
        }
        set x [expr {$x + 1.38}]
    }
    return $x
}

# channel tracks: nets that leave the channel run to the bus, the rest are packed
proc channel_tracks {chan} {
    global drops global_net
    set spans [dict create]
    foreach d $drops($chan) {
        lassign $d net x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set tracks {}
    set assign [dict create]
    foreach net [lsort [dict keys $spans]] {
        if {[info exists global_net($net)]} {
            lassign [dict get $spans $net] a b
            lappend tracks [list $b]
            dict set assign $net [llength $tracks]
        }
    }
    set locals {}
    foreach net [dict keys $spans] {
        if {![info exists global_net($net)]} {lappend locals [concat $net [dict get $spans $net]]}
    }
    foreach l [lsort -real -index 1 $locals] {
        lassign $l net a b
        set k 0
        set found 0
        foreach t $tracks {
            if {[lindex $t 0] + 0.8 < $a} {
                lset tracks $k [list $b]
                dict set assign $net [expr {$k + 1}]
                set found 1
                break
            }
            incr k
        }
        if {!$found} {
            lappend tracks [list $b]
            dict set assign $net [llength $tracks]
        }
    }
    return [list [llength $tracks] $assign $spans]
}

# stacks the rows with their channels, draws drops, tracks and the buses
proc build {top} {
    global rows drops global_net pitch_track pitch_bus bus_order
    array unset drops
    array unset global_net
    load $top -force

    # channels each net appears in; a net in more than one, or a port, runs to a bus
    set seen [dict create]
    set index 0
    foreach r $rows {
        lassign $r name entries
        foreach entry $entries {
            if {$name eq "cells"} {
                foreach net $entry {dict lappend seen $net "$index.above"}
                dict lappend seen vdd "$index.above"
                dict lappend seen vss "$index.below"
                continue
            }
            set nets [lrange $entry 1 end]
            if {[llength $nets] == 4} {
                lassign $nets drain gate source bulk
                foreach net [list $drain $source $bulk] {dict lappend seen $net "$index.below"}
                dict lappend seen $gate "$index.above"
            } else {
                dict lappend seen [lindex $nets 0] "$index.above"
                dict lappend seen [lindex $nets 1] "$index.below"
            }
        }
        incr index
    }
    foreach net $bus_order {set global_net($net) 1}
    dict for {net where} $seen {
        if {[llength [lsort -unique $where]] > 1} {set global_net($net) 1}
    }
    set nets $bus_order
    foreach net [lsort [array names global_net]] {
        if {$net ni $nets} {lappend nets $net}
    }

    # rows bottom to top, each above its lower channel
    set chans [dict create]
    set y 0.0
    set index 0
    foreach r $rows {
        lassign $r name entries
        if {$name eq "cells"} {
            set h0 -0.3; set h1 3.6
        } else {
            set h0 0.0; set h1 0.0
            foreach e $entries {
                set bb [dict get [unit [lindex $e 0]] bbox]
                set h0 [expr {min($h0, [lindex $bb 1])}]
                set h1 [expr {max($h1, [lindex $bb 3])}]
            }
        }
        set count {below 0 above 0}
        dict for {net where} $seen {
            foreach side {below above} {
                if {"$index.$side" in $where} {dict incr count $side}
            }
        }
        set c0 $y
        set y [expr {$y + ([dict get $count below] + 1) * $pitch_track + 0.8 - $h0}]
        if {$name eq "cells"} {
            draw_cells $index $entries $y
        } else {
            draw_row $index $name $entries $y
        }
        dict set chans "$index.below" [list $c0 [expr {$y + $h0 - 0.3}] down]
        set y [expr {$y + $h1 + 0.3}]
        set c1 [expr {$y + ([dict get $count above] + 1) * $pitch_track + 0.3}]
        dict set chans "$index.above" [list $y $c1 up]
        set y $c1
        incr index
    }
    set ytop $y

    # buses at the left edge
    set bx [expr {-2.0 - [llength $nets] * $pitch_bus}]
    set busx [dict create]
    foreach net $nets {
        dict set busx $net $bx
        rect metal3 [expr {$bx - 0.2}] 0 [expr {$bx + 0.2}] $ytop
        set bx [expr {$bx + $pitch_bus}]
    }

    # channels: tracks, then the drops onto them
    dict for {chan geometry} $chans {
        if {![info exists drops($chan)]} continue
        lassign $geometry c0 c1 dir
        lassign [channel_tracks $chan] ntracks assign spans
        set track_y [dict create]
        dict for {net k} $assign {
            if {$dir eq "down"} {
                set ty [expr {$c1 - $k * $pitch_track}]
            } else {
                set ty [expr {$c0 + $k * $pitch_track}]
            }
            lassign [dict get $spans $net] a b
            if {[info exists global_net($net)]} {
                set a [dict get $busx $net]
                via2 $a $ty
            }
            rect metal2 [expr {$a - 0.16}] [expr {$ty - 0.16}] [expr {$b + 0.16}] [expr {$ty + 0.16}]
            dict set track_y $net $ty
        }

        # pads closer than the metal1 spacing on one track are joined
        set xs [dict create]
        foreach d $drops($chan) {dict lappend xs [lindex $d 0] [lindex $d 1]}
        dict for {net list} $xs {
            set ty [dict get $track_y $net]
            set sorted [lsort -real $list]
            foreach x1 [lrange $sorted 0 end-1] x2 [lrange $sorted 1 end] {
                if {$x2 - $x1 < 0.5} {
                    rect metal1 $x1 [expr {$ty - 0.16}] $x2 [expr {$ty + 0.16}]
                }
            }
        }
        foreach d $drops($chan) {
            lassign $d net x yt
            set ty [dict get $track_y $net]
            if {$dir eq "down"} {
                rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$yt + 0.1}]
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.1}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
            }
            via1 $x $ty
        }
    }
    return [list $busx $ytop]
}

proc ports {busx ytop portlist} {
    set n 1
    foreach net [dict keys $busx] {
        set bx [dict get $busx $net]
        box values [expr {$bx - 0.2}]um [expr {$ytop - 1.0}]um [expr {$bx + 0.2}]um ${ytop}um
        label $net c metal3
        set i [lsearch $portlist $net]
        if {$i >= 0} {
            port make [expr {$i + 1}]
        }
    }
}

proc finish {top} {
    select top cell
    save $top
    gds write $top.gds
}

# a run of units: each letter of pattern names an entry of legend, {device nets...}
proc units {pattern legend} {
    set out {}
    foreach letter [split [string map {" " ""} $pattern] ""] {
        lappend out [dict get $legend $letter]
    }
    return $out
}

proc reverse {pattern} {
    return [string reverse [string map {" " ""} $pattern]]
}

# fold_stage1
set rows {}

# tails and feedback sinks, two rows point-symmetric about the array centre
set nmos {
    d {MT1 vss vss vss vss}
    b {MB2 nb nb vss vss}
    p {MT1 s1 nb vss vss}
    q {MT2 s2 nb vss vss}
    f {MS1 f1 nb vss vss}
    g {MS2 f2 nb vss vss}
}
set tails "pqqp pqqp pqqp pqqp pqqp"
row n1 [units "d f g $tails g f d" $nmos]
row n1 [units "d f b [reverse $tails] g d" $nmos]

# input pair and feedback common-gate pair, each common-centroid
row n2 [units "d A B B A G H H G d" {
    d {M1  vss vss vss vss}
    A {M1  a1 inp s1 vss}
    B {M2  a2 inn s2 vss}
    G {MG1 a2 nb f1 vss}
    H {MG2 a1 nb f2 vss}
}]

# level-shift sinks interdigitated, the reference sink stack at the ends
row n3 [units "d C MNNM MNNM MNNM MNNM M N S d" {
    d {MSM  vss vss vss vss}
    C {MCS1 c vbn cs vss}
    S {MCS2 cs vbn vss vss}
    M {MSM  m vbn vss vss}
    N {MSMR mr vbn vss vss}
}]

# loads interdigitated. RTO and RTR are one piece each, side by side: split for a common centroid,
# each would carry a second contact head, 10% more resistance than the schematic's, and the
# level shift would move by as much.
set loads [units "d 1 5 6 2 3 7 8 4 d" {
    d {RL1 vss vss}
    1 {RL1 v1 u1} 2 {RL1 t1 u1} 3 {RL1 t1 w1} 4 {RL1 vss w1}
    5 {RL2 v2 u2} 6 {RL2 t2 u2} 7 {RL2 t2 w2} 8 {RL2 vss w2}
}]
set shifts [units "d o r d" {
    d {RTO vss vss}
    o {RTO out m}
    r {RTR fref mr}
}]
set degeneration [units "d e d" {
    d {RE vss vss}
    e {RE s1 s2}
}]
row r1 [concat $loads $shifts $degeneration]

# RC1 and RC2 as two snakes each, in common centroid
row r2 [units "d a A B b d" {
    d {RC1 vss vss}
    a {RC1 v1 rc1} b {RC1 c rc1}
    A {RC2 v2 rc2} B {RC2 c rc2}
}]

# max pair and replica: five units a device do not fold about one point, so the odd unit of
# each sits next to the centre; the replica's wells (on mr) flank the pair's (on m)
set pair {
    d {MX1  m m m m}
    e {MXR  mr mr mr mr}
    A {MX1  f1 v1 m m}
    B {MX1B vss v1 m m}
    C {MX2  f2 v2 m m}
    D {MX2B vss v2 m m}
    R {MXR  vss c mr mr}
}
row px [units "e RRRRR e d ABCDACDCBA d" $pair]
row px [units "d ABCDDBDCBA d e RRRRR e" $pair]

set pmos {
    d {MP1  vdd vdd vdd vdd}
    c {MC1  vdd vdd vdd vdd}
    A {MP1  a1 vbp vdd vdd}
    B {MP2  a2 vbp vdd vdd}
    T {MXT  m vbp vdd vdd}
    R {MXRT mr vbp vdd vdd}
    O {MOT  out vbp vdd vdd}
    F {MORT fref vbp vdd vdd}
    M {MB1  nbc vbp vdd vdd}
    C {MB1C nb vbpc nbc vdd}
    1 {MC1  v1 vbpc a1 vdd}
    2 {MC2  v2 vbpc a2 vdd}
}
# folding sources, two rows point-symmetric; level-shift sources; folding cascodes
set sources "ABBA ABBA ABBA ABBA ABBA ABBA ABBA ABBA AB"
row p1 [units "d $sources d" $pmos]
row p1 [units "d [reverse $sources] d" $pmos]
row p2 [units "d M T OFFO OFFO OFFO OFFO OFFO OFFO R d" $pmos]
row p3 [units "c C 1221 1221 1221 1221 1221 12 c" $pmos]

set bus_order {inp inn out fref v1 v2 c vbn vbnc vbp vbpc vdd vss}
lassign [build fold_stage1] busx ytop
ports $busx $ytop $bus_order
finish fold_stage1

# trim_dac1
set rows {}

# unit sources: bit 3 on the outside, bit 0 and the half-step unit mirrored about the centre
set sources {
    d {TS vdd vdd vdd vdd}
    0 {TS c0 vbp vdd vdd}
    1 {TS c1 vbp vdd vdd}
    2 {TS c2 vbp vdd vdd}
    3 {TS c3 vbp vdd vdd}
    h {TS ch vbp vdd vdd}
}
row u [units "d 3231 0323 d" $sources]
row u [units "d 323h 1323 d" $sources]

row s [units "z abcdefghij z" {
    z {TSW vdd vdd vdd vdd}
    a {TSW ioutp t0b c0 vdd}  b {TSW ioutn t0 c0 vdd}
    c {TSW ioutp t1b c1 vdd}  d {TSW ioutn t1 c1 vdd}
    e {TSW ioutp t2b c2 vdd}  f {TSW ioutn t2 c2 vdd}
    g {TSW ioutp t3b c3 vdd}  h {TSW ioutn t3 c3 vdd}
    i {TSW ioutn halfb ch vdd}  j {TSW vss half ch vdd}
}]
row cells {{t0 t0b} {t1 t1b} {t2 t2b} {t3 t3b} {half halfb}}

set bus_order {t3 t2 t1 t0 half ioutp ioutn vbp vbpc vdd vss}
lassign [build trim_dac1] busx ytop
ports $busx $ytop $bus_order
finish trim_dac1

cd $root
quit -noprompt
