# Bias reference layout

# Load the painting procedures
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Set the rows from the bottom up: ring, resistor, VSS rail, NMOS row,
# channel buses, PMOS row and VDD rail (um)
set ring_bottom 0.4
set strip_bottom 1.3
set rail_vss 10.2
set row_n [expr {$rail_vss + 2.0}]
set bus_y {}
foreach net {NR VBN EN VBP ENB KICK SU} {
    dict set bus_y $net [expr {$row_n + 1.9 + 0.8 * [dict size $bus_y]}]
}
set row_p [expr {$row_n + 8.6}]
set rail_vdd [expr {$row_p + 1.95}]
set well_bottom [expr {$row_p - 1.4}]
set well_top [expr {$rail_vdd + 0.75}]
set ring_left 0.4
set ring_right 47.8
set ring_top [expr {$well_bottom - 0.9}]
set cell_east 48.2

# Set the resistor: five legs of 37.645 um and four bends give 191.185 um
# between the heads. The legs sit 0.74 um apart, so the EXTBlock that is
# added 0.2 um around them keeps its 0.31 um space and each head keeps
# 0.2 um from the next strip's SalBlock.
set leg_length 37.645
set leg_pitch 1.24
set leg_left 1.8

# Set the wire widths: drops and vias are 0.21 wide so that drops
# 0.44 apart keep the 0.21 Metal2 space
set drop_width 0.21
set via_long 0.29
set bus_width 0.3
set column_width 0.26

# Draw one kit transistor in a cell of its own, without vias or labels
proc device {name kind params} {
    global contact_of
    dict set contact_of $name [expr {$kind eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0} $params]
    save $name
}

# Read the extent of one layer in a cell
proc extent {cell layer} {
    load $cell
    select clear
    box values -20um -20um 20um 20um
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Place a transistor and note its terminals: drain column on the left,
# source column on the right, gate pad above or below
proc transistor {name cell x y} {
    global pins contact_of
    lassign [extent $cell [dict get $contact_of $cell]] cx1 cy1 cx2 cy2
    lassign [extent $cell polycont] gx1 gy1 gx2 gy2
    load bias
    place_cell $cell $x $y
    dict set pins $name D [list [expr {$x + $cx1 + 0.08}] [expr {$y + $cy1}] [expr {$y + $cy2}]]
    dict set pins $name S [list [expr {$x + $cx2 - 0.08}] [expr {$y + $cy1}] [expr {$y + $cy2}]]
    dict set pins $name G [list [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$y + ($gy1 + $gy2) / 2.0}] \
        [expr {$x + $gx1}] [expr {$x + $gx2}]]
}

# Put a via on a point, long side vertical (v) or horizontal (h)
proc via {layer x y direction} {
    global drop_width via_long
    if {$direction eq "v"} {
        patch $layer $x $y $drop_width $via_long
    } else {
        patch $layer $x $y $via_long $drop_width
    }
}

# Run a Metal2 drop from a point to its net's bus and note its reach
proc drop {net x y} {
    global bus_y drop_width reach
    set to [dict get $bus_y $net]
    rect m2 [expr {$x - $drop_width / 2.0}] [expr {min($y, $to)}] \
        [expr {$x + $drop_width / 2.0}] [expr {max($y, $to)}]
    via via2 $x $to v
    dict lappend reach $net $x
}

# Put a via on a drain or source column and return its centre. A column
# shorter than the via gets the via flush with its end away from the gate,
# with Metal1 beyond it for the minimum area.
proc column_via {name terminal} {
    global pins column_width via_long
    lassign [dict get $pins $name $terminal] x y1 y2
    set gate_y [lindex [dict get $pins $name G] 1]
    if {$y2 - $y1 >= $via_long + 0.1} {
        set y [expr {($y1 + $y2) / 2.0}]
    } elseif {$gate_y > $y2} {
        set y [expr {$y2 - $via_long / 2.0}]
        rect m1 [expr {$x - $column_width / 2.0}] [expr {$y2 - 0.36}] \
            [expr {$x + $column_width / 2.0}] $y2
    } else {
        set y [expr {$y1 + $via_long / 2.0}]
        rect m1 [expr {$x - $column_width / 2.0}] $y1 \
            [expr {$x + $column_width / 2.0}] [expr {$y1 + 0.36}]
    }
    via via1 $x $y v
    return $y
}

