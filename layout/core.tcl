# The core drawn in Magic: ea1, ea2, mf2, the trim DAC, the compensation capacitors and the core's
# transmission gates, from the kit's device generators, with every wire placed here.
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# It writes build/layout/core/core.mag (with the generated device cells beside it) and build/layout/core.gds.
#
# Floorplan, from the bottom:
#   channel N   metal3 tracks, one a net, for the nmos row and the DAC
#   nmos row    ea1's loads with the replicas of ea2 and mf2 in one row with dummies, then the other nmos
#   channel P   metal3 tracks for the pmos row
#   pmos row    the input pair ABBA with dummies, in its own ntap ring, then the other pmos, in one nwell
#   channel C   metal3 tracks for the capacitors
#   capacitors  C1 and C2 as 2 x 2 arrays of MIM units, and mf2's coupling and quiet capacitors
# The DAC stands right of the rows: its units, diodes and dummies in one row stacked along y, in a ptap
# ring, with their drains on metal2 lines that drop into channel N.
# The spine, left of the rows, carries on metal2 every net that more than one channel holds.
# Devices keep their gate contact at the bottom; a device's drain, source and gate each drop a metal2
# stub to their net's track in the channel below the row. Metal1 stays inside a device, metal2 runs
# vertically, metal3 horizontally, metal4 only from a capacitor's top plate to its track.

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- capacitors from the kit's generator

# Place a MIM array with its outline's lower left corner at x y. The generator joins each column's
# units; each column's top plate drops on metal4 to the track of ntop and its bottom plate on metal3
# to the track of nbot (the nearest track), and the tracks join the columns.
proc cap {name w n x y ntop nbot} {
    set c [capcell $w $n]
    load core
    set ox [expr {$x - [dict get $c bx1]}]
    set oy [expr {$y - [dict get $c by1]}]
    box values 0 0 0 0
    getcell [dict get $c name] child 0 0 parent [r5 $ox]um [r5 $oy]um
    identify $name
    set yt $::TRACK(C,$ntop)
    set yb $::TRACK(C,$nbot)
    for {set i 0} {$i < $n} {incr i} {
        set xm [expr {$ox + [dict get $c cx1] + $i * [dict get $c pitch]}]
        set xt [expr {$xm + 2.0}]
        rect m4 [expr {$xt - 0.25}] $yt [expr {$xt + 0.25}] [expr {$oy + [dict get $c cy1] + 1.0}]
        via3 $xt $yt
        reach C $ntop $xt
        set xb [expr {$xm + 0.3}]
        rect m3 [expr {$xb - 0.5}] [expr {$yb - 0.165}] [expr {$xb + 0.5}] [expr {$y + 1.5}]
        reach C $nbot $xb
    }
    return [expr {$ox + [dict get $c bx2]}]
}

# ---------------------------------------------------------------- the zero's resistor

# Two strips of the kit's poly resistor in series, joined by metal1 across their north pads, with the
# cell's lower left corner at x y. The south pads drop to the tracks of na and nb, and the guard ring
# to vss.
proc zerores {l x y na nb} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l $l nx 2 m 1 guard 1]
    load $name
    set u [units]
    units microns
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select area ppolyres
    lassign [select bbox] rx1 ry1 rx2 ry2
    select top cell
    select area metal1
    lassign [select bbox] mx1 my1 mx2 my2
    select top cell
    select area locali
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    units {*}$u
    load core
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [r5 $ox]um [r5 $oy]um
    identify XRz
    set xa [expr {$ox + $rx1 + 0.345}]
    set xb [expr {$ox + $rx2 - 0.345}]
    set pad [expr {$xa - $ox - $mx1}]
    rect m1 [expr {$xa - $pad}] [expr {$oy + $ry2 + 0.1}] [expr {$xb + $pad}] [expr {$oy + $my2}]
    set yp [expr {$oy + $my1 + 0.4}]
    stub C $na $xa $yp
    stub C $nb $xb $yp
    set xr [expr {($xa + $xb) / 2.0}]
    set yr [expr {$oy + $gy1 + 0.085}]
    rect mcon [expr {$xr - 0.085}] [expr {$yr - 0.085}] [expr {$xr + 0.085}] [expr {$yr + 0.085}]
    stub C vss $xr $yr
    return [expr {$ox + $bx2}]
}

