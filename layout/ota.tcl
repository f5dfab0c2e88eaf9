# ota: folded-cascode OTA layout
# Units um, origin lower left. Left, bottom up: NMOS cascodes and mirror, PMOS cascodes; right: the tail with
# M12, input pair in its p+ ring; across the top: the PMOS sources with M11.
# Wiring: m1 on the strips and gate bars, m2 buses along each row, m3 risers between rows.
# Matching: every array ends in a dummy gate on its own diffusion at the array pitch, and its two diffusion
# ends go one to each device, so that the fingers of the two devices see the same lengths of diffusion.
# Each reference sits on its mirror's diffusion, in its unit fingers, where its fingers' mean length of
# diffusion is the mirror's: M11 with M3/M4, M12 with the tail.
# A dummy on a rail has all terminals there; one on a signal net has its gate and outer strip on the rail.

drc off

# paint a box
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias centred on x y
proc via1 {x y} {
    box values [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um
    sky130::via1_draw
}
proc via2 {x y} {
    box values [expr {$x-0.14}]um [expr {$y-0.14}]um [expr {$x+0.14}]um [expr {$y+0.14}]um
    sky130::via2_draw
}

# tap bar with li and m1
proc tap {type x1 x2 y} {
    box values ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
    if {$type eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um; box grow w 0.08um; paint li
        box grow e 0.04um; box grow w 0.04um; paint nsd
    }
    box values ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
    sky130::mcon_draw horz
}

# one finger, gate contact on top (t) or bottom (b)
proc unit {name model w l side} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$side eq "t"}]
    dict set p botc [expr {$side eq "b"}]
    cellname create $name
    pushstack $name
    sky130::${model}_draw $p
    popstack
    # the generator centres the finger with its contact, not the diffusion
    set pmos [string match *pfet* $model]
    set s [expr {$pmos ? 0.18 : 0.155}]
    set ::shift($name) [expr {$side eq "t" ? $s : -$s}]
    # geometry for the dummies: half width, strip pitch, gate contact half width and outer edge
    set ::geo($name) [list [expr {$w/2.0}] [expr {$l + 0.29}] [expr {$l/2.0 - 0.02}] \
        [expr {$pmos ? 0.495 : 0.45}] $side]
}

# finger with its diffusion centred at x y
proc put {name x y} {
    box position ${x}um [expr {$y + $::shift($name)}]um
    lappend ::insts [getcell $name child 0 0]
}

# run of fingers, one cell a letter
proc run {cells x0 y pitch pattern} {
    set x $x0
    foreach c [split $pattern ""] {
        put [dict get $cells $c] $x $y
        set x [expr {$x + $pitch}]
    }
}

# strips of a run: via1 to the bus, or m1 to the rail
proc strips {x0 pitch nets buses rails} {
    set x $x0
    foreach n $nets {
        if {[dict exists $buses $n]} {
            via1 $x [expr {[dict get $buses $n] - 0.2}]
        } elseif {[dict exists $rails $n]} {
            lassign [dict get $rails $n] y1 y2
            rect m1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2
        }
        set x [expr {$x + $pitch}]
    }
}

# m2 bus of 0.8 um
proc bus {x1 x2 y} {
    rect m2 $x1 [expr {$y-0.4}] $x2 [expr {$y+0.4}]
}

# m3 riser, via2 above the via1 row of each bus
proc riser {x y1 y2} {
    via2 $x [expr {$y1 + 0.2}]
    via2 $x [expr {$y2 + 0.2}]
    rect m3 [expr {$x-0.3}] [expr {$y1-0.1}] [expr {$x+0.3}] [expr {$y2+0.5}]
}

