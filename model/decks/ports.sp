* ports.sp   small-signal ports of the pair across the resonator pins
* ---------------------------------------------------------------------------
* Four copies of the IP without a resonator. Each pin and gate is reached
* through 1 F, which holds its operating point and passes the AC drive or
* the AC ground. Copy a drives res_p, copy b drives res_n, copies c and d
* drive g_p and g_n with both pins held. VM, VDDI and VDDB are held at AC
* ground in every copy, as they are in differential operation, because a
* copy driven on one side would move them.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4

* supply and static pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}
vground ac_ground 0 dc 0 ac 0

* ---------------------------------------------------------------------------
* copy a: res_p driven, res_n held
* ---------------------------------------------------------------------------
xa      vdd 0 pd range tune0 tune1 tune2 a_p a_n a_clk_p a_clk_n  daubar
va_p    a_p_src 0 dc 0 ac 1
va_n    a_n_src 0 dc 0 ac 0
ca_p    a_p a_p_src 1
ca_n    a_n a_n_src 1
cla_p   a_clk_p 0 50f
cla_n   a_clk_n 0 50f
ca_vm   xa.xcore.vm ac_ground 1
ca_vi   xa.vddi     ac_ground 1
ca_vb   xa.vddb     ac_ground 1

* ---------------------------------------------------------------------------
* copy b: res_n driven, res_p held
* ---------------------------------------------------------------------------
xb      vdd 0 pd range tune0 tune1 tune2 b_p b_n b_clk_p b_clk_n  daubar
vb_p    b_p_src 0 dc 0 ac 0
vb_n    b_n_src 0 dc 0 ac 1
cb_p    b_p b_p_src 1
cb_n    b_n b_n_src 1
clb_p   b_clk_p 0 50f
clb_n   b_clk_n 0 50f
cb_vm   xb.xcore.vm ac_ground 1
cb_vi   xb.vddi     ac_ground 1
cb_vb   xb.vddb     ac_ground 1

* ---------------------------------------------------------------------------
* copy c: g_p driven, both pins held
* ---------------------------------------------------------------------------
xc      vdd 0 pd range tune0 tune1 tune2 c_p c_n c_clk_p c_clk_n  daubar
vc_p    c_p_src 0 dc 0 ac 0
vc_n    c_n_src 0 dc 0 ac 0
cc_p    c_p c_p_src 1
cc_n    c_n c_n_src 1
vc_g    c_g_src 0 dc 0 ac 1
cc_g    xc.xcore.g_p c_g_src 1
clc_p   c_clk_p 0 50f
clc_n   c_clk_n 0 50f
cc_vm   xc.xcore.vm ac_ground 1
cc_vi   xc.vddi     ac_ground 1
cc_vb   xc.vddb     ac_ground 1

* ---------------------------------------------------------------------------
* copy d: g_n driven, both pins held
* ---------------------------------------------------------------------------
xd      vdd 0 pd range tune0 tune1 tune2 d_p d_n d_clk_p d_clk_n  daubar
vd_p    d_p_src 0 dc 0 ac 0
vd_n    d_n_src 0 dc 0 ac 0
cd_p    d_p d_p_src 1
cd_n    d_n d_n_src 1
vd_g    d_g_src 0 dc 0 ac 1
cd_g    xd.xcore.g_n d_g_src 1
cld_p   d_clk_p 0 50f
cld_n   d_clk_n 0 50f
cd_vm   xd.xcore.vm ac_ground 1
cd_vi   xd.vddi     ac_ground 1
cd_vb   xd.vddb     ac_ground 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point of copy a
op
let res_p = v(a_p)
let res_n = v(a_n)
let gate_p = v(xa.xcore.g_p)
let gate_n = v(xa.xcore.g_n)
let vm = v(xa.xcore.vm)
let vddi = v(xa.vddi)
wrdata op.dat res_p res_n gate_p gate_n vm vddi

* currents into the circuit, so the sources' own currents change sign
ac lin 3 1.91g 1.93g
let y11_re = real(-i(va_p))
let y11_im = imag(-i(va_p))
let y21_re = real(-i(va_n))
let y21_im = imag(-i(va_n))
let y22_re = real(-i(vb_n))
let y22_im = imag(-i(vb_n))
let y12_re = real(-i(vb_p))
let y12_im = imag(-i(vb_p))
let hp_re = real(v(xb.xcore.g_p))
let hp_im = imag(v(xb.xcore.g_p))
let hn_re = real(v(xa.xcore.g_n))
let hn_im = imag(v(xa.xcore.g_n))
let gp_re = real(-i(vc_p))
let gp_im = imag(-i(vc_p))
let ygp_re = real(-i(vc_g))
let ygp_im = imag(-i(vc_g))
let gn_re = real(-i(vd_n))
let gn_im = imag(-i(vd_n))
let ygn_re = real(-i(vd_g))
let ygn_im = imag(-i(vd_g))
wrdata ports.dat y11_re y11_im y21_re y21_im y22_re y22_im y12_re y12_im hp_re hp_im hn_re hn_im gp_re gp_im ygp_re ygp_im gn_re gn_im ygn_re ygn_im
.endc
.end
