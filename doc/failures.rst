=====================
daubar failure log
=====================

Each design failure met so far is listed with its cause and fix. Figures
were run with ``signoff sim`` at the corner named. Entries 1 to 8 belong to
the first cut (self-biased pair, switched slice B, plain header) and are from
its schematic. Entries 1 to 5 were run before the buffer was designed, with a
small stand-in load of one MIM capacitor and one inverter on each resonator
pin, so their figures differ slightly from that cut's README figures. Entries
9 and later belong to the regulated pair; each says whether its figures are
from the schematic or the extracted core.

1. Negative resistance at slow_cold in the low range
====================================================

The row negres_low asks for 3.9 ohm at every corner. The low range at
slow_cold_low_rc falls short in every attempt below, because the self-biased
pair's current falls about four times from typical to slow_cold while the
supply-current rows cap the typical current.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result at slow_cold_low_rc, low range
   * - 1
     - Slices of 16 um NMOS and 64 um PMOS per side (L 0.3 um), Rs 255 ohm,
       Cc 0.49 pF, Rb 350 ohm.
     - 1.15 ohm, Gside 3.6 mS; below Rm, so the low range would not start.
   * - 2
     - Slices scaled to 22 um and 88 um (the most the 3.0 mA row allows),
       Rs 180 ohm, Cc 0.61 pF, Rb 335 ohm.
     - 2.12 ohm, Gside 4.9 mS; latch margin only 0.24 dB at
       fast_cold_high_rc.
   * - 3
     - Rs 300 ohm, to compress the fast corners and buy latch margin for a
       larger Rb Cc.
     - 1.70 ohm; fast_hot_high_rc went to -1.48 ohm because the devices
       reach triode when hot.
   * - 4
     - Rs 227 ohm, the balance between fast_cold latch and fast_hot start.
     - 1.95 ohm (kept); 1.2 dB latch margin at fast_cold_high_rc, 2.15 ohm
       at fast_hot_high_rc.

Cause: 3.9 ohm needs about 6.3 mS of Gside at slow_cold in the low range.
At L = 0.3 um the pair gives about 7.5 mS of slow_cold Gside per mA of
typical current, and the high range, with twice the core current, must stay
under 3.0 mA with the buffers. The row stays on the pending list with its
best figure until the architecture changes (for example a bias that holds the
core current over corners).

The architecture was then changed: the pair is fed from a regulated VDDI whose
current follows a constant-gm reference, every unit is connected in both
ranges, and the Rb legs are gone. The regulated pair reads 5.06 ohm at
slow_cold_low_rc and 4.53 ohm at its weakest corner, fast_hot_high_rc, in the
low range on the extracted core (entry 14).

2. Split of 184 mV from unequal slices
======================================

The rest bench read a constant differential voltage of -184 mV from the first
nanosecond, in a run with no mismatch. A resize by text substitution had
changed only the device lines that carried a comment, so three NMOS units
kept the old width of 8 um and side N was weaker than side P. Every unit was
resized and both sides compared line by line. The row no_latch (split_mv)
would have caught this at every corner.

3. Loop bench that mixed two loops
==================================

The first loops bench held g_p alone. Because Rb ties each gate to VM, the
drive moved VM and the return ratio mixed the common-mode and cross-coupled
loops (a return ratio of 0.19 at 1 MHz, where the AC-coupled loop must give
none). The bench now drives both gates, in antiphase for the cross-coupled
loop and in phase for the common-mode loop, and takes the gate's own
admittance from a copy whose outputs are held.

4. Latch at the fast_cold crossing
==================================

With 180 ohm drain resistors, fast silicon at -40 C and 1.32 V with wcs
passives gave a Gside of 13.6 mS and a latch margin of 0.24 dB. Raising the
drain resistors to 227 ohm compresses the fast corners and leaves 1.2 dB.
Raising them to 300 ohm stopped the low range from starting at fast_hot
(attempt 3 above). Both crossings are now corners of the project's
configuration.

5. Supply pushing in the high range
===================================

The row pushing asks for at most 200 ppm from 1.08 to 1.32 V at typical. With
the stand-in buffer load the low range read 37 ppm and the high range 267 ppm;
the CI sign-off run of commit 2601d94, with the buffers, reads 7.2 and
301 ppm. In the high
range the pair swings to the rails (1.8 Vpp differential), so the amplitude
and the effective capacitance of the pair both follow the supply.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result at typical, high range
   * - 1
     - Transmission gates of the Rb legs four times wider (about 15 ohm),
       leg resistors lengthened to keep Rb. The small-signal lead had moved
       2.5 degrees across the supply range through the gate's resistance.
     - Small-signal pull change from 61 to 2 ppm, but 274 ppm in the
       transient; not kept.

