# Gate coupling and DC restorer layout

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

# A resistor is placed like a transistor. Its contact pads sit 0.565 um above
# its ring at the bottom and l + 1.345 um above it at the top.
proc resistor {type name x y length} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name w 0.5 l $length bar 0 guard 1 viagb 100 doports 0
}

# A MIM is placed with the lower-left corner of its Metal5 bottom plate at the
# given point. The generator clamps a cap_cmim to 30 um a side unless its
# limits are raised to the kit's 75 um.
proc mim {name x y size} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
}

# lengthen a resistor pad on Metal2 (M2.d) and drop Via2 on it
# The pad grows towards the body, so the Via2 keeps clear of the ring.
proc pad_via {x y bottom} {
    if {$bottom} {
        rect m2 [expr {$x + 0.63}] [expr {$y + 0.565}] [expr {$x + 0.99}] [expr {$y + 1.3}]
        rect via2 [expr {$x + 0.71}] [expr {$y + 0.7}] [expr {$x + 0.91}] [expr {$y + 1.2}]
    } else {
        rect m2 [expr {$x + 0.63}] [expr {$y - 0.735}] [expr {$x + 0.99}] $y
        rect via2 [expr {$x + 0.71}] [expr {$y - 0.6}] [expr {$x + 0.91}] [expr {$y - 0.1}]
    }
}

# stack vias from one metal to another over an area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        rect via$level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect m$to $x1 $y1 $x2 $y2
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

# set the geometry
# The coupling MIMs form a 2 x 2 array on the west, with their bottom plates
# (in) abutting on Metal5 and their top plates (gate) merged on TopMetal1. The
# restorer stands in a column on the east between the array and the supply
# spines. The gate strap leaves the array eastwards over the clamp row and the
# hold row.
set cc_size 70.0
set cc_plate [expr {$cc_size + 1.2}]
set array [expr {2 * $cc_plate}]
set x0 [expr {$array + 2.0}]
set pgnd_spine [list [expr {$x0 + 30.6}] [expr {$x0 + 32.6}]]
set vdd_spine [list [expr {$x0 + 33.6}] [expr {$x0 + 35.6}]]
set right [expr {$x0 + 36.0}]
set top $array
set strap_y1 37.2
set strap_y2 53.2
set in_y1 33.2
set in_y2 49.2

# rows of the restorer column
set x_clamp [expr {$x0 + 2.0}]
set x_pd [expr {$x0 + 20.0}]
set x_off [expr {$x0 + 22.8}]
set y_row1 38.4
set x_hold [expr {$x0 + 18.0}]
set y_hold 46.8
set x_rtop [expr {$x0 + 1.8}]
set x_ra [expr {$x0 + 4.2}]
set x_rb [expr {$x0 + 6.6}]
set x_rep [expr {$x0 + 9.2}]
set x_refoff [expr {$x0 + 24.6}]
set y_row2 55.4
set x_refen [expr {$x0 + 1.0}]
set y_refen [expr {$y_row2 + 12.5}]
set x_enp [expr {$x0 + 18.2}]
set x_enn [expr {$x0 + 21.6}]
set y_row3 [expr {$y_row2 + 13.5}]
set cref_size 32.0
set x_cref [expr {$x0 + 0.6}]

# routing channels
set trunk [list [expr {$x0 + 0.2}] [expr {$x0 + 1.2}]]
set en_b_track [list [expr {$x0 + 28.0}] [expr {$x0 + 28.4}]]
set hold_track [list [expr {$x0 + 28.8}] [expr {$x0 + 29.2}]]
set hold_riser [list [expr {$x0 + 12.0}] [expr {$x0 + 13.0}]]
set vdd_bus [list [expr {$y_refen - 0.25}] [expr {$y_refen + 0.25}]]
set en_bus [list [expr {$y_row3 + 4.9}] [expr {$y_row3 + 5.5}]]
set en_b_bus [list [expr {$y_row3 + 6.2}] [expr {$y_row3 + 6.7}]]
set hold_bus [list [expr {$y_row3 + 8.95}] [expr {$y_row3 + 9.45}]]

