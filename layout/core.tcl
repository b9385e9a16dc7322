# =============================================================================
# core.tcl                      Bit cell, data column and replica column
# =============================================================================

# bit cell lengths, follow cells/bitcell.sp
set pg_l 1.0
set pu_l 0.3

set out build/layout
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]

# replica_column is also a cell name in the kit's libraries, so search only here
path search .
drc off
units internal
snap internal


# -----------------------------------------------------------------------------
# Drawing primitives, um
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set box {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend box [format %.3fum $v]
    }
    box values {*}$box
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# pad of a cut, e0 on every side and e1 along dir (h or v)
proc pad {layer x y half e0 e1 dir} {
    if {$dir eq "h"} { set ex $e1; set ey $e0 } else { set ex $e0; set ey $e1 }
    rect $layer [expr {$x-$half-$ex}] [expr {$y-$half-$ey}] [expr {$x+$half+$ex}] [expr {$y+$half+$ey}]
}

proc dcon {type x y {dir v}} {
    square $type $x $y 0.085
    pad li $x $y 0.085 0 0.08 $dir
}

proc pcon {x y {dir v}} {
    pad poly $x $y 0.085 0.05 0.08 $dir
    square pc $x $y 0.085
    pad li $x $y 0.085 0 0.08 $dir
}

proc mcon {x y {dir h}} {
    square li $x $y 0.085
    square mcon $x $y 0.085
    pad m1 $x $y 0.085 0.03 0.06 $dir
}

proc via {x y {dir v}} {
    square via1 $x $y 0.13
    pad m1 $x $y 0.13 0 0.03 $dir
    pad m2 $x $y 0.13 0 0.03 $dir
}

# port label on a patch of metal, so it never relies on a subcell's paint
proc pin {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
    port make
}

# A strip of devices along x from x, centred on yc, w wide. Items alternate
# between regions (c contacted, - plain, an optional length after the letter)
# and gate lengths. Returns the centre of every item.
proc row {kind x yc w items} {
    set half [expr {$w/2}]
    set n [expr {int(($w - 0.25)/0.34 + 1e-6) + 1}]
    set x0 $x
    set centres {}
    set gates {}
    set cuts {}
    foreach item $items {
        if {[string is double -strict $item] && $item > 0} {
            lappend gates $x $item
            set len $item
        } else {
            set len [string range $item 1 end]
            if {$len eq ""} { set len [expr {[string index $item 0] eq "c" ? 0.29 : 0.21}] }
            if {[string index $item 0] eq "c"} { lappend cuts [expr {$x + $len/2}] }
        }
        lappend centres [expr {$x + $len/2}]
        set x [expr {$x + $len}]
    }
    rect ${kind}diff $x0 [expr {$yc - $half}] $x [expr {$yc + $half}]
    foreach {xg len} $gates {
        rect poly $xg [expr {$yc - $half - 0.13}] [expr {$xg + $len}] [expr {$yc + $half + 0.13}]
    }
    set y1 [expr {$yc - 0.17*($n - 1)}]
    foreach xc $cuts {
        for {set i 0} {$i < $n} {incr i} {
            square ${kind}dc $xc [expr {$y1 + 0.34*$i}] 0.085
        }
        rect li [expr {$xc - 0.085}] [expr {$y1 - 0.165}] [expr {$xc + 0.085}] [expr {2*$yc - $y1 + 0.165}]
    }
    return $centres
}

# -----------------------------------------------------------------------------
# Bit cell
# -----------------------------------------------------------------------------