The large-signal pushing therefore comes from the amplitude, not from the
switch. The regulated VDDI of the revised architecture removes it: the high
range reads 1.9 ppm and the low range 11.8 ppm at typical on the extracted
core, in the push bench of the first cut's form (uic start, 450 ns).

6. Integration method and run time
==================================

At a 2 ps maximum step the integration method alone moves the pull: the
same typical run reads 21,333 ppm with gear and 21,481 ppm with the
trapezoidal rule at reltol 1e-3, which also ran longer. Gear is kept, as it
converges where the trapezoidal rule stops with 'timestep too small', and the
offset is common to every run, so it cancels in the pushing and mismatch
figures. With the buffers switching 50 fF, a steady run of 450 ns takes 175
to 230 s of CPU on one thread, over its budget of 120 s; the run was cut from
600 to 450 ns, starting nearer the settled amplitude of each range.

The steady and push runs of the regulated pair start from the IP's own
operating point with only the motional branch charged, and last 200 ns in
place of 450 ns. The extracted core still holds 152 devices against the
schematic's 43, because every finger is a device, so a steady run takes
longer than on the schematic. Fewer, wider fingers in the pair (entry 14)
made it about 1.6 times faster. In the CI sign-off run of commit 2c1448a,
with eight runs at a time, a steady run took 201 to 333 s and a rest run of
400 ns 266 to 437 s, and the whole CI run 39 minutes, so the steady bench's
budget of 120 s and CI's aim of 30 minutes are both missed. A rest run with a
4 ps step took 297 s in place of 453 s but read the pull 600 ppm lower than
with 2 ps (21,645 against 22,249 ppm, typical, high range), so the rest bench
keeps the 2 ps step.

7. Buffers ringing through their supply
=======================================

With the buffer's feedback stages fed straight from vddb, the loops bench read
a phase margin of 0.3 degrees at fast_hot. A transient with the motional
branch removed and a 20 uA kick on a stage input confirmed it: both clocks
toggled rail to rail at 966 MHz at fast_hot (834 MHz at fast_hot_high_rc),
and did not with vddb held by an ideal source. At the DC point the plain
inverters sit at their trip points, and their supply current returned through
the header resistance into the feedback stages. The quiet bench now holds
this case: the first-cut buffer gives 21 to 24 clock edges at fast_hot,
fast_hot_high_rc and fast_cold_high_rc.

The fix feeds the feedback stages and the first inverter from a filtered
supply inside the buffer. Its resistor trades the fast-corner loop against
the slow corner, where the stages' large-signal current sags the filtered
supply and moves the duty cycle (slow_cold_low_rc, low range, about 3.8
percent per 100 ohm).

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Buffer decoupling 5.5 pF in place of 1.4 pF.
     - Rings at fast_hot_high_rc; 8.9 degrees there.
   * - 2
     - Stages on a 400 ohm, 1.5 pF filtered supply.
     - Quiet, 64 degrees, but 85 percent duty at slow_cold_low_rc.
   * - 3
     - As 2, with the first inverter on the filtered supply too.
     - 67 percent duty at slow_cold_low_rc.
   * - 4
     - Filter of 100, 150 and 200 ohm with 3.8 pF.
     - 44.2, 50.1 and 53.4 degrees; 53.5, 55.4 and 57.1 percent duty.
   * - 5
     - Filter of 100 ohm with 3.8 pF, buffer decoupling in the header
       raised to 3.8 pF (kept).
     - Quiet at every corner, 48.5 degrees at fast_hot_high_rc, 53.5
       percent duty at slow_cold_low_rc.

The loops bench had read 54 degrees at fast_hot_high_rc while the transient
there rang, because each stage's return ratio is taken at one node with the
supply free, which does not open the loop through the supply. The quiet bench
covers what it misses.

8. Rb does not halve in the high range
======================================

The range bank's Rb leg is a 270 ohm rppd in series with a transmission gate
at the VM end. The gate measures 210 ohm at typical (operating point, high
range, schematic), not the 60 ohm that was estimated, so Rb in the high range
is 0.59 of its low-range value rather than half. The high range therefore
keeps a larger Rb Cc than planned; its latch margin is still met (1.2 dB
worst, at fast_cold_high_rc, in the CI sign-off run of commit 2601d94). A
wider gate (attempt 1 of entry 5) would bring Rb to half; it is not fitted
yet, because it also moves the high range's start-up and pushing figures.

9. Error amplifier that could not lift the pass gate
=====================================================

The first regulator compared a PMOS copy of the replica, fed from VDDI, with
the reference current and drove the pass gate directly. At the fast corners
the pass device needs its gate near 0.86 to 0.91 V, above VDDI (0.85 to
0.94 V), so the copy ran in triode and the loop settled with the replica at
about twice its set current (19 uA against 10 uA at fast_cold_high_rc and
35 uA against 15 uA at fast_hot_high_rc, low range, schematic). An NMOS copy
of the replica NMOS now draws the replica current through a PMOS mirror fed
from VDD, so the amplifier's output can rise to near VDD.

