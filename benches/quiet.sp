* quiet.sp   buffers with a quiet resonator, after a kick
* ---------------------------------------------------------------------------
* The motional branch is removed, so nothing at the resonator pins can make
* a clock. A 20 uA, 50 ps kick on each buffer's first stage at 5 ns must die
* away; clock edges after 15 ns mean a buffer rings by itself, for example
* through its supply.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* supply and pins
vdd     vdd    0  {vdd}
vpd     pd_src 0  0
rpd     pd_src pd 1k
vrange  rng_src 0 {range_high*vdd}
rrange  rng_src range 1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, static resonator, kicks and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
r0      res_p static 0.5
c0      static res_n 1.0p
ikick_p 0 xdut.xcore.xbuf_p.stage1_in  pwl(0 0 5n 0 5.02n 20u 5.05n 20u 5.07n 0)
ikick_n 0 xdut.xcore.xbuf_n.stage1_in  pwl(0 0 5n 0 5.02n 20u 5.05n 20u 5.07n 0)

* The extracted core names these nets xbuf_p_stage1_in and xbuf_n_stage1_in,
* the schematic xbuf_p.stage1_in and xbuf_n.stage1_in. A 0 V source ties each
* pair of names, so the kicks reach the buffers with either netlist.
vname_p xdut.xcore.xbuf_p.stage1_in  xdut.xcore.xbuf_p_stage1_in  0
vname_n xdut.xcore.xbuf_n.stage1_in  xdut.xcore.xbuf_n_stage1_in  0
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(vdd) v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 40n 15n 2p
let supply = v(vdd)
let clkp = v(clk_p)
let clkn = v(clk_n)
wrdata quiet.dat supply clkp clkn
.endc
.end
