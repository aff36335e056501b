* ---------------------------------------------------------------------------
* tune_bank.spice   binary-weighted varactor bank across the resonator
* ---------------------------------------------------------------------------
* Each bit couples both pins through a MIM capacitor onto a gate node held
* near 0.8 VDDI. A high bit pulls the bit's control node to VSS, so its
* varactors sit about 0.85 V into inversion and keep their oxide value over
* the whole swing. A low bit puts the channel 0.2 V above the gate.

.subckt daubar_tune_bank res_p res_n tune0 tune1 tune2 vddi vss

* ---------------------------------------------------------------------------
* bit inverters
* ---------------------------------------------------------------------------
xmn_bit0  control0  tune0  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1  $ common-mode return of one unit
xmp_bit0  control0  tune0  vddi  vddi  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xmn_bit1  control1  tune1  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmp_bit1  control1  tune1  vddi  vddi  sg13_lv_pmos  w=2u  l=0.13u  ng=1
xmn_bit2  control2  tune2  vss   vss   sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmp_bit2  control2  tune2  vddi  vddi  sg13_lv_pmos  w=2u  l=0.13u  ng=1

* ---------------------------------------------------------------------------
* gate bias
* ---------------------------------------------------------------------------
* Five equal legs set 0.8 VDDI whatever the sheet resistance.
xr_top   vddi   bias   vss  rhigh  w=0.5u  l=20u  $ 3.6 uA at typical
xr_bot1  bias   div1   vss  rhigh  w=0.5u  l=20u
xr_bot2  div1   div2   vss  rhigh  w=0.5u  l=20u
xr_bot3  div2   div3   vss  rhigh  w=0.5u  l=20u
xr_bot4  div3   vss    vss  rhigh  w=0.5u  l=20u
xc_bias  bias   vss    cap_cmim  w=10u  l=10u  $ 0.15 pF

* ---------------------------------------------------------------------------
* coupling capacitors and gate resistors, one per bit and pin
* ---------------------------------------------------------------------------
* The MIM sets a coupling ratio near 0.6 against an on varactor, which
* keeps the on gate within 1.1 V of its channel. 200 kohm loses about
* 3 uS a pin per resistor at 1.9 GHz.
xc_0p    gate0_p  res_p  cap_cmim  w=5.2u   l=5.2u   $ bottom plate on the pin
xc_0n    gate0_n  res_n  cap_cmim  w=5.2u   l=5.2u
xc_1p    gate1_p  res_p  cap_cmim  w=7.4u   l=7.4u   $ twice the area
xc_1n    gate1_n  res_n  cap_cmim  w=7.4u   l=7.4u
xc_2p    gate2_p  res_p  cap_cmim  w=10.4u  l=10.4u  $ four times the area
xc_2n    gate2_n  res_n  cap_cmim  w=10.4u  l=10.4u
xr_0p    gate0_p  bias   vss  rhigh  w=0.5u  l=70u  $ 200 kohm
xr_0n    gate0_n  bias   vss  rhigh  w=0.5u  l=70u
xr_1p    gate1_p  bias   vss  rhigh  w=0.5u  l=70u
xr_1n    gate1_n  bias   vss  rhigh  w=0.5u  l=70u
xr_2p    gate2_p  bias   vss  rhigh  w=0.5u  l=70u
xr_2n    gate2_n  bias   vss  rhigh  w=0.5u  l=70u

* ---------------------------------------------------------------------------
* varactors
* ---------------------------------------------------------------------------
xvp_0a  control0  gate0_p  control0  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1  $ tune0: one unit
xvn_0a  control0  gate0_n  control0  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_1a  control1  gate1_p  control1  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1  $ tune1: two units
xvn_1a  control1  gate1_n  control1  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_1b  control1  gate1_p  control1  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvn_1b  control1  gate1_n  control1  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_2a  control2  gate2_p  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1  $ tune2: four units
xvn_2a  control2  gate2_n  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_2b  control2  gate2_p  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvn_2b  control2  gate2_n  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_2c  control2  gate2_p  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvn_2c  control2  gate2_n  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvp_2d  control2  gate2_p  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1
xvn_2d  control2  gate2_n  control2  vss  sg13_lv_nmos  w=2.1u  l=1u  ng=1

.ends daubar_tune_bank
