source [file join [file dirname [info script]] draw.tcl]

# the comparator's tap, counted in strips from vss
set TAP 20

# A divider node out of the array: a metal1 riser from its pads past the end's metal2 track, then a
# stub into the channel at that end. Returns the channel.
proc export {net} {
    global STRIPS NORTH SOUTH
    foreach side {1 -1} nets [list $NORTH $SOUTH] ch {N S} {
        set pads [lsearch -all $nets $net]
        if {$pads eq ""} { continue }
        set x [expr {[dict get $STRIPS x0] + ([lindex $pads 0] + [lindex $pads end]) / 2.0 * [dict get $STRIPS pitch]}]
        set yp [dict get $STRIPS [expr {$side > 0 ? "my2" : "my1"}]]
        set yv $::YOUT($ch)
        rect m1 [expr {$x - 0.15}] [expr {min($yp - $side * 0.3, $yv)}] [expr {$x + 0.15}] [expr {max($yp - $side * 0.3, $yv)}]
        stub $ch $net $x $yv
        return $ch
    }
    error "no pad on $net"
}

# a series stack of nb units from top to bottom, the nodes between them local
proc stack {names nodes} {
    set items {}
    set k 0
    foreach n $names {
        lappend items [list $n sky130_fd_pr__nfet_01v8 2 4 [lindex $nodes $k] nb* [lindex $nodes [expr {$k + 1}]]]
        incr k
    }
    return $items
}

# Two stubs must not share an x where their metal2 would overlap, nor land on one track with their via2s
# closer than a via's width.
proc checkstubs {} {
    set n [llength $::STUBS]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::STUBS $i] ch1 net1 x1 y1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $::STUBS $j] ch2 net2 x2 y2
            set dx [expr {abs($x1 - $x2)}]
            if {$ch1 ne $ch2 || $dx >= 0.42 || ($net1 eq $net2 && $dx < 0.01)} { continue }
            set t1 $::TRACK($ch1,$net1)
            set t2 $::TRACK($ch2,$net2)
            if {min(max($y1, $t1), max($y2, $t2)) > max(min($y1, $t1), min($y2, $t2)) - 0.5} {
                error "stubs of $net1 and $net2 in channel $ch1 meet near x = $x1"
            }
        }
    }
}

begin monitor
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set pl sky130_fd_pr__pfet_01v8_lvt

# strip order and pad nets
# XR1 to XR50 run in order between a dummy at each end, each strip's pads joined to its neighbour's at
# alternate ends.
set NORTH {vss}
set SOUTH {vss}
for {set i 1} {$i <= 50} {incr i} {
    set lower [expr {$i == 1 ? "vss" : "d[expr {$i - 1}]"}]
    set upper [expr {$i == 50 ? "vin" : "d$i"}]
    if {$i % 2} {
        lappend SOUTH $lower
        lappend NORTH $upper
    } else {
        lappend NORTH $lower
        lappend SOUTH $upper
    }
}
lappend NORTH vss
lappend SOUTH vss

# spines west of everything, one a net that more than one channel holds
set SPINES [list vss vin nb o2 cs d$TAP d39 d40]
set xrows 0.0
set xspine [expr {$xrows - 2.0 - 1.4 * ([llength $SPINES] - 1)}]

# strips, the west edge of their guard ring on xrows
set STRIPS [rescell 0p35 0.35 170 52]
load monitor
set ax [expr {$xrows - [dict get $STRIPS gx1]}]
box values 0 0 0 0
getcell [dict get $STRIPS name] child 0 0 parent [r5 $ax]um 0
identify Xres
dict set STRIPS x0 [expr {[dict get $STRIPS x0] + $ax}]

lassign [wireend 1 $NORTH] north ynorth
lassign [wireend -1 $SOUTH] south ysouth
set YOUT(N) $ynorth
set YOUT(S) $ysouth

