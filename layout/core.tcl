# ----------------------------------------------------------------------------
# core.tcl   Magic drawing of the five core leaves
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes, copied from the schematics (w is the total over ng). The
# kit's model loses current above about 10 um a finger, so no finger is wider.
# ----------------------------------------------------------------------------

#   cell.device            w (um)  l (um)  ng
set size(tail_mirror.MD)  {30      0.5     4 }
set size(tail_mirror.MT)  {120     0.5     12}
set size(tail_mirror.MF)  {120     0.5     12}
set size(tail_mirror.MO)  {2       0.13    1 }
set size(gm.M1)           {20      0.13    2 }
set size(gm.M2)           {20      0.13    2 }
set size(fold.MWD)        {40      1       4 }
set size(fold.MWP)        {20      1       2 }
set size(fold.MWN)        {20      1       2 }
set size(fold.MQP)        {36      2       4 }
set size(fold.MQN)        {36      2       4 }
set size(fold.MCP)        {2       0.13    1 }
set size(fold.MCN)        {2       0.13    1 }
set size(reset.MP)        {40      0.13    4 }
set size(reset.MN)        {40      0.13    4 }
set size(reset.MX)        {40      0.13    4 }
set size(quad.M1)         {32      0.3     4 }
set size(quad.M2)         {32      0.3     4 }
set size(quad.M3)         {32      0.3     4 }
set size(quad.M4)         {32      0.3     4 }

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set unit_gap      0.4    ;# between units in a row
set track_pitch   0.7    ;# metal3 tracks in a channel
set track_width   0.2
set via_width     0.2
set via_end       0.15   ;# via centre to the end of its metal
set ring_width    0.4    ;# tap ring
set ring_margin   0.6    ;# ring to the nearest shape inside it
set channel_gap   0.6    ;# diffusion or gate contact to the first track
set strap_via     0.5    ;# strip via kept at the bottom of each strip
set x_tail        5.5    ;# tail risers, in the pair and in the core
set mirror_unit   2      ;# fingers in one tail mirror unit

# Generator geometry: gate pitch l + 0.38, a unit 0.30 wider than its
# fingers (0.62 more for the PMOS well), the top gate contact from 0.075 to
# 0.365 above the diffusion, and the cell's top edge 0.37 above it.
set sd_offset     0.38
set unit_ends     0.30
set well_ends     0.62
set pad_low       0.075
set pad_high      0.365
set cell_top      0.37

