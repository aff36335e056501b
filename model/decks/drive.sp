* drive.sp   large-signal drive of the pins at the fit frequency
* ---------------------------------------------------------------------------
* Six copies of the IP, each with its pins driven in antiphase about
* their operating point, at a differential peak amplitude from 0.1 V to
* 1.35 V. The fundamental of the pin current over the last two periods is
* the describing function of the pair, loads included. The run is short, so
* VM and VDDI keep their operating point as they do over a few periods.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.param range_high=0
.param code=4
.param out_p=0.4 out_n=0.4 fit=1.92g

* supply and static pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k

.subckt drive_copy vdd pd range res_p res_n
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f
.ends drive_copy

* ---------------------------------------------------------------------------
* copies, half the differential amplitude on each pin
* ---------------------------------------------------------------------------
x1   vdd pd range p1 n1  drive_copy
v1p  p1 0 dc {out_p} sin({out_p} 0.05 {fit})
v1n  n1 0 dc {out_n} sin({out_n} 0.05 {fit} 0 0 180)
x2   vdd pd range p2 n2  drive_copy
v2p  p2 0 dc {out_p} sin({out_p} 0.175 {fit})
v2n  n2 0 dc {out_n} sin({out_n} 0.175 {fit} 0 0 180)
x3   vdd pd range p3 n3  drive_copy
v3p  p3 0 dc {out_p} sin({out_p} 0.3 {fit})
v3n  n3 0 dc {out_n} sin({out_n} 0.3 {fit} 0 0 180)
x4   vdd pd range p4 n4  drive_copy
v4p  p4 0 dc {out_p} sin({out_p} 0.425 {fit})
v4n  n4 0 dc {out_n} sin({out_n} 0.425 {fit} 0 0 180)
x5   vdd pd range p5 n5  drive_copy
v5p  p5 0 dc {out_p} sin({out_p} 0.55 {fit})
v5n  n5 0 dc {out_n} sin({out_n} 0.55 {fit} 0 0 180)
x6   vdd pd range p6 n6  drive_copy
v6p  p6 0 dc {out_p} sin({out_p} 0.675 {fit})
v6n  n6 0 dc {out_n} sin({out_n} 0.675 {fit} 0 0 180)

.save v(p1) v(n1) i(v1p) i(v1n) v(p2) v(n2) i(v2p) i(v2n) v(p3) v(n3) i(v3p) i(v3n)
.save v(p4) v(n4) i(v4p) i(v4n) v(p5) v(n5) i(v5p) i(v5n) v(p6) v(n6) i(v6p) i(v6n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 4n 0 5p
let vd1 = v(p1) - v(n1)
let vd2 = v(p2) - v(n2)
let vd3 = v(p3) - v(n3)
let vd4 = v(p4) - v(n4)
let vd5 = v(p5) - v(n5)
let vd6 = v(p6) - v(n6)
* differential current into the circuit, half the difference of the pins'
let id1 = (i(v1n) - i(v1p)) / 2
let id2 = (i(v2n) - i(v2p)) / 2
let id3 = (i(v3n) - i(v3p)) / 2
let id4 = (i(v4n) - i(v4p)) / 2
let id5 = (i(v5n) - i(v5p)) / 2
let id6 = (i(v6n) - i(v6p)) / 2
wrdata drive.dat vd1 id1 vd2 id2 vd3 id3 vd4 id4 vd5 id5 vd6 id6
.endc
.end
