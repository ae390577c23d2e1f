# stb_core: the reference core, drawn for Magic (run by `make layout`)

# sizes
set unit_w 4
set unit_l 4
set r1_length 365
set r2_length 880
set res_w 0.5
set ma_w 8
set ma_l 4
set mac_w 8
set mac_l 1
set ma_fingers 1
set segment_min 45
set segment_max 80

# The unit rings are shared between neighbours, so the pitch is set by the
# ring line: 0.70 um beyond the contact strip (0.19 um from the gate edge).
proc ring_half {l} { return [expr {$l / 2.0 + 0.70}] }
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

proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc place {inst x y {flip 0}} {
    select cell $inst
    if {$flip} { sideways }
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [snap [expr {$x - $w / 2.0}]]um [snap [expr {$y - $h / 2.0}]]um
}

proc mos {inst type w l x y flip args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 guard 1 {*}$args
    place $inst $x $y $flip
}

proc label_port {name layer x y index} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

load stb_core -silent
box values 0 0 0 0

# Relative to a unit's centre, the drain and source contact strips sit at
# -/+ (l/2 + 0.19), the gate contacts at +/- (w/2 + 0.22) and the ring line at
# +/- (w/2 + 0.59). The tracks through a unit below need w of 3.5 um or more.
proc ring_y {w} { return [expr {$w / 2.0 + 0.59}] }
proc gate_y {w} { return [expr {$w / 2.0 + 0.22}] }
foreach w [list $unit_w [expr {$ma_w / double($ma_fingers)}] [expr {$mac_w / double($ma_fingers)}]] {
    if {$w < 3.5} { error "stb_core: units narrower than 3.5 um leave no room for the tracks" }
}

# Ties of a unit to its own ring (metal1): side -1 is the left strip
proc tie_strip {x y w l side} {
    set s [expr {$side * ($l / 2.0 + 0.19)}]
    set r [expr {$side * [ring_half $l]}]
    set h [expr {$w / 2.0 - 0.2}]
    rect m1 [expr {min($s, $r) + $x}] [expr {$y - $h}] [expr {max($s, $r) + $x}] [expr {$y + $h}]
}

proc tie_gate {x y w} {
    set g [gate_y $w]
    rect m1 [expr {$x - 0.5}] [expr {$y + $g - 0.02}] [expr {$x + 0.5}] [expr {$y + $g + 0.38}]
    rect m1 [expr {$x - 0.5}] [expr {$y - $g - 0.38}] [expr {$x + 0.5}] [expr {$y - $g + 0.02}]
}

proc dummy {inst type x y w l} {
    mos $inst $type $w $l $x $y 0 viasrc 0 viadrn 0 viagate 0
    tie_strip $x $y $w $l -1
    tie_strip $x $y $w $l 1
    tie_gate $x $y $w
}

# NMOS array: 5 x 5 units (M4 at the centre, the eight M5 around it, a ring
# of dummies), and MP beside it in a sixth column with dummies in a seventh
set pitch_x [expr {2 * [ring_half $unit_l]}]
set pitch_y [expr {2 * [ring_y $unit_w]}]
proc xc {c} { global pitch_x; return [expr {$c * $pitch_x}] }
proc yc {r} { global pitch_y; return [expr {$r * $pitch_y}] }
set strip [expr {$unit_l / 2.0 + 0.19}]

set m5_names {a b c d e f g h}
set k 0
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set x [xc $c]
        set y [yc $r]
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 3} {
            if {$r == 2 && $c == 2} {
                set inst M4
            } else {
                set inst M5[lindex $m5_names $k]
                incr k
            }
            # diode: drain strip to both gate strips on metal2
            mos $inst sg13_lv_nmos $unit_w $unit_l $x $y 0 viasrc 0
            tie_strip $x $y $unit_w $unit_l 1
            set y0 [expr {$unit_w / 2.0 - 0.1}]
            set y1 [expr {$unit_w / 2.0 + 0.365}]
            rect m2 [expr {$x - $strip - 0.1}] [expr {$y + $y0}] [expr {$x - $unit_l / 2.0 + 0.15}] [expr {$y + $y1}]
            rect m2 [expr {$x - $strip - 0.1}] [expr {$y - $y1}] [expr {$x - $unit_l / 2.0 + 0.15}] [expr {$y - $y0}]
        } elseif {$r == 2 && $c == 5} {
            mos MP sg13_lv_nmos $unit_w $unit_l $x $y 0 viasrc 0
            tie_strip $x $y $unit_w $unit_l 1
        } else {
            dummy DN${r}_$c sg13_lv_nmos $x $y $unit_w $unit_l
        }
    }
}
set n_left [expr {[xc 0] - [ring_half $unit_l]}]
set n_right [expr {[xc 6] + [ring_half $unit_l]}]
set n_bottom [expr {[yc 0] - [ring_y $unit_w]}]
set n_top [expr {[yc 4] + [ring_y $unit_w]}]

