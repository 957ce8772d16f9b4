# Split DAC layout

# Load the painting procedures
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Set the pitch, bridge side and common-centroid placement (top row first)
set pitch 7.2
set unit_side 5.6
set bridge_side 5.85
set placement {
    {4 8 2 8}
    {8 4 8 1}
    {S 8 4 8}
    {8 2 8 4}
}
set msb_nets {8 B7 4 B6 2 B5 1 B4 S BS}
set lsb_nets {8 B3 4 B2 2 B1 1 B0 S VSS}

# Set the widths (um); TopMetal1 needs 1.64 wide and 1.64 apart
set tm1_width 1.64
set bus_width 0.4
set track_width 0.4

# Draw one kit MIM capacitor centred on the origin of its own cell
proc mim_cell {name side} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    save $name
}

# Draw one group of 4 x 4 units in a ring of dummies. Grid cell (i, j) has its
# centre at (x0 + i * pitch, j * pitch); ring cells have i or j equal to 0 or 5.
# The top plate leaves through the ring cell exit_i on row 2, which has no dummy.
# With attenuation set, the north row of the ring joins the core top plate instead
# of VSS, and its units, identical to the dummies, form Catt.
proc group {x0 nets exit_i bus_nets {attenuation 0}} {
    global pitch unit_side tm1_width bus_width track_width placement

    set half_m5 [expr {$unit_side / 2.0 + 0.6}]
    set half_tm1 [expr {$unit_side / 2.0 - 0.2}]
    set half_bar [expr {$tm1_width / 2.0}]

    # Map the placement onto the grid
    set core {}
    for {set row 0} {$row < 4} {incr row} {
        set j [expr {4 - $row}]
        for {set col 0} {$col < 4} {incr col} {
            dict set core [expr {$col + 1}],$j [dict get $nets [lindex $placement $row $col]]
        }
    }

    # Place units and dummies
    set ring {}
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$j * $pitch}]
            if {[dict exists $core $i,$j]} {
                place_cell cdac_unit $x $y
            } else {
                lappend ring [list $i $j]
                if {!($i == $exit_i && $j == 2)} {
                    place_cell cdac_unit $x $y
                }
            }
        }
    }

    # Mesh the core top plates on TopMetal1, and up into the attenuation row
    for {set i 1} {$i <= 4} {incr i} {
        if {$attenuation} {
            set x [expr {$x0 + $i * $pitch}]
            rect m6 [expr {$x - $half_bar}] [expr {4 * $pitch + $half_tm1}] \
                [expr {$x + $half_bar}] [expr {5 * $pitch - $half_tm1}]
        }
        for {set j 1} {$j <= 4} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$j * $pitch}]
            if {$i < 4} {
                rect m6 [expr {$x + $half_tm1}] [expr {$y - $half_bar}] \
                    [expr {$x + $pitch - $half_tm1}] [expr {$y + $half_bar}]
            }
            if {$j < 4} {
                rect m6 [expr {$x - $half_bar}] [expr {$y + $half_tm1}] \
                    [expr {$x + $half_bar}] [expr {$y + $pitch - $half_tm1}]
            }
        }
    }

    # Join the dummy bottom plates into one Metal5 band, and their top plates
    # on TopMetal1, tied down to the band through TopVia1 in every gap
    foreach cell $ring {
        lassign $cell i j
        set x [expr {$x0 + $i * $pitch}]
        set y [expr {$j * $pitch}]
        set exit [expr {$i == $exit_i && $j == 2}]
        if {$exit} {
            patch m5 $x $y [expr {2 * $half_m5}] [expr {2 * $half_m5}]
        }
        foreach {di dj} {1 0 0 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {[lsearch -exact $ring [list $ni $nj]] < 0} continue
            set next_exit [expr {$ni == $exit_i && $nj == 2}]
            set gx [expr {$x + $di * $pitch / 2.0}]
            set gy [expr {$y + $dj * $pitch / 2.0}]
            if {$di} {
                rect m5 [expr {$x + $half_m5}] [expr {$y - $half_m5}] \
                    [expr {$x + $pitch - $half_m5}] [expr {$y + $half_m5}]
            } else {
                rect m5 [expr {$x - $half_m5}] [expr {$y + $half_m5}] \
                    [expr {$x + $half_m5}] [expr {$y + $pitch - $half_m5}]
            }
            if {$exit || $next_exit} continue

            # Keep the attenuation row's top plates off VSS: joined along the row, no tie down
            set row_here [expr {$attenuation && $j == 5}]
            set row_next [expr {$attenuation && $nj == 5}]
            if {$row_here != $row_next} continue
            if {$di} {
                rect m6 [expr {$x + $half_tm1}] [expr {$y - $half_bar}] \
                    [expr {$x + $pitch - $half_tm1}] [expr {$y + $half_bar}]
            } else {
                rect m6 [expr {$x - $half_bar}] [expr {$y + $half_tm1}] \
                    [expr {$x + $half_bar}] [expr {$y + $pitch - $half_tm1}]
            }
            if {!$row_here} {
                patch via5 $gx $gy 0.62 0.62
            }
        }
    }

    # Find the inner end of the top plate exit
    set exit_y [expr {2 * $pitch}]
    if {$exit_i == 0} {
        set inner [expr {$x0 + $pitch - $half_tm1}]
    } else {
        set inner [expr {$x0 + 4 * $pitch + $half_tm1}]
    }

    # Run one Metal4 track a net down each core column to a Metal3 bus
    # under the bottom row of the ring
    set slots {-2.4 1.4 2.4}
    set bus_y {}
    set k 0
    foreach net $bus_nets {
        dict set bus_y $net [expr {-2.4 + 1.2 * $k}]
        incr k
    }
    for {set i 1} {$i <= 4} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        set column_nets {}
        for {set j 1} {$j <= 4} {incr j} {
            set net [dict get $core $i,$j]
            if {[lsearch -exact $column_nets $net] < 0} {
                lappend column_nets $net
            }
        }
        foreach net $column_nets slot [lrange $slots 0 [expr {[llength $column_nets] - 1}]] {
            set tx [expr {$x + $slot}]
            set top_y 0
            for {set j 1} {$j <= 4} {incr j} {
                if {[dict get $core $i,$j] eq $net} {
                    set y [expr {$j * $pitch}]
                    patch via4 $tx $y 0.3 0.3
                    set top_y $y
                }
            }
            if {[dict exists $bus_y $net]} {
                set end_y [dict get $bus_y $net]
                patch via3 $tx $end_y 0.3 0.3
            } else {
                # Tie the termination unit up into the dummy band
                set end_y [expr {$half_m5 - 0.5}]
                patch via4 $tx $end_y 0.3 0.3
            }
            rect m4 [expr {$tx - $track_width / 2.0}] [expr {$end_y - 0.2}] \
                [expr {$tx + $track_width / 2.0}] [expr {$top_y + 0.2}]
        }
    }
    set bus_left [expr {$x0 + $pitch - $half_m5}]
    set bus_right [expr {$x0 + 4 * $pitch + $half_m5}]
    dict for {net y} $bus_y {
        rect m3 $bus_left [expr {$y - $bus_width / 2.0}] $bus_right [expr {$y + $bus_width / 2.0}]
        port_label $net m3 $bus_left [expr {$y - $bus_width / 2.0}] \
            [expr {$bus_left + 1.0}] [expr {$y + $bus_width / 2.0}]
    }

    return [list $inner $exit_y]
}

