# Input stage layout

units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Each generated device is placed with its guard ring's lower-left contact
# centre at the given point, and the offsets below are those of the kit's
# generator. The ring is set 0.5 um out from the core (pSD.i, pSD.j).
proc device {type name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params conn_gates 1 guard 1 \
        viagate 100 doports 0 set_y_to_guard 0.5
}

# The generator draws a resistor upright. This one is turned clockwise, so it
# runs west to east with its ring's lower-left contact centre at the point.
proc resistor_across {name length x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rhigh $name w 0.5 l $length bar 0 guard 1 viagb 100 doports 0
    select cell $name
    clockwise 90
    move to [expr {$x - 0.46}]um [expr {$y - 0.46}]um
    select clear
}

# strip k of a device at x, fingers at 0.51 um
proc strip_x {x k} {
    return [expr {$x + 0.51 + $k * 0.51}]
}

# east contact centre of the ring of a device at x with nf fingers
proc ring_east {x nf} {
    return [expr {$x + 0.51 * ($nf + 2)}]
}

# strips from first to last in steps of two
proc strips {first last} {
    set list {}
    for {set k $first} {$k <= $last} {incr k 2} {
        lappend list $k
    }
    return $list
}

# the drain bands' joining strap, just east of the NMOS ring
proc join_column {x nf_n} {
    set ring [ring_east $x $nf_n]
    return [list [expr {$ring + 0.34}] [expr {$ring + 1.54}]]
}

# Write a GDS cell of plain rectangles, given as {layer datatype x1 y1 x2 y2}
# in microns with 1 nm database units.
proc write_gds_cell {path cell shapes} {
    set record {apply {{type data} {
        binary format Sa* [expr {[string length $data] + 4}] [binary format S $type]$data
    }}}
    set name [binary format a* $cell]
    if {[string length $name] % 2} {
        append name \x00
    }
    set dates [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set stream [{*}$record 0x0002 [binary format S 600]]
    append stream [{*}$record 0x0102 $dates]
    append stream [{*}$record 0x0206 $name]
    append stream [{*}$record 0x0305 [binary format H* 3E4189374BC6A7F03944B82FA09B5A54]]
    append stream [{*}$record 0x0502 $dates]
    append stream [{*}$record 0x0606 $name]
    foreach shape $shapes {
        lassign $shape layer datatype x1 y1 x2 y2
        set corners {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend corners [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append stream [{*}$record 0x0800 ""]
        append stream [{*}$record 0x0D02 [binary format S $layer]]
        append stream [{*}$record 0x0E02 [binary format S $datatype]]
        append stream [{*}$record 0x1003 [binary format I10 $corners]]
        append stream [{*}$record 0x1100 ""]
    }
    append stream [{*}$record 0x0700 ""]
    append stream [{*}$record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $stream
    close $file
}

# tie sources to the ring side away from the gate bar
proc ties_down {x y strips} {
    foreach k $strips {
        set xs [strip_x $x $k]
        rect m1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$y + 0.8}]
    }
}
proc ties_up {x y w strips} {
    foreach k $strips {
        set xs [strip_x $x $k]
        rect m1 [expr {$xs - 0.13}] [expr {$y + $w + 0.75}] [expr {$xs + 0.13}] [expr {$y + $w + 1.55}]
    }
}

# Bring a MIM's top plate down to a metal3 track beside the plate. TopMetal1
# reaches past the plate's east edge, and TopVia1 stays 0.42 um inside it,
# hence the 0.32 um inset of its area. Metal3 covers the track alone, so that
# other tracks can pass under the stack.
proc plate_drop {plate_right x1 x2 track} {
    lassign $track y1 y2
    set bottom [expr {$y1 - 0.6}]
    set top [expr {$y2 + 0.8}]
    foreach layer {m4 m5} {
        rect $layer $x1 $bottom $x2 $top
    }
    rect m3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$top - 0.1}]
    rect metal6 [expr {$plate_right - 1.7}] [expr {$bottom + 0.4}] $x2 $top
    rect via5 [expr {$x1 + 0.32}] [expr {$bottom + 0.72}] [expr {$x2 - 0.32}] [expr {$top - 0.32}]
}

