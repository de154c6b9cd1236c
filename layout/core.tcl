drc off

# Kit cells keep their own GDS, which the KLayout deck accepts. Magic's npn generator is refused.
gds readonly true
gds flatten false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load core -silent

# getcell places nothing until a box exists.
box 0 0 0 0

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layer x y dx dy} {
    rect $layer [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
}

# A head's Metal1 is only 0.16 um tall in the GDS, under a 0.19 um cut, so Via1 brings its own pad.
proc via1 {x y} {
    pad m1 $x $y 0.2 0.15
    pad m2 $x $y 0.145 0.1
    pad via1 $x $y 0.1 0.1
}

proc via2 {x y} {
    pad m2 $x $y 0.2 0.2
    pad m3 $x $y 0.2 0.2
    pad via2 $x $y 0.1 0.1
}

proc hwire {layer y x0 x1 {half 0.15}} {
    rect $layer [expr {min($x0,$x1)-$half}] [expr {$y-$half}] [expr {max($x0,$x1)+$half}] [expr {$y+$half}]
}

proc vwire {layer x y0 y1 {half 0.15}} {
    rect $layer [expr {$x-$half}] [expr {min($y0,$y1)-$half}] [expr {$x+$half}] [expr {max($y0,$y1)+$half}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc place {cell x y} {
    box position ${x}um ${y}um
    getcell $cell child 0 0
}

# NPN13G2 UNITS
# Kit cell, 6.7 um by 7.11 um, origin at the emitter. Collector strip on top,
# base strip below, emitter on Metal2.
set npn_dx 6.7
set npn_dy 7.11

proc npn {x y kind} {
    place npn13G2 $x $y
    switch $kind {
        plain {}
        dummy {
            rect m1 [expr {$x-0.925}] [expr {$y-1.26}] [expr {$x+0.925}] [expr {$y+1.25}]
        }
        diode - diode_up - diode_down {
            # Vias sit on the strips. Metal1 stubs leaving the kit cell put collector and base
            # on the substrate node in Magic's extraction. The side bars tie collector to base
            # and keep 0.25 um from the 0.7 um emitter strip, over the 0.22 um that M1.e asks
            # beside a line wider than 0.3 um.
            rect m1 [expr {$x+0.6}] [expr {$y-1.26}] [expr {$x+0.925}] [expr {$y+1.25}]
            rect m1 [expr {$x-0.925}] [expr {$y-1.26}] [expr {$x-0.6}] [expr {$y+1.25}]
            if {$kind eq "diode_up"} {
                via1 $x [expr {$y+1.13}]
                rect m2 [expr {$x-0.15}] [expr {$y+1.03}] [expr {$x+0.15}] [expr {$y+2.45}]
            } elseif {$kind eq "diode_down"} {
                via1 $x [expr {$y-1.14}]
                rect m2 [expr {$x-0.15}] [expr {$y-2.45}] [expr {$x+0.15}] [expr {$y-1.04}]
            }
        }
    }
}

# Guard ring on the box's centre line, Metal1 widened for vias.
proc ring {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    sg13g2::guard_ring_draw psc psd
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        hwire m1 $b $a $c 0.2
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        vwire m1 $a $b $d 0.2
    }
}

# RSIL SEGMENT ARRAY
# One 2 um by 9.05 um rsil segment a site, 25 columns by 11 rows; the outer
# ring of sites is dummies. Heads (Metal1) sit 4.725 um above and below centre.
# The generator's own instance is the first site, and its cell is renamed only at the end.
# Renamed before placement, the cell reached the GDS empty.
box -1um -4.875um -1um -4.875um
magic::gencell sg13g2::rsil seg w 2 l 9.05 guard 0 bar 0 vias 0
set segment [instance list celldef seg]

set res_dx 2.6
set res_dy 10.75
set head 4.725
set res_left -2.5
set res_right 65.0
set res_bottom -6.5
set res_top 114.0

proc sx {g} { return [expr {$g*$::res_dx}] }
proc sy {h} { return [expr {$h*$::res_dy}] }
proc hy {h side} { return [expr {$side eq "top" ? [sy $h]+$::head : [sy $h]-$::head}] }
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# Metal1 across two heads of one row
proc strap {h g0 g1 side} {
    set y [hy $h $side]
    rect m1 [expr {[sx [expr {min($g0,$g1)}]]-0.98}] [expr {$y-0.105}] [expr {[sx [expr {max($g0,$g1)}]]+0.98}] [expr {$y+0.105}]
}

# Row turn: top head of row h to bottom head of row h+1
proc turn {g h} {
    rect m1 [expr {[sx $g]-0.98}] [expr {[hy $h top]-0.105}] [expr {[sx $g]+0.98}] [expr {[hy [expr {$h+1}] bottom]+0.105}]
}

# Dummy segment: both heads on one net
proc short {g h} {
    rect m1 [expr {[sx $g]-0.3}] [hy $h bottom] [expr {[sx $g]+0.3}] [hy $h top]
}

# Series run from g_in to g_out entered at side; returns the exit side
proc run {h g_in g_out side} {
    set step [expr {$g_out > $g_in ? 1 : -1}]
    for {set g $g_in} {$g != $g_out} {incr g $step} {
        set side [other $side]
        strap $h $g [expr {$g+$step}] $side
    }
    return [other $side]
}

for {set h 0} {$h <= 10} {incr h} {
    for {set g 0} {$g <= 24} {incr g} {
        if {$g || $h} { place $segment [sx $g] [sy $h] }
    }
}

# Edge dummies on VSS
foreach g {0 24} {
    vwire m1 [sx $g] $res_bottom $res_top 0.3
}
foreach h {0 10} {
    for {set g 0} {$g <= 24} {incr g} { short $g $h }
}
strap 0 0 24 top
strap 10 0 24 bottom

# R1 SEGMENTS IN COMMON CENTROID
# Rows bottom to top: RA RB RC RC centre RC RC RB RA. The centre row holds
# RR in two runs of five and the last eight RC segments; its middle site is a
# shorted dummy inside the RC run.
# RA: A_R, row 1, row 9, a2
run 1 1 23 bottom
run 9 23 1 bottom
# RB: B_RB, row 8, row 2, VSS
run 8 23 1 bottom
run 2 1 23 top
# RC: eb, rows 3 4, centre, rows 6 7, B_RB
run 3 1 23 bottom
turn 23 3
run 4 23 1 bottom
run 5 8 16 bottom
short 12 5
run 6 23 1 bottom
turn 1 6
run 7 1 23 bottom
turn 23 7
# RR: er, left run, right run, V3, RR[0], VSS
run 5 3 7 top
run 5 17 21 bottom

# Centre row dummies
foreach g {1 2 22 23} { short $g 5 }
strap 5 0 2 top
strap 5 0 2 bottom
strap 5 21 24 top
strap 5 22 24 bottom

# RB to VSS
strap 2 23 24 bottom

# Ring and joins
ring $res_left $res_bottom $res_right $res_top
set x_rb -4.0
set x_ra 66.5

# RA join on the right
via1 [sx 23] [hy 1 top]
hwire m2 [hy 1 top] [sx 23] $x_ra
via2 $x_ra [hy 1 top]
vwire m3 $x_ra [hy 1 top] [hy 9 bottom] 0.2
via2 $x_ra [hy 9 bottom]
hwire m2 [hy 9 bottom] [sx 23] $x_ra
via1 [sx 23] [hy 9 bottom]

# RB join on the left
via1 [sx 1] [hy 8 top]
hwire m2 [hy 8 top] [sx 1] $x_rb
via2 $x_rb [hy 8 top]
vwire m3 $x_rb [hy 8 top] [hy 2 top] 0.2
via2 $x_rb [hy 2 top]
hwire m2 [hy 2 top] [sx 1] $x_rb
via1 [sx 1] [hy 2 top]

# RC into the centre row and out
via1 [sx 1] [hy 4 top]
hwire m2 [hy 4 top] [sx 1] [sx 8]
vwire m2 [sx 8] [hy 4 top] [hy 5 bottom]
via1 [sx 8] [hy 5 bottom]
via1 [sx 16] [hy 5 top]
hwire m2 [hy 5 top] [sx 16] [sx 23]
vwire m2 [sx 23] [hy 5 top] [hy 6 bottom]
via1 [sx 23] [hy 6 bottom]

# RR join over the RC run
foreach g {7 17} {
    via1 [sx $g] [hy 5 bottom]
    via2 [sx $g] [hy 5 bottom]
}
hwire m3 [hy 5 bottom] [sx 7] [sx 17] 0.2

# NPN13G2 STACK A
# 11 by 8 junctions inside a ring of dummies. The 8 of A_L sit point-symmetric
# about the array centre among the 80 of a2.
set xa -94.25
set ya 43.7
set npn_right -9.5
set few {{2 1} {8 1} {2 6} {8 6} {5 2} {5 5} {1 4} {9 3}}
set x_al -8.0
set x_a2 -7.0
for {set j 0} {$j <= 9} {incr j} {
    set y [expr {$ya+$j*$npn_dy}]
    for {set i 0} {$i <= 12} {incr i} {
        set x [expr {$xa+$i*$npn_dx}]
        if {$i == 0 || $i == 12 || $j == 0 || $j == 9} {
            npn $x $y dummy
        } elseif {[lsearch -exact $few [list [expr {$i-1}] [expr {$j-1}]]] >= 0} {
            npn $x $y diode_up
        } else {
            npn $x $y diode_down
        }
    }
    # emitters to the ring
    hwire m2 $y [expr {$xa-4.35}] $npn_right 0.4
    foreach x [list [expr {$xa-4.35}] $npn_right] {
        pad m1 $x $y 0.2 0.2
        pad via1 $x $y 0.1 0.1
    }
    if {$j == 0 || $j == 9} continue
    hwire m2 [expr {$y+2.45}] [expr {$xa+$npn_dx}] $x_al 0.25
    via2 $x_al [expr {$y+2.45}]
    hwire m2 [expr {$y-2.45}] [expr {$xa+$npn_dx}] $x_a2 0.25
    via2 $x_a2 [expr {$y-2.45}]
}
ring [expr {$xa-4.35}] [expr {$ya-4.33}] $npn_right [expr {$ya+9*$npn_dy+4.78}]
vwire m3 $x_al [expr {$ya+$npn_dy+2.45}] [expr {$ya+8*$npn_dy+2.45}] 0.2
vwire m3 $x_a2 [expr {$ya+$npn_dy-2.45}] [hy 9 top] 0.2
via2 $x_a2 [hy 9 top]
hwire m2 [hy 9 top] [sx 1] $x_a2
via1 [sx 1] [hy 9 top]

# NPN13G2 STACK B
# Replica QR and cancel unit QB in a ring of dummies.
set xb -33.95
set yb 18.0
for {set j 0} {$j <= 2} {incr j} {
    set y [expr {$yb+$j*$npn_dy}]
    for {set i 0} {$i <= 3} {incr i} {
        set x [expr {$xb+$i*$npn_dx}]
        if {$j != 1 || $i == 0 || $i == 3} {
            npn $x $y dummy
        }
    }
    if {$j != 1} {
        hwire m2 $y [expr {$xb-4.35}] $npn_right 0.4
    } else {
        hwire m2 $y [expr {$xb-4.35}] $xb 0.4
        hwire m2 $y [expr {$xb+3*$npn_dx}] $npn_right 0.4
    }
    foreach x [list [expr {$xb-4.35}] $npn_right] {
        pad m1 $x $y 0.2 0.2
        pad via1 $x $y 0.1 0.1
    }
}
ring [expr {$xb-4.35}] [expr {$yb-4.33}] $npn_right [expr {$yb+2*$npn_dy+4.78}]
set x_er -5.0
set x_eb -6.0
set y_top 38.2

# QR: collector B_C, base B_L, emitter er
set xq [expr {$xb+$npn_dx}]
set yq [expr {$yb+$npn_dy}]
npn $xq $yq plain
via1 [expr {$xq-0.7}] [expr {$yq+1.13}]
rect m2 [expr {$xq-0.85}] [expr {$yq+1.03}] [expr {$xq-0.55}] [expr {$yq+2.45}]
via2 [expr {$xq-0.7}] [expr {$yq+2.45}]
vwire m3 [expr {$xq-0.7}] [expr {$yq+2.45}] $y_top 0.2
pin B_C m3 [expr {$xq-0.7}] $y_top
via1 [expr {$xq+0.7}] [expr {$yq-1.14}]
rect m2 [expr {$xq+0.55}] [expr {$yq-2.45}] [expr {$xq+0.85}] [expr {$yq-1.04}]
via2 [expr {$xq+0.7}] [expr {$yq-2.45}]
vwire m3 [expr {$xq+0.7}] [expr {$yq-2.45}] 12.8 0.2
pin B_L m3 [expr {$xq+0.7}] 12.8
via2 $xq $yq
vwire m3 $xq $yq 11.0 0.2
hwire m3 11.0 $xq $x_er 0.2
vwire m3 $x_er 11.0 [hy 5 top] 0.2
via2 $x_er [hy 5 top]
hwire m2 [hy 5 top] [sx 3] $x_er
via1 [sx 3] [hy 5 top]

# QB: diode B_R0, emitter eb
set xq [expr {$xb+2*$npn_dx}]
npn $xq $yq diode
via1 [expr {$xq-0.7}] [expr {$yq+1.13}]
rect m2 [expr {$xq-0.85}] [expr {$yq+1.03}] [expr {$xq-0.55}] [expr {$yq+2.45}]
via2 [expr {$xq-0.7}] [expr {$yq+2.45}]
vwire m3 [expr {$xq-0.7}] [expr {$yq+2.45}] $y_top 0.2
pin B_R0 m3 [expr {$xq-0.7}] $y_top
via2 $xq $yq
vwire m3 $xq $yq 12.0 0.2
hwire m3 12.0 $xq $x_eb 0.2
vwire m3 $x_eb 12.0 [hy 3 bottom] 0.2
via2 $x_eb [hy 3 bottom]
hwire m2 [hy 3 bottom] [sx 1] $x_eb
via1 [sx 1] [hy 3 bottom]

# VSS
rect m1 -15.0 37.0 -14.0 [expr {$ya-4.33}]
rect m1 $npn_right 20.0 $res_left 21.0

# PORTS
pin A_L m3 $x_al [expr {$ya+8*$npn_dy+2.45}]
hwire m2 [hy 1 bottom] [sx 1] -3.5
via1 [sx 1] [hy 1 bottom]
pin A_R m2 -3.5 [hy 1 bottom]
via1 [sx 23] [hy 7 top]
hwire m2 [hy 7 top] [sx 23] 68.0
pin B_RB m2 68.0 [hy 7 top]
via1 [sx 21] [hy 5 bottom]
hwire m2 [hy 5 bottom] [sx 21] 68.0
pin V3 m2 68.0 [hy 5 bottom]
pin VSS m1 $res_right $res_bottom

select top cell
cellname rename $segment core_rsil

# Into the working folder, build/core under make core-gds
gds write core.gds
quit -noprompt
