* push.sp   supply pushing from 1.08 V to 1.32 V
* ---------------------------------------------------------------------------
* Two steady runs, one at each end of the supply range, each from the IP's
* own operating point at that supply with the motional branch charged as
* in the steady bench. Each goes on in windows of 50 ns until its swing has
* settled, as in the steady bench, and writes its last 100 ns, over which
* its pull and VDDI are taken.
* ---------------------------------------------------------------------------

.include cells/daubar.spice
.include benches/tune_code.spice
.include benches/mbvd.spice
.param range_high=0
.param code=4
.param i_start={10.4m + 1.95m*range_high}
.param supply=1.08

* supply and pins
vdd     vdd     0      {supply}
vpd     pd_src  0      0
rpd     pd_src  pd     1k
vrange  rng_src 0      {range_high*supply}
rrange  rng_src range  1k
xcode   tune0 tune1 tune2 vdd  tune_code  code={code}

* oscillator, resonator and counter loads
xdut    vdd 0 pd range tune0 tune1 tune2 res_p res_n clk_p clk_n  daubar
xres    res_p res_n  mbvd  i_start={i_start}
cl_p    clk_p 0 50f
cl_n    clk_n 0 50f

.save v(res_p) v(res_n) v(xdut.vddi)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* windows of 50 ns, at most eight
let span  = 50n
let most  = 8
let tstop = most*span

* The first check is at 150 ns, so that the record never holds the first
* 50 ns, where the pair's own bias is still starting. That start moves the
* pull by over 10 ppm where the swing already agrees within 1 %.

* The swings of each window come from slices of the data, not from meas,
* which would print each window's value as a figure and keep an old value
* where it failed.

* ---------------------------------------------------------------------------
* one run at each end of the supply range
* ---------------------------------------------------------------------------
set sides = ( low high )
let index = 0
foreach level 1.08 1.32
  alterparam supply = $level
  reset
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

  setplot new
  let time = {$run}.time[{$run}.first, {$run}.last]
  let vd   = {$run}.v(res_p)[{$run}.first, {$run}.last] - {$run}.v(res_n)[{$run}.first, {$run}.last]
  let vddi = {$run}.v(xdut.vddi)[{$run}.first, {$run}.last]
  setscale time
  let index = index + 1
  set side = $sides[$&index]
  wrdata push_{$side}.dat vd vddi
end
.endc
.end