# end dummy at the array pitch, sharing the strip on its inner side (the outer strip is on side l or r).
# On a rail: m1 over both strips and on to the gate contact. On a signal net: gate and outer strip on m1 out
# to the rail at rail_y, so that the net sees only the shared strip and one gate overlap.
proc dummy {name x y outer {rail_y ""}} {
    put $name $x $y
    lassign $::geo($name) hw pitch cw ce side
    set h [expr {$pitch/2.0 + 0.115}]
    set s [expr {$side eq "t" ? 1 : -1}]
    # contact row, and the edge of the diffusion on that side
    set e [expr {$y + $s*$hw}]
    set c1 [expr {$e + $s*($ce - 0.29)}]
    set c2 [expr {$e + $s*$ce}]
    set xo [expr {$outer eq "l" ? $x - $h : $x + $h}]
    set xi [expr {$outer eq "l" ? $x + $cw : $x - $cw}]
    if {$rail_y eq ""} {
        rect m1 [expr {$x-$h}] [expr {$y-$hw}] [expr {$x+$h}] [expr {$y+$hw}]
        rect m1 [expr {min($xo,$xi)}] [expr {min($e,$c2)}] [expr {max($xo,$xi)}] [expr {max($e,$c2)}]
    } else {
        set xs [expr {$outer eq "l" ? $xo + 0.23 : $xo - 0.23}]
        set e0 [expr {$e - $s*0.3}]
        rect m1 [expr {min($xo,$xs)}] [expr {min($e0,$c2)}] [expr {max($xo,$xs)}] [expr {max($e0,$c2)}]
        rect m1 [expr {min($xo,$xi)}] [expr {min($c1,$c2)}] [expr {max($xo,$xi)}] [expr {max($c1,$c2)}]
        rect m1 [expr {$x-$cw}] [expr {min($c1,$rail_y)}] [expr {$x+$cw}] [expr {max($c2,$rail_y)}]
    }
}

# group on its own diffusion: dummy, fingers, dummy
proc group {cells x0 y pitch pattern {dcell ""} {rail_y ""}} {
    set d [expr {$dcell eq "" ? [dict get $cells [string index $pattern 0]] : $dcell}]
    dummy $d $x0 $y l $rail_y
    run $cells [expr {$x0 + $pitch}] $y $pitch $pattern
    set d [expr {$dcell eq "" ? [dict get $cells [string index $pattern end]] : $dcell}]
    dummy $d [expr {$x0 + $pitch*([string length $pattern] + 1)}] $y r $rail_y
}

# gate bar over the contact row, side t or b of a diffusion of half width hw
proc bar {x1 x2 y hw side pmos} {
    set a [expr {$pmos ? 0.205 : 0.16}]
    if {$side eq "t"} {
        rect m1 $x1 [expr {$y+$hw+$a}] $x2 [expr {$y+$hw+$a+0.29}]
    } else {
        rect m1 $x1 [expr {$y-$hw-$a-0.29}] $x2 [expr {$y-$hw-$a}]
    }
}

# device fingers
unit ota_n1  sky130_fd_pr__nfet_01v8_lvt 10  0.5 t
unit ota_n2  sky130_fd_pr__nfet_01v8_lvt 10  0.5 b
unit ota_n12 sky130_fd_pr__nfet_01v8     4   1   t
unit ota_n12b sky130_fd_pr__nfet_01v8    4   1   b
unit ota_n7  sky130_fd_pr__nfet_01v8     8   0.5 t
unit ota_n7b sky130_fd_pr__nfet_01v8     8   0.5 b
unit ota_p3  sky130_fd_pr__pfet_01v8     15  1   b
unit ota_p3t sky130_fd_pr__pfet_01v8     15  1   t
unit ota_p5  sky130_fd_pr__pfet_01v8     15  0.5 t

cellname create ota
load ota
select top cell
select clear
set insts {}

# ---- rails and wells
# vdd: n-taps above and below the sources and under the cascodes, joined on the left edge
rect nwell 0 27.2 64.34 45.5
rect nwell 0 10.0 23.5 27.2
tap n 0.3 64.04 44.75
rect m1 0.1 44.565 64.24 45.265
# LU.3: no p-diffusion 15 um from an n-tap, and the source fingers are 15 um
tap n 0.3 64.04 27.6
tap n 0.3 22.3 10.535
rect m1 0.1 10.3 0.5 45.265
# vss: p-taps along the bottom
tap p 0.3 64.04 0.285
rect m1 0 0 64.34 0.6

