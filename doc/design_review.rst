=======================
daubar design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before any circuit was designed, by reading and hand
calculation only. Each finding below has a failing case, and the plan was
changed for each. The table gives the fix and the row or run that now covers
the case.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one Rb for both ranges, the latch condition at fast_hot in the
       high range and 3.9 ohm at slow_cold in the low range could not both
       hold; the spread of Gside was 5.
     - breaks negres_low
     - The range bank paralleled a second leg with each Rb in the high
       range, so the latch condition covered only the corner spread. R18
       later dropped those legs. One Rb now serves both ranges, and the
       regulator holds Gside over the corners instead.
     - rows negres_low, negres_high and latch_margin; negres prints
       gside_ms and lead_deg
   * - R2
     - The negative-resistance budget used a load capacitance that places
       the oscillation beyond fp.
     - breaks negres_low
     - Gnet is budgeted at the top of the load range.
     - row negres_low at slow_cold_low_rc
   * - R3
     - Both extreme corners paired the passives in the easy direction.
     - breaks negres_low at a crossing
     - Corners slow_cold_low_rc and fast_hot_high_rc were added.
     - every row at those two corners
   * - R4
     - A single header of the needed width leaks up to 3.8 uA at fast_hot,
       and a bench that asserts PD by an edge reads low.
     - breaks idd_powerdown
     - Two stacked PMOS per header; the pd bench holds PD high from
       power-up.
     - row idd_powerdown at fast_hot
   * - R5
     - A pair that fails by relaxing near 150 MHz passes a mean over the
       whole run and the growth figure.
     - a row could not fail
     - split_mv is the largest differential voltage averaged over one period
       of the series resonance; latch_margin holds the cross-coupled loop's
       gain margin.
     - rows no_latch and latch_margin; planted fault rb_tenfold
   * - R6
     - The pair's current leads by the coupling phase, and a model with a
       real coupling ratio misses the pull by 2.7 to 10.9 percent.
     - breaks model_pull
     - The model reads Rb and the gate-node admittance and forms the complex
       transadmittance.
     - row model_pull; tests test_coupling_transfer and
       test_port_data_gives_the_sides_back
   * - R7
     - The swing budget used the resonator's loss alone and the whole pair
       current.
     - breaks swing
     - Budgeted from the total loss and the in-phase fraction.
     - row swing at slow_cold_low_rc, low range
   * - R8
     - With an amplitude time constant near 100 ns, a 250 ns run reads a
       decaying amplitude that still passes.
     - a failing swing could pass
     - Steady runs start from a charged branch and go on in 50 ns windows,
       from 150 ns up to 400 ns, until the swing of the last two windows
       agrees within 1 percent. The measurement applies the same rule and
       prints no swing where it does not hold.
     - row swing; test_steady_unsettled_swing_is_not_printed
   * - R9
     - The phase-noise budget of -125 dBc/Hz needed a swing past the triode
       edge.
     - stretch row only
     - Budget -120 dBc/Hz, printed with swing, QL and F.
     - row phase_noise (stretch), model bench

2. Cases from the second review
===============================

A second reading of the plan gave two more cases. Each was run on the first
cut at the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Case
     - Failing case
     - Result
     - Fix
     - Covered by
   * - 1
     - Fast silicon at -40 C, 1.32 V and high Rb Cc is the strongest pair,
       and no locked corner has it. Slow silicon at 105 C, 1.08 V and low
       Rb Cc is likewise a start-up case of its own.
     - held: latch margin 0.24 dB at fast_cold_high_rc with 180 ohm drain
       resistors (Gside 13.6 mS, against 9.7 mS at fast_hot_high_rc; signoff
       sim of the schematic)
     - Drain resistors raised to 227 ohm, which gives 1.2 dB there in the CI
       sign-off run of commit 2601d94. Both crossings are corners of the
       project's own configuration.
     - every row at fast_cold_high_rc and slow_hot_low_rc
   * - 2
     - The wiring that joins the pair, range bank and buffers is never
       checked by LVS or extracted, so a swapped gate net between the
       drawn cells passes every check.
     - open in the first cut, where nothing was drawn
     - The pair, range bank and both buffers are drawn as one wired core
       cell, which signoff checks by DRC and LVS, extracts and simulates.
     - signoff/core.toml (DRC, LVS, extracted negres_low); planted fault
       cc_own_side, caught by LVS

