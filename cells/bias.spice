* ---------------------------------------------------------------------------
* bias.spice   constant-gm reference with start-up
* ---------------------------------------------------------------------------

.subckt daubar_bias vdd pd ref_leg bias_p vss

* ---------------------------------------------------------------------------
* beta multiplier
* ---------------------------------------------------------------------------
* gm of xmn_ref1 follows 1/R of the xr_ref legs, rppd of the same kind,
* width and orientation as Rb, so the pair's Gside Rb holds better over
* corners than with a fixed current. Each leg is its own instance, because
* the two heads of every leg add 70 ohm that one long resistor would not
* show. Legs of Rb's own length (fourteen of 1.5 um) lowered the current by
* 6 percent at slow_cold_low_rc through the heads' temperature coefficient,
* so six longer legs hold it within 2 percent of the single resistor's.
xmn_ref1  ref_n   ref_n   vss      vss  sg13_lv_nmos  w=5u   l=0.5u  ng=1  $ one 5 um unit finger, moderate inversion
xmn_ref2  ref_d   ref_n   ref_leg  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=8  $ K = 8 unit fingers, four on each side of xmn_ref1
xmp_ref1  ref_n   bias_p  vdd      vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1  $ 1:1 mirror
xmp_ref2  bias_p  bias_p  vdd      vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1
xr_ref1   ref_leg leg1    vss      rppd  w=1u  l=3.775u  $ 6.27 kohm in all: 15 uA at typical in the low range
xr_ref2   leg1    leg2    vss      rppd  w=1u  l=3.775u
xr_ref3   leg2    leg3    vss      rppd  w=1u  l=3.775u
xr_ref4   leg3    leg4    vss      rppd  w=1u  l=3.775u
xr_ref5   leg4    leg5    vss      rppd  w=1u  l=3.775u
xr_ref6   leg5    vss     vss      rppd  w=1u  l=3.775u

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------
* While ref_n is low, kick is high and xmn_kick pulls bias_p down into
* ref_n. Once the reference runs, ref_n turns kick off.
xmp_kick_pd  kick_src  pd      vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmp_kick     kick      vss     kick_src  vdd  sg13_lv_pmos  w=0.5u  l=4u     ng=1  $ weak pull-up, a few uA
xmn_kick_off kick      ref_n   vss       vss  sg13_lv_nmos  w=2.5u  l=0.5u   ng=1  $ half of xmn_ref1: sinks half the reference current
xmn_kick_pd  kick      pd      vss       vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xmn_kick     bias_p    kick    ref_n     vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
xmn_pdi   pd_b    pd      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp_pdi   pd_b    pd      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmp_off   bias_p  pd_b    vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ mirror off
xmn_off   ref_n   pd      vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* The K = 8 device alone leaks 1.4 uA at fast_hot_high_rc with bias_p
* pulled to VDD, so a small switch in its drain stacks with it.
xmn_stack bias_p  pd_b    ref_d    vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

.ends daubar_bias
