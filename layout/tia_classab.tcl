# ------------------------------------------------------------------
# tia_classab.tcl
# Layout of one class-AB output stage
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------

# w is the width of one finger. n12 and p12 hold the pairs XN1/XN2 and
# XP1/XP2 as ABBA rows of four fingers, and tail holds XNT and XPT.
# name   model            w     l     nf   row
set devices           {
    hn     nfet_01v8        4     0.15  1    n
    on     nfet_01v8        1     0.15  1    n
    n12    nfet_01v8_lvt    2     2     4    n
    tail   nfet_01v8        4     4     2    n
    p12    nfet_01v8_lvt    2     2     4    n
    n8     nfet_01v8        3     1.5   2    n
    n7     nfet_01v8        3     1.5   2    n
    mn     nfet_01v8        1     0.5   12   n
    hp     pfet_01v8        8     0.15  1    p
    op     pfet_01v8        1     0.15  1    p
    n3     pfet_01v8        2     1     2    p
    n5     pfet_01v8        2     1     2    p
    n4     pfet_01v8        2     1     2    p
    n6     pfet_01v8        2     1     2    p
    p3     pfet_01v8        3     1.5   2    p
    p4     pfet_01v8        3     1.5   2    p
    mp     pfet_01v8        1     0.5   12   p
}

set ea_res_w          0.35
set ea_res_segment    16.0
set lag_cap_side      22.0
set rz_w              1.41
set rz_l              8.48
set rw_w              1.0
set rw_l              20.0
set cc_side           27.5
set cc_columns        3

# ------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------

set row_x             19.5  ;# right of the pin columns
set p_row_shift       0.6   ;# keeps drops of the two rows apart
set nmos_row_top      8.0
set track_y0          9.0
set track_pitch       1.4   ;# wide, to keep coupling off the EA nodes
set tracks            {vssa hold enb vbea a vrab gn r7 d3 d4 r3 gp en holdb vdda}
set d_line_y          [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch + 1.9}]
set pmos_row_bottom   [expr {$d_line_y + 1.5}]
set ea_res_y          [expr {$pmos_row_bottom + 10.8}]
set ea_res_pitch      2.0
set lag_cap_top       68.0

# EA resistors as chains of segments, an even count so both ends sit at the
# bottom; the lag resistors continue the rows of XRP and XRN outwards.
# name  end nets  left x  segments
set ea_resistors {
    rgp   gp r3   44.3    6
    rgn   gn r7   31.3    6
    rsp   gp sp   56.3    8
    rsn   sn gn   15.3    8
}
set ring_gap          0.5
set cc_gap            3.0
set pin_h             2.5
set pins              {vssa 0.5 hold 3.4 vrab 5.4 enb 7.4 vbea 9.4 holdb 12.2 en 15.2 vdda 17.8}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

proc at {x y} { box [um $x] [um $y] [um $x] [um $y] }

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

proc mcon {x y} {
    square locali $x $y 0.23
    square metal1 $x $y 0.29
    square mcon   $x $y 0.17
}

proc via2 {x y} {
    square metal2 $x $y 0.48
    square metal3 $x $y 0.48
    square via2   $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3   $x $y 0.32
}

proc list_min {values} { tcl::mathfunc::min {*}$values }
proc list_max {values} { tcl::mathfunc::max {*}$values }

# met2 from a terminal to the track of its net
set drops {}
proc drop {net x y} {
    global track_of span drops
    set yt $track_of($net)
    rect metal2 [expr {$x-0.15}] $y [expr {$x+0.15}] $yt
    via1 $x $yt
    lappend span($net) $x
    lappend drops [list $net $x [expr {min($y,$yt)}] [expr {max($y,$yt)}]]
}

# ------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------