# channels N and S at the ends of the array
set chans [dict create N {} S {vss}]
foreach net [list d$TAP d39 d40 vin] {
    set side [expr {[lsearch $NORTH $net] >= 0 ? "N" : "S"}]
    dict lappend chans $side $net
}
set nN [llength [dict get $chans N]]
channel N [expr {$ynorth + 0.9 + 0.7 * $nN}] [dict get $chans N]
channel S [expr {$ysouth - 0.4}] [dict get $chans S]
foreach net [list d$TAP d39 d40 vin] { export $net }
set xv [dict get $STRIPS x0]
stub S vss $xv [dict get $south vss] 0

# pmos row: the load ABBA between dummies, XMg beside it, then the logic and the switches; stubs down to B
set yS [expr {$TRACK(S,[lindex [dict get $chans S] end]) - 0.165}]
set items [list [list Xdp1 $pl 2 2 vin vin vin] \
    [list XMla1 $pl 2 2 da da* vin] [list XMlb1 $pl 2 2 o1 da* vin] \
    [list XMlb2 $pl 2 2 o1 da* vin] [list XMla2 $pl 2 2 da da* vin] \
    [list Xdp2 $pl 2 2 vin vin vin] [list XMg $pl 2 2 o2 o1 vin] [list gap 1.0] \
    [list XMop $pf 0.42 1 good o2 vin] [list XMbp $pf 1 0.5 goodb good vin] [list XMhp $pf 1 0.5 heldb held vin] \
    [list XMs $pf 1 0.15 d40 goodb d39] [list XMh1 $pf 1 0.15 vin goodb hs] [list XMh2 $pf 1 0.15 hs heldb d40]]
set yb [expr {$yS - 1.0 - 0.4 - 0.6 - 2.7}]
lassign [strapped_row B [expr {$xrows + 1.6}] $yb $items {} {hs}] px1 py1 px2 py2
set pring [list [expr {$px1 - 0.6}] [expr {$py1 - 0.6}] [expr {$px2 + 0.6}] [expr {$py2 + 0.6}]]
tapring B nsd vin {*}$pring [expr {$px1 - 0.3}]
rect nwell [expr {[lindex $pring 0] - 0.4}] [expr {[lindex $pring 1] - 0.4}] \
           [expr {[lindex $pring 2] + 0.4}] [expr {[lindex $pring 3] + 0.4}]

# channel B between the pmos row and the first nmos row
# Its track order and the nmos row's start at 0.3 um keep the stubs of the two rows apart (checkstubs).
set NETS(B) [list vin d39 d40 held heldb goodb o2 good o1 da d$TAP vref cs vss nb]
set yB [expr {[lindex $pring 1] - 0.4 - 0.6}]
channel B $yB $NETS(B)
set yBlow [expr {$TRACK(B,nb) - 0.165}]

# first nmos row: the pair ABBA between dummies, then the output and the drives; stubs up to B
set items [list [list Xdn1 $nl 4 2 vss vss vss] \
    [list XMa1 $nl 4 2 da d$TAP cs] [list XMb1 $nl 4 2 o1 vref cs] \
    [list XMb2 $nl 4 2 o1 vref cs] [list XMa2 $nl 4 2 da d$TAP cs] \
    [list Xdn2 $nl 4 2 vss vss vss] [list gap 1.0] [list XMon $nl 2 0.15 good o2 vss] [list gap 1.0] \
    [list XMc $nf 2 4 vss good vss] [list XMbn $nf 1 0.5 goodb good vss] [list XMhn $nf 1 0.5 heldb held vss]]
set yb [expr {$yBlow - 1.0 - 0.6 - 4.4}]
set up {vss da o1 cs good goodb heldb}
lassign [strapped_row B [expr {$xrows + 0.3}] $yb $items $up] nx1 ny1 nx2 ny2
set n1ring [list [expr {$nx1 - 0.6}] [expr {$ny1 - 0.6}] [expr {$nx2 + 0.6}] [expr {$ny2 + 0.6}]]
tapring B psd vss {*}$n1ring [expr {$nx1 - 0.3}] top

