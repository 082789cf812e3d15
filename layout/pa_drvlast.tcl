# Last driver stage layout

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

# Each generated device is placed with its guard ring's lower-left contact
# centre at the given point. The offsets below are those of the kit's
# generator for these sizes, so the script stays valid only while the
# generator keeps its geometry.
# The guard ring is set 0.5 um out from the core, because at the generator's
# own distance the ring's implant comes within 0.3 um of the gate on the side
# without a gate contact (pSD.i, pSD.j).
proc device {type name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params conn_gates 1 guard 1 \
        viagate 100 doports 0 set_y_to_guard 0.5
}

# strip k of a device at x, pitch l + 0.38
proc strip_x {x pitch k} {
    return [expr {$x + 0.51 + $k * $pitch}]
}

load pa_drvlast
box 0um 0um 0um 0um

# geometry
set inv_pitch 0.51
set inv_width [expr {1.02 + 44 * $inv_pitch}]
set dec_pitch 1.38
set dec_width [expr {1.02 + 200 * $dec_pitch}]
set nmos_height 5.55
set pmos_height 9.55
set dec_height 11.55

set x_n2 [expr {$dec_width - $inv_width}]
set x_n1 [expr {$x_n2 - $inv_width - 3.0}]
set y_dec1 2.2
set dec_step [expr {$dec_height + 4.7}]
set y_dec2 [expr {$y_dec1 + $dec_step}]
set y_n [expr {$y_dec2 + $dec_height + 2.3}]
set y_p [expr {$y_n + $nmos_height + 3.0}]
set y_dec3 [expr {$y_p + $pmos_height + 2.5}]
set y_dec4 [expr {$y_dec3 + $dec_step}]
set y_dec5 [expr {$y_dec4 + $dec_step}]
set x_right [expr {$dec_width + 5.0}]

# decoupling rows
# Gate bar at the bottom so that its rail faces the row below, and the source
# and drain strips run up to the guard ring, which is pgnd.
set decaps {Xdec1 Xdec2 Xdec3 Xdec4 Xdec5}
set dec_rows [list $y_dec1 $y_dec2 $y_dec3 $y_dec4 $y_dec5]
foreach name $decaps y $dec_rows {
    device sg13_lv_nmos $name 0 $y {w 10 l 1 nf 200 topc 0 botc 1 viasrc 0 viadrn 0 viagt 100}
}

# inverter halves
foreach pair {{XMn1 XMp1} {XMn2 XMp2}} x [list $x_n1 $x_n2] {
    device sg13_lv_nmos [lindex $pair 0] $x $y_n {w 4 l 0.13 nf 44 topc 1 botc 0 viasrc 0 viadrn 100 viagb 100}
    device sg13_lv_pmos [lindex $pair 1] $x $y_p {w 8 l 0.13 nf 44 topc 0 botc 1 viasrc 0 viadrn 100 viagt 100}
}
box 0um 0um 0um 0um

# tie decoupling strips to the guard ring
foreach y $dec_rows {
    for {set k 0} {$k <= 200} {incr k} {
        set xs [strip_x 0 $dec_pitch $k]
        rect m1 [expr {$xs - 0.13}] [expr {$y + 10.7}] [expr {$xs + 0.13}] [expr {$y + $dec_height}]
    }
}

# decoupling rails
# The vdd rail is the gate bar carried down across the bottom guard ring,
# which has no metal2 of its own. The pgnd rail sits on the top guard ring.
foreach y $dec_rows {
    set yt [expr {$y + $dec_height}]
    rect m2 0 [expr {$y - 2.2}] $dec_width [expr {$y + 0.75}]
    rect m3 0 [expr {$y - 2.2}] $dec_width [expr {$y - 0.3}]
    rect via2 0.1 [expr {$y - 2.1}] [expr {$dec_width - 0.1}] [expr {$y - 0.4}]
    rect m2 0 [expr {$yt - 0.14}] $dec_width [expr {$yt + 2.0}]
    rect m3 0 [expr {$yt + 0.2}] $dec_width [expr {$yt + 2.0}]
    rect via2 0.1 [expr {$yt + 0.3}] [expr {$dec_width - 0.1}] [expr {$yt + 1.9}]
}

# join the inverter's guard rings to the shared rails
rect m2 [expr {$x_n1 - 0.2}] [expr {$y_dec2 + $dec_height + 1.9}] $dec_width [expr {$y_n + 0.145}]
rect m2 [expr {$x_n1 - 0.2}] [expr {$y_p + $pmos_height - 0.14}] $dec_width [expr {$y_dec3 - 2.0}]

