# drawing primitives shared by the leaf scripts; each script sources this file and calls begin and finish

set BUILD [file normalize [file join [file dirname [info script]] .. build layout]]

# work folder build/layout/CELL, with the generated device cells beside CELL.mag
proc begin {cell} {
    set out [file join $::BUILD $cell]
    file delete -force $out
    file mkdir $out
    cd $out
    set ::TOP $cell
    cellname create $cell
    catch {cellname delete (UNNAMED)}
    load $cell
}

# size for the Makefile's log check, then CELL.mag and build/layout/CELL.gds
proc finish {cell} {
    load $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts [format "%s: %.1f x %.1f um" $cell [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]
    writeall force
    gds write [file join .. $cell.gds]
    quit -noprompt
}

proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
    paint $layer
}
# via1 with metal1 and metal2 pads 0.26 wide and 0.32 tall (0.055 and 0.085 enclosure)
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# via2 with a metal2 pad 0.28 by 0.37 and a metal3 pad 0.33 square
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# via3 with a metal3 pad 0.42 by 0.32 and a metal4 pad 0.33 square
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# One generated cell a size, gate contact at the bottom only, no guard ring of its own (the rows
# have tap rings). Each is probed once for its metal1: the drain strip (west), the source strip
# (east) and the gate pad, the only metal1 across the cell's middle.
array set CELL {}
proc devcell {model w l} {
    global CELL
    set key $model/$w/$l
    if {![info exists CELL($key)]} {
        set name [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
        load $name
        set u [units]
        units microns
        box values -0.005um -500um 0.005um 500um
        select area metal1
        lassign [select bbox] gx1 gy1 gx2 gy2
        box values -500um ${gy1}um 500um ${gy2}um
        select area metal1
        lassign [select bbox] gx1 gy1 gx2 gy2
        box values -500um [expr {$gy2 + 0.05}]um 0 500um
        select area metal1
        lassign [select bbox] dx1 dy1 dx2 dy2
        box values 0 [expr {$gy2 + 0.05}]um 500um 500um
        select area metal1
        lassign [select bbox] sx1 sy1 sx2 sy2
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        select clear
        units {*}$u
        set CELL($key) [dict create name $name gx2 $gx2 gy [expr {($gy1 + $gy2) / 2.0}] \
            dx [expr {($dx1 + $dx2) / 2.0}] dy $dy1 sx [expr {($sx1 + $sx2) / 2.0}] sy $sy1 \
            bx1 $bx1 by1 $by1 bx2 $bx2 by2 $by2]
    }
    return $CELL($key)
}

# A tap strip of local interconnect over tap diffusion, with contacts, centred on a line.
# kind is psd (ptap to vss) or nsd (ntap to vin).
proc tapline {kind x1 y1 x2 y2} {
    set ct [expr {$kind eq "psd" ? "psc" : "nsc"}]
    if {$x1 == $x2} {
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $ct [expr {$x1 - 0.085}] [expr {$y1 + 0.215}] [expr {$x1 + 0.085}] [expr {$y2 - 0.215}]
        rect $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
    } else {
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $ct [expr {$x1 + 0.215}] [expr {$y1 - 0.085}] [expr {$x2 - 0.215}] [expr {$y1 + 0.085}]
        rect $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
    }
}

# One MIM array cell; probed for its outline and the lower left corner of its lower left unit.
proc capcell {w n} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx $n ny $n]
    load $name
    set u [units]
    units microns
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select area mimcap
    lassign [select bbox] cx1 cy1 cx2
    select clear
    units {*}$u
    # unit pitch along x, from the span of the MIM layer
    set pitch [expr {$n > 1 ? ($cx2 - $cx1 - $w) / ($n - 1) : 0}]
    return [dict create name $name n $n pitch $pitch bx1 $bx1 by1 $by1 bx2 $bx2 by2 $by2 cx1 $cx1 cy1 $cy1]
}

# stubs waiting for their channel: channel net x y (y is the via1 on the terminal's metal1)
set STUBS {}
# (no via1 where the stub starts on metal2 already)
proc stub {ch net x y {v1 1}} { lappend ::STUBS [list $ch $net $x $y $v1] }

