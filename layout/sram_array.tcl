# ------------------------------------------------------------------------------
# sram_array.tcl: 16 by 16 array of 10T bitcells
# ------------------------------------------------------------------------------

# Start from an empty folder, since load would read back an old cell.
file delete -force build/layout/array
file mkdir build/layout/array
cd build/layout/array

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The cell is mirrored about its vertical centre line. Each side holds one
# inverter with its write access device and the read stack that pulls the
# bitline on that side, so the read stack's lower gate is the same poly line
# as the inverter's.

set rows     16
set columns  16
set group    4

set width    5.40
set height   3.56
set strap    1.60
set x_ground 0.28
set x_supply 1.32

set x_bl     0.40
set x_access 0.95
set x_core   2.05

set y_read   0.85
set y_pull   1.70
set y_upper  2.20
set y_lower  2.65
set y_up     3.10

set rail     0.15
set well     0.46

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 on a vertical Metal2 line, with its Metal1 landing
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    square via1 $x $y 0.10
}

# Poly contact on a vertical gate line
proc polycontact {x y} {
    square poly $x $y 0.15
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    square polycont $x $y 0.08
}

# Gate via stack from the generator's own Via1 up to a Metal3 wordline
proc gatestack {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.10
}

# Devices are placed by the centre of their channel. The generator puts the
# lower left corner of the cell at the box, and a gate contact adds 0.19 um to
# the poly end on its side.
proc nmos {name w x y contact} {
    set below [expr {$w / 2.0 + ($contact eq "bottom" ? 0.37 : 0.18)}]
    box [um [expr {$x - 0.405}]] [um [expr {$y - $below}]] \
        [um [expr {$x - 0.405}]] [um [expr {$y - $below}]]
    set top    [expr {$contact eq "top"}]
    set bottom [expr {$contact eq "bottom"}]
    set via    [expr {$contact eq "none" ? 0 : 100}]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 m 1 \
        topc $top botc $bottom viasrc 0 viadrn 0 viagate $via
}

proc pmos {name w l x y} {
    box [um [expr {$x - 0.83}]] [um [expr {$y - 0.46}]] \
        [um [expr {$x - 0.83}]] [um [expr {$y - 0.46}]]
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

# ------------------------------------------------------------------------------
# Bitcell side
# ------------------------------------------------------------------------------
# side 0 stores q on BL, side 1 stores qb on BLB. The storage node of a side
# leaves on track y_own and contacts the other side's gate line there.

proc side {index y_own y_other} {
    global width x_bl x_access x_core y_read y_pull y_up height

    set sign  [expr {$index == 0 ? 1 : -1}]
    set base  [expr {$index == 0 ? 0.0 : $width}]
    set bl    [expr {$base + $sign * $x_bl}]
    set xa    [expr {$base + $sign * $x_access}]
    set xb    [expr {$base + $sign * $x_core}]
    set other [expr {$width - $xb}]
    set tag   $index

    # devices
    nmos xra$tag 0.30 $xa $y_read bottom
    nmos xpg$tag 0.30 $xa $y_pull top
    nmos xrd$tag 0.30 $xb $y_read none
    nmos xpd$tag 0.40 $xb $y_pull none
    pmos xpu$tag 0.15 0.30 $xb $y_up

    # bitline taps
    foreach y [list $y_read $y_pull] {
        via1 $bl $y
        rect metal1 [expr {min($bl, $xa - $sign * 0.2)}] [expr {$y - 0.08}] \
            [expr {max($bl, $xa - $sign * 0.2)}] [expr {$y + 0.08}]
    }

    # read stack and storage node
    foreach y [list $y_read $y_pull] {
        rect metal1 [expr {min($xa, $xb) + 0.2}] [expr {$y - 0.08}] \
            [expr {max($xa, $xb) - 0.2}] [expr {$y + 0.08}]
    }
    set node_in  [expr {$xb - $sign * 0.34}]
    set node_out [expr {$xb - $sign * 0.50}]
    rect metal1 [expr {min($node_in, $node_out)}] [expr {$y_pull - 0.08}] \
        [expr {max($node_in, $node_out)}] [expr {$y_up + 0.08}]
    rect metal1 [expr {min($node_out, $other - 0.08)}] [expr {$y_own - 0.10}] \
        [expr {max($node_out, $other + 0.08)}] [expr {$y_own + 0.10}]

    # supplies
    set ground_in  [expr {$xb + $sign * 0.125}]
    set ground_out [expr {$xb + $sign * 0.385}]
    rect metal1 [expr {min($ground_in, $ground_out)}] 0 \
        [expr {max($ground_in, $ground_out)}] [expr {$y_pull + 0.08}]
    set supply_in  [expr {$xb + $sign * 0.24}]
    set supply_out [expr {$xb + $sign * 0.50}]
    rect metal1 [expr {min($supply_in, $supply_out)}] [expr {$y_up - 0.08}] \
        [expr {max($supply_in, $supply_out)}] $height

    # gate line of the inner devices
    rect poly [expr {$xb - 0.065}] [expr {$y_read + 0.33}] [expr {$xb + 0.065}] [expr {$y_pull - 0.38}]
    rect poly [expr {$xb - 0.065}] [expr {$y_pull + 0.38}] [expr {$xb + 0.065}] [expr {$y_up - 0.255}]
    polycontact $xb $y_other
    if {$y_up - 0.255 - ($y_other + 0.15) < 0.18} {
        rect poly [expr {$xb - 0.15}] $y_other [expr {$xb + 0.15}] [expr {$y_up - 0.255}]
    }

    # wordline stacks
    gatestack $xa [expr {$y_read - 0.37}]
    gatestack $xa [expr {$y_pull + 0.37}]
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

load sram_bitcell
side 0 $y_upper $y_lower
side 1 $y_lower $y_upper

rect metal2 [expr {$x_bl - 0.10}] 0 [expr {$x_bl + 0.10}] $height
rect metal2 [expr {$width - $x_bl - 0.10}] 0 [expr {$width - $x_bl + 0.10}] $height
rect metal3 0 [expr {$y_read - 0.52}] $width [expr {$y_read - 0.22}]
rect metal3 0 [expr {$y_pull + 0.22}] $width [expr {$y_pull + 0.52}]
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
rect nwell 0 [expr {$y_up - $well}] $width $height
save sram_bitcell

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Odd rows are mirrored, so each VSS and VDDA rail and each N-well is shared by
# two rows. A strap column sits at both edges and after every fourth column.

load sram_array

proc column_x {column} {
    global width strap group
    return [expr {$strap * (1 + $column / $group) + $width * $column}]
}

set total_width [expr {[column_x [expr {$columns - 1}]] + $width + $strap}]
set total_height [expr {$rows * $height}]

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $column]
        set y [expr {$row * $height}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell sram_bitcell
        identify xcell${row}_${column}
        if {$row % 2} {
            upsidedown
            box [um $x] [um $y] [um $x] [um $y]
            move to [um $x] [um $y]
        }
    }
}