# Offsets of the ring box and of the diffusion inside it are those the
# kit generator draws with guard 1 and gate contacts on one side.
proc place {name model w l nf row x} {
    global dev nmos_row_top pmos_row_bottom
    set pitch [expr {$l + 0.29}]
    set hx    [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$row eq "n"} {
        set hy          [expr {$w / 2.0 + 0.63}]
        set cy          [expr {$nmos_row_top - $hy}]
        set diff_bottom [expr {$cy - $w / 2.0 - 0.155}]
        set side        {topc 1 botc 0}
    } else {
        set hy          [expr {$w / 2.0 + 0.655}]
        set cy          [expr {$pmos_row_bottom + $hy}]
        set diff_bottom [expr {$cy - $w / 2.0 + 0.18}]
        set side        {topc 0 botc 1}
    }
    at $x [expr {$cy - $hy}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 1 full_metal 1 {*}$side
    set dev($name) [dict create row $row cx [expr {$x + $hx}] cy $cy hx $hx hy $hy \
        l $l nf $nf pitch $pitch diff_bottom $diff_bottom diff_top [expr {$diff_bottom + $w}]]
    return [expr {$x + 2*$hx}]
}

proc get {name key} { global dev; dict get $dev($name) $key }

proc stripe_x {name i} {
    expr {[get $name cx] + ($i - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger_x {name f} {
    expr {[get $name cx] + ($f - ([get $name nf] - 1) / 2.0) * [get $name pitch]}
}

# +1 when the channel lies above the device
proc toward {name} { expr {[get $name row] eq "n" ? 1 : -1} }

proc near_edge {name} { expr {[toward $name] > 0 ? [get $name diff_top] : [get $name diff_bottom]} }
proc far_edge  {name} { expr {[toward $name] > 0 ? [get $name diff_bottom] : [get $name diff_top]} }
proc near_ring {name} { expr {[get $name cy] + [toward $name] * [get $name hy]} }
proc far_ring  {name} { expr {[get $name cy] - [toward $name] * [get $name hy]} }

proc odd  {n} { set r {}; for {set i 1} {$i <= $n} {incr i 2} { lappend r $i }; return $r }
proc even {n} { set r {}; for {set i 0} {$i <= $n} {incr i 2} { lappend r $i }; return $r }

# gate contacts of fingers f0..f1 joined
proc gate_bar {name f0 f1} {
    set s    [toward $name]
    set edge [near_edge $name]
    set half [expr {max([get $name l] / 2.0 - 0.02, 0.145)}]
    rect metal1 [expr {[finger_x $name $f0] - $half}] [expr {$edge + $s*0.16}] \
                [expr {[finger_x $name $f1] + $half}] [expr {$edge + $s*0.39}]
}

proc gate_exit {name f net} {
    set s    [toward $name]
    set edge [near_edge $name]
    set x    [finger_x $name $f]
    rect metal1 [expr {$x-0.16}] [expr {$edge + $s*0.16}] [expr {$x+0.16}] [expr {$edge + $s*0.56}]
    set y [expr {$edge + $s*0.36}]
    via1 $x $y
    drop $net $x $y
}

# Drain stripes run past the far end of the diffusion into a met1 bar
# over the ring, which reaches out to via_x. The bar gets no via when
# net is empty.
proc drain_bar {name stripes net via_x} {
    set s    [toward $name]
    set ring [far_ring $name]
    set y0   [expr {$ring + $s*0.015}]
    set y1   [expr {$ring + $s*0.335}]
    set x0   [expr {$via_x - 0.16}]
    set x1   [expr {$via_x + 0.16}]
    foreach i $stripes {
        set x [stripe_x $name $i]
        rect metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] [far_edge $name]
        set x0 [expr {min($x0, $x-0.115)}]
        set x1 [expr {max($x1, $x+0.115)}]
    }
    rect metal1 $x0 $y0 $x1 $y1
    if {$net ne ""} {
        set y [expr {($y0 + $y1) / 2.0}]
        via1 $via_x $y
        drop $net $via_x $y
    }
}

proc source_ties {name stripes} {
    foreach i $stripes {
        set x [stripe_x $name $i]
        rect locali [expr {$x-0.085}] [far_ring $name] [expr {$x+0.085}] [far_edge $name]
    }
}

proc stripe_exit {name i net} {
    set x [stripe_x $name $i]
    set y [expr {([get $name diff_bottom] + [get $name diff_top]) / 2.0}]
    via1 $x $y
    drop $net $x $y
}

# source and body on the ring
proc common_source {name gate drain {via_stripe 1}} {
    set nf [get $name nf]
    source_ties $name [even $nf]
    if {$nf > 1} { gate_bar $name 0 [expr {$nf-1}] }
    gate_exit $name [expr {$nf-1}] $gate
    if {$nf == 1} {
        set via_x [expr {[get $name cx] + 0.55}]
    } else {
        set via_x [stripe_x $name $via_stripe]
    }
    drain_bar $name [odd $nf] $drain $via_x
}

# ------------------------------------------------------------------
# Place
# ------------------------------------------------------------------

# A stale top cell would be read back and drawn over, so start without it.
file delete -force tia_classab.mag
load tia_classab
cellname delete (UNNAMED)
drc off

set i 0
foreach net $tracks {
    set track_of($net) [expr {$track_y0 + $i * $track_pitch}]
    set span($net) {}
    incr i
}
set track_of(d) $d_line_y
set span(d) {}

# Rings of unequal height are kept apart, because their contacts would
# not line up. An li bridge along the channel edge joins them.
foreach row {n p} {
    set row_end($row) $row_x
    set row_width($row) 0
}
set row_end(p) [expr {$row_x + $p_row_shift}]
foreach {name model w l nf row} $devices {
    set x $row_end($row)
    if {$row_width($row) != 0 && $row_width($row) != $w} {
        set yr [expr {$row eq "n" ? $nmos_row_top : $pmos_row_bottom}]
        rect locali [expr {$x - 0.1}] [expr {$yr - 0.085}] [expr {$x + $ring_gap + 0.1}] [expr {$yr + 0.085}]
        set x [expr {$x + $ring_gap}]
    }
    set row_width($row) $w
    set row_end($row)   [place $name $model $w $l $nf $row $x]
}

# ------------------------------------------------------------------
# Transistor wiring
# ------------------------------------------------------------------

# hold switches, both stripes out on the far side
foreach {name gate} {hn hold hp holdb} {
    drain_bar $name {0} a    [expr {[get $name cx] - 0.55}]
    drain_bar $name {1} vrab [expr {[get $name cx] + 0.55}]
    gate_exit $name 0 $gate
}

#             name  gate  drain  via stripe
common_source on    enb   gn
common_source op    en    gp
common_source n3    d3    d3
common_source n5    d3    gn
common_source n4    d4    d4
common_source n6    d4    r7
common_source p3    r3    r3
common_source p4    r3    gp
common_source mp    gp    d
common_source n8    r7    gn
common_source n7    r7    r7
common_source mn    gn    d      5

# error-amplifier pairs, outer stripes drain A, middle stripe drain B
foreach {name drain_a drain_b} {n12 d3 d4 p12 r3 gp} {
    gate_bar    $name 1 2
    gate_exit   $name 0 a
    gate_exit   $name 3 a
    gate_exit   $name 1 vrab
    stripe_exit $name 0 $drain_a
    stripe_exit $name 4 $drain_a
    stripe_exit $name 2 $drain_b
}

# tails, tn and tp on the far side
source_ties tail {1}
gate_bar    tail 0 1
gate_exit   tail 0 vbea
drain_bar   tail {0}   "" [stripe_x n12 1]
drain_bar   n12  {1 3} "" [stripe_x tail 0]
drain_bar   tail {2}   "" [stripe_x p12 3]
drain_bar   p12  {1 3} "" [stripe_x tail 2]

# ring taps at the left end of each row
foreach {name net} {hn vssa hp vdda} {
    set xr [expr {[get $name cx] - [get $name hx]}]
    set yr [near_ring $name]
    mcon $xr $yr
    rect metal1 [expr {$xr - 0.75}] [expr {$yr - 0.145}] $xr [expr {$yr + 0.145}]
    via1 [expr {$xr - 0.6}] $yr
    drop $net [expr {$xr - 0.6}] $yr
}

# ------------------------------------------------------------------
# Error-amplifier resistors
# ------------------------------------------------------------------

# The kit's high-resistance poly head is 2.16 um long.
set head     2.16
set ybot     [expr {$ea_res_y + $head / 2}]
set ytop     [expr {$ea_res_y + $ea_res_segment + 1.5*$head}]
foreach {name net_a net_b x0 segments} $ea_resistors {
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$x0 + $k * $ea_res_pitch}]
        at [expr {$x - $ea_res_w / 2}] $ea_res_y
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name$k \
            w $ea_res_w l $ea_res_segment nx 1 guard 0 full_metal 1
        if {$k == $segments - 1} break
        set y [expr {$k % 2 ? $ybot : $ytop}]
        rect metal1 [expr {$x - 0.125}] [expr {$y - 0.3}] [expr {$x + $ea_res_pitch + 0.125}] [expr {$y + 0.3}]
    }
    via1 $x0 $ybot
    via1 $x $ybot
    set end($name,$net_a) $x0
    set end($name,$net_b) $x
}

