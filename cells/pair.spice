* ---------------------------------------------------------------------------
* pair.spice   cross-coupled complementary pair
* ---------------------------------------------------------------------------
* L = 0.30 um for every pair device. At slow_cold_low_rc (ss, 1.08 V,
* -40 C) the gate sits near 0.52 V, and at L = 0.13 um Vthn + |Vthp| leaves
* almost no current. At 0.30 um the halo raises Vth less, and fT at slow
* corners stays near 5 GHz, so the gate capacitance stays below Cc.
*
* Each side is four NMOS and four PMOS units, so that both sides interleave
* in common-centroid arrays. Every unit is connected in both ranges, and the
* regulator in the header sets the current.

.subckt daubar_pair res_p res_n g_p g_n vm vddi vss

* ---------------------------------------------------------------------------
* side P inverter, drives res_p
* ---------------------------------------------------------------------------
xmn_p1  drain_n_p  g_p  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2   $ 4 x 11 um per side
xmn_p2  drain_n_p  g_p  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmn_p3  drain_n_p  g_p  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmn_p4  drain_n_p  g_p  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmp_p1  drain_p_p  g_p  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4   $ 2x the NMOS: most current per unit of gate capacitance
xmp_p2  drain_p_p  g_p  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xmp_p3  drain_p_p  g_p  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xmp_p4  drain_p_p  g_p  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xrs_np  drain_n_p  res_p  vss  rppd  w=2.5u  l=1.3u  $ 163 ohm: at 227 ohm the drawn drain net's pole cost 0.45 ohm of negres
xrs_pp  drain_p_p  res_p  vss  rppd  w=2.5u  l=1.3u

* ---------------------------------------------------------------------------
* side N inverter, drives res_n
* ---------------------------------------------------------------------------
xmn_n1  drain_n_n  g_n  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmn_n2  drain_n_n  g_n  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmn_n3  drain_n_n  g_n  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmn_n4  drain_n_n  g_n  vss   vss   sg13_lv_nmos  w=11u  l=0.3u  ng=2
xmp_n1  drain_p_n  g_n  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xmp_n2  drain_p_n  g_n  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xmp_n3  drain_p_n  g_n  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xmp_n4  drain_p_n  g_n  vddi  vddi  sg13_lv_pmos  w=22u  l=0.3u  ng=4
xrs_nn  drain_n_n  res_n  vss  rppd  w=2.5u  l=1.3u
xrs_pn  drain_p_n  res_n  vss  rppd  w=2.5u  l=1.3u

* ---------------------------------------------------------------------------
* cross coupling and gate bias
* ---------------------------------------------------------------------------
xcc_p  g_p  res_n  cap_cmim  w=18u  l=18u  $ 0.49 pF
xcc_n  g_n  res_p  cap_cmim  w=18u  l=18u
xrb_p  g_p  vm  vss  rppd  w=1u  l=1.5u  $ 455 ohm: latch margin 1.65 dB at fast_cold_high_rc, high range
xrb_n  g_n  vm  vss  rppd  w=1u  l=1.5u

* ---------------------------------------------------------------------------
* common-mode sense and VM
* ---------------------------------------------------------------------------
xrsense_p  res_p  vm  vss  rppd  w=0.5u  l=19u  $ 10 kohm: 0.05 mS across the resonator
xrsense_n  res_n  vm  vss  rppd  w=0.5u  l=19u
xcvm_l  vm   vss  cap_cmim  w=18u  l=18u  $ VM decoupling, split to both rails
xcvm_h  vddi vm   cap_cmim  w=18u  l=18u

.ends daubar_pair