# Run a column on Metal1 to a rail or strap
proc column_to {name terminal y} {
    global pins column_width
    lassign [dict get $pins $name $terminal] x y1 y2
    rect m1 [expr {$x - $column_width / 2.0}] [expr {min($y, $y1)}] \
        [expr {$x + $column_width / 2.0}] [expr {max($y, $y2)}]
}

# Drop a drain or source to its bus
proc column_drop {name terminal net} {
    global pins
    set y [column_via $name $terminal]
    drop $net [lindex [dict get $pins $name $terminal] 0] $y
}

# Drop a gate to its bus from a via on its pad, with Metal1 beyond the pad
# on the side away from the columns for the minimum area
proc gate_drop {name net direction} {
    global pins
    lassign [dict get $pins $name G] x y
    if {$y > [lindex [dict get $pins $name D] 2]} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.08}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.08}]
    }
    via via1 $x $y $direction
    drop $net $x $y
}

# Join two neighbours' columns on Metal1 at the first one's height
proc column_link {first first_terminal second second_terminal} {
    global pins column_width
    lassign [dict get $pins $first $first_terminal] x1 y1 y2
    set x2 [lindex [dict get $pins $second $second_terminal] 0]
    rect m1 [expr {$x1 - $column_width / 2.0}] $y1 [expr {$x2 + $column_width / 2.0}] $y2
}

# Join two neighbours' gate pads on Metal1 and drop them to their bus
# from a via half way
proc gate_link {first second net} {
    global pins
    lassign [dict get $pins $first G] x1 y x1_left
    lassign [dict get $pins $second G] x2 y x2_left x2_right
    rect m1 $x1_left [expr {$y - 0.08}] $x2_right [expr {$y + 0.08}]
    set x [expr {($x1 + $x2) / 2.0}]
    via via1 $x $y h
    drop $net $x $y
}

# Draw a substrate or well tie strip: diffusion, contact band and Metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    foreach {layer inset} [list $diffusion 0 $contact 0.1 m1 0.05] {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Draw a resistor head: poly beyond the body end and one contact under Metal1
proc head {x y side} {
    set end_x [expr {$x + $side * 0.43}]
    set contact_x [expr {$x + $side * 0.28}]
    rect poly [expr {min($x, $end_x)}] [expr {$y - 0.25}] [expr {max($x, $end_x)}] [expr {$y + 0.25}]
    patch pc $contact_x $y 0.16 0.36
    patch m1 $contact_x $y 0.26 0.46
    return $contact_x
}

# Remove old cells first, because load would read them back and draw over them
set cells {bias_n2 bias_n2_dummy bias_p2 bias_p_start bias_p_kick bias_n_switch
    bias_n_slow bias_n_follow bias_n_enable bias_n_pull bias}
foreach name $cells {
    file delete -force $name.mag
}

# Draw the kit transistors, gate pads toward the channel
device bias_n2 sg13_lv_nmos {w 2 l 2 topc 1 botc 0}
device bias_n2_dummy sg13_lv_nmos {w 2 l 2 topc 0 botc 1}
device bias_p2 sg13_lv_pmos {w 2 l 2 topc 0 botc 1}
device bias_p_start sg13_lv_pmos {w 0.15 l 0.5 topc 0 botc 1}
device bias_p_kick sg13_lv_pmos {w 0.15 l 10 topc 0 botc 1}
device bias_n_switch sg13_lv_nmos {w 2 l 0.13 topc 1 botc 0}
device bias_n_slow sg13_lv_nmos {w 0.15 l 4 topc 1 botc 0}
device bias_n_follow sg13_lv_nmos {w 0.5 l 0.5 topc 1 botc 0}
device bias_n_enable sg13_lv_nmos {w 0.3 l 1 topc 1 botc 0}
device bias_n_pull sg13_lv_nmos {w 0.15 l 0.13 topc 1 botc 0}

load bias -silent
set pins {}
set reach {}

# Place the NMOS row: MKD1, dummy, A A B A A, dummy, MKD2 on a 3.2 um pitch.
# The dummies have their gate pads below, so they are shifted to line up
# their columns with the row.
set dummy_shift [expr {[lindex [extent bias_n2 ndiffc] 1] - [lindex [extent bias_n2_dummy ndiffc] 1]}]
set x 3.4
foreach name {MKD1 DUMMY1 MN2a MN2b MN1 MN2c MN2d DUMMY2 MKD2} {
    if {[string match DUMMY* $name]} {
        transistor $name bias_n2_dummy $x [expr {$row_n + $dummy_shift}]
    } else {
        transistor $name bias_n2 $x $row_n
    }
    set x [expr {$x + 3.2}]
}