# add the resistor implants
# Magic's GDS output has no EXTBlock on rppd, so it comes in as a read-only
# cell that gds write copies unchanged. Each rectangle covers the resistor's
# poly grown by 0.18 um, as the kit's own cells draw it.
set implants {}
foreach {x y length} [list $x_pd $y_row1 4.7 $x_rtop $y_row2 4.2 $x_ra $y_row2 28.0 $x_rb $y_row2 59.0] {
    lappend implants [list 111 0 [expr {$x + 0.38}] [expr {$y + 0.38}] [expr {$x + 1.24}] [expr {$y + $length + 1.6}]]
}
puts "pa_gate: writing the resistor implant cell"
write_gds_cell pa_gate_implants.gds pa_gate_implants $implants
gds readonly true
gds read pa_gate_implants.gds

load pa_gate
box 0um 0um 0um 0um

# place the coupling array
puts "pa_gate: placing the coupling MIMs"
mim Xcc1 0 0 $cc_size
mim Xcc2 $cc_plate 0 $cc_size
mim Xcc3 0 $cc_plate $cc_size
mim Xcc4 $cc_plate $cc_plate $cc_size

# merge the top plates across the gaps
rect m6 0.8 0.8 [expr {$array - 0.8}] [expr {$array - 0.8}]

# run the gate strap east to the edge
rect m6 [expr {$array - 0.8}] $strap_y1 $right $strap_y2

# place the reference capacitor
puts "pa_gate: placing the restorer"
mim Xcref $x_cref 0 $cref_size

# place the clamp row under the gate strap
# On the hv devices the generator's Metal2 of a strip with full via cover
# comes 0.105 um from the gate bar (M2.b), so the disable device has its vias
# centred on the strips and the replica has them on the 80 % away from its bar.
set gate_up {topc 1 botc 0}
set gate_down {topc 0 botc 1}
device sg13_lv_nmos XMclamp $x_clamp $y_row1 [concat {w 5 l 0.13 nf 32 viasrc +45 viadrn -45} $gate_down]
resistor rppd Xpd $x_pd $y_row1 4.7
device sg13_hv_nmos XMoff $x_off $y_row1 [concat {w 5 l 0.45 nf 4 viasrc 60 viadrn 0} $gate_up]

# place the hold pull-down under the strap, next to the pgnd spine
device sg13_lv_nmos XMhold $x_hold $y_hold [concat {w 5 l 0.13 nf 16 viasrc +45 viadrn -45} $gate_down]

# place the reference divider and the replica
# Xra and Xrb set the 1.48 ratio, so they are drawn alike, side by side and
# with their currents in the same direction.
resistor rppd Xrtop $x_rtop $y_row2 4.2
resistor rppd Xra $x_ra $y_row2 28.0
resistor rppd Xrb $x_rb $y_row2 59.0
device sg13_hv_nmos XMrep $x_rep $y_row2 [concat {w 10 l 0.45 nf 16 viasrc -80 viadrn 0} $gate_down]
device sg13_lv_nmos XMrefoff $x_refoff $y_row2 [concat {w 4 l 0.13 nf 2 viasrc 0 viadrn 100} $gate_up]
device sg13_lv_pmos XMrefen $x_refen $y_refen [concat {w 8 l 0.13 nf 1 viasrc 0 viadrn 100 viagb 100} $gate_up]

# place the enable inverter
device sg13_lv_pmos XMenp $x_enp $y_row3 [concat {w 2 l 0.13 nf 1 viasrc 0 viadrn 100 viagb 100} $gate_up]
device sg13_lv_nmos XMenn $x_enn $y_row3 [concat {w 1 l 0.13 nf 1 viasrc 0 viadrn 100} $gate_up]
box 0um 0um 0um 0um

# substrate ties
# Every p+ ring is pgnd. Metal1 rails along the rings' bottom sides and short
# bridges join them, and each rail drops to the pgnd spine at its east end.
puts "pa_gate: wiring pgnd and vdd"
foreach y [list $y_row1 $y_hold $y_row2 $y_row3] x1 [list $x_clamp $x_hold $x_rtop $x_enn] {
    rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.08}] [lindex $pgnd_spine 1] [expr {$y + 0.08}]
}
foreach y [list $y_row1 $y_hold $y_row2 $y_row3] {
    stack 1 4 [expr {[lindex $pgnd_spine 0] + 0.1}] [expr {$y - 0.35}] [expr {[lindex $pgnd_spine 1] - 0.1}] [expr {$y + 0.35}]
}
rect m1 [expr {$x_rep + 2.0}] [expr {$y_row1 + 6.5}] [expr {$x_rep + 3.0}] [expr {$y_row2 + 0.1}]

