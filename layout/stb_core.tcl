# stb_core: the reference core, drawn for Magic (run by `make layout`)

# sizes
set unit_w 3
set unit_l 6
set ma_w 12
set ma_l 6
set mac_w 8
set mac_l 1
set res_w 0.5
set segment 56.25
set r1_segments 8
set r2_segments 13
set rd_w 1
set rd_length 350
set rd_segments 4

source [file join [file dirname [info script]] draw.tcl]

load stb_core -silent
box values 0 0 0 0

proc tie_gate {inst} {
    global ux uy uw
    foreach side {1 -1} {
        set y [gate_y $inst $side]
        rect m1 [expr {$ux($inst) - 0.5}] [expr {min($y - 0.02 * $side, $y + $side * 0.38)}] \
            [expr {$ux($inst) + 0.5}] [expr {max($y - 0.02 * $side, $y + $side * 0.38)}]
    }
}

# A row of units from x0, each {inst kind w l flip}. Units of unequal width
# get rings of their own, 0.6 um apart and joined on metal1, because the
# contacts of a shared ring line would not line up (Cnt.b).
proc row {y x0 units type} {
    set x $x0
    set last_w ""
    foreach u $units {
        lassign $u inst kind w l flip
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

# ---- NMOS array ----
# Bottom row first, "-" a dummy. M4 sits at the centre of the eight M5 units
# inside a ring of dummies, and MP in a column beside it between dummies of its own.
set array {
    {-   -   -   -   -  -  -}
    {-   M5a M5b M5c -  -  -}
    {-   M5d M4  M5e -  MP -}
    {-   M5f M5g M5h -  -  -}
    {-   -   -   -   -  -  -}
}
# the diodes' drain nets
set diode_net {M4 va M5a n5 M5b n5 M5c n5 M5d n5 M5e n5 M5f n5 M5g n5 M5h n5}

set pitch_x [expr {2 * [ring_half $unit_l]}]
set pitch_y [expr {2 * [ring_y $unit_w]}]
proc xc {c} { global pitch_x; return [expr {$c * $pitch_x}] }
proc yc {r} { global pitch_y; return [expr {$r * $pitch_y}] }
set rows [llength $array]
set cols [llength [lindex $array 0]]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set inst [lindex $array $r $c]
        if {$inst eq "-"} {
            dummy DN${r}_$c sg13_lv_nmos $unit_w $unit_l [xc $c] [yc $r]
            continue
        }
        unit $inst sg13_lv_nmos $unit_w $unit_l [xc $c] [yc $r] 0 viasrc 0
        tie $inst S
        if {[dict exists $diode_net $inst]} { diode $inst }
        set cell_row($inst) $r
    }
}
set n_left [expr {[xc 0] - [ring_half $unit_l]}]
set n_right [expr {[xc [expr {$cols - 1}]] + [ring_half $unit_l]}]
set n_bottom [expr {[yc 0] - [ring_y $unit_w]}]
set n_top [expr {[yc [expr {$rows - 1}]] + [ring_y $unit_w]}]

# trunks on metal4, left of the blocks
set x_va [expr {$n_left - 4.0}]
set x_vb [expr {$n_left - 5.0}]
set x_n5 [expr {$n_left - 6.0}]
proc to_trunk {net y xs} {
    global x_$net trunk_y
    set xt [set x_$net]
    hwire m3 $y [tcl::mathfunc::min $xt {*}$xs] [tcl::mathfunc::max $xt {*}$xs]
    via via3 $xt $y
    lappend trunk_y($net) $y
}

# n5: a metal3 track 1 um above the centre of each row, a via on every n5 drain strip.
# va: the lower gate strips of M4 and MP, on one track along MP's row.
set y_va [gate_y MP -1]
set va_xs [list $ux(MP)]
via via2 $ux(MP) $y_va
dict for {inst net} $diode_net {
    set r $cell_row($inst)
    if {$net eq "n5"} {
        set y [expr {[yc $r] + 1.0}]
        via via2 [strip $inst D] $y
        lappend n5_xs($r) [strip $inst D]
    } else {
        if {abs([gate_y $inst -1] - $y_va) > 0.001} { error "stb_core: $inst is off the va track" }
        via via2 $ux($inst) $y_va
        lappend va_xs $ux($inst)
    }
}
foreach r [array names n5_xs] { to_trunk n5 [expr {[yc $r] + 1.0}] $n5_xs($r) }
to_trunk va $y_va $va_xs

