* ---------------------------------------------------------------------------
* mbvd.spice   bench MBVD model of the FBAR
* ---------------------------------------------------------------------------
* fs = 1/(2 pi sqrt(Lm Cm)) = 1.87788 GHz, unloaded Q 1,000, fp 2.7 % above.

.subckt mbvd a b i_start=0 lm=130.6n rm=1.54
r0      a        static   0.5
c0      static   b        1.0p
rm      a        motion1  {rm}
lm      motion1  motion2  {lm}
cm      motion2  b        55f

* The operating point runs i_start round the loop of istart and Lm, since
* Lm is a short there and Cm blocks it elsewhere. istart then falls to zero
* in 1 ps, and Lm carries i_start (motion1 to motion2) into the transient.
istart  motion2  motion1  pwl(0 {i_start} 1p 0)
.ends mbvd