# tie sources to the rings
foreach {x y strips length} [list \
        $x_off [expr {$y_row1 - 0.75}] {0 2 4} 0.83 \
        $x_refoff [expr {$y_row2 - 0.75}] {1} 0.51 \
        $x_refen [expr {$y_refen - 0.75}] {1} 0.51 \
        $x_enp [expr {$y_row3 - 0.75}] {1} 0.51 \
        $x_enn [expr {$y_row3 - 0.75}] {1} 0.51] {
    foreach k $strips {
        set xs [expr {$x + 0.51 + $k * $length}]
        rect m1 [expr {$xs - 0.13}] [expr {$y + 0.75}] [expr {$xs + 0.13}] [expr {$y + 1.55}]
    }
}
for {set k 0} {$k <= 16} {incr k 2} {
    set xs [expr {$x_rep + 0.51 + $k * 0.83}]
    rect m1 [expr {$xs - 0.13}] [expr {$y_row2 + 10.75}] [expr {$xs + 0.13}] [expr {$y_row2 + 11.55}]
    set xs [expr {$x_hold + 0.51 + $k * 0.51}]
    rect m1 [expr {$xs - 0.13}] [expr {$y_hold + 5.75}] [expr {$xs + 0.13}] [expr {$y_hold + 6.55}]
}

# tie the grounded resistor ends to their rings
rect m2 [expr {$x_pd + 0.63}] [expr {$y_row1 + 0.565}] [expr {$x_pd + 0.99}] [expr {$y_row1 + 1.3}]
rect m2 [expr {$x_rb + 0.63}] [expr {$y_row2 + 59.68}] [expr {$x_rb + 0.99}] [expr {$y_row2 + 60.415}]
rect m1 [expr {$x_pd + 0.58}] $y_row1 [expr {$x_pd + 1.04}] [expr {$y_row1 + 0.9}]
rect m1 [expr {$x_rb + 0.58}] [expr {$y_row2 + 60.08}] [expr {$x_rb + 1.04}] [expr {$y_row2 + 60.98}]

# drop the capacitors' bottom plates onto the pgnd spine
rect via4 [expr {[lindex $pgnd_spine 0] + 0.1}] 0.1 [expr {[lindex $pgnd_spine 1] - 0.1}] [expr {$cref_size + 1.1}]

# draw the supply spines
foreach spine [list $pgnd_spine $vdd_spine] {
    rect m4 [lindex $spine 0] 0 [lindex $spine 1] $top
}

# double the pgnd spine on Metal5
# The hold pull-down's discharge returns to the pin along the spine, so a
# Metal5 strap over both spines, tied to the pgnd spine alone, brings that
# path from about 4 ohm down to about 1 ohm. The strap narrows to the pgnd
# spine for the last 3 um, so the vdd pin stays open from above.
set pgnd_strap [list [expr {$x0 + 28.0}] [expr {$x0 + 35.6}]]
rect m5 [lindex $pgnd_strap 0] [expr {$cref_size + 0.7}] [lindex $pgnd_strap 1] [expr {$top - 3.0}]
rect m5 [lindex $pgnd_strap 0] [expr {$top - 3.0}] [lindex $pgnd_spine 1] $top
rect via4 [expr {[lindex $pgnd_spine 0] + 0.1}] [expr {$cref_size + 1.3}] [expr {[lindex $pgnd_spine 1] - 0.1}] [expr {$top - 0.1}]

