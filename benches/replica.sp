* replica: replica wordline to sense enable
* ------------------------------------------------------------------------------
* replica.sp: replica wordline to sense enable
* ------------------------------------------------------------------------------

.include ../spice/sram_replica.sp
.include ../spice/sram_power.sp

.options klu noopiter

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDDP, PCHB and CLAMP come from sram_power, awake from the start, and the rest
* of the periphery on VDDP is the 2.53 pF of the power bench.

vvdd  vdd  0 {vdd}
vvdda vdda 0 {vdda}

xpower gnd_s pchoff vddp pchb clamp iso rstb cken vdd 0 sram_power
xperiph vddp  0 cparasitic c=2.53p
xlrstb  rstb  0 cparasitic c=112f
xlcken  cken  0 cparasitic c=2f
xlclmp  0    clamp 0   0   sg13_lv_nmos w=9.90u l=0.13u ng=33   $ 33 wordline clamps
xlisop  vdd  iso   vdd vdd sg13_lv_pmos w=25.2u l=0.20u ng=18   $ 16 DOUT and 2 flag isolation devices
xlison  0    iso   0   0   sg13_lv_nmos w=5.40u l=0.13u ng=18   $ their pull-downs
xlpch   vdda pchb vdda vdda sg13_lv_pmos w=17.6u l=0.13u ng=16  $ 16 precharge and equaliser sets

* ------------------------------------------------------------------------------
* Wordline and sense enable loads
* ------------------------------------------------------------------------------
* The decoder's replica row driver is about as strong as a buf_1. SAE carries
* the SAE-gated devices of 16 sense amplifiers, as in the column bench.

vpch  pch_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 3.0n {vdd} 3.1n 0)
vrd   rd_s  0 pwl(0 0 0.5n 0 0.6n {vdd} 2.8n {vdd} 2.9n 0)
vgnd  gnd_s 0 0

xbpch pchoff pch_s vdd 0 sg13g2_buf_1
xbrwr rwlr   rd_s  vdd 0 sg13g2_buf_1

xwrwlr  rwlr  0 cparasitic c=23f                              $ wires, as in the top netlist
xgrwlr  0     rwlr 0 0 sg13_lv_nmos w=9.00u l=0.13u ng=30      $ a row's other 30 read gates
xwsae   sae   0 cparasitic c=15f
xwpchb  pchb  0 cparasitic c=15f
xwclamp clamp 0 cparasitic c=10f
xlsen   0     sae  0    0    sg13_lv_nmos w=9.6u l=0.13u ng=16   $ 16 sense amplifier tails
xlsep   vddp  sae  vddp vddp sg13_lv_pmos w=32u  l=0.13u ng=32   $ 16 sets of four reset devices

xreplica rwlr pchb cken clamp sae vdda vddp 0 sram_replica

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vddp) v(rwlr) v(sae)
tran 20p 4.8n 0 100p
meas tran vsupply find v(vdd) at=0.2n
meas tran vperiph find v(vddp) at=0.2n
let half = vsupply/2
let half_periph = vperiph/2
meas tran t_rwlr_sae trig v(rwlr) val=$&half rise=1 targ v(sae) val=$&half_periph rise=1
meas tran sae_low find v(sae) at=4.7n
rusage traniter
if sae_low lt 0.1*vperiph
  let t_rwlr_sae_ns = 1e9*t_rwlr_sae
  echo "t_rwlr_sae_ns = $&t_rwlr_sae_ns"
else
  echo "replica: SAE did not fall with the precharge"
end
.endc

.end