10. Power-down current of the reference
=======================================

With PD high, the first bias block drew 2.25 uA at fast_hot_high_rc against
the 2.0 uA row (pd bench, schematic). Of this, 1.39 uA was subthreshold
current of the 80 um K device of the beta multiplier, whose drain the
power-down pull-up held at VDD. A 2 um switch in its drain, off in power-down,
stacks with it and brought the total to 0.87 uA.

11. Start-up device that never let go
=====================================

A pull-up of 1 um by 2 um on the start-up node outran its turn-off device, so
the start-up device kept injecting current and the reference ran at about
1.9 times its design current (typical, low range, core current 1.0 mA in
place of 0.56 mA, schematic). The pull-up is now a few uA, and the turn-off
device is a half-size copy of the reference diode, so it sinks half the
reference current whenever the reference runs.

12. Slow start after power-down
===============================

The first regulator reached its settled VDDI 35 to 40 ns after PD was
released at typical and about 60 ns at slow_cold_low_rc, against the 20 ns
of the start row (schematic, start bench in draft form). The PD pin drove
0.5 pF of switch gates through its 1 kohm source, the start-up pull-up gave
1 uA, the 300 um pass gate slewed on a 12 uA sink, and the reference's 1 um
devices loaded its own nodes. The switch gates now have their own PD buffer,
the pass device is 152 um, the amplifier runs at four times the reference
current, and the reference uses 0.5 um devices. Every corner then settles
within 10 percent by 15.7 ns (slow_cold_low_rc, schematic).

13. Regulator that rang at 110 MHz
==================================

Raising the amplifier current to eight times the replica with a 1 um mirror
put 36 um2 of gate on a 14 uA diode node, a pole near 80 MHz, and VDDI rang
at about 110 MHz for 25 ns after every start (schematic). Four replica units
now feed a 16 um by 0.5 um diode, mirrored one to one, which keeps that pole
near 700 MHz, and the start is free of ringing.

14. Negative resistance lost to the drawn drain nets
====================================================

The first extraction of the drawn core read 3.71 ohm at fast_hot_high_rc in
the low range against 4.23 ohm on the schematic, and about 0.5 ohm less at
every corner. Removing the extracted capacitance net by net showed that the
drain nets between each inverter and its drain resistor cost 0.72 ohm, the
gate nets 0.44 ohm and the resonator nets 0.06 ohm: with 227 ohm of Rs, the
drain capacitance puts a pole near the oscillation frequency. About 9 of the
16 fF on each PMOS drain net couples to the source inside the kit's own
device, which routing does not reach.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result, extracted, fast_hot_high_rc, low range
   * - 1
     - Rs 180 ohm.
     - 4.16 ohm; latch margin 0.74 dB at fast_cold_high_rc, high range.
   * - 2
     - Pair drawn in two rows per device type, each Rs at the end of its
       own drain track (drain nets 13 to 16 percent lighter).
     - 4.23 ohm.
   * - 3
     - Rs 150 ohm (163 ohm measured) and Rb 470 ohm.
     - 4.39 ohm; latch margin 1.59 dB.
   * - 4
     - Pair units in fewer, wider fingers (5.5 um; NMOS ng 2, PMOS ng 4).
     - 4.61 ohm; latch margin 1.27 dB; steady run 1.6 times faster.
   * - 5
     - Rb 455 ohm (kept), then the range leg 9.1 kohm for a range ratio
       of 0.540.
     - 4.53 ohm; latch margin 1.65 dB.

15. Model swing from a DC transfer curve
========================================

The first model took each side's describing function from a DC sweep of its
gate with the output held at its operating point. At typical in the low
range it predicted 4,140 mVpp against 1,415 mVpp on the transistors and a
pull 3 percent high, because with the output held the inverter's current
never limits. The pins are now driven in antiphase at 1.92 GHz about their
operating point for 4 ns, at six amplitudes, and the fundamental of the pin
current gives the large-signal admittance from which the effective scale of
Gside follows. The model then reads 1,423 and 1,685 mVpp against 1,415 and
1,685 mVpp on the transistors (model bench at typical, extracted core,
commit 00d36b9).

16. Coupling straight between the pins
======================================

The first decomposition of the port runs assigned all of Y11 to the sides
and all of Y12 to Gside H. The model's small-signal pull in the low range
then read 22,900 ppm while the measured two-port gave 22,569 ppm. Y12 held
35 fF of coupling straight from pin to pin, from the extracted wiring, which
the model had dropped. It is now a model parameter of its own (the part of
Y12 and Y21 beyond Gside H), and the model's small-signal point agrees with
the two-port and with the negres bench (5.17 and 8.14 ohm).

