# dco_fine drawn from the kit's device generators; make layout writes build/layout/dco_fine.gds.
# Sizes in um. The load cells are drawn upright (vss rail at y = 0, vdd rail at y = 4.0).

set out build/layout
file mkdir $out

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
# NOR2 load, upright: vss rail at y = 0, vdd rail at y = 4.0, b's poly column at x = 0, pitch 1.84.
# pB and pA share their middle diffusion (x), nA and nB their drain (o). Both gates run straight from
# the nfet to the pfet. b is contacted in the gap, a above the pfets, next to the trunk.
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
rect poly 0.365 3.2 0.865 3.595
polypad 0.615 3.43
rect li 0.365 3.345 0.865 3.515
# o: shared nfet drain to pA's drain, under the b contact
rect li 0.135 0.85 0.305 1.235
rect li 0.135 1.065 1.095 1.235
rect li 0.925 1.065 1.095 1.83
# supplies
rect li -0.305 0 -0.135 0.85
rect li 0.575 0 0.745 0.85
rect li -0.305 3.09 -0.135 4.0
# a onto the trunk
mcon 0.615 3.43
via12 0.615 3.43
# b out on metal 2
mcon 0 1.49
via1 0 1.49
rect m2 -0.13 1.33 0.13 4.0

# ---------------------------------------------------------------- FINE-2 LOAD
# Inverter load whose rails are the bit (en) and its complement (eb), upright like fine1_load, en's
# column at x = 0, pitch 2.0. Xin and Xn share eb; Xip and Xp stand on their own diffusions.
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
# a onto the trunk, en out on metal 2
mcon 1.0 3.43
via12 1.0 3.43
via1 -0.2 2.0
rect m2 -0.33 1.84 -0.07 4.0

# ---------------------------------------------------------------- TOP
# Two rows share the vss rail in the middle, n1's loads above it and osc's below (mirrored), with the
# vdd rails and n-well taps on the outer edges. Each driver sits in the middle of its row, so its
# farthest load is half a row away, and D1 stands over D2, so n1 reaches D2's gate in one short wire.
cellname create dco_fine
load dco_fine

set pitch 1.84
set half [expr {16 * $pitch}]
set center 18.6
set xc [expr {$half}]
set xr [expr {$half + $center}]
set xend [expr {$xr + $half}]
set xd [expr {$xc + 10.0}]

# FINE-1 LOADS: load 2j in the n1 row and load 2j+1 under it in the osc row, alternating as in the
# schematic. One cell drawn once, so every load sees the same stub onto its row's metal-3 trunk. Bits
# leave on metal 2 straight to the edge, even ones at the top, odd ones at the bottom. The osc row
# holds 31 loads; its last slot stays empty.
for {set j 0} {$j < 32} {incr j} {
    set x [expr {$j < 16 ? 0.46 + $j * $pitch : $xr + 0.46 + ($j - 16) * $pitch}]
    place fine1_load $x 0
    pin f1_[expr {2 * $j}] m2 [expr {$x - 0.13}] 4.0 [expr {$x + 0.13}] 5.3
    if {2 * $j + 1 < 63} {
        place fine1_load $x 0 v
        pin f1_[expr {2 * $j + 1}] m2 [expr {$x - 0.13}] -5.3 [expr {$x + 0.13}] -4.0
    }
}

# FINE-2 LOADS on the osc trunk beside D2, four left of it and three right
set k 0
foreach x [list 0.5 2.5 4.5 6.5 13.0 15.0 17.0] {
    set x [expr {$xc + $x}]
    place fine2_load $x 0 v
    pin f2_$k m2 [expr {$x - 0.33}] -5.3 [expr {$x - 0.07}] -4.0
    incr k
}

# D1 (y -> n1) and D2 (n1 -> osc): fingers of 0.5 um nfets and 1 um pfets drawn one by one (the
# generator's own fingers at L = 0.15 bring gate contacts into the rails), sharing their diffusion
# contacts; gates joined by a poly bar in the gap and contacted at its right end
proc driver {x sign fingers} {
    set y1 [expr {$sign * 0.95}]
    set y2 [expr {$sign * 1.9}]
    for {set i 0} {$i < $fingers} {incr i} {
        set g [expr {$x + ($i - ($fingers - 1) / 2.0) * 0.44}]
        device nfet_01v8 $g [expr {$sign * 0.70}] w 0.5 l 0.15
        device pfet_01v8 $g [expr {$sign * 2.40}] w 1.0 l 0.15
        rect poly [expr {$g - 0.075}] $y1 [expr {$g + 0.075}] $y2
    }
    set pad [expr {$x + ($fingers + 1) * 0.22 + 0.38}]
    set gl [expr {$x - ($fingers - 1) * 0.22 - 0.075}]
    rect poly $gl [expr {$sign * 1.2}] [expr {$pad + 0.165}] [expr {$sign * 1.53}]
    polypad $pad [expr {$sign * 1.365}]
    mcon $pad [expr {$sign * 1.365}]
    via1 $pad [expr {$sign * 1.365}]
    # sources to the rails, drains strapped on metal 1 up to the trunk's height
    for {set j 0} {$j <= $fingers} {incr j} {
        set c [expr {$x + ($j - $fingers / 2.0) * 0.44}]
        if {$j % 2 == 0} {
            rect li [expr {$c - 0.085}] 0 [expr {$c + 0.085}] [expr {$sign * 0.47}]
            rect li [expr {$c - 0.085}] [expr {$sign * 2.88}] [expr {$c + 0.085}] [expr {$sign * 4.0}]
        } else {
            mcon $c [expr {$sign * 0.70}]
            mcon $c [expr {$sign * 2.40}]
            rect m1 [expr {$c - 0.115}] [expr {$sign * 0.555}] [expr {$c + 0.115}] [expr {$sign * 3.59}]
        }
    }
    set d0 [expr {$x + (1 - $fingers / 2.0) * 0.44}]
    set d1 [expr {$x + ($fingers - 1 - $fingers / 2.0) * 0.44}]
    rect m1 [expr {$d0 - 0.115}] [expr {$sign * 3.27}] [expr {$d1 + 0.115}] [expr {$sign * 3.59}]
    return $pad
}
set pad1 [driver $xd 1 4]
set pad2 [driver $xd -1 6]

