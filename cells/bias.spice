* ---------------------------------------------------------------------------
* bias.spice   constant-gm reference with start-up
* ---------------------------------------------------------------------------

.subckt daubar_bias vdd pd ref_leg bias_p vss

* ---------------------------------------------------------------------------
* beta multiplier
* ---------------------------------------------------------------------------
* gm of xmn_ref1 follows 1/R of xr_ref, an rppd of the same kind as Rb, so
* the pair's Gside Rb holds better over corners than with a fixed current.
xmn_ref1  ref_n   ref_n   vss      vss  sg13_lv_nmos  w=10u  l=1u  ng=5   $ moderate inversion
xmn_ref2  bias_p  ref_n   ref_leg  vss  sg13_lv_nmos  w=80u  l=1u  ng=40  $ K = 8
xmp_ref1  ref_n   bias_p  vdd      vdd  sg13_lv_pmos  w=4u   l=1u  ng=2  $ 1:1 mirror
xmp_ref2  bias_p  bias_p  vdd      vdd  sg13_lv_pmos  w=4u   l=1u  ng=2
xr_ref    ref_leg vss     vss      rppd  w=1u  l=25u  $ 10.4 kohm

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------
* While ref_n is low, kick is high and xmn_kick pulls bias_p down into
* ref_n. Once the reference runs, ref_n turns kick off.
xmp_kick_pd  kick_src  pd      vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmp_kick     kick      vss     kick_src  vdd  sg13_lv_pmos  w=0.5u  l=8u     ng=1  $ weak pull-up, about 1 uA
xmn_kick_off kick      ref_n   vss       vss  sg13_lv_nmos  w=2u    l=0.5u   ng=1
xmn_kick_pd  kick      pd      vss       vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn_kick     bias_p    kick    ref_n     vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
xmn_pdi   pd_b    pd      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp_pdi   pd_b    pd      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmp_off   bias_p  pd_b    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ mirror off
xmn_off   ref_n   pd      vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

.ends daubar_bias
