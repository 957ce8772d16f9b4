# Comparator layout

# Load the painting procedures
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# Paint horizontal and vertical wires
proc hwire {layer x1 x2 y {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Stack vias on a point from metal low to metal high. A metal that the stack
# only passes through gets a taller patch, to meet its minimum area.
proc via {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        patch via$level $x $y 0.3 0.3
        if {$level > $low} {
            patch m$level $x $y 0.3 0.5
        }
    }
}

# Find the bounding box of one layer in the loaded cell
proc bounds {layer} {
    select top cell
    box values {*}[box values]
    select clear
    select area $layer
    set extent [select bbox]
    select clear
    return $extent
}

# Draw one kit transistor in a cell of its own and note its strips (the
# Metal1 over source and drain), gate contact and diffusion edges
proc device {name kind parameters} {
    global shape
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0} $parameters]
    save $name
    set type [expr {[string match *pmos $kind] ? "p" : "n"}]
    lassign [bounds ${type}dc] contact_x1 contact_y1 contact_x2 contact_y2
    lassign [bounds pc] gate_x1 gate_y1 gate_x2 gate_y2
    lassign [bounds ${type}diff] diffusion_x1 diffusion_y1 diffusion_x2 diffusion_y2
    set shape($name) [dict create left [expr {$contact_x1 + 0.08}] right [expr {$contact_x2 - 0.08}] \
        y1 $contact_y1 y2 $contact_y2 gate [expr {($gate_y1 + $gate_y2) / 2.0}] \
        bottom $diffusion_y1 top $diffusion_y2]
}

# Place a transistor at x with its diffusion top or bottom at y. Returns the
# strip positions l and r, the strip ends y1 and y2, and the gate contact px, py.
proc put {name x edge y} {
    global shape
    set cell $shape($name)
    set y0 [expr {$y - [dict get $cell $edge]}]
    place_cell $name $x $y0
    return [dict create l [expr {$x + [dict get $cell left]}] r [expr {$x + [dict get $cell right]}] \
        y1 [expr {$y0 + [dict get $cell y1]}] y2 [expr {$y0 + [dict get $cell y2]}] \
        px $x py [expr {$y0 + [dict get $cell gate]}]]
}

# Run Metal1 from one strip of a placed transistor to a height
proc extend {device side y} {
    set x [dict get $device $side]
    if {$y < [dict get $device y1]} {
        vwire m1 $x $y [dict get $device y2] 0.26
    } else {
        vwire m1 $x [dict get $device y1] $y 0.26
    }
}

# Join two neighbouring strips with Metal1 over their common height
proc bridge {first first_side second second_side} {
    set y1 [expr {max([dict get $first y1], [dict get $second y1])}]
    set y2 [expr {min([dict get $first y2], [dict get $second y2])}]
    rect m1 [expr {[dict get $first $first_side] - 0.13}] $y1 \
        [expr {[dict get $second $second_side] + 0.13}] $y2
}

# Join a strip to a point beside it with a Metal1 jog
proc jog {device side x y} {
    set strip [dict get $device $side]
    set direction [expr {$x > $strip ? 1 : -1}]
    rect m1 [expr {$strip - $direction * 0.13}] [expr {$y - 0.15}] \
        [expr {$x + $direction * 0.15}] [expr {$y + 0.15}]
}

# Draw a substrate (psd) or n-well (nsd) tie along a line
proc tie {kind x1 y1 x2 y2} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    foreach {layer half} [list $kind 0.35 $contact 0.25 m1 0.3] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Remove old cells first, because load would read them back and draw over them
foreach name {tail_unit pair_finger input_nmos clock_nmos latch_nmos latch_pmos
              pmos_1u pmos_half nmos_1u nmos_half preamp_load comparator} {
    file delete -force $name.mag
}

# Draw the kit transistors. A narrowed gate contact lets the strips of the
# long devices pass it.
device tail_unit sg13_lv_nmos {w 2 l 2 topc 0 polycov 40}
device pair_finger sg13_lv_nmos {w 5 l 1 topc 0 polycov 50}
device input_nmos sg13_lv_nmos {w 2 l 0.5 topc 0}
device clock_nmos sg13_lv_nmos {w 1 l 0.13 nf 2 botc 0}
device latch_nmos sg13_lv_nmos {w 1 l 0.2 botc 0}
device nmos_1u sg13_lv_nmos {w 1 l 0.13 botc 0}
device nmos_half sg13_lv_nmos {w 0.5 l 0.13 botc 0}
device latch_pmos sg13_lv_pmos {w 2 l 0.2 topc 0}
device pmos_1u sg13_lv_pmos {w 1 l 0.13 topc 0}
device pmos_half sg13_lv_pmos {w 0.5 l 0.13 topc 0}

