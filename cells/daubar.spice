* ---------------------------------------------------------------------------
* daubar.spice   top level of the FBAR sustaining oscillator
* ---------------------------------------------------------------------------

.subckt daubar vdd vss pd range tune0 tune1 tune2 res_p res_n clk_p clk_n

xbias    vdd pd ref_leg bias_p vss                                                 daubar_bias
xheader  vdd pd bias_p vddi vddb vss                                               daubar_header
xcore    res_p res_n clk_p clk_n range tune0 tune1 tune2 ref_leg pd vddi vddb vss  daubar_core

.ends daubar
