* tune_steady.sp   lightest and heaviest tune code, small and large signal
* ---------------------------------------------------------------------------
* At code 0 and at code 7 the same circuit runs twice. First an .ac run
* with the motional branch opened and a test current across the pins, as in
* the tune bench, gives that code's small-signal pull. Then a steady run as
* in the steady bench, from the IP's own operating point with the motional
* branch charged, goes on in windows of 50 ns until its swing has settled
* and writes its last 100 ns.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=0
.param i_start={10.4m + 1.95m*range_high}

* supply and pins
vdd     vdd     0      {vdd}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*vdd}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd  i_start={i_start}
itest   res_n res_p  dc 0 ac 1
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(vdd) i(vdd) v(res_p) v(res_n) v(clk_p) v(clk_n)
* The core is extracted flat, so the bank's nets are named xtune_ there.
.save v(xdut.xcore.xtune_gate0_p) v(xdut.xcore.xtune_gate0_n) v(xdut.xcore.xtune_control0)
.save v(xdut.xcore.xtune_gate1_p) v(xdut.xcore.xtune_gate1_n) v(xdut.xcore.xtune_control1)
.save v(xdut.xcore.xtune_gate2_p) v(xdut.xcore.xtune_gate2_n) v(xdut.xcore.xtune_control2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* windows of 50 ns, at most eight
let span  = 50n
let most  = 8
let tstop = most*span
let windows = 0
let next    = 0

* The first check is at 150 ns, so that the record never holds the first
* 50 ns, where the pair's own bias is still starting. That start moves the
* pull by over 10 ppm where the swing already agrees within 1 %.

* The swings of each window come from slices of the data, not from meas,
* which would print each window's value as a figure and keep an old value
* where it failed.

* ---------------------------------------------------------------------------
* code 0, the lightest load, then code 7, the heaviest
* ---------------------------------------------------------------------------
foreach setting 0 7
  alterparam code = $setting
  reset

  * small signal, motional branch open
  alter @r.xres.rm[resistance] = 1e12
  ac lin 2201 1.85g 1.96g
  let z_re = real(v(res_p) - v(res_n))
  let z_im = imag(v(res_p) - v(res_n))
  wrdata tune_ac{$setting}.dat z_re z_im
  reset

  * large signal
  let windows = 3
  let next    = windows*span
  stop when time > $&next
  tran 2p $&tstop 0 2p
  set run = $curplot

  while windows lt most
    delete all
    let count = length(time)
    let tend  = time[count - 1]
    let vd    = v(res_p) - v(res_n)
    let late  = count - floor(count*mean(time ge (tend - span)) + 0.5)
    let early = count - floor(count*mean(time ge (tend - 2*span)) + 0.5)
    let swing_early = vecmax(vd[early, late - 1]) - vecmin(vd[early, late - 1])
    let swing_late  = vecmax(vd[late, count - 1]) - vecmin(vd[late, count - 1])
    if abs(swing_late - swing_early) le 0.01*swing_late
      break
    end
    let windows = windows + 1
    let next    = windows*span
    stop when time > $&next
    resume
  end

  let count = length(time)
  let tend  = time[count - 1]
  let first = count - 1 - floor(count*mean(time ge (tend - 2*span)) + 0.5)
  let last  = count - 1

  * gate to channel of each bit, pin p then pin n
  setplot new
  let time   = {$run}.time[{$run}.first, {$run}.last]
  let vd     = {$run}.v(res_p)[{$run}.first, {$run}.last] - {$run}.v(res_n)[{$run}.first, {$run}.last]
  let idd    = -{$run}.i(vdd)[{$run}.first, {$run}.last]
  let supply = {$run}.v(vdd)[{$run}.first, {$run}.last]
  let clkp   = {$run}.v(clk_p)[{$run}.first, {$run}.last]
  let clkn   = {$run}.v(clk_n)[{$run}.first, {$run}.last]
  let gc0p   = {$run}.v(xdut.xcore.xtune_gate0_p)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control0)[{$run}.first, {$run}.last]
  let gc0n   = {$run}.v(xdut.xcore.xtune_gate0_n)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control0)[{$run}.first, {$run}.last]
  let gc1p   = {$run}.v(xdut.xcore.xtune_gate1_p)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control1)[{$run}.first, {$run}.last]
  let gc1n   = {$run}.v(xdut.xcore.xtune_gate1_n)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control1)[{$run}.first, {$run}.last]
  let gc2p   = {$run}.v(xdut.xcore.xtune_gate2_p)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control2)[{$run}.first, {$run}.last]
  let gc2n   = {$run}.v(xdut.xcore.xtune_gate2_n)[{$run}.first, {$run}.last] - {$run}.v(xdut.xcore.xtune_control2)[{$run}.first, {$run}.last]
  setscale time
  wrdata tune_code{$setting}.dat vd idd supply clkp clkn gc0p gc0n gc1p gc1n gc2p gc2n
end
.endc
.end