# ---- M3/M4 sources and M11, pfet 15/1, 20 + 20 + 5 fingers, one diffusion, vdd strips at both ends
# drain pairs A B A C B A B B A B B D A A B A A B A C B A B (A = M3 on f1, B = M4 on f2, C = M11 on pb,
# D = M11 and a dummy X, its gate contact on top up to the vdd rail): each finger of M3 mirrors one of M4
# about the centre, so both get one diffusion end and equal centroids; M11's pairs at the fourth place from
# each end and in the middle give its fingers M3's mean length of diffusion, within 1.1 % of current (tt and
# ss, the kit's stress model)
set y1 36.2
set f1a 29.4
set f2a 31.1
set src [string map {A AA B BB C CC D CX} ABACBABBABBDAABAABACBAB]
run {A ota_p3 B ota_p3 C ota_p3 X ota_p3t} 3.36 $y1 1.29 $src
set nets {}
for {set j 0} {$j <= 46} {incr j} {
    if {$j % 2} {
        lappend nets [dict get {A f1 B f2 C pb} [string index $src [expr {$j-1}]]]
    } else {
        lappend nets vdd
    }
}
# M11's drain strips down to the gate bar
strips 2.715 1.29 $nets [dict create f1 $f1a f2 $f2a] [dict create vdd {43.7 44.6} pb {28.35 29.0}]
bus 2.4 62.34 $f1a
bus 2.4 62.34 $f2a
# gate bar pb; X's gate up to the vdd rail beside its vdd strip
bar 2.88 61.89 $y1 7.5 b 1
set xx [expr {3.36 + 1.29*[string first X $src]}]
rect m1 [expr {$xx - 0.48}] 43.9 [expr {$xx + 0.76}] 44.6
dummy ota_p3 2.07 $y1 l
dummy ota_p3 62.70 $y1 r

# ---- M5/M6 cascodes, pfet 15/0.5, groups A4 B4 B4 A4, each on its own diffusion between dummies
# M5 and M6 share no source or drain net; equal groups give every finger the same diffusion
set y2 18.8
set f1b 25.3
set f2b 23.9
set d1b 13.3
set outb 12.2
set cb [dict create f1 $f1b f2 $f2b d1 $d1b out $outb]
set x 1.0
foreach nets {{f1 d1 f1 d1 f1} {f2 out f2 out f2} {f2 out f2 out f2} {f1 d1 f1 d1 f1}} {
    group {A ota_p5} [expr {$x + 0.395}] $y2 0.79 AAAA ota_p5 27.6
    strips [expr {$x + 0.79}] 0.79 $nets $cb {}
    # group gate bar, up to the vbcp line
    bar [expr {$x + 0.955}] [expr {$x + 3.785}] $y2 7.5 t 1
    via1 [expr {$x + 2.37}] 26.65
    set x [expr {$x + 5.31}]
}
bus 1.5 21.2 $f1b
bus 6.8 15.9 $f2b
bus 2.2 20.4 $d1b
bus 0 15.1 $outb
# vbcp out to the left edge on m2
rect m2 0 26.4 19.5 26.9
# f1 and f2 up to the sources
riser 11.3 $f1b $f1a
riser 8.0 $f2b $f2a
riser 14.6 $f2b $f2a

# ---- M7/M8 cascodes, nfet 8/0.5, groups A1 B1 B1 A1, each finger on its own diffusion between dummies
set y3 5.0
set d1c 8.0
set outc 6.9
set n1c 3.5
set n2c 2.4
set nb [dict create d1 $d1c out $outc n1 $n1c n2 $n2c]
set x 1.0
foreach nets {{n1 d1} {n2 out} {out n2} {d1 n1}} {
    group {A ota_n7} [expr {$x + 0.395}] $y3 0.79 A ota_n7b 0.3
    strips [expr {$x + 0.79}] 0.79 $nets $nb {}
    via1 [expr {$x + 1.185}] 9.305
    set x [expr {$x + 2.94}]
}
# gate contacts vbcn on an m2 line out to the left edge
rect m2 0 9.05 11.3 9.55

# ---- M9/M10 mirror, nfet 8/0.5, groups AB BA: strips n1 vss n2 and n2 vss n1, dummies on n1 and n2
set x 12.76
foreach {pat nets} {AB {n1 vss n2} BA {n2 vss n1}} {
    group {A ota_n7 B ota_n7} [expr {$x + 0.395}] $y3 0.79 $pat ota_n7b 0.3
    strips [expr {$x + 0.79}] 0.79 $nets $nb [dict create vss {0.6 1.0}]
    # gate bar d1, down to the d1 bus
    bar [expr {$x + 0.955}] [expr {$x + 2.205}] $y3 4 t 0
    via1 [expr {$x + 1.58}] 9.305
    rect m2 [expr {$x + 1.38}] 7.6 [expr {$x + 1.78}] 9.5
    set x [expr {$x + 3.73}]
}
bus 2.2 19.2 $d1c
bus 5.2 8.0 $outc
bus 1.5 19.2 $n1c
bus 4.4 17.6 $n2c
# d1 and out up to the cascodes
riser 3.3 $d1c $d1b
riser 6.6 $outc $outb