# Route an inverter of the lower tier. Its drain bands join beside the NMOS,
# outside the gap, so the output does not cross the input track.
proc route_inverter {x nf_n nf_p track p_end {pmos_track {}}} {
    global y_rail y_gap1 y_p1

    # tie the sources
    ties_down $x $y_rail [strips 1 $nf_n]
    ties_up $x $y_p1 4 [strips 1 $nf_p]

    # join the gates onto the track
    # Each part ends at the end of its gate bar or past the bar's first via
    # landing beyond x + 2.55, so it leaves no notch.
    set gate_n [expr {$y_gap1 - 0.795}]
    set gate_p [expr {$y_p1 + 0.795}]
    set gate_east [expr {$x + 2.905}]
    # With a track of its own, the PMOS gate stops short of the input track
    # and meets its own track higher in the gap.
    rect m2 [expr {$x + 0.51}] $gate_n [expr {min($gate_east, [strip_x $x $nf_n])}] [expr {$y_gap1 + 1.0}]
    if {[llength $pmos_track]} {
        rect m2 [expr {$x + 0.51}] [expr {$y_gap1 + 1.5}] [expr {min($gate_east, [strip_x $x $nf_p])}] $gate_p
        rect via2 [expr {$x + 0.61}] [expr {[lindex $pmos_track 0] + 0.1}] [expr {$x + 2.45}] [expr {[lindex $pmos_track 1] - 0.1}]
    } else {
        rect m2 [expr {$x + 0.51}] [expr {$y_gap1 + 0.5}] [expr {min($gate_east, [strip_x $x $nf_p])}] $gate_p
    }
    rect via2 [expr {$x + 0.61}] [expr {[lindex $track 0] + 0.1}] [expr {$x + 2.45}] [expr {[lindex $track 1] - 0.1}]

    # take the drains up to the bands
    set n_band [list [expr {$y_rail + 0.9}] [expr {$y_rail + 4.45}]]
    set p_band [list [expr {$y_p1 + 1.1}] [expr {$y_p1 + 4.65}]]
    lassign [join_column $x $nf_n] join1 join2
    foreach k [strips 0 $nf_n] {
        set xs [strip_x $x $k]
        rect via2 [expr {$xs - 0.1}] [lindex $n_band 0] [expr {$xs + 0.1}] [lindex $n_band 1]
    }
    foreach k [strips 0 $nf_p] {
        set xs [strip_x $x $k]
        rect via2 [expr {$xs - 0.1}] [lindex $p_band 0] [expr {$xs + 0.1}] [lindex $p_band 1]
    }
    foreach band [list $n_band $p_band] end [list $join2 $p_end] {
        lassign $band y1 y2
        foreach layer {m3 m4} {
            rect $layer [expr {$x + 0.3}] $y1 $end $y2
        }
        rect via3 [expr {$x + 0.4}] [expr {$y1 + 0.1}] [expr {$end - 0.1}] [expr {$y2 - 0.1}]
    }
    foreach layer {m3 m4} {
        rect $layer $join1 [lindex $n_band 0] $join2 [lindex $p_band 1]
    }
    rect via3 [expr {$join1 + 0.1}] [expr {[lindex $n_band 1] + 0.1}] [expr {$join2 - 0.1}] [expr {[lindex $p_band 0] - 0.1}]
}

# Route a feedback switch of the upper tier. Only its west strip has the
# generator's vias, so the east strip gets its own Via1 at each jog.
proc route_switch {x west_column east_column} {
    global y_n2 y_p2 y_gap2 en_track en_b_track

    # jog the strips out to the columns
    set jog_n [expr {$y_n2 + 2.2}]
    set jog_p [expr {$y_p2 + 2.2}]
    lassign $west_column west1 west2
    foreach jog [list $jog_n $jog_p] {
        rect m2 $west1 $jog [expr {$x + 0.61}] [expr {$jog + 0.4}]
    }
    rect m2 $west1 $jog_p $west2 [expr {$jog_n + 0.4}]
    lassign $east_column east1 east2
    foreach y [list [expr {$y_n2 + 3.2}] [expr {$y_p2 + 1.2}]] {
        rect via1 [expr {$x + 0.92}] [expr {$y + 0.05}] [expr {$x + 1.12}] [expr {$y + 0.35}]
        rect m2 [expr {$x + 0.87}] $y $east2 [expr {$y + 0.4}]
    }
    rect m2 $east1 [expr {$y_p2 + 1.2}] $east2 [expr {$y_n2 + 3.6}]

    # connect the gates, NMOS to en and PMOS to en_b
    set gate_p2 [expr {$y_gap2 - 0.795}]
    set gate_n2 [expr {$y_n2 + 0.795}]
    rect m2 [expr {$x + 0.51}] $gate_p2 [expr {$x + 1.02}] [lindex $en_b_track 1]
    rect via2 [expr {$x + 0.56}] [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x + 0.97}] [expr {[lindex $en_b_track 1] - 0.1}]
    rect m2 [expr {$x + 0.51}] [lindex $en_track 0] [expr {$x + 1.02}] $gate_n2
    rect via2 [expr {$x + 0.56}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x + 0.97}] [expr {[lindex $en_track 1] - 0.1}]
}

# connect a hold-down of the upper tier
proc route_hold {x track rail_top} {
    global y_n2 en_b_track
    ties_up $x $y_n2 2 {1}
    set xs [strip_x $x 0]
    rect via2 [expr {$xs - 0.1}] [expr {$y_n2 + 1.1}] [expr {$xs + 0.1}] [expr {$y_n2 + 2.65}]
    rect m3 [expr {$xs - 0.1}] [lindex $track 0] [expr {$xs + 0.1}] [expr {$y_n2 + 2.65}]
    rect m2 [expr {$x + 0.51}] [lindex $en_b_track 0] [expr {$x + 1.02}] [expr {$y_n2 + 0.795}]
    rect via2 [expr {$x + 0.56}] [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x + 0.97}] [expr {[lindex $en_b_track 1] - 0.1}]
    rect m2 [expr {$x + 0.1}] [expr {$y_n2 + 3.55 - 0.145}] [expr {$x + 1.43}] $rail_top
}

# set the resistor lengths, which the geometry below follows
set fb_length 1.5
set up_length 1.2
set fb2_length 1.5
set pd_length 10.0
set rs_length 7.25
set rk_length 22.6

