# rionblsram bit-cell tile

# Size the tile (nm). The cell is centred on x = 0 and runs from its VSS rail at
# y = 0 to its VDD rail at the top, both shared with the mirrored neighbours.
set cell_height 3350
set cell_half_width 1415
set cell_bl_x 1160

# Draw the 6T cell: pull-down 0.36/0.13, pass gate and pull-up 0.15/0.18
proc draw_bitcell {} {
    global cell_height cell_half_width cell_bl_x
    load bitcell
    set H $cell_height
    set W $cell_half_width

    # Tie the substrate to VSS
    rect psd -500 0 500 320
    rect psc -300 90 -140 250
    rect psc 140 90 300 250
    rect m1 -$W 0 $W 300

    # Run the wordline in poly, strapped to Metal3
    rect poly -940 470 940 770
    rect pc -300 540 -140 700
    rect m1 -420 480 420 760
    rect via1 60 520 260 720
    rect m2 -300 480 400 760
    rect via2 -240 520 -40 720
    rect m3 -$W 470 $W 770

    # Draw the VSSA rail
    rect m1 -$W 940 $W 1100

    # Draw the pass gates and pull-downs
    rect ndiff -690 1210 690 1570
    foreach s {-1 1} {
        rect ndiff [expr {$s * 1010}] 1210 [expr {$s * 1310}] 1510
        rect ndiff [expr {$s * 690}] 1210 [expr {$s * 1010}] 1360
        rect nfet [expr {$s * 760}] 1210 [expr {$s * 940}] 1360
        rect nfet [expr {$s * 220}] 1210 [expr {$s * 350}] 1570
    }
    rect ndc -80 1280 80 1440
    rect m1 -130 1280 130 1440
    rect m1 -80 940 80 1280

    # Bring the pass-gate poly up from the wordline
    foreach s {-1 1} {
        rect poly [expr {$s * 760}] 770 [expr {$s * 940}] 1210
        rect poly [expr {$s * 760}] 1360 [expr {$s * 940}] 1540
    }

    # Contact the bit lines on Metal2
    foreach s {-1 1} {
        set xc [expr {$s * $cell_bl_x}]
        rect ndc [expr {$xc - 80}] 1280 [expr {$xc + 80}] 1440
        rect m1 [expr {$xc - 130}] 1280 [expr {$xc + 130}] 1640
        rect via1 [expr {$xc - 100}] 1325 [expr {$xc + 100}] 1525
        rect m2 [expr {$xc - 100}] 0 [expr {$xc + 100}] $H
    }

    # Contact the storage nodes
    rect ndc -620 1280 -460 1440
    rect ndc 460 1280 620 1440

    # Draw the inverter gates, 0.13 um at the pull-down and 0.18 um at the pull-up
    foreach s {-1 1} {
        rect poly [expr {$s * 220}] 1030 [expr {$s * 350}] 1210
        rect poly [expr {$s * 220}] 1570 [expr {$s * 350}] 2000
        rect poly [expr {$s * 220}] 2000 [expr {$s * 400}] 2510
        rect pfet [expr {$s * 220}] 2510 [expr {$s * 400}] 2660
        rect poly [expr {$s * 220}] 2660 [expr {$s * 400}] 2840
    }

    # Cross-couple Q to the right gate and QB to the left gate
    rect poly -10 1640 290 1940
    rect pc 60 1710 220 1870
    rect m1 -670 1660 220 1920
    rect poly -290 2120 10 2420
    rect pc -220 2190 -60 2350
    rect m1 -220 2140 670 2400
    rect m1 -670 1280 -410 2790
    rect m1 410 1280 670 2790
    rect m1 -700 2530 -540 2790
    rect m1 540 2530 700 2790

    # Draw the pull-ups in the n-well
    rect nwell -1080 1880 1080 $H
    rect pdiff -150 2510 150 2810
    foreach s {-1 1} {
        rect pdiff [expr {$s * 150}] 2510 [expr {$s * 220}] 2660
        rect pdiff [expr {$s * 400}] 2510 [expr {$s * 470}] 2660
        rect pdiff [expr {$s * 470}] 2510 [expr {$s * 770}] 2810
    }
    rect pdc -80 2580 80 2740
    rect pdc -700 2580 -540 2740
    rect pdc 540 2580 700 2740

    # Draw the VDD rail and n-well tie
    rect m1 -130 2580 130 2740
    rect m1 -80 2740 80 2970
    rect m1 -$W 2970 $W $H
    rect nsd -600 3020 600 $H
    rect nsc -300 3100 -140 3260
    rect nsc 140 3100 300 3260

    # Label the pins
    pin BL m2 -$cell_bl_x 2000
    pin BLB m2 $cell_bl_x 2000
    pin WL m3 0 620
    pin VSS m1 -700 150
    pin VSSA m1 -700 1020
    pin VDD m1 -700 3150
    pin Q m1 -580 2000
    pin QB m1 580 2000
}