# Draw the 22 load strips. They stand 0.75 um apart, not at the kit's 0.48 um,
# so that the EXTBlock marks added after Magic keep their 0.31 um spacing.
load preamp_load -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
    {w 0.5 l 17.5 nx 22 guard 0 bar 0 vias 0 doports 0 res_spacing 0.75}]
save preamp_load
lassign [bounds pc] load_x1 load_y1 load_x2 load_y2
set strip_pitch [expr {($load_x2 - $load_x1 - 0.36) / 21.0}]
set strip_end [expr {$load_y2 - 0.08}]

load comparator -silent

# Set the rows and tracks (um, bottom to top), with tie rows T0 to T2
set tie0_y 0.0
set vbn_y 1.075
set tail_y 1.295
set tail_net_y 3.8
set inp_y 4.4
set inn_y 5.0
set pair_y 5.22
set prep_track_y 10.7
set pren_track_y 11.3
set tie1_y 12.2
set load_y 23.2
set vdd_line_y 34.03
set tie2_y 35.0
set output_jog_y 37.0
set nmos_top 38.42
set strip_via_y [expr {$nmos_top - 0.5}]
set track_a 38.74
set track_m 39.34
set track_b 39.94
set pmos_bottom 40.26
set upper_y 41.7
set ntap_y 43.2

# Set the columns (um from the axis)
set riser_x 4.6
set latch_x 4.0
set ring_x 15.0
set outer_x 18.8

# Place the tail units, a dummy at each end
set tail {}
for {set i 0} {$i < 12} {incr i} {
    lappend tail [put tail_unit [expr {($i - 5.5) * 3.0}] bottom $tail_y]
}

# Tie the dummies to T0
foreach i {0 11} {
    set unit [lindex $tail $i]
    extend $unit l $tie0_y
    extend $unit r $tie0_y
    vwire m1 [dict get $unit px] $tie0_y [dict get $unit py] 0.26
}

# Wire the tail units
foreach unit [lrange $tail 1 10] {
    extend $unit r $tie0_y
    via [dict get $unit px] [dict get $unit py] 1 2
    extend $unit l [expr {$tail_net_y + 0.15}]
    via [dict get $unit l] $tail_net_y 1 2
}
set first_unit [lindex $tail 1]
set last_unit [lindex $tail 10]
hwire m2 [dict get $first_unit px] [dict get $last_unit px] $vbn_y
hwire m2 [dict get $first_unit l] [dict get $last_unit l] $tail_net_y
set x [dict get $first_unit px]
port_label VBN m2 $x [expr {$vbn_y - 0.1}] [expr {$x + 1.0}] [expr {$vbn_y + 0.1}]

# Place the input pair A B B A with a dummy finger at each end. The right half
# is mirrored, so each device has one finger of each current direction.
set pair {}
for {set k 0} {$k < 6} {incr k} {
    lappend pair [put pair_finger [expr {($k - 2.5) * 2.2}] bottom $pair_y]
}
set pair_nets {
    {VSS VSS VSS} {PREN TAIL INP} {PREP TAIL INN}
    {TAIL PREP INN} {TAIL PREN INP} {VSS VSS VSS}
}

# Tie each dummy finger to a tie column beside it
foreach k {0 5} side {-1 1} {
    set finger [lindex $pair $k]
    set column [expr {$side * 7.2}]
    tie psd $column 4.2 $column $tie1_y
    extend $finger l [expr {$inn_y - 0.15}]
    extend $finger r [expr {$inn_y - 0.15}]
    rect m1 [expr {[dict get $finger px] - $side * 0.82}] [expr {$inn_y - 0.15}] \
        $column [expr {$inn_y + 0.15}]
}

