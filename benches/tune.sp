* tune.sp   tuning bank at all eight codes, small signal
* ---------------------------------------------------------------------------
* One copy of the IP for each code, each with the motional branch replaced
* by an AC test current across C0 and R0, as in the negres bench. Every copy
* has its own oscillation point and negative resistance.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0

* supply and static pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k

.subckt tune_copy res_p res_n vdd pd range code=0
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}
xip     vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
r0      res_p static 0.5
c0      static res_n 1.0p
itest   res_n res_p dc 0 ac 1
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f
.ends tune_copy

* ---------------------------------------------------------------------------
* one copy a code
* ---------------------------------------------------------------------------
x0      p0 n0 vdd pd range  tune_copy  code=0
x1      p1 n1 vdd pd range  tune_copy  code=1
x2      p2 n2 vdd pd range  tune_copy  code=2
x3      p3 n3 vdd pd range  tune_copy  code=3
x4      p4 n4 vdd pd range  tune_copy  code=4
x5      p5 n5 vdd pd range  tune_copy  code=5
x6      p6 n6 vdd pd range  tune_copy  code=6
x7      p7 n7 vdd pd range  tune_copy  code=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2201 1.85g 1.96g
let z0_re = real(v(p0) - v(n0))
let z0_im = imag(v(p0) - v(n0))
let z1_re = real(v(p1) - v(n1))
let z1_im = imag(v(p1) - v(n1))
let z2_re = real(v(p2) - v(n2))
let z2_im = imag(v(p2) - v(n2))
let z3_re = real(v(p3) - v(n3))
let z3_im = imag(v(p3) - v(n3))
let z4_re = real(v(p4) - v(n4))
let z4_im = imag(v(p4) - v(n4))
let z5_re = real(v(p5) - v(n5))
let z5_im = imag(v(p5) - v(n5))
let z6_re = real(v(p6) - v(n6))
let z6_im = imag(v(p6) - v(n6))
let z7_re = real(v(p7) - v(n7))
let z7_im = imag(v(p7) - v(n7))
wrdata tune.dat z0_re z0_im z1_re z1_im z2_re z2_im z3_re z3_im z4_re z4_im z5_re z5_im z6_re z6_im z7_re z7_im
.endc
.end