random seed 1
drc off

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc via {layers x y} {
    global via_width
    set half [expr {$via_width / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Finger width, length and fingers of a whole device
proc whole {device} {
    global size
    lassign $size($device) w l ng
    return [list [expr {double($w) / $ng}] $l $ng]
}

# A matched device is drawn as two units of ng/2 fingers, or, for odd ng, as
# two units of ng fingers at half width.
proc halves {device} {
    global size
    lassign $size($device) w l ng
    if {$ng % 2 == 0} {
        return [list [expr {double($w) / $ng}] $l [expr {$ng / 2}]]
    }
    return [list [expr {double($w) / $ng / 2.0}] $l $ng]
}

# Matched devices are drawn from one entry, so the others must equal it
proc same {first args} {
    global size
    foreach device $args {
        if {$size($device) ne $size($first)} {
            error "$device must have the size of $first"
        }
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a line of generator units on one centre line, with gate contacts
# on top. Gates rise in metal2 to metal3 tracks above the row, and each
# source and drain strip drops in metal2 to a metal3 track below it. A unit
# is {finger_width l fingers outer inner gate}: strips alternate between the
# outer and inner nets from the left, and an empty gate makes a dummy.
proc row {name type top units} {
    global row track_pitch track_width ring_width ring_margin pad_high
    global channel_gap unit_gap sd_offset unit_ends well_ends
    array unset row
    set row(name)   $name
    set row(type)   $type
    set row(strips) {}
    set row(gates)  {}
    set row(reach)  {}
    set row(wmax)   0.0

    set width [expr {-$unit_gap}]
    set gates {}
    foreach unit $units {
        lassign $unit wf l nf outer inner gate
        if {$gate ne "" && $gate ni $gates} {lappend gates $gate}
        set width [expr {$width + $nf * ($l + $sd_offset) + $unit_ends + $unit_gap}]
        if {$type eq "pmos"} {set width [expr {$width + $well_ends}]}
        set row(wmax) [expr {max($row(wmax), $wf)}]
    }
    set row(yc) [expr {$top - $ring_width - $ring_margin - $track_width / 2.0 \
        - ([llength $gates] - 1) * $track_pitch - $row(wmax) / 2.0 - $pad_high - $channel_gap}]

    set x [expr {-$width / 2.0}]
    set count 0
    foreach unit $units {
        set x [expr {[place "${name}_[incr count]" $x {*}$unit] + $unit_gap}]
    }
}

proc place {name x wf l nf outer inner gate} {
    global row sd_offset pad_low pad_high cell_top strap_via
    set device [expr {$row(type) eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set options [list w $wf l $l nf $nf m 1 guard 0 doports 0 topc 1 botc 0 conn_gates 1]

    # Strip vias only at the bottom, where the strap leaves for the channel.
    # Full-length strips add drain-to-source coupling in metal2, and from l =
    # 0.42 um they come within 0.11 um of the joined gate contact.
    set via_length [expr {$l >= 0.42 ? $wf - 0.15 : $wf - 0.36}]
    set cover [expr {min(100, int(ceil(100.0 * $strap_via / $via_length)))}]
    lappend options viasrc +$cover viadrn +$cover
    set strap_top [expr {$row(yc) - $via_length / 2.0 + 0.1}]

    # unit on the row's centre line
    box values [snap $x] 0 [snap $x] 0
    magic::gencell sg13g2::$device $name {*}$options
    lassign [box values] x0 y0 x1 y1
    set dy [snap [expr {$row(yc) - ($y1 - $wf / 2.0 - $cell_top)}]]
    select cell $name
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear

    # strips
    set xc [expr {($x0 + $x1) / 2.0}]
    set pitch [expr {$l + $sd_offset}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        lappend row(strips) [list $xs [expr {$i % 2 ? $inner : $outer}] $strap_top]
    }

    # Dummy gates are strapped to the left strip. A gate stub sits on the via
    # of the gate nearest the centre, because one beside a via leaves a
    # metal2 notch.
    set top [expr {$row(yc) + $wf / 2.0}]
    if {$gate eq ""} {
        set xs [expr {$xc - $nf / 2.0 * $pitch}]
        rect m2 [expr {$xs - 0.1}] $strap_top [expr {$xs + 0.1}] [expr {$top + $pad_high}]
        rect m2 [expr {$xs - 0.1}] [expr {$top + $pad_low}] [expr {$xc + 0.1}] [expr {$top + $pad_high}]
    } else {
        set xg [expr {$xc + (($nf - 1) / 2 - ($nf - 1) / 2.0) * $pitch}]
        lappend row(gates) [list $xg $gate [expr {$top + 0.2}]]
    }
    if {![info exists row(x0)]} {set row(x0) $x0}
    set row(x1) $x1
    return $x1
}

# Extend a net's track to x, for a riser
proc reach {net x} {
    global row
    lappend row(reach) [list $x $net]
}

proc track_y {side k} {
    global row track_pitch pad_high channel_gap
    set half [expr {$row(wmax) / 2.0}]
    if {$side eq "top"} {
        return [expr {$row(yc) + $half + $pad_high + $channel_gap + $k * $track_pitch}]
    }
    return [expr {$row(yc) - $half - $channel_gap - $k * $track_pitch}]
}

# Draw the tracks, straps and tap ring of the row. Nets grouped in braces
# share one track height. The rail is the bulk net, tied to the ring at both
# ends. Each pair in matched gets one span, so the two tracks load alike.
proc finish {gate_nets sd_nets rail {matched {}}} {
    global row track track_width ring_width ring_margin via_end
    set half_track [expr {$track_width / 2.0}]

    # straps, vias and spans
    foreach {side groups points} [list top $gate_nets $row(gates) bottom $sd_nets $row(strips)] {
        set k 0
        foreach group $groups {
            set y [track_y $side $k]
            foreach net $group {
                set xs {}
                foreach point $points {
                    lassign $point x name inner_end
                    if {$name ne $net} continue
                    lappend xs $x
                    rect m2 [expr {$x - 0.1}] [expr {min($y, $inner_end) - $via_end}] \
                        [expr {$x + 0.1}] [expr {max($y, $inner_end) + $via_end}]
                    via via2 $x $y
                }
                foreach point $row(reach) {
                    lassign $point x name
                    if {$name eq $net} {lappend xs $x}
                }
                set xs [lsort -real $xs]
                set track($row(name),$side,$net) [list [lindex $xs 0] [lindex $xs end] $y]
            }
            check $side $group
            incr k
        }
        set row(n$side) $k
    }
    foreach pair $matched {
        lassign $pair a b
        set a [lindex [array names track $row(name),*,$a] 0]
        set b [lindex [array names track $row(name),*,$b] 0]
        lassign $track($a) a0 a1 ya
        lassign $track($b) b0 b1 yb
        set track($a) [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}] $ya]
        set track($b) [list [expr {min($a0, $b0)}] [expr {max($a1, $b1)}] $yb]
    }

    # ring around units and channels
    set outside [expr {$ring_margin + $ring_width}]
    set x0 [expr {$row(x0) - $outside}]
    set x1 [expr {$row(x1) + $outside}]
    foreach name [array names track $row(name),*] {
        lassign $track($name) xa xb
        set x0 [expr {min($x0, $xa - 0.25 - $outside)}]
        set x1 [expr {max($x1, $xb + 0.25 + $outside)}]
    }
    set y0 [expr {[track_y bottom [expr {$row(nbottom) - 1}]] - $half_track - $outside}]
    set y1 [expr {[track_y top [expr {max($row(ntop), 1) - 1}]] + $half_track + $outside}]
    ring $x0 $y0 $x1 $y1

    # rail into the ring
    set y [lindex $track($row(name),bottom,$rail) 2]
    set xl [expr {$x0 + $ring_width / 2.0}]
    set xr [expr {$x1 - $ring_width / 2.0}]
    set track($row(name),bottom,$rail) [list $xl $xr $y]
    foreach x [list $xl $xr] {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via {via1 via2} $x $y
    }

    # tracks, no shorter than metal3's minimum area
    foreach name [array names track $row(name),*] {
        lassign $track($name) xa xb y
        if {$xb - $xa < 0.45} {
            set xa [expr {($xa + $xb) / 2.0 - 0.225}]
            set xb [expr {$xa + 0.45}]
        }
        rect m3 [expr {$xa - $via_end}] [expr {$y - $half_track}] [expr {$xb + $via_end}] [expr {$y + $half_track}]
    }
    return $y0
}

# Tap ring, with a well around it for PMOS
proc ring {x0 y0 x1 y1} {
    global row ring_width
    if {$row(type) eq "nmos"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
        rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
    }
    set w $ring_width
    foreach side [list [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
                       [list $x0 [expr {$y1 - $w}] $x1 $y1] \
                       [list $x0 $y0 [expr {$x0 + $w}] $y1] \
                       [list [expr {$x1 - $w}] $y0 $x1 $y1]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# Nets sharing a track height must not overlap
proc check {side group} {
    global row track
    set spans {}
    foreach net $group {lappend spans $track($row(name),$side,$net)}
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 1.0} {
            error "$row(name): nets $group overlap on one track"
        }
    }
}

# Metal4 joining tracks given as row.side.net
proc riser {x args} {
    global track track_width via_end
    set ys {}
    foreach name $args {
        set y [lindex $track([string map {. ,} $name]) 2]
        via via3 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set half [expr {$track_width / 2.0}]
    rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - $via_end}] [expr {$x + $half}] [expr {[lindex $ys end] + $via_end}]
}

# Port label at the left end of a net's metal3 track
proc pin {row_name net} {
    global track
    set name [lindex [lsort [array names track $row_name,*,$net]] 0]
    lassign $track($name) xa xb y
    box values [snap [expr {$xa - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$xa + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net c m3
    select area label
    port make
    select clear
}

# A new cell. The output folder must hold no older copy, which load would
# read and draw over.
proc begin {cell} {
    global track
    array unset track
    load $cell
}

proc end {} {
    global track leaf
    foreach name [array names track] {
        set leaf([cellname list self],$name) $track($name)
    }
    select top cell
    writeall force [cellname list self] {*}[cellname list children]
    gds write [cellname list self]
}

# Mirror a unit for the right half of a symmetric row
proc flip {unit} {
    lassign $unit wf l nf outer inner gate
    if {$nf % 2} {return [list $wf $l $nf $inner $outer $gate]}
    return $unit
}

proc mirrored {units} {
    set right {}
    foreach unit [lreverse $units] {lappend right [flip $unit]}
    return [concat $units $right]
}

# ----------------------------------------------------------------------------
# tail_mirror: PMOS diode, tail and feed with the tail-off switch above
# ----------------------------------------------------------------------------

begin tail_mirror

lassign [whole tail_mirror.MO] wo lo no
row off pmos 0 [list [list $wo $lo $no VDD g hold_n]]
reach g 0.6
set bottom [finish {hold_n} {VDD g} VDD]

same tail_mirror.MT tail_mirror.MF
lassign [whole tail_mirror.MD] wd ld nd
lassign [whole tail_mirror.MT] wt lt nt
set diode [list $wd $ld $mirror_unit VDD in in]
set tail  [list $wt $lt $mirror_unit VDD tail g]
set feed  [list $wt $lt $mirror_unit VDD feed g]
set dummy [list $wt $lt 1 VDD VDD {}]

# Diode units in the centre, tail and feed as TFFT blocks mirrored about it
set side {}
for {set i 0} {$i < $nt / $mirror_unit / 2} {incr i 2} {
    lappend side $tail $feed
    if {$i + 1 < $nt / $mirror_unit / 2} {lappend side $feed $tail}
}
set units [list $dummy {*}[lreverse $side]]
for {set i 0} {$i < $nd / $mirror_unit} {incr i} {lappend units $diode}
lappend units {*}$side $dummy
row mirror pmos [expr {$bottom + $ring_width}] $units
reach in -0.6
reach in 0.6
set bottom [finish {in g} {VDD tail feed in} VDD]
riser -0.6 mirror.top.in mirror.bottom.in
riser 0.6 off.bottom.g mirror.top.g

foreach net {VDD tail feed in g} {pin mirror $net}
pin off hold_n

# The schematic's VSS pin reaches no device, so it gets a pad of its own
set track(mirror,bottom,VSS) [list -0.3 0.3 [expr {$bottom - 1.0}]]
rect m3 -0.45 [expr {$bottom - 1.15}] 0.45 [expr {$bottom - 0.85}]
pin mirror VSS

end

# ----------------------------------------------------------------------------
# gm: PMOS pair, well on the tail
# ----------------------------------------------------------------------------

begin gm

# The tail follows VDD, so every coupling from it to xp must match the one
# to xn. The xn units are turned so that each fold-node strip has one tail
# strip and one strip of the other fold node beside it. The tail track lies
# nearest the row, and a second tail track under xn gives xn the neighbour
# that the first gives xp.
same gm.M1 gm.M2
lassign [halves gm.M1] w l n
set a [list $w $l $n tail xp rf_p]
set b [list $w $l $n tail xn rf_n]
row pair pmos 0 [mirrored [list [list $w $l 1 tail tail {}] $a [flip $b]]]
reach tail_low -$x_tail
reach tail_low $x_tail
finish {rf_p rf_n} {tail xp xn tail_low} tail {{rf_p rf_n} {xp xn}}
riser -$x_tail pair.bottom.tail pair.bottom.tail_low
riser $x_tail pair.bottom.tail pair.bottom.tail_low

foreach net {tail rf_p rf_n xp xn} {pin pair $net}

end

# ----------------------------------------------------------------------------
# fold: series switches, windowed sinks, fixed sinks
# ----------------------------------------------------------------------------

begin fold

# The series switches pass much of the sink drains' capacitance to the fold
# nodes at the LO frequency, so sp and sn take separate tracks and risers
# set well apart.
set apart 4.0

same fold.MCP fold.MCN
lassign [halves fold.MCP] wc lc nc
set p [list $wc $lc $nc sp xp hold_n]
set n [list $wc $lc $nc sn xn hold_n]
row series nmos 0 [mirrored [list [list $wc $lc 1 VSS VSS {}] $p $n]]
reach sp -$apart
reach sn $apart
set bottom [finish {hold_n} {xp sp VSS sn xn} VSS {{xp xn} {sp sn}}]

same fold.MWP fold.MWN
lassign [whole fold.MWD] wd ld nd
lassign [halves fold.MWP] ww lw nw
set d [list $wd $ld 1 VSS feed feed]
set p [list $ww $lw $nw VSS sp feed]
set n [list $ww $lw $nw VSS sn feed]
set units [list [list $wd $ld 1 VSS VSS {}]]
for {set i 0} {$i < ($nd + 2) / 4} {incr i} {lappend units $d}
lappend units $p $n
for {set i 0} {$i < $nd / 4} {incr i} {lappend units $d}
row window nmos [expr {$bottom + $ring_width}] [mirrored $units]
reach sp -$apart
reach sn $apart
reach feed 0
set bottom [finish {feed} {sp VSS feed sn} VSS {{sp sn}}]
riser 0 window.top.feed window.bottom.feed

same fold.MQP fold.MQN
lassign [halves fold.MQP] wq lq nq
set p [list $wq $lq $nq VSS sp vbn]
set n [list $wq $lq $nq VSS sn vbn]
row fixed nmos [expr {$bottom + $ring_width}] [mirrored [list [list $wq $lq 1 VSS VSS {}] $p $n]]
reach sp -$apart
reach sn $apart
finish {vbn} {sp VSS sn} VSS {{sp sn}}
riser -$apart series.bottom.sp window.bottom.sp fixed.bottom.sp
riser $apart series.bottom.sn window.bottom.sn fixed.bottom.sn

foreach net {xp xn hold_n} {pin series $net}
pin window feed
pin window VSS
pin fixed vbn

end

# ----------------------------------------------------------------------------
# reset: PMOS switches to VDD and across the outputs
# ----------------------------------------------------------------------------

begin reset

same reset.MP reset.MN
lassign [whole reset.MP] wp lp np
lassign [halves reset.MX] wx lx nx
set units [list [list $wp $lp 1 VDD VDD {}] [list $wp $lp $np VDD out_p rst_g] \
    [list $wx $lx $nx out_p out_n rst_g] [list $wx $lx $nx out_n out_p rst_g] \
    [list $wp $lp $np VDD out_n rst_g] [list $wp $lp 1 VDD VDD {}]]
row switch pmos 0 $units
finish {rst_g} {VDD out_p out_n} VDD {{out_p out_n}}

foreach net {VDD out_p out_n rst_g} {pin switch $net}

end

# ----------------------------------------------------------------------------
# quad: NMOS switching pairs, xp pair left and xn pair right
# ----------------------------------------------------------------------------

begin quad

same quad.M1 quad.M2 quad.M3 quad.M4
lassign [halves quad.M1] wq lq nq
set m1 [list $wq $lq $nq out_p xp lo_p]
set m2 [list $wq $lq $nq out_n xp lo_n]
set left [list [list $wq $lq 1 VSS VSS {}] $m1 $m2 [flip $m2] [flip $m1]]
set m4 [list $wq $lq $nq out_n xn lo_p]
set m3 [list $wq $lq $nq out_p xn lo_n]
row switch nmos 0 [concat $left [list $m4 $m3 [flip $m3] [flip $m4] [list $wq $lq 1 VSS VSS {}]]]
finish {lo_p lo_n} {{xp xn} out_p out_n VSS} VSS {{lo_p lo_n} {out_p out_n}}

foreach net {VSS xp xn lo_p lo_n out_p out_n} {pin switch $net}

end

# ----------------------------------------------------------------------------
# core: the five leaves placed about the pair's axis and routed
# ----------------------------------------------------------------------------

# From the top: reset, tail mirror, fold turned over so that its series
# switches face the pair, pair, and quad turned over so that its LO tracks
# face the bottom edge. The fold nodes then run only from the fold's switch
# row through the pair to the quad, the outputs leave the quad on the side
# away from its LO tracks, and the LO enters at the bottom edge.

set leaf_gap(reset)  2.0   ;# two wells on VDD
set leaf_gap(mirror) 1.5
set leaf_gap(fold)   1.0
set leaf_gap(pair)   1.0
set ring_gap         1.0   ;# leaves to the substrate ring

# Inter-leaf wires: metal4 runs down, metal5 runs across
set x_fold_node   1.2
set x_out         3.0
set x_feed        6.3
set x_vdd         7.5
set x_vss         10.0
set x_lo          4.0
set x_rst         1.5
set x_rf          2.5
set x_vbn         8.5
set x_gate        1.5

# Place a leaf with its top edge at y, turned over if flip is 1. Returns the
# leaf's bottom edge.
proc leaf_at {cell id y flip} {
    global placed
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    load core
    if {$flip} {
        set dy [expr {$y - (-$y0)}]
        box values $x0 [expr {$dy - $y1}] $x0 [expr {$dy - $y1}]
        getcell $cell v
        set placed($id) [list -1 $dy]
        set bottom [expr {$dy - $y1}]
    } else {
        set dy [expr {$y - $y1}]
        box values $x0 [expr {$y0 + $dy}] $x0 [expr {$y0 + $dy}]
        getcell $cell
        set placed($id) [list 1 $dy]
        set bottom [expr {$y0 + $dy}]
    }
    identify $id
    select clear
    return $bottom
}

# A leaf's track in the core's frame: {xa xb y}
proc at {id cell name} {
    global placed leaf
    lassign $placed($id) sense dy
    lassign $leaf($cell,[string map {. ,} $name]) xa xb y
    return [list $xa $xb [expr {$sense * $y + $dy}]]
}

proc track_at {id cell name} {
    return [lindex [at $id $cell $name] 2]
}

proc vline {layer x y0 y1} {
    global track_width via_end
    set half [expr {$track_width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $via_end}] [expr {$x + $half}] [expr {max($y0, $y1) + $via_end}]
}

proc hline {layer y x0 x1} {
    global track_width via_end
    set half [expr {$track_width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $via_end}] [expr {$y - $half}] [expr {max($x0, $x1) + $via_end}] [expr {$y + $half}]
}

# A line's end at the cell's edge: vline and hline run via_end past their
# ends, so a line that leaves at an edge is drawn from just inside it and
# ends, with its port, exactly at the edge.
proc inside {edge inner} {
    global via_end
    return [expr {$edge > $inner ? $edge - $via_end : $edge + $via_end}]
}

# metal3 track to a metal4 line, and on to metal5
proc drop {x y} {
    via via3 $x $y
}

# The metal4 pad is long enough for Metal4's minimum area
proc lift {x y} {
    via via3 $x $y
    via via4 $x $y
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
}

proc core_pin {net layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $net c $layer
    select area label
    port make
    select clear
}

begin core

set top 0.4
set y [leaf_at reset xreset $top 0]
set y [leaf_at tail_mirror xmirror [expr {$y - $leaf_gap(reset)}] 0]
set y [leaf_at fold xfold [expr {$y - $leaf_gap(mirror)}] 1]
set y [leaf_at gm xpair [expr {$y - $leaf_gap(fold)}] 0]
set bottom [leaf_at quad xquad [expr {$y - $leaf_gap(pair)}] 1]

# Substrate ring on VSS around the whole core, clear of the mirror's well
set half_width [expr {25.0 + $ring_gap}]
set ring_top [expr {$top + $ring_gap}]
set ring_bottom [expr {$bottom - $ring_gap}]
set edge_left [expr {-$half_width - $ring_width}]
set edge_right [expr {$half_width + $ring_width}]
set edge_top [expr {$ring_top + $ring_width}]
set edge_bottom [expr {$ring_bottom - $ring_width}]
set row(type) nmos
ring $edge_left $edge_bottom $edge_right $edge_top

# Fold nodes: xp on the left and xn on the right, each line spanning every
# fold-node track of both, so the two load alike
set fold_ys {}
foreach name {series.bottom.xp series.bottom.xn} {lappend fold_ys [track_at xfold fold $name]}
foreach name {pair.bottom.xp pair.bottom.xn} {lappend fold_ys [track_at xpair gm $name]}
foreach name {switch.bottom.xp switch.bottom.xn} {lappend fold_ys [track_at xquad quad $name]}
set fold_ys [lsort -real $fold_ys]
foreach {net x} [list xp -$x_fold_node xn $x_fold_node] {
    vline m4 $x [lindex $fold_ys 0] [lindex $fold_ys end]
    drop $x [track_at xfold fold series.bottom.$net]
    drop $x [track_at xpair gm pair.bottom.$net]
    drop $x [track_at xquad quad switch.bottom.$net]
}

# A metal4 line on each side at x from y0 to y1, dropped onto the tracks at ys
proc pair_of_lines {x y0 y1 ys} {
    foreach side [list -$x $x] {
        vline m4 $side $y0 $y1
        foreach y $ys {drop $side $y}
    }
}

# Tail and feed
set ya [track_at xmirror tail_mirror mirror.bottom.tail]
set yb [track_at xpair gm pair.bottom.tail]
pair_of_lines $x_tail $ya $yb [list $ya $yb]
set ya [track_at xmirror tail_mirror mirror.bottom.feed]
set yb [track_at xfold fold window.bottom.feed]
pair_of_lines $x_feed $ya $yb [list $ya $yb]

# VDD from the top edge to the reset and mirror rails
set ya [track_at xreset reset switch.bottom.VDD]
set yb [track_at xmirror tail_mirror mirror.bottom.VDD]
pair_of_lines $x_vdd [inside $edge_top $yb] $yb [list $ya $yb]

# Outputs from the top edge through the reset switches to the quad, out_p
# on the left and out_n on the right over the same span
set out_low [expr {min([track_at xquad quad switch.bottom.out_p], [track_at xquad quad switch.bottom.out_n])}]
foreach {net x} [list out_p -$x_out out_n $x_out] {
    vline m4 $x [inside $edge_top $out_low] $out_low
    drop $x [track_at xreset reset switch.bottom.$net]
    drop $x [track_at xquad quad switch.bottom.$net]
}

# VSS: fold and quad rails, down to the ring at the bottom edge
set ya [track_at xfold fold fixed.bottom.VSS]
foreach x [list -$x_vss $x_vss] {
    vline m4 $x $ya [inside $edge_bottom $ya]
    drop $x $ya
    drop $x [track_at xfold fold window.bottom.VSS]
    drop $x [track_at xquad quad switch.bottom.VSS]
    set yr [expr {$edge_bottom + $ring_width / 2.0}]
    rect m2 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}]
    via {via1 via2 via3} $x $yr
}

# The mirror's VSS pad joins the fold's outer rail
set ya [track_at xmirror tail_mirror mirror.bottom.VSS]
vline m4 0 $ya [track_at xfold fold fixed.bottom.VSS]
drop 0 $ya
drop 0 [track_at xfold fold fixed.bottom.VSS]

# hold_n in metal5 from the top edge to the mirror's switch and the fold's
# series switches, clear of the fold's feed line in metal4
set ya [track_at xmirror tail_mirror off.top.hold_n]
set yb [track_at xfold fold series.top.hold_n]
vline m5 0 [inside $edge_top $yb] $yb
lift 0 $ya
lift 0 $yb

# LO from the bottom edge, both lines over the same span
set lo_high [expr {max([track_at xquad quad switch.top.lo_p], [track_at xquad quad switch.top.lo_n])}]
foreach {net x} [list lo_p -$x_lo lo_n $x_lo] {
    vline m4 $x $lo_high [inside $edge_bottom $lo_high]
    drop $x [track_at xquad quad switch.top.$net]
}

# Reset gate from the top edge
set ya [track_at xreset reset switch.top.rst_g]
vline m4 -$x_rst [inside $edge_top $ya] $ya
drop -$x_rst $ya

# RF inputs across metal5 to the side edges, rf_p left and rf_n right
foreach {net x edge} [list rf_p -$x_rf $edge_left rf_n $x_rf $edge_right] {
    set ya [track_at xpair gm pair.top.$net]
    hline m5 $ya $x [inside $edge $x]
    lift $x $ya
}

# Mirror input and gate, and the fixed sinks' bias, to the side edges
set ya [track_at xmirror tail_mirror mirror.bottom.in]
hline m5 $ya -0.6 [inside $edge_left -0.6]
via via4 -0.6 $ya
set ya [track_at xmirror tail_mirror mirror.top.g]
hline m5 $ya $x_gate [inside $edge_right $x_gate]
lift $x_gate $ya
set ya [track_at xfold fold fixed.top.vbn]
hline m5 $ya -$x_vbn [inside $edge_left -$x_vbn]
lift -$x_vbn $ya

# Ports at the edges, in the order of the core's subcircuit
set tip 0.2
core_pin VDD     m4 [expr {-$x_vdd - 0.1}] [expr {$edge_top - $tip}] [expr {-$x_vdd + 0.1}] $edge_top
core_pin VSS     m4 [expr {-$x_vss - 0.1}] $edge_bottom [expr {-$x_vss + 0.1}] [expr {$edge_bottom + $tip}]
set ya [track_at xmirror tail_mirror mirror.bottom.in]
core_pin dac_out m5 $edge_left [expr {$ya - 0.1}] [expr {$edge_left + $tip}] [expr {$ya + 0.1}]
set ya [track_at xmirror tail_mirror mirror.top.g]
core_pin g       m5 [expr {$edge_right - $tip}] [expr {$ya - 0.1}] $edge_right [expr {$ya + 0.1}]
set ya [track_at xpair gm pair.top.rf_p]
core_pin rf_p    m5 $edge_left [expr {$ya - 0.1}] [expr {$edge_left + $tip}] [expr {$ya + 0.1}]
set ya [track_at xpair gm pair.top.rf_n]
core_pin rf_n    m5 [expr {$edge_right - $tip}] [expr {$ya - 0.1}] $edge_right [expr {$ya + 0.1}]
core_pin lo_p    m4 [expr {-$x_lo - 0.1}] $edge_bottom [expr {-$x_lo + 0.1}] [expr {$edge_bottom + $tip}]
core_pin lo_n    m4 [expr {$x_lo - 0.1}] $edge_bottom [expr {$x_lo + 0.1}] [expr {$edge_bottom + $tip}]
core_pin out_p   m4 [expr {-$x_out - 0.1}] [expr {$edge_top - $tip}] [expr {-$x_out + 0.1}] $edge_top
core_pin out_n   m4 [expr {$x_out - 0.1}] [expr {$edge_top - $tip}] [expr {$x_out + 0.1}] $edge_top
set ya [track_at xfold fold fixed.top.vbn]
core_pin vbn     m5 $edge_left [expr {$ya - 0.1}] [expr {$edge_left + $tip}] [expr {$ya + 0.1}]
core_pin hold_n  m5 -0.1 [expr {$edge_top - $tip}] 0.1 $edge_top
core_pin rst_g   m4 [expr {-$x_rst - 0.1}] [expr {$edge_top - $tip}] [expr {-$x_rst + 0.1}] $edge_top

end

quit -noprompt
