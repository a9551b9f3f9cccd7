# ------------------------------------------------------------------------------
# sram_replica.tcl: replica column that times the sense enable
# ------------------------------------------------------------------------------

# Start from an empty folder, since load would read back an old cell.
file delete -force build/layout/replica
file mkdir build/layout/replica
cd build/layout/replica

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# The periphery sits below the 16 load cells. From the bottom edge up it holds
# the SAE driver, the enable gate with the detector, the discharge stacks and
# the precharge, each band between two Metal1 rails.

set rows     16
set width    5.40
set height   3.56
set rail     0.15
set well     0.46

set x_bl     0.40
set x_access 0.95
set x_core   2.05
set y_read   0.85
set y_pull   1.70
set y_up     3.10

set x_tap    3.40
set x_ground 4.72
set x_supply 5.14

set y_vss_lower 0.15
set y_vddp      10.05
set y_vss_upper 20.45
set y_vdda      22.65
set y_load      24.40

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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    square via1 $x $y 0.10
}

# Via stack from a Metal1 gate line up to a Metal3 port line
proc stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.10
}

proc polycontact {x y} {
    square poly $x $y 0.15
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    square polycont $x $y 0.08
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Devices are placed by the lower left corner of their Activ. Fingers sit on
# a 0.51 um pitch, source and drain columns 0.15 um and gates 0.405 um in from
# the Activ edge.
proc device {kind name w nf x y contact} {
    set dx [expr {$kind eq "pmos" ? 0.31 : 0.0}]
    if {$contact eq "bottom"} {
        set dy 0.37
    } else {
        set dy [expr {$kind eq "pmos" ? 0.31 : 0.18}]
    }
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l 0.13 nf $nf m 1 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0
}

proc column {x index} {
    return [expr {$x + 0.15 + 0.51 * $index}]
}

proc gate {x index} {
    return [expr {$x + 0.405 + 0.51 * $index}]
}

proc tap {kind x1 x2 y} {
    rect ${kind}diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.23}]} {$x < $x2 - 0.15} {set x [expr {$x + 0.48}]} {
        square ${kind}diffcont $x $y 0.08
    }
}

# ------------------------------------------------------------------------------
# Load cell
# ------------------------------------------------------------------------------
# The true side of the bitcell with only the write access device and the read
# stack. All three gates sit on VSS and the write access device's inner end
# on VDDA, as a stored one.

load sram_replica_load

device nmos xra 0.30 1 [expr {$x_access - 0.405}] [expr {$y_read - 0.15}] bottom
device nmos xpg 0.30 1 [expr {$x_access - 0.405}] [expr {$y_pull - 0.15}] none
device nmos xrd 0.30 1 [expr {$x_core - 0.405}] [expr {$y_read - 0.15}] bottom

# gates to VSS
vline poly $x_access [expr {$y_read + 0.15}] [expr {$y_pull - 0.15}] 0.065
rect metal1 [expr {$x_access - 0.13}] 0 [expr {$x_access + 0.13}] [expr {$y_read - 0.29}]
rect metal1 [expr {$x_core - 0.13}] 0 [expr {$x_core + 0.385}] [expr {$y_read - 0.29}]
rect metal1 [expr {$x_core + 0.125}] 0 [expr {$x_core + 0.385}] [expr {$y_read + 0.08}]

# bitline taps and read node
foreach y [list $y_read $y_pull] {
    via1 $x_bl $y
    hline metal1 $x_bl [expr {$x_access - 0.2}] $y 0.08
}
hline metal1 [expr {$x_access + 0.2}] [expr {$x_core - 0.2}] $y_read 0.08

# stored one
rect metal1 [expr {$x_access + 0.125}] [expr {$y_pull - 0.08}] [expr {$x_access + 0.385}] $height

rect metal2 [expr {$x_bl - 0.10}] 0 [expr {$x_bl + 0.10}] $height
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height
rect nwell 0 [expr {$y_up - $well}] $width $height
save sram_replica_load

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------
# Odd rows are mirrored as in the array, so the rails and wells line up with
# the array's and join them by abutment.

load sram_replica

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y_load + $row * $height}]
    box 0 [um $y] 0 [um $y]
    getcell sram_replica_load
    identify xload$row
    if {$row % 2} {
        upsidedown
        box 0 [um $y] 0 [um $y]
        move to 0 [um $y]
    }
}

set top [expr {$y_load + $rows * $height}]

for {set index 0} {$index <= $rows} {incr index} {
    set y [expr {$y_load + $index * $height}]
    rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
    if {$index % 2} {
        set reach [expr {$height - $y_up + $well}]
        rect nwell 0 [expr {$y - $reach}] $width [expr {$y + $reach}]
        tap nsub $x_tap [expr {$x_tap + 0.94}] $y
        square via1 $x_supply $y 0.10
    } else {
        tap psub $x_tap [expr {$x_tap + 0.94}] $y
        square via1 $x_ground $y 0.10
    }
}

