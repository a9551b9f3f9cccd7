* cell_leakage bench
* ------------------------------------------------------------------------------
* cell_leakage.sp: bitcell leakage per supply and bitline
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include sg13g2_stdcell.spice

.param vdd=1.32 vdda=1.32

* supplies, the cell alone on VDDA
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}

* wordlines low through kit buffers, one write pulse between the two states
vwwlin wwlin 0 pwl(0 0 6005n 0 6005.1n {vdd} 6015n {vdd} 6015.1n 0)
vrwlin rwlin 0 0
xwwl  wwl wwlin vdd 0 sg13g2_buf_1
xrwl  rwl rwlin vdd 0 sg13g2_buf_1

* bitline levels
* Ideal sources, since their own currents are the figures.
vbl  bl  0 pwl(0 0 2u 0 2.001u {vdda/2} 4u {vdda/2} 4.001u {vdda} 6u {vdda} 6.001u 0
+              8u 0 8.001u {vdda/2} 10u {vdda/2} 10.001u {vdda})
vblb blb 0 pwl(0 0 2u 0 2.001u {vdda/2} 4u {vdda/2} 4.001u {vdda}
+              6.02u {vdda} 6.021u 0 8u 0 8.001u {vdda/2} 10u {vdda/2} 10.001u {vdda})

* cell under test
xcell bl blb wwl rwl vdda 0 sram_bitcell

.ic v(xcell.q)={vdda} v(xcell.qb)=0
.options klu
.save v(vdda) v(xcell.q) v(xcell.qb) i(vvdda) i(vbl) i(vblb)

.control
tran 2n 12u uic
if time[length(time) - 1] lt 11.999e-6
  echo "cell_leakage: the transient stopped early"
  quit 1
end

* currents delivered by each source, in nA
let i_vdda = -1e9 * i(vvdda)
let i_bl = -1e9 * i(vbl)
let i_blb = -1e9 * i(vblb)
let state = (v(xcell.q) - v(xcell.qb)) / v(vdda)

* settled windows, the last 0.5 us of each level
* The floating node of an off read stack settles only after about 1 us at
* ff_hot, so each level is held for 2 us.
* A figure is printed only while the cell holds the state that it is named for.
compose start values 1.5e-6 3.5e-6 5.5e-6 7.5e-6 9.5e-6 11.5e-6
let k = 0
foreach name q1_bl0_na q1_blhalf_na q1_blvdda_na q0_bl0_na q0_blhalf_na q0_blvdda_na
  let from = start[k]
  let to = start[k] + 0.5e-6
  let expected = 1 - 2 * (k gt 2)
  meas tran held find state at=$&to
  meas tran from_vdda avg i_vdda from=$&from to=$&to
  meas tran from_bl avg i_bl from=$&from to=$&to
  meas tran from_blb avg i_blb from=$&from to=$&to
  if held * expected gt 0.5
    echo "i_vdda_$name = $&from_vdda"
    echo "i_bl_$name = $&from_bl"
    echo "i_blb_$name = $&from_blb"
  else
    echo "cell_leakage: the cell lost its state in window $name"
  end
  let k = k + 1
end
.endc

.end