# Place one device with its drain strip at xd and its gate pad centred on yb; nets are drain, gate
# and source (an empty gate net drops no gate stub). The gate pad is carried on metal1 east of the source
# strip, so that the three stubs stand at least 0.44 um apart whatever the length. Returns the device's
# extent, the next drain x, and the west end and stub x of the gate pad's metal1.
proc dev {ch name model w l xd yb nets} {
    set c [devcell $model $w $l]
    load $::TOP
    set ox [expr {$xd - [dict get $c dx]}]
    set oy [expr {$yb - [dict get $c gy]}]
    box values 0 0 0 0
    getcell [dict get $c name] child 0 0 parent [r5 $ox]um [r5 $oy]um
    identify $name
    set xs [expr {$ox + [dict get $c sx]}]
    set xg [expr {$xs + 0.6}]
    rect m1 [expr {$ox + [dict get $c gx2] - 0.05}] [expr {$yb - 0.115}] [expr {$xg + 0.13}] [expr {$yb + 0.115}]
    lassign $nets nd ng ns
    stub $ch $nd $xd [expr {$oy + [dict get $c dy] + 0.16}]
    if {$ng ne ""} { stub $ch $ng $xg $yb }
    stub $ch $ns $xs [expr {$oy + [dict get $c sy] + 0.16}]
    return [list [expr {$ox + [dict get $c bx1]}] [expr {$oy + [dict get $c by1]}] \
                 [expr {$ox + [dict get $c bx2]}] [expr {$oy + [dict get $c by2]}] [expr {$xs + 1.2}] \
                 [expr {$ox + [dict get $c gx2] - 0.05}] $xg]
}

# A row of devices left to right from x0, gate pads on yb. Items are {name model w l d g s}, or
# {gap um}, or {tap} for a tap column across the row (drawn once the row's height is known).
# Returns the row's extent and the x of each tap column.
proc row {ch x0 yb items} {
    set xd $x0
    set ext [list 1e9 1e9 -1e9 -1e9]
    set taps {}
    foreach it $items {
        switch -- [lindex $it 0] {
            gap { set xd [expr {$xd + [lindex $it 1]}] }
            tap { lappend taps [expr {$xd + 0.4}]; set xd [expr {$xd + 2.0}] }
            default {
                lassign $it name model w l nd ng ns
                lassign [dev $ch $name $model $w $l $xd $yb [list $nd $ng $ns]] x1 y1 x2 y2 xd
                set ext [list [expr {min([lindex $ext 0], $x1)}] [expr {min([lindex $ext 1], $y1)}] \
                              [expr {max([lindex $ext 2], $x2)}] [expr {max([lindex $ext 3], $y2)}]]
            }
        }
    }
    return [list $ext $taps]
}


# A ring on the rectangle, with one stub from its bottom (or top) side at xs to the net's track.
proc tapring {ch kind net x1 y1 x2 y2 xs {side bottom}} {
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2
    tapline $kind $x2 $y1 $x2 $y2
    set ys [expr {$side eq "top" ? $y2 : $y1}]
    rect mcon [expr {$xs - 0.085}] [expr {$ys - 0.085}] [expr {$xs + 0.085}] [expr {$ys + 0.085}]
    stub $ch $net $xs $ys
}


