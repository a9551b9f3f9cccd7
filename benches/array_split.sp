* array_split: bitline split of the drawn array at the sense time
* ------------------------------------------------------------------------------
* array_split.sp: bitline split of one read row
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include ../spice/sram_array.sp
.include ../spice/sram_precharge.sp
.include ../spice/sram_write_driver.sp
.include ../spice/sram_sense_amp.sp
.options klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* ------------------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------------------
* A buf_1 is about as strong as a row driver of sram_decoder. Row 0 is read,
* every other wordline is held low by its own buffer.

vrwl  rwl_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
vtie  tie   0 {vdd}
vgnd  gnd_s 0 0

xbrwl0   rwl0   rwl_s  vdd    0       sg13g2_buf_1
xbrwl1   rwl1   gnd_s  vdd    0       sg13g2_buf_1
xbrwl2   rwl2   gnd_s  vdd    0       sg13g2_buf_1
xbrwl3   rwl3   gnd_s  vdd    0       sg13g2_buf_1
xbrwl4   rwl4   gnd_s  vdd    0       sg13g2_buf_1
xbrwl5   rwl5   gnd_s  vdd    0       sg13g2_buf_1
xbrwl6   rwl6   gnd_s  vdd    0       sg13g2_buf_1
xbrwl7   rwl7   gnd_s  vdd    0       sg13g2_buf_1
xbrwl8   rwl8   gnd_s  vdd    0       sg13g2_buf_1
xbrwl9   rwl9   gnd_s  vdd    0       sg13g2_buf_1
xbrwl10  rwl10  gnd_s  vdd    0       sg13g2_buf_1
xbrwl11  rwl11  gnd_s  vdd    0       sg13g2_buf_1
xbrwl12  rwl12  gnd_s  vdd    0       sg13g2_buf_1
xbrwl13  rwl13  gnd_s  vdd    0       sg13g2_buf_1
xbrwl14  rwl14  gnd_s  vdd    0       sg13g2_buf_1
xbrwl15  rwl15  gnd_s  vdd    0       sg13g2_buf_1
xbwwl0   wwl0   gnd_s  vdd    0       sg13g2_buf_1
xbwwl1   wwl1   gnd_s  vdd    0       sg13g2_buf_1
xbwwl2   wwl2   gnd_s  vdd    0       sg13g2_buf_1
xbwwl3   wwl3   gnd_s  vdd    0       sg13g2_buf_1
xbwwl4   wwl4   gnd_s  vdd    0       sg13g2_buf_1
xbwwl5   wwl5   gnd_s  vdd    0       sg13g2_buf_1
xbwwl6   wwl6   gnd_s  vdd    0       sg13g2_buf_1
xbwwl7   wwl7   gnd_s  vdd    0       sg13g2_buf_1
xbwwl8   wwl8   gnd_s  vdd    0       sg13g2_buf_1
xbwwl9   wwl9   gnd_s  vdd    0       sg13g2_buf_1
xbwwl10  wwl10  gnd_s  vdd    0       sg13g2_buf_1
xbwwl11  wwl11  gnd_s  vdd    0       sg13g2_buf_1
xbwwl12  wwl12  gnd_s  vdd    0       sg13g2_buf_1
xbwwl13  wwl13  gnd_s  vdd    0       sg13g2_buf_1
xbwwl14  wwl14  gnd_s  vdd    0       sg13g2_buf_1
xbwwl15  wwl15  gnd_s  vdd    0       sg13g2_buf_1

* ------------------------------------------------------------------------------
* Column periphery, idle
* ------------------------------------------------------------------------------
* Every bitline carries the precharge, write driver and sense amplifier that it
* has in the macro, all turned off, so the split sees its real load.

xbpch pchb tie   vdd 0 sg13g2_buf_4
xbwrp wrp  gnd_s vdd 0 sg13g2_buf_1
xbsae sae  gnd_s vdd 0 sg13g2_buf_1
xbdat d    gnd_s vdd 0 sg13g2_buf_1