# vdd bus and the PMOS rings
rect m3 [expr {$x_refen - 0.2}] [lindex $vdd_bus 0] [lindex $vdd_spine 1] [lindex $vdd_bus 1]
rect via3 [expr {[lindex $vdd_spine 0] + 0.1}] [expr {[lindex $vdd_bus 0] + 0.1}] [expr {[lindex $vdd_spine 1] - 0.1}] [expr {[lindex $vdd_bus 1] - 0.1}]
rect via2 [expr {$x_refen + 0.2}] [expr {$y_refen - 0.1}] [expr {$x_refen + 1.33}] [expr {$y_refen + 0.1}]
rect m3 [expr {$x_enp + 0.1}] [lindex $vdd_bus 0] [expr {$x_enp + 1.43}] [expr {$y_row3 + 0.145}]
rect via2 [expr {$x_enp + 0.2}] [expr {$y_row3 - 0.1}] [expr {$x_enp + 1.33}] [expr {$y_row3 + 0.1}]

# clamp drains to the vdd spine on the lower band
# The clamp's drain strips have their vias on the lower half and its source
# strips (gate) on the upper half, so the two bands stay apart on Metal3.
puts "pa_gate: wiring the clamp row"
set vdd_band [list [expr {$y_row1 + 1.15}] [expr {$y_row1 + 3.2}]]
set gate_band [list [expr {$y_row1 + 3.55}] [expr {$y_row1 + 5.6}]]
for {set k 1} {$k < 32} {incr k 2} {
    set xs [expr {$x_clamp + 0.51 + $k * 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $vdd_band 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $vdd_band 1] - 0.05}]
}
rect m3 [expr {$x_clamp + 0.82}] [lindex $vdd_band 0] [lindex $vdd_spine 1] [lindex $vdd_band 1]
rect via3 [expr {[lindex $vdd_spine 0] + 0.1}] [expr {[lindex $vdd_band 0] + 0.1}] [expr {[lindex $vdd_spine 1] - 0.1}] [expr {[lindex $vdd_band 1] - 0.1}]

# clamp sources, pull-down and disable drains onto the gate band
for {set k 0} {$k <= 32} {incr k 2} {
    set xs [expr {$x_clamp + 0.51 + $k * 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $gate_band 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $gate_band 1] - 0.05}]
}
foreach k {1 3} {
    set xs [expr {$x_off + 0.51 + $k * 0.83}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $gate_band 0] + 0.05}] [expr {$xs + 0.1}] [expr {$y_row1 + 4.45}]
}
set pd_top [expr {$y_row1 + 6.415}]
pad_via $x_pd $pd_top 0
set band_x1 [expr {$x_clamp + 0.41}]
set band_x2 [expr {$x_off + 0.51 + 3 * 0.83 + 0.1}]
rect m3 $band_x1 [lindex $gate_band 0] $band_x2 [lindex $gate_band 1]
rect m3 [expr {$x_pd + 0.5}] [lindex $gate_band 0] [expr {$x_pd + 1.12}] $pd_top

# stack the gate band up to the strap
# The band is the clamp's and the pull-down's whole path to the strap, so the
# stack covers its full length.
set stack_x1 [expr {$x_clamp + 0.41}]
set stack_x2 $band_x2
set stack_y1 [lindex $gate_band 0]
set stack_y2 [expr {$y_row1 + 5.5}]
foreach layer {m4 m5} {
    rect $layer $stack_x1 $stack_y1 $stack_x2 $stack_y2
}
rect via3 [expr {$stack_x1 + 0.1}] [expr {$stack_y1 + 0.1}] [expr {$stack_x2 - 0.1}] [expr {$stack_y2 - 0.1}]
rect via4 [expr {$stack_x1 + 0.1}] [expr {$stack_y1 + 0.1}] [expr {$stack_x2 - 0.1}] [expr {$stack_y2 - 0.1}]
rect via5 [expr {$stack_x1 + 0.1}] [expr {$stack_y1 + 0.1}] [expr {$stack_x2 - 0.1}] [expr {$stack_y2 - 0.1}]

