# bootswitch: bootstrapped switch layout
# Generator cells placed by their centres (um), wires painted in the top cell. Left to right: vdd n-well,
# deep n-well with the p-wells on m, bm and cb, vdd n-well, n-well on ct; substrate NMOS, the vss rail and
# the hold capacitors below, CX and Cb above.

set cells {}

# um to internal units
proc u {v} { return [expr {int(round($v * 200.0))}] }

proc r {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# kit contact centred on x y
proc via {kind x y s} {
    set h [expr {$s / 2.0}]
    box values [u [expr {$x - $h}]] [u [expr {$y - $h}]] [u [expr {$x + $h}]] [u [expr {$y + $h}]]
    sky130::${kind}_draw
}
proc mc {x y} { via mcon $x $y 0.17 }
proc v1 {x y} { via via1 $x $y 0.26 }
proc v2 {x y} { via via2 $x $y 0.28 }
proc v3 {x y} { via via3 $x $y 0.32 }

# generated device in a fresh cell of its own
proc dev {name type x y params} {
    global cells
    set cell bootswitch_$name
    cellname create $cell
    load $cell
    set p [sky130::${type}_defaults]
    foreach {k v} $params { dict set p $k $v }
    sky130::${type}_draw $p
    load bootswitch
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
    lappend cells $cell
}

proc lab {name layer x y {port 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port} { port make $port }
}

cellname create bootswitch
load bootswitch

# NMOS in isolated p-wells
dev mgc sky130_fd_pr__nfet_01v8 2.25 4.5 {w 2 l 0.15 nf 1}
# MXD gated from below only, away from x; a one-sided cell centres 0.155 um below its channel
dev mxd sky130_fd_pr__nfet_01v8 6.15 6.245 {w 0.84 l 0.15 nf 1 topc 0}
dev min sky130_fd_pr__nfet_01v8_lvt 8.3 4.5 {w 4 l 0.15 nf 1}
dev mbi sky130_fd_pr__nfet_01v8_lvt 12.2 4.5 {w 0.84 l 0.15 nf 1}
dev msw sky130_fd_pr__nfet_01v8_lvt 15.1 4.5 {w 4 l 0.15 nf 4}

# PMOS
dev mgh sky130_fd_pr__pfet_01v8 -1.7 4.5 {w 1 l 0.15 nf 1}
# no ck or g gate head between MDP and MXU
dev mdp sky130_fd_pr__pfet_01v8_lvt 19.7 3.82 {w 0.42 l 0.5 nf 1 topc 0}
dev mxu sky130_fd_pr__pfet_01v8_lvt 19.7 6.96 {w 0.42 l 0.35 nf 1 botc 0}
dev mtg sky130_fd_pr__pfet_01v8 23.7 6.2 {w 1 l 0.15 nf 1}
dev mch sky130_fd_pr__pfet_01v8 25.9 4.5 {w 4 l 0.35 nf 1}

# substrate NMOS
dev mgd sky130_fd_pr__nfet_01v8_lvt 2.25 -2.75 {w 2 l 0.15 nf 1}
dev mcl sky130_fd_pr__nfet_01v8 7.2 -2.75 {w 2 l 0.15 nf 4}
dev mbo sky130_fd_pr__nfet_01v8 16.5 -2.75 {w 1.5 l 0.15 nf 1}
dev mdn sky130_fd_pr__nfet_01v8 19.7 -2.75 {w 0.42 l 0.5 nf 1}

# MIM capacitors
dev cb sky130_fd_pr__cap_mim_m3_1 19.0 17.3 {w 13.4 l 13.4}
dev cm sky130_fd_pr__cap_mim_m3_1 3.5 -8.8 {w 4 l 4}
dev cbm sky130_fd_pr__cap_mim_m3_1 18.55 -8.8 {w 4 l 4}
dev cd sky130_fd_pr__cap_mim_m3_1 26.55 -9.3 {w 5 l 5}
dev cx sky130_fd_pr__cap_mim_m3_1 5.3 10.7 {w 2 l 2}

# deep n-well, p-well partitions, n-wells
box values [u 0] [u 0] [u 18.1] [u 9.0]
sky130::deep_nwell_draw
r nwell 3.45 0.6 4.95 8.4
r nwell 9.5 0.6 11.0 8.4
r nwell -2.8 -0.4 -0.2 9.4
r nwell 18.3 -0.4 21.0 9.4
r nwell 22.645 1.405 27.055 7.795

# vdd
r m1 -3.0 8.8 27.1 9.2
foreach x {0.5 5.0 10.0 14.0 17.5} { mc $x 9.0 }
r m1 2.1 5.66 2.4 9.0
r m1 -2.64 4.35 -1.805 4.65
mc -2.49 4.5
r m1 -2.64 4.35 -2.34 9.0
r m1 19.905 6.63 20.8 6.93
mc 20.59 6.78
r m1 19.98 3.85 20.8 4.15
mc 20.665 4.0
r m1 20.45 3.85 20.8 9.0
r m1 26.105 5.85 26.95 6.15
r m1 26.65 5.85 26.95 9.0

# vss
r m1 -3.0 -5.55 30.0 -5.05
r m1 1.315 -2.9 2.145 -2.6
mc 1.46 -2.75
mc 1.7 -4.535
r m1 1.55 -5.3 1.85 -4.535
foreach x {6.72 7.68 8.73} { v1 $x -3.4 }
r m2 6.59 -3.55 8.86 -3.25
mc 8.73 -3.4
mc 8.0 -4.535
r m1 7.85 -5.3 8.15 -4.535
r m1 16.605 -2.9 17.44 -2.6
mc 17.29 -2.75
mc 17.0 -4.285
r m1 16.85 -5.3 17.15 -4.285
r m1 19.98 -2.9 20.815 -2.6
mc 20.665 -2.75
mc 20.3 -3.745
r m1 20.15 -5.3 20.45 -3.745
foreach x {1.05 20.25 27.5} {
    r m3 [expr {$x - 0.25}] -6.7 [expr {$x + 0.25}] -5.1
    v2 $x -5.3
    v1 $x -5.3
}

# unused gate contacts, m1 area
foreach {x y} {2.25 3.225 8.3 2.225 12.2 3.805 -1.7 5.32 23.7 5.38 25.9 2.18
               2.25 -4.025 16.5 -3.775} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# g trunk
r m2 1.88 8.15 26.05 8.45
v1 2.03 5.2
r m2 1.88 5.02 2.18 8.45
r m1 8.15 6.66 8.45 8.48
v1 8.3 8.3
r m1 12.05 5.08 12.35 8.48
v1 12.2 8.3
r m1 13.3 2.11 15.485 2.34
r m1 13.3 6.66 15.965 6.89
r m1 13.3 2.11 13.6 8.48
v1 13.45 8.3
r m1 19.55 7.195 19.85 8.48
v1 19.7 8.3
r m1 22.8 6.05 23.595 6.35
r m1 22.8 6.05 23.1 8.48
v1 22.95 8.3
r m1 25.75 6.705 26.05 8.48
v1 25.9 8.3

# in
r m2 7.95 4.35 16.19 4.65
foreach x {8.08 11.98 14.14 15.1 16.06} { v1 $x 4.5 }
v2 10.25 4.5
r m3 10.05 -12.0 10.45 4.5

# out
foreach x {14.62 15.58} { v1 $x 3.3 }
r m2 13.85 3.15 15.75 3.45
v2 14.0 3.3
r m3 13.8 -12.0 14.2 3.3

# bm
r m1 12.305 4.35 13.105 4.65
mc 12.99 4.5
r m1 12.84 1.58 13.14 4.65
v1 12.99 1.715
r m2 12.86 1.565 16.42 1.865
mc 16.28 1.715
v1 16.28 1.715
v2 16.28 1.715
r m3 16.08 -5.0 16.48 1.715
v2 16.28 -2.75
v1 16.28 -2.75
v3 16.28 -5.0
r m4 16.08 -7.4 16.48 -5.0

# cb
r m1 8.405 3.15 9.235 3.45
mc 9.09 3.3
v1 9.09 3.3
v2 9.09 3.3
r m3 8.89 -2.75 9.29 10.8
r m3 8.89 10.4 11.8 10.8
r m1 6.255 6.25 7.655 6.55
mc 6.94 6.4
mc 7.51 6.4
foreach x {6.24 7.2 8.16} { v1 $x -2.75 }
r m2 6.11 -2.9 9.29 -2.6
v2 9.09 -2.75

# m
r m1 2.355 4.35 3.185 4.65
mc 3.04 4.5
v1 3.04 4.5
v2 3.04 4.5
r m2 -1.61 4.35 3.17 4.65
v1 -1.48 4.5
r m3 2.84 -5.0 3.24 4.5
r m1 2.355 -2.9 3.22 -2.6
v2 3.04 -2.75
v1 3.04 -2.75
v3 3.04 -5.0
r m4 2.84 -7.4 3.24 -5.0

# x, shielded from g
# Beside g, the turn-off edge kicked x 0.46 V under cb.
r m2 5.15 7.05 23.85 7.35
# up from MXD's drain, away from ck
r m1 5.815 6.19 6.045 7.2
v1 5.93 7.2
v1 19.38 6.78
r m2 19.23 6.6 19.53 7.35
v1 23.7 7.2
r m2 5.0 7.68 24.0 7.82
foreach x {5.0 21.6} {
    v1 $x 7.75
    r m1 [expr {$x - 0.15}] 7.62 [expr {$x + 0.15}] 9.0
}

# CX: top plate on x through a via stack, bottom plate down to the vdd rail
v2 5.4 7.2
v3 5.4 7.2
r m3 5.2 6.875 5.6 7.525
r m4 5.2 7.04 5.6 10.2
r m3 6.6 8.85 7.0 9.6
v2 6.8 9.0
v1 6.8 9.0

# ct
v1 23.92 6.2
r m1 23.805 6.05 24.635 6.35
mc 24.49 6.2
v1 25.58 6.2
r m1 24.865 4.35 25.695 4.65
mc 25.01 4.5
r m2 23.79 6.0 25.71 6.4
v2 24.3 6.2
r m3 24.1 6.2 24.5 9.16
v3 24.3 9.0
r m4 24.1 9.0 24.5 11.0

# ck on metal4, clear of x, g and ckd_b, into MXD from below
r m1 6.0 5.17 6.3 5.7
v1 6.15 5.3
r m2 6.0 0.35 6.3 5.45
v2 6.15 0.5
v3 6.15 0.5
r m3 5.95 0.175 6.35 0.825
r m4 5.95 0.3 19.4 0.7
v3 19.2 0.5
v2 19.2 0.5
r m3 19.0 0.175 19.4 0.825
r m1 19.55 -2.38 19.85 3.585
v1 19.7 0.5
r m2 19.0 0.35 30.0 0.65

# ckd_b
r m1 18.3 3.85 19.42 4.15
r m1 18.3 -2.9 18.6 4.15
r m1 18.3 -2.9 19.42 -2.6
v1 18.45 -1.0
r m2 5.15 -1.15 24.4 -0.85
r m1 16.35 -1.84 16.65 -0.87
v1 16.5 -1.0
r m1 6.815 -1.59 8.065 -1.36
r m1 7.29 -1.59 7.59 -0.87
v1 7.44 -1.0
r m1 5.15 -4.14 7.585 -3.91
r m1 5.15 -4.14 5.45 -0.87
v1 5.3 -1.0
v2 24.2 -1.0
r m3 24.0 -5.0 24.4 -1.0
v3 24.2 -5.0
r m4 24.0 -7.4 24.4 -5.0

# ck_b
r m1 -1.85 -1.55 -1.55 3.795
r m1 -3.0 -1.55 2.395 -1.25

# ports in schematic order, inner nets
lab in m3 10.25 -11.8 1
lab out m3 14.0 -11.8 2
lab ck m2 29.8 0.5 3
lab ck_b m1 -2.8 -1.4 4
lab vdd m1 -2.8 9.0 5
lab vss m1 -2.8 -5.3 6
lab g m2 10.0 8.3
lab ct m3 24.3 7.0
lab cb m3 9.09 9.6
lab bm m2 14.5 1.715
lab m m2 0.5 4.5
lab x m2 12.0 7.2
lab ckd_b m2 12.0 -1.0

foreach cell $cells { load $cell; save $cell }
load bootswitch
save bootswitch
gds write bootswitch
quit -noprompt