# rails, wells and wordlines across the straps
for {set rail_index 0} {$rail_index <= $rows} {incr rail_index} {
    set y [expr {$rail_index * $height}]
    rect metal1 0 [expr {$y - $rail}] $total_width [expr {$y + $rail}]
    if {$rail_index % 2} {
        set reach [expr {$height - $y_up + $well}]
        rect nwell 0 [expr {$y - $reach}] $total_width [expr {$y + $reach}]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    foreach offset [list [expr {$y_read - 0.37}] [expr {$y_pull + 0.37}]] {
        set y [expr {$row % 2 ? $base + $height - $offset : $base + $offset}]
        rect metal3 0 [expr {$y - 0.15}] $total_width [expr {$y + 0.15}]
    }
}

# strap columns
for {set index 0} {$index <= $columns / $group} {incr index} {
    set x [expr {$index == 0 ? 0.0 : [column_x [expr {$index * $group - 1}]] + $width}]
    set ground [expr {$x + $x_ground}]
    set supply [expr {$x + $x_supply}]
    rect metal2 [expr {$ground - 0.18}] [expr {-$rail}] [expr {$ground + 0.18}] [expr {$total_height + $rail}]
    rect metal2 [expr {$supply - 0.18}] [expr {-$rail}] [expr {$supply + 0.18}] [expr {$total_height + $rail}]
    for {set rail_index 0} {$rail_index <= $rows} {incr rail_index} {
        set y [expr {$rail_index * $height}]
        if {$rail_index % 2} {
            rect nsubdiff [expr {$x + 0.33}] [expr {$y - $rail}] [expr {$x + 1.27}] [expr {$y + $rail}]
            set contact nsubdiffcont
            square via1 $supply $y 0.10
        } else {
            rect psubdiff [expr {$x + 0.33}] [expr {$y - $rail}] [expr {$x + 1.27}] [expr {$y + $rail}]
            set contact psubdiffcont
            square via1 $ground $y 0.10
        }
        foreach offset {0.56 1.04} {
            square $contact [expr {$x + $offset}] $y 0.08
        }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    label $name c $layer
    port make
}

for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    pin BL$column  metal2 [expr {$x + $x_bl}] [expr {$total_height - 1.2}]
    pin BLB$column metal2 [expr {$x + $width - $x_bl}] [expr {$total_height - 1.2}]
}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    set read  [expr {$y_read - 0.37}]
    set write [expr {$y_pull + 0.37}]
    if {$row % 2} {
        set read  [expr {$height - $read}]
        set write [expr {$height - $write}]
    }
    pin RWL$row metal3 0.2 [expr {$base + $read}]
    pin WWL$row metal3 0.2 [expr {$base + $write}]
}
pin VSS  metal2 $x_ground [expr {$height * 8}]
pin VDDA metal2 $x_supply [expr {$height * 7}]

save sram_array
gds write ../sram_array.gds
quit -noprompt