# set the geometry of the first stage
# The termination lies under the MIM, whose bottom plate is its rf_in end.
# The transistors stand beside the MIM in two tiers that share the vdd rail,
# the inverter below and the feedback switch and enable parts above. The
# PMOS hold-up of x stands below the gap like the enable PMOS, so its gate
# meets the en track directly.
set y_rail 1.2
set y_mim 0.6
set mim_size 32.0
set mim_plate [expr {$mim_size + 1.2}]
set x_res 0.4

# set the inverters' finger counts, NMOS then PMOS, by suffix
set inverter_fingers [dict create "" {6 13} 2 {4 9}]
lassign [dict get $inverter_fingers ""] nf_n1 nf_p1

set y_gap1 [expr {$y_rail + 5.55}]
set y_p1 [expr {$y_gap1 + 2.8}]
set y_vdd [expr {$y_p1 + 5.55}]
set y_p2 [expr {$y_vdd + 1.3}]
set y_gap2 [expr {$y_p2 + 5.55}]
set y_n2 [expr {$y_gap2 + 2.8}]
set y_vss2 [expr {$y_n2 + 5.55}]
set y_off [expr {$y_gap2 - 3.55}]

set x_stack1 [expr {$mim_plate + 0.3}]
set x_stack2 [expr {$x_stack1 + 2.4}]
set x_inv [expr {$x_stack2 + 0.5}]
set x_rhigh [expr {[ring_east $x_inv $nf_p1] + 1.7}]
set x_off $x_inv
set x_enable [expr {$x_off + 1.53 + 0.8}]
set x_tg [expr {$x_enable + 1.53 + 0.8}]
set x_fb1 [expr {$x_rhigh + 0.4}]
set x_fb2 [expr {$x_rhigh + 1.2}]

# stack Xup on Xfb
# Both run upright in one column, so their ratio holds over the rhigh
# corners. Xup's lower ring row is Xfb's upper one, and its fb head faces
# Xfb's.
set y_up [expr {$y_rail + $fb_length + 1.98}]

# set the geometry of the gain stage
# Its MIM follows the first stage, so first runs straight from the inverter's
# drain band into the bottom plate. The gain stage repeats the first stage's
# tiers east of the MIM, with the feedback switch and the hold-down above.
set x_cc [expr {$x_rhigh + 1.62 + 0.6}]
set cc_size 20.0
set cc_plate [expr {$cc_size + 1.2}]
set cc_right [expr {$x_cc + $cc_plate}]
set y_cc 5.35
set x_gain_stack1 [expr {$cc_right + 0.3}]
set x_gain_stack2 [expr {$x_gain_stack1 + 2.4}]
set x_inv2 [expr {$x_gain_stack2 + 0.5}]
set x_tg2 $x_inv2
set x_off2 [expr {$x_tg2 + 1.53 + 0.8}]
set column_fb2 [list [expr {$x_tg2 - 0.65}] [expr {$x_tg2 - 0.35}]]
set column_y [list [expr {$x_tg2 + 1.73}] [expr {$x_tg2 + 2.03}]]

# set the offset pair along the top edge
# Xfb2 lies beside the east end of Xpd, both 0.5 um wide and running west to
# east, so their ratio holds over the rhigh corners. Their east heads line up,
# and Xfb2's west head sits over the fb2 column.
set y_pd [expr {$y_vss2 + 0.51}]
set y_fb2 [expr {$y_pd + 2.13}]
set x_fb2_ring [expr {[lindex $column_fb2 0] + 0.15 - 0.75}]
set x_pd_ring [expr {$x_fb2_ring + $fb2_length - $pd_length}]
set x_heads [expr {$x_fb2_ring + $fb2_length + 1.23}]

# set the east edge 0.5 um beyond the outer ring
set ring_fb2 [expr {$x_fb2_ring + $fb2_length + 1.98}]
set ring_p2 [ring_east $x_inv2 [lindex [dict get $inverter_fingers 2] 1]]
set right [expr {max($ring_fb2, $ring_p2) + 0.15 + 0.5}]
set top [expr {$y_fb2 + 1.86}]

# set the gap tracks on metal3
set x_track1 [list [expr {$y_gap1 + 0.2}] [expr {$y_gap1 + 1.0}]]
set en_b_track [list [expr {$y_gap2 + 0.2}] [expr {$y_gap2 + 0.6}]]
set en_track [list [expr {$y_gap2 + 0.9}] [expr {$y_gap2 + 1.3}]]
set x_track2 [list [expr {$y_gap2 + 1.6}] [expr {$y_gap2 + 2.4}]]
set gain_track1 $x_track1
set gain_track2 $x_track2
set pb_track [list [expr {$y_gap1 + 1.7}] [expr {$y_gap1 + 2.5}]]

# set the geometry of the first inverter's PMOS bias, west of Xcin
# Xcp's top plate meets Xcin's on TopMetal1, its bottom plate is pb, and the
# divider Xrs and Xrk lies below it, each resistor running west to east.
set x_cp -24.2
set y_cp 9.6
set cp_size 20.0
set cp_right [expr {$x_cp + $cp_size + 1.2}]
set x_rk -30.0
set y_rk 2.0
set x_rs -15.0
set y_rs 5.0
set x_west -31.0