3. Finding from simulation
==========================

The plan's feasible point at slow_cold_low_rc (Gside 6.8 mS in the low range
from a typical core current of 0.8 mA) needs a gm/Id near 68 per volt at
slow_cold, which no device reaches. The self-biased pair's current falls
about four times from typical to slow_cold, and the supply-current rows cap
the typical core current near 2.4 mA in the high range. The first cut reached
4.9 mS at slow_cold_low_rc in the low range (CI sign-off run of commit
2601d94, schematic) and 2.03 ohm. This finding led to the revision of the
architecture reviewed below, which holds the pair's current with a regulator.

4. Findings on the revision
===========================

The revision (a regulated VDDI whose current follows a constant-gm
reference, every pair unit in both ranges, no Rb legs, five new corners) was
reviewed in three rounds and checked against trials with ideal elements. The
table gives each finding with the part of the design that answers it and the
row or run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At the slow corners the starved pair's Gside does not rise in the
       high range, so the high range gave no more negative resistance than
       the low range where start-up is hardest.
     - weakens the high range
     - Rb legs dropped; the high range raises only the set current.
     - project row negres_high at every corner
   * - R11
     - A tail cannot hold more than the pair draws at 1.08 V, so VDDI moved
       117 mV over the pushing sweep in the high range.
     - breaks pushing
     - Answered by the regulator, which holds VDDI rather than a tail
       current.
     - row pushing in both ranges; the push bench prints the VDDI change
   * - R12
     - At the high range's tail limit I Rs reached 0.26 V at
       fast_hot_high_rc, the triode edge that cost the first cut its swing.
     - puts swing at risk
     - The regulator caps the current at the fast corners, and Rs is
       150 ohm.
     - row swing at fast_hot_high_rc in both ranges, settled
   * - R13
     - A wide pass device with its gate at VDD leaks about 1 uA at
       fast_hot_high_rc.
     - puts idd_powerdown at risk
     - A PMOS power-down switch stays in series with the pass device.
     - row idd_powerdown at fast_hot_high_rc in both ranges
   * - R14
     - The steady run of 175 to 230 s would take CI past 30 minutes once
       every row runs extracted.
     - CI time
     - The steady and push runs start from the IP's own operating point
       with only the motional branch charged.
     - the CI time in the README, from the run that made it
   * - R15
     - A tail sits in triode at 1.08 V at typical, so the high range was
       voltage-limited and read 240 ppm of pushing.
     - breaks pushing
     - The header regulates VDDI from a replica inverter on VDDI.
     - row pushing; the regulator loop in the loops bench; row start
   * - R16
     - The Rb legs' transmission gates follow the supply, so Rb and the
       pull moved with it in the high range.
     - breaks pushing
     - Answered by dropping the legs (R18, R19).
     - row pushing, high range
   * - R17
     - A setpoint hung from VDD through a current source cost the slow
       corners up to a fifth of their negative resistance.
     - breaks negres_low
     - The replica runs from VDDI and the amplifier compares its current
       with the reference current; at the slow corners in the high range
       the amplifier rails and the pass device and switch drop about 20 mV.
     - row negres_low at the slow corners; the start bench prints VDDI
   * - R18
     - At the slow corners the Rb legs only lowered Rb, which weakens the
       high range.
     - breaks negres_high
     - Rb legs dropped; one Rb for both ranges.
     - rows negres_high and latch_margin in both ranges
   * - R19
     - A leg switch at VM has too little gate drive at 1.08 V and loads the
       gates when open.
     - breaks negres_low
     - Covered by the fix of R18.
     - row negres_low at the slow corners
   * - R20
     - At VDDI near 1.03 V the pair swung nearly rail to rail, where the
       pull follows VDDI and a describing function fails.
     - model_pull at risk
     - The regulator holds VDDI, so pushing does not rest on the mode. The
       steady bench prints each output's peaks against VDDI, and the mode
       is reported in the README.
     - steady bench figures; row model_pull
   * - R21
     - A PMOS diode and rppd reference moves its current about 40 percent
       over the supply.
     - breaks pushing and latch_margin
     - A constant-gm (beta-multiplier) reference with a start-up device.
     - rows pushing, latch_margin and start

