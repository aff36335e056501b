* ---------------------------------------------------------------------------
* core.spice   drawn core: pair, banks and buffers
* ---------------------------------------------------------------------------

.subckt daubar_core res_p res_n clk_p clk_n range tune0 tune1 tune2 ref_leg pd vddi vddb vss

xpair    res_p res_n g_p g_n vm vddi vss              daubar_pair
xrange   ref_leg range vddi vss                       daubar_range_bank
xtune    res_p res_n tune0 tune1 tune2 vddi vss       daubar_tune_bank
xbuf_p   res_p clk_p pd vddb vss                      daubar_buffer
xbuf_n   res_n clk_n pd vddb vss                      daubar_buffer

.ends daubar_core