# Remove old cells first, because load would read them back and draw over them
foreach name {cdac_unit cdac_bridge cdac} {
    file delete -force $name.mag
}

# Draw the unit and bridge with the kit generator
mim_cell cdac_unit $unit_side
mim_cell cdac_bridge $bridge_side

load cdac -silent
set half_m5 [expr {$unit_side / 2.0 + 0.6}]
set half_bar [expr {$tm1_width / 2.0}]

# Draw the MSB group on TOP, exit to the east
lassign [group 0 $msb_nets 5 {B7 B6 B5 B4 BS} 1] msb_inner exit_y
set msb_ring_east [expr {5 * $pitch + $half_m5}]

# Place the bridge, bottom plate on TOP through a Metal5 tab
set tab_west [expr {$msb_ring_east + 0.6}]
set via_x [expr {$tab_west + 0.1 + 0.21}]
set top_end [expr {$via_x + 0.21 + 0.42}]
set bridge_west [expr {$top_end + 1.44}]
set bridge_x [expr {$bridge_west + $bridge_side / 2.0}]
place_cell cdac_bridge $bridge_x $exit_y
rect m5 $tab_west [expr {$exit_y - $half_bar}] [expr {$bridge_west - 0.3}] [expr {$exit_y + $half_bar}]
patch via5 $via_x $exit_y 0.62 0.62
rect m6 $msb_inner [expr {$exit_y - $half_bar}] $top_end [expr {$exit_y + $half_bar}]
port_label TOP m6 $msb_ring_east [expr {$exit_y - $half_bar}] $top_end [expr {$exit_y + $half_bar}]