5. Crossings
============

The shortest bench of each block was run once outside CI, with
``signoff sim sweeps/crossings.toml BENCH --corner C --samples 0``, at the
crossings that the supply and temperature ranges allow beyond the five
corners: fast silicon at 105 C and 1.08 V, and slow silicon at -40 C and
1.32 V, each with the passives low and high. The runs used the extracted core
of commit f63335e (``make layout``). The table gives the worst figure of both
ranges at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - negres low / high range (ohm)
     - latch margin (dB)
     - worst phase margin (deg)
     - start (ns)
     - power-down (uA)
     - quiet (edges)
   * - fast_hot_lowv_low_rc (ff, 1.08 V, 105 C, bcs)
     - 4.72 / 6.89
     - 4.89
     - 65.1
     - 10.2
     - 0.99
     - 0
   * - fast_hot_lowv_high_rc (ff, 1.08 V, 105 C, wcs)
     - 4.35 / 6.68
     - 2.96
     - 66.0
     - 11.1
     - 0.99
     - 0
   * - slow_cold_highv_low_rc (ss, 1.32 V, -40 C, bcs)
     - 5.79 / 9.10
     - 3.50
     - 65.0
     - 12.6
     - 0.01
     - 0
   * - slow_cold_highv_high_rc (ss, 1.32 V, -40 C, wcs)
     - 5.31 / 8.47
     - 1.77
     - 62.7
     - 14.3
     - 0.01
     - 0

Every block works at every crossing and every row that these benches carry
holds there, so no crossing was added as a corner. The range ratio, which is
a row at typical only, reads 0.53 to 0.56 at the crossings.

The tuning bank's shortest bench, the tune bench, was run at the same four
crossings on the extracted core of commit 5627f6d. The table gives the
worse of the two ranges in each column. The range and the negative
resistance are worst in the low range, the steps in the high range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - range (ppm)
     - smallest and largest step (of the mean)
     - negres at code 7, low range (ohm)
   * - fast_hot_lowv_low_rc
     - 625
     - 0.9750 / 1.0255
     - 4.35
   * - fast_hot_lowv_high_rc
     - 588
     - 0.9759 / 1.0245
     - 4.02
   * - slow_cold_highv_low_rc
     - 610
     - 0.9761 / 1.0245
     - 5.34
   * - slow_cold_highv_high_rc
     - 576
     - 0.9770 / 1.0235
     - 4.92

The bank holds every tune row at every crossing.

6. Findings from the model
==========================

The model bench at typical (CI sign-off run of commit 4fc131a, extracted core) gave three findings
that no row carries. None of them breaks a row, and each is recorded for
the next revision.

