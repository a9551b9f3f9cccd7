# ------------------------------------------------------------------------------
# sram_column.tcl: column slice below the bitcell array
# ------------------------------------------------------------------------------

# Start from an empty folder, since load would read back an old cell.
file delete -force build/layout/column
file mkdir build/layout/column
cd build/layout/column

set width 5.40
set rail  0.15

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

# Wires run between centre points and overlap by their half width at each end
proc hwire {layer x1 x2 y {half 0.08}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.08}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Each via carries end caps in y on the metals it joins, so a wire may end on it.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    square via1 $x $y 0.10
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    square via2 $x $y 0.10
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.10}] [expr {$y - 0.15}] [expr {$x + 0.10}] [expr {$y + 0.15}]
    square via3 $x $y 0.10
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
}

# Metal1 landing large enough to stand alone
proc land {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}

# Metal1 up to Metal3
proc stack {x y} {
    via1 $x $y
    pad metal2 $x $y
    via2 $x $y
}

# Metal1 up to Metal4
proc riser {x y} {
    stack $x $y
    pad metal3 $x $y
    via3 $x $y
}

# Gate contact with its own Via1, for a gate reached on Metal2
proc tab {x y} {
    contact $x $y
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.105}] [expr {$x + 0.22}] [expr {$y + 0.105}]
    via1 $x $y
}

proc contact {x y} {
    square poly $x $y 0.15
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    square polycont $x $y 0.08
}

# Supply rail across the slice, with a tap row under it
proc rail {y {tap ""}} {
    global width rail
    rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
    if {$tap eq ""} return
    rect $tap 0.60 [expr {$y - $rail}] 4.80 [expr {$y + $rail}]
    for {set x 0.80} {$x < 4.70} {set x [expr {$x + 0.40}]} {
        square ${tap}cont $x $y 0.08
    }
}

