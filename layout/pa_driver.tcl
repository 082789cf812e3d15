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

# columns
set x_1 1.2
set x_mid [expr {$x_1 + 6.12 + 0.4}]
set x_2 [expr {$x_mid + 1.4}]
set x_out [expr {$x_2 + 15.3 + 0.5}]
set right [expr {$x_out + 3.0}]

# the first stage's short devices sit against the gap
set y_short [expr {$y_nt - 5.55}]

load pa_driver
box 0um 0um 0um 0um

# place the inverters in signal order, gate bars on the gap
puts "pa_driver: placing the transistors"
device sg13_lv_nmos XMn1 $x_1 $y_short {w 4 l 0.13 nf 9 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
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

# strap the first stage's rings to the rails
rect m2 [expr {$x_1 + 0.1}] $y_n [expr {$x_1 + 5.51}] [expr {$y_short + 0.145}]
rect m2 [expr {$x_1 + 0.1}] [expr {$y_p + 5.55 - 0.145}] [expr {$x_1 + 6.02}] $y_pt

# inverters
puts "pa_driver: routing the inverters"
set stages [list \
    [list $x_1 $y_short 9 $x_1 $y_p 10 4 $x_mid] \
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

# input: gap track from the west edge to the first stage's gate join
puts "pa_driver: routing the input and mid"
rect m3 0 [lindex $signal_track 0] [expr {$x_1 + 5.1}] [lindex $signal_track 1]

# mid: join east of the first stage, then the gap track to the second stage's gates
rect m3 $x_mid [expr {$y_short + 0.9}] [expr {$x_mid + 1.0}] [expr {$y_p + 4.65}]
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

# ports and the inner net
puts "pa_driver: labelling the ports"
pin in metal3 0 [lindex $signal_track 0] 1.0 [lindex $signal_track 1]
pin out metal3 [expr {$right - 1.0}] $out_bottom $right $out_top
pin vdd metal4 [expr {$right - 6.0}] [expr {$y_pt + 0.3}] $right $top
pin pgnd metal4 [expr {$right - 6.0}] 0 $right [expr {$y_n - 0.3}]
port in index 1
port out index 2
port vdd index 3
port pgnd index 4
tag mid metal3 [expr {$x_mid + 0.1}] [lindex $signal_track 0] [expr {$x_mid + 0.9}] [lindex $signal_track 1]

puts "pa_driver: writing pa_driver.gds"
gds write pa_driver.gds
quit -noprompt