.. list-table::
   :header-rows: 1
   :widths: 6 44 24 26

   * - Id
     - Finding
     - Figures at typical, low / high range
     - Consequence
   * - M1
     - The tank's loaded Q is well below the plan's 600, because the pair
       loads the pins more than the plan assumed. Across the pins the
       output nodes' own conductance (the devices through Rs, the sense
       resistors and the buffer inputs) and the Cc branches into the gate
       bias together load them more than twice as much as the resonator's
       own parallel loss.
     - QL 264 / 237; Rtot 799 / 719 ohm against about 1.5 kohm planned;
       across the pins the resonator 0.40 / 0.40 mS, the output nodes
       0.52 / 0.68 mS and the Cc branches 0.37 / 0.35 mS
     - The phase-noise estimate still reads -129.1 dBc/Hz in both ranges,
       9 dB better than the stretch row. A pair with a higher output
       resistance would gain the most here.
   * - M2
     - The gate node carries 355 to 385 fF, about three quarters of Cc,
       so the coupling network passes only a little over half of the other
       side's swing to each gate.
     - coupling transfer 0.567 / 0.548; Cc 493 fF; Rb 431 / 427 ohm
     - The drive lost in the coupling is made up by the pair's current. A
       larger Cc would add capacitance across the resonator and lower the
       pull.
   * - M3
     - The model's pull at its large-signal balance sits about 0.9 percent
       above the transistors' in both ranges, while its small-signal point
       is within 0.6 percent. The drive runs last 4 ns and hold the pins'
       DC level, so the slow shift of the pins, VM and VDDI under
       oscillation is not in them.
     - model 22,643 / 22,671 ppm; transistors 22,440 / 22,462 ppm; small
       signal 22,570 / 22,441 ppm
     - Row model_pull holds (0.91 and 0.93 percent against 2). The swing
       agrees within 10 mVpp (1,423 / 1,685 against 1,415 / 1,685 mVpp).

7. Findings on the tuning bank and the reference channel
========================================================

The plan for the tuning bank and the reference channel was reviewed in the
same way before either was designed. R25 belongs to the tuning bank, and
R22, R23, R24 and R26 belong to the reference channel. Both are built, and
the last column names the rows and runs that cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A coupling bench that takes the lock range as a sideband of a
       100 ns window cannot resolve it: with the channels 9.6 MHz apart
       the bins are 10 MHz wide and the carrier's leakage sits 28 dB down
       at best, against a sideband near -80 dBc for 1 ppm. A floor taken
       from one channel alone misses the error of the shared time step.
     - lock range unmeasurable
     - Each channel's pull is fitted as phase modulation at the beat to the
       residuals of its zero-crossing times over two beat periods. The
       floor is the same two-channel deck with separate supplies and
       grounds.
     - coupling bench (rows lock_range and lock_range_floor at typical in
       both ranges) and pulling bench (row lock_range_worst at
       slow_cold_low_rc)
   * - R23
     - An injection budget of -66 dB counted one channel, but the channels
       pull each other and lock below K_S + K_R, 2.1 ppm at -66 dB each
       way and 2.3 ppm with a loaded sensing resonator.
     - breaks the lock-range budget
     - The row is K_S + K_R with the sensing Rm doubled, at most 9 ppm, a
       tenth of the one-step offset between the channels. The aim stays
       1 ppm.
     - rows lock_range (typical) and lock_range_worst (slow_cold_low_rc),
       both ranges, with the sensing Rm doubled in the coupling deck
   * - R24
     - A channel draws 0.138 mA at 2 f0. A 2 f0 ripple between the other
       channel's VDDI and VSS is mixed down to f0 by its pair, about
       0.18 mV for each ppm. Through shared 1.5 nH bond wires the rails
       carry up to 10 mV, and at the slow corners the pass device is fully
       on, so VDDI follows them. The bank at code 7 may add 0.1 to 0.24 mA
       at 2 f0.
     - risk of locking at the slow corners
     - An .ac row of the supply transfer at f0 and 2 f0 at every corner,
       with the ripple budgeted at 1.6 mV, the coupling run repeated at
       the worst corner, and the bank's 2 f0 current reported.
     - the bank's 2 f0 current: tune_steady bench at codes 0 and 7;
       row ripple_2f0 (supply bench, every corner, both ranges), which
       set a 3.8 pF VDD decoupling capacitor in each header; row
       lock_range_worst at slow_cold_low_rc, the corner of the largest
       transfer
   * - R25
     - With at most 45 fF at code 7 a unit switches 0.74 of its on
       capacitance, the on-state step spreads 20 percent between the
       extreme corners, and an on unit gives only 0.77 to 0.86 of its
       small-signal capacitance while the pins swing. A 60 ppm step would
       leave about 300 ppm of large-signal range at the weakest corner.
     - breaks the tuning range
     - About 90 ppm a step and up to 52 fF at code 7. The .ac range must
       reach 540 ppm at every corner, and steady runs at codes 0 and 7
       give the large-signal range at typical. Each bit drives its
       control node through one inverter, so a high bit is the heavy load.
     - rows tune_range, tune_step_min, tune_step_max and negres_code7
       (every corner); rows tune_range_steady, tune_pull_code0 and
       tune_pull_code7 (typical); planted fault of the bank
   * - R26
     - A two-channel .ac mismatch run judges the small-signal pull, whose
       reactive part follows each channel's own Gside, about 11 ppm for
       each percent. With independent references it would read about
       32 ppm where the oscillating difference is 8.3 ppm.
     - a row that fails a sound circuit
     - The differential pull sigma is sqrt(2) times the single channel's,
       because the channels share no device. The systematic offset comes
       from one nominal run of the extracted dual cell.
     - row pull_sigma; row offset_same on the extracted dual cell

