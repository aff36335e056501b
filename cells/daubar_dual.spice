* ---------------------------------------------------------------------------
* daubar_dual.spice   sensing and reference channels on one supply
* ---------------------------------------------------------------------------
* Each channel has its own reference, regulator and buffer header. Only
* VDD, VSS, PD and RANGE are shared, so no bias line or inner supply
* carries one channel's signal into the other.

.subckt daubar_dual vdd vss pd range tune_s0 tune_s1 tune_s2 tune_r0 tune_r1 tune_r2
+ res_sp res_sn res_rp res_rn clk_sp clk_sn clk_rp clk_rn

* sensing channel
xbias_s    vdd pd ref_leg_s bias_p_s vss                  daubar_bias
xheader_s  vdd pd bias_p_s vddi_s vddb_s vss              daubar_header

* reference channel
xbias_r    vdd pd ref_leg_r bias_p_r vss                  daubar_bias
xheader_r  vdd pd bias_p_r vddi_r vddb_r vss              daubar_header

* both cores, drawn as one cell
xcores  res_sp res_sn clk_sp clk_sn range tune_s0 tune_s1 tune_s2 ref_leg_s pd vddi_s vddb_s
+       res_rp res_rn clk_rp clk_rn range tune_r0 tune_r1 tune_r2 ref_leg_r pd vddi_r vddb_r vss
+       daubar_dual_core

.ends daubar_dual
