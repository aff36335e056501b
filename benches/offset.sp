* offset.sp   oscillation points of both channels, small signal
* ---------------------------------------------------------------------------
* Each channel's motional branch is replaced by an AC test current across
* C0 and R0, as in the negres bench. The first run holds both channels at
* code 4, so what remains between them is the drawn cell's own asymmetry;
* the second sets the reference channel one step higher, at code 3.
* ---------------------------------------------------------------------------

.include cells/daubar_dual.spice
.include cells/dual_core.spice
.include benches/tune_code.spice
.param range_high=0
.param code_r=4

* supply and static pins
vdd     vdd      0      {vdd}
vpd     pd_src   0      0
rpd     pd_src   pd     1k
vrange  rng_src  0      {range_high*vdd}
rrange  rng_src  range  1k
xcode_s tune_s0 tune_s1 tune_s2 vdd  tune_code  code=4
xcode_r tune_r0 tune_r1 tune_r2 vdd  tune_code  code={code_r}

* both channels, each loaded with C0 and R0 and driven by a test current
xdut    vdd 0 pd range tune_s0 tune_s1 tune_s2 tune_r0 tune_r1 tune_r2
+       res_sp res_sn res_rp res_rn clk_sp clk_sn clk_rp clk_rn  daubar_dual
r0_s    res_sp static_s 0.5
c0_s    static_s res_sn 1.0p
itest_s res_sn res_sp dc 0 ac 1
r0_r    res_rp static_r 0.5
c0_r    static_r res_rn 1.0p
itest_r res_rn res_rp dc 0 ac 1
cl_sp   clk_sp 0 50f
cl_sn   clk_sn 0 50f
cl_rp   clk_rp 0 50f
cl_rn   clk_rn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 4 3
  alterparam code_r = $code
  reset
  ac lin 2201 1.85g 1.96g
  let zs_re = real(v(res_sp) - v(res_sn))
  let zs_im = imag(v(res_sp) - v(res_sn))
  let zr_re = real(v(res_rp) - v(res_rn))
  let zr_im = imag(v(res_rp) - v(res_rn))
  wrdata offset_code{$code}.dat zs_re zs_im zr_re zr_im
end
.endc
.end