# trunks on metal4, left of the blocks
set x_va [expr {$n_left - 4.0}]
set x_vb [expr {$n_left - 5.0}]
set x_n5 [expr {$n_left - 6.0}]
set trunk_top 0
set trunk_bottom(va) 1e9
set trunk_bottom(vb) 1e9
set trunk_bottom(n5) 1e9
proc to_trunk {net y xs} {
    global x_$net trunk_bottom
    set xt [set x_$net]
    hwire m3 $y [tcl::mathfunc::min $xt {*}$xs] [tcl::mathfunc::max $xt {*}$xs]
    via via3 $xt $y
    if {$y < $trunk_bottom($net)} { set trunk_bottom($net) $y }
}

# n5: metal3 track in rows 1 to 3, a via on every M5 drain strip
foreach r {1 2 3} {
    set y [expr {[yc $r] + 1.0}]
    set last [expr {[xc 3] - $strip}]
    foreach c {1 2 3} {
        if {$r == 2 && $c == 2} continue
        via via2 [expr {[xc $c] - $strip}] $y
    }
    to_trunk n5 $y $last
}

# va: M4's and MP's lower gate strips
set y_va [expr {[yc 2] - [gate_y $unit_w]}]
via via2 [xc 2] $y_va
via via2 [xc 5] $y_va
to_trunk va $y_va [xc 5]

# ipt: MP's drain strip, out to the right edge
set y_ipt [yc 2]
via via2 [expr {[xc 5] - $strip}] $y_ipt
hwire m3 $y_ipt [expr {[xc 5] - $strip}] [expr {$n_right + 1.5}]
label_port ipt m3 [expr {$n_right + 1.3}] $y_ipt 7
label_port vss m1 $n_left [yc 0] 2

# PMOS row between two dummies. Each mirror unit sits against its own cascode
# (drain to source). With two fingers a device the row is MA MAc MB MBc and
# the same mirrored, so both pairs are common-centroid; with one it is MA MAc
# MBc MB, symmetric only.
# One finger is the default because the output units in stb_mirror are single
# 8 um fingers: two 4 um fingers carry 3.7% more than one 8 um finger at the
# same VSG (tt, 0.43 V), so MA and MB in halves would mirror 3.7% low into the
# outputs. Two fingers need MA, MB and the output units at ng=2 in the
# schematics.
set mirror_w [expr {$ma_w / double($ma_fingers)}]
set cascode_w [expr {$mac_w / double($ma_fingers)}]
set y_p [expr {$n_top + 0.18 + 0.6 + [ring_y [expr {max($mirror_w, $cascode_w)}]] + 0.46}]
if {$ma_fingers == 2} {
    set row {
        {DPL dummy A 0} {MA1 mirror A 1} {MAc1 cascode A 1} {MB1 mirror B 1} {MBc1 cascode B 1}
        {MBc2 cascode B 0} {MB2 mirror B 0} {MAc2 cascode A 0} {MA2 mirror A 0} {DPR dummy A 0}
    }
} else {
    set row {{DPL dummy A 0} {MA1 mirror A 1} {MAc1 cascode A 1} {MBc1 cascode B 0} {MB1 mirror B 0} {DPR dummy A 0}}
}
set width 0
foreach u $row {
    set l [expr {[lindex $u 1] eq "cascode" ? $mac_l : $ma_l}]
    set width [expr {$width + 2 * [ring_half $l]}]
}
set x [expr {([xc 0] + [xc 6]) / 2.0 - $width / 2.0}]
set p_left $x
foreach u $row {
    lassign $u inst kind side flip
    lappend units($kind,$side) $inst
    set l [expr {$kind eq "cascode" ? $mac_l : $ma_l}]
    set x [expr {$x + [ring_half $l]}]
    set px($inst) $x
    # side of the drain strip: left unless flipped
    set dside [expr {$flip ? 1 : -1}]
    set ds($inst) [expr {$x + $dside * ($l / 2.0 + 0.19)}]
    set ss($inst) [expr {$x - $dside * ($l / 2.0 + 0.19)}]
    switch $kind {
        dummy {
            dummy $inst sg13_lv_pmos $x $y_p $mirror_w $l
        }
        mirror {
            mos $inst sg13_lv_pmos $mirror_w $l $x $y_p $flip viasrc 0
            tie_strip $x $y_p $mirror_w $l [expr {-$dside}]
        }
        cascode {
            mos $inst sg13_lv_pmos $cascode_w $l $x $y_p $flip
        }
    }
    set x [expr {$x + [ring_half $l]}]
}
set p_right $x

