# ------------------------------------------------------------------
# tia_fc.tcl
# Layout of the folded-cascode first stage
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan (um, mirror line at x = 0)
# ------------------------------------------------------------------

# pin columns, met2 from the bottom edge
set pins {
    ap    {-17.5}
    inp   {-15.0}
    vssa  {-12.5}
    vdda  {-10.0 10.0}
    vbp   {-7.5 7.5}
    enb   {-5.0}
    vbnc  {-2.5}
    en    {0.0}
    vbn   {2.5}
    vbpc  {5.0}
    cmfb  {12.5}
    inn   {15.0}
    an    {17.5}
}
set pin_width  1.0
set pin_height 2.5

# inner met2 columns, placed between the pin columns
set inner {
    fp  {-16.25}
    fn  {16.25}
    t   {0.0}
    t0  {-1.25 1.25}
    lp  {-8.75}
    ln  {8.75}
}
set inner_width 0.5

# row centres; the sinks take two rows each
set y_mf   {3.0 7.3}
set y_mc   {14.6 26.1}
set y_mn   33.4
set y_pair 61.05
set y_p1   93.0
set y_mt   103.6
set y_mp   110.9

# p-tap strip between the two rows of CMFB sinks
set y_tap  20.3

# tap rings on vssa, t and vdda: type  left  bottom  right  top
set rings {
    p  -19.2   0.6  19.2  35.8
    n  -11.7  37.3  11.7  84.8
    n  -11.3  86.8  11.3 114.1
}

# n-wells: left  bottom  right  top
set wells {
    -12.0  37.0  12.0  85.1
    -11.6  86.5  11.6 114.4
}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# met1 wire along x, ends stretched over the end contacts
proc bus {y x1 x2} {
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.17}] [expr {$x2 + 0.1}] [expr {$y + 0.17}]
}

# li to met1
proc mcon {x y} {
    square mcon $x $y 0.17
}

# met1 to met2
proc via {x y} {
    square metal1 $x $y 0.4
    square via1 $x $y 0.26
}

# gate pad centre above (1) or below (-1) fingers of width w
proc gate_y {y w dir kind} {
    set offset [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    return [expr {$y + $dir * ($w / 2.0 + $offset)}]
}

# li strip over one row of gate pads
proc gate_strip {x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# met1 wire to every met2 column of a net
proc drop {net y} {
    global columns reach
    foreach x [dict get $columns $net] {
        via $x $y
        lappend reach($net) $y
    }
}

# gate strip to the met2 columns of a net
proc gate_drop {net y} {
    global columns
    foreach x [dict get $columns $net] {mcon $x $y}
    drop $net $y
}

# tap ring, laid out like the generator's guard rings
proc ring {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set cont [expr {$type eq "p" ? "psc" : "nsc"}]
    set h 0.085
    set sides [list \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}] x] \
        [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] x] \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}] y] \
        [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] y]]
    foreach side $sides {
        lassign $side ax1 ay1 ax2 ay2 axis
        rect locali $ax1 $ay1 $ax2 $ay2
        if {$axis eq "x"} {
            rect $cont [expr {$ax1 + 0.385}] $ay1 [expr {$ax2 - 0.385}] $ay2
        } else {
            rect $cont $ax1 [expr {$ay1 + 0.385}] $ax2 [expr {$ay2 - 0.385}]
        }
        rect $diff $ax1 $ay1 $ax2 $ay2
    }
}

# generated device, centred at x y
proc device {name type x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2}]
    set dy [expr {$y - ($y1 + $y2) / 2}]
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um}
    select clear
}

# two-finger units: outer columns to one net, the middle column to another,
# each contacted at the y of its wire
proc two_finger_units {units type y w l y_of} {
    foreach {name x outer middle} $units {
        device $name $type $x $y $w $l 2
        lassign [columns_of $x $l 2] left centre right
        mcon $left   [dict get $y_of $outer]
        mcon $right  [dict get $y_of $outer]
        mcon $centre [dict get $y_of $middle]
    }
}

