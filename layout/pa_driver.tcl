# Tapered driver layout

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
# centre at the given point. The offsets below are those of the kit's
# generator for these sizes, so the script stays valid only while the
# generator keeps its geometry. The ring is set 0.5 um out from the core to
# keep its implant 0.3 um from the gates (pSD.i, pSD.j).
proc device {type name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params conn_gates 1 guard 1 \
        viagate 100 doports 0 set_y_to_guard 0.5
}

# The generator draws upright. A turned cell is rotated clockwise, so the
# upright bottom side faces west, and its ring's lower-left contact centre
# goes to the given point.
proc turn {name x y} {
    select cell $name
    clockwise 90
    move to [expr {$x - 0.46}]um [expr {$y - 0.46}]um
    select clear
}

# A resistor of bars in one ring, 0.98 um apart, turned to run west to east.
# Its contact pads sit 0.565 um inside the ring at the west end and
# l + 1.045 um at the east end, each bar's 0.81 + 0.98 k um below the ring's
# top.
proc resistor_across {type name x y length bars} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w 0.5 l $length nx $bars bar 0 guard 1 doports 0
    turn $name $x $y
}

# A MIM is placed with the lower-left corner of its Metal5 bottom plate at the
# given point. The generator clamps a cap_cmim to 30 um a side unless its
# limits are raised to the kit's 75 um.
proc mim {name x y size} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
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

# strip k of a device at x, fingers at 0.51 um
proc strip_x {x k} {
    return [expr {$x + 0.51 + $k * 0.51}]
}

# sources to the guard ring below or above the strips
proc ties_down {x y strips} {
    foreach k $strips {
        set xs [strip_x $x $k]
        rect m1 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$y + 0.8}]
    }
}
proc ties_up {x y height strips} {
    foreach k $strips {
        set xs [strip_x $x $k]
        rect m1 [expr {$xs - 0.13}] [expr {$y + $height - 0.8}] [expr {$xs + 0.13}] [expr {$y + $height}]
    }
}

# strips from first to last in steps of two
proc strips {first last} {
    set list {}
    for {set k $first} {$k <= $last} {incr k 2} {
        lappend list $k
    }
    return $list
}

# Metal2 of a drain strip, for a gate-up NMOS and a gate-down PMOS at y
proc n_drain {y w} {
    return [list [expr {$y + 0.815}] [expr {$y + $w + 0.545}]]
}
proc p_drain {y w} {
    return [list [expr {$y + 1.005}] [expr {$y + $w + 0.735}]]
}

# take a strip up to Metal4 over its length
proc strip_up {x k span} {
    lassign $span y1 y2
    set xs [strip_x $x $k]
    rect m3 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
    rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.05}] [expr {$xs + 0.1}] [expr {$y2 - 0.05}]
    rect via3 [expr {$xs - 0.1}] [expr {$y1 + 0.05}] [expr {$xs + 0.1}] [expr {$y2 - 0.05}]
}