# PMOS row tracks on metal3: gates at the gate strips, the four drain nets between
set y_pg [expr {$y_p + [gate_y $mirror_w]}]
set y_vcp [expr {$y_p - [gate_y $cascode_w]}]
set y_ma [expr {$y_p + 1.4}]
set y_mb [expr {$y_p - 1.4}]
set y_pva [expr {$y_p + 0.47}]
set y_pvb [expr {$y_p - 0.47}]
foreach {side y_m y_d net} [list A $y_ma $y_pva va B $y_mb $y_pvb vb] {
    set xs {}
    set xd {}
    foreach i $units(mirror,$side) { via via2 $px($i) $y_pg; via via2 $ds($i) $y_m; lappend xs $ds($i) }
    foreach i $units(cascode,$side) {
        via via2 $px($i) $y_vcp
        via via2 $ss($i) $y_m
        via via2 $ds($i) $y_d
        lappend xs $ss($i)
        lappend xd $ds($i)
    }
    hwire m3 $y_m [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    to_trunk $net $y_d $xd
}
set x_gate_port [expr {$x_n5 - 1.5}]
hwire m3 $y_pg $x_gate_port [tcl::mathfunc::max {*}[lmap i [concat $units(mirror,A) $units(mirror,B)] {set px($i)}]]
hwire m3 $y_vcp $x_gate_port [tcl::mathfunc::max {*}[lmap i [concat $units(cascode,A) $units(cascode,B)] {set px($i)}]]
label_port pg m3 [expr {$x_gate_port + 0.2}] $y_pg 3
label_port vcp m3 [expr {$x_gate_port + 0.2}] $y_vcp 4
label_port vdd m1 $p_left $y_p 1
set trunk_top [expr {$y_p + 0.47}]

# Resistors: R1, R2a and R2b as equal segments of one width, interleaved in
# a row that is mirror-symmetric about its middle, with a dummy at each end.
# R2a and R2b have n2 segments each (n2 even), R1 n1; n2 is chosen so that
# the R1 and R2 segments come closest in length.
set best 1e9
for {set n2 2} {$n2 < 400} {incr n2 2} {
    set s2 [expr {$r2_length / double($n2)}]
    if {$s2 > $segment_max} continue
    if {$s2 < $segment_min} break
    set n1 [expr {max(1, round($r1_length / $s2))}]
    set s1 [expr {$r1_length / double($n1)}]
    set err [expr {abs($s1 - $s2) / $s2}]
    if {$err < $best - 1e-6} { set best $err; set nseg(R2) $n2; set nseg(R1) $n1 }
}
set nseg(R2a) $nseg(R2)
set nseg(R2b) $nseg(R2)
set seg(R1) [expr {round($r1_length / double($nseg(R1)) / 0.01) * 0.01}]
set seg(R2a) [expr {round($r2_length / double($nseg(R2)) / 0.01) * 0.01}]
set seg(R2b) $seg(R2a)
puts "stb_core: R1 $nseg(R1) x $seg(R1) um, R2a and R2b $nseg(R2) x $seg(R2a) um"

# half of the row by largest deficit, then mirrored
set want(R1) [expr {$nseg(R1) / 2}]
set want(R2a) [expr {$nseg(R2) / 2}]
set want(R2b) [expr {$nseg(R2) / 2}]
set half_len [expr {$want(R1) + $want(R2a) + $want(R2b)}]
foreach n {R1 R2a R2b} { set have($n) 0 }
set half {}
for {set i 1} {$i <= $half_len} {incr i} {
    set pick ""
    set most -1e9
    foreach n {R2a R2b R1} {
        if {$have($n) >= $want($n)} continue
        set d [expr {$want($n) * $i / double($half_len) - $have($n)}]
        if {$d > $most + 1e-9} { set most $d; set pick $n }
    }
    lappend half $pick
    incr have($pick)
}
set order $half
if {$nseg(R1) % 2} { lappend order R1 }
set order [concat D $order [lreverse $half] D]

set res_pitch 1.32
set seg_max [expr {max($seg(R1), $seg(R2a))}]
set res_count [llength $order]
set res_x0 [expr {([xc 0] + [xc 6]) / 2.0 - ($res_count - 1) * $res_pitch / 2.0}]
set ring_res [expr {$seg_max / 2.0 + 1.76}]
set track0 [expr {$ring_res + 0.8}]
set track_pitch 0.8
set track_index {R2a 0 R2b 1 R1 2 va 3 vb 4 n5 5}
set y_res [expr {$n_bottom - 0.18 - 0.6 - ($track0 + 5 * $track_pitch + 0.15)}]

for {set i 0} {$i < $res_count} {incr i} {
    set n [lindex $order $i]
    set x [expr {$res_x0 + $i * $res_pitch}]
    set l [expr {$n eq "D" ? $seg_max : $seg($n)}]
    box values 0 0 0 0
    magic::gencell sg13g2::rppd R$i w $res_w l $l guard 0 bar 0
    place R$i $x $y_res
    set res_len($i) $l
    lappend pos($n) $i
}

# ring around the resistors
set rl [expr {$res_x0 - 0.43 - 1.15}]
set rr [expr {$res_x0 + ($res_count - 1) * $res_pitch + 0.43 + 1.15}]
set rb [expr {$y_res - $ring_res}]
set rt [expr {$y_res + $ring_res}]
foreach {x1 y1 x2 y2} [list $rl $rb $rr $rb $rl $rt $rr $rt $rl $rb $rl $rt $rr $rb $rr $rt] {
    rect psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# joins of the resistor ring and the array's ring
foreach x [list [expr {max($rl, $n_left)}] [expr {min($rr, $n_right)}]] {
    vwire m1 $x $rt $n_bottom
}

# a head (side +1 top, -1 bottom) to a metal3 track, or to the ring (vss)
proc stub {i side net} {
    global res_x0 res_pitch y_res res_len ring_res track0 track_pitch track_index
    set x [expr {$res_x0 + $i * $res_pitch}]
    set yh [expr {$y_res + $side * ($res_len($i) / 2.0 + 0.24)}]
    if {$net eq "vss"} {
        set yt [expr {$y_res + $side * $ring_res}]
        vwire m2 $x $yh $yt
        via via1 $x $yt
        return
    }
    set yt [expr {$y_res + $side * ($track0 + [dict get $track_index $net] * $track_pitch)}]
    vwire m2 $x $yh $yt
    via via2 $x $yt
}
proc track_y {side net} {
    global y_res track0 track_pitch track_index
    return [expr {$y_res + $side * ($track0 + [dict get $track_index $net] * $track_pitch)}]
}

foreach i $pos(D) { stub $i 1 vss; stub $i -1 vss }

# chains: in from the top of the first segment, links alternate top and bottom
set ends(R1) {vb n5}
set ends(R2a) {va vss}
set ends(R2b) {vb vss}
set res_xmin 1e9
foreach n {R1 R2a R2b} {
    set p $pos($n)
    set side 1
    stub [lindex $p 0] $side [lindex $ends($n) 0]
    set term([lindex $ends($n) 0],$n) [list [lindex $p 0] $side]
    for {set k 0} {$k < [llength $p] - 1} {incr k} {
        set side [expr {-$side}]
        set a [lindex $p $k]
        set b [lindex $p [expr {$k + 1}]]
        stub $a $side $n
        stub $b $side $n
        hwire m3 [track_y $side $n] [expr {$res_x0 + $a * $res_pitch}] [expr {$res_x0 + $b * $res_pitch}]
    }
    set side [expr {-$side}]
    set last [lindex $p end]
    set net [lindex $ends($n) 1]
    stub $last $side $net
    set term($net,$n) [list $last $side]
}

# terminal nets: one track each, out to the trunks
foreach net {va vb n5} {
    foreach side {1 -1} {
        set xs {}
        foreach key [array names term $net,*] {
            lassign $term($key) i s
            if {$s == $side} { lappend xs [expr {$res_x0 + $i * $res_pitch}] }
        }
        if {[llength $xs] == 0} continue
        to_trunk $net [track_y $side $net] $xs
    }
}

# trunks
foreach net {va vb n5} {
    vwire m4 [set x_$net] $trunk_bottom($net) [expr {$net eq "n5" ? [yc 3] + 1.0 : $trunk_top}]
}
label_port va m4 $x_va [expr {$trunk_top - 0.5}] 5
label_port vb m4 $x_vb [expr {$trunk_top - 1.5}] 6

select top cell
puts "stb_core: [box values]"
gds write stb_core.gds
quit -noprompt
