# Bottom-plate switch layout

# Load the painting procedures
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Draw one kit MOS in a cell of its own, without poly contacts, and return
# where its channel and diffusion contacts lie
proc device {name kind w l nf} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    save $name

    set found [dict create nf $nf l $l w $w]
    foreach {key layer} [list channel $kind contacts [string index $kind 0]dc] {
        select top cell
        select clear
        select area $layer
        dict set found $key [select bbox]
        select clear
    }
    return $found
}

# Place a device centred on x with its channel-facing edge on a row edge. Side
# is +1 when the channel lies north of the row. Return the x of each source or
# drain column and each gate, with what the wiring needs of the row.
proc place {name shape x edge side} {
    lassign [dict get $shape channel] cx1 cy1 cx2 cy2
    lassign [dict get $shape contacts] dx1 dy1 dx2 dy2
    set nf [dict get $shape nf]
    set l [dict get $shape l]
    set y [expr {$edge - $side * [dict get $shape w] / 2.0}]
    set ox [expr {$x - ($cx1 + $cx2) / 2.0}]
    set oy [expr {$y - ($cy1 + $cy2) / 2.0}]
    box values [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    getcell $name child 0 0

    set pitch [expr {($dx2 - $dx1 - 0.16) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$ox + $dx1 + 0.08 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$ox + $cx1 + $l / 2.0 + $k * $pitch}]
    }
    return [dict create columns $columns gates $gates l $l y $y edge $edge side $side \
        half [expr {($dy2 - $dy1) / 2.0}]]
}

# Put one Via1 cut on a point
proc via1 {x y} {
    patch via1 $x $y 0.2 0.2
}

# Record a pin of a track segment, drawn once all its pins are known
proc pin {channel net x} {
    global pins
    dict lappend pins $channel:$net $x
}

# Run gate k of a device in poly to its net's track and contact it there
proc gate {device k channel net} {
    global track_y
    set x [lindex [dict get $device gates] $k]
    set l [dict get $device l]
    set edge [dict get $device edge]
    set y [dict get $track_y $channel:$net]
    rect poly [expr {$x - $l / 2.0}] [expr {min($edge, $y)}] [expr {$x + $l / 2.0}] [expr {max($edge, $y)}]
    patch poly $x $y [expr {max($l, 0.3)}] 0.3
    patch pc $x $y 0.16 0.16
    pin $channel $net $x
}

# Run drain column k of a device up to Via1 beside the row, then in Metal2 to its track
proc drain {device k channel net} {
    global track_y
    set x [lindex [dict get $device columns] $k]
    set side [dict get $device side]
    set edge [dict get $device edge]
    set y [dict get $track_y $channel:$net]
    set landing [expr {$edge + $side * 0.05}]
    set stub [expr {$edge + $side * 0.195}]
    set centre [dict get $device y]
    rect m1 [expr {$x - 0.13}] [expr {min($centre, $stub)}] [expr {$x + 0.13}] [expr {max($centre, $stub)}]
    via1 $x $landing
    rect m2 [expr {$x - 0.13}] [expr {min($landing, $y) - 0.15}] [expr {$x + 0.13}] [expr {max($landing, $y) + 0.15}]
    via1 $x $y
    pin $channel $net $x
}

# Run source column k of a device in Metal1 away from the channel to a rail
proc tie {device k rail} {
    set x [lindex [dict get $device columns] $k]
    set centre [dict get $device y]
    rect m1 [expr {$x - 0.13}] [expr {min($centre, $rail)}] [expr {$x + 0.13}] [expr {max($centre, $rail)}]
}

# Cover an inner column of a stack with enough Metal1 for the area rule
proc inner {device k} {
    patch m1 [lindex [dict get $device columns] $k] [dict get $device y] 0.26 0.4
}

# Stack Via1 and Via2 on a track and return the Metal3 landing
proc up_to_m3 {channel net x} {
    global track_y
    set y [dict get $track_y $channel:$net]
    via1 $x $y
    patch m2 $x $y 0.26 0.56
    patch via2 $x $y 0.2 0.2
    pin $channel $net $x
    return $y
}

