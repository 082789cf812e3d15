# Driver gain stage and tapered stages layout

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

# rows
# Every inverter has its NMOS in the lower row and its PMOS in the upper row,
# with both gate bars facing the gap between them. The small enable and
# feedback devices sit on the rails instead and reach the gap on Metal2.
set rail 3.2
set y_n $rail
set y_nt [expr {$y_n + 9.55}]
set gap 3.4
set y_p [expr {$y_nt + $gap}]
set y_pt [expr {$y_p + 9.55}]
set top [expr {$y_pt + $rail}]

# gap tracks on metal3
set en_track [list [expr {$y_nt + 0.3}] [expr {$y_nt + 0.8}]]
set signal_track [list [expr {$y_nt + 1.15}] [expr {$y_nt + 2.15}]]
set en_b_track [list [expr {$y_nt + 2.5}] [expr {$y_nt + 3.0}]]

# columns
set mim_size 20.0
set mim_plate [expr {$mim_size + 1.2}]
set y_mim [expr {($top - $mim_plate) / 2.0}]
set x_enable [expr {$mim_plate + 1.2}]
set x_off [expr {$x_enable + 1.53 + 0.8}]
set x_tg [expr {$x_off + 1.53 + 1.2}]
set x_res [expr {$x_tg + 1.53 + 1.2}]
set x_pa $x_res
set x_na [expr {$x_res + 1.62 + 0.8}]
set x_stack1 [expr {$x_na + 0.275}]
set x_stack2 [expr {$x_stack1 + 2.0}]
set x_amp [expr {$x_pa + 6.12 + 0.4}]
set x_1 [expr {$x_amp + 1.4}]
set x_mid [expr {$x_1 + 6.12 + 0.4}]
set x_2 [expr {$x_mid + 1.4}]
set x_out [expr {$x_2 + 15.3 + 0.5}]
set right [expr {$x_out + 3.0}]

# verticals on metal2 beside the small devices
set x_en_b [expr {$x_enable - 0.7}]
set x_y [expr {$x_tg - 0.7}]
set x_fb [expr {$x_tg + 1.53 + 0.5}]

# heights of the short devices
set y_na [expr {$y_nt - 5.55}]
set y_enp [expr {$y_pt - 2.55}]
set y_fbp [expr {$y_pt - 5.55}]

# GDS layers that Magic leaves out of rhigh
# EXTBlock and nSD over the resistor's poly grown by 0.18 um, as the kit's
# own cell draws them.
set rhigh_block [list [expr {$x_res + 0.38}] [expr {$y_n + 0.38}] [expr {$x_res + 1.24}] [expr {$y_n + 7.60}]]
puts "pa_driver: writing the resistor implant cell"
write_gds_cell pa_driver_implants.gds pa_driver_implants [list \
    [list 111 0 {*}$rhigh_block] \
    [list 7 0 {*}$rhigh_block]]
gds readonly true
gds read pa_driver_implants.gds

load pa_driver
box 0um 0um 0um 0um

# place the coupling MIM on the input edge
puts "pa_driver: placing the coupling MIM"
box 0um ${y_mim}um 0um ${y_mim}um
magic::gencell sg13g2::cap_cmim Xcc w $mim_size l $mim_size wmax 75 lmax 75 doports 0

