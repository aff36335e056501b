* ---------------------------------------------------------------------------
* tune_bank.spice   binary-weighted varactor bank across the resonator
* ---------------------------------------------------------------------------
* A unit is one inversion-mode NMOS on each pin, sharing the unit's control
* node, so the differential signal cancels there. A high bit pulls the
* control node to VSS through one inverter and turns the channels on.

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
* varactor units
* ---------------------------------------------------------------------------
* 2.5 um by 0.5 um a device switches 4.95 fF differential per unit at
* typical (6.86 fF on, 1.91 fF off), about 90 ppm, and code 7 adds 48 fF.
xvp_0a  control0  res_p  control0  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2  $ tune0: one unit
xvn_0a  control0  res_n  control0  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_1a  control1  res_p  control1  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2  $ tune1: two units
xvn_1a  control1  res_n  control1  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_1b  control1  res_p  control1  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvn_1b  control1  res_n  control1  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_2a  control2  res_p  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2  $ tune2: four units
xvn_2a  control2  res_n  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_2b  control2  res_p  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvn_2b  control2  res_n  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_2c  control2  res_p  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvn_2c  control2  res_n  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvp_2d  control2  res_p  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2
xvn_2d  control2  res_n  control2  vss  sg13_lv_nmos  w=2.5u  l=0.5u  ng=2

.ends daubar_tune_bank