# tail row, stubs down to C
set names {}
set nodes {cs}
for {set i 1} {$i <= 10} {incr i} {
    lappend names XMt$i
    lappend nodes [expr {$i == 10 ? "vss" : "t$i"}]
}
set yb [expr {[lindex $n1ring 1] - 1.4 - 2.6}]
set tails [lrange $nodes 1 end-1]
lassign [strapped_row C [expr {$xrows + 1.6}] $yb [stack $names $nodes] {} $tails] tx1 ty1 tx2 ty2
set tring [list [expr {$tx1 - 0.6}] [expr {$ty1 - 0.6}] [expr {$tx2 + 0.6}] [expr {$ty2 + 0.6}]]
tapring C psd vss {*}$tring [expr {$tx1 - 0.3}]

set NETS(C) {cs o2 vss nb}
set yC [expr {[lindex $tring 1] - 0.6}]
channel C $yC $NETS(C)
set yClow [expr {$TRACK(C,nb) - 0.165}]

# sink, XMd1 to XMd10 west to east with stubs up to C, then XMd20 back to XMd11 below it with stubs down
# to D, so that s10 drops straight from one row to the other
set names {}
set nodes {o2}
for {set i 1} {$i <= 10} {incr i} {
    lappend names XMd$i
    lappend nodes s$i
}
set yb [expr {$yClow - 1.0 - 0.6 - 2.4}]
set mark [llength $STUBS]
lassign [strapped_row C [expr {$xrows + 1.6}] $yb [stack $names $nodes] {o2} [lrange $nodes 1 end-1]] \
    sx1 sy1 sx2 sy2
set s1ring [list [expr {$sx1 - 0.6}] [expr {$sy1 - 0.6}] [expr {$sx2 + 0.6}] [expr {$sy2 + 0.6}]]
tapring C psd vss {*}$s1ring [expr {$sx1 - 0.3}] top
set upper [lsearch -index 1 -inline $STUBS s10]
set STUBS [lsearch -all -inline -not -index 1 $STUBS s10]

set names {}
set nodes {vss}
for {set i 20} {$i >= 11} {incr i -1} {
    lappend names XMd$i
    lappend nodes [expr {$i == 11 ? "s10" : "s[expr {$i - 1}]"}]
}
set yb [expr {[lindex $s1ring 1] - 1.4 - 2.6}]
lassign [strapped_row D [expr {$xrows + 1.6}] $yb [stack $names $nodes] {} [lrange $nodes 1 end-1]] \
    sx1 sy1 sx2 sy2
set s2ring [list [expr {$sx1 - 0.6}] [expr {$sy1 - 0.6}] [expr {$sx2 + 0.6}] [expr {$sy2 + 0.6}]]
tapring D psd vss {*}$s2ring [expr {$sx1 - 0.3}]
set lower [lsearch -index 1 -inline $STUBS s10]
set STUBS [lsearch -all -inline -not -index 1 $STUBS s10]

# s10 between the rows on metal2
lassign $upper - - xa ya
lassign $lower - - xb yb2
if {abs($xa - $xb) > 0.01} { error "s10 does not line up across the sink rows" }
via1 $xa $ya
via1 $xb $yb2
rect m2 [expr {$xa - 0.1}] $yb2 [expr {$xa + 0.1}] $ya

set NETS(D) {vss nb}
channel D [expr {[lindex $s2ring 1] - 0.6}] $NETS(D)

checkstubs
drawstubs
set k 0
foreach net $SPINES {
    set on {}
    foreach ch {N S B C D} {
        if {[info exists TRACK($ch,$net)]} { lappend on $ch }
    }
    spine [expr {$xspine + 1.4 * $k}] $net $on
    incr k
}
drawtracks

# ports on their metal3 tracks in channel B, in the schematic's order
set k 1
foreach net {vin vss vref nb held good} {
    set x $XMIN(B,$net)
    set y $TRACK(B,$net)
    box values [r5 [expr {$x - 0.1}]]um [r5 [expr {$y - 0.1}]]um [r5 [expr {$x + 0.1}]]um [r5 [expr {$y + 0.1}]]um
    label $net c metal3
    port make $k
    incr k
}

finish monitor
