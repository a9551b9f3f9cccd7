* column: sense margin of one column, split at SAE against its own offset
* ------------------------------------------------------------------------------
* column.sp: one column written, read and searched for offset
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include ../spice/sram_precharge.sp
.include ../spice/sram_write_driver.sp
.include ../spice/sram_sense_amp.sp
.include ../spice/sram_dout.sp
.include ../spice/sram_column.sp
.include ../spice/sram_replica.sp

* Every run starts from an operating point whose plain Newton pass fails and
* falls back to gmin stepping, so the deck skips that pass.
.options klu noopiter

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------
* Phases in ns: read of the initial 0 at 0.5, write 1 at 3.4, read 1 at 6.3,
* write 0 at 9.2. The row drivers of sram_decoder are about as strong as a
* buf_1, so buf_1 drives RWL, RWLR and WWL. The offset search sets vrow to VDD,
* which keeps the RWL buffer input at or below 0 V while RWLR still pulses.

vpch  pch_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.2n {vdd} 2.3n 0 3.2n 0 3.3n {vdd}
+ 5.1n {vdd} 5.2n 0 6.1n 0 6.2n {vdd} 8.0n {vdd} 8.1n 0 9.0n 0 9.1n {vdd}
+ 10.9n {vdd} 11.0n 0)
vwr   wr_s  0 pwl(0 0 3.4n 0 3.5n {vdd} 4.9n {vdd} 5.0n 0 9.2n 0 9.3n {vdd} 10.7n {vdd} 10.8n 0)
vdat  d_s   0 pwl(0 {vdd} 8.0n {vdd} 8.1n 0)
vrd   rd_s  0 pwl(0 0 0.5n 0 0.6n {vdd} 2.0n {vdd} 2.1n 0 6.3n 0 6.4n {vdd} 7.8n {vdd} 7.9n 0)
vrow  rd_s  row_s 0
vtie  tie   0 {vdd}
vgnd  gnd_s 0 0

xbpch pchb  pch_s vdd 0 sg13g2_buf_4
xbwrp wrp   wr_s  vdd 0 sg13g2_buf_1
xbwwl wwl   wr_s  vdd 0 sg13g2_buf_1
xbdat d     d_s   vdd 0 sg13g2_buf_1
xbrwl rwl   row_s vdd 0 sg13g2_buf_1
xbrwr rwlr  rd_s  vdd 0 sg13g2_buf_1
xbiso iso   gnd_s vdd 0 sg13g2_buf_1
xbwx  wwlx  gnd_s vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Forced split for the offset search
* ------------------------------------------------------------------------------
* The resistors stay open in the read run. Each rail feeds a kit buffer whose
* output is the forced bitline level.

vhi   hi    0 {vdda}
vlo   lo    0 {vdda}
xbhi  bfhi  tie   hi  0 sg13g2_buf_1
xblo  bflo  tie   lo  0 sg13g2_buf_1
rfbl  bfhi  bl    1e12
rfblb bflo  blb   1e12

* ------------------------------------------------------------------------------
* Loads of the rest of the macro
* ------------------------------------------------------------------------------
* Gate loads of the other 15 columns on PCHB, WRP and SAE and of the other 15
* cells of the row on RWL and WWL, less the devices of the two neighbour
* bitlines below. The bitline and wordline wires are the largest of the drawn
* array's extraction, as the replica's are, so this is its slowest column.

xlrwl 0    rwl  0    0    sg13_lv_nmos w=8.4u  l=0.13u ng=28   $ 28 read access gates
xwrwl rwl  0    cparasitic c=23f                           $ inner RWL, 23.3 fF extracted
xlwwl 0    wwl  0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=30   $ 30 write access gates
xwwwl wwl  0    cparasitic c=18f                           $ WWL, 17.7 fF extracted
xlpch vdda pchb vdda vdda sg13_lv_pmos w=15.7u l=0.13u ng=15   $ 15 precharge and equaliser sets, less the neighbours' two
xwpch pchb 0    cparasitic c=15f
xlwrp 0    wrp  0    0    sg13_lv_nmos w=30u   l=0.13u ng=30   $ 15 write driver phase pairs
xlsen 0    sae  0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=15   $ 15 sense amplifier tails
xlsep vddp sae  vddp vddp sg13_lv_pmos w=30u   l=0.13u ng=30   $ 15 sets of four reset devices
xwsae sae  0    cparasitic c=15f                           $ SAE wire, as in the top netlist
xlrwr 0    rwlr 0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=30   $ RWLR, a row's other 30 read gates
xwrwr rwlr 0    cparasitic c=23f                           $ RWLR wire, as in the top netlist

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The other cells hold 0, so their read stacks leak onto BL, the side that must
* stay high when a 1 is read. Every cell starts from a set state, because an
* operating point can leave a symmetric cell metastable; the replica's load
* cells hold theirs by their ties.