# Wire the pair fingers
set net_y [dict create TAIL $tail_net_y PREN $pren_track_y PREP $prep_track_y]
foreach finger [lrange $pair 1 4] nets [lrange $pair_nets 1 4] {
    lassign $nets left right gate
    foreach side {l r} net [list $left $right] {
        set y [dict get $net_y $net]
        extend $finger $side [expr {$y + ($net eq "TAIL" ? -0.15 : 0.15)}]
        via [dict get $finger $side] $y 1 2
    }
    set x [dict get $finger px]
    if {$gate eq "INP"} {
        vwire m1 $x [expr {$inp_y - 0.15}] [dict get $finger py] 0.26
    }
    via $x [expr {$gate eq "INP" ? $inp_y : $inn_y}] 1 2
}
set a_left [dict get [lindex $pair 1] px]
set b_left [dict get [lindex $pair 2] px]
hwire m2 $a_left [dict get [lindex $pair 4] px] $inp_y
hwire m2 $b_left [dict get [lindex $pair 3] px] $inn_y
port_label INP m2 $a_left [expr {$inp_y - 0.1}] [expr {$a_left + 0.5}] [expr {$inp_y + 0.1}]
port_label INN m2 $b_left [expr {$inn_y - 0.1}] [expr {$b_left + 0.5}] [expr {$inn_y + 0.1}]

# Run the PREN and PREP tracks over the same span, out to the risers
hwire m2 -$riser_x $riser_x $pren_track_y
hwire m2 -$riser_x $riser_x $prep_track_y
via -$riser_x $pren_track_y 2 3
via $riser_x $prep_track_y 2 3

# Ring the preamplifier with substrate ties
tie psd -$outer_x $tie0_y $outer_x $tie0_y
tie psd -$outer_x $tie1_y $outer_x $tie1_y
foreach x [list -$outer_x $outer_x] {
    tie psd $x $tie0_y $x $tie1_y
}
port_label VSS m1 -18.0 -0.3 -17.0 0.3

# Place the load strips in a tie ring
place_cell preamp_load 0 $load_y
tie psd -$ring_x $tie2_y $ring_x $tie2_y
foreach x [list -$ring_x $ring_x] {
    tie psd $x $tie1_y $x $tie2_y
}
proc strip_x {k} {
    global strip_pitch
    return [expr {($k - 10.5) * $strip_pitch}]
}
set pad_bottom [expr {$load_y - $strip_end}]
set pad_top [expr {$load_y + $strip_end}]

# Tie the dummy strips to the ring
foreach k {0 21} column [list -$ring_x $ring_x] {
    foreach y [list $pad_bottom $pad_top] {
        rect m1 [strip_x $k] [expr {$y - 0.13}] $column [expr {$y + 0.13}]
    }
}

# Chain each load through ten strips: A from strip 19 to strip 1, B mirrored
# from strip 2 to strip 20. A link runs on Metal2 at an inner or outer level,
# reached by Metal1 stubs, so that the A and B links can cross.
set links {
    bottom 13.57 {17 19 13 15 9 11 5 7 1 3}
    bottom 12.97 {2 4 6 8 10 12 14 16 18 20}
    top 32.83 {4 6 8 10 12 14 16 18}
    top 33.43 {15 17 11 13 7 9 3 5}
}
foreach {end level strips} $links {
    set pad [expr {$end eq "top" ? $pad_top : $pad_bottom}]
    set reach [expr {$end eq "top" ? 0.15 : -0.15}]
    foreach {first second} $strips {
        foreach k [list $first $second] {
            vwire m1 [strip_x $k] $pad [expr {$level + $reach}] 0.26
            via [strip_x $k] $level 1 2
        }
        hwire m2 [strip_x $first] [strip_x $second] $level
    }
}

# Feed VDD to strips 2 and 19
set vdd_x [strip_x 19]
foreach k {2 19} {
    vwire m1 [strip_x $k] $pad_top [expr {$vdd_line_y + 0.15}] 0.26
    via [strip_x $k] $vdd_line_y 1 2
}
hwire m2 -$vdd_x $vdd_x $vdd_line_y
foreach x [list -$vdd_x $vdd_x] {
    via $x $vdd_line_y 2 3
    vwire m3 $x $vdd_line_y $ntap_y
    via $x $ntap_y 1 3
}

# Take PREN from strip 1 and PREP from strip 20 to the risers
foreach k {1 20} x [list -$riser_x $riser_x] {
    via [strip_x $k] $pad_top 1 2
    hwire m2 [strip_x $k] $x $pad_top
    via $x $pad_top 2 3
}

