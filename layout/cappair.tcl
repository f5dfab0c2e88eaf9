# cappair layout: Cs and Cf in common centroid
# A 6 by 5 array of 11.03 um MIM units at one column and one row pitch; the inner 4 by 3 holds Cs and Cf,
# the ring round it is dummies. Even columns are mirrored, so that top plates face top plates across the
# x gaps (g1 g3 g5, x on met4) and bottom-plate contacts face each other across the plate gaps (g2 g4,
# bs on met3, f on met2 under it). A vss met5 sheet covers the whole block.
# Places are the centres of the units' MIM in um.

# pitches: the plate gaps hold two rails, the row gaps the x bar
set px 17.95
set py 13.43
set xs {}
set ys {}
for {set c 0} {$c < 6} {incr c} { lappend xs [expr {$c * $px}] }
for {set r 0} {$r < 5} {incr r} { lappend ys [expr {$r * $py}] }
# inner rows from the bottom up (top down they read S F S S, F S S F, S S F S)
set inner {{S S F S} {F S S F} {S F S S}}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc plabel {name layer x1 y1 x2 y2 n} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
}
proc via4 {x y} {
    box values [expr {$x - 0.6}]um [expr {$y - 0.6}]um [expr {$x + 0.6}]um [expr {$y + 0.6}]um
    sky130::via4_draw
}

load cappair
units internal
snap internal
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 nx 1 ny 1]

# units: the generator's cell origin is 0.73 um right of its MIM centre
for {set c 0} {$c < 6} {incr c} {
    set x [lindex $xs $c]
    for {set r 0} {$r < 5} {incr r} {
        set y [lindex $ys $r]
        if {$c % 2 == 0} {
            getcell $unit h child 0 0 parent [expr {$x - 0.73}]um ${y}um
        } else {
            getcell $unit child 0 0 parent [expr {$x + 0.73}]um ${y}um
        }
        identify C${c}_${r}
    }
}

# block edges: plate metal left and right, the x lead at the top, the bs and f leads at the bottom
set xl [expr {[lindex $xs 0] - 7.175}]
set xr [expr {[lindex $xs 5] + 7.175}]
set yt [expr {[lindex $ys 4] + 5.715}]
set yb0 -9.6
set xm [expr {([lindex $xs 2] + [lindex $xs 3]) / 2.0}]

# x: trunks in g1 g3 g5, a bar between the top active row and the top dummies, the lead up g3
set ybar [expr {[lindex $ys 3] + $py / 2.0}]
foreach c {0 2 4} {
    set xt [expr {[lindex $xs $c] + $px / 2.0}]
    rect m4 [expr {$xt - 0.5}] [expr {[lindex $ys 1] - 0.5}] [expr {$xt + 0.5}] [expr {$ybar + 0.4}]
}
rect m4 [expr {[lindex $xs 0] + $px / 2.0 - 0.5}] [expr {$ybar - 0.4}] \
    [expr {[lindex $xs 4] + $px / 2.0 + 0.5}] [expr {$ybar + 0.4}]
rect m4 [expr {$xm - 0.5}] $ybar [expr {$xm + 0.5}] $yt

# vss guards beside the x lead, strapped to the dummies on either side
set y4 [lindex $ys 4]
rect m4 [expr {$xm - 2.3}] [expr {$y4 - 5.0}] [expr {$xm - 1.5}] $yt
rect m4 [expr {$xm + 1.5}] [expr {$y4 - 5.0}] [expr {$xm + 2.3}] $yt
rect m4 [expr {[lindex $xs 2] + 5.0}] [expr {$y4 - 1}] [expr {$xm - 1.5}] [expr {$y4 + 1}]
rect m4 [expr {$xm + 1.5}] [expr {$y4 - 1}] [expr {[lindex $xs 3] - 5.0}] [expr {$y4 + 1}]

# bs and f rails in g2 and g4 (L is the gap's left edge), down past the bottom dummies to their bars
set yf -8.4
set yb -7.3
foreach c {1 3} {
    set L [expr {[lindex $xs $c] + 7.175}]
    set ymax [expr {[lindex $ys 3] + 0.5}]
    rect m2 [expr {$L + 0.5}] [expr {$yf - 0.3}] [expr {$L + 1.1}] $ymax
    rect m3 [expr {$L + 1.6}] [expr {$yb - 0.3}] [expr {$L + 2.2}] $ymax
}
set L2 [expr {[lindex $xs 1] + 7.175}]
set L4 [expr {[lindex $xs 3] + 7.175}]
rect m2 [expr {$L2 + 0.5}] [expr {$yf - 0.3}] [expr {$L4 + 1.1}] [expr {$yf + 0.3}]
rect m3 [expr {$L2 + 1.6}] [expr {$yb - 0.3}] [expr {$L4 + 2.2}] [expr {$yb + 0.3}]
rect m3 [expr {$xm - 1.3}] $yb0 [expr {$xm - 0.7}] $yb
rect m2 [expr {$xm + 0.7}] $yb0 [expr {$xm + 1.3}] $yf

