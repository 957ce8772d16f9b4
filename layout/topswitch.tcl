# Top switch layout

# Draw the TOP switch with its PMOS helper unless a wrapper script has chosen the TOPL switch,
# which has no helper because TOPL rises above VDD
if {![info exists cell]} {
    set cell topswitch
    set plate TOP
    set helper_drawn 1
}

# Load the painting procedures
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Draw one kit MOS in a cell of its own, poly heads on one side only, and
# return where its channel, diffusion contacts and poly contacts lie
proc device {name kind w l nf heads} {
    load $name -silent
    box values 0 0 0 0
    set top [expr {$heads eq "top"}]
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] \
             viasrc 0 viadrn 0 viagate 0 doports 0]]
    save $name

    set found {}
    foreach {key layer} [list channel $kind contacts [string index $kind 0]dc heads pc] {
        select top cell
        select clear
        select area $layer
        dict set found $key [select bbox]
        select clear
    }
    dict set found nf $nf
    dict set found l $l
    return $found
}

# Place a device with its channel centred on a point. Return the x of each
# source or drain column and each gate, the y of the poly heads and the half
# height of the diffusion contacts.
proc place {name shape x y} {
    lassign [dict get $shape channel] cx1 cy1 cx2 cy2
    lassign [dict get $shape contacts] dx1 dy1 dx2 dy2
    lassign [dict get $shape heads] hx1 hy1 hx2 hy2
    set nf [dict get $shape nf]
    set l [dict get $shape l]
    set ox [expr {$x - ($cx1 + $cx2) / 2.0}]
    set oy [expr {$y - ($cy1 + $cy2) / 2.0}]
    box values [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    getcell $name child 0 0

    set columns {}
    set first [expr {$dx1 + 0.08}]
    set pitch [expr {($dx2 - $dx1 - 0.16) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$ox + $first + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$ox + $cx1 + $l / 2.0 + $k * $pitch}]
    }
    return [dict create columns $columns gates $gates \
        head_y [expr {$oy + ($hy1 + $hy2) / 2.0}] half [expr {($dy2 - $dy1) / 2.0}]]
}

# Put one Via1 cut on a point
proc via1 {x y} {
    patch via1 $x $y 0.2 0.2
}

# Remove old cells first, because load would read them back and draw over them
foreach name {top_side vcm_side dummy_top dummy_vcm helper inv_n inv_p} {
    file delete -force ${cell}_$name.mag
}
file delete -force $cell.mag

# Draw the devices. MN1 and MN2 stay single fingers as in the schematic, because
# narrower fingers are weaker per um at ss_cold and slow the TOP recovery.
set top_side [device ${cell}_top_side nmos 1.2 0.13 1 top]
set vcm_side [device ${cell}_vcm_side nmos 1.8 0.13 1 top]
set dummy_top [device ${cell}_dummy_top nmos 0.15 0.13 4 bottom]
set dummy_vcm [device ${cell}_dummy_vcm nmos 0.9 0.13 1 bottom]
set inv_n [device ${cell}_inv_n nmos 0.3 0.13 1 top]
if {$helper_drawn} {
    set helper [device ${cell}_helper pmos 0.15 0.13 1 top]
}
set inv_p [device ${cell}_inv_p pmos 0.6 0.13 1 bottom]

load $cell -silent

# Set the cell outline and the rows (um)
set width 7.55
set height 5.25
set row_n 1.9
set row_p 3.85
set wire 0.26

# Place the NMOS row: TOP dummies, MN1, MN2, VCM dummy, inverter
set md1 [place ${cell}_dummy_top $dummy_top 1.6 $row_n]
set mn1 [place ${cell}_top_side $top_side 3.555 $row_n]
set mn2 [place ${cell}_vcm_side $vcm_side 4.605 $row_n]
set md2 [place ${cell}_dummy_vcm $dummy_vcm 5.655 $row_n]
set mni [place ${cell}_inv_n $inv_n 6.805 $row_n]

# Place the PMOS row: helper above MN1, inverter above its NMOS
if {$helper_drawn} {
    set mp1 [place ${cell}_helper $helper 3.585 $row_p]
}
set mpi [place ${cell}_inv_p $inv_p 6.805 $row_p]

