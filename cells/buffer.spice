* ---------------------------------------------------------------------------
* buffer.spice   clock buffer from one resonator pin
* ---------------------------------------------------------------------------

.subckt daubar_buffer in out pd vddb vss

* ---------------------------------------------------------------------------
* stage supply filter
* ---------------------------------------------------------------------------
* The feedback stages and the first inverter run from their own filtered
* supply. Fed straight from vddb, the output inverters' current closed a
* loop through the header resistance back into the stages, and both buffers
* rang near 0.9 GHz at fast_hot whenever the resonator was quiet. The first
* inverter shares the filtered supply so that its trip point still tracks
* the stages' bias.
xrf_sup  vddb       vdd_stage  vss       rppd                      w=2u    l=0.65u           $ 100 ohm, 420 MHz corner; 400 ohm starved the stages at slow_cold
xcf_sup  vdd_stage  vss                  cap_cmim                  w=50u   l=50u             $ 3.8 pF, holds the stages through an edge

* ---------------------------------------------------------------------------
* first feedback stage
* ---------------------------------------------------------------------------
* At slow_cold_low_rc the clocks reach 90 % of vdd only from about 0.41 V
* per pin, close to the settled swing there, whether the resonator or ideal
* 1.92 GHz sources drive the pins.
*
* The stage's loop crosses over just above a supply resonance near 130 MHz
* at fast_hot_high_rc, in which the first output inverter works through
* vdd_stage and vddb, and the phase dip after it sets the margin. Shorter
* Rf legs lift the crossover out of the dip, from 423 MHz with 15 um legs
* to 533 MHz with 10 um, and longer legs cost margin.
xcc1    stage1_in         in                cap_cmim                  w=4u    l=4u              $ 25 fF puts 0.6 of the pin swing on the gate, pin load 12 fF
xmn1    stage1_out        stage1_in         vss   vss   sg13_lv_nmos  w=2u    l=0.2u   ng=2     $ L 0.2 gives 1.6x the slow_cold gm of L 0.13 per typical uA
xmp1    stage1_out        stage1_in         vdd_stage  vdd_stage  sg13_lv_pmos  w=6u    l=0.2u   ng=2     $ 3x the NMOS puts the trip near half the stage supply
xrf1_a  stage1_out        stage1_feedback1  vss         rppd          w=0.5u  l=10u    b=0      $ 4 legs of 10 um make 20.9 kohm, 57.9 deg margin at fast_hot_high_rc with the pins at AC ground
xrf1_b  stage1_feedback1  stage1_feedback2  vss         rppd          w=0.5u  l=10u    b=0      $ legs spread the poly capacitance along the resistor
xrf1_c  stage1_feedback2  stage1_feedback3  vss         rppd          w=0.5u  l=10u    b=0      $ third leg
xrf1_d  stage1_feedback3  stage1_in         vss         rppd          w=0.5u  l=10u    b=0      $ fourth leg

* ---------------------------------------------------------------------------
* second feedback stage
* ---------------------------------------------------------------------------
xcc2    stage2_in         stage1_out        cap_cmim                  w=5u    l=5u              $ 38 fF is twice the stage 2 gate and passes about 0.6
xmn2    stage2_out        stage2_in         vss   vss   sg13_lv_nmos  w=2.5u  l=0.2u   ng=2     $ larger than stage 1 to swing the 1 um inverter
xmp2    stage2_out        stage2_in         vdd_stage  vdd_stage  sg13_lv_pmos  w=7.5u  l=0.2u   ng=2     $ 3x the NMOS as in stage 1
xrf2_a  stage2_out        stage2_feedback1  vss         rppd          w=0.5u  l=15u    b=0      $ 4 legs of 15 um make 31 kohm, phase margin 106 deg or more
xrf2_b  stage2_feedback1  stage2_feedback2  vss         rppd          w=0.5u  l=15u    b=0      $ second leg
xrf2_c  stage2_feedback2  stage2_feedback3  vss         rppd          w=0.5u  l=15u    b=0      $ third leg
xrf2_d  stage2_feedback3  stage2_in         vss         rppd          w=0.5u  l=15u    b=0      $ fourth leg

* ---------------------------------------------------------------------------
* output inverters
* ---------------------------------------------------------------------------
* At slow_cold_low_rc the stages do not saturate on the extracted core
* (stage 2 swings about 0.6 Vpp), so the first inverter works as a gain
* stage into the second one and its wiring, and the duty cycle there follows
* its size: 56.0, 49.5 and 46.3 % at code 4 in the low range with 1, 1.5
* and 2 um NMOS, and 67.5 % with 2 um and a 3.5 um PMOS (steady bench,
* extracted core, failure log entry 44). The larger inverter loads the
* first stage through vdd_stage: its loop margin at fast_hot_high_rc is
* 63.2, 57.9 and 52.1 deg for 1, 1.5 and 2 um.
xmn3    drive1            stage2_out        vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u  ng=2     $ 1.5 um centres the duty at slow_cold, as above
xmp3    drive1            stage2_out        vdd_stage  vdd_stage  sg13_lv_pmos  w=2.25u l=0.13u  ng=2     $ 1.5x at L 0.13 trips within 7 mV of the 3x stages at L 0.2, slow_cold
xmn4    drive2            drive1            vss   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=2     $ fanout 1.3 from the first inverter
xmp4    drive2            drive1            vddb  vddb  sg13_lv_pmos  w=3u    l=0.13u  ng=2     $ 1.5x for equal rise and fall
xmn5    out               drive2            vss   vss   sg13_lv_nmos  w=2.5u  l=0.13u  ng=2     $ edges within 125 ps into 50 fF at slow_cold
xmp5    out               drive2            vddb  vddb  sg13_lv_pmos  w=4.5u  l=0.13u  ng=2     $ 1.8x matches the rise to the fall into 50 fF

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------
xmn_pd  out               pd                vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1     $ holds out low once the header cuts vddb

.ends daubar_buffer
