* buffer_drive.sp   clock swing against pin swing, resonator and sources
* ---------------------------------------------------------------------------
* Two copies of the IP. In the first the oscillation grows from a tenth of
* its settled motional current, so the pin swing passes through every level
* on its way up. In the second both pins are held by ideal 1.92 GHz
* sources in antiphase about 0.5 V, their amplitude ramped from 0.05 V to
* 0.55 V per pin over the run.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4
.param i_start={1.04m + 0.195m*range_high}

* supply and pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* resonator copy
xosc    vdd 0 pd range tune0 tune1 tune2 osc_p osc_n osc_clk_p osc_clk_n  daubar
xres    osc_p osc_n  mbvd  i_start={i_start}
cl_op   osc_clk_p 0 50f
cl_on   osc_clk_n 0 50f

* driven copy
xdrv    vdd 0 pd range tune0 tune1 tune2 drv_p drv_n drv_clk_p drv_clk_n  daubar
bdrv_p  drv_p 0  v = 0.5 + (0.05 + 1.25e6*time)*sin(2*pi*1.92e9*time)
bdrv_n  drv_n 0  v = 0.5 - (0.05 + 1.25e6*time)*sin(2*pi*1.92e9*time)
cl_dp   drv_clk_p 0 50f
cl_dn   drv_clk_n 0 50f

.save v(vdd) v(osc_p) v(osc_n) v(osc_clk_p) v(drv_p) v(drv_clk_p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 400n 0 2p
let supply = v(vdd)
let osc_pin = v(osc_p)
let osc_clk = v(osc_clk_p)
let drv_pin = v(drv_p)
let drv_clk = v(drv_clk_p)
wrdata buffer_drive.dat supply osc_pin osc_clk drv_pin drv_clk
.endc
.end