17. Drive runs too slow for the model's budget
==============================================

The first drive deck (seven amplitudes, 6 ns, 2 ps step) took 155 s of one
core, which with the steady run put the model bench near 400 s. Six
amplitudes over 4 ns with a 5 ps step take 37 s and move the model's pull by
4 ppm and its swing by 10 mVpp. The model bench now takes about 260 s, over
its 200 s budget, because its steady run of the extracted core alone takes
about 210 s.

18. Circuit faults that the model follows
=========================================

The model's fault was first aimed at model_pull. Three slips were planted in
copies and run through the model bench at typical: the PMOS units drawn at
the NMOS width, the sense resistors at a tenth of their length, and the VM
capacitors at a tenth of their side. The first two moved the model's figures
with the transistors' (pull error 0.98 and 1.10 percent, and 0.89 and 0.92
percent), because the model takes its parameters from the same cells, so
model_pull cannot catch them. The third shorted res_p to the substrate in
the drawn core and was not simulated. The model's fault is therefore a slip
that moves the model's own figures and is caught by negres_low, a short
bench: Cc at half its area. Under that patch the model bench at typical read
Cc 249 fF, a coupling transfer of 0.393 and 3.04 ohm in the low range (493 fF,
0.567 and 5.17 ohm without it) with a pull error of 0.84 percent, and the
negres bench read 2.55 to 3.24 ohm at the five corners (signoff sim of
commit 00d36b9 with the patch applied). The CI sign-off run of commit
4fc131a catches it the same way.

19. Braced parameter cut at its first space
===========================================

