# Class-E switch and shunt MIM

load pa_switch -silent
box 0um 0um 0um 0um

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Two rows of fourteen devices at a 10 um column pitch and a 13 um row pitch.
# Each device is drawn with gate contacts at both ends, as the model's ngcon = 2 assumes.
set columns 14
set rows 2
set pitch_x 10.0
set pitch_y 13.0
set right [expr {($columns - 1) * $pitch_x + 9.3}]

# place the devices
# Each device has its Via1 and Metal2 only on the half of each strip under its own bar,
# because Metal2 along the whole strips doubled the drain-source wiring capacitance.
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$column * $pitch_x + 5.0}]
        set yc [expr {$row * $pitch_y}]
        box [expr {$xc - 4.3}]um [expr {$yc - 5.37}]um [expr {$xc - 4.3}]um [expr {$yc - 5.37}]um
        magic::gencell sg13g2::sg13_hv_nmos M[expr {$row * $columns + $column + 1}] \
            w 10 l 0.45 nf 10 guard 0 gtc 1 gbc 1 viasrc -48 viadrn +48
    }
}

# drain and source bars over each row
# The generator's six outer-type strips go to pgnd and its five inner strips to the drain,
# because the model's junction areas for an even finger count give the source the end strips.
# The bars keep 1.5 um apart to hold down the drain-pgnd sidewall capacitance.
set bar_inner 0.75
set bar_outer 4.85
for {set row 0} {$row < $rows} {incr row} {
    set yc [expr {$row * $pitch_y}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer 0.4 [expr {$yc + $bar_inner}] [expr {$right + 0.6}] [expr {$yc + $bar_outer}]
        rect $layer 0.4 [expr {$yc - $bar_outer}] [expr {$right + 0.6}] [expr {$yc - $bar_inner}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$column * $pitch_x + 5.0}]
        for {set strip 0} {$strip < 11} {incr strip} {
            set xs [expr {$xc - 4.15 + 0.83 * $strip}]
            if {$strip % 2} {
                set y1 [expr {$yc + $bar_inner}]
                set y2 [expr {$yc + $bar_outer}]
            } else {
                set y1 [expr {$yc - $bar_outer}]
                set y2 [expr {$yc - $bar_inner}]
            }
            rect metal2 [expr {$xs - 0.315}] $y1 [expr {$xs + 0.315}] $y2
            rect via2 [expr {$xs - 0.31}] [expr {$y1 + 0.1}] [expr {$xs + 0.31}] [expr {$y2 - 0.1}]
        }
    }
    foreach via {via3 via4} {
        rect $via 0.5 [expr {$yc + $bar_inner + 0.1}] [expr {$right + 0.5}] [expr {$yc + $bar_outer - 0.1}]
        rect $via 0.5 [expr {$yc - $bar_outer + 0.1}] [expr {$right + 0.5}] [expr {$yc - $bar_inner - 0.1}]
    }
}

# rails on the top metals
set rail_x1 -6.0
set rail_x2 171.0
set drain_y1 25.0
set drain_y2 49.0
set pgnd_y1 -33.0
set pgnd_y2 -9.0
foreach layer {metal6 metal7 via6} {
    rect $layer $rail_x1 $drain_y1 $rail_x2 $drain_y2
    rect $layer $rail_x1 $pgnd_y1 $rail_x2 $pgnd_y2
}