# a Metal3 track of the sense logic, 0.4 um wide
proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Bring a MIM's top plate to a Metal3 track through a TopMetal1 tab. TopVia1
# needs 0.42 um of TopMetal1 around it, hence the tab's 1.64 um.
proc plate_drop {x plate y} {
    rect metal6 [expr {$x - 0.82}] $plate [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# rows
# Each inverter has its NMOS in the lower row and its PMOS in the upper row,
# with both gate bars facing the gap between them.
set rail 3.2
set y_n $rail
set y_nt [expr {$y_n + 9.55}]
set gap 3.4
set y_p [expr {$y_nt + $gap}]
set y_pt [expr {$y_p + 9.55}]
set top [expr {$y_pt + $rail}]
set signal_track [list [expr {$y_nt + 1.15}] [expr {$y_nt + 2.15}]]

# sense columns
# Each column holds an NMOS on the pgnd rail and a PMOS on the vdd rail, with
# the net of their gates and of each drain, in signal order from the west
# edge. Sources not on a rail are a1 and c1, joined apart below.
set sense_columns {
    {XMns 3 2 XMps 3 1 in sense sense}
    {XMsbn 1 1 XMsbp 2 1 sense sense_b sense_b}
    {XMtan 2 1 XMtap 1 1 sense_b ta ta_s}
    {XMtbn 2 1 XMtbp 1 1 sense tb tb_s}
    {XMan1 2 1 XMa1 2 1 ta trip_b {}}
    {XMan2 1 1 XMa2 2 1 tb trip_b trip_b}
    {{} 0 0 XMhs 2 1 trip_b {} h}
    {XMhin 0.5 1 XMhip 1 1 h h_b h_b}
    {XMc3 2 1 XMc1 3 1 trip_b b1 b1}
    {XMc4 2 1 XMc2 3 1 h_b {} b1}
    {XMi2n 5 1 XMi2p 5 2 b1 b2 b2}
    {XMi3n 4.5 4 XMi3p 4 9 b2 {} {}}
}
set x_sense {}
set x 1.5
foreach column $sense_columns {
    lappend x_sense $x
    set x [expr {$x + 0.51 * (max([lindex $column 2], [lindex $column 5]) + 2) + 0.6}]
}
set x_hold [lindex $x_sense end]

# timer and hold resistors along the sense gap
# They lie under the sense tracks, which run over their bars. The timers'
# four tracks stand above the tallest NMOS of the row, XMi2n, and their two
# bars lie under the middle two, Xrta under ta and Xrtb under tb_s. ta and tb
# start at the west pads, ta_s and tb_s end at the east pads.
set x_res 0.25
set y_timers [expr {$y_n + 6.55 + 0.6}]
set y_timer_ring [expr {$y_timers + 0.98}]
set y_held [expr {$y_timers + 4.56 + 0.6}]
set timer_length 25.0
set held_length 15.0
set rows [dict create \
    tb [expr {$y_timers + 0.81}] tb_s [expr {$y_timers + 1.79}] \
    ta [expr {$y_timers + 2.77}] ta_s [expr {$y_timers + 3.75}] \
    h [expr {$y_held + 0.81}] h_pgnd [expr {$y_held + 1.79}]]

# track heights, where nets that share a row lie apart along it
set tracks [dict create \
    in [expr {$y_timers + 4.86}] sense [expr {$y_held + 2.77}] trip_b [expr {$y_held + 2.77}] \
    sense_b [dict get $rows h_pgnd] h_b [dict get $rows h_pgnd] \
    b1 [dict get $rows tb] b2 [dict get $rows ta]]
foreach net {tb tb_s ta ta_s h} {
    dict set tracks $net [dict get $rows $net]
}
set in_track [list [expr {[dict get $tracks in] - 0.35}] [expr {[dict get $tracks in] + 0.35}]]

# header column
# XMp1h stands turned between the sense columns and the first stage, with
# its gate bar on the west and its ring's top on the vdd rail. Its drains
# (p1) have their vias on the west half of each strip and its sources on the
# east half.
set x_header [expr {$x_hold + 5.61 + 0.8}]
set y_header [expr {$y_pt - 21.42}]
set header_width 9.55

# columns of the first and second stage
# XMn1h stands east of XMn1 in the same row.
set x_1 [expr {$x_header + $header_width + 1.25}]
set x_1h [expr {$x_1 + 4.08 + 0.6}]
set x_mid [expr {$x_1h + 2.04 + 0.4}]
set x_2 [expr {$x_mid + 1.4}]
set x_out [expr {$x_2 + 15.3 + 0.5}]
set right [expr {$x_out + 3.0}]

# the first stage's short devices sit against the gap
set y_short [expr {$y_nt - 5.55}]

# hold runs east along the pgnd rail to its pin
set hold_track [list [expr {$y_n + 0.05}] [expr {$y_n + 0.55}]]

# add the resistor implants
# Magic's GDS output has no EXTBlock on rppd and rhigh and no nSD on rhigh,
# so they come in as a read-only cell that gds write copies unchanged. Each
# covers the resistor's poly grown by 0.18 um, as the kit's own cells draw it.
set timer_block [list [expr {$x_res + 0.38}] [expr {$y_timer_ring + 0.38}] [expr {$x_res + $timer_length + 1.6}] [expr {$y_timer_ring + 2.22}]]
set held_block [list [expr {$x_res + 0.38}] [expr {$y_held + 0.38}] [expr {$x_res + $held_length + 1.6}] [expr {$y_held + 2.22}]]
set implants [list [list 111 0 {*}$timer_block] [list 111 0 {*}$held_block] [list 7 0 {*}$held_block]]
puts "pa_driver: writing the resistor implant cell"
write_gds_cell pa_driver_implants.gds pa_driver_implants $implants
gds readonly true
gds read pa_driver_implants.gds

load pa_driver
box 0um 0um 0um 0um

# place the sense columns
puts "pa_driver: placing the drive sense"
foreach column $sense_columns x $x_sense {
    lassign $column n w_n nf_n p w_p nf_p
    if {$n ne ""} {
        set vias [expr {$n eq "XMc3" ? {viasrc 100 viadrn 100} : {viasrc 0 viadrn 100}}]
        if {$n eq "XMhin"} {
            set vias {viasrc 0 viadrn 0}
        }
        device sg13_lv_nmos $n $x $y_n [concat [list w $w_n l 0.13 nf $nf_n topc 1 botc 0 viagb 100] $vias]
    }
    set vias [expr {$p eq "XMa2" ? {viasrc 100 viadrn 100} : {viasrc 0 viadrn 100}}]
    device sg13_lv_pmos $p $x [expr {$y_pt - $w_p - 1.55}] [concat [list w $w_p l 0.13 nf $nf_p topc 0 botc 1 viagt 100] $vias]
}
resistor_across rppd Xrt $x_res $y_timer_ring $timer_length 2
resistor_across rhigh Xrh $x_res $y_held $held_length 2

# place the timer and hold capacitors over the pgnd rail
# Each top plate drops to its track between two columns' drain risers.
set caps [list Xcta 1.01 4.0 ta 3.58 Xctb 6.81 4.0 tb 9.97 Xch 12.61 4.5 h 14.23]
foreach {name x size net drop} $caps {
    mim $name $x 0.1 $size
}

# place the header and both stages
puts "pa_driver: placing the driver"
device sg13_lv_pmos XMp1h 0 0 {w 8 l 0.13 nf 40 topc 0 botc 1 viasrc -45 viadrn +45 viagl 100}
turn XMp1h $x_header $y_header
device sg13_lv_nmos XMn1 $x_1 $y_short {w 4 l 0.13 nf 6 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_nmos XMn1h $x_1h $y_short {w 4 l 0.13 nf 2 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_pmos XMp1 $x_1 $y_p {w 4 l 0.13 nf 11 topc 0 botc 1 viasrc -45 viadrn +45 viagt 100}
device sg13_lv_nmos XMn2 $x_2 $y_n {w 8 l 0.13 nf 24 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_pmos XMp2 $x_2 $y_p {w 8 l 0.13 nf 28 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
box 0um 0um 0um 0um

# join the n-wells of the header and XMp1 (NW.b)
rect nwell [expr {$x_header + $header_width + 0.3}] [expr {$y_p - 0.46}] [expr {$x_1 - 0.3}] [expr {$y_pt + 0.46}]

# Join the n-wells of XMps and XMsbp as well (NW.b). The first column is as
# wide as the two fingers of XMns, so the single finger of XMps leaves its
# n-well 0.19 um short of the next one.
set x_ps [lindex $x_sense 0]
rect nwell [expr {$x_ps + 1.53 + 0.3}] [expr {$y_pt - 3.55 - 0.46}] [expr {[lindex $x_sense 1] - 0.3}] [expr {$y_pt + 0.46}]

# rails
# Metal2 takes the guard rings of the devices on the rails. Metal3 and
# Metal4 double it for the second stage's current.
puts "pa_driver: drawing the rails"
rect m2 0 0 $right [expr {$y_n + 0.145}]
rect m2 0 [expr {$y_pt - 0.145}] $right $top
foreach layer {m3 m4} {
    rect $layer 0 0 $right [expr {$y_n - 0.3}]
    rect $layer 0 [expr {$y_pt + 0.3}] $right $top
}
foreach via {via2 via3} {
    rect $via 0.1 0.1 [expr {$right - 0.1}] [expr {$y_n - 0.4}]
    rect $via 0.1 [expr {$y_pt + 0.4}] [expr {$right - 0.1}] [expr {$top - 0.1}]
}

# strap the first stage's rings to the rails
rect m2 [expr {$x_1 + 0.1}] $y_n [expr {$x_1h + 1.94}] [expr {$y_short + 0.145}]
rect m2 [expr {$x_1 + 0.1}] [expr {$y_p + 5.55 - 0.145}] [expr {$x_1 + 6.53}] $y_pt

# sense columns
# Gate bars are widened over their whole length and joined on Metal2, drains
# rise on Metal4, and both meet their nets' Metal3 tracks across the gap.
puts "pa_driver: routing the drive sense"
foreach column $sense_columns x $x_sense {
    lassign $column n w_n nf_n p w_p nf_p gate drain_n drain_p
    set y_pd [expr {$y_pt - $w_p - 1.55}]
    set p_bar [list [expr {$y_pd + 0.505}] [expr {$y_pd + 0.795}]]
    rect m2 [expr {$x + 0.51}] [lindex $p_bar 0] [strip_x $x $nf_p] [lindex $p_bar 1]
    set span_p [p_drain $y_pd $w_p]

    # keep XMa2's drain via low, under the a1 link
    if {$p eq "XMa2"} {
        set span_p [list [lindex $span_p 0] [expr {[lindex $span_p 0] + 0.65}]]
    }
    set y_gate [dict get $tracks $gate]

    # tie the sources
    if {$p ni {XMa2}} {
        ties_up $x $y_pd [expr {$w_p + 1.55}] [strips 1 $nf_p]
    }
    if {$n ni {"" XMc3}} {
        ties_down $x $y_n [strips 1 $nf_n]
    }

    # join the gates at the east end of the shorter bar
    if {$n eq ""} {
        set join [expr {$x + 0.51}]
        rect m2 $join [expr {$y_gate - 0.2}] [expr {$join + 0.51}] [lindex $p_bar 1]
    } else {
        set n_top [expr {$y_n + $w_n + 1.55}]
        set join [expr {$x + 0.51 * min($nf_n, $nf_p)}]
        rect m2 [expr {$x + 0.51}] [expr {$n_top - 0.795}] [strip_x $x $nf_n] [expr {$n_top - 0.505}]
        rect m2 $join [expr {$n_top - 0.795}] [expr {$join + 0.51}] [lindex $p_bar 1]
    }
    rect via2 [expr {$join + 0.05}] [expr {$y_gate - 0.1}] [expr {$join + 0.46}] [expr {$y_gate + 0.1}]

    # take the drains to their tracks
    if {$n eq "XMhin"} {
        set span_n [list [expr {$y_n + 0.45}] [expr {$y_n + 0.98}]]
    } elseif {$n ne ""} {
        set span_n [n_drain $y_n $w_n]
    }
    set xs [strip_x $x 0]
    if {$drain_n ne "" && $drain_n eq $drain_p} {
        strip_up $x 0 $span_n
        strip_up $x 0 $span_p
        rect m4 [expr {$xs - 0.15}] [lindex $span_n 0] [expr {$xs + 0.15}] [lindex $span_p 1]
        set y_drain [dict get $tracks $drain_n]
        rect via3 [expr {$xs - 0.1}] [expr {$y_drain - 0.1}] [expr {$xs + 0.1}] [expr {$y_drain + 0.1}]
    } else {
        if {$drain_n ne ""} {
            set y_drain [dict get $tracks $drain_n]
            strip_up $x 0 $span_n
            rect m4 [expr {$xs - 0.15}] [lindex $span_n 0] [expr {$xs + 0.15}] [expr {$y_drain + 0.2}]
            rect via3 [expr {$xs - 0.1}] [expr {$y_drain - 0.1}] [expr {$xs + 0.1}] [expr {$y_drain + 0.1}]
        }
        if {$drain_p ne ""} {
            set y_drain [dict get $tracks $drain_p]
            strip_up $x 0 $span_p
            rect m4 [expr {$xs - 0.15}] [expr {$y_drain - 0.2}] [expr {$xs + 0.15}] [lindex $span_p 1]
            rect via3 [expr {$xs - 0.1}] [expr {$y_drain - 0.1}] [expr {$xs + 0.1}] [expr {$y_drain + 0.1}]
        }
    }
}

# The 0.5 um NMOS has no generator via on its drain, because the generator's
# Metal2 there would come too close to the gate bar (M2.b). Its own via sits
# at the strip's lower end.
set x_hin [lindex $x_sense 7]
rect m1 [expr {$x_hin + 0.38}] [expr {$y_n + 0.6}] [expr {$x_hin + 0.64}] [expr {$y_n + 1.11}]
rect via1 [expr {$x_hin + 0.41}] [expr {$y_n + 0.66}] [expr {$x_hin + 0.61}] [expr {$y_n + 0.86}]
rect m2 [expr {$x_hin + 0.36}] [expr {$y_n + 0.45}] [expr {$x_hin + 0.66}] [expr {$y_n + 0.98}]

# join the second drain of XMi2p to its first
set x_i2 [lindex $x_sense 10]
set span [p_drain [expr {$y_pt - 6.55}] 5]
strip_up $x_i2 2 $span
rect m3 [expr {[strip_x $x_i2 0] - 0.15}] [lindex $span 0] [expr {[strip_x $x_i2 2] + 0.15}] [expr {[lindex $span 0] + 0.6}]

# join the second drain of XMns to its first
set x_ns [lindex $x_sense 0]
set span [n_drain $y_n 3]
strip_up $x_ns 2 $span
rect m3 [expr {[strip_x $x_ns 0] - 0.15}] [lindex $span 0] [expr {[strip_x $x_ns 2] + 0.15}] [expr {[lindex $span 0] + 0.6}]

# a1 from XMa1's drain to XMa2's source, above XMa2's drain via
set x_a1 [lindex $x_sense 4]
set x_a2 [lindex $x_sense 5]
set y_a [expr {$y_pt - 3.55}]
set a1_track [list [expr {$y_a + 2.05}] [expr {$y_a + 2.45}]]
foreach {x k} [list $x_a1 0 $x_a2 1] {
    set xs [strip_x $x $k]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $a1_track 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $a1_track 1] - 0.05}]
}
rect m3 [expr {[strip_x $x_a1 0] - 0.15}] [lindex $a1_track 0] [expr {[strip_x $x_a2 1] + 0.15}] [lindex $a1_track 1]

# c1 from XMc3's source to XMc4's drain
set x_c3 [lindex $x_sense 8]
set x_c4 [lindex $x_sense 9]
set c1_track [list [expr {$y_n + 1.3}] [expr {$y_n + 1.7}]]
foreach {x k} [list $x_c3 1 $x_c4 0] {
    set xs [strip_x $x $k]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $c1_track 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $c1_track 1] - 0.05}]
}
rect m3 [expr {[strip_x $x_c3 1] - 0.1}] [lindex $c1_track 0] [expr {[strip_x $x_c4 0] + 0.15}] [lindex $c1_track 1]