The model bench builds its steady run from the steady bench's own deck, and
the first composer read each .param value up to its first space. The
expression of i_start was cut to {7.5m, which ngspice read as 7.5 mA, so the
high range started from the low range's motional current. The steady run
still settled, and its pull differed from the steady bench's by 0.2 ppm
(model pull error 0.930 percent in the CI sign-off run of commit 4fc131a).
Braced values are now read whole, a unit test holds that, and the model
bench at typical reads 0.932 percent in the high range with the steady
bench's own start (signoff sim of the fixed tree). The low range was not
affected.

20. Fault builds that collided in the kit's PCell library
=========================================================

The CI run of commit 3fb49e3 failed: the build of the Cc fault (make layout
in its patched copy) stopped in the kit's PCell library, which writes its
preprocessed modules under fixed names in the temporary folder, while the
Rb fault's build ran at the same time and removed them. The CI run of commit
4fc131a had passed with the same two builds. make layout now gives each
KLayout run a temporary folder of its own (TMPDIR under build/), and two
copies of the project then drew the core three times each at once without
an error.

21. Tuning step of the first varactor unit
==========================================

The first unit was sized from a small-signal trial of one NMOS pair with its
gate on the pins at 0.47 V: 2.5 um by 0.5 um (two fingers) switched 4.95 fF
differential, 6.86 fF on and 1.91 fF off. In the tune bench on the schematic
at typical (signoff sim, commit d72cbb0) it gave 80.5 ppm a step and a range
of 563 ppm, too close to 540 ppm for the corners where the step shrinks.
Scaling the same unit up would have passed 52 fF at code 7, because a short
channel leaves a large overlap capacitance when off. A 1 um channel keeps
that overlap small beside the on-state capacitance (6.7 fF on and 1.4 fF off
at 1.2 um wide), which gives 90.1 ppm a step at typical and a range of 620
to 676 ppm at the five corners on the schematic, with 47 fF at code 7.

22. Steady runs that stopped inside their own start
===================================================

The steady, push and tune_steady runs now end once the swing of their last
two 50 ns windows agrees within 1 percent, up to eight windows, and start
from the settled motional current at typical. With the first check at
100 ns, the push run at 1.32 V in the low range stopped there and read its
pull 11 ppm above that of a run checked from 300 ns on (22,171 against
22,159 ppm, typical, schematic), so pushing read 8.9 ppm against 20.6 ppm.
Its swing already agreed, but the first 50 ns hold the start of the pair's
bias. The first check is now at 150 ns, and the same run reads 20.4 ppm.

Starting at typical's amplitude, the other corners take more windows: on
the schematic a steady run stops at 150 ns at typical and slow_cold_low_rc,
at 150 and 200 ns (low, high range) at slow_hot_low_rc, at 200 ns at
fast_cold_high_rc and at 250 ns at fast_hot_high_rc. There the low range
starts 39 percent above its own amplitude and stops 1.4 percent above it
(1,021.7 against 1,007.7 mVpp from a 400 ns run), which the settling rule
allows.

23. Bank inverters that reached the buffer supply line
======================================================

The bank was first drawn with units of 2.5 um by 0.5 um, and its height was
set by the varactor row alone. With the final units of 1.2 um by 1 um the
row is lower than the column of bit inverters beside it, so the inverters'
vddi tie reached the vddb line on Metal2, and the extraction of the core
reported vddi and vddb shorted. The bank's height now allows for the taller
of the row and the inverter column, and the core matches its schematic
again (signoff extract and signoff run of the core configuration, commit
5627f6d, SIGNOFF PASS).

24. First buffer stage under its phase-margin budget
====================================================

The first feedback stage of the buffer kept 48.5 deg of phase margin at
fast_hot_high_rc in the low range, against the plan's 55 deg. Its loop has
an almost undamped resonance near 134 MHz through the stage supply, in
which the first output inverter acts through vdd_stage and vddb, and the
crossover at 423 MHz sat in the phase dip after it. Feedback legs of 10 um
in place of 15 um (20.9 kohm in place of 31 kohm) raise the gain above the
resonance and move the crossover to 533 MHz, which gives 63.2 deg or more at
every corner (loops bench, extracted core of the buffer alone changed, and
63.3 and 63.2 deg at fast_hot_high_rc with the bank in place, signoff sim
of commit debf428). A wider first stage gave 61.8 deg and a smaller second coupling
capacitor 61.1 deg, and legs of 20 um only 37.6 deg. The worst duty cycle is
46.95 percent at slow_cold_low_rc in the high range, against 46.93 percent
before at slow_hot_low_rc, and negres_low at fast_hot_high_rc falls from
4.55 to 4.52 ohm.

25. Duty cycle that follows the tune code at slow_cold
======================================================

At slow_cold_low_rc in the low range the buffered duty cycle read 53.8
percent in the CI sign-off run of commit 0bb5e6a, against 49.4 percent on
the same buffer without the bank. Steady runs at that corner at codes 0 and
7 (signoff sim of commit 0bb5e6a, extracted core) read 51.1 and 56.8
percent, so the duty cycle moves by about 0.8 points a step and leaves the
45 to 55 percent window above code 5. An on unit sits only 0.1 to 0.2 V into
inversion, and at this corner each pin swings about 0.85 V, so its
capacitance changes within each cycle. That distorts the pin waveform
unevenly and moves the crossing that the AC-coupled buffers slice at. The
default code holds the duty row at every corner, and the row is judged
there. No fix was made. Units of an NMOS and a PMOS varactor, whose
capacitances change in opposite directions over the swing, or a deeper
on-state are the next attempt, and the item stands in the pending list.

26. CI over its 30 minutes with the tuning bank
===============================================

The CI run of commit 0bb5e6a on a clean clone passed in 38 minutes
(2,286 s), against 31 minutes for commit a93861f. Steady runs now end once
settled, at 150 ns at typical, and the rest run lasts 200 ns, yet a steady
run at typical still took 216 s (median of 40), because the core with the
bank costs about a fifth more per simulated nanosecond: one steady run at
typical took 179 s for 150 ns with the bank and 200 s for 200 ns without it,
run side by side on the same machine. The 30 mismatch samples took 6,350 of
the 14,000 CPU-seconds of the deck runs, the rest runs 2,180, the steady
runs at codes 0 and 7 820 and the push runs 790. The item stands in the
pending list with these figures.

27. 2 f0 ripple over budget with the channels' supply shared
=============================================================

The first supply bench fed both channels through the package model (1.5 nH
and 0.3 ohm in each of VDD and VSS) with no decoupling at the header's VDD.
The transfer from the other channel's 2 f0 supply current to one channel's
VDDI - VSS read 8.92 ohm at slow_cold_low_rc in the high range, which is
1.78 mV for the 0.2 mA that stands for that current, over the 1.6 mV
budget; at f0 it read 17.1 ohm, and the shared rail itself 14.5 ohm (supply
bench, signoff sim of the working tree before commit 66b9244, extracted
single cores). At the slow corners the pass device is fully on, so VDDI
follows VDD. The trials before the design (about 19.3 ohm there) read the
same cause. A MIM capacitor of 50 by 50 um (3.8 pF) from VDD to VSS in each
channel's header keeps the 2 f0 current on the die: the transfer at 2 f0
falls to 3.09 ohm at the same corner and range, 0.62 mV, the worst of every
corner and range, with the extracted dual cell (supply bench, signoff sim of
commit d89aaac). One VDD and one VSS pin serve both channels.

28. Coupling runs cut off by the sign-off's run time
====================================================

The first coupling run at typical in the low range (signoff sim of commit
d89aaac) ended without a figure: signoff stops a deck after 30 minutes
unless the bench gives more, and one transient of both channels over 320 ns
takes about 20 minutes of one core, so the floor run, the deck's second
transient, was cut off. The coupling bench now allows 90 minutes and the
pulling bench, one transient, 60. The floor is run beside the typical rows
only, and the row at slow_cold_low_rc takes the shared-package run alone,
which keeps the two-channel runs of CI to six transients.

29. Coupling through the drawn cell between the channels
========================================================

The first dual cell placed the two cores 1 um either side of a 2 um
substrate guard with Metal1 on it. The extracted netlist held 0.34 fF
between the channels' nets in 30 capacitors, the largest 0.049 fF from
res_rn to res_sn, where the reference core's tuning bank faces the sensing
core's pair. The coupling run at typical in the low range read 0.55 ppm of
lock range, and its floor run with the package shorted still read 0.25 ppm,
6.9 dB lower (12.9 dB in the high range), against the 20 dB that the figure
needs to stand (coupling bench, signoff sim of commit 6ddd14a). The sensing
channel's term at the beat was 3.6 fs in both runs, so it did not come from
the supply. The same floor run on the schematic netlist, which has no
capacitance between the channels, read 0.033 ppm for S and 0.003 ppm for R
(the coupling deck with its floor run alone, signoff sim --schematic of
commit 8ed61cb). A grounded wall on Metal2 to TopMetal1,
stitched to the guard every 10 um, now runs over the guard, and each core
sits 5 um from it. The extraction then holds no capacitance between the
channels, the same-code offset falls from 1.31 to 0.58 ppm at typical in
the low range, and the cell grows from 34,440 to 36,064 um2.

30. Datasheet generator behind the push bench
=============================================

Commit 83640a9 put the push bench's two runs inside one foreach over the
supply, but the datasheet generator still looked for an alterparam of the
supply ahead of each record, so `make datasheet` on the CI sign-off run of
commit eb5f0b4 stopped with "no alterparam supply ahead of both push
records". No unit test read the real push deck. The generator now pairs
the deck's list of sides with the values of its foreach, and the unit
tests read benches/push.sp itself and fail on an unpaired or missing loop.

31. Tuning bank not linear over the swing
=========================================

The first bank's units sat only VM - Vth, 0.1 to 0.2 V, into inversion, so
an on unit's capacitance changed within every cycle of the swing. At
slow_cold_low_rc in the low range the clocks' duty cycle followed the code,
51.1 percent at code 0 and 56.8 percent at code 7 (extracted core, signoff
sim of commit 0bb5e6a), the range in steady runs was 0.82 and 0.85 of the
.ac range at typical, and pushing in the low range rose from 10.7 to
16.0 ppm. Each unit is now one MIM capacitor per bit and pin onto a gate
node that an rhigh resistor holds at 0.8 VDDI, with the bit's varactors on
that node, so an on varactor sits about 0.85 V into inversion and an off one
0.2 V below its channel. The trial in the design review, section 8.1, gives
a flat duty cycle (48.8 percent at codes 0 and 7 at slow_cold_low_rc) and a
range ratio of 1.00.

32. Steady runs of tune_steady lost their window count
======================================================

The first tune_steady deck that ran an .ac analysis ahead of each steady
run stopped with "vector windows is not available". The window count was
first set while the .ac plot was current, so it lived in that plot and was
out of reach once the transient's plot took over. The deck now sets the
count and the next stop time once, ahead of the loop, where they live in
the constant plot as before.

33. Header drawn with wide fingers
==================================

Drawn as the schematic stood, the header would have extracted 178 fingers.
With 30 um fingers (24 devices more than its schematic) the switch and the
pass device lost 6 to 8 percent of the core current and 11 mV of VDDI at
typical and slow_cold_low_rc, because the kit's model loses current per
width on fingers wider than about 13 um (Ron times W in triode at ss and
-40 C: 1 percent more at 12 um, 3.5 percent at 15 um and 22 percent at
20 um). The switch and the pass device now have 20 and 10 fingers of 15 um
and each buffer switch 4, and the mirrors two fingers each, so the header
extracts 66 devices against the schematic's 23 (43 more, against the plan's
about 30). An extracted steady run at typical in the low range took 236.5 s
with the header schematic and 306.4 s with it listed, with the same pull,
swing and supply current (signoff sim on a shared machine, so the times are
approximate). Its first DRC and LVS runs found an unconnected replica well,
poly bars short of their contacts, vias without metal end caps and well
ties at one end only, all fixed in the drawing.

