* coupling.sp   pulling between the sensing and reference channels
* ---------------------------------------------------------------------------
* Both channels oscillate on one supply behind the package model. The
* reference resonator sits about 5,000 ppm above the sensing one, whose
* motional resistance is doubled as by a loaded film, so the two beat near
* 9.8 MHz. Each channel's pull by the other shows as phase modulation of
* its zero crossings at the beat, which the post-processing fits over the
* last two beat periods.
*
* With floor_run=1 the same deck runs a second time with the package
* shorted, so that each channel's pins sit on an ideal supply and ground and
* only the shared time step and the fit remain. That floor must read well
* below the coupling for the figure to stand.
* ---------------------------------------------------------------------------

.include cells/daubar_dual.spice
.include cells/dual_core.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.include benches/package.spice
.param range_high=0
.param code_s=4
.param code_r=3
.param offset_ppm=5000
.param wire=1
.param floor_run=1
.csparam with_floor={floor_run}
.param i_start={10.4m + 1.95m*range_high}

* supply, package and static pins
vdd     board_vdd  0  {vdd}
xpkg    board_vdd 0 die_vdd die_vss  package  l_wire={wire*1.5n + 1f} r_wire={wire*0.3 + 1u}
vpd     pd_src   0      0
rpd     pd_src   pd     1k
vrange  rng_src  0      {range_high*vdd}
rrange  rng_src  range  1k
xcode_s tune_s0 tune_s1 tune_s2 board_vdd  tune_code  code={code_s}
xcode_r tune_r0 tune_r1 tune_r2 board_vdd  tune_code  code={code_r}

* Lm of the reference resonator is lowered so that its fs rises by offset_ppm.
xdut    die_vdd die_vss pd range tune_s0 tune_s1 tune_s2 tune_r0 tune_r1 tune_r2
+       res_sp res_sn res_rp res_rn clk_sp clk_sn clk_rp clk_rn  daubar_dual
xres_s  res_sp res_sn  mbvd  i_start={i_start} rm=3.08
xres_r  res_rp res_rn  mbvd  i_start={i_start} lm={130.6n/(1 + 1e-6*offset_ppm)**2}
cl_sp   clk_sp die_vss 50f
cl_sn   clk_sn die_vss 50f
cl_rp   clk_rp die_vss 50f
cl_rn   clk_rn die_vss 50f

.save v(res_sp) v(res_sn) v(res_rp) v(res_rn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 100 ns to settle, then two beat periods and some room
let tstop = 320n
let tfrom = 100n

* ---------------------------------------------------------------------------
* shared package, then the floor with the package shorted
* ---------------------------------------------------------------------------
foreach setting 1 0
  if $setting < 1 - with_floor
    break
  end
  alterparam wire = $setting
  reset
  tran 2p $&tstop $&tfrom 2p
  let vs = v(res_sp) - v(res_sn)
  let vr = v(res_rp) - v(res_rn)
  wrdata coupling_wire{$setting}.dat vs vr
end
.endc
.end
