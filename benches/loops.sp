* loops.sp   return ratios of the cross-coupled and common-mode loops
* ---------------------------------------------------------------------------
* Each loop is opened at the gates, which are held through 1 F from AC
* sources (in antiphase for the cross-coupled loop, in phase for the
* common-mode loop). A copy with both outputs also held gives the gate's
* own admittance, and the return ratio is T = 1 - i_free/i_held, taken at
* g_p. The cross-coupled loop runs with the motional branch removed. Each
* buffer stage is opened the same way at its input, with its output held
* in the copy.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.param range_high=0

* supply and static pins
vdd     vdd    0  {vdd}
vpd     pd_src 0  0
rpd     pd_src pd 1k
vrange  rng_src 0 {range_high*vdd}
rrange  rng_src range 1k

* ---------------------------------------------------------------------------
* cross-coupled loop: gates driven in antiphase, outputs free, then held
* ---------------------------------------------------------------------------
vdm_p   dm_drive_p 0 dc 0 ac 0.5
vdm_n   dm_drive_n 0 dc 0 ac -0.5

xdm       vdd 0 pd range dm_p dm_n dm_clk_p dm_clk_n  daubar
rdm0      dm_p dm_static 0.5
cdm0      dm_static dm_n 1.0p
cdm_gp    xdm.xcore.g_p dm_sense_p 1
vdm_sense dm_sense_p dm_drive_p 0
cdm_gn    xdm.xcore.g_n dm_drive_n 1
cdm_clk_p dm_clk_p 0 50f
cdm_clk_n dm_clk_n 0 50f

xdms       vdd 0 pd range dms_p dms_n dms_clk_p dms_clk_n  daubar
cdms_gp    xdms.xcore.g_p dms_sense_p 1
vdms_sense dms_sense_p dm_drive_p 0
cdms_gn    xdms.xcore.g_n dm_drive_n 1
cdms_hp    dms_p 0 1
cdms_hn    dms_n 0 1
cdms_clk_p dms_clk_p 0 50f
cdms_clk_n dms_clk_n 0 50f

* ---------------------------------------------------------------------------
* common-mode loop: gates driven in phase, outputs free, then held
* ---------------------------------------------------------------------------
vcm_d     cm_drive 0 dc 0 ac 0.5

xcm       vdd 0 pd range cm_p cm_n cm_clk_p cm_clk_n  daubar
rcm0      cm_p cm_static 0.5
ccm0      cm_static cm_n 1.0p
ccm_gp    xcm.xcore.g_p cm_sense_p 1
vcm_sense cm_sense_p cm_drive 0
ccm_gn    xcm.xcore.g_n cm_drive 1
ccm_clk_p cm_clk_p 0 50f
ccm_clk_n cm_clk_n 0 50f

xcms       vdd 0 pd range cms_p cms_n cms_clk_p cms_clk_n  daubar
ccms_gp    xcms.xcore.g_p cms_sense_p 1
vcms_sense cms_sense_p cm_drive 0
ccms_gn    xcms.xcore.g_n cm_drive 1
ccms_hp    cms_p 0 1
ccms_hn    cms_n 0 1
ccms_clk_p cms_clk_p 0 50f
ccms_clk_n cms_clk_n 0 50f

* ---------------------------------------------------------------------------
* buffer stages of side P: input driven, output free, then held
* ---------------------------------------------------------------------------
* Both resonator pins are held at AC ground, the low source impedance that
* the resonator gives the buffer, so the pair's negative resistance stays
* out of the stage loops.
* ---------------------------------------------------------------------------
vst_d     st_drive 0 dc 0 ac 1

xst1      vdd 0 pd range st1_p st1_n st1_clk_p st1_clk_n  daubar
cst1_hp  st1_p 0 1
cst1_hn  st1_n 0 1
cst1_in   xst1.xcore.xbuf_p.stage1_in st1_sense 1
vst1_sns  st1_sense st_drive 0
cst1_clkp st1_clk_p 0 50f
cst1_clkn st1_clk_n 0 50f

xst1s     vdd 0 pd range st1s_p st1s_n st1s_clk_p st1s_clk_n  daubar
cst1s_hp  st1s_p 0 1
cst1s_hn  st1s_n 0 1
cst1s_in  xst1s.xcore.xbuf_p.stage1_in st1s_sense 1
vst1s_sns st1s_sense st_drive 0
cst1s_out xst1s.xcore.xbuf_p.stage1_out 0 1
cst1s_clkp st1s_clk_p 0 50f
cst1s_clkn st1s_clk_n 0 50f

xst2      vdd 0 pd range st2_p st2_n st2_clk_p st2_clk_n  daubar
cst2_hp  st2_p 0 1
cst2_hn  st2_n 0 1
cst2_in   xst2.xcore.xbuf_p.stage2_in st2_sense 1
vst2_sns  st2_sense st_drive 0
cst2_clkp st2_clk_p 0 50f
cst2_clkn st2_clk_n 0 50f

xst2s     vdd 0 pd range st2s_p st2s_n st2s_clk_p st2s_clk_n  daubar
cst2s_hp  st2s_p 0 1
cst2s_hn  st2s_n 0 1
cst2s_in  xst2s.xcore.xbuf_p.stage2_in st2s_sense 1
vst2s_sns st2s_sense st_drive 0
cst2s_out xst2s.xcore.xbuf_p.stage2_out 0 1
cst2s_clkp st2s_clk_p 0 50f
cst2s_clkn st2s_clk_n 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 30g
let latch = 1 - i(vdm_sense) / i(vdms_sense)
let cm = 1 - i(vcm_sense) / i(vcms_sense)
let latch_re = real(latch)
let latch_im = imag(latch)
let stage1 = 1 - i(vst1_sns) / i(vst1s_sns)
let stage2 = 1 - i(vst2_sns) / i(vst2s_sns)
let cm_re = real(cm)
let cm_im = imag(cm)
let stage1_re = real(stage1)
let stage1_im = imag(stage1)
let stage2_re = real(stage2)
let stage2_im = imag(stage2)
wrdata loops.dat latch_re latch_im cm_re cm_im stage1_re stage1_im stage2_re stage2_im
.endc
.end