One case was found later by simulation and is not covered. At
slow_cold_low_rc in the low range the buffered duty cycle moves by about
0.8 points a code step, from 51.1 percent at code 0 to 56.8 percent at code
7, because an on unit only 0.1 to 0.2 V into inversion changes its
capacitance within each cycle of the 1.7 Vpp swing there (extracted core,
signoff sim of commit 0bb5e6a). The default code holds the duty row at every
corner, but codes above 5 leave the window at that corner. The rows judged
the default code only. The bank was rebuilt for it (section 8).

Two smaller points were also taken. Two inverters in series would have put
a high bit's control node at VDDI and made code 7 the lightest load, which
the fix of R25 settles. The specification's supply-current rows bind one
channel, and the current of two channels is reported beside them.

8. Findings on the bank's linearity and the drawn leaves
========================================================

The rebuilt tuning bank and the drawing of the bias block and the header
were reviewed in the same way before either was built. R27 to R30 belong to
the bank and R31 to the drawn leaves. All five are built, and the last
column names the rows and runs that cover each finding. R32 was found on
the built design and changes the documents only.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - A complementary unit (NMOS and PMOS varactors on the same pin)
       cancels the second harmonic but is wholly on only within about
       0.15 V of VM, so its capacitance at the fundamental still falls
       with the swing, and both halves' overdrive follows VDDI, so their
       VDDI sensitivities add.
     - fails the range-ratio and pushing budgets
     - The unit is AC-coupled through a MIM capacitor and held about
       0.85 V into inversion when on, so its capacitance depends neither
       on the swing nor on VDDI.
     - rows tune_duty_code0, tune_duty_code7 and tune_range_ratio at
       typical and slow_cold_low_rc in both ranges; pushing row
   * - R28
     - Each PMOS half of a complementary unit returns its charge to VDDI,
       so a 2 f0 current the size of one half runs from VDDI to VSS
       through the pins and reaches the shared supply at the slow corners.
     - breaks the 2 f0 ripple and lock-range budgets
     - Covered by R27. The chosen unit returns its charge to VSS and to
       its own bias node.
     - tune_steady's 2 f0 supply current at codes 0 and 7; rows ripple_2f0
       and lock_range of the two-channel configuration
   * - R29
     - With the gate held at VDDI and a coupling ratio of 0.75 to 0.85, an
       on unit's gate-to-channel voltage peaks at 1.35 to 1.42 V at the
       slow corners, and the off gate reaches weak inversion at
       fast_hot_high_rc. No check of the sign-off looks at device voltages.
     - oxide overstress; off units leaking into the on state
     - The gates are held from one decoupled node at 0.8 VDDI through a
       coupling ratio near 0.6. tune_steady prints the largest
       gate-to-channel voltage of an on unit.
     - row tune_gate_peak at typical and slow_cold_low_rc; one run at
       1.32 V at slow_cold_low_rc (section 8.1)
   * - R30
     - One MIM capacitor and one bias resistor per unit puts seven
       resistors on each pin, with their loss and their own poly
       capacitance, which costs negres_code7 and the capacitance budget.
     - breaks negres_code7 and the 52 fF budget
     - One MIM capacitor, one gate node and one resistor per bit and pin,
       three per pin. The bit's varactors are separate instances on that
       node.
     - rows negres_code7 and tune_range at every corner; the loss and noise
       of the gate network in section 8.1
   * - R31
     - The start bench read the core current from the pass device's own
       vector, which an extracted header renumbers, and drawn with the
       schematic's fingers the header (178) and the bias block (57) would
       more than double the devices of every transient.
     - rows that cannot run; CI over its ceiling
     - The start bench places the three blocks itself and reads the core
       current from a 0 V source in VDDI. The wide switches and the pass
       device are drawn in fewer, wider fingers, and one extracted steady
       run was timed before and after each leaf was listed.
     - rows start and range_ratio on the extracted header and bias block;
       the CI time (failure log, entries 33 and 34)
   * - R32
     - Figures taken at rest, with the pins at AC ground, on an ideal supply
       or with the bench Rm were given as if in use.
     - misleads power and clock budgets
     - Each figure names its conditions.
     - datasheet sections 2 to 6

