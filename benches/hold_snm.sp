* hold_snm bench
* ------------------------------------------------------------------------------
* hold_snm.sp: hold SNM of the 10T cell, read wordline on
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include sg13g2_stdcell.spice

.param vdd=1.2 vdda=1.2

* supplies
vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}

* wordlines and bitlines through kit buffers
vrwlin rwlin 0 pwl(0 0 1n 0 1.1n {vdd})
vwwlin wwlin 0 0
vblin  blin  0 {vdda}
xrwl  rwl rwlin vdd 0 sg13g2_buf_1
xwwl  wwl wwlin vdd 0 sg13g2_buf_1
xbl   bl  blin vdda 0 sg13g2_buf_1
xblb  blb blin vdda 0 sg13g2_buf_1

* cell opened into its two halves
* The two noise sources move together: the true half sees qb + vn and the
* complement half sees q - vn, so a positive vn pushes Q=1 towards Q=0.
xtrue qbnoisy q  bl  blb wwl rwl vdda 0 sram_halfcell
xcomp qnoisy  qb blb bl  wwl rwl vdda 0 sram_halfcell
vnoisetrue qbnoisy qb pwl(0 0 10n 0 1610n {0.6*vdda} 3210n 0 4810n {-0.6*vdda})
vnoisecomp q qnoisy   pwl(0 0 10n 0 1610n {0.6*vdda} 3210n 0 4810n {-0.6*vdda})

.ic v(q)={vdda} v(qb)=0
.options klu
.save v(vdda) v(q) v(qb) v(qbnoisy)

.control
tran 1n 4820n uic
if time[length(time) - 1] lt 4.819e-6
  echo "hold_snm: the transient stopped early"
  quit 1
end

* state before each lobe, vn at 0
let state = (v(q) - v(qb)) / v(vdda)
meas tran held_q1 find state at=9n
meas tran held_q0 find state at=3209n

* noise level at the first flipped point, beyond the peak where none flipped
let noise = v(qbnoisy) - v(qb)
let down = v(q) lt v(qb)
let up = v(q) gt v(qb)
let noise_down = down * noise + (1 - down) * 10
let noise_up = up * noise - (1 - up) * 10
meas tran flip_q1 min noise_down from=10n to=1610n
meas tran flip_q0 max noise_up from=3210n to=4810n
meas tran supply find v(vdda) at=9n

* a sample that lost its state or never flipped prints no SNM
if held_q1 lt 0.5
  echo "hold_snm: the cell did not hold Q=1 before the first lobe"
else
  if flip_q1 gt 5
    echo "hold_snm: Q=1 did not flip up to the peak of the noise ramp"
  else
    if held_q0 gt -0.5
      echo "hold_snm: the cell did not hold Q=0 before the second lobe"
    else
      if flip_q0 lt -5
        echo "hold_snm: Q=0 did not flip down to the peak of the noise ramp"
      else
        let snm_q1_pct = 100 * flip_q1 / supply
        let snm_q0_pct = -100 * flip_q0 / supply
        let snm_pct = snm_q1_pct
        if snm_q0_pct lt snm_q1_pct
          let snm_pct = snm_q0_pct
        end
        echo "snm_q1_pct = $&snm_q1_pct"
        echo "snm_q0_pct = $&snm_q0_pct"
        echo "snm_pct = $&snm_pct"
      end
    end
  end
end
.endc

.end
