* ---------------------------------------------------------------------------
* range_bank.spice   switched leg of the reference resistor
* ---------------------------------------------------------------------------
* RANGE high selects the high range. The leg then parallels the reference
* resistor, which raises the set current of the regulator.

.subckt daubar_range_bank ref_leg range vddi vss

* ---------------------------------------------------------------------------
* range decode
* ---------------------------------------------------------------------------
xmn_dec1  range_b    range    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp_dec1  range_b    range    vddi  vddi  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn_dec2  range_on   range_b  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp_dec2  range_on   range_b  vddi  vddi  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------------------
* reference leg
* ---------------------------------------------------------------------------
xr_leg   ref_leg  leg      vss  rppd  w=1u  l=35u  $ 9.1 kohm: set current up by 1.85 at typical
xmn_leg  leg      range_on vss  vss   sg13_lv_nmos  w=10u  l=0.13u  ng=5  $ wide, so its resistance is small beside the leg's

.ends daubar_range_bank
