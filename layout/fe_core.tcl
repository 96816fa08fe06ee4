set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
addpath $out
snap internal

# wiring grid, in um
set pitch 0.8
set gap 0.8
set margin 0.9

# mirror partners, the left-hand net first
set mirror {
    XP XN BP BN BO1 BO2 ZB1 ZB2 SP SN DP DN TP TN INP INN T1 T2 D1 D2 CG1 CG2 CA1 CA2 CB1 CB2 FBP FBN
    SL1A SL2A SL1B SL2B RL1AM RL2AM RL1BM RL2BM CM1 CM2
}
dict for {left right} $mirror { dict set mirror $right $left }

# spine columns from the core's edge outward, "-" for an empty one and a list for nets that share a column at
# different heights. The right-hand edge repeats them mirrored, with VSS again, and the other nets of both halves
# keep their left-hand spine only. A net with tracks in one channel takes no spine.
set spine_columns {VSS T1 XP BP TP - D1 SL1A CG1 SL1B BO1 SP INP - VSS RC PB TC BSTB BST VDD}

proc um {value} { return [format %.3fum $value] }

# pins of an item right of the centre line are mirrored, so that both halves reach their tracks alike
proc across {x width offset} {
    if {$x + $width / 2.0 > 0} { return [expr {$x + $width - $offset}] }
    return [expr {$x + $offset}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via_stack {x y from to} {
    set levels {m1 m2c m2 m3c m3 via3 m4}
    set size {m2c 0.26 m3c 0.28 via3 0.32}
    set pad {m1 0.32 m2 0.37 m3 0.5 m4 0.5}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    for {set k $i} {$k <= $j} {incr k} {
        set layer [lindex $levels $k]
        if {[dict exists $size $layer]} {
            set half [expr {[dict get $size $layer] / 2.0}]
        } else {
            set half [expr {[dict get $pad $layer] / 2.0}]
        }
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# shapes of a generated cell, from its saved .mag
proc shapes {cell} {
    global out
    load $cell
    save $out/$cell
    set layer ""
    set result {}
    set file [open $out/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer ne "checkpoint"} {
            dict lappend result $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $result
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc outline {geometry} {
    set all {}
    dict for {layer rects} $geometry {
        if {$layer ni {checkpaint properties}} { set all [concat $all $rects] }
    }
    return [extent $all]
}

# one generated cell per distinct size
set made {}
proc make {args} {
    global made
    if {![dict exists $made $args]} {
        set device [lindex $args 0]
        set cell [magic::gencell_makecell sky130::$device {*}[lrange $args 1 end]]
        dict set made $args [list $cell [shapes $cell]]
    }
    return [dict get $made $args]
}

proc place {name cell geometry x y} {
    global top
    load $top
    lassign [outline $geometry] x1 y1 x2 y2
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] ix iy
    select clear
    return [list [expr {[magic::i2u $ix] - $x1}] [expr {[magic::i2u $iy] - $y1}]]
}

# pins: net x y top-layer, collected per row and dropped to the channel below
set pins {}
proc pin {net x y layer} {
    global pins
    lappend pins [list $net $x $y $layer]
}

# Fingers of 10 um and more carry metal1 and its via only at the lower end, next to the bars, and local
# interconnect above. Full-height metal1 coupled the drains of the buffer pairs to their sources and gates and cost
# the buffer loops about 2.5 degrees of margin at ff_hot.
proc mos_cell {model w l nf} {
    set options [list w $w l $l nf $nf guard 0 botc 0]
    if {$w >= 10} { lappend options viasrc +1 viadrn +1 }
    return [make $model {*}$options]
}

# mos unit: gates strapped on metal1 above, drains and sources on metal2 bars below
proc mos_width {model w l nf} {
    global pitch
    lassign [mos_cell $model $w $l $nf] cell geometry
    lassign [outline $geometry] x1 y1 x2 y2
    return [expr {max($x2 - $x1, 3 * $pitch + 0.4)}]
}

proc mos {name model w l nf drain gate source x y} {
    global pitch
    lassign [mos_cell $model $w $l $nf] cell geometry
    lassign [outline $geometry] x1 y1 x2 y2
    set slot [mos_width $model $w $l $nf]
    set diffc [expr {[dict exists $geometry pdiffc] ? [dict get $geometry pdiffc] : [dict get $geometry ndiffc]}]
    lassign [extent $diffc] - dy1 - dy2
    set base [expr {$y + 1.5 - $dy1}]
    lassign [place $name $cell $geometry [expr {$x + ($slot - ($x2 - $x1)) / 2.0}] [expr {$base + $y1}]] dx dy

    set ydrain [expr {$dy + $dy1 - 0.65}]
    set ysource [expr {$dy + $dy1 - 1.3}]
    set stripes [lsort -real [lmap rect $diffc {expr {($dx + ([lindex $rect 0] + [lindex $rect 2]) / 2.0)}}]]
    set i 0
    foreach xs $stripes {
        set yend [expr {$i % 2 ? $ysource : $ydrain}]
        paint_box m1 [expr {$xs - 0.115}] [expr {$yend - 0.2}] [expr {$xs + 0.115}] [expr {$dy + $dy1 + 0.1}]
        via_stack $xs $yend m1 m2
        incr i
    }
    foreach ybar [list $ydrain $ysource] {
        paint_box m2 [expr {$x + 0.1}] [expr {$ybar - 0.2}] [expr {$x + $slot - 0.1}] [expr {$ybar + 0.2}]
    }

    lassign [extent [dict get $geometry polycont]] - py1
    set ygate [expr {$dy + $py1 - 0.03}]
    paint_box m1 [expr {$x + 0.1}] $ygate [expr {$x + $slot - 0.1}] [expr {$ygate + 0.32}]
    set ygate [expr {$ygate + 0.16}]
    set xgate [across $x $slot 0.5]
    via_stack $xgate $ygate m1 m2

    pin $gate $xgate $ygate m2
    pin $drain [across $x $slot [expr {0.5 + $pitch}]] $ydrain m2
    pin $source [across $x $slot [expr {0.5 + 2 * $pitch}]] $ysource m2
    return $slot
}

# poly resistor unit, its ends on metal1 pads
proc res_width {l} { return 2.0 }

proc res {name l top bottom x y} {
    lassign [make sky130_fd_pr__res_high_po_0p35 w 0.5 l $l wmax 0.5 guard 0] cell geometry
    lassign [outline $geometry] x1 y1 x2 y2
    lassign [place $name $cell $geometry [expr {$x + 0.75}] [expr {$y + 1.5}]] dx dy
    set ends [lsort -real -index 1 [dict get $geometry xpolycontact]]
    lassign [lindex $ends 0] - b1 - b2
    lassign [lindex $ends 1] - t1 - t2
    set xc [expr {$dx + ($x1 + $x2) / 2.0}]
    set result [list $xc [expr {$dy + ($b1 + $b2) / 2.0}] [expr {$dy + ($t1 + $t2) / 2.0}]]
    lassign $result - ybottom ytop
    if {$bottom ne ""} {
        via_stack $xc $ybottom m1 m2
        pin $bottom $xc $ybottom m2
    }
    if {$top ne ""} {
        via_stack $xc $ytop m1 m2
        set xpin [expr {$xc > 0 ? $xc - 0.8 : $xc + 0.8}]
        paint_box m2 [expr {min($xc, $xpin) - 0.185}] [expr {$ytop - 0.185}] \
            [expr {max($xc, $xpin) + 0.185}] [expr {$ytop + 0.185}]
        pin $top $xpin $ytop m2
    }
    return $result
}

# mim capacitor: bottom plate dropped on metal3, top plate on metal4
proc cap_width {w} { return [expr {$w + 3.0}] }

proc cap {name w top bottom x y} {
    lassign [make sky130_fd_pr__cap_mim_m3_1 w $w l $w] cell geometry
    lassign [outline $geometry] x1 y1 x2 y2
    lassign [place $name $cell $geometry [expr {$x + 0.5}] [expr {$y + 1.5}]] dx dy
    lassign [extent [dict get $geometry mimcapcontact]] c1 c2 c3 c4
    lassign [extent [dict get $geometry via3]] v1 - v3
    set xtop [expr {$dx + $c1 + 0.3}]
    set xbottom [expr {$dx + ($v1 + $v3) / 2.0}]
    if {$x + [cap_width $w] / 2.0 > 0} {
        set xtop [expr {$dx + $c3 - 0.3}]
        set xbottom [expr {2 * $dx + $x1 + $x2 - $xbottom}]
    }
    set ytop [expr {$dy + $c2 + 0.3}]
    set ybottom [expr {$dy + $y1 + 0.2}]
    paint_box m4 [expr {$xtop - 0.2}] [expr {$ytop - 0.2}] [expr {$xtop + 0.2}] [expr {$ytop + 0.2}]
    pin $top $xtop $ytop m4
    pin $bottom $xbottom $ybottom m3
    return [expr {$w + 3.0}]
}

# tap ring tied to its net, an n ring in its own n-well
proc ring {kind net x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {layer inset} [list $tap 0 $contact 0.15 li 0.1 mcon 0.17 m1 0.1] {
        set a [expr {$x1 + $inset}]; set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]; set d [expr {$y2 - $inset}]
        set e [expr {0.6 - 2 * $inset}]
        paint_box $layer $a $b $c [expr {$b + $e}]
        paint_box $layer $a [expr {$d - $e}] $c $d
        paint_box $layer $a $b [expr {$a + $e}] $d
        paint_box $layer [expr {$c - $e}] $b $c $d
    }
    if {$kind eq "n"} { paint_box nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}] }
    set xpin [across $x1 [expr {$x2 - $x1}] 0.3]
    via_stack $xpin [expr {$y1 + 0.3}] m1 m2
    pin $net $xpin [expr {$y1 + 0.3}] m2
}

# row items: {mos NAME MODEL W L NF D G S}, {res NAME L TOP BOTTOM}, {pair NAME L NET NET},
# {dummy NAME L}, {cap NAME W TOP BOTTOM}, {ring n|p NET} ... {end}, {space W}, {mid}, and {tracks ...}, the
# channel below from the bottom up, with {LEFT RIGHT} for mirror nets that share a track and - for an empty one
proc item_width {item} {
    switch [lindex $item 0] {
        mos { return [mos_width {*}[lrange $item 2 5]] }
        res - dummy { return 2.0 }
        pair { return 4.0 }
        cap { return [cap_width [lindex $item 2]] }
        ring { return 1.4 }
        end { return 1.4 }
        space { return [lindex $item 1] }
        mid { return 0 }
    }
}

# a row's {mid} item sits at x = 0, and a row without one is centred there
proc row_start {items} {
    global gap
    set before 0
    foreach item $items {
        if {[lindex $item 0] eq "mid"} { return [expr {-$before}] }
        set before [expr {$before + [item_width $item] + $gap}]
    }
    return [expr {-[row_width $items] / 2.0}]
}

proc row_width {items} {
    global gap
    set width 0
    foreach item $items { set width [expr {$width + [item_width $item] + $gap}] }
    return $width
}

proc row_nets {items} {
    set nets {}
    foreach item $items {
        switch [lindex $item 0] {
            mos { lappend nets {*}[lrange $item 6 8] }
            res - cap { lappend nets {*}[lrange $item 3 4] }
            pair { lappend nets {*}[lrange $item 3 4] }
            ring { lappend nets [lindex $item 2] }
            dummy { lappend nets VSS }
        }
    }
    return [lsort -unique [lsearch -all -inline -not $nets ""]]
}

proc draw_row {items x y} {
    global gap
    set open {}
    set closed {}
    foreach item $items {
        set width [item_width $item]
        switch [lindex $item 0] {
            mos { mos {*}[lrange $item 1 end] $x $y }
            res { res {*}[lrange $item 1 end] $x $y }
            cap { cap {*}[lrange $item 1 end] $x $y }
            pair {
                lassign $item - name l left right
                lassign [res ${name}A $l "" $left $x $y] xa - ya
                lassign [res ${name}B $l "" $right [expr {$x + 2.0}] $y] xb - yb
                paint_box m1 [expr {$xa - 0.2}] [expr {$ya - 0.3}] [expr {$xb + 0.2}] [expr {$ya + 0.3}]
            }
            dummy {
                lassign [res [lindex $item 1] [lindex $item 2] "" VSS $x $y] xd yb yt
                paint_box m1 [expr {$xd - 0.2}] $yb [expr {$xd + 0.2}] $yt
            }
            ring { lappend open [list [lindex $item 1] [lindex $item 2] $x] }
            end {
                lappend closed [concat [lindex $open end] [expr {$x + 1.4}]]
                set open [lrange $open 0 end-1]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return $closed
}

set top fe_core
load $top

# rows from the bottom up: caps with the nulling resistors and the common-mode damping branches, load resistors, R1,
# followers, n devices, buffers, p devices.
# XP and XN have mirror neighbours in every channel and never lie next to a buffer output. The empty track between
# an input and VSS keeps the input's capacitance to ground down.
set rows {
  {
    {tracks {XP XN} - VSS {BP BN} {ZB1 ZB2} {BO1 BO2} {CM1 CM2} RC}
    {ring p VSS} {mos XMCM1_0 sky130_fd_pr__nfet_01v8 20 8 2 VSS CM1 VSS} {end}
    {ring p VSS} {mos XMCM1_1 sky130_fd_pr__nfet_01v8 20 8 2 VSS CM1 VSS} {res XRCM1 25 RC CM1}
    {res XRZ1 20 VSS ZB1} {end} {cap XCO1 27 BO1 ZB1} {cap XCB1 2 XP BP} {space 3} {mid}
    {space 3} {cap XCB2 2 XN BN} {cap XCO2 27 BO2 ZB2} {ring p VSS} {res XRZ2 20 VSS ZB2}
    {res XRCM2 25 RC CM2} {mos XMCM2_1 sky130_fd_pr__nfet_01v8 20 8 2 VSS CM2 VSS} {end}
    {ring p VSS} {mos XMCM2_0 sky130_fd_pr__nfet_01v8 20 8 2 VSS CM2 VSS} {end}
  }
  {
    {tracks {RL1AM RL2AM} {RL1BM RL2BM} {SL1A SL2A} {SL1B SL2B} VSS}
    {ring p VSS} {dummy XRD4 5}
    {pair XRL1A0 5 VSS RL1AM} {pair XRL1B0 5 VSS RL1BM} {pair XRL1B1 5 VSS RL1BM} {pair XRL1A1 5 VSS RL1AM}
    {pair XRL1A2 5 VSS RL1AM} {pair XRL1B2 5 VSS RL1BM} {pair XRL1B3 5 VSS RL1BM} {pair XRL1A3 5 VSS RL1AM}
    {pair XRL1A4 5 RL1AM SL1A} {pair XRL1B4 5 RL1BM SL1B} {pair XRL1B5 5 RL1BM SL1B} {pair XRL1A5 5 RL1AM SL1A}
    {pair XRL1A6 5 RL1AM SL1A} {pair XRL1B6 5 RL1BM SL1B} {pair XRL1B7 5 RL1BM SL1B} {pair XRL1A7 5 RL1AM SL1A}
    {mid}
    {pair XRL2A7 5 RL2AM SL2A} {pair XRL2B7 5 RL2BM SL2B} {pair XRL2B6 5 RL2BM SL2B} {pair XRL2A6 5 RL2AM SL2A}
    {pair XRL2A5 5 RL2AM SL2A} {pair XRL2B5 5 RL2BM SL2B} {pair XRL2B4 5 RL2BM SL2B} {pair XRL2A4 5 RL2AM SL2A}
    {pair XRL2A3 5 VSS RL2AM} {pair XRL2B3 5 VSS RL2BM} {pair XRL2B2 5 VSS RL2BM} {pair XRL2A2 5 VSS RL2AM}
    {pair XRL2A1 5 VSS RL2AM} {pair XRL2B1 5 VSS RL2BM} {pair XRL2B0 5 VSS RL2BM} {pair XRL2A0 5 VSS RL2AM}
    {dummy XRD5 5} {end}
  }
  {
    {tracks RC VSS SP SN}
    {ring p VSS} {dummy XRD0 5} {dummy XRD1 5}
    {pair XR1P0 5 SP RC} {pair XR1N0 5 RC SN} {pair XR1N1 5 RC SN} {pair XR1P1 5 SP RC}
    {pair XR1P2 5 SP RC} {pair XR1N2 5 RC SN} {pair XR1N3 5 RC SN} {pair XR1P3 5 SP RC} {mid}
    {pair XR1P4 5 SP RC} {pair XR1N4 5 RC SN} {pair XR1N5 5 RC SN} {pair XR1P5 5 SP RC}
    {pair XR1P6 5 SP RC} {pair XR1N6 5 RC SN} {pair XR1N7 5 RC SN} {pair XR1P7 5 SP RC}
    {dummy XRD2 5} {dummy XRD3 5} {end}
  }
  {
    {tracks VSS DP SP BO1 BO2 SN DN VSS}
    {ring n SP} {mos XMF1_0 sky130_fd_pr__pfet_01v8_lvt 10 0.5 10 DP BO1 SP} {end} {space 1.5}
    {ring n SN} {mos XMF2_0 sky130_fd_pr__pfet_01v8_lvt 10 0.5 10 DN BO2 SN} {mid}
    {mos XMF2_1 sky130_fd_pr__pfet_01v8_lvt 10 0.5 10 DN BO2 SN} {end} {space 1.5}
    {ring n SP} {mos XMF1_1 sky130_fd_pr__pfet_01v8_lvt 10 0.5 10 DP BO1 SP} {end}
  }
  {
    {tracks
      {SL1A SL2A} {D1 D2} {SL1B SL2B} {BO1 BO2} VSS {TP TN} {BP BN} VSS - XP {CG1 CG2} XN - VSS {INP INN} VSS
      IB PB TC BST BSTB P1 P2
    }
    {ring p VSS}
    {mos XMNB sky130_fd_pr__nfet_01v8 4 4 1 IB IB VSS}
    {mos XMNM sky130_fd_pr__nfet_01v8 20 4 1 PB IB VSS}
    {mos XMNC1 sky130_fd_pr__nfet_01v8 2 4 1 CG1 IB VSS}
    {mos XMS2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 TP BST BP}
    {mos XMS4 sky130_fd_pr__nfet_01v8 0.42 0.15 1 TC BSTB BP}
    {mos XMX1A sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 INP P1 XP}
    {mos XMX1E sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 INP P2 XN}
    {mos XML1A_0 sky130_fd_pr__nfet_01v8 10 7 2 D1 D1 SL1A}
    {mos XML1B_0 sky130_fd_pr__nfet_01v8 10 7 2 BO1 D1 SL1B}
    {mos XML1B_1 sky130_fd_pr__nfet_01v8 10 7 2 BO1 D1 SL1B}
    {mos XML1A_1 sky130_fd_pr__nfet_01v8 10 7 2 D1 D1 SL1A}
    {mid}
    {mos XML2A_1 sky130_fd_pr__nfet_01v8 10 7 2 D2 D2 SL2A}
    {mos XML2B_1 sky130_fd_pr__nfet_01v8 10 7 2 BO2 D2 SL2B}
    {mos XML2B_0 sky130_fd_pr__nfet_01v8 10 7 2 BO2 D2 SL2B}
    {mos XML2A_0 sky130_fd_pr__nfet_01v8 10 7 2 D2 D2 SL2A}
    {mos XMX1G sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 INN P2 XP}
    {mos XMX1C sky130_fd_pr__nfet_01v8_lvt 2 0.15 1 INN P1 XN}
    {mos XMS8 sky130_fd_pr__nfet_01v8 0.42 0.15 1 TC BSTB BN}
    {mos XMS6 sky130_fd_pr__nfet_01v8 0.42 0.15 1 TN BST BN}
    {mos XMI2 sky130_fd_pr__nfet_01v8 0.42 0.15 1 BSTB BST VSS}
    {mos XMNC2 sky130_fd_pr__nfet_01v8 2 4 1 CG2 IB VSS}
    {end}
  }
  {
    {tracks BO1 CA1 CB1 CG1 D1 FBP T1 XP}
    {ring n T1}
    {mos XMA1_0 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CA1 XP T1}
    {mos XMB1_0 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CB1 FBP T1}
    {mos XMB1_1 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CB1 FBP T1}
    {mos XMA1_1 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CA1 XP T1}
    {mos XMC1A_0 sky130_fd_pr__pfet_01v8_lvt 10 1 5 D1 CG1 CA1}
    {mos XMC1B_0 sky130_fd_pr__pfet_01v8_lvt 10 1 5 BO1 CG1 CB1}
    {mos XMC1B_1 sky130_fd_pr__pfet_01v8_lvt 10 1 5 BO1 CG1 CB1}
    {mos XMC1A_1 sky130_fd_pr__pfet_01v8_lvt 10 1 5 D1 CG1 CA1}
    {mos XMCD1 sky130_fd_pr__pfet_01v8_lvt 2.5 2 1 CG1 CG1 T1}
    {end}
  }
  {
    {tracks BO2 CA2 CB2 CG2 D2 FBN T2 XN}
    {ring n T2}
    {mos XMCD2 sky130_fd_pr__pfet_01v8_lvt 2.5 2 1 CG2 CG2 T2}
    {mos XMC2A_1 sky130_fd_pr__pfet_01v8_lvt 10 1 5 D2 CG2 CA2}
    {mos XMC2B_1 sky130_fd_pr__pfet_01v8_lvt 10 1 5 BO2 CG2 CB2}
    {mos XMC2B_0 sky130_fd_pr__pfet_01v8_lvt 10 1 5 BO2 CG2 CB2}
    {mos XMC2A_0 sky130_fd_pr__pfet_01v8_lvt 10 1 5 D2 CG2 CA2}
    {mos XMA2_1 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CA2 XN T2}
    {mos XMB2_1 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CB2 FBN T2}
    {mos XMB2_0 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CB2 FBN T2}
    {mos XMA2_0 sky130_fd_pr__pfet_01v8_lvt 20 1 30 CA2 XN T2}
    {end}
  }
  {
    {tracks RC PB TC BST BSTB VSS {BP BN} {TP TN} VSS - XP {T1 T2} XN - VSS {INP INN} VDD P1B P2B}
    {ring n VDD}
    {mos XMPD sky130_fd_pr__pfet_01v8 10 2 4 PB PB VDD}
    {mos XMFT sky130_fd_pr__pfet_01v8 10 2 16 RC PB VDD}
    {mos XMS1 sky130_fd_pr__pfet_01v8 1 0.15 1 BP BSTB TP}
    {mos XMS3 sky130_fd_pr__pfet_01v8 1 0.15 1 BP BST TC}
    {mos XMX1B sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 XP P1B INP}
    {mos XMX1F sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 XN P2B INP}
    {mos XMT1 sky130_fd_pr__pfet_01v8 10 2 8 T1 PB VDD}
    {mid}
    {mos XMT2 sky130_fd_pr__pfet_01v8 10 2 8 T2 PB VDD}
    {mos XMX1H sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 XP P2B INN}
    {mos XMX1D sky130_fd_pr__pfet_01v8_lvt 2 0.35 1 XN P1B INN}
    {mos XMS7 sky130_fd_pr__pfet_01v8 1 0.15 1 BN BST TC}
    {mos XMS5 sky130_fd_pr__pfet_01v8 1 0.15 1 BN BSTB TN}
    {mos XMI1 sky130_fd_pr__pfet_01v8 1 0.15 1 BSTB BST VDD}
    {end}
  }
}

# place every row above its own channel, with the tracks that its {tracks} item lists
set y 0
set channels {}
foreach items $rows {
    set order [lrange [lsearch -inline -index 0 $items tracks] 1 end]
    set items [lsearch -all -inline -not -index 0 $items tracks]
    set nets [row_nets $items]
    set tracks {}
    set track_y [expr {$y + 0.8}]
    foreach level $order {
        foreach net [lsearch -all -inline -not $level -] { dict lappend tracks $net $track_y }
        set track_y [expr {$track_y + $pitch}]
    }
    foreach net $nets {
        if {![dict exists $tracks $net]} { error "no track for $net below [lindex $items 1]" }
    }
    set base [expr {$track_y + 0.4}]

    set pins {}
    load $top
    set rings [draw_row $items [row_start $items] [expr {$base + 1.2}]]
    load $top
    select top cell
    set row_top [magic::i2u [lindex [box values] 3]]
    select clear
    foreach spec $rings {
        lassign $spec kind net x1 x2
        ring $kind $net $x1 $base $x2 [expr {$row_top + 1.4}]
    }

    # every pin drops to the highest track of its net
    set spans {}
    foreach item $pins {
        lassign $item net x py layer
        set ty [tcl::mathfunc::max {*}[dict get $tracks $net]]
        if {$layer eq "m4"} {
            paint_box m4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] $py
            via_stack $x $ty m2 m4
        } else {
            paint_box m3 [expr {$x - 0.17}] [expr {$ty - 0.17}] [expr {$x + 0.17}] [expr {$py + 0.17}]
            if {$layer eq "m2"} { via_stack $x $py m2 m3 }
            via_stack $x $ty m2 m3
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # a track runs at least as far as the mirror image of its partner's, or of its own for a net of both halves
    set mirrored {}
    dict for {net span} $spans {
        set partner [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
        lassign $span x1 x2
        if {[dict exists $spans $partner]} {
            lassign [dict get $spans $partner] a b
            set x1 [expr {min($x1, -$b)}]
            set x2 [expr {max($x2, -$a)}]
        }
        dict set mirrored $net [list $x1 $x2]
    }
    set spans $mirrored

    dict for {net levels} $tracks {
        foreach ty $levels {
            if {$ty == [tcl::mathfunc::max {*}$levels] && [dict exists $spans $net]} {
                lappend channels [list $net $ty {*}[dict get $spans $net]]
            } else {
                lappend channels [list $net $ty]
            }
        }
    }
    set y [expr {$row_top + 3.0}]
}

# spines join the tracks of one net across channels, in mirrored columns at the two edges
load $top
select top cell
lassign [box values] left - right
select clear
set edge [expr {max(-[magic::i2u $left], [magic::i2u $right]) + 1.0}]
set count {}
foreach track $channels { dict incr count [lindex $track 0] }
set spine {}
set column 0
foreach nets $spine_columns {
    incr column
    set x [expr {$edge + $column * $pitch}]
    foreach net [lsearch -all -inline -not $nets -] {
        if {[dict exists $mirror $net]} {
            dict set spine $net [expr {-$x}]
            dict set spine [dict get $mirror $net] $x
        } elseif {$net eq "VSS"} {
            dict lappend spine VSS [expr {-$x}] $x
        } else {
            dict set spine $net [expr {-$x}]
        }
    }
}

# tracks run out to their spines, and a shield track with no pin spans the core
set low {}
set high {}
foreach track $channels {
    lassign $track net ty x1 x2
    if {$x1 eq ""} {
        lassign [dict get $spine $net] x1 x2
    }
    if {[dict exists $spine $net] && [dict get $count $net] > 1} {
        foreach xs [dict get $spine $net] {
            set x1 [expr {min($x1, $xs)}]
            set x2 [expr {max($x2, $xs)}]
            via_stack $xs $ty m2 m3
            set key [list $net $xs]
            if {![dict exists $low $key] || $ty < [dict get $low $key]} { dict set low $key $ty }
            if {![dict exists $high $key] || $ty > [dict get $high $key]} { dict set high $key $ty }
        }
    }
    paint_box m2 [expr {$x1 - 0.185}] [expr {$ty - 0.2}] [expr {$x2 + 0.185}] [expr {$ty + 0.2}]
}

# both spines of a mirrored pair span the same height, although pair 1 ends a row below pair 2
dict for {key ty} $low {
    lassign $key net xs
    set y1 $ty
    set y2 [dict get $high $key]
    set partner [list [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}] [expr {-$xs}]]
    if {[dict exists $low $partner]} {
        set y1 [expr {min($y1, [dict get $low $partner])}]
        set y2 [expr {max($y2, [dict get $high $partner])}]
    }
    paint_box m3 [expr {$xs - 0.17}] [expr {$y1 - 0.17}] [expr {$xs + 0.17}] [expr {$y2 + 0.17}]
}

# port labels on the first track of each port net
set ports {VDD VSS INP INN P1 P1B P2 P2B FBP FBN SP SN DP DN TP TN TC BST IB}
foreach net $ports {
    foreach track $channels {
        lassign $track name ty x1
        if {$name eq $net && $x1 ne ""} {
            paint_box m2 [expr {$x1 - 1.6}] [expr {$ty - 0.2}] $x1 [expr {$ty + 0.2}]
            box [um [expr {$x1 - 1.2}]] [um $ty] [um [expr {$x1 - 1.2}]] [um $ty]
            label $net c metal2
            break
        }
    }
}
select top cell
gds write $out/$top.gds
quit -noprompt
