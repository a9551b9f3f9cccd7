* slice: sense enable to DOUT of one column slice, both polarities
* ------------------------------------------------------------------------------
* slice.sp: sense enable to DOUT of one column slice
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include ../spice/sram_precharge.sp
.include ../spice/sram_write_driver.sp
.include ../spice/sram_sense_amp.sp
.include ../spice/sram_dout.sp
.include ../spice/sram_column.sp
.include ../spice/sram_power.sp

.options klu noopiter

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDDP, PCHB and ISO come from sram_power, awake from the start, so the slice
* fires through the header as in the macro. The rest of the periphery on VDDP
* is the 2.53 pF of the power bench.

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}

xpower gnd_s pchoff vddp pchb clamp iso rstb cken vdd 0 sram_power
xperiph vddp  0 cparasitic c=2.53p
xlrstb  rstb  0 cparasitic c=112f
xlcken  cken  0 cparasitic c=2f
xlclmp  0    clamp 0   0   sg13_lv_nmos w=9.90u l=0.13u ng=33   $ 33 wordline clamps
xlisop  vdd  iso   vdd vdd sg13_lv_pmos w=23.8u l=0.20u ng=17   $ 15 DOUT and 2 flag isolation devices
xlison  0    iso   0   0   sg13_lv_nmos w=5.10u l=0.13u ng=17   $ their pull-downs
xwclamp clamp 0 cparasitic c=10f                              $ wires, as in the top netlist
xwiso   iso   0 cparasitic c=10f
xwpchb  pchb  0 cparasitic c=15f
xwsae   sae   0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------
* Phases in ns: read of the initial 0 at 0.5, write 1 at 3.4, read 1 at 6.3.
* SAE rises 0.6 ns after RWL's source, when the split is 0.4 to 0.7 V at
* ss_cold as the replica leaves it in the macro. Its buffer on VDDP stands in
* for the replica's enable driver.

vpch  pch_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 2.2n {vdd} 2.3n 0 3.2n 0 3.3n {vdd}
+ 5.1n {vdd} 5.2n 0 6.1n 0 6.2n {vdd} 8.0n {vdd} 8.1n 0)
vwr   wr_s  0 pwl(0 0 3.4n 0 3.5n {vdd} 4.9n {vdd} 5.0n 0)
vrd   rd_s  0 pwl(0 0 0.5n 0 0.6n {vdd} 2.0n {vdd} 2.1n 0 6.3n 0 6.4n {vdd} 7.8n {vdd} 7.9n 0)
vsae  sae_s 0 pwl(0 0 1.1n 0 1.2n {vdd} 2.0n {vdd} 2.1n 0 6.9n 0 7.0n {vdd} 7.8n {vdd} 7.9n 0)
vtie  tie   0 {vdd}
vgnd  gnd_s 0 0

xbpch pchoff pch_s vdd  0 sg13g2_buf_1
xbwrp wrp    wr_s  vdd  0 sg13g2_buf_1
xbwwl wwl    wr_s  vdd  0 sg13g2_buf_1
xbdat d      tie   vdd  0 sg13g2_buf_1
xbrwl rwl    rd_s  vdd  0 sg13g2_buf_1
xbsae sae    sae_s vddp 0 sg13g2_buf_8
xbwx  wwlx   gnd_s vdd  0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Loads of the rest of the macro
* ------------------------------------------------------------------------------
* As in the column bench.

xlrwl 0    rwl  0    0    sg13_lv_nmos w=8.4u  l=0.13u ng=28   $ 28 read access gates
xwrwl rwl  0    cparasitic c=23f                           $ inner RWL, 23.3 fF extracted
xlwwl 0    wwl  0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=30   $ 30 write access gates
xwwwl wwl  0    cparasitic c=18f                           $ WWL, 17.7 fF extracted
xlpch vdda pchb vdda vdda sg13_lv_pmos w=15.7u l=0.13u ng=15   $ 15 precharge and equaliser sets, less the neighbours' two
xlwrp 0    wrp  0    0    sg13_lv_nmos w=30u   l=0.13u ng=30   $ 15 write driver phase pairs
xlsen 0    sae  0    0    sg13_lv_nmos w=9.0u  l=0.13u ng=15   $ 15 sense amplifier tails
xlsep vddp sae  vddp vddp sg13_lv_pmos w=30u   l=0.13u ng=30   $ 15 sets of four reset devices

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The output latch starts at 1, so the read of 0 moves DOUT.