# Take a net between the two channels in Metal3, jogging over the VSS rail
proc cross {net x_north x_south} {
    global vss_y
    set y_north [up_to_m3 north $net $x_north]
    set y_south [up_to_m3 south $net $x_south]
    rect m3 [expr {$x_north - 0.13}] [expr {$vss_y - 0.13}] [expr {$x_north + 0.13}] [expr {$y_north + 0.15}]
    rect m3 [expr {min($x_north, $x_south) - 0.13}] [expr {$vss_y - 0.13}] \
        [expr {max($x_north, $x_south) + 0.13}] [expr {$vss_y + 0.13}]
    rect m3 [expr {$x_south - 0.13}] [expr {$y_south - 0.15}] [expr {$x_south + 0.13}] [expr {$vss_y + 0.13}]
}

# Stack vias on a point from Metal1 up to the given metal
proc stack {x y top} {
    set metals {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    for {set k 0} {$k < $top - 1} {incr k} {
        patch [lindex $vias $k] $x $y 0.2 0.2
        patch [lindex $metals [expr {$k + 1}]] $x $y 0.26 0.56
    }
}

# Remove old cells first, because load would read them back and draw over them
set shapes {
    p_nor3 {pmos 0.9 0.13 3}    n_nor3 {nmos 0.3 0.13 3}
    p_inv {pmos 0.6 0.13 1}     p_inv_wide {pmos 0.9 0.13 1}
    n_inv {nmos 0.3 0.13 1}
    p_nand2 {pmos 0.6 0.3 2}    n_nand2 {nmos 0.45 0.13 2}
    p_nand3 {pmos 0.6 0.13 3}   n_nand3 {nmos 0.45 0.13 3}
    p_inv_long {pmos 0.6 0.3 1}
    p_vref {pmos 0.5 0.13 1}    n_vss {nmos 0.5 0.13 1}
    p_sample {pmos 2 1 1}       n_sample {nmos 1 1 1}
}
foreach {name spec} $shapes {
    file delete -force bpswitch_$name.mag
}
file delete -force bpswitch.mag

# Draw the devices, one cell for each size
foreach {name spec} $shapes {
    dict set device_shape $name [device bpswitch_$name {*}$spec]
}
proc put {name x edge side} {
    global device_shape
    return [place bpswitch_$name [dict get $device_shape $name] $x $edge $side]
}

load bpswitch -silent

# Set the outline, rows and tracks (um). From south to north: VDD rail, PMOS row,
# south channel, NMOS row, VSS rail, NMOS row, north channel, PMOS row, VDD rail.
# BOT leaves on the north edge, which faces the cdac. The rails, VIN (Metal4) and
# VREF (Metal5) run from the west edge to the east edge, so that nine cells abut
# side by side. SMP and D leave on the south edge in Metal3.
set width 10.0
set height 12.65
set vdd_south_y 0.5
set p_south 1.95
set n_south 4.55
set vss_y 5.5
set n_north 7.05
set p_north 9.65
set vdd_north_y 12.15
set vin_y 6.45
set vref_y 9.9

# Give each net a Metal1 track. Nets that share a track use separate parts of it.
set pins {}
set track_y {}
foreach {net k} {gn 0 sn 1 smpb 2 rp 2 SMP 3 sp 3 rpb 4 drvb 4} {
    dict set track_y north:$net [expr {$n_north + 0.5 + 0.4 * $k}]
}
foreach {net k} {D 0 drvb 1 rp 2 gn 3 drv 3 rpb 4 gnb 4} {
    dict set track_y south:$net [expr {$p_south + 0.5 + 0.4 * $k}]
}

# North half: smpb inverter, sn NOR3, sp inverter, drvb NAND2, then the switches
set mp2 [put p_nor3 1.465 $p_north -1]
set mn2 [put n_nor3 1.465 $n_north 1]
set mp1 [put p_inv 3.085 $p_north -1]
set mn1 [put n_inv 3.085 $n_north 1]
set mp3 [put p_inv_wide 4.195 $p_north -1]
set mn3 [put n_inv 4.195 $n_north 1]
set mp4 [put p_nand2 5.73 $p_north -1]
set mn4 [put n_nand2 5.73 $n_north 1]
set mpr [put p_vref 7.265 $p_north -1]
set mng [put n_vss 7.265 $n_north 1]
set mps [put p_sample 8.81 $p_north -1]
set mns [put n_sample 8.81 $n_north 1]

# South half: rpb inverter, gn NOR3, gnb inverter, rp NAND3, drv inverter
set mp8 [put p_inv_long 1.04 $p_south 1]
set mn8 [put n_inv 1.04 $n_south -1]
set mp7 [put p_nor3 2.745 $p_south 1]
set mn7 [put n_nor3 2.745 $n_south -1]
set mp9 [put p_inv_long 4.45 $p_south 1]
set mn9 [put n_inv 4.45 $n_south -1]
set mp6 [put p_nand3 6.155 $p_south 1]
set mn6 [put n_nand3 6.155 $n_south -1]
set mp5 [put p_inv 7.775 $p_south 1]
set mn5 [put n_inv 7.775 $n_south -1]

# Wire sn = NOR(smpb, rpb, gn): PMOS in series, NMOS in parallel
foreach k {0 1 2} net {smpb rpb gn} {
    gate $mp2 $k north $net
    gate $mn2 $k north $net
}
tie $mp2 0 $vdd_north_y
drain $mp2 3 north sn
drain $mn2 0 north sn
tie $mn2 1 $vss_y
drain $mn2 2 north sn
tie $mn2 3 $vss_y

# Wire smpb = not SMP and sp = not sn
foreach {p n in out} [list $mp1 $mn1 SMP smpb $mp3 $mn3 sn sp] {
    gate $p 0 north $in
    gate $n 0 north $in
    tie $p 0 $vdd_north_y
    tie $n 0 $vss_y
    drain $p 1 north $out
    drain $n 1 north $out
}

# Wire drvb = NAND(smpb, sp)
foreach k {0 1} net {smpb sp} {
    gate $mp4 $k north $net
    gate $mn4 $k north $net
}
tie $mp4 0 $vdd_north_y
drain $mp4 1 north drvb
tie $mp4 2 $vdd_north_y
drain $mn4 0 north drvb
inner $mn4 1
tie $mn4 2 $vss_y

# Wire gn = NOR(drvb, D, rpb)
foreach k {0 1 2} net {drvb D rpb} {
    gate $mp7 $k south $net
    gate $mn7 $k south $net
}
tie $mp7 0 $vdd_south_y
drain $mp7 3 south gn
drain $mn7 0 south gn
tie $mn7 1 $vss_y
drain $mn7 2 south gn
tie $mn7 3 $vss_y

# Wire rp = NAND(drv, D, gnb): PMOS in parallel, NMOS in series
foreach k {0 1 2} net {drv D gnb} {
    gate $mp6 $k south $net
    gate $mn6 $k south $net
}
tie $mp6 0 $vdd_south_y
drain $mp6 1 south rp
tie $mp6 2 $vdd_south_y
drain $mp6 3 south rp
drain $mn6 0 south rp
inner $mn6 1
inner $mn6 2
tie $mn6 3 $vss_y

# Wire rpb = not rp, gnb = not gn and drv = not drvb
foreach {p n in out} [list $mp8 $mn8 rp rpb $mp9 $mn9 gn gnb $mp5 $mn5 drvb drv] {
    gate $p 0 south $in
    gate $n 0 south $in
    tie $p 0 $vdd_south_y
    tie $n 0 $vss_y
    drain $p 1 south $out
    drain $n 1 south $out
}

# Wire the switch gates: rp on MPR, gn on MNG, sp on MPS, sn on MNS
gate $mpr 0 north rp
gate $mng 0 north gn
gate $mps 0 north sp
gate $mns 0 north sn
tie $mng 0 $vss_y

# Take rpb, gn, drvb and rp between the halves
cross rpb 1.21 0.74
cross gn 3.94 4.15
cross drvb 6.325 6.41
cross rp 7.01 7.52

# Bring SMP and D to the south edge in Metal3
set smp_x 2.83
set d_x 4.15
set smp_y [up_to_m3 north SMP $smp_x]
rect m3 [expr {$smp_x - 0.13}] 0 [expr {$smp_x + 0.13}] [expr {$smp_y + 0.15}]
set d_y [up_to_m3 south D $d_x]
rect m3 [expr {$d_x - 0.13}] 0 [expr {$d_x + 0.13}] [expr {$d_y + 0.15}]

# Draw the track segments
dict for {key xs} $pins {
    set y [dict get $track_y $key]
    set xs [lsort -real $xs]
    rect m1 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.105}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.105}]
}