# stripes and plates from the bars to the rails
# Drain stripes run north from the lower row and pgnd stripes south from the upper row.
# Over the upper row's drain bar and the lower row's pgnd bar only one net passes,
# so there the top metals become plates across the whole row.
# The plates stop 3 um short of the rails, so no top metal grows past the 30 um
# that needs slits. TopVia1 stays 0.42 um inside TopMetal1, hence the 0.32 um inset of its area.
set top_row [expr {($rows - 1) * $pitch_y}]
set plate_x1 0.82
set plate_x2 [expr {$right - 0.12}]
set drain_plate_y [expr {$top_row + 1.14}]
set pgnd_plate_y -1.14
foreach layer {metal6 metal7 via6} {
    set inset [expr {$layer eq "metal6" ? 0.0 : 0.36}]
    rect $layer $plate_x1 [expr {$drain_plate_y + $inset}] $plate_x2 [expr {$drain_y1 - 3.0}]
    rect $layer $plate_x1 [expr {$pgnd_y2 + 3.0}] $plate_x2 [expr {$pgnd_plate_y - $inset}]
}
rect via5 [expr {$plate_x1 + 0.32}] [expr {$drain_plate_y + 0.32}] [expr {$plate_x2 - 0.32}] [expr {$top_row + $bar_outer - 0.1}]
rect via5 [expr {$plate_x1 + 0.32}] [expr {-$bar_outer + 0.1}] [expr {$plate_x2 - 0.32}] [expr {$pgnd_plate_y - 0.32}]
for {set column 0} {$column < $columns} {incr column} {
    set xc [expr {$column * $pitch_x + 5.0}]
    rect metal6 [expr {$xc - 4.18}] 0.5 [expr {$xc - 0.82}] $drain_y1
    rect metal6 [expr {$xc + 0.82}] $pgnd_y2 [expr {$xc + 4.18}] [expr {$top_row - 0.5}]
    foreach layer {metal7 via6} {
        rect $layer [expr {$xc - 4.0}] 0.5 [expr {$xc - 1.0}] $drain_y1
        rect $layer [expr {$xc + 1.0}] $pgnd_y2 [expr {$xc + 4.0}] [expr {$top_row - 0.5}]
    }
    rect via5 [expr {$xc - 3.86}] [expr {$bar_inner + 0.1}] [expr {$xc - 1.14}] [expr {$bar_outer - 0.1}]
    rect via5 [expr {$xc + 1.14}] [expr {$top_row - $bar_outer + 0.1}] [expr {$xc + 3.86}] [expr {$top_row - $bar_inner - 0.1}]
}

# gate bars below, between and above the rows, and the spine that joins them
# Each bar keeps 0.19 um from the strip ends in Metal1 and 0.21 um in Metal2,
# and its vias keep clear of the generator's own gate vias.
set spine_x1 -2.5
set spine_x2 -0.3
set bar_ys {}
lappend bar_ys [list -7.6 -5.115 -7.6 -5.2 -7.4 -5.6]
for {set row 0} {$row < $rows - 1} {incr row} {
    set yc [expr {$row * $pitch_y}]
    lappend bar_ys [list [expr {$yc + 5.115}] [expr {$yc + $pitch_y - 5.115}] \
        [expr {$yc + 5.2}] [expr {$yc + $pitch_y - 5.2}] \
        [expr {$yc + 5.6}] [expr {$yc + $pitch_y - 5.6}]]
}
lappend bar_ys [list [expr {$top_row + 5.115}] [expr {$top_row + 7.6}] \
    [expr {$top_row + 5.2}] [expr {$top_row + 7.6}] \
    [expr {$top_row + 5.6}] [expr {$top_row + 7.4}]]
foreach bar $bar_ys {
    lassign $bar y1 y2 metal2_y1 metal2_y2 via_y1 via_y2
    rect metal1 $spine_x1 $y1 $right $y2
    rect metal2 $spine_x1 $metal2_y1 $right $metal2_y2
    rect metal3 $spine_x1 [expr {$via_y1 - 0.1}] $right [expr {$via_y2 + 0.1}]
    rect via1 0.5 $via_y1 [expr {$right - 0.2}] $via_y2
    rect via2 0.5 $via_y1 [expr {$right - 0.2}] $via_y2
}
set spine_y1 -7.6
set spine_y2 [expr {$top_row + 7.6}]
foreach layer {metal1 metal2 metal3} {
    rect $layer $spine_x1 $spine_y1 $spine_x2 $spine_y2
}
foreach via {via1 via2} {
    rect $via [expr {$spine_x1 + 0.2}] [expr {$spine_y1 + 0.2}] [expr {$spine_x2 - 0.2}] [expr {$spine_y2 - 0.2}]
}