xpre0    bl0    blb0   pchb   vdda    sram_precharge
xpre1    bl1    blb1   pchb   vdda    sram_precharge
xpre2    bl2    blb2   pchb   vdda    sram_precharge
xpre3    bl3    blb3   pchb   vdda    sram_precharge
xpre4    bl4    blb4   pchb   vdda    sram_precharge
xpre5    bl5    blb5   pchb   vdda    sram_precharge
xpre6    bl6    blb6   pchb   vdda    sram_precharge
xpre7    bl7    blb7   pchb   vdda    sram_precharge
xpre8    bl8    blb8   pchb   vdda    sram_precharge
xpre9    bl9    blb9   pchb   vdda    sram_precharge
xpre10   bl10   blb10  pchb   vdda    sram_precharge
xpre11   bl11   blb11  pchb   vdda    sram_precharge
xpre12   bl12   blb12  pchb   vdda    sram_precharge
xpre13   bl13   blb13  pchb   vdda    sram_precharge
xpre14   bl14   blb14  pchb   vdda    sram_precharge
xpre15   bl15   blb15  pchb   vdda    sram_precharge

xwrite0  bl0    blb0   d      wrp     vddp    0     sram_write_driver
xwrite1  bl1    blb1   d      wrp     vddp    0     sram_write_driver
xwrite2  bl2    blb2   d      wrp     vddp    0     sram_write_driver
xwrite3  bl3    blb3   d      wrp     vddp    0     sram_write_driver
xwrite4  bl4    blb4   d      wrp     vddp    0     sram_write_driver
xwrite5  bl5    blb5   d      wrp     vddp    0     sram_write_driver
xwrite6  bl6    blb6   d      wrp     vddp    0     sram_write_driver
xwrite7  bl7    blb7   d      wrp     vddp    0     sram_write_driver
xwrite8  bl8    blb8   d      wrp     vddp    0     sram_write_driver
xwrite9  bl9    blb9   d      wrp     vddp    0     sram_write_driver
xwrite10 bl10   blb10  d      wrp     vddp    0     sram_write_driver
xwrite11 bl11   blb11  d      wrp     vddp    0     sram_write_driver
xwrite12 bl12   blb12  d      wrp     vddp    0     sram_write_driver
xwrite13 bl13   blb13  d      wrp     vddp    0     sram_write_driver
xwrite14 bl14   blb14  d      wrp     vddp    0     sram_write_driver
xwrite15 bl15   blb15  d      wrp     vddp    0     sram_write_driver

xsense0  bl0    blb0   sae    setb0   rstb0   vddp  0     sram_sense_amp
xsense1  bl1    blb1   sae    setb1   rstb1   vddp  0     sram_sense_amp
xsense2  bl2    blb2   sae    setb2   rstb2   vddp  0     sram_sense_amp
xsense3  bl3    blb3   sae    setb3   rstb3   vddp  0     sram_sense_amp
xsense4  bl4    blb4   sae    setb4   rstb4   vddp  0     sram_sense_amp
xsense5  bl5    blb5   sae    setb5   rstb5   vddp  0     sram_sense_amp
xsense6  bl6    blb6   sae    setb6   rstb6   vddp  0     sram_sense_amp
xsense7  bl7    blb7   sae    setb7   rstb7   vddp  0     sram_sense_amp
xsense8  bl8    blb8   sae    setb8   rstb8   vddp  0     sram_sense_amp
xsense9  bl9    blb9   sae    setb9   rstb9   vddp  0     sram_sense_amp
xsense10 bl10   blb10  sae    setb10  rstb10  vddp  0     sram_sense_amp
xsense11 bl11   blb11  sae    setb11  rstb11  vddp  0     sram_sense_amp
xsense12 bl12   blb12  sae    setb12  rstb12  vddp  0     sram_sense_amp
xsense13 bl13   blb13  sae    setb13  rstb13  vddp  0     sram_sense_amp
xsense14 bl14   blb14  sae    setb14  rstb14  vddp  0     sram_sense_amp
xsense15 bl15   blb15  sae    setb15  rstb15  vddp  0     sram_sense_amp

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Row 0 holds 0 in even columns and 1 in odd ones, every other row the
* opposite, so the unselected read stacks leak onto the bitline that must stay
* high. Column 14 reads 0 (BL falls) and column 15 reads 1 (BLB falls).

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdda 0 sram_array

