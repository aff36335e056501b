* noise.sp   noise current of the pair across the resonator pins
* ---------------------------------------------------------------------------
* One copy of the IP without a resonator, a test current across its pins.
* The input-referred noise of that current is the circuit's noise current
* across the pins, every resistor and device of the IP included.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* supply and static pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
itest   res_n res_p dc 0 ac 1
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU, the sign-off's solver for the transients, has no noise analysis.
option sparse
noise v(res_p,res_n) itest lin 3 1.91g 1.93g
setplot noise1
let current_density = inoise_spectrum
wrdata noise.dat current_density
.endc
.end