# Place the start-up and power-down NMOS beside the row
foreach {name cell x} {
    MSV bias_n_slow 33.5
    MNS bias_n_switch 37.0
    MEN1 bias_n_enable 38.95
    MEN2 bias_n_enable 41.25
    MSU bias_n_follow 43.3
    MND bias_n_pull 44.95
    MKN bias_n_pull 46.45
} {
    transistor $name $cell $x $row_n
}

# Place the PMOS: MP1 and MP2 interdigitated as A B B A, then the start-up
# and power-down devices
foreach {name cell x} {
    MP1a bias_p2 11.4
    MP2a bias_p2 14.6
    MP2b bias_p2 17.8
    MP1b bias_p2 21.0
    MSE bias_p_start 23.8
    MKP bias_p_kick 30.6
    MEP bias_p_start 37.6
    MPD bias_p_start 39.65
} {
    transistor $name $cell $x $row_p
}
load bias

# Draw the substrate ties: a ring and a rail under the NMOS row
set rail_y1 [expr {$rail_vss - 0.3}]
set rail_y2 [expr {$rail_vss + 0.3}]
tie psd psc [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] \
    [expr {$ring_right + 0.3}] [expr {$ring_bottom + 0.3}]
tie psd psc [expr {$ring_left - 0.3}] [expr {$ring_bottom - 0.3}] \
    [expr {$ring_left + 0.3}] $ring_top
tie psd psc [expr {$ring_right - 0.3}] [expr {$ring_bottom - 0.3}] \
    [expr {$ring_right + 0.3}] $ring_top
tie psd psc [expr {$ring_left - 0.3}] $rail_y1 [expr {$ring_right + 0.3}] $rail_y2

# Draw the n-well over the PMOS with its tie rail on VDD
rect nwell 9.0 $well_bottom 41.0 $well_top
tie nsd nsc 10.0 [expr {$rail_vdd - 0.3}] 40.6 [expr {$rail_vdd + 0.3}]

# Tie VSS sources to the rail
foreach {name terminal} {MKD1 S MN1 S MKD2 S MNS S MEN2 S MND S MKN S} {
    column_to $name $terminal $rail_vss
}

# Short each dummy's columns and gate pad to the rail
foreach name {DUMMY1 DUMMY2} {
    set x [lindex [dict get $pins $name D] 0]
    set x2 [lindex [dict get $pins $name S] 0]
    rect m1 [expr {$x - 0.13}] $rail_vss [expr {$x2 + 0.13}] [expr {[lindex [dict get $pins $name D] 1] + 0.2}]
    column_to $name D $rail_vss
    column_to $name S $rail_vss
}

# Join the VBN gates of the row, MKD1 to MKD2, with MN1's drain as the diode
set strap_y1 [expr {[lindex [dict get $pins MKD1 G] 1] - 0.08}]
set strap_y [expr {$strap_y1 + 0.13}]
rect m1 [lindex [dict get $pins MKD1 G] 2] $strap_y1 [lindex [dict get $pins MKD2 G] 3] [expr {$strap_y1 + 0.26}]
column_to MN1 D $strap_y1
set x [lindex [dict get $pins MN1 G] 0]
via via1 $x $strap_y h
drop VBN $x $strap_y

# Drop the row's drains and sources to the channel
column_drop MKD1 D KICK
column_drop MKD2 D KICK
foreach name {MN2a MN2b MN2c MN2d} {
    column_drop $name D VBP
    column_drop $name S NR
}

# Wire the start-up follower and the slow pull on VBP
column_drop MSU D SU
column_drop MSU S VBN
gate_drop MSU KICK v
column_drop MSV D VBP
gate_drop MSV KICK h

# Join MSV's source to the power-down switch's drain on NS
column_link MSV S MNS D
gate_drop MNS EN h

# Join the stacked EN inverter pull-downs on ENS and on their gates
column_link MEN1 S MEN2 D
gate_link MEN1 MEN2 EN
column_drop MEN1 D ENB

# Join the ENB pulls on VBN and KICK at their gates
column_drop MND D VBN
column_drop MKN D KICK
gate_link MND MKN ENB