xcolumn bl blb pchb wrp sae iso d dout vdda vddp vdd 0 sram_column
xload  out dout vdd 0 sg13g2_buf_1
xwout  dout 0 cparasitic c=10f
xwbl   bl   0 cparasitic c=10.46f                           $ 15 fF less the coupling below
xwblb  blb  0 cparasitic c=10.46f                           $ as BL
xcell0  bl blb wwl rwl vdda 0 sram_bitcell
xcell1   bl blb wwlx 0 vdda 0 sram_bitcell
xcell2   bl blb wwlx 0 vdda 0 sram_bitcell
xcell3   bl blb wwlx 0 vdda 0 sram_bitcell
xcell4   bl blb wwlx 0 vdda 0 sram_bitcell
xcell5   bl blb wwlx 0 vdda 0 sram_bitcell
xcell6   bl blb wwlx 0 vdda 0 sram_bitcell
xcell7   bl blb wwlx 0 vdda 0 sram_bitcell
xcell8   bl blb wwlx 0 vdda 0 sram_bitcell
xcell9   bl blb wwlx 0 vdda 0 sram_bitcell
xcell10  bl blb wwlx 0 vdda 0 sram_bitcell
xcell11  bl blb wwlx 0 vdda 0 sram_bitcell
xcell12  bl blb wwlx 0 vdda 0 sram_bitcell
xcell13  bl blb wwlx 0 vdda 0 sram_bitcell
xcell14  bl blb wwlx 0 vdda 0 sram_bitcell
xcell15  bl blb wwlx 0 vdda 0 sram_bitcell
xrep   rwlr pchb vdd 0 sae vdda vddp 0 sram_replica

.ic v(xcell0.q)=0 v(xcell0.qb)={vdda} v(xcolumn.xdout.q)=0 v(xcolumn.xdout.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdda}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdda}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdda}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdda}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdda}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdda}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdda}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdda}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdda}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdda}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdda}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdda}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdda}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdda}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdda}

* ------------------------------------------------------------------------------
* Neighbour bitlines
* ------------------------------------------------------------------------------
* The columns are not mirrored, so BL runs beside the previous column's BLB and
* BLB beside the next column's BL. An inner bitline of the extraction has
* 12.84 fF, of which 4.54 fF is to that neighbour and 8.30 fF to the rails and
* wordlines. The coupling is part of that total, so it is taken out of this
* column's 15 fF, which stays the slowest total.
*
* Each neighbour is that one bitline, with its precharge device, a cell's read
* stack on RWL and the loads of its own column: the off access drains of its
* 16 cells but the read one (31 devices of 0.3 um, lumped), its write driver's
* phase device and its sense amplifier's input gate. The stack's data gate
* follows the read, so the neighbour beside the bitline that stays high falls
* (BL_NEXT in the read of 0, BLB_PREV in the read of 1). RWL stays low in the
* offset search, so the neighbours rest at VDDA there.

vprv  prv_s 0 pwl(0 0 4.0n 0 4.1n {vdd})
vnxt  nxt_s 0 pwl(0 {vdd} 4.0n {vdd} 4.1n 0)
xbprv dprv  prv_s vdda 0 sg13g2_buf_1                        $ stored node of the read cell, at VDDA
xbnxt dnxt  nxt_s vdda 0 sg13g2_buf_1

xcbl   bl   blb_prev cparasitic c=4.54f
xcblb  blb  bl_next  cparasitic c=4.54f

* previous column's BLB
xwblbp   blb_prev 0 cparasitic c=8.30f
xpreblbp blb_prev pchb vdda vdda sg13_lv_pmos w=0.40u l=0.13u   $ as the column precharge
xrablbp  blb_prev rwl  rsprv 0   sg13_lv_nmos w=0.30u l=0.13u   $ read stack as the cell's
xrdblbp  rsprv    dprv 0     0   sg13_lv_nmos w=0.30u l=0.13u
xoffblbp blb_prev 0    0     0   sg13_lv_nmos w=9.3u l=0.13u ng=31 ad=3.16p as=3.16p pd=39.7u ps=39.7u
xwdblbp  blb_prev 0    0     0   sg13_lv_nmos w=1.00u l=0.13u   $ write driver phase device
xsablbp  0        blb_prev 0 0   sg13_lv_nmos w=6.00u l=0.13u   $ sense amplifier input gate

* next column's BL
xwbln    bl_next  0 cparasitic c=8.30f
xprebln  bl_next  pchb vdda vdda sg13_lv_pmos w=0.40u l=0.13u
xrabln   bl_next  rwl  rsnxt 0   sg13_lv_nmos w=0.30u l=0.13u
xrdbln   rsnxt    dnxt 0     0   sg13_lv_nmos w=0.30u l=0.13u
xoffbln  bl_next  0    0     0   sg13_lv_nmos w=9.3u l=0.13u ng=31 ad=3.16p as=3.16p pd=39.7u ps=39.7u
xwdbln   bl_next  0    0     0   sg13_lv_nmos w=1.00u l=0.13u
xsabln   0        bl_next 0  0   sg13_lv_nmos w=6.00u l=0.13u