# sense tracks, each from its first connection to its last
# The resistor terminals' tracks start on the bars' west pads, except ta_s
# and tb_s, which end on the timers' east pads.
set pad_x [expr {$x_res + 0.565}]
set timer_east [expr {$x_res + $timer_length + 1.045}]
foreach {net x1 x2} [list \
        sense [expr {[lindex $x_sense 0] + 0.31}] [expr {[lindex $x_sense 3] + 1.02}] \
        sense_b [expr {[lindex $x_sense 1] + 0.31}] [expr {[lindex $x_sense 2] + 1.02}] \
        ta_s [expr {[lindex $x_sense 2] + 0.31}] [expr {$timer_east + 0.37}] \
        ta $pad_x [expr {[lindex $x_sense 4] + 1.02}] \
        tb_s [expr {[lindex $x_sense 3] + 0.31}] [expr {$timer_east + 0.37}] \
        tb $pad_x [expr {[lindex $x_sense 5] + 1.02}] \
        trip_b [expr {[lindex $x_sense 4] + 0.31}] [expr {[lindex $x_sense 8] + 1.02}] \
        h $pad_x [expr {[lindex $x_sense 7] + 1.02}] \
        h_b [expr {[lindex $x_sense 7] + 0.31}] [expr {[lindex $x_sense 9] + 1.02}] \
        b1 [expr {[lindex $x_sense 8] + 0.31}] [expr {[lindex $x_sense 10] + 1.02}] \
        b2 [expr {[lindex $x_sense 10] + 0.31}] [expr {$x_hold + 2.55}]] {
    track [dict get $tracks $net] $x1 $x2
}
rect m3 0 [lindex $in_track 0] [expr {$x_header - 0.6}] [lindex $in_track 1]

