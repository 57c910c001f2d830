source [file join [file dirname [info script]] draw.tcl]

# a common-centroid order of n units of a and k units of b along a row, b spread evenly and mirrored
proc centroid {a b n k} {
    set order [lrepeat [expr {$n + $k}] $a]
    set half [expr {($n + $k) / 2}]
    for {set i 0} {$i < $k / 2} {incr i} {
        set p [expr {int(($i + 0.5) * $half / ($k / 2))}]
        lset order $p $b
        lset order [expr {$n + $k - 1 - $p}] $b
    }
    return $order
}

begin keeper
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8

# channel P below the pmos row, the mirror line between the rows, channel N above the nmos row
set NETS(P) {sense vin}
set NETS(N) {sense nb stack vss vout}
set SPINE {sense}
set x0 [expr {1.0 + 1.4 * [llength $SPINE] + 2.0}]

set yP [expr {0.5 + 0.7 * ([llength $NETS(P)] - 1) + 0.6}]
channel P $yP $NETS(P)

# pmos row: diode and copy interleaved 1:8 about the middle, a dummy at each end, one nwell, bulks on vin
set items [list [list Xdp1 $pf 2 0.3 vin vin vin]]
set k 0
foreach unit [centroid copy diode 32 4] {
    incr k
    if {$unit eq "diode"} {
        lappend items [list XMdiode$k $pf 2 0.3 sense sense* vin]
    } else {
        lappend items [list XMcopy$k $pf 2 0.3 mirror sense* vin]
    }
}
lappend items [list Xdp2 $pf 2 0.3 vin vin vin]
set yb [expr {$yP + 0.5 + 0.6 + 0.25}]
lassign [strapped_row P $x0 $yb $items {mirror}] px1 py1 px2 py2
set pring [list [expr {$px1 - 0.6}] [expr {$py1 - 0.6}] [expr {$px2 + 0.6}] [expr {$py2 + 0.6}]]
tapring P nsd vin {*}$pring [expr {$px1 - 0.3}]
rect nwell [expr {[lindex $pring 0] - 0.4}] [expr {[lindex $pring 1] - 0.4}] \
           [expr {[lindex $pring 2] + 0.4}] [expr {[lindex $pring 3] + 0.4}]

set yM [expr {[lindex $pring 3] + 0.6}]

# nmos row: foot and sink interleaved, then the ik stack with XMik in its middle, a dummy at each end of
# both groups; every bulk on the ptap ring (vss)
set items [list [list Xdn1 $nf 1.5 0.3 vss vss vss]]
set k 0
foreach unit [centroid sink foot 20 2] {
    incr k
    if {$unit eq "foot"} {
        lappend items [list XMfoot$k $nf 1.5 0.3 mirror mirror vss]
    } else {
        lappend items [list XMsink$k $nf 1.5 0.3 vout mirror vss]
    }
}
lappend items [list Xdn2 $nf 1.5 0.3 vss vss vss] [list gap 0.6] [list Xdik1 $nf 2 4 vss vss vss]
for {set i 1} {$i <= 9} {incr i} {
    if {$i == 5} { lappend items [list XMik $nf 2 4 sense nb stack] }
    lappend items [list XMiks$i $nf 2 4 stack nb vss]
}
lappend items [list Xdik2 $nf 2 4 vss vss vss]
set yb [expr {$yM + 1.3}]
lassign [strapped_row N $x0 $yb $items {vout vss sense stack}] nx1 ny1 nx2 ny2
set nring [list [expr {$nx1 - 0.6}] [expr {$ny1 - 0.6}] [expr {$nx2 + 0.6}] [expr {$ny2 + 0.6}]]
tapring N psd vss {*}$nring [expr {$nx1 - 0.3}] top

set yN [expr {[lindex $nring 3] + 1.6 + 0.7 * ([llength $NETS(N)] - 1)}]
channel N $yN $NETS(N)

# mirror line
# Only mirror crosses the gap between the rows, so its stubs meet one metal2 line there with no via2
# and no metal3.
set others {}
set xs {}
foreach s $STUBS {
    lassign $s ch net x y v1
    if {$net ne "mirror"} {
        lappend others $s
        continue
    }
    if {$v1} { via1 $x $y }
    rect m2 [expr {$x - 0.1}] $yM [expr {$x + 0.1}] $y
    lappend xs $x
}
set STUBS $others
rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] [expr {$yM - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] [expr {$yM + 0.1}]

drawstubs
set k 0
foreach n $SPINE {
    spine [expr {1.0 + 1.4 * $k}] $n {P N}
    incr k
}
drawtracks

# ports on their metal3 tracks, in the schematic's order
set k 1
foreach n {vin vss sense vout nb} {
    foreach ch {P N} {
        if {[info exists TRACK($ch,$n)]} {
            set x $XMIN($ch,$n)
            set y $TRACK($ch,$n)
            break
        }
    }
    box values [r5 [expr {$x - 0.1}]]um [r5 [expr {$y - 0.1}]]um [r5 [expr {$x + 0.1}]]um [r5 [expr {$y + 0.1}]]um
    label $n c metal3
    port make $k
    incr k
}

finish keeper