# Place the clock tail on the axis
set clock [put clock_nmos 0 top $nmos_top]

# Tie its source to T2 and its gates to CLKC
set y [dict get $clock py]
vwire m1 0 [expr {$tie2_y + 0.3}] [dict get $clock y2] 0.26
rect m1 -0.385 [expr {$y - 0.08}] 0.385 [expr {$y + 0.08}]
vwire m1 0 $y [expr {$track_m + 0.15}] 0.26
via 0 $track_m 1 2

# Draw one half of the StrongARM latch: s is +1 for the DN side and -1 for
# the mirrored DP side. The latch PMOS stands over the latch NMOS, so the two
# share one gate line.
proc latch_half {s input_track latch_track} {
    global clock nmos_top pmos_bottom strip_via_y track_a track_m track_b upper_y ntap_y riser_x latch_x
    set inner [expr {$s > 0 ? "l" : "r"}]
    set outer [expr {$s > 0 ? "r" : "l"}]

    # Place the devices
    set input_device [put input_nmos [expr {$s * 1.6}] top $nmos_top]
    set latch_nmos [put latch_nmos [expr {$s * 3.0}] top $nmos_top]
    set reset_drain [put pmos_1u [expr {$s * 0.6}] bottom $pmos_bottom]
    set reset_latch [put pmos_1u [expr {$s * 1.8}] bottom $pmos_bottom]
    set latch_pmos [put latch_pmos [expr {$s * 3.0}] bottom $pmos_bottom]

    # Join neighbouring strips
    if {$s > 0} {
        bridge $clock r $input_device l
        bridge $input_device r $latch_nmos l
        bridge $reset_latch r $latch_pmos l
    } else {
        bridge $input_device r $clock l
        bridge $latch_nmos r $input_device l
        bridge $latch_pmos r $reset_latch l
    }
    via [expr {$s * 0.835}] $strip_via_y 1 2

    # Bring the input to its gate
    set x [expr {$s * $riser_x}]
    set gate_x [dict get $input_device px]
    set gate_y [dict get $input_device py]
    vwire m3 $x $input_track $gate_y
    via $x $gate_y 2 3
    hwire m2 $x $gate_x $gate_y
    via $gate_x $gate_y 1 2

    # Take the drain node to its reset PMOS
    set x [expr {$s * 2.3}]
    set y [expr {([dict get $reset_drain y1] + [dict get $reset_drain y2]) / 2.0}]
    via $x $strip_via_y 1 3
    vwire m3 $x $strip_via_y $y
    via $x $y 2 3
    hwire m2 $x [dict get $reset_drain $outer] $y
    via [dict get $reset_drain $outer] $y 1 2

    # Tie the PMOS sources to VDD
    extend $reset_drain $inner $ntap_y
    extend $reset_latch $inner $ntap_y
    extend $latch_pmos $outer $ntap_y

    # Take the reset gates to CLKC
    foreach device [list $reset_drain $reset_latch] {
        vwire m1 [dict get $device px] [expr {$track_m - 0.15}] [dict get $device py] 0.26
        via [dict get $device px] $track_m 1 2
    }

    # Draw the latch gate line
    set x [dict get $latch_nmos px]
    vwire m1 $x [dict get $latch_nmos py] [dict get $latch_pmos py] 0.26
    via $x [expr {$s > 0 ? $track_b : $track_a}] 1 2

    # Gather the latch node on its riser
    set x [expr {$s * $latch_x}]
    jog $latch_nmos $outer $x $strip_via_y
    via $x $strip_via_y 1 3
    set strip [dict get $latch_pmos $inner]
    via $strip $upper_y 1 2
    hwire m2 $strip $x $upper_y
    via $x $upper_y 2 3
    vwire m3 $x $strip_via_y $upper_y

    # Drive the other side's gate track
    via $x $latch_track 2 3
    vwire m2 $x $latch_track $track_m 0.3
}
latch_half 1 $prep_track_y $track_a
latch_half -1 $pren_track_y $track_b
hwire m2 -0.835 0.835 $strip_via_y

# Run the cross-coupled gate tracks. CLKC runs between LATN and LATP, so that
# the clock edge couples into both alike.
hwire m2 -3.0 $latch_x $track_a
hwire m2 -$latch_x 3.0 $track_b
hwire m2 -1.8 1.8 $track_m
port_label CLKC m2 -1.8 [expr {$track_m - 0.1}] -1.3 [expr {$track_m + 0.1}]