# met2 tracks of a column: bl, vss, vdd, blb
proc trunks {y1 y2} {
    foreach x {0.35 0.75 1.15 1.55} {
        rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# The bitline edge (y = 0) and the nwell edge (y = cell_h) are both shared
# with a mirrored neighbour, so their contacts straddle the cell outline.
proc bitcell {} {
    global pg_l pu_l cell_w cell_h wl_y
    load bitcell -force

    # columns
    set x_bl    0.35
    set x_blb   1.55
    set x_mid   0.95
    set gl      0.635
    set gr      1.115
    set x_pq    [expr {min(0.35, $gl + 0.15 - $pu_l - 0.14)}]
    set x_pqb   [expr {2*$x_mid - $x_pq}]

    # rows
    set y_wl    [expr {0.14 + $pg_l/2}]
    set y_nb    [expr {$pg_l + 0.48}]
    set y_nt    [expr {$y_nb + 0.84}]
    set y_vss   [expr {($y_nb + $y_nt)/2}]
    set y_nq    [expr {$y_nt - 0.145}]
    set y_xq    [expr {$y_nt + 0.275}]
    set y_xqb   [expr {$y_xq + 0.42}]
    set y_pb    [expr {$y_xqb + 0.32}]
    set y_pt    [expr {$y_pb + 0.42}]
    set y_pc    [expr {($y_pb + $y_pt)/2}]
    set cell_h  [expr {$y_pt + 0.395}]
    set cell_w  1.90

    # pass gates and pull-downs
    rect ndiff 0.14 -0.145 0.56 $y_nb
    rect ndiff 1.34 -0.145 1.76 $y_nb
    rect ndiff 0.14 $y_nb 1.76 $y_nt
    rect poly 0 0.14 $cell_w [expr {0.14 + $pg_l}]

    # pull-ups and the nwell tap
    rect nwell 0 [expr {$y_pb - 0.18}] $cell_w $cell_h
    rect pdiff [expr {$x_pq - 0.125}] $y_pb [expr {$x_pqb + 0.125}] $y_pt
    rect nsd 0.745 [expr {$cell_h - 0.125}] 1.155 [expr {$cell_h + 0.125}]

    # inverter gates, widened to pu_l over the pull-ups
    set top [expr {$y_pt + 0.13}]
    rect poly $gl [expr {$y_nb - 0.13}] [expr {$gl + 0.15}] $y_xqb
    rect poly [expr {$gl + 0.15 - $pu_l}] $y_xqb [expr {$gl + 0.15}] $top
    rect poly $gr [expr {$y_nb - 0.13}] [expr {$gr + 0.15}] $y_xq
    rect poly $gr $y_xq [expr {$gr + $pu_l}] $top

    # diffusion contacts
    dcon ndc $x_bl 0
    dcon ndc $x_blb 0
    dcon ndc $x_bl $y_nq
    dcon ndc $x_blb $y_nq
    dcon ndc $x_mid $y_vss
    dcon pdc $x_pq $y_pc
    dcon pdc $x_pqb $y_pc
    dcon pdc $x_mid $y_pc
    dcon nsc $x_mid $cell_h

    # cross coupling, q to the right gate and qb to the left
    pcon [expr {$gr + 0.075}] $y_xq
    pcon [expr {$gl + 0.075}] $y_xqb
    rect li [expr {min($x_pq, $x_bl) - 0.085}] [expr {$y_nq - 0.085}] [expr {max($x_pq, $x_bl) + 0.085}] $y_pc
    rect li [expr {min($x_pq, $x_bl) - 0.085}] [expr {$y_xq - 0.085}] [expr {$gr + 0.16}] [expr {$y_xq + 0.085}]
    rect li [expr {min($x_pqb, $x_blb) - 0.085}] [expr {$y_nq - 0.085}] [expr {max($x_pqb, $x_blb) + 0.085}] $y_pc
    rect li [expr {$gl - 0.01}] [expr {$y_xqb - 0.085}] [expr {max($x_pqb, $x_blb) + 0.085}] [expr {$y_xqb + 0.085}]
    rect li [expr {$x_mid - 0.085}] $y_pc [expr {$x_mid + 0.085}] $cell_h

    # wordline strap and rails
    pcon $x_mid $y_wl
    mcon $x_mid $y_wl
    mcon $x_mid $y_vss
    mcon $x_mid $cell_h
    rect m1 0 [expr {$y_wl - 0.115}] $cell_w [expr {$y_wl + 0.115}]
    rect m1 0 [expr {$y_vss - 0.115}] $cell_w [expr {$y_vss + 0.115}]
    rect m1 0 [expr {$cell_h - 0.115}] $cell_w [expr {$cell_h + 0.115}]

    # bitlines and supply trunks
    foreach x [list $x_bl $x_blb] {
        mcon $x 0 v
        via $x 0
    }
    via 0.75 $y_vss
    via 1.15 $cell_h
    trunks 0 $cell_h

    set wl_y $y_wl
    box values 0 0 [format %.3fum $cell_w] [format %.3fum $cell_h]
    property FIXED_BBOX [box values]
    save bitcell
}

# ptap row between two bitline edges
proc strap {} {
    global cell_w strap_h
    load strap -force
    set strap_h 1.08
    set y [expr {$strap_h/2}]

    rect psd 0.14 [expr {$y - 0.125}] 1.76 [expr {$y + 0.125}]
    foreach x {0.35 0.95 1.55} {
        square psc $x $y 0.085
    }
    rect li 0.185 [expr {$y - 0.085}] 1.715 [expr {$y + 0.085}]

    mcon 0.95 $y
    rect m1 0 [expr {$y - 0.115}] $cell_w [expr {$y + 0.115}]
    via 0.75 $y
    trunks 0 $strap_h

    box values 0 0 [format %.3fum $cell_w] [format %.3fum $strap_h]
    property FIXED_BBOX [box values]
    save strap
}

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

# Rows from y = 0 up, even rows upright and odd rows flipped. The cell has
# no substrate tap, so a ptap strap sits at the bottom and after every fourth
# row, which keeps every nfet well inside the 15 um latch-up distance.
# Returns each row's wordline height.
proc cell_array {} {
    global cell_h strap_h wl_y
    set y 0
    set wordlines {}
    for {set r 0} {$r < 16} {incr r} {
        if {$r % 4 == 0} {
            getcell strap child 0 0 parent 0 [format %.3fum $y]
            set y [expr {$y + $strap_h}]
        }
        if {$r % 2} {
            getcell bitcell child 0 0 parent 0 [format %.3fum [expr {$y + $cell_h}]] v
            lappend wordlines [expr {$y + $cell_h - $wl_y}]
        } else {
            getcell bitcell child 0 0 parent 0 [format %.3fum $y]
            lappend wordlines [expr {$y + $wl_y}]
        }
        set y [expr {$y + $cell_h}]
    }
    getcell strap child 0 0 parent 0 [format %.3fum $y]
    return $wordlines
}

# -----------------------------------------------------------------------------
# Precharge, equalizer and write driver
# -----------------------------------------------------------------------------

proc precharge {left right} {
    rect nwell -1.46 -4.43 1.94 0

    # precharge pair, gates joined to the equalizer's by a poly bar
    row p 0.205 -0.6 0.84 {c 0.15 c0.61 0.15 c}
    row p 0.585 -1.87 0.42 {c 0.15 c}
    rect poly 0.495 -1.475 0.645 -1.15
    rect poly 1.255 -1.475 1.405 -1.15
    rect poly 0.875 -1.53 1.025 -1.4
    rect poly 0.495 -1.475 1.405 -1.205
    pcon 0.95 -1.34 h
    mcon 0.95 -1.34 h
    rect m1 $left -1.455 $right -1.225
    pin pre_n m1 [expr {$left + 0.2}] -1.34

    # bitline and vdd contacts
    mcon 0.35 -0.6 v
    via 0.35 -0.6
    rect li 0.865 -0.685 1.235 -0.515
    mcon 1.15 -0.6 v
    via 1.15 -0.6
    mcon 1.55 -0.6 v
    via 1.55 -0.6

    # equalizer, jogged out to the bitline tracks
    mcon 0.73 -1.87
    rect m1 0.35 -1.985 0.73 -1.755
    via 0.35 -1.87
    mcon 1.17 -1.87
    rect m1 1.17 -1.985 1.55 -1.755
    via 1.55 -1.87

    # restoring pair, each gate strapped across to the other bitline
    row p 0.205 -3.05 0.42 {c 0.15 c0.61 0.15 c}
    rect poly 0.495 -2.71 0.645 -2.52
    pcon 0.57 -2.52
    mcon 0.57 -2.52
    rect m1 0.57 -2.635 1.55 -2.405
    via 1.55 -2.52
    rect poly 1.255 -3.58 1.405 -3.39
    pcon 1.33 -3.58
    mcon 1.33 -3.58
    rect m1 0.35 -3.695 1.33 -3.465
    via 0.35 -3.58

    # restoring pair contacts
    mcon 0.35 -3.05 v
    via 0.35 -3.05
    rect li 0.865 -3.135 1.235 -2.965
    mcon 1.15 -3.05 v
    via 1.15 -3.05
    mcon 1.55 -3.05 v
    via 1.55 -3.05

    # nwell tap
    rect nsd 0.14 -4.25 1.76 -4.0
    foreach x {0.35 0.95 1.55} {
        square nsc $x -4.125 0.085
    }
    rect li 0.185 -4.21 1.715 -4.04
    mcon 1.15 -4.125 v
    via 1.15 -4.125
}

proc write_driver {left right} {
    # din inverter, the pmos in the precharge nwell
    row p -1.275 -3.0 0.84 {c 0.15 c}
    row n -1.275 -5.1 0.42 {c 0.15 c}
    rect poly -0.985 -4.76 -0.835 -3.55
    pcon -1.03 -4.595
    mcon -1.03 -4.595
    rect li -0.775 -5.1 -0.605 -3.0
    rect li -0.775 -4.68 0.115 -4.51

    # inverter supplies, vdd across to the nwell tap's via
    rect li -1.215 -4.21 -1.045 -3.0
    mcon -1.13 -4.125
    rect m1 -1.13 -4.24 1.15 -4.01
    rect li -1.215 -5.925 -1.045 -5.1
    mcon -1.13 -5.84

    # pull-down stacks, mirrored, enables inside
    row n -0.275 -5.5 1.26 {c 0.15 - 0.15 c}
    row n 1.085 -5.5 1.26 {c 0.15 - 0.15 c}
    # data gates: din_n in li from the inverter, din in metal1 over it
    pcon 0.03 -4.595
    pcon 1.87 -4.595
    mcon 1.87 -4.595
    rect m1 -1.03 -4.71 1.87 -4.48
    pin din m1 1.4 -4.595

    # enable gates joined under the stacks
    rect poly 0.375 -6.54 0.525 -6.2
    rect poly 1.375 -6.54 1.525 -6.2
    rect poly 0.375 -6.54 1.525 -6.27
    pcon 0.95 -6.405 h
    mcon 0.95 -6.405
    rect m1 $left -6.52 $right -6.29
    pin wen m1 [expr {$left + 0.2}] -6.405

    # bitline and vss straps
    mcon 0.67 -5.16
    rect m1 0.35 -5.275 0.67 -5.045
    via 0.35 -5.16
    mcon 1.23 -5.16
    rect m1 1.23 -5.275 1.55 -5.045
    via 1.55 -5.16

    mcon -0.13 -5.84
    mcon 2.03 -5.84
    rect m1 -1.13 -5.955 2.03 -5.725
    via 0.75 -5.84
}

# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------

# sizes, follow cells/sense_amp.sp
set sa {pre 0.42 load 0.42 latch 1.68 in_w 3.3 in_l 0.5 cut 0.84 tail 0.84 tail_l 0.3
        flag_p 0.84 flag_n 0.42 nor 0.42 hold_p 0.84 drv_p 0.84 drv_n 0.42}

proc lcol {x y1 y2} { rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc m1h {x1 x2 y} { rect m1 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.115}] }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc stub {xg y1 y2 {l 0.15}} { rect poly [expr {$xg - $l/2}] $y1 [expr {$xg + $l/2}] $y2 }

# gate contact at y on a gate of length l, joined to it by poly
proc gcon {xg yedge y {l 0.15}} {
    stub $xg $yedge $y $l
    pcon $xg $y
}

# well and substrate taps, 0.29 by 0.45
proc tap {type x y} {
    rect ${type}sd [expr {$x - 0.145}] [expr {$y - 0.225}] [expr {$x + 0.145}] [expr {$y + 0.225}]
    square ${type}sc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# nwell over a strip of width w at y and its tap at x
proc well {x1 y w xt} {
    set h [expr {max($w/2 + 0.18, 0.43)}]
    rect nwell $x1 [expr {$y - $h}] [expr {$xt + 0.33}] [expr {$y + $h}]
}

# The latch is mirrored about x = 0.95, the true side (out_t, x_t, bl) on the
# left. Bands run down from the write driver: output precharge and load pair,
# lvt latch pair, input pair, cut and tail, then the flags, the armed NOR, the
# output latch and the dout driver, each gate band a pmos strip over an nmos
# strip. out_t, out_c, x_t, x_c, one, zero, armed and sae run on m2 lanes on
# a 0.4 um pitch. sae reaches the tail on two lanes, one on each side, which
# couple it alike into both sides. Their coupling into x_t and x_c lifts both
# as sae rises and keeps the input pair nearer saturation: a single metal3
# lane on the axis, with 2.6 fF less wire, gave 10.5 mV of offset sigma
# against 7.7 mV.
proc sense_amp {} {
    global sa
    dict with sa {}

    # output precharge and load pair, vdd contacts outside, sae above
    set yc    -8.05
    set top   [expr {$yc + $pre/2}]
    set bot   [expr {$yc - $pre/2}]
    set yv    [expr {$top + 0.45}]
    set ysae  [expr {$yv + 0.46}]
    row p -0.875 $yc $pre {c0.53 0.15 c 0.15 c0.53}
    row p 1.125 $yc $pre {c0.53 0.15 c 0.15 c0.53}
    foreach x {-0.61 0.51 1.39 2.51} {
        lcol $x $yc $yv
        mcon $x $yv
    }
    tap n 3.2 $yc
    lcol 3.2 $yc $yv
    mcon 3.2 $yv
    m1h -0.61 3.2 $yv
    via 1.15 $yv
    well -1.1 $yc $pre 3.2
    foreach x {-0.27 2.17} {
        gcon $x [expr {$top + 0.13}] $ysae
        mcon $x $ysae
    }
    rect m1 -1.3 [expr {$ysae - 0.115}] 3.2 [expr {$ysae + 0.115}]
    pin sae m1 -1.0 $ysae
    foreach x {-0.05 1.95} {
        mcon $x $yc
        via $x $yc
    }

    # cross gates below, at two heights
    set ya   [expr {$bot - 0.35}]
    set yb   [expr {$ya - 0.46}]
    set gb   [expr {$bot - 0.13}]
    gcon 0.17 $gb $ya
    mcon 0.17 $ya
    m1h 0.17 1.95 $ya
    via 1.95 $ya
    gcon 1.73 $gb $yb
    mcon 1.73 $yb
    m1h -0.05 1.73 $yb
    via -0.05 $yb

    # lvt latch nmos, out contacts on the out lanes, poly dummies at the ends
    set t1  [expr {$yb - 0.9}]
    set yc  [expr {$t1 - $latch/2}]
    set bot [expr {$t1 - $latch}]
    row n -0.635 $yc $latch {c 0.15 c}
    row n 1.805 $yc $latch {c 0.15 c}
    foreach xg {-0.27 2.17} {
        rect nfetlvt [expr {$xg - 0.075}] $bot [expr {$xg + 0.075}] $t1
    }
    foreach xg {-0.835 2.735} {
        stub $xg [expr {$bot - 0.13}] [expr {$t1 + 0.13}]
    }
    foreach x {-0.05 1.95} {
        mcon $x $yc
        via $x $yc
    }
    mcon -0.49 $yc
    m1h -0.85 -0.49 $yc
    via -0.85 $yc
    mcon 2.39 $yc
    m1h 2.39 2.75 $yc
    via 2.75 $yc
    set yxt $yc
    set na  [expr {$bot - 0.35}]
    set nb  [expr {$na - 0.46}]
    gcon -0.27 [expr {$bot - 0.13}] $na
    mcon -0.27 $na
    m1h -0.27 1.95 $na
    via 1.95 $na
    gcon 2.17 [expr {$bot - 0.13}] $nb
    mcon 2.17 $nb
    m1h -0.05 2.17 $nb
    via -0.05 $nb

    # decision flags next to the latch, so the out lanes stay short
    set t4  [expr {$nb - 1.2}]
    set yp  [expr {$t4 - $flag_p/2}]
    set yn  [expr {$t4 - $flag_p - 0.9 - $flag_n/2}]
    set yq  [expr {$t4 + 0.35}]
    foreach x0 {-0.725 1.275} {
        row p $x0 $yp $flag_p {c0.6 0.15 c0.6}
        row n $x0 $yn $flag_n {c0.6 0.15 c0.6}
    }
    foreach xg {-0.05 1.95} {
        stub $xg [expr {$yn - $flag_n/2 - 0.13}] $yq
        pcon $xg $yq
        mcon $xg $yq
        rect m1 [expr {$xg - 0.13}] $yq [expr {$xg + 0.13}] [expr {$yq + 0.35}]
        via $xg [expr {$yq + 0.35}]
        m2v $xg [expr {$yq + 0.35}] -8.05
    }
    set yo [expr {$yn - $flag_n/2 - 0.3}]
    foreach {x xl} {-0.425 -1.25 2.325 3.15} {
        lcol $x $yo $yp
        mcon $x $yo
        m1h $x $xl $yo
        via $xl $yo
    }
    foreach x {0.325 1.575} {
        mcon $x $yp
        mcon $x $yn
    }
    m1h -0.725 3.15 $yp
    via 1.15 $yp
    tap n 3.15 $yp
    mcon 3.15 $yp
    well -0.95 $yp $flag_p 3.15
    m1h -0.725 2.6 $yn
    via 0.75 $yn

    set yflags $yo

    # input pair, tail contact on the axis, gate contacts above
    set t2  [expr {$yo - 0.9}]
    set yc  [expr {$t2 - $in_w/2}]
    set bot [expr {$t2 - $in_w}]
    lassign [row n [expr {0.515 - $in_l}] $yc $in_w [list c $in_l c $in_l c]] xd_t xg_t xs xg_c xd_c
    foreach xg [list [expr {$xd_t - 0.345}] [expr {$xd_c + 0.345}]] {
        stub $xg [expr {$bot - 0.13}] [expr {$t2 + 0.13}]
    }
    set ybl [expr {$t2 + 0.3}]
    foreach {xg xl} [list $xg_t 0.35 $xg_c 1.55] {
        gcon $xg [expr {$t2 + 0.13}] $ybl $in_l
        mcon $xg $ybl
        m1h $xg $xl $ybl
        via $xl $ybl
    }
    mcon $xd_t $yc
    m1h -0.85 $xd_t $yc
    via -0.85 $yc
    m2v -0.85 $yc $yxt
    mcon $xd_c $yc
    m1h $xd_c 2.75 $yc
    via 2.75 $yc
    m2v 2.75 $yc $yxt
    set ytail $yc

    # cut over tail, sae gate then armed gate below
    set t3  [expr {$bot - 0.55}]
    set yc  [expr {$t3 - $cut/2}]
    set bot [expr {$t3 - $cut}]
    row n 0.805 $yc $cut [list c 0.15 -0.21 $tail_l c]
    lcol 0.95 $yc $ytail
    mcon 1.9 $yc
    m1h 0.75 2.6 $yc
    via 0.75 $yc
    tap p 2.6 $yc
    mcon 2.6 $yc
    set ps  [expr {$bot - 0.3}]
    set pa  [expr {$ps - 0.46}]
    gcon 1.605 [expr {$bot - 0.13}] $ps $tail_l
    mcon 1.605 $ps
    m1h 1.605 2.35 $ps
    via 2.35 $ps
    gcon 1.17 [expr {$bot - 0.13}] $pa
    mcon 1.17 $pa
    m1h 1.17 1.55 $pa
    via 1.55 $pa
    foreach x {-0.45 2.35} {
        via $x $ysae
        m2v $x $ps $ysae
    }
    set yarmed $pa

    # armed NOR
    set t5  [expr {$pa - 0.95}]
    set yp  [expr {$t5 - $nor/2}]
    set yj  [expr {$t5 - $nor - 0.45}]
    set yn  [expr {$t5 - $nor - 0.9 - $nor/2}]
    set yq  [expr {$t5 + 0.35}]
    row p -0.1 $yp $nor {c0.6 0.15 -0.6 0.15 c0.6}
    row n -0.1 $yn $nor {c0.6 0.15 c0.6 0.15 c0.6}
    foreach {xg xl} {0.575 -1.25 1.325 3.15} {
        stub $xg [expr {$yn - $nor/2 - 0.13}] $yq
        pcon $xg $yq
        mcon $xg $yq
        m1h $xg $xl $yq
        via $xl $yq
    }
    lcol 1.7 $yj $yp
    rect li 0.865 [expr {$yj - 0.085}] 1.785 [expr {$yj + 0.085}]
    lcol 0.95 $yn $yj
    mcon 1.7 $yj
    m1h 1.55 1.7 $yj
    via 1.55 $yj
    m2v 1.55 $yj $yarmed
    mcon 0.2 $yp
    m1h -0.1 3.15 $yp
    via 1.15 $yp
    tap n 3.15 $yp
    mcon 3.15 $yp
    well -0.3 $yp $nor 3.15
    set ysense_bottom $yp
    foreach x {0.2 1.7} {
        mcon $x $yn
    }
    m1h -0.1 2.0 $yn
    via 0.75 $yn

    # output latch, NOR pair on vdd_hold, hold_b on the left
    set t6  [expr {$yn - $nor/2 - 1.0}]
    set yp  [expr {$t6 - $hold_p/2}]
    set yj  [expr {$t6 - $hold_p - 0.45}]
    set yn  [expr {$t6 - $hold_p - 0.9 - $nor/2}]
    set yq  [expr {$t6 + 0.35}]
    row p -1.09 $yp $hold_p {c0.53 0.15 -0.53 0.15 c0.53}
    row n -1.09 $yn $nor {c0.53 0.15 c0.53 0.15 c0.53}
    row p 1.1 $yp $hold_p {c0.53 0.15 -0.53 0.15 c0.53}
    row n 1.1 $yn $nor {c0.53 0.15 c0.53 0.15 c0.53}
    foreach {xg xl} {-0.485 -1.25 2.385 3.15} {
        stub $xg [expr {$yn - $nor/2 - 0.13}] $yq
        pcon $xg $yq
        mcon $xg $yq
        m1h $xg $xl $yq
        via $xl $yq
    }
    m2v -1.25 $yq $yflags
    m2v 3.15 $yq $yflags
    foreach xg {0.195 1.705} {
        stub $xg [expr {$yn - $nor/2 - 0.13}] [expr {$yp + $hold_p/2 + 0.13}]
    }
    foreach {xp xn} {0.535 -0.145 1.365 2.045} {
        lcol $xp $yj $yp
        rect li [expr {min($xp, $xn) - 0.085}] [expr {$yj - 0.085}] [expr {max($xp, $xn) + 0.085}] [expr {$yj + 0.085}]
        lcol $xn $yn $yj
    }
    foreach x {-0.825 2.725} {
        mcon $x $yp
    }
    m1h -0.825 3.45 $yp
    tap n 3.45 $yp
    mcon 3.45 $yp
    pin vdd_hold m1 3.1 $yp
    well -1.27 $yp $hold_p 3.45
    foreach x {-0.825 0.535 1.365 2.725} {
        mcon $x $yn
    }
    m1h -0.825 2.725 $yn
    via 0.75 $yn

    # cross coupling below the nmos, hold_b on to the dout driver
    set ca [expr {$yn - $nor/2 - 0.3}]
    set cb [expr {$ca - 0.46}]
    set gb [expr {$yn - $nor/2 - 0.13}]
    lcol -0.145 $ca $yn
    mcon -0.145 $ca
    gcon 1.705 $gb $ca
    mcon 1.705 $ca
    m1h -0.145 1.705 $ca
    lcol 2.045 $cb $yn
    mcon 2.045 $cb
    gcon 0.195 $gb $cb
    mcon 0.195 $cb
    m1h 0.195 2.045 $cb

    # dout driver on vdd_dout
    set t7  [expr {$cb - 0.9}]
    set yp  [expr {$t7 - $drv_p/2}]
    set yn  [expr {$t7 - $drv_p - 0.6 - $drv_n/2}]
    set yq  [expr {$t7 + 0.35}]
    row p -0.75 $yp $drv_p {c0.53 0.15 c0.53}
    row n -0.75 $yn $drv_n {c0.53 0.15 c0.53}
    stub -0.145 [expr {$yn - $drv_n/2 - 0.13}] $yq
    pcon -0.145 $yq
    lcol -0.145 $yq $ca
    lcol -0.485 $yn $yp
    set yo [expr {($yp + $yn)/2}]
    mcon -0.485 $yo
    rect m1 -0.63 [expr {$yo - 0.145}] -0.34 [expr {$yo + 0.145}]
    pin dout m1 -0.485 $yo
    mcon 0.195 $yp
    m1h 0.195 3.15 $yp
    tap n 3.15 $yp
    mcon 3.15 $yp
    pin vdd_dout m1 2.7 $yp
    well -0.95 $yp $drv_p 3.15
    mcon 0.195 $yn
    m1h 0.195 3.15 $yn
    via 0.75 $yn
    tap p 3.15 $yn
    mcon 3.15 $yn

    return [list $ybl $yn $ysense_bottom $yv]
}

# -----------------------------------------------------------------------------
# Column
# -----------------------------------------------------------------------------

proc column {} {
    load column -force
    set wordlines [cell_array]
    set left  -1.46
    set right 4.52
    precharge $left $right
    write_driver $left $right
    foreach {ybl yvss ysense_bottom ysense_top} [sense_amp] break
    rect m2 0.22 $ybl 0.48 0
    rect m2 1.42 $ybl 1.68 0
    rect m2 0.62 $yvss 0.88 0

    # The vdd trunk ends at the precharge nwell tap. The sense amplifier's
    # nwells are tied to vdd_sense, its own trunk on the same track below.
    rect m2 1.02 -4.125 1.28 0
    rect m2 1.02 $ysense_bottom 1.28 $ysense_top

    # pins
    foreach y $wordlines r {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        pin wl$r m1 0.15 $y
    }
    pin bl  m2 0.35 -0.3
    pin vss m2 0.75 -0.3
    pin vdd m2 1.15 -0.3
    pin blb m2 1.55 -0.3
    pin vdd_sense m2 1.15 $ysense_top
    save column
    gds write column.gds
}

# -----------------------------------------------------------------------------
# Replica column
# -----------------------------------------------------------------------------

# sizes, follow cells/replica_column.sp and cells/dummy_bitline_driver.sp
set dbd_pass_l  1.0
set dbd_pass_w  0.84
set dbd_stack_w 0.42
set p1_w        0.84
set det_p_w     8.4
set det_p_l     0.35
set det_n_w     0.84
set det_n_l     0.15
set foot_w      0.84
set foot_l      0.15
set finger_w    2.8

# m2 tracks beside the detectors
set track {dbl 0.35 vss 0.75 vdd 1.15 rd 1.55 done 1.95}

# Tap strip along x with its li and its metal1 rail
proc tap_row {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    for {set x [expr {$x1 + 0.21}]} {$x <= $x2 - 0.21} {set x [expr {$x + 0.48}]} {
        square ${kind}sc $x $y 0.085
        mcon $x $y
    }
    rect li [expr {$x1 + 0.045}] [expr {$y - 0.085}] [expr {$x2 - 0.045}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# One dummy bitline driver: pass gate and a two-finger pull-down in one
# strip, the pmos charge stack beside it in an nwell column shared by the
# units, with z joined under all three.
proc dbd_unit {} {
    global dbd_pass_l dbd_pass_w dbd_stack_w dbd_x
    load dbd -force
    set top [expr {$dbd_pass_w/2}]
    set g [expr {$top + 0.275}]
    set x [row n 0.205 0 $dbd_pass_w [list c $dbd_pass_l c 0.15 c 0.15 c]]
    foreach {x_dbl x_pass x_z1 x_pull1 x_vss x_pull2 x_z2} $x break
    set x0 [expr {$x_vss + 1.495}]
    set y [row p $x0 0 $dbd_stack_w {c 0.15 -0.3 0.15 c}]
    foreach {x_vdd x_idle - x_charge x_z3} $y break
    set x_rd [expr {$x0 + 1.215}]
    rect nwell [expr {$x0 - 0.18}] -0.86 [expr {$x_z3 + 0.325}] 0.86
    set x_dwl [expr {$x_pass + $dbd_pass_l/2 - 0.135}]
    set dbd_x [list dwl [expr {$x_vss - 0.42}] en $x_vss vdd $x_vdd rd $x_rd nwell [expr {$x0 - 0.18}] edge [expr {$x_z3 + 0.325}]]

    # gates: dwl, en on a bar over both fingers and on the idle device, and
    # rd_pre_n on the charge device
    rect poly [expr {$x_pass - $dbd_pass_l/2}] $top [expr {$x_pass + $dbd_pass_l/2}] [expr {$g - 0.1}]
    pcon $x_dwl $g
    mcon $x_dwl $g v
    rect m1 $x_dwl [expr {$g - 0.16}] [expr {$x_vss - 0.42}] [expr {$g + 0.16}]
    via [expr {$x_vss - 0.42}] $g
    rect poly [expr {$x_pull1 - 0.075}] [expr {$top + 0.075}] [expr {$x_pull2 + 0.075}] [expr {$g + 0.135}]
    pcon $x_vss $g h
    mcon $x_vss $g
    foreach {xg xp} [list $x_idle [expr {$x_idle - 0.04}] $x_charge [expr {$x_charge + 0.04}]] {
        rect poly [expr {$xg - 0.075}] 0 [expr {$xg + 0.075}] [expr {$g - 0.1}]
        pcon $xp $g
        mcon $xp $g
    }
    rect m1 $x_vss [expr {$g - 0.115}] [expr {$x_idle - 0.04}] [expr {$g + 0.115}]
    rect m1 [expr {$x_charge + 0.04}] [expr {$g - 0.115}] $x_rd [expr {$g + 0.115}]
    via $x_rd $g

    # z under the strip, vss, dbl and vdd on the middle line
    set yb [expr {-$top - 0.17}]
    foreach xz [list $x_z1 $x_z2 $x_z3] {
        rect li [expr {$xz - 0.085}] [expr {$yb - 0.085}] [expr {$xz + 0.085}] 0
    }
    rect li [expr {$x_z1 - 0.085}] [expr {$yb - 0.085}] [expr {$x_z3 + 0.085}] [expr {$yb + 0.085}]
    mcon $x_vss 0
    rect m1 0.75 -0.115 $x_vss 0.115
    via 0.75 0
    mcon $x_dbl 0 v
    via $x_dbl 0
    mcon $x_vdd 0 v
    via $x_vdd 0
    save dbd
}

# One footed detector with half of the shared foot, so that detect and stop
# are the same cell placed twice in one orientation. y = 0 is the vdd rail
# with its well tap and x = 0 the left end of the PMOS strip. The foot and
# its LVT neighbour share one contact, which is kept 0.45 long because the
# LVT implant must stay that far from the foot's gate. The foot joins the
# other detector's in metal2 at x_foot, drawn over the whole cell height.
proc detector {} {
    global det_p_w det_p_l det_n_w det_n_l foot_w foot_l finger_w det
    load detector -force

    # rows
    set nf     [expr {int(ceil($det_p_w/$finger_w - 1e-6))}]
    set wp     [expr {$det_p_w/$nf}]
    set wf     [expr {$foot_w/2}]
    set p_top  -0.425
    set p_bot  [expr {$p_top - $wp}]
    set y_in   [expr {$p_bot - 0.4}]
    set n_top  [expr {$y_in - 0.45}]
    set n_bot  [expr {$n_top - max($det_n_w, $wf)}]
    set y_foot [expr {$n_top - 0.2}]
    set y_dn   [expr {$n_top - $wf - 0.18}]
    set y_vss  [expr {$n_bot - 0.425}]

    # LVT PMOS fingers, sources up to the rail, drains down to the output bar
    set items c
    for {set i 0} {$i < $nf} {incr i} { lappend items $det_p_l c }
    set yc [expr {$p_top - $wp/2}]
    set x [row p 0 $yc $wp $items]
    set drains {}
    set gate_end 0
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [lindex $x [expr {2*$k}]]
        if {$k % 2} {
            rect li [expr {$xs - 0.085}] [expr {$y_in - 0.085}] [expr {$xs + 0.085}] $yc
            lappend drains $xs
        } else {
            rect li [expr {$xs - 0.085}] $yc [expr {$xs + 0.085}] 0
        }
        if {$k == $nf} break
        set xg [lindex $x [expr {2*$k + 1}]]
        set left  [expr {$xg - $det_p_l/2}]
        set right [expr {$xg + $det_p_l/2}]
        rect poly $left $y_in $right $p_bot
        rect pfetlvt $left $p_bot $right $p_top
        set gate_end $right
    }
    set x_end [expr {[lindex $x end] + 0.145}]
    set x_out [lindex $drains end]
    rect li [expr {[lindex $drains 0] - 0.085}] [expr {$y_in - 0.085}] [expr {$x_out + 0.085}] [expr {$y_in + 0.085}]

    # LVT NMOS under the last drain, and half the foot on its left
    set x_l [expr {$x_out + 0.145 - 0.74 - $det_n_l}]
    set x_f [expr {$x_l - 0.39 - $foot_l}]
    set x [row n $x_l [expr {$n_top - $det_n_w/2}] $det_n_w [list c0.45 $det_n_l c]]
    set x_shared [lindex $x 0]
    set xg [lindex $x 1]
    rect poly [expr {$xg - $det_n_l/2}] $n_top [expr {$xg + $det_n_l/2}] $y_in
    rect nfetlvt [expr {$xg - $det_n_l/2}] [expr {$n_top - $det_n_w}] [expr {$xg + $det_n_l/2}] $n_top
    rect li [expr {$x_out - 0.085}] [expr {$n_top - $det_n_w/2}] [expr {$x_out + 0.085}] $y_in
    set x [row n $x_f [expr {$n_top - $wf/2}] $wf [list c $foot_l -0.55]]
    set x_vss [lindex $x 0]
    set xg [lindex $x 1]
    rect li [expr {$x_vss - 0.085}] $y_vss [expr {$x_vss + 0.085}] [expr {$n_top - $wf/2}]

    # dbl on a poly bar under the strips, contacted at the left
    rect poly 0.145 [expr {$y_in - 0.075}] [expr {max($gate_end, $xg + $det_n_l/2)}] [expr {$y_in + 0.075}]
    pcon 0.145 $y_in h
    mcon 0.145 $y_in

    # done_n on the foot gate, bent out to a contact left of the vss column
    set x_dn [expr {$x_vss - 0.475}]
    rect poly [expr {$xg - $foot_l/2}] [expr {$y_dn - 0.075}] [expr {$xg + $foot_l/2}] [expr {$n_top - $wf}]
    rect poly $x_dn [expr {$y_dn - 0.075}] [expr {$xg + $foot_l/2}] [expr {$y_dn + 0.075}]
    pcon $x_dn $y_dn
    mcon $x_dn $y_dn

    # output contact, foot strap and rails
    set x_pin [expr {([lindex $drains 0] + $x_out)/2}]
    mcon $x_pin $y_in
    rect m1 [expr {$x_pin - 0.2}] [expr {$y_in - 0.115}] [expr {$x_pin + 0.2}] [expr {$y_in + 0.115}]
    set x_foot [expr {$x_end + 0.35}]
    mcon $x_shared $y_foot
    rect m1 $x_shared [expr {$y_foot - 0.115}] $x_foot [expr {$y_foot + 0.115}]
    via $x_foot $y_foot
    set h [expr {0.6 - $y_vss}]
    rect m2 [expr {$x_foot - 0.13}] [expr {0.3 - $h}] [expr {$x_foot + 0.13}] 0.3
    set x2 [expr {$x_end + 0.15}]
    tap_row n -0.15 $x2 0
    tap_row p -0.15 $x2 $y_vss
    rect nwell -0.33 [expr {$p_bot - 0.18}] [expr {$x2 + 0.18}] 0.305

    set det [list h $h x2 $x2 y_in $y_in y_dn $y_dn y_vss $y_vss x_dn $x_dn x_pin $x_pin]
    save detector
}

proc replica_column {} {
    global cell_h wl_y p1_w dbd_pass_w dbd_x det track
    load replica_column -force
    set wordlines [cell_array]

    # dummy rows: wordline to vss, blb to vdd
    foreach y $wordlines {
        via 0.75 $y
    }
    foreach {y0 y1} $wordlines {
        via 1.55 [expr {$y0 - $wl_y + $cell_h}]
    }

    # P1 with its own well tap, and rd_pre_n
    dict with dbd_x {}
    set vdd_unit $vdd
    set rd_unit $rd
    dict with track {}
    set half [expr {$p1_w/2}]
    row p 0.205 -0.6 $p1_w {c 0.15 c}
    mcon 0.35 -0.6 v
    via 0.35 -0.6
    rect nsd 1.205 [expr {-0.6 - $half}] 1.455 [expr {-0.6 + $half}]
    set n  [expr {int(($p1_w - 0.41)/0.34 + 1e-6) + 1}]
    set y1 [expr {-0.6 - 0.17*($n - 1)}]
    for {set i 0} {$i < $n} {incr i} {
        square nsc 1.33 [expr {$y1 + 0.34*$i}] 0.085
    }
    rect li 1.245 [expr {$y1 - 0.165}] 1.415 [expr {-1.2 - $y1 + 0.165}]
    rect li 0.705 -0.685 1.415 -0.515
    mcon $vdd -0.6 v
    via $vdd -0.6
    rect nwell 0.025 [expr {-0.78 - $half}] 1.635 0
    rect poly 0.495 -1.34 0.645 [expr {-0.6 - $half}]
    pcon 0.57 -1.34
    mcon 0.57 -1.34
    rect m1 0.57 -1.455 $rd -1.225
    via $rd -1.34
    pin rd_pre_n m1 1.0 -1.34

    # Detectors, one above the other in one orientation, each between a
    # substrate tap row above and a well tap row below, so both see the
    # same neighbours. Rails and inputs come in from the tracks on the left.
    set band_x  2.1
    set y_lead  -2.2
    set top     [expr {$y_lead - 0.6}]
    set x1      [expr {$band_x - 0.15}]
    set x2      [expr {$band_x + [dict get $det x2]}]
    set y_trail [expr {$top - 2*[dict get $det h]}]
    tap_row p $x1 $x2 $y_lead
    rect m1 $vss [expr {$y_lead - 0.115}] $x1 [expr {$y_lead + 0.115}]
    via $vss $y_lead
    foreach k {0 1} name {detect stop} {
        set y [expr {$top - $k*[dict get $det h]}]
        getcell detector child 0 0 parent [format %.3fum $band_x] [format %.3fum $y]
        foreach {x yl xe} [list $vdd 0 $x1 \
                                $vss [dict get $det y_vss] $x1 \
                                $dbl [dict get $det y_in] [expr {$band_x + 0.145}] \
                                $done [dict get $det y_dn] [expr {$band_x + [dict get $det x_dn]}]] {
            rect m1 $x [expr {$y + $yl - 0.115}] $xe [expr {$y + $yl + 0.115}]
            via $x [expr {$y + $yl}]
        }
        pin $name m1 [expr {$band_x + [dict get $det x_pin]}] [expr {$y + [dict get $det y_in]}]
    }
    tap_row n $x1 $x2 $y_trail
    rect nwell [expr {$x1 - 0.18}] [expr {$y_trail - 0.535}] [expr {$x2 + 0.18}] [expr {$y_trail + 0.305}]
    rect m1 $vdd [expr {$y_trail - 0.115}] $x1 [expr {$y_trail + 0.115}]
    via $vdd $y_trail
    rect m2 [expr {$done - 0.13}] [expr {$y_trail + 0.3}] [expr {$done + 0.13}] [expr {$top + 0.3}]
    pin done_n m2 $done [expr {$top + 0.1}]

    # Driver units, all in one orientation. Their nwell column keeps the
    # full well spacing from the last tap row's well.
    set units {}
    for {set k 0} {$k < 6} {incr k} {
        set y [expr {$y_trail - 2.67 - 1.72*$k}]
        getcell dbd child 0 0 parent 0 [format %.3fum $y]
        lappend units $y
    }
    set g [expr {$dbd_pass_w/2 + 0.275}]
    foreach y $units e {0 1 2 2 2 2} {
        set xt [expr {$en + 0.42 + 0.4*$e}]
        rect m1 $en [expr {$y + $g - 0.115}] $xt [expr {$y + $g + 0.115}]
        via $xt [expr {$y + $g}]
    }
    set y_first [expr {[lindex $units 0] + $g + 0.16}]
    set y_last  [expr {[lindex $units end] + $g - 0.16}]
    foreach xt [list $dwl [expr {$en + 0.42}] [expr {$en + 0.82}] [expr {$en + 1.22}]] name {dwl en0 en1 en2} {
        rect m2 [expr {$xt - 0.13}] $y_last [expr {$xt + 0.13}] $y_first
        pin $name m2 $xt [expr {$y_first - 0.3}]
    }

    # rd_pre_n steps across to the units' track above the first unit
    set y_jog [expr {$y_trail - 0.9}]
    rect m1 $rd [expr {$y_jog - 0.115}] $rd_unit [expr {$y_jog + 0.115}]
    via $rd $y_jog
    via $rd_unit $y_jog
    rect m2 [expr {$rd_unit - 0.13}] $y_last [expr {$rd_unit + 0.13}] $y_jog

    # vdd for the charge stacks, and the tap of their nwell column
    set ytap [expr {[lindex $units end] - 1.4}]
    rect nwell $nwell [expr {$ytap - 0.4}] $edge [lindex $units end]
    rect nsd [expr {$vdd_unit - 0.125}] [expr {$ytap - 0.205}] [expr {$vdd_unit + 0.125}] [expr {$ytap + 0.205}]
    dcon nsc $vdd_unit $ytap
    mcon $vdd_unit $ytap v
    via $vdd_unit $ytap
    rect m2 [expr {$vdd_unit - 0.13}] $ytap [expr {$vdd_unit + 0.13}] $y_first
    rect m1 $vdd [expr {$ytap - 0.115}] $vdd_unit [expr {$ytap + 0.115}]
    via $vdd $ytap

    # substrate tap
    set yt [expr {$ytap - 0.7}]
    rect psd 0.14 [expr {$yt - 0.125}] 3.0 [expr {$yt + 0.125}]
    foreach x {0.35 0.95 1.55 2.15 2.75} {
        square psc $x $yt 0.085
    }
    rect li 0.185 [expr {$yt - 0.085}] 2.915 [expr {$yt + 0.085}]
    mcon $vss $yt
    via $vss $yt

    # tracks beside the detectors and on to the units
    rect m2 [expr {$dbl - 0.13}] [lindex $units end] [expr {$dbl + 0.13}] 0
    rect m2 [expr {$vss - 0.13}] $yt [expr {$vss + 0.13}] 0
    rect m2 [expr {$vdd - 0.13}] $ytap [expr {$vdd + 0.13}] 0
    rect m2 [expr {$rd - 0.13}] $y_jog [expr {$rd + 0.13}] -1.34

    pin vdd m2 $vdd -1.0
    pin vss m2 $vss -1.0
    save replica_column
    gds write replica_column.gds
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

bitcell
strap
dbd_unit
detector
column
replica_column
quit -noprompt