# ipt: MP's drain strip, out to the right of the array
set x_right [expr {$n_right + 5.0}]
set y_ipt [yc $cell_row(MP)]
via via2 [strip MP D] $y_ipt
hwire m3 $y_ipt [strip MP D] $x_right
label_port ipt m3 [expr {$x_right - 0.2}] $y_ipt 7
label_port vss m1 $n_left [yc 0] 2

# ---- PMOS row: MA and MB with their cascodes, between dummies ----
# Mirror-symmetric, each mirror unit's drain facing its cascode's source.
# The sources of MA and MB go to RDA and RDB; the well and rings are vdd.
set prow [list [list DPL dummy $ma_w $ma_l 0] [list MA device $ma_w $ma_l 1] \
    [list MAc device $mac_w $mac_l 1] [list MBc device $mac_w $mac_l 0] \
    [list MB device $ma_w $ma_l 0] [list DPR dummy $ma_w $ma_l 0]]
set width 0
set last_w ""
foreach u $prow {
    lassign $u inst kind w l
    if {$last_w ne "" && abs($w - $last_w) > 1e-6} { set width [expr {$width + 0.6}] }
    set last_w $w
    set width [expr {$width + 2 * [ring_half $l]}]
}
set p_half [ring_y [expr {max($ma_w, $mac_w)}]]
set y_p [expr {$n_top + 0.18 + 0.6 + $p_half + 0.46}]
set p_left [expr {[xc [expr {($cols - 1) / 2.0}]] - $width / 2.0}]
set p_right [row $y_p $p_left $prow sg13_lv_pmos]
set p_top [expr {$y_p + $p_half}]

set x_port [expr {$x_n5 - 1.5}]
foreach {net y terms} [list \
        pg [gate_y MA 1] {{MA G} {MB G}} \
        vcp [gate_y MAc -1] {{MAc Gb} {MBc Gb}} \
        ma [expr {$y_p + 1.4}] {{MA D} {MAc S}} \
        mb [expr {$y_p - 1.4}] {{MBc S} {MB D}}] {
    set xs [track $y $terms]
    if {$net in {pg vcp}} {
        hwire m3 $y $x_port [tcl::mathfunc::min {*}$xs]
        label_port $net m3 [expr {$x_port + 0.2}] $y [expr {$net eq "pg" ? 3 : 4}]
    }
}
set y_pva [expr {$y_p + 0.47}]
set y_pvb [expr {$y_p - 0.47}]
via via2 [strip MAc D] $y_pva
via via2 [strip MBc D] $y_pvb
to_trunk va $y_pva [strip MAc D]
to_trunk vb $y_pvb [strip MBc D]
label_port vdd m1 $p_left $y_p 1

# sa, sb out to the right on metal3, then on metal4 to the resistors
set x_vdd [expr {$n_right + 1.5}]
set x_sa [expr {$n_right + 2.5}]
set x_sb [expr {$n_right + 3.5}]
set y_psa [expr {$y_p + 3.0}]
set y_psb [expr {$y_p - 3.0}]
via via2 [strip MA S] $y_psa
hwire m3 $y_psa [strip MA S] $x_sa
via via3 $x_sa $y_psa
via via2 [strip MB S] $y_psb
hwire m3 $y_psb [strip MB S] $x_sb
via via3 $x_sb $y_psb
hwire m1 $y_p $p_right $x_vdd
stack $x_vdd $y_p

