# Detector rectifier pair

load det_pair
box 0um 0um 0um 0um

# Each device is four units of two 8 um fingers that share their middle
# (drain) contact, placed as ABBA ABBA between two dummy units. Every unit sits
# in its own diffusion at the same pitch, so the end units see the same
# neighbours as the middle ones.
set order {dummy a b b a a b b a dummy}
set pitch 2.5
set unit_width 1.86
set drain_left 0.80
set drain_right 1.06
set source_lefts {0.02 1.58}
set strip_width 0.26
set strip_bottom 0.25
set strip_top 8.11
set strap_top 8.48

# Tracks in metal2 over the fingers, mirrored about the middle of the diffusion
set track_half 0.4
array set track {a 6.88 ha 5.08 hb 3.28 b 1.48}
array set source_net {a ha b hb}

# Guard ring centre line and block edge
set ring_left -1.2
set ring_right [expr {9 * $pitch + $unit_width + 1.2}]
set ring_bottom -1.2
set ring_top 9.75
set edge_left -2.0
set edge_right [expr {$ring_right + 0.8}]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    box [expr {$x - 0.11}]um [expr {$y - 0.11}]um [expr {$x + 0.11}]um [expr {$y + 0.11}]um
    # Switch to internal units around the kit's via routine, which reads the
    # box size as internal units and silently skips the via in microns.
    set saved [units]
    units internal
    sg13g2::via1_draw vert
    units {*}$saved
}

# Place the units
set index 0
foreach device $order {
    set x [expr {$index * $pitch}]
    box ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::sg13_lv_nmos unit$index w 8 l 0.4 nf 2 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
    incr index
}

# Tie each gate strap to its unit's drain strip
set index 0
foreach device $order {
    set x [expr {$index * $pitch}]
    rect m1 [expr {$x + $drain_left}] $strip_top [expr {$x + $drain_right}] $strap_top
    incr index
}

# Tie the dummies to the bottom of the ring
foreach index {0 9} {
    set x [expr {$index * $pitch}]
    foreach left [concat $drain_left $source_lefts] {
        rect m1 [expr {$x + $left}] $ring_bottom [expr {$x + $left + $strip_width}] $strip_bottom
    }
}

# Run the four tracks across the whole row and out to the block edge
foreach net {a ha hb b} {
    set centre $track($net)
    rect m2 $edge_left [expr {$centre - $track_half}] $edge_right [expr {$centre + $track_half}]
}

# Drop the drains onto a or b and the sources onto ha or hb
set index 0
foreach device $order {
    if {$device ne "dummy"} {
        set x [expr {$index * $pitch}]
        via [expr {$x + ($drain_left + $drain_right) / 2.0}] $track($device)
        foreach left $source_lefts {
            via [expr {$x + $left + $strip_width / 2.0}] $track($source_net($device))
        }
    }
    incr index
}

# Substrate ring, the block's only tap
box ${ring_left}um ${ring_bottom}um ${ring_right}um ${ring_top}um
sg13g2::subconn_guard_draw

# Label the ports
foreach net {a ha hb b} {
    set centre $track($net)
    box ${edge_left}um [expr {$centre - $track_half}]um [expr {$edge_left + 0.6}]um [expr {$centre + $track_half}]um
    label $net c metal2
    port make
}
box ${ring_left}um [expr {$ring_bottom - 0.08}]um [expr {$ring_left + 0.6}]um [expr {$ring_bottom + 0.08}]um
label vss c metal1
port make

# Keep the schematic's port order
port a index 1
port ha index 2
port b index 3
port hb index 4
port vss index 5

gds write det_pair.gds
quit -noprompt
