* loops.sp   return ratios of the pair, regulator, reference and buffer loops
* ---------------------------------------------------------------------------
* Each loop is opened at one node, which is driven through 1 F from an AC
* source, so its operating point stays its own. A second copy has the node
* that closes the loop held at AC ground, which gives the driven node's own
* admittance, and the return ratio is T = 1 - i_free/i_held.
*
* Against node admittances of a few mS, 1 F leaves the sense currents only
* a few digits above rounding at GHz. A phase margin can move by a few
* tenths of a degree when no more than the deck's order or the linear
* solver changes.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* ---------------------------------------------------------------------------
* loop codes
* ---------------------------------------------------------------------------
.param pair=1  stage1=2  stage2=3  regulator=4  reference=5

* ---------------------------------------------------------------------------
* one copy of the IP, opened at the node of one loop
* ---------------------------------------------------------------------------
* Every copy has its own supply, so the regulator copies can run at either
* end of the supply range. The motional branch is left out of every copy.
*
* ngspice cannot take a node name as a parameter, so every node that a
* loop opens or closes has its own capacitor here. It is 1 F where the loop
* code (and held=1, for the closing node) selects it, and 0 F, which leaves
* the node as it is, everywhere else. The opened node is driven from
* sense_p, the pair's second gate from sense_n.
*
* The extracted core names the buffer's inner nets xbuf_p_stage1_in and so
* on, the schematic xbuf_p.stage1_in. A 0 V source ties each pair of names,
* so the probes below land on the net with either netlist.
.subckt loop_copy sense_p sense_n loop=0 held=0 supply={vdd}
vsupply  vdd      0        {supply}
vpd      pd_src   0        0
rpd      pd_src   pd       1k
vrange   rng_src  0        {range_high*supply}
rrange   rng_src  range    1k
xcode    tune0 tune1 tune2 vdd  tune_code  code={code}
xip      vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
r0       res_p    static   0.5
c0       static   res_n    1.0p
cl_p     clk_p    0        50f
cl_n     clk_n    0        50f

vname_1i  xip.xcore.xbuf_p.stage1_in   xip.xcore.xbuf_p_stage1_in   0
vname_1o  xip.xcore.xbuf_p.stage1_out  xip.xcore.xbuf_p_stage1_out  0
vname_2i  xip.xcore.xbuf_p.stage2_in   xip.xcore.xbuf_p_stage2_in   0
vname_2o  xip.xcore.xbuf_p.stage2_out  xip.xcore.xbuf_p_stage2_out  0

* opened node
cdrive_gp  xip.xcore.g_p                sense_p  {loop == pair      ? 1 : 0}
cdrive_gn  xip.xcore.g_n                sense_n  {loop == pair      ? 1 : 0}
cdrive_s1  xip.xcore.xbuf_p.stage1_in   sense_p  {loop == stage1    ? 1 : 0}
cdrive_s2  xip.xcore.xbuf_p.stage2_in   sense_p  {loop == stage2    ? 1 : 0}
cdrive_rg  xip.xheader.gate             sense_p  {loop == regulator ? 1 : 0}
cdrive_rf  xip.xbias.ref_n              sense_p  {loop == reference ? 1 : 0}

* closing node
* The stage loops hold both resonator pins in either copy, the low source
* impedance that the resonator gives the buffer, so that the pair's
* negative resistance stays out of them.
chold_p    res_p                        0        {(loop == pair && held == 1) || loop == stage1 || loop == stage2 ? 1 : 0}
chold_n    res_n                        0        {(loop == pair && held == 1) || loop == stage1 || loop == stage2 ? 1 : 0}
chold_s1   xip.xcore.xbuf_p.stage1_out  0        {loop == stage1    && held == 1 ? 1 : 0}
chold_s2   xip.xcore.xbuf_p.stage2_out  0        {loop == stage2    && held == 1 ? 1 : 0}
chold_rg   xip.xheader.copy_d           0        {loop == regulator && held == 1 ? 1 : 0}
chold_rf   xip.bias_p                   0        {loop == reference && held == 1 ? 1 : 0}
.ends loop_copy

* ---------------------------------------------------------------------------
* cross-coupled loop: gates in antiphase, outputs held in the copy
* ---------------------------------------------------------------------------
vdm_p        dm_drive_p    0           dc 0 ac 0.5
vdm_n        dm_drive_n    0           dc 0 ac -0.5
xdm          dm_sense_p    dm_drive_n  loop_copy  loop={pair}
vdm_sense    dm_sense_p    dm_drive_p  0
xdms         dms_sense_p   dm_drive_n  loop_copy  loop={pair}       held=1
vdms_sense   dms_sense_p   dm_drive_p  0

