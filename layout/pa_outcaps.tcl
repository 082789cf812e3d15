# Output network capacitors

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
# generator keeps its geometry. The guard ring is set 0.5 um out from the core
# to keep its implant 0.3 um from the gates (pSD.i, pSD.j).
proc device {type name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params conn_gates 1 guard 1 \
        viagate 100 doports 0 set_y_to_guard 0.5
}

# A MIM is placed with the lower-left corner of its Metal5 bottom plate at the
# given point. The generator clamps a cap_cmim to 30 um a side, so the limits
# are raised to the kit's 75 um. Both MIMs here stay far below its 5,625 um2.
proc mim {name x y size} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
}

load pa_outcaps
box 0um 0um 0um 0um

# geometry
set cs_size 36.0
set ct_size 21.65
set plate_margin 0.6
set top_margin 0.8
set cs_plate [expr {$cs_size + 2 * $plate_margin}]
set ct_plate [expr {$ct_size + 2 * $plate_margin}]
set mim_gap 3.0
set y_ct [expr {$cs_plate + $mim_gap}]

set fingers 100
set dec_pitch 1.38
set dec_width [expr {1.02 + $fingers * $dec_pitch}]
set dec_height 11.55
set dec_step [expr {$dec_height + 4.7}]
set x_dec [expr {$cs_plate + 6.0}]
set x_end [expr {$x_dec + $dec_width}]
set y_dec1 2.2

# MIMs in the west column, the series capacitor on the south edge
puts "pa_outcaps: placing the MIMs"
mim XCs 0 0 $cs_size
mim XCt 0 $y_ct $ct_size

# decoupling rows, two rows of 100 fingers for each device
# Gate bar at the bottom so that its rail faces the row below, and the source
# and drain strips run up to the guard ring, which is pgnd. LVS merges the two
# rows of a device, as it merges the two devices of the schematic.
puts "pa_outcaps: placing the decoupling rows"
set decaps {XCd1a XCd1b XCd2a XCd2b}
set dec_rows {}
for {set row 0} {$row < 4} {incr row} {
    lappend dec_rows [expr {$y_dec1 + $row * $dec_step}]
}
foreach name $decaps y $dec_rows {
    device sg13_lv_nmos $name $x_dec $y "w 10 l 1 nf $fingers topc 0 botc 1 viasrc 0 viadrn 0 viagt 100"
}
box 0um 0um 0um 0um

# tie decoupling strips to the guard ring
puts "pa_outcaps: wiring the rows and rails"
foreach y $dec_rows {
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x_dec + 0.51 + $k * $dec_pitch}]
        rect m1 [expr {$xs - 0.13}] [expr {$y + 10.7}] [expr {$xs + 0.13}] [expr {$y + $dec_height}]
    }
}

# row rails, vdrain on the gate bar below and pgnd on the guard ring above
foreach y $dec_rows {
    set yt [expr {$y + $dec_height}]
    rect m2 $x_dec [expr {$y - 2.2}] $x_end [expr {$y + 0.75}]
    rect m3 $x_dec [expr {$y - 2.2}] $x_end [expr {$y - 0.3}]
    rect via2 [expr {$x_dec + 0.1}] [expr {$y - 2.1}] [expr {$x_end - 0.1}] [expr {$y - 0.4}]
    rect m2 $x_dec [expr {$yt - 0.14}] $x_end [expr {$yt + 2.0}]
    rect m3 $x_dec [expr {$yt + 0.2}] $x_end [expr {$yt + 2.0}]
    rect via2 [expr {$x_dec + 0.1}] [expr {$yt + 0.3}] [expr {$x_end - 0.1}] [expr {$yt + 1.9}]
}

# top rails over the rows, vdrain on the south half and pgnd on the north half
# The rails are 28.65 um wide and run 139 um side by side, so they stand
# 5.2 um apart, clear of the 5 um of the kit's TM2.bR.
set bottom [expr {$y_dec1 - 2.2}]
set top [expr {[lindex $dec_rows end] + $dec_height + 2.0}]
set middle [expr {($bottom + $top) / 2.0}]
set rail_gap 5.2
set vdrain_rail [list [expr {$bottom + 1.0}] [expr {$middle - $rail_gap / 2.0}]]
set pgnd_rail [list [expr {$middle + $rail_gap / 2.0}] [expr {$top - 1.0}]]
foreach rail [list $vdrain_rail $pgnd_rail] {
    lassign $rail y1 y2
    rect m6 $x_dec $y1 $x_end $y2
    rect m7 $x_dec $y1 $x_end $y2
    rect via6 [expr {$x_dec + 0.36}] [expr {$y1 + 0.36}] [expr {$x_end - 0.36}] [expr {$y2 - 0.36}]
}

# metal4 straps across the rows, pgnd and vdrain in turn, each stacked up to its own top rail
set strap_pitch 10.0
set strap_width 4.0
set straps [expr {int(($dec_width - 2.0) / $strap_pitch) + 1}]
for {set index 0} {$index < $straps} {incr index} {
    set x1 [expr {$x_dec + 1.0 + $index * $strap_pitch}]
    set x2 [expr {$x1 + $strap_width}]
    rect m4 $x1 $bottom $x2 $top
    if {$index % 2 == 0} {
        set rail $pgnd_rail
        set row_rail [list [expr {$dec_height + 0.2}] [expr {$dec_height + 2.0}]]
    } else {
        set rail $vdrain_rail
        set row_rail {-2.2 -0.3}
    }
    foreach y $dec_rows {
        set y1 [expr {$y + [lindex $row_rail 0] + 0.1}]
        set y2 [expr {$y + [lindex $row_rail 1] - 0.1}]
        rect via3 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    }
    lassign $rail y1 y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
}

# drain tab from the series capacitor's top plate down to the south edge
set tab_width 20.0
set tab_x1 [expr {($cs_plate - $tab_width) / 2.0}]
set tab_x2 [expr {$tab_x1 + $tab_width}]
rect m6 $tab_x1 0 $tab_x2 [expr {$top_margin + 1.0}]

# rf_out tab from the trap capacitor's top plate out to the west edge
set ct_middle [expr {$y_ct + $ct_plate / 2.0}]
rect m6 0 [expr {$ct_middle - 5.0}] [expr {$top_margin + 1.0}] [expr {$ct_middle + 5.0}]

# ports
puts "pa_outcaps: labelling the ports"
set cs_middle [expr {$cs_plate / 2.0}]
pin drain m6 $tab_x1 0 $tab_x2 0.5
pin ns m5 0 [expr {$cs_middle - 1.0}] 0.5 [expr {$cs_middle + 1.0}]
pin rf_out m6 0 [expr {$ct_middle - 5.0}] 0.5 [expr {$ct_middle + 5.0}]
pin trap m5 0 [expr {$y_ct + 1.0}] 0.5 [expr {$y_ct + 3.0}]
pin vdrain m7 [expr {$x_end - 2.0}] [lindex $vdrain_rail 0] $x_end [lindex $vdrain_rail 1]
pin pgnd m7 [expr {$x_end - 2.0}] [lindex $pgnd_rail 0] $x_end [lindex $pgnd_rail 1]

gds write pa_outcaps.gds
quit -noprompt