# Draw the LSB group on TOPL, exit to the west; the channel fits bridges up to 6.4 um
set lsb_ring_west [expr {$bridge_west + 6.4 + 0.6 + 0.6}]
set lsb_x0 [expr {$lsb_ring_west + $half_m5}]
lassign [group $lsb_x0 $lsb_nets 0 {B3 B2 B1 B0}] lsb_inner exit_y
set bridge_pad_east [expr {$bridge_x + $bridge_side / 2.0 - 0.2}]
rect m6 [expr {$bridge_pad_east - 1.0}] [expr {$exit_y - $half_bar}] $lsb_inner [expr {$exit_y + $half_bar}]
port_label TOPL m6 [expr {$lsb_ring_west - 1.0}] [expr {$exit_y - $half_bar}] \
    $lsb_ring_west [expr {$exit_y + $half_bar}]

# Join the two dummy rings across the channel, on TopMetal1 only along the
# bottom row, because the MSB ring's north row carries TOP
foreach j {0 5} {
    set y [expr {$j * $pitch}]
    rect m5 $msb_ring_east [expr {$y - $half_m5}] $lsb_ring_west [expr {$y + $half_m5}]
    if {$j == 0} {
        rect m6 [expr {$msb_ring_east - 1.0}] [expr {$y - $half_bar}] \
            [expr {$lsb_ring_west + 1.0}] [expr {$y + $half_bar}]
    }
}
port_label VSS m5 $msb_ring_east -1.0 $lsb_ring_west 1.0

# Tie the substrate to VSS by a P+ ring under the outer edge of the dummy band.
# Without it the extracted substrate is a node of its own that reaches no port.
set west [expr {0.45 - $half_m5}]
set east [expr {$lsb_x0 + 5 * $pitch + $half_m5 - 0.45}]
set south $west
set north [expr {5 * $pitch + $half_m5 - 0.45}]
foreach {layer half} {psd 0.35 psc 0.25 m1 0.3} {
    rect $layer [expr {$west - $half}] [expr {$south - $half}] [expr {$east + $half}] [expr {$south + $half}]
    rect $layer [expr {$west - $half}] [expr {$north - $half}] [expr {$east + $half}] [expr {$north + $half}]
    rect $layer [expr {$west - $half}] [expr {$south - $half}] [expr {$west + $half}] [expr {$north + $half}]
    rect $layer [expr {$east - $half}] [expr {$south - $half}] [expr {$east + $half}] [expr {$north + $half}]
}

# Stack vias from the ring up to the Metal5 band, clear of the Metal3 buses
set stacks {}
foreach x0 [list 0 $lsb_x0] {
    for {set i 0} {$i < 6} {incr i} {
        lappend stacks [expr {$x0 + $i * $pitch}] $north
    }
}
for {set j 0} {$j < 6} {incr j} {
    lappend stacks $west [expr {$j * $pitch}] $east [expr {$j * $pitch}]
}
set channel_x [expr {($msb_ring_east + $lsb_ring_west) / 2.0}]
foreach x [list [expr {5 * $pitch}] $channel_x $lsb_x0] {
    lappend stacks $x $south
}
lappend stacks $channel_x $north
foreach {x y} $stacks {
    foreach layer {m2 m3 m4} {
        patch $layer $x $y 0.5 0.5
    }
    foreach via {via1 via2 via3 via4} {
        patch $via $x $y 0.3 0.3
    }
}

# Write the layout
select top cell
save cdac
gds write cdac.gds
puts "cdac written, bounding box [box values] um"
quit -noprompt