# Join the BOT columns of each row on Metal1 and run BOT north on Metal2
lassign [dict get $mpr columns] vref_x bot_p
lassign [dict get $mps columns] bot_ps vin_x
set bot_x [expr {($bot_p + $bot_ps) / 2.0}]
set bot_p_y [dict get $mpr y]
set bot_n_y [dict get $mng y]
foreach y [list $bot_p_y $bot_n_y] {
    rect m1 [expr {$bot_p - 0.13}] [expr {$y - 0.15}] [expr {$bot_ps + 0.13}] [expr {$y + 0.15}]
    via1 $bot_x $y
}
rect m2 [expr {$bot_x - 0.13}] [expr {$bot_n_y - 0.15}] [expr {$bot_x + 0.13}] $height

# Run VIN on Metal4 from both sample devices to a bus across the cell
set vin_n_y [dict get $mns y]
set vin_p_y [dict get $mps y]
stack $vin_x $vin_n_y 4
stack $vin_x $vin_p_y 4
rect m4 [expr {$vin_x - 0.15}] [expr {min($vin_y, $vin_n_y) - 0.15}] [expr {$vin_x + 0.15}] [expr {$vin_p_y + 0.15}]
rect m4 0 [expr {$vin_y - 0.2}] $width [expr {$vin_y + 0.2}]