8.1 Trial of the AC-coupled unit
--------------------------------

The trial ran the tune_steady deck at codes 0 and 7 on the schematics of
every block (bank of commit 60bf663, deck of commit 0c87ded, signoff sim
--schematic). Each bit has one MIM capacitor per pin (5.2, 7.4 and 10.4 um
square), one, two or four lv NMOS varactors of 2.1 by 1 um on the gate
node, and one rhigh resistor of 0.5 by 70 um (about 200 kohm) to a bias
node that five equal rhigh legs hold at 0.8 VDDI. The table gives its
figures in the low range, with the budgets of the plan beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - typical
     - slow_cold_low_rc
     - Budget
   * - duty cycle at code 0 and code 7
     - 49.3 and 49.3 %
     - 48.8 and 48.8 %
     - 45 to 55 %
   * - range in steady runs over the .ac range
     - 1.000
     - 1.001
     - at least 0.90
   * - range, .ac
     - 686 ppm
     - 666 ppm
     - at least 540 ppm
   * - largest gate-to-channel voltage of an on unit
     - 0.97 V
     - 1.08 V
     - at most 1.32 V
   * - largest gate-to-channel voltage of an off unit
     - 0.13 V
     - 0.16 V
     - below threshold
   * - duty cycle at code 4 (steady bench)
     -
     - 48.8 %
     - within 2 points of 49.4 %
   * - supply current at 2 f0, codes 0 and 7
     - 0.065 and 0.062 mA
     - 0.142 and 0.139 mA
     - reported

The .ac tune bench on the same schematics gave 647 to 722 ppm of range and
steps of 0.91 to 1.15 of the mean at every corner, and negres_code7 of
4.16 ohm at fast_hot_high_rc. The gate network's loss, taken as the change
of the negative resistance when the six gate resistors are replaced by
ideal 200 Mohm resistors, is 0.056 ohm at code 0 and 0.027 ohm at code 7
at typical (budget 0.1 ohm); the same change lifts the range by 35 ppm and
evens the steps to 0.96 to 1.03, so the resistors' own capacitance is what
bends the binary weights. A .noise run at 1.878 GHz with the motional
branch opened puts the six gate resistors at 1.3 percent (code 7) and
1.9 percent (code 0) of the pair's noise power across the pins at typical,
against a budget of a tenth, and the on varactors' channels at 5.7 percent.
Both of these checks ran on copies outside the project and are not repeated
in CI.