# Join the five TOP diffusions of the dummy strip and the MN1 drain above the
# dummy poly ends, so that no TOP metal lies over the dummy gates
set md1_columns [dict get $md1 columns]
lassign [dict get $mn1 columns] top_x mid1_x
set top_y [expr {$row_n + 0.445}]
foreach x $md1_columns {
    rect m1 [expr {$x - 0.13}] [expr {$row_n - 0.08}] [expr {$x + 0.13}] [expr {$top_y + 0.115}]
}
rect m1 [expr {[lindex $md1_columns 0] - 0.13}] [expr {$top_y - 0.115}] [expr {$top_x + 0.13}] [expr {$top_y + 0.115}]

# Join mid1 between MN1 and MN2, and VCM from MN2 over the VCM dummy
lassign [dict get $mn2 columns] mid1_east vcm_x
lassign [dict get $md2 columns] md2_west md2_east
rect m1 [expr {$mid1_x - 0.13}] [expr {$row_n - 0.15}] [expr {$mid1_east + 0.13}] [expr {$row_n + 0.15}]
rect m1 [expr {$vcm_x - 0.13}] [expr {$row_n - 0.15}] [expr {$md2_east + 0.13}] [expr {$row_n + 0.15}]

# Bring TOP up to Metal2 at the west edge
via1 [lindex $md1_columns 1] $top_y
rect m2 0 [expr {$top_y - $wire / 2.0}] [expr {[lindex $md1_columns 1] + 0.17}] [expr {$top_y + $wire / 2.0}]

# Drop the helper's TOP and VCM columns to MN1's drain and MN2's source in Metal2
set drop_y [expr {$row_p - 0.33}]
if {$helper_drawn} {
    lassign [dict get $mp1 columns] mp1_top mp1_vcm
    rect m1 [expr {$mp1_top - 0.13}] [expr {$drop_y - 0.15}] [expr {$mp1_top + 0.13}] [expr {$row_p + 0.08}]
    via1 $mp1_top $drop_y
    via1 $top_x [expr {$row_n + 0.3}]
    rect m2 [expr {$top_x - $wire / 2.0}] [expr {$row_n + 0.15}] [expr {$top_x + $wire / 2.0}] [expr {$drop_y + 0.15}]
    rect m1 [expr {$mp1_vcm - 0.13}] [expr {$drop_y - 0.15}] [expr {$mp1_vcm + 0.13}] [expr {$row_p + 0.08}]
    rect m1 [expr {$mp1_vcm - 0.13}] [expr {$drop_y - 0.15}] [expr {$vcm_x + 0.15}] [expr {$drop_y + 0.15}]
    via1 $vcm_x $drop_y
}

# Bring VCM up to Metal2 for its port
via1 $vcm_x [expr {$row_n + 0.6}]
rect m2 [expr {$vcm_x - $wire / 2.0}] [expr {$row_n + 0.45}] [expr {$vcm_x + $wire / 2.0}] [expr {$drop_y + 0.15}]

# Strap the MN1 and MN2 gates to both inverter gates and on to the east edge for SMPT
set smpt_y1 [expr {[dict get $mn2 head_y] - 0.08}]
set smpt_y2 [expr {$smpt_y1 + 0.2}]
set mn1_gate [lindex [dict get $mn1 gates] 0]
set inv_x [lindex [dict get $mni gates] 0]
rect m1 [expr {$mn1_gate - 0.13}] $smpt_y1 $width $smpt_y2
rect m1 [expr {$mn1_gate - 0.13}] [expr {[dict get $mn1 head_y] - 0.08}] [expr {$mn1_gate + 0.13}] $smpt_y2
rect m1 [expr {$inv_x - 0.13}] [expr {[dict get $mni head_y] - 0.08}] \
    [expr {$inv_x + 0.13}] [expr {[dict get $mpi head_y] + 0.08}]

