* sa_offset: sense amplifier input offset, found by bisection
* ------------------------------------------------------------------------------
* sa_offset.sp: sense amplifier offset by bisection
* ------------------------------------------------------------------------------

.include ../spice/sram_sense_amp.sp
.include ../spice/sram_dout.sp
.options klu

* ------------------------------------------------------------------------------
* Supplies and input levels
* ------------------------------------------------------------------------------
* The split is taken below VDDA, as a read leaves it. Each input rail feeds a
* kit buffer, and the buffer reaches the input through the bitline's own
* capacitance behind 10 kOhm, so kickback settles as slowly as on a real
* bitline.

.param vsplit = 0
.param vhigh  = {vdda - 0.05 + vsplit/2}
.param vlow   = {vdda - 0.05 - vsplit/2}

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}
vhi   hi   0 {vhigh}
vlo   lo   0 {vlow}

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------

vsae  sae_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 1n 3n)
vtie  tie   0 {vdd}
vgnd  gnd_s 0 0
xbsae sae   sae_s vdd 0 sg13g2_buf_1
xbbl  blsrc tie   hi  0 sg13g2_buf_1
xbblb blbsrc tie  lo  0 sg13g2_buf_1
xbiso iso   gnd_s vdd 0 sg13g2_buf_1
rbl   blsrc  bl   10k
rblb  blbsrc blb  10k
cbl   bl   0 21f                             $ bitline with its 16 cells and periphery
cblb  blb  0 21f

* ------------------------------------------------------------------------------
* Sense amplifier and its load
* ------------------------------------------------------------------------------

xsense bl blb sae setb rstb vdd 0 sram_sense_amp
xdout  setb rstb iso dout vdd vdd 0 sram_dout
xload  out dout vdd 0 sg13g2_buf_1
xwire  dout 0 cparasitic c=10f
.ic v(xdout.q)=0 v(xdout.qb)={vdd}

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* A decision for BL (SETB low) means the offset lies below the tried split.

.control
save v(setb) v(rstb)
let low  = -0.128
let high = 0.128
let step = 0
while step < 10
  let try = (low + high)/2
  alterparam vsplit = $&try
  reset
  tran 5p 1.3n
  meas tran vset   find v(setb) at=1.2n
  meas tran vreset find v(rstb) at=1.2n
  if vset lt vreset
    let high = try
  else
    let low = try
  end
  let step = step + 1
end
let offset = 1000*(low + high)/2
echo "offset_mv = $&offset"
.endc

.end
