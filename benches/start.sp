* start.sp   start-up of the reference and regulator from power-up
* ---------------------------------------------------------------------------
* Every node starts at zero. The supply ramps in 5 ns with PD high, and PD
* is released through its source impedance at 20 ns. One copy runs in each
* range, so the same run gives the ratio of their settled core currents.
* Both sides of each pair start alike and the motional branch is at rest,
* so no oscillation builds up in 100 ns and a 50 ps step is enough. The
* settled currents are those of the pair at rest.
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
xlow    vdd 0 pd 0 tune0 tune1 tune2 low_p low_n low_clk_p low_clk_n  daubar
xres_l  low_p low_n  mbvd
cl_lp   low_clk_p 0 50f
cl_ln   low_clk_n 0 50f

* high range copy
xhigh   vdd 0 pd range_on tune0 tune1 tune2 high_p high_n high_clk_p high_clk_n  daubar
xres_h  high_p high_n  mbvd
cl_hp   high_clk_p 0 50f
cl_hn   high_clk_n 0 50f

* The pass device's drain current is the core current. A device quantity
* gives a vector over time only when it is saved, so both are listed here.
.save v(xlow.vddi) v(xhigh.vddi)
.save @n.xlow.xheader.xmp_pass.nsg13_lv_pmos[ids]
.save @n.xhigh.xheader.xmp_pass.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 100n 0 50p uic
let vddi_low = v(xlow.vddi)
let vddi_high = v(xhigh.vddi)
let icore_low = @n.xlow.xheader.xmp_pass.nsg13_lv_pmos[ids]
let icore_high = @n.xhigh.xheader.xmp_pass.nsg13_lv_pmos[ids]
wrdata start.dat vddi_low vddi_high icore_low icore_high
.endc
.end
