* start.sp   start-up of the reference and regulator from power-up
* ---------------------------------------------------------------------------
* Every node starts at zero. The supply ramps in 5 ns with PD high, and PD
* is released through its source impedance at 20 ns. One copy runs in each
* range, so the same run gives the ratio of their settled core currents.
* Both sides of each pair start alike and the motional branch is at rest,
* so no oscillation builds up in 100 ns and a 50 ps step is enough. The
* settled currents are those of the core at rest.
*
* Each copy is wired from the three blocks as in cells/daubar.spice, with
* a 0 V source in VDDI between the header and the core, so the core current
* is read outside the header and survives its extraction.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param code=4

* supply and pins
vdd     vdd    0  pwl(0 0 5n {vdd})
vpd     pd_src 0  pwl(0 0 5n {vdd} 20n {vdd} 20.1n 0)
rpd     pd_src pd 1k
vhigh   high_src 0 pwl(0 0 5n {vdd})
rhigh   high_src range_on 1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* low range copy
xbias_l    vdd pd ref_leg_l bias_p_l 0                                                        daubar_bias
xheader_l  vdd pd bias_p_l header_l vddb_l 0                                                  daubar_header
vcore_l    header_l vddi_l 0
xcore_l    low_p low_n low_clk_p low_clk_n 0 tune0 tune1 tune2 ref_leg_l pd vddi_l vddb_l 0    daubar_core
xres_l     low_p low_n  mbvd
cl_lp      low_clk_p 0 50f
cl_ln      low_clk_n 0 50f

* high range copy
xbias_h    vdd pd ref_leg_h bias_p_h 0                                                        daubar_bias
xheader_h  vdd pd bias_p_h header_h vddb_h 0                                                  daubar_header
vcore_h    header_h vddi_h 0
xcore_h    high_p high_n high_clk_p high_clk_n range_on tune0 tune1 tune2 ref_leg_h pd vddi_h vddb_h 0  daubar_core
xres_h     high_p high_n  mbvd
cl_hp      high_clk_p 0 50f
cl_hn      high_clk_n 0 50f

.save v(vddi_l) v(vddi_h) i(vcore_l) i(vcore_h)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 100n 0 50p uic
let vddi_low = v(vddi_l)
let vddi_high = v(vddi_h)
let icore_low = i(vcore_l)
let icore_high = i(vcore_h)
wrdata start.dat vddi_low vddi_high icore_low icore_high
.endc
.end