# Tracks of a channel, top down from ytop, 0.7 um apart, in the order given.
proc channel {ch ytop nets} {
    set k 0
    foreach n $nets {
        set ::TRACK($ch,$n) [expr {$ytop - 0.5 - 0.7 * $k}]
        set ::XMIN($ch,$n) 1e9
        set ::XMAX($ch,$n) -1e9
        incr k
    }
}
proc reach {ch net x} {
    if {![info exists ::TRACK($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ::XMIN($ch,$net) [expr {min($::XMIN($ch,$net), $x)}]
    set ::XMAX($ch,$net) [expr {max($::XMAX($ch,$net), $x)}]
}
# Every stub: via1 on the terminal, metal2 down to the track, via2 onto it.
proc drawstubs {} {
    foreach s $::STUBS {
        lassign $s ch net x y v1
        reach $ch $net $x
        set yt $::TRACK($ch,$net)
        if {$v1} { via1 $x $y }
        rect m2 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
        via2 $x $yt
    }
}
# Spine lines: metal2 at x across every channel that holds the net, with a via2 onto each track.
proc spine {x net chans} {
    set ys {}
    foreach ch $chans {
        reach $ch $net $x
        lappend ys $::TRACK($ch,$net)
        via2 $x $::TRACK($ch,$net)
    }
    rect m2 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}
proc drawtracks {} {
    foreach key [array names ::TRACK] {
        lassign [split $key ,] ch net
        if {$::XMIN($key) > $::XMAX($key)} { error "track $net in channel $ch has nothing on it" }
        set y $::TRACK($key)
        set x2 [expr {max($::XMAX($key), $::XMIN($key) + 0.5)}]
        rect m3 [expr {$::XMIN($key) - 0.165}] [expr {$y - 0.165}] [expr {$x2 + 0.165}] [expr {$y + 0.165}]
    }
}

# poly resistor strips from the kit's generator, size 0p35 or 0p69 and so on, probed in um
proc rescell {size w l n} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$size w $w l $l nx $n m 1 guard 1]
    load $name
    set u [units]
    units microns
    select top cell
    select area ppolyres
    lassign [select bbox] rx1 ry1 rx2 ry2
    select top cell
    select area metal1
    lassign [select bbox] mx1 my1 - my2
    select top cell
    select area locali
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    units {*}$u
    set x0 [expr {$rx1 + $w / 2.0}]
    return [dict create name $name x0 $x0 pitch [expr {($rx2 - $rx1 - $w) / ($n - 1)}] \
        pad [expr {$x0 - $mx1}] ry1 $ry1 ry2 $ry2 my1 $my1 my2 $my2 gx1 $gx1 gy1 $gy1 gy2 $gy2]
}

# runs of neighbouring pads, by net
proc runs {nets} {
    set out [dict create]
    set i 0
    foreach n $nets {
        if {[dict exists $out $n] && [lindex [dict get $out $n] end end] == $i - 1} {
            set r [dict get $out $n]
            lset r end [concat [lindex $r end] $i]
            dict set out $n $r
        } else {
            dict lappend out $n [list $i]
        }
        incr i
    }
    return $out
}

# One end of the strips, north (side 1) or south (side -1). A net with more than one run of pads
# gets a metal2 track past the guard ring. The ring is tied only by the mcons of the vss stubs.
proc wireend {side nets} {
    global STRIPS
    set pitch [dict get $STRIPS pitch]
    set pad [dict get $STRIPS pad]
    if {$side > 0} {
        set yp [dict get $STRIPS my2]
        set yin [expr {[dict get $STRIPS ry2] + 0.1}]
        set yring [expr {[dict get $STRIPS gy2] - 0.085}]
    } else {
        set yp [dict get $STRIPS my1]
        set yin [expr {[dict get $STRIPS ry1] - 0.1}]
        set yring [expr {[dict get $STRIPS gy1] + 0.085}]
    }
    set ytrack [expr {$yring + $side * 0.9}]
    set tracks [dict create]
    dict for {net pieces} [runs $nets] {
        foreach run $pieces {
            set xa [expr {[dict get $STRIPS x0] + [lindex $run 0] * $pitch}]
            set xb [expr {[dict get $STRIPS x0] + [lindex $run end] * $pitch}]
            if {[llength $run] > 1} {
                rect m1 [expr {$xa - $pad}] [expr {min($yin, $yp)}] [expr {$xb + $pad}] [expr {max($yin, $yp)}]
            }
        }
        if {[llength $pieces] < 2} { continue }
        dict set tracks $net $ytrack
        set xs {}
        foreach run $pieces {
            set x [expr {[dict get $STRIPS x0] + [lindex $run 0] * $pitch}]
            lappend xs $x
            set y0 [expr {$yp - $side * 0.5}]
            rect m1 [expr {$x - 0.15}] [expr {min($y0, $ytrack)}] [expr {$x + 0.15}] [expr {max($y0, $ytrack)}]
            via1 $x $ytrack
            if {$net eq "vss"} {
                rect mcon [expr {$x - 0.085}] [expr {$yring - 0.085}] [expr {$x + 0.085}] [expr {$yring + 0.085}]
            }
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$ytrack - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$ytrack + 0.16}]
        set ytrack [expr {$ytrack + $side * 0.7}]
    }
    return [list $tracks $ytrack]
}

