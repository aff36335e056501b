* ---------------------------------------------------------------------------
* dual_core.spice   drawn cell of the sensing and reference cores
* ---------------------------------------------------------------------------
* Both cores share only VSS, which the substrate joins in any case.

.subckt daubar_dual_core res_sp res_sn clk_sp clk_sn range_s tune_s0 tune_s1 tune_s2 ref_leg_s pd_s vddi_s vddb_s
+ res_rp res_rn clk_rp clk_rn range_r tune_r0 tune_r1 tune_r2 ref_leg_r pd_r vddi_r vddb_r vss

xcore_s  res_sp res_sn clk_sp clk_sn range_s tune_s0 tune_s1 tune_s2 ref_leg_s pd_s vddi_s vddb_s vss  daubar_core
xcore_r  res_rp res_rn clk_rp clk_rn range_r tune_r0 tune_r1 tune_r2 ref_leg_r pd_r vddi_r vddb_r vss  daubar_core

.ends daubar_dual_core
