* negres.sp   negative resistance seen by the motional branch
* ---------------------------------------------------------------------------
* The motional branch is replaced by an AC test current across C0 and R0.
* A second copy of the IP, with both resonator pins held at AC ground and
* g_p driven, gives the short-circuit transadmittance of one side (Gside).
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* supply and static pins
vdd     vdd    0  {vdd}
vpd     pd_src 0  0
rpd     pd_src pd 1k
vrange  rng_src 0 {range_high*vdd}
rrange  rng_src range 1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* ---------------------------------------------------------------------------
* loaded resonator: C0 and R0 only, test current across them
* ---------------------------------------------------------------------------
xdut   vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
r0     res_p static 0.5
c0     static res_n 1.0p
itest  res_n res_p dc 0 ac 1
cl_p   clk_p 0 50f
cl_n   clk_n 0 50f

* ---------------------------------------------------------------------------
* Gside copy: pins held at AC ground, g_p driven through 1 F
* ---------------------------------------------------------------------------
xgm    vdd 0 pd range tune0 tune1 tune2 gm_p gm_n gclk_p gclk_n  daubar
vhold_p hold_p 0 dc 0 ac 0
vhold_n hold_n 0 dc 0 ac 0
chold_p gm_p hold_p 1
chold_n gm_n hold_n 1
vdrive  drive 0 dc 0 ac 1
cdrive  xgm.xcore.g_p drive 1
cgl_p   gclk_p 0 50f
cgl_n   gclk_n 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2201 1.85g 1.96g
let z_re = real(v(res_p) - v(res_n))
let z_im = imag(v(res_p) - v(res_n))
let coupling = v(xdut.xcore.g_p) / v(res_n)
let h_re = real(coupling)
let h_im = imag(coupling)
let y_re = real(i(vhold_p))
let y_im = imag(i(vhold_p))
wrdata negres.dat z_re z_im h_re h_im y_re y_im
.endc
.end