# gate stub across the west side of the tie ring
set gate_y [expr {$pitch_y / 2.0}]
foreach layer {metal2 metal3} {
    rect $layer -9.0 [expr {$gate_y - 1.0}] $spine_x2 [expr {$gate_y + 1.0}]
}
rect via2 -8.8 [expr {$gate_y - 0.8}] -6.0 [expr {$gate_y + 0.8}]

# substrate tie ring to pgnd
# The south side is 2 um wide and stacked up to the pgnd rail.
set ring_x1 -5.0
set ring_x2 [expr {$right + 3.2}]
set ring_y1 -11.5
set ring_y2 [expr {$top_row + 10.5}]
foreach layer {psd metal1} {
    rect $layer $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 2.0}]
    rect $layer $ring_x1 [expr {$ring_y2 - 0.8}] $ring_x2 $ring_y2
    rect $layer $ring_x1 $ring_y1 [expr {$ring_x1 + 0.8}] $ring_y2
    rect $layer [expr {$ring_x2 - 0.8}] $ring_y1 $ring_x2 $ring_y2
}
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.75}] [expr {$ring_x2 - 0.15}] [expr {$ring_y1 + 1.25}]
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y2 - 0.65}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.15}]
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.75}] [expr {$ring_x1 + 0.65}] [expr {$ring_y2 - 0.15}]
rect psc [expr {$ring_x2 - 0.65}] [expr {$ring_y1 + 0.75}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.15}]
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 2.0}]
}
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$ring_x1 + 0.1}] [expr {$ring_y1 + 0.1}] [expr {$ring_x2 - 0.1}] [expr {$ring_y1 + 1.9}]
}
rect via5 [expr {$ring_x1 + 0.32}] [expr {$ring_y1 + 0.1}] [expr {$ring_x2 - 0.32}] [expr {$ring_y1 + 1.9}]

# shunt MIM east of the array, top plate up to the drain rail, bottom plate down to pgnd
set mim_x 147.0
set mim_y -2.0
set mim_size 16
box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
magic::gencell sg13g2::cap_cmim Csh w $mim_size l $mim_size
rect metal6 [expr {$mim_x + 0.8}] [expr {$mim_y + $mim_size - 1.0}] [expr {$mim_x + $mim_size + 0.4}] $drain_y1
rect metal5 $mim_x $pgnd_y1 [expr {$mim_x + $mim_size + 1.2}] [expr {$mim_y + 0.1}]
rect via5 [expr {$mim_x + 0.32}] [expr {$pgnd_y1 + 0.32}] [expr {$mim_x + $mim_size + 0.88}] [expr {$pgnd_y2 - 0.32}]

# ports on the rails at the middle of their stripes, and at the west end of the gate stub
set drain_x [expr {($columns - 1) * $pitch_x / 2.0 + 2.5}]
set pgnd_x [expr {($columns - 1) * $pitch_x / 2.0 + 7.5}]
set drain_middle [expr {($drain_y1 + $drain_y2) / 2.0}]
set pgnd_middle [expr {($pgnd_y1 + $pgnd_y2) / 2.0}]
pin drain metal7 [expr {$drain_x - 1.0}] [expr {$drain_middle - 1.0}] [expr {$drain_x + 1.0}] [expr {$drain_middle + 1.0}]
pin pgnd metal7 [expr {$pgnd_x - 1.0}] [expr {$pgnd_middle - 1.0}] [expr {$pgnd_x + 1.0}] [expr {$pgnd_middle + 1.0}]
pin gate metal3 -9.0 [expr {$gate_y - 0.5}] -8.0 [expr {$gate_y + 0.5}]

gds write pa_switch.gds
quit -noprompt