# n1 trunk: the left half ends on D1's left drain; the right half drops past the proportional load to
# D1's right drain at the nfet's height
rect m3 -1.0 3.245 [expr {$xd - 0.44 + 0.185}] 3.615
via12 [expr {$xd - 0.44}] 3.43
set xdrop [expr {$xr - 1.6}]
rect m3 [expr {$xdrop - 0.15}] 3.245 [expr {$xend + 1.0}] 3.615
rect m3 [expr {$xdrop - 0.15}] 0.515 [expr {$xdrop + 0.15}] 3.615
rect m3 [expr {$xd + 0.44}] 0.515 [expr {$xdrop + 0.15}] 0.885
via12 [expr {$xd + 0.44}] 0.70
# n1 down to D2's gate
rect m2 [expr {$xd + 0.44 - 0.13}] -1.495 [expr {$xd + 0.44 + 0.13}] 0.70
rect m2 [expr {$xd + 0.44 - 0.13}] -1.495 [expr {$pad2 + 0.13}] -1.235

# osc trunk, on every drain of D2; the pin is its right end
rect m3 -1.0 -3.615 [expr {$xend + 2.2}] -3.245
foreach c [list -0.88 0 0.88] { via12 [expr {$xd + $c}] -3.43 }
pin osc m3 [expr {$xend + 1.9}] -3.615 [expr {$xend + 2.2}] -3.245

# PROPORTIONAL LOAD: pfet_01v8_lvt W = 2.5 (two fingers of 1.25) L = 1, in the n1 row's well beside
# D1, its three diffusion contacts strapped to D1's gate contact (y). Its gate vp comes straight down
# from the top edge, and no n1 or osc wire passes over it or beside vp: the n1 trunk's right half
# passes below it at the nfets' height.
set xm [expr {$xd + 4.0}]
device pfet_01v8_lvt $xm 2.475 w 1.25 l 1 nf 2
foreach c [list -1.29 0 1.29] { mcon [expr {$xm + $c}] 2.0 }
rect m1 [expr {$xm - 1.405}] 1.855 [expr {$xm + 1.405}] 2.145
rect m1 [expr {$pad1 - 0.16}] 1.205 [expr {$pad1 + 0.16}] 2.145
rect m1 [expr {$pad1 - 0.16}] 1.855 [expr {$xm - 1.2}] 2.145
rect poly [expr {$xm - 1.145}] 3.23 [expr {$xm + 1.145}] 3.595
polypad $xm 3.43
mcon $xm 3.43
via1 $xm 3.43
pin vp m2 [expr {$xm - 0.13}] 3.27 [expr {$xm + 0.13}] 5.3
pin y m2 [expr {$pad1 - 0.13}] 1.205 [expr {$pad1 + 0.13}] 5.3

# RAILS AND TAPS: vss in the middle, vdd on the outer edges, each over a tap the length of the block
set x0 -2.0
set x1 [expr {$xend + 2.0}]
foreach {y tap cont} {0 psubdiff psc 4.0 nsubdiff nsc -4.0 nsubdiff nsc} {
    rect $tap [expr {$x0 + 0.9}] [expr {$y - 0.145}] [expr {$x1 - 0.9}] [expr {$y + 0.145}]
    rect $cont [expr {$x0 + 1.02}] [expr {$y - 0.085}] [expr {$x1 - 1.02}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.9}] [expr {$y - 0.17}] [expr {$x1 - 0.9}] [expr {$y + 0.17}]
    rect mcon [expr {$x0 + 1.02}] [expr {$y - 0.085}] [expr {$x1 - 1.02}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.9}] [expr {$y - 0.24}] [expr {$x1 - 0.9}] [expr {$y + 0.24}]
}
rect m1 $x0 -0.24 $x1 0.24
rect nwell [expr {$x0 + 0.6}] 1.45 [expr {$x1 - 0.6}] 4.4
rect nwell [expr {$x0 + 0.6}] -4.4 [expr {$x1 - 0.6}] -1.45
# the two vdd rails joined at both ends on metal 2
foreach x [list [expr {$x0 + 1.0}] [expr {$x1 - 1.0}]] {
    rect m2 [expr {$x - 0.2}] -4.24 [expr {$x + 0.2}] 4.24
    via1 $x 4.0
    via1 $x -4.0
}
pin vdd m1 [expr {$x0 + 1.4}] 3.76 [expr {$x0 + 1.8}] 4.24
pin vss m1 [expr {$x0 + 1.4}] -0.24 [expr {$x0 + 1.8}] 0.24

# GUARD RING: p-tap on vss around the block, against substrate noise from its neighbours; its
# contacts stop 0.12 short of each corner
set ring [list $x0 -5.09 $x1 -4.8  $x0 4.8 $x1 5.09  $x0 -5.09 [expr {$x0 + 0.29}] 5.09 \
               [expr {$x1 - 0.29}] -5.09 $x1 5.09]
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