# RSN meets RN's gn end through a short bar rather than a second drop.
foreach {name net} {rgp gp rgp r3 rgn gn rgn r7 rsp gp} {
    drop $net $end($name,$net) $ybot
}
rect metal1 [expr {$end(rsn,gn) - 0.125}] [expr {$ybot - 0.3}] \
            [expr {$end(rgn,gn) + 0.125}] [expr {$ybot + 0.3}]

# ------------------------------------------------------------------
# Lag capacitors
# ------------------------------------------------------------------

# CSP and CSN sit over RSP and RSN, bottom plate on sp or sn, top plate on
# r3 or r7. With h half the side, the generator's met3 reaches h + 0.93 um
# either side of the cell origin and h + 0.2 um above and below, its
# top-plate met4 spans -(h + 0.53) to h - 0.93 um across and h - 0.2 um up
# and down, and the bottom plate's met4 tab lies at h + 0.43 to h + 0.91 um,
# so the top plate is reached from below.
set h     [expr {$lag_cap_side / 2.0}]
set cap_y [expr {$lag_cap_top - $h - 0.2}]
foreach {name res other bottom top_res top} {csp rsp gp sp rgp r3 csn rsn gn sn rgn r7} {
    set cap_x [expr {($end($res,$other) + $end($res,$bottom)) / 2.0}]
    at [expr {$cap_x - $h - 0.93}] [expr {$cap_y - $h - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $lag_cap_side l $lag_cap_side

    # bottom plate: up from the resistor's end in met3
    set x $end($res,$bottom)
    via2 $x $ybot
    rect metal3 [expr {$x - 0.5}] [expr {$ybot - 0.24}] [expr {$x + 0.5}] [expr {$cap_y - $h + 0.3}]

    # top plate: met4 from the other EA resistor's end, into the plate from below
    set x  $end($top_res,$top)
    set xv [expr {min(max($x, $cap_x - $h + 0.17), $cap_x + $h - 1.63)}]
    via2 $x $ybot
    via3 $x $ybot
    rect metal4 [expr {min($x, $xv) - 0.25}] [expr {$ybot - 0.25}] [expr {max($x, $xv) + 0.25}] [expr {$ybot + 0.25}]
    rect metal4 [expr {$xv - 0.5}] [expr {$ybot - 0.25}] [expr {$xv + 0.5}] [expr {$cap_y - $h + 0.7}]
}

# ------------------------------------------------------------------
# Compensation network
# ------------------------------------------------------------------

# The generator centres the array 0.6 um below the box and half a pitch
# per column past the first, less 14.68 um, left of it. Columns sit
# 30.56 um apart with a 1.2 um met3 gap between them. The met3 reaches
# 14.68 um past the outer column centres and 28.5 um above and below the
# centre, every met4 strap ends 29.0 um above it, and each top-plate strap
# sits 0.73 um left of its column centre.
set cc_pitch  30.56
set cc_half   [expr {($cc_columns - 1) * $cc_pitch / 2 + 14.68}]
set cc_half_y 29.96
set cc_x [expr {max($row_end(n), $row_end(p)) + $cc_gap + $cc_half}]
set cc_y [expr {$cc_half_y + 1.0}]
at [expr {$cc_x + ($cc_columns - 1) * $cc_pitch / 2 - 14.68}] [expr {$cc_y + 0.6}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w $cc_side l $cc_side nx $cc_columns ny 2

# bottom plates joined through the gaps, top plates by a bar above
set gaps {}
for {set k 1} {$k < $cc_columns} {incr k} {
    set gap_x [expr {$cc_x + ($k - $cc_columns / 2.0) * $cc_pitch}]
    lappend gaps $gap_x
    rect metal3 [expr {$gap_x - 0.6}] [expr {$cc_y - 28.5}] [expr {$gap_x + 0.6}] [expr {$cc_y + 28.5}]
}
set top_y [expr {$cc_y + 29.75}]
set straps {}
for {set k 0} {$k < $cc_columns} {incr k} {
    lappend straps [expr {$cc_x + ($k - ($cc_columns - 1) / 2.0) * $cc_pitch - 0.73}]
}
foreach x $straps {
    rect metal4 [expr {$x - 0.26}] [expr {$cc_y + 29.0}] [expr {$x + 0.26}] [expr {$top_y + 0.25}]
}
set z_x [expr {$cc_x + $cc_half + 2.0}]
rect metal4 [expr {[lindex $straps 0] - 0.26}] [expr {$top_y - 0.25}] [expr {$z_x + 0.25}] [expr {$top_y + 0.25}]
via3 $z_x $top_y
via2 $z_x $top_y

# Rz right of the array, out on its lower head
set rz_y [expr {$d_line_y - 0.5}]
at [expr {$z_x - $rz_w / 2}] $rz_y
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz w $rz_w l $rz_l nx 1 guard 0 full_metal 1
set rz_top [expr {$rz_y + $rz_l + 1.5*$head}]
via1 $z_x $rz_top
rect metal2 [expr {$z_x - 0.15}] $rz_top [expr {$z_x + 0.15}] $top_y

# RW, the loop break: met1 of d, rmetal1, met1 of out
set a_x   [lindex $gaps 0]
set out_x [expr {$cc_x + 2.0}]
set rw_x  [expr {$out_x - $rw_l}]
set half  [expr {$rw_w / 2}]
rect metal1  [expr {$rw_x - 1.0}] [expr {$d_line_y - $half}] $rw_x [expr {$d_line_y + $half}]
rect rmetal1 $rw_x [expr {$d_line_y - $half}] $out_x [expr {$d_line_y + $half}]
rect metal1  $out_x [expr {$d_line_y - $half}] [expr {$z_x + 0.6}] [expr {$d_line_y + $half}]
rect metal1  [expr {$z_x - 0.6}] [expr {$d_line_y - $half}] [expr {$z_x + 0.6}] [expr {$rz_y + $head}]
lappend span(d) [expr {$rw_x - 0.5}]

# ------------------------------------------------------------------
# Channel and pins
# ------------------------------------------------------------------

lappend pins a $a_x out $out_x
foreach {net x} $pins {
    if {$net ne "out"} { drop $net $x 0 }
}
foreach net [concat $tracks d] {
    if {[llength $span($net)] == 0} continue
    rect metal1 [expr {[list_min $span($net)] - 0.16}] [expr {$track_of($net) - 0.15}] \
                [expr {[list_max $span($net)] + 0.16}] [expr {$track_of($net) + 0.15}]
}

via2 $a_x [expr {$cc_y - 27.5}]
via1 $out_x $d_line_y
rect metal2 [expr {$out_x - 0.15}] 0 [expr {$out_x + 0.15}] $d_line_y

# ports in the order of the schematic
foreach net {vdda vssa a out vrab vbea en enb hold holdb} {
    set x [dict get $pins $net]
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $pin_h
    label $net FreeSans 0.5 0 0 0 c metal2
    port make
}

# Drops of two nets closer than a via pad and its spacing would short.
# Tracks and pins are placed by hand, so report any such pair.
foreach first $drops {
    lassign $first net x y0 y1
    foreach second $drops {
        lassign $second net2 x2 y2 y3
        if {$net ne $net2 && abs($x - $x2) < 0.47 && $y0 < $y3 + 0.47 && $y2 < $y1 + 0.47} {
            puts "tia_classab: drops of $net and $net2 meet near x = $x"
        }
    }
}

save tia_classab
writeall force
quit -noprompt
