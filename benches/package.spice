* ---------------------------------------------------------------------------
* package.spice   bond wires of the shared supply pins
* ---------------------------------------------------------------------------

.subckt package board_vdd board_vss die_vdd die_vss l_wire=1.5n r_wire=0.3
lvdd   board_vdd  vdd_wire  {l_wire}
rvdd   vdd_wire   die_vdd   {r_wire}
lvss   board_vss  vss_wire  {l_wire}
rvss   vss_wire   die_vss   {r_wire}
.ends package
