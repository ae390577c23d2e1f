# stb_opamp: the two-stage Miller op-amp with its trim switches, drawn for Magic (run by `make layout`)

# sizes
set pair_w 32
set pair_l 3
set pair_fingers 4
set tail_w 8
set tail_l 4
set tail_fingers 4
set bias_w 2
set bias_l 4
set m7_w 2
set m7_l 2
set m7c_w 16
set m7c_l 2
set load_w 10
set load_l 8
set m6_w 6.7
set m6_l 8
set m6c_w 2
set m6c_l 2
set eq_w 0.3
set eq_l 0.13
set ms1_w 1
set ms1_l 0.13
set ms2_w 0.3
set ms2_l 0.13
set ms3_w 1
set ms3_l 0.13
set rs_w 1
set rs_length 91
set rs_segments 2
set rl_w 1
set rl_length 154
set rl_segments 4
set r6_w 1
set r6_length 230
set r6_segments 5
set rz_w 0.5
set rz_length 300
set rz_segments 6
set cc_w 54.7
set cc_l 54.7
set ctc_w 18.3
set ctc_l 18.3

source [file join [file dirname [info script]] draw.tcl]

load stb_opamp -silent
box values 0 0 0 0

proc tie_gate {inst} {
    global ux uy uw
    foreach side {1 -1} {
        set y [gate_y $inst $side]
        rect m1 [expr {$ux($inst) - 0.4}] [expr {min($y, $y + $side * 0.4)}] [expr {$ux($inst) + 0.4}] [expr {max($y, $y + $side * 0.4)}]
    }
}

# A row of units from x0, each {inst kind w l flip}, with "gap D" for a well
# break. Units of unequal width get rings of their own, 0.6 um apart and
# joined on metal1, because the contacts of a shared ring line would not line up (Cnt.b).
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
set trunk_nets {x y tc out tp tn s3 s4 s6}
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

# ---- row V: the pb devices in the vdd well ----
# MT's four fingers stand two a side of MPB, which is one of them in size, so
# the tail copies the bias diode 4:1. M7 and its cascode M7C close the row.
set tail_unit [expr {$tail_w / double($tail_fingers)}]
if {abs($tail_unit - $bias_w) > 1e-6} { error "stb_opamp: an MT finger must equal MPB" }
set units [list [list DV1 dummy $bias_w $bias_l 0]]
set tail_units {}
for {set k 1} {$k <= $tail_fingers} {incr k} {
    if {$k == $tail_fingers / 2 + 1} { lappend units [list MPB source_tied $bias_w $bias_l 0] }
    lappend units [list MT$k source_tied $tail_unit $tail_l [expr {$k > $tail_fingers / 2}]]
    lappend tail_units MT$k
}
lappend units [list DV2 dummy $bias_w $bias_l 0] [list M7 source_tied $m7_w $m7_l 1] [list M7C device $m7c_w $m7c_l 1]
set v_half [expr {max($bias_w, $m7_w, $m7c_w) / 2.0}]
set y_v 0
set v_right [row $y_v 0 $units sg13_lv_pmos]
diode MPB
set y_pb [gate_y M7C 1]
set xs [track $y_pb [concat {{MPB G}} [lmap u $tail_units {list $u G}] {{M7 G} {M7C G}}]]
to_port pb $y_pb [tcl::mathfunc::min {*}$xs] 6 m3
set y_tc_v [expr {$y_v + 0.52}]
track $y_tc_v [lmap u $tail_units {list $u D}]
to_trunk tc $y_tc_v [strip MT1 D]
track $y_v {{M7 D} {M7C S}}
set y_out_v [expr {$y_v - 0.52}]
track $y_out_v {{M7C D}}
to_trunk out $y_out_v [strip M7C D]
set v_bottom [expr {$y_v - $v_half - 0.59}]
label_port vdd m1 0 $y_v 1

