# Layout helpers

# Convert nm to a Magic distance
proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

# Paint a rectangle given in nm
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a port label at a point on the given layer
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Stack Via1 to Via3 on a Metal1 shape below a Metal4 line
proc via_m1_m4 {x y} {
    rect m1 [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]
    rect via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    rect m3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    rect m4 [expr {$x - 145}] [expr {$y - 145}] [expr {$x + 145}] [expr {$y + 145}]
}

# Drop Via2 from a Metal3 line onto a Metal2 track
proc via_m2_m3 {x y} {
    rect m2 [expr {$x - 145}] [expr {$y - 120}] [expr {$x + 145}] [expr {$y + 120}]
    rect via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    rect m3 [expr {$x - 120}] [expr {$y - 145}] [expr {$x + 120}] [expr {$y + 145}]
}

# Paint in row coordinates: u runs away from the row's channel edge
proc urect {layer x1 u1 x2 u2} {
    global row_ref row_dir
    set y1 [expr {$row_ref + $row_dir * $u1}]
    set y2 [expr {$row_ref + $row_dir * $u2}]
    if {$y1 > $y2} {
        set swap $y1
        set y1 $y2
        set y2 $swap
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Draw one diffusion of a device row from x0 and return its terminals.
# Each finger has its own gate contact, so that a diffusion can also hold a
# series stack. Fingers under 0.3 um get dog-bone contacts held 0.14 um from
# the gate, to keep the poly 0.07 um from the widened diffusion (Gat.d).
proc segment {kind x0 width length sd_nets gate_nets} {
    set fingers [llength $gate_nets]
    if {$kind eq "n"} {
        set diff ndiff
        set fet nfet
        set cont ndc
    } else {
        set diff pdiff
        set fet pfet
        set cont pdc
    }
    if {$width >= 300} {
        set end 340
        set gap 110
        set band_lo 0
        set band_hi $width
        set top $width
        set count [expr {($width + 40) / 340}]
        set first [expr {(($width - $count * 160 - ($count - 1) * 180) / 10) * 5}]
    } else {
        set end 370
        set gap 140
        set band_lo [expr {150 - $width / 2}]
        set band_hi [expr {$band_lo + $width}]
        set top 300
        set count 1
        set first 70
    }
    set stack [expr {$count * 160 + ($count - 1) * 180}]
    set pitch [expr {$length + 2 * $gap + 160}]
    set x1 [expr {$x0 + 2 * $end + $fingers * $length + ($fingers - 1) * (2 * $gap + 160)}]

    # Draw the diffusion and gates
    urect $diff $x0 $band_lo $x1 $band_hi
    set terminals {}
    for {set i 0} {$i < $fingers} {incr i} {
        set gx [expr {$x0 + $end + $i * $pitch}]
        urect $fet $gx $band_lo [expr {$gx + $length}] $band_hi
        urect poly $gx [expr {$band_lo - 180}] [expr {$gx + $length}] $band_lo
        urect poly $gx $band_hi [expr {$gx + $length}] [expr {$top + 180}]
        set centre [expr {$gx + $length / 2}]
        urect poly [expr {$centre - 150}] [expr {$top + 180}] [expr {$centre + 150}] [expr {$top + 480}]
        urect pc [expr {$centre - 80}] [expr {$top + 250}] [expr {$centre + 80}] [expr {$top + 410}]
        urect m1 [expr {$centre - 80}] [expr {$top + 200}] [expr {$centre + 80}] [expr {$top + 460}]
        lappend terminals gate [lindex $gate_nets $i] $centre [expr {$top + 200}]
    }

    # Contact the sources and drains
    for {set j 0} {$j <= $fingers} {incr j} {
        set centre [expr {$x0 + 150 + $j * $pitch}]
        if {$width < 300} {
            urect $diff [expr {$centre - 150}] 0 [expr {$centre + 150}] 300
        }
        for {set k 0} {$k < $count} {incr k} {
            set lo [expr {$first + $k * 340}]
            urect $cont [expr {$centre - 80}] $lo [expr {$centre + 80}] [expr {$lo + 160}]
        }
        urect m1 [expr {$centre - 80}] [expr {$first - 50}] [expr {$centre + 80}] [expr {$first + $stack + 50}]
        lappend terminals sd [lindex $sd_nets $j] $centre [expr {$first - 50}]
    }
    return [list $x1 $top $terminals]
}

# Find the height of a device row above its channel edge
proc row_top {segments} {
    set top 300
    foreach seg $segments {
        set width [lindex $seg 0]
        if {$width ne "spacer" && $width > $top} {
            set top $width
        }
    }
    return $top
}

# Draw a row of segments and a body tie, and return the right end and the terminals
proc draw_row {kind dir ref x0 segments tie_net} {
    global row_ref row_dir
    set row_ref $ref
    set row_dir $dir
    set x $x0
    set terminals {}
    foreach seg $segments {
        # Advance by a spacer, which keeps a wider device from moving the terminals after it
        if {[lindex $seg 0] eq "spacer"} {
            incr x [lindex $seg 1]
            continue
        }
        lassign $seg width length sd_nets gate_nets
        lassign [segment $kind $x $width $length $sd_nets $gate_nets] x1 top found
        set terminals [concat $terminals $found]
        set x [expr {$x1 + 210}]
    }

    # Tie the body at the row end, sized for the 0.25 um2 minimum of pSD (pSD.k)
    set tie_x [expr {$x + 90}]
    set tie_type [expr {$kind eq "p" ? "nsd" : "psd"}]
    set tie_cont [expr {$kind eq "p" ? "nsc" : "psc"}]
    urect $tie_type $tie_x 0 [expr {$tie_x + 300}] 700
    urect $tie_cont [expr {$tie_x + 70}] 270 [expr {$tie_x + 230}] 430
    urect m1 [expr {$tie_x + 70}] 220 [expr {$tie_x + 230}] 480
    lappend terminals sd $tie_net [expr {$tie_x + 150}] 220
    set x_end [expr {$tie_x + 300}]

    if {$kind eq "p"} {
        urect nwell [expr {$x0 - 310}] -310 [expr {$x_end + 310}] [expr {max([row_top $segments] + 310, 940)}]
    }
    return [list $x_end $terminals]
}

# Connect every terminal to its net's track: sources and drains towards the
# channel, gates away from it. Track extents are collected in track_span.
# Track lists hold one list of nets for each track.
proc connect_row {ref dir top terminals sd_tracks gate_tracks} {
    global track_span
    foreach {role net x u} $terminals {
        if {$net eq "-"} {
            continue
        }
        if {$role eq "sd"} {
            set index [slot_index $sd_tracks $net]
            set ut [expr {-(500 + $index * 480)}]
        } else {
            set index [slot_index $gate_tracks $net]
            set ut [expr {$top + 785 + $index * 480}]
        }
        if {$index < 0} {
            error "net $net has no $role track"
        }
        set y [expr {$ref + $dir * $ut}]
        set y0 [expr {$ref + $dir * $u}]
        rect m1 [expr {$x - 80}] [expr {min($y, $y0)}] [expr {$x + 80}] [expr {max($y, $y0)}]
        rect m1 [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]
        rect via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
        set key "$net $y"
        if {[info exists track_span($key)]} {
            lassign $track_span($key) lo hi
            set track_span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            set track_span($key) [list $x $x]
        }
    }
}

# Find the track that carries a net. A track may carry several nets side by side.
proc slot_index {slots net} {
    set index 0
    foreach slot $slots {
        if {[lsearch -exact $slot $net] >= 0} {
            return $index
        }
        incr index
    }
    return -1
}

# Stack Via2 and Via3 from a Metal2 track up to a Metal4 line
proc via_m2_m4 {x y} {
    via_m2_m3 $x $y
    rect m3 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    rect via3 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    rect m4 [expr {$x - 145}] [expr {$y - 145}] [expr {$x + 145}] [expr {$y + 145}]
}