* ------------------------------------------------------------------------------
* Read run, then the offset search
* ------------------------------------------------------------------------------
* Read 0 must leave BL - BLB below the offset at SAE and read 1 above it. The
* search repeats the first read with RWL held low and the split forced through
* 2 kOhm. Its high side sits where the bitline that stays high was at SAE in
* this sample's own read (BL in the read of 1 for a positive split, BLB in the
* read of 0 for a negative one), so the amplifier decides at the common mode
* of a read. SAE still comes from the replica.
*
* The search drivers run 0.25 ns ahead of the read's, which cuts idle time
* before the precharge ends, and each search run stops 0.5 ns after its own
* SAE. Seven steps over +-64 mV leave a bracket of 1 mV; the 300 samples of the
* CI run of commit 2cda56f had offsets from -36.5 to +43.5 mV, found over
* +-128 mV. An offset at the edge of the range, or a search run that stopped
* early, prints no offset and no margin, so the row fails.

.control
let span   = 0.064
let low    = -span
let high   = span
let step   = 0
let try    = 0
let supply = 0
let array  = 0
let half   = 0
let top0   = 0
let top1   = 0
let stop   = 0
let last   = 0
let vset   = 0
let vreset = 0
let whole  = 1

* read run
save v(vdd) v(vdda) v(bl) v(blb) v(sae) v(rwl) v(rwlr) v(dout) v(xcell0.q)
tran 20p 11.5n 0 100p
let supply = v(vdd)[0]
let array = v(vdda)[0]
let half = supply/2
let bitsplit = v(bl) - v(blb)
meas tran t_sae0  trig v(rwlr) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_sae1  trig v(rwlr) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran sae_at  when v(sae)=$&half rise=1
meas tran skew    trig v(rwlr) val=$&half rise=1 targ v(rwl) val=$&half rise=1
meas tran split0  find bitsplit when v(sae)=$&half rise=1
meas tran split1  find bitsplit when v(sae)=$&half rise=2
meas tran high0   find v(blb) when v(sae)=$&half rise=1
meas tran high1   find v(bl) when v(sae)=$&half rise=2
meas tran dout_0  find v(dout) at=3.3n
meas tran dout_1  find v(dout) at=9.1n
meas tran q_1     find v(xcell0.q) at=6.0n
meas tran q_0     find v(xcell0.q) at=11.4n
let high_ok = (dout_1 gt 0.9*supply) & (q_1 gt 0.9*array)
let low_ok  = (dout_0 lt 0.1*supply) & (q_0 lt 0.1*array)
let ok = high_ok & low_ok
let sae_ns = 1e9*max(t_sae0, t_sae1)
let read0_mv = 1000*split0
let read1_mv = 1000*split1
let top0 = high0
let top1 = high1
let stop = sae_at - 0.25n + 0.5n
set column_ok = $&ok
set t_sae_ns = $&sae_ns
let skew_ps = 1e12*skew
set rwl_skew_ps = $&skew_ps
set read0_mv = $&read0_mv
set read1_mv = $&read1_mv

* offset search
alter rfbl = 2k
alter rfblb = 2k
alter vrow dc = $&supply
alter @vpch[pwl] = [ 0 0 0.05n 0 0.15n $&supply 10n $&supply ]
alter @vrd[pwl] = [ 0 0 0.25n 0 0.35n $&supply 10n $&supply ]
save v(xcolumn.setb) v(xcolumn.rstb)
while step < 7
  let try = (low + high)/2
  let top = top1
  if try lt 0
    let top = top0
  end
  let level_high = top + min(try, 0)
  let level_low = top - max(try, 0)
  alter vhi dc = $&level_high
  alter vlo dc = $&level_low
  tran 20p $&stop 0 100p
  let last = length(time) - 1
  if time[last] lt stop - 1p
    let whole = 0
  end
  let vset = v(xcolumn.setb)[last]
  let vreset = v(xcolumn.rstb)[last]
  if vset lt vreset
    let high = try
  else
    let low = try
  end
  let step = step + 1
end
rusage time totiter

* figures
let offset = 1000*(low + high)/2
let inside = (low gt -span) & (high lt span)
let found = inside & whole
let split = min($read1_mv, -$read0_mv)
let margin = min($read1_mv - offset, offset - $read0_mv)
let high0_mv = 1000*top0
let high1_mv = 1000*top1
echo "t_sae_ns = $t_sae_ns"
echo "rwl_skew_ps = $rwl_skew_ps"
echo "split_mv = $&split"
echo "high0_mv = $&high0_mv"
echo "high1_mv = $&high1_mv"
if found
  echo "offset_mv = $&offset"
  echo "margin_mv = $&margin"
else
  echo "column: a search run stopped early or the offset lies outside the search range"
end
echo "column_ok = $column_ok"
.endc

.end
