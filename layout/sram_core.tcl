# ------------------------------------------------------------------------------
# sram_core.tcl: array, replica and column slices by abutment
# ------------------------------------------------------------------------------

# Start from an empty folder, since load would read back an old cell.
file delete -force build/layout/core
file mkdir build/layout/core
cd build/layout/core

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The slices hang below the array, one under each column, with their top VSS
# rail on the array's lowest rail. The replica stands at the array's right
# edge with its load rows on the array's rows and its periphery beside the
# slices. Slice heights below are in the slice's own frame.

set rows     16
set columns  16
set group    4
set height   3.56
set width    5.40
set strap    1.60
set x_ground 0.28
set x_supply 1.32
set slice    34.50
set core     94.40
set load     24.40
set rail     0.15

set rails_vss  {0.40 5.90 13.45 19.00 24.85 27.55 31.05}
set rails_vddp {10.50 14.40 29.85}
set rail_vdd   4.90
set rail_vdda  32.60
set lines      {ISO 2.20 SAE 15.75 WRP 27.07 PCHB 34.05}

# replica rails and ports, in the core's frame
set replica_vddp   -14.35
set replica_vdda   -1.75
set x_replica_rwlr  96.93
set x_replica_pchb  97.635
set x_replica_cken  98.145
set x_replica_clamp 97.64
set x_replica_sae   98.17

# Joins at the right edge share one free track between the two straps of the
# last strap column.
set x_join [expr {$core - $strap + 0.80}]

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

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Vertical wire between via centres, with end caps
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.10}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.10}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.10}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.10}]
}

# Via from layer below to layer above, with end caps on both
proc via {cut below above x y} {
    rect $below [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect $above [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    square $cut $x $y 0.10
}

proc column_x {column} {
    global width strap group
    return [expr {$strap * (1 + $column / $group) + $width * $column}]
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# The leaves are kept as read, so their kit devices go out unchanged.

gds readonly true
foreach leaf {sram_array sram_column sram_replica} {
    gds read ../$leaf.gds
}

load sram_core

proc place {cell name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

place sram_array xarray 0 0
place sram_replica xreplica $core [expr {-$load}]
for {set column 0} {$column < $columns} {incr column} {
    place sram_column xcolumn$column [column_x $column] [expr {-$slice}]
}

# ------------------------------------------------------------------------------
# Strap columns under the array
# ------------------------------------------------------------------------------
# Rails of the last strap column stop short of the replica, whose own rails
# sit at other heights, except VDDA, which meets the replica's VDDA rail.

set last [expr {$columns / $group}]
for {set index 0} {$index <= $last} {incr index} {
    set x [expr {$index == 0 ? 0.0 : [column_x [expr {$index * $group - 1}]] + $width}]
    set ground [expr {$x + $x_ground}]
    set supply [expr {$x + $x_supply}]
    set right  [expr {$index == $last ? $x + 0.65 : $x + $strap}]

    # straps
    rect metal2 [expr {$ground - 0.18}] [expr {-$slice}] [expr {$ground + 0.18}] 0
    rect metal2 [expr {$supply - 0.18}] [expr {-$slice}] [expr {$supply + 0.18}] 0

    # rails
    foreach y $rails_vss {
        set y [expr {$y - $slice}]
        hline metal1 $x $right $y $rail
        square via1 $ground $y 0.10
    }
    foreach y [concat $rails_vddp $rail_vdd] {
        hline metal1 $x $right [expr {$y - $slice}] $rail
    }
    set y [expr {$rail_vdda - $slice}]
    hline metal1 $x [expr {$x + $strap}] $y $rail
    square via1 $supply $y 0.10

    # control lines
    if {$index < $last} {
        foreach {name y} $lines {
            hline metal3 $x [expr {$x + $strap}] [expr {$y - $slice}] $rail
        }
    }
}

# ------------------------------------------------------------------------------
# Joins to the replica
# ------------------------------------------------------------------------------

# VDDP from the slices' upper VDDP rail down to the replica's
set upper [expr {[lindex $rails_vddp end] - $slice}]
hline metal1 [expr {$core - $strap}] [expr {$x_join + 0.15}] $upper $rail
hline metal1 [expr {$x_join - 0.15}] $core $replica_vddp $rail
vwire metal2 $x_join $upper $replica_vddp
square via1 $x_join $upper 0.10
square via1 $x_join $replica_vddp 0.10

# VDDA meets the replica's rail, which sits 0.15 higher. The joint is widened
# to cover both, because the overlap alone is under the Metal1 minimum width.
set lower [expr {$rail_vdda - $slice}]
rect metal1 [expr {$core - 0.50}] [expr {$lower - $rail}] $core [expr {$replica_vdda + $rail}]

# SAE from the replica's driver, on Metal2 and Metal3 below the replica
set sae_line [expr {[dict get $lines SAE] - $slice}]
set sae_turn [expr {-$load - 1.40}]
hline metal3 [expr {$core - $strap}] [expr {$x_join + 0.10}] $sae_line $rail
vwire metal2 $x_replica_sae [expr {-$load + 0.15}] $sae_turn
via via2 metal2 metal3 $x_replica_sae $sae_turn
hwire metal3 $x_replica_sae $x_join $sae_turn
via via2 metal2 metal3 $x_join $sae_turn
vwire metal2 $x_join $sae_turn $sae_line
via via2 metal2 metal3 $x_join $sae_line

# PCHB from the replica's precharge line, on Metal4 up the strap column
set pchb_line [expr {[dict get $lines PCHB] - $slice}]
set pchb_turn [expr {-$load - 0.60}]
hline metal3 [expr {$core - $strap}] [expr {$x_join + 0.10}] $pchb_line $rail
vwire metal3 $x_replica_pchb [expr {-$load + 0.15}] $pchb_turn
via via3 metal3 metal4 $x_replica_pchb $pchb_turn
hwire metal4 $x_replica_pchb $x_join $pchb_turn
vwire metal4 $x_join $pchb_turn $pchb_line
via via3 metal3 metal4 $x_join $pchb_line

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    label $name c $layer
    port make
}

# wordlines, as the array labels them
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    set read  0.48
    set write 2.07
    if {$row % 2} {
        set read  [expr {$height - $read}]
        set write [expr {$height - $write}]
    }
    pin RWL$row metal3 0.20 [expr {$base + $read}]
    pin WWL$row metal3 0.20 [expr {$base + $write}]
}

foreach {name y} $lines {
    pin $name metal3 0.20 [expr {$y - $slice}]
}
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    pin D$column    metal2 [expr {$x + 0.81}] [expr {-$slice + 0.10}]
    pin DOUT$column metal2 [expr {$x + 3.75}] [expr {-$slice + 0.10}]
}

pin RWLR  metal3 $x_replica_rwlr  [expr {-$load + 0.10}]
pin CKEN  metal3 $x_replica_cken  [expr {-$load + 0.10}]
pin CLAMP metal2 $x_replica_clamp [expr {-$load + 0.10}]

pin VDDA  metal1 0.20 [expr {$rail_vdda - $slice}]
pin VDDP  metal1 0.20 [expr {[lindex $rails_vddp 0] - $slice}]
pin VDD   metal1 0.20 [expr {$rail_vdd - $slice}]
pin VSS   metal1 0.20 [expr {[lindex $rails_vss 0] - $slice}]

save sram_core
gds write ../sram_core.gds
quit -noprompt
