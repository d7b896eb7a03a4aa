# ------------------------------------------------------------------
# tia_cmfb.tcl
# Layout of the common-mode feedback
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# The block is mirror-symmetric about x = 0, outp on the left. Devices
# are placed by the centre of their bounding box, in um.
set row(switch)       13.0
set row(pair)         21.8
set row(degeneration) 37.5
set row(tail)         54.2
set row(averaging)    23.91
set row(bypass)       45.5

set mos  {nf 1 guard 1 topc 1 botc 0}
set mirror_w 3.0    ;# sink mirror diodes XM3/XM4
set pair {l 1 guard 1 topc 1 botc 0 viagb 100 viagt 100}

# The pair is drawn A B A: M1 as two outer units, M2 as one inner unit.
# Each body sits on its own source, so every unit has its own n-well.
# name  device                          x       y                    flip  parameters
set devices [list \
  xr1   sky130_fd_pr__res_high_po_0p35  -22.0   $row(averaging)     0  {w 0.35 l 22 nx 10 guard 1 viagb 100} \
  xr2   sky130_fd_pr__res_high_po_0p35   22.0   $row(averaging)     0  {w 0.35 l 22 nx 10 guard 1 viagb 100} \
  xc1   sky130_fd_pr__cap_mim_m3_1      -22.0   $row(bypass)        0  {w 10 l 10} \
  xc2   sky130_fd_pr__cap_mim_m3_1       22.0   $row(bypass)        1  {w 10 l 10} \
  xhn1  sky130_fd_pr__nfet_01v8         -14.0   $row(switch)        0  [concat {w 2 l 0.15} $mos] \
  xhn2  sky130_fd_pr__nfet_01v8          14.0   $row(switch)        0  [concat {w 2 l 0.15} $mos] \
  xhp1  sky130_fd_pr__pfet_01v8         -11.5   $row(switch)        0  [concat {w 4 l 0.15} $mos] \
  xhp2  sky130_fd_pr__pfet_01v8          11.5   $row(switch)        0  [concat {w 4 l 0.15} $mos] \
  xm3   sky130_fd_pr__nfet_01v8          -4.5   $row(switch)        0  [concat "w $mirror_w l 4 viagb 100" $mos] \
  xm4   sky130_fd_pr__nfet_01v8           4.5   $row(switch)        0  [concat "w $mirror_w l 4 viagb 100" $mos] \
  xoff  sky130_fd_pr__nfet_01v8           0.0   $row(switch)        0  {w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100} \
  xm1a  sky130_fd_pr__pfet_01v8_lvt      -7.0   $row(pair)          0  [concat {w 5 nf 2} $pair] \
  xm2   sky130_fd_pr__pfet_01v8_lvt       0.0   $row(pair)          0  [concat {w 5 nf 4} $pair] \
  xm1b  sky130_fd_pr__pfet_01v8_lvt       7.0   $row(pair)          0  [concat {w 5 nf 2} $pair] \
  xrd   sky130_fd_pr__res_high_po_0p35    0.0   $row(degeneration)  0  {w 0.35 l 14 nx 2 guard 1 viagb 100} \
  xmt   sky130_fd_pr__pfet_01v8           0.0   $row(tail)          0  [concat {w 4.8 l 2 viagb 100} $mos {nf 2}] \
]

# Bottom channel, one met1 track per net at 0.7 um pitch
foreach {net k} {vssa 0 vdda 1 vcm 2 hold 3 holdb 4 out 5 cmfb 6 vbcm 7 enb 8} {
    set bottom($net) [expr {3.0 + 0.7 * $k}]
}

# Channel over the sink mirrors, and channel under the resistors
set middle(cmfb) 16.9
set middle(dd)   17.6
set upper(s)     26.2
set upper(s1)    26.9

# Pins: name, x centre, bottom track joined ("-" where the wire does it)
set pins {
  vdda    20.0    vdda
  vssa   -20.0    vssa
  outp   -25.735  -
  outn    25.735  -
  vcm      8.5    vcm
  cmfb    -6.5    cmfb
  vbcm    -8.5    vbcm
  en       2.0    -
  enb      6.5    enb
  hold   -17.5    hold
  holdb   17.5    holdb
}