# resistor pads
# Each pad is lengthened on Metal2 across its bar (M2.d).
foreach {y_ring length} [list $y_timer_ring $timer_length $y_held $held_length] {
    set east [expr {$x_res + $length + 1.045}]
    foreach k {0 1} {
        set y_bar [expr {$y_ring + 1.79 - 0.98 * $k}]
        rect m2 $pad_x [expr {$y_bar - 0.28}] [expr {$pad_x + 0.37}] [expr {$y_bar + 0.28}]
        rect m2 $east [expr {$y_bar - 0.28}] [expr {$east + 0.37}] [expr {$y_bar + 0.28}]
    }
}

# take Xrtb's west pad down to tb and Xrta's east pad up to ta_s
rect m2 $pad_x [expr {[dict get $rows tb] - 0.28}] [expr {$pad_x + 0.37}] [dict get $rows tb_s]
rect m2 $timer_east [dict get $rows ta] [expr {$timer_east + 0.37}] [expr {[dict get $rows ta_s] + 0.28}]
foreach {net x} [list ta $pad_x tb $pad_x h $pad_x ta_s $timer_east tb_s $timer_east] {
    set y [dict get $rows $net]
    rect via2 [expr {$x + 0.085}] [expr {$y - 0.1}] [expr {$x + 0.285}] [expr {$y + 0.1}]
}