# hold pull-down drains onto its gate band and up to the strap
# The drain strips have their vias on the lower half and the source strips
# (pgnd) on the upper half, as in the clamp row.
puts "pa_gate: wiring the hold pull-down"
set hold_gate_band [list [expr {$y_hold + 1.15}] [expr {$y_hold + 3.2}]]
set hold_pgnd_band [list [expr {$y_hold + 3.55}] [expr {$y_hold + 5.6}]]
for {set k 1} {$k < 16} {incr k 2} {
    set xs [expr {$x_hold + 0.51 + $k * 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $hold_gate_band 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $hold_gate_band 1] - 0.05}]
}
set hold_x1 [expr {$x_hold + 0.82}]
set hold_x2 [expr {$x_hold + 0.51 + 15 * 0.51 + 0.2}]
set hold_y1 [lindex $hold_gate_band 0]
set hold_y2 [lindex $hold_gate_band 1]
foreach layer {m3 m4 m5} {
    rect $layer $hold_x1 $hold_y1 $hold_x2 $hold_y2
}
foreach via {via3 via4 via5} {
    rect $via [expr {$hold_x1 + 0.1}] [expr {$hold_y1 + 0.1}] [expr {$hold_x2 - 0.1}] [expr {$hold_y2 - 0.1}]
}

# hold pull-down sources east to the pgnd spine
# The band widens once it clears the drain band, and Via3 drops it onto the
# spine over its whole width.
for {set k 0} {$k <= 16} {incr k 2} {
    set xs [expr {$x_hold + 0.51 + $k * 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $hold_pgnd_band 0] + 0.05}] [expr {$xs + 0.1}] [expr {[lindex $hold_pgnd_band 1] - 0.05}]
}
rect m3 [expr {$x_hold + 0.31}] [lindex $hold_pgnd_band 0] [lindex $pgnd_spine 1] [lindex $hold_pgnd_band 1]
rect m3 [expr {$x_hold + 9.2}] [expr {$y_hold + 1.5}] [lindex $pgnd_spine 1] [lindex $hold_pgnd_band 1]
rect via3 [expr {[lindex $pgnd_spine 0] + 0.1}] [expr {$y_hold + 1.6}] [expr {[lindex $pgnd_spine 1] - 0.1}] [expr {[lindex $hold_pgnd_band 1] - 0.1}]

# ref from the reference capacitor up the west trunk
# TopVia1 stays 0.42 um inside TopMetal1, hence the 0.32 um inset of its area.
puts "pa_gate: wiring the reference"
set tab_x1 [expr {$x0 + 1.8}]
set tab_x2 [expr {$x0 + 4.8}]
set cref_top [expr {$cref_size + 1.2}]
rect m6 $tab_x1 [expr {$cref_top - 1.2}] $tab_x2 [expr {$cref_top + 2.2}]
rect m5 $tab_x1 [expr {$cref_top + 0.6}] $tab_x2 [expr {$cref_top + 2.2}]
rect via5 [expr {$tab_x1 + 0.32}] [expr {$cref_top + 0.92}] [expr {$tab_x2 - 0.32}] [expr {$cref_top + 1.88}]
rect via4 [expr {$tab_x1 + 0.1}] [expr {$cref_top + 0.7}] [expr {$tab_x2 - 0.1}] [expr {$cref_top + 2.1}]
rect m4 [lindex $trunk 0] [expr {$cref_top + 0.6}] $tab_x2 [expr {$cref_top + 2.2}]
rect m4 [lindex $trunk 0] [expr {$cref_top + 0.6}] [lindex $trunk 1] [expr {$y_row2 + 9.5}]

# ref into the clamp's gate bar, extended west over the ring
set bar_y1 [expr {$y_row1 + 0.505}]
set bar_y2 [expr {$y_row1 + 0.795}]
rect m2 [expr {$x_clamp - 0.1}] $bar_y1 [expr {$x_clamp + 1.2}] $bar_y2
rect via2 [expr {$x_clamp - 0.05}] [expr {$bar_y1 + 0.045}] [expr {$x_clamp + 0.35}] [expr {$bar_y2 - 0.045}]
rect m3 [expr {$x_clamp - 0.1}] [expr {$cref_top + 0.7}] [expr {$x_clamp + 0.4}] $bar_y2
rect via3 [expr {$x_clamp - 0.05}] [expr {$cref_top + 0.8}] [expr {$x_clamp + 0.35}] [expr {$cref_top + 2.1}]