foreach x [list $x_n1 $x_n2] {
    # sources to the guard rings
    for {set k 1} {$k < 44} {incr k 2} {
        set xs [strip_x $x $inv_pitch $k]
        rect m1 [expr {$xs - 0.13}] $y_n [expr {$xs + 0.13}] [expr {$y_n + 0.8}]
        rect m1 [expr {$xs - 0.13}] [expr {$y_p + 8.75}] [expr {$xs + 0.13}] [expr {$y_p + $pmos_height}]
    }

    # drains up to the metal3 bands
    for {set k 0} {$k <= 44} {incr k 2} {
        set xs [strip_x $x $inv_pitch $k]
        rect via2 [expr {$xs - 0.1}] [expr {$y_n + 0.9}] [expr {$xs + 0.1}] [expr {$y_n + 4.45}]
        rect via2 [expr {$xs - 0.1}] [expr {$y_p + 1.1}] [expr {$xs + 0.1}] [expr {$y_p + 8.65}]
    }
    rect m3 [expr {$x + 0.3}] [expr {$y_n + 0.9}] [expr {$x + $inv_width - 0.3}] [expr {$y_n + 4.45}]
    rect m3 [expr {$x + 0.3}] [expr {$y_p + 1.1}] [expr {$x + $inv_width - 0.3}] [expr {$y_p + 8.65}]
    rect via3 [expr {$x + 0.4}] [expr {$y_n + 1.0}] [expr {$x + $inv_width - 0.4}] [expr {$y_n + 4.35}]
    rect via3 [expr {$x + 0.4}] [expr {$y_p + 1.2}] [expr {$x + $inv_width - 0.4}] [expr {$y_p + 8.55}]

    # gate bars joined across the gap between the rows
    rect m2 [expr {$x + 0.51}] [expr {$y_n + 4.8}] [expr {$x + $inv_width - 0.51}] [expr {$y_p + 0.75}]
    rect via2 [expr {$x + 0.61}] [expr {$y_n + $nmos_height + 0.3}] [expr {$x + $inv_width - 0.61}] [expr {$y_p - 0.3}]
}

# input wire to the left edge
rect m3 0 [expr {$y_n + $nmos_height + 0.2}] [expr {$x_n2 + $inv_width - 0.51}] [expr {$y_p - 0.2}]

# output plate on metal4 and metal5, out to the right edge
# Metal4 to metal5 vias stay off the drain bands. Where they stacked on the
# bands' vias, LVS found one half of the output unconnected.
set out_bottom [expr {$y_n + 0.9}]
set out_top [expr {$y_p + 8.65}]
rect m4 [expr {$x_n1 + 0.3}] $out_bottom $x_right $out_top
rect m5 [expr {$x_n1 + 0.3}] $out_bottom $x_right $out_top
rect via4 [expr {$x_n1 + 0.4}] [expr {$y_n + 4.55}] [expr {$x_right - 0.1}] [expr {$y_p + 1.0}]
rect via4 [expr {$dec_width + 0.2}] [expr {$out_bottom + 0.1}] [expr {$x_right - 0.1}] [expr {$out_top - 0.1}]

# metal4 straps across the rows, vdd and pgnd in turn
set vdd_rails {}
set pgnd_rails {}
foreach y $dec_rows {
    lappend vdd_rails [list [expr {$y - 2.2}] [expr {$y - 0.3}]]
    lappend pgnd_rails [list [expr {$y + $dec_height + 0.2}] [expr {$y + $dec_height + 2.0}]]
}
set top [expr {$y_dec5 + $dec_height + 2.0}]
set bottom [expr {$y_dec1 - 2.2}]
set strap_pitch 10.0
set strap_width 4.0
for {set index 0} {$index < 22} {incr index} {
    set x1 [expr {2.0 + $index * $strap_pitch}]
    set x2 [expr {$x1 + $strap_width}]
    rect m4 $x1 $bottom $x2 $top
    if {$index % 2 == 0} {
        set rails $pgnd_rails
    } else {
        set rails $vdd_rails
    }
    foreach rail $rails {
        rect via3 [expr {$x1 + 0.1}] [expr {[lindex $rail 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $rail 1] - 0.1}]
    }
}

# ports
pin in m3 0 [expr {$y_n + $nmos_height + 0.2}] 1.0 [expr {$y_p - 0.2}]
pin out m5 [expr {$x_right - 1.0}] $out_bottom $x_right $out_top
pin pgnd m4 2.0 $bottom 6.0 $top
pin vdd m4 12.0 $bottom 16.0 $top

gds write pa_drvlast.gds
quit -noprompt