# add the resistor implants
# Magic's GDS output has no EXTBlock on rppd and rhigh and no nSD on rhigh,
# so they come in as a read-only cell that gds write copies unchanged. Each
# covers the resistor's poly grown by 0.18 um, as the kit's own cells draw it.
set rppd_block [list [expr {$x_res + 0.38}] [expr {$y_rail + 0.38}] [expr {$x_res + 20.74}] [expr {$y_rail + 5.20}]]
set rhigh_blocks [list \
    [list [expr {$x_rhigh + 0.38}] [expr {$y_rail + 0.38}] [expr {$x_rhigh + 1.24}] [expr {$y_rail + $fb_length + 1.6}]] \
    [list [expr {$x_rhigh + 0.38}] [expr {$y_up + 0.38}] [expr {$x_rhigh + 1.24}] [expr {$y_up + $up_length + 1.6}]] \
    [list [expr {$x_fb2_ring + 0.38}] [expr {$y_fb2 + 0.38}] [expr {$x_fb2_ring + $fb2_length + 1.6}] [expr {$y_fb2 + 1.24}]] \
    [list [expr {$x_pd_ring + 0.38}] [expr {$y_pd + 0.38}] [expr {$x_pd_ring + $pd_length + 1.6}] [expr {$y_pd + 1.24}]] \
    [list [expr {$x_rs + 0.38}] [expr {$y_rs + 0.38}] [expr {$x_rs + $rs_length + 1.6}] [expr {$y_rs + 1.24}]] \
    [list [expr {$x_rk + 0.38}] [expr {$y_rk + 0.38}] [expr {$x_rk + $rk_length + 1.6}] [expr {$y_rk + 1.24}]]]
set implants [list [list 111 0 {*}$rppd_block]]
foreach block $rhigh_blocks {
    lappend implants [list 111 0 {*}$block] [list 7 0 {*}$block]
}
puts "pa_input: writing the resistor implant cell"
write_gds_cell pa_input_implants.gds pa_input_implants $implants
gds readonly true
gds read pa_input_implants.gds

load pa_input
box 0um 0um 0um 0um

# place the termination under the coupling MIM
puts "pa_input: placing the termination and the MIMs"
box ${x_res}um ${y_rail}um ${x_res}um ${y_rail}um
magic::gencell sg13g2::rppd Xterm w 20 l 3.6 bar 0 guard 1 viagb 100 doports 0
box 0um ${y_mim}um 0um ${y_mim}um
magic::gencell sg13g2::cap_cmim Xcin w $mim_size l $mim_size wmax 75 lmax 75 doports 0

# place the gain stage's MIM across both tiers
box ${x_cc}um ${y_cc}um ${x_cc}um ${y_cc}um
magic::gencell sg13g2::cap_cmim Xcc w $cc_size l $cc_size wmax 75 lmax 75 doports 0

# place the inverters and the first stage's resistors
puts "pa_input: placing the transistors and the resistors"
set gate_up {topc 1 botc 0 viasrc 0}
set gate_down {topc 0 botc 1 viasrc 0}
foreach suffix {"" 2} x [list $x_inv $x_inv2] {
    lassign [dict get $inverter_fingers $suffix] nf_n nf_p
    device sg13_lv_nmos XMn$suffix $x $y_rail [concat [list w 4 l 0.13 nf $nf_n] {viadrn 100 viagb 100} $gate_up]
    device sg13_lv_pmos XMp$suffix $x $y_p1 [concat [list w 4 l 0.13 nf $nf_p] {viadrn 100 viagt 100} $gate_down]
}
box ${x_rhigh}um ${y_rail}um ${x_rhigh}um ${y_rail}um
magic::gencell sg13g2::rhigh Xfb w 0.5 l $fb_length bar 0 guard 1 viagb 100 doports 0

# Xup goes without the via bar on its lower ring row, where fb crosses on Metal2.
box ${x_rhigh}um ${y_up}um ${x_rhigh}um ${y_up}um
magic::gencell sg13g2::rhigh Xup w 0.5 l $up_length bar 0 guard 1 viagb 0 doports 0

# place the feedback switches, enable inverter, hold-up and hold-down, mirrored
foreach suffix {"" 2} x [list $x_tg $x_tg2] {
    device sg13_lv_pmos XMfbp$suffix $x $y_p2 [concat {w 4 l 0.13 nf 1 viadrn 100 viagb 100} $gate_up]
    device sg13_lv_nmos XMfbn$suffix $x $y_n2 [concat {w 4 l 0.13 nf 1 viadrn 100 viagt 100} $gate_down]
}
device sg13_lv_pmos XMoff $x_off $y_off [concat {w 2 l 0.13 nf 1 viadrn 100 viagb 100} $gate_up]
device sg13_lv_nmos XMoff2 $x_off2 $y_n2 [concat {w 2 l 0.13 nf 1 viadrn 100 viagt 100} $gate_down]
device sg13_lv_pmos XMenp $x_enable [expr {$y_gap2 - 2.55}] [concat {w 1 l 0.13 nf 1 viadrn 100 viagb 100} $gate_up]
device sg13_lv_nmos XMenn $x_enable $y_n2 [concat {w 0.5 l 0.13 nf 1 viadrn 0 viagt 100} $gate_down]

# place the offset pair
resistor_across Xpd $pd_length $x_pd_ring $y_pd
resistor_across Xfb2 $fb2_length $x_fb2_ring $y_fb2
box 0um 0um 0um 0um

# draw the rails
puts "pa_input: drawing the rails"
rect m2 0 0 $right [expr {$y_rail + 0.145}]
rect m3 0 0 $right [expr {$y_rail - 0.2}]
rect via2 0.1 0.1 [expr {$right - 0.1}] [expr {$y_rail - 0.3}]