# ---- M1/M2 input pair, nfet lvt 10/0.5, 6 fingers each, one diffusion, tail strips at both ends
# drain pairs A B B A A B (A = M1 on f1): fingers AA BB BB AA AA BB, each mirroring one of the other
# device, so each device has one diffusion end (six drain pairs leave the centroids 0.53 um apart);
# M1 (inp) gates on top, M2 (inn) below
set yp 19.0
set f1p 22.0
set f2p 20.4
set tlp 16.0
set pair AABBBBAAAABB
run {A ota_n1 B ota_n2} 44.655 $yp 0.79 $pair
set nets {}
for {set j 0} {$j <= 12} {incr j} {
    if {$j % 2} {
        lappend nets [expr {[string index $pair [expr {$j-1}]] eq "A" ? "f1" : "f2"}]
    } else {
        lappend nets tail
    }
}
strips 44.26 0.79 $nets [dict create f1 $f1p f2 $f2p tail $tlp] {}
dummy ota_n1 43.865 $yp l 25.3
dummy ota_n2 54.135 $yp r 12.7
bus 44.8 51.7 $f1p
bus 46.3 53.3 $f2p
bus 43.9 54.1 $tlp
# gate bars, out to the right edge on m2
bar 44.425 52.785 $yp 5 t 0
via1 52.5 24.305
rect m2 52.3 24.05 64.34 24.55
bar 46.005 53.575 $yp 5 b 0
via1 53.3 13.695
rect m2 53.1 13.45 64.34 13.95
# p+ ring on vss
tap p 41.915 56.085 12.7
tap p 41.915 56.085 25.3
box values 41.915um 12.7um 42.085um 25.3um
sky130::subconn_draw
sky130::mcon_draw vert
box values 55.915um 12.7um 56.085um 25.3um
sky130::subconn_draw
sky130::mcon_draw vert
rect m1 41.885 0.6 42.115 12.7
# f1 and f2 up to the sources
riser 49 $f1p $f1a
riser 47.42 $f2p $f2a
riser 50.58 $f2p $f2a

# ---- M0 tail and M12, nfet 4/1 (the vbn unit), 11 + 2 fingers, one diffusion between dummies
# fingers T T T T T T T T T T P P T (T = M0 on tail, P = M12 on pb), vss strip at the left end, the last T's tail
# strip at the right, with the end dummy on tail; M12's pair at the sixth place gives its fingers the mean length
# of diffusion of M0's within 0.3 % of current (tt and ss, the kit's stress model)
set yt 3.0
set tlb 3.9
set pbb 2.2
set tl TTTTTTTTTTPPT
dummy ota_n12 44.485 $yt l
run {T ota_n12 P ota_n12} 45.775 $yt 1.29 $tl
dummy ota_n12b 62.545 $yt r 0.3
set nets {}
for {set j 0} {$j <= 13} {incr j} {
    if {$j % 2} {
        lappend nets [dict get {T tail P pb} [string index $tl [expr {$j-1}]]]
    } else {
        lappend nets vss
    }
}
strips 45.13 1.29 $nets [dict create tail $tlb pb $pbb] [dict create vss {0.6 1.0}]
bus 46.1 62.2 $tlb
bus 59.0 61.9 $pbb
# gate bar vbn, out to the bottom edge on m2 left of the array
bar 45.295 61.735 $yt 2 t 0
via1 45.8 5.305
rect m2 43.2 5.1 46.0 5.5
rect m2 43.2 0 43.6 5.5
riser 49 $tlb $tlp
# pb up to the gate bar of the sources on m3
riser 61.5 $pbb 27.75
via1 61.5 28.35
rect m2 61.3 27.7 61.7 28.5

# flatten the fingers
foreach i $insts {
    flatten -doinplace $i
}

# ---- ports
proc pin {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c $layer
    port make
}
# vbp, unused inside, on a lone m2 piece
rect m2 0 36.0 1.0 36.5
pin inp  metal2 64.1 24.3
pin inn  metal2 64.1 13.7
pin out  metal2 0.3 12.2
pin vbn  metal2 43.4 0.3
pin vbcn metal2 0.3 9.3
pin vbcp metal2 0.3 26.65
pin vbp  metal2 0.3 36.25
pin vdd  metal1 32.0 44.9
pin vss  metal1 32.0 0.3

# inner nets, labelled for the probes
proc net {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c $layer
}
net f1   metal2 2.6 $f1a
net f2   metal2 2.6 $f2a
net d1   metal2 3.2 $d1b
net n1   metal2 2.4 $n1c
net n2   metal2 4.6 $n2c
net tail metal2 45.0 $tlp
net pb   metal2 61.5 28.35

select top cell
save ota
gds write ota
quit -noprompt