# Draw one half of the output logic: two inverters and a NAND of the SR latch.
# The NAND output crosses to the other half on Metal4 at out_y, and the other
# half's output lands at in_y.
proc logic_half {s out_y in_y} {
    global nmos_top pmos_bottom output_jog_y track_m upper_y ntap_y tie2_y latch_x
    set inner [expr {$s > 0 ? "l" : "r"}]
    set outer [expr {$s > 0 ? "r" : "l"}]

    # Feed the first gate from the latch node
    set source_x [expr {$s * $latch_x}]
    via $source_x $track_m 1 3

    # Draw two inverters
    foreach column {4.8 6.2} pmos {pmos_half pmos_1u} {
        set x [expr {$s * $column}]
        set n [put nmos_half $x top $nmos_top]
        set p [put $pmos $x bottom $pmos_bottom]
        vwire m1 $x [dict get $n py] [dict get $p py] 0.26
        hwire m1 $source_x $x $track_m 0.26
        extend $n $inner [expr {$tie2_y + 0.3}]
        extend $p $inner $ntap_y

        # Join the drains on a riser
        set out_x [expr {$x + $s * 0.6}]
        extend $n $outer [expr {$output_jog_y - 0.15}]
        jog $n $outer $out_x $output_jog_y
        extend $p $outer [expr {$upper_y + 0.15}]
        jog $p $outer $out_x $upper_y
        via $out_x $output_jog_y 1 3
        via $out_x $upper_y 1 3
        vwire m3 $out_x $output_jog_y $upper_y
        via $out_x $track_m 1 3
        set source_x $out_x
    }

    # Place the NAND
    set x1 [expr {$s * 7.6}]
    set x2 [expr {$s * 9.0}]
    set n1 [put nmos_1u $x1 top $nmos_top]
    set n2 [put nmos_1u $x2 top $nmos_top]
    set p1 [put pmos_1u $x1 bottom $pmos_bottom]
    set p2 [put pmos_1u $x2 bottom $pmos_bottom]
    foreach x [list $x1 $x2] n [list $n1 $n2] p [list $p1 $p2] {
        vwire m1 $x [dict get $n py] [dict get $p py] 0.26
    }
    hwire m1 $source_x $x1 $track_m 0.26

    # Join the series node and PMOS drains, tie the sources
    if {$s > 0} {
        bridge $n1 r $n2 l
        bridge $p1 r $p2 l
    } else {
        bridge $n2 r $n1 l
        bridge $p2 r $p1 l
    }
    extend $n2 $outer [expr {$tie2_y + 0.3}]
    extend $p1 $inner $ntap_y
    extend $p2 $outer $ntap_y

    # Join the output on a riser
    set out_x [expr {$s * 8.2}]
    set drain_y [expr {([dict get $p1 y1] + [dict get $p1 y2]) / 2.0}]
    extend $n1 $inner [expr {$output_jog_y - 0.15}]
    jog $n1 $inner $out_x $output_jog_y
    via $out_x $output_jog_y 1 3
    via $out_x $drain_y 1 3
    vwire m3 $out_x $output_jog_y $drain_y

    # Cross the output over, land the other one
    via $out_x $out_y 3 4
    hwire m4 $out_x [expr {-$s * 9.6}] $out_y
    set x [expr {$s * 9.6}]
    via $x $in_y 1 4
    hwire m1 $x $x2 $in_y 0.26
    return $out_x
}
set out_x [logic_half 1 38.94 39.54]
logic_half -1 39.54 38.94
port_label OUT m4 [expr {$out_x - 0.1}] 38.84 [expr {$out_x + 0.1}] 39.04

# Cover the PMOS with one n-well and tap it
rect nwell -11.3 [expr {$pmos_bottom - 0.4}] 11.3 [expr {$ntap_y + 0.75}]
tie nsd -$vdd_x $ntap_y $vdd_x $ntap_y
port_label VDD m1 -10.0 [expr {$ntap_y - 0.3}] -9.0 [expr {$ntap_y + 0.3}]

# Write the layout
select top cell
save comparator
gds write comparator.gds
puts "comparator written, bounding box [box values] um"
quit -noprompt