set vdd_left [expr {$x_stack2 - 1.1}]
rect m2 $vdd_left [expr {$y_vdd - 0.145}] $right [expr {$y_p2 + 0.145}]
rect m3 $vdd_left [expr {$y_vdd + 0.2}] $right [expr {$y_p2 - 0.2}]
rect via2 [expr {$vdd_left + 0.1}] [expr {$y_vdd + 0.3}] [expr {$right - 0.1}] [expr {$y_p2 - 0.3}]

set vss2_right [expr {$x_tg + 1.93}]
rect m2 $x_stack1 [expr {$y_vss2 - 0.145}] $vss2_right [expr {$y_vss2 + 1.0}]
rect m3 $x_stack1 [expr {$y_vss2 + 0.2}] $vss2_right [expr {$y_vss2 + 1.0}]
rect via2 [expr {$x_stack1 + 0.1}] [expr {$y_vss2 + 0.3}] [expr {$vss2_right - 0.1}] [expr {$y_vss2 + 0.9}]

# tie the gain stage's upper rings on metal2, east of the fb2 column
set vss3_top [expr {$y_vss2 + 0.6}]
rect m2 [expr {$x_tg2 + 0.1}] [expr {$y_vss2 - 0.145}] [expr {$x_off2 + 1.43}] $vss3_top

# run the upper rail on to Xpd's ring on metal3
# The gain stage's upper rings reach vss only through Xpd's ring, so the
# join lands on the via bar of the ring's west side.
rect m3 $vss2_right [expr {$y_vss2 + 0.2}] [expr {$x_pd_ring + 0.3}] [expr {$y_vss2 + 1.0}]
rect via2 [expr {$x_pd_ring - 0.1}] [expr {$y_pd + 0.2}] [expr {$x_pd_ring + 0.1}] [expr {$y_pd + 0.45}]

# join the n-wells across the vdd rail (NW.b)
foreach suffix {"" 2} x [list $x_inv $x_inv2] x_switch [list $x_tg $x_tg2] {
    set well_east [expr {[ring_east $x [lindex [dict get $inverter_fingers $suffix] 1]] + 0.46}]
    rect nwell [expr {$x_switch - 0.46}] [expr {$y_vdd + 0.2}] $well_east [expr {$y_p2 - 0.2}]
}

# tie the upper vss rail down under the x stacks
rect m2 $x_stack1 0 [expr {$x_stack1 + 0.8}] [expr {$y_vss2 + 1.0}]

# strap the hold-up's and the enable inverter's rings to the rails
rect m2 [expr {$x_off + 0.1}] [expr {$y_p2 - 0.2}] [expr {$x_off + 1.43}] [expr {$y_off + 0.145}]
rect m2 [expr {$x_enable + 0.1}] [expr {$y_p2 - 0.2}] [expr {$x_enable + 1.43}] [expr {$y_gap2 - 2.55 + 0.145}]
rect m2 [expr {$x_enable + 0.1}] [expr {$y_n2 + 2.05 - 0.145}] [expr {$x_enable + 1.43}] [expr {$y_vss2 + 1.0}]

# tie the offset pair's rings to the switch ring below and to each other
# The pair's rings reach vss through these Metal1 bridges alone.
rect m1 [expr {$x_tg2 + 0.3}] [expr {$y_vss2 - 0.1}] [expr {$x_tg2 + 1.2}] [expr {$y_pd + 0.1}]
rect m1 [expr {$x_fb2_ring + 0.5}] [expr {$y_pd + 1.6}] [expr {$x_fb2_ring + $fb2_length + 1.6}] [expr {$y_fb2 + 0.1}]

# tie the termination to vss and up to the bottom plate
set res_left [expr {$x_res + 0.63}]
set res_right [expr {$x_res + 20.49}]
rect m1 [expr {$x_res + 0.58}] $y_rail [expr {$x_res + 20.54}] [expr {$y_rail + 0.7}]
rect m2 $res_left [expr {$y_rail - 0.2}] $res_right [expr {$y_rail + 0.935}]
set feed_bottom [expr {$y_rail + 4.645}]
set feed_top [expr {$y_rail + 5.4}]
rect via2 [expr {$res_left + 0.1}] [expr {$y_rail + 4.73}] [expr {$res_right - 0.1}] [expr {$y_rail + 4.93}]
foreach layer {m3 m4} {
    rect $layer $res_left $feed_bottom $res_right $feed_top
}
foreach via {via3 via4} {
    rect $via [expr {$res_left + 0.1}] [expr {$feed_bottom + 0.1}] [expr {$res_right - 0.1}] [expr {$feed_top - 0.1}]
}

# bring x and y down from the top plates at each tier
puts "pa_input: routing the inverters"
foreach track [list $x_track1 $x_track2] {
    plate_drop $mim_plate $x_stack1 $x_stack2 $track
    plate_drop $cc_right $x_gain_stack1 $x_gain_stack2 $track
}
rect m3 $x_stack1 [lindex $x_track1 0] [expr {$x_inv + 2.9}] [lindex $x_track1 1]
rect m3 $x_gain_stack1 [lindex $gain_track1 0] [expr {$x_inv2 + 2.9}] [lindex $gain_track1 1]

