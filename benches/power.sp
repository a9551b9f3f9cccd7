* power bench
* ------------------------------------------------------------------------------
* power.sp: header wake-up and ready of sram_power
* ------------------------------------------------------------------------------

.include ../spice/sram_power.sp
.options klu

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

vvdd  vdd   0 {vdd}
vvio  vio   0 {vdd}                          $ bench buffers, apart from VDD
vpd   pd_s  0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
vgnd  gnd_s 0 0
xbpd  pd    pd_s  vio  0 sg13g2_buf_2

* PCHOFF comes from a buf_1 on VDDP in sram_control, low while RSTB holds the
* access flag in reset.
xbpch pchoff gnd_s vddp 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------------------
* The periphery on VDDP is one capacitor of 2.53 pF. It was taken from the
* wakeup bench at tt, run to 12 ns with a 0 V probe in series with the header
* drain. From PD falling at 1 ns to 6 ns, when VDDP and ready are up, the
* header delivered 3.27 pC at 85 C (2.98 pC at -40 C). Over 1.2 V, less the
* 200 fF of grid wire inside sram_power, that is 2.53 pF.
* RSTB and CKEN carry the typical Liberty pin capacitance of their gates: 21
* dfrbpq_1 RESET_B, an inv_1 and an and2_1 on RSTB, the slgcp_1 GATE on CKEN.

xpower pd pchoff vddp pchb clamp iso rstb cken vdd 0 sram_power

xperiph vddp  0 cparasitic c=2.53p
xlrstb  rstb  0 cparasitic c=112f
xlcken  cken  0 cparasitic c=2f
xlpchb  vdd  pchb  vdd vdd sg13_lv_pmos w=18.0u l=0.13u ng=17   $ 16 precharge sets and the replica's
xlclmp  0    clamp 0   0   sg13_lv_nmos w=9.90u l=0.13u ng=33   $ 33 wordline clamps
xlisop  vdd  iso   vdd vdd sg13_lv_pmos w=25.2u l=0.20u ng=18   $ 16 DOUT and 2 flag isolation devices
xlison  0    iso   0   0   sg13_lv_nmos w=5.40u l=0.13u ng=18   $ their pull-downs
xwpchb  pchb  0 cparasitic c=15f                              $ wires, as in the top netlist
xwclamp clamp 0 cparasitic c=10f
xwiso   iso   0 cparasitic c=10f

* ------------------------------------------------------------------------------
* Wake-up
* ------------------------------------------------------------------------------

.save v(vdd) v(pd) v(vddp) v(rstb)

.control
tran 20p 60n 0 200p
rusage time totiter traniter
let supply = v(vdd)[0]
let half = supply/2
let rail = 0.9*supply
let last = length(time) - 1
if time[last] lt 59.99e-9
  echo "power: the transient stopped early"
  quit 1
end

* figures only once VDDP and RSTB are up
let start = v(vddp)[0]
let final = v(vddp)[last]
let ready = v(rstb)[last]
if start gt 0.1*supply
  echo "power: VDDP did not start from power-down"
else
  if final lt rail
    echo "power: VDDP did not reach 90% of VDD"
  else
    if ready lt half
      echo "power: RSTB did not rise"
    else
      meas tran t_vddp  trig v(pd) val=$&half fall=1 targ v(vddp) val=$&rail rise=1
      meas tran t_ready trig v(pd) val=$&half fall=1 targ v(rstb) val=$&half rise=1
      let vddp_ns = 1e9*t_vddp
      let ready_ns = 1e9*t_ready
      echo "t_vddp_ns = $&vddp_ns"
      echo "t_ready_ns = $&ready_ns"
    end
  end
end
.endc

.end
