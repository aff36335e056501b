* supply.sp   transfer from one channel's supply current to the other's VDDI
* ---------------------------------------------------------------------------
* Both channels sit at their operating point behind the package model. An
* AC current between the die's VDD and VSS stands for one channel's own
* supply current, and the ripple it leaves between each channel's VDDI and
* VSS is read at f0 and 2 f0.
* ---------------------------------------------------------------------------

.include cells/daubar_dual.spice
.include cells/dual_core.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.include benches/package.spice
.param range_high=0

* supply, package and static pins
vdd     board_vdd  0  {vdd}
xpkg    board_vdd 0 die_vdd die_vss  package
vpd     pd_src   0      0
rpd     pd_src   pd     1k
vrange  rng_src  0      {range_high*vdd}
rrange  rng_src  range  1k
xcode_s tune_s0 tune_s1 tune_s2 board_vdd  tune_code  code=4
xcode_r tune_r0 tune_r1 tune_r2 board_vdd  tune_code  code=3

* both channels with their resonators and counter loads
xdut    die_vdd die_vss pd range tune_s0 tune_s1 tune_s2 tune_r0 tune_r1 tune_r2
+       res_sp res_sn res_rp res_rn clk_sp clk_sn clk_rp clk_rn  daubar_dual
xres_s  res_sp res_sn  mbvd
xres_r  res_rp res_rn  mbvd
cl_sp   clk_sp die_vss 50f
cl_sn   clk_sn die_vss 50f
cl_rp   clk_rp die_vss 50f
cl_rn   clk_rn die_vss 50f

* The other channel's supply current at 2 f0 is at most 0.196 mA, at
* slow_cold_low_rc in the high range (CI run of commit 83640a9), so 0.2 mA
* stands for it at every corner.
iother  die_vdd source dc 0 ac 0.2m
vsource source  die_vss 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 221 1.7g 4.0g
let s_re = real(v(xdut.vddi_s) - v(die_vss))
let s_im = imag(v(xdut.vddi_s) - v(die_vss))
let r_re = real(v(xdut.vddi_r) - v(die_vss))
let r_im = imag(v(xdut.vddi_r) - v(die_vss))
let rail_re = real(v(die_vdd) - v(die_vss))
let rail_im = imag(v(die_vdd) - v(die_vss))
let source_re = real(i(vsource))
let source_im = imag(i(vsource))
wrdata supply.dat s_re s_im r_re r_im rail_re rail_im source_re source_im
.endc
.end