# join the bars of Xrh at the east end and tie its pgnd end to the ring
set east [expr {$x_res + $held_length + 1.045}]
set y_bar [dict get $rows h]
rect m2 $east $y_bar [expr {$east + 0.37}] [expr {$y_bar + 0.98}]
rect m1 [expr {$east + 0.04}] $y_bar [expr {$east + 0.33}] [expr {$y_bar + 0.98}]
set y_bar [dict get $rows h_pgnd]
rect m1 $x_res [expr {$y_bar - 0.15}] [expr {$pad_x + 0.33}] [expr {$y_bar + 0.15}]

# tie the resistor rings to each other and to the NMOS rings below
foreach k {2 5} {
    set x [lindex $x_sense $k]
    set n_top [expr {$y_n + [lindex $sense_columns $k 1] + 1.55}]
    rect m1 [expr {$x - 0.08}] [expr {$n_top - 0.08}] [expr {$x + 0.22}] [expr {$y_timer_ring + 0.08}]
}
foreach x {5.0 10.0} {
    rect m1 $x [expr {$y_timer_ring + 2.52}] [expr {$x + 0.3}] [expr {$y_held + 0.08}]
}

# drop the capacitors' bottom plates onto the pgnd rail and their top plates
# onto their tracks
foreach {name x size net drop} $caps {
    rect via4 [expr {$x + 0.2}] 0.2 [expr {$x + $size + 1.0}] [expr {$y_n - 0.4}]
    plate_drop $drop 1.1 [dict get $tracks $net]
}