34. Bias block's reference moved by its legs
============================================

Drawn as fourteen rppd legs of Rb's width and the old total length, the
reference resistor lowered the reference current by 2.3 percent at typical
and 6.2 percent at slow_cold_low_rc, because every leg's heads add 70 ohm
with a temperature coefficient that one long resistor does not have. Six
legs of 3.775 um keep the current within 2.2 percent at every corner run
(typical, slow_cold_low_rc, fast_hot_high_rc). Extracted, the block first
started 2.3 to 2.8 ns later than its schematic, most of it from the wiring
of the kick net, which has only a weak pull-up; the kick devices now sit
side by side with the kick track lowest, and the start row reads 16.24 ns
at slow_cold_low_rc (bias configuration, limit 20 ns). The drawn block
extracts 31 devices, 11 more than its schematic, and an extracted steady
run at typical took 261 s unlisted and 253 s listed, which is within the
scatter of runs on a shared machine.

35. Drawing the AC-coupled bank
===============================

The bank's script drew gates onto res_p and res_n tracks and stopped on the
new schematic. Redrawn with three gate tracks per side, the control tracks
no longer met the inverter outputs, so the inverters now stand on their own
VSS strip raised above the substrate ring. The kit's MIM cell sets the
inset of its TopMetal1 by size (0.08 um at 5.2 um, 0.55 um at 7.4 um), so a
tab placed at a fixed inset left a 0.13 um sliver (TM1.a); the tabs now
land within the cell's own TopMetal1. Drawn, the bank's range at typical in
the low range is 623 ppm against 686 ppm on its schematic, because each
gate node carries 3 to 10 fF of wiring, most on the tune2 tracks that span
the whole centroid row. The core's wiring capacitance rose from 348 to
457 fF, about 70 fF of it in the rhigh bodies.