# route both inverters, first into the gain stage's MIM and out to the edge
foreach suffix {"" 2} x [list $x_inv $x_inv2] track [list $x_track1 $gain_track1] p_end [list $x_cc $right] pmos_track [list $pb_track {}] {
    route_inverter $x {*}[dict get $inverter_fingers $suffix] $track $p_end $pmos_track
}
set p_band [list [expr {$y_p1 + 1.1}] [expr {$y_p1 + 4.65}]]
lassign $p_band band1 band2
rect m4 $x_cc $band1 [expr {$x_cc + 1.4}] $band2
rect via4 [expr {$x_cc + 0.1}] [expr {$band1 + 0.1}] [expr {$x_cc + 1.3}] [expr {$band2 - 0.1}]

# connect Xfb to first
rect m3 [lindex [join_column $x_inv $nf_n1] 1] [expr {$y_rail + 0.6}] [expr {$x_rhigh + 1.2}] [expr {$y_rail + 1.4}]
rect m2 [expr {$x_rhigh + 0.63}] [expr {$y_rail + 0.565}] [expr {$x_rhigh + 0.99}] [expr {$y_rail + 1.3}]
rect via2 [expr {$x_rhigh + 0.71}] [expr {$y_rail + 0.7}] [expr {$x_rhigh + 0.91}] [expr {$y_rail + 1.2}]

# join the fb heads of Xfb and Xup across the shared ring row
set fb_bottom [expr {$y_rail + $fb_length + 0.7}]
rect m2 [expr {$x_rhigh + 0.63}] $fb_bottom [expr {$x_rhigh + 0.99}] [expr {$y_up + 0.935}]
rect via2 [expr {$x_rhigh + 0.71}] [expr {$fb_bottom + 0.1}] [expr {$x_rhigh + 0.91}] [expr {$fb_bottom + 0.6}]
foreach layer {m3 m4} {
    rect $layer $x_fb1 $fb_bottom $x_fb2 [expr {$fb_bottom + 0.8}]
}
foreach via {via3 via4} {
    rect $via [expr {$x_fb1 + 0.1}] [expr {$fb_bottom + 0.1}] [expr {$x_fb2 - 0.1}] [expr {$fb_bottom + 0.7}]
}

# take Xup's upper head up to the vdd rail under the first band
rect m2 [expr {$x_rhigh + 0.63}] [expr {$y_up + $up_length + 0.7}] [expr {$x_rhigh + 0.99}] $y_vdd

# carry fb up to the upper tier on metal5
# It drops to metal2 above the gap, because en and en_b pass below on metal3
# towards the gain stage.
set fb_stack [list [expr {$y_n2 + 0.5}] [expr {$y_n2 + 1.5}]]
rect m5 $x_fb1 $fb_bottom $x_fb2 [lindex $fb_stack 1]
foreach layer {m3 m4} {
    rect $layer $x_fb1 [lindex $fb_stack 0] $x_fb2 [lindex $fb_stack 1]
}
foreach via {via2 via3 via4} {
    rect $via [expr {$x_fb1 + 0.1}] [expr {[lindex $fb_stack 0] + 0.1}] [expr {$x_fb2 - 0.1}] [expr {[lindex $fb_stack 1] - 0.1}]
}

# run the upper tier tracks
puts "pa_input: routing the feedback switches and the enable"
rect m3 $x_stack1 [lindex $x_track2 0] [expr {$x_tg - 0.3}] [lindex $x_track2 1]
rect m3 $x_gain_stack1 [lindex $gain_track2 0] [expr {max($x_heads + 0.25, $x_off2 + 1.07)}] [lindex $gain_track2 1]
rect m3 $x_off [lindex $en_track 0] [expr {$x_tg2 + 1.07}] [lindex $en_track 1]
rect m3 [expr {$x_enable - 0.6}] [lindex $en_b_track 0] [expr {$x_off2 + 1.07}] [lindex $en_b_track 1]

# route the first feedback switch between the x track and fb
set x_tie [list [expr {$x_tg - 0.6}] [expr {$x_tg - 0.4}]]
route_switch $x_tg $x_tie [list $x_fb1 $x_fb2]
rect via2 [lindex $x_tie 0] [expr {[lindex $x_track2 0] + 0.2}] [lindex $x_tie 1] [expr {[lindex $x_track2 1] - 0.2}]

# route the gain stage's feedback switch between fb2 and the y track
route_switch $x_tg2 $column_fb2 $column_y
rect via2 [lindex $column_y 0] [expr {[lindex $gain_track2 0] + 0.2}] [lindex $column_y 1] [expr {[lindex $gain_track2 1] - 0.2}]

# connect the hold-down of y
route_hold $x_off2 $gain_track2 $vss3_top

# connect the hold-up of x
# Its drain jogs west out of its ring to a Metal2 column, which meets the x
# track west of the point where the en and en_b tracks begin.
ties_down $x_off $y_off {1}
set x_hold [list [expr {$x_off - 0.6}] [expr {$x_off - 0.4}]]
rect m2 [lindex $x_hold 0] [expr {$y_off + 1.2}] [expr {$x_off + 0.61}] [expr {$y_off + 1.6}]
rect m2 [lindex $x_hold 0] [expr {$y_off + 1.2}] [lindex $x_hold 1] [lindex $x_track2 1]
rect via2 [lindex $x_hold 0] [expr {[lindex $x_track2 0] + 0.2}] [lindex $x_hold 1] [expr {[lindex $x_track2 1] - 0.2}]
rect m2 [expr {$x_off + 0.51}] [expr {$y_gap2 - 0.795}] [expr {$x_off + 1.02}] [lindex $en_track 1]
rect via2 [expr {$x_off + 0.77}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x_off + 0.97}] [expr {[lindex $en_track 1] - 0.1}]

