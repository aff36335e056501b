* rest.sp   start-up from rest with the motional branch uncharged
* ---------------------------------------------------------------------------
* PD is released at 1 ns. At 20 ns a 1 ns pulse of 100 uA across the
* resonator gives a differential kick of about 80 mV. A pair that latches
* holds a split, or relaxes at a few hundred MHz, which the period means
* of the differential voltage show.
*
* The run ends at 200 ns, when the growth has been read over about 120 ns
* and the pull over 100 ns clear of the kick. At fast_hot_high_rc in the
* low range, where the envelope grows slowest (about 0.1 dB/ns), the kick
* has died away by 60 ns, and 200 ns give 11.3 dB of growth and the same
* pull as 400 ns on the schematic.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4

* supply and pins
vdd     vdd    0  {vdd}
vpd     pd_src 0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd     pd_src pd 1k
vrange  rng_src 0 {range_high*vdd}
rrange  rng_src range 1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator, kick and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd  i_start=0
ikick   res_n res_p  pwl(0 0 20n 0 20.1n 100u 21n 100u 21.1n 0)
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(res_p) v(res_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 200n 40n 2p uic
let vd = v(res_p) - v(res_n)
wrdata rest.dat vd
.endc
.end