# ---- row I: the input pair ABBA, two fingers a group, each device in its own wells ----
# The wells are tied to the sources (tp for M1, tn for M2), the dummies sit in M1's wells.
set pair_unit [expr {$pair_w / double($pair_fingers)}]
set well_gap 2.8
set y_i [expr {$v_bottom - 0.46 - 1.9 - 0.46 - $pair_unit / 2.0 - 0.59}]
set units [list [list DI1 dummy $pair_unit $pair_l 0] [list M1a device $pair_unit $pair_l 0] \
    [list M1b device $pair_unit $pair_l 1] [list gap $well_gap] \
    [list M2a device $pair_unit $pair_l 0] [list M2b device $pair_unit $pair_l 1] \
    [list M2c device $pair_unit $pair_l 0] [list M2d device $pair_unit $pair_l 1] [list gap $well_gap] \
    [list M1c device $pair_unit $pair_l 0] [list M1d device $pair_unit $pair_l 1] \
    [list DI2 dummy $pair_unit $pair_l 0]]
set i_right [row $y_i 0 $units sg13_lv_pmos]
set m1_units {M1a M1b M1c M1d}
set m2_units {M2a M2b M2c M2d}
foreach u [concat $m1_units $m2_units] { tie $u S }
set y_inp [gate_y M1a 1]
set y_inn [gate_y M2a -1]
track $y_inp [lmap u $m1_units {list $u G}]
to_port inp $y_inp $ux(M1a) 3 m3
track $y_inn [lmap u $m2_units {list $u Gb}]
to_port inn $y_inn $ux(M2a) 4 m3
foreach {net dy units term} [list x 1.35 $m1_units D tp 0.45 $m1_units S tn -0.45 $m2_units S y -1.35 $m2_units D] {
    set y [expr {$y_i + $dy}]
    set xs [track $y [lmap u $units {list $u $term}]]
    to_trunk $net $y [tcl::mathfunc::min {*}$xs]
}
set i_bottom [expr {$y_i - $pair_unit / 2.0 - 0.59}]

# ---- row L: the NMOS load M4 M3 between dummies, sources facing ----
set y_l [expr {$i_bottom - 0.46 - 0.8 - $load_w / 2.0 - 0.59}]
set units [list [list DL1 dummy $load_w $load_l 0] [list M4 device $load_w $load_l 0] \
    [list M3 device $load_w $load_l 1] [list DL2 dummy $load_w $load_l 0]]
set l_right [row $y_l 0 $units sg13_lv_nmos]
diode M3
set y_y [gate_y M3 1]
track $y_y {{M4 G} {M3 G}}
to_trunk y $y_y $ux(M4)
foreach {net dy term} {x 1.5 {M4 D} s4 0.5 {M4 S} s3 -0.5 {M3 S}} {
    set y [expr {$y_l + $dy}]
    set xs [track $y [list $term]]
    to_trunk $net $y [lindex $xs 0]
}
label_port vss m1 0 $y_l 2
set l_bottom [expr {$y_l - $load_w / 2.0 - 0.59}]

# ---- row M: second stage M6 with its cascode M6C, drain against source ----
set m_half [expr {max($m6_w, $m6c_w) / 2.0}]
set y_m [expr {$l_bottom - 0.8 - $m_half - 0.59}]
set units [list [list M6 device $m6_w $m6_l 1] [list M6C device $m6c_w $m6c_l 1]]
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
set y_s6 [expr {$y_m + 1.5}]
track $y_s6 {{M6 S}}
to_trunk s6 $y_s6 [strip M6 S]
set m_bottom [expr {$y_m - $m_half - 0.59}]

# ---- row S: the switches, turned so that drain and source leave up and down ----
# Their own metal1 is too small for a via, so every terminal gets its own pad.
# Narrow devices get their gate contacts moved out, so that the gate pad clears the drain and source pads.
set sw_units [list [list MEQ sg13_lv_nmos $eq_w $eq_l x y eq] [list MS1 sg13_lv_nmos $ms1_w $ms1_l x cx trimb] \
    [list MS2 sg13_lv_nmos $ms2_w $ms2_l y cx trim] [list MS3N sg13_lv_nmos $ms3_w $ms3_l out cz trimb] \
    [list gap 1.6] [list MS3P sg13_lv_pmos $ms3_w $ms3_l out cz trim]]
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
set rows_right [tcl::mathfunc::max $v_right $i_right $l_right $m_right $s_right]
set s_port_x [expr {$rows_right + 0.5}]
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
set s_bottom [down_y 2]

