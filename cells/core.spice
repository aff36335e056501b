* ---------------------------------------------------------------------------
* core.spice   drawn core: pair, range bank and buffers
* ---------------------------------------------------------------------------

.subckt daubar_core res_p res_n clk_p clk_n range ref_leg pd vddi vddb vss

xpair    res_p res_n g_p g_n vm vddi vss  daubar_pair
xrange   ref_leg range vddi vss           daubar_range_bank
xbuf_p   res_p clk_p pd vddb vss          daubar_buffer
xbuf_n   res_n clk_n pd vddb vss          daubar_buffer

* ---------------------------------------------------------------------------
* estimated wire loads
* ---------------------------------------------------------------------------
* Until the core is drawn: 15 fF on each resonator net (pair, buffer and
* pad routing) and 8 fF on each gate net.
cw_res_p  res_p  vss  15f
cw_res_n  res_n  vss  15f
cw_g_p    g_p    vss  8f
cw_g_n    g_n    vss  8f

.ends daubar_core