# source/drain column centres of a device centred at x
proc columns_of {x l nf} {
    set pitch [expr {$l + 0.29}]  ;# generator finger pitch
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# ------------------------------------------------------------------
# Start
# ------------------------------------------------------------------

drc off
load tia_fc

# The empty start-up cell is deleted because writeall cannot save it.
cellname delete (UNNAMED)

# A rerun must not keep shapes from an earlier tia_fc.mag in the folder.
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

set columns [dict merge $pins $inner]

foreach {x1 y1 x2 y2} $wells {
    rect nwell $x1 $y1 $x2 $y2
}
foreach {type x1 y1 x2 y2} $rings {
    ring $type $x1 $y1 $x2 $y2
}

# The CMFB sink rows leave n-diffusion more than 15 um from the ring, so a
# p-tap strip runs across the ring between them.
rect locali -19.2 [expr {$y_tap - 0.085}] 19.2 [expr {$y_tap + 0.085}]
rect psc    -18.8 [expr {$y_tap - 0.085}] 18.8 [expr {$y_tap + 0.085}]
rect psd    -19.2 [expr {$y_tap - 0.085}] 19.2 [expr {$y_tap + 0.085}]

# ------------------------------------------------------------------
# Fixed sinks MF1/MF2
# ------------------------------------------------------------------

# Common centroid over two rows, D A B D above D B A D, with the dummies
# shorted to vssa.
# unit  x  drain (vssa for a dummy)  drain column (0 left, 1 right)
set mf_rows {
    { MFD1 -13.5 vssa 1  MF1a -4.5 fp 1  MF2a 4.5 fn 0  MFD2 13.5 vssa 0 }
    { MFD3 -13.5 vssa 1  MF2b -4.5 fn 1  MF1b 4.5 fp 0  MFD4 13.5 vssa 0 }
}

foreach y_row $y_mf units $mf_rows {
    set y_vssa [expr {$y_row + 0.6}]
    set y_fp   $y_row
    set y_fn   [expr {$y_row - 0.6}]
    foreach {name x drain side} $units {
        device $name nfet_01v8 $x $y_row 2.5 8 1
        set cols [columns_of $x 8 1]
        mcon [lindex $cols $side] [set y_$drain]
        mcon [lindex $cols [expr {1 - $side}]] $y_vssa
    }
    bus $y_vssa -19.25 19.25
    bus $y_fp   -16.25  4.75
    bus $y_fn    -4.75 16.25
    mcon -19.2 $y_vssa
    mcon  19.2 $y_vssa
    drop vssa $y_vssa
    drop fp $y_fp
    drop fn $y_fn

    # inner gates to vbn, dummy gates to the ring
    set y_vbn [gate_y $y_row 2.5 1 nfet]
    gate_strip -8.6 8.6 $y_vbn
    gate_drop vbn $y_vbn
    gate_strip -19.2 -9.4 $y_vbn
    gate_strip   9.4 19.2 $y_vbn
}

# ------------------------------------------------------------------
# CMFB sinks MC1/MC2
# ------------------------------------------------------------------

# Placed like the fixed sinks, in one-finger units.
# unit  x  drain (vssa for a dummy)  drain column (0 left, 1 right)
set mc_rows {
    { MCD1 -13.5 vssa 1  MC1a -4.5 fp 1  MC2a 4.5 fn 0  MCD2 13.5 vssa 0 }
    { MCD3 -13.5 vssa 1  MC2b -4.5 fn 1  MC1b 4.5 fp 0  MCD4 13.5 vssa 0 }
}

foreach y_row $y_mc units $mc_rows {
    set y_vssa [expr {$y_row + 0.6}]
    set y_fp   $y_row
    set y_fn   [expr {$y_row - 0.6}]
    foreach {name x drain side} $units {
        device $name nfet_01v8 $x $y_row 9 7 1
        set cols [columns_of $x 7 1]
        mcon [lindex $cols $side] [set y_$drain]
        mcon [lindex $cols [expr {1 - $side}]] $y_vssa
    }
    bus $y_vssa -19.25 19.25
    bus $y_fp   -16.25  4.75
    bus $y_fn    -4.75 16.25
    mcon -19.2 $y_vssa
    mcon  19.2 $y_vssa
    drop vssa $y_vssa
    drop fp $y_fp
    drop fn $y_fn

    # The cmfb column lies over a dummy, so the inner gates reach it in met1.
    set y_cmfb [gate_y $y_row 9 1 nfet]
    gate_strip -8.6 8.6 $y_cmfb
    mcon -7.0 $y_cmfb
    mcon  7.0 $y_cmfb
    bus $y_cmfb -7.1 12.5
    drop cmfb $y_cmfb
    gate_strip -19.2 -9.4 $y_cmfb
    gate_strip   9.4 19.2 $y_cmfb
}

# ------------------------------------------------------------------
# nMOS cascodes MN1/MN2
# ------------------------------------------------------------------

set y_fold [expr {$y_mn - 0.6}]
set y_out  [expr {$y_mn + 0.6}]

two_finger_units {MN1 -3.0 fp ap  MN2 3.0 fn an} nfet_01v8 $y_mn 2.5 0.5 \
    [dict create fp $y_fold fn $y_fold ap $y_out an $y_out]
foreach net {fp ap fn an} y [list $y_fold $y_out $y_fold $y_out] {
    drop $net $y
}
bus $y_fold -16.25 -2.11
bus $y_fold   2.11 16.25
bus $y_out  -17.5  -2.9
bus $y_out    2.9  17.5
set y_vbnc [gate_y $y_mn 2.5 1 nfet]
gate_strip -3.645 3.645 $y_vbnc
gate_drop vbnc $y_vbnc

# ------------------------------------------------------------------
# Fold clamps MK1/MK2
# ------------------------------------------------------------------

# Sources on a vssa wire between the fold and output wires, drains on the
# fold wires. The gate pad below each unit is tied to its drain column in li.
set y_clamp_vssa $y_mn
set y_clamp_gate [gate_y $y_mn 2.5 -1 nfet]

two_finger_units {MK1 -9.0 vssa fp  MK2 9.0 vssa fn} nfet_01v8 $y_mn 2.5 0.5 \
    [dict create vssa $y_clamp_vssa fp $y_fold fn $y_fold]
foreach x {-9.0 9.0} {
    gate_strip [expr {$x - 0.645}] [expr {$x + 0.645}] $y_clamp_gate
    rect locali [expr {$x - 0.085}] $y_clamp_gate [expr {$x + 0.085}] [expr {$y_mn - 1.0}]
}
bus $y_clamp_vssa -19.25 19.25
mcon -19.2 $y_clamp_vssa
mcon  19.2 $y_clamp_vssa
drop vssa $y_clamp_vssa

# ------------------------------------------------------------------
# Input pair M1/M2
# ------------------------------------------------------------------

# Common centroid ABBABAAB with a dummy at each end. Mirroring the row
# about x = 0 swaps A and B.
# unit  x  gate  drain
set pair_units {
    MD1   -9.9  t    t
    M1a   -7.7  inp  fp
    M2a   -5.5  inn  fn
    M2b   -3.3  inn  fn
    M1b   -1.1  inp  fp
    M2c    1.1  inn  fn
    M1c    3.3  inp  fp
    M1d    5.5  inp  fp
    M2d    7.7  inn  fn
    MD2    9.9  t    t
}
# The 45 um fingers are contacted at three or four heights each, so that
# no point of a finger is more than 12 um of local interconnect from met1.
set y_t  [lmap dy {-2.4 2.4 -14.4 14.4} {expr {$y_pair + $dy}}]
set y_fp [lmap dy {0.6 12.6 -11.4} {expr {$y_pair + $dy}}]
set y_fn [lmap dy {-0.6 -12.6 11.4} {expr {$y_pair + $dy}}]
set y_inp   [gate_y $y_pair 45  1 pfet]
set y_inn   [gate_y $y_pair 45 -1 pfet]

foreach {name x gate drain} $pair_units {
    device $name pfet_01v8_lvt $x $y_pair 45 0.5 2
    lassign [columns_of $x 0.5 2] left middle right
    gate_strip [expr {$x - 0.645}] [expr {$x + 0.645}] $y_inp
    gate_strip [expr {$x - 0.645}] [expr {$x + 0.645}] $y_inn
    foreach y $y_t {
        mcon $left  $y
        mcon $right $y
    }
    if {$drain eq "t"} {
        foreach y $y_t {mcon $middle $y}
    } else {
        foreach y [set y_$drain] {mcon $middle $y}
    }
    if {$gate ne "t"} {
        mcon $x [set y_$gate]
    }
}

# dummy gates to the ring
gate_strip -11.785 -9.255 $y_inp
gate_strip   9.255 11.785 $y_inp

foreach y $y_t {
    bus $y -11.75 11.75
    mcon -11.7 $y
    mcon  11.7 $y
}
drop t [lindex $y_t 1]
foreach y $y_fp {
    bus $y -16.25 8.0
    drop fp $y
}
foreach y $y_fn {
    bus $y -8.0 16.25
    drop fn $y
}
bus $y_inp -15.0   5.6
bus $y_inn  -5.6  15.0
drop inp $y_inp
drop inn $y_inn

# The inn column is drawn as tall as the inp column to give ap and an
# the same neighbours.
lappend reach(inn) $y_inp

# ------------------------------------------------------------------
# pMOS cascodes MPC1/MPC2 and switch MS
# ------------------------------------------------------------------

set y_load [expr {$y_p1 + 0.6}]
set y_out  [expr {$y_p1 - 0.6}]
set y_vbpc [gate_y $y_p1 4   1 pfet]
set y_enb  [gate_y $y_p1 10 -1 pfet]

two_finger_units {MPC1 -6.0 lp ap  MPC2 6.0 ln an} pfet_01v8_lvt $y_p1 4 0.5 \
    [dict create lp $y_load ln $y_load ap $y_out an $y_out]
foreach x {-6.0 6.0} {
    gate_strip [expr {$x - 0.645}] [expr {$x + 0.645}] $y_vbpc
    mcon $x $y_vbpc
}
foreach net {lp ap ln an} y [list $y_load $y_out $y_load $y_out] {
    drop $net $y
}
bus $y_load -8.75 -5.11
bus $y_load  5.11  8.75
bus $y_out -17.5  -5.9
bus $y_out   5.9  17.5
bus $y_vbpc -6.7   6.7
drop vbpc $y_vbpc

# The switch is drawn as one finger because at L = 0.15 the generator
# puts the gate contacts of neighbouring fingers on opposite ends.
device MS pfet_01v8 0.0 $y_p1 10 0.15 1
lassign [columns_of 0.0 0.15 1] source drain
mcon $source $y_load
mcon $drain  $y_out
mcon 0.0 $y_enb
bus $y_load -1.6 1.6
bus $y_out  -0.4 0.4
bus $y_enb  -5.0 0.05
drop t0  $y_load
drop t   $y_out
drop enb $y_enb

# ------------------------------------------------------------------
# Tail MT
# ------------------------------------------------------------------

set y_vdda [expr {$y_mt + 1.5}]
set y_t0   [expr {$y_mt - 1.5}]
set y_vbp  [gate_y $y_mt 8 1 pfet]

device MT pfet_01v8 0.0 $y_mt 8 2 4
foreach x [columns_of 0.0 2 4] net {vdda t0 vdda t0 vdda} {
    mcon $x [set y_$net]
}
bus $y_vdda -11.35 11.35
bus $y_t0    -2.4   2.4
mcon -11.3 $y_vdda
mcon  11.3 $y_vdda
drop vdda $y_vdda
drop t0   $y_t0
gate_strip -4.435 4.435 $y_vbp
mcon -3.435 $y_vbp
mcon  3.435 $y_vbp
bus $y_vbp -7.5 -3.3
bus $y_vbp  3.3  7.5
drop vbp $y_vbp

# ------------------------------------------------------------------
# pMOS loads MP1/MP2
# ------------------------------------------------------------------

# One-finger units, D A B B A D, with the dummies shorted to vdda
# unit  x  drain (vdda for a dummy)  drain column (0 left, 1 right)
set mp_units {
    MPD1  -8.0  vdda  1
    MP1a  -4.8  lp    1
    MP2a  -1.6  ln    1
    MP2b   1.6  ln    0
    MP1b   4.8  lp    0
    MPD2   8.0  vdda  0
}
set y_vdda [expr {$y_mp + 0.6}]
set y_lp   $y_mp
set y_ln   [expr {$y_mp - 0.6}]

foreach {name x drain side} $mp_units {
    device $name pfet_01v8 $x $y_mp 4 2 1
    set cols [columns_of $x 2 1]
    mcon [lindex $cols $side] [set y_$drain]
    mcon [lindex $cols [expr {1 - $side}]] $y_vdda
}
bus $y_vdda -11.35 11.35
bus $y_lp    -8.75  3.8
bus $y_ln    -0.6   8.75
mcon -11.3 $y_vdda
mcon  11.3 $y_vdda
drop vdda $y_vdda
drop lp   $y_lp
drop ln   $y_ln

# inner gates to the vbp columns in met1, dummy gates to the ring
set y_vbp [gate_y $y_mp 4 1 pfet]
gate_strip -5.9 5.9 $y_vbp
mcon -4.8 $y_vbp
mcon  4.8 $y_vbp
bus $y_vbp -7.5 7.5
drop vbp $y_vbp
gate_strip -11.3 -7.0 $y_vbp
gate_strip   7.0 11.3 $y_vbp

# ------------------------------------------------------------------
# Columns and pins
# ------------------------------------------------------------------

dict for {net xs} $inner {
    set ys [lsort -real $reach($net)]
    set bottom [expr {[lindex $ys 0] - 0.25}]
    set top    [expr {[lindex $ys end] + 0.25}]
    set h [expr {$inner_width / 2}]
    foreach x $xs {
        rect metal2 [expr {$x - $h}] $bottom [expr {$x + $h}] $top
    }
}

# en has nothing inside on it and gets a bare stub
foreach {net xs} $pins {
    set top $pin_height
    if {[info exists reach($net)]} {
        set top [expr {max($top, [lindex [lsort -real $reach($net)] end] + 0.25)}]
    }
    set h [expr {$pin_width / 2}]
    foreach x $xs {
        rect metal2 [expr {$x - $h}] 0 [expr {$x + $h}] $top
        box values [expr {$x - $h}]um 0 [expr {$x + $h}]um ${pin_height}um
        label $net c metal2
        port make
    }
}

# ------------------------------------------------------------------
# Save
# ------------------------------------------------------------------

select top cell
save tia_fc
writeall force
quit -noprompt