# Averaging resistor segments, from the gencell
set segment_pitch  0.83
set contact_offset 12.0

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc m1h {y x1 x2} { rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}] }
proc m2h {y x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

# Horizontal met1 from the far edge of a device strip to a via
proc jog {y strip end} {
    set d [expr {$end > $strip ? 1 : -1}]
    rect metal1 [expr {$strip - $d * 0.115}] [expr {$y - 0.15}] [expr {$end + $d * 0.16}] [expr {$y + 0.15}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias are queued and painted last, so that no later wire covers a cut
set vias {}
proc via {kind x y} { lappend ::vias $kind $x $y }

proc paint_vias {} {
    foreach {kind x y} $::vias {
        switch $kind {
            mcon { square metal1 $x $y 0.29; square mcon $x $y 0.17 }
            v1   { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
            v2   { square metal2 $x $y 0.38; square metal3 $x $y 0.50; square via2 $x $y 0.28 }
            v3   { square metal3 $x $y 0.50; square metal4 $x $y 0.40; square via3 $x $y 0.32 }
        }
    }
}

# Net drop: met2 from a device point to a track, with a via at each end
proc drop {x y_device y_track} {
    m2v $x $y_track $y_device
    via v1 $x $y_device
    via v1 $x $y_track
}

# Box values come back in internal units of 5 nm
proc place {name device x y flip params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [expr {$x - $w / 2.0}]um [expr {$y - $h / 2.0}]um
    if {$flip} { sideways }
    select clear
}

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

cellname rename (UNNAMED) tia_cmfb
drc off

foreach {name device x y flip params} $devices {
    place $name $device $x $y $flip $params
}

# ------------------------------------------------------------------
# Bottom channel
# ------------------------------------------------------------------

m1h $bottom(vssa)  -22.0    22.0
m1h $bottom(vdda)  -10.71   20.0
m1h $bottom(vcm)   -15.6    15.6
m1h $bottom(hold)  -17.5    14.0
m1h $bottom(holdb) -11.5    17.5
m1h $bottom(cmfb)   -6.5    -2.355
m1h $bottom(vbcm)   -8.5    -3.4
m1h $bottom(enb)     0.0     6.5
m1h $bottom(out)   -25.735 -12.75
m1h $bottom(out)    12.75   25.735

# ------------------------------------------------------------------
# Averaging resistors and bypass capacitors
# ------------------------------------------------------------------

set y_top    [expr {$row(averaging) + $contact_offset}]
set y_bottom [expr {$row(averaging) - $contact_offset}]
set y_island [expr {$row(bypass) - 6.6}]
set y_plate  [expr {$row(bypass) - 4.5}]

foreach side {-1 1} {
    set x_centre [expr {$side * 22.0}]
    set x_out    [expr {$side * 25.735}]
    set x_s      [expr {$side * 18.265}]
    set x_plate  [expr {$side * 17.26}]

    # Ten segments in series, outer end to out, inner end to s
    for {set k 0} {$k < 9} {incr k} {
        set xa [expr {$x_centre - $side * (3.735 - $segment_pitch * $k)}]
        set xb [expr {$xa + $side * $segment_pitch}]
        set y  [expr {$k % 2 ? $y_bottom : $y_top}]
        rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$y - 0.5}] [expr {max($xa, $xb) + 0.125}] [expr {$y + 0.5}]
    }
    m2v $x_out 0.16 $y_island
    via v1 $x_out $y_bottom
    via v1 $x_out $bottom(out)
    drop $x_s $y_bottom $upper(s)

    # Guard ring
    drop $x_centre [expr {$row(averaging) - 13.645}] $bottom(vssa)

    # The top plate leaves below the bottom plate, where met3 keeps
    # its 1.34 um spacing to the MIM
    rect metal4 [expr {$x_out - 0.2}] [expr {$y_island - 0.2}] [expr {$x_out + 0.2}] $y_plate
    via v3 $x_out $y_island
    via v2 $x_out $y_island

    # Bottom plate
    m2v $x_plate $upper(s) $y_plate
    via v2 $x_plate $y_plate
    via v1 $x_plate $upper(s)
}
m1h $upper(s) -18.265 18.265

# ------------------------------------------------------------------
# Hold switches
# ------------------------------------------------------------------

# Strips leave downwards across the guard ring, which is li only
set y_switch $row(switch)
set y_jog    [expr {$y_switch - 2.3}]

foreach side {-1 1} {
    set x_n     [expr {$side * 14.0}]
    set x_p     [expr {$side * 11.5}]
    set vcm_n   [expr {$x_n + $side * 0.22}]
    set out_n   [expr {$x_n - $side * 0.22}]
    set out_p   [expr {$x_p + $side * 0.22}]
    set vcm_p   [expr {$x_p - $side * 0.22}]

    m1v $vcm_n $y_jog [expr {$y_switch - 1.0}]
    m1v $out_n $y_jog [expr {$y_switch - 1.0}]
    m1v $out_p $y_jog [expr {$y_switch - 2.0}]
    m1v $vcm_p $y_jog [expr {$y_switch - 2.0}]

    # out
    rect metal1 [expr {$out_n + $side * 0.115}] [expr {$y_jog - 0.15}] [expr {$out_p - $side * 0.115}] [expr {$y_jog + 0.15}]
    drop [expr {$side * 12.75}] $y_jog $bottom(out)

    # vcm
    foreach {strip x} [list $vcm_n [expr {$side * 15.6}] $vcm_p [expr {$side * 9.9}]] {
        jog $y_jog $strip $x
        drop $x $y_jog $bottom(vcm)
    }

    # Gates
    drop $x_n [expr {$y_switch + 1.20}] $bottom(hold)
    drop $x_p [expr {$y_switch + 2.22}] $bottom(holdb)

    # Guard rings
    foreach {x net} [list [expr {$x_n + $side * 0.79}] vssa [expr {$x_p - $side * 0.79}] vdda] {
        via mcon $x $y_switch
        drop $x $y_switch $bottom($net)
    }
}

# ------------------------------------------------------------------
# Sink mirrors and power-down clamp
# ------------------------------------------------------------------

foreach side {-1 1} {
    set x_centre [expr {$side * 4.5}]
    set x_source [expr {$x_centre + $side * 2.145}]
    set x_drain  [expr {$x_centre - $side * 2.145}]

    # Source to ring, drain to gate
    set half [expr {$mirror_w / 2.0}]
    m1v $x_source [expr {$y_switch - $half - 0.65}] [expr {$y_switch - $half - 0.05}]
    rect metal1 [expr {$x_drain - $side * 0.115}] [expr {$y_switch + $half - 0.35}] \
                [expr {$x_drain + $side * 0.455}] [expr {$y_switch + $half + 0.25}]
    via v1 $x_drain $y_switch

    # Guard ring
    drop [expr {$x_centre + $side * 1.0}] [expr {$y_switch - $half - 0.63}] $bottom(vssa)
}

# cmfb down to its pin, dd up to the pair
m2v -2.355 $bottom(cmfb) $middle(cmfb)
via v1 -2.355 $bottom(cmfb)
via v1 -2.355 $middle(cmfb)
m2v 2.355 $y_switch $middle(dd)
via v1 2.355 $middle(dd)

# Clamp source to its top ring, drain to cmfb, gate to enb
m1v -0.22 [expr {$y_switch + 0.5}] [expr {$y_switch + 1.25}]
drop 0.22 [expr {$y_switch + 0.15}] $middle(cmfb)
drop 0.0 [expr {$y_switch - 0.70}] $bottom(enb)

# The clamp source reaches vssa only through its ring, so the ring
# gets a metal drop of its own
set y_ring [expr {$y_switch - 1.285}]
via mcon 0.5 $y_ring
drop 0.5 $y_ring $bottom(vssa)

m1h $middle(cmfb) -7.0  7.0
m1h $middle(dd)   -1.29 2.355

# ------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------

# Even strips are sources, tied to the bottom of the ring (the body);
# odd strips are drains
set y_pair $row(pair)
foreach {x fingers net} {-7.0 2 cmfb  0.0 4 dd  7.0 2 cmfb} {
    set x0 [expr {$x - 1.29 * $fingers / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {$x0 + 1.29 * $k}]
        if {$k % 2 == 0} {
            m1v $xk [expr {$y_pair - 3.1}] [expr {$y_pair - 2.6}]
        } else {
            drop $xk $y_pair $middle($net)
        }
    }
    rect metal1 [expr {$x0 + 0.125}] [expr {$y_pair + 2.525}] [expr {$x0 + 1.29 * $fingers - 0.125}] [expr {$y_pair + 2.755}]
}

# Gates: s on the outer units, vcm on the inner one
set y_gate [expr {$y_pair + 2.72}]
drop -7.0 $y_gate $upper(s)
drop  7.0 $y_gate $upper(s)
drop -0.645 $y_gate $bottom(vcm)

# s1 from the top of both outer rings
set y_ring [expr {$y_pair + 3.155}]
drop -8.5 $y_ring $upper(s1)
drop  8.5 $y_ring $upper(s1)
m1h $upper(s1) -8.5 8.5

# ------------------------------------------------------------------
# Degeneration resistors and tail source
# ------------------------------------------------------------------

# s1 to the s1 track, s2 straight down to the inner ring
set y_degeneration $row(degeneration)
set y_end [expr {$y_degeneration - 8.0}]
drop -0.415 $y_end $upper(s1)
drop  0.415 $y_end $y_ring

# Guard ring
set y_guard [expr {$y_degeneration - 9.645}]
m1h $y_guard 1.0 4.2
drop 4.2 $y_guard $bottom(vssa)

# t: both resistor tops to the tail drain
set y_tail $row(tail)
set y_end  [expr {$y_degeneration + 8.0}]
rect metal1 -0.54 [expr {$y_end - 0.5}] 0.54 [expr {$y_end + 0.5}]
m2v 0.0 $y_end [expr {$y_tail - 1.0}]
via v1 0.0 $y_end
via v1 0.0 [expr {$y_tail - 1.0}]

# Tail sources, the outer strips, and ring to vdda
set y_guard [expr {$y_tail - 3.055}]
foreach x {-2.29 2.29} {
    m1v $x $y_guard [expr {$y_tail - 2.4}]
}
m1h $y_guard -4.2 2.29
drop -4.2 $y_guard $bottom(vdda)

# Tail gate to vbcm
set y_gate [expr {$y_tail + 2.54}]
m1h $y_gate -3.4 1.9
drop -3.4 $y_gate $bottom(vbcm)

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

foreach {name x net} $pins {
    set top 2.5
    if {$net ne "-"} {
        set top [expr {max($bottom($net) + 0.16, 2.5)}]
        via v1 $x $bottom($net)
    }
    rect metal2 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] $top
}
paint_vias

set index 0
foreach {name x net} $pins {
    box [expr {$x - 0.5}]um 0um [expr {$x + 0.5}]um 2.5um
    label $name FreeSans 0.4 0 0 0 c metal2
    port make [incr index]
}

select top cell
writeall force
quit -noprompt