# connect the enable inverter
# The small NMOS has no generator via on its drain, because the generator's
# Metal2 there comes within 0.11 um of the gate bar. Its own via sits higher.
ties_down $x_enable [expr {$y_gap2 - 2.55}] {1}
rect m1 [expr {$x_enable + 0.89}] [expr {$y_n2 + 1.25}] [expr {$x_enable + 1.15}] [expr {$y_n2 + 2.05}]
set gate_p2 [expr {$y_gap2 - 0.795}]
set gate_n2 [expr {$y_n2 + 0.795}]
rect m2 [expr {$x_enable + 0.51}] $gate_p2 [expr {$x_enable + 1.02}] $gate_n2
rect via2 [expr {$x_enable + 0.56}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x_enable + 0.97}] [expr {[lindex $en_track 1] - 0.1}]
set x_drain_tie [expr {$x_enable - 0.6}]
set y_enp [expr {$y_gap2 - 2.55}]
rect via1 [expr {$x_enable + 0.41}] [expr {$y_n2 + 1.05}] [expr {$x_enable + 0.61}] [expr {$y_n2 + 1.25}]
rect m2 $x_drain_tie [expr {$y_n2 + 1.045}] [expr {$x_enable + 0.66}] [expr {$y_n2 + 1.255}]
rect m2 $x_drain_tie [expr {$y_enp + 0.9}] [expr {$x_enable + 0.61}] [expr {$y_enp + 1.2}]
rect m2 $x_drain_tie [expr {$y_enp + 0.9}] [expr {$x_drain_tie + 0.2}] [expr {$y_n2 + 1.255}]
rect via2 $x_drain_tie [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x_drain_tie + 0.2}] [expr {[lindex $en_b_track 1] - 0.1}]

# take en up to the top edge
set x_en1 [expr {$x_off + 0.2}]
set x_en2 [expr {$x_off + 0.8}]
rect m4 $x_en1 [lindex $en_track 0] $x_en2 $top
rect via3 [expr {$x_en1 + 0.1}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x_en2 - 0.1}] [expr {[lindex $en_track 1] - 0.1}]

# tie Xpd's west head to the via bar of its ring
puts "pa_input: routing the offset pair"
set y_pd_head [expr {$y_pd + 0.81}]
rect m2 $x_pd_ring [expr {$y_pd_head - 0.18}] [expr {$x_pd_ring + 0.935}] [expr {$y_pd_head + 0.18}]

# run the fb2 column up to Xfb2's west head
set y_fb2_head [expr {$y_fb2 + 0.81}]
rect m2 [lindex $column_fb2 0] [expr {$y_p2 + 2.2}] [lindex $column_fb2 1] [expr {$y_fb2_head + 0.18}]

# take Xpd's east head down to the y track
set column_head [list [expr {$x_heads - 0.25}] [expr {$x_heads + 0.25}]]
rect m2 [expr {$x_heads - 0.185}] [expr {$y_pd_head - 0.42}] [expr {$x_heads + 0.185}] [expr {$y_pd_head + 0.18}]
rect m3 [lindex $column_head 0] [lindex $gain_track2 0] [lindex $column_head 1] [expr {$y_pd_head + 0.28}]
rect via2 [expr {$x_heads - 0.1}] [expr {$y_pd_head - 0.3}] [expr {$x_heads + 0.1}] [expr {$y_pd_head + 0.1}]

# take Xfb2's east head over to the out strap on the east edge
set strap [list [expr {$right - 0.8}] $right]
rect m2 [expr {$x_heads - 0.185}] [expr {$y_fb2_head - 0.18}] [expr {$x_heads + 0.185}] [expr {$y_fb2_head + 0.42}]
foreach layer {m3 m4} {
    rect $layer [expr {$x_heads - 0.2}] [expr {$y_fb2_head - 0.2}] [expr {$x_heads + 0.2}] [expr {$y_fb2_head + 0.5}]
}
foreach via {via2 via3 via4} {
    rect $via [expr {$x_heads - 0.1}] [expr {$y_fb2_head - 0.1}] [expr {$x_heads + 0.1}] [expr {$y_fb2_head + 0.3}]
}
rect m5 [lindex $column_head 0] [expr {$y_fb2_head - 0.3}] $right [expr {$y_fb2_head + 0.5}]
rect m5 [lindex $strap 0] $band1 [lindex $strap 1] [expr {$y_fb2_head + 0.5}]
rect via4 [expr {[lindex $strap 0] + 0.1}] [expr {$band1 + 0.1}] [expr {[lindex $strap 1] - 0.1}] [expr {$band2 - 0.1}]

# place the first inverter's PMOS bias
puts "pa_input: placing and routing the PMOS bias"
box ${x_cp}um ${y_cp}um ${x_cp}um ${y_cp}um
magic::gencell sg13g2::cap_cmim Xcp w $cp_size l $cp_size wmax 75 lmax 75 doports 0
resistor_across Xrk $rk_length $x_rk $y_rk
resistor_across Xrs $rs_length $x_rs $y_rs
box 0um 0um 0um 0um