# Returns the terminals (net -> {y x} on its track) and the block's edges.
# Tracks are listed outward from the ring; a vss end goes to the ring.
proc res_block {prefix x0 y_top w l order ends tracks} {
    set pitch [expr {$w + 0.82}]
    set ring [expr {$l / 2.0 + 1.76}]
    set reach [expr {0.95 + 0.8 * ([llength $tracks] - 1)}]
    set yc [expr {$y_top - $reach - $ring}]
    set xl [expr {$x0 + 0.15}]
    set edge [expr {1.33 + $w / 2.0}]
    set count [llength $order]
    set xr [expr {$xl + 2 * $edge + ($count - 1) * $pitch}]
    set pos [res_place $prefix $xl $edge $pitch $yc $w $l $order]
    set yb [expr {$yc - $ring}]
    set yt [expr {$yc + $ring}]
    res_ring $xl $yb $xr $yt
    set result [dict create left $xl right $xr ring_bottom $yb ring_top $yt \
        top $y_top bottom [expr {$yb - $reach}]]
    set stub [list apply {{yc ring l tracks x side net} {
        set yh [expr {$yc + $side * ($l / 2.0 + 0.24)}]
        if {$net eq "vss"} {
            set yt [expr {$yc + $side * $ring}]
            vwire m2 $x $yh $yt
            via via1 $x $yt
            return $yt
        }
        set k [lsearch $tracks $net]
        if {$k < 0} { error "res_block: no track for $net" }
        set yt [expr {$yc + $side * ($ring + 0.8 + 0.8 * $k)}]
        vwire m2 $x $yh $yt
        via via2 $x $yt
        return $yt
    }} $yc $ring $l $tracks]
    return [res_join $stub $pos $ends $result]
}

# R1, R2a and R2b interleaved under the array
set order [interleave [dict create R2a $r2_segments R2b $r2_segments R1 $r1_segments]]
set rx0 [expr {[xc [expr {($cols - 1) / 2.0}]] - ((([llength $order] - 1) * ($res_w + 0.82)) / 2.0 + 1.33 + $res_w / 2.0 + 0.15)}]
set rr [res_block R $rx0 [expr {$n_bottom - 0.18 - 0.6}] $res_w $segment $order \
    [dict create R2a {va vss} R2b {vb vss} R1 {vb n5}] {R2a R2b R1 va vb n5}]
foreach net {va vb n5} {
    foreach t [dict get $rr $net] {
        lassign $t y x
        lappend rterm($net,$y) $x
    }
}
foreach key [array names rterm] {
    lassign [split $key ,] net y
    to_trunk $net $y $rterm($key)
}

# array ring to the resistor ring, ending inside the ring line (0.16 um)
foreach x [list [expr {max([dict get $rr left], $n_left)}] [expr {min([dict get $rr right], $n_right)}]] {
    vwire m1 $x [dict get $rr ring_top] [expr {$n_bottom - 0.07}]
}

# RDA and RDB right of the blocks, from the top of the PMOS row down
set rd_segment [expr {round($rd_length / double($rd_segments) / 0.01) * 0.01}]
set rd [res_block RD [expr {$x_right + 1.0}] $p_top $rd_w $rd_segment \
    [interleave [dict create RDA $rd_segments RDB $rd_segments]] \
    [dict create RDA {vdd sa} RDB {vdd sb}] {RDA RDB vdd sa sb}]
foreach {net x} [list vdd $x_vdd sa $x_sa sb $x_sb] {
    set ys {}
    foreach t [dict get $rd $net] {
        lassign $t y xt
        hwire m3 $y $x $xt
        via via3 $x $y
        lappend ys $y
    }
    set y_from [expr {$net eq "vdd" ? $y_p : ($net eq "sa" ? $y_psa : $y_psb)}]
    vwire m4 $x $y_from [tcl::mathfunc::min {*}$ys]
}
puts "stb_core: R1 $r1_segments, R2a and R2b $r2_segments segments of $segment um; RDA and RDB $rd_segments of $rd_segment um"

# resistor rings to the array ring
set y_join [yc 0]
hwire m1 $y_join $n_right [dict get $rd left]

# trunks
foreach net {va vb n5} {
    vwire m4 [set x_$net] [tcl::mathfunc::min {*}$trunk_y($net)] [tcl::mathfunc::max {*}$trunk_y($net)]
}
label_port va m4 $x_va $y_pva 5
label_port vb m4 $x_vb $y_pvb 6

select top cell
puts "stb_core: [box values]"
gds write stb_core.gds
quit -noprompt