# Run VREF on Metal5 from the VREF switch to a bus across the cell
stack $vref_x $vref_y 5
rect m5 0 [expr {$vref_y - 0.2}] $width [expr {$vref_y + 0.2}]

# Tie the substrate along the middle (VSS) and each n-well along its edge (VDD)
rect psd 0.1 [expr {$vss_y - 0.15}] [expr {$width - 0.1}] [expr {$vss_y + 0.15}]
rect psc 0.17 [expr {$vss_y - 0.08}] [expr {$width - 0.17}] [expr {$vss_y + 0.08}]
rect m1 0 [expr {$vss_y - 0.2}] $width [expr {$vss_y + 0.2}]
foreach {y well_y1 well_y2} [list $vdd_south_y 0 [expr {$p_south + 0.35}] \
        $vdd_north_y [expr {$p_north - 0.35}] $height] {
    rect nwell 0 $well_y1 $width $well_y2
    rect nsd 0.35 [expr {$y - 0.15}] [expr {$width - 0.35}] [expr {$y + 0.15}]
    rect nsc 0.42 [expr {$y - 0.08}] [expr {$width - 0.42}] [expr {$y + 0.08}]
    rect m1 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# Join the two VDD rails along the west edge
rect m2 0 [expr {$vdd_south_y - 0.15}] 0.26 [expr {$vdd_north_y + 0.15}]
via1 0.13 $vdd_south_y
via1 0.13 $vdd_north_y

# Label the ports
port_label BOT m2 [expr {$bot_x - 0.13}] [expr {$height - 0.3}] [expr {$bot_x + 0.13}] $height
port_label VIN m4 0 [expr {$vin_y - 0.2}] 0.4 [expr {$vin_y + 0.2}]
port_label VREF m5 0 [expr {$vref_y - 0.2}] 0.4 [expr {$vref_y + 0.2}]
port_label SMP m3 [expr {$smp_x - 0.13}] 0 [expr {$smp_x + 0.13}] 0.3
port_label D m3 [expr {$d_x - 0.13}] 0 [expr {$d_x + 0.13}] 0.3
port_label VDD m1 0 [expr {$vdd_north_y - 0.2}] $width [expr {$vdd_north_y + 0.2}]
port_label VSS m1 0 [expr {$vss_y - 0.2}] $width [expr {$vss_y + 0.2}]

# Write the layout
select top cell
save bpswitch
gds write bpswitch.gds
puts "bpswitch written, bounding box [box values] um"
quit -noprompt