# ---------------------------------------------------------------- the DAC

# Units, diodes and dummies in one row stacked along y, 1.5 um apart, every one w 0.5 l 20.
# Drains step west on metal1 to their net's metal2 line; sources share one metal2 line on their
# strips; gates land on a metal2 line over the gate pads, dref for units and diodes, vss for dummies.
# Every line drops into channel N.
proc dac {x0 y0 order} {
    set c [devcell sky130_fd_pr__nfet_01v8 0.5 20]
    load core
    set drains {vss dref sh s0 s1 s2 s3 s4}
    set xline [dict create]
    set k 0
    foreach n $drains {
        dict set xline $n [expr {$x0 + 0.7 * $k}]
        incr k
    }
    set xd [expr {$x0 + 0.7 * $k + 0.6}]
    set ox [expr {$xd - [dict get $c dx]}]
    set xs [expr {$ox + [dict get $c sx]}]
    set xgd [expr {$ox - 3.0}]
    set xgv [expr {$ox + 3.0}]
    set ytop $y0
    set i 0
    foreach item $order {
        lassign $item nd ng
        set yb [expr {$y0 + 1.5 * $i}]
        set oy [expr {$yb - [dict get $c gy]}]
        box values 0 0 0 0
        getcell [dict get $c name] child 0 0 parent [r5 $ox]um [r5 $oy]um
        identify Xu$i
        set yv [expr {$oy + [dict get $c dy] + 0.16}]
        rect m1 [expr {[dict get $xline $nd] - 0.13}] [expr {$yv - 0.16}] $xd [expr {$yv + 0.16}]
        via1 [dict get $xline $nd] $yv
        via1 $xs [expr {$oy + [dict get $c sy] + 0.16}]
        via1 [expr {$ng eq "dref" ? $xgd : $xgv}] $yb
        set ytop [expr {$oy + [dict get $c by2]}]
        incr i
    }
    set ylast [expr {$y0 + 1.5 * ($i - 1)}]
    foreach n $drains {
        set x [dict get $xline $n]
        rect m2 [expr {$x - 0.1}] [expr {$y0 - 1.0}] [expr {$x + 0.1}] [expr {$ylast + 0.5}]
        stub N $n $x [expr {$y0 - 1.0}] 0
    }
    foreach {x n} [list $xs vss $xgd dref $xgv vss] {
        rect m2 [expr {$x - 0.1}] [expr {$y0 - 1.0}] [expr {$x + 0.1}] [expr {$ylast + 0.5}]
        stub N $n $x [expr {$y0 - 1.0}] 0
    }
    return [list [expr {$x0 - 0.3}] [expr {$y0 + [dict get $c by1] - [dict get $c gy]}] \
                 [expr {$ox + [dict get $c bx2]}] $ytop]
}

# ---------------------------------------------------------------- the core

begin core
set nf sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set pf sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# tracks of each channel, top down
set NETS(N) {vss mid n1 ta push foot pull pg g2 nb qr ref tie eq cbn cal_b cal fb inp vref n1c
             dref sh s0 s1 s2 s3 s4 trim0 trim1 trim2 trim3 trim4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
             sensed hyst lift_b rise boost}
set NETS(P) {vin tail pb ta inp vref n1 mid g2 push pg pull q qr tie quiet ref dref eq_b cbn cal cal_b fb n1c
             sensed lift_b lift rise boost}
set NETS(C) {vout cbn n1c pg q quiet vss vin rise c2t}
# nets that more than one channel holds, on the spine from x = 1 um
set SPINE {ta inp vref n1 mid g2 push pg pull qr tie ref dref cbn cal cal_b fb n1c q quiet vss
           sensed lift_b rise boost vin}
set x0 [expr {1.0 + 0.7 * [llength $SPINE] + 2.0}]

# channel N at the bottom
set yN [expr {0.5 + 0.7 * ([llength $NETS(N)] - 1) + 0.6}]
channel N $yN $NETS(N)

