# dco_fine drawn from the kit's device generators; make layout writes build/layout/dco_fine.gds.
# Sizes in um. The load cells are drawn upright (vss rail at y = 0, vdd rail at y = 4.0); the top level
# mirrors a second row of them above the vdd rail.

set out build/layout
file mkdir $out

# the drivers' fingers, 0.5 um nfet and 1 um pfet each, as cells/dco_fine.sp sizes D1 and D2
set d1_fingers 6
set d2_fingers 6

# ---------------------------------------------------------------- HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# The generators are called in Magic's default units, as they expect. Gates are contacted by hand
# (topc = botc = 0), so every device is centred on its gate and no generator contact meets a wire.
array set made {}
proc device {kind x y args} {
    global made
    set key "$kind $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args \
            guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    }
    box 0 0 0 0
    getcell $made($key) child 0 0 parent ${x}um ${y}um
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc polypad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# li to metal 1, with metal 1 left for the caller
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal 1 to metal 2 (pads on both)
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal 1 to metal 3
proc via12 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# ---------------------------------------------------------------- FINE-1 LOAD
# NOR2-like load, upright: vss rail at y = 0, vdd rail at y = 4.0, b's poly column at x = 0, pitch 1.84.
# pB and pA share their middle diffusion (x), nB and nA their source (vss); nB's drain is x, nA's o. Both gates run straight from
# the nfet to the pfet. b is contacted in the gap and leaves downwards; a is contacted above the pfets,
# under the vdd rail, where the top level joins it to the load mirrored above (one stub for two).
cellname create fine1_load
load fine1_load
device nfet_01v8 0 0.66 w 0.42 l 0.15
device nfet_01v8 0.44 0.66 w 0.42 l 0.15
device pfet_01v8 0 2.46 w 1.3 l 0.15
device pfet_01v8 0.615 2.46 w 1.3 l 0.5
# gates
rect poly -0.075 0.95 0.075 1.72
rect poly 0.365 0.95 0.515 1.72
# b is moved left of its column to keep poly spacing to a
polypad -0.02 1.49
rect poly 0.45 3.2 0.78 3.3
polypad 0.615 3.43
# o: nA's drain (the right contact) to pA's drain
rect li 0.575 0.85 0.745 1.235
rect li 0.575 1.065 1.095 1.235
rect li 0.925 1.065 1.095 1.83
# x: nB's drain (the left contact) on metal 1, left of b's pad, up to the pfets' shared diffusion
mcon -0.22 0.66
rect m1 -0.44 0.515 -0.105 0.805
rect m1 -0.44 0.515 -0.30 2.445
rect m1 -0.44 2.155 0.335 2.445
mcon 0.22 2.30
# supplies: the nfets' shared source to vss, pB's source to vdd
rect li 0.135 0 0.305 0.85
rect li -0.305 3.09 -0.135 4.0
# b out on metal 2, downwards past the nfets and the vss rail to the block's edge, away from a's stub
mcon 0 1.49
via1 0 1.49
rect m2 -0.13 -1.3 0.13 1.65

# ---------------------------------------------------------------- FINE-2 LOAD
# Inverter load whose rails are the bit (en) and its complement (eb), upright like fine1_load, en's
# column at x = 0, pitch 2.0, a's contact at x = 1.0. Xin and Xn share eb; Xip and Xp stand on their
# own diffusions.
cellname create fine2_load
load fine2_load
device nfet_01v8 0 0.66 w 0.42 l 0.15
device nfet_01v8 0.44 0.66 w 0.42 l 0.15
device pfet_01v8 0 2.9 w 0.42 l 0.15
device pfet_01v8 1.0 2.9 w 0.42 l 0.15
# en: Xin and Xip gates, contacted left of the column
rect poly -0.075 0.95 0.075 2.6
polypad -0.2 2.0
# a: Xn's gate jogs right to Xp's, then up to its contact by the trunk
rect poly 0.365 0.95 0.515 1.65
rect poly 0.365 1.5 1.075 1.65
rect poly 0.925 1.5 1.075 2.6
rect poly 0.925 3.2 1.075 3.35
polypad 1.0 3.43
# eb: shared nfet diffusion to Xip's drain
rect li 0.135 0.85 0.305 2.71
# o: the two drains
rect li 0.575 0.85 0.745 1.235
rect li 0.575 1.065 1.305 1.235
rect li 1.135 1.065 1.305 2.71
# en to Xp's source
rect li 0.695 1.915 0.865 2.71
mcon -0.2 2.0
mcon 0.78 2.0
rect m1 -0.4 1.84 0.925 2.16
# supplies
rect li -0.305 0 -0.135 0.85
rect li -0.305 2.69 -0.135 4.0
# en out on metal 2, downwards to the block's edge like fine1_load's bit
via1 -0.2 2.0
rect m2 -0.33 -1.3 -0.07 2.16

# ---------------------------------------------------------------- TOP
# Two node blocks side by side, n1's loads on the left and osc's on the right, the drivers between
# them. Each block is two rows of loads mirrored about one vdd rail (y = 4.0), with vss rails at y = 0
# and y = 8.0: the a contacts of the two loads in a column face each other under the vdd rail, so one
# li bridge and one via serve both, and the node's metal-2 trunk runs once along the block at
# y = 3.43, half the length of a single row of 32. The bits leave away from the trunk, the lower row's
# at the bottom edge and the upper row's at the top, so no bit line runs beside a stub.
cellname create dco_fine
load dco_fine

set pitch 1.84
set pitch2 2.0
set ytrunk 3.43

# one stub for a column: a's li bridge from the lower load's contact (y = 3.43) under the vdd rail to
# the upper load's (y = 4.57), and one via from the lower contact onto the trunk
proc stub {x} {
    global ytrunk
    rect li [expr {$x - 0.085}] $ytrunk [expr {$x + 0.085}] [expr {8.0 - $ytrunk}]
    mcon $x $ytrunk
    via1 $x $ytrunk
}

# N1 BLOCK: fine-1 loads 0, 2, .. 62, column j holding load 4j below and 4j+2 above
set bridges {}
set n1_first [expr {0.46 + 0.615}]
for {set j 0} {$j < 16} {incr j} {
    set x [expr {0.46 + $j * $pitch}]
    place fine1_load $x 0
    place fine1_load $x 8.0 v
    pin f1_[expr {4 * $j}] m2 [expr {$x - 0.13}] -1.3 [expr {$x + 0.13}] -0.9
    pin f1_[expr {4 * $j + 2}] m2 [expr {$x - 0.13}] 8.9 [expr {$x + 0.13}] 9.3
    stub [expr {$x + 0.615}]
    lappend bridges [expr {$x + 0.615}]
}
set xn1_end [expr {0.46 + 15 * $pitch + 1.16}]

# D1 (y -> n1) and D2 (n1 -> osc): fingers of 0.5 um nfets and 1 um pfets drawn one by one (the
# generator's own fingers at L = 0.15 bring gate contacts into the rails), sharing their diffusion
# contacts; gates joined by a poly bar in the gap and contacted at its left end, at pad
proc driver {pad fingers} {
    set x [expr {$pad + $fingers * 0.22 + 0.6}]
    for {set i 0} {$i < $fingers} {incr i} {
        set g [expr {$x + ($i - ($fingers - 1) / 2.0) * 0.44}]
        device nfet_01v8 $g 0.70 w 0.5 l 0.15
        device pfet_01v8 $g 2.40 w 1.0 l 0.15
        rect poly [expr {$g - 0.075}] 0.95 [expr {$g + 0.075}] 1.9
    }
    set gr [expr {$x + ($fingers - 1) * 0.22 + 0.075}]
    rect poly [expr {$pad - 0.165}] 1.2 $gr 1.53
    polypad $pad 1.365
    mcon $pad 1.365
    via1 $pad 1.365
    # sources to the rails, drains strapped on metal 1 up to the trunk's height
    for {set j 0} {$j <= $fingers} {incr j} {
        set c [expr {$x + ($j - $fingers / 2.0) * 0.44}]
        if {$j % 2 == 0} {
            rect li [expr {$c - 0.085}] 0 [expr {$c + 0.085}] 0.47
            rect li [expr {$c - 0.085}] 2.88 [expr {$c + 0.085}] 4.0
        } else {
            mcon $c 0.70
            mcon $c 2.40
            rect m1 [expr {$c - 0.115}] 0.555 [expr {$c + 0.115}] 3.59
        }
    }
    set d0 [expr {$x + (1 - $fingers / 2.0) * 0.44}]
    set d1 [expr {$x + (($fingers % 2 ? $fingers : $fingers - 1) - $fingers / 2.0) * 0.44}]
    rect m1 [expr {$d0 - 0.115}] 3.27 [expr {$d1 + 0.115}] 3.59
    return [list $d0 $d1 [expr {$x + $fingers * 0.22 + 0.1}]]
}
set pad1 [expr {$xn1_end + 0.7}]
lassign [driver $pad1 $d1_fingers] d1_first d1_last d1_end
set pad2 [expr {$d1_end + 1.2}]
lassign [driver $pad2 $d2_fingers] d2_first d2_last d2_end

# n1 trunk: along the n1 block, onto every drain of D1, and down to D2's gate contact
rect m2 [expr {$n1_first - 0.16}] [expr {$ytrunk - 0.15}] [expr {$pad2 + 0.16}] [expr {$ytrunk + 0.15}]
for {set c $d1_first} {$c <= $d1_last + 0.01} {set c [expr {$c + 0.88}]} { via1 $c $ytrunk }
rect m2 [expr {$pad2 - 0.13}] 1.365 [expr {$pad2 + 0.13}] $ytrunk

# OSC BLOCK: the seven fine-2 loads next to D2 (four below, three above), then fine-1 loads 1, 3, .. 61,
# column j holding load 4j+1 below and 4j+3 above; the upper slot of the last column stays empty
set xo [expr {$d2_end + 1.1}]
set osc_first [expr {$xo + 1.0}]
for {set k 0} {$k < 7} {incr k} {
    set x [expr {$xo + ($k / 2) * $pitch2}]
    if {$k % 2 == 0} {
        place fine2_load $x 0
        pin f2_$k m2 [expr {$x - 0.33}] -1.3 [expr {$x - 0.07}] -0.9
    } else {
        place fine2_load $x 8.0 v
        pin f2_$k m2 [expr {$x - 0.33}] 8.9 [expr {$x - 0.07}] 9.3
    }
    if {$k % 2 == 0} {
        stub [expr {$x + 1.0}]
        lappend bridges [expr {$x + 1.0}]
    }
}
set xf [expr {$xo + 4 * $pitch2 + 0.3}]
for {set j 0} {$j < 16} {incr j} {
    set x [expr {$xf + $j * $pitch}]
    place fine1_load $x 0
    pin f1_[expr {4 * $j + 1}] m2 [expr {$x - 0.13}] -1.3 [expr {$x + 0.13}] -0.9
    if {4 * $j + 3 < 63} {
        place fine1_load $x 8.0 v
        pin f1_[expr {4 * $j + 3}] m2 [expr {$x - 0.13}] 8.9 [expr {$x + 0.13}] 9.3
    }
    stub [expr {$x + 0.615}]
    lappend bridges [expr {$x + 0.615}]
}
set xend [expr {$xf + 15 * $pitch + 1.16}]

# osc trunk: on every drain of D2, along the osc block; the pin is its right end
rect m2 [expr {$d2_first - 0.16}] [expr {$ytrunk - 0.15}] [expr {$xend + 0.6}] [expr {$ytrunk + 0.15}]
for {set c $d2_first} {$c <= $d2_last + 0.01} {set c [expr {$c + 0.88}]} { via1 $c $ytrunk }
pin osc m2 [expr {$xend + 0.3}] [expr {$ytrunk - 0.15}] [expr {$xend + 0.6}] [expr {$ytrunk + 0.15}]

# PROPORTIONAL LOAD: pfet_01v8_lvt W = 4 (four fingers of 1.0) L = 1, in the upper row's well above
# D1 and D2, its five diffusion contacts strapped on metal 1 to y. y runs on metal 3 from D1's gate
# contact straight up to its pin, crossing the n1 trunk once; vp's gate contact is above the device,
# its wire straight up to the top edge, and no n1 or osc wire passes over the device or beside vp.
set xm [expr {$pad1 + 3.1}]
set ym 5.65
device pfet_01v8_lvt $xm $ym w 1.0 l 1 nf 4
foreach c [list -2.58 -1.29 0 1.29 2.58] { mcon [expr {$xm + $c}] 5.3 }
rect m1 [expr {$pad1 - 0.16}] 5.155 [expr {$xm + 2.695}] 5.445
via12 $pad1 1.365
via12 $pad1 5.3
rect m3 [expr {$pad1 - 0.15}] 1.18 [expr {$pad1 + 0.15}] 9.3
pin y m3 [expr {$pad1 - 0.15}] 8.9 [expr {$pad1 + 0.15}] 9.3
rect poly [expr {$xm - 2.435}] 6.28 [expr {$xm + 2.435}] 6.665
polypad $xm 6.5
mcon $xm 6.5
via1 $xm 6.5
pin vp m2 [expr {$xm - 0.13}] 6.3 [expr {$xm + 0.13}] 9.3

# RAILS AND TAPS: vss at y = 0 and y = 8.0 over p-taps, vdd at y = 4.0 over an n-tap, the length of the
# block. The vdd rail's li and its contacts stop 0.17 short of each a bridge, which passes under it.
set x0 -2.0
set x1 [expr {$xend + 2.0}]
foreach {y tap cont} {0 psubdiff psc 8.0 psubdiff psc} {
    rect $tap [expr {$x0 + 0.9}] [expr {$y - 0.145}] [expr {$x1 - 0.9}] [expr {$y + 0.145}]
    rect $cont [expr {$x0 + 1.02}] [expr {$y - 0.085}] [expr {$x1 - 1.02}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.9}] [expr {$y - 0.17}] [expr {$x1 - 0.9}] [expr {$y + 0.17}]
    rect mcon [expr {$x0 + 1.02}] [expr {$y - 0.085}] [expr {$x1 - 1.02}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
}
rect nsubdiff [expr {$x0 + 0.9}] 3.855 [expr {$x1 - 0.9}] 4.145
set s [expr {$x0 + 0.9}]
foreach b [concat [lsort -real $bridges] [expr {$x1 - 0.9 + 0.255}]] {
    set e [expr {$b - 0.255}]
    rect li $s 3.83 $e 4.17
    if {$e - $s > 0.45} {
        rect nsc [expr {$s + 0.12}] 3.915 [expr {$e - 0.12}] 4.085
        rect mcon [expr {$s + 0.12}] 3.915 [expr {$e - 0.12}] 4.085
    }
    set s [expr {$b + 0.255}]
}
rect m1 [expr {$x0 + 0.9}] 3.76 [expr {$x1 - 0.9}] 4.24
rect nwell [expr {$x0 + 0.6}] 1.45 [expr {$x1 - 0.6}] 6.55
pin vdd m1 [expr {$x0 + 1.4}] 3.76 [expr {$x0 + 1.8}] 4.24
pin vss m1 [expr {$x0 + 1.4}] -0.24 [expr {$x0 + 1.8}] 0.24

# GUARD RING: p-tap on vss around the block, against substrate noise from its neighbours; its
# contacts stop 0.12 short of each corner. The vss rails reach it at both ends.
set ring [list $x0 -1.09 $x1 -0.8  $x0 8.8 $x1 9.09  $x0 -1.09 [expr {$x0 + 0.29}] 9.09 \
               [expr {$x1 - 0.29}] -1.09 $x1 9.09]
foreach {a b c d} $ring {
    rect psubdiff $a $b $c $d
    rect li $a $b $c $d
    rect m1 $a $b $c $d
    set hx [expr {$c - $a > $d - $b ? 0.12 : 0.06}]
    set hy [expr {$c - $a > $d - $b ? 0.06 : 0.12}]
    rect psc [expr {$a + $hx}] [expr {$b + $hy}] [expr {$c - $hx}] [expr {$d - $hy}]
    rect mcon [expr {$a + $hx}] [expr {$b + $hy}] [expr {$c - $hx}] [expr {$d - $hy}]
}

gds write $out/dco_fine.gds
puts "wrote $out/dco_fine.gds"
quit -noprompt
