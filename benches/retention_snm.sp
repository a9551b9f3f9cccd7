* retention_snm bench
* ------------------------------------------------------------------------------
* retention_snm.sp: hold SNM of the 10T cell at the retention supply
* ------------------------------------------------------------------------------

.include ../spice/sram_halfcell.sp
.include sg13g2_stdcell.spice

.param vdd=1.2 vret=0.7

* supplies
vvdd  vdd  0 {vdd}
vvret vret 0 {vret}

* wordlines clamped, bitlines low
* Both bitlines are held at 0 V. A long power-down leaves them within tens of
* millivolts of ground, where the off write access devices pull hardest on the
* high storage node.
vgnd  gnd_s 0 0
xrwl  rwl gnd_s vdd  0 sg13g2_buf_1
xwwl  wwl gnd_s vdd  0 sg13g2_buf_1
xbl   bl  gnd_s vret 0 sg13g2_buf_1
xblb  blb gnd_s vret 0 sg13g2_buf_1

* cell opened into its two halves
* One swept source sets the noise vn, and two unity copies put it into the
* loop: the true half sees qb + vn and the complement half sees q - vn, so a
* positive vn pushes Q=1 towards Q=0.
vnoise     vn      0  0
enoisetrue qbnoisy qb vn 0 1
enoisecomp q       qnoisy vn 0 1
xtrue qbnoisy q  bl  blb wwl rwl vret 0 sram_halfcell
xcomp qnoisy  qb blb bl  wwl rwl vret 0 sram_halfcell

* ------------------------------------------------------------------------------
* Noise sweeps
* ------------------------------------------------------------------------------
* DC sweeps, because at ss and -40 C the cell at 0.7 V settles over hundreds
* of nanoseconds and a transient ramp overstates the margin. Each sweep starts
* where only one state exists and follows that state until it folds: upwards
* from Q=1 for the first lobe, downwards from Q=0 for the second.

.control
let supply = 0
let peak = 0
let bottom = 0
let held_q1 = 0
let held_q0 = 0
let flip_q1 = 0
let flip_q0 = 0

op
let supply = v(vret)
let peak = 0.6*supply
let bottom = -peak

dc vnoise $&bottom $&peak 1m
let state = (v(q) - v(qb)) / supply
let held_q1 = state[0]
let down = v(q) lt v(qb)
let noise_down = down * v(vn) + (1 - down) * 10
meas dc first_down min noise_down
let flip_q1 = first_down

dc vnoise $&peak $&bottom -1m
let state = (v(q) - v(qb)) / supply
let held_q0 = state[0]
let up = v(q) gt v(qb)
let noise_up = up * v(vn) - (1 - up) * 10
meas dc first_up max noise_up
let flip_q0 = first_up
rusage time totiter

* a sample that did not start in its state or never flipped prints no SNM
if held_q1 lt 0.5
  echo "retention_snm: the up sweep did not start from Q=1"
else
  if flip_q1 gt 5
    echo "retention_snm: Q=1 did not flip up to the end of the sweep"
  else
    if held_q0 gt -0.5
      echo "retention_snm: the down sweep did not start from Q=0"
    else
      if flip_q0 lt -5
        echo "retention_snm: Q=0 did not flip down to the end of the sweep"
      else
        let snm_q1_mv = 1000 * flip_q1
        let snm_q0_mv = -1000 * flip_q0
        let snm_mv = snm_q1_mv
        if snm_q0_mv lt snm_q1_mv
          let snm_mv = snm_q0_mv
        end
        let snm_pct = 100 * snm_mv / (1000 * supply)
        echo "snm_q1_mv = $&snm_q1_mv"
        echo "snm_q0_mv = $&snm_q0_mv"
        echo "snm_mv = $&snm_mv"
        echo "snm_pct = $&snm_pct"
      end
    end
  end
end
.endc

.end