36. Bank probes on the extracted core
=====================================

tune_steady first probed the gate nodes as v(xdut.xcore.xtune.gate0_p), the
schematic's name. The drawn core is extracted as one flat cell, where the
same net is xtune_gate0_p, so the extracted run stopped on an unknown
vector. The deck now probes the extracted names.

37. Buffer input-swing comment
==============================

The buffer's first stage carried the comment that the clocks reach full
swing from 0.225 V per pin at slow_cold. The buffer_drive sweep at
slow_cold_low_rc in the low range (extracted core of commit 47b3848, with
the first bank; bias block and header as schematics) grows the oscillation
from a tenth of its motional current in one copy and ramps ideal 1.92 GHz
sources on the pins in another. The clocks swing to 90 percent of vdd in
every later cycle from 408 mV per pin with the resonator and from 416 mV
with the sources, so both set-ups agree and the comment was wrong. It now
gives the measured level, which lies close to the settled swing there.

38. Datasheet tests and the drawn leaves
========================================

Once the dual configuration listed the header and the bias block with their
layouts, it included no schematic, and a datasheet test that read the real
configuration and expected both blocks as schematics failed. The test now
reads a configuration of its own for the include, and a second test checks
the label with every block extracted.

39. Duty cycle at slow_cold_low_rc with the AC-coupled bank
===========================================================

On the schematics the AC-coupled bank holds the duty cycle at 48.8 percent
at codes 0 and 7 at slow_cold_low_rc in the low range (design review,
section 8.1). On the extracted core the same runs give 54.3 and 57.6
percent, and 48.7 and 50.5 percent in the high range (tune_steady, signoff
sim of commit 92356c6). The bank itself stays linear there (range ratio
1.005), but the buffer does not saturate at that corner on the extracted
core. With the drawn wiring its stages swing less (stage 1 output 0.50
against 0.67 Vpp, the first output inverter 0.62 against 1.15 Vpp on the
schematic, a diagnostic run of the same deck at code 0), so the clock
reaches only 1.01 V and its crossing follows the pin's amplitude, which
falls from 416 to 412 mV between codes 0 and 7 as the bank's load lowers
the tank's parallel resistance. The buffer_drive sweep (entry 37) puts the
pin swing for full clock swing at about 0.41 V per pin at that corner.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result at slow_cold_low_rc, low range
   * - 1
     - The AC-coupled bank (entry 31)
     - 54.3 % at code 0 and 57.6 % at code 7, extracted
   * - 2
     - The buffer's input capacitor from 4 to 6 um square, so that about
       0.75 of the pin swing reaches stage 1
     - dropped: the first stage's loop margin fell from 63.2 to 33.7 deg at
       fast_hot_high_rc in the high range (loops bench), and the duty cycle
       at code 4 (steady bench) moved to 46.9 %, so the crossing is as
       sensitive to the buffer's input as to the bank

The row tune_duty_code7 stood in the pending list with its figure until
attempt 3, a larger first output inverter (entry 44).

40. Pushing with the AC-coupled bank
====================================

Pushing in the low range at typical is 11.77 ppm at code 4 (extracted core
and header, signoff sim of commit 762a495, and the same with the drawn bias
block in the CI run of commit 237c10c), against 16.0 ppm with the first
bank and the plan's budget of 11 ppm, the value without a bank. With the
drawn bias block as well it is 11.46 ppm at code 0, where every unit is off,
and 11.97 ppm at code 7 (commit 92356c6), so the bank adds at most 0.5 ppm
and the rest comes from VDDI moving 13.4 mV over the supply range through
the drawn header. The budget stands in the pending list with one attempt.

