source [file join [file dirname [info script]] draw.tcl]

begin divider

# strip order and pad nets
# The halves run ABBAABBA between the dummies, so that both centroids fall on the array's middle.
set ROLE  {dummy top bottom bottom top top bottom bottom top dummy}
set NORTH {vss t2 vss b2 t2 fb fb b2 vout vss}
set SOUTH {vss t1 b3 b3 t3 t3 b1 b1 t1 vss}
foreach half {top bottom} {
    set sum 0
    foreach i [lsearch -all $ROLE $half] { incr sum $i }
    if {$sum * 2 != 9 * 4} { error "the $half half is not centred on the array" }
}

# strips centred on the origin
set STRIPS [rescell 0p69 0.69 160 10]
load divider
box values 0 0 0 0
getcell [dict get $STRIPS name] child 0 0 parent 0 0
identify Xres

# both ends
lassign [wireend 1 $NORTH] north ynorth
wireend -1 $SOUTH

# risers to C_ff
set xfb [expr {[dict get $STRIPS x0] + [lindex [dict get [runs $NORTH] fb] 0 0] * [dict get $STRIPS pitch] + [dict get $STRIPS pitch] / 2.0}]
set xout [expr {[dict get $STRIPS x0] + [lindex [dict get [runs $NORTH] vout] 0 0] * [dict get $STRIPS pitch]}]
set ystack [expr {$ynorth + 0.3}]
foreach x [list $xfb $xout] {
    rect m1 [expr {$x - 0.15}] [expr {[dict get $STRIPS my2] - 0.5}] [expr {$x + 0.15}] $ystack
    via1 $x $ystack
    via2 $x $ystack
}
via3 $xfb $ystack
rect m3 [expr {$xfb - 0.25}] [expr {$ystack - 0.25}] [expr {$xfb + 0.25}] [expr {$ystack + 0.25}]

# C_ff over fb's riser
# C_ff stands 1.6 um past the stack, because fb's metal3 pad must keep 1.2 um from the bottom plate
# and 1.34 um from the MIM layer (capm.2b_a, capm.11). vout's strap reaches 1.5 um into the outline
# to merge with the bottom plate.
set CFF [capcell 4.5 1]
load divider
set ox [expr {$xfb - [dict get $CFF cx1] - 2.25}]
set oy [expr {$ystack + 1.6 - [dict get $CFF by1]}]
box values 0 0 0 0
getcell [dict get $CFF name] child 0 0 parent [r5 $ox]um [r5 $oy]um
identify XCff
rect m4 [expr {$xfb - 0.25}] $ystack [expr {$xfb + 0.25}] [expr {$oy + [dict get $CFF cy1] + 1.0}]
rect m3 [expr {$xout - 0.25}] [expr {$ystack - 0.165}] [expr {$xout + 0.25}] [expr {$ystack + 1.6 + 1.5}]

# ports
set k 1
foreach {net layer x y} [list \
    vout metal3 $xout [expr {$ystack + 0.5}] \
    fb metal1 $xfb [expr {[dict get $STRIPS my2] - 0.3}] \
    vss metal2 [dict get $STRIPS x0] [dict get $north vss]] {
    box values [r5 [expr {$x - 0.1}]]um [r5 [expr {$y - 0.1}]]um [r5 [expr {$x + 0.1}]]um [r5 [expr {$y + 0.1}]]um
    label $net c $layer
    port make $k
    incr k
}

finish divider