# hold from XMi3n, XMi3p and the header's gate to its pin on the east edge
# XMi3n's drain band reaches down to the hold track, and XMi3p's runs east
# into the Metal3 line on the header's gate bar.
puts "pa_driver: routing hold"
set n_span [n_drain $y_n 4.5]
foreach k [strips 0 4] {
    set xs [strip_x $x_hold $k]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $n_span 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $n_span 1] - 0.05}]
}
rect m3 [expr {$x_hold + 0.31}] [lindex $hold_track 0] [expr {$x_hold + 2.75}] [lindex $n_span 1]
set p_span [p_drain [expr {$y_pt - 5.55}] 4]
foreach k [strips 0 8] {
    set xs [strip_x $x_hold $k]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $p_span 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $p_span 1] - 0.05}]
}
rect m3 [expr {$x_hold + 0.31}] [lindex $p_span 0] [expr {$x_header + 0.8}] [lindex $p_span 1]
rect m3 [expr {$x_hold + 0.31}] [lindex $hold_track 0] $right [lindex $hold_track 1]

# widen the header's gate bar and run Metal3 along it
rect m2 [expr {$x_header + 0.3}] [expr {$y_header + 0.51}] [expr {$x_header + 0.795}] [expr {$y_header + 20.91}]
rect via2 [expr {$x_header + 0.35}] [expr {$y_header + 0.6}] [expr {$x_header + 0.75}] [expr {$y_header + 20.8}]
rect m3 [expr {$x_header + 0.3}] [lindex $hold_track 0] [expr {$x_header + 0.8}] [expr {$y_header + 20.91}]

# XMn1h's gate bar up to Metal4 and down to the hold track
set n1h_bar [expr {$y_short + 4.755}]
rect m2 [expr {$x_1h + 0.51}] $n1h_bar [expr {$x_1h + 1.53}] [expr {$n1h_bar + 0.5}]
rect m3 [expr {$x_1h + 0.55}] [expr {$n1h_bar + 0.05}] [expr {$x_1h + 1.49}] [expr {$n1h_bar + 0.5}]
rect via2 [expr {$x_1h + 0.6}] [expr {$n1h_bar + 0.1}] [expr {$x_1h + 1.44}] [expr {$n1h_bar + 0.45}]
rect via3 [expr {$x_1h + 0.85}] [expr {$n1h_bar + 0.1}] [expr {$x_1h + 1.19}] [expr {$n1h_bar + 0.45}]
rect m4 [expr {$x_1h + 0.8}] [lindex $hold_track 0] [expr {$x_1h + 1.24}] [expr {$n1h_bar + 0.5}]
rect via3 [expr {$x_1h + 0.85}] [expr {[lindex $hold_track 0] + 0.1}] [expr {$x_1h + 1.19}] [expr {[lindex $hold_track 1] - 0.1}]