# ------------------------------------------------------------------------------
# Rails and straps
# ------------------------------------------------------------------------------

foreach y [list $y_vss_lower $y_vddp $y_vss_upper $y_vdda] {
    hline metal1 0 $width $y $rail
}
tap psub 0.40 1.60 $y_vss_lower
tap nsub 0.30 1.00 $y_vddp
tap psub 4.55 5.25 $y_vss_upper
tap nsub 1.60 3.00 $y_vdda

vline metal2 $x_ground 0 [expr {$top + $rail}] 0.10
vline metal2 $x_supply [expr {$y_vdda - $rail}] [expr {$top - $height + $rail}] 0.10
foreach y [list $y_vss_lower $y_vss_upper] {
    square via1 $x_ground $y 0.10
}
square via1 $x_supply $y_vdda 0.10

rect nwell 0 4.27 $width 12.85
rect nwell 0 22.10 3.30 23.85

# ------------------------------------------------------------------------------
# SAE driver
# ------------------------------------------------------------------------------
# xnh and xnd face each other across SAE. xpd's middle column is SAE and its
# outer columns VDDP.

set x_hold  2.835
set x_down  3.895
set x_up    3.11
set y_n1    0.90
set y_p1    4.60

device nmos xnh 1.00 1 $x_hold $y_n1 top
device nmos xnd 3.00 1 $x_down $y_n1 none
device pmos xpd 5.00 2 $x_up $y_p1 bottom

set sae [column $x_up 1]

# sources
vline metal1 [column $x_hold 0] $y_vss_lower [expr {$y_n1 + 0.2}] 0.13
vline metal1 [column $x_down 1] $y_vss_lower [expr {$y_n1 + 0.2}] 0.13
foreach index {0 2} {
    vline metal1 [column $x_up $index] [expr {$y_p1 + 4.9}] $y_vddp 0.13
}

# SAE
rect metal1 [expr {[column $x_hold 1] - 0.13}] 0.50 [expr {[column $x_down 0] + 0.13}] [expr {$y_n1 + 0.1}]
via1 $sae 0.60
foreach y {5.10 6.60 8.10 9.10} {
    via1 $sae $y
}
vline metal2 $sae 0 9.25 0.10

# CLAMP
set clamp [gate $x_hold 0]
via1 $clamp [expr {$y_n1 + 1.22}]
rect metal1 [expr {$clamp - 0.15}] [expr {$y_n1 + 1.12}] [expr {$clamp + 0.15}] [expr {$y_n1 + 1.43}]
vline metal2 $clamp 0 [expr {$y_n1 + 1.37}] 0.10

# sab to both gates
# xnd's gate reaches xpd's contact in poly, since a contact of its own would
# sit too close to xpd's.
set sab [gate $x_down 0]
vline poly $sab [expr {$y_n1 + 3.0}] 4.40 0.065
rect poly [expr {[gate $x_up 1] + 0.075}] 4.23 [expr {$sab + 0.065}] 4.40
rect metal1 [expr {[gate $x_up 0] - 0.13}] 4.22 [expr {$sab + 0.15}] 4.46
via1 $sab 4.35

# ------------------------------------------------------------------------------
# Enable gate, detector and sense input
# ------------------------------------------------------------------------------
# xpb1 to xpb3 are the three fingers of one device and xnb1 to xnb3 the
# series fingers of another, each finger on its own gate, so the nodes between
# the series fingers need no wiring.

set x_detector 1.26
set x_gate     2.32
set x_sense    0.20
set y_p2       10.50
set y_n2       14.00

device pmos xpdt 2.00 1 $x_detector $y_p2 top
device pmos xpb  1.00 3 $x_gate $y_p2 top
device nmos xndt 0.30 1 $x_detector $y_n2 bottom
device nmos xnb  6.00 3 $x_gate $y_n2 bottom
device nmos xdsa 6.00 1 $x_sense $y_n2 bottom

# supplies
foreach x [list [column $x_detector 0] [column $x_gate 0] [column $x_gate 2]] {
    vline metal1 $x $y_vddp [expr {$y_p2 + 0.1}] 0.13
}
foreach x [list [column $x_detector 0] [column $x_gate 3]] {
    vline metal1 $x [expr {$y_n2 + 0.1}] $y_vss_upper 0.13
}
set drain [column $x_sense 1]
foreach y {14.40 15.60 16.80 18.00 19.20} {
    via1 $drain $y
}
square via1 $drain $y_vddp 0.10
vline metal2 $drain [expr {$y_vddp - $rail}] 19.35 0.10

# gate lines across the channel
foreach index {0 1 2} {
    vline metal1 [gate $x_gate $index] 11.64 13.86 0.13
}
vline metal1 [gate $x_detector 0] 12.64 13.86 0.13
hline metal1 0.25 [expr {[gate $x_detector 0] + 0.13}] 13.78 0.08

