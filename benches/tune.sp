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

* load of each copy, code 0 first
set columns = ( )
foreach code 0 1 2 3 4 5 6 7
  let z{$code}_re = real(v(p{$code}) - v(n{$code}))
  let z{$code}_im = imag(v(p{$code}) - v(n{$code}))
  set columns = ( $columns z{$code}_re z{$code}_im )
end
wrdata tune.dat $columns
.endc
.end
