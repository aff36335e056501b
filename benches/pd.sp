* pd.sp   supply current with PD held high from power-up
* ---------------------------------------------------------------------------
* PD is high before the supply ramps, so VDDI and VDDB never charge. The
* current is averaged over the last 200 ns of a transient, not taken from
* an operating point.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4

* supply and pins
vdd     vdd    0  pwl(0 0 10n {vdd})
vpd     pd_src 0  {vdd}
rpd     pd_src pd 1k
vrange  rng_src 0 pwl(0 0 10n {range_high*vdd})
rrange  rng_src range 1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(vdd) i(vdd) v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1u 800n
let idd = -i(vdd)
let clkp = v(clk_p)
let clkn = v(clk_n)
wrdata pd.dat idd clkp clkn
.endc
.end