# Strap the TOP dummy gates (smptb) and drop a tab for Metal2
set smptb_y [expr {$row_n - 1.0}]
set md1_gates [dict get $md1 gates]
set md1_head [dict get $md1 head_y]
rect m1 [expr {[lindex $md1_gates 0] - 0.13}] [expr {$md1_head - 0.08}] \
    [expr {[lindex $md1_gates end] + 0.13}] [expr {$md1_head + 0.08}]
set tab_x [lindex $md1_columns 2]
rect m1 [expr {$tab_x - 0.145}] [expr {$smptb_y - 0.15}] [expr {$tab_x + 0.145}] [expr {$md1_head + 0.08}]
via1 $tab_x $smptb_y

# Join the VCM dummy gate to the inverter output
lassign [dict get $mni columns] out_x vss_x
set md2_gate [lindex [dict get $md2 gates] 0]
set md2_head [dict get $md2 head_y]
rect m1 [expr {$md2_gate - 0.13}] [expr {$md2_head - 0.08}] [expr {$out_x + 0.13}] [expr {$md2_head + 0.08}]
rect m1 [expr {$out_x - 0.13}] [expr {$smptb_y - 0.15}] [expr {$out_x + 0.13}] [expr {$row_n + 0.08}]
via1 $out_x $smptb_y

# Run smptb in Metal2 under the NMOS row and up to the PMOS row
rect m2 [expr {$tab_x - 0.15}] [expr {$smptb_y - $wire / 2.0}] [expr {$out_x + 0.15}] [expr {$smptb_y + $wire / 2.0}]
rect m2 [expr {$out_x - $wire / 2.0}] [expr {$smptb_y - $wire / 2.0}] [expr {$out_x + $wire / 2.0}] [expr {$row_p + 0.15}]
via1 $out_x $row_p

# Join the helper gate to the inverter output
if {$helper_drawn} {
    set mp1_head [dict get $mp1 head_y]
    set mp1_gate [lindex [dict get $mp1 gates] 0]
    rect m1 [expr {$mp1_gate - 0.13}] [expr {$mp1_head - 0.08}] [expr {$out_x + 0.13}] [expr {$mp1_head + 0.08}]
    rect m1 [expr {$out_x - 0.13}] [expr {$row_p - 0.23}] [expr {$out_x + 0.13}] [expr {$mp1_head + 0.08}]
}

# Tie the substrate along the south edge (VSS) and the n-well along the north edge (VDD)
rect psd 0.1 0.05 [expr {$width - 0.1}] 0.35
rect psc 0.17 0.12 [expr {$width - 0.17}] 0.28
rect m1 0 0 $width 0.4
rect nwell 0 [expr {$row_p - 0.65}] $width $height
rect nsd 0.35 [expr {$height - 0.65}] [expr {$width - 0.35}] [expr {$height - 0.35}]
rect nsc 0.42 [expr {$height - 0.58}] [expr {$width - 0.42}] [expr {$height - 0.42}]
rect m1 0 [expr {$height - 0.7}] $width [expr {$height - 0.3}]

# Run the inverter sources to the rails
rect m1 [expr {$vss_x - 0.13}] 0.4 [expr {$vss_x + 0.13}] [expr {$row_n + 0.08}]
set vdd_x [lindex [dict get $mpi columns] 1]
rect m1 [expr {$vdd_x - 0.13}] [expr {$row_p - 0.23}] [expr {$vdd_x + 0.13}] [expr {$height - 0.7}]

# Label the ports, the plate on the west edge
port_label $plate m2 0 [expr {$top_y - $wire / 2.0}] 0.3 [expr {$top_y + $wire / 2.0}]
port_label VCM m2 [expr {$vcm_x - $wire / 2.0}] [expr {$drop_y - 0.15}] [expr {$vcm_x + $wire / 2.0}] [expr {$drop_y + 0.15}]
port_label SMPT m1 [expr {$width - 0.3}] $smpt_y1 $width $smpt_y2
port_label VSS m1 0 0 $width 0.4
port_label VDD m1 0 [expr {$height - 0.7}] $width [expr {$height - 0.3}]

# Write the layout
select top cell
save $cell
gds write $cell.gds
puts "$cell written, bounding box [box values] um"
quit -noprompt