# vdd: row V's ring and MS3P's ring, joined on metal4 right of the rows
set x_vdd [expr {$rows_right + 1.5}]
# MS3P's ring is met at its corner, clear of the gate contact
lassign $sw_ring(MS3P) x half
set y_vdd_s [expr {$y_s + $sw_y_half}]
foreach {xr yr} [list [expr {$x + $half}] $y_vdd_s $v_right $y_v] {
    hwire m1 $yr $xr $x_vdd
    stack $x_vdd $yr
}
vwire m4 $x_vdd $y_vdd_s $y_v

proc segment {length count} { return [expr {round($length / double($count) / 0.01) * 0.01}] }
set rs_seg [segment $rs_length $rs_segments]
set rl_seg [segment $rl_length $rl_segments]
set r6_seg [segment $r6_length $r6_segments]
set rz_seg [segment $rz_length $rz_segments]
set res_top {RL3 RL4 R6 RZ cc cz s6 s4 s3 tn tp tc}
set res_bottom {RS1 RS2 RL3 RL4 R6 RZ}
set ring_max [expr {max($rs_seg, $rl_seg, $r6_seg, $rz_seg) / 2.0 + 1.76}]
proc res_track {side net} {
    global res_top res_bottom res_yc ring_max
    set k [lsearch [expr {$side > 0 ? $res_top : $res_bottom}] $net]
    if {$k < 0} { error "stb_opamp: no resistor track for $net" }
    return [expr {$res_yc + $side * ($ring_max + 0.8 + 0.8 * $k)}]
}
set res_yc [expr {$s_bottom - 0.95 - $ring_max - 0.8 * [llength $res_top]}]

# Returns the terminals (net -> {y x} on its track) and the block's edges
proc res_block {prefix x0 w l order ends} {
    global res_yc
    set pitch [expr {$w + 0.82}]
    set ring [expr {$l / 2.0 + 1.76}]
    set xl [expr {$x0 + 0.15}]
    set edge [expr {1.33 + $w / 2.0}]
    set count [llength $order]
    set xr [expr {$xl + 2 * $edge + ($count - 1) * $pitch}]
    set pos [res_place $prefix $xl $edge $pitch $res_yc $w $l $order]
    set yb [expr {$res_yc - $ring}]
    set yt [expr {$res_yc + $ring}]
    res_ring $xl $yb $xr $yt
    set result [dict create left $xl right $xr ring_bottom $yb ring_top $yt]
    set stub [list apply {{ring l x side net} {
        global res_yc
        set yh [expr {$res_yc + $side * ($l / 2.0 + 0.24)}]
        if {$net eq "vss"} {
            set yt [expr {$res_yc + $side * $ring}]
            vwire m2 $x $yh $yt
            via via1 $x $yt
            return $yt
        }
        set yt [res_track $side $net]
        vwire m2 $x $yh $yt
        via via2 $x $yt
        return $yt
    }} $ring $l]
    return [res_join $stub $pos $ends $result]
}

# RS1 and RS2 ABBA, RL3 and RL4 interleaved, then R6 and RZ
set x 0
set blocks {}
foreach {name w seg counts ends} [list \
        rs $rs_w $rs_seg [dict create RS1 $rs_segments RS2 $rs_segments] [dict create RS1 {tc tp} RS2 {tc tn}] \
        rl $rl_w $rl_seg [dict create RL3 $rl_segments RL4 $rl_segments] [dict create RL3 {s3 vss} RL4 {s4 vss}] \
        r6 $r6_w $r6_seg [dict create R6 $r6_segments] [dict create R6 {s6 vss}] \
        rz $rz_w $rz_seg [dict create RZ $rz_segments] [dict create RZ {cc cz}]] {
    set block($name) [res_block [string toupper $name] $x $w $seg [interleave $counts] $ends]
    set x [expr {[dict get $block($name) right] + 1.0}]
    dict for {net ts} $block($name) {
        if {$net in {left right ring_bottom ring_top vss}} continue
        foreach t $ts { lappend res_term($net) $t }
    }
}
puts "stb_opamp: RS1 and RS2 $rs_segments x $rs_seg um, RL3 and RL4 $rl_segments x $rl_seg um, R6 $r6_segments x $r6_seg um, RZ $rz_segments x $rz_seg um"
foreach net {tp tn s3 s4 s6} {
    foreach t $res_term($net) { to_trunk $net [lindex $t 0] [lindex $t 1] }
}