# ref at the bottom ends of Xrtop and Xra
pad_via $x_rtop $y_row2 1
pad_via $x_ra $y_row2 1
rect m3 [expr {[lindex $trunk 0] + 0.1}] [expr {$y_row2 + 0.55}] [expr {$x_ra + 1.0}] [expr {$y_row2 + 1.3}]
rect via3 [expr {[lindex $trunk 0] + 0.15}] [expr {$y_row2 + 0.6}] [expr {[lindex $trunk 1] - 0.15}] [expr {$y_row2 + 1.25}]

# replica drains onto the ref band and across to the trunk
set ref_band [list [expr {$y_row2 + 6.8}] [expr {$y_row2 + 9.5}]]
for {set k 1} {$k < 16} {incr k 2} {
    set xs [expr {$x_rep + 0.51 + $k * 0.83}]
    rect via2 [expr {$xs - 0.1}] [expr {[lindex $ref_band 0] + 0.1}] [expr {$xs + 0.1}] [expr {[lindex $ref_band 1] - 0.1}]
}
rect m3 [expr {[lindex $trunk 0] + 0.1}] [lindex $ref_band 0] [expr {$x_refoff + 1.73}] [lindex $ref_band 1]
rect via3 [expr {[lindex $trunk 0] + 0.15}] [expr {[lindex $ref_band 0] + 0.1}] [expr {[lindex $trunk 1] - 0.15}] [expr {[lindex $ref_band 1] - 0.1}]

