# rionblsram column layout

set layout_dir [file dirname [file normalize [info script]]]
if {[info exists env(COLUMN_GDS)]} {
    set gds_file $env(COLUMN_GDS)
} else {
    set gds_file build/layout/column.gds
}
source [file join $layout_dir util.tcl]
source [file join $layout_dir bitcell.tcl]

# Place the vertical lines (centre x, nm), supplies on Metal4 and bit lines on Metal3
set line_x(VSS) -3500
set line_x(VSSA) -2700
set line_x(BL) -1160
set line_x(BLB) 1160
set line_x(VDD) 2700
set line_x(VDDP) 3500
set line_half_width 200
set rows 16

# Size the devices (total width and length in nm, fingers)
set device(pre) {600 130 2}
set device(eq) {400 130 1}
set device(keep) {150 130 1}
set device(inv_d_p) {400 130 1}
set device(inv_d_n) {300 130 1}
set device(drive_p) {500 130 1}
set device(drive_n) {2000 130 2}
set device(pass) {500 130 1}
set device(inv_sel_p) {600 130 1}
set device(inv_sel_n) {300 130 1}
set device(nor_p) {1000 130 1}
set device(nor_n_sel) {500 130 1}
set device(nor_n_rel) {2000 130 2}
set device(iso) {500 130 1}
set device(latch_p) {500 130 1}
set device(latch_n) {1000 130 1}
set device(tail) {2000 130 2}
set device(low_p) {600 130 1}
set device(low_n) {800 130 1}
set device(reset_p) {400 130 1}
set device(reset_n) {1200 130 1}
set device(q_p) {900 130 1}
set device(q_n) {1800 130 1}
set device(qn_p) {1200 130 1}
set device(qn_n) {1200 130 1}
set device(foot) {3000 130 2}
set device(diode) {150 130 1}

# Size and place the boost capacitors (nm)
# Read the boost capacitor's side from the column netlist, where it is given once
set netlist [open [file join $layout_dir .. spice column.spice]]
regexp -line {^\.param boost_side=([0-9.]+)u} [read $netlist] -> boost_um
close $netlist
set boost_side [expr {round($boost_um * 1000)}]
set boost_y -8000

# Start every periphery row here
set row_x0 -3700

# Join the tracks of one net by Metal3 jumpers, clear of the vertical lines
# The jumpers on the right are 0.7 um apart, to keep SAE off the sense nodes and REL off PASS.
array set jumper_x {
    D_N -1930 DRIVE_BL -520 PASS 0 DRIVE_BLB 520 NSEL 1930 D 4550 NSEL_N 5250 REL 5950
    SENSE_LOW -1930 SENSE -400 SENSE_B 400 SENSE_B_LOW 1930
    SAE 4550 RESET_N 5250 SET_N 5950 Q 6650 Q_N 7350
    DIODE_MID 4550
}