# run the vss rail on west under the divider
rect m2 $x_west 0 0 [expr {$y_rail + 0.145}]
rect m3 $x_west 0 0 [expr {$y_rail - 0.2}]
rect via2 [expr {$x_west + 0.1}] 0.1 -0.1 [expr {$y_rail - 0.3}]

# join Xcp's top plate to Xcin's on TopMetal1
rect metal6 [expr {$cp_right - 1.5}] [expr {$y_cp + 3.4}] 1.5 [expr {$y_cp + 17.4}]

# take Xcp's bottom plate down to the pb track, which runs under Xcin to the
# first inverter's PMOS gate
set pb_strip [list [expr {[lindex $pb_track 0] - 0.15}] $y_cp]
rect m5 $x_cp [lindex $pb_strip 0] $cp_right [expr {$y_cp + 0.1}]
rect m4 [expr {$x_cp + 0.2}] [expr {[lindex $pb_track 0] - 0.1}] [expr {$cp_right - 0.2}] [expr {[lindex $pb_track 1] + 0.1}]
rect via3 [expr {$x_cp + 0.4}] [expr {[lindex $pb_track 0] + 0.1}] [expr {$cp_right - 0.4}] [expr {[lindex $pb_track 1] - 0.1}]
rect via4 [expr {$x_cp + 0.4}] [expr {[lindex $pb_track 0] + 0.1}] [expr {$cp_right - 0.4}] [expr {[lindex $pb_track 1] - 0.1}]
rect m3 [expr {$x_rk + 0.45}] [lindex $pb_track 0] [expr {$x_inv + 2.6}] [lindex $pb_track 1]

# run the x track on west under Xcin to the divider's x end
rect m3 [expr {$x_rs + $rs_length + 0.75}] [lindex $x_track1 0] $x_stack1 [lindex $x_track1 1]

# tie the divider's rings to the vss rail on metal2
foreach x [list $x_rk $x_rs] y [list $y_rk $y_rs] {
    rect m2 [expr {$x - 0.145}] 1.0 [expr {$x + 0.145}] [expr {$y + 1.52}]
}

# connect the divider's heads: Xrk from pb to vss, Xrs from pb to x
# Each head is the generator's Metal2 square at 0.81 um above the ring's
# contact row, 0.75 um in from the west ring or 1.23 um past the length.
proc head_riser {xh y_head y_to track} {
    rect m2 [expr {$xh - 0.185}] [expr {$y_head - 0.18}] [expr {$xh + 0.185}] $y_to
    if {[llength $track]} {
        rect via2 [expr {$xh - 0.1}] [expr {[lindex $track 0] + 0.1}] [expr {$xh + 0.1}] [expr {[lindex $track 1] - 0.1}]
    }
}
head_riser [expr {$x_rk + 0.75}] [expr {$y_rk + 0.81}] [lindex $pb_track 1] $pb_track
rect m2 [expr {$x_rk + $rk_length + 1.23 - 0.185}] 1.0 [expr {$x_rk + $rk_length + 1.23 + 0.185}] [expr {$y_rk + 0.99}]
head_riser [expr {$x_rs + 0.75}] [expr {$y_rs + 0.81}] [lindex $pb_track 1] $pb_track
head_riser [expr {$x_rs + $rs_length + 1.23}] [expr {$y_rs + 0.81}] [lindex $x_track1 1] $x_track1

# place the implant cell
box 0um 0um 0um 0um
getcell pa_input_implants child 0 0 parent 0 0

# label the ports and inner nets
puts "pa_input: labelling the ports"
pin rf_in metal5 0 [expr {$y_rail + 3.5}] 1.0 [expr {$y_rail + 5.5}]
pin en metal4 $x_en1 [expr {$top - 0.8}] $x_en2 $top
pin out metal4 [expr {$right - 1.0}] $band1 $right $band2
pin vdd metal3 [expr {$right - 2.0}] [expr {$y_vdd + 0.2}] $right [expr {$y_p2 - 0.2}]
pin vss metal3 0 0 2.0 [expr {$y_rail - 0.2}]
port rf_in index 1
port en index 2
port out index 3
port vdd index 4
port vss index 5
tag x metal3 [expr {$x_stack2 + 0.2}] [lindex $x_track1 0] [expr {$x_stack2 + 1.2}] [lindex $x_track1 1]
tag first metal4 [expr {$x_inv + 5.0}] $band1 [expr {$x_inv + 6.0}] $band2
tag y metal3 [expr {$x_gain_stack2 + 0.2}] [lindex $gain_track1 0] [expr {$x_gain_stack2 + 1.2}] [lindex $gain_track1 1]
tag en_b metal3 [expr {$x_tg - 1.0}] [lindex $en_b_track 0] $x_tg [lindex $en_b_track 1]
tag pb metal3 [expr {$x_cp + 1.0}] [lindex $pb_track 0] [expr {$x_cp + 2.0}] [lindex $pb_track 1]
tag fb metal2 $x_fb1 [expr {$y_p2 + 2.0}] $x_fb2 [expr {$y_p2 + 3.0}]
tag fb2 metal2 [lindex $column_fb2 0] [expr {$y_n2 + 3.0}] [lindex $column_fb2 1] [expr {$y_n2 + 4.0}]

puts "pa_input: writing pa_input.gds"
gds write pa_input.gds
quit -noprompt
