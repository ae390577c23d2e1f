# Drawing helpers shared by the drawn cells' scripts (stb_core.tcl, stb_opamp.tcl): boxes on the 5 nm grid,
# wires, vias, kit units with their rings and ties. Each script sources it before it loads its cell.

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {type x y {wx 0.3} {wy 0.3}} {
    rect $type [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}]
}

# metal1 to metal4 at one point; pads of 0.4 um meet the metal2 and metal3 area rules
proc stack {x y} {
    foreach v {via1 via2 via3} { via $v $x $y 0.4 0.4 }
}

proc place {inst x y {orient {}}} {
    select cell $inst
    foreach step $orient { $step }
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [snap [expr {$x - $w / 2.0}]]um [snap [expr {$y - $h / 2.0}]]um
}

proc label_port {name layer x y index} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

# ---- units ----
# A unit is one kit device with its own guard ring; neighbours of one width
# share the ring line, 0.70 um beyond the contact strips (0.19 um from the
# gate edge). The gate contacts sit at +/- (w/2 + 0.22), the ring at +/- (w/2 + 0.59).
proc ring_half {l} { return [expr {$l / 2.0 + 0.70}] }

proc ring_y {w} { return [expr {$w / 2.0 + 0.59}] }

proc unit {inst type w l x y flip args} {
    global ux uy uw ul ud
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 guard 1 {*}$args
    place $inst $x $y [expr {$flip ? "sideways" : ""}]
    set ux($inst) $x
    set uy($inst) $y
    set uw($inst) $w
    set ul($inst) $l
    set ud($inst) [expr {$flip ? 1 : -1}]
}

# drain or source strip x, gate strip y (side +1 top)
proc strip {inst term} {
    global ux ul ud
    set s [expr {$term eq "D" ? $ud($inst) : -$ud($inst)}]
    return [expr {$ux($inst) + $s * ($ul($inst) / 2.0 + 0.19)}]
}

proc gate_y {inst side} {
    global uy uw
    return [expr {$uy($inst) + $side * ($uw($inst) / 2.0 + 0.22)}]
}

proc tie {inst term} {
    global ux uy uw ul
    set x [strip $inst $term]
    set r [expr {$ux($inst) + ($x > $ux($inst) ? 1 : -1) * [ring_half $ul($inst)]}]
    set h [expr {$uw($inst) / 2.0 - 0.2}]
    rect m1 [expr {min($x, $r)}] [expr {$uy($inst) - $h}] [expr {max($x, $r)}] [expr {$uy($inst) + $h}]
}

proc dummy {inst type w l x y} {
    unit $inst $type $w $l $x $y 0 viasrc 0 viadrn 0 viagate 0
    tie $inst D
    tie $inst S
    tie_gate $inst
}

# diode: the drain strip joined to both gate strips on metal2
proc diode {inst} {
    global ux uy uw ul ud
    set x [strip $inst D]
    set g [expr {$ux($inst) + $ud($inst) * ($ul($inst) / 2.0 - 0.15)}]
    foreach side {1 -1} {
        set y0 [expr {$uy($inst) + $side * ($uw($inst) / 2.0 - 0.1)}]
        set y1 [expr {$uy($inst) + $side * ($uw($inst) / 2.0 + 0.365)}]
        rect m2 [expr {min($x, $g) - 0.1}] [expr {min($y0, $y1)}] [expr {max($x, $g) + 0.1}] [expr {max($y0, $y1)}]
    }
}

# a metal3 track through terminals {inst D|S|G|Gb}; a gate strip off the
# track's line is reached by a metal3 stub
proc track {y terms} {
    global ux
    set xs {}
    foreach t $terms {
        lassign $t inst term
        if {$term eq "G" || $term eq "Gb"} {
            set x $ux($inst)
            set yg [gate_y $inst [expr {$term eq "G" ? 1 : -1}]]
            via via2 $x $yg
            if {abs($yg - $y) > 0.001} { vwire m3 $x $yg $y }
        } else {
            set x [strip $inst $term]
            via via2 $x $y
        }
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $xs
}

# ---- resistors ----
# Equal segments of one width in a row inside a substrate ring (vss), with a
# dummy at each end. A chain enters at the top of its first segment and its
# links alternate below and above, on a metal3 track of its own. Each head
# adds about 35 ohm um / w to the resistor (the kit's contact term).
proc interleave {counts} {
    set names [dict keys $counts]
    set half_len 0
    dict for {n c} $counts { set want($n) [expr {$c / 2}]; set have($n) 0; incr half_len $want($n) }
    set half {}
    for {set i 1} {$i <= $half_len} {incr i} {
        set pick ""
        set most -1e9
        foreach n $names {
            if {$have($n) >= $want($n)} continue
            set d [expr {$want($n) * $i / double($half_len) - $have($n)}]
            if {$d > $most + 1e-9} { set most $d; set pick $n }
        }
        lappend half $pick
        incr have($pick)
    }
    set middle {}
    dict for {n c} $counts { if {$c % 2} { lappend middle $n } }
    return [concat D $half $middle [lreverse $half] D]
}

# a row of rppd segments at yc, in the order given (a list of net names, D for a dummy); returns
# a dict from each name to the x of its segments
proc res_place {prefix xl edge pitch yc w l order} {
    set pos [dict create]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set x [expr {$xl + $edge + $i * $pitch}]
        box values 0 0 0 0
        magic::gencell sg13g2::rppd $prefix$i w $w l $l guard 0 bar 0
        place $prefix$i $x $yc
        dict lappend pos [lindex $order $i] $x
    }
    return $pos
}

# the substrate ring around a resistor row
proc res_ring {xl yb xr yt} {
    foreach {x1 y1 x2 y2} [list $xl $yb $xr $yb $xl $yt $xr $yt $xl $yb $xl $yt $xr $yb $xr $yt] {
        rect psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
}

# dummies to vss at both heads; each resistor's segments in series, heads joined on metal3 alternately
# above and below; its two ends noted in result under the names that ends gives
proc res_join {stub pos ends result} {
    foreach x [dict get $pos D] { {*}$stub $x 1 vss; {*}$stub $x -1 vss }
    dict for {n e} $ends {
        set p [dict get $pos $n]
        set side 1
        set y [{*}$stub [lindex $p 0] $side [lindex $e 0]]
        dict lappend result [lindex $e 0] [list $y [lindex $p 0]]
        for {set k 0} {$k < [llength $p] - 1} {incr k} {
            set side [expr {-$side}]
            set a [lindex $p $k]
            set b [lindex $p [expr {$k + 1}]]
            set y [{*}$stub $a $side $n]
            {*}$stub $b $side $n
            hwire m3 $y $a $b
        }
        set side [expr {-$side}]
        set y [{*}$stub [lindex $p end] $side [lindex $e 1]]
        dict lappend result [lindex $e 1] [list $y [lindex $p end]]
    }
    return $result
}
