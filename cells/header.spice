* ---------------------------------------------------------------------------
* header.spice   VDDI regulator and buffer supply switch
* ---------------------------------------------------------------------------

.subckt daubar_header vdd pd bias_p vddi vddb vss

* ---------------------------------------------------------------------------
* power-down decode
* ---------------------------------------------------------------------------
xmn_pdi   pd_b    pd    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmp_pdi   pd_b    pd    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xmn_pdo   pd_sw   pd_b  vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drives the switch gates, so the pin sees a small load
xmp_pdo   pd_sw   pd_b  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1  $ one finger: a static node

* ---------------------------------------------------------------------------
* core supply: power-down switch and pass device
* ---------------------------------------------------------------------------
* The switch stays in series with the pass device, because a wide PMOS
* with its gate at VDD alone leaks about 1 uA at fast_hot_high_rc.
* Extraction makes every finger a device, so the wide devices here use
* the widest fingers that the kit's model holds, 15 um. Above about 13 um
* a finger loses on-current in the model (3.5 percent at 15 um and
* 22 percent at 20 um, in triode at ss and -40 C), far more than its gate
* resistance, which is about 70 ohm a finger with both ends strapped.
xmp_sw    mid_i  pd_sw  vdd    vdd  sg13_lv_pmos  w=300u  l=0.13u  ng=20  $ with the pass device, 13 mV in dropout at slow_cold_low_rc
xmp_pass  vddi   gate   mid_i  vdd  sg13_lv_pmos  w=152u  l=0.13u  ng=10  $ small gate, so the error amplifier slews it within the start time
xcd_i     vddi   vss   cap_cmim  w=30u  l=30u  $ 1.4 pF
xcd_vdd   vdd    vss   cap_cmim  w=50u  l=50u  $ 3.8 pF: keeps the 2 f0 supply current off the shared bond wires

* ---------------------------------------------------------------------------
* replica of one pair inverter, 1/20 scale
* ---------------------------------------------------------------------------
xmn_rep  rep_n  rep  vss   vss   sg13_lv_nmos  w=2.2u  l=0.3u  ng=1
xmp_rep  rep_p  rep  vddi  vddi  sg13_lv_pmos  w=4.4u  l=0.3u  ng=2
xrs_nr   rep_n  rep  vss   rppd  w=0.5u  l=6.2u  $ 20 x Rs
xrs_pr   rep_p  rep  vss   rppd  w=0.5u  l=6.2u

* ---------------------------------------------------------------------------
* error amplifier
* ---------------------------------------------------------------------------
* A copy of the replica NMOS draws the replica current through a PMOS
* mirror into gate, against a mirror of the reference current. The node
* then drives the pass device directly: it can rise to near VDD at the fast
* corners and rails to VSS at the slow ones, where the replica falls short.
* A PMOS copy fed from VDDI could not lift gate above VDDI.
xmn_copy  copy_d  rep     vss   vss   sg13_lv_nmos  w=8.8u  l=0.3u  ng=4  $ four replica NMOS units, two each side of xmn_rep
xmp_fold  copy_d  copy_d  vdd   vdd   sg13_lv_pmos  w=16u   l=0.5u  ng=2  $ short channel keeps the mirror pole near 700 MHz; drawn ABBA with xmp_mir, one finger a unit
xmp_mir   gate    copy_d  vdd   vdd   sg13_lv_pmos  w=16u   l=0.5u  ng=2
xmp_ref   ref_d   bias_p  vdd   vdd   sg13_lv_pmos  w=2u    l=0.5u  ng=1  $ reference current
xmn_ref   ref_d   ref_d   vss   vss   sg13_lv_nmos  w=2u    l=1u    ng=1
xmn_sink  gate    ref_d   vss   vss   sg13_lv_nmos  w=8u    l=1u    ng=4  $ four times the reference: the gate slews within the start time; two fingers each side of xmn_ref
xcm       gate    vddi    cap_cmim  w=10u  l=10u  $ Miller compensation across the pass device
xmp_off   gate    pd_b    vdd   vdd   sg13_lv_pmos  w=1u  l=0.13u  ng=1  $ pass device off

* ---------------------------------------------------------------------------
* buffer supply
* ---------------------------------------------------------------------------
* The buffers draw 0.60 mA at typical in either range, about as much as
* the core in the low range. Two switches are stacked, as in the core
* header, for the same leakage.
xmhb_1  mid_b  pd_sw  vdd    vdd  sg13_lv_pmos  w=60u  l=0.13u  ng=4  $ 15 um fingers, as xmp_sw
xmhb_2  vddb   pd_sw  mid_b  vdd  sg13_lv_pmos  w=60u  l=0.13u  ng=4
xcdb    vddb   vss  cap_cmim  w=50u  l=50u  $ 3.8 pF: lowers the supply impedance the clock drivers see

.ends daubar_header