# active units: x stub from the top plate to its trunk, bottom plate stub to its rail
for {set c 1} {$c < 5} {incr c} {
    set x [lindex $xs $c]
    for {set r 1} {$r < 4} {incr r} {
        set y [lindex $ys $r]
        set kind [lindex $inner [expr {$r - 1}] [expr {$c - 1}]]
        set y0 [expr {$y - 0.5}]
        set y1 [expr {$y + 0.5}]
        if {$c % 2 == 1} {
            # contact on the right, top plate towards the trunk on the left
            rect m4 [expr {$x - $px / 2.0}] $y0 [expr {$x - 5.0}] $y1
            set L [expr {$x + 7.175}]
            if {$kind eq "S"} {
                rect m3 [expr {$L - 0.3}] $y0 [expr {$L + 2.2}] $y1
            } else {
                rect m3 [expr {$L - 0.3}] $y0 [expr {$L + 1.1}] $y1
                rect via2 [expr {$L + 0.6}] [expr {$y - 0.2}] [expr {$L + 1.0}] [expr {$y + 0.2}]
            }
        } else {
            # mirrored: contact on the left, top plate towards the trunk on the right
            rect m4 [expr {$x + 5.0}] $y0 [expr {$x + $px / 2.0}] $y1
            set L [expr {$x - 7.175 - 3.6}]
            if {$kind eq "S"} {
                rect m3 [expr {$L + 1.6}] $y0 [expr {$L + 3.9}] $y1
            } else {
                rect m3 [expr {$L + 2.7}] $y0 [expr {$L + 3.9}] $y1
                rect via2 [expr {$L + 2.8}] [expr {$y - 0.2}] [expr {$L + 3.2}] [expr {$y + 0.2}]
                rect m2 [expr {$L + 0.5}] [expr {$y - 0.3}] [expr {$L + 3.3}] [expr {$y + 0.3}]
            }
        }
    }
}

# dummies: top plate strapped to its own bottom-plate contact
for {set c 0} {$c < 6} {incr c} {
    set x [lindex $xs $c]
    for {set r 0} {$r < 5} {incr r} {
        if {$c > 0 && $c < 5 && $r > 0 && $r < 4} continue
        set y [lindex $ys $r]
        if {$c % 2 == 1} {
            rect m4 [expr {$x + 5.0}] [expr {$y - 1}] [expr {$x + 7.155}] [expr {$y + 1}]
        } else {
            rect m4 [expr {$x - 7.155}] [expr {$y - 1}] [expr {$x - 5.0}] [expr {$y + 1}]
        }
    }
}

# vss: the dummies chained on met4 round the ring, open only where x leaves
foreach r {0 4} {
    set y [lindex $ys $r]
    for {set c 0} {$c < 5} {incr c} {
        if {$r == 4 && $c == 2} continue
        set xa [lindex $xs $c]
        set xb [lindex $xs [expr {$c + 1}]]
        if {$c % 2 == 0} {
            rect m4 [expr {$xa + 5.0}] [expr {$y - 1}] [expr {$xb - 5.0}] [expr {$y + 1}]
        } else {
            rect m4 [expr {$xa + 6.7}] [expr {$y - 1}] [expr {$xb - 6.7}] [expr {$y + 1}]
        }
    }
}
foreach c {0 5} {
    set x [lindex $xs $c]
    for {set r 0} {$r < 4} {incr r} {
        set ya [lindex $ys $r]
        set yc [lindex $ys [expr {$r + 1}]]
        rect m4 [expr {$x - 1}] [expr {$ya + 5.0}] [expr {$x + 1}] [expr {$yc - 5.0}]
    }
}

# substrate taps under the bottom vss strap in g1 and g5, stacked up to met4
foreach c {0 4} {
    set xt [expr {[lindex $xs $c] + $px / 2.0}]
    foreach draw {subconn mcon via1 via2 via3} {
        box values [expr {$xt - 0.5}]um -0.5um [expr {$xt + 0.5}]um 0.5um
        sky130::${draw}_draw
    }
}

# vss shield: met5 over the whole block, tied to the ring in the plate gaps
rect m5 $xl $yb0 $xr $yt
foreach c {1 3} {
    set xv [expr {[lindex $xs $c] + $px / 2.0}]
    via4 $xv [lindex $ys 0]
    via4 $xv [lindex $ys 4]
}

# ports, each on the block's edge
plabel x metal4 [expr {$xm - 0.5}] [expr {$yt - 0.5}] [expr {$xm + 0.5}] $yt 1
plabel bs metal3 [expr {$xm - 1.3}] $yb0 [expr {$xm - 0.7}] [expr {$yb0 + 0.5}] 2
plabel f metal2 [expr {$xm + 0.7}] $yb0 [expr {$xm + 1.3}] [expr {$yb0 + 0.5}] 3
set ymid [expr {[lindex $ys 2]}]
plabel vss metal5 $xl [expr {$ymid - 1}] [expr {$xl + 1}] [expr {$ymid + 1}] 4

select top cell
save cappair
writeall force $unit
gds write cappair
quit -noprompt