Drawn, the bank loses range to the wiring of its gate nodes, 3 to 10 fF
each: the extracted core gives 623 ppm at typical in the low range (tune
bench), and negres_code7 is 4.14 ohm at fast_hot_high_rc against 4.17 ohm
with the first bank (CI run of commit 237c10c, with the drawn header and
bias block).

8.2 Corners outside CI
----------------------

The tune_steady rows run in CI at typical and slow_cold_low_rc. The deck was
run once at the other three corners and at 1.32 V at slow_cold_low_rc, with
the extracted core, header and bias block (``signoff sim`` of commit 92356c6
for slow_hot_low_rc, and of ``sweeps/tune.toml tune_steady_sweep``, the same
deck with a longer time limit, for the others, on the same circuit as
commit 237c10c). The table gives the duty cycle at codes 0 and 7, the
range ratio and the largest gate-to-channel voltage of an on varactor,
low range first.

.. list-table::
   :header-rows: 1
   :widths: 28 26 20 26

   * - Corner
     - Duty at codes 0 and 7
     - Range ratio
     - Gate-to-channel peak
   * - slow_hot_low_rc
     - 47.4 and 47.5 %; 47.0 and 47.1 %
     - 0.997; 1.000
     - 1.02 V; 1.06 V
   * - fast_hot_high_rc
     - 49.9 and 49.8 %; 49.9 and 49.9 %
     - 1.003; 1.025
     - 0.79 V; 0.94 V
   * - fast_cold_high_rc
     - 50.0 and 50.0 %; 50.1 and 50.0 %
     - 1.012; 1.037
     - 0.88 V; 0.99 V
   * - slow_cold_low_rc at 1.32 V
     - 49.2 and 49.2 %; 49.2 and 49.2 %
     - 1.007; 1.027
     - 1.11 V; 1.23 V

Every figure holds its budget at these corners. At 1.32 V the buffer
saturates at slow_cold_low_rc and the duty cycle no longer follows the code,
and the largest gate-to-channel voltage, 1.23 V in the high range, stays
under the 1.32 V that the rest of the IP sees.

These corners were run with the buffer's first output inverter at 1 um,
before entry 44 of the failure log; of them only slow_hot_low_rc was run
again after it (steady bench, duty cycle 47.3 and 47.5 %).

8.3 Duty cycle at slow_cold_low_rc under mismatch
-------------------------------------------------

At slow_cold_low_rc the buffer's feedback stages give a gain of about one
and 1.9 at 1.92 GHz on the extracted core, and the clock's crossing there is centred by
the first output inverter's size rather than set by saturation (failure
log, entry 44). The duty_mismatch row is specified at the typical corner,
where the buffer saturates. Six samples of the same mismatch draw (seeds
fixed by the sign-off, samples 1 to 6) were run once at slow_cold_low_rc in
the high range with the steady bench (``signoff sim`` with ``--samples 6``,
extracted core, header and bias block):

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - First output inverter
     - Duty cycle over 6 samples
     - Clock swing over 6 samples
   * - 1 um NMOS (commit 70961a8)
     - 23.9 to 92.6 %, sigma 24 points, 6 outside 45 to 55 %
     - 51.8 to 92.5 % of vdd
   * - 1.5 um NMOS (commit 1840fc5)
     - 35.5 to 64.9 %, sigma 10.6 points, 5 outside 45 to 55 %
     - 86.9 to 98.0 % of vdd

The larger inverter more than halves the spread. The nominal duty rows hold
in the CI sign-off run of commit 1b9142f: 47.1 to 50.2 % at code 4 over the
five corners, and 46.7 to 50.2 % at codes 0 and 7 at typical and
slow_cold_low_rc. The buffer still fails the duty window under mismatch at
this corner, which no row of the specification runs. It stands in the
pending list as duty-slow-cold-mismatch. The fix is a buffer with real gain at
1.92 GHz at slow_cold_low_rc, or a loop that corrects the duty cycle; either
is a change of the buffer's architecture, for a later issue.
