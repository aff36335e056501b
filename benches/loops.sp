* loops.sp   return ratios of the pair, regulator, reference and buffer loops
* ---------------------------------------------------------------------------
* Each loop is opened at one node, which is driven through 1 F from an AC
* source, so its operating point stays its own. A second copy has the node
* that closes the loop held at AC ground, which gives the driven node's own
* admittance, and the return ratio is T = 1 - i_free/i_held.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* ---------------------------------------------------------------------------
* one copy of the IP with its pins, counter loads and static resonator
* ---------------------------------------------------------------------------
* Every copy has its own supply, so the regulator copies can run at either
* end of the supply range. The motional branch is left out of every copy.
*
* The extracted core names the buffer's inner nets xbuf_p_stage1_in and so
* on, the schematic xbuf_p.stage1_in. A 0 V source ties each pair of names,
* so the probes below land on the net with either netlist.
.subckt loop_copy res_p res_n supply={vdd}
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
.ends loop_copy

* ---------------------------------------------------------------------------
* cross-coupled loop: gates in antiphase, outputs held in the copy
* ---------------------------------------------------------------------------
vdm_p      dm_drive_p  0  dc 0 ac 0.5
vdm_n      dm_drive_n  0  dc 0 ac -0.5

xdm        dm_p dm_n  loop_copy
cdm_gp     xdm.xip.xcore.g_p   dm_sense_p   1
vdm_sense  dm_sense_p          dm_drive_p   0
cdm_gn     xdm.xip.xcore.g_n   dm_drive_n   1

xdms       dms_p dms_n  loop_copy
cdms_gp    xdms.xip.xcore.g_p  dms_sense_p  1
vdms_sense dms_sense_p         dm_drive_p   0
cdms_gn    xdms.xip.xcore.g_n  dm_drive_n   1
cdms_hp    dms_p               0            1
cdms_hn    dms_n               0            1

* ---------------------------------------------------------------------------
* common-mode loop: gates in phase, outputs held in the copy
* ---------------------------------------------------------------------------
vcm_d      cm_drive  0  dc 0 ac 0.5

xcm        cm_p cm_n  loop_copy
ccm_gp     xcm.xip.xcore.g_p   cm_sense_p   1
vcm_sense  cm_sense_p          cm_drive     0
ccm_gn     xcm.xip.xcore.g_n   cm_drive     1

xcms       cms_p cms_n  loop_copy
ccms_gp    xcms.xip.xcore.g_p  cms_sense_p  1
vcms_sense cms_sense_p         cm_drive     0
ccms_gn    xcms.xip.xcore.g_n  cm_drive     1
ccms_hp    cms_p               0            1
ccms_hn    cms_n               0            1

* ---------------------------------------------------------------------------
* buffer stages of side P: input driven, output held in the copy
* ---------------------------------------------------------------------------
* Both resonator pins are held at AC ground, the low source impedance that
* the resonator gives the buffer, so the pair's negative resistance stays
* out of the stage loops.
vst_d      st_drive  0  dc 0 ac 1

xst1       st1_p st1_n  loop_copy
cst1_hp    st1_p                              0           1
cst1_hn    st1_n                              0           1
cst1_in    xst1.xip.xcore.xbuf_p.stage1_in    st1_sense   1
vst1_sense st1_sense                          st_drive    0

xst1s      st1s_p st1s_n  loop_copy
cst1s_hp   st1s_p                             0           1
cst1s_hn   st1s_n                             0           1
cst1s_in   xst1s.xip.xcore.xbuf_p.stage1_in   st1s_sense  1
vst1s_sense st1s_sense                        st_drive    0
cst1s_out  xst1s.xip.xcore.xbuf_p.stage1_out  0           1

xst2       st2_p st2_n  loop_copy
cst2_hp    st2_p                              0           1
cst2_hn    st2_n                              0           1
cst2_in    xst2.xip.xcore.xbuf_p.stage2_in    st2_sense   1
vst2_sense st2_sense                          st_drive    0

xst2s      st2s_p st2s_n  loop_copy
cst2s_hp   st2s_p                             0           1
cst2s_hn   st2s_n                             0           1
cst2s_in   xst2s.xip.xcore.xbuf_p.stage2_in   st2s_sense  1
vst2s_sense st2s_sense                        st_drive    0
cst2s_out  xst2s.xip.xcore.xbuf_p.stage2_out  0           1

* ---------------------------------------------------------------------------
* VDDI regulator: pass device gate driven, mirror input held in the copy
* ---------------------------------------------------------------------------
* The loop is held at copy_d, the input of the mirror that returns the
* replica current to gate. Holding VDDI instead would take the Miller
* capacitor and the pass device out of the gate's own admittance.
vreg_d     reg_drive  0  dc 0 ac 1

xreg       reg_p reg_n  loop_copy
creg_g     xreg.xip.xheader.gate        reg_sense       1
vreg_sense reg_sense                    reg_drive       0

xregs      regs_p regs_n  loop_copy
cregs_g    xregs.xip.xheader.gate       regs_sense      1
vregs_sense regs_sense                  reg_drive       0
cregs_h    xregs.xip.xheader.copy_d     0               1

xlo        lo_p lo_n  loop_copy  supply=1.08
clo_g      xlo.xip.xheader.gate         lo_sense        1
vlo_sense  lo_sense                     reg_drive       0

xlos       los_p los_n  loop_copy  supply=1.08
clos_g     xlos.xip.xheader.gate        los_sense       1
vlos_sense los_sense                    reg_drive       0
clos_h     xlos.xip.xheader.copy_d      0               1

xhi        hi_p hi_n  loop_copy  supply=1.32
chi_g      xhi.xip.xheader.gate         hi_sense        1
vhi_sense  hi_sense                     reg_drive       0

xhis       his_p his_n  loop_copy  supply=1.32
chis_g     xhis.xip.xheader.gate        his_sense       1
vhis_sense his_sense                    reg_drive       0
chis_h     xhis.xip.xheader.copy_d      0               1

* ---------------------------------------------------------------------------
* reference: ref_n driven, PMOS mirror input held in the copy
* ---------------------------------------------------------------------------
* The beta multiplier's loop is positive feedback, closed through the
* mirror from bias_p back into ref_n.
vref_d     ref_drive  0  dc 0 ac 1

xref       ref_p ref_n  loop_copy
cref_g     xref.xip.xbias.ref_n         ref_sense       1
vref_sense ref_sense                    ref_drive       0

xrefs      refs_p refs_n  loop_copy
crefs_g    xrefs.xip.xbias.ref_n        refs_sense      1
vrefs_sense refs_sense                  ref_drive       0
crefs_h    xrefs.xip.bias_p             0               1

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
