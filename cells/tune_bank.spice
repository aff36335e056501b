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
* A 1 um channel keeps the off-state overlap small beside the on-state
* capacitance: 6.7 fF on and 1.4 fF off differential per unit at typical,
* 90 ppm a step, and 47 fF across the pins at code 7.
xvp_0a  control0  res_p  control0  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2  $ tune0: one unit
xvn_0a  control0  res_n  control0  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_1a  control1  res_p  control1  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2  $ tune1: two units
xvn_1a  control1  res_n  control1  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_1b  control1  res_p  control1  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvn_1b  control1  res_n  control1  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_2a  control2  res_p  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2  $ tune2: four units
xvn_2a  control2  res_n  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_2b  control2  res_p  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvn_2b  control2  res_n  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_2c  control2  res_p  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvn_2c  control2  res_n  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvp_2d  control2  res_p  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2
xvn_2d  control2  res_n  control2  vss  sg13_lv_nmos  w=1.2u  l=1u    ng=2

.ends daubar_tune_bank