# Place the 16 cells, mirrored in pairs so that neighbours share their rails
proc draw_array {} {
    global cell_height cell_half_width rows line_x line_half_width
    load column
    set H $cell_height
    for {set row 0} {$row < $rows} {incr row} {
        box 0 0 0 0
        if {$row % 2 == 0} {
            getcell bitcell child 0 0 parent 0 [um [expr {$row * $H}]]
            set flip 0
        } else {
            getcell bitcell v child 0 0 parent 0 [um [expr {($row + 1) * $H}]]
            set flip 1
        }

        # Run the rails out to the supply lines
        set base [expr {$row * $H}]
        if {$flip} {
            set vss_y [expr {$base + $H - 150}]
            set vssa_y [expr {$base + $H - 1020}]
            set vdd_y [expr {$base + 190}]
        } else {
            set vss_y [expr {$base + 150}]
            set vssa_y [expr {$base + 1020}]
            set vdd_y [expr {$base + $H - 190}]
        }
        if {$row % 2 == 0} {
            rect m1 [expr {$line_x(VSS) - 200}] [expr {$vss_y - 150}] -$cell_half_width [expr {$vss_y + 150}]
            via_m1_m4 $line_x(VSS) $vss_y
        }
        rect m1 [expr {$line_x(VSSA) - 145}] [expr {$vssa_y - 80}] -$cell_half_width [expr {$vssa_y + 80}]
        via_m1_m4 $line_x(VSSA) $vssa_y
        if {$row % 2 == 0} {
            rect m1 $cell_half_width [expr {$vdd_y - 190}] [expr {$line_x(VDD) + 145}] [expr {$vdd_y + 190}]
            via_m1_m4 $line_x(VDD) $vdd_y
        }
    }

    # Label the wordlines
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row % 2 ? ($row + 1) * $H - 620 : $row * $H + 620}]
        rect m3 -1000 [expr {$y - 150}] 1000 [expr {$y + 150}]
        pin WL$row m3 0 $y
    }

    # Draw the supply lines
    set top [expr {$rows * $H}]
    foreach net {VSS VSSA VDD} {
        rect m4 [expr {$line_x($net) - $line_half_width}] 0 [expr {$line_x($net) + $line_half_width}] $top
    }
}

# Segment of fingers that all have the width of one finger of a named device
proc seg {name sd_nets gate_nets} {
    global device
    lassign $device($name) width length fingers
    return [list [expr {$width / $fingers}] $length $sd_nets $gate_nets]
}

# Refuse to share a diffusion between devices whose fingers differ
proc same_fingers {first second} {
    global device
    lassign $device($first) width_a length_a fingers_a
    lassign $device($second) width_b length_b fingers_b
    if {$width_a / $fingers_a != $width_b / $fingers_b || $length_a != $length_b} {
        error "$first and $second share a diffusion, so their fingers must match"
    }
}

# Draw the NOR2 pull-up stack, folded about PASS when each device has two fingers
proc nor_stack {} {
    global device
    if {[lindex $device(nor_p) 2] == 1} {
        return [seg nor_p {VDDP - PASS} {NSEL_N REL}]
    }
    return [seg nor_p {VDDP STACK PASS STACK VDDP} {NSEL_N REL REL NSEL_N}]
}