# header
# Its sources reach the vdd rail through a Metal3 band over the east halves
# of the strips, and its drains (p1) collect on a Metal3 band over the west
# halves, which a Metal4 bridge takes over the source band to XMp1.
puts "pa_driver: routing the header and the first stage"
for {set j 0} {$j <= 20} {incr j} {
    set ys [expr {$y_header + 0.51 + 1.02 * $j}]
    rect via2 [expr {$x_header + 1.2}] [expr {$ys - 0.1}] [expr {$x_header + 4.55}] [expr {$ys + 0.1}]
}
for {set j 0} {$j < 20} {incr j} {
    set ys [expr {$y_header + 1.02 + 1.02 * $j}]
    rect via2 [expr {$x_header + 5.2}] [expr {$ys - 0.1}] [expr {$x_header + 8.55}] [expr {$ys + 0.1}]
    rect m1 [expr {$x_header + 8.75}] [expr {$ys - 0.13}] [expr {$x_header + $header_width}] [expr {$ys + 0.13}]
}
rect m3 [expr {$x_header + 1.1}] [expr {$y_header + 0.3}] [expr {$x_header + 4.6}] [expr {$y_header + 21.1}]
rect m3 [expr {$x_header + 5.1}] [expr {$y_header + 0.8}] [expr {$x_header + 8.65}] [expr {$y_pt + 0.8}]

# XMp1's drains (mid) on the lower half of its strips, its sources (p1) on
# the upper half. Both bands are wider than 0.39 um and run 6.1 um side by
# side, so they stand 0.29 um apart, clear of the 0.24 um of the kit's M3.e.
set mid_band [list [expr {$y_p + 1.1}] [expr {$y_p + 2.75}]]
set p1_band [list [expr {$y_p + 3.04}] [expr {$y_p + 4.65}]]
for {set k 0} {$k <= 11} {incr k} {
    set xs [strip_x $x_1 $k]
    set band [expr {$k % 2 ? $p1_band : $mid_band}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $band 0] + 0.07}] [expr {$xs + 0.1}] [expr {[lindex $band 1] - 0.1}]
}
rect m3 [expr {$x_1 + 0.3}] [lindex $p1_band 0] [expr {$x_1 + 6.4}] [lindex $p1_band 1]
rect m4 [expr {$x_header + 1.2}] [lindex $p1_band 0] [expr {$x_1 + 6.4}] [lindex $p1_band 1]
foreach {x1 x2} [list [expr {$x_header + 1.2}] [expr {$x_header + 4.5}] [expr {$x_1 + 0.4}] [expr {$x_1 + 6.3}]] {
    rect via3 $x1 [expr {[lindex $p1_band 0] + 0.1}] $x2 [expr {[lindex $p1_band 1] - 0.1}]
}

# the first stage's NMOS drains onto their band
set n_band [list [expr {$y_short + 0.9}] [expr {$y_short + 4.45}]]
ties_down $x_1 $y_short [strips 1 6]
ties_down $x_1h $y_short {1}
foreach {x last} [list $x_1 6 $x_1h 2] {
    foreach k [strips 0 $last] {
        set xs [strip_x $x $k]
        rect via2 [expr {$xs - 0.1}] [lindex $n_band 0] [expr {$xs + 0.1}] [lindex $n_band 1]
    }
}
rect m3 [expr {$x_1 + 0.3}] [lindex $n_band 0] $x_mid [lindex $n_band 1]
rect m3 [expr {$x_1 + 0.3}] [lindex $mid_band 0] $x_mid [lindex $mid_band 1]

# join the first stage's gate bars across the gap
rect m2 [expr {$x_1 + 0.51}] [expr {$y_short + 4.8}] [expr {$x_1 + 3.57}] [expr {$y_p + 0.75}]
rect m2 [expr {$x_1 + 0.51}] [expr {$y_p + 0.3}] [expr {$x_1 + 6.12}] [expr {$y_p + 0.795}]
rect via2 [expr {$x_1 + 0.61}] [expr {[lindex $signal_track 0] + 0.1}] [expr {$x_1 + 3.47}] [expr {[lindex $signal_track 1] - 0.1}]

# input: west track over the sense gap, a Metal4 bridge over the header and
# the gap track into the first stage's gate join
rect m4 [expr {$x_header - 1.2}] [lindex $signal_track 0] [expr {$x_1 - 0.3}] [lindex $in_track 1]
rect via3 [expr {$x_header - 1.1}] [expr {[lindex $in_track 0] + 0.1}] [expr {$x_header - 0.7}] [expr {[lindex $in_track 1] - 0.1}]
rect via3 [expr {$x_1 - 0.9}] [expr {[lindex $signal_track 0] + 0.1}] [expr {$x_1 - 0.4}] [expr {[lindex $signal_track 1] - 0.1}]
rect m3 [expr {$x_1 - 1.0}] [lindex $signal_track 0] [expr {$x_1 + 3.57}] [lindex $signal_track 1]

# second stage
puts "pa_driver: routing the second stage"
set finger 8
set ring_height [expr {$finger + 1.55}]
set n_band2 [list [expr {$y_n + 0.9}] [expr {$y_n + $finger + 0.45}]]
set p_band2 [list [expr {$y_p + 1.1}] [expr {$y_p + $finger + 0.65}]]

