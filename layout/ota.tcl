# ota: folded-cascode OTA layout
# Units um, origin lower left. Left, bottom up: NMOS mirror and cascodes, PMOS cascodes and M11;
# right: tail, input pair in its p+ ring; across the top: the PMOS sources.
# Wiring: m1 on the strips and gate bars, m2 buses along each row, m3 risers between rows.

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
    set s [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set ::shift($name) [expr {$side eq "t" ? $s : -$s}]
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

# end dummy, all terminals on the rail through one m1 block
proc dummy {name x y l y1 y2} {
    put $name $x $y
    set h [expr {$l/2.0 + 0.26}]
    rect m1 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
}

# device fingers
unit ota_n1  sky130_fd_pr__nfet_01v8_lvt 10  0.5 t
unit ota_n2  sky130_fd_pr__nfet_01v8_lvt 10  0.5 b
unit ota_n0  sky130_fd_pr__nfet_01v8     7   1   t
unit ota_n12 sky130_fd_pr__nfet_01v8     4   1   t
unit ota_n7  sky130_fd_pr__nfet_01v8     8   0.5 t
unit ota_p3  sky130_fd_pr__pfet_01v8     15  1   b
unit ota_p5  sky130_fd_pr__pfet_01v8     15  0.5 t
unit ota_p11 sky130_fd_pr__pfet_01v8     19  1   t

cellname create ota
load ota
select top cell
select clear
set insts {}

# ---- rails and wells
# vdd: n-taps above and below the sources, under the cascodes and M11, joined on the left edge
rect nwell 0 27.2 56.6 45.0
rect nwell 0 10.0 22.6 27.2
rect nwell 19.3 7.0 22.6 10.0
tap n 0.3 56.3 44.285
rect m1 0.1 44.1 56.5 44.8
# LU.3: no p-diffusion 15 um from an n-tap, and the source fingers are 15 um
tap n 0.3 56.3 27.6
tap n 0.3 18.9 10.535
rect m1 18.9 10.42 19.7 10.65
rect m1 0.1 10.3 0.5 44.8
# vss: p-taps along the bottom
tap p 0.3 56.3 0.285
rect m1 0 0 56.6 0.6

# ---- M3/M4 sources, pfet 15/1, 20 fingers each, one diffusion
# drain strips alternate f2 f1 ... f2: fingers B AA BB ... AA B, symmetric about strip 20
set y1 36.2
set f1a 29.4
set f2a 31.1
run {A ota_p3} 3.36 $y1 1.29 [string repeat A 40]
set nets {}
for {set j 0} {$j <= 40} {incr j} {
    lappend nets [expr {$j % 2 ? "vdd" : ($j % 4 ? "f1" : "f2")}]
}
strips 2.715 1.29 $nets [dict create f1 $f1a f2 $f2a] [dict create vdd {43.7 44.1}]
bus 2.4 54.6 $f1a
bus 2.4 54.6 $f2a
# gate bar pb
rect m1 2.88 28.205 54.15 28.495
dummy ota_p3 1.5 $y1 1 27.5 44.1
dummy ota_p3 55.53 $y1 1 27.5 44.1

# ---- M5/M6 cascodes, pfet 15/0.5, groups A2 B4 A4 B4 A2, symmetric about x = 9.925
# M5 and M6 share no source or drain net, so each group has its own diffusion
set y2 18.8
set f1b 25.3
set f2b 23.9
set d1b 13.3
set outb 12.2
set cb [dict create f1 $f1b f2 $f2b d1 $d1b out $outb]
set x 2.465
foreach {n nets} {2 {f1 d1 f1} 4 {f2 out f2 out f2} 4 {f1 d1 f1 d1 f1} 4 {f2 out f2 out f2} 2 {f1 d1 f1}} {
    run {A ota_p5} [expr {$x + 0.395}] $y2 0.79 [string repeat A $n]
    strips $x 0.79 $nets $cb {}
    set x [expr {$x + 0.79*$n + 0.57}]
}
bus 2.2 17.7 $f1b
bus 4.3 15.5 $f2b
bus 3.0 16.9 $d1b
bus 0 14.7 $outb
# gate bar vbcp, out to the left edge on m2
rect m1 2.63 26.505 17.22 26.795
via1 2.9 26.65
rect m2 0 26.4 3.06 26.9
dummy ota_p5 1.5 $y2 0.5 10.6 26.795
dummy ota_p5 18.35 $y2 0.5 10.6 26.795
# f1 and f2 up to the sources
riser 9.925 $f1b $f1a
riser 5.4 $f2b $f2a
riser 14.45 $f2b $f2a

# ---- M11 pb diode, pfet 19/1 x 2: strips vdd pb vdd, own n-tap below
# 19 um fingers as drawn: at 4 x 9.5 um the model gives the OTA 3 % less current
run {A ota_p11} 20.245 17.3 1.29 AA
strips 19.6 1.29 {vdd pb vdd} {} [dict create vdd {7.4 7.8}]
tap n 19.7 22.08 7.4
rect m1 19.485 7.285 22.295 7.515
# gate to drain, up to the gate bar of M3/M4 and east to M12, on m2
rect m1 19.765 27.005 22.415 27.295
via1 20.89 20.4
via1 20.89 27.15
via1 20.89 28.35
rect m2 20.75 20.1 21.03 28.5

# ---- M7/M8 cascodes, nfet 8/0.5, groups A1 B2 A1, symmetric about x = 4.615
set y3 5.0
set d1c 8.0
set outc 6.9
set n1c 3.5
set n2c 2.4
set nb [dict create d1 $d1c out $outc n1 $n1c n2 $n2c]
run {A ota_n7} 2.86 $y3 0.79 A
strips 2.465 0.79 {n1 d1} $nb {}
run {A ota_n7} 4.22 $y3 0.79 AA
strips 3.825 0.79 {n2 out n2} $nb {}
run {A ota_n7} 6.37 $y3 0.79 A
strips 5.975 0.79 {d1 n1} $nb {}
dummy ota_n7 1.5 $y3 0.5 0.6 9.39
dummy ota_n7 7.73 $y3 0.5 0.6 9.39
# gate bar vbcn, out to the left edge on m2
rect m1 2.63 9.16 6.6 9.45
via1 2.9 9.305
rect m2 0 9.05 3.06 9.55

# ---- M9/M10 mirror, nfet 8/0.5, one diffusion: strips n1 vss n2 vss n1
run {A ota_n7} 10.66 $y3 0.79 AAAA
strips 10.265 0.79 {n1 vss n2 vss n1} $nb [dict create vss {0.6 1.0}]
dummy ota_n7 9.3 $y3 0.5 0.6 9.39
dummy ota_n7 14.39 $y3 0.5 0.6 9.39
# gate bar d1, down to the d1 bus
rect m1 10.43 9.16 13.26 9.45
via1 11.845 9.305
rect m2 11.65 8.0 12.05 9.5
bus 3.0 12.1 $d1c
bus 4.2 5.0 $outc
bus 2.2 13.7 $n1c
bus 3.5 12.1 $n2c
# d1 and out up to the cascodes
riser 3.255 $d1c $d1b
riser 4.615 $outc $outb

# ---- M1/M2 input pair, nfet lvt 10/0.5, 6 fingers each, one diffusion, symmetric about x = 49
# drain strips alternate f2 f1 ... f2: fingers B AA BB AA BB AA B; M1 (inp) gates on top, M2 (inn) below
set yp 19.0
set f1p 22.0
set f2p 20.4
set tlp 16.0
run {A ota_n1 B ota_n2} 44.655 $yp 0.79 BAABBAABBAAB
set nets {}
for {set j 0} {$j <= 12} {incr j} {
    lappend nets [expr {$j % 2 ? "tail" : ($j % 4 ? "f1" : "f2")}]
}
strips 44.26 0.79 $nets [dict create f1 $f1p f2 $f2p tail $tlp] {}
bus 45.6 52.4 $f1p
bus 44.0 54.0 $f2p
bus 44.8 53.2 $tlp
# gate bars, out to the right edge on m2
rect m1 45.215 24.16 52.785 24.45
via1 52.5 24.305
rect m2 52.3 24.05 56.6 24.55
rect m1 44.425 13.55 53.575 13.84
via1 53.3 13.695
rect m2 53.1 13.45 56.6 13.95
# p+ ring on vss, dummies on its sides
tap p 41.915 56.085 12.7
tap p 41.915 56.085 25.3
box values 41.915um 12.7um 42.085um 25.3um
sky130::subconn_draw
sky130::mcon_draw vert
box values 55.915um 12.7um 56.085um 25.3um
sky130::subconn_draw
sky130::mcon_draw vert
dummy ota_n1 43.295 $yp 0.5 14.0 24.39
dummy ota_n1 54.705 $yp 0.5 14.0 24.39
rect m1 41.9 14.0 43.3 24.39
rect m1 54.7 14.0 56.1 24.39
rect m1 55.885 0.6 56.115 12.7
# f1 and f2 up to the sources
riser 49 $f1p $f1a
riser 47.42 $f2p $f2a
riser 50.58 $f2p $f2a

# ---- M0 tail, nfet 7/1 x 6: strips vss tail vss tail vss tail vss
run {A ota_n0} 45.775 4.5 1.29 AAAAAA
strips 45.13 1.29 {vss tail vss tail vss tail vss} [dict create tail 6.0] [dict create vss {0.6 1.0}]
bus 46.1 51.9 6.0
rect m1 45.295 8.16 52.705 8.45
riser 49 6.0 $tlp

# ---- M12 pb pull-down, nfet 4/1: strips pb vss, gate on the vbn bar of M0
run {A ota_n12} 42.5 3.0 1.29 A
strips 43.145 1.29 {vss} {} [dict create vss {0.6 1.0}]
via1 41.855 3.0
rect m2 41.7 2.8 42.0 3.9
rect m1 42.3 5.16 42.7 8.45
rect m1 42.3 8.16 45.3 8.45
# pb up to M11 on m3, then west on m2
via2 41.855 3.6
rect m3 41.555 3.3 42.155 20.7
via2 41.855 20.4
rect m2 20.75 20.1 42.2 20.7

# vbn to the bottom edge
via1 44.0 8.305
rect m2 43.8 0 44.2 8.45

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
pin inp  metal2 56.3 24.3
pin inn  metal2 56.3 13.7
pin out  metal2 0.3 12.2
pin vbn  metal2 44.0 0.3
pin vbcn metal2 0.3 9.3
pin vbcp metal2 0.3 26.65
pin vbp  metal2 0.3 36.25
pin vdd  metal1 28.0 44.45
pin vss  metal1 28.0 0.3

# inner nets, labelled for the probes
proc net {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c $layer
}
net f1   metal2 2.6 $f1a
net f2   metal2 2.6 $f2a
net d1   metal2 3.2 $d1b
net n1   metal2 2.4 $n1c
net n2   metal2 3.7 $n2c
net tail metal2 45.0 $tlp
net pb   metal2 20.89 24.0

select top cell
save ota
gds write ota
quit -noprompt