# Alternate two nets over the strips of a multi-finger device
proc alternate {first second fingers} {
    set nets {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Give every finger the same gate
proc repeat {net count} {
    return [lrepeat $count $net]
}

# Draw a PMOS row over an NMOS row (either may be empty) below y = cursor, and
# return the new cursor
proc draw_block {cursor p_segments p_tie p_gates p_sd n_segments n_tie n_gates n_sd} {
    global row_x0 block_end
    puts "column: block from y = [expr {$cursor / 1000.0}] um"
    set y $cursor
    if {[llength $p_segments]} {
        set top [row_top $p_segments]
        set lowest_gate [expr {$y - 400 - ([llength $p_gates] - 1) * 480}]
        set ref [expr {$lowest_gate - $top - 785}]
        lassign [draw_row p 1 $ref $row_x0 $p_segments $p_tie] x_end terminals
        connect_row $ref 1 $top $terminals $p_sd $p_gates
        set block_end [expr {max($block_end, $x_end)}]
        set y [expr {$ref - 500 - ([llength $p_sd] - 1) * 480}]
    }
    if {[llength $n_segments]} {
        set top [row_top $n_segments]
        set ref [expr {$y - 480 - ([llength $n_sd] - 1) * 480 - 500}]
        if {![llength $p_segments]} {
            set ref [expr {$y - 400 - ([llength $n_sd] - 1) * 480 - 500}]
        }
        lassign [draw_row n -1 $ref $row_x0 $n_segments $n_tie] x_end terminals
        connect_row $ref -1 $top $terminals $n_sd $n_gates
        set block_end [expr {max($block_end, $x_end)}]
        set y [expr {$ref - $top - 785 - ([llength $n_gates] - 1) * 480}]
    }
    return [expr {$y - 400}]
}

# Periphery below the array
proc draw_periphery {} {
    global device line_x line_half_width track_span block_end jumper_x periphery_bottom
    array unset track_span
    set block_end 0

    # Take the bit lines from Metal2 to Metal3
    foreach net {BL BLB} {
        set x $line_x($net)
        rect m2 [expr {$x - 100}] -450 [expr {$x + 100}] 0
        via_m2_m3 $x -250
    }

    # Draw precharge and keeper
    set cursor -600
    set cursor [draw_block $cursor [list \
            [seg keep {VDD BL} {BLB}] \
            [seg pre [alternate VDD BL [lindex $device(pre) 2]] [repeat PRE_N [lindex $device(pre) 2]]] \
            [seg eq {BL BLB} {PRE_N}] \
            [seg pre [alternate VDD BLB [lindex $device(pre) 2]] [repeat PRE_N [lindex $device(pre) 2]]] \
            [seg keep {BLB VDD} {BL}]] \
        VDD {PRE_N BL BLB} {VDD {BL BLB}} {} {} {} {}]

    # Draw the write driver
    set drive [lindex $device(drive_n) 2]
    set pass [lindex $device(pass) 2]
    set rel [lindex $device(nor_n_rel) 2]
    set p_channel {VDDP {D_N DRIVE_BLB} {DRIVE_BL NSEL_N} PASS}
    if {[lindex $device(nor_p) 2] > 1} {
        lappend p_channel STACK
    }
    set cursor [draw_block $cursor [list \
            [seg inv_d_p {VDDP D_N} {D}] \
            [seg drive_p {DRIVE_BL VDDP} {D_N}] \
            [seg drive_p {VDDP DRIVE_BLB} {D}] \
            [seg inv_sel_p {VDDP NSEL_N} {NSEL}] \
            [nor_stack]] \
        VDDP {D REL NSEL_N {D_N NSEL}} $p_channel \
        [list \
            [seg inv_d_n {VSS D_N} {D}] \
            [seg drive_n [alternate VSS DRIVE_BL $drive] [repeat D_N $drive]] \
            [seg pass [alternate DRIVE_BL BL $pass] [repeat PASS $pass]] \
            [seg pass [alternate DRIVE_BLB BLB $pass] [repeat PASS $pass]] \
            [seg drive_n [alternate VSS DRIVE_BLB $drive] [repeat D $drive]] \
            [seg inv_sel_n {VSS NSEL_N} {NSEL}] \
            [seg nor_n_sel {VSS PASS} {NSEL_N}] \
            [seg nor_n_rel [alternate PASS VSS $rel] [repeat REL $rel]]] \
        VSS {D NSEL_N {D_N PASS NSEL REL}} {VSS {DRIVE_BL DRIVE_BLB NSEL_N} {BL BLB} {D_N PASS}}]

    # Draw the sense amplifier, latch and isolation pairs mirrored in one diffusion
    same_fingers iso latch_p
    same_fingers latch_n tail
    set cursor [draw_block $cursor [list \
            [seg reset_p {VDDP RESET_N VDDP} {SAE SENSE_LOW}] \
            [seg low_p {SAE SENSE_LOW} {SENSE}] {spacer 60} \
            [seg iso {BL SENSE VDD SENSE_B BLB} {SAE SENSE_B SENSE SAE}] \
            [seg low_p {SENSE_B_LOW SAE} {SENSE_B}] {spacer 60} \
            [seg reset_p {VDDP SET_N VDDP} {SAE SENSE_B_LOW}] \
            [seg q_p {VDDP Q VDDP} {SET_N Q_N}] \
            [seg qn_p {VDDP Q_N VDDP} {RESET_N Q}]] \
        VDD {SAE {SENSE SET_N Q} {SENSE_B Q_N} {SENSE_LOW SENSE_B_LOW RESET_N}} \
        {VDDP {RESET_N Q_N} {BL SENSE_B} {SENSE_LOW SENSE BLB SET_N} {SENSE_B_LOW Q} VDD SAE} \
        [list \
            [seg reset_n {RESET_N - VSS} {SENSE_LOW SAE}] \
            [seg low_n {VSS SENSE_LOW} {SENSE}] \
            [seg latch_n {SENSE TAIL VSS TAIL SENSE_B} {SENSE_B SAE SAE SENSE}] \
            [seg low_n {SENSE_B_LOW VSS} {SENSE_B}] \
            [seg reset_n {SET_N - VSS} {SENSE_B_LOW SAE}] \
            [seg q_n {Q - VSS} {SET_N Q_N}] \
            [seg qn_n {Q_N - VSS} {RESET_N Q}]] \
        VSS {SAE {SENSE SENSE_B_LOW RESET_N Q} {SENSE_LOW SENSE_B SET_N} Q_N} \
        {VSS {SENSE_LOW TAIL SENSE_B_LOW Q} {SENSE SENSE_B SET_N} RESET_N Q_N}]

    # Draw the array footer
    set cursor [draw_block $cursor {} {} {} {} [list \
            [seg foot [alternate VSS VSSA [lindex $device(foot) 2]] [repeat STBY_N [lindex $device(foot) 2]]] \
            [seg diode {VSSA DIODE_MID VSS} {VSSA DIODE_MID}]] \
        VSS {STBY_N VSSA DIODE_MID} {VSS VSSA DIODE_MID}]
    set periphery_bottom $cursor

    # Draw the tracks, with vias onto the vertical lines and jumpers
    set jumper_nets {}
    foreach key [lsort [array names track_span]] {
        lassign $key net y
        lassign $track_span($key) lo hi
        if {[info exists line_x($net)]} {
            set lo [expr {min($lo, $line_x($net))}]
            set hi [expr {max($hi, $line_x($net))}]
            if {$net eq "BL" || $net eq "BLB"} {
                via_m2_m3 $line_x($net) $y
            } else {
                via_m2_m4 $line_x($net) $y
            }
        } elseif {[llength [array names track_span "$net *"]] > 1} {
            set x $jumper_x($net)
            if {[lsearch -exact $jumper_nets $net] < 0} {
                lappend jumper_nets $net
            }
            set lo [expr {min($lo, $x)}]
            set hi [expr {max($hi, $x)}]
            via_m2_m3 $x $y
            lappend jumper_y($net) $y
        }
        if {$hi - $lo < 330} {
            set hi [expr {$lo + 330}]
        }
        lappend track_pieces($y) [list [expr {$lo - 145}] [expr {$hi + 145}] $net]
        rect m2 [expr {$lo - 145}] [expr {$y - 120}] [expr {$hi + 145}] [expr {$y + 120}]
        if {[lsearch -exact {PRE_N NSEL D REL SAE Q STBY_N} $net] >= 0 && ![info exists labelled($net)]} {
            pin $net m2 $lo $y
            set labelled($net) 1
        }
    }

    # Refuse tracks whose nets come closer than the Metal2 spacing
    foreach y [array names track_pieces] {
        set pieces [lsort -integer -index 0 $track_pieces($y)]
        for {set i 1} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces [expr {$i - 1}]] lo hi net
            lassign [lindex $pieces $i] next_lo next_hi next_net
            if {$next_lo - $hi < 210} {
                error "track at y = $y: $net and $next_net are [expr {$next_lo - $hi}] nm apart"
            }
        }
    }

    # Draw the jumpers
    foreach net $jumper_nets {
        set ys [lsort -integer $jumper_y($net)]
        rect m3 [expr {$jumper_x($net) - 120}] [lindex $ys 0] [expr {$jumper_x($net) + 120}] [lindex $ys end]
    }

    # Run the lines through the periphery, the bit lines only to their last track
    foreach net {VSS VSSA VDD VDDP BL BLB} {
        set top [expr {$net eq "VDDP" ? -600 : 0}]
        set bottom $periphery_bottom
        if {$net eq "BL" || $net eq "BLB"} {
            set top -250
            set bottom 0
            foreach key [array names track_span "$net *"] {
                set bottom [expr {min($bottom, [lindex $key 1] - 145)}]
            }
        }
        set layer [expr {$net eq "BL" || $net eq "BLB" ? "m3" : "m4"}]
        rect $layer [expr {$line_x($net) - $line_half_width}] $bottom [expr {$line_x($net) + $line_half_width}] $top
        puts "column: $net line from [expr {$top / 1000.0}] to [expr {$bottom / 1000.0}] um"
        pin $net $layer $line_x($net) [expr {$bottom + 200}]
    }
}