# vss: the rings of rows L, M and S on their left ring line, down to the
# resistors; row S's ring is met at its corners, clear of MEQ's gate contact
vwire m1 0 $y_l [expr {$y_s + $sw_y_half}]
vwire m1 0 [expr {$y_s - $sw_y_half}] [dict get $block(rs) ring_top]

# the blocks' rings
foreach {a b} {rs rl rl r6 r6 rz} {
    set y [expr {max([dict get $block($a) ring_bottom], [dict get $block($b) ring_bottom])}]
    hwire m1 $y [dict get $block($a) right] [dict get $block($b) left]
}

# cz: RZ up to the switches on metal4
set x_cz [expr {$rows_right + 2.5}]
set y_cz_s [down_y [dict get $down_track cz]]
hwire m3 $y_cz_s [tcl::mathfunc::min {*}$chan(-1,cz)] $x_cz
via via3 $x_cz $y_cz_s 0.4 0.4
lassign [lindex $res_term(cz) 0] y xr
hwire m3 $y $xr $x_cz
via via3 $x_cz $y 0.4 0.4
vwire m4 $x_cz $y $y_cz_s

# ---- the capacitors ----
# A top plate leaves on TopMetal1 to a TopVia1 left of the Metal5 plate, a
# bottom plate on a Metal5 tab; both drop on metal4.
proc mim {inst w l x_left y_top} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $inst w $w l $l wmax 75 lmax 75
    place $inst [expr {$x_left + ($w + 1.2) / 2.0}] [expr {$y_top - ($l + 1.2) / 2.0}]
    return [list $x_left [expr {$y_top - $l - 1.2}] [expr {$x_left + $w + 1.2}] $y_top]
}
proc top_plate {x_left y_tab x_down y_down} {
    set x_tv [expr {$x_left - 2.6}]
    rect m6 [expr {$x_tv - 0.82}] [expr {$y_tab - 0.82}] [expr {$x_left + 1.2}] [expr {$y_tab + 0.82}]
    rect m5 [expr {$x_tv - 0.5}] [expr {$y_tab - 0.5}] [expr {$x_tv + 0.5}] [expr {$y_tab + 0.5}]
    via via5 $x_tv $y_tab 0.62 0.62
    via via4 $x_tv $y_tab 0.4 0.4
    vwire m4 $x_tv $y_tab $y_down
    via via3 $x_tv $y_down 0.4 0.4
    return $x_tv
}
proc bottom_plate {x_left y_tab x_down y_down} {
    hwire m5 $y_tab $x_down [expr {$x_left + 0.6}] 0.6
    via via4 $x_down $y_tab 0.4 0.4
    vwire m4 $x_down $y_tab $y_down
    via via3 $x_down $y_down 0.4 0.4
}

# CC right of the rows, its top level with row V's
set x_cap [expr {$rows_right + 6.0}]
lassign [mim CC $cc_w $cc_l $x_cap [expr {$y_v + $v_half + 0.59}]] cl cb cr ct
set y_cx_s [down_y [dict get $down_track cx]]
set x_tv [top_plate $cl [expr {$cb + 2.0}] 0 $y_cx_s]
hwire m3 $y_cx_s [tcl::mathfunc::min {*}$chan(-1,cx)] $x_tv
lassign [lindex $res_term(cc) 0] y_cc x_rz
set x_cc [expr {$cl - 1.0}]
bottom_plate $cl [expr {$cb + 4.5}] $x_cc $y_cc
hwire m3 $y_cc $x_rz $x_cc

# CTC right of the resistors: tc on the top plate, vss below
set x_ctc [expr {max([dict get $block(rz) right] + 4.5, $x_cc + 1.5)}]
set ctc_top [expr {$res_yc + ($ctc_l + 1.2) / 2.0}]
lassign [mim CTC $ctc_w $ctc_l $x_ctc $ctc_top] tl tb tr tt
set y_tc_r [res_track 1 tc]
set x_ttv [top_plate $tl [expr {$tt - 2.0}] 0 $y_tc_r]
to_trunk tc $y_tc_r $x_ttv
set x_tb [expr {$tl - 1.0}]
set y_tb [expr {$tb + 2.0}]
hwire m5 $y_tb $x_tb [expr {$tl + 0.6}] 0.6
via via4 $x_tb $y_tb 0.4 0.4
stack $x_tb $y_tb
hwire m1 $y_tb $x_tb [dict get $block(rz) right]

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
