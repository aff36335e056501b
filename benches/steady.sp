* steady.sp   steady-state oscillation from the IP's own operating point
* ---------------------------------------------------------------------------
* PD is low from the start, so the run begins at the operating point of
* the IP with only the motional branch charged, to i_start. The run lasts
* 200 ns and only the last 100 ns are stored.
*
* i_start is near the settled motional current of each range at
* fast_hot_high_rc, where the envelope settles slowest, and about a quarter
* below that at typical, where it settles in about half the time.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4
.param i_start={7.5m + 1.5m*range_high}

* supply and pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd  i_start={i_start}
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(vdd) i(vdd) v(res_p) v(res_n) v(xdut.vddi) v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 200n 100n 2p
let resp = v(res_p)
let resn = v(res_n)
let vddi = v(xdut.vddi)
let supply = v(vdd)
let idd = -i(vdd)
let clkp = v(clk_p)
let clkn = v(clk_n)
wrdata steady.dat resp resn vddi supply idd clkp clkn
.endc
.end