# Top plate width, which must enclose the TopVia1 cuts that Magic places in the MIM
proc top_plate_half {} {
    global boost_side
    return [expr {max(820, $boost_side / 2 + 100)}]
}

# One boost capacitor centred on its bit line, with its Metal5 plate on BIT_EN.
# The top plate reaches the bit line through a Metal5 island on the side given by
# dir, where TopMetal1 leaves room for the via stack.
proc draw_boost_cap {net y dir} {
    global line_x boost_side
    set x $line_x($net)
    set half [expr {$boost_side / 2}]
    set contact [expr {$half - 5}]
    set plate [top_plate_half]
    rect m5 [expr {$x - $half - 600}] [expr {$y - $half - 600}] [expr {$x + $half + 600}] [expr {$y + $half + 600}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcc [expr {$x - $contact}] [expr {$y - $contact}] [expr {$x + $contact}] [expr {$y + $contact}]

    # Stack down to the Metal3 bit line
    set island [expr {$y + $dir * ($half + 1510)}]
    rect m5 [expr {$x - 310}] [expr {$island - 310}] [expr {$x + 310}] [expr {$island + 310}]
    rect via5 [expr {$x - 310}] [expr {$island - 310}] [expr {$x + 310}] [expr {$island + 310}]
    rect via4 [expr {$x - 100}] [expr {$island - 100}] [expr {$x + 100}] [expr {$island + 100}]
    rect m4 [expr {$x - 200}] [expr {$island - 200}] [expr {$x + 200}] [expr {$island + 200}]
    rect via3 [expr {$x - 100}] [expr {$island - 100}] [expr {$x + 100}] [expr {$island + 100}]
    set far [expr {$island + $dir * 630}]
    set near [expr {$y - $dir * $plate}]
    rect m6 [expr {$x - $plate}] [expr {min($far, $near)}] [expr {$x + $plate}] [expr {max($far, $near)}]
}

# Boost capacitors, one above the other, joined by their BIT_EN plates
proc draw_boost {y} {
    global boost_side
    set gap [expr {max(2 * [top_plate_half] + 1640, $boost_side + 1440)}]
    draw_boost_cap BL $y 1
    draw_boost_cap BLB [expr {$y - $gap}] -1
    set half [expr {$boost_side / 2 + 600}]
    rect m5 -300 [expr {$y - $gap + $half}] 300 [expr {$y - $half}]
    pin BIT_EN m5 0 [expr {$y - $gap / 2}]
}

# Build the column
puts "column: drawing the bit cell"
draw_bitcell
puts "column: placing $rows cells"
draw_array
load column
puts "column: drawing the periphery"
draw_periphery
draw_boost $boost_y

# Check with Magic's rules and write GDS
select top cell
puts "column: [box values] um, periphery to y = [expr {$periphery_bottom / 1000.0}] um"
drc check
drc catchup
set errors [drc list count total]
puts "column: $errors Magic DRC errors"
if {$errors > 0} {
    puts [drc listall why]
}
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "column: wrote $gds_file"
quit -noprompt
