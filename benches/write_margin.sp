* write_margin bench
* ------------------------------------------------------------------------------
* write_margin.sp: bitline write margin of the 10T cell
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include ../spice/sram_bitcell.sp
.include sg13g2_stdcell.spice

.param vdd=1.2 vdda=1.2
.param vfloor=-0.3

* supplies
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}

* wordlines through kit buffers, 100 ps edges
vwwlin wwlin 0 pwl(0 0 5n 0 5.1n {vdd} 815n {vdd} 815.1n 0 830n 0 830.1n {vdd}
+                  1640n {vdd} 1640.1n 0 1660n 0 1660.1n {vdd})
vrwlin rwlin 0 0
xwwl  wwl wwlin vdd 0 sg13g2_buf_1
xrwl  rwl rwlin vdd 0 sg13g2_buf_1

* bitline ramps
* The bitlines are ideal sources because the figure is their own voltage, and
* the ramp has to go below ground where no kit buffer can drive it.
vbl  bl  0 pwl(0 {vdda} 10n  {vdda} 810n  {vfloor} 820n  {vfloor} 821n  {vdda})
vblb blb 0 pwl(0 {vdda} 835n {vdda} 1635n {vfloor} 1645n {vfloor} 1646n {vdda})

* cell under test
xcell bl blb wwl rwl vdda 0 sram_bitcell

* storage node clamps for the current ratio
* Closed only after both ramps, so they take no part in the margin.
vclampon clampon 0 pwl(0 0 1650n 0 1650.1n 1)
vforceq  forceq  0 0
vforceqb forceqb 0 0
sforceq  xcell.q  forceq  clampon 0 clamp
sforceqb xcell.qb forceqb clampon 0 clamp
.model clamp sw vt=0.5 vh=0 ron=1 roff=1e13

.ic v(xcell.q)={vdda} v(xcell.qb)=0
.options klu
.save v(vdda) v(bl) v(blb) v(xcell.q) v(xcell.qb) i(vbl) i(vblb) i(vforceq) i(vforceqb)

.control
tran 0.2n 1670n uic
if time[length(time) - 1] lt 1.669e-6
  echo "write_margin: the transient stopped early"
  quit 1
end

* state before each ramp, WWL already high
let state = (v(xcell.q) - v(xcell.qb)) / v(vdda)
meas tran held_q1 find state at=9n
meas tran held_q0 find state at=834n

* bitline level at the first flipped point, -1 where the cell never flipped
let down = v(xcell.q) lt v(xcell.qb)
let up = v(xcell.q) gt v(xcell.qb)
let bl_flipped = down * v(bl) - (1 - down)
let blb_flipped = up * v(blb) - (1 - up)
meas tran flip_q1 max bl_flipped from=10n to=815n
meas tran flip_q0 max blb_flipped from=835n to=1640n

* on-currents with both storage nodes clamped to ground
meas tran i_pu_true avg i(vforceq) from=1654n to=1659n
meas tran i_pu_comp avg i(vforceqb) from=1654n to=1659n
let i_bl = -i(vbl)
let i_blb = -i(vblb)
meas tran i_pg_true avg i_bl from=1664n to=1669n
meas tran i_pg_comp avg i_blb from=1664n to=1669n
let ratio_true = i_pg_true / i_pu_true
let ratio_comp = i_pg_comp / i_pu_comp
let pg_pu_ratio = ratio_true
if ratio_comp lt ratio_true
  let pg_pu_ratio = ratio_comp
end
echo "pg_pu_ratio = $&pg_pu_ratio"

* a sample that lost its state or never flipped prints no margin
if held_q1 lt 0.5
  echo "write_margin: the cell did not hold Q=1 before the BL ramp"
else
  if flip_q1 lt -0.5
    echo "write_margin: Q=1 did not flip above the floor of the BL ramp"
  else
    if held_q0 gt -0.5
      echo "write_margin: the cell did not hold Q=0 before the BLB ramp"
    else
      if flip_q0 lt -0.5
        echo "write_margin: Q=0 did not flip above the floor of the BLB ramp"
      else
        let flip_q1_mv = 1000 * flip_q1
        let flip_q0_mv = 1000 * flip_q0
        let margin_mv = flip_q1_mv
        if flip_q0_mv lt flip_q1_mv
          let margin_mv = flip_q0_mv
        end
        echo "flip_q1_mv = $&flip_q1_mv"
        echo "flip_q0_mv = $&flip_q0_mv"
        echo "margin_mv = $&margin_mv"
      end
    end
  end
end
.endc

.end
