* write: write time of one column, a 1 and then a 0 into its cell
* ------------------------------------------------------------------------------
* write.sp: the write driver writes both states into one cell of a column
* ------------------------------------------------------------------------------
* The write driver's own bench. The column has its 16 cells, its slice with the
* sense amplifier and output latch idle, and the largest wire loads of the drawn
* array's extraction, as in the column bench. It prints the write time, WWL at
* half VDD to the cell's node at half VDDA, the worse of the two writes.

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include ../spice/sram_precharge.sp
.include ../spice/sram_write_driver.sp
.include ../spice/sram_sense_amp.sp
.include ../spice/sram_dout.sp
.include ../spice/sram_column.sp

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
* Phases in ns: write 1 at 0.5, precharge from 2.0 to 2.8, write 0 at 3.0.
* Each write lasts 1.2 ns, shorter than the 1.27 ns write wordline pulse of the
* macro at ff_hot, the shortest of the five corners. As in the column bench,
* buf_1 drives WWL and WRP. At ss_cold this bench's write time is 0.62 ns; in
* the macro's pattern deck at ss_cold a cell of word 3 crossed 0.6 V 0.24 ns
* after its WWL did, so this driver makes the slower write.

vpch  pch_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.0n {vdd} 2.1n 0 2.7n 0 2.8n {vdd})
vwr   wr_s  0 pwl(0 0 0.5n 0 0.6n {vdd} 1.7n {vdd} 1.8n 0 3.0n 0 3.1n {vdd} 4.2n {vdd} 4.3n 0)
vdat  d_s   0 pwl(0 {vdd} 2.4n {vdd} 2.5n 0)
vgnd  gnd_s 0 0

xbpch pchb  pch_s vdd 0 sg13g2_buf_4
xbwrp wrp   wr_s  vdd 0 sg13g2_buf_1
xbwwl wwl   wr_s  vdd 0 sg13g2_buf_1
xbdat d     d_s   vdd 0 sg13g2_buf_1
xbwx  wwlx  gnd_s vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loads of the rest of the macro
* ------------------------------------------------------------------------------
* Gate loads of the other 15 columns on PCHB and WRP and of the other 15 cells
* of the row on WWL, as in the column bench.

xlwwl 0    wwl  0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=30   $ 30 write access gates
xwwwl wwl  0    cparasitic c=18f                           $ WWL, 17.7 fF extracted
xlpch vdda pchb vdda vdda sg13_lv_pmos w=16.5u l=0.13u ng=15   $ 15 precharge and equaliser sets
xwpch pchb 0    cparasitic c=15f
xlwrp 0    wrp  0    0    sg13_lv_nmos w=30u   l=0.13u ng=30   $ 15 write driver phase pairs

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* Cell 0 starts at 0 and is written; the other cells hold 0 and load both
* bitlines with their access devices.

xcolumn bl blb pchb wrp 0 0 d dout vdda vddp vdd 0 sram_column
xwbl   bl   0 cparasitic c=15f                              $ BL beside a strap, 14.7 fF extracted
xwblb  blb  0 cparasitic c=15f                              $ as BL
xcell0   bl blb wwl  0 vdda 0 sram_bitcell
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

.ic v(xcell0.q)=0 v(xcell0.qb)={vdda}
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
* Write time
* ------------------------------------------------------------------------------
* The cell is read at the end of each write pulse (WWL falls at 1.75 and 4.25 ns).
* A write that has not flipped it by then prints no write time, so the row fails.

.control
save v(vdd) v(vdda) v(wwl) v(xcell0.q)
tran 10p 4.5n 0 100p
let half = v(vdd)[0]/2
let mid = v(vdda)[0]/2
let full = v(vdda)[0]
meas tran q_1 find v(xcell0.q) at=1.75n
meas tran q_0 find v(xcell0.q) at=4.25n
if (q_1 gt 0.9*full) & (q_0 lt 0.1*full)
  meas tran t_w1 trig v(wwl) val=$&half rise=1 targ v(xcell0.q) val=$&mid rise=1
  meas tran t_w0 trig v(wwl) val=$&half rise=2 targ v(xcell0.q) val=$&mid fall=1
  let t_write = 1e9*max(t_w1, t_w0)
  echo "t_write_ns = $&t_write"
else
  echo "write: the cell did not take both states within its write pulses"
end
.endc

.end
