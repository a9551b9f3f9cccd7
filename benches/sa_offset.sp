* sa_offset: sense amplifier input offset, found by bisection
* ------------------------------------------------------------------------------
* sa_offset.sp: sense amplifier offset by bisection
* ------------------------------------------------------------------------------

.include ../spice/sram_sense_amp.sp
.include ../spice/sram_dout.sp
.include ../spice/sram_precharge.sp
.include ../spice/sram_write_driver.sp
.include ../spice/sram_column.sp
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
* Periphery supply
* ------------------------------------------------------------------------------
* VDDP is made by the header, the discharge device, the VDDP wire and the
* decoupling capacitor of sram_power, with the header gate held low, so the
* amplifier and its output latch fire through the header as in the macro. A
* whole sram_power would add only its always-on gates, which are static here
* and double the run time. Keep these sizes equal to those of sram_power.

vgnd   gnd_s 0 0
xbhdr  hdrg  gnd_s vdd 0 sg13g2_buf_2                        $ as the header gate driver
xhdr   vddp  hdrg  vdd vdd sg13_lv_pmos w=30.0u l=0.13u ng=30
xdis   vddp  hdrg  0   0   sg13_lv_nmos w=2.00u l=0.13u
xwvddp vddp  0     cparasitic c=200f                         $ VDDP grid wire
xcvddp vddp  0     cap_cmim w=60.0u l=30.0u                  $ VDDP decoupling

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------
* SAE is driven from VDDP, as the replica's enable driver is in the macro.

vsae  sae_s 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 1n 3n)
vtie  tie   0 {vdd}
xbsae sae    sae_s vddp 0 sg13g2_buf_1
xbbl  blsrc  tie   hi   0 sg13g2_buf_1
xbblb blbsrc tie   lo   0 sg13g2_buf_1
xbiso iso    gnd_s vdd  0 sg13g2_buf_1
xrbl  blsrc  bl    0 rppd w=0.5u l=19.5u                     $ 10.0 kOhm
xrblb blbsrc blb   0 rppd w=0.5u l=19.5u                     $ as BL
xcbl  bl     0 cparasitic c=21f                              $ bitline with its 16 cells and periphery
xcblb blb    0 cparasitic c=21f                              $ as BL

* ------------------------------------------------------------------------------
* Column slice and its load
* ------------------------------------------------------------------------------
* The precharge and the write driver stay off and load the bitlines with their
* drains, as in a read.

xcolumn bl blb vdd gnd_s sae iso gnd_s dout vdda vddp vdd 0 sram_column
xload  out dout vdd 0 sg13g2_buf_1
xwire  dout 0 cparasitic c=10f
.ic v(xcolumn.xdout.q)=0 v(xcolumn.xdout.qb)={vdd}

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* A decision for BL (SETB low) means the offset lies below the tried split.
* An offset at the end of the range, or a run with VDDP not up at SAE, prints
* no offset, so the row fails.

.control
let span   = 0.128
let low    = -span
let high   = span
let step   = 0
let try    = 0
let supply = 0
let awake  = 1

save v(xcolumn.setb) v(xcolumn.rstb) v(vdd) v(vddp)
while step < 10
  let try = (low + high)/2
  alterparam vsplit = $&try
  reset
  tran 5p 1.3n
  let supply = v(vdd)[0]
  meas tran vset   find v(xcolumn.setb) at=1.2n
  meas tran vreset find v(xcolumn.rstb) at=1.2n
  meas tran vddp0  find v(vddp) at=0.5n
  if vddp0 lt 0.9*supply
    let awake = 0
  end
  if vset lt vreset
    let high = try
  else
    let low = try
  end
  let step = step + 1
end

* figure
let offset = 1000*(low + high)/2
let inside = (low gt -span) & (high lt span)
let found  = inside & awake
if found
  echo "offset_mv = $&offset"
end
if inside eq 0
  echo "sa_offset: the offset lies at or beyond the end of the +-128 mV search range"
end
if awake eq 0
  echo "sa_offset: VDDP was below 90% of VDD when SAE rose"
end
.endc

.end