# det
set det [column $x_detector 1]
via1 $det 11.50
via1 $det 14.15
rect metal1 [expr {$det - 0.15}] 14.045 [expr {$det + 0.15}] 14.40
vline metal2 $det 11.35 14.30 0.10
hline metal2 [expr {$det - 0.10}] 2.35 13.20 0.10
via1 2.20 13.20
hline metal1 2.05 [expr {[gate $x_gate 0] + 0.13}] 13.20 0.10

# sab
foreach index {1 3} {
    via1 [column $x_gate $index] 11.00
}
hline metal2 [expr {[column $x_gate 1] - 0.15}] [expr {$sab + 0.10}] 11.00 0.10
via1 [column $x_gate 0] 14.50
hline metal2 [expr {[column $x_gate 0] - 0.15}] [expr {$sab + 0.10}] 14.50 0.10
vline metal2 $sab 4.20 14.60 0.10

# PCHB and CKEN
set pchb [gate $x_gate 1]
set cken [gate $x_gate 2]
stack $pchb 12.25
stack $cken 13.15

# ------------------------------------------------------------------------------
# Discharge stacks and write driver stand-in
# ------------------------------------------------------------------------------
# Both read stacks share one four-finger device (VDDA, RWLR, RWLR, VDDA) with
# rbl in the middle. Its gate contacts are drawn here, since the generator
# puts them on one side only.

set x_load  0.25
set x_stack 1.36
set y_n3    21.20

device nmos xdwd 0.50 1 $x_load $y_n3 bottom
device nmos xrs  0.30 4 $x_stack $y_n3 none

# xdwd gate and source to VSS
rect metal1 [expr {[gate $x_load 0] - 0.13}] $y_vss_upper [expr {[column $x_load 1] + 0.13}] [expr {$y_n3 - 0.14}]
vline metal1 [column $x_load 1] $y_vss_upper [expr {$y_n3 + 0.1}] 0.13

foreach index {0 4} {
    vline metal1 [column $x_stack $index] $y_vss_upper [expr {$y_n3 + 0.1}] 0.13
}
# The VDDA contacts stand off so that the floating middle columns can grow to
# the minimum Metal1 area.
foreach index {0 3} {
    vline poly [gate $x_stack $index] [expr {$y_n3 + 0.3}] [expr {$y_n3 + 0.72}] 0.065
    polycontact [gate $x_stack $index] [expr {$y_n3 + 0.72}]
    vline metal1 [gate $x_stack $index] [expr {$y_n3 + 0.72}] $y_vdda 0.13
}
foreach index {1 3} {
    vline metal1 [column $x_stack $index] [expr {$y_n3 + 0.07}] [expr {$y_n3 + 0.44}] 0.13
}
foreach index {1 2} {
    polycontact [gate $x_stack $index] [expr {$y_n3 - 0.22}]
}
set rwlr [column $x_stack 2]
hline metal1 [expr {[gate $x_stack 1] - 0.13}] [expr {[gate $x_stack 2] + 0.13}] [expr {$y_n3 - 0.22}] 0.105
stack $rwlr [expr {$y_n3 - 0.22}]

# rbl
vline metal1 $rwlr [expr {$y_n3 + 0.1}] 22.20 0.13
via1 $rwlr 22.15
hline metal2 [expr {$x_bl - 0.10}] [expr {$rwlr + 0.15}] 22.15 0.10
via1 $x_bl [expr {$y_n3 + 0.25}]

# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------

set x_pre 0.31
set y_pre 23.10

device pmos xpre 0.40 1 $x_pre $y_pre top
vline metal1 [column $x_pre 1] $y_vdda [expr {$y_pre + 0.1}] 0.13
via1 $x_bl [expr {$y_pre + 0.2}]
rect metal1 0.25 [expr {$y_pre - 0.12}] [expr {[column $x_pre 0] + 0.13}] [expr {$y_pre + 0.33}]
hline metal1 [expr {[gate $x_pre 0] - 0.13}] $pchb [expr {$y_pre + 0.62}] 0.08
stack $pchb [expr {$y_pre + 0.62}]

# ------------------------------------------------------------------------------
# Bitline and port lines
# ------------------------------------------------------------------------------

vline metal2 $x_bl 13.63 $y_load 0.10
via1 $x_bl 13.78

vline metal3 $rwlr  0 [expr {$y_n3 + 0.03}] 0.10
vline metal3 $pchb  0 [expr {$y_pre + 0.87}] 0.10
vline metal3 $cken  0 13.40 0.10

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    label $name c $layer
    port make
}

pin RWLR  metal3 $rwlr  0.10
pin PCHB  metal3 $pchb  0.10
pin CKEN  metal3 $cken  0.10
pin CLAMP metal2 $clamp 0.10
pin SAE   metal2 $sae   0.10
pin VDDA  metal1 2.70 $y_vdda
pin VDDP  metal1 2.70 $y_vddp
pin VSS   metal1 2.70 $y_vss_lower

save sram_replica
gds write ../sram_replica.gds
quit -noprompt
