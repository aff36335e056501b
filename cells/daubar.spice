* ---------------------------------------------------------------------------
* daubar.spice   top level of the FBAR sustaining oscillator
* ---------------------------------------------------------------------------

.subckt daubar vdd vss pd range res_p res_n clk_p clk_n

xbias    vdd pd ref_leg bias_p vss                              daubar_bias
xheader  vdd pd bias_p vddi vddb vss                            daubar_header
xcore    res_p res_n clk_p clk_n range ref_leg pd vddi vddb vss  daubar_core

.ends daubar