# nmos row: ea1's loads ABBA by pairs with ea2's and mf2's replicas beside them and a dummy at each
# end, all one size, then the other nmos; every bulk on the ptap ring (vss)
set yb [expr {$yN + 0.5 + 0.6 + 0.2}]
lassign [row N $x0 $yb [list \
    [list Xdn1 $nl 1 2 vss vss vss] \
    [list Xcs  $nl 1 2 mid n1 vss] \
    [list Xla1 $nl 1 2 ta ta vss] \
    [list Xlb1 $nl 1 2 n1 ta vss] \
    [list Xlb2 $nl 1 2 n1 ta vss] \
    [list Xla2 $nl 1 2 ta ta vss] \
    [list Xla3 $nl 1 2 ta ta vss] \
    [list Xlb3 $nl 1 2 n1 ta vss] \
    [list Xlb4 $nl 1 2 n1 ta vss] \
    [list Xla4 $nl 1 2 ta ta vss] \
    [list Xmi  $nl 1 2 push n1 foot] \
    [list Xdn2 $nl 1 2 vss vss vss] \
    [list gap 0.6] \
    [list Xnd  $nl 1 2 pull pull vss] \
    [list Xno1 $nl 1 2 pg pull vss] \
    [list Xno2 $nl 1 2 pg pull vss] \
    [list Xsink1 $nf 1 3.2 pg nb vss] \
    [list Xsink2 $nf 1 3.2 pg nb vss] \
    [list Xsk  $nf 1 4 g2 nb vss] \
    [list Xqs  $nf 1 4 qr nb vss] \
    [list Xr   $nf 1 4 ref nb vss] \
    [list Xqi  $nf 0.5 20 tie nb vss] \
    [list Xen  $nf 0.42 0.15 n1 eq ta] \
    [list Xcnn $nf 0.42 0.15 cbn cal_b n1] \
    [list Xctn $nf 0.42 0.15 cbn cal ta] \
    [list Xsn  $nf 0.42 0.15 pull cal vss] \
    [list Xif  $nf 1 0.15 foot cal_b vss] \
    [list Xsfbn $nf 1 0.15 fb cal_b inp] \
    [list Xsrefn $nf 1 0.15 vref cal inp] \
    [list Xsc1n $nf 1 0.15 n1c cal_b n1] \
    [list Xsg2n $nf 1 0.15 g2 cal_b pg] \
    [list Xsh  $nf 0.42 0.15 sh cal ta] \
    [list Xst0 $nf 0.42 0.15 s0 trim0 n1] \
    [list Xsa0 $nf 0.42 0.15 s0 trim_b0 ta] \
    [list Xst1 $nf 0.42 0.15 s1 trim1 n1] \
    [list Xsa1 $nf 0.42 0.15 s1 trim_b1 ta] \
    [list Xst2 $nf 0.42 0.15 s2 trim2 n1] \
    [list Xsa2 $nf 0.42 0.15 s2 trim_b2 ta] \
    [list Xst3 $nf 0.42 0.15 s3 trim3 n1] \
    [list Xsa3 $nf 0.42 0.15 s3 trim_b3 ta] \
    [list Xst4 $nf 0.42 0.15 s4 trim4 n1] \
    [list Xsa4 $nf 0.42 0.15 s4 trim_b4 ta] \
    [list Xlr1 $nf 1 8 sensed nb vss] \
    [list Xlr2 $nf 1 8 hyst nb vss] \
    [list Xlh  $nf 0.42 0.15 sensed lift_b hyst] \
    [list Xlk  $nf 0.42 4 sensed sensed vss] \
    [list Xli  $nf 1 1 lift_b sensed vss] \
    [list Xrd  $nl 1 2 rise rise vss] \
    [list Xrc1 $nl 1 2 boost rise vss] \
    [list Xrc2 $nl 1 2 boost rise vss] \
    [list Xrc3 $nl 1 2 boost rise vss] \
    [list Xrc4 $nl 1 2 boost rise vss] \
    [list Xrp  $nl 1 0.5 push nb boost] ]] nrow ntaps
lassign $nrow nx1 ny1 nx2 ny2
set nring [list [expr {$nx1 - 0.6}] [expr {$ny1 - 0.6}] [expr {$nx2 + 0.6}] [expr {$ny2 + 0.6}]]
tapring N psd vss {*}$nring [expr {$nx1 - 0.3}]

# channel P
set yP [expr {[lindex $nring 3] + 0.5 + 0.5 + 0.7 * ([llength $NETS(P)] - 1) + 0.6}]
channel P $yP $NETS(P)