# Row of devices {name model w l d g s} or gaps {gap um}, left to right from x0. A gate net
# marked with a star joins its neighbours' gates on a metal1 strap 0.7 um below the pads, with one stub at the
# strap's west end. Stubs of the nets in up leave the row upwards from the top of their strips. A net in
# local joins two neighbouring strips across the gap on metal1 and has no stub.
proc strapped_row {ch x0 yb items {up {}} {local {}}} {
    set drop 0.7
    set xd $x0
    set ext [list 1e9 1e9 -1e9 -1e9]
    set run {}
    set first [llength $::STUBS]
    lappend items {end}
    foreach it $items {
        set strapped [expr {[llength $it] == 7 && [string index [lindex $it 5] end] eq "*"}]
        if {!$strapped && $run ne ""} {
            lassign $run net xstub pads
            foreach gx $pads {
                rect m1 [expr {$gx - 0.165}] [expr {$yb - $drop - 0.2}] [expr {$gx - 0.025}] $yb
            }
            rect m1 [expr {[lindex $pads 0] - 0.165}] [expr {$yb - $drop - 0.2}] \
                    [expr {[lindex $pads end] - 0.025}] [expr {$yb - $drop}]
            stub $ch $net $xstub $yb
            set run {}
        }
        switch -- [lindex $it 0] {
            end { continue }
            gap {
                set xd [expr {$xd + [lindex $it 1]}]
                continue
            }
        }
        lassign $it name model w l nd ng ns
        set gate [expr {$strapped ? "" : $ng}]
        set mark [llength $::STUBS]
        set drain $xd
        lassign [dev $ch $name $model $w $l $xd $yb [list $nd $gate $ns]] x1 y1 x2 y2 xd gx xg
        for {set i $mark} {$i < [llength $::STUBS]} {incr i} {
            lassign [lindex $::STUBS $i] - net - y
            if {$y != $yb && $net in $up} { lset ::STUBS $i 3 [expr {$y + $w - 0.32}] }
            if {$y != $yb && $net in $local} { lset ::STUBS $i 3 [expr {$y + ($w - 0.32) / 2.0}] }
        }
        if {$strapped} {
            set net [string trimright $ng *]
            if {$run eq ""} { set run [list $net $xg {}] }
            lset run 2 [list {*}[lindex $run 2] $gx]
            if {$nd eq $net} {
                set ::STUBS [lreplace $::STUBS $mark $mark]
                rect m1 [expr {$drain - 0.115}] [expr {$yb - $drop - 0.1}] [expr {$drain + 0.115}] [expr {$yb + 0.4}]
                rect m1 [expr {$drain - 0.115}] [expr {$yb - $drop - 0.1}] $gx [expr {$yb + 0.115}]
            }
        }
        set ext [list [expr {min([lindex $ext 0], $x1)}] [expr {min([lindex $ext 1], $y1)}] \
                      [expr {max([lindex $ext 2], $x2)}] [expr {max([lindex $ext 3], $y2)}]]
    }

    # local nets bridged across the gap between neighbours
    set kept [lrange $::STUBS 0 [expr {$first - 1}]]
    set joins [dict create]
    foreach s [lrange $::STUBS $first end] {
        lassign $s - net x y
        if {$net in $local} {
            dict lappend joins $net [list $x $y]
        } else {
            lappend kept $s
        }
    }
    set ::STUBS $kept
    dict for {net ends} $joins {
        if {[llength $ends] != 2} { error "local net $net has [llength $ends] ends" }
        lassign $ends a b
        set y [lindex $a 1]
        rect m1 [expr {min([lindex $a 0], [lindex $b 0]) - 0.115}] [expr {$y - 0.16}] \
                [expr {max([lindex $a 0], [lindex $b 0]) + 0.115}] [expr {$y + 0.16}]
    }
    return $ext
}