* ---------------------------------------------------------------------------
* common-mode loop: gates in phase, outputs held in the copy
* ---------------------------------------------------------------------------
vcm_d        cm_drive      0           dc 0 ac 0.5
xcm          cm_sense_p    cm_drive    loop_copy  loop={pair}
vcm_sense    cm_sense_p    cm_drive    0
xcms         cms_sense_p   cm_drive    loop_copy  loop={pair}       held=1
vcms_sense   cms_sense_p   cm_drive    0

* ---------------------------------------------------------------------------
* buffer stages of side P: input driven, output held in the copy
* ---------------------------------------------------------------------------
vst_d        st_drive      0           dc 0 ac 1
xst1         st1_sense     0           loop_copy  loop={stage1}
vst1_sense   st1_sense     st_drive    0
xst1s        st1s_sense    0           loop_copy  loop={stage1}     held=1
vst1s_sense  st1s_sense    st_drive    0

xst2         st2_sense     0           loop_copy  loop={stage2}
vst2_sense   st2_sense     st_drive    0
xst2s        st2s_sense    0           loop_copy  loop={stage2}     held=1
vst2s_sense  st2s_sense    st_drive    0

* ---------------------------------------------------------------------------
* VDDI regulator: pass device gate driven, mirror input held in the copy
* ---------------------------------------------------------------------------
* The loop is held at copy_d, the input of the mirror that returns the
* replica current to gate. Holding VDDI instead would take the Miller
* capacitor and the pass device out of the gate's own admittance.
vreg_d       reg_drive     0           dc 0 ac 1
xreg         reg_sense     0           loop_copy  loop={regulator}
vreg_sense   reg_sense     reg_drive   0
xregs        regs_sense    0           loop_copy  loop={regulator}  held=1
vregs_sense  regs_sense    reg_drive   0

xlo          lo_sense      0           loop_copy  loop={regulator}           supply=1.08
vlo_sense    lo_sense      reg_drive   0
xlos         los_sense     0           loop_copy  loop={regulator}  held=1  supply=1.08
vlos_sense   los_sense     reg_drive   0

xhi          hi_sense      0           loop_copy  loop={regulator}           supply=1.32
vhi_sense    hi_sense      reg_drive   0
xhis         his_sense     0           loop_copy  loop={regulator}  held=1  supply=1.32
vhis_sense   his_sense     reg_drive   0

* ---------------------------------------------------------------------------
* reference: ref_n driven, PMOS mirror input held in the copy
* ---------------------------------------------------------------------------
* The beta multiplier's loop is positive feedback, closed through the
* mirror from bias_p back into ref_n.
vref_d       ref_drive     0           dc 0 ac 1
xref         ref_sense     0           loop_copy  loop={reference}
vref_sense   ref_sense     ref_drive   0
xrefs        refs_sense    0           loop_copy  loop={reference}  held=1
vrefs_sense  refs_sense    ref_drive   0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 30g

let latch = 1 - i(vdm_sense) / i(vdms_sense)
let cm = 1 - i(vcm_sense) / i(vcms_sense)
let stage1 = 1 - i(vst1_sense) / i(vst1s_sense)
let stage2 = 1 - i(vst2_sense) / i(vst2s_sense)
let vddi = 1 - i(vreg_sense) / i(vregs_sense)
let vddi_1v08 = 1 - i(vlo_sense) / i(vlos_sense)
let vddi_1v32 = 1 - i(vhi_sense) / i(vhis_sense)
let ref = 1 - i(vref_sense) / i(vrefs_sense)

let latch_re = real(latch)
let latch_im = imag(latch)
let cm_re = real(cm)
let cm_im = imag(cm)
let stage1_re = real(stage1)
let stage1_im = imag(stage1)
let stage2_re = real(stage2)
let stage2_im = imag(stage2)
let vddi_re = real(vddi)
let vddi_im = imag(vddi)
let vddi_1v08_re = real(vddi_1v08)
let vddi_1v08_im = imag(vddi_1v08)
let vddi_1v32_re = real(vddi_1v32)
let vddi_1v32_im = imag(vddi_1v32)
let ref_re = real(ref)
let ref_im = imag(ref)
wrdata loops.dat latch_re latch_im cm_re cm_im stage1_re stage1_im stage2_re stage2_im vddi_re vddi_im vddi_1v08_re vddi_1v08_im vddi_1v32_re vddi_1v32_im ref_re ref_im
.endc
.end