# pmos row: the input pair ABBA with a dummy at each end, in a ring of its own made by the row's
# ring and a tap column, then the tail, ea2, mf2, the DAC's reference and the switches; one nwell, bulks on vin
set yb [expr {$yP + 0.5 + 0.6 + 0.25}]
lassign [row P $x0 $yb [list \
    [list Xdp1 $pl 20 1 vin vin vin] \
    [list Xma1 $pl 20 1 ta inp tail] \
    [list Xmb1 $pl 20 1 n1 vref tail] \
    [list Xmb2 $pl 20 1 n1 vref tail] \
    [list Xma2 $pl 20 1 ta inp tail] \
    [list Xdp2 $pl 20 1 vin vin vin] \
    [list tap] \
    [list Xmt1 $pf 2 4 tail pb vin] \
    [list Xmt2 $pf 2 4 tail pb vin] \
    [list Xmt3 $pf 2 4 tail pb vin] \
    [list Xmt4 $pf 2 4 tail pb vin] \
    [list Xpd  $pl 2 1 mid mid vin] \
    [list Xpo  $pl 2 1 g2 mid vin] \
    [list Xfpd $pl 2 1 push push vin] \
    [list Xfpo1 $pl 2 1 pg push vin] \
    [list Xfpo2 $pl 2 1 pg push vin] \
    [list Xq1  $pl 1 1 pull q vin] \
    [list Xq2  $pl 1 1 pull q vin] \
    [list Xq3  $pl 1 1 pull q vin] \
    [list Xq4  $pl 1 1 pull q vin] \
    [list Xqr1 $pl 1 1 qr qr vin] \
    [list Xqr2 $pl 1 1 qr qr vin] \
    [list Xqr3 $pl 1 1 qr qr vin] \
    [list Xqr4 $pl 1 1 qr qr vin] \
    [list Xqd  $pl 4 1 tie tie qr] \
    [list Xqb  $pl 0.42 20 q tie qr] \
    [list Xquiet $pl 0.42 20 quiet tie qr] \
    [list Xcancel1 $pl 1 1 pg quiet vin] \
    [list Xcancel2 $pl 1 1 pg quiet vin] \
    [list Xcancel3 $pl 1 1 pg quiet vin] \
    [list Xcancel4 $pl 1 1 pg quiet vin] \
    [list Xcancel5 $pl 1 1 pg quiet vin] \
    [list Xcancel6 $pl 1 1 pg quiet vin] \
    [list Xcancel7 $pl 1 1 pg quiet vin] \
    [list Xcancel8 $pl 1 1 pg quiet vin] \
    [list Xrp1 $pf 2 4 ref ref vin] \
    [list Xrp2 $pf 2 4 ref ref vin] \
    [list Xrc  $pf 2 4 dref ref vin] \
    [list Xep  $pf 0.42 0.15 n1 eq_b ta] \
    [list Xcnp $pf 0.42 0.15 cbn cal n1] \
    [list Xctp $pf 0.42 0.15 cbn cal_b ta] \
    [list Xsp  $pf 0.42 0.15 push cal_b vin] \
    [list Xsq  $pf 0.42 0.15 q cal_b qr] \
    [list Xsfbp $pf 1 0.15 fb cal inp] \
    [list Xsrefp $pf 1 0.15 vref cal_b inp] \
    [list Xsc1p $pf 1 0.15 n1c cal n1] \
    [list Xsg2p $pf 1 0.15 g2 cal pg] \
    [list Xsquiet $pf 0.42 0.15 quiet cal_b qr] \
    [list Xls  $pl 1 1 sensed quiet vin] \
    [list Xlu  $pf 2 4 lift_b pb vin] \
    [list Xlc  $pf 1 8 lift pb vin] \
    [list Xlq  $pf 0.42 1 quiet lift_b lift] \
    [list Xlp  $pf 0.42 1 q lift_b lift] \
    [list Xrb  $pf 0.5 20 rise pb vin] \
    [list Xrs  $pf 2 4 boost pb vin] ]] prow ptaps
lassign $prow px1 py1 px2 py2
set pring [list [expr {$px1 - 0.6}] [expr {$py1 - 0.6}] [expr {$px2 + 0.6}] [expr {$py2 + 0.6}]]
tapring P nsd vin {*}$pring [expr {$px1 - 0.3}]
foreach x $ptaps { tapline nsd $x [lindex $pring 1] $x [lindex $pring 3] }
rect nwell [expr {[lindex $pring 0] - 0.4}] [expr {[lindex $pring 1] - 0.4}] \
           [expr {[lindex $pring 2] + 0.4}] [expr {[lindex $pring 3] + 0.4}]