# Control line across the slice on Metal3
proc line {y} {
    global width rail
    rect metal3 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is placed by the lower left corner of its channel (x at the diffusion
# edge). Gates are drawn without contacts, and each gets its own where needed.
# The instance name goes into the parameters as well, because the generator
# names its cell by a short hash of the values, and two sizes in this slice
# share one (a second device of that name would be drawn into the first).

proc device {type name w l nf x y} {
    set dx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set dy [expr {$type eq "pmos" ? 0.31 : 0.18}]
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 device $name
}

proc strip {x l k} {
    return [expr {$x + 0.15 + $k * (0.38 + $l)}]
}

proc gate {x l k} {
    return [expr {$x + 0.34 + $l / 2.0 + $k * (0.38 + $l)}]
}

# Source or drain strip carried on Metal1 from y1 to y2
proc extend {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

load sram_column

# ------------------------------------------------------------------------------
# Output NOR on VDD
# ------------------------------------------------------------------------------

rail 0.40 psubdiff

device nmos xniso 0.30 0.13 1 2.025 0.95
device nmos xnout 0.60 0.13 1 3.090 0.95
device pmos xpiso 1.50 0.20 1 1.990 2.70
device pmos xpout 1.50 0.13 1 3.090 2.70
rect nwell 0.31 2.39 5.09 5.36
rail 4.90 nsubdiff

# sources
extend 2.685 0.40 1.05
extend 3.240 0.40 1.05
extend 2.140 4.10 4.90

# DOUT
extend 2.175 0.84 1.05
extend 3.750 0.84 1.05
via1 2.175 0.84
via1 3.750 0.84
hwire metal2 2.175 3.750 0.84 0.10
extend 3.750 4.10 4.45
via1 3.750 4.45
rect metal2 3.65 0 3.85 4.45

# series node
hwire metal1 2.720 3.240 3.45

# ISO and qb gate columns
contact 2.430 1.47
contact 2.430 2.48
rect metal1 2.30 1.47 2.56 2.48
stack 2.430 2.20
line 2.20
contact 3.495 1.77
contact 3.495 2.48
rect metal1 3.365 1.77 3.625 2.48
via1 4.250 2.20
hwire metal1 3.495 4.250 2.20

# ------------------------------------------------------------------------------
# Output latch, set-reset pair
# ------------------------------------------------------------------------------

rail 5.90 psubdiff

device nmos xnq1 0.60 0.13 1 0.75 6.55
device nmos xnq2 0.30 0.13 1 1.77 6.85
device nmos xnb2 0.30 0.13 1 2.82 6.85
device nmos xnb1 0.60 0.13 1 3.84 6.55
device pmos xlatchl 0.80 0.13 2 0.75 8.97
device pmos xlatchr 0.80 0.13 2 3.33 8.97

# sources
foreach {x top} {0.90 6.65 2.43 6.95 2.97 6.95 4.50 6.65} {
    extend $x 5.90 $top
}
foreach x {0.90 4.50} {
    extend $x 9.70 10.50
}

# q and qb, joined under the pull-downs and carried up on Metal2
extend 1.41 6.40 6.65
extend 1.92 6.40 6.95
hwire metal1 1.41 1.92 6.40 0.13
via1 1.92 6.40
extend 3.48 6.40 6.95
extend 3.99 6.40 6.65
hwire metal1 3.48 3.99 6.40 0.13
via1 3.48 6.40
hwire metal2 3.48 4.25 6.40 0.10
vwire metal2 4.25 2.20 6.40 0.10
foreach x {1.92 3.48} {
    extend $x 9.70 10.02
    via1 $x 10.02
    vwire metal2 $x 6.40 10.02 0.10
}

# gates
foreach x {1.155 2.175 3.225 4.245} {
    contact $x 7.37
}
foreach x {1.155 1.665 3.735 4.245} {
    contact $x 8.75
}
vwire metal1 1.155 7.37 8.75
vwire metal1 4.245 7.37 8.75
vwire metal1 1.665 7.75 8.75
hwire metal1 1.665 2.40 7.75
vwire metal1 2.175 7.37 7.75
via1 2.40 7.75
hwire metal2 2.40 3.48 7.75 0.10
vwire metal1 3.225 7.37 7.75
hwire metal1 2.90 3.735 7.75
vwire metal1 3.735 7.75 8.75
vwire metal1 2.90 7.75 8.35
stack 2.90 8.35
hwire metal3 1.92 2.90 8.35 0.10
via2 1.92 8.35
via1 1.155 8.10
via1 4.245 8.10

rail 10.50 nsubdiff

# ------------------------------------------------------------------------------
# Output latch, input inverters
# ------------------------------------------------------------------------------

device pmos xinvp 0.80 0.13 2 2.04 11.05
device nmos xinvn 0.30 0.13 2 2.04 12.60
rect nwell 0.31 8.66 5.09 12.16

extend 2.70 10.50 11.15
extend 2.70 12.80 13.45

# rst and set
foreach x {2.19 3.21} {
    extend $x 11.75 12.70
    via1 $x 11.25
}
hwire metal2 1.155 2.19 11.25 0.10
vwire metal2 1.155 8.10 11.25 0.10
hwire metal2 3.21 4.245 11.25 0.10
vwire metal2 4.245 8.10 11.25 0.10

# RSTB and SETB, poly through the well edge
foreach {x end} {2.445 1.45 2.955 3.95} {
    vwire poly $x 11.85 12.60 0.065
    hwire poly $x $end 12.30 0.075
    tab $end 12.30
}

rail 13.45 psubdiff

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------
# The load and reset devices share one finger row, mirrored about the centre.
# From the left: sr, SAE, VDDP, SETB, RSTB, SAE, VDDP, SAE, SETB, RSTB, VDDP,
# SAE, sl. The cross-coupled gates run as poly straight up into the latch.

rail 14.40 nsubdiff
device pmos xsensep 0.50 0.13 6 1.02 14.95
rect nwell 0.31 13.94 5.09 15.76

foreach x {1.68 2.70 3.72} {
    extend $x 14.40 15.05
}

# RSTB and SETB down to the output latch
via1 2.19 15.20
hwire metal2 1.45 2.19 15.20 0.10
vwire metal2 1.45 12.30 17.92 0.10
via1 3.21 15.20
hwire metal2 3.21 3.95 15.20 0.10
vwire metal2 3.95 12.30 18.52 0.10

# SAE gates and line
line 15.75
vwire poly 1.425 15.45 15.75 0.065
hwire poly 1.425 0.70 15.75 0.15
contact 0.70 15.75
land 0.70 15.75
stack 0.70 15.75
foreach x {2.445 2.955 3.975} {
    vwire poly $x 15.45 15.75 0.065
}
hwire poly 2.445 2.955 15.75 0.15
contact 2.70 15.75
land 2.70 15.75
stack 2.70 15.75
hwire poly 3.975 4.70 15.75 0.15
contact 4.70 15.75
land 4.70 15.75
stack 4.70 15.75

# cross-coupled gates
foreach x {1.935 3.465} {
    vwire poly $x 15.45 16.70 0.065
}

# latch pull-downs, each with a dummy on its outer side shorted to its own source
device nmos xlatchnl 1.00 0.30 2 0.765 16.70
device nmos xlatchnr 1.00 0.30 2 2.975 16.70

# sr, RSTB, SETB and sl joined between the rows
extend 1.17 15.38 16.40
extend 0.915 16.40 16.77
extend 1.595 16.40 16.77
hwire metal1 0.915 1.595 16.40 0.13
via1 0.915 16.40
extend 2.19 15.38 16.40
extend 2.275 16.40 16.77
extend 3.21 15.38 16.40
extend 3.125 16.40 16.77
extend 4.23 15.38 16.40
extend 3.805 16.40 16.77
extend 4.485 16.40 16.77
hwire metal1 3.805 4.485 16.40 0.13
via1 4.485 16.40

# latch gates from above: SETB on Metal3 over RSTB
foreach x {1.255 1.935 3.465 4.145} {
    contact $x 17.92
}
rect metal1 3.315 17.815 3.615 18.125
stack 3.465 17.92
hwire metal3 1.45 3.465 17.92 0.10
via2 1.45 17.92
vwire metal1 1.935 17.92 18.52
stack 1.935 18.52
hwire metal3 1.935 3.95 18.52 0.10
via2 3.95 18.52
extend 0.915 17.63 17.92
hwire metal1 0.915 1.255 17.92
extend 4.485 17.63 17.92
hwire metal1 4.145 4.485 17.92

rail 19.00 psubdiff

# tail, gate reached from below on Metal2
device nmos xtail 0.60 0.13 1 1.695 19.80
extend 1.845 19.00 19.90
vwire poly 2.10 19.50 19.80 0.065
hwire poly 2.10 2.70 19.50 0.15
tab 2.70 19.50
vwire metal2 2.70 15.75 19.50 0.10
via1 2.355 20.10

# input pair as tail, tail, sl, tail, sr, tail, tail: each side's two fingers
# share its drain strip, so sl and sr carry the same diffusion, and the end
# dummies are shorted to the tail
device nmos xpair 3.00 0.13 6 1.02 21.15

# BL on the left pair and BLB on the right pair, each dummy gate on its strips
foreach x {1.935 2.445 3.975} {
    contact $x 20.93
}
hwire metal1 0.40 2.445 20.93
via1 0.40 20.93
extend 3.72 20.93 21.22
extend 4.23 20.93 21.22
hwire metal1 3.72 4.23 20.93
foreach x {1.425 2.955 3.465} {
    contact $x 24.37
}
hwire metal1 2.955 5.00 24.37
via1 5.00 24.37
extend 1.17 24.08 24.37
extend 1.68 24.08 24.37
hwire metal1 1.17 1.68 24.37

# tail, sl and sr on Metal2 across the fingers
foreach x {1.68 2.70 3.72} {
    via1 $x 21.70
}
hwire metal2 1.68 3.72 21.70 0.10
vwire metal2 2.355 20.10 21.70 0.10
rect metal2 2.255 21.55 2.80 21.80
via1 2.19 22.20
hwire metal2 2.19 4.485 22.20 0.10
vwire metal2 4.485 16.40 22.20 0.10
via1 3.21 22.80
hwire metal2 0.915 3.21 22.80 0.10
vwire metal2 0.915 16.40 22.80 0.10

rail 24.85 psubdiff

# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------
# One finger row: BL, WRP, nl, db, VSS, D, nr, WRP, BLB. Gate contacts sit on
# poly stubs off the strips, so the VSS strip can run to both rails.

device nmos xwrite 1.00 0.13 4 1.53 25.85
extend 2.70 24.85 27.55

foreach {x y} {1.68 26.35 3.72 26.35} {
    via1 $x $y
}
hwire metal2 0.40 1.68 26.35 0.10
hwire metal2 3.72 5.00 26.35 0.10

# db and D from below
vwire poly 2.445 25.67 25.30 0.065
hwire poly 2.445 2.10 25.30 0.15
tab 2.10 25.30
vwire poly 2.955 25.67 25.30 0.065
hwire poly 2.955 3.30 25.30 0.15
tab 3.30 25.30

# WRP from above
foreach {x end} {1.935 1.25 3.465 4.25} {
    vwire poly $x 26.85 27.07 0.065
    hwire poly $x $end 27.07 0.15
    contact $end 27.07
    rect metal1 [expr {$end - 0.20}] 26.955 [expr {$end + 0.20}] 27.185
    stack $end 27.07
}
line 27.07

rail 27.55 psubdiff

# data complement
device nmos xndb 0.20 0.13 1 1.95 28.10
device pmos xpdb 0.30 0.13 1 1.98 29.00
rect nwell 0.31 28.69 5.09 30.31
extend 2.67 27.55 28.20
extend 2.10 28.20 28.75
extend 2.13 28.75 29.15
via1 2.10 28.20
vwire metal2 2.10 25.30 28.20 0.10
vwire poly 2.385 28.30 29.00 0.065
hwire poly 2.385 3.30 28.67 0.15
tab 3.30 28.67
vwire metal2 3.30 25.30 28.67 0.10
extend 2.64 29.15 29.85
rail 29.85 nsubdiff

rail 31.05 psubdiff

# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------

rail 32.60 nsubdiff
device pmos xpbl 0.40 0.13 1 0.75 33.15
device pmos xpeq 0.30 0.13 1 2.295 33.25
device pmos xpblb 0.40 0.13 1 3.84 33.15
rect nwell 0.31 32.14 5.09 33.86
extend 1.41 32.60 33.30
extend 3.99 32.60 33.30

foreach x {0.90 4.50 2.445 2.955} {
    land $x 33.35
}
via1 0.90 33.35
hwire metal2 0.40 0.90 33.35 0.10
via1 4.50 33.35
hwire metal2 4.50 5.00 33.35 0.10
stack 2.445 33.35
hwire metal3 0.40 2.445 33.35 0.10
via2 0.40 33.35
stack 2.955 33.35
hwire metal3 2.955 5.00 33.35 0.10
via2 5.00 33.35

foreach x {1.155 2.70 4.245} {
    contact $x 33.77
}
hwire metal1 1.155 4.245 33.77
rect metal1 3.40 33.62 3.70 34.155
stack 3.55 34.05
line 34.05

set height 34.50
rail $height

# ------------------------------------------------------------------------------
# Bitlines, data and supplies through the slice
# ------------------------------------------------------------------------------

rect metal2 0.30 20.78 0.50 $height
rect metal2 4.90 24.22 5.10 $height

# D on Metal4 from the lower edge to the write driver
rect metal2 0.68 0 0.94 0.68
via2 0.81 0.40
pad metal3 0.81 0.40
via3 0.81 0.40
vwire metal4 0.81 0.40 27.75 0.10
hwire metal4 0.81 3.30 27.75 0.10
via3 3.30 27.75
pad metal3 3.30 27.75
via2 3.30 27.75

# VSS rails tied on Metal4 and Metal2
foreach y {0.40 5.90 13.45 19.00} {
    riser 5.15 $y
}
vwire metal4 5.15 0.40 19.60 0.10
hwire metal4 5.15 3.80 19.60 0.10
vwire metal4 3.80 19.60 24.85 0.10
riser 3.80 24.85
foreach {x y1 y2} {3.75 27.55 31.05 1.80 31.05 34.50} {
    via1 $x $y1
    via1 $x $y2
    vwire metal2 $x $y1 $y2 0.10
}

# VDDP rails tied on Metal4
riser 0.25 10.50
riser 0.25 14.40
riser 1.50 29.85
vwire metal4 0.25 10.50 29.55 0.10
hwire metal4 0.25 1.50 29.55 0.10
vwire metal4 1.50 29.55 29.85 0.10

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

pin BL   metal2 0.40 [expr {$height - 0.50}]
pin BLB  metal2 5.00 [expr {$height - 0.50}]
pin PCHB metal3 0.20 34.05
pin WRP  metal3 0.20 27.07
pin SAE  metal3 0.20 15.75
pin ISO  metal3 0.20 2.20
pin D    metal2 0.81 0.10
pin DOUT metal2 3.75 0.10
pin VDDA metal1 0.20 32.60
pin VDDP metal1 0.20 10.50
pin VDD  metal1 0.20 4.90
pin VSS  metal1 0.20 $height

save sram_column
gds write ../sram_column.gds
quit -noprompt