.ic v(bl0)={vdda} v(blb0)={vdda} v(bl1)={vdda} v(blb1)={vdda} v(bl2)={vdda} v(blb2)={vdda} v(bl3)={vdda} v(blb3)={vdda}
.ic v(bl4)={vdda} v(blb4)={vdda} v(bl5)={vdda} v(blb5)={vdda} v(bl6)={vdda} v(blb6)={vdda} v(bl7)={vdda} v(blb7)={vdda}
.ic v(bl8)={vdda} v(blb8)={vdda} v(bl9)={vdda} v(blb9)={vdda} v(bl10)={vdda} v(blb10)={vdda} v(bl11)={vdda} v(blb11)={vdda}
.ic v(bl12)={vdda} v(blb12)={vdda} v(bl13)={vdda} v(blb13)={vdda} v(bl14)={vdda} v(blb14)={vdda} v(bl15)={vdda} v(blb15)={vdda}
.ic v(xarray.xcell0_0.q)=0 v(xarray.xcell0_0.qb)={vdda} v(xarray.xcell0_1.q)={vdda} v(xarray.xcell0_1.qb)=0 v(xarray.xcell0_2.q)=0 v(xarray.xcell0_2.qb)={vdda} v(xarray.xcell0_3.q)={vdda} v(xarray.xcell0_3.qb)=0
.ic v(xarray.xcell0_4.q)=0 v(xarray.xcell0_4.qb)={vdda} v(xarray.xcell0_5.q)={vdda} v(xarray.xcell0_5.qb)=0 v(xarray.xcell0_6.q)=0 v(xarray.xcell0_6.qb)={vdda} v(xarray.xcell0_7.q)={vdda} v(xarray.xcell0_7.qb)=0
.ic v(xarray.xcell0_8.q)=0 v(xarray.xcell0_8.qb)={vdda} v(xarray.xcell0_9.q)={vdda} v(xarray.xcell0_9.qb)=0 v(xarray.xcell0_10.q)=0 v(xarray.xcell0_10.qb)={vdda} v(xarray.xcell0_11.q)={vdda} v(xarray.xcell0_11.qb)=0
.ic v(xarray.xcell0_12.q)=0 v(xarray.xcell0_12.qb)={vdda} v(xarray.xcell0_13.q)={vdda} v(xarray.xcell0_13.qb)=0 v(xarray.xcell0_14.q)=0 v(xarray.xcell0_14.qb)={vdda} v(xarray.xcell0_15.q)={vdda} v(xarray.xcell0_15.qb)=0
.ic v(xarray.xcell1_0.q)={vdda} v(xarray.xcell1_0.qb)=0 v(xarray.xcell1_1.q)=0 v(xarray.xcell1_1.qb)={vdda} v(xarray.xcell1_2.q)={vdda} v(xarray.xcell1_2.qb)=0 v(xarray.xcell1_3.q)=0 v(xarray.xcell1_3.qb)={vdda}
.ic v(xarray.xcell1_4.q)={vdda} v(xarray.xcell1_4.qb)=0 v(xarray.xcell1_5.q)=0 v(xarray.xcell1_5.qb)={vdda} v(xarray.xcell1_6.q)={vdda} v(xarray.xcell1_6.qb)=0 v(xarray.xcell1_7.q)=0 v(xarray.xcell1_7.qb)={vdda}
.ic v(xarray.xcell1_8.q)={vdda} v(xarray.xcell1_8.qb)=0 v(xarray.xcell1_9.q)=0 v(xarray.xcell1_9.qb)={vdda} v(xarray.xcell1_10.q)={vdda} v(xarray.xcell1_10.qb)=0 v(xarray.xcell1_11.q)=0 v(xarray.xcell1_11.qb)={vdda}
.ic v(xarray.xcell1_12.q)={vdda} v(xarray.xcell1_12.qb)=0 v(xarray.xcell1_13.q)=0 v(xarray.xcell1_13.qb)={vdda} v(xarray.xcell1_14.q)={vdda} v(xarray.xcell1_14.qb)=0 v(xarray.xcell1_15.q)=0 v(xarray.xcell1_15.qb)={vdda}
.ic v(xarray.xcell2_0.q)={vdda} v(xarray.xcell2_0.qb)=0 v(xarray.xcell2_1.q)=0 v(xarray.xcell2_1.qb)={vdda} v(xarray.xcell2_2.q)={vdda} v(xarray.xcell2_2.qb)=0 v(xarray.xcell2_3.q)=0 v(xarray.xcell2_3.qb)={vdda}
.ic v(xarray.xcell2_4.q)={vdda} v(xarray.xcell2_4.qb)=0 v(xarray.xcell2_5.q)=0 v(xarray.xcell2_5.qb)={vdda} v(xarray.xcell2_6.q)={vdda} v(xarray.xcell2_6.qb)=0 v(xarray.xcell2_7.q)=0 v(xarray.xcell2_7.qb)={vdda}
.ic v(xarray.xcell2_8.q)={vdda} v(xarray.xcell2_8.qb)=0 v(xarray.xcell2_9.q)=0 v(xarray.xcell2_9.qb)={vdda} v(xarray.xcell2_10.q)={vdda} v(xarray.xcell2_10.qb)=0 v(xarray.xcell2_11.q)=0 v(xarray.xcell2_11.qb)={vdda}
.ic v(xarray.xcell2_12.q)={vdda} v(xarray.xcell2_12.qb)=0 v(xarray.xcell2_13.q)=0 v(xarray.xcell2_13.qb)={vdda} v(xarray.xcell2_14.q)={vdda} v(xarray.xcell2_14.qb)=0 v(xarray.xcell2_15.q)=0 v(xarray.xcell2_15.qb)={vdda}
.ic v(xarray.xcell3_0.q)={vdda} v(xarray.xcell3_0.qb)=0 v(xarray.xcell3_1.q)=0 v(xarray.xcell3_1.qb)={vdda} v(xarray.xcell3_2.q)={vdda} v(xarray.xcell3_2.qb)=0 v(xarray.xcell3_3.q)=0 v(xarray.xcell3_3.qb)={vdda}
.ic v(xarray.xcell3_4.q)={vdda} v(xarray.xcell3_4.qb)=0 v(xarray.xcell3_5.q)=0 v(xarray.xcell3_5.qb)={vdda} v(xarray.xcell3_6.q)={vdda} v(xarray.xcell3_6.qb)=0 v(xarray.xcell3_7.q)=0 v(xarray.xcell3_7.qb)={vdda}
.ic v(xarray.xcell3_8.q)={vdda} v(xarray.xcell3_8.qb)=0 v(xarray.xcell3_9.q)=0 v(xarray.xcell3_9.qb)={vdda} v(xarray.xcell3_10.q)={vdda} v(xarray.xcell3_10.qb)=0 v(xarray.xcell3_11.q)=0 v(xarray.xcell3_11.qb)={vdda}
.ic v(xarray.xcell3_12.q)={vdda} v(xarray.xcell3_12.qb)=0 v(xarray.xcell3_13.q)=0 v(xarray.xcell3_13.qb)={vdda} v(xarray.xcell3_14.q)={vdda} v(xarray.xcell3_14.qb)=0 v(xarray.xcell3_15.q)=0 v(xarray.xcell3_15.qb)={vdda}
.ic v(xarray.xcell4_0.q)={vdda} v(xarray.xcell4_0.qb)=0 v(xarray.xcell4_1.q)=0 v(xarray.xcell4_1.qb)={vdda} v(xarray.xcell4_2.q)={vdda} v(xarray.xcell4_2.qb)=0 v(xarray.xcell4_3.q)=0 v(xarray.xcell4_3.qb)={vdda}
.ic v(xarray.xcell4_4.q)={vdda} v(xarray.xcell4_4.qb)=0 v(xarray.xcell4_5.q)=0 v(xarray.xcell4_5.qb)={vdda} v(xarray.xcell4_6.q)={vdda} v(xarray.xcell4_6.qb)=0 v(xarray.xcell4_7.q)=0 v(xarray.xcell4_7.qb)={vdda}
.ic v(xarray.xcell4_8.q)={vdda} v(xarray.xcell4_8.qb)=0 v(xarray.xcell4_9.q)=0 v(xarray.xcell4_9.qb)={vdda} v(xarray.xcell4_10.q)={vdda} v(xarray.xcell4_10.qb)=0 v(xarray.xcell4_11.q)=0 v(xarray.xcell4_11.qb)={vdda}
.ic v(xarray.xcell4_12.q)={vdda} v(xarray.xcell4_12.qb)=0 v(xarray.xcell4_13.q)=0 v(xarray.xcell4_13.qb)={vdda} v(xarray.xcell4_14.q)={vdda} v(xarray.xcell4_14.qb)=0 v(xarray.xcell4_15.q)=0 v(xarray.xcell4_15.qb)={vdda}
.ic v(xarray.xcell5_0.q)={vdda} v(xarray.xcell5_0.qb)=0 v(xarray.xcell5_1.q)=0 v(xarray.xcell5_1.qb)={vdda} v(xarray.xcell5_2.q)={vdda} v(xarray.xcell5_2.qb)=0 v(xarray.xcell5_3.q)=0 v(xarray.xcell5_3.qb)={vdda}
.ic v(xarray.xcell5_4.q)={vdda} v(xarray.xcell5_4.qb)=0 v(xarray.xcell5_5.q)=0 v(xarray.xcell5_5.qb)={vdda} v(xarray.xcell5_6.q)={vdda} v(xarray.xcell5_6.qb)=0 v(xarray.xcell5_7.q)=0 v(xarray.xcell5_7.qb)={vdda}
.ic v(xarray.xcell5_8.q)={vdda} v(xarray.xcell5_8.qb)=0 v(xarray.xcell5_9.q)=0 v(xarray.xcell5_9.qb)={vdda} v(xarray.xcell5_10.q)={vdda} v(xarray.xcell5_10.qb)=0 v(xarray.xcell5_11.q)=0 v(xarray.xcell5_11.qb)={vdda}
.ic v(xarray.xcell5_12.q)={vdda} v(xarray.xcell5_12.qb)=0 v(xarray.xcell5_13.q)=0 v(xarray.xcell5_13.qb)={vdda} v(xarray.xcell5_14.q)={vdda} v(xarray.xcell5_14.qb)=0 v(xarray.xcell5_15.q)=0 v(xarray.xcell5_15.qb)={vdda}
.ic v(xarray.xcell6_0.q)={vdda} v(xarray.xcell6_0.qb)=0 v(xarray.xcell6_1.q)=0 v(xarray.xcell6_1.qb)={vdda} v(xarray.xcell6_2.q)={vdda} v(xarray.xcell6_2.qb)=0 v(xarray.xcell6_3.q)=0 v(xarray.xcell6_3.qb)={vdda}
.ic v(xarray.xcell6_4.q)={vdda} v(xarray.xcell6_4.qb)=0 v(xarray.xcell6_5.q)=0 v(xarray.xcell6_5.qb)={vdda} v(xarray.xcell6_6.q)={vdda} v(xarray.xcell6_6.qb)=0 v(xarray.xcell6_7.q)=0 v(xarray.xcell6_7.qb)={vdda}
.ic v(xarray.xcell6_8.q)={vdda} v(xarray.xcell6_8.qb)=0 v(xarray.xcell6_9.q)=0 v(xarray.xcell6_9.qb)={vdda} v(xarray.xcell6_10.q)={vdda} v(xarray.xcell6_10.qb)=0 v(xarray.xcell6_11.q)=0 v(xarray.xcell6_11.qb)={vdda}
.ic v(xarray.xcell6_12.q)={vdda} v(xarray.xcell6_12.qb)=0 v(xarray.xcell6_13.q)=0 v(xarray.xcell6_13.qb)={vdda} v(xarray.xcell6_14.q)={vdda} v(xarray.xcell6_14.qb)=0 v(xarray.xcell6_15.q)=0 v(xarray.xcell6_15.qb)={vdda}
.ic v(xarray.xcell7_0.q)={vdda} v(xarray.xcell7_0.qb)=0 v(xarray.xcell7_1.q)=0 v(xarray.xcell7_1.qb)={vdda} v(xarray.xcell7_2.q)={vdda} v(xarray.xcell7_2.qb)=0 v(xarray.xcell7_3.q)=0 v(xarray.xcell7_3.qb)={vdda}
.ic v(xarray.xcell7_4.q)={vdda} v(xarray.xcell7_4.qb)=0 v(xarray.xcell7_5.q)=0 v(xarray.xcell7_5.qb)={vdda} v(xarray.xcell7_6.q)={vdda} v(xarray.xcell7_6.qb)=0 v(xarray.xcell7_7.q)=0 v(xarray.xcell7_7.qb)={vdda}
.ic v(xarray.xcell7_8.q)={vdda} v(xarray.xcell7_8.qb)=0 v(xarray.xcell7_9.q)=0 v(xarray.xcell7_9.qb)={vdda} v(xarray.xcell7_10.q)={vdda} v(xarray.xcell7_10.qb)=0 v(xarray.xcell7_11.q)=0 v(xarray.xcell7_11.qb)={vdda}
.ic v(xarray.xcell7_12.q)={vdda} v(xarray.xcell7_12.qb)=0 v(xarray.xcell7_13.q)=0 v(xarray.xcell7_13.qb)={vdda} v(xarray.xcell7_14.q)={vdda} v(xarray.xcell7_14.qb)=0 v(xarray.xcell7_15.q)=0 v(xarray.xcell7_15.qb)={vdda}
.ic v(xarray.xcell8_0.q)={vdda} v(xarray.xcell8_0.qb)=0 v(xarray.xcell8_1.q)=0 v(xarray.xcell8_1.qb)={vdda} v(xarray.xcell8_2.q)={vdda} v(xarray.xcell8_2.qb)=0 v(xarray.xcell8_3.q)=0 v(xarray.xcell8_3.qb)={vdda}
.ic v(xarray.xcell8_4.q)={vdda} v(xarray.xcell8_4.qb)=0 v(xarray.xcell8_5.q)=0 v(xarray.xcell8_5.qb)={vdda} v(xarray.xcell8_6.q)={vdda} v(xarray.xcell8_6.qb)=0 v(xarray.xcell8_7.q)=0 v(xarray.xcell8_7.qb)={vdda}
.ic v(xarray.xcell8_8.q)={vdda} v(xarray.xcell8_8.qb)=0 v(xarray.xcell8_9.q)=0 v(xarray.xcell8_9.qb)={vdda} v(xarray.xcell8_10.q)={vdda} v(xarray.xcell8_10.qb)=0 v(xarray.xcell8_11.q)=0 v(xarray.xcell8_11.qb)={vdda}
.ic v(xarray.xcell8_12.q)={vdda} v(xarray.xcell8_12.qb)=0 v(xarray.xcell8_13.q)=0 v(xarray.xcell8_13.qb)={vdda} v(xarray.xcell8_14.q)={vdda} v(xarray.xcell8_14.qb)=0 v(xarray.xcell8_15.q)=0 v(xarray.xcell8_15.qb)={vdda}
.ic v(xarray.xcell9_0.q)={vdda} v(xarray.xcell9_0.qb)=0 v(xarray.xcell9_1.q)=0 v(xarray.xcell9_1.qb)={vdda} v(xarray.xcell9_2.q)={vdda} v(xarray.xcell9_2.qb)=0 v(xarray.xcell9_3.q)=0 v(xarray.xcell9_3.qb)={vdda}
.ic v(xarray.xcell9_4.q)={vdda} v(xarray.xcell9_4.qb)=0 v(xarray.xcell9_5.q)=0 v(xarray.xcell9_5.qb)={vdda} v(xarray.xcell9_6.q)={vdda} v(xarray.xcell9_6.qb)=0 v(xarray.xcell9_7.q)=0 v(xarray.xcell9_7.qb)={vdda}
.ic v(xarray.xcell9_8.q)={vdda} v(xarray.xcell9_8.qb)=0 v(xarray.xcell9_9.q)=0 v(xarray.xcell9_9.qb)={vdda} v(xarray.xcell9_10.q)={vdda} v(xarray.xcell9_10.qb)=0 v(xarray.xcell9_11.q)=0 v(xarray.xcell9_11.qb)={vdda}
.ic v(xarray.xcell9_12.q)={vdda} v(xarray.xcell9_12.qb)=0 v(xarray.xcell9_13.q)=0 v(xarray.xcell9_13.qb)={vdda} v(xarray.xcell9_14.q)={vdda} v(xarray.xcell9_14.qb)=0 v(xarray.xcell9_15.q)=0 v(xarray.xcell9_15.qb)={vdda}
.ic v(xarray.xcell10_0.q)={vdda} v(xarray.xcell10_0.qb)=0 v(xarray.xcell10_1.q)=0 v(xarray.xcell10_1.qb)={vdda} v(xarray.xcell10_2.q)={vdda} v(xarray.xcell10_2.qb)=0 v(xarray.xcell10_3.q)=0 v(xarray.xcell10_3.qb)={vdda}
.ic v(xarray.xcell10_4.q)={vdda} v(xarray.xcell10_4.qb)=0 v(xarray.xcell10_5.q)=0 v(xarray.xcell10_5.qb)={vdda} v(xarray.xcell10_6.q)={vdda} v(xarray.xcell10_6.qb)=0 v(xarray.xcell10_7.q)=0 v(xarray.xcell10_7.qb)={vdda}
.ic v(xarray.xcell10_8.q)={vdda} v(xarray.xcell10_8.qb)=0 v(xarray.xcell10_9.q)=0 v(xarray.xcell10_9.qb)={vdda} v(xarray.xcell10_10.q)={vdda} v(xarray.xcell10_10.qb)=0 v(xarray.xcell10_11.q)=0 v(xarray.xcell10_11.qb)={vdda}
.ic v(xarray.xcell10_12.q)={vdda} v(xarray.xcell10_12.qb)=0 v(xarray.xcell10_13.q)=0 v(xarray.xcell10_13.qb)={vdda} v(xarray.xcell10_14.q)={vdda} v(xarray.xcell10_14.qb)=0 v(xarray.xcell10_15.q)=0 v(xarray.xcell10_15.qb)={vdda}
.ic v(xarray.xcell11_0.q)={vdda} v(xarray.xcell11_0.qb)=0 v(xarray.xcell11_1.q)=0 v(xarray.xcell11_1.qb)={vdda} v(xarray.xcell11_2.q)={vdda} v(xarray.xcell11_2.qb)=0 v(xarray.xcell11_3.q)=0 v(xarray.xcell11_3.qb)={vdda}
.ic v(xarray.xcell11_4.q)={vdda} v(xarray.xcell11_4.qb)=0 v(xarray.xcell11_5.q)=0 v(xarray.xcell11_5.qb)={vdda} v(xarray.xcell11_6.q)={vdda} v(xarray.xcell11_6.qb)=0 v(xarray.xcell11_7.q)=0 v(xarray.xcell11_7.qb)={vdda}
.ic v(xarray.xcell11_8.q)={vdda} v(xarray.xcell11_8.qb)=0 v(xarray.xcell11_9.q)=0 v(xarray.xcell11_9.qb)={vdda} v(xarray.xcell11_10.q)={vdda} v(xarray.xcell11_10.qb)=0 v(xarray.xcell11_11.q)=0 v(xarray.xcell11_11.qb)={vdda}
.ic v(xarray.xcell11_12.q)={vdda} v(xarray.xcell11_12.qb)=0 v(xarray.xcell11_13.q)=0 v(xarray.xcell11_13.qb)={vdda} v(xarray.xcell11_14.q)={vdda} v(xarray.xcell11_14.qb)=0 v(xarray.xcell11_15.q)=0 v(xarray.xcell11_15.qb)={vdda}
.ic v(xarray.xcell12_0.q)={vdda} v(xarray.xcell12_0.qb)=0 v(xarray.xcell12_1.q)=0 v(xarray.xcell12_1.qb)={vdda} v(xarray.xcell12_2.q)={vdda} v(xarray.xcell12_2.qb)=0 v(xarray.xcell12_3.q)=0 v(xarray.xcell12_3.qb)={vdda}
.ic v(xarray.xcell12_4.q)={vdda} v(xarray.xcell12_4.qb)=0 v(xarray.xcell12_5.q)=0 v(xarray.xcell12_5.qb)={vdda} v(xarray.xcell12_6.q)={vdda} v(xarray.xcell12_6.qb)=0 v(xarray.xcell12_7.q)=0 v(xarray.xcell12_7.qb)={vdda}
.ic v(xarray.xcell12_8.q)={vdda} v(xarray.xcell12_8.qb)=0 v(xarray.xcell12_9.q)=0 v(xarray.xcell12_9.qb)={vdda} v(xarray.xcell12_10.q)={vdda} v(xarray.xcell12_10.qb)=0 v(xarray.xcell12_11.q)=0 v(xarray.xcell12_11.qb)={vdda}
.ic v(xarray.xcell12_12.q)={vdda} v(xarray.xcell12_12.qb)=0 v(xarray.xcell12_13.q)=0 v(xarray.xcell12_13.qb)={vdda} v(xarray.xcell12_14.q)={vdda} v(xarray.xcell12_14.qb)=0 v(xarray.xcell12_15.q)=0 v(xarray.xcell12_15.qb)={vdda}
.ic v(xarray.xcell13_0.q)={vdda} v(xarray.xcell13_0.qb)=0 v(xarray.xcell13_1.q)=0 v(xarray.xcell13_1.qb)={vdda} v(xarray.xcell13_2.q)={vdda} v(xarray.xcell13_2.qb)=0 v(xarray.xcell13_3.q)=0 v(xarray.xcell13_3.qb)={vdda}
.ic v(xarray.xcell13_4.q)={vdda} v(xarray.xcell13_4.qb)=0 v(xarray.xcell13_5.q)=0 v(xarray.xcell13_5.qb)={vdda} v(xarray.xcell13_6.q)={vdda} v(xarray.xcell13_6.qb)=0 v(xarray.xcell13_7.q)=0 v(xarray.xcell13_7.qb)={vdda}
.ic v(xarray.xcell13_8.q)={vdda} v(xarray.xcell13_8.qb)=0 v(xarray.xcell13_9.q)=0 v(xarray.xcell13_9.qb)={vdda} v(xarray.xcell13_10.q)={vdda} v(xarray.xcell13_10.qb)=0 v(xarray.xcell13_11.q)=0 v(xarray.xcell13_11.qb)={vdda}
.ic v(xarray.xcell13_12.q)={vdda} v(xarray.xcell13_12.qb)=0 v(xarray.xcell13_13.q)=0 v(xarray.xcell13_13.qb)={vdda} v(xarray.xcell13_14.q)={vdda} v(xarray.xcell13_14.qb)=0 v(xarray.xcell13_15.q)=0 v(xarray.xcell13_15.qb)={vdda}
.ic v(xarray.xcell14_0.q)={vdda} v(xarray.xcell14_0.qb)=0 v(xarray.xcell14_1.q)=0 v(xarray.xcell14_1.qb)={vdda} v(xarray.xcell14_2.q)={vdda} v(xarray.xcell14_2.qb)=0 v(xarray.xcell14_3.q)=0 v(xarray.xcell14_3.qb)={vdda}
.ic v(xarray.xcell14_4.q)={vdda} v(xarray.xcell14_4.qb)=0 v(xarray.xcell14_5.q)=0 v(xarray.xcell14_5.qb)={vdda} v(xarray.xcell14_6.q)={vdda} v(xarray.xcell14_6.qb)=0 v(xarray.xcell14_7.q)=0 v(xarray.xcell14_7.qb)={vdda}
.ic v(xarray.xcell14_8.q)={vdda} v(xarray.xcell14_8.qb)=0 v(xarray.xcell14_9.q)=0 v(xarray.xcell14_9.qb)={vdda} v(xarray.xcell14_10.q)={vdda} v(xarray.xcell14_10.qb)=0 v(xarray.xcell14_11.q)=0 v(xarray.xcell14_11.qb)={vdda}
.ic v(xarray.xcell14_12.q)={vdda} v(xarray.xcell14_12.qb)=0 v(xarray.xcell14_13.q)=0 v(xarray.xcell14_13.qb)={vdda} v(xarray.xcell14_14.q)={vdda} v(xarray.xcell14_14.qb)=0 v(xarray.xcell14_15.q)=0 v(xarray.xcell14_15.qb)={vdda}
.ic v(xarray.xcell15_0.q)={vdda} v(xarray.xcell15_0.qb)=0 v(xarray.xcell15_1.q)=0 v(xarray.xcell15_1.qb)={vdda} v(xarray.xcell15_2.q)={vdda} v(xarray.xcell15_2.qb)=0 v(xarray.xcell15_3.q)=0 v(xarray.xcell15_3.qb)={vdda}
.ic v(xarray.xcell15_4.q)={vdda} v(xarray.xcell15_4.qb)=0 v(xarray.xcell15_5.q)=0 v(xarray.xcell15_5.qb)={vdda} v(xarray.xcell15_6.q)={vdda} v(xarray.xcell15_6.qb)=0 v(xarray.xcell15_7.q)=0 v(xarray.xcell15_7.qb)={vdda}
.ic v(xarray.xcell15_8.q)={vdda} v(xarray.xcell15_8.qb)=0 v(xarray.xcell15_9.q)=0 v(xarray.xcell15_9.qb)={vdda} v(xarray.xcell15_10.q)={vdda} v(xarray.xcell15_10.qb)=0 v(xarray.xcell15_11.q)=0 v(xarray.xcell15_11.qb)={vdda}
.ic v(xarray.xcell15_12.q)={vdda} v(xarray.xcell15_12.qb)=0 v(xarray.xcell15_13.q)=0 v(xarray.xcell15_13.qb)={vdda} v(xarray.xcell15_14.q)={vdda} v(xarray.xcell15_14.qb)=0 v(xarray.xcell15_15.q)=0 v(xarray.xcell15_15.qb)={vdda}

* ------------------------------------------------------------------------------
* Split 0.8 ns after RWL crosses half supply at its driver
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(rwl0) v(bl14) v(blb14) v(bl15) v(blb15)
tran 5p 1.4n
let stop = time[length(time) - 1]
if stop lt 1.39e-9
  echo "transient stopped at $&stop"
  quit 1
end
let half = v(vdd)[0]/2
meas tran t_rwl when v(rwl0)=$&half rise=1
let t_sense = t_rwl + 0.8e-9

* Measure names differ from node names, because a measure result shadows the
* node vector of the same name.
let split0 = v(blb14) - v(bl14)
let split1 = v(bl15) - v(blb15)
meas tran sense0 find split0 at=$&t_sense
meas tran sense1 find split1 at=$&t_sense
meas tran t_split0 when split0=0.06 rise=1
meas tran t_split1 when split1=0.06 rise=1
let read0 = 1000*sense0
let read1 = 1000*sense1
let split = min(read0, read1)
let t_split = 1e9*(max(t_split0, t_split1) - t_rwl)

echo "read0_mv = $&read0"
echo "read1_mv = $&read1"
echo "split_mv = $&split"
echo "t_split_ns = $&t_split"
rusage traniter
.endc

.end