# channel C and the capacitors above it
set yC [expr {[lindex $pring 3] + 0.4 + 1.0 + 0.5 + 0.7 * ([llength $NETS(C)] - 1) + 0.6}]
channel C $yC $NETS(C)
set yc [expr {$yC + 0.8}]
# C1 top plate on n1c and C2's on c2t, the high-impedance sides; bottom plates on vout
set xc [cap XC1 22 2 $x0 $yc n1c vout]
set xc [cap XC2 20 2 [expr {$xc + 2.0}] $yc c2t vout]
# the zero's resistor beside C2, since the tracks of pg and vss must stop short of the bottom-plate
# leads of the capacitors to its right
set xc [zerores 15 [expr {$xc + 2.0}] $yc pg c2t]
# mf2's coupling capacitor, top plate on q; the cancellation's capacitor has its bottom plate on quiet,
# since quiet's track is the lowest that reaches it and the plate's substrate capacitance is welcome there
set xc [cap XCb 10 1 [expr {$xc + 2.0}] $yc q cbn]
set xc [cap XCquiet 10 1 [expr {$xc + 2.0}] $yc vss quiet]
# the supply-rise capacitor, top plate on rise, the side whose parasitic counts
set xc [cap XCrise 22 1 [expr {$xc + 2.0}] $yc rise vin]

# the DAC right of the rows, items {drain gate}: bit 0 in the middle with the ninth diode below it
# and the half unit above it, then the other bits and eight diodes in mirrored pairs, a dummy at
# each end, so that each bit's centroid is the middle
set pairs {dref s4 s3 s4 s2 s4 dref s3 s4 s1 s4 dref s3 s4 s2 s4 dref s3 s4}
set below {}
set above {}
foreach n $pairs {
    set below [linsert $below 0 [list $n dref]]
    lappend above [list $n dref]
}
set order [concat [list {vss vss}] $below [list {dref dref} {s0 dref} {sh dref}] $above [list {vss vss}]]
# units and diodes by their drain, dummies by their gate
foreach {n want} {s0 1 s1 2 s2 4 s3 8 s4 16 sh 1 dref 9} {
    set got 0
    foreach it $order { if {$it eq [list $n dref]} { incr got } }
    if {$got != $want} { error "DAC order holds $got of $n, not $want" }
}
if {[lindex $order 0 1] ne "vss" || [lindex $order end 1] ne "vss"} { error "DAC order lacks its dummies" }
set xD [expr {max($nx2, [lindex $pring 2] + 0.4) + 3.0}]
set dring [dac $xD [expr {[lindex $nring 1] + 1.5}] $order]
lassign $dring dx1 dy1 dx2 dy2
tapring N psd vss [expr {$dx1 - 0.6}] [expr {$dy1 - 0.6}] [expr {$dx2 + 0.6}] [expr {$dy2 + 0.6}] [expr {$dx2 + 0.3}]

# every stub, then the spine, then the tracks
drawstubs
set k 0
foreach n $SPINE {
    set chans {}
    foreach ch {N P C} { if {[info exists TRACK($ch,$n)]} { lappend chans $ch } }
    spine [expr {1.0 + 0.7 * $k}] $n $chans
    incr k
}
drawtracks

# ports, labelled on their metal3 tracks in the schematic's order
set PORTS {vin vss vref fb vout pg g2 pb nb cal cal_b eq eq_b trim0 trim1 trim2 trim3 trim4
           trim_b0 trim_b1 trim_b2 trim_b3 trim_b4}
set k 1
foreach n $PORTS {
    set x ""
    foreach ch {N P C} {
        if {[info exists TRACK($ch,$n)]} {
            set x $XMIN($ch,$n)
            set y $TRACK($ch,$n)
            break
        }
    }
    if {$x eq ""} { error "port $n has no track" }
    box values [r5 [expr {$x - 0.1}]]um [r5 [expr {$y - 0.1}]]um [r5 [expr {$x + 0.1}]]um [r5 [expr {$y + 0.1}]]um
    label $n c metal3
    port make $k
    incr k
}

finish core
