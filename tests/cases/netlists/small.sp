* ------------------------------------------------------------------------------
* small.sp: expected subcircuit of small.v
* ------------------------------------------------------------------------------

.subckt small CLK RSTB D0 D1 Q0 Q1 NQ ZERO VDDP VSS
Xflop_0 Q0 CLK D0 RSTB VDDP VSS sg13g2_dfrbpq_1
X_1_ Q1 open__1__Q_N CLK D1 tie_hi VDDP VSS sg13g2_dfrbp_1
X_2_ _abc_7_new_n4_ Q0 VDDP VSS sg13g2_inv_1
X_3_ NQ _abc_7_new_n4_ VDDP VSS sg13g2_buf_1
Xtie_ZERO ZERO VDDP VSS sg13g2_tielo
Xtie_tie_hi tie_hi VDDP VSS sg13g2_tiehi
.ends small