41. Runs on a stale layout
==========================

After attempt 2 of entry 39 was undone in the schematic, the core was not
drawn again, and seven runs (tune_steady at the fast corners and at 1.32 V,
and a steady run at slow_cold_low_rc) extracted the drawn core with the
6 um input capacitor of that attempt against a schematic with 4 um.
``signoff sim`` extracts whatever layout it finds and does not hold it to
the schematic, so nothing stopped them. The runs were made again after
``make layout`` and a clean LVS of the core, and only those figures are
kept.

42. KLU and the noise analysis
==============================

KLU was made the linear solver of every configuration, which took about a
tenth off an extracted steady run at typical (306 against 341 s, same
figures). ngspice has no noise analysis under KLU ("Noise simulation is not
(yet) supported with 'option KLU'"), so the model bench's noise deck
stopped and the rows model_pull and phase_noise gave no value (model bench
at typical, signoff sim of commit c87c113). The noise deck now selects the
Sparse solver in its control block ahead of the noise analysis.

43. CI run of commit c87c113
============================

The first CI run of this issue on a clean clone was stopped after
58 minutes, once its finished parts had shown three failures that needed
entries in the pending list or a fix: the duty row at slow_cold_low_rc in
the low range (56.0 percent, entry 39), the floor margin of the two-channel
lock range in the low range (19.8 dB against 20 dB), and the model bench
under KLU (entry 42). The core, header and bias configurations had passed,
and the two-channel configuration had failed only on the floor margin
(7 of 8 rows, its spec group in 2,894 s). The single channel had finished
its rest, loops, negres and steady runs (37 of 40 steady runs). The
tune_steady bench was also given a limit of 60 minutes, because seven
outside runs of it at a low priority had been stopped by the default
30 minutes while they shared the cores.

44. Duty cycle at slow_cold_low_rc: the buffer's first inverter
===============================================================

Attempt 3 of entry 39. A diagnostic deck outside the project drove both
pins of the extracted core of commit 237c10c with ideal 1.92 GHz sources in
antiphase at slow_cold_low_rc. It showed where the swing goes. Per pin at
0.41 V, stage 1's input swings 0.49 Vpp, its output 0.50, stage 2's output
0.62 and drive1 0.62, against 0.53, 0.65, 0.96 and 1.14 Vpp on the
schematics. The first output inverter, 1 um NMOS and 1.5 um PMOS, had a
gain of about one into the second inverter and its wiring, so drive2 did
not reach the rail and the duty cycle ran from 69 % at 0.40 V per pin to
50 % at 0.45 V. A third feedback stage of stage 2's size gained nothing: its
input loaded stage 2, and its own output swung 0.5 Vpp. At 1.92 GHz and
that corner, stage 1 gives a gain near one and stage 2 about 1.9. The stages'
trip points were not the cause. A DC sweep at slow_cold_low_rc puts
stage 1 at 0.516 V, the first inverter at 0.523 V and the second at
0.540 V.

With ideal sources the first inverter at twice its width held the duty
cycle at 52 to 48 % from 0.40 to 0.50 V per pin, and at three times its
width at 45.5 to 48.6 %. With the resonator (steady and tune_steady benches,
signoff sim on the extracted core, header and bias block, low range):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - First inverter (NMOS / PMOS, um)
     - Duty, code 4, slow_cold_low_rc
     - Duty, codes 0 / 7, slow_cold_low_rc
     - Stage-1 margin, fast_hot_high_rc
   * - 1 / 1.5 (before; CI run of commit 237c10c)
     - 56.0 %
     - 54.3 / 57.6 %
     - 63.2 deg
   * - 1.5 / 2.25 (kept)
     - 49.5 %
     - 48.7 / 50.2 %
     - 57.9 deg
   * - 2 / 3
     - 46.3 %
     - 45.9 / 46.7 %
     - 52.1 deg
   * - 2 / 3.5
     - 67.5 %
     - 66.2 / 68.6 %
     - 65.2 deg

The larger inverter draws more of the stages' filtered supply, which costs
stage 1's loop margin at fast_hot_high_rc (entry 24). At 2 um that margin,
52.1 deg, is under the plan's budget of 55 deg; 1.5 um keeps 57.9 deg. The
last row shows how much the crossing at that corner still hangs on the
inverters' trip points: a 17 % stronger PMOS moves the duty cycle by
21 points, so the buffer's duty cycle at slow_cold_low_rc is centred, not
saturated. The mismatch run of the duty_mismatch row is made at the typical
corner only, as the specification gives it; a shorter mismatch run at
slow_cold_low_rc is recorded in the design review, section 8.3.