# reference switch drains up to the ref band
foreach k {0 2} {
    set xs [expr {$x_refoff + 0.51 + $k * 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {$y_row2 + 0.85}] [expr {$xs + 0.1}] [expr {$y_row2 + 1.5}]
}
rect m3 [expr {$x_refoff + 0.31}] [expr {$y_row2 + 0.8}] [expr {$x_refoff + 1.73}] [lindex $ref_band 1]

# tap from the replica's gate bar to Xrb's bottom and Xra's top
puts "pa_gate: wiring the tap and top"
set tap_x [list [expr {$x_ra + 1.8}] [expr {$x_ra + 2.2}]]
pad_via $x_rb $y_row2 1
rect via2 [expr {$x_rep + 0.61}] [expr {$y_row2 + 0.55}] [expr {$x_rep + 1.2}] [expr {$y_row2 + 0.75}]
rect m3 [lindex $tap_x 0] [expr {$y_row2 + 0.5}] [expr {$x_rep + 1.3}] [expr {$y_row2 + 1.3}]
set ra_top [expr {$y_row2 + 29.345 + 0.37}]
pad_via $x_ra $ra_top 0
rect m3 [expr {$x_ra + 0.6}] [expr {$ra_top - 0.8}] [lindex $tap_x 1] $ra_top
rect m4 [lindex $tap_x 0] [expr {$y_row2 + 0.5}] [lindex $tap_x 1] $ra_top
rect via3 [expr {[lindex $tap_x 0] + 0.05}] [expr {$y_row2 + 0.6}] [expr {[lindex $tap_x 1] - 0.05}] [expr {$y_row2 + 1.2}]
rect via3 [expr {[lindex $tap_x 0] + 0.05}] [expr {$ra_top - 0.7}] [expr {[lindex $tap_x 1] - 0.05}] [expr {$ra_top - 0.1}]

# top from Xrtop's upper end to the reference enable's drain
set rtop_top [expr {$y_row2 + 5.545 + 0.37}]
set top_x [list [expr {$x_rtop + 0.6}] [expr {$x_rtop + 1.0}]]
pad_via $x_rtop $rtop_top 0
rect m3 [lindex $top_x 0] [expr {$rtop_top - 0.8}] [lindex $top_x 1] $rtop_top
rect via3 [expr {[lindex $top_x 0] + 0.05}] [expr {$rtop_top - 0.7}] [expr {[lindex $top_x 1] - 0.05}] [expr {$rtop_top - 0.1}]
set top_y [expr {$y_refen + 1.5}]
rect m4 [lindex $top_x 0] [expr {$rtop_top - 0.8}] [lindex $top_x 1] [expr {$top_y + 0.5}]
set xs_refen [expr {$x_refen + 0.51}]
rect m3 [expr {$xs_refen - 0.1}] $top_y [lindex $top_x 1] [expr {$top_y + 0.5}]
rect via2 [expr {$xs_refen - 0.1}] [expr {$top_y + 0.05}] [expr {$xs_refen + 0.1}] [expr {$top_y + 0.45}]
rect via3 [expr {[lindex $top_x 0] + 0.05}] [expr {$top_y + 0.05}] [expr {[lindex $top_x 1] - 0.05}] [expr {$top_y + 0.45}]

# hold bus across the column and up to its pin
puts "pa_gate: wiring hold, en and en_b"
rect m3 [expr {$x_refen + 0.4}] [lindex $hold_bus 0] [lindex $hold_track 1] [lindex $hold_bus 1]
rect via3 [expr {[lindex $hold_track 0] + 0.05}] [expr {[lindex $hold_bus 0] + 0.05}] [expr {[lindex $hold_track 1] - 0.05}] [expr {[lindex $hold_bus 1] - 0.05}]
rect m3 [lindex $hold_riser 0] [lindex $hold_bus 0] [lindex $hold_riser 1] $top

# reference enable gate up to the bus
set refen_bar [expr {$y_refen + 8.755}]
rect m2 $xs_refen $refen_bar [expr {$x_refen + 1.5}] [expr {$refen_bar + 0.29}]
rect via2 [expr {$xs_refen}] [expr {$refen_bar + 0.045}] [expr {$xs_refen + 0.4}] [expr {$refen_bar + 0.245}]
rect m3 [expr {$xs_refen - 0.05}] $refen_bar [expr {$xs_refen + 0.45}] [lindex $hold_bus 1]

# hold down the east channel to the pull-down's gate bar
set hold_bar [expr {$y_hold + 0.505}]
rect m2 [expr {$x_hold + 0.51}] $hold_bar [lindex $hold_track 1] [expr {$hold_bar + 0.29}]
rect via2 [expr {[lindex $hold_track 0] + 0.05}] [expr {$hold_bar + 0.045}] [expr {[lindex $hold_track 1] - 0.05}] [expr {$hold_bar + 0.245}]
rect m3 [lindex $hold_track 0] [expr {$hold_bar - 0.1}] [lindex $hold_track 1] [expr {$hold_bar + 0.4}]
rect via3 [expr {[lindex $hold_track 0] + 0.05}] [expr {$hold_bar - 0.05}] [expr {[lindex $hold_track 1] - 0.05}] [expr {$hold_bar + 0.35}]
rect m4 [lindex $hold_track 0] [expr {$hold_bar - 0.1}] [lindex $hold_track 1] [lindex $hold_bus 1]

# hold across to the reference switch's gate bar
set refoff_bar [expr {$y_row2 + 4.755}]
rect m2 [expr {$x_refoff + 0.51}] $refoff_bar [expr {$x_refoff + 2.8}] [expr {$refoff_bar + 0.29}]
rect via2 [expr {$x_refoff + 2.4}] [expr {$refoff_bar + 0.045}] [expr {$x_refoff + 2.75}] [expr {$refoff_bar + 0.245}]
rect m3 [expr {$x_refoff + 2.35}] [expr {$refoff_bar - 0.1}] [lindex $hold_track 1] [expr {$refoff_bar + 0.4}]
rect via3 [expr {[lindex $hold_track 0] + 0.05}] [expr {$refoff_bar - 0.05}] [expr {[lindex $hold_track 1] - 0.05}] [expr {$refoff_bar + 0.35}]

# enable gates east and up to the en bus
rect m3 [expr {$x_enp + 1.95}] [lindex $en_bus 0] $right [lindex $en_bus 1]
foreach {x w} [list $x_enp 2 $x_enn 1] {
    set bar [expr {$y_row3 + $w + 0.755}]
    rect m2 [expr {$x + 0.51}] $bar [expr {$x + 2.4}] [expr {$bar + 0.29}]
    rect via2 [expr {$x + 2.0}] [expr {$bar + 0.045}] [expr {$x + 2.35}] [expr {$bar + 0.245}]
    rect m3 [expr {$x + 1.95}] [expr {$bar - 0.1}] [expr {$x + 2.4}] [lindex $en_bus 1]
}

# enable inverter drains up to the en_b bus on Metal4
foreach x [list $x_enp $x_enn] {
    set xs [expr {$x + 0.51}]
    rect via2 [expr {$xs - 0.1}] [expr {$y_row3 + 0.85}] [expr {$xs + 0.1}] [expr {$y_row3 + 1.5}]
    rect m3 [expr {$xs - 0.2}] [expr {$y_row3 + 0.8}] [expr {$xs + 0.2}] [expr {$y_row3 + 1.55}]
    rect via3 [expr {$xs - 0.15}] [expr {$y_row3 + 0.9}] [expr {$xs + 0.15}] [expr {$y_row3 + 1.45}]
    rect m4 [expr {$xs - 0.2}] [expr {$y_row3 + 0.8}] [expr {$xs + 0.2}] [lindex $en_b_bus 1]
    rect via3 [expr {$xs - 0.15}] [expr {[lindex $en_b_bus 0] + 0.05}] [expr {$xs + 0.15}] [expr {[lindex $en_b_bus 1] - 0.05}]
}
rect m3 [expr {$x_enp + 0.31}] [lindex $en_b_bus 0] [lindex $en_b_track 1] [lindex $en_b_bus 1]
rect via3 [expr {[lindex $en_b_track 0] + 0.05}] [expr {[lindex $en_b_bus 0] + 0.05}] [expr {[lindex $en_b_track 1] - 0.05}] [expr {[lindex $en_b_bus 1] - 0.05}]

# en_b down the east channel to the disable device's gate bar
set off_bar [expr {$y_row1 + 5.755}]
rect m2 [expr {$x_off + 0.51}] $off_bar [lindex $en_b_track 1] [expr {$off_bar + 0.29}]
rect via2 [expr {[lindex $en_b_track 0] + 0.05}] [expr {$off_bar + 0.045}] [expr {[lindex $en_b_track 1] - 0.05}] [expr {$off_bar + 0.245}]
rect m3 [lindex $en_b_track 0] [expr {$off_bar - 0.1}] [lindex $en_b_track 1] [expr {$off_bar + 0.4}]
rect via3 [expr {[lindex $en_b_track 0] + 0.05}] [expr {$off_bar - 0.05}] [expr {[lindex $en_b_track 1] - 0.05}] [expr {$off_bar + 0.35}]
rect m4 [lindex $en_b_track 0] [expr {$off_bar - 0.1}] [lindex $en_b_track 1] [lindex $en_b_bus 1]

# place the implant cell
box 0um 0um 0um 0um
getcell pa_gate_implants child 0 0 parent 0 0

# label the ports and inner nets
puts "pa_gate: labelling the ports"
pin in metal5 0 $in_y1 1.0 $in_y2
pin gate metal6 [expr {$right - 1.0}] $strap_y1 $right $strap_y2
pin en metal3 [expr {$right - 1.0}] [lindex $en_bus 0] $right [lindex $en_bus 1]
pin hold metal3 [lindex $hold_riser 0] [expr {$top - 1.0}] [lindex $hold_riser 1] $top
pin vdd metal4 [lindex $vdd_spine 0] [expr {$top - 1.0}] [lindex $vdd_spine 1] $top
pin pgnd metal4 [lindex $pgnd_spine 0] [expr {$top - 1.0}] [lindex $pgnd_spine 1] $top
port in index 1
port gate index 2
port en index 3
port hold index 4
port vdd index 5
port pgnd index 6
tag ref metal4 [lindex $trunk 0] [expr {$y_row2 + 2.0}] [lindex $trunk 1] [expr {$y_row2 + 3.0}]
tag tap metal4 [lindex $tap_x 0] [expr {$y_row2 + 10.0}] [lindex $tap_x 1] [expr {$y_row2 + 11.0}]
tag top metal4 [lindex $top_x 0] [expr {$y_row2 + 7.5}] [lindex $top_x 1] [expr {$y_row2 + 8.5}]
tag en_b metal4 [lindex $en_b_track 0] [expr {$y_row2 + 10.0}] [lindex $en_b_track 1] [expr {$y_row2 + 11.0}]

puts "pa_gate: writing pa_gate.gds"
gds write pa_gate.gds
quit -noprompt
