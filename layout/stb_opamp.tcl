# stb_opamp: the two-stage Miller op-amp with its trim switches, drawn for Magic (run by `make layout`)

# sizes
set in_w 10
set in_l 2
set load_w 4
set load_l 8
set load_fingers 1
set bias_w 2
set bias_l 4
set m7_w 2
set m7_l 2
set m7c_w 8
set m7c_l 1
set m6_w 3.3
set m6_l 3
set m6c_w 1
set m6c_l 1
set eq_w 0.3
set eq_l 0.13
set ms1_w 1
set ms1_l 0.13
set ms2_w 0.3
set ms2_l 0.13
set ms3_w 1
set ms3_l 0.13
set res_w 0.5
set rs_length 46
set rs_segments 2
set rz_length 250
set rz_segment_max 25
set cc_w 54.7
set cc_l 54.7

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

load stb_opamp -silent
box values 0 0 0 0

# ---- units in rows ----
# A unit is one kit device with its own guard ring; neighbours in a row share
# the ring line, 0.70 um beyond the contact strips.
proc ring_half {l} { return [expr {$l / 2.0 + 0.70}] }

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

proc tie_gate {inst} {
    global ux uy uw
    foreach side {1 -1} {
        set y [gate_y $inst $side]
        rect m1 [expr {$ux($inst) - 0.4}] [expr {min($y, $y + $side * 0.4)}] [expr {$ux($inst) + 0.4}] [expr {max($y, $y + $side * 0.4)}]
    }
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

# a track on metal3 through terminals: each is {inst D|S|G|Gb}; a gate strip
# off the track's line is reached by a metal3 stub
proc track {y terms} {
    set xs {}
    foreach t $terms {
        lassign $t inst term
        if {$term eq "G" || $term eq "Gb"} {
            global ux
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
}

# A row of units from x0, each {inst kind w l flip}, with "gap D" for a well
# break. Units of unequal width get rings of their own, 0.6 um apart and
# joined on metal1, because the contacts of a shared ring line would not line up.
proc row {y x0 units type} {
    set x $x0
    set last_w ""
    foreach u $units {
        lassign $u inst kind w l flip
        if {$inst eq "gap"} { set x [expr {$x + $kind}]; set last_w ""; continue }
        if {$last_w ne "" && abs($w - $last_w) > 1e-6} {
            hwire m1 $y $x [expr {$x + 0.6}]
            set x [expr {$x + 0.6}]
        }
        set last_w $w
        set x [expr {$x + [ring_half $l]}]
        switch $kind {
            dummy { dummy $inst $type $w $l $x $y }
            source_tied { unit $inst $type $w $l $x $y $flip viasrc 0; tie $inst S }
            default { unit $inst $type $w $l $x $y $flip }
        }
        set x [expr {$x + [ring_half $l]}]
    }
    return $x
}

# trunks on metal4 left of the rows, one a net
set trunk_nets {x y tc out tp tn}
set i 0
foreach n $trunk_nets { set x_trunk($n) [expr {-3.0 - $i}]; incr i }
set port_x [expr {-3.0 - [llength $trunk_nets] - 1.0}]
proc to_trunk {net y x_from} {
    global x_trunk trunk_y
    hwire m3 $y $x_trunk($net) $x_from
    via via3 $x_trunk($net) $y
    lappend trunk_y($net) $y
}
proc to_port {name y x_from index layer} {
    global port_x
    hwire $layer $y $port_x $x_from
    label_port $name $layer [expr {$port_x + 0.2}] $y $index
}

# ---- row V: bias PMOS in the vdd well (MPB, MT, M7, M7C) ----
# Every device is one finger as in the schematic: at these biases two 4 um
# fingers carry 3 to 8% more than one 8 um finger at the same VGS.
set units [list [list DV1 dummy $bias_w $bias_l 0] [list MPB source_tied $bias_w $bias_l 0] \
    [list MT source_tied $bias_w $bias_l 0] [list M7 source_tied $m7_w $m7_l 0] \
    [list M7C device $m7c_w $m7c_l 0] [list DV2 dummy $m7c_w $m7c_l 0]]
set y_v 0
set v_right [row $y_v 0 $units sg13_lv_pmos]
diode MPB
set v_half [expr {max($bias_w, $m7_w, $m7c_w) / 2.0}]
set y_pb [expr {$y_v + $v_half + 0.22}]
track $y_pb {{MPB G} {MT G} {M7 G} {M7C G}}
to_port pb $y_pb $ux(MPB) 6 m3
set y_tc_v [expr {$y_v + 0.52}]
track $y_tc_v {{MT D}}
to_trunk tc $y_tc_v [strip MT D]
track $y_v {{M7 D} {M7C S}}
set y_out_v [expr {$y_v - 0.52}]
track $y_out_v {{M7C D}}
to_trunk out $y_out_v [strip M7C D]
set v_bottom [expr {$y_v - $v_half - 0.59}]
label_port vdd m1 [expr {$ux(DV1) - [ring_half $bias_l]}] $y_v 1

# ---- row I: the input pair, ABBA, each device in its own well tied to its source ----
set half_w [expr {$in_w / 2.0}]
set well_gap 2.8
set y_i [expr {$v_bottom - 0.46 - 1.9 - 0.46 - $half_w / 2.0 - 0.59}]
set units [list [list DI1 dummy $half_w $in_l 0] [list M1a device $half_w $in_l 0] [list gap $well_gap] \
    [list M2a device $half_w $in_l 0] [list M2b device $half_w $in_l 1] [list gap $well_gap] \
    [list M1b device $half_w $in_l 1] [list DI2 dummy $half_w $in_l 0]]
set i_right [row $y_i 0 $units sg13_lv_pmos]
foreach u {M1a M1b M2a M2b} { tie $u S }
set y_inp [gate_y M1a 1]
set y_inn [gate_y M2a -1]
track $y_inp {{M1a G} {M1b G}}
to_port inp $y_inp $ux(M1a) 3 m3
track $y_inn {{M2a Gb} {M2b Gb}}
to_port inn $y_inn $ux(M2a) 4 m3
foreach {net dy terms} [list x 1.35 {{M1a D} {M1b D}} tp 0.45 {{M1a S} {M1b S}} \
        tn -0.45 {{M2a S} {M2b S}} y -1.35 {{M2a D} {M2b D}}] {
    set y [expr {$y_i + $dy}]
    track $y $terms
    to_trunk $net $y [strip [lindex $terms 0 0] [lindex $terms 0 1]]
}
set i_bottom [expr {$y_i - $half_w / 2.0 - 0.59}]

# ---- row L: the NMOS load M4 M3 between dummies, or ABBA in two fingers each ----
# One finger is the default: two 2 um fingers carry 12% less than one 4 um
# finger at the same VGS (tt), which would move y and with it M6's current,
# tuned against M7 for the comparator's trip point. ABBA needs M3, M4 at ng=2.
set load_unit [expr {$load_w / double($load_fingers)}]
set y_l [expr {$i_bottom - 0.46 - 0.8 - $load_unit / 2.0 - 0.59}]
if {$load_fingers == 2} {
    set units [list [list DL1 dummy $load_unit $load_l 0] [list M4a source_tied $load_unit $load_l 0] \
        [list M3a source_tied $load_unit $load_l 0] [list M3b source_tied $load_unit $load_l 1] \
        [list M4b source_tied $load_unit $load_l 1] [list DL2 dummy $load_unit $load_l 0]]
    set loads {M4a M3a M3b M4b}
} else {
    set units [list [list DL1 dummy $load_unit $load_l 0] [list M4a source_tied $load_unit $load_l 0] \
        [list M3a source_tied $load_unit $load_l 1] [list DL2 dummy $load_unit $load_l 0]]
    set loads {M4a M3a}
}
set l_right [row $y_l 0 $units sg13_lv_nmos]
set load_gates {}
set load_drains {}
foreach u $loads {
    lappend load_gates [list $u G]
    if {[string match M3* $u]} { diode $u } else { lappend load_drains [list $u D] }
}
set y_y [gate_y M3a 1]
track $y_y $load_gates
to_trunk y $y_y $ux([lindex $loads end])
track $y_l $load_drains
to_trunk x $y_l [strip [lindex $loads end] D]
label_port vss m1 [expr {$ux(DL1) - [ring_half $load_l]}] $y_l 2
set l_bottom [expr {$y_l - $load_unit / 2.0 - 0.59}]

# ---- row M: second stage M6 with its cascode M6C, drain against source ----
set m_half [expr {max($m6_w, $m6c_w) / 2.0}]
set y_m [expr {$l_bottom - 0.8 - $m_half - 0.59}]
set units [list [list M6 source_tied $m6_w $m6_l 1] [list M6C device $m6c_w $m6c_l 1]]
set m_right [row $y_m 0 $units sg13_lv_nmos]
hwire m2 $y_m [strip M6 D] [strip M6C S]
set y_x_m [gate_y M6 1]
track $y_x_m {{M6 G}}
to_trunk x $y_x_m $ux(M6)
set y_tc_m [gate_y M6C -1]
track $y_tc_m {{M6C Gb}}
to_trunk tc $y_tc_m $ux(M6C)
track $y_m {{M6C D}}
to_trunk out $y_m [strip M6C D]
set m_bottom [expr {$y_m - $m_half - 0.59}]

# ---- row S: the switches, turned so that drain and source leave up and down ----
# Their own metal1 is too small for a via, so every terminal gets its own pad.
# Narrow devices get their gate contacts moved out, so that the gate pad clears the drain and source pads.
set sw_units [list [list MS3P sg13_lv_pmos $ms3_w $ms3_l out cz trim] [list gap 1.6] \
    [list MEQ sg13_lv_nmos $eq_w $eq_l x y eq] [list MS1 sg13_lv_nmos $ms1_w $ms1_l x cx trimb] \
    [list MS2 sg13_lv_nmos $ms2_w $ms2_l y cx trim] [list MS3N sg13_lv_nmos $ms3_w $ms3_l out cz trimb]]
set sw_y_half [ring_half [tcl::mathfunc::max $eq_l $ms1_l $ms2_l $ms3_l]]
set y_s [expr {$m_bottom - 0.8 - 3.3 - $sw_y_half}]
set gate_track {trimb 0.52 eq 0 trim -0.52}
set up_track {x 0 y 1 out 2}
set down_track {y 0 cx 1 cz 2}
proc up_y {k} { global y_s sw_y_half; return [expr {$y_s + $sw_y_half + 0.7 + 0.8 * $k}] }
proc down_y {k} { global y_s sw_y_half; return [expr {$y_s - $sw_y_half - 0.7 - 0.8 * $k}] }
set x 0
foreach u $sw_units {
    lassign $u inst type w l up down gate
    if {$inst eq "gap"} { set x [expr {$x + $type}]; continue }
    set g [expr {max(0.22, 0.65 - $w / 2.0)}]
    set gy [expr {$w / 2.0 + $g}]
    set half [expr {$gy + 0.37}]
    set x [expr {$x + $half}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 gate_to_polycont $g
    # the drain leaves up unless the source must
    if {$up eq "out" && $type eq "sg13_lv_nmos"} {
        place $inst $x $y_s {sideways clockwise}
    } else {
        place $inst $x $y_s clockwise
    }
    set sd [expr {$l / 2.0 + 0.19}]
    foreach side {1 -1} net [list $up $down] {
        set yp [expr {$y_s + $side * $sd}]
        rect m1 [expr {$x - 0.155}] [expr {$yp - 0.15}] [expr {$x + 0.155}] [expr {$yp + 0.15}]
        via via1 $x $yp 0.3 0.29
        rect m2 [expr {$x - 0.25}] [expr {$yp - 0.15}] [expr {$x + 0.25}] [expr {$yp + 0.15}]
        if {$side > 0} {
            set yt [up_y [dict get $up_track $net]]
        } else {
            set yt [down_y [dict get $down_track $net]]
        }
        vwire m2 $x $yp $yt
        via via2 $x $yt
        lappend chan($side,$net) $x
    }
    set xg [expr {$x + $gy}]
    foreach xc [list $xg [expr {$x - $gy}]] {
        rect m1 [expr {$xc - 0.105}] [expr {$y_s - 0.215}] [expr {$xc + 0.105}] [expr {$y_s + 0.215}]
    }
    via via1 $xg $y_s 0.2 0.3
    set yg [expr {$y_s + [dict get $gate_track $gate]}]
    rect m2 [expr {$xg - 0.15}] [expr {min($y_s - 0.3, $yg - 0.15)}] [expr {$xg + 0.15}] [expr {max($y_s + 0.3, $yg + 0.15)}]
    via via2 $xg $yg
    lappend gates($gate) $xg
    set sw_ring($inst) [list $x $half]
    set x [expr {$x + $half}]
}
set s_right $x
set s_port_x [expr {$s_right + 1.0}]
foreach {net index} {trimb 8 eq 9 trim 7} {
    set y [expr {$y_s + [dict get $gate_track $net]}]
    hwire m3 $y [tcl::mathfunc::min {*}$gates($net)] $s_port_x
    label_port $net m3 [expr {$s_port_x - 0.2}] $y $index
}
foreach {side net} {1 x 1 y 1 out -1 y} {
    set k [dict get [expr {$side > 0 ? $up_track : $down_track}] $net]
    set y [expr {$side > 0 ? [up_y $k] : [down_y $k]}]
    to_trunk $net $y [tcl::mathfunc::max {*}$chan($side,$net)]
}

# ---- resistors: equal segments of one width in a row, dummies at the ends ----
# A chain enters at the top of its first segment and its links alternate
# below and above, one metal3 track for each resistor and each net a side.
set res_pitch 1.32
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

proc res_block {prefix x0 y_top segs order ends tracks} {
    global res_w res_pitch
    set l_max 0
    dict for {n l} $segs { set l_max [expr {max($l_max, $l)}] }
    dict set segs D $l_max
    set ring [expr {$l_max / 2.0 + 1.76}]
    set yc [expr {$y_top - 0.95 - 0.8 * ([llength $tracks] - 1) - $ring}]
    set xl [expr {$x0 + 0.15}]
    set count [llength $order]
    set xr [expr {$xl + 2 * 1.58 + ($count - 1) * $res_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set n [lindex $order $i]
        set x [expr {$xl + 1.58 + $i * $res_pitch}]
        set l [dict get $segs $n]
        box values 0 0 0 0
        magic::gencell sg13g2::rppd $prefix$i w $res_w l $l guard 0 bar 0
        place $prefix$i $x $yc
        lappend pos($n) [list $x $l]
    }
    foreach {y1 y2 x1 x2} [list [expr {$yc - $ring}] [expr {$yc - $ring}] $xl $xr [expr {$yc + $ring}] [expr {$yc + $ring}] $xl $xr \
            [expr {$yc - $ring}] [expr {$yc + $ring}] $xl $xl [expr {$yc - $ring}] [expr {$yc + $ring}] $xr $xr] {
        rect psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
        rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    set result [dict create]
    # one head to its track, or to the ring for vss
    set stub [list apply {{yc ring tracks x l side net} {
        set yh [expr {$yc + $side * ($l / 2.0 + 0.24)}]
        if {$net eq "vss"} {
            set yt [expr {$yc + $side * $ring}]
            vwire m2 $x $yh $yt
            via via1 $x $yt
            return $yt
        }
        set yt [expr {$yc + $side * ($ring + 0.8 + 0.8 * [lsearch $tracks $net])}]
        vwire m2 $x $yh $yt
        via via2 $x $yt
        return $yt
    }} $yc $ring $tracks]
    foreach p $pos(D) { {*}$stub {*}$p 1 vss; {*}$stub {*}$p -1 vss }
    dict for {n e} $ends {
        set p $pos($n)
        set side 1
        set yt [{*}$stub {*}[lindex $p 0] $side [lindex $e 0]]
        dict lappend result [lindex $e 0] [list $yt [lindex $p 0 0]]
        for {set k 0} {$k < [llength $p] - 1} {incr k} {
            set side [expr {-$side}]
            set a [lindex $p $k]
            set b [lindex $p [expr {$k + 1}]]
            set yt [{*}$stub {*}$a $side $n]
            {*}$stub {*}$b $side $n
            hwire m3 $yt [lindex $a 0] [lindex $b 0]
        }
        set side [expr {-$side}]
        set yt [{*}$stub {*}[lindex $p end] $side [lindex $e 1]]
        dict lappend result [lindex $e 1] [list $yt [lindex $p end 0]]
    }
    dict set result bottom [expr {$yc - $ring - 0.95 - 0.8 * ([llength $tracks] - 1)}]
    dict set result right [expr {$xr + 0.15}]
    return $result
}

# net tracks of a block: each terminal's track out to x_to
proc res_net {result net x_to} {
    set ys {}
    foreach t [dict get $result $net] {
        lassign $t y x
        lappend xs($y) $x
    }
    set out {}
    foreach y [array names xs] {
        hwire m3 $y [tcl::mathfunc::min $x_to {*}$xs($y)] [tcl::mathfunc::max $x_to {*}$xs($y)]
        lappend out $y
    }
    return $out
}

# RS1 and RS2, each in rs_segments equal segments, ABBA for two. Each segment
# adds two contacts of 70 ohm (the kit's 35 ohm um over 0.5 um), so two
# segments make RS 0.6% higher than the schematic's single resistor.
set n_rs [expr {max(1, $rs_segments)}]
set rs_seg [expr {round($rs_length / double($n_rs) / 0.01) * 0.01}]
set y_rs_top [expr {[down_y 2] - 0.8}]
set rs [res_block RS 0 $y_rs_top [dict create RS1 $rs_seg RS2 $rs_seg] \
    [interleave [dict create RS1 $n_rs RS2 $n_rs]] [dict create RS1 {tc tp} RS2 {tc tn}] {tc tp tn RS1 RS2}]
foreach net {tc tp tn} {
    foreach y [res_net $rs $net [expr {$x_trunk($net) + 0.2}]] { to_trunk $net $y $x_trunk($net) }
}

# RZ beside them, in an even count of segments so that both ends are on top
set n_rz [expr {2 * max(1, int(ceil($rz_length / double($rz_segment_max) / 2.0)))}]
set rz_seg [expr {round($rz_length / double($n_rz) / 0.01) * 0.01}]
set rz_left [expr {[dict get $rs right] + 0.8}]
set rz [res_block RZ $rz_left $y_rs_top [dict create RZ $rz_seg] \
    [interleave [dict create RZ $n_rz]] [dict create RZ {cc cz}] {cc cz RZ}]
puts "stb_opamp: RS1 and RS2 $n_rs x $rs_seg um, RZ $n_rz x $rz_seg um"

# cz: RZ up to the switches on metal4
set x_cz [expr {max([dict get $rs right], [dict get $rz right], $s_right) + 0.8}]
set cz_ys [res_net $rz cz $x_cz]
set y_cz_s [down_y [dict get $down_track cz]]
hwire m3 $y_cz_s [tcl::mathfunc::min {*}$chan(-1,cz)] $x_cz
foreach y [concat $cz_ys $y_cz_s] { via via3 $x_cz $y 0.4 0.4 }
vwire m4 $x_cz [tcl::mathfunc::min {*}$cz_ys $y_cz_s] [tcl::mathfunc::max {*}$cz_ys $y_cz_s]

# ---- the Miller capacitor, right of the switches and resistors ----
# Its top plate (cx) leaves on TopMetal1 to a TopVia1 outside the Metal5
# plate, the bottom plate (cc) on a Metal5 tab; both drop to metal3 on metal4.
set x_cap [expr {$x_cz + 4.0}]
set cap_top [expr {$l_bottom - 1.0}]
set plate_w [expr {$cc_w + 1.2}]
set plate_h [expr {$cc_l + 1.2}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim CC w $cc_w l $cc_l wmax 75 lmax 75
place CC [expr {$x_cap + $plate_w / 2.0}] [expr {$cap_top - $plate_h / 2.0}]
proc clamp {v lo hi} { return [expr {min(max($v, $lo), $hi)}] }
set y_lo [expr {$cap_top - $plate_h + 2.0}]
set y_hi [expr {$cap_top - 2.0}]

set y_cx_s [down_y [dict get $down_track cx]]
set x_tv [expr {$x_cap - 2.6}]
set y_tab [clamp $y_cx_s $y_lo $y_hi]
rect m6 [expr {$x_tv - 0.82}] [expr {$y_tab - 0.82}] [expr {$x_cap + 1.2}] [expr {$y_tab + 0.82}]
rect m5 [expr {$x_tv - 0.5}] [expr {$y_tab - 0.5}] [expr {$x_tv + 0.5}] [expr {$y_tab + 0.5}]
via via5 $x_tv $y_tab 0.62 0.62
via via4 $x_tv $y_tab 0.4 0.4
vwire m4 $x_tv $y_tab $y_cx_s
via via3 $x_tv $y_cx_s 0.4 0.4
hwire m3 $y_cx_s [tcl::mathfunc::min {*}$chan(-1,cx)] $x_tv

set x_cc [expr {$x_cap - 1.0}]
set cc_ys [res_net $rz cc $x_cc]
set y_cc [lindex $cc_ys 0]
set y_tab [clamp $y_cc $y_lo $y_hi]
hwire m5 $y_tab $x_cc [expr {$x_cap + 0.6}] 0.6
via via4 $x_cc $y_tab 0.4 0.4
vwire m4 $x_cc $y_tab $y_cc
via via3 $x_cc $y_cc 0.4 0.4

# vdd: row V's ring and MS3P's ring, joined on metal4 left of the rows
set x_vdd -2.0
lassign $sw_ring(MS3P) x half
foreach {xr yr} [list [expr {$x - $half}] $y_s [expr {$ux(DV1) - [ring_half $bias_l]}] [expr {$y_v - 1.2}]] {
    hwire m1 $yr [expr {$xr - 0.15}] [expr {$xr - 0.6}]
    stack [expr {$xr - 0.6}] $yr
    hwire m4 $yr [expr {$xr - 0.6}] $x_vdd
}
vwire m4 $x_vdd $y_s [expr {$y_v - 1.2}]

# vss: the rings of rows L, M and S and of the resistors, joined on metal1
vwire m1 [expr {$ux(M6) - [ring_half $m6_l]}] $l_bottom [expr {$y_m + $m6_w / 2.0 + 0.59}]
lassign $sw_ring(MEQ) x half
vwire m1 [expr {$x - $half}] [expr {$y_m - $m6_w / 2.0 - 0.59 - 0.15}] [expr {$y_s + $sw_y_half}]
set y_ring_rs [expr {$y_rs_top - 0.8 * 4 - 0.95}]
vwire m1 [expr {[dict get $rs right] - 0.15}] [expr {$y_s - $sw_y_half}] $y_ring_rs
hwire m1 $y_ring_rs [expr {[dict get $rs right] - 0.15}] [expr {$rz_left + 0.15}]

foreach net $trunk_nets {
    if {![info exists trunk_y($net)]} continue
    vwire m4 $x_trunk($net) [tcl::mathfunc::min {*}$trunk_y($net)] [tcl::mathfunc::max {*}$trunk_y($net)]
}

foreach {net index} {out 5 tp 10 tn 11 tc 12} {
    label_port $net m4 $x_trunk($net) [tcl::mathfunc::max {*}$trunk_y($net)] $index
}

select top cell
puts "stb_opamp: [box values]"
gds write stb_opamp.gds
quit -noprompt