xcolumn bl blb pchb wrp sae iso d dout vdda vddp vdd 0 sram_column
xload  out dout vdd 0 sg13g2_buf_1
xwout  dout 0 cparasitic c=10f
xwbl   bl   0 cparasitic c=10.46f                           $ 15 fF less the coupling below
xwblb  blb  0 cparasitic c=10.46f                           $ as BL
xcell0   bl blb wwl  rwl vdda 0 sram_bitcell
xcell1   bl blb wwlx 0   vdda 0 sram_bitcell
xcell2   bl blb wwlx 0   vdda 0 sram_bitcell
xcell3   bl blb wwlx 0   vdda 0 sram_bitcell
xcell4   bl blb wwlx 0   vdda 0 sram_bitcell
xcell5   bl blb wwlx 0   vdda 0 sram_bitcell
xcell6   bl blb wwlx 0   vdda 0 sram_bitcell
xcell7   bl blb wwlx 0   vdda 0 sram_bitcell
xcell8   bl blb wwlx 0   vdda 0 sram_bitcell
xcell9   bl blb wwlx 0   vdda 0 sram_bitcell
xcell10  bl blb wwlx 0   vdda 0 sram_bitcell
xcell11  bl blb wwlx 0   vdda 0 sram_bitcell
xcell12  bl blb wwlx 0   vdda 0 sram_bitcell
xcell13  bl blb wwlx 0   vdda 0 sram_bitcell
xcell14  bl blb wwlx 0   vdda 0 sram_bitcell
xcell15  bl blb wwlx 0   vdda 0 sram_bitcell

.ic v(xcolumn.xdout.q)={vdd} v(xcolumn.xdout.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdda} v(xcell1.q)=0 v(xcell1.qb)={vdda}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdda} v(xcell3.q)=0 v(xcell3.qb)={vdda}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdda} v(xcell5.q)=0 v(xcell5.qb)={vdda}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdda} v(xcell7.q)=0 v(xcell7.qb)={vdda}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdda} v(xcell9.q)=0 v(xcell9.qb)={vdda}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdda} v(xcell11.q)=0 v(xcell11.qb)={vdda}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdda} v(xcell13.q)=0 v(xcell13.qb)={vdda}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdda} v(xcell15.q)=0 v(xcell15.qb)={vdda}

* ------------------------------------------------------------------------------
* Neighbour bitlines
* ------------------------------------------------------------------------------
* As in the column bench: the previous column's BLB beside BL and the next
* column's BL beside BLB, each falling in the read where the bitline beside it
* stays high.

vprv  prv_s 0 pwl(0 0 4.0n 0 4.1n {vdd})
vnxt  nxt_s 0 pwl(0 {vdd} 4.0n {vdd} 4.1n 0)
xbprv dprv  prv_s vdda 0 sg13g2_buf_1
xbnxt dnxt  nxt_s vdda 0 sg13g2_buf_1

xcbl   bl   blb_prev cparasitic c=4.54f
xcblb  blb  bl_next  cparasitic c=4.54f

xwblbp   blb_prev 0 cparasitic c=8.30f
xpreblbp blb_prev pchb vdda vdda sg13_lv_pmos w=0.40u l=0.13u
xrablbp  blb_prev rwl  rsprv 0   sg13_lv_nmos w=0.30u l=0.13u
xrdblbp  rsprv    dprv 0     0   sg13_lv_nmos w=0.30u l=0.13u
xoffblbp blb_prev 0    0     0   sg13_lv_nmos w=9.3u l=0.13u ng=31 ad=3.16p as=3.16p pd=39.7u ps=39.7u
xwdblbp  blb_prev 0    0     0   sg13_lv_nmos w=1.00u l=0.13u
xsablbp  0        blb_prev 0 0   sg13_lv_nmos w=6.00u l=0.13u

xwbln    bl_next  0 cparasitic c=8.30f
xprebln  bl_next  pchb vdda vdda sg13_lv_pmos w=0.40u l=0.13u
xrabln   bl_next  rwl  rsnxt 0   sg13_lv_nmos w=0.30u l=0.13u
xrdbln   rsnxt    dnxt 0     0   sg13_lv_nmos w=0.30u l=0.13u
xoffbln  bl_next  0    0     0   sg13_lv_nmos w=9.3u l=0.13u ng=31 ad=3.16p as=3.16p pd=39.7u ps=39.7u
xwdbln   bl_next  0    0     0   sg13_lv_nmos w=1.00u l=0.13u
xsabln   0        bl_next 0  0   sg13_lv_nmos w=6.00u l=0.13u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vddp) v(bl) v(blb) v(sae) v(dout)
* DOUT's rise at ss_cold and 85 C ends near 7.93 ns, so the run goes to 8.6 ns
* and the second read is sampled at 8.5 ns (doc/failures/slice_sample_window.md).
tran 20p 8.6n 0 100p
meas tran vsupply find v(vdd) at=1n
meas tran vperiph find v(vddp) at=1n
let half = vperiph/2
let low_level = 0.1*vsupply
let high_level = 0.9*vsupply
meas tran t_fall trig v(sae) val=$&half rise=1 targ v(dout) val=$&low_level fall=1
meas tran t_rise trig v(sae) val=$&half rise=2 targ v(dout) val=$&high_level rise=1
let bitsplit = v(bl) - v(blb)
meas tran split0 find bitsplit when v(sae)=$&half rise=1
meas tran split1 find bitsplit when v(sae)=$&half rise=2
meas tran dout_0 find v(dout) at=3.3n
meas tran dout_1 find v(dout) at=8.5n
rusage traniter
let split_mv = 1000*min(split1, -split0)
echo "split_mv = $&split_mv"
if (dout_0 lt low_level) & (dout_1 gt high_level)
  let t_sae_dout_ns = 1e9*max(t_fall, t_rise)
  echo "t_sae_dout_ns = $&t_sae_dout_ns"
else
  echo "slice: DOUT did not read 0 and then 1"
end
.endc

.end