# Join the mirror gates to MP2's drains on VBP
set strap_y2 [expr {[lindex [dict get $pins MP1a G] 1] + 0.08}]
set strap_y [expr {$strap_y2 - 0.13}]
rect m1 [lindex [dict get $pins MP1a G] 2] [expr {$strap_y2 - 0.26}] [lindex [dict get $pins MP1b G] 3] $strap_y2
column_to MP2a D $strap_y2
column_to MP2b D $strap_y2
set x [expr {([lindex [dict get $pins MP2a G] 0] + [lindex [dict get $pins MP2b G] 0]) / 2.0}]
via via1 $x $strap_y h
drop VBP $x $strap_y
column_drop MP1a D VBN
column_drop MP1b D VBN

# Wire the start-up enable, kick pull-up and power-down PMOS
column_drop MSE D SU
gate_drop MSE ENB h
column_drop MKP D KICK
gate_drop MKP ENB h
column_drop MEP D ENB
gate_drop MEP EN h
column_drop MPD D VBP
gate_drop MPD EN h

# Tie the PMOS sources to the VDD rail
foreach name {MP1a MP2a MP2b MP1b MSE MKP MEP MPD} {
    column_to $name S $rail_vdd
}

# Draw the serpentine between a dummy strip on each side
set leg_right [expr {$leg_left + $leg_length}]
for {set i 0} {$i < 7} {incr i} {
    set y [expr {$strip_bottom + $i * $leg_pitch}]
    rect pres $leg_left $y $leg_right [expr {$y + 0.5}]
    dict set strip_y $i [expr {$y + 0.25}]
}
for {set i 1} {$i < 5} {incr i} {
    set y [expr {$strip_bottom + $i * $leg_pitch}]
    if {$i % 2} {
        rect pres [expr {$leg_right - 0.5}] $y $leg_right [expr {$y + $leg_pitch + 0.5}]
    } else {
        rect pres $leg_left $y [expr {$leg_left + 0.5}] [expr {$y + $leg_pitch + 0.5}]
    }
}

# Tie the dummy strips' heads to VSS, the bottom one down to the ring and
# the top one up to the rail
foreach {i to} [list 0 $ring_bottom 6 $rail_vss] {
    set y [dict get $strip_y $i]
    foreach {x side} [list $leg_left -1 $leg_right 1] {
        set contact_x [head $x $y $side]
        rect m1 [expr {$contact_x - 0.13}] [expr {min($y, $to)}] \
            [expr {$contact_x + 0.13}] [expr {max($y, $to)}]
    }
}

# Take NR from the first leg's head up to its bus
set y [dict get $strip_y 1]
set x [head $leg_left $y -1]
via via1 $x $y v
drop NR $x $y

# Take NS from the last leg's head up to the switch's drain
set y [dict get $strip_y 5]
set x [head $leg_right $y 1]
via via1 $x $y v
lassign [dict get $pins MNS D] switch_x y1
set switch_y [expr {$y1 + 0.2}]
via via1 $switch_x $switch_y v
set ns_y [expr {$rail_y1 - 0.5}]
set half [expr {$drop_width / 2.0}]
rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ns_y + $half}]
rect m2 [expr {$switch_x - $half}] [expr {$ns_y - $half}] [expr {$x + $half}] [expr {$ns_y + $half}]
rect m2 [expr {$switch_x - $half}] [expr {$ns_y - $half}] [expr {$switch_x + $half}] $switch_y

# Draw the channel buses on Metal3, VBN and EN out to the east edge
dict for {net y} $bus_y {
    set xs [lsort -real [dict get $reach $net]]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {$net in {VBN EN}} {
        set x2 $cell_east
    }
    rect m3 $x1 [expr {$y - $bus_width / 2.0}] $x2 [expr {$y + $bus_width / 2.0}]
}

# Label the ports
foreach net {VBN EN} {
    set y [dict get $bus_y $net]
    port_label $net m3 [expr {$cell_east - 1.0}] [expr {$y - $bus_width / 2.0}] $cell_east [expr {$y + $bus_width / 2.0}]
}
port_label VDD m1 10.05 [expr {$rail_vdd - 0.25}] 40.55 [expr {$rail_vdd + 0.25}]
port_label VSS m1 [expr {$ring_left - 0.25}] [expr {$rail_y1 + 0.05}] [expr {$ring_right + 0.25}] [expr {$rail_y2 - 0.05}]

# Write the layout
select top cell
save bias
gds write bias.gds
puts "bias written, bounding box [box values] um"
quit -noprompt
