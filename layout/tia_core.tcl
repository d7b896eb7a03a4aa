# ------------------------------------------------------------------
# tia_core.tcl
# Places and wires the amplifier core blocks
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Floorplan (um, mirror line at x = 0)
# ------------------------------------------------------------------

# The class-AB stages sit either side of the folded cascode with their pins
# on the bottom edge, the p side mirrored, and the CMFB sits upside down
# below them. Every net runs on one met3 track in the channel between the
# two rows, and met2 drops join the pins to their tracks.
set gap        4.0     ;# between blocks
set pitch      1.6     ;# track pitch
set track_w    0.8
set drop_w     1.0
set cut        0.5     ;# via2 square

# Tracks from the top row down. Nets of the top row come first and the CMFB's
# own nets last, so that a top-row drop never crosses a CMFB drop; outp and
# outn sit below hold and holdb, whose class-AB pins lie 1 um from the
# CMFB's outp and outn pins.
set tracks {
    {ap an} {inp inn} vbp vbpc vbnc vbn vrab vbea
    hold holdb en enb cmfb vdda vssa {outp outn}
    vbcm vcm
}

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# bottom-edge pins of a block, from its .mag file: {name x} in the cell's um
proc pins_of {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.005
    set pins {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ni {rlabel flabel} || [lindex $line 1] ne "metal2"} continue
        lassign [lrange $line 2 5] x1 y1 x2 y2
        lappend pins [lindex $line end] [expr {($x1 + $x2) / 2.0 * $scale}]
    }
    return $pins
}

# An instance placed with its pin edge at y_edge and its left edge at x_left.
# Returns {name x} of its pins in core um.
proc place {cell use x_left y_edge mirror flip} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $use
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
    if {$mirror} {sideways}
    if {$flip} {upsidedown}
    lassign [lmap v [select bbox] {magic::i2u $v}] bx1 by1 bx2 by2
    set dx [expr {$x_left - $bx1}]
    set dy [expr {$flip ? $y_edge - $by2 : $y_edge - $by1}]
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um}
    select clear
    set placed {}
    foreach {name x} [pins_of $cell] {
        set x [expr {$mirror ? $x_left + ($x2 - $x) : $x_left + ($x - $x1)}]
        lappend placed $name $x
    }
    return $placed
}

proc width_of {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
    delete
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ------------------------------------------------------------------
# Start
# ------------------------------------------------------------------

drc off
load tia_core
cellname delete (UNNAMED)
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

lassign [width_of tia_fc]      fc_w  fc_h
lassign [width_of tia_classab] ab_w  ab_h
lassign [width_of tia_cmfb]    cm_w  cm_h

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

set top_edge    [expr {[llength $tracks] * $pitch + 2 * $gap}]
set fc_left     [expr {-$fc_w / 2.0}]
set abp_left    [expr {$fc_left - $gap - $ab_w}]
set abn_left    [expr {$fc_w / 2.0 + $gap}]

# pins of each instance: {net x} and the y where its pins meet the channel
set drops {}
foreach {cell use x mirror flip y} [list \
        tia_classab xabp $abp_left 1 0 $top_edge \
        tia_fc      xfc  $fc_left  0 0 $top_edge \
        tia_classab xabn $abn_left 0 0 $top_edge \
        tia_cmfb    xcm  [expr {-$cm_w / 2.0}] 0 1 0.0] {
    set placed [place $cell $use $x $y $mirror $flip]
    foreach {name px} $placed {
        lappend drops $use $name $px $y
    }
}

# ------------------------------------------------------------------
# Nets: instance pin to core net
# ------------------------------------------------------------------

# the class-AB ports a and out carry the side's own nets
proc net_of {use pin} {
    switch -- $use/$pin {
        xabp/a   {return ap}
        xabn/a   {return an}
        xabp/out {return outp}
        xabn/out {return outn}
    }
    return $pin
}

# ------------------------------------------------------------------
# Tracks and drops
# ------------------------------------------------------------------

set row 0
foreach group $tracks {
    set y [expr {$top_edge - $gap - ($row + 0.5) * $pitch}]
    foreach net $group {
        set track_y($net) $y
    }
    incr row
}

foreach {use pin x y_pin} $drops {
    set net [net_of $use $pin]
    if {![info exists track_y($net)]} {
        error "pin $pin of $use has no track for net $net"
    }
    set y $track_y($net)
    set h [expr {$drop_w / 2.0}]
    rect metal2 [expr {$x - $h}] [expr {min($y, $y_pin) - $h}] [expr {$x + $h}] [expr {max($y, $y_pin)}]
    rect via2 [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
    lappend span($net) $x
}

# each net's track over its drops, labelled at its left end, a port where
# the net leaves the core
set ports {vdda vssa inp inn outp outn vcm vbp vbpc vbnc vbn vbcm vrab vbea en enb hold holdb}
foreach group $tracks {
    foreach net $group {
        if {![info exists span($net)]} {error "net $net has no pin"}
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - $drop_w / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + $drop_w / 2.0}]
        set y $track_y($net)
        set h [expr {$track_w / 2.0}]
        rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        box values ${x1}um [expr {$y - $h}]um [expr {$x1 + 2 * $h}]um [expr {$y + $h}]um
        label $net FreeSans 0.4 0 0 0 c metal3
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {port make [expr {$index + 1}]}
    }
}

select top cell
save tia_core
quit -noprompt
