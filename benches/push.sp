* push.sp   supply pushing from 1.08 V to 1.32 V
* ---------------------------------------------------------------------------
* Two steady runs, one at each end of the supply range, each from the IP's
* own operating point at that supply with the motional branch charged as
* in the steady bench. The pull and VDDI of each are taken over its last
* 100 ns.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4
.param i_start={7.5m + 1.5m*range_high}
.param supply=1.08

* supply and pins
vdd     vdd     0      {supply}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*supply}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd  i_start={i_start}
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(res_p) v(res_n) v(xdut.vddi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam supply = 1.08
reset
tran 2p 200n 100n 2p
let vd = v(res_p) - v(res_n)
let vddi = v(xdut.vddi)
wrdata push_low.dat vd vddi

alterparam supply = 1.32
reset
tran 2p 200n 100n 2p
let vd = v(res_p) - v(res_n)
let vddi = v(xdut.vddi)
wrdata push_high.dat vd vddi
.endc
.end