# sources to the guard rings
ties_down $x_2 $y_n [strips 1 24]
ties_up $x_2 $y_p $ring_height [strips 1 28]

# drains up to the metal3 bands, which run east to the strap
foreach k [strips 0 24] {
    set xs [strip_x $x_2 $k]
    rect via2 [expr {$xs - 0.1}] [lindex $n_band2 0] [expr {$xs + 0.1}] [lindex $n_band2 1]
}
foreach k [strips 0 28] {
    set xs [strip_x $x_2 $k]
    rect via2 [expr {$xs - 0.1}] [lindex $p_band2 0] [expr {$xs + 0.1}] [lindex $p_band2 1]
}
rect m3 [expr {$x_2 + 0.3}] [lindex $n_band2 0] $x_out [lindex $n_band2 1]
rect m3 [expr {$x_2 + 0.3}] [lindex $p_band2 0] $x_out [lindex $p_band2 1]

# join the gate bars across the gap
# The PMOS bar is widened over its whole length, so the join leaves no
# notch beside the generator's via landings on the bar.
set n_width [expr {1.02 + 24 * 0.51}]
set p_width [expr {1.02 + 28 * 0.51}]
rect m2 [expr {$x_2 + 0.51}] [expr {$y_n + $ring_height - 0.75}] [expr {$x_2 + $n_width - 0.51}] [expr {$y_p + 0.75}]
rect m2 [expr {$x_2 + 0.51}] [expr {$y_p + 0.3}] [expr {$x_2 + $p_width - 0.51}] [expr {$y_p + 0.795}]
rect via2 [expr {$x_2 + 0.61}] [expr {[lindex $signal_track 0] + 0.1}] [expr {$x_2 + $n_width - 0.61}] [expr {[lindex $signal_track 1] - 0.1}]

# mid: join east of the first stage, then the gap track to the second stage's gates
rect m3 $x_mid [lindex $n_band 0] [expr {$x_mid + 1.0}] [lindex $mid_band 1]
rect m3 $x_mid [lindex $signal_track 0] [expr {$x_2 + 13.26 - 0.51}] [lindex $signal_track 1]

# output: metal4 over both bands, strap on the east edge
puts "pa_driver: drawing the output strap"
set out_bottom [expr {$y_n + 0.9}]
set out_top [expr {$y_p + 8.65}]
foreach band [list [list $out_bottom [expr {$y_n + 8.45}]] [list [expr {$y_p + 1.1}] $out_top]] {
    lassign $band y1 y2
    rect m4 [expr {$x_2 + 0.3}] $y1 $right $y2
    rect via3 [expr {$x_2 + 0.4}] [expr {$y1 + 0.1}] [expr {$x_out - 0.1}] [expr {$y2 - 0.1}]
}
foreach layer {m3 m4 m5} {
    rect $layer $x_out $out_bottom $right $out_top
}
rect via4 [expr {$x_out + 0.1}] [expr {$out_bottom + 0.1}] [expr {$right - 0.1}] [expr {$out_top - 0.1}]

# place the implant cell
box 0um 0um 0um 0um
getcell pa_driver_implants child 0 0 parent 0 0

# ports and the inner nets
puts "pa_driver: labelling the ports"
pin in metal3 0 [lindex $in_track 0] 1.0 [lindex $in_track 1]
pin out metal3 [expr {$right - 1.0}] $out_bottom $right $out_top
pin hold metal3 [expr {$right - 1.0}] [lindex $hold_track 0] $right [lindex $hold_track 1]
pin vdd metal4 [expr {$right - 6.0}] [expr {$y_pt + 0.3}] $right $top
pin pgnd metal4 [expr {$right - 6.0}] 0 $right [expr {$y_n - 0.3}]
port in index 1
port out index 2
port hold index 3
port vdd index 4
port pgnd index 5
tag mid metal3 [expr {$x_mid + 0.1}] [lindex $signal_track 0] [expr {$x_mid + 0.9}] [lindex $signal_track 1]
tag p1 metal4 [expr {$x_header + $header_width + 0.1}] [lindex $p1_band 0] [expr {$x_1 - 0.1}] [lindex $p1_band 1]
foreach {net x} {sense 5.0 ta 5.0 tb 5.0 h 5.0 trip_b 15.5} {
    set y [dict get $tracks $net]
    tag $net metal3 $x [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
}

puts "pa_driver: writing pa_driver.gds"
gds write pa_driver.gds
quit -noprompt