# place the enable inverter, hold-off device and feedback switch on the rails
puts "pa_driver: placing the transistors and the feedback resistor"
device sg13_lv_nmos XMenn $x_enable $y_n {w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagb 100}
device sg13_lv_pmos XMenp $x_enable $y_enp {w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
device sg13_lv_nmos XMoff $x_off $y_n {w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_nmos XMfbn $x_tg $y_n {w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 100 viadrn 100 viagb 100}
device sg13_lv_pmos XMfbp $x_tg $y_fbp {w 4 l 0.13 nf 1 topc 0 botc 1 viasrc 100 viadrn 100 viagt 100}
box ${x_res}um ${y_n}um ${x_res}um ${y_n}um
magic::gencell sg13g2::rhigh Xfb w 0.5 l 6 bar 0 guard 1 viagb 100 doports 0

# place the inverters in signal order, gate bars on the gap
device sg13_lv_nmos XMna $x_na $y_na {w 4 l 0.13 nf 3 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_pmos XMpa $x_pa $y_p {w 4 l 0.13 nf 10 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
device sg13_lv_nmos XMn1 $x_1 $y_na {w 4 l 0.13 nf 9 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_pmos XMp1 $x_1 $y_p {w 4 l 0.13 nf 10 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
device sg13_lv_nmos XMn2 $x_2 $y_n {w 8 l 0.13 nf 24 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
device sg13_lv_pmos XMp2 $x_2 $y_p {w 8 l 0.13 nf 28 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
box 0um 0um 0um 0um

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

# strap the short inverters' rings to the rails
foreach x [list $x_na $x_1] width {2.55 5.61} {
    rect m2 [expr {$x + 0.1}] $y_n [expr {$x + $width - 0.1}] [expr {$y_na + 0.145}]
}
foreach x [list $x_pa $x_1] {
    rect m2 [expr {$x + 0.1}] [expr {$y_p + 5.55 - 0.145}] [expr {$x + 6.02}] $y_pt
}

# join the feedback PMOS's n-well to the gain stage's (NW.b)
rect nwell [expr {$x_tg + 1.9}] [expr {$y_fbp - 0.46}] [expr {$x_pa + 0.1}] [expr {$y_p + 5.55 + 0.46}]

# take y on TopMetal1 from the MIM's top plate to a stack over the gain stage's gates
# TopVia1 stays 0.42 um inside TopMetal1, hence the 0.32 um inset of its area.
puts "pa_driver: routing the input node"
set tab_bottom [expr {[lindex $signal_track 0] - 0.45}]
set tab_top [expr {[lindex $signal_track 1] + 0.45}]
rect metal6 [expr {$mim_plate - 1.8}] $tab_bottom $x_stack2 $tab_top
foreach layer {m4 m5} {
    rect $layer $x_stack1 $tab_bottom $x_stack2 $tab_top
}
rect via5 [expr {$x_stack1 + 0.32}] [expr {$tab_bottom + 0.32}] [expr {$x_stack2 - 0.32}] [expr {$tab_top - 0.32}]
rect via4 [expr {$x_stack1 + 0.1}] [expr {$tab_bottom + 0.1}] [expr {$x_stack2 - 0.1}] [expr {$tab_top - 0.1}]
rect via3 [expr {$x_stack1 + 0.1}] [expr {[lindex $signal_track 0] + 0.1}] [expr {$x_stack2 - 0.1}] [expr {[lindex $signal_track 1] - 0.1}]
rect m3 $x_y [lindex $signal_track 0] $x_stack2 [lindex $signal_track 1]

# enable and its complement
puts "pa_driver: routing the enable"
rect m3 0 [lindex $en_track 0] [expr {$x_tg + 1.02}] [lindex $en_track 1]
rect m3 $x_en_b [lindex $en_b_track 0] [expr {$x_tg + 1.02}] [lindex $en_b_track 1]

# enable inverter: gates joined across the gap onto en
rect m2 [expr {$x_enable + 0.51}] [expr {$y_n + 1.4}] [expr {$x_enable + 1.02}] [expr {$y_enp + 0.65}]
rect via2 [expr {$x_enable + 0.56}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x_enable + 0.97}] [expr {[lindex $en_track 1] - 0.1}]

# enable inverter: drains out west to the en_b column
# The small NMOS has no generator via on its drain, because the generator's
# Metal2 there comes within 0.11 um of the gate bar. Its own via sits lower.
ties_down $x_enable $y_n {1}
ties_up $x_enable $y_enp 2.55 {1}
set xs [strip_x $x_enable 0]
rect via1 [expr {$xs - 0.1}] [expr {$y_n + 0.83}] [expr {$xs + 0.1}] [expr {$y_n + 1.03}]
rect m2 $x_en_b [expr {$y_n + 0.83}] [expr {$xs + 0.15}] [expr {$y_n + 1.03}]
rect m2 $x_en_b [expr {$y_enp + 1.15}] [expr {$xs + 0.1}] [expr {$y_enp + 1.45}]
rect m2 $x_en_b [expr {$y_n + 0.83}] [expr {$x_en_b + 0.2}] [expr {$y_enp + 1.45}]
rect via2 $x_en_b [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x_en_b + 0.2}] [expr {[lindex $en_b_track 1] - 0.1}]

# hold-off device: drain east to the y column, gate up to en_b
ties_down $x_off $y_n {1}
set xs [strip_x $x_off 0]
rect m2 [expr {$xs - 0.1}] [expr {$y_n + 1.2}] [expr {$x_y + 0.2}] [expr {$y_n + 1.6}]
rect m2 [expr {$x_off + 0.51}] [expr {$y_n + 2.8}] [expr {$x_off + 1.02}] [lindex $en_b_track 1]
rect via2 [expr {$x_off + 0.56}] [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x_off + 0.97}] [expr {[lindex $en_b_track 1] - 0.1}]

# feedback switch: y strips west, fb strips east
# The NMOS gate rises to en and the PMOS gate falls to en_b.
puts "pa_driver: routing the feedback switch and resistor"
foreach y [list [expr {$y_n + 2.0}] [expr {$y_fbp + 2.6}]] {
    rect m2 $x_y $y [expr {[strip_x $x_tg 0] + 0.1}] [expr {$y + 0.4}]
    rect m2 [expr {[strip_x $x_tg 1] - 0.1}] $y [expr {$x_fb + 0.2}] [expr {$y + 0.4}]
}
rect m2 $x_y [expr {$y_n + 1.2}] [expr {$x_y + 0.2}] [expr {$y_fbp + 3.0}]
rect via2 $x_y [expr {[lindex $signal_track 0] + 0.2}] [expr {$x_y + 0.2}] [expr {[lindex $signal_track 1] - 0.2}]
rect m2 [expr {$x_tg + 0.51}] [expr {$y_n + 4.8}] [expr {$x_tg + 1.02}] [lindex $en_track 1]
rect via2 [expr {$x_tg + 0.56}] [expr {[lindex $en_track 0] + 0.1}] [expr {$x_tg + 0.97}] [expr {[lindex $en_track 1] - 0.1}]
rect m2 [expr {$x_tg + 0.51}] [lindex $en_b_track 0] [expr {$x_tg + 1.02}] [expr {$y_fbp + 0.75}]
rect via2 [expr {$x_tg + 0.56}] [expr {[lindex $en_b_track 0] + 0.1}] [expr {$x_tg + 0.97}] [expr {[lindex $en_b_track 1] - 0.1}]

# run the fb column down to the resistor's lower head
set head_x1 [expr {$x_res + 0.63}]
set head_x2 [expr {$x_res + 0.99}]
rect m2 $x_fb [expr {$y_n + 0.565}] [expr {$x_fb + 0.2}] [expr {$y_fbp + 3.0}]
rect m2 $x_fb [expr {$y_n + 0.565}] $head_x2 [expr {$y_n + 0.935}]

# drop the gain stage's NMOS drain band onto the resistor's upper head
rect m2 $head_x1 [expr {$y_n + 6.7}] $head_x2 [expr {$y_n + 7.415}]
rect via2 [expr {$x_res + 0.71}] [expr {$y_n + 6.8}] [expr {$x_res + 0.91}] [expr {$y_n + 7.3}]

# inverters
puts "pa_driver: routing the inverters"
set stages [list \
    [list $x_na $y_na 3 $x_pa $y_p 10 4 $x_amp] \
    [list $x_1 $y_na 9 $x_1 $y_p 10 4 $x_mid] \
    [list $x_2 $y_n 24 $x_2 $y_p 28 8 $x_out]]
foreach stage $stages {
    lassign $stage xn yn nfn xp yp nfp finger join
    set ring_height [expr {$finger + 1.55}]
    set n_band [list [expr {$yn + 0.9}] [expr {$yn + $finger + 0.45}]]
    set p_band [list [expr {$yp + 1.1}] [expr {$yp + $finger + 0.65}]]

    # sources to the guard rings
    set odd {}
    for {set k 1} {$k <= $nfn} {incr k 2} {
        lappend odd $k
    }
    ties_down $xn $yn $odd
    set odd {}
    for {set k 1} {$k <= $nfp} {incr k 2} {
        lappend odd $k
    }
    ties_up $xp $yp $ring_height $odd

    # drains up to the metal3 bands, which run east to the join
    for {set k 0} {$k <= $nfn} {incr k 2} {
        set xs [strip_x $xn $k]
        rect via2 [expr {$xs - 0.1}] [lindex $n_band 0] [expr {$xs + 0.1}] [lindex $n_band 1]
    }
    for {set k 0} {$k <= $nfp} {incr k 2} {
        set xs [strip_x $xp $k]
        rect via2 [expr {$xs - 0.1}] [lindex $p_band 0] [expr {$xs + 0.1}] [lindex $p_band 1]
    }
    rect m3 [expr {$xn + 0.3}] [lindex $n_band 0] $join [lindex $n_band 1]
    rect m3 [expr {$xp + 0.3}] [lindex $p_band 0] $join [lindex $p_band 1]

    # join the gate bars across the gap
    # The PMOS bar is widened over its whole length, so the join leaves no
    # notch beside the generator's via landings on the bar.
    set n_width [expr {1.02 + $nfn * 0.51}]
    set p_width [expr {1.02 + $nfp * 0.51}]
    rect m2 [expr {$xn + 0.51}] [expr {$yn + $ring_height - 0.75}] [expr {$xn + $n_width - 0.51}] [expr {$yp + 0.75}]
    rect m2 [expr {$xp + 0.51}] [expr {$yp + 0.3}] [expr {$xp + $p_width - 0.51}] [expr {$yp + 0.795}]
    rect via2 [expr {$xn + 0.61}] [expr {[lindex $signal_track 0] + 0.1}] [expr {$xn + $n_width - 0.61}] [expr {[lindex $signal_track 1] - 0.1}]
}

# extend the gain stage's NMOS band west over the resistor's upper head
rect m3 [expr {$x_res + 0.5}] [expr {$y_na + 0.9}] [expr {$x_na + 0.3}] [expr {$y_na + 4.45}]

# amp and mid: joins east of each stage, then the gap track to the next gates
foreach join [list $x_amp $x_mid] next [list $x_1 $x_2] width {5.61 13.26} {
    rect m3 $join [expr {$y_na + 0.9}] [expr {$join + 1.0}] [expr {$y_p + 4.65}]
    rect m3 $join [lindex $signal_track 0] [expr {$next + $width - 0.51}] [lindex $signal_track 1]
}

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

# place the resistor implants
box 0um 0um 0um 0um
getcell pa_driver_implants child 0 0 parent 0 0

# ports and inner nets
puts "pa_driver: labelling the ports"
set in_middle [expr {$y_mim + $mim_plate / 2.0}]
pin in metal5 0 [expr {$in_middle - 1.0}] 1.0 [expr {$in_middle + 1.0}]
pin out metal3 [expr {$right - 1.0}] $out_bottom $right $out_top
pin en metal3 0 [lindex $en_track 0] 1.0 [lindex $en_track 1]
pin vdd metal4 [expr {$right - 6.0}] [expr {$y_pt + 0.3}] $right $top
pin pgnd metal4 [expr {$right - 6.0}] 0 $right [expr {$y_n - 0.3}]
port in index 1
port out index 2
port en index 3
port vdd index 4
port pgnd index 5
tag y metal3 [expr {$x_y + 0.3}] [lindex $signal_track 0] [expr {$x_y + 1.1}] [lindex $signal_track 1]
tag amp metal3 [expr {$x_amp + 0.1}] [lindex $signal_track 0] [expr {$x_amp + 0.9}] [lindex $signal_track 1]
tag mid metal3 [expr {$x_mid + 0.1}] [lindex $signal_track 0] [expr {$x_mid + 0.9}] [lindex $signal_track 1]
tag en_b metal3 [expr {$x_off + 1.2}] [lindex $en_b_track 0] [expr {$x_off + 2.0}] [lindex $en_b_track 1]
tag fb metal2 $x_fb [expr {$y_n + 5.0}] [expr {$x_fb + 0.2}] [expr {$y_n + 6.0}]

puts "pa_driver: writing pa_driver.gds"
gds write pa_driver.gds
quit -noprompt
